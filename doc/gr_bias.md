# gr_bias

## 1 Design

gr_bias mirrors the 10 µA bench current into the gate voltages that every cell mirrors from, and buffers the common-mode reference VCM. VCM is the integrator's reset level, the OTA's + input and the comparator's reference. The netlist is `analog/gr_bias.spice`, and each device carries the reason for its size.

The IBIAS pin feeds a diode-connected NMOS of w = 10 µm, l = 2 µm, the nbias unit, and nbias is taken from it through a 50 kΩ and 350 fF filter. One nbias unit sets the pbias unit (a PMOS of w = 20 µm, l = 2 µm at 10 µA). The cascode gates come from diodes at the same current, an NMOS of w = 6 µm (0.6 of a unit) for ncasc and a PMOS of w = 7 µm (0.35 of a unit) for pcasc. The OTA's weak-inversion cascodes need little gate drive, so these wide diodes leave about 0.2 V across the OTA's NMOS mirror and about 0.3 V across its PMOS sources, each 0.1 V above its saturation voltage.

VCM is set for the OTA's output swing, not for VDDA/2. The integrator output moves 18/16 V_step below VCM and 17/16 V_step above it, and the OTA's half-gain levels rise by only 0.1 V to 0.15 V for each volt of VDDA, because the top of the swing is held by the cascodes and the bottom by the mirror. A rhigh divider therefore sets the tap from VDDA with a weight of 0.23 and from a diode level (vlevel) with a weight of 0.77, with no resistor to ground. The level is a w = 3 µm, l = 2 µm NMOS diode fed with half a pbias unit and the divider's current, and an operating point of the cell outside the project puts it between 0.936 V at fast and 0.987 V at slow. The weights leave the least room at fast process, below VCM at 3.0 V and above it at 3.6 V, about equal (section 3).

A source follower of two w = 20 µm, l = 1 µm NMOS devices carries 20 µA from two nbias units into 10 pF of cap_cmim. Its gate is held one Vgs above the tap by a replica diode of w = 2 µm, l = 1 µm. The replica is fed with 1 µA from a PMOS copy of pbias and drained by an NMOS copy of nbias, so its current density equals the follower's at every corner, its source sits at the follower's level, and no net current enters the tap. The follower's Vgs therefore cancels with no loop, and VCM stays within 9 mV of the tap.

No node of gr_bias is self-biased. Every branch is a mirror of IBIAS, which is forced from outside, and there is no loop, so the cell has exactly one operating point and no zero-current state.

## 2 Ports

The ports are listed in the following table, in the order of the subcircuit.

| port | direction | function |
|---|---|---|
| ibias | in | 10 µA bench current into the reference diode |
| vcm | out | buffered common-mode reference, 10 pF on the pin |
| nbias | out | NMOS mirror gate of the OTA, unit w = 10 µm, l = 2 µm at 10 µA |
| ncasc | out | NMOS cascode gate |
| pbias | out | PMOS mirror gate of the OTA and the comparator's tail diode, unit w = 20 µm, l = 2 µm at 10 µA |
| pcasc | out | PMOS cascode gate |
| vdda, vss | supply | 3.0 V to 3.6 V and ground |

## 3 Results

The bias testbench (`benches/bias.sp`) holds three copies of the cell, each with its own 10 µA source, 10 MΩ and 1 pF. The first copy is settled on a DC supply. It gives the VCM level, the supply current with IBIAS included, and the output resistance from a 1 kHz ac current, where the 10 pF reservoir is 16 MΩ. Its phase-1 kick is four C_U units (1.4 pF) held at 0 V and switched onto VCM at 200 ns by a top-plate transmission gate of w = 8 µm and 16 µm, which carries 2.0 pC at the slow VCM against the largest kick of 1.9 pC. Recovery is the last time that VCM enters 0.1 mV of its level before the kick, and the residual is read at the end of phase 1, 500 ns after the switch closes. The second copy has its supply ramped from 0 V to full in 1 µs, and its start-up time is the last entry of nbias, pbias, ncasc, pcasc and VCM into 1 % of their values at 5 µs. The third copy is swept on its DC supply from 0 V to full and back in 20 mV steps, and the largest difference of VCM and of supply current between the two sweeps is printed. The results on the schematic, with estimated wire loads, are listed in the following table (run `signoff sim signoff/guerun.toml bias --corner typical,slow,fast`), for the cell at commit 626d529 and for the present cell with its wider cascode diodes and its divider without a resistor to ground.

