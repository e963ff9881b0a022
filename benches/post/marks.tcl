# Deck marks and measurement runs for post scripts

set measure [file normalize [file join [file dirname [info script]] .. measure]]
source [file join $measure columns.tcl]

# Read 'name = value' lines that a deck wrote
proc read_marks {file} {
    set path [input_path $file]
    if {![file isfile $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set marks [dict create]
    foreach line [split [read $channel] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            close $channel
            fail "unreadable line in $path: '$line'"
        }
        dict set marks $name [number $name $value]
    }
    close $channel
    return $marks
}

proc mark {marks name} {
    if {![dict exists $marks $name]} {
        fail "no mark $name"
    }
    return [dict get $marks $name]
}

# Run one measurement script, pass its figures on and return them
proc measure {script args} {
    global measure
    if {[catch {exec tclsh [file join $measure $script] {*}$args 2>@stderr} output]} {
        fail "$script failed"
    }
    puts $output
    return $output
}
