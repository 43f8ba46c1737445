# Pixel column of the row slice

if {![namespace exists ::tracks]} {
    source [file join [file dirname [info script]] tracks.tcl]
}

namespace eval pixel {
    # Via x offsets into the vo tracks: left gate, own output, right gate
    variable tap_vl 5.5
    variable tap_vo 18.7
    variable tap_vr 15.7

    # Shield opening over the photodiode, relative to the column origin.
    # The photo area is 3 um square at (15, 69.065). The margin of 2.5 um covers light that
    # arrives obliquely on the tilted sensor and stays inside the inner guard ring.
    variable opening {11.0 65.065 19.0 73.065}

    # Power-down devices, w and l in um
    variable load_cut {0.42 1}
    variable amplifier_cut {0.42 1}
    variable amplifier_dummy {1 2}
    variable tail_cut {1 0.5}
    variable input_dummy {1 0.4}

    # Charge dummy on node a, w and l in um
    variable node_dummy {0.74 0.35}

    variable x0 0
    variable y0 0
    variable index 1
}

# Round to the 5 nm grid
proc pixel::grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

# Paint a rectangle given in column coordinates
proc pixel::rect {layer x1 y1 x2 y2} {
    variable x0
    variable y0
    box [grid [expr {$x0 + $x1}]]um [grid [expr {$y0 + $y1}]]um \
        [grid [expr {$x0 + $x2}]]um [grid [expr {$y0 + $y2}]]um
    paint $layer
}

