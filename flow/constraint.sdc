# ==========================================================================
# constraint.sdc  timing constraints of the sequencer
# ==========================================================================

current_design sequencer

# --------------------------------------------------------------------------
# Clock
# --------------------------------------------------------------------------

set clk_period 10.0
set io_fraction 0.2

create_clock -name clk -period $clk_period [get_ports clk]

# --------------------------------------------------------------------------
# Ports
# --------------------------------------------------------------------------

set_input_delay  [expr {$clk_period * $io_fraction}] -clock clk [all_inputs -no_clocks]
set_output_delay [expr {$clk_period * $io_fraction}] -clock clk [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# --------------------------------------------------------------------------
# Derate
# --------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
