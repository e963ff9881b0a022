#!/usr/bin/env tclsh
# Crossed-corner record tests

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts crossed_record.tcl]
set cases [file join $root tests cases crossed]
source [file join [file dirname [info script]] check.tcl]
set out [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] crossed_record_[pid].md]

# run the record script on one values file, returning exit status, output and record
proc record {values args} {
    global script cases out
    file delete $out
    set command [list tclsh $script --values [file join $cases $values] --runs [file join $cases runs] \
        --limits [file join $cases limits.toml] --corners-file [file join $cases corners.toml] \
        --corners cold,hot --benches "amp switch" --command "make crossed" --status 0 \
        --log [file join $cases sim.log] --out $out {*}$args]
    set status 0
    if {[catch {exec {*}$command 2>@1} output options]} {
        set status -1
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        }
    }
    set text ""
    if {[file exists $out]} {
        set channel [open $out r]
        set text [read $channel]
        close $channel
    }
    return [list $status $output $text]
}

# every value met, limits reached exactly
lassign [record values_met.csv] status output text
check "all met exits 0" [expr {$status == 0}]
check "all met counts 4 of 4" [string match "*4 of 4 values met their limits, 0 missed and 0*" $text]
check "limits met exactly are not missed" [string match "*| gain | >= 60 | dB | 65.5 | 60 |*" $text]
check "a row of another bench is left out" [expr {![string match "*leak*" $text]}]
check "a row over mismatch samples is named and not expected" [expr {[string match "*left out: gain_spread.*" $text] && ![string match "*| gain_spread |*" $text]}]
check "the record gives signoff's label" [string match "*labels every figure below as schematic.*" $text]
check "the record names the extracted block and its share of runs" [string match "*1 of 2 runs simulate fl_core (extracted by Magic) from its layout*" $text]
check "the record names its run" [string match "*Run: `make crossed`, finished *" $text]
check "the corner table gives typical passives" [string match "*| hot | sf | 1.08 | 85 | typical | typical |*" $text]

# misses above and below, and a value that is absent
lassign [record values_missed.csv] status output text
check "a miss exits 1 with a record" [expr {$status == 1 && $text ne ""}]
check "a gain under its min is missed" [string match "*| gain | cold | 59.9 | >= 60 | specification |*" $text]
check "a shift over its max is missed, as a budget" [string match "*| shift | cold | 100.5 | >= -100, <= 100 | plan budget |*" $text]
check "the gain at the other corner is met" [string match "*| gain | >= 60 | dB | **59.9** missed | 61 |*" $text]
check "an absent value is reported" [string match "*No value: shift at hot.*" $text]
check "the log's failure lines are kept" [string match "*ngspice: Error: RHS*" $text]
check "counts of a run with misses" [string match "*1 of 4 values met their limits, 2 missed and 1 gave no value*" $text]

lassign [record values_below.csv] status output text
check "a shift under its min is missed" [string match "*| shift | hot | -100.5 | >= -100, <= 100 | plan budget |*" $text]
check "nothing else is missed" [string match "*3 of 4 values met their limits, 1 missed and 0*" $text]

# a row of a later limits file is the project's own
lassign [record values_own.csv --limits [file join $cases own.toml]] status output text
check "a missed row of a later limits file is a project row" [string match "*| hold | hot | 2.5 | <= 2 | project row |*" $text]
check "a project row is labelled in the table" [string match "*| hold (project row) | <= 2 | mV |*" $text]
check "the first file's rows stay the specification's" [string match "*| gain | >= 60 | dB |*" $text]

lassign [record values_nan.csv] status output text
check "a nan is recorded as missed" [expr {$status == 1 && [string match "*| gain | cold | nan | >= 60 | specification |*" $text]}]

# a failed run is a failure even with every value met
lassign [record values_met.csv --status 1] status output text
check "a non-zero run status exits 1" [expr {$status == 1 && [string match "*exit status 1*" $text]}]

# refused inputs write no record
foreach {values reason pattern} {
    values_garbled.csv "a short values line" "*cannot read the values line*"
    values_text.csv "a value of text" "*is not a number*"
    no_such.csv "a missing values file" "*cannot read*"
} {
    lassign [record $values] status output text
    check "$reason is refused" [expr {$status == 2 && [string match $pattern $output] && $text eq ""}]
}
lassign [record values_met.csv --corners cold,warm] status output text
check "an unknown corner is refused" [expr {$status == 2 && [string match "*corner warm is not in*" $output]}]
lassign [record values_met.csv --benches "none"] status output text
check "benches without rows are refused" [expr {$status == 2 && [string match "*no spec row names*" $output]}]
lassign [record values_met.csv --runs [file join $cases no_runs]] status output text
check "a run folder without cells is refused" [expr {$status == 2 && [string match "*no run's cells.spice*" $output]}]
lassign [record values_met.csv --status x] status output text
check "a garbled status is refused" [expr {$status == 2 && $text eq ""}]

file delete $out
finish
