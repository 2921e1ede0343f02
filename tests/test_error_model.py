# ------------------------------------------------------------------------------
# test_error_model.py   error model and its block figures
# ------------------------------------------------------------------------------
import dataclasses
import importlib.util
import math
import os
from pathlib import Path

import pytest

from model import parameters
from model.error import ErrorModel, error_lsb
from model.parameters import (SWITCHED, BenchError, Parameters, capacitances, figures, logic_pwl,
                              run_deck, top_wire_loads, unit_counts)
from model.ranges import CODES, GROUP_UNITS, NARROWEST, RANGES, V_REF, WIDEST
from model.trim import trim

ROOT = Path(__file__).resolve().parent.parent
UNIT = 350e-15
C_R = 2 * UNIT
LSB_CHARGE = C_R * V_REF / CODES


def ideal(**changes):
    plates = {f"bin{group}": units * UNIT for group, units in enumerate(GROUP_UNITS)}
    plates |= {"bref": C_R, "btrim": C_R / 16, "bgain": C_R / 16}
    values = dict(plates=plates, units={}, c_o=3 * C_R, c_sum=sum(plates.values()),
                  ota=[(0.0, 0.0), (3.3, 0.0)], ota_offset=0.0, v_ota=1.65, v_reset=1.65,
                  q_reset=0.0, q_injection=0.0, q_reference=0.0, vcm_shift=0.0, vcm_per_coulomb_rise=0.0,
                  vcm_per_coulomb_fall=0.0, vcm=1.65, comparator_offset=0.0)
    values.update(changes)
    return Parameters(**values)


def error(model, entry, x, trim_os=0, trim_cr=0):
    v_in = x * entry.lsb
    return error_lsb(model.convert(entry.code, v_in, trim_os, trim_cr), entry.code, v_in)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("entry", RANGES)
@pytest.mark.parametrize("x", [2.5, 100.3, 252.5])
def test_ideal_model_has_no_error(entry, x):
    assert error(ErrorModel(ideal(), noise=False), entry, x) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("lsb", [2.0, -3.0])
def test_charge_offset_gives_its_code_error_on_every_range(lsb):
    model = ErrorModel(ideal(q_injection=lsb * LSB_CHARGE), noise=False)
    for entry in (WIDEST, NARROWEST):
        assert error(model, entry, 128.5) == pytest.approx(lsb, abs=1e-6)


def test_reference_cycle_charge_scales_with_the_code():
    model = ErrorModel(ideal(q_reference=-0.01 * C_R * V_REF), noise=False)
    v_in = 224 * WIDEST.lsb
    reading = model.convert(WIDEST.code, v_in)
    expected = -(CODES / 256) * 0.01 * reading["code"]
    assert error_lsb(reading, WIDEST.code, v_in) == pytest.approx(expected, rel=1e-6)


def test_ota_offset_moves_charge_on_all_of_t():
    parameters = ideal(ota_offset=1e-3)
    model = ErrorModel(parameters, noise=False)
    expected = parameters.c_sum * 1e-3 / LSB_CHARGE
    assert error(model, WIDEST, 60.5) == pytest.approx(expected, rel=1e-6)
    assert expected == pytest.approx(1.7, abs=0.1)


def test_larger_input_capacitor_gives_gain_error():
    parameters = ideal()
    parameters.plates["bin1"] *= 1.01
    model = ErrorModel(parameters, noise=False)
    assert error(model, WIDEST, 224) == pytest.approx(224 * 0.005, rel=1e-6)
    assert error(model, RANGES[1], 224) == pytest.approx(0, abs=1e-9)


def test_missing_g5_unit_moves_the_narrow_ranges():
    parameters = ideal()
    parameters.plates["bin5"] *= 15 / 16
    model = ErrorModel(parameters, noise=False)
    assert error(model, RANGES[7], 240) == pytest.approx(-240 / 24, rel=1e-6)
    assert error(model, NARROWEST, 240) == pytest.approx(-240 / 32, rel=1e-6)
    assert error(model, RANGES[6], 240) == pytest.approx(0, abs=1e-9)