# Paint a square centred on a point
proc pixel::square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Horizontal and vertical wires of a given width
proc pixel::hwire {layer y x1 x2 {width 0.23}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc pixel::vwire {layer x y1 y2 {width 0.23}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Vias with their landing pads
proc pixel::mcon {x y} {
    square li $x $y 0.25
    square m1 $x $y 0.29
    square mcon $x $y 0.17
}

proc pixel::via1 {x y} {
    square m1 $x $y 0.32
    square m2 $x $y 0.32
    square via1 $x $y 0.26
}

proc pixel::via2 {x y} {
    square m2 $x $y 0.4
    square m3 $x $y 0.4
    square via2 $x $y 0.28
}

proc pixel::via3 {x y} {
    square m3 $x $y 0.44
    square m4 $x $y 0.44
    square via3 $x $y 0.32
}

# Place a kit device with its diffusion centred on (x, y).
# A device with its gate contact on one side only has its diffusion off the cell centre.
proc pixel::device {name type x y args} {
    variable x0
    variable y0
    variable index
    set instance ${name}_$index
    box 0 0 0 0
    magic::gencell sky130::$type $instance guard 0 {*}$args
    set shift [expr {[string match *pfet* $type] ? 0.18 : 0.155}]
    set top [expr {[dict exists $args topc] ? [dict get $args topc] : 1}]
    set bottom [expr {[dict exists $args botc] ? [dict get $args botc] : 1}]
    if {$top && !$bottom} {
        set y [expr {$y + $shift}]
    } elseif {$bottom && !$top} {
        set y [expr {$y - $shift}]
    }
    select cell $instance
    set bounds [box values]
    set dx [grid [expr {$x0 + $x - ([lindex $bounds 0] + [lindex $bounds 2]) / 2.0}]]
    set dy [grid [expr {$y0 + $y - ([lindex $bounds 1] + [lindex $bounds 3]) / 2.0}]]
    if {$dx > 0} { move e ${dx}um } elseif {$dx < 0} { move w [expr {-$dx}]um }
    if {$dy > 0} { move n ${dy}um } elseif {$dy < 0} { move s [expr {-$dy}]um }
    select clear
}

# Put a label on metal 1 at a point
proc pixel::label_net {name x y {layer m1}} {
    variable x0
    variable y0
    box [grid [expr {$x0 + $x}]]um [grid [expr {$y0 + $y}]]um \
        [grid [expr {$x0 + $x}]]um [grid [expr {$y0 + $y}]]um
    label $name center $layer
}

# Photodiode, its rings and the pd wire
proc pixel::photodiode {} {
    variable index
    device photodiode sky130_fd_pr__photodiode 15.0 69.065

    # Bring the cathode out of the centre contact
    mcon 15.0 69.065
    vwire m1 15.0 57.6 69.065 0.17
    label_net pd$index 15.0 61.0

    # Cover the inner edge of the deep n-well ring with n-well, which the generator leaves bare
    rect nwell 6.2 60.265 23.8 62.665
    rect nwell 6.2 75.465 23.8 77.865
    rect nwell 6.2 60.265 8.6 77.865
    rect nwell 21.4 60.265 23.8 77.865

    # Tie the p+ ring to the bottom plates of C1
    mcon 6.0 58.595
    hwire m1 58.595 6.0 6.6
    via1 6.6 58.595
    hwire m2 58.595 6.6 7.2 0.32
    via2 7.2 58.595
    vwire m3 7.2 52.5 58.8 0.5

    # Tie the n guard ring to vdda down the left edge
    mcon 5.515 59.58
    hwire m1 59.58 0.5 5.515
    via1 0.5 59.58
    vwire m2 0.5 18.79 59.58 0.32
    via1 0.5 50.625
}

# Feedback pair under the photodiode
proc pixel::feedback {} {
    # Feedback pair, gates facing each other across the vf plate
    device feedback_2 sky130_fd_pr__nfet_01v8_lvt 9.3 56.0 w 2 l 16 topc 0 botc 1
    device feedback_1 sky130_fd_pr__nfet_01v8_lvt 9.3 52.4 w 2 l 16 topc 1 botc 0

    # End the vf plate at the pair's drains, so node a can pass down beside the T-switch well
    rect m1 1.45 53.56 17.9 54.84

    # Join the pair at its left end outside the vf plate
    rect m1 0.4 55.8 1.27 56.2
    rect m1 0.4 52.2 1.27 52.6
    vwire m1 0.515 52.2 56.2

    # Drain of feedback_1 to the well tap below
    rect m1 17.33 50.45 17.56 51.4
}

# Amplifier with its dummy above it, and the cut and cascode below its drain.
# Every device here lies right of the vf plate on metal 4.
proc pixel::amplifier {} {
    variable amplifier_cut
    variable amplifier_dummy

    # Amplifier, its gate on pd
    device amplifier sky130_fd_pr__nfet_01v8 24.7 57.0 w 1 l 9 topc 0 botc 1
    rect m1 17.33 56.11 20.3 56.34
    rect m1 17.33 57.0 17.56 57.83
    rect m1 14.915 57.6 17.56 57.83

    # Amplifier source up to the p+ ring of the photodiode
    rect m1 19.94 57.5 20.17 58.755
    mcon 20.055 58.595

    # Dummy right of the photodiode, its gate poly joined to the amplifier gate
    lassign $amplifier_dummy w l
    set x [expr {26.39 + $l / 2.0}]
    set low 57.77
    set high [expr {$low + $w}]
    device amplifier_dummy sky130_fd_pr__nfet_01v8 $x [expr {$low + $w / 2.0}] w $w l $l topc 0 botc 0
    rect poly [expr {$x - $l / 2.0}] 57.55 [expr {$x + $l / 2.0}] [expr {$low + 0.05}]

    # Both dummy diffusions to the asleep trunk
    set line [expr {$high + 0.645}]
    foreach side {-1 1} {
        vwire m1 [expr {$x + $side * ($l / 2.0 + 0.145)}] $low [expr {$line + 0.115}]
    }
    hwire m1 $line [expr {$x - $l / 2.0 - 0.26}] 29.46
    via1 29.3 $line
    vwire m2 29.3 18.79 $line 0.3

    # Cut under the amplifier drain, its gate on the awake trunk
    lassign $amplifier_cut w l
    set x [expr {29.2 - $l / 2.0}]
    set high 54.6
    set low [expr {$high - $w}]
    device amplifier_cut sky130_fd_pr__nfet_01v8 $x [expr {$high - $w / 2.0}] w $w l $l topc 1 botc 0
    set gate [expr {$high + 0.275}]
    via1 $x $gate
    hwire m2 $gate 28.6 $x 0.32
    vwire m2 28.6 18.79 $gate 0.3

    # Cut drain up to the amplifier drain
    rect m1 29.23 $low 29.73 $high
    rect m1 29.5 $low 29.73 57.0
    rect m1 29.23 56.5 29.73 57.0

    # Cascode under the cut
    set cascode [expr {$low - 1.48}]
    device cascode sky130_fd_pr__nfet_01v8 27.9 $cascode w 1 l 2 topc 0 botc 1
    via1 27.9 [expr {$cascode - 0.775}]
    vwire m2 27.9 18.79 [expr {$cascode - 0.775}] 0.3

    # Cascode source over to the cut source
    set bridge [expr {$low - 0.345}]
    set source [expr {$x - $l / 2.0 - 0.145}]
    rect m1 [expr {$source - 0.115}] [expr {$bridge - 0.115}] 29.16 [expr {$bridge + 0.115}]
    rect m1 [expr {$source - 0.115}] $bridge [expr {$source + 0.115}] $low
    rect m1 28.93 $cascode 29.16 $bridge

    # Cascode drain down to the vo line
    rect m1 26.4 [expr {$cascode - 0.5}] 26.87 $cascode
    rect m1 26.4 50.8 26.63 $cascode
}

# T-switch. S_b and its dummy share one p diffusion in a well of their own, with the
# cancelling diode beside them, all three drawn in one row with their vf sides facing right.
# From the left the diffusion holds node a, the node-a dummy gate, node a, the S_b gate, vf,
# the dummy gate and vf. S_c stands alone below the feedback pair, between vo and node a.
proc pixel::tswitch {} {
    variable node_dummy
    set left 20.0
    set top 54.5

    # The two vf diffusions are drawn long, 0.92 and 0.68 um2, so that the p+ on vf matches the
    # netlist's junctions and balances the cancelling diode.
    set dummy [expr {$left + 2.58}]
    set right [expr {$dummy + 0.35 + 1.62}]

    # Diffusion, 0.84 um tall around S_b: 0.29 um on node a for its contact, the 0.35 um gate,
    # and 0.25 um on vf, the least source and drain length (poly.7), over the whole width
    rect pdiff $left [expr {$top - 0.42}] $right $top
    rect pdiff $left [expr {$top - 0.84}] [expr {$left + 0.89}] $top

    # Gates with their contacts below: S_b on sb_n, the dummy on sb.
    # The contacts sit 0.245 um below the diffusion, the spacing that the p implant around it needs.
    foreach {low width} [list [expr {$left + 0.29}] 0.84 $dummy 0.42] {
        set high [expr {$low + 0.35}]
        set x [expr {$low + 0.175}]
        rect poly $low [expr {$top - 1.335}] $high [expr {$top + 0.13}]
        rect pfetlvt $low [expr {$top - $width}] $high $top
        square pc $x [expr {$top - 1.17}] 0.17
        rect li [expr {$x - 0.085}] [expr {$top - 1.335}] [expr {$x + 0.085}] [expr {$top - 1.005}]
        mcon $x [expr {$top - 1.17}]
        via1 $x [expr {$top - 1.17}]
        vwire m2 $x 18.79 [expr {$top - 1.17}] 0.3
    }

    # Node-a dummy left of S_b on the same node-a diffusion, its gate contact beside that of S_b.
    # Its gate stands 0.08 um off the S_b diffusion, so the step between the two widths keeps the
    # poly spacing to diffusion. A dummy wider than S_b would bring the well too near the
    # photodiode's deep n-well above, or its diffusion too near the S_b gate contact below.
    lassign $node_dummy w l
    if {$w > 0.84} {
        error "pixel: the node-a dummy must be no wider than S_b (0.84 um), not $w um"
    }
    set high [expr {$left - 0.08}]
    set low [expr {$high - $l}]
    set outer [expr {$low - 0.29}]
    set x [expr {$low + $l / 2.0}]
    set gate [expr {$top - 1.17}]
    rect pdiff $outer [expr {$top - $w}] $left $top
    rect poly $low [expr {$gate - 0.165}] $high [expr {$top + 0.13}]
    rect pfetlvt $low [expr {$top - $w}] $high $top
    square pc $x $gate 0.17
    rect li [expr {$x - 0.085}] [expr {$gate - 0.165}] [expr {$x + 0.085}] [expr {$gate + 0.165}]
    mcon $x $gate

    # Link the node-a dummy gate to the sb gate contact on metal 1 below the T-switch row.
    # The link stays under the grounded metal-3 fill, away from every vf diffusion.
    set link [expr {$gate - 0.43}]
    vwire m1 $x $link $gate
    hwire m1 $link $x [expr {$dummy + 0.175}]
    vwire m1 [expr {$dummy + 0.175}] $link [expr {$top - 1.17}]

    # Diffusion contacts: node a on both sides of the node-a dummy, then vf on both sides of the
    # dummy, each pair joined on local interconnect
    set row [expr {$top - 0.21}]
    set contact [expr {$outer + 0.145}]
    foreach x [list $contact [expr {$left + 0.145}] [expr {$dummy - 0.14}] [expr {$dummy + 0.49}]] {
        square pdc $x $row 0.17
        rect li [expr {$x - 0.165}] [expr {$row - 0.085}] [expr {$x + 0.165}] [expr {$row + 0.085}]
    }
    foreach x [list $contact [expr {$dummy - 0.14}] [expr {$dummy + 0.49}]] {
        mcon $x $row
    }
    rect li [expr {$contact - 0.165}] [expr {$row - 0.085}] [expr {$left + 0.31}] [expr {$row + 0.085}]
    rect li [expr {$dummy - 0.305}] [expr {$row - 0.085}] [expr {$dummy + 0.655}] [expr {$row + 0.085}]

    # Well, and its tap right of the diffusion up to the vdda line
    rect nwell [expr {$outer - 0.18}] [expr {$top - 1.02}] [expr {$right + 0.85}] [expr {$top + 0.18}]
    set tap [expr {$right + 0.47}]
    rect nsd [expr {$tap - 0.2}] [expr {$top - 0.84}] [expr {$tap + 0.2}] $top
    square nsc $tap [expr {$top - 0.6}] 0.17
    rect li [expr {$tap - 0.085}] [expr {$top - 0.765}] [expr {$tap + 0.085}] [expr {$top + 0.425}]
    mcon $tap [expr {$top + 0.3}]
    via1 $tap [expr {$top + 0.3}]
    hwire m2 [expr {$top + 0.3}] 0.5 $tap 0.3

    # Cancelling diode right of the well, 0.29 um square
    set diode [expr {$right + 1.19}]
    rect ndiode $diode [expr {$top - 0.29}] [expr {$diode + 0.29}] $top
    square ndiodec [expr {$diode + 0.145}] [expr {$top - 0.145}] 0.17
    rect li [expr {$diode + 0.06}] [expr {$top - 0.31}] [expr {$diode + 0.23}] [expr {$top + 0.02}]
    mcon [expr {$diode + 0.145}] [expr {$top - 0.145}]

    # vf from the diffusion and the diode up to the metal-4 plate
    rect m1 [expr {$dummy - 0.285}] [expr {$top - 0.415}] [expr {$diode + 0.29}] [expr {$top - 0.065}]
    via1 23.9 [expr {$top - 0.3}]
    hwire m2 [expr {$top - 0.3}] 23.9 24.4 0.32
    via2 24.4 [expr {$top - 0.3}]
    hwire m3 [expr {$top - 0.3}] 24.4 25.0 0.4
    via3 25.0 [expr {$top - 0.3}]

    # Node a left and down to S_c, clear of the node-a dummy gate contact
    set drop [expr {$outer - 0.18}]
    hwire m1 $row [expr {$drop - 0.115}] $contact 0.29
    vwire m1 $drop 52.685 $row
    hwire m1 52.8 18.595 [expr {$drop + 0.115}]

    # S_c: vo at the bottom, its gate, node a at the top
    rect ndiff 18.5 51.41 18.92 52.335
    rect poly 18.37 51.7 19.8 52.05
    rect nfetlvt 18.5 51.7 18.92 52.05
    square pc 19.635 51.875 0.17
    rect li 19.47 51.79 19.8 51.96
    mcon 19.635 51.875
    foreach y {52.19 51.555} {
        square ndc 18.71 $y 0.17
        rect li 18.625 [expr {$y - 0.165}] 18.795 [expr {$y + 0.165}]
        mcon 18.71 $y
    }
    vwire m1 18.71 52.19 52.915

    # S_c gate out to its trunk
    hwire m1 51.875 19.49 19.9
    via1 19.9 51.875
    vwire m2 19.9 18.79 51.875 0.3

    # Node a to the adaptive element below
    rect m1 17.885 52.075 18.855 52.305
    rect m1 17.885 49.215 18.115 52.305
    rect m1 17.885 49.215 19.99 49.445

    # vo from the bottom contact along the vo line
    rect m1 18.595 50.8 18.825 51.7
    rect m1 18.595 50.8 26.63 51.03

    # Substrate tap beside the switches
    rect psd 22.4 52.3 23.4 52.7
    square psc 22.7 52.5 0.17
    square psc 23.1 52.5 0.17
    rect li 22.535 52.415 23.265 52.585
}

# Adaptive element in its own well on vo
proc pixel::element {} {
    device element sky130_fd_pr__pfet_01v8 21.9 48.8 w 0.42 l 4 topc 1 botc 0
    rect m1 19.64 48.59 19.99 49.445
    rect m1 23.93 48.6 24.75 49.0
    rect m1 24.52 47.95 24.75 51.03

    # Well and its tap
    rect nwell 19.1 47.6 25.9 50.2
    rect nsd 25.0 48.2 25.4 49.6
    square nsc 25.2 48.6 0.17
    square nsc 25.2 49.2 0.17
    rect li 25.115 48.35 25.285 49.45
    mcon 25.2 48.9
    hwire m1 48.9 24.52 25.3
}

# Load pair with its vbp plate and its cut, and the well tap for vdda
proc pixel::loads {} {
    variable load_cut

    # Pair in series from vdda on top down to the cut below
    device load_1 sky130_fd_pr__pfet_01v8 9.3 48.8 w 2 l 16 topc 0 botc 1
    device load_2 sky130_fd_pr__pfet_01v8 9.3 44.9 w 2 l 16 topc 1 botc 0
    rect m1 1.45 46.105 17.0 47.595
    rect m1 17.0 46.4 18.3 47.3

    # Join the pair at its left end
    rect m1 0.4 48.6 1.27 49.0
    rect m1 0.4 44.7 1.27 45.1
    vwire m1 0.515 44.7 49.0

    # Source of load_1 up to the well tap
    rect m1 17.33 49.6 17.56 50.74

    # vbp out to its trunk
    # Keep the trunk 1.7 um clear of the sb line: at 0.2 um it took 29 fF of sb a row, and the fall
    # of sb one cycle before sleep left the held line 13 mV off at the latch.
    hwire m1 46.75 18.3 24.52
    via1 24.52 46.75
    vwire m2 24.52 18.79 46.75 0.3

    # Shield the trunk from the sb line with a metal-2 line on the grounded metal-3 fill.
    # Run it up to the T-switch, so that it screens the vcas trunk from sb too.
    vwire m2 23.66 19.9 53.5 0.3
    foreach y {27.8 36.3 44.8 53.0} {
        via2 23.66 $y
    }

    # Cut right of the load_2 drain, in an extension of the load well.
    # The pfet cell is centred on its well, so its diffusion lands 0.085 um below the point given.
    lassign $load_cut w l
    set x [expr {18.15 + $l / 2.0}]
    set y 44.815
    set low [expr {$y - $w / 2.0}]
    set high [expr {$y + $w / 2.0}]
    device load_cut sky130_fd_pr__pfet_01v8 $x [expr {$y + 0.085}] w $w l $l topc 0 botc 1
    rect m1 17.33 $low [expr {$x - $l / 2.0 - 0.03}] $high
    rect nwell 17.6 43.4 [expr {$x + $l / 2.0 + 0.47}] [expr {$high + 0.31}]

    # Cut gate along to the asleep trunk, drain onto the vo trunk
    hwire m1 [expr {$low - 0.32}] $x 29.3
    via1 29.3 [expr {$low - 0.32}]
    set drain [expr {$x + $l / 2.0 + 0.145}]
    via1 $drain $y
    hwire m2 $y 18.7 $drain 0.3

    # vo from the element down its trunk
    rect m1 18.54 47.95 24.75 48.25
    via1 18.7 48.1
    vwire m2 18.7 18.79 48.1 0.3

    # Well and its tap strip along the top
    rect nwell 0.3 43.4 17.77 51.06
    rect nsd 0.8 50.45 17.2 50.8
    for {set x 1.2} {$x < 16.7} {set x [expr {$x + 0.6}]} {
        square nsc $x 50.625 0.17
    }
    rect li 0.8 50.54 17.0 50.71
    rect m1 0.3 50.51 17.56 50.74
    foreach x {1.2 6.0 12.0 16.8} {
        square mcon $x 50.625 0.17
    }
}

# C1 and C2: twelve MIM units, three across and four high, C2 in the middle column.
# C2 has its top plate on vf like C1, so every vf plate is joined on metal 4 and vo leaves
# C2 from its bottom plate straight down. The bottom plates of C1 merge into one vssa sheet.
proc pixel::capacitors {} {
    variable index
    set columns {5.04 15.0 24.96}
    set rows {23.55 32.05 40.55 49.05}
    foreach x $columns {
        foreach y $rows {
            set name [expr {$x == 15.0 && $y == 40.55 ? "c2" : "c1_[lsearch $columns $x][lsearch $rows $y]"}]
            device $name sky130_fd_pr__cap_mim_m3_1 $x $y w 6.9 l 6.9
        }
        # Join the top plates of the column on metal 4
        rect m4 [expr {$x - 3.0}] 20.3 [expr {$x + 1.5}] 54.42
    }

    # Fill metal 3 between the C1 units, leaving 1.2 um around C2
    rect m3 0.66 19.9 9.42 52.7
    rect m3 20.58 19.9 29.34 52.7
    rect m3 9.42 19.9 20.58 35.7
    rect m3 9.42 45.4 20.58 52.7

    # Carry the fill over the T-switch and its gate lines, clear of both vf via stacks
    rect m3 19.5 52.7 29.34 53.58
    rect m3 19.25 53.58 23.8 54.9

    # Join the three top-plate columns and take vf down to the feedback gates
    rect m4 1.5 53.98 26.46 54.42
    via3 18.7 54.2
    hwire m3 54.2 18.1 18.7 0.4
    via2 18.1 54.2
    hwire m2 54.2 17.6 18.1 0.32
    via1 17.6 54.2

    # vo onto the bottom plate of C2
    via2 18.7 40.5
}

# Place a kit device with the lower-left corner of its cell at (x, y)
proc pixel::put {name type x y args} {
    variable x0
    variable y0
    variable index
    set instance ${name}_$index
    box 0 0 0 0
    magic::gencell sky130::$type $instance guard 0 {*}$args
    select cell $instance
    set bounds [box values]
    set dx [grid [expr {$x0 + $x - [lindex $bounds 0]}]]
    set dy [grid [expr {$y0 + $y - [lindex $bounds 1]}]]
    if {$dx > 0} { move e ${dx}um } elseif {$dx < 0} { move w [expr {-$dx}]um }
    if {$dy > 0} { move n ${dy}um } elseif {$dy < 0} { move s [expr {-$dy}]um }
    select clear
}

# Via1 onto a track, its metal-2 pad no taller than the via so it stays inside a 0.3 um track
proc pixel::track_via {x y} {
    square m1 $x $y 0.32
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    square via1 $x $y 0.26
}

# Metal-1 stub from y_top down to a track
proc pixel::stub {x y_top track} {
    set y [tracks::y $track]
    vwire m1 $x $y $y_top
    track_via $x $y
}

# Focus slice under the capacitors.
# Metal 1 runs vertically and metal 2 horizontally in the slice, so no two of its nets cross on one layer.
proc pixel::slice {} {
    variable tail_cut
    variable input_dummy
    set bottom 21.0

    # Place the input row, gates at the bottom
    foreach name {dummy_l left centre_a centre_b right dummy_r} x {0.8 4.2 7.6 11.0 14.4 17.8} {
        put $name sky130_fd_pr__nfet_01v8_lvt $x $bottom w 2 l 2 topc 0 botc 1
    }

    # Tie the dummies to vssa
    foreach x {0.8 17.8} {
        rect m1 [expr {$x + 0.03}] 21.05 [expr {$x + 2.55}] 21.44
    }

    # Hang a charge dummy from the gate contact of every input, the centre one split in two.
    # Each dummy's poly runs down from its own input's gate pad, so vo gains no wire and the
    # four dummies keep the centroid of the inputs.
    lassign $input_dummy w l
    set high 20.6
    set low [expr {$high - $w}]
    set join 19.135
    foreach x {5.49 8.89 12.29 15.69} {
        rect poly [expr {$x - $l / 2.0}] [expr {$low - 0.13}] [expr {$x + $l / 2.0}] 21.0
        rect nfetlvt [expr {$x - $l / 2.0}] $low [expr {$x + $l / 2.0}] $high
        foreach side {-1 1} {
            set edge [expr {$x + $side * $l / 2.0}]
            set outer [expr {$edge + $side * 0.29}]
            rect ndiff [expr {min($edge, $outer)}] $low [expr {max($edge, $outer)}] $high
            set contact [expr {$edge + $side * 0.145}]
            rect ndiffc [expr {$contact - 0.085}] [expr {$low + 0.06}] [expr {$contact + 0.085}] [expr {$high - 0.06}]
            rect li [expr {$contact - 0.085}] [expr {$join - 0.085}] [expr {$contact + 0.085}] [expr {$high - 0.06 + 0.08}]
        }
    }

    # Join the dummy diffusions on local interconnect to the sleep_n stub of the tail cut
    hwire li $join [expr {5.49 - $l / 2.0 - 0.23}] 17.39 0.17
    mcon 17.39 $join

    # Join the centre gates and take them to vo on metal 2
    rect m1 9.87 21.05 11.31 21.28
    via1 10.59 21.165
    hwire m2 21.165 10.59 18.7 0.3

    # Bridge the shared tail between the centre devices
    rect m1 9.92 22.2 11.26 22.6
    vwire m1 10.59 22.2 25.2

    # Draw the trunks above the input row
    foreach {net y x1 x2} {x 24.0 6.635 14.545  mirror 24.6 7.745 13.435
                           tail 25.2 4.345 16.835  vssa 25.8 3.235 17.945} {
        hwire m2 $y $x1 $x2 0.32
    }
    foreach {x y} {6.635 24.0  14.545 24.0  7.745 24.6  13.435 24.6
                   4.345 25.2  16.835 25.2  3.235 25.8  17.945 25.8} {
        vwire m1 $x 23.4 $y
        via1 $x $y
    }
    via1 10.59 25.2

    # Tie the vssa trunk to the C1 bottom plates
    via2 10.4 25.8

    # Place the tail, gates at the top
    put tail sky130_fd_pr__nfet_01v8 5.0 26.4 w 4 l 2 nf 2 topc 1 botc 0
    rect m1 7.27 30.69 7.6 30.92
    foreach x {5.145 9.725} {
        vwire m1 $x 25.8 26.6
        via1 $x 25.8
    }

    # Cut the tail right of it, the tail drain over on metal 2
    lassign $tail_cut w l
    set x [expr {15.345 + $l / 2.0}]
    set low 27.3
    set high [expr {$low + $w}]
    device tail_cut sky130_fd_pr__nfet_01v8 $x [expr {$low + $w / 2.0}] w $w l $l topc 1 botc 0
    set source [expr {$x - $l / 2.0 - 0.145}]
    vwire m1 $source 25.2 $low
    via1 $source 25.2
    via1 7.435 27.6
    via1 [expr {$x + $l / 2.0 + 0.145}] 27.6
    hwire m2 27.6 7.435 [expr {$x + $l / 2.0 + 0.145}] 0.3

    # Drop the cut gate beside the right dummy to sleep_n
    set gate [expr {$high + 0.275}]
    hwire m1 $gate $x 17.39
    stub 17.39 $gate sleep_n

    # Substrate tap beside the tail
    rect psd 10.3 27.0 10.7 30.0
    for {set y 27.3} {$y < 29.8} {set y [expr {$y + 0.5}]} {
        square psc 10.5 $y 0.17
    }
    rect li 10.415 27.1 10.585 29.9
    mcon 10.5 28.5
    hwire m1 28.5 9.725 10.5

    # Run vtail down the gap beside the left dummy
    rect m1 3.675 30.69 5.31 30.92
    vwire m1 3.79 [tracks::y vtail] 30.92
    track_via 3.79 [tracks::y vtail]

    # Link the lower trunks to the mirror row
    vwire m1 11.9 24.6 32.6
    via1 11.9 24.6
    vwire m1 13.99 24.0 32.0
    via1 13.99 24.0

    # Place the mirror row as dummy, A, B, B, A, dummy in one well
    set row 33.6
    foreach name {mirror_dummy_l diode_a load_b load_c diode_d mirror_dummy_r} \
            x {1.3 4.2 7.1 10.0 12.9 15.8} {
        put $name sky130_fd_pr__pfet_01v8 $x $row w 4 l 2 topc 1 botc 0
    }
    rect nwell 0.3 $row 18.74 [expr {$row + 4.81}]

    # Join the mirror gates with the diode drains
    set gate [expr {$row + 4.515}]
    set gate_top [expr {$row + 4.745}]
    rect m1 4.69 $gate 15.35 $gate_top
    foreach x {6.815 13.225} {
        vwire m1 $x 37.8 $gate_top
    }

    # Tie the mirror dummies to vdda
    foreach x {1.3 15.8} {
        rect m1 [expr {$x + 0.21}] $gate [expr {$x + 2.73}] $gate_top
        rect m1 [expr {$x + 0.21}] 37.8 [expr {$x + 0.44}] $gate_top
        rect m1 [expr {$x + 2.5}] 37.8 [expr {$x + 2.73}] $gate_top
    }

    # Draw the trunks below the mirror row
    hwire m2 32.0 7.425 13.99 0.32
    hwire m2 32.6 6.815 13.225 0.32
    hwire m2 33.2 0.5 16.125 0.32
    foreach {x y} {7.425 32.0  12.615 32.0  6.815 32.6  13.225 32.6
                   1.625 33.2  3.915 33.2  4.525 33.2  9.715 33.2
                   10.325 33.2  15.515 33.2  16.125 33.2} {
        vwire m1 $x $y 34.0
        via1 $x $y
    }
    via1 11.9 32.6
    via1 13.99 32.0

    # Tap the well at the left end
    rect nsd 0.55 34.3 0.95 37.5
    for {set y 34.6} {$y < 37.3} {set y [expr {$y + 0.5}]} {
        square nsc 0.75 $y 0.17
    }
    rect li 0.665 34.4 0.835 37.4
    mcon 0.75 35.9
    hwire m1 35.9 0.75 1.74

    # Tap it again at the right end, within latch-up reach of the right dummy
    rect nwell 18.7 $row 19.7 [expr {$row + 4.81}]
    rect nsd 19.05 34.3 19.45 37.5
    for {set y 34.6} {$y < 37.3} {set y [expr {$y + 0.5}]} {
        square nsc 19.25 $y 0.17
    }
    rect li 19.165 34.4 19.335 37.4
    mcon 19.25 35.9
    hwire m1 35.9 18.3 19.25

    # Place the rectifiers right of the input row
    put rectify_n sky130_fd_pr__nfet_01v8_lvt 23.2 $bottom w 2 l 1 topc 0 botc 1
    put rectify_p sky130_fd_pr__pfet_01v8_lvt 25.8 21.2 w 1 l 1 topc 0 botc 1

    # Join their sources to x along the top
    hwire m1 31.0 13.99 27.415
    vwire m1 23.345 23.4 31.0
    vwire m1 27.415 22.6 31.0

    # Take the drains over and down to bus1 and bus2
    hwire m1 23.85 24.52 25.05
    vwire m1 24.635 23.4 23.965
    stub 25.05 23.965 bus2
    hwire m1 23.85 25.6 26.24
    vwire m1 26.125 22.6 23.965
    stub 25.6 23.965 bus1

    # Drop the gates to vrn and vrp
    stub 23.99 21.28 vrn
    stub 26.77 21.495 vrp

    # Draw the well and tap of the pfet rectifier
    rect nwell 25.6 20.9 28.9 23.3
    rect nsd 28.2 21.5 28.6 22.5
    square nsc 28.4 21.8 0.17
    square nsc 28.4 22.2 0.17
    rect li 28.315 21.6 28.485 22.4
    mcon 28.4 22.0
    hwire m1 22.0 28.4 29.8
    stub 29.8 22.115 vdda
}

# Stubs from the column into the tracks
proc pixel::stubs {} {
    variable index
    variable tap_vl
    variable tap_vo
    variable tap_vr
    if {$index % 2} {
        set own vo_odd
        set other vo_even
    } else {
        set own vo_even
        set other vo_odd
    }

    # Change the receptor lines to metal 1 above the band
    foreach {x track} [list 0.5 vdda $tap_vo $own 19.9 sc 22.805 sb 20.465 sb_n 24.52 vbp \
                           27.9 vcas 28.6 sleep_n 29.3 asleep] {
        via1 $x 18.95
        stub $x 18.95 $track
    }

    # Drop the neighbour gates and the dummies
    stub $tap_vl 21.28 $other
    stub $tap_vr 21.28 $other
    stub 2.09 21.28 vssa

    # Shield the vrn stub from the sb stub across the band with a grounded one between them.
    # Without it the fall of sb one cycle before sleep kicked the held vrn line by about 45 mV.
    stub 23.4 20.9 vssa
}

# Draw one column with its lower-left corner at (x, y) um
proc pixel::draw {x y column} {
    variable x0
    variable y0
    variable index
    set x0 $x
    set y0 $y
    set index $column
    units microns
    photodiode
    feedback
    amplifier
    tswitch
    element
    loads
    capacitors
    slice
    stubs
}
