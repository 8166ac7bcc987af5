# =============================================================================
# rx_deser2.sdc                Timing of the 2:1 word stage alone
# =============================================================================

current_design rx_deser2

# -----------------------------------------------------------------------------
# Clock
# -----------------------------------------------------------------------------

set wclk_period 5.0
create_clock -name wclk -period $wclk_period [get_ports wclk]
set_clock_uncertainty 0.1 [get_clocks wclk]

# -----------------------------------------------------------------------------
# Derates
# -----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------

set data_inputs [get_ports {d_even* d_odd* slip*}]
set resets      [get_ports {rst_n run}]
set outputs     [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 $outputs

set_input_delay  -clock wclk -max [expr 0.3 * $wclk_period] $data_inputs
set_input_delay  -clock wclk -min 0.1                       $data_inputs
set_input_delay  -clock wclk -max [expr 0.3 * $wclk_period] $resets
set_input_delay  -clock wclk -min 0.1                       $resets
set_output_delay -clock wclk -max [expr 0.3 * $wclk_period] $outputs
set_output_delay -clock wclk -min 0.0                       $outputs
