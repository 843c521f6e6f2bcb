# constraint.sdc: timing of ars_cal for its OpenROAD flow and the flow's slack figures
# (5 ns CLK, 50 % duty; ports and leaf pins only, as the layout is read flat)
current_design ars_cal

set clk_period 5.0
create_clock -name clk -period $clk_period [get_ports clk]
# jitter of the clock buffer and margin; hold kept small
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# every pin is driven and loaded by sg13g2_stdcell buffers inside the macro
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# dec is the comparator's OUT: valid 1.5 ns after the CLK fall (tcq row, slow corner), then held
# by the SR latch until the next decision
set_input_delay -clock clk -clock_fall -max 1.5 [get_ports dec]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports dec]
# start and rst_n come from outside the macro, launched by the same clock
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] [get_ports {start rst_n}]
set_input_delay -clock clk -min 0.0 [get_ports {start rst_n}]
# cal and trim settle the caltg and the trim DAC before the CLK fall that samples: half a period
set_output_delay -clock clk -max [expr {0.5 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# 5 % derate on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
