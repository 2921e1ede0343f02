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
XMN  y a vss vss sg13_hv_nmos w=1u l=0.45u       $ drives a wide fan-out or a driver input
XMP  y a vdd vdd sg13_hv_pmos w=2u l=0.45u       $ twice the NMOS for equal edges
.ends gr_clockgen_inv2

.subckt gr_clockgen_nand2 a b y vdd vss
XMNA y  a x   vss sg13_hv_nmos w=1u l=0.45u      $ two in series, double width
XMNB x  b vss vss sg13_hv_nmos w=1u l=0.45u      $ two in series, double width
XMPA y  a vdd vdd sg13_hv_pmos w=1u l=0.45u      $ parallel, one inverter PMOS each
XMPB y  b vdd vdd sg13_hv_pmos w=1u l=0.45u      $ parallel, one inverter PMOS each
.ends gr_clockgen_nand2

.subckt gr_clockgen_nand3 a b c y vdd vss
XMNA y  a x1  vss sg13_hv_nmos w=1.5u l=0.45u    $ three in series, triple width
XMNB x1 b x2  vss sg13_hv_nmos w=1.5u l=0.45u    $ three in series, triple width
XMNC x2 c vss vss sg13_hv_nmos w=1.5u l=0.45u    $ three in series, triple width
XMPA y  a vdd vdd sg13_hv_pmos w=1u l=0.45u      $ parallel, one inverter PMOS each
XMPB y  b vdd vdd sg13_hv_pmos w=1u l=0.45u      $ parallel, one inverter PMOS each
XMPC y  c vdd vdd sg13_hv_pmos w=1u l=0.45u      $ parallel, one inverter PMOS each
.ends gr_clockgen_nand3

.subckt gr_clockgen_nor2 a b y vdd vss
XMNA y  a vss vss sg13_hv_nmos w=0.5u l=0.45u    $ parallel, one inverter NMOS each
XMNB y  b vss vss sg13_hv_nmos w=0.5u l=0.45u    $ parallel, one inverter NMOS each
XMPA x  a vdd vdd sg13_hv_pmos w=2u l=0.45u      $ two in series, double width
XMPB y  b x   vdd sg13_hv_pmos w=2u l=0.45u      $ two in series, double width
.ends gr_clockgen_nor2

* y = not (a1 and a2 or b)
.subckt gr_clockgen_aoi21 a1 a2 b y vdd vss
XMNA1 y  a1 x   vss sg13_hv_nmos w=1u l=0.45u    $ series pair, double width
XMNA2 x  a2 vss vss sg13_hv_nmos w=1u l=0.45u    $ series pair, double width
XMNB  y  b  vss vss sg13_hv_nmos w=0.5u l=0.45u  $ single pull-down
XMPA1 z  a1 vdd vdd sg13_hv_pmos w=2u l=0.45u    $ two levels in series, double width
XMPA2 z  a2 vdd vdd sg13_hv_pmos w=2u l=0.45u    $ two levels in series, double width
XMPB  y  b  z   vdd sg13_hv_pmos w=2u l=0.45u    $ two levels in series, double width
.ends gr_clockgen_aoi21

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

*-------------------------------------------------------------------------------
* Output drivers
*-------------------------------------------------------------------------------
* x = not a and xb = a, with xb one small stage later
.subckt gr_clockgen_out a x xb vdd vss
XMN1 x  a vss vss sg13_hv_nmos w=1u l=0.45u      $ about 0.4 mA into the 0.2 pF gate load
XMP1 x  a vdd vdd sg13_hv_pmos w=2u l=0.45u      $ twice the NMOS for equal edges
XINV a  m vdd vss gr_clockgen_inv
XMN2 xb m vss vss sg13_hv_nmos w=1u l=0.45u      $ about 0.4 mA into the 0.2 pF gate load
XMP2 xb m vdd vdd sg13_hv_pmos w=2u l=0.45u      $ twice the NMOS for equal edges
Cwx  x  vss 10f                                  $ estimated wire load
Cwxb xb vss 10f                                  $ estimated wire load
.ends gr_clockgen_out

* x = t, xb = not t, for the 0.5 pF top-plate switches
.subckt gr_clockgen_outbig t x xb vdd vss
XPRE1 t  a vdd vss gr_clockgen_inv2
XPRE2 a  b vdd vss gr_clockgen_inv2
XMN1  x  a vss vss sg13_hv_nmos w=2.5u l=0.45u   $ 2.5 times the small driver for 0.5 pF
XMP1  x  a vdd vdd sg13_hv_pmos w=5u l=0.45u     $ twice the NMOS for equal edges
XMN2  xb b vss vss sg13_hv_nmos w=2.5u l=0.45u   $ 2.5 times the small driver for 0.5 pF
XMP2  xb b vdd vdd sg13_hv_pmos w=5u l=0.45u     $ twice the NMOS for equal edges
Cwx   x  vss 20f                                 $ estimated wire load
Cwxb  xb vss 20f                                 $ estimated wire load
.ends gr_clockgen_outbig

