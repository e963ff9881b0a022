# Tests of the model's parameter extraction and comparison

set root [file dirname [file dirname [file normalize [info script]]]]
set library [file join $root model model.tcl]
source [file join $root tests check.tcl]

# Run a script after the model's procedures in a child, keeping its output and exit status
proc child {script} {
    global library
    set text "source {$library}\n$script\n"
    set status [catch {exec [info nameofexecutable] << $text 2>@1} output]
    return [list $status $output]
}

# Count a case, with its problems in the name when it fails
proc report {name problems} {
    check [join [list $name {*}$problems] {: }] [expr {[llength $problems] == 0}]
}

# Expect "name = value" lines within a relative tolerance
proc expect {name script checks} {
    lassign [child $script] status output
    set problems {}
    if {$status} {
        lappend problems "exit non-zero: $output"
    }
    foreach {figure expected tolerance} $checks {
        if {![regexp -line "^$figure = (\\S+)$" $output -> value]} {
            lappend problems "$figure missing"
        } elseif {abs($value - $expected) > $tolerance * max(abs($expected), 1e-30)} {
            lappend problems "$figure = $value, expected $expected"
        }
    }
    report $name $problems
}

# Expect a failure whose message holds a phrase
proc expect_failure {name script phrase} {
    lassign [child $script] status output
    set problems {}
    if {!$status} {
        lappend problems "exited zero: $output"
    } elseif {![string match "*$phrase*" $output]} {
        lappend problems "message lacks '$phrase': $output"
    }
    report $name $problems
}

puts "== ladder solve"
expect "ideal R-2R gives binary legs and R at the input" {
    set legs [lrepeat 8 [expr {1 / 40e3}]]
    lassign [ladder_currents 20e3 $legs [expr {1 / 40e3}]] currents input
    foreach k {0 3 7} {
        puts "leg$k = [lindex $currents $k]"
    }
    puts "input = $input"
} [list leg0 [expr {1 / 40e3 / 128}] 1e-12 leg3 [expr {1 / 40e3 / 16}] 1e-12 \
    leg7 [expr {1 / 40e3}] 1e-12 input [expr {1 / 20e3}] 1e-12]

expect "a heavier MSB leg takes more and starves the rest" {
    set legs [lrepeat 8 [expr {1 / 40e3}]]
    lset legs 7 [expr {1.01 / 40e3}]
    lassign [ladder_currents 20e3 $legs [expr {1 / 40e3}]] currents input
    puts "msb_ratio = [expr {[lindex $currents 7] * 40e3}]"
    puts "leg6_ratio = [expr {[lindex $currents 6] * 40e3 * 2}]"
} {msb_ratio 1.01 1e-12 leg6_ratio 1.0 1e-12}

puts "== ladder fit"
# A known network, every leg different, is solved and then fitted back from its currents.
set known {
    set arm 21000.0
    set legs {}
    foreach k {0 1 2 3 4 5 6 7} {
        lappend legs [expr {(1 + 0.002 * ($k - 3.5)) / 42000.0}]
    }
    set term [expr {[tcl::mathop::+ {*}$legs] / 8.0}]
    lassign [ladder_currents $arm $legs $term] currents input
}
expect "the fit recovers the arm and each leg" "$known
    set fit \[fit_ladder \$currents \$input\]
    puts \"arm = \[dict get \$fit arm\]\"
    puts \"leg0 = \[lindex \[dict get \$fit legs\] 0\]\"
    puts \"leg4 = \[lindex \[dict get \$fit legs\] 4\]\"
    puts \"leg7 = \[lindex \[dict get \$fit legs\] 7\]\"
" [list arm 21000.0 1e-9 leg0 [expr {(1 - 0.007) / 42000.0}] 1e-9 \
    leg4 [expr {(1 + 0.001) / 42000.0}] 1e-9 leg7 [expr {(1 + 0.007) / 42000.0}] 1e-9]

expect "swapped legs are fitted in their new places" "$known
    set swapped \[lreplace \$currents 3 4 \[lindex \$currents 4\] \[lindex \$currents 3\]\]
    set fit \[fit_ladder \$swapped \$input\]
    lassign \[ladder_currents \[dict get \$fit arm\] \[dict get \$fit legs\] \[dict get \$fit term\]\] again
    puts \"leg3 = \[expr {\[lindex \$again 3\] / \[lindex \$currents 4\]}\]\"
    puts \"leg4 = \[expr {\[lindex \$again 4\] / \[lindex \$currents 3\]}\]\"
" [list leg3 1.0 1e-9 leg4 1.0 1e-9]

expect_failure "seven legs fail" {fit_ladder {1 2 3 4 5 6 7} 10} "eight leg currents"
expect_failure "a negative leg current fails" {fit_ladder {1 2 3 -4 5 6 7 8} 40} "not positive"
expect_failure "a garbled current fails" {fit_ladder {1 2 3 4x 5 6 7 8} 40} "not positive"

