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
# Magic writes a cell whose shapes all sit on the 10 nm grid at magscale 1 1, so the file's own
# scale is read first.
proc s1::mag_rects {file layer} {
    set f [open $file]
    set rects {}
    set cur ""
    set k [s1::mag_scale $file]
    while {[gets $f line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> l]} {
            set cur $l
        } elseif {$cur eq $layer && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            lappend rects [list [s1::um [expr {$a * $k}]] [s1::um [expr {$b * $k}]] \
                [s1::um [expr {$c * $k}]] [s1::um [expr {$d * $k}]]]
        }
    }
    close $f
    return $rects
}

# internal units (5 nm) per unit of a cell file
proc s1::mag_scale {file} {
    set f [open $file]
    set k 2
    while {[gets $f line] >= 0} {
        if {[regexp {^magscale (\d+) (\d+)} $line -> num den]} {
            set k [expr {2 * $num / $den}]
            break
        }
    }
    close $f
    return $k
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
        if {[regexp {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> p1 p2 p3 p4]} {
            set k [s1::mag_scale $file]
            set p1 [expr {$p1 * $k}]
            set p2 [expr {$p2 * $k}]
        }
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

# a vertical substrate tap strip at x from y1 to y2, contacts up to local interconnect only
proc s1::vtap {x y1 y2} {
    s1::rect psd [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
    s1::rect psc [expr {$x - 0.085}] [expr {$y1 + 0.12}] [expr {$x + 0.085}] [expr {$y2 - 0.12}]
    s1::rect locali [expr {$x - 0.17}] [expr {$y1 + 0.04}] [expr {$x + 0.17}] [expr {$y2 - 0.04}]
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
    # input pair units from left to right, bottom row first
    # P: XMINP (gate SPG, drain FOLDN)   N: XMINN (gate SNG, drain FOLDP)
    set quad {
        {P N N P}
        {N P P N}
    }

    load fe_stage1_ota -silent
    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8

    # vertical wires: signal corridors beside the core, then supplies and bias
    # The supply spines carry the whole stage from the bottom pins, so each is as wide as twice the
    # current at fast needs at 0.65 mA/um of first metal. The bias column left of them moves with
    # their width (dx).
    set xtail 32.0; set xfold 33.3; set xgate 34.6; set xcmg 35.7
    set wvss 8.0; set wvdd 7.6
    set xvss [expr {-35.6 - $wvss / 2}]
    set xvdd [expr {$xvss - $wvss / 2 - 0.6 - $wvdd / 2}]
    set dx [expr {$xvdd - $wvdd / 2 + 39.4}]
    set xvddr 37.0
    set xnbias [expr {-40.0 + $dx}]; set xvbp [expr {-40.8 + $dx}]; set xvbn [expr {-41.6 + $dx}]
    set xib [expr {-42.4 + $dx}]; set xnbiasd [expr {-43.2 + $dx}]
    set xcmtail 45.0; set xcma 45.8; set xcmo 46.6
    set xright 47.6
    set core 31.2

    # rows
    set ytap0 1.6; set ytail 2.5
    set ytap1 8.4; set yin0 9.8; set ytap2 19.3; set yin1 20.8; set yring 30.2
    set ywell 31.2; set ytap3 31.7; set ytop 32.6
    set ytap4 52.3; set ypc 53.2; set ywelltop 57.2; set youtp 57.4
    set ync 58.6; set ytap5 63.5

    # ---- taps
    # The input pair sits in a ring of substrate taps: the rows below, between and above its two
    # rows, and a contact strip on local interconnect up each side.
    foreach y [list $ytap0 $ytap1 $ytap2 $yring $ytap5] {
        s1::tap ptap -$core $core $y
        s1::hw metal2 $xvss $core $y 0.34
        s1::ota_drop $xvss $y $wvss 0.34
        s1::ota_vias [expr {-$core + 0.4}] [expr {$core - 0.4}] $y 0.06 0
    }
    foreach s {-1 1} {
        s1::vtap [expr {$s * 31.15}] [expr {$ytap1 - 0.25}] [expr {$yring + 0.25}]
    }
    foreach y [list $ytap0 $ytap1 $ytap2] {
        s1::tap ptap 38.2 44.4 $y
        s1::hw metal2 $core 44.4 $y 0.34
        s1::ota_vias 38.6 44.0 $y 0.06 0
    }
    s1::rect nwell -31.6 $ywell 44.2 $ywelltop
    foreach y [list $ytap3 $ytap4] {
        s1::tap ntap -$core $core $y
        s1::tap ntap 38.2 43.6 $y
        s1::hw metal2 $xvdd 43.6 $y 0.34
        s1::ota_drop $xvdd $y $wvdd 0.34
        s1::ota_drop $xvddr $y 1.0 0.34
        s1::ota_vias [expr {-$core + 0.4}] [expr {$core - 0.4}] $y 0.06 0
        s1::ota_vias 38.6 43.2 $y 0.06 0
    }

    # ---- tail
    set d [s1::dev xmtail $nfet 0 [expr {$ytail + 2.5}] w 5 l 0.5 nf 64 guard 0]
    set yg [lindex [s1::ota_gbar $d gb] 0]
    s1::ota_vias -25 25 $yg 0.06 0
    foreach {y net} {3.15 VSS 4.35 TAIL 5.55 VSS 6.75 TAIL} {
        if {$net eq "VSS"} {
            s1::ota_tie $d [s1::ota_cols $d 0] $y 1.0 $xvss 44.31
            s1::ota_drop $xvss $y $wvss 1.0
            s1::ota_sheet $xvss $wvss $y 1.0 44.31
        } else {
            s1::ota_tie $d [s1::ota_cols $d 1] $y 1.0 -$xtail $xtail
            s1::ota_drop -$xtail $y 1.0 1.0
            s1::ota_drop $xtail $y 1.0 1.0
        }
    }
    # NBIAS along the bottom, from the resistor to the CMFB tail
    set ynbias $yg
    s1::hw metal2 [expr {-47.6 + $dx}] 44.31 $ynbias 0.3
    s1::ota_drop $xnbias $ynbias 0.5 0.3

    # ---- input pair, common centroid, with dummies at the row ends
    set yrows [list $yin0 $yin1]
    set levels {{TAIL FOLDP FOLDN TAIL} {TAIL FOLDN FOLDP TAIL}}
    set glines {}
    foreach units $quad yd $yrows lv $levels r {0 1} {
        set nu [llength $units]
        set k [expr {120 / $nu}]
        set d [s1::dev xmin$r $nfet 0 [expr {$yd + 4}] w 8 l 0.15 nf 120 guard 0]
        set cols [dict get $d sd]
        # dummies, gate, source and drain on the tap between the rows
        foreach s {-1 1} {
            set e [s1::dev xmdum$r[expr {$s > 0}] $nfet [expr {$s * 29.87}] [expr {$yd + 4}] \
                w 8 l 0.15 nf 2 guard 0]
            set ec [dict get $e sd]
            set g0 [lindex [dict get $e gb] 0]
            set g1 [lindex [dict get $e gt] 0]
            set xa [expr {[lindex $ec 0 0] - 0.03}]
            set xb [expr {[lindex $ec end 2] + 0.03}]
            set ya [expr {[lindex $g0 1] - 0.03}]
            set yb [expr {[lindex $g1 3] + 0.03}]
            s1::rect metal1 $xa $ya $xb $yb
            if {$r == 0} {
                s1::rect metal1 $xa $yb $xb $ytap2
            } else {
                s1::rect metal1 $xa $ytap2 $xb $ya
            }
        }
        # drains and tail
        set i 0
        foreach net $lv {
            set y [expr {$yd + 0.91 + 2.0 * $i}]
            incr i
            if {$net eq "TAIL"} {
                s1::ota_tie $d [s1::ota_cols $d 0] $y 1.7 -$xtail $xtail
                s1::ota_drop -$xtail $y 1.0 1.7
                s1::ota_drop $xtail $y 1.0 1.7
                continue
            }
            set side [expr {$net eq "FOLDP" ? "N" : "P"}]
            set idx {}
            set j 0
            foreach u $units {
                if {$u eq $side} {
                    set x1 [s1::cx [lindex $cols [expr {$j * $k}]]]
                    set x2 [s1::cx [lindex $cols [expr {($j + 1) * $k}]]]
                    lappend idx {*}[s1::ota_cols $d 1 $x1 $x2]
                }
                incr j
            }
            set xs [lmap c $idx {s1::cx [lindex $cols $c]}]
            if {$net eq "FOLDP"} {
                s1::ota_tie $d $idx $y 1.7 -$xfold [expr {[tcl::mathfunc::max {*}$xs] + 0.13}]
                s1::ota_drop -$xfold $y 1.0 1.7
            } else {
                s1::ota_tie $d $idx $y 1.7 [expr {[tcl::mathfunc::min {*}$xs] - 0.13}] $xfold
                s1::ota_drop $xfold $y 1.0 1.7
            }
        }
        # gates: SPG on a line over the bars, SNG on a line 0.6 um further out
        foreach side {gb gt} dir {-1 1} {
            set pmax -100
            set nmin 100
            set j 0
            foreach u $units {
                set x1 [s1::cx [lindex $cols [expr {$j * $k}]]]
                set x2 [s1::cx [lindex $cols [expr {($j + 1) * $k}]]]
                lassign [s1::ota_gbar $d $side $x1 $x2] yb gx1 gx2
                set yl [expr {$yb + $dir * 0.6}]
                if {$u eq "P"} {
                    s1::ota_vias $gx1 $gx2 $yb 0.06 0
                    set pmax [expr {max($pmax, $gx2)}]
                } else {
                    set n [expr {max(1, int(($gx2 - $gx1) / 4.0))}]
                    for {set m 0} {$m <= $n} {incr m} {
                        set x [expr {$gx1 + ($gx2 - $gx1) * $m / double($n)}]
                        s1::vw metal1 $x $yb $yl 0.3
                        s1::via v1 $x $yl 0.26 0.26 0.06 0.06
                    }
                    set nmin [expr {min($nmin, $gx1)}]
                }
                incr j
            }
            s1::hw metal2 [expr {-$xgate - 0.3}] [expr {$pmax + 0.2}] $yb 0.3
            s1::hw metal2 [expr {$nmin - 0.2}] [expr {$xgate + 0.3}] $yl 0.3
            s1::ota_drop -$xgate $yb 0.6 0.3
            s1::ota_drop $xgate $yl 0.6 0.3
            lappend glines $yb $yl
        }
    }
    set ytailtop [expr {$yin1 + 6.91}]
    foreach s {-1 1} {
        s1::vw metal1 [expr {$s * $xtail}] 3.85 [expr {$ytailtop + 0.85}] 1.0
    }
    set yspg [lindex $glines end-1]
    set ysng [lindex $glines end]

    # ---- top sources: CMFB-controlled inside, fixed outside, both halves mirrored
    set tops {}
    foreach s {-1 1} h {p n} {
        lappend tops [s1::dev xmtopc$h $pfet [expr {$s * 7.245}] [expr {$ytop + 9.4}] \
            w 17.5 l 0.5 nf 16 guard 0]
        lappend tops [s1::dev xmtop$h $pfet [expr {$s * 22.515}] [expr {$ytop + 9.4}] \
            w 18.8 l 0.5 nf 20 guard 0]
    }
    set yib [expr {$ytop - 0.32}]
    set ycmg [expr {$ytop + 0.65 + 17.5 + 0.32}]
    foreach {dc dt} $tops s {-1 1} {
        lassign [s1::ota_gbar $dc gt] y gx1 gx2
        s1::ota_vias $gx1 $gx2 $y 0.06 0
        lassign [s1::ota_gbar $dt gb] y gx1 gx2
        s1::ota_vias $gx1 $gx2 $y 0.06 0
        set y0 [expr {$ytop + 0.65 + 0.06}]
        set pitch [expr {(17.38 - 2.6) / 5.0}]
        for {set i 0} {$i < 6} {incr i} {
            set y [expr {$y0 + 1.3 + $i * $pitch}]
            if {$i % 2 == 0} {
                s1::ota_tie $dc [s1::ota_cols $dc 0] $y 2.6 $xvdd $xvddr
                s1::ota_tie $dt [s1::ota_cols $dt 0] $y 2.6 $xvdd $xvddr
                if {$s < 0} {
                    s1::ota_drop $xvdd $y $wvdd 2.6
                    s1::ota_drop $xvddr $y 1.0 2.6
                }
            } else {
                set xe [expr {$s * 0.85}]
                s1::ota_tie $dc [s1::ota_cols $dc 1] $y 2.6 [expr {$s * $xfold}] $xe
                s1::ota_tie $dt [s1::ota_cols $dt 1] $y 2.6 [expr {$s * $xfold}] $xe
                s1::ota_drop [expr {$s * $xfold}] $y 1.0 2.6
            }
        }
    }
    s1::hw metal2 $xib 31.0 $yib 0.3
    s1::ota_drop $xib $yib 0.5 0.3
    s1::hw metal2 -13.8 [expr {$xcmg + 0.3}] $ycmg 0.3
    s1::ota_drop $xcmg $ycmg 0.6 0.3

    # ---- PMOS cascodes
    set yfold [expr {$ypc + 0.81}]
    set yout [expr {$ypc + 2.79}]
    foreach s {-1 1} h {p n} {
        set d [s1::dev xmpc$h $pfet [expr {$s * 15.325}] [expr {$ypc + 1.8}] \
            w 3.6 l 0.15 nf 60 guard 0]
        lassign [s1::gates $d [expr {$s < 0 ? "left" : "right"}]] yt yb
        s1::ota_vias [expr {$s < 0 ? -29.6 : 1.0}] [expr {$s < 0 ? -1.0 : 29.6}] $yb 0.06 0
        s1::ota_tie $d [s1::ota_cols $d 0] $yfold 1.5 [expr {$s * $xfold}] [expr {$s * 0.85}]
        s1::ota_drop [expr {$s * $xfold}] $yfold 1.0 1.5
        s1::ota_tie $d [s1::ota_cols $d 1] $yout 1.5 [expr {$s * $xtail}] [expr {$s * 0.85}]
        s1::ota_drop [expr {$s * $xtail}] $yout 1.0 1.5
    }
    set yvbp $yb
    s1::hw metal2 $xvbp 29.8 $yvbp 0.3
    s1::ota_drop $xvbp $yvbp 0.5 0.3
    foreach s {-1 1} {
        s1::vw metal1 [expr {$s * $xfold}] [expr {$yin0 + 2.91 - 0.85}] [expr {$yfold + 0.75}] 1.0
    }

    # ---- NMOS cascodes and sinks
    set yvss5 [expr {$ync + 0.585}]
    set ysink [expr {$ync + 2.0}]
    set yout5 [expr {$ync + 3.415}]
    foreach s {-1 1} h {p n} {
        set k [s1::dev xmsink$h $nfet [expr {$s * 10.225}] [expr {$ync + 2}] \
            w 4 l 0.5 nf 24 guard 0]
        set c [s1::dev xmnc$h $nfet [expr {$s * 22.895}] [expr {$ync + 2}] \
            w 4 l 0.15 nf 10 guard 0]
        lassign [s1::ota_gbar $k gb] y gx1 gx2
        s1::ota_vias $gx1 $gx2 $y 0.06 0
        lassign [s1::gates $c [expr {$s < 0 ? "left" : "right"}]] yt
        lassign [s1::ota_gbar $c gt] y gx1 gx2
        s1::ota_vias $gx1 $gx2 $y 0.06 0
        s1::ota_tie $k [s1::ota_cols $k 0] $yvss5 1.05 $xvss 19.85
        set ends [list [expr {$s * 25.44}] [expr {$s * 0.6}]]
        s1::ota_tie $k [s1::ota_cols $k 1] $ysink 1.05 {*}$ends
        s1::ota_tie $c [s1::ota_cols $c 0] $ysink 1.05 {*}$ends
        s1::ota_tie $c [s1::ota_cols $c 1] $yout5 1.05 [expr {$s * $xtail}] [expr {$s * 20.35}]
        s1::ota_drop [expr {$s * $xtail}] $yout5 1.0 1.05
        s1::vw metal1 [expr {$s * $xtail}] [expr {$yout - 0.75}] [expr {$yout5 + 0.525}] 1.0
    }
    s1::ota_drop $xvss $yvss5 $wvss 1.05
    s1::ota_sheet $xvss $wvss $yvss5 1.05 19.85
    set ynb5 [expr {$ync - 0.275}]
    set yvbn [expr {$ync + 4.275}]
    s1::hw metal2 $xnbias 19.85 $ynb5 0.3
    s1::ota_drop $xnbias $ynb5 0.5 0.3
    s1::hw metal2 $xvbn 25.44 $yvbn 0.3
    s1::ota_drop $xvbn $yvbn 0.5 0.3

    # outputs to the right edge
    s1::hw metal2 -$xtail $xright $youtp 1.0
    s1::ota_drop -$xtail $youtp 1.0 1.0
    s1::hw metal2 $xtail $xright $yout5 1.05
    s1::via v2 [expr {$xright - 0.5}] $youtp 0.5 0.7
    s1::via v2 [expr {$xright - 0.5}] $yout5 0.5 0.7
    s1::pin OUTP metal3 [expr {$xright - 1}] [expr {$youtp - 1}] $xright [expr {$youtp + 1}]
    s1::pin OUTN metal3 [expr {$xright - 1}] [expr {$yout5 - 1}] $xright [expr {$yout5 + 1}]

    # ---- CMFB: tail, pair, loads
    set d [s1::dev xmcmt $nfet 41.005 [expr {$ytail + 2}] w 4 l 0.5 nf 8 guard 0]
    lassign [s1::ota_gbar $d gb] y gx1 gx2
    s1::ota_vias $gx1 $gx2 $y 0.06 0
    s1::ota_tie $d [s1::ota_cols $d 0] 3.15 1.0 37.7 44.31
    s1::ota_tie $d [s1::ota_cols $d 0] 5.55 1.0 37.7 44.31
    s1::ota_tie $d [s1::ota_cols $d 1] 4.35 1.0 37.7 $xcmtail
    s1::ota_drop $xcmtail 4.35 0.5 1.0

    set ms [s1::dev xmcms $nfet 39.755 [expr {$yin0 + 2.5}] w 5 l 0.15 nf 4 guard 0]
    set mr [s1::dev xmcmr $nfet 42.405 [expr {$yin0 + 2.5}] w 5 l 0.15 nf 4 guard 0]
    lassign [s1::gates $ms left] ysense
    lassign [s1::gates $mr right] yt yvcm
    set ycmt [expr {$yin0 + 0.8}]
    set ycma [expr {$yin0 + 2.5}]
    set ycmo [expr {$yin0 + 4.2}]
    s1::ota_tie $ms [s1::ota_cols $ms 0] $ycmt 1.1 38.6 $xcmtail
    s1::ota_tie $mr [s1::ota_cols $mr 0] $ycmt 1.1 38.6 $xcmtail
    s1::ota_drop $xcmtail $ycmt 0.5 1.1
    s1::ota_tie $ms [s1::ota_cols $ms 1] $ycma 1.1 39.0 $xcma
    s1::ota_drop $xcma $ycma 0.5 1.1
    s1::ota_tie $mr [s1::ota_cols $mr 1] $ycmo 1.1 41.6 $xcmo
    s1::ota_drop $xcmo $ycmo 0.5 1.1
    s1::vw metal1 $xcmtail 3.85 [expr {$ycmt + 0.55}] 0.5

    # sense and reference gates to the right edge
    set xg [s1::cx [lindex [dict get $ms gt] 0]]
    s1::via v1 $xg $ysense 0.26 0.26 0.06 0
    s1::hw metal2 [expr {$xg - 0.2}] $xright $ysense 0.3
    set xg [s1::cx [lindex [dict get $mr gb] end]]
    s1::via v1 $xg $yvcm 0.26 0.26 0.06 0
    s1::hw metal2 [expr {$xg - 0.2}] $xright $yvcm 0.3
    foreach {name y} [list CMSENSE $ysense VCM1 $yvcm] {
        s1::via v2 [expr {$xright - 0.5}] $y 0.5 0.28
        s1::pin $name metal3 [expr {$xright - 1}] [expr {$y - 0.5}] $xright [expr {$y + 0.5}]
    }

    set la [s1::dev xmcmla $pfet 40.895 [expr {$ytop + 3.75}] w 7.5 l 0.5 nf 6 guard 0]
    set lb [s1::dev xmcmlb $pfet 40.895 [expr {$ytop + 8.8 + 3.75}] w 7.5 l 0.5 nf 6 guard 0]
    foreach d [list $la $lb] net {CMA CMO} x [list $xcma $xcmo] {
        set yd [expr {[s1::cy [lindex [dict get $d sd] 0]] - 3.75}]
        foreach y [list [expr {$yd + 1.2}] [expr {$yd + 6.3}]] {
            s1::ota_tie $d [s1::ota_cols $d 0] $y 2.0 $xvddr 43.4
            s1::ota_drop $xvddr $y 1.0 2.0
        }
        set y [expr {$yd + 3.75}]
        s1::ota_tie $d [s1::ota_cols $d 1] $y 2.0 38.6 $x
        s1::ota_drop $x $y 0.5 2.0
        lassign [s1::ota_gbar $d gt] y gx1 gx2
        s1::ota_vias $gx1 $gx2 $y 0.06 0
        s1::hw metal2 [expr {$gx1 - 0.2}] $x $y 0.3
        s1::ota_drop $x $y 0.5 0.3
        if {$net eq "CMA"} { set ycma2 $y } else { set ycmo2 $y }
    }
    s1::vw metal1 $xcma [expr {$ycma - 0.55}] [expr {$ycma2 + 0.15}] 0.5
    s1::vw metal1 $xcmo 0.3 [expr {$ycmo2 + 0.15}] 0.5
    s1::vw metal1 $xvddr [expr {$ytap3 - 0.17}] [expr {$ytap4 + 0.17}] 1.0

    # ---- bias: resistor, NMOS diodes and mirrors, PMOS mirrors from IB
    set xb [expr {-45.0 + $dx}]
    set r [s1::dev xrnf sky130_fd_pr__res_high_po_0p35 [expr {-47.6 + $dx}] 16.51 l 25.8635 guard 0]
    set yhead [s1::cy [lindex [dict get $r all] end]]
    s1::via v1 [expr {-47.6 + $dx}] $yhead 0.26 0.26
    s1::hw metal2 [expr {-47.6 + $dx}] $xnbiasd $yhead 0.38
    s1::ota_drop $xnbiasd $yhead 0.4 0.38
    s1::via v1 [expr {-47.6 + $dx}] $ynbias 0.26 0.26
    s1::ota_drop $xnbias $ynbias 0.5 0.3

    foreach y {3.4 13.7} {
        s1::tap ptap [expr {-46.2 + $dx}] [expr {-44.0 + $dx}] $y
        s1::hw metal2 [expr {-45.8 + $dx}] $xvss $y 0.34
        s1::ota_vias [expr {-45.6 + $dx}] [expr {-44.4 + $dx}] $y 0.06 0
        s1::ota_drop $xvss $y $wvss 0.34
    }
    # VBN diode, 0.7/2: drain and gate joined beside the contact column
    set d [s1::dev xmnvd $nfet $xb 5.0 w 0.7 l 2 nf 1 guard 0]
    lassign [dict get $d sd] c0 c1
    s1::ota_tie $d 0 5.0 0.38 [s1::cx $c0] $xvss
    s1::ota_drop $xvss 5.0 $wvss 0.38
    lassign [s1::ota_gbar $d gt] y
    s1::rect metal1 [expr {[lindex $c1 0] - 0.2}] 5.2 [expr {[lindex $c1 2] + 0.03}] [expr {$y + 0.115}]
    s1::via v1 $xb $y 0.26 0.26 0.06 0
    s1::hw metal2 $xb $xvbn $y 0.3
    s1::ota_drop $xvbn $y 0.5 0.3
    # NBIASD diode and the VBP sink
    foreach inst {xmnnb xmnvp} yd {7.0 10.6} dnet [list $xnbiasd $xvbp] gnet [list $xnbiasd $xnbias] {
        set d [s1::dev $inst $nfet $xb [expr {$yd + 1}] w 2 l 0.5 nf 2 guard 0]
        s1::ota_tie $d {0 2} [expr {$yd + 0.5}] 0.8 [expr {-45.9 + $dx}] $xvss
        s1::ota_drop $xvss [expr {$yd + 0.5}] 1.6 0.8
        s1::ota_tie $d 1 [expr {$yd + 1.5}] 0.8 $xb $dnet
        s1::ota_drop $dnet [expr {$yd + 1.5}] 0.4 0.8
        lassign [s1::ota_gbar $d gt] y
        s1::via v1 $xb $y 0.26 0.26 0.06 0
        s1::hw metal2 $xb $gnet $y 0.3
        s1::ota_drop $gnet $y 0.4 0.3
    }

    s1::rect nwell [expr {-46.5 + $dx}] 33.2 [expr {-43.5 + $dx}] 54.5
    foreach y {33.9 53.8} {
        s1::tap ntap [expr {-46.0 + $dx}] [expr {-44.0 + $dx}] $y
        s1::hw metal2 [expr {-45.8 + $dx}] $xvdd $y 0.34
        s1::ota_vias [expr {-45.6 + $dx}] [expr {-44.4 + $dx}] $y 0.06 0
        s1::ota_drop $xvdd $y $wvdd 0.34
    }
    foreach inst {xmpib xmpnb xmpvn} yd {35.0 40.2 45.4} dnet [list $xib $xnbiasd $xvbn] {
        set d [s1::dev $inst $pfet $xb [expr {$yd + 2}] w 4 l 0.5 nf 2 guard 0]
        s1::ota_tie $d {0 2} [expr {$yd + 0.8}] 1.2 [expr {-46.1 + $dx}] $xvdd
        s1::ota_drop $xvdd [expr {$yd + 0.8}] 1.6 1.2
        s1::ota_tie $d 1 [expr {$yd + 2.8}] 1.2 $xb $dnet
        s1::ota_drop $dnet [expr {$yd + 2.8}] 0.4 1.2
        lassign [s1::ota_gbar $d gt] y
        s1::via v1 $xb $y 0.26 0.26 0.06 0
        s1::hw metal2 $xb $xib $y 0.3
        s1::ota_drop $xib $y 0.5 0.3
    }
    set d [s1::dev xmpvd $pfet $xb 51.5 w 1.8 l 0.5 nf 2 guard 0]
    s1::ota_tie $d {0 2} 51.05 0.7 [expr {-46.1 + $dx}] $xvdd
    s1::ota_drop $xvdd 51.05 $wvdd 0.7
    s1::ota_tie $d 1 51.95 0.7 $xb $xvbp
    s1::ota_drop $xvbp 51.95 0.5 0.7
    lassign [s1::ota_gbar $d gt] y
    s1::via v1 $xb $y 0.26 0.26 0.06 0
    s1::hw metal2 $xb $xvbp $y 0.3
    s1::ota_drop $xvbp $y 0.5 0.3

    # ---- vertical wires and bottom pins
    s1::vw metal1 -$xgate 0.3 [expr {$yspg + 0.15}] 0.6
    s1::vw metal1 $xgate 0.3 [expr {$ysng + 0.15}] 0.6
    s1::vw metal1 $xcmg 0.3 [expr {$ycmg + 0.15}] 0.6
    s1::vw metal1 $xvss 0.1 [expr {$ytap5 + 0.17}] $wvss
    s1::vw metal1 $xvdd 0.1 [expr {53.8 + 0.17}] $wvdd
    s1::vw metal1 $xnbias [expr {$ynbias - 0.15}] [expr {$ynb5 + 0.15}] 0.5
    s1::vw metal1 $xvbp 11.7 [expr {max($y, $yvbp) + 0.15}] 0.5
    s1::vw metal1 $xvbn 5.4 [expr {$yvbn + 0.15}] 0.5
    s1::vw metal1 $xib 0.3 49.9 0.5
    s1::vw metal1 $xnbiasd 8.1 43.4 0.4
    foreach {name x w xp} [list SPG -$xgate 0.6 -34.4 SNG $xgate 0.6 34.6 CMG $xcmg 0.6 35.9 \
            CMO $xcmo 0.5 $xcmo IB $xib 0.5 $xib] {
        s1::via v1 $x 0.6 [expr {$w - 0.12}] 0.4
        s1::via v2 $x 0.6 [expr {$w - 0.12}] 0.4
        s1::pin $name metal3 [expr {$xp - 0.5}] 0 [expr {$xp + 0.5}] 1.0
    }
    # supply pins as wide as their spines, the cut arrays inside the pin
    foreach {name x w} [list VSS $xvss $wvss VDD $xvdd $wvdd] {
        s1::via v1 $x 0.5 [expr {$w - 0.12}] 0.6 0.06 0
        s1::via v2 $x 0.5 [expr {$w - 0.12}] 0.6 0.06 0
        s1::pin $name metal3 [expr {$x - $w / 2}] 0 [expr {$x + $w / 2}] 1.0
    }
}

# indices of a device's contact columns of one parity whose centres lie within x1..x2
proc s1::ota_cols {d parity {x1 -1e9} {x2 1e9}} {
    set idx {}
    set cols [dict get $d sd]
    for {set i $parity} {$i < [llength $cols]} {incr i 2} {
        set x [s1::cx [lindex $cols $i]]
        if {$x >= $x1 && $x <= $x2} { lappend idx $i }
    }
    return $idx
}

# metal2 strap at height y, w tall, from xa to xb, with a via1 on each listed contact column
proc s1::ota_tie {d idx y w xa xb} {
    set cols [dict get $d sd]
    foreach i $idx {
        s1::via v1 [s1::cx [lindex $cols $i]] $y 0.26 [expr {max(0.26, $w - 0.12)}] 0 0.06
    }
    s1::hw metal2 $xa $xb $y $w
}

# via1 where a horizontal metal2 wire, h tall, meets a vertical metal1 wire, w wide
proc s1::ota_drop {x y w h} {
    s1::via v1 $x $y [expr {max(0.26, $w - 0.12)}] [expr {max(0.26, $h - 0.12)}]
}

# Third metal over a supply strap of second metal at height y, h tall, from a spine at x (w wide) out
# to xb, with via2 over the spine's drop and stitches about every 4 um. The tail and the sinks draw
# more at fast than a strap of second metal alone is rated for.
proc s1::ota_sheet {x w y h xb} {
    s1::via v2 $x $y [expr {$w - 0.12}] [expr {$h - 0.12}] 0.06 0
    s1::hw metal3 [expr {$x - $w / 2.0}] $xb $y $h
    set x1 [expr {$x + $w / 2.0 + 2.0}]
    set x2 [expr {$xb - 0.6}]
    set n [expr {max(1, int(($x2 - $x1) / 4.0))}]
    for {set i 0} {$i <= $n} {incr i} {
        s1::via v2 [expr {$x1 + ($x2 - $x1) * $i / double($n)}] $y 1.0 [expr {$h - 0.12}] 0.06 0
    }
}

# first-metal bar through the gate contacts on one side (gt or gb) whose centres lie within x1..x2,
# as tall as the generator's pads; returns its height and the first and last contact centres
proc s1::ota_gbar {d side {x1 -1e9} {x2 1e9}} {
    set sel {}
    foreach g [dict get $d $side] {
        if {[s1::cx $g] >= $x1 && [s1::cx $g] <= $x2} { lappend sel $g }
    }
    set ya [expr {[lindex $sel 0 1] - 0.03}]
    set yb [expr {[lindex $sel 0 3] + 0.03}]
    s1::rect metal1 [expr {[lindex $sel 0 0] - 0.06}] $ya [expr {[lindex $sel end 2] + 0.06}] $yb
    return [list [expr {($ya + $yb) / 2.0}] [s1::cx [lindex $sel 0]] [s1::cx [lindex $sel end]]]
}

# via1s about every 2 um along a first-metal bar at height y from x1 to x2
proc s1::ota_vias {x1 x2 y ex ey} {
    set n [expr {max(1, int(($x2 - $x1) / 2.0))}]
    for {set i 0} {$i <= $n} {incr i} {
        s1::via v1 [expr {$x1 + ($x2 - $x1) * $i / double($n)}] $y 0.26 0.26 $ex $ey
    }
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
    # The summing nodes' switches are split in halves, one tub tied to SN and one to SP, so that the
    # tubs' capacitance to the substrate loads both nodes alike.
    set tubout [s1::res_tub res_mo $keep $keep 4 12]
    set xtubsum [expr {ceil(([dict get $tubout x2] + 6.3) * 20.0) / 20.0}]
    set tubsum [s1::res_tub res_ms $xtubsum $keep 2 10]
    set xtubsp [expr {ceil(([dict get $tubsum x2] + 6.3) * 20.0) / 20.0}]
    set tubsp [s1::res_tub res_mp $xtubsp $keep 2 10]
    set xsn [expr {[dict get $tubsp xend] + 0.7}]
    set xsp [expr {$xsn + 0.8}]
    set xvss [expr {[dict get $tubsp x2] + $keep - 0.3}]

    # channels
    set xgap [expr {([dict get $tubout x2] + $xtubsum) / 2.0}]
    set xinn [expr {$xgap - 0.75}]
    set xinp [expr {$xgap + 0.75}]
    set xoutp [expr {$xinn - 3.4}]
    set xoutn [expr {$xoutp - 1.0}]

    # resistor arrays, two series strips per resistor as in the schematic
    set ymid [expr {[dict get $tubout y2] + 1.1}]
    set yarray [expr {$ymid + 0.9}]
    set sense [s1::res_row res_rcm sky130_fd_pr__res_high_po_0p35 \
        [expr {$xoutn - 5.6}] $yarray 20.49 0.83]
    set input [s1::res_row res_rin sky130_fd_pr__res_high_po_1p41 \
        [expr {$xinp + 1.4}] $yarray 5.29 1.89]
    set yfeedback [expr {[lindex [dict get $input box] 3] + 1.0}]
    set feedback [s1::res_row res_rf sky130_fd_pr__res_high_po_1p41 \
        [expr {$xinp + 1.4}] $yfeedback 8.55 1.89]
    set yupper [expr {max([lindex [dict get $sense box] 3], [lindex [dict get $feedback box] 3]) + 0.85}]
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

    # SN and SP verticals, each tub's upper taps out to its own node
    # The SN tub's tie crosses the SP tub on metal2, and the SP tub's crosses SN's vertical on metal1.
    s1::vw metal2 $xsn [dict get $tubsum yhighstop] $youtn 0.3
    s1::vw metal2 $xsp 0.8 $youtp 0.3
    set ytie [dict get $tubsum ytaptop]
    set xt [expr {[dict get $tubsum xtapend] - 0.3}]
    s1::via v1 $xt $ytie
    s1::hw metal2 [expr {$xt - 0.15}] [expr {$xsn + 0.15}] $ytie 0.3
    s1::via v1 $xsp $ytie
    s1::hw metal1 [dict get $tubsp xtapend] $xsp $ytie 0.34

    # tub straps out to the verticals
    set xstart [dict get $tubout xstart]
    set xend [dict get $tubsum xend]
    foreach y [dict get $tubout high] { s1::hw metal2 [expr {$xoutpleft - 0.15}] $xstart $y 0.5 }
    foreach y [dict get $tubout low] { s1::hw metal2 [expr {$xoutnleft - 0.15}] $xstart $y 0.5 }
    foreach y [dict get $tubsum high] { s1::hw metal2 $xend [expr {$xsn + 0.15}] $y 0.5 }
    foreach y [dict get $tubsum low] { s1::hw metal2 $xend [expr {$xsp + 0.15}] $y 0.5 }

    # VCM1 to the output tub through four strips in series
    # An output driven a diode drop below VCM1 forward-biases the tub's p-well, and the divider must
    # not carry that current.
    set well [s1::res_chain res_rw sky130_fd_pr__res_high_po_0p35 34.5 $yarray 20.49 0.83 4]
    set bottom [dict get $well bottom]
    set top [dict get $well top]
    s1::res_join [lindex $top 0] [lindex $top 1]
    s1::res_join [lindex $bottom 1] [lindex $bottom 2]
    s1::res_join [lindex $top 2] [lindex $top 3]
    set yvcm [dict get $tubout ytapbottom]
    set ytrackv [expr {$ymid - 0.5}]
    set ytrackw [expr {$ymid - 1.5}]
    s1::pin VCM1 metal3 0 [expr {$yvcm - 0.5}] 1.0 [expr {$yvcm + 0.5}]
    s1::vw metal3 0.5 [expr {$yvcm - 0.5}] [expr {$ytrackv + 0.2}] 0.4
    set xv [s1::cx [lindex $bottom 0]]
    s1::hw metal3 0.3 [expr {$xv + 0.2}] $ytrackv 0.4
    set xw [s1::cx [lindex $bottom 3]]
    set xtie [dict get $tubout xtie]
    set ytie [dict get $tubout ytaptop]
    s1::stack 1 3 $xtie $ytie
    s1::vw metal3 $xtie $ytie [expr {$ytrackw + 0.2}] 0.4
    s1::hw metal3 [expr {$xtie - 0.2}] [expr {$xw + 0.2}] $ytrackw 0.4
    foreach x [list $xv $xw] y [list $ytrackv $ytrackw] h [list [lindex $bottom 0] [lindex $bottom 3]] {
        set yh [s1::res_track $h M]
        s1::vw metal3 $x [expr {$y - 0.2}] $yh 0.4
        s1::stack 1 3 $x $yh
    }

    # reset gates down to the bottom band
    set drops [list [dict get $tubout gaten] $yreset [dict get $tubsum gaten] $yreset \
        [dict get $tubsp gaten] $yreset [dict get $tubout gatep] $yresetb \
        [dict get $tubsum gatep] $yresetb [dict get $tubsp gatep] $yresetb]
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
    s1::hw metal1 $xresetl [lindex [dict get $tubsp gaten] 0] $yreset 0.3
    s1::hw metal1 $xresetbl [lindex [dict get $tubsp gatep] 0] $yresetb 0.3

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

    # summing nodes down to the bottom edge for their links to the pair's gates
    # SP comes down on its own vertical, SN on metal3 right of it.
    s1::via v2 $xsp 0.8
    s1::pin SP metal3 [expr {$xsp - 0.5}] 0 [expr {$xsp + 0.5}] 1.0
    set xsn3 [expr {$xsp + 1.3}]
    set ysn3 [expr {[dict get $tubsum yhighstop] + 1.5}]
    s1::via v2 $xsn $ysn3
    s1::hw metal3 [expr {$xsn - 0.2}] [expr {$xsn3 + 0.5}] $ysn3 0.4
    s1::vw metal3 $xsn3 0 [expr {$ysn3 + 0.2}] 1.0
    s1::pin SN metal3 [expr {$xsn3 - 0.5}] 0 [expr {$xsn3 + 0.5}] 1.0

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
    return [s1::res_chain $inst $gen $x $y $l $pitch 6]
}

# A row of count strips from one generator instance, the leftmost strip centred on x and the row's
# bottom at y. Returns the heads (contacts) along the bottom and the top, each sorted from left to
# right, and the box.
proc s1::res_chain {inst gen x y l pitch count} {
    set d [s1::dev $inst $gen [expr {$x + ($count - 1) / 2.0 * $pitch}] 0 l $l nx $count guard 0]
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

# A reset switch pair in a deep n-well tub whose lower left corner is at x y. The NMOS (nn fingers of
# 10/0.15) sits in the isolated p-well hole at the left, the PMOS (nf fingers of 10/0.15) in the
# n-well ring to its right, and taps tie hole and ring together. Both devices have their sources
# strapped at the two upper heights and their drains at the two lower ones.
proc s1::res_tub {name x y nn nf} {
    set yc [expr {$y + 7.6}]
    set y2 [expr {$y + 15.2}]
    set hx1 [expr {$x + 1.05}]
    set hx2 [expr {$x + 4.25}]
    set hy1 [expr {$yc - 6.55}]
    set hy2 [expr {$yc + 6.55}]

    # devices
    set n [s1::dev ${name}n sky130_fd_pr__nfet_01v8 [expr {$x + 2.65}] $yc \
        w 10 l 0.15 nf $nn guard 0]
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
            w 2.42 l 0.15 nf $nf guard 0]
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
            # the plate is drawn 0.445 um right of the column's origin, so that its contact column to
            # the bottom plate stays where the wiring expects it
            s1::dev cap_${i}_$j sky130_fd_pr__cap_mim_m3_1 [expr {$x + 0.445}] $y w 5.50 l 5.50
            set kind d
            if {$i > 0 && $i < $ncol - 1 && $j > 0 && $j < $nrow - 1} {
                set kind [string index [lindex $map [expr {$nrow - 2 - $j}]] [expr {$i - 1}]]
            }

            # dummy, bottom plate's contact column joined to the column's top plates
            if {$kind eq "d"} {
                s1::rect metal4 [expr {$x + 2.0}] [expr {$y - 3.8}] [expr {$x + 4.105}] \
                    [expr {$y - 2.85}]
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

# pins of a part cell, read back from its written cell: a dict of name -> list of rectangles (um)
proc s1::part_pins {cell} {
    variable out
    cellname filepath $cell [file normalize $out]
    writeall force $cell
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

# place a part cell with the lower left corner of its bounding box at x y; returns its pins there
proc s1::place {cell inst x y} {
    load $cell
    select top cell
    lassign [lmap v [box values] {s1::um $v}] cx1 cy1
    load fe_stage1
    box values [s1::iu $x] [s1::iu $y] [s1::iu $x] [s1::iu $y]
    getcell $cell
    identify $inst
    select clear
    set dx [expr {$x - $cx1}]
    set dy [expr {$y - $cy1}]
    set pins [dict create]
    dict for {pin rects} [s1::part_pins $cell] {
        foreach r $rects {
            lassign $r p q s t layer
            dict lappend pins $pin [list [expr {$p + $dx}] [expr {$q + $dy}] [expr {$s + $dx}] \
                [expr {$t + $dy}] $layer]
        }
    }
    return $pins
}

# one pin's rectangle: the first of its name, or the one nearest a side (left right bottom top)
proc s1::pinrect {pins name {side ""}} {
    set rects [dict get $pins $name]
    if {$side eq ""} { return [lindex $rects 0] }
    set key [dict get {left 0 bottom 1 right 2 top 3} $side]
    set order [expr {$side in {left bottom} ? "-increasing" : "-decreasing"}]
    return [lindex [lsort -real $order -index $key $rects] 0]
}

# From a pin on the right edge of one part to a pin on the left edge of another: metal3 out to a
# metal4 jog at x, metal3 in again.
proc s1::jog {from to x w} {
    set ya [s1::cy $from]
    set yb [s1::cy $to]
    s1::hw metal3 [lindex $from 0] [expr {$x + $w / 2.0}] $ya $w
    s1::hw metal3 [expr {$x - $w / 2.0}] [lindex $to 2] $yb $w
    s1::via v3 $x $ya [expr {$w - 0.12}] [expr {$w - 0.12}]
    s1::via v3 $x $yb [expr {$w - 0.12}] [expr {$w - 0.12}]
    s1::vw metal4 $x [expr {min($ya, $yb) - $w / 2.0}] [expr {max($ya, $yb) + $w / 2.0}] $w
}

# a port of the top cell on a part's pin: the same metal drawn again in the top cell and labelled
proc s1::toppin {pins name {side ""}} {
    lassign [s1::pinrect $pins $name $side] x1 y1 x2 y2 layer
    s1::pin $name $layer $x1 $y1 $x2 $y2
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

    # OTA at the left, resistors and switches right of it across a routing channel, arrays above
    set ota [s1::place fe_stage1_ota ota 0 0]
    lassign [s1::pinrect $ota OUTP right] -> -> ota_right
    set res [s1::place fe_stage1_res res [expr {$ota_right + 11.0}] 0]

    # OTA to resistors
    set x [expr {$ota_right + 1.5}]
    foreach {net w} {OUTN 2.0 OUTP 2.0 CMSENSE 1.0 VCM1 1.0} {
        s1::jog [s1::pinrect $ota $net right] [s1::pinrect $res $net left] $x $w
        set jx($net) $x
        set x [expr {$x + $w + 0.6}]
    }

    # arrays above both, clear of the OTA's n-wells
    lassign [s1::pinrect $ota OUTN top] -> -> -> ota_top
    set caps [s1::place fe_stage1_caps caps 0 [expr {$ota_top + 3.0}]]

    # Resistors' top edge to the arrays' bottom edge, on metal3 tracks joined by metal4 drops. The two
    # rows of pins come in opposite orders, so each net has its own track. Where one net's drop from
    # the resistors lies under another's pin on the arrays, its track must lie below the other's.
    set nets {SN SP OUTP OUTN}
    set below [dict create]
    foreach net $nets {
        dict set below $net {}
        set xa [s1::cx [s1::pinrect $res $net top]]
        foreach other $nets {
            set xb [s1::cx [s1::pinrect $caps $other bottom]]
            if {$other ne $net && abs($xa - $xb) < 2.6} { dict lappend below $other $net }
        }
    }
    set order {}
    while {[llength $order] < [llength $nets]} {
        set next ""
        foreach net $nets {
            if {$net in $order} { continue }
            set ready 1
            foreach first [dict get $below $net] {
                if {$first ni $order} { set ready 0 }
            }
            if {$ready} { set next $net; break }
        }
        if {$next eq ""} { error "no order of the tracks between the resistors and the arrays" }
        lappend order $next
    }
    set y [expr {[lindex [s1::pinrect $res SN top] 3] + 3.0}]
    foreach net $order {
        set a [s1::pinrect $res $net top]
        set b [s1::pinrect $caps $net bottom]
        set xa [s1::cx $a]
        set xb [s1::cx $b]
        s1::via v3 $xa [s1::cy $a] 1.5 1.2
        s1::vw metal4 $xa [lindex $a 1] [expr {$y + 1.0}] 2.0
        s1::via v3 $xa $y 1.5 1.5
        s1::hw metal3 [expr {min($xa, $xb) - 1.0}] [expr {max($xa, $xb) + 1.0}] $y 2.0
        s1::via v3 $xb $y 1.5 1.5
        s1::vw metal4 $xb [expr {$y - 1.0}] [lindex $b 3] 2.0
        if {[lindex $b 4] eq "metal3"} {
            s1::via v3 $xb [s1::cy $b] 1.5 0.9
        }
        set track($net) $y
        set y [expr {$y + 3.0}]
    }

    # Summing nodes to the pair's gates under the block. Each joins its gate line through a link of
    # first metal under the resistor marker, which extracts as the kit's metal resistor and lets the
    # loop benches break the loop there.
    foreach {net gate y} {SN SNG -6.5 SP SPG -9.0} {
        set r [s1::pinrect $res $net bottom]
        set x [s1::cx $r]
        set xg [s1::cx [s1::pinrect $ota $gate bottom]]
        set xw [expr {$x - 5.4}]
        s1::vw metal3 $x [expr {$y - 0.5}] [lindex $r 3] 1.0
        s1::stack 1 3 $x $y 0.8 0.8
        s1::hw metal1 [expr {$xw - 0.6}] [expr {$x + 0.6}] $y 1.0
        s1::rect rmetal1 [expr {$x - 4.5}] [expr {$y - 0.5}] [expr {$x - 2.5}] [expr {$y + 0.5}]
        s1::stack 1 3 $xw $y 0.8 0.8
        s1::hw metal3 [expr {$xg - 0.5}] [expr {$xw + 0.5}] $y 1.0
        s1::vw metal3 $xg [expr {$y - 0.5}] 0.5 1.0
    }

    # VSS of the OTA and the resistors' taps joined on a metal4 bus under the block
    set bus -2.5
    foreach part [list $ota $res] {
        set r [s1::pinrect $part VSS bottom]
        set x [s1::cx $r]
        s1::vw metal3 $x [expr {$bus - 1.0}] [lindex $r 3] 1.0
        s1::via v3 $x $bus 0.8 1.5
        lappend xs $x
    }
    s1::hw metal4 [expr {[lindex $xs 0] - 1.0}] [expr {[lindex $xs 1] + 1.0}] $bus 2.0

    # ports
    foreach net {VDD VSS IB SPG SNG CMO CMG} {
        s1::toppin $ota $net
    }
    foreach net {INP INN RSTE RSTEB} {
        s1::toppin $res $net bottom
    }
    foreach net {C0B C1B C2B C3B C4B SN SP} {
        s1::toppin $caps $net
    }
    foreach net {OUTP OUTN} {
        lassign [s1::pinrect $caps $net bottom] x1 -> x2
        s1::pin $net metal3 $x1 [expr {$track($net) - 1.0}] $x2 [expr {$track($net) + 1.0}]
    }
    lassign [s1::pinrect $res VCM1 left] -> y1 -> y2
    s1::pin VCM1 metal4 [expr {$jx(VCM1) - 0.5}] $y1 [expr {$jx(VCM1) + 0.5}] $y2

    gds write $out/fe_stage1.gds
}

if {![info exists ::s1_procs_only]} {
    if {[catch {s1::top} problem]} {
        puts stderr "fe_stage1 layout failed: $problem\n$::errorInfo"
        exit 1
    }
    exit 0
}
