source [file join [file dirname [info script]] common.tcl]
begin bias

proc move {pin dx dy} {
    lassign $pin layer x1 y1 x2 y2
    return [list $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# greedy metal2 tracks for one side, nearest the bars first
proc assign_tracks {spans} {
    set ends {}
    set tracks {}
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net xlo xhi
        set k 0
        while {$k < [llength $ends] && [lindex $ends $k] + 1.2 > $xlo} {
            incr k
        }
        if {$k == [llength $ends]} {
            lappend ends $xhi
        } else {
            lset ends $k $xhi
        }
        dict set tracks $net $k
    }
    return [list [llength $ends] $tracks]
}

proc draw_divider {} {
    set gen sky130_fd_pr__res_high_po_0p69
    set width 0.69
    set pitch 1.17
    set length 126.11
    set dummies 2
    set trackpitch 0.8
    set pattern [concat {*}[lrepeat 5 {rvp rvn rvn rvp}]]

    # chain: first net, last net, side it enters on
    set chains {
        rvp {vrefp vcm bottom}
        rvn {vcm vrefn bottom}
    }
    set exits {vrefp west vrefn west vcm east}

    load bias_div
    box values 0 0 0 0
    set count [expr {[llength $pattern] + 2 * $dummies}]
    set x0 [expr {0.115 + 1.0 + $width / 2}]
    set east [expr {$x0 + ($count - 1) * $pitch + $width / 2 + 1.0 + 0.23}]
    set xs {}
    set kinds {}
    for {set i 0} {$i < $count} {incr i} {
        lappend xs [expr {$x0 + $i * $pitch}]
        set j [expr {min(max($i - $dummies, 0), [llength $pattern] - 1)}]
        lappend kinds [lindex $pattern $j]
    }

    # nets at each bar end
    set ends [dict create]
    dict for {chain spec} $chains {
        lassign $spec first last side
        set units {}
        for {set i $dummies} {$i < $count - $dummies} {incr i} {
            if {[lindex $kinds $i] eq $chain} { lappend units $i }
        }
        set net $first
        foreach i $units {
            set other [expr {$side eq "top" ? "bottom" : "top"}]
            dict set ends $i $side $net
            set net ${chain}_[incr link]
            dict set ends $i $other $net
            set side $other
        }
        dict set ends [lindex $units end] $side $last
    }

    # spans of every net on each side
    set spans {top {} bottom {}}
    foreach side {top bottom} {
        set reach [dict create]
        dict for {i sides} $ends {
            set net [dict get $sides $side]
            set x [lindex $xs $i]
            if {[dict exists $reach $net]} {
                lassign [dict get $reach $net] lo hi
                dict set reach $net [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
            } else {
                dict set reach $net [list $x $x]
            }
        }
        dict for {net span} $reach {
            lassign $span lo hi
            if {[dict exists $exits $net]} {
                if {[dict get $exits $net] eq "west"} { set lo 0 } else { set hi $east }
            }
            dict lappend spans $side [list $net $lo $hi]
        }
    }
    lassign [assign_tracks [dict get $spans bottom]] nbottom bottomtracks
    lassign [assign_tracks [dict get $spans top]] ntop toptracks

    set ybar [expr {0.115 + 1.0 + $nbottom * $trackpitch + 0.6}]
    set bars {}
    for {set i 0} {$i < $count} {incr i} {
        lappend bars [place bar$i $gen [expr {[lindex $xs $i] - $width / 2}] $ybar [list l $length guard 0]]
    }
    set high [tcl::mathfunc::max {*}[lmap d $bars {dict get $d top}]]
    set ytrack0 [expr {$high + 0.6 + $trackpitch / 2}]
    set top [expr {$ytrack0 + ($ntop - 1) * $trackpitch + 1.0 + $trackpitch / 2}]
    tap_ring 0.115 0.115 [expr {$east - 0.115}] $top

    # stubs on metal1, tracks on metal2
    set trackbottom [expr {$ybar - 0.6 - $trackpitch / 2}]
    set extent {}
    for {set i 0} {$i < $count} {incr i} {
        set d [lindex $bars $i]
        set x [lindex $xs $i]
        set padtop [expr {[dict get $d top] - 1.0}]
        set padbottom [expr {[dict get $d bottom] + 1.0}]
        if {![dict exists $ends $i]} {
            vwire metal1 $x $padtop $top 0.32
            vwire metal1 $x $padbottom 0.115 0.32
            continue
        }
        foreach side {top bottom} pad [list $padtop $padbottom] {
            set net [dict get $ends $i $side]
            if {$side eq "top"} {
                set y [expr {$ytrack0 + [dict get $toptracks $net] * $trackpitch}]
            } else {
                set y [expr {$trackbottom - [dict get $bottomtracks $net] * $trackpitch}]
            }
            vwire metal1 $x $pad $y 0.32
            via $x $y 1 2
            dict set extent $net $side $y
        }
    }
    set pins {}
    foreach side {top bottom} {
        foreach span [dict get $spans $side] {
            lassign $span net lo hi
            set y [dict get $extent $net $side]
            hwire metal2 $y $lo $hi
            if {[dict exists $exits $net]} {
                if {[dict get $exits $net] eq "west"} {
                    dict set pins $net [list metal2 0 [expr {$y - 0.2}] 1.0 [expr {$y + 0.2}]]
                } else {
                    dict set pins $net [list metal2 [expr {$east - 1.0}] [expr {$y - 0.2}] $east [expr {$y + 0.2}]]
                }
            }
        }
    }
    dict set pins vss [list metal1 0 0 $east 0.23]
    dict set pins edge [list $east $top]
    return $pins
}

proc draw_mirror {} {
    set nfet sky130_fd_pr__nfet_01v8
    set lvt sky130_fd_pr__nfet_01v8_lvt
    set pfet sky130_fd_pr__pfet_01v8_lvt
    set unit {w 4 l 4 nf 1 guard 0}

    load bias_mirror
    box values 0 0 0 0

    # nmos units between dummies, the cascodes after them in the same ring
    set y0 0.815
    set x 0.815
    set nrow {}
    foreach name {xmnd1 xmnr1 xmnr2 xmnm1 xmnr3 xmnm2 xmnr4 xmnr5 xmnd2} {
        set d [place $name $nfet $x $y0 $unit]
        lappend nrow $d
        set x [expr {[dict get $d right] + 0.4}]
    }
    set x [expr {$x + 0.6}]
    set ci [place xmnci $lvt $x $y0 {w 10 l 0.5 nf 1 guard 0}]
    set co [place xmnco $lvt [expr {[dict get $ci right] + 1.0}] $y0 {w 4 l 0.5 nf 1 guard 0}]
    set nright [expr {[dict get $co right] + 0.7}]
    set ntop [expr {[dict get $ci top] + 0.7}]
    tap_ring 0.115 0.115 $nright $ntop
    set east [expr {$nright + 0.115}]

    set units [lrange $nrow 1 end-1]
    set diodes [list [lindex $nrow 1] [lindex $nrow 2] [lindex $nrow 4] [lindex $nrow 6] [lindex $nrow 7]]
    set mirrors [list [lindex $nrow 3] [lindex $nrow 5]]
    set cy [dict get [lindex $nrow 0] cy]
    set y_nb [expr {$cy + 1.2}]
    set y_nm $cy
    set y_vss [expr {$cy - 1.2}]

    # vss sources and dummies
    hwire metal2 $y_vss 0.115 [sx [lindex $nrow end] 1]
    via 0.115 $y_vss 1 2
    foreach d [list [lindex $nrow 0] [lindex $nrow end]] {
        via [sx $d 0] $y_vss 1 2
        via [sx $d 1] $y_vss 1 2
        tie_gate $d 1 bottom 0.115
    }
    foreach d $units {
        via [sx $d 0] $y_vss 1 2
    }

    # nb: diode drains and every unit gate
    set first [lindex $units 0]
    set last [lindex $units end]
    hwire metal1 [gy $first top] [expr {[gx $first 1] - 1.98}] [expr {[gx $last 1] + 1.98}] 0.23
    via [gx $first 1] [gy $first top] 1 2
    vwire metal2 [gx $first 1] $y_nb [gy $first top]
    hwire metal2 $y_nb [gx $first 1] [sx $ci 0]
    foreach d $diodes {
        via [sx $d 1] $y_nb 1 2
    }
    via [sx $ci 0] $y_nb 1 2

    # nm: mirror drains into the output cascode
    hwire metal2 $y_nm [sx [lindex $mirrors 0] 1] [sx $co 0]
    foreach d $mirrors {
        via [sx $d 1] $y_nm 1 2
    }
    via [sx $co 0] $y_nm 1 2

    # cascode gates on ibias, the input cascode as its diode
    set h 0.23
    hwire metal1 [gy $ci bottom] [expr {[gx $ci 1] - $h}] [expr {[gx $co 1] + $h}] 0.23
    diode $ci 1 1 bottom
    set y_ib [expr {[dict get $ci cy] + 3.0}]
    hwire metal2 $y_ib [sx $ci 1] $east
    via [sx $ci 1] $y_ib 1 2

    # pmos units between dummies in an n+ ring
    set wellbottom [expr {$ntop + 0.115 + 1.5}]
    set ring [expr {$wellbottom + 0.3}]
    set x 0.815
    set prow {}
    foreach name {xmpd1 xmp11 xmp21 xmpr1 xmpr2 xmp22 xmp12 xmpd2} {
        set d [place $name $pfet $x [expr {$ring + 0.7}] $unit]
        lappend prow $d
        set x [expr {[dict get $d right] + 0.4}]
    }
    set pright [expr {$x - 0.4 + 0.7}]
    set ptop [expr {[dict get [lindex $prow 0] top] + 0.7}]
    tap_ring 0.115 $ring $pright $ptop n
    rect nwell -0.185 $wellbottom [expr {$pright + 0.3}] [expr {$ptop + 0.3}]

    set units [lrange $prow 1 end-1]
    set cyp [dict get [lindex $prow 0] cy]
    set y_pref [expr {$cyp - 1.5}]
    set y_ib1 [expr {$cyp - 0.5}]
    set y_ib2 [expr {$cyp + 0.5}]
    set y_vdd [expr {$cyp + 1.5}]

    # vdd sources and dummies
    hwire metal2 $y_vdd 0.115 [sx [lindex $prow end] 1]
    via 0.115 $y_vdd 1 2
    foreach d [list [lindex $prow 0] [lindex $prow end]] {
        via [sx $d 0] $y_vdd 1 2
        via [sx $d 1] $y_vdd 1 2
        tie_gate $d 1 top $ptop
    }
    foreach d $units {
        via [sx $d 0] $y_vdd 1 2
    }

    # pref: gates and diode drains, up from the output cascode on metal3
    set first [lindex $units 0]
    set last [lindex $units end]
    set diode [lindex $units 2]
    hwire metal1 [gy $first bottom] [expr {[gx $first 1] - 1.98}] [expr {[gx $last 1] + 1.98}] 0.23
    via [gx $diode 1] [gy $diode bottom] 1 2
    vwire metal2 [gx $diode 1] [gy $diode bottom] $y_pref
    set x_pref [sx $co 1]
    hwire metal2 $y_pref [gx $diode 1] $x_pref
    via [sx $diode 1] $y_pref 1 2
    via [sx [lindex $units 3] 1] $y_pref 1 2
    set y_co [expr {[dict get $co cy] + 1.2}]
    via $x_pref $y_co 1 3
    vwire metal3 $x_pref $y_co $y_pref 0.5
    via $x_pref $y_pref 2 3

    # ib1 and ib2 drains out east
    set pins {}
    foreach {net y members} [list ib1 $y_ib1 {0 5} ib2 $y_ib2 {1 4}] {
        set lo [sx [lindex $units [lindex $members 0]] 1]
        hwire metal2 $y $lo $east
        foreach k $members {
            via [sx [lindex $units $k] 1] $y 1 2
        }
        dict set pins $net [list metal2 [expr {$east - 1.0}] [expr {$y - 0.2}] $east [expr {$y + 0.2}]]
    }
    dict set pins ibias [list metal2 [expr {$east - 1.0}] [expr {$y_ib - 0.2}] $east [expr {$y_ib + 0.2}]]
    hwire metal1 $ptop $pright $east 0.23
    dict set pins vdd [list metal1 [expr {$east - 1.0}] [expr {$ptop - 0.115}] $east [expr {$ptop + 0.115}]]
    dict set pins edge [list $east $ntop]
    return $pins
}

proc draw_bias {} {
    set div [draw_divider]
    set mirror [draw_mirror]
    load bias
    box values 0 0 0 0
    put bias_div xdiv 0 0
    lassign [dict get $div edge] east -
    set ports [dict remove $div edge]

    # vcm capacitor east of the divider, vss on its bottom plate
    set cap [place xcvcm sky130_fd_pr__cap_mim_m3_1 [expr {$east + 3.5}] 5.0 {w 30 l 30}]
    set cx [dict get $cap cx]
    set cy [dict get $cap cy]
    set captop [dict get $cap top]
    rect metal1 [expr {$east - 0.2}] 0 [expr {$cx + 0.5}] 0.6
    via $cx 0.35 1 3
    vwire metal3 $cx 0.35 [dict get $cap bottom] 1.0

    # mirror rows above the capacitor, their ring onto the bottom plate
    set xm [expr {$east + 2.0}]
    set ym [expr {$captop + 2.0}]
    put bias_mirror xmirror $xm $ym
    lassign [dict get $mirror edge] medge -
    set boundary [expr {$xm + $medge}]
    via $cx [expr {$ym + 0.115}] 1 3
    vwire metal3 $cx [expr {$captop - 1.0}] [expr {$ym + 0.115}] 1.0
    foreach name {ibias ib1 ib2 vdd} {
        dict set ports $name [move [dict get $mirror $name] $xm $ym]
    }

    # vcm riser into the top plate, keeping 1.34 um off the mim layer
    lassign [dict get $ports vcm] - - y1 - y2
    set y [expr {($y1 + $y2) / 2}]
    set column [expr {$east + 1.2}]
    hwire metal2 $y [expr {$east - 1.0}] $boundary
    via $column $y 2 3
    vwire metal3 $column $y $cy 0.5
    via $column $cy 3 4
    hwire metal4 $cy $column [expr {[dict get $cap left] + 3.0}] 0.6
    dict set ports vcm [list metal2 [expr {$boundary - 1.0}] $y1 $boundary $y2]

    set pins {}
    foreach name {ibias vrefp vrefn vcm ib1 ib2 vdd vss} {
        dict set pins $name [pin $name {*}[dict get $ports $name]]
    }
    select clear
    return $pins
}

finish bias [draw_bias]
