settling: integrator step response on the narrowest range, and its loop gain
*-------------------------------------------------------------------------------
* settling.sp   integrator settling and phase margin, range 8
*-------------------------------------------------------------------------------

*-------------------------------------------------------------------------------
* Supplies, bias, references
*-------------------------------------------------------------------------------
VDDA   vdda 0 {vdd}
IBIAS  0 ibias 10u
RBIAS  ibias 0 10meg
CBIAS  ibias 0 1p
* The loop-gain copy takes its amplifier and switch from the integrator netlist.
.include $ROOT/analog/gr_integrator.spice

XBIAS  ibias vcm nbias ncasc pbias pcasc vdda 0 gr_bias

VREFP  refp_src 0 2.56
RREFP  refp_src vrefp 50
VREFN  refn_src 0 0
RREFN  refn_src vrefn 50

* input: full scale of range 8 (0.16 V) in cycle 1 only
VIN    vin_src 0 pwl(0 0 1000n 0 1010n 0.16 2000n 0.16 2010n 0)
RIN    vin_src vin 1k
CIN    vin 0 2p

*-------------------------------------------------------------------------------
* Phase drive, 1 ns edges through 200 Ohm
*-------------------------------------------------------------------------------
.param tr=1n
* The run starts inside phase 1 with C_O reset, so every node has a DC path.
VP1E   p1e_s  0 pulse({vdd} 0 500n {tr} {tr} 519n 1u)
VP1EB  p1eb_s 0 pulse(0 {vdd} 500n {tr} {tr} 519n 1u)
VP1D   p1d_s  0 pulse({vdd} 0 505n {tr} {tr} 519n 1u)
VP2E   p2e_s  0 pulse(0 {vdd} 520n {tr} {tr} 479n 1u)
VP2EB  p2eb_s 0 pulse({vdd} 0 520n {tr} {tr} 479n 1u)
VP1DB  p1db_s 0 pulse(0 {vdd} 505n {tr} {tr} 519n 1u)
VP2D   p2d_s  0 pulse(0 {vdd} 525n {tr} {tr} 479n 1u)
VP2DB  p2db_s 0 pulse({vdd} 0 525n {tr} {tr} 479n 1u)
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
VRPB   rpb_s 0 pwl(0 {vdd} 2525n {vdd} 2526n 0 3000n 0 3001n {vdd})
BRRN   rrn_s 0 v='v(p1d_s) + (time > 2500n && time < 3010n ? 0 : v(p2d_s))'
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

* next stage: comparator input and test bus
CCMP   vout 0 60f
CATB   atb 0 2p
RATB   atb 0 10meg                                        $ probe input, the open test bus's only DC path

*-------------------------------------------------------------------------------
* Loop gain in phase 2, broken at the OTA input
*-------------------------------------------------------------------------------
* The feedback network repeats the core's phase-2 path: C_O, the closed top-plate
* switch and every capacitor on T with its bottom plate at VREFN. The break sits at
* the OTA's gate, so the output still carries its real load.
XOTAL  inml vcm outl nbias ncasc pbias pcasc vdda 0 gr_integrator_ota
LBRK   vgl inml 1e6
CBRK   inml stim 1
VSTIM  stim 0 dc 0 ac 1
* RDC is 100 MOhm, because with 1 GOhm the operating point at ss, -40 C and 3.6 V
* fell back to a transient and left this copy railed. Its corner with C_O sits
* near 760 Hz, far below the crossover.
RDC    outl vgl 100meg
XCOL0  vgl outl cap_cmim w=15.22u l=15.22u
XCOL1  vgl outl cap_cmim w=15.22u l=15.22u
XCOL2  vgl outl cap_cmim w=15.22u l=15.22u
XCOL3  vgl outl cap_cmim w=15.22u l=15.22u
XCOL4  vgl outl cap_cmim w=15.22u l=15.22u
XCOL5  vgl outl cap_cmim w=15.22u l=15.22u
XSWL   topl vgl hi lo vdda 0 gr_integrator_tg wn=8u wp=16u
XCTL   topl 0 cap_cmim w=89.4u l=89.4u                    $ 12.0 pF, all of T
CWTL   topl 0 200f
CWGL   vgl 0 40f
CWOL   outl 0 60f
CCMPL  outl 0 60f

