current_design sequencer

# CLOCK
# Lines move on both edges, so each clock half is a path budget. The macro accepts 40 to 60%
# duty; the flow builds at 40% and the timing script reads both ends through CLOCK_DUTY.
set period 500.0
set duty 0.4
if {[info exists ::env(CLOCK_DUTY)]} { set duty $::env(CLOCK_DUTY) }
create_clock -name clk -period $period -waveform [list 0 [expr {$duty * $period}]] [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
# Every port gets a flat 20% of the period, as min and max delay alike. en and range_sel
# are asynchronous to the bench and pass two-stage synchronisers, and rst_n is an
# asynchronous reset released through its own synchroniser, so the budget only keeps
# their wiring short.
set budget [expr {0.2 * $period}]
set inputs [get_ports {rst_n en range_sel}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_input_delay $budget -clock clk $inputs
set_output_delay $budget -clock clk [all_outputs]
set_load 0.010 [all_outputs]  ;# pF
