#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# agreement.py   error model against one transistor conversion
#-------------------------------------------------------------------------------
import importlib.util
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.error import ErrorModel  # noqa: E402
from model.parameters import BenchError, measure  # noqa: E402
from model.ranges import V_REF, V_STEP, WIDEST, transfer_error  # noqa: E402

# The trimmed bench's deck machinery, loaded by path, because benches/ holds a
# model.py that would hide the model package.
_spec = importlib.util.spec_from_file_location("trimmed", ROOT / "benches" / "trimmed.py")
trimmed = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(trimmed)

INPUT_LSB = 224.0


# ------------------------------------------------------------------------------
# Transistor conversion
# ------------------------------------------------------------------------------
def deck_text(v_in):
    """The conversion deck on the widest range, trims at zero, nominal references."""
    body = trimmed.expand(trimmed.DECK.read_text().split("\n", 1)[1])
    values = {"vin_v": v_in, "span_v": WIDEST.span, "vrefp_v": V_REF}
    overrides = "\n".join(f".param {name}={value!r}" for name, value in values.items())
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    text = f"agreement conversion, widest range, {v_in:.6f} V\n.include {header}\n.include {netlist}\n{body}"
    return text.replace("\n.control", f"\n{overrides}\n.control", 1)


def transistor_error(folder, v_in):
    place = Path(folder) / "conversion"
    place.mkdir(parents=True, exist_ok=True)
    (place / "run.sp").write_text(deck_text(v_in))
    log = place / "run.log"
    with log.open("w") as stream:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=place, stdout=stream,
                                stderr=subprocess.STDOUT).returncode
    readings = {name: float(value) for name, value in trimmed.FIGURE.findall(log.read_text())
                if name in trimmed.READINGS}
    if status != 0 or len(readings) != len(trimmed.READINGS):
        raise BenchError(f"conversion failed (exit {status}); see {log}")
    error = transfer_error(readings["code"], readings["v0"], readings["v256"], V_STEP, v_in, WIDEST.span)
    return error, readings


# ------------------------------------------------------------------------------
# Model of the same corner
# ------------------------------------------------------------------------------
def model_error(folder, v_in):
    model = ErrorModel(measure(Path(folder) / "blocks"), vrefp=V_REF)
    reading = model.convert(WIDEST.code, v_in)
    error = transfer_error(reading["code"], reading["v0"], reading["v256"], V_STEP, v_in, WIDEST.span)
    return error, reading


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    v_in = INPUT_LSB * WIDEST.lsb
    with ThreadPoolExecutor(max_workers=2) as pool:
        transistor = pool.submit(transistor_error, folder, v_in)
        model = pool.submit(model_error, folder, v_in)
        try:
            model_lsb, model_reading = model.result()
            transistor_lsb, transistor_reading = transistor.result()
        except BenchError as error:
            print(f"agreement: {error}")
            return 1

    print(f"model_code = {model_reading['code']}")
    print(f"transistor_code = {int(transistor_reading['code'])}")
    print(f"model_error_lsb = {model_lsb:.4f}")
    print(f"transistor_error_lsb = {transistor_lsb:.4f}")
    print(f"delta_lsb = {model_lsb - transistor_lsb:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
