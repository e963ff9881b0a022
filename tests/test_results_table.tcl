#!/usr/bin/env tclsh
# Results table tests

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts results_table.tcl]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] results_table_test_[pid]]
source [file join [file dirname [info script]] check.tcl]
cd $root

# write a macro run, a ladder run and a README with the markers
proc runs {name macro_values ladder_values} {
    global work
    set base [file join $work $name]
    write $base/macro/spec/values.csv "row,where,value,unit,netlist\n$macro_values"
    write $base/macro/spec/bw/tt/cells.spice "* The cells of bench bw\n* fl_ladder, extracted by Magic\n"
    write $base/macro/spec/startup/ss_cold/cells.spice "* The cells of bench startup\n* fl_bias\n"
    foreach corner {ss_cold ss_hot} {
        write $base/macro/spec/mc/${corner}_sample_1/post.log "inl_lsb = 0.2\ndnl_lsb = 0.3\n"
        write $base/macro/spec/mc/${corner}_sample_2/post.log "inl_lsb = 0.4\ndnl_lsb = 0.1\n"
    }
    write $base/ladder/spec/values.csv "row,where,value,unit,netlist\n$ladder_values"
    write $base/README.md "# title\n<!-- results: written by scripts/results_table.tcl from a signoff run; do not edit -->\nold\n<!-- end of results -->\ntail\n"
    return $base
}

proc table {base} {
    global script
    set status [catch {exec tclsh $script $base/macro $base/ladder $base/README.md 2>@1} output]
    return [list $status $output [slurp $base/README.md]]
}

# the row of a table as a list of cells
proc cells {text row} {
    foreach line [split $text \n] {
        if {[string match "| $row |*" $line]} {
            return [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        }
    }
    return {}
}

# worst of the samples, in both orders, for a max and a min limit
set macro {bandwidth,tt,12.5,MHz,schematic
bandwidth,ss_hot,3.9,MHz,schematic
bias_startup_mismatch,ss_cold sample 1,0.99,ratio,schematic
bias_startup_mismatch,ss_cold sample 2,0.95,ratio,schematic
bias_startup_mismatch,ss_cold sample 3,0.97,ratio,schematic
seq_bench,tt,0,count,schematic
im3_two_tone,tt,-108.3,dBc,schematic
}
set ladder {ladder_inl,ss_cold sample 1,0.1,LSB,layout
ladder_inl,ss_cold sample 2,0.3,LSB,layout
ladder_inl,ss_hot sample 1,0.3,LSB,layout
ladder_inl,ss_hot sample 2,0.1,LSB,layout
}
lassign [table [runs order $macro $ladder]] status output text
check "a complete run is written" [expr {$status == 0}]
set row [cells $text ladder_inl]
check "largest INL sample taken when it comes last" [expr {[lindex $row 4] eq "0.3"}]
check "largest INL sample taken when it comes first" [expr {[lindex $row 5] eq "0.3"}]
set row [cells $text bias_startup_mismatch]
check "smallest start-up ratio taken from the middle" [expr {[lindex $row 4] eq "0.95"}]
set row [cells $text bandwidth]
check "a bandwidth under its limit is a miss" [expr {[lindex $row end] eq "missed, pending"}]
check "a bench that held the extracted ladder says so" [expr {[lindex $row end-1] eq "extracted ladder, other blocks schematic"}]
set row [cells $text bias_startup_mismatch]
check "a bench without the ladder keeps signoff's label" [expr {[lindex $row end-1] eq "schematic"}]
set row [cells $text seq_bench]
check "a logic bench is labelled RTL" [expr {[lindex $row end-1] eq "RTL in Icarus" && [lindex $row end] eq "met"}]
set row [cells $text im3_two_tone]
check "a model bench is labelled model" [expr {[string match "model, *" [lindex $row end-1]] && [lindex $row end] eq "met (stretch)"}]
set row [cells $text model_agreement]
check "a row with no value is pending" [expr {[lindex $row end] eq "not built, pending"}]
check "worst mismatch INL of the samples" [string match "*| ss_cold | 0.400 | 0.300 |*" $text]
check "text outside the markers is kept" [expr {[string match "# title\n*" $text] && [string match "*\ntail\n" $text]}]

# missing and garbled inputs
set base [runs missing $macro $ladder]
file delete $base/ladder/spec/values.csv
lassign [table $base] status output text
check "a missing values.csv fails" [expr {$status != 0 && [string match "*cannot read*" $output]}]
lassign [table [runs garbled "bandwidth,tt,fast,MHz,schematic\n" $ladder]] status output text
check "a value that is no number fails" [expr {$status != 0 && [string match "*has no number*" $output]}]
set base [runs nomarkers $macro $ladder]
write $base/README.md "# title\n"
lassign [table $base] status output text
check "a README without markers fails" [expr {$status != 0 && [string match "*no results markers*" $output]}]

file delete -force $work
finish
