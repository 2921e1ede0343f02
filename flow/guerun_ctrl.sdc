#-------------------------------------------------------------------------------
# guerun_ctrl.sdc   timing constraints of the control logic
#-------------------------------------------------------------------------------

#-------------------------------------------------------------------------------
# Clock
#-------------------------------------------------------------------------------
set clk_period      1000.0
set phase_budget    10.0
set host_budget     [expr {0.2 * $clk_period}]
set decision_budget 50.0

create_clock -name clk -period $clk_period -waveform [list 0 [expr {$clk_period / 2}]] [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05

#-------------------------------------------------------------------------------
# Drive and load
#-------------------------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

#-------------------------------------------------------------------------------
# Inputs
#-------------------------------------------------------------------------------
set host_inputs [get_ports {start rst_n range[*] trim_os[*] trim_cr[*] atb_en}]

# Host side, launched from the clk rise. Range and trim pins are written only
# between conversions but are timed as if sampled on every rise.
set_input_delay -clock clk -max $host_budget $host_inputs
set_input_delay -clock clk -min 0.0          $host_inputs

# The comparator is strobed at the clk rise and its decision is valid within
# 50 ns. It holds until the next strobe, so 0 is a safe earliest change.
set_input_delay -clock clk -max $decision_budget [get_ports decd]
set_input_delay -clock clk -min 0.0              [get_ports decd]

#-------------------------------------------------------------------------------
# Outputs
#-------------------------------------------------------------------------------
set plate_outputs [get_ports {ref_on trim_sel gain_sel}]
set phase_outputs [get_ports {run rst}]
set host_outputs  [get_ports {code[*] done busy sel[*] atb os_neg cr_neg}]

# The phase generator uses the plate controls from p2d, at least 15 ns after
# the clk fall that launched them, and its level shifters take about 5 ns. The
# check captures on the next fall, so the output delay is the period less the
# 10 ns left for the logic.
set_output_delay -clock clk -clock_fall -max [expr {$clk_period - $phase_budget}] $plate_outputs
set_output_delay -clock clk -clock_fall -min 0.0 $plate_outputs

# The sign pins reach trim_sel and gain_sel through one gate. They change only
# between conversions, and their host budget cannot fit in the 10 ns after the
# fall, so these two paths are not timed.
set_false_path -from [get_ports {trim_os[8] trim_cr[6]}] -to [get_ports {trim_sel gain_sel}]

# rst gates the reset switch with p1e, at least 24 ns after the clk rise, and
# run gates the phase 2 request at the fall. Both get the same 10 ns.
set_output_delay -clock clk -max [expr {$clk_period - $phase_budget}] $phase_outputs
set_output_delay -clock clk -min 0.0 $phase_outputs

# host side and the static selects, sampled on the next clk rise
set_output_delay -clock clk -max $host_budget $host_outputs
set_output_delay -clock clk -min 0.0          $host_outputs
