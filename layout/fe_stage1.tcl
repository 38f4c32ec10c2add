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
}

# ---------------------------------------------------------------- C_f1 arrays

# Unit plates sit on the generator's own pitch of 9.45 um by 7.99 um, which keeps the 1.34 um that
# Magic asks between a MIM and any other plate. Columns 0 and 15 and rows 0 and 10 are the dummy ring.
proc s1::caps_x {i} { return [expr {4.125 + 9.45 * $i}] }
proc s1::caps_y {j} { return [expr {14.2 + 7.99 * $j}] }

# Bottom-plate nets run down each column on first metal, at these offsets from the unit's origin.
# They are spread about 2.3 um apart because a bit's node coupled to its array's B node leaves the
# bit partly on while it is switched off.
proc s1::caps_track {kind} {
    switch -- $kind {
        s { return 2.75 }
        4 { return 5.05 }
        3 { return 0.5 }
        default { return -2.0 }
    }
}

# first x from x0 up, on a 50 nm step, where a riser at every x + offset keeps clear of the tracks
proc s1::caps_clear {x0 offsets} {
    for {set n 0} {1} {incr n} {
        set x [expr {$x0 + 0.05 * $n}]
        set clear 1
        foreach offset $offsets {
            for {set i 1} {$i <= 14} {incr i} {
                foreach kind {s 4 3 0} {
                    set track [expr {[s1::caps_x $i] + [s1::caps_track $kind]}]
                    if {abs($x + $offset - $track) < 0.6} { set clear 0 }
                }
            }
        }
        if {$clear} { return $x }
    }
}

# bus heights below the first active row, metal2
proc s1::caps_bus {net} {
    set order {XP0 XP1 XP2 XP3 XP4 SN SP XN4 XN3 XN2 XN1 XN0}
    return [expr {21.2 - 1.0 * [lsearch $order $net]}]
}

# One n-well of switches, bits in the given order from x to the right. The sources share a metal2
# strap with a tap at each end, every drain goes out to a riser on the device's left and every gate
# up on its right. Returns the risers {net x y}, the gates {bit x y} and the well's right edge.
proc s1::caps_switches {side order x} {
    set devy 2.8
    set ys [expr {$devy - 0.75}]
    set yd [expr {$devy + 0.75}]
    set body [expr {$side eq "P" ? "SN" : "SP"}]
    set risers {}
    set gates {}

    # left tap, with the B node's riser
    set first [s1::caps_clear $x {-0.6 -1.245}]
    set tap1 [expr {$first - 1.745}]
    s1::tap ntap $tap1 [expr {$tap1 + 1.0}] $ys
    lappend risers [list $body [expr {$tap1 + 0.5}] $ys]

    # devices, first source column at first
    foreach k $order {
        set nf [expr {1 << $k}]
        set half [expr {$nf == 1 ? 0.22 : 0.24 * $nf}]
        set d [s1::dev sw$side$k sky130_fd_pr__pfet_01v8 [expr {$first + $half}] $devy \
            w 3.27 l 0.15 nf $nf guard 0]
        set cols [dict get $d sd]
        s1::strap $d 0 $ys
        s1::strap $d 1 $yd
        set xr [expr {[s1::cx [lindex $cols 0]] - 0.6}]
        s1::hw metal2 [expr {$xr - 0.19}] [s1::cx [lindex $cols 1]] $yd 0.4
        s1::via v1 $xr $yd
        lappend risers [list X$side$k $xr $yd]
        lassign [s1::gates $d right] yt yb xs
        lappend gates [list $k $xs $yt]
        set first [s1::caps_clear [expr {$xs + 1.2}] -0.6]
    }

    # right tap, source strap and well
    set tap2 [expr {$xs + 0.45}]
    s1::tap ntap $tap2 [expr {$tap2 + 1.0}] $ys
    foreach t [list $tap1 $tap2] {
        s1::via v1 [expr {$t + 0.5}] $ys
    }
    s1::hw metal2 [expr {$tap1 + 0.5}] [expr {$tap2 + 0.5}] $ys 0.4
    set edge [expr {$tap2 + 1.3}]
    s1::rect nwell [expr {$tap1 - 0.3}] [expr {$devy - 2.235}] $edge [expr {$devy + 2.235}]
    return [list $risers $gates $edge]
}

