# Coordinates are in um and are rounded to the 5 nm grid.
proc grid {x} { return [expr {round($x * 200)}] }

proc rect {layer x1 y1 x2 y2} {
    box [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

# A Manhattan path through the points x0 y0 x1 y1 ..., squared off half its width past
# every point.
proc wire {layer width args} {
    set half [expr {$width / 2.0}]
    for {set i 0} {$i + 3 < [llength $args]} {incr i 2} {
        lassign [lrange $args $i [expr {$i + 3}]] x0 y0 x1 y1
        rect $layer [expr {min($x0, $x1) - $half}] [expr {min($y0, $y1) - $half}] \
            [expr {max($x0, $x1) + $half}] [expr {max($y0, $y1) + $half}]
    }
}

# Via stack centred at x y from metal a to metal b, with 0.6 um landings on every metal.
proc stack {x y a b} {
    set cuts {via1 0.13 via2 0.14 via3 0.16}
    for {set m $a} {$m <= $b} {incr m} {
        rect metal$m [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        if {$m < $b} {
            set half [dict get $cuts via$m]
            rect via$m [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        }
    }
}

proc tag {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

proc pin {name layer x1 y1 x2 y2} {
    global port_index
    tag $name $layer $x1 $y1 $x2 $y2
    port make [incr port_index]
}

# ASSEMBLY
# Every leaf port is read from the leaf's own label, so the wiring follows a leaf that is
# redrawn. leaf(cell,port) holds the label box in um from the leaf's origin, size(cell) the
# upper right corner of the leaf and bounds(cell) its whole box.
proc open_assembly {name cells} {
    global size bounds leaf
    file mkdir build/layout
    file delete -force build/layout/$name.gds
    drc off
    foreach {cell ports} $cells { gds read build/layout/$cell.gds }
    units internal
    snap internal
    foreach {cell ports} $cells {
        load $cell -silent
        select top cell
        set bounds($cell) [lmap v [box values] {expr {$v / 200.0}}]
        set size($cell) [lrange $bounds($cell) 2 3]
        foreach port $ports {
            findlabel $port
            set leaf($cell,$port) [lmap v [box values] {expr {$v / 200.0}}]
        }
    }
    load $name -silent
    box 0 0 0 0
}

proc place {inst cell x y} {
    global origin cell_of
    set origin($inst) [list $x $y]
    set cell_of($inst) $cell
    getcell $cell child 0 0 parent [grid $x] [grid $y]
    identify $inst
    select clear
}

# Placed port boxes: x1 y1 x2 y2 and the centre.
proc edge {inst name i} {
    global origin cell_of leaf
    return [expr {[lindex $origin($inst) [expr {$i % 2}]] + [lindex $leaf($cell_of($inst),$name) $i]}]
}
proc x1 {inst name} { edge $inst $name 0 }
proc y1 {inst name} { edge $inst $name 1 }
proc x2 {inst name} { edge $inst $name 2 }
proc y2 {inst name} { edge $inst $name 3 }
proc px {inst name} { expr {([x1 $inst $name] + [x2 $inst $name]) / 2} }
proc py {inst name} { expr {([y1 $inst $name] + [y2 $inst $name]) / 2} }

# Centre of a leaf's port on one axis (0 for x, 1 for y), before placement.
proc centre {cell name axis} {
    global leaf
    return [expr {([lindex $leaf($cell,$name) $axis] + [lindex $leaf($cell,$name) [expr {$axis + 2}]]) / 2}]
}