puts "== polynomial"
expect "a cubic is fitted exactly" {
    set xs {-0.2 -0.15 -0.1 -0.05 0 0.05 0.1 0.15 0.2}
    set ys [lmap x $xs {expr {1e-4 + 5e-4 * $x - 2e-3 * $x * $x + 3e-3 * $x * $x * $x}}]
    lassign [fit_polynomial $xs $ys 4] c0 c1 c2 c3 c4
    puts "c0 = $c0"
    puts "c1 = $c1"
    puts "c2 = $c2"
    puts "c3 = $c3"
    puts "c4_plus_one = [expr {$c4 + 1}]"
} {c0 1e-4 1e-6 c1 5e-4 1e-6 c2 -2e-3 1e-6 c3 3e-3 1e-6 c4_plus_one 1.0 1e-9}
expect_failure "too few points fail" {fit_polynomial {0 1 2} {0 1 2} 4} "more points"

puts "== per-code comparison"
set levels {
    proc levels {offset code level} {
        set table [dict create]
        for {set c 0} {$c < 256} {incr c} {
            set hi [expr {0.35 + 0.2 * $c / 256.0}]
            set lo [expr {0.35 - 0.2 * $c / 256.0}]
            if {$c == $code} {
                if {$level eq "high"} {
                    set hi [expr {$hi + $offset}]
                } else {
                    set lo [expr {$lo + $offset}]
                }
            }
            dict set table $c [list $hi $lo]
        }
        return $table
    }
}
expect "one LSB off at code 17, low input" "$levels
    lassign \[largest_difference \[levels 1.5625e-3 17 low\] \[levels 0 0 high\]\] worst code level
    puts \"worst = \$worst\"
    puts \"code = \$code\"
    puts \"low = \[expr {\$level eq {low}}\]\"
" {worst 1.0 1e-9 code 17 0 low 1 0}
expect "the larger of two errors wins, in both orders" "$levels
    set model \[levels -0.5e-3 40 high\]
    dict set model 200 \[list \[expr {0.35 + 0.2 * 200 / 256.0}\] \[expr {0.35 - 0.2 * 200 / 256.0 + 1e-3}\]\]
    lassign \[largest_difference \$model \[levels 0 0 high\]\] worst code
    puts \"first = \$code\"
    lassign \[largest_difference \[levels 0 0 high\] \$model\] worst code
    puts \"second = \$code\"
    puts \"worst = \$worst\"
" {first 200 0 second 200 0 worst 0.64 1e-9}

# lin.dat files as the sweeps write them
set cases [file join $root tests cases model]
expect "a sweep record is read in code order" "
    set levels \[read_levels [file join $cases lin_gray.dat]\]
    puts \"high3 = \[lindex \[dict get \$levels 3\] 0\]\"
    puts \"low2 = \[lindex \[dict get \$levels 2\] 1\]\"
" {high3 0.35234375 1e-9 low2 0.3484375 1e-9}
expect_failure "a record short of a code fails" "read_levels [file join $cases lin_short.dat]" "not 256"
expect_failure "a repeated code fails" "read_levels [file join $cases lin_repeated.dat]" "appears twice"
expect_failure "a missing record fails" "read_levels [file join $cases no_such.dat]" "cannot read"

puts "== two tones"
set record {
    set times {}
    set values {}
    for {set n 0} {$n < 10000} {incr n} {
        set t [expr {$n * 1e-9}]
        lappend times $t
        set v [expr {0.35 + 0.1 * sin(2 * acos(-1) * 0.9e6 * $t) + 0.09 * sin(2 * acos(-1) * 1.1e6 * $t)}]
        set v [expr {$v + $low * sin(2 * acos(-1) * 0.7e6 * $t + 0.3) + $high * cos(2 * acos(-1) * 1.3e6 * $t)}]
        lappend values $v
    }
}
expect "a tone's amplitude is read" "set low 0; set high 0; $record
    puts \"tone = \[tone_amplitude \$times \$values 0.9e6\]\"
    puts \"other = \[tone_amplitude \$times \$values 1.1e6\]\"
" {tone 0.1 1e-9 other 0.09 1e-9}
expect "the upper product against the larger tone" "set low 1e-5; set high 1e-4; $record
    puts \"im3 = \[intermodulation \$times \$values 0.9e6 1.1e6\]\"
" {im3 -60.0 1e-6}
expect "the lower product against the larger tone" "set low 1e-3; set high 1e-5; $record
    puts \"im3 = \[intermodulation \$times \$values 0.9e6 1.1e6\]\"
" {im3 -40.0 1e-6}
expect_failure "a record that is not coherent fails" "set low 0; set high 0; $record
    intermodulation \[lrange \$times 0 8999\] \[lrange \$values 0 8999\] 0.9e6 1.1e6
" "not coherent"

puts "== block figures"
expect_failure "a missing open-loop level fails" {
    extract_opamp [dict create a0_mid_db 65 fp_hz 2e4 ugb_mhz 40]
} "printed no out_v_at_150mv"
expect_failure "a garbled figure fails" {
    require [dict create tau_wake_s 1e-7x] {tau_wake_s} wake_tau
} "not a number"
expect_failure "a dead macro fails the wake figure" {
    extract_wake [dict create tau_wake_s 1e-7 opamp_ua 0.1 bias_ua 0.1]
} "not alive"
expect "figures are taken from simulator lines" {
    set figures [read_figures "noise line\nleg0_a = -7.8E-08\npoints = 512\n  x = 3"]
    puts "leg = [dict get $figures leg0_a]"
    puts "points = [dict get $figures points]"
    puts "x = [dict get $figures x]"
} {leg -7.8e-8 1e-12 points 512 0 x 3 0}

finish
