source [file join [file dirname [info script]] common.tcl]
begin comparator

# name, type, w, l, drain, gate, source
set devices {
    xckan n 0.5 0.15 ckb clk vss
    xckap p 1 0.5 ckb clk vdd
    xckbn n 2 0.15 ck ckb vss
    xckbp p 4 0.5 ck ckb vdd
    xtail n 2 0.15 tail ck vss
    xinp n 4 0.3 xn inp tail
    xinn n 4 0.3 xp inn tail
    xlnn n 1 0.15 latn latp xn
    xlnp n 1 0.15 latp latn xp
    xlpn p 2 0.5 latn latp vdd
    xlpp p 2 0.5 latp latn vdd
    xrln p 1 0.5 latn ck vdd
    xrlp p 1 0.5 latp ck vdd
    xrxn p 1 0.5 xn ck vdd
    xrxp p 1 0.5 xp ck vdd
    xbn1n n 0.5 0.15 latnb latn vss
    xbn1p p 1 0.5 latnb latn vdd
    xbp1n n 0.5 0.15 latpb latp vss
    xbp1p p 1 0.5 latpb latp vdd
    xbn2n n 0.5 0.15 setn latnb vss
    xbn2p p 1 0.5 setn latnb vdd
    xbp2n n 0.5 0.15 resetn latpb vss
    xbp2p p 1 0.5 resetn latpb vdd
    xsqp p 1 0.5 q setn vdd
    xsqfp p 1 0.5 q qb vdd
    xsqn n 1 0.15 q setn sq
    xsqfn n 1 0.15 sq qb vss
    xsqbp p 1 0.5 qb resetn vdd
    xsqbfp p 1 0.5 qb q vdd
    xsqbn n 1 0.15 qb resetn sqb
    xsqbfn n 1 0.15 sqb q vss
    xmtn n 0.5 0.15 q ck m1
    xmtp p 1 0.5 q ckb m1
    xmin n 2 0.15 m2 m1 vss
    xmip p 4 0.5 m2 m1 vdd
    xmfn n 2 0.15 m3 m2 vss
    xmfp p 4 0.5 m3 m2 vdd
    xmhn n 0.5 0.15 m3 ckb m1
    xmhp p 1 0.5 m3 ck m1
    xstn n 0.5 0.15 m2 ckb s1
    xstp p 1 0.5 m2 ck s1
    xstbn n 0.5 0.15 m3 ckb s1b
    xstbp p 1 0.5 m3 ck s1b
    xskn n 0.42 1 s1b s1 vss
    xskp p 0.42 1 s1b s1 vdd
    xskbn n 0.42 1 s1 s1b vss
    xskbp p 0.42 1 s1 s1b vdd
    xobn n 2 0.15 bit s1 vss
    xobp p 6 0.5 bit s1 vdd
    xobbn n 2 0.15 bitb s1b vss
    xobbp p 6 0.5 bitb s1b vdd
}

# Slots west to east, the upper half's device over its mirror image below
# the vss axis. The latp side sits above, the latn side below; "|" starts a
# section, "-" leaves a slot empty. The input pair comes first, so that inp
# and inn stay short, and the clock buffer follows the latch buffers, so that
# no track of latn or latp passes over it.
set prow {
    {xlpp xlpn} {xrlp xrln} {xrxp xrxn} |
    {xbp1p xbn1p} {xbp2p xbn2p} |
    {xckap xckbp} |
    {xsqbp xsqp} {xsqbfp xsqfp} |
    {xmfp xmip} {xmhp xmtp} |
    {xstbp xstp} {xskp xskbp} |
    {xobbp xobp}
}
set nrow {
    {xinn xinp} {xlnp xlnn} {- xtail} |
    {xbp1n xbn1n} {xbp2n xbn2n} |
    {xckan xckbn} |
    {xsqbn xsqn} {xsqbfn xsqfn} |
    {xmfn xmin} {xmhn xmtn} |
    {xstbn xstn} {xskn xskbn} |
    {xobbn xobn}
}

