# SIZES
# Sfb1 by default. tgate_small.tcl sets its own sizes and then sources this script.
if {![info exists cell]} {
    set cell tgate
    set wn 1.0
    set wp 2.0
}

source layout/shapes.tcl

open_cell $cell

# DEVICES
# nf 1 with guard rings. The gate contact is only at the bottom, away from a. The
# offsets below are those of the kit's generator for this case: with no top contact
# the drain and source strips sit 0.155 um (NMOS) and 0.18 um (PMOS) above the
# device centre, and the gate pad sits under them.
set yc [expr {0.6 + max($wp / 2 + 0.92, $wn / 2 + 0.745)}]
set xn 1.175
set xp [expr {$xn + 0.875 + 0.4 + 1.155}]
set width [expr {$xp + 1.155 + 0.2}]

place mn sky130_fd_pr__nfet_01v8_lvt $xn $yc w $wn l 0.15 nf 1 guard 1 topc 0 viagb 100
place mp sky130_fd_pr__pfet_01v8_lvt $xp $yc w $wp l 0.35 nf 1 guard 1 topc 0 viagt 100

set ynmid [expr {$yc + 0.155}]
set ypmid [expr {$yc + 0.18}]
set ynring [expr {$yc - $wn / 2 - 0.515}]
set ypring [expr {$yc + $wp / 2 + 0.77}]

# RAILS
# avdd overlaps the metal1 on top of the PMOS ring, and the NMOS ring drops to avss.
set height [expr {$ypring - 0.115 + 0.5}]
rect metal1 0 0 $width 0.5
rect metal1 [expr {$xn - 0.765}] 0.25 [expr {$xn + 0.765}] $ynring
rect metal1 0 [expr {$height - 0.5}] $width $height

# A AND B
# b runs through the strip centres, a 0.5 um higher on strips extended upwards.
set yb $ynmid
set ya [expr {$yb + 0.5}]
foreach {x ymid y} [list \
        [expr {$xn - 0.22}] $ynmid $ya [expr {$xn + 0.22}] $ynmid $yb \
        [expr {$xp - 0.32}] $ypmid $ya [expr {$xp + 0.32}] $ypmid $yb] {
    rect metal1 [expr {$x - 0.115}] $ymid [expr {$x + 0.115}] $y
    via1 $x $y
}
rect metal2 [expr {$xn - 0.37}] [expr {$ya - 0.15}] [expr {$xp - 0.17}] [expr {$ya + 0.15}]
rect metal2 [expr {$xn + 0.07}] [expr {$yb - 0.15}] $width [expr {$yb + 0.15}]
rect metal2 [expr {$xn - 0.37}] $ya [expr {$xn - 0.07}] $height

# GATES
# The gate pads are widened downwards to hold a via, and their metal2 lines run to the
# bottom edge.
foreach {x top half} [list \
        $xn [expr {$ynmid - $wn / 2 - 0.16}] 0.145 \
        $xp [expr {$ypmid - $wp / 2 - 0.205}] 0.155] {
    rect metal1 [expr {$x - $half}] [expr {$top - 0.32}] [expr {$x + $half}] $top
    rect via1 [expr {$x - 0.13}] [expr {$top - 0.29}] [expr {$x + 0.13}] [expr {$top - 0.03}]
    rect metal2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] [expr {$top + 0.025}]
}

# PORTS
pin a metal2 [expr {$xn - 0.37}] [expr {$height - 0.3}] [expr {$xn - 0.07}] $height
pin b metal2 [expr {$width - 0.3}] [expr {$yb - 0.15}] $width [expr {$yb + 0.15}]
pin on metal2 [expr {$xn - 0.15}] 0 [expr {$xn + 0.15}] 0.3
pin on_b metal2 [expr {$xp - 0.15}] 0 [expr {$xp + 0.15}] 0.3
pin avdd metal1 0 [expr {$height - 0.5}] $width $height
pin avss metal1 0 0 $width 0.5

close_cell $cell
