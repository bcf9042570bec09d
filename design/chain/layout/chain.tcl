# KERF 24 GHz transmit chain: the top cell, drawn in Magic (IHP SG13G2).
#
# Run (make layout BLOCK=chain does this, from a build folder):
#   PDK=ihp-sg13g2 KERF_PARAMS=<params.tcl> KERF_GDS=<out.gds> \
#     magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc chain.tcl </dev/null
#
# Inputs (environment, or Tcl variables of the same name set before this file is sourced):
#   KERF_PARAMS   Tcl file written by kerf.layout from the xschem LVS netlist of chain.sch:
#                   DEV(<name>)  one per device of the top (the IREF splitter MN0, MN1, MP0, MP1, MP2:
#                                kind, w, l, ng, m, nets) and one per block instance (xatt, xmix, xdrv:
#                                kind block, model, nets, ports);
#                   BLK(<block>) the block's own layout, built by kerf.layout from its own script
#                                (design/<block>/layout/<block>.tcl) and copied with its sub-cells
#                                renamed <block>__<cell>: gds path, top cell, bounding box;
#                   PINS(<block>) the block's pin labels and the box of its shape under each.
#                 No size and no block coordinate is typed here: the floorplan is computed from the
#                 blocks' bounding boxes and pin boxes, the splitter from its devices' W/L/ng.
#   KERF_GDS      output GDS path
#
# Floorplan (um; x = 0 is the mixer's axis, the mixer at the origin as drawn):
#   centre     the mixer (spiral at the top; IF pins IFP/IFN and LO pins LOP/LON on its left/right edges
#              at mirrored heights, RFO on its right edge, VDD on its left edge, IB on its left edge)
#   right      the driver, its RFIN at the height of the mixer's RFO: the 24 GHz node RFI is one straight
#              TopMetal2 line across the gap between the two blocks; RFOUT, VSS and VDD of the driver
#              run on to the right edge (pins)
#   below      the attenuator, turned by 90 degrees so that its outputs OUTP/OUTN point up on the mixer's
#              axis at mirrored x: the IF lines OUTP -> IFP and OUTN -> IFN are exact mirror images
#              (TopMetal1 across under the mixer, TopMetal2 up beside it); its inputs and control bits
#              point down to the bottom edge (pins IFP, IFN, B0, B1, B2)
#   LO         LOP and LON run straight down beside the mixer (TopMetal2, mirror images) to the bottom edge
#   splitter   MN0/MN1/MP0/MP1/MP2 in one row in its own p+ ring, left of the attenuator near the bottom;
#              IB_MIX up to the mixer's IB, IB_DRV up and across under the mixer to the driver's IBIAS;
#              IREF down to the bottom edge
#   power      VDD: TopMetal2 along the top (left edge -> gap above the RF line -> the driver's VDD strip),
#              down the left edge (the mixer's VDD), and a TopMetal1 line along the bottom (attenuator,
#              splitter); pins on the left edge, bottom-left and right edge.
#              VSS: the mixer's bottom rail -> a 20 um TopMetal2 strap down the axis over the attenuator
#              (TopVia2 arrays onto its TopMetal1 VSS plane) -> bottom pin; the driver's VSS strip -> right
#              edge pin; the block rings tie them all on Metal1 (plus a Metal1/Metal2 bridge in the gap).
#   rings      every block in a p+ ring of its own (2 um, 3 um from its bounding box), tied to VSS; the
#              rings of the two blocks with spirals (mixer, driver) are cut once (no closed loop around
#              an inductor); the splitter row in a closed ring.
# Crossings (all at right angles, on another metal): the IF lines (TopMetal1) pass under the LO lines
# (TopMetal2); the quiet nets (VDD, IB_DRV, IB_MIX, IREF, B0..B2) cross signal lines on other metals
# where they must (see design/chain/layout/README.md). The RF line crosses nothing but the two rings.

# ------------------------------------------------------------------ inputs
foreach v {KERF_PARAMS KERF_GDS} {
    if {![info exists $v]} {
        if {[info exists ::env($v)]} { set $v $::env($v) } else {
            puts stderr "chain.tcl: $v is not set (environment or Tcl variable)"; quit -noprompt
        }
    }
}
source $KERF_PARAMS

# ------------------------------------------------------------------ the block's interface
# The ports in the order of chain.sym (the chain's subcircuit line). PIN makes each pin label a Magic port
# whose index is the pin's place in this list (a port with several labels, VDD and VSS, gets the same index
# on each); at the end the indices are read back from the drawn cell (KERF_PORT lines), kerf.layout writes
# them into the GDS, and LVS compares that order with the schematic's.
set PORTS {VDD VSS IFP IFN LOP LON RFOUT B0 B1 B2 IREF}

proc die {msg} { puts stderr "chain.tcl: $msg"; quit -noprompt }

