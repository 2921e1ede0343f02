*-------------------------------------------------------------------------------
* gr_bias.spice   cascode bias and buffered common-mode reference
*-------------------------------------------------------------------------------
.subckt gr_bias ibias vcm nbias ncasc pbias pcasc vdda vss

*-------------------------------------------------------------------------------
* Reference mirror
*-------------------------------------------------------------------------------
* nbias unit: w=10u l=2u carries 10 uA, the unit every cell mirrors from
XMREF  ibias ibias vss   vss  sg13_hv_nmos w=10u l=2u      $ long L for mirror match, 1 uA/um
XRFLT  ibias nbias vss   rhigh w=1u l=36u                  $ about 50 kOhm, filters pin noise
XCREF  nbias vss         cap_cmim w=15.2u l=15.2u           $ 350 fF, corner near 9 MHz

* pbias unit: w=20u l=2u carries 10 uA
XMPN   pbias nbias vss   vss  sg13_hv_nmos w=10u l=2u      $ one nbias unit
XMPD   pbias pbias vdda  vdda sg13_hv_pmos w=20u l=2u      $ pbias unit, 0.5 uA/um

*-------------------------------------------------------------------------------
* Cascode gate voltages
*-------------------------------------------------------------------------------
XMNCP  ncasc pbias vdda  vdda sg13_hv_pmos w=20u l=2u      $ one pbias unit
XMNCD  ncasc ncasc vss   vss  sg13_hv_nmos w=1.5u l=2u     $ 1/7 unit, leaves 0.3 V across the mirror
XMPCN  pcasc nbias vss   vss  sg13_hv_nmos w=10u l=2u      $ one nbias unit
XMPCD  pcasc pcasc vdda  vdda sg13_hv_pmos w=2.5u l=2u     $ 1/8 unit, leaves 0.4 V across the PMOS sources

*-------------------------------------------------------------------------------
* Common-mode divider with Vgs replica
*-------------------------------------------------------------------------------
* The replica diode sits in the divider at the follower's current density, so the
* follower's Vgs cancels and VCM tracks the lower tap.
XRTOP  vdda vgate vss rhigh w=1u l=47u                     $ about 65 kOhm, sets VCM near VDDA/2
XMREP  vgate vgate vtap vss  sg13_hv_nmos w=20u l=1u       $ half the follower at equal density
XRBOT  vtap vss vss   rhigh w=1u l=120u                    $ about 165 kOhm, 10 uA in the divider

*-------------------------------------------------------------------------------
* Source follower
*-------------------------------------------------------------------------------
XMF1   vdda vgate vcm  vss  sg13_hv_nmos w=20u l=1u        $ weak inversion, gm near 1/2.5 kOhm at 20 uA
XMF2   vdda vgate vcm  vss  sg13_hv_nmos w=20u l=1u        $ second half of the follower
XMFS1  vcm nbias vss   vss  sg13_hv_nmos w=10u l=2u        $ two nbias units, 20 uA sink
XMFS2  vcm nbias vss   vss  sg13_hv_nmos w=10u l=2u

* VCM reservoir
XCV1   vcm vss cap_cmim w=40.8u l=40.8u                     $ four 2.5 pF plates, 10 pF in all
XCV2   vcm vss cap_cmim w=40.8u l=40.8u
XCV3   vcm vss cap_cmim w=40.8u l=40.8u
XCV4   vcm vss cap_cmim w=40.8u l=40.8u

* Estimated wire loads
CWV    vcm   vss 50f
CWN    nbias vss 30f
CWP    pbias vss 30f
.ends gr_bias
