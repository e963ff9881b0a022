# Counting and file helpers of the own tests

set passed 0
set failed 0

proc check {name ok} {
    global passed failed
    if {$ok} {
        incr passed
        puts "pass: $name"
    } else {
        incr failed
        puts "FAIL: $name"
    }
}

# Print the count line and exit with the result
proc finish {} {
    global passed failed
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}

# Write a file, making its folder
proc write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Read a whole file
proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Run a measurement script and read the figures it prints as name = value
proc figures_of {script args} {
    set status [catch {exec tclsh $script {*}$args 2>@1} output]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [list $status $figures $output]
}

# Compare one printed figure with its expected value
proc near {figures name expected tolerance} {
    return [expr {[dict exists $figures $name] && abs([dict get $figures $name] - $expected) <= $tolerance}]
}
