# Drawing helpers for the hand-placed blocks: kit generators, straight wires, via stacks
# and a one-net-a-track channel above each device row. Coordinates are in um.

namespace eval draw {
    variable rowpins {}
    variable rowtop 0
    variable rows {}
    variable feeds {}
}

proc draw::u {v} { return [format %.3fum $v] }

proc draw::rect {layer x1 y1 x2 y2} {
    box [u [expr {min($x1,$x2)}]] [u [expr {min($y1,$y2)}]] \
        [u [expr {max($x1,$x2)}]] [u [expr {max($y1,$y2)}]]
    paint $layer
}

# wire of width w along a straight segment
proc draw::wire {layer w x1 y1 x2 y2} {
    set h [expr {$w / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $h}] $y1 [expr {$x1 + $h}] $y2
    } else {
        rect $layer $x1 [expr {$y1 - $h}] $x2 [expr {$y1 + $h}]
    }
}

# Metal levels: 1..5 thin, 6 TopMetal1, 7 TopMetal2
proc draw::metal {n} { return [lindex {- metal1 metal2 metal3 metal4 metal5 metal6 metal7} $n] }

# Via stack from metal lo to metal hi centred on x y. Every cut sits on the same centre,
# with a landing pad on each metal big enough for the via above and below it.
proc draw::via {lo hi x y} {
    for {set n $lo} {$n < $hi} {incr n} {
        set c [lindex {- 0.11 0.11 0.11 0.11 0.31 0.95} $n]
        set p [lindex {- 0.19 0.19 0.19 0.19 0.41 1.45} $n]
        set q [lindex {- 0.19 0.19 0.19 0.19 0.82 1.45} $n]
        rect [metal $n] [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
        rect [metal [expr {$n + 1}]] [expr {$x - $q}] [expr {$y - $q}] [expr {$x + $q}] [expr {$y + $q}]
        rect via$n [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
    }
}

proc draw::portlabel {name layer x y} {
    box [u $x] [u $y] [u $x] [u $y]
    magic::label $name c $layer
    port make
}

# Place a kit generator cell with the lower left corner of its bounding box at x y
proc draw::gen {name gencell x y args} {
    box [u $x] [u $y] [u $x] [u $y]
    magic::gencell sg13g2::$gencell $name {*}$args
    select cell $name
    move to [u $x] [u $y]
    select cell $name
    set bb [box values]
    select clear
    return $bb
}

# Pins: net -> x y, collected per row and joined by draw::route
proc draw::pin {net x y} {
    variable rowpins
    lappend rowpins [list $net $x $y]
}

# MOS with a tap column on its left, straps for drain and source below it, a via on its
# gate contacts, and one M4 pin each for drain, gate, source and bulk. x y is the
# lower left corner of its footprint. Returns the right edge of the footprint.
proc draw::mos {name type W L ng x y d g s b} {
    set wf [expr {$W / double($ng)}]
    set pch [string match *pmos $type]
    set xt [expr {$x + 0.95}]
    set dl [expr {$xt + 0.48}]
    set inset [expr {$pch ? 0.31 : 0.0}]
    set below [expr {$pch ? 0.31 : 0.18}]
    set bb [gen $name $type [expr {$dl - $inset}] $y w [format %.4g $wf] l $L nf $ng \
                guard 0 botc 0 conn_gates 1 viagate 0 doports 0]
    set p [expr {$L + 0.38}]
    set c0 [expr {$dl + 0.15}]
    set yb [expr {[lindex $bb 1] + $below}]
    set yt [expr {$yb + $wf}]
    set dr [expr {$c0 + $ng * $p + 0.15}]

    # bulk tap, with the well drawn over it for a PMOS; a long PMOS gets a second tap on
    # its right so that no p+ lies more than 20 um from a well tie (LU.a)
    set th [expr {max($wf, 0.8) / 2.0}]
    set ym [expr {$yb + $wf / 2.0}]
    set xs [expr {$dr + 0.45}]
    if {$pch} {
        set taps [list $xt]
        if {$ng * $p > 15} {
            lappend taps $xs
            set xs [expr {$xs + 0.6}]
        }
        rect nwell [expr {$xt - 0.49}] [expr {min([lindex $bb 1], $ym - $th - 0.31)}] \
            [expr {max([lindex $bb 2], $xs - 0.15)}] [expr {max([lindex $bb 3], $ym + $th + 0.31)}]
        foreach tx $taps {
            rect nsd [expr {$tx - 0.18}] [expr {$ym - $th}] [expr {$tx + 0.18}] [expr {$ym + $th}]
            rect nsc [expr {$tx - 0.08}] [expr {$ym - $th + 0.07}] [expr {$tx + 0.08}] [expr {$ym + $th - 0.07}]
            rect metal1 [expr {$tx - 0.08}] [expr {$ym - $th}] [expr {$tx + 0.08}] [expr {$ym + $th}]
        }
    } else {
        rect psd [expr {$xt - 0.18}] [expr {$ym - $th}] [expr {$xt + 0.18}] [expr {$ym + $th}]
        rect psc [expr {$xt - 0.08}] [expr {$ym - $th + 0.07}] [expr {$xt + 0.08}] [expr {$ym + $th - 0.07}]
        rect metal1 [expr {$xt - 0.08}] [expr {$ym - $th}] [expr {$xt + 0.08}] [expr {$ym + $th}]
    }
    via 1 4 $xt $ym
    pin $b $xt $ym

    # drain and source columns down to their straps
    set yd [expr {$y - 0.7}]
    set ys [expr {$y - 1.5}]
    set dlast $c0
    set sfirst $dr
    for {set k 0} {$k <= $ng} {incr k} {
        set cx [expr {$c0 + $k * $p}]
        set cy [expr {$yb + $wf / 2.0}]
        if {$wf < 0.6} {
            # narrow fingers: lengthen the column's M1 downward to its minimum area (M1.d)
            rect metal1 [expr {$cx - 0.08}] [expr {$yt - 0.65}] [expr {$cx + 0.08}] [expr {$yt - 0.05}]
        }
        if {$k % 2 == 0} {
            wire metal2 0.2 $cx $cy $cx [expr {$yd - 0.19}]
            via 2 3 $cx $yd
            set dlast $cx
        } else {
            wire metal2 0.2 $cx $cy $cx [expr {$ys - 0.19}]
            via 2 3 $cx $ys
            if {$cx < $sfirst} { set sfirst $cx }
        }
    }
    set xd [expr {$xt - 0.6}]
    wire metal3 0.4 [expr {$xd - 0.19}] $yd $dlast $yd
    wire metal3 0.4 $sfirst $ys [expr {$xs + 0.19}] $ys
    via 3 4 $xd $yd
    via 3 4 $xs $ys
    pin $d $xd $yd
    pin $s $xs $ys

    # gate: the generator joins the gate contacts in M1; one stub above them takes the via
    set yg [expr {$yt + 0.22}]
    set gx [expr {$c0 + (($ng - 1) / 2 + 0.5) * $p}]
    rect metal1 [expr {$gx - 0.19}] $yg [expr {$gx + 0.19}] [expr {$yg + 0.64}]
    via 1 4 $gx [expr {$yg + 0.45}]
    pin $g $gx [expr {$yg + 0.45}]

    variable rowtop
    set rowtop [expr {max($rowtop, $yg + 0.9, [lindex $bb 3] + 0.3)}]
    return [expr {$xs + 0.35}]
}

# Close a row: its pins are kept for draw::finish, and its channel (one M5 track a net)
# is reserved above it. Nets in order take the lowest tracks in that order, the others
# follow in the order of their first pin. Returns the y of the next row.
proc draw::endrow {{order {}}} {
    variable rowpins
    variable rowtop
    variable rows
    set nets {}
    foreach n $order {
        if {[lsearch -exact -index 0 $rowpins $n] >= 0} { lappend nets $n }
    }
    foreach pn $rowpins {
        if {[lsearch -exact $nets [lindex $pn 0]] < 0} { lappend nets [lindex $pn 0] }
    }
    set ychan [expr {$rowtop + 0.3}]
    lappend rows [list $ychan $nets $rowpins]
    set rowpins {}
    set rowtop 0
    return [expr {$ychan + 0.5 + [llength $nets] * 0.7 + 2.2}]
}

# A wire that a finished block brings to the left margin: net, y, metal level, x where it starts
proc draw::feed {net y level x} {
    variable feeds
    lappend feeds [list $net $y $level $x]
}

# Route every row: M4 risers from the pins to the tracks, and one M4 trunk in the left
# margin for every net that more than one row or feed needs. Ports are labelled on their
# trunk, or on their track when one row holds the whole net. Probes are inner nets that
# the benches read, labelled on their trunk without a port. Trunks of the nets in order
# come first, next to the rows.
proc draw::finish {xmargin ports {probes {}} {order {}}} {
    variable rows
    variable feeds
    set uses {}
    foreach n $order { dict set uses $n 0 }
    foreach r $rows {
        foreach n [lindex $r 1] { dict incr uses $n }
    }
    foreach f $feeds { dict incr uses [lindex $f 0] }
    set trunk {}
    set k 0
    foreach n [dict keys $uses] {
        if {[dict get $uses $n] > 1} {
            dict set trunk $n [expr {$xmargin - $k * 0.7}]
            incr k
        }
    }
    set ends {}
    foreach r $rows {
        lassign $r ychan nets pins
        set i 0
        foreach n $nets {
            set ty [expr {$ychan + 0.5 + $i * 0.7}]
            set xs {}
            foreach pn $pins {
                lassign $pn pn x y
                if {$pn ne $n} continue
                wire metal4 0.3 $x $y $x $ty
                via 4 5 $x $ty
                lappend xs $x
            }
            if {[dict exists $trunk $n]} {
                set tx [dict get $trunk $n]
                lappend xs $tx
                via 4 5 $tx $ty
                dict lappend ends $n $ty
            }
            set xa [tcl::mathfunc::min {*}$xs]
            set xb [expr {max([tcl::mathfunc::max {*}$xs], $xa + 0.6)}]
            wire metal5 0.3 $xa $ty $xb $ty
            if {![dict exists $trunk $n] && [lsearch -exact $ports $n] >= 0} {
                portlabel $n metal5 $xb $ty
            }
            incr i
        }
    }
    foreach f $feeds {
        lassign $f n y level x
        set tx [dict get $trunk $n]
        set w [expr {$level == 6 ? 2.0 : 0.3}]
        wire [metal $level] $w $tx $y $x $y
        if {$level > 4} { via 4 $level $tx $y } else { via $level 4 $tx $y }
        dict lappend ends $n $y
    }
    dict for {n ys} $ends {
        set tx [dict get $trunk $n]
        set y0 [tcl::mathfunc::min {*}$ys]
        wire metal4 0.3 $tx $y0 $tx [tcl::mathfunc::max {*}$ys]
        if {[lsearch -exact $ports $n] >= 0} { portlabel $n metal4 $tx $y0 }
        if {[lsearch -exact $probes $n] >= 0} {
            box [u $tx] [u $y0] [u $tx] [u $y0]
            magic::label $n c metal4
        }
    }
    return [expr {$xmargin - $k * 0.7}]
}

# MIM unit with its top plate brought out on the left through TopVia1 and its bottom
# plate on the right, each to an M4 pin. Returns the right edge of the footprint.
proc draw::cap {name W L x y top bot} {
    set bb [gen $name cap_cmim [expr {$x + 2.2}] $y w $W l $L doports 0]
    lassign $bb pl pb pr pt
    set ym [expr {($pb + $pt) / 2.0}]
    set vx [expr {$pl - 1.1}]
    rect metal6 [expr {$vx - 0.82}] [expr {$ym - 0.82}] [expr {$pl + 1.6}] [expr {$ym + 0.82}]
    via 4 6 $vx $ym
    pin $top $vx $ym
    set bx [expr {$pr + 0.7}]
    rect metal5 [expr {$pr - 0.1}] [expr {$ym - 0.3}] [expr {$bx + 0.2}] [expr {$ym + 0.3}]
    via 4 5 $bx $ym
    pin $bot $bx $ym
    variable rowtop
    set rowtop [expr {max($rowtop, $pt + 0.5)}]
    return [expr {$bx + 0.5}]
}

# Isolated p-well: the kit's deep n-well ring, with the buried layer grown under the
# ring so that their overlap is the 0.62 um the DRC deck asks for (nmosi.d)
proc draw::isowell {x1 y1 x2 y2} {
    box [u $x1] [u $y1] [u $x2] [u $y2]
    sg13g2::deep_nwell_draw
    rect dnwell [expr {$x1 - 0.3}] [expr {$y1 - 0.3}] [expr {$x2 + 0.3}] [expr {$y2 + 0.3}]
}

# rppd, vertical, with an M4 pin at each end. x y is its lower left corner.
proc draw::rppd {name W L x y top bot} {
    set bb [gen $name rppd $x $y w $W l $L bar 0 guard 0 doports 0]
    set cx [expr {([lindex $bb 0] + [lindex $bb 2]) / 2.0}]
    set cy [expr {([lindex $bb 1] + [lindex $bb 3]) / 2.0}]
    set dy [expr {$L / 2.0 + 0.28}]
    via 2 4 $cx [expr {$cy + $dy}]
    set xb [expr {$cx + 1.0}]
    via 2 3 $cx [expr {$cy - $dy}]
    wire metal3 0.4 $cx [expr {$cy - $dy}] $xb [expr {$cy - $dy}]
    via 3 4 $xb [expr {$cy - $dy}]
    pin $top $cx [expr {$cy + $dy}]
    pin $bot $xb [expr {$cy - $dy}]
    variable rowtop
    set rowtop [expr {max($rowtop, [lindex $bb 3] + 0.5)}]
    return [expr {[lindex $bb 2] + 1.6}]
}

# Substrate tap with an M4 pin
proc draw::subtap {x y net} {
    rect psd [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect psc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    via 1 4 $x $y
    pin $net $x $y
}
