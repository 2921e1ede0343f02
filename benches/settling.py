#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# settling.py   integrator settling and loop gain on the core
#-------------------------------------------------------------------------------
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.parameters import BenchError, core_text, environment, run_ngspice  # noqa: E402

DECK = ROOT / "benches" / "settling.sp"
FALLBACK = "Transient op started"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)", re.MULTILINE)
FIGURES = ["settle_up_ns", "settle_down_ns", "settle_ns", "step_up_v", "step_down_v",
           "vout_min", "vout_max",
           "pm_deg", "unity_hz", "loop_dc_db", "pm1_deg", "unity1_hz", "loop1_dc_db"]

PORTS = ("vin vrefp vrefn vcm vout atb p1e p1eb p2e p2eb p1d p1db p2d p2db rs rsb "
         "s0 s0b s1 s1b s2 s2b s3 s3b s4 s4b s5 s5b rpb rrn ctpb ctn cgpb cgn atbs atbsb "
         "nbias ncasc pbias pcasc vdda vss").split()

# every group selected, reference plate on VREFN, trims resting, test bus open
STATIC = {
    **{f"s{group}": "hi" for group in range(6)}, **{f"s{group}b": "lo" for group in range(6)},
    "rs": "lo", "rsb": "hi", "rpb": "hi", "rrn": "hi",
    "ctpb": "lo", "ctn": "lo", "cgpb": "hi", "cgn": "hi", "atbs": "lo", "atbsb": "hi",
}
PHASES = {
    "p2": {"p1e": "lo", "p1eb": "hi", "p2e": "hi", "p2eb": "lo",
           "p1d": "lo", "p1db": "hi", "p2d": "hi", "p2db": "lo"},
    "p1": {"p1e": "hi", "p1eb": "lo", "p2e": "lo", "p2eb": "hi",
           "p1d": "hi", "p1db": "lo", "p2d": "lo", "p2db": "hi"},
}


#-------------------------------------------------------------------------------
# Broken core
#-------------------------------------------------------------------------------
def joined(text):
    lines = re.sub(r"\n\+", " ", text).splitlines()
    return [line.split("$")[0].rstrip() for line in lines if not line.startswith("*")]


def broken_core(netlist):
    """The core from the netlist, renamed, with the inverting input's gates moved
    from VG to a new port INM and VG brought out as a port. Every other element,
    the wiring capacitors of VG among them, is kept as it is."""
    lines = joined(core_text(netlist))
    words = lines[0].split()
    if [word.lower() for word in words[2:]] != PORTS:
        raise BenchError(f"gr_integrator in {netlist} has unexpected ports: {' '.join(words[2:])}")
    lines[0] = " ".join([".subckt gr_integrator_loop"] + words[2:] + ["vg", "inm"])

    gates = 0
    for index, line in enumerate(lines[1:], start=1):
        words = line.split()
        if len(words) < 6 or words[0][0] not in "Xx":
            continue
        models = [word.lower() for word in words[1:] if "=" not in word]
        if models[-1] == "gr_integrator_ota" and models[0] == "vg":
            words[1] = "inm"
        elif models[-1].startswith("sg13_") and words[2].lower() == "vg":
            if models[-1] != "sg13_hv_nmos":
                raise BenchError(f"unexpected device with its gate on vg: {line}")
            words[2] = "inm"
        else:
            continue
        lines[index] = " ".join(words)
        gates += 1
    if gates == 0:
        raise BenchError(f"no OTA input on vg in gr_integrator of {netlist}")
    lines[-1] = ".ends gr_integrator_loop"
    return "\n".join(lines) + "\n"


#-------------------------------------------------------------------------------
# Loop copies
#-------------------------------------------------------------------------------
# Each copy has its own bias cell, comparator, references and input source, so
# that neither loads the other's VCM.
COPY = """
* loop copy, {words}
IBIAS_{tag}  0 ibias_{tag} 10u
RBIAS_{tag}  ibias_{tag} 0 10meg
CBIAS_{tag}  ibias_{tag} 0 1p
XBIAS_{tag}  ibias_{tag} vcm_{tag} nbias_{tag} ncasc_{tag} pbias_{tag} pcasc_{tag} vdda 0 gr_bias
VREFP_{tag}  refp_{tag} 0 2.56
RREFP_{tag}  refp_{tag} vrefp_{tag} 50
RREFN_{tag}  vrefn_{tag} 0 50
RIN_{tag}    vin_{tag} 0 1k
CIN_{tag}    vin_{tag} 0 2p
XLOOP_{tag}  vin_{tag} vrefp_{tag} vrefn_{tag} vcm_{tag} vout_{tag} atb_{tag}
+ {pins}
+ nbias_{tag} ncasc_{tag} pbias_{tag} pcasc_{tag} vdda 0 vg_{tag} inm_{tag} gr_integrator_loop
XCMP_{tag}   vout_{tag} vcm_{tag} lo dec_{tag} pbias_{tag} vdda 0 gr_comparator
CWOUT_{tag}  vout_{tag} 0 30f
CWVCM_{tag}  vcm_{tag} 0 80f
CWNB_{tag}   nbias_{tag} 0 40f
CDEC_{tag}   dec_{tag} 0 20f
CATB_{tag}   atb_{tag} 0 2p
RATB_{tag}   atb_{tag} 0 10meg
LDC_{tag}    vout_{tag} vg_{tag} 1e9
VZ_{tag}     inm_{tag} vg_{tag} dc 0 ac 1
IZ_{tag}     0 vg_{tag} dc 0 ac 0
"""

