# ==============================================================================
# tcam_cell.tcl     Ternary CAM bit: two latches and two compare stacks
# ==============================================================================

source [file join [file dirname [info script]] common.tcl]

load tcam_cell -silent
set W $cell_width
set H $cell_height

# ------------------------------------------------------------------------------
# Rails, taps and well
# ------------------------------------------------------------------------------
# The well runs 0.11 past both sides so that the pull-ups keep their 0.31 of
# well on a lone cell; in a row the wells of neighbours overlap.
rect nwell -0.11 2.70 [expr {$W + 0.11}] $H
substrate_rail

# well tap between the two pairs of pull-ups, where it costs no height
rect nsd 1.90 3.45 2.70 4.25
rect nsc 2.22 3.60 2.38 3.76
rect nsc 2.22 3.96 2.38 4.12
rect m1  2.22 3.55 2.38 4.11

# ------------------------------------------------------------------------------
# One latch with its compare stack, drawn for X and mirrored for Y
# ------------------------------------------------------------------------------
# Columns of the left half: A holds X, B holds VSS, C holds XB. The gate
# lines of X (1.205) and XB (0.635) cross the pull-down strip and turn into
# the 0.5 um pull-up gates, so that the pull-ups take little width.
foreach mirror [list "" $W] {

    # pull-down strip, access legs and bit-line contacts
    rect ndiff 0.20  1.37 1.64  1.52
    rect ndiff 0.20  1.22 0.50  1.52
    rect ndiff 0.77  1.22 1.07  1.52
    rect ndiff 1.34  1.22 1.64  1.52
    rect ndiff 0.275 0.81 0.425 1.22
    rect ndiff 1.415 0.81 1.565 1.22
    rect ndiff 0.20  0.51 0.50  0.81
    rect ndiff 1.34  0.51 1.64  0.81

    # pull-ups
    rect pdiff 0.275 3.15 0.425 4.39
    rect pdiff 0.20  3.15 0.50  3.45
    rect pdiff 0.20  4.09 0.50  4.39
    rect pdiff 1.415 3.15 1.565 4.39
    rect pdiff 1.34  3.15 1.64  3.45
    rect pdiff 1.34  4.09 1.64  4.39

    compare_half
    wiring_half
    rect poly 0.095 3.52 0.70  4.02
    rect poly 1.14  3.52 1.745 4.02

    rect ndc 0.27 1.29 0.43 1.45
    rect ndc 0.84 1.29 1.00 1.45
    rect ndc 1.41 1.29 1.57 1.45
    rect ndc 0.27 0.58 0.43 0.74
    rect ndc 1.41 0.58 1.57 0.74
    rect pdc 0.27 3.22 0.43 3.38
    rect pdc 0.27 4.16 0.43 4.32
    rect pdc 1.41 3.22 1.57 3.38
    rect pdc 1.41 4.16 1.57 4.32
}
set mirror ""

# ------------------------------------------------------------------------------
# Ports: rails on metal 1, row lines on metal 2, columns on metal 3
# ------------------------------------------------------------------------------
row_lines
pin VSS m1 0 0     $W 0.30
pin VDD m1 0 4.11  $W $H
pin WL  m2 0 1.005 $W 1.215
pin ML  m2 0 1.775 $W 1.985
foreach {name x} $columns {
    pin $name m3 [expr {$x - 0.10}] 0 [expr {$x + 0.10}] $H
}

finish tcam_cell
quit -noprompt
