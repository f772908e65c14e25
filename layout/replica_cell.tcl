# ==============================================================================
# replica_cell.tcl  Match-line load of one stored care bit
# ==============================================================================

source [file join [file dirname [info script]] common.tcl]

load replica_cell -silent
set W $cell_width
set H $cell_height

# ------------------------------------------------------------------------------
# Rails and substrate taps, at the pitch of tcam_cell
# ------------------------------------------------------------------------------
rect psd 0 0 $W 0.30
foreach x {0.30 0.92 1.60 2.30 3.00 3.68 4.30} {
    rect psc [expr {$x - 0.08}] 0.07 [expr {$x + 0.08}] 0.23
}
rect m1 0 0    $W 0.30
rect m1 0 4.11 $W 4.90

# ------------------------------------------------------------------------------
# Compare stacks, placed exactly as in tcam_cell
# ------------------------------------------------------------------------------
foreach mirror [list "" $W] {
    rect ndiff 0.80 1.73 2.30 2.23
    rect ndc   0.87 1.80 1.03 1.96
    rect ndc   2.22 1.80 2.38 1.96

    # search gate tied to VSS through a pad under the strip
    rect poly 1.71 1.63 1.84 2.41
    rect poly 1.71 1.33 2.01 1.63
    rect pc   1.78 1.40 1.94 1.56
    rect m1   1.78 1.35 1.94 1.61
    rect m1   1.78 1.40 2.30 1.56

    # match-line landing
    rect m1   0.80 1.775 1.10 2.085
    rect via1 0.85 1.78  1.05 1.98
    rect m1   2.22 0.30  2.38 2.01
}
set mirror ""

# ------------------------------------------------------------------------------
# Data gates: MDX held on from VDD, MDY held off from VSS
# ------------------------------------------------------------------------------
rect poly 1.14  1.55 1.27  2.30
rect poly 0.975 2.30 1.275 2.60
rect pc   1.045 2.37 1.205 2.53
rect m1   1.045 2.32 1.205 4.11

set mirror $W
rect poly 1.14  1.28 1.27  2.41
rect poly 0.975 1.28 1.275 1.58
rect pc   1.045 1.35 1.205 1.51
rect m1   1.045 0.30 1.205 1.56
set mirror ""

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
pin VSS m1 0 0    $W 0.30
pin VDD m1 0 4.11 $W 4.90
pin ML  m2 0 1.775 $W 1.985

finish replica_cell
quit -noprompt
