* comparator.sp   gr_comparator decision time at 1 mV overdrive
*-------------------------------------------------------------------------------
* Supplies and bias
*-------------------------------------------------------------------------------
.param half = {vdd/2}
VDDA   vdda  0     dc {vdd}
VCMP   vdda  vddc  dc 0
IBIAS  0     ibias dc 10u
RBIAS  ibias 0     10meg
CBIAS  ibias 0     1p
Xbias  ibias vcm nbias ncasc pbias pcasc vdda 0 gr_bias

*-------------------------------------------------------------------------------
* Stimulus
*-------------------------------------------------------------------------------
* The overdrive is taken from the buffered VCM, so kickback onto it is not read as
* signal. Each 1 mV decision follows a 50 mV one of the other sign, and the last
* step gives tneg a late edge to find when the -1 mV decision is missed.
VSTEP  step  0     pwl(0 -50m 0.99u -50m 1u 1m 1.99u 1m 2u 50m 2.99u 50m 3u -1m 3.99u -1m 4u -50m)
BOTA   ota   0     v = v(vcm) + v(step)
ROTA   ota   inp   1k
VCLK   clock 0     pulse(0 {vdd} 0.3u 1n 1n 0.495u 1u)
RCLK   clock strobe 200

*-------------------------------------------------------------------------------
* Device under test and load
*-------------------------------------------------------------------------------
Xcmp   inp vcm strobe dec pbias vddc 0 gr_comparator

* Level-down inverter and gating logic
XNL    decl  dec   0     0    sg13_hv_nmos w=1u l=0.45u
XPL    decl  dec   vdda  vdda sg13_hv_pmos w=2.5u l=0.45u
CLOAD  dec   0     25f
CLDL   decl  0     5f

*-------------------------------------------------------------------------------
* Measures
*-------------------------------------------------------------------------------
.meas tran tpos trig v(strobe) val={half} rise=2 targ v(dec) val={half} rise=1 td=1.2u
.meas tran tneg trig v(strobe) val={half} rise=4 targ v(dec) val={half} fall=1 td=3.2u
.meas tran iavg avg i(VCMP) from=1.2u to=3.2u
.meas tran decision_pos_ns param='tpos*1e9'
.meas tran decision_neg_ns param='tneg*1e9'
.meas tran decision_ns param='max(tpos,tneg)*1e9'
.meas tran supply_ua param='iavg*1e6'

.control
set num_threads=1
save v(strobe) v(dec) v(inp) v(vcm) i(VCMP)
tran 0.1n 4.6u
quit
.endc
.end
