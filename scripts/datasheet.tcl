#!/usr/bin/env tclsh
# Datasheet sections from the run folders

package require json

set corners {tt ss_cold ss_hot ff_hot}
set here [file dirname [file normalize [info script]]]
set ladder_label "extracted ladder, other blocks schematic"

source [file join $here .. benches measure columns.tcl]

# columns.tcl brings its own fail, which exits 1, so the report scripts' is taken again
source [file join $here files.tcl]

# Run folders

# the command that made a run folder, and when it finished
# A sign-off run names itself in report.json, and every other run keeps its command in command.txt.
proc run_label {folder} {
    set values [file join $folder spec values.csv]
    set report [file join $folder report.json]
    set record [file join $folder command.txt]
    if {[file isfile $record]} {
        set command [string trim [slurp $record]]
    } elseif {[file isfile $report]} {
        set name [dict get [json::json2dict [slurp $report]] name]
        set command "signoff run signoff/$name.toml"
    } else {
        fail "$folder has neither command.txt nor report.json, so its run is unknown"
    }
    if {$command eq ""} {
        fail "$record is empty"
    }
    foreach path [list $values $report $record] {
        if {[file isfile $path]} {
            set stamp [clock format [file mtime $path] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
            return "`$command`, finished $stamp"
        }
    }
}

# the netlist that a bench ran on, from the cells it was given
proc netlist_of {folder bench} {
    set lists [glob -nocomplain -directory [file join $folder spec $bench] */cells.spice]
    if {[llength $lists] == 0} {
        fail "no runs of $bench in $folder"
    }
    foreach cells $lists {
        if {[regexp -line {^\* fl_ladder, extracted} [slurp $cells]]} {
            return $::ladder_label
        }
    }
    return schematic
}

# every "name = number" line of a log, a list of values for each name
proc read_figures {path} {
    set figures [dict create]
    foreach line [split [slurp $path] \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] && [string is double -strict $value]} {
            dict lappend figures $name [expr {double($value)}]
        }
    }
    return $figures
}

# the figures of one run of a bench, from the deck's log and the post script's
# A command bench logs to command.log in place of run.log.
# A dead macro prints failing figures, so its run is refused here rather than quoted.
proc run_figures {folder} {
    set figures [dict create]
    set main [expr {[file isfile [file join $folder command.log]] ? "command.log" : "run.log"}]
    foreach log [list $main post.log] {
        set path [file join $folder $log]
        if {$log eq $main || [file isfile $path]} {
            if {[string match "*note: macro not alive*" [slurp $path]]} {
                fail "$path: the macro was not alive"
            }
            dict for {name values} [read_figures $path] {
                foreach value $values {
                    dict lappend figures $name $value
                }
            }
        }
    }
    return $figures
}

# one figure, printed exactly once
proc figure {figures name where} {
    if {![dict exists $figures $name]} {
        fail "no figure $name in $where"
    }
    set values [lsort -unique -real [dict get $figures $name]]
    if {[llength $values] != 1} {
        fail "$name has several values in $where: $values"
    }
    return [lindex $values 0]
}

# figures of a bench at each corner that the run holds
proc corner_figures {folder bench} {
    set found [dict create]
    foreach directory [glob -nocomplain -types d -directory [file join $folder spec $bench] *] {
        set corner [file tail $directory]
        if {![string match *_sample_* $corner]} {
            dict set found $corner [run_figures $directory]
        }
    }
    return $found
}

# figures of every mismatch sample, by corner
proc sample_figures {folder bench} {
    set found [dict create]
    foreach directory [glob -nocomplain -types d -directory [file join $folder spec $bench] *_sample_*] {
        if {![regexp {^(\w+)_sample_(\d+)$} [file tail $directory] -> corner sample]} {
            fail "unexpected sample folder $directory"
        }
        dict set found $corner $sample [run_figures $directory]
    }
    return $found
}

# Statistics

proc median {values} {
    if {[llength $values] == 0} {
        fail "median of no values"
    }
    set sorted [lsort -real $values]
    set count [llength $sorted]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

# smallest, median and largest
proc spread {values} {
    set sorted [lsort -real $values]
    return [list [lindex $sorted 0] [median $sorted] [lindex $sorted end]]
}

# Area from a schematic

# a SPICE number with its scale suffix
proc spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $text -> mantissa suffix]} {
        fail "'$text' is not a plain SPICE number"
    }
    set scale 1.0
    if {$suffix ne ""} {
        set scale [dict get $scales [string tolower $suffix]]
    }
    return [expr {$mantissa * $scale}]
}

