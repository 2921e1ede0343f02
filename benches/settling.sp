settling: integrator step response on the narrowest range
*-------------------------------------------------------------------------------
* settling.sp   integrator settling, range 8
*-------------------------------------------------------------------------------

*-------------------------------------------------------------------------------
* Supplies, bias, references
*-------------------------------------------------------------------------------
VDDA   vdda 0 {vdd}
IBIAS  0 ibias 10u
RBIAS  ibias 0 10meg
CBIAS  ibias 0 1p

XBIAS  ibias vcm nbias ncasc pbias pcasc vdda 0 gr_bias

VREFP  refp_src 0 2.56
RREFP  refp_src vrefp 50
VREFN  refn_src 0 0
RREFN  refn_src vrefn 50

* input: full scale of range 8 (0.16 V) in cycle 1 only
VIN    vin_src 0 pwl(0 0 2000n 0 2010n 0.16 4000n 0.16 4010n 0)
RIN    vin_src vin 1k
CIN    vin 0 2p

*-------------------------------------------------------------------------------
* Phase drive, 1 ns edges through 200 Ohm
*-------------------------------------------------------------------------------
.param tr=1n
* The run starts inside phase 1 with C_O reset, so every node has a DC path.
* Phase 2 lasts 1.48 us in a 2 us cycle, so VOUT reaches the level it settles to
* and the settling time is read against that level, not against the end of a
* 1 MHz phase 2.
VP1E   p1e_s  0 pulse({vdd} 0 500n {tr} {tr} 1519n 2u)
VP1EB  p1eb_s 0 pulse(0 {vdd} 500n {tr} {tr} 1519n 2u)
VP1D   p1d_s  0 pulse({vdd} 0 505n {tr} {tr} 1519n 2u)
VP2E   p2e_s  0 pulse(0 {vdd} 520n {tr} {tr} 1479n 2u)
VP2EB  p2eb_s 0 pulse({vdd} 0 520n {tr} {tr} 1479n 2u)
VP1DB  p1db_s 0 pulse(0 {vdd} 505n {tr} {tr} 1519n 2u)
VP2D   p2d_s  0 pulse(0 {vdd} 525n {tr} {tr} 1479n 2u)
VP2DB  p2db_s 0 pulse({vdd} 0 525n {tr} {tr} 1479n 2u)
RP1E   p1e_s  p1e  200
RP1EB  p1eb_s p1eb 200
RP1D   p1d_s  p1d  200
RP2E   p2e_s  p2e  200
RP2EB  p2eb_s p2eb 200
RP2D   p2d_s  p2d  200
RP1DB  p1db_s p1db 200
RP2DB  p2db_s p2db 200

* reset in cycle 0, reference in cycle 2
VRS    rs_s  0 pwl(0 {vdd} 500n {vdd} 501n 0)
VRSB   rsb_s 0 pwl(0 0 500n 0 501n {vdd})
VRPB   rpb_s 0 pwl(0 {vdd} 4525n {vdd} 4526n 0 6000n 0 6001n {vdd})
BRRN   rrn_s 0 v='v(p1d_s) + (time > 4500n && time < 6010n ? 0 : v(p2d_s))'
RRS    rs_s  rs  200
RRSB   rsb_s rsb 200
RRPB   rpb_s rpb 200
RRRN   rrn_s rrn 200

* every group selected, trims resting, test bus open
VHI    hi 0 {vdd}
VLO    lo 0 0

XDUT   vin vrefp vrefn vcm vout atb
+ p1e p1eb p2e p2eb p1d p1db p2d p2db rs rsb
+ hi lo hi lo hi lo hi lo hi lo hi lo
+ rpb rrn lo lo hi hi lo hi
+ nbias ncasc pbias pcasc vdda 0 gr_integrator

*-------------------------------------------------------------------------------
* Next stage
*-------------------------------------------------------------------------------
* The comparator is biased from the same line as in the top level, so a kick that
* it puts on a bias line reaches the OTA here too. It is strobed in phase 1, 2 ns
* after p2d falls, as gr_clockgen's request stage does.
VSTB   strobe_s 0 pulse(0 {vdd} 8n {tr} {tr} 480n 2u)
RSTB   strobe_s strobe 200
XCMP   vout vcm strobe dec pbias vdda 0 gr_comparator
CWOUT  vout 0 30f                                         $ top-level wire to the comparator
CWVCM  vcm 0 80f                                          $ top-level VCM wire
CWNB   nbias 0 40f                                        $ top-level nbias wire
CDEC   dec 0 20f                                          $ XDEC's gates and the top-level wire

* test bus
CATB   atb 0 2p
RATB   atb 0 10meg                                        $ probe input, the open test bus's only DC path

.control
set num_threads=1
tran 0.5n 6100n
write settling.raw v(vout)
* step up, cycle 1
meas tran v_start1 find v(vout) at=2515n
meas tran v_final1 find v(vout) at=3995n
let band1 = 0.001*abs(v_final1 - v_start1)
let err1 = abs(v(vout) - v_final1)
meas tran t_out1 when err1=$&band1 cross=LAST from=2520n to=3995n
* step down, cycle 2
meas tran v_start2 find v(vout) at=4515n
meas tran v_final2 find v(vout) at=5995n
let band2 = 0.001*abs(v_final2 - v_start2)
let err2 = abs(v(vout) - v_final2)
meas tran t_out2 when err2=$&band2 cross=LAST from=4520n to=5995n
let settle_up_ns = (t_out1 - 2520n)*1e9
let settle_down_ns = (t_out2 - 4520n)*1e9
let settle_ns = settle_up_ns
if settle_down_ns > settle_ns
  let settle_ns = settle_down_ns
end
let step_up_v = v_final1 - v_start1
let step_down_v = v_final2 - v_start2
print settle_up_ns settle_down_ns settle_ns step_up_v step_down_v
meas tran vout_min min v(vout) from=30n to=6100n
meas tran vout_max max v(vout) from=30n to=6100n
quit
.endc
.end