*-------------------------------------------------------------------------------
* Level shifter, VDDD to VDDA
*-------------------------------------------------------------------------------
* The input NMOS sees only VDDD on its gate, so the cross-coupled PMOS are long
* and weak. At ss, -40 C, VDDD 1.08 V and VDDA 3.6 V the NMOS still sinks four
* times the PMOS current, and no current flows once the pair has flipped.
.subckt gr_clockgen_shift in out outb vdda vddd vss
XMNI inb in  vss  vss  sg13_hv_nmos w=0.5u l=0.45u  $ local complement on VDDD
XMPI inb in  vddd vddd sg13_hv_pmos w=1u l=0.45u    $ drives one input gate only
XMNA na  in  vss  vss  sg13_hv_nmos w=2u l=0.45u    $ 84 uA at 1.08 V, slow and cold
XMNB nb  inb vss  vss  sg13_hv_nmos w=2u l=0.45u    $ 84 uA at 1.08 V, slow and cold
XMPA na  nb  vdda vdda sg13_hv_pmos w=0.3u l=2u     $ 21 uA at 3.6 V, slow and cold
XMPB nb  na  vdda vdda sg13_hv_pmos w=0.3u l=2u     $ 21 uA at 3.6 V, slow and cold
XOUT  na out  vdda vss gr_clockgen_inv
XOUTB nb outb vdda vss gr_clockgen_inv
.ends gr_clockgen_shift

*-------------------------------------------------------------------------------
* Delay cells
*-------------------------------------------------------------------------------
* Rising edge delayed, falling edge passed at gate speed. A long NMOS discharges
* the MOS capacitor, and the long second stage keeps the crowbar current small.
.subckt gr_clockgen_rise a y vdd vss
XMN1 c a vss vss sg13_hv_nmos w=0.3u l=10u       $ weak pull-down sets the 14 to 26 ns gap
XMP1 c a vdd vdd sg13_hv_pmos w=1u l=0.45u       $ fast reset of the capacitor
XMC  vss c vss vss sg13_hv_nmos w=4u l=4u        $ MOS capacitor, about 75 fF
XMN2 y c vss vss sg13_hv_nmos w=0.5u l=1u        $ long to limit crowbar on the slow ramp
XMP2 y c vdd vdd sg13_hv_pmos w=1u l=1u          $ long to limit crowbar on the slow ramp
.ends gr_clockgen_rise

* Both edges delayed, for the early-to-late gap
.subckt gr_clockgen_late a y vdd vss
XMN1 c a vss vss sg13_hv_nmos w=0.3u l=5u        $ long pair, 4.8 to 8 ns early-to-late
XMP1 c a vdd vdd sg13_hv_pmos w=0.6u l=5u        $ long pair, both edges slow
XMC  vss c vss vss sg13_hv_nmos w=3u l=3u        $ MOS capacitor, about 40 fF
XMN2 y c vss vss sg13_hv_nmos w=0.5u l=1u        $ long to limit crowbar on the slow ramp
XMP2 y c vdd vdd sg13_hv_pmos w=1u l=1u          $ long to limit crowbar on the slow ramp
.ends gr_clockgen_late

*-------------------------------------------------------------------------------
* Transparent latch, open while en is high
*-------------------------------------------------------------------------------
.subckt gr_clockgen_latch d en enb q vdd vss
XMP1 p1 d   vdd vdd sg13_hv_pmos w=1u l=0.45u    $ clocked input inverter
XMP2 x  enb p1  vdd sg13_hv_pmos w=1u l=0.45u    $ clocked input inverter
XMN2 x  en  n1  vss sg13_hv_nmos w=0.5u l=0.45u  $ clocked input inverter
XMN1 n1 d   vss vss sg13_hv_nmos w=0.5u l=0.45u  $ clocked input inverter
XMP3 p2 q   vdd vdd sg13_hv_pmos w=0.3u l=0.45u  $ weak keeper
XMP4 x  en  p2  vdd sg13_hv_pmos w=0.3u l=0.45u  $ weak keeper
XMN4 x  enb n2  vss sg13_hv_nmos w=0.3u l=0.45u  $ weak keeper
XMN3 n2 q   vss vss sg13_hv_nmos w=0.3u l=0.45u  $ weak keeper
XINV x  q   vdd vss gr_clockgen_inv
.ends gr_clockgen_latch

