# tb figures

source [file join [file dirname [info script]] marks.tcl]

# the figures that one measurement printed
proc printed {output names} {
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name [number $name $value]
        }
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            fail "no $name among the figures"
        }
    }
    return $figures
}

# linearity of both sweeps
set linearity [printed [measure linearity.tcl lin.dat] {inl_lsb dnl_lsb rel_bits gain_fs_db}]

# wake-up against the output at full-scale code with the input low, taken from the sweep
set sweep [read_columns lin.dat]
set final ""
foreach code [column $sweep code] low [column $sweep vout_lo] {
    if {round($code) == 255} {
        set final $low
    }
}
if {$final eq ""} {
    fail "no code 255 in lin.dat"
}
set marks [read_marks marks.txt]
set wake [printed [measure wake.tcl wake.dat --t0 [mark $marks t_pd] --final $final] t_wake_us]

# tone
set tone [printed [measure thd.tcl tone.dat --f0 1e6 --periods 4] {thd_dbc h2_dbc h3_dbc fund_vpk}]

# Summary for the reader
# These lines hold no "name = value", so that nothing in them is taken for a figure.
set ideal_db [expr {20 * log10(255.0 / 256 * 20 / 20.2)}]
puts ""
puts [format "whole macro with its sequencer, woken at WAKE %d with CLK at 10 MHz" [expr {round([mark $marks wake])}]]
puts [format "  wake-up: VOUT within 1 LSB of its final value %.3f us after PD falls (code 255, VIN at VCM - 0.2 V)" \
    [dict get $wake t_wake_us]]
puts [format "  1 MHz tone, 0.2 V peak, code 255: %.1f dBc THD, %.1f dBc second and %.1f dBc third harmonic, %.1f mV peak out" \
    [dict get $tone thd_dbc] [dict get $tone h2_dbc] [dict get $tone h3_dbc] [expr {1000 * [dict get $tone fund_vpk]}]]
puts [format "  all 256 codes at VIN of VCM +/- 0.2 V: largest INL %.3f LSB, largest DNL %.3f LSB, %.2f relative bits" \
    [dict get $linearity inl_lsb] [dict get $linearity dnl_lsb] [dict get $linearity rel_bits]]
puts [format "  full-scale gain: %.3f dB, against %.3f dB from 255/256 and the 200 ohm source" \
    [dict get $linearity gain_fs_db] $ideal_db]
