gr_clockgen phases, level shifters and supply current
*-------------------------------------------------------------------------------
* clockgen.sp   gr_clockgen timing, logic and supply current
*-------------------------------------------------------------------------------

.param vhalf = {vdd/2}
.param dhalf = {vddd/2}

*-------------------------------------------------------------------------------
* Supplies
*-------------------------------------------------------------------------------
VDDA  vdda 0 {vdd}
VDDD  vddd 0 {vddd}

*-------------------------------------------------------------------------------
* Control inputs through the 2 kOhm drive of the logic
*-------------------------------------------------------------------------------
* Cycle k starts at the clk rise at 0.1 us + k us. Cycle 0 idles with run low,
* cycle 1 resets with dec 0 and cycle 2 has dec 1 with both trims active.
* run and rst change 5 ns after the clk rise, and the plate controls 5 ns after
* the clk fall of cycle 2, so a late output moved by them shows as an early
* crossing at that fall. With os_neg low and cr_neg high an active trim takes
* its select low.
VCLK  clk_s    0 PULSE(0 {vddd} 100n 0.2n 0.2n 499.8n 1u)
VRUN  run_s    0 PWL(0 0 1105n 0 1105.2n {vddd})
VRST  rst_s    0 PWL(0 0 1105n 0 1105.2n {vddd} 2105n {vddd} 2105.2n 0)
VREF  ref_s    0 PWL(0 0 2605n 0 2605.2n {vddd})
VTSL  tsl_s    0 PWL(0 {vddd} 2605n {vddd} 2605.2n 0)
VGSL  gsl_s    0 PWL(0 {vddd} 2605n {vddd} 2605.2n 0)
VHI   high_s   0 {vddd}
VLO   low_s    0 0

RCLK  clk_s    clk    2k
RRUN  run_s    run    2k
RRST  rst_s    rst    2k
RREF  ref_s    ref_on   2k
RTSL  tsl_s    trim_sel 2k
ROSN  low_s    os_neg   2k
RGSL  gsl_s    gain_sel 2k
RCRN  high_s   cr_neg   2k
RSL0  high_s   sel0   2k
RSL1  high_s   sel1   2k
RSL2  high_s   sel2   2k
RSL3  high_s   sel3   2k
RSL4  high_s   sel4   2k
RSL5  low_s    sel5   2k
RATB  high_s   atb_en 2k

*-------------------------------------------------------------------------------
* Comparator decision, held after the strobe
*-------------------------------------------------------------------------------
VDEC  dec_s    0 PWL(0 0 2180n 0 2181n {vdd} 3180n {vdd} 3181n 0)
RDEC  dec_s    dec    1k

*-------------------------------------------------------------------------------
* Device under test
*-------------------------------------------------------------------------------
XDUT clk run rst ref_on trim_sel os_neg gain_sel cr_neg sel0 sel1 sel2 sel3 sel4 sel5
+ atb_en dec decd strobe p1e p1eb p2e p2eb p1d p1db p2d p2db rs rsb s0 s0b s1 s1b s2 s2b s3 s3b
+ s4 s4b s5 s5b rpb rrn ctpb ctn cgpb cgn atbs atbsb vdda vddd 0 gr_clockgen

*-------------------------------------------------------------------------------
* Switch gate loads
*-------------------------------------------------------------------------------
CP1D  p1d    0 0.6p
CP1DB p1db   0 0.6p
CP2D  p2d    0 0.6p
CP2DB p2db   0 0.6p
CP1E  p1e    0 0.15p
CP1EB p1eb   0 0.15p
CP2E  p2e    0 0.15p
CP2EB p2eb   0 0.15p
CRS   rs     0 30f
CRSB  rsb    0 30f
CRPB  rpb    0 40f
CRRN  rrn    0 40f
CCTPB ctpb   0 15f
CCTN  ctn    0 15f
CCGPB cgpb   0 15f
CCGN  cgn    0 15f
CATB  atbs   0 40f
CATBB atbsb  0 40f
CS0   s0     0 60f
CS0B  s0b    0 60f
CS1   s1     0 60f
CS1B  s1b    0 60f
CS2   s2     0 60f
CS2B  s2b    0 60f
CS3   s3     0 60f
CS3B  s3b    0 60f
CS4   s4     0 60f
CS4B  s4b    0 60f
CS5   s5     0 60f
CS5B  s5b    0 60f
CSTR  strobe 0 20f
CDECD decd   0 10f

