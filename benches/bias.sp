bias: gr_bias level, output resistance, phase-1 kick and start-up
*-------------------------------------------------------------------------------
* bias.sp   gr_bias level, kick recovery and start-up
*-------------------------------------------------------------------------------

*-------------------------------------------------------------------------------
* Settled copy, kicked in phase 1
*-------------------------------------------------------------------------------
* The top-plate switch subcircuit comes from the integrator's netlist.
.include $ROOT/analog/gr_integrator.spice

VDDA   vdda  0     {vdd}
IBIAS  0     ibias 10u
RBIAS  ibias 0     10meg
CBIAS  ibias 0     1p
XBIAS  ibias vcm nbias ncasc pbias pcasc vdda 0 gr_bias
IPROBE 0     vcm   dc 0 ac 1

* Four C_U units held at 0 V, then switched onto VCM through a top-plate switch.
* They carry 2.0 pC at the slow VCM, above the largest phase-1 kick of 1.9 pC.
XCKICK kick  0     cap_cmim w=30.4u l=30.4u
XSWRST kick  0     rst   rstb  vdda 0 gr_integrator_tg wn=8u wp=16u
XSWP1  kick  vcm   p1    p1b   vdda 0 gr_integrator_tg wn=8u wp=16u
CWK    kick  0     40f

* reset until 150 ns, phase 1 from 200 ns to 700 ns, 1 ns edges through 200 Ohm
VRST   rst_s  0    pwl(0 {vdd} 150n {vdd} 151n 0)
VRSTB  rstb_s 0    pwl(0 0 150n 0 151n {vdd})
VP1    p1_s   0    pwl(0 0 200n 0 201n {vdd} 700n {vdd} 701n 0)
VP1B   p1b_s  0    pwl(0 {vdd} 200n {vdd} 201n 0 700n 0 701n {vdd})
RRST   rst_s  rst  200
RRSTB  rstb_s rstb 200
RP1    p1_s   p1   200
RP1B   p1b_s  p1b  200

*-------------------------------------------------------------------------------
* Start-up copy, supply ramped from 0 V
*-------------------------------------------------------------------------------
VDDR   vddr  0     pwl(0 0 1u {vdd})
IBIASR 0     ibr   10u
RBIASR ibr   0     10meg
CBIASR ibr   0     1p
XBIASR ibr vcmr nbr ncr pbr pcr vddr 0 gr_bias

* The swept copy has a DC supply of its own, because an operating-point fallback
* inside a sweep takes the ramp's final value.
VDDS   vdds  0     {vdd}
IBIASS 0     ibs   10u
RBIASS ibs   0     10meg
CBIASS ibs   0     1p
XBIASS ibs vcms nbs ncs pbs pcs vdds 0 gr_bias

*-------------------------------------------------------------------------------
* Measures
*-------------------------------------------------------------------------------
.control
set num_threads=1

* level and supply
op
let vcm_v = v(vcm)
let vcm_half_mv = 1000*(v(vcm) - v(vdda)/2)
let supply_ua = 1e6*(-i(vdda) + 10u)
let top = v(vdda)
set top_v = "$&top"
print vcm_v vcm_half_mv supply_ua

* output resistance at 1 kHz, where the 10 pF reservoir is 16 MOhm
ac lin 1 1k 1k
let vcm_rout_kohm = mag(v(vcm))/1000
print vcm_rout_kohm

* kick and ramp
tran 1n 5u
meas tran vcm_rest find v(vcm) at=195n
meas tran vcm_dip min v(vcm) from=195n to=700n
let kick_step_mv = 1000*(vcm_rest - vcm_dip)
let kick_error = abs(v(vcm) - vcm_rest)
meas tran kick_end find kick_error at=700n
let kick_residual_uv = 1e6*kick_end
meas tran kick_back when kick_error=0.1m cross=LAST from=201n to=700n
let kick_recover_ns = (kick_back - 201n)*1e9
print kick_step_mv kick_residual_uv kick_recover_ns

* Each start-up time is the last entry into a 1 % band around the value at 5 us.
let startup_us = 0
foreach node nbr pbr ncr pcr vcmr
  meas tran final_$node find v($node) at=5u
  let band_$node = 0.01*abs(final_$node)
  let error_$node = abs(v($node) - final_$node) - band_$node
  meas tran enter_$node when error_$node=0 cross=LAST from=0 to=4.9u
  if enter_$node*1e6 > startup_us
    let startup_us = enter_$node*1e6
  end
end
let startup_supply_ua = 1e6*(-i(vddr)[length(time) - 1] + 10u)
print startup_us startup_supply_ua

* Up and down supply sweeps must agree, which rules out a second, zero-current state.
dc vdds 0 $top_v 0.02
let up_vcm = v(vcms)
let up_supply = i(vdds)
set up_plot = $curplot
dc vdds $top_v 0 -0.02
let down_vcm = v(vcms)
let down_supply = i(vdds)
set down_plot = $curplot
setplot const
let points = length({$up_plot}.up_vcm)
let startup_hysteresis_mv = 0
let startup_hysteresis_ua = 0
let k = 0
while k < points
  let vcm_gap = 1000*abs({$up_plot}.up_vcm[k] - {$down_plot}.down_vcm[points - 1 - k])
  let supply_gap = 1e6*abs({$up_plot}.up_supply[k] - {$down_plot}.down_supply[points - 1 - k])
  if vcm_gap > startup_hysteresis_mv
    let startup_hysteresis_mv = vcm_gap
  end
  if supply_gap > startup_hysteresis_ua
    let startup_hysteresis_ua = supply_gap
  end
  let k = k + 1
end
print startup_hysteresis_mv startup_hysteresis_ua
quit
.endc
.end
