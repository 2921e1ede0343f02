caps: capacitance from each bottom plate to T, read at 1 kHz
*-------------------------------------------------------------------------------
* caps.sp   group, reference and trim capacitances to T
*-------------------------------------------------------------------------------

*-------------------------------------------------------------------------------
* Supplies, bias, references
*-------------------------------------------------------------------------------
VDDA   vdda 0 {vdd}
IBIAS  0 ibias 10u
RBIAS  ibias 0 10meg
CBIAS  ibias 0 1p

VREFP  refp_src 0 2.56 ac 1
RREFP  refp_src vrefp 50
VREFN  refn_src 0 0
RREFN  refn_src vrefn 50

VIN    vin_src 0 0 ac 1
RIN    vin_src vin 1k
CIN    vin 0 2p

* T is held at VCM through the phase-1 switch, and the current into VCM is
* read across a 100 Ohm sense resistor in the feed.
RSENSE vcm vcm_pin 100

CATB   atb 0 10p
RATB   atb 0 10meg
CDEC   dec 0 25f
