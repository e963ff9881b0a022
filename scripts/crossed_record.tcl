#!/usr/bin/env tclsh
# Record of the crossed-corner run

source [file join [file dirname [file normalize [info script]]] files.tcl]

proc usage {} {
    fail "usage: crossed_record.tcl --values CSV --runs DIR --limits TOML... --corners-file TOML\
--corners A,B --benches \"B1 B2\" --command TEXT --status N --log FILE --out FILE"
}

# read the options
set options {values {} runs {} limits {} corners-file {} corners {} benches {} command {} status {} log {} out {}}
set remaining $argv
while {[llength $remaining] > 0} {
    set remaining [lassign $remaining flag]
    if {![string match --* $flag] || [llength $remaining] == 0} {
        usage
    }
    set key [string range $flag 2 end]
    if {![dict exists $options $key]} {
        fail "unknown option $flag"
    }
    set remaining [lassign $remaining value]
    if {$key eq "limits"} {
        dict lappend options limits $value
    } else {
        dict set options $key $value
    }
}
dict for {key value} $options {
    if {$value eq ""} {
        fail "missing --$key"
    }
}
set status [dict get $options status]
if {![string is integer -strict $status]} {
    fail "--status must be an integer, not '$status'"
}

# Parse the [[TABLE]] entries of a TOML file into a list of dicts
# Only flat keys with a string, number or boolean value are kept, which is all the
# spec and corner entries use; any other line inside such an entry is an error.
proc toml_tables {path table} {
    set entries {}
    set inside 0
    set current {}
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[string index $line 0] eq "\["} {
            if {$inside} {
                lappend entries $current
            }
            set inside [expr {$line eq "\[\[$table\]\]"}]
            set current {}
            continue
        }
        if {!$inside} {
            continue
        }
        if {[regexp {^([A-Za-z_]+)\s*=\s*"([^"]*)"\s*(#.*)?$} $line -> key value]} {
            dict set current $key $value
        } elseif {[regexp {^([A-Za-z_]+)\s*=\s*([-+0-9.eE]+|true|false)\s*(#.*)?$} $line -> key value]} {
            dict set current $key $value
        } elseif {[regexp {^([A-Za-z_]+)\s*=\s*[\[\{]} $line]} {
            continue
        } else {
            fail "$path:$number: cannot read '$line'"
        }
    }
    if {$inside} {
        lappend entries $current
    }
    return $entries
}

# collect the rows of the named benches
set benches [dict get $options benches]
set rows {}
set sampled {}
# The first limits file holds the specification's rows, any later one the project's own.
set own 0
foreach path [dict get $options limits] {
    foreach entry [toml_tables $path spec] {
        dict set entry own $own
        if {![dict exists $entry name] || ![dict exists $entry figure]} {
            fail "$path: a spec entry without name or figure"
        }
        set bench [lindex [split [dict get $entry figure] .] 0]
        if {$bench ni $benches} {
            continue
        }

        # Leave out rows over mismatch samples, which the crossed run does not draw
        if {[dict exists $entry samples]} {
            lappend sampled [dict get $entry name]
            continue
        }
        lappend rows $entry
    }
    set own 1
}
if {[llength $rows] == 0} {
    fail "no spec row names any of the benches: $benches"
}

# collect the corners, in the order given
set corner_entries {}
foreach entry [toml_tables [dict get $options corners-file] corner] {
    if {[dict exists $entry name]} {
        dict set corner_entries [dict get $entry name] $entry
    }
}
set corners [split [dict get $options corners] ,]
foreach corner $corners {
    if {![dict exists $corner_entries $corner]} {
        fail "corner $corner is not in [dict get $options corners-file]"
    }
}

# read the values
set lines [split [string trim [slurp [dict get $options values]]] \n]
if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
    fail "[dict get $options values] does not begin with the header of signoff's values"
}
set values {}
set netlists {}
foreach line [lrange $lines 1 end] {
    set fields [split $line ,]
    if {[llength $fields] != 5} {
        fail "cannot read the values line '$line'"
    }
    lassign $fields row where value unit netlist
    # Keep nan and inf as values that meet no limit, and refuse any other text.
    set number [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
    if {!$number && ![regexp -nocase {^[-+]?(nan|inf|infinity)$} $value]} {
        fail "value '$value' of $row at $where is not a number"
    }
    dict set values $row $where $value
    dict set netlists $netlist 1
}
puts "read [expr {[llength $lines] - 1}] values of [llength $rows] rows at [llength $corners] corners"

# judge each value against its limit
proc judge {entry value} {
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        return 0
    }
    if {[dict exists $entry min] && $value < [dict get $entry min]} {
        return 0
    }
    if {[dict exists $entry max] && $value > [dict get $entry max]} {
        return 0
    }
    return 1
}

proc limit_text {entry} {
    set parts {}
    if {[dict exists $entry min]} {
        lappend parts ">= [dict get $entry min]"
    }
    if {[dict exists $entry max]} {
        lappend parts "<= [dict get $entry max]"
    }
    return [join $parts ", "]
}

set met 0
set misses {}
set absent {}
set table {}
foreach entry $rows {
    set name [dict get $entry name]
    set stretch [expr {[dict exists $entry stretch] && [dict get $entry stretch] eq "true"}]
    set kind [expr {$stretch ? "plan budget" : ([dict get $entry own] ? "project row" : "specification")}]
    set cells {}
    foreach corner $corners {
        if {![dict exists $values $name $corner]} {
            lappend absent "$name at $corner"
            lappend cells "no value"
            continue
        }
        set value [dict get $values $name $corner]
        set shown $value
        if {[judge {} $value]} {
            set shown [format %.4g $value]
        }
        if {[judge $entry $value]} {
            incr met
            lappend cells $shown
        } else {
            lappend misses [list $name $corner $shown [limit_text $entry] $kind]
            lappend cells "**$shown** missed"
        }
    }
    set label $name
    if {$kind ne "specification"} {
        append label " ($kind)"
    }
    lappend table [list $label [limit_text $entry] [dict get $entry unit] $cells]
}
set total [expr {[llength $rows] * [llength $corners]}]
puts "$met of $total met, [llength $misses] missed, [llength $absent] without a value"

# keep the failure lines of the run's own log
set log_lines {}
foreach line [split [slurp [dict get $options log]] \n] {
    if {[regexp -nocase {error|missed|not measured|no value|timed? ?out} $line]} {
        lappend log_lines [string trim $line]
    }
}

# find the blocks that the runs took from a layout
# signoff labels a run schematic while any block is a schematic, so the cells that each
# run simulated are read from the header lines of its cells.spice.
set cell_files [glob -nocomplain -directory [dict get $options runs] */*/cells.spice]
if {[llength $cell_files] == 0} {
    fail "no run's cells.spice under [dict get $options runs]"
}
set extracted {}
set extracted_runs 0
foreach path $cell_files {
    set found 0
    foreach line [split [slurp $path] \n] {
        if {[regexp {^\* (\S+), extracted by (.+)$} $line -> cell tool]} {
            dict set extracted $cell $tool
            set found 1
        }
    }
    incr extracted_runs $found
}
puts "$extracted_runs of [llength $cell_files] runs hold an extracted block"

# describe the run
set netlist_text [join [lsort [dict keys $netlists]] ", "]
if {$netlist_text eq ""} {
    set netlist_text "none (no value was written)"
}
set finished [clock format [file mtime [dict get $options values]] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
if {[catch {exec git rev-parse --short HEAD} commit]} {
    set commit "unknown"
}
if {![catch {exec git status --porcelain -- ip benches signoff} changes] && $changes ne ""} {
    set changed {}
    foreach line [split $changes \n] {
        lappend changed [string range $line 3 end]
    }
    append commit ", with uncommitted changes to [join $changed {, }]"
}

# write the record
set out [list]
lappend out "# Crossed corners"
lappend out ""
lappend out "<!-- written by scripts/crossed_record.tcl from make crossed; do not edit -->"
lappend out ""
lappend out "These corners cross the specification's supply, temperature and process ranges beyond the\
four locked corners. They are run outside CI on each block's shortest benches. signoff labels\
every figure below as $netlist_text. A missed plan budget gates nothing."
lappend out ""
if {[dict size $extracted] == 0} {
    lappend out "Every block of every run is its schematic."
} else {
    set names {}
    dict for {cell tool} $extracted {
        lappend names "$cell (extracted by $tool)"
    }
    lappend out "$extracted_runs of [llength $cell_files] runs simulate [join $names {, }] from its layout,\
capacitance only, and every other block from its schematic."
}
lappend out ""
lappend out "Run: `[dict get $options command]`, finished $finished at commit $commit,\
exit status $status."
lappend out ""
lappend out "| corner | MOS | VDD (V) | temperature (C) | resistors | capacitors |"
lappend out "|---|---|---|---|---|---|"
foreach corner $corners {
    set entry [dict get $corner_entries $corner]
    set line "| $corner"
    foreach key {process vdd temp res cap} {
        append line " | " [expr {[dict exists $entry $key] ? [dict get $entry $key] : "typical"}]
    }
    lappend out "$line |"
}
lappend out ""
lappend out "## Results"
lappend out ""
lappend out "$met of $total values met their limits, [llength $misses] missed and [llength $absent]\
gave no value."
lappend out ""
if {[llength $sampled] > 0} {
    lappend out "Rows over mismatch samples are left out: [join $sampled {, }]."
    lappend out ""
}
lappend out "| row | limit | unit | [join $corners { | }] |"
lappend out "|---|---|---|[string repeat ---| [llength $corners]]"
foreach item $table {
    lassign $item label limit unit cells
    lappend out "| $label | $limit | $unit | [join $cells { | }] |"
}

lappend out ""
lappend out "## Failures"
lappend out ""
if {[llength $misses] == 0 && [llength $absent] == 0} {
    lappend out "Every row gave a value within its limit at every crossed corner."
} else {
    if {[llength $misses] > 0} {
        lappend out "| row | corner | value | limit | kind |"
        lappend out "|---|---|---|---|---|"
        foreach miss $misses {
            lassign $miss name corner shown limit kind
            lappend out "| $name | $corner | $shown | $limit | $kind |"
        }
        lappend out ""
    }
    if {[llength $absent] > 0} {
        lappend out "No value: [join $absent {, }]."
        lappend out ""
    }
    if {[llength $log_lines] > 0} {
        lappend out "The run's log reports:"
        lappend out ""
        lappend out "```"
        foreach line $log_lines {
            lappend out $line
        }
        lappend out "```"
    }
}

set channel [open [dict get $options out] w]
puts $channel [join $out \n]
close $channel
puts "wrote [dict get $options out]"
exit [expr {([llength $misses] + [llength $absent] > 0 || $status != 0) ? 1 : 0}]
