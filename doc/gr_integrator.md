# gr_integrator

## 1 Design

gr_integrator is the switched-capacitor core of guerun. It contains the folded-cascode OTA, the
32-unit C_I array in six groups, C_R, C_O, the trim capacitors C_T and C_G, every switch, the
C_O reset switch and the ATB switch. The netlist is `analog/gr_integrator.spice`, with the
reason for each size beside the device. Its input-group block is typed out by
`analog/gr_integrator_array.py`.

The OTA has an NMOS input pair of 96/1 um at 35 uA a side, where gm/ID is 15 to 19, and PMOS
current sources of five pbias units (50 uA) that carry the tail half and a 15 uA fold branch.
The PMOS cascodes and the NMOS cascodes are 108/0.5 um, and a wide-swing NMOS mirror of
280/2.8 um forms the single-ended output. Its load in phase 2 is C_O in series with the array on
T, so no compensation capacitor is added. In phase 1 the OTA holds its output with C_O alone as
feedback and a light load, so the mirror is made long and wide so that its pole-zero pair lies
well below that loop's crossover.

The output must reach 18/16 V_step below VCM and 17/16 V_step above it (V_step = 0.853 V), the
integrator's excursion when both trims act in the same cycle. The swing is judged between the
two output levels where the DC gain falls to half of its peak, so the devices that the output
moves across, the two output cascodes, are chosen for an output resistance that holds at low
voltage rather than for gain. At 0.16 uA/um and L = 0.5 um both run in weak inversion,
and their output resistance is nearly flat above 0.25 V, where a long cascode keeps rising with
its drain voltage and so halves the gain far from the rail. The mirror runs at W/L = 100 with
about 0.2 V across it, and the PMOS sources keep about 0.3 V. The low fold current raises the
output resistance, which gives back most of the gain that the short cascodes cost.

Every capacitor is a 350 fF cap_cmim unit (15.22 um square) except C_T and C_G, which are one
43.8 fF plate each, because C_R/16 is smaller than any unit. All top plates sit on T. The two
top-plate transmission gates (8 um NMOS, 16 um PMOS) stay below 1 kOhm at VCM at the slow corner.
Each group's phase-1 node is chosen by static switches (VIN through a transmission gate when the
group is selected, VREFN through an NMOS when it is not), and common late phases move the bottom
plate (p1d to that node, p2d to VREFN). Switch widths scale with the units of the group, so
every group settles alike. C_R, C_T and C_G use a PMOS alone to VREFP and an NMOS alone to VREFN.

## 2 Results

The settling bench (`benches/settling.py`) runs two decks on the netlist that signoff supplies,
which in the converter's configuration is the extracted core with its wiring capacitors. The
step deck (`benches/settling.sp`) drives the core's phases from the bench through 200 Ohm with
1 ns edges, on range 8 with the full-scale step of 0.16 V. Its cycle is 2 us with a phase 2 of
1.48 us, so VOUT reaches the level that it settles to, and the settling time is read against that
level. Both steps lie above VCM, the input step up from the reset level and the reference step
back down. VOUT and VCM are loaded by gr_comparator, biased and strobed as in the top level, with
the top level's wire loads. The loop deck holds two more copies of the same core, each with its
comparator, one in phase 2 and one in phase 1, and measures the loop gain of each as section 2.1
describes. The results on the extracted core, from
`signoff sim signoff/guerun.toml settling --corner CORNER` at commit df2244c, are listed in the
following table. The rows of the earlier OTA were taken at commit 0a18302 with the step deck of
that time, which loaded VOUT with 60 fF and read a phase 2 of 480 ns.

| corner | settling to 0.1 %, up and down (ns) | phase-2 loop gain at 1 kHz (dB) | phase-2 unity-gain frequency (MHz) | phase-2 margin (deg) | phase-1 unity-gain frequency (MHz) | phase-1 margin (deg) |
|---|---|---|---|---|---|---|
| typical | 239.9, 267.9 | 62.9 | 6.38 | 85.7 | 69.8 | 60.4 |
| slow | 268.9, 282.8 | 61.9 | 6.58 | 89.7 | 75.0 | 60.1 |
| fast | 212.4, 246.3 | 63.4 | 6.29 | 83.0 | 64.9 | 60.9 |
| typical, earlier OTA | 198.8 | 65.6 | 7.23 | 93.4 | 108.2 | 50.9 |
| slow, earlier OTA | 220.9 | 65.5 | 7.51 | 97.2 | 118.3 | 51.0 |
| fast, earlier OTA | 181.4 | 65.7 | 7.14 | 90.7 | 99.5 | 51.3 |

