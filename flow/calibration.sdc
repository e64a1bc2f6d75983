# ------------------------------------------------------------------------------
# calibration.sdc    timing constraints of the calibration logic
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

# 10 MHz from the chip
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set inputs  [all_inputs -no_clocks]
set outputs [all_outputs]

# kit buffer as driver, 5 fF load (Liberty's unit is pF)
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.005 $outputs

# trip and armed are asynchronous to clk and each enters a two-flop
# synchroniser, and rst_n drives the reset synchroniser's asynchronous reset.
# All three still get the 20 ns budget of the outputs, so the paths into the
# synchronisers are timed rather than cut.
set_input_delay  -clock clk -max 20 $inputs
set_input_delay  -clock clk -min 0  $inputs
set_output_delay -clock clk -max 20 $outputs
set_output_delay -clock clk -min 0  $outputs
