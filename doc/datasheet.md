# guerun datasheet

guerun is an 8-bit switched-capacitor integrating ADC for IHP SG13G2, delivered as a hard macro
built from sg13_hv devices. It converts 0 V to 2.56 V or a fraction of it, selected by the input
capacitor alone, so one converter serves sensors of nine different spans without an amplifier in
front. It runs from an analog supply of 3.0 V to 3.6 V and a logic supply of 1.08 V to 1.32 V
between −40 °C and 85 °C, and a conversion takes 256 cycles of a 1 MHz clock. Offset and
reference gain are trimmed through static pins, and the integrator's levels before and after a
conversion can be read at the analog test pin ATB.

## 1 Pins

The pins are listed in the following table.

| pin | direction | domain | function |
|---|---|---|---|
| VDDA | supply | | analog supply, 3.0 V to 3.6 V |
| VDDD | supply | | logic supply, 1.08 V to 1.32 V |
| VSS | supply | | ground of both supplies |
| VIN | in | analog | input, 0 V to the span of the selected range, from a source of up to 1 kΩ |
| VREFP | in | analog | reference, 2.56 V |
| VREFN | in | analog | reference ground and input zero, 0 V |
| IBIAS | in | analog | bias current, 10 µA into the macro |
| ATB | out | analog | integrator output while no conversion runs and atb_en is high, load up to 10 pF |
| clk | in | VDDD | 1 MHz clock, 50 % duty cycle |
| rst_n | in | VDDD | asynchronous reset, active low |
| start | in | VDDD | sampled on the clk rise; held high for back-to-back conversions |
| range[3:0] | in | VDDD | input range, static during a conversion |
| trim_os[8:0] | in | VDDD | offset trim, sign in bit 8, static |
| trim_cr[6:0] | in | VDDD | reference gain trim, sign in bit 6, static |
| atb_en | in | VDDD | connects the integrator to ATB between conversions |
| code[7:0] | out | VDDD | result, valid from the done pulse until the next one |
| done | out | VDDD | one-cycle pulse after the last cycle |
| busy | out | VDDD | high while a conversion runs |

## 2 Timing

A conversion starts at the first clk rise that finds start high. Cycle 0 resets the integrator
and forces its decision to 0, cycles 1 to 255 integrate, and done pulses for one clock period
256 cycles after the start edge, with the code. busy is high from the start edge until done.
The waveforms are shown below.

```
clk      _|‾‾‾‾|____|‾‾‾‾|____|‾‾‾‾|____ ... _|‾‾‾‾|____|‾‾‾‾|____
start    ‾‾‾‾‾‾‾‾‾‾‾‾\____________________ ...
busy     _|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾ ... ‾‾‾‾‾‾‾‾‾|__________
cycle      | 0 (reset) | 1        | 2     ...    | 255   |
done     ______________________________ ... _________|‾‾‾‾‾‾‾‾‾|__
code     ==============( previous )==== ... =========X( new )=====
```

Within a cycle phase 1 holds the input on the selected input capacitors while clk is high, and
phase 2 moves their charge into the integrator while clk is low. The comparator is strobed at
the clk rise, once the phase-2 switches have opened, and the phase-1 switches close 17 ns to 22
ns later. At the clk fall the phase-1 switches open, and the phase-2 switches close after a
non-overlap of 15 ns to 27 ns (clockgen testbench at six supply and process conditions). The
logic samples the decision at the clk fall and launches the reference and trim plate controls
there.

## 3 Transfer function

In every cycle k the integrator gains the charge C_I·(VIN − VREFN) and, when the decision d_k of
the integrator output against VCM was 1, loses C_R·(VREFP − VREFN). The code is the number of
cycles that removed the reference. The ideal code of range k with span S_k is

    code = ⌈255·VIN/S_k⌉,  clamped to 0 … 255,  1 LSB = S_k/255

The integrator level V_256 left after the last cycle holds the fraction of a code that the count
misses. The transfer error used throughout this datasheet is

    e = (255/256)·(code + (V_256 − V_0)/V_step) − 255·VIN/S_k,   V_step = V_R·C_R/C_O = 0.853 V

where V_0 is the level after the reset. An error |e| < 1 means that the code is at most one code
from the ideal one.

