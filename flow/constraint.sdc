current_design mintrip_seq

# CLOCK
set period 1000.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# ENVIRONMENT
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# SAMPLED INPUTS
# comp is read two cycles after the strobe and trim only while idle, both on the clock
set sampled [get_ports {comp trim[*]}]
set_input_delay -clock clk -max [expr 0.5 * $period] $sampled
set_input_delay -clock clk -min 0.0 $sampled

# ASYNCHRONOUS INPUTS
# act, cal, hv_ok and guard enter two-stage synchronisers, and rst_n, por_n and en clear the
# reset synchroniser, which releases on the clock. They keep a 10 ns bound from the pin rather
# than a false path, and the bound also covers hv_ok gating drv_on and byp without the clock.
set async [get_ports {act cal hv_ok guard rst_n por_n en}]
set_input_delay -clock clk 0.0 $async
set_max_delay 10.0 -ignore_clock_latency -from $async
set_false_path -hold -from $async

# OUTPUTS
# The analog blocks take the outputs as levels, so they need only settle within the cycle.
# A larger output delay would also eat the 10 ns bound from hv_ok to drv_on and byp.
set_output_delay -clock clk 0.0 [all_outputs]
