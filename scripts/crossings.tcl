#!/usr/bin/env tclsh
# Corner crossings

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set config sim/crossings.toml
set corners {cold_slow hot_fast_low ss_low_rc ff_high_rc}
set benches {receptor_loop row_op row_sml clamp_loop step startup adapt_charge retention wake_held supply scene_3m0}
set jobs 6
set out build/crossings
file mkdir $out

# Queue every bench at every crossing
set queue {}
foreach corner $corners {
    foreach bench $benches {
        lappend queue [list $bench $corner]
    }
}

# Run them, a few at a time
set running 0
set results [dict create]
proc start {bench corner} {
    global config out running
    set channel [open "|signoff sim $config $bench --corner $corner --samples 0 -j 1 --out $out/$bench.$corner 2>@1" r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list collect $channel $bench $corner]
    incr running
    puts "crossings: started $bench at $corner"
}
proc collect {channel bench corner} {
    global results running done
    if {[gets $channel line] >= 0} {
        dict lappend results "$bench $corner" $line
        return
    }
    if {![eof $channel]} { return }
    fconfigure $channel -blocking 1
    if {[catch {close $channel}]} {
        dict lappend results "$bench $corner" "crossings: the run failed"
    }
    incr running -1
    puts "crossings: finished $bench at $corner"
    set done 1
}
while {[llength $queue] > 0 || $running > 0} {
    while {$running < $jobs && [llength $queue] > 0} {
        start {*}[lindex $queue 0]
        set queue [lrange $queue 1 end]
    }
    vwait done
}

# Write the figures and rows of every run
set handle [open $out/summary.txt w]
set misses 0
foreach corner $corners {
    foreach bench $benches {
        puts $handle "== $bench at $corner"
        if {![dict exists $results "$bench $corner"]} {
            puts $handle "crossings: no output"
            incr misses
            continue
        }
        foreach line [dict get $results "$bench $corner"] {
            if {[string match "Not a sign-off*" $line]} { continue }
            puts $handle $line
            if {([string match "row *" $line] && ![string match "row *, met *" $line]) || [regexp -nocase {failed|error} $line]} { incr misses }
        }
    }
}
close $handle
puts "crossings: wrote $out/summary.txt, $misses lines with a miss or a failure"
