# KERF 3-bit IF attenuator: the whole block drawn in Magic (IHP SG13G2).
#
# Run (make does this, from a build folder):
#   PDK=ihp-sg13g2 KERF_PARAMS=<params.tcl> KERF_GDS=<out.gds> \
#     magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc attenuator.tcl </dev/null
#
# Inputs (environment, or Tcl variables of the same name set before this file is sourced):
#   KERF_PARAMS   Tcl file written by kerf.layout from the xschem LVS netlist of attenuator.sch:
#                 one "set DEV(<name>) {kind .. w .. l .. ng .. m .. nets {..}}" per device
#                 (w, l in um; w of a MOS is the total width). No size is typed in this script.
#   KERF_GDS      output GDS path
#
# Devices come only from the kit's generators (magic::gencell_makecell sg13g2::...); everything else
# (stripes, vias, rails, buses, rings, taps, labels) is drawn here.
#
# Floorplan (um, y up). Leg P (INP->OUTP) is drawn in y > 0; leg N (INN->OUTN) is the same code
# with every y negated and every device mirrored ("v"), so the two legs are exact mirror images
# about y = 0. Between them runs the control bus (Metal3, 6 lines); the six inverters sit in a
# guard-ringed block at the left. Per leg, from the centre outward:
#   p+ guard ring (bottom side) | row 1: MA MB MS MC per section (gate jumpers down on Metal2)
#   row 2: RA over MA, RS over MS, RB over MC (and RT over MC2), each with Metal1/Metal2 port pads
#   node band (Metal3 + Metal4) | p+ ring top side (VSS: Metal2..Metal5, TopVia1 to TopMetal1).
# Low-resistance routing (the RC-extracted view must meet the same rows as the schematic):
#  - every switch has Via2 along its whole upper (drain) and lower (source) Metal2 stripe, onto a
#    Metal3 plate per stripe; the lower plate also gets Via3 onto Metal4;
#  - a node (INx, A1, A2, OUTx) is Metal3 where it is an upper-stripe or resistor-top net, Metal4
#    where it is a lower-stripe net, and both (Via3 array) in its band between: no narrow rail;
#  - VSS: the MA/MC source plates drop on Metal4 into a Metal4 + Metal5 spine along the centre line,
#    tied by Via4/TopVia1 strips to a TopMetal1 plane (three bands, rule Slt.c) that carries the
#    block's VSS pin; RT's bottom pad drops on Metal4 into MC2's source pad;
#  - resistor ports: Metal1/Metal2 pads with Via1/Via2 arrays beside the generator's bar (the bar's
#    own Via2 capacity was one cut).

# ------------------------------------------------------------------ inputs
foreach v {KERF_PARAMS KERF_GDS} {
    if {![info exists $v]} {
        if {[info exists ::env($v)]} { set $v $::env($v) } else {
            puts stderr "attenuator.tcl: $v is not set (environment or Tcl variable)"; quit -noprompt
        }
    }
}
source $KERF_PARAMS

# ------------------------------------------------------------------ the block's interface
# The ports in the order of attenuator.sym (the block's subcircuit line). PIN makes each pin label a Magic
# port whose index is the pin's place in this list; at the end the indices are read back from the drawn
# cell (KERF_PORT lines), kerf.layout writes them into the GDS, and LVS compares that order with the
# schematic's.
set PORTS {VDD VSS INP INN OUTP OUTN B0 B1 B2}

proc die {msg} { puts stderr "attenuator.tcl: $msg"; quit -noprompt }
proc devp {name key} {
    global DEV
    if {![info exists DEV($name)]} { die "device $name is not in the schematic netlist ($::KERF_PARAMS)" }
    return [dict get $DEV($name) $key]
}