| figure | typical before | slow before | fast before | typical | slow | fast |
|---|---|---|---|---|---|---|
| VCM (V) | 1.465 | 1.375 | 1.553 | 1.485 | 1.422 | 1.554 |
| VCM − VDDA/2 (mV) | −185.0 | −124.6 | −247.0 | −164.7 | −77.9 | −245.8 |
| supply with IBIAS (µA) | 73.2 | 70.6 | 77.3 | 72.0 | 69.9 | 75.2 |
| VCM output resistance (kΩ) | 2.65 | 2.42 | 2.89 | 2.65 | 2.42 | 2.89 |
| kick step (mV) | 176.5 | 164.7 | 188.4 | 179.0 | 170.2 | 188.6 |
| recovery to 0.1 mV (ns) | 291 | 342 | 203 | 300 | 346 | 242 |
| residual at the end of phase 1 (µV) | 0.51 | 3.8 | 0.35 | 0.21 | 4.6 | 0.39 |
| start-up from the supply ramp (µs) | 1.020 | 1.024 | 1.017 | 1.008 | 1.008 | 1.009 |
| sweep difference, VCM (mV) | 0.065 | 0.046 | 0.078 | 0.085 | 0.067 | 0.102 |

The start-up time is the 1 µs ramp itself plus about 10 ns, and the up and down sweeps agree within the solver's tolerance at every corner, which shows no second operating point. The divider no longer drains current to ground, so the supply falls by 0.7 µA to 2.1 µA. The cascode diodes carry the same 10 µA as before, and ncasc and pcasc settle at 0.866 V and 2.192 V at typical, 0.942 V and 1.821 V at slow and 0.789 V and 2.568 V at fast (final values of the start-up copy). A DC deck of the first netlists outside the project put them at 1.132 V and 1.889 V at typical.

The OTA swing testbench (`benches/ota_swing.sp`) drives gr_integrator_ota from gr_bias, holds its output level with a DC servo through 1 GH, and reads the DC gain from a 10 Hz ac analysis at each level in 20 mV steps. It prints the two levels where the gain has fallen to half of its peak and the margins by which they lie beyond the integrator's excursion, 18/16 V_step below VCM and 17/16 V_step above it. The divider weights were chosen on these margins, which are listed with the levels in the integrator's note, section 4. The smallest are 53.1 mV above VCM at fast process, 60.1 mV above VCM at slow process with VDDA at 3.6 V, and 63.4 mV below and 62.8 mV above VCM at fast process with VDDA at 3.0 V (runs `signoff sim signoff/guerun.toml ota_swing --corner typical,slow,fast` and `--corner slow --at vdd=3.6`). With the weights of 0.30 and 0.51 of the first divider, VCM stood 36 mV lower at fast process with VDDA at 3.0 V, and the margin below VCM there was 26.8 mV.

## 4 Limitations

The VCM output resistance exceeds the 2.5 kΩ of the plan at typical and fast, although the kick still recovers to 0.1 mV well inside phase 1 at every corner. The divider weights were fitted to the OTA netlist of the integrator's note and move with it. Without a resistor to ground, the tap depends on the level diode's voltage with a weight of 0.77, so a change of the level over process or temperature reaches VCM nearly in full. Noise on VCM and its offset under mismatch have not been simulated.
