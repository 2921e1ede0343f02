# guerun design failures

Each entry gives the failure seen in simulation, its cause and the fix. Figures are from the
schematic unless an entry names the extracted core.

## 1 Bias reference left open

The first bias netlist read nbias = 0 V. The IBIAS pin was not connected to the reference
diode. The pin now feeds the diode directly, and nbias is taken from it through a 50 kOhm rhigh
and 350 fF filter.

## 2 PMOS current sources in triode

The first OTA operating point left 0.285 V across the PMOS current sources (fold nodes at
3.015 V), because the PMOS cascode gate sat too high. The pcasc diode was narrowed from 4 um to
2.5 um, which leaves 0.39 V, and the ncasc diode from 2 um to 1.5 um. A0 rose from 78 dB to 82 dB.

## 3 No operating point with every switch open

The settling and gain benches failed their operating point when the run started between phases,
because T, VG and the bottom plates then have no DC path. The benches now start inside phase 1
with C_O reset.

## 4 Loop broken at the wrong node

The first loop-gain deck broke the phase-2 loop at the OTA output and drove C_O from an ideal
source. The OTA then saw no load and the deck reported 355 MHz and 30 degrees. The break was
moved to the OTA's gate, so the output carries C_O and the array. It now gives 7.3 MHz and 97
degrees at typical.

## 5 Phase generator too slow to simulate

The first phase generator had 520 devices and per-group phase outputs. A 20 us gain run took
7 minutes, which puts one conversion near an hour. The core was changed to static group switches
in series with common late-phase switches, so the generator lost its 24 per-group outputs, and the
gain bench now drives the core's phases directly. The gain run takes 25 s.

## 6 Conversion slower than its budget

One transistor-level conversion took about 48 minutes at first, with 1,900 time points a
microsecond. Most time points fall in the 50 ns after each clock edge, and ngspice had tightened
trtol from 7 to 1 because XSPICE devices are present. The conversion deck restores it with
`xtrtol=7`, which cuts the time points by 40 %. The run now starts from rest with the supplies
ramped in 200 ns, because the operating point of the bistable level shifters failed whenever a
solver option changed. Trapezoidal integration was tried and stopped on "timestep too small" at
2 us and at 21 us, so Gear integration stays. The conversion is still about five times its
5-minute budget, and the remedy left is fewer edge events and fewer devices.

## 7 Time reversal and a stop at the fast corner

At the fast corner the conversion stopped at 73 us with "timestep too small" at node clk, after
ngspice had reported a time reversal in the Icarus shim at the first clock edge. The bridges and
the co-simulation had 10 ps delays, so a rejected analog time step could fall behind the time
that Icarus had already reached. All of them now take 1 ns, which removed the time reversal but
not the stop. A rerun to 80 us passed once the bench clock had 1 ns edges and 50 fF of pin load
in place of 0.2 ns edges, and 50 fF alone did not help, so the conversion bench now drives clk
that way.

## 8 Comparator remembered its last decision

The first comparator drove a NAND set-reset latch straight from the latch outputs. The load of
an SR input depends on the state it holds, so every 1 mV decision repeated the one before. Both
latch outputs are now buffered by equal inverters and held in a NOR set-reset latch.

## 9 Measures lost on a second pass

In batch mode ngspice ran the analysis a second time after the control block, and the second
pass printed every computed measure as failed. Every deck that computes measures ends its
control block with `quit`.

## 10 Phase generator drew static current

A level shifter NMOS with its gate on VDDD, in parallel with another pull-down, fed current from
its input whenever the other branch held the node low (55 uA from atb_en). A series device now
blocks that branch while the parallel one conducts. The held controls' floating low nodes were
also lifted by coupling from the phase edges, so their gates drew crowbar current, and two small
keepers per pair hold them. The supply fell from 52 uA to 12 to 17 uA.

## 11 Strobe ahead of the late phase

In the first phase generator the strobe rose with the phase-2 late outputs, 0.05 ns early. A
long-channel stage in the p2d feedback to the phase-1 request now delays it by 0.3 to 0.9 ns.
That margin is thin and is watched in the clockgen bench (strobe_after_late_ns).

## 12 Conversion still slower than its budget

A 20-cycle conversion at typical (22 us with the supply ramp) took 88,877 Newton iterations at
19,280 accepted and 6,762 rejected time points, and device loading took 83 % of the analysis
time. The time points gather in the 50 ns after each clock edge, where about 19 transitions of
the phase generator followed one another, and every one of its 193 transistors is evaluated at
every iteration. The phase generator was rebuilt with one driver cell for each phase, in which
the late pair is driven from the early pair by weak stages. That left 11 transitions in series
after an edge and 169 transistors besides the two delay capacitors. With the extracted core,
its fingers merged (section 21), the same run takes 66,313 iterations at 14,861 accepted and
4,741 rejected points, and 71 % of the first cut's time on this machine. Removing the held
latches (section 27) cut the device loading of an iteration by 8 %, and looser tolerances
stopped runs (sections 13, 14, 25 and 26), so a whole conversion is still over its 8-minute
budget, as the run-time table of the README gives.

## 13 Looser tolerances stopped on "timestep too small"

A 50 ns step cap stopped every full conversion that used it (five, with reltol 1e-4 or 3e-4)
near a clock edge, with a step of 6.25e-20 s, at node vrefp or with no cause recorded. ngspice
sets the least step to 1e-11 of the cap, and with 50 ns that floor lies above the steps that
the co-simulation's breakpoints force. With the 5 ns cap of tstep, reltol 5e-4 and above
stopped within the first 8 cycles, and trtol 50 stopped at 0.34 us. reltol stays 1e-4 and the
cap stays at 5 ns. With trtol 25, conversions also stopped at 10.5 us (slow) and 28.5 us
(typical), with no cause recorded, while the phase generator's delay capacitors were cap_cmim
plates. With MOS capacitors in their place, as in the first phase generator, the slow run passed
the same point, but other runs stopped later (section 14).

## 14 Phase generator stopped a conversion at the phase-2 request

