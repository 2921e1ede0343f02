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
| caps | all three | AC at 1 kHz, 16 points | current into VCM across a 100 Ω sense resistor, each plate moved alone between a driven and a quiet node |
| ota | gr_bias, gr_comparator, a schematic copy of the OTA | DC sweep of the output level | VG − VCM from 0.03 V to 3.15 V |
| comparator_offset | gr_bias, gr_comparator | DC sweep of the input about VCM | input at which the preamplifier outputs balance |
| cycle | all four | transient, 5 cycles, steps of at most 10 ns | output, VG and VCM at the phase ends |

The caps deck reads 9 plates moved in turn. The reference and trim plates share their quiet state,
so it is read once, and the deck needs 16 operating points. Each deck's printed figures go to
`run.log` and ngspice's notes to `run.err`, and both are searched for errors. ngspice buffers the
first and not the second, so in one shared file a note once landed inside a figure line.

The cycle deck drives the core through gr_clockgen, so the phases, the reset and the plate
controls of C_R, C_T and C_G carry the phase generator's own edges and skews, and the comparator
is strobed by it as in the converter. Its logic inputs come from bench sources through 2 kΩ with
0.2 ns edges, 3 ns after the clk edge as the co-simulated logic drives them, and clk has 1 ns edges
through 2 kΩ into 50 fF. clk is high for the first half of each 1 µs cycle, which is phase 1, and
run stays high. The static pins select range 0 with both trims at zero, so C_T waits on VREFP and
C_G on VREFN, each switched in both phases. The top level's estimated wire loads between the cells
are read from the converter's netlist and placed as there. The cycles of the deck are listed in the
following table.

| cycle | phase 1 | phase 2 | gives |
|---|---|---|---|
| 0 | C_O reset | reset opens, no plate moves | V_0 and q_reset |
| 1 | no kick | no plate moves | q_inj, VCM, its shift with no kick, OTA offset |
| 2 | no kick | C_R to VREFP | q_ref |
| 3 | C_R back to VREFN, a falling kick of 1.8 pC | no plate moves, VIN steps to 2.4 V 100 ns in | VCM per coulomb of falling kick |
| 4 | C_I samples 2.4 V, a rising kick of 1.7 pC | C_I to VREFN | C_O, VCM per coulomb of rising kick |

C_O comes from cycle 4, with the measured C_I and q_inj, and q_ref is what cycle 2 moves beyond
C_R·V_R and q_inj. VIN steps while T sits on VG in a quiet phase 2, because the input wiring
couples its edge into VCM (18 fF) and VREFN (5 fF). When VIN stepped at the clk edge that starts
the input cycle, T left VG about 2 ns later with 0.9 fC of that disturbance, which no conversion
sees. C_O then read 0.06 % high, q_ref read 1 fC low, and the model's gain fell by 0.06 %. The
measure prints seven digits, so every level is read as an offset from one VCM reading.

The OTA's DC transfer is taken from a copy of the schematic amplifier, because the extracted core
has no separate OTA. At DC the two are the same, since the extraction adds capacitance only. The
copy draws its own mismatch, so only its shape is used, and the core's offset comes from the
cycle deck.

The run times of one run of the model bench, every deck with the model and the trim, are listed
in the following table. Each pair was run side by side, with the eight-cycle deck of 5 ns steps
and 18 AC points before, beside other simulations on the machine.

| corner | before (s) | after (s) | cycle deck, before and after (processor s) | caps deck, before and after (processor s) |
|---|---|---|---|---|
| typical | 35.9 | 23.5 | 29.2, 17.1 | 4.6, 4.6 |
| slow | 37.0 | 25.2 | 30.1, 18.0 | 5.3, 5.5 |
| fast | 34.0 | 21.9 | 28.4, 16.3 | 4.2, 3.9 |

Most of the cycle deck's time points lie within 50 ns of a clk edge, where gr_clockgen switches,
so the time falls with the number of cycles and little with the step cap. Five cycles in place of
eight and a 10 ns cap in place of 5 ns cut its Newton iterations from 22,614 to 13,376 at typical.
Every operating point of the caps deck needs gmin stepping. Source stepping alone was faster but
failed in 5 of 199 samples of seed 21, so it is not used.

## 3 Figures

The model bench (`benches/error_model.py`) keeps VREFP 2 % high, as the trimmed transistor bench does,
so the C_R trim must remove a known gain error on top of the sample's own. It runs the trim
procedure `model.trim.trim` on the model of its sample, and then prints:

