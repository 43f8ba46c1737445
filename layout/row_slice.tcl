# Row slice layout

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout tracks.tcl]
source [file join $root layout pixel.tcl]
source [file join $root layout row_end.tcl]

# Start the top cell in the build folder
# Remove the last GDS first, because Magic goes on after a script error and would leave it standing.
set out [file join $root build layout]
file mkdir $out
cd $out
file delete -force row_slice.gds
drc off
snap internal
cellname rename (UNNAMED) row_slice
box 0 0 0 0

# Place the pixel columns and the row end
set pitch $tracks::pitch
for {set index 1} {$index <= $tracks::pixels} {incr index} {
    pixel::draw [expr {($index - 1) * $pitch}] 0 $index
}
set row_end_x [expr {$tracks::pixels * $pitch}]
row_end::draw $row_end_x 0
set width [expr {$row_end_x + 40.0}]

# Draw the long tracks
tracks::draw 0 $width

# Join each receptor output to its own slice and the neighbouring ones
# The end slices take their one neighbour on both outer gates, so vo2 and vo7 run one tap further.
proc tap_x {index tap} {
    return [expr {($index - 1) * $tracks::pitch + [set pixel::tap_$tap]}]
}
for {set index 1} {$index <= $tracks::pixels} {incr index} {
    set track [expr {$index % 2 ? "vo_odd" : "vo_even"}]
    if {$index == 1} {
        set from [tap_x 1 vo]
    } elseif {$index == 2} {
        set from [tap_x 1 vl]
    } else {
        set from [tap_x [expr {$index - 1}] vr]
    }
    if {$index == $tracks::pixels} {
        set to [tap_x $index vo]
    } elseif {$index == $tracks::pixels - 1} {
        set to [tap_x $tracks::pixels vr]
    } else {
        set to [tap_x [expr {$index + 1}] vl]
    }
    set half [expr {[tracks::width $track] / 2.0}]
    set y [tracks::y $track]
    box [expr {$from - 0.2}]um [expr {$y - $half}]um [expr {$to + 0.2}]um [expr {$y + $half}]um
    paint metal2
}

# Cover the slice with a grounded metal-5 shield, open only over each photodiode
box 0um 0um ${width}um ${tracks::height}um
paint metal5
for {set index 1} {$index <= $tracks::pixels} {incr index} {
    lassign $pixel::opening x1 y1 x2 y2
    set x0 [expr {($index - 1) * $pitch}]
    box [expr {$x0 + $x1}]um ${y1}um [expr {$x0 + $x2}]um ${y2}um
    erase metal5
}

# Label the bias and control pins on the left edge
foreach name {vssa vdda vtail vrp vrn vbp vcas sb sb_n sc sleep vref1 vref2 vtp vtn vfp vfn vbn_wta} {
    set y [tracks::y $name]
    box 0.1um ${y}um 0.1um ${y}um
    label $name e metal2
}

# Write the layout
select top cell
writeall force
gds write row_slice.gds
puts "row_slice: wrote [file join $out row_slice.gds], [format %.1f $width] by $tracks::height um"
quit -noprompt
