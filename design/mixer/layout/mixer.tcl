# KERF 24 GHz self-switching up-mixer: the whole block drawn in Magic (IHP SG13G2).
#
# Run (make layout BLOCK=mixer does this, from a build folder):
#   PDK=ihp-sg13g2 KERF_PARAMS=<params.tcl> KERF_GDS=<out.gds> \
#     magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc mixer.tcl </dev/null
#
# Inputs (environment, or Tcl variables of the same name set before this file is sourced):
#   KERF_PARAMS   Tcl file written by kerf.layout from the xschem LVS netlist of mixer.sch and from
#                 design/spirals.yaml: one "set DEV(<name>) {kind .. ..}" per device (MOS: w total, l, ng,
#                 m; cap_cmim and rppd: w, l; spiral: w, s, d = inductor2 'diameter', dout, turns).
#                 No device size is typed in this script: every size, finger count, row count and
#                 coordinate below is computed from these parameters.
#   KERF_GDS      output GDS path
#
# Floorplan (um, x = 0 is the axis between the two paths; path A (IFP, LOP) is drawn at x < 0, path B
# (IFN, LON) at x > 0):
#   top      the output spiral LM (L_MIX_OUT), leads pointing down: LA = VDD, LB = OUT
#   core     (centre) three common-centroid arrays in one p+ ladder ring, bottom to top:
#              LO pair   MNA/MNB   (gates GLA/GLB, drains A1/A2, sources VSS)
#              IF pair   MPA/MPB   (gates GPA/GPB, drains A1/A2, sources VDD)
#              switches  MSA/MSB   (gate VB2, sources A1/A2, drains OUT)
#            every row: dummy | unit | gate channel | unit | dummy; the units alternate A/B from row to
#            row (A B / B A / ...): each device's centroid is the array centre. Vertical buses on both
#            sides (Metal2 + Metal5) carry A1 and A2 through all three arrays, the common net of each
#            array (VDD, VSS, OUT) on the inner bus.
#   band     (between the core and the spiral) the output cap CO under the LB lead, the VDD rail
#   sides    path A's IF cap, LO cap, resistors and OTA left of the core; path B's the exact mirror image
#   bottom   the A1/A2 joins under the core, the bias row (centre), a channel of Metal4 lines (VBP, VB2,
#            VREF, IB) across the block, the bias caps and the reference divider, the VSS rail
# Power: TopMetal2 rails VDD (band, to the left edge) and VSS (bottom); TopMetal1 planes over the arrays
# (VSS over the LO pair, VDD over the IF pair); TopMetal2 straps: VDD over both ladder sides down to the
# OTA and bias rows, VSS at the centre from the rail up to the VSS plane; the ladder's sides are VSS
# straps on Metal1..Metal5.

# ------------------------------------------------------------------ inputs
foreach v {KERF_PARAMS KERF_GDS} {
    if {![info exists $v]} {
        if {[info exists ::env($v)]} { set $v $::env($v) } else {
            puts stderr "mixer.tcl: $v is not set (environment or Tcl variable)"; quit -noprompt
        }
    }
}
source $KERF_PARAMS

# ------------------------------------------------------------------ the block's interface
# The ports in the order of mixer.sym (the block's subcircuit line). PIN makes each pin label a Magic port
# whose index is the pin's place in this list; at the end the indices are read back from the drawn cell
# (KERF_PORT lines), kerf.layout writes them into the GDS, and LVS compares that order with the
# schematic's.
set PORTS {VDD VSS IFP IFN LOP LON RFO IB}

proc die {msg} { puts stderr "mixer.tcl: $msg"; quit -noprompt }

proc devp {name key} {
    global DEV
    if {![info exists DEV($name)]} { die "device $name is not in the schematic netlist ($::KERF_PARAMS)" }
    if {![dict exists $DEV($name) $key]} { die "device $name has no parameter $key" }
    return [dict get $DEV($name) $key]
}
proc net {name i} { return [lindex [devp $name nets] $i] }
proc expect_nets {name want} {
    if {[devp $name nets] ne $want} { die "$name: nets [devp $name nets], the floorplan expects $want" }
}

# ------------------------------------------------------------------ drawing helpers
# SX mirrors x for the path drawings: path A is drawn with SX = -1 (x < 0), path B with SX = +1.
set SX 1
proc g {v} { return [expr {round($v * 200.0) / 200.0}] }
proc R {layer x1 y1 x2 y2} {
    set xl [g [expr {min($x1, $x2)}]]; set xr [g [expr {max($x1, $x2)}]]
    set yl [g [expr {min($y1, $y2)}]]; set yr [g [expr {max($y1, $y2)}]]
    if {$xr <= $xl || $yr <= $yl} { die "empty $layer box $x1 $y1 $x2 $y2" }
    box $xl $yl $xr $yr
    paint $layer
}
# the same in path coordinates: u is the distance from the axis (x = SX * u)
proc RU {layer u1 y1 u2 y2} { R $layer [expr {$::SX * $u1}] $y1 [expr {$::SX * $u2}] $y2 }
# metal names by level: 1 Metal1 .. 5 Metal5, 6 TopMetal1, 7 TopMetal2; via between level k and k+1
set MET {x m1 m2 m3 m4 m5 m6 m7}
set VIA {x via1 via2 via3 via4 via5 via6}
# stacked vias from level lo to level hi over one area (Magic makes the cut arrays and the metals).
# TopVia1 (via5) and TopVia2 (via6) are never stacked on one area; the metals are painted over the whole
# area and each via area is inset (0.1 um; TopVia1 0.42 um, TV1.d), so that the cut arrays of different
# levels never meet an edge of the stack (as in the driver).
proc ST {x1 y1 x2 y2 lo hi} {
    global VIA MET
    if {$hi > 6} { die "ST to level 7: use TV2" }
    for {set k $lo} {$k <= $hi} {incr k} { R [lindex $MET $k] $x1 $y1 $x2 $y2 }
    for {set k $lo} {$k < $hi} {incr k} {
        set m [expr {$k == 5 ? 0.42 : 0.1}]
        R [lindex $VIA $k] [expr {min($x1, $x2) + $m}] [expr {min($y1, $y2) + $m}] [expr {max($x1, $x2) - $m}] [expr {max($y1, $y2) - $m}]
    }
}
proc STU {u1 y1 u2 y2 lo hi} { ST [expr {$::SX * $u1}] $y1 [expr {$::SX * $u2}] $y2 $lo $hi }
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
# a horizontal p+ bar (a ladder rung): Activ + pSD + Cont + Metal1
proc PBAR {x1 y1 x2 y2} {
    R psd $x1 $y1 $x2 $y2
    R m1 $x1 $y1 $x2 $y2
    set h [expr {(abs($y2 - $y1) - 0.3) / 2.0}]
    R psc [expr {min($x1, $x2) + $h}] [expr {min($y1, $y2) + $h}] [expr {max($x1, $x2) - $h}] [expr {max($y1, $y2) - $h}]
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
# MIM.g (area <= 5625 um2 per device), so the limits are raised to 75 um (as in the driver).
proc gen_cap {w l} {
    global GEN
    set key [list cap $w $l]
    if {![info exists GEN($key)]} {
        if {$w * $l > 5625.0} { die "cap_cmim $w x $l exceeds MIM.g (5625 um2)" }
        set GEN($key) [magic::gencell_makecell sg13g2::cap_cmim w $w l $l wmax 75 lmax 75 m 1]
    }
    return $GEN($key)
}
# rppd in a wrapper cell that carries EXTBlock (111/0) as a mask hint (as in the attenuator and the
# driver: this Magic version's cifoutput rule for EXTBLOCK produces nothing; Rppd.d: 0.18 um beyond poly)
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
        load mixer
        set GEN($key) $wrap
    }
    return $GEN($key)
}
# inductor2 from the spiral's spirals.yaml geometry, exactly as the driver draws it (units internal
# around the generator call; for turns > 1 the TopMetal2 crossover stubs are trimmed: see driver.tcl)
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
                ERASE7 [expr {-($xend - $w / 2.0 - 0.1)}] [expr {$yp + $s / 2.0}] [expr {-($xend - 2.0)}] [expr {$yp + $s / 2.0 + $w}]
                ERASE7 [expr {$xend - 2.0}] [expr {$yp - $s / 2.0 - $w}] [expr {$xend - $w / 2.0 - 0.1}] [expr {$yp - $s / 2.0}]
                set a [expr {$a + $w + $s}]
            }
            load mixer
        }
        set GEN($key) $c
    }
    return $GEN($key)
}
proc ERASE7 {x1 y1 x2 y2} {
    box [g [expr {min($x1, $x2)}]] [g [expr {min($y1, $y2)}]] [g [expr {max($x1, $x2)}]] [g [expr {max($y1, $y2)}]]
    erase metal7
}
proc place {cell name x y} {
    getcell $cell child 0 0 parent [g $x] [g $y]
    identify $name
}

# spiral placed with the lead edge of its keep-out (IND) at y = yedge; flip 0: leads down (cell as
# drawn), 1: mirrored in y. LA stays on the left (the deck's first inductor terminal is the left port).
# Returns the keep-out size K and the lead x ranges (as in the driver).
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
        getcell $c child 0 0 parent [g $cx] [g [expr {$yedge - $K / 2.0}]] v
    } else {
        getcell $c child 0 0 parent [g $cx] [g [expr {$yedge + $K / 2.0}]]
    }
    identify $name
    return [dict create K $K la [list [expr {$cx - $ss / 2.0 - $w}] [expr {$cx - $ss / 2.0}]] \
                lb [list [expr {$cx + $ss / 2.0}] [expr {$cx + $ss / 2.0 + $w}]] w $w ss $ss]
}

