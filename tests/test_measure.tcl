# Tests of the measurement scripts

set root [file dirname [file dirname [file normalize [info script]]]]
set measure [file join $root benches measure]
set cases [file join $root tests cases]
set base [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set work [file join $base test_measure.[pid]]
file delete -force $work
file mkdir $work
unset -nocomplain env(SIGNOFF_DIR)

set passed 0
set failed 0
set vcm 0.35
set ratio [expr {20 / 20.2}]
set ideal [expr {255.0 / 256 * $ratio}]
set ideal_db [expr {20 * log10($ideal)}]

# Write a header and rows the way wrdata does
proc write_table {name header rows} {
    global work
    set channel [open [file join $work $name] w]
    puts $channel " [join [lmap word $header {format %-15s $word}] { }]"
    foreach row $rows {
        puts $channel " [join [lmap value $row {format %.8e $value}] {  }]"
    }
    close $channel
    return [file join $work $name]
}

# Run one script, keeping stdout, stderr and the exit status apart
proc run {script arguments} {
    global measure work
    set errors [file join $work stderr.txt]
    set status [catch {exec [info nameofexecutable] [file join $measure $script] {*}$arguments 2> $errors} stdout]
    set channel [open $errors r]
    set stderr [string trim [read $channel]]
    close $channel
    set figures [dict create]
    set notes {}
    set stray {}
    foreach line [split $stdout \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
            dict set figures $name $value
        } elseif {[string match "note: *" $line]} {
            lappend notes $line
        } elseif {$line ne "" && !($status && [string match "child process exited abnormally" $line])} {
            lappend stray $line
        }
    }
    return [dict create status $status figures $figures notes $notes stray $stray stderr $stderr]
}

proc report {name problems} {
    global passed failed
    if {[llength $problems] == 0} {
        puts "ok    $name"
        incr passed
    } else {
        puts "FAIL  $name: [join $problems {; }]"
        incr failed
    }
}

# Expect figures within a tolerance, and a note when one is named
proc expect {name script arguments checks {note ""}} {
    set result [run $script $arguments]
    set problems {}
    if {[dict get $result status]} {
        lappend problems "exit non-zero: [dict get $result stderr]"
    }
    if {[llength [dict get $result stray]]} {
        lappend problems "stray output: [dict get $result stray]"
    }
    foreach {figure expected tolerance} $checks {
        if {![dict exists $result figures $figure]} {
            lappend problems "$figure missing"
        } elseif {abs([dict get $result figures $figure] - $expected) > $tolerance} {
            lappend problems "$figure = [dict get $result figures $figure], expected $expected"
        }
    }
    if {$note ne "" && ![string match "*$note*" [dict get $result notes]]} {
        lappend problems "no note '$note'"
    }
    if {$note eq "" && [llength [dict get $result notes]]} {
        lappend problems "unexpected [dict get $result notes]"
    }
    report $name $problems
}

# Expect a failure with a reason and no figure
proc refuse {name script arguments} {
    set result [run $script $arguments]
    set problems {}
    if {![dict get $result status]} {
        lappend problems "exit status 0"
    }
    if {[dict size [dict get $result figures]] || [llength [dict get $result stray]]} {
        lappend problems "printed [dict get $result figures] [dict get $result stray]"
    }
    if {[dict get $result stderr] eq ""} {
        lappend problems "no reason on stderr"
    }
    report "$name ([dict get $result stderr])" $problems
}

# Build a code sweep
# Errors are given as code and LSB of the swing (added to vout_hi), common
# as code and volts added to both outputs, and high and low as code and LSB of
# that output alone.
proc sweep {name args} {
    global vcm ratio
    set options [dict merge {codes {} scale 1.0 errors {} common {} high {} low {} header {code vout_hi vout_lo}} $args]
    set codes [dict get $options codes]
    if {$codes eq ""} {
        for {set k 0} {$k < 256} {incr k} {
            lappend codes $k
        }
    }
    set half [expr {0.2 * $ratio * [dict get $options scale] / 256}]
    set rows {}
    foreach k $codes {
        set error [expr {[dict exists $options errors $k] ? [dict get $options errors $k] : 0}]
        set common [expr {[dict exists $options common $k] ? [dict get $options common $k] : 0}]
        set high [expr {[dict exists $options high $k] ? [dict get $options high $k] : 0}]
        set low [expr {[dict exists $options low $k] ? [dict get $options low $k] : 0}]
        set hi [expr {$vcm - $half * $k - 2 * $half * $error + $common - $half * $high}]
        set lo [expr {$vcm + $half * $k + $common + $half * $low}]
        lappend rows [list $k $hi $lo]
    }
    return [write_table $name [dict get $options header] $rows]
}

