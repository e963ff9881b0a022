#!/usr/bin/env tclsh
# Glitch measure tests

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches measure glitch.tcl]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] test_glitch.[pid]]
source [file join [file dirname [info script]] check.tcl]
file delete -force $work
file mkdir $work
unset -nocomplain env(SIGNOFF_DIR)

# the bench's schedule: time, codes, then the glitch's amplitude (V) and time constant (s)
set schedule {
    {0.5e-6 127 128 0.04 25e-9}
    {1.5e-6 128 127 -0.2 25e-9}
    {3e-6 127 128 0.03 20e-9}
    {4e-6 128 127 -0.05 20e-9}
    {5.05e-6 127 0 0.1 20e-9}
    {5.5e-6 0 255 0.06 30e-9}
    {6.5e-6 255 0 -0.08 30e-9}
}
set bench_steps carry_low_rise:0.5e-6:127:128,carry_low_fall:1.5e-6:128:127,carry_rise:3e-6:127:128
append bench_steps ,carry_fall:4e-6:128:127,full_rise:5.5e-6:0:255,full_fall:6.5e-6:255:0

# Write a record of decaying glitches after the code edges
# VOUT settles at 0.35 V + 0.1 mV per code, and each glitch is a * exp(-(t - edge)/tau) on top of the
# new level, so its impulse is |a| * tau and its peak |a|. VOUT, D7 and D0 follow the codes 0.2 ns
# after each edge, and D7 later still by msb_delay.
proc record {name args} {
    global work
    set options [dict merge [list steps $::schedule start 0.4e-6 stop 7.6e-6 dt 1e-10 first 127 \
        msb_delay 0.0] $args]
    dict with options {}
    set path [file join $work $name]
    set channel [open $path w]
    puts $channel " time vout d7 d0"
    set count [expr {round(($stop - $start) / $dt)}]
    set code $first
    set msb_code $first
    set lsb_code $first
    set glitch 0.0
    set edge 0
    set tau 1.0
    set pending $steps
    set msb_pending $steps
    set lsb_pending $steps
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$start + $i * $dt}]
        while {[llength $pending] > 0 && $i >= round(([lindex $pending 0 0] + 2e-10 - $start) / $dt)} {
            lassign [lindex $pending 0] edge_time from code glitch tau
            set edge $i
            set pending [lrange $pending 1 end]
        }
        while {[llength $msb_pending] > 0 && $t >= [lindex $msb_pending 0 0] + 2e-10 + $msb_delay} {
            set msb_code [lindex $msb_pending 0 2]
            set msb_pending [lrange $msb_pending 1 end]
        }
        while {[llength $lsb_pending] > 0 && $t >= [lindex $lsb_pending 0 0] + 2e-10} {
            set lsb_code [lindex $lsb_pending 0 2]
            set lsb_pending [lrange $lsb_pending 1 end]
        }
        set v [expr {0.35 + 1e-4 * $code + $glitch * exp(-($i - $edge) * $dt / $tau)}]
        set d7 [expr {1.2 * (($msb_code >> 7) & 1)}]
        set d0 [expr {1.2 * ($lsb_code & 1)}]
        puts $channel [format " %.10e %.10e %.3f %.3f" $t $v $d7 $d0]
    }
    close $channel
    return $path
}

# Run the script and read its figures
proc measure {args} {
    global script
    return [figures_of $script {*}$args]
}

proc failed {status figures name} {
    return [expr {$status != 0 && [near $figures $name 999 0]}]
}

