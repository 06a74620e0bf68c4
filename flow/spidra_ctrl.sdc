# ============================================================================
# spidra_ctrl.sdc  -  Timing constraints of the SAR control logic
# ============================================================================

set clk_period 250
set settle     25

# ----------------------------------------------------------------------------
# Clock and derates
# ----------------------------------------------------------------------------
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
# The comparator is strobed at the falling edge and its decision is read at
# the next rising edge. The latch resolves within 60 ns at every corner.
set_input_delay -clock clk -clock_fall -max 75 [get_ports dout]
set_input_delay -clock clk -clock_fall -min 0  [get_ports dout]

set_input_delay -clock clk -max 50 [get_ports {mode[*]}]
set_input_delay -clock clk -min 0  [get_ports {mode[*]}]

# Reset is asserted asynchronously and released through the two-stage
# synchroniser, so its path to the synchroniser keeps only a bound.
set_max_delay 10 -from [get_ports rst_n] -ignore_clock_latency
set_false_path -hold -from [get_ports rst_n]

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------
# Every output must settle within 25 ns of the edge that launches it, long
# before the analog blocks act on it half a clock later. w and clear are
# launched at the falling edge.
set rising_outputs  [get_ports {track share cmp_en bias_en boost data[*] valid}]
set falling_outputs [get_ports {w[*] clear}]

set_output_delay -clock clk -max [expr {$clk_period - $settle}] $rising_outputs
set_output_delay -clock clk -min 0                              $rising_outputs
set_output_delay -clock clk -clock_fall -max [expr {$clk_period - $settle}] $falling_outputs
set_output_delay -clock clk -clock_fall -min 0                              $falling_outputs
