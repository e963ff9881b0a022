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
check "the drivers are 8 bits of 2.35 um x 0.13 um" [expr {$status == 0 && [near $output 2.444 1e-9]}]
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

# A code sweep at the ideal gain whose mid level rises by slope * c / 255, plus bump at one code
proc leak_sweep {path slope {bump_code -1} {bump 0.0}} {
    set text " code vout_hi vout_lo\n"
    for {set k 0} {$k < 256} {incr k} {
        set middle [expr {0.35 + $slope * $k / 255.0 + ($k == $bump_code ? $bump : 0.0)}]
        set half [expr {0.2 * $k / 256.0 * 20 / 20.2}]
        append text [format " %d %.12e %.12e\n" $k [expr {$middle - $half}] [expr {$middle + $half}]]
    }
    write $path $text
}

# a macro run, a ladder run and the datasheet's own runs
proc runs {base} {
    global cases
    write $base/macro/spec/values.csv [slurp $cases/values.csv]
    write $base/macro/report.json {{"name": "fulcrum_ladder", "figures": {}}}
    write $base/macro/spec/bw/tt/cells.spice "* The cells of bench bw\n* fl_ladder, extracted by Magic\n"
    foreach {corner sample bits span single slope bump_code bump} {
        ss_cold 1 10.2 1.5 0.9 1e-3 -1 0  ss_cold 2 9.8 4.0 2.1 -3e-3 -1 0  ss_cold 3 10.0 2.5 1.2 2e-3 -1 0
        ss_hot 1 9.1 3.0 1.0 2e-3 -1 0  ss_hot 2 9.5 2.0 3.1 0 2 0.5e-3
    } {
        run_folder $base/macro/spec/mc/${corner}_sample_$sample "bias_ua = 10.5\n" \
            "inl_lsb = 0.2\ndnl_lsb = 0.1\nrel_bits = $bits\noffset_span_mv = $span\ninl_se_lsb = $single\n"
        leak_sweep $base/macro/spec/mc/${corner}_sample_$sample/lin.dat $slope $bump_code $bump
    }
    write $base/iact/command.txt "signoff sim signoff/fulcrum_ladder.toml iact --corner tt,ss_cold,ss_hot,ff_hot\n"
    foreach {corner total opamp bias driver} {tt 0.26 249 10.9 0.0052 ss_cold 0.24 230 9.8 0.0011 ss_hot 0.25 238 11.9 0.0093 ff_hot 0.30 286 13.5 0.0420} {
        run_folder $base/iact/spec/iact/$corner "bias_ua = $bias\niact_opamp_ua = $opamp\niact_drv_ua = $driver\ngain_err_db = 0.04\nidd_ma = $total\n"
    }
    write $base/ipd/command.txt "signoff sim signoff/fulcrum_ladder.toml ipd --corner tt,ss_cold,ss_hot\n"
    foreach {folder corner total opamp bias driver rail} {
        ipd tt 0.010 0.004 0.001 0.005 0.0002  ipd ss_cold 0.002 0.0005 0.0005 0.001 0.00001
        ipd ss_hot 0.030 0.010 0.005 0.015 0.0011  macro ff_hot 0.147 0.050 0.020 0.077 0.0068
    } {
        run_folder $base/$folder/spec/ipd/$corner "bias_ua = 10\nipd_opamp_ua = $opamp\nipd_bias_ua = $bias\nipd_drv_ua = $driver\nipd_rail_ua = $rail\nipd_ua = $total\n"
    }
    write $base/limits.toml [slurp $cases/limits.toml]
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
        foreach {run scale} {aligned 1 late 2 early 0.5} {
            foreach {name value} [list glitch_carry_low_fall $down glitch_carry_low_rise $up \
                    glitch_carry_fall 0.5 glitch_carry_rise 0.4 glitch_full_fall 0.3 glitch_full_rise 0.2] {
                append post "${name}_${run}_nvs = [expr {$value * $scale}]\n"
            }
            foreach {name value} {peak_carry_low_fall 205 peak_carry_low_rise 45 peak_carry_fall 30
                    peak_carry_rise 20 peak_full_fall 25 peak_full_rise 15} {
                append post "${name}_${run}_mv = [expr {$value * $scale}]\n"
            }
            append post "step_carry_low_fall_${run}_mv = -0.7\nstep_carry_low_rise_${run}_mv = 0.7\n"
        }
        run_folder $base/glitch/spec/glitch/$corner "bias_ua = 10\n" $post
    }
    # charge and ramp: the sign-off run holds the ramp at ss_cold and ff_hot
    write $base/code_charge/command.txt "signoff sim signoff/fulcrum_ladder.toml code_charge --corner tt,ss_cold,ss_hot,ff_hot\n"
    foreach {corner fall rise step_fall step_rise resistance} {
        tt 0.8 0.4 10.0 6.0 100  ss_cold 0.6 0.5 8.0 9.0 110
        ss_hot 0.7 0.3 9.0 5.0 120  ff_hot 1.0 0.6 12.0 7.0 90
    } {
        run_folder $base/code_charge/spec/code_charge/$corner "bias_ua = 10\ngain_err_db = 0.01\nrail_kohm = $resistance\nq_fall_pc = $fall\nq_rise_pc = $rise\nstep_fall_mv = $step_fall\nstep_rise_mv = $step_rise\n"
    }
    write $base/code_ramp/command.txt "signoff sim signoff/fulcrum_ladder.toml code_ramp --corner tt,ss_hot\n"
    foreach {folder corner droop error code} {
        code_ramp tt 130 0.2 240  macro ss_cold 115 0.29 245  code_ramp ss_hot 110 0.25 250  macro ff_hot 160 0.14 127
    } {
        run_folder $base/$folder/spec/code_ramp/$corner "bias_ua = 10\n" \
            "error_lsb = $error\nerror_signed_lsb = -$error\nerror_code = $code\nvdrv_droop_mv = $droop\ndroop_code = 224\nlsb_mv = 1.55\ngain_fs_db = -0.1\n"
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
        --iact $base/iact --ipd $base/ipd --ipd $base/macro --limits $base/limits.toml \
        --psrr $base/psrr --glitch $base/glitch --twotone $base/twotone --config $base/config.toml \
        --ramp $base/macro --ramp $base/code_ramp --charge $base/code_charge --doc $base/datasheet.md 2>@1} output]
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
set row [cells $text "impulse, 128 to 127, VIN at VCM - 0.2 V, DN aligned"]
check "glitch impulse down at every corner in order" [expr {[lrange $row 2 end] eq {6.00 7.50 5.00 8.00}}]
set row [cells $text "impulse, 127 to 128, VIN at VCM - 0.2 V, DN aligned"]
check "glitch impulse up kept apart from down" [expr {[lrange $row 2 end] eq {0.84 1.10 0.90 1.20}}]
set row [cells $text "impulse, 128 to 127, VIN at VCM - 0.2 V, DN late"]
check "glitch impulse of the late pass kept apart" [expr {[lrange $row 2 end] eq {12.00 15.00 10.00 16.00}}]
set row [cells $text "peak, 128 to 127, VIN at VCM - 0.2 V, DN early"]
check "glitch peak of the early pass kept apart" [expr {[lrange $row 2 end] eq {102.5 102.5 102.5 102.5}}]
set row [cells $text "settled step, 128 to 127, VIN at VCM - 0.2 V"]
check "settled step from the aligned pass" [expr {[lrange $row 2 end] eq {-0.700 -0.700 -0.700 -0.700}}]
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