With trtol 25, conversions stopped on "timestep too small" with no cause recorded about 20 ns
after a clock edge, at slow, typical and fast, between 9.5 us and 182 us. Each time a request
node had ramped down in steps of 2 to 3 ns, and the stop came as the driver stage on that node
began to switch. A step of that size spans the whole edge of the stage, its Newton iteration
fails, and the steps that follow are cut below any that the truncation error allows. A longer
first stage (l = 1 um) moved the stop, but did not remove it. With trtol 12 whole conversions
passed at the three corners and the 20-cycle result differed from trtol 7's by 0.1 mV, but one
short run with a mismatch draw stopped in the supply ramp at 44 ns, which trtol 7 passed. trtol
7 is therefore kept.

## 15 VCM off the centre of the OTA's swing

The first divider, with its replica inside the chain, set VCM to about 0.72·(VDDA − Vgs), so
VCM fell with cold, slow process and rose too fast with VDDA (1.369 V at slow, 1.874 V at fast).
The tap now takes a weight of 0.30 from VDDA and 0.51 from a diode level, and the replica is fed
and drained by mirrored currents, so VCM sits within 12 mV of the OTA's half-gain centre at the
three corners.

## 16 Settling bench found its operating point only by the transient fallback

The test bus atb had only a capacitor to ground, and `option noopiter` skipped the direct
Newton step, so gmin stepping failed and ngspice fell back to a transient. At slow with VDDA at
3.6 V the loop-gain copy's 1 GOhm DC path still failed and left that copy railed. atb now has
10 MOhm, noopiter is gone, and the DC path is 100 MOhm, whose corner near 760 Hz lies far below
the 7 MHz crossover.

## 17 False hysteresis in the bias sweep

A DC sweep of the bias cell's ramped supply showed hysteresis at slow, because the operating
point had taken the ramp's final value. The sweep now runs on a separate copy with a DC supply.

## 18 Gain error that grew with the number of units

On the nominal deck at typical, range 8 read -0.058 % and range 7 -0.031 %. Two terms were found
by making one element ideal at a time. The phase-1 kick into VCM had not settled when T was
isolated, and its residue reached the output multiplied by about 6.8. The OTA in phase 1, with
C_O alone as feedback, had 7 to 14 degrees of phase margin and rang into the start level. The
rebuilt VCM buffer leaves the same residue on every range, so it cancels in the relative gains,
and the OTA's PMOS cascodes were shortened to 30/0.75 um and its mirror lengthened to 50/4 um,
which gives 46 degrees in phase 1. No range's nominal gain error now exceeds 0.006 %.

## 19 Drawn core refused by DRC and LVS

The first layout had 21 V4.c1 errors, because each bottom-plate lane's last Via4 overhung the end
of its Metal4 lane by 0.2 um; the lanes were extended by 0.4 um. LVS refused the schematic's
estimated wire-load capacitors, which are ideal elements, so they were removed from the
integrator and its generator, and the extracted wiring now stands in for them. T's exits first
ran 1.25 um from the bref, bin0 and bin1 lanes, so one bin1 unit coupled 4.8 fF to T against
1.6 fF elsewhere, which would have moved range 0's gain by +0.55 %. The exits were moved into
the gaps beside the middle column.

## 20 Settling bench could not run on the extracted core

The loop-gain half of the settling bench instantiates the OTA and switch subcircuits, which the
flat extracted core does not define, so ngspice stopped on an unknown subcircuit. The bench now
includes the integrator's netlist, and signoff serves those two subcircuits from the schematic.

## 21 Extracted core slower than its schematic

Magic extracts every finger of a drawn transistor as a device of its own, so the extracted core
held 141 MOS devices against the schematic's 61, and a 20-cycle conversion took as long as the
first cut's despite 25 % fewer Newton iterations. `layout/merge_fingers.py` writes the
extracted netlist again with each set of parallel fingers (same gate, bulk, length and pair of
channel nets) as one device of the summed width and junction areas, with ng set to the finger
count, and keeps every wiring capacitor. The converter's benches simulate that netlist. The
settling bench at slow read 222.0 ns on both netlists.

## 22 Range gain error from the drawn core's wiring

On the extracted core the 30 samples of the gain bench read a mean of -0.084 % on range 8 and
-0.076 % on range 7 against the schematic's 0.006 %, again growing with the number of units.
The extracted netlist gave each unit's bottom-plate net 1.78 to 1.86 fF to T for G0 to G2 but
1.61 fF for G4 and 1.56 fF for G5, and 0.18 to 0.26 fF to VG for G0 and G1 against 0.02 fF for
G5, because the lanes of the small groups ran next to a T strap across the middle of the array
and the VG stub at its centre. Both couplings add to the charge of a group, so the small groups
that form range 0 weighed about 0.1 % more a unit than range 8. With seed 1 the bounds of ranges
5 to 8 reached -0.236 %, outside the 0.2 % limit. T is now joined by a ring over the dummy units
and drops at the right edge, VG leaves over the top dummy row, every row gap holds a Metal4
shield on VSS, and the C_T and C_G slots are framed to look like a unit. Every group then couples
1.449 to 1.473 fF a unit to T and at most 0.021 fF to VG, and the same bench reads means of
-0.020 % to +0.006 % with the widest bound at -0.126 % (layout note, section 4).

## 23 Integrator below the OTA's half-gain level after trim

With seed 2 the trimmed bench's check conversion at 2.5 LSB on range 0 took the integrator to
0.451 V at slow, 0.520 V at typical and 0.598 V at fast, each below the level where the OTA's
gain has fallen to half (0.522 V, 0.570 V and 0.624 V). The offset trim adds its steps of
V_step/16 to an excursion that already spans about one V_step below VCM, and the OTA's
half-gain swing is only 1.73 V wide at slow. The trimmed code error still reads +0.04 LSB
there. The fix needs a wider output swing of the OTA, such as lower overdrive in its output
cascodes, and it is open.

## 24 Gain trim track beside VG

While the lanes were reworked, the C_G track in the switch channels ran 40 um beside the VG
track with no track between them and coupled 0.97 fF to VG, where the earlier layout read
0.057 fF. A VSS or VDDA track across the whole channel now follows the T and VG tracks as a
shield, and the coupling reads 0.002 fF (extracted core).

## 25 Looser tolerances still stopped whole conversions

