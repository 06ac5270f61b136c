source layout/shapes.tcl

open_cell drivers

# A via centred at x y from metal a up to metal b. The landings are the smallest that
# hold each cut, so that stacks on neighbouring risers clear each other.
proc stack {x y a b} {
    set cuts {1 {0.13 0.16 0.16} 2 {0.14 0.2 0.2} 3 {0.16 0.2 0.2}}
    for {set m $a} {$m < $b} {incr m} {
        lassign [dict get $cuts $m] half below above
        set lower [expr {$m == 1 ? 0.145 : 0.2}]
        rect metal$m [expr {$x - $lower}] [expr {$y - $below}] [expr {$x + $lower}] [expr {$y + $below}]
        rect metal[expr {$m + 1}] [expr {$x - 0.2}] [expr {$y - $above}] [expr {$x + 0.2}] [expr {$y + $above}]
        rect via$m [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

proc hwire {layer x0 x1 y width} {
    rect $layer [expr {min($x0, $x1)}] [expr {$y - $width / 2}] [expr {max($x0, $x1)}] [expr {$y + $width / 2}]
}

proc vwire {layer x y0 y1 width} {
    rect $layer [expr {$x - $width / 2}] [expr {min($y0, $y1)}] [expr {$x + $width / 2}] [expr {max($y0, $y1)}]
}

# Tap strip of kind p (dvss) or n (dvdd) with its metal1.
proc tap {kind x0 y0 x1 y1} {
    rect ${kind}sd $x0 $y0 $x1 $y1
    rect locali $x0 $y0 $x1 $y1
    rect ${kind}sc [expr {$x0 + 0.12}] [expr {$y0 + 0.12}] [expr {$x1 - 0.12}] [expr {$y1 - 0.12}]
    rect metal1 $x0 $y0 $x1 $y1
    rect mcon [expr {$x0 + 0.12}] [expr {$y0 + 0.12}] [expr {$x1 - 0.12}] [expr {$y1 - 0.12}]
}

proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

# A kit device with its diffusion centred on x and its lower edge at bottom. The
# generator puts the lower left of its cell at the box, so its margins are added here:
# 0.18 um of well beside a PMOS, and below the diffusion 0.13 (NMOS) or 0.31 (PMOS)
# without a gate contact there, 0.44 or 0.5 with one.
proc device {name model w l x bottom contact} {
    set pmos [string match pfet* $model]
    set side [expr {$pmos ? 0.18 : 0}]
    if {$contact eq "bottom"} {
        set below [expr {$pmos ? 0.5 : 0.44}]
    } else {
        set below [expr {$pmos ? 0.31 : 0.13}]
    }
    box values [um [expr {$x - $l / 2.0 - 0.29 - $side}]] [um [expr {$bottom - $below}]] \
        [um [expr {$x - $l / 2.0 - 0.29 - $side}]] [um [expr {$bottom - $below}]]
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf 1 guard 0 \
        topc [expr {$contact eq "top"}] botc [expr {$contact eq "bottom"}]
}

# GEOMETRY
# From the bottom: the n-well ring with the dvdd rail, the dvss tap strip, the NMOS row
# on it, the routing channel, and the PMOS row in the well that joins the top of the ring.
# The deep n-well lies under all of it, 0.4 um inside the ring's outer edge.
set ring 1.7
set ybottom 3.2            ;# NMOS diffusions
set ypmos 10.6             ;# PMOS diffusions
set height 18.4
set level(in) 6.05         ;# input vias on the gate risers
set level(link) 6.6        ;# metal1 links between neighbouring columns
set level(out) 9.9         ;# output vias on the drain risers
foreach k {1 2 3 4} { set level(t$k) [expr {6.5 + 0.7 * $k}] }
set channel_bottom 5.9

# COLUMNS
# Each column is a PMOS over an NMOS. kind is inv (gate riser, drains on the right
# riser), nor_a and nor_b (the two halves of a NOR, see below) or pass (an always-on
# pass gate with a riser on either side). pitch is the column's own width.
# From the left: the cmp delay chain, the track channel, the track delay chain, the cmp
# channel, res1, res2 and the latch clock. Each delay chain sits beside the NOR that it
# feeds, so that its weak last stage drives a short line and the long one is driven by a
# switch-gate driver.
set delay_l 0.8
set delay_w 0.84
set delay_pitch [expr {$delay_l + 1.8}]
set columns [subst {
    cd1   inv   $delay_pitch {$delay_w $delay_l pfet_01v8} {$delay_w $delay_l}
    cd2   inv   $delay_pitch {$delay_w $delay_l pfet_01v8} {$delay_w $delay_l}
    cd3   inv   $delay_pitch {$delay_w $delay_l pfet_01v8} {$delay_w $delay_l}
    cd4   inv   $delay_pitch {$delay_w $delay_l pfet_01v8} {$delay_w $delay_l}
    ti    inv   1.5 {3.78 0.15 pfet_01v8_hvt} {0.42 0.18}
    tna   nor_a 1.5 {3.78 0.15 pfet_01v8_hvt} {0.84 0.18}
    tnb   nor_b 1.5 {3.78 0.15 pfet_01v8_hvt} {0.84 0.18}
    tra   inv   1.5 {1.26 0.15 pfet_01v8_hvt} {0.42 0.18}
    trt   inv   1.5 {3 0.15 pfet_01v8_hvt} {1 0.18}
    trc   inv   1.5 {3 0.15 pfet_01v8_hvt} {1 0.18}
    trg   pass  2.7 {1.26 0.15 pfet_01v8_hvt} {0.42 0.18}
    td1   inv   $delay_pitch {$delay_w $delay_l pfet_01v8} {$delay_w $delay_l}
    td2   inv   $delay_pitch {$delay_w $delay_l pfet_01v8} {$delay_w $delay_l}
    td3   inv   $delay_pitch {$delay_w $delay_l pfet_01v8} {$delay_w $delay_l}
    td4   inv   $delay_pitch {$delay_w $delay_l pfet_01v8} {$delay_w $delay_l}
    ci    inv   1.5 {3.78 0.15 pfet_01v8_hvt} {0.42 0.18}
    cna   nor_a 1.5 {3.78 0.15 pfet_01v8_hvt} {0.84 0.18}
    cnb   nor_b 1.5 {3.78 0.15 pfet_01v8_hvt} {0.84 0.18}
    cma   inv   1.5 {1.26 0.15 pfet_01v8_hvt} {0.42 0.18}
    cmt   inv   1.5 {6 0.15 pfet_01v8_hvt} {2 0.18}
    cmc   inv   1.5 {6 0.15 pfet_01v8_hvt} {2 0.18}
    cmg   pass  2.7 {1.26 0.15 pfet_01v8_hvt} {0.42 0.18}
    r1a   inv   1.5 {1.26 0.15 pfet_01v8_hvt} {0.42 0.18}
    r1t   inv   1.5 {3 0.15 pfet_01v8_hvt} {1 0.18}
    r1c   inv   1.5 {3 0.15 pfet_01v8_hvt} {1 0.18}
    r1g   pass  2.7 {1.26 0.15 pfet_01v8_hvt} {0.42 0.18}
    r2a   inv   1.5 {1.26 0.15 pfet_01v8_hvt} {0.42 0.18}
    r2t   inv   1.5 {1.26 0.15 pfet_01v8_hvt} {0.42 0.18}
    r2c   inv   1.5 {1.26 0.15 pfet_01v8_hvt} {0.42 0.18}
    r2g   pass  2.7 {1.26 0.15 pfet_01v8_hvt} {0.42 0.18}
    la    inv   1.5 {1.26 0.15 pfet_01v8_hvt} {0.42 0.18}
    lb    inv   1.5 {6 0.15 pfet_01v8_hvt} {2 0.18}
}]

set x [expr {$ring + 0.9}]
foreach {name kind pitch pmos nmos} $columns {
    set xc($name) [expr {$x + $pitch / 2.0}]
    set x [expr {$x + $pitch}]
}
set width [expr {$x + 0.9 + $ring}]

# Risers run in metal1 through the channel: g over the gate pads, r and l 0.62 um right
# and left of the column centre. In the delay chains r is 1.43 um out, which keeps the
# coupling between a stage's input and output, and so the chain's delay, down.
proc riser {name side} {
    global xc reach
    switch $side {
        g { return $xc($name) }
        r { return [expr {$xc($name) + $reach($name)}] }
        l { return [expr {$xc($name) - $reach($name)}] }
        gap { return [expr {$xc($name) + 0.75}] }
    }
}

# DEVICES
# Every NMOS sits 0.65 um above the dvss tap strip, close enough that the p-well read
# back from GDS joins the strip under every device. The pass gates' NMOS sits 0.6 um
# higher, to make room for its gate contact below.
foreach {name kind pitch pmos nmos} $columns {
    lassign $pmos wp lp model
    lassign $nmos wn ln
    set x $xc($name)
    set reach($name) [expr {max($lp, $ln) / 2.0 + ($ln > 0.5 ? 1.03 : 0.53)}]
    set nbottom [expr {$kind eq "pass" ? $ybottom + 0.6 : $ybottom}]
    set ntop [expr {$nbottom + $wn}]
    set ptop [expr {$ypmos + $wp}]
    device ${name}_n nfet_01v8 $wn $ln $x $nbottom [expr {$kind eq "pass" ? "bottom" : "top"}]
    device ${name}_p $model $wp $lp $x $ypmos bottom
    set strip(n) [expr {$ln / 2.0 + 0.145}]
    set strip(p) [expr {$lp / 2.0 + 0.145}]
    set n_bottom($name) $nbottom

    # Sources: NMOS left strip down to dvss, PMOS left strip up to dvdd.
    if {$kind in {inv nor_a}} {
        vwire metal1 [expr {$x - $strip(n)}] 2.6 $nbottom 0.23
        vwire metal1 [expr {$x - $strip(p)}] $ptop [expr {$height - 1.3}] 0.23
    }
    if {$kind eq "nor_b"} {
        vwire metal1 [expr {$x + $strip(n)}] 2.6 $nbottom 0.23
    }

    # Drains: the right strips step out to the r riser, NMOS at its top, PMOS at its foot.
    set r [riser $name r]
    set l [riser $name l]
    if {$kind in {inv pass}} {
        rect metal1 [expr {$x + $strip(n) - 0.115}] [expr {$ntop - 0.3}] [expr {$r + 0.115}] $ntop
        rect metal1 [expr {$x + $strip(p) - 0.115}] $ypmos [expr {$r + 0.115}] [expr {$ypmos + 0.3}]
        vwire metal1 $r [expr {$ntop - 0.3}] [expr {$ypmos + 0.3}] 0.23
    }
    if {$kind eq "pass"} {
        rect metal1 [expr {$l - 0.115}] [expr {$ntop - 0.3}] [expr {$x - $strip(n) + 0.115}] $ntop
        rect metal1 [expr {$l - 0.115}] $ypmos [expr {$x - $strip(p) + 0.115}] [expr {$ypmos + 0.3}]
        vwire metal1 $l [expr {$ntop - 0.3}] [expr {$ypmos + 0.3}] 0.23
    }
    if {$kind eq "nor_b"} {
        rect metal1 [expr {$x + $strip(p) - 0.115}] $ypmos [expr {$r + 0.115}] [expr {$ypmos + 0.3}]
        vwire metal1 $r $channel_bottom [expr {$ypmos + 0.3}] 0.23
    }

    # Gates: one riser from the NMOS pad to the PMOS pad.
    if {$kind ne "pass"} {
        vwire metal1 $x [expr {$ntop + 0.16}] [expr {$ypmos - 0.205}] 0.29
    }
}

# NOR
# nor_a holds the cmp_fb (or track_fb) devices, nor_b the track_i (or cmp_i) devices. The
# PMOS are in series through a strap between nor_a's right strip and nor_b's left one; the
# NMOS share their drains through a strap under the gate pads, with its own riser.
foreach {a b} {tna tnb cna cnb} {
    set left [expr {$xc($a) + 0.235 - 0.115}]
    set right [expr {$xc($b) - 0.235 + 0.115}]
    rect metal1 $left $ybottom $right [expr {$ybottom + 0.3}]
    rect metal1 [expr {$xc($a) + 0.22 - 0.115}] [expr {$ypmos + 1.0}] [expr {$xc($b) - 0.22 + 0.115}] [expr {$ypmos + 1.3}]
    vwire metal1 [riser $a gap] $ybottom [expr {$level(t2) + 0.2}] 0.23
}

# PASS GATE TIES
# The PMOS gate reaches dvss by a metal2 line down the column centre. The NMOS gate
# contact is below the device, and its pad runs left to a via for the line to dvdd.
foreach name {trg cmg r1g r2g} {
    set x $xc($name)
    set top [expr {$ypmos - 0.205}]
    rect metal1 [expr {$x - 0.145}] [expr {$top - 0.32}] [expr {$x + 0.145}] $top
    rect via1 [expr {$x - 0.13}] [expr {$top - 0.29}] [expr {$x + 0.13}] [expr {$top - 0.03}]
    rect metal2 [expr {$x - 0.15}] [expr {$top - 0.32}] [expr {$x + 0.15}] $top
    vwire metal2 $x 2.3 [expr {$top - 0.16}] 0.2
    stack $x 2.3 1 2

    set pad [expr {$n_bottom($name) - 0.275}]
    set via [expr {$x - 0.5}]
    rect metal1 [expr {$via - 0.145}] [expr {$pad - 0.16}] [expr {$x + 0.145}] [expr {$pad + 0.115}]
    stack $via [expr {$pad - 0.045}] 1 2
    vwire metal2 $via 0.85 [expr {$pad - 0.045}] 0.2
    stack $via 0.85 1 2
}

# RAILS AND RING
# The ring's n-tap carries dvdd on metal1 all round. The rails are repeated in metal3 over
# the full width, so that the level above can reach both from either side.
rect dnwell 0.4 0.4 [expr {$width - 0.4}] [expr {$height - 0.4}]
rect nwell 0 0 $width $ring
rect nwell 0 0 $ring $height
rect nwell [expr {$width - $ring}] 0 $width $height
rect nwell 0 [expr {$ypmos - 0.8}] $width $height
tap n 0.6 0.6 [expr {$width - 0.6}] 1.1
tap n 0.6 [expr {$height - 1.1}] [expr {$width - 0.6}] [expr {$height - 0.6}]
tap n 0.6 0.6 1.1 [expr {$height - 0.6}]
tap n [expr {$width - 1.1}] 0.6 [expr {$width - 0.6}] [expr {$height - 0.6}]
rect metal1 0 0.35 $width 1.35
rect metal1 0.35 [expr {$height - 1.45}] [expr {$width - 0.35}] [expr {$height - 0.25}]
tap p [expr {$ring + 0.35}] 2.05 [expr {$width - $ring - 0.35}] 2.55
rect metal1 [expr {$ring + 0.2}] 1.85 [expr {$width - $ring - 0.2}] 2.75
rect metal3 0 0.3 $width 1.3
rect metal3 0 1.8 $width 2.8
foreach name {cd2 cd3 td2 td3} {
    stack $xc($name) 0.85 1 3
    stack $xc($name) 2.3 1 3
}
foreach x [list [expr {$ring + 0.6}] [expr {$width - $ring - 0.6}]] {
    stack $x 2.3 1 3
}
foreach x [list 0.85 [expr {$width - 0.85}]] {
    stack $x 0.85 1 3
}

# LINKS
# Neighbouring columns in metal1, from a drain riser to the next gate riser.
foreach {from to} {
    tnb tra  tra trt  td1 td2  td2 td3  td3 td4
    cnb cma  cma cmt  cd1 cd2  cd2 cd3  cd3 cd4
    r1a r1t  r2a r2t  la lb
} {
    hwire metal1 [riser $from r] [riser $to g] $level(link) 0.23
}

# TRACKS
# Metal3 across the columns, each end on a stack down to its riser.
set tracks {
    t1 cmp_g      {cd1 g} {cmt r}
    t1 res1       {r1a g} {r1g r}
    t1 res2       {r2a g} {r2g r}
    t2 track_on   {tna gap} {trg r}
    t2 cmp_on     {cna gap} {cmg r}
    t2 res1_p     {r1c g} {r1g l}
    t2 res2_p     {r2c g} {r2g l}
    t3 cmp_fb     {cd4 r} {tna g}
    t3 track_g    {trt r} {td1 g}
    t3 track_fb   {td4 r} {cna g}
    t4 track_i    {ti r} {tnb g}
    t4 track_on_p {trc g} {trg l}
    t4 cmp_i      {ci r} {cnb g}
    t4 cmp_on_p   {cmc g} {cmg l}
}
foreach {track net from to} $tracks {
    set y $level($track)
    set x0 [riser {*}$from]
    set x1 [riser {*}$to]
    hwire metal3 $x0 $x1 $y 0.4
    stack $x0 $y 1 3
    stack $x1 $y 1 3
}

# The track of the NOR output passes over nor_b's PMOS drain riser and drops onto it too.
foreach name {tnb cnb} {
    stack [riser $name r] $level(t2) 1 3
}

# PORTS
set inputs {res1 r1a res2 r2a track ti cmp ci latch la}
set outputs {
    res1_g r1t r res1_gb r1c r res2_g r2t r res2_gb r2c r
    track_g trt r track_gb trc r cmp_g cmt r cmp_gb cmc r latch_g lb r
}
foreach {net name} $inputs {
    vwire metal2 [riser $name g] 0 $level(in) 0.3
    stack [riser $name g] $level(in) 1 2
}
foreach {net name side} $outputs {
    vwire metal2 [riser $name $side] $level(out) $height 0.3
    stack [riser $name $side] $level(out) 1 2
}

pin dvdd metal3 0 0.3 $width 1.3
pin dvss metal3 0 1.8 $width 2.8
foreach {net name} $inputs {
    set x [riser $name g]
    pin $net metal2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.3
}
foreach {net name side} $outputs {
    set x [riser $name $side]
    pin $net metal2 [expr {$x - 0.15}] [expr {$height - 0.3}] [expr {$x + 0.15}] $height
}

foreach {net name} $inputs {
    puts [format "PORT %-8s bottom x %.3f" $net [riser $name g]]
}
foreach {net name side} $outputs {
    puts [format "PORT %-8s top x %.3f" $net [riser $name $side]]
}
puts [format "SIZE %.3f x %.3f um" $width $height]

close_cell drivers
