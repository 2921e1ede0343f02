#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# model_yield.py   trim yield of the model over many samples
#-------------------------------------------------------------------------------
"""Usage: python3 benches/model_yield.py RUN_FOLDER [SAMPLES]

Reads every sample of a `signoff sim ... model` run. A sample passes when its
trim was accepted and every code error and INL figure lies inside its row's
limits. A sample whose log is missing, garbled or short counts as failed.
"""

import math
import re
import sys
from pathlib import Path

ERROR_LIMIT_LSB = 1.5
INL_LIMIT_LSB = 0.5
ERROR_COUNT = 45
INL_COUNT = 2
FIGURE = re.compile(r"^(error_lsb|inl_lsb)\s*=\s*(\S+)\s*$")


def read_sample(log):
    figures = {"error_lsb": [], "inl_lsb": []}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            value = float(match.group(2))
            if not math.isfinite(value):
                raise ValueError(f"{log}: {line!r}")
            figures[match.group(1)].append(value)
    if len(figures["error_lsb"]) != ERROR_COUNT or len(figures["inl_lsb"]) != INL_COUNT:
        raise ValueError(f"{log}: {len(figures['error_lsb'])} code errors and "
                         f"{len(figures['inl_lsb'])} INL figures")
    return figures


def cause(log):
    """The reason that a sample's log gives for its failure, or its last line."""
    lines = [line.strip() for line in log.read_text().splitlines() if line.strip()]
    for line in lines:
        if line.startswith(("trim rejected:", "model:")):
            return line
    return f"no figures ({lines[-1] if lines else 'empty log'})"


def summarise(run, expected=None):
    logs = sorted(Path(run).glob("spec/model/*/command.log"))
    if not logs:
        raise FileNotFoundError(f"no model samples under {run}")
    if expected is not None and len(logs) != expected:
        raise ValueError(f"{len(logs)} samples found under {run}, {expected} expected")
    passed, unread, worst_error, worst_inl = 0, 0, 0.0, 0.0
    failures = []
    for log in logs:
        sample = log.parent.name
        try:
            figures = read_sample(log)
        except ValueError:
            unread += 1
            failures.append((sample, cause(log)))
            continue
        error = max(abs(value) for value in figures["error_lsb"])
        inl = max(abs(value) for value in figures["inl_lsb"])
        worst_error, worst_inl = max(worst_error, error), max(worst_inl, inl)
        if error <= ERROR_LIMIT_LSB and inl <= INL_LIMIT_LSB:
            passed += 1
        else:
            failures.append((sample, f"code error {error:.4f} LSB, INL {inl:.4f} LSB"))
    return {"samples": len(logs), "passed": passed, "unread": unread,
            "worst_error_lsb": worst_error, "worst_inl_lsb": worst_inl, "failures": failures}


def main():
    if len(sys.argv) not in (2, 3):
        print(__doc__)
        return 2
    expected = int(sys.argv[2]) if len(sys.argv) == 3 else None
    result = summarise(sys.argv[1], expected)
    print(f"samples = {result['samples']}")
    print(f"passed = {result['passed']}")
    print(f"failed_or_unread = {result['samples'] - result['passed']} ({result['unread']} unread)")
    print(f"yield_pct = {100 * result['passed'] / result['samples']:.2f}")
    print(f"worst_error_lsb = {result['worst_error_lsb']:.4f}")
    print(f"worst_inl_lsb = {result['worst_inl_lsb']:.4f}")
    for sample, reason in result["failures"]:
        print(f"failed {sample}: {reason}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
