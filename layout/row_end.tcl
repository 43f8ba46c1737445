# Row end of the row slice

namespace eval row_end {
    # Devices by row, bottom up: name, model, w, l, left diffusion, gate, right diffusion
    variable rows {
        {n
            {bus1 nfet_01v8 2 8 vssa gate1 bus1_d}
            {bus1_cut nfet_01v8 1 0.15 bus1_d sleep_n bus1}
            {copy1 nfet_01v8 2 8 vssa gate1 copy1_d}
            {copy1_cut nfet_01v8 1 0.15 copy1_d sleep_n copy1}
            {floor2 nfet_01v8 2 8 vssa vfn floor2}
            {sum_floor2 nfet_01v8 2 8 vssa vfn copy2}
        }
        {n
            {tail2 nfet_01v8 2 4 vssa vtn tail2_src}
            {tail2_cut nfet_01v8 0.42 0.5 tail2_src sleep_n tail2}
            {cascode1 nfet_01v8 2 1 copy1 vref2 sum}
            {cascode3 nfet_01v8 2 1 sum vref2 turned}
            {turned nfet_01v8 2 8 turned turn vssa}
            {turn nfet_01v8 2 8 vssa turn turn}
            gap
            {M1 nfet_01v8_lvt 2 1 vssa vc sml}
            {M2 nfet_01v8_lvt 2 1 vc sml mirror}
            gap
            {floor2_cut nfet_01v8 0.42 0.5 floor2 sleep_n bus2}
        }
        {n
            {mirror1 nfet_01v8 1 4 load1 load1 vssa}
            {out1 nfet_01v8 1 4 vssa load1 gate1}
            {sense2 nfet_01v8 1 4 load2 bus2 tail2}
            {refer2 nfet_01v8 1 4 tail2 vref2 gate2}
            {M5 nfet_01v8 1 4 vssa vbn_wta compare}
            {M12 nfet_01v8 0.42 0.15 compare sleep vssa}
            {M6 nfet_01v8 0.42 1 vssa compare compare_n}
            {M8 nfet_01v8 1 0.15 vssa compare_n win}
            {M9 nfet_01v8 1 0.15 win sleep vssa}
            {sleep_n nfet_01v8 0.42 0.15 vssa sleep sleep_n}
            {asleep_n nfet_01v8 0.42 0.15 vssa sleep_n asleep}
        }
        {p
            {tail1 pfet_01v8 2 4 vdda vtp tail1_src}
            {tail1_cut pfet_01v8 0.42 0.5 tail1_src sleep tail1}
            {sense1 pfet_01v8 1 4 tail1 bus1 load1}
            {refer1 pfet_01v8 1 4 tail1 vref1 gate1}
            {floor1 pfet_01v8 2 8 vdda vfp floor1}
            {floor1_cut pfet_01v8 0.42 0.5 floor1 sleep bus1}
            {sum_floor1 pfet_01v8 2 8 vdda vfp copy1}
            {M10 pfet_01v8 2 0.15 win compare_n stack}
            {M11 pfet_01v8 2 0.15 stack sleep vdda}
        }
        {p
            {sum_dummy1 pfet_01v8_lvt 4 4 sum sum sum}
            {sum_a pfet_01v8_lvt 4 4 sum sum vdda}
            {output_a pfet_01v8_lvt 4 4 vdda sum drain}
            {output_b pfet_01v8_lvt 4 4 drain sum vdda}
            {sum_b pfet_01v8_lvt 4 4 vdda sum sum}
            {sum_dummy2 pfet_01v8_lvt 4 4 sum sum sum}
            {cascode4 pfet_01v8_lvt 4 1 drain vref1 sml}
            {cascode2 pfet_01v8_lvt 4 1 copy2 vref1 turn}
            gap
            {asleep_p pfet_01v8 0.84 0.15 vdda sleep_n asleep}
            {M7 pfet_01v8 0.42 1 vdda compare compare_n}
            {sleep_p pfet_01v8 0.84 0.15 vdda sleep sleep_n}
        }
        {p
            {bus2_a pfet_01v8_lvt 4 2 bus2 gate2 vdda}
            {copy2_a pfet_01v8_lvt 4 2 vdda gate2 copy2}
            {copy2_b pfet_01v8_lvt 4 2 copy2 gate2 vdda}
            {bus2_b pfet_01v8_lvt 4 2 vdda gate2 bus2}
            {mirror2 pfet_01v8_lvt 1 2 load2 load2 vdda}
            {out2 pfet_01v8_lvt 1 2 vdda load2 gate2}
            {M_dummy1 pfet_01v8_lvt 1 2 mirror mirror mirror}
            {M3_a pfet_01v8_lvt 1 2 mirror mirror vdda}
            {M4_a pfet_01v8_lvt 1 2 vdda mirror compare}
            {M4_b pfet_01v8_lvt 1 2 compare mirror vdda}
            {M3_b pfet_01v8_lvt 1 2 vdda mirror mirror}
            {M_dummy2 pfet_01v8_lvt 1 2 mirror mirror mirror}
            gap
            {sleep2 pfet_01v8 0.42 0.15 vdda sleep_n gate2}
        }
    }

