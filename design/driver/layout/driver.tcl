# KERF 24 GHz driver: the whole block drawn in Magic (IHP SG13G2).
#
# Run (make layout BLOCK=driver does this, from a build folder):
#   PDK=ihp-sg13g2 KERF_PARAMS=<params.tcl> KERF_GDS=<out.gds> \
#     magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc driver.tcl </dev/null
#
# Inputs (environment, or Tcl variables of the same name set before this file is sourced):
#   KERF_PARAMS   Tcl file written by kerf.layout from the xschem LVS netlist of driver.sch and from
#                 design/spirals.yaml: one "set DEV(<name>) {kind .. ..}" per device. MOS: w (total), l,
#                 ng, m; cap_cmim: w, l; rppd: w, l; spiral: w, s, d (inner diameter = inductor2
#                 'diameter'), dout, turns. No size is typed in this script.
#   KERF_GDS      output GDS path
#
# Devices come only from the kit's generators (magic::gencell_makecell sg13g2::sg13_lv_nmos,
# sg13_lv_pmos, rppd, cap_cmim, inductor2); stripes, buses, vias, rails, rings, taps and labels are drawn
# here. Two local additions to generated cells, both explained where they are made: the EXTBlock mask
# hint of the rppd wrapper (as in the attenuator) and the crossover clearance of multi-turn inductor2.
#
# Floorplan (um, y up). A horizontal device strip, y 0..H, between two rows of spirals:
#   top row    (leads pointing down):  LIN (col A) | LD2 (col B) | LX2 (col C)
#   bottom row (mirrored, leads up):   bias block   | LO  (col B) | LRES (col C)
# Columns share their lead x, so the two spirals of a column meet across the strip: col B carries VDD
# (LD2, LO) on one TopMetal1 spine, col C carries X2 (LX2, LRES) on another. Stage 1 (M1, M2) and CIN sit
# in col A of the strip, the bias block (MB0, MB1, MP0, MP1, CPB) below it, stage 2 (M4, M3, with MP2 in
# the same p+ ring) at col C's left, CC/CO/RLO beside the VDD spine, CX2/CB right of the X2 spine.
# The PMOS feeds MP1 and MP2 end at the cold ends of LIN (NIN) and LX2 (NX2), not on the RF nodes.
# Long runs: TopMetal2 tracks across the strip (VDD top, VSS bottom, D2, X2, NX2 feed, PB, RFOUT); TopMetal1 for
# leads, spines and the output node OD.

# ------------------------------------------------------------------ inputs
foreach v {KERF_PARAMS KERF_GDS} {
    if {![info exists $v]} {
        if {[info exists ::env($v)]} { set $v $::env($v) } else {
            puts stderr "driver.tcl: $v is not set (environment or Tcl variable)"; quit -noprompt
        }
    }
}
source $KERF_PARAMS

# ------------------------------------------------------------------ the block's interface
# The ports in the order of driver.sym (the block's subcircuit line). PIN makes each pin label a Magic
# port whose index is the pin's place in this list; at the end the indices are read back from the drawn
# cell (KERF_PORT lines), kerf.layout writes them into the GDS, and LVS compares that order with the
# schematic's.
set PORTS {VDD VSS RFIN RFOUT IBIAS}

proc die {msg} { puts stderr "driver.tcl: $msg"; quit -noprompt }
proc devp {name key} {
    global DEV
    if {![info exists DEV($name)]} { die "device $name is not in the schematic netlist ($::KERF_PARAMS)" }
    if {![dict exists $DEV($name) $key]} { die "device $name has no parameter $key" }
    return [dict get $DEV($name) $key]
}
proc net {name i} { return [lindex [devp $name nets] $i] }

# ------------------------------------------------------------------ drawing helpers
proc g {v} { return [expr {round($v * 200.0) / 200.0}] }
proc R {layer x1 y1 x2 y2} {
    set xl [g [expr {min($x1, $x2)}]]; set xr [g [expr {max($x1, $x2)}]]
    set yl [g [expr {min($y1, $y2)}]]; set yr [g [expr {max($y1, $y2)}]]
    if {$xr <= $xl || $yr <= $yl} { die "empty $layer box $x1 $y1 $x2 $y2" }
    box $xl $yl $xr $yr
    paint $layer
}
# metal names by level: 1 Metal1 .. 5 Metal5, 6 TopMetal1, 7 TopMetal2; via between level k and k+1
set MET {x m1 m2 m3 m4 m5 m6 m7}
set VIA {x via1 via2 via3 via4 via5 via6}
# stacked vias from level lo to level hi over one area (Magic makes the cut arrays and the metals).
# TopVia1 (via5) and TopVia2 (via6) are never stacked on one area (their cut arrays then break TV1.d):
# a stack to level 7 puts via6 on a second area beside the first (dx to the right).
# The metals are painted over the whole area and each via area is inset (0.1 um; TopVia1 0.42 um, as
# Magic places its cuts 0.19 um inside the area and TV1.d asks 0.42 um of TopMetal1), so that the cut
# arrays of different levels never meet an edge of the stack.
proc ST {x1 y1 x2 y2 lo hi} {
    global VIA MET
    if {$hi > 6} { die "ST to level 7: use TV2" }
    for {set k $lo} {$k <= $hi} {incr k} { R [lindex $MET $k] $x1 $y1 $x2 $y2 }
    for {set k $lo} {$k < $hi} {incr k} {
        set m [expr {$k == 5 ? 0.42 : 0.1}]
        R [lindex $VIA $k] [expr {min($x1, $x2) + $m}] [expr {min($y1, $y2) + $m}] [expr {max($x1, $x2) - $m}] [expr {max($y1, $y2) - $m}]
    }
}
# TopVia2 area (TopMetal1 and TopMetal2 enclosure 0.5 is inside the area)
proc TV2 {x1 y1 x2 y2} { R via6 $x1 $y1 $x2 $y2 }
proc PIN {name layer x y} {
    set i [lsearch -exact $::PORTS $name]
    if {$i < 0} { die "pin $name is not in PORTS" }
    set xx [g $x]; set yy [g $y]
    box $xx $yy $xx $yy
    label $name c $layer
    port make [expr {$i + 1}]
}
# p+ substrate ring (Activ + pSD + Cont + Metal1), outer corners x1,y1 x2,y2, side width wd
proc PRING {x1 y1 x2 y2 wd} {
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + $wd}] \
                            $x1 [expr {$y2 - $wd}] $x2 $y2 \
                            $x1 $y1 [expr {$x1 + $wd}] $y2 \
                            [expr {$x2 - $wd}] $y1 $x2 $y2] {
        R psd $a $b $c $d
        R m1 $a $b $c $d
    }
    set h [expr {($wd - 0.3) / 2.0}]
    foreach {a b c d} [list [expr {$x1 + $h}] [expr {$y1 + $h}] [expr {$x2 - $h}] [expr {$y1 + $h + 0.3}] \
                            [expr {$x1 + $h}] [expr {$y2 - $h - 0.3}] [expr {$x2 - $h}] [expr {$y2 - $h}] \
                            [expr {$x1 + $h}] [expr {$y1 + $h}] [expr {$x1 + $h + 0.3}] [expr {$y2 - $h}] \
                            [expr {$x2 - $h - 0.3}] [expr {$y1 + $h}] [expr {$x2 - $h}] [expr {$y2 - $h}]] {
        R psc $a $b $c $d
    }
}

