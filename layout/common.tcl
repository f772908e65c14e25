# ==============================================================================
# common.tcl        Drawing helpers shared by the layout scripts
# ==============================================================================

# ------------------------------------------------------------------------------
# Cell pitch of tcam_cell and replica_cell (um)
# ------------------------------------------------------------------------------
set cell_width  4.60
set cell_height 5.14

# ------------------------------------------------------------------------------
# Painting
# ------------------------------------------------------------------------------
# A rectangle in um. With mirror set to the cell width, x is reflected so that
# the right half of a cell is drawn from the coordinates of its left half.
set mirror ""

proc um {value} {
    return [format %.3f $value]
}

proc rect {layer x1 y1 x2 y2} {
    global mirror
    if {$mirror ne ""} {
        set left [expr {$mirror - $x2}]
        set x2   [expr {$mirror - $x1}]
        set x1   $left
    }
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
    label $name c $layer
    port make
}

proc finish {cell} {
    select top cell
    drc check
    drc catchup
    set errors [drc listall count total]
    puts "$cell: [box values] drc $errors"
    foreach {why boxes} [drc listall why] {
        puts "  $why: [lrange $boxes 0 3]"
    }
    save $cell
    gds write $cell
}