# ------------------------------------------------------------------ drawing helpers
# All leg geometry is given in leg-local coordinates; S = +1 (leg P) or -1 (leg N) mirrors y.
set S 1
proc g {v} { return [expr {round($v * 200.0) / 200.0}] }
proc R {layer x1 y1 x2 y2} {
    global S
    set ya [expr {$S * $y1}]; set yb [expr {$S * $y2}]
    set xl [g [expr {min($x1, $x2)}]]; set xr [g [expr {max($x1, $x2)}]]
    set yl [g [expr {min($ya, $yb)}]]; set yr [g [expr {max($ya, $yb)}]]
    if {$xr <= $xl || $yr <= $yl} { die "empty $layer box $x1 $y1 $x2 $y2" }
    box $xl $yl $xr $yr
    paint $layer
}
# Via1 / Via2 areas (Magic makes the cut array and the metal of both planes inside the area)
proc V1 {x1 y1 x2 y2} { R m2c $x1 $y1 $x2 $y2 }
proc V2 {x1 y1 x2 y2} { R m3c $x1 $y1 $x2 $y2 }
# Via<n> area (n = 1..6: Via1..Via4, TopVia1, TopVia2) with the metal of both layers 0.06 um beyond it
# (Via1..Via4; Magic's own endcap rule) - TopVia1/TopVia2 get their enclosure from the cut border and
# from the TopMetal1 plane. Stacking: only vias of adjacent levels may share an area in Magic.
proc VIA {n x1 y1 x2 y2} {
    set c [lindex {- m2c m3c via3 via4 via5 via6} $n]
    if {$n <= 4} {
        set lo [lindex {- m1 m2 m3 m4} $n]; set hi [lindex {- m2 m3 m4 m5} $n]
        foreach lay [list $lo $hi] {
            R $lay [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
        }
    }
    R $c $x1 $y1 $x2 $y2
}
# a pin: label on metal that is drawn in this cell
proc PIN {name layer x y} {
    global S
    set i [lsearch -exact $::PORTS $name]
    if {$i < 0} { die "pin $name is not in PORTS" }
    set yy [g [expr {$S * $y}]]; set xx [g $x]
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
# rppd: the kit generator (no per-device guard), wrapped in a cell of ours that carries the
# EXTBlock (111/0) the LVS deck needs to recognise the resistor, as a Magic mask hint:
# this Magic version's cifoutput rule for EXTBLOCK (bloat-all) produces nothing.
proc gen_rppd {w l} {
    global GEN
    set key [list rppd $w $l]
    if {![info exists GEN($key)]} {
        set inner [magic::gencell_makecell sg13g2::rppd w $w l $l m 1 nx 1 bar 0 guard 0]
        set wrap [string map {. p} "kerf_rppd_w${w}_l${l}"]
        load $wrap
        getcell $inner child 0 0 parent 0 0
        # GatPoly of the resistor incl. heads: x +-w/2, y +-(l/2 + 0.43); EXTBlock 0.18 beyond (Rppd.d)
        set hx [expr {$w / 2.0 + 0.18}]; set hy [expr {$l / 2.0 + 0.43 + 0.18}]
        units internal
        property MASKHINTS_EXTBLOCK [format "%d %d %d %d" [expr {round(-$hx * 200)}] [expr {round(-$hy * 200)}] \
                                              [expr {round($hx * 200)}] [expr {round($hy * 200)}]]
        units microns
        load attenuator
        set GEN($key) $wrap
    }
    return $GEN($key)
}
# place a generated cell with its origin at leg-local (x, y); named after the schematic device
proc place {cell name x y} {
    global S
    set yy [g [expr {$S * $y}]]; set xx [g $x]
    if {$S > 0} {
        getcell $cell child 0 0 parent $xx $yy
    } else {
        getcell $cell child 0 0 parent $xx $yy v
    }
    identify $name
}

# ------------------------------------------------------------------ constants (um)
set PITCH_ADD 0.38     ;# finger pitch = l + 0.38 (kit generator, contact 0.16 + 2 x 0.11)
set DGAP 1.0           ;# outline-to-outline gap between row-1 devices
set RING 0.6           ;# p+ ring side width
set RINGTOP 1.2        ;# wide top side of a leg ring (VSS rail on top of it)
set RGAP 1.8           ;# device row top -> resistor row base (room for the resistors' bottom pads)
set PADLO 0.65         ;# device row top -> bottom pads (Metal1/Metal2 clear of the guard ring and gate strap)
set PADTOP 2.35        ;# resistor top pads reach y0 + l + PADTOP
set BANDH 5.0          ;# height of the node band (Metal3 + Metal4) above the resistors
set SPINE 5.0          ;# VSS spine (Metal4 + Metal5) covers |y| <= SPINE
set CLR 0.7            ;# plate-to-plate clearance between nets on one layer (M*.f: 0.6 um beside wide metal)
set BUSW 0.45          ;# control bus line width
set BUSP 0.9           ;# control bus pitch
# control bus lines (absolute y): order of the six inverter outputs
set BUSY [dict create B0N 2.25 B0D 1.35 B1N 0.45 B1D -0.45 B2N -1.35 B2D -2.25]

# MOS outline and feature offsets (kit generator, guard 1, conn_gates 1, viagate 100), from origin:
#  columns x_i = (i - nf/2) p, i = 0..nf, Metal1 0.26 wide, |y| <= wf/2 - 0.07;
#  gate straps Metal2 |y| in [wf/2 + 0.075, wf/2 + 0.365]; guard Metal1 |x| in [cs + 0.43, cs + 0.59]
#  and |y| in [wf/2 + 0.51, wf/2 + 0.67]; outline (pSD) |x| <= cs + 0.69, |y| <= wf/2 + 0.77.
proc mos_info {name} {
    global PITCH_ADD
    set w [devp $name w]; set l [devp $name l]; set ng [devp $name ng]
    if {[devp $name m] != 1} { die "$name: m=[devp $name m] is not drawn by this script (use ng)" }
    set wf [expr {$w / double($ng)}]
    set p [expr {$l + $PITCH_ADD}]
    set cs [expr {$ng * $p / 2.0}]
    return [dict create kind [devp $name kind] wf $wf l $l nf $ng p $p cs $cs hx [expr {$cs + 0.69}] hy [expr {$wf / 2.0 + 0.77}]]
}

# ------------------------------------------------------------------ RF MOS with S/D stripes
# Draws device $name at (cx, cy); upper stripe carries the even columns (drain pin), lower the odd.
proc rf_mos {name cx cy} {
    set d [mos_info $name]
    dict with d {}
    if {$kind ne "nmos"} { die "$name: RF switch must be an nmos" }
    set cell [gen_mos sg13_lv_nmos $wf $l $nf guard 1 conn_gates 1 viasrc 0 viadrn 0 viagate 100]
    place $cell $name $cx $cy
    set x0 [expr {$cx - $cs - 0.13}]; set x1 [expr {$cx + $cs + 0.13}]
    set yt [expr {$wf / 2.0 - 0.2}]
    R m2 $x0 [expr {$cy + 0.25}] $x1 [expr {$cy + $yt}]
    R m2 $x0 [expr {$cy - $yt}] $x1 [expr {$cy - 0.25}]
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$cx + ($i - $nf / 2.0) * $p}]
        if {$i % 2 == 0} {
            V1 [expr {$x - 0.125}] [expr {$cy + 0.35}] [expr {$x + 0.125}] [expr {$cy + $yt - 0.1}]
        } else {
            V1 [expr {$x - 0.125}] [expr {$cy - $yt + 0.1}] [expr {$x + 0.125}] [expr {$cy - 0.35}]
        }
    }
    dict set d cx $cx; dict set d cy $cy; dict set d yt $yt
    return $d
}
# gate jumper(s): Metal2 from the bottom gate strap to the bus line at absolute y = ybus
proc gate_jumpers {d ybus} {
    global S BUSW
    dict with d {}
    set n [expr {max(1, int(round(2.0 * $cs / 15.0)))}]
    set xs {}
    for {set j 0} {$j < $n} {incr j} {
        # on a gate finger, spread over the strap
        set i [expr {int(($j + 0.5) * $nf / double($n))}]
        if {$i >= $nf} { set i [expr {$nf - 1}] }
        set x [expr {$cx + ($i - $nf / 2.0 + 0.5) * $p}]
        set yb [expr {$S * $ybus}]
        R m2 [expr {$x - 0.2}] [expr {$yb - $BUSW / 2.0}] [expr {$x + 0.2}] [expr {$cy - $wf / 2.0 - 0.15}]
        V2 [expr {$x - 0.15}] [expr {$yb - 0.125}] [expr {$x + 0.15}] [expr {$yb + 0.125}]
        lappend xs $x
    }
    return $xs
}
# rppd at (cx, bottom y0): returns its port bars (Metal2, from the kit generator) as x0 x1 yb0 yb1 yt0 yt1
proc rppd_at {name cx y0} {
    set w [devp $name w]; set l [devp $name l]
    if {[devp $name kind] ne "rppd"} { die "$name: expected an rppd" }
    if {[devp $name m] != 1} { die "$name: m=[devp $name m] is not drawn by this script" }
    set cy [expr {$y0 + $l / 2.0 + 0.61}]
    place [gen_rppd $w $l] $name $cx $cy
    return [dict create cx $cx cy $cy w $w l $l y0 $y0 \
        x0 [expr {$cx - $w / 2.0 + 0.07}] x1 [expr {$cx + $w / 2.0 - 0.07}] \
        yb0 [expr {$cy - $l / 2.0 - 0.425}] yb1 [expr {$cy - $l / 2.0 - 0.055}] \
        yt0 [expr {$cy + $l / 2.0 + 0.055}] yt1 [expr {$cy + $l / 2.0 + 0.425}] \
        xl [expr {$cx - $w / 2.0 - 0.18}] xr [expr {$cx + $w / 2.0 + 0.18}] ytop [expr {$cy + $l / 2.0 + 0.61}]]
}
# Resistor port pads (Metal1 + Metal2, with Via1 + Via2 arrays), x from xa to xb (must cover the bar).
# The generator's head has one row of contacts and one row of Via1 on a 0.37 um bar; a single Via2 on
# that bar was ~9 ohm in the extraction. The pads put full Via1/Via2 arrays beside the bar, outside the
# EXTBlock, at least 0.3 um from the generator's own Via1 row. Bottom pad: from ylo up to the bar.
proc res_pad_bottom {r xa xb ylo {via3 0}} {
    set y0 [dict get $r y0]
    R m1 $xa $ylo $xb [dict get $r yb1]
    R m2 $xa $ylo $xb [dict get $r yb1]
    R m3 $xa $ylo $xb [dict get $r yb1]
    set va [list [expr {$xa + 0.1}] [expr {$ylo + 0.1}] [expr {$xb - 0.1}] [expr {$y0 - 0.05}]]
    VIA 1 {*}$va
    VIA 2 {*}$va
    if {$via3} { VIA 3 {*}$va }
}
# top pad: from the bar up to y0 + l + PADTOP; returns the pad's top
proc res_pad_top {r xa xb} {
    global PADTOP
    set yl [expr {[dict get $r y0] + [dict get $r l]}]
    set yh [expr {$yl + $PADTOP}]
    R m1 $xa [dict get $r yt0] $xb $yh
    R m2 $xa [dict get $r yt0] $xb $yh
    set va [list [expr {$xa + 0.1}] [expr {$yl + 1.25}] [expr {$xb - 0.1}] [expr {$yh - 0.1}]]
    VIA 1 {*}$va
    VIA 2 {*}$va
    return $yh
}

