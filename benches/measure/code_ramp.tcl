# Code ramp against the static sweep

# The error of a code is VOUT at the end of its ramp step less the static VOUT at the same code and
# input level, in LSB of the swing: |swing(255) - swing(0)| / 255, where the swing is VOUT at
# VIN = VCM + 0.2 V less VOUT at VCM - 0.2 V, as the linearity measure takes it. The signed error is
# positive where VOUT ends above its static value. The droop of a code is the settled VDRV at that
# code less the lowest VDRV within its ramp step.

source [file join [file dirname [info script]] columns.tcl]

set failing {error_lsb 99 error_code -1 vdrv_droop_mv 999 droop_code -1}

# Print failing figures before stopping, so that a dead or missing record never reads as a clean ramp
rename fail stop
proc fail {message} {
    print_figures "" $::failing
    stop $message
}

set options [parse_args $argv [dict create gain [expr {255.0 / 256 * 20 / 20.2}]] {static}]
set ideal [number "--gain" [dict get $options gain]]
if {$ideal <= 0} {
    fail "--gain must be positive"
}

# Read columns keyed by code, each code from 0 to 255 given exactly once
proc read_codes {file names} {
    set table [read_columns $file]
    set path [dict get $table {}]
    set columns [list [column $table code]]
    foreach name $names {
        lappend columns [column $table $name]
    }
    set rows [dict create]
    foreach value [lindex $columns 0] {
        set k [expr {round($value)}]
        if {abs($value - $k) > 1e-6 || $k < 0 || $k > 255} {
            fail "$path: code $value is not a whole number from 0 to 255"
        }
        if {[dict exists $rows $k]} {
            fail "$path: code $k appears twice"
        }
        dict set rows $k {}
    }
    for {set i 1} {$i <= [llength $names]} {incr i} {
        foreach value [lindex $columns 0] entry [lindex $columns $i] {
            dict lappend rows [expr {round($value)}] $entry
        }
    }
    if {[dict size $rows] != 256} {
        fail "$path holds [dict size $rows] codes, not 256"
    }
    return $rows
}

set static [read_codes [dict get $options static] {vout_hi vout_lo vdrv}]
set ramp [read_codes [dict get $options file] {vout vdrv_min}]

# Take the LSB and check the full-scale gain
proc swing {code} {
    lassign [dict get $::static $code] high low
    return [expr {$high - $low}]
}
set lsb [expr {abs([swing 255] - [swing 0]) / 255.0}]
set gain_db [expr {20 * log10(max(abs([swing 255]), 1e-12) / 0.4)}]
if {$lsb <= 0 || abs($gain_db - 20 * log10($ideal)) > 0.1} {
    fail [format "full-scale gain %.3f dB against %.3f dB, out of window" $gain_db [expr {20 * log10($ideal)}]]
}

# Find the worst step end and the deepest droop
set error 0.0
set error_code 0
set droop -1e9
set droop_code 0
for {set code 0} {$code <= 255} {incr code} {
    lassign [dict get $static $code] high low settled
    lassign [dict get $ramp $code] output lowest
    set value [expr {($output - $low) / $lsb}]
    if {abs($value) > abs($error)} {
        set error $value
        set error_code $code
    }
    set sag [expr {1000 * ($settled - $lowest)}]
    if {$sag > $droop} {
        set droop $sag
        set droop_code $code
    }
}

print_figures "" [list error_lsb [expr {abs($error)}] error_signed_lsb $error error_code $error_code \
    vdrv_droop_mv $droop droop_code $droop_code lsb_mv [expr {1000 * $lsb}] gain_fs_db $gain_db]
