# ==============================================================================
# ml_sense.tcl      Match-line source, comparator and output latch
# ==============================================================================

source [file join [file dirname [info script]] common.tcl]

# ------------------------------------------------------------------------------
# Devices, as in the ml_sense schematic
# ------------------------------------------------------------------------------
# Widths and lengths in um. Instances of the small gates are flattened with
# their schematic names. A device wider than the finger limit is folded.
#  name        type  w      l      drain    gate     source   body
set devices {
   MSRC        p     7.2    1      NCAS     VBP      VDDML    VDDML
   MCAS        p     7.2    0.3    NSTEER   VBC      NCAS     NCAS
   MON         p     1.2    0.13   ML       GON      NSTEER   NSTEER
   MOFF        p     1.2    0.13   VSS      GOFF     NSTEER   NSTEER
   MRST        n     0.15   0.6    ML       MLRST    VSS      VSS
   MGONP       p     0.22   0.5    GON      EVAL     VDD      VDD
   MGONN       n     1      0.13   GON      EVAL     VSS      VSS
   XEVB.MP     p     0.6    0.13   EVALB    EVAL     VDD      VDD
   XEVB.MN     n     0.3    0.13   EVALB    EVAL     VSS      VSS
   MGOFFP      p     0.3    0.13   GOFF     EVALB    VDD      VDD
   MGOFFN      n     1      0.13   GOFF     EVALB    VSS      VSS
   MPT         p     3.2    1      NPT      VBS      VDDML    VDDML
   MPML        p     1.5    0.3    PM       ML       NPT      NPT
   MPREF       p     1.5    0.3    PA       REF      NPT      NPT
   MPMD        n     0.6    0.3    PM       PM       VSS      VSS
   MPMO        n     0.6    0.3    PA       PM       VSS      VSS
   MCVS        p     0.15   0.6    NCV      VSS      VDD      VDD
   MCVP        p     0.15   0.13   CVN      PA       NCV      VDD
   MCVN        n     0.8    0.13   CVN      PA       VSS      VSS
   MCMPP       p     2      0.13   CMP      CVN      VDD      VDD
   MCMPN       n     1      0.13   CMP      CVN      VSS      VSS
   MUPN        n     1      0.13   UPB      OLE      CMP      VSS
   MUPP        p     0.3    0.13   UPB      OLE      VDD      VDD
   MDP         p     2.5    0.13   DL       UPB      VDD      VDD
   MDN2        n     1.5    0.13   DL       OLE      NDN      VSS
   MDN1        n     1.5    0.13   NDN      CMP      VSS      VSS
   MOUTP       p     3      0.13   MATCH    DL       VDD      VDD
   MOUTN       n     2      0.13   MATCH    DL       VSS      VSS
   MCLRPB      p     0.6    0.13   NCLR     MCLR     VDD      VDD
   MCLRPA      p     0.6    0.13   NQ       DL       NCLR     VDD
   MCLRNA      n     0.3    0.13   NQ       DL       VSS      VSS
   MCLRNB      n     0.3    0.13   NQ       MCLR     VSS      VSS
   XQB.MP      p     0.6    0.13   QB       NQ       VDD      VDD
   XQB.MN      n     0.3    0.13   QB       NQ       VSS      VSS
   MFBN        n     0.15   0.13   QB       UPB      DL       VSS
   MFBP        p     0.15   0.13   DL       OLE      QB       VDD
}

# Preamplifier input pair, drawn common-centroid between dummies
set pair {MPML MPREF}

# Order of placement from the row edge. The match-line source keeps this
# orientation (vertical gates, source on the left) because its ladder copy in
# the bias block is drawn the same way on the same VBP line.
set order {
   MGONP XEVB.MP MGOFFP
   MGONN XEVB.MN MGOFFN MRST
   MOFF MON
   MCAS
   MSRC MPT
   pair
   MPMD MPMO MCVN MCMPN
   MCVP MCMPP MCVS MUPP MDP
   MUPN MDN2 MDN1 MFBN MCLRNB MCLRNA XQB.MN MOUTN
   MFBP MCLRPB MCLRPA XQB.MP MOUTP
}

