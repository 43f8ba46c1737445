#!/usr/bin/env tclsh
# Sequencer flow

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build flow]
set config [file join $root flow config.mk]
set sdc [file join $root rtl jesrange_seq.sdc]
set results [file join $work results sky130hd jesrange_seq base]
set reports [file join $work reports sky130hd jesrange_seq base]
set log [file join $work flow.log]
set cores 2

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc run_openroad {name script} {
    global work
    set file [file join $work $name.tcl]
    set handle [open $file w]
    puts $handle $script
    close $handle
    set status [catch {exec openroad -no_init -exit $file 2>@1} output]
    set handle [open [file join $work $name.log] w]
    puts $handle $output
    close $handle
    if {$status} {
        fail "$name failed, see [file join $work $name.log]"
    }
    return $output
}

# Read one finite number from a tool's report, or stop
proc number {text pattern what} {
    if {![regexp -line $pattern $text -> value] || ![string is double -strict $value]
            || ![expr {abs($value) < 1e20}]} {
        fail "no $what in the report"
    }
    return $value
}

# Check the tools and the kit
foreach tool {make yosys openroad klayout magic} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)] || ![file isdirectory $::env($name)]} {
        fail "$name does not name a folder"
    }
}
set libs [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
set rules [file join $::env(PDK_ROOT) sky130A libs.tech openlane]
set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

# Run the stock flow afresh, one stage at a time
file delete -force $work
file mkdir $work
foreach stage {synth floorplan place cts route finish drc} {
    puts "flow: $stage"
    set command [list make -f [file join $::env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=$config WORK_HOME=$work NUM_CORES=$cores $stage]
    if {[catch {exec {*}$command >>& $log}]} {
        fail "$stage failed, see $log"
    }
}
set odb [file join $results 6_final.odb]
set gds [file join $results 6_final.gds]
foreach file [list $odb $gds] {
    if {![file exists $file]} {
        fail "the flow left no [file tail $file]"
    }
}

# Time each corner on its own, with its own RC rules
# The slow corner takes the maximum RC and the fast corner the minimum, as sign-off pairs them.
set setup_slack {}
set hold_slack {}
set electrical {slew 0 capacitance 0 fanout 0}
foreach {corner lib rc} {slow ss_100C_1v60 max fast ff_n40C_1v95 min} {
    set spef [file join $work jesrange_seq_$corner.spef]
    set report [run_openroad sta_$corner "
read_db $odb
read_liberty [file join $libs sky130_fd_sc_hd__$lib.lib]
set ::clock_tree_built 1
read_sdc $sdc
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file [file join $rules rules.openrcx.sky130A.$rc.calibre]
write_spef $spef
read_spef $spef
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts \"slew_count \[sta::max_slew_violation_count\]\"
puts \"capacitance_count \[sta::max_capacitance_violation_count\]\"
if {\[sta::max_fanout_check_limit\] < 1e30} {
    puts \"fanout_count \[sta::max_fanout_violation_count\]\"
} else {
    puts \"fanout_count 0\"
}"]
    set setup [number $report {^worst slack max (\S+)$} "setup slack at $corner"]
    set hold [number $report {^worst slack min (\S+)$} "hold slack at $corner"]
    lappend setup_slack $setup
    lappend hold_slack $hold
    foreach kind {slew capacitance fanout} {
        dict incr electrical $kind [number $report "^${kind}_count (\\d+)\$" "$kind count at $corner"]
    }
    puts "flow: $corner ($lib, $rc RC) setup slack $setup ns, hold slack $hold ns"
}

# Check routing and antennas in the final database
set route_report [file join $work route_drc.rpt]
set report [run_openroad route_check "
read_db $odb
puts \"antenna_count \[check_antennas\]\"
drt::check_drc -output_file $route_report"]
set antenna_violations [number $report {^antenna_count (\d+)$} "antenna count"]
if {![file exists $route_report]} {
    fail "the router's check left no report"
}
set handle [open $route_report]
set route_violations [regexp -all -line {^\s*violation type:} [read $handle]]
close $handle
puts "flow: router check $route_violations, antennas $antenna_violations"

# Count the flow's KLayout DRC
set count_file [file join $reports 6_drc_count.rpt]
if {![file exists $count_file]} {
    fail "KLayout DRC left no count"
}
set handle [open $count_file]
set klayout_violations [number [read $handle] {^(\d+)$} "KLayout DRC count"]
close $handle
puts "flow: KLayout DRC $klayout_violations"

# Run the kit's full Magic DRC on the GDS
set handle [open [file join $work magic_drc.tcl] w]
puts $handle "gds readonly true
gds read $gds
load jesrange_seq
select top cell
drc euclidean on
drc style drc(full)
drc check
drc catchup
puts \"magic_count \[drc list count total\]\"
foreach {reason boxes} \[drc listall why\] {
    puts \"magic_rule \[llength \$boxes\] \$reason\"
}
quit -noprompt"
close $handle
if {[catch {exec magic -dnull -noconsole -rcfile $magicrc [file join $work magic_drc.tcl] 2>@1} output]} {
    fail "Magic DRC failed: [string range $output end-400 end]"
}
set handle [open [file join $work magic_drc.log] w]
puts $handle $output
close $handle
set magic_violations [number $output {^magic_count (\d+)$} "Magic DRC count"]
foreach {line rule} [regexp -all -inline -line {^magic_rule (.*)$} $output] {
    puts "flow: Magic rule $rule"
}
puts "flow: Magic DRC $magic_violations"

# Print the figures
puts "setup_slack_ns = [tcl::mathfunc::min {*}$setup_slack]"
puts "hold_slack_ns = [tcl::mathfunc::min {*}$hold_slack]"
puts "route_violations = $route_violations"
puts "antenna_violations = $antenna_violations"
puts "klayout_drc_violations = $klayout_violations"
puts "magic_drc_violations = $magic_violations"
puts "violations = [expr {$route_violations + $antenna_violations + $klayout_violations + $magic_violations}]"
dict for {kind count} $electrical {
    puts "${kind}_violations = $count"
}
