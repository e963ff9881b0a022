# Two-tone intermodulation of a coherent record

source [file join [file dirname [info script]] columns.tcl]
source [file join [file dirname [info script]] tones.tcl]

set options [parse_args $argv [dict create column vout span ""] {low high}]
set low [number "--low" [dict get $options low]]
set high [number "--high" [dict get $options high]]
if {$low <= 0 || $high <= $low} {
    fail "--low and --high must be positive and in order"
}
set table [read_columns [dict get $options file]]
set times [column $table time]
set values [column $table [dict get $options column]]

# Keep the last span of the record
if {[dict get $options span] ne ""} {
    set span [number "--span" [dict get $options span]]
    set count [llength $times]
    if {$count < 3} {
        fail "$count samples are too few"
    }
    set step [expr {([lindex $times end] - [lindex $times 0]) / ($count - 1)}]
    set first [expr {$count - int(round($span / $step))}]
    if {$first < 0} {
        fail "the record is shorter than --span"
    }
    set times [lrange $times $first end]
    set values [lrange $values $first end]
}

set tone [tone_amplitude $times $values $low]
set im3 [intermodulation $times $values $low $high]
print_figures "" [list tone_v $tone im3_dbc $im3]
