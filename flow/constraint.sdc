current_design gim_ctrl

set period 125000

# CLOCK
create_clock -name clk8k -period $period [get_ports clk8k]

# HOST INPUTS
# CSB and SDI change on the falling edge, so they arrive half a period ahead of the edge that samples them.
set_input_delay -clock clk8k -clock_fall -max 1000 [get_ports {csb sdi}]
set_input_delay -clock clk8k -clock_fall -min 0 [get_ports {csb sdi}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]

# RESET
# The register holds every bit while CSB is high, so a release of RST_N near a clock edge changes nothing.
# RST_N is released with CSB high and needs no recovery check.
set_false_path -from [get_ports rst_n]

# OUTPUTS
# TRIM, CHOP_EN and SERVO_EN must settle within 50 ns of the rising edge, ahead of the chopping-phase edge
# at least 100 ns later that latches the enables.
set_output_delay -clock clk8k -max [expr {$period - 50}] [all_outputs]
set_output_delay -clock clk8k -min 0 [all_outputs]
set_load 0.02 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
