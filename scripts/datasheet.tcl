#!/usr/bin/env tclsh
# Datasheet sections from the run folders

package require json

set corners {tt ss_cold ss_hot ff_hot}
set here [file dirname [file normalize [info script]]]
set ladder_label "extracted ladder, other blocks schematic"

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

proc main {argv} {
    set options [dict create macro build/signoff/fulcrum_ladder ladder build/signoff/fl_ladder mc {} \
        psrr build/signoff/fulcrum_ladder glitch build/signoff/fulcrum_ladder twotone build/datasheet/twotone config signoff/fulcrum_ladder.toml doc doc/datasheet.md]
    while {[llength $argv] > 0} {
        set argv [lassign $argv word value]
        set name [string range $word 2 end]
        if {![string match --* $word] || ![dict exists $options $name] || $value eq ""} {
            fail "usage: datasheet.tcl \[--macro RUN\] \[--ladder RUN\] --mc RUN ... \[--psrr RUN\] \[--glitch RUN\] \[--twotone RUN\] \[--config TOML\] \[--doc FILE\]"
        }
        if {$name eq "mc"} {
            dict lappend options mc $value
        } else {
            dict set options $name $value
        }
    }
    dict with options {}
    foreach folder [list $macro $ladder $psrr $glitch $twotone {*}$mc] {
        if {![file isdirectory $folder]} {
            fail "no run folder $folder"
        }
    }

    # build each section
    set text [slurp $doc]
    set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] datasheet_results.[pid].md]
    puts "results table from $macro and $ladder"
    set text [replace_section $text results [results_section $macro $ladder $scratch]]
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
    set text [replace_section $text glitch [corner_section $glitch glitch {
        glitch_carry_low_fall_nvs "impulse, 128 to 127, VIN at VCM - 0.2 V" "nV s" %.2f
        glitch_carry_low_rise_nvs "impulse, 127 to 128, VIN at VCM - 0.2 V" "nV s" %.2f
        glitch_carry_fall_nvs "impulse, 128 to 127, VIN at VCM" "nV s" %.2f
        glitch_carry_rise_nvs "impulse, 127 to 128, VIN at VCM" "nV s" %.2f
        glitch_full_fall_nvs "impulse, 255 to 0, VIN at VCM" "nV s" %.2f
        glitch_full_rise_nvs "impulse, 0 to 255, VIN at VCM" "nV s" %.2f
        peak_carry_low_fall_mv "peak, 128 to 127, VIN at VCM - 0.2 V" mV %.1f
        peak_carry_low_rise_mv "peak, 127 to 128, VIN at VCM - 0.2 V" mV %.1f
        peak_carry_fall_mv "peak, 128 to 127, VIN at VCM" mV %.1f
        peak_carry_rise_mv "peak, 127 to 128, VIN at VCM" mV %.1f
        peak_full_fall_mv "peak, 255 to 0, VIN at VCM" mV %.1f
        peak_full_rise_mv "peak, 0 to 255, VIN at VCM" mV %.1f
        step_carry_low_fall_mv "settled step, 128 to 127, VIN at VCM - 0.2 V" mV %.3f
        step_carry_low_rise_mv "settled step, 127 to 128, VIN at VCM - 0.2 V" mV %.3f
    } $::corners]]
    puts "intermodulation from $macro and $twotone"
    set text [replace_section $text im3 [im3_section $macro $twotone]]
    puts "offset spread from $macro"
    set text [replace_section $text offset [offset_section $macro]]
    puts "area from $ladder and the schematics"
    set text [replace_section $text area [area_section $ladder $config]]
    spill $doc $text
    puts "datasheet sections written to $doc"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    main $argv
}