A 20-cycle conversion at typical takes 66,792 Newton iterations with reltol 1e-4 and the 5 ns
cap of tstep, on the phase generator without held latches (section 27). reltol 1e-3 halves
that, but every run stopped on "timestep too small" 15 to 25 ns after a clk edge,
where p1e or p2e leaves its delay ramp after the ramp had been crossed in steps of 2 to 5 ns.
The stop stayed with the controller replaced by sources, with 10 pF on VREFP, with rshunt,
gmin, abstol, vntol, chgtol or itl4 changed, without the held latches and with the q2 stack
reordered, and a 2 ns cap removed it for 20 cycles. A source of no signal whose corners every
4 ns from 8 to 44 ns after each clk edge forced breakpoints ahead of those edges removed these
stops, and with a 20 ns cap the 20-cycle run took 30,852 iterations and moved the integrator by
3.9 mV (0.005 LSB). Whole conversions then stopped at clk edges instead: at 63 us on a clk rise
that shared a corner of the hint source, at 240 us 4 ns after a clk rise at fast in a whole CI
run, and, with the 5 ns cap, at 118 us 4 ns after a clk rise in a trimmed conversion at fast,
where the comparator decides. The whole conversions that ran through read 0.03 to 0.05 LSB
from the same conversions with reltol 1e-4. The conversion deck is therefore back on reltol
1e-4 and the 5 ns cap, and the run-time budget is not met.

## 26 KLU, trtol 12 and a 20 ns step cap stopped conversions at clk edges

With the hint source and a 20 ns cap, KLU cut the time of a 20-cycle run by 10 % and trtol 12
cut its iterations by 8 %, but whole conversions stopped on "timestep too small" exactly on a
clk rise or within 3 ns of a clk edge: at 88 us (fast) and 2.002 us (a mismatch draw) with KLU,
and at 112 us (typical) with trtol 12, with KLU or Sparse. With Sparse the fast deck ran its
whole conversion and the mismatch deck passed the point of its stop. Five conversions with a
50 ns cap and reltol 1e-4 had stopped near a clock edge in the same way (section 13).

## 27 Held latches in the phase generator

ref_en, os_en and cr_en changed on the clk rise, before p2d had fallen, so the phase generator
held them in three clocked shifters written while p1e was high, 32 transistors with keepers.
The logic now gates ref_en and the trim enables with the decision and launches the three plate
controls (ref_on, trim_sel and gain_sel, the trim signs applied) on the clk fall, a whole
non-overlap gap ahead of p2d. Three plain shifters take their place, and the sign transmission
gates go, which leaves 143 transistors. The clockgen testbench reads logic_errors = 0 and the
same non-overlap within 0.2 ns at six conditions (gr_clockgen note, section 3).

## 28 No tolerance with margin cuts the conversion by half

The 20-cycle run of the present netlist, with the extracted core, was profiled again, and its tolerances were mapped on
the same run at typical. It takes 66,792 Newton iterations at 15,214 accepted and 4,654 rejected
points (87.5 s, of which device loading 68.0 s, factoring 11.9 s and solving 3.7 s, with one
conversion running beside it). A cycle holds about 700 accepted points: 177 in the quiet parts,
where the 5 ns cap of tstep sets the step, 160 in the 12 ns after the clk rise, 165 in the 12 ns
after the fall, and 75 around each delayed phase edge, 20 to 30 ns after a clk edge. Of the 2,128
equations, 1,743 are the seven inner nodes (gate, source, drain, three bulk and one noise node)
that the kit's PSP model gives each of the 249 transistors.

The settings that were tried are listed in the following table, each on the 20-cycle run, with
the change of the integrator output at 21.95 us against the deck's own setting (Gear, reltol
1e-4, trtol 7, 5 ns cap: 1.418612 V).

| setting | iterations | output change | result |
|---|---|---|---|
| trtol 14 | 56,070 | +0.38 mV | ran |
| trtol 25 | 48,324 | +1.08 mV | ran |
| trtol 25, 10 ns cap | 44,481 | +1.03 mV | ran |
| trtol 50 | | | stopped at 12.52 us, node vrefp |
| 10 ns cap | 63,022 | +0.01 mV | ran |
| reltol 2e-4 | 55,196 | +0.42 mV | ran |
| reltol 3e-4 | 49,384 | +0.56 mV | ran |
| reltol 3e-4, 4 ns cap | 50,999 | +0.55 mV | ran |
| reltol 5e-4 | | | stopped at 14.52 us, no cause recorded |
| reltol 5e-4, 3 ns cap | 50,308 | +1.37 mV | ran |
| reltol 1e-3, 2 ns cap | 46,882 | +2.69 mV | ran |
| chgtol 1e-13 | | | stopped at 9.52 us, no cause recorded |
| chgtol 1e-15 | 105,261 | -0.49 mV | ran |
| trapezoidal | 52,842 | -0.31 mV | ran |
| trapezoidal, trtol 14 | 46,812 | -0.10 mV | ran |
| trapezoidal, reltol 1.5e-4 | 47,145 | -0.22 mV | ran |
| trapezoidal, reltol 2e-4 | | | stopped at 9.52 us, no cause recorded |
| trapezoidal, reltol 3e-4 | | | stopped at 3.52 us, no cause recorded |
| trapezoidal, reltol 1e-3, chgtol 1e-16 | | | stopped at 4.52 us, node vrefp |
| trapezoidal, reltol 1e-3, chgtol 1e-17 | 51,603 | +0.27 mV | ran |
| trapezoidal, reltol 1e-3, chgtol 3e-17 | | | stopped at 19.52 us, no cause recorded |

Every stop fell 15 to 22 ns after a clk fall, where the phase-2 delay ramp crosses the threshold
of its driver after steps of 2 to 3.3 ns. With itl4 raised from 10 to 50 a stopping run took the
same iterations and stopped at the same point, so the stop is not an iteration limit. With
linear 75 fF capacitors in place of the MOS delay capacitors the trapezoidal run at reltol 3e-4
stopped at 8.52 us in place of 3.52 us. The output changes stay below 3 mV (0.004 LSB), so
accuracy does not bind. The fastest settings that ran cut the iterations by 30 to 33 %, less than
the factor of 2.3 that the 8-minute budget needs, and each lies within a factor of two of a
setting that stops in 20 cycles. Whole conversions stopped before at such margins (sections 13,
25 and 26), so none was taken, and the conversion deck keeps Gear, reltol 1e-4, trtol 7 and the
5 ns cap.

