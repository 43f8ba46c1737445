# Row slice tracks

# Long metal-2 tracks of the row slice, bottom to top: name, centre y and width in um.
# Every block connects to a track by a via at its own x, and nothing else crosses the band
# on metal 2.
namespace eval tracks {
    variable list {
        vssa    0.8  1.2
        vdda    2.4  1.2
        bus1    3.6  0.3
        bus2    4.3  0.3
        vtail   5.0  0.3
        vrp     5.7  0.3
        vrn     6.4  0.3
        vbp     7.1  0.3
        vcas    7.8  0.3
        asleep  8.5  0.3
        sleep_n 9.2  0.3
        sb      9.9  0.3
        sb_n   10.6  0.3
        sc     11.3  0.3
        sleep  12.0  0.3
        vref1  12.7  0.3
        vref2  13.4  0.3
        vtp    14.1  0.3
        vtn    14.8  0.3
        vfp    15.5  0.3
        vfn    16.2  0.3
        vbn_wta 16.9 0.3
        vo_odd 17.6  0.3
        vo_even 18.3 0.3
    }

    # The band ends here; blocks place their devices above it.
    variable top 18.7
    variable pitch 30.0
    variable pixels 8
    variable height 80.0

    # Centre y of a track
    proc y {name} {
        variable list
        foreach {track centre width} $list {
            if {$track eq $name} { return $centre }
        }
        error "tracks: no track $name"
    }

    # Width of a track
    proc width {name} {
        variable list
        foreach {track centre width} $list {
            if {$track eq $name} { return $width }
        }
        error "tracks: no track $name"
    }

    # Paint every track from x_from to x_to, origin at y0
    proc draw {x_from x_to {y0 0}} {
        variable list
        foreach {track centre width} $list {
            if {[string match vo_* $track]} { continue }
            set low [expr {$y0 + $centre - $width / 2.0}]
            set high [expr {$y0 + $centre + $width / 2.0}]
            box ${x_from}um ${low}um ${x_to}um ${high}um
            paint metal2
        }
    }
}
