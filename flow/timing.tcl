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
report_parasitic_annotation -report_unannotated

# List the outputs that drive no net
foreach pin [get_pins -of_objects [get_cells *]] {
  if {[get_property $pin direction] eq "output" && [get_nets -quiet -of_objects $pin] eq "NULL"} {
    puts "unconnected_output [get_full_name $pin]"
  }
}

# Report the worst paths and the figure
if {$::env(FL_CHECK) eq "setup"} {
  report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 3
  report_worst_slack -max -digits 4
} else {
  report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 3
  report_worst_slack -min -digits 4
}

# Report the arrivals of d and dn from their flops
# Each bit gets the latest arrival from its own held and held_n flops of d
# rising and of dn falling, then of d falling and of dn rising. The gating by
# the synchroniser is left out, because it settles clocks before release. No
# hold check reaches the outputs, so the late arrival is taken at the fast
# corner as well.
proc latest_arrival {bit port edge} {
  set flops [get_cells -quiet "held*\\\[$bit\\\]*"]
  if {[llength $flops] == 0} {
    return none
  }
  set ends [find_timing_paths -from $flops -${edge}_to [get_ports "$port\[$bit\]"] -path_delay max]
  if {[llength $ends] != 1} {
    return none
  }
  set point [lindex [get_property [lindex $ends 0] points] end]
  return [format %.3f [expr {[get_property $point arrival] * [sta::unit_scale time] * 1e12}]]
}

for {set bit 0} {$bit < 8} {incr bit} {
  foreach {d_edge dn_edge} {rise fall fall rise} {
    set d_arrival [latest_arrival $bit d $d_edge]
    set dn_arrival [latest_arrival $bit dn $dn_edge]
    puts "d_dn_arrival bit $bit d $d_edge $d_arrival ps dn $dn_edge $dn_arrival ps"
  }
}
