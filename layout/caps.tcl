source layout/shapes.tcl

# A square via of the given layer centred at x y, with both metals 0.6 um wide.
proc via {cut lower upper x y} {
    set sizes {via1 0.13 via2 0.14 via3 0.16}
    set half [dict get $sizes $cut]
    rect $lower [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect $upper [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# caps1.tcl and caps2.tcl set cell, unit (the side of a MIM unit in um) and input (the
# net of the Cin bottom plates) before they source this script.
open_cell $cell

# GEOMETRY
# The kit's MIM cell has its capm centred 0.73 um left of the cell origin. Around the
# capm it draws the bottom plate in metal3 (0.2 um wider on the left, top and bottom,
# 1.66 um on the right, where a via3 strip brings the bottom plate to metal4 from
# 1.16 to 1.64 um) and the top plate in metal4, 0.195 um inside the capm.
set h [expr {$unit / 2.0}]
set channel 2.6
set margin 1.6
set tap 0.6
set pitchx [expr {$unit + 1.86 + $channel}]
set pitchy [expr {$unit + 0.4 + $channel}]
set x0 [expr {$tap + $margin + 0.2 + $h}]
set y0 $x0
set width [expr {$x0 + 4 * $pitchx + $h + 1.66 + $margin + $tap}]
set height [expr {$y0 + 4 * $pitchy + $h + 0.2 + $margin + $tap}]

proc cx {c} { global x0 pitchx; return [expr {$x0 + $c * $pitchx}] }
proc cy {r} { global y0 pitchy; return [expr {$y0 + $r * $pitchy}] }
# Channel edges: vl/vr bound the column channel right of column k, hb/ht the row channel
# above row k.
proc vl {k} { global h; return [expr {[cx $k] + $h + 1.66}] }
proc vr {k} { global h; return [expr {[cx [expr {$k + 1}]] - $h - 0.2}] }
proc hb {k} { global h; return [expr {[cy $k] + $h + 0.2}] }
proc ht {k} { global h; return [expr {[cy [expr {$k + 1}]] - $h - 0.2}] }

# UNITS
# Cfb in the centre, Cin around it, dummies in the outer ring. The generator puts the
# lower left of its cell at the box, so each unit is moved until its capm is centred on
# its grid point.
for {set r 0} {$r < 5} {incr r} {
    for {set c 0} {$c < 5} {incr c} {
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unit_${r}_${c} w $unit l $unit
        select cell unit_${r}_${c}
        set bounds [box values]
        move [expr {[grid [expr {[cx $c] + 0.73}]] - ([lindex $bounds 0] + [lindex $bounds 2]) / 2}] \
            [expr {[grid [cy $r]] - ([lindex $bounds 1] + [lindex $bounds 3]) / 2}]
        select clear
    }
}

# UNIT CONNECTIONS
# Every active unit has the same two stubs: metal4 from the top plate up to the ampin
# track in the channel above, and metal2 from a via2 in the bottom plate's right margin
# down to the track in the channel below. Only the Cfb stub ends on a pad of its own.
# Metal3 other than the plates keeps 1.34 um from every capm (capm.11 in Magic's rules),
# so the bottom plates are wired in metal2.
proc stub {c} { global h; return [expr {[cx $c] + $h + 0.6}] }
for {set r 1} {$r < 4} {incr r} {
    for {set c 1} {$c < 4} {incr c} {
        set x [cx $c]
        rect metal4 [expr {$x - 0.3}] [expr {[cy $r] + $h - 0.2}] [expr {$x + 0.3}] [expr {[hb $r] + 1.0}]
        set via [expr {[cy $r] - $h + 0.4}]
        via via2 metal2 metal3 [stub $c] $via
        rect metal2 [expr {[stub $c] - 0.3}] [expr {[ht [expr {$r - 1}]] - 1.05}] [expr {[stub $c] + 0.3}] $via
    }
}

# Dummies tie their top plate to the bottom plate's metal4 strip.
foreach {r c} {0 0 0 1 0 2 0 3 0 4 1 0 1 4 2 0 2 4 3 0 3 4 4 0 4 1 4 2 4 3 4 4} {
    rect metal4 [expr {[cx $c] + $h - 0.2}] [expr {[cy $r] - 0.5}] [expr {[cx $c] + $h + 1.2}] [expr {[cy $r] + 0.5}]
}

# AMPIN
# Tracks in the row channels above rows 1 to 3 and a spine in the column channel right
# of column 3. The exit to the right edge runs between two avss lines.
foreach r {1 2 3} {
    rect metal4 [expr {[cx 1] - 0.3}] [expr {[hb $r] + 0.4}] [expr {[vl 3] + 1.0}] [expr {[hb $r] + 1.0}]
}
rect metal4 [expr {[vl 3] + 0.4}] [expr {[hb 1] + 0.4}] [expr {[vl 3] + 1.0}] [expr {[hb 3] + 1.0}]
rect metal4 [expr {[vl 3] + 0.4}] [expr {[hb 2] + 1.0}] $width [expr {[hb 2] + 1.6}]

# INPUT
# Metal2 tracks in the row channels below rows 1 to 3, joined by a spine left of
# column 1. The row-2 channel holds only stub ends, because Cfb sits between its two
# Cin units: the left one reaches the spine, the right one runs down the channel right
# of Cfb. The port is a metal3 pad at the left edge, clear of the dummies' capm.
set spine [expr {[vl 0] + 1.0}]
foreach k {0 2} {
    rect metal2 $spine [expr {[ht $k] - 1.05}] [expr {[stub 3] + 0.3}] [expr {[ht $k] - 0.45}]
}
rect metal2 0.3 [expr {[ht 1] - 1.05}] [expr {[stub 1] + 0.3}] [expr {[ht 1] - 0.45}]
rect metal2 [expr {[vl 2] + 1.0}] [expr {[ht 1] - 1.05}] [expr {[stub 3] + 0.3}] [expr {[ht 1] - 0.45}]
rect metal2 [expr {[vl 2] + 1.0}] [expr {[ht 0] - 1.05}] [expr {[vl 2] + 1.6}] [expr {[ht 1] - 0.45}]
rect metal2 $spine [expr {[ht 0] - 1.05}] [expr {$spine + 0.6}] [expr {[ht 2] - 0.45}]
via via2 metal2 metal3 0.6 [expr {[ht 1] - 0.75}]

# OUT
# The dummies' bottom plates are bridged round the ring, except where ampin leaves.
# Cfb reaches the ring in metal2 under its own plate and the Cin plate to its right.
foreach {r c} {0 0 0 1 0 2 0 3 4 0 4 1 4 2 4 3} {
    rect metal3 [vl $c] [expr {[cy $r] - 0.5}] [vr $c] [expr {[cy $r] + 0.5}]
}
foreach {r c} {0 0 1 0 2 0 3 0 0 4 1 4 3 4} {
    rect metal3 [expr {[cx $c] - 0.5}] [hb $r] [expr {[cx $c] + 0.5}] [ht $r]
}
rect metal2 [expr {[stub 2] - 0.3}] [expr {[cy 2] - $h + 0.4}] [expr {[stub 2] + 0.3}] [expr {[cy 2] + 0.3}]
rect metal2 [expr {[stub 2] - 0.3}] [expr {[cy 2] - 0.3}] [expr {[stub 4] + 0.3}] [expr {[cy 2] + 0.3}]
via via2 metal2 metal3 [stub 4] [cy 2]
rect metal3 [expr {[cx 4] + $h + 1.66}] [expr {[cy 1] - 0.5}] $width [expr {[cy 1] + 0.5}]

# SHIELD
# An avss ring in metal4 between the active units and the dummies keeps the ampin
# plates and tracks from coupling to out, which would add to Cfb.
set left [expr {[vl 0] + 1.0}]
set right [expr {[vl 3] + 2.15}]
rect metal4 $left [expr {[hb 0] + 1.55}] $right [expr {[hb 0] + 2.15}]
rect metal4 $left [expr {[hb 3] + 1.55}] $right [expr {[hb 3] + 2.15}]
rect metal4 $left [expr {[hb 0] + 1.55}] [expr {$left + 0.6}] [expr {[hb 3] + 2.15}]
rect metal4 [expr {$right - 0.6}] [expr {[hb 0] + 1.55}] $right [expr {[hb 2] + 0.7}]
rect metal4 [expr {$right - 0.6}] [expr {[hb 2] + 1.9}] $right [expr {[hb 3] + 2.15}]
rect metal4 [expr {$right - 0.6}] [expr {[hb 2] + 0.4}] $width [expr {[hb 2] + 0.7}]
rect metal4 [expr {$right - 0.6}] [expr {[hb 2] + 1.9}] $width [expr {[hb 2] + 2.2}]
# Both lines end on via stacks down to the tap ring, widened away from ampin.
set xs [expr {$width - $tap / 2}]
foreach ys [list [expr {[hb 2] + 0.4}] [expr {[hb 2] + 2.2}]] {
    via via3 metal3 metal4 $xs $ys
    via via2 metal2 metal3 $xs $ys
    via via1 metal1 metal2 $xs $ys
}

# TAP RING
# The diffusion is inset by its implant's 0.125 um, so that the cell's edge is the
# metal1 edge. Contacts stop short of the corners, where the diffusion could not
# enclose them by 0.12 um in either direction.
foreach {layer inset end} {psubdiff 0.125 0.125 psubdiffcont 0.215 0.6 locali 0.135 0.135 viali 0.215 0.6 metal1 0 0} {
    set in [expr {$tap - $inset}]
    rect $layer $end $inset [expr {$width - $end}] $in
    rect $layer $end [expr {$height - $in}] [expr {$width - $end}] [expr {$height - $inset}]
    rect $layer $inset $end $in [expr {$height - $end}]
    rect $layer [expr {$width - $in}] $end [expr {$width - $inset}] [expr {$height - $end}]
}

# PORTS
pin $input metal3 0 [expr {[ht 1] - 1.05}] 1.0 [expr {[ht 1] - 0.45}]
pin ampin metal4 [expr {$width - 0.6}] [expr {[hb 2] + 1.0}] $width [expr {[hb 2] + 1.6}]
pin out metal3 [expr {$width - 0.6}] [expr {[cy 1] - 0.5}] $width [expr {[cy 1] + 0.5}]
pin avss metal1 0 0 $width $tap

close_cell $cell
