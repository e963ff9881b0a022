# Routed timing at one corner

read_liberty $::env(FL_LIBERTY)
read_verilog $::env(FL_RESULTS)/6_final.v
link_design fl_seq

# Read the constraints, then the routed parasitics
# The SPEF is read after set_load in the SDC, which it would otherwise leave stale.
read_sdc $::env(FL_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
read_spef $::env(FL_RESULTS)/6_final.spef
report_parasitic_annotation

# Report the worst paths and the figure
if {$::env(FL_CHECK) eq "setup"} {
  report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 3
  report_worst_slack -max -digits 4
} else {
  report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 3
  report_worst_slack -min -digits 4
}
