# Glitch impulse of the two code steps

# The impulse of a step is the integral of |VOUT - Vsettled| from the code edge over a fixed window
# (1 us by default), where Vsettled is the mean of VOUT over the last 100 ns of that window. The peak
# is the largest |VOUT - Vsettled| in the same window. Edge times come from the command line, and the
# code's MSB column must fall at --down and rise at --up.

source [file join [file dirname [info script]] columns.tcl]

set failing {glitch_down_nvs 999 glitch_up_nvs 999 peak_down_mv 999 peak_up_mv 999}

# Print failing figures before stopping, so that a dead or missing record never reads as a glitch-free one
rename fail stop
proc fail {message} {
    print_figures "" $::failing
    stop $message
}

set options [parse_args $argv [dict create window 1e-6 tail 1e-7 column vout code d7] {down up}]
set down [number "--down" [dict get $options down]]
set up [number "--up" [dict get $options up]]
set window [number "--window" [dict get $options window]]
set tail [number "--tail" [dict get $options tail]]
if {$window <= 0 || $tail <= 0 || $tail >= $window} {
    fail "--window and --tail must be positive, with --tail shorter"
}
set table [read_columns [dict get $options file]]
set times [column $table time]
set signal [column $table [dict get $options column]]
set code [column $table [dict get $options code]]

# Check the sampling
set count [llength $times]
if {$count < 3} {
    fail "$count samples are too few"
}
set start [lindex $times 0]
set end [lindex $times end]
set dt [expr {($end - $start) / ($count - 1)}]
if {$dt <= 0} {
    fail "time does not increase"
}
for {set i 1} {$i < $count} {incr i} {
    set interval [expr {[lindex $times $i] - [lindex $times $i-1]}]
    if {abs($interval - $dt) > 0.01 * $dt} {
        fail [format "sampling is not uniform at %.6g s" [lindex $times $i]]
    }
}

# Sample index of a time
proc index {time} {
    global start dt
    return [expr {int(round(($time - $start) / $dt))}]
}

proc mean {values} {
    return [expr {[tcl::mathop::+ 0.0 {*}$values] / [llength $values]}]
}

# Measure one step
proc step {name edge rising} {
    global signal code window tail start end dt
    if {$edge - $tail < $start || $edge + $window > $end} {
        fail [format "the %s step at %.6g s and its window lie outside the record (%.6g to %.6g s)" $name $edge $start $end]
    }

    # check the MSB edge within 20 ns
    set middle [expr {([tcl::mathfunc::max {*}$code] + [tcl::mathfunc::min {*}$code]) / 2}]
    set before [lindex $code [index [expr {$edge - 1e-8}]]]
    set after [lindex $code [index [expr {$edge + 2e-8}]]]
    if {$rising && !($before < $middle && $after > $middle)
            || !$rising && !($before > $middle && $after < $middle)} {
        fail [format "the code's MSB does not %s within 20 ns of %.6g s" [expr {$rising ? "rise" : "fall"}] $edge]
    }

    # take the settled levels before and after
    set first [index $edge]
    set last [index [expr {$edge + $window}]]
    set settled [mean [lrange $signal [index [expr {$edge + $window - $tail}]] $last]]
    set previous [mean [lrange $signal [index [expr {$edge - $tail}]] [expr {$first - 1}]]]

    # integrate the excursion, trapezoidal
    set sum 0.0
    set peak 0.0
    for {set i $first} {$i <= $last} {incr i} {
        set excursion [expr {abs([lindex $signal $i] - $settled)}]
        set weight [expr {($i == $first || $i == $last) ? 0.5 : 1.0}]
        set sum [expr {$sum + $weight * $excursion}]
        set peak [expr {max($peak, $excursion)}]
    }
    return [list [expr {$sum * $dt * 1e9}] [expr {$peak * 1e3}] [expr {($settled - $previous) * 1e3}]]
}

lassign [step down $down 0] down_nvs down_peak down_step
lassign [step up $up 1] up_nvs up_peak up_step

print_figures "" [list \
    glitch_down_nvs $down_nvs glitch_up_nvs $up_nvs \
    peak_down_mv $down_peak peak_up_mv $up_peak \
    step_down_mv $down_step step_up_mv $up_step]
