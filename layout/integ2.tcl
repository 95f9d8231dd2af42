source [file join [file dirname [info script]] common.tcl]
begin integ2

# four fingers in a p+ tap ring split by a tap column, no dummies: the sinks
# are long enough that their ends need none
proc split_row {name gen x y w l} {
    set params [list w $w l $l guard 0 nf 2]
    set a [place ${name}a $gen [expr {$x + 0.7}] [expr {$y + 0.7}] $params]
    set xt [expr {[dict get $a right] + 0.485}]
    set b [place ${name}b $gen [expr {$xt + 0.485}] [expr {$y + 0.7}] $params]
    set right [expr {[dict get $b right] + 0.7}]
    set top [expr {[dict get $b top] + 0.7}]
    tap_ring $x $y $right $top
    tap_line $xt $y $xt $top
    return [dict create a $a b $b right $right top $top]
}

# four fingers between dummy fingers in a p+ tap ring. The dummy ties sit
# at the top of the short fingers, clear of the gate wiring below.
proc quad_row {name gen x y w l} {
    set params [list w $w l $l guard 0]
    set dl [place ${name}dl $gen [expr {$x + 0.7}] [expr {$y + 0.7}] [concat $params nf 1]]
    set main [place $name $gen [expr {[dict get $dl right] + 0.4}] [expr {$y + 0.7}] [concat $params nf 4]]
    set dr [place ${name}dr $gen [expr {[dict get $main right] + 0.4}] [expr {$y + 0.7}] [concat $params nf 1]]
    set right [expr {[dict get $dr right] + 0.7}]
    set top [expr {[dict get $main top] + 0.7}]
    tap_ring $x $y $right $top
    foreach d [list $dl $dr] ring [list $x $right] far {1 0} {
        set yd [expr {[dict get $d cy] + $w / 2.0 - 1.0}]
        bar $d $yd {0 1} $ring [sx $d $far]
        via $ring $yd 1 2
        tie_gate $d 1 bottom $y
    }
    return [dict create main $main right $right top $top]
}