# ------------------------------------------------------------------ kit MOS geometry
# (generator with guard 1, conn_gates 1, viagate 100), from the cell origin, nf fingers of width wf:
#   columns x_i = (i - nf/2) p, p = l + 0.38, Metal1 0.26 wide, |y| <= wf/2 - 0.07;
#   gate straps Metal2 |y| in [wf/2 + 0.12, wf/2 + 0.32] over |x| <= cs = nf p / 2 (with 0.29 um tall
#   pads, |y| in [wf/2 + 0.075, wf/2 + 0.365], at the gate contacts);
#   guard ring: Activ band centred on |x| = cs + 0.51 and |y| = wf/2 + 0.59 (0.3 wide), Metal1 0.16 wide
#   on the same centre lines; outline pSD (nmos) cs + 0.69 / wf/2 + 0.77, NWell (pmos) cs + 0.97 / wf/2 + 1.05.
# Two cells whose ring centre lines coincide share that ring side exactly (same Activ, Metal1, contacts):
# the arrays below abut their rows and their dummies that way.

# ------------------------------------------------------------------ common-centroid pair arrays
# A pair (A, B: same kind, W, L, ng) is split into R rows (R even, dividing ng; the finger count per
# unit ng/R nearest NFT). Row r holds, from the axis outward on each side: one unit (ng/R fingers) and a
# 2-finger dummy. Left unit = A in even rows, B in odd rows; right unit the other one. Each device thus
# has R/2 units left and R/2 right, in alternate rows: its centroid is the array centre (x = 0, middle
# row line), the same for A and B.
# Rows share their generator rings (row pitch wf + 1.18), and each dummy shares the ring side of its
# unit. Dummies: every terminal on the array's bulk net (a Metal2 plate over the dummy ties its gate
# straps and its three columns to its ring; where the array's common net is the bulk net (VDD for the
# IF pair, VSS for the LO pair) the plate continues into that bus).
# Gate channel (between the two units of a row): four Metal3 lines, at |x| in [LI0, LI1] (inner) and
# [LO0, LO1] (outer). Left side: outer line = A's gate, inner = B's; right side: inner = A's, outer =
# B's. Each unit's two gate straps (Metal2) run into the channel and drop a Via2 on its own line.
# Above the top row: track t1 joins A's two lines, t2 B's two lines, t3 carries each gate out (A to
# the left from the left outer line, B to the right from the right outer line) - Metal4.
# Stripes: per unit a lower (even columns, source) and an upper (odd columns, drain) stripe on Metal2
# with Via1 per column, Metal3 + Metal4 over it (Via2, Via3 along), running outward over the dummy to
# the side buses: C (the array's common net), P_in, P_out (the per-path nets, see PNETS); at its bus
# the stripe drops Via2..Via4 onto the bus (Metal2 + Metal5).
set NFT 20
set CH 2.4
set LI {0.25 1.15}
set LO {1.55 2.45}
set STRAP_END 0.15
proc cc_plan {A B} {
    global NFT CH
    foreach k {kind model w l ng m} {
        if {[devp $A $k] ne [devp $B $k]} {
            die "$A/$B: $k differs ($A [devp $A $k], $B [devp $B $k]): a common-centroid pair must match"
        }
    }
    if {[devp $A m] != 1} { die "$A: m=[devp $A m] is not drawn by this script (use ng)" }
    set kind [devp $A kind]
    set ng [expr {int([devp $A ng])}]
    set w [devp $A w]; set l [devp $A l]
    set wf [expr {$w / double($ng)}]
    if {$wf < 1.5} { die "$A: finger width W/ng = $wf um; the arrays' stripes need at least 1.5 um" }
    set best 0
    for {set r 2} {$r <= $ng / 2} {incr r 2} {
        if {$ng % $r} continue
        if {$best == 0 || abs($ng / $r - $NFT) < abs($ng / $best - $NFT)} { set best $r }
    }
    if {$best == 0} { die "$A: ng=$ng has no even row count that divides it: no common-centroid split" }
    set R $best
    set nf [expr {$ng / $R}]
    set p [expr {$l + 0.38}]
    set cs [expr {$nf * $p / 2.0}]
    set csd $p
    set uU [expr {$CH + 0.51 + $cs}]
    set uF [expr {$uU + $cs + 0.51}]
    set uD [expr {$uF + 0.51 + $csd}]
    set uDo [expr {$uD + $csd + 0.51}]
    lassign [devp $A nets] dA gA sA bA
    lassign [devp $B nets] dB gB sB bB
    if {$bA ne $bB} { die "$A/$B: bulk nets differ" }
    if {$sA eq $sB && $dA ne $dB} {
        set cnet $sA; set lowC 1; set pA $dA; set pB $dB
    } elseif {$dA eq $dB && $sA ne $sB} {
        set cnet $dA; set lowC 0; set pA $sA; set pB $sB
    } else {
        die "$A/$B: neither a common source nor a common drain (nets [devp $A nets] / [devp $B nets])"
    }
    return [dict create A $A B $B kind $kind model [devp $A model] ng $ng wf $wf l $l R $R nf $nf p $p \
        cs $cs csd $csd uU $uU uF $uF uD $uD uDo $uDo P [expr {$wf + 1.18}] gA $gA gB $gB \
        cnet $cnet bulk $bA lowC $lowC pA $pA pB $pB tie [expr {$cnet eq $bA}]]
}

# draw one array with its bottom ring centre line at y0; bus u positions from BUS; returns the plan
# with yT (top ring line) and the three track boxes (t1 t2 t3: {y0 y1})
proc cc_draw {pl tag y0} {
    global SX BUS LI LO STRAP_END PNETS
    dict with pl {}
    set yt [expr {$wf / 2.0 - 0.2}]
    set yT [expr {$y0 + $R * $P}]
    set t1 [list [expr {$yT + 0.7}] [expr {$yT + 1.5}]]
    set t2 [list [expr {$yT + 1.9}] [expr {$yT + 2.7}]]
    set t3 [list [expr {$yT + 3.1}] [expr {$yT + 3.9}]]
    set ucell [gen_mos $model $wf $l $nf guard 1 conn_gates 1 viasrc 0 viadrn 0 viagate 100]
    set dcell [gen_mos $model $wf $l 2 guard 1 conn_gates 1 viasrc 0 viadrn 0 viagate 100]
    lassign [dict get $BUS C] uC0 uC1
    foreach side {-1 1} {
        set SX $side
        # per-path nets of this side's buses: P_in, P_out
        lassign [dict get $PNETS $side] nin nout
        for {set r 0} {$r < $R} {incr r} {
            set cy [expr {$y0 + ($r + 0.5) * $P}]
            set isA [expr {($side < 0) == ($r % 2 == 0)}]
            set dev [expr {$isA ? $A : $B}]
            set pnet [expr {$isA ? $pA : $pB}]
            set gnet [expr {$isA ? $gA : $gB}]
            place $ucell ${dev}_r${r} [expr {$side * $uU}] $cy
            place $dcell DUM${tag}_[expr {$side < 0 ? "L" : "R"}]$r [expr {$side * $uD}] $cy
            # stripes: M2 in the unit, Via1 per column
            set ua [expr {$uU - $cs - 0.13}]; set ub [expr {$uU + $cs + 0.13}]
            set ylo [list [expr {$cy - $yt}] [expr {$cy - 0.25}]]
            set yhi [list [expr {$cy + 0.25}] [expr {$cy + $yt}]]
            RU m2 $ua {*}[lindex $ylo 0] $ub [lindex $ylo 1]
            RU m2 $ua [lindex $yhi 0] $ub [lindex $yhi 1]
            for {set i 0} {$i <= $nf} {incr i} {
                set uc [expr {$uU + $side * ($i - $nf / 2.0) * $p}]
                if {$i % 2 == 0} {
                    RU via1 [expr {$uc - 0.1}] [expr {$cy - $yt + 0.1}] [expr {$uc + 0.1}] [expr {$cy - 0.35}]
                } else {
                    RU via1 [expr {$uc - 0.1}] [expr {$cy + 0.35}] [expr {$uc + 0.1}] [expr {$cy + $yt - 0.1}]
                }
            }
            # lower stripe: source net; upper: drain net. Which bus each goes to:
            foreach {ys low} [list $ylo 1 $yhi 0] {
                lassign $ys y1 y2
                if {$low == $lowC} { set bus C } else { set bus [expr {$pnet eq $nin ? "Pin" : ($pnet eq $nout ? "Pout" : "")}] }
                if {$bus eq ""} { die "$dev: net $pnet is on no bus of side $side ($nin $nout)" }
                lassign [dict get $BUS $bus] b0 b1
                RU via2 [expr {$ua + 0.1}] [expr {$y1 + 0.1}] [expr {$ub - 0.1}] [expr {$y2 - 0.1}]
                RU via3 [expr {$ua + 0.1}] [expr {$y1 + 0.1}] [expr {$ub - 0.1}] [expr {$y2 - 0.1}]
                RU m3 $ua $y1 $b1 $y2
                RU m4 $ua $y1 $b1 $y2
                STU $b0 $y1 $b1 $y2 2 5
            }
            # gate straps into the channel, Via2 onto this unit's line
            set lines [expr {($side < 0) == $isA ? "outer" : "inner"}]
            lassign [expr {$lines eq "outer" ? $LO : $LI}] l0 l1
            foreach sg {1 -1} {
                set ya [expr {$cy + $sg * ($wf / 2.0 + 0.12)}]; set yb [expr {$cy + $sg * ($wf / 2.0 + 0.32)}]
                RU m2 $STRAP_END $ya [expr {$uU - $cs + 0.1}] $yb
                set ym [expr {($ya + $yb) / 2.0}]
                RU via2 [expr {$l0 + 0.1}] [expr {$ym - 0.1}] [expr {$l1 - 0.1}] [expr {$ym + 0.1}]
            }
            # dummy: Via1 on its three columns
            for {set i 0} {$i <= 2} {incr i} {
                set uc [expr {$uD + ($i - 1) * $p}]
                RU via1 [expr {$uc - 0.1}] [expr {$cy - $wf / 2.0 + 0.13}] [expr {$uc + 0.1}] [expr {$cy + $wf / 2.0 - 0.13}]
            }
        }
        # dummy plate (Metal2) over the dummy column, ring tie pad (Metal1 + Via1) on its outer ring side
        set pe [expr {$tie ? $uC0 + 0.2 : $uDo + 0.35}]
        RU m2 [expr {$uD - $csd - 0.13}] $y0 $pe $yT
        RU m1 [expr {$uDo - 0.08}] [expr {$y0 + 0.3}] [expr {$uDo + 0.35}] [expr {$yT - 0.3}]
        RU via1 [expr {$uDo - 0.03}] [expr {$y0 + 0.4}] [expr {$uDo + 0.3}] [expr {$yT - 0.4}]
        # C bus of this array (Metal2 + Metal5)
        RU m2 $uC0 $y0 $uC1 $yT
        RU m5 $uC0 $y0 $uC1 $yT
        # channel lines (Metal3): outer to t3 (the exit), inner to its join track
        set gout [expr {$side < 0 ? $gA : $gB}]
        set gin [expr {$side < 0 ? $gB : $gA}]
        RU m3 {*}[lindex $LO 0] $y0 [lindex $LO 1] [lindex $t3 1]
        set tin [expr {$side < 0 ? $t2 : $t1}]
        RU m3 [lindex $LI 0] $y0 [lindex $LI 1] [lindex $tin 1]
    }
    set SX 1
    # exits: t3 from each outer line out to the ladder's outer edge
    R m4 [expr {-$::uL1}] [lindex $t3 0] [expr {-[lindex $LO 0]}] [lindex $t3 1]
    R m4 [lindex $LO 0] [lindex $t3 0] $::uL1 [lindex $t3 1]
    # joins: t1 = A (left outer line .. right inner line), t2 = B (left inner .. right outer)
    R m4 [expr {-[lindex $LO 1]}] {*}[lindex $t1 0] [lindex $LI 1] [lindex $t1 1]
    R m4 [expr {-[lindex $LI 1]}] [lindex $t2 0] [lindex $LO 1] [lindex $t2 1]
    foreach {x0 x1 t} [list [expr {-[lindex $LO 1]}] [expr {-[lindex $LO 0]}] $t1 [lindex $LI 0] [lindex $LI 1] $t1 \
                           [expr {-[lindex $LI 1]}] [expr {-[lindex $LI 0]}] $t2 [lindex $LO 0] [lindex $LO 1] $t2 \
                           [expr {-[lindex $LO 1]}] [expr {-[lindex $LO 0]}] $t3 [lindex $LO 0] [lindex $LO 1] $t3] {
        R via3 [expr {$x0 + 0.1}] [expr {[lindex $t 0] + 0.1}] [expr {$x1 - 0.1}] [expr {[lindex $t 1] - 0.1}]
    }
    dict set pl yT $yT
    dict set pl y0 $y0
    dict set pl t1 $t1
    dict set pl t2 $t2
    dict set pl t3 $t3
    return $pl
}


