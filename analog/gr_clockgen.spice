*-------------------------------------------------------------------------------
* gr_clockgen.spice   level shifters and non-overlapping switch phases
*-------------------------------------------------------------------------------

*-------------------------------------------------------------------------------
* Basic gates on VDDA
*-------------------------------------------------------------------------------
.subckt gr_clockgen_inv a y vdd vss
XMN  y a vss vss sg13_hv_nmos w=0.5u l=0.45u     $ minimum logic stage
XMP  y a vdd vdd sg13_hv_pmos w=1u l=0.45u       $ twice the NMOS for equal edges
.ends gr_clockgen_inv

.subckt gr_clockgen_inv2 a y vdd vss
XMN  y a vss vss sg13_hv_nmos w=1u l=0.45u       $ predriver of a 0.15 or 0.6 pF stage
XMP  y a vdd vdd sg13_hv_pmos w=2u l=0.45u       $ twice the NMOS for equal edges
.ends gr_clockgen_inv2

.subckt gr_clockgen_nand2 a b y vdd vss
XMNA y  a x   vss sg13_hv_nmos w=1u l=0.45u      $ two in series, double width
XMNB x  b vss vss sg13_hv_nmos w=1u l=0.45u      $ two in series, double width
XMPA y  a vdd vdd sg13_hv_pmos w=1u l=0.45u      $ parallel, one inverter PMOS each
XMPB y  b vdd vdd sg13_hv_pmos w=1u l=0.45u      $ parallel, one inverter PMOS each
.ends gr_clockgen_nand2

.subckt gr_clockgen_nor2 a b y vdd vss
XMNA y  a vss vss sg13_hv_nmos w=0.5u l=0.45u    $ parallel, one inverter NMOS each
XMNB y  b vss vss sg13_hv_nmos w=0.5u l=0.45u    $ parallel, one inverter NMOS each
XMPA x  a vdd vdd sg13_hv_pmos w=2u l=0.45u      $ two in series, double width
XMPB y  b x   vdd sg13_hv_pmos w=2u l=0.45u      $ two in series, double width
.ends gr_clockgen_nor2

* y = not ((a1 or a2) and b)
.subckt gr_clockgen_oai21 a1 a2 b y vdd vss
XMNA1 y  a1 x   vss sg13_hv_nmos w=1u l=0.45u    $ two levels in series, double width
XMNA2 y  a2 x   vss sg13_hv_nmos w=1u l=0.45u    $ two levels in series, double width
XMNB  x  b  vss vss sg13_hv_nmos w=1u l=0.45u    $ two levels in series, double width
XMPA1 z  a1 vdd vdd sg13_hv_pmos w=2u l=0.45u    $ series pair, double width
XMPA2 y  a2 z   vdd sg13_hv_pmos w=2u l=0.45u    $ series pair, double width
XMPB  y  b  vdd vdd sg13_hv_pmos w=1u l=0.45u    $ single pull-up
.ends gr_clockgen_oai21

* y = not (a1 and a2 or b1 and b2)
.subckt gr_clockgen_aoi22 a1 a2 b1 b2 y vdd vss
XMNA1 y  a1 xa  vss sg13_hv_nmos w=1u l=0.45u    $ series pair, double width
XMNA2 xa a2 vss vss sg13_hv_nmos w=1u l=0.45u    $ series pair, double width
XMNB1 y  b1 xb  vss sg13_hv_nmos w=1u l=0.45u    $ series pair, double width
XMNB2 xb b2 vss vss sg13_hv_nmos w=1u l=0.45u    $ series pair, double width
XMPA1 z  a1 vdd vdd sg13_hv_pmos w=2u l=0.45u    $ two levels in series, double width
XMPA2 z  a2 vdd vdd sg13_hv_pmos w=2u l=0.45u    $ two levels in series, double width
XMPB1 y  b1 z   vdd sg13_hv_pmos w=2u l=0.45u    $ two levels in series, double width
XMPB2 y  b2 z   vdd sg13_hv_pmos w=2u l=0.45u    $ two levels in series, double width
.ends gr_clockgen_aoi22

* y = not ((a1 or a2) and (b1 or b2))
.subckt gr_clockgen_oai22 a1 a2 b1 b2 y vdd vss
XMNA1 y  a1 x   vss sg13_hv_nmos w=1u l=0.45u    $ two levels in series, double width
XMNA2 y  a2 x   vss sg13_hv_nmos w=1u l=0.45u    $ two levels in series, double width
XMNB1 x  b1 vss vss sg13_hv_nmos w=1u l=0.45u    $ two levels in series, double width
XMNB2 x  b2 vss vss sg13_hv_nmos w=1u l=0.45u    $ two levels in series, double width
XMPA1 za a1 vdd vdd sg13_hv_pmos w=2u l=0.45u    $ series pair, double width
XMPA2 y  a2 za  vdd sg13_hv_pmos w=2u l=0.45u    $ series pair, double width
XMPB1 zb b1 vdd vdd sg13_hv_pmos w=2u l=0.45u    $ series pair, double width
XMPB2 y  b2 zb  vdd sg13_hv_pmos w=2u l=0.45u    $ series pair, double width
.ends gr_clockgen_oai22

