# gr_bias

## 1 Design

gr_bias mirrors the 10 uA bench current into the gate voltages that every cell mirrors from, and
buffers the common-mode reference VCM. The netlist is `analog/gr_bias.spice`.

The IBIAS pin feeds a diode-connected NMOS of w = 10 um, l = 2 um, the nbias unit, and nbias is
taken from it through a 50 kOhm and 350 fF filter. One nbias unit sets the pbias unit (a PMOS of
w = 20 um, l = 2 um at 10 uA). The cascode gates come from narrow diodes at the same current,
1/7 of a unit for ncasc and 1/8 for pcasc, so the OTA's mirrors keep 0.3 V and 0.4 V across them.

VCM is taken from a rhigh divider with a diode in it, whose current density equals that of the
source follower. The follower's Vgs therefore cancels, and VCM follows the lower tap without a
loop. The follower carries 20 uA into 10 pF of cap_cmim, so a phase-1 charge kick settles well
within phase 1.

## 2 Results

No committed bench measures gr_bias alone yet. Its current is part of the conversion bench's
supply figure, and its VCM excursion over a conversion is printed there as vcm_step_mv. The cell
is budgeted at 75 uA including IBIAS.

## 3 Limitations

The VCM output resistance, its kick recovery and VCM across corners have not been measured by a
bench of their own. VCM falls with the cold process corner, so the integrator's lower swing
margin at 3.0 V must be read from the conversion bench's vout_min.
