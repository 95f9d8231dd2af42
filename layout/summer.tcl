source [file join [file dirname [info script]] common.tcl]
begin summer

# units in array order, each chain a b b a between its p and n sides.
# r2s and r1s run east to west so that all three chains end side by side.
proc unit_order {} {
    set order {}
    foreach {kind count reversed} {r0 23 0 r2s 3 1 r1s 2 1} {
        set block {}
        for {set k 1} {$k <= $count} {incr k} {
            if {$k % 2} {
                lappend block [list ${kind}p $k] [list ${kind}n $k]
            } else {
                lappend block [list ${kind}n $k] [list ${kind}p $k]
            }
        }
        if {$reversed} { set block [lreverse $block] }
        lappend order {*}$block
    }
    return $order
}

# metal1 across bar ends at height y, with a leg from each pad
proc link {points y} {
    set xs [lmap point $points {lindex $point 0}]
    hwire metal1 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] 0.3
    foreach point $points {
        lassign $point x pad
        vwire metal1 $x $pad $y 0.32
    }
}

proc draw_resistors {} {
    set gen sky130_fd_pr__res_high_po_0p35
    set width 0.35
    set pitch 0.83
    set dummies 2
    set trackpitch 0.8
    set heads 4.16
    set lengths {r1s 129.16 r2s 133.85 r0 130.13}

    # chain: first net, last net, side it enters on
    set chains {
        r1sp {x1n sump top}
        r1sn {x1p sumn top}
        r2sp {x2p sump bottom}
        r2sn {x2n sumn bottom}
        r0p {dacn sump bottom}
        r0n {dacp sumn bottom}
    }
    set inputs {x1n x1p x2p x2n dacn dacp}

    load summer_res
    box values 0 0 0 0
    set order [unit_order]
    set count [expr {[llength $order] + 2 * $dummies}]
    set x0 [expr {0.115 + 1.0 + $width / 2}]
    set east [expr {$x0 + ($count - 1) * $pitch + $width / 2 + 1.0 + 0.23}]
    set xs {}
    set kinds {}
    set slot [dict create]
    for {set i 0} {$i < $count} {incr i} {
        lappend xs [expr {$x0 + $i * $pitch}]
        set j [expr {min(max($i - $dummies, 0), [llength $order] - 1)}]
        lassign [lindex $order $j] chain k
        lappend kinds [string range $chain 0 end-1]
        if {$i == $j + $dummies} { dict set slot $chain $k $i }
    }

    # nets at each bar end
    set ends [dict create]
    dict for {chain spec} $chains {
        lassign $spec net last side
        set units [dict size [dict get $slot $chain]]
        for {set k 1} {$k <= $units} {incr k} {
            set i [dict get $slot $chain $k]
            set other [expr {$side eq "top" ? "bottom" : "top"}]
            dict set ends $i $side $net
            set net [expr {$k < $units ? "${chain}_$k" : $last}]
            dict set ends $i $other $net
            set side $other
        }
    }
    set members [dict create top {} bottom {}]
    dict for {i sides} $ends {
        dict for {side net} $sides {
            dict update members $side nets { dict lappend nets $net $i }
        }
    }

    # bars top-aligned on the summing side, the longest setting the bottom
    set ybar [expr {0.115 + 1.0 + 4 * $trackpitch + 0.6}]
    set ytop [expr {$ybar + [tcl::mathfunc::max {*}[dict values $lengths]] + $heads}]
    set bars {}
    for {set i 0} {$i < $count} {incr i} {
        set l [dict get $lengths [lindex $kinds $i]]
        lappend bars [place bar$i $gen [expr {[lindex $xs $i] - $width / 2}] [expr {$ytop - $l - $heads}] [list l $l guard 0]]
    }
    set padtop [expr {$ytop - 1.0}]
    set ringtop [expr {$ytop + 5.0}]
    tap_ring 0.115 0.115 [expr {$east - 0.115}] $ringtop

    # dummies to the ring at both ends
    foreach i [list 0 1 [expr {$count - 2}] [expr {$count - 1}]] {
        set x [lindex $xs $i]
        vwire metal1 $x $padtop $ringtop 0.32
        vwire metal1 $x [expr {[dict get [lindex $bars $i] bottom] + 1.0}] 0.115 0.32
    }

    # series links on metal1, a hop of one bar nested in a hop of three
    foreach side {top bottom} {
        dict for {net units} [dict get $members $side] {
            if {[llength $units] != 2} { continue }
            lassign [lsort -integer $units] p q
            set bottom [dict get [lindex $bars $p] bottom]
            if {$side eq "top"} {
                set pad $padtop
                set y [expr {$q - $p == 1 ? $pad : $ytop + 0.5}]
            } else {
                set pad [expr {$bottom + 1.0}]
                set y [expr {$q - $p == 1 ? $pad : $bottom - 0.5}]
            }
            link [list [list [lindex $xs $p] $pad] [list [lindex $xs $q] $pad]] $y
        }
    }

    # summing nodes: sump on metal1 over the r2s hop, sumn on metal2 above it
    set units [lsort -integer [dict get $members top sump]]
    link [lmap i $units {list [lindex $xs $i] $padtop}] [expr {$ytop + 1.2}]
    set sump [list [lindex $xs [lindex $units 0]] [expr {$ytop + 1.2}]]
    lassign [lsort -integer [dict get $members top sumn]] a b c
    link [list [list [lindex $xs $a] $padtop] [list [lindex $xs $b] $padtop]] $padtop
    set ysumn [expr {$ytop + 2.2}]
    foreach i [list $b $c] {
        via [lindex $xs $i] $padtop 1 2
        vwire metal2 [lindex $xs $i] $padtop $ysumn
    }
    hwire metal2 $ysumn [lindex $xs $b] [lindex $xs $c]
    set sumn [list [lindex $xs $b] $ysumn]

    # inputs out to the west on metal2, the eastern leg on the outer track
    set pins {}
    foreach side {top bottom} {
        set legs {}
        dict for {net units} [dict get $members $side] {
            if {$net in $inputs} { lappend legs [list [lindex $units 0] $net] }
        }
        set k 0
        foreach leg [lsort -integer -index 0 $legs] {
            lassign $leg i net
            set x [lindex $xs $i]
            if {$side eq "top"} {
                set pad $padtop
                set y [expr {$ytop + 3.2 + $k * $trackpitch}]
            } else {
                set pad [expr {[dict get [lindex $bars $i] bottom] + 1.0}]
                set y [expr {$ybar - 1.0 - $k * $trackpitch}]
            }
            vwire metal1 $x $pad $y 0.32
            via $x $y 1 2
            hwire metal2 $y 0.2 $x
            dict set pins $net [list metal2 0 [expr {$y - 0.2}] 1.0 [expr {$y + 0.2}]]
            incr k
        }
    }
    dict set pins vss [list metal1 0 0 $east 0.23]
    return [dict create pins $pins sump $sump sumn $sumn ring [list $east $ringtop]]
}