proc draw_ota {top} {
    load integ2_ota
    box values 0 0 0 0
    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8_lvt
    set pins {}

    # channel west of the devices
    set x_d1a 1.0
    set x_d1b 2.0
    set x_tail 3.0
    set x_ib 4.0
    set x0 5.0

    # input quad, a b b a between dummies
    set quad [quad_row xm1 $nfet 2.6 1.5 10 1]
    set q [dict get $quad main]
    set qr [dict get $quad right]

    # nulling resistors, d1 at the bottom ends and za/zb at the top ends
    set xz [expr {$qr + 1.0}]
    set yz 3.0
    set rza [expr {$xz + 0.91}]
    set rzb [expr {$xz + 2.08}]
    set y_d1 [expr {$yz + 1.65}]
    set y_z [expr {$yz + 30.09}]
    set y_d1a [expr {$y_d1 - 0.45}]
    set y_d1b [expr {$y_d1 + 0.65}]
    place xrz sky130_fd_pr__res_high_po_0p69 $xz $yz {l 26.45 nx 2 viagb 100}
    set xd [expr {$xz + 2.99 + 1.4}]

    # second-stage sinks, a b | b a
    set sink [split_row xm6 $nfet $xd 1.5 32 8]
    set sa [dict get $sink a]
    set sb [dict get $sink b]
    set x_outp [expr {[dict get $sink right] + 1.8}]
    set x_outn [expr {[dict get $sink right] + 2.8}]

    # miller capacitors over the sinks, 1.2 um clear of the channel
    set ycap [expr {[dict get $sink top] + 2.0}]
    set xa [expr {$x0 + 1.0}]
    place xcca sky130_fd_pr__cap_mim_m3_1 $xa $ycap {w 22 l 22}
    set xb [expr {$xa + 23.86 + 1.5}]
    place xccb sky130_fd_pr__cap_mim_m3_1 $xb $ycap {w 22 l 22}

    # bias units and sense capacitors
    set ylow [expr {$ycap + 22.4 + 1.7}]
    set x $x0
    set lo {}
    foreach {name w} {xmnb 8 xmb 16 xmt 24} {
        set d [place $name $nfet $x $ylow [list w $w l 8 nf 1 viagb 100 viagt 100]]
        dict set lo $name $d
        set x [expr {[dict get $d right] + 0.6}]
    }
    set xsc [expr {$x + 0.9}]
    place xccm sky130_fd_pr__cap_mim_m3_1 $xsc [expr {$ylow + 12.6}] {w 10 l 10 ny 2 tconnect 0}

    # pmos rows under the vdd rail
    set yup [expr {$top - 11.66}]
    set x $x0
    set up {}
    foreach {name w l nf} {xm3 10 10 4  xm5 10 1 4} {
        set d [place $name $pfet $x $yup [list w $w l $l nf $nf viagb 100 viagt 100]]
        dict set up $name $d
        set x [expr {[dict get $d right] + 0.6}]
    }
    set east [expr {$x - 0.3}]
    set ylp [expr {$yup - 0.6 - 9.96}]
    set x $x0
    foreach {name w l nf y} [list xmpb 8.3 10 1 $ylp  xmcp 2 4 4 [expr {$ylp + 6.3}]] {
        set d [place $name $pfet $x $y [list w $w l $l nf $nf viagb 100 viagt 100]]
        dict set up $name $d
        set x [expr {[dict get $d right] + 0.6}]
    }
    set xm3 [dict get $up xm3]
    set xm5 [dict get $up xm5]
    set xmpb [dict get $up xmpb]
    set xmcp [dict get $up xmcp]
    rect nwell [expr {$x0 - 0.3}] [expr {$ylp - 0.3}] $east [expr {$top + 0.3}]

    # cmfb row under the lower pmos row
    set yhigh [expr {$ylp - 1.0 - 9.57}]
    set x $x0
    set hi {}
    foreach {name w l nf} {xmct 8 8 1  xmtc 2 4 3  xmc 5 1 2} {
        set d [place $name $nfet $x $yhigh [list w $w l $l nf $nf viagb 100]]
        dict set hi $name $d
        set x [expr {[dict get $d right] + 0.6}]
    }
    set xmct [dict get $hi xmct]
    set xmtc [dict get $hi xmtc]
    set xmc [dict get $hi xmc]

    # supply rails
    set rs_right [expr {$x_outn + 0.8 + 7.29 + 0.265}]
    dict set pins vss [pin vss metal1 0 0 $rs_right 1.6]
    dict set pins vdd [pin vdd metal1 [expr {$x0 - 0.3}] [expr {$top - 0.115}] $east [expr {$top + 1.5}]]

    # quad gates, inp on the outer fingers
    set yc [gy $q bottom]
    set x_inp 0.6
    set x_inn 1.6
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

    # quad drains to the resistors and the channel, tail to the channel
    bar $q $y_d1a {0 4} [sx $q 0] $rza
    via $rza $y_d1a 1 2
    bar $q $y_d1b 2 [sx $q 2] $rzb
    via $rzb $y_d1b 1 2
    via [sx $q 0] $y_d1a 2 3
    hwire metal3 $y_d1a $x_d1a [sx $q 0]
    via [sx $q 2] $y_d1b 2 3
    hwire metal3 $y_d1b $x_d1b [sx $q 2]
    set y_tq [expr {$y_d1b + 1.3}]
    bar $q $y_tq {1 3} [sx $q 1] [sx $q 3]
    via [sx $q 1] $y_tq 2 3
    hwire metal3 $y_tq $x_tail [sx $q 1]

    # ring ties
    set zbot $yz
    rect metal1 [expr {$qr - 0.115}] [expr {$zbot - 0.115}] [expr {$xz + 1.495}] [expr {$zbot + 0.115}]
    rect metal1 [expr {$xz + 1.495}] [expr {$zbot - 0.115}] [expr {$xd + 0.115}] [expr {$zbot + 0.115}]
    vwire metal1 [expr {$xd + 2.0}] [dict get $sink top] $ylow 0.3

    # za straight up into its plate, zb under it to the second plate
    set y_zb [expr {$ycap - 1.0}]
    via $rza $y_z 1 4
    vwire metal4 $rza $y_z [expr {$ycap + 1.0}]
    via $rzb $y_z 1 4
    vwire metal4 $rzb $y_z $y_zb
    hwire metal4 $y_zb $rzb [expr {$xb + 2.0}]
    vwire metal4 [expr {$xb + 2.0}] $y_zb [expr {$ycap + 1.0}]

    # sink gates from the ib channel
    set y_g6 [gy $sa top]
    gate_bar $sa top 1 2
    gate_bar $sb top 1 2
    hwire metal2 $y_g6 $x_ib [gx $sb 1]
    via [gx $sa 1] $y_g6 1 2
    via [gx $sb 1] $y_g6 1 2
    via $x_ib $y_g6 2 3

    # sink drains to the trunks, sources to the ring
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

    # miller bottom plates: outp under the second plate, outn over its strip
    set y_op0 [expr {$ycap - 1.6}]
    rect metal3 [expr {$xa + 13.0}] [expr {$y_op0 - 0.25}] [expr {$xa + 15.0}] [expr {$ycap + 0.5}]
    hwire metal3 $y_op0 [expr {$xa + 13.0}] $x_outp 0.5
    via $x_outp $y_op0 2 3
    set y_on0 [expr {$ycap + 11.2}]
    hwire metal4 $y_on0 [expr {$xb + 23.6}] $x_outn 0.5
    via $x_outn $y_on0 3 4

    # bias row: ib on the bottom contacts, drains on stripe 0, sources on stripe 1
    set xmnb [dict get $lo xmnb]
    set xmb [dict get $lo xmb]
    set xmt [dict get $lo xmt]
    set yg [gy $xmnb bottom]
    set h [expr {[dict get $xmnb l] / 2.0 - 0.02}]
    rect metal1 [expr {[gx $xmnb 1] - $h}] [expr {$yg - 0.115}] [expr {[gx $xmt 1] + $h}] [expr {$yg + 0.115}]
    rect metal1 [dict get $xmnb left] [expr {$ylow - 0.115}] [dict get $xmt right] [expr {$ylow + 0.115}]
    diode $xmb 0 1 bottom
    set y_vss [expr {$ylow + 2.0}]
    hwire metal2 $y_vss [sx $xmnb 1] [sx $xmt 1]
    foreach d [list $xmnb $xmb $xmt] { via [sx $d 1] $y_vss 1 2 }
    vwire metal2 [sx $xmt 1] $ylow $y_vss
    via [sx $xmt 1] $ylow 1 2

    # ib down the channel to the sinks
    via [gx $xmnb 1] $yg 1 3
    hwire metal3 $yg $x_ib [gx $xmnb 1]
    vwire metal3 $x_ib $y_g6 $yg

    # tail up the channel to xmt and xmtc
    set y_tb [expr {$ylow + 4.0}]
    vwire metal3 $x_tail $y_tq $y_tb
    via $x_tail $y_tb 2 3
    set x_tc [sx $xmtc 2]
    bar $xmt $y_tb 0 $x_tail [expr {max([sx $xmt 0], $x_tc)}]
    via $x_tc $y_tb 2 3
    vwire metal3 $x_tc $y_tb [dict get $xmtc cy]
    via $x_tc [dict get $xmtc cy] 1 3

    # vbp from xmnb to the xmpb diode and the load gates
    set x_vbp [sx $xmnb 0]
    via $x_vbp [dict get $xmnb cy] 1 3
    vwire metal3 $x_vbp [dict get $xmnb cy] [dict get $xmpb cy]
    via [sx $xmpb 0] [dict get $xmpb cy] 1 3
    hwire metal3 [dict get $xmpb cy] $x_vbp [sx $xmpb 0]
    diode $xmpb 0 1 top
    gate_bar $xm3 bottom 1 4
    via [gx $xmpb 1] [gy $xmpb top] 1 2
    via [gx $xm3 1] [gy $xm3 bottom] 1 2
    vwire metal2 [gx $xm3 1] [gy $xmpb top] [gy $xm3 bottom]

    # cmfb row
    set yhb [dict get $xmct bottom]
    rect metal1 [dict get $xmct left] [expr {$yhb - 0.115}] [dict get $xmc right] [expr {$yhb + 0.115}]
    set ygl [gy $xmct bottom]
    via [gx $xmct 1] $ygl 1 3
    via [gx $xmct 1] $yg 1 3
    vwire metal3 [gx $xmct 1] $yg $ygl
    set y_ct [expr {$yhigh + 4.5}]
    bar $xmct $y_ct 0 [sx $xmct 0] [sx $xmc 1]
    via [sx $xmc 1] $y_ct 1 2
    foreach {d j} [list $xmct 1 $xmtc 1 $xmtc 3] {
        vwire metal2 [sx $d $j] $yhb [expr {$yhb + 2.0}]
        via [sx $d $j] [expr {$yhb + 2.0}] 1 2
        via [sx $d $j] $yhb 1 2
    }
    rect metal1 [expr {[dict get $xmt left] + 0.3}] [dict get $xmt top] [expr {[dict get $xmt left] + 2.3}] $yhb
    diode $xmtc 0 1 top
    gate_bar $xmtc top 2 3

    # ca, cb and cmo up to the cmfb loads
    set ycp [dict get $xmcp cy]
    set y_r [expr {[dict get $xmcp bottom] - 1.0}]
    set y_r2 [expr {$y_r - 1.2}]
    set y_r3 [expr {$y_r - 2.4}]
    via [sx $xmc 0] [dict get $xmc cy] 1 3
    vwire metal3 [sx $xmc 0] [dict get $xmc cy] $y_r
    hwire metal3 $y_r [sx $xmcp 0] [sx $xmc 0]
    vwire metal3 [sx $xmcp 0] $y_r $ycp
    via [sx $xmcp 0] $ycp 1 3
    via [sx $xmtc 0] [dict get $xmtc cy] 1 3
    vwire metal3 [sx $xmtc 0] [dict get $xmtc cy] $y_r2
    via [sx $xmtc 0] $y_r2 2 4
    hwire metal2 $y_r2 [sx $xmtc 0] [sx $xmcp 2]
    vwire metal2 [sx $xmcp 2] $y_r2 $ycp
    via [sx $xmcp 2] $ycp 1 2
    via [sx $xmc 2] [dict get $xmc cy] 1 2
    vwire metal2 [sx $xmc 2] [dict get $xmc cy] $y_r3
    hwire metal2 $y_r3 [sx $xmc 2] [sx $xmcp 4]
    vwire metal2 [sx $xmcp 4] $y_r3 $ycp
    via [sx $xmcp 4] $ycp 1 2
    diode $xmcp 0 1 bottom
    gate_bar $xmcp bottom 2 4
    diode $xmcp 4 4 bottom

    # lower pmos sources to their ring, rings joined
    set ylt [dict get $xmpb top]
    foreach {d j} [list $xmpb 1 $xmcp 1 $xmcp 3] {
        via [sx $d $j] [dict get $d cy] 1 2
        vwire metal2 [sx $d $j] [dict get $d cy] $ylt
        via [sx $d $j] $ylt 1 2
    }
    rect metal1 [expr {$x0 + 0.3}] $ylt [expr {[dict get $xmcp right] - 0.3}] $yup

    # d1a: load drains on stripes 0 and 4, second-stage gates 1 and 4 below
    set y_a [expr {$yup + 2.5}]
    set y_b [expr {$yup + 4.0}]
    set y_op [expr {$yup + 5.5}]
    set y_on [expr {$yup + 7.0}]
    set y_dd [expr {$yup + 9.0}]
    vwire metal3 $x_d1a $y_d1a $y_a
    via $x_d1a $y_a 2 3
    bar $xm3 $y_a {0 4} $x_d1a [gx $xm5 1]
    set yg5 [gy $xm5 bottom]
    vwire metal2 [gx $xm5 1] $yg5 $y_a
    hwire metal2 $yg5 [gx $xm5 1] [gx $xm5 4]
    via [gx $xm5 1] $yg5 1 2
    via [gx $xm5 4] $yg5 1 2

    # d1b: load drain on stripe 2, second-stage gates 2 and 3 on top
    set yt5 [gy $xm5 top]
    vwire metal3 $x_d1b $y_d1b $yt5
    via $x_d1b $y_b 2 3
    bar $xm3 $y_b 2 $x_d1b [sx $xm3 2]
    hwire metal3 $yt5 $x_d1b [gx $xm5 2]
    gate_bar $xm5 top 2 3
    via [gx $xm5 2] $yt5 1 3

    # upper sources to the rail
    bar $xm3 $y_dd {1 3} [sx $xm3 1] [sx $xm5 3]
    foreach j {1 3} { via [sx $xm5 $j] $y_dd 1 2 }
    vwire metal2 [sx $xm5 3] $y_dd $top
    via [sx $xm5 3] $top 1 2

    # second-stage drains east to the trunks
    bar $xm5 $y_op {0 4} [sx $xm5 0] $x_outp
    bar $xm5 $y_on 2 [sx $xm5 2] $x_outn
    via $x_outp $y_op 2 3
    via $x_outn $y_on 2 3
    vwire metal3 $x_outp 0 $y_op
    vwire metal3 $x_outn 0 $y_on
    dict set pins outp [list metal3 $x_outp]
    dict set pins outn [list metal3 $x_outn]

    # sense capacitors: outn below, outp above, cms on the strip
    set ysl [expr {$ylow + 1.0}]
    set ysh [expr {$ylow + 23.0}]
    set xsm [expr {$xsc + 5.2}]
    vwire metal4 $xsm [expr {$ysl - 1.5}] [expr {$ysl + 1.0}]
    hwire metal4 [expr {$ysl - 1.5}] $xsm $x_outn
    via $x_outn [expr {$ysl - 1.5}] 3 4
    vwire metal4 $xsm [expr {$ysh - 1.0}] [expr {$ysh + 1.5}]
    hwire metal4 [expr {$ysh + 1.5}] $xsm $x_outp
    via $x_outp [expr {$ysh + 1.5}] 3 4
    set x_cms [expr {$x_outp - 1.5}]
    set ysc [expr {$ylow + 12.0}]
    hwire metal4 $ysc [expr {$xsc + 11.6}] $x_cms
    via $x_cms $ysc 3 4
    set ycms [gy $xmc bottom]
    vwire metal3 $x_cms $ysc $ycms
    hwire metal3 $ycms [gx $xmc 1] $x_cms
    via [gx $xmc 1] $ycms 1 3

    # sense resistors, both chains enter and leave at the top
    set rs [place xrcm sky130_fd_pr__res_high_po_0p35 [expr {$x_outn + 0.8}] 1.2 {l 128 nx 8 viagb 100}]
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
    via $x_cms $t3 2 4
    vwire metal4 $x_cms $ycms $t3
    via $x_cms $ycms 3 4

    # control ports north on metal4
    set ytop [expr {$top + 1.5}]
    via [gx $xmct 1] $ygl 3 4
    vwire metal4 [gx $xmct 1] $ygl $ytop
    dict set pins ib [list metal4 [gx $xmct 1]]
    vwire metal4 [sx $xmtc 0] $y_r2 $ytop
    dict set pins cmo [list metal4 [sx $xmtc 0]]
    via [gx $xmtc 3] [gy $xmtc top] 1 4
    vwire metal4 [gx $xmtc 3] [gy $xmtc top] $ytop
    dict set pins cmi [list metal4 [gx $xmtc 3]]
    via [gx $xmc 2] [gy $xmc top] 1 4
    vwire metal4 [gx $xmc 2] [gy $xmc top] $ytop
    dict set pins vcm [list metal4 [gx $xmc 2]]

    select clear
    return $pins
}

