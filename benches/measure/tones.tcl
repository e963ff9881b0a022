# Single-bin amplitudes and two-tone intermodulation

# Amplitude of one frequency in a uniform record, by a single-bin DFT
proc tone_amplitude {times values frequency} {
    set count [llength $values]
    if {$count < 2 || $count != [llength $times]} {
        fail "tone_amplitude needs a record of equal time and value columns"
    }
    set real 0.0
    set imaginary 0.0
    set omega [expr {2 * acos(-1) * $frequency}]
    foreach time $times value $values {
        set real [expr {$real + $value * cos($omega * $time)}]
        set imaginary [expr {$imaginary - $value * sin($omega * $time)}]
    }
    return [expr {2.0 * hypot($real, $imaginary) / $count}]
}

# Third-order intermodulation of two tones, the larger product against the larger tone, in dBc
proc intermodulation {times values low high} {
    set record [expr {[lindex $times end] - [lindex $times 0]}]
    set step [expr {$record / ([llength $times] - 1)}]
    set span [expr {$record + $step}]
    foreach frequency [list $low $high [expr {2 * $low - $high}] [expr {2 * $high - $low}]] {
        set periods [expr {$frequency * $span}]
        if {abs($periods - round($periods)) > 1e-6} {
            fail "the record of [format %.4g $span] s is not coherent with [format %.4g $frequency] Hz"
        }
    }
    set tone [expr {max([tone_amplitude $times $values $low], [tone_amplitude $times $values $high])}]
    set product [expr {max([tone_amplitude $times $values [expr {2 * $low - $high}]],
        [tone_amplitude $times $values [expr {2 * $high - $low}]])}]
    if {$tone <= 0} {
        fail "the record holds neither tone"
    }
    if {$product <= 0} {
        return -400.0
    }
    return [expr {20 * log10($product / $tone)}]
}
