# Glitch impulse of code steps

# The impulse of a step is the integral of |VOUT - Vsettled| from the code edge over a fixed window
# (1 us by default), where Vsettled is the mean of VOUT over the last 100 ns of that window. The peak
# is the largest |VOUT - Vsettled| in the same window. Each step is given as NAME:TIME:FROM:TO, and the
# recorded D7 and D0 must show the change from code FROM to code TO at that time. The records are one
# file, or RUN:FILE pairs separated by commas, where every run holds every step and each step's
# figures carry the run's name.

source [file join [file dirname [info script]] columns.tcl]

set failing {glitch_nvs 999 glitch_peak_mv 999}

# Print failing figures before stopping, so that a dead or missing record never reads as a glitch-free one
rename fail stop
proc fail {message} {
    print_figures "" $::failing
    stop $message
}

set options [parse_args $argv [dict create window 1e-6 tail 1e-7 column vout msb d7 lsb d0] {steps}]
set window [number "--window" [dict get $options window]]
set tail [number "--tail" [dict get $options tail]]
if {$window <= 0 || $tail <= 0 || $tail >= $window} {
    fail "--window and --tail must be positive, with --tail shorter"
}

# Read the records
set records {}
foreach item [split [dict get $options file] ,] {
    if {[string first : $item] < 0 && [llength [split [dict get $options file] ,]] == 1} {
        dict set records "" $item
        continue
    }
    set fields [split $item :]
    if {[llength $fields] != 2} {
        fail "record '$item' is not RUN:FILE"
    }
    lassign $fields run path
    if {![regexp {^[a-z][a-z0-9_]*$} $run] || $path eq ""} {
        fail "record '$item' needs a lower-case run name and a file"
    }
    if {[dict exists $records $run]} {
        fail "run $run is given twice"
    }
    dict set records $run $path
}

# Read the steps
set steps {}
foreach item [split [dict get $options steps] ,] {
    set fields [split $item :]
    if {[llength $fields] != 4} {
        fail "step '$item' is not NAME:TIME:FROM:TO"
    }
    lassign $fields name time from to
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
        fail "step name '$name' is not a lower-case word"
    }
    if {[dict exists $steps $name]} {
        fail "step $name is given twice"
    }
    foreach code [list $from $to] {
        if {![regexp {^[0-9]+$} $code] || $code > 255} {
            fail "step $name: code '$code' is not a whole number from 0 to 255"
        }
    }
    set from [scan $from %d]
    set to [scan $to %d]
    if {($from >> 7) == ($to >> 7) && ($from & 1) == ($to & 1)} {
        fail "step $name: D7 or D0 must change, so that its edge can be checked"
    }
    dict set steps $name [list [number "step $name: time" $time] $from $to]
    foreach run [dict keys $records] {
        set label [expr {$run eq "" ? $name : "${name}_$run"}]
        lappend ::failing glitch_${label}_nvs 999 peak_${label}_mv 999
    }
}
if {[dict size $steps] == 0} {
    fail "--steps names no step"
}

# Read one record and check its sampling
proc load {path} {
    global options signal msb lsb start end dt
    set table [read_columns $path]
    set times [column $table time]
    set signal [column $table [dict get $options column]]
    set msb [column $table [dict get $options msb]]
    set lsb [column $table [dict get $options lsb]]
    set count [llength $times]
    if {$count < 3} {
        fail "$path: $count samples are too few"
    }
    set start [lindex $times 0]
    set end [lindex $times end]
    set dt [expr {($end - $start) / ($count - 1)}]
    if {$dt <= 0} {
        fail "$path: time does not increase"
    }
    for {set i 1} {$i < $count} {incr i} {
        set interval [expr {[lindex $times $i] - [lindex $times $i-1]}]
        if {abs($interval - $dt) > 0.01 * $dt} {
            fail [format "%s: sampling is not uniform at %.6g s" $path [lindex $times $i]]
        }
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

# Check one code bit before and after an edge
proc check_bit {name label values edge from to bit} {
    set middle [expr {([tcl::mathfunc::max {*}$values] + [tcl::mathfunc::min {*}$values]) / 2}]
    set before [expr {[lindex $values [index [expr {$edge - 1e-8}]]] > $middle}]
    set after [expr {[lindex $values [index [expr {$edge + 2e-8}]]] > $middle}]
    set want_before [expr {($from >> $bit) & 1}]
    set want_after [expr {($to >> $bit) & 1}]
    if {$before != $want_before || $after != $want_after} {
        fail [format "step %s: %s is not %d before and %d within 20 ns after %.6g s" \
            $name $label $want_before $want_after $edge]
    }
}

# Measure one step
proc step {name edge from to} {
    global signal msb lsb window tail start end dt
    if {$edge - $tail < $start || $edge + $window > $end} {
        fail [format "step %s at %.6g s and its window lie outside the record (%.6g to %.6g s)" \
            $name $edge $start $end]
    }
    check_bit $name D7 $msb $edge $from $to 7
    check_bit $name D0 $lsb $edge $from $to 0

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

# Measure every step of every record and keep the worst
set figures {}
set worst_nvs 0.0
set worst_peak 0.0
dict for {run path} $records {
    load $path
    dict for {name values} $steps {
        set label [expr {$run eq "" ? $name : "${name}_$run"}]
        lassign [step $label {*}$values] impulse peak settled_step
        lappend figures glitch_${label}_nvs $impulse peak_${label}_mv $peak step_${label}_mv $settled_step
        set worst_nvs [expr {max($worst_nvs, $impulse)}]
        set worst_peak [expr {max($worst_peak, $peak)}]
    }
}
lappend figures glitch_nvs $worst_nvs glitch_peak_mv $worst_peak
print_figures "" $figures
