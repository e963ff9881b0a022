#!/usr/bin/env tclsh
# tb post script tests

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches post tb.tcl]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] test_tb_post.[pid]]
source [file join [file dirname [info script]] check.tcl]
file delete -force $work
cd $root

set ratio [expr {20 / 20.2}]
set pi [expr {acos(-1)}]
set t_pd 1.05125e-6

# A run folder of an ideal macro: exact sweeps, a wake-up step 0.5 us after PD falls and a tone
# whose second harmonic lies 60 dB down
proc folder {path {marks ""}} {
    global ratio pi t_pd
    set sweep " code vout_hi vout_lo\n"
    for {set code 255} {$code >= 0} {incr code -1} {
        set half [expr {0.2 * $code / 256.0 * $ratio}]
        append sweep [format " %d %.12e %.12e\n" $code [expr {0.35 - $half}] [expr {0.35 + $half}]]
    }
    write $path/lin.dat $sweep
    set final [expr {0.35 + 0.2 * 255 / 256.0 * $ratio}]
    set wake " time vout\n"
    for {set n 1000} {$n <= 3000} {incr n} {
        set time [expr {$n * 1e-9}]
        append wake [format " %.9e %.12e\n" $time [expr {$time >= $t_pd + 0.5e-6 ? $final : 0.35}]]
    }
    write $path/wake.dat $wake
    set tone " time vout\n"
    for {set n 3000} {$n <= 10000} {incr n} {
        set phase [expr {2 * $pi * 1e6 * ($n - 3000) * 1e-9}]
        append tone [format " %.9e %.12e\n" [expr {$n * 1e-9}] [expr {0.35 + 0.197 * cos($phase) + 0.197e-3 * cos(2 * $phase)}]]
    }
    write $path/tone.dat $tone
    if {$marks eq ""} {
        set marks "t_pd = $t_pd\nwake = 8\n"
    }
    write $path/marks.txt $marks
}

# Run the post script on a folder, as signoff does
proc post {path} {
    global script env
    set env(SIGNOFF_DIR) $path
    set status [catch {exec tclsh $script 2>@1} output]
    unset env(SIGNOFF_DIR)
    return [list $status $output]
}

proc figures {output} {
    set found [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict lappend found $name $value
        }
    }
    return $found
}

puts "running the post script on an ideal macro"
folder $work/good
lassign [post $work/good] status output
check "an ideal run passes" [expr {$status == 0}]
if {$status != 0} {
    puts $output
}
set found [figures $output]
foreach name {inl_lsb dnl_lsb rel_bits max_err_lsb pass inl_se_lsb offset_span_mv gain_fs_db t_wake_us thd_dbc h2_dbc h3_dbc fund_vpk} {
    check "figure $name is printed once" [expr {[dict exists $found $name] && [llength [dict get $found $name]] == 1}]
}
check "no summary line reads as a figure" [expr {[dict size $found] == 13}]
check "the summary names WAKE" [string match "*woken at WAKE 8 with CLK at 10 MHz*" $output]
check "wake-up 0.5 us after PD falls, in us" [string match "*final value 0.500 us after PD falls*" $output]
check "second harmonic 60 dB down, in dBc" [string match "*: -60.0 dBc THD, -60.0 dBc second and *" $output]
check "tone amplitude in mV" [string match "*197.0 mV peak out*" $output]
check "ideal linearity in LSB" [string match "*largest INL 0.000 LSB, largest DNL 0.000 LSB*" $output]
check "full-scale gain against its ideal" [string match "*full-scale gain: -0.120 dB, against -0.120 dB*" $output]

puts "feeding broken runs"
folder $work/nowake "t_pd = $t_pd\n"
lassign [post $work/nowake] status output
check "marks without wake fail" [expr {$status != 0 && [string match "*no mark wake*" $output]}]
folder $work/garbled
write $work/garbled/tone.dat " time vout\n 3e-6 0.35\n 3.001e-6 high\n"
lassign [post $work/garbled] status output
check "a garbled tone fails" [expr {$status != 0 && [string match "*thd.tcl failed*" $output]}]
folder $work/nosweep
file delete $work/nosweep/lin.dat
lassign [post $work/nosweep] status output
check "a missing sweep fails" [expr {$status != 0}]

file delete -force $work
finish
