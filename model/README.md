# guerun error model

## 1 Model

The error model in `model/error.py` follows the charge-balance loop one cycle at a time. In
cycle k (0 to 255) the comparator first decides d_k = [V_k > VCM + V_os,cmp] from the
integrator output left by the last cycle, with d_0 forced to 0. Phase 1 then holds T at VCM while
the selected C_I units sample VIN, and phase 2 moves the bottom plates to their phase-2 levels
with T on the OTA's inverting input VG. Charge is conserved on T and VG through phase 2, so

    C_O·(V_k+1 − V_k) = q_plates + C_sum·(VG_k+1 − VCM1_k) + C_O·(VG_k+1 − VG_k) + q_inj + q_noise

    q_plates = C_I·(VIN − VREFN) − d_k·(C_R·V_R·(1 ± e_k·C_G/C_R) − q_ref) ± t_k·C_T·V_R

Here C_I is the sum of the selected groups G0 to G5, e_k and t_k are the cr_en and os_en
dithers of `model/behaviour.py`, V_R is VREFP − VREFN, and q_ref is the switch charge that a
cycle which moves C_R adds to that of every cycle, q_inj. VG_k+1 depends on V_k+1 through the
OTA's finite gain, so each cycle is solved by three fixed-point steps. The code is the number of
decisions, and the transfer error is read exactly as on the transistors,

    e = (255/256)·(code + (V_256 − V_0)/V_step) − 255·v/S

with the nominal V_step = V_R·C_R/C_O = 0.853 V. The residue readout therefore carries the
measured C_O and C_R into the error, as the ATB readout does on silicon.

The terms of the model are listed in the following table with the testbench that gives each
parameter. All testbenches run at the corner and mismatch sample of the bench that calls them.

| term | in the model | parameter | testbench |
|---|---|---|---|
| capacitor ratios | q_plates, every range | G0 to G5, C_R, C_T, C_G to T, each with its extracted lane wiring | caps |
| unit counts | checks the capacitances | MIM units on each plate and on C_O, counted in the netlist | netlist |
| C_O | every step and the residue | C_O from the input cycle | cycle |
| charge transfer, finite gain | C_sum·VG and C_O·ΔVG | VG − VCM against output level | ota |
| OTA offset | C_sum·VG | VG − VCM of the core at the quiet level | cycle |
| total capacitance on T | C_sum | sum of the plates and T's other extracted wiring | caps, netlist |
| switch charge injection | q_inj | remainder of the zero-input drift | cycle |
| reference switch charge | q_ref | remainder of the reference cycle | cycle |
| reset release | V_0 + q_reset/C_O | charge left on C_O when RST opens | cycle |
| VCM between the phase ends | VCM1 | VCM shift with no kick, shift per coulomb of rising and of falling phase-1 kick | cycle |
| comparator offset | threshold | preamplifier balance point | comparator_offset |
| comparator noise | threshold | estimate | none |
| kT/C and OTA noise | q_noise | estimate | none |
| trims | q_plates | C_T and C_G as measured, dithers as in the logic | caps |

ngspice has no periodic noise analysis, and its devices are silent in transient, so the noise
of this clocked circuit is not simulated. The model draws an estimate from a seeded generator.
The charge noise on T is 2·kT·C_sum a cycle, which is kT·C_sum sampled in phase 1 and as much
again taken for the top-plate switch and the OTA in phase 2. The comparator's input noise is
estimated from its preamplifier (gm of 73 µS and a 40 MHz load pole) at about 0.14 mV. Both are
far below one LSB over 256 cycles (about 0.003 LSB of charge noise), and the comparator's noise
only moves charge between cycles, which the residue readout removes.

## 2 Block testbenches