LOOPS = """
*-------------------------------------------------------------------------------
* Supplies and static control levels
*-------------------------------------------------------------------------------
VDDA   vdda 0 {{vdd}}
VHI    hi 0 {{vdd}}
VLO    lo 0 0

*-------------------------------------------------------------------------------
* Loop gain, broken at the OTA's inverting input
*-------------------------------------------------------------------------------
* Both copies are the core of the step response, with the gates of the inverting
* input on their own node INM. VZ joins INM to VG, so the loop stays closed and VG
* keeps every wiring capacitor. LDC closes the loop at DC alone and puts VOUT at VCM.
* It resonates with C_O near 3.5 Hz, far below the sweep. 100 MOhm in its place
* found no operating point at slow on the schematic, and the transient fallback left
* the phase-2 copy with no gain.
{copies}
"""

# The loop gain comes from a voltage injection in VZ and a current injection into
# VG, combined as in Middlebrook's double injection. The gate capacitance of the
# input pair then stays on VG. A break with the gates driven alone would leave it off
# VG and read the phase-1 crossover high.
LOOP_GAIN = """
let voltage_ratio{index} = -ac1.vg_{tag}/ac1.inm_{tag}
let gate_current{index} = -ac2.vz_{tag}#branch
let current_ratio{index} = (1 - gate_current{index})/gate_current{index}
let loop{index} = (voltage_ratio{index}*current_ratio{index} - 1)/(voltage_ratio{index} + current_ratio{index} + 2)
let loop{index}_db = db(loop{index})
let loop{index}_deg = 180/pi*cph(loop{index})
meas ac loop{index}_dc_db find loop{index}_db at=1k
meas ac unity{index}_hz when loop{index}_db=0
meas ac phase{index}_at_unity find loop{index}_deg when loop{index}_db=0
let pm{index}_deg = 180 + phase{index}_at_unity
print pm{index}_deg unity{index}_hz loop{index}_dc_db
"""

MEASURES = """
.control
set num_threads=1

* voltage injection, then current injection
ac dec 50 100 1g
alter @vz_p2[acmag] = 0
alter @vz_p1[acmag] = 0
alter @iz_p2[acmag] = 1
alter @iz_p1[acmag] = 1
ac dec 50 100 1g
""" + LOOP_GAIN.format(index="", tag="p2") + LOOP_GAIN.format(index="1", tag="p1") + """
quit
.endc
.end
"""


def copy_text(tag, words):
    levels = STATIC | PHASES[tag]
    pins = " ".join(levels[port] for port in PORTS[6:-6])
    return COPY.format(tag=tag, words=words, pins=pins)


def step_deck(header, netlist):
    title, body = DECK.read_text().split("\n", 1)
    return f"{title}\n{header}\n.include {netlist}\n{body}"


def loop_deck(header, netlist):
    copies = copy_text("p2", "phase 2, C_O and T as feedback") + \
        copy_text("p1", "phase 1, C_O alone as feedback")
    return (f"settling: integrator loop gain in both phases\n{header}\n.include {netlist}\n"
            f"{broken_core(netlist)}{LOOPS.format(copies=copies)}{MEASURES}")


def run(place, text):
    place.mkdir(parents=True, exist_ok=True)
    (place / "run.sp").write_text(text)
    return run_ngspice(place)


def run_loop(place, text):
    output = run(place, text)
    # An operating point from the transient fallback can leave a copy without gain.
    if FALLBACK in (place / "run.err").read_text() + output:
        raise BenchError(f"the loop deck found its operating point only by the transient fallback; "
                         f"see {place / 'run.err'}")
    return output


#-------------------------------------------------------------------------------
# Main
#-------------------------------------------------------------------------------
# The loop copies have a deck of their own, because their inductors stall a transient.
def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        header, netlist = environment()
        header = header.read_text()
        text = run(folder, step_deck(header, netlist))
        text += run_loop(folder / "loop", loop_deck(header, netlist))
    except BenchError as error:
        print(f"settling deck failed: {error}")
        return 1

    # ngspice exits with 0 after a failed measure and prints no number for it.
    found = {name.lower(): float(value) for name, value in FIGURE.findall(text)}
    missing = [name for name in FIGURES if not math.isfinite(found.get(name, math.nan))]
    for name in FIGURES:
        if name not in missing:
            print(f"{name} = {found[name]:.10g}")
    if missing:
        print(f"settling decks printed no {', '.join(missing)}; see {folder}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