# ------------------------------------------------------------------ rows of small devices (OTA, bias)
# Each device is the kit generator (conn_gates 1, gate contacts top and bottom, nf = ng fingers of W/ng),
# drawn one of two ways:
#   G1 (pmos, or nf > 1): guard 1 (its own ring); each column gets a Metal2 landing between the gate
#      straps (Via1 under, Via2 over; needs W/ng >= 0.75 um) and a Metal3 riser straight down across
#      the bottom strap and the ring. pmos rings (n+, the bulk) and nmos rings whose source is the bulk
#      are tied to the source riser (Metal1 pad + Via1 + Metal2 pad + Via2 under the ring's lower side).
#   G0 (nmos, nf = 1): guard 0 (the row's p+ ring is its substrate tie); each column's Metal1 runs
#      outward beyond the gate contacts to a Metal1/Metal2 pad with Via1 + Via2, and a Metal3 riser.
# Below the row: even columns ("S", the schematic's source) end on a Metal2 bar at level 1 (Via2), odd
# ("D") on a Metal3 bar at level 2; an S drop (Metal2) and a D drop (Metal3) run down to the net's Metal4
# track. The top gate strap gets a Metal2 riser up across the ring and a Metal3 drop up to the net's
# track above the row. A net with a track above and one below gets a Metal3 connector at the row's
# low-u end. The row sits in one p+ group ring, tied to the VSS track.
# Placement is in path coordinates u (x = SX * u): the mirror image for SX = -1 is exact.
proc sdev_info {name} {
    set kind [devp $name kind]
    if {$kind ni {nmos pmos}} { die "$name: not a MOS" }
    if {[devp $name m] != 1} { die "$name: m=[devp $name m] is not drawn by this script (use ng)" }
    set ng [expr {int([devp $name ng])}]
    set wf [expr {[devp $name w] / double($ng)}]
    set l [devp $name l]
    set p [expr {$l + 0.38}]
    set cs [expr {$ng * $p / 2.0}]
    lassign [devp $name nets] d gn s b
    if {$kind eq "pmos" && $b ne $s} { die "$name: pmos bulk $b is not its source $s (the ring ties them)" }
    if {$kind eq "nmos" && $ng == 1} {
        set sch G0
        set ex [expr {0.92}]; set ey [expr {0.6}]
    } else {
        set sch G1
        if {$wf < 0.75} { die "$name: W/ng = $wf um: a $kind with $ng fingers needs W/ng >= 0.75 um in this script" }
        set ex [expr {$kind eq "pmos" ? 0.97 : 0.69}]; set ey [expr {$kind eq "pmos" ? 1.05 : 0.77}]
    }
    return [dict create kind $kind sch $sch model [devp $name model] ng $ng wf $wf l $l p $p cs $cs \
        hx [expr {$cs + $ex}] hy [expr {$wf / 2.0 + $ey}] d $d g $gn s $s b $b]
}
proc drow {grp devs u0 yD below above} {
    global SX
    set TP 1.3
    set infos {}
    set u $u0
    set prev ""
    set ytop $yD
    foreach dv $devs {
        set in [sdev_info $dv]
        if {$prev ne ""} { set u [expr {$u + (($prev eq "nmos" && [dict get $in kind] eq "nmos") ? 0.8 : 2.0)}] }
        dict set in uc [expr {$u + [dict get $in hx]}]
        dict set in cy [expr {$yD + [dict get $in hy]}]
        set u [expr {$u + 2 * [dict get $in hx]}]
        set prev [dict get $in kind]
        set ytop [expr {max($ytop, $yD + 2 * [dict get $in hy])}]
        lappend infos $dv $in
    }
    set uend $u
    # levels
    set yS [list [expr {$yD - 2.2}] [expr {$yD - 1.7}]]
    set yDb [list [expr {$yD - 3.2}] [expr {$yD - 2.7}]]
    set tr [dict create]
    set yy [expr {$yD - 3.8}]
    foreach n $below {
        set th [expr {$n in {VDD VSS} ? 2.0 : 0.8}]
        dict set tr B$n [list [expr {$yy - $th}] $yy]
        set yy [expr {$yy - $th - 0.5}]
    }
    set ybot [expr {$yy + 0.5}]
    set k 0
    foreach n $above {
        dict set tr A$n [list [expr {$ytop + 2.1 + $k * $TP}] [expr {$ytop + 2.1 + $k * $TP + 0.8}]]
        incr k
    }
    set yhi [expr {$ytop + 2.1 + $k * $TP - 0.5}]
    set conns {}
    foreach n $above { if {[lsearch -exact $below $n] >= 0} { lappend conns $n } }
    set ua [expr {$u0 - 1.6 - 0.8 * [llength $conns]}]
    set ub [expr {$uend + 1.6}]
    foreach key [dict keys $tr] {
        lassign [dict get $tr $key] y0 y1
        RU m4 $ua $y0 $ub $y1
    }
    # devices
    foreach {dv in} $infos {
        dict with in {}
        set guard [expr {$sch eq "G1" ? 1 : 0}]
        set cell [gen_mos $model $wf $l $ng guard $guard conn_gates 1 viasrc 0 viadrn 0 viagate 100]
        place $cell $dv [expr {$SX * $uc}] $cy
        set su {}; set du {}
        set rtop [expr {$sch eq "G1" ? $cy + $wf / 2.0 - 0.135 : $cy + 0.25}]
        for {set i 0} {$i <= $ng} {incr i} {
            set cu [expr {$uc + ($i - $ng / 2.0) * $p}]
            if {$sch eq "G1"} {
                set hl [expr {$wf / 2.0 - 0.135}]
                RU m2 [expr {$cu - 0.15}] [expr {$cy - $hl}] [expr {$cu + 0.15}] [expr {$cy + $hl}]
                RU via1 [expr {$cu - 0.1}] [expr {$cy - $hl}] [expr {$cu + 0.1}] [expr {$cy + $hl}]
                RU via2 [expr {$cu - 0.1}] [expr {$cy - $hl}] [expr {$cu + 0.1}] [expr {$cy + $hl}]
                set ru $cu
            } else {
                # outward: away from the device centre
                set o [expr {$cu > $uc ? 1 : -1}]
                set m [expr {$wf / 2.0 - 0.07}]
                RU m1 [expr {$cu - $o * 0.13}] [expr {$cy - $m}] [expr {$cu + $o * 0.71}] [expr {$cy + $m}]
                set ru [expr {$cu + $o * 0.51}]
                RU m1 [expr {$ru - 0.2}] [expr {$cy - 0.25}] [expr {$ru + 0.2}] [expr {$cy + 0.25}]
                RU m2 [expr {$ru - 0.2}] [expr {$cy - 0.25}] [expr {$ru + 0.2}] [expr {$cy + 0.25}]
                RU via1 [expr {$ru - 0.1}] [expr {$cy - 0.15}] [expr {$ru + 0.1}] [expr {$cy + 0.15}]
                RU via2 [expr {$ru - 0.1}] [expr {$cy - 0.15}] [expr {$ru + 0.1}] [expr {$cy + 0.15}]
            }
            set yend [expr {$i % 2 == 0 ? [lindex $yS 0] : [lindex $yDb 0]}]
            RU m3 [expr {$ru - 0.15}] $yend [expr {$ru + 0.15}] $rtop
            if {$i % 2 == 0} { lappend su $ru } else { lappend du $ru }
        }
        set su [lsort -real $su]; set du [lsort -real $du]
        # S bar (Metal2, level 1; Via2 from each S riser), D bar (Metal3, level 2)
        lassign $yS y0 y1
        RU m2 [expr {[lindex $su 0] - 0.15}] $y0 [expr {[lindex $su end] + 0.15}] $y1
        foreach c $su { RU via2 [expr {$c - 0.1}] [expr {$y0 + 0.05}] [expr {$c + 0.1}] [expr {$y1 - 0.05}] }
        if {![dict exists $tr B$s]} { die "$dv: net $s has no track below row $grp" }
        lassign [dict get $tr B$s] t0 t1
        set c [lindex $su 0]
        RU m2 [expr {$c - 0.15}] $t0 [expr {$c + 0.15}] $y1
        RU m3 [expr {$c - 0.15}] $t0 [expr {$c + 0.15}] $t1
        RU via2 [expr {$c - 0.1}] [expr {$t0 + 0.1}] [expr {$c + 0.1}] [expr {$t1 - 0.1}]
        RU via3 [expr {$c - 0.1}] [expr {$t0 + 0.1}] [expr {$c + 0.1}] [expr {$t1 - 0.1}]
        lassign $yDb y0 y1
        RU m3 [expr {[lindex $du 0] - 0.15}] $y0 [expr {[lindex $du end] + 0.15}] $y1
        if {![dict exists $tr B$d]} { die "$dv: net $d has no track below row $grp" }
        lassign [dict get $tr B$d] t0 t1
        set c [lindex $du 0]
        RU m3 [expr {$c - 0.15}] $t0 [expr {$c + 0.15}] $y1
        RU via3 [expr {$c - 0.1}] [expr {$t0 + 0.1}] [expr {$c + 0.1}] [expr {$t1 - 0.1}]
        # the bottom gate strap alone is below Metal2's minimum area for short single fingers: widened
        set hs [expr {max($cs, 0.3)}]
        RU m2 [expr {$uc - $hs}] [expr {$cy - $wf / 2.0 - 0.365}] [expr {$uc + $hs}] [expr {$cy - $wf / 2.0 - 0.075}]
        # gate riser
        set gy0 [expr {$cy + $wf / 2.0 + 0.12}]
        set gy1 [expr {$ytop + 1.7}]
        # the riser sits on a gate contact (the device centre for odd ng, half a pitch right of it for
        # even ng): between two of the strap's contact pads it left 0.15 um M2 notches (M2.b)
        set gu [expr {$uc + (($ng % 2) ? 0.0 : $p / 2.0)}]
        RU m2 [expr {$gu - 0.15}] $gy0 [expr {$gu + 0.15}] $gy1
        RU via2 [expr {$gu - 0.1}] [expr {$gy1 - 0.4}] [expr {$gu + 0.1}] [expr {$gy1 - 0.05}]
        if {![dict exists $tr A$g]} { die "$dv: gate net $g has no track above row $grp" }
        lassign [dict get $tr A$g] t0 t1
        RU m3 [expr {$gu - 0.15}] [expr {$gy1 - 0.45}] [expr {$gu + 0.15}] $t1
        RU via3 [expr {$gu - 0.1}] [expr {$t0 + 0.1}] [expr {$gu + 0.1}] [expr {$t1 - 0.1}]
        # ring tie to the S riser (G1 only)
        if {$sch eq "G1" && ($kind eq "pmos" || $s eq $b)} {
            set ry [expr {$cy - $wf / 2.0 - 0.59}]
            set c [lindex $su 0]
            RU m1 [expr {$c - 0.15}] [expr {$ry - 0.4}] [expr {$c + 0.15}] [expr {$ry + 0.08}]
            RU m2 [expr {$c - 0.15}] [expr {$ry - 0.58}] [expr {$c + 0.15}] [expr {$ry - 0.08}]
            RU via1 [expr {$c - 0.1}] [expr {$ry - 0.33}] [expr {$c + 0.1}] [expr {$ry - 0.13}]
            RU via2 [expr {$c - 0.1}] [expr {$ry - 0.33}] [expr {$c + 0.1}] [expr {$ry - 0.13}]
        }
    }
    # connectors (nets with a track above and below)
    set k 0
    foreach n $conns {
        set cu [expr {$u0 - 1.8 - 0.8 * $k}]
        lassign [dict get $tr B$n] b0 b1
        lassign [dict get $tr A$n] a0 a1
        RU m3 [expr {$cu - 0.2}] $b0 [expr {$cu + 0.2}] $a1
        RU via3 [expr {$cu - 0.1}] [expr {$b0 + 0.1}] [expr {$cu + 0.1}] [expr {$b1 - 0.1}]
        RU via3 [expr {$cu - 0.1}] [expr {$a0 + 0.1}] [expr {$cu + 0.1}] [expr {$a1 - 0.1}]
        incr k
    }
    # group ring, tied to the VSS track by a Metal2 drop on its high-u side
    set r0 [expr {$u0 - 1.2}]; set r1 [expr {$uend + 1.2}]
    set q0 [expr {$yD - 1.2}]; set q1 [expr {$ytop + 1.2}]
    set x0 [expr {$SX * $r0}]; set x1 [expr {$SX * $r1}]
    PRING [expr {min($x0, $x1)}] $q0 [expr {max($x0, $x1)}] $q1 0.6
    if {![dict exists $tr BVSS]} { die "row $grp: no VSS track below" }
    lassign [dict get $tr BVSS] t0 t1
    set cu [expr {$uend + 0.9}]
    RU via1 [expr {$cu - 0.1}] [expr {$q0 + 0.1}] [expr {$cu + 0.1}] [expr {$q0 + 0.5}]
    RU m2 [expr {$cu - 0.2}] $t0 [expr {$cu + 0.2}] [expr {$q0 + 0.55}]
    RU via2 [expr {$cu - 0.1}] [expr {$t0 + 0.1}] [expr {$cu + 0.1}] [expr {$t1 - 0.1}]
    RU via3 [expr {$cu - 0.1}] [expr {$t0 + 0.1}] [expr {$cu + 0.1}] [expr {$t1 - 0.1}]
    RU m3 [expr {$cu - 0.2}] $t0 [expr {$cu + 0.2}] $t1
    return [dict create tr $tr ua $ua ub $ub ybot $ybot yhi $yhi ring [list $r0 $q0 $r1 $q1] devs $infos]
}
proc trk {row key} { return [dict get [dict get $row tr] $key] }


