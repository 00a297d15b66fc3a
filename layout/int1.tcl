# First integrator (int1), drawn in Magic from the kit's device generators.
# Run from the output folder: magic -dnull -noconsole -rcfile <kit magicrc> int1.tcl
# Set env TOP to "ota1" to draw the amplifier alone.

units microns
snap internal
source [file join [file dirname [info script]] draw.tcl]

# Two matched devices, each split into n segments of ng fingers, placed A B B A A B B A ...
proc abba {name type W L ng n x y a b} {
    set w [expr {double($W) / $n}]
    set seg [expr {$ng / $n}]
    for {set k 0} {$k < 2 * $n} {incr k} {
        set side [expr {(($k + 1) / 2) % 2}]
        set nets [expr {$side ? $b : $a}]
        set x [draw::mos $name$k $type $w $L $seg $x $y {*}$nets]
    }
    return $x
}

# CMFB transmission gates: number, switched node, phase and far node, for each gate.
# Phase and far node name nets of the amplifier dict n unless they are its own (vbn).
proc cmfbsw {x y gates n} {
    foreach {k a phase far} $gates {
        set g [dict get $n $phase]
        set gb [dict get $n ${phase}b]
        set b [expr {[dict exists $n $far] ? [dict get $n $far] : $far}]
        set x [draw::mos m$k sg13_lv_nmos 0.5 0.13 1 $x $y $a $g $b [dict get $n vss]]
        set x [draw::mos m[expr {$k + 1}] sg13_lv_pmos 1 0.13 1 $x $y $a $gb $b [dict get $n vdd]]
    }
    return $x
}

# OTA1 in five device rows and one row of its capacitors and bias resistor. Every
# differential pair of devices is split in two halves placed A B B A, so that both sides
# share one centroid along the row. n is a dict of the amplifier's outer nets.
proc ota {x0 y n} {
    dict with n {}

    # row 1: NMOS sinks, cascodes, boosters and bias diodes
    set x $x0
    set x [abba m60 sg13_lv_nmos 192 1 20 2 $x $y [list fp vbn $vss $vss] [list fn vbn $vss $vss]]
    set x [abba m14 sg13_lv_nmos 76.8 1 8 1 $x $y [list fp $cmctl $vss $vss] [list fn $cmctl $vss $vss]]
    set x [abba m18 sg13_lv_nmos 64 0.5 8 1 $x $y [list $outp boostp fp $vss] [list $outn boostn fn $vss]]
    set x [draw::mos m16 sg13_lv_nmos 20 1 2 $x $y boostp fp $vss $vss]
    set x [draw::mos m17 sg13_lv_nmos 20 1 2 $x $y boostn fn $vss $vss]
    set x [draw::mos m6 sg13_lv_nmos 9.6 1 1 $x $y vbn vbn $vss $vss]
    set x [draw::mos m10 sg13_lv_nmos 9.6 1 1 $x $y vbpc vbn $vss $vss]
    # tracks mirrored about the CMFB gate
    set y [draw::endrow [list $outp boostp fp vbn $cmctl $vss fn boostn $outn]]

    # row 2: PMOS current sources of the output branches, 16-finger segments
    set x [abba m22 sg13_lv_pmos 1024 1 128 8 $x0 $y [list up $ibias $vdd $vdd] [list un $ibias $vdd $vdd]]
    set y [draw::endrow]

    # row 3: PMOS cascodes
    set x [abba m20 sg13_lv_pmos 1024 1 128 8 $x0 $y [list $outp vbpc up $vdd] [list $outn vbpc un $vdd]]
    # each output between its own cascode source and the common gate
    set y [draw::endrow [list up $outp vbpc $outn un]]

    # row 4: tail source, bias mirror and booster loads
    set x $x0
    for {set k 0} {$k < 8} {incr k} {
        set x [draw::mos m11_$k sg13_lv_pmos 192 1 24 $x $y tail $ibias $vdd $vdd]
    }
    set x [draw::mos m1 sg13_lv_pmos 128 1 16 $x $y $ibias $ibias $vdd $vdd]
    set x [draw::mos m4 sg13_lv_pmos 64 1 8 $x $y vbn $ibias $vdd $vdd]
    set x [draw::mos m9 sg13_lv_pmos 64 1 8 $x $y vbpc vbpc pcs $vdd]
    set x [abba m24 sg13_lv_pmos 64 1 8 1 $x $y [list boostp $ibias $vdd $vdd] [list boostn $ibias $vdd $vdd]]
    set y [draw::endrow]

    # row 5: input pair in its own well on the tail, then the switched-capacitor CMFB.
    # The CMFB is mirrored about its centre, with each capacitor beside its switches,
    # so that its switched nodes stay in this row: their wiring would otherwise be of the
    # size of the 7 um capacitors themselves, and unequal between the two sides.
    set x $x0
    set x [abba m12 sg13_lv_pmos 360 0.5 36 2 $x $y [list fn $inp tail tail] [list fp $inn tail tail]]
    set x [expr {$x + 2.0}]
    set x [cmfbsw $x $y {36 ap p2 outp  48 bp p1 outp  30 ap p1 vcm  42 bp p2 vcm} $n]
    set x [draw::cap c4 7.07 7.07 $x $y ap ag]
    set x [draw::cap c6 7.07 7.07 $x $y bp bg]
    set x [draw::cap c2 10 10 $x $y $outp $cmsense]
    set x [cmfbsw $x $y {34 ag p1 vbn  40 ag p2 cmsense  46 bg p2 vbn  52 bg p1 cmsense} $n]
    set x [draw::cap c3 10 10 $x $y $outn $cmsense]
    set x [draw::cap c7 7.07 7.07 $x $y bn bg]
    set x [draw::cap c5 7.07 7.07 $x $y an ag]
    set x [cmfbsw $x $y {44 bn p2 vcm  32 an p1 vcm  50 bn p1 outn  38 an p2 outn} $n]
    set y [draw::endrow]

    # row 6: bias decoupling and the cascode bias resistor
    set x $x0
    set x [draw::cap c1 18 18 $x $y vbn $vss]
    set x [draw::rppd r1 1 34 $x $y $vdd pcs]
    set x [expr {$x + 1.0}]
    draw::subtap $x [expr {$y + 1.0}] $vss
    return [draw::endrow]
}