The specification's limits are 400 ns on the narrowest range at the slow corner and a phase
margin of at least 60 degrees in phase 2. The project's own row holds the phase-1 margin to 45
degrees. The phase-2 loop gain corresponds to an OTA gain near 79 dB with a feedback factor near
0.145. The larger input pair and output cascodes of section 4 load VG and VOUT, which lowers both
unity-gain frequencies, and the slower mirror that came with them raised the phase-1 margin.

Settling is slower mainly because of the 15 uA fold branch. The step on T at the start of phase 2
can steer the whole tail to one side, where the PMOS source is now 20 uA short of the tail
instead of 10 uA, so that fold branch stays off for longer. With six pbias units in the sources
(a 25 uA branch) and every other size kept, the schematic settled in 210 ns at slow against 323 ns
(`signoff sim signoff/guerun.toml settling --corner slow --schematic` on copies of the netlist
with the earlier settling deck), but its gain fell by 4 dB and its swing narrowed. The OTA draws 104.4 uA from VDDA at typical through its
two PMOS sources, against 125.5 uA before (DC operating point of the OTA with gr_bias, outside
the project), so the converter's supply falls by about 21 uA from the OTA and 1.2 uA from
gr_bias.

The gain bench (`benches/gain.sp`, typed out by `benches/gain_deck.py`) gives every range two
reset cycles, one at half its span and one at zero input, and takes the gain from the step
difference. Its results over the 30 mismatch samples at typical on the extracted core
(`signoff sim signoff/guerun.toml gain --corner typical --samples 30`) are listed in the
following table, at commit 626d529 before and on the present netlists after.

| figure | mean before | sigma before | worst of mean ± 3 sigma before | mean after | sigma after | worst of mean ± 3 sigma after |
|---|---|---|---|---|---|---|
| range 1 (%) | -0.001 | 0.041 | -0.124 | -0.011 | 0.038 | -0.124 |
| range 2 (%) | -0.008 | 0.028 | -0.092 | -0.015 | 0.027 | -0.095 |
| range 3 (%) | +0.008 | 0.032 | +0.104 | -0.019 | 0.034 | -0.121 |
| range 4 (%) | +0.006 | 0.032 | +0.101 | -0.019 | 0.039 | -0.135 |
| range 5 (%) | +0.003 | 0.036 | +0.111 | -0.020 | 0.044 | -0.150 |
| range 6 (%) | +0.011 | 0.035 | +0.116 | -0.020 | 0.043 | -0.151 |
| range 7 (%) | +0.016 | 0.031 | +0.110 | -0.009 | 0.044 | -0.143 |
| range 8 (%) | +0.010 | 0.032 | +0.106 | -0.017 | 0.045 | -0.153 |
| offset before trim (mV) | -1.63 | 3.10 | -10.94 | -0.77 | 1.61 | -5.61 |

Every range stays within 0.153 % against the specification's 0.2 %. The means moved by about
-0.02 % and the sigma of ranges 4 to 8 grew from near 0.033 % to near 0.044 %. The nominal errors
at typical lie between -0.025 % and -0.005 % on the extracted core but within +0.007 % on the
schematic (`--samples 0`, and `--schematic` for the second), so the shift comes with the drawn
core's wiring around the larger OTA. Its terms and those of the wider sigma are not yet separated.
The nominal gain errors at slow and fast
(`signoff sim signoff/guerun.toml gain --corner slow,fast --samples 0`) lie between -0.025 %
and -0.003 % on every range, against -0.013 % to +0.020 % before.

### 2.1 Loop gain

The loop deck copies the gr_integrator subcircuit from the netlist and moves the gates of the
OTA's inverting input, the only gates on VG, to a node of their own, INM. Every other element
stays as extracted, so VG keeps all of its wiring capacitance and VOUT, T and the OTA's inner
nodes keep theirs. A 0 V source joins INM to VG, so the loop stays closed, and an inductor of
1e9 H from VOUT to VG closes it at DC alone, which puts VOUT at VCM. VG has no other DC path in
either phase. Static levels on the phase pins hold one copy in phase 2, with T on VG through
the top-plate switch and every bottom plate on its reference, and the other in phase 1, with T
on VCM and C_O alone as the feedback. The reset and test-bus switches are open in both. Each
copy has its own bias cell, references and input source.