proc draw_resistors {} {
    set pattern [concat {*}[lrepeat 4 {a b b a}]]
    set ends {a {inp vgp} b {inn vgn}}
    set dummies 2
    set wire 0.6
    set pitch 1.4
    set margin 2.5

    set count [expr {[llength $pattern] + 2 * $dummies}]
    set bars [bar_array integ2_res 0p69 131.59 $count $margin]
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
        rect locali [expr {$x - 0.3}] [lindex $ringtop 0] [expr {$x + 0.3}] [expr {[lindex $ringtop 1] + 0.55}]
        rect viali [expr {$x - 0.2}] [expr {[lindex $ringtop 1] + 0.05}] [expr {$x + 0.2}] [expr {[lindex $ringtop 1] + 0.5}]
        lassign [lindex $bottoms $i] - padbottom
        rect metal1 [expr {$x - $half}] 0.1 [expr {$x + $half}] [expr {$padbottom + 0.2}]
        rect locali [expr {$x - 0.3}] [expr {[lindex $ringbottom 0] - 0.55}] [expr {$x + 0.3}] [lindex $ringbottom 1]
        rect viali [expr {$x - 0.2}] [expr {[lindex $ringbottom 0] - 0.5}] [expr {$x + 0.2}] [expr {[lindex $ringbottom 0] - 0.05}]
        rect via1 [expr {$x - 0.2}] 0.3 [expr {$x + 0.2}] 0.7
    }

    # series links, nested so that each side stays on metal1
    set tracktop [expr {[lindex $ringtop 1] + 1.0}]
    set trackbottom 5.8
    series_links $bars $pattern $dummies $wire $pitch $tracktop $trackbottom

    # chain ends down to the port tracks on metal2
    set pins {}
    foreach {chain depth} {a 0 b 1} {
        set i [expr {[lsearch $pattern $chain] + $dummies}]
        set x [lindex $centers $i]
        lassign [lindex $bottoms $i] - ylo - yhi
        set y [expr {$trackbottom - $depth * $pitch}]
        rect via1 [expr {$x - 0.2}] [expr {($ylo + $yhi) / 2 - 0.2}] [expr {$x + 0.2}] [expr {($ylo + $yhi) / 2 + 0.2}]
        rect metal2 [expr {$x - $half}] $y [expr {$x + $half}] [expr {($ylo + $yhi) / 2 + 0.3}]
        rect metal2 0 $y [expr {$x + $half}] [expr {$y + $wire}]
        set name [lindex [dict get $ends $chain] 0]
        dict set pins $name [list metal2 0 $y 1.0 [expr {$y + $wire}]]
    }
    foreach {chain depth} {a 0 b 1} {
        set i [expr {[lindex [lsearch -all $pattern $chain] end] + $dummies}]
        set x [lindex $centers $i]
        lassign [lindex $bottoms $i] - ylo - yhi
        set y [expr {$trackbottom - $depth * $pitch}]
        rect via1 [expr {$x - 0.2}] [expr {($ylo + $yhi) / 2 - 0.2}] [expr {$x + 0.2}] [expr {($ylo + $yhi) / 2 + 0.2}]
        rect metal2 [expr {$x - $half}] $y [expr {$x + $half}] [expr {($ylo + $yhi) / 2 + 0.3}]
        rect metal2 [expr {$x - $half}] $y $east [expr {$y + $wire}]
        set name [lindex [dict get $ends $chain] 1]
        dict set pins $name [list metal2 [expr {$east - 1.0}] $y $east [expr {$y + $wire}]]
    }
    rect metal2 0 0 $east 1.0
    return $pins
}