proc s1::part_caps {} {
    variable out
    load fe_stage1_caps -silent
    cellname filepath fe_stage1_caps $out

    # Active sites, top row first: s fixed part, 0 to 4 the bits, d dummy. Columns go in pairs to the
    # P array (top plates on OUTP, bottom plates on SN or on its bits' nodes) or to the N array.
    # Each N site is a P site turned by 180 degrees about the centre, so both arrays share a
    # centroid, and so do both copies of the fixed part and of bits 2 to 4.
    set sides PNNPPNNPPNNPPN
    set map {
        ss44s4ss4s44ss
        ss334s33s4ss33
        2244ss441122ss
        44ss33ssssss44
        sssdss00ssdsss
        44ssssss334444
        ss221144ssss22
        33ss4s33s433ss
        ss44s4ss4s44ss
    }
    set ncol [expr {[string length $sides] + 2}]
    set nrow [expr {[llength $map] + 2}]
    set ytop [expr {[s1::caps_y [expr {$nrow - 1}]] + 3.0}]

    # output buses below the array, OUTN on metal4 and OUTP on metal3
    set outn {5.1 7.1}
    set outp {7.6 9.6}

    # unit plates
    set tracks [dict create]
    for {set i 0} {$i < $ncol} {incr i} {
        set x [s1::caps_x $i]
        if {$i == 0} {
            set side P
        } elseif {$i == $ncol - 1} {
            set side N
        } else {
            set side [string index $sides [expr {$i - 1}]]
        }
        for {set j 0} {$j < $nrow} {incr j} {
            set y [s1::caps_y $j]
            s1::dev cap_${i}_$j sky130_fd_pr__cap_mim_m3_1 $x $y w 6.39 l 6.39
            set kind d
            if {$i > 0 && $i < $ncol - 1 && $j > 0 && $j < $nrow - 1} {
                set kind [string index [lindex $map [expr {$nrow - 2 - $j}]] [expr {$i - 1}]]
            }

            # dummy, bottom plate's contact column joined to the column's top plates
            if {$kind eq "d"} {
                s1::rect metal4 [expr {$x + 2.0}] [expr {$y - 3.8}] [expr {$x + 4.105}] \
                    [expr {$y - 3.25}]
                continue
            }

            # bottom plate down to its track
            if {$kind eq "s"} {
                set net [expr {$side eq "P" ? "SN" : "SP"}]
            } else {
                set net X$side$kind
            }
            set xv [expr {$x + 3.865}]
            set xt [expr {$x + [s1::caps_track $kind]}]
            s1::via v2 $xv $y
            s1::via v1 $xt $y
            s1::hw metal2 [expr {min($xv, $xt)}] [expr {max($xv, $xt)}] $y 0.4
            set key [list $net $xt]
            if {![dict exists $tracks $key] || [dict get $tracks $key] < $y} {
                dict set tracks $key $y
            }
        }

        # top plates of the column, one metal4 sheet down to its output bus
        if {$side eq "P"} {
            s1::rect metal4 [expr {$x - 3.73}] [lindex $outp 0] [expr {$x + 2.27}] $ytop
            s1::via v3 [expr {$x - 0.73}] [expr {([lindex $outp 0] + [lindex $outp 1]) / 2.0}] \
                5.6 1.6
        } else {
            s1::rect metal4 [expr {$x - 3.73}] [lindex $outn 0] [expr {$x + 2.27}] $ytop
        }
    }

    # switches
    lassign [s1::caps_switches P {4 3 2 1 0} 44.0] risers gates edge
    lassign [s1::caps_switches N {0 1 2 3 4} [expr {$edge + 3.9}]] risers_n gates_n
    lappend risers {*}$risers_n
    lappend gates {*}$gates_n

    # B node pins
    foreach {net x} {SN 133.5 SP 136.0} {
        lappend risers [list $net $x 0.6]
        s1::stack 1 3 $x 0.6
        s1::pin $net metal3 [expr {$x - 1.0}] 0 [expr {$x + 1.0}] 1.2
    }

    # tracks and risers onto the buses
    set span [dict create]
    dict for {key y} $tracks {
        lassign $key net x
        set yb [s1::caps_bus $net]
        s1::vw metal1 $x $yb $y 0.3
        s1::via v1 $x $yb
        dict lappend span $net $x
    }
    foreach riser $risers {
        lassign $riser net x y
        set yb [s1::caps_bus $net]
        s1::vw metal1 $x $y $yb 0.3
        s1::via v1 $x $yb
        dict lappend span $net $x
    }
    dict for {net xs} $span {
        set xs [lsort -real $xs]
        s1::hw metal2 [expr {[lindex $xs 0] - 0.19}] [expr {[lindex $xs end] + 0.19}] \
            [s1::caps_bus $net] 0.3
    }

    # gate lines under the output buses, down to their pins
    for {set k 0} {$k < 5} {incr k} {
        set yg [expr {7.9 - 0.6 * $k}]
        set xp [expr {1.5 + 1.6 * $k}]
        set xe $xp
        foreach gate $gates {
            lassign $gate bit x y
            if {$bit != $k} { continue }
            s1::vw metal1 $x $y $yg 0.3
            s1::via v1 $x $yg
            set xe [expr {max($xe, $x)}]
        }
        s1::hw metal2 [expr {$xp - 0.15}] [expr {$xe + 0.19}] $yg 0.3
        s1::vw metal2 $xp 0.6 $yg 0.3
        s1::via v2 $xp 0.6
        s1::pin C${k}B metal3 [expr {$xp - 0.5}] 0 [expr {$xp + 0.5}] 1.2
    }

    # output buses and pins
    s1::rect metal3 [expr {[s1::caps_x 0] - 3.73}] [lindex $outp 0] 141.5 [lindex $outp 1]
    s1::rect metal3 139.5 0 141.5 [lindex $outp 0]
    s1::pin OUTP metal3 139.5 0 141.5 1.2
    s1::rect metal4 [expr {[s1::caps_x 2] - 3.73}] [lindex $outn 0] \
        [expr {[s1::caps_x [expr {$ncol - 1}]] + 2.27}] [lindex $outn 1]
    s1::rect metal4 146.0 0 148.0 [lindex $outn 0]
    s1::pin OUTN metal4 146.0 0 148.0 1.2
}

# ---------------------------------------------------------------- top

proc s1::top {} {
    variable out
    file mkdir $out
    snap internal
    load fe_stage1 -silent
    cellname filepath fe_stage1 $out
}

if {![info exists ::s1_procs_only]} {
    s1::top
}
