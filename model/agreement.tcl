# Model against transistors over all 256 codes

source [file join [file dirname [file normalize [info script]]] model.tcl]

set run [environment SIGNOFF_DIR]
puts "model agreement at corner [environment SIGNOFF_CORNER]"

# Extract the parameters from block runs
set parameters [extract_parameters]
file mkdir [file join $run model]
write_card $parameters [file join $run model card.inc]
compile_model [file join $run model]

# Sweep the model, then the transistors
set figures [run_deck model [file join $model_dir sweep.sp]]
set points [dict get [require $figures points model] points]
if {$points != 512} {
    fail "model: the sweeps hold $points points, not 512"
}
set model [read_levels [file join $run model lin.dat]]
run_deck transistors [file join $project_root benches mc.sp]
set transistors [read_levels [file join $run transistors lin.dat]]

# Compare every code at both input levels
lassign [largest_difference $model $transistors] worst code level
puts "note: largest difference at code $code, input level $level"
puts [format "max_err_lsb = %.6g" $worst]