# Lines that run through the column on metal 3, and outputs on metal 3 stubs
set columns_in  {VDDML REF VBP VBC VBS EVAL MLRST OLE MCLR}
set columns_out {MATCH CMP}

# ------------------------------------------------------------------------------
# Drawing rules (um)
# ------------------------------------------------------------------------------
set finger_max   2.4 ;# tallest finger that fits under a well kept off the edge
set strip_gate   0.22 ;# strip centre to gate edge; clears dogbone pads by 0.07
set pad_lane     0.25 ;# gate pad lane centre to diffusion edge
set space        0.18 ;# metal 1 and poly
set ndiff_bottom 0.66
set pdiff_top    3.49
set well_bottom  0.57
set well_top     3.80 ;# half the 1.8 well spacing from the mirrored row above
set well_space   1.80
set well_enclose 0.31
set tap_enclose  0.24
set tracks       {0.645 1.055 1.465 1.88 2.295 2.705 3.115 3.525}
set ml_track     1.88
set rail_low     0.30
set rail_high    4.11

set H $cell_height

load ml_sense -silent

# ------------------------------------------------------------------------------
# Groups: one diffusion each, with strip nets and gate nets
# ------------------------------------------------------------------------------
foreach {name type w l drain gate source body} $devices {
    set device($name) [list $type $w $l $drain $gate $source $body]
}

proc fold {name} {
    global device finger_max
    lassign $device($name) type w l drain gate source body
    set fingers [expr {int(ceil($w / $finger_max - 1e-6))}]
    set strips [list $source]
    set gates {}
    for {set i 0} {$i < $fingers} {incr i} {
        lappend gates $gate
        lappend strips [expr {$i % 2 ? $source : $drain}]
    }
    return [list $type [expr {double($w) / $fingers}] $l $strips $gates $body]
}

# Each side is four fingers in two units (A A B B B B A A), so that the
# outer strips are the common source; the dummies beyond them tie gate and
# both strips to that source, which keeps them off and out of the netlist.
proc centroid {a b} {
    global device
    lassign $device($a) type w l drain_a gate_a source body
    lassign $device($b) type_b w_b l_b drain_b gate_b
    if {$w != $w_b || $l != $l_b} { error "pair $a $b differs in size" }
    set s $source
    set strips [list $s $s $drain_a $s $drain_b $s $drain_b $s $drain_a $s $s]
    set gates  [list dummy $gate_a $gate_a $gate_b $gate_b $gate_b $gate_b $gate_a $gate_a dummy]
    return [list $type [expr {$w / 4.0}] $l $strips $gates $body]
}

set groups {}
foreach name $order {
    if {$name eq "pair"} {
        lappend groups [concat pair [centroid {*}$pair]]
    } else {
        lappend groups [concat $name [fold $name]]
    }
}

# ------------------------------------------------------------------------------
# Placement and drawing of the devices
# ------------------------------------------------------------------------------
# Every strip, gate pad and well tap owns a vertical metal 1 lane, so it can
# reach any track above or below it without crossing another lane.
set lanes {}
proc lane {net x low high {contact ""} {c0 0} {c1 0}} {
    global lanes
    lappend lanes [list $net $x $low $high $contact $c0 $c1]
}

# Contacts are drawn after routing, split around the vias that land on them
# so that no via sits on a contact.
proc pieces {c0 c1 vias} {
    set parts [list [list $c0 $c1]]
    foreach y $vias {
        set next {}
        foreach part $parts {
            lassign $part a b
            if {$y + 0.12 <= $a || $y - 0.12 >= $b} {
                lappend next $part
                continue
            }
            if {$y - 0.12 - $a >= 0.16} { lappend next [list $a [expr {$y - 0.12}]] }
            if {$b - $y - 0.12 >= 0.16} { lappend next [list [expr {$y + 0.12}] $b] }
        }
        set parts $next
    }
    return $parts
}