proc devp {name key} {
    global DEV
    if {![info exists DEV($name)]} { die "device $name is not in the schematic netlist ($::KERF_PARAMS)" }
    if {![dict exists $DEV($name) $key]} { die "device $name has no parameter $key" }
    return [dict get $DEV($name) $key]
}
proc expect_nets {name want} {
    if {[devp $name nets] ne $want} { die "$name: nets [devp $name nets], the floorplan expects $want" }
}

# ------------------------------------------------------------------ drawing helpers (as in the blocks)
set SX 1
proc g {v} { return [expr {round($v * 200.0) / 200.0}] }
proc R {layer x1 y1 x2 y2} {
    set xl [g [expr {min($x1, $x2)}]]; set xr [g [expr {max($x1, $x2)}]]
    set yl [g [expr {min($y1, $y2)}]]; set yr [g [expr {max($y1, $y2)}]]
    if {$xr <= $xl || $yr <= $yl} { die "empty $layer box $x1 $y1 $x2 $y2" }
    box $xl $yl $xr $yr
    paint $layer
}
proc RU {layer u1 y1 u2 y2} { R $layer [expr {$::SX * $u1}] $y1 [expr {$::SX * $u2}] $y2 }
set MET {x m1 m2 m3 m4 m5 m6 m7}
set VIA {x via1 via2 via3 via4 via5 via6}
# stacked vias from level lo to level hi (<= 6) over one area; via areas inset 0.1 um (TopVia1 0.42 um)
proc ST {x1 y1 x2 y2 lo hi} {
    global VIA MET
    if {$hi > 6} { die "ST to level 7: use TV2 beside it" }
    for {set k $lo} {$k <= $hi} {incr k} { R [lindex $MET $k] $x1 $y1 $x2 $y2 }
    for {set k $lo} {$k < $hi} {incr k} {
        set m [expr {$k == 5 ? 0.42 : 0.1}]
        R [lindex $VIA $k] [expr {min($x1, $x2) + $m}] [expr {min($y1, $y2) + $m}] [expr {max($x1, $x2) - $m}] [expr {max($y1, $y2) - $m}]
    }
}
# TopVia2 area with TopMetal1 and TopMetal2 over it (never on a TopVia1 area: TV1.d)
proc TV2 {x1 y1 x2 y2} { R m6 $x1 $y1 $x2 $y2; R m7 $x1 $y1 $x2 $y2; R via6 $x1 $y1 $x2 $y2 }
proc PIN {name layer x y} {
    set i [lsearch -exact $::PORTS $name]
    if {$i < 0} { die "pin $name is not in PORTS" }
    set xx [g $x]; set yy [g $y]
    box $xx $yy $xx $yy
    label $name c $layer
    port make [expr {$i + 1}]
}
# p+ substrate ring (Activ + pSD + Cont + Metal1), outer corners x1,y1 x2,y2, side width wd; with gx0 < gx1
# the top side is cut between gx0 and gx1 (Activ and Metal1: no closed loop)
proc PRING {x1 y1 x2 y2 wd {gx0 ""} {gx1 ""}} {
    set sides [list $x1 $y1 $x2 [expr {$y1 + $wd}] \
                    $x1 $y1 [expr {$x1 + $wd}] $y2 \
                    [expr {$x2 - $wd}] $y1 $x2 $y2]
    if {$gx0 eq ""} {
        lappend sides $x1 [expr {$y2 - $wd}] $x2 $y2
    } else {
        lappend sides $x1 [expr {$y2 - $wd}] $gx0 $y2 $gx1 [expr {$y2 - $wd}] $x2 $y2
    }
    foreach {a b c d} $sides {
        R psd $a $b $c $d
        R m1 $a $b $c $d
        set h [expr {($wd - 0.3) / 2.0}]
        if {abs($d - $b) <= $wd + 1e-6} {
            R psc [expr {min($a, $c) + $h}] [expr {$b + $h}] [expr {max($a, $c) - $h}] [expr {$d - $h}]
        } else {
            R psc [expr {$a + $h}] [expr {$b + $h}] [expr {$c - $h}] [expr {$d - $h}]
        }
    }
}
proc GRING {grp x1 y1 x2 y2 wd} { PRING $x1 $y1 $x2 $y2 $wd }

# ------------------------------------------------------------------ device generator (kit)
array set GEN {}
proc gen_mos {kind wf l nf args} {
    global GEN
    set key [list $kind $wf $l $nf {*}$args]
    if {![info exists GEN($key)]} {
        set GEN($key) [magic::gencell_makecell sg13g2::$kind w $wf l $l nf $nf m 1 {*}$args]
    }
    return $GEN($key)
}
proc place {cell name x y} {
    getcell $cell child 0 0 parent [g $x] [g $y]
    identify $name
}

