#!/usr/bin/env tclsh
# Model records

set root [file dirname [file dirname [file normalize [info script]]]]
set build [file join $root build model]
set iverilog [expr {[info exists env(IVERILOG)] ? $env(IVERILOG) : "iverilog"}]
set vvp [expr {[info exists env(VVP)] ? $env(VVP) : "vvp"}]
set sources [list model/jesrange_scene.sv rtl/jesrange_seq.sv model/jesrange_model.sv]

proc fail {message} {
    puts stderr "record.tcl: $message"
    exit 1
}

# Read the arguments
if {[llength $argv] < 2 || [llength $argv] % 2 != 0} {
    fail "usage: tclsh model/record.tcl distance|sleep|still OUTPUT ?-params FILE? ?-adapt_shift VOLTS? ?-adapt_share FRACTION? ?-frames N?"
}
lassign $argv record output
set options [dict create -params model/params_tt.txt -adapt_shift 0 -adapt_share 1 -frames 320]
foreach {key value} [lrange $argv 2 end] {
    if {![dict exists $options $key]} {
        fail "unknown option $key"
    }
    if {$key ne "-params" && ![string is double -strict $value]} {
        fail "$key needs a number, not $value"
    }
    dict set options $key $value
}
if {$record ni {distance sleep still}} {
    fail "unknown record $record"
}
cd $root
set params [dict get $options -params]
if {![file readable $params]} {
    fail "cannot read $params"
}
set handle [open $params]
gets $handle params_title
close $handle
set plusargs [list +params=$params +adapt_shift=[dict get $options -adapt_shift] +adapt_share=[dict get $options -adapt_share]]

# Compile one testbench
proc compile {image args} {
    global iverilog sources build
    file mkdir $build
    puts "record.tcl: compiling [file tail $image]"
    if {[catch {exec $iverilog -g2012 -I model -o $image {*}$sources {*}$args 2>@1} message]} {
        fail "compile failed: $message"
    }
}

# Run one testbench and keep its output
proc simulate {image args} {
    global vvp
    if {[catch {exec $vvp -n $image {*}$args 2>@1} text]} {
        fail "run of [file tail $image] failed: $text"
    }
    return $text
}

# Pick the record lines of a run
proc record_lines {text count} {
    set lines {}
    foreach line [split $text "\n"] {
        if {[regexp {^record (\S+) (-?\d+) ([01])$} $line -> first code valid]} {
            lappend lines [list $first $code $valid]
        } elseif {[regexp {^record (\d+) (-?\d+) ([01]) (-?[0-9.]+) (-?[0-9.]+)$} $line -> first code valid shift share]} {
            lappend lines [list $first $code $valid $shift $share]
        }
    }
    if {[llength $lines] != $count} {
        fail "expected $count record lines, found [llength $lines]"
    }
    return $lines
}

set rows {}
set started [clock milliseconds]
switch $record {
    distance {
        set image [file join $build record_tb.vvp]
        compile $image model/record_tb.sv
        puts "record.tcl: code against distance, 1.3 to 5.5 m in 5 cm steps"
        foreach line [record_lines [simulate $image +record=distance {*}$plusargs] 85] {
            lassign $line distance code valid
            lappend rows [format "%.2f %d" $distance $code]
        }
        set title "code latched at the first wake-up after the scene appears, against object distance (code 0: no valid latch)"
        set columns "distance_m code"
    }
    sleep {
        puts "record.tcl: wake time against SLEEP length, 200 us to 2 ms"
        for {set cycles 200} {$cycles <= 2000} {incr cycles 100} {
            set image [file join $build wake_tb_sleep$cycles.vvp]
            compile $image -P wake_tb.SLEEP_CYCLES=$cycles model/wake_measure.sv model/wake_tb.sv
            # Close the window at 34 us, where a frame without ADAPT sleeps again, because the first
            # frame after RESET adapts from 34.5 us and a full ADAPT share would clear every row there.
            set text [simulate $image {*}$plusargs +window_us=34]
            if {![regexp -line {^t_valid_us = (\S+)$} $text -> t_valid]} {
                fail "no t_valid_us from SLEEP of $cycles cycles"
            }
            puts "record.tcl: SLEEP of $cycles us gives $t_valid us"
            lappend rows [format "%d %s" $cycles $t_valid]
        }
        set title "wake-up time to the winner of the 3 m scene (t_valid_us of the wake-up run) against SLEEP length"
        set columns "sleep_us t_valid_us"
    }
    still {
        set frames [dict get $options -frames]
        if {$frames < 64 || $frames != int($frames)} {
            fail "a still record needs a whole number of at least 64 frames"
        }
        set image [file join $build record_tb.vvp]
        compile $image model/record_tb.sv
        puts "record.tcl: still object at 3 m over $frames frames"
        foreach line [record_lines [simulate $image +record=still +frames=$frames {*}$plusargs] $frames] {
            lappend rows [join $line " "]
        }
        set title "still object at 3 m: code and valid flag latched in each frame, the mean shift of the 64 outputs and the sharp row's current against the first latch"
        set columns "frame code valid shift_mv sml_pct"
    }
}

# Write the record
file mkdir [file dirname $output]
set handle [open $output w]
puts $handle "# $title"
puts $handle "# made by the real-number model (model/jesrange_model.sv with rtl/jesrange_seq.sv) in Icarus"
puts $handle "# parameters: $params, whose first line reads: $params_title"
puts $handle "# options: adapt_shift [dict get $options -adapt_shift] V, adapt_share [dict get $options -adapt_share]"
puts $handle "# $columns"
foreach row $rows {
    puts $handle $row
}
close $handle
puts [format "record.tcl: wrote %s (%d rows, %.1f s)" $output [llength $rows] \
    [expr {([clock milliseconds] - $started) / 1000.0}]]
