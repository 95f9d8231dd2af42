set root [pwd]
set python [expr {[info exists env(PYTHON)] ? $env(PYTHON) : "python3"}]
set model_binary [file join $root build model redsig_model]
set clock 1.024e6

proc fail {message} {
  puts stderr "$::bench: $message"
  exit 1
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
  foreach pattern {{^\s*error\M} {simulation\(s\) aborted} {doAnalyses:} {timestep too small}} {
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

proc block_simulation {} {
  write_deck blocks.spice "model blocks" [read_text [file join $::root bench model_blocks.spice]]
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
