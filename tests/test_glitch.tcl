#!/usr/bin/env tclsh
# Glitch measure tests

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches measure glitch.tcl]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] test_glitch.[pid]]
source [file join [file dirname [info script]] check.tcl]
file delete -force $work
file mkdir $work
unset -nocomplain env(SIGNOFF_DIR)

# Write a record of two decaying glitches after the code edges
# Each glitch is a * exp(-(t - edge)/tau) on top of the new level, so its impulse is a * tau.
proc record {name args} {
    global work
    set options [dict merge {down 0.5e-6 up 2e-6 a_down 0.2 tau_down 25e-9 a_up -0.045 tau_up 18e-9
        msb_down 0.5e-6 msb_up 2e-6 dt 1e-10 stop 3.5e-6 level 0.449 lsb 7.8e-4} $args]
    dict with options {}
    set path [file join $work $name]
    set channel [open $path w]
    puts $channel " time vout d7"
    set count [expr {round(($stop - 0.4e-6) / $dt)}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {0.4e-6 + $i * $dt}]
        set v $level
        if {$t >= $down} {
            set v [expr {$level - $lsb + $a_down * exp(-($t - $down) / $tau_down)}]
        }
        if {$t >= $up} {
            set v [expr {$level + $a_up * exp(-($t - $up) / $tau_up)}]
        }
        set msb [expr {($t >= $msb_down + 2e-10 && $t < $msb_up + 2e-10) ? 0.0 : 1.2}]
        puts $channel [format " %.10e %.10e %.10e" $t $v $msb]
    }
    close $channel
    return $path
}

# Run the script and read its figures
proc measure {path args} {
    global script
    set status [catch {exec tclsh $script $path {*}$args 2>@1} output]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [list $status $figures $output]
}

proc near {figures name expected tolerance} {
    return [expr {[dict exists $figures $name] && abs([dict get $figures $name] - $expected) <= $tolerance}]
}

set edges {--down 0.5e-6 --up 2e-6}

# known glitches, the larger one on the way down
puts "measuring two known glitches"
lassign [measure [record known.dat] {*}$edges] status figures output
check "a clean record exits zero" [expr {$status == 0}]
check "down impulse is a * tau, 5 nV s" [near $figures glitch_down_nvs 5.0 0.05]
check "up impulse is |a| * tau, 0.81 nV s" [near $figures glitch_up_nvs 0.81 0.01]
check "down peak 200 mV" [near $figures peak_down_mv 200 1]
check "up peak 45 mV" [near $figures peak_up_mv 45 0.5]
check "down step is one LSB down" [near $figures step_down_mv -0.78 0.01]
check "up step is one LSB up" [near $figures step_up_mv 0.78 0.01]

# the larger glitch on the way up, so a swapped pair shows
lassign [measure [record reversed.dat a_down 0.045 tau_down 18e-9 a_up -0.2 tau_up 25e-9] {*}$edges] status figures output
check "larger glitch on the way up is read as up" [expr {[near $figures glitch_up_nvs 5.0 0.05] && [near $figures glitch_down_nvs 0.81 0.01]}]

# a shorter window still holds a fast glitch
lassign [measure [record known.dat] {*}$edges --window 0.5e-6] status figures output
check "a 0.5 us window gives the same impulse" [near $figures glitch_down_nvs 5.0 0.05]

# faults
puts "feeding faulty records"
lassign [measure [record known.dat] --down 2e-6 --up 0.5e-6] status figures output
check "swapped edge times fail" [expr {$status != 0 && [near $figures glitch_down_nvs 999 0]}]
lassign [measure [record late.dat msb_down 0.6e-6] {*}$edges] status figures output
check "an MSB edge 100 ns late fails" [expr {$status != 0 && [string match "*does not fall*" $output]}]
lassign [measure [record short.dat stop 2.5e-6] {*}$edges] status figures output
check "a window past the record's end fails" [expr {$status != 0 && [near $figures peak_up_mv 999 0]}]
lassign [measure [file join $work missing.dat] {*}$edges] status figures output
check "a missing record fails with failing figures" [expr {$status != 0 && [near $figures glitch_up_nvs 999 0]}]
set path [record garbled.dat]
set channel [open $path a]
puts $channel " 3.6e-6 nan 0.0"
close $channel
lassign [measure $path {*}$edges] status figures output
check "a garbled row fails" [expr {$status != 0 && [near $figures glitch_down_nvs 999 0]}]
lassign [measure [record known.dat]] status figures output
check "missing edge times fail" [expr {$status != 0}]

file delete -force $work
finish