# known glitches on the bench's schedule
puts "measuring six known glitches"
set known [record known.dat]
lassign [measure $known --steps $bench_steps] status figures output
check "a clean record exits zero" [expr {$status == 0}]
check "impulse 127 to 128 at VCM - 0.2 V is a * tau, 1 nV s" [near $figures glitch_carry_low_rise_nvs 1.0 0.01]
check "impulse 128 to 127 at VCM - 0.2 V is |a| * tau, 5 nV s" [near $figures glitch_carry_low_fall_nvs 5.0 0.05]
check "impulse 0 to 255 is 1.8 nV s" [near $figures glitch_full_rise_nvs 1.8 0.018]
check "impulse 255 to 0 is 2.4 nV s" [near $figures glitch_full_fall_nvs 2.4 0.024]
check "peak 128 to 127 is 200 mV" [near $figures peak_carry_low_fall_mv 200 1]
check "peak 128 to 127 at VCM is 50 mV" [near $figures peak_carry_fall_mv 50 0.5]
check "peak 0 to 255 is 60 mV" [near $figures peak_full_rise_mv 60 0.5]
check "settled step 127 to 128 is +0.1 mV" [near $figures step_carry_rise_mv 0.1 0.005]
check "settled step 0 to 255 is +25.5 mV" [near $figures step_full_rise_mv 25.5 0.05]
check "settled step 255 to 0 is -25.5 mV" [near $figures step_full_fall_mv -25.5 0.05]
check "worst impulse is the 5 nV s step" [near $figures glitch_nvs 5.0 0.05]
check "worst peak is the 200 mV step" [near $figures glitch_peak_mv 200 1]

# the worst impulse and the worst peak on different steps, in both orders
puts "picking the worst of unequal steps"
set tall {0.3 2e-9}
set slow {0.05 80e-9}
set calm {0.01 10e-9}
set order [list [list 0.5e-6 127 128 {*}$tall] [list 1.5e-6 128 127 {*}$calm] [list 3e-6 127 128 {*}$slow]]
set reversed [list [list 0.5e-6 127 128 {*}$slow] [list 1.5e-6 128 127 {*}$calm] [list 3e-6 127 128 {*}$tall]]
set three first:0.5e-6:127:128,second:1.5e-6:128:127,third:3e-6:127:128
foreach {label steps} [list "tall first" $order "tall last" $reversed] {
    lassign [measure [record worst.dat steps $steps stop 4.2e-6] --steps $three] status figures output
    check "$label: worst impulse is the slow glitch, 4 nV s" [near $figures glitch_nvs 4.0 0.04]
    check "$label: worst peak is the tall glitch, 300 mV" [near $figures glitch_peak_mv 300 1.5]
}

# three passes of the bench's steps, named records, the worst in either order
puts "measuring three named passes"
proc scaled {factor} {
    return [lmap entry $::schedule {lset entry 3 [expr {[lindex $entry 3] * $factor}]}]
}
set aligned [record aligned.dat]
set late [record late.dat steps [scaled 1.5]]
set early [record early.dat steps [scaled 0.5]]
set passes aligned:$aligned,late:$late,early:$early
lassign [measure $passes --steps $bench_steps] status figures output
check "three records exit zero" [expr {$status == 0}]
check "aligned pass keeps its own impulse, 5 nV s" [near $figures glitch_carry_low_fall_aligned_nvs 5.0 0.05]
check "late pass has 1.5 times the peak, 300 mV" [near $figures peak_carry_low_fall_late_mv 300 1.5]
check "early pass has half the impulse, 0.9 nV s" [near $figures glitch_full_rise_early_nvs 0.9 0.009]
check "settled step keeps its sign in the early pass, -25.5 mV" [near $figures step_full_fall_early_mv -25.5 0.05]
check "no unnamed step figure with named records" [expr {![dict exists $figures glitch_carry_low_fall_nvs]}]
check "worst impulse over the passes is the late one, 7.5 nV s" [near $figures glitch_nvs 7.5 0.075]
check "worst peak over the passes is the late one, 300 mV" [near $figures glitch_peak_mv 300 1.5]
lassign [measure late:$late,aligned:$aligned,early:$early --steps $bench_steps] status figures output
check "late record first: worst impulse 7.5 nV s" [near $figures glitch_nvs 7.5 0.075]
lassign [measure aligned:$aligned,early:$early,late:$late --steps $bench_steps] status figures output
check "late record last: worst peak 300 mV" [near $figures glitch_peak_mv 300 1.5]
lassign [measure aligned:$aligned,early:$early --steps $bench_steps] status figures output
check "two passes without the late one: worst impulse 5 nV s" [near $figures glitch_nvs 5.0 0.05]

