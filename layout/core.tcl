source layout/assembly.tcl

# LEAVES
set cells {
    amp_core {avdd avss vin vth vamp vbn vcn vcp vbp track_g track_gb cmp_g cmp_gb
              res1_g res1_gb res2_g res2_gb out2}
    bias {avdd avss en vbn vcn vcp vbp}
    latch {avdd avss inp vref clk q}
    drivers {dvdd dvss res1 res2 track cmp latch track_g track_gb cmp_g cmp_gb
             res1_g res1_gb res2_g res2_gb latch_g}
}
open_assembly core $cells

set gates {track_g track_gb cmp_g cmp_gb res1_g res1_gb res2_g res2_gb latch_g}
set bias_lines {vbn vcn vcp vbp}
set rail_layer metal3   ;# dvdd and dvss of the drivers

# FLOORPLAN
# amp_core sits over a channel of switch-gate lines with the drivers under it, the bias to
# its left across a corridor that takes vin, vth, vamp and the bias risers to the top edge,
# and the latch to its right. Analog ports leave at the top edge, digital ones at the bottom.
set strap 1.0        ;# avss strap at the left edge, centre
set corridor 7.6     ;# bias to amp_core
set pitch 0.8        ;# channel and band tracks
set clearance 1.2    ;# channel shields to the cells

set channel_bottom [expr {[lindex $size(drivers) 1] + $clearance}]
set shield(low) [expr {$channel_bottom + 0.3}]
foreach net $gates k {1 2 3 4 5 6 7 8 9} {
    set track($net) [expr {$shield(low) + $pitch * $k}]
}
set shield(high) [expr {$shield(low) + $pitch * 10}]
set ybase [expr {$shield(high) + 0.3 + $clearance}]

set xbias [expr {$strap + 1.4}]
place xbias bias $xbias $ybase
set xamp [expr {$xbias + [lindex $size(bias) 0] + $corridor}]
place xamp amp_core $xamp $ybase
set xlatch [expr {$xamp + [lindex $size(amp_core) 0] + 3.0}]
place xlatch latch $xlatch $ybase
set width [expr {$xlatch + [lindex $size(latch) 0] + 0.6}]

# The band over amp_core takes the bias tracks, then the avdd rail at the top edge.
set band [expr {$ybase + [lindex $size(amp_core) 1] + 1.0}]
foreach net $bias_lines k {0 1 2 3} {
    set track($net) [expr {$band + $pitch * $k}]
}
set height [expr {$band + $pitch * 4 + 2.0}]

# The drivers are slid along under amp_core until none of their outputs lines up with a
# line that drops from the channel, because the two would share a metal2 column.
proc destination {net} {
    if {$net eq "latch_g"} { return [list xlatch clk] }
    return [list xamp $net]
}
proc clashes {xdrivers} {
    global gates leaf
    foreach net $gates {
        set x [expr {$xdrivers + ([lindex $leaf(drivers,$net) 0] + [lindex $leaf(drivers,$net) 2]) / 2}]
        foreach other $gates {
            if {$other eq $net} continue
            if {abs($x - [px {*}[destination $other]]) < 1.0} { return 1 }
        }
    }
    return 0
}
set xdrivers $xamp
while {[clashes $xdrivers]} { set xdrivers [expr {$xdrivers + 0.2}] }
place xdrivers drivers $xdrivers 0
if {[x2 xdrivers latch_g] + 1.0 > [px xlatch q] && [px xlatch q] > $xdrivers} {
    error "the drivers reach under the latch's q line"
}
if {[px xbias en] + 1.0 > $xdrivers} {
    error "the drivers reach under the bias's en line"
}

# SWITCH-GATE CHANNEL
# Each line rises in metal2 from its driver to its own metal3 track and drops in metal2
# to its switch, between two avss shields.
foreach net $gates {
    lassign [destination $net] inst port
    set from [px xdrivers $net]
    set to [px $inst $port]
    set y $track($net)
    wire metal2 0.32 $from [y2 xdrivers $net] $from [expr {$y + 0.1}]
    wire metal3 0.4 $from $y $to $y
    wire metal2 0.32 $to [expr {$y - 0.1}] $to [y1 $inst $port]
    foreach x [list $from $to] {
        rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    }
}
set right [expr {[px xlatch clk] + 1.0}]
foreach side {low high} {
    wire metal3 0.6 $strap $shield($side) $right $shield($side)
}

