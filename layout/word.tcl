# ==============================================================================
# word.tcl          A word or the replica: 16 cells and ml_sense
# ==============================================================================

source [file join [file dirname [info script]] common.tcl]

set kind $env(ROW)
set top  [expr {$kind eq "tcam" ? "word" : "replica"}]
set row  ${kind}_row
set bits 16
set H    $cell_height
set edge [expr {$bits * $cell_width}]

# ------------------------------------------------------------------------------
# Ports, in the order of the word and replica subcircuits
# ------------------------------------------------------------------------------
set columns_word {}
foreach name {SL SLB BLX BLXB BLY BLYB} {
    for {set bit 0} {$bit < $bits} {incr bit} { lappend columns_word $name$bit }
}
set ports(tcam) [concat {VDDML VDD VSS ML WL} $columns_word \
                        {REF EVAL MLRST OLE MCLR VBP VBC VBS MATCH CMP}]
set ports(replica) {ML REF EVAL MLRST OLE MCLR VBP VBC VBS TRIP VDDML VDD VSS}

# The replica's comparator output is its trip line; its latch output stays
# inside.
set sense_name(TRIP) CMP

# ------------------------------------------------------------------------------
# Sense amplifier port shapes, read from the labels of its .mag file
# ------------------------------------------------------------------------------
set file [open ml_sense.mag]
set unit 0.01
while {[gets $file line] >= 0} {
    if {[lindex $line 0] eq "magscale"} {
        set unit [expr {0.01 * [lindex $line 1] / [lindex $line 2]}]
    }
    if {[lindex $line 0] ne "rlabel" || [lindex $line 1] ne "metal3"} { continue }
    lassign [lrange $line 2 5] x1 y1 x2 y2
    set shape([lindex $line end]) [list [expr {$x1 * $unit}] [expr {$y1 * $unit}] \
                                        [expr {$x2 * $unit}] [expr {$y2 * $unit}]]
}
close $file


# ------------------------------------------------------------------------------
# The row, then ml_sense abutting its right edge on the rails and ML
# ------------------------------------------------------------------------------
load $top -silent
box values 0 0 0 0
getcell $row child 0 0 parent 0 0
identify cells
box values [um $edge] 0 [um $edge] 0
getcell ml_sense child 0 0 parent [um $edge] 0
identify sense
set width [lindex [box values] 2]

# ------------------------------------------------------------------------------
# Ports on metal of the top cell
# ------------------------------------------------------------------------------
proc sense_pin {port name} {
    global shape edge
    lassign $shape($name) x1 y1 x2 y2
    pin $port m3 [expr {$edge + $x1}] $y1 [expr {$edge + $x2}] $y2
}

foreach port $ports($kind) {
    if {$port eq "VDD"} {
        pin VDD m1 0 4.11 $width $H
    } elseif {$port eq "VSS"} {
        pin VSS m1 0 0 $width 0.30
    } elseif {$port eq "ML"} {
        pin ML m2 0 1.775 $edge 1.985
    } elseif {$port eq "WL"} {
        pin WL m2 0 1.005 $edge 1.215
    } elseif {[info exists shape($port)]} {
        sense_pin $port $port
    } elseif {[info exists sense_name($port)]} {
        sense_pin $port $sense_name($port)
    } else {
        regexp {^([A-Z]+)([0-9]+)$} $port all name bit
        set x [expr {$bit * $cell_width + [dict get $columns $name]}]
        pin $port m3 [expr {$x - 0.10}] 0 [expr {$x + 0.10}] $H
    }
}

finish $top
quit -noprompt
