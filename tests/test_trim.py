# ------------------------------------------------------------------------------
# test_trim.py   trim procedure on the behavioural converter
# ------------------------------------------------------------------------------
import math

import pytest

from model.behaviour import Converter, os_pattern
from model.ranges import NARROWEST, V_STEP, WIDEST
from model.trim import (OS_COUNT_MAX, OS_STEP_LSB, OverloadError, ReadingError, TrimRangeError,
                        gain_code, offset_code, trim, RESIDUE_MAX, RESIDUE_MIN)


class Recorder:
    """A converter that keeps every request it was given."""

    def __init__(self, converter):
        self.converter = converter
        self.requests = []

    def __call__(self, requests):
        self.requests += list(requests)
        return self.converter(requests)


# ------------------------------------------------------------------------------
# Behavioural converter
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("count", [0, 1, 3, 128, 255])
def test_offset_dither_is_exact(count):
    assert sum(os_pattern(count)) == count


def test_ideal_converter_reads_no_error():
    converter = Converter()
    for x in (0.3, 20, 127.5, 254.6):
        reading = converter.convert(WIDEST.code, x * WIDEST.lsb)
        residue = (reading["v256"] - reading["v0"]) / V_STEP
        assert 255 / 256 * (reading["code"] + residue) == pytest.approx(x, abs=1e-9)


def test_trim_moves_code_in_the_stated_direction():
    converter = Converter()
    v = 100 * WIDEST.lsb
    plain = converter.convert(WIDEST.code, v)["code"]
    assert converter.convert(WIDEST.code, v, offset_code(+5), 0)["code"] < plain
    assert converter.convert(WIDEST.code, v, offset_code(-5), 0)["code"] > plain
    assert converter.convert(WIDEST.code, v, 0, gain_code(+0.05))["code"] < plain
    assert converter.convert(WIDEST.code, v, 0, gain_code(-0.05))["code"] > plain


# ------------------------------------------------------------------------------
# Trim codes
# ------------------------------------------------------------------------------
def test_trim_codes_known_answers():
    assert offset_code(+1.0) == 0x100 | 16
    assert offset_code(-1.0) == 16
    assert offset_code(+15.0) == 0x100 | 241
    assert offset_code(+40.0) == 0x100 | 255
    assert offset_code(0.0) == 0
    assert gain_code(+0.01) == 10
    assert gain_code(-0.01) == 0x40 | 10
    assert gain_code(+0.10) == 63
    assert gain_code(0.0) == 0


# ------------------------------------------------------------------------------
# Trim procedure
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("offset, gain_error", [
    (+15, +0.06), (+15, -0.06), (-15, +0.06), (-15, -0.06),
])
def test_trim_corrects_offset_and_gain(offset, gain_error):
    result = trim(Converter(offset=offset, gain_error=gain_error))
    assert result.offset == pytest.approx(offset, abs=0.05)
    assert result.gain_error == pytest.approx(gain_error, abs=2e-4)
    assert all(abs(error) <= 1 for error in result.errors)
    assert bool(result.trim_os & 0x100) == (offset > 0)
    assert bool(result.trim_cr & 0x40) == (gain_error < 0)


@pytest.mark.parametrize("first, second", [((+15, +0.06), (-15, -0.06)), ((-15, -0.06), (+15, +0.06))])
def test_unequal_converters_in_both_orders(first, second):
    one = trim(Converter(*first))
    other = trim(Converter(*second))
    assert one.trim_os != other.trim_os and one.trim_cr != other.trim_cr
    assert (one.offset > other.offset) == (first[0] > second[0])


def test_gain_error_does_not_leak_into_offset():
    # a plain reading at 20 LSB would show 1.2 LSB of offset
    result = trim(Converter(offset=0, gain_error=+0.06))
    assert result.trim_os & 0xFF <= 1
    assert result.trim_cr == 61
    assert all(abs(error) <= 1 for error in result.errors)


