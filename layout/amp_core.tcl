source layout/assembly.tcl

# LEAVES
set cells {
    mux {avdd avss vin vth cap track track_b cmp cmp_b}
    caps1 {cap ampin out avss}
    caps2 {in ampin out avss}
    ota1 {avdd avss inp inn out vbn vcn vcp vbp}
    ota2 {avdd avss inp inn out vbn vcn vcp vbp}
    tgate {a b on on_b avdd avss}
    tgate_small {a b on on_b avdd avss}
}
open_assembly amp_core $cells

# FLOORPLAN
# Left to right: mux, caps1, ota1 over Sfb1, caps2, ota2 over Sfb2. Each amplifier is
# lifted until its inn is level with its array's ampin, and its switch sits under it at
# the bottom edge with a under the riser column left of the amplifier.
set side 1.5  ;# mux to caps1
set clear 3.0 ;# switch to the amplifier above it
set gap 2.4   ;# either side of an amplifier
set band 4.5  ;# supply and bias band over the top

# Height of an amplifier's origin with its inn level with the array's ampin, or higher by
# raise(n) where that would bring it within clear of its switch.
proc lift {n caps amp switch} {
    global size bounds clear raise
    set level [expr {[centre $caps ampin 1] - [centre $amp inn 1]}]
    set floor [expr {[lindex $size($switch) 1] + $clear - [lindex $bounds($amp) 1]}]
    set raise($n) [expr {max(0.0, $floor - $level)}]
    return [expr {$level + $raise($n)}]
}

place xmux mux 0 0
set x [expr {[lindex $size(mux) 0] + $side}]
place xcaps1 caps1 $x 0
set x [expr {$x + [lindex $size(caps1) 0] + $gap}]
place xamp1 ota1 $x [lift 1 caps1 ota1 tgate]
set column(1) [expr {$x - 0.6}]
place xsfb1 tgate [expr {$column(1) - [centre tgate a 0]}] 0
set x [expr {$x + [lindex $size(ota1) 0] + $gap}]
place xcaps2 caps2 $x 0
set x [expr {$x + [lindex $size(caps2) 0] + $gap}]
place xamp2 ota2 $x [lift 2 caps2 ota2 tgate_small]
set column(2) [expr {$x - 0.6}]
place xsfb2 tgate_small [expr {$column(2) - [centre tgate_small a 0]}] 0
set width [expr {$x + [lindex $size(ota2) 0] + $gap}]

# The top band holds the avdd rail in metal1, the bias buses in metal3 and vamp in metal4.
set top [expr {max([y2 xamp1 avdd], [y2 xamp2 avdd], [lindex $size(caps1) 1] + 1.0)}]
set height [expr {$top + $band}]
foreach net {vbn vcn vcp vbp} k {0 1 2 3} {
    set bus($net) [expr {$top + 0.7 + 0.8 * $k}]
}
set trunk [expr {$top + 3.9}]

# SUPPLIES
rect metal1 0 0 $width 0.5
rect metal1 0 $top $width $height
foreach inst {xmux xamp1 xamp2} {
    if {[y2 $inst avdd] >= $top} continue
    set third [expr {([x2 $inst avdd] - [x1 $inst avdd]) / 3}]
    rect metal1 [expr {[x1 $inst avdd] + $third}] [y2 $inst avdd] [expr {[x2 $inst avdd] - $third}] $top
}

