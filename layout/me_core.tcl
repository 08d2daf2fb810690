# me_core: the analog core of muster-edge (me_comp and me_ref), drawn in Magic on sky130A.
#
# Run from the project's root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/me_core.tcl
# It writes build/layout/me_core.mag (with its device cells beside it) and build/layout/me_core.gds.
#
# Devices come from Magic's own sky130 generators (magic::gencell_makecell, the sky130::*_draw
# procedures of sky130A.tcl), one cell a device or a row of fingers, without guard rings; this script
# places them, paints the taps, the wells and every wire, and labels the ports on metal.
#
# Wiring scheme: a transistor row has its gate contacts on one side (ori t: top, b: bottom) and its
# source/drain columns on the other. Each terminal runs straight in metal 1 to the horizontal metal-2
# line of its net (a y for each net of each row), or into the metal-1 supply rail over the row's tap.
# Rows and blocks join through vertical metal-3 lines at the x written for each net. A metal-2 line is
# drawn from its leftmost to its rightmost connection. The comparator's floorplan (every y and x of its
# rows, lines and vertical lines, and the reference's place beside it) is computed from the sizes below,
# so a change of a comparator size needs no other edit; the reference's rows are typed in, relative to
# its axis XR.
#
# Matching: the comparator's input pair is two rows of units of two fingers each (A on inp, B on inn),
# ROW1 under ROW2 (AB under BA: a common-centroid quad), with a dummy finger at each row end; the diode
# and cross-coupled loads are one row of equal fingers, drains alternating x1/x2, the two sides mirror
# images of each other, each side's diodes spread among its cross-coupled fingers; the swing clamp's
# MX1 and MX2 are mirror images on the axis, and so are MS1 and MS2, M7 and M8; MQ1..MQ4 are units of
# the tail's pitch on the tail's gate line; the
# reference's mirror units sit in one row with dummies, its K = 8 pair is M2A's fingers on both sides
# of M1, and its resistor is one row of equal segments.

# ---------------------------------------------------------------- sizes (um)
# me_comp
set W_PAIR 6;    set L_PAIR 6.5                      ;# MA1 (A), MB1 (B): units of two fingers of W_PAIR
set ROW1 AB;     set ROW2 BA                         ;# the two rows of units (a common-centroid quad)
set MOD_LD nfet_01v8                                 ;# the loads' model
set W_LD 4;      set L_LD 0.5                        ;# load finger (MD1, ME1, MF1, MG1)
set NF_MD 6                                          ;# MD1, ME1: diode fingers a side
set NF_MF 18                                         ;# MF1, MG1: cross-coupled fingers a side (alpha = NF_MF/NF_MD)
set W_MV1 4;     set L_MV1 2;     set NF_MV1 3       ;# MV1: the clamp bias's diode on VSS, fingers of W_MV1
set W_MX 2;      set L_MX 4                          ;# MX1, MX2: the swing clamp across x1 and x2
set W_MV2 3.35;  set L_MV2 4                         ;# MV2: the clamp bias's diode on MV1
set W_MQ 1;      set L_MQ 8;      set NF_MQ 4        ;# MQ1..MQ4: the clamp bias's units in series
set W_TAIL 1;    set L_TAIL 8;    set NF_TAIL 6      ;# MT1: fingers of the reference's unit
set MOD_M78 nfet_01v8                                ;# M7, M8's model
set W_M78 7;     set L_M78 0.5;   set NF_M78 2       ;# M7, M8: fingers of W_M78
set W_M910 1;    set L_M910 0.5                      ;# M9, M10
set W_MS 0.42;   set L_MS 0.5                        ;# MS1, MS2, MS3
set W_MU 0.42;   set L_MU 0.15;   set L_MUS 4        ;# MU1, MU2; MU3, MU4 (starving)
# me_ref
set W_UNIT 1;    set L_UNIT 8                        ;# M3, M4: the unit PMOS
set W_CT 0.42;   set L_CT 8                          ;# MCT1, MCT2, MGD1, MGD2
set W_NM 4;      set L_NM 2;      set K_NM 8         ;# M1 and M2A (K fingers)
set W_MF 1;      set L_MF 2                          ;# MF (a quarter of M1's width)
set W_PA 4;      set L_PA 4                          ;# MPA1 (2 fingers), MPB (1)
set W_NA 1;      set L_NA 4                          ;# MNA, MNB
set W_MD 0.42;   set L_MD 20;     set NF_MD_STACK 4  ;# MD1..MD4 (supply-good stack, hvt)
set W_RES 0.35;  set L_RES 235;   set SEG_RES 10     ;# R1, R2: each SEG_RES segments in series
set W_S 0.42;    set L_S 0.5                         ;# the reference's logic, pull-ups and switches
set W_NS 1                                           ;# MNS (L_S)
set W_MG 1                                           ;# MG, lvt (L_S)
set L_SU 1                                           ;# MSU, MSU2 (W_S)
set W_ZLK 1;     set L_LK 0.15                       ;# MZLK (MGDLK: W_S, L_LK)
set W_ON 0.84                                        ;# MON, MOP (L_S)

# ---------------------------------------------------------------- drawing helpers
proc q {v} { return [expr {round($v * 200.0) / 200.0}] }
proc rect {layer x1 y1 x2 y2} {
    box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}
proc cbox {x y w h} {
    box values [q [expr {$x - $w / 2.0}]]um [q [expr {$y - $h / 2.0}]]um [q [expr {$x + $w / 2.0}]]um [q [expr {$y + $h / 2.0}]]um
}
proc via1 {x y} { cbox $x $y 0.26 0.26; sky130::via1_draw }
proc via2 {x y} { cbox $x $y 0.28 0.28; sky130::via2_draw }

# Metal-2 lines: lines(net,y) holds the x of every connection; drawn at the end.
array set lines {}
proc pin2 {net x y} { global lines; lappend lines($net,[q $y]) $x }

# Supply rails: a tap strip (psd or nsd) under a metal-1 bar, 0.5 um tall, centred on y.
array set rails {}
proc rail {net kind x1 x2 y} {
    global rails
    set d [expr {$kind eq "p" ? "psd" : "nsd"}]
    set c [expr {$kind eq "p" ? "psc" : "nsc"}]
    rect $d $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect $c [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.1}] [expr {$y - 0.17}] [expr {$x2 - 0.1}] [expr {$y + 0.17}]
    rect mcon [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    rect m1 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    lappend rails($net) [q $y]
}
proc israil {net y} {
    global rails
    return [expr {[info exists rails($net)] && [lsearch $rails($net) [q $y]] >= 0}]
}

