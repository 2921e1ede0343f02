# guerun_ctrl physical flow

## 1 Design

The control logic guerun_ctrl is taken from its SystemVerilog source to a routed GDS by the
stock OpenROAD-flow-scripts make flow on the ihp-sg13g2 platform. `flow/run.sh [FOLDER]` runs the
flow in FOLDER (build/flow by default), with two threads and router seed 1, and then times the
final database in one openroad run for each Liberty corner. Yosys reads the source through
its built-in slang front end.

The flow repairs both corners at once, with a hold margin of 0.1 ns. The die is 150 µm square
with a 110 µm core, because the platform's power ring needs a core of about 100 µm. Clock tree
leaves are limited to 8 sinks, since the Liberty fanout limit of 8 also binds clock nets. Only
fill cells are placed in the gaps, because decap cells beside other cells break rule M1.b.

The corners are listed in the following table.

| corner | Liberty | VDDD (V) | temperature (°C) |
|---|---|---|---|
| slow | sg13g2_stdcell_slow_1p08V_125C | 1.08 | 125 |
| fast | sg13g2_stdcell_fast_1p32V_m40C | 1.32 | −40 |

## 2 Constraints

The clock is 1 MHz with a 50 % duty cycle. Cell and net delays carry a 5 % derate (0.95 early,
1.05 late), and the clock uncertainty is 0.2 ns for setup and 0.05 ns for hold. Every input is
driven by sg13g2_buf_4 and every output drives 10 fF. The port budgets, taken from the cycle
timing in the guerun architecture (section 5) and the gr_clockgen results (section 3), are
listed in the following table.

| ports | edge | max (ns) | min (ns) | reason |
|---|---|---|---|---|
| start, rst_n, range, trim_os, trim_cr, atb_en | clk rise | 200 input | 0 | host logic on clk, 20 % of the period |
| decd | clk rise | 50 input | 0 | comparator decision time after the strobe |
| ref_on, trim_sel, gain_sel | clk fall | 990 output | 0 | p2d rises at least 15 ns after the fall, less 5 ns for the level shifters |
| run, rst | clk rise | 990 output | 0 | p1e rises at least 24 ns after the rise |
| code, done, busy, sel, atb, os_neg, cr_neg | clk rise | 200 output | 0 | host and static selects |

An output delay of 990 ns against the next edge leaves the logic 10 ns after its launch edge.
The paths from the sign pins trim_os[8] and trim_cr[6] through one gate to trim_sel and gain_sel
are not timed. Those pins change only between conversions, and no host budget fits in 10 ns.

## 3 Checks

`benches/flow.py` runs `flow/run.sh` in its own folder, or reads a finished run folder given as
its argument, and prints the figures in the following table. It exits non-zero when the flow
fails, when the GDS or a corner's figures are missing, or when a figure cannot be read.

| figure | source |
|---|---|
| violations | router DRC markers on 6_final.odb, antenna nets and signal nets without wire, each the worse of the two corner runs |
| setup_slack_slow_ns, hold_slack_slow_ns | worst slack with the slow Liberty alone |
| setup_slack_fast_ns, hold_slack_fast_ns | worst slack with the fast Liberty alone |
| electrical_violations | max slew, capacitance and fanout violators (no row) |

Each timing run reads the committed constraints with propagated clocks and the parasitics of
the flow's own OpenRCX extraction (6_final.spef, the platform's nominal rules). Its path reports
and log are written to checks/CORNER/ in the run folder.

## 4 Results

The results from `signoff sim signoff/guerun.toml flow --corner typical` on the routed layout,
with the flow's extraction, are listed in the following table. A second run of the script alone
gave the same figures.

| figure | value | limit |
|---|---|---|
| violations | 0 | at most 0 |
| setup slack, slow (ns) | 8.771 | at least 0 |
| hold slack, slow (ns) | 0.375 | at least 0 |
| setup slack, fast (ns) | 9.367 | at least 0 |
| hold slack, fast (ns) | 0.128 | at least 0 |
| electrical violations | 0 | |

The worst setup path at both corners is a plate control, from its register on the clk fall to
its port. The routed block holds 47 registers and 6,561 µm² of cells, among them 26 hold delay
cells, 20 of which follow an input port. One run took 2 min 33 s of wall time and 242 s of CPU
time (232 s user, 10 s system), with a peak of 0.69 GB.

## 5 Limitations

The slack is judged at the nominal extraction, not at the corner RC of the sign-off timing. The
GDS is checked by the router's own rule deck only, not by the kit's KLayout DRC.
