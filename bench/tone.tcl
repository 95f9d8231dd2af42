set bench tone
source [file join [pwd] bench model_common.tcl]

# the short tone record of the transistors, bin 9 of 8192 clocks at -6 dBFS
set record [expr {int([setting record 8192])}]
set settle [expr {int([setting settle 200])}]
set tone_bin [expr {int([setting tone_bin 9])}]
set lowest_bin [expr {int([setting lowest_bin 2])}]
set band_bin [expr {int([setting band_bin 32])}]
set half_width [expr {int([setting half_width 2])}]
set amplitude [setting amplitude 0.5]
set phase_deg [setting phase 0]
set reltol [setting reltol 1e-4]
set maxstep [setting maxstep 20e-9]
set phases [expr {int([setting phases 16])}]
set cycles [expr {$record + $settle}]
set frequency [expr {$tone_bin * $clock / $record}]
set cells [netlist_cells]

cd [need_env SIGNOFF_DIR]

# Model first, since it takes seconds and the transistors an hour or more. It
# has no injected noise, because the transistors are silent in transient, and
# its first phase is the transistors' own.
block_simulation
set stimulus [list --cycles $cycles --amplitude $amplitude --frequency $frequency]
lassign [model_phases quiet $stimulus $phases [expr {$phase_deg * 3.14159265358979 / 180.0}]] quiet
set model [spectrum $quiet 2 $record $tone_bin $lowest_bin $band_bin $half_width]
set same [spectrum [lindex $quiet 0] 2 $record $tone_bin $lowest_bin $band_bin $half_width]

# transistors
set body [expand [file join $root bench tone.spice] $cells]
foreach {name value} [list settle $settle record $record tone_bin $tone_bin amplitude $amplitude \
    phase $phase_deg reltol $reltol maxstep $maxstep] {
  lappend body ".param $name=$value"
}
write_deck tone.spice "tone record at phase $phase_deg degrees" [join $body \n]
run_ngspice tone.spice tone.log
set transistors [spectrum tone_bits.txt 1 $record $tone_bin $lowest_bin $band_bin $half_width]

# side by side; a record is consistent with the model inside its phase range
foreach {figure value} $transistors {
  puts "transistor_$figure = $value"
}
puts "transistor_reltol = $reltol"
puts "transistor_maxstep_ns = [expr {$maxstep * 1e9}]"
puts "transistor_phase_deg = $phase_deg"
foreach {figure value} $same {
  puts "model_same_phase_$figure = $value"
}
puts "model_sndr_lowest_db = [dict get $model sndr_db]"
puts "model_sndr_highest_db = [dict get $model sndr_highest_db]"
puts "model_sndr_power_mean_db = [dict get $model sndr_power_mean_db]"
puts "model_phases = $phases"
set sndr [dict get $transistors sndr_db]
puts "inside_model_range = [expr {$sndr >= [dict get $model sndr_db] && $sndr <= [dict get $model sndr_highest_db]}]"
