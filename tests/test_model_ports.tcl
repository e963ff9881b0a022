#!/usr/bin/env tclsh
# Model port order in the datasheet

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests check.tcl]

# the ports of the module's declaration, in order
proc module_ports {text} {
    if {![regexp {module\s+fl_model\s*\(([^)]*)\)} $text -> list]} {
        error "no fl_model module declaration"
    }
    return [lmap port [split $list ,] {string trim $port}]
}

# a pin name or a range such as D0 to D7, as a list of names
proc expand {text} {
    if {[regexp {^([A-Z]+)(\d+) to ([A-Z]+)(\d+)$} $text -> first low other high]} {
        if {$first ne $other} {
            error "range $text mixes two names"
        }
        set step [expr {$high >= $low ? 1 : -1}]
        set names {}
        for {set i $low} {$i != $high + $step} {incr i $step} {
            lappend names $first$i
        }
        return $names
    }
    if {![regexp {^[A-Z]+\d*$} $text]} {
        error "unreadable port '$text'"
    }
    return [list $text]
}

# the ports of the datasheet's position table, in order of position
proc table_ports {text} {
    set model [string first "## Model" $text]
    if {$model < 0} {
        error "no Model section"
    }
    set ports {}
    set rows 0
    foreach line [split [string range $text $model end] \n] {
        if {![regexp {^\| (\d+)( to (\d+))? \| ([^|]+) \|} $line -> first -> last names]} {
            if {$rows > 0} {
                break
            }
            continue
        }
        incr rows
        if {$last eq ""} {
            set last $first
        }
        set expanded [expand [string trim $names]]
        if {$first != [llength $ports] + 1 || $last - $first + 1 != [llength $expanded]} {
            error "positions $first to $last do not follow on or do not fit [llength $expanded] ports"
        }
        lappend ports {*}$expanded
    }
    if {$rows == 0} {
        error "no position table in the Model section"
    }
    return $ports
}

# the nodes of the datasheet deck's N line, ground read as VSS
proc deck_ports {text} {
    if {![regexp {\nNmodel ([^\n]+)\n\+ fl_model_corner} $text -> nodes]} {
        error "no Nmodel line with fl_model_corner in the datasheet"
    }
    return [lmap node $nodes {expr {$node eq "0" ? "VSS" : [string toupper $node]}}]
}

# run one reader and keep its result or its error
proc attempt {script} {
    set status [catch {uplevel 1 $script} result]
    return [list $status $result]
}

set module [module_ports [slurp [file join $root model fl_model.va]]]
set datasheet [slurp [file join $root doc datasheet.md]]

puts "reading the module and the datasheet"
check "the module declares 23 ports" [expr {[llength $module] == 23}]
lassign [attempt {table_ports $datasheet}] status table
check "the datasheet's position table is read" [expr {$status == 0}]
check "the position table matches the module exactly" [expr {$status == 0 && $table eq $module}]
lassign [attempt {deck_ports $datasheet}] status deck
check "the datasheet deck's N line matches the module exactly" [expr {$status == 0 && $deck eq $module}]

puts "feeding wrong orders"
lassign [attempt {table_ports [string map {"| D0 to D7 |" "| D7 to D0 |"} $datasheet]}] status table
check "a table with D7 first is read and differs" [expr {$status == 0 && $table ne $module && [lindex $table 3] eq "D7"}]
lassign [attempt {deck_ports [string map {"vout d0 d1 d2 d3 d4 d5 d6 d7 dn0" "vout d7 d6 d5 d4 d3 d2 d1 d0 dn0"} $datasheet]}] status deck
check "a deck with D7 first differs" [expr {$status == 0 && $deck ne $module}]
lassign [attempt {module_ports [string map {"VDD, VSS);" "VSS, VDD);"} [slurp [file join $root model fl_model.va]]]}] status swapped
check "a module with its supplies swapped differs from the table" [expr {$status == 0 && $swapped ne [table_ports $datasheet]}]

puts "feeding broken inputs"
lassign [attempt {table_ports [string map {"| 12 to 19 |" "| 12 to 18 |"} $datasheet]}] status message
check "a range that does not fit its positions fails" [expr {$status != 0 && [string match "*do not fit*" $message]}]
lassign [attempt {table_ports [string map {"| 21 | PD |" "| 22 | PD |"} $datasheet]}] status message
check "a gap in the positions fails" [expr {$status != 0 && [string match "*follow on*" $message]}]
lassign [attempt {table_ports [string map {"## Model" "## Behavioural view"} $datasheet]}] status message
check "a datasheet without its Model section fails" [expr {$status != 0 && [string match "*no Model section*" $message]}]
lassign [attempt {deck_ports [string map {"+ fl_model_corner" "+ other_card"} $datasheet]}] status message
check "a deck without the card's model fails" [expr {$status != 0 && [string match "*no Nmodel line*" $message]}]
lassign [attempt {module_ports "module other(A, B);"}] status message
check "a file without the module fails" [expr {$status != 0 && [string match "*no fl_model module*" $message]}]

finish