def test_finite_gain_lowers_the_transfer():
    parameters = ideal(ota=[(0.0, 1.65e-4), (3.3, -1.65e-4)])
    model = ErrorModel(parameters, noise=False)
    assert error(model, WIDEST, 224) < -0.05


def test_trim_removes_offset_and_gain_error():
    parameters = ideal(q_injection=5 * LSB_CHARGE)
    model = ErrorModel(parameters, vrefp=V_REF * 1.02, noise=False)
    result = trim(model)
    assert result.offset == pytest.approx(5 / 1.02, abs=0.05)
    assert result.gain_error == pytest.approx(-0.02 / 1.02, abs=0.002)
    for x in (2.5, 128.5, 252.5):
        assert abs(error(model, WIDEST, x, result.trim_os, result.trim_cr)) < 0.15
        assert abs(error(model, NARROWEST, x, result.trim_os, result.trim_cr)) < 0.15


def test_noise_is_small_and_repeatable():
    quiet = ErrorModel(ideal(), noise=False)
    noisy = ErrorModel(ideal(), seed=3)
    first = error(noisy, NARROWEST, 100.5)
    assert first == error(ErrorModel(ideal(), seed=3), NARROWEST, 100.5)
    assert abs(first - error(quiet, NARROWEST, 100.5)) < 0.05


