set bench model
source [file join [pwd] bench model_common.tcl]

# the architecture's test tone, unless a sweep asks for another; signoff
# passes sweep values as reals
proc setting {name default} {
  set key SIGNOFF_[string toupper $name]
  expr {[info exists ::env($key)] && $::env($key) ne "" ? $::env($key) : $default}
}
set record [expr {int([setting record 131072])}]
set settle [expr {int([setting settle 512])}]
set tone_bin [expr {int([setting tone_bin 129])}]
set lowest_bin [expr {int([setting lowest_bin 3])}]
set band_bin [expr {int([setting band_bin 512])}]
set half_width [expr {int([setting half_width 3])}]
set amplitude [setting amplitude 0.5]
set high_steps [expr {int([setting high_steps 25])}]
set seed [expr {int([setting seed 1])}]
set cycles [expr {$record + $settle}]
set frequency [expr {$tone_bin * $clock / $record}]

cd [need_env SIGNOFF_DIR]
block_simulation

set stimulus [list --cycles $cycles --amplitude $amplitude --frequency $frequency --high-steps $high_steps]

proc spectrum {name prefix} {
  if {[catch {exec $::python [file join $::root bench spectrum.py] $name.txt --record $::record \
      --tone-bin $::tone_bin --lowest-bin $::lowest_bin --band-bin $::band_bin \
      --signal-half-width $::half_width --column 2 2>@1} result]} {
    fail "spectrum of $name: $result"
  }
  dict for {figure value} [figures_of $result] {
    puts "$prefix$figure = $value"
  }
}

# with the first integrator's noise, an estimate from .noise, injected at the input
puts [run_model tone [list {*}$stimulus --density noise_density.txt --noise-out noise.txt --seed $seed] noise.txt]
spectrum tone ""

# the same record with no injected noise
run_model quiet $stimulus
spectrum quiet quiet_