# ------------------------------------------------------------------ one leg
# leg: P or N; returns a dict with the leg's extents and its node rails for checks
proc draw_leg {leg sign X0} {
    global S DGAP RING RINGTOP BUSY RGAP PADLO PADTOP BANDH CLR
    set S $sign
    set out [expr {$leg eq "P" ? "OUTP" : "OUTN"}]
    # ---- row 1
    set yring0 3.5
    set yrow1 [expr {$yring0 + $RING + 0.6}]
    set hy 0
    foreach k {0 1 2} { foreach t {MA MB MS MC} { set hy [expr {max($hy, [dict get [mos_info ${t}${k}${leg}] hy])}] } }
    set y1 [expr {$yrow1 + $hy}]
    set x [expr {$X0 + $RING + 0.6}]
    set M {}
    foreach k {0 1 2} {
        foreach t {MA MB MS MC} {
            set name ${t}${k}${leg}
            set hx [dict get [mos_info $name] hx]
            dict set M $name [rf_mos $name [expr {$x + $hx}] $y1]
            set x [expr {$x + 2 * $hx + $DGAP}]
        }
    }
    set xend [expr {$x - $DGAP}]
    # guard ring bridges (Metal1) between neighbouring row-1 devices, top and bottom guard sides
    set names [dict keys $M]
    for {set i 0} {$i < [llength $names] - 1} {incr i} {
        set a [dict get $M [lindex $names $i]]; set b [dict get $M [lindex $names [expr {$i + 1}]]]
        set xa [expr {[dict get $a cx] + [dict get $a cs] + 0.43}]
        set xb [expr {[dict get $b cx] - [dict get $b cs] - 0.43}]
        foreach sg {1 -1} {
            R m1 $xa [expr {$y1 + $sg * ([dict get $a wf] / 2.0 + 0.51)}] $xb [expr {$y1 + $sg * ([dict get $a wf] / 2.0 + 0.67)}]
        }
    }
    # ---- gate jumpers to the control bus
    set busx [dict create]
    foreach k {0 1 2} {
        foreach t {MA MB MS MC} {
            set name ${t}${k}${leg}
            set gnet [lindex [devp $name nets] 1]
            if {![dict exists $BUSY $gnet]} { die "$name: gate net $gnet is not a control bus line" }
            foreach xj [gate_jumpers [dict get $M $name] [dict get $BUSY $gnet]] { dict lappend busx $gnet $xj }
        }
    }
    # ---- row 2: resistors over their switches (RA over MA, RS over MS, RB over MC, RT over MC2's right half)
    set yd [expr {$y1 + $hy}]                 ;# top of the row-1 device outlines
    set y0r [expr {$yd + $RGAP}]              ;# base of the resistor row
    set ypad [expr {$yd + $PADLO}]            ;# bottom of the resistors' bottom pads
    set Rs {}
    foreach k {0 1 2} {
        set ma [dict get $M MA${k}${leg}]; set ms [dict get $M MS${k}${leg}]; set mc [dict get $M MC${k}${leg}]
        dict set Rs RA${k}${leg} [rppd_at RA${k}${leg} [dict get $ma cx] $y0r]
        dict set Rs RS${k}${leg} [rppd_at RS${k}${leg} [dict get $ms cx] $y0r]
        if {$k < 2} {
            dict set Rs RB${k}${leg} [rppd_at RB${k}${leg} [dict get $mc cx] $y0r]
        } else {
            set q [expr {[dict get $mc cs] / 2.0}]
            dict set Rs RB${k}${leg} [rppd_at RB${k}${leg} [expr {[dict get $mc cx] - $q}] $y0r]
            dict set Rs RT${leg} [rppd_at RT${leg} [expr {[dict get $mc cx] + $q}] $y0r]
        }
    }
    set lmax 0
    dict for {n r} $Rs { set lmax [expr {max($lmax, [dict get $r l])}] }
    # node band (Metal3 + Metal4) right above the highest resistor top pad
    set yB0 [expr {$y0r + $lmax + $PADTOP}]
    set yB1 [expr {$yB0 + $BANDH}]
    # ---- source/drain plates. Every switch: Via2 along its whole upper and lower Metal2 stripe.
    #  upper stripe (drain) -> Metal3 plate going up; lower stripe (source) -> Metal3 plate + Via3 -> Metal4.
    #  Lower-stripe nets leave upward on Metal4 (MB, MS: the next node) or downward on Metal4 into the
    #  VSS spine (MA, MC). Upper-stripe nets leave upward on Metal3: MB drain to its node band, MS/MA/MC
    #  drains to the bottom pad of the resistor above them.
    set PX {}
    dict for {name d} $M {
        set cx [dict get $d cx]; set cs [dict get $d cs]
        set x0 [expr {$cx - $cs - 0.13}]; set x1 [expr {$cx + $cs + 0.13}]
        dict set PX $name [list $x0 $x1]
        set t [string index $name 1]
        set k [string index $name 2]
        # lower plate, Via2 + Via3 over the lower stripe
        R m3 $x0 [expr {$y1 - 2.3}] $x1 [expr {$y1 - 0.35}]
        VIA 2 [expr {$x0 + 0.1}] [expr {$y1 - 2.2}] [expr {$x1 - 0.1}] [expr {$y1 - 0.45}]
        VIA 3 [expr {$x0 + 0.1}] [expr {$y1 - 2.2}] [expr {$x1 - 0.1}] [expr {$y1 - 0.45}]
        # upper Via2 over the upper stripe
        VIA 2 [expr {$x0 + 0.1}] [expr {$y1 + 0.45}] [expr {$x1 - 0.1}] [expr {$y1 + 2.2}]
        switch [string index $name 1] {
            B {
                R m4 $x0 [expr {$y1 - 2.3}] $x1 $yB1
                R m3 $x0 [expr {$y1 + 0.35}] $x1 $yB1
            }
            S {
                R m4 $x0 [expr {$y1 - 2.3}] $x1 $yB1
                set r [dict get $Rs RS${k}${leg}]
                R m3 $x0 [expr {$y1 + 0.35}] $x1 [dict get $r yb1]
                res_pad_bottom $r $x0 $x1 $ypad
                res_pad_top $r $x0 $x1
                R m3 $x0 [dict get $r yt0] $x1 $yB0
            }
            A {
                R m4 $x0 $::SPINE $x1 [expr {$y1 - 0.35}]
                set r [dict get $Rs RA${k}${leg}]
                R m3 $x0 [expr {$y1 + 0.35}] $x1 [dict get $r yb1]
                res_pad_bottom $r $x0 $x1 $ypad
                res_pad_top $r $x0 $x1
                R m3 $x0 [dict get $r yt0] $x1 $yB0
            }
            C {
                R m4 $x0 $::SPINE $x1 [expr {$y1 - 0.35}]
                set r [dict get $Rs RB${k}${leg}]
                if {$k < 2} {
                    R m3 $x0 [expr {$y1 + 0.35}] $x1 [dict get $r yb1]
                    res_pad_bottom $r $x0 $x1 $ypad
                    res_pad_top $r $x0 $x1
                    R m3 $x0 [dict get $r yt0] $x1 $yB0
                } else {
                    # MC2 hosts RB2 (left half) and RT (right half): RT's bottom goes to VSS through a
                    # Via1..Via3 stack onto Metal4, which runs down over MC2's right half into MC2's VSS pad
                    set rt [dict get $Rs RT${leg}]
                    set xm [dict get $d cx]
                    R m3 $x0 [expr {$y1 + 0.35}] $x1 [expr {$y1 + 2.3}]
                    R m3 $x0 [expr {$y1 + 2.3}] [expr {$xm - $CLR / 2.0}] [dict get $r yb1]
                    res_pad_bottom $r $x0 [expr {$xm - $CLR / 2.0}] $ypad
                    res_pad_bottom $rt [expr {$xm + $CLR / 2.0}] $x1 $ypad 1
                    R m4 [expr {$xm + $CLR / 2.0}] [expr {$y1 - 0.35}] $x1 $y0r
                    res_pad_top $r $x0 [expr {$xm - $CLR / 2.0}]
                    res_pad_top $rt [expr {$xm + $CLR / 2.0}] $x1
                    R m3 $x0 [expr {min([dict get $r yt0], [dict get $rt yt0])}] $x1 $yB0
                }
            }
        }
    }
    # ---- node bands. Node k lives on Metal4 where it is a lower-stripe net (MB_k-1, MS_k-1), on
    # Metal3 where it is an upper-stripe or resistor-top net (MB_k, RS_k, RA_k, RB_k-1), and on both,
    # joined by a Via3 array, over MC_k-1 and MA_k between them.
    set XR [expr {$xend + 0.6 + $RING}]
    set xhi [expr {$XR + 1.0}]
    set xin [expr {$::XLEFT + 2.5}]
    foreach node {0 1 2 3} {
        if {$node == 0} {
            set m4a $xin; set m3a $xin
        } else {
            set p [expr {$node - 1}]
            set m4a [lindex [dict get $PX MB${p}${leg}] 0]
            set m3a [lindex [dict get $PX MC${p}${leg}] 0]
        }
        if {$node == 3} {
            set m4b $xhi; set m3b $xhi
        } else {
            set m4b [lindex [dict get $PX MA${node}${leg}] 1]
            set m3b [lindex [dict get $PX MS${node}${leg}] 1]
        }
        R m4 $m4a $yB0 $m4b $yB1
        R m3 $m3a $yB0 $m3b $yB1
        VIA 3 [expr {max($m3a, $m4a) + 0.1}] [expr {$yB0 + 0.1}] [expr {min($m3b, $m4b) - 0.1}] [expr {$yB1 - 0.1}]
    }
    # pins IN/OUT: Metal2 stubs at the ends of node bands 0 and 3 (Via2 arrays up to the band)
    set yc [expr {($yB0 + $yB1) / 2.0}]
    set hs [expr {min(1.9, $BANDH / 2.0 - 0.1)}]
    R m2 $::XLEFT [expr {$yc - $hs}] [expr {$::XLEFT + 10.0}] [expr {$yc + $hs}]
    VIA 2 [expr {$xin + 0.1}] [expr {$yc - $hs + 0.1}] [expr {$::XLEFT + 9.9}] [expr {$yc + $hs - 0.1}]
    R m2 [expr {$xhi - 10.0}] [expr {$yc - $hs}] $xhi [expr {$yc + $hs}]
    VIA 2 [expr {$xhi - 9.9}] [expr {$yc - $hs + 0.1}] [expr {$xhi - 1.0}] [expr {$yc + $hs - 0.1}]
    # ---- guard ring around the leg (p+, VSS); wide top side carries RV (Metal2..Metal5) tied to the
    # TopMetal1 plane: segments of Via1+Via2+Via3 alternate with segments of Via4+TopVia1
    set rva [expr {$yB1 + 0.8}]
    set yring1 [expr {$rva + $RINGTOP}]
    set rvb $yring1
    PRING $X0 $yring0 $XR $yring1 $RING
    R psd [expr {$X0 + $RING}] $rva [expr {$XR - $RING}] [expr {$yring1 - $RING}]
    R m1 [expr {$X0 + $RING}] $rva [expr {$XR - $RING}] [expr {$yring1 - $RING}]
    foreach lay {m2 m3 m4} { R $lay $X0 $rva $XR $rvb }
    set seg 8.0
    set j 0
    for {set xa [expr {$X0 + 2.0}]} {$xa + 2.0 < $XR - 0.3} {set xa [expr {$xa + $seg}]} {
        set xb [expr {min($xa + $seg - 0.6, $XR - 0.3)}]
        if {$j % 2 == 0} {
            foreach n {1 2 3} { VIA $n $xa [expr {$rva + 0.15}] $xb [expr {$rvb - 0.15}] }
        } else {
            # (TopVia1 kept 0.45 um inside the block edge: TopMetal1 must enclose it by 0.42 um)
            R m5 $xa [expr {$rva + 0.1}] $xb [expr {$rvb - 0.45}]
            VIA 4 [expr {$xa + 0.1}] [expr {$rva + 0.2}] [expr {$xb - 0.1}] [expr {$rvb - 0.55}]
            VIA 5 $xa [expr {$rva + 0.1}] $xb [expr {$rvb - 0.45}]
        }
        incr j
    }
    # row-1 guard rings tied to the leg ring (Metal1) at both ends
    set first [dict get $M MA0${leg}]; set last [dict get $M MC2${leg}]
    R m1 [expr {$X0 + $RING - 0.05}] [expr {$y1 - 0.4}] [expr {[dict get $first cx] - [dict get $first cs] - 0.43}] [expr {$y1 + 0.4}]
    R m1 [expr {[dict get $last cx] + [dict get $last cs] + 0.43}] [expr {$y1 - 0.4}] [expr {$XR - $RING + 0.05}] [expr {$y1 + 0.4}]
    # ---- pins
    set in [expr {$leg eq "P" ? "INP" : "INN"}]
    PIN $in m2 [expr {$::XLEFT + 0.4}] $yc
    PIN $out m2 [expr {$xhi - 0.4}] $yc
    PIN VSS m2 [expr {$X0 + 1.0}] [expr {($rva + $rvb) / 2.0}]
    return [dict create busx $busx XR $XR xhi $xhi ytop $yring1 yring0 $yring0]
}

