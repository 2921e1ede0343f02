# guerun design failures

Each entry gives the failure seen in simulation, its cause and the fix. Figures are from the
schematic.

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
