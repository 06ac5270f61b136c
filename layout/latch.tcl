# HELPERS
# ota.tcl gives shape, hline, vline, via (via1), track, tap, device, strip, pads and bar.
source layout/ota.tcl

# A via stack from metal1 up to metal top, with landings of size um above metal1.
proc lift {x y top {size 0.5}} {
    via $x $y
    set land [expr {$size / 2.0}]
    foreach {hole half lower upper} {via2 0.14 metal2 metal3 via3 0.16 metal3 metal4} {
        if {[string index $upper end] > $top} break
        foreach metal [list $lower $upper] {
            shape $metal [expr {$x - $land}] [expr {$y - $land}] [expr {$x + $land}] [expr {$y + $land}]
        }
        shape $hole [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# A single via2 (metal2 to metal3) or via3 (metal3 to metal4) with 0.5 um landings.
proc cut {layer x y} {
    set lower [dict get {via2 metal2 via3 metal3} $layer]
    set upper [dict get {via2 metal3 via3 metal4} $layer]
    set half [dict get {via2 0.14 via3 0.16} $layer]
    foreach metal [list $lower $upper] {
        shape $metal [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
    shape $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# A dummy with gate, source and drain joined on metal1, from y0 to y1.
proc blob {xc l y0 y1} {
    set reach [expr {$l / 2.0 + 0.29}]
    shape metal1 [expr {$xc - $reach}] $y0 [expr {$xc + $reach}] $y1
}

# A kit cell with the lower left of its bounding box at x y.
proc put {name device x y args} {
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
}

# A stale GDS is deleted first, because a failed write leaves an empty file behind.
set cell latch
file mkdir build/layout
file delete -force build/layout/$cell.gds
units internal
snap internal
cellname rename (UNNAMED) $cell

# FLOORPLAN
# The StrongARM is mirrored about x(axis), with its + half on the left. The pair row sits
# where inp enters, the tail row above it, the cross-coupled pair and the precharge
# devices below it, and the output inverters and SR latch under those, over the avss rail.
# The reference filter stands right of the pair row, beside the vref_f gates.
set width 24.2
set height 66.0
set rail 0.8
set x(axis) 7.0
set x(out_p) [expr {$x(axis) - 6.0}]
set x(drain_p) [expr {$x(axis) - 5.4}]
set x(drain_m) [expr {$x(axis) + 5.4}]
set x(out_m) [expr {$x(axis) + 6.0}]
set x(avdd) [expr {$width - 1.0}]
set core_right [expr {2 * $x(axis) - 0.6}]

# The inp via lies on the input pin, 22.68 um up, level with out2 of the amplifier core.
set yp 21.36
set yt [expr {$yp + 3.88}]
set yn [expr {$yp - 3.49}]

proc px {k} { global x; return [expr {$x(axis) + ($k - 3.5) * 1.3}] }
proc tx {j} { global x; return [expr {$x(axis) + ($j - 2.5) * 1.5}] }
proc side {value} { global x; return [expr {2 * $x(axis) - $value}] }

# INPUT PAIR
# D MDP A B B A MDM D, with A = MINP and B = MINM in two units each. The A units and MDP
# take their gates from the inp bar above the row, the B units and MDM from the vref_f bar
# below it. Each half is the mirror image of the other, so the drains of a pair carry
# current in opposite directions. The A drains face the B drains, which keeps the clock
# strips of MDP and MDM next to tail strips only.
foreach {k name top bottom} {
    0 pair_dummy0 1 0 1 mdp 1 0 2 minp0 1 0 3 minm0 0 1
    4 minm1 0 1 5 minp1 1 0 6 mdm 0 1 7 pair_dummy1 1 0
} {
    device $name nfet_01v8 2 0.3 1 [px $k] $yp $top $bottom
}
set s 0.295
set tail [list [expr {[px 2] - $s}] [expr {[px 3] + $s}] [expr {[side [px 3]] - $s}] [expr {[side [px 2]] + $s}]]
track [expr {$yp + 0.75}] $tail
track [expr {$yp - 0.75}] $tail
track [expr {$yp + 0.25}] [list $x(drain_p) [expr {[px 2] + $s}] [expr {[side [px 2]] - $s}]]
track [expr {$yp - 0.25}] [list [expr {[px 3] - $s}] [expr {[side [px 3]] + $s}] $x(drain_m)]
hline metal2 [expr {[px 2] + $s}] [expr {[px 3] - $s}] [expr {$yp - 0.25}]

# The inp and vref_f bars are equally long and enter from opposite ends. Their vias sit
# on the outer edge of the bar, clear of the strips.
set inp_span [pads nfet $yp 2 top]
set vref_span [pads nfet $yp 2 bottom]
set x(inp) [expr {[px 1] - 0.5}]
set inp_left [expr {$x(inp) - 0.16}]
set inp_right [expr {[px 5] + 0.145}]
bar $inp_left $inp_right $inp_span
bar [side $inp_right] [side $inp_left] $vref_span
set y(inp) [expr {[lindex $inp_span 0] + 0.16}]
set y(vref_f) [expr {[lindex $vref_span 1] - 0.16}]

# MDP and MDM have source and drain on clk, reached from the tail's clock bar above. Each
# is joined at both outer track heights, so that both drain tracks pass the same clock
# metal.
foreach k {1 6} {
    set xs [list [expr {[px $k] - $s}] [expr {[px $k] + $s}]]
    track [expr {$yp + 0.75}] $xs
    track [expr {$yp - 0.75}] $xs
    set x(mdp$k) [lindex $xs [expr {$k == 1}]]
}

# TAIL
# D T2 T1 T1 T2 D, with T1 = MTAIL1 (tail to stack) and T2 = MTAIL2 (stack to avss). The
# clock bar runs under the row, away from the inp bar.
foreach {j name top bottom} {
    0 tail_dummy0 1 0 1 mtail2_0 0 1 2 mtail1_0 0 1
    3 mtail1_1 0 1 4 mtail2_1 0 1 5 tail_dummy1 1 0
} {
    device $name nfet_01v8 2 0.5 1 [tx $j] $yt $top $bottom
}
set s 0.395
track [expr {$yt - 0.5}] [list [expr {[tx 2] + $s}] [expr {[tx 3] - $s}]]
track [expr {$yt + 0.5}] [list [expr {[tx 1] + $s}] [expr {[tx 2] - $s}] [expr {[tx 3] + $s}] [expr {[tx 4] - $s}]]
set x(stub) [expr {[px 2] - 0.295}]
hline metal2 $x(stub) [side $x(stub)] [expr {$yt - 0.5}]
foreach xs [list $x(stub) [side $x(stub)]] {
    vline metal2 $xs [expr {$yp + 0.75}] [expr {$yt - 0.5}]
}

set clk_span [pads nfet $yt 2 bottom]
set y(clk_bar) [expr {[lindex $clk_span 1] - 0.16}]
bar [expr {$x(mdp1) - 0.16}] [expr {[side $x(mdp1)] + 0.16}] $clk_span
foreach xs [list $x(mdp1) [side $x(mdp1)]] {
    vline metal2 $xs [expr {$yp + 0.75}] $y(clk_bar)
    via $xs $y(clk_bar)
}

# SUBSTRATE TAPS OF THE PAIR AND THE TAIL
# The upper strips run to the left avss strap. The strip under the pair row is closed in
# by the drain risers, so it reaches the strap on metal2.
set y(tap_pair) [expr {$yp + 1.69}]
set y(tap_tail) [expr {$yt + 1.75}]
set y(tap_low) [expr {$yp - 2.19}]
tap p 0.6 $y(tap_pair) $core_right [expr {$y(tap_pair) + 0.5}]
tap p 0.6 $y(tap_tail) $core_right [expr {$y(tap_tail) + 0.5}]
set low_left [expr {[px 0] - 0.44}]
tap p $low_left $y(tap_low) [side $low_left] [expr {$y(tap_low) + 0.5}]
via [expr {$low_left + 0.25}] [expr {$y(tap_low) + 0.25}]
via 0.3 [expr {$y(tap_low) + 0.25}]
hline metal2 0.3 [expr {$low_left + 0.25}] [expr {$y(tap_low) + 0.25}]

foreach k {0 7} { blob [px $k] 0.3 [expr {$yp - 1.0}] [expr {$y(tap_pair) + 0.1}] }
foreach j {0 5} { blob [tx $j] 0.5 [expr {$yt - 1.0}] [expr {$y(tap_tail) + 0.1}] }
foreach xs [list [expr {[tx 1] - $s}] [expr {[tx 4] + $s}]] {
    vline metal1 $xs [expr {$yt + 1.0}] [expr {$y(tap_tail) + 0.1}] 0.23
}

# CROSS-COUPLED PAIR AND PRECHARGE
# MNP sits over MPP and MNM over MPM, so that each inverter's gates face each other across
# the well edge and one metal1 line joins them. out_p and out_m cross over to the far gate
# line on metal2. The outputs leave on metal2 risers at the outer edges, the drains on
# metal1 risers inside them.
set ycp [expr {$yn - 5.145}]
set x(cross) [expr {$x(axis) - 0.79}]
device mnp nfet_01v8 2 0.2 1 $x(cross) $yn 0 1
device mnm nfet_01v8 2 0.2 1 [side $x(cross)] $yn 0 1
foreach {name xd w l} [list mpp $x(cross) 2 0.2 mprep [expr {$x(axis) - 1.965}] 1 0.15 \
        mpredp [expr {$x(axis) - 3.115}] 1 0.15] {
    device $name pfet_01v8 $w $l 1 $xd [expr {$ycp + $w / 2.0}] 1 0
    set mirror [string map {mpp mpm mprep mprem mpredp mpredm} $name]
    device $mirror pfet_01v8 $w $l 1 [side $xd] [expr {$ycp + $w / 2.0}] 1 0
    set x($name) $xd
}

set s 0.245
hline metal2 $x(out_p) [expr {$x(cross) + $s}] [expr {$yn + 0.5}]
via [expr {$x(cross) + $s}] [expr {$yn + 0.5}]
hline metal2 [side [expr {$x(cross) + $s}]] $x(out_m) [expr {$yn + 0.5}]
via [side [expr {$x(cross) + $s}]] [expr {$yn + 0.5}]
track [expr {$yn - 0.5}] [list $x(drain_p) [expr {$x(cross) - $s}]]
track [expr {$yn - 0.5}] [list [side [expr {$x(cross) - $s}]] $x(drain_m)]

set out_p [list [expr {$x(cross) - $s}] [expr {$x(mprep) + 0.22}]]
hline metal2 $x(out_p) [expr {$x(cross) - $s}] [expr {$ycp + 0.25}]
hline metal2 [side [expr {$x(cross) - $s}]] $x(out_m) [expr {$ycp + 0.25}]
foreach xs $out_p {
    via $xs [expr {$ycp + 0.25}]
    via [side $xs] [expr {$ycp + 0.25}]
}
track [expr {$ycp + 0.75}] [list $x(drain_p) [expr {$x(mpredp) - 0.22}]]
track [expr {$ycp + 0.75}] [list [side [expr {$x(mpredp) - 0.22}]] $x(drain_m)]
vline metal1 $x(drain_p) [expr {$ycp + 0.59}] [expr {$yp + 0.41}] 0.23
vline metal1 $x(drain_m) [expr {$ycp + 0.59}] [expr {$yp + 0.41}] 0.23
vline metal2 $x(out_p) [expr {$ycp + 0.25}] [expr {$yn + 0.5}]
vline metal2 $x(out_m) [expr {$ycp + 0.25}] [expr {$yn + 0.5}]

# Sources drop to the well tap below the row.
foreach xs [list [expr {$x(cross) + $s}] [expr {$x(mprep) - 0.22}] [expr {$x(mpredp) + 0.22}]] {
    vline metal1 $xs [expr {$ycp - 0.4}] [expr {$ycp + 0.1}] 0.23
    vline metal1 [side $xs] [expr {$ycp - 0.4}] [expr {$ycp + 0.1}] 0.23
}

# Gate lines and the crossing of the outputs.
set cp_pad [pads pfet [expr {$ycp + 1.0}] 2 top]
set cn_pad [pads nfet $yn 2 bottom]
set y(cross_p) [expr {$yn - 2.25}]
set y(cross_m) [expr {$yn - 1.75}]
foreach xg [list $x(cross) [side $x(cross)]] {
    vline metal1 $xg [lindex $cp_pad 0] [lindex $cn_pad 1] 0.29
}
hline metal2 $x(out_p) [side $x(cross)] $y(cross_p)
via [side $x(cross)] $y(cross_p)
hline metal2 $x(cross) $x(out_m) $y(cross_m)
via $x(cross) $y(cross_m)

# Clock bars of the precharge devices, fed from the axis on metal2 low in the row. An avdd
# line on metal2 above the bars screens them from the crossing, whose two levels would
# otherwise take unequal clock charge: 0.08 fF more on one output moved the trip point by
# 1 mV.
set pre_pad [pads pfet [expr {$ycp + 0.5}] 1 top]
set y(pre_clk) [expr {[lindex $pre_pad 0] + 0.16}]
set y(clk_feed) [expr {$ycp + 0.75}]
bar [expr {$x(mpredp) - 0.145}] [expr {$x(mprep) + 0.145}] $pre_pad
bar [side [expr {$x(mprep) + 0.145}]] [side [expr {$x(mpredp) - 0.145}]] $pre_pad
hline metal2 $x(mprep) [side $x(mprep)] $y(clk_feed)
foreach xs [list $x(mprep) [side $x(mprep)]] {
    vline metal2 $xs $y(clk_feed) $y(pre_clk)
    via $xs $y(pre_clk)
}
set y(screen) [expr {$ycp + 1.825}]
hline metal2 [expr {$x(mpredp) - 0.3}] [side [expr {$x(mpredp) - 0.3}]] $y(screen)
via [expr {$x(cross) + $s}] $y(screen)
via [side [expr {$x(cross) + $s}]] $y(screen)

# OUTPUT INVERTERS AND SR LATCH
# Six gate columns, mirrored: out_p, set, q on the left and q_b, reset, out_m on the right.
# NMOS below with contacts above, PMOS above with contacts below, one gate line a column.
# The PMOS share the precharge devices' well tap.
set c {}
foreach offset {-4.04 -2.54 -1.04 1.04 2.54 4.04} { lappend c [expr {$x(axis) + $offset}] }
lassign $c c0 c1 c2 c3 c4 c5
set y(sp_top) [expr {$ycp - 1.1}]
set y(b) [expr {$ycp - 3.055}]
set y(a) [expr {$y(b) - 0.6}]
set ysn [expr {$y(a) - 0.48 - 0.39 - 0.21}]
foreach {name kind l column} {
    mbnp nfet_01v8 0.15 0 mqbn1 nfet_01v8 0.5 1 mqbn2 nfet_01v8 0.5 2
    mqn2 nfet_01v8 0.5 3 mqn1 nfet_01v8 0.5 4 mbnm nfet_01v8 0.15 5
} {
    device $name $kind 0.42 $l 1 [lindex $c $column] $ysn 1 0
}
foreach {name w column} {mbpp 0.55 0 mqbp1 1 1 mqbp2 1 2 mqp2 1 3 mqp1 1 4 mbpm 0.55 5} {
    set ym [expr {$y(sp_top) - $w / 2.0}]
    device $name pfet_01v8_hvt $w 0.5 1 [lindex $c $column] $ym 0 1
    set y(mid$column) $ym
    set pad [pads pfet $ym $w bottom]
    set nmos_l [expr {$column == 0 || $column == 5 ? 0.15 : 0.5}]
    vline metal1 [lindex $c $column] [lindex [pads nfet $ysn 0.42 top] 0] [lindex $pad 1] \
        [expr {$nmos_l == 0.15 ? 0.29 : 0.46}]
}

# Sources: NMOS down to the substrate tap, PMOS up to the well tap.
set y(sn_tap) [expr {$ysn - 0.21 - 0.3 - 0.5}]
foreach xs [list [expr {$c0 - 0.22}] [expr {$c1 - 0.395}] [expr {$c2 + 0.395}]] {
    vline metal1 $xs [expr {$y(sn_tap) + 0.4}] [expr {$ysn + 0.1}] 0.23
    vline metal1 [side $xs] [expr {$y(sn_tap) + 0.4}] [expr {$ysn + 0.1}] 0.23
}
foreach xs [list [expr {$c0 - 0.395}] [expr {$c1 - 0.395}]] {
    vline metal1 $xs [expr {$y(sp_top) - 0.1}] [expr {$ycp - 0.4}] 0.23
    vline metal1 [side $xs] [expr {$y(sp_top) - 0.1}] [expr {$ycp - 0.4}] 0.23
}

# The series PMOS join on metal1 between their strips.
hline metal1 [expr {$c1 + 0.395}] [expr {$c2 - 0.395}] $y(mid2) 0.23
hline metal1 [side [expr {$c2 - 0.395}]] [side [expr {$c1 + 0.395}]] $y(mid2) 0.23

# set and reset from the inverters to the outer SR gates.
foreach sign {1 -1} nmos [list [expr {$c0 + 0.22}] [expr {$c5 - 0.22}]] \
        pmos [list [expr {$c0 + 0.395}] [expr {$c5 - 0.395}]] \
        column [list $c0 $c5] gate [list $c1 $c4] {
    set xv [expr {$column + $sign * 0.75}]
    via $nmos $ysn
    via $pmos $y(mid0)
    hline metal2 $nmos $xv $ysn
    hline metal2 $pmos $xv $y(mid0)
    vline metal2 $xv $ysn $y(mid0)
    hline metal2 $xv $gate $y(a)
    via $gate $y(a)
}

# q_b and q, each to the inner gate across the axis.
set x(q_b) [expr {$c1 + 0.75}]
set x(q) [expr {$c4 - 0.75}]
track $ysn [list [expr {$c1 + 0.395}] [expr {$c2 - 0.395}]]
track $ysn [list [expr {$c3 + 0.395}] [expr {$c4 - 0.395}]]
vline metal2 $x(q_b) $ysn $y(mid2)
vline metal2 $x(q) 0 $y(mid2)
hline metal2 $x(q_b) [expr {$c2 + 0.395}] $y(mid2)
via [expr {$c2 + 0.395}] $y(mid2)
hline metal2 [expr {$c3 - 0.395}] $x(q) $y(mid2)
via [expr {$c3 - 0.395}] $y(mid2)
hline metal2 $x(q_b) $c3 $y(a)
via $c3 $y(a)
hline metal2 $c2 $x(q) $y(b)
via $c2 $y(b)

# out_p and out_m down to the inverter gates.
vline metal2 $x(out_p) $y(b) [expr {$ycp + 0.25}]
vline metal2 $x(out_m) $y(b) [expr {$ycp + 0.25}]
hline metal2 $x(out_p) $c0 $y(b)
via $c0 $y(b)
hline metal2 $c5 $x(out_m) $y(b)
via $c5 $y(b)

# WELL AND TAPS
set y(ntap) [expr {$ycp - 0.8}]
shape nwell 1.0 [expr {$ycp - 3.3}] [side 1.0] [expr {$yn - 1.0 - 1.17}]
tap n 1.2 $y(ntap) [side 1.2] [expr {$y(ntap) + 0.5}]
shape metal1 0.9 $y(ntap) [side 0.9] [expr {$y(ntap) + 0.5}]
tap p 0.6 $y(sn_tap) [expr {$width - 0.6}] [expr {$y(sn_tap) + 0.5}]

# SUPPLY STRAPS
# avss runs on metal1 over a substrate tap along both sides of the StrongARM and along the
# right edge. The two inner straps are mirror images, because out_p and out_m rise beside
# them and an output load on one side only shifts the trip point by millivolts.
tap p 0.125 0.15 [expr {$width - 0.125}] 0.65
shape metal1 0 0 $width $rail
foreach {x0 x1} [list 0 0.6 $core_right [side 0]] {
    tap p [expr {max($x0, 0.125)}] 0.15 [expr {min($x1, [side 0.125])}] [expr {$y(tap_tail) + 0.5}] 0
    shape metal1 $x0 0 $x1 [expr {$y(tap_tail) + 0.5}]
}
shape metal1 0 [expr {$height - $rail}] $width $height
set y(avss_top) 56.0
tap p [expr {$width - 0.6}] 0.15 [expr {$width - 0.125}] $y(avss_top) 0
shape metal1 [expr {$width - 0.6}] 0 $width $y(avss_top)

# avdd comes down the right edge on metal2 and reaches the well tap on metal3, across out_m.
# A matching metal3 stub crosses out_p.
set y(avdd) [expr {$y(ntap) + 0.25}]
vline metal2 $x(avdd) $y(avdd) [expr {$height - 0.4}]
via $x(avdd) [expr {$height - 0.4}]
cut via2 $x(avdd) $y(avdd)
hline metal3 [side 2.0] $x(avdd) $y(avdd) 0.4
hline metal3 0.3 2.0 $y(avdd) 0.4
lift 2.0 $y(avdd) 3
lift [side 2.0] $y(avdd) 3

# CLOCK
# clk rises on metal3 along the axis, between the two halves of every row.
vline metal2 $x(axis) 0 1.4 0.3
cut via2 $x(axis) 1.4
vline metal3 $x(axis) 1.4 $y(clk_bar) 0.3
cut via2 $x(axis) $y(clk_feed)
lift $x(axis) $y(clk_bar) 3

# REFERENCE FILTER
# The MIM's bottom plate is on avss, its top plate on vref_f. vref_f leaves the pair on
# metal3 exactly as long as the inp run from the left edge, and steps up to metal4 1.34 um
# short of the MIM, the distance that capm.11 asks of metal3.
set x(mim) 15.4
put cfilt cap_mim_m3_1 $x(mim) [expr {$y(vref_f) - 3.2}] w 6 l 6
set x(vref_f) [expr {[side $x(inp)] + $x(inp)}]
lift [side $x(inp)] $y(vref_f) 3
hline metal3 [side $x(inp)] $x(vref_f) $y(vref_f) 0.4
cut via3 $x(vref_f) $y(vref_f)
hline metal4 $x(vref_f) [expr {$x(mim) + 0.8}] $y(vref_f) 0.5
hline metal4 [expr {$x(mim) + 7.6}] [expr {$width - 0.25}] $y(vref_f) 0.5
lift [expr {$width - 0.25}] $y(vref_f) 4

# The resistor is three 26.665 um strips in series, vref at the top of the first and
# vref_f at the foot of the last, which comes down onto the MIM's top plate. Its guard
# ring is tied to the avss strap.
set xr 16.495
set yr 23.4
put rfilt res_high_po_0p35 $xr $yr w 0.35 l 26.665 nx 3 guard 1
set x0 $xr
set y0 $yr
set strips [lmap i {0 1 2} {expr {$x0 + 0.74 + 0.83 * $i}}]
hline metal1 [lindex $strips 0] [lindex $strips 1] [expr {$y0 + 1.0}] 0.3
hline metal1 [lindex $strips 1] [lindex $strips 2] [expr {$y0 + 30.9}] 0.3
lift [lindex $strips 2] [expr {$y0 + 1.8}] 4
vline metal4 [lindex $strips 2] [expr {$y(vref_f) + 2.0}] [expr {$y0 + 1.8}] 0.5
lift [lindex $strips 0] [expr {$y0 + 30.0}] 4
vline metal4 [lindex $strips 0] [expr {$y0 + 30.0}] 65.77 0.4
hline metal4 0 [expr {[lindex $strips 0] + 0.2}] 65.57 0.4
set ring [expr {$x0 + 3.14}]
shape metal1 [expr {$ring - 0.145}] [expr {$y0 + 3.9}] [expr {$ring + 0.145}] [expr {$y0 + 28.1}]
shape mcon [expr {$ring - 0.085}] [expr {$y0 + 4.0}] [expr {$ring + 0.085}] [expr {$y0 + 28.0}]
hline metal1 $ring [expr {$width - 0.3}] [expr {$y0 + 16.0}] 0.5

# PORTS
# inp comes in on metal3 at the height of out2 and vref on metal4 at the height of the vamp
# trunk, both on the left edge. clk and q leave at the bottom, away from inp.
hline metal3 0 $x(inp) $y(inp) 0.4
lift $x(inp) $y(inp) 3
set port 0
foreach {net layer left bottom right top} [list \
    avdd metal1 0 [expr {$height - $rail}] $width $height \
    avss metal1 0 0 $width $rail \
    inp metal3 0 [expr {$y(inp) - 0.2}] 0.4 [expr {$y(inp) + 0.2}] \
    vref metal4 0 65.37 0.4 65.77 \
    clk metal2 [expr {$x(axis) - 0.15}] 0 [expr {$x(axis) + 0.15}] 0.3 \
    q metal2 [expr {$x(q) - 0.16}] 0 [expr {$x(q) + 0.16}] 0.32] {
    box values [um $left] [um $bottom] [um $right] [um $top]
    label $net c $layer
    port make [incr port]
    puts [format "PORT %-5s %s x %.3f..%.3f y %.3f..%.3f" $net $layer $left $right $bottom $top]
}

# Plain label, so that the flat netlist keeps the filter node's name.
box values [um [expr {$x(vref_f) - 0.5}]] [um [expr {$y(vref_f) - 0.2}]] [um [expr {$x(vref_f) + 0.1}]] [um [expr {$y(vref_f) + 0.2}]]
label vref_f c metal4

puts [format "SIZE %.3f x %.3f um" $width $height]
gds write build/layout/$cell.gds
quit -noprompt
