set bench model
source [file join [pwd] bench model_common.tcl]

# the architecture's test tone, unless a sweep asks for another
set record [expr {int([setting record 131072])}]
set settle [expr {int([setting settle 512])}]
set tone_bin [expr {int([setting tone_bin 129])}]
set lowest_bin [expr {int([setting lowest_bin 3])}]
set band_bin [expr {int([setting band_bin 512])}]
set half_width [expr {int([setting half_width 3])}]
set amplitude [setting amplitude 0.5]
set high_steps [expr {int([setting high_steps 25])}]
set seed [expr {int([setting seed 1])}]
set phases [expr {int([setting phases 4])}]
set cycles [expr {$record + $settle}]
set frequency [expr {$tone_bin * $clock / $record}]

cd [need_env SIGNOFF_DIR]
block_simulation

set stimulus [list --cycles $cycles --amplitude $amplitude --frequency $frequency --high-steps $high_steps]

# the lowest of several tone phases is the figure, with the first
# integrator's noise, an estimate from .noise, injected at the input
set noise [list --density noise_density.txt --noise-out noise.txt --seed $seed]
lassign [model_phases tone $stimulus $phases 0.0 $noise] tones parameters
puts $parameters
dict for {figure value} [spectrum $tones 2 $record $tone_bin $lowest_bin $band_bin $half_width] {
  puts "$figure = $value"
}

# the same records with no injected noise
lassign [model_phases quiet $stimulus $phases] quiet
dict for {figure value} [spectrum $quiet 2 $record $tone_bin $lowest_bin $band_bin $half_width] {
  puts "quiet_$figure = $value"
}