# Top-plate, reset and DAC switches in one row
proc switches {x0 y} {
    set x $x0
    foreach {name tp far g} {tp1pa tpp vicm p1  tp1pb tpp vicm p1  tp1na tpn vicm p1  tp1nb tpn vicm p1
                             tp2pa tpp inn p2   tp2pb tpp inn p2   tp2na tpn inp p2   tp2nb tpn inp p2} {
        set x [draw::mos $name sg13_lv_nmos 18 0.13 3 $x $y $tp $g $far vss]
    }
    set x [draw::mos rsi sg13_lv_nmos 18 0.13 3 $x $y inp rst inn vss]
    set x [draw::mos rson sg13_lv_nmos 16 0.13 2 $x $y x1p rst x1n vss]
    set x [draw::mos rsop sg13_lv_pmos 32 0.13 4 $x $y x1p rstb x1n vdd]
    for {set k 0} {$k < 8} {incr k} {
        foreach side {p n} {
            set x [draw::mos sd$side${k}n sg13_lv_nmos 16 0.13 2 $x $y b$side$k p2d r${side}_$k vss]
            set x [draw::mos sd$side${k}p sg13_lv_pmos 32 0.13 4 $x $y b$side$k p2db r${side}_$k vdd]
        }
    }
    return [draw::endrow]
}

