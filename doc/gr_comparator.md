# gr_comparator

## 1 Design

gr_comparator decides at each strobe rise whether the integrator output (inp) lies above the common-mode reference VCM (inn), and holds the result on dec until the next strobe rise. It contains a static NMOS preamplifier with poly resistor loads, a StrongARM latch, two buffers and a NOR set-reset latch. The circuit is in `analog/gr_comparator.spice`, and each device carries the reason for its size.

The preamplifier's tail (w = 10 µm, l = 2 µm) carries 10 µA, mirrored four to one from a diode of its own (w = 2.5 µm) that a quarter pbias unit feeds with 2.5 µA. Its pair is sized at 0.52 µA/µm and L = 1 µm, where the gm/ID table gives 14.7 V⁻¹ at tt, so each side has about 73 µS. The rhigh loads of 100 kΩ give a differential gain of 7.7 at typical, 11.8 at slow and 4.8 at fast, with the output common mode 0.5 V below VDDA at typical and 0.74 V below at slow. The gain divides the latch's own offset and isolates inp and inn from the latch's kickback.

The tail node follows inp, so the tail device's gate-drain capacitance kicks its gate line whenever the integrator output moves. The tail therefore has a low-impedance diode of its own and does not share nbias, the OTA's filtered bias line, which recovers from such a kick in about 100 ns. Only a PMOS gate of the comparator sits on pbias, whose diode holds it.

While strobe is low, four PMOS switches precharge both latch outputs and both inner nodes to VDDA, so no state is carried from one decision to the next. The strobe rise turns on the tail switch, and the side whose preamplifier output is higher discharges first and is regenerated to ground. A latch output going low drives its buffer high and sets (setb low, dec high) or resets (resetb low, dec low) the SR latch. When the strobe falls, both buffers return low and the SR latch holds dec.

Both latch outputs are buffered because the gate charge of an SR latch input depends on the state that it holds. Driving the SR latch directly from the latch outputs biased every decision toward the previous one by more than the 1 mV overdrive.

## 2 Ports

The ports are listed in the following table, in the order of the subcircuit.

| port | direction | function |
|---|---|---|
| inp | in | integrator output, 0.4 V to VDDA − 0.4 V |
| inn | in | common-mode reference VCM from gr_bias |
| strobe | in | VDDA-level clock, evaluates on the rise and resets while low, about 15 fF of gate load |
| dec | out | VDDA level, high when inp was above inn at the last strobe rise, sized for 30 fF |
| pbias | in | gr_bias pbias gate, mirrored by a w = 5 µm, l = 2 µm PMOS into the tail diode |
| vdda, vss | supply | 3.0 V to 3.6 V and ground |

## 3 Operation

dec is valid about 1 ns after the strobe rise and stays valid until the next strobe rise, because the reset phase leaves the SR latch inputs inactive. The preamplifier and its tail diode draw about 13 µA at all times (13.3 µA in an operating point of the comparator testbench at typical, run by hand from its `signoff sim` folder at commit df2244c), and the latch and logic draw only switching current. The input capacitance at inp and at inn is 31 fF each, from an ac analysis at 1 MHz at the typical corner with both inputs at VCM, and is the same with strobe low or high.

The strobe edges reach inp through the preamplifier pair. With the 1 kΩ source of the testbench the kick on inp peaks at about 4 mV within a nanosecond of each strobe edge and is below 15 µV 10 ns later, before the phase 1 switches close. VCM moves by less than 0.3 mV.

## 4 Results

The comparator testbench (`benches/comparator.sp`) runs gr_bias with its 10 µA bench current, feeds inp through 1 kΩ from a stimulus that follows VCM, and loads dec with an sg13_hv inverter and 25 fF. Every 1 mV decision follows a 50 mV decision of the opposite sign. The decision time is taken from the strobe rise at VDDA/2 to dec crossing VDDA/2, and the supply current is the comparator's own average over two cycles at 1 MHz. The results on the schematic, with estimated wire loads, are listed in the following table (`signoff sim signoff/guerun.toml comparator` at commit df2244c, and the crossings from `benches/crossings.py` at commit 709ff6f).

| corner | VDDA (V) | temperature (°C) | +1 mV (ns) | −1 mV (ns) | supply (µA) |
|---|---|---|---|---|---|
| typical | 3.3 | 27 | 0.91 | 0.74 | 13.8 |
| slow | 3.0 | −40 | 0.98 | 0.78 | 13.2 |
| fast | 3.6 | 85 | 0.88 | 0.73 | 14.3 |
| slow, crossing | 3.6 | −40 | 0.82 | 0.66 | 13.7 |
| fast, crossing | 3.0 | 85 | 1.06 | 0.87 | 13.8 |

The specification's limit is 50 ns at ±1 mV at every corner, and the average supply budget is 40 µA. Outside the testbench, decisions at ±0.1 mV and ±0.2 mV, each after a 50 mV decision of the opposite sign, came out correct at the typical and slow corners, so the systematic offset and the memory of the last decision together stay below 0.1 mV.

## 5 Limitations

The offset under mismatch (within ±30 mV) has not been simulated yet, and neither has noise. The kickback was taken with the 1 kΩ testbench source in place of the OTA, whose output impedance at the strobe edges is not yet known.

## 6 Planted fault

The fault `tests/faults/weak_latch.patch` draws the regenerative NMOS pair at L = 30 µm in place of 0.45 µm. With it, the −1 mV decision at typical is lost and dec follows only at the next strobe (1036.9 ns), at fast the decision takes 60.2 ns, and at slow the +1 mV decision is lost within the run, so the row has no figure there. comparator_decision therefore fails at every corner (`signoff sim` of a patched copy at commit df2244c).
