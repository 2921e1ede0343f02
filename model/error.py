# ------------------------------------------------------------------------------
# error.py   cycle-by-cycle error model of the converter
# ------------------------------------------------------------------------------
import bisect
import math
import random
from dataclasses import dataclass

from .behaviour import CrDither, os_pattern, split_trim_cr, split_trim_os
from .ranges import CODES, CYCLES, V_REF, V_STEP, decode

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# Noise is an estimate. ngspice has no periodic noise analysis and its devices are
# silent in transient, so the clocked circuit's noise is not simulated. T samples
# kT·C_sum in phase 1, and phase 2 is taken to add as much again from the
# top-plate switch and the OTA's input pair.
SAMPLING_EVENTS = 2
# Comparator input noise, estimated from its preamplifier: gm 73 uS and a 40 MHz
# load pole, as sized in its netlist. Decisions only move charge between cycles,
# so the residue readout removes this noise from the transfer error.
PREAMP_GM = 73e-6
PREAMP_POLE_HZ = 40e6
FIXED_POINT_STEPS = 3


@dataclass
class ErrorModel:
    """The charge-balance loop of gr_integrator with every non-ideal term that the
    block testbenches measure. parameters is a model.parameters.Parameters."""

    parameters: object
    vrefp: float = V_REF
    vrefn: float = 0.0
    seed: int = 1
    noise: bool = True

    def __post_init__(self):
        p = self.parameters
        self.levels = [level for level, _ in p.ota]
        self.inputs = [value for _, value in p.ota]
        self.ota_zero = p.ota_offset - self.shape(p.v_ota)
        kelvin = p.temperature + KELVIN
        self.charge_noise = math.sqrt(SAMPLING_EVENTS * BOLTZMANN * kelvin * p.c_sum)
        self.comparator_noise = math.sqrt(
            2 * (8 / 3) * BOLTZMANN * kelvin / PREAMP_GM * (math.pi / 2) * PREAMP_POLE_HZ)

    # --------------------------------------------------------------------------
    # Blocks
    # --------------------------------------------------------------------------
    def shape(self, level):
        """VG - VCM of the OTA sweep at an output level (ota deck)."""
        index = bisect.bisect_left(self.levels, level)
        index = min(max(index, 1), len(self.levels) - 1)
        v0, v1 = self.levels[index - 1], self.levels[index]
        x0, x1 = self.inputs[index - 1], self.inputs[index]
        share = min(max((level - v0) / (v1 - v0), 0.0), 1.0)
        return x0 + share * (x1 - x0)

    def virtual_ground(self, level):
        """VG at the end of phase 2 for an output level: the core's own offset
        (cycle deck) on the copy's transfer shape, which sets the finite gain (ota deck)."""
        return self.parameters.vcm + self.ota_zero + self.shape(level)

    def vcm_at_phase1_end(self, kick):
        """VCM when T leaves it: the shift with no kick, and the part of a phase-1
        kick that the follower has not removed (cycle deck)."""
        p = self.parameters
        slope = p.vcm_per_coulomb_rise if kick > 0 else p.vcm_per_coulomb_fall
        return p.vcm + p.vcm_shift + slope * kick

    # --------------------------------------------------------------------------
    # Conversion
    # --------------------------------------------------------------------------
    def convert(self, range_code, v_in, trim_os=0, trim_cr=0):
        p = self.parameters
        c_in = sum(p.group(group) for group in decode(range_code).groups)
        c_r, c_t, c_g, c_o, c_sum = (p.plates["bref"], p.plates["btrim"], p.plates["bgain"],
                                     p.c_o, p.c_sum)
        v_r = self.vrefp - self.vrefn
        os_negative, os_count = split_trim_os(trim_os)
        cr_negative, cr_count = split_trim_cr(trim_cr)
        os_enable = os_pattern(os_count)
        cr_dither = CrDither(cr_count)
        noise = random.Random(self.noise_seed(range_code, v_in, trim_os, trim_cr))

        # reset level, then the charge that the opening reset switch leaves on C_O
        v_0 = p.v_reset
        v_out = v_0 + p.q_reset / c_o
        plates_before = 0.0
        code = 0

        for cycle in range(CYCLES):
            # decision from the output left by the last cycle, the first one forced to 0
            threshold = p.vcm + p.comparator_offset + self.gaussian(noise, self.comparator_noise)
            decision = cycle > 0 and v_out > threshold

            # bottom-plate charge, phase 1 level minus phase 2 level
            q_input = c_in * (v_in - self.vrefn)
            q_reference = -c_r * v_r + p.q_reference if decision else 0.0
            q_gain_trim = 0.0
            if decision:
                if cr_dither.enable():
                    q_gain_trim = c_g * v_r if cr_negative else -c_g * v_r
                cr_dither.advance()
                code += 1
            q_offset_trim = 0.0
            if os_enable[cycle]:
                q_offset_trim = -c_t * v_r if os_negative else c_t * v_r
            q_plates = q_input + q_reference + q_gain_trim + q_offset_trim

            # VCM kick at phase 1: the selected inputs rise to VIN and last cycle's
            # reference and trim plates return to their rest
            kick = q_input + plates_before
            v_cm1 = self.vcm_at_phase1_end(kick)
            plates_before = q_plates - q_input

            # kT/C and OTA noise charge, an estimate
            q_noise = self.gaussian(noise, self.charge_noise)

            # phase 2: C_O·ΔV = q_plates + C_sum·(VG' - VCM1) + C_O·(VG' - VG) + q_inj
            v_g = self.virtual_ground(v_out)
            v_next = v_out + q_plates / c_o
            for _ in range(FIXED_POINT_STEPS):
                v_g_next = self.virtual_ground(v_next)
                moved = (q_plates + c_sum * (v_g_next - v_cm1) + c_o * (v_g_next - v_g)
                         + p.q_injection + q_noise)
                v_next = v_out + moved / c_o
            v_out = v_next

        # residue readout: V_0 and V_256 at ATB, scaled by the nominal V_step
        return {"code": code, "v0": v_0, "v256": v_out, "v_step": V_STEP}

    def __call__(self, requests):
        return [self.convert(*request) for request in requests]

    # --------------------------------------------------------------------------
    # Noise draws
    # --------------------------------------------------------------------------
    def noise_seed(self, range_code, v_in, trim_os, trim_cr):
        return (self.seed * 1_000_003 + range_code * 10_007 + round(v_in * 1e7)
                + trim_os * 131 + trim_cr * 7)

    def gaussian(self, generator, sigma):
        return generator.gauss(0.0, sigma) if self.noise else 0.0


def error_lsb(reading, range_code, v_in):
    """Transfer error in LSB from a reading's code and residue."""
    span = decode(range_code).span
    residue = (reading["v256"] - reading["v0"]) / reading["v_step"]
    return CODES / CYCLES * (reading["code"] + residue) - CODES * v_in / span

