# ==============================================================================
# rows.tcl          Sixteen word or replica cells in a row
# ==============================================================================

source [file join [file dirname [info script]] common.tcl]

set kind $env(ROW)
set row  ${kind}_row
set leaf ${kind}_cell
set W    $cell_width
set H    $cell_height
set bits 16

load $row -silent

# ------------------------------------------------------------------------------
# Cells abut on the pitch; rails and row lines continue through them
# ------------------------------------------------------------------------------
for {set bit 0} {$bit < $bits} {incr bit} {
    set x [um [expr {$bit * $W}]]
    box values $x 0 $x 0
    getcell $leaf child 0 0 parent $x 0
    identify bit$bit
}

# ------------------------------------------------------------------------------
# Ports on metal of the top cell, over the cells' own rails and columns
# ------------------------------------------------------------------------------
set length [expr {$bits * $W}]
pin VSS m1 0 0     $length 0.30
pin VDD m1 0 4.11  $length $H
pin ML  m2 0 1.775 $length 1.985

if {$kind eq "tcam"} {
    pin WL m2 0 1.005 $length 1.215
    for {set bit 0} {$bit < $bits} {incr bit} {
        set x0 [expr {$bit * $W}]
        foreach {name x} $columns {
            pin $name$bit m3 [expr {$x0 + $x - 0.10}] 0 [expr {$x0 + $x + 0.10}] $H
        }
    }
}

finish $row
quit -noprompt