# Track order in each channel part, from the part boundary outwards. Mirrored
# nets share an index, and the nets of one half alone keep to the far end.
set tracks {
    p1 {ck latn latp xp latpb resetn qb q s1 s1b bitb m3 m2 m1 clk ckb}
    p2 {ck latp latn xn latnb setn q qb s1b s1 bit - m2 m1 - ckb}
    n1 {ckb ck clk m3 m2 m1 q sqb qb resetn latpb bitb s1 s1b latn latp xp inn tail}
    n2 {ckb ck - - m2 m1 qb sq q setn latnb bit s1b s1 latp latn xn inp tail}
}

set pitch 0.8

proc draw_comparator {} {
    global devices prow nrow tracks pitch
    load comparator
    box values 0 0 0 0
    set info {}
    foreach {name type w l drain gate source} $devices {
        set gen [expr {$type eq "n" ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8_lvt"}]
        dict set info $name [dict create type $type gen $gen w $w l $l d $drain g $gate s $source]
    }

    # slot positions; a section starts where the longer row left off
    set split {}
    foreach row [list $prow $nrow] {
        set list {}
        set current {}
        foreach slot $row {
            if {$slot eq "|"} {
                lappend list $current
                set current {}
            } else {
                lappend current $slot
            }
        }
        lappend split [lappend list $current]
    }
    set x 0.0
    set slots {}
    foreach psec [lindex $split 0] nsec [lindex $split 1] {
        foreach kind {p n} sec [list $psec $nsec] {
            set cursor $x
            foreach slot $sec {
                lassign $slot upper lower
                set ref [expr {$upper eq "-" ? $lower : $upper}]
                lappend slots [list $kind $upper $lower $cursor]
                set cursor [expr {$cursor + [dict get $info $ref l] + 0.29 + 1.14}]
            }
            set end($kind) $cursor
        }
        set x [expr {max($end(p), $end(n)) + 0.6}]

        # Strongarm links get a gap of their own, with xn and xp on both
        # sides so that latn and latp see alike.
        if {![info exists gap]} {
            set gap [expr {$x + 0.2}]
            set x [expr {$x + 5 * $pitch}]
        }
    }
    set east [expr {$x - 0.6}]

    # channel parts: n tracks between the axis and the boundary, p tracks
    # beyond it, the p rail above the tallest pmos
    set nn [llength [dict get $tracks n1]]
    set np [llength [dict get $tracks p1]]
    set boundary [expr {0.8 + ($nn - 1) * $pitch + 0.4}]
    set tallest 0.0
    dict for {name d} $info {
        if {[dict get $d type] eq "p"} {
            set tallest [expr {max($tallest, [dict get $d w])}]
        }
    }
    set rail [expr {$boundary + 0.6 + $tallest + 1.31}]
    set tracky {}
    foreach part {n1 n2 p1 p2} {
        set i 0
        foreach net [dict get $tracks $part] {
            if {$net ne "-"} {
                set y [expr {[string index $part 0] eq "n" ? $boundary - 0.4 - $i * $pitch : $boundary + 0.4 + $i * $pitch}]
                dict set tracky $part $net [expr {[string index $part 1] eq "1" ? $y : -$y}]
            }
            incr i
        }
    }

    # devices, the lower half mirrored with its gate contacts facing its tracks.
    # Abutted rings of unequal height would put their side contacts off each
    # other's grid, so the sides carry none.
    set all {}
    set pbottom $rail
    foreach slot $slots {
        lassign $slot kind upper lower left
        foreach name [list $upper $lower] half {1 2} {
            if {$name eq "-"} continue
            set w [dict get $info $name w]
            set l [dict get $info $name l]
            set up [expr {$half == 1}]
            if {$kind eq "n"} {
                set params [list w $w l $l topc $up botc [expr {!$up}] glc 0 grc 0]
                set h [expr {$w + 1.26}]
                set y [expr {$up ? 0.0 : -$h}]
            } else {
                set params [list w $w l $l topc [expr {!$up}] botc $up glc 0 grc 0]
                set h [expr {$w + 1.31}]
                set y [expr {$up ? $rail - $h : -$rail}]
                set pbottom [expr {min($pbottom, $rail - $h)}]
            }
            set d [place $name [dict get $info $name gen] $left $y $params]
            if {abs([dict get $d top] - [dict get $d bottom] - $h) > 0.01} {
                error "$name is [expr {[dict get $d top] - [dict get $d bottom]}] um tall, not $h"
            }
            dict set d def [instance list celldef $name]
            set d [probe $d comparator]
            dict set d part $kind$half
            dict set d rail [expr {$kind eq "n" ? 0.0 : ($up ? $rail : -$rail)}]
            dict set all $name [dict merge [dict get $info $name] $d]
        }
    }

    # terminals: supplies straight to the rail, signals up a stub to their track
    set columns {}
    dict for {name d} $all {
        set part [dict get $d part]
        set yg [dict get $d yg]
        set ys [dict get $d ys]
        set xc [expr {([dict get $d xs] + [dict get $d xd]) / 2.0}]
        rect metal1 [expr {$xc - 0.1}] [expr {$yg - 0.115}] [dict get $d xg] [expr {$yg + 0.115}]
        foreach key {d g s} xkey {xd xg xs} ykey {ys yg ys} {
            set net [dict get $d $key]
            set x [dict get $d $xkey]
            set y [dict get $d $ykey]
            if {$net in {vdd vss}} {
                rect metal1 [expr {$x - 0.115}] [expr {min($y, [dict get $d rail])}] \
                    [expr {$x + 0.115}] [expr {max($y, [dict get $d rail])}]
                continue
            }
            if {![dict exists $tracky $part $net]} {
                error "no track for $net in $part"
            }
            set yt [dict get $tracky $part $net]
            via_1 $x $y
            stub $x $y $yt
            via_2 $x $yt
            dict lappend columns $net [list $part $x]
        }
    }

    # The ck track under the lower strongarm crosses the xn links; an unused
    # copy above crosses the xp links alike.
    foreach item [dict get $columns ck] {
        if {[lindex $item 0] eq "n2"} {
            dict lappend columns ck [list n1 [lindex $item 1]]
        }
    }

    # metal4 links between the parts of a net, long ones placed first, none
    # over the input tracks; clk comes in from the top edge on its link
    set top [expr {max($rail + 0.5, $boundary + 0.4 + ($np - 1) * $pitch + 0.5)}]
    set floor [expr {[dict get $all xinn xg] + 0.6}]
    set links {}
    dict for {net list} $columns {
        set ys {}
        set xs {}
        foreach item $list {
            lassign $item part x
            lappend ys [dict get $tracky $part $net]
            lappend xs $x
        }
        if {$net eq "clk"} {
            lappend ys $top
        }
        set ys [lsort -unique -real $ys]
        if {[llength $ys] > 1} {
            set centre [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
            lappend links [list $net [lindex $ys 0] [lindex $ys end] $centre]
        }
    }
    set lanes {}
    set lanex {}
    foreach {net k} {xn 0 xp 0 latp 1 tail 2 latn 3 xn 4 xp 4} {
        set x [expr {$gap + $k * $pitch}]
        set ys [lmap item [dict get $columns $net] {dict get $tracky [lindex $item 0] $net}]
        set y1 [tcl::mathfunc::min {*}$ys]
        set y2 [tcl::mathfunc::max {*}$ys]
        lappend lanes [list $x $y1 $y2]
        dict lappend lanex $net $x
        rect metal4 [expr {$x - 0.2}] [expr {$y1 - 0.25}] [expr {$x + 0.2}] [expr {$y2 + 0.25}]
    }
    foreach link [lsort -decreasing -command {apply {{a b} {
            expr {[lindex $a 2] - [lindex $a 1] < [lindex $b 2] - [lindex $b 1] ? -1 : 1}}}} $links] {
        lassign $link net y1 y2 centre
        if {[dict exists $lanex $net]} continue
        set best ""
        for {set k 0} {$k < 200} {incr k} {
            foreach sign {1 -1} {
                set x [expr {$pitch * round($centre / $pitch) + $sign * $k * $pitch}]
                if {$x < $floor || $x > $east - 0.4 || $best ne ""} continue
                set free 1
                foreach used $lanes {
                    lassign $used ux u1 u2
                    if {abs($ux - $x) < 0.7 && $y1 < $u2 + 1.0 && $y2 > $u1 - 1.0} {
                        set free 0
                        break
                    }
                }
                if {$free} {
                    set best $x
                }
            }
            if {$best ne ""} break
        }
        if {$best eq ""} {
            error "no lane for $net"
        }
        lappend lanes [list $best $y1 $y2]
        dict lappend lanex $net $best
        rect metal4 [expr {$best - 0.2}] [expr {$y1 - 0.25}] [expr {$best + 0.2}] [expr {$y2 + 0.25}]
    }
    set ports {}
    set x [lindex [dict get $lanex clk] 0]
    dict set ports clk [list metal4 [expr {$x - 0.2}] [expr {$top - 1.0}] [expr {$x + 0.2}] [expr {$top + 0.25}]]

    # tracks, reaching every stub and the link
    set mirror {}
    foreach {a b} {latn latp xn xp latnb latpb setn resetn q qb sq sqb s1 s1b bit bitb inp inn} {
        dict set mirror $a $b
        dict set mirror $b $a
    }
    set west -2.0
    set far [expr {$east + 1.5}]
    dict for {net list} $columns {
        set byPart {}
        foreach item $list {
            lassign $item part x
            dict lappend byPart $part $x
        }
        dict for {part xs} $byPart {
            set y [dict get $tracky $part $net]
            set x1 [tcl::mathfunc::min {*}$xs]
            set x2 [tcl::mathfunc::max {*}$xs]
            if {[dict exists $lanex $net]} {
                foreach lx [dict get $lanex $net] {
                    set x1 [expr {min($x1, $lx)}]
                    set x2 [expr {max($x2, $lx)}]
                    pad via3 $lx $y 0.16
                    pad metal4 $lx $y 0.25
                }
            }

            # a mirrored pair spans both links, so that each sees the same crossings
            if {[dict exists $mirror $net] && [dict exists $lanex [dict get $mirror $net]]} {
                foreach lx [dict get $lanex [dict get $mirror $net]] {
                    set x1 [expr {min($x1, $lx)}]
                    set x2 [expr {max($x2, $lx)}]
                }
            }

            # Run the tail tracks a pitch past the latn link. Stopping at their
            # own link left the latp link alone crossing them, and that extra
            # 0.15 fF on latp gave an offset of about 0.25 mV.
            if {$net eq "tail"} {
                foreach lx [dict get $lanex latn] {
                    set x2 [expr {max($x2, $lx + $pitch)}]
                }
            }
            if {$net in {inp inn} && [string index $part 0] eq "n"} {
                set x1 $west
                dict set ports $net [list metal3 $west [expr {$y - 0.25}] [expr {$west + 1.0}] [expr {$y + 0.25}]]
            }
            if {$net in {bit bitb} && [string index $part 0] eq "n"} {
                set x2 $far
                dict set ports $net [list metal3 [expr {$far - 1.0}] [expr {$y - 0.25}] $far [expr {$y + 0.25}]]
            }
            rect metal3 [expr {$x1 - 0.25}] [expr {$y - 0.25}] [expr {$x2 + 0.25}] [expr {$y + 0.25}]
        }
    }

    # rails on the axis and along the p rows, one well a half
    set first 0.0
    rail_line $first $east 0
    rect metal1 $west -0.2 $east 0.2
    foreach sign {1 -1} {
        set y [expr {$sign * $rail}]
        rail_line $first $east $y
        rect metal1 [expr {$west + 0.3}] [expr {$y - 0.2}] $east [expr {$y + 0.2}]
        rect nwell [expr {$first - 0.265}] [expr {$sign * ($pbottom - 0.265)}] \
            [expr {$east + 0.265}] [expr {$sign * ($rail + 0.265)}]
    }
    set xstrap [expr {$west + 0.6}]
    rect metal2 [expr {$xstrap - 0.2}] [expr {-$rail - 0.2}] [expr {$xstrap + 0.2}] [expr {$rail + 0.2}]
    via $xstrap $rail 1 2
    via $xstrap -$rail 1 2
    dict set ports vdd [list metal1 [expr {$west + 0.3}] [expr {$rail - 0.2}] [expr {$west + 1.3}] [expr {$rail + 0.2}]]
    dict set ports vss [list metal1 $west -0.2 [expr {$west + 1.0}] 0.2]

    set pins {}
    foreach name {inp inn clk bit bitb vdd vss} {
        dict set pins $name [pin $name {*}[dict get $ports $name]]
    }
    select clear
    return $pins
}

finish comparator [draw_comparator]
