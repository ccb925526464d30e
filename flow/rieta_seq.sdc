current_design rieta_seq

set period 25.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk en rst_n}]
set_load 0.05 [get_ports {bias_en trig_en rdy}]

# rdy is read by logic outside on the same clock. bias_en and trig_en enable analog blocks inside the macro.
set_input_delay 0 -clock clk [get_ports {en rst_n}]
set_output_delay [expr {0.2 * $period}] -clock clk [get_ports rdy]
set_output_delay 0 -clock clk [get_ports {bias_en trig_en}]

# en and rst_n are asynchronous, so they get a bound and no hold check. the bound keeps the clear of
# trig_en within a fifth of a period.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports {en rst_n}]
set_false_path -hold -from [get_ports {en rst_n}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