An input above the span reads 255 and an input below VREFN reads 0, and done comes on time. The
integrator then runs towards the rails, to 3.19 V with 3.0 V on range 0 and to 0.11 V with
−0.2 V, and the reset cycle of the next conversion restores it. In three conversions back to
back on range 0 at typical, of 3.0 V, −0.2 V and 1.28 V, each reset cycle brought the integrator
back within 0.1 mV of its reset level, and the third read code 127 with an error of −0.670 LSB,
0.0002 LSB from the same conversion alone (extracted, `make out-of-range` on the netlists of
commit 626d529, before the present OTA).

## 4 Ranges

The input capacitor C_I is chosen by range[3:0] from groups of a 350 fF unit, with C_R = 2 units
and C_O = 6 units. The ranges are listed in the following table. Codes 9 to 15 select range 0.

| range | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|---|
| gain C_I/C_R | 1 | 1.5 | 2 | 3 | 4 | 6 | 8 | 12 | 16 |
| C_I (units) | 2 | 3 | 4 | 6 | 8 | 12 | 16 | 24 | 32 |
| span (V) | 2.560 | 1.707 | 1.280 | 0.853 | 0.640 | 0.427 | 0.320 | 0.213 | 0.160 |
| LSB (mV) | 10.04 | 6.69 | 5.02 | 3.35 | 2.51 | 1.67 | 1.25 | 0.84 | 0.63 |

For a signal of span Δ, the range one step below the ideal gain 2.56 V/Δ is used, which loses
no span and at most 1 bit for 80 mV ≤ Δ ≤ 2.56 V (`model.ranges.select`).

## 5 Trim

All input units, C_R and both trim capacitors share one summing node, so the offset is the same
on every range and the range gains are capacitor ratios. One offset trim and one reference gain
trim therefore serve all nine ranges. Their resolution and range are listed in the following
table.

| pin | mechanism | step | range |
|---|---|---|---|
| trim_os | C_T = C_R/16 moved in M of the 256 cycles (M = bits 7:0) | 1/16 LSB | ±15.9 LSB |
| trim_cr | C_G = C_R/16 moved with the reference in k of 64 reference cycles (k = bits 5:0) | 1/1024 of C_R (0.098 %) | ±6.2 % |

Sign bit 1 of trim_os lowers the code, and sign bit 0 of trim_cr enlarges C_R and lowers the code.
The trim runs once at test, in these steps:

1. Set trim_os and trim_cr to 0 and atb_en high.
2. Pulse rst_n low, then read V_0 at ATB before start. Convert 20 LSB on range 8 (12.55 mV),
   and read code and V_256 at ATB after done. The transfer error of this conversion is the
   offset in LSB.
3. Pulse rst_n low again before reading V_0, because ATB holds the last conversion's V_256
   until a reset. Convert 224 LSB on range 0 (2.249 V) and read the same three values. Its
   error, less the offset, gives the gain error.
4. Set trim_os to the offset over 1/16 LSB and trim_cr to the gain error over 1/1024, both
   rounded, with their signs.
5. Check range 0 at 2.5 LSB and at 252.5 LSB, each conversion with its own rst_n pulse and V_0
   reading as in step 3. Both errors must lie within ±1 LSB.

Over 1,000 mismatch samples of the model at typical the procedure trimmed 997 within the limits
(99.7 %, worst code error 0.570 LSB, model of 3a594bd). The three others had offsets beyond the
trim range of ±15.88 LSB and were rejected (design failures, section 31). That model carried the
earlier OTA, whose offset sigma the present one halves, and the yield has not been run again.

A conversion whose residue (V_256 − V_0)/V_step leaves −1.06 … 1.06, or whose code reaches 0 or
255, has overloaded, and the procedure then stops without setting a pin. The procedure is
`model.trim.trim`, the same function on the model and on the transistors.

## 6 Characteristics