# faulty records among the passes
puts "feeding faulty passes"
lassign [measure aligned:$aligned,late:[file join $work missing.dat],early:$early --steps $bench_steps] status figures output
check "a missing pass fails with failing figures" [expr {[failed $status $figures glitch_nvs]
    && [near $figures peak_full_fall_late_mv 999 0] && [near $figures glitch_carry_rise_aligned_nvs 999 0]}]
foreach {label records} [list \
    "a record without its run name" aligned:$aligned,$late \
    "a run without its file" aligned:$aligned,late: \
    "a run given twice" aligned:$aligned,aligned:$late \
    "a run name in capitals" Late:$late] {
    lassign [measure $records --steps $bench_steps] status figures output
    check "$label fails" [expr {$status != 0 && [near $figures glitch_nvs 999 0]}]
}

# a shorter window still holds a fast glitch
lassign [measure $known --steps $bench_steps --window 0.5e-6] status figures output
check "a 0.5 us window gives the same impulse" [near $figures glitch_carry_low_fall_nvs 5.0 0.05]

# faulty steps and records
puts "feeding faulty records and steps"
set short_steps [list [list 0.5e-6 127 128 {*}$calm] [list 1.5e-6 128 127 {*}$calm] [list 3e-6 127 128 {*}$calm]]
set short [record short.dat steps $short_steps stop 4.2e-6]
set swapped carry_low_rise:1.5e-6:127:128,carry_low_fall:0.5e-6:128:127
lassign [measure $short --steps $swapped] status figures output
check "swapped edge times fail" [failed $status $figures glitch_carry_low_fall_nvs]
lassign [measure $short --steps full_rise:3e-6:0:255] status figures output
check "a carry step read as 0 to 255 fails on D0" [expr {[failed $status $figures glitch_nvs]
    && [string match "*D0*" $output]}]
lassign [measure [record late.dat steps $short_steps stop 4.2e-6 msb_delay 1e-7] --steps $three] status figures output
check "an MSB edge 100 ns late fails" [expr {$status != 0 && [string match "*D7*" $output]}]
lassign [measure [record cut.dat steps $short_steps stop 3.8e-6] --steps $three] status figures output
check "a window past the record's end fails" [failed $status $figures peak_third_mv]
lassign [measure [file join $work missing.dat] --steps $three] status figures output
check "a missing record fails with failing figures" [expr {[failed $status $figures glitch_peak_mv]
    && [near $figures glitch_second_nvs 999 0]}]
set path [file join $work empty.dat]
set channel [open $path w]
puts $channel " time vout d7 d0"
close $channel
lassign [measure $path --steps $three] status figures output
check "a record without rows fails" [failed $status $figures glitch_nvs]
set path [file join $work garbled.dat]
file copy -force $short $path
set channel [open $path a]
puts $channel " 4.3e-6 nan 0.0 0.0"
close $channel
lassign [measure $path --steps $three] status figures output
check "a garbled row fails" [failed $status $figures glitch_nvs]
lassign [measure $short] status figures output
check "missing steps fail" [expr {$status != 0}]
foreach {label steps} {
    "a step without its codes" carry_rise:3e-6:127
    "a code above 255" carry_rise:3e-6:127:300
    "a time that is no number" carry_rise:soon:127:128
    "a step given twice" carry_rise:3e-6:127:128,carry_rise:4e-6:128:127
    "a step that moves neither D7 nor D0" small:3e-6:2:4
} {
    lassign [measure $short --steps $steps] status figures output
    check "$label fails" [failed $status $figures glitch_nvs]
}

file delete -force $work
finish
