#-------------------------------------------------------------------------------
# conversion_deck.py   conversion deck at a chosen header and pins
#-------------------------------------------------------------------------------
import math
import os
import re
from pathlib import Path

from model.parameters import BenchError, run_ngspice
from model.ranges import V_REF, decode

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "conversion.sp"
IMAGE = ROOT / "build" / "rtl" / "guerun_ctrl"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)", re.MULTILINE)
MEASURE = re.compile(r"^\.meas\w*\s+tran\s+(\w+)", re.IGNORECASE | re.MULTILINE)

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


def link_image(folder):
    """Link the logic's Icarus image into the run folder under the name the deck gives."""
    if not IMAGE.is_file():
        raise BenchError(f"no Icarus image {IMAGE}; run make rtl")
    link = Path(folder) / IMAGE.name
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(IMAGE)


def figure_names():
    return [name.lower() for name in MEASURE.findall(DECK.read_text())]


def deck_text(header, title, v_in, range_code=0, trim_os=0, trim_cr=0, vrefp=V_REF):
    body = expand(DECK.read_text().split("\n", 1)[1])
    values = {"vin_v": v_in, "span_v": decode(range_code).span, "vrefp_v": vrefp}
    values.update({f"range_b{bit}": level for bit, level in enumerate(bits(range_code, 4))})
    values.update({f"os_b{bit}": level for bit, level in enumerate(bits(trim_os, 9))})
    values.update({f"cr_b{bit}": level for bit, level in enumerate(bits(trim_cr, 7))})
    overrides = "\n".join(f".param {name}={value!r}" for name, value in values.items())
    netlist = os.environ["SIGNOFF_NETLIST"]
    return (f"{title}, range {range_code}, {v_in:.6f} V\n"
            f"{header}\n.include {netlist}\n{body}").replace(
                "\n.control", f"\n{overrides}\n.control", 1)


def convert(folder, header, title, v_in, range_code=0, trim_os=0, trim_cr=0, vrefp=V_REF):
    """Write the conversion deck into folder, run it, and return every figure it measures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck_text(header, title, v_in, range_code, trim_os, trim_cr, vrefp))
    link_image(folder)

    text = run_ngspice(folder)

    # ngspice exits with 0 after a failed measure and prints no number for it.
    found = {name.lower(): float(value) for name, value in FIGURE.findall(text)}
    names = figure_names()
    missing = [name for name in names if not math.isfinite(found.get(name, math.nan))]
    if missing:
        raise BenchError(f"no figure for {', '.join(missing)}; see {folder / 'run.log'}")
    return {name: found[name] for name in names}