Two AC sweeps give the loop gain, one with 1 V in series at the break and one with 1 A into VG.
With T_v the ratio of the voltages on the two sides of the source and T_i the ratio of the
currents into them, Middlebrook's double injection gives T = (T_v T_i - 1)/(T_v + T_i + 2), in
which the gate capacitance of the input pair stays on VG. Driving the gates alone through 1 F,
with VG left open, reads nearly the same margins but puts the phase-1 crossover at 121.7 MHz
instead of 108.2 MHz at typical, because the gates' capacitance then leaves VG. That figure and
those of the hand runs below come from the loop deck at typical, run by hand from its
`signoff sim` folder with the one change named.

The earlier settling deck took both loop gains from copies of the schematic OTA and top-plate
switch, with T lumped in one plate to ground and estimated wire loads of 40 fF on VG, 60 fF on
VOUT and 200 fF on T. Those copies, the schematic core in the present bench and the extracted
core are compared at typical in the following table. The last row has every wiring capacitor
taken out of the extracted core.

| loop at typical | phase-2 margin (deg) | phase-2 unity-gain frequency (MHz) | phase-1 margin (deg) | phase-1 unity-gain frequency (MHz) |
|---|---|---|---|---|
| copies of the schematic OTA and switch (deck of commit 626d529) | 91.4 | 7.28 | 53.1 | 174.7 |
| schematic core (`--schematic`, commit 0a18302) | 94.2 | 7.67 | 54.8 | 202.5 |
| extracted core (commit 0a18302) | 93.4 | 7.23 | 50.9 | 108.2 |
| extracted core without wiring capacitors (hand run) | 94.9 | 7.75 | 58.4 | 245.4 |

In phase 2 the schematic core reads 2.8 degrees more than the earlier copy. The copy tied T
straight to ground, while in the core each group's bottom plate reaches VREFN through its own
p2d switch and the reference's 50 Ohm, and that resistance in series with T adds a zero to the
feedback factor. The copy also carried the estimated wire loads. The extracted wiring then takes
1.5 degrees off, 1.2 degrees of it on the OTA's inner nodes, and the phase-2 margin stays above
90 degrees at every corner.

In phase 1 the feedback factor is near 1, so the crossover follows the OTA's load and the margin
its inner poles. The extraction puts 140 fF on VG (35 fF of it to T), 95 fF on VOUT, 49 fF and
52 fF on the two fold nodes and 87 fF on the mirror node. With the wiring of one group of nets
taken out at a time (hand runs), the phase-1 margin reads 55.8 degrees
without the OTA's inner wiring, 52.3 degrees without that of VG, 51.7 degrees without that of
VOUT and 51.3 degrees without that of T, against 50.9 degrees with all of it. The earlier copy's
estimates loaded VG and VOUT but left the OTA's inner nodes bare, so it read 53.1 degrees at a
crossover 60 % higher than the extracted core's.

## 3 Range gain

Because every C_I unit, C_R and both trims stay on T, the feedback factor is the same on all
ranges and the OTA gain cancels in the relative gains. The first netlist still showed a
systematic gain error that grew with the number of selected units, -0.031 % on range 7 and
-0.058 % on range 8 on the nominal deck at typical. Its terms were separated on copies of that
deck, each with one element made ideal or one timing changed, as listed in the following table.

| change to the nominal deck at typical | range 7 (%) | range 8 (%) |
|---|---|---|
| none | -0.031 | -0.058 |
| phase 2 longer by 500 ns | -0.029 | -0.057 |
| ideal capacitors in place of cap_cmim | -0.028 | -0.057 |
| phase 1 longer by 500 ns | -0.007 | -0.016 |
| VCM from an ideal source | -0.013 | -0.017 |
| OTA replaced by an ideal transconductor | -0.020 | -0.040 |
| ideal VCM and ideal OTA | -0.000 | -0.000 |
| input source of 1 Ohm in place of 1 kOhm | +0.003 | +0.004 |
| start level read at 499 ns, before the reset opens | -0.022 | -0.044 |
| ideal VCM, start level read at 499 ns | -0.000 | -0.000 |

Phase-2 settling and the capacitor voltage coefficient therefore play no part. The larger term
was the phase-1 charge kick into VCM, which had not settled when T was isolated. At 499 ns T was
still 24 uV above its rest level on range 0 and 43 uV on range 8, and that residue reaches the
output multiplied by about 6.8, one plus the ratio of the capacitance on T and VG to C_O. It
depended on the range because the selected units hang on the 1 kOhm input source, which
stretched the VCM recovery from about 61 ns to 68 ns on range 8. With the present VCM buffer in
gr_bias the residue at 499 ns is near -20 uV on every range, so the term cancels in the relative
gains, and the start level read at 499 ns gives at most 0.003 % on any range.

