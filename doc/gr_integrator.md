# gr_integrator

## 1 Design

gr_integrator is the switched-capacitor core of guerun. It contains the folded-cascode OTA, the
32-unit C_I array in six groups, C_R, C_O, the trim capacitors C_T and C_G, every switch, the
C_O reset switch and the ATB switch. The netlist is `analog/gr_integrator.spice`, with the
reason for each size beside the device. Its input-group block is typed out by
`analog/gr_integrator_array.py`.

The OTA has an NMOS input pair of 48/0.5 um at 35 uA a side, where the gm/ID tables give about
14, and PMOS current sources of six pbias units (60 uA) that carry the tail half and a 25 uA fold
branch. The PMOS cascodes (30/0.75 um) and a wide-swing NMOS mirror (50/4 um) form the
single-ended output. Its load in phase 2 is C_O in series with the array on T, so no
compensation capacitor is added. In phase 1 the OTA holds its output with C_O alone as feedback
and a light load, so the cascodes are kept short to lift the fold-node pole, and the mirror is
made long so that its pole-zero pair lies well below that loop's crossover.

Every capacitor is a 350 fF cap_cmim unit (15.22 um square) except C_T and C_G, which are one
43.8 fF plate each, because C_R/16 is smaller than any unit. All top plates sit on T. The two
top-plate transmission gates (8 um NMOS, 16 um PMOS) stay below 1 kOhm at VCM at the slow corner.
Each group's phase-1 node is chosen by static switches (VIN through a transmission gate when the
group is selected, VREFN through an NMOS when it is not), and common late phases move the bottom
plate (p1d to that node, p2d to VREFN). Switch widths scale with the units of the group, so
every group settles alike. C_R, C_T and C_G use a PMOS alone to VREFP and an NMOS alone to VREFN.

## 2 Results

The settling bench (`benches/settling.sp`) drives the core's phases from the bench through
200 Ohm with 1 ns edges, on range 8 with the full-scale step of 0.16 V, and breaks the phase-2
loop at the OTA gate for the loop gain. The results on the schematic without estimated wire
loads, from `signoff sim signoff/guerun.toml settling --corner CORNER`, are listed in the
following table.

| corner | settling to 0.1 % (ns) | loop gain at 1 kHz (dB) | unity-gain frequency (MHz) | phase margin (deg) |
|---|---|---|---|---|
| typical | 187.1 | 66.6 | 7.30 | 91.9 |
| slow | 211.4 | 66.3 | 7.58 | 96.3 |
| fast | 169.8 | 66.9 | 7.24 | 89.3 |

The specification's limits are 400 ns on the narrowest range at the slow corner and a phase
margin of at least 60 degrees. The loop gain corresponds to an OTA gain near 83 dB with a
feedback factor of 0.15, which puts the OTA's gain-bandwidth product near 49 MHz into the
phase-2 load.

The gain bench (`benches/gain.sp`, typed out by `benches/gain_deck.py`) gives every range two
reset cycles, one at half its span and one at zero input, and takes the gain from the step
difference. With the 30 mismatch samples of CI at typical
(`signoff sim signoff/guerun.toml gain --corner typical`) the mean plus or minus 3 sigma of the
gain relative to range 0 stays within 0.145 % on every range, with range 1 the worst and range 8
at 0.129 %, against the specification's 0.2 %. The offset before trim is 9.7 mV (3 sigma,
input-referred on range 8) against the stretch limit of 10 mV.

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

## 4 Limitations

The core is drawn and extracted, as its layout note describes, but every figure in this note is from the schematic. No project bench measures the
phase-1 loop, so its margins and the OTA gains in section 3 come from a loop-gain deck of that
configuration outside the project. The phase-1 margin of 46 degrees was reached by device sizes
alone, and it reads 46 degrees at the fast corner as well. That deck found no operating point
at the slow corner, so the phase-1 margin there is not known. A larger margin would need an
output load capacitor, which also slows phase 2 (0.5 pF gave 52 degrees and cut the phase-2
unity-gain frequency by a fifth).
