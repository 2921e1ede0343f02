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
* Registered inputs change 5 ns after the clk rise.
VCLK  clk_s    0 PULSE(0 {vddd} 100n 0.2n 0.2n 499.8n 1u)
VRUN  run_s    0 PWL(0 0 1105n 0 1105.2n {vddd})
VRST  rst_s    0 PWL(0 0 1105n 0 1105.2n {vddd} 2105n {vddd} 2105.2n 0)
VREF  ref_s    0 PWL(0 0 1105n 0 1105.2n {vddd})
VOSE  ose_s    0 PWL(0 0 2105n 0 2105.2n {vddd} 3105n {vddd} 3105.2n 0)
VCRE  cre_s    0 PWL(0 0 1105n 0 1105.2n {vddd} 3105n {vddd} 3105.2n 0)
VHI   high_s   0 {vddd}
VLO   low_s    0 0

RCLK  clk_s    clk    2k
RRUN  run_s    run    2k
RRST  rst_s    rst    2k
RREF  ref_s    ref_en 2k
ROSE  ose_s    os_en  2k
ROSN  low_s    os_neg 2k
RCRE  cre_s    cr_en  2k
RCRN  high_s   cr_neg 2k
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
XDUT clk run rst ref_en os_en os_neg cr_en cr_neg sel0 sel1 sel2 sel3 sel4 sel5
+ atb_en dec decd strobe p1e p1eb p2e p2eb rs rsb in0 in0b in1 in1b in2 in2b in3 in3b in4 in4b
+ in5 in5b rn0 rn0b rn1 rn1b rn2 rn2b rn3 rn3b rn4 rn4b rn5 rn5b rp rpb rrn rrnb ctp ctpb ctn ctnb
+ cgp cgpb cgn cgnb atbs atbsb vdda vddd 0 gr_clockgen

*-------------------------------------------------------------------------------
* Switch gate loads
*-------------------------------------------------------------------------------
CP1E  p1e   0 0.5p
CP1EB p1eb  0 0.5p
CP2E  p2e   0 0.5p
CP2EB p2eb  0 0.5p
CSTR  strobe 0 0.2p
CRS   rs    0 0.2p
CRSB  rsb   0 0.2p
CIN0  in0   0 0.2p
CIN0B in0b  0 0.2p
CIN1  in1   0 0.2p
CIN1B in1b  0 0.2p
CIN2  in2   0 0.2p
CIN2B in2b  0 0.2p
CIN3  in3   0 0.2p
CIN3B in3b  0 0.2p
CIN4  in4   0 0.2p
CIN4B in4b  0 0.2p
CIN5  in5   0 0.2p
CIN5B in5b  0 0.2p
CRN0  rn0   0 0.2p
CRN0B rn0b  0 0.2p
CRN1  rn1   0 0.2p
CRN1B rn1b  0 0.2p
CRN2  rn2   0 0.2p
CRN2B rn2b  0 0.2p
CRN3  rn3   0 0.2p
CRN3B rn3b  0 0.2p
CRN4  rn4   0 0.2p
CRN4B rn4b  0 0.2p
CRN5  rn5   0 0.2p
CRN5B rn5b  0 0.2p
CRP   rp    0 0.2p
CRPB  rpb   0 0.2p
CRRN  rrn   0 0.2p
CRRNB rrnb  0 0.2p
CCTP  ctp   0 0.2p
CCTPB ctpb  0 0.2p
CCTN  ctn   0 0.2p
CCTNB ctnb  0 0.2p
CCGP  cgp   0 0.2p
CCGPB cgpb  0 0.2p
CCGN  cgn   0 0.2p
CCGNB cgnb  0 0.2p
CATB  atbs  0 0.2p
CATBB atbsb 0 0.2p
CDECD decd  0 10f

*-------------------------------------------------------------------------------
* Opening of phase 1 at the clk fall of cycle 2
*-------------------------------------------------------------------------------
* A transmission gate is open only once both of its gates have switched, and it
* starts to conduct at the first of them, so each gap is taken between those.
.meas tran f_p1e   when v(p1e)=vhalf   fall=1 td=2550n
.meas tran f_p1eb  when v(p1eb)=vhalf  rise=1 td=2550n
.meas tran f_in0   when v(in0)=vhalf   fall=1 td=2550n
.meas tran f_in0b  when v(in0b)=vhalf  rise=1 td=2550n
.meas tran f_rrn   when v(rrn)=vhalf   fall=1 td=2550n
.meas tran f_rrnb  when v(rrnb)=vhalf  rise=1 td=2550n
.meas tran f_ctp   when v(ctp)=vhalf   fall=1 td=2550n
.meas tran f_ctpb  when v(ctpb)=vhalf  rise=1 td=2550n
.meas tran f_cgp   when v(cgp)=vhalf   fall=1 td=2550n
.meas tran f_cgpb  when v(cgpb)=vhalf  rise=1 td=2550n
.meas tran f_p2e   when v(p2e)=vhalf   rise=1 td=2550n
.meas tran f_p2eb  when v(p2eb)=vhalf  fall=1 td=2550n
.meas tran f_clk   when v(clk)=dhalf   fall=1 td=2550n

