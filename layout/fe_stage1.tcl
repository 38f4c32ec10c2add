# fe_stage1 layout: the first shaper stage of the front end, drawn with the kit's device generators
# and wired by hand. Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/fe_stage1.tcl
# It writes build/layout/fe_stage1.gds. Sourced with ::s1_procs_only set, it only defines the procs.
#
# Coordinates are in um on the 5 nm grid. Every device comes from magic::gencell; its terminals are
# read back from the generated cell (contact cuts to first metal), so the wiring follows the generator.

namespace eval s1 {
    variable out build/layout
    variable cells {}
}

# ---------------------------------------------------------------- primitives

# um to internal units (5 nm)
proc s1::iu {x} { return [expr {int(round($x * 200.0))}] }
proc s1::um {i} { return [expr {$i / 200.0}] }

# paint one rectangle, corners in any order
proc s1::rect {layer x1 y1 x2 y2} {
    set a [s1::iu [expr {min($x1, $x2)}]]
    set b [s1::iu [expr {min($y1, $y2)}]]
    set c [s1::iu [expr {max($x1, $x2)}]]
    set d [s1::iu [expr {max($y1, $y2)}]]
    box values $a $b $c $d
    paint $layer
}

# wires: horizontal from x1 to x2 centred on y, vertical from y1 to y2 centred on x, width w
proc s1::hw {layer x1 x2 y w} {
    s1::rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]
}
proc s1::vw {layer x y1 y2 w} {
    s1::rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
}

# contacts between neighbouring layers, centred on x y, at least the minimum size, larger sizes give
# arrays of cuts; both metals are drawn ex beyond the contact at the sides and ey above and below
# (default 0.06 um, which covers the kit's extra enclosure in one direction)
#   mcon: li to metal1   v1: metal1 to metal2   v2: metal2 to metal3   v3: metal3 to metal4
#   v4: metal4 to metal5
proc s1::via {kind x y {w 0} {h 0} {ex ""} {ey ""}} {
    array set spec {
        mcon {viali 0.17 locali metal1 0.08}
        v1   {via1 0.26 metal1 metal2 0.06}
        v2   {via2 0.28 metal2 metal3 0.06}
        v3   {via3 0.32 metal3 metal4 0.06}
        v4   {via4 1.18 metal4 metal5 0.12}
    }
    lassign $spec($kind) type min lo hi ext
    if {$ex eq ""} { set ex $ext }
    if {$ey eq ""} { set ey $ext }
    set w [expr {max($w, $min)}]
    set h [expr {max($h, $min)}]
    set x1 [expr {$x - $w / 2.0}]
    set y1 [expr {$y - $h / 2.0}]
    set x2 [expr {$x + $w / 2.0}]
    set y2 [expr {$y + $h / 2.0}]
    foreach layer [list $lo $hi] {
        s1::rect $layer [expr {$x1 - $ex}] [expr {$y1 - $ey}] [expr {$x2 + $ex}] [expr {$y2 + $ey}]
    }
    s1::rect $type $x1 $y1 $x2 $y2
}

# a stack of contacts from one metal level to another (1 = metal1 ... 4 = metal4), centred on x y
# The metals in between get at least their minimum area (metal2 0.0676, metal3 0.24 um2).
proc s1::stack {from to x y {w 0} {h 0}} {
    set kinds {v1 v2 v3 v4}
    for {set m $from} {$m < $to} {incr m} {
        s1::via [lindex $kinds [expr {$m - 1}]] $x $y $w $h
        if {$m > $from} {
            set a [expr {max($w, $h, 0.5) / 2.0}]
            s1::rect metal$m [expr {$x - $a}] [expr {$y - $a}] [expr {$x + $a}] [expr {$y + $a}]
        }
    }
}