# ------------------------------------------------------------------ passives (path coordinates)
# rppd at (u, cy) in our EXTBlock wrapper. Terminal pads: the generator's Metal2 head bar is carried
# 1.6 um beyond the EXTBlock on Metal2, with a Via2 array onto a Metal3 pad of the same size (a single
# cut on the bar was ~9 ohm in the attenuator's extraction). Returns the pads (u0 y0 u1 y1): top, bot.
proc rppd_at {name cu cy} {
    if {[devp $name kind] ne "rppd"} { die "$name: expected an rppd" }
    if {[devp $name m] != 1} { die "$name: m=[devp $name m] is not drawn by this script" }
    set w [devp $name w]; set l [devp $name l]
    place [gen_rppd $w $l] $name [expr {$::SX * $cu}] $cy
    set hw [expr {max($w / 2.0 - 0.07, 0.4)}]
    set yb1 [expr {$cy - $l / 2.0 - 0.055}]; set yb0 [expr {$cy - $l / 2.0 - 0.61 - 1.6}]
    set yt0 [expr {$cy + $l / 2.0 + 0.055}]; set yt1 [expr {$cy + $l / 2.0 + 0.61 + 1.6}]
    RU m2 [expr {$cu - $hw}] $yb0 [expr {$cu + $hw}] $yb1
    RU m2 [expr {$cu - $hw}] $yt0 [expr {$cu + $hw}] $yt1
    set pb [list [expr {$cu - $hw}] $yb0 [expr {$cu + $hw}] [expr {$cy - $l / 2.0 - 0.8}]]
    set pt [list [expr {$cu - $hw}] [expr {$cy + $l / 2.0 + 0.8}] [expr {$cu + $hw}] $yt1]
    foreach pd [list $pb $pt] {
        lassign $pd a b c d
        RU m3 $a $b $c $d
        RU via2 [expr {$a + 0.1}] [expr {$b + 0.1}] [expr {$c - 0.1}] [expr {$d - 0.1}]
    }
    return [dict create top $pt bot $pb cu $cu cy $cy xl [expr {$cu - $w / 2.0 - 0.18}] xr [expr {$cu + $w / 2.0 + 0.18}] \
                yl [expr {$cy - $l / 2.0 - 0.61}] yh [expr {$cy + $l / 2.0 + 0.61}]]
}
# a rppd whose top pad is centred on y = ytc (the pad is 1.6 um tall + the part over the head)
proc rppd_top_at {name cu ytc} {
    set l [devp $name l]
    return [rppd_at $name $cu [expr {$ytc - $l / 2.0 - 1.505}]]
}
proc rppd_h {name} { return [expr {[devp $name l] + 2 * 0.61 + 3.2}] }
# cap_cmim centred at (u, cy): top plate TopMetal1 (the deck's first terminal), bottom plate Metal5
proc cap_at {name cu cy} {
    if {[devp $name kind] ne "cap_cmim"} { die "$name: expected a cap_cmim" }
    if {[devp $name m] != 1} { die "$name: m=[devp $name m] is not drawn by this script" }
    set w [devp $name w]; set l [devp $name l]
    place [gen_cap $w $l] $name [expr {$::SX * $cu}] $cy
    return [dict create cu $cu cy $cy \
        m5 [list [expr {$cu - $w / 2.0 - 0.6}] [expr {$cy - $l / 2.0 - 0.6}] [expr {$cu + $w / 2.0 + 0.6}] [expr {$cy + $l / 2.0 + 0.6}]] \
        tm1 [list [expr {$cu - $w / 2.0 + 0.2}] [expr {$cy - $l / 2.0 + 0.2}] [expr {$cu + $w / 2.0 - 0.2}] [expr {$cy + $l / 2.0 - 0.2}]]]
}
proc cap_hw {name} { return [expr {[devp $name w] / 2.0 + 0.6}] }
proc cap_hl {name} { return [expr {[devp $name l] / 2.0 + 0.6}] }
# a via stack node from Metal3 to TopMetal1 (2.4 x 2.4, centred)
proc NODE36 {cu cy} { STU [expr {$cu - 1.2}] [expr {$cy - 1.2}] [expr {$cu + 1.2}] [expr {$cy + 1.2}] 3 6 }
# TopVia2 + TopMetal2 over a TopMetal1 area (area >= 1.9 um each way)
proc TV2U {u1 y1 u2 y2} { R via6 [expr {$::SX * $u1}] $y1 [expr {$::SX * $u2}] $y2 }


