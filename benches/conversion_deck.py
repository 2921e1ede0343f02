#-------------------------------------------------------------------------------
# conversion_deck.py   conversion deck at a chosen header and pins
#-------------------------------------------------------------------------------
import math
import os
import re
import subprocess
from pathlib import Path

from model.ranges import V_REF, decode

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "conversion.sp"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)", re.MULTILINE)
MEASURE = re.compile(r"^\.meas\w*\s+tran\s+(\w+)", re.IGNORECASE | re.MULTILINE)
FAILURE = re.compile(r"^\s*(?:Error|Fatal)\b.*|^.*(?:simulation\(s\) aborted|Timestep too small).*",
                     re.IGNORECASE | re.MULTILINE)


class DeckError(RuntimeError):
    pass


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

    # ngspice buffers its printed figures but writes its notes unbuffered, so a
    # shared file can split a figure line. The two streams go to separate files.
    log, notes = folder / "run.log", folder / "run.err"
    with log.open("w") as stream, notes.open("w") as errors:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                                stdout=stream, stderr=errors).returncode
    text = log.read_text()

    # ngspice exits with 0 after a failed measure and prints no number for it.
    found = {name.lower(): float(value) for name, value in FIGURE.findall(text)}
    names = figure_names()
    missing = [name for name in names if not math.isfinite(found.get(name, math.nan))]
    if status != 0:
        raise DeckError(f"ngspice exited with {status}; see {log} and {notes}")
    if failure := FAILURE.search(text + "\n" + notes.read_text()):
        raise DeckError(f"ngspice reported '{failure.group(0).strip()}'; see {log} and {notes}")
    if missing:
        raise DeckError(f"no figure for {', '.join(missing)}; see {log}")
    return {name: found[name] for name in names}