# A device: one generated cell (nf fingers), placed with its diffusion centred on xc and its
# diffusion's bottom edge at yb. Records its columns' x, fingers' x, band and gate-contact y.
array set made {}
array set geo {}
proc mos {name model w l nf xc yb ori} {
    global made geo
    set key "$model $w $l $nf $ori"
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sky130::sky130_fd_pr__$model w $w l $l nf $nf \
            guard 0 topc [expr {$ori eq "t"}] botc [expr {$ori eq "b"}]]
    }
    set cell $made($key)
    load $cell
    box values -1000000 -1000000 1000000 1000000
    select clear
    select area [expr {[string index $model 0] eq "n" ? "ndiff" : "pdiff"}]
    lassign [select bbox] dx1 dy1 dx2 dy2
    select clear
    select area polycont
    lassign [select bbox] px1 py1 px2 py2
    select clear
    load me_core
    set s 0.005
    set ox [q [expr {$xc - ($dx1 + $dx2) * $s / 2.0}]]
    set oy [q [expr {$yb - $dy1 * $s}]]
    box values ${ox}um ${oy}um ${ox}um ${oy}um
    getcell $cell child 0 0
    set x1 [expr {$ox + $dx1 * $s}]
    set x2 [expr {$ox + $dx2 * $s}]
    set p [expr {($x2 - $x1 - 0.29) / $nf}]
    set cols {}
    for {set c 0} {$c <= $nf} {incr c} { lappend cols [expr {$x1 + 0.145 + $c * $p}] }
    set fings {}
    for {set f 0} {$f < $nf} {incr f} { lappend fings [expr {$x1 + 0.145 + ($f + 0.5) * $p}] }
    set geo($name) [list $cols $fings [expr {$oy + $dy1 * $s}] [expr {$oy + $dy2 * $s}] \
        [expr {$oy + ($py1 + $py2) * $s / 2.0}] $ori]
}

# Connect a device: colnets lists the net of each source/drain column ("-" for none), gatenets the net
# of each finger's gate; sd and g are dicts net -> y of that net's metal-2 line (or supply rail) for
# the columns and for the gates.
proc wire {name colnets gatenets sd g} {
    global geo
    lassign $geo($name) cols fings yb yt yg ori
    foreach x $cols net $colnets {
        if {$net eq "-"} continue
        set y [dict get $sd $net]
        if {$y > $yb + 0.2 && $y < $yt - 0.2} {
            via1 $x $y                               ;# inside the band: straight onto the column
        } else {
            if {$ori eq "t" ? $y > $yb : $y < $yt} { error "$name: the line of $net at $y is on the gate side" }
            set from [expr {$ori eq "t" ? $yb + 0.1 : $yt - 0.1}]
            set to [expr {$ori eq "t" ? $y - 0.13 : $y + 0.13}]
            rect m1 [expr {$x - 0.115}] [expr {min($from, $to)}] [expr {$x + 0.115}] [expr {max($from, $to)}]
            if {![israil $net $y]} { via1 $x $y }
        }
        if {![israil $net $y]} { pin2 $net $x $y }
    }
    foreach x $fings net $gatenets {
        set y [dict get $g $net]
        if {$ori eq "t" ? $y < $yt + 0.5 : $y > $yb - 0.5} { error "$name: the gate line of $net at $y is too near" }
        set to [expr {$ori eq "t" ? $y + 0.13 : $y - 0.13}]
        rect m1 [expr {$x - 0.1}] [expr {min($yg, $to)}] [expr {$x + 0.1}] [expr {max($yg, $to)}]
        via1 $x $y
        pin2 $net $x $y
    }
}

# A vertical metal-3 line of net at x, with a via to each y listed (a metal-2 line, or a rail).
proc spine {net x ys} {
    set lo [tcl::mathfunc::min {*}$ys]
    set hi [tcl::mathfunc::max {*}$ys]
    set e [expr {max(0.165, (0.7 - ($hi - $lo)) / 2.0)}]   ;# at least 0.7 tall (met3.6, area)
    rect m3 [expr {$x - 0.19}] [expr {$lo - $e}] [expr {$x + 0.19}] [expr {$hi + $e}]
    foreach y $ys {
        via2 $x $y
        if {[israil $net $y]} { via1 $x $y } else { pin2 $net $x $y }
    }
}

# Draw every metal-2 line; refuse two nets on one line where they overlap; two lines of one net closer
# than that are joined (over their common span, or across the gap between their ends).
proc draw_lines {} {
    global lines
    set spans {}
    foreach key [array names lines] {
        lassign [split $key ,] net y
        set xs $lines($key)
        set lo [expr {[tcl::mathfunc::min {*}$xs] - 0.14}]
        set hi [expr {[tcl::mathfunc::max {*}$xs] + 0.14}]
        foreach other $spans {
            lassign $other n2 y2 l2 h2
            if {abs($y2 - $y) < 0.55 && $lo < $h2 + 0.2 && $l2 < $hi + 0.2} {
                if {$n2 ne $net} { error "metal-2 lines of $net and $n2 collide near y=$y" }
                lassign [lsort -real [list [expr {max($lo, $l2)}] [expr {min($hi, $h2)}]]] a b
                rect m2 $a [expr {min($y, $y2) - 0.13}] $b [expr {max($y, $y2) + 0.13}]
            }
        }
        lappend spans [list $net $y $lo $hi]
        rect m2 $lo [expr {$y - 0.13}] $hi [expr {$y + 0.13}]
        # vias' pads stand 0.06 above and below a line: two closer than 0.14 are bridged (met2.2 notch)
        set xs [lsort -real $xs]
        foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
            if {$b - $a > 0.01 && $b - $a < 0.42} { rect m2 $a [expr {$y - 0.19}] $b [expr {$y + 0.19}] }
        }
    }
}

# A device's diffusion length in x (as the generator draws it): nf fingers of l, contact columns between.
proc dlen {l nf} { return [expr {$nf * ($l + 0.29) + 0.29}] }

# Metal-2 lines 0.6 apart from y0, up (dir 1) or down (-1): one element of nets a line (a line may hold
# nets that never meet in x). Returns a dict net -> y.
proc ladder {y0 dir nets} {
    set d [dict create]
    set i 0
    foreach line $nets {
        foreach net $line { dict set d $net [q [expr {$y0 + $dir * 0.6 * $i}]] }
        incr i
    }
    return $d
}

