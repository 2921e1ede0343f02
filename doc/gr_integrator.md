# gr_integrator

## 1 Design

gr_integrator is the switched-capacitor core of guerun. It contains the folded-cascode OTA, the
32-unit C_I array in six groups, C_R, C_O, the trim capacitors C_T and C_G, every switch, the
C_O reset switch and the ATB switch. The netlist is `analog/gr_integrator.spice`, with the
reason for each size beside the device. Its input-group block is typed out by
`analog/gr_integrator_array.py`.

The OTA has an NMOS input pair of 48/0.5 um at 35 uA a side, where the gm/ID tables give about
14, and PMOS current sources of six pbias units (60 uA) that carry the tail half and a 25 uA fold
branch. A wide-swing NMOS mirror forms the single-ended output. Its load in phase 2 is C_O in
series with the array on T, so no compensation capacitor is added.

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
loop at the OTA gate for the loop gain. The results on the schematic, from
`signoff sim signoff/guerun.toml settling --corner CORNER`, are listed in the following table.

| corner | settling to 0.1 % (ns) | loop gain at 1 kHz (dB) | unity-gain frequency (MHz) | phase margin (deg) |
|---|---|---|---|---|
| typical | 200.1 | 65.3 | 7.34 | 97.0 |
| slow | 205.6 | 64.6 | 7.52 | 99.7 |
| fast | 193.7 | 65.5 | 7.31 | 94.7 |

The specification's limits are 400 ns on the narrowest range at the slow corner and a phase
margin of at least 60 degrees (n/r: not recorded from that run).

The gain bench (`benches/gain.sp`, typed out by `benches/gain_deck.py`) gives every range two
reset cycles, one at half its span and one at zero input, and takes the gain from the step
difference. With 30 mismatch samples at the typical corner
(`signoff sim signoff/guerun.toml gain --corner typical`) the mean plus or minus 3 sigma of the
gain relative to range 0 lies within 0.11 % to 0.19 % on ranges 1 to 8, against the
specification's 0.2 %, with range 8 the worst at -0.193 %. The offset before trim is 8.6 mV
(3 sigma, input-referred on range 8).

## 3 Limitations

The core is not drawn yet, so every figure is from the schematic with estimated wire loads. The
gain bench's systematic error on range 8 (about -0.05 % without mismatch) comes from the finite
loop gain and leaves little margin under mismatch.
