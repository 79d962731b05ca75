# ---------------------------------------------------------------------------
# sta.tcl  Routed sequencer timing at one Liberty corner
# ---------------------------------------------------------------------------

foreach liberty $::env(SEQUENCER_LIBERTY) {
    read_liberty $liberty
}
read_verilog $::env(SEQUENCER_NETLIST)
link_design sequencer
read_spef $::env(SEQUENCER_SPEF)

# Constraints on the built tree
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# The SDC's loads are timed only once the parasitics are read again.
read_spef $::env(SEQUENCER_SPEF)

proc append_line {path text} {
    set stream [open $path a]
    puts $stream $text
    close $stream
}

# Reports
set report $::env(SEQUENCER_REPORT)
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 4 > $report
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 4 >> $report

# The violator list is empty when every rule is met, so it is bracketed to
# tell a clean design from a report that stopped short.
append_line $report "design rule violators begin"
report_check_types -max_slew -max_capacitance -max_fanout -min_pulse_width -violators >> $report
append_line $report "design rule violators end"

check_setup -verbose >> $report
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report