# Devices of a row packed from the edge x0, right (dir 1) or left (-1): name, length and the gap before
# it for each. Returns a dict name -> x of its centre, and "end" -> the far edge of the last one.
proc pack {x0 dir items} {
    set d [dict create]
    foreach {name len gap} $items {
        set x0 [expr {$x0 + $dir * $gap}]
        dict set d $name [expr {$x0 + $dir * $len / 2.0}]
        set x0 [expr {$x0 + $dir * $len}]
    }
    dict set d end $x0
    return $d
}

# The y of net in each of the dicts given.
proc ys {net args} { return [lmap d $args { dict get $d $net }] }

proc port {name layer x y} {
    cbox $x $y 0.1 0.1
    label $name c $layer
}

# ---------------------------------------------------------------- the comparator's floorplan
# Rows, from the bottom: CA (gates below: the swing clamp MX1, MX2 on the axis, the preset switches
# MS1, MS2 and the second stage's inputs M7, M8 beside them, then right of M8 the whole output path:
# MS3, the second stage's mirror M9, M10 and the buffer's pull-up side MU3, MU1 in an n-well island of
# their own, the buffer's pull-down side MU2, MU4; last the clamp bias's preset switch MS4) hangs
# below its VSS rail at yVS; CB (the loads, MV1 and MV2 beyond them) stands on that rail; a VDD rail
# (yVL); CC and CD (the input pair); a VDD rail (yVU); CE (PMOS, gates above: the tail); CQ (the clamp
# bias's stack MQ, gates below on CE's vbias line); a VDD rail (yVT). So o1 and out2 stay inside row
# CA, a few um long. Metal-2 lines lie 0.6 apart, the first 0.7 from a row's diffusion on its
# source/drain side and 0.9 on its gate side, a rail 0.9 from the nearest line (0.6 and 0.8 at yVL); a
# row's source/drain lines lie inside its diffusion band where the band holds them 0.6 apart and 0.3
# from its edges. yVS is 11.8 (the reference's VSS rail) unless row CA needs more depth above the
# bottom rail at -5.3.
set GAP 1.3                                   ;# between neighbouring devices of a row
# row CA: diffusion tops at yA, gate lines under the widest device
set caNS {out2 {x1 bn} VDD {x2 bp} o1 {out vb}} ;# the island's VDD line between x1's and x2's
set caNG {{x1 x2} vb preset VSS VDD}
set caNGi {out2 o1}                           ;# under the output path's shallow devices only
set wCA [expr {max($W_MU, $W_MS, $W_M78, $W_MX, $W_M910)}]
set wCAi [expr {max($W_MU, $W_M910)}]
set yVS [q [expr {max(11.8, -4.4 + 0.6 * ([llength $caNG] - 1) + 0.9 + $wCA + 0.7 + 0.6 * ([llength $caNS] - 1) + 0.9)}]]
set caS [ladder [expr {$yVS - 0.9}] -1 $caNS]
set yA [expr {$yVS - 0.9 - 0.6 * ([llength $caNS] - 1) - 0.7}]
dict set caS VSS $yVS
set caG [ladder [expr {$yA - $wCA - 0.9}] -1 $caNG]
set caGi [ladder [expr {$yA - $wCAi - 0.9}] -1 $caNGi]
foreach net {preset VSS VDD} { dict set caGi $net [dict get $caG $net] }
# row CB: every device's diffusion top at yCB; the lines in the band that they all share
set wCB [expr {max($W_LD, $W_MV2, $W_MV1)}]
set wCBmin [expr {min($W_LD, $W_MV2, $W_MV1)}]
set cbNS {x1 vm x2 vb}                       ;# vm between x1 and x2: each meets it alike
if {$wCBmin >= 0.6 * [llength $cbNS]} {
    set yCB [expr {$yVS + 1.1 + $wCB}]
    set cbS [dict create]
    set i 0.5
    foreach net $cbNS {
        dict set cbS $net [q [expr {$yCB - $wCBmin + $wCBmin * $i / [llength $cbNS]}]]
        set i [expr {$i + 1}]
    }
} else {
    set cbS [ladder [expr {$yVS + 0.9}] 1 [lreverse $cbNS]]
    set yCB [expr {[dict get $cbS [lindex $cbNS 0]] + 0.7 + $wCB}]
}
dict set cbS VSS $yVS
set cbG [ladder [expr {$yCB + 0.9}] 1 {x1 vm x2 vb}]  ;# vm's line (run on over the loads) between x1's and x2's
set yVL [q [expr {[dict get $cbG vb] + 0.6}]]
# rows CC (P1, gates below) and CD (P2, gates above): the input pair; in each row tail's line lies between
# x1's and x2's, x1's below (next to P1's gates, away from P2's), so that x1 and x2 meet the same
set p1G [ladder [expr {$yVL + 0.8}] 1 {inp inn tail}]
set yP1 [expr {[dict get $p1G tail] + 0.9}]
if {$W_PAIR >= 1.8} {
    set yP2 [expr {$yP1 + $W_PAIR + 1.0}]
    set p1S [dict create]
    set p2S [dict create]
    foreach n1 {x1 tail x2} n2 {x1 tail x2} i {0.5 1.5 2.5} {
        dict set p1S $n1 [q [expr {$yP1 + $W_PAIR * $i / 3.0}]]
        dict set p2S $n2 [q [expr {$yP2 + $W_PAIR * $i / 3.0}]]
    }
} else {
    set p1S [ladder [expr {$yP1 + $W_PAIR + 0.7}] 1 {x1 tail x2}]
    set yP2 [expr {[dict get $p1S x2] + 2.5}]
    set p2S [ladder [expr {$yP2 - 0.7}] -1 {x1 tail x2}]
}
set p2G [ladder [expr {$yP2 + $W_PAIR + 0.9}] 1 {tail inn inp}]
set yVU [q [expr {[dict get $p2G inp] + 0.9}]]
# row CE: diffusion bottoms at yE
set ceS [ladder [expr {$yVU + 0.9}] 1 {tail}]
set yE [expr {[dict get $ceS tail] + 0.7}]
dict set ceS VDD $yVU
set ceTop [expr {$yE + $W_TAIL}]
set ceG [ladder [expr {$ceTop + 0.9}] 1 {vbias}]
# row CQ: diffusion bottom at yQ, over CE's gate line
set yQ [expr {[dict get $ceG vbias] + 0.9}]
set cqS [ladder [expr {$yQ + $W_MQ + 0.7}] 1 {vb}]
set yVT [q [expr {[dict get $cqS vb] + 0.9}]]
dict set cqS VDD $yVT

