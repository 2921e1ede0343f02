# gr_clockgen

## 1 Design

gr_clockgen turns the VDDD-level clock and controls of guerun_ctrl into the VDDA-level switch phases of the integrator, and returns the comparator decision to VDDD. The circuit is in `analog/gr_clockgen.spice` and contains 143 sg13_hv transistors and 2 MOS capacitors, each device with the reason for its size.

Every VDDD input passes a four-transistor shifter. One input NMOS (w = 2 µm) pulls one node low while the input is high. The second NMOS has its gate on VDDD and its source on the input, so it pulls the other node low while the input is low and no VDDD inverter is needed. The cross-coupled PMOS are long and weak (w = 0.3 µm, l = 2 µm), so that a 1.08 V gate still flips the pair at 3.6 V at the slow corner, and no current flows once the pair has flipped. The static selects s0 to s5 and their complements are the two shifter nodes themselves. The test bus switch (atbs = atb_en and not run) is a shifter of the same kind with the run gating in its pull-down branches.

The phases come from a non-overlap loop on VDDA. Phase 1 is requested while clk is high and p2d is low, and this request is the strobe. Phase 2 is requested while clk is low, run is high and p1db is high. Each request node is pulled down by a long NMOS (w = 0.3 µm, l = 10 µm) against a MOS capacitor of about 75 fF and pulled up at gate speed, so each phase rises 15 to 24 ns after the late phase of the other side has fallen, and falls within a few nanoseconds of its request. For phase 2 the long NMOS is the top device of the request NAND, next to the request node, so the stack nodes below it sit at ground while it conducts.

One driver cell serves each phase. Its first stage inverts the request node into the early phase (p1e or p2e), and its second stage makes the complement. The late pair is driven from these two nodes by weak stages (w = 0.5 µm and 1 µm) into the 0.6 pF of the group switches, so p1d and p1db both trail the early pair by the weak stage's delay on both edges. Every edge of a phase therefore lies within three gate delays of its request, which keeps the number of transitions in series after each clk edge small. A transient simulation takes its time points in these bursts, so the short chain is what keeps a conversion fast (guerun design failures, section 12). The strobe waits for p2d, which comes one stage after p2db.

The plate controls of phase 2 come from guerun_ctrl, which launches them on the clk fall: ref_on is ref_en and the decision of the cycle, trim_sel is the C_T move (os_en) against its sign, and gain_sel is the C_G move (cr_en, ref_en and the decision) against its sign. Each passes an ordinary shifter. They change a whole non-overlap gap before p2d rises and long after the p2d of the cycle before has fallen, and every late output depends on them only while p2d is high, so no latch is needed. The gating by dec therefore sits in the logic, which samples decd at the same clk fall.

Each late output is a single gate on p1d, p2d or their complements, as listed in the following table.

| output | gate | inputs |
|---|---|---|
| rpb | NAND2 | p2d, ref_on |
| rrn | OAI21 | (p2db or ref_on) and p1db |
| ctpb | AOI22 | p1d and not os_neg, p2d and trim_sel |
| ctn | OAI22 | (p1db or not os_neg) and (p2db or trim_sel) |
| cgpb | AOI22 | p1d and cr_neg, p2d and gain_sel |
| cgn | OAI22 | (p1db or cr_neg) and (p2db or gain_sel) |

The reset switch is rs = p1e and rst, formed by a NOR of p1eb and the shifted rst complement, with rsb one inverter later. decd is an inverter on VDDD whose gate takes the VDDA-level complement of dec.

## 2 Ports

The ports are grouped in the following table, in the order of the subcircuit. An output is high while the NMOS that it drives conducts, and a name ending in b is the complement for the PMOS gate.

