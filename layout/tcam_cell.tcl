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
rect psd   0    0    $W   0.30
rect nsd   0.30 4.60 [expr {$W - 0.30}] 4.90
foreach x {0.30 0.92 1.60 2.30 3.00 3.68 4.30} {
    rect psc [expr {$x - 0.08}] 0.07 [expr {$x + 0.08}] 0.23
}
foreach x {0.50 1.20 1.90 2.70 3.40 4.10} {
    rect nsc [expr {$x - 0.08}] 4.67 [expr {$x + 0.08}] 4.83
}
rect m1 0 0    $W 0.30
rect m1 0 4.11 $W 4.90

# ------------------------------------------------------------------------------
# One latch with its compare stack, drawn for X and mirrored for Y
# ------------------------------------------------------------------------------
# Columns of the left half: A holds X, B holds VSS, C holds XB; the X gate
# line runs at 1.205 and the XB gate line at 0.635.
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

    # compare strip up to the shared VSS contact
    rect ndiff 0.80 1.73 2.30 2.23

    # pull-ups, gates run across the strips so that L is vertical
    rect pdiff 0.275 3.15 0.425 4.39
    rect pdiff 0.20  3.15 0.50  3.45
    rect pdiff 0.20  4.09 0.50  4.39
    rect pdiff 1.415 3.15 1.565 4.39
    rect pdiff 1.34  3.15 1.64  3.45
    rect pdiff 1.34  4.09 1.64  4.39

    # word line, both halves meet at the centre
    rect poly 0    0.88 2.30 1.01
    rect poly 1.74 0.795 2.04 1.095

    # XB gate: MNX1, pad on the upper track, MPX1
    rect poly 0.57  1.19 0.70 3.52
    rect poly 0.54  2.78 0.84 3.08
    rect poly 0.095 3.52 0.70 4.02

    # X gate: MNX2, MDX, pad on the lower track, MPX2
    rect poly 1.14  1.19 1.27  3.52
    rect poly 0.975 2.30 1.275 2.60
    rect poly 1.14  3.52 1.745 4.02

    # SLB gate of MSX
    rect poly 1.71 1.55 1.84 2.30
    rect poly 1.71 2.30 2.01 2.60

    # contacts
    rect ndc 0.27 1.29 0.43 1.45
    rect ndc 0.84 1.29 1.00 1.45
    rect ndc 1.41 1.29 1.57 1.45
    rect ndc 0.27 0.58 0.43 0.74
    rect ndc 1.41 0.58 1.57 0.74
    rect ndc 0.87 1.80 1.03 1.96
    rect ndc 2.22 1.80 2.38 1.96
    rect pdc 0.27 3.22 0.43 3.38
    rect pdc 0.27 4.16 0.43 4.32
    rect pdc 1.41 3.22 1.57 3.38
    rect pdc 1.41 4.16 1.57 4.32
    rect pc  1.81  0.865 1.97  1.025
    rect pc  0.61  2.85  0.77  3.01
    rect pc  1.045 2.37  1.205 2.53
    rect pc  1.78  2.37  1.94  2.53

    # X and XB columns, pull-down VSS, cross-coupling tracks
    rect m1 0.27  1.24  0.43  3.43
    rect m1 1.41  1.24  1.57  3.43
    rect m1 0.84  0.30  1.00  1.50
    rect m1 0.27  2.37  1.205 2.53
    rect m1 1.045 2.32  1.205 2.58
    rect m1 0.61  2.85  1.57  3.01
    rect m1 0.61  2.80  0.77  3.06

    # bit-line, match-line, word-line and search-line landings
    rect m1 0.185 0.515 0.515 0.805
    rect m1 1.265 0.515 1.595 0.805
    rect m1 0.80  1.775 1.10  2.085
    rect m1 2.22  0.30  2.38  2.01
    rect m1 1.785 0.815 1.995 1.255
    rect m1 1.755 2.305 2.075 2.595

    rect via1 0.25 0.56 0.45 0.76
    rect via1 1.39 0.56 1.59 0.76
    rect via1 0.85 1.78 1.05 1.98
    rect via1 1.79 1.01 1.99 1.21
    rect via1 1.76 2.35 1.96 2.55

    rect m2 0.16 0.41 0.54 0.79
    rect m2 1.30 0.41 1.68 0.79
    rect m2 1.67 2.26 2.05 2.64

    rect via2 0.25  0.50 0.45  0.70
    rect via2 1.305 0.50 1.505 0.70
    rect via2 1.715 2.35 1.915 2.55
}
set mirror ""

# ------------------------------------------------------------------------------
# Ports: rails on metal 1, row lines on metal 2, columns on metal 3
# ------------------------------------------------------------------------------
pin VSS m1 0 0    $W 0.30
pin VDD m1 0 4.11 $W 4.90
pin WL  m2 0 1.005 $W 1.215
pin ML  m2 0 1.775 $W 1.985
foreach {name x} {BLX 0.35 BLXB 1.405 SLB 1.815 SL 2.785 BLYB 3.195 BLY 4.25} {
    pin $name m3 [expr {$x - 0.10}] 0 [expr {$x + 0.10}] $H
}

finish tcam_cell
quit -noprompt