# Bootstrapped input switches, one per side. The first row holds the boost capacitor,
# the charge pump and the clock delay; the second holds the devices whose body is the
# bootstrapped source (bot), in one isolated p-well each.
proc swboot {x0 y sides} {
    set x $x0
    foreach {pre in ck ckb} $sides {
        set top ${pre}top
        set bot ${pre}bot
        set g ${pre}g
        set xx ${pre}x
        set ckbd ${pre}ckbd
        set mid ${pre}mid
        set x [draw::cap ${pre}c1 26 26 $x $y $top $bot]
        set x [draw::mos ${pre}m2 sg13_lv_pmos 8 0.13 2 $x $y $top $g vdd $top]
        set x [draw::mos ${pre}m4 sg13_lv_pmos 0.4 0.13 1 $x $y $g $xx $top $top]
        set x [draw::mos ${pre}m5 sg13_lv_pmos 0.5 0.13 1 $x $y $xx $ck vdd vdd]
        set x [draw::mos ${pre}m18 sg13_lv_pmos 2 0.13 1 $x $y $bot $ckb $xx vdd]
        set x [draw::mos ${pre}m3 sg13_lv_nmos 24 0.13 6 $x $y $bot $ckbd vss vss]
        set x [draw::mos ${pre}m9 sg13_lv_nmos 8 0.13 2 $x $y $mid $ckbd vss vss]
        set x [draw::cap ${pre}c5 6 6 $x $y $ckbd vss]
        set x [draw::rppd ${pre}r1 1 20 $x $y $ckb $ckbd]
        set x [expr {$x + 4.0}]
    }
    set y [draw::endrow]

    set x $x0
    foreach {pre in ck ckb} $sides {
        set bot ${pre}bot
        set g ${pre}g
        set xl $x
        set x [expr {$x + 1.5}]
        set x [draw::mos ${pre}m8 sg13_lv_nmos 16 0.13 4 $x $y $g vdd ${pre}mid $bot]
        set x [draw::mos ${pre}m1 sg13_lv_nmos 4 0.13 1 $x $y $in $g $bot $bot]
        set x [draw::mos ${pre}m6 sg13_lv_nmos 1 0.13 1 $x $y ${pre}x $g $bot $bot]
        set x [draw::mos ${pre}m7 sg13_lv_nmos 0.3 0.13 1 $x $y ${pre}x $ck $bot $bot]
        for {set k 0} {$k < 8} {incr k} {
            set x [draw::mos ${pre}m1$k sg13_lv_nmos 6 0.13 1 $x $y $in $g b[string index $pre 1]$k $bot]
        }
        set x [expr {$x + 1.0}]
        draw::isowell $xl [expr {$y - 1.4}] $x [expr {$y + 8.2}]
        draw::via 1 4 [expr {$xl - 0.03}] [expr {$y + 3.8}]
        draw::pin vdd [expr {$xl - 0.03}] [expr {$y + 3.8}]
        set x [expr {$x + 6.0}]
    }
    set draw::rowtop [expr {max($draw::rowtop, $y + 9.0)}]
    return [draw::endrow]
}

# Capacitor array, 20 x 20 um units at 24 um by 32 um, ring of dummies around 4 x 8 units.
#
# Rows from the top are A (p side), B (n), C (n) and D (p), so each side's units are
# spread over two rows placed symmetrically about the centre, and both sides share the
# array's centroid. Within a row the input/DAC units (Cs) and the integrating units (Ci)
# alternate, so Cs and Ci of one side share a centroid too and a1 = Cs/Ci does not move
# with a linear gradient. DAC units go in pairs that are point-symmetric about the
# centre (unit 0 in A column 0 with unit 1 in D column 7, unit 2 in A column 2 with
# unit 3 in D column 5, and so on), so every even count of units keeps the centroid.
# Dummies have their plates shorted, so the LVS drops them.
proc caparray {x0 y0} {
    set px 24.0
    set py 32.0
    set specs {4 p tpp inn 0  3 n tpn inp 0  2 n tpn inp 1  1 p tpp inn 1}
    # top-plate lines: gap above row j holds the "up" line of row j, gap below the "down" one
    set updown {4 {tpp inn} 3 {inp tpn} 2 {tpn inp} 1 {inn tpp}}

    for {set j 0} {$j < 6} {incr j} {
        for {set i 0} {$i < 10} {incr i} {
            set x [expr {$x0 + $i * $px}]
            set y [expr {$y0 + $j * $py}]
            set name u${i}_$j
            if {$i == 0 || $i == 9 || $j == 0 || $j == 5} {
                dummy $name $x $y [expr {$i == 0 ? "w" : ($i == 9 ? "e" : ($j == 0 ? "s" : "n"))}]
                continue
            }
            set c [expr {$i - 1}]
            foreach {jj side tnet inet odd} $specs {
                if {$jj == $j} break
            }
            if {($c % 2) == $odd} {
                set k [expr {$odd ? 8 - $c : $c}]
                set top $tnet
                set bot b$side$k
                set line [expr {$k / 2}]
            } else {
                set top $inet
                set bot x1$side
                set line 4
            }
            draw::gen $name cap_cmim $x $y w 20 l 20 doports 0
            set cx [expr {$x + 10.6}]
            set upnet [lindex [dict get $updown $j] 0]
            set dir [expr {$top eq $upnet ? 1 : -1}]
            set yl [tline $y0 $py $j $dir $top]
            if {$dir > 0} {
                draw::rect metal6 [expr {$cx - 1.0}] [expr {$y + 20.0}] [expr {$cx + 1.0}] $yl
            } else {
                draw::rect metal6 [expr {$cx - 1.0}] [expr {$y + 1.2}] [expr {$cx + 1.0}] $yl
            }

            # bottom plate: M5 tab toward this row's line gap, M4 down or up to its M3 line
            set bdir [expr {$j >= 3 ? 1 : -1}]
            set bx [expr {$cx + 6.0}]
            set edge [expr {$bdir > 0 ? $y + 21.2 : $y}]
            set ty [expr {$edge + $bdir * 1.0}]
            draw::rect metal5 [expr {$bx - 0.3}] [expr {$edge - $bdir * 0.2}] [expr {$bx + 0.3}] [expr {$ty + $bdir * 0.2}]
            draw::via 4 5 $bx $ty
            set ly [expr {$edge + $bdir * (2.0 + $line * 0.8)}]
            draw::wire metal4 0.3 $bx $ty $bx $ly
            draw::via 3 4 $bx $ly
            if {$bot eq "x1$side"} {
                if {![info exists ciline($j)] || $bx > $ciline($j)} { set ciline($j) $bx }
                set ciy($j) $ly
            } else {
                draw::feed $bot $ly 3 $bx
            }
        }
    }
    foreach {jj side tnet inet odd} $specs {
        draw::feed x1$side $ciy($jj) 3 $ciline($jj)
    }

    # top-plate lines
    variable tlines
    foreach {yl net} [array get tlines] {
        draw::feed $net $yl 6 [expr {$x0 + 9 * $px - 2.0}]
    }
}

