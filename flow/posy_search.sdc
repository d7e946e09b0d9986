# ==============================================================================
# posy_search.sdc  Constraints of the search logic, 1 MHz clk
# ==============================================================================

set clk_period 1000

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------

set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set inputs  [get_ports {rst_n tune_start cmp}]
set outputs [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.010 $outputs

# The neighbours are on the chip and work on the same clk (pad buffers, the
# comparator's latch behind strobe, the master and bank switches). Each port
# gets at most 20 % of the period (200 ns), so a round trip such as strobe out
# to cmp in leaves 600 ns to the comparator, and at least 0 ns, so that hold is
# met for a neighbour that changes on the clock edge. rst_n and tune_start have
# no relation to clk and end on synchronisers, so their budget only bounds the
# wire to the first stage.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

set_input_delay  {*}$outside -max [expr {0.2 * $clk_period}] $inputs
set_input_delay  {*}$outside -min 0.0                        $inputs
set_output_delay {*}$outside -max [expr {0.2 * $clk_period}] $outputs
set_output_delay {*}$outside -min 0.0                        $outputs
