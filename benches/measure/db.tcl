# Gain steps of the dB-linear mode

source [file join [file dirname [info script]] columns.tcl]

# Decoded code of attenuation step k
proc decoded_code {k} {
    return [expr {min(255, int(floor(256 * pow(2.0, -$k / 12.0) + 0.5)))}]
}

# Read the 64 steps into a dict of k and its output swing
proc read_steps {file} {
    set swings [dict create]
    dict for {k levels} [read_level_pairs $file step 63] {
        lassign $levels hi lo
        dict set swings $k [expr {abs($hi - $lo)}]
    }
    if {[dict size $swings] != 64} {
        fail "[dict size $swings] steps in the record, 64 are needed"
    }
    return $swings
}

set options [parse_args $argv [dict create \
    prefix "" gain [expr {255.0 / 256 * 20 / 20.2}] last 35 resolution 0.01]]
set ideal [number "--gain" [dict get $options gain]]
set last [number "--last" [dict get $options last]]
set resolution [number "--resolution" [dict get $options resolution]]
if {$ideal <= 0 || $last < 0 || $last > 63 || $resolution < 0} {
    fail "--gain must be positive, --last from 0 to 63 and --resolution not negative"
}
set swings [read_steps [dict get $options file]]
set lsb [expr {0.4 / 256}]

# Gain of each step against the decoded code, relative to k = 0
set reference [dict get $swings 0]
set errors {}
set worst 0.0
for {set k 0} {$k < 64} {incr k} {
    set swing [dict get $swings $k]
    if {$swing <= 0 || $reference <= 0} {
        set error 99.0
    } else {
        set error [expr {20 * log10($swing / $reference)
            - 20 * log10(double([decoded_code $k]) / [decoded_code 0])}]
    }
    lappend errors [format err_k%02d_db $k] $error
    if {$k <= $last} {
        set worst [expr {max($worst, abs($error))}]
    }
}

# Steps that raise the gain by more than the resolution
set rising 0
set largest_rise -1e9
for {set k 1} {$k < 64} {incr k} {
    set rise [expr {([dict get $swings $k] - [dict get $swings [expr {$k - 1}]]) / $lsb}]
    set largest_rise [expr {max($largest_rise, $rise)}]
    if {$rise > $resolution} {
        incr rising
    }
}

# Print failing figures for a macro that is not alive
set gain_db [expr {20 * log10(max($reference, 1e-12) / 0.4)}]
if {abs($gain_db - 20 * log10($ideal)) > 0.1} {
    note [format "gain at k = 0 is %.3f dB against %.3f dB, out of window" $gain_db [expr {20 * log10($ideal)}]]
    set worst 99
    set rising 64
    set largest_rise 99
}

print_figures [dict get $options prefix] [list \
    db_gain_err_db $worst db_rising_steps $rising db_largest_rise_lsb $largest_rise gain_k0_db $gain_db]
print_figures [dict get $options prefix] $errors
