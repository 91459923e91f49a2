# =====================================================================
# corner_sta.tcl         Routed sequencer timed at one corner
# =====================================================================

read_liberty $::env(SEQ_LIBERTY)
read_verilog $::env(SEQ_NETLIST)
link_design dhavo_seq

# The SPEF is read again after the SDC, because a load set after the
# first read is timed wrongly until then.
read_spef $::env(SEQ_SPEF)
set ::clock_tree_built 1
read_sdc $::env(SEQ_SDC)
read_spef $::env(SEQ_SPEF)

# ---------------------------------------------------------------------
# Reports
# ---------------------------------------------------------------------
set report $::env(SEQ_REPORT)
report_checks -path_delay max -format full_clock_expanded -digits 4 > $report.paths
report_checks -path_delay min -format full_clock_expanded -digits 4 >> $report.paths

with_output_to_variable setup { check_setup -verbose }
with_output_to_variable units { report_units }
set problems [expr {[string trim $setup] eq "" ? {} : [split [string trim $setup] "\n"]}]

set out [open $report w]
puts $out "corner $::env(SEQ_CORNER)"
puts $out "check_setup issues [llength $problems]"
foreach line $problems { puts $out "  $line" }
puts -nonewline $out $units
close $out

report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report
