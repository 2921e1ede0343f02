ota: integrator OTA input against output level, DC
*-------------------------------------------------------------------------------
* ota.sp   OTA transfer across its output swing
*-------------------------------------------------------------------------------

*-------------------------------------------------------------------------------
* Supplies and bias
*-------------------------------------------------------------------------------
VDDA   vdda 0 {vdd}
IBIAS  0 ibias 10u
RBIAS  ibias 0 10meg
CBIAS  ibias 0 1p
VSTB   strobe 0 0

*-------------------------------------------------------------------------------
* OTA copy with a level servo
*-------------------------------------------------------------------------------
* The copy is the schematic amplifier. At DC it equals the extracted one,
* because the extraction adds capacitance only.
XOTA   inm vcm out nbias ncasc pbias pcasc vdda 0 gr_integrator_ota
VLEVEL out inm dc 0
CLOAD  out 0 60f

.control
set num_threads=1
dc vlevel -1.5 1.7 0.02
let input = v(inm) - v(vcm)
wrdata ota.txt v(out) input
quit
.endc
.end