# ------------------------------------------------------------------ one path's side (IF cap, LO cap, OTA)
# Drawn in path coordinates (u outward from the axis, SX = -1 for path A, +1 for path B): the two sides
# are exact mirror images. Columns, from the core outward: the VB2 line (Metal3) and the IF bias resistor
# RB in the gap beside the ladder, then the cap column (LO cap CL and its DC-block CDL side by side, the
# IF cap CI above them); below the caps the A1-sense filter (RF, CF), the OTA's output resistor RO and
# the OTA row. Returns what the block-level routing needs.
proc draw_path {side sfx} {
    global SX uL1 PLN PLP PLS yJ1 yJ2 NA NB
    set SX $side
    set pn [expr {$side < 0 ? $NA : $NB}]
    set MP MP$sfx; set MN MN$sfx; set MS MS$sfx
    set CI CI$sfx; set RB RB$sfx; set CL CL$sfx; set RT RT$sfx; set CDL CDL$sfx
    set RF RF$sfx; set CF CF$sfx; set RO RO$sfx
    set OIP MOIP$sfx; set OIM MOIM$sfx; set OLD MOLD$sfx; set OLO MOLO$sfx; set OT MOT$sfx
    set GP [net $MP 1]; set GL [net $MN 1]
    # the schematic's connections this floorplan draws (die with the device's nets if they moved)
    if {[net $CI 1] ne $GP || [net $RB 1] ne $GP} { die "$CI/$RB: expected to end on $MP's gate $GP" }
    if {[net $CL 1] ne $GL || [net $RT 0] ne $GL} { die "$CL/$RT: expected to end on $MN's gate $GL" }
    set VBL [net $RT 1]
    if {[net $CDL 0] ne $VBL || [net $CDL 1] ne "VSS" || [net $RO 1] ne $VBL} { die "$CDL/$RO: expected on $VBL (and VSS)" }
    if {[net $RF 0] ne $pn} { die "$RF: expected from $pn" }
    set AF [net $RF 1]
    if {[net $CF 0] ne $AF || [net $CF 1] ne "VSS" || [net $OIP 1] ne $AF} { die "$CF/$OIP: expected on $AF" }
    set XB [net $RO 0]
    set XA [net $OLD 0]
    set VBP [net $RB 0]
    set VREF [net $OIM 1]
    set IB [net $OT 1]
    set TA [net $OT 0]
    set IFn [net $CI 0]; set LOn [net $CL 0]

    # ---- u positions
    set uVB [expr {$uL1 + 0.7}]
    set uRB [expr {$uL1 + 1.5 + [devp $RB w] / 2.0 + 0.18}]
    set uS0 [expr {$uRB + [devp $RB w] / 2.0 + 0.18 + 1.5}]
    set hL [cap_hw $CL]; set hD [cap_hw $CDL]; set hI [cap_hw $CI]
    set gRT [expr {[devp $RT w] + 0.36 + 3.0}]
    set uCL [expr {$uS0 + $hL}]
    set uRT [expr {$uS0 + 2 * $hL + $gRT / 2.0}]
    set uCD [expr {$uS0 + 2 * $hL + $gRT + $hD}]
    set uCI [expr {$uS0 + $hI}]
    set uS1 [expr {max($uCD + $hD, $uCI + $hI)}]

    # ---- y positions: LO caps at the LO pair's gate exit, IF cap at the IF pair's
    set t3N [dict get $PLN t3]; set t3P [dict get $PLP t3]; set t3S [dict get $PLS t3]
    set eLO [expr {([lindex $t3N 0] + [lindex $t3N 1]) / 2.0}]
    set eIF [expr {([lindex $t3P 0] + [lindex $t3P 1]) / 2.0}]
    set vL [expr {max($eLO, 1.5 + max([cap_hl $CL], [cap_hl $CDL]))}]
    set vI [expr {max($eIF, $vL + max([cap_hl $CL], [cap_hl $CDL]) + 8.0 + [cap_hl $CI])}]
    set cCL [cap_at $CL $uCL $vL]
    set cCD [cap_at $CDL $uCD $vL]
    set cCI [cap_at $CI $uCI $vI]

    # ---- gate exits (Metal4 on t3) onto the bottom plates: Via4 onto a Metal5 tab 0.6 um inside the
    #      plates' common inner edge; where the plate starts above the exit (its centre is never below
    #      it), the tab runs up to 2 um inside the plate
    foreach {t c} [list $t3N $cCL $t3P $cCI] {
        lassign $t y0 y1
        lassign [dict get $c m5] pu0 pv0 pu1 pv1
        RU m4 $uL1 $y0 [expr {$pu0 - 0.6}] $y1
        set ytab [expr {max($y1 + 0.6, $pv0 + 2.0)}]
        RU m5 [expr {$pu0 - 1.9}] [expr {$y0 - 0.6}] [expr {$pu0 - 0.6}] $ytab
        RU m5 [expr {$pu0 - 1.9}] [expr {$ytab - 2.0}] [expr {$pu0 + 1.0}] $ytab
        RU via4 [expr {$pu0 - 1.8}] [expr {$y0 + 0.1}] [expr {$pu0 - 0.7}] [expr {$y1 - 0.1}]
    }
    # VB2 exit of the switch array onto the VB2 line
    lassign $t3S y0 y1
    RU m4 $uL1 $y0 [expr {$uVB + 0.3}] $y1
    RU via3 [expr {$uVB - 0.2}] [expr {$y0 + 0.1}] [expr {$uVB + 0.2}] [expr {$y1 - 0.1}]

    # ---- RB: top pad on the IF gate exit (Via3 onto it), runs down beside the ladder
    set rRB [rppd_top_at $RB $uRB $eIF]
    lassign [dict get $rRB top] a b c d
    RU m4 $uL1 [lindex $t3P 0] [expr {$c}] [lindex $t3P 1]
    RU via3 [expr {$a + 0.1}] [expr {[lindex $t3P 0] + 0.1}] [expr {$c - 0.1}] [expr {[lindex $t3P 1] - 0.1}]

    # ---- RT between CL and CDL: bottom pad -> CL's bottom plate (Metal5 tab), top pad -> CDL's top plate
    set rRT [rppd_at $RT $uRT $vL]
    lassign [dict get $rRT bot] a b c d
    set m5CL [dict get $cCL m5]
    RU m4 $a $b $c $d
    RU via3 [expr {$a + 0.1}] [expr {$b + 0.1}] [expr {$c - 0.1}] [expr {$d - 0.1}]
    RU m5 [expr {[lindex $m5CL 2] - 1.0}] $b $c $d
    RU via4 [expr {$a + 0.1}] [expr {$b + 0.1}] [expr {$c - 0.1}] [expr {$d - 0.1}]
    lassign [dict get $rRT top] a b c d
    set um [expr {($a + $c) / 2.0}]
    set ntop [expr {$d + 0.2 + 1.2}]
    RU m3 $a $b $c [expr {$ntop + 1.2}]
    NODE36 $um $ntop
    set tmCD [dict get $cCD tm1]
    RU m6 [expr {$um - 1.2}] [expr {$ntop - 1.2}] [expr {[lindex $tmCD 0] + 1.0}] [expr {$ntop + 1.2}]

    # ---- pins: IF on the IF cap's top plate (TopMetal1 tab outward, TopVia2, TopMetal2 to the edge),
    #      LO on the LO cap's (TopMetal1 tab up into the gap under CI, TopMetal2 out to the edge)
    set tmCI [dict get $cCI tm1]
    set uE [expr {$uS1 + 3.5}]
    RU m6 [expr {[lindex $tmCI 2] - 1.0}] [expr {$vI - 1.5}] [expr {$uS1 + 2.8}] [expr {$vI + 1.5}]
    TV2U [expr {$uS1 + 0.6}] [expr {$vI - 1.5}] [expr {$uS1 + 2.8}] [expr {$vI + 1.5}]
    RU m7 [expr {$uS1 + 0.6}] [expr {$vI - 1.5}] $uE [expr {$vI + 1.5}]
    set tmCL [dict get $cCL tm1]
    set yLp [expr {[lindex [dict get $cCL m5] 3] + 3.5}]
    RU m6 [expr {$uCL - 1.5}] [expr {[lindex $tmCL 3] - 1.0}] [expr {$uCL + 1.5}] [expr {$yLp + 1.5}]
    TV2U [expr {$uCL - 1.5}] [expr {$yLp - 1.5}] [expr {$uCL + 1.5}] [expr {$yLp + 1.5}]
    RU m7 [expr {$uCL - 1.5}] [expr {$yLp - 1.5}] $uE [expr {$yLp + 1.5}]
    set res [dict create uE $uE uS0 $uS0 uS1 $uS1 pinIF [list $IFn [expr {$SX * ($uE - 1.0)}] $vI] \
                 pinLO [list $LOn [expr {$SX * ($uE - 1.0)}] $yLp] top [expr {$vI + [cap_hl $CI]}] uVB $uVB]

    # ---- below the caps: the A-sense filter RF/CF, RO, then the OTA row
    set yF [expr {[lindex $yJ2 0] - 1.0}]
    set uRF [expr {$uS0 + 1.0 + [devp $RF w] / 2.0 + 0.18}]
    # RF: top pad (Metal3) over both join tracks' heights, Via3 onto this path's (yJ1 for A, yJ2 for B);
    # the other path's track ends at the far P bus, so both sides are drawn alike
    set yj [expr {$side < 0 ? $yJ1 : $yJ2}]
    set rRF [rppd_top_at $RF $uRF [expr {([lindex $yJ2 0] + [lindex $yJ2 1]) / 2.0}]]
    lassign [dict get $rRF top] a b c d
    RU m3 $a $b $c [lindex $yJ1 1]
    RU via3 [expr {$a + 0.1}] [expr {[lindex $yj 0] + 0.1}] [expr {$c - 0.1}] [expr {[lindex $yj 1] - 0.1}]
    dict set res uRF $uRF
    dict set res exitJ [expr {$c}]
    # CF beside RF's lower end; its top plate <- RF's bottom pad through a Metal3..TopMetal1 node
    lassign [dict get $rRF bot] a b c d
    set hF [cap_hw $CF]
    set nF [list [expr {$c + 1.2 + 1.2}] [expr {$b + 1.2}]]
    RU m3 $a $b [expr {[lindex $nF 0]}] [expr {$b + 1.4}]
    NODE36 {*}$nF
    set uCF [expr {[lindex $nF 0] + 1.2 + 1.0 + $hF}]
    set cCF [cap_at $CF $uCF [expr {[lindex $nF 1] + 1.2 - [cap_hl $CF]}]]
    set tmF [dict get $cCF tm1]
    RU m6 [expr {[lindex $nF 0] - 1.2}] [expr {[lindex $nF 1] - 1.2}] [expr {[lindex $tmF 0] + 1.0}] [expr {[lindex $nF 1] + 1.2}]
    set afdrop [list $a $b $c]
    # RO under CDL: top pad (VBL) <- CDL's top plate (TopMetal1 tab down to a node), bottom pad -> XB
    set uRO [expr {max($uCD, [lindex [dict get $cCF m5] 2] + 3.0)}]
    set nO [list $uRO [expr {$yF - 1.2}]]
    RU m6 [expr {$uRO - 1.2}] [expr {[lindex $nO 1] - 1.2}] [expr {$uRO + 1.2}] [expr {[lindex $tmCD 1] + 1.0}]
    NODE36 {*}$nO
    set rRO [rppd_top_at $RO $uRO [expr {[lindex $nO 1] - 1.2 - 1.0}]]
    lassign [dict get $rRO top] a b c d
    RU m3 $a $b $c [expr {[lindex $nO 1]}]
    set xbdrop [dict get $rRO bot]
    # OTA row: its highest track below the lowest of RF, CF, RO
    set ylow [expr {min([lindex [dict get $rRF bot] 1], [lindex [dict get $cCF m5] 1], [lindex $xbdrop 1]) - 1.5}]
    set devs [list $OT $OIM $OIP $OLO $OLD]
    set above [list $XA $IB $VREF $XB $AF]
    set below [list $TA $XA $XB VDD VSS]
    set mh 0
    foreach dv $devs { set mh [expr {max($mh, 2 * [dict get [sdev_info $dv] hy])}] }
    set yD [expr {$ylow - ($mh + 2.1 + [llength $above] * 1.3 - 0.5)}]
    set OTA [drow OTA_[expr {$side < 0 ? "A" : "B"}] $devs [expr {$uS0 + 3.2}] $yD $below $above]
    # A1F: RF's bottom pad down to its track; XB: RO's bottom pad down to its track
    lassign $afdrop a b c
    lassign [trk $OTA A$AF] t0 t1
    RU m3 $a $t0 $c $b
    RU via3 [expr {$a + 0.1}] [expr {$t0 + 0.1}] [expr {$c - 0.1}] [expr {$t1 - 0.1}]
    lassign $xbdrop a b c d
    lassign [trk $OTA A$XB] t0 t1
    RU m4 [expr {min($a, [dict get $OTA ub]) - 0.3}] $t0 [expr {max($c, [dict get $OTA ub]) + 0.3}] $t1
    RU m3 $a $t0 $c $b
    RU via3 [expr {$a + 0.1}] [expr {$t0 + 0.1}] [expr {$c - 0.1}] [expr {$t1 - 0.1}]
    # CF and CDL bottom plates (VSS): Metal5 tabs down to the OTA's VSS track (Via4)
    lassign [trk $OTA BVSS] v0 v1
    foreach c [list $cCF $cCD] {
        lassign [dict get $c m5] a b cc d
        set um [expr {$cc - 2.0}]
        RU m5 [expr {$um - 1.5}] [expr {$v0}] [expr {$um + 1.5}] [expr {$b + 1.0}]
        RU via4 [expr {$um - 1.4}] [expr {$v0 + 0.1}] [expr {$um + 1.4}] [expr {$v1 - 0.1}]
    }
    dict set res OTA $OTA
    dict set res rRB $rRB
    dict set res nets [dict create VBP $VBP VREF $VREF IB $IB XA $XA XB $XB]
    return $res
}

