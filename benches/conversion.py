#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# conversion.py   one conversion on transistors and on the model
#-------------------------------------------------------------------------------
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from conversion_deck import convert  # noqa: E402
from model.error import ErrorModel, error_lsb  # noqa: E402
from model.parameters import BenchError, measure  # noqa: E402
from model.ranges import V_REF, WIDEST  # noqa: E402

INPUT_LSB = 224


def transistor_conversion(folder, v_in):
    """The conversion deck on the widest range, trims at zero, nominal references."""
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    return convert(folder, header, "conversion", v_in)


def model_conversion(folder, v_in):
    """The error model of the same corner without mismatch, at the same input and pins."""
    error_model = ErrorModel(measure(folder / "blocks"), vrefp=V_REF)
    reading = error_model.convert(WIDEST.code, v_in)
    return reading["code"], error_lsb(reading, WIDEST.code, v_in)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    v_in = INPUT_LSB * WIDEST.lsb
    with ThreadPoolExecutor(max_workers=2) as pool:
        deck = pool.submit(transistor_conversion, folder, v_in)
        error_model = pool.submit(model_conversion, folder, v_in)

    # Both runs end before either is read, so a failure of one still leaves the
    # other's figures in the log.
    failed = False
    try:
        figures = deck.result()
        for name, value in figures.items():
            print(f"{name} = {value:.10g}")
    except BenchError as error:
        print(f"conversion deck failed: {error}")
        failed = True
    try:
        model_code, model_lsb = error_model.result()
        print(f"model_code = {model_code}")
        print(f"model_error_lsb = {model_lsb:.4f}")
    except BenchError as error:
        print(f"model failed: {error}")
        failed = True

    if failed:
        return 1
    print(f"delta_lsb = {model_lsb - figures['error_lsb']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