proc draw_tap {net x} {
    global pdiff_top
    set top $pdiff_top
    rect nsd $x [expr {$top - 0.49}] [expr {$x + 0.30}] $top
    rect m1  [expr {$x + 0.04}] [expr {$top - 0.47}] [expr {$x + 0.26}] [expr {$top - 0.02}]
    lane $net [expr {$x + 0.15}] [expr {$top - 0.47}] [expr {$top - 0.02}] \
        nsc [expr {$top - 0.42}] [expr {$top - 0.07}]
}

# Draws one group with its diffusion starting at x; returns its right extent.
proc draw_group {x type h l strips gates} {
    global strip_gate pad_lane ndiff_bottom pdiff_top
    set pitch [expr {2 * $strip_gate + $l}]
    set diff  [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set cont  [expr {$type eq "n" ? "ndc" : "pdc"}]
    set sd_h  [expr {max($h, 0.30)}]
    set nets  [lsearch -all -inline -not -exact [lsort -unique $gates] dummy]

    # a second gate net moves the diffusion off the rail to make room for
    # its bar and pad
    set shift [expr {[llength $nets] > 1}]
    if {$type eq "n"} {
        set mid [expr {$ndiff_bottom + 0.46 * $shift + $sd_h / 2.0}]
    } else {
        set mid [expr {$pdiff_top - 0.20 * $shift - $sd_h / 2.0}]
    }
    set ch0 [expr {$mid - $h / 2.0}]
    set ch1 [expr {$mid + $h / 2.0}]
    set sd0 [expr {$mid - $sd_h / 2.0}]
    set sd1 [expr {$mid + $sd_h / 2.0}]
    set count [llength $gates]
    set right [expr {$x + 0.30 + $count * $pitch}]

    # diffusion, with dogbone pads under narrow channels
    rect $diff $x $ch0 $right $ch1
    for {set k 0} {$k <= $count} {incr k} {
        set sx [expr {$x + 0.15 + $k * $pitch}]
        rect $diff [expr {$sx - 0.15}] $sd0 [expr {$sx + 0.15}] $sd1
        rect m1    [expr {$sx - 0.11}] [expr {$sd0 + 0.02}] [expr {$sx + 0.11}] [expr {$sd1 - 0.02}]
        lane [lindex $strips $k] $sx [expr {$sd0 + 0.02}] [expr {$sd1 - 0.02}] \
            $cont [expr {$sd0 + 0.07}] [expr {$sd1 - 0.07}]
    }

    # gate lines: the first net joins on the bar nearer the channel ends of
    # its type, a second net on the far bar with its pad on the right
    set first [lindex [lsearch -all -inline -not -exact $gates dummy] 0]
    set sides [expr {$type eq "n" ? {top bottom} : {bottom top}}]
    set offset [expr {[llength $nets] > 1 ? 0.36 : 0.07}]
    set edge [expr {max(0, ($sd_h - $h) / 2.0)}]
    set extent $right
    foreach net [concat [list $first] [lsearch -all -inline -not -exact $nets $first]] side $sides {
        if {$net eq ""} { continue }
        if {$side eq "top"} {
            set b0 [expr {$ch1 + max($offset, $edge + 0.07)}]
        } else {
            set b0 [expr {$ch0 - max($offset, $edge + 0.07) - 0.30}]
        }
        set b1 [expr {$b0 + 0.30}]
        set bc [expr {$b0 + 0.15}]
        if {$net eq $first} {
            set pad [expr {$x - $pad_lane}]
        } else {
            set pad [expr {$right + $pad_lane}]
            set extent [expr {$pad + 0.15}]
        }
        set low  $pad
        set high $pad
        for {set i 0} {$i < $count} {incr i} {
            if {[lindex $gates $i] ne $net} { continue }
            set g0 [expr {$x + 0.15 + $i * $pitch + $strip_gate}]
            set g1 [expr {$g0 + $l}]
            set low  [expr {min($low, $g0)}]
            set high [expr {max($high, $g1)}]
            rect poly $g0 [expr {min($ch0 - 0.18, $b0)}] $g1 [expr {max($ch1 + 0.18, $b1)}]
        }
        rect poly [expr {min($low, $pad - 0.15)}] $b0 [expr {max($high, $pad + 0.15)}] $b1
        set bar($side) [list [expr {min($low, $pad - 0.15)}] [expr {max($high, $pad + 0.15)}] $b0 $b1]
        rect m1   [expr {$pad - 0.11}] [expr {$bc - 0.13}] [expr {$pad + 0.11}] [expr {$bc + 0.13}]
        lane $net $pad [expr {$bc - 0.13}] [expr {$bc + 0.13}] pc [expr {$bc - 0.08}] [expr {$bc + 0.08}]
    }


    # dummies turn to the side where no bar passes them and join their strip
    for {set i 0} {$i < $count} {incr i} {
        if {[lindex $gates $i] ne "dummy"} { continue }
        set g0 [expr {$x + 0.15 + $i * $pitch + $strip_gate}]
        set g1 [expr {$g0 + $l}]
        set gc [expr {($g0 + $g1) / 2.0}]
        set k  [expr {$i < $count / 2 ? $i : $i + 1}]
        set sx [expr {$x + 0.15 + $k * $pitch}]
        foreach side {top bottom} {
            if {[info exists bar($side)]} {
                lassign $bar($side) lo hi
                if {$g1 + 0.18 > $lo && $g0 - 0.18 < $hi} { continue }
            }
            if {$side eq "top"} {
                set b0 [expr {$ch1 + max($offset, $edge + 0.07)}]
            } else {
                set b0 [expr {$ch0 - max($offset, $edge + 0.07) - 0.30}]
            }
            set bc [expr {$b0 + 0.15}]
            rect poly $g0 [expr {min($ch0 - 0.18, $b0)}] $g1 [expr {max($ch1 + 0.18, $b0 + 0.30)}]
            rect poly [expr {min($g0, $gc - 0.15)}] $b0 [expr {max($g1, $gc + 0.15)}] [expr {$b0 + 0.30}]
            rect pc   [expr {$gc - 0.08}] [expr {$bc - 0.08}] [expr {$gc + 0.08}] [expr {$bc + 0.08}]
            if {$sx < $gc} {
                rect m1 [expr {$sx - 0.11}] [expr {$bc - 0.13}] [expr {$gc + 0.08}] [expr {$bc + 0.13}]
            } else {
                rect m1 [expr {$gc - 0.08}] [expr {$bc - 0.13}] [expr {$sx + 0.11}] [expr {$bc + 0.13}]
            }
            lane [lindex $strips $k] $sx [expr {$bc - 0.13}] [expr {$bc + 0.13}]
            break
        }
    }
    return $extent
}

# Wells open and close along the row. The row's own well (VDD) reaches 0.11
# into this cell above 2.70.
set well_net   VDD
set well_left  -0.11
set well_right 0.11
set well_open  0
set last_right 0.40
set ndiff_right -1.0

proc close_well {} {
    global well_open well_net well_left well_right well_bottom well_top
    if {$well_open} {
        rect nwell $well_left $well_bottom $well_right $well_top
        set well_open 0
    }
}

foreach group $groups {
    lassign $group name type h l strips gates body
    set pitch [expr {2 * $strip_gate + $l}]
    set width [expr {0.30 + [llength $gates] * $pitch}]
    set x [expr {$last_right + $space + $pad_lane + 0.15}]

    if {$type eq "n"} {
        set x [expr {max($x, $well_right + $well_enclose)}]
        close_well
    } else {
        if {!$well_open || $well_net ne $body} {
            close_well
            set gap [expr {$well_net eq $body ? 0.62 : $well_space}]
            set tap [expr {max($last_right + $space,
                               $well_right + $gap + $tap_enclose,
                               $ndiff_right + $well_enclose + $tap_enclose)}]
            draw_tap $body $tap
            set well_net   $body
            set well_left  [expr {$tap - $tap_enclose}]
            set well_open  1
            set last_right [expr {$tap + 0.30}]
            set x [expr {max($x, $last_right + $space + $pad_lane + 0.15)}]
        }
    }

    puts [format "  %-9s x %6.2f" $name $x]
    set last_right [draw_group $x $type $h $l $strips $gates]
    set right [expr {$x + $width}]
    if {$type eq "n"} {
        set ndiff_right $right
    } else {
        set well_right [expr {$right + $well_enclose}]
    }
}
close_well
set W [expr {ceil((max($last_right, $well_right) + 0.60) * 10) / 10.0}]

# ------------------------------------------------------------------------------
# Rails and substrate taps
# ------------------------------------------------------------------------------
rect psd 0 0 $W 0.30
for {set x 0.46} {$x < $W - 0.3} {set x [expr {$x + 1.38}]} {
    rect psd [expr {$x - 0.15}] 0.30 [expr {$x + 0.15}] 0.32
    rect psc [expr {$x - 0.08}] 0.09 [expr {$x + 0.08}] 0.25
}
rect m1 0 0 $W $rail_low
rect m1 0 $rail_high $W $H

# ------------------------------------------------------------------------------
# Routing: a metal 2 track per net, metal 3 for the column lines
# ------------------------------------------------------------------------------
foreach entry $lanes {
    lassign $entry net x low high
    lappend pins($net) $x
}

# column lines sit near the middle of their pins, 0.42 apart
set column_x {}
foreach net [concat $columns_in $columns_out] {
    if {![info exists pins($net)]} { error "no device on $net" }
    set xs [lsort -real $pins($net)]
    set middle [lindex $xs [expr {[llength $xs] / 2}]]
    for {set step 1} {$step < 200} {incr step} {
        set want [expr {$middle + ($step % 2 ? 1 : -1) * ($step / 2) * 0.15}]
        set clear 1
        foreach x $xs { if {abs($want - $x) < 0.25} { set clear 0 } }
        foreach x $column_x { if {abs($want - $x) < 0.41} { set clear 0 } }
        if {$clear && $want > 0.5} { break }
    }
    dict set column $net $want
    lappend column_x $want
}

# Each net is given the free track that needs the least lane metal.
set busy {}
foreach net [array names pins] {
    if {$net in {VDD VSS}} { continue }
    set xs $pins($net)
    if {[llength $xs] < 2 && ![dict exists $column $net]} { continue }
    set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
    set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]

    # Magic's area rule counts the end of a track beyond a via2 on its own,
    # so that end is made long enough to pass alone.
    if {[dict exists $column $net]} {
        set x [dict get $column $net]
        if {$x - 0.15 < $x0} { set x0 [expr {$x - 0.85}] }
        if {$x + 0.15 > $x1} { set x1 [expr {$x + 0.85}] }
    }
    if {$x1 - $x0 < 0.70} { set x1 [expr {$x0 + 0.70}] }
    if {$net eq "ML"} { set x0 0 }
    lappend spans [list $net $x0 $x1]
}
set spans [lsort -real -index 1 $spans]
set ml [lsearch -index 0 -inline $spans ML]
set spans [concat [list $ml] [lsearch -all -inline -not -index 0 $spans ML]]