# one stack of three units a side, top plates and strips joined by the kit
proc draw_capacitors {} {
    load integ2_cap
    box values 0 0 0 0
    set pitch [expr {26.6 + 1.2}]
    set y [expr {4.5 + 2 * $pitch}]
    place xc2p sky130_fd_pr__cap_mim_m3_1 0 $y {w 26.2 l 26.2 ny 3}
    set xn [expr {28.06 + 1.5}]
    place xc2n sky130_fd_pr__cap_mim_m3_1 $xn $y {w 26.2 l 26.2 ny 3}
    set top [expr {$y + 26.6}]

    # bottom plates from the south edge, top plates to the north edge
    set pins {}
    vwire metal4 27.8 0.5 5.0 0.5
    hwire metal4 0.5 0 27.8 0.5
    dict set pins outp [list metal4 0 0.25 0.5 0.75]
    rect metal3 [expr {$xn + 5.0}] 1.2 [expr {$xn + 7.0}] 4.6
    hwire metal3 1.7 0 [expr {$xn + 7.0}] 1.0
    dict set pins outn [list metal3 0 1.2 0.5 2.2]
    set north [expr {$top + 3.0}]
    rect metal4 5.0 [expr {$top - 1.0}] 9.0 $north
    dict set pins cfp [list metal4 5.0 [expr {$north - 1.0}] 9.0 $north]
    rect metal4 [expr {$xn + 15.0}] [expr {$top - 1.0}] [expr {$xn + 19.0}] $north
    dict set pins cfn [list metal4 [expr {$xn + 15.0}] [expr {$north - 1.0}] [expr {$xn + 19.0}] $north]
    return $pins
}