# ------------------------------------------------------------------ device generators (kit)
array set GEN {}
proc gen_mos {kind wf l nf args} {
    global GEN
    set key [list $kind $wf $l $nf {*}$args]
    if {![info exists GEN($key)]} {
        set GEN($key) [magic::gencell_makecell sg13g2::$kind w $wf l $l nf $nf m 1 {*}$args]
    }
    return $GEN($key)
}
# cap_cmim: the generator limits w and l to 30 um by default (wmax/lmax); the kit's only size rule is
# MIM.g (area <= 5625 um2 per device), so the limits are raised to 75 um (75 x 75 = 5625).
proc gen_cap {w l} {
    global GEN
    set key [list cap $w $l]
    if {![info exists GEN($key)]} {
        if {$w * $l > 5625.0} { die "cap_cmim $w x $l exceeds MIM.g (5625 um2)" }
        set GEN($key) [magic::gencell_makecell sg13g2::cap_cmim w $w l $l wmax 75 lmax 75 m 1]
    }
    return $GEN($key)
}
# rppd in a wrapper cell that carries EXTBlock (111/0) as a mask hint (see the attenuator's script:
# this Magic version's cifoutput rule for EXTBLOCK produces nothing; rule Rppd.d: 0.18 um beyond poly)
proc gen_rppd {w l} {
    global GEN
    set key [list rppd $w $l]
    if {![info exists GEN($key)]} {
        set inner [magic::gencell_makecell sg13g2::rppd w $w l $l m 1 nx 1 bar 0 guard 0]
        set wrap [string map {. p} "kerf_rppd_w${w}_l${l}"]
        load $wrap
        getcell $inner child 0 0 parent 0 0
        set hx [expr {$w / 2.0 + 0.18}]; set hy [expr {$l / 2.0 + 0.43 + 0.18}]
        units internal
        property MASKHINTS_EXTBLOCK [format "%d %d %d %d" [expr {round(-$hx * 200)}] [expr {round(-$hy * 200)}] \
                                              [expr {round($hx * 200)}] [expr {round($hy * 200)}]]
        units microns
        load driver
        set GEN($key) $wrap
    }
    return $GEN($key)
}
# inductor2 from the spiral's spirals.yaml geometry (w, s, d = inner diameter, turns).
# Two things are done around the generator call:
#  - 'units internal': the generator computes the lead bottom with magic::u2i and sets it through
#    'box values', which is read in the current units; with microns the leads run to -200x the keep-out.
#  - crossover clearance: for turns > 1 each crossover cuts the TopMetal2 rings and ends them on the
#    TopVia2 areas, but the cut ring ends stick out width/2 - 2 um beyond those areas, where they come
#    0.83 - 0.707 (width - 4) um (in x) closer to the TopMetal2 diagonal than TM2.b (2.0) allows for any
#    width > 4 um. The stub beyond each TopVia2 area is erased (TopMetal2 only, inside the generated
#    cell); the ring then ends on its via area, exactly 2.0 um from the diagonal, as the generator
#    intends for narrow widths. Nothing else of the cell changes.
proc gen_spiral {name} {
    global GEN
    set w [devp $name w]; set s [devp $name s]; set d [devp $name d]; set t [expr {int([devp $name turns])}]
    set key [list spiral $w $s $d $t]
    if {![info exists GEN($key)]} {
        units internal
        set c [magic::gencell_makecell sg13g2::inductor2 width $w space $s diameter $d turns $t]
        units microns
        if {$t > 1 && $w / 2.0 > 2.0} {
            load $c
            set xpoint [expr {0.5 * ($s + $w)}]
            set xend [expr {-$xpoint + 0.4142 * $w / 2.0 + $w + 2.0 + 2.0 * 1.4142}]
            set xend [expr {ceil($xend / 0.005 - 1e-6) * 0.005}]
            set a [expr {$d / 2.0 + $w + $s / 2.0}]
            for {set i 1} {$i < $t} {incr i} {
                set yp [expr {($i % 2) ? $a : -$a}]
                R m7_erase_l [expr {-($xend - $w / 2.0 - 0.1)}] [expr {$yp + $s / 2.0}] [expr {-($xend - 2.0)}] [expr {$yp + $s / 2.0 + $w}]
                R m7_erase_r [expr {$xend - 2.0}] [expr {$yp - $s / 2.0 - $w}] [expr {$xend - $w / 2.0 - 0.1}] [expr {$yp - $s / 2.0}]
                set a [expr {$a + $w + $s}]
            }
            load driver
        }
        set GEN($key) $c
    }
    return $GEN($key)
}
# erase helper used above: "R m7_erase_* ..." erases metal7 in the box
rename R R_paint
proc R {layer x1 y1 x2 y2} {
    if {[string match m7_erase_* $layer]} {
        set xl [g [expr {min($x1, $x2)}]]; set xr [g [expr {max($x1, $x2)}]]
        set yl [g [expr {min($y1, $y2)}]]; set yr [g [expr {max($y1, $y2)}]]
        box $xl $yl $xr $yr
        erase metal7
        return
    }
    R_paint $layer $x1 $y1 $x2 $y2
}
proc place {cell name x y {orient ""}} {
    set xx [g $x]; set yy [g $y]
    if {$orient eq ""} {
        getcell $cell child 0 0 parent $xx $yy
    } else {
        getcell $cell child 0 0 parent $xx $yy $orient
    }
    identify $name
}