# BIAS LINES
# Each line leaves the bias in metal3, rises in metal2 in the corridor, and crosses the band
# in metal3 to its drop onto amp_core. The highest line takes the leftmost riser, so that no
# line leaving the bias passes another's riser.
set riser [expr {[lindex $size(bias) 0] + $xbias + 1.2}]
foreach pair [lsort -real -decreasing -index 0 [lmap net $bias_lines {list [py xbias $net] $net}]] {
    lassign $pair y net
    set out [expr {[x2 xbias $net] + 0.3}]
    wire metal2 0.32 [x1 xbias $net] $y [expr {$out + 0.1}] $y
    rect via2 [expr {$out - 0.14}] [expr {$y - 0.14}] [expr {$out + 0.14}] [expr {$y + 0.14}]
    wire metal3 0.4 $out $y $riser $y
    rect via2 [expr {$riser - 0.14}] [expr {$y - 0.14}] [expr {$riser + 0.14}] [expr {$y + 0.14}]
    wire metal2 0.32 $riser [expr {$y - 0.1}] $riser [expr {$track($net) + 0.1}]
    rect via2 [expr {$riser - 0.14}] [expr {$track($net) - 0.14}] [expr {$riser + 0.14}] [expr {$track($net) + 0.14}]
    set drop [px xamp $net]
    wire metal3 0.4 $riser $track($net) $drop $track($net)
    rect via2 [expr {$drop - 0.14}] [expr {$track($net) - 0.14}] [expr {$drop + 0.14}] [expr {$track($net) + 0.14}]
    wire metal2 0.32 $drop [y2 xamp $net] $drop [expr {$track($net) + 0.1}]
    set riser [expr {$riser + 1.0}]
}

# VIN AND VTH
# They leave the mux in metal2 and rise to the top edge in the corridor, the lower one on
# the outer column so that neither crosses the other.
set column [expr {$xamp - 2.0}]
foreach pair [lsort -real -index 0 [lmap net {vin vth} {list [py xamp $net] $net}]] {
    lassign $pair y net
    wire metal2 0.32 $column $y [x2 xamp $net] $y
    wire metal2 0.32 $column $y $column $height
    set edge($net) $column
    set column [expr {$column + 1.0}]
}

# VAMP
# From the left end of amp_core's trunk up to the top edge, and from 25 um inside amp_core's
# right edge, over the end of its trunk, on to the latch's reference input.
set y [py xamp vamp]
set up [expr {$xamp - 2.6}]
wire metal4 0.4 $up $y [x2 xamp vamp] $y
wire metal4 0.4 $up $y $up $height
set reach [expr {$xlatch - 1.0}]
wire metal4 0.4 [expr {$xamp + [lindex $size(amp_core) 0] - 25.0}] $y $reach $y \
    $reach [py xlatch vref] [px xlatch vref] [py xlatch vref]

# OUT2
set jog [expr {$xlatch - 2.0}]
wire metal3 0.4 [px xamp out2] [py xamp out2] $jog [py xamp out2] $jog [py xlatch inp] \
    [px xlatch inp] [py xlatch inp]

# AVDD
rect metal1 0 [expr {$height - 1.2}] $width $height
foreach x [list [px xbias avdd] [expr {$xamp + 10}] [expr {$xamp + 60}] [expr {$xamp + 140}] \
        [px xlatch avdd]] {
    foreach inst {xbias xamp xlatch} {
        if {$x >= [x1 $inst avdd] && $x <= [x2 $inst avdd]} {
            rect metal1 [expr {$x - 0.5}] [y1 $inst avdd] [expr {$x + 0.5}] $height
        }
    }
}

# AVSS
# The cells' bottom rails are joined in metal1. The strap at the left edge carries avss to
# the top edge in metal3 and holds both shields.
foreach {left right} {xbias xamp xamp xlatch} {
    rect metal1 [x2 $left avss] [y1 $left avss] [x1 $right avss] [y2 $left avss]
}
set bottom [expr {$shield(low) - 0.3}]
rect metal3 [expr {$strap - 0.5}] $bottom [expr {$strap + 0.5}] $height
set y [py xbias avss]
rect metal1 [expr {$strap - 0.3}] [y1 xbias avss] [x1 xbias avss] [y2 xbias avss]
stack $strap $y 1 3

# DIGITAL LINES
foreach {inst net} {xbias en xlatch q} {
    wire metal2 0.32 [px $inst $net] [y1 $inst $net] [px $inst $net] 0
}

# PORTS
set port_index 0
pin avdd metal1 0 [expr {$height - 1.2}] $width $height
pin avss metal3 [expr {$strap - 0.5}] [expr {$height - 0.5}] [expr {$strap + 0.5}] $height
foreach net {dvdd dvss} {
    pin $net $rail_layer {*}[lmap i {0 1 2 3} {edge xdrivers $net $i}]
}
foreach net {vin vth} {
    pin $net metal2 [expr {$edge($net) - 0.16}] [expr {$height - 0.32}] [expr {$edge($net) + 0.16}] $height
}
pin vamp metal4 [expr {$up - 0.2}] [expr {$height - 0.4}] [expr {$up + 0.2}] $height
set x [px xbias en]
pin en metal2 [expr {$x - 0.16}] 0 [expr {$x + 0.16}] 0.32
foreach net {res1 res2 track cmp latch} {
    pin $net metal2 {*}[lmap i {0 1 2 3} {edge xdrivers $net $i}]
}
set x [px xlatch q]
pin q metal2 [expr {$x - 0.16}] 0 [expr {$x + 0.16}] 0.32

puts [format "SIZE %.3f x %.3f um" $width $height]
gds write build/layout/core.gds
quit -noprompt
