*-------------------------------------------------------------------------------
* guerun.spice   converter top level, cells and control
*-------------------------------------------------------------------------------
.subckt guerun vdda vddd vss vin vrefp vrefn ibias atb clk rst_n start
+ range0 range1 range2 range3
+ trim_os0 trim_os1 trim_os2 trim_os3 trim_os4 trim_os5 trim_os6 trim_os7 trim_os8
+ trim_cr0 trim_cr1 trim_cr2 trim_cr3 trim_cr4 trim_cr5 trim_cr6
+ atb_en code0 code1 code2 code3 code4 code5 code6 code7 done busy

*-------------------------------------------------------------------------------
* Control logic
*-------------------------------------------------------------------------------
XCTRL  clk rst_n start range0 range1 range2 range3
+ trim_os0 trim_os1 trim_os2 trim_os3 trim_os4 trim_os5 trim_os6 trim_os7 trim_os8
+ trim_cr0 trim_cr1 trim_cr2 trim_cr3 trim_cr4 trim_cr5 trim_cr6
+ atb_en decd run rst ref_on trim_sel os_neg gain_sel cr_neg sel0 sel1 sel2 sel3 sel4 sel5
+ atb_on code0 code1 code2 code3 code4 code5 code6 code7 done busy vddd vss guerun_ctrl

*-------------------------------------------------------------------------------
* Phase generator
*-------------------------------------------------------------------------------
XCLK   clk run rst ref_on trim_sel os_neg gain_sel cr_neg sel0 sel1 sel2 sel3 sel4 sel5 atb_on
+ dec decd strobe p1e p1eb p2e p2eb p1d p1db p2d p2db rs rsb
+ s0 s0b s1 s1b s2 s2b s3 s3b s4 s4b s5 s5b
+ rpb rrn ctpb ctn cgpb cgn atbs atbsb
+ vdda vddd vss gr_clockgen

*-------------------------------------------------------------------------------
* Bias and common mode
*-------------------------------------------------------------------------------
XBIAS  ibias vcm nbias ncasc pbias pcasc vdda vss gr_bias

*-------------------------------------------------------------------------------
* Integrator core
*-------------------------------------------------------------------------------
XINT   vin vrefp vrefn vcm vout atb
+ p1e p1eb p2e p2eb p1d p1db p2d p2db rs rsb
+ s0 s0b s1 s1b s2 s2b s3 s3b s4 s4b s5 s5b
+ rpb rrn ctpb ctn cgpb cgn atbs atbsb
+ nbias ncasc pbias pcasc vdda vss gr_integrator

*-------------------------------------------------------------------------------
* Comparator
*-------------------------------------------------------------------------------
XCMP   vout vcm strobe dec pbias vdda vss gr_comparator

* estimated wire loads between cells
CWVCM  vcm    vss 80f
CWOUT  vout   vss 30f
CWDEC  dec    vss 15f
CWSTR  strobe vss 15f
CWNB   nbias  vss 40f
.ends guerun
