#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# trimmed.py   trim search on the transistor-level converter
#-------------------------------------------------------------------------------
"""Run the trim procedure on four transistor conversions, two at a time.

VREFP is 2 % high, so the widest range starts with a known gain error that the
C_R trim must remove. One fixed mismatch draw gives the offset that the C_T
trim must remove.
"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.ranges import decode, V_STEP  # noqa: E402
from model.trim import OverloadError, trim  # noqa: E402

DECK = ROOT / "benches" / "conversion.sp"
VREFP_V = 2.56 * 1.02
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", re.MULTILINE)
READINGS = ("code", "v0", "v256", "vout_min", "vout_max")

# mismatch draw
# A seed's draw follows the order of the devices in the netlist, so any edit of
# a cell or its extraction can move the offset. The bench stops below
# OFFSET_MIN_LSB, and a seed is then chosen again. Seed 12 drifted the integrator
# by +8.0 LSB of offset in ten cycles at typical (+8.1 at slow, +8.0 at fast),
# against the nominal deck.
SEED = 12
OFFSET_MIN_LSB = 4.0
MISMATCH = re.compile(r"^(\.lib\s+\S+/corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib\s+\w+?)(_mismatch)?\s*$",
                      re.IGNORECASE | re.MULTILINE)


def bits(value, count):
    return [(value >> bit) & 1 for bit in range(count)]


def expand(text):
    """Inline the deck's own includes, with $ROOT set, as signoff does for a deck."""
    lines = []
    for line in text.splitlines():
        if line.lower().startswith(".include $root/"):
            lines.append(expand((ROOT / line.split("/", 1)[1]).read_text()))
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines)


def deck_text(range_code, v_in, trim_os, trim_cr):
    body = expand(DECK.read_text().split("\n", 1)[1])
    values = {"vin_v": v_in, "span_v": decode(range_code).span, "vrefp_v": VREFP_V}
    values.update({f"range_b{bit}": level for bit, level in enumerate(bits(range_code, 4))})
    values.update({f"os_b{bit}": level for bit, level in enumerate(bits(trim_os, 9))})
    values.update({f"cr_b{bit}": level for bit, level in enumerate(bits(trim_cr, 7))})
    overrides = "\n".join(f".param {name}={value!r}" for name, value in values.items())
    netlist = os.environ["SIGNOFF_NETLIST"]
    return (f"trimmed conversion, range {range_code}, {v_in:.6f} V\n"
            f"{mismatch_header()}\n.include {netlist}\n{body}").replace(
                "\n.control", f"\n{overrides}\n.control", 1)


def mismatch_header():
    """The corner's header with the kit's mismatch sections and the fixed seed."""
    text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    text, sections = MISMATCH.subn(r"\1_mismatch", text)
    if sections != 5:
        raise RuntimeError(f"{sections} of 5 corner sections found in {os.environ['SIGNOFF_HEADER']}")
    text, seeds = re.subn(r"\bseed=\d+", f"seed={SEED}", text)
    if seeds == 0:
        text += f"\n.option seed={SEED}\n"
    return text


def simulate(index, request):
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")) / f"conversion_{index}"
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "run.sp"
    deck.write_text(deck_text(*request))
    log = folder / "run.log"
    with log.open("w") as stream:
        status = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder,
                                stdout=stream, stderr=subprocess.STDOUT).returncode
    figures = {name: float(value) for name, value in FIGURE.findall(log.read_text())
               if name in READINGS}
    if status != 0 or len(figures) != len(READINGS):
        raise RuntimeError(f"conversion {index} failed (exit {status}); see {log}")
    figures["v_step"] = V_STEP
    return figures


class Converter:
    def __init__(self):
        self.count = 0
        self.readings = []

    def __call__(self, requests):
        first = self.count
        self.count += len(requests)
        with ThreadPoolExecutor(max_workers=2) as pool:
            readings = list(pool.map(simulate, range(first, self.count), requests))
        self.readings.extend(readings)
        return readings


def main():
    converter = Converter()
    try:
        result = trim(converter)
    except OverloadError as error:
        print(f"trim rejected: {error}")
        return 1
    print(f"seed = {SEED}")
    print(f"trim_os = {result.trim_os}")
    print(f"trim_cr = {result.trim_cr}")
    print(f"offset_lsb = {result.offset:.4f}")
    print(f"gain_error_pct = {100 * result.gain_error:.4f}")
    for error in result.errors:
        print(f"error_lsb = {error:.4f}")
    for reading in converter.readings[-len(result.errors):]:
        print(f"vout_min = {reading['vout_min']:.4f}")
        print(f"vout_max = {reading['vout_max']:.4f}")
    if abs(result.offset) < OFFSET_MIN_LSB:
        print(f"seed {SEED} gives {result.offset:+.2f} LSB of offset, under {OFFSET_MIN_LSB} LSB; "
              "choose the seed again")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
