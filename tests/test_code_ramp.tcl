#!/usr/bin/env tclsh
# Code ramp measure tests

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches measure code_ramp.tcl]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] test_code_ramp.[pid]]
source [file join [file dirname [info script]] check.tcl]
file delete -force $work
file mkdir $work
unset -nocomplain env(SIGNOFF_DIR)

# the ideal full-scale gain, and a swing step that meets it
set ideal [expr {255.0 / 256 * 20 / 20.2}]
set step [expr {0.2 * $ideal / 255}]
set lsb [expr {2 * $step}]

# Write a static sweep in the order of the mc bench's Gray code
# The macro inverts: VOUT falls by step a code at VIN = VCM + 0.2 V and rises by step at VCM - 0.2 V,
# so the swing's LSB is twice the step. VDRV settles
# 2 mV below 1.08 V and falls 1 uV a code with leakage. Options scale the swing or drop a code.
proc static_sweep {name args} {
    global work step
    set options [dict merge {scale 1.0 drop -1 twice -1} $args]
    set path [file join $work $name]
    set channel [open $path w]
    puts $channel " code vout_hi vout_lo vdrv"
    for {set index 0} {$index < 256} {incr index} {
        set code [expr {$index ^ ($index >> 1)}]
        if {$code == [dict get $options drop]} {
            continue
        }
        set high [expr {0.35 - [dict get $options scale] * $step * $code}]
        set low [expr {0.35 + [dict get $options scale] * $step * $code}]
        set vdrv [expr {1.078 - 1e-6 * $code}]
        puts $channel [format " %d %.10e %.10e %.10e" $code $high $low $vdrv]
        if {$code == [dict get $options twice]} {
            puts $channel [format " %d %.10e %.10e %.10e" $code $high $low $vdrv]
        }
    }
    close $channel
    return $path
}

# Write a ramp record with errors in LSB and droops in V at chosen codes
# Every other code ends 0.05 LSB above its static level and sags 10 mV below its settled VDRV.
proc ramp {name errors droops args} {
    global work step lsb
    set options [dict merge {drop -1 extra {}} $args]
    set path [file join $work $name]
    set channel [open $path w]
    puts $channel " code vout vdrv_min"
    for {set code 0} {$code < 256} {incr code} {
        if {$code == [dict get $options drop]} {
            continue
        }
        set error [expr {[dict exists $errors $code] ? [dict get $errors $code] : 0.05}]
        set droop [expr {[dict exists $droops $code] ? [dict get $droops $code] : 0.010}]
        set vout [expr {0.35 + $step * $code + $error * $lsb}]
        set lowest [expr {1.078 - 1e-6 * $code - $droop}]
        puts $channel [format " %d %.10e %.10e" $code $vout $lowest]
    }
    puts -nonewline $channel [dict get $options extra]
    close $channel
    return $path
}

# Run the script and read its figures
proc measure {args} {
    global script
    return [figures_of $script {*}$args]
}

proc failed {status figures} {
    return [expr {$status != 0 && [near $figures error_lsb 99 0] && [near $figures vdrv_droop_mv 999 0]}]
}

# a known ramp
puts "measuring a ramp with known errors and droops"
set static [static_sweep static.dat]
set known [ramp known.dat {50 -0.45 200 0.3} {100 0.1 230 0.15}]
lassign [measure $known --static $static] status figures output
check "a clean record exits zero" [expr {$status == 0}]
check "the LSB is the swing's step, 1.547 mV" [near $figures lsb_mv [expr {1000 * $lsb}] 1e-6]
check "worst error is 0.45 LSB" [near $figures error_lsb 0.45 1e-4]
check "worst error lies below the static level" [near $figures error_signed_lsb -0.45 1e-4]
check "worst error is at code 50" [near $figures error_code 50 0]
check "droop is 150 mV" [near $figures vdrv_droop_mv 150 1e-3]
check "deepest droop is at code 230" [near $figures droop_code 230 0]
check "full-scale gain is the ideal" [near $figures gain_fs_db [expr {20 * log10($ideal)}] 1e-4]

# a known error in volts, against the swing's LSB and not the single-ended step
set volts [ramp volts.dat [list 128 [expr {1e-3 / $lsb}]] {}]
lassign [measure $volts --static $static] status figures output
check "1 mV above the static level is 0.646 LSB" [near $figures error_lsb [expr {1e-3 / $lsb}] 1e-4]

# unequal values in both orders
puts "picking the worst of unequal values"
foreach {label errors droops code droop_code} {
    "larger error last" {40 0.3 200 -0.4} {60 0.12 210 0.2} 200 210
    "larger error first" {40 -0.4 200 0.3} {60 0.2 210 0.12} 40 60
} {
    lassign [measure [ramp order.dat $errors $droops] --static $static] status figures output
    check "$label: worst error 0.4 LSB" [near $figures error_lsb 0.4 1e-4]
    check "$label: at code $code" [near $figures error_code $code 0]
    check "$label: droop 200 mV at code $droop_code" [expr {[near $figures vdrv_droop_mv 200 1e-3]
        && [near $figures droop_code $droop_code 0]}]
}

# faulty records
puts "feeding faulty records"
lassign [measure [file join $work missing.dat] --static $static] status figures output
check "a missing ramp record fails with failing figures" [failed $status $figures]
lassign [measure $known --static [file join $work missing.dat]] status figures output
check "a missing static sweep fails" [failed $status $figures]
lassign [measure $known] status figures output
check "no static sweep given fails" [expr {$status != 0}]
lassign [measure [ramp short.dat {} {} drop 255] --static $static] status figures output
check "a ramp without code 255 fails" [failed $status $figures]
lassign [measure $known --static [static_sweep gap.dat drop 17]] status figures output
check "a static sweep without code 17 fails" [failed $status $figures]
lassign [measure $known --static [static_sweep twice.dat twice 90]] status figures output
check "a static code given twice fails" [failed $status $figures]
lassign [measure [ramp garbled.dat {} {} drop 3 extra " 3 nan 1.0\n"] --static $static] status figures output
check "a garbled row fails" [failed $status $figures]
lassign [measure [ramp fraction.dat {} {} drop 3 extra " 3.5 0.35 1.0\n"] --static $static] status figures output
check "a code that is no whole number fails" [failed $status $figures]
set path [file join $work columns.dat]
write $path " code vout\n 0 0.35\n"
lassign [measure $path --static $static] status figures output
check "a ramp without vdrv_min fails" [expr {[failed $status $figures] && [string match "*vdrv_min*" $output]}]
lassign [measure $known --static [static_sweep half.dat scale 0.5]] status figures output
check "a full-scale gain 6 dB low fails as dead" [failed $status $figures]

file delete -force $work
finish
