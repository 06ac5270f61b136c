# Coordinates are in um and are rounded to the 5 nm grid.
proc grid {x} { return [expr {round($x * 200)}] }

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

# Via1 with metal1 and metal2 landings 0.32 um tall.
proc via1 {x y} {
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.16}] [expr {$x + 0.145}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.16}] [expr {$x + 0.15}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# The generator puts the lower left of its cell at the box, so the instance is moved
# until the centre of its wells (the device origin) is at x y.
proc place {name device x y args} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    set bounds [box values]
    move [expr {[grid $x] - ([lindex $bounds 0] + [lindex $bounds 2]) / 2}] \
        [expr {[grid $y] - ([lindex $bounds 1] + [lindex $bounds 3]) / 2}]
    select clear
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# A stale GDS is deleted first, because a failed write leaves an empty file behind.
proc open_cell {name} {
    file mkdir build/layout
    file delete -force build/layout/$name.gds
    drc off
    units internal
    snap internal
    load $name -silent
}

proc close_cell {name} {
    gds write build/layout/$name.gds
    quit -noprompt
}
