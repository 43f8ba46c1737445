#!/usr/bin/env tclsh
# Project tests

set root [file dirname [file dirname [file normalize [info script]]]]
set passed 0
set failed 0

proc check {name condition} {
    global passed failed
    if {[uplevel 1 [list expr $condition]]} {
        incr passed
        puts "pass $name"
    } else {
        incr failed
        puts "FAIL $name"
    }
}

# Load the scene generator as a library
set argv0 library
source [file join $root scripts scene.tcl]

# Check known optics answers
puts "tests: scene generator"
check "row 3 blur at 3 m is 3.15 px" {abs([blur_px 3 3.0] - 3.15) < 0.02}
check "row 5 blur at 3 m is 2.24 px" {abs([blur_px 5 3.0] - 2.24) < 0.02}
check "sharp row keeps 0.454" {abs([kept_amplitude 4 3.0] - 0.454) < 0.002}
check "4.5 m: row 7 leads row 8 by 1.40" {abs([kept_amplitude 7 4.5] / [kept_amplitude 8 4.5] - 1.395) < 0.01}
check "row 8 is sharp at 5 m" {[blur_px 8 5.0] < 1e-9}
check "column 1 is bright" {[pixel_current 4 1 3.0] > 1.04e-9}
check "column 2 is dark" {[pixel_current 4 2 3.0] < 0.96e-9}
check "pixels stay within 0.1 to 5 nA" {[pixel_current 4 1 3.0] < 5e-9 && [pixel_current 4 2 3.0] > 0.1e-9}

# Check that a bad call fails
proc generator_status {args} {
    global root
    set status [catch {exec tclsh [file join $root scripts scene.tcl] {*}$args 2>@1} output]
    return $status
}
set scratch [file join $root build tests]
file mkdir $scratch
check "missing arguments fail" {[generator_status 3.0] != 0}
check "garbled distance fails" {[generator_status three 210 [file join $scratch bad.spice]] != 0}
check "good call passes" {[generator_status 3.0 210 [file join $scratch good.spice]] == 0}
check "move before the step fails" {[generator_status 5.0 210 [file join $scratch bad.spice] 4.5 100] != 0}
check "garbled moved distance fails" {[generator_status 5.0 210 [file join $scratch bad.spice] far 280] != 0}

# Check a moving scene against its two still scenes
set moving [file join $scratch moving.spice]
generator_status 5.0 210 $moving 4.5 280
set handle [open $moving]
set text [read $handle]
close $handle
regexp {iph_r7_c1 \S+ 0 pwl\(([^)]*)\)} $text -> wave
set points [split [string trim $wave]]
check "moving scene has five points" {[llength $points] == 10}
check "row 7 starts at its 5 m current" {abs([lindex $points 5] - [pixel_current 7 1 5.0]) < 1e-15}
check "row 7 ends at its 4.5 m current" {abs([lindex $points 9] - [pixel_current 7 1 4.5]) < 1e-15}
check "the move comes after the step" {[lindex $points 6] > [lindex $points 4]}

puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