# y of the top-plate line that row j's units reach going up (dir 1) or down (-1). Rows
# B and C share their tpn line in the gap between them.
proc tline {y0 py j dir net} {
    variable tlines
    if {$dir > 0} {
        set yl [expr {$y0 + $j * $py + 21.2 + 3.44}]
        if {$j == 2} { set yl [expr {$y0 + $j * $py + 21.2 + 5.4}] }
    } else {
        set yl [expr {$y0 + $j * $py - 3.44}]
        if {$j == 3} { set yl [expr {$y0 + $j * $py - 5.4}] }
    }
    set tlines($yl) $net
    return $yl
}

# Dummy unit with its top plate tied to its bottom plate on the outer side
proc dummy {name x y side} {
    draw::gen $name cap_cmim $x $y w 20 l 20 doports 0
    set cx [expr {$x + 10.6}]
    set cy [expr {$y + 10.6}]
    switch $side {
        w { set vx [expr {$x - 1.2}]; set vy $cy }
        e { set vx [expr {$x + 22.4}]; set vy $cy }
        s { set vx $cx; set vy [expr {$y - 1.2}] }
        n { set vx $cx; set vy [expr {$y + 22.4}] }
    }
    draw::rect metal5 [expr {min($vx - 0.41, $cx)}] [expr {min($vy - 0.41, $cy)}] \
        [expr {max($vx + 0.41, $cx)}] [expr {max($vy + 0.41, $cy)}]
    draw::rect metal6 [expr {min($vx - 0.82, $cx)}] [expr {min($vy - 0.82, $cy)}] \
        [expr {max($vx + 0.82, $cx)}] [expr {max($vy + 0.82, $cy)}]
    draw::via 5 6 $vx $vy
}

set top [expr {[info exists env(TOP)] ? $env(TOP) : "int1"}]
load $top -silent

set ports {vinp vinn vicm vcm x1p x1n rp_0 rp_1 rp_2 rp_3 rp_4 rp_5 rp_6 rp_7
           rn_0 rn_1 rn_2 rn_3 rn_4 rn_5 rn_6 rn_7 p1 p1b p1d p1db p2 p2b p2d p2db
           rst rstb ib vdd vss}

if {$top eq "int1"} {
    set nets {inp inp inn inn outp x1p outn x1n cmsense cmfb cmctl cmfb vcm vcm
              p1 p1 p1b p1b p2 p2 p2b p2b ibias ib vdd vdd vss vss}
    set y [ota 0 2 $nets]
    set y [switches 0 $y]
    set y [swboot 0 $y {sp_ vinp p1d p1db  sn_ vinn p1d p1db}]
    caparray 3 [expr {$y + 2.0}]
    # trunks of each differential pair first, each side between quiet nets
    draw::finish -1.5 $ports {inp inn} {vss x1p vdd x1n ib inp vcm inn vicm}
} elseif {$top eq "ota1"} {
    set nets {inp inp inn inn outp outp outn outn cmsense cmsense cmctl cmctl vcm vcm
              p1 p1 p1b p1b p2 p2 p2b p2b ibias ibias vdd vdd vss vss}
    set y [ota 0 2 $nets]
    draw::finish -1.5 [dict values $nets]
}

select top cell
puts "SIZE [box values]"
writeall force
gds write $top.gds
quit -noprompt