# a port label on metal: name on layer at the rectangle, made a port of the edit cell
proc s1::pin {name layer x1 y1 x2 y2} {
    s1::rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# a plain label (net name) on a rectangle already drawn
proc s1::netlabel {name layer x1 y1 x2 y2} {
    s1::rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

# rectangles of one layer in a cell file, in the cell's own um
proc s1::mag_rects {file layer} {
    set f [open $file]
    set rects {}
    set cur ""
    while {[gets $f line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> l]} {
            set cur $l
        } elseif {$cur eq $layer && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            lappend rects [list [s1::um $a] [s1::um $b] [s1::um $c] [s1::um $d]]
        }
    }
    close $f
    return $rects
}

# Place a kit device from its generator with its origin at x y (um) in the edit cell, and return
# its terminals in the edit cell's um. The generators draw about the origin: a MOSFET or a resistor
# is centred on it, a capacitor array is centred on it but for its bottom plates' contact column.
#   sd   contact columns from left to right (source, drain, source ... for a MOSFET)
#   gt   gate contacts above the channel, gb those below
#   all  every first-metal contact (resistor heads, from bottom to top)
#   m4   every metal4 rectangle (capacitor plates' wiring)
#   box  the instance's bounding box
# The generated cell is written beside the GDS so that its shapes can be read back.
proc s1::dev {inst gen x y args} {
    variable out
    box 0 0 0 0
    magic::gencell sky130::$gen $inst {*}$args
    set def [instance list celldef $inst]
    set file $out/$def.mag
    if {![file exists $file]} {
        set here [pwd]
        cd $out
        writeall force $def
        cd $here
    }
    # the abutment box is the generator's FIXED_BBOX moved by the instance's offset; where the
    # generator sets none, the abutment box is centred on the origin
    lassign [instance list abutment $inst] a b c d
    set p1 [expr {-($c - $a) / 2}]
    set p2 [expr {-($d - $b) / 2}]
    set f [open $file]
    while {[gets $f line] >= 0} {
        regexp {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> p1 p2 p3 p4
    }
    close $f
    set dx [expr {[s1::iu $x] - ($a - $p1)}]
    set dy [expr {[s1::iu $y] - ($b - $p2)}]
    select cell $inst
    if {$dx > 0} { move e $dx } elseif {$dx < 0} { move w [expr {-$dx}] }
    if {$dy > 0} { move n $dy } elseif {$dy < 0} { move s [expr {-$dy}] }
    set bb [box values]
    select clear
    set x0 [s1::um [s1::iu $x]]
    set y0 [s1::um [s1::iu $y]]
    set sd {}; set gt {}; set gb {}; set all {}; set m4 {}
    foreach r [s1::mag_rects $file viali] {
        lassign $r p q s t
        set r [list [expr {$p + $x0}] [expr {$q + $y0}] [expr {$s + $x0}] [expr {$t + $y0}]]
        lappend all $r
        if {$q < 0 && $t > 0} {
            lappend sd $r
        } elseif {$q >= 0} {
            lappend gt $r
        } else {
            lappend gb $r
        }
    }
    foreach r [s1::mag_rects $file metal4] {
        lassign $r p q s t
        lappend m4 [list [expr {$p + $x0}] [expr {$q + $y0}] [expr {$s + $x0}] [expr {$t + $y0}]]
    }
    set byx {{a b} {expr {[lindex $a 0] < [lindex $b 0] ? -1 : [lindex $a 0] > [lindex $b 0] ? 1 : 0}}}
    set sd [lsort -command [list apply $byx] $sd]
    set gt [lsort -command [list apply $byx] $gt]
    set gb [lsort -command [list apply $byx] $gb]
    set byy {{a b} {expr {[lindex $a 1] < [lindex $b 1] ? -1 : [lindex $a 1] > [lindex $b 1] ? 1 : 0}}}
    set all [lsort -command [list apply $byy] $all]
    return [dict create sd $sd gt $gt gb $gb all $all m4 $m4 \
        box [lmap v $bb {s1::um $v}] cell $def]
}

# centre of a rectangle
proc s1::cx {r} { return [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}] }
proc s1::cy {r} { return [expr {([lindex $r 1] + [lindex $r 3]) / 2.0}] }

# A substrate or well tap along x1..x2 centred on y: kind ptap (p+ in the substrate or a p-well) or
# ntap (n+ in an n-well, which the caller draws 0.18 um or more around it), with its contacts up to a
# first-metal bar 0.34 um tall.
proc s1::tap {kind x1 x2 y} {
    if {$kind eq "ptap"} { set diff psd; set cont psc } else { set diff nsd; set cont nsc }
    s1::rect $diff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    s1::rect $cont [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    s1::rect locali [expr {$x1 + 0.04}] [expr {$y - 0.17}] [expr {$x2 - 0.04}] [expr {$y + 0.17}]
    s1::rect viali [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    s1::rect metal1 [expr {$x1 + 0.11}] [expr {$y - 0.17}] [expr {$x2 - 0.11}] [expr {$y + 0.17}]
}

# Join the contact columns of a MOSFET to a horizontal metal2 strap at height y: every column whose
# index has the given parity (0 = even columns, the sources of a generator device; 1 = odd, drains)
# gets a via1 at y, and the strap runs from the first to the last of them, width w. The vias keep the
# columns' width (0.26 um) and take their extra enclosure above and below, so that they fit the
# 0.48 um pitch of minimum-length fingers.
proc s1::strap {d parity y {w 0.4}} {
    set cols [dict get $d sd]
    set xs {}
    for {set i $parity} {$i < [llength $cols]} {incr i 2} {
        set c [lindex $cols $i]
        lappend xs [s1::cx $c]
        s1::via v1 [s1::cx $c] $y 0.26 [expr {max(0.26, $w - 0.12)}] 0 0.06
    }
    s1::hw metal2 [expr {[lindex $xs 0] - 0.13}] [expr {[lindex $xs end] + 0.13}] $y $w
    return $xs
}

# Join every gate contact of a MOSFET with first metal: a bar through the top contacts and one
# through the bottom ones, as tall as the generator's own pads (contact + 0.03 um) so that they keep
# their spacing to the contact columns, run out to a side bar at x side (left or right of the
# device, 0.3 um wide) that joins them. Returns the heights {top bottom} ("" where there is none).
proc s1::gates {d {side right}} {
    set res {}
    lassign [dict get $d box] bx1 by1 bx2 by2
    set cols [dict get $d sd]
    if {$side eq "right"} {
        set xs [expr {[lindex $cols end 2] + 0.36}]
    } else {
        set xs [expr {[lindex $cols 0 0] - 0.36}]
    }
    set ys {}
    foreach s {gt gb} {
        set g [dict get $d $s]
        if {[llength $g] == 0} { lappend res ""; continue }
        set ya [expr {[lindex $g 0 1] - 0.03}]
        set yb [expr {[lindex $g 0 3] + 0.03}]
        set xa [expr {min([lindex $g 0 0] - 0.06, $xs - 0.15)}]
        set xb [expr {max([lindex $g end 2] + 0.06, $xs + 0.15)}]
        s1::rect metal1 $xa $ya $xb $yb
        lappend ys $ya $yb
        lappend res [expr {($ya + $yb) / 2.0}]
    }
    if {[llength $ys] == 4} {
        s1::rect metal1 [expr {$xs - 0.15}] [tcl::mathfunc::min {*}$ys] [expr {$xs + 0.15}] \
            [tcl::mathfunc::max {*}$ys]
    }
    return [concat $res $xs]
}

# DRC errors of the edit cell, all of it, after Magic's full rule set
proc s1::drc_errors {} {
    drc style drc(full)
    select top cell
    drc check
    drc catchup
    set n 0
    foreach {why boxes} [drc listall why] {
        incr n [llength $boxes]
        puts "DRC: [llength $boxes] x $why"
    }
    return $n
}

# ---------------------------------------------------------------- parts
# Each part is drawn as its own cell, with its terminals labelled on metal, and placed by the top.

# ---------------------------------------------------------------- OTA, CMFB and bias

proc s1::part_ota {} {
}

# ---------------------------------------------------------------- resistors and reset switches

proc s1::part_res {} {
    load fe_stage1_res -silent

    # floorplan
    # Every deep n-well stays 4.5 um inside the cell edge, so that the n-wells of neighbouring
    # parts may come up to the boundary.
    set keep 4.5
    set xoutnleft 1.2
    set xoutpleft 2.0
    set yreset 2.1
    set yresetb 1.4

    # reset switches in their tubs, 6.3 um apart
    set tubout [s1::res_tub res_mo $keep $keep 12]
    set xtubsum [expr {ceil(([dict get $tubout x2] + 6.3) * 20.0) / 20.0}]
    set tubsum [s1::res_tub res_ms $xtubsum $keep 20]
    set xsn [expr {[dict get $tubsum xend] + 0.7}]
    set xsp [expr {$xsn + 0.8}]
    set xvss [expr {[dict get $tubsum x2] + $keep - 0.3}]

    # channels
    set xgap [expr {([dict get $tubout x2] + $xtubsum) / 2.0}]
    set xinn [expr {$xgap - 0.75}]
    set xinp [expr {$xgap + 0.75}]
    set xoutp [expr {$xinn - 3.4}]
    set xoutn [expr {$xoutp - 1.0}]

    # resistor arrays
    set ymid [expr {[dict get $tubout y2] + 1.1}]
    set yarray [expr {$ymid + 0.9}]
    set sense [s1::res_row res_rcm sky130_fd_pr__res_high_po_0p35 \
        [expr {$xoutn - 5.6}] $yarray 20.99 0.83]
    set input [s1::res_row res_rin sky130_fd_pr__res_high_po_1p41 \
        [expr {$xinp + 1.4}] $yarray 5.9 1.89]
    set yfeedback [expr {[lindex [dict get $input box] 3] + 1.0}]
    set feedback [s1::res_row res_rf sky130_fd_pr__res_high_po_1p41 \
        [expr {$xinp + 1.4}] $yfeedback 7.2 1.89]
    set yupper [expr {[lindex [dict get $sense box] 3] + 0.85}]
    set ytaps [list 0.5 $ymid $yupper]
    set youtn [expr {$yupper + 0.8}]
    set youtp [expr {$youtn + 0.7}]
    set ytop [expr {$youtp + 0.7}]

    # substrate taps and VSS spine
    foreach y $ytaps {
        s1::tap ptap 0.3 [expr {$xvss + 0.3}] $y
    }
    s1::vw metal1 $xvss [lindex $ytaps 0] [lindex $ytaps end] 0.34

    # dummies to VSS
    foreach {row below above} [list $sense 1 2 $input 1 -1 $feedback -1 2] {
        foreach i {0 5} {
            if {$below >= 0} {
                set h [lindex [dict get $row bottom] $i]
                s1::vw metal1 [s1::cx $h] [lindex $ytaps $below] [s1::cy $h] 0.25
            }
            if {$above >= 0} {
                set h [lindex [dict get $row top] $i]
                s1::vw metal1 [s1::cx $h] [s1::cy $h] [lindex $ytaps $above] 0.25
            }
        }
    }
    # The input dummies are shorted along their length, so that both ends of the feedback dummies
    # above them reach VSS too.
    foreach i {0 5} {
        set low [lindex [dict get $input bottom] $i]
        set high [lindex [dict get $feedback bottom] $i]
        s1::res_join [lindex [dict get $input top] $i] $high
        s1::vw metal1 [s1::cx $low] [s1::cy $low] [s1::cy $high] 0.25
    }

    # series halves, outer pair bridged on metal2
    foreach {row end} [list $sense bottom $input bottom $feedback top] {
        set heads [dict get $row $end]
        s1::res_join [lindex $heads 2] [lindex $heads 3]
        s1::res_bridge [lindex $heads 1] [lindex $heads 4] M
    }

    # summing nodes across the tier gap
    set intop [dict get $input top]
    set fbottom [dict get $feedback bottom]
    s1::res_join [lindex $intop 3] [lindex $fbottom 3]
    s1::res_join [lindex $intop 4] [lindex $fbottom 4]

    # INP and INN down between the tubs
    s1::res_exit [lindex $intop 1] L $xinp
    s1::res_exit [lindex $intop 2] U $xinn
    s1::vw metal2 $xinp 0.8 [s1::res_track [lindex $intop 1] L] 0.3
    s1::vw metal2 $xinn 0.8 [s1::res_track [lindex $intop 2] U] 0.3

    # OUTP and OUTN up to the band
    s1::res_exit [lindex $fbottom 1] U $xoutp
    s1::res_exit [lindex $fbottom 2] L $xoutn
    s1::vw metal2 $xoutp [s1::res_track [lindex $fbottom 1] U] $youtp 0.3
    s1::vw metal2 $xoutn [s1::res_track [lindex $fbottom 2] L] $youtn 0.3

    # SN and SP out to the right
    # SP crosses the SN vertical on metal1.
    s1::res_exit [lindex $intop 4] L $xsn
    set ysp [s1::res_track [lindex $intop 3] M]
    set xstep [expr {$xsn - 0.9}]
    s1::res_exit [lindex $intop 3] M $xstep
    s1::via v1 $xstep $ysp
    s1::hw metal1 $xstep $xsp $ysp 0.3
    s1::via v1 $xsp $ysp

    # CMSENSE to the left edge
    set sensetop [dict get $sense top]
    s1::res_join [lindex $sensetop 1] [lindex $sensetop 2]
    set ysense [s1::res_track [lindex $sensetop 1] M]
    set xsense [expr {[s1::cx [lindex $sensetop 0]] - 0.8}]
    s1::res_exit [lindex $sensetop 1] M $xsense
    s1::via v1 $xsense $ysense
    s1::hw metal1 0.35 $xsense $ysense 0.3
    s1::stack 1 3 0.35 $ysense
    s1::pin CMSENSE metal3 0 [expr {$ysense - 0.5}] 1.0 [expr {$ysense + 0.5}]

    # sense resistors' OUTN and OUTP up to the band
    foreach i {3 4} yband [list $youtn $youtp] {
        set h [lindex $sensetop $i]
        set y [s1::res_track $h U]
        s1::via v1 [s1::cx $h] $y
        s1::vw metal2 [s1::cx $h] $y $yband 0.3
        s1::via v1 [s1::cx $h] $yband
    }

    # band across to the left channel
    s1::hw metal1 $xoutnleft $xoutn $youtn 0.3
    s1::hw metal1 $xoutpleft $xoutp $youtp 0.3
    foreach x [list $xoutnleft $xoutn] { s1::via v1 $x $youtn }
    foreach x [list $xoutpleft $xoutp] { s1::via v1 $x $youtp }

    # left channel down to the output tub
    s1::vw metal2 $xoutnleft [dict get $tubout ylowstop] $youtn 0.3
    s1::vw metal2 $xoutpleft [dict get $tubout yhighstop] $youtp 0.3

    # SN and SP verticals
    s1::vw metal2 $xsn [dict get $tubsum yhighstop] $youtn 0.3
    s1::vw metal2 $xsp [dict get $tubsum ylowstop] $youtp 0.3
    s1::via v1 $xsn [dict get $tubsum ytaptop]
    s1::hw metal1 [dict get $tubsum xtapend] $xsn [dict get $tubsum ytaptop] 0.34

    # tub straps out to the verticals
    set xstart [dict get $tubout xstart]
    set xend [dict get $tubsum xend]
    foreach y [dict get $tubout high] { s1::hw metal2 [expr {$xoutpleft - 0.15}] $xstart $y 0.5 }
    foreach y [dict get $tubout low] { s1::hw metal2 [expr {$xoutnleft - 0.15}] $xstart $y 0.5 }
    foreach y [dict get $tubsum high] { s1::hw metal2 $xend [expr {$xsn + 0.15}] $y 0.5 }
    foreach y [dict get $tubsum low] { s1::hw metal2 $xend [expr {$xsp + 0.15}] $y 0.5 }

    # VCM1 from the output tub's taps
    set yvcm [dict get $tubout ytapbottom]
    s1::hw metal1 0.35 [dict get $tubout xtie] $yvcm 0.34
    s1::stack 1 3 0.35 $yvcm
    s1::pin VCM1 metal3 0 [expr {$yvcm - 0.5}] 1.0 [expr {$yvcm + 0.5}]

    # reset gates down to the bottom band
    set drops [list [dict get $tubout gaten] $yreset [dict get $tubsum gaten] $yreset \
        [dict get $tubout gatep] $yresetb [dict get $tubsum gatep] $yresetb]
    foreach {gate y} $drops {
        lassign $gate x ygate
        s1::via v1 $x $ygate 0 0 0.03 0.06
        s1::vw metal2 $x $y $ygate 0.3
        s1::via v1 $x $y
    }
    set xresetl [lindex [dict get $tubout gaten] 0]
    set xresetr [lindex [dict get $tubsum gaten] 0]
    set xresetbl [lindex [dict get $tubout gatep] 0]
    set xresetbr [lindex [dict get $tubsum gatep] 0]
    s1::hw metal1 $xresetl $xresetr $yreset 0.3
    s1::hw metal1 $xresetbl $xresetbr $yresetb 0.3

    # bottom pins
    set x [expr {$xresetl + 3.0}]
    s1::stack 1 3 $x $yreset
    s1::pin RSTE metal3 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] [expr {$yreset + 0.25}]
    set x [expr {$xresetr - 3.0}]
    s1::stack 1 3 $x $yresetb
    s1::pin RSTEB metal3 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] [expr {$yresetb + 0.25}]
    s1::stack 1 3 3.0 [lindex $ytaps 0]
    s1::pin VSS metal3 2.5 0 3.5 [expr {[lindex $ytaps 0] + 0.25}]
    foreach x [list $xinn $xinp] name {INN INP} {
        s1::via v2 $x 0.8
        s1::pin $name metal3 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] 1.0
    }

    # left pins
    set y [expr {$yarray + 9.0}]
    s1::via v2 $xoutnleft $y
    s1::pin OUTN metal3 0 [expr {$y - 1.0}] [expr {$xoutnleft + 0.25}] [expr {$y + 1.0}]
    set y [expr {$yarray + 13.0}]
    s1::via v2 $xoutpleft $y
    s1::pin OUTP metal3 0 [expr {$y - 1.0}] [expr {$xoutpleft + 0.25}] [expr {$y + 1.0}]

    # top pins
    s1::stack 1 3 $xoutnleft $youtn
    s1::pin OUTN metal3 [expr {$xoutnleft - 1.0}] [expr {$youtn - 0.3}] \
        [expr {$xoutnleft + 1.0}] $ytop
    s1::stack 1 3 $xoutp $youtp
    s1::pin OUTP metal3 [expr {$xoutp - 1.0}] [expr {$youtp - 0.3}] [expr {$xoutp + 1.0}] $ytop
    set xpinsn [expr {$xsn - 3.5}]
    set xpinsp [expr {$xsn - 6.5}]
    s1::hw metal2 $xpinsn [expr {$xsn + 0.15}] $youtn 0.3
    s1::hw metal2 $xpinsp [expr {$xsp + 0.15}] $youtp 0.3
    s1::stack 2 3 $xpinsn $youtn
    s1::pin SN metal3 [expr {$xpinsn - 1.0}] [expr {$youtn - 0.3}] [expr {$xpinsn + 1.0}] $ytop
    s1::stack 2 3 $xpinsp $youtp
    s1::pin SP metal3 [expr {$xpinsp - 1.0}] [expr {$youtp - 0.3}] [expr {$xpinsp + 1.0}] $ytop
}

