set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build layout]
cd [file join $root build layout]

# load reads any NAME.mag left here, so start from an empty folder
foreach name [glob -nocomplain *.mag *.ext *.gds] {
    file delete $name
}

# geometry, all in um

proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.4}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] \
        [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.4}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] \
        [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

proc pad {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via stack from metal level `from` up to level `to`
proc via {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        switch $level {
            1 {
                rect metal1 [expr {$x - 0.16}] [expr {$y - 0.2}] [expr {$x + 0.16}] [expr {$y + 0.2}]
                pad via1 $x $y 0.13
                pad metal2 $x $y 0.2
            }
            2 {
                pad metal2 $x $y 0.2
                pad via2 $x $y 0.14
                pad metal3 $x $y 0.25
            }
            3 {
                pad metal3 $x $y 0.25
                pad via3 $x $y 0.16
                pad metal4 $x $y 0.25
            }
        }
    }
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
    return [list $layer {*}[lmap v [list $x1 $y1 $x2 $y2] {expr {round($v * 200) / 200.0}}]]
}

proc extent {} {
    set values [lmap v [box values] {expr {$v / 200.0}}]
    select clear
    return $values
}

proc layer_extent {layer xlo ylo xhi yhi} {
    box values [um $xlo] [um $ylo] [um $xhi] [um $yhi]
    select clear
    select area $layer
    set values [lmap v [select bbox] {expr {$v / 200.0}}]
    select clear
    return $values
}

# device placement, lower-left of the fixed bbox at x y

proc place {name gen x y params} {
    box position [um $x] [um $y]
    set p [sky130::${gen}_defaults]
    foreach {key value} $params {
        dict set p $key $value
    }
    magic::gencell sky130::$gen $name {*}$p
    select cell $name
    lassign [box values] x1 y1 x2 y2
    select clear
    set fixed ""
    if {![dict exists $p guard] || [dict get $p guard]} {
        set fixed [cellname list property [instance list celldef $name] FIXED_BBOX]
    }
    set d [dict create gen $gen]
    foreach key {w l nf nx} {
        if {[dict exists $p $key]} {
            dict set d $key [magic::spice2float [dict get $p $key]]
        }
    }
    if {$fixed eq ""} {
        set fixed [list [expr {($x1 - $x2) / 2}] [expr {($y1 - $y2) / 2}] \
            [expr {($x2 - $x1) / 2}] [expr {($y2 - $y1) / 2}]]
    }
    lassign $fixed f1 f2 f3 f4
    set cx [expr {$x - $f1 / 200.0}]
    set cy [expr {$y - $f2 / 200.0}]
    dict set d cx $cx
    dict set d cy $cy
    dict set d left [expr {$cx + $f1 / 200.0}]
    dict set d bottom [expr {$cy + $f2 / 200.0}]
    dict set d right [expr {$cx + $f3 / 200.0}]
    dict set d top [expr {$cy + $f4 / 200.0}]
    return $d
}

proc pitch {d} {
    expr {[dict get $d l] + 0.29}
}

# source/drain stripe j, 0 at the left
proc sx {d j} {
    expr {[dict get $d cx] + ($j - [dict get $d nf] / 2.0) * [pitch $d]}
}

# gate finger i, 1 at the left
proc gx {d i} {
    expr {[dict get $d cx] + ($i - 0.5 - [dict get $d nf] / 2.0) * [pitch $d]}
}

# centre of the top or bottom poly contact row
proc gy {d side} {
    set offset [expr {[string match *pfet* [dict get $d gen]] ? 0.32 : 0.275}]
    set half [expr {[dict get $d w] / 2.0 + $offset}]
    if {$side eq "top"} {
        return [expr {[dict get $d cy] + $half}]
    }
    return [expr {[dict get $d cy] - $half}]
}

# met1 bar over the poly contacts of fingers first..last
proc gate_bar {d side first last} {
    set h [expr {[dict get $d l] / 2.0 - 0.02}]
    set y [gy $d $side]
    rect metal1 [expr {[gx $d $first] - $h}] [expr {$y - 0.115}] \
        [expr {[gx $d $last] + $h}] [expr {$y + 0.115}]
}

# join stripe j to the poly contact of finger i for a diode
proc diode {d j i side} {
    set y [gy $d $side]
    set edge [expr {[dict get $d cy] + ($side eq "top" ? 1 : -1) * ([dict get $d w] / 2.0 - 0.1)}]
    set x [sx $d $j]
    set inner [expr {$x < [gx $d $i] ? $x - 0.115 : $x + 0.115}]
    set far [expr {$side eq "top" ? $y + 0.115 : $y - 0.115}]
    rect metal1 $inner $edge [gx $d $i] $far
}

# met2 bar at y from x1 to x2 with via1 onto the listed stripes
proc bar {d y stripes x1 x2} {
    hwire metal2 $y $x1 $x2
    foreach j $stripes {
        via [sx $d $j] $y 1 2
    }
}

# tie a dummy gate contact to the guard ring met1 beside it
proc tie_gate {d i side ring} {
    set h [expr {[dict get $d l] / 2.0 - 0.02}]
    set y [gy $d $side]
    rect metal1 [expr {[gx $d $i] - $h}] $y [expr {[gx $d $i] + $h}] $ring
}

# p+ tap ring on centre lines x1 x2 y1 y2, with met1 on top
proc tap_ring {x1 y1 x2 y2} {
    foreach {a b c e} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        rect psubdiff [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$e + 0.085}]
        rect locali [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$e + 0.085}]
        rect psubdiffcont [expr {$a + 0.395}] [expr {$b - 0.085}] [expr {$c - 0.395}] [expr {$e + 0.085}]
        rect viali [expr {$a + 0.395}] [expr {$b - 0.085}] [expr {$c - 0.395}] [expr {$e + 0.085}]
        rect metal1 [expr {$a - 0.115}] [expr {$b - 0.115}] [expr {$c + 0.115}] [expr {$e + 0.115}]
    }
    foreach {a b c e} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect psubdiff [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$e + 0.085}]
        rect locali [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$e + 0.085}]
        rect psubdiffcont [expr {$a - 0.085}] [expr {$b + 0.395}] [expr {$c + 0.085}] [expr {$e - 0.395}]
        rect viali [expr {$a - 0.085}] [expr {$b + 0.395}] [expr {$c + 0.085}] [expr {$e - 0.395}]
        rect metal1 [expr {$a - 0.115}] [expr {$b - 0.115}] [expr {$c + 0.115}] [expr {$e + 0.115}]
    }
}

