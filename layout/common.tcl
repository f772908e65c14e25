# ==============================================================================
# common.tcl        Drawing helpers shared by the layout scripts
# ==============================================================================

# ------------------------------------------------------------------------------
# Cell pitch of tcam_cell and replica_cell (um)
# ------------------------------------------------------------------------------
set cell_width  4.60
set cell_height 4.70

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

# ------------------------------------------------------------------------------
# Parts shared by tcam_cell and replica_cell
# ------------------------------------------------------------------------------
# The replica draws the same gates, pads and wires as the bit, so that its
# match line sees the same wire load, and ties them where the bit has a latch.

# The tap contacts keep 0.09 from the cell edge, so that rows flipped onto
# each other keep their contact spacing; the tap widens around each contact.
proc substrate_rail {} {
    global cell_width cell_height
    rect psd 0 0 $cell_width 0.30
    foreach x {0.92 2.30 3.68} {
        rect psd [expr {$x - 0.15}] 0.30 [expr {$x + 0.15}] 0.32
        rect psc [expr {$x - 0.08}] 0.09 [expr {$x + 0.08}] 0.25
    }
    rect m1 0 0    $cell_width 0.30
    rect m1 0 4.11 $cell_width $cell_height
}

# compare strip of one half with its match-line and search-line landings
proc compare_half {} {
    rect ndiff 0.80 1.73 2.30 2.23
    rect ndc   0.87 1.80 1.03 1.96
    rect ndc   2.22 1.80 2.38 1.96

    rect poly 1.71 1.55 1.84 2.30
    rect poly 1.71 2.30 2.01 2.60
    rect pc   1.78 2.37 1.94 2.53

    rect m1   0.80  1.775 1.10  2.085
    rect m1   2.22  0.30  2.38  2.01
    rect m1   1.755 2.305 2.075 2.595
    rect via1 0.85  1.78  1.05  1.98
    rect via1 1.76  2.35  1.96  2.55
    rect m2   1.67  2.26  2.05  2.64
    rect via2 1.845 2.35  2.045 2.55
}

# gate lines, pads and wires of one half around its latch
proc wiring_half {} {

    # word line with its landing
    rect poly 0    0.88  2.30 1.01
    rect poly 1.74 0.795 2.04 1.095
    rect pc   1.81 0.865 1.97 1.025
    rect m1   1.785 0.815 1.995 1.255
    rect via1 1.79  1.01  1.99  1.21

    # XB gate line with its pad on the upper track
    rect poly 0.57 1.19 0.70 3.52
    rect poly 0.54 2.78 0.84 3.08
    rect pc   0.61 2.85 0.77 3.01

    # X gate line, through the compare strip, pad on the lower track
    rect poly 1.14  1.19 1.27  3.52
    rect poly 0.975 2.30 1.275 2.60
    rect pc   1.045 2.37 1.205 2.53

    # X and XB columns, pull-down VSS, cross-coupling tracks
    rect m1 0.27  1.24 0.43  3.43
    rect m1 1.41  1.24 1.57  3.43
    rect m1 0.84  0.30 1.00  1.50
    rect m1 0.27  2.37 1.205 2.53
    rect m1 1.045 2.32 1.205 2.58
    rect m1 0.61  2.85 1.57  3.01
    rect m1 0.61  2.80 0.77  3.06

    # bit-line landings
    rect m1   0.185 0.515 0.515 0.805
    rect m1   1.265 0.515 1.595 0.805
    rect via1 0.25  0.56  0.45  0.76
    rect via1 1.39  0.56  1.59  0.76
    rect m2   0.16  0.41  0.54  0.79
    rect m2   0.945 0.41  1.68  0.79
    rect via2 0.25  0.50  0.45  0.70
    rect via2 0.95  0.50  1.15  0.70
}

# row lines on metal 2 and columns on metal 3
# Columns are spread so that a search line sees little of its neighbours.
set columns {BLX 0.35 BLXB 1.05 SLB 1.945 SL 2.655 BLYB 3.55 BLY 4.25}

proc row_lines {} {
    global cell_width cell_height columns
    rect m2 0 1.005 $cell_width 1.215
    rect m2 0 1.775 $cell_width 1.985
    foreach {name x} $columns {
        rect m3 [expr {$x - 0.10}] 0 [expr {$x + 0.10}] $cell_height
    }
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
