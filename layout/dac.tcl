source [file join [file dirname [info script]] common.tcl]
begin dac

proc draw_dac {} {
    load dac
    box values 0 0 0 0
    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8_lvt

    # pmos of both legs on the vrefp axis in one well, nmos outside; the nmos
    # is set east of the pmos so that no stub of one meets a stub of the other
    set ptop 17.31
    set tracks {bitb dacp vrefn}
    set ylow [expr {$ptop + 0.6}]
    set nbottom [expr {$ylow + [llength $tracks] * 0.8 + 0.2}]
    set ntop [expr {$nbottom + 5.26}]
    set legs {}
    foreach sign {1 -1} leg {dacp dacn} input {bitb bit} pname {xpp xpn} nname {xnp xnn} {
        set up [expr {$sign > 0}]
        set p [place $pname $pfet 0 [expr {$up ? 0 : -$ptop}] \
            [list w 16 l 0.5 topc $up botc [expr {!$up}] glc 0 grc 0]]
        dict set p def [instance list celldef $pname]
        set n [place $nname $nfet 1.67 [expr {$up ? $nbottom : -$ntop}] \
            [list w 4 l 0.15 topc [expr {!$up}] botc $up glc 0 grc 0]]
        dict set n def [instance list celldef $nname]
        dict set legs $leg p [probe $p dac]
        dict set legs $leg n [probe $n dac]
        dict set legs $leg input $input
        dict set legs $leg sign $sign
    }
    set west -2.5
    set east 6.0

    # each leg: gates on bit or bitb, drains on the output, nmos source on vrefn
    set pins {}
    dict for {leg item} $legs {
        set sign [dict get $item sign]
        set input [dict get $item input]
        set y {}
        set i 0
        foreach net $tracks {
            dict set y $net [expr {$sign * ($ylow + 0.4 + $i * 0.8)}]
            incr i
        }
        dict set y $leg [dict get $y dacp]
        dict set y $input [dict get $y bitb]
        set ends {}
        foreach kind {p n} {
            set d [dict get $item $kind]
            set yg [dict get $d yg]
            set ys [dict get $d ys]
            set xc [expr {([dict get $d xs] + [dict get $d xd]) / 2.0}]
            rect metal1 [expr {$xc - 0.1}] [expr {$yg - 0.115}] [dict get $d xg] [expr {$yg + 0.115}]
            set nets [list xd $leg xg $input]
            if {$kind eq "n"} {
                lappend nets xs vrefn
            } else {
                rect metal1 [expr {[dict get $d xs] - 0.115}] [expr {min($ys, 0)}] \
                    [expr {[dict get $d xs] + 0.115}] [expr {max($ys, 0)}]
            }
            foreach {key net} $nets {
                set x [dict get $d $key]
                set from [expr {$key eq "xg" ? $yg : $ys}]
                set to [dict get $y $net]
                via_1 $x $from
                stub $x $from $to
                via_2 $x $to
                dict lappend ends $net $x
            }
        }

        # tracks: the output and vrefn east, the input west to its lane
        set xlane -1.0
        foreach net [list $leg vrefn $input] {
            set xs [dict get $ends $net]
            set x1 [tcl::mathfunc::min {*}$xs]
            set x2 [expr {$net eq $input ? [tcl::mathfunc::max {*}$xs] : $east}]
            if {$net eq $input} {
                set x1 $xlane
            }
            hwire metal3 [dict get $y $net] [expr {$x1 - 0.05}] [expr {$x2 - 0.25}] 0.5
        }

        # input pin beside the axis, at the height of the comparator's
        set yin [expr {$sign * 6.4}]
        hwire metal3 $yin [expr {$west + 0.25}] $xlane 0.5
        foreach yv [list $yin [dict get $y $input]] {
            pad via3 $xlane $yv 0.16
            pad metal4 $xlane $yv 0.25
        }
        vwire metal4 $xlane $yin [dict get $y $input]
        dict set pins $input [list metal3 $west [expr {$yin - 0.25}] [expr {$west + 1.0}] [expr {$yin + 0.25}]]
        set yo [dict get $y $leg]
        dict set pins $leg [list metal3 [expr {$east - 1.0}] [expr {$yo - 0.25}] $east [expr {$yo + 0.25}]]

        # nmos body on the outer ring edge
        set yr [expr {$sign * $ntop}]
        rail_line 1.67 3.25 $yr
        rect metal1 [expr {$west + 0.3}] [expr {$yr - 0.2}] 3.25 [expr {$yr + 0.2}]
    }

    # vrefn joined east of the devices
    set xv [expr {$east - 1.6}]
    set yv [expr {$ylow + 0.4 + 2 * 0.8}]
    vwire metal4 $xv -$yv $yv
    foreach s {1 -1} {
        pad via3 $xv [expr {$s * $yv}] 0.16
        pad metal4 $xv [expr {$s * $yv}] 0.25
    }
    dict set pins vrefn [list metal3 [expr {$east - 1.0}] [expr {$yv - 0.25}] $east [expr {$yv + 0.25}]]

    # vrefp axis, body and sources of both pmos
    rail_line 0 1.93 0
    rect metal1 0 -0.2 $east 0.2
    rect nwell -0.265 [expr {-$ptop - 0.265}] 2.195 [expr {$ptop + 0.265}]
    dict set pins vrefp [list metal1 [expr {$east - 1.0}] -0.2 $east 0.2]

    # vss strap west, vdd only as a port
    set xs [expr {$west + 0.6}]
    vwire metal2 $xs -$ntop $ntop
    via $xs $ntop 1 2
    via $xs -$ntop 1 2
    dict set pins vss [list metal1 [expr {$west + 0.3}] [expr {$ntop - 0.2}] [expr {$west + 1.3}] [expr {$ntop + 0.2}]]
    dict set pins vdd [list metal1 $west 3.0 [expr {$west + 1.0}] 3.4]

    set ports {}
    foreach name {bit bitb vrefp vrefn dacp dacn vdd vss} {
        dict set ports $name [pin $name {*}[dict get $pins $name]]
    }
    select clear
    return $ports
}

finish dac [draw_dac]
