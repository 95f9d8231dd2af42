set bench modulator
source [file join [pwd] bench model_common.tcl]

set vin [need_env SIGNOFF_VIN]
set cells [netlist_cells]

# signoff leaves SIGNOFF_SEED empty on the nominal run and numbers the samples
set nominal [expr {![info exists env(SIGNOFF_SEED)] || $env(SIGNOFF_SEED) eq ""}]

cd [need_env SIGNOFF_DIR]

# Block simulations and the model on the nominal run only: the block fit
# refuses a virtual ground 1 mV off, which an OTA2 mismatch sample reaches.
# They go first because they take seconds and the transistors minutes.
if {$nominal} {
  block_simulation
  run_model model [list --cycles 520 --vin $vin]
}

# transistors
set body [expand [file join $root bench modulator.spice] $cells]
lappend body ".param vin=$vin"

# ngspice lowers the case of a path in sim_args, so the decimator's object is
# linked into the run folder and named from there
set cosim [file join $root build cosim sinc3.vvp]
if {![file exists $cosim]} {
  fail "no decimator object at $cosim, run make cosim"
}
file delete sinc3.vvp
file link -symbolic sinc3.vvp $cosim
set body [lmap line $body {string map [list {"$ROOT/build/cosim/sinc3.vvp"} {"./sinc3.vvp"}] $line}]
if {[lsearch -glob $body {*sim_args=\["./sinc3.vvp"\]*}] < 0} {
  fail "the modulator deck no longer names \$ROOT/build/cosim/sinc3.vvp in its sim_args"
}

write_deck modulator.spice "modulator at vin = $vin" [join $body \n]
set transistors [figures_of [run_ngspice modulator.spice modulator.log]]
foreach name {density density_error x1_rms_mv x2_rms_mv power_uw startup_us word_error} {
  if {![dict exists $transistors $name]} {
    fail "the transistor run printed no $name, see modulator.log"
  }
}
dict for {name value} $transistors {
  puts "$name = $value"
}

# model against transistors
if {$nominal} {
  if {[catch {exec $python [file join $root bench model_record.py] model.txt \
      --density [dict get $transistors density] \
      --x1-rms-mv [dict get $transistors x1_rms_mv] \
      --x2-rms-mv [dict get $transistors x2_rms_mv] 2>@1} result]} {
    fail "model record: $result"
  }
  set gaps [figures_of $result]
  foreach name {density_gap x1_gap x2_gap} {
    if {![dict exists $gaps $name]} {
      fail "the model record printed no $name"
    }
  }
  puts $result
}
