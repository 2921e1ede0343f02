# ------------------------------------------------------------------------------
# parameters.py   error-model parameters from block testbenches
# ------------------------------------------------------------------------------
import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
SCHEMATIC = ROOT / "analog" / "gr_integrator.spice"

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)
STOP = re.compile(r"^\s*(?:Error|Fatal)\b.*|^.*(?:simulation\(s\) aborted|Timestep too small).*",
                  re.IGNORECASE | re.MULTILINE)
GROUPS = 6
PLATES = ("bin0", "bin1", "bin2", "bin3", "bin4", "bin5", "bref", "btrim", "bgain")
FREQUENCY = 1e3
SENSE_OHMS = 100.0
REFERENCE_V = 2.56

# A unit of 350 fF with its lane may read between these, anything else is a
# broken deck or netlist.
UNIT_MIN = 0.30e-12
UNIT_MAX = 0.40e-12


class BenchError(RuntimeError):
    """A block deck that failed, or a figure that is missing or out of reason."""


# ------------------------------------------------------------------------------
# Fixture
# ------------------------------------------------------------------------------
# Every deck places the cells in this order, and bench-only parts are never kit
# devices, so one seed draws the same mismatch for each cell in every deck.
FIXTURE_BIAS = "XBIAS  ibias vcm nbias ncasc pbias pcasc vdda 0 gr_bias"
FIXTURE_COMPARATOR = "XCMP   {comparator_in} vcm strobe dec pbias vdda 0 gr_comparator"
FIXTURE_CORE = """XDUT   vin vrefp vrefn {vcm_pin} vout atb p1e p1eb p2e p2eb p1d p1db p2d p2db rs rsb
+ s0 s0b s1 s1b s2 s2b s3 s3b s4 s4b s5 s5b rpb rrn ctpb ctn cgpb cgn atbs atbsb
+ nbias ncasc pbias pcasc vdda 0 gr_integrator"""
FIXTURE_CLOCKGEN = """XCLK   clk run rst ref_on trim_sel os_neg gain_sel cr_neg sel0 sel1 sel2 sel3 sel4 sel5
+ atb_en dec decd strobe p1e p1eb p2e p2eb p1d p1db p2d p2db rs rsb s0 s0b s1 s1b s2 s2b s3 s3b
+ s4 s4b s5 s5b rpb rrn ctpb ctn cgpb cgn atbs atbsb vdda vddd 0 gr_clockgen"""

# control pins at rest: phase 1 closed, C_O reset, range 0, trims on VREFN
REST = {
    "p1e": 1, "p1eb": 0, "p2e": 0, "p2eb": 1, "p1d": 1, "p1db": 0, "p2d": 0, "p2db": 1,
    "rs": 1, "rsb": 0, "rpb": 1, "rrn": 1, "ctpb": 1, "ctn": 1, "cgpb": 1, "cgn": 1,
    "atbs": 0, "atbsb": 1, "strobe": 0,
    **{f"s{group}": int(group < 2) for group in range(GROUPS)},
    **{f"s{group}b": int(group >= 2) for group in range(GROUPS)},
}


def fixture(comparator_in="vout", vcm_pin="vcm", core=True, clockgen=False):
    lines = [FIXTURE_BIAS, FIXTURE_COMPARATOR.format(comparator_in=comparator_in)]
    if core:
        lines.append(FIXTURE_CORE.format(vcm_pin=vcm_pin))
    if clockgen:
        lines.append(FIXTURE_CLOCKGEN)
    return "\n".join(lines)


def static_controls(levels):
    lines = []
    for net, level in levels.items():
        lines.append(f"V{net} {net}_src 0 dc {{vdd*{level}}}")
        lines.append(f"R{net} {net}_src {net} 200")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Deck runner
# ------------------------------------------------------------------------------
def supply():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise BenchError("SIGNOFF_VDD is not set to a number; run through signoff") from None


def environment():
    try:
        return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set; run through signoff") from None