The testbenches are in `benches/model/`, and `model/parameters.py` writes each one with the
corner's header (`$SIGNOFF_HEADER`) and the cells (`$SIGNOFF_NETLIST`), runs it in ngspice on one
thread and reads its figures. Every deck places gr_bias, gr_comparator and gr_integrator in the
same order, and the bench's own parts are never kit devices, so one seed draws the same mismatch
in each deck. Only the cycle deck holds gr_clockgen, and it comes after the other three, so its
draws leave theirs unchanged. The model bench therefore needs all four cells. The testbenches are
listed in the following table.

| deck | cells | analysis | figures |
|---|---|---|---|
| caps | all three | AC at 1 kHz, 18 points | current into VCM across a 100 Ω sense resistor, each plate moved alone between a driven and a quiet node |
| ota | gr_bias, gr_comparator, a schematic copy of the OTA | DC sweep of the output level | VG − VCM from 0.03 V to 3.15 V |
| comparator_offset | gr_bias, gr_comparator | DC sweep of the input about VCM | input at which the preamplifier outputs balance |
| cycle | all four | transient, 8 cycles | output, VG and VCM at the phase ends |

The cycle deck drives the core through gr_clockgen, so the phases, the reset and the plate
controls of C_R, C_T and C_G carry the phase generator's own edges and skews, and the comparator
is strobed by it as in the converter. Its logic inputs come from bench sources through 2 kΩ with
0.2 ns edges, 3 ns after the clk edge as the co-simulated logic drives them, and clk has 1 ns edges
through 2 kΩ into 50 fF. clk is high for the first half of each 1 µs cycle, which is phase 1, and
run stays high. The static pins select range 0 with both trims at zero, so C_T waits on VREFP and
C_G on VREFN, each switched in both phases. The top level's estimated wire loads between the cells
are read from the converter's netlist and placed as there. Cycle 0 resets C_O, cycles 1 to 4 move
no plate, cycle 5 subtracts the reference, cycle 6 returns C_R to VREFN in phase 1 (a falling kick
of 1.8 pC), and cycle 7 samples 2.4 V on range 0 (a rising kick of 1.7 pC). C_O comes from cycle
7, with the measured C_I and the q_inj of the quiet cycles, and q_ref is what cycle 5 moves
beyond C_R·V_R and q_inj. The measure prints seven digits, so every level is read as an offset
from one VCM reading.

The OTA's DC transfer is taken from a copy of the schematic amplifier, because the extracted core
has no separate OTA. At DC the two are the same, since the extraction adds capacitance only. The
copy draws its own mismatch, so only its shape is used, and the core's offset comes from the
cycle deck. One run of the model bench, every deck with the model and the trim, takes about 35 s
at the typical and fast corners and 53 s at the slow one, of which the cycle deck takes 27 s and
44 s.

## 3 Figures

The model bench (`benches/model.py`) keeps VREFP 2 % high, as the trimmed transistor bench does,
so the C_R trim must remove a known gain error on top of the sample's own. It runs the trim
procedure `model.trim.trim` on the model of its sample, and then prints:

* `error_lsb`, 45 lines, range 0 to range 8 in turn, each at 2.5, 64.5, 127.5, 190.5 and
  252.5 LSB;
* `inl_lsb`, twice, the largest positive and the largest negative INL of the widest range.

The INL is taken from the transfer error e of the widest range after trim, at every input from
2.5 LSB to 252.5 LSB in steps of 1 LSB (251 conversions). The line through e at the two ends is
removed, and the INL is the largest deviation from it on each side.

The agreement bench (`benches/agreement.py`) runs one transistor conversion of the whole
converter at 224 LSB on the widest range with both trims at zero and nominal references, and the
model of the same corner without mismatch, and prints `delta_lsb` as the model's error less the
transistors'.

## 4 Approximations

The model leaves out these effects:

* the junction capacitance of the top-plate switches in C_sum, about 0.3 % of it;
* the further charge injection of a trim plate that moves, whose switches are 1 µm wide (the
  charge of their edges with both trims at zero is in q_inj);
