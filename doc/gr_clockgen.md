# gr_clockgen

## 1 Design

gr_clockgen turns the VDDD-level clock and controls of guerun_ctrl into the VDDA-level switch phases of the integrator, and returns the comparator decision to VDDD. The circuit is in `analog/gr_clockgen.spice` and contains 516 sg13_hv transistors and 4 MOS capacitors, each device with the reason for its size.

Every VDDD input, static or not, passes a cross-coupled level shifter. The input NMOS (w = 2 µm) sees only VDDD on its gate, so the cross-coupled PMOS are long and weak (w = 0.3 µm, l = 2 µm). At ss, −40 °C, VDDD = 1.08 V and VDDA = 3.6 V each NMOS sinks 84 µA against 21 µA of PMOS current, and no current flows once the pair has flipped.

The phases come from a non-overlap loop on VDDA. Phase 1 is requested while clk is high and phase 2 while clk is low and run is high. Each request waits for the late phase of the other side to fall, and then passes a delay cell that delays only its rising edge. p1e and p2e therefore fall at gate speed and rise 14 to 26 ns after the late phase of the other side has fallen. A second cell, delaying both edges, derives p1d from p1e and p2d from p2e. The strobe is the phase 1 request itself, taken after a long stage that holds it about 2 ns behind the opening of the phase 2 late switches, so it leads p1e by the rising delay.

ref_en, os_en and cr_en are registered on the clk rise and would reach the phase 2 gates before p2d falls. They are therefore held in latches that are open only while strobe is high. dec is used without a latch, because the comparator holds it from one strobe to the next. The late outputs are formed by one NAND, NOR or AOI gate each from p1d, p2d and the held controls, with the trim swaps (os_neg, cr_neg) folded into the gate inputs. Every output pair has its own driver, with the complement one small stage later.

## 2 Ports

The ports are grouped in the following table, in the order of the subcircuit.

| ports | direction | level | function |
|---|---|---|---|
| clk, run, rst | in | VDDD | phase clock, phase 2 enable, reset of C_O |
| ref_en, os_en, cr_en | in | VDDD | cycle controls, held while strobe is low |
| os_neg, cr_neg, sel0 to sel5, atb_en | in | VDDD | static trims, group selects and test bus enable |
| dec | in | VDDA | comparator decision |
| decd | out | VDDD | dec level-down, for a 10 fF bridge input |
| strobe | out | VDDA | comparator strobe, 0.2 pF |
| p1e, p1eb, p2e, p2eb | out | VDDA | top-plate switches, 0.5 pF each |
| rs, in0 to in5, rn0 to rn5, rp, rrn, ctp, ctn, cgp, cgn, atbs and complements | out | VDDA | bottom-plate, reset and test switches, 0.2 pF each |
| vdda, vddd, vss | supply | | 3.0 to 3.6 V, 1.08 to 1.32 V, ground |

## 3 Results

The testbench `benches/clockgen.sp` drives every VDDD input through 2 kΩ with 0.2 ns edges and loads each output with its gate capacitance. Cycle 0 runs with run low, cycle 1 resets with dec low, and cycle 2 has dec high with both trims active. Groups 0 to 4 are selected. The gaps are taken at VDDA/2 between the switching of both gates of each transmission gate, over the late outputs in0, rrn, ctp and cgp at the clk fall and rn0, rp, ctn and cgn at the clk rise. The supply current is the average from VDDA and VDDD over cycles 1 and 2. The results on the schematic, with estimated wire loads, are listed in the following table.

| run | VDDA (V) | VDDD (V) | temperature (°C) | non-overlap min (ns) | non-overlap max (ns) | early-to-late (ns) | strobe to p1e (ns) | clk to p1e (ns) | supply (µA) |
|---|---|---|---|---|---|---|---|---|---|
| typical | 3.3 | 1.2 | 27 | 17.6 | 20.6 | 6.4 | 18.0 | 31.4 | 33.0 |
| slow | 3.0 | 1.08 | −40 | 16.4 | 19.3 | 5.6 | 16.8 | 29.8 | 29.1 |
| fast | 3.6 | 1.32 | 85 | 18.3 | 21.3 | 6.8 | 18.6 | 32.2 | 37.3 |
| slow, crossing | 3.6 | 1.08 | −40 | 13.6 | 16.0 | 4.8 | 13.9 | 25.1 | 35.7 |
| fast, crossing | 3.0 | 1.32 | 85 | 21.9 | 25.5 | 8.0 | 22.3 | 38.4 | 30.4 |

The block budget is a non-overlap of 10 to 40 ns at every corner, an early-to-late gap of at least 3 ns, a strobe at least 10 ns ahead of p1e and 40 µA at the typical corner. In all five runs the 32 sampled output levels match the logic functions (logic_errors = 0), p2e and rn0 stay below 10 µV through the cycle with run low while the strobe still toggles, and the strobe rises 2.1 to 3.2 ns after the last phase 2 late switch has opened. The VDDA current between edges is below 10 nA.

## 4 Limitations

With all six groups selected, in5 and rn5 switch as well. Their four gate loads add about 2.7 µA at the typical corner by C·V·f, which was estimated and not simulated. Mismatch has not been run on this block.