*-------------------------------------------------------------------------------
* Clock generator
*-------------------------------------------------------------------------------
.subckt gr_clockgen clk run rst ref_en os_en os_neg cr_en cr_neg sel0 sel1 sel2 sel3 sel4 sel5
+ atb_en dec decd strobe p1e p1eb p2e p2eb rs rsb in0 in0b in1 in1b in2 in2b in3 in3b in4 in4b
+ in5 in5b rn0 rn0b rn1 rn1b rn2 rn2b rn3 rn3b rn4 rn4b rn5 rn5b rp rpb rrn rrnb ctp ctpb ctn ctnb
+ cgp cgpb cgn cgnb atbs atbsb vdda vddd vss

* Level shifters
XSCLK  clk    clka   clkb   vdda vddd vss gr_clockgen_shift
XSRUN  run    runa   runb   vdda vddd vss gr_clockgen_shift
XSRST  rst    rsta   rstb   vdda vddd vss gr_clockgen_shift
XSREF  ref_en refa   refb   vdda vddd vss gr_clockgen_shift
XSOSE  os_en  osena  osenx  vdda vddd vss gr_clockgen_shift
XSOSN  os_neg osneg  osnegb vdda vddd vss gr_clockgen_shift
XSCRE  cr_en  crena  crenx  vdda vddd vss gr_clockgen_shift
XSCRN  cr_neg crneg  crnegb vdda vddd vss gr_clockgen_shift
XSSEL0 sel0   s0     sb0    vdda vddd vss gr_clockgen_shift
XSSEL1 sel1   s1     sb1    vdda vddd vss gr_clockgen_shift
XSSEL2 sel2   s2     sb2    vdda vddd vss gr_clockgen_shift
XSSEL3 sel3   s3     sb3    vdda vddd vss gr_clockgen_shift
XSSEL4 sel4   s4     sb4    vdda vddd vss gr_clockgen_shift
XSSEL5 sel5   s5     sb5    vdda vddd vss gr_clockgen_shift
XSATB  atb_en atba   atbb   vdda vddd vss gr_clockgen_shift

* Phase 1 request and strobe
* The strobe waits for p2d through a long stage so that it rises after the late
* phase 2 switches have opened.
XN1    clka   e2lb   n1     vdda vss gr_clockgen_nand2
XSTRB  n1     strobe vdda vss gr_clockgen_inv2
XS1    n1     q1     vdda vss gr_clockgen_inv
Cwstr  strobe vss    10f                          $ estimated wire load

* Phase 1 early and late
XD1    q1     e1     vdda vss gr_clockgen_rise
XO1    e1     p1e    p1eb   vdda vss gr_clockgen_outbig
XE1    e1     e1a    vdda vss gr_clockgen_inv2
XL1    e1a    l1x    vdda vss gr_clockgen_late
XL1B   l1x    l1     vdda vss gr_clockgen_inv2
XL1N   l1     l1b    vdda vss gr_clockgen_inv
Cwl1   l1     vss    20f                          $ estimated wire load

* Phase 2 request, gated by run
XN2    clkb   runa   l1b    n2     vdda vss gr_clockgen_nand3
XS2    n2     q2     vdda vss gr_clockgen_inv

* Phase 2 early and late
XD2    q2     e2     vdda vss gr_clockgen_rise
XO2    e2     p2e    p2eb   vdda vss gr_clockgen_outbig
XE2    e2     e2a    vdda vss gr_clockgen_inv2
XL2    e2a    l2x    vdda vss gr_clockgen_late
XL2B   l2x    l2     vdda vss gr_clockgen_inv2
XL2N1  l2     e2lx1  vdda vss gr_clockgen_inv
XMSN   e2lx2  e2lx1  vss  vss  sg13_hv_nmos w=0.3u l=8u   $ long stage, about 2 ns
XMSP   e2lx2  e2lx1  vdda vdda sg13_hv_pmos w=0.6u l=8u   $ long stage, about 2 ns
XL2N3  e2lx2  e2lb   vdda vss gr_clockgen_inv
Cwl2   l2     vss    20f                          $ estimated wire load

* Cycle controls held through phase 2
* ref_en, os_en and cr_en change on the clk rise, before p2d has fallen. They
* are latched while strobe is high so that no late switch moves before p2e opens.
XLREF  refa   q1     n1     refq   vdda vss gr_clockgen_latch
XLOSE  osena  q1     n1     osenq  vdda vss gr_clockgen_latch
XLCRE  crena  q1     n1     crenq  vdda vss gr_clockgen_latch
XIOSE  osenq  osenqb vdda vss gr_clockgen_inv

* Decision
XDEC1  dec    decb   vdda vss gr_clockgen_inv
XDEC2  decb   deca   vdda vss gr_clockgen_inv
XACT   deca   refq   actb   vdda vss gr_clockgen_nand2
XACTI  actb   act    vdda vss gr_clockgen_inv
XACG   act    crenq  actgb  vdda vss gr_clockgen_nand2
XACGI  actgb  actg   vdda vss gr_clockgen_inv