proc drow_width {devs} {
    set u 0.0; set prev ""
    foreach dv $devs {
        set in [sdev_info $dv]
        if {$prev ne ""} { set u [expr {$u + (($prev eq "nmos" && [dict get $in kind] eq "nmos") ? 0.8 : 2.0)}] }
        set u [expr {$u + 2 * [dict get $in hx]}]
        set prev [dict get $in kind]
    }
    return $u
}
proc drow_height {devs nabove} {
    set mh 0
    foreach dv $devs { set mh [expr {max($mh, 2 * [dict get [sdev_info $dv] hy])}] }
    return [expr {$mh + 2.1 + $nabove * 1.3 - 0.5}]
}

# ================================================================== the block
drc off
load mixer

# ------------------------------------------------------------------ core: plans and buses
set PLN [cc_plan MNA MNB]
set PLP [cc_plan MPA MPB]
set PLS [cc_plan MSA MSB]
foreach {pl want} [list $PLN VSS $PLP VDD $PLS OUT] {
    if {[dict get $pl cnet] ne $want} { die "[dict get $pl A]/[dict get $pl B]: common net [dict get $pl cnet], the floorplan expects $want" }
}
set NA [dict get $PLP pA]; set NB [dict get $PLP pB]
foreach pl [list $PLN $PLS] {
    if {[dict get $pl pA] ne $NA || [dict get $pl pB] ne $NB} { die "[dict get $pl A]/[dict get $pl B]: path nets differ from $NA/$NB" }
}
# per side: {P_in P_out}: each side's own path net inside, the other path's outside
set PNETS [dict create -1 [list $NA $NB] 1 [list $NB $NA]]
set BW 2.0
set BG 0.6
set uC0 [expr {max([dict get $PLN uDo], [dict get $PLP uDo], [dict get $PLS uDo]) + 0.85}]
set BUS [dict create C [list $uC0 [expr {$uC0 + $BW}]] \
                     Pin [list [expr {$uC0 + $BW + $BG}] [expr {$uC0 + 2 * $BW + $BG}]] \
                     Pout [list [expr {$uC0 + 2 * $BW + 2 * $BG}] [expr {$uC0 + 3 * $BW + 2 * $BG}]]]
set uPo1 [lindex [dict get $BUS Pout] 1]
set LW 1.2
set uL0 [expr {$uPo1 + 0.8}]
set uL1 [expr {$uL0 + $LW}]

# ------------------------------------------------------------------ core: vertical stack
# y = 0: bottom edge of the ladder ring. Between two arrays: the lower array's tracks t1..t3, a rung.
set yN0 [expr {$LW + 0.65}]
set PLN [cc_draw $PLN N $yN0]
set rung1 [list [expr {[lindex [dict get $PLN t3] 1] + 0.6}] [expr {[lindex [dict get $PLN t3] 1] + 0.6 + $LW}]]
set yP0 [expr {[lindex $rung1 1] + 1.2}]
set PLP [cc_draw $PLP P $yP0]
set rung2 [list [expr {[lindex [dict get $PLP t3] 1] + 0.6}] [expr {[lindex [dict get $PLP t3] 1] + 0.6 + $LW}]]
set yS0 [expr {[lindex $rung2 1] + 0.65}]
set PLS [cc_draw $PLS S $yS0]
set yCT [expr {[lindex [dict get $PLS t3] 1] + 0.6 + $LW}]
# P buses through all three arrays
foreach side {-1 1} {
    set SX $side
    foreach b {Pin Pout} {
        lassign [dict get $BUS $b] b0 b1
        RU m2 $b0 $yN0 $b1 [dict get $PLS yT]
        RU m5 $b0 $yN0 $b1 [dict get $PLS yT]
    }
}
set SX 1
# the ladder: outer ring and two rungs (p+), VSS stack on its vertical sides (Metal1..Metal5; Metal4 and
# its vias left out where the gate exits (t3, Metal4) cross)
PRING [expr {-$uL1}] 0 $uL1 $yCT $LW
foreach rg [list $rung1 $rung2] {
    PBAR [expr {-$uL1}] [lindex $rg 0] $uL1 [lindex $rg 1]
}
set gaps [list]
foreach pl [list $PLN $PLP $PLS] { lappend gaps [dict get $pl t3] }
foreach side {-1 1} {
    set SX $side
    STU $uL0 0 $uL1 $yCT 1 3
    RU m5 $uL0 0 $uL1 $yCT
    set ya 0.0
    foreach gp $gaps {
        STU $uL0 $ya $uL1 [expr {[lindex $gp 0] - 0.5}] 3 5
        set ya [expr {[lindex $gp 1] + 0.5}]
    }
    STU $uL0 $ya $uL1 $yCT 3 5
}
set SX 1
puts "KERF_CORE uL1 $uL1 yCT $yCT rows N [dict get $PLN R] P [dict get $PLP R] S [dict get $PLS R]"

# ------------------------------------------------------------------ below the core: A1/A2 joins
# Path A's net joins the left inner and the right outer bus and leaves to the left (to RFA); path B's
# joins the left outer and the right inner bus and leaves to the right.
set yJ1 {-2.8 -1.2}
set yJ2 {-5.4 -3.8}
foreach side {-1 1} {
    set SX $side
    foreach b {Pin Pout} {
        lassign [dict get $BUS $b] b0 b1
        RU m2 $b0 [lindex $yJ2 0] $b1 $yN0
        RU m5 $b0 [lindex $yJ2 0] $b1 $yN0
    }
}
set SX 1
# ------------------------------------------------------------------ the two paths
set PA [draw_path -1 A]
set PB [draw_path 1 B]
set SX 1
lassign [dict get $BUS Pin] pi0 pi1
lassign [dict get $BUS Pout] po0 po1
R m4 [expr {-[dict get $PA exitJ]}] [lindex $yJ1 0] $po1 [lindex $yJ1 1]
R m4 [expr {-$po1}] [lindex $yJ2 0] [dict get $PB exitJ] [lindex $yJ2 1]
ST [expr {-$pi1}] [lindex $yJ1 0] [expr {-$pi0}] [lindex $yJ1 1] 2 5
ST $po0 [lindex $yJ1 0] $po1 [lindex $yJ1 1] 2 5
ST [expr {-$po1}] [lindex $yJ2 0] [expr {-$po0}] [lindex $yJ2 1] 2 5
ST $pi0 [lindex $yJ2 0] $pi1 [lindex $yJ2 1] 2 5
set uE [expr {max([dict get $PA uE], [dict get $PB uE])}]

