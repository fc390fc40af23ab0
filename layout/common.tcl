# drawing helpers shared by the block scripts
# Magic's internal grid here is 5 nm, so a micron is 200 units.
snap internal

proc um {x} {
    return [expr {int(round($x * 200))}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# a labelled net that is not a port (probed by the benches)
proc netlabel {name layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
}

proc pin {name layer x0 y0 x1 y1} {
    netlabel $name $layer $x0 $y0 $x1 $y1
    port make
}

# Magic keeps going after a Tcl error in batch mode, so each script runs its
# drawing inside this and leaves no layout behind when anything fails.
proc draw_block {cell body} {
    file delete -force build/layout/$cell.gds
    load $cell -silent
    if {[catch {uplevel 1 $body} message]} {
        puts stderr "layout $cell: $message"
        quit -noprompt
    }
    gds write build/layout/$cell.gds
    quit -noprompt
}