    # Metal-2 levels of each channel, bottom up. The channel under a row takes the
    # diffusions of the row and the channel over it takes the gates.
    variable channels {
        {{vtp vtn vref2 bus2 vdda vbn_wta bus1 vssa vfp vref1 asleep sleep vfn sleep_n} {copy1 copy2} {bus1_d copy1_d floor2}}
        {{sleep_n} {gate1 vfn} {bus2} {vssa sml} {tail2_src tail2 turn} {copy1 vc} {sum floor2} {turned mirror}}
        {{vtn sleep_n} {vref2 turn vc} {sml} {load1 load2 win} {vssa} {gate2 compare} {tail2 compare_n} {gate1 asleep}}
        {{vref2 vbn_wta sleep} {bus2 compare} {load1 compare_n} {tail1_src floor1 sleep_n} {vdda} {tail1 copy1 stack} {gate1 win} {bus1}}
        {{vtp sleep} {bus1 compare_n} {vref1} {vfp} {sum copy2 asleep sleep_n} {vdda} {drain} {turn} {sml}}
        {{sum vref1 sleep_n} {load2 compare} {bus2 mirror} {vdda} {copy2 sleep} {gate2}}
        {{gate2 mirror} {load2 sleep_n}}
    }

    # Vertical line of every net that leaves its channel
    variable spines {
        asleep     34.8
        bus1       24.2
        bus2       12.9
        compare    27.95
        compare_n  36.25
        copy1      18.25
        copy2      32.85
        gate1      10.3
        gate2      14.4
        load1      7.85
        load2      15.15
        mirror     28.95
        null1      12.2
        floor2     33.6
        null2      25.4
        sleep      35.55
        sleep_n    38.2
        sml        30.75
        sum        13.65
        tail2      15.9
        turn       27.2
        vbn_wta    23.05
        vc         37.45
        vdda       20.2
        vfn        36.75
        vfp        29.7
        vref1      31.5
        vref2      8.6
        vssa       26.35
        vtn        3.85
        vtp        3.15
        win        22.3
    }

    variable gap 0.4
    variable lvt_gap 0.9
    variable left 0.85
    variable pitch 0.45
}

# Paint a rectangle, in um from the block origin
proc row_end::rect {layer x1 y1 x2 y2} {
    variable origin
    lassign $origin x0 y0
    box [format %.3fum [expr {$x0 + $x1}]] [format %.3fum [expr {$y0 + $y1}]] \
        [format %.3fum [expr {$x0 + $x2}]] [format %.3fum [expr {$y0 + $y2}]]
    paint $layer
}

# Put the box on one point, in um from the block origin
proc row_end::point {x y} {
    variable origin
    lassign $origin x0 y0
    set x [format %.3fum [expr {$x0 + $x}]]
    set y [format %.3fum [expr {$y0 + $y}]]
    box $x $y $x $y
}

# Queue a contact
# Contacts are painted after all metal, because a later metal paint could replace part of one.
proc row_end::via {kind x y} {
    variable vias
    lappend vias $kind $x $y
}

