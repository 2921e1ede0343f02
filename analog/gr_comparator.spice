*-------------------------------------------------------------------------------
* gr_comparator.spice   preamplifier, StrongARM latch and SR hold
*-------------------------------------------------------------------------------
.subckt gr_comparator inp inn strobe dec pbias vdda vss

*-------------------------------------------------------------------------------
* Preamplifier
*-------------------------------------------------------------------------------
XMT    tail   ntail  vss    vss  sg13_hv_nmos w=10u l=2u       $ four times the tail diode, 10 uA static
XMI1   outn   inp    tail   vss  sg13_hv_nmos w=10u l=1u ng=2  $ 0.5 uA/um, gm/ID 14.7, gm 73 uS
XMI2   outp   inn    tail   vss  sg13_hv_nmos w=10u l=1u ng=2  $ matched to XMI1, input near 30 fF
XRL1   vdda   outn   vss    rhigh w=1u l=72u                   $ 100 kOhm, gain 5 to 12 over corners
XRL2   vdda   outp   vss    rhigh w=1u l=72u                   $ matched to XRL1, pole near 40 MHz

*-------------------------------------------------------------------------------
* StrongARM latch
*-------------------------------------------------------------------------------
XMS    latch  strobe vss    vss  sg13_hv_nmos w=4u l=0.45u     $ twice the input pair, tail not limiting
XMA1   drainp outp   latch  vss  sg13_hv_nmos w=2u l=0.45u     $ about 5 fF of gate on the preamp output
XMA2   drainn outn   latch  vss  sg13_hv_nmos w=2u l=0.45u     $ matched to XMA1
XMN1   setb   resetb drainp vss  sg13_hv_nmos w=2u l=0.45u     $ regenerative pair at minimum L for speed
XMN2   resetb setb   drainn vss  sg13_hv_nmos w=2u l=0.45u     $ matched to XMN1
XMP1   setb   resetb vdda   vdda sg13_hv_pmos w=2u l=0.45u     $ restores the high side, equal W to XMN1
XMP2   resetb setb   vdda   vdda sg13_hv_pmos w=2u l=0.45u     $ matched to XMP1

* Reset switches
XMR1   setb   strobe vdda   vdda sg13_hv_pmos w=1u l=0.45u     $ precharge within 2 ns, small clock load
XMR2   resetb strobe vdda   vdda sg13_hv_pmos w=1u l=0.45u     $ matched to XMR1
XMR3   drainp strobe vdda   vdda sg13_hv_pmos w=1u l=0.45u     $ inner node, clears the last decision
XMR4   drainn strobe vdda   vdda sg13_hv_pmos w=1u l=0.45u     $ matched to XMR3

*-------------------------------------------------------------------------------
* Output buffers and SR hold
*-------------------------------------------------------------------------------
* Both latch nodes are buffered before the SR latch. The gate charge of an SR
* input depends on the state it holds, and it biased the latch toward the last decision.
Xbufs  setb   set    vdda   vss  gr_comparator_inverter
Xbufr  resetb reset  vdda   vss  gr_comparator_inverter
Xhold  set    reset  dec    decb vdda vss gr_comparator_nor_sr

* Estimated wire loads
CWT    tail   vss    5f
CWON   outn   vss    10f
CWOP   outp   vss    10f
CWL    latch  vss    5f
CWDP   drainp vss    5f
CWDN   drainn vss    5f
CWS    setb   vss    10f
CWR    resetb vss    10f
CWSS   set    vss    5f
CWRR   reset  vss    5f
CWB    decb   vss    5f
CWD    dec    vss    10f

*-------------------------------------------------------------------------------
* Tail bias
*-------------------------------------------------------------------------------
* The tail node follows VOUT, and XMT's gate-drain capacitance kicks its gate. The
* tail therefore mirrors from a diode of its own, because the filtered nbias line
* would carry the kick into the OTA for some 100 ns. The branch is placed last so
* that the mismatch draws of the devices above keep their order in every deck.
XMTP   ntail  pbias  vdda   vdda sg13_hv_pmos w=5u l=2u        $ quarter pbias unit, 2.5 uA
XMTD   ntail  ntail  vss    vss  sg13_hv_nmos w=2.5u l=2u      $ quarter nbias unit, low-impedance diode
CWNT   ntail  vss    5f
.ends gr_comparator

*-------------------------------------------------------------------------------
* Latch buffer
*-------------------------------------------------------------------------------
.subckt gr_comparator_inverter in out vdda vss
XMP    out    in     vdda   vdda sg13_hv_pmos w=2.5u l=0.45u   $ P/N ratio of the FO4 table
XMN    out    in     vss    vss  sg13_hv_nmos w=1u l=0.45u     $ about 8 fF load with XMP, same on both sides
.ends gr_comparator_inverter

*-------------------------------------------------------------------------------
* NOR set-reset latch
*-------------------------------------------------------------------------------
.subckt gr_comparator_nor_sr set reset q qb vdda vss
XMPQ1  stackq reset  vdda   vdda sg13_hv_pmos w=4u l=0.45u     $ series pair, drives dec and 30 fF in 1 ns
XMPQ2  q      qb     stackq vdda sg13_hv_pmos w=4u l=0.45u     $ series with XMPQ1
XMNQ1  q      reset  vss    vss  sg13_hv_nmos w=1u l=0.45u     $ minimum useful width, pull-down is parallel
XMNQ2  q      qb     vss    vss  sg13_hv_nmos w=1u l=0.45u     $ holding device, as XMNQ1
XMPB1  stackb set    vdda   vdda sg13_hv_pmos w=4u l=0.45u     $ mirror of the q gate, equal buffer loads
XMPB2  qb     q      stackb vdda sg13_hv_pmos w=4u l=0.45u     $ series with XMPB1
XMNB1  qb     set    vss    vss  sg13_hv_nmos w=1u l=0.45u     $ as XMNQ1
XMNB2  qb     q      vss    vss  sg13_hv_nmos w=1u l=0.45u     $ as XMNQ2

* Estimated wire loads
CWQ    stackq vss    5f
CWQB   stackb vss    5f
.ends gr_comparator_nor_sr
