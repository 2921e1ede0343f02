# ------------------------------------------------------------------------------
# trim.py   offset and C_R trim from four conversions
# ------------------------------------------------------------------------------
import math
from dataclasses import dataclass

from .ranges import CODES, CYCLES, NARROWEST, V_STEP, WIDEST, decode, transfer_error

OFFSET_INPUT = 20.0
GAIN_INPUT = 224.0
VERIFY_INPUTS = (2.5, 252.5)
OS_COUNT_MAX = 255
CR_COUNT_MAX = 63
OS_SIGN = 1 << 8
CR_SIGN = 1 << 6

# C_T moves C_R·V_R/16 in each of M cycles, and one code is worth 255/256 LSB.
OS_STEP_LSB = CODES / CYCLES / 16
# C_G = C_R/16 in k of every 64 reference cycles adds k/1024 to C_R.
CR_STEP = 1 / 1024

# The ideal loop leaves a residue in (-1, 1]. A trim capacitor can move the
# integrator by a further V_step/16 in any cycle, so one trim step of margin is
# allowed on each side before a conversion counts as overloaded.
TRIM_STEP = 1 / 16
RESIDUE_MIN = -1 - TRIM_STEP
RESIDUE_MAX = 1 + TRIM_STEP


class ReadingError(ValueError):
    """A conversion reading that is missing a field or holds no usable number."""


class OverloadError(RuntimeError):
    """A conversion whose loop left its bounds, so no trim can be derived."""


class TrimRangeError(OverloadError):
    """An offset or gain error beyond the reach of its trim, which leaves the
    excess in every code and overloads the loop near the ends of the range."""


@dataclass(frozen=True)
class TrimResult:
    trim_os: int
    trim_cr: int
    offset: float
    gain_error: float
    errors: tuple


# ------------------------------------------------------------------------------
# Readings
# ------------------------------------------------------------------------------
def _number(reading, key):
    try:
        value = reading[key]
    except (KeyError, TypeError, IndexError):
        raise ReadingError(f"reading {reading!r} has no {key}") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReadingError(f"{key} = {value!r} is not a number")
    if not math.isfinite(value):
        raise ReadingError(f"{key} = {value!r} is not finite")
    return float(value)


def _error(reading, request):
    range_code, v_in, _, _ = request
    code = _number(reading, "code")
    v0 = _number(reading, "v0")
    v256 = _number(reading, "v256")
    v_step = _number(reading, "v_step") if "v_step" in reading else V_STEP
    if code != int(code) or not 0 <= code <= CODES:
        raise ReadingError(f"code = {code!r} is not a code of 0..{CODES}")
    if v_step <= 0:
        raise ReadingError(f"v_step = {v_step!r} must be positive")

    residue = (v256 - v0) / v_step
    if code in (0, CODES) or not RESIDUE_MIN < residue <= RESIDUE_MAX:
        raise OverloadError(
            f"conversion on range {range_code} at {v_in * 1e3:.2f} mV overloaded: "
            f"code {int(code)}, residue {residue:+.3f} outside "
            f"({RESIDUE_MIN:.4f}, {RESIDUE_MAX:.4f}] or code saturated")

    return transfer_error(code, v0, v256, v_step, v_in, decode(range_code).span)


def _run(convert, requests):
    readings = list(convert(requests))
    if len(readings) != len(requests):
        raise ReadingError(f"{len(requests)} conversions gave {len(readings)} readings")
    return [_error(reading, request) for reading, request in zip(readings, requests)]


# ------------------------------------------------------------------------------
# Trim codes
# ------------------------------------------------------------------------------
def offset_code(offset):
    """trim_os for an offset in LSB; the sign bit subtracts, moving the code down."""
    count = min(round(abs(offset) / OS_STEP_LSB), OS_COUNT_MAX)
    return (OS_SIGN if offset > 0 and count else 0) | count


def gain_code(gain_error):
    """trim_cr for a relative gain error; sign bit 0 enlarges C_R, moving the code down."""
    count = min(round(abs(gain_error) / CR_STEP), CR_COUNT_MAX)
    return (CR_SIGN if gain_error < 0 and count else 0) | count


# ------------------------------------------------------------------------------
# Trim procedure
# ------------------------------------------------------------------------------
def trim(convert):
    """Trim offset and C_R through convert(requests) -> readings, where each request
    is (range_code, v_in, trim_os, trim_cr) and each reading holds code, v0, v256."""
    requests = [
        (NARROWEST.code, OFFSET_INPUT * NARROWEST.lsb, 0, 0),
        (WIDEST.code, GAIN_INPUT * WIDEST.lsb, 0, 0),
    ]
    near_zero, near_full = _run(convert, requests)

    # e = offset + gain_error·x, with x the input in LSB; the offset is equal in
    # LSB on every range, so both readings are solved together.
    gain_error = (near_full - near_zero) / (GAIN_INPUT - OFFSET_INPUT)
    offset = near_zero - OFFSET_INPUT * gain_error

    # an error beyond the trim's reach would stay in every code
    if round(abs(offset) / OS_STEP_LSB) > OS_COUNT_MAX:
        raise TrimRangeError(f"offset {offset:+.2f} LSB is beyond the trim range of "
                             f"±{OS_COUNT_MAX * OS_STEP_LSB:.2f} LSB")
    if round(abs(gain_error) / CR_STEP) > CR_COUNT_MAX:
        raise TrimRangeError(f"gain error {100 * gain_error:+.3f} % is beyond the trim range of "
                             f"±{100 * CR_COUNT_MAX * CR_STEP:.3f} %")

    trim_os = offset_code(offset)
    trim_cr = gain_code(gain_error)

    checks = [(WIDEST.code, x * WIDEST.lsb, trim_os, trim_cr) for x in VERIFY_INPUTS]
    errors = tuple(_run(convert, checks))
    return TrimResult(trim_os, trim_cr, offset, gain_error, errors)