# Paint the queued contacts with their metal pads
proc row_end::paint_vias {} {
    variable vias
    set pads {
        via1 {metal1 0.16 0.13 metal2 0.16 0.13}
        via2 {metal2 0.19 0.14 metal3 0.17 0.17}
        via3 {metal3 0.245 0.25 metal4 0.17 0.17}
        via4 {metal4 0.8 0.8 metal5 1.0 1.0}
        mcon {metal1 0.16 0.13}
    }
    set size {via1 0.13 via2 0.14 via3 0.16 via4 0.59 mcon 0.085}
    foreach {kind x y} $vias {
        foreach {layer half_x half_y} [dict get $pads $kind] {
            rect $layer [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
        }
    }
    foreach {kind x y} $vias {
        set half [dict get $size $kind]
        rect $kind [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    set vias {}
}

# Place a transistor by the lower-left corner of its diffusion
proc row_end::place {name model w l x y} {
    if {[string match p* $model]} {
        point [expr {$x - 0.18}] [expr {$y - 0.31}]
    } else {
        point $x [expr {$y - 0.13}]
    }
    magic::gencell sky130::sky130_fd_pr__$model end_$name w $w l $l nf 1 guard 0 topc 1 botc 0
}

# Draw a tap strip (kind n or p) centred on a level
proc row_end::tap {kind x1 x2 y} {
    rect ${kind}sd $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    rect locali [expr {$x1 + 0.06}] [expr {$y - 0.085}] [expr {$x2 - 0.06}] [expr {$y + 0.085}]
    rect ${kind}sc [expr {$x1 + 0.14}] [expr {$y - 0.085}] [expr {$x2 - 0.14}] [expr {$y + 0.085}]
}

proc row_end::draw {x0 y0} {
    variable origin [list $x0 $y0]
    variable vias {}
    variable rows
    variable channels
    variable spines
    variable gap
    variable lvt_gap
    variable left
    variable pitch

    # Stack the channels and rows from the top of the track band
    set level_y [dict create]
    set row_y {}
    set row_top {}
    set y [expr {$tracks::top + 0.3}]
    for {set channel 0} {$channel < [llength $channels]} {incr channel} {
        if {$channel > 0} {
            set y [expr {[lindex $row_top end] + 0.35}]
        }
        foreach level [lindex $channels $channel] {
            foreach net $level {
                dict set level_y $channel $net $y
            }
            set y [expr {$y + $pitch}]
        }
        set y [expr {$y - $pitch}]
        if {$channel == 0} {
            set tap_y [expr {$y + 0.55}]
            set y $tap_y
        }
        if {$channel < [llength $rows]} {
            set row [lindex $rows $channel]
            set tallest [tcl::mathfunc::max {*}[lmap device [lrange $row 1 end] {
                if {$device eq "gap"} continue
                lindex $device 2
            }]]
            lappend row_y [expr {$y + 0.6}]
            lappend row_top [expr {$y + 0.6 + $tallest + ([lindex $row 0] eq "p" ? 0.5 : 0.44)}]
        }
    }
    set channel_top $y

    # Place the devices and list their stubs
    set stubs {}
    set row_end {}
    foreach row $rows yd $row_y index [lsearch -all $row_y *] {
        set pad [expr {[lindex $row 0] eq "p" ? 0.205 : 0.16}]
        set x $left
        foreach device [lrange $row 1 end] {
            if {$device eq "gap"} {
                set x [expr {$x + $lvt_gap - $gap}]
                continue
            }
            lassign $device name model w l net_left net_gate net_right
            place $name $model $w $l $x $yd
            lappend stubs $index $net_left [expr {$x + 0.145}] down [expr {$yd + 0.1}]
            lappend stubs $index $net_right [expr {$x + $l + 0.435}] down [expr {$yd + 0.1}]
            lappend stubs [expr {$index + 1}] $net_gate [expr {$x + $l / 2.0 + 0.29}] up \
                [expr {$yd + $w + $pad + 0.05}]
            set x [expr {$x + $l + 0.58 + $gap}]
        }
        lappend row_end [expr {$x - $gap}]
    }

    # Draw the stubs
    # The bottom row drops straight to its vssa, bus1 and bus2 tracks.
    set trunks [dict create]
    foreach {channel net x direction start} $stubs {
        if {$channel == 0 && $net in {vssa bus1 bus2}} {
            set track [tracks::y $net]
            rect metal1 [expr {$x - 0.13}] [expr {$track - 0.13}] [expr {$x + 0.13}] $start
            via via1 $x $track
            if {$net eq "vssa"} {
                via mcon $x $tap_y
            }
            continue
        }
        set y [dict get $level_y $channel $net]
        if {$direction eq "down"} {
            rect metal1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] $start
        } else {
            rect metal1 [expr {$x - 0.13}] $start [expr {$x + 0.13}] [expr {$y + 0.13}]
        }
        via via1 $x $y
        if {$net in {vssa vdda}} {
            via mcon $x $y
        }
        dict lappend trunks [list $channel $net] $x
    }

    # Run win and vc out to the right edge
    dict lappend trunks {2 win} 39.6
    dict lappend trunks {1 vc} 39.6

    # Drop the track nets from their spines to the band
    set band_nets {bus1 bus2 vref1 vref2 vtp vtn vfp vfn vbn_wta sleep asleep sleep_n vdda vssa}
    foreach net $band_nets {
        set x [dict get $spines $net]
        set y [dict get $level_y 0 $net]
        set track [tracks::y $net]
        rect metal1 [expr {$x - 0.13}] [expr {$track - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        via via1 $x $y
        via via1 $x $track
        dict lappend trunks [list 0 $net] $x
    }

    # Draw the trunks out to their spines
    dict for {key xs} $trunks {
        lassign $key channel net
        if {[dict exists $spines $net]} {
            lappend xs [dict get $spines $net]
        }
        set y [dict get $level_y $channel $net]
        set xs [lsort -real $xs]
        rect metal2 [expr {[lindex $xs 0] - 0.16}] [expr {$y - 0.13}] [expr {[lindex $xs end] + 0.16}] [expr {$y + 0.13}]
    }

    # Label the right-edge ports
    foreach {net channel} {win 2 vc 1} {
        set y [dict get $level_y $channel $net]
        point 39.6 $y
        label $net c metal2
    }

    # Tap the substrate and the well under the supply levels
    set right [tcl::mathfunc::max {*}[lrange $row_end 0 2]]
    tap p $left $right $tap_y
    tap p $left $right [dict get $level_y 1 vssa]
    tap p $left $right [dict get $level_y 2 vssa]
    set right [tcl::mathfunc::max {*}[lrange $row_end 3 5]]
    foreach channel {3 4 5} {
        tap n $left $right [dict get $level_y $channel vdda]
    }
    rect nwell [expr {$left - 0.18}] [expr {[dict get $level_y 3 vdda] - 0.6}] \
        [expr {$right + 0.18}] [lindex $row_top end]

    # Place the nulling resistors as four 25 um segments each, turned to lie along x
    set heads {}
    for {set segment 0} {$segment < 8} {incr segment} {
        set y [expr {$channel_top + 0.9 * ($segment + 1)}]
        set name end_rz[expr {$segment / 4 + 1}]_[expr {$segment % 4}]
        point $left $y
        magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name w 0.35 l 25 nx 1 guard 0
        select cell $name
        rotate 90
        select clear
        lappend heads [expr {$left + 1.08}] [expr {$left + 25 + 3.08}] [expr {$y + 0.175}]
    }

    # Join the segments in series, with both ends of each resistor on the left
    foreach {first side} {0 1 1 0 2 1 4 1 5 0 6 1} {
        set x [lindex $heads [expr {3 * $first + $side}]]
        set y [lindex $heads [expr {3 * $first + 2}]]
        rect metal1 [expr {$x - 0.4}] [expr {$y - 0.125}] [expr {$x + 0.4}] [expr {$y + 1.025}]
    }

    # Place the compensation capacitors above the resistors
    # Keep them off the band: over it their bottom plates took about 0.75 fF from every track,
    # and the nulling nodes swing at wake while the held lines are back on their masters.
    set cap_y [expr {$channel_top + 0.9 * 8 + 1.6}]
    foreach name {cc1 cc2} x {0.6 13.8} {
        point $x $cap_y
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 end_$name w 10 l 10
    }
    set cap_centre [expr {$cap_y + 5.2}]

    # Run the resistor ends to their spines
    foreach {segment net} {0 null1 3 bus1 4 null2 7 bus2} {
        set x [lindex $heads [expr {3 * $segment}]]
        set y [lindex $heads [expr {3 * $segment + 2}]]
        set spine [dict get $spines $net]
        via via1 $x $y
        rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$spine + 0.16}] [expr {$y + 0.13}]
        dict set level_y 7 $net $y
    }

    # Draw the spines, on metal 4 up to the capacitor plates and on metal 3 otherwise
    dict for {net x} $spines {
        set ys [lsort -real [dict values [dict map {channel nets} $level_y {
            if {![dict exists $nets $net]} continue
            dict get $nets $net
        }]]]
        if {$net in {gate1 gate2 null1 null2}} {
            rect metal4 [expr {$x - 0.15}] [lindex $ys 0] [expr {$x + 0.15}] $cap_centre
            foreach y $ys {
                via via3 $x $y
                via via2 $x $y
            }
        } else {
            rect metal3 [expr {$x - 0.15}] [lindex $ys 0] [expr {$x + 0.15}] [lindex $ys end]
            foreach y $ys {
                via via2 $x $y
            }
        }
    }

    # Tie the shield to vssa through a stack on its track
    set track [tracks::y vssa]
    via via2 38.0 $track
    via via3 38.0 $track
    via via4 38.0 [expr {$track + 0.4}]

    paint_vias
}
