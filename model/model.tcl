# Parameter extraction and runs of the fulcrum-ladder model

set model_dir [file dirname [file normalize [info script]]]
set project_root [file dirname $model_dir]
source [file join $project_root benches measure columns.tcl]
source [file join $project_root benches measure tones.tcl]

set lsb_v [expr {0.4 / 256}]

# Read one named environment variable, or stop
proc environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set: run this through signoff"
    }
    return $::env($name)
}

# Expand the project's own includes, naming the project's root in place of $ROOT
# signoff does this for its decks. ngspice cannot: it folds the case of the d_cosim path.
proc expand {text folder} {
    global project_root
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\s*\.include\s+"?\$ROOT/([^"\s]+)"?\s*$} $line -> name]} {
            set path [file join $project_root $name]
            if {![file isfile $path]} {
                fail "included file $path is missing"
            }
            set channel [open $path r]
            set included [read $channel]
            close $channel
            lappend lines "* $name" [expand $included $folder]
        } else {
            lappend lines [string map [list {$ROOT} $project_root {$RUN} $folder] $line]
        }
    }
    return [join $lines \n]
}

# Write a deck from a template, with the corner's models and cells ahead of its body
proc write_deck {template path} {
    set channel [open $template r]
    set lines [split [read $channel] \n]
    close $channel
    set channel [open $path w]
    puts $channel [lindex $lines 0]
    puts $channel ".include [environment SIGNOFF_HEADER]"
    puts $channel ".include [environment SIGNOFF_NETLIST]"
    puts $channel [expand [join [lrange $lines 1 end] \n] [file dirname $path]]
    close $channel
}

# Take every "name = number" line of a simulator's output
proc read_figures {text} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# Keep the named figures as numbers, or stop
proc require {figures names what} {
    set values [dict create]
    foreach name $names {
        if {![dict exists $figures $name]} {
            fail "$what printed no $name"
        }
        dict set values $name [number "$what: $name" [dict get $figures $name]]
    }
    return $values
}

# Run one deck in a folder of its own and return its figures
proc run_deck {name template} {
    set folder [file join [environment SIGNOFF_DIR] $name]
    file mkdir $folder
    set deck [file join $folder deck.sp]
    write_deck $template $deck
    puts "running $name"
    set start [clock milliseconds]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b deck.sp > run.log 2>@1} message]
    cd $here
    set channel [open [file join $folder run.log] r]
    set log [read $channel]
    close $channel
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    if {$status} {
        fail "$name: ngspice failed ($message), see [file join $folder run.log]"
    }
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*error|simulation\(s\) aborted|no such vector|doanalyses: } $line]} {
            fail "$name: $line (see [file join $folder run.log])"
        }
    }
    puts [format "  %s done in %.1f s" $name $seconds]
    return [read_figures $log]
}

# Solve the ladder for a unit input with every leg end at zero
# Nodes n6 to n0 hang below VIN (node 7); legs[k] is the conductance of leg k with its switch.
# Returns the eight leg currents and the input current.
proc ladder_currents {arm legs term} {
    set g [expr {1.0 / $arm}]
    # tridiagonal system for n6 .. n0, top first
    set diagonal {}
    set right {}
    for {set k 6} {$k >= 0} {incr k -1} {
        set sum [expr {$g + [lindex $legs $k]}]
        if {$k > 0} {
            set sum [expr {$sum + $g}]
        } else {
            set sum [expr {$sum + $term}]
        }
        lappend diagonal $sum
        lappend right [expr {$k == 6 ? $g : 0.0}]
    }

    # eliminate downwards, then substitute back
    set count [llength $diagonal]
    for {set i 1} {$i < $count} {incr i} {
        set factor [expr {-$g / [lindex $diagonal [expr {$i - 1}]]}]
        lset diagonal $i [expr {[lindex $diagonal $i] + $factor * $g}]
        lset right $i [expr {[lindex $right $i] - $factor * [lindex $right [expr {$i - 1}]]}]
    }
    set volts [lrepeat $count 0.0]
    for {set i [expr {$count - 1}]} {$i >= 0} {incr i -1} {
        set value [lindex $right $i]
        if {$i < $count - 1} {
            set value [expr {$value + $g * [lindex $volts [expr {$i + 1}]]}]
        }
        lset volts $i [expr {$value / [lindex $diagonal $i]}]
    }

    # node voltages by leg, n0 first, VIN last
    set nodes [lreverse $volts]
    lappend nodes 1.0
    set currents {}
    foreach leg $legs node $nodes {
        lappend currents [expr {$leg * $node}]
    }
    set input [expr {[lindex $legs 7] + $g * (1.0 - [lindex $nodes 6])}]
    return [list $currents $input]
}

