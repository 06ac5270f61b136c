# SHAPES
# Every coordinate is in um and lands on the 5 nm grid.
proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc shape {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

proc hline {layer x0 x1 y {width 0.32}} {
    shape $layer $x0 [expr {$y - $width / 2}] $x1 [expr {$y + $width / 2}]
}

proc vline {layer x y0 y1 {width 0.32}} {
    shape $layer [expr {$x - $width / 2}] $y0 [expr {$x + $width / 2}] $y1
}

# Pads of 0.32 um give the 0.085 um end enclosure on every side.
proc via {x y} {
    foreach layer {metal1 metal2} {
        shape $layer [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    }
    shape via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# A metal2 track through a via at every x, from the lowest x to the highest.
proc track {y xs} {
    set xs [lsort -real $xs]
    hline metal2 [lindex $xs 0] [lindex $xs end] $y
    foreach x $xs { via $x $y }
}

# Tap strip of kind p (to avss) or n (to avdd). With metal 1 it also gets metal1.
proc tap {kind x0 y0 x1 y1 {metal 1}} {
    shape ${kind}sd $x0 $y0 $x1 $y1
    shape locali $x0 $y0 $x1 $y1
    shape ${kind}sc [expr {$x0 + 0.12}] [expr {$y0 + 0.12}] [expr {$x1 - 0.12}] [expr {$y1 - 0.12}]
    if {$metal} {
        shape metal1 $x0 $y0 $x1 $y1
        shape mcon [expr {$x0 + 0.12}] [expr {$y0 + 0.12}] [expr {$x1 - 0.12}] [expr {$y1 - 0.12}]
    }
}

# DEVICES
# A kit device with its diffusion centred on (xc, yc). top and bottom choose the gate contacts.
# The generator puts the lower left of the cell's bounding box at the box, so the margins
# between the diffusion and that box are added here.
proc device {name kind w l nf xc yc top bottom} {
    if {[string match pfet* $kind]} {
        set side 0.18
        set below [expr {$bottom ? 0.5 : 0.31}]
    } else {
        set side 0
        set below [expr {$bottom ? 0.44 : 0.13}]
    }
    set x0 [expr {$xc - [half $l $nf] - $side}]
    set y0 [expr {$yc - $w / 2.0 - $below}]
    box values [um $x0] [um $y0] [um $x0] [um $y0]
    magic::gencell sky130::sky130_fd_pr__$kind $name w $w l $l nf $nf guard 0 topc $top botc $bottom
}

proc half {l nf} {
    return [expr {$nf * ($l + 0.29) / 2.0 + 0.145}]
}

# Source and drain strip i (0 to nf) and gate j (0 to nf - 1), from the left.
proc strip {xc l nf i} {
    return [expr {$xc - $nf * ($l + 0.29) / 2.0 + $i * ($l + 0.29)}]
}

proc gate {xc l nf j} {
    return [expr {$xc - $nf * ($l + 0.29) / 2.0 + ($j + 0.5) * ($l + 0.29)}]
}

# Gate contact pads of a row, as {y0 y1}.
proc pads {kind yc w side} {
    set gap [expr {[string match pfet* $kind] ? 0.205 : 0.16}]
    set edge [expr {$w / 2.0 + $gap}]
    if {$side eq "top"} {
        return [list [expr {$yc + $edge}] [expr {$yc + $edge + 0.23}]]
    }
    return [list [expr {$yc - $edge - 0.23}] [expr {$yc - $edge}]]
}

# A metal1 gate bar over the pads between y0 and y1, from x0 to x1.
proc bar {x0 x1 span} {
    shape metal1 $x0 [lindex $span 0] $x1 [lindex $span 1]
}

# OTA
# spec holds the unit sizes and patterns, with rows listed from the bottom up. The mirror
# cascodes take the sinks' width unless mirror_casc_w is given.
proc ota_draw {cell spec} {
    set spec [dict merge {pair_l 0.5 tail_w 2 fold_w 3.5 casc_l 0.5 mirror_l 1 mirror_casc_l 0.5} $spec]
    if {![dict exists $spec mirror_casc_w]} { dict set spec mirror_casc_w [dict get $spec mirror_w] }
    dict with spec {}
    file mkdir build/layout
    file delete -force build/layout/$cell.gds
    units internal
    snap internal
    cellname rename (UNNAMED) $cell

    # The rings sit 0.2 um inside the edges, so that the well encloses its taps.
    set ring 0.7
    set rail 0.8
    set pitch 0.6

    # COLUMNS
    # Left channel risers from the outside in: f2, vbn, f1, inp. vbn runs between the
    # folding nodes to keep their coupling down.
    set x(f2) [expr {$ring + 0.56}]
    set x(vbn) [expr {$x(f2) + $pitch}]
    set x(f1) [expr {$x(vbn) + $pitch}]
    set x(inp) [expr {$x(f1) + $pitch}]
    set x0 [expr {$x(inp) + 0.61}]

    set units [llength [lindex $pair_rows 0]]
    set pair_width [expr {$units * 1.5 - 0.42}]
    set tail_width [expr {2 * [half 2 $tail_nf]}]
    set left [expr {$x0 + max($pair_width, $tail_width)}]
    set x(tail) [expr {$left + 0.61}]

    set mirror_x0 [expr {$x(tail) + 0.61}]
    set mirror_width [expr {2 * [half [expr {max($mirror_l, $mirror_casc_l)}] 1]}]
    set mirror_pitch [expr {$mirror_width + 0.42}]
    set mirror_right [expr {$mirror_x0 + $mirror_pitch + $mirror_width}]
    set fold_nf [expr {2 * [llength [lindex $fold_rows 0]]}]
    set fold_right [expr {$x0 + 2 * [half 1 $fold_nf] + 0.36}]
    set casc_width [expr {2 * [half $casc_l $casc_nf]}]
    set casc_right [expr {$x0 + 0.36 + 4 * $casc_width + 3 * 0.42}]

    # Right channel risers from the inside out: vbp, vcp, vcn, m, out, with a free track
    # between m and out.
    set x(vbp) [expr {max($mirror_right, $fold_right, $casc_right) + 0.61}]
    set x(vcp) [expr {$x(vbp) + $pitch}]
    set x(vcn) [expr {$x(vcp) + $pitch}]
    set x(m) [expr {$x(vcn) + $pitch}]
    set x(out) [expr {$x(m) + 2 * $pitch}]
    set width [expr {$x(out) + 0.56 + $ring}]
    set ring_left 0.45
    set ring_right [expr {$width - 0.45}]

    # TAIL SOURCE
    # Rows alternate their gate contacts, and two rows share one bar. The bottom row's
    # sources drop straight onto the avss rail.
    set tail_xc [expr {$x0 + $tail_width / 2}]
    set y [expr {$rail + 0.6}]
    set tail_bars {}
    for {set r 0} {$r < $tail_rows} {incr r} {
        set yc [expr {$y + $tail_w / 2.0}]
        set side [expr {$r % 2 ? "bottom" : "top"}]
        device tail$r nfet_01v8 $tail_w 2 $tail_nf $tail_xc $yc [expr {$side eq "top"}] [expr {$side eq "bottom"}]
        set sources {}
        set drains {}
        for {set i 0} {$i <= $tail_nf} {incr i} {
            lappend [expr {$i % 2 ? "drains" : "sources"}] [strip $tail_xc 2 $tail_nf $i]
        }
        if {$r == 0} {
            foreach xs $sources { vline metal1 $xs [expr {$rail - 0.1}] [expr {$yc - $tail_w / 2.0}] 0.23 }
            track $yc [concat $drains $x(tail)]
            set level(tail_bottom) $yc
        } else {
            track [expr {$yc + 0.3}] [concat $drains $x(tail)]
            track [expr {$yc - 0.3}] [concat $sources $ring_left]
        }
        lappend tail_bars [pads nfet $yc $tail_w $side]
        set y [expr {$yc + $tail_w / 2.0 + ($side eq "top" && $r + 1 < $tail_rows ? 1.2 : 0.6)}]
    }
    set gate_right [expr {[gate $tail_xc 2 $tail_nf [expr {$tail_nf - 1}]] + 0.98}]
    for {set r 0} {$r < $tail_rows} {incr r 2} {
        set span [lindex $tail_bars $r]
        if {$r + 1 < $tail_rows} {
            set span [list [lindex $span 0] [lindex $tail_bars $r+1 1]]
        }
        bar [expr {$x(vbn) - 0.16}] $gate_right $span
        if {$r == 0} { set level(vbn_bottom) [lindex $span 0] }
    }

    # INPUT PAIR
    # The lower row has A (inp) contacts below and B (inn) and dummy contacts above, and the
    # upper row is its mirror image. One short inn bar between the rows serves both.
    set top_pads [expr {$tail_rows % 2 ? 1.3 : 0.9}]
    set lower [expr {$y - 0.6 + $top_pads + $pair_w / 2.0}]
    set upper [expr {$lower + $pair_w + 1.3}]
    set spread [expr {min(1.2, $pair_w / 2.0 - 0.4)}]
    set a_right {}
    set b_pads {}
    set dummies {}
    foreach row {0 1} yc [list $lower $upper] {
        set pattern [lindex $pair_rows $row]
        set f1 {}
        set f2 {}
        set tail {}
        for {set k 0} {$k < $units} {incr k} {
            set xc [expr {$x0 + 0.54 + $k * 1.5}]
            set unit [lindex $pattern $k]
            set a_side [expr {$row ? "top" : "bottom"}]
            set side [expr {$unit eq "A" ? $a_side : ($a_side eq "top" ? "bottom" : "top")}]
            device pair${row}_$k nfet_01v8_lvt $pair_w $pair_l 1 $xc $yc \
                [expr {$side eq "top"}] [expr {$side eq "bottom"}]
            switch $unit {
                A {
                    lappend f1 [strip $xc $pair_l 1 0]
                    lappend tail [strip $xc $pair_l 1 1]
                    lappend a_right [expr {$xc + 0.23}]
                }
                B {
                    lappend f2 [strip $xc $pair_l 1 0]
                    lappend tail [strip $xc $pair_l 1 1]
                    lappend b_pads $xc
                }
                D { if {$row == 0} { lappend dummies $xc } }
            }
        }
        track [expr {$yc + $spread}] [concat $f1 $x(f1)]
        track $yc [concat $f2 $x(f2)]
        track [expr {$yc - $spread}] [concat $tail $x(tail)]
    }
    set level(pair_f1) [expr {$lower + $spread}]
    set level(pair_f2) $lower
    set level(pair_tail_top) [expr {$upper - $spread}]
    set a_right [tcl::mathfunc::max {*}$a_right]
    set inp_low [pads nfet $lower $pair_w bottom]
    set inp_high [pads nfet $upper $pair_w top]
    bar [expr {$x(inp) - 0.16}] $a_right $inp_low
    bar [expr {$x(inp) - 0.16}] $a_right $inp_high
    vline metal1 $x(inp) [lindex $inp_low 0] [lindex $inp_high 1]

    set lower_top [expr {$lower + $pair_w / 2.0}]
    set upper_bottom [expr {$upper - $pair_w / 2.0}]
    set b_left [expr {[tcl::mathfunc::min {*}$b_pads] - 0.23}]
    set b_right [expr {[tcl::mathfunc::max {*}$b_pads] + 0.23}]
    shape metal1 $b_left [expr {$lower_top + 0.16}] $b_right [expr {$upper_bottom - 0.16}]
    set level(inn) [expr {$lower_top + 0.32}]
    via [expr {$b_left + 0.16}] $level(inn)
    hline metal2 0 [expr {$b_left + 0.16}] $level(inn)

    # Dummies: gate, source and drain joined on metal1 between the rows, then to the ring.
    set strap [expr {$upper_bottom - 0.32}]
    foreach xc $dummies {
        shape metal1 [expr {$xc - 0.51}] [expr {$lower_top - 0.1}] [expr {$xc + 0.51}] [expr {$upper_bottom + 0.1}]
    }
    track $strap [concat $dummies $ring_left]
    set level(inp) [expr {([lindex $inp_high 0] + [lindex $inp_high 1]) / 2}]
    via $x(inp) $level(inp)
    hline metal2 0 $x(inp) $level(inp)
    set nmos_top [lindex $inp_high 1]

    # MIRROR
    # One finger a device, as in the schematic, because halving the finger width moves the
    # devices into another model bin and costs about 1.5 dB of gain. The cascodes (contacts
    # above, vcn) sit A B and the mirror devices (contacts below, m) B A, so that each side's
    # stack has its centroid in the middle. s1 and s2 cross on metal2 in the gap.
    set upper_top [expr {$upper + $pair_w / 2.0}]
    set casc_n [expr {$upper_top - $mirror_casc_w / 2.0}]
    set casc_n_bottom [expr {$casc_n - $mirror_casc_w / 2.0}]
    set sink [expr {$casc_n_bottom - $mirror_w / 2.0 - 1.4}]
    set sink_top [expr {$sink + $mirror_w / 2.0}]
    set level(s1) [expr {$sink_top + 0.95}]
    set level(s2) [expr {$sink_top + 0.45}]
    set cols {}
    set sources {}
    foreach top {A B} bottom {B A} k {0 1} {
        set xc [expr {$mirror_x0 + $mirror_width / 2 + $k * $mirror_pitch}]
        lappend cols $xc
        device mirror_casc$k nfet_01v8 $mirror_casc_w $mirror_casc_l 1 $xc $casc_n 1 0
        device mirror_sink$k nfet_01v8 $mirror_w $mirror_l 1 $xc $sink 0 1
        set node [expr {$top eq "A" ? "s1" : "s2"}]
        set xs [strip $xc $mirror_casc_l 1 0]
        vline metal1 $xs [expr {$level($node) - 0.16}] $casc_n_bottom 0.23
        lappend joins($node) $xs
        set drain($top) [strip $xc $mirror_casc_l 1 1]
        set node [expr {$bottom eq "A" ? "s1" : "s2"}]
        set xs [strip $xc $mirror_l 1 1]
        vline metal1 $xs $sink_top [expr {$level($node) + 0.16}] 0.23
        lappend joins($node) $xs
        lappend sources [strip $xc $mirror_l 1 0]
    }
    track $level(s1) $joins(s1)
    track $level(s2) $joins(s2)
    set offset [expr {min(1.0, $mirror_casc_w / 2.0 - 0.4)}]
    set level(mirror_m) [expr {$casc_n + $offset}]
    set level(out) [expr {$casc_n - $offset}]
    track $level(mirror_m) [list $drain(A) $x(m)]
    track $level(out) [list $drain(B) $x(out)]
    hline metal2 $x(out) $width $level(out)
    track $sink [concat $sources $ring_right]
    set vcn_span [pads nfet $casc_n $mirror_casc_w top]
    set m_span [pads nfet $sink $mirror_w bottom]
    bar [expr {[lindex $cols 0] - $mirror_casc_l / 2.0 + 0.02}] [expr {$x(vcn) + 0.16}] $vcn_span
    bar [expr {[lindex $cols 0] - $mirror_l / 2.0 + 0.02}] [expr {$x(m) + 0.16}] $m_span
    set level(vcn_bottom) [lindex $vcn_span 0]
    set level(m_bottom) [lindex $m_span 0]

    # GUARD RINGS
    # A substrate ring (avss) closes round the NMOS half and a well ring (avdd) round the PMOS
    # half. Their inner strips carry no metal1, which leaves that layer to the risers.
    set ptap [expr {$nmos_top + 0.35}]
    set well [expr {$ptap + 0.9}]
    set ntap [expr {$well + 0.25}]
    set inner [expr {$width - 0.2}]
    tap p 0.2 0.15 $inner 0.65
    shape metal1 0 0 $width $rail
    tap p 0.2 $ptap $inner [expr {$ptap + 0.5}] 0
    foreach x1 [list 0.2 [expr {$width - $ring}]] {
        tap p $x1 0.15 [expr {$x1 + 0.5}] [expr {$ptap + 0.5}]
    }

    # CASCODES
    set casc_y [expr {$ntap + 0.5 + 0.55 + $casc_w / 2.0}]
    set f1 {}
    set f2 {}
    set m {}
    set out {}
    set first {}
    foreach unit {A B B A} k {0 1 2 3} {
        set xc [expr {$x0 + 0.18 + $casc_width / 2 + $k * ($casc_width + 0.42)}]
        device casc$k pfet_01v8 $casc_w $casc_l $casc_nf $xc $casc_y 1 0
        if {$k == 0} { set first [expr {[gate $xc $casc_l $casc_nf 0] - $casc_l / 2.0 + 0.02}] }
        for {set i 0} {$i <= $casc_nf} {incr i} {
            set xs [strip $xc $casc_l $casc_nf $i]
            if {$i % 2} {
                lappend [expr {$unit eq "A" ? "m" : "out"}] $xs
            } else {
                lappend [expr {$unit eq "A" ? "f1" : "f2"}] $xs
            }
        }
    }
    set step [expr {min(0.5, ($casc_w / 2.0 - 0.4) / 3)}]
    track [expr {$casc_y + 3 * $step}] [concat $f1 $x(f1)]
    track [expr {$casc_y + $step}] [concat $f2 $x(f2)]
    set level(casc_m) [expr {$casc_y - $step}]
    set level(casc_out) [expr {$casc_y - 3 * $step}]
    track $level(casc_m) [concat $m $x(m)]
    track $level(casc_out) [concat $out $x(out)]
    set vcp_span [pads pfet $casc_y $casc_w top]
    bar $first [expr {$x(vcp) + 0.16}] $vcp_span
    set level(vcp_bottom) [lindex $vcp_span 0]

    # FOLDING SOURCES
    # One finger row per pattern: sources are the even strips, drains follow the pattern
    # (A to f1, B to f2). The top row's sources rise straight into the avdd rail.
    set fold_xc [expr {$x0 + 0.18 + [half 1 $fold_nf]}]
    set rows [llength $fold_rows]
    set y [expr {$casc_y + $casc_w / 2.0 + ($rows == 2 ? 1.0 : 1.4)}]
    set vbp_spans {}
    for {set r 0} {$r < $rows} {incr r} {
        set yc [expr {$y + $fold_w / 2.0}]
        set side [expr {$r == $rows - 1 ? "bottom" : "top"}]
        device fold$r pfet_01v8 $fold_w 1 $fold_nf $fold_xc $yc [expr {$side eq "top"}] [expr {$side eq "bottom"}]
        set f1 {}
        set f2 {}
        set sources {}
        for {set i 0} {$i <= $fold_nf} {incr i} {
            set xs [strip $fold_xc 1 $fold_nf $i]
            if {$i % 2 == 0} {
                lappend sources $xs
            } else {
                lappend [expr {[lindex $fold_rows $r [expr {$i / 2}]] eq "A" ? "f1" : "f2"}] $xs
            }
        }
        if {$r == $rows - 1} {
            set rail_bottom [expr {$yc + $fold_w / 2.0 + 0.6}]
            foreach xs $sources { vline metal1 $xs [expr {$yc + $fold_w / 2.0}] [expr {$rail_bottom + 0.1}] 0.23 }
            set level(fold_f1) [expr {$yc + 1.0}]
            set level(fold_f2) [expr {$yc - 1.0}]
            track $level(fold_f1) [concat $f1 $x(f1)]
            track $level(fold_f2) [concat $f2 $x(f2)]
        } else {
            track [expr {$yc + 1.0}] [concat $f1 $x(f1)]
            track $yc [concat $f2 $x(f2)]
            track [expr {$yc - 1.0}] [concat $sources $ring_left]
        }
        lappend vbp_spans [pads pfet $yc $fold_w $side]
        set y [expr {$yc + $fold_w / 2.0 + 1.2}]
    }
    set span [lindex $vbp_spans end]
    if {$rows == 2} { set span [list [lindex $vbp_spans 0 0] [lindex $span 1]] }
    set fold_first [expr {[gate $fold_xc 1 $fold_nf 0] - 0.48}]
    bar $fold_first [expr {$x(vbp) + 0.16}] $span
    set level(vbp_bottom) [lindex $span 0]

    # WELL AND SUPPLY RAIL
    set height [expr {$rail_bottom + $rail}]
    shape nwell 0 $well $width $height
    tap n 0.2 [expr {$height - 0.7}] $inner [expr {$height - 0.2}]
    shape metal1 0 $rail_bottom $width $height
    tap n 0.2 $ntap $inner [expr {$ntap + 0.5}] 0
    foreach x1 [list 0.2 [expr {$width - $ring}]] {
        tap n $x1 $ntap [expr {$x1 + 0.5}] [expr {$height - 0.2}]
    }

    # RISERS
    set stub [expr {$rail_bottom - 0.45}]
    vline metal1 $x(vbn) $level(vbn_bottom) [expr {$stub + 0.16}]
    foreach net {f1 f2} {
        vline metal1 $x($net) [expr {$level(pair_$net) - 0.16}] [expr {$level(fold_$net) + 0.16}]
    }
    vline metal1 $x(tail) [expr {$level(tail_bottom) - 0.16}] [expr {$level(pair_tail_top) + 0.16}]
    vline metal1 $x(vbp) $level(vbp_bottom) [expr {$stub + 0.16}]
    vline metal1 $x(vcp) $level(vcp_bottom) [expr {$stub + 0.16}]
    vline metal1 $x(vcn) $level(vcn_bottom) [expr {$stub + 0.16}]
    vline metal1 $x(m) $level(m_bottom) [expr {$level(casc_m) + 0.16}]
    vline metal1 $x(out) [expr {$level(out) - 0.16}] [expr {$level(casc_out) + 0.16}]

    # PORTS
    # Bias stubs run on metal2 from the riser heads over the avdd rail to the top edge.
    foreach net {vbn vbp vcp vcn} {
        via $x($net) $stub
        vline metal2 $x($net) $stub $height
    }
    set port 0
    foreach {net layer left bottom right top} [list \
        avdd metal1 0 $rail_bottom $width $height \
        avss metal1 0 0 $width $rail \
        inp metal2 0 [expr {$level(inp) - 0.16}] 0.32 [expr {$level(inp) + 0.16}] \
        inn metal2 0 [expr {$level(inn) - 0.16}] 0.32 [expr {$level(inn) + 0.16}] \
        out metal2 [expr {$width - 0.32}] [expr {$level(out) - 0.16}] $width [expr {$level(out) + 0.16}] \
        vbn metal2 [expr {$x(vbn) - 0.16}] [expr {$height - 0.32}] [expr {$x(vbn) + 0.16}] $height \
        vcn metal2 [expr {$x(vcn) - 0.16}] [expr {$height - 0.32}] [expr {$x(vcn) + 0.16}] $height \
        vcp metal2 [expr {$x(vcp) - 0.16}] [expr {$height - 0.32}] [expr {$x(vcp) + 0.16}] $height \
        vbp metal2 [expr {$x(vbp) - 0.16}] [expr {$height - 0.32}] [expr {$x(vbp) + 0.16}] $height] {
        box values [um $left] [um $bottom] [um $right] [um $top]
        label $net c $layer
        port make [incr port]
        puts [format "PORT %-5s %s x %.3f..%.3f y %.3f..%.3f" $net $layer $left $right $bottom $top]
    }
    puts [format "SIZE %.3f x %.3f um" $width $height]

    gds write build/layout/$cell.gds
}