# x: the pair, the loads, MT1 and MQ centred on the axis XC; row CA packed outward from the axis, the
# n-well island (its tap TAPI, then M10, M9, MU3, MU1) 1.3 from the NMOS on either side; row CB
# outward from the loads (MV1, then MV2, right of them). Relative to XC first:
set nfp [expr {2 * [string length $ROW1] + 2}]
set lenP [dlen $L_PAIR $nfp]
set lenLD [dlen $L_LD [expr {2 * ($NF_MD + $NF_MF)}]]
set lenT [dlen $L_TAIL $NF_TAIL]
set lenQ [dlen $L_MQ $NF_MQ]
set lenMS [dlen $L_MS 1]
set lenM78 [dlen $L_M78 $NF_M78]
set cal [pack -0.21 -1 [list MX1 [dlen $L_MX 1] 0 MS1 $lenMS 0.4 M7 $lenM78 0.4]]
set car [pack 0.21 1 [list MX2 [dlen $L_MX 1] 0 MS2 $lenMS 0.4 M8 $lenM78 0.4 MS3 $lenMS 0.4 \
    TAPI 0.5 $GAP M10 [dlen $L_M910 1] 0.8 M9 [dlen $L_M910 1] 0.8 MU3 [dlen $L_MUS 1] 0.4 \
    MU1 [dlen $L_MU 1] 0.4 MU2 [dlen $L_MU 1] $GAP MU4 [dlen $L_MUS 1] 0.4 MS4 $lenMS $GAP]]
set cbl [dict create end [expr {-$lenLD / 2.0}]]
set cbr [pack [expr {$lenLD / 2.0}] 1 [list MV1 [dlen $L_MV1 $NF_MV1] $GAP MV2 [dlen $L_MV2 1] $GAP]]
set halfL [tcl::mathfunc::max {*}[lmap e [list [dict get $cal end] [dict get $cbl end]] { expr {-$e} }] \
    [expr {$lenP / 2.0}] [expr {$lenQ / 2.0}] [expr {$lenT / 2.0}]]
set halfR [tcl::mathfunc::max [dict get $car end] [dict get $cbr end] \
    [expr {$lenP / 2.0}] [expr {$lenQ / 2.0}] [expr {$lenT / 2.0}]]
set XC [expr {ceil((2.2 + $halfL) * 10) / 10.0}]   ;# the comparator's axis: x1, inp left, x2, inn right
set xDR [expr {$XC + $halfR}]                        ;# the right edge of its rightmost diffusion
set XR [expr {ceil(($xDR + 4.4) * 10) / 10.0}]       ;# the reference's axis, beyond the comparator
set xc [dict create]
foreach d [list $cal $car $cbl $cbr] {
    dict for {name x} $d { if {$name ne "end"} { dict set xc $name [expr {$XC + $x}] } }
}
# vertical lines: x1, inp, tail, inn, x2 on the axis; VSS at the left edge; row CA's own short ones
# (out2 over M10, o1 over M9, out between MU1 and MU2); vm between MV1 and MV2; vb right of the
# pair's and the tail's rows, over MV1; VDD, vbias and the reference's VDD in the gap between the
# comparator's n-well (to XR - 2) and the reference
set xVSS [expr {$XC - $halfL + 0.8}]
set xOUT [expr {([dict get $xc MU1] + [dict get $xc MU2]) / 2.0}]
set xsc(out2) [dict get $xc M10]
set xsc(o1) [dict get $xc M9]
set xsc(vm) [expr {$XC + $lenLD / 2.0 + $GAP + [dlen $L_MV1 $NF_MV1] + $GAP / 2.0}]
set xsc(vb) [expr {$XC + max($lenP, $lenT, $lenQ) / 2.0 + 0.8}]
set xVDD [expr {$xDR + 0.9}]
set xVB [expr {$XR - 2.6}]
# the supply-good stack (row RE) sits over the comparator: its n-well at least 1.27 above the
# comparator's
set yMD [q [expr {max(47.7, $yVT + 2.7)}]]
set yMDg [q [expr {$yMD - 0.9}]]
puts "me_comp floorplan: XC $XC, right edge $xDR, XR $XR; yVS $yVS yA $yA yCB $yCB yVL $yVL yP1 $yP1 yP2 $yP2 yVU $yVU yE $yE yQ $yQ yVT $yVT; stack at $yMD"

# ---------------------------------------------------------------- the cell
file mkdir build/layout
cd build/layout
cellname create me_core
load me_core
snap internal

# ---- supply rails (tap strips under metal 1) and n-wells, first, so that vertical lines find them
set xr0 [expr {$XR + 51.5}]   ;# the reference's first resistor segment
rail VSS p 0.5 [expr {$xr0 + 2 * $SEG_RES * 0.83 + 0.6}] -5.3 ;# below everything
rail VSS p 0.5 [expr {$xDR + 1.4}] $yVS                      ;# between the comparator's NMOS rows
rail VSS p [expr {$XR - 1.7}] [expr {$XR + 49}] 11.8         ;# between the reference's NMOS rows
rail VDD n 0.5 [expr {$xDR + 1.4}] $yVL                      ;# under the input pair
rail VDD n 0.5 [expr {$xDR + 1.4}] $yVU                      ;# between the comparator's PMOS rows
rail VDD n 0.5 [expr {$xDR + 1.4}] $yVT                      ;# over MQ
rail VDD n [expr {$XR - 1.7}] [expr {$XR + 49}] 33.8         ;# between the reference's PMOS rows
rect nwell 0 [expr {$yVL - 0.7}] [expr {$XR - 2}] [expr {$yVT + 0.7}] ;# the comparator's PMOS
rect nwell [expr {$XR - 2}] 24.0 [expr {$XR + 50.4}] 42.1              ;# the reference's PMOS