# Build a sampled waveform from a command that gives the value at time t
proc waveform {name header times body} {
    set rows {}
    foreach t $times {
        lappend rows [list $t [apply [list t $body] $t]]
    }
    return [write_table $name $header $rows]
}

proc span {start stop step} {
    set times {}
    set count [expr {round(($stop - $start) / $step)}]
    for {set i 0} {$i <= $count} {incr i} {
        lappend times [expr {$start + $i * $step}]
    }
    return $times
}

puts "linearity"

set file [sweep ideal.txt]
expect "ideal sweep" linearity.tcl [list $file] \
    [list inl_lsb 0 1e-4 dnl_lsb 0 1e-4 pass 1 0 rel_bits 17.9658 1e-3 max_err_lsb 0 1e-4 \
        inl_se_lsb 0 1e-4 offset_span_mv 0 1e-6 gain_fs_db $ideal_db 1e-4]

set file [file join $cases wrdata_sweep.txt]
expect "sweep written by ngspice" linearity.tcl [list $file] \
    [list inl_lsb 0 1e-4 dnl_lsb 0 1e-4 pass 1 0 gain_fs_db $ideal_db 1e-4]

set file [sweep inl_low.txt errors {10 0.6 200 -0.3}]
expect "largest INL at a low code, positive" linearity.tcl [list $file] \
    [list inl_lsb 0.6 1e-4 dnl_lsb 0.6 1e-4 max_err_lsb 0.6 1e-4 pass 0 0]

set file [sweep inl_high.txt errors {10 0.3 200 -0.6}]
expect "largest INL at a high code, negative" linearity.tcl [list $file] \
    [list inl_lsb 0.6 1e-4 dnl_lsb 0.6 1e-4 max_err_lsb 0.6 1e-4]

set file [sweep dnl_low.txt errors {20 0.2 21 -0.2 220 0.1 221 -0.1}]
expect "largest DNL at a low code" linearity.tcl [list $file] \
    [list inl_lsb 0.2 1e-4 dnl_lsb 0.4 1e-4 pass 1 0]

set file [sweep dnl_high.txt errors {20 -0.1 21 0.1 220 -0.2 221 0.2}]
expect "largest DNL at a high code" linearity.tcl [list $file] \
    [list inl_lsb 0.2 1e-4 dnl_lsb 0.4 1e-4 pass 1 0]

set bow {}
foreach {k e} {100 0.1 101 0.2 102 0.3 103 0.4 104 0.5 105 0.6 106 0.7 107 0.6 108 0.5 109 0.4 110 0.3 111 0.2 112 0.1} {
    dict set bow $k $e
}
set file [sweep bow.txt errors $bow]
expect "smooth bow of 0.7 LSB passes" linearity.tcl [list $file] \
    [list inl_lsb 0.7 1e-4 dnl_lsb 0.1 1e-4 pass 1 0 rel_bits [expr {8 - log(0.7) / log(2)}] 1e-3]

set file [sweep bow_big.txt errors [dict map {k e} $bow {expr {$e * 8 / 7.0}}]]
expect "smooth bow of 0.8 LSB fails" linearity.tcl [list $file] \
    [list inl_lsb 0.8 1e-4 pass 0 0]

set file [sweep dnl_fail.txt errors {60 0.3 61 -0.25}]
expect "DNL of 0.55 LSB fails" linearity.tcl [list $file] \
    [list inl_lsb 0.3 1e-4 dnl_lsb 0.55 1e-4 pass 0 0]

set file [sweep half.txt errors {128 -0.5}]
expect "relative bits at 0.5 LSB" linearity.tcl [list $file] \
    [list inl_lsb 0.5 1e-4 rel_bits 9 1e-3]

set file [sweep subset.txt codes {0 1 2 100 128 129 255} errors {100 0.6 129 0.2}]
expect "subset of codes" linearity.tcl [list $file] \
    [list inl_lsb 0.6 1e-4 dnl_lsb 0.2 1e-4]

