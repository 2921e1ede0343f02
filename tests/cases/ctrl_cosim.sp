guerun_ctrl co-simulation, two back-to-back conversions
*-------------------------------------------------------------------------------
* ctrl_cosim.sp   guerun_ctrl through its bridges in ngspice
*-------------------------------------------------------------------------------
.param vddd=1.2
.include ../../rtl/guerun_ctrl.spice

*-------------------------------------------------------------------------------
* Stimulus
*-------------------------------------------------------------------------------
* rst_n starts high and is pulsed low, because a level that is low at time 0
* gives Icarus no edge.
vdd    vddd  0 {vddd}
vclk   clk   0 pulse(0 {vddd} 0 0.2n 0.2n 499.8n 1u)
vrst   rst_n 0 pwl(0 {vddd} 200n {vddd} 200.2n 0 400n 0 400.2n {vddd})
vstart start 0 pwl(0 0 1.5u 0 1.5002u {vddd} 300u {vddd} 300.0002u 0)

* decd is high through the first conversion (255 counted) and high in odd
* cycles of the second (128 counted).
vdecd  decd  0 pulse({vddd} 0 258.1u 0.2n 0.2n 0.9998u 2u)

* range 5, trim_os = -3, trim_cr = +9, atb_en high
vr0  range0   0 {vddd}
vr1  range1   0 0
vr2  range2   0 {vddd}
vr3  range3   0 0
vo0  trim_os0 0 {vddd}
vo1  trim_os1 0 {vddd}
vo2  trim_os2 0 0
vo3  trim_os3 0 0
vo4  trim_os4 0 0
vo5  trim_os5 0 0
vo6  trim_os6 0 0
vo7  trim_os7 0 0
vo8  trim_os8 0 {vddd}
vc0  trim_cr0 0 {vddd}
vc1  trim_cr1 0 0
vc2  trim_cr2 0 0
vc3  trim_cr3 0 {vddd}
vc4  trim_cr4 0 0
vc5  trim_cr5 0 0
vc6  trim_cr6 0 0
vatb atb_en   0 {vddd}

xctrl clk rst_n start range0 range1 range2 range3
+     trim_os0 trim_os1 trim_os2 trim_os3 trim_os4 trim_os5 trim_os6 trim_os7 trim_os8
+     trim_cr0 trim_cr1 trim_cr2 trim_cr3 trim_cr4 trim_cr5 trim_cr6 atb_en decd
+     run rst ref_on trim_sel os_neg gain_sel cr_neg sel0 sel1 sel2 sel3 sel4 sel5 atb
+     code0 code1 code2 code3 code4 code5 code6 code7 done busy vddd 0
+     guerun_ctrl image="build/rtl/guerun_ctrl"

*-------------------------------------------------------------------------------
* Measurements
*-------------------------------------------------------------------------------
* The step is held at 10 ns so that integrating a pin gives its high time.
.control
set num_threads=1
save run rst done busy trim_sel gain_sel os_neg cr_neg atb
+ sel0 sel1 sel2 sel3 sel4 sel5 code0 code1 code2 code3 code4 code5 code6 code7
tran 10n 520u 0 10n

let failures = 0

* codes after each conversion
let expected = 255
foreach at 259.5u 515.5u
  let code = 0
  foreach bit 0 1 2 3 4 5 6 7
    meas tran level find v(code$bit) at=$at
    let code = code + (level gt 0.6) * 2^$bit
  end
  echo code at $at = $&code, expected $&expected
  let failures = failures + (code ne expected)
  let expected = 128
end

* sequence edges
meas tran run_rise_us  when v(run)=0.6 rise=1
meas tran run_fall_us  when v(run)=0.6 fall=1
meas tran done_1_us    when v(done)=0.6 rise=1
meas tran done_2_us    when v(done)=0.6 rise=2
meas tran rst_before   find v(rst) at=1u
meas tran rst_cycle0   find v(rst) at=258.5u
meas tran rst_cycle1   find v(rst) at=259.5u
meas tran rst_after    find v(rst) at=519u
let failures = failures + (abs(run_rise_us - 2u) gt 10n) + (abs(run_fall_us - 514u) gt 10n)
let failures = failures + (abs(done_1_us - 258u) gt 10n) + (abs(done_2_us - 514u) gt 10n)
let failures = failures + (rst_before lt 0.6) + (rst_cycle0 lt 0.6)
let failures = failures + (rst_cycle1 gt 0.6) + (rst_after gt 0.6)

* static pins
let sel = 0
foreach bit 0 1 2 3 4 5
  meas tran level find v(sel$bit) at=100u
  let sel = sel + (level gt 0.6) * 2^$bit
end
meas tran os_neg_level find v(os_neg) at=100u
meas tran cr_neg_level find v(cr_neg) at=100u
meas tran atb_level    find v(atb)    at=100u
echo sel = $&sel, expected 23
let failures = failures + (sel ne 23) + (os_neg_level lt 0.6) + (cr_neg_level gt 0.6)
let failures = failures + (atb_level lt 0.6)

* dither counts, 3 of 256 for C_T and 9 of 64 reference cycles for C_G
* The plate controls are launched on the clk fall, half a cycle into each cycle.
* With os_neg high and cr_neg low both selects are high in an active cycle.
let os_high = v(trim_sel) gt 0.6
let cr_high = v(gain_sel) gt 0.6
meas tran os_time_1 integ os_high from=2.5u   to=258.5u
meas tran os_time_2 integ os_high from=258.5u to=514.5u
meas tran cr_time_1 integ cr_high from=2.5u   to=258.5u
let os_cycles_1 = floor(os_time_1 / 1u + 0.5)
let os_cycles_2 = floor(os_time_2 / 1u + 0.5)
let cr_cycles_1 = floor(cr_time_1 / 1u + 0.5)
echo trim_sel cycles = $&os_cycles_1 and $&os_cycles_2, expected 3
echo gain_sel cycles = $&cr_cycles_1, expected 35
let failures = failures + (os_cycles_1 ne 3) + (os_cycles_2 ne 3) + (cr_cycles_1 ne 35)

echo failures = $&failures
.endc
.end