*-------------------------------------------------------------------------------
* Opening of phase 1 at the clk fall of cycle 2
*-------------------------------------------------------------------------------
* A transmission gate is open only once both of its gates have switched, and it
* starts to conduct at the first of them, so each gap is taken between those.
.meas tran f_p1e   when v(p1e)=vhalf   fall=1 td=2550n
.meas tran f_p1eb  when v(p1eb)=vhalf  rise=1 td=2550n
.meas tran f_p1d   when v(p1d)=vhalf   fall=1 td=2550n
.meas tran f_p1db  when v(p1db)=vhalf  rise=1 td=2550n
.meas tran f_rrn   when v(rrn)=vhalf   fall=1 td=2550n
.meas tran f_ctpb  when v(ctpb)=vhalf  rise=1 td=2550n
.meas tran f_cgpb  when v(cgpb)=vhalf  rise=1 td=2550n
.meas tran f_p2e   when v(p2e)=vhalf   rise=1 td=2550n
.meas tran f_p2eb  when v(p2eb)=vhalf  fall=1 td=2550n
.meas tran f_clk   when v(clk)=dhalf   fall=1 td=2550n

.meas tran f_early  param='max(f_p1e, f_p1eb)'
.meas tran f_lfirst param='min(min(f_p1d, f_p1db), min(f_rrn, min(f_ctpb, f_cgpb)))'
.meas tran f_llast  param='max(max(f_p1d, f_p1db), max(f_rrn, max(f_ctpb, f_cgpb)))'
.meas tran f_next   param='min(f_p2e, f_p2eb)'

*-------------------------------------------------------------------------------
* Opening of phase 2 at the clk rise of cycle 3
*-------------------------------------------------------------------------------
.meas tran r_p2e   when v(p2e)=vhalf   fall=1 td=3050n
.meas tran r_p2eb  when v(p2eb)=vhalf  rise=1 td=3050n
.meas tran r_p2d   when v(p2d)=vhalf   fall=1 td=3050n
.meas tran r_p2db  when v(p2db)=vhalf  rise=1 td=3050n
.meas tran r_rpb   when v(rpb)=vhalf   rise=1 td=3050n
.meas tran r_ctn   when v(ctn)=vhalf   fall=1 td=3050n
.meas tran r_cgn   when v(cgn)=vhalf   fall=1 td=3050n
.meas tran r_strb  when v(strobe)=vhalf rise=1 td=3050n
.meas tran r_p1e   when v(p1e)=vhalf   rise=1 td=3050n
.meas tran r_p1eb  when v(p1eb)=vhalf  fall=1 td=3050n
.meas tran r_clk   when v(clk)=dhalf   rise=1 td=3050n

.meas tran r_early  param='max(r_p2e, r_p2eb)'
.meas tran r_lfirst param='min(min(r_p2d, r_p2db), min(r_rpb, min(r_ctn, r_cgn)))'
.meas tran r_llast  param='max(max(r_p2d, r_p2db), max(r_rpb, max(r_ctn, r_cgn)))'
.meas tran r_next   param='min(r_p1e, r_p1eb)'

*-------------------------------------------------------------------------------
* Timing figures
*-------------------------------------------------------------------------------
.meas tran nonoverlap_ns       param='1e9*min(f_next - f_llast, r_next - r_llast)'
.meas tran nonoverlap_max_ns   param='1e9*max(f_next - f_llast, r_next - r_llast)'
.meas tran early_late_ns       param='1e9*min(f_lfirst - f_early, r_lfirst - r_early)'
.meas tran strobe_to_p1e_ns    param='1e9*(r_next - r_strb)'
.meas tran strobe_after_p2d_ns param='1e9*(r_strb - max(r_p2d, r_p2db))'
.meas tran strobe_after_late_ns param='1e9*(r_strb - r_llast)'
.meas tran shift_delay_ns      param='1e9*max(r_p1e - r_clk, f_p1e - f_clk)'

