cycle: integrator over eight phase cycles, zero input, reference, input kick
*-------------------------------------------------------------------------------
* cycle.sp   drift, reset release, reference step and VCM kick
*-------------------------------------------------------------------------------

*-------------------------------------------------------------------------------
* Supplies, bias, references
*-------------------------------------------------------------------------------
VDDA   vdda 0 {vdd}
IBIAS  0 ibias 10u
RBIAS  ibias 0 10meg
CBIAS  ibias 0 1p

VREFP  refp_src 0 2.56
RREFP  refp_src vrefp 50
VREFN  refn_src 0 0
RREFN  refn_src vrefn 50

* zero input until cycle 7, whose phase 1 samples kick_v
.param kick_v = 2.4
VIN    vin_src 0 pwl(0 0 7u 0 7.002u {kick_v})
RIN    vin_src vin 1k
CIN    vin 0 2p

CATB   atb 0 10p
RATB   atb 0 10meg

* The level shifters' operating point failed at one slow mismatch sample with
* every stepping method; 1 TOhm from each node to ground lets it converge and
* moves less than 1 aC a cycle.
.options rshunt=1e12
