#!/usr/bin/env tclsh
# Ladder bench tests, on a binary-weighted stand-in with a known answer

set root [file dirname [file dirname [file normalize [info script]]]]
set deck [file join $root benches ladder.sp]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] ladder_bench_test_[pid]]
source [file join [file dirname [info script]] check.tcl]
file mkdir $work

# Stand-in cells: one resistor from VIN to each leg and ideal switches, so that
# leg k carries exactly (VIN - 0.35 V)/R_k whatever the code.
proc stand_in {scale7 vin} {
    set lines [list ".param vdd=1.2" ".model steer sw vt=0.6 vh=0 ron=1m roff=1e12"]
    lappend lines ".subckt fl_ladder VIN IOUT VOUT L0 L1 L2 L3 L4 L5 L6 L7 LT VSS"
    for {set k 0} {$k < 8} {incr k} {
        set ohms [expr {40e3 * pow(2, 7 - $k) * ($k == 7 ? $scale7 : 1.0)}]
        lappend lines "R$k VIN L$k $ohms"
    }
    lappend lines "RT VIN LT 1e9" "Rfb IOUT VOUT 20k" ".ends fl_ladder"
    lappend lines ".subckt fl_switches L0 L1 L2 L3 L4 L5 L6 L7 LT S0 S1 S2 S3 S4 S5 S6 S7 SB0 SB1 SB2 SB3 SB4 SB5 SB6 SB7 IOUT VCM VDD VSS"
    for {set k 0} {$k < 8} {incr k} {
        lappend lines "Si$k L$k IOUT S$k VSS steer" "Sc$k L$k VCM SB$k VSS steer"
    }
    lappend lines "RT LT VCM 1m" ".ends fl_switches"
    return [join $lines \n]
}

# run the bench's own deck on the stand-in and read its figures
proc run {name scale7 {vin 0.55}} {
    global deck work
    set channel [open $deck r]
    set text [read $channel]
    close $channel
    global root
    set text [string map [list {.include $ROOT/ip/fl_switches.sp} [stand_in $scale7 $vin]] $text]
    set text [string map [list {$ROOT} $root] $text]
    set text [regsub -line {^Vin vin 0 0\.55$} $text "Vin vin 0 $vin"]
    set path [file join $work $name.sp]
    set channel [open $path w]
    puts $channel $text
    close $channel
    catch {exec ngspice -b $path 2>@1} output
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(inl_lsb|dnl_lsb|leg_err_pct|leg7_err_pct|fs_ua) = (\S+)$} [string trim $line] -> figure value]} {
            dict set figures $figure $value
        }
    }
    return $figures
}

# expected endpoint INL and DNL of binary weights with leg 7 scaled
proc expected {weight7} {
    set weights [list 1 2 4 8 16 32 64 $weight7]
    set full [expr {127 + $weight7}]
    set step [expr {$full / 255.0}]
    set inl 0.0
    set dnl 0.0
    set previous 0.0
    for {set code 0} {$code < 256} {incr code} {
        set current 0.0
        for {set k 0} {$k < 8} {incr k} {
            if {($code >> $k) & 1} {set current [expr {$current + [lindex $weights $k]}]}
        }
        set inl [expr {max($inl, abs($current / $step - $code))}]
        if {$code > 0} {set dnl [expr {max($dnl, abs(($current - $previous) / $step - 1))}]}
        set previous $current
    }
    return [list $inl $dnl]
}

# an exactly binary stand-in reads zero
set figures [run binary 1.0]
check "full-scale current of the stand-in, 19.9 uA" [near $figures fs_ua [expr {0.4 / 40e3 * 255 / 128 * 1e6}] 0.01]
check "binary weights give no leg error" [near $figures leg_err_pct 0 1e-4]
check "binary weights give no INL" [near $figures inl_lsb 0 1e-4]

# the MSB leg 1% high in resistance: weight 1/1.01 of binary
set figures [run msb_high 1.01]
lassign [expected [expr {128 / 1.01}]] inl dnl
check "MSB leg 1% high reads -0.990% on leg 7" [near $figures leg7_err_pct [expr {100 * (1 / 1.01 - 1)}] 1e-3]
check "largest leg error is its size, 0.990%" [near $figures leg_err_pct [expr {100 * (1 - 1 / 1.01)}] 1e-3]
check "INL of the high MSB leg, [format %.4f $inl] LSB" [near $figures inl_lsb $inl 1e-3]
check "DNL of the high MSB leg, [format %.4f $dnl] LSB" [near $figures dnl_lsb $dnl 1e-3]

# the MSB leg 1% low: the error changes sign, not size
set figures [run msb_low 0.99]
check "MSB leg 1% low reads +1.010% on leg 7" [near $figures leg7_err_pct [expr {100 * (1 / 0.99 - 1)}] 1e-3]

# a dead ladder fails every figure
set figures [run dead 1.0 0.35]
check "a dead ladder fails INL" [near $figures inl_lsb 99 0]
check "a dead ladder fails the leg error" [near $figures leg_err_pct 99 0]

file delete -force $work
finish