# p+ tap strip without metal, joined to a ring at both ends
proc tap_strip {x1 x2 y} {
    rect psubdiff [expr {$x1 - 0.085}] [expr {$y - 0.085}] [expr {$x2 + 0.085}] [expr {$y + 0.085}]
    rect locali [expr {$x1 - 0.085}] [expr {$y - 0.085}] [expr {$x2 + 0.085}] [expr {$y + 0.085}]
    rect psubdiffcont [expr {$x1 + 0.395}] [expr {$y - 0.085}] [expr {$x2 - 0.395}] [expr {$y + 0.085}]
}

proc draw_ota {} {
    load integ1_ota
    box values 0 0 0 0
    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8_lvt
    set ring_all {viagb 100 viagt 100}

    # row a: second-stage sinks in abba pairs between dummy end fingers
    set ra [place xm6 $nfet 2 1.5 [list w 16 l 8 nf 18 {*}$ring_all]]

    # row b: bias units and cmfb amplifier
    set y [expr {[dict get $ra top] + 0.6}]
    set x 2
    set rb {}
    foreach {name w l nf} {xmct 16 8 1  xmb 16 8 1  xmt 16 8 4  xmnb 16 8 1  xmtc 4 4 3  xmc 10 1 2} {
        set d [place $name $nfet $x $y [list w $w l $l nf $nf viagb 100]]
        dict set rb $name $d
        set x [expr {[dict get $d right] + 0.6}]
    }

    # row d: pmos under the vdd strap
    set top 135.3
    set x 2
    set rd {}
    foreach {name w l nf} {xmpb 10.3 14 1  xm3 15 14 4  xmcp 4 4 4  xm5 10 1 8} {
        set height [expr {$w + 1.66}]
        set d [place $name $pfet $x [expr {$top - $height}] [list w $w l $l nf $nf {*}$ring_all]]
        dict set rd $name $d
        set x [expr {[dict get $d right] + 0.6}]
    }
    rect nwell 1.7 [expr {[dict get $rd xm3 bottom] - 0.3}] [expr {$x - 0.3}] [expr {$top + 0.3}]

    # input quad inside its own tap ring
    set ring_left 7.0
    set ring_bottom 40.0
    set qparams {w 15 l 1.5 nf 18 guard 0}
    set dparams {w 15 l 1.5 nf 1 guard 0}
    set q2y [expr {$ring_bottom + 0.7}]
    set q1y [expr {$q2y + 15.88 + 1.4}]
    set quad {}
    foreach {row qy} [list q1 $q1y q2 $q2y] {
        set q [place $row $nfet [expr {$ring_left + 3.18}] $qy $qparams]
        dict set quad $row $q
        dict set quad ${row}dl [place ${row}dl $nfet [expr {$ring_left + 0.7}] $qy $dparams]
        dict set quad ${row}dr [place ${row}dr $nfet [expr {[dict get $q right] + 0.4}] $qy $dparams]
    }
    set q1 [dict get $quad q1]
    set q2 [dict get $quad q2]
    set ring_right [expr {[dict get $q1 right] + 3.18}]
    set ring_top [expr {[dict get $q1 top] + 0.7}]
    tap_ring $ring_left $ring_bottom $ring_right $ring_top
    tap_strip $ring_left $ring_right [expr {[dict get $q2 top] + 0.7}]

    # nulling resistors above the quad
    set rz [place xrz sky130_fd_pr__res_high_po_0p69 30.505 78.2 {l 18.31 nx 2 viagb 100}]

    # sense resistors along the east edge
    set rs [place xrcm sky130_fd_pr__res_high_po_0p35 152.96 1.5 {l 128 nx 8 viagb 100}]

    # miller capacitors, za/outp units below zb/outn units
    set cap {}
    set cx0 [expr {86.0 + 14.345}]
    set cx1 [expr {$cx0 + 28.69 + 1.5}]
    set cy0 [expr {41.0 + 13.615}]
    set cy1 [expr {$cy0 + 27.23 + 1.5}]
    foreach {name cx cy} [list xcca1 $cx0 $cy0  xcca2 $cx1 $cy0  xccb1 $cx0 $cy1  xccb2 $cx1 $cy1] {
        dict set cap $name [place $name sky130_fd_pr__cap_mim_m3_1 \
            [expr {$cx - 14.345}] [expr {$cy - 13.615}] {w 26.83 l 26.83}]
    }

    # sense capacitors east of row b
    set scy 27.855
    set sxb 92.0
    set sxa [expr {$sxb + 11.86 + 1.5}]
    place xccmb sky130_fd_pr__cap_mim_m3_1 [expr {$sxb - 5.93}] [expr {$scy - 5.2}] {w 10 l 10}
    place xccma sky130_fd_pr__cap_mim_m3_1 [expr {$sxa - 5.93}] [expr {$scy - 5.2}] {w 10 l 10}

    set width [expr {[dict get $rs right] + 0.265}]
    set height 136.8

    # trunk columns
    set x9 [sx $q1 9]
    set x_d1a [expr {$x9 - 1.0}]
    set x_d1b [expr {$x9 + 1.0}]
    set x_tail $x9
    set x_inp [expr {$ring_right + 1.0}]
    set x_inn [expr {$ring_right + 2.0}]
    set x_vq 49.5
    set x_vbp 59.5
    set x_ca 78.3
    set x_cmo 80.3
    set x_cb 82.5
    set x_za 84.5
    set x_cms 112.5
    set x_outn 146.6
    set x_outp 147.6

    # supply straps; vdd starts above the top poly contacts of row d
    set pins {}
    dict set pins vss [pin vss metal1 0 0 $width 1.6]
    dict set pins vdd [pin vdd metal1 0 135.185 $width $height]

    # row a: ib gates, dummies, drains
    set ya [dict get $ra cy]
    set last 18
    gate_bar $ra top 2 17
    tie_gate $ra 1 bottom [dict get $ra bottom]
    tie_gate $ra $last bottom [dict get $ra bottom]
    set outp_stripes {}
    set outn_stripes {}
    foreach k {1 2 3 4 5 6 7 8} net {outp outn outn outp outp outn outn outp} {
        lappend ${net}_stripes [expr {2 * $k}]
    }
    set vss_stripes {}
    for {set j 0} {$j <= $last} {incr j} {
        if {$j ni $outp_stripes && $j ni $outn_stripes} {
            lappend vss_stripes $j
        }
    }
    bar $ra [expr {$ya + 4}] $outp_stripes [sx $ra [lindex $outp_stripes 0]] $x_outp
    bar $ra [expr {$ya + 1}] $outn_stripes [sx $ra [lindex $outn_stripes 0]] $x_outn
    via $x_outp [expr {$ya + 4}] 2 3
    via $x_outn [expr {$ya + 1}] 2 3
    bar $ra [expr {$ya - 4}] $vss_stripes [sx $ra 0] [sx $ra $last]
    set xj [expr {[sx $ra 0] - 0.27}]
    hwire metal2 [expr {$ya - 4}] $xj [sx $ra 0]
    vwire metal2 $xj 1.0 [expr {$ya - 4}]
    via $xj 1.0 1 2
    rect metal1 2.3 [dict get $ra top] [expr {min([dict get $rb xmc right], [dict get $ra right]) - 0.3}] [dict get $rb xmct bottom]

    # row b tracks
    set xmct [dict get $rb xmct]
    set xmb [dict get $rb xmb]
    set xmt [dict get $rb xmt]
    set xmnb [dict get $rb xmnb]
    set xmtc [dict get $rb xmtc]
    set xmc [dict get $rb xmc]
    set y0 [dict get $xmct bottom]
    set t_vss [expr {$y0 + 1.2}]
    set t_cmo [expr {$y0 + 2.0}]
    set t_tail [expr {$y0 + 2.8}]
    set t_ca [expr {$y0 + 6.0}]
    set t_cb [expr {$y0 + 6.8}]
    set t_vbp [expr {$y0 + 8.0}]
    set t_ctail [expr {$y0 + 9.2}]

    # ib gates of the unit row, xmb as diode
    set h [expr {[dict get $xmct l] / 2.0 - 0.02}]
    set yb [gy $xmct top]
    rect metal1 [expr {[gx $xmct 1] - $h}] [expr {$yb - 0.115}] [expr {[gx $xmnb 1] + $h}] [expr {$yb + 0.115}]
    diode $xmb 0 1 top

    # ib to both rows and the west pin
    set ya_gate [gy $ra top]
    set x_ib [gx $ra 2]
    via $x_ib $ya_gate 1 3
    via $x_ib $yb 1 3
    vwire metal3 $x_ib $ya_gate $yb
    hwire metal3 $yb 0.2 $x_ib
    dict set pins ib [pin ib metal3 0 [expr {$yb - 0.5}] 1 [expr {$yb + 0.5}]]

    # vss
    hwire metal2 $t_vss [sx $xmct 1] [sx $xmtc 3]
    foreach {d stripes} [list $xmct 1 $xmb 1 $xmt {0 2 4} $xmnb 1 $xmtc {1 3}] {
        foreach j $stripes { via [sx $d $j] $t_vss 1 2 }
    }
    vwire metal2 [sx $xmt 0] $y0 $t_vss
    via [sx $xmt 0] $y0 1 2

    # cmo diode and cmi gates
    diode $xmtc 0 1 top
    bar $xmtc $t_cmo 0 [sx $xmtc 0] $x_cmo
    via $x_cmo $t_cmo 2 3
    gate_bar $xmtc top 2 3
    set ycmi [gy $xmtc top]
    via [gx $xmtc 2] $ycmi 1 4
    hwire metal4 $ycmi 0.5 [gx $xmtc 2]
    via 0.5 $ycmi 3 4
    dict set pins cmi [pin cmi metal3 0 [expr {$ycmi - 0.5}] 1 [expr {$ycmi + 0.5}]]

    # tail
    hwire metal2 $t_tail $x_tail [sx $xmtc 2]
    foreach {d j} [list $xmt 1 $xmt 3 $xmtc 2] { via [sx $d $j] $t_tail 1 2 }
    via $x_tail $t_tail 2 3

    # ctail, ca, cb, vbp
    hwire metal2 $t_ctail [sx $xmct 0] [sx $xmc 1]
    via [sx $xmct 0] $t_ctail 1 2
    via [sx $xmc 1] $t_ctail 1 2
    bar $xmc $t_ca 0 $x_ca [sx $xmc 0]
    via $x_ca $t_ca 2 3
    bar $xmc $t_cb 2 $x_cb [sx $xmc 2]
    via $x_cb $t_cb 2 3
    bar $xmnb $t_vbp 0 [sx $xmnb 0] $x_vbp
    via $x_vbp $t_vbp 2 3

    # cms and vcm gates of the cmfb pair
    set ycms [gy $xmc top]
    via [gx $xmc 1] $ycms 1 2
    hwire metal2 $ycms [gx $xmc 1] $x_cms
    via $x_cms $ycms 2 3
    set yvcm [gy $xmc bottom]
    via [gx $xmc 2] $yvcm 1 4
    hwire metal4 $yvcm 0.5 [gx $xmc 2]
    via 0.5 $yvcm 3 4
    dict set pins vcm [pin vcm metal3 0 [expr {$yvcm - 0.5}] 1 [expr {$yvcm + 0.5}]]

    # quad drains and tail
    set c1 [dict get $q1 cy]
    set c2 [dict get $q2 cy]
    set odd {1 3 5 7 9 11 13 15 17}
    bar $q1 [expr {$c1 - 3}] $odd [sx $q1 1] [sx $q1 17]
    bar $q2 [expr {$c2 - 3}] $odd [sx $q2 1] [sx $q2 17]
    bar $q1 [expr {$c1 + 3}] {0 2 4 6 8} [sx $q1 0] $x_d1a
    bar $q1 [expr {$c1 + 5}] {10 12 14 16 18} $x_d1b [sx $q1 18]
    bar $q2 [expr {$c2 + 3}] {0 2 4 6 8} [sx $q2 0] $x_d1b
    bar $q2 [expr {$c2 + 5}] {10 12 14 16 18} $x_d1a [sx $q2 18]
    via $x_tail [expr {$c1 - 3}] 2 3
    via $x_tail [expr {$c2 - 3}] 2 3
    via $x_d1a [expr {$c1 + 3}] 2 3
    via $x_d1a [expr {$c2 + 5}] 2 3
    via $x_d1b [expr {$c1 + 5}] 2 3
    via $x_d1b [expr {$c2 + 3}] 2 3
    vwire metal3 $x_tail [expr {$c1 - 3}] $t_tail

    # quad gates, inp and inn cross on met4
    gate_bar $q1 top 1 9
    gate_bar $q1 top 10 18
    gate_bar $q2 bottom 1 9
    gate_bar $q2 bottom 10 18
    set y_inp [expr {$ring_top + 1.5}]
    set y_inn [expr {$ring_bottom - 1.2}]
    set g1 [gy $q1 top]
    set g2 [gy $q2 bottom]
    via [gx $q1 3] $g1 1 3
    vwire metal3 [gx $q1 3] $g1 $y_inp
    via [gx $q1 3] $y_inp 3 4
    via [gx $q2 18] $g2 1 2
    hwire metal2 $g2 [gx $q2 18] $x_inp
    via $x_inp $g2 2 3
    vwire metal3 $x_inp $g2 $y_inp
    via $x_inp $y_inp 3 4
    hwire metal4 $y_inp 0.5 $x_inp
    via 0.5 $y_inp 3 4
    dict set pins inp [pin inp metal3 0 [expr {$y_inp - 0.5}] 1 [expr {$y_inp + 0.5}]]
    via [gx $q2 3] $g2 1 3
    vwire metal3 [gx $q2 3] $g2 $y_inn
    via [gx $q2 3] $y_inn 3 4
    via [gx $q1 18] $g1 1 2
    hwire metal2 $g1 [gx $q1 18] $x_inn
    via $x_inn $g1 2 3
    vwire metal3 $x_inn $g1 $y_inn
    via $x_inn $y_inn 3 4
    hwire metal4 $y_inn 0.5 $x_inn
    via 0.5 $y_inn 3 4
    dict set pins inn [pin inn metal3 0 [expr {$y_inn - 0.5}] 1 [expr {$y_inn + 0.5}]]

    # quad dummies tied to the ring
    foreach name [dict keys $quad q?d?] {
        set d [dict get $quad $name]
        set yd [expr {[dict get $d cy] - 6}]
        if {[string match *l $name]} {
            bar $d $yd {0 1} $ring_left [sx $d 1]
            via $ring_left $yd 1 2
        } else {
            bar $d $yd {0 1} [sx $d 0] $ring_right
            via $ring_right $yd 1 2
        }
        if {[string match q1* $name]} {
            tie_gate $d 1 top $ring_top
        } else {
            tie_gate $d 1 bottom $ring_bottom
        }
    }

    # quad ring to the vss track
    set yq [expr {$c2 + 1}]
    via $ring_right $yq 1 2
    hwire metal2 $yq $ring_right $x_vq
    via $x_vq $yq 2 3
    vwire metal3 $x_vq $yq $t_vss
    via $x_vq $t_vss 2 3

    # nulling resistors
    set rza [expr {[dict get $rz cx] - 0.585}]
    set rzb [expr {[dict get $rz cx] + 0.585}]
    set zc [dict get $rz cy]
    via $rza [expr {$zc - 10.6}] 1 2
    hwire metal2 [expr {$zc - 10.6}] $x_d1a $rza
    via $x_d1a [expr {$zc - 10.6}] 2 3
    via $rzb [expr {$zc - 9.7}] 1 2
    hwire metal2 [expr {$zc - 9.7}] $x_d1b $rzb
    via $x_d1b [expr {$zc - 9.7}] 2 3
    rect metal1 [expr {[dict get $rz right] - 0.45}] $ring_top [expr {[dict get $rz right] - 0.15}] [dict get $rz bottom]

    # miller capacitors
    set a1 [dict get $cap xcca1]
    set a2 [dict get $cap xcca2]
    set b1 [dict get $cap xccb1]
    set b2 [dict get $cap xccb2]
    foreach {p q} [list $a1 $a2 $b1 $b2] {
        rect metal3 [expr {[dict get $p cx] + 14.345}] [expr {[dict get $p cy] - 13.615}] \
            [expr {[dict get $q cx] - 14.345}] [expr {[dict get $q cy] + 13.615}]
    }
    set y_za [expr {$zc + 9.6}]
    set y_zb [expr {$zc + 10.6}]
    set y_zas [expr {[dict get $a1 bottom] - 1.2}]
    via $rza $y_za 1 4
    hwire metal4 $y_za $rza $x_za
    vwire metal4 $x_za $y_za $y_zas
    hwire metal4 $y_zas $x_za [expr {[dict get $a2 cx] - 0.73}]
    foreach d [list $a1 $a2] {
        vwire metal4 [expr {[dict get $d cx] - 0.73}] $y_zas [expr {[dict get $d cy] - 12.0}]
    }
    via $rzb $y_zb 1 4
    hwire metal4 $y_zb $rzb [expr {[dict get $b2 cx] - 0.73}]
    foreach d [list $b1 $b2] {
        vwire metal4 [expr {[dict get $d cx] - 0.73}] $y_zb [expr {[dict get $d cy] + 12.0}]
    }
    hwire metal4 [dict get $a2 cy] [expr {[dict get $a2 cx] + 14.085}] $x_outp
    via $x_outp [dict get $a2 cy] 3 4
    hwire metal4 [dict get $b2 cy] [expr {[dict get $b2 cx] + 14.085}] $x_outn
    via $x_outn [dict get $b2 cy] 3 4

    # sense capacitors
    rect metal3 [expr {$sxb + 5.93}] [expr {$scy - 5.2}] [expr {$sxa - 5.93}] [expr {$scy + 5.2}]
    set y_sp [expr {$scy - 6.2}]
    set y_sn [expr {$scy + 6.2}]
    hwire metal4 $y_sp [expr {$sxa - 0.73}] $x_outp
    vwire metal4 [expr {$sxa - 0.73}] $y_sp [expr {$scy - 4.0}]
    via $x_outp $y_sp 3 4
    hwire metal4 $y_sn [expr {$sxb - 0.73}] $x_outn
    vwire metal4 [expr {$sxb - 0.73}] $y_sn [expr {$scy + 4.0}]
    via $x_outn $y_sn 3 4
    hwire metal4 $scy [expr {$sxa + 5.67}] $x_cms
    via $x_cms $scy 3 4

    # sense resistors, chains zigzag between the two ends
    set rx [dict get $rs cx]
    set rc [dict get $rs cy]
    set t1 [expr {$rc - 65.7}]
    set t2 [expr {$rc - 65.0}]
    set t3 [expr {$rc - 64.3}]
    set u1 [expr {$rc + 64.3}]
    set u2 [expr {$rc + 65.0}]
    for {set k 1} {$k <= 8} {incr k} {
        set r$k [expr {$rx + ($k - 4.5) * 0.83}]
    }
    foreach {y xa xb} [list $t1 $r3 $r5  $t2 $r4 $r6  $u1 $r1 $r3  $u1 $r5 $r7  $u2 $r2 $r4  $u2 $r6 $r8] {
        via $xa $y 1 2
        via $xb $y 1 2
        hwire metal2 $y $xa $xb
    }
    via $r1 $t1 1 2
    hwire metal2 $t1 $x_outp $r1
    via $x_outp $t1 2 3
    via $r2 $t2 1 2
    hwire metal2 $t2 $x_outn $r2
    via $x_outn $t2 2 3
    via $r7 $t3 1 2
    via $r8 $t3 1 2
    hwire metal2 $t3 $x_cms $r8
    via $x_cms $t3 2 3
    vwire metal3 $x_cms $t3 $ycms

    # row d
    set xmpb [dict get $rd xmpb]
    set xm3 [dict get $rd xm3]
    set xmcp [dict get $rd xmcp]
    set xm5 [dict get $rd xm5]

    # vbp: bias diode and load gates
    diode $xmpb 0 1 bottom
    gate_bar $xm3 bottom 1 4
    set yvbp [gy $xm3 bottom]
    via $x_vbp $yvbp 1 3
    vwire metal3 $x_vbp $t_vbp $yvbp
    set xj [expr {[gx $xm3 1] - 6.0}]
    via $xj $yvbp 1 2
    hwire metal2 $yvbp [gx $xmpb 1] $xj
    vwire metal2 [gx $xmpb 1] $yvbp [gy $xmpb bottom]
    via [gx $xmpb 1] [gy $xmpb bottom] 1 2

    # d1a: load drains and second-stage gates
    set yd1a [gy $xm5 bottom]
    hwire metal2 $yd1a [sx $xm3 0] [gx $xm5 8]
    via [sx $xm3 0] $yd1a 1 2
    via [sx $xm3 4] $yd1a 1 2
    foreach i {1 4 5 8} { via [gx $xm5 $i] $yd1a 1 2 }
    via $x_d1a $yd1a 2 3
    vwire metal3 $x_d1a [expr {$c2 + 5}] $yd1a

    # d1b
    set yd1b [gy $xm5 top]
    hwire metal2 $yd1b $x_d1b [gx $xm5 7]
    foreach i {2 3 6 7} { via [gx $xm5 $i] $yd1b 1 2 }
    via [sx $xm3 2] [expr {$yd1b - 0.6}] 1 2
    vwire metal2 [sx $xm3 2] [expr {$yd1b - 0.6}] $yd1b
    via $x_d1b $yd1b 2 3
    vwire metal3 $x_d1b [expr {$c2 + 3}] $yd1b

    # vdd track
    set yvdd 133.3
    hwire metal2 $yvdd [sx $xmpb 1] [sx $xm5 7]
    foreach {d stripes} [list $xmpb 1 $xm3 {1 3} $xmcp {1 3} $xm5 {1 3 5 7}] {
        foreach j $stripes { via [sx $d $j] $yvdd 1 2 }
    }
    vwire metal2 [sx $xmpb 1] $yvdd $top
    via [sx $xmpb 1] $top 1 2

    # cmfb loads and mirror
    diode $xmcp 0 1 bottom
    gate_bar $xmcp bottom 2 4
    diode $xmcp 4 4 bottom
    set ycp [gy $xmcp bottom]
    via $x_ca $ycp 1 3
    vwire metal3 $x_ca $t_ca $ycp
    via $x_cb $ycp 1 3
    vwire metal3 $x_cb $t_cb $ycp
    set ycmo 132.0
    bar $xmcp $ycmo 2 $x_cmo [sx $xmcp 2]
    via $x_cmo $ycmo 2 4
    vwire metal3 $x_cmo $t_cmo $ycmo
    hwire metal4 $ycmo $x_cmo [expr {$width - 0.5}]
    via [expr {$width - 0.5}] $ycmo 3 4
    dict set pins cmo [pin cmo metal3 [expr {$width - 1}] [expr {$ycmo - 0.5}] $width [expr {$ycmo + 0.5}]]

    # second-stage drains
    bar $xm5 127.3 {0 4 8} [sx $xm5 0] $x_outp
    via $x_outp 127.3 2 3
    bar $xm5 125.8 {2 6} [sx $xm5 2] $x_outn
    via $x_outn 125.8 2 3

    # output trunks and pins
    vwire metal3 $x_outp $t1 127.3
    vwire metal3 $x_outn $t2 125.8
    hwire metal3 60.0 $x_outp [expr {$width - 0.2}]
    dict set pins outp [pin outp metal3 [expr {$width - 1}] 59.5 $width 60.5]
    via $x_outn 70.0 3 4
    hwire metal4 70.0 $x_outn [expr {$width - 0.5}]
    via [expr {$width - 0.5}] 70.0 3 4
    dict set pins outn [pin outn metal3 [expr {$width - 1}] 69.5 $width 70.5]

    select clear
    return $pins
}