The rows of the specification are listed in the following table, with their limits and the
figure at each corner. Each figure names its netlist and the run that made it. Extracted means
the drawn integrator core extracted with its wiring capacitance and the other cells from their
schematics. CI means the whole of `.ci/run` on a clean clone of commit cc85d35, CI2 the same
on commit a8715e9 and CI3 the same on commit 3a594bd, which gave the same figures for every row
that they judged on unchanged netlists. CI8 is the same on commit 709ff6f, with the present
cells, whose settling bench loads VOUT with the comparator and measures the loop gain on copies
of the extracted core. Every figure in the table comes from CI8, and CI9, the same on commit
0018a10 with one comment changed, gave each of them to the last digit printed. The margin is the distance from
the worst corner to the nearest limit.

| row | limit | typical | slow | fast | margin | source, run |
|---|---|---|---|---|---|---|
| conversion error, 224 LSB, untrimmed (LSB) | ±2 | −0.669 | −0.403 | −1.009 | 0.991 | extracted, CI8 |
| code error after trim, range 0, 2.5 and 252.5 LSB (LSB) | ±1 | −0.125, −0.183 | −0.086, +0.082 | −0.139, −0.181 | 0.817 | extracted, CI8 |
| gain of ranges 1 to 8 against range 0, mean ± 3σ of 30 (%) | ±0.2 | 0.095 to 0.153 | | | 0.047 | extracted, CI8 |
| offset before trim, mean ± 3σ of 30 (mV, stretch) | ±10 | −5.61, +4.06 | | | 4.39 | extracted, CI8 |
| integrator settling to 0.1 %, comparator on VOUT (ns) | ≤ 400 | 267.9 | 282.8 | 246.3 | 117.2 | extracted, CI8 |
| integrator phase margin, phase 2 (deg) | ≥ 60 | 85.7 | 89.7 | 83.0 | 23.0 | extracted, loop broken at the OTA's inverting input, CI8 |
| comparator decision at ±1 mV (ns) | ≤ 50 | 0.91 | 0.98 | 0.88 | 49.0 | schematic, CI8 |
| supply current (mA) | ≤ 0.4 | 0.197 | 0.191 | 0.205 | 0.195 | extracted, CI8 |
| code error after trim, 5 inputs on 9 ranges, 10 samples (LSB) | ±1.5 | −0.128 to +0.426 | −0.189 to +0.391 | −0.162 to +0.443 | 1.057 | model, CI8 |
| INL of range 0 after trim, every code, 10 samples (LSB) | ±0.5 | −0.056 to +0.071 | −0.051 to +0.089 | −0.060 to +0.068 | 0.411 | model, CI8 |
| model minus transistors at 224 LSB on range 0 (LSB) | ±0.5 | +0.003 | +0.009 | +0.006 | 0.491 | model and extracted, CI8 |
| logic testbench, failed checks of 1,015 conversions | 0 | 0 | | | 0 | RTL in Icarus, CI8 |
| outputs unknown after reset (bits) | 0 | 0 | | | 0 | RTL in Icarus, CI8 |
| routed control logic, violations | 0 | 0 | | | 0 | OpenROAD flow, CI8 |
| control logic setup slack, slow and fast Liberty (ns) | ≥ 0 | 8.771, 9.367 | | | 8.771 | OpenROAD flow, 5 % derate, CI8 |
| control logic hold slack, slow and fast Liberty (ns) | ≥ 0 | 0.375, 0.128 | | | 0.128 | OpenROAD flow, 5 % derate, CI8 |

## 7 Supply current and conversion time

The macro draws 0.197 mA at typical from VDDA, VDDD and IBIAS together over a conversion (0.191
mA at slow and 0.205 mA at fast, extracted, CI8), of which the bias input is 0.010 mA. A
conversion takes 256 µs at 1 MHz from the start edge to done, and back-to-back conversions
follow every 256 cycles.

## 8 Curves

One conversion at typical is shown below, with 2.249 V (224 LSB) on range 0 (extracted,
conversion testbench, CI8).
The integrator ramps up by the input charge in every cycle and steps down by V_step when the
decision removes the reference.

![conversion](conversion_waveform.png)

The integrator's settling to a full-scale step on range 8 at the slow corner, with the comparator
on VOUT, is shown below (extracted, settling testbench, CI8).

![settling](settling_step.png)

The code error after trim of one mismatch sample at typical, on all nine ranges, is shown below
(model, first typical sample of CI8).

![code error](model_code_error.png)

The drawn integrator core, 196.9 µm by 284.7 µm, is shown below.

![layout](gr_integrator_layout.png)