*-------------------------------------------------------------------------------
* Supply current over cycles 1 and 2
*-------------------------------------------------------------------------------
.meas tran i_vdda avg i(VDDA) from=1100n to=3100n
.meas tran i_vddd avg i(VDDD) from=1100n to=3100n
.meas tran supply_ua      param='-1e6*(i_vdda + i_vddd)'
.meas tran supply_vddd_ua param='-1e6*i_vddd'
.meas tran i_quiet avg i(VDDA) from=1300n to=1550n
.meas tran static_ua      param='-1e6*i_quiet'

*-------------------------------------------------------------------------------
* Idle cycle with run low
*-------------------------------------------------------------------------------
.meas tran idle_p2e_max   max v(p2e)    from=150n to=1090n
.meas tran idle_p2d_max   max v(p2d)    from=150n to=1090n
.meas tran idle_strobe_hi when v(strobe)=vhalf rise=1 td=50n
.meas tran idle_strobe_lo when v(strobe)=vhalf fall=1 td=550n
.meas tran idle_p2_v      param='idle_p2e_max + idle_p2d_max'
.meas tran idle_strobe_ns param='1e9*(idle_strobe_lo - idle_strobe_hi)'

*-------------------------------------------------------------------------------
* Logic levels inside the phases
*-------------------------------------------------------------------------------
* Each sample is compared with its expected level, and a miss counts as one.
.meas tran c0_rrn    find v(rrn) at=450n
.meas tran c0_rs     find v(rs) at=450n
.meas tran c0_ctpb   find v(ctpb) at=450n
.meas tran c0_cgpb   find v(cgpb) at=450n
.meas tran c0_s0     find v(s0) at=450n
.meas tran c0_s0b    find v(s0b) at=450n
.meas tran c0_s5     find v(s5) at=450n
.meas tran c0_s5b    find v(s5b) at=450n
.meas tran c0_atbs   find v(atbs) at=900n
.meas tran c0_atbsb  find v(atbsb) at=900n
.meas tran c0_rrn2   find v(rrn) at=900n
.meas tran c0_p2d    find v(p2d) at=900n
.meas tran c1_rs     find v(rs) at=1450n
.meas tran c1_rsb    find v(rsb) at=1450n
.meas tran c1_p1d    find v(p1d) at=1450n
.meas tran c1_p1db   find v(p1db) at=1450n
.meas tran c1_rrn    find v(rrn) at=1450n
.meas tran c1_rpb    find v(rpb) at=1450n
.meas tran c1_p2e    find v(p2e) at=1450n
.meas tran c1_atbs   find v(atbs) at=1450n
.meas tran c1_ctpb   find v(ctpb) at=1450n
.meas tran c1_ctn    find v(ctn) at=1450n
.meas tran c1_cgpb   find v(cgpb) at=1450n
.meas tran c1_cgn    find v(cgn) at=1450n
.meas tran c1_p2d2   find v(p2d) at=1900n
.meas tran c1_p2db2  find v(p2db) at=1900n
.meas tran c1_rpb2   find v(rpb) at=1900n
.meas tran c1_rrn2   find v(rrn) at=1900n
.meas tran c1_ctpb2  find v(ctpb) at=1900n
.meas tran c1_ctn2   find v(ctn) at=1900n
.meas tran c1_cgpb2  find v(cgpb) at=1900n
.meas tran c1_cgn2   find v(cgn) at=1900n
.meas tran c1_rs2    find v(rs) at=1900n
.meas tran c1_p1eb2  find v(p1eb) at=1900n
.meas tran c1_p1d2   find v(p1d) at=1900n
.meas tran c1_decd   find v(decd) at=1900n
.meas tran c2_rs     find v(rs) at=2450n
.meas tran c2_rrn    find v(rrn) at=2450n
.meas tran c2_rpb    find v(rpb) at=2450n
.meas tran c2_ctpb   find v(ctpb) at=2450n
.meas tran c2_cgpb   find v(cgpb) at=2450n
.meas tran c2_rpb2   find v(rpb) at=2900n
.meas tran c2_rrn2   find v(rrn) at=2900n
.meas tran c2_ctpb2  find v(ctpb) at=2900n
.meas tran c2_ctn2   find v(ctn) at=2900n
.meas tran c2_cgpb2  find v(cgpb) at=2900n
.meas tran c2_cgn2   find v(cgn) at=2900n
.meas tran c2_decd   find v(decd) at=2900n