.meas tran f_early param='max(f_p1e, f_p1eb)'
.meas tran f_lfirst param='min(min(min(f_in0, f_in0b), min(f_rrn, f_rrnb)), min(min(f_ctp, f_ctpb), min(f_cgp, f_cgpb)))'
.meas tran f_llast param='max(max(max(f_in0, f_in0b), max(f_rrn, f_rrnb)), max(max(f_ctp, f_ctpb), max(f_cgp, f_cgpb)))'
.meas tran f_next param='min(f_p2e, f_p2eb)'

*-------------------------------------------------------------------------------
* Opening of phase 2 at the clk rise of cycle 3
*-------------------------------------------------------------------------------
.meas tran r_p2e   when v(p2e)=vhalf   fall=1 td=3050n
.meas tran r_p2eb  when v(p2eb)=vhalf  rise=1 td=3050n
.meas tran r_rn0   when v(rn0)=vhalf   fall=1 td=3050n
.meas tran r_rn0b  when v(rn0b)=vhalf  rise=1 td=3050n
.meas tran r_rp    when v(rp)=vhalf    fall=1 td=3050n
.meas tran r_rpb   when v(rpb)=vhalf   rise=1 td=3050n
.meas tran r_ctn   when v(ctn)=vhalf   fall=1 td=3050n
.meas tran r_ctnb  when v(ctnb)=vhalf  rise=1 td=3050n
.meas tran r_cgn   when v(cgn)=vhalf   fall=1 td=3050n
.meas tran r_cgnb  when v(cgnb)=vhalf  rise=1 td=3050n
.meas tran r_strb  when v(strobe)=vhalf rise=1 td=3050n
.meas tran r_p1e   when v(p1e)=vhalf   rise=1 td=3050n
.meas tran r_p1eb  when v(p1eb)=vhalf  fall=1 td=3050n
.meas tran r_clk   when v(clk)=dhalf   rise=1 td=3050n

.meas tran r_early param='max(r_p2e, r_p2eb)'
.meas tran r_lfirst param='min(min(min(r_rn0, r_rn0b), min(r_rp, r_rpb)), min(min(r_ctn, r_ctnb), min(r_cgn, r_cgnb)))'
.meas tran r_llast param='max(max(max(r_rn0, r_rn0b), max(r_rp, r_rpb)), max(max(r_ctn, r_ctnb), max(r_cgn, r_cgnb)))'
.meas tran r_next param='min(r_p1e, r_p1eb)'

*-------------------------------------------------------------------------------
* Timing figures
*-------------------------------------------------------------------------------
.meas tran nonoverlap_ns     param='1e9*min(f_next - f_llast, r_next - r_llast)'
.meas tran nonoverlap_max_ns param='1e9*max(f_next - f_llast, r_next - r_llast)'
.meas tran early_late_ns     param='1e9*min(f_lfirst - f_early, r_lfirst - r_early)'
.meas tran strobe_to_p1e_ns  param='1e9*(r_next - r_strb)'
.meas tran strobe_after_p2d_ns param='1e9*(r_strb - r_llast)'
.meas tran shift_delay_ns    param='1e9*max(r_p1e - r_clk, f_p1e - f_clk)'

*-------------------------------------------------------------------------------
* Supply current over cycles 1 and 2
*-------------------------------------------------------------------------------
.meas tran i_vdda avg i(VDDA) from=1100n to=3100n
.meas tran i_vddd avg i(VDDD) from=1100n to=3100n
.meas tran supply_ua  param='-1e6*(i_vdda + i_vddd)'
.meas tran supply_vddd_ua param='-1e6*i_vddd'
.meas tran i_quiet avg i(VDDA) from=1300n to=1550n
.meas tran static_ua param='-1e6*i_quiet'

*-------------------------------------------------------------------------------
* Idle cycle with run low
*-------------------------------------------------------------------------------
.meas tran idle_p2e_max  max v(p2e)    from=150n to=1090n
.meas tran idle_rn0_max  max v(rn0)    from=150n to=1090n
.meas tran idle_strobe_hi when v(strobe)=vhalf rise=1 td=50n
.meas tran idle_strobe_lo when v(strobe)=vhalf fall=1 td=550n
.meas tran idle_p2_v     param='idle_p2e_max + idle_rn0_max'
.meas tran idle_strobe_ns param='1e9*(idle_strobe_lo - idle_strobe_hi)'

