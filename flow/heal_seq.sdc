# ============================================================================
# heal_seq.sdc : sequencer constraints, 10 MHz phase clock
# ============================================================================
# heal_seq registers on both edges of clk: the conversion state on the
# rising edge, half of each enable word on the falling edge.  Ports count
# from the registers' mean clock arrival (/opt/signoff/sdc.tcl), which is
# the clock port itself until the tree is built.

current_design heal_seq

# --- clock -------------------------------------------------------------------
set clk_period 100.0
set port_pct   0.2

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# --- drive and load ----------------------------------------------------------
set inputs  [get_ports {rst_n start code[*]}]
set outputs [get_ports {en[*] busy valid}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_load 0.01 $outputs

# --- derates -----------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# --- port delays -------------------------------------------------------------
# rst_n is timed as an input: its release is harmless near an edge (see
# rtl/heal_seq.sv), but recovery and removal still bound the reset tree.
# The enables change on both edges, so outputs are held to both.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set port_ns [expr {$clk_period * $port_pct}]

set_input_delay {*}$outside -max $port_ns $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max $port_ns $outputs
set_output_delay {*}$outside -min 0.0 $outputs
set_output_delay {*}$outside -clock_fall -max $port_ns -add_delay $outputs
set_output_delay {*}$outside -clock_fall -min 0.0 -add_delay $outputs
