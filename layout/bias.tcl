source layout/ota.tcl

# HELPERS
# A gate bar over a row's contact pads, 0.39 um deep so that a via lands clear of the
# strips. Returns the height of that via.
proc gatebar {kind yc w side x0 x1} {
    lassign [pads $kind $yc $w $side] y0 y1
    if {$side eq "top"} {
        shape metal1 $x0 $y0 $x1 [expr {$y0 + 0.39}]
        return [expr {$y0 + 0.23}]
    }
    shape metal1 $x0 [expr {$y1 - 0.39}] $x1 $y1
    return [expr {$y1 - 0.23}]
}

proc via2 {x y} {
    foreach layer {metal2 metal3} {
        shape $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    shape via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Metal1 up to metal3.
proc stack {x y} {
    via $x $y
    via2 $x $y
}

# A metal2 run at y through vias at xs, ending on the metal3 lane at x.
proc run {y xs x} {
    set all [lsort -real [concat $xs $x]]
    hline metal2 [lindex $all 0] [lindex $all end] $y
    foreach at $xs { via $at $y }
    via2 $x $y
}

# Moves the selected cell until the centre of its box is at x y.
proc centre {x y} {
    lassign [box values] x0 y0 x1 y1
    move [expr {round($x * 200) - ($x0 + $x1) / 2}] [expr {round($y * 200) - ($y0 + $y1) / 2}]
    select clear
}

# Strip i and gate j of a device placed with `place`.
proc strip_of {name i} {
    global xc length fingers
    strip $xc($name) $length($name) $fingers($name) $i
}

proc gate_of {name j} {
    global xc length fingers
    gate $xc($name) $length($name) $fingers($name) $j
}

proc place {name kind w l nf x y top bottom} {
    global xc yc length fingers
    set xc($name) $x
    set yc($name) $y
    set length($name) $l
    set fingers($name) $nf
    device $name $kind $w $l $nf $x $y $top $bottom
}

file mkdir build/layout
file delete -force build/layout/bias.gds
units internal
snap internal
cellname rename (UNNAMED) bias

set width 17.2
set left 1.3
set inner [expr {$width - 0.2}]

# Substrate tap rows from the bottom up, and the well tap at the foot of the PMOS rows.
array set ptap {rail 0.15 below_resistor 15.85 above_resistor 18.6 below_mirror 22.5 above_mirror 29.5 above_core 40.3}
set ntap 41.4

# LANES
# Long vertical runs are metal3 lanes, one column a net, and the rows reach them on metal2.
array set lane {en 11.2 avdd 12.0 vbp 12.8 en_b 13.6 vbn 14.4 vcn 15.2 vcp 16.0 r1 1.1}

# START-UP AND ENABLE ROW
# Each series stack (MIN2 MIN1, MNJ3 MNJ2 MNJ1, MNI1 MNI2 MNI3, MNX1 MNX2) is one
# multi-finger device whose inner strips are left unwired, so its fingers are in series.
set row_top 2.4
set x $left
foreach {name w l nf} {min 0.42 0.5 2 mnj 1 0.5 3 mni 0.42 1 3 mnx 0.42 1 2} {
    set span [expr {$nf * ($l + 0.29) + 0.29}]
    place $name nfet_01v8 $w $l $nf [expr {$x + $span / 2}] [expr {$row_top - $w / 2.0}] 1 0
    set x [expr {$x + $span + 0.42}]
}
foreach {name i} {min 2 mnj 0 mnx 0} {
    vline metal1 [strip_of $name $i] 0.7 $yc($name) 0.23
}
set bar [gatebar nfet $yc(min) 0.42 top [expr {[gate_of min 0] - 0.23}] [expr {[gate_of mnj 1] + 0.23}]]
gatebar nfet $yc(mni) 0.42 top [expr {[gate_of mnj 2] - 0.23}] [expr {[gate_of mni 0] + 0.48}]
gatebar nfet $yc(mni) 0.42 top [expr {[gate_of mni 1] - 0.48}] [expr {[gate_of mni 2] + 0.48}]
gatebar nfet $yc(mnx) 0.42 top [expr {[gate_of mnx 0] - 0.48}] [expr {[gate_of mnx 1] + 0.48}]

# Channel above the row, one metal1 line a net
array set line {en 3.35 x 3.9 vbn 4.45 vbp 5.0 en_b 5.55 avdd 6.1}
set en_pin [strip_of min 1]
foreach {net x y0 vias} [list \
        en $en_pin 0 [list $bar] \
        en [strip_of mni 2] $bar [list $bar] \
        x [gate_of mni 0] $bar [list $bar] \
        vbn 12.4 $bar [list $bar] \
        en_b [strip_of min 0] $yc(min) [list $yc(min)] \
        vbp [strip_of mnj 3] $yc(mnj) [list $yc(mnj)] \
        avdd [strip_of mni 0] $yc(mni) [list $yc(mni)] \
        vbn [strip_of mni 3] $yc(mni) [list $yc(mni)] \
        x [strip_of mnx 2] $yc(mnx) [list $yc(mnx)]] {
    vline metal2 $x $y0 $line($net)
    foreach y [concat $vias $line($net)] { via $x $y }
}

# ENABLE INVERTER AND PRECHARGE DEVICE
# MIP2, MIP1 and MPX in one diffusion (en_b, ip, avdd, x), in a well of their own.
place island pfet_01v8 0.42 0.5 3 [expr {$left + 1.33}] 7.255 0 1
set y [gatebar pfet $yc(island) 0.42 bottom [expr {[gate_of island 0] - 0.23}] [expr {[gate_of island 2] + 0.23}]]
vline metal2 $en_pin $line(en) $y
via $en_pin $y
foreach {net i} {en_b 0 x 3} {
    set x [strip_of island $i]
    foreach y [list $yc(island) $line($net)] { via $x $y }
    vline metal2 $x $line($net) $yc(island)
}
set island_tap 7.9
vline metal1 [strip_of island 2] $yc(island) $island_tap 0.23
tap n $left $island_tap 4.76 [expr {$island_tap + 0.5}]
shape nwell 0.95 6.25 5.1 8.7
set x 4.6
set y [expr {$island_tap + 0.25}]
via $x $y
vline metal2 $x $line(avdd) $y
via $x $line(avdd)

# START-UP CAPACITOR
# Flipped, so that the via3 strip of the bottom plate is on the left and the top plate
# leaves to the right in metal4. Metal3 other than the plates keeps 1.34 um from the capm,
# so the lanes and the top plate's via stack stand at least that far to the right.
set cap_x 4.73
set cap_y 12.4
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cx w 6 l 6
select cell cx
sideways
centre $cap_x $cap_y
set x [expr {$cap_x - 2.87}]
via $x $y
vline metal2 $x $y 9.7
via2 $x 9.7
set x [expr {$cap_x + 5.42}]
shape metal4 [expr {$cap_x + 3.17}] [expr {$cap_y - 0.3}] [expr {$x + 0.3}] [expr {$cap_y + 0.3}]
foreach layer {metal3 metal4} {
    shape $layer [expr {$x - 0.3}] [expr {$cap_y - 0.3}] [expr {$x + 0.3}] [expr {$cap_y + 0.3}]
}
shape via3 [expr {$x - 0.16}] [expr {$cap_y - 0.16}] [expr {$x + 0.16}] [expr {$cap_y + 0.16}]
via2 $x $cap_y
vline metal2 $x $line(x) $cap_y
via $x $line(x)

foreach {net x0 x1} [list en $en_pin $lane(en) x [strip_of island 3] [strip_of mnx 2] \
        vbn [strip_of mni 3] $lane(vbn) vbp [strip_of mnj 3] $lane(vbp) \
        en_b [strip_of min 0] $lane(en_b) avdd 4.6 $lane(avdd)] {
    hline metal1 [expr {$x0 - 0.16}] [expr {$x1 + 0.16}] $line($net)
}
foreach net {en avdd vbp en_b vbn} { stack $lane($net) $line($net) }

# CORE RESISTOR
# R1 and R2 are two parallel bars joined at the right, with their free ends on the left.
set resistor_y 17.5
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 res w 0.35 l 4.6 nx 2 guard 0
select cell res
rotate 90
centre [expr {$left + 4.38}] $resistor_y
set end(r1) [expr {$resistor_y + 0.415}]
set end(r3) [expr {$resistor_y - 0.415}]
shape metal1 7.9 [expr {$end(r3) - 0.125}] 10.0 [expr {$end(r1) + 0.125}]
hline metal1 0.94 1.5 $end(r1)
stack $lane(r1) $end(r1)

# CASCODE GATE AND SWITCH ROW
# Contacts face up and the avss strips drop to the tap below.
set row_top 21.7
set drop [expr {$ptap(above_resistor) + 0.4}]
foreach {name w l nf x} {ms2 2 0.15 1 2.5 ms4 1 0.15 1 7.665 mn3 0.5 2.5 1 10.54 mnd 0.42 0.5 2 13.6} {
    place $name nfet_01v8 $w $l $nf $x [expr {$row_top - $w / 2.0}] 1 0
    vline metal1 [strip_of $name 1] $drop $yc($name) 0.23
}
set y [gatebar nfet $yc(ms2) 2 top [expr {$xc(ms2) - 0.145}] 8.36]
stack 8.2 $y
hline metal3 8.2 $lane(en) $y 0.4
set y [gatebar nfet $yc(mnd) 0.42 top [expr {[gate_of mnd 0] - 0.23}] [expr {[gate_of mnd 1] + 0.23}]]
stack $lane(en_b) $y
shape metal1 [expr {[strip_of mn3 0] - 0.115}] $yc(mn3) 9.6 [expr {$row_top + 0.39}]
stack [strip_of mnd 2] $yc(mnd)

# r3 drops to the resistor, n4 rises to MN4, and vcn runs under the row.
set x [strip_of ms2 0]
via $x 20.2
via $x $end(r3)
vline metal2 $x $end(r3) 20.2
set level(vcn) 20.89
foreach name {mn3 mnd} {
    vline metal1 [strip_of $name 0] [expr {$level(vcn) - 0.16}] $row_top 0.23
}
run $level(vcn) [list [strip_of mn3 0] [strip_of mnd 0]] $lane(vcn)

# NMOS MIRROR
# Two rows of five 2/2 units, D D A D D above D D C D D: A (MN1) and C (MN4) sit in the
# middle between dummies. The rows face each other across one vbn bar.
set pitch 3.0
set yc(lower) 24.7
set yc(upper) 27.8
foreach row {lower upper} pattern {{D D C D D} {D D A D D}} {
    foreach unit $pattern k {0 1 2 3 4} {
        set x [expr {$left + 1.29 + $k * $pitch}]
        set up [expr {($row eq "lower") == ($unit ne "D")}]
        device ${row}_$k nfet_01v8 2 2 1 $x $yc($row) $up [expr {!$up}]
        lappend units($row,$unit) $x
    }
}
set bar_bottom [expr {$yc(lower) + 1.16}]
set bar_top [expr {$yc(upper) - 1.16}]
set level(vbn) [expr {($bar_bottom + $bar_top) / 2}]
shape metal1 2.9 $bar_bottom [expr {$lane(vbn) + 0.16}] $bar_top
stack $lane(vbn) $level(vbn)

# Dummies: gate, source and drain under one metal1 cover that reaches the tap beside them.
foreach x $units(lower,D) {
    shape metal1 [expr {$x - 1.26}] [expr {$ptap(below_mirror) + 0.5}] [expr {$x + 1.26}] [expr {$yc(lower) + 1.0}]
}
foreach x $units(upper,D) {
    shape metal1 [expr {$x - 1.26}] [expr {$yc(upper) - 1.0}] [expr {$x + 1.26}] $ptap(above_mirror)
}

# MN1 is the diode: drain down into the bar, source up to the tap.
set x [lindex $units(upper,A) 0]
vline metal1 [expr {$x + 1.145}] $bar_top $yc(upper) 0.23
vline metal1 [expr {$x - 1.145}] $yc(upper) $ptap(above_mirror) 0.23

run [expr {$yc(lower) + 0.25}] [expr {[lindex $units(lower,C) 0] + 1.145}] $lane(vcp)
set x [expr {[lindex $units(lower,C) 0] - 1.145}]
set y [expr {$yc(lower) - 0.75}]
via $x $y
vline metal2 $x $yc(ms4) $y
via $x $yc(ms4)

# CORE PAIR
# Two rows of 4/1 fingers, MN2 MN5 MN2 in each, facing each other across one va bar. MN2
# has four fingers a side and MN5 two, so that the pair shares one centroid. MN5's drain
# reaches the bar on metal2 from the far side of its row's tracks.
set yc(core_lower) 32.6
set yc(core_upper) 37.7
set xc_core {4.025 8.585 13.145}
foreach row {core_lower core_upper} up {1 0} side {-1 1} {
    set drains {}
    set sources {}
    foreach name [list ${row}_a ${row}_b ${row}_c] kind {mn2 mn5 mn2} x $xc_core nf {4 2 4} {
        place $name nfet_01v8 4 1 $nf $x $yc($row) $up [expr {!$up}]
        for {set i 0} {$i <= $nf} {incr i} {
            set xs [strip_of $name $i]
            if {$kind eq "mn2"} {
                lappend [expr {$i % 2 ? "drains" : "sources"}] $xs
            } elseif {$i % 2} {
                set drain_va $xs
            } else {
                set tap_y [expr {$up ? $ptap(above_mirror) + 0.4 : $ptap(above_core) + 0.1}]
                vline metal1 $xs $tap_y $yc($row) 0.23
            }
        }
    }
    run [expr {$yc($row) + $side * 0.5}] $drains $lane(vbp)
    run [expr {$yc($row) + $side * 1.2}] $sources $lane(r1)
    set level(${row}_r1) [expr {$yc($row) + $side * 1.2}]
    set va($row) $drain_va
}
set bar_bottom [expr {$yc(core_lower) + 2.16}]
set bar_top [expr {$yc(core_upper) - 2.16}]
set level(va) [expr {($bar_bottom + $bar_top) / 2}]
shape metal1 [expr {[gate_of core_lower_a 0] - 0.48}] $bar_bottom [expr {[gate_of core_lower_c 3] + 0.48}] $bar_top
foreach row {core_lower core_upper} {
    via $va($row) $yc($row)
    via $va($row) $level(va)
    vline metal2 $va($row) $yc($row) $level(va)
}

# PMOS ROWS
set yc(switch) 43.15
set yc(top) 46.8
set rail [expr {$yc(top) + 1.75 + 0.6}]
set height [expr {$rail + 0.8}]

# Mirror row MP5 MP1 MP2 MP3 D, with MP4 apart under the lanes. Every source rises to the
# rail, and MP2 and MP4 are the diodes.
foreach unit {MP5 MP1 MP2 MP3 D} k {0 1 2 3 4} {
    set x [expr {$left + 0.79 + 2.0 * $k}]
    set active [expr {$unit ne "D"}]
    device top_$k pfet_01v8 3.5 1 1 $x $yc(top) [expr {!$active}] $active
    set pmos_x($k) $x
    if {$active} {
        vline metal1 [expr {$x - 0.645}] $yc(top) [expr {$rail + 0.1}] 0.23
    } else {
        shape metal1 [expr {$x - 0.76}] [expr {$yc(top) - 1.75}] [expr {$x + 0.76}] [expr {$rail + 0.1}]
    }
}
set bottom [expr {$yc(top) - 1.75}]
set mp4 14.09
device mp4 pfet_01v8 0.5 1 1 $mp4 [expr {$bottom + 0.25}] 0 1
vline metal1 [expr {$mp4 - 0.645}] [expr {$bottom + 0.25}] [expr {$rail + 0.1}] 0.23
lassign [pads pfet $yc(top) 3.5 bottom] pad_bottom pad_top
shape metal1 [expr {$mp4 - 0.48}] $pad_bottom [expr {$mp4 + 0.76}] $pad_top
vline metal1 [expr {$mp4 + 0.645}] $pad_bottom [expr {$bottom + 0.25}] 0.23
set level(vbp) [gatebar pfet $yc(top) 3.5 bottom [expr {$pmos_x(0) - 0.48}] 13.315]
vline metal1 [expr {$pmos_x(2) + 0.645}] $pad_top $yc(top) 0.23
stack $lane(vbp) $level(vbp)

# Switches MS5, MS1 and MS3 under the drains of MP5, MP1 and MP3, and the clamps MPD1 and
# MPD2 in one diffusion (vbp, avdd, vcp) under MP4.
set upper [expr {$yc(switch) + 0.25}]
set lower [expr {$yc(switch) - 0.25}]
foreach name {ms5 ms1 ms3} k {0 1 3} {
    place $name pfet_01v8 1 0.15 1 [expr {$pmos_x($k) + 0.645 + 0.22}] $yc(switch) 0 1
    set x [strip_of $name 0]
    via $x $upper
    via $x [expr {$bottom + 0.25}]
    vline metal2 $x $upper [expr {$bottom + 0.25}]
    via [strip_of $name 1] $lower
}
place mpd pfet_01v8 0.42 0.5 2 13.945 $upper 1 0
set y [gatebar pfet $yc(switch) 1 bottom [expr {$xc(ms5) - 0.145}] [expr {$xc(ms3) + 0.145}]]
set x [expr {($xc(ms1) + $xc(ms3)) / 2}]
via $x $y
hline metal2 $x $lane(en_b) $y
via2 $lane(en_b) $y
set level(en) [gatebar pfet $upper 0.42 top [expr {$lane(en) - 0.16}] [expr {[gate_of mpd 1] + 0.23}]]
stack $lane(en) $level(en)

# MS5 and MS1 drain onto metal3 jumpers down to the vbn and va bars, MS3 drains vcn to its
# lane.
foreach {name net} {ms5 vbn ms1 va} {
    set x [strip_of $name 1]
    via2 $x $lower
    vline metal3 $x $level($net) $lower 0.4
    stack $x $level($net)
}
run $lower [strip_of ms3 1] $lane(vcn)
set x [strip_of mpd 0]
via $x $upper
via $x $level(vbp)
vline metal2 $x $upper $level(vbp)
vline metal1 [strip_of mpd 1] [expr {$ntap + 0.4}] $upper 0.23
set x [strip_of mpd 2]
via $x [expr {$pad_top - 0.05}]
vline metal2 $x $upper [expr {$pad_top - 0.05}]
run $upper $x $lane(vcp)

# TAPS, WELL AND RAILS
foreach {name y} [array get ptap] {
    tap p 0.2 $y $inner [expr {$y + 0.5}]
}
foreach x [list 0.2 [expr {$width - 0.7}]] {
    tap p $x $ptap(rail) [expr {$x + 0.5}] [expr {$ptap(above_core) + 0.5}]
    tap n $x $ntap [expr {$x + 0.5}] [expr {$height - 0.2}]
}
tap n 0.2 $ntap $inner [expr {$ntap + 0.5}]
tap n 0.2 [expr {$height - 0.7}] $inner [expr {$height - 0.2}]
shape nwell 0 [expr {$ntap - 0.2}] $width $height
shape metal1 0 0 $width 0.8
shape metal1 0 $rail $width $height
stack $lane(avdd) [expr {$ntap + 0.25}]

# LANE RUNS
array set pin_y {vbp 47.8 vbn 47.0 vcn 46.2 vcp 45.4}
foreach {net y0 y1} [list \
        en $line(en) $level(en) \
        avdd $line(avdd) [expr {$ntap + 0.25}] \
        vbp $line(vbp) $pin_y(vbp) \
        en_b $line(en_b) [expr {$yc(switch) - 0.935}] \
        vbn $line(vbn) $pin_y(vbn) \
        vcn $level(vcn) $pin_y(vcn) \
        vcp [expr {$yc(lower) + 0.25}] $pin_y(vcp) \
        r1 $end(r1) $level(core_upper_r1)] {
    vline metal3 $lane($net) $y0 $y1 0.4
}

# PORTS
# The bias lines leave at the right edge towards amp_core, en at the bottom edge.
foreach net {vbp vbn vcn vcp} {
    via2 $lane($net) $pin_y($net)
    hline metal2 $lane($net) $width $pin_y($net)
}
set port 0
foreach {net layer x0 y0 x1 y1} [list \
        avdd metal1 0 $rail $width $height \
        avss metal1 0 0 $width 0.8 \
        en metal2 [expr {$en_pin - 0.16}] 0 [expr {$en_pin + 0.16}] 0.32 \
        vbn metal2 [expr {$width - 0.32}] [expr {$pin_y(vbn) - 0.16}] $width [expr {$pin_y(vbn) + 0.16}] \
        vcn metal2 [expr {$width - 0.32}] [expr {$pin_y(vcn) - 0.16}] $width [expr {$pin_y(vcn) + 0.16}] \
        vcp metal2 [expr {$width - 0.32}] [expr {$pin_y(vcp) - 0.16}] $width [expr {$pin_y(vcp) + 0.16}] \
        vbp metal2 [expr {$width - 0.32}] [expr {$pin_y(vbp) - 0.16}] $width [expr {$pin_y(vbp) + 0.16}]] {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $net c $layer
    port make [incr port]
    puts [format "PORT %-5s %s x %.3f..%.3f y %.3f..%.3f" $net $layer $x0 $x1 $y0 $y1]
}
puts [format "SIZE %.3f x %.3f um" $width $height]

gds write build/layout/bias.gds
quit -noprompt