# ------------------------------------------------------------------ MOS geometry (kit generator,
# guard 1, conn_gates 1, viasrc 0, viadrn 0, viagate 100), from the cell origin:
#  columns x_i = (i - nf/2) p, i = 0..nf, p = l + 0.38, Metal1 0.26 wide, |y| <= wf/2 - 0.07;
#  gate straps Metal2 |y| in [wf/2 + 0.075, wf/2 + 0.365], |x| <= cs;
#  guard ring Metal1 |x| in [cs + 0.43, cs + 0.59], |y| in [wf/2 + 0.51, wf/2 + 0.67];
#  outline: nmos pSD |x| <= cs + 0.69, |y| <= wf/2 + 0.77; pmos NWell cs + 0.97, wf/2 + 1.05.
proc mos_info {name nrows} {
    set w [devp $name w]; set l [devp $name l]; set ng [expr {int([devp $name ng])}]
    if {[devp $name m] != 1} { die "$name: m=[devp $name m] is not drawn by this script (use ng)" }
    if {$ng % $nrows != 0} { die "$name: ng=$ng is not a multiple of the $nrows rows it is drawn in" }
    set kind [devp $name kind]
    set wf [expr {$w / double($ng)}]
    set nf [expr {$ng / $nrows}]
    set p [expr {$l + 0.38}]
    set cs [expr {$nf * $p / 2.0}]
    set ex [expr {$kind eq "pmos" ? 0.97 : 0.69}]
    set ey [expr {$kind eq "pmos" ? 1.05 : 0.77}]
    set nets [devp $name nets]
    if {[lindex $nets 2] ne [lindex $nets 3]} { die "$name: source and bulk differ (the ring taps tie them)" }
    return [dict create kind $kind wf $wf l $l nf $nf p $p cs $cs hx [expr {$cs + $ex}] hy [expr {$wf / 2.0 + $ey}] \
                model [devp $name model] nets $nets]
}

# A stack of MOS rows sharing gate and source: devs = {{name nrows dmode stk} ...}, bottom row first.
#   dmode bus:   drain stripes to this device's own drain bus;  diode: drain stripes to the gate line
#   stk:         extra metal levels on the S/D stripes (1: Metal2+Metal3, 2: +Metal4)
# dir +1: gate line and source bus on the left, drain buses on the right; -1 mirrored.
# x0: outer edge of the gate line; y0: bottom of the lowest row outline.
# sbw/dbw: bus widths; bustop: top metal level of the buses (3..6; the stripes reach the buses on Metal3).
# Per row (centre cx, cy): source stripe (Metal2 [+up]) y in [cy - yt, cy - 0.25] on the even columns,
# drain stripe y in [cy + 0.25, cy + yt] on the odd columns (yt = wf/2 - 0.2); a Via1 per column.
# The generator's guard ring of each row is tied to the source stripe (ring tap on its gate-side edge).
# Returns a dict: gline {x1 y1 x2 y2}, sbus {...}, dbus <name> {...}, box {x1 y1 x2 y2} (all metal).
proc mos_stack {devs dir x0 y0 sbw dbw bustop} {
    set GW 2.0
    set RG 1.0
    # local u (distance from x0 away from the gate line) -> absolute x
    set X [list apply {{x0 dir u} { expr {$x0 + $dir * $u} }} $x0 $dir]
    set uS0 [expr {$GW + 0.6}]; set uS1 [expr {$uS0 + $sbw}]
    set uR0 [expr {$uS1 + 0.9}]
    set y $y0
    set rows {}
    set res [dict create]
    set ymin 1e9; set ymax -1e9; set umax 0
    set gnet ""; set snet ""
    foreach dv $devs {
        lassign $dv name nr dmode stk
        set d [mos_info $name $nr]
        dict with d {}
        set gn [lindex $nets 1]; set sn [lindex $nets 2]; set dn [lindex $nets 0]
        if {$gnet eq ""} { set gnet $gn; set snet $sn; set kind0 $kind }
        if {$gn ne $gnet || $sn ne $snet || $kind ne $kind0} { die "$name: not the gate/source/kind of its stack" }
        if {$dmode eq "diode" && $dn ne $gn} { die "$name: drawn as a diode but drain $dn != gate $gn" }
        set cell [gen_mos $model $wf $l $nf guard 1 conn_gates 1 viasrc 0 viadrn 0 viagate 100]
        set uc [expr {$uR0 + $hx}]
        set cx [{*}$X $uc]
        set yt [expr {$wf / 2.0 - 0.2}]
        set uD0 [expr {$uR0 + 2 * $hx + 0.9}]; set uD1 [expr {$uD0 + $dbw}]
        set yd0 1e9; set yd1 -1e9
        for {set r 0} {$r < $nr} {incr r} {
            set cy [expr {$y + $hy}]
            place $cell ${name}_r$r $cx $cy
            # stripes: source to the source bus, drain to the drain bus (or, diode, to the gate line)
            set uFar [expr {$uc + $cs + 0.13}]; set uNear [expr {$uc - $cs - 0.13}]
            R m2 [{*}$X [expr {$uS0 + 0.2}]] [expr {$cy - $yt}] [{*}$X $uFar] [expr {$cy - 0.25}]
            if {$dmode eq "bus"} {
                R m2 [{*}$X $uNear] [expr {$cy + 0.25}] [{*}$X [expr {$uD1 - 0.2}]] [expr {$cy + $yt}]
            } else {
                R m2 [{*}$X 0.2] [expr {$cy + 0.25}] [{*}$X $uFar] [expr {$cy + $yt}]
            }
            for {set i 0} {$i <= $nf} {incr i} {
                set xc [expr {$cx + ($i - $nf / 2.0) * $p}]
                if {$i % 2 == 0} {
                    R via1 [expr {$xc - 0.125}] [expr {$cy - $yt + 0.1}] [expr {$xc + 0.125}] [expr {$cy - 0.35}]
                } else {
                    R via1 [expr {$xc - 0.125}] [expr {$cy + 0.35}] [expr {$xc + 0.125}] [expr {$cy + $yt - 0.1}]
                }
            }
            # stripe stacks: source stripe up to Metal3 from the far column to the source bus; drain
            # stripe likewise to its bus (not for diodes: their drain stripe crosses the source bus on Metal2)
            # (via areas stop short of the buses, whose own via stacks must not meet them; plain metal
            # carries each stripe level into its bus)
            for {set k 2} {$k < 2 + $stk} {incr k} {
                set v [lindex {x x via2 via3 via4} $k]
                set mt [lindex {x x m3 m4 m5} $k]
                R $v [{*}$X [expr {$uS1 + 0.4}]] [expr {$cy - $yt + 0.05}] [{*}$X [expr {$uFar - 0.1}]] [expr {$cy - 0.3}]
                R $mt [{*}$X [expr {$uS0 + 0.2}]] [expr {$cy - $yt}] [{*}$X [expr {$uS1 + 0.6}]] [expr {$cy - 0.25}]
                if {$dmode eq "bus"} {
                    R $v [{*}$X [expr {$uNear + 0.1}]] [expr {$cy + 0.3}] [{*}$X [expr {$uD0 - 0.4}]] [expr {$cy + $yt - 0.05}]
                    R $mt [{*}$X [expr {$uD0 - 0.6}]] [expr {$cy + 0.25}] [{*}$X [expr {$uD1 - 0.2}]] [expr {$cy + $yt}]
                }
            }
            if {$stk < 1} {
                # the source stripe reaches the bus on Metal3 through a Via2 area on the bus
                R via2 [{*}$X [expr {$uS0 + 0.3}]] [expr {$cy - $yt + 0.05}] [{*}$X [expr {$uS1 - 0.3}]] [expr {$cy - 0.3}]
                if {$dmode eq "bus"} {
                    R via2 [{*}$X [expr {$uD0 + 0.3}]] [expr {$cy + 0.3}] [{*}$X [expr {$uD1 - 0.3}]] [expr {$cy + $yt - 0.05}]
                }
            }
            # ring tap: Metal1 pad on the gate-side edge of the row's guard ring, Via1 to the source stripe
            set ua [expr {$uc - $cs - 0.43}]; set ub [expr {$uc - $cs - 0.85}]
            R m1 [{*}$X $ua] [expr {$cy - $yt}] [{*}$X $ub] [expr {$cy - 0.25}]
            R via1 [{*}$X [expr {$ua - 0.1}]] [expr {$cy - $yt + 0.1}] [{*}$X [expr {$ub + 0.1}]] [expr {$cy - 0.35}]
            # gate straps (both) to the gate line
            foreach sg {1 -1} {
                set ya [expr {$cy + $sg * ($wf / 2.0 + 0.075)}]; set yb [expr {$cy + $sg * ($wf / 2.0 + 0.365)}]
                R m2 [{*}$X 0.2] $ya [{*}$X [expr {$uc + $cs}]] $yb
            }
            set yd0 [expr {min($yd0, $cy)}]; set yd1 [expr {max($yd1, $cy + $yt)}]
            set ymin [expr {min($ymin, $cy - $hy)}]; set ymax [expr {max($ymax, $cy + $hy)}]
            set y [expr {$y + 2 * $hy + $RG}]
        }
        if {$dmode eq "bus"} {
            set bx1 [{*}$X $uD0]; set bx2 [{*}$X $uD1]
            dict set res dbus $name [list [expr {min($bx1, $bx2)}] [expr {$yd0}] [expr {max($bx1, $bx2)}] $yd1]
            set umax [expr {max($umax, $uD1)}]
        } else {
            set umax [expr {max($umax, $uc + $hx)}]
        }
    }
    # the gate line (Metal2) and the source bus (Metal3 up to bustop)
    set g1 [{*}$X 0]; set g2 [{*}$X $GW]
    dict set res gline [list [expr {min($g1, $g2)}] $ymin [expr {max($g1, $g2)}] $ymax]
    R m2 {*}[dict get $res gline]
    set s1 [{*}$X $uS0]; set s2 [{*}$X $uS1]
    dict set res sbus [list [expr {min($s1, $s2)}] $ymin [expr {max($s1, $s2)}] $ymax]
    R m3 {*}[dict get $res sbus]
    if {$bustop > 3} { ST {*}[dict get $res sbus] 3 $bustop }
    foreach {n b} [dict get $res dbus] {
        R m3 {*}$b
        if {$bustop > 3} { ST {*}$b 3 $bustop }
    }
    set e1 [{*}$X 0]; set e2 [{*}$X $umax]
    dict set res box [list [expr {min($e1, $e2)}] $ymin [expr {max($e1, $e2)}] $ymax]
    dict set res gnet $gnet
    dict set res snet $snet
    return $res
}
proc bx {r key i} { return [lindex [dict get $r {*}$key] $i] }

