#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# out_of_range.py   recovery after conversions beyond the range
#-------------------------------------------------------------------------------
"""Three conversions back to back on range 0, the first two beyond its span.

The input steps while the converter is idle between conversions, and each
conversion has its own start pulse. The single conversion deck at the last
input runs beside it, so the third reading can be set against one that starts
from an idle reset.
"""

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from conversion_deck import DECK, FIGURE, convert, expand, link_image  # noqa: E402
from model.parameters import BenchError, run_ngspice  # noqa: E402
from model.ranges import decode  # noqa: E402

INPUTS = (3.0, -0.2, 1.28)
RANGE_CODE = 0
READINGS = ("code", "v0", "v256", "error_lsb", "vout_min", "vout_max")

# timing, in µs
FIRST_START = 2.0
CYCLES = 256
PERIOD = 259.0
HOLD_READ = 1.9
STEP_BEFORE_START = 0.8
START_LEAD = 0.4
RESET_READ = 0.45

FIGURES_TITLE = "*" + "-" * 79 + "\n* Figures\n"
SOLVER_NOTE = "* ngspice tightens trtol"
SINGLE_TRAN = "tran 5n 260.2u uic"
SINGLE_WRITE = "write conversion.raw"
SINGLE_VIN = "VIN    vin_src 0 {vin_v}"
SINGLE_START = "VSTART start_src 0 pwl(0 0 1.6u 0 1.6002u {vddd} 2.6u {vddd} 2.6002u 0)"


#-------------------------------------------------------------------------------
# Deck
#-------------------------------------------------------------------------------
def starts():
    return [FIRST_START + index * PERIOD for index in range(len(INPUTS))]


def source_lines():
    input_points = [f"0 {INPUTS[0]!r}"]
    start_points = ["0 0"]
    for index, start in enumerate(starts()):
        if index:
            step = start - STEP_BEFORE_START
            input_points.append(f"{step:.4f}u {INPUTS[index - 1]!r} {step + 0.01:.4f}u {INPUTS[index]!r}")
        rise = start - START_LEAD
        start_points.append(f"{rise:.4f}u 0 {rise + 0.0002:.4f}u {{vddd}} "
                            f"{rise + 1:.4f}u {{vddd}} {rise + 1.0002:.4f}u 0")
    return (f"VIN    vin_src 0 pwl({' '.join(input_points)})",
            f"VSTART start_src 0 pwl({' '.join(start_points)})")


def figure_lines():
    lines = [".save v(atb) v(xdut.vout) v(xdut.vcm) v(done) v(busy)",
             "+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)",
             "",
             "* V_0 is read once, after the reset and before the first start. Later idle",
             "* periods hold the V_256 of the conversion before, so each conversion's own",
             "* reset level is read from VOUT late in phase 1 of its reset cycle. Phase 2",
             "* of that cycle already moves the input's charge onto C_O.",
             f".meas tran v0 find v(atb) at={FIRST_START - 0.01:.4f}u"]
    for number, (start, v_in) in enumerate(zip(starts(), INPUTS), 1):
        end = start + CYCLES
        held = end + HOLD_READ
        bits = " + ".join(f"{1 << bit}*b{bit}_{number}" for bit in range(8))
        lines += ["",
                  f"* conversion {number}, {v_in} V",
                  *(f".meas tran b{bit}_{number} find v(code{bit}) at={held:.4f}u" for bit in range(8)),
                  f".meas tran code_{number} param='floor(({bits})/vddd + 0.5)'",
                  f".meas tran v256_{number} find v(atb) at={held:.4f}u",
                  f".meas tran residue_{number} param='(v256_{number} - v0)/vstep_v'",
                  f".meas tran error_lsb_{number} param='(255/256)*(code_{number} + residue_{number})"
                  f" - 255*{v_in!r}/span_v'",
                  f".meas tran vout_min_{number} min v(xdut.vout) from={start + 0.03:.4f}u to={end:.4f}u",
                  f".meas tran vout_max_{number} max v(xdut.vout) from={start + 0.03:.4f}u to={end:.4f}u",
                  f".meas tran vreset_{number} find v(xdut.vout) at={start + RESET_READ:.4f}u",
                  f".meas tran done_at_{number} when v(done)='vddd/2' rise={number}"]
    return "\n".join(lines) + "\n\n"