* `error_lsb`, 45 lines, range 0 to range 8 in turn, each at 2.5, 64.5, 127.5, 190.5 and
  252.5 LSB;
* `inl_lsb`, twice, the largest positive and the largest negative INL of the widest range.

The INL is taken from the transfer error e of the widest range after trim, at every input from
2.5 LSB to 252.5 LSB in steps of 1 LSB (251 conversions). The line through e at the two ends is
removed, and the INL is the largest deviation from it on each side.

The trim procedure rejects a sample whose offset or gain error lies beyond the reach of its trim,
±15.88 LSB for the offset and ±6.15 % for the gain, before it runs its two checks. The excess
would stay in every code, and the check at 252.5 LSB would then read code 255 or the one at
2.5 LSB code 0. A check that overloads inside the trim ranges is still reported as an overload.
`make model-yield` lists every failed sample with the reason that its log gives.

The conversion bench (`benches/conversion.py`) runs the conversion deck of the whole converter
at 224 LSB on the widest range with both trims at zero and nominal references, and beside it the
model of the same corner without mismatch at the same input and pins. It prints the deck's
figures and `model_error_lsb`, and `delta_lsb` as the model's error less the transistors', which
the row model_agreement reads.

## 4 Approximations

The model leaves out these effects:

* the junction capacitance of the top-plate switches in C_sum, about 0.3 % of it;
* the further charge injection of a trim plate that moves, whose switches are 1 µm wide (the
  charge of their edges with both trims at zero is in q_inj);
* the comparator latch's own offset, divided by the preamplifier gain of 5 to 12;
* the dependence of q_inj on the output level and on the input, which is taken at the quiet
  level with VIN at zero (the figures are in section 5);
* the further charge of a cycle that returns C_R to VREFN, 0.05 to 0.09 fC in the cycle deck,
  which the deck driven with a conversion's decisions did not show at typical;
* the VCM kick as two straight lines, one for rising and one for falling kicks, taken at
  1.7 pC and 1.8 pC, while a rising kick of 0.85 pC reads 16 to 23 % less per coulomb;
* the logic's output delay, which the cycle deck takes as a fixed 3 ns.

## 5 Results

The figures below come from the model with its parameters from the block testbenches, on the
integrator core as extracted and the other cells from their schematics. The runs were
`signoff sim signoff/guerun.toml model --corner CORNER --samples 3 -j 3`. They are listed in the
following table.

| corner | sample | offset found (LSB) | gain error found (%) | error_lsb, lowest to highest | inl_lsb |
|---|---|---|---|---|---|
| typical | 1 | −8.92 | −2.015 | +0.080 to +0.324 | +0.053, −0.041 |
| typical | 2 | −3.14 | −1.903 | −0.276 to +0.013 | +0.060, −0.052 |
| typical | 3 | +9.39 | −2.073 | −0.272 to −0.097 | +0.057, −0.043 |
| slow | 1 | −7.51 | −2.000 | −0.003 to +0.147 | +0.067, −0.048 |
| slow | 2 | −2.73 | −1.906 | −0.008 to +0.214 | +0.064, −0.042 |
| slow | 3 | +7.53 | −2.068 | −0.241 to −0.032 | +0.068, −0.045 |
| fast | 1 | −10.31 | −2.016 | +0.186 to +0.453 | +0.057, −0.046 |
| fast | 2 | −3.61 | −1.906 | +0.017 to +0.278 | +0.056, −0.046 |
| fast | 3 | +10.99 | −2.086 | −0.352 to −0.181 | +0.052, −0.054 |

C_T and C_G read 44.6 fF, 1.6 % above C_R/16, because each carries 0.73 fF of lane wiring to T.
The trim procedure takes the nominal step, so trim_os overcorrects by 1.6 % of the offset, which
shows as the positive errors near zero in the samples with a large negative offset. The C_R trim
moves the gain in steps of 0.098 %, so up to half a step, 0.12 LSB at 252.5 LSB, is left.

The parameters of the cycle deck without mismatch, from runs of the model bench with
`--samples 0`, are listed in the following table.