*-------------------------------------------------------------------------------
* Loop gain in phase 1, broken at the OTA input
*-------------------------------------------------------------------------------
* In phase 1 VG sees C_O alone, with both top-plate switches of T open on its
* side, so the feedback factor is near 1 and the OTA drives only its own load.
XOTA1  inm1 vcm out1 nbias ncasc pbias pcasc vdda 0 gr_integrator_ota
LBRK1  vg1 inm1 1e6
CBRK1  inm1 stim1 1
VSTIM1 stim1 0 dc 0 ac 1
RDC1   out1 vg1 100meg
XCO10  vg1 out1 cap_cmim w=15.22u l=15.22u
XCO11  vg1 out1 cap_cmim w=15.22u l=15.22u
XCO12  vg1 out1 cap_cmim w=15.22u l=15.22u
XCO13  vg1 out1 cap_cmim w=15.22u l=15.22u
XCO14  vg1 out1 cap_cmim w=15.22u l=15.22u
XCO15  vg1 out1 cap_cmim w=15.22u l=15.22u
XSW1   vcm vg1 lo hi vdda 0 gr_integrator_tg wn=8u wp=16u   $ T side held at VCM
XRST1  vg1 out1 lo hi vdda 0 gr_integrator_tg wn=2u wp=4u   $ reset switch, open
CWG1   vg1 0 40f
CWO1   out1 0 60f
CCMP1  out1 0 60f

.control
set num_threads=1
tran 0.5n 3100n
write settling.raw v(vout)
* step up, cycle 1
meas tran v_start1 find v(vout) at=1515n
meas tran v_final1 find v(vout) at=1995n
let band1 = 0.001*abs(v_final1 - v_start1)
let err1 = abs(v(vout) - v_final1)
meas tran t_out1 when err1=$&band1 cross=LAST from=1520n to=1995n
* step down, cycle 2
meas tran v_start2 find v(vout) at=2515n
meas tran v_final2 find v(vout) at=2995n
let band2 = 0.001*abs(v_final2 - v_start2)
let err2 = abs(v(vout) - v_final2)
meas tran t_out2 when err2=$&band2 cross=LAST from=2520n to=2995n
let settle_up_ns = (t_out1 - 1520n)*1e9
let settle_down_ns = (t_out2 - 2520n)*1e9
let settle_ns = settle_up_ns
if settle_down_ns > settle_ns
  let settle_ns = settle_down_ns
end
let step_up_v = v_final1 - v_start1
let step_down_v = v_final2 - v_start2
print settle_up_ns settle_down_ns settle_ns step_up_v step_down_v
meas tran vout_min min v(vout) from=30n to=3100n
meas tran vout_max max v(vout) from=30n to=3100n
ac dec 20 100 1g
let loop_db = db(v(vgl)/v(inml))
let loop_deg = 180/pi*cph(-v(vgl)/v(inml))
meas ac loop_dc_db find loop_db at=1k
meas ac unity_hz when loop_db=0
meas ac phase_at_unity find loop_deg when loop_db=0
let pm_deg = 180 + phase_at_unity
print pm_deg unity_hz loop_dc_db
let loop1_db = db(v(vg1)/v(inm1))
let loop1_deg = 180/pi*cph(-v(vg1)/v(inm1))
meas ac loop1_dc_db find loop1_db at=1k
meas ac unity1_hz when loop1_db=0
meas ac phase1_at_unity find loop1_deg when loop1_db=0
let pm1_deg = 180 + phase1_at_unity
print pm1_deg unity1_hz loop1_dc_db
quit
.endc
.end