# ------------------------------------------------------------------ spirals
# placed with the lead edge of the keep-out (IND) at y = yedge; flip 0: leads down (cell as drawn),
# flip 1: mirrored in y (leads up). LA stays on the left in both, so the deck's first inductor terminal
# (the left port) is the schematic's LA net. Returns the keep-out size K and the lead x ranges.
proc spiral_at {name cx yedge flip} {
    set c [gen_spiral $name]
    set w [devp $name w]; set s [devp $name s]; set d [devp $name d]; set t [expr {int([devp $name turns])}]
    set od [expr {$d + 2 * $t * $w + 2 * ($t - 1) * $s}]
    set K [expr {$od + 60.0}]
    if {$t < 3} {
        set ss $s
    } else {
        set xpoint [expr {0.5 * ($s + $w)}]
        set xend [expr {ceil((-$xpoint + 0.4142 * $w / 2.0 + $w + 2.0 + 2.0 * 1.4142) / 0.005 - 1e-6) * 0.005}]
        set ss [expr {2 * $xend + 3.28}]
    }
    if {$flip} {
        place $c $name $cx [expr {$yedge - $K / 2.0}] v
    } else {
        place $c $name $cx [expr {$yedge + $K / 2.0}]
    }
    return [dict create K $K la [list [expr {$cx - $ss / 2.0 - $w}] [expr {$cx - $ss / 2.0}]] \
                lb [list [expr {$cx + $ss / 2.0}] [expr {$cx + $ss / 2.0 + $w}]] w $w]
}
proc spiral_K {name} {
    set w [devp $name w]; set s [devp $name s]; set d [devp $name d]; set t [expr {int([devp $name turns])}]
    return [expr {$d + 2 * $t * $w + 2 * ($t - 1) * $s + 60.0}]
}
# a cap_cmim centred at (cx, cy): top plate TopMetal1 (the deck's first terminal), bottom plate Metal5
proc cap_at {name cx cy} {
    if {[devp $name kind] ne "cap_cmim"} { die "$name: expected a cap_cmim" }
    set w [devp $name w]; set l [devp $name l]
    place [gen_cap $w $l] $name $cx $cy
    return [dict create cx $cx cy $cy hw [expr {$w / 2.0}] hl [expr {$l / 2.0}] \
                m5 [list [expr {$cx - $w / 2.0 - 0.6}] [expr {$cy - $l / 2.0 - 0.6}] [expr {$cx + $w / 2.0 + 0.6}] [expr {$cy + $l / 2.0 + 0.6}]] \
                tm1 [list [expr {$cx - $w / 2.0 + 0.2}] [expr {$cy - $l / 2.0 + 0.2}] [expr {$cx + $w / 2.0 - 0.2}] [expr {$cy + $l / 2.0 - 0.2}]]]
}

# ------------------------------------------------------------------ the block
drc off
load driver

set H 90.0
set YT [expr {$H + 2.0}]
set YB -2.0
set KA [spiral_K LIN]
set KB [expr {max([spiral_K LD2], [spiral_K LO])}]
set KC [expr {max([spiral_K LX2], [spiral_K LRES])}]
set xA [expr {$KA / 2.0}]
set xB [expr {$KA + 2.0 + $KB / 2.0}]
set xC [expr {$KA + 2.0 + $KB + 2.0 + $KC / 2.0}]
set XR [expr {$KA + 2.0 + $KB + 2.0 + $KC}]

set LIN  [spiral_at LIN  $xA $YT 0]
set LD2  [spiral_at LD2  $xB $YT 0]
set LX2  [spiral_at LX2  $xC $YT 0]
set LO   [spiral_at LO   $xB $YB 1]
set LRES [spiral_at LRES $xC $YB 1]
foreach {sp a b} {LIN RFIN NIN LD2 VDD D2 LX2 X2 NX2 LO VDD OD LRES X2 NR} {
    if {[net $sp 0] ne $a || [net $sp 1] ne $b || [net $sp 2] ne "VSS"} { die "$sp: nets [devp $sp nets], floorplan expects $a $b VSS" }
}
proc lead {sp side} { return [dict get [set ::$sp] $side] }