# ------------------------------------------------------------------ bias row (centre, below the joins)
foreach {d want} {MB0 {IB IB VSS VSS} MB1 {VBP IB VSS VSS} MB3 {PR IB VSS VSS} MPD {VBP VBP VDD VDD}
                  MPR {PR PR VDD VDD} MPRR {VB2 PR VDD VDD} MREP {VB2 VB2 VREF VSS}} {
    expect_nets $d $want
}
expect_nets CBP {VDD VBP}
expect_nets CB2 {VB2 VSS}
expect_nets CREF {VREF VSS}
expect_nets RR1 {VDD VREF}
expect_nets RR2 {VREF VSS}
expect_nets CO {OUT RFO}
expect_nets LM {VDD OUT VSS}
set bdevs {MPD MPR MPRR MREP MB0 MB1 MB3}
set babove {VBP PR IB VB2}
set bbelow {VBP PR VB2 IB VREF VDD VSS}
set bw [drow_width $bdevs]
set yDb [expr {[lindex $yJ2 0] - 1.5 - [drow_height $bdevs [llength $babove]]}]
set BIAS [drow BIAS $bdevs [expr {-$bw / 2.0}] $yDb $bbelow $babove]

# ------------------------------------------------------------------ bottom channel (Metal4 lines)
# VBP, VB2, VREF, IB across the block; every connection drops onto its line on Metal3.
set ych [expr {min([dict get $BIAS ybot], [dict get [dict get $PA OTA] ybot], [dict get [dict get $PB OTA] ybot]) - 1.5}]
set CHN {VBP VB2 VREF IB}
set chl [dict create]
set k 0
foreach n $CHN {
    dict set chl $n [list [expr {$ych - 0.8 - $k * 1.3}] [expr {$ych - $k * 1.3}]]
    incr k
}
set ychb [expr {$ych - ($k - 1) * 1.3 - 0.8}]
set xch [expr {$uE - 1.0}]
foreach n $CHN { lassign [dict get $chl $n] y0 y1; R m4 [expr {-$xch}] $y0 $xch $y1 }
# a Metal3 drop at x from y (top) down to channel line n
proc chdrop {n x ytop} {
    lassign [dict get $::chl $n] y0 y1
    R m3 [expr {$x - 0.2}] [expr {min($y0, $ytop)}] [expr {$x + 0.2}] [expr {max($y1, $ytop)}]
    R via3 [expr {$x - 0.1}] [expr {$y0 + 0.1}] [expr {$x + 0.1}] [expr {$y1 - 0.1}]
}
# a Metal5 riser at x from y (bottom) up to channel line n (Via4): the caps row below the channel
# reaches its lines on Metal5, so that its risers can never meet the Metal3 drops from above
proc chrise {n x ybot} {
    lassign [dict get $::chl $n] y0 y1
    R m5 [expr {$x - 0.5}] $ybot [expr {$x + 0.5}] $y1
    R via4 [expr {$x - 0.4}] [expr {$y0 + 0.1}] [expr {$x + 0.4}] [expr {$y1 - 0.1}]
}
# bias tracks -> channel (drops beyond the row's high-x end)
set k 0
foreach n {VBP VB2 VREF IB} {
    lassign [trk $BIAS B$n] t0 t1
    set x [expr {[dict get $BIAS ub] + 0.6 + 0.8 * $k}]
    R m4 [dict get $BIAS ub] $t0 [expr {$x + 0.3}] $t1
    R via3 [expr {$x - 0.1}] [expr {$t0 + 0.1}] [expr {$x + 0.1}] [expr {$t1 - 0.1}]
    chdrop $n $x $t1
    incr k
}
# each path: VB2 line, RB's bottom pad, OTA's IB and VREF tracks
foreach side {-1 1} P [list $PA $PB] {
    set SX $side
    set OTA [dict get $P OTA]
    set uVB [dict get $P uVB]
    lassign [dict get $::PLS t3] t0 t1
    RU m3 [expr {$uVB - 0.3}] [lindex [dict get $chl VB2] 0] [expr {$uVB + 0.3}] $t1
    RU via3 [expr {$uVB - 0.2}] [expr {[lindex [dict get $chl VB2] 0] + 0.1}] [expr {$uVB + 0.2}] [expr {[lindex [dict get $chl VB2] 1] - 0.1}]
    lassign [dict get [dict get $P rRB] bot] a b c d
    RU m3 $a [lindex [dict get $chl VBP] 0] $c $d
    RU via3 [expr {$a + 0.1}] [expr {[lindex [dict get $chl VBP] 0] + 0.1}] [expr {$c - 0.1}] [expr {[lindex [dict get $chl VBP] 1] - 0.1}]
    set k 0
    foreach n {IB VREF} {
        lassign [trk $OTA A$n] t0 t1
        set u [expr {[dict get $OTA ub] + 0.6 + 0.8 * $k}]
        RU m4 [dict get $OTA ub] $t0 [expr {$u + 0.3}] $t1
        RU via3 [expr {$u - 0.1}] [expr {$t0 + 0.1}] [expr {$u + 0.1}] [expr {$t1 - 0.1}]
        chdrop $n [expr {$SX * $u}] $t1
        incr k
    }
}
set SX 1

# ------------------------------------------------------------------ caps row (bias caps, divider)
set ycap1 [expr {$ychb - 3.0}]
set hmax [expr {max([cap_hl CBP], [cap_hl CB2], [cap_hl CREF], [rppd_h RR1] / 2.0, [rppd_h RR2] / 2.0)}]
set ycc [expr {$ycap1 - $hmax}]
# left to right: RR1, RR2, CREF, CB2, CBP
set x [expr {-(2 * [cap_hw CREF] + 2 * [cap_hw CB2] + 2 * [cap_hw CBP] + 30.0) / 2.0}]
set r1x [expr {$x + 1.0}]
set r2x [expr {$x + 6.0}]
set rR1 [rppd_top_at RR1 $r1x [expr {$ycap1 - 1.0}]]
set rR2 [rppd_top_at RR2 $r2x [expr {$ycap1 - 1.0}]]
set x [expr {$x + 10.0}]
set cREF [cap_at CREF [expr {$x + [cap_hw CREF]}] $ycc]
set x [expr {$x + 2 * [cap_hw CREF] + 10.0}]
set cB2 [cap_at CB2 [expr {$x + [cap_hw CB2]}] $ycc]
set x [expr {$x + 2 * [cap_hw CB2] + 10.0}]
set cBP [cap_at CBP [expr {$x + [cap_hw CBP]}] $ycc]
# VREF: both resistors' top pads, CREF's top plate
lassign [dict get $rR1 top] a b c d
lassign [dict get $rR2 top] a2 b2 c2 d2
R m3 $a $b $c2 $d
ST $a2 $b2 $c2 $d2 3 5
chrise VREF [expr {($a2 + $c2) / 2.0}] $b2
foreach {cap n} [list $cREF VREF $cB2 VB2] {
    lassign [dict get $cap tm1] a b c d
    set xn [expr {$a + 3.0}]
    set yn [expr {$d + 2.4}]
    R m6 [expr {$xn - 1.2}] [expr {$d - 1.0}] [expr {$xn + 1.2}] [expr {$yn + 1.2}]
    ST [expr {$xn - 1.2}] [expr {$yn - 1.2}] [expr {$xn + 1.2}] [expr {$yn + 1.2}] 4 6
    chrise $n $xn [expr {$yn - 1.2}]
}
# CBP: bottom plate (VBP) -> Metal5 tab up, Via4 onto the VBP line
lassign [dict get $cBP m5] a b c d
set xt [expr {$c - 3.0}]
lassign [dict get $chl VBP] v0 v1
R m5 [expr {$xt - 1.5}] [expr {$d - 1.0}] [expr {$xt + 1.5}] $v1
R via4 [expr {$xt - 1.4}] [expr {$v0 + 0.1}] [expr {$xt + 1.4}] [expr {$v1 - 0.1}]
set ybot_caps [expr {min($ycc - $hmax, [lindex [dict get $rR1 bot] 1] - 2.4, [lindex [dict get $rR2 bot] 1])}]

# ------------------------------------------------------------------ VSS rail (bottom)
set yV1 [expr {$ybot_caps - 2.0}]
set yV0 [expr {$yV1 - 4.0}]
R m7 [expr {-$uE}] $yV0 $uE $yV1
# CREF, CB2 bottom plates -> rail (Metal5 tab down, stack to TopMetal1, TopVia2)
foreach cap [list $cREF $cB2] {
    lassign [dict get $cap m5] a b c d
    set xt [expr {$c - 4.0}]
    R m5 [expr {$xt - 1.5}] [expr {$yV0}] [expr {$xt + 1.5}] [expr {$b + 1.0}]
    R via5 [expr {$xt - 1.4}] [expr {$yV0 + 0.1}] [expr {$xt + 1.4}] [expr {$yV1 - 0.1}]
    R m6 [expr {$xt - 1.5}] [expr {$yV0}] [expr {$xt + 1.5}] [expr {$yV1}]
    TV2 [expr {$xt - 1.5}] [expr {$yV0}] [expr {$xt + 1.5}] [expr {$yV1}]
}
# RR2's bottom pad -> rail
lassign [dict get $rR2 bot] a b c d
R m3 $a [expr {$yV0}] $c $d
ST [expr {$a - 0.8}] $yV0 [expr {$c + 0.8}] [expr {$yV0 + 2.4}] 3 6
TV2 [expr {$a - 0.8}] $yV0 [expr {$c + 0.8}] [expr {$yV0 + 2.4}]
PIN VSS m7 [expr {-$uE + 1.0}] [expr {($yV0 + $yV1) / 2.0}]