proc draw_integ2 {} {
    set res [draw_resistors]
    select top cell
    set res_box [extent]
    lassign $res_box - - res_east res_top
    set cap [draw_capacitors]
    select top cell
    set cap_box [extent]
    set top [expr {$res_top - 1.5}]
    set ota [draw_ota $top]
    select top cell
    set ota_box [extent]

    # resistors west, amplifier in the middle, capacitors east at the top
    load integ2
    box values 0 0 0 0
    put integ2_res xres {*}[lrange $res_box 0 1]
    set xo [expr {$res_east + 2.6}]
    put integ2_ota xota [expr {$xo + [lindex $ota_box 0]}] [lindex $ota_box 1]
    set xc [expr {$xo + [lindex $ota_box 2] + 1.5}]
    set yc [expr {$res_top - [lindex $cap_box 3]}]
    put integ2_cap xcap [expr {$xc + [lindex $cap_box 0]}] [expr {$yc + [lindex $cap_box 1]}]
    set ports {}
    foreach name {inp inn} {
        dict set ports $name [dict get $res $name]
    }

    # virtual grounds into the quad gates, crossed as in the schematic, and
    # down to the south edge on metal3
    foreach {net gate x_pin} [list vgn inp [expr {$res_east + 0.8}] vgp inn [expr {$res_east + 1.8}]] {
        lassign [dict get $res $net] - - ylo xhi yhi
        lassign [dict get $ota $gate] - x y
        set x [expr {$x + $xo}]
        set ym [expr {($ylo + $yhi) / 2.0}]
        rect metal2 $xhi $ylo [expr {$x + 0.2}] $yhi
        vwire metal2 $x $y $ym
        via $x_pin $ym 2 3
        vwire metal3 $x_pin 0 $ym
        dict set ports $net [list metal3 [expr {$x_pin - 0.2}] 0 [expr {$x_pin + 0.2}] 0.8]
    }

    # vss strap of the resistors onto the amplifier rail
    rect metal2 [expr {$res_east - 1.0}] 0 [expr {$xo + 0.6}] 1.0
    rect via1 [expr {$xo + 0.1}] 0.2 [expr {$xo + 0.5}] 0.8
    rect metal1 [expr {$xo - 0.1}] 0 [expr {$xo + 0.6}] 1.6

    # outputs: trunks to the south edge, and over to the capacitor stacks
    foreach name {outp outn} {
        lassign [dict get $ota $name] layer x
        set x [expr {$x + $xo}]
        lassign [dict get $cap $name] clayer - y1 - y2
        set y1 [expr {$y1 + $yc}]
        set y2 [expr {$y2 + $yc}]
        if {$clayer eq "metal4"} {
            via $x [expr {($y1 + $y2) / 2.0}] 3 4
        }
        rect $clayer [expr {$x - 0.25}] $y1 [expr {$xc + 0.5}] $y2
        dict set ports $name [list metal3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 0.8]
    }
    foreach name {cfp cfn} {
        lassign [dict get $cap $name] layer x1 y1 x2 y2
        dict set ports $name [list $layer [expr {$x1 + $xc}] [expr {$y1 + $yc}] [expr {$x2 + $xc}] [expr {$y2 + $yc}]]
    }
    set north [expr {$res_top}]
    foreach name {cmo cmi vcm ib} {
        lassign [dict get $ota $name] layer x
        set x [expr {$x + $xo}]
        dict set ports $name [list $layer [expr {$x - 0.2}] [expr {$north - 0.8}] [expr {$x + 0.2}] $north]
    }
    foreach name {vdd vss} {
        lassign [dict get $ota $name] layer x1 y1 x2 y2
        dict set ports $name [list $layer [expr {$x1 + $xo}] $y1 [expr {$x2 + $xo}] $y2]
    }

    # ports in the schematic's order
    set pins {}
    foreach name {inp inn vgp vgn cfp cfn outp outn cmo cmi vcm ib vdd vss} {
        dict set pins $name [pin $name {*}[dict get $ports $name]]
    }
    select clear
    return $pins
}

finish integ2 [draw_integ2]