# ------------------------------------------------------------------ a row of small devices (the mixer's drow)
# Each device is the kit generator (conn_gates 1, gate contacts top and bottom, nf = ng fingers of W/ng,
# guard 1: its own ring; pmos n+ rings and nmos rings whose source is the bulk are tied to the source).
# Every column gets a Metal2 landing (Via1 under, Via2 over) and a Metal3 riser straight down; below the
# row the even columns ("S") end on a Metal2 bar, the odd ("D") on a Metal3 bar, and one drop each runs to
# the net's Metal4 track. The top gate strap rises to the net's Metal4 track above the row. A net with a
# track above and one below gets a Metal3 connector at the row's low-x end. The row sits in one p+ ring,
# tied to its VSS track. (Copied from design/mixer/layout/mixer.tcl, where it is DRC- and LVS-proven.)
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
    if {$kind eq "nmos" && $ng == 1} { die "$name: a 1-finger nmos is not drawn by this script" }
    if {$wf < 0.75} { die "$name: W/ng = $wf um: this script needs W/ng >= 0.75 um" }
    set ex [expr {$kind eq "pmos" ? 0.97 : 0.69}]; set ey [expr {$kind eq "pmos" ? 1.05 : 0.77}]
    return [dict create kind $kind sch G1 model [devp $name model] ng $ng wf $wf l $l p $p cs $cs \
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
    foreach {dv in} $infos {
        dict with in {}
        set cell [gen_mos $model $wf $l $ng guard 1 conn_gates 1 viasrc 0 viadrn 0 viagate 100]
        place $cell $dv [expr {$SX * $uc}] $cy
        set su {}; set du {}
        set rtop [expr {$cy + $wf / 2.0 - 0.135}]
        for {set i 0} {$i <= $ng} {incr i} {
            set cu [expr {$uc + ($i - $ng / 2.0) * $p}]
            set hl [expr {$wf / 2.0 - 0.135}]
            RU m2 [expr {$cu - 0.15}] [expr {$cy - $hl}] [expr {$cu + 0.15}] [expr {$cy + $hl}]
            RU via1 [expr {$cu - 0.1}] [expr {$cy - $hl}] [expr {$cu + 0.1}] [expr {$cy + $hl}]
            RU via2 [expr {$cu - 0.1}] [expr {$cy - $hl}] [expr {$cu + 0.1}] [expr {$cy + $hl}]
            set ru $cu
            set yend [expr {$i % 2 == 0 ? [lindex $yS 0] : [lindex $yDb 0]}]
            RU m3 [expr {$ru - 0.15}] $yend [expr {$ru + 0.15}] $rtop
            if {$i % 2 == 0} { lappend su $ru } else { lappend du $ru }
        }
        set su [lsort -real $su]; set du [lsort -real $du]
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
        set hs [expr {max($cs, 0.3)}]
        RU m2 [expr {$uc - $hs}] [expr {$cy - $wf / 2.0 - 0.365}] [expr {$uc + $hs}] [expr {$cy - $wf / 2.0 - 0.075}]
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
        if {$kind eq "pmos" || $s eq $b} {
            set ry [expr {$cy - $wf / 2.0 - 0.59}]
            set c [lindex $su 0]
            RU m1 [expr {$c - 0.15}] [expr {$ry - 0.4}] [expr {$c + 0.15}] [expr {$ry + 0.08}]
            RU m2 [expr {$c - 0.15}] [expr {$ry - 0.58}] [expr {$c + 0.15}] [expr {$ry - 0.08}]
            RU via1 [expr {$c - 0.1}] [expr {$ry - 0.33}] [expr {$c + 0.1}] [expr {$ry - 0.13}]
            RU via2 [expr {$c - 0.1}] [expr {$ry - 0.33}] [expr {$c + 0.1}] [expr {$ry - 0.13}]
        }
    }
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
    set r0 [expr {$u0 - 1.2}]; set r1 [expr {$uend + 1.2}]
    set q0 [expr {$yD - 1.2}]; set q1 [expr {$ytop + 1.2}]
    set x0 [expr {$SX * $r0}]; set x1 [expr {$SX * $r1}]
    GRING $grp [expr {min($x0, $x1)}] $q0 [expr {max($x0, $x1)}] $q1 0.6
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

# ------------------------------------------------------------------ blocks: placement and pins
# XF(<inst>) = {ox oy rot}: the block's cell origin at (ox, oy), rot 0 (as drawn) or 90 (turned
# counter-clockwise: (x, y) -> (-y, x)).
proc xfp {inst x y} {
    lassign $::XF($inst) ox oy rot
    if {$rot == 0} { return [list [expr {$ox + $x}] [expr {$oy + $y}]] }
    return [list [expr {$ox - $y}] [expr {$oy + $x}]]
}
proc xfb {inst b} {
    lassign $b x0 y0 x1 y1
    lassign [xfp $inst $x0 $y0] a c
    lassign [xfp $inst $x1 $y1] e f
    return [list [expr {min($a, $e)}] [expr {min($c, $f)}] [expr {max($a, $e)}] [expr {max($c, $f)}]]
}
proc bplace {inst ox oy rot} {
    set model [devp $inst model]
    set ::XF($inst) [list $ox $oy $rot]
    # Magic turns clockwise: "270" is a counter-clockwise quarter turn
    set o [expr {$rot == 0 ? "" : "270"}]
    if {$o eq ""} {
        getcell $model child 0 0 parent [g $ox] [g $oy]
    } else {
        getcell $model child 0 0 parent [g $ox] [g $oy] $o
    }
    identify $inst
}
proc bbox_of {inst} { return [xfb $inst [dict get $::BLK([devp $inst model]) bbox]] }
# the box (chain coordinates) of a block pin: port name, label layer (GDS number); the first label found
proc pinbox {inst port {layer ""}} {
    foreach q $::PINS([devp $inst model]) {
        lassign $q name ly dt x y box
        if {$name eq $port && ($layer eq "" || $ly == $layer)} { return [xfb $inst $box] }
    }
    die "$inst ([devp $inst model]): no pin $port[expr {$layer eq "" ? "" : " on layer $layer"}] in its layout"
}
# the chain net on a block port (from the schematic): checks the floorplan's assumption
proc port_net {inst port} {
    set i [lsearch -exact [devp $inst ports] $port]
    if {$i < 0} { die "$inst: no port $port" }
    return [lindex [devp $inst nets] $i]
}
proc expect_port {inst port net} {
    if {[port_net $inst $port] ne $net} { die "$inst.$port is on [port_net $inst $port], the floorplan expects $net" }
}

# ================================================================== the chain
drc off
crashbackups stop
gds readonly true
gds rescale false
foreach m [lsort [array names BLK]] { gds read [dict get $BLK($m) gds] }
load chain

# what the floorplan connects (the schematic's nets; a changed chain.sch stops the script here)
foreach {i p n} {xatt VDD VDD xatt VSS VSS xatt INP IFP xatt INN IFN xatt OUTP IFA_P xatt OUTN IFA_N
                 xatt B0 B0 xatt B1 B1 xatt B2 B2
                 xmix VDD VDD xmix VSS VSS xmix IFP IFA_P xmix IFN IFA_N xmix LOP LOP xmix LON LON xmix RFO RFI
                 xmix IB IB_MIX
                 xdrv VDD VDD xdrv VSS VSS xdrv RFIN RFI xdrv RFOUT RFOUT xdrv IBIAS IB_DRV} {
    expect_port $i $p $n
}
foreach {d want} {MN0 {IREF IREF VSS VSS} MN1 {PB IREF VSS VSS} MP0 {PB PB VDD VDD}
                  MP1 {IB_MIX PB VDD VDD} MP2 {IB_DRV PB VDD VDD}} {
    expect_nets $d $want
}

set TM2 134
set RG 3.0
set RW 2.0
set WLO 4.8
set WIF 4.8

# ------------------------------------------------------------------ the mixer (origin)
bplace xmix 0 0 0
lassign [bbox_of xmix] mx0 my0 mx1 my1
if {abs($mx0 + $mx1) > 0.01} { die "the mixer's bounding box is not centred on its axis x = 0 ($mx0 .. $mx1)" }
# columns beside the mixer (|x| from its edge): ring, [IB_MIX lane], LO, IF
set cRing [expr {$mx1 + $RG}]
set xIB [list [expr {$mx1 + 6.5}] [expr {$mx1 + 9.5}]]
set xLO [list [expr {$mx1 + 11.5}] [expr {$mx1 + 11.5 + $WLO}]]
set xIF [list [expr {$mx1 + 24.5}] [expr {$mx1 + 24.5 + $WIF}]]
set xIBD [list [expr {$mx1 + 33.0}] [expr {$mx1 + 36.0}]]
set xD [expr {$mx1 + 43.5}]

# ------------------------------------------------------------------ the driver: RFIN at RFO's height
lassign [pinbox xmix RFO $TM2] rf0 rf1 rf2 rf3
set dPin [lindex [lsearch -index 0 -inline $PINS(driver) RFIN] 5]
set dB [dict get $BLK(driver) bbox]
set yRF [expr {($rf1 + $rf3) / 2.0}]
set oyD [expr {$yRF - ([lindex $dPin 1] + [lindex $dPin 3]) / 2.0}]
bplace xdrv [expr {$xD - [lindex $dB 0]}] $oyD 0
lassign [bbox_of xdrv] dx0 dy0 dx1 dy1

# ------------------------------------------------------------------ the IF band under the mixer and the attenuator
set yRingMb [expr {$my0 - $RG - $RW}]
set yIBD [list [expr {$my0 - 13.3}] [expr {$my0 - 10.3}]]
set yIFb [list [expr {$my0 - 21.3}] [expr {$my0 - 17.3}]]
set yAT [expr {[lindex $yIFb 0] - 6.0}]
set aB [dict get $BLK(attenuator) bbox]
# turned: local x -> chain y; the outputs (local x max) at the top
bplace xatt 0 [expr {$yAT - [lindex $aB 2]}] 90
lassign [bbox_of xatt] ax0 ay0 ax1 ay1
set yAB $ay0
set yVDD [list [expr {$yAB - 20.0}] [expr {$yAB - 16.0}]]
set yBOT [expr {$yAB - 28.0}]

# ------------------------------------------------------------------ rings around the blocks
set MR [list [expr {$mx0 - $RG - $RW}] [expr {$my0 - $RG - $RW}] [expr {$mx1 + $RG + $RW}] [expr {$my1 + $RG + $RW}]]
lassign $MR a b c d
PRING $a $b $c $d $RW -2.0 2.0
set DR [list [expr {$dx0 - $RG - $RW}] [expr {$dy0 - $RG - $RW}] [expr {$dx1 + $RG + $RW}] [expr {$dy1 + $RG + $RW}]]
lassign $DR a b c d
set dmid [expr {($dx0 + $dx1) / 2.0}]
PRING $a $b $c $d $RW [expr {$dmid - 2.0}] [expr {$dmid + 2.0}]
set AR [list [expr {$ax0 - $RG - $RW}] [expr {$ay0 - $RG - $RW}] [expr {$ax1 + $RG + $RW}] [expr {$ay1 + $RG + $RW}]]
lassign $AR a b c d
PRING $a $b $c $d $RW
# VSS bridge between the mixer's and the driver's rings (Metal1 + Metal2, under the gap's lines)
set yBr [expr {($my0 + 0.0) / 2.0}]
ST [expr {$mx1 + $RG}] $yBr [expr {[lindex $DR 0] + $RW}] [expr {$yBr + 4.0}] 1 2

# ------------------------------------------------------------------ RF: mixer RFO -> driver RFIN (TopMetal2)
lassign [pinbox xdrv RFIN $TM2] q0 q1 q2 q3
R m7 [expr {$mx1 - 1.0}] $rf1 $dx0 $rf3
R m7 [expr {$dx0 - 1.0}] $q1 [expr {$dx0 + 2.0}] $q3
puts "KERF_INFO rf_line [expr {$mx1}] [expr {$dx0}] $rf1 $rf3"

# ------------------------------------------------------------------ IF: OUTP -> IFP, OUTN -> IFN (mirror images)
foreach side {-1 1} out {OUTP OUTN} in {IFP IFN} {
    set SX $side
    lassign [pinbox xatt $out] p0 p1 p2 p3
    # the pin's Metal2 stub carried up through the ring onto a Metal2..TopMetal1 stack
    set u0 [expr {min(abs($p0), abs($p2)) - 0.6}]; set u1 [expr {max(abs($p0), abs($p2)) + 0.6}]
    RU m2 [expr {abs($p0) < abs($p2) ? abs($p0) : abs($p2)}] [expr {$p3 - 4.0}] [expr {max(abs($p0), abs($p2))}] [lindex $yIFb 0]
    ST [expr {$SX * $u0}] [lindex $yIFb 0] [expr {$SX * $u1}] [expr {[lindex $yIFb 1] + 1.0}] 2 6
    # TopMetal1 across to the IF column, TopVia2, TopMetal2 up to the mixer's pin
    RU m6 $u0 [lindex $yIFb 0] [lindex $xIF 1] [lindex $yIFb 1]
    lassign $xIF c0 c1
    set c0 [expr {$c0 - $mx1}]; set c1 [expr {$c1 - $mx1}]
    lassign [pinbox xmix $in $TM2] i0 i1 i2 i3
    TV2 [expr {$SX * ($mx1 + $c0)}] [lindex $yIFb 0] [expr {$SX * ($mx1 + $c1)}] [lindex $yIFb 1]
    R m7 [expr {$SX * ($mx1 + $c0)}] [lindex $yIFb 0] [expr {$SX * ($mx1 + $c1)}] $i3
    RU m7 [expr {$mx1 - 2.0}] $i1 [expr {$mx1 + $c1}] $i3
    puts "KERF_INFO if_$in [expr {$SX * $u0}] [lindex $yIFb 0] [expr {$SX * ($mx1 + $c1)}] $i3"
}
set SX 1

# ------------------------------------------------------------------ LO: straight down to the bottom edge (mirror images)
foreach side {-1 1} lo {LOP LON} {
    set SX $side
    lassign [pinbox xmix $lo $TM2] l0 l1 l2 l3
    lassign $xLO c0 c1
    RU m7 $c0 $yBOT $c1 $l3
    RU m7 [expr {$mx1 - 2.0}] $l1 $c1 $l3
    PIN $lo m7 [expr {$SX * ($c0 + $c1) / 2.0}] [expr {$yBOT + 1.0}]
}
set SX 1

# ------------------------------------------------------------------ VSS: the mixer's rail -> strap over the attenuator
lassign [pinbox xmix VSS $TM2] v0 v1 v2 v3
set sW 10.0
R m7 [expr {-$sW}] [expr {$yAB + 4.0}] $sW [expr {$v3 - 1.0}]
# tie to the mixer's ring (bottom side): Metal1..TopMetal1 on the ring, TopVia2 just below it
ST [expr {-$sW}] $yRingMb $sW [expr {$yRingMb + $RW}] 1 6
R m6 [expr {-$sW}] [expr {$yRingMb - 3.0}] $sW $yRingMb
TV2 [expr {-$sW}] [expr {$yRingMb - 2.9}] $sW [expr {$yRingMb - 0.1}]
# tie to the attenuator's ring (top side), its TopMetal1 joined to the attenuator's TopMetal1 VSS plane
set yRat [lindex $AR 3]
ST [expr {-$sW}] [expr {$yRat - $RW}] $sW $yRat 1 6
R m6 [expr {-$sW}] [expr {$yAT - 2.0}] $sW $yRat
# TopVia2 arrays from the strap onto the attenuator's TopMetal1 plane (its centre band)
for {set y [expr {$yAT - 12.0}]} {$y > $yAB + 20.0} {set y [expr {$y - 40.0}]} {
    R via6 [expr {-$sW + 1.0}] [expr {$y - 20.0}] [expr {$sW - 1.0}] $y
}
# the bottom pin: the strap continued down (right of the control bits), tied to the attenuator's ring
set xV [list 5.0 13.0]
R m7 [lindex $xV 0] $yBOT [lindex $xV 1] [expr {$yAB + 10.0}]
set yRab [lindex $AR 1]
ST [lindex $xV 0] $yRab [lindex $xV 1] [expr {$yRab + $RW}] 1 6
R m6 [lindex $xV 0] [expr {$yRab - 3.0}] [lindex $xV 1] $yRab
TV2 [lindex $xV 0] [expr {$yRab - 2.9}] [lindex $xV 1] [expr {$yRab - 0.1}]
PIN VSS m7 9.0 [expr {$yBOT + 1.0}]

# ------------------------------------------------------------------ the attenuator's inputs and control bits
# IFP/IFN: Metal2 stubs down through the ring, Metal2..TopMetal1 stack, TopVia2, TopMetal2 to the edge
foreach side {-1 1} inp {INP INN} pn {IFP IFN} {
    set SX $side
    lassign [pinbox xatt $inp] p0 p1 p2 p3
    set u0 [expr {min(abs($p0), abs($p2)) - 0.6}]; set u1 [expr {max(abs($p0), abs($p2)) + 0.6}]
    RU m2 [expr {min(abs($p0), abs($p2))}] [expr {$yAB - 11.0}] [expr {max(abs($p0), abs($p2))}] [expr {$p1 + 4.0}]
    ST [expr {$SX * $u0}] [expr {$yAB - 11.0}] [expr {$SX * $u1}] [expr {$yAB - 6.0}] 2 6
    RU m6 $u0 [expr {$yAB - 14.0}] $u1 [expr {$yAB - 6.0}]
    TV2 [expr {$SX * $u0}] [expr {$yAB - 13.9}] [expr {$SX * $u1}] [expr {$yAB - 11.1}]
    RU m7 $u0 $yBOT $u1 [expr {$yAB - 11.1}]
    PIN $pn m7 [expr {$SX * ($u0 + $u1) / 2.0}] [expr {$yBOT + 1.0}]
}
set SX 1
# B2, B1, B0 (Metal3, 0.9 um pitch): fanned out on Metal3 to 4.6 um, Metal3..TopMetal1 + TopVia2 at the edge
set bx [dict create B2 -14.0 B1 -9.4 B0 -4.8]
set lvl [dict create B2 7.0 B1 9.0 B0 11.0]
foreach b {B2 B1 B0} {
    lassign [pinbox xatt $b] p0 p1 p2 p3
    set c [expr {($p0 + $p2) / 2.0}]
    set t [dict get $bx $b]
    set yl [expr {$yAB - [dict get $lvl $b]}]
    R m3 $p0 $yl $p2 [expr {$p1 + 1.0}]
    R m3 [expr {min($t - 0.25, $p0)}] [expr {$yl - 0.5}] [expr {max($t + 0.25, $p2)}] $yl
    R m3 [expr {$t - 0.25}] [expr {$yBOT + 3.0}] [expr {$t + 0.25}] $yl
    ST [expr {$t - 1.3}] [expr {$yBOT + 3.0}] [expr {$t + 1.3}] [expr {$yBOT + 5.6}] 3 6
    R m6 [expr {$t - 1.3}] $yBOT [expr {$t + 1.3}] [expr {$yBOT + 5.6}]
    TV2 [expr {$t - 1.3}] $yBOT [expr {$t + 1.3}] [expr {$yBOT + 2.9}]
    PIN $b m7 $t [expr {$yBOT + 1.0}]
}
# the attenuator's VDD (Metal2): down, right, onto the VDD line (TopMetal1) along the bottom
lassign [pinbox xatt VDD] p0 p1 p2 p3
R m2 $p0 [expr {$yAB - 8.0}] $p2 [expr {$p1 + 1.0}]
R m2 $p0 [expr {$yAB - 8.5}] 3.0 [expr {$yAB - 8.0}]
R m2 0.0 [lindex $yVDD 0] 3.0 [expr {$yAB - 8.0}]
ST 0.0 [lindex $yVDD 0] 3.0 [lindex $yVDD 1] 2 6

# ------------------------------------------------------------------ VDD: left edge, top, gap, driver, bottom
set xVL [list [expr {$mx0 - 42.5}] [expr {$mx0 - 34.5}]]
set yTop [list [expr {$my1 + 10.5}] [expr {$my1 + 18.5}]]
set xVG [list [expr {$mx1 + 6.0}] [expr {$mx1 + 14.0}]]
lassign [pinbox xdrv VDD $TM2] e0 e1 e2 e3
R m7 [lindex $xVL 0] $yBOT [lindex $xVL 1] [lindex $yTop 1]
R m7 [lindex $xVL 0] [lindex $yTop 0] [lindex $xVG 1] [lindex $yTop 1]
R m7 [lindex $xVG 0] $e1 [lindex $xVG 1] [lindex $yTop 1]
R m7 [lindex $xVG 0] $e1 [expr {$dx0 + 2.0}] $e3
lassign [pinbox xmix VDD $TM2] m0 m1 m2 m3
R m7 [lindex $xVL 0] $m1 [expr {$mx0 + 2.0}] $m3
PIN VDD m7 [expr {[lindex $xVL 0] + 1.0}] [expr {($m1 + $m3) / 2.0}]
PIN VDD m7 [expr {([lindex $xVL 0] + [lindex $xVL 1]) / 2.0}] [expr {$yBOT + 1.0}]
# the bottom VDD line (TopMetal1), TopVia2 onto the left column
R m6 [lindex $xVL 0] [lindex $yVDD 0] 3.0 [lindex $yVDD 1]
TV2 [lindex $xVL 0] [lindex $yVDD 0] [lindex $xVL 1] [lindex $yVDD 1]

# ------------------------------------------------------------------ the driver's edge pins (right)
set xE [expr {[lindex $DR 2] + 2.5}]
foreach {p n} {VSS VSS RFOUT RFOUT VDD VDD} {
    lassign [pinbox xdrv $p $TM2] e0 e1 e2 e3
    R m7 [expr {$dx1 - 2.0}] $e1 $xE $e3
    PIN $n m7 [expr {$xE - 1.0}] [expr {($e1 + $e3) / 2.0}]
}
# tie of the driver's VSS strip to its ring (right side)
lassign [pinbox xdrv VSS $TM2] e0 e1 e2 e3
ST [expr {[lindex $DR 2] - $RW}] $e1 [lindex $DR 2] $e3 1 6
R m6 [expr {[lindex $DR 2] - $RW}] $e1 $xE $e3
TV2 [expr {[lindex $DR 2] + 0.3}] $e1 $xE $e3

# ------------------------------------------------------------------ the IREF splitter (left of the attenuator, near the bottom)
set sdevs {MN0 MN1 MP0 MP1 MP2}
set sbelow {IREF PB IB_MIX IB_DRV VDD VSS}
set sabove {IREF PB}
set yDs [expr {$yAB + 10.0}]
set u0s [expr {[lindex $xIB 1] * -1 + 9.0}]
set SPL [drow SPLIT $sdevs $u0s $yDs $sbelow $sabove]
set ua [dict get $SPL ua]; set ub [dict get $SPL ub]
set yb [dict get $SPL ybot]
# IB_MIX: its track out to the left, a Metal3 drop below the tracks, Metal3..TopMetal1 + TopVia2, TopMetal2 up
lassign [trk $SPL BIB_MIX] t0 t1
set xm [list [expr {-[lindex $xIB 1]}] [expr {-[lindex $xIB 0]}]]
set cm [expr {([lindex $xm 0] + [lindex $xm 1]) / 2.0}]
R m4 [expr {$cm - 0.2}] $t0 $ua $t1
R via3 [expr {$cm - 0.1}] [expr {$t0 + 0.1}] [expr {$cm + 0.1}] [expr {$t1 - 0.1}]
R m3 [expr {$cm - 0.2}] [expr {$yb - 3.5}] [expr {$cm + 0.2}] $t1
ST [lindex $xm 0] [expr {$yb - 3.5}] [lindex $xm 1] [expr {$yb - 1.0}] 3 6
R m6 [lindex $xm 0] [expr {$yb - 6.5}] [lindex $xm 1] [expr {$yb - 1.0}]
TV2 [lindex $xm 0] [expr {$yb - 6.4}] [lindex $xm 1] [expr {$yb - 3.6}]
lassign [pinbox xmix IB $TM2] i0 i1 i2 i3
R m7 [lindex $xm 0] [expr {$yb - 6.5}] [lindex $xm 1] $i3
R m7 [lindex $xm 0] $i1 [expr {$mx0 + 2.0}] $i3
# its mirror image on the right (a VSS line tied to the mixer's ring): both LO lines see the same neighbour
R m7 [lindex $xIB 0] [expr {$yb - 6.5}] [lindex $xIB 1] $i3
R m7 [expr {$mx1 + $RG}] [expr {$i3 - 3.0}] [lindex $xIB 1] $i3
ST [expr {$mx1 + $RG}] [expr {$i3 - 3.0}] [expr {$mx1 + $RG + $RW}] $i3 1 6
R m6 [expr {$mx1 + $RG}] [expr {$i3 - 3.0}] [lindex $xIB 1] $i3
TV2 [expr {$mx1 + $RG + $RW + 0.3}] [expr {$i3 - 3.0}] [lindex $xIB 1] $i3
# IB_DRV, IREF, VDD: tracks out to the right, Metal3 drops below the tracks
proc drop_pad {n x yb} {
    lassign [trk $::SPL B$n] t0 t1
    R m4 [dict get $::SPL ub] $t0 [expr {$x + 0.2}] $t1
    R via3 [expr {$x - 0.1}] [expr {$t0 + 0.1}] [expr {$x + 0.1}] [expr {$t1 - 0.1}]
    R m3 [expr {$x - 0.2}] $yb [expr {$x + 0.2}] $t1
}
set xd [expr {$ub + 2.5}]
drop_pad IB_DRV $xd [expr {$yb - 3.5}]
ST [expr {$xd - 1.5}] [expr {$yb - 3.5}] [expr {$xd + 1.5}] [expr {$yb - 1.0}] 3 6
R m6 [expr {$xd - 1.5}] [expr {$yb - 6.5}] [expr {$xd + 1.5}] [expr {$yb - 1.0}]
TV2 [expr {$xd - 1.5}] [expr {$yb - 6.4}] [expr {$xd + 1.5}] [expr {$yb - 3.6}]
# IB_DRV: TopMetal2 up to the band under the mixer, TopMetal1 across, TopMetal1 up beside the driver
R m7 [expr {$xd - 1.5}] [expr {$yb - 6.5}] [expr {$xd + 1.5}] [lindex $yIBD 1]
TV2 [expr {$xd - 1.5}] [lindex $yIBD 0] [expr {$xd + 1.5}] [lindex $yIBD 1]
R m6 [expr {$xd - 1.5}] [lindex $yIBD 0] [lindex $xIBD 1] [lindex $yIBD 1]
lassign [pinbox xdrv IBIAS $TM2] i0 i1 i2 i3
R m6 [lindex $xIBD 0] [lindex $yIBD 0] [lindex $xIBD 1] $i3
TV2 [lindex $xIBD 0] $i1 [lindex $xIBD 1] $i3
R m7 [lindex $xIBD 0] $i1 [expr {$dx0 + 2.0}] $i3
# IREF: TopMetal2 down to the bottom edge
set xr [expr {$ub + 8.5}]
drop_pad IREF $xr [expr {$yb - 3.5}]
ST [expr {$xr - 1.5}] [expr {$yb - 3.5}] [expr {$xr + 1.5}] [expr {$yb - 1.0}] 3 6
R m6 [expr {$xr - 1.5}] [expr {$yb - 6.5}] [expr {$xr + 1.5}] [expr {$yb - 1.0}]
TV2 [expr {$xr - 1.5}] [expr {$yb - 6.4}] [expr {$xr + 1.5}] [expr {$yb - 3.6}]
R m7 [expr {$xr - 1.5}] $yBOT [expr {$xr + 1.5}] [expr {$yb - 3.6}]
PIN IREF m7 $xr [expr {$yBOT + 1.0}]
# VDD: a Metal3 drop onto the bottom VDD line
set xv [expr {$ub + 14.0}]
drop_pad VDD $xv [lindex $yVDD 0]
ST [expr {$xv - 1.5}] [lindex $yVDD 0] [expr {$xv + 1.5}] [lindex $yVDD 1] 3 6
# VSS: the track on to the attenuator's ring (left side), Metal1..Metal4 on the ring
lassign [trk $SPL BVSS] t0 t1
set xa [lindex $AR 0]
R m4 $ub $t0 [expr {$xa + $RW}] $t1
ST $xa $t0 [expr {$xa + $RW}] $t1 1 4
puts "KERF_INFO splitter [dict get $SPL ring]"

# ------------------------------------------------------------------ facts for the tests (kerf.layout.script_info)
puts "KERF_INFO mixer_bbox $mx0 $my0 $mx1 $my1"
puts "KERF_INFO driver_bbox $dx0 $dy0 $dx1 $dy1"
puts "KERF_INFO attenuator_bbox $ax0 $ay0 $ax1 $ay1"
puts "KERF_INFO lo_columns [lindex $xLO 0] [lindex $xLO 1]"
puts "KERF_INFO if_columns [lindex $xIF 0] [lindex $xIF 1]"

# ------------------------------------------------------------------ finish
select top cell
set bb [box values]
puts "KERF_BBOX $bb"
# the block's interface as drawn: Magic's port indices, read back from the cell
for {set i [port first]} {$i >= 0} {set i [port $i next]} { puts "KERF_PORT $i [port $i name]" }
gds write $KERF_GDS
puts "KERF_GDS_WRITTEN $KERF_GDS"
quit -noprompt