# One row of six resistor strips from a single generator instance, the leftmost strip centred on x
# and the row's bottom at y: a dummy at each end and the matched halves between them. Returns the
# heads (contacts) along the bottom and the top, each sorted from left to right, and the box.
proc s1::res_row {inst gen x y l pitch} {
    set d [s1::dev $inst $gen [expr {$x + 2.5 * $pitch}] 0 l $l nx 6 guard 0]
    lassign [dict get $d box] x1 y1 x2 y2
    set dy [expr {$y - $y1}]
    select cell $inst
    move n [s1::iu $dy]
    select clear
    set bottom {}
    set top {}
    foreach r [dict get $d all] {
        lassign $r a b c e
        set r [list $a [expr {$b + $dy}] $c [expr {$e + $dy}]]
        if {$b < ($y1 + $y2) / 2.0} { lappend bottom $r } else { lappend top $r }
    }
    set byx {{a b} {expr {[lindex $a 0] < [lindex $b 0] ? -1 : 1}}}
    return [dict create bottom [lsort -command [list apply $byx] $bottom] \
        top [lsort -command [list apply $byx] $top] \
        box [list $x1 [expr {$y1 + $dy}] $x2 [expr {$y2 + $dy}]]]
}

# height of a routing track over a head: L low, M middle, U upper
proc s1::res_track {h level} {
    lassign $h x1 y1 x2 y2
    switch $level {
        L { return [expr {$y1 + 0.35}] }
        M { return [expr {($y1 + $y2) / 2.0}] }
        U { return [expr {$y2 - 0.35}] }
    }
}