# ---- TopMetal2 tracks across the strip
set VDDy {84.0 89.5}
set VSSy {0.5 6.0}
set D2y  {72.0 74.5}
set X2y  {72.0 74.5}
set PBy  {76.5 79.0}
set OUTy {39.0 44.0}
set NXy  {62.0 64.5}
lassign $VDDy vd0 vd1
lassign $VSSy vs0 vs1
R m7 0 $vd0 $XR $vd1
R m7 0 $vs0 $XR $vs1
PIN VDD m7 1.0 [expr {($vd0 + $vd1) / 2.0}]
# VSS pin at the right edge, beside RFOUT: the output stage's ground reference is where its RF output
# leaves (a ground-signal pair), not 470 um away at the left edge
PIN VSS m7 [expr {$XR - 1.0}] [expr {($vs0 + $vs1) / 2.0}]

# ---- column B: VDD spine (LD2.LA, LO.LA), D2 lead, OD lead
set la1 [lead LD2 la]; set la2 [lead LO la]
set vx0 [expr {min([lindex $la1 0], [lindex $la2 0])}]; set vx1 [expr {max([lindex $la1 1], [lindex $la2 1])}]
R m6 $vx0 $YB $vx1 $YT
TV2 [expr {$vx0 + 0.5}] [expr {$vd0 + 0.3}] [expr {$vx1 - 0.5}] [expr {$vd1 - 0.3}]
lassign [lead LD2 lb] d2x0 d2x1
R m6 $d2x0 55.0 $d2x1 $YT
lassign [lead LO lb] odx0 odx1
R m6 $odx0 $YB $odx1 13.0

# ---- column C: X2 spine (LX2.LA, LRES.LA), NX2 and NR leads
set la1 [lead LX2 la]; set la2 [lead LRES la]
set xx0 [expr {min([lindex $la1 0], [lindex $la2 0])}]; set xx1 [expr {max([lindex $la1 1], [lindex $la2 1])}]
R m6 $xx0 $YB $xx1 $YT
lassign [lead LX2 lb] nx0 nx1
R m6 $nx0 58.0 $nx1 $YT
lassign [lead LRES lb] nr0 nr1
R m6 $nr0 $YB $nr1 11.0

# ---- column A: RFIN and NIN leads (RFIN runs on down to the bias block)
lassign [lead LIN la] rf0 rf1
lassign [lead LIN lb] ni0 ni1
R m6 $ni0 36.0 $ni1 $YT

# ================================================================== stage 2 (col C, left of the X2 spine)
# M4 (output) and M3 (diode) share gate X2 and source VSS: one stack, gate line on the right next to the
# X2 spine, source bus beside it, drain bus (OD) on the left.
set M4ROWS 10
set M3ROWS 2
set s2x0 [expr {$xx0 - 2.4}]
set S2 [mos_stack [list [list M4 $M4ROWS bus 2] [list M3 $M3ROWS diode 1]] -1 $s2x0 16.0 8.0 8.0 6]
# gate line -> X2 spine: Metal2 pad at the top of the gate line, stacked to TopMetal1, joined to the spine
lassign [dict get $S2 gline] gx0 gy0 gx1 gy1
R m2 $gx0 $gy1 $gx1 [expr {$gy1 + 4.5}]
ST $gx0 [expr {$gy1 + 2.0}] $gx1 [expr {$gy1 + 4.5}] 2 6
R m6 $gx0 [expr {$gy1 + 2.0}] $xx0 [expr {$gy1 + 4.5}]
# ... and at every row: the spine runs beside the gate line, so each row's gate straps are fed from the
# spine through a Metal2 bridge and a Metal2-TopMetal1 stack under the spine, at the row's own height
# (the extracted view showed the single feed at the top as the largest loss of the driver: the 2 um
# Metal2 gate line carried the 24 GHz gate current of all 110 gates over up to 60 um)
set yrow 16.0                   ;# the stack's bottom (y0 of mos_stack above); rows as mos_stack places them
foreach {dn nr} [list M4 $M4ROWS M3 $M3ROWS] {
    set hy [dict get [mos_info $dn $nr] hy]
    for {set r 0} {$r < $nr} {incr r} {
        set cy [expr {$yrow + $hy}]
        R m2 $gx0 [expr {$cy - 0.9}] [expr {$xx1 - 0.5}] [expr {$cy + 0.9}]
        ST [expr {$xx0 + 1.5}] [expr {$cy - 0.9}] [expr {$xx1 - 0.5}] [expr {$cy + 0.9}] 2 6
        set yrow [expr {$yrow + 2 * $hy + 1.0}]
    }
}
# source bus (VSS): TopMetal1 down to the VSS rail
lassign [dict get $S2 sbus] sx0 sy0 sx1 sy1
R m6 $sx0 [expr {$vs0}] $sx1 $sy0
TV2 [expr {$sx0 + 0.5}] [expr {$vs0 + 0.3}] [expr {$sx1 - 0.5}] [expr {$vs1 - 0.3}]
# drain bus (OD): TopMetal1 down onto the OD line
lassign [dict get $S2 dbus M4] ox0 oy0 ox1 oy1
R m6 $ox0 7.0 $ox1 $oy0
# OD line: TopMetal1 from the OD lead to the M4 drain bus
R m6 $odx0 7.0 $ox1 13.0

# ================================================================== MP2 (X2 feed), in stage 2's ring
set P2 [mos_stack [list [list MP2 2 bus 1]] 1 [expr {$ox0 - 46.0}] 52.0 4.0 3.0 6]
lassign [dict get $P2 gline] pgx0 pgy0 pgx1 pgy1
lassign [dict get $P2 sbus] psx0 psy0 psx1 psy1
lassign [dict get $P2 dbus MP2] pdx0 pdy0 pdx1 pdy1
# gate (PB): gate line pad stacked to TopMetal1, up to the PB track
R m2 $pgx0 $pgy1 $pgx1 [expr {$pgy1 + 4.5}]
ST $pgx0 [expr {$pgy1 + 2.0}] $pgx1 [expr {$pgy1 + 4.5}] 2 6
R m6 [expr {$pgx0 - 2.0}] [expr {$pgy1 + 2.0}] $pgx1 [lindex $PBy 1]
TV2 [expr {$pgx0 - 1.5}] [expr {[lindex $PBy 0] + 0.3}] [expr {$pgx1 - 0.2}] [expr {[lindex $PBy 1] - 0.3}]
# source (VDD): TopMetal1 from the source bus up to the VDD rail
R m6 [expr {$psx0 + 1.5}] $psy1 $psx1 $vd1
TV2 [expr {$psx0 + 1.6}] [expr {$vd0 + 0.3}] [expr {$psx1 - 0.1}] [expr {$vd1 - 0.3}]
# drain (NX2, the cold end of LX2: the feed's drain capacitance sits behind the spiral, on CX2, not on
# the RF node X2): TopMetal1 up to the NX2 feed track, TopMetal2 along it to the NX2 lead
if {[net MP2 0] ne "NX2"} { die "MP2: drain [net MP2 0], floorplan expects NX2" }
R m6 $pdx0 $pdy1 $pdx1 [lindex $NXy 1]
TV2 [expr {$pdx0 + 0.5}] [expr {[lindex $NXy 0] + 0.3}] [expr {$pdx1 - 0.5}] [expr {[lindex $NXy 1] - 0.3}]
R m7 $pdx0 [lindex $NXy 0] $nx1 [lindex $NXy 1]
TV2 [expr {$nx0 + 0.5}] [expr {[lindex $NXy 0] + 0.3}] [expr {$nx1 - 0.5}] [expr {[lindex $NXy 1] - 0.3}]