# the subcircuits of a netlist: each a list of instances, {model parameters}
proc read_subckts {path} {
    set lines {}
    foreach line [split [slurp $path] \n] {
        set line [string trim [lindex [split $line \$] 0]]
        if {$line eq "" || [string match {\**} $line]} {
            continue
        }
        if {[string match {+*} $line]} {
            if {[llength $lines] == 0} {
                fail "$path: a continuation line opens the file"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set subckts [dict create]
    set current ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        switch -glob -- [lindex $words 0] {
            .subckt {
                set current [lindex $words 1]
                dict set subckts $current {}
            }
            .ends {
                set current ""
            }
            x* {
                if {$current eq ""} {
                    fail "$path: instance outside a subcircuit: $line"
                }
                set nodes {}
                set parameters [dict create]
                foreach word [lrange $words 1 end] {
                    if {[regexp {^(\w+)=(.+)$} $word -> key value]} {
                        dict set parameters $key $value
                    } elseif {[dict size $parameters] == 0} {
                        lappend nodes $word
                    } else {
                        fail "$path: unreadable instance: $line"
                    }
                }
                if {[llength $nodes] < 2} {
                    fail "$path: instance without a model: $line"
                }
                dict lappend subckts $current [list [lindex $nodes end] $parameters]
            }
            .* {}
            default {
                fail "$path: only kit devices and subcircuits are counted, not: $line"
            }
        }
    }
    return $subckts
}

# drawn area of one kit device in um2, w x l times m
# In this kit w is the total width of all fingers, so ng does not multiply the area.
proc device_area {model parameters} {
    if {$model ni {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos rppd rsil rhigh cap_cmim cap_rfcmim}} {
        return ""
    }
    foreach key {w l} {
        if {![dict exists $parameters $key]} {
            fail "$model without $key"
        }
    }
    set multiplier 1.0
    if {[dict exists $parameters m]} {
        set multiplier [spice_number [dict get $parameters m]]
    }
    return [expr {[spice_number [dict get $parameters w]] * [spice_number [dict get $parameters l]] * $multiplier * 1e12}]
}

# summed device area of a subcircuit and everything below it
proc cell_area {subckts cell {depth 0}} {
    if {$depth > 20} {
        fail "subcircuit $cell nests too deep"
    }
    if {![dict exists $subckts $cell]} {
        fail "no subcircuit $cell"
    }
    set total 0.0
    foreach instance [dict get $subckts $cell] {
        lassign $instance model parameters
        set area [device_area $model $parameters]
        if {$area eq ""} {
            if {![dict exists $subckts $model]} {
                fail "$cell holds $model, which is neither a kit device nor a subcircuit of its file"
            }
            set multiplier 1.0
            if {[dict exists $parameters m]} {
                set multiplier [spice_number [dict get $parameters m]]
            }
            set area [expr {$multiplier * [cell_area $subckts $model [expr {$depth + 1}]]}]
        }
        set total [expr {$total + $area}]
    }
    return $total
}

# the blocks of a configuration, their schematics, and which of them are drawn
proc config_cells {path} {
    set cells {}
    set pattern ""
    set drawn {}
    set section ""
    set name ""
    foreach line [split [slurp $path] \n] {
        if {[regexp {^\[\[?(\w+)\]\]?} $line -> section]} {
            set name ""
        } elseif {$section eq "library" && [regexp {^cells = \[(.*)\]} $line -> list]} {
            set cells [regexp -all -inline {\w+} $list]
        } elseif {$section eq "library" && [regexp {^schematic = "([^"]+)"} $line -> pattern]} {
        } elseif {$section eq "cell" && [regexp {^name = "(\w+)"} $line -> name]} {
        } elseif {$section eq "cell" && $name ne "" && [regexp {^layout = } $line]} {
            lappend drawn $name
        }
    }
    if {[llength $cells] == 0 || ![string match "*{cell}*" $pattern]} {
        fail "$path has no \[library\] cells and schematic"
    }
    return [list $cells $pattern $drawn]
}

# Sections of the document

proc replace_section {text name lines} {
    set begin "<!-- datasheet $name: written by scripts/datasheet.tcl; do not edit -->"
    set end "<!-- end of $name -->"
    set first [string first $begin $text]
    set last [string first $end $text]
    if {$first < 0 || $last < $first} {
        fail "no markers of section $name"
    }
    return "[string range $text 0 [expr {$first - 1}]]$begin\n[join $lines \n]\n$end[string range $text [expr {$last + [string length $end]}] end]"
}

# the results table, written by results_table.tcl into a scratch copy of its markers
proc results_section {macro ladder scratch} {
    set begin "<!-- results: written by scripts/results_table.tcl from a signoff run; do not edit -->"
    set end "<!-- end of results -->"
    spill $scratch "$begin\n$end\n"
    if {[catch {exec tclsh [file join $::here results_table.tcl] $macro $ladder $scratch 2>@1} output]} {
        file delete $scratch
        fail "results_table.tcl: $output"
    }
    set text [slurp $scratch]
    file delete $scratch
    set first [expr {[string first $begin $text] + [string length $begin] + 1}]
    set last [expr {[string first $end $text] - 2}]
    return [split [string range $text $first $last] \n]
}

# worst and median relative bits of each corner, from the mismatch runs
proc bits_section {folders} {
    global corners
    set rows [dict create]
    foreach folder $folders {
        dict for {corner samples} [sample_figures $folder mc] {
            if {[dict exists $rows $corner]} {
                fail "mismatch samples at $corner in two runs"
            }
            set bits [dict values [dict map {sample figures} $samples {figure $figures rel_bits "$folder, $corner sample $sample"}]]
            dict set rows $corner [list $bits [run_label $folder] [netlist_of $folder mc]]
        }
    }
    set lines [list "| corner | worst (bits) | median (bits) | samples | run | netlist |" "|---|---|---|---|---|---|"]
    foreach corner $corners {
        if {![dict exists $rows $corner]} {
            fail "no mismatch samples at $corner"
        }
        lassign [dict get $rows $corner] bits label netlist
        lassign [spread $bits] worst middle
        lappend lines [format "| %s | %.2f | %.2f | %d | %s | %s |" $corner $worst $middle [llength $bits] $label $netlist]
    }
    return $lines
}

# List the glitch table's rows, every step in each pass of DN, then the settled carry steps
proc glitch_rows {} {
    set steps {
        carry_low_fall "128 to 127, VIN at VCM - 0.2 V"
        carry_low_rise "127 to 128, VIN at VCM - 0.2 V"
        carry_fall "128 to 127, VIN at VCM"
        carry_rise "127 to 128, VIN at VCM"
        full_fall "255 to 0, VIN at VCM"
        full_rise "0 to 255, VIN at VCM"
    }
    set rows {}
    foreach {kind prefix unit format} {impulse glitch "nV s" %.2f peak peak mV %.1f} {
        foreach {run label} {aligned "DN aligned" late "DN late" early "DN early"} {
            foreach {step text} $steps {
                set suffix [expr {$kind eq "impulse" ? "nvs" : "mv"}]
                lappend rows ${prefix}_${step}_${run}_$suffix "$kind, $text, $label" $unit $format
            }
        }
    }
    lappend rows step_carry_low_fall_aligned_mv "settled step, 128 to 127, VIN at VCM - 0.2 V" mV %.3f
    lappend rows step_carry_low_rise_aligned_mv "settled step, 127 to 128, VIN at VCM - 0.2 V" mV %.3f
    return $rows
}

# a table of chosen figures of a bench over its corners
proc corner_section {folder bench rows wanted} {
    set found [corner_figures $folder $bench]
    set header "| figure | unit |"
    set rule "|---|---|"
    foreach corner $wanted {
        if {![dict exists $found $corner]} {
            fail "no run of $bench at $corner in $folder"
        }
        append header " $corner |"
        append rule "---|"
    }
    set lines [list "Run: [run_label $folder]. Netlist: [netlist_of $folder $bench]." "" $header $rule]
    foreach {name label unit format} $rows {
        set line "| $label | $unit |"
        foreach corner $wanted {
            set value [figure [dict get $found $corner] $name "$bench at $corner"]
            if {$value >= 999} {
                fail "$bench at $corner printed its failing figure for $name"
            }
            append line " [format $format $value] |"
        }
        lappend lines $line
    }
    return $lines
}

# spread of the code-dependent output offset over the samples of each ss corner
proc offset_section {folder} {
    set found [sample_figures $folder mc]
    set lines [list "Run: [run_label $folder]. Netlist: [netlist_of $folder mc]." ""]
    lappend lines "| corner | samples | smallest (mV) | median (mV) | largest (mV) | largest single-ended INL (LSB) |" "|---|---|---|---|---|---|"
    foreach corner {ss_cold ss_hot} {
        if {![dict exists $found $corner]} {
            fail "no mismatch samples at $corner in $folder"
        }
        set spans {}
        set single {}
        dict for {sample figures} [dict get $found $corner] {
            lappend spans [figure $figures offset_span_mv "$corner sample $sample"]
            lappend single [figure $figures inl_se_lsb "$corner sample $sample"]
        }
        lassign [spread $spans] least middle most
        lappend lines [format "| %s | %d | %.2f | %.2f | %.2f | %.2f |" $corner [llength $spans] $least $middle $most [tcl::mathfunc::max {*}$single]]
    }
    return $lines
}

# two-tone intermodulation of the model at every corner, and of the transistors where they ran
proc im3_section {macro twotone} {
    set model [corner_figures $macro im3]
    set transistors [corner_figures $twotone twotone]
    set lines [list "Model: [run_label $macro], the im3 row. Transistors: [run_label $twotone], [netlist_of $twotone twotone]." ""]
    lappend lines "| netlist | [join $::corners { | }] |" "|---|[string repeat ---| [llength $::corners]]"
    foreach {label found bench} [list model $model im3 transistors $transistors twotone] {
        set line "| $label |"
        foreach corner $::corners {
            if {[dict exists $found $corner]} {
                set value [figure [dict get $found $corner] im3_dbc "$bench at $corner"]
                append line [format " %.1f dBc |" $value]
            } elseif {$bench eq "im3"} {
                fail "no run of im3 at $corner in $macro"
            } else {
                append line " not run |"
            }
        }
        lappend lines $line
    }
    return $lines
}

# drawn area of the core and summed device areas of the other blocks
proc area_section {ladder config} {
    lassign [config_cells $config] cells pattern drawn
    set report [json::json2dict [slurp [file join $ladder report.json]]]
    set lines [list "| block | area (um2) | from |" "|---|---|---|"]
    set total 0.0
    foreach block $cells {
        if {$block in $drawn} {
            if {![dict exists $report figures $block.area_um2]} {
                fail "no figure $block.area_um2 in [file join $ladder report.json]"
            }
            set area [dict get $report figures $block.area_um2]
            set from "drawn layout, [run_label $ladder]"
        } else {
            set schematic [string map [list "{cell}" $block] $pattern]
            set area [cell_area [read_subckts $schematic] $block]
            set from "estimate from the schematic ($schematic), not a layout"
        }
        set total [expr {$total + $area}]
        lappend lines [format "| %s | %.1f | %s |" $block $area $from]
    }
    lappend lines [format "| all analog blocks | %.1f | drawn core plus the estimates, without wiring or the sequencer |" $total]
    return $lines
}

# Configuration files

# the corners of a limits file, each a dict of its keys
proc config_corners {path} {
    set corners {}
    set inside 0
    foreach line [split [slurp $path] \n] {
        if {[regexp {^\[\[corner\]\]} $line]} {
            set inside 1
            lappend corners [dict create]
        } elseif {[regexp {^\[} $line]} {
            set inside 0
        } elseif {$inside && [regexp {^(\w+)\s*=\s*("[^"]*"|[^\s#]+)} $line -> key value]} {
            lset corners end [dict merge [lindex $corners end] [dict create $key [string trim $value \"]]]
        }
    }
    return $corners
}

# the bench names of a configuration
proc config_benches {path} {
    set benches {}
    set section ""
    foreach line [split [slurp $path] \n] {
        if {[regexp {^\[\[?(\w+)\]\]?} $line -> section]} {
        } elseif {$section eq "bench" && [regexp {^name = "(\w+)"} $line -> name]} {
            lappend benches $name
        }
    }
    return $benches
}

# figures of a bench at each corner, merged from several runs
# A corner found in two runs is refused, because the table could name only one of them.
proc merged_figures {folders bench} {
    set found [dict create]
    foreach folder $folders {
        dict for {corner figures} [corner_figures $folder $bench] {
            if {[dict exists $found $corner]} {
                fail "$bench at $corner in two runs, [dict get $found $corner folder] and $folder"
            }
            dict set found $corner [dict create folder $folder figures $figures]
        }
    }
    return $found
}

# Corners

proc corners_section {limits} {
    set lines [list "From the corners of $limits." "" \
        "| corner | MOS | VDD (V) | temperature (C) | resistors | capacitors |" "|---|---|---|---|---|---|"]
    set named [dict create]
    foreach corner [config_corners $limits] {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                fail "a corner of $limits has no $key"
            }
        }
        set passives {}
        foreach key {res cap} {
            lappend passives [expr {[dict exists $corner $key] ? [dict get $corner $key] : "typical"}]
        }
        dict set named [dict get $corner name] 1
        lappend lines [format "| %s | %s | %s | %s | %s | %s |" [dict get $corner name] [dict get $corner process] \
            [dict get $corner vdd] [dict get $corner temp] {*}$passives]
    }
    foreach corner $::corners {
        if {![dict exists $named $corner]} {
            fail "no corner $corner in $limits"
        }
    }
    return $lines
}

# Supply current

# one table of chosen figures over the corners, each corner taken from whichever run holds it
proc merged_rows {found bench rows} {
    set lines [list "| figure | unit | [join $::corners { | }] |" "|---|---|[string repeat ---| [llength $::corners]]"]
    foreach {name label unit scale format} $rows {
        set line "| $label | $unit |"
        foreach corner $::corners {
            if {![dict exists $found $corner]} {
                fail "no run of $bench at $corner"
            }
            set value [figure [dict get $found $corner figures] $name "$bench at $corner"]
            append line " [format $format [expr {$value * $scale}]] |"
        }
        lappend lines $line
    }
    return $lines
}

# the runs that a merged table came from, with the corners of each
proc merged_label {found bench} {
    set runs [dict create]
    foreach corner $::corners {
        if {![dict exists $found $corner]} {
            fail "no run of $bench at $corner"
        }
        dict lappend runs [dict get $found $corner folder] $corner
    }
    set parts {}
    dict for {folder held} $runs {
        lappend parts "[run_label $folder] ([join $held {, }])"
    }
    set netlists [lsort -unique [lmap folder [dict keys $runs] {netlist_of $folder $bench}]]
    if {[llength $netlists] != 1} {
        fail "the runs of $bench simulated different netlists: [join $netlists {, }]"
    }
    return "Run: [join $parts {, and }]. Netlist: [lindex $netlists 0]."
}

proc current_section {iact ipd} {
    set active [merged_figures $iact iact]
    set lines [list "Active, full-scale code, DC input. [merged_label $active iact]" ""]
    lappend lines {*}[merged_rows $active iact {
        idd_ma "total" uA 1000 %.1f
        iact_opamp_ua "fl_opamp" uA 1 %.1f
        bias_ua "fl_bias" uA 1 %.1f
        iact_drv_ua "fl_drivers, fl_switches and fl_rail (VDRV)" uA 1 %.4f
    }]
    set down [merged_figures $ipd ipd]
    lappend lines "" "Power-down, averaged from 20 to 25 us after PD rises. [merged_label $down ipd]" ""
    lappend lines {*}[merged_rows $down ipd {
        ipd_ua "total" nA 1000 %.2f
        ipd_opamp_ua "fl_opamp" nA 1000 %.2f
        ipd_bias_ua "fl_bias" nA 1000 %.2f
        ipd_drv_ua "fl_drivers, fl_switches and fl_rail (VDRV)" nA 1000 %.2f
        ipd_rail_ua "of which fl_rail's capacitor" nA 1000 %.2f
    }]
    return $lines
}

# Code rate

# Refuse a run that printed a bench's failing figure, given as pairs of name and failing value
proc check_failing {found bench failing} {
    dict for {corner entry} $found {
        foreach {name value} $failing {
            if {[figure [dict get $entry figures] $name "$bench at $corner"] >= $value} {
                fail "$bench at $corner printed its failing figure for $name"
            }
        }
    }
}

# charge of the full-scale changes, the ramp's droop and error, and the rate derived from both
# Full-scale changes at a rate f draw (q_fall + q_rise) / 2 x f through the rail's resistance, and each
# change steps VDRV down once more, so the rate at which the mean droop plus the larger step equals the
# ramp's droop keeps VDRV at or above the ramp's lowest level.
proc code_rate_section {ramp charge} {
    set charges [merged_figures $charge code_charge]
    set ramps [merged_figures $ramp code_ramp]
    check_failing $charges code_charge {q_fall_pc 999 q_rise_pc 999 step_fall_mv 999 step_rise_mv 999}
    check_failing $ramps code_ramp {error_lsb 99 vdrv_droop_mv 999}

    set lines [list "Full-scale code changes, VIN at VCM - 0.2 V. [merged_label $charges code_charge]" ""]
    lappend lines {*}[merged_rows $charges code_charge {
        q_fall_pc "charge drawn from VDRV, 255 to 0" pC 1 %.3f
        q_rise_pc "charge drawn from VDRV, 0 to 255" pC 1 %.3f
        step_fall_mv "step of VDRV, 255 to 0" mV 1 %.1f
        step_rise_mv "step of VDRV, 0 to 255" mV 1 %.1f
        rail_kohm "fl_rail's resistance" kohm 1 %.1f
    }]
    lappend lines "" "Gain ramp from 0 to 255, one code every 100 ns, VIN at VCM - 0.2 V. [merged_label $ramps code_ramp]" ""
    lappend lines {*}[merged_rows $ramps code_ramp {
        vdrv_droop_mv "largest droop of VDRV" mV 1 %.1f
        error_lsb "largest error at a step's end" LSB 1 %.3f
        error_code "code of the largest error" "" 1 %.0f
        lsb_mv "LSB" mV 1 %.4f
    }]

    set line "| sustained rate of full-scale changes | MHz |"
    foreach corner $::corners {
        set found [dict get $charges $corner figures]
        set where "code_charge at $corner"
        set charge_pc [expr {([figure $found q_fall_pc $where] + [figure $found q_rise_pc $where]) / 2}]
        set step_mv [expr {max([figure $found step_fall_mv $where], [figure $found step_rise_mv $where])}]
        set resistance [figure $found rail_kohm $where]
        set droop_mv [figure [dict get $ramps $corner figures] vdrv_droop_mv "code_ramp at $corner"]
        if {$charge_pc <= 0 || $resistance <= 0 || $droop_mv <= $step_mv} {
            fail "no rate at $corner: charge $charge_pc pC, resistance $resistance kohm, droop $droop_mv mV against a step of $step_mv mV"
        }
        append line [format " %.2f |" [expr {($droop_mv - $step_mv) / ($charge_pc * $resistance)}]]
    }
    lappend lines "" "Derived from both tables, the rate at which full-scale changes droop VDRV as far as the ramp does:" "" \
        "| figure | unit | [join $::corners { | }] |" "|---|---|[string repeat ---| [llength $::corners]]" $line
    return $lines
}

# Carrier leak

set leak_codes {1 2 4 8 16 32 64 128 255}
set tone_v 0.2

# output offset of one sample at every code against code 0, mid(c) - mid(0) in volts
# A dead sample's record is zeroed or its swing shrunk, so a full-scale gain more than 0.1 dB off
# the ideal refuses it rather than quoting its offsets.
proc sample_offsets {path} {
    set sweep [read_sweep $path]
    if {[dict size $sweep] != 256} {
        fail "$path holds [dict size $sweep] codes, not 256"
    }
    lassign [dict get $sweep 255] high low
    set swing [expr {abs($high - $low)}]
    set ideal [expr {0.4 * 255.0 / 256 * 20 / 20.2}]
    if {$swing == 0 || abs(20 * log10($swing / $ideal)) > 0.1} {
        fail [format "%s: full-scale swing %.4g V lies more than 0.1 dB off %.4g V" $path $swing $ideal]
    }
    lassign [dict get $sweep 0] high low
    set zero [expr {($high + $low) / 2}]
    set offsets {}
    for {set code 0} {$code < 256} {incr code} {
        lassign [dict get $sweep $code] high low
        lappend offsets [expr {($high + $low) / 2 - $zero}]
    }
    return $offsets
}

# largest |offset| over the samples at every code, {volts sample} for each code
proc worst_offsets {samples} {
    if {[dict size $samples] == 0} {
        fail "no samples to take the worst of"
    }
    set worst {}
    for {set code 0} {$code < 256} {incr code} {
        set largest -1.0
        set which ""
        dict for {sample offsets} $samples {
            set value [expr {abs([lindex $offsets $code])}]
            if {$value > $largest} {
                set largest $value
                set which $sample
            }
        }
        lappend worst [list $largest $which]
    }
    return $worst
}

# leak of an offset in dBc against a tone of the given peak
proc leak_dbc {offset reference} {
    if {$offset <= 0 || $reference <= 0} {
        fail "no leak in dBc for an offset of $offset V against $reference V"
    }
    return [expr {20 * log10($offset / $reference)}]
}

# leak against a full-scale tone and against the signal at each listed code, worst of the samples
proc leak_section {folder} {
    global leak_codes tone_v
    set worst [dict create]
    set counts {}
    foreach corner {ss_cold ss_hot} {
        set samples [dict create]
        foreach directory [glob -nocomplain -types d -directory [file join $folder spec mc] ${corner}_sample_*] {
            if {![regexp {_sample_(\d+)$} $directory -> sample]} {
                fail "unexpected sample folder $directory"
            }
            dict set samples $sample [sample_offsets [file join $directory lin.dat]]
        }
        if {[dict size $samples] == 0} {
            fail "no mismatch samples at $corner in $folder"
        }
        dict set worst $corner [worst_offsets $samples]
        lappend counts "[dict size $samples] at $corner"
    }

    set lines [list "Run: [run_label $folder]. Netlist: [netlist_of $folder mc]. Samples: [join $counts {, }]." ""]
    set header "| code |"
    set rule "|---|"
    foreach corner {ss_cold ss_hot} {
        append header " $corner offset (mV) | $corner against full scale (dBc) | $corner against the signal (dBc) |"
        append rule "---|---|---|"
    }
    lappend lines $header $rule
    foreach code $leak_codes {
        set line "| $code |"
        foreach corner {ss_cold ss_hot} {
            set offset [lindex [dict get $worst $corner] $code 0]
            append line [format " %.3f | %.1f | %.1f |" [expr {1000 * $offset}] [leak_dbc $offset $tone_v] \
                [leak_dbc $offset [expr {$tone_v * $code / 256.0}]]]
        }
        lappend lines $line
    }

    # worst over every code, against each reference
    set line "| largest, codes 1 to 255 |"
    foreach corner {ss_cold ss_hot} {
        set full 0
        set relative 1
        for {set code 1} {$code < 256} {incr code} {
            set offset [lindex [dict get $worst $corner] $code 0]
            if {$offset > [lindex [dict get $worst $corner] $full 0]} {
                set full $code
            }
            if {$offset / $code > [lindex [dict get $worst $corner] $relative 0] / $relative} {
                set relative $code
            }
        }
        set offset [lindex [dict get $worst $corner] $full 0]
        set signal [lindex [dict get $worst $corner] $relative 0]
        append line [format " %.3f (code %d) | %.1f (code %d) | %.1f (code %d) |" [expr {1000 * $offset}] $full \
            [leak_dbc $offset $tone_v] $full [leak_dbc $signal [expr {$tone_v * $relative / 256.0}]] $relative]
    }
    lappend lines $line
    return $lines
}

# dB-linear decoding

# the code of step k, round(256 x 2^(-k/12)) with 255 at k = 0
proc db_code {k} {
    if {![string is integer -strict $k] || $k < 0 || $k > 63} {
        fail "step $k lies outside 0 to 63"
    }
    if {$k == 0} {
        return 255
    }
    return [expr {int(round(256 * pow(2, -$k / 12.0)))}]
}

# nominal attenuation of step k, 1/12 octave a step
proc db_nominal {k} {
    return [expr {$k * 20 * log10(2) / 12}]
}

# gain of the decoded code against the nominal grid, in dB
proc db_quantisation {k} {
    return [expr {20 * log10([db_code $k] / 256.0) + [db_nominal $k]}]
}

# a signed figure in dB to 1 mdB, without a negative zero
proc signed_db {value} {
    if {abs($value) < 5e-4} {
        set value 0.0
    }
    return [format %+.3f $value]
}

# every step with its code, the decoder's error and the measured gain error at each corner
proc db_section {folder config} {
    set measured [expr {"db" in [config_benches $config]}]
    if {$measured} {
        set found [corner_figures $folder db]
        foreach corner $::corners {
            if {![dict exists $found $corner]} {
                fail "no run of db at $corner in $folder"
            }
        }
        set lines [list "Run: [run_label $folder]. Netlist: [netlist_of $folder db]." ""]
    } else {
        set lines [list "Measured columns: no db bench is configured in $config, so none is run." ""]
    }

    set header "| k | code | nominal attenuation (dB) | quantisation error (dB) |"
    set rule "|---|---|---|---|"
    foreach corner $::corners {
        append header " gain error, $corner (dB) |"
        append rule "---|"
    }
    lappend lines $header $rule
    set largest [dict create]
    for {set k 0} {$k < 64} {incr k} {
        set line [format "| %d | %d | %.2f | %s |" $k [db_code $k] [db_nominal $k] [signed_db [db_quantisation $k]]]
        foreach corner $::corners {
            if {$measured} {
                set error [figure [dict get $found $corner] [format err_k%02d_db $k] "db at $corner"]
                append line " [signed_db $error] |"
                if {$k <= 35 && (![dict exists $largest $corner] || abs($error) > [dict get $largest $corner])} {
                    dict set largest $corner [expr {abs($error)}]
                }
            } else {
                append line " not run |"
            }
        }
        lappend lines $line
    }
    if {!$measured} {
        return $lines
    }

    # the bench's own summary, which must agree with its rows
    lappend lines "" "| figure | [join $::corners { | }] |" "|---|[string repeat ---| [llength $::corners]]"
    set errors "| largest absolute gain error, k 0 to 35 (dB) |"
    set rising "| steps that raise the gain, k 0 to 63 |"
    foreach corner $::corners {
        set figures [dict get $found $corner]
        set summary [figure $figures db_gain_err_db "db at $corner"]
        if {abs($summary - [dict get $largest $corner]) > 1e-4} {
            fail "db at $corner: db_gain_err_db = $summary, but its rows give [dict get $largest $corner]"
        }
        set steps [figure $figures db_rising_steps "db at $corner"]
        if {$steps != round($steps) || $steps < 0} {
            fail "db at $corner: db_rising_steps = $steps is not a count"
        }
        append errors [format " %.3f |" $summary]
        append rising [format " %d |" [expr {int($steps)}]]
    }
    lappend lines $errors $rising
    return $lines
}

proc main {argv} {
    set options [dict create macro build/signoff/fulcrum_ladder ladder build/signoff/fl_ladder mc {} iact {} ipd {} ramp {} charge {} \
        psrr build/signoff/fulcrum_ladder glitch build/signoff/fulcrum_ladder twotone build/datasheet/twotone \
        config signoff/fulcrum_ladder.toml limits signoff/fulcrum_ladder.limits.toml doc doc/datasheet.md]
    set lists {mc iact ipd ramp charge}
    while {[llength $argv] > 0} {
        set argv [lassign $argv word value]
        set name [string range $word 2 end]
        if {![string match --* $word] || ![dict exists $options $name] || $value eq ""} {
            fail "usage: datasheet.tcl \[--macro RUN\] \[--ladder RUN\] --mc RUN ... --iact RUN ... --ipd RUN ... --ramp RUN ... --charge RUN ... \[--psrr RUN\] \[--glitch RUN\] \[--twotone RUN\] \[--config TOML\] \[--limits TOML\] \[--doc FILE\]"
        }
        if {$name in $lists} {
            dict lappend options $name $value
        } else {
            dict set options $name $value
        }
    }
    dict with options {}
    foreach name $lists {
        if {[llength [dict get $options $name]] == 0} {
            fail "no --$name run given"
        }
    }
    foreach folder [list $macro $ladder $psrr $glitch $twotone {*}$mc {*}$iact {*}$ipd {*}$ramp {*}$charge] {
        if {![file isdirectory $folder]} {
            fail "no run folder $folder"
        }
    }

    # build each section
    set text [slurp $doc]
    set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] datasheet_results.[pid].md]
    puts "results table from $macro and $ladder"
    set text [replace_section $text results [results_section $macro $ladder $scratch]]
    puts "corners from $limits"
    set text [replace_section $text corners [corners_section $limits]]
    puts "supply current from $iact and $ipd"
    set text [replace_section $text current [current_section $iact $ipd]]
    puts "relative bits from $macro and $mc"
    set text [replace_section $text bits [bits_section [list $macro {*}$mc]]]
    puts "supply rejection from $psrr"
    set text [replace_section $text psrr [corner_section $psrr psrr {
        psrr_code0_100k_db "code 0, 100 kHz" dB %.1f
        psrr_code0_1meg_db "code 0, 1 MHz" dB %.1f
        psrr_code255_100k_db "code 255, 100 kHz" dB %.1f
        psrr_code255_1meg_db "code 255, 1 MHz" dB %.1f
    } $::corners]]
    puts "glitch from $glitch"
    set text [replace_section $text glitch [corner_section $glitch glitch [glitch_rows] $::corners]]
    puts "code rate from $charge and $ramp"
    set text [replace_section $text rate [code_rate_section $ramp $charge]]
    puts "intermodulation from $macro and $twotone"
    set text [replace_section $text im3 [im3_section $macro $twotone]]
    puts "offset spread from $macro"
    set text [replace_section $text offset [offset_section $macro]]
    puts "carrier leak from the samples' sweeps in $macro"
    set text [replace_section $text leak [leak_section $macro]]
    puts "dB-linear steps from $macro"
    set text [replace_section $text db [db_section $macro $config]]
    puts "area from $ladder and the schematics"
    set text [replace_section $text area [area_section $ladder $config]]
    spill $doc $text
    puts "datasheet sections written to $doc"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    main $argv
}