# ------------------------------------------------------------------ the band above the core: CO, VDD rail
set xLB [expr {[devp LM s] / 2.0 + [devp LM w] / 2.0}]
if {[devp LM turns] >= 3} { die "LM: the band above the core assumes the LB lead at x = s/2 + w/2 (turns < 3)" }
set cCO [cap_at CO $xLB [expr {$yCT + 2.0 + [cap_hl CO]}]]
lassign [dict get $cCO m5] co0 co1 co2 co3
# OUT: TopMetal1 bar over the switch array between its C buses (TopVia1 from the buses), tab up to CO
set yo0 [expr {[dict get $PLS y0] + 0.5}]
set yo1 [expr {[dict get $PLS yT] - 0.5}]
R m6 [expr {-$uC0 - $BW - 0.4}] $yo0 [expr {$uC0 + $BW + 0.4}] $yo1
foreach side {-1 1} {
    set SX $side
    RU via5 [expr {$uC0 + 0.1}] [expr {$yo0 + 0.1}] [expr {$uC0 + $BW - 0.1}] [expr {$yo1 - 0.1}]
}
set SX 1
R m6 [expr {$xLB - 3.0}] $yo1 [expr {$xLB + 3.0}] [expr {$co1 + 2.0}]
# VDD rail (TopMetal2) above CO
set yR0 [expr {$co3 + 2.0}]
set yR1 [expr {$yR0 + 4.0}]
set YK [expr {max($yR1 + 1.0, [dict get $PA top] + 2.0)}]
R m7 [expr {-$uE}] $yR0 -0.6 $yR1
PIN VDD m7 [expr {-$uE + 1.0}] [expr {($yR0 + $yR1) / 2.0}]
# the spiral, leads down onto YK
set LM [spiral_at LM 0.0 $YK 0]
lassign [dict get $LM la] la0 la1
lassign [dict get $LM lb] lb0 lb1
R m6 $la0 $yR0 $la1 $YK
TV2 $la0 $yR0 $la1 $yR1
R m6 $lb0 [expr {$co3 - 3.0}] $lb1 $YK
# RFO: CO's bottom plate -> Metal5 tab right, stack to TopMetal1, TopVia2, TopMetal2 to the right edge
set yr0 [expr {$co3 - 3.0}]
R m5 [expr {$co2 - 1.0}] $yr0 [expr {$co2 + 5.0}] $co3
R via5 [expr {$co2 + 2.0}] [expr {$yr0 + 0.1}] [expr {$co2 + 4.9}] [expr {$co3 - 0.1}]
R m6 [expr {$co2 + 1.9}] $yr0 [expr {$co2 + 5.0}] $co3
TV2 [expr {$co2 + 1.9}] $yr0 [expr {$co2 + 5.0}] $co3
R m7 [expr {$co2 + 1.9}] $yr0 $uE $co3
PIN RFO m7 [expr {$uE - 1.0}] [expr {($yr0 + $co3) / 2.0}]

# ------------------------------------------------------------------ power planes and straps
# VSS: TopMetal1 plane over the LO pair (TopVia1 from its C buses and from the ladder's sides)
set yvs0 [expr {$LW + 0.2}]
set yvs1 [expr {[lindex $rung1 1]}]
R m6 [expr {-$uL1 - 0.4}] $yvs0 [expr {$uL1 + 0.4}] $yvs1
set yvd0 [expr {$yP0 + 0.5}]
set yvd1 [expr {[dict get $PLP yT]}]
if {$yvd1 - $yvd0 > 28.0} {
    # a plane over 30 um in both directions needs a slit (Slt.c.TM1): a 2.8 um slot on the axis, the
    # plane joined above and below it by 4 um bands
    R m6 [expr {-$uL1 - 0.4}] $yvd0 -1.4 $yvd1
    R m6 1.4 $yvd0 [expr {$uL1 + 0.4}] $yvd1
    R m6 -1.4 $yvd0 1.4 [expr {$yvd0 + 4.0}]
    R m6 -1.4 [expr {$yvd1 - 4.0}] 1.4 $yvd1
} else {
    R m6 [expr {-$uL1 - 0.4}] $yvd0 [expr {$uL1 + 0.4}] $yvd1
}
foreach side {-1 1} {
    set SX $side
    RU via5 [expr {$uC0 + 0.1}] [expr {[dict get $PLN y0] + 0.1}] [expr {$uC0 + $BW - 0.1}] [expr {[dict get $PLN yT] - 0.1}]
    RU via5 [expr {$uL0 + 0.1}] [expr {$yvs0 + 0.5}] [expr {$uL1 - 0.1}] [expr {[lindex [dict get $PLN t3] 0] - 0.6}]
    # (0.35 um from the plane's ends: Magic centres the cut array in the area, so 0.1 left TV1.d to chance)
    RU via5 [expr {$uC0 + 0.1}] [expr {$yvd0 + 0.35}] [expr {$uC0 + $BW - 0.1}] [expr {$yvd1 - 0.35}]
}
set SX 1
# VSS strap (TopMetal2) at the centre: rail -> VSS plane, with a tap on the bias row's VSS track
R m7 -2.0 $yV0 2.0 $yvs1
TV2 -2.0 $yvs0 2.0 $yvs1
lassign [trk $BIAS BVSS] t0 t1
ST -2.0 $t0 2.0 $t1 4 6
TV2 -2.0 $t0 2.0 $t1
# VDD straps (TopMetal2) over the ladder's sides: left one from the rail, right one from the VDD plane;
# both down to the OTA rows' VDD tracks; TopVia2 onto the VDD plane
set yvb [expr {min([lindex [trk [dict get $PA OTA] BVDD] 0], [lindex [trk $BIAS BVDD] 0]) - 0.5}]
foreach side {-1 1} P [list $PA $PB] {
    set SX $side
    set s0 [expr {$uL0 - 0.4}]; set s1 [expr {$uL1 + 0.4}]
    RU m7 $s0 $yvb $s1 [expr {$side < 0 ? $yR1 : $yvd1}]
    TV2U $s0 $yvd0 $s1 $yvd1
    # bias VDD track extended to the strap, tap under it
    lassign [trk $BIAS BVDD] t0 t1
    RU m4 [expr {abs([dict get $BIAS ub])}] $t0 $s1 $t1
    STU $s0 $t0 $s1 $t1 4 6
    TV2U $s0 $t0 $s1 $t1
    # the OTA's VDD track extended to the strap, tap under it
    set OTA [dict get $P OTA]
    lassign [trk $OTA BVDD] t0 t1
    RU m4 $s0 $t0 [dict get $OTA ua] $t1
    STU $s0 $t0 $s1 $t1 4 6
    TV2U $s0 $t0 $s1 $t1
    # the OTA's VSS track extended to the column's outer edge; a strap down to the rail
    lassign [trk $OTA BVSS] t0 t1
    set us1 [dict get $P uS1]
    RU m4 [dict get $OTA ub] $t0 $us1 $t1
    STU [expr {$us1 - 6.0}] $t0 [expr {$us1 - 3.0}] $t1 4 6
    TV2U [expr {$us1 - 6.0}] $t0 [expr {$us1 - 3.0}] $t1
    RU m7 [expr {$us1 - 6.0}] $yV0 [expr {$us1 - 3.0}] $t1
}
set SX 1
# bias VDD track: the row's own track spans only the row; extended above to both straps
# CBP top plate (VDD) and RR1's bottom pad (VDD): TopMetal1 tabs, TopVia2, TopMetal2 to the straps
lassign [dict get $cBP tm1] a b c d
R m6 [expr {$a + 1.0}] [expr {$d - 1.0}] [expr {$a + 4.0}] [expr {$d + 4.0}]
TV2 [expr {$a + 1.0}] [expr {$d + 1.0}] [expr {$a + 4.0}] [expr {$d + 4.0}]
R m7 [expr {$uL0 - 0.4}] [expr {$d + 1.0}] [expr {$a + 4.0}] [expr {$d + 4.0}]
R m7 [expr {$uL0 - 0.4}] [expr {$d + 1.0}] [expr {$uL1 + 0.4}] $yvb
lassign [dict get $rR1 bot] a b c d
R m3 $a $b $c $d
ST [expr {$a - 0.8}] [expr {$b - 2.4}] [expr {$c + 0.8}] $b 3 6
R m3 $a [expr {$b - 2.4}] $c $d
TV2 [expr {$a - 0.8}] [expr {$b - 2.4}] [expr {$c + 0.8}] $b
R m7 [expr {-$uL1 - 0.4}] [expr {$b - 2.4}] [expr {$c + 0.8}] $b
R m7 [expr {-$uL1 - 0.4}] [expr {$b - 2.4}] [expr {-$uL0 + 0.4}] $yvb

# ------------------------------------------------------------------ pins
foreach P [list $PA $PB] {
    foreach k {pinIF pinLO} {
        lassign [dict get $P $k] n x y
        PIN $n m7 $x $y
    }
}
# IB: the IB line's left end, stacked to TopMetal2
lassign [dict get $chl IB] y0 y1
ST [expr {-$xch}] [expr {$y1 - 2.6}] [expr {-$xch + 2.4}] $y1 4 6
TV2 [expr {-$xch}] [expr {$y1 - 2.6}] [expr {-$xch + 2.4}] $y1
R m7 [expr {-$uE}] [expr {$y1 - 2.6}] [expr {-$xch + 2.4}] $y1
PIN IB m7 [expr {-$uE + 1.0}] [expr {$y1 - 1.3}]

# ------------------------------------------------------------------ facts for the tests (kerf.layout.script_info)
puts "KERF_INFO core_half_width $uL1"
puts "KERF_INFO join_band [lindex $yJ2 0] [lindex $yJ1 1]"
puts "KERF_INFO side_window $ych [dict get $PA top] $uE"
puts "KERF_INFO bus_pin_left [expr {-$pi1}] [expr {-$pi0}] [expr {([lindex $rung1 0] + [lindex $rung1 1]) / 2.0}]"
puts "KERF_INFO join_a [expr {-[dict get $PA exitJ]}] $po1 [join $yJ1]"
foreach pl [list $PLN $PLP $PLS] {
    puts "KERF_INFO rows_[dict get $pl A] [dict get $pl R] [dict get $pl nf]"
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
