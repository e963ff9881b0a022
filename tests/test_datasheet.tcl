#!/usr/bin/env tclsh
# Datasheet generator tests

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts datasheet.tcl]
set cases [file join $root tests cases datasheet]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] test_datasheet.[pid]]
source [file join [file dirname [info script]] check.tcl]
file delete -force $work
file mkdir $work
cd $root

proc write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Run Tcl lines with the generator's procedures loaded, in a process of their own
proc run {body} {
    global script work
    set path [file join $work body.tcl]
    write $path "source {$script}\n$body\n"
    set status [catch {exec tclsh $path 2>@1} output]
    return [list $status [string trim $output]]
}

proc near {text expected tolerance} {
    return [expr {[string is double -strict $text] && abs($text - $expected) <= $tolerance}]
}

# A sample or corner run folder with its logs and cells
proc run_folder {path run_log {post_log ""}} {
    write $path/run.log $run_log
    if {$post_log ne ""} {
        write $path/post.log $post_log
    }
    write $path/cells.spice "* The cells\n* fl_ladder, extracted by Magic\n"
}

# numbers and areas
puts "summing device areas"
lassign [run {puts [spice_number 2u]; puts [spice_number 1meg]; puts [spice_number 1M]; puts [spice_number .5e-3]}] status output
check "SPICE numbers with their scales" [expr {$status == 0 && [llength $output] == 4
    && [near [lindex $output 0] 2e-6 1e-18] && [near [lindex $output 1] 1e6 1e-6]
    && [near [lindex $output 2] 1e-3 1e-15] && [near [lindex $output 3] 5e-4 1e-15]}]
lassign [run {spice_number 2um}] status output
check "a number with a unit after its scale fails" [expr {$status != 0}]
lassign [run "puts \[cell_area \[read_subckts $cases/top.sp\] top\]"] status output
check "known area 38.117 um2 (fingers do not multiply, m does, a child three times)" [expr {$status == 0 && [near $output 38.117 1e-9]}]
lassign [run {puts [cell_area [read_subckts ip/fl_switches.sp] fl_switches]}] status output
check "the switches are 18 x 24 um x 0.3 um and 8 dummies of 12 um x 0.3 um" [expr {$status == 0 && [near $output 158.4 1e-9]}]
lassign [run {puts [cell_area [read_subckts ip/fl_drivers.sp] fl_drivers]}] status output
check "the drivers are 8 bits of 2.25 um x 0.13 um" [expr {$status == 0 && [near $output 2.34 1e-9]}]
foreach {name expected} {area_no_length "without l" area_expression "not a plain SPICE number" area_unknown "neither a kit device"} {
    lassign [run "cell_area \[read_subckts $cases/$name.sp\] top"] status output
    check "$name fails" [expr {$status != 0 && [string match "*$expected*" $output]}]
}
lassign [run "cell_area \[read_subckts $cases/missing.sp\] top"] status output
check "a missing schematic fails" [expr {$status != 0 && [string match "*cannot read*" $output]}]

# statistics
puts "checking statistics"
lassign [run {puts [median {3 1 2}]; puts [median {4 1 3 2}]; puts [spread {5 1 4}]; puts [spread {1 5 4}]}] status output
set lines [split $output \n]
check "median of an odd count" [expr {[lindex $lines 0] == 2}]
check "median of an even count" [expr {[lindex $lines 1] == 2.5}]
check "spread in both orders" [expr {[lindex $lines 2] eq "1 4 5" && [lindex $lines 3] eq "1 4 5"}]

# figures of a log
write $work/twice/run.log "a = 1.0\nb          =  -4.1e+01\na = 2.0\n"
lassign [run "set f \[read_figures $work/twice/run.log\]; puts \[figure \$f b here\]; figure \$f a here"] status output
check "a meas line with padding is read" [string match "-41.0*" $output]
check "a figure printed twice with two values fails" [expr {$status != 0 && [string match "*several values*" $output]}]
write $work/dead/run.log "note: macro not alive (bias window or full-scale gain)\npsrr_code0_100k_db = 0\n"
lassign [run "run_figures $work/dead"] status output
check "a dead macro's run is refused" [expr {$status != 0 && [string match "*not alive*" $output]}]