set corners [section $text corners]
check "a corner with typical passives" [expr {[lrange [cells $corners tt] 1 end] eq {tt 1.2 27 typical typical}}]
check "a corner's comment is left out" [expr {[lrange [cells $corners ss_cold] 1 end] eq {ss 1.08 -40 wcs wcs}}]
check "resistor and capacitor corners kept apart" [expr {[lrange [cells $corners ss_hot] 1 end] eq {ss 1.08 85 wcs bcs}}]

puts "checking the supply current tables"
set current [section $text current]
set active [string range $current 0 [string first "Power-down" $current]]
set down [string range $current [string first "Power-down" $current] end]
check "active total in uA at every corner in order" [expr {[lrange [cells $active total] 1 end] eq {uA 260.0 240.0 250.0 300.0}}]
check "active op-amp and bias kept apart" [expr {[lrange [cells $active fl_opamp] 2 end] eq {249.0 230.0 238.0 286.0}
    && [lrange [cells $active fl_bias] 2 end] eq {10.9 9.8 11.9 13.5}}]
check "active driver share" [expr {[lrange [cells $active "fl_drivers, fl_switches and fl_rail (VDRV)"] 2 end] eq {0.0052 0.0011 0.0093 0.0420}}]
check "power-down total in nA, ff_hot from the sign-off run" [expr {[lrange [cells $down total] 1 end] eq {nA 10.00 2.00 30.00 147.00}}]
check "power-down shares" [expr {[lrange [cells $down fl_opamp] 2 end] eq {4.00 0.50 10.00 50.00}
    && [lrange [cells $down fl_bias] 2 end] eq {1.00 0.50 5.00 20.00}
    && [lrange [cells $down "of which fl_rail's capacitor"] 2 end] eq {0.20 0.01 1.10 6.80}}]