# Fit the arm resistance and the eight leg conductances to measured currents per volt of input
# The terminator is taken equal to the mean leg, since it is drawn and switched like one.
proc fit_ladder {measured input_measured} {
    if {[llength $measured] != 8} {
        fail "fit_ladder needs eight leg currents"
    }
    foreach value [concat $measured $input_measured] {
        if {![string is double -strict $value] || $value <= 0} {
            fail "fit_ladder: a measured current is not positive: $value"
        }
    }
    set arm 20e3
    set legs [lrepeat 8 [expr {0.5 / $arm}]]
    for {set round 0} {$round < 5000} {incr round} {
        set term [expr {[tcl::mathop::+ {*}$legs] / 8.0}]
        lassign [ladder_currents $arm $legs $term] currents input
        set worst 0.0
        foreach k {0 1 2 3 4 5 6 7} {
            set ratio [expr {[lindex $measured $k] / [lindex $currents $k]}]
            set worst [expr {max($worst, abs($ratio - 1))}]
            lset legs $k [expr {[lindex $legs $k] * $ratio}]
        }
        set arm_measured [expr {$input_measured - [lindex $measured 7]}]
        set arm_model [expr {$input - [lindex $currents 7]}]
        if {$arm_measured <= 0} {
            fail "fit_ladder: the input current is below the MSB leg's"
        }
        set ratio [expr {$arm_model / $arm_measured}]
        set worst [expr {max($worst, abs($ratio - 1))}]
        set arm [expr {$arm * $ratio}]
        if {$worst < 1e-13} {
            break
        }
    }
    if {$worst > 1e-10} {
        fail "fit_ladder did not converge (worst step $worst)"
    }
    set term [expr {[tcl::mathop::+ {*}$legs] / 8.0}]
    return [dict create arm $arm legs $legs term $term]
}