proc draw_resistors {} {
    set pattern [concat {*}[lrepeat 4 {a b c d d c b a}]]
    set ends {a {vinp vgp} b {dacn vgp} c {vinn vgn} d {dacp vgn}}
    set dummies 2
    set wire 0.8
    set pitch 1.4
    set margin 2.5

    load integ1_res
    set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
    dict set params l 134.48
    dict set params nx [expr {[llength $pattern] + 2 * $dummies}]
    dict set params guard 1
    box values [um $margin] [um 7.5] [um $margin] [um 7.5]
    magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 bars {*}$params

    # bar geometry read back from the generated cell
    select cell bars
    set array [extent]
    set child [instance list celldef bars]
    load $child
    select top cell
    set local [extent]
    lassign $local lxlo lylo lxhi lyhi
    set dx [expr {[lindex $array 0] - $lxlo}]
    set dy [expr {[lindex $array 1] - $lylo}]
    lassign [layer_extent xpolycontact {*}$local] cxlo - cxhi
    set width [dict get $params w]
    set count [dict get $params nx]
    set barpitch [expr {($cxhi - $cxlo - $width) / ($count - 1)}]
    set ring [layer_extent locali $lxlo $lylo $lxhi [expr {$lylo + 0.5}]]
    set ringbottom [list [expr {[lindex $ring 1] + $dy}] [expr {[lindex $ring 3] + $dy}]]
    set ring [layer_extent locali $lxlo [expr {$lyhi - 0.5}] $lxhi $lyhi]
    set ringtop [list [expr {[lindex $ring 1] + $dy}] [expr {[lindex $ring 3] + $dy}]]
    set centers {}
    set tops {}
    set bottoms {}
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$cxlo + $width / 2 + $i * $barpitch}]
        set strip [list [expr {$x - $barpitch / 2 + 0.05}] [expr {$x + $barpitch / 2 - 0.05}]]
        lassign [layer_extent metal1 [lindex $strip 0] 0 [lindex $strip 1] $lyhi] xlo ylo xhi yhi
        lappend tops [list [expr {$xlo + $dx}] [expr {$ylo + $dy}] [expr {$xhi + $dx}] [expr {$yhi + $dy}]]
        lassign [layer_extent metal1 [lindex $strip 0] $lylo [lindex $strip 1] 0] xlo ylo xhi yhi
        lappend bottoms [list [expr {$xlo + $dx}] [expr {$ylo + $dy}] [expr {$xhi + $dx}] [expr {$yhi + $dy}]]
        lappend centers [expr {$x + $dx}]
    }
    load integ1_res
    set east [expr {[lindex $array 2] + $margin}]
    set half [expr {$wire / 2}]

    # dummy bars tied to the ring at both ends and to the vss strap
    set spares {}
    for {set i 0} {$i < $dummies} {incr i} {
        lappend spares $i [expr {$count - 1 - $i}]
    }
    foreach i $spares {
        set x [lindex $centers $i]
        lassign [lindex $tops $i] - - - padtop
        rect metal1 [expr {$x - $half}] [expr {$padtop - 0.2}] [expr {$x + $half}] [expr {[lindex $ringtop 1] + 0.55}]
        rect locali [expr {$x - 0.45}] [lindex $ringtop 0] [expr {$x + 0.45}] [expr {[lindex $ringtop 1] + 0.55}]
        rect viali [expr {$x - 0.25}] [expr {[lindex $ringtop 1] + 0.05}] [expr {$x + 0.25}] [expr {[lindex $ringtop 1] + 0.5}]
        lassign [lindex $bottoms $i] - padbottom
        rect metal1 [expr {$x - $half}] 0.1 [expr {$x + $half}] [expr {$padbottom + 0.2}]
        rect locali [expr {$x - 0.45}] [expr {[lindex $ringbottom 0] - 0.55}] [expr {$x + 0.45}] [lindex $ringbottom 1]
        rect viali [expr {$x - 0.25}] [expr {[lindex $ringbottom 0] - 0.5}] [expr {$x + 0.25}] [expr {[lindex $ringbottom 0] - 0.05}]
        rect via1 [expr {$x - 0.3}] 0.2 [expr {$x + 0.3}] 0.8
    }

    # series links, nested so that each side stays on metal1
    set tracktop [expr {[lindex $ringtop 1] + 1.0}]
    set trackbottom 5.8
    foreach chain {a b c d} {
        set units [lsearch -all $pattern $chain]
        for {set j 0} {$j < 7} {incr j} {
            set p [lindex $units $j]
            set q [lindex $units [expr {$j + 1}]]
            set depth [expr {($q - $p - 1) / 2}]
            set xp [lindex $centers [expr {$p + $dummies}]]
            set xq [lindex $centers [expr {$q + $dummies}]]
            if {$j % 2 == 0} {
                set y [expr {$tracktop + $depth * $pitch}]
                set pad [lindex [lindex $tops [expr {$p + $dummies}]] 1]
                rect metal1 [expr {$xp - $half}] $y [expr {$xq + $half}] [expr {$y + $wire}]
                rect metal1 [expr {$xp - $half}] $pad [expr {$xp + $half}] $y
                rect metal1 [expr {$xq - $half}] $pad [expr {$xq + $half}] $y
            } else {
                set y [expr {$trackbottom - $depth * $pitch}]
                set pad [lindex [lindex $bottoms [expr {$p + $dummies}]] 3]
                rect metal1 [expr {$xp - $half}] $y [expr {$xq + $half}] [expr {$y + $wire}]
                rect metal1 [expr {$xp - $half}] $y [expr {$xp + $half}] $pad
                rect metal1 [expr {$xq - $half}] $y [expr {$xq + $half}] $pad
            }
        }
    }

    # chain ends down to the port tracks on metal2
    set pins {}
    foreach {chain depth} {a 0 b 1 c 2 d 3} {
        set i [expr {[lsearch $pattern $chain] + $dummies}]
        set x [lindex $centers $i]
        lassign [lindex $bottoms $i] - ylo - yhi
        set y [expr {$trackbottom - $depth * $pitch}]
        rect via1 [expr {$x - 0.3}] [expr {($ylo + $yhi) / 2 - 0.3}] [expr {$x + 0.3}] [expr {($ylo + $yhi) / 2 + 0.3}]
        rect metal2 [expr {$x - $half}] $y [expr {$x + $half}] [expr {($ylo + $yhi) / 2 + 0.3}]
        rect metal2 0 $y [expr {$x + $half}] [expr {$y + $wire}]
        set name [lindex [dict get $ends $chain] 0]
        dict set pins $name [pin $name metal2 0 $y 1.0 [expr {$y + $wire}]]
    }
    foreach chain {a b c d} {
        set i [expr {[lindex [lsearch -all $pattern $chain] end] + $dummies}]
        set x [lindex $centers $i]
        lassign [lindex $bottoms $i] - ylo - yhi
        set depth [expr {$chain in {a b} ? 0 : 1}]
        set y [expr {$trackbottom - $depth * $pitch}]
        rect via1 [expr {$x - 0.3}] [expr {($ylo + $yhi) / 2 - 0.3}] [expr {$x + 0.3}] [expr {($ylo + $yhi) / 2 + 0.3}]
        rect metal2 [expr {$x - $half}] $y [expr {$x + $half}] [expr {($ylo + $yhi) / 2 + 0.3}]
        rect metal2 [expr {$x - $half}] $y $east [expr {$y + $wire}]
    }
    foreach {name depth} {vgp 0 vgn 1} {
        set y [expr {$trackbottom - $depth * $pitch}]
        dict set pins $name [pin $name metal2 [expr {$east - 1.0}] $y $east [expr {$y + $wire}]]
    }
    dict set pins vss [pin vss metal2 0 0 $east 1.0]
    return $pins
}