check "power-down names both runs with their corners" [expr {[string match "*ipd --corner tt,ss_cold,ss_hot`, finished * (tt, ss_cold, ss_hot), and `signoff run signoff/fulcrum_ladder.toml`, finished * (ff_hot)*" $down]}]

puts "checking the code rate"
set rate [section $text rate]
check "charge of both changes at every corner in order" [expr {[lrange [cells $rate "charge drawn from VDRV, 255 to 0"] 1 end] eq {pC 0.800 0.600 0.700 1.000}
    && [lrange [cells $rate "charge drawn from VDRV, 0 to 255"] 2 end] eq {0.400 0.500 0.300 0.600}}]
check "rail resistance" [expr {[lrange [cells $rate "fl_rail's resistance"] 2 end] eq {100.0 110.0 120.0 90.0}}]
check "ramp droop and error merged from both runs" [expr {[lrange [cells $rate "largest droop of VDRV"] 2 end] eq {130.0 115.0 110.0 160.0}
    && [lrange [cells $rate "largest error at a step's end"] 2 end] eq {0.200 0.290 0.250 0.140}
    && [lrange [cells $rate "code of the largest error"] 2 end] eq {240 245 250 127}}]
check "ramp names both runs with their corners" [string match "*code_ramp --corner tt,ss_hot`, finished * (tt, ss_hot), and `signoff run signoff/fulcrum_ladder.toml`, finished * (ss_cold, ff_hot)*" $rate]
# (130 - 10) / (0.6 x 100), (115 - 9) / (0.55 x 110) with the larger step on the rise, (110 - 9) / (0.5 x 120), (160 - 12) / (0.8 x 90)
check "sustained rate from the mean charge, the larger step and the resistance" \
    [expr {[lrange [cells $rate "sustained rate of full-scale changes"] 1 end] eq {MHz 2.00 1.75 1.68 2.06}}]

puts "checking the carrier leak"
set leak [section $text leak]
check "leak names the run and both sample counts" [string match "*Samples: 3 at ss_cold, 2 at ss_hot.*" $leak]
set row [cells $leak 255]
check "worst offset at full scale from the middle sample, and its leak" [expr {[lrange $row 1 3] eq {3.000 -36.5 -36.4}}]
check "ss_hot at full scale from the first sample" [expr {[lrange $row 4 6] eq {2.000 -40.0 -40.0}}]
set row [cells $leak 1]
check "leak at code 1 against full scale and against the signal" [expr {[lrange $row 1 3] eq {0.012 -84.6 -36.4}}]
set row [cells $leak 2]
check "a bump in the last sample wins at its code" [expr {[lrange $row 4 6] eq {0.500 -52.0 -9.9}}]
set row [cells $leak 4]
check "the bump is left at its own code" [expr {[lindex $row 4] eq "0.031"}]
set row [cells $leak "largest, codes 1 to 255"]
check "largest offset and full-scale leak at their code" [expr {[lrange $row 1 2] eq {{3.000 (code 255)} {-36.5 (code 255)}}}]
check "largest leak against the signal at the bump" [expr {[lindex $row 6] eq "-9.9 (code 2)"}]

