#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# gain_sweep.py   range gain statistics of a gain-bench sample run
#-------------------------------------------------------------------------------
"""Read every sample of a gain-bench run and print mean and sigma per range."""

import argparse
import math
import re
import sys
from pathlib import Path

FIGURES = [f"error_r{index}_pct" for index in range(1, 9)] + ["offset_mv"]
LINE = re.compile(r"^(\w+)\s+=\s+(\S+)\s*$", re.M)


def read_sample(log):
    found = dict(LINE.findall(log.read_text(errors="replace")))
    values = {}
    for name in FIGURES:
        if name not in found:
            raise ValueError(f"{log}: no {name}")
        try:
            values[name] = float(found[name])
        except ValueError:
            raise ValueError(f"{log}: {name} reads {found[name]!r}") from None
        if not math.isfinite(values[name]):
            raise ValueError(f"{log}: {name} reads {found[name]}")
    return values


def statistics(samples, name):
    values = [sample[name] for sample in samples]
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default="build/gain-sweep",
                        help="folder given to signoff sim --out")
    args = parser.parse_args()

    logs = sorted(Path(args.run).glob("spec/gain/*_sample_*/run.log"))
    if len(logs) < 2:
        sys.exit(f"gain_sweep: {len(logs)} samples under {args.run}, at least 2 are needed")
    try:
        samples = [read_sample(log) for log in logs]
    except ValueError as error:
        sys.exit(f"gain_sweep: {error}")

    # per-range table
    print(f"{len(samples)} samples in {args.run}")
    print(f"{'figure':<14} {'mean':>9} {'sigma':>9} {'mean-3s':>9} {'mean+3s':>9}")
    for name in FIGURES:
        mean, sigma = statistics(samples, name)
        unit = "mV" if name == "offset_mv" else "%"
        print(f"{name:<14} {mean:>9.4f} {sigma:>9.4f} {mean - 3 * sigma:>9.4f} "
              f"{mean + 3 * sigma:>9.4f}  {unit}")


if __name__ == "__main__":
    main()
