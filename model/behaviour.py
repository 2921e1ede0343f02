# ------------------------------------------------------------------------------
# behaviour.py   cycle model of the charge-balance loop and its logic
# ------------------------------------------------------------------------------
from dataclasses import dataclass

from .ranges import CODES, CYCLES, V_REF, V_STEP, decode

OS_ACCUMULATOR = 256
CR_ACCUMULATOR = 64
TRIM_FRACTION = 1 / 16
V_RESET = 1.65


def split_trim_os(trim_os):
    return bool(trim_os >> 8 & 1), trim_os & 0xFF


def split_trim_cr(trim_cr):
    return bool(trim_cr >> 6 & 1), trim_cr & 0x3F


# ------------------------------------------------------------------------------
# Trim dithers
# ------------------------------------------------------------------------------
def os_pattern(count):
    """os_en in each cycle of a conversion for an offset count M."""
    pattern, total = [], 0
    for _ in range(CYCLES):
        total += count
        pattern.append(total >= OS_ACCUMULATOR)
        total %= OS_ACCUMULATOR
    return pattern


class CrDither:
    """cr_en from the 6-bit accumulator that advances on reference cycles only."""

    def __init__(self, count):
        self.count = count
        self.total = 0

    def enable(self):
        return self.total + self.count >= CR_ACCUMULATOR

    def advance(self):
        self.total = (self.total + self.count) % CR_ACCUMULATOR


# ------------------------------------------------------------------------------
# Converter
# ------------------------------------------------------------------------------
@dataclass
class Converter:
    """One converter with an offset in LSB, a relative gain error and a
    comparator threshold in units of V_step above the reset level."""

    offset: float = 0.0
    gain_error: float = 0.0
    threshold: float = 0.0
    v_reset: float = V_RESET

    def convert(self, range_code, v_in, trim_os=0, trim_cr=0):
        gain = decode(range_code).gain
        os_negative, os_count = split_trim_os(trim_os)
        cr_negative, cr_count = split_trim_cr(trim_cr)
        os_enable = os_pattern(os_count)
        cr_dither = CrDither(cr_count)

        # charge per cycle in units of C_R·V_R
        signal = gain * v_in / V_REF * (1 + self.gain_error)
        offset = self.offset / CODES
        os_step = -TRIM_FRACTION if os_negative else TRIM_FRACTION
        cr_step = -TRIM_FRACTION if cr_negative else TRIM_FRACTION

        level, code = 0.0, 0
        for cycle in range(CYCLES):
            reference = cycle > 0 and level > self.threshold
            level += signal + offset
            if os_enable[cycle]:
                level += os_step
            if reference:
                level -= 1 + (cr_step if cr_dither.enable() else 0)
                cr_dither.advance()
                code += 1

        return {"code": code, "v0": self.v_reset, "v256": self.v_reset + level * V_STEP}

    def __call__(self, requests):
        return [self.convert(*request) for request in requests]
