# =============================================================================
# rx_deser2.sdc                Timing of the 2:1 word stage alone
# =============================================================================

current_design rx_deser2

# -----------------------------------------------------------------------------
# Clock
# -----------------------------------------------------------------------------

set clk_period 5.0
create_clock -name wclk -period $clk_period [get_ports wclk]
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

source /opt/signoff/sdc.tcl
set strobe_clock [at_mean_arrival wclk]

set_input_delay  {*}$strobe_clock -max [expr 0.3 * $clk_period] $data_inputs
set_input_delay  {*}$strobe_clock -min 0.1                       $data_inputs
set_input_delay  {*}$strobe_clock -max [expr 0.3 * $clk_period] $resets
set_input_delay  {*}$strobe_clock -min 0.1                       $resets
set_output_delay {*}$strobe_clock -max [expr 0.3 * $clk_period] $outputs
set_output_delay {*}$strobe_clock -min 0.0                       $outputs
