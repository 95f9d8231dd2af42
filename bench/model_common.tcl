set root [pwd]
set python [expr {[info exists env(PYTHON)] ? $env(PYTHON) : "python3"}]
set model_binary [file join $root build model redsig_model]
set clock 1.024e6

proc fail {message} {
  puts stderr "$::bench: $message"
  exit 1
}

# a run's setting from signoff's --at, which passes sweep values as reals
proc setting {name default} {
  set key SIGNOFF_[string toupper $name]
  expr {[info exists ::env($key)] && $::env($key) ne "" ? $::env($key) : $default}
}

proc need_env {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    fail "$name is not set"
  }
  return $::env($name)
}

proc read_text {path} {
  set handle [open $path]
  set text [read $handle]
  close $handle
  return $text
}

proc write_text {path text} {
  set handle [open $path w]
  puts -nonewline $handle $text
  close $handle
}

# header, cells, then a deck body whose own title line is dropped
proc write_deck {path title body} {
  set lines [lrange [split [string map [list {$ROOT} $::root] $body] \n] 1 end]
  write_text $path [join [list "* $title" \
    ".include [need_env SIGNOFF_HEADER]" \
    ".include [need_env SIGNOFF_NETLIST]" \
    {*}$lines ".end" ""] \n]
}

proc run_ngspice {deck log} {
  if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
    fail "ngspice failed on $deck, see $log"
  }
  set text [read_text $log]
  foreach pattern {{^\s*error\M} {simulation\(s\) aborted} {doAnalyses:} {timestep too small}
      {unable to open input file} {message: .*(failed to|cannot open|mismatched)}} {
    if {[regexp -nocase -line "$pattern.*$" $text line]} {
      fail "ngspice on $deck: $line"
    }
  }
  return $text
}

# figure lines "name = value" of a text, as a dict
proc figures_of {text} {
  set found [dict create]
  foreach line [split $text \n] {
    if {[regexp {^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]} {
      dict set found $name $value
    }
  }
  return $found
}

# subcircuits that signoff's netlist defines, in lower case
proc netlist_cells {} {
  set found {}
  foreach {line name} [regexp -all -inline -line -nocase {^\.subckt\s+(\S+)} [read_text [need_env SIGNOFF_NETLIST]]] {
    lappend found [string tolower $name]
  }
  return $found
}

# A deck as signoff would run it: a cell that the netlist defines is taken from
# there, so its own file under spice/ is left out, and a project file that
# includes others is written in place.
proc expand {path cells} {
  set kept {}
  foreach line [split [read_text $path] \n] {
    if {[regexp -nocase {^\s*\.include\s+(\S+)} $line -> target]} {
      set target [string map [list {$ROOT} $::root {$PDK_ROOT} $::env(PDK_ROOT)] $target]
      if {[string tolower [file rootname [file tail $target]]] in $cells
          && [file tail [file dirname $target]] eq "spice"} {
        continue
      }
      if {[string match "$::root/*" $target] && [regexp -line {^\s*\.include} [read_text $target]]} {
        lappend kept {*}[expand $target $cells]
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

# A nodeset inside a cell names the schematic's hierarchy (xi1.xota.d1a), but
# an extracted cell is flat and names that net xota_d1a, as signoff writes it
# for a plain deck.
proc flat_nodesets {lines} {
  set bodies [dict create]
  set cell ""
  foreach line [split [read_text [need_env SIGNOFF_NETLIST]] \n] {
    if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
      set cell [string tolower $name]
    } elseif {[regexp -nocase {^\s*\.ends} $line]} {
      set cell ""
    } elseif {$cell ne ""} {
      dict append bodies $cell " $line"
    }
  }
  set cell_of [dict create]
  foreach line $lines {
    if {[regexp -nocase {^(x\S+)\s.*\s(\S+)\s*$} $line -> instance cell] && ![string match *=* $cell]} {
      dict set cell_of [string tolower $instance] [string tolower $cell]
    }
  }
  set kept {}
  foreach line $lines {
    if {[regexp -nocase {^\s*\.nodeset} $line]} {
      foreach {token instance inner} [regexp -all -inline -nocase {v\((x[^.()]+)\.([^()]+)\)} $line] {
        set cell [expr {[dict exists $cell_of [string tolower $instance]] ? [dict get $cell_of [string tolower $instance]] : ""}]
        if {$cell eq "" || ![dict exists $bodies $cell]} continue
        set flat [string map {. _} $inner]
        if {$flat in [string tolower [dict get $bodies $cell]]} {
          set line [string map [list $token "v($instance.$flat)"] $line]
        }
      }
    }
    lappend kept $line
  }
  return $kept
}

proc block_simulation {} {
  set body [flat_nodesets [expand [file join $::root bench model_blocks.spice] [netlist_cells]]]
  write_deck blocks.spice "model blocks" [join $body \n]
  run_ngspice blocks.spice blocks.log
}

# model parameters, then one model run; returns the parameters as printed
proc run_model {name arguments {noise ""}} {
  if {![file executable $::model_binary]} {
    fail "no model at $::model_binary, run make model"
  }
  if {[catch {exec $::python [file join $::root bench model_parameters.py] blocks.log $name.params \
      {*}$arguments 2>@1} parameters]} {
    fail "model parameters: $parameters"
  }
  set plusargs [list +params=$name.params +out=$name.txt]
  if {$noise ne ""} {
    lappend plusargs +noise=$noise
  }
  if {[catch {exec $::model_binary {*}$plusargs > $name.log 2>@1}]} {
    fail "model run $name failed, see $name.log"
  }
  return $parameters
}

# SNDR and harmonics of bit records, the lowest of them when there are several;
# the bits are the given column of each file
proc spectrum {files column record tone_bin lowest_bin band_bin half_width} {
  if {[catch {exec $::python [file join $::root bench spectrum.py] {*}$files --column $column \
      --record $record --tone-bin $tone_bin --lowest-bin $lowest_bin --band-bin $band_bin \
      --signal-half-width $half_width 2>@1} result]} {
    fail "spectrum of $files: $result"
  }
  return [figures_of $result]
}

# One record moves by a few dB with the tone's starting phase, so the model
# runs the same tone at evenly spaced phases from the given one. Returns the
# record files and the parameters of the last run.
proc model_phases {prefix stimulus phases {start 0.0} {noise {}}} {
  set files {}
  for {set index 0} {$index < $phases} {incr index} {
    set phase [expr {$start + 2.0 * 3.14159265358979 * $index / $phases}]
    set arguments [list {*}$stimulus --phase $phase]
    if {$noise ne ""} {
      set parameters [run_model $prefix$index [list {*}$arguments {*}$noise] noise.txt]
    } else {
      set parameters [run_model $prefix$index $arguments]
    }
    lappend files $prefix$index.txt
  }
  return [list $files $parameters]
}