| ports | direction | level | function |
|---|---|---|---|
| clk, run, rst | in | VDDD | phase clock, phase 2 enable, reset of C_O |
| ref_on, trim_sel, gain_sel | in | VDDD | phase 2 plate controls, launched on the clk fall |
| os_neg, cr_neg, sel0 to sel5, atb_en | in | VDDD | static trim signs, group selects and test bus enable |
| dec | in | VDDA | comparator decision |
| decd | out | VDDD | dec shifted down, 10 fF |
| strobe | out | VDDA | comparator strobe, 20 fF |
| p1e, p1eb, p2e, p2eb | out | VDDA | top-plate switches, 0.15 pF each |
| p1d, p1db, p2d, p2db | out | VDDA | late phases of every group, 0.6 pF each |
| rs, rsb | out | VDDA | C_O reset during phase 1, 30 fF each |
| s0, s0b to s5, s5b | out | VDDA | static group selects, 60 fF each |
| rpb, rrn | out | VDDA | C_R to VREFP and to VREFN, 40 fF each |
| ctpb, ctn | out | VDDA | C_T to VREFP and to VREFN, 15 fF each |
| cgpb, cgn | out | VDDA | C_G to VREFP and to VREFN, 15 fF each |
| atbs, atbsb | out | VDDA | test bus switch, 40 fF each |
| vdda, vddd, vss | supply | | 3.0 to 3.6 V, 1.08 to 1.32 V, ground |

## 3 Results

The testbench `benches/clockgen.sp` drives every VDDD input through 2 kΩ with 0.2 ns edges and loads each output with the capacitance listed in section 2. Cycle 0 runs with run low, cycle 1 resets with dec low, and cycle 2 has dec high with both trims active (os_neg low, cr_neg high), so ref_on rises and both selects fall 5 ns after its clk fall. Groups 0 to 4 are selected. Each gap is taken at VDDA/2. The non-overlap runs from the last late output of one phase (p1d, p1db, rrn, ctpb and cgpb at the clk fall, p2d, p2db, rpb, ctn and cgn at the clk rise) to the first early output of the next. A late output moved by the plate controls would show as an early crossing at that fall. The supply current is the average from VDDA and VDDD over cycles 1 and 2. The results on the schematic, with estimated wire loads, are listed in the following table.

| run | VDDA (V) | VDDD (V) | temperature (°C) | non-overlap min (ns) | non-overlap max (ns) | early-to-late (ns) | strobe to p1e (ns) | clk to p1e (ns) | supply (µA) |
|---|---|---|---|---|---|---|---|---|---|
| typical | 3.3 | 1.2 | 27 | 19.3 | 22.7 | 4.37 | 18.8 | 27.9 | 15.7 |
| typical, high | 3.6 | 1.2 | 27 | 17.7 | 20.7 | 4.17 | 17.3 | 25.9 | 18.0 |
| slow | 3.0 | 1.08 | −40 | 18.6 | 22.7 | 4.86 | 18.1 | 28.3 | 12.6 |
| fast | 3.6 | 1.32 | 85 | 19.6 | 22.5 | 4.01 | 19.1 | 27.4 | 19.4 |
| slow, crossing | 3.6 | 1.08 | −40 | 15.3 | 18.7 | 4.42 | 14.8 | 24.2 | 16.8 |
| fast, crossing | 3.0 | 1.32 | 85 | 23.5 | 27.3 | 4.52 | 23.1 | 32.4 | 14.8 |

The block budget is a non-overlap of 10 to 40 ns at every corner, an early-to-late gap of at least 3 ns, a strobe at least 10 ns ahead of p1e and 40 µA at the typical corner. In all six runs the 48 sampled output levels match the logic functions (logic_errors = 0), p2e and p2d together stay below 21 mV through the cycle with run low while the strobe still toggles, and the strobe rises 1.98 to 2.07 ns after p2d and p2db have fallen and 0.45 to 0.50 ns after the last phase 2 late output. The VDDA current between edges is below 3 nA. The table comes from the testbench deck as signoff writes it for the typical corner, rerun by hand with the process, supplies and temperature of each row. The row typical, high and the slow crossing were also run by `signoff sim signoff/guerun.toml clockgen` and gave the same non-overlap.

The operating point converges by gmin stepping from a start with clk low and from a start with clk high (run high or low, rst high). The direct Newton iteration fails on the cross-coupled shifters, so the testbench keeps `option noopiter`.

## 4 Limitations

The plate controls must have passed their shifters before p2d rises, at least 15 ns after the clk fall at the slow crossing, and must not change before p2d has fallen. The logic launches them on the clk fall, so its clock-to-output delay sets the first margin. Mismatch has not been run on this block.