# STAGES
# One amplifier with its array and switch. ampin runs in metal4 from the array to the
# riser column and down to the switch, out in metal3 under the amplifier to the column on
# its right. The switch gets avdd from a strap in that gap, the amplifier's avss rail
# reaches the array's tap ring and the bottom rail.
proc stage {caps amp switch column raise} {
    global top trunk bus

    # AMPIN
    # A raised amplifier takes ampin from the array's level up the riser column.
    set y [py $amp inn]
    set from [expr {$y - $raise}]
    set landing [expr {[y2 $switch a] + 0.6}]
    wire metal4 0.6 [px $caps ampin] $from $column $from
    stack $column $y 2 4
    wire metal2 0.32 $column $y [px $amp inn] $y
    wire metal4 0.4 $column $y $column $landing
    stack $column $landing 2 4
    wire metal2 0.3 [px $switch a] [py $switch a] $column $landing

    # SHIELD
    # The array's outer dummies carry out, so an avss line in metal4 runs between them and
    # the ampin riser, tied to the avss bridge at the amplifier's rail.
    set x [expr {[x2 $caps avss] + 0.6}]
    wire metal4 0.4 $x [expr {$landing - 0.3}] $x [expr {$from - 0.9}]
    stack $x [y2 $amp avss] 1 4

    # OUT
    set right [expr {[x2 $amp out] + 0.6}]
    set y [py $caps out]
    wire metal3 0.4 [px $caps out] $y $right $y $right [py $amp out]
    stack $right [py $amp out] 2 3
    wire metal2 0.32 [px $amp out] [py $amp out] $right [py $amp out]
    set drop [expr {[x2 $switch b] + 0.6}]
    wire metal3 0.4 $drop $y $drop [py $switch b]
    stack $drop [py $switch b] 2 3
    wire metal2 0.3 [px $switch b] [py $switch b] $drop [py $switch b]

    # AVSS
    rect metal1 [expr {[x2 $caps avss] - 0.3}] [y1 $amp avss] [expr {[x1 $amp avss] + 0.5}] [y2 $amp avss]
    set span [expr {[x2 $amp avss] - [x1 $amp avss]}]
    foreach share {0.4 0.8} {
        set x [expr {[x1 $amp avss] + $share * $span}]
        rect metal1 [expr {$x - 1.0}] 0 [expr {$x + 1.0}] [y1 $amp avss]
    }

    # AVDD
    set strap [expr {$right + 0.9}]
    set level [expr {[y2 $switch avdd] + 1.2}]
    set via [expr {[x2 $switch avdd] - 0.7}]
    rect metal1 [expr {$via - 0.5}] [y2 $switch avdd] [expr {$via + 0.5}] $level
    stack $via $level 1 2
    wire metal2 0.4 $via $level $strap $level
    stack $strap $level 1 2
    wire metal1 0.6 $strap $level $strap $top

    # VAMP
    set y [py $amp inp]
    stack $column $y 2 4
    wire metal2 0.32 $column $y [px $amp inp] $y
    wire metal4 0.4 $column $y $column $trunk

    # BIAS
    # Each riser ends 0.1 um past its bus, for the end enclosure of the via.
    foreach net {vbn vcn vcp vbp} {
        set x [px $amp $net]
        wire metal2 0.32 $x [py $amp $net] $x [expr {$bus($net) + 0.1}]
        rect via2 [expr {$x - 0.14}] [expr {$bus($net) - 0.14}] [expr {$x + 0.14}] [expr {$bus($net) + 0.14}]
    }
    return $right
}

set right(1) [stage xcaps1 xamp1 xsfb1 $column(1) $raise(1)]
set right(2) [stage xcaps2 xamp2 xsfb2 $column(2) $raise(2)]

# CAP
set riser [expr {[x2 xmux cap] + 0.6}]
wire metal2 0.3 [px xmux cap] [py xmux cap] $riser [py xmux cap]
stack $riser [py xmux cap] 2 3
wire metal3 0.4 $riser [py xmux cap] $riser [py xcaps1 cap] [px xcaps1 cap] [py xcaps1 cap]

# OUT1 TO CAPS2
wire metal3 0.4 $right(1) [py xcaps1 out] $right(1) [py xcaps2 in] [px xcaps2 in] [py xcaps2 in]

# BIAS BUSES AND VAMP TRUNK
foreach net {vbn vcn vcp vbp} {
    wire metal3 0.4 [px xamp1 $net] $bus($net) [px xamp2 $net] $bus($net)
}
wire metal4 0.4 0.2 $trunk $column(2) $trunk

# NET NAMES
# Plain labels, so that the flat netlist keeps these names for the testbenches.
set y [expr {([py xmux cap] + [py xcaps1 cap]) / 2}]
tag cap metal3 [expr {$riser - 0.2}] [expr {$y - 0.2}] [expr {$riser + 0.2}] [expr {$y + 0.2}]
set y [expr {[py xcaps2 in] + 1.0}]
tag out1 metal3 [expr {$right(1) - 0.2}] $y [expr {$right(1) + 0.2}] [expr {$y + 0.4}]
foreach n {1 2} {
    set x [expr {([x2 xcaps$n ampin] + $column($n)) / 2}]
    set y [expr {[py xamp$n inn] - $raise($n)}]
    tag ampin$n metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# PORTS
set port_index 0
pin avdd metal1 0 [expr {$height - 0.5}] $width $height
pin avss metal1 0 0 $width 0.5
foreach name {vin vth} {
    pin $name metal2 {*}[lmap i {0 1 2 3} {edge xmux $name $i}]
}
pin vamp metal4 0 [expr {$trunk - 0.2}] 0.4 [expr {$trunk + 0.2}]
foreach net {vbn vcn vcp vbp} {
    set x [px xamp1 $net]
    wire metal2 0.32 $x [py xamp1 $net] $x [expr {$height - 0.16}]
    pin $net metal2 [expr {$x - 0.16}] [expr {$height - 0.32}] [expr {$x + 0.16}] $height
}
foreach {name inst port} {
    track_g xmux track track_gb xmux track_b cmp_g xmux cmp cmp_gb xmux cmp_b
    res1_g xsfb1 on res1_gb xsfb1 on_b res2_g xsfb2 on res2_gb xsfb2 on_b
} {
    pin $name metal2 {*}[lmap i {0 1 2 3} {edge $inst $port $i}]
}
set y [py xamp2 out]
wire metal3 0.4 $right(2) $y [expr {$width - 0.2}] $y
pin out2 metal3 [expr {$width - 0.4}] [expr {$y - 0.2}] $width [expr {$y + 0.2}]

puts [format "SIZE %.3f x %.3f um" $width $height]
gds write build/layout/amp_core.gds
quit -noprompt
