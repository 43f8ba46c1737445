#!/usr/bin/env tclsh
# Frame drive of a row slice

# Load the scene generator as a library
set script_dir [file dirname [file normalize [info script]]]
set caller_argv0 $argv0
set argv0 library
source [file join $script_dir scene.tcl]
set argv0 $caller_argv0

proc fail {message} {
    puts stderr "frames.tcl: $message"
    exit 2
}

# Read the sequencer's lengths from its RTL, in cycles of the 1 MHz clock
set rtl_path [file join [file dirname $script_dir] rtl jesrange_seq.sv]
if {[catch {open $rtl_path} handle]} {
    fail "cannot read $rtl_path"
}
set rtl [read $handle]
close $handle
foreach name {RESET_CYCLES BOOST_CYCLES SLEEP_CYCLES WAKE_CYCLES ADAPT_CYCLES ADAPT_PERIOD} {
    if {![regexp "parameter int $name\\s*=\\s*(\\d+)" $rtl -> value]} {
        fail "no default for $name in $rtl_path"
    }
    set default($name) $value
}
set options [dict create -frames 48 -sleep $default(SLEEP_CYCLES) -adapt $default(ADAPT_CYCLES) \
    -adapt_period $default(ADAPT_PERIOD)]
set reset_cycles $default(RESET_CYCLES)
set boost_cycles $default(BOOST_CYCLES)
set wake_cycles  $default(WAKE_CYCLES)
set cycle_s      1e-6
set control_edge_s 1e-9

# Still scene on the sharp row of the 3 m scene, lit from the start of RESET
set scene_row      4
set scene_distance 3.0

# Step the sequencer one cycle at a time and keep the levels of each cycle
# Each output is registered from the next state, so a level holds for the whole cycle of its state.
proc schedule {frames sleep_cycles adapt_cycles adapt_period} {
    global reset_cycles boost_cycles wake_cycles
    set levels {}
    set state RESET
    set count 0
    set frame 0
    set since_adapt $adapt_period
    set cycle 0
    while {$frame < $frames} {
        switch $state {
            RESET {
                set boost [expr {$count < $boost_cycles ? 1 : 0}]
                lappend levels [list 0 $boost 1 1]
                set next [expr {$count == $reset_cycles - 1 ? "HOLD" : "RESET"}]
            }
            HOLD {
                lappend levels {0 0 0 1}
                set next SLEEP
            }
            SLEEP {
                lappend levels {1 0 0 1}
                set next [expr {$count == $sleep_cycles - 1 ? "WAKE" : "SLEEP"}]
            }
            WAKE {
                lappend levels {0 0 0 1}
                set next [expr {$count == $wake_cycles - 1 ? "LATCH" : "WAKE"}]
            }
            LATCH {
                lappend levels {0 0 0 1}
                incr frame
                # ADAPT begins two cycles after the latch, so the period is judged two cycles ahead
                set due [expr {$since_adapt + 2 >= $adapt_period}]
                set next [expr {$due ? "GAP_IN" : "HOLD"}]
            }
            GAP_IN {
                lappend levels {0 0 0 0}
                set next ADAPT
            }
            ADAPT {
                lappend levels {0 0 1 0}
                set next [expr {$count == $adapt_cycles - 1 ? "GAP_OUT" : "ADAPT"}]
            }
            GAP_OUT {
                lappend levels {0 0 0 0}
                set next HOLD
            }
        }
        if {$next eq "ADAPT" && $state ne "ADAPT"} {
            set since_adapt 0
        } elseif {$since_adapt < $adapt_period} {
            incr since_adapt
        }
        set count [expr {$next eq $state ? $count + 1 : 0}]
        set state $next
        incr cycle
    }
    return $levels
}

# Turn the levels of one output into a PWL with an edge at each change
proc wave {levels index high} {
    global cycle_s control_edge_s
    set value [list 0 $high]
    set level [lindex $levels 0 $index]
    set points [list 0 [lindex $value $level]]
    set cycle 0
    foreach step $levels {
        set new [lindex $step $index]
        if {$new != $level} {
            set t [expr {$cycle * $cycle_s}]
            lappend points [format %.9e $t] [lindex $value $level] \
                [format %.9e [expr {$t + $control_edge_s}]] [lindex $value $new]
            set level $new
        }
        incr cycle
    }
    return $points
}

# Write PWL points a few to a line
proc write_source {out name nodes points} {
    puts -nonewline $out "$name $nodes pwl("
    set line {}
    foreach {t v} $points {
        lappend line "$t $v"
        if {[llength $line] == 4} {
            puts -nonewline $out "[join $line { }]\n+ "
            set line {}
        }
    }
    puts $out "[join $line { }])"
}

proc write_drive {path frames sleep_cycles adapt_cycles adapt_period call} {
    global cycle_s scene_row scene_distance wake_cycles
    set levels [schedule $frames $sleep_cycles $adapt_cycles $adapt_period]
    set t_end [expr {[llength $levels] * $cycle_s}]
    set adapts 0
    set previous 0
    foreach step $levels {
        if {[lindex $step 2] && ![lindex $step 3] && !$previous} {
            incr adapts
        }
        set previous [expr {[lindex $step 2] && ![lindex $step 3]}]
    }

    set out [open $path w]
    puts $out [string trim "* Still scene through $frames frames, generated by scripts/frames.tcl $call"]
    puts $out "* Do not edit: make cases writes this file again."
    puts $out [format "* %d ADAPT phases in %.4g ms, light of row %d of the %.1f m scene from the start of RESET" \
        $adapts [expr {$t_end * 1e3}] $scene_row $scene_distance]
    puts $out ".csparam frames=$frames"
    puts $out ".csparam t_end=[format %.9e $t_end]"
    puts $out ".csparam t_read=[format %.9e [expr {$wake_cycles * $cycle_s - 100e-9}]]"
    puts $out ""
    puts $out "* Sequencer outputs"
    write_source $out Vsleep {sleep_drive 0} [wave $levels 0 {{vdd}}]
    write_source $out Vboost {boost_drive 0} [wave $levels 1 {{vdd}}]
    write_source $out Vsb {sb_drive 0} [wave $levels 2 {{vdd}}]
    write_source $out Vsc {sc_drive 0} [wave $levels 3 {{vdd}}]
    puts $out ""
    puts $out "* Photocurrents"
    for {set column 1} {$column <= 8} {incr column} {
        puts $out [format "I%d pd%d 0 %.6e" $column $column [pixel_current $scene_row $column $scene_distance]]
    }
    close $out
    return $adapts
}

if {[info script] eq $argv0} {
    set call [lrange $argv 0 end-1]
    while {[string match -* [lindex $argv 0]]} {
        set key [lindex $argv 0]
        set value [lindex $argv 1]
        if {![dict exists $options $key]} {
            fail "unknown option $key"
        }
        if {![string is integer -strict $value] || $value < 1} {
            fail "bad value for $key: $value"
        }
        dict set options $key $value
        set argv [lrange $argv 2 end]
    }
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh scripts/frames.tcl ?-frames N? ?-sleep CYCLES? ?-adapt CYCLES? ?-adapt_period CYCLES? OUTPUT"
        exit 2
    }
    if {[dict get $options -frames] < 17} {
        fail "at least 17 frames are needed to read a change over 16"
    }
    set adapts [write_drive [lindex $argv 0] [dict get $options -frames] [dict get $options -sleep] \
        [dict get $options -adapt] [dict get $options -adapt_period] $call]
    puts "frames.tcl: wrote [lindex $argv 0], [dict get $options -frames] frames and $adapts ADAPT phases"
}
