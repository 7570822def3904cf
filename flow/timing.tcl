# ============================================================================
# timing.tcl : worst slack of the final layout at one corner
# ============================================================================
# openroad -exit flow/timing.tcl, with HEAL_ODB, HEAL_SPEF, HEAL_LIBS,
# HEAL_SDC and HEAL_CHECK (max for setup, min for hold) set.  Only this
# corner's Liberty is loaded, so no other corner leaks into the clock
# latency.

# --- design ------------------------------------------------------------------
foreach library $::env(HEAL_LIBS) {
  read_liberty $library
}
read_db $::env(HEAL_ODB)

# --- constraints -------------------------------------------------------------
set ::clock_tree_built 1
source $::env(HEAL_SDC)
set_propagated_clock [all_clocks]
sta::set_analysis_type_cmd on_chip_variation
sta::set_recovery_removal_checks_enabled 1

# same as the SDC, so that this figure does not rest on it
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# --- parasitics --------------------------------------------------------------
# The flow writes the SPEF with its own divider.
sta::set_path_divider [lindex [exec grep -m1 DIVIDER $::env(HEAL_SPEF)] 1]
read_spef $::env(HEAL_SPEF)
sta::set_path_divider /

# --- report ------------------------------------------------------------------
# unclocked or unconstrained paths would leave the slack unjudged
if {![check_setup -verbose]} {
  error "check_setup: unclocked or unconstrained paths"
}
report_checks -path_delay $::env(HEAL_CHECK) -format full_clock_expanded \
  -fields {slew cap input_pins} -digits 4
report_check_types -violators
report_worst_slack -$::env(HEAL_CHECK) -digits 4