proc draw_capacitors {} {
    set columns 4
    set rows 6
    set channel 7.2
    set gap 2.0
    set bus 2.0
    set tap 1.5
    set west 4.7
    set south 6.5
    set cfptrack {-3.7 -2.7}
    set cfntrack {-2.2 -1.2}
    set outptrack {0.5 1.5}
    set outntrack {2.0 3.0}

    load integ1_cap
    set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set params w 28.35
    dict set params l 28.35
    set name unit_0_0
    box values [um $west] [um $south] [um $west] [um $south]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$params

    # unit geometry read back from the generated cell
    select cell $name
    lassign [extent] uxlo uylo uxhi uyhi
    set width [expr {$uxhi - $uxlo}]
    set height [expr {$uyhi - $uylo}]
    set child [instance list celldef $name]
    load $child
    select top cell
    set local [extent]
    lassign $local lxlo lylo lxhi lyhi
    set topplate [layer_extent mimcapcontact {*}$local]
    set plate [layer_extent mimcap {*}$local]
    set strip [layer_extent metal4 [expr {[lindex $plate 2] + 0.05}] $lylo $lxhi $lyhi]
    load integ1_cap
    set topedge [expr {[lindex $topplate 0] - $lxlo}]
    set stripedge [expr {[lindex $strip 0] - $lxlo}]

    # checkerboard, cfp/outp where row plus column is even
    set pitchx [expr {$width + $channel}]
    set pitchy [expr {$height + $gap}]
    for {set c 0} {$c < $columns} {incr c} {
        for {set r 0} {$r < $rows} {incr r} {
            set xlo [expr {$west + $c * $pitchx}]
            set ylo [expr {$south + $r * $pitchy}]
            set xhi [expr {$xlo + $width}]
            set yc [expr {$ylo + $height / 2}]
            if {$c > 0 || $r > 0} {
                box values [um $xlo] [um $ylo] [um $xlo] [um $ylo]
                magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unit_${c}_$r {*}$params
            }

            # top plate west to its channel, bottom plate east
            set ytap [list [expr {$yc - $tap}] [expr {$yc + $tap}]]
            if {($r + $c) % 2 == 0} {
                rect metal4 [expr {$xlo + [lindex $cfptrack 0]}] [lindex $ytap 0] [expr {$xlo + $topedge + 0.5}] [lindex $ytap 1]
                rect metal3 [expr {$xhi - 0.5}] [lindex $ytap 0] [expr {$xhi + [lindex $outptrack 1]}] [lindex $ytap 1]
            } else {
                rect metal4 [expr {$xlo + [lindex $cfntrack 0]}] [lindex $ytap 0] [expr {$xlo + $topedge + 0.5}] [lindex $ytap 1]
                rect via3 [expr {$xlo + [lindex $cfntrack 0] + 0.2}] [expr {$yc - $tap + 0.2}] [expr {$xlo + [lindex $cfntrack 1] - 0.2}] [expr {$yc + $tap - 0.2}]
                rect metal4 [expr {$xlo + $stripedge}] [lindex $ytap 0] [expr {$xhi + [lindex $outntrack 1]}] [lindex $ytap 1]
            }
        }
    }

    # channel verticals, cfp metal4 and cfn metal3 west of each column,
    # outp metal3 and outn metal4 east of it, so no tap crosses its own layer
    set bottom $south
    set top [expr {$bottom + $rows * $pitchy - $gap}]
    set cfn [list [expr {$top + 1.5}] [expr {$top + 1.5 + $bus}]]
    set cfp [list [expr {$top + 2.5 + $bus}] [expr {$top + 2.5 + 2 * $bus}]]
    set outp [list [expr {$bottom - 1.5 - $bus}] [expr {$bottom - 1.5}]]
    set outn [list [expr {$bottom - 2.5 - 2 * $bus}] [expr {$bottom - 2.5 - $bus}]]
    for {set c 0} {$c < $columns} {incr c} {
        set xlo [expr {$west + $c * $pitchx}]
        set xhi [expr {$xlo + $width}]
        rect metal4 [expr {$xlo + [lindex $cfptrack 0]}] $bottom [expr {$xlo + [lindex $cfptrack 1]}] [lindex $cfp 1]
        rect metal3 [expr {$xlo + [lindex $cfntrack 0]}] $bottom [expr {$xlo + [lindex $cfntrack 1]}] [lindex $cfn 1]
        rect metal3 [expr {$xhi + [lindex $outptrack 0]}] [lindex $outp 0] [expr {$xhi + [lindex $outptrack 1]}] $top
        rect metal4 [expr {$xhi + [lindex $outntrack 0]}] [lindex $outn 0] [expr {$xhi + [lindex $outntrack 1]}] $top
    }

    # buses and pins on the west edge
    rect metal3 0 [lindex $cfn 0] [expr {$xlo + [lindex $cfntrack 1]}] [lindex $cfn 1]
    rect metal4 0 [lindex $cfp 0] [expr {$xlo + [lindex $cfptrack 1]}] [lindex $cfp 1]
    rect metal3 0 [lindex $outp 0] [expr {$xhi + [lindex $outptrack 1]}] [lindex $outp 1]
    rect metal4 0 [lindex $outn 0] [expr {$xhi + [lindex $outntrack 1]}] [lindex $outn 1]
    set pins {}
    dict set pins cfp [pin cfp metal4 0 [lindex $cfp 0] $bus [lindex $cfp 1]]
    dict set pins cfn [pin cfn metal3 0 [lindex $cfn 0] $bus [lindex $cfn 1]]
    dict set pins outp [pin outp metal3 0 [lindex $outp 0] $bus [lindex $outp 1]]
    dict set pins outn [pin outn metal4 0 [lindex $outn 0] $bus [lindex $outn 1]]
    return $pins
}