set file [sweep sparse.txt codes {255 0 100} errors {100 -0.4}]
expect "no adjacent codes" linearity.tcl [list $file] \
    [list inl_lsb 0.4 1e-4 dnl_lsb 0 0] "no two adjacent codes"

set file [sweep se_low.txt high {30 0.3} low {220 0.8}]
expect "single-ended INL worst on vout_lo" linearity.tcl [list $file] \
    [list inl_se_lsb 0.8 1e-4]

set file [sweep se_high.txt high {30 0.8} low {220 0.3}]
expect "single-ended INL worst on vout_hi" linearity.tcl [list $file] \
    [list inl_se_lsb 0.8 1e-4]

set file [sweep offset.txt common {3 -0.5e-3 128 1.5e-3}]
expect "code-dependent offset" linearity.tcl [list $file] \
    [list offset_span_mv 2.0 1e-4 inl_lsb 0 1e-4]

set file [sweep gain_in_high.txt scale 1.009]
expect "gain 0.078 dB high is alive" linearity.tcl [list $file] \
    [list gain_fs_db [expr {$ideal_db + 20 * log10(1.009)}] 1e-4 pass 1 0 inl_lsb 0 1e-4]

set file [sweep gain_out_high.txt scale 1.013]
expect "gain 0.112 dB high is dead" linearity.tcl [list $file] \
    [list inl_lsb 99 0 dnl_lsb 99 0 max_err_lsb 99 0 pass 0 0 rel_bits 0 0 \
        gain_fs_db [expr {$ideal_db + 20 * log10(1.013)}] 1e-4] "out of window"

set file [sweep gain_in_low.txt scale 0.991]
expect "gain 0.078 dB low is alive" linearity.tcl [list $file] \
    [list pass 1 0 inl_lsb 0 1e-4]

set file [sweep gain_out_low.txt scale 0.987]
expect "gain 0.114 dB low is dead" linearity.tcl [list $file] \
    [list inl_lsb 99 0 pass 0 0 rel_bits 0 0] "out of window"

set file [sweep gain_half.txt scale 0.5]
expect "half gain against the default is dead" linearity.tcl [list $file] \
    [list pass 0 0 inl_lsb 99 0] "out of window"
expect "half gain against --gain" linearity.tcl [list $file --gain [expr {$ideal / 2}]] \
    [list pass 1 0 inl_lsb 0 1e-4 gain_fs_db [expr {$ideal_db - 20 * log10(2)}] 1e-4]

set file [sweep stuck.txt scale 0.0]
expect "stuck output is dead" linearity.tcl [list $file] \
    [list pass 0 0 inl_lsb 99 0 dnl_lsb 99 0] "out of window"

set file [sweep prefixed.txt errors {40 0.25}]
expect "prefix" linearity.tcl [list $file --prefix mc_] \
    [list mc_inl_lsb 0.25 1e-4 mc_pass 1 0 mc_gain_fs_db $ideal_db 1e-3]

file mkdir [file join $work signoff]
file rename [sweep relative.txt errors {40 0.25}] [file join $work signoff relative.txt]
set env(SIGNOFF_DIR) [file join $work signoff]
expect "file taken from SIGNOFF_DIR" linearity.tcl [list relative.txt] [list inl_lsb 0.25 1e-4]
set env(SIGNOFF_DIR) $work
refuse "file missing from SIGNOFF_DIR" linearity.tcl [list relative.txt]
unset env(SIGNOFF_DIR)
cd [file join $work signoff]
expect "file taken from the current folder" linearity.tcl [list relative.txt] [list inl_lsb 0.25 1e-4]
cd $work

