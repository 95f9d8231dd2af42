source [file join [file dirname [info script]] common.tcl]
begin integ1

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

    set count [expr {[llength $pattern] + 2 * $dummies}]
    set bars [bar_array integ1_res 1p41 134.48 $count $margin]
    dict with bars {}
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
    series_links $bars $pattern $dummies $wire $pitch $tracktop $trackbottom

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

finish integ1 [draw_integ1]
