# gr_bias

## 1 Design

gr_bias mirrors the 10 µA bench current into the gate voltages that every cell mirrors from, and buffers the common-mode reference VCM. VCM is the integrator's reset level, the OTA's + input and the comparator's reference. The netlist is `analog/gr_bias.spice`, and each device carries the reason for its size.

The IBIAS pin feeds a diode-connected NMOS of w = 10 µm, l = 2 µm, the nbias unit, and nbias is taken from it through a 50 kΩ and 350 fF filter. One nbias unit sets the pbias unit (a PMOS of w = 20 µm, l = 2 µm at 10 µA). The cascode gates come from narrow diodes at the same current, 1/7 of a unit for ncasc and 1/8 for pcasc, so the OTA's mirrors keep 0.3 V and 0.4 V across them.

VCM is set for the middle of the OTA's output swing, not for VDDA/2. The top of the swing is held by the OTA's cascodes and does not follow VDDA, so the centre rises by only 0.2 V to 0.3 V for each volt of VDDA and lies 115 mV to 250 mV below VDDA/2 (section 3). A rhigh divider therefore sets the tap from VDDA with a weight of 0.30 and from a diode level (vlevel, about 0.95 V) with a weight of 0.51. The level is a w = 3 µm, l = 2 µm NMOS diode fed with half a pbias unit, at a density where its voltage moves by about 90 mV across the corners.

A source follower of two w = 20 µm, l = 1 µm NMOS devices carries 20 µA from two nbias units into 10 pF of cap_cmim. Its gate is held one Vgs above the tap by a replica diode of w = 2 µm, l = 1 µm. The replica is fed with 1 µA from a PMOS copy of pbias and drained by an NMOS copy of nbias, so its current density equals the follower's at every corner, its source sits at the follower's level, and no net current enters the tap. The follower's Vgs therefore cancels with no loop, and VCM stays within 9 mV of the tap.

No node of gr_bias is self-biased. Every branch is a mirror of IBIAS, which is forced from outside, and there is no loop, so the cell has exactly one operating point and no zero-current state.

## 2 Ports

The ports are listed in the following table, in the order of the subcircuit.

| port | direction | function |
|---|---|---|
| ibias | in | 10 µA bench current into the reference diode |
| vcm | out | buffered common-mode reference, 10 pF on the pin |
| nbias | out | NMOS mirror gate, unit w = 10 µm, l = 2 µm at 10 µA |
| ncasc | out | NMOS cascode gate |
| pbias | out | PMOS mirror gate, unit w = 20 µm, l = 2 µm at 10 µA |
| pcasc | out | PMOS cascode gate |
| vdda, vss | supply | 3.0 V to 3.6 V and ground |

## 3 Results

The bias testbench (`benches/bias.sp`) holds three copies of the cell, each with its own 10 µA source, 10 MΩ and 1 pF. The first copy is settled on a DC supply. It gives the VCM level, the supply current with IBIAS included, and the output resistance from a 1 kHz ac current, where the 10 pF reservoir is 16 MΩ. Its phase-1 kick is four C_U units (1.4 pF) held at 0 V and switched onto VCM at 200 ns by a top-plate transmission gate of w = 8 µm and 16 µm, which carries 2.0 pC at the slow VCM against the largest kick of 1.9 pC. Recovery is the last time that VCM enters 0.1 mV of its level before the kick, and the residual is read at the end of phase 1, 500 ns after the switch closes. The second copy has its supply ramped from 0 V to full in 1 µs, and its start-up time is the last entry of nbias, pbias, ncasc, pcasc and VCM into 1 % of their values at 5 µs. The third copy is swept on its DC supply from 0 V to full and back in 20 mV steps, and the largest difference of VCM and of supply current between the two sweeps is printed. The results on the schematic, with estimated wire loads, are listed in the following table (run `signoff sim signoff/guerun.toml bias --corner typical,slow,fast`).

| figure | typical | slow | fast |
|---|---|---|---|
| VCM (V) | 1.465 | 1.375 | 1.553 |
| VCM − VDDA/2 (mV) | −185.0 | −124.6 | −247.0 |
| supply with IBIAS (µA) | 73.2 | 70.6 | 77.3 |
| VCM output resistance (kΩ) | 2.65 | 2.42 | 2.89 |
| kick step (mV) | 176.5 | 164.7 | 188.4 |
| recovery to 0.1 mV (ns) | 291 | 342 | 203 |
| residual at the end of phase 1 (µV) | 0.51 | 3.8 | 0.35 |
| start-up from the supply ramp (µs) | 1.020 | 1.024 | 1.017 |
| sweep difference, VCM (mV) | 0.065 | 0.046 | 0.078 |

The start-up time is the 1 µs ramp itself plus about 20 ns, and the up and down sweeps agree within the solver's tolerance at every corner, which shows no second operating point.

The OTA swing testbench (`benches/ota_swing.sp`) drives gr_integrator_ota from gr_bias, holds its output level with a DC servo through 1 GH, and reads the DC gain from a 10 Hz ac analysis at each level in 20 mV steps. The swing is taken between the two levels where the gain has fallen to half of its peak. The results on the schematic, with the integrator netlist whose `git hash-object` begins 8f90d666, are listed in the following table (run `signoff sim signoff/guerun.toml ota_swing --corner typical,slow,fast`).

| figure | typical | slow | fast |
|---|---|---|---|
| peak gain (dB) | 83.1 | 82.9 | 83.2 |
| half-gain level, low (V) | 0.570 | 0.522 | 0.624 |
| half-gain level, high (V) | 2.384 | 2.248 | 2.476 |
| centre of the swing (V) | 1.477 | 1.385 | 1.550 |
| VCM − centre (mV) | −12.1 | −9.6 | +3.0 |

At slow process with VDDA at 3.6 V the centre is 1.513 V and VCM reads 1.571 V (+57 mV). At fast process with VDDA at 3.0 V the centre is 1.355 V and VCM reads 1.352 V (−2 mV). Both come from the same testbench run with `--at vdd=3.6` and `--at vdd=3.0`.

## 4 Limitations

The VCM output resistance exceeds the 2.5 kΩ of the plan at typical and fast, although the kick still recovers to 0.1 mV well inside phase 1 at every corner. The half-gain swing is 1.726 V wide at slow and 1.507 V wide at fast process with VDDA at 3.0 V. The integrator's excursion of ±0.853 V around VCM needs 1.706 V, so at slow only 10 mV is left on each side, and at fast process with the low supply the swing, not the VCM level, bounds the integrator. The centring was fitted to the OTA netlist named in section 3 and moves with it. Noise on VCM and its offset under mismatch have not been simulated.
