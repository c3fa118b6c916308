namespace eval ::comparator {}

proc ::comparator::pin {name layer x y class {use signal}} {
    centred_box $x $y 0.1 0.1
    label $name c $layer
    port make
    port class $class
    port use $use
}

# Labels every port of the topology at its place, a dict of port name and
# {layer x y class ?use?}; a port without a place stops the drawing.
proc ::comparator::label_ports {places} {
    foreach name [searchsizer::topology::ports] {
        if {![dict exists $places $name]} {
            error "layout: no place to label port $name"
        }
        pin $name {*}[dict get $places $name]
    }
}