# instance with its lower-left corner at x y
proc put {cell name x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell
    identify $name
    select cell $name
    return [extent]
}

proc shift {pin dx} {
    lassign $pin layer x1 y1 x2 y2
    return [list $layer [expr {$x1 + $dx}] $y1 [expr {$x2 + $dx}] $y2]
}

proc draw_integ1 {} {
    set res [draw_resistors]
    set cap [draw_capacitors]
    set ota [draw_ota]

    load integ1
    box values 0 0 0 0
    set column 1.0
    set pitch 2.0
    set gap 2.5

    # resistors west, amplifier in the middle, capacitors east
    lassign [put integ1_res xres 0 0] - - res_east
    set west_columns 5
    set ota_x [expr {$res_east + 2 * $gap + ($west_columns - 1) * $pitch}]
    lassign [put integ1_ota xota $ota_x 0] - - ota_east
    set east_columns 3
    set cap_x [expr {$ota_east + 2 * $gap + ($east_columns - 1) * $pitch}]
    lassign [put integ1_cap xcap $cap_x 0] - - - top
    set h [expr {$column / 2.0}]
    set ports {}

    # input ports on the resistor pins
    foreach name {vinp vinn dacp dacn} {
        dict set ports $name [dict get $res $name]
    }

    # west channel, the column that reaches highest lies farthest west so no branch crosses one
    set x [expr {$res_east + $gap}]
    foreach {net ota_pin} {vgn inp vgp inn ib ib cmi cmi vcm vcm} {
        lassign [shift [dict get $ota $ota_pin] $ota_x] - - ylo xhi yhi
        rect metal3 [expr {$x - $h}] 0 [expr {$x + $h}] $yhi
        rect metal3 [expr {$x - $h}] $ylo $xhi $yhi
        if {$net in {vgn vgp}} {
            lassign [dict get $res $net] - xlo ylo - yhi
            rect metal2 $xlo $ylo [expr {$x + $h}] $yhi
            via $x [expr {($ylo + $yhi) / 2.0}] 2 3
        }
        dict set ports $net [list metal3 [expr {$x - $h}] 0 [expr {$x + $h}] 1.0]
        set x [expr {$x + $pitch}]
    }

    # one vss strap under the west channel
    rect metal2 [expr {$res_east - 1.0}] 0 [expr {$ota_x - 0.5}] 1.0
    rect metal1 [expr {$res_east + 0.5}] 0 [expr {$ota_x + 1.0}] 1.6
    rect via1 [expr {$res_east + 0.8}] 0.2 [expr {$ota_x - 0.8}] 0.8
    lassign [dict get $res vss] layer xlo ylo - yhi
    dict set ports vss [list $layer [expr {$xlo + 10.0}] $ylo [expr {$xlo + 20.0}] $yhi]

    # east channel: outp on metal3, outn down on metal4, cmo up to the top edge
    set x_outp [expr {$ota_east + $gap}]
    set x_outn [expr {$x_outp + $pitch}]
    set x_cmo [expr {$x_outn + $pitch}]
    lassign [shift [dict get $ota outp] $ota_x] - xlo ylo - yhi
    rect metal3 $xlo $ylo [expr {$x_outp + $h}] $yhi
    rect metal3 [expr {$x_outp - $h}] 0 [expr {$x_outp + $h}] $yhi
    lassign [shift [dict get $cap outp] $cap_x] - - ylo xhi yhi
    rect metal3 [expr {$x_outp - $h}] $ylo $xhi $yhi
    dict set ports outp [list metal3 [expr {$x_outp - $h}] 0 [expr {$x_outp + $h}] 1.0]

    lassign [shift [dict get $ota outn] $ota_x] - xlo ylo - yhi
    rect metal3 $xlo $ylo [expr {$x_outn + $h}] $yhi
    via $x_outn [expr {($ylo + $yhi) / 2.0}] 3 4
    rect metal4 [expr {$x_outn - $h}] 0 [expr {$x_outn + $h}] $yhi
    lassign [shift [dict get $cap outn] $cap_x] - - ylo xhi yhi
    rect metal4 [expr {$x_outn - $h}] $ylo $xhi $yhi
    dict set ports outn [list metal4 [expr {$x_outn - $h}] 0 [expr {$x_outn + $h}] 1.0]

    lassign [shift [dict get $ota cmo] $ota_x] - xlo ylo - yhi
    rect metal3 $xlo $ylo [expr {$x_cmo + $h}] $yhi
    rect metal3 [expr {$x_cmo - $h}] $ylo [expr {$x_cmo + $h}] $top
    dict set ports cmo [list metal3 [expr {$x_cmo - $h}] [expr {$top - 1.0}] [expr {$x_cmo + $h}] $top]

    # feedback plates up to the top edge, joined to the virtual grounds one level up
    dict set ports cfp [shift [dict get $cap cfp] $cap_x]
    lassign [shift [dict get $cap cfn] $cap_x] - xlo ylo xhi
    dict set ports cfn [list metal3 $xlo $ylo $xhi $top]

    # vdd strap from the amplifier's rail to the top edge
    set x_vdd [expr {$ota_x + ($ota_east - $ota_x) / 2.0}]
    lassign [shift [dict get $ota vdd] $ota_x] - - ylo
    rect metal1 [expr {$x_vdd - 5.0}] $ylo [expr {$x_vdd + 5.0}] $top
    dict set ports vdd [list metal1 [expr {$x_vdd - 5.0}] [expr {$top - 1.0}] [expr {$x_vdd + 5.0}] $top]

    # ports in the schematic's order
    set pins {}
    foreach name {vinp vinn dacp dacn vgp vgn cfp cfn outp outn cmo cmi vcm ib vdd vss} {
        dict set pins $name [pin $name {*}[dict get $ports $name]]
    }
    select clear
    return $pins
}

set pins [draw_integ1]
select top cell
puts "integ1 size: [lrange [extent] 2 3]"
foreach {name rect} $pins {
    puts "pin $name: $rect"
}

# extract before the gds write, or the resistor cells lose their devices
extract all
gds write integ1.gds
quit -noprompt
