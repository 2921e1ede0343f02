# ------------------------------------------------------------------------------
# test_ranges.py   range table, selection rule and ideal transfer
# ------------------------------------------------------------------------------
import math

import pytest

from model.ranges import RANGES, WIDEST, decode, ideal_code, select, transfer_error

SPANS = (2.560, 1.707, 1.280, 0.853, 0.640, 0.427, 0.320, 0.213, 0.160)
LSB_MV = (10.04, 6.69, 5.02, 3.35, 2.51, 1.67, 1.25, 0.84, 0.63)
SEL = (0b000011, 0b000101, 0b000111, 0b001011, 0b001111,
       0b010111, 0b011111, 0b101111, 0b111111)


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
def test_table_matches_datasheet():
    for entry, span, lsb, sel in zip(RANGES, SPANS, LSB_MV, SEL):
        assert entry.span == pytest.approx(span, abs=5e-4)
        assert entry.lsb * 1e3 == pytest.approx(lsb, abs=5e-3)
        assert entry.units == 2 * entry.gain
        assert entry.sel == sel


def test_gains_two_steps_apart_differ_by_two():
    for low, high in zip(RANGES, RANGES[2:]):
        assert high.gain / low.gain == 2


def test_ranges_from_two_up_contain_range_zero_units():
    for entry in RANGES[2:]:
        assert {0, 1} <= set(entry.groups)


@pytest.mark.parametrize("code", range(9, 16))
def test_spare_codes_select_widest(code):
    assert decode(code) is WIDEST


@pytest.mark.parametrize("code", [-1, 16, 2.0, "3", None, True])
def test_bad_range_code_fails(code):
    with pytest.raises((TypeError, ValueError)):
        decode(code)


# ------------------------------------------------------------------------------
# Selection
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("span, code", [
    (2.56, 0), (2.0, 0), (1.7, 0), (1.28, 1), (1.0, 1), (0.8, 2),
    (0.5, 3), (0.4, 4), (0.3, 5), (0.2, 6), (0.15, 7),
    (2.56 / 24, 8), (0.1, 8), (0.080, 8),
])
def test_selection_rule(span, code):
    assert select(span).code == code


def test_selection_takes_the_largest_gain_not_above_ideal():
    # g* just under and just over the gain of range 3
    assert select(2.56 / 2.999).code == 1
    assert select(2.56 / 3.001).code == 2
    assert select(2.56 / 23.99).code == 7
    assert select(2.56 / 24.01).code == 8


def test_selection_loses_no_span_and_at_most_one_bit():
    span = 0.080
    while span <= 2.56:
        chosen = select(span)
        assert chosen.span >= span * (1 - 1e-9)
        assert chosen.span <= 2 * span * (1 + 1e-9)
        span *= 1.01


@pytest.mark.parametrize("span", [0.079, 2.57, 0.0, -1.0])
def test_span_outside_limits_fails(span):
    with pytest.raises(ValueError, match="outside"):
        select(span)


@pytest.mark.parametrize("span", [math.nan, "1.0", None])
def test_garbled_span_fails(span):
    with pytest.raises((TypeError, ValueError)):
        select(span)


# ------------------------------------------------------------------------------
# Transfer
# ------------------------------------------------------------------------------
def test_ideal_code_known_answers():
    lsb = WIDEST.lsb
    assert ideal_code(0.0, WIDEST.span) == 0
    assert ideal_code(0.5 * lsb, WIDEST.span) == 1
    assert ideal_code(1.0 * lsb, WIDEST.span) == 1
    assert ideal_code(1.5 * lsb, WIDEST.span) == 2
    assert ideal_code(2.56, WIDEST.span) == 255
    assert ideal_code(3.0, WIDEST.span) == 255
    assert ideal_code(-0.1, WIDEST.span) == 0


def test_transfer_error_known_answers():
    span, v_step = WIDEST.span, 2.56 / 3
    v = 100.5 * WIDEST.lsb

    # ideal loop: code + residue = 256 v / S
    total = 256 * v / span
    code = math.floor(total)
    v256 = 1.0 + (total - code) * v_step
    assert transfer_error(code, 1.0, v256, v_step, v, span) == pytest.approx(0, abs=1e-12)

    # one code high reads +255/256 LSB; a residue of -1 cancels it
    assert transfer_error(code + 1, 1.0, v256, v_step, v, span) == pytest.approx(255 / 256)
    assert transfer_error(code + 1, 1.0, v256 - v_step, v_step, v, span) == pytest.approx(0, abs=1e-12)