# ------------------------------------------------------------------------------
# INL of the model bench
# ------------------------------------------------------------------------------
def bench_module():
    spec = importlib.util.spec_from_file_location("error_model", ROOT / "benches" / "error_model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


class Bowed:
    """Transfer error of a line plus a known bow between the ends."""

    def __init__(self, sign):
        self.sign = sign

    def convert(self, range_code, v_in, trim_os, trim_cr):
        x = v_in / WIDEST.lsb
        wanted = 0.3 + 0.001 * x + self.sign * 0.4 * math.sin(math.pi * (x - 2.5) / 250)
        return {"code": 0, "v0": 0.0, "v256": (wanted + x) * 256 / CODES, "v_step": 1.0}


@pytest.mark.parametrize("sign", [1, -1])
def test_inl_takes_both_extremes_in_either_order(sign):
    highest, lowest = bench_module().inl(Bowed(sign), 0, 0)
    if sign > 0:
        assert highest == pytest.approx(0.4, abs=1e-4) and lowest == pytest.approx(0, abs=1e-9)
    else:
        assert lowest == pytest.approx(-0.4, abs=1e-4) and highest == pytest.approx(0, abs=1e-9)


# ------------------------------------------------------------------------------
# Block figures
# ------------------------------------------------------------------------------
def test_missing_figure_fails():
    with pytest.raises(BenchError, match="out_3"):
        figures("out_1 = 1.0\nout_2 = 2.0\n", ["out_1", "out_3"], "cycle")


def test_garbled_figure_fails():
    with pytest.raises(BenchError, match="non-finite"):
        figures("out_1 = 1e999\n", ["out_1"], "cycle")
    with pytest.raises(BenchError, match="printed no out_1"):
        figures("out_1 = nan\n", ["out_1"], "cycle")


def test_later_print_wins():
    assert figures("x = 1\nx = 2\n", ["x"], "deck") == {"x": 2.0}


def test_unit_counts_follow_the_netlist(tmp_path):
    schematic = (ROOT / "analog" / "gr_integrator.spice").read_text()
    counts = unit_counts(_write(tmp_path, schematic))
    assert [counts[f"bin{group}"] for group in range(6)] == list(GROUP_UNITS)
    assert (counts["bref"], counts["btrim"], counts["bgain"], counts["co"]) == (2, 1, 1, 6)

    short = schematic.replace("XCI5_15 top bin5 cap_cmim w=15.22u l=15.22u\n", "")
    assert unit_counts(_write(tmp_path, short))["bin5"] == 15


def test_reset_window_from_time_zero_holds_high():
    points = logic_pwl([(0, 1.003e-6)]).split()
    assert points[:2] == ["0", "{vddd*1}"]
    assert points[2:6] == ["1.003e-06", "{vddd*1}", "1.0032e-06", "{vddd*0}"]


def test_input_steps_inside_a_quiet_phase_2():
    # a step of VIN at a clk edge put 0.9 fC into the input cycle
    phase_2 = parameters.RETURN_CYCLE * parameters.PERIOD + parameters.PERIOD / 2
    assert parameters.RETURN_CYCLE == parameters.INPUT_CYCLE - 1
    assert phase_2 + 50e-9 <= parameters.INPUT_STEP <= phase_2 + parameters.PERIOD / 2 - 200e-9
    assert parameters.RETURN_CYCLE not in parameters.QUIET_CYCLES + (parameters.REFERENCE_CYCLE,)
    deck = (ROOT / "benches" / "model" / "cycle.sp").read_text()
    assert "{input_at}" in deck and "{input_v}" in deck


def test_top_wire_loads_reach_the_cycle_deck():
    loads = {line.split()[1]: line.split()[3] for line in top_wire_loads().splitlines()}
    assert loads["vcm"] == "80f" and loads["strobe"] == "15f"


# ------------------------------------------------------------------------------
# Deck runner
# ------------------------------------------------------------------------------
@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """An ngspice stand-in on PATH that runs the shell text given to it."""
    def install(script):
        tool = tmp_path / "bin" / "ngspice"
        tool.parent.mkdir(exist_ok=True)
        tool.write_text("#!/bin/sh\n" + script)
        tool.chmod(0o755)
        monkeypatch.setenv("PATH", f"{tool.parent}:{os.environ['PATH']}")
        monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
        monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
        monkeypatch.setenv("SIGNOFF_VDD", "3.3")
        return tmp_path / "run"
    return install


def test_notes_do_not_split_a_figure(fake_ngspice):
    folder = fake_ngspice("printf 'bgain_'\n"
                          "echo 'Note: Starting dynamic gmin stepping' >&2\n"
                          "printf 'on = 4.8e-09\\n'\n")
    text = run_deck("caps", folder, "")
    assert figures(text, ["bgain_on"], "caps") == {"bgain_on": 4.8e-09}


def test_error_on_either_stream_fails(fake_ngspice):
    folder = fake_ngspice("echo 'x = 1'\necho 'Error: no convergence' >&2\n")
    with pytest.raises(BenchError, match="reported an error"):
        run_deck("ota", folder, "")


def test_stop_on_the_error_stream_fails(fake_ngspice):
    folder = fake_ngspice("echo 'x = 1'\n"
                          "echo 'doAnalyses: TRAN:  Timestep too small; time = 4.52207e-06' >&2\n")
    with pytest.raises(BenchError, match="Timestep too small"):
        run_deck("ota", folder, "")


def test_a_figure_named_error_is_no_error(fake_ngspice):
    # the conversion deck prints error_lsb, which the same runner reads
    folder = fake_ngspice("echo 'error_lsb = -0.7159'\n")
    assert figures(run_deck("ota", folder, ""), ["error_lsb"], "ota") == {"error_lsb": -0.7159}


def test_caps_deck_reads_the_shared_quiet_state_once(fake_ngspice):
    folder = fake_ngspice("for name in $(sed -n 's/^print //p' run.sp); do\n"
                          "  case $name in *_on) echo \"$name = 2e-09\" ;; *) echo \"$name = 1e-09\" ;; esac\n"
                          "done\n")
    plates = capacitances(folder)
    deck = (folder / "caps" / "run.sp").read_text()
    assert deck.count("\nac lin") == 2 * len(SWITCHED) - 2
    assert set(plates) == set(SWITCHED)
    assert all(value == pytest.approx(1e-09 / (2 * math.pi * 1e3)) for value in plates.values())


def test_netlist_without_core_fails(tmp_path):
    with pytest.raises(BenchError, match="gr_integrator"):
        unit_counts(_write(tmp_path, ".subckt gr_bias a b\n.ends\n"))


def _write(folder, text):
    path = folder / "cells.spice"
    path.write_text(text)
    return path