def run_deck(name, folder, middle, tail="", parameters=None):
    """Write DECKS/name.sp with the corner's header, the cells and the fixture, run
    it, and return the text that it printed."""
    header, netlist = environment()
    title, body = (DECKS / f"{name}.sp").read_text().split("\n", 1)
    overrides = "\n".join(f".param {key}={value!r}" for key, value in (parameters or {}).items())
    text = "\n".join([title, f".include {header}", f".include {netlist}", middle, overrides, body])
    if tail:
        text = text.rstrip()
        if text.endswith(".end"):
            text = text[:-4]
        text += "\n" + tail + "\n.end\n"

    place = Path(folder) / name
    place.mkdir(parents=True, exist_ok=True)
    (place / "run.sp").write_text(text)
    return run_ngspice(place)


def run_ngspice(place):
    """Run place/run.sp in ngspice and return what it printed. A non-zero exit, an
    error or a stopped analysis on either stream raises BenchError."""
    # ngspice buffers its printed figures but writes its notes unbuffered, so a
    # shared file can split a figure line. The two streams go to separate files.
    log, notes = place / "run.log", place / "run.err"
    with log.open("w") as stream, notes.open("w") as errors:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=place, stdout=stream,
                                stderr=errors).returncode
    output, messages = log.read_text(), notes.read_text()
    if status != 0:
        raise BenchError(f"ngspice exited with {status} in {place}; see {log} and {notes}")
    if failure := STOP.search(output + "\n" + messages):
        raise BenchError(f"ngspice reported an error: '{failure.group(0).strip()}'; see {log} and {notes}")
    return output


