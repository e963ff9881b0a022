#!/usr/bin/env tclsh
# Sequencer bench and reset test in Icarus

set failing {failures 999 unknown_outputs 999}

# Print failing figures and stop
proc fail {message} {
    global failing
    foreach {name value} $failing {
        puts "$name = $value"
    }
    puts stderr "seq_sim: $message"
    exit 1
}

# Take the count that a testbench printed last
# Exactly one count line must be there, and it must be the last line.
proc read_count {text name} {
    set lines [lmap line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string match {*$finish called*} $line]} continue
        set line
    }]
    set found [lsearch -all -regexp $lines "^$name\\s*="]
    if {[llength $found] != 1} {
        error "expected one '$name' line, found [llength $found]"
    }
    set line [lindex $lines [lindex $found 0]]
    if {![regexp "^$name = (\\d+)\$" $line -> count]} {
        error "unreadable count line '$line'"
    }
    if {[lindex $found 0] != [llength $lines] - 1} {
        error "'$name' is not the last line"
    }
    return $count
}

# Compile and run one testbench, echoing its progress
proc run_bench {work top sources name} {
    set image [file join $work $top.vvp]
    file delete $image
    if {[catch {exec iverilog -g2012 -Wall -s $top -o $image {*}$sources 2>@1} message]} {
        error "iverilog failed on $top: $message"
    }
    set pipe [open [list | vvp -n $image 2>@1] r]
    set log [open [file join $work $top.log] w]
    set output ""
    while {[gets $pipe line] >= 0} {
        puts $log $line
        append output $line \n
        if {$line ne "" && ![regexp "^$name\\s*=" $line] && ![string match {*$finish called*} $line]} {
            puts "$top: $line"
            flush stdout
        }
    }
    close $log
    if {[catch {close $pipe} message]} {
        error "vvp failed on $top: $message"
    }
    return [read_count $output $name]
}

proc main {} {
    global root env
    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        set work [file normalize $env(SIGNOFF_DIR)]
    } else {
        set work [file join $root build seq]
    }
    file mkdir $work

    set design [file join $root rtl fl_seq.sv]
    set benches [file join $root benches seq]
    if {[catch {
        set failures [run_bench $work fl_seq_tb [list $design [file join $benches fl_seq_tb.sv]] failures]
        set unknown [run_bench $work fl_seq_reset_tb [list $design [file join $benches fl_seq_reset_tb.sv]] unknown_outputs]
    } message]} {
        fail $message
    }

    puts "failures = $failures"
    puts "unknown_outputs = $unknown"
}

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    main
}