proc draw_summer {} {
    set res [draw_resistors]
    load summer
    box values 0 0 0 0
    put summer_res xres 0 0
    lassign [dict get $res ring] east ringtop
    set ports [dict get $res pins]
    lassign [dict get $res sump] xp yp
    lassign [dict get $res sumn] xn yn

    # kickback capacitors above the ring over the summing nodes, vss on the bottom plates.
    # the risers keep 1.34 um off the mim layer, which counts them as unrelated metal3.
    set gen sky130_fd_pr__cap_mim_m3_1
    set ybottom [expr {$ringtop + 1.2}]
    set cp [place xcsp $gen [expr {$xp + 2.3}] $ybottom {w 3.3 l 3.3}]
    set cn [place xcsn $gen [expr {[dict get $cp cx] + 2.58 + 3.8}] $ybottom {w 3.3 l 3.3}]
    set top [expr {[dict get $cp top] + 0.5}]
    hwire metal1 $ringtop [expr {$east - 0.2}] [dict get $cn cx] 0.23
    set column [expr {[dict get $cp cx] + 2.58 + 1.9}]
    hwire metal2 $yn $xn $column
    foreach {net cap x y from} [list sump $cp $xp $yp 1 sumn $cn $column $yn 2] {
        set cx [dict get $cap cx]
        set cy [dict get $cap cy]
        vwire metal3 $cx $ringtop $cy 1.0
        via $cx $ringtop 1 3
        via $x $y $from 3
        vwire metal3 $x $y $top 0.5
        via $x $cy 3 4
        hwire metal4 $cy $x [expr {$cx - 1.5}] 0.6
        dict set ports $net [list metal3 [expr {$x - 0.25}] [expr {$top - 1.0}] [expr {$x + 0.25}] $top]
    }

    set pins {}
    foreach name {x1p x1n x2p x2n dacp dacn sump sumn vss} {
        dict set pins $name [pin $name {*}[dict get $ports $name]]
    }
    select clear
    return $pins
}

finish summer [draw_summer]
