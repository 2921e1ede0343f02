# ------------------------------------------------------------------------------
# ranges.py   input ranges, range selection and ideal transfer
# ------------------------------------------------------------------------------
import math
from dataclasses import dataclass

V_REF = 2.56
FULL_SCALE = 2.56
CODES = 255
CYCLES = 256
V_STEP = V_REF / 3
SPAN_MIN = 0.080
SPAN_MAX = 2.56
GROUP_UNITS = (1, 1, 2, 4, 8, 16)


@dataclass(frozen=True)
class Range:
    code: int
    gain: float
    groups: tuple

    @property
    def units(self):
        return sum(GROUP_UNITS[group] for group in self.groups)

    @property
    def span(self):
        return FULL_SCALE / self.gain

    @property
    def lsb(self):
        return self.span / CODES

    @property
    def sel(self):
        return sum(1 << group for group in self.groups)


# ------------------------------------------------------------------------------
# Range table
# ------------------------------------------------------------------------------
RANGES = (
    Range(0, 1.0,  (0, 1)),
    Range(1, 1.5,  (0, 2)),
    Range(2, 2.0,  (0, 1, 2)),
    Range(3, 3.0,  (0, 1, 3)),
    Range(4, 4.0,  (0, 1, 2, 3)),
    Range(5, 6.0,  (0, 1, 2, 4)),
    Range(6, 8.0,  (0, 1, 2, 3, 4)),
    Range(7, 12.0, (0, 1, 2, 3, 5)),
    Range(8, 16.0, (0, 1, 2, 3, 4, 5)),
)
WIDEST = RANGES[0]
NARROWEST = RANGES[-1]
PIN_CODES = 16


def decode(code):
    """The range that a range[3:0] pin code selects."""
    if isinstance(code, bool) or not isinstance(code, int):
        raise TypeError(f"range code must be an integer, not {code!r}")
    if not 0 <= code < PIN_CODES:
        raise ValueError(f"range code {code} is outside 0..{PIN_CODES - 1}")
    return RANGES[code] if code < len(RANGES) else WIDEST


# ------------------------------------------------------------------------------
# Range selection
# ------------------------------------------------------------------------------
NARROWEST_GAIN_MIN = 24.0
GAIN_TOLERANCE = 1e-9


def _real(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TypeError(f"{name} must be a number, not {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, not {value!r}")
    return float(value)


def select(span):
    """The range for a signal of this span in volts, under-dimensioned by one step."""
    span = _real(span, "span")
    if not SPAN_MIN * (1 - GAIN_TOLERANCE) <= span <= SPAN_MAX * (1 + GAIN_TOLERANCE):
        raise ValueError(f"span {span * 1e3:.1f} mV is outside {SPAN_MIN * 1e3:.0f} mV to {SPAN_MAX:.2f} V")

    ideal_gain = FULL_SCALE / span
    if ideal_gain >= NARROWEST_GAIN_MIN * (1 - GAIN_TOLERANCE):
        return NARROWEST
    below = [entry for entry in RANGES if entry.gain <= ideal_gain * (1 + GAIN_TOLERANCE)]
    largest = max(below, key=lambda entry: entry.gain)
    return RANGES[max(largest.code - 1, 0)]


# ------------------------------------------------------------------------------
# Ideal transfer and transfer error
# ------------------------------------------------------------------------------
def ideal_code(v, span):
    v = _real(v, "input")
    span = _real(span, "span")
    return min(max(math.ceil(round(CODES * v / span, 9)), 0), CODES)


def transfer_error(code, v0, v256, v_step, v, span):
    """Code error in LSB from the code and the residue left on the integrator."""
    residue = (v256 - v0) / v_step
    return CODES / CYCLES * (code + residue) - CODES * v / span