refuse "missing file" linearity.tcl [list [file join $work absent.txt]]
refuse "missing column" linearity.tcl [list [sweep no_lo.txt header {code vout_hi vout_low}]]
set file [sweep garbled.txt]
set channel [open $file r]
set text [read $channel]
close $channel
set channel [open $file w]
puts -nonewline $channel [regsub {3\.4\d+e-01} $text {3.4.5e-01}]
close $channel
refuse "garbled number" linearity.tcl [list $file]
set channel [open $file w]
puts -nonewline $channel [regsub {3\.4\d+e-01} $text {nan}]
close $channel
refuse "nan in a field" linearity.tcl [list $file]
set channel [open $file w]
puts -nonewline $channel [regsub {3\.4\d+e-01} $text {1e999}]
close $channel
refuse "number out of range" linearity.tcl [list $file]
set channel [open $file w]
puts -nonewline $channel [regsub {\s+\S+\s*\n(\s+\S+\s+\S+\s+\S+\s*\n)$} $text "\n\\1"]
close $channel
refuse "row with a missing field" linearity.tcl [list $file]
refuse "code 255 missing" linearity.tcl [list [sweep no_top.txt codes {0 1 2 254}]]
refuse "code repeated" linearity.tcl [list [sweep twice.txt codes {0 1 1 255}]]
refuse "code not whole" linearity.tcl [list [sweep fraction.txt codes {0 1.5 255}]]
refuse "code above 255" linearity.tcl [list [sweep above.txt codes {0 255 256}]]
refuse "no header line" linearity.tcl [list [write_table headless.txt {0 0.35 0.35} {{255 0.15 0.55}}]]
refuse "header only" linearity.tcl [list [write_table empty.txt {code vout_hi vout_lo} {}]]
refuse "unknown option" linearity.tcl [list [file join $work ideal.txt] --gian 1]
refuse "gain not a number" linearity.tcl [list [file join $work ideal.txt] --gain one]

puts "thd"

set f0 1e6
set dt 1e-9
set pi [expr {acos(-1)}]
proc tone {h2 h3 h9 {transient 0}} {
    return "
        set w \[expr {2 * $::pi * $::f0 * \$t}\]
        expr {$::vcm + 0.2 * sin(\$w + 0.3) + $h2 * sin(2 * \$w + 1.1) + $h3 * cos(3 * \$w - 0.4)
            + $h9 * sin(9 * \$w + 2.0) + $transient * exp(-\$t / 100e-9)}
    "
}

set file [waveform tone_h2.txt {time vout} [span 0 5e-6 $dt] [tone 0.002 0.0002 0]]
expect "second harmonic the larger" thd.tcl [list $file --f0 $f0] \
    [list thd_dbc [expr {10 * log10(1e-4 + 1e-6)}] 0.01 h2_dbc -40 0.01 h3_dbc -60 0.01 fund_vpk 0.2 1e-5]

set file [waveform tone_h3.txt {time v(out)} [span 0 5e-6 $dt] [tone 0.0002 0.002 0]]
expect "third harmonic the larger, named column" thd.tcl [list $file --f0 $f0 --column v(out)] \
    [list thd_dbc [expr {10 * log10(1e-4 + 1e-6)}] 0.01 h2_dbc -60 0.01 h3_dbc -40 0.01 fund_vpk 0.2 1e-5]

set file [waveform tone_h9.txt {time vout} [span 0 5e-6 $dt] [tone 0 0 0.002]]
expect "ninth harmonic counted" thd.tcl [list $file --f0 $f0] \
    [list thd_dbc -40 0.01 h2_dbc -225 75]
expect "ninth harmonic left out with --harmonics 5" thd.tcl [list $file --f0 $f0 --harmonics 5] \
    [list thd_dbc -225 75]

set file [waveform tone_start.txt {time vout} [span 0 5e-6 $dt] [tone 0.002 0 0 0.1]]
expect "first period left out" thd.tcl [list $file --f0 $f0] \
    [list thd_dbc -40 0.01 fund_vpk 0.2 1e-5]

set file [waveform tone_late.txt {time vout} [span 0 5e-6 $dt] [tone 0.002 0 0 1e6]]
expect "last two periods with --periods 2" thd.tcl [list $file --f0 $f0 --periods 2] \
    [list thd_dbc -40 0.01 fund_vpk 0.2 1e-5]

set file [waveform tone_two.txt {time vout} [span 0 2e-6 $dt] [tone 0.002 0 0]]
expect "record of exactly two periods" thd.tcl [list $file --f0 $f0] \
    [list thd_dbc -40 0.01 fund_vpk 0.2 1e-5]

refuse "record shorter than two periods" thd.tcl \
    [list [waveform tone_short.txt {time vout} [span 0 1.9e-6 $dt] [tone 0.002 0 0]] --f0 $f0]
