#!/usr/bin/env tclsh
# Datasheet plot tests

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts plots.tcl]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] test_plots.[pid]]
source [file join [file dirname [info script]] check.tcl]
file delete -force $work
file mkdir $work
cd $root
unset -nocomplain env(SIGNOFF_DIR)

# Run Tcl lines with the plot procedures loaded, in a process of their own
proc run {body} {
    global script work
    set path [file join $work body.tcl]
    write $path "source {$script}\n$body\n"
    set status [catch {exec tclsh $path 2>@1} output]
    return [list $status [string trim $output]]
}

# a code sweep whose swing bows by a * k * (255 - k) over its 1.5 mV steps
proc sweep {path bow {skip -1}} {
    set text " code vout_hi vout_lo\n"
    for {set k 0} {$k < 256} {incr k} {
        if {$k == $skip} {
            continue
        }
        set swing [expr {$k * 1.5e-3 + $bow * $k * (255 - $k)}]
        append text [format " %d %.12e %.12e\n" $k [expr {0.35 + $swing / 2}] [expr {0.35 - $swing / 2}]]
    }
    write $path $text
}

# INL curves
puts "INL of known bows"
sweep $work/bow.dat 1e-8
lassign [run "puts \[inl_curve \[read_sweep $work/bow.dat\]\]"] status output
set curve [dict create {*}$output]
check "an upward bow gives positive INL at mid code" [expr {$status == 0 && abs([dict get $curve 127] - 1e-8 * 127 * 128 / 1.5e-3) < 1e-6}]
check "the endpoints are zero" [expr {abs([dict get $curve 0]) < 1e-9 && abs([dict get $curve 255]) < 1e-9}]
sweep $work/sag.dat -1e-8
lassign [run "puts \[inl_curve \[read_sweep $work/sag.dat\]\]"] status output
set curve [dict create {*}$output]
check "a sag gives negative INL at mid code" [expr {$status == 0 && abs([dict get $curve 128] + 1e-8 * 128 * 127 / 1.5e-3) < 1e-6}]
sweep $work/gap.dat 0 100
lassign [run "inl_curve \[read_sweep $work/gap.dat\]"] status output
check "a sweep without code 100 fails" [expr {$status != 0 && [string match "*not 256*" $output]}]
write $work/twice.dat " code vout_hi vout_lo\n 0 0.35 0.35\n 0 0.36 0.34\n 255 0.55 0.15\n"
lassign [run "inl_curve \[read_sweep $work/twice.dat\]"] status output
check "a code twice fails" [expr {$status != 0 && [string match "*appears twice*" $output]}]

# spectra
puts "spectrum of a known tone"
set times {}
set values {}
for {set n 0} {$n < 10000} {incr n} {
    set t [expr {$n * 0.5e-9}]
    lappend times $t
    set phase [expr {2 * acos(-1) * 1e6 * $t}]
    lappend values [expr {0.35 + 0.2 * sin($phase) + 0.002 * sin(2 * $phase + 0.3) + 0.0002 * cos(3 * $phase)}]
}
write $work/tone.tcl "set times {$times}\nset values {$values}\n"
lassign [run "source $work/tone.tcl; puts \[spectrum \$times \$values 1e6 4 5e6\]"] status output
set levels [dict create {*}$output]
check "spectrum runs" [expr {$status == 0}]
check "fundamental at 0 dBc" [expr {abs([dict get $levels 1000000.0]) < 1e-6}]
check "second harmonic at -40 dBc" [expr {abs([dict get $levels 2000000.0] + 40) < 0.01}]
check "third harmonic at -60 dBc" [expr {abs([dict get $levels 3000000.0] + 60) < 0.01}]
check "a bin between harmonics lies at the floor" [expr {[dict get $levels 1250000.0] < -150}]
check "bins reach 5 MHz in steps of 250 kHz" [expr {[dict size $levels] == 20}]
lassign [run "source $work/tone.tcl; spectrum \[lrange \$times 0 5000\] \[lrange \$values 0 5000\] 1e6 4 5e6"] status output
check "a record shorter than 4 periods fails" [expr {$status != 0}]
lassign [run "source $work/tone.tcl; spectrum \[lreplace \$times 10 10 5.1e-9\] \$values 1e6 4 5e6"] status output
check "non-uniform sampling fails" [expr {$status != 0 && [string match "*not uniform*" $output]}]
lassign [run "source $work/tone.tcl; spectrum \$times \$values 1e6 4 1.1e9"] status output
check "a span above half the sampling rate fails" [expr {$status != 0}]

# run folders without their records
# CI has no gnuplot, so these stop before drawing, and plots.tcl checks each PNG it draws.
puts "plotting from incomplete runs"
set run $work/run
write $run/command.txt "signoff sim signoff/fulcrum_ladder.toml mc --corner ss_cold --samples 2\n"
foreach sample {1 2} bow {1e-8 -1e-8} {
    sweep $run/spec/mc/ss_cold_sample_$sample/lin.dat $bow
    write $run/spec/mc/ss_cold_sample_$sample/cells.spice "* The cells\n* fl_ladder, extracted by Magic\n"
}
lassign [run "inl_plot $run ss_hot $work/hot.png $work"] status output
check "a corner without samples fails" [expr {$status != 0 && [string match "*no mismatch records*" $output]}]
lassign [run "thd_plot $run $work/thd.png $work"] status output
check "a run without tone.dat fails" [expr {$status != 0 && [string match "*cannot read*" $output]}]

file delete -force $work
finish
