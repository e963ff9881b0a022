# Tests of the sequencer bench and flow scripts

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases seq]
set base [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set work [file join $base test_seq.[pid]]
file delete -force $work
file mkdir $work
unset -nocomplain env(SIGNOFF_DIR)

source [file join $root tests check.tcl]

# Count a case, with its problems in the name when it fails
proc report {name problems} {
    check [join [list $name {*}$problems] {: }] [expr {[llength $problems] == 0}]
}

# Load each script's procedures in an interpreter of its own
interp create simulation
simulation eval [list set argv0 {}]
simulation eval [list source [file join $root benches seq seq_sim.tcl]]
interp create flow
flow eval [list set argv0 {}]
flow eval [list source [file join $root flow run.tcl]]

proc case_text {name} {
    global cases
    set channel [open [file join $cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# Expect a procedure to return a value
proc expect {name interpreter command expected} {
    set problems {}
    if {[catch {$interpreter eval $command} result]} {
        lappend problems "error: $result"
    } elseif {$result != $expected} {
        lappend problems "got $result, expected $expected"
    }
    report $name $problems
}

# Expect a procedure to raise an error
proc refuse {name interpreter command} {
    set problems {}
    if {![catch {$interpreter eval $command} result]} {
        lappend problems "returned $result"
    }
    report "$name ($result)" $problems
}

# Expect a script to return a number within a tolerance
proc expect_near {name script expected tolerance} {
    set problems {}
    if {[catch {uplevel #0 $script} result]} {
        lappend problems "error: $result"
    } elseif {![string is double -strict $result] || abs($result - $expected) > $tolerance} {
        lappend problems "got $result, expected $expected"
    }
    report $name $problems
}

# Pick one bit's arrival difference from a timing report
proc difference {name bit edge} {
    foreach entry [flow eval [list d_dn_differences [case_text $name]]] {
        if {[lindex $entry 0] == $bit && [lindex $entry 1] eq $edge} {
            return [lindex $entry 2]
        }
    }
    error "no difference for bit $bit with d $edge"
}

# Take the largest difference over the reports named
proc skew {args} {
    set sessions [lmap name $args {flow eval [list d_dn_differences [case_text $name]]}]
    return [flow eval [list largest_skew {*}$sessions]]
}

# Run a script as signoff does, keeping figures and status
# Variables are put back one by one, because unsetting the whole env array
# cuts its link to the environment of later child processes.
proc run_script {directory script {environment {}}} {
    global env work
    set saved {}
    foreach {name value} $environment {
        if {[info exists env($name)]} {
            lappend saved $name $env($name)
        }
        set env($name) $value
    }
    set status [catch {exec tclsh [file join $directory $script] 2> [file join $work stderr.txt]} output]
    foreach {name value} $environment {
        unset env($name)
    }
    foreach {name value} $saved {
        set env($name) $value
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [dict create status $status figures $figures]
}

# Copy the sequencer's sources into a scratch root
proc scratch {name} {
    global root work
    set copy [file join $work $name]
    file mkdir [file join $copy rtl] [file join $copy benches]
    file copy [file join $root rtl fl_seq.sv] [file join $copy rtl]
    file copy [file join $root benches seq] [file join $copy benches]
    return $copy
}

# Read the count that closes a bench
expect "count of a bench with mismatches" simulation [list read_count [case_text bench_three.log] failures] 3
refuse "count line missing" simulation [list read_count [case_text bench_missing.log] failures]
refuse "count line not last" simulation [list read_count [case_text bench_not_last.log] failures]
refuse "count line garbled" simulation [list read_count [case_text bench_garbled.log] failures]
refuse "count line twice" simulation [list read_count [case_text bench_twice.log] failures]
refuse "other count asked" simulation [list read_count [case_text bench_three.log] unknown_outputs]

# Read the worst slack of one check
expect "setup slack" flow [list worst_slack [case_text sta_setup.log] max] 18.3401
expect "negative hold slack" flow [list worst_slack [case_text sta_hold_negative.log] min] -0.0420
refuse "hold asked of a setup report" flow [list worst_slack [case_text sta_setup.log] min]
refuse "setup asked of a hold report" flow [list worst_slack [case_text sta_hold_negative.log] max]
refuse "infinite slack" flow [list worst_slack [case_text sta_unconstrained.log] max]
refuse "empty report" flow [list worst_slack "" max]

# Read the arrival differences of d and dn
expect_near "slow corner, bit 0, d rising" {difference sta_arrivals_slow.log 0 rise} -35.668 0.001
expect_near "slow corner, bit 0, d falling" {difference sta_arrivals_slow.log 0 fall} -26.490 0.001
expect_near "slow corner, bit 7, d falling" {difference sta_arrivals_slow.log 7 fall} 49.015 0.001
expect_near "fast corner, bit 7, d rising" {difference sta_arrivals_fast.log 7 rise} 13.276 0.001
expect_near "sixteen differences a session" {llength [flow eval [list d_dn_differences [case_text sta_arrivals_fast.log]]]} 16 0
refuse "arrival line cut short" flow [list d_dn_differences [case_text sta_arrivals_garbled.log]]
refuse "arrival line missing" flow [list d_dn_differences [case_text sta_arrivals_missing.log]]
refuse "arrival without a path" flow [list d_dn_differences [case_text sta_arrivals_none.log]]
refuse "arrival line twice" flow [list d_dn_differences [case_text sta_arrivals_twice.log]]
refuse "report without arrivals" flow [list d_dn_differences [case_text sta_setup.log]]
refuse "no sessions" flow [list largest_skew]

# Take the largest difference, either sign, in either order
expect_near "largest of slow and fast" {skew sta_arrivals_slow.log sta_arrivals_fast.log} 49.015 0.001
expect_near "largest of fast and slow" {skew sta_arrivals_fast.log sta_arrivals_slow.log} 49.015 0.001
expect_near "negative largest first" {skew sta_arrivals_negative.log sta_arrivals_slow.log} 60.0 0.001
expect_near "negative largest last" {skew sta_arrivals_slow.log sta_arrivals_negative.log} 60.0 0.001

# Read the DN shift of the glitch bench
expect "shift in ps" flow [list deck_skew [file join $cases dn_skew_ps.inc]] 49
expect_near "shift in seconds" {flow eval [list deck_skew [file join $cases dn_skew_seconds.inc]]} 35.0 1e-9
expect_near "shift in ns" {flow eval [list deck_skew [file join $cases dn_skew_ns.inc]]} 35.0 1e-9
refuse "include missing" flow [list deck_skew [file join $cases absent.inc]]
refuse "include without the shift" flow [list deck_skew [file join $cases dn_skew_none.inc]]
refuse "shift set twice" flow [list deck_skew [file join $cases dn_skew_twice.inc]]
refuse "shift garbled" flow [list deck_skew [file join $cases dn_skew_garbled.inc]]

# Accept only unconnected outputs without parasitics
expect "every driver annotated" flow [list unannotated_drivers [case_text sta_annotated.log]] 0
expect "dummy load of the clock tree" flow [list unannotated_drivers [case_text sta_dummy_load.log]] 1
refuse "routed net without parasitics" flow [list unannotated_drivers [case_text sta_unrouted.log]]
refuse "no annotation report" flow [list unannotated_drivers [case_text sta_setup_no_count.log]]

# Count the router's violations
expect "three violations" flow [list route_violations [file join $cases drc_three.rpt] [file join $cases route_three.log]] 3
expect "none left after an iteration" flow [list route_violations [file join $cases drc_empty.rpt] [file join $cases route_clean.log]] 0
refuse "report and log disagree" flow [list route_violations [file join $cases drc_empty.rpt] [file join $cases route_three.log]]
refuse "listed against a clean log" flow [list route_violations [file join $cases drc_three.rpt] [file join $cases route_clean.log]]
refuse "garbled report" flow [list route_violations [file join $cases drc_garbled.rpt] [file join $cases route_three.log]]
refuse "router log cut short" flow [list route_violations [file join $cases drc_empty.rpt] [file join $cases route_cut.log]]
refuse "missing report" flow [list route_violations [file join $cases absent.rpt] [file join $cases route_clean.log]]

# Run the bench on the design as it stands
set result [run_script [file join $root benches seq] seq_sim.tcl [list SIGNOFF_DIR [file join $work clean]]]
set problems {}
if {[dict get $result status]} {
    lappend problems "exit non-zero"
}
foreach name {failures unknown_outputs} {
    if {![dict exists $result figures $name] || [dict get $result figures $name] != 0} {
        lappend problems "$name [expr {[dict exists $result figures $name] ? [dict get $result figures $name] : {missing}}]"
    }
}
report "clean design gives no failures" $problems

# Run it on each planted fault
foreach {name patch} {fault seq_single_sync.patch mantissa seq_mantissa_entry.patch} {
    set copy [scratch $name]
    set problems {}
    if {[catch {exec patch -d $copy -p1 -s < [file join $root tests faults $patch]} message]} {
        lappend problems "patch: $message"
    } else {
        set result [run_script [file join $copy benches seq] seq_sim.tcl [list SIGNOFF_DIR [file join $copy out]]]
        if {[dict get $result status]} {
            lappend problems "exit non-zero"
        }
        if {![dict exists $result figures failures] || [dict get $result figures failures] <= 0} {
            lappend problems "failures [dict get $result figures]"
        }
    }
    report "planted fault [file rootname $patch] gives failures" $problems
}

# Run the reset test on a synchroniser with no reset
set copy [scratch noreset]
set problems {}
if {[catch {exec patch -d $copy -p1 -s < [file join $cases sync_no_reset.patch]} message]} {
    lappend problems "patch: $message"
} else {
    set result [run_script [file join $copy benches seq] seq_sim.tcl [list SIGNOFF_DIR [file join $copy out]]]
    if {![dict exists $result figures unknown_outputs] || [dict get $result figures unknown_outputs] <= 0} {
        lappend problems "figures [dict get $result figures]"
    }
}
report "synchroniser with no reset gives unknown outputs" $problems

# Break the design so that it cannot compile
set copy [scratch broken]
set channel [open [file join $copy rtl fl_seq.sv] a]
puts $channel "module broken ("
close $channel
set result [run_script [file join $copy benches seq] seq_sim.tcl [list SIGNOFF_DIR [file join $copy out]]]
set problems {}
if {![dict get $result status]} {
    lappend problems "exit status 0"
}
if {[dict get $result figures] ne {failures 999 unknown_outputs 999}} {
    lappend problems "figures [dict get $result figures]"
}
report "design that does not compile fails" $problems

# Point the flow at a folder without the flow
file mkdir [file join $work noflow]
set result [run_script [file join $root flow] run.tcl \
    [list FLOW_HOME [file join $work noflow] SIGNOFF_DIR [file join $work flow]]]
set problems {}
if {![dict get $result status]} {
    lappend problems "exit status 0"
}
if {[dict get $result figures] ne {setup_slack_ns -999 hold_slack_ns -999 drc_violations 999 d_dn_skew_ps 999 dn_skew_cover_ps -999}} {
    lappend problems "figures [dict get $result figures]"
}
report "flow that cannot run fails" $problems

cd $base
file delete -force $work
finish