set times [span 0 3e-6 $dt]
lset times 1500 [expr {[lindex $times 1500] + 0.05 * $dt}]
refuse "sampling not uniform" thd.tcl [list [waveform tone_jitter.txt {time vout} $times [tone 0.002 0 0]] --f0 $f0]
refuse "missing column" thd.tcl [list [file join $work tone_h3.txt] --f0 $f0]
refuse "missing file" thd.tcl [list [file join $work absent.txt] --f0 $f0]
refuse "missing --f0" thd.tcl [list [file join $work tone_h2.txt]]
refuse "too many periods asked" thd.tcl [list [file join $work tone_two.txt] --f0 $f0 --periods 3]
set file [waveform tone_garbled.txt {time vout} [span 0 3e-6 $dt] [tone 0.002 0 0]]
set channel [open $file r]
set text [read $channel]
close $channel
set channel [open $file w]
puts -nonewline $channel [regsub {(\n\s+\S+\s+)\S+} $text {\1O.35}]
close $channel
refuse "garbled number" thd.tcl [list $file --f0 $f0]

puts "wake"

set final 0.548
set lsb 1.5625e-3
set times [span 0 3e-6 $dt]
proc steps {pieces} {
    set body "set value $::final\n"
    foreach {from to offset} $pieces {
        append body "if {\$t >= $from - 1e-13 && \$t < $to - 1e-13} {set value \[expr {$::final + $offset}\]}\n"
    }
    return "${body}return \$value"
}

set file [waveform wake_big_first.txt {time vout} $times [steps {0 0.5e-6 -0.2 0.5e-6 0.8e-6 0.1 1.4e-6 1.7e-6 -2.5e-3}]]
expect "large excursion first" wake.tcl [list $file --t0 0.5e-6 --final $final] \
    [list t_wake_us 1.199 1e-6]

set file [waveform wake_big_last.txt {time vout} $times [steps {0 0.5e-6 -0.2 0.6e-6 0.9e-6 2.5e-3 1.4e-6 1.7e-6 -0.1}]]
expect "large excursion last" wake.tcl [list $file --t0 0.5e-6 --final $final] \
    [list t_wake_us 1.199 1e-6]

set file [waveform wake_settled.txt {time vout} $times [steps {0 0.5e-6 -0.2}]]
expect "inside the band from t0" wake.tcl [list $file --t0 0.5e-6 --final $final] \
    [list t_wake_us 0 0]

set file [waveform wake_small.txt {time vout} $times [steps {0 0.5e-6 -0.2 1.0e-6 1.3e-6 2.5e-3}]]
expect "1.6 LSB excursion counts" wake.tcl [list $file --t0 0.5e-6 --final $final] \
    [list t_wake_us 0.799 1e-6]
expect "1.6 LSB excursion inside --lsb 3.125e-3" wake.tcl [list $file --t0 0.5e-6 --final $final --lsb 3.125e-3] \
    [list t_wake_us 0 0]

set file [waveform wake_never.txt {time vout} $times [steps {0 0.5e-6 -0.2 2.9e-6 3.1e-6 -0.05}]]
expect "never settles" wake.tcl [list $file --t0 0.5e-6 --final $final] \
    [list t_wake_us 1002.5 1e-6] "still outside the band"

set file [waveform wake_column.txt {time v(vout)} $times [steps {0 0.5e-6 -0.2 0.5e-6 1.0e-6 -0.01}]]
expect "named column" wake.tcl [list $file --t0 0.5e-6 --final $final --column v(vout)] \
    [list t_wake_us 0.499 1e-6]

refuse "t0 after the record" wake.tcl [list [file join $work wake_settled.txt] --t0 3.5e-6 --final $final]
refuse "t0 before the record" wake.tcl [list [file join $work wake_settled.txt] --t0 -1e-9 --final $final]
refuse "missing --final" wake.tcl [list [file join $work wake_settled.txt] --t0 0.5e-6]
refuse "missing column" wake.tcl [list [file join $work wake_column.txt] --t0 0.5e-6 --final $final]
refuse "missing file" wake.tcl [list [file join $work absent.txt] --t0 0.5e-6 --final $final]
set channel [open [file join $work wake_settled.txt] r]
set text [read $channel]
close $channel
set channel [open [file join $work wake_garbled.txt] w]
puts -nonewline $channel [regsub {(\n\s+\S+\s+\S+\s*\n\s+\S+\s+)\S+} $text {\1--}]
close $channel
refuse "garbled number" wake.tcl [list [file join $work wake_garbled.txt] --t0 0.5e-6 --final $final]