puts "checking the dB-linear table"
set db [section $text db]
check "no db bench configured says so" [string match "*no db bench is configured*" $db]
check "step 0 holds 255 and its quantisation" [expr {[lrange [cells $db 0] 1 3] eq {255 0.00 -0.034}}]
check "step 1 rounds up to 242" [expr {[lrange [cells $db 1] 1 3] eq {242 0.50 +0.013}}]
check "step 12 is exact without a negative zero" [expr {[lrange [cells $db 12] 1 3] eq {128 6.02 +0.000}}]
check "step 35 is code 34" [expr {[lrange [cells $db 35] 1 3] eq {34 17.56 +0.025}}]
check "codes repeat at 51 and 52" [expr {[lindex [cells $db 51] 1] == 13 && [lindex [cells $db 52] 1] == 13}]
check "codes repeat from 59 to 61" [expr {[lmap k {59 60 61} {lindex [cells $db $k] 1}] eq {8 8 8}}]
check "unmeasured columns say not run" [expr {[lrange [cells $db 63] 4 end] eq {{not run} {not run} {not run} {not run}}}]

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
write $base/glitch/spec/glitch/ss_cold/post.log "glitch_carry_low_fall_aligned_nvs = 999\nglitch_nvs = 999\nglitch_peak_mv = 999\n"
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
set base [runs $work/twoipd]
run_folder $base/ipd/spec/ipd/ff_hot "bias_ua = 10\nipd_opamp_ua = 0\nipd_bias_ua = 0\nipd_drv_ua = 0\nipd_rail_ua = 0\nipd_ua = 0\n"
lassign [generate $base] status output text
check "power-down at one corner in two runs fails" [expr {$status != 0 && [string match "*ipd at ff_hot in two runs*" $output]}]
set base [runs $work/noiact]
file delete -force $base/iact/spec/iact/ss_hot
lassign [generate $base] status output text
check "a missing active-current corner fails" [expr {$status != 0 && [string match "*no run of iact at ss_hot*" $output]}]
set base [runs $work/deadiact]
write $base/iact/spec/iact/tt/run.log "note: macro not alive (bias window or full-scale gain)\nidd_ma = 1000\n"
lassign [generate $base] status output text
check "a dead active-current run is refused" [expr {$status != 0 && [string match "*not alive*" $output]}]
set base [runs $work/nocorner]
write $base/limits.toml [string map {"name = \"ff_hot\"" "name = \"ff_cold\""} [slurp $cases/limits.toml]]
lassign [generate $base] status output text
check "limits without ff_hot fail" [expr {$status != 0 && [string match "*no corner ff_hot*" $output]}]
set base [runs $work/nolin]
file delete $base/macro/spec/mc/ss_hot_sample_2/lin.dat
lassign [generate $base] status output text
check "a sample without its sweep fails" [expr {$status != 0 && [string match "*cannot read*lin.dat*" $output]}]
set base [runs $work/garbledlin]
write $base/macro/spec/mc/ss_cold_sample_1/lin.dat " code vout_hi vout_lo\n 0 0.35 0.35\n 1 0.35 nan\n"
lassign [generate $base] status output text
check "a garbled sweep fails" [expr {$status != 0 && [string match "*not a number*" $output]}]
set base [runs $work/shortlin]
set lines [split [string trim [slurp $base/macro/spec/mc/ss_cold_sample_3/lin.dat]] \n]
write $base/macro/spec/mc/ss_cold_sample_3/lin.dat [join [lreplace $lines 100 100] \n]
lassign [generate $base] status output text
check "a sweep without one code fails" [expr {$status != 0 && [string match "*not 256*" $output]}]
set base [runs $work/deadlin]
leak_sweep $base/macro/spec/mc/ss_hot_sample_1/lin.dat 0
set text " code vout_hi vout_lo\n"
for {set k 0} {$k < 256} {incr k} {
    append text " $k 0 0\n"
}
write $base/macro/spec/mc/ss_hot_sample_1/lin.dat $text
lassign [generate $base] status output text
check "a zeroed sweep of a dead sample fails" [expr {$status != 0 && [string match "*0.1 dB*" $output]}]
set base [runs $work/flatleak]
foreach path [glob $base/macro/spec/mc/ss_cold_sample_*/lin.dat] {
    leak_sweep $path 0
}
lassign [generate $base] status output text
check "no offset in any sample fails rather than giving no leak" [expr {$status != 0 && [string match "*no leak in dBc*" $output]}]

puts "feeding db runs"
proc db_runs {base} {
    global cases
    runs $base
    write $base/config.toml "[slurp $base/config.toml]\n\[\[bench\]\]\nname = \"db\"\ndeck = \"benches/db.sp\"\n"
    foreach corner {tt ss_cold ss_hot ff_hot} {
        run_folder $base/macro/spec/db/$corner "bias_ua = 10.6\n" [slurp $cases/db/$corner.log]
    }
    return $base
}
lassign [generate [db_runs $work/db]] status output text
check "a configured db bench is written" [expr {$status == 0}]
if {$status != 0} {
    puts $output
}
set db [section $text db]
check "db names its run" [string match "Run: `signoff run signoff/fulcrum_ladder.toml`, finished *extracted ladder*" [string range $db [string first "Run:" $db] end]]
check "gain errors at every corner in order, both signs" [expr {[lrange [cells $db 35] 4 end] eq {-0.035 -0.070 -0.105 -0.014}
    && [lrange [cells $db 34] 4 end] eq {+0.034 +0.068 +0.102 +0.014}}]
