#!/usr/bin/env tclsh
# README results table from the sign-off runs

# usage: results_table.tcl MACRO_RUN LADDER_RUN README
if {[llength $argv] != 3} {
    puts stderr "usage: results_table.tcl MACRO_RUN LADDER_RUN README"
    exit 2
}
lassign $argv run ladder_run readme
set corners {tt ss_cold ss_hot ff_hot}
set begin "<!-- results: written by scripts/results_table.tcl from a signoff run; do not edit -->"
set end "<!-- end of results -->"

source [file join [file dirname [file normalize [info script]]] files.tcl]

# split one CSV line, with quoted fields
proc csv_fields {line} {
    set fields {}
    while {$line ne ""} {
        if {[regexp {^"([^"]*)"(,|$)(.*)$} $line -> field -> line]
                || [regexp {^([^,]*)(,|$)(.*)$} $line -> field -> line]} {
            lappend fields $field
        } else {
            fail "unreadable CSV line: $line"
        }
    }
    return $fields
}

# read the rows of one configuration file, in order
proc read_rows {path run} {
    set rows {}
    set name ""
    set section ""
    foreach line [split [slurp $path] \n] {
        if {[regexp {^\[\[?(\w+)\]\]?} $line -> section]} {
            set name ""
        } elseif {$section eq "spec" && [regexp {^name = "([^"]+)"} $line -> name]} {
            lappend rows $name [dict create run $run]
        } elseif {$name ne "" && [regexp {^(min|max|unit|stretch|about|figure) = "?([^"#]+?)"?\s*(#.*)?$} $line -> key value]} {
            dict set rows $name $key [string trim $value]
        }
    }
    return $rows
}

# read the figures of one run, and which of its benches simulated the extracted ladder
proc read_values {run} {
    set values [dict create]
    set lines [split [string trim [slurp [file join $run spec values.csv]]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "unexpected header in values.csv of $run: [lindex $lines 0]"
    }
    foreach line [lrange $lines 1 end] {
        lassign [csv_fields $line] row where value unit netlist
        if {![string is double -strict $value]} {
            fail "row $row at $where has no number in $run: '$value'"
        }
        # a row over mismatch samples gives a value for each sample
        set corner [lindex [split $where ", "] 0]
        set samples {}
        if {[dict exists $values $row $corner]} {
            set samples [dict get $values $row $corner]
        }
        dict set values $row $corner [linsert $samples end $value]
        dict set values $row netlist $netlist
    }
    return $values
}

proc extracted_ladder {run bench} {
    foreach cells [glob -nocomplain -directory [file join $run spec $bench] */cells.spice] {
        if {[regexp -line {^\* fl_ladder, extracted} [slurp $cells]]} {
            return 1
        }
    }
    return 0
}

# benches that simulate no transistor netlist of their own, or compare a model with one
set bench_netlists [dict create \
    model "model against transistors, extracted ladder, other blocks schematic" \
    im3 "model, from block runs on the extracted ladder and schematic blocks" \
    seq_sim "RTL in Icarus" \
    seq_flow "routed layout of the stock OpenROAD flow"]

set specification [read_rows signoff/fulcrum_ladder.limits.toml $run]
set own [concat [read_rows signoff/fulcrum_ladder.toml $run] [read_rows signoff/fl_ladder.toml $ladder_run]]
set values [dict create $run [read_values $run] $ladder_run [read_values $ladder_run]]

# the value of a corner's samples that lies furthest beyond, or nearest to, its limits
proc worst {limit samples} {
    set chosen ""
    set margin ""
    foreach value $samples {
        set beyond -1e300
        if {[dict exists $limit min]} {set beyond [expr {max($beyond, [dict get $limit min] - $value)}]}
        if {[dict exists $limit max]} {set beyond [expr {max($beyond, $value - [dict get $limit max])}]}
        if {$margin eq "" || $beyond > $margin} {
            set chosen $value
            set margin $beyond
        }
    }
    return $chosen
}

# one line a row
proc table_lines {rows} {
    global corners values
    set table {}
    lappend table "| row | limit | unit | [join $corners { | }] | netlist | status |"
    lappend table "|---|---|---|[string repeat ---| [llength $corners]]---|---|"
    dict for {row limit} $rows {
        set bounds {}
        if {[dict exists $limit min]} {lappend bounds ">= [dict get $limit min]"}
        if {[dict exists $limit max]} {lappend bounds "<= [dict get $limit max]"}
        set run [dict get $limit run]
        set found [dict get $values $run]
        set cells {}
        set measured 0
        set met 1
        foreach corner $corners {
            if {[dict exists $found $row $corner]} {
                set value [worst $limit [dict get $found $row $corner]]
                lappend cells [format %.4g $value]
                incr measured
                if {[dict exists $limit min] && $value < [dict get $limit min]} {set met 0}
                if {[dict exists $limit max] && $value > [dict get $limit max]} {set met 0}
            } else {
                lappend cells ""
            }
        }
        set netlist ""
        if {$measured > 0} {
            set netlist [dict get $found $row netlist]
            set bench [lindex [split [dict get $limit figure] .] 0]
            if {[dict exists $::bench_netlists $bench]} {
                set netlist [dict get $::bench_netlists $bench]
            } elseif {[extracted_ladder $run $bench]} {
                set netlist "extracted ladder, other blocks schematic"
            }
        }
        if {$measured == 0} {
            set status "not built, pending"
        } elseif {$met && $netlist eq "schematic" && [string match *extracted* [dict get $limit about]]} {
            set status "met on the schematic, extracted ladder pending"
        } elseif {$met} {
            set status met
        } elseif {[dict exists $limit stretch]} {
            set status missed
        } else {
            set status "missed, pending"
        }
        if {[dict exists $limit stretch]} {
            append status " (stretch)"
        }
        lappend table "| $row | [join $bounds {, }] | [dict get $limit unit] | [join $cells { | }] | $netlist | $status |"
    }
    return $table
}

# worst INL and DNL over the mismatch samples of each corner
set mismatch [dict create]
foreach log [glob -nocomplain -directory [file join $run spec mc] */post.log] {
    regexp {^(.*)_sample_\d+$} [file tail [file dirname $log]] -> corner
    foreach line [split [slurp $log] \n] {
        if {[regexp {^(inl_lsb|dnl_lsb) = (\S+)$} $line -> figure value]} {
            set key $corner,$figure
            if {![dict exists $mismatch $key] || $value > [dict get $mismatch $key]} {
                dict set mismatch $key $value
            }
        }
    }
}

set stamp [clock format [file mtime [file join $run spec values.csv]] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
set table [list "Run: `signoff run signoff/fl_ladder.toml` and `signoff run signoff/fulcrum_ladder.toml`, finished $stamp." ""]
lappend table "Rows of the specification:" ""
set table [concat $table [table_lines $specification]]
lappend table "" "Rows of the project's own (the drawn core's configuration, the start-up mismatch run, the design plan's budgets and the rows of the design review):" ""
set table [concat $table [table_lines $own]]
lappend table ""
set kind [expr {[extracted_ladder $run mc] ? "extracted ladder, other blocks schematic" : "schematic"}]
lappend table "Worst of the 40 mismatch samples at each corner of linearity_yield ($kind):"
lappend table ""
lappend table "| corner | largest \\|INL\\| (LSB) | largest \\|DNL\\| (LSB) |"
lappend table "|---|---|---|"
foreach corner {ss_cold ss_hot} {
    if {![dict exists $mismatch $corner,inl_lsb] || ![dict exists $mismatch $corner,dnl_lsb]} {
        fail "no mismatch samples at $corner in $run"
    }
    lappend table [format "| %s | %.3f | %.3f |" $corner [dict get $mismatch $corner,inl_lsb] [dict get $mismatch $corner,dnl_lsb]]
}

# replace the section between the markers
set text [slurp $readme]
set first [string first $begin $text]
set last [string first $end $text]
if {$first < 0 || $last < $first} {
    fail "no results markers in $readme"
}
set text "[string range $text 0 [expr {$first - 1}]]$begin\n[join $table \n]\n$end[string range $text [expr {$last + [string length $end]}] end]"
set channel [open $readme w]
puts -nonewline $channel $text
close $channel
puts "results table written to $readme"
