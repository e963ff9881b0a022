# Endpoint linearity of the code sweep

source [file join [file dirname [info script]] columns.tcl]

set options [parse_args $argv [dict create prefix "" gain [expr {255.0 / 256 * 20 / 20.2}]]]
set ideal [number "--gain" [dict get $options gain]]
if {$ideal <= 0} {
    fail "--gain must be positive"
}
set sweep [read_sweep [dict get $options file]]

# Split the swing, mid level and both levels
set swing [dict create]
set middle [dict create]
set high [dict create]
set low [dict create]
dict for {k levels} $sweep {
    lassign $levels hi lo
    dict set swing $k [expr {$hi - $lo}]
    dict set middle $k [expr {($hi + $lo) / 2}]
    dict set high $k $hi
    dict set low $k $lo
}
set codes [lsort -integer [dict keys $swing]]

# Largest endpoint INL of one curve, in units of its own step
proc endpoint_inl {curve codes} {
    set first [dict get $curve 0]
    set step [expr {([dict get $curve 255] - $first) / 255.0}]
    if {$step == 0} {
        return 99
    }
    set worst 0.0
    foreach k $codes {
        set worst [expr {max($worst, abs(([dict get $curve $k] - $first) / $step - $k))}]
    }
    return $worst
}

# INL and DNL of the swing
set step [expr {([dict get $swing 255] - [dict get $swing 0]) / 255.0}]
set inl [endpoint_inl $swing $codes]
set dnl 0.0
set pairs 0
foreach k $codes {
    if {$step != 0 && [dict exists $swing [expr {$k - 1}]]} {
        set difference [expr {[dict get $swing $k] - [dict get $swing [expr {$k - 1}]]}]
        set dnl [expr {max($dnl, abs($difference / $step - 1))}]
        incr pairs
    }
}
if {$pairs == 0 && $step != 0} {
    note "no two adjacent codes in the sweep, dnl_lsb is not measured"
}

# Single-ended INL and offset
set inl_se [expr {max([endpoint_inl $high $codes], [endpoint_inl $low $codes])}]
set middles [dict values $middle]
set offset_span [expr {1000 * ([tcl::mathfunc::max {*}$middles] - [tcl::mathfunc::min {*}$middles])}]

# Full-scale gain
set full_scale [expr {max(abs([dict get $swing 255]), 1e-12)}]
set gain_db [expr {20 * log10($full_scale / 0.4)}]
set ideal_db [expr {20 * log10($ideal)}]

set pass [expr {$inl <= 0.75 && $dnl <= 0.5}]
set rel_bits [expr {8 - log(max($inl, 1e-3)) / log(2)}]

# Print failing figures for a macro that is not alive
if {abs($gain_db - $ideal_db) > 0.1 || $step == 0} {
    note [format "full-scale gain %.3f dB against %.3f dB, out of window" $gain_db $ideal_db]
    set inl 99
    set dnl 99
    set inl_se 99
    set offset_span 999
    set pass 0
    set rel_bits 0
}

print_figures [dict get $options prefix] [list \
    inl_lsb $inl dnl_lsb $dnl rel_bits $rel_bits max_err_lsb $inl pass $pass \
    inl_se_lsb $inl_se offset_span_mv $offset_span gain_fs_db $gain_db]