# ------------------------------------------------------------------ control block (6 inverters)
# inverter k (0..5): section s = k/2, stage = k%2 (0: Bs -> BsN, 1: BsN -> BsD).
# Devices: MP<s><stage> (pmos, guard 0, bottom gate contact), MN<s><stage> (nmos, top gate contact).
proc draw_control {xleft} {
    global S BUSY
    set S 1
    set ypa 1.75; set yna -1.25            ;# active centres of the pmos / nmos rows
    set ring0 -4.7; set ring1 6.0
    set x0 [expr {$xleft + 3.0}]
    set links [dict create]
    set xs {}
    foreach s {0 1 2} {
        # stage 1 (BsN -> BsD) on the left, stage 0 (Bs -> BsN) 2.6 um to its right
        set xb [expr {$x0 + 5.8 * $s}]
        dict set links $s 1 $xb
        dict set links $s 0 [expr {$xb + 2.6}]
        lappend xs $xb [expr {$xb + 2.6}]
    }
    set xmin [expr {[lindex [lsort -real $xs] 0]}]
    set xmax [expr {[lindex [lsort -real $xs] end]}]
    # n-well and VDD tap strip (n+ in the well, Metal1)
    R nwell [expr {$xmin - 1.6}] [expr {$ypa - 1.31}] [expr {$xmax + 1.6}] 4.8
    R nsd [expr {$xmin - 1.2}] 3.8 [expr {$xmax + 1.2}] 4.3
    R m1 [expr {$xmin - 1.2}] 3.8 [expr {$xmax + 1.2}] 4.3
    R nsc [expr {$xmin - 1.1}] 3.9 [expr {$xmax + 1.1}] 4.2
    set bus_x [dict create]
    foreach s {0 1 2} {
        foreach st {0 1} {
            set xi [dict get $links $s $st]
            set pn MP${s}${st}; set nn MN${s}${st}
            set pi [mos_info $pn]; set ni [mos_info $nn]
            if {[dict get $pi kind] ne "pmos" || [dict get $ni kind] ne "nmos"} { die "$pn/$nn: expected pmos/nmos" }
            if {[dict get $pi nf] != 2 || [dict get $ni nf] != 2} { die "$pn/$nn: the inverter layout is drawn for ng=2" }
            set wp [dict get $pi wf]; set wn [dict get $ni wf]
            if {$wp > 2.5 || $wn > 2.0} { die "$pn/$nn: finger width too large for the inverter rows" }
            set pc [gen_mos sg13_lv_pmos $wp [dict get $pi l] 2 guard 0 topc 0 botc 1 conn_gates 1 viasrc 0 viadrn 0 viagate 0]
            set nc [gen_mos sg13_lv_nmos $wn [dict get $ni l] 2 guard 0 topc 1 botc 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0]
            # generator: active centre is 0.095 above (pmos) / below (nmos) the cell origin
            set yp [expr {$ypa - 0.095}]; set yn [expr {$yna + 0.095}]
            place $pc $pn $xi $yp
            place $nc $nn $xi $yn
            set pp [dict get $pi p]
            # pmos: columns |y - ypa| <= wp/2 - 0.07; bottom gate strap [ypa - wp/2 - 0.30, - 0.14]
            set pct [expr {$ypa + $wp / 2.0 - 0.07}]; set pcb [expr {$ypa - $wp / 2.0 + 0.07}]
            set nct [expr {$yna + $wn / 2.0 - 0.07}]; set ncb [expr {$yna - $wn / 2.0 + 0.07}]
            set pgs [expr {$ypa - $wp / 2.0 - 0.14}]; set ngs [expr {$yna + $wn / 2.0 + 0.14}]
            # drains (outer columns) joined by a bar above the pmos / below the nmos and a link on the left
            set pbar0 [expr {$pct + 0.19}]; set pbar1 [expr {$pbar0 + 0.2}]
            set nbar1 [expr {$ncb - 0.2}];  set nbar0 [expr {$nbar1 - 0.2}]
            foreach c {-1 1} {
                set xc [expr {$xi + $c * $pp}]
                R m1 [expr {$xc - 0.13}] $pcb [expr {$xc + 0.13}] $pbar1
                R m1 [expr {$xc - 0.13}] $nbar0 [expr {$xc + 0.13}] $nct
            }
            R m1 [expr {$xi - 1.15}] $pbar0 [expr {$xi + $pp + 0.13}] $pbar1
            R m1 [expr {$xi - 1.15}] $nbar0 [expr {$xi + $pp + 0.13}] $nbar1
            R m1 [expr {$xi - 1.15}] -2.6 [expr {$xi - 0.85}] $pbar1
            # gate: strap to strap, then the input branch to the right
            R m1 [expr {$xi - 0.1}] [expr {$ngs}] [expr {$xi + 0.1}] [expr {$pgs}]
            # sources (middle column): Via1, Metal2 up to the VDD strip / down to the VSS ring side
            V1 [expr {$xi - 0.125}] [expr {$pcb + 0.1}] [expr {$xi + 0.125}] [expr {$pct - 0.1}]
            R m2 [expr {$xi - 0.2}] $pcb [expr {$xi + 0.2}] 4.3
            V1 [expr {$xi - 0.15}] 3.9 [expr {$xi + 0.15}] 4.2
            V1 [expr {$xi - 0.125}] [expr {$ncb + 0.1}] [expr {$xi + 0.125}] [expr {$nct - 0.1}]
            R m2 [expr {$xi - 0.2}] [expr {$ring0 + 0.05}] [expr {$xi + 0.2}] $nct
            V1 [expr {$xi - 0.15}] [expr {$ring0 + 0.15}] [expr {$xi + 0.15}] [expr {$ring0 + 0.45}]
            # output onto its control bus line (Via1 + Via2 stacked on the link)
            set onet [lindex [devp $pn nets] 0]
            if {$onet ne [lindex [devp $nn nets] 0]} { die "$pn/$nn: drains on different nets" }
            set yb [dict get $BUSY $onet]
            R m2 [expr {$xi - 1.2}] [expr {$yb - 0.25}] [expr {$xi - 0.8}] [expr {$yb + 0.25}]
            V1 [expr {$xi - 1.125}] [expr {$yb - 0.125}] [expr {$xi - 0.875}] [expr {$yb + 0.125}]
            V2 [expr {$xi - 1.125}] [expr {$yb - 0.125}] [expr {$xi - 0.875}] [expr {$yb + 0.125}]
            dict set bus_x $onet [expr {$xi - 1.2}]
            if {$st == 1} {
                # input BsN: the branch reaches the link of stage 0 (its output) on the right
                R m1 $xi -0.1 [expr {[dict get $links $s 0] - 0.85}] 0.1
            } else {
                # input Bs: branch, Via1, Metal2 up to y = 7.0 + 0.9 s, Via2, Metal3 to the left edge
                R m1 $xi -0.1 [expr {$xi + 1.4}] 0.1
                R m1 [expr {$xi + 0.9}] -0.2 [expr {$xi + 1.4}] 0.2
                V1 [expr {$xi + 1.0}] -0.125 [expr {$xi + 1.3}] 0.125
                set yB [expr {7.0 + 0.9 * $s}]
                R m2 [expr {$xi + 0.95}] -0.2 [expr {$xi + 1.35}] [expr {$yB + 0.25}]
                V2 [expr {$xi + 1.0}] [expr {$yB - 0.125}] [expr {$xi + 1.3}] [expr {$yB + 0.125}]
                R m3 $xleft [expr {$yB - 0.25}] [expr {$xi + 1.35}] [expr {$yB + 0.25}]
                PIN B$s m3 [expr {$xleft + 0.4}] $yB
            }
        }
    }
    # VDD: strip -> Via1 -> Metal2 to the left edge
    R m2 $xleft 3.8 [expr {$xmin - 0.8}] 4.3
    V1 [expr {$xmin - 1.1}] 3.9 [expr {$xmin - 0.85}] 4.2
    PIN VDD m2 [expr {$xleft + 0.4}] 4.05
    # p+ ring around the control group (VSS)
    set xr [expr {$xmax + 3.0}]
    PRING $xleft $ring0 $xr $ring1 0.6
    PIN VSS m1 [expr {$xleft + 0.3}] 0.0
    return [dict create xr $xr bus_x $bus_x ring0 $ring0 ring1 $ring1]
}