# a macro run, a ladder run and the datasheet's own runs
proc runs {base} {
    global cases
    write $base/macro/spec/values.csv [slurp $cases/values.csv]
    write $base/macro/report.json {{"name": "fulcrum_ladder", "figures": {}}}
    write $base/macro/spec/bw/tt/cells.spice "* The cells of bench bw\n* fl_ladder, extracted by Magic\n"
    foreach {corner sample bits span single} {
        ss_cold 1 10.2 1.5 0.9  ss_cold 2 9.8 4.0 2.1  ss_cold 3 10.0 2.5 1.2
        ss_hot 1 9.1 3.0 1.0  ss_hot 2 9.5 2.0 3.1
    } {
        run_folder $base/macro/spec/mc/${corner}_sample_$sample "bias_ua = 10.5\n" \
            "inl_lsb = 0.2\ndnl_lsb = 0.1\nrel_bits = $bits\noffset_span_mv = $span\ninl_se_lsb = $single\n"
    }
    write $base/ladder/spec/values.csv [slurp $cases/ladder_values.csv]
    write $base/ladder/report.json {{"name": "fl_ladder", "figures": {"core.area_um2": 28562.2558}}}
    write $base/mc/command.txt "signoff sim signoff/fulcrum_ladder.toml mc --corner tt,ff_hot --samples 2\n"
    foreach {corner sample bits} {tt 1 11.0 tt 2 10.0 ff_hot 1 9.0 ff_hot 2 12.0} {
        run_folder $base/mc/spec/mc/${corner}_sample_$sample "" "rel_bits = $bits\noffset_span_mv = 1\ninl_se_lsb = 1\n"
    }
    write $base/psrr/command.txt "signoff sim signoff/fulcrum_ladder.toml psrr\n"
    foreach {corner shift} {tt 0 ss_cold 1 ss_hot 2 ff_hot 3} {
        run_folder $base/psrr/spec/psrr/$corner [format "fs_100k_db = -41\npsrr_code0_100k_db = %g\npsrr_code0_1meg_db = %g\npsrr_code255_100k_db = %g\npsrr_code255_1meg_db = %g\n" \
            [expr {-79 + $shift}] [expr {-63 + $shift}] [expr {-41 + $shift}] [expr {-21 + $shift}]]
    }
    write $base/glitch/command.txt "signoff sim signoff/fulcrum_ladder.toml glitch\n"
    foreach {corner down up} {tt 6.0 0.84 ss_cold 7.5 1.1 ss_hot 5.0 0.9 ff_hot 8.0 1.2} {
        set post ""
        foreach {name value} [list glitch_carry_low_fall_nvs $down glitch_carry_low_rise_nvs $up \
                glitch_carry_fall_nvs 0.5 glitch_carry_rise_nvs 0.4 glitch_full_fall_nvs 0.3 \
                glitch_full_rise_nvs 0.2 peak_carry_low_fall_mv 205 peak_carry_low_rise_mv 45 \
                peak_carry_fall_mv 30 peak_carry_rise_mv 20 peak_full_fall_mv 25 peak_full_rise_mv 15 \
                step_carry_low_fall_mv -0.7 step_carry_low_rise_mv 0.7] {
            append post "$name = $value\n"
        }
        run_folder $base/glitch/spec/glitch/$corner "bias_ua = 10\n" $post
    }
    foreach {corner value} {tt -108.3 ss_cold -111.6 ss_hot -104.0 ff_hot -109.9} {
        write $base/macro/spec/im3/$corner/command.log "running legs\n  r_arm      20000\ntone_v = 0.098\nim3_dbc = $value\n"
        write $base/macro/spec/im3/$corner/cells.spice "* The cells\n* fl_ladder, extracted by Magic\n"
    }
    write $base/twotone/command.txt "signoff sim signoff/fulcrum_ladder.toml twotone --corner tt\n"
    run_folder $base/twotone/spec/twotone/tt "bias_ua = 10.7\n" "tone_v = 0.0987\nim3_dbc = -93.7\n"
    write $base/config.toml "\[library\]\ncells = \[\"core\", \"top\"\]\nschematic = \"tests/cases/datasheet/{cell}.sp\"\n\n\[\[cell\]\]\nname = \"core\"\nlayout = \"build/gds/core.gds\"\n"
    write $base/datasheet.md [slurp $cases/datasheet.md]
    return $base
}

proc generate {base} {
    global script
    set status [catch {exec tclsh $script --macro $base/macro --ladder $base/ladder --mc $base/mc \
        --psrr $base/psrr --glitch $base/glitch --twotone $base/twotone --config $base/config.toml --doc $base/datasheet.md 2>@1} output]
    return [list $status $output [slurp $base/datasheet.md]]
}

# one generated section
proc section {text name} {
    set first [string first "<!-- datasheet $name:" $text]
    set last [string first "<!-- end of $name -->" $text]
    return [string range $text $first $last]
}