# ---- row RE, across the top: the reference's supply-good stack MD1..MD4 (hvt), one row of fingers
# in series from VDD (left) to z (right), gates on VSS below, its right end over the reference's
# right edge; its own n-well and VDD rail above it, sized from the stack, so that a change of W_MD,
# L_MD or NF_MD_STACK needs no other edit.
# z is the slow node of start-up: after the reference's start-up overshoot the stack charges it with
# only a few nA (at ss, -20 C, 1.6 V), so each fF on it delays bg. Everything on z sits in the cluster
# ZC at the stack's z end, in the empty corner right of the reference's rows: MZPU and MZBP beside the
# stack (in its n-well), MZBN, MZLK and MF below them; z's wires stay inside the cluster, away from
# vbias and bg, and only driven nets (zb) and gates' nets (n1, pdb) leave it.
set wMD [expr {$NF_MD_STACK * ($L_MD + 0.29) + 0.29}]
set xMDr [expr {$XR + 49.6}]                  ;# the stack's right end
set xMDl [expr {$xMDr - $wMD}]
mos MD pfet_01v8_hvt $W_MD $L_MD $NF_MD_STACK [expr {$xMDl + $wMD / 2.0}] $yMD b
set mdTop [lindex $geo(MD) 3]
set yMDz [q [expr {$mdTop + 0.7}]]           ;# z's line
set yZBt [q [expr {$yMDz + 0.6}]]            ;# zb's line above the cluster's PMOS
set yMDv [q [expr {$yZBt + 0.8}]]            ;# the VDD rail
set xZC [expr {$xMDr + 0.6}]                  ;# the cluster's left edge
set xZCr [expr {$xZC + 9.0}]                  ;# its right edge
rail VDD n [expr {$xMDl - 0.3}] [expr {$xZC + 3.6}] $yMDv
rect nwell [expr {$xMDl - 0.8}] [expr {$yMD - 0.7}] [expr {$xZC + 4.1}] [expr {$yMDv + 0.7}]
wire MD [list VDD {*}[lrepeat [expr {$NF_MD_STACK - 1}] -] z] [lrepeat $NF_MD_STACK VSS] \
    [dict create VDD $yMDv z $yMDz] [dict create VSS $yMDg]

# cluster ZC. PMOS (gates below) in the stack's row; NMOS (gates above) with diffusion tops at 42.2 over
# a VSS rail at 39.2. Gate lines between them: n1 43.2, pdb 43.8 (the reference's, extended), z 45.0,
# zb 45.6 (the reference's, extended), VSS at yMDg (the stack's gate line). The z gate of MZBP and MZBN
# is one x, so their gate stubs meet.
set yZN 42.2
rail VSS p [expr {$xZC + 1.2}] $xZCr 39.2
set zcP [dict create z $yMDz zb $yZBt VDD $yMDv]
set zcN [dict create z 40.6 zb 40.0 VSS 39.2]
set zcG [dict create n1 43.2 pdb 43.8 z 45.0 zb 45.6 VSS $yMDg]
set xZg [expr {$xZC + 2.4}]                   ;# MZBP's and MZBN's gate
foreach {name model w l x cols gate ori} [list \
        MZPU pfet_01v8     $W_S   $L_S  [expr {$xZC + 0.8}] {z VDD}  pdb b \
        MZBP pfet_01v8     $W_S   $L_S  $xZg               {zb VDD} z   b \
        MZBN nfet_01v8_lvt $W_S   $L_S  $xZg               {zb VSS} z   t \
        MZLK nfet_01v8     $W_ZLK $L_LK [expr {$xZC + 4.4}] {z VSS}  VSS t \
        MF   nfet_01v8     $W_MF  $L_MF [expr {$xZC + 6.6}] {z VSS}  n1  t ] {
    if {$ori eq "b"} {
        mos $name $model $w $l 1 $x $yMD b
        wire $name $cols [list $gate] $zcP $zcG
    } else {
        mos $name $model $w $l 1 $x [expr {$yZN - $w}] t
        wire $name $cols [list $gate] $zcN $zcG
    }
}

# ================================================================ the comparator (me_comp), x 0 to XR - 2
# ---- row CA, gates below: the clamp, the preset switches, the second stage's inputs, and right of M8
# the output path: MS3, the island's PMOS (M10, M9, MU3, MU1), the buffer's pull-down side (MU2, MU4);
# last the clamp bias's preset switch MS4 (vb to VSS).
# MX1 and MX2 are mirror images about the axis, each with a column on x1 and one on x2, and so are
# MS1 and MS2, and M7 and M8.
foreach {name model w l nf cols gates} [list \
        MX1 nfet_01v8 $W_MX   $L_MX   1       {x1 x2}        vb \
        MS1 nfet_01v8 $W_MS   $L_MS   1       {VSS x1}       preset \
        M7  $MOD_M78  $W_M78  $L_M78  $NF_M78 {VSS o1 VSS}   {x1 x1} \
        MX2 nfet_01v8 $W_MX   $L_MX   1       {x2 x1}        vb \
        MS2 nfet_01v8 $W_MS   $L_MS   1       {x2 VSS}       VSS \
        M8  $MOD_M78  $W_M78  $L_M78  $NF_M78 {VSS out2 VSS} {x2 x2} \
        MS3 nfet_01v8 $W_MS   $L_MS   1       {out2 VSS}     preset \
        M10 pfet_01v8 $W_M910 $L_M910 1       {out2 VDD}     o1 \
        M9  pfet_01v8 $W_M910 $L_M910 1       {VDD o1}       o1 \
        MU3 pfet_01v8 $W_MU   $L_MUS  1       {VDD bp}       VSS \
        MU1 pfet_01v8 $W_MU   $L_MU   1       {bp out}       out2 \
        MU2 nfet_01v8 $W_MU   $L_MU   1       {out bn}       out2 \
        MU4 nfet_01v8 $W_MU   $L_MUS  1       {bn VSS}       VDD \
        MS4 nfet_01v8 $W_MS   $L_MS   1       {VSS vb}       preset ] {
    mos $name $model $w $l $nf [dict get $xc $name] [expr {$yA - $w}] b
    wire $name $cols $gates $caS [expr {$name in {M10 M9 MU3 MU1 MU2 MU4} ? $caGi : $caG}]
}
# the island's n-well and its VDD tap (a column of n-tap left of M10, its metal 1 up to the VDD line)
set xT [dict get $xc TAPI]
set yT1 [expr {$yA - max($W_M910, $W_MU)}]
rect nwell [expr {$xT - 0.65}] [expr {$yT1 - 1.0}] [expr {[dict get $xc MU1] + [dlen $L_MU 1] / 2.0 + 0.6}] [expr {$yA + 0.4}]
rect nsd [expr {$xT - 0.25}] $yT1 [expr {$xT + 0.25}] $yA
rect nsc [expr {$xT - 0.085}] [expr {$yT1 + 0.08}] [expr {$xT + 0.085}] [expr {$yA - 0.08}]
rect li [expr {$xT - 0.17}] $yT1 [expr {$xT + 0.17}] $yA
rect mcon [expr {$xT - 0.085}] [expr {$yT1 + 0.08}] [expr {$xT + 0.085}] [expr {$yA - 0.08}]
rect m1 [expr {$xT - 0.15}] $yT1 [expr {$xT + 0.15}] [expr {[dict get $caS VDD] + 0.13}]
via1 $xT [dict get $caS VDD]
pin2 VDD $xT [dict get $caS VDD]

