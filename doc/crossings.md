# Crossings

## 1 Conditions

The locked corners pair slow process with the low supply and fast process with the high supply. The specification's ranges also allow the opposite pairings, and each block's shortest bench is run once at both of them, outside CI. The conditions are listed in the following table.

| crossing | process | temperature (°C) | VDDA (V) | VDDD (V) | resistors and capacitors |
|---|---|---|---|---|---|
| slow_high | ss | −40 | 3.6 | 1.08 | wcs |
| fast_low | ff | 85 | 3.0 | 1.32 | bcs |
| slow_bcs | ss | −40 | 3.0 | 1.08 | bcs |
| fast_wcs | ff | 85 | 3.6 | 1.32 | wcs |

Each of the first two crossings is the locked corner with VDDA set by `--at vdd=`, so VDDD and the passive corners come from the corner itself. signoff sets the resistor and capacitor corners only with the process corner, so for the last two the script lets signoff write and run the locked corner's decks and then runs each deck again by hand, with its cornerRES and cornerCAP lines swapped to the opposite corner. The settling bench writes two decks, its step response and its loop gain. Those two crossings give figures only, with no verdict from signoff. The benches are settling for gr_integrator, comparator for gr_comparator, bias for gr_bias (with its start-up from a supply ramp) and clockgen for gr_clockgen, which runs last. `make crossings` runs `benches/crossings.py`, which prints one table for each crossing with every figure that the benches print and the `git hash-object` of each block's netlist, followed by the row verdicts that signoff itself prints for those runs. It exits non-zero when a run fails, gives no figures, or has a row that signoff reports as missed or not measured.

## 2 Results

The results below come from `make crossings`, run on the netlists of commit cc85d35, which CI
ran. The integrator is the drawn core extracted with its fingers merged, and the other cells are
schematics with estimated wire loads. It exited 0, with no figure missed. The netlists run were
gr_integrator (schematic `8f90d6664b`, drawn by the layout script of the same commit),
gr_comparator `d498d04bff`, gr_bias `35b5b93a02` and gr_clockgen `8a0cd833c7`. The main
figures are listed in the following table, and the full table also holds each bench's
intermediate measures.

| block | figure | limit | slow_high | fast_low | slow_bcs | fast_wcs |
|---|---|---|---|---|---|---|
| gr_integrator | settle_ns (ns) | ≤ 400 | 227.7 | 203.4 | 182.9 | 249.0 |
| gr_integrator | pm_deg (deg) | ≥ 60 | 90.7 | 91.6 | 93.6 | 90.6 |
| gr_integrator | pm1_deg (deg) | ≥ 45 | 53.9 | 52.8 | 53.6 | 53.1 |
| gr_integrator | vout_min (V) | | 1.447 | 1.238 | 1.276 | 1.414 |
| gr_integrator | vout_max (V) | | 2.543 | 2.351 | 2.375 | 2.523 |
| gr_comparator | decision_ns (ns) | ≤ 50 | 0.82 | 1.06 | 0.99 | 0.86 |
| gr_comparator | supply_ua (µA) | | 10.3 | 10.4 | 10.1 | 10.6 |
| gr_bias | vcm_v (V) | | 1.571 | 1.352 | 1.392 | 1.535 |
| gr_bias | supply_ua (µA) | | 72.4 | 74.8 | 72.6 | 73.9 |
| gr_bias | kick_recover_ns (ns) | | 345 | 205 | 253 | 261 |
| gr_bias | kick_residual_uv (µV) | | 4.0 | 0.14 | 0.36 | 2.1 |
| gr_bias | startup_us (µs) | | 1.024 | 1.017 | 1.013 | 1.027 |
| gr_clockgen | nonoverlap_ns (ns) | 10 to 40 | 15.3 | 23.5 | 18.6 | 19.6 |
| gr_clockgen | logic_errors | 0 | 0 | 0 | 0 | 0 |

signoff judged the rows of the first two crossings and reported every one as met. The last two
columns carry no verdict. Every figure in them with a limit in the table lies inside it, and the
VCM kick recovers within phase 1 in all four crossings.

The operating points of the settling bench converged by gmin stepping at all four crossings, with no transient fallback (run logs of the settling bench and of its reruns).

## 3 Findings

The figures of section 2 were taken with the OTA and gr_bias that preceded the redesign of the gr_integrator note, section 4. With those blocks every figure met its row at the first two crossings and lay inside its row's limit at the last two, but the OTA's half-gain levels at fast_low, 0.601 V and 2.108 V (`signoff sim signoff/guerun.toml ota_swing --corner fast --at vdd=3.0`), missed the integrator's excursion of ±0.853 V around VCM (1.352 V) by about 100 mV on each side, so the integrator did not work there. With the present OTA the same command puts them at 0.366 V and 2.358 V around a VCM of 1.389 V, 63.4 mV and 62.8 mV beyond the excursion with both trims in one cycle (rows ota_swing_low_fast_3v0 and ota_swing_high_fast_3v0). The block benches were run again at the four crossings with the present OTA and gr_bias
(`make crossings` on commit efb3803), and the settling and comparator benches again once the
settling bench carried the comparator and the comparator its own tail diode
(`python3 benches/crossings.py --bench settling --bench comparator` on commit 709ff6f). Every run
exited 0 and every row was met at the first two crossings, and the figures named in the
following table lie inside their rows' limits at all four. The first five rows come from the
second run and the last four from the first.

| figure | limit | slow_high | fast_low | slow_bcs | fast_wcs |
|---|---|---|---|---|---|
| settle_ns (ns) | ≤ 400 | 279.0 | 251.4 | 232.0 | 299.6 |
| pm_deg (deg) | ≥ 60 | 85.3 | 85.4 | 87.4 | 85.3 |
| pm1_deg (deg) | ≥ 45 | 60.1 | 60.9 | 59.7 | 61.3 |
| decision_ns (ns) | ≤ 50 | 0.82 | 1.06 | 0.99 | 0.86 |
| comparator supply (µA) | | 13.7 | 13.8 | 13.2 | 14.3 |
| VCM (V) | | 1.579 | 1.389 | 1.451 | 1.518 |
| VCM kick recovery (ns) | | 346 | 203 | 259 | 336 |
| bias start-up (µs) | | 1.009 | 1.008 | 1.003 | 1.015 |
| nonoverlap_ns (ns) | 10 to 40 | 15.3 | 23.5 | 18.6 | 19.6 |


The settling bench was run again at the four crossings on commit 0a18302, after it came to
measure both loop gains on copies of the extracted core (`python3 benches/crossings.py --bench
settling`). It exited 0, with every row met at the first two crossings, and its figures are
listed in the following table.

| figure | limit | slow_high | fast_low | slow_bcs | fast_wcs |
|---|---|---|---|---|---|
| settle_ns (ns) | ≤ 400 | 211.6 | 190.7 | 172.8 | 228.8 |
| pm_deg (deg) | ≥ 60 | 92.7 | 93.4 | 95.5 | 92.5 |
| unity_hz (MHz) | | 7.48 | 7.11 | 8.90 | 6.03 |
| pm1_deg (deg) | ≥ 45 | 51.0 | 51.3 | 51.0 | 51.4 |
| unity1_hz (MHz) | | 120.6 | 97.6 | 117.6 | 100.0 |

No loop deck needed the transient fallback, by the run logs of the loop decks and of their
reruns.
