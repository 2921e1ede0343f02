#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# plots.py   datasheet curves from bench waveforms and the model
#-------------------------------------------------------------------------------
"""Usage: python3 doc/plots.py [SIGNOFF_RUN_FOLDER]

Reads the waveforms that the conversion and settling decks write into a signoff
run folder (default build/signoff/guerun), reruns the model's block testbenches
of its first typical sample, and writes small PNG files into doc/.
"""

import os

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

OUT = ROOT / "doc"
DPI = 90
SIZE = (6.4, 3.2)


#-------------------------------------------------------------------------------
# Raw files
#-------------------------------------------------------------------------------
def read_raw(path):
    """Vectors of an ngspice binary raw file, real data, by name."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path} is not a binary raw file")
    header = data[:marker].decode().splitlines()
    fields = dict(line.split(":", 1) for line in header if ":" in line and not line.startswith("\t"))
    count = int(fields["No. Variables"])
    points = int(fields["No. Points"])
    start = header.index("Variables:") + 1
    names = [header[start + index].split()[1] for index in range(count)]
    values = np.frombuffer(data, dtype=np.float64, count=count * points, offset=marker + 8)
    values = values.reshape(points, count)
    return {name: values[:, index] for index, name in enumerate(names)}


#-------------------------------------------------------------------------------
# Plots
#-------------------------------------------------------------------------------
def conversion(run):
    wave = read_raw(run / "spec" / "conversion" / "typical" / "conversion.raw")
    time_us = wave["time"] * 1e6
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(time_us, wave["v(xdut.vout)"], linewidth=0.4, label="integrator output")
    axes.plot(time_us, wave["v(xdut.vcm)"], linewidth=0.8, label="VCM")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("V")
    axes.set_title("One conversion, 224 LSB on range 0, typical (extracted core)")
    axes.legend(loc="upper right", fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "conversion_waveform.png", dpi=DPI)
    plt.close(figure)


def settling(run):
    wave = read_raw(run / "spec" / "settling" / "slow" / "settling.raw")
    time_ns = wave["time"] * 1e9
    window = (time_ns > 2470) & (time_ns < 3520)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(time_ns[window] - 2520, wave["v(vout)"][window], linewidth=0.8)
    axes.set_xlabel("time from the phase-2 edge (ns)")
    axes.set_ylabel("integrator output (V)")
    axes.set_title("Full-scale step on range 8, slow corner (extracted core)")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "settling_step.png", dpi=DPI)
    plt.close(figure)


def model_errors(run):
    from model.error import ErrorModel, error_lsb
    from model.parameters import measure
    from model.ranges import RANGES, V_REF
    from model.trim import trim

    sample = run / "spec" / "model" / "typical_sample_1"
    os.environ.update({"SIGNOFF_HEADER": str(sample / "header.spice"),
                       "SIGNOFF_NETLIST": str(sample / "cells.spice"),
                       "SIGNOFF_DIR": str(sample), "SIGNOFF_VDD": "3.3",
                       "SIGNOFF_VDDD": "1.2", "SIGNOFF_TEMP": "27", "SIGNOFF_SEED": "1",
                       "SPICE_USERINIT_DIR": str(run / "spice")})
    model = ErrorModel(measure(OUT.parent / "build" / "plots" / "blocks"), vrefp=V_REF * 1.02, seed=1)
    result = trim(model)
    inputs = np.arange(2.5, 253.0, 2.0)
    figure, axes = plt.subplots(figsize=SIZE)
    for entry in RANGES:
        errors = [error_lsb(model.convert(entry.code, x * entry.lsb, result.trim_os, result.trim_cr),
                            entry.code, x * entry.lsb) for x in inputs]
        axes.plot(inputs, errors, linewidth=0.8, label=f"range {entry.code}")
    axes.axhline(1.5, color="grey", linewidth=0.6)
    axes.axhline(-1.5, color="grey", linewidth=0.6)
    axes.set_xlabel("input (LSB of the range)")
    axes.set_ylabel("code error after trim (LSB)")
    axes.set_title("Code error after trim, nine ranges, typical sample 1 (model)")
    axes.legend(fontsize=6, ncol=3, loc="lower right")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "model_code_error.png", dpi=DPI)
    plt.close(figure)


def main():
    run = (Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "signoff" / "guerun").resolve()
    conversion(run)
    settling(run)
    model_errors(run)
    return 0


if __name__ == "__main__":
    sys.exit(main())
