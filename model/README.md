# guerun error model

## 1 Model

The error model in `model/error.py` follows the charge-balance loop one cycle at a time. In
cycle k (0 to 255) the comparator first decides d_k = [V_k > VCM + V_os,cmp] from the
integrator output left by the last cycle, with d_0 forced to 0. Phase 1 then holds T at VCM while
the selected C_I units sample VIN, and phase 2 moves the bottom plates to their phase-2 levels
with T on the OTA's inverting input VG. Charge is conserved on T and VG through phase 2, so

    C_O·(V_k+1 − V_k) = q_plates + C_sum·(VG_k+1 − VCM1_k) + C_O·(VG_k+1 − VG_k) + q_inj + q_noise

    q_plates = C_I·(VIN − VREFN) − d_k·C_R·V_R·(1 ± e_k·C_G/C_R) ± t_k·C_T·V_R

Here C_I is the sum of the selected groups G0 to G5, e_k and t_k are the cr_en and os_en
dithers of `model/behaviour.py`, and V_R is VREFP − VREFN. VG_k+1 depends on V_k+1 through the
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
| C_O | every step and the residue | C_O from the reference cycle | cycle |
| charge transfer, finite gain | C_sum·VG and C_O·ΔVG | VG − VCM against output level | ota |
| OTA offset | C_sum·VG | VG − VCM of the core at the quiet level | cycle |
| total capacitance on T | C_sum | sum of the plates and T's other extracted wiring | caps, netlist |
| switch charge injection | q_inj | remainder of the zero-input drift | cycle |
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
in each deck. The core's offset read in the caps deck and in the cycle deck agreed to 0.1 µV on
typical sample 1. The testbenches are listed in the following table.

| deck | cells | analysis | figures |
|---|---|---|---|
| caps | all three | AC at 1 kHz, 18 points | current into VCM across a 100 Ω sense resistor, each plate moved alone between a driven and a quiet node |
| ota | gr_bias, gr_comparator, a schematic copy of the OTA | DC sweep of the output level | VG − VCM from 0.03 V to 3.15 V |
| comparator_offset | gr_bias, gr_comparator | DC sweep of the input about VCM | input at which the preamplifier outputs balance |
| cycle | all three | transient, 8 cycles | output, VG and VCM at the phase ends |

The cycle deck drives the core's phases from bench sources through 200 Ω, with 1 ns edges on
the early phases and 3 ns on the late ones, at the timing of the phase generator (phase 1 from
20 ns to 500 ns, phase 2 from 520 ns to 1000 ns, the late phases 5 ns after the early ones).
Cycle 0 resets C_O, cycles 1 to 4 move no plate, cycle 5 subtracts the reference, cycle 6
returns C_R to VREFN in phase 1 (a falling kick of 1.8 pC), and cycle 7 samples 2.4 V on range 0
(a rising kick of 1.7 pC). The comparator is strobed in every cycle, so its kickback reaches VCM
as in the converter. The measure prints seven digits, so every level is read as an offset from
one VCM reading.

The OTA's DC transfer is taken from a copy of the schematic amplifier, because the extracted core
has no separate OTA. At DC the two are the same, since the extraction adds capacitance only. The
copy draws its own mismatch, so only its shape is used, and the core's offset comes from the
cycle deck. One run of the model bench, every deck with the model and the trim, takes 16 to 18 s.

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
* the charge injection of the trim switches, whose devices are 1 µm wide;
* the comparator latch's own offset, divided by the preamplifier gain of 5 to 12;
* the dependence of q_inj on the output level, which is taken at the level of the quiet cycles;
* the VCM kick as two straight lines, one for rising and one for falling kicks, taken at
  1.7 pC and 1.8 pC;
* the difference between the phase generator's edges and the bench sources of the cycle deck.

## 5 Results

The figures below come from the model with its parameters from the block testbenches, on the
integrator core as extracted and the other cells from their schematics. The runs were
`signoff sim CONFIG model --corner CORNER --samples 2 -j 1` with the model bench added to a copy
of the configuration. They are listed in the following table.

| corner | sample | offset found (LSB) | gain error found (%) | error_lsb, lowest to highest | inl_lsb |
|---|---|---|---|---|---|
| typical | 1 | −8.47 | −2.011 | +0.095 to +0.341 | +0.051, −0.045 |
| typical | 2 | −2.67 | −1.906 | −0.010 to +0.243 | +0.066, −0.044 |
| slow | 1 | −7.32 | −2.009 | +0.091 to +0.329 | +0.066, −0.040 |
| slow | 2 | −2.56 | −1.897 | −0.268 to +0.031 | +0.066, −0.046 |
| fast | 1 | −9.52 | −2.002 | +0.087 to +0.203 | +0.056, −0.051 |
| fast | 2 | −2.81 | −1.898 | −0.230 to +0.033 | +0.051, −0.048 |

C_T and C_G read 44.6 fF, 1.6 % above C_R/16, because each carries 0.73 fF of lane wiring to T.
The trim procedure takes the nominal step, so trim_os overcorrects by 1.6 % of the offset
(0.14 LSB at typical sample 1), which shows as the positive errors near zero in that sample.

The agreement bench at typical (`signoff sim CONFIG agreement --corner typical`, no mismatch)
read code 224 on both, a transfer error of −0.233 LSB from the model and −0.716 LSB from the
transistors, so delta_lsb is +0.483 LSB against its limit of ±0.5 LSB. Cycle by cycle the
transistor output steps about 1.4 mV lower than the model's (3 fC a cycle), in cycles with and
without the reference alike. The cycle deck's bench phases are the likely cause, because the
phase generator's own edges and skews are not in it. The slow and fast corners have not been run.

With one G5 unit left out of the netlist and the layout (planted fault missing_g5_unit, LVS
matched), typical sample 2 gave −10.75 LSB on range 7 and the row code_error_model failed.