# the cells of one table row
proc cells {text first} {
    foreach line [split $text \n] {
        if {[string match "| $first |*" $line]} {
            return [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        }
    }
    return {}
}

puts "writing a datasheet from scratch runs"
lassign [generate [runs $work/good]] status output text
check "a complete set of runs is written" [expr {$status == 0}]
if {$status != 0} {
    puts $output
}
check "text outside the markers is kept" [expr {[string match "# test datasheet\n*" $text] && [string match "*\ntail\n" $text]}]
check "the results table comes from results_table.tcl" [string match "*| bandwidth | >= 4 | MHz | 12.5 |  | 3.9 |*" $text]
check "the smaller of two yields is the results table's" [string match "*| linearity_yield |*| 1 | 0 |*" $text]
set bits [section $text bits]
set row [cells $bits ss_cold]
check "worst relative bits is the least, from the middle" [expr {[lindex $row 1] eq "9.80"}]
check "median relative bits of three" [expr {[lindex $row 2] eq "10.00"}]
check "sample count" [expr {[lindex $row 3] eq "3"}]
check "a sign-off run is named from report.json" [string match "`signoff run signoff/fulcrum_ladder.toml`, finished *" [lindex $row 4]]
check "netlist of the extracted ladder" [expr {[lindex $row 5] eq "extracted ladder, other blocks schematic"}]
set row [cells $bits tt]
check "worst relative bits when it comes last" [expr {[lindex $row 1] eq "10.00" && [lindex $row 2] eq "10.50"}]
set row [cells $bits ff_hot]
check "worst relative bits when it comes first" [expr {[lindex $row 1] eq "9.00"}]
check "an own run is named from command.txt" [string match "`signoff sim signoff/fulcrum_ladder.toml mc --corner tt,ff_hot --samples 2`, finished *" [lindex $row 4]]
set row [cells $text "code 255, 1 MHz"]
check "supply rejection at every corner in order" [expr {[lrange $row 2 end] eq {-21.0 -20.0 -19.0 -18.0}}]
set row [cells $text "impulse, 128 to 127, VIN at VCM - 0.2 V"]
check "glitch impulse down at every corner in order" [expr {[lrange $row 2 end] eq {6.00 7.50 5.00 8.00}}]
set row [cells $text "impulse, 127 to 128, VIN at VCM - 0.2 V"]
check "glitch impulse up kept apart from down" [expr {[lrange $row 2 end] eq {0.84 1.10 0.90 1.20}}]
set offset [section $text offset]
set row [cells $offset ss_cold]
check "offset spread: smallest, median, largest" [expr {[lrange $row 1 4] eq {3 1.50 2.50 4.00}}]
check "largest single-ended INL" [expr {[lindex $row 5] eq "2.10"}]
set row [cells $offset ss_hot]
check "offset spread of an even count" [expr {[lrange $row 1 5] eq {2 2.00 2.50 3.00 3.10}}]
set row [cells $text core]
check "drawn core from the ladder run" [expr {[lindex $row 1] eq "28562.3" && [string match "drawn layout*" [lindex $row 2]]}]
set row [cells $text top]
check "other blocks estimated from the schematic" [expr {[lindex $row 1] eq "38.1" && [string match "estimate from the schematic*not a layout" [lindex $row 2]]}]
set row [cells $text "all analog blocks"]
check "area total" [expr {[lindex $row 1] eq "28600.4"}]

# faults
set row [cells [section $text im3] model]
check "model intermodulation at every corner in order" [expr {[lrange $row 1 end] eq {{-108.3 dBc} {-111.6 dBc} {-104.0 dBc} {-109.9 dBc}}}]
set row [cells [section $text im3] transistors]
check "transistor intermodulation where it ran" [expr {[lrange $row 1 end] eq {{-93.7 dBc} {not run} {not run} {not run}}}]

puts "feeding faulty runs"
set base [runs $work/nopsrr]
file delete -force $base/psrr/spec/psrr/ff_hot
lassign [generate $base] status output text
check "a missing corner fails" [expr {$status != 0 && [string match "*no run of psrr at ff_hot*" $output]}]
set base [runs $work/noim3]
file delete -force $base/macro/spec/im3/ss_hot
lassign [generate $base] status output text
check "a model corner missing from intermodulation fails" [expr {$status != 0 && [string match "*no run of im3 at ss_hot*" $output]}]
set base [runs $work/deadglitch]
write $base/glitch/spec/glitch/ss_cold/post.log "glitch_carry_low_fall_nvs = 999\nglitch_nvs = 999\nglitch_peak_mv = 999\n"
lassign [generate $base] status output text
check "a failing glitch figure fails" [expr {$status != 0 && [string match "*failing figure*" $output]}]
set base [runs $work/nolabel]
file delete $base/mc/command.txt
lassign [generate $base] status output text
check "a run without its command fails" [expr {$status != 0 && [string match "*run is unknown*" $output]}]
set base [runs $work/twice]
run_folder $base/mc/spec/mc/ss_hot_sample_1 "" "rel_bits = 9\noffset_span_mv = 1\ninl_se_lsb = 1\n"
lassign [generate $base] status output text
check "one corner in two runs fails" [expr {$status != 0 && [string match "*in two runs*" $output]}]
set base [runs $work/garbled]
write $base/macro/spec/mc/ss_hot_sample_2/post.log "rel_bits = many\n"
lassign [generate $base] status output text
check "a garbled figure fails" [expr {$status != 0 && [string match "*no figure rel_bits*" $output]}]
set base [runs $work/noarea]
write $base/ladder/report.json {{"name": "fl_ladder", "figures": {}}}
lassign [generate $base] status output text
check "a ladder run without its area fails" [expr {$status != 0 && [string match "*core.area_um2*" $output]}]
set base [runs $work/nomarker]
write $base/datasheet.md "# test datasheet\n"
lassign [generate $base] status output text
check "a document without markers fails" [expr {$status != 0 && [string match "*no markers*" $output]}]
set base [runs $work/novalues]
file delete $base/macro/spec/values.csv
lassign [generate $base] status output text
check "a macro run without values.csv fails" [expr {$status != 0}]

file delete -force $work
finish