def stop_time():
    return starts()[-1] + CYCLES + HOLD_READ + 0.3


def deck_text(header, stop_us=None):
    """The conversion deck's circuit with stepped input, three starts and their figures."""
    body = expand(DECK.read_text().split("\n", 1)[1])
    for old, new in zip((SINGLE_VIN, SINGLE_START), source_lines()):
        if body.count(old) != 1:
            raise BenchError(f"the conversion deck no longer holds '{old}'")
        body = body.replace(old, new)

    circuit, figures = body.split(FIGURES_TITLE, 1)
    solver = figures[figures.index(SOLVER_NOTE):]
    for line in (SINGLE_TRAN, SINGLE_WRITE):
        if solver.count(line) != 1:
            raise BenchError(f"the conversion deck no longer holds '{line}'")
    stop = stop_time() if stop_us is None else stop_us
    solver = solver.replace(SINGLE_TRAN, f"tran 5n {stop:.4f}u uic").replace(
        SINGLE_WRITE, "write out_of_range.raw")

    span = decode(RANGE_CODE).span
    values = ".param span_v=" + repr(span) + "\n" + "\n".join(
        f".param range_b{bit}={(RANGE_CODE >> bit) & 1}" for bit in range(4))
    return (f"out of range, range {RANGE_CODE}, {', '.join(f'{v} V' for v in INPUTS)}\n"
            f"{header}\n.include {os.environ['SIGNOFF_NETLIST']}\n{circuit}"
            f"{FIGURES_TITLE}*{'-' * 79}\n{figure_lines()}{values}\n\n{solver}")


#-------------------------------------------------------------------------------
# Runs
#-------------------------------------------------------------------------------
def back_to_back(folder, header):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck_text(header))
    link_image(folder)
    found = {name.lower(): float(value) for name, value in FIGURE.findall(run_ngspice(folder))}
    readings = []
    for number in range(1, len(INPUTS) + 1):
        names = [f"{name}_{number}" for name in READINGS if name != "v0"] + [f"vreset_{number}", f"done_at_{number}"]
        missing = [name for name in names + ["v0"] if not math.isfinite(found.get(name, math.nan))]
        if missing:
            raise BenchError(f"no figure for {', '.join(missing)}; see {folder / 'run.log'}")
        reading = {name.rsplit("_", 1)[0]: found[name] for name in names}
        reading["v0"] = found["v0"]
        readings.append(reading)
    return readings


def single(folder, header):
    return convert(folder, header, "conversion", INPUTS[-1], RANGE_CODE)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    with ThreadPoolExecutor(max_workers=2) as pool:
        chain = pool.submit(back_to_back, folder / "back_to_back", header)
        alone = pool.submit(single, folder / "single", header)

    failed = False
    try:
        readings = chain.result()
        for number, (v_in, reading) in enumerate(zip(INPUTS, readings), 1):
            print(f"conversion {number} of 3 at {v_in} V")
            for name in (*READINGS, "vreset", "done_at"):
                print(f"{name}_{number} = {reading[name]:.10g}")
    except BenchError as error:
        print(f"back-to-back deck failed: {error}")
        failed = True
    try:
        figures = alone.result()
        print(f"single conversion at {INPUTS[-1]} V")
        for name in (*READINGS, "done_at"):
            print(f"{name}_single = {figures[name]:.10g}")
    except BenchError as error:
        print(f"single conversion deck failed: {error}")
        failed = True

    if failed:
        return 1
    third = readings[-1]
    print(f"third_minus_single_code = {third['code'] - figures['code']:.0f}")
    print(f"third_minus_single_lsb = {third['error_lsb'] - figures['error_lsb']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
