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

# p+ tap on a horizontal or vertical centre line, with met1 on top
proc tap_line {x1 y1 x2 y2} {
    rect psubdiff [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
    rect locali [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
    if {$y1 == $y2} {
        set contact [list [expr {$x1 + 0.395}] [expr {$y1 - 0.085}] [expr {$x2 - 0.395}] [expr {$y2 + 0.085}]]
    } else {
        set contact [list [expr {$x1 - 0.085}] [expr {$y1 + 0.395}] [expr {$x2 + 0.085}] [expr {$y2 - 0.395}]]
    }
    rect psubdiffcont {*}$contact
    rect viali {*}$contact
    rect metal1 [expr {$x1 - 0.115}] [expr {$y1 - 0.115}] [expr {$x2 + 0.115}] [expr {$y2 + 0.115}]
}

proc tap_ring {x1 y1 x2 y2} {
    tap_line $x1 $y1 $x2 $y1
    tap_line $x1 $y2 $x2 $y2
    tap_line $x1 $y1 $x1 $y2
    tap_line $x2 $y1 $x2 $y2
}

# four fingers between dummy fingers in a p+ tap ring with its lower-left
# centre lines at x y. The dummies are kept off the main diffusion, or their
# shared stripe would tie them to a signal and LVS would keep them.
proc matched_row {name gen x y w l {split 0}} {
    set params [list w $w l $l guard 0]
    set row [dict create left $x bottom $y]
    set dl [place ${name}dl $gen [expr {$x + 0.7}] [expr {$y + 0.7}] [concat $params nf 1]]
    set x1 [expr {[dict get $dl right] + 0.4}]
    if {$split} {
        # wide fingers are too far from the ring for latch-up, so the row
        # is split in two halves around a tap column
        set a [place ${name}a $gen $x1 [expr {$y + 0.7}] [concat $params nf 2]]
        set xt [expr {[dict get $a right] + 0.485}]
        set b [place ${name}b $gen [expr {$xt + 0.485}] [expr {$y + 0.7}] [concat $params nf 2]]
        dict set row a $a
        dict set row b $b
        set last $b
    } else {
        set last [place $name $gen $x1 [expr {$y + 0.7}] [concat $params nf 4]]
        dict set row main $last
    }
    set dr [place ${name}dr $gen [expr {[dict get $last right] + 0.4}] [expr {$y + 0.7}] [concat $params nf 1]]
    set right [expr {[dict get $dr right] + 0.7}]
    set top [expr {[dict get $last top] + 0.7}]
    tap_ring $x $y $right $top
    if {$split} {
        tap_line $xt $y $xt $top
    }
    foreach d [list $dl $dr] side {left right} {
        set yd [expr {[dict get $d cy] - 6}]
        set ring [expr {$side eq "left" ? $x : $right}]
        bar $d $yd {0 1} $ring [sx $d [expr {$side eq "left" ? 1 : 0}]]
        via $ring $yd 1 2
        tie_gate $d 1 bottom $y
    }
    dict set row right $right
    dict set row top $top
    return $row
}

proc draw_ota {x0 y0} {
    load integ1_ota
    box values 0 0 0 0
    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8_lvt
    set pins {}

    # input quad beside the resistors, a b b a between dummies
    set quad [matched_row xm1 $nfet [expr {$x0 + 2.6}] 1.5 135 1.5]
    set q [dict get $quad main]
    set qr [dict get $quad right]

    # nulling resistors in the gap east of the quad, top ends at the drains
    set zc [expr {[dict get $q top] - 12.1}]
    set rz [place xrz sky130_fd_pr__res_high_po_0p69 [expr {$qr + 1.0}] [expr {$zc - 11.8}] {l 18.31 nx 2 viagb 100}]
    set xd [expr {[dict get $rz right] + 1.4}]

    # second-stage sinks at the bottom of the main column
    set sink [matched_row xm6 $nfet $xd 1.5 64 8 1]
    set sa [dict get $sink a]
    set sb [dict get $sink b]

    # miller capacitors, za/outp units below zb/outn units
    set cap {}
    set cx0 [expr {$xd + 14.345}]
    set cx1 [expr {$cx0 + 28.69 + 1.5}]
    set cy0 [expr {[dict get $sink top] + 1.6 + 13.615}]
    set cy1 [expr {$cy0 + 27.23 + 1.5}]
    foreach {name cx cy} [list xcca1 $cx0 $cy0  xcca2 $cx1 $cy0  xccb1 $cx0 $cy1  xccb2 $cx1 $cy1] {
        dict set cap $name [place $name sky130_fd_pr__cap_mim_m3_1 \
            [expr {$cx - 14.345}] [expr {$cy - 13.615}] {w 26.83 l 26.83}]
    }
    set east [expr {$cx1 + 14.345}]

    # bias and tail units
    set x $xd
    set ylow [expr {$cy1 + 13.615 + 1.7}]
    set lo {}
    foreach {name nf} {xmnb 1 xmb 1 xmt 4} {
        set d [place $name $nfet $x $ylow [list w 16 l 8 nf $nf viagb 100 viagt 100]]
        dict set lo $name $d
        set x [expr {[dict get $d right] + 0.6}]
    }

    # cmfb amplifier and sense capacitors
    set yhigh [expr {[dict get $lo xmt top] + 0.9}]
    set x $xd
    set hi {}
    foreach {name w l nf} {xmct 16 8 1  xmc 10 1 2  xmtc 4 4 3} {
        set d [place $name $nfet $x $yhigh [list w $w l $l nf $nf viagb 100]]
        dict set hi $name $d
        set x [expr {[dict get $d right] + 0.6}]
    }
    set sxb [expr {$x + 0.4 + 5.93}]
    set sxa [expr {$sxb + 11.86 + 1.5}]
    set scy [expr {$yhigh + 5.2}]
    place xccmb sky130_fd_pr__cap_mim_m3_1 [expr {$sxb - 5.93}] $yhigh {w 10 l 10}
    place xccma sky130_fd_pr__cap_mim_m3_1 [expr {$sxa - 5.93}] $yhigh {w 10 l 10}

    # output trunks, then the sense resistors
    set x_outn [expr {$east + 0.8}]
    set x_outp [expr {$east + 1.8}]
    set rs [place xrcm sky130_fd_pr__res_high_po_0p35 [expr {$x_outp + 0.8}] 1.2 {l 128 nx 8 viagb 100}]
    set width [expr {[dict get $rs right] + 0.265}]

    # pmos row over the resistors, top-aligned under the vdd rail
    set top [expr {$y0 + 1.6 + 26.66}]
    set x [expr {$qr - 72.25}]
    set up {}
    foreach {name w l nf} {xmpb 17.15 8 1  xmcp 4 4 4  xm3 25 8 4  xm5 20 1 4} {
        set height [expr {$w + 1.66}]
        set d [place $name $pfet $x [expr {$top - $height}] [list w $w l $l nf $nf viagb 100 viagt 100]]
        dict set up $name $d
        set x [expr {[dict get $d right] + 0.6}]
    }
    set xmpb [dict get $up xmpb]
    set xmcp [dict get $up xmcp]
    set xm3 [dict get $up xm3]
    set xm5 [dict get $up xm5]
    rect nwell [expr {[dict get $xmpb left] - 0.3}] [expr {[dict get $xm3 bottom] - 0.3}] \
        [expr {$x - 0.3}] [expr {$top + 0.3}]

    # supply rails
    dict set pins vss [pin vss metal1 [expr {$x0 - 1.0}] 0 $width 1.6]
    rect metal2 [expr {$x0 - 1.0}] 0 [expr {$x0 + 0.3}] 1.0
    rect via1 [expr {$x0 - 0.8}] 0.2 [expr {$x0 + 0.1}] 0.8
    dict set pins vdd [pin vdd metal1 [expr {[dict get $xmpb left] - 0.3}] [expr {$top - 0.115}] [expr {$x - 0.3}] [expr {$top + 1.5}]]

    # quad gates on the bottom contacts, inp on the outer fingers
    set yc [gy $q bottom]
    set x_inp [expr {$x0 + 0.6}]
    set x_inn [expr {$x0 + 1.6}]
    set ya [expr {$yc - 0.9}]
    foreach i {1 4} {
        via [gx $q $i] $yc 1 2
        vwire metal2 [gx $q $i] $ya $yc
    }
    hwire metal2 $ya $x_inp [gx $q 4]
    gate_bar $q bottom 2 3
    set yb [expr {$yc + 1.2}]
    via [gx $q 2] $yc 1 2
    vwire metal2 [gx $q 2] $yc $yb
    hwire metal2 $yb $x_inn [gx $q 2]
    dict set pins inp [list metal2 $x_inp $ya]
    dict set pins inn [list metal2 $x_inn $yb]

    # quad drains up, tail across to the units
    set y_d1a [expr {$zc + 9.6}]
    set y_d1b [expr {$zc + 10.6}]
    set rza [expr {[dict get $rz cx] - 0.585}]
    set rzb [expr {[dict get $rz cx] + 0.585}]
    bar $q $y_d1a {0 4} [sx $q 0] $rza
    via $rza $y_d1a 1 2
    via [sx $q 2] $y_d1b 1 2
    hwire metal2 $y_d1b [sx $q 2] $rzb
    via $rzb $y_d1b 1 2
    via [sx $q 0] $y_d1a 2 3
    via [sx $q 2] $y_d1b 2 3
    set xmnb [dict get $lo xmnb]
    set xmb [dict get $lo xmb]
    set xmt [dict get $lo xmt]
    set ylc [dict get $xmt cy]
    set y_tail [expr {$ylc - 5.5}]
    bar $q $y_tail {1 3} [sx $q 1] [sx $xmt 3]
    foreach j {1 3} { via [sx $xmt $j] $y_tail 1 2 }

    # quad and resistor rings to the unit rows
    set ybot [dict get $xmnb bottom]
    rect metal1 [expr {$qr - 0.115}] [expr {$ybot - 0.115}] [expr {$xd + 0.5}] [expr {$ybot + 0.2}]
    set zbot [dict get $rz bottom]
    rect metal1 [expr {$qr - 0.115}] [expr {$zbot - 0.1}] [expr {[dict get $rz cx]}] [expr {$zbot + 0.2}]
    rect metal1 [expr {$xd + 0.3}] [dict get $xmt top] [expr {[dict get $xmt right] - 0.3}] [dict get $hi xmct bottom]

    # bias row: ib gates, vss sources, vbp out of xmnb
    set h [expr {[dict get $xmnb l] / 2.0 - 0.02}]
    set yg [gy $xmnb top]
    rect metal1 [expr {[gx $xmnb 1] - $h}] [expr {$yg - 0.115}] [expr {[gx $xmt 4] + $h}] [expr {$yg + 0.115}]
    diode $xmb 0 1 top
    set y_vss [expr {$ylc - 7}]
    hwire metal2 $y_vss [sx $xmnb 1] [sx $xmt 4]
    foreach {d stripes} [list $xmnb 1 $xmb 1 $xmt {0 2 4}] {
        foreach j $stripes { via [sx $d $j] $y_vss 1 2 }
    }
    vwire metal2 [sx $xmt 4] $ybot $y_vss
    via [sx $xmt 4] $ybot 1 2
    set x_vbp [expr {$rza - 0.6}]
    set y_vbp [expr {$y0 + 1.0}]
    bar $xmnb [expr {$ylc + 3}] 0 $x_vbp [sx $xmnb 0]
    vwire metal2 $x_vbp [expr {$ylc + 3}] $y_vbp
    hwire metal2 $y_vbp [gx $xmpb 1] $x_vbp

    # ib down to the sinks under the miller capacitors
    set x_ib [gx $sa 1]
    set y_ib [expr {$ylow + 0.9}]
    via $x_ib $yg 1 3
    vwire metal3 $x_ib $y_ib $yg
    via $x_ib $y_ib 2 3
    set y_g6 [gy $sa top]
    vwire metal2 $x_ib $y_g6 $y_ib
    gate_bar $sa top 1 2
    gate_bar $sb top 1 2
    hwire metal2 $y_g6 $x_ib [gx $sb 1]
    via $x_ib $y_g6 1 2
    via [gx $sb 1] $y_g6 1 2
    dict set pins ib [list metal3 $x_ib $yg]

    # sink drains to the output trunks, sources to the ring
    set cs [dict get $sa cy]
    hwire metal2 [expr {$cs + 2}] [sx $sa 0] $x_outp
    hwire metal2 [expr {$cs - 2}] [sx $sa 2] $x_outn
    hwire metal2 [expr {$cs - 6}] [sx $sa 1] [dict get $sink right]
    foreach {d outp outn} [list $sa 0 2 $sb 2 0] {
        via [sx $d $outp] [expr {$cs + 2}] 1 2
        via [sx $d $outn] [expr {$cs - 2}] 1 2
        via [sx $d 1] [expr {$cs - 6}] 1 2
    }
    via $x_outp [expr {$cs + 2}] 2 3
    via $x_outn [expr {$cs - 2}] 2 3
    via [dict get $sink right] [expr {$cs - 6}] 1 2

    # cmfb row
    set xmct [dict get $hi xmct]
    set xmc [dict get $hi xmc]
    set xmtc [dict get $hi xmtc]
    set yhb [dict get $xmct bottom]
    set ygl [gy $xmct bottom]
    via [gx $xmct 1] $ygl 1 2
    via [gx $xmct 1] $yg 1 2
    vwire metal2 [gx $xmct 1] $yg $ygl
    set y_ctail [expr {[dict get $xmc cy] - 1.4}]
    bar $xmct $y_ctail 0 [sx $xmct 0] [sx $xmc 1]
    via [sx $xmc 1] $y_ctail 1 2
    foreach {d j} [list $xmct 1 $xmtc 1 $xmtc 3] {
        vwire metal2 [sx $d $j] $yhb [expr {$yhb + 2.0}]
        via [sx $d $j] [expr {$yhb + 2.0}] 1 2
        via [sx $d $j] $yhb 1 2
    }
    diode $xmtc 0 1 top
    gate_bar $xmtc top 2 3
    via [gx $xmtc 2] [gy $xmtc top] 1 2
    dict set pins cmi [list metal2 [gx $xmtc 2] [gy $xmtc top]]
    via [gx $xmc 2] [gy $xmc bottom] 1 2
    dict set pins vcm [list metal2 [gx $xmc 2] [gy $xmc bottom]]
    set x_tail [sx $xmtc 2]
    via $x_tail $y_tail 2 3
    vwire metal3 $x_tail $y_tail [dict get $xmtc cy]
    via $x_tail [dict get $xmtc cy] 1 3

    # ca and cb over to the pmos row on metal4, cmo under them on metal2
    set y_ca [expr {[dict get $xmcp bottom] - 3.5}]
    set y_cmo [expr {$y_ca + 1.0}]
    set y_cb [expr {$y_ca + 2.0}]
    set ycp [expr {[dict get $xmcp cy] - 0.9}]
    foreach {d j y} [list $xmc 0 $y_ca  $xmc 2 $y_cb  $xmtc 0 $y_cmo] {
        via [sx $d $j] [dict get $d cy] 1 4
        vwire metal4 [sx $d $j] [dict get $d cy] $y
    }
    foreach {j y} [list 0 $y_ca  4 $y_cb] {
        via [sx $xmcp $j] $ycp 1 4
        vwire metal4 [sx $xmcp $j] $y $ycp
    }
    hwire metal4 $y_ca [sx $xmcp 0] [sx $xmc 0]
    hwire metal4 $y_cb [sx $xmcp 4] [sx $xmc 2]
    via [sx $xmcp 2] [dict get $xmcp cy] 1 2
    vwire metal2 [sx $xmcp 2] $y_cmo [dict get $xmcp cy]
    hwire metal2 $y_cmo [sx $xmcp 2] [sx $xmtc 0]
    via [sx $xmtc 0] $y_cmo 2 4
    dict set pins cmo [list metal4 [sx $xmtc 0] $y_cmo]

    # pmos row: cmfb loads and mirror, vbp diode and load gates
    diode $xmcp 0 1 bottom
    gate_bar $xmcp bottom 2 4
    diode $xmcp 4 4 bottom
    diode $xmpb 0 1 bottom
    via [gx $xmpb 1] [gy $xmpb bottom] 1 2
    vwire metal2 [gx $xmpb 1] $y_vbp [gy $xmpb bottom]
    gate_bar $xm3 bottom 1 4
    set x_g3 [gx $xm3 1]
    via $x_g3 [gy $xm3 bottom] 1 2
    vwire metal2 $x_g3 $y_vbp [gy $xm3 bottom]

    # d1a: load drains and outer second-stage gates
    set yd1a [gy $xm5 bottom]
    hwire metal2 $yd1a [sx $xm3 0] [gx $xm5 4]
    foreach x [list [sx $xm3 0] [sx $xm3 4] [gx $xm5 1] [gx $xm5 4]] { via $x $yd1a 1 2 }
    vwire metal3 [sx $q 0] $y_d1a $yd1a
    via [sx $q 0] $yd1a 2 3

    # d1b
    set yd1b [gy $xm5 top]
    hwire metal2 $yd1b [sx $xm3 2] [gx $xm5 3]
    foreach i {2 3} { via [gx $xm5 $i] $yd1b 1 2 }
    via [sx $xm3 2] [expr {$yd1b - 0.6}] 1 2
    vwire metal2 [sx $xm3 2] [expr {$yd1b - 0.6}] $yd1b
    vwire metal3 [sx $q 2] $y_d1b $yd1b
    via [sx $q 2] $yd1b 2 3

    # vdd sources
    set yvdd [expr {$top - 2.0}]
    hwire metal2 $yvdd [sx $xmpb 1] [sx $xm5 3]
    foreach {d stripes} [list $xmpb 1 $xmcp {1 3} $xm3 {1 3} $xm5 {1 3}] {
        foreach j $stripes { via [sx $d $j] $yvdd 1 2 }
    }
    vwire metal2 [sx $xmpb 1] $yvdd $top
    via [sx $xmpb 1] $top 1 2

    # second-stage drains east to the trunks
    set y_op [expr {[dict get $xm5 cy] - 3.0}]
    set y_on [expr {[dict get $xm5 cy] - 1.5}]
    bar $xm5 $y_op {0 4} [sx $xm5 0] $x_outp
    bar $xm5 $y_on 2 [sx $xm5 2] $x_outn
    via $x_outp $y_op 2 3
    via $x_outn $y_on 2 3
    vwire metal3 $x_outp 0.4 $y_op
    vwire metal3 $x_outn 0.4 $y_on
    dict set pins outp [list metal3 $x_outp]
    dict set pins outn [list metal3 $x_outn]

    # nulling resistors to the miller top plates
    set a1 [dict get $cap xcca1]
    set a2 [dict get $cap xcca2]
    set b1 [dict get $cap xccb1]
    set b2 [dict get $cap xccb2]
    set y_za [expr {$zc - 10.7}]
    set y_zb [expr {$zc - 9.7}]
    set y_zas [expr {$cy0 - 13.615 - 0.8}]
    set y_zbs [expr {$cy1 + 13.615 + 0.8}]
    via $rza $y_za 1 4
    vwire metal4 $rza $y_zas $y_za
    hwire metal4 $y_zas $rza [expr {$cx1 - 0.73}]
    via $rzb $y_zb 1 4
    vwire metal4 $rzb $y_zb $y_zbs
    hwire metal4 $y_zbs $rzb [expr {$cx1 - 0.73}]
    foreach cx [list $cx0 $cx1] {
        vwire metal4 [expr {$cx - 0.73}] $y_zas [expr {$cy0 - 12.0}]
        vwire metal4 [expr {$cx - 0.73}] $y_zbs [expr {$cy1 + 12.0}]
    }

    # miller bottom plates to the trunks
    foreach {p q2} [list $a1 $a2 $b1 $b2] {
        rect metal3 [expr {[dict get $p cx] + 14.345}] [expr {[dict get $p cy] - 13.615}] \
            [expr {[dict get $q2 cx] - 14.345}] [expr {[dict get $q2 cy] + 13.615}]
    }
    hwire metal4 $cy0 [expr {$cx1 + 14.085}] $x_outp
    via $x_outp $cy0 3 4
    hwire metal4 $cy1 [expr {$cx1 + 14.085}] $x_outn
    via $x_outn $cy1 3 4

    # sense capacitors: cms plates, outputs on the top plates
    rect metal3 [expr {$sxb + 5.93}] [expr {$scy - 5.2}] [expr {$sxa - 5.93}] [expr {$scy + 5.2}]
    vwire metal4 [expr {$sxa - 0.73}] [expr {$scy + 4.0}] $y_op
    via [expr {$sxa - 0.73}] $y_op 2 4
    vwire metal4 [expr {$sxb - 0.73}] [expr {$scy + 4.0}] $y_on
    via [expr {$sxb - 0.73}] $y_on 2 4
    set ycms [gy $xmc top]
    set x_cms [expr {$sxa + 7.0}]
    via [gx $xmc 1] $ycms 1 2
    hwire metal2 $ycms [gx $xmc 1] $x_cms
    hwire metal4 $scy [expr {$sxa + 5.67}] $x_cms
    via $x_cms $scy 2 4

    # sense resistors, both chains enter and leave at the top
    set rx [dict get $rs cx]
    set rc [dict get $rs cy]
    set t1 [expr {$rc + 65.7}]
    set t2 [expr {$rc + 65.0}]
    set t3 [expr {$rc + 64.3}]
    set u1 [expr {$rc - 64.3}]
    set u2 [expr {$rc - 65.0}]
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
    vwire metal2 $x_cms $t3 $ycms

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
    set gap 1.2
    set south 4.5
    set spread 4.0
    set outn {0 1.5}
    set outp {1.8 3.3}

    load integ1_cap
    set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set params w 28.35
    dict set params l 28.35
    box values [um 0] [um $south] [um 0] [um $south]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unit_0_0 {*}$params

    # unit geometry read back from the generated cell
    select cell unit_0_0
    lassign [extent] uxlo uylo uxhi uyhi
    set width [expr {$uxhi - $uxlo}]
    set height [expr {$uyhi - $uylo}]
    set child [instance list celldef unit_0_0]
    load $child
    select top cell
    set local [extent]
    lassign $local lxlo lylo lxhi lyhi
    lassign [layer_extent mimcapcontact {*}$local] txlo tylo txhi tyhi
    lassign [layer_extent mimcap {*}$local] - - pxhi
    load integ1_cap
    set center [expr {($txlo + $txhi) / 2 - $lxlo}]
    set plate [list [expr {$tylo - $lylo}] [expr {$tyhi - $lylo}]]
    set edge [expr {$pxhi - $lxlo}]

    # every column carries a metal5 track over the top plates and a metal2
    # track under the bottom plates for each capacitor. via2 must keep 0.1 um
    # off the mim layer, so the metal2 tracks run under the plate's east margin.
    # odd columns swap the tracks so that both capacitors see the same couplings.
    set pitchx [expr {$width + $gap}]
    set pitchy [expr {$height + $gap}]
    set top [expr {$south + $rows * $pitchy - $gap}]
    set cfn [list [expr {$top + 0.5}] [expr {$top + 2.1}]]
    set cfp [list [expr {$top + 2.5}] [expr {$top + 4.1}]]
    set buses [dict create p [list $cfp $outp 3] n [list $cfn $outn 4]]
    set span [expr {[lindex $plate 1] - [lindex $plate 0] - 3.0}]
    set tracks {p {} n {}}
    for {set c 0} {$c < $columns} {incr c} {
        set xlo [expr {$c * $pitchx}]
        set order [expr {$c % 2 == 0 ? {p n} : {n p}}]
        foreach side $order \
            upper [list [expr {$xlo + $center - $spread}] [expr {$xlo + $center + $spread}]] \
            lower [list [expr {$xlo + $edge + 0.3}] [expr {$xlo + $edge + 1.0}]] {
            dict lappend tracks $side [list $upper $lower]
            lassign [dict get $buses $side] high low level
            set yhigh [expr {([lindex $high 0] + [lindex $high 1]) / 2}]
            set ylow [expr {([lindex $low 0] + [lindex $low 1]) / 2}]
            rect metal5 [expr {$upper - 1.0}] [expr {$south + 0.5}] [expr {$upper + 1.0}] [expr {$yhigh + 0.8}]
            pad via4 $upper $yhigh 0.59
            vwire metal2 $lower $ylow [expr {$top - 0.5}]
            via $lower $ylow 2 $level
        }

        # checkerboard, cfp/outp where row plus column is even
        for {set r 0} {$r < $rows} {incr r} {
            set ylo [expr {$south + $r * $pitchy}]
            if {$c > 0 || $r > 0} {
                box values [um $xlo] [um $ylo] [um $xlo] [um $ylo]
                magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unit_${c}_$r {*}$params
            }
            set side [expr {($r + $c) % 2 == 0 ? "p" : "n"}]
            lassign [lindex [dict get $tracks $side] end] upper lower
            for {set k 0} {$k < 5} {incr k} {
                pad via4 $upper [expr {$ylo + [lindex $plate 0] + 1.5 + $k * $span / 4}] 0.59
                pad via2 $lower [expr {$ylo + 2.0 + $k * ($height - 4.0) / 4}] 0.14
            }
        }
    }

    # north and south buses
    foreach side {p n} lowlayer {metal3 metal4} {
        lassign [dict get $buses $side] high low
        lassign [lindex [dict get $tracks $side] end] upper lower
        rect metal4 0 [lindex $high 0] [expr {$upper + 0.8}] [lindex $high 1]
        rect $lowlayer 0 [lindex $low 0] [expr {$lower + 0.25}] [lindex $low 1]
    }

    # pins on the west edge
    via 1.0 [expr {[lindex $cfn 1] - 0.45}] 3 4
    set pins {}
    dict set pins cfp [pin cfp metal4 0 [lindex $cfp 0] 2.0 [lindex $cfp 1]]
    dict set pins cfn [pin cfn metal3 0 [expr {$top + 1.2}] 2.0 [lindex $cfn 1]]
    dict set pins outp [pin outp metal3 0 {*}[linsert $outp 1 2.0]]
    dict set pins outn [pin outn metal4 0 {*}[linsert $outn 1 2.0]]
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

# square pin pad around a point on a routed net
proc spot {point} {
    lassign $point layer x y
    set half [expr {$layer eq "metal2" ? 0.2 : 0.25}]
    return [list $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
}

proc draw_integ1 {} {
    set res [draw_resistors]
    select top cell
    lassign [extent] - - res_east res_top
    set cap [draw_capacitors]
    select top cell
    lassign [extent] cap_west cap_south
    set ota [draw_ota $res_east $res_top]
    select top cell
    set ota_box [extent]

    # resistors west, amplifier over and beside them, capacitors east
    load integ1
    box values 0 0 0 0
    put integ1_res xres 0 0
    lassign [put integ1_ota xota {*}[lrange $ota_box 0 1]] - - ota_east
    set cap_x [expr {$ota_east + 1.0}]
    put integ1_cap xcap $cap_x $cap_south
    set dx [expr {$cap_x - $cap_west}]
    set ports {}
    foreach name {vinp vinn dacp dacn vgp vgn} {
        dict set ports $name [dict get $res $name]
    }

    # virtual grounds into the quad gates, crossed as in the schematic
    foreach {net gate} {vgn inp vgp inn} {
        lassign [dict get $res $net] - - ylo xhi yhi
        lassign [dict get $ota $gate] - x y
        rect metal2 $xhi $ylo [expr {$x + 0.2}] $yhi
        vwire metal2 $x $y [expr {($ylo + $yhi) / 2.0}]
    }

    # outputs along the bottom into the capacitor pins
    lassign [dict get $ota outp] - x
    lassign [shift [dict get $cap outp] $dx] layer x1 y1
    rect $layer [expr {$x - 0.2}] $y1 $x1 [lindex [dict get $cap outp] 4]
    dict set ports outp [list $layer [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] [lindex [dict get $cap outp] 4]]
    lassign [dict get $ota outn] - x
    lassign [shift [dict get $cap outn] $dx] layer x1 y1 - y2
    via $x [expr {($y1 + $y2) / 2.0}] 3 4
    rect $layer [expr {$x - 0.25}] $y1 $x1 $y2
    dict set ports outn [list $layer [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2]

    foreach name {cfp cfn} {
        dict set ports $name [shift [dict get $cap $name] $dx]
    }
    foreach name {cmo cmi vcm ib} {
        dict set ports $name [spot [dict get $ota $name]]
    }
    foreach name {vdd vss} {
        dict set ports $name [dict get $ota $name]
    }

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