The smaller term came from the OTA in phase 1. After the reset opens, C_O alone is the feedback,
and that loop, broken at the OTA gate as in the settling bench, had 14 degrees of phase margin at
193 MHz with estimated wire loads and 7 degrees at 293 MHz without them. The output rang from the
opening of the reset until phase 2 began, and the bench's start level at 510 ns fell inside the
ringing. The PMOS cascodes were shortened from 40/1 um to 30/0.75 um and the mirror was
lengthened from 25/2 um to 50/4 um, both at the same W/L. The phase-1 margin is now 46 degrees
without wire loads (50 degrees with them), and the OTA gain rose from 82.3 dB to 83.1 dB. The
nominal gain errors of the present netlist at typical, from
`signoff sim signoff/guerun.toml gain --corner typical --samples 0`, are listed in the following
table before and after this change.

| range | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| before (%) | -0.035 | -0.041 | -0.044 | -0.041 | -0.036 | -0.009 | +0.002 | -0.001 |
| after (%) | -0.000 | +0.000 | -0.000 | +0.000 | +0.000 | +0.000 | -0.000 | -0.006 |

The 200-sample sweep is made by `make gain-sweep`, which runs
`signoff sim signoff/guerun.toml gain --corner typical --samples 200 --seed 11` and reads every
sample's figures with `benches/gain_sweep.py`. It was run with seed 11 on the first netlist (with
estimated wire loads, the first VCM buffer and the first OTA sizes) and on the present netlist.
Its results on the schematic are listed in the following table.

| figure | mean before | sigma before | mean after | sigma after | worst of mean ± 3 sigma after |
|---|---|---|---|---|---|
| range 1 (%) | +0.004 | 0.048 | +0.005 | 0.046 | 0.144 |
| range 2 (%) | +0.002 | 0.034 | +0.002 | 0.032 | 0.099 |
| range 3 (%) | -0.001 | 0.039 | +0.001 | 0.036 | 0.110 |
| range 4 (%) | +0.001 | 0.042 | +0.002 | 0.039 | 0.118 |
| range 5 (%) | -0.001 | 0.045 | +0.001 | 0.041 | 0.123 |
| range 6 (%) | -0.010 | 0.046 | +0.002 | 0.041 | 0.124 |
| range 7 (%) | -0.030 | 0.046 | +0.002 | 0.041 | 0.126 |
| range 8 (%) | -0.058 | 0.047 | -0.004 | 0.042 | 0.130 |
| offset before trim (mV) | +0.01 | 3.34 | -0.43 | 3.27 | 10.23 |

The means no longer grow with the number of units, and every mean lies within 0.006 %. The
offset before trim, a stretch row, reaches 10.0 mV before and 10.2 mV after as a 3-sigma bound
over 200 samples, so that row is not met on the sweep.

## 4 Output swing

The integrator output moves from VCM - (18/16)·V_step to VCM + (17/16)·V_step, with
V_step = 0.853 V, when both trims act in the same cycle. The OTA swing testbench
(`benches/ota_swing.sp`) drives gr_integrator_ota from gr_bias, holds its output level with a DC
servo and reads the DC gain at each level in 20 mV steps. It prints the two levels where the gain
has fallen to half of its peak, and the margins by which they lie beyond the excursion
(margin_low_mv below VCM, margin_high_mv above it). The project rows ota_swing_low and
ota_swing_high hold both margins to at least 25 mV at every corner, and the rows with _fast_3v0
hold them at fast process with VDDA at 3.0 V. The figures before and after the redesign, on the
schematic OTA and gr_bias, are listed in the following table. The runs are
`signoff sim signoff/guerun.toml ota_swing --corner typical,slow,fast`, which also gives fast at
3.0 V through its rows, and `signoff sim signoff/guerun.toml ota_swing --corner slow --at vdd=3.6`,
at commit 626d529 before and on the present netlists after.

| condition | low before (V) | high before (V) | VCM before (V) | low after (V) | high after (V) | VCM after (V) | margin low after (mV) | margin high after (mV) |
|---|---|---|---|---|---|---|---|---|
| typical | 0.570 | 2.384 | 1.465 | 0.329 | 2.505 | 1.485 | 196.3 | 112.9 |
| slow | 0.522 | 2.248 | 1.375 | 0.282 | 2.464 | 1.422 | 180.3 | 135.6 |
| fast | 0.624 | 2.476 | 1.553 | 0.385 | 2.514 | 1.554 | 209.3 | 53.1 |
| fast, VDDA 3.0 V | 0.601 | 2.108 | 1.352 | 0.366 | 2.358 | 1.389 | 63.4 | 62.8 |
| slow, VDDA 3.6 V | 0.554 | 2.473 | 1.571 | 0.304 | 2.545 | 1.579 | 315.5 | 60.1 |