.meas tran miss_c0a param='floor(abs(c0_rrn/vdd - 1) + 0.5) + floor(abs(c0_rs/vdd) + 0.5) + floor(abs(c0_ctpb/vdd) + 0.5) + floor(abs(c0_cgpb/vdd) + 0.5) + floor(abs(c0_s0/vdd - 1) + 0.5) + floor(abs(c0_s0b/vdd) + 0.5) + floor(abs(c0_s5/vdd) + 0.5) + floor(abs(c0_s5b/vdd - 1) + 0.5)'
.meas tran miss_c0b param='floor(abs(c0_atbs/vdd - 1) + 0.5) + floor(abs(c0_atbsb/vdd) + 0.5) + floor(abs(c0_rrn2/vdd) + 0.5) + floor(abs(c0_p2d/vdd) + 0.5)'
.meas tran miss_c1a param='floor(abs(c1_rs/vdd - 1) + 0.5) + floor(abs(c1_rsb/vdd) + 0.5) + floor(abs(c1_p1d/vdd - 1) + 0.5) + floor(abs(c1_p1db/vdd) + 0.5) + floor(abs(c1_rrn/vdd - 1) + 0.5) + floor(abs(c1_rpb/vdd - 1) + 0.5) + floor(abs(c1_p2e/vdd) + 0.5) + floor(abs(c1_atbs/vdd) + 0.5)'
.meas tran miss_c1b param='floor(abs(c1_ctpb/vdd) + 0.5) + floor(abs(c1_ctn/vdd) + 0.5) + floor(abs(c1_cgpb/vdd) + 0.5) + floor(abs(c1_cgn/vdd) + 0.5) + floor(abs(c1_p2d2/vdd - 1) + 0.5) + floor(abs(c1_p2db2/vdd) + 0.5) + floor(abs(c1_rpb2/vdd - 1) + 0.5) + floor(abs(c1_rrn2/vdd - 1) + 0.5)'
.meas tran miss_c1c param='floor(abs(c1_ctpb2/vdd) + 0.5) + floor(abs(c1_ctn2/vdd) + 0.5) + floor(abs(c1_cgpb2/vdd) + 0.5) + floor(abs(c1_cgn2/vdd) + 0.5) + floor(abs(c1_rs2/vdd) + 0.5) + floor(abs(c1_p1eb2/vdd - 1) + 0.5) + floor(abs(c1_p1d2/vdd) + 0.5) + floor(abs(c1_decd/vddd) + 0.5)'
.meas tran miss_c2a param='floor(abs(c2_rs/vdd) + 0.5) + floor(abs(c2_rrn/vdd - 1) + 0.5) + floor(abs(c2_rpb/vdd - 1) + 0.5) + floor(abs(c2_ctpb/vdd) + 0.5) + floor(abs(c2_cgpb/vdd) + 0.5) + floor(abs(c2_rpb2/vdd) + 0.5) + floor(abs(c2_rrn2/vdd) + 0.5) + floor(abs(c2_ctpb2/vdd - 1) + 0.5)'
.meas tran miss_c2b param='floor(abs(c2_ctn2/vdd - 1) + 0.5) + floor(abs(c2_cgpb2/vdd - 1) + 0.5) + floor(abs(c2_cgn2/vdd - 1) + 0.5) + floor(abs(c2_decd/vddd - 1) + 0.5)'
.meas tran logic_errors param='miss_c0a + miss_c0b + miss_c1a + miss_c1b + miss_c1c + miss_c2a + miss_c2b'

.control
set num_threads=1

* The direct operating point fails on the cross-coupled shifters, and the
* fallback costs half a minute, so gmin stepping starts at once.
option noopiter

tran 0.5n 3200n

* Batch mode would run the analysis a second time and void the param measures.
quit
.endc

.end
