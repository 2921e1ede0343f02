cycle: integrator over five phase cycles, zero input, reference, input kick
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

* zero input until input_at, then input_v, both set by the model's parameters
VIN    vin_src 0 pwl(0 0 {input_at} 0 {input_at + 2e-9} {input_v})
RIN    vin_src vin 1k
CIN    vin 0 2p

CATB   atb 0 10p
RATB   atb 0 10meg

* The level shifters' operating point failed at one slow mismatch sample with
* every stepping method; 1 TOhm from each node to ground lets it converge and
* moves less than 1 aC a cycle.
.options rshunt=1e12