Before the redesign the margins were -64.6 mV and +12.7 mV at typical and -208.6 mV and
-150.3 mV at fast with VDDA at 3.0 V. The peak gain is now 80.4 dB at typical, 79.3 dB at slow
and 80.9 dB at fast, against 83.1 dB, 82.9 dB and 83.2 dB before. The half-gain swing is between
1.992 V and 2.242 V wide in every condition, against the 1.866 V of the excursion. The least
room is left above VCM at fast process with VDDA at 3.6 V and on both sides at fast with VDDA at
3.0 V, which the VCM divider in gr_bias balances.

## 5 Offset before trim

The gain bench takes the offset before trim from the zero-input step on range 8, referred to its
input. Over the 30 mismatch samples at typical
(`signoff sim signoff/guerun.toml gain --corner typical --samples 30`, extracted core) it is
split into its mean and sigma in the following table. The OTA's share was split further on a
DC copy of gr_integrator_ota and gr_bias in unity feedback, outside the project, over 60
mismatch samples of the kit's mismatch library. Each group's mismatch was removed with
mm_ok = 0 on its devices, or kept alone with mm_ok = 0 on every other device.

| figure | mean before (mV) | sigma before (mV) | mean after (mV) | sigma after (mV) |
|---|---|---|---|---|
| gain bench, offset before trim, 30 samples | -1.63 | 3.10 | -0.77 | 1.61 |
| gain bench, mean - 3 sigma and mean + 3 sigma | -10.94, +7.69 | | -5.61, +4.06 | |
| gain bench without mismatch (`--samples 0`) | -0.98 | | -0.94 | |
| OTA copy, every device | +0.09 | 3.47 | -0.07 | 1.29 |
| OTA copy, input pair alone | +0.13 | 3.02 | -0.05 | 1.08 |
| OTA copy, PMOS sources alone | -0.08 | 0.36 | -0.13 | 0.29 |
| OTA copy, mirror alone | -0.03 | 0.22 | -0.08 | 0.21 |
| OTA copy, all but the input pair | -0.11 | 0.49 | -0.01 | 0.34 |
| OTA copy, all but the cascodes | +0.07 | 3.52 | -0.09 | 1.27 |

The input pair made nearly all of the offset before the redesign. Its threshold mismatch of
7 mV·um over the root of the gate area gives 2.0 mV for the 48/0.5 um pair, and the rest came
from the kit's 3 nm spread of gate length, which moves the threshold of a 0.5 um device through
its roll-off and does not shrink with the area. The 96/1 um pair halves the area term, to 1.0 mV,
and leaves the length spread a small share. The PMOS sources and the mirror add little, because
their gm is below the pair's and their gate areas are 200 um2 and 784 um2. The cascodes are
degenerated by the devices below them and add nothing. Each sigma of the OTA copy is known to
about a tenth from its 60 samples, and the gain bench reads the OTA's offset about 1.1 times,
the ratio of the capacitance on T to C_I on range 8.

The gain bench's offset without mismatch, near -0.95 mV before and after, does not appear in the
OTA copy. It is the charge that XST1, XST2 and the reset switch leave on T and VG in a cycle at
zero input, which is the same on every sample and did not change with the OTA. With a mean of
-0.77 mV and 3 sigma of 4.84 mV, the offset before trim now stays within 5.61 mV, against the
stretch limit of 10 mV.

## 6 Limitations

The core is drawn and extracted, as its layout note describes. The settling and loop-gain
figures of section 2 are from the extracted core, unless a row names the schematic, and the
other figures in this note are from the schematic. The phase-1 margins and OTA gains in section
3 come from a loop-gain deck of that configuration outside the project, on the schematic of that
time. The phase-1 margin was reached by device sizes alone, and on the extracted core it reads
60.1 to 60.9 degrees at the three corners (section 2), 15 degrees above the project's row.
A larger margin would need an output load capacitor, which also slows phase 2 (on the schematic,
0.5 pF gave 52 degrees against 46 and cut the phase-2 unity-gain frequency by a fifth).

The output swing and the split of the offset are judged on the schematic OTA with gr_bias,
without the drawn OTA's wiring. The figures of section 3 were taken with the OTA before the
redesign of section 4.