def test_verification_runs_at_stated_points():
    recorder = Recorder(Converter(offset=3, gain_error=0.02))
    result = trim(recorder)
    (r1, v1, *zero1), (r2, v2, *zero2), (r3, v3, *pins3), (r4, v4, *pins4) = recorder.requests
    assert (r1, r2, r3, r4) == (NARROWEST.code, WIDEST.code, WIDEST.code, WIDEST.code)
    assert v1 == pytest.approx(20 * NARROWEST.lsb) and v2 == pytest.approx(224 * WIDEST.lsb)
    assert v3 == pytest.approx(2.5 * WIDEST.lsb) and v4 == pytest.approx(252.5 * WIDEST.lsb)
    assert zero1 == zero2 == [0, 0]
    assert pins3 == pins4 == [result.trim_os, result.trim_cr]


# ------------------------------------------------------------------------------
# Overload and bad readings
# ------------------------------------------------------------------------------
def test_overloaded_conversion_sets_no_pins():
    recorder = Recorder(Converter(offset=+15, gain_error=+0.12))
    with pytest.raises(OverloadError, match="overloaded"):
        trim(recorder)
    assert all(request[2:] == (0, 0) for request in recorder.requests)
    assert len(recorder.requests) == 2


@pytest.mark.parametrize("offset, gain_error, named", [
    (+17.05, -0.02, "offset"), (-16.5, 0.0, "offset"), (+3.0, +0.07, "gain"), (0.0, -0.07, "gain"),
])
def test_error_beyond_trim_range_is_named_before_the_checks(offset, gain_error, named):
    recorder = Recorder(Converter(offset=offset, gain_error=gain_error))
    with pytest.raises(TrimRangeError, match=named):
        trim(recorder)
    assert len(recorder.requests) == 2


def test_offset_at_the_end_of_the_range_still_trims():
    offset = (OS_COUNT_MAX + 0.4) * OS_STEP_LSB
    result = trim(Converter(offset=offset, gain_error=-0.02))
    assert result.trim_os == 0x100 | OS_COUNT_MAX
    assert all(abs(error) <= 0.2 for error in result.errors)


def test_range_error_is_an_overload_to_the_benches():
    assert issubclass(TrimRangeError, OverloadError)


@pytest.mark.parametrize("residue", [RESIDUE_MIN - 0.01, RESIDUE_MAX + 0.01, 3.0, -2.0])
def test_residue_outside_loop_bounds_is_overload(residue):
    def convert(requests):
        return [{"code": 100, "v0": 1.0, "v256": 1.0 + residue * V_STEP} for _ in requests]
    with pytest.raises(OverloadError):
        trim(convert)


@pytest.mark.parametrize("code", [0, 255])
def test_saturated_code_is_overload(code):
    def convert(requests):
        return [{"code": code, "v0": 1.0, "v256": 1.0} for _ in requests]
    with pytest.raises(OverloadError):
        trim(convert)


@pytest.mark.parametrize("broken", [
    {"v0": 1.0, "v256": 1.1},
    {"code": 40, "v256": 1.1},
    {"code": 40, "v0": 1.0},
    {"code": 40, "v0": math.nan, "v256": 1.1},
    {"code": 40, "v0": 1.0, "v256": "1.1"},
    {"code": "40", "v0": 1.0, "v256": 1.1},
    {"code": 40.5, "v0": 1.0, "v256": 1.1},
    {"code": 300, "v0": 1.0, "v256": 1.1},
    {"code": 40, "v0": 1.0, "v256": 1.1, "v_step": 0.0},
    None,
])
def test_garbled_reading_fails(broken):
    def convert(requests):
        good = Converter()(requests)
        return [broken] + good[1:]
    with pytest.raises(ReadingError):
        trim(convert)


def test_missing_reading_fails():
    with pytest.raises(ReadingError):
        trim(lambda requests: Converter()(requests)[:1])