# ---- row CB: the loads, one row of 2n equal fingers (n = NF_MD + NF_MF a side), sources on VSS.
# Drain columns alternate x1, x2; with n odd the row ends in a drain at each end (x1 left, x2 right),
# with n even in a source. The x2 side is the mirror image of the x1 side. Among each side's fingers,
# taken from the left, the diodes are first spread evenly; a diode's gate is its own side's node, a
# cross-coupled finger's the other side's. MV1 (the diode vm on VSS) and MV2 (the diode vb on vm)
# beyond the row's right end; vm's two lines run on over the loads, between x1's and x2's.
set n [expr {$NF_MD + $NF_MF}]
set nf [expr {2 * $n}]
set dodd [expr {$n % 2}]
set cols {}
for {set c 0} {$c <= $nf} {incr c} {
    if {($c % 2 == 0) == $dodd} {
        set j [expr {$dodd ? $c / 2 : ($c - 1) / 2}]
        lappend cols [expr {$j % 2 == 0 ? "x1" : "x2"}]
    } else {
        lappend cols VSS
    }
}
set side {}
for {set f 0} {$f < $nf} {incr f} {
    set a [lindex $cols $f]
    lappend side [expr {$a eq "VSS" ? [lindex $cols [expr {$f + 1}]] : $a}]
}
set x1f {}
set isD {}
foreach f [lsearch -all $side x1] {
    lappend isD [expr {([llength $x1f] + 1) * $NF_MD / $n > [llength $x1f] * $NF_MD / $n}]
    lappend x1f $f
}
# Then, so that each mirror (MD1 with MG1, ME1 with MF1) has one centroid, diodes move one place along
# their side while that brings the x1 side's diode centroid nearer the mirror of its cross-coupled one.
proc ccerr {x1f isD nf nd nc} {
    set e 0.0
    foreach f $x1f d $isD { set e [expr {$e + ($f - ($nf - 1) / 2.0) / ($d ? $nd : $nc)}] }
    return [expr {abs($e)}]
}
while 1 {
    set best {}
    set eb [expr {[ccerr $x1f $isD $nf $NF_MD $NF_MF] - 1e-9}]
    foreach k [lsearch -all $isD 1] {
        foreach m [list [expr {$k - 1}] [expr {$k + 1}]] {
            if {$m < 0 || $m >= $n || [lindex $isD $m]} continue
            set try [lreplace [lreplace $isD $k $k 0] $m $m 1]
            set e [ccerr $x1f $try $nf $NF_MD $NF_MF]
            if {$e < $eb} { set eb $e; set best $try }
        }
    }
    if {$best eq {}} break
    set isD $best
}
set role [lrepeat $nf F]
foreach f $x1f d $isD {
    if {$d} { lset role $f D; lset role [expr {$nf - 1 - $f}] D }
}
set gates {}
foreach s $side r $role {
    lappend gates [expr {$r eq "D" ? $s : ($s eq "x1" ? "x2" : "x1")}]
}
puts "loads: drains $cols"
puts "loads: roles  $role"
mos LOADS $MOD_LD $W_LD $L_LD $nf $XC [expr {$yCB - $W_LD}] t
wire LOADS $cols $gates $cbS $cbG
set cols {}
for {set c 0} {$c <= $NF_MV1} {incr c} { lappend cols [expr {($NF_MV1 - $c) % 2 ? "VSS" : "vm"}] }
mos MV1 nfet_01v8 $W_MV1 $L_MV1 $NF_MV1 [dict get $xc MV1] [expr {$yCB - $W_MV1}] t
wire MV1 $cols [lrepeat $NF_MV1 vm] $cbS $cbG
mos MV2 nfet_01v8 $W_MV2 $L_MV2 1 [dict get $xc MV2] [expr {$yCB - $W_MV2}] t
wire MV2 {vm vb} vb $cbS $cbG
set xLL [expr {$XC - $lenLD / 2.0 + 0.145}]   ;# the loads' leftmost column
pin2 vm $xLL [dict get $cbS vm]
pin2 vm $xLL [dict get $cbG vm]

# ---- rows CC, CD: the input pair in an n-well with a VDD tap on each side
# Each row's source/drain lines lie inside its diffusion band where it holds them (else between the
# two rows, each row's own), so every column meets its line by a via where it stands.
# One row: a dummy, then units of two fingers round a drain (A: inp to x1, B: inn to x2), sources
# (tail) between units, a dummy; the dummies' gates and both their columns are on tail.
proc pairrow {pattern} {
    set cols {tail}
    set gates {tail}
    foreach u [split $pattern ""] {
        lappend cols tail [expr {$u eq "A" ? "x1" : "x2"}]
        lappend gates {*}[lrepeat 2 [expr {$u eq "A" ? "inp" : "inn"}]]
    }
    lappend cols tail tail
    lappend gates tail
    return [list $cols $gates]
}
lassign [pairrow $ROW1] cols gates
mos P1 pfet_01v8_lvt $W_PAIR $L_PAIR $nfp $XC $yP1 b
wire P1 $cols $gates $p1S $p1G
lassign [pairrow $ROW2] cols gates
mos P2 pfet_01v8_lvt $W_PAIR $L_PAIR $nfp $XC $yP2 t
wire P2 $cols $gates $p2S $p2G

# ---- row CE: the tail (fingers of the reference's unit)
set cols {}
for {set c 0} {$c <= $NF_TAIL} {incr c} { lappend cols [expr {$c % 2 ? "VDD" : "tail"}] }
mos MT1 pfet_01v8 $W_TAIL $L_TAIL $NF_TAIL $XC $yE t
wire MT1 $cols [lrepeat $NF_TAIL vbias] $ceS $ceG