## 29 Control logic's first constraints and reports

The first constraints bounded the static range and trim pins by a maximum delay of 100 ns alone.
OpenSTA then added the 990 ns output delay of trim_sel and gain_sel, taken against the clk fall,
to that bound, which gave −890 ns of setup slack, and check_setup listed 21 inputs and 8 outputs
as unconstrained. The static pins are now timed as host inputs on the clk rise, with one false
path from the two sign pins to the two plate outputs that they select. The flow bench first
parsed the whole openroad log and stopped on a line of the form `corner = slow`, so its figures
now go to a file of their own. Counting fanout violations with `sta::max_fanout_violation_count`
crashed openroad on the final database with one Liberty loaded, so the violators are counted
from `report_check_types -violators` instead.

## 30 Error model against the transistors

The first agreement run at typical read +0.483 LSB against a limit of ±0.5 LSB (model −0.233,
transistors −0.716, code 224 in both). The transistors step about 1.4 mV lower in every cycle
than the model, about 3 fC of charge a cycle, because the model's cycle testbench drives the
core's phases from bench sources and so misses the phase generator's own edges and skews. The
remedy is to drive that testbench through gr_clockgen, or to take the injection term from the
phase generator's waveforms. The trim plates C_T and C_G read 44.6 fF against C_R/16 = 43.9 fF,
because each carries 0.73 fF of lane wiring to T, so trim_os overcorrects by 1.6 % of the offset
(0.14 LSB at −8.5 LSB). A strobed ramp for the comparator's offset took 35 s of the model's
60-second budget, so it was replaced by the DC balance point of the preamplifier, which leaves
out the latch's own offset. `.meas` keeps seven digits, 1 µV on a 1.5 V level, which is too
coarse for the drift figures, so the levels are read as offsets from one VCM reading.

The model's cycle testbench now drives the core through the real gr_clockgen, with its logic
inputs from sources of 0.2 ns edges through 2 kOhm, and a reference cycle carries a charge of
its own (q_reference, about −1.1 fC at every corner). The charge lost in a cycle with no plate
moving became −4.12 fC at typical, −2.06 fC at slow and −6.14 fC at fast, and the agreement
reads −0.124, −0.132 and −0.130 LSB. The model now loses about 0.9 fC a cycle more than the
transistors, which has not been traced.

In the first whole CI run with the phase generator in the cycle testbench, the operating point
of slow sample 8 failed with every stepping method ("timestep too small" at node ibias), so the
model bench gave no value for that sample. The testbench now carries 1 TOhm from every node to
ground (rshunt), with which that sample converged and all ten slow samples ran. The code errors of
typical sample 1 moved by about 0.005 LSB.

The model's cycle testbench stepped VIN from zero to 2.4 V at the clk edge that starts its input
cycle. The input wiring couples 18 fF into VCM and 5 fF into VREFN, and T left VG about 2 ns after
that edge, so the input cycle carried about 0.9 fC that no conversion sees, since VIN is constant
in a conversion. C_O read 0.06 % high and q_reference 1 fC low, and the model's gain fell 0.06 %
below the transistors'. That is the 0.9 fC a cycle, and the difference that grew by 0.0006 LSB per
LSB of input. VIN now steps 100 ns into a quiet phase 2. q_reference became −0.10, −0.05 and
−0.17 fC, and the model reads −0.714, −0.360 and −1.132 LSB at 224 LSB against −0.716, −0.364
and −1.132 LSB on the transistors of CI2. A quiet cycle 0.87 V below VCM and an input cycle at
1.2 V move at most 0.032 fC beyond the model's charges (error model note, section 5).

## 31 Trim yield of the model over 200 samples

`make model-yield YIELD_SAMPLES=200` at typical (seed 21, model of commit 8702c4f) passed 198 of
200 samples, with a worst code error after trim of 0.577 LSB and a worst INL of 0.071 LSB. The
untrimmed offsets of the 198 had a mean of −0.12 LSB and a sigma of 5.06 LSB, from −11.9 to
+12.7 LSB, inside the trim range of ±15.9 LSB. One sample was rejected by the trim procedure
itself, because its check conversion at 252.5 LSB on range 0 read code 255 and overloaded. In the
other, the caps testbench printed no figure for the gain trim plate, so the sample gave no value.
Neither cause has been traced yet, and both samples are counted as failed.

Both lost samples were traced with the model of 8702c4f. In sample 94 the caps testbench printed
its figures, but ngspice buffers its output and not its notes, and the two shared one log file.
Warnings of the comparator's resistor model during gmin stepping moved a buffer boundary into the
line of the gain trim plate, and a note split it, so the figure could not be read. The two
streams now go to separate files, and both are searched for errors. The conversion deck writer now runs ngspice
through the same function, `model.parameters.run_ngspice`, so one check reads both streams of
every deck, and a figure named error_lsb is not taken for an error line. Sample 59 has an offset of
+10.3 mV at the core's OTA, which gives +17.05 LSB, beyond the trim range of ±15.88 LSB. Its
trim_os saturated, and the offset left over drove the check at 252.5 LSB to code 255. The trim
procedure now rejects an offset or gain error beyond its range by name, before its checks. Run
again with the present model, the 200 samples gave 199 passes, a worst code error of 0.556 LSB
and a worst INL of 0.073 LSB, and the one failure is sample 59, out of the trim range. It is a
yield loss of the circuit, whose offset is open (offset_before_trim). Over 1,000 samples of
seed 21 (model of 3a594bd, `make model-yield YIELD_JOBS=8`) 997 passed, with a worst code error
of 0.570 LSB and a worst INL of 0.074 LSB. The three failures, samples 59, 319 and 327, are all
rejected for offsets beyond the trim range (+17.05, −16.05 and +18.90 LSB), against a sigma of
4.93 LSB in the others.

## 32 Looser tolerances stop on a NaN in the transistor model

