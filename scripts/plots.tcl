#!/usr/bin/env tclsh
# Datasheet plots from the run folders

source [file join [file dirname [file normalize [info script]]] datasheet.tcl]
source [file join [file dirname [file normalize [info script]]] .. benches measure tones.tcl]

set lsb 1.5625e-3

# Figures of the curves

# endpoint INL of the swing (vout_hi - vout_lo) at each code, in LSB of its own step
proc inl_curve {sweep} {
    if {[dict size $sweep] != 256} {
        fail "the sweep holds [dict size $sweep] codes, not 256"
    }
    set swing [dict create]
    dict for {k levels} $sweep {
        dict set swing $k [expr {[lindex $levels 0] - [lindex $levels 1]}]
    }
    set first [dict get $swing 0]
    set step [expr {([dict get $swing 255] - $first) / 255.0}]
    if {$step == 0} {
        fail "the swing does not move with code"
    }
    set curve {}
    for {set k 0} {$k < 256} {incr k} {
        lappend curve $k [expr {([dict get $swing $k] - $first) / $step - $k}]
    }
    return $curve
}

# spectrum of the last whole periods of a tone, in dBc, at each multiple of f0 / periods up to fmax
# The record must be uniform and the tone coherent over the periods taken, so no window is applied.
proc spectrum {times values f0 periods fmax} {
    set count [llength $times]
    if {$count < 3 || $count != [llength $values]} {
        fail "the record holds too few samples"
    }
    set dt [expr {([lindex $times end] - [lindex $times 0]) / ($count - 1)}]
    if {$dt <= 0} {
        fail "time does not increase"
    }
    for {set i 1} {$i < $count} {incr i} {
        if {abs([lindex $times $i] - [lindex $times $i-1] - $dt) > 0.01 * $dt} {
            fail [format "sampling is not uniform at %.6g s" [lindex $times $i]]
        }
    }
    set span [expr {$periods / $f0 / $dt}]
    set samples [expr {round($span)}]
    if {abs($span - $samples) > 0.01 || $samples > $count} {
        fail "$periods periods of $f0 Hz are not a whole number of samples within the record"
    }
    if {$fmax >= 0.5 / $dt} {
        fail "fmax lies above half the sampling rate"
    }
    set tail [lrange $values end-[expr {$samples - 1}] end]
    set tail_times [lrange $times end-[expr {$samples - 1}] end]
    set bins [expr {int($fmax / $f0 * $periods + 1e-9)}]
    set amplitudes {}
    for {set bin 1} {$bin <= $bins} {incr bin} {
        lappend amplitudes [tone_amplitude $tail_times $tail [expr {$bin * $f0 / $periods}]]
    }
    set fundamental [lindex $amplitudes [expr {$periods - 1}]]
    if {$fundamental == 0} {
        fail "the fundamental is zero"
    }
    set points {}
    set bin 0
    foreach amplitude $amplitudes {
        incr bin
        lappend points [expr {$bin * $f0 / $periods}] [expr {20 * log10(max($amplitude / $fundamental, 1e-8))}]
    }
    return $points
}

# Plotting

# write pairs or rows to a data file for gnuplot
proc write_data {path rows} {
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}

proc gnuplot {work name script} {
    set path [file join $work $name.gp]
    spill $path $script
    if {[catch {exec gnuplot $path 2>@1} output]} {
        fail "gnuplot $name: $output"
    }
}

# a title of three lines: what, the run, and the netlist
proc title {what folder bench} {
    set words [split "Run: [string map {` "" \" '} [run_label $folder]]"]
    set lines [list $what]
    set line ""
    foreach word $words {
        if {$line ne "" && [string length "$line $word"] > 95} {
            lappend lines $line
            set line $word
        } else {
            set line [string trim "$line $word"]
        }
    }
    lappend lines $line "Netlist: [netlist_of $folder $bench]"
    return [join $lines "\\n"]
}

# Plain text, because enhanced mode would set the underscores of corner names as subscripts
set terminal "set terminal png size 640,400 font ',9' noenhanced"

proc inl_plot {folder corner out work} {
    global terminal
    set records [lsort -dictionary [glob -nocomplain -directory [file join $folder spec mc] ${corner}_sample_*/lin.dat]]
    if {[llength $records] == 0} {
        fail "no mismatch records at $corner in $folder"
    }
    set plots {}
    set index 0
    foreach record $records {
        set curve [inl_curve [read_sweep $record]]
        set data [file join $work inl_${corner}_[incr index].dat]
        set rows {}
        foreach {code inl} $curve {
            lappend rows [list $code $inl]
        }
        write_data $data $rows
        lappend plots "'$data' using 1:2 with lines lc rgb '#3060a0' lw 1 notitle"
    }
    set title [title "Endpoint INL of the swing, [llength $records] mismatch samples, $corner" $folder mc]
    gnuplot $work inl_$corner "$terminal
set output '$out'
set title \"$title\" font ',8'
set xlabel 'code'
set ylabel 'INL (LSB)'
set xrange \[0:255\]
set yrange \[-0.75:0.75\]
set grid
plot [join $plots {, }]
"
}

