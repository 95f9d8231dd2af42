set bench agree
source [file join [pwd] bench model_common.tcl]

set vin [need_env SIGNOFF_VIN]
set cells [regexp -all -inline -line -nocase {^\.subckt\s+(\S+)} [read_text [need_env SIGNOFF_NETLIST]]]
set cells [lmap {line name} $cells {set name}]

# The modulator deck as signoff would run it: cells defined in the netlist are
# taken from there, so their own files are left out, and a project file that
# includes one of them is written in place.
proc expand {path} {
  set kept {}
  foreach line [split [read_text $path] \n] {
    if {[regexp -nocase {^\s*\.include\s+(\S+)} $line -> target]} {
      set target [string map [list {$ROOT} $::root {$PDK_ROOT} $::env(PDK_ROOT)] $target]
      if {[file rootname [file tail $target]] in $::cells && [file tail [file dirname $target]] eq "spice"} {
        continue
      }
      if {[string match "$::root/*" $target] && [regexp -line {^\s*\.include} [read_text $target]]} {
        lappend kept {*}[expand $target]
        continue
      }
      set line ".include $target"
    } elseif {[regexp -nocase {^\s*\.end\s*$} $line]} {
      continue
    }
    lappend kept $line
  }
  return $kept
}

cd [need_env SIGNOFF_DIR]

# transistors
set body [expand [file join $root bench modulator.spice]]
lappend body ".param vin=$vin"
write_deck modulator.spice "agree, transistors at vin = $vin" [join $body \n]
set transistors [figures_of [run_ngspice modulator.spice modulator.log]]
foreach name {density x1_rms_mv x2_rms_mv} {
  if {![dict exists $transistors $name]} {
    fail "the transistor run printed no $name"
  }
}

# model at the same input, with no injected noise, as the transistors have none
block_simulation
run_model agree [list --cycles 520 --vin $vin]
if {[catch {exec $python [file join $root bench model_record.py] agree.txt \
    --density [dict get $transistors density] \
    --x1-rms-mv [dict get $transistors x1_rms_mv] \
    --x2-rms-mv [dict get $transistors x2_rms_mv] 2>@1} result]} {
  fail "model record: $result"
}
foreach name {density x1_rms_mv x2_rms_mv} {
  puts "transistor_$name = [dict get $transistors $name]"
}
puts $result
