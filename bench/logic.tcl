proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

proc run {log args} {
    if {[catch {exec {*}$args >& $log}]} {
        set channel [open $log r]
        set lines [split [string trimright [read $channel]] \n]
        close $channel
        puts stderr [join [lrange $lines end-20 end] \n]
        fail "[file tail [lindex $args 0]] failed, see [file normalize $log]"
    }
}

proc figures {log names} {
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach name $names {
        if {![regexp -line "^$name = \[0-9\]+$" $text line]} {
            fail "no $name in $log"
        }
        puts $line
    }
}

set root [pwd]
if {[info exists env(SIGNOFF_DIR)]} {
    set work $env(SIGNOFF_DIR)
} else {
    set work $root/build/logic
}
file mkdir $work
set rtl $root/rtl/sinc3.sv

# bit stream from the file given, else from the model
if {[llength $argv] > 0} {
    set bits [file normalize [lindex $argv 0]]
} else {
    set model $root/build/model/redsig_model
    if {![file executable $model]} {
        fail "$model is missing; make model builds it"
    }
    set bits $work/model_bits.txt
    run $work/model.log $model +params=$root/tb/nominal.params +out=$bits
}

cd $work

# builds
run verilator.log verilator --binary --timing --timescale 1ns/1ps -j 2 --top-module sinc3_tb \
    -Mdir verilator -o sinc3_tb $rtl $root/tb/sinc3_tb.sv
run iverilog.log iverilog -g2012 -o sinc3_reset_tb.vvp $rtl $root/tb/sinc3_reset_tb.sv

# runs
run sinc3_tb.log verilator/sinc3_tb +bits=$bits
figures sinc3_tb.log {failures words_checked}
run sinc3_reset_tb.log vvp -n sinc3_reset_tb.vvp
figures sinc3_reset_tb.log reset_unknowns
