#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# logic.py   Icarus runs of the control logic bench and reset test
# ------------------------------------------------------------------------------
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.behaviour import Converter  # noqa: E402
from model.ranges import V_STEP  # noqa: E402

DESIGN = ROOT / "rtl" / "guerun_ctrl.sv"
BENCH = ROOT / "benches" / "logic" / "guerun_ctrl_tb.sv"
RESET_TEST = ROOT / "benches" / "logic" / "guerun_ctrl_reset_tb.sv"
TOOLS = ("iverilog", "vvp")
RESIDUE_TOLERANCE_V = 1e-12


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Readings
# ------------------------------------------------------------------------------
def count(text, name):
    """The one count printed as 'name = N' in a simulation log."""
    pattern = re.compile(rf"^{name}\s*=\s*(\S*)\s*$", re.MULTILINE)
    values = pattern.findall(text)
    if len(values) != 1:
        raise BenchError(f"expected one '{name} = N' line, found {len(values)}")
    if not re.fullmatch(r"[0-9]+", values[0]):
        raise BenchError(f"'{name} = {values[0]}' is not a count")
    return int(values[0])


def model_disagreements(text, report=print):
    """Conversions whose code or residue in the bench's own reference differs
    from the behavioural model."""
    lines = [line.split() for line in text.splitlines() if line.startswith("conversion ")]
    if not lines:
        raise BenchError("the bench listed no conversion")

    converter = Converter()
    disagreements = 0
    for words in lines:
        try:
            if len(words) != 7:
                raise ValueError
            range_code, trim_os, trim_cr, code = (int(words[index]) for index in (1, 3, 4, 5))
            v_in, level = float(words[2]), float(words[6])
            if not (math.isfinite(v_in) and math.isfinite(level)):
                raise ValueError
            expected = converter.convert(range_code, v_in, trim_os, trim_cr)
        except ValueError:
            raise BenchError(f"garbled conversion line: {' '.join(words)}") from None

        v256 = converter.v_reset + level * V_STEP
        if code != expected["code"] or abs(v256 - expected["v256"]) > RESIDUE_TOLERANCE_V:
            disagreements += 1
            report(f"model gives code {expected['code']} and V_256 {expected['v256']:.6f} V for "
                   f"{' '.join(words[1:5])}, the bench {code} and {v256:.6f} V")
    return disagreements


# ------------------------------------------------------------------------------
# Icarus
# ------------------------------------------------------------------------------
def simulate(source, folder):
    image = folder / source.stem
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(source), str(DESIGN)],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed on {source.name}:\n{build.stderr}")

    result = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    (folder / f"{source.stem}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp failed on {source.name} with exit code {result.returncode}:\n"
                         f"{result.stderr}")
    return result.stdout


def main():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        print(f"logic: {' and '.join(missing)} not found", file=sys.stderr)
        return 2

    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic-"))
    folder.mkdir(parents=True, exist_ok=True)
    report = lambda message: print(f"logic: {message}", file=sys.stderr)  # noqa: E731

    figures, errors = {}, []
    try:
        log = simulate(BENCH, folder)
        for line in log.splitlines():
            if line.startswith(("mismatch", "checked")):
                report(line)
        figures["failures"] = count(log, "failures") + model_disagreements(log, report)
    except BenchError as error:
        errors.append(str(error))

    try:
        log = simulate(RESET_TEST, folder)
        for line in log.splitlines():
            if line.startswith(("unknown output", "reset test")):
                report(line)
        figures["unknown_outputs"] = count(log, "unknown_outputs")
    except BenchError as error:
        errors.append(str(error))

    for name, value in figures.items():
        print(f"{name} = {value}")
    for error in errors:
        report(error)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