The conversion deck at typical with reltol 1e-3 and nothing else changed stopped on "timestep too
small" at 6.5225 us, 22.5 ns after a clk fall, where the phase-2 delay ramp q2 reaches the
threshold of its driver. With `set ngdebug` ngspice names the cause: "non-convergence, node
vrefp is nan". The node named is only the first node in the matrix whose source does not fix
it. With VREFP and VREFN fed through 1 mOhm, or from Norton sources, with the references'
switches removed, or with the core cut down to its top-plate switches, the same message named
vrefn, ibias or run in turn, and every one of these decks stopped within 8 us. So the whole
solution becomes NaN, and every retry at a smaller step starts from that solution. The last
time point took 1,313 iterations with itl4 at its default and at 100 alike, which is about 13
retries of 100 iterations down to a step of 6e-21 s.

The first invalid operation was found by running ngspice under gdb with the floating-point
trap for invalid operations enabled. It falls inside the evaluation of the kit's PSP model. In
the clockgen testbench at reltol 5e-3 the first one is a logarithm of a negative number in the
flicker-noise term, which does not reach the solution, and with that logarithm made finite the
next is a square root of a negative number in the evaluation of XMNDB of the phase-1 driver
cell, and the run still stops at the same time. The instance was read from the name stored
beside the evaluated data. In the conversion decks the first invalid operation was the same
logarithm, in the shifter of cr_neg (extracted core, logic co-simulated) and in the OTA's
cascode XMPC1 (schematic, controller replaced by sources). At reltol 1e-4 the clockgen
testbench runs through with no invalid operation. The kit's PSP source has no `$limit`, so ngspice limits
no Newton step of these devices, and a stage whose input moves a long way within one step is
extrapolated by its full gain. The stops are therefore not tied to one node of the circuit.
They follow the step that the truncation control allows at an edge, which is set by reltol and
trtol together.

| setting on the 20-cycle run (typical, extracted core) | iterations | accepted | rejected | result |
|---|---|---|---|---|
| reltol 1e-4, trtol 7, 5 ns cap (the deck) | 64,241 | 14,832 | 4,529 | ran |
| reltol 1e-3, trtol 2 | 47,024 | 11,392 | 3,044 | ran |
| reltol 1e-3, trtol 2, 10 ns cap | 43,030 | 9,403 | 3,028 | ran |
| reltol 1e-4, trtol 25, 10 ns cap | 42,447 | 8,776 | 2,659 | ran |
| reltol 3e-4, trtol 7 | 47,899 | 11,313 | 2,968 | ran |
| reltol 1e-3, trtol 7 | | | | stopped at 6.52 us |
| reltol 1e-4, trtol 50 (controller replaced by sources) | | | | stopped at 4.52 us |
| reltol 5e-3 (controller replaced by sources) | | | | stopped at 2.52 us |

The Newton tolerance alone hardly matters. With reltol 1e-3 and trtol 0.7, which keeps the
truncation tolerance of the deck, 30 us of the converter with its controller replaced by
sources took 83,839 iterations against 88,758 (schematic core), and backward Euler at reltol 1e-3 took 128,299.
The iterations follow the time points, and the time points follow the truncation tolerance. The
best settings that ran 20 cycles cut the iterations by a third, and the best of them, trtol 25
with a 10 ns cap, stopped a whole conversion at the slow corner at 21.0185 us, 18.5 ns after a
clk rise, where the phase-1 delay ramp reaches its driver. The clockgen testbench alone, run for
22 us at reltol 2e-3 and 5e-3, stopped in the same way at typical (8.13 us and 4.64 us) and ran
through at slow and fast. Neither MOS delay capacitors replaced by MIM plates, nor 5 fF on every
stack node, nor two further inverters between each delay ramp and its driver, nor the comparator
replaced by a source, nor the test-bus latch removed, nor ideal resistors in place of the rhigh
devices kept the converter running at reltol 1e-3 for more than 20 us. In the clockgen testbench a weak
inverter (0.3 um and 0.6 um wide, 2 um long) with 30 fF at its output between each ramp and
its driver cut the stops from three of nine runs (three corners, reltol 2e-3, 5e-3 and 1e-2) to
one of nine, which is not yet a margin. The deck therefore keeps Gear, reltol 1e-4, trtol 7 and
the 5 ns cap, and the halving of the solver work stays open. A phase
generator in which no high-gain stage is driven by a long linear ramp is the next circuit to try.

## 33 CI still over its processor budget with one conversion a corner

The conversion bench now converts 224 LSB and gives the model's agreement from the same run, so
the agreement bench and its three conversions left CI, and the model bench's cycle testbench went
from eight cycles to five. The 20-cycle profile at typical is the same before and after, because
no solver setting changed: 2,128 equations, 14,832 accepted and 4,529 rejected time points (674
and 206 a µs), 64,241 Newton iterations, and 98.5 s of analysis of which device loading took
77.3 s, factoring 12.9 s and solving 4.0 s, beside other simulations. One whole conversion at
typical took 18.8 min and 1,148 s of processor time, with model testbenches beside it for part
of the run. The clean-clone CI of 3a594bd (CI3) ended SIGNOFF PASS for both configurations in
46 min 52 s on 8 cores, with 17,640 s of user and 122 s of system time, 296 core-minutes. Its 15
conversions took 23 min each in the conversion bench and 39 to 40 min a corner in the trimmed
bench. Both budgets, 200 core-minutes and 40 minutes, are missed until a conversion needs about
half its present solver work (section 32).

## 34 Floating nodes carry the Newton iterates away

Section 32 found the NaN but not where the Newton iterates first left the circuit's range. The
iterates of a failing step were read this time: ngspice was run under gdb with a breakpoint on
the PSP model's evaluation, the solution vector that ngspice hands to the model was copied at
every iteration of the last steps, and the nodes were named from a raw file that ngspice's
batch output writes in matrix order. Every run of this section is the conversion deck on the
extracted core with the logic co-simulated, cut to 20 or 60 cycles where it says so and run by
hand from a `signoff sim` folder, or whole through `signoff sim` or CI. The deck was the 20-cycle
conversion at typical with chgtol 1e-12, which stopped at 4.52 µs, 22 ns after a clk fall, with the phase-2 delay ramp q2
at the threshold of its driver and p2e at 0.2 V. In the step from 4.52207 µs to 4.525 µs
(2.9 ns), the first three iterates moved no node by more than 2.2 V. The fourth put node zb of
the gain-trim OAI22 (XGGN) at 177 V, and the following 30 iterates, all at the same time point,
swung between 1e2 and 1e5 V at the inner junction and bulk nodes of XGGN, of XGGP and of the
gain_sel shifter, until the inner source node of XGGP's XMPA2 reached -1.86e7 V and PSP took
the square root of -2.7e-9 there. Every later iterate was NaN. The time point was not cut
after ten iterations: itl4 at 4, 6 and 30 gave the same iteration count to the last digit, so
with the co-simulated logic ngspice iterates a time point far longer than itl4 says.