| corner | C_O (pF) | q_inj (fC) | q_ref (fC) | q_reset (fC) | rising kick (µV/pC) | falling kick (µV/pC) |
|---|---|---|---|---|---|---|
| typical | 2.1121 | −4.09 | −0.10 | −0.58 | −37.9 | −17.9 |
| slow | 2.3200 | −2.01 | −0.05 | −1.60 | −65.2 | −26.3 |
| fast | 1.9041 | −6.08 | −0.17 | +0.32 | −16.1 | −8.6 |

The dependence of the injection charge on the output level and on the input was measured once in
a ten-cycle copy of the cycle deck without mismatch. It adds a quiet cycle after the return cycle,
0.87 V below VCM, and input cycles at 1.2 V and 2.4 V, each with VIN stepped in the phase 2
before. C_O comes from the 2.4 V cycle, so a share of q_inj that grows in proportion to VIN is
read as part of C_O, as it is in the deck. The charge that each cycle moves beyond C_I·VIN and
the q_inj of the quiet level is listed in the following table.

| corner | q_inj at the quiet level (fC) | quiet cycle 0.87 V below VCM (fC) | input cycle at 1.2 V (fC) | input cycle at 2.4 V (fC) |
|---|---|---|---|---|
| typical | −4.08 | −0.018 | −0.001 | 0 |
| slow | −2.02 | +0.004 | −0.026 | 0 |
| fast | −6.10 | −0.032 | −0.012 | 0 |

At most 0.032 fC is 0.005 LSB, so the model takes q_inj at the quiet level alone.

The cycle deck was also driven with the decisions that the model takes at 32, 128 and 224 LSB on
range 0, with VIN held from the start, for 16 cycles at typical. Over cycles 1 to 15 the model
moved 0.026, 0.035 and −0.007 fC a cycle more than the transistors. With the earlier step of VIN
at the clk edge the model moved 0.097, 0.464 and 0.884 fC a cycle less, in proportion to the
input, which was the gain difference of 0.06 % between model and transistors.

The agreement row compares the model with one transistor conversion at 224 LSB on the widest range,
both trims at zero and nominal references. The model side below was computed as the conversion
bench computes it, from the parameters of those runs. The transistor side is the conversion at
224 LSB of the agreement bench in CI2, on the same netlists. The untrimmed mid-scale conversion
at 1.28 V is shown as a second check, and its transistor figures come from the conversion bench
of CI. The figures are listed in the following table.

| corner | model at 224 LSB | transistors at 224 LSB | delta_lsb | model at 1.28 V | transistors at 1.28 V |
|---|---|---|---|---|---|
| typical | −0.714 | −0.716 | +0.002 | −0.671 | −0.670 |
| slow | −0.360 | −0.364 | +0.004 | −0.311 | −0.322 |
| fast | −1.132 | −1.132 | 0.000 | −1.086 | −1.082 |

With the core's phases from bench sources, the model read −0.233, −0.168 and −0.296 LSB at 224 LSB,
because it lacked 1.4 to 5.9 fC a cycle of the phase generator's charge. Driven through
gr_clockgen with VIN stepped at the clk edge, it read −0.840, −0.496 and −1.262 LSB, because the
deck's input cycle carried 0.9 fC of that edge (section 2).

The trim yield over 200 samples at typical (`make model-yield YIELD_SAMPLES=200`, seed 21, run
with `-j 3`) is 199 of 200, with a worst code error after trim of 0.556 LSB and a worst INL of 0.073 LSB. The offsets
of the 199 lie between −12.42 and +12.25 LSB, with a mean of −0.58 LSB and a sigma of 5.04 LSB,
and their gain errors between −2.163 % and −1.834 %. Sample 59 is rejected by the trim procedure,
because its offset of +17.05 LSB lies beyond the trim range. It comes from an offset of +10.3 mV
at the core's OTA, which moves C_sum·V_os = 17.8 LSB of charge a cycle.

Over 1,000 samples of the same seed (`make model-yield YIELD_JOBS=8`, model of 3a594bd) 997
passed, with a worst code error of 0.570 LSB and a worst INL of 0.074 LSB. Samples 59, 319 and 327
were rejected for offsets of +17.05, −16.05 and +18.90 LSB, beyond the trim range, and the
offsets of the others had a mean of −0.63 LSB and a sigma of 4.93 LSB.

With one G5 unit left out of the netlist and the layout (planted fault missing_g5_unit, LVS
matched), typical sample 2 gave −10.75 LSB on range 7 and the row code_error_model failed. That
run had the cycle deck's bench phases. The fault acts through the caps deck, whose figures are
unchanged.
