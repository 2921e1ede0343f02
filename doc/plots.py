#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# plots.py   datasheet curves from bench waveforms and the model
#-------------------------------------------------------------------------------
"""Usage: python3 doc/plots.py [SIGNOFF_RUN_FOLDER]

Reads the waveforms that the conversion and settling decks write into a signoff
run folder (default build/signoff/guerun) and writes small PNG files into doc/.
"""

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
    axes.set_title("One conversion, 1.28 V on range 0, typical (extracted core)")
    axes.legend(loc="upper right", fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "conversion_waveform.png", dpi=DPI)
    plt.close(figure)


def settling(run):
    wave = read_raw(run / "spec" / "settling" / "slow" / "settling.raw")
    time_ns = wave["time"] * 1e9
    window = (time_ns > 1470) & (time_ns < 2000)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(time_ns[window] - 1520, wave["v(vout)"][window], linewidth=0.8)
    axes.set_xlabel("time from the phase-2 edge (ns)")
    axes.set_ylabel("integrator output (V)")
    axes.set_title("Full-scale step on range 8, slow corner (extracted core)")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "settling_step.png", dpi=DPI)
    plt.close(figure)


def main():
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "signoff" / "guerun"
    conversion(run)
    settling(run)
    return 0


if __name__ == "__main__":
    sys.exit(main())