zb lies between XMPB1, whose gate p2db was high, and XMPB2, whose gate gsel was low while the
gate's output was low, so XMPB2 passed that low level below its threshold. The node had about
2 fF of junction and no DC path, and in a 3 ns step nothing in the Jacobian held it. 50 fF on
every inner stack node of the five complex gates of gr_clockgen (nand2, nor2, oai21, aoi22,
oai22) was tried:

| stack capacitors, chgtol, step cap | runs of 62 µs at typical, slow and fast, or of 22 µs at typical | Newton iterations in 62 µs at typical |
|---|---|---|
| none, 1e-14 (default), 5 ns | ran (every CI) | |
| 50 fF, 1e-14 (default), 5 ns | ran at typical | 181,691 |
| none, 1e-12, 5 ns | stopped at 5.52 µs (22 µs, typical) | |
| none, 1e-13, 5 ns | stopped at 16.52 µs (22 µs, typical) | |
| none, 5e-14, 5 ns | stopped at 20.52 µs (22 µs, typical) | |
| none, 3e-14, 10 ns | ran, and one whole conversion at typical ran | 134,731 |
| 10 fF, 5e-14, 10 ns | stopped at 20.52 µs (typical), ran at fast | |
| 20 fF, 5e-14, 10 ns | stopped at 42.52 µs (typical), ran at fast | |
| 50 fF, 5e-14, 5 ns | ran; whole conversions: see below | 132,992 |
| 50 fF, 5e-14, 10 ns | ran; of six whole conversions, typical stopped at 248.52 µs and one of the trimmed bench's at 103.52 µs, both at the phase-2 ramp | 123,045 |
| 50 fF, 5e-14, 20 ns | typical stopped at 3.52 µs, phase-2 ramp; slow and fast ran | 117,542 at slow |
| 50 fF, 1e-13, 5 ns | ran | 118,437 |
| 50 fF, 3e-13, 5 ns | ran at typical and slow; fast stopped at 15.02 µs, phase-1 ramp | 98,495 |
| 50 fF, 1e-12, 5 ns | ran at typical and slow; fast stopped at 8.50 µs, comparator reset at the clk fall | 78,596 |

Neither a stronger pivot threshold (pivrel 0.1 and 0.5, pivtol 1e-10), nor KLU, nor gmin from
1e-11 to 1e-9 (which changed no count at all) moved the stop of the deck without capacitors.
Over the cycle from 4 to 5 µs, run to its end without a stop, chgtol 1e-12 took 1,587
iterations against 2,884 with the default.

Accuracy bounds the tolerance as well. The integrator output at the end of each cycle of the
60-cycle runs was compared with the default run of the same circuit. The difference grows by a
fixed amount a cycle, which is the change of the switches' injection charge when their gate
edges are taken in longer steps:

| chgtol, step cap (50 fF on the stack nodes) | drift a cycle | over a conversion of 256 cycles |
|---|---|---|
| 3e-14, 10 ns | +0.029 mV | +0.009 LSB |
| 5e-14, 5 ns | +0.037 mV | +0.011 LSB |
| 5e-14, 10 ns | +0.036 mV | +0.011 LSB |
| 1e-13, 5 ns | +0.120 mV | +0.036 LSB |
| 3e-13, 5 ns (20 cycles) | +0.21 mV | +0.06 LSB |
| 1e-12, 5 ns (20 cycles) | +0.52 mV | +0.16 LSB |

The capacitors alone moved the integrator by -0.0014 mV a cycle and the iterations by -0.4 %.
Whole conversions with the capacitors and the default tolerances moved the conversion figures
by less than 0.003 LSB (-0.7166, -0.3665 and -1.1332 LSB at typical, slow and fast against
-0.716, -0.364 and -1.132 in CI3) and the trimmed bench at typical gave -0.0989 and +0.118 LSB
with trim_os 371 and trim_cr 85. The deck with the capacitors, chgtol 5e-14 and the 5 ns cap
(27 % fewer iterations) was then run as a clean-clone CI of commit f3ad5d2 on a branch. Its
conversion at slow stopped at 185.52 µs and the second check conversion of the trimmed bench at
slow at 242.52 µs, both 20 ns after a clk fall, at the phase-2 ramp, and the run was ended. The
last iterates, read as above, lay at the weak cross-coupled PMOS of the clk and cr_neg shifters
(clkb at -6.7e6 V) in the first and at the stack nodes of the offset-trim OAI22 (XGCN), 50 fF
and all, in the second. A longer step cap makes it worse, because the truncation error of a
linear delay ramp is zero, so the driver flips inside one long step.

So the stack node was one path of several. Any weakly held node of the phase generator can take
the divergence, and ngspice does not cut the time point before PSP is driven into a NaN. The
capacitors and the looser tolerance were taken out, since they cost 0.8 µA and slower plate
controls and bought no run time at a tolerance that runs through, and the deck keeps reltol
1e-4, trtol 7, chgtol 1e-14 and the 5 ns cap. A setting that loosens only the logic would need
per-device tolerances, which ngspice does not have; the halving needs fewer edges in the phase
generator, or a simulator that limits the Newton steps of PSP.

The clean-clone CI of 826e035 (CI5), which has the tolerances of CI3 and none of these changes,
ended SIGNOFF PASS for both configurations in 50 min 22 s with 319 core-minutes, every row at
its CI3 figure. One conversion at typical on those netlists took 14.4 min alone, 860 s of
analysis and 766,804 Newton iterations.

## 35 Loop copies slowed the settling step

The earlier settling deck took the VCM and bias lines of its two loop copies from the bias cell
of the step response, so two more OTA inputs and the open switch of the phase-1 copy hung on the
VCM that the step response's core samples on. The same deck with the copies on a bias cell of
their own read 198.8 ns at typical against 214.9 ns (extracted core, deck of commit 626d529 run
by hand from its `signoff sim` folder). The loop copies now sit in a deck of their own, with a
bias cell each, so the step response carries no load of theirs.

