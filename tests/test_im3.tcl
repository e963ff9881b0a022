# Tests of the two-tone measurement

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches measure im3.tcl]
set base [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set work [file join $base test_im3.[pid]]
file delete -force $work
file mkdir $work
unset -nocomplain env(SIGNOFF_DIR)
source [file join $root tests check.tcl]

# Write a record with a settling start and two tones, each product at its own level
proc record {name low high {start 2e-6}} {
    global work
    set path [file join $work $name]
    set channel [open $path w]
    puts $channel " time            vout"
    set pi [expr {acos(-1)}]
    set count [expr {int(round((10e-6 + $start) / 1e-9))}]
    for {set n 0} {$n < $count} {incr n} {
        set t [expr {$n * 1e-9}]
        set v [expr {0.35 + 0.098 * sin(2 * $pi * 0.9e6 * $t) + 0.098 * sin(2 * $pi * 1.1e6 * $t + 1)}]
        set v [expr {$v + $low * sin(2 * $pi * 0.7e6 * $t) + $high * sin(2 * $pi * 1.3e6 * $t + 2)}]
        # a decaying start that the span must leave out
        if {$t < $start} {
            set v [expr {$v + 0.05 * exp(-$t / 0.3e-6)}]
        }
        puts $channel [format " %.9e  %.9e" $t $v]
    }
    close $channel
    return $path
}

proc run {arguments} {
    global script
    set status [catch {exec [info nameofexecutable] $script {*}$arguments 2>@1} output]
    return [list $status $output]
}

# Expect an IM3 figure, or a failure whose message holds a phrase
proc measured {name arguments expected} {
    lassign [run $arguments] status output
    set ok [expr {$status == 0 && [regexp -line {^im3_dbc = (\S+)$} $output -> value]
        && abs($value - $expected) < 0.01}]
    check $name $ok
    if {!$ok} {
        puts "  $output"
    }
}

proc refuse {name arguments phrase} {
    lassign [run $arguments] status output
    set ok [expr {$status != 0 && [string match "*$phrase*" $output]}]
    check $name $ok
    if {!$ok} {
        puts "  status $status: $output"
    }
}

puts "== two tones"
set upper [record upper.dat 0.98e-5 0.98e-4]
measured "upper product at -60 dBc" [list $upper --low 0.9e6 --high 1.1e6 --span 10e-6] -60.0
set lower [record lower.dat 0.98e-3 0.98e-5]
measured "lower product at -40 dBc" [list $lower --low 0.9e6 --high 1.1e6 --span 10e-6] -40.0

puts "== bad records"
refuse "the settling start is not coherent" [list $upper --low 0.9e6 --high 1.1e6] "not coherent"
refuse "a span beyond the record fails" [list $upper --low 0.9e6 --high 1.1e6 --span 20e-6] "shorter than"
refuse "tones out of order fail" [list $upper --low 1.1e6 --high 0.9e6 --span 10e-6] "in order"
refuse "a missing record fails" [list [file join $work none.dat] --low 0.9e6 --high 1.1e6] "cannot read"
set channel [open [file join $work garbled.dat] w]
puts $channel " time vout\n 0 0.35\n 1e-9 x\n"
close $channel
refuse "a garbled record fails" [list [file join $work garbled.dat] --low 0.9e6 --high 1.1e6] "not a number"

file delete -force $work
finish
