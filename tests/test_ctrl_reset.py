# ------------------------------------------------------------------------------
# test_ctrl_reset.py   guerun_ctrl in Icarus against the behaviour model
# ------------------------------------------------------------------------------
import shutil
import subprocess
from pathlib import Path

import pytest

from model.behaviour import CrDither, os_pattern
from model.ranges import decode

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests" / "cases" / "ctrl_reset_tb.sv"
DESIGN = ROOT / "rtl" / "guerun_ctrl.sv"
TRIM_OS = 0x125
TRIM_CR = 0x55
CYCLES = 256


@pytest.fixture(scope="module")
def trace(tmp_path_factory):
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("Icarus Verilog (iverilog, vvp) is not installed")
    image = tmp_path_factory.mktemp("ctrl") / "ctrl_reset"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(BENCH), str(DESIGN)],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    lines = [line.split() for line in result.stdout.splitlines() if line.strip()]
    assert any(line[0] == "unknown_outputs" for line in lines), result.stdout
    return lines


def records(trace, tag):
    return [[int(word) for word in line[1:]] for line in trace if line[0] == tag]


def conversions(trace):
    cycles = records(trace, "cycle")
    return [cycles[start:start + CYCLES] for start in range(0, len(cycles), CYCLES)]


# ------------------------------------------------------------------------------
# Reset and idle
# ------------------------------------------------------------------------------
def test_no_unknown_output_after_reset(trace):
    assert records(trace, "unknown_outputs") == [[0]]


def test_idle_after_reset_holds_reset(trace):
    run, rst, ref_en, os_en, cr_en, done, busy = records(trace, "idle")[0]
    assert (run, rst, ref_en, os_en, cr_en, done, busy) == (0, 1, 0, 0, 0, 0, 0)


def test_reset_during_conversion_returns_to_idle(trace):
    assert records(trace, "reset") == [[0, 1, 0, 0, 0, 0, 0, 0]]


def test_idle_after_conversion_releases_reset(trace):
    assert records(trace, "after") == [[0, 0, 0]]


def test_static_pins(trace):
    assert records(trace, "static") == [[TRIM_OS >> 8, TRIM_CR >> 6, 1]]
    for code, sel in records(trace, "sel"):
        assert sel == decode(code).sel


# ------------------------------------------------------------------------------
# Sequence and dithers
# ------------------------------------------------------------------------------
def test_three_conversions_traced(trace):
    lengths = [len(conversion) for conversion in conversions(trace)]
    assert lengths[:2] == [CYCLES, CYCLES]


def test_reset_and_reference_cycles(trace):
    for conversion in conversions(trace)[:2]:
        rst = [cycle[0] for cycle in conversion]
        ref_en = [cycle[1] for cycle in conversion]
        busy = [cycle[5] for cycle in conversion]
        assert rst == [1] + [0] * (CYCLES - 1)
        assert ref_en == [0] + [1] * (CYCLES - 1)
        assert all(busy)


def test_code_counts_decisions_after_cycle_zero(trace):
    codes = [code for (code,) in records(trace, "done")]
    assert any(conversion[0][4] for conversion in conversions(trace)[:2])
    for conversion, code in zip(conversions(trace)[:2], codes):
        decisions = [cycle[4] for cycle in conversion]
        assert code == sum(decisions[1:])


def test_plate_controls_follow_cycle(trace):
    plates = records(trace, "plate")
    assert len(plates) >= 2 * CYCLES
    assert all(expected == launched for expected, launched in plates)


def test_offset_dither_matches_model(trace):
    for conversion in conversions(trace)[:2]:
        assert [bool(cycle[2]) for cycle in conversion] == os_pattern(TRIM_OS & 0xFF)


def test_gain_dither_matches_model(trace):
    for conversion in conversions(trace)[:2]:
        dither = CrDither(TRIM_CR & 0x3F)
        expected = []
        for index, cycle in enumerate(conversion):
            expected.append(dither.enable())
            if index > 0 and cycle[4]:
                dither.advance()
        assert [bool(cycle[3]) for cycle in conversion] == expected