# ------------------------------------------------------------------ the block
drc off
load attenuator
set XLEFT 0.0
set C [draw_control $XLEFT]
set XL [expr {[dict get $C xr] + 2.0}]
set P [draw_leg P 1 $XL]
set N [draw_leg N -1 $XL]
set S 1
# VSS bridges: control ring <-> leg rings (Metal1)
# (mirror-symmetric: the control ring spans y -4.7 .. 6.0, the leg rings start at |y| = 3.5)
foreach sg {1 -1} {
    R m1 [expr {[dict get $C xr] - 0.6}] [expr {$sg * 4.1}] [expr {$XL + 0.6}] [expr {$sg * 4.7}]
}
# VSS spine (Metal4 + Metal5) along the centre line, under which run the control bus (Metal3) and the
# gate jumpers (Metal2); the MA/MC source pads of both legs join it. Via4 + TopVia1 strips tie it to the
# TopMetal1 plane between the bus and the leg rings (clear of every lower via).
set XR [dict get $P XR]
set xhi [dict get $P xhi]
foreach lay {m4 m5} { R $lay $XLEFT [expr {-$SPINE}] $XR $SPINE }
foreach sg {1 -1} {
    foreach {ya yb} {2.55 3.4 4.2 4.9} {
        VIA 4 [expr {$XL + 0.4}] [expr {$sg * ($ya + 0.1)}] [expr {$XR - 0.4}] [expr {$sg * ($yb - 0.1)}]
        VIA 5 [expr {$XL + 0.3}] [expr {$sg * $ya}] [expr {$XR - 0.3}] [expr {$sg * $yb}]
    }
}
# control ring (left side) onto the spine: Via1..Via3 below the VSS pin, Via4 + TopVia1 above it
foreach n {1 2 3} { VIA $n 0.15 -4.5 0.45 -0.6 }
VIA 4 0.75 0.7 1.25 3.2
VIA 5 0.65 0.6 1.35 3.3
# TopMetal1: VSS over the whole block, as three bands no wider than 30 um (rule Slt.c: a wider
# TopMetal1 needs slits) - the centre band over the spine and one band over each leg's ring top -
# joined by 6 um bridges every 40 um. The block's VSS pin is a TopMetal1 label on the centre band.
set Y [dict get $P ytop]
set TB 12.0
R m6 $XLEFT [expr {-$TB}] $xhi $TB
foreach sg {1 -1} {
    R m6 $XLEFT [expr {$sg * ($TB + 2.0)}] $xhi [expr {$sg * $Y}]
    for {set xb [expr {$XLEFT + 4.0}]} {$xb + 6.0 <= $xhi} {set xb [expr {$xb + 40.0}]} {
        R m6 $xb [expr {$sg * $TB}] [expr {$xb + 6.0}] [expr {$sg * ($TB + 2.0)}]
    }
}
PIN VSS m6 [expr {$XLEFT + 1.0}] 0.0
# control bus lines (Metal3), from the inverter output to the last gate jumper of both legs
dict for {net y} $BUSY {
    set xs [concat [dict get [dict get $P busx] $net] [dict get [dict get $N busx] $net]]
    set xe [expr {[lindex [lsort -real $xs] end] + 0.5}]
    R m3 [dict get [dict get $C bus_x] $net] [expr {$y - $BUSW / 2.0}] $xe [expr {$y + $BUSW / 2.0}]
}

select top cell
set bb [box values]
puts "KERF_BBOX $bb"
drc on
drc check
drc catchup
set errs [drc listall why]
set nerr 0
foreach {why boxes} $errs { incr nerr [llength $boxes]; puts "MAGIC_DRC $why : [llength $boxes]" }
puts "MAGIC_DRC_TOTAL $nerr"
# the block's interface as drawn: Magic's port indices, read back from the cell
select top cell
for {set i [port first]} {$i >= 0} {set i [port $i next]} { puts "KERF_PORT $i [port $i name]" }
gds write $KERF_GDS
puts "KERF_GDS_WRITTEN $KERF_GDS"
quit -noprompt
