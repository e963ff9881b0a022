# Shared helpers of the report scripts

# Stop with the reason on stderr
proc fail {message} {
    puts stderr "error: $message"
    exit 2
}

proc slurp {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc spill {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}
