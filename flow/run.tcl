proc read_text {path} {
    if {![file isfile $path]} {
        error "$path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# each name must stand once, as "name = number", in the log
proc figures {path names} {
    set text [read_text $path]
    set found {}
    foreach name $names {
        set values [regexp -all -inline -line "^$name = (\\S+)\\s*$" $text]
        if {[llength $values] != 2} {
            error "$path has [expr {[llength $values] / 2}] lines of $name, not one"
        }
        set value [lindex $values 1]
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "$path gives $name as '$value'"
        }
        dict set found $name $value
    }
    return $found
}

proc worst_slacks {paths} {
    if {[llength $paths] == 0} {
        error "no corner to judge"
    }
    set worst {}
    foreach path $paths {
        dict for {name value} [figures $path {setup_slack_ns hold_slack_ns}] {
            if {![dict exists $worst $name] || $value < [dict get $worst $name]} {
                dict set worst $name $value
            }
        }
    }
    return $worst
}

# detailed router's report: three lines a violation, empty when clean
proc drc_violations {path} {
    set text [read_text $path]
    set count [regexp -all -line {^violation type: } $text]
    if {$count != [regexp -all -line {^\s+bbox = } $text]
            || ($count == 0 && [string trim $text] ne "")} {
        error "$path is not a detailed router report"
    }
    return $count
}

proc routing_violations {log drc_report} {
    set counts [figures $log {antenna_violations unrouted_nets}]
    set total [drc_violations $drc_report]
    dict for {name value} $counts {
        if {![string is entier -strict $value] || $value < 0} {
            error "$log gives $name as '$value'"
        }
        incr total $value
    }
    return $total
}

proc orfs {work log args} {
    set command [list make -f $::env(FLOW_HOME)/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=$work {*}$args]
    if {[catch {exec {*}$command >& $log}]} {
        set lines [split [string trimright [read_text $log]] \n]
        error "[join [lrange $lines end-15 end] \n]\n[join $command] failed, see $log"
    }
}

if {[file normalize [info script]] ne [file normalize $::argv0]} {
    return
}

cd [file dirname [file dirname [file normalize [info script]]]]
if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $::env(SIGNOFF_DIR)]
} else {
    set work [file normalize build/flow]
}
file mkdir $work

if {[catch {
    orfs $work $work/clean.log clean_all
    orfs $work $work/flow.log

    # each corner in a session of its own
    set logs {}
    foreach corner {slow fast} {
        set ::env(REPORT_CORNER) $corner
        lappend logs $work/timing_$corner.log
        orfs $work [lindex $logs end] run RUN_SCRIPT=flow/timing.tcl RUN_LOG_NAME_STEM=7_timing_$corner
    }
    set slacks [worst_slacks $logs]

    set ::env(DRC_REPORT) $work/drc.rpt
    file delete $::env(DRC_REPORT)
    orfs $work $work/routing.log run RUN_SCRIPT=flow/routing.tcl RUN_LOG_NAME_STEM=7_routing
    set violations [routing_violations $work/routing.log $::env(DRC_REPORT)]
} message]} {
    puts stderr "flow: $message"
    exit 1
}

puts "setup_slack_ns = [format %.3f [dict get $slacks setup_slack_ns]]"
puts "hold_slack_ns = [format %.3f [dict get $slacks hold_slack_ns]]"
puts "violations = $violations"