# ================================================================== CC, CO, RLO (col B, right of the spine)
set CC [cap_at CC [expr {$d2x1 + 2.0 + [devp CC w] / 2.0 + 0.6 + 10.0}] [expr {$H - 2.0 - [devp CC l] / 2.0 - 0.6}]]
set CO [cap_at CO [expr {$odx1 + 2.0 + [devp CO w] / 2.0 + 0.6 + 10.0}] [expr {14.5 + [devp CO l] / 2.0 + 0.6}]]
# CC: top plate <- D2 lead (TopMetal1 jog), bottom plate (X2) -> Metal5 tab right -> TopMetal1 -> X2 track
lassign [dict get $CC tm1] c1 c2 c3 c4
R m6 $d2x0 [expr {[dict get $CC cy] - 3.0}] [expr {$c1 + 1.0}] [expr {[dict get $CC cy] + 3.0}]
lassign [dict get $CC m5] m1_ m2_ m3_ m4_
set tx [expr {$m3_ + 1.0}]
R m5 [expr {$m3_ - 1.0}] [expr {$m2_ + 2.0}] [expr {$tx + 3.0}] [expr {$m2_ + 8.0}]
ST $tx [expr {$m2_ + 2.5}] [expr {$tx + 3.0}] [expr {$m2_ + 7.5}] 5 6
R m6 $tx [expr {$m2_ + 2.0}] [expr {$tx + 3.0}] [lindex $X2y 1]
TV2 $tx [expr {[lindex $X2y 0] + 0.3}] [expr {$tx + 3.0}] [expr {[lindex $X2y 1] - 0.3}]
R m7 $tx [lindex $X2y 0] $xx1 [lindex $X2y 1]
TV2 [expr {$xx0 + 0.5}] [expr {[lindex $X2y 0] + 0.3}] [expr {$xx1 - 0.5}] [expr {[lindex $X2y 1] - 0.3}]
# D2 lead -> D2 track
TV2 [expr {$d2x0 + 0.5}] [expr {[lindex $D2y 0] + 0.3}] [expr {$d2x1 - 0.5}] [expr {[lindex $D2y 1] - 0.3}]
# CO: top plate <- OD line (TopMetal1 up from the OD line), bottom plate (RFOUT) -> Metal5 tab right ->
# TopMetal1 -> RFOUT track (TopMetal2) to the block's right edge
lassign [dict get $CO tm1] c1 c2 c3 c4
R m6 [expr {$c1 + 4.0}] 12.0 [expr {$c1 + 10.0}] [expr {$c2 + 1.0}]
lassign [dict get $CO m5] m1_ m2_ m3_ m4_
set tx [expr {$m3_ + 1.0}]
R m5 [expr {$m3_ - 1.0}] [lindex $OUTy 0] [expr {$tx + 8.0}] [lindex $OUTy 1]
ST [expr {$tx}] [expr {[lindex $OUTy 0] + 0.25}] [expr {$tx + 3.0}] [expr {[lindex $OUTy 1] - 0.25}] 5 6
R m6 $tx [lindex $OUTy 0] [expr {$tx + 8.0}] [lindex $OUTy 1]
TV2 [expr {$tx + 5.0}] [expr {[lindex $OUTy 0] + 0.3}] [expr {$tx + 8.0}] [expr {[lindex $OUTy 1] - 0.3}]
R m7 [expr {$tx + 4.5}] [lindex $OUTy 0] $XR [lindex $OUTy 1]
PIN RFOUT m7 [expr {$XR - 1.0}] [expr {([lindex $OUTy 0] + [lindex $OUTy 1]) / 2.0}]

# RLO (VDD - OD): vertical rppd right of the spine; bottom port -> OD line, top port -> VDD spine
proc rppd_at {name cx y0} {
    set w [devp $name w]; set l [devp $name l]
    if {[devp $name kind] ne "rppd"} { die "$name: expected an rppd" }
    set cy [expr {$y0 + $l / 2.0 + 0.61}]
    place [gen_rppd $w $l] $name $cx $cy
    return [dict create cx $cx cy $cy \
        x0 [expr {$cx - $w / 2.0 + 0.07}] x1 [expr {$cx + $w / 2.0 - 0.07}] \
        yb0 [expr {$cy - $l / 2.0 - 0.425}] yb1 [expr {$cy - $l / 2.0 - 0.055}] \
        yt0 [expr {$cy + $l / 2.0 + 0.055}] yt1 [expr {$cy + $l / 2.0 + 0.425}]]
}
set rlx [expr {$odx1 + 4.5}]
set RL [rppd_at RLO $rlx 17.0]
dict with RL {}
if {!([net RLO 0] eq "VDD" && [net RLO 1] eq "OD")} { die "RLO: nets [devp RLO nets], floorplan expects VDD OD" }
# bottom port (OD): Metal2 bar -> Metal2 down -> stack to TopMetal1 on the OD line
R m2 $x0 [expr {$yb0}] $x1 $yb1
R m2 [expr {$cx - 1.0}] 8.0 [expr {$cx + 1.0}] $yb1
ST [expr {$cx - 1.0}] 8.0 [expr {$cx + 1.0}] 12.5 2 6
# top port (VDD): Metal2 up, stack to TopMetal1, TopMetal1 left to the spine
set ytp [expr {$yt1 + 4.0}]
R m2 [expr {$cx - 1.0}] $yt0 [expr {$cx + 1.0}] [expr {$ytp + 2.5}]
ST [expr {$cx - 1.0}] [expr {$ytp}] [expr {$cx + 1.0}] [expr {$ytp + 2.5}] 2 6
R m6 $vx1 $ytp [expr {$cx + 1.0}] [expr {$ytp + 2.5}]

