#!/usr/bin/env tclsh
# fl_seq through the stock flow

set failing {setup_slack_ns -999 hold_slack_ns -999 drc_violations 999 d_dn_skew_ps 999 dn_skew_cover_ps -999}

# Print failing figures and stop
proc fail {message} {
    global failing
    foreach {name value} $failing {
        puts "$name = $value"
    }
    puts stderr "flow: $message"
    exit 1
}

proc read_text {path} {
    if {![file isfile $path]} {
        error "missing $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Take the one worst slack that report_worst_slack printed
proc worst_slack {text kind} {
    set found [regexp -all -inline -line "^worst slack $kind (\\S+)\\s*\$" $text]
    if {[llength $found] != 2} {
        error "expected one 'worst slack $kind' line, found [expr {[llength $found] / 2}]"
    }
    set value [lindex $found 1]
    if {![string is double -strict $value] || [string match -nocase *inf* $value] || [string match -nocase *nan* $value]} {
        error "worst slack $kind reads '$value'"
    }
    return $value
}

# Take each bit's arrival difference of dn against d from one timing session
# Every bit needs exactly one line for d rising with dn falling and one for d
# falling with dn rising. The difference is dn's arrival less d's, in ps.
proc d_dn_differences {text} {
    set arrivals [dict create]
    foreach line [split $text \n] {
        if {![string match d_dn_arrival* $line]} {
            continue
        }
        if {![regexp {^d_dn_arrival bit ([0-7]) d (rise|fall) (\S+) ps dn (rise|fall) (\S+) ps\s*$} $line \
                -> bit d_edge d_arrival dn_edge dn_arrival]} {
            error "unparsed arrival line '$line'"
        }
        if {$d_edge eq $dn_edge} {
            error "d and dn on the same edge in '$line'"
        }
        foreach value [list $d_arrival $dn_arrival] {
            if {![string is double -strict $value] || [string match -nocase *inf* $value]
                    || [string match -nocase *nan* $value]} {
                error "arrival '$value' in '$line'"
            }
        }
        if {[dict exists $arrivals $bit $d_edge]} {
            error "two arrival lines for bit $bit with d $d_edge"
        }
        dict set arrivals $bit $d_edge [expr {$dn_arrival - $d_arrival}]
    }
    set differences {}
    for {set bit 0} {$bit < 8} {incr bit} {
        foreach edge {rise fall} {
            if {![dict exists $arrivals $bit $edge]} {
                error "no arrival line for bit $bit with d $edge"
            }
            lappend differences [list $bit $edge [dict get $arrivals $bit $edge]]
        }
    }
    return $differences
}

# Take the largest magnitude of any difference from any session
proc largest_skew {args} {
    set largest ""
    foreach differences $args {
        foreach entry $differences {
            set magnitude [expr {abs([lindex $entry 2])}]
            if {$largest eq "" || $magnitude > $largest} {
                set largest $magnitude
            }
        }
    }
    if {$largest eq ""} {
        error "no arrival differences"
    }
    return $largest
}

# Print one session's differences
proc print_differences {corner differences} {
    foreach entry $differences {
        lassign $entry bit edge difference
        set other [expr {$edge eq "rise" ? "fall" : "rise"}]
        puts [format "flow: %s corner, bit %d, d %s, dn %s: dn - d = %.1f ps" $corner $bit $edge $other $difference]
    }
}

# Read the DN shift that the glitch bench applies, in ps
# Exactly one .param line must set dn_skew, to a plain number or one with a
# p or n suffix.
proc deck_skew {path} {
    set found [regexp -all -inline -line {^\s*\.param\s+dn_skew\s*=\s*(\S+)\s*$} [read_text $path]]
    if {[llength $found] != 2} {
        error "expected one dn_skew line in $path, found [expr {[llength $found] / 2}]"
    }
    set value [lindex $found 1]
    if {![regexp -nocase {^([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(p|n)?$} $value -> number suffix]} {
        error "dn_skew reads '$value' in $path"
    }
    set scale [dict get {"" 1e12 p 1 n 1e3} [string tolower $suffix]]
    return [expr {$number * $scale}]
}

# Check that every driver without parasitics drives no net
# The clock tree's dummy loads leave an output unconnected, which has no
# parasitics to annotate.
proc unannotated_drivers {text} {
    if {![regexp -line {^Found (\d+) unannotated drivers\.\s*$} $text -> count]} {
        error "no count of unannotated drivers"
    }
    set lines [split $text \n]
    set first [lsearch -regexp $lines {^Found \d+ unannotated drivers\.}]
    set drivers [lmap line [lrange $lines $first+1 $first+$count] {string trim $line}]
    set unconnected [lmap {-> pin} [regexp -all -inline -line {^unconnected_output (\S+)\s*$} $text] {set pin}]
    foreach driver $drivers {
        if {$driver eq "" || $driver ni $unconnected} {
            error "driver '$driver' has no routed parasitics"
        }
    }
    return $count
}

# Count the detailed router's remaining violations
# The report is written empty when none remain, so its count must agree with
# the router's own last summary line in the log.
proc route_violations {report log} {
    set listed 0
    set boxes 0
    foreach line [split [read_text $report] \n] {
        if {[regexp {^\s*violation type:} $line]} {
            incr listed
        } elseif {[regexp {^\s*bbox = \(} $line]} {
            incr boxes
        } elseif {![regexp {^\s*(srcs:.*)?$} $line]} {
            error "unparsed line in $report: '$line'"
        }
    }
    if {$boxes != $listed} {
        error "$report lists $listed violations with $boxes boxes"
    }
    set summaries [regexp -all -inline -line {\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$} [read_text $log]]
    if {[llength $summaries] == 0} {
        error "no violation summary in $log"
    }
    set last [lindex $summaries end]
    if {$last != $listed} {
        error "$report lists $listed violations, the router's log says $last"
    }
    return $listed
}

# Run one timing session
proc time_corner {results liberty check log} {
    global root env
    set env(FL_RESULTS) $results
    set env(FL_LIBERTY) $liberty
    set env(FL_SDC) [file join $root flow fl_seq.sdc]
    set env(FL_CHECK) $check
    if {[catch {exec sta -no_init -exit [file join $root flow timing.tcl] > $log 2>@1} message]} {
        error "sta ($check) failed: $message"
    }
    set text [read_text $log]
    if {[regexp -line {^(Error|\[ERROR)} $text line]} {
        error "sta ($check): $line"
    }
    if {[catch {unannotated_drivers $text} message]} {
        error "sta ($check): $message, see $log"
    }
    return [list [worst_slack $text [expr {$check eq "setup" ? "max" : "min"}]] [d_dn_differences $text]]
}

proc main {} {
    global root env
    if {![info exists env(FLOW_HOME)] || ![file isdirectory $env(FLOW_HOME)]} {
        fail "FLOW_HOME is not set to the flow's folder"
    }
    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        set work [file join [file normalize $env(SIGNOFF_DIR)] flow]
    } else {
        set work [file join $root build flow]
    }

    # Start from an empty work folder
    foreach folder {results logs reports objects} {
        file delete -force [file join $work $folder]
    }
    file mkdir $work
    set flow_log [file join $work flow.log]

    # Run the flow to the finished layout
    set env(FL_ROOT) $root
    set started [clock seconds]
    set command [list make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=$work NUM_CORES=2 finish]
    puts "flow: [join $command { }]"
    set pipe [open "|$command 2>@1" r]
    set log [open $flow_log w]
    while {[gets $pipe line] >= 0} {
        puts $log $line
        if {[regexp {^Running (\S+), stage (\S+)} $line -> script stage]} {
            puts "flow: stage $stage"
            flush stdout
        }
    }
    close $log
    if {[catch {close $pipe} message]} {
        fail "the flow stopped, see $flow_log"
    }
    puts "flow: layout done in [expr {[clock seconds] - $started}] s"

    # Time the routed design, one corner a session
    set results [file join $work results ihp-sg13g2 fl_seq base]
    set libraries [file join $env(FLOW_HOME) platforms ihp-sg13g2 lib]
    if {[catch {
        lassign [time_corner $results [file join $libraries sg13g2_stdcell_slow_1p08V_125C.lib] setup \
            [file join $work sta_setup_slow.log]] setup slow_differences
        puts "flow: setup timed at the slow corner"
        print_differences slow $slow_differences
        lassign [time_corner $results [file join $libraries sg13g2_stdcell_fast_1p32V_m40C.lib] hold \
            [file join $work sta_hold_fast.log]] hold fast_differences
        puts "flow: hold timed at the fast corner"
        print_differences fast $fast_differences
        set skew [largest_skew $slow_differences $fast_differences]
        set applied [deck_skew [file join $root benches dn_skew.inc]]
        set reports [file join $work reports ihp-sg13g2 fl_seq base]
        set logs [file join $work logs ihp-sg13g2 fl_seq base]
        set violations [route_violations [file join $reports 5_route_drc.rpt] [file join $logs 5_2_route.log]]
    } message]} {
        fail $message
    }
    puts "flow: done in [expr {[clock seconds] - $started}] s"

    puts "setup_slack_ns = $setup"
    puts "hold_slack_ns = $hold"
    puts "drc_violations = $violations"
    puts [format "d_dn_skew_ps = %.1f" $skew]
    puts [format "dn_skew_cover_ps = %.1f" [expr {$applied - $skew}]]
}

set root [file dirname [file dirname [file normalize [info script]]]]
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    main
}
