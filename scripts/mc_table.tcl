#!/usr/bin/env tclsh
# Mismatch table from a folder of samples

# usage: mc_table.tcl RUN_FOLDER SAMPLES
lassign $argv folder expected
set here [file dirname [file normalize [info script]]]
set linearity [file join $here .. benches measure linearity.tcl]

source [file join $here files.tcl]

# find each sample's record, numbered by its folder name
set records {}
foreach path [glob -nocomplain -directory $folder -- */lin.dat] {
    if {![regexp {_sample_([0-9]+)$} [file dirname $path] -> sample]} {
        fail "no sample number in [file dirname $path]"
    }
    lappend records [list $sample $path]
}
set records [lsort -integer -index 0 $records]
if {[llength $records] != $expected} {
    fail "found [llength $records] sample records in $folder, expected $expected"
}

# measure every sample
puts [format "%6s %8s %8s %8s %8s %5s" sample inl_lsb dnl_lsb rel_bits inl_se pass]
set passed 0
foreach record $records {
    lassign $record sample path
    if {[catch {exec tclsh $linearity $path} output]} {
        fail "sample $sample: $output"
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    foreach name {inl_lsb dnl_lsb rel_bits inl_se_lsb pass} {
        if {![dict exists $figures $name]} {
            fail "sample $sample: no figure $name"
        }
    }
    dict with figures {
        puts [format "%6d %8.3f %8.3f %8.2f %8.3f %5d" $sample $inl_lsb $dnl_lsb $rel_bits $inl_se_lsb $pass]
        incr passed $pass
    }
}
puts "yield: $passed of $expected samples within |INL| <= 0.75 LSB and |DNL| <= 0.5 LSB"