*-------------------------------------------------------------------------------
* Logic levels inside the phases
*-------------------------------------------------------------------------------
* Each sample is compared with its expected level, and a miss counts as one.
.meas tran c0_in0  find v(in0)  at=450n
.meas tran c0_atb  find v(atbs) at=900n
.meas tran c0_rrn  find v(rrn)  at=900n
.meas tran c0_rs   find v(rs)   at=450n
.meas tran c1_rs   find v(rs)   at=1450n
.meas tran c1_in0  find v(in0)  at=1450n
.meas tran c1_in5  find v(in5)  at=1450n
.meas tran c1_rn0  find v(rn0)  at=1450n
.meas tran c1_rn5  find v(rn5)  at=1450n
.meas tran c1_rrn  find v(rrn)  at=1450n
.meas tran c1_atb  find v(atbs) at=1450n
.meas tran c1_p2e  find v(p2e)  at=1450n
.meas tran c1_rp   find v(rp)   at=1900n
.meas tran c1_rrn2 find v(rrn)  at=1900n
.meas tran c1_ctp  find v(ctp)  at=1900n
.meas tran c1_ctn  find v(ctn)  at=1900n
.meas tran c1_cgn  find v(cgn)  at=1900n
.meas tran c1_cgp  find v(cgp)  at=1900n
.meas tran c1_rn02 find v(rn0)  at=1900n
.meas tran c1_rn52 find v(rn5)  at=1900n
.meas tran c1_in02 find v(in0)  at=1900n
.meas tran c1_rs2  find v(rs)   at=1900n
.meas tran c1_p1eb find v(p1eb) at=1900n
.meas tran c1_dec  find v(decd) at=1900n
.meas tran c2_rp   find v(rp)   at=2900n
.meas tran c2_rrn  find v(rrn)  at=2900n
.meas tran c2_ctp  find v(ctp)  at=2900n
.meas tran c2_ctn  find v(ctn)  at=2900n
.meas tran c2_cgn  find v(cgn)  at=2900n
.meas tran c2_cgp  find v(cgp)  at=2900n
.meas tran c2_rs   find v(rs)   at=2450n
.meas tran c2_dec  find v(decd) at=2900n

.meas tran miss_c0 param='floor(abs(c0_in0/vdd - 1) + 0.5) + floor(abs(c0_atb/vdd - 1) + 0.5) + floor(abs(c0_rrn/vdd) + 0.5) + floor(abs(c0_rs/vdd) + 0.5)'
.meas tran miss_c1 param='floor(abs(c1_rs/vdd - 1) + 0.5) + floor(abs(c1_in0/vdd - 1) + 0.5) + floor(abs(c1_in5/vdd) + 0.5) + floor(abs(c1_rn0/vdd) + 0.5) + floor(abs(c1_rn5/vdd - 1) + 0.5) + floor(abs(c1_rrn/vdd - 1) + 0.5) + floor(abs(c1_atb/vdd) + 0.5) + floor(abs(c1_p2e/vdd) + 0.5)'
.meas tran miss_c1b param='floor(abs(c1_rp/vdd) + 0.5) + floor(abs(c1_rrn2/vdd - 1) + 0.5) + floor(abs(c1_ctp/vdd - 1) + 0.5) + floor(abs(c1_ctn/vdd) + 0.5) + floor(abs(c1_cgn/vdd) + 0.5) + floor(abs(c1_cgp/vdd - 1) + 0.5) + floor(abs(c1_rn02/vdd - 1) + 0.5) + floor(abs(c1_rn52/vdd - 1) + 0.5) + floor(abs(c1_in02/vdd) + 0.5) + floor(abs(c1_rs2/vdd) + 0.5) + floor(abs(c1_p1eb/vdd - 1) + 0.5) + floor(abs(c1_dec/vddd) + 0.5)'
.meas tran miss_c2 param='floor(abs(c2_rp/vdd - 1) + 0.5) + floor(abs(c2_rrn/vdd) + 0.5) + floor(abs(c2_ctp/vdd) + 0.5) + floor(abs(c2_ctn/vdd - 1) + 0.5) + floor(abs(c2_cgn/vdd - 1) + 0.5) + floor(abs(c2_cgp/vdd) + 0.5) + floor(abs(c2_rs/vdd) + 0.5) + floor(abs(c2_dec/vddd - 1) + 0.5)'
.meas tran logic_errors param='miss_c0 + miss_c1 + miss_c1b + miss_c2'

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