## 36 Loop copies left without gain by their operating point

The first copies of the extracted core that measured the loop gain shared the deck of the step
response. Inductors of 1e9 H and coupling capacitors of 1 F held their operating point, and the
transient stopped with a time step too small at its first step at slow and at 505 ns on the
schematic at typical, most likely because elements that large leave the matrix ill-conditioned
at short steps. With 100 MOhm from VOUT to VG in their place, the operating point at slow failed
gmin and source stepping and came from the transient fallback, and the phase-2 copy read 51 dB
at 1 kHz against 66 dB. In a deck of its own the same resistor failed again on the schematic at
slow, where the phase-2 copy read -152 dB at 1 kHz and never crossed unity. The loop copies now
have a deck with no transient, held by the inductors, and the settling bench fails when that
deck needs the transient fallback.

## 37 Newton steps that the PSP model leaves unlimited

The iterates of section 34 left the circuit at nodes that a device in saturation feeds. Such a
node is held in the Jacobian only by that device's output conductance and by C/h of its own
capacitance. When an iterate turns the device on, the next solve moves the node by I/(g_ds +
C/h), and 100 µA into 2 fF at a 3 ns step (about 0.7 µS) gives some 140 V, which is the 177 V
seen at zb. ngspice's own MOS models limit the drain-source step of every iteration, but the
kit's PSP source has no `$limit`, so nothing limits these steps. ngspice also raises the
iteration limit of each time point to 100 whatever itl4 says, which is why itl4 changed no count
in section 34, and a diverging time point therefore runs on until PSP returns a NaN.

The time points follow the phase generator's edges, read from the accepted points of the
typical conversion deck (20-cycle run, cycle at 10 µs). The 6 ns after a clk rise hold 137
points, at steps of 20 to 150 ps, in which some 20 stages switch one after another: the clk
shifter, the q2 reset, p2e, p2eb, p2db, the plate gates, p2d, the strobe and the comparator's
latch and hold. The next 44 ns hold 111 points around the phase-1 delay. The clk fall gives 143
and 103 points in the same way, and the rest of the cycle one point every 5 ns, at the cap. Of the 249
transistors that every iteration evaluates, 145 are the phase generator's, 24 of them in the
six select shifters that stand still through a conversion.

KLU in place of Sparse 1.3 is the one change taken from this work. It changes no tolerance, and
the runs with it are listed in the README's run-time section. It saves about 5 % of the
analysis, far from the half that the budget needs. A phase generator with fewer stages switching
one after another at each clk edge, and without weakly held nodes, remains the way to the half.

## 38 Long cascodes halve the OTA's gain far from the rails

The integrator's excursion with both trims in one cycle, 18/16 V_step below VCM and 17/16 V_step
above it, needs 1.866 V between the OTA's half-gain levels. The first OTA gave 1.814 V at
typical and 1.507 V at fast process with VDDA at 3.0 V (OTA swing testbench). Its cascodes (PMOS
30/0.75 um, NMOS 25/1 um) ran in moderate inversion, and their output resistance keeps rising
with drain voltage, so the gain fell to half while each still had 0.27 V (NMOS, at fast and 3.0
V) and 0.51 V (PMOS, at typical) across it. The steps below were judged with a DC sweep of the
OTA and gr_bias outside the project, which reads the half-gain levels from the slope of the
transfer curve. The first change made the input pair and the cascodes longer and wider (96/1 um
pair, 60/1 um PMOS and 50/1 um NMOS cascodes), which raised the peak gain to 90 dB but moved the
low half-gain level up at fast and 3.0 V, to 0.626 V, because only the peak rose. Re-centred
cascode diodes and a wider mirror then left the low level 137 mV short there.

The cascodes were made 108/0.5 um in weak inversion, where the output resistance is flat above
0.25 V, and the cascode diodes in gr_bias were widened so that 0.2 V stays across the mirror and
0.3 V across the PMOS sources. That reached the excursion on both sides at fast and 3.0 V but
left 74 dB of gain with the 25 uA fold branch. Five pbias units in place of six in the PMOS
sources cut the fold branch to 15 uA, which brought the gain back to between 77.6 dB and 79.4 dB
with the swing kept. The levels of the first and the present OTA are listed in the OTA's note,
section 4.

With the first VCM divider the present OTA left 26.8 mV below VCM at fast process and 3.0 V (OTA
swing testbench). A resistor to ground of 645 kOhm in place of 600 kOhm raised VCM by 20 mV and
then left 32.7 mV above VCM at fast process and 3.6 V, because VCM rose by 0.34 V for each volt
of VDDA and the half-gain levels by only 0.09 V to 0.15 V. The divider now takes 0.23 of VDDA
and 0.77 of the diode level with no resistor to ground, as the bias note describes, and the
least margin is 53.1 mV.

## 39 A fast mirror takes the phase-1 margin

With the cascodes of section 38, a mirror of 100/1 um (W/L 100, the saturation voltage of the
present one) left 22.1 degrees of phase-1 margin at slow and 25.6 degrees at fast (schematic
copies of the earlier settling deck), because its pole-zero pair moved up to the crossover of
the loop with C_O alone. A 200/2 um mirror gave 46.0 degrees at slow. The mirror is now 280/2.8
um at the same W/L. The margin read 54 degrees at every corner on those copies, and it reads
59.2 to 60.7 degrees on the extracted loop (CI7), with 1.5 dB more loop gain than the smaller
mirrors gave. Settling on range 8 took 308 ns, 316 ns and 323 ns at slow with the three mirrors
in the earlier deck, whose loop copies loaded VCM, so the mirror's slow pair does not set the
settling time.

## 40 Offset before trim from the input pair's length

The stretch row offset_before_trim read -10.9 mV, the mean of -1.63 mV less 3 sigma of
3.10 mV over the 30 samples of the gain bench at typical. A DC copy of the OTA and gr_bias in
unity feedback, over 60 mismatch samples, split the OTA's share by turning the mismatch of one
device group off at a time (mm_ok = 0). The 48/0.5 um input pair made nearly all of it. Its
threshold mismatch alone gives 2.0 mV for the pair (7 mV um over the root of 24 um2 for each
device), and the rest came from the kit's 3 nm spread of gate length, which moves the threshold
of a 0.5 um device through its roll-off and does not shrink with area. The pair is now 96/1 um,
and the other groups were kept at a small share as they changed for the swing. The split
before and after is listed in the OTA's note, section 5.

