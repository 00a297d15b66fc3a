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
    set y [draw::endrow]

    # row 2: PMOS current sources of the output branches, 16-finger segments
    set x [abba m22 sg13_lv_pmos 1024 1 128 8 $x0 $y [list up $ibias $vdd $vdd] [list un $ibias $vdd $vdd]]
    set y [draw::endrow]

    # row 3: PMOS cascodes
    set x [abba m20 sg13_lv_pmos 1024 1 128 8 $x0 $y [list $outp vbpc up $vdd] [list $outn vbpc un $vdd]]
    set y [draw::endrow]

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

    # row 5: input pair in its own well on the tail, then the CMFB switches
    set x $x0
    set x [abba m12 sg13_lv_pmos 360 0.5 36 2 $x $y [list fn $inp tail tail] [list fp $inn tail tail]]
    foreach {k a g gb b} [list 30 ap $p1 $p1b $vcm  32 an $p1 $p1b $vcm  34 ag $p1 $p1b vbn \
                               36 ap $p2 $p2b $outp  38 an $p2 $p2b $outn  40 ag $p2 $p2b $cmsense \
                               42 bp $p2 $p2b $vcm  44 bn $p2 $p2b $vcm  46 bg $p2 $p2b vbn \
                               48 bp $p1 $p1b $outp  50 bn $p1 $p1b $outn  52 bg $p1 $p1b $cmsense] {
        set x [draw::mos m$k sg13_lv_nmos 0.5 0.13 1 $x $y $a $g $b $vss]
        set x [draw::mos m[expr {$k + 1}] sg13_lv_pmos 1 0.13 1 $x $y $a $gb $b $vdd]
    }
    set y [draw::endrow]

    # row 6: bias decoupling, CMFB capacitors and the cascode bias resistor
    set x $x0
    set x [draw::cap c1 18 18 $x $y vbn $vss]
    set x [draw::cap c2 10 10 $x $y $outp $cmsense]
    set x [draw::cap c3 10 10 $x $y $outn $cmsense]
    set x [draw::cap c4 7.07 7.07 $x $y ap ag]
    set x [draw::cap c5 7.07 7.07 $x $y an ag]
    set x [draw::cap c6 7.07 7.07 $x $y bp bg]
    set x [draw::cap c7 7.07 7.07 $x $y bn bg]
    set x [draw::rppd r1 1 34 $x $y $vdd pcs]
    set x [expr {$x + 1.0}]
    draw::subtap $x [expr {$y + 1.0}] $vss
    return [draw::endrow]
}

set top [expr {[info exists env(TOP)] ? $env(TOP) : "int1"}]
load $top -silent

if {$top eq "ota1"} {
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