*-------------------------------------------------------------------------------
* Level shifter, VDDD to VDDA
*-------------------------------------------------------------------------------
* The second NMOS has its gate on VDDD and its source on the input, so it
* conducts only while the input is low and no VDDD inverter is needed. The
* cross-coupled PMOS are long and weak, so that a 1.08 V gate still flips the
* pair at 3.6 V, slow and cold. Both nodes drive their loads directly.
.subckt gr_clockgen_shift in q qb vdda vddd vss
XMNA qb in   vss vss  sg13_hv_nmos w=2u l=0.45u     $ 84 uA at 1.08 V, slow and cold
XMNB q  vddd in  vss  sg13_hv_nmos w=2u l=0.45u     $ same drive as the input NMOS
XMPA qb q    vdda vdda sg13_hv_pmos w=0.3u l=2u     $ 21 uA at 3.6 V, slow and cold
XMPB q  qb   vdda vdda sg13_hv_pmos w=0.3u l=2u     $ 21 uA at 3.6 V, slow and cold
.ends gr_clockgen_shift

*-------------------------------------------------------------------------------
* Phase drivers
*-------------------------------------------------------------------------------
* The request node c falls slowly and rises at gate speed. x follows it one
* stage later, xb two stages later, and the late pair is driven from x and xb
* by weak stages, so both late outputs trail the early pair by the weak stage
* delay and every edge of a phase falls inside three gate delays.
.subckt gr_clockgen_phase c x xb d db vdd vss
XMNE  x  c  vss vss sg13_hv_nmos w=1.5u l=0.45u  $ about 1 ns into 0.15 pF, slow corner
XMPE  x  c  vdd vdd sg13_hv_pmos w=3u l=0.45u    $ twice the NMOS for equal edges
XMNB  xb x  vss vss sg13_hv_nmos w=1.5u l=0.45u  $ as the first stage
XMPB  xb x  vdd vdd sg13_hv_pmos w=3u l=0.45u    $ twice the NMOS for equal edges
XMND  d  xb vss vss sg13_hv_nmos w=0.5u l=0.45u  $ weak, 0.6 pF edge sets the early-to-late gap
XMPD  d  xb vdd vdd sg13_hv_pmos w=1u l=0.45u    $ twice the NMOS for equal edges
XMNDB db x  vss vss sg13_hv_nmos w=0.5u l=0.45u  $ weak, as the d stage
XMPDB db x  vdd vdd sg13_hv_pmos w=1u l=0.45u    $ twice the NMOS for equal edges
Cwx   x  vss 15f                                 $ estimated wire load
Cwxb  xb vss 15f                                 $ estimated wire load
Cwd   d  vss 30f                                 $ estimated wire load
Cwdb  db vss 30f                                 $ estimated wire load
.ends gr_clockgen_phase

*-------------------------------------------------------------------------------
* Clock generator
*-------------------------------------------------------------------------------
.subckt gr_clockgen clk run rst ref_on trim_sel os_neg gain_sel cr_neg sel0 sel1 sel2 sel3 sel4 sel5
+ atb_en dec decd strobe p1e p1eb p2e p2eb p1d p1db p2d p2db rs rsb s0 s0b s1 s1b s2 s2b s3 s3b
+ s4 s4b s5 s5b rpb rrn ctpb ctn cgpb cgn atbs atbsb vdda vddd vss

* Level shifters
XSCLK  clk    clka   clkb   vdda vddd vss gr_clockgen_shift
XSRUN  run    runa   runb   vdda vddd vss gr_clockgen_shift
XSRST  rst    rsta   rstb   vdda vddd vss gr_clockgen_shift
XSOSN  os_neg osneg  osnegb vdda vddd vss gr_clockgen_shift
XSCRN  cr_neg crneg  crnegb vdda vddd vss gr_clockgen_shift

* Phase 2 plate controls, launched by the logic on the clk fall
XSREF  ref_on   actr actrb vdda vddd vss gr_clockgen_shift
XSTSL  trim_sel tsel tselb vdda vddd vss gr_clockgen_shift
XSGSL  gain_sel gsel gselb vdda vddd vss gr_clockgen_shift

* Group selects
XSSEL0 sel0   s0     s0b    vdda vddd vss gr_clockgen_shift
XSSEL1 sel1   s1     s1b    vdda vddd vss gr_clockgen_shift
XSSEL2 sel2   s2     s2b    vdda vddd vss gr_clockgen_shift
XSSEL3 sel3   s3     s3b    vdda vddd vss gr_clockgen_shift
XSSEL4 sel4   s4     s4b    vdda vddd vss gr_clockgen_shift
XSSEL5 sel5   s5     s5b    vdda vddd vss gr_clockgen_shift

