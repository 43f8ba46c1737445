# Sequencer flow

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build flow]
set libs $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
file mkdir $work

# Write the design configuration
set config [open [file join $work config.mk] w]
puts $config "export DESIGN_NAME = jesrange_seq
export DESIGN_NICKNAME = jesrange_seq
export PLATFORM = sky130hd
export VERILOG_FILES = $root/rtl/jesrange_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $root/rtl/jesrange_seq.sdc
export JESRANGE_SDC = $root/rtl/jesrange_seq.sdc
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
export CORNERS = slow fast
export SLOW_LIB_FILES = $libs/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $libs/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $root/scripts/sequencer_post_cts.tcl"
close $config

# Run the stock flow
puts "flow: running in $work"
set log [file join $work flow.log]
if {[catch {exec make -C $::env(FLOW_HOME) DESIGN_CONFIG=[file join $work config.mk] WORK_HOME=$work >& $log} message]} {
    puts "flow: make failed, see $log"
    exit 1
}
puts "flow: finished"

# Time the final layout one corner at a time
set odb [file join $work results sky130hd jesrange_seq base 6_final.odb]
set spef [file join $work results sky130hd jesrange_seq base 6_final.spef]
set setup 1e9
set hold 1e9
set violations 0
foreach corner {ss_100C_1v60 ff_n40C_1v95} {
    set script [open [file join $work sta_$corner.tcl] w]
    puts $script "read_db $odb
read_liberty $libs/sky130_fd_sc_hd__$corner.lib
set ::clock_tree_built 1
read_sdc $root/rtl/jesrange_seq.sdc
read_spef $spef
puts \"slack_setup [sta::worst_slack_cmd max]\"
puts \"slack_hold [sta::worst_slack_cmd min]\"
puts \"violations_setup [sta::endpoint_violation_count max]\"
puts \"violations_hold [sta::endpoint_violation_count min]\"
puts \"violations_slew [sta::max_slew_violation_count]\"
puts \"violations_cap [sta::max_capacitance_violation_count]\"
puts \"violations_fanout [sta::max_fanout_violation_count]\""
    close $script
    set report [exec openroad -no_init -exit [file join $work sta_$corner.tcl] 2>@1]
    foreach {line key value} [regexp -all -inline -line {^(slack_\w+|violations_\w+) (\S+)$} $report] {
        switch -glob $key {
            slack_setup { set setup [expr {min($setup, $value)}] }
            slack_hold { set hold [expr {min($hold, $value)}] }
            violations_* { incr violations [expr {int($value)}] }
        }
    }
    puts "flow: $corner timed"
}

puts "setup_slack_ns = $setup"
puts "hold_slack_ns = $hold"
puts "violations = $violations"