# ================================================================== CX2, CB (col C, right of the X2 spine)
set CX2 [cap_at CX2 [expr {$nx1 + 8.0 + [devp CX2 w] / 2.0}] [expr {$H - 14.0 - [devp CX2 l] / 2.0}]]
set CB  [cap_at CB  [expr {$nr1 + 8.0 + [devp CB w] / 2.0}] [expr {9.0 + [devp CB l] / 2.0}]]
# NX2 lead -> CX2 top plate
lassign [dict get $CX2 tm1] c1 c2 c3 c4
R m6 $nx0 [expr {[dict get $CX2 cy] - 3.0}] [expr {$c1 + 1.0}] [expr {[dict get $CX2 cy] + 3.0}]
R m6 $nx0 [expr {[dict get $CX2 cy] - 3.0}] $nx1 $YT
# CX2 bottom plate (VSS): Metal5 tab right, stack to TopMetal1, down to the VSS rail
lassign [dict get $CX2 m5] m1_ m2_ m3_ m4_
R m5 [expr {$m3_ - 1.0}] [expr {$m2_ + 2.0}] [expr {$m3_ + 5.0}] [expr {$m2_ + 8.0}]
ST [expr {$m3_ + 1.0}] [expr {$m2_ + 2.5}] [expr {$m3_ + 4.5}] [expr {$m2_ + 7.5}] 5 6
R m6 [expr {$m3_ + 1.0}] $vs0 [expr {$m3_ + 4.5}] [expr {$m2_ + 8.0}]
TV2 [expr {$m3_ + 1.3}] [expr {$vs0 + 0.3}] [expr {$m3_ + 4.2}] [expr {$vs1 - 0.3}]
# NR lead -> CB top plate; CB bottom plate (OD) -> Metal5 line left to the M4 drain bus
lassign [dict get $CB tm1] c1 c2 c3 c4
R m6 $nr0 [expr {[dict get $CB cy] - 3.0}] [expr {$c1 + 1.0}] [expr {[dict get $CB cy] + 3.0}]
R m6 $nr0 $YB $nr1 [expr {[dict get $CB cy] + 3.0}]
lassign [dict get $CB m5] m1_ m2_ m3_ m4_
if {[net CB 0] ne "NR" || [net CB 1] ne "OD"} { die "CB: nets [devp CB nets], floorplan expects NR OD" }
R m5 $ox0 7.5 [expr {$m1_ + 1.0}] 12.5
ST [expr {$ox0 + 0.3}] 7.8 [expr {$ox1 - 0.3}] 12.2 5 6

# ================================================================== stage 1 (col A)
# M2 (2 rows, drain D2) and M1 (diode at RFIN) share gate RFIN and source VSS. Gate line on the right,
# next to the RFIN lead; drain bus (D2) on the left.
set s1x0 [expr {$rf0 - 3.0}]
set S1 [mos_stack [list [list M2 2 bus 2] [list M1 1 diode 1]] -1 $s1x0 14.0 5.0 5.0 6]
lassign [dict get $S1 gline] gx0 gy0 gx1 gy1
R m2 $gx0 $gy1 $gx1 [expr {$gy1 + 4.5}]
ST $gx0 [expr {$gy1 + 2.0}] $gx1 [expr {$gy1 + 4.5}] 2 6
R m6 $gx0 [expr {$gy1 + 2.0}] $rf1 [expr {$gy1 + 4.5}]
lassign [dict get $S1 sbus] sx0 sy0 sx1 sy1
R m6 $sx0 $vs0 $sx1 $sy0
TV2 [expr {$sx0 + 0.5}] [expr {$vs0 + 0.3}] [expr {$sx1 - 0.5}] [expr {$vs1 - 0.3}]
lassign [dict get $S1 dbus M2] dx0 dy0 dx1 dy1
R m6 $dx0 $dy1 $dx1 [lindex $D2y 1]
TV2 [expr {$dx0 + 0.5}] [expr {[lindex $D2y 0] + 0.3}] [expr {$dx1 - 0.5}] [expr {[lindex $D2y 1] - 0.3}]
R m7 $dx0 [lindex $D2y 0] $d2x1 [lindex $D2y 1]
# RFIN: the LIN lead ends at the pin, a TopMetal2 stub (the MP1 feed enters at NIN, below)
R m6 $rf0 10.5 $rf1 $YT
TV2 [expr {$rf0 + 0.5}] 11.3 [expr {$rf1 - 0.5}] 13.2
R m7 0 11.0 $rf1 13.5
PIN RFIN m7 1.0 12.25
# CIN: NIN lead -> top plate; bottom plate (VSS) -> Metal5 tab down, stack to TopMetal1, VSS rail
set CIN [cap_at CIN [expr {$ni1 + 6.0 + [devp CIN w] / 2.0}] [expr {16.0 + [devp CIN l] / 2.0}]]
lassign [dict get $CIN tm1] c1 c2 c3 c4
R m6 $ni0 36.0 [expr {$c1 + 1.0}] 42.0
lassign [dict get $CIN m5] m1_ m2_ m3_ m4_
set cxm [dict get $CIN cx]
R m5 [expr {$cxm - 3.0}] 7.0 [expr {$cxm + 3.0}] [expr {$m2_ + 1.0}]
ST [expr {$cxm - 2.5}] 7.5 [expr {$cxm + 2.5}] 11.5 5 6
R m6 [expr {$cxm - 3.0}] $vs0 [expr {$cxm + 3.0}] 12.0
TV2 [expr {$cxm - 2.5}] [expr {$vs0 + 0.3}] [expr {$cxm + 2.5}] [expr {$vs1 - 0.3}]

