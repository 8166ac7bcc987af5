# =============================================================================
# rx_top.sdc                   Timing of the read receiver logic
# =============================================================================

current_design rx_top

# -----------------------------------------------------------------------------
# Clocks
# -----------------------------------------------------------------------------

set clk_period  10.0
set wclk_period 5.0

create_clock -name clk  -period $clk_period  [get_ports clk]
create_clock -name wclk -period $wclk_period [get_ports wclk]
set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# wclk runs only during bursts and has no phase relation to clk. Every path
# between them passes a two-stage synchroniser, a Gray count, or a FIFO word
# that is read only after its synchronised count or the quiet flag.
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks wclk]

# -----------------------------------------------------------------------------
# Derates
# -----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------

set clock_ports   [get_ports {clk wclk}]
set strobe_inputs [get_ports {gate_open d_even* d_odd* pd1 pd2}]
set word_inputs   [get_ports {rst_n psel penable pwrite paddr* pwdata* read_arm prbs_step}]
set outputs       [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 $outputs

# Port delays count from the mean clock arrival at the registers, as the
# controller's and the deserialiser's registers sit on the same trees. Before
# the tree is built this is the ideal clock.
source /opt/signoff/sdc.tcl
set word_clock   [at_mean_arrival clk]
set strobe_clock [at_mean_arrival wclk]

set_input_delay  {*}$strobe_clock -max [expr 0.3 * $wclk_period] $strobe_inputs
set_input_delay  {*}$strobe_clock -min 0.1                       $strobe_inputs
set_input_delay  {*}$word_clock   -max [expr 0.3 * $clk_period]  $word_inputs
set_input_delay  {*}$word_clock   -min 0.1                       $word_inputs
set_output_delay {*}$word_clock   -max [expr 0.3 * $clk_period]  $outputs
set_output_delay {*}$word_clock   -min 0.0                       $outputs
