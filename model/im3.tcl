# Two-tone intermodulation of the model

source [file join [file dirname [file normalize [info script]]] model.tcl]

set run [environment SIGNOFF_DIR]
puts "model two-tone run at corner [environment SIGNOFF_CORNER]"

# Extract the parameters from block runs
set parameters [extract_parameters]
file mkdir [file join $run model]
write_card $parameters [file join $run model card.inc]
compile_model [file join $run model]

# Run both tones at full-scale code, and read the last 10 us
run_deck model [file join $model_dir im3.sp]
set measure [file join $project_root benches measure im3.tcl]
set record [file join $run model tones.dat]
if {[catch {exec tclsh $measure $record --low 0.9e6 --high 1.1e6 --span 10e-6 2>@1} output]} {
    fail "im3.tcl failed on the model's record: $output"
}
puts $output
