# Column files and command lines of the measurement scripts

# Stop with the reason on stderr
proc fail {message} {
    puts stderr "error: $message"
    exit 1
}

proc note {message} {
    puts "note: $message"
}

# Check that a value is a finite decimal number
proc number {what value} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
            || abs(double($value)) > 1e300} {
        fail "$what is not a number: '$value'"
    }
    return [expr {double($value)}]
}

# Split the command line into the file and its options
proc parse_args {argv defaults {required {}}} {
    set options $defaults
    set file ""
    while {[llength $argv] > 0} {
        set argv [lassign $argv word]
        if {[string match --* $word]} {
            set name [string range $word 2 end]
            if {![dict exists $defaults $name] && $name ni $required} {
                fail "unknown option $word"
            }
            if {[llength $argv] == 0} {
                fail "option $word needs a value"
            }
            set argv [lassign $argv value]
            dict set options $name $value
        } elseif {$file eq ""} {
            set file $word
        } else {
            fail "unexpected argument '$word'"
        }
    }
    if {$file eq ""} {
        fail "no input file given"
    }
    foreach name $required {
        if {![dict exists $options $name]} {
            fail "option --$name is required"
        }
    }
    dict set options file $file
    return $options
}

# Resolve a file against SIGNOFF_DIR when it is set
proc input_path {file} {
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""
            && [file pathtype $file] eq "relative"} {
        return [file join $::env(SIGNOFF_DIR) $file]
    }
    return $file
}

# Read a header of names and rows of numbers into a dict of columns
proc read_columns {file} {
    set path [input_path $file]
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set names {}
    set table [dict create]
    set rows 0
    set line_number 0
    foreach line $lines {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $names] == 0} {
            foreach name $fields {
                if {[regexp {^[-+.0-9]} $name]} {
                    fail "$path: line $line_number is not a header of names"
                }
                if {[dict exists $table $name]} {
                    fail "$path: column $name appears twice"
                }
                dict set table $name {}
            }
            set names $fields
            continue
        }
        if {[llength $fields] != [llength $names]} {
            fail "$path: line $line_number has [llength $fields] fields, the header has [llength $names]"
        }
        foreach name $names value $fields {
            dict lappend table $name [number "$path: line $line_number, column $name" $value]
        }
        incr rows
    }
    if {$rows == 0} {
        fail "$path holds no rows of data"
    }
    dict set table {} $path
    return $table
}

# Read two output levels for each whole number of a scale column, {vout_hi vout_lo}
# Every value must lie from 0 to last and be given once.
proc read_level_pairs {file scale last} {
    set table [read_columns $file]
    set levels [dict create]
    foreach value [column $table $scale] hi [column $table vout_hi] lo [column $table vout_lo] {
        set k [expr {round($value)}]
        if {abs($value - $k) > 1e-6 || $k < 0 || $k > $last} {
            fail "$scale $value is not a whole number from 0 to $last"
        }
        if {[dict exists $levels $k]} {
            fail "$scale $k appears twice"
        }
        dict set levels $k [list $hi $lo]
    }
    return $levels
}

# Read a code sweep into a dict of code and its two levels, {vout_hi vout_lo}
# Both ends of the code range must be present.
proc read_sweep {file} {
    set sweep [read_level_pairs $file code 255]
    if {![dict exists $sweep 0] || ![dict exists $sweep 255]} {
        fail "the sweep must hold codes 0 and 255"
    }
    return $sweep
}

proc column {table name} {
    if {$name eq "" || ![dict exists $table $name]} {
        set names [lsearch -all -inline -not -exact [dict keys $table] {}]
        fail "[dict get $table {}] has no column '$name' (it has: $names)"
    }
    return [dict get $table $name]
}

# Print the figures, one name = number a line
proc print_figures {prefix figures} {
    foreach {name value} $figures {
        puts [format "%s%s = %.6g" $prefix $name $value]
    }
}
