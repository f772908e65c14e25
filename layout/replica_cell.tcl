# ==============================================================================
# replica_cell.tcl  Match-line load of one stored care bit
# ==============================================================================

source [file join [file dirname [info script]] common.tcl]

load replica_cell -silent
set W $cell_width
set H $cell_height

# ------------------------------------------------------------------------------
# Compare stacks and wiring of tcam_cell, without its latches
# ------------------------------------------------------------------------------
# The wires stand at the levels of a bit that stores X = 1, Y = 0: X and YB
# run to VDD, Y and XB to VSS, the word line and the columns to VSS. So MDX is
# on, MDY and both search devices are off, and the match line couples to the
# same wires as in a word.
substrate_rail
foreach mirror [list "" $W] {
    compare_half
    wiring_half
}

set mirror ""
rect m1 0.27 3.43 0.43 4.11
rect m1 1.41 0.30 1.57 1.24
set mirror $W
rect m1 0.27 0.30 0.43 1.24
rect m1 1.41 3.43 1.57 4.11
set mirror ""

row_lines
rect m1   2.195 0.965 2.405 1.255
rect via1 2.20  1.01  2.40  1.21
foreach {name x} $columns {
    rect via2 [expr {$x - 0.10}] 1.01 [expr {$x + 0.10}] 1.21
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
pin VSS m1 0 0     $W 0.30
pin VDD m1 0 4.11  $W $H
pin ML  m2 0 1.775 $W 1.985

finish replica_cell
quit -noprompt