* the comparator latch's own offset, divided by the preamplifier gain of 5 to 12;
* the dependence of q_inj and q_ref on the output level, which are taken at the levels of the
  quiet cycles and of the reference cycle;
* the VCM kick as two straight lines, one for rising and one for falling kicks, taken at
  1.7 pC and 1.8 pC;
* the logic's output delay, which the cycle deck takes as a fixed 3 ns.

## 5 Results

The figures below come from the model with its parameters from the block testbenches, on the
integrator core as extracted and the other cells from their schematics. The runs were
`signoff sim CONFIG model --corner CORNER --samples 3 -j 3`, with gr_clockgen added to the model
bench's cells in a copy of the configuration. They are listed in the following table.

| corner | sample | offset found (LSB) | gain error found (%) | error_lsb, lowest to highest | inl_lsb |
|---|---|---|---|---|---|
| typical | 1 | −8.93 | −2.067 | +0.069 to +0.176 | +0.056, −0.039 |
| typical | 2 | −3.14 | −1.958 | −0.107 to +0.128 | +0.054, −0.055 |
| typical | 3 | +9.41 | −2.136 | −0.224 to −0.028 | +0.067, −0.058 |
| slow | 1 | −7.51 | −2.060 | +0.088 to +0.195 | +0.066, −0.040 |
| slow | 2 | −2.73 | −1.957 | −0.165 to +0.076 | +0.068, −0.045 |
| slow | 3 | +7.52 | −2.127 | −0.199 to +0.042 | +0.080, −0.057 |
| fast | 1 | −10.31 | −2.069 | +0.173 to +0.302 | +0.058, −0.043 |
| fast | 2 | −3.62 | −1.952 | −0.110 to +0.124 | +0.055, −0.046 |
| fast | 3 | +10.98 | −2.140 | −0.231 to −0.059 | +0.074, −0.055 |

C_T and C_G read 44.6 fF, 1.6 % above C_R/16, because each carries 0.73 fF of lane wiring to T.
The trim procedure takes the nominal step, so trim_os overcorrects by 1.6 % of the offset, which
shows as the positive errors near zero in the samples with a large negative offset.

The parameters of the cycle deck without mismatch, from runs of the model bench with
`--samples 0` in the same copy of the configuration, are listed in the following table.

| corner | C_O (pF) | q_inj (fC) | q_ref (fC) |
|---|---|---|---|
| typical | 2.113 | −4.12 | −1.11 |
| slow | 2.321 | −2.06 | −1.21 |
| fast | 1.905 | −6.14 | −1.05 |

The agreement row compares the model with one transistor conversion at 224 LSB on the widest range,
both trims at zero and nominal references. The model side below was computed as the agreement
bench computes it, from the parameters of those runs. The transistor side comes from the
agreement bench (`signoff sim signoff/guerun.toml agreement --corner CORNER`, extracted core) on
the same netlists. The untrimmed mid-scale conversion at 1.28 V is shown as a second check; its
transistor figures come from the conversion bench at each corner. The figures are listed in the
following table.

| corner | model at 224 LSB | transistors at 224 LSB | delta_lsb | model at 1.28 V | transistors at 1.28 V |
|---|---|---|---|---|---|
| typical | −0.840 | −0.716 | −0.124 | −0.747 | −0.670 |
| slow | −0.496 | −0.364 | −0.132 | −0.386 | −0.322 |
| fast | −1.262 | −1.132 | −0.130 | −1.165 | −1.082 |

With the core's phases from bench sources, the model read −0.233, −0.168 and −0.296 LSB at 224 LSB,
because it lacked 1.4 to 5.9 fC a cycle of the phase generator's charge. The model now loses about
0.9 fC a cycle more than the transistors at every corner.

With one G5 unit left out of the netlist and the layout (planted fault missing_g5_unit, LVS
matched), typical sample 2 gave −10.75 LSB on range 7 and the row code_error_model failed. That
run had the cycle deck's bench phases; the fault acts through the caps deck, which is unchanged.