# ================================================================== bias block (below col A)
# B1: MB1 (drain PB) and MB0 (diode, IBIAS), nmos L=2; B2: MP0 (diode, PB) and MP1 (drain RFIN), pmos.
set B1 [mos_stack [list [list MB1 1 bus 1] [list MB0 1 diode 1]] 1 8.0 -36.0 3.0 3.0 3]
set b1x1 [lindex [dict get $B1 box] 2]
set B2 [mos_stack [list [list MP1 1 bus 1] [list MP0 1 diode 1]] 1 [expr {$b1x1 + 4.0}] -36.0 3.0 3.0 3]
# IBIAS: B1 gate line down, stacked to TopMetal1, TopVia2 to a TopMetal2 stub at the left edge
lassign [dict get $B1 gline] gx0 gy0 gx1 gy1
R m2 $gx0 -44.0 $gx1 $gy0
ST $gx0 -44.0 $gx1 -41.5 2 6
R m6 [expr {$gx0 - 1.0}] -48.0 [expr {$gx1 + 1.0}] -41.5
TV2 [expr {$gx0 - 0.9}] -47.8 [expr {$gx1 + 0.9}] -45.8
R m7 0 -48.0 [expr {$gx1 + 1.0}] -45.5
PIN IBIAS m7 1.0 -46.75
# VSS: B1 source bus up to y = -3, stacked to TopMetal1, up to the VSS rail
lassign [dict get $B1 sbus] sx0 sy0 sx1 sy1
R m3 $sx0 $sy1 $sx1 -2.0
ST $sx0 -5.0 $sx1 -2.0 3 6
R m6 [expr {$sx0 - 0.5}] -5.0 [expr {$sx1 + 0.5}] $vs1
TV2 $sx0 [expr {$vs0 + 0.3}] $sx1 [expr {$vs1 - 0.3}]
# PB: MB1 drain bus, MP0/MP1 gate line, CPB bottom plate on a Metal5 line at y -10..-6, up a TopMetal1
# riser right of CIN to the PB track
set PBl {-12.0 -8.0}
lassign [dict get $B1 dbus MB1] dx0 dy0 dx1 dy1
R m3 $dx0 $dy1 $dx1 [lindex $PBl 1]
ST $dx0 [lindex $PBl 0] $dx1 [lindex $PBl 1] 3 5
lassign [dict get $B2 gline] gx0 gy0 gx1 gy1
R m2 $gx0 $gy1 $gx1 [lindex $PBl 1]
ST $gx0 [lindex $PBl 0] $gx1 [lindex $PBl 1] 2 5
set CPB [cap_at CPB [expr {[lindex [dict get $B2 box] 2] + 6.0 + [devp CPB w] / 2.0}] [expr {-14.0 - [devp CPB l] / 2.0}]]
if {[net CPB 0] ne "VDD" || [net CPB 1] ne "PB"} { die "CPB: nets [devp CPB nets], floorplan expects VDD PB" }
set pbx [expr {max([lindex [dict get $CPB m5] 2], $ni1 + 45.0) + 4.0}]
R m5 $dx0 [lindex $PBl 0] [expr {$pbx + 3.0}] [lindex $PBl 1]
lassign [dict get $CPB m5] m1_ m2_ m3_ m4_
R m5 [expr {[dict get $CPB cx] - 3.0}] $m4_ [expr {[dict get $CPB cx] + 3.0}] [lindex $PBl 1]
ST $pbx [expr {[lindex $PBl 0] + 0.3}] [expr {$pbx + 3.0}] [expr {[lindex $PBl 1] - 0.3}] 5 6
R m6 $pbx [lindex $PBl 0] [expr {$pbx + 3.0}] [lindex $PBy 1]
TV2 [expr {$pbx + 0.0}] [expr {[lindex $PBy 0] + 0.3}] [expr {$pbx + 3.0}] [expr {[lindex $PBy 1] - 0.3}]
R m7 $pbx [lindex $PBy 0] [expr {$pgx1}] [lindex $PBy 1]
# VDD: TopMetal1 riser from the VDD rail down to y -56, a TopMetal1 line left to B2's source bus and
# the CPB top plate
set vdx [expr {$pbx + 8.0}]
R m6 $vdx -56.0 [expr {$vdx + 4.0}] $vd1
TV2 [expr {$vdx + 0.5}] [expr {$vd0 + 0.3}] [expr {$vdx + 3.5}] [expr {$vd1 - 0.3}]
lassign [dict get $B2 sbus] sx0 sy0 sx1 sy1
R m3 $sx0 -56.0 $sx1 $sy0
ST $sx0 -56.0 $sx1 -52.0 3 6
R m6 $sx0 -56.0 [expr {$vdx + 4.0}] -52.0
lassign [dict get $CPB tm1] c1 c2 c3 c4
R m6 [expr {[dict get $CPB cx] - 3.0}] -53.0 [expr {[dict get $CPB cx] + 3.0}] [expr {$c2 + 1.0}]
# NIN (the cold end of LIN, on CIN: the feed's drain capacitance stays off the RF node RFIN): MP1 drain
# bus up, stacked to TopMetal1, TopMetal1 to the NIN lead, which runs down through the strip to it
if {[net MP1 0] ne "NIN"} { die "MP1: drain [net MP1 0], floorplan expects NIN" }
# (up beside the bias pmos and over CPB's top plate on a TopMetal1 jog, then along the NIN lead)
lassign [dict get $B2 dbus MP1] dx0 dy0 dx1 dy1
R m3 $dx0 $dy1 $dx1 -21.0
ST $dx0 -24.0 $dx1 -21.0 3 6
set njx [expr {$dx1 + 1.0}]
set njy [expr {[lindex [dict get $CPB m5] 3] + 2.4}]
if {$njx + 2.0 + 1.64 > [lindex [dict get $CPB tm1] 0]} { die "MP1 -> NIN: no room between the bias pmos and CPB" }
R m6 $dx0 -24.0 [expr {$njx + 2.0}] -21.0
R m6 $njx -24.0 [expr {$njx + 2.0}] [expr {$njy + 2.0}]
R m6 $njx $njy [expr {max($ni1, $njx + 2.0)}] [expr {$njy + 2.0}]
R m6 $ni0 $njy $ni1 36.0

# ================================================================== guard rings (p+, VSS)
# stage 1 (S1), stage 2 with MP2 (S2), bias (B1 + B2). Each ring is tied to VSS through its source bus
# (Metal3 over the ring side, Via1 + Via2).
proc ring_around {boxes m} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach b $boxes {
        lassign $b a b_ c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b_)}]; set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    set r [list [expr {$x1 - $m}] [expr {$y1 - $m}] [expr {$x2 + $m}] [expr {$y2 + $m}]]
    PRING {*}$r 0.8
    return $r
}
set rS1 [ring_around [list [dict get $S1 box]] 2.0]
set rS2 [ring_around [list [dict get $S2 box] [dict get $P2 box]] 2.0]
set rB  [ring_around [list [dict get $B1 box] [dict get $B2 box]] 2.0]
foreach {r st} [list $rS1 $S1 $rS2 $S2 $rB $B1] {
    lassign [dict get $st sbus] sx0 sy0 sx1 sy1
    set yb [lindex $r 1]
    R m3 $sx0 $yb $sx1 $sy0
    R via1 [expr {$sx0 + 0.2}] [expr {$yb + 0.15}] [expr {$sx1 - 0.2}] [expr {$yb + 0.65}]
    R via2 [expr {$sx0 + 0.2}] [expr {$yb + 0.15}] [expr {$sx1 - 0.2}] [expr {$yb + 0.65}]
}

# ------------------------------------------------------------------ finish
select top cell
set bb [box values]
puts "KERF_BBOX $bb"
drc on
drc check
drc catchup
set errs [drc listall why]
set nerr 0
foreach {why boxes} $errs { incr nerr [llength $boxes] }
puts "MAGIC_DRC_TOTAL $nerr"
# the block's interface as drawn: Magic's port indices, read back from the cell
select top cell
for {set i [port first]} {$i >= 0} {set i [port $i next]} { puts "KERF_PORT $i [port $i name]" }
gds write $KERF_GDS
puts "KERF_GDS_WRITTEN $KERF_GDS"
quit -noprompt
