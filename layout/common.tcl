# drawing procedures shared by the block scripts under layout/, all in um

# a block's own working folder under build/layout, emptied first because load
# reads any NAME.mag left there
proc begin {cell} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    set folder [file join $root build layout $cell]
    file mkdir $folder
    cd $folder
    foreach name [glob -nocomplain *.mag *.ext *.gds *.spice] {
        file delete $name
    }
}

# extract before the gds write, or the resistor cells lose their devices
proc finish {cell pins} {
    load $cell
    select top cell
    puts "$cell size: [lrange [extent] 2 3]"
    foreach {name rect} $pins {
        puts "pin $name: $rect"
    }
    extract all
    gds write [file join .. $cell.gds]
    quit -noprompt
}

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

# p+ tap (n+ with type n) on a horizontal or vertical centre line, with met1 on top
proc tap_line {x1 y1 x2 y2 {type p}} {
    rect ${type}subdiff [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
    rect locali [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
    if {$y1 == $y2} {
        set contact [list [expr {$x1 + 0.395}] [expr {$y1 - 0.085}] [expr {$x2 - 0.395}] [expr {$y2 + 0.085}]]
    } else {
        set contact [list [expr {$x1 - 0.085}] [expr {$y1 + 0.395}] [expr {$x2 + 0.085}] [expr {$y2 - 0.395}]]
    }
    rect ${type}subdiffcont {*}$contact
    rect viali {*}$contact
    rect metal1 [expr {$x1 - 0.115}] [expr {$y1 - 0.115}] [expr {$x2 + 0.115}] [expr {$y2 + 0.115}]
}

proc tap_ring {x1 y1 x2 y2 {type p}} {
    tap_line $x1 $y1 $x2 $y1 $type
    tap_line $x1 $y2 $x2 $y2 $type
    tap_line $x1 $y1 $x1 $y2 $type
    tap_line $x2 $y1 $x2 $y2 $type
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

# metal1 rail over the ring edges of a row; the rings bring their own taps,
# and contacts painted over theirs would land off their grid
proc rail_line {x1 x2 y} {
    rect locali [expr {$x1 - 0.085}] [expr {$y - 0.085}] [expr {$x2 + 0.085}] [expr {$y + 0.085}]
    rect viali [expr {$x1 + 0.395}] [expr {$y - 0.085}] [expr {$x2 - 0.395}] [expr {$y + 0.085}]
}

# stripe and gate contact centres of a placed device, read from its own cell
proc probe {d top} {
    load [dict get $d def]
    select top cell
    set local [extent]
    set diff [expr {[string match *nfet* [dict get $d gen]] ? "ndiffc" : "pdiffc"}]
    lassign [layer_extent $diff {*}$local] x1 y1 x2 y2
    lassign [layer_extent polycont {*}$local] - g1 - g2
    load $top
    set cx [dict get $d cx]
    set cy [dict get $d cy]
    dict set d ys [expr {$cy + ($y1 + $y2) / 2.0}]
    dict set d yg [expr {$cy + ($g1 + $g2) / 2.0}]
    dict set d xs [expr {$cx + $x1 + 0.085}]
    dict set d xd [expr {$cx + $x2 - 0.085}]
    dict set d xg [expr {$cx + $x2 - 0.085 + 0.44}]
    return $d
}

# via1 with a narrow metal1 pad, for stubs 0.44 apart
proc via_1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.22}] [expr {$x + 0.13}] [expr {$y + 0.22}]
    pad via1 $x $y 0.13
}

proc via_2 {x y} {
    pad via2 $x $y 0.14
    pad metal3 $x $y 0.25
}

proc stub {x y1 y2} {
    rect metal2 [expr {$x - 0.14}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.14}] [expr {max($y1, $y2) + 0.2}]
}

# a generated array of res_high_po bars in a guard ring at margin, 7.5; returns
# the array's extent, each bar's centre and metal1 end pads, and the ring's
# bottom and top locali spans, read back from the generated cell
proc bar_array {cell width length count margin} {
    load $cell
    set gen sky130_fd_pr__res_high_po_$width
    set params [sky130::${gen}_defaults]
    dict set params l $length
    dict set params nx $count
    dict set params guard 1
    box values [um $margin] [um 7.5] [um $margin] [um 7.5]
    magic::gencell sky130::$gen bars {*}$params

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
    set w [dict get $params w]
    set barpitch [expr {($cxhi - $cxlo - $w) / ($count - 1)}]
    set ring [layer_extent locali $lxlo $lylo $lxhi [expr {$lylo + 0.5}]]
    set ringbottom [list [expr {[lindex $ring 1] + $dy}] [expr {[lindex $ring 3] + $dy}]]
    set ring [layer_extent locali $lxlo [expr {$lyhi - 0.5}] $lxhi $lyhi]
    set ringtop [list [expr {[lindex $ring 1] + $dy}] [expr {[lindex $ring 3] + $dy}]]
    set centers {}
    set tops {}
    set bottoms {}
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$cxlo + $w / 2 + $i * $barpitch}]
        set strip [list [expr {$x - $barpitch / 2 + 0.05}] [expr {$x + $barpitch / 2 - 0.05}]]
        lassign [layer_extent metal1 [lindex $strip 0] 0 [lindex $strip 1] $lyhi] xlo ylo xhi yhi
        lappend tops [list [expr {$xlo + $dx}] [expr {$ylo + $dy}] [expr {$xhi + $dx}] [expr {$yhi + $dy}]]
        lassign [layer_extent metal1 [lindex $strip 0] $lylo [lindex $strip 1] 0] xlo ylo xhi yhi
        lappend bottoms [list [expr {$xlo + $dx}] [expr {$ylo + $dy}] [expr {$xhi + $dx}] [expr {$yhi + $dy}]]
        lappend centers [expr {$x + $dx}]
    }
    load $cell
    return [dict create array $array centers $centers tops $tops bottoms $bottoms \
        ringtop $ringtop ringbottom $ringbottom]
}

# series links of each chain in an interleaved bar array, alternately over
# the top and under the bottom pads, nested by the distance they span
proc series_links {bars pattern dummies wire pitch tracktop trackbottom} {
    dict with bars {}
    set half [expr {$wire / 2}]
    foreach chain [lsort -unique $pattern] {
        set units [lsearch -all $pattern $chain]
        for {set j 0} {$j < [llength $units] - 1} {incr j} {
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
}