proc thd_plot {folder out work} {
    global terminal
    set table [read_columns [file join $folder spec thd tt tone.dat]]
    set points [spectrum [column $table time] [column $table vout] 1e6 4 40e6]
    set rows {}
    foreach {frequency level} $points {
        lappend rows [list [expr {$frequency / 1e6}] $level]
    }
    set data [file join $work thd_tt.dat]
    write_data $data $rows
    set title [title "Spectrum of a full-scale 1 MHz tone at code 255, tt, last 4 periods" $folder thd]
    gnuplot $work thd_tt "$terminal
set output '$out'
set title \"$title\" font ',8'
set xlabel 'frequency (MHz)'
set ylabel 'level (dBc)'
set xrange \[0:40\]
set yrange \[-160:10\]
set grid
plot '$data' using 1:(-160):(0):(\$2 + 160) with vectors nohead lw 2 lc rgb '#3060a0' notitle, -46 with lines dt 2 lc rgb '#c03030' title 'THD limit, -46 dBc'
"
}

proc wake_plot {folder out work} {
    global terminal corners lsb
    set full {}
    set zoom {}
    foreach corner $corners {
        set directory [file join $folder spec wake $corner]
        set marks [dict create]
        foreach line [split [slurp [file join $directory marks.txt]] \n] {
            if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
                dict set marks $name [number $name $value]
            }
        }
        foreach name {t_pd final_v} {
            if {![dict exists $marks $name]} {
                fail "no $name in [file join $directory marks.txt]"
            }
        }
        set table [read_columns [file join $directory wake.dat]]
        set rows {}
        foreach time [column $table time] value [column $table vout] {
            lappend rows [list [expr {($time - [dict get $marks t_pd]) * 1e6}] $value [expr {($value - [dict get $marks final_v]) / $lsb}]]
        }
        set data [file join $work wake_$corner.dat]
        write_data $data $rows
        lappend full "'$data' using 1:2 with lines title '$corner'"
        lappend zoom "'$data' using 1:3 with lines notitle"
    }
    set title [title "Wake-up at WAKE = 15, full-scale code, VIN = VCM - 0.2 V, time from PD falling" $folder wake]
    gnuplot $work wake "set terminal png size 640,480 font ',9' noenhanced
set output '$out'
set multiplot layout 2,1 title \"$title\" font ',8'
set xrange \[0:3\]
set grid
set ylabel 'VOUT (V)'
set key bottom right
set arrow 1 from 2, graph 0 to 2, graph 1 nohead dt 2 lc rgb '#c03030'
set label 1 '2 us limit' at 2.03, graph 0.9 textcolor rgb '#c03030'
plot [join $full {, }]
set xlabel 'time from PD falling (us)'
set ylabel 'VOUT - final (LSB)'
set yrange \[-4:4\]
plot [join $zoom {, }], 1 with lines dt 2 lc rgb '#808080' title '1 LSB band', -1 with lines dt 2 lc rgb '#808080' notitle
unset multiplot
"
}

proc plots_main {argv} {
    set options [dict create mc build/signoff/fulcrum_ladder thd build/signoff/fulcrum_ladder \
        wake build/signoff/fulcrum_ladder out doc work build/datasheet/plots]
    foreach {word value} $argv {
        set name [string range $word 2 end]
        if {![string match --* $word] || ![dict exists $options $name] || $value eq ""} {
            fail "usage: plots.tcl \[--mc RUN\] \[--thd RUN\] \[--wake RUN\] \[--out DIR\] \[--work DIR\]"
        }
        dict set options $name $value
    }
    dict with options {}
    if {[auto_execok gnuplot] eq ""} {
        fail "gnuplot is not installed (Debian package gnuplot-nox)"
    }
    file mkdir $work

    # draw each plot and check its size
    set written {}
    foreach corner {ss_cold ss_hot} {
        puts "INL of every sample at $corner from $mc"
        inl_plot $mc $corner [file join $out inl_$corner.png] $work
        lappend written [file join $out inl_$corner.png]
    }
    puts "spectrum at tt from $thd"
    thd_plot $thd [file join $out thd_tt.png] $work
    lappend written [file join $out thd_tt.png]
    puts "wake-up at every corner from $wake"
    wake_plot $wake [file join $out wake.png] $work
    lappend written [file join $out wake.png]
    foreach path $written {
        if {![file isfile $path] || [file size $path] == 0} {
            fail "gnuplot wrote no $path"
        }
        if {[file size $path] > 60000} {
            fail "$path is [file size $path] bytes, over the 60 kB kept for a plot in doc/"
        }
        puts [format "%s: %.1f kB" $path [expr {[file size $path] / 1000.0}]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    plots_main $argv
}
