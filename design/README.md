# Sizing tables

`design/gmid.py` runs ngspice on sg13_hv_nmos and sg13_hv_pmos at L = 0.45, 1 and 2 µm and on a fan-out-of-4 inverter at the tt, ss and ff corners, and writes the gm/ID, current density, gds/ID and delay tables into `design/tables/` (devices at |VDS| = 1 V, corners at 27 °C, −40 °C and 85 °C). It is run from the project root with `python3 design/gmid.py`, works in `build/gmid/` and takes about 15 s on one thread.

## Figures used for gr_comparator

The comparator was sized from the following points of the tables.

| device | L (µm) | corner | ID/W (µA/µm) | gm/ID (1/V) | VGS (V) |
|---|---|---|---|---|---|
| sg13_hv_nmos (preamplifier pair) | 1 | tt | 0.52 | 14.7 | 0.69 |
| sg13_hv_nmos (preamplifier pair) | 1 | ss | 0.51 | 16.3 | 0.78 |
| sg13_hv_nmos (preamplifier pair) | 1 | ff | 0.47 | 13.6 | 0.59 |
| sg13_hv_nmos (tail, w = 10 µm) | 2 | tt | 0.99 | 8.7 | 0.79 |

The inverter table gives 0.12 to 0.17 ns per fan-out-of-4 stage at L = 0.45 µm and a P/N width ratio of 2.5 at every corner, so the buffers and the SR latch after the latch add well under 1 ns to a decision.
