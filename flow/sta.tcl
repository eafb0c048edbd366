# ==============================================================================
# sta.tcl : routed encoder timed at one library corner
# ==============================================================================
# haalo/flow.py sets FLOW_LIBERTY, FLOW_NETLIST, FLOW_SPEF, FLOW_SDC and FLOW_REPORT.

read_liberty $env(FLOW_LIBERTY)
read_verilog $env(FLOW_NETLIST)
link_design haalo_encoder

# The SPEF is read after the SDC because a port load set later is timed
# without its wire until the parasitics are read again.
read_sdc $env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $env(FLOW_SPEF)

# ------------------------------------------------------------------------------
# Paths
# ------------------------------------------------------------------------------
report_parasitic_annotation -report_unannotated
set constrained [check_setup -verbose]
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_check_types -violators

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
set report [open $env(FLOW_REPORT) w]
puts $report "liberty $env(FLOW_LIBERTY)"
puts $report "check_setup [expr {$constrained ? "clean" : "warnings"}]"
puts $report "setup_slack_ns [format %.4f [sta::worst_slack -max]]"
puts $report "hold_slack_ns [format %.4f [sta::worst_slack -min]]"
close $report