## 41 The trimmed bench's seed lost its offset with the new OTA

A seed's draw follows the devices of the netlist, and the OTA of section 38 changed both the
devices and the spread of their offset. Seed 12 then drifted the integrator by -0.48 LSB in ten
cycles at typical, against +8.0 LSB before, so the trimmed bench would have stopped below its
4 LSB floor. Ten-cycle runs of the bench's first deck against the nominal deck, checked on seed
12 of the earlier netlist (+8.02 LSB, as recorded), were made for seeds 12 to 59. Seed 29 drifted
furthest, +4.9, +4.6 and +5.2 LSB at typical, slow and fast, and the bench now draws it. In CI7
its trim procedure found +4.45, +4.61 and +4.27 LSB, so the floor is kept with 0.27 LSB to spare.

## 42 The phase generator's strobe lets a weak latch pass

A comparator testbench strobed by gr_clockgen itself, with dec loaded by XDEC, its decd stage
and the top level's wire, decided in 0.71, 0.77 and 0.69 ns at typical, slow and fast
(schematic). Its strobe rises in 3.2 to 3.3 ns, and the latch's tail already conducts before
the strobe reaches VDDA/2. With that strobe the planted weak latch (regenerative pair at
L = 30 um) decides in 38.5 to 40.9 ns, inside the 50 ns of comparator_decision, against 58 to
1039 ns with the pulse strobe. The testbench therefore keeps its pulse strobe, and the case
stands in signoff/pending until the planted fault or the row is settled.

## 43 Datasheet plots from a relative run folder

`make plots` passed the run folder as build/signoff/guerun, and the model's block decks, which
run in folders of their own, could not include the header from that relative path. The plot
script now resolves the folder before it hands it on, and `make plots` ran on the clean clone
of CI7.

## 44 The comparator's tail kicked the OTA's bias line

The settling bench loaded VOUT with 60 fF in place of the comparator, so it never saw the
comparator's preamplifier tail, whose gate sat on nbias. The tail node follows VOUT, and when
VOUT rose 0.85 V above VCM it rose by about 0.65 V and pushed charge through the tail device's
gate-drain capacitance into nbias. nbias sits behind the 50 kOhm filter of gr_bias, moved by
about 1.3 mV and recovered in some 100 ns, and pbias, pcasc, ncasc and VOUT carried the same
slow tail. With the comparator placed on VOUT, VCM and nbias as in the top level and a 2 us cycle,
so that VOUT reaches its settled level, the step deck read 469.0 ns for the step up and
465.8 ns for the reference step back down at slow (extracted core, the present step deck
with the comparator of commit af387b2), against 400 ns. The top level co-simulated at slow with a 4 us clock on
range 8 at 0.16 V read 463.9 ns for its input step. Steps below VCM leave the tail near its rest
level and were not affected.

The comparator now mirrors its tail from a 2.5 uA diode of its own, fed by a quarter pbias unit,
and nbias serves the OTA and gr_bias alone. The same step deck reads 268.9 and 282.8 ns at slow,
and the co-simulated top level 266.0 ns (runs outside the project on the CI deck of the slow
conversion, clock, start, range and input changed). The branch is placed last in the cell, so
every device of the converter's top level keeps its mismatch draw, and the trimmed bench found
the offsets of CI7 again (CI8). The model's testbenches place the core and gr_clockgen after the
comparator, so their ten samples a corner are new draws, and code_error_model moved from
-0.241 to +0.355 LSB (CI7) to -0.189 to +0.443 LSB (CI8). Supply current rose by 3 to 4 uA.

## 45 A capital in the clone's path stopped the co-simulation

ngspice lowercases string parameters, and the logic's subcircuit named its Icarus image by an
absolute path from the project's root. In a clone at /tmp/ci.KsWW the co-simulation loaded
nothing ("Unable to open input file"), so every conversion of CI ran with its logic outputs low.
Each conversion run folder now holds a link to build/rtl/guerun_ctrl, and the subcircuit names
the image relative to the folder where ngspice runs. The next CI ran in /tmp/CI.s72Npv.

## 46 Run times of the earlier CI runs

Every CI run before CI8 missed the run-time budgets, and their times are kept here, as
`/usr/bin/time` gave them on 8 cores. CI7 ran on a machine that took the 20-cycle profile at
about half the speed of the others, with other simulations beside it for its first 40 minutes.

| run | commit | wall time | user and system time | one conversion within it | trimmed bench within it |
|---|---|---|---|---|---|
| CI | cc85d35 and 8f60514 | 42 min 44 s, 43 min 44 s | 295, 303 core-minutes | 24 min | 42 min |
| CI2 | a8715e9 | 50 min 47 s | 342 core-minutes | 23 min, 12 at once | 41 to 42 min |
| CI3 | 3a594bd | 46 min 52 s | 17,640 s and 122 s, 296 core-minutes | 23 min | 39 to 40 min |
| CI4 | 0e3d413 | 48 min 37 s | 18,315 s and 124 s, 307 core-minutes | | |
| CI5 | 826e035 | 50 min 22 s | 18,939 s and 198 s, 319 core-minutes | 25 min, 9 at once | 43 to 44 min |
| CI6 | 54fdc40 | 42 min 32 s | 16,195 s and 172 s, 273 core-minutes | | |
| CI7 | efb3803 | 1 h 40 min 42 s | 36,076 s and 218 s, 605 core-minutes | 57 min | 51 and 39 min |

One conversion at typical alone took about 25 min for the first cut, 18.4 min on cc85d35,
18.8 min at 224 LSB on the working tree of 3a594bd with model testbenches beside it, 14.4 min
on the netlists of 826e035 (867 s of processor time, 766,804 Newton iterations) and 23.2 min on
the slower machine of CI7 (b214032, 1,416 s of user and 8 s of system time, 770,056 Newton
iterations). One run of the model bench took 35 s at typical and fast and 48 s at slow on
8702c4f, and 22 to 25 s on 3a594bd beside other simulations.