# ---- row CQ: MQ1..MQ4, one row of fingers in series from VDD (left) to vb (right), gates below on
# MT1's vbias line (the same unit and pitch as MT1, so their gate stubs never come closer than half a
# finger)
mos MQ pfet_01v8 $W_MQ $L_MQ $NF_MQ $XC $yQ b
wire MQ [list VDD {*}[lrepeat [expr {$NF_MQ - 1}] -] vb] [lrepeat $NF_MQ vbias] $cqS $ceG

# ---- the comparator's vertical lines, and the reference's VDD (its rail to the stack's)
spine x1   [expr {$XC - 2}] [ys x1 $caG $caS $cbS $cbG $p1S $p2S]
spine x2   [expr {$XC + 2}] [ys x2 $caG $caS $cbS $cbG $p1S $p2S]
spine inp  [expr {$XC - 1}] [ys inp $p1G $p2G]
spine inn  [expr {$XC + 1}] [ys inn $p1G $p2G]
spine tail $XC              [ys tail $p1G $p1S $p2S $p2G $ceS]
spine o1   $xsc(o1)         [ys o1 $caS $caGi]
spine out2 $xsc(out2)       [ys out2 $caS $caGi]
spine vm   $xsc(vm)         [ys vm $cbS $cbG]
spine vb   $xsc(vb)         [ys vb $caG $caS $cbS $cbG $cqS]
spine out  $xOUT            [ys out $caS]
spine VSS  $xVSS            [list -5.3 [dict get $caG VSS] $yVS $yMDg]
spine VDD  $xVDD            [list [dict get $caG VDD] [dict get $caS VDD] $yVL $yVU $yVT $yMDv]
spine VDD  [expr {$XR - 1.2}] [list 33.8 $yMDv]
pin2 preset 1.0 [dict get $caG preset]
spine vbias $xVB            [list 36.5 [dict get $ceG vbias]]


# ================================================================ the reference (me_ref), right of XR - 2

# ---- row RB: NMOS above the VSS rail: the K pair (M2A's fingers on both sides of M1), in-band lines
# One half of M2A: a dummy, units of two fingers round a drain (vbias) with sources on vr, a dummy.
proc halfK {k} {
    set cols {vr}
    for {set u 0} {$u < $k / 4} {incr u} { lappend cols vr vbias }
    lappend cols vr vr
    return [list $cols [list vr {*}[lrepeat [expr {$k / 2}] n1] vr]]
}
set rbS [dict create vr 13.6 vbias 14.8 n1 16.0 VSS 11.8]
set rbG [dict create n1 17.9 vr 18.5 VSS 19.1]
set nfk [expr {$K_NM / 2 + 2}]
lassign [halfK $K_NM] cols gates
mos M2AL nfet_01v8 $W_NM $L_NM $nfk [expr {$XR + 7.1}] 12.9 t
wire M2AL $cols $gates $rbS $rbG
mos M1 nfet_01v8 $W_NM $L_NM 3 [expr {$XR + 18.2}] 12.9 t
wire M1 {VSS VSS n1 n1} {VSS n1 n1} $rbS $rbG
mos M2AR nfet_01v8 $W_NM $L_NM $nfk [expr {$XR + 29.3}] 12.9 t
wire M2AR $cols $gates $rbS $rbG

# ---- row RA: NMOS below the VSS rail, gates below: the current comparator's mirror, the current-good
# logic, zc's inverter (z's copy for the NAND, from zb), start-up, the NAND and the bg driver. Tops of
# the diffusions at 3.6.
set raS [dict create a 10.9 ns 10.3 yb 9.7 pdb 9.1 n1 8.5 gd 7.9 bg 6.7 zc 6.1 vbias 5.5 nb 4.9 g 4.3 \
    VSS 11.8]
set raG [dict create a 1.6 yb 1.0 pdb 0.4 pd -0.2 zc -0.8 nb -1.4 VSS -2.0 g -2.6 gd -3.2 zb -3.8 n1 -4.4]
set yRA 3.6
mos MNAB nfet_01v8 $W_NA $L_NA 4 [expr {$XR + 9}] [expr {$yRA - $W_NA}] b
wire MNAB {a a ns yb yb} {a a a yb} $raS $raG
foreach {name model w l nf x cols gates} [list \
        MNS   nfet_01v8     $W_NS $L_S  1 [expr {$XR + 19}]   {ns VSS}      pdb \
        MIN   nfet_01v8     $W_S  $L_S  1 [expr {$XR + 20.5}] {pdb VSS}     pd \
        MPDN  nfet_01v8     $W_S  $L_S  1 [expr {$XR + 22}]   {n1 VSS}      pd \
        MGDPD nfet_01v8     $W_S  $L_S  1 [expr {$XR + 23.5}] {gd VSS}      pd \
        MG    nfet_01v8_lvt $W_MG $L_S  1 [expr {$XR + 25}]   {gd VSS}      yb \
        MGDLK nfet_01v8     $W_S  $L_LK 1 [expr {$XR + 26.5}] {gd VSS}      VSS \
        MZCN  nfet_01v8     $W_S  $L_S  1 [expr {$XR + 29.5}] {zc VSS}      zb \
        MGN   nfet_01v8     $W_S  $L_S  2 [expr {$XR + 31.5}] {g VSS g}     {zb gd} \
        MSU   nfet_01v8     $W_S  $L_SU 2 [expr {$XR + 34.3}] {VSS - vbias} {pdb g} \
        MN    nfet_01v8     $W_S  $L_S  3 [expr {$XR + 37.5}] {VSS - - nb}  {zc gd pdb} \
        MON   nfet_01v8     $W_ON $L_S  1 [expr {$XR + 40}]   {bg VSS}      nb ] {
    mos $name $model $w $l $nf $x [expr {$yRA - $w}] b
    wire $name $cols $gates $raS $raG
}

