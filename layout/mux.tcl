source layout/shapes.tcl

# Gate pad widened downwards to hold a via, with a metal2 line to the bottom edge.
proc gate {x top half} {
    rect metal1 [expr {$x - $half}] [expr {$top - 0.32}] [expr {$x + $half}] $top
    rect via1 [expr {$x - 0.13}] [expr {$top - 0.29}] [expr {$x + 0.13}] [expr {$top - 0.03}]
    rect metal2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] [expr {$top + 0.025}]
}

# Drain and source strips: the even ones (the outer pair included) go to the signal
# track, the odd ones to the cap track.
proc strips {x nf pitch ysignal ycap} {
    for {set j 0} {$j <= $nf} {incr j} {
        set xs [expr {$x + ($j - $nf / 2.0) * $pitch}]
        via1 $xs [expr {$j % 2 ? $ycap : $ysignal}]
    }
}

open_cell mux

# GEOMETRY
# Per-finger widths of the schematic's W/nf. The offsets are those of the kit's
# generator: finger pitch 0.48 um (NMOS, L = 0.15) and 0.64 um (PMOS, L = 0.35), PMOS
# strips 0.18 um above the device centre when there is no top gate contact.
set wn 2.0
set wp 3.0
set yc [expr {0.6 + $wp / 2 + 0.92}]
set ypmid [expr {$yc + 0.18}]
set ycap [expr {$yc + 0.5}]
set yvin $yc
set yvth [expr {$yc - 0.5}]
set height [expr {$yc + $wp / 2 + 0.77 - 0.115 + 0.5}]

proc nhalf {nf} { return [expr {0.875 + 0.24 * ($nf - 1)}] }
proc phalf {nf} { return [expr {1.155 + 0.32 * ($nf - 1)}] }
set xtn [expr {0.3 + [nhalf 2]}]
set xtp [expr {$xtn + [nhalf 2] + 0.4 + [phalf 4]}]
set xcn [expr {$xtp + [phalf 4] + 0.4 + [nhalf 4]}]
set xcp [expr {$xcn + [nhalf 4] + 0.4 + [phalf 8]}]
set width [expr {$xcp + [phalf 8] + 0.2}]

# NMOS
# With L = 0.15 the generator alternates the gate contacts between top and bottom. Both
# rows are strapped in metal1 and joined by a line over the left side of the ring.
foreach {name x nf ysignal} [list mtn $xtn 2 $yvth mcn $xcn 4 $yvin] {
    place $name sky130_fd_pr__nfet_01v8_lvt $x $yc w $wn l 0.15 nf $nf guard 1 viagb 100
    set half [nhalf $nf]
    set left [expr {$x - $half}]
    set right [expr {$x + 0.24 * ($nf - 1) + 0.145}]
    set top [expr {$yc + $wn / 2 + 0.39}]
    set bottom [expr {$yc - $wn / 2 - 0.39}]
    rect metal1 $left [expr {$top - 0.23}] $right $top
    rect metal1 $left $bottom $right [expr {$bottom + 0.23}]
    rect metal1 $left $bottom [expr {$left + 0.2}] $top
    gate $x [expr {$bottom + 0.23}] 0.145
    rect metal1 [expr {$x - $half + 0.11}] 0.25 [expr {$x + $half - 0.11}] [expr {$yc - $wn / 2 - 0.67}]
    strips $x $nf 0.48 $ysignal $ycap
}

# PMOS
# Every gate contact is at the bottom, strapped in metal1.
foreach {name x nf ysignal} [list mtp $xtp 4 $yvth mcp $xcp 8 $yvin] {
    place $name sky130_fd_pr__pfet_01v8_lvt $x $yc w $wp l 0.35 nf $nf guard 1 topc 0 viagt 100
    set reach [expr {0.32 * ($nf - 1) + 0.155}]
    set top [expr {$ypmid - $wp / 2 - 0.205}]
    rect metal1 [expr {$x - $reach}] [expr {$top - 0.23}] [expr {$x + $reach}] $top
    gate $x $top 0.155
    strips $x $nf 0.64 $ysignal $ycap
}

# RAILS
# avdd overlaps the metal1 on top of the PMOS rings.
rect metal1 0 0 $width 0.5
rect metal1 0 [expr {$height - 0.5}] $width $height

# TRACKS
# vin crosses the threshold gate in metal2 on its way to the left edge.
rect metal2 0 [expr {$yvth - 0.15}] [expr {$xtp + 1.28 + 0.15}] [expr {$yvth + 0.15}]
rect metal2 0 [expr {$yvin - 0.15}] [expr {$xcp + 2.56 + 0.15}] [expr {$yvin + 0.15}]
rect metal2 [expr {$xtn - 0.15}] [expr {$ycap - 0.15}] $width [expr {$ycap + 0.15}]

# PORTS
pin avdd metal1 0 [expr {$height - 0.5}] $width $height
pin avss metal1 0 0 $width 0.5
pin vin metal2 0 [expr {$yvin - 0.15}] 0.3 [expr {$yvin + 0.15}]
pin vth metal2 0 [expr {$yvth - 0.15}] 0.3 [expr {$yvth + 0.15}]
pin cap metal2 [expr {$width - 0.3}] [expr {$ycap - 0.15}] $width [expr {$ycap + 0.15}]
foreach {name x} [list track $xtn track_b $xtp cmp $xcn cmp_b $xcp] {
    pin $name metal2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.3
}

close_cell mux
