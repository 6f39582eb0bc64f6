# Painting helpers

# Paint one rectangle, corners in microns
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Place a label of a layer at a point, as a port when an index is given
proc pin {name layer x y {index ""}} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name center $layer
    if {$index ne ""} {
        port make $index
    }
}

# Place an instance with its own origin at a point
proc place {cell x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
}
