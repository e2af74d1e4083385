# BOXES IN MICRONS
proc box_um {x1 y1 x2 y2} {
    box values {*}[lmap v [list $x1 $y1 $x2 $y2] {format %.3fum $v}]
}

proc shape {layer x1 y1 x2 y2} {
    box_um $x1 $y1 $x2 $y2
    paint $layer
}

# BOUNDS OF THE GIVEN LAYERS INSIDE A BOX
proc probe {layers x1 y1 x2 y2} {
    box_um $x1 $y1 $x2 $y2
    select area $layers
    set bounds [lmap v [select bbox] {expr {$v / 200.0}}]
    select clear
    return $bounds
}