# dB-linear steps
# Each step's swing is the ideal one at its decoded code; errors are in dB on
# the swing of one step, rises in LSB of the swing over the step before it.
proc decoded {k} {
    return [expr {min(255, int(floor(256 * pow(2.0, -$k / 12.0) + 0.5)))}]
}

proc db_steps {name args} {
    global vcm ratio
    set options [dict merge {errors {} rises {} swap 0 count 64 first 0 header {step vout_hi vout_lo}} $args]
    set rows {}
    set lsb [expr {0.4 / 256}]
    set previous 0
    for {set k [dict get $options first]} {$k < [dict get $options first] + [dict get $options count]} {incr k} {
        set swing [expr {0.4 * $ratio * [decoded $k] / 256}]
        if {[dict exists $options errors $k]} {
            set swing [expr {$swing * pow(10, [dict get $options errors $k] / 20.0)}]
        }
        if {[dict exists $options rises $k]} {
            set swing [expr {$previous + [dict get $options rises $k] * $lsb}]
        }
        set previous $swing
        set hi [expr {$vcm - $swing / 2}]
        set lo [expr {$vcm + $swing / 2}]
        lappend rows [expr {[dict get $options swap] ? [list $k $lo $hi] : [list $k $hi $lo]}]
    }
    return [write_table $name [dict get $options header] $rows]
}

set file [db_steps db_ideal.txt]
expect "ideal steps" db.tcl [list $file] \
    [list db_gain_err_db 0 1e-6 db_rising_steps 0 0 err_k35_db 0 1e-6 gain_k0_db [expr {20 * log10($ideal)}] 1e-5]
expect "levels swapped" db.tcl [list [db_steps db_swapped.txt swap 1]] \
    [list db_gain_err_db 0 1e-6 db_rising_steps 0 0]
expect "step 20 low by 0.1 dB" db.tcl [list [db_steps db_low20.txt errors {20 -0.1}]] \
    [list db_gain_err_db 0.1 1e-6 err_k20_db -0.1 1e-6 err_k19_db 0 1e-6 db_rising_steps 0 0]
expect "worst of two, larger first" db.tcl [list [db_steps db_worst_a.txt errors {10 0.08 30 -0.03}]] \
    [list db_gain_err_db 0.08 1e-6 err_k10_db 0.08 1e-6 err_k30_db -0.03 1e-6]
expect "worst of two, larger last" db.tcl [list [db_steps db_worst_b.txt errors {10 0.03 30 -0.08}]] \
    [list db_gain_err_db 0.08 1e-6 err_k10_db 0.03 1e-6 err_k30_db -0.08 1e-6]
expect "error past k = 35 printed, not held" db.tcl [list [db_steps db_late.txt errors {50 1.0}]] \
    [list db_gain_err_db 0 1e-6 err_k50_db 1.0 1e-6]
expect "reference step high by 0.05 dB" db.tcl [list [db_steps db_k0.txt errors {0 0.05}]] \
    [list db_gain_err_db 0.05 1e-6 err_k01_db -0.05 1e-6 gain_k0_db [expr {20 * log10($ideal) + 0.05}] 1e-5]
expect "repeated code 0.02 LSB up" db.tcl [list [db_steps db_rise.txt rises {52 0.02}]] \
    [list db_rising_steps 1 0 db_largest_rise_lsb 0.02 1e-6]
expect "repeated code 0.005 LSB up, inside the resolution" db.tcl [list [db_steps db_small_rise.txt rises {52 0.005}]] \
    [list db_rising_steps 0 0 db_largest_rise_lsb 0.005 1e-6]
expect "gain 6 dB low is not alive" db.tcl [list [db_steps db_half.txt] --gain [expr {$ideal * 2}]] \
    [list db_gain_err_db 99 0 db_rising_steps 64 0] "out of window"
refuse "63 steps" db.tcl [list [db_steps db_short.txt count 63]]
refuse "step 64" db.tcl [list [db_steps db_past.txt first 1]]
refuse "missing column" db.tcl [list [db_steps db_header.txt header {step vout_a vout_lo}]]
refuse "missing file" db.tcl [list [file join $work absent_db.txt]]
set channel [open $file r]
set text [read $channel]
close $channel
set channel [open [file join $work db_garbled.txt] w]
puts -nonewline $channel [regsub {(\n\s+\S+\s+)\S+} $text {\1nan}]
close $channel
refuse "garbled number" db.tcl [list [file join $work db_garbled.txt]]

cd $base
file delete -force $work
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