check "a step past 35 is listed" [expr {[lrange [cells $db 40] 4 end] eq {+0.500 +0.500 +0.500 +0.500}}]
check "largest error up to k = 35 from the bench" [expr {[lrange [cells $db "largest absolute gain error, k 0 to 35 (dB)"] 1 end] eq {0.035 0.070 0.105 0.014}}]
check "rising steps at every corner" [expr {[lrange [cells $db "steps that raise the gain, k 0 to 63"] 1 end] eq {0 1 0 2}}]
set base [db_runs $work/dbmissing]
file delete -force $base/macro/spec/db/ss_hot
lassign [generate $base] status output text
check "a configured db bench missing a corner fails" [expr {$status != 0 && [string match "*no run of db at ss_hot*" $output]}]
set base [db_runs $work/dbgarbled]
write $base/macro/spec/db/ff_hot/post.log [string map {"err_k07_db = -0.0028" "err_k07_db = low"} [slurp $cases/db/ff_hot.log]]
lassign [generate $base] status output text
check "a garbled step fails" [expr {$status != 0 && [string match "*no figure err_k07_db*" $output]}]
set base [db_runs $work/dbsummary]
write $base/macro/spec/db/tt/post.log [string map {"db_gain_err_db = 0.035" "db_gain_err_db = 0.5"} [slurp $cases/db/tt.log]]
lassign [generate $base] status output text
check "a summary that disagrees with its rows fails" [expr {$status != 0 && [string match "*rows give*" $output]}]
set base [db_runs $work/dbcount]
write $base/macro/spec/db/ss_cold/post.log [string map {"db_rising_steps = 1" "db_rising_steps = 1.5"} [slurp $cases/db/ss_cold.log]]
lassign [generate $base] status output text
check "a rising-step count that is no count fails" [expr {$status != 0 && [string match "*not a count*" $output]}]

set base [runs $work/noramp]
file delete -force $base/code_ramp/spec/code_ramp/ss_hot
lassign [generate $base] status output text
check "a ramp missing a corner fails" [expr {$status != 0 && [string match "*no run of code_ramp at ss_hot*" $output]}]
set base [runs $work/deadramp]
write $base/macro/spec/code_ramp/ss_cold/post.log "error_lsb = 99\nerror_code = -1\nvdrv_droop_mv = 999\ndroop_code = -1\n"
lassign [generate $base] status output text
check "a ramp's failing figures fail" [expr {$status != 0 && [string match "*code_ramp at ss_cold printed its failing figure*" $output]}]
set base [runs $work/deadcharge]
write $base/code_charge/spec/code_charge/tt/run.log "note: macro not alive (bias window or full-scale gain)\nq_fall_pc = 999\nq_rise_pc = 999\n"
lassign [generate $base] status output text
check "a dead charge run is refused" [expr {$status != 0 && [string match "*not alive*" $output]}]
set base [runs $work/shallowramp]
write $base/code_ramp/spec/code_ramp/tt/post.log "error_lsb = 0.1\nerror_code = 3\nvdrv_droop_mv = 9\nlsb_mv = 1.55\n"
lassign [generate $base] status output text
check "a ramp droop below one change's step fails" [expr {$status != 0 && [string match "*no rate at tt*" $output]}]
set base [runs $work/garbledcharge]
write $base/code_charge/spec/code_charge/ff_hot/run.log "rail_kohm = 90\nq_fall_pc = lots\nq_rise_pc = 0.6\nstep_fall_mv = 12\nstep_rise_mv = 7\n"
lassign [generate $base] status output text
check "a garbled charge fails" [expr {$status != 0 && [string match "*no figure q_fall_pc*" $output]}]

set base [runs $work/novalues]
file delete $base/macro/spec/values.csv
lassign [generate $base] status output text
check "a macro run without values.csv fails" [expr {$status != 0}]

file delete -force $work
finish