# ---- rows RC, RD: PMOS on both sides of the VDD rail at 33.8, in one n-well
# RC, gates below: the mirror units (M4 the diode, M3 its copy) with a dummy at each end; the
# current comparator's input pair (MPB, MPA1's two fingers) with in-band lines.
set rcS [dict create vbias 32.9 n1 32.3 a 28.4 s 29.6 yb 30.8 VDD 33.8]
set rcG [dict create vbias 26.6 n1 26.0 VSS 25.4 vr 24.8]
mos PMIR pfet_01v8 $W_UNIT $L_UNIT 4 [expr {$XR + 16.9}] [expr {31.6 - $W_UNIT}] b
wire PMIR {vbias vbias VDD n1 n1} {vbias vbias vbias n1} $rcS $rcG
mos PA pfet_01v8 $W_PA $L_PA 3 [expr {$XR + 41.5}] [expr {31.6 - $W_PA}] b
wire PA {a s yb s} {VSS vr vr} $rcS $rcG
# RD, gates above: the current comparator's tail and bias-good's pull-up (MCT2, MCT1 | MGD1, MGD2),
# the power-down pull-ups, the logic's PMOS, the bg driver, and at the row's right end the injector's
# leg into n1 (MSN1..MSN3 in series, one row of three fingers), whose n1 line runs right to the
# cluster's n1 spine.
set yRD 40.8
set rdS [dict create s 34.7 gd 35.3 pdb 35.9 vbias 36.5 zc 37.1 yb 37.7 n1 38.3 bg 38.9 g 39.5 nb 40.1 \
    VDD 33.8]
set rdG [dict create vbias 42.6 pd 43.2 pdb 43.8 zc 44.4 nb 45.0 zb 45.6 gd 46.2]
mos CT pfet_01v8 $W_CT $L_CT 4 [expr {$XR + 16.9}] $yRD t
wire CT {s - VDD - gd} [lrepeat 4 vbias] $rdS $rdG
foreach {name w nf x cols gates} [list \
        MIP   $W_S 1 [expr {$XR + 35}]   {pdb VDD}       pd \
        MPDP  $W_S 1 [expr {$XR + 36.5}] {vbias VDD}     pdb \
        MYBPU $W_S 1 [expr {$XR + 38}]   {yb VDD}        pdb \
        MZCP  $W_S 1 [expr {$XR + 39.5}] {zc VDD}        zb \
        MOP   $W_ON 1 [expr {$XR + 41}]   {bg VDD}        nb \
        MGP   $W_S 2 [expr {$XR + 43}]   {VDD - g}       {zb gd} \
        MP    $W_S 3 [expr {$XR + 45.7}] {nb VDD nb VDD} {zc gd pdb} \
        MSN   $W_S 3 [expr {$XR + 48.8}] {VDD - - n1}    {pd zb gd} ] {
    mos $name pfet_01v8 $w $L_S $nf $x $yRD t
    wire $name $cols $gates $rdS $rdG
}

# ---- the resistor: 2 x SEG_RES equal res_high_po segments side by side, in series (vr at the first
# segment's bottom, VSS at the last one's), joined at alternate ends; R1 is the first half.
set nseg [expr {2 * $SEG_RES}]
set lseg [expr {double($L_RES) / $SEG_RES}]
set rc [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 w $W_RES l $lseg nx $nseg guard 0]
set hb [expr {$lseg / 2.0 - 0.08}]   ;# the body's half length; a head runs 2.16 um beyond it
set pr 0.83                          ;# segments 0.83 apart, the first at xr0
set yr [q [expr {-4.4 + 2.16 + $hb}]] ;# bottom heads 0.9 um over the bottom VSS rail
box values [q [expr {$xr0 + ($nseg - 1) * $pr / 2.0}]]um ${yr}um [q [expr {$xr0 + ($nseg - 1) * $pr / 2.0}]]um ${yr}um
getcell $rc child 0 0
for {set i 0} {$i < $nseg - 1} {incr i} {
    set x [expr {$xr0 + $i * $pr}]
    if {$i % 2 == 0} {
        rect m1 [expr {$x - 0.125}] [expr {$yr + $hb + 1.7}] [expr {$x + $pr + 0.125}] [expr {$yr + $hb + 2.1}]
    } else {
        rect m1 [expr {$x - 0.125}] [expr {$yr - $hb - 2.1}] [expr {$x + $pr + 0.125}] [expr {$yr - $hb - 1.7}]
    }
}
set yhead [q [expr {$yr - $hb - 1.08}]]
lappend rails(vr) $yhead
set xlast [expr {$xr0 + ($nseg - 1) * $pr}]
rect m1 [expr {$xlast - 0.125}] -5.3 [expr {$xlast + 0.125}] [expr {$yr - $hb - 1.0}]

# ---- the reference's vertical lines
set k 0
foreach {net ys} [list \
        vbias {5.5 14.8 26.6 32.9 36.5 42.6} \
        n1    {-4.4 8.5 16.0 17.9 26.0 32.3} \
        VSS   {-5.3 -2.0 11.8 19.1 25.4} \
        pd    {-0.2 43.2} \
        pdb   {0.4 9.1 35.9 43.8} \
        zc    {-0.8 6.1 37.1 44.4} \
        gd    {-3.2 7.9 35.3 46.2} \
        zb    {-3.8 45.6} \
        g     {-2.6 4.3 39.5} \
        nb    {-1.4 4.9 40.1 45.0} \
        bg    {6.7 38.9} \
        yb    {1.0 9.7 30.8 37.7} \
        a     {1.6 10.9 28.4} \
        s     {29.6 34.7} ] {
    set xs($net) [expr {$XR + 0.8 + 0.8 * $k}]
    spine $net $xs($net) $ys
    incr k
}
spine vr $xr0 [list $yhead 13.6 18.5 24.8]
# the cluster's vertical lines: z inside it; zb out to the reference's zb line (45.6); n1 in from the
# mirror's n1 line (32.3), on to MF's gate and to MSN's line (38.3); VSS from its rail to the stack's
# gate line (yMDg)
spine z   [expr {$xZC + 3.3}] [list 40.6 45.0 $yMDz]
spine zb  [expr {$xZC + 1.35}] [list 40.0 45.6 $yZBt]
spine n1  [expr {$xZC + 7.8}] {32.3 38.3 43.2}
spine VSS [expr {$xZC + 8.6}] [list 39.2 $yMDg]

# ================================================================ finish
draw_lines
port VDD m1 1.0 $yVU
port VSS m1 1.0 $yVS
port inp m3 [expr {$XC - 1}] [expr {$yP1 + $W_PAIR / 2.0}]
port inn m3 [expr {$XC + 1}] [expr {$yP2 + $W_PAIR / 2.0}]
port out m3 $xOUT [dict get $caS out]
port preset m2 1.0 [dict get $caG preset]
port vbias m3 $xVB [expr {(36.5 + [dict get $ceG vbias]) / 2.0}]
port pd m3 $xs(pd) 20.0
port bg m3 $xs(bg) 20.0
select top cell
puts "me_core: [join [box values] { }] (internal units of 5 nm)"
save me_core
writeall force
gds write me_core.gds
puts "SCRIPT DONE"
quit -noprompt