# first metal joining two heads
proc s1::res_join {a b} {
    set xa [expr {min([lindex $a 0], [lindex $b 0]) - 0.03}]
    set xb [expr {max([lindex $a 2], [lindex $b 2]) + 0.03}]
    set ya [expr {min([lindex $a 1], [lindex $b 1])}]
    set yb [expr {max([lindex $a 3], [lindex $b 3])}]
    s1::rect metal1 $xa $ya $xb $yb
}

# second metal joining two heads of one row along a track
proc s1::res_bridge {a b level} {
    set y [s1::res_track $a $level]
    s1::via v1 [s1::cx $a] $y
    s1::via v1 [s1::cx $b] $y
    s1::hw metal2 [s1::cx $a] [s1::cx $b] $y 0.3
}

# second metal from a head along a track out to x
proc s1::res_exit {h level x} {
    set y [s1::res_track $h $level]
    s1::via v1 [s1::cx $h] $y
    s1::hw metal2 [expr {min($x, [s1::cx $h]) - 0.15}] [expr {max($x, [s1::cx $h]) + 0.15}] $y 0.3
}

# A reset switch pair in a deep n-well tub whose lower left corner is at x y. The NMOS (4 fingers of
# 10/0.15) sits in the isolated p-well hole at the left, the PMOS (nf fingers of 10/0.15) in the
# n-well ring to its right, and taps tie hole and ring together. Both devices have their sources
# strapped at the two upper heights and their drains at the two lower ones.
proc s1::res_tub {name x y nf} {
    set yc [expr {$y + 7.6}]
    set y2 [expr {$y + 15.2}]
    set hx1 [expr {$x + 1.05}]
    set hx2 [expr {$x + 4.25}]
    set hy1 [expr {$yc - 6.55}]
    set hy2 [expr {$yc + 6.55}]

    # devices
    set n [s1::dev ${name}n sky130_fd_pr__nfet_01v8 [expr {$x + 2.65}] $yc \
        w 10 l 0.15 nf 4 guard 0]
    set width [expr {$nf * 0.48 + 0.65}]
    set p [s1::dev ${name}p sky130_fd_pr__pfet_01v8 [expr {$hx2 + 0.1 + $width / 2.0}] $yc \
        w 10 l 0.15 nf $nf guard 0]
    set x2 [expr {[lindex [dict get $p box] 2] + 0.6}]

    # deep n-well, n-well ring around the hole
    s1::rect dnwell $x $y $x2 $y2
    s1::rect nwell [expr {$x - 0.4}] [expr {$y - 0.4}] $hx1 [expr {$y2 + 0.4}]
    s1::rect nwell $hx2 [expr {$y - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]
    s1::rect nwell $hx1 [expr {$y - 0.4}] $hx2 $hy1
    s1::rect nwell $hx1 $hy2 $hx2 [expr {$y2 + 0.4}]

    # taps above and below, tied down the left ring
    set xtie [expr {$x + 0.5}]
    set xtapend [expr {$x2 - 0.41}]
    foreach yt [list [expr {$yc - 6.0}] [expr {$yc + 6.0}]] {
        s1::tap ptap [expr {$hx1 + 0.3}] [expr {$hx2 - 0.3}] $yt
        s1::tap ntap [expr {$hx2 + 0.4}] [expr {$x2 - 0.3}] $yt
        s1::hw metal1 [expr {$xtie - 0.15}] $xtapend $yt 0.34
    }
    s1::vw metal1 $xtie [expr {$yc - 6.17}] [expr {$yc + 6.17}] 0.3

    # gates
    lassign [lrange [s1::gates $n right] 1 2] ygaten xgaten
    lassign [lrange [s1::gates $p right] 1 2] ygatep xgatep

    # straps
    set high [list [expr {$yc + 1.0}] [expr {$yc + 3.5}]]
    set low [list [expr {$yc - 1.0}] [expr {$yc - 3.5}]]
    foreach d [list $n $p] {
        foreach ys $high { s1::strap $d 0 $ys 0.5 }
        foreach ys $low { s1::strap $d 1 $ys 0.5 }
    }
    set xstart [expr {[s1::cx [lindex [dict get $n sd] 0]] - 0.13}]
    set xend [expr {[s1::cx [lindex [dict get $p sd] end]] + 0.13}]
    foreach ys [concat $high $low] { s1::hw metal2 $xstart $xend $ys 0.5 }

    return [dict create x2 $x2 y2 $y2 high $high low $low xstart $xstart xend $xend \
        yhighstop [expr {[lindex $high 0] - 0.25}] ylowstop [expr {[lindex $low end] - 0.25}] \
        gaten [list $xgaten $ygaten] gatep [list $xgatep $ygatep] \
        xtie $xtie xtapend $xtapend ytaptop [expr {$yc + 6.0}] ytapbottom [expr {$yc - 6.0}]]
}

# ---------------------------------------------------------------- C_f1 arrays

proc s1::part_caps {} {
}

# ---------------------------------------------------------------- top

# pins of a part cell, read back from its written cell: a dict of name -> list of rectangles (um)
proc s1::part_pins {cell} {
    variable out
    set here [pwd]
    cd $out
    writeall force $cell
    cd $here
    set pins [dict create]
    set f [open $out/$cell.mag]
    while {[gets $f line] >= 0} {
        if {[regexp {^[fr]label (\S+) (?:\S+ )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $line -> layer a b c d name]} {
            dict lappend pins $name [list [s1::um $a] [s1::um $b] [s1::um $c] [s1::um $d] $layer]
        }
    }
    close $f
    return $pins
}

# place a part cell with its lower left corner at x y; returns its pins moved there
proc s1::place {cell inst x y} {
    box values [s1::iu $x] [s1::iu $y] [s1::iu $x] [s1::iu $y]
    getcell $cell
    set name [lindex [cellname list childinst [cellname list self]] end]
    lassign [instance list abutment $name] a b c d
    set pins [dict create]
    dict for {pin rects} [s1::part_pins $cell] {
        foreach r $rects {
            lassign $r p q s t layer
            dict lappend pins $pin [list [expr {$p + $x}] [expr {$q + $y}] [expr {$s + $x}] \
                [expr {$t + $y}] $layer]
        }
    }
    return $pins
}

proc s1::top {} {
    variable out
    file mkdir $out
    snap internal

    s1::part_ota
    s1::part_res
    s1::part_caps

    load fe_stage1 -silent
    cellname filepath fe_stage1 $out

    gds write $out/fe_stage1.gds
}

if {![info exists ::s1_procs_only]} {
    if {[catch {s1::top} problem]} {
        puts stderr "fe_stage1 layout failed: $problem\n$::errorInfo"
        exit 1
    }
    exit 0
}