# Least-squares polynomial, coefficients from the constant up
proc fit_polynomial {xs ys degree} {
    set count [llength $xs]
    if {$count != [llength $ys] || $count <= $degree} {
        fail "fit_polynomial needs more points than its degree"
    }
    set size [expr {$degree + 1}]
    # normal equations
    set matrix {}
    set vector {}
    for {set i 0} {$i < $size} {incr i} {
        set row {}
        for {set j 0} {$j < $size} {incr j} {
            set sum 0.0
            foreach x $xs {
                set sum [expr {$sum + pow($x, $i + $j)}]
            }
            lappend row $sum
        }
        lappend matrix $row
        set sum 0.0
        foreach x $xs y $ys {
            set sum [expr {$sum + $y * pow($x, $i)}]
        }
        lappend vector $sum
    }
    # Gaussian elimination with partial pivoting
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-300} {
            fail "fit_polynomial: the points do not fix a degree-$degree curve"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
            set swap [lindex $vector $pivot]
            lset vector $pivot [lindex $vector $column]
            lset vector $column $swap
        }
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set j $column} {$j < $size} {incr j} {
                lset matrix $row $j [expr {[lindex $matrix $row $j] - $factor * [lindex $matrix $column $j]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }
    set coefficients [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set j [expr {$row + 1}]} {$j < $size} {incr j} {
            set sum [expr {$sum - [lindex $matrix $row $j] * [lindex $coefficients $j]}]
        }
        lset coefficients $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $coefficients
}

# Ladder parameters from the leg run
proc extract_ladder {figures} {
    set names {leg0_a leg1_a leg2_a leg3_a leg4_a leg5_a leg6_a leg7_a full_a input_a input_spread_a
        feedback_a through_imag_a total_imag_a points}
    set values [require $figures $names legs]
    if {[dict get $values points] != 512} {
        fail "legs: the sweeps hold [dict get $values points] points, not 512"
    }

    # currents per volt of input, from the 0.4 V difference
    set measured {}
    foreach k {0 1 2 3 4 5 6 7} {
        lappend measured [expr {[dict get $values leg${k}_a] / 0.4}]
    }
    set input [expr {[dict get $values input_a] / 0.4}]
    set fit [fit_ladder $measured $input]

    set feedback [dict get $values feedback_a]
    if {$feedback <= 0} {
        fail "legs: Rfb carries no current"
    }
    set omega [expr {2 * acos(-1) * 1e6}]
    set c_fb [expr {abs([dict get $values through_imag_a]) / $omega}]
    set c_iout [expr {abs([dict get $values total_imag_a]) / $omega - $c_fb}]
    set parameters [dict create r_arm [dict get $fit arm] g_term [dict get $fit term] \
        r_fb [expr {0.4 / $feedback}] c_fb $c_fb c_iout [expr {max($c_iout, 0.0)}]]
    foreach k {0 1 2 3 4 5 6 7} {
        dict set parameters g_leg$k [lindex [dict get $fit legs] $k]
    }
    return $parameters
}

# Op-amp parameters from the open-loop run: the DC curve and the gain-bandwidth
proc extract_opamp {figures} {
    set levels {150 200 250 300 350 400 450 500 550}
    set outs {}
    set inputs {}
    foreach level $levels {
        set values [require $figures [list out_v_at_${level}mv vid_uv_at_${level}mv] openloop]
        lappend outs [expr {[dict get $values out_v_at_${level}mv] - 0.35}]
        lappend inputs [expr {1e-6 * [dict get $values vid_uv_at_${level}mv]}]
    }
    set values [require $figures {a0_mid_db fp_hz ugb_mhz} openloop]
    if {[dict get $values fp_hz] <= 0 || [dict get $values a0_mid_db] < 20} {
        fail "openloop: the op-amp is not alive"
    }
    set coefficients [fit_polynomial $outs $inputs 4]
    set gbw [expr {pow(10, [dict get $values a0_mid_db] / 20.0) * [dict get $values fp_hz]}]
    set parameters [dict create v_mid 0.35 f_gbw $gbw]
    foreach coefficient $coefficients order {0 1 2 3 4} {
        dict set parameters vid$order $coefficient
    }
    return $parameters
}

# Wake-up time constant from the whole macro's run
proc extract_wake {figures} {
    set values [require $figures {tau_wake_s opamp_ua bias_ua} wake_tau]
    if {[dict get $values opamp_ua] < 20 || [dict get $values bias_ua] < 5} {
        fail "wake_tau: the macro is not alive after PD falls"
    }
    set tau [dict get $values tau_wake_s]
    if {$tau <= 0 || $tau > 2e-6} {
        fail "wake_tau: time constant $tau s is out of range"
    }
    return [dict create tau_wake $tau]
}

# Run every block deck and gather the model's parameters
proc extract_parameters {} {
    global model_dir project_root
    set parameters [extract_ladder [run_deck legs [file join $model_dir legs.sp]]]
    set parameters [dict merge $parameters \
        [extract_opamp [run_deck openloop [file join $project_root benches openloop.sp]]]]
    set parameters [dict merge $parameters \
        [extract_wake [run_deck wake_tau [file join $model_dir wake_tau.sp]]]]
    return $parameters
}

# Write the parameters as the model card of this corner
proc write_card {parameters path} {
    set channel [open $path w]
    puts $channel "* fl_model parameters of corner [environment SIGNOFF_CORNER], extracted by model/model.tcl"
    puts $channel ".model fl_model_corner fl_model"
    dict for {name value} $parameters {
        puts $channel [format "+ %s=%.9g" $name $value]
        puts [format "  %-10s %.6g" $name $value]
    }
    close $channel
}

# Compile the model into the run folder
proc compile_model {folder} {
    global model_dir
    file mkdir $folder
    set target [file join $folder fl_model.osdi]
    puts "compiling fl_model.va"
    if {[catch {exec openvaf [file join $model_dir fl_model.va] -o $target 2>@1} message]} {
        fail "openvaf failed: $message"
    }
    if {![file isfile $target]} {
        fail "openvaf wrote no $target"
    }
    return $target
}

# Output levels of every code from a lin.dat
proc read_levels {file} {
    set levels [read_sweep $file]
    if {[dict size $levels] != 256} {
        fail "$file holds [dict size $levels] codes, not 256"
    }
    return $levels
}

# Largest difference between two sets of per-code levels, in LSB, and where it lies
proc largest_difference {model transistors} {
    global lsb_v
    set worst -1.0
    set where {}
    for {set code 0} {$code < 256} {incr code} {
        foreach level {high low} a [dict get $model $code] b [dict get $transistors $code] {
            set error [expr {abs($a - $b) / $lsb_v}]
            if {$error > $worst} {
                set worst $error
                set where [list $code $level]
            }
        }
    }
    return [list $worst {*}$where]
}