* Test bus switch
* atbsb is pulled low while atb_en is high and run is low, atbs otherwise. The
* atb_en source branch is blocked by runb, so that it never feeds the runa branch.
XMTA   atbsb  atb_en xta    vss  sg13_hv_nmos w=2u l=0.45u    $ VDDD gate, as in the shifter
XMTB   xta    runb   vss    vss  sg13_hv_nmos w=1u l=0.45u    $ VDDA gate, strong enough
XMTC   atbs   runb   xtc    vss  sg13_hv_nmos w=1u l=0.45u    $ VDDA gate, strong enough
XMTD   xtc    vddd   atb_en vss  sg13_hv_nmos w=2u l=0.45u    $ conducts while atb_en is low
XMTE   atbs   runa   vss    vss  sg13_hv_nmos w=1u l=0.45u    $ VDDA gate, strong enough
XMTP1  atbsb  atbs   vdda   vdda sg13_hv_pmos w=0.3u l=2u     $ weak, as in the shifter
XMTP2  atbs   atbsb  vdda   vdda sg13_hv_pmos w=0.3u l=2u     $ weak, as in the shifter

* Phase 1 request and strobe
* The strobe is the phase 1 request itself, so it leads p1e by the rising delay.
* It waits for p2d, the later of the phase 2 late pair.
XMRN1  strobe clkb   vss    vss  sg13_hv_nmos w=0.5u l=0.45u  $ parallel, one inverter NMOS each
XMRN2  strobe p2d    vss    vss  sg13_hv_nmos w=0.5u l=0.45u  $ parallel, one inverter NMOS each
XMRP1  xrq    clkb   vdda   vdda sg13_hv_pmos w=1u l=0.45u    $ narrow, so the strobe trails the late outputs
XMRP2  strobe p2d    xrq    vdda sg13_hv_pmos w=1u l=0.45u    $ narrow, so the strobe trails the late outputs
Cwstr  strobe vss    10f                                      $ estimated wire load

* Phase 1 delay and drivers
* A long NMOS discharges the MOS capacitor, so p1e rises 17 to 22 ns after the
* strobe and falls at gate speed when the strobe falls. A cap_cmim plate in its
* place stopped conversions on "timestep too small" with trtol 25.
XMD1N  c1     strobe vss    vss  sg13_hv_nmos w=0.3u l=10u    $ weak pull-down sets the non-overlap
XMD1P  c1     strobe vdda   vdda sg13_hv_pmos w=1u l=0.45u    $ fast reset of the capacitor
XMC1   vss    c1     vss    vss  sg13_hv_nmos w=4u l=4u       $ MOS capacitor, about 75 fF
XPH1   c1     p1e    p1eb   p1d    p1db   vdda vss gr_clockgen_phase

* Phase 2 request, gated by run
* The NAND pull-down is the weak stage of the rising delay. The request waits
* for p1db, which trails p1e by the weak late stage.
XMQC   q2     p1db   q2a    vss  sg13_hv_nmos w=0.3u l=10u    $ weak pull-down sets the non-overlap
XMQA   q2a    clkb   q2b    vss  sg13_hv_nmos w=1u l=0.45u    $ stack below the weak device
XMQB   q2b    runa   vss    vss  sg13_hv_nmos w=1u l=0.45u    $ stack below the weak device
XMQPA  q2     clkb   vdda   vdda sg13_hv_pmos w=1u l=0.45u    $ fast reset at the clk rise
XMQPB  q2     runa   vdda   vdda sg13_hv_pmos w=1u l=0.45u    $ fast reset when run falls
XMQPC  q2     p1db   vdda   vdda sg13_hv_pmos w=1u l=0.45u    $ fast reset while p1d is high
XMC2   vss    q2     vss    vss  sg13_hv_nmos w=4u l=4u       $ MOS capacitor, about 75 fF

* Phase 2 drivers
XPH2   q2     p2e    p2eb   p2d    p2db   vdda vss gr_clockgen_phase

* Reset
XGRS   p1eb   rstb   rs     vdda vss gr_clockgen_nor2
XIRS   rs     rsb    vdda vss gr_clockgen_inv
Cwrs   rs     vss    5f                                       $ estimated wire load
Cwrsb  rsb    vss    5f                                       $ estimated wire load

* Decision
XDEC   dec    decb   vdda vss gr_clockgen_inv
XMDN   decd   decb   vss  vss  sg13_hv_nmos w=0.5u l=0.45u    $ gate takes the full VDDA swing
XMDP   decd   decb   vddd vddd sg13_hv_pmos w=1u l=0.45u      $ twice the NMOS for equal edges

* Reference capacitor
XGRP   p2d    actr   rpb    vdda vss gr_clockgen_nand2
XGRR   p2db   actr   p1db   rrn    vdda vss gr_clockgen_oai21

* Offset trim capacitor
XGCP   p1d    osnegb p2d    tsel   ctpb   vdda vss gr_clockgen_aoi22
XGCN   p1db   osnegb p2db   tsel   ctn    vdda vss gr_clockgen_oai22

* Gain trim capacitor
XGGP   p1d    crneg  p2d    gsel   cgpb   vdda vss gr_clockgen_aoi22
XGGN   p1db   crneg  p2db   gsel   cgn    vdda vss gr_clockgen_oai22

.ends gr_clockgen