def figures(text, names, deck):
    found = {}
    for name, value in FIGURE.findall(text):
        found[name.lower()] = float(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"deck {deck} printed no {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(found[name])]
    if bad:
        raise BenchError(f"deck {deck} printed non-finite {', '.join(bad)}")
    return {name: found[name] for name in names}


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
def core_text(path):
    text = Path(path).read_text()
    match = re.search(r"^\.subckt\s+gr_integrator\s.*?^\.ends", text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise BenchError(f"{path} holds no gr_integrator")
    return match.group(0)


def unit_counts(path):
    """MIM units on each bottom plate of T, and C_O's units, counted in the netlist."""
    counts = {plate: 0 for plate in PLATES} | {"co": 0}
    for line in core_text(path).splitlines():
        words = line.split()
        if len(words) < 4 or "cap_cmim" not in (word.lower() for word in words):
            continue
        nodes = {words[1].lower(), words[2].lower()}
        if "top" in nodes:
            (other,) = nodes - {"top"}
            if other not in counts:
                raise BenchError(f"MIM from T to unexpected net {other}: {line}")
            counts[other] += 1
        elif nodes == {"vg", "vout"}:
            counts["co"] += 1
    return counts


def wiring_to_top(path):
    """Extracted wiring capacitance from T to nets other than the switched plates."""
    total = 0.0
    for line in core_text(path).splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0] in "Cc" and "top" in (words[1], words[2]):
            other = words[2] if words[1] == "top" else words[1]
            if other not in PLATES and other != "vg":
                total += spice_number(words[3])
    return total


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.lower())
    if not match:
        raise BenchError(f"cannot read {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def ota_subcircuit():
    text = SCHEMATIC.read_text()
    match = re.search(r"^\.subckt\s+gr_integrator_ota\s.*?^\.ends\s+gr_integrator_ota", text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise BenchError(f"{SCHEMATIC} holds no gr_integrator_ota")
    return match.group(0)


# ------------------------------------------------------------------------------
# Capacitances
# ------------------------------------------------------------------------------
SWITCHED = {
    **{f"bin{group}": ({f"s{other}": int(other == group) for other in range(GROUPS)}
                       | {f"s{other}b": int(other != group) for other in range(GROUPS)},
                       {"p1d": 1, "p1db": 0, "p2d": 0, "p2db": 1},
                       {"p1d": 0, "p1db": 1, "p2d": 1, "p2db": 0}, "vin")
       for group in range(GROUPS)},
    "bref": ({}, {"rpb": 0, "rrn": 0}, {"rpb": 1, "rrn": 1}, "vrefp"),
    "btrim": ({}, {"ctpb": 0, "ctn": 0}, {"ctpb": 1, "ctn": 1}, "vrefp"),
    "bgain": ({}, {"cgpb": 0, "cgn": 0}, {"cgpb": 1, "cgn": 1}, "vrefp"),
}


def capacitances(folder):
    """Each plate's capacitance to T, from the change of the current into VCM when
    that plate alone moves between a driven and a quiet node."""
    vdd = supply()

    # The reference and trim plates share one quiet state, which is read once.
    states, readings = {}, {}
    for plate, (select, on, off, source) in SWITCHED.items():
        for state, levels in (("on", on), ("off", off)):
            key = (tuple(sorted((REST | select | levels).items())), source)
            states[plate, state] = readings.setdefault(key, f"{plate}_{state}")

    steps = ["set num_threads=1"]
    for (pins, source), name in readings.items():
        for net, level in pins:
            steps.append(f"alter v{net} dc = {vdd * level:g}")
        steps.append(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
        steps.append(f"let {name} = imag((v(vcm_pin) - v(vcm))/v({source}))/{SENSE_OHMS:g}")
        steps.append(f"print {name}")
    control = ".control\n" + "\n".join(steps) + "\nquit\n.endc"

    text = run_deck("caps", folder, fixture(vcm_pin="vcm_pin") + "\n" + static_controls(REST),
                    tail=control)
    values = figures(text, list(readings.values()), "caps")
    omega = 2 * math.pi * FREQUENCY
    return {plate: (values[states[plate, "on"]] - values[states[plate, "off"]]) / omega
            for plate in SWITCHED}


# ------------------------------------------------------------------------------
# OTA transfer
# ------------------------------------------------------------------------------
def ota_transfer(folder):
    """Input difference (VG - VCM) against output level, from a DC sweep."""
    middle = fixture(comparator_in="vcm", core=False) + "\n" + ota_subcircuit()
    run_deck("ota", folder, middle)
    data = Path(folder) / "ota" / "ota.txt"
    if not data.exists():
        raise BenchError(f"deck ota wrote no {data}")
    rows = []
    for line in data.read_text().splitlines():
        words = line.split()
        if len(words) >= 2:
            rows.append((float(words[1]), float(words[3])))
    if len(rows) < 20:
        raise BenchError(f"deck ota gave {len(rows)} points")
    return rows


# ------------------------------------------------------------------------------
# Comparator offset
# ------------------------------------------------------------------------------
def comparator_offset(folder):
    """Input above VCM at which the preamplifier outputs balance. The latch's own
    offset, divided by the preamplifier gain, is left out."""
    text = run_deck("comparator_offset", folder, fixture(comparator_in="cin", core=False))
    return figures(text, ("balance_v",), "comparator_offset")["balance_v"]


# ------------------------------------------------------------------------------
# Cycle transient
# ------------------------------------------------------------------------------
# The logic's outputs change about 3 ns after a clk edge: 1 ns in each bridge and
# in the co-simulation, and 0.2 ns of rise.
PERIOD = 1e-6
LOGIC_DELAY = 3e-9
LOGIC_EDGE = 0.2e-9
CLOCK_EDGE = 1e-9
LOGIC_OHMS = 2e3
CLOCK_LOAD = 50e-15
TOP = ROOT / "analog" / "guerun.spice"

# Cycle 0 resets C_O, cycle 1 moves no plate, cycle 2 subtracts the reference,
# cycle 3 returns C_R to VREFN in phase 1, and cycle 4 samples INPUT_V.
CYCLES_RUN = 5
QUIET_CYCLES = (1,)
REFERENCE_CYCLE = 2
RETURN_CYCLE = 3
INPUT_CYCLE = 4
INPUT_V = 2.4

# A 20 ns step cap misread the VCM kick slopes by up to 16 %, and 10 ns by 3 %.
STEP_CAP = 10e-9

# VIN steps 100 ns into the return cycle's phase 2, while T sits on VG and no
# plate moves. The input wiring couples its edge into VCM and VREFN, and a step
# at the clk edge let T leave VG before that charge had settled, which no
# conversion sees: C_O read 0.06 % high and q_ref 1 fC low.
INPUT_STEP = RETURN_CYCLE * PERIOD + 0.6 * PERIOD

# phase generator inputs of range 0 with both trims at zero
LOGIC_STATIC = {"run": 1, "trim_sel": 1, "os_neg": 0, "gain_sel": 0, "cr_neg": 0, "atb_en": 1,
                **{f"sel{group}": int(group < 2) for group in range(GROUPS)}}


def logic_pwl(windows, stop=CYCLES_RUN * PERIOD):
    """PWL text of a logic level that is high inside each (start, end) window."""
    level = 1 if windows and windows[0][0] <= 0 else 0
    points = [(0.0, level)]
    for start, end in windows:
        if start > 0:
            points += [(start, 0), (start + LOGIC_EDGE, 1)]
        points += [(end, 1), (end + LOGIC_EDGE, 0)]
    points.append((stop + PERIOD, 0))
    return " ".join(f"{time:.6g} {{vddd*{value}}}" for time, value in points)


def top_wire_loads():
    """The estimated wire loads between cells of the converter's top level."""
    text = TOP.read_text()
    loads = re.findall(r"^(C\w+)\s+(\w+)\s+vss\s+(\S+)", text, re.IGNORECASE | re.MULTILINE)
    if not loads:
        raise BenchError(f"{TOP} holds no wire loads")
    return "\n".join(f"{name} {net} 0 {value}" for name, net, value in loads)


def logic_sources(reference_cycles):
    """The phase generator's logic inputs: clk, run, rst and ref_on as the logic
    drives them, and the static pins of range 0 with zero trims."""
    half = PERIOD / 2
    reset = [(0, PERIOD + LOGIC_DELAY)]
    reference = [(k * PERIOD + half + LOGIC_DELAY, (k + 1) * PERIOD + half + LOGIC_DELAY)
                 for k in reference_cycles]
    lines = [
        "VDDD   vddd 0 {vddd}",
        f"VCLK   clk_src 0 pulse({{vddd}} 0 {half:g} {CLOCK_EDGE:g} {CLOCK_EDGE:g} "
        f"{half - CLOCK_EDGE:g} {PERIOD:g})",
        f"RCLK   clk_src clk {LOGIC_OHMS:g}",
        f"CCLK   clk 0 {CLOCK_LOAD:g}",
    ]
    for net, windows in (("rst", reset), ("ref_on", reference)):
        lines.append(f"V{net} {net}_src 0 pwl({logic_pwl(windows)})")
        lines.append(f"R{net} {net}_src {net} {LOGIC_OHMS:g}")
    for net, level in LOGIC_STATIC.items():
        lines.append(f"V{net} {net}_src 0 dc {{vddd*{level}}}")
        lines.append(f"R{net} {net}_src {net} {LOGIC_OHMS:g}")
    return "\n".join(lines) + "\n" + top_wire_loads()


def cycle(folder):
    """Integrator output, VG and VCM at the phase ends of each cycle, with the
    core's phases and plate controls from the phase generator."""
    # meas keeps seven digits, so levels are read as offsets from one VCM reading
    quiet_end = QUIET_CYCLES[-1] * 1000 + 995
    measures = [f"meas tran vcm_ref find v(vcm) at={quiet_end}n",
                "let out_dev = v(vout) - vcm_ref",
                "let vg_dev = v(xdut.vg) - vcm_ref",
                "let cm_dev = v(vcm) - vcm_ref",
                "let v_reference = v(vrefp) - v(vrefn)",
                "let v_input = v(vin) - v(vrefn)",
                "meas tran reset_dev find out_dev at=490n"]
    for k in range(CYCLES_RUN):
        measures += [
            f"meas tran out_{k} find out_dev at={k * 1000 + 995}n",
            f"meas tran vg_{k} find vg_dev at={k * 1000 + 995}n",
            f"meas tran cm1_{k} find cm_dev at={k * 1000 + 499}n",
            f"meas tran cm2_{k} find cm_dev at={k * 1000 + 995}n",
        ]
    measures.append(f"meas tran vr_ref find v_reference at={REFERENCE_CYCLE * 1000 + 995}n")
    measures.append(f"meas tran vin_input find v_input at={INPUT_CYCLE * 1000 + 495}n")
    names = [line.split()[2] for line in measures if line.startswith("meas")]

    control = (".control\nset num_threads=1\n"
               "save v(vout) v(xdut.vg) v(vcm) v(vrefp) v(vrefn) v(vin)\n"
               f"tran 1n {CYCLES_RUN}u 0 {STEP_CAP:g}\n" + "\n".join(measures) + "\nquit\n.endc")
    middle = fixture(clockgen=True) + "\n" + logic_sources([REFERENCE_CYCLE])
    text = run_deck("cycle", folder, middle, tail=control,
                    parameters={"input_v": INPUT_V, "input_at": INPUT_STEP})
    values = figures(text, names, "cycle")

    base = values.pop("vcm_ref")
    levels = {name: base + value for name, value in values.items()
              if name.startswith(("out_", "vg_", "cm1_", "cm2_", "reset_"))}
    levels["v_reset"] = levels.pop("reset_dev")
    return levels | {"vr_ref": values["vr_ref"], "vin_input": values["vin_input"]}


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------
@dataclass
class Parameters:
    """Everything the error model needs, in farads, volts and coulombs."""

    plates: dict            # capacitance of each switched plate to T
    units: dict             # MIM units on each plate, from the netlist
    c_o: float              # effective integrating capacitance
    c_sum: float            # every capacitance on T
    ota: list               # (output level, VG - VCM) from the DC sweep
    ota_offset: float       # VG - VCM of the core at the level v_ota
    v_ota: float
    v_reset: float          # reset level V_0
    q_reset: float          # charge left on C_O when the reset opens
    q_injection: float      # switch charge a cycle, offset and VCM terms removed
    q_reference: float      # further switch charge of a cycle that moves C_R
    vcm_shift: float        # VCM at the end of phase 1 above VCM at the end of phase 2, no kick
    vcm_per_coulomb_rise: float   # extra shift a coulomb of rising phase-1 kick
    vcm_per_coulomb_fall: float   # the same for a falling kick
    vcm: float              # VCM at the end of phase 2
    comparator_offset: float
    temperature: float = 27.0

    def group(self, index):
        return self.plates[f"bin{index}"]


def ota_input(ota, level):
    """VG - VCM of the sweep at an output level, interpolated."""
    for (v0, x0), (v1, x1) in zip(ota, ota[1:]):
        if v0 <= level <= v1 or v1 <= level <= v0:
            return x0 if v1 == v0 else x0 + (x1 - x0) * (level - v0) / (v1 - v0)
    raise BenchError(f"output level {level:.3f} V is outside the OTA sweep")


def measure(folder):
    """Run every block deck in folder and reduce its figures to Parameters."""
    _, netlist = environment()
    if not re.search(r"^\.subckt\s+gr_clockgen\s", Path(netlist).read_text(),
                     re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"netlist {netlist} holds no gr_clockgen, which the cycle deck needs")
    units = unit_counts(netlist)
    if any(units[f"bin{group}"] == 0 for group in range(GROUPS)) or units["bref"] == 0 or units["co"] == 0:
        raise BenchError(f"netlist {netlist} lacks capacitor units: {units}")

    plates = capacitances(folder)
    for plate, value in plates.items():
        count = units[plate]
        if plate in ("btrim", "bgain"):
            low, high = UNIT_MIN / 16, UNIT_MAX / 8
        else:
            low, high = count * UNIT_MIN, count * UNIT_MAX
        if not low <= value <= high:
            raise BenchError(f"{plate} reads {value * 1e15:.2f} fF for {count} units")

    ota = sorted(ota_transfer(folder))
    comparator = comparator_offset(folder)
    run = cycle(folder)

    c_sum = sum(plates.values()) + wiring_to_top(netlist)
    v_ref = run["vr_ref"]
    out = [run[f"out_{k}"] for k in range(CYCLES_RUN)]
    vg = [run[f"vg_{k}"] for k in range(CYCLES_RUN)]
    cm1 = [run[f"cm1_{k}"] for k in range(CYCLES_RUN)]

    # Every cycle obeys C_O·ΔV = q_plates + C_sum·(VG - VCM1) + C_O·ΔVG + q_inj.
    # The quiet cycles move no plate and give q_inj for a first C_O, the input
    # cycle then gives C_O, and the reference cycle the charge that moving C_R adds.
    def moved(k, c_o):
        return c_o * (out[k] - out[k - 1]) - c_sum * (vg[k] - cm1[k]) - c_o * (vg[k] - vg[k - 1])

    def injection(c_o):
        return sum(moved(k, c_o) for k in QUIET_CYCLES) / len(QUIET_CYCLES)

    k = INPUT_CYCLE
    c_input = plates["bin0"] + plates["bin1"]
    c_o = units["co"] * (UNIT_MIN + UNIT_MAX) / 2
    for _ in range(4):
        q_injection = injection(c_o)
        c_o = ((c_input * run["vin_input"] + c_sum * (vg[k] - cm1[k]) + q_injection)
               / (out[k] - out[k - 1] - (vg[k] - vg[k - 1])))
    q_injection = injection(c_o)
    if not 0.8 * units["co"] * UNIT_MIN <= c_o <= 1.2 * units["co"] * UNIT_MAX:
        raise BenchError(f"C_O reads {c_o * 1e15:.1f} fF for {units['co']} units")
    q_reference = moved(REFERENCE_CYCLE, c_o) + plates["bref"] * v_ref - q_injection

    # offset of the core's OTA at the level of the quiet cycles
    quiet = QUIET_CYCLES[-1]
    level = out[quiet]
    ota_offset = vg[quiet] - run[f"cm2_{quiet}"]
    vcm = sum(run[f"cm2_{k}"] for k in QUIET_CYCLES) / len(QUIET_CYCLES)
    shift = sum(cm1[k] for k in QUIET_CYCLES) / len(QUIET_CYCLES) - vcm

    # phase-1 kicks: C_R back to VREFN after the reference cycle, then C_I rising to INPUT_V
    fall = (cm1[RETURN_CYCLE] - vcm - shift) / (-plates["bref"] * v_ref)
    rise = (cm1[INPUT_CYCLE] - vcm - shift) / (c_input * run["vin_input"])

    # the reset opens in cycle 0, which moves no plate
    q_reset = (c_o * (out[0] - run["v_reset"]) - c_sum * (vg[0] - cm1[0])
               - c_o * (vg[0] - run["v_reset"]) - q_injection)

    return Parameters(plates=plates, units=units, c_o=c_o, c_sum=c_sum, ota=ota,
                      ota_offset=ota_offset, v_ota=level, v_reset=run["v_reset"],
                      q_reset=q_reset, q_injection=q_injection, q_reference=q_reference,
                      vcm_shift=shift,
                      vcm_per_coulomb_rise=rise, vcm_per_coulomb_fall=fall, vcm=vcm,
                      comparator_offset=comparator,
                      temperature=float(os.environ.get("SIGNOFF_TEMP", "27")))
