#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# error_model.py   error model, trimmed, over every range
#-------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.error import ErrorModel, error_lsb  # noqa: E402
from model.parameters import BenchError, measure  # noqa: E402
from model.ranges import RANGES, V_REF, WIDEST  # noqa: E402
from model.trim import OverloadError, ReadingError, trim  # noqa: E402

# VREFP is 2 % high, as on the trimmed transistor bench, so the C_R trim has a
# known gain error to remove on top of the sample's own.
VREFP_V = V_REF * 1.02
INPUTS_LSB = (2.5, 64.5, 127.5, 190.5, 252.5)
INL_FIRST = 2.5
INL_LAST = 252.5


def inl(model, trim_os, trim_cr):
    """INL of the widest range after trim: the transfer error at every half-code
    input from 2.5 to 252.5 LSB, less the line through its two ends."""
    inputs = [INL_FIRST + step for step in range(int(INL_LAST - INL_FIRST) + 1)]
    errors = []
    for x in inputs:
        v_in = x * WIDEST.lsb
        errors.append(error_lsb(model.convert(WIDEST.code, v_in, trim_os, trim_cr), WIDEST.code, v_in))
    slope = (errors[-1] - errors[0]) / (inputs[-1] - inputs[0])
    deviations = [error - errors[0] - slope * (x - inputs[0]) for x, error in zip(inputs, errors)]
    return max(deviations), min(deviations)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    seed = int(os.environ.get("SIGNOFF_SEED", "0") or 0)
    try:
        parameters = measure(folder / "blocks")
    except BenchError as error:
        print(f"model: {error}")
        return 1

    model = ErrorModel(parameters, vrefp=VREFP_V, seed=seed)
    try:
        result = trim(model)
    except (OverloadError, ReadingError) as error:
        print(f"trim rejected: {error}")
        return 1

    print(f"trim_os = {result.trim_os}")
    print(f"trim_cr = {result.trim_cr}")
    print(f"offset_lsb = {result.offset:.4f}")
    print(f"gain_error_pct = {100 * result.gain_error:.4f}")
    for entry in RANGES:
        for x in INPUTS_LSB:
            v_in = x * entry.lsb
            reading = model.convert(entry.code, v_in, result.trim_os, result.trim_cr)
            print(f"error_lsb = {error_lsb(reading, entry.code, v_in):.4f}")

    highest, lowest = inl(model, result.trim_os, result.trim_cr)
    print(f"inl_lsb = {highest:.4f}")
    print(f"inl_lsb = {lowest:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