* Decision level-down on VDDD
XMDN1  decdb  dec    vss  vss  sg13_hv_nmos w=0.3u l=0.45u  $ gate takes the full VDDA swing
XMDP1  decdb  dec    vddd vddd sg13_hv_pmos w=0.6u l=0.45u  $ twice the NMOS for equal edges
XMDN2  decd   decdb  vss  vss  sg13_hv_nmos w=0.5u l=0.45u  $ 10 fF bridge input
XMDP2  decd   decdb  vddd vddd sg13_hv_pmos w=1u l=0.45u    $ twice the NMOS for equal edges

* Reset
XGRS   e1     rsta   grs    vdda vss gr_clockgen_nand2
XORS   grs    rs     rsb    vdda vss gr_clockgen_out

* Input groups
XGIN0  l1     s0     gin0   vdda vss gr_clockgen_nand2
XGIN1  l1     s1     gin1   vdda vss gr_clockgen_nand2
XGIN2  l1     s2     gin2   vdda vss gr_clockgen_nand2
XGIN3  l1     s3     gin3   vdda vss gr_clockgen_nand2
XGIN4  l1     s4     gin4   vdda vss gr_clockgen_nand2
XGIN5  l1     s5     gin5   vdda vss gr_clockgen_nand2
XOIN0  gin0   in0    in0b   vdda vss gr_clockgen_out
XOIN1  gin1   in1    in1b   vdda vss gr_clockgen_out
XOIN2  gin2   in2    in2b   vdda vss gr_clockgen_out
XOIN3  gin3   in3    in3b   vdda vss gr_clockgen_out
XOIN4  gin4   in4    in4b   vdda vss gr_clockgen_out
XOIN5  gin5   in5    in5b   vdda vss gr_clockgen_out

* Bottom plates to VREFN
XGRN0  l2     sb0    grn0   vdda vss gr_clockgen_nor2
XGRN1  l2     sb1    grn1   vdda vss gr_clockgen_nor2
XGRN2  l2     sb2    grn2   vdda vss gr_clockgen_nor2
XGRN3  l2     sb3    grn3   vdda vss gr_clockgen_nor2
XGRN4  l2     sb4    grn4   vdda vss gr_clockgen_nor2
XGRN5  l2     sb5    grn5   vdda vss gr_clockgen_nor2
XORN0  grn0   rn0    rn0b   vdda vss gr_clockgen_out
XORN1  grn1   rn1    rn1b   vdda vss gr_clockgen_out
XORN2  grn2   rn2    rn2b   vdda vss gr_clockgen_out
XORN3  grn3   rn3    rn3b   vdda vss gr_clockgen_out
XORN4  grn4   rn4    rn4b   vdda vss gr_clockgen_out
XORN5  grn5   rn5    rn5b   vdda vss gr_clockgen_out

* Reference capacitor
XGRP   l2     act    grp    vdda vss gr_clockgen_nand2
XORP   grp    rp     rpb    vdda vss gr_clockgen_out
XGRR   l2     actb   l1     grr    vdda vss gr_clockgen_aoi21
XORR   grr    rrn    rrnb   vdda vss gr_clockgen_out

* Offset trim capacitor
XXCT   osneg  osenqb osnegb osenq  ctsel  vdda vss gr_clockgen_aoi22
XXCN   osneg  osenq  osnegb osenqb cnsel  vdda vss gr_clockgen_aoi22
XGCT   l1     osnegb l2     ctsel  gct    vdda vss gr_clockgen_aoi22
XGCN   l1     osneg  l2     cnsel  gcn    vdda vss gr_clockgen_aoi22
XOCT   gct    ctp    ctpb   vdda vss gr_clockgen_out
XOCN   gcn    ctn    ctnb   vdda vss gr_clockgen_out

* Gain trim capacitor
XXGN   crneg  actgb  crnegb actg   gnsel  vdda vss gr_clockgen_aoi22
XXGP   crneg  actg   crnegb actgb  gpsel  vdda vss gr_clockgen_aoi22
XGGN   l1     crnegb l2     gnsel  ggn    vdda vss gr_clockgen_aoi22
XGGP   l1     crneg  l2     gpsel  ggp    vdda vss gr_clockgen_aoi22
XOGN   ggn    cgn    cgnb   vdda vss gr_clockgen_out
XOGP   ggp    cgp    cgpb   vdda vss gr_clockgen_out

* Test bus switch
XGATB  atba   runb   gatb   vdda vss gr_clockgen_nand2
XOATB  gatb   atbs   atbsb  vdda vss gr_clockgen_out

.ends gr_clockgen
