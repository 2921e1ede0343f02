comparator_offset: gr_comparator preamplifier balance point, DC
*-------------------------------------------------------------------------------
* comparator_offset.sp   comparator input offset
*-------------------------------------------------------------------------------

*-------------------------------------------------------------------------------
* Supplies and bias
*-------------------------------------------------------------------------------
VDDA   vdda 0 {vdd}
IBIAS  0 ibias 10u
RBIAS  ibias 0 10meg
CBIAS  ibias 0 1p

*-------------------------------------------------------------------------------
* Input swept about the buffered VCM, latch held in precharge
*-------------------------------------------------------------------------------
VSLOPE slope 0 dc 0
BCIN   cin_src 0 v = v(vcm) + v(slope)
RCIN   cin_src cin 1k
VSTR   strobe_src 0 dc 0
RSTR   strobe_src strobe 200
CDEC   dec 0 25f

.meas dc balance_v when v(xcmp.outp)=v(xcmp.outn)

.control
set num_threads=1
dc vslope -40m 40m 0.2m
quit
.endc
.end
