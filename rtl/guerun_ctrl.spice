*-------------------------------------------------------------------------------
* guerun_ctrl.spice   conversion control co-simulated in Icarus
*-------------------------------------------------------------------------------
* The Icarus image is built by make rtl, and each bench links it into the run
* folder where ngspice runs. ngspice lowercases the path string, so a path from
* the project's root fails wherever that path holds a capital. A missing image
* only warns in ngspice and leaves every output low, so a bench must check that a
* conversion gave a code.
.subckt guerun_ctrl clk rst_n start range0 range1 range2 range3
+ trim_os0 trim_os1 trim_os2 trim_os3 trim_os4 trim_os5 trim_os6 trim_os7 trim_os8
+ trim_cr0 trim_cr1 trim_cr2 trim_cr3 trim_cr4 trim_cr5 trim_cr6 atb_en decd
+ run rst ref_on trim_sel os_neg gain_sel cr_neg sel0 sel1 sel2 sel3 sel4 sel5 atb
+ code0 code1 code2 code3 code4 code5 code6 code7 done busy vddd vss
+ params: image="guerun_ctrl"

*-------------------------------------------------------------------------------
* Bridges and logic
*-------------------------------------------------------------------------------
* Both input thresholds sit at half the supply. An adc_bridge gives an unknown
* level between them, and Icarus takes 0 to x and x to 1 as two clock edges.
* Every bridge and the co-simulation take 1 ns. With 10 ps a rejected analog time
* step could fall behind Icarus's time, and the shim then stopped on a time reversal.
.model ctrl_in   adc_bridge in_low={0.5*vddd} in_high={0.5*vddd}
+                rise_delay=1n fall_delay=1n
.model ctrl_out  dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd}
+                t_rise=0.2n t_fall=0.2n
.model ctrl_hold d_dff clk_delay=1n set_delay=1n reset_delay=1n ic=0
+                rise_delay=1n fall_delay=1n
.model ctrl_and  d_and rise_delay=1n fall_delay=1n
.model ctrl_sim  d_cosim simulation="ivlng" sim_args=[{image}] delay=1n

* d_cosim takes the module's ports in declaration order, each vector from its
* most significant bit down.
ain  [clk rst_n start decd range3 range2 range1 range0
+     trim_os8 trim_os7 trim_os6 trim_os5 trim_os4 trim_os3 trim_os2 trim_os1 trim_os0
+     trim_cr6 trim_cr5 trim_cr4 trim_cr3 trim_cr2 trim_cr1 trim_cr0 atb_en]
+    [d_clk d_rst_n d_start d_decd d_range3 d_range2 d_range1 d_range0
+     d_trim_os8 d_trim_os7 d_trim_os6 d_trim_os5 d_trim_os4 d_trim_os3 d_trim_os2
+     d_trim_os1 d_trim_os0 d_trim_cr6 d_trim_cr5 d_trim_cr4 d_trim_cr3 d_trim_cr2
+     d_trim_cr1 d_trim_cr0 d_atb_pin] ctrl_in

* Icarus loses an output change that a scalar input causes at time zero, so a
* static atb_en would never reach atb. atb_en is therefore released to the logic
* at the first clk rise.
asupply [vddd] [d_vddd] ctrl_in
arelease d_vddd d_clk null null d_released d_released_n ctrl_hold
agate   [d_atb_pin d_released] d_atb_en ctrl_and

actrl [d_clk d_rst_n d_start d_decd d_range3 d_range2 d_range1 d_range0
+      d_trim_os8 d_trim_os7 d_trim_os6 d_trim_os5 d_trim_os4 d_trim_os3 d_trim_os2
+      d_trim_os1 d_trim_os0 d_trim_cr6 d_trim_cr5 d_trim_cr4 d_trim_cr3 d_trim_cr2
+      d_trim_cr1 d_trim_cr0 d_atb_en]
+     [d_run d_rst d_ref_on d_trim_sel d_os_neg d_gain_sel d_cr_neg
+      d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0 d_atb
+      d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_done d_busy]
+     ctrl_sim

aout [d_run d_rst d_ref_on d_trim_sel d_os_neg d_gain_sel d_cr_neg
+     d_sel0 d_sel1 d_sel2 d_sel3 d_sel4 d_sel5 d_atb
+     d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_done d_busy]
+    [o_run o_rst o_ref_on o_trim_sel o_os_neg o_gain_sel o_cr_neg
+     o_sel0 o_sel1 o_sel2 o_sel3 o_sel4 o_sel5 o_atb
+     o_code0 o_code1 o_code2 o_code3 o_code4 o_code5 o_code6 o_code7 o_done o_busy]
+    ctrl_out

*-------------------------------------------------------------------------------
* Output drive
*-------------------------------------------------------------------------------
* 2 kOhm in series stands for the output resistance of sg13g2_buf_1.
rrun      o_run      run      2k
rrst      o_rst      rst      2k
rref_on   o_ref_on   ref_on   2k
rtrim_sel o_trim_sel trim_sel 2k
ros_neg   o_os_neg   os_neg   2k
rgain_sel o_gain_sel gain_sel 2k
rcr_neg   o_cr_neg   cr_neg   2k
rsel0     o_sel0     sel0     2k
rsel1     o_sel1     sel1     2k
rsel2     o_sel2     sel2     2k
rsel3     o_sel3     sel3     2k
rsel4     o_sel4     sel4     2k
rsel5     o_sel5     sel5     2k
ratb      o_atb      atb      2k
rcode0    o_code0    code0    2k
rcode1    o_code1    code1    2k
rcode2    o_code2    code2    2k
rcode3    o_code3    code3    2k
rcode4    o_code4    code4    2k
rcode5    o_code5    code5    2k
rcode6    o_code6    code6    2k
rcode7    o_code7    code7    2k
rdone     o_done     done     2k
rbusy     o_busy     busy     2k
.ends guerun_ctrl