foreach span $spans {
    lassign $span net x0 x1
    set best ""
    set cost 1e9
    foreach y $tracks {
        if {$net eq "ML" && $y != $ml_track} { continue }
        set free 1
        foreach used $busy {
            lassign $used uy ux0 ux1
            if {$uy == $y && $x0 < $ux1 + 0.21 && $x1 > $ux0 - 0.21} { set free 0 }
        }
        if {!$free} { continue }
        set length 0
        foreach entry $lanes {
            lassign $entry lnet lx low high contact c0 c1
            if {$lnet ne $net} { continue }
            if {$contact ni {"" pc} && [llength [pieces $c0 $c1 [list $y]]] == 0} {
                set length 1e9
            }
            if {$y < $low}  { set length [expr {$length + $low - $y}] }
            if {$y > $high} { set length [expr {$length + $y - $high}] }
        }
        if {$length < $cost} { set cost $length; set best $y }
    }
    if {$best eq "" || $cost >= 1e9} { error "no free track for $net from $x0 to $x1" }
    lappend busy [list $best $x0 $x1]
    set track($net) $best
    set half [expr {$net eq "ML" ? 0.105 : 0.10}]
    rect m2 $x0 [expr {$best - $half}] $x1 [expr {$best + $half}]
}

# lanes down to their tracks, or into the rails
foreach entry $lanes {
    lassign $entry net x low high contact c0 c1
    set vias {}
    if {[info exists track($net)]} { set vias [list $track($net)] }
    set parts [pieces $c0 $c1 $vias]

    # a gate pad under its own via moves along the lane on a poly tab
    if {$contact eq "pc" && [llength $parts] == 0} {
        set y [lindex $vias 0]
        set centre [expr {($c0 + $c1) / 2.0}]
        set moved [expr {$y > $centre ? $y - 0.36 : $y + 0.36}]
        rect poly [expr {$x - 0.15}] [expr {min($centre, $moved) - 0.15}] \
                  [expr {$x + 0.15}] [expr {max($centre, $moved) + 0.15}]
        rect m1   [expr {$x - 0.11}] [expr {min($centre, $moved) - 0.13}] \
                  [expr {$x + 0.11}] [expr {max($centre, $moved) + 0.13}]
        set parts [list [list [expr {$moved - 0.08}] [expr {$moved + 0.08}]]]
    }
    foreach part $parts {
        if {$contact ne ""} {
            rect $contact [expr {$x - 0.08}] [lindex $part 0] [expr {$x + 0.08}] [lindex $part 1]
        }
    }
    if {$net eq "VSS"} {
        rect m1 [expr {$x - 0.11}] 0 [expr {$x + 0.11}] $high
    } elseif {$net eq "VDD"} {
        rect m1 [expr {$x - 0.11}] $low [expr {$x + 0.11}] $H
    } elseif {[info exists track($net)]} {
        set y $track($net)
        set low  [expr {min($low, $y - 0.15)}]
        set high [expr {max($high, $y + 0.15)}]
        if {$high - $low < 0.42} { set high [expr {$low + 0.42}] }
        rect m1   [expr {$x - 0.11}] $low [expr {$x + 0.11}] $high
        rect via1 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
    }
}

# column lines with their vias to the tracks
foreach net [concat $columns_in $columns_out] {
    set x [dict get $column $net]
    set y $track($net)
    rect via2 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
foreach net {ML REF EVAL MLRST OLE MCLR VBP VBC VBS MATCH CMP VDDML VDD VSS} {
    if {$net eq "ML"} {
        pin ML m2 0 [expr {$ml_track - 0.105}] 0.40 [expr {$ml_track + 0.105}]
    } elseif {$net eq "VDD"} {
        pin VDD m1 0 $rail_high $W $H
    } elseif {$net eq "VSS"} {
        pin VSS m1 0 0 $W $rail_low
    } elseif {$net in $columns_out} {
        set x [dict get $column $net]
        pin $net m3 [expr {$x - 0.10}] 0.40 [expr {$x + 0.10}] [expr {$H - 0.40}]
    } else {
        set x [dict get $column $net]
        pin $net m3 [expr {$x - 0.10}] 0 [expr {$x + 0.10}] $H
    }
}

puts "ml_sense: width $W"
finish ml_sense
quit -noprompt
