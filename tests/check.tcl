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
