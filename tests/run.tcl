#!/usr/bin/env tclsh
# Project tests

set root [file dirname [file dirname [file normalize [info script]]]]
set passed 0
set failed 0
set missed 0

# Read the known misses: one case name a line, then its reason after a tab
set misses [dict create]
set misses_file [file join $root tests misses]
if {[file exists $misses_file]} {
    set handle [open $misses_file]
    foreach line [split [read $handle] "\n"] {
        if {[string trim $line] ne "" && ![string match "#*" $line]} {
            lassign [split $line "\t"] name reason
            dict set misses $name $reason
        }
    }
    close $handle
}

proc check {name condition} {
    global passed failed missed misses
    if {[uplevel 1 [list expr $condition]]} {
        incr passed
        puts "pass $name"
    } elseif {[dict exists $misses $name]} {
        incr missed
        puts "miss $name ([dict get $misses $name])"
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

# Check the background option
check "4.5 nA background scales column 1" {[generator_status -background 4.5e-9 3.0 210 [file join $scratch bright.spice]] == 0}
set handle [open [file join $scratch bright.spice]]
set text [read $handle]
close $handle
regexp {iph_r4_c1 \S+ 0 pwl\(([^)]*)\)} $text -> wave
set points [split [string trim $wave]]
check "bright row 4 column 1 reads 4.704 nA" {abs([lindex $points 9] - 4.7043e-9) < 1e-12}
check "bright background reads 4.5 nA" {abs([lindex $points 5] - 4.5e-9) < 1e-15}
check "garbled background fails" {[generator_status -background bright 3.0 210 [file join $scratch bad.spice]] != 0}
check "a pixel above 5 nA fails" {[generator_status -background 4.9e-9 3.0 210 [file join $scratch bad.spice]] != 0}
check "a pixel below 0.1 nA fails" {[generator_status -background 0.1e-9 3.0 210 [file join $scratch bad.spice]] != 0}

# Check a moving scene against its two still scenes
set moving [file join $scratch moving.spice]
generator_status 5.0 210 $moving 4.5 280
set handle [open $moving]
set text [read $handle]
close $handle
regexp {iph_r7_c1 \S+ 0 pwl\(([^)]*)\)} $text -> wave
set points [split [string trim $wave]]
check "moving scene has seven points" {[llength $points] == 14}
check "the scene starts dark" {[lindex $points 1] == 0 && [lindex $points 5] > 0}
check "row 7 starts at its 5 m current" {abs([lindex $points 9] - [pixel_current 7 1 5.0]) < 1e-15}
check "row 7 ends at its 4.5 m current" {abs([lindex $points 13] - [pixel_current 7 1 4.5]) < 1e-15}
check "the move comes after the step" {[lindex $points 10] > [lindex $points 8]}

# Run a measurement deck with its placeholders filled in
proc measure {case name values} {
    global root scratch
    set handle [open [file join $root tests cases $case]]
    set text [string map $values [read $handle]]
    close $handle
    set deck [file join $scratch $name.sp]
    set handle [open $deck w]
    puts -nonewline $handle $text
    close $handle
    set figures [dict create]
    if {[catch {exec ngspice -b $deck 2>@1} output]} {
        dict set figures error 1
    }
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = ([-+0-9.eE]+)$} [string trim $line] -> key value]} {
            dict set figures $key $value
        }
    }
    return $figures
}

proc near {figures key value tolerance} {
    return [expr {[dict exists $figures $key] && abs([dict get $figures $key] - $value) <= $tolerance}]
}

cd $root

# Check the latch reading on known words
puts "tests: latch measure"
set first [measure measure_latch.sp latch_first {@wake@ 1}]
check "first wake reads code 9" {[near $first code 9 0]}
check "first wake reads row 7" {[near $first row 7 0]}
check "first wake reads valid" {[near $first valid 1 0] && [near $first miss 0 0]}
set second [measure measure_latch.sp latch_second {@wake@ 2}]
check "second wake reads code 5" {[near $second code 5 0]}
set none [measure measure_latch.sp latch_none {@wake@ 3}]
check "a wake that never comes gives no code" {![dict exists $none code]}

# Check the wake time on known words, flicker after and before the right word
puts "tests: wake measure"
set late [measure measure_wake.sp wake_late {@rise@ 17u @rise_edge@ 17.01u @glitch@ 20u @glitch_edge@ 20.01u @glitch_end@ 21u @glitch_end_edge@ 21.01u @right@ 3 @valid_high@ 1.8 @end@ 64u}]
check "flicker at 20 us gives 11 us" {[near $late t_valid_us 11 0.05]}
check "valid at 42 us gives 32 us" {[near $late t_code_us 32 0.05]}
check "valid high after the latch reads 1" {[near $late valid 1 0]}
set early [measure measure_wake.sp wake_early {@rise@ 17u @rise_edge@ 17.01u @glitch@ 12u @glitch_edge@ 12.01u @glitch_end@ 13u @glitch_end_edge@ 13.01u @right@ 3 @valid_high@ 1.8 @end@ 64u}]
check "flicker at 12 us gives 7 us" {[near $early t_valid_us 7 0.05]}
check "a settled word says so" {[near $early settled 1 0]}
set wrong [measure measure_wake.sp wake_wrong {@rise@ 17u @rise_edge@ 17.01u @glitch@ 12u @glitch_edge@ 12.01u @glitch_end@ 13u @glitch_end_edge@ 13.01u @right@ 4 @valid_high@ 1.8 @end@ 64u}]
check "a word that never comes right is not settled" {[near $wrong settled 0 0] && [dict get $wrong t_valid_us] > 49}
set garbled [measure measure_wake.sp wake_garbled {@rise@ 17u @rise_edge@ 17.01u @glitch@ 12u @glitch_edge@ 12.01u @glitch_end@ 13u @glitch_end_edge@ 13.01u @right@ three @valid_high@ 1.8 @end@ 64u}]
check "a garbled expected row gives no time" {![dict exists $garbled t_valid_us]}
set unflagged [measure measure_wake.sp wake_missed {@rise@ 17u @rise_edge@ 17.01u @glitch@ 20u @glitch_edge@ 20.01u @glitch_end@ 21u @glitch_end_edge@ 21.01u @right@ 3 @valid_high@ 0 @end@ 64u}]
check "valid low after the latch reads 0" {[near $unflagged valid 0 0]}
check "a flag that never rises gives the run length" {[near $unflagged t_code_us 54 0.05]}
set open [measure measure_wake.sp wake_open {@rise@ 17u @rise_edge@ 17.01u @glitch@ 20u @glitch_edge@ 20.01u @glitch_end@ 21u @glitch_end_edge@ 21.01u @right@ 3 @valid_high@ 1.8 @end@ 50u}]
check "a run that ends awake still times the word" {[near $open t_valid_us 11 0.05] && [near $open settled 1 0]}
check "a run that ends awake still reads valid" {[near $open valid 1 0]}
set cut [measure measure_wake.sp wake_cut {@rise@ 17u @rise_edge@ 17.01u @glitch@ 20u @glitch_edge@ 20.01u @glitch_end@ 21u @glitch_end_edge@ 21.01u @right@ 3 @valid_high@ 1.8 @end@ 40u}]
check "a run that ends before the latch gives no valid" {![dict exists $cut valid]}
set ready [measure measure_wake.sp wake_ready {@rise@ 2u @rise_edge@ 2.01u @glitch@ 62u @glitch_edge@ 62.01u @glitch_end@ 63u @glitch_end_edge@ 63.01u @right@ 3 @valid_high@ 1.8 @end@ 64u}]
check "a word right before the wake gives 0 us" {[near $ready t_valid_us 0 0.01] && [near $ready settled 1 0]}

# Check the held-value measure, the worst output and line in both orders and with its sign
puts "tests: held-value measure"
set held_values {@bp_back@ 0.004 @bp_latch@ 0.0007 @tail_back@ -0.003 @tail_latch@ -0.0005 @d2@ 0.02 @d7@ -0.025 @vtn@ vtn}
set lower [measure measure_held.sp held_lower [concat $held_values {@v2@ 0.905 @v7@ 0.892 @end@ 45u}]]
check "held value takes the largest drop, -8 mV" {[near $lower vo_mv -8 0.01]}
check "row 4 output 2 reads 5 mV" {[near $lower vo_r4_c2_mv 5 0.01]}
check "vbp reads 4 mV at 5 us and 0.7 mV at the latch" {[near $lower vbp_5us_mv 4 0.01] && [near $lower vbp_latch_mv 0.7 0.01]}
check "vcas reads 0 at 5 us and -0.2 mV at the latch" {[near $lower vcas_5us_mv 0 0.01] && [near $lower vcas_latch_mv -0.2 0.01]}
check "a dip in sleep is not read at 5 us" {[near $lower vtn_5us_mv 0 0.01] && [near $lower vtn_latch_mv 0 0.01]}
check "lines take the largest change, 4 and 0.7 mV" {[near $lower lines_5us_mv 4 0.01] && [near $lower lines_latch_mv 0.7 0.01]}
check "float takes the largest drop, -25 mV" {[near $lower float_mv -25 0.01]}
set higher [measure measure_held.sp held_higher {@bp_back@ 0.002 @bp_latch@ 0.0005 @tail_back@ -0.006 @tail_latch@ -0.0009 @d2@ 0.03 @d7@ -0.01 @vtn@ vtn @v2@ 0.909 @v7@ 0.897 @end@ 45u}]
check "held value takes the largest rise, 9 mV" {[near $higher vo_mv 9 0.01]}
check "lines take the largest drop, -6 and -0.9 mV" {[near $higher lines_5us_mv -6 0.01] && [near $higher lines_latch_mv -0.9 0.01]}
check "float takes the largest rise, 30 mV" {[near $higher float_mv 30 0.01]}
set gone [measure measure_held.sp held_gone [concat [lrange $held_values 0 end-1] {vtn_gone @v2@ 0.905 @v7@ 0.892 @end@ 45u}]]
check "a missing line gives no line figures" {![dict exists $gone lines_5us_mv] && ![dict exists $gone lines_latch_mv] && ![dict exists $gone vtn_5us_mv]}
set short [measure measure_held.sp held_short [concat $held_values {@v2@ 0.905 @v7@ 0.892 @end@ 38u}]]
check "a run that ends before the latch gives no held value" {![dict exists $short vo_mv] && ![dict exists $short float_mv] && ![dict exists $short lines_latch_mv]}
set asleep [measure measure_held.sp held_asleep [concat $held_values {@v2@ 0.905 @v7@ 0.892 @end@ 9u}]]
check "a run that ends asleep gives no held figure" {![dict exists $asleep lines_5us_mv] && ![dict exists $asleep lines_latch_mv] && ![dict exists $asleep float_mv] && ![dict exists $asleep vo_mv] && ![dict exists $asleep vbp_5us_mv]}

# Check the supply averages and their signs
puts "tests: supply measure"
set supply [measure measure_supply.sp supply {@end@ 60u}]
check "awake current reads 45 uA" {[near $supply active_ua 45 0.01]}
check "sleep current reads 0.1 uA" {[near $supply sleep_ua 0.1 0.001]}
check "IBIAS reads 1 uA" {[near $supply ibias_ua 1 0.001]}
check "IBIAS pin reads 0.8 V asleep and 0.7 V awake" {[near $supply ibias_pin_sleep_v 0.8 0.001] && [near $supply ibias_pin_awake_v 0.7 0.001]}
set asleep [measure measure_supply.sp supply_asleep {@end@ 20u}]
check "a run that ends asleep gives no supply figure" {![dict exists $asleep sleep_ua] && ![dict exists $asleep active_ua] && ![dict exists $asleep ibias_ua]}
set short [measure measure_supply.sp supply_short {@end@ 50u}]
check "a run that ends before the latch gives no supply figure" {![dict exists $short sleep_ua] && ![dict exists $short active_ua] && ![dict exists $short ibias_pin_awake_v]}

# Check the extremes of the row in both orders
puts "tests: row operating-point measure"
set ordered [measure measure_row_op.sp row_op_a {@v1@ 0.7 @v2@ 0.9 @v8@ 1.05 @t2@ 0.2 @t7@ 0.4}]
check "lowest vo is 0.7 V" {[near $ordered vo_min 0.7 1e-6]}
check "highest vo is 1.05 V" {[near $ordered vo_max 1.05 1e-6]}
check "lowest tail is 0.2 V" {[near $ordered tail_v 0.2 1e-6]}
set reversed [measure measure_row_op.sp row_op_b {@v1@ 1.05 @v2@ 0.9 @v8@ 0.7 @t2@ 0.4 @t7@ 0.2}]
check "lowest vo is 0.7 V in the other order" {[near $reversed vo_min 0.7 1e-6]}
check "highest vo is 1.05 V in the other order" {[near $reversed vo_max 1.05 1e-6]}
check "lowest tail is 0.2 V in the other order" {[near $reversed tail_v 0.2 1e-6]}

# Check the retention measure, the worst output in both orders and with its sign
puts "tests: retention measure"
set lower [measure measure_retention.sp retention_lower {@v2@ 0.905 @v7@ 0.892 @end@ 40u}]
check "retention takes the largest drop, -8 mV" {[near $lower dv_mv -8 0.01]}
set higher [measure measure_retention.sp retention_higher {@v2@ 0.909 @v7@ 0.897 @end@ 40u}]
check "retention takes the largest rise, 9 mV" {[near $higher dv_mv 9 0.01]}
set short [measure measure_retention.sp retention_short {@v2@ 0.905 @v7@ 0.892 @end@ 25u}]
check "a run that ends before wake-up gives no retention" {![dict exists $short dv_mv]}

# Check the start-up measure, the last output in both orders
puts "tests: start-up measure"
set third [measure measure_startup.sp startup_third {@t3@ 49u @t3_edge@ 50u @t6@ 29u @t6_edge@ 30u @end@ 100u}]
check "start-up takes the last output, near 50 us" {[near $third t_ready_us 50 0.05]}
set sixth [measure measure_startup.sp startup_sixth {@t3@ 29u @t3_edge@ 30u @t6@ 59u @t6_edge@ 60u @end@ 100u}]
check "start-up takes the last output, near 60 us" {[near $sixth t_ready_us 60 0.05]}
set cut [measure measure_startup.sp startup_cut {@t3@ 49u @t3_edge@ 50u @t6@ 29u @t6_edge@ 30u @end@ 80u}]
check "a run cut short gives no start-up time" {![dict exists $cut t_ready_us]}

# Check the step measure with both signs
puts "tests: step measure"
set rise [measure measure_step.sp step_rise {@after@ 0.94 @end@ 40u}]
check "a rise of 40 mV reads 40 mV" {[near $rise dv_mv 40 0.01]}
set fall [measure measure_step.sp step_fall {@after@ 0.86 @end@ 40u}]
check "a fall of 40 mV reads -40 mV" {[near $fall dv_mv -40 0.01]}
set early [measure measure_step.sp step_early {@after@ 0.94 @end@ 25u}]
check "a run that ends before the settled time gives no step" {![dict exists $early dv_mv]}

# Check the row offset arithmetic in both orders
puts "tests: row offset measure"
set ahead [measure measure_row_offset.sp offset_ahead {@uniform_a@ 0.2u @uniform_b@ 0.1u @current_a@ 2u @current_b@ 1.8u}]
check "row A ahead by 0.2 uA of 1.9 uA reads 10.53%" {[near $ahead offset_pct 10.526 0.01]}
check "the mean row current reads 1.9 uA" {[near $ahead sharp_row_ua 1.9 0.001]}
check "the uniform offset reads 5.26%" {[near $ahead uniform_offset_pct 5.263 0.01]}
set behind [measure measure_row_offset.sp offset_behind {@uniform_a@ 0.1u @uniform_b@ 0.2u @current_a@ 1.8u @current_b@ 2u}]
check "row A behind reads -10.53%" {[near $behind offset_pct -10.526 0.01]}
set failed_row [measure measure_row_offset.sp offset_failed {@uniform_a@ 0.2u @uniform_b@ 0.1u @current_a@ 2u @current_b@ -1}]
check "a failed current reading gives no offset" {![dict exists $failed_row offset_pct]}

# Check the ADAPT charge fit, with both signs, a run cut short and a response that grows
puts "tests: ADAPT charge measure"
set falling [measure measure_adapt.sp adapt_falling {@scale@ 1 @ratio@ 0.6 @end@ 50u}]
check "a fall of 4 mV in four frames reads -1 mV an ADAPT" {[near $falling shift_mean_mv -1.0 1e-4]}
check "the spread of the shift reads 0.058 mV" {[near $falling shift_sigma_mv 0.05774 1e-4]}
check "the object's response reads 50 mV" {[near $falling response_mv 50.0 1e-3]}
check "a ratio of 0.6 in eight frames reads a share of 6.18%" {[near $falling share_pct 6.184 0.002]}
check "the still scene settles 16.2 mV low" {[near $falling standing_mean_mv -16.17 0.01]}
check "the standing spread reads 0.93 mV" {[near $falling standing_sigma_mv 0.9337 1e-3]}
check "the row signal reads eight responses of 50 mV" {[near $falling row_signal_mv 400.0 0.01]}
check "the standing spread reads 1.90% of that row" {[near $falling standing_offset_pct 1.8957 0.002]}
set rising [measure measure_adapt.sp adapt_rising {@scale@ -1 @ratio@ 0.6 @end@ 50u}]
check "a rise reads +1 mV an ADAPT" {[near $rising shift_mean_mv 1.0 1e-4]}
check "a rise settles 16.2 mV high" {[near $rising standing_mean_mv 16.17 0.01]}
set cut [measure measure_adapt.sp adapt_cut {@scale@ 1 @ratio@ 0.6 @end@ 35u}]
check "a run cut short gives no shift" {![dict exists $cut shift_mean_mv]}
set growing [measure measure_adapt.sp adapt_growing {@scale@ 1 @ratio@ 1.2 @end@ 50u}]
check "a response that grows gives no standing figure" {![dict exists $growing standing_mean_mv]}

# Check the many-frames measure on ramps of known rate, the worst in both orders
# Latches fall every 10 us from 10 us, so 20 frames span 190 us and the last 16 span 160 us.
puts "tests: many-frames measure"
set rising [measure measure_many_frames.sp frames_rising {@frames@ 20 @r2@ 50 @r7@ -40 @vo8@ vo8 @end@ 205u}]
check "a ramp of 50 V/s shifts 9.5 mV from the first frame" {[near $rising shift_mv 9.5 0.01]}
check "the same ramp moves 8 mV over the last 16 frames" {[near $rising drift16_mv 8 0.01]}
set falling [measure measure_many_frames.sp frames_falling {@frames@ 20 @r2@ 40 @r7@ -50 @vo8@ vo8 @end@ 205u}]
check "a fall of 50 V/s in the other order shifts -9.5 mV" {[near $falling shift_mv -9.5 0.01]}
check "the fall moves -8 mV over the last 16 frames" {[near $falling drift16_mv -8 0.01]}
set dropped [measure measure_many_frames.sp frames_dropped {@frames@ 20 @r2@ 50 @r7@ -40 @vo8@ vx8 @end@ 205u}]
check "a missing output gives no shift" {![dict exists $dropped shift_mv] && ![dict exists $dropped drift16_mv]}
set cut [measure measure_many_frames.sp frames_cut {@frames@ 20 @r2@ 50 @r7@ -40 @vo8@ vo8 @end@ 195u}]
check "a run that ends before the last latch gives no shift" {![dict exists $cut shift_mv] && ![dict exists $cut drift16_mv]}
set few [measure measure_many_frames.sp frames_few {@frames@ 16 @r2@ 50 @r7@ -40 @vo8@ vo8 @end@ 205u}]
check "16 frames give no change over the last 16" {![dict exists $few shift_mv] && ![dict exists $few drift16_mv]}

# Check the frame drive against the sequencer's schedule
puts "tests: frame drive"
proc frames_status {args} {
    global root
    return [catch {exec tclsh [file join $root scripts frames.tcl] {*}$args 2>@1}]
}
set drive [file join $scratch frames.spice]
check "a drive of 20 frames is written" {[frames_status -frames 20 $drive] == 0}
set handle [open $drive]
set text [read $handle]
close $handle
regexp {\.csparam frames=(\d+)} $text -> frames
check "the drive names its 20 frames" {$frames == 20}
regsub -all {\n\+} $text { } joined
regexp {Vsb sb_drive 0 pwl\(([^)]*)\)} $joined -> wave
set sb_points [string map {\{vdd\} 1} $wave]
check "S_b opens at the end of RESET, 200 us" {[lindex $sb_points 2] == 2e-4 && [lindex $sb_points 5] == 0}
check "the first ADAPT runs from 435 to 485 us" {abs([lindex $sb_points 6] - 435e-6) < 1e-12 && abs([lindex $sb_points 10] - 485e-6) < 1e-12}
check "the next ADAPT begins at the first latch 1000 cycles on, in the sixth frame at 1657 us" {abs([lindex $sb_points 14] - 1657e-6) < 1e-12}
regexp {Vsleep sleep_drive 0 pwl\(([^)]*)\)} $joined -> wave
set sleep_points [string map {\{vdd\} 1} $wave]
check "the first SLEEP runs from 201 to 401 us" {abs([lindex $sleep_points 2] - 201e-6) < 1e-12 && abs([lindex $sleep_points 6] - 401e-6) < 1e-12}
check "a frame without ADAPT lasts 234 us" {abs([lindex $sleep_points 18] - [lindex $sleep_points 10] - 234e-6) < 1e-12}
regexp {I1 pd1 0 (\S+)} $text -> light
check "pixel 1 carries the sharp row's bar, 1.0454 nA" {abs($light - [pixel_current 4 1 3.0]) < 1e-15}
check "a garbled frame count fails" {[frames_status -frames many $drive] != 0}
check "an unknown option fails" {[frames_status -rate 2 $drive] != 0}
check "too few frames for a change over 16 fail" {[frames_status -frames 12 $drive] != 0}
check "a missing output path fails" {[frames_status -frames 20] != 0}
set slow [file join $scratch frames_slow.spice]
frames_status -frames 20 -adapt_period 3796 $slow
set handle [open $slow]
regsub -all {\n\+} [read $handle] { } joined
close $handle
regexp {Vsb sb_drive 0 pwl\(([^)]*)\)} $joined -> wave
set sb_points [string map {\{vdd\} 1} $wave]
check "a 3796-cycle period adapts again in the 17th frame, at 4231 us" {abs([lindex $sb_points 14] - 4231e-6) < 1e-12}

# Check the frame drive against the RTL, edge by edge from the end of RESET
puts "tests: frame drive against the sequencer RTL"
proc drive_edges {joined source} {
    global cycle_s
    regexp "$source \\S+ 0 pwl\\((\[^)\]*)\\)" $joined -> wave
    set points [string map {\{vdd\} 1} $wave]
    set edges {}
    foreach {t old t_new new} [lrange $points 2 end] {
        lappend edges [expr {round($t / 1e-6)}] $new
    }
    return $edges
}
proc relative_edges {edges start} {
    set shifted {}
    foreach {cycle level} $edges {
        lappend shifted [expr {$cycle - $start}] $level
    }
    return $shifted
}
set image [file join $scratch frames_schedule.vvp]
file delete $image
catch {exec iverilog -g2012 -o $image [file join $root rtl jesrange_seq.sv] [file join $root tests cases frames_schedule_tb.sv] 2>@1}
set rtl_edges [dict create sb {} sleep {}]
if {[file exists $image] && ![catch {exec vvp -n $image 2>@1} output]} {
    foreach line [split $output "\n"] {
        if {[regexp {^edge (\w+) (\d+) (\d)$} $line -> signal cycle level]} {
            dict lappend rtl_edges $signal $cycle $level
        }
    }
}
set drive [file join $scratch frames_rtl.spice]
frames_status -frames 20 $drive
set handle [open $drive]
regsub -all {\n\+} [read $handle] { } joined
close $handle
set drive_sb [drive_edges $joined Vsb]
set drive_sleep [drive_edges $joined Vsleep]
set rtl_sb [dict get $rtl_edges sb]
set rtl_sleep [dict get $rtl_edges sleep]
check "the RTL ran 20 frames" {[llength $rtl_sleep] >= 80}
if {[llength $rtl_sb] >= 2 && [llength $drive_sb] >= 2} {
    set rtl_start [lindex $rtl_sb 0]
    set drive_start [lindex $drive_sb 0]
    set rtl_sb [relative_edges $rtl_sb $rtl_start]
    set rtl_sleep [lrange [relative_edges $rtl_sleep $rtl_start] 0 [expr {[llength $drive_sleep] - 1}]]
    set drive_sb [relative_edges $drive_sb $drive_start]
    set drive_sleep [relative_edges $drive_sleep $drive_start]
}
check "sb of the drive follows the RTL in every frame" {[llength $drive_sb] >= 8 && $drive_sb eq $rtl_sb}
check "sleep of the drive follows the RTL in every frame" {[llength $drive_sleep] >= 80 && $drive_sleep eq $rtl_sleep}

# Check the leakage drift on outputs of known rate, with both signs, a missing output and a short run
puts "tests: leakage drift measure"
set rising [measure measure_leak.sp leak_rising {@scale@ 1 @last@ 8 @late@ 55u @end@ 60u}]
check "outputs rising at 1 to 8 V/s read 4.5 V/s" {[near $rising leak_rate 4.5 1e-3]}
check "their spread reads 2.45 V/s" {[near $rising leak_spread 2.4495 1e-3]}
set falling [measure measure_leak.sp leak_falling {@scale@ -1 @last@ 8 @late@ 55u @end@ 60u}]
check "falling outputs read -4.5 V/s" {[near $falling leak_rate -4.5 1e-3]}
set dropped [measure measure_leak.sp leak_dropped {@scale@ 1 @last@ 9 @late@ 55u @end@ 60u}]
check "a missing output gives no rate" {![dict exists $dropped leak_rate]}
set short [measure measure_leak.sp leak_short {@scale@ 1 @last@ 8 @late@ 55u @end@ 50u}]
check "a run that ends before the late reading gives no rate" {![dict exists $short leak_rate]}

# Check the search for the winner-take-all input in both netlist forms
puts "tests: winner-take-all input search"
proc wta_input {netlist} {
    global root scratch
    set control [file join $scratch wta_input.control]
    file delete $control
    set status [catch {exec tclsh [file join $root scripts wta_input.tcl] [file join $root tests cases $netlist] $control 2>@1}]
    set text ""
    if {[file exists $control]} {
        set handle [open $control]
        set text [read $handle]
        close $handle
    }
    return [list $status $text]
}
lassign [wta_input wta_input_flat.spice] status text
check "the flat row slice finds the lvt device on sml, vc and vssa" {$status == 0 && [string match "*set current_a = @m.xrowa.x31.msky130_fd_pr__nfet_01v8_lvt\\\[id\\\]*" $text]}
check "the flat row slice names row B too" {[string match "*@m.xrowb.x31.*" $text]}
lassign [wta_input wta_input_hierarchy.spice] status text
check "the hierarchy finds the input device of the winner-take-all cell" {$status == 0 && [string match "*@m.xrowa.xwta.xinput.msky130_fd_pr__nfet_01v8_lvt*" $text]}
lassign [wta_input wta_input_none.spice] status text
check "a row slice without the device fails" {$status != 0 && $text eq ""}
lassign [wta_input missing.spice] status text
check "a missing netlist fails" {$status != 0}

# Build a model testbench into the scratch folder
proc build_model {name top args} {
    global root scratch
    set image [file join $scratch $name.vvp]
    file delete $image
    catch {exec iverilog -g2012 -I [file join $root model] -s $top -o $image {*}$args 2>@1}
    return $image
}

# Run a model testbench and read its figures
proc model_run {image args} {
    set figures [dict create]
    if {![file exists $image] || [catch {exec vvp -n $image {*}$args 2>@1} output]} {
        dict set figures error 1
        if {![info exists output]} {
            return $figures
        }
    }
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = ([-+0-9.eE]+)$} [string trim $line] -> key value]} {
            dict set figures $key $value
        }
    }
    return $figures
}

proc relative {figures key value tolerance} {
    return [expr {[dict exists $figures $key] && abs([dict get $figures $key] / $value - 1.0) <= $tolerance}]
}

# Check the model's optics against the scene generator
puts "tests: model scene functions"
set image [build_model model_scene model_scene_tb model/jesrange_scene.sv tests/cases/model_scene_tb.sv]
set scene [model_run $image]
check "model blur of row 3 at 3 m matches the generator" {[relative $scene blur_r3_3m0 [blur_px 3 3.0] 1e-9]}
check "model blur of row 5 at 3 m matches the generator" {[relative $scene blur_r5_3m0 [blur_px 5 3.0] 1e-9]}
check "model keeps 0.454 on the sharp row" {[relative $scene kept_r4_3m0 [kept_amplitude 4 3.0] 1e-9]}
check "model row 8 at 4.5 m matches the generator" {[relative $scene kept_r8_4m5 [kept_amplitude 8 4.5] 1e-9]}
check "model column 1 is bright" {[relative $scene current_r4_c1_3m0 [pixel_current 4 1 3.0] 1e-9]}
check "model column 2 is dark" {[relative $scene current_r4_c2_3m0 [pixel_current 4 2 3.0] 1e-9]}
check "model bright background reads 4.704 nA" {[relative $scene current_r4_c1_bright 4.7043e-9 1e-4]}

# Check the parameter reader on a known file and on bad ones
puts "tests: model parameter reader"
set image [build_model model_params model_params_tb rtl/jesrange_seq.sv model/jesrange_model.sv tests/cases/model_params_tb.sv]
set known [model_run $image +params=tests/cases/params_known.txt]
check "known file reads ut, kappa and c_in" {[near $known ut 0.025 1e-9] && [near $known kappa 0.5 1e-9] && [relative $known c_in 2e-14 1e-6]}
check "known file reads the loop" {[relative $known amp_pole 1e5 1e-6] && [near $known gain 24 1e-9] && [relative $known t_restart 3e-6 1e-6]}
check "known file reads the slice" {[relative $known slice_gm 4e-6 1e-6] && [near $known slice_dead 0 0] && [relative $known slice_i0 6e-9 1e-6]}
check "known file reads the winner-take-all" {[near $known wta_res 0.1 1e-9] && [relative $known wta_delay 7e-7 1e-6]}
check "known file reads the float and the row restart" {[near $known float_rise 0.1 1e-9] && [relative $known float_time 2e-5 1e-6] && [near $known restart_share 0.2 1e-9] && [relative $known restart_time 1e-6 1e-6]}
check "known file reads the surge" {[relative $known surge_current 1e-7 1e-6] && [relative $known surge_time 5e-7 1e-6] && [relative $known surge_decay 1e-6 1e-6]}
check "known file reads a falling leakage drift" {[relative $known leak_rate -2e-3 1e-6]}
check "known file reads the partial share and the lead charge" {[relative $known t_partial 1e-6 1e-6] && [near $known partial_share 0.05 1e-9] && [relative $known wta_charge 2e-15 1e-6]}
check "ADAPT options default to no shift and a full share" {[near $known adapt_shift 0 0] && [near $known adapt_share 1 0]}
set options [model_run $image +params=tests/cases/params_known.txt +adapt_shift=-2e-3 +adapt_share=0.06]
check "ADAPT options read -2 mV and 6%" {[relative $options adapt_shift -2e-3 1e-6] && [relative $options adapt_share 0.06 1e-6]}
set typical [model_run $image]
check "without a file the typical parameters are read" {![dict exists $typical error] && [dict exists $typical ut]}
foreach {case label} {
    nothing.txt "a missing file fails"
    params_garbled.txt "a garbled value fails"
    params_bare.txt "a name without a value fails"
    params_unknown.txt "an unknown name fails"
    params_missing.txt "a missing name fails"
    params_twice.txt "a name given twice fails"
    params_negative.txt "a negative capacitance fails"
    params_share.txt "a restart share above 1 fails"
    params_surge.txt "a surge without a decay fails"
    params_partial.txt "a partial share that starts after the restart fails"
} {
    set bad [model_run $image +params=tests/cases/$case]
    check $label {[dict exists $bad error] && ![dict exists $bad ut]}
}
set bad [model_run $image +params=tests/cases/params_known.txt +adapt_share=1.5]
check "an ADAPT share above 1 fails" {[dict exists $bad error] && ![dict exists $bad ut]}

# Check the rows on one lit pixel of known light
# e nA on a 1 nA background gives vo = gain ut = 0.6 V, so the centre slice sees 0.6 V and its
# neighbours 0.3 V each: 4.8 uA at 4 uA/V, plus 48 nA of zero-contrast current in every row.
# Each row passes 5% of that from 1 us after wake-up, then restarts 3 us after wake-up and passes
# 1 - 0.8 exp(-t / 1 us) of it, read on the model's tick 0.904 us after the delay (67.6%, 3.278 uA).
# Every row carries a surge of 100 nA exp(-(t - 0.5 us) / 1 us) from 0.5 us after wake-up,
# 22.45 nA on the last fine tick at 1.994 us. Row 2 then leads row 5 by 0.2424 - 0.0024 uA, of
# which 0.2375 uA lies beyond the resolution of 10%: a lead charge of 2 fC is met at once, and
# one of 0.4 pC holds the word back for 1.7 us, past the read at 2 us but not the read at 4 us. The ticks run every 10 ns for the first 2 us after the wake and every 100 ns after.
# Every output floats up 0.1 (1 - exp(-t / 20 us)) in sleep, 99.4 mV after 102 us, which the rows
# see only as the lit pixel's faster loop brings its float back first, about 2 nA at 40 us.
puts "tests: model rows"
set image [build_model model_rows model_rows_tb rtl/jesrange_seq.sv model/jesrange_model.sv tests/cases/model_rows_tb.sv]
set middle [model_run $image +params=tests/cases/params_known.txt]
check "a lit pixel settles at 600 mV" {[near $middle settled_vo_mv 600 0.01]}
check "its row carries 4.848 uA" {[near $middle settled_row2_ua 4.848 0.001]}
check "a dark row carries its 48 nA" {[near $middle settled_row5_ua 0.048 1e-6]}
check "row 2 wins" {[near $middle settled_win 2 0]}
check "no row conducts and no bit is set in sleep" {[near $middle asleep_row2_ua 0 0] && [near $middle asleep_win 0 0]}
check "within the restart delay every row carries the surge, 22.45 nA, and 5% of its slice current, and row 2 wins" {[near $middle restart_row2_ua 0.26485 0.0002] && [near $middle restart_row5_ua 0.02485 0.0002] && [near $middle restart_win 2 0]}
check "row 2 passes 68% of its current 0.9 us after the delay" {[near $middle recovering_row2_ua 3.281 0.01]}
check "row 2 wins again after the restart" {[near $middle awake_row2_ua 4.848 0.005] && [near $middle awake_win 2 0]}
set held [model_run $image +params=tests/cases/params_charge.txt]
check "a lead charge of 0.4 pC holds the word back at 2 us and lets it through by 4 us" {[near $held restart_win 0 0] && [near $held recovering_win 2 0]}
set edge [model_run $image +params=tests/cases/params_known.txt +column=1]
check "an edge pixel takes its neighbour twice, 3.648 uA" {[near $edge settled_row2_ua 3.648 0.001]}
set dimmed [model_run $image +params=tests/cases/params_known.txt +dim=1]
check "vo floats up 99.4 mV through 102 us of sleep" {[near $dimmed asleep_vo_mv 699.4 0.5]}
check "the float leaves the rows alone once they restart" {[near $middle awake_row5_ua 0.048 1e-6]}
check "the pd node follows a dimmed pixel with 1 us, -520 mV after 2 us" {[near $dimmed early_node_mv -520 10]}
check "the dimmed pixel is seen at once on wake-up" {[dict exists $dimmed restart_vo_mv] && [dict get $dimmed restart_vo_mv] < 590 && [dict get $dimmed restart_vo_mv] > 400}

# Check the wake-up measure on known signals
puts "tests: model wake measure"
set image [build_model wake_measure wake_measure_tb model/wake_measure.sv tests/cases/wake_measure_tb.sv]
set late [model_run $image]
check "model flicker at 20 us gives 11 us" {[near $late t_valid_us 11 0.001]}
check "10% of a 10 us rise comes at 1.008 us" {[near $late t_sml10_us 1.0084 0.001]}
check "50% of a 10 us rise comes at 6.532 us" {[near $late t_sml50_us 6.532 0.001]}
check "the rise ends at 959.2 nA" {[near $late sml_final_na 959.24 0.01]}
check "model valid high after the latch reads 1" {[near $late valid 1 0]}
set early [model_run $image +glitch=12 +glitch_end=13]
check "model flicker at 12 us gives 7 us" {[near $early t_valid_us 7 0.001]}
set ramp [model_run $image +shape=ramp]
check "a ramp crosses 10% at 3.2 us and 50% at 16 us" {[near $ramp t_sml10_us 3.2 0.001] && [near $ramp t_sml50_us 16 0.001]}
set wrong [model_run $image +row=5]
check "a word that never comes right gives the whole 50 us window" {[near $wrong t_valid_us 50 0.001]}
set low [model_run $image +valid=0]
check "model valid low after the latch reads 0" {[near $low valid 0 0]}
set flat [model_run $image +shape=none]
check "a row current that never rises fails" {[dict exists $flat error] && ![dict exists $flat t_sml10_us]}
set cut [model_run $image +end=50]
check "a run that ends awake gives no wake-up time" {[dict exists $cut error] && ![dict exists $cut t_valid_us]}
set windowed [model_run $image +glitch=52 +glitch_end=53 +window_us=40]
check "a flicker after a 40 us window is not seen, 7 us" {[near $windowed t_valid_us 7 0.001]}
set unwindowed [model_run $image +glitch=52 +glitch_end=53]
check "the same flicker without a window gives 43 us" {[near $unwindowed t_valid_us 43 0.001]}
set wrong_windowed [model_run $image +row=5 +window_us=40]
check "a word that never comes right gives the whole 40 us window" {[near $wrong_windowed t_valid_us 40 0.001]}
set brief [model_run $image +window_us=30]
check "a window that ends before the flag is read fails" {[dict exists $brief error] && ![dict exists $brief t_valid_us]}
# Load the model bench as a library
set argv0 library
source [file join $root scripts model_bench.tcl]
set ut_27 [expr {$boltzmann * 300.15 / $charge}]

# Write a table as wrdata does, from columns of equal length
proc write_table {name names columns} {
    global scratch
    set path [file join $scratch $name]
    set handle [open $path w]
    puts $handle [join $names " "]
    for {set i 0} {$i < [llength [lindex $columns 0]]} {incr i} {
        set row {}
        foreach column $columns {
            lappend row [lindex $column $i]
        }
        puts $handle [join $row " "]
    }
    close $handle
    return $path
}

# Return 1 when a script raises an error
proc fails {script} {
    return [catch {uplevel 1 $script}]
}

# Run the loop deck and measure its step against the still pixel
proc loop_step {name a amplitude end} {
    global root scratch step_time step_edge step_fractions
    set table [file join $scratch $name.txt]
    file delete $table
    measure model_loop.sp $name [list @a@ $a @amplitude@ $amplitude @end@ $end @table@ $table]
    set data [read_table $table]
    return [step_response [column $data time] [column $data v(stepped)] [column $data v(still)] \
        $step_time $step_edge $step_fractions]
}

# Check the loop's step response on its closed forms
puts "tests: receptor loop response"
set omega 2e5
check "a damping of 1 reaches 50% at 1.678 / omega" {abs([loop_crossing 4e5 1e5 0.5] * $omega - 1.6783) < 1e-3}
check "a fast input pole leaves the amplifier pole, 50% at ln 2 / b" {abs([loop_crossing 1e9 1e5 0.5] * 1e5 - log(2)) < 1e-3}
check "a damping of 0.5 crosses 90% before its peak" {[loop_crossing 1e5 1e5 0.9] < acos(-1) / (1e5 * sqrt(0.75))}

# Check the step measure and the loop fit on a simulated second-order step
puts "tests: receptor step measure and fit"
set input_pole [expr {1.05e-9 / ($ut_27 * 100e-15)}]
set rising [loop_step loop_rising $input_pole 0.05 530u]
check "a 50 mV step reads 50 mV" {abs([dict get $rising amplitude] - 0.05) < 0.2e-3}
check "its 50% time matches the closed form" {abs([dict get $rising 0.5] / [loop_crossing $input_pole 1e5 0.5] - 1) < 0.01}
set falling [loop_step loop_falling $input_pole -0.05 530u]
check "a falling step reads -50 mV" {abs([dict get $falling amplitude] + 0.05) < 0.2e-3}
check "a falling step has the same 10% time" {abs([dict get $falling 0.1] / [dict get $rising 0.1] - 1) < 0.01}
set fitted [fit_loop $ut_27 [list 1e-9 [dict remove $rising amplitude]] 1.1]
check "the fit finds 100 fF on the input" {abs([dict get $fitted c_in] / 100e-15 - 1) < 0.03}
check "the fit finds an amplifier pole of 1e5 per second" {abs([dict get $fitted amp_pole] / 1e5 - 1) < 0.03}
check "a step cut short fails" {[fails {loop_step loop_cut $input_pole 0.05 360u}]}
check "a step that has not settled fails" {[fails {loop_step loop_slow 2e3 0.05 530u}]}
check "a negative step time fails the fit" {[fails {fit_loop $ut_27 {1e-9 {0.1 -1e-6 0.5 1e-5}} 1.1}]}
set known_steps [list 1e-9 [dict remove $rising amplitude]]
check "the step error is within 1% at the loop's own poles and over 20% at twice its amplifier pole" {[loop_worst 100e-15 1e5 $ut_27 $known_steps 1.1] < 1.0 && [loop_worst 100e-15 2e5 $ut_27 $known_steps 1.1] > 20.0}

# Check the bar contrast of a row and its reading after a wake-up
puts "tests: bar contrast after wake-up"
check "the bar contrast is the odd outputs' mean less the even ones'" {[bar_contrast {1 2 3 4 5 6 7 8}] == {-1.0} && [bar_contrast {{2 2} {0 1} {2 2} {0 1} {2 2} {0 1} {2 2} {0 1}}] == {2.0 1.0}}
check "a row of seven outputs has no bar contrast" {[fails {bar_contrast {1 2 3 4 5 6 7}}]}
check "a waveform is read at delays after the fall of sleep" {[after_wake {0 1 2 3 4} {0 1.8 0 0 0} {5 5 5 7 9} 1.8 {0.5 2}] == {5.0 8.0}}
check "the contrast error is signed on the measured contrast, in both orders" {[rise_error 2e-3 1e-3] == 100.0 && [rise_error 1e-3 2e-3] == -50.0}
check "a measured contrast that is not positive fails" {[fails {rise_error 1e-3 0}] && [fails {rise_error 1e-3 -1e-3}]}

# Check the receptor rise after a wake-up and the fit of the amplifier pole to it
puts "tests: receptor rise after wake-up"
check "a loop whose pd node held nothing rises as its step response" {abs([wake_response 4e5 1e5 0 2e-6] - [loop_response 4e5 1e5 2e-6]) < 1e-9 && abs([wake_response 1e5 4e5 0 2e-6] - [loop_response 1e5 4e5 2e-6]) < 1e-9 && abs([wake_response 1e6 1e5 0 2e-6] - [loop_response 1e6 1e5 2e-6]) < 1e-9}
check "a loop whose pd node held its target starts at the slope b" {abs([wake_response 4e5 1e5 1 1e-8] / 1e-3 - 1) < 0.01 && abs([wake_response 2e5 1e5 0.5 1e-8] / 0.5e-3 - 1) < 0.01}
check "a loop that held its target settles to it" {abs([wake_response 2e5 5e4 1 5e-4] - 1) < 1e-6}

# Run the two loops of the rise deck and read the bar contrast of a row of them, bright pixels odd
proc wake_rise {name pole {order {bright dark}}} {
    global scratch rise_delays
    set table [file join $scratch $name.txt]
    file delete $table
    measure model_wake_rise.sp $name [list @b@ $pole @end@ 63u @table@ $table]
    set data [read_table $table]
    set outputs {}
    foreach column {1 2 3 4} {
        foreach name $order {
            lappend outputs [column $data v($name)]
        }
    }
    return [after_wake [column $data time] [column $data v(sleep)] [bar_contrast $outputs] 1.8 $rise_delays]
}
set rise_pixels [list [list 1 4e5 0.012 [expr {1 - exp(-0.75 * 4e5 * 10e-6)}]] \
    [list -1 2e5 -0.009 [expr {1 - exp(-0.75 * 2e5 * 10e-6)}]]]
set rise_known [wake_rise rise_known 1e5]
check "the bench reads the rise from 1 to 2 us every 50 ns" {[llength $rise_delays] == 21 && abs([lindex $rise_delays 0] - 1e-6) < 1e-15 && abs([lindex $rise_delays end] - 2e-6) < 1e-15}
check "the rise deck's contrast at 1 us is the closed form's" {abs([lindex $rise_known 0] / [row_rise $rise_pixels 1e5 1e-6] - 1) < 0.01}
set fitted [fit_rise $rise_delays $rise_known $rise_pixels]
check "the rise fit finds an amplifier pole of 1e5 per second" {abs([dict get $fitted amp_pole] / 1e5 - 1) < 0.01}
check "its rms error is under 0.5% of the last rise" {[dict get $fitted rms_pct] < 0.5}
set fitted [fit_rise $rise_delays [wake_rise rise_slow 3e4] $rise_pixels]
check "the rise fit finds an amplifier pole of 3e4 per second" {abs([dict get $fitted amp_pole] / 3e4 - 1) < 0.01}
check "a contrast read with the columns swapped does not rise and fails" {[fails {fit_rise $rise_delays [wake_rise rise_swapped 1e5 {dark bright}] $rise_pixels}]}
check "a rise of three samples fails" {[fails {fit_rise [lrange $rise_delays 0 2] [lrange $rise_known 0 2] $rise_pixels}]}
check "a rise with a sample that is not a number fails" {[fails {fit_rise $rise_delays [lreplace $rise_known 5 5 nan] $rise_pixels}]}
check "a rise shorter than its delays fails" {[fails {fit_rise $rise_delays [lrange $rise_known 1 end] $rise_pixels}]}
check "pixels without targets leave the pole at the edge of its search and fail" {[fails {fit_rise $rise_delays $rise_known {{1 4e5 0 1} {-1 2e5 0 1}}}]}
set pixels [row_pixels {2e-9 1e-9 2e-9 1e-9 2e-9 1e-9 2e-9 1e-9} 1e-9 0.025 100e-15 0.75 20 1e-6]
check "a row's pixels alternate +1/4 and -1/4 with their poles, targets and held shares" {[llength $pixels] == 8 && [lindex $pixels 0 0] == 0.25 && [lindex $pixels 1 0] == -0.25 && abs([lindex $pixels 0 1] / 8e5 - 1) < 1e-9 && abs([lindex $pixels 0 2] / (0.5 * log(2)) - 1) < 1e-9 && [lindex $pixels 1 2] == 0.0 && abs([lindex $pixels 1 3] - (1 - exp(-0.3))) < 1e-9}
check "a row of seven pixels or a dark pixel has no rise" {[fails {row_pixels {1e-9 1e-9 1e-9 1e-9 1e-9 1e-9 1e-9} 1e-9 0.025 1e-13 0.75 20 1e-6}] && [fails {row_pixels {0 1e-9 1e-9 1e-9 1e-9 1e-9 1e-9 1e-9} 1e-9 0.025 1e-13 0.75 20 1e-6}]}

# Check the table reader on bad input
puts "tests: table reader"
check "a missing table fails" {[fails {read_table [file join $scratch no_such_table.txt]}]}
set garbled [write_table garbled.txt {time v(a)} {{0 1e-6} {0.5 high}}]
check "a value that is not a number fails" {[fails {read_table $garbled}]}
set headless [write_table headless.txt {0 0.5} {{1e-6} {0.6}}]
check "a table without vector names fails" {[fails {read_table $headless}]}
set good [write_table good.txt {time v(a)} {{0 1e-6} {0.5 0.6}}]
check "a missing vector fails" {[fails {column [read_table $good] v(b)}]}

# Build a contrast sweep on a known slice law
# h = ut ln((1 + c) / (1 - c)) / kappa between bright and dark outputs, and the row current
# 8 i_0 + 8 g_s max(0, h - d), or with a knee k above zero 8 i_0 + 8 g_s k ln(1 + exp((h - d) / k))
proc sweep_points {kappa gm dead i0 contrasts {knee 0.0}} {
    global ut_27
    set points {}
    foreach contrast $contrasts {
        set swing [expr {$ut_27 * log((1.0 + $contrast) / (1.0 - $contrast)) / $kappa}]
        set rectified [expr {$knee > 0.0 ? $knee * log(1.0 + exp(($swing - $dead) / $knee)) : max(0.0, $swing - $dead)}]
        set current [expr {8 * $i0 + 8 * $gm * $rectified}]
        set bright [expr {0.9 + $swing / 2}]
        set dark [expr {0.9 - $swing / 2}]
        lappend points [list $contrast $bright $dark $bright $dark $bright $dark $bright $dark $current]
    }
    return $points
}

puts "tests: slice fit"
set contrasts {0 0.05 0.1 0.15 0.2 0.3 0.4 0.5 0.6}
set slice [fit_slice $ut_27 [sweep_points 0.7 20e-6 5e-3 6e-9 $contrasts]]
check "the slice fit finds 20 uA/V" {abs([dict get $slice slice_gm] / 20e-6 - 1) < 1e-6}
check "the slice fit finds a dead zone of 5 mV" {abs([dict get $slice slice_dead] - 5e-3) < 1e-8}
check "the slice fit finds 6 nA at zero contrast" {abs([dict get $slice slice_i0] - 6e-9) < 1e-15}
check "the slice fit finds kappa 0.7" {abs([dict get $slice kappa] - 0.7) < 1e-6}
check "a hard dead zone gives no knee" {[dict get $slice slice_knee] == 0.0}
set soft [fit_slice $ut_27 [sweep_points 0.7 20e-6 5e-3 6e-9 $contrasts 1e-3]]
check "a knee of 1 mV reads back from the point below the dead zone" {abs([dict get $soft slice_knee] / 1e-3 - 1) < 0.02 && abs([dict get $soft slice_dead] - 5e-3) < 0.05e-3}
check "a knee of 1 mV gives 0.236 mV at 1.33 mV below the dead zone" {abs([knee_for -1.33e-3 0.2364e-3] / 1e-3 - 1) < 0.01}
check "a knee for a point above the dead zone fails" {[fails {knee_for 1e-3 2e-3}]}
check "a knee for a point without current fails" {[fails {knee_for -1e-3 0.0}]}
check "a softplus law with a 1 mV knee passes 0.236 mV at 1.33 mV below a 5 mV dead zone" {abs([row_law {0.9 0.90367 0.9 0.90367 0.9 0.90367 0.9 0.90367} 1.0 5e-3 0.0 1e-3] - 8 * 0.2364e-3) < 0.02e-3}
set reversed [fit_slice $ut_27 [lreverse [sweep_points 0.7 20e-6 5e-3 6e-9 $contrasts]]]
check "the slice fit ignores the order of the sweep" {abs([dict get $reversed slice_gm] / 20e-6 - 1) < 1e-6}
check "a sweep without zero contrast fails" {[fails {fit_slice $ut_27 [sweep_points 0.7 20e-6 5e-3 6e-9 {0.1 0.3 0.6}]}]}
set points [sweep_points 0.7 20e-6 5e-3 6e-9 $contrasts]
lset points 3 9 garbled
check "a garbled sweep point fails" {[fails {fit_slice $ut_27 $points}]}
check "a current that falls with contrast fails" {[fails {fit_slice $ut_27 [sweep_points 0.7 -20e-6 5e-3 6e-9 $contrasts]}]}

# Build a wake-up on a known grid: sleep from 10 to 210 us, then a current that
# starts after a delay and rises with a time constant
proc wake_table {name delay tau final {end 260e-6}} {
    set times {}
    set sleep {}
    set current {}
    for {set i 0} {$i <= [expr {round($end / 20e-9)}]} {incr i} {
        set t [expr {$i * 20e-9}]
        lappend times $t
        lappend sleep [expr {$t > 10e-6 && $t < 210e-6 ? 1.8 : 0.0}]
        set running [expr {$t - 210e-6 - $delay}]
        lappend current [expr {$running > 0 ? $final * (1.0 - exp(-$running / $tau)) : 0.0}]
    }
    return [read_table [write_table $name {time v(sleep) current} [list $times $sleep $current]]]
}

# Sleep on a 0.1 us grid from 9.95 to 210 us, falling through half the supply exactly at 210 us
proc edge_sleep {i} {
    return [expr {$i == 2100 ? 0.9 : ($i >= 100 && $i < 2100 ? 1.8 : 0.0)}]
}

# Build a row wake-up on a 0.1 us grid, 0.01 us through the first 5 us of WAKE: sleep from 10 to 210 us, fixed bars of +-h on the sharp
# row's outputs, flat outputs on the other row, each row's current its slice law times a restart
# share, and a surge common to both rows from 0.2 us after the wake
# A partial share, when given, is passed from partial_time until the restart, and each override
# {from to share} sets the share from from to to after the wake.
proc restart_table {name delay step tau h {surge 0.0} {partial_time ""} {partial 0.0} {overrides {}}} {
    global law_gm law_dead law_i0
    set times {}
    set sleep {}
    set current {}
    set law [row_law [list [expr {0.9 + $h}] 0.9 [expr {0.9 + $h}] 0.9 [expr {0.9 + $h}] 0.9 [expr {0.9 + $h}] 0.9] \
        $law_gm $law_dead $law_i0]
    set flat_law [row_law [lrepeat 8 0.9] $law_gm $law_dead $law_i0]
    set flat_current {}
    set grid {}
    for {set i 0} {$i <= 2100} {incr i} {
        lappend grid [expr {$i * 0.1e-6}]
    }
    for {set i 1} {$i <= 500} {incr i} {
        lappend grid [expr {210e-6 + $i * 0.01e-6}]
    }
    for {set i 2151} {$i <= 2600} {incr i} {
        lappend grid [expr {$i * 0.1e-6}]
    }
    foreach time $grid {
        lappend times $time
        lappend sleep [expr {abs($time - 210e-6) < 1e-12 ? 0.9 : ($time >= 10e-6 && $time < 210e-6 ? 1.8 : 0.0)}]
        set running [expr {$time - 210e-6 - $delay}]
        set share [expr {$running < -1e-12 ? 0.0 : 1.0 - (1.0 - $step) * exp(-max(0.0, $running) / $tau)}]
        if {$partial_time ne "" && $running < -1e-12 && $time - 210e-6 >= $partial_time - 1e-12} {
            set share $partial
        }
        foreach override $overrides {
            lassign $override from to value
            if {$time - 210e-6 >= $from - 1e-12 && $time - 210e-6 < $to - 1e-12} {
                set share $value
            }
        }
        set since [expr {$time - 210.2e-6}]
        set common [expr {$since >= -1e-12 && $since < 0.8e-6 ? $surge * exp(-$since / 0.3e-6) : 0.0}]
        lappend current [expr {$law * $share + $common}]
        lappend flat_current [expr {$flat_law * $share + $common}]
    }
    set columns [list $times $sleep $current $flat_current]
    set names {time v(sleep) current flat_current}
    for {set column 1} {$column <= 8} {incr column} {
        lappend names vo$column
        lappend columns [lrepeat [llength $times] [expr {$column % 2 ? 0.9 + $h : 0.9}]]
    }
    for {set column 1} {$column <= 8} {incr column} {
        lappend names flat$column
        lappend columns [lrepeat [llength $times] 0.9]
    }
    return [read_table [write_table $name $names $columns]]
}

proc fit_restart_table {table} {
    global law_gm law_dead law_i0
    set outputs {}
    set flat {}
    for {set column 1} {$column <= 8} {incr column} {
        lappend outputs [column $table vo$column]
        lappend flat [column $table flat$column]
    }
    return [restart_fit [column $table time] [column $table v(sleep)] [column $table current] $outputs \
        [column $table flat_current] $flat 1.8 $law_gm $law_dead $law_i0 32e-6]
}

puts "tests: row restart fit"
set law_gm 4e-6
set law_dead 1e-3
set law_i0 6e-9
check "bars of 30 mV give 8 x (4 uA/V x 29 mV + 6 nA) = 976 nA" {abs([row_law {0.93 0.9 0.93 0.9 0.93 0.9 0.93 0.9} $law_gm $law_dead $law_i0] - 976e-9) < 1e-12}
# Share of the slice law that a fitted restart passes t after wake-up
proc fitted_share {fit t} {
    if {$t < [dict get $fit t_partial]} {
        return 0.0
    }
    if {$t < [dict get $fit t_restart]} {
        return [dict get $fit partial_share]
    }
    set step [dict get $fit restart_share]
    return [expr {1.0 - (1.0 - $step) * exp(-($t - [dict get $fit t_restart]) / [dict get $fit restart_time])}]
}

# A single restart reads back as its share curve: the row passes nothing until the delay, the step
# at the delay, and the rise 0.5 and 2 time constants after it, where samples lie. Between two
# samples the restart may hold its step as a partial share until the next sample, which fits alike.
proc single_restart_reads {fit delay step tau spacing} {
    set first [expr {[dict get $fit partial_share] > 0.0 ? [dict get $fit t_partial] : [dict get $fit t_restart]}]
    set ok [expr {abs($first - $delay) < $spacing + 1e-12 && abs([fitted_share $fit $delay] - $step) < 0.03
        && abs([dict get $fit restart_time] / $tau - 1) < 0.1}]
    foreach multiple {0.5 2.0} {
        set t [expr {$delay + $multiple * $tau}]
        set truth [expr {1.0 - (1.0 - $step) * exp(-$multiple)}]
        set ok [expr {$ok && abs([fitted_share $fit $t] - $truth) < 0.02}]
    }
    return $ok
}

set fit [fit_restart_table [restart_table restart_a.txt 4e-6 0.3 6e-6 0.03]]
check "a restart at 4 us with a 30% step and 6 us reads back" {[single_restart_reads $fit 4e-6 0.3 6e-6 0.05e-6]}
set fit [fit_restart_table [restart_table restart_b.txt 9e-6 0.6 3e-6 0.03]]
check "a restart at 9 us with a 60% step and 3 us reads back" {[single_restart_reads $fit 9e-6 0.6 3e-6 0.25e-6]}
set fit [fit_restart_table [restart_table restart_d.txt 0.6e-6 0.4 1e-6 0.03 2e-6]]
check "a restart at 0.6 us with a 40% step and 1 us reads back through a common surge of 2 uA" {[single_restart_reads $fit 0.6e-6 0.4 1e-6 0.05e-6]}
check "a fitted share is zero before its start, the partial share until the restart and rises after" {[fitted_share {t_partial 1e-6 partial_share 0.1 t_restart 2e-6 restart_share 0.5 restart_time 1e-6} 0.9e-6] == 0.0 && [fitted_share {t_partial 1e-6 partial_share 0.1 t_restart 2e-6 restart_share 0.5 restart_time 1e-6} 1.5e-6] == 0.1 && abs([fitted_share {t_partial 1e-6 partial_share 0.1 t_restart 2e-6 restart_share 0.5 restart_time 1e-6} 3e-6] - (1 - 0.5 * exp(-1))) < 1e-12}
# As the extracted row at tt: 15% of the law from 0.85 us, then the restart at 1.5 us
set fit [fit_restart_table [restart_table restart_f.txt 1.5e-6 0.6 1e-6 0.03 0.0 0.85e-6 0.15]]
check "a row that passes 15% from 0.85 us and restarts at 1.5 us with a 60% step and 1 us reads back" {[dict exists $fit t_partial] && abs([dict get $fit t_partial] - 0.85e-6) < 0.06e-6 && abs([dict get $fit partial_share] - 0.15) < 0.02 && abs([dict get $fit t_restart] - 1.5e-6) < 0.03e-6 && abs([dict get $fit restart_share] - 0.6) < 0.03 && abs([dict get $fit restart_time] / 1e-6 - 1) < 0.1}
check "a law lead of 1% of the final one weighs a quarter, 3% weighs 1 and none weighs nothing" {abs([sample_weight 1e-9 100e-9] - 0.25) < 1e-12 && [sample_weight 3e-9 100e-9] == 1.0 && [sample_weight -1e-9 100e-9] == 0.0}

# Three equal steps, to 20% at 1 us, 50% at 2 us and 100% at 3 us: the law has two, so a restart at
# 2 us and one at 3 us fit alike (squared errors 0.91 and 0.80)
set status [catch {fit_restart_table [restart_table restart_g.txt 0 1.0 1e-6 0.03 0.0 "" 0.0 {{0 1e-6 0.0} {1e-6 2e-6 0.2} {2e-6 3e-6 0.5}}]} message]
check "a row that steps up at 1, 2 and 3 us has two restarts that fit alike and fails" {$status == 1 && [string match "two restarts fit alike, at 3.00 us and 2.00 us*" $message]}
check "a row whose law never leads fails" {[fails {fit_restart_table [restart_table restart_e.txt 4e-6 0.3 6e-6 0.0]}]}
check "a row that passes a tenth of its law at the latch fails" {[fails {fit_restart_table [restart_table restart_c.txt 30e-6 0.1 50e-6 0.03]}]}

# Build a float in sleep: rest 0.9 V, sleep from 10 to 210 us, rising as rise (1 - exp(-t / tau))
proc float_table {name rise tau} {
    set times {}
    set sleep {}
    set level {}
    for {set i 0} {$i <= 2600} {incr i} {
        lappend times [expr {$i * 0.1e-6}]
        lappend sleep [edge_sleep $i]
        lappend level [expr {$i > 100 && $i < 2100 ? 0.9 + $rise * (1.0 - exp(-($i - 100) * 0.1e-6 / $tau)) : 0.9}]
    }
    set table [read_table [write_table $name {time v(sleep) level} [list $times $sleep $level]]]
    return [float_fit [column $table time] [column $table v(sleep)] [column $table level] 1.8]
}

# Build a surge on a row without contrast: sleep from 10 to 210 us, a pulse of peak A from 8 us
# after wake-up decaying with tau, and a spike of 200 nA on the edge itself
proc surge_table {name peak tau {restart 13e-6}} {
    set times {}
    set sleep {}
    set current {}
    for {set i 0} {$i <= 2600} {incr i} {
        lappend times [expr {$i * 0.1e-6}]
        lappend sleep [edge_sleep $i]
        set running [expr {($i - 2180) * 0.1e-6}]
        lappend current [expr {$i == 2101 ? 200e-9 : ($i < 2180 ? 0.0 : $peak * exp(-$running / $tau))}]
    }
    set table [read_table [write_table $name {time v(sleep) current} [list $times $sleep $current]]]
    return [surge_fit [column $table time] [column $table v(sleep)] [column $table current] 1.8 $restart]
}

puts "tests: surge fit"
set surge [surge_table surge_a.txt 150e-9 1e-6]
check "a surge of 150 nA at 8 us with 1 us reads back past the edge spike" {abs([dict get $surge surge_current] - 150e-9) < 1e-12 && abs([dict get $surge surge_time] - 8e-6) < 0.01e-6 && abs([dict get $surge surge_decay] / 1e-6 - 1) < 0.02}
set surge [surge_table surge_b.txt 40e-9 0.4e-6]
check "a surge of 40 nA with 0.4 us reads back" {abs([dict get $surge surge_current] - 40e-9) < 1e-12 && abs([dict get $surge surge_decay] / 0.4e-6 - 1) < 0.05}
check "a row with no current before its restart fails" {[fails {surge_table surge_c.txt 0.0 1e-6}]}
set surge [surge_table surge_d.txt 150e-9 1e-6 0.25e-6]
check "a restart 0.25 us after wake-up leaves no surge" {[dict get $surge surge_current] == 0.0}

puts "tests: partial current of the row without contrast"
set table [restart_table partial_a.txt 2e-6 0.5 1e-6 0.03]
set flat {}
for {set column 1} {$column <= 8} {incr column} {
    lappend flat [column $table flat$column]
}
set times [column $table time]
set partial [partial_current $times [column $table v(sleep)] $flat 1.8 $law_gm $law_dead $law_i0 0.0 1e-6 2e-6 0.5]
check "a flat row passes half of its 48 nA, 24 nA, from 1 to 2 us after the wake and nothing else" {abs([value_at $times $partial 211.5e-6] - 24e-9) < 1e-15 && [value_at $times $partial 210.5e-6] == 0.0 && [value_at $times $partial 212.5e-6] == 0.0}
set partial [partial_current $times [column $table v(sleep)] $flat 1.8 $law_gm $law_dead $law_i0 0.0 1e-6 2e-6 0.0]
check "no partial share passes nothing" {[value_at $times $partial 211.5e-6] == 0.0}

puts "tests: float fit"
set float [float_table float_a.txt 0.25 8e-6]
check "a float of 250 mV with 8 us reads back" {abs([dict get $float float_rise] - 0.25) < 2e-3 && abs([dict get $float float_time] / 8e-6 - 1) < 0.02}
set float [float_table float_b.txt 0.4 40e-6]
check "a float of 400 mV with 40 us, not settled at wake-up, reads back" {abs([dict get $float float_rise] - 0.4) < 4e-3 && abs([dict get $float float_time] / 40e-6 - 1) < 0.02}
set float [float_table float_c.txt -0.1 8e-6]
check "a fall of 100 mV with 8 us reads back with its sign" {abs([dict get $float float_rise] + 0.1) < 1e-3 && abs([dict get $float float_time] / 8e-6 - 1) < 0.02}
set float [float_table float_d.txt 0.3e-3 8e-6]
check "a float of 0.3 mV reads back, settled within a third of the sleep" {abs([dict get $float float_rise] - 0.3e-3) < 1e-5 && abs([dict get $float float_time] / 66.7e-6 - 1) < 0.01}
check "the mean of two waveforms" {[mean_columns {{1 2 3} {3 4 -3}}] eq {2.0 3.0 0.0}}

puts "tests: track load"
set tracks [file join $scratch tracks.spice]
set counted [write_tracks [file join $root tests cases tracks_row.spice] $tracks {sleep vtp vtn vtail vdda vssa} {xload3 xload4}]
set handle [open $tracks]
set text [read $handle]
close $handle
check "four wiring capacitors of 75 fF on each of two load rows" {[lindex $counted 0] == 8 && abs([lindex $counted 1] - 150e-15) < 1e-20}
check "a slice node goes to the load row's own slice" {[regexp -line {^Ctrack\d+ xload4.xslice_3.x vtn 5e-15$} $text]}
check "a bus goes to the load row's own bus and a pixel output to the common level" {[regexp -line {^Ctrack\d+ xload3.bus2 vo_load 2e-15$} $text]}
check "vssa is ground, and a pixel node or a clamp node is left out" {[regexp -line {^Ctrack\d+ vtail 0 4.7e-14$} $text] && ![string match "*pd1*" $text] && ![string match "*xclamp*" $text]}
check "21f reads as 2.1e-14" {abs([spice_number 21f] - 2.1e-14) < 1e-27 && [spice_number 4.7e-14] == 4.7e-14}
check "a garbled capacitor value fails" {[fails {spice_number 21ff}]}
check "a netlist without a row slice fails" {[fails {write_tracks [file join $root tests cases scene_3m0.spice] $tracks {vtp} {xload3}]}]}
check "a line that the row slice lacks fails" {[fails {write_tracks [file join $root tests cases tracks_row.spice] $tracks {vtp vbp} {xload3}]}]}

# Check the wiring copied onto the winner-take-all cells
puts "tests: winner-take-all wiring"
set counted [write_wta_tracks [file join $root tests cases wta_tracks_row.spice] $tracks {sleep vref1 vdda vssa} {a b}]
set handle [open $tracks]
set text [read $handle]
close $handle
check "seven capacitors on each of two cells, 5.5 fF on each input" {[lindex $counted 0] == 14 && abs([lindex $counted 1] - 11e-15) < 1e-21}
check "the row current node goes to the cell's input, a shared line keeps its name" {[regexp -line {^Cwta\d+ in_b vref1 3e-15$} $text] && [regexp -line {^Cwta\d+ in_a 0 2e-15$} $text]}
check "the summer's output drain goes to the sensed source" {[regexp -line {^Cwta\d+ in_a a_sense 5e-16$} $text]}
check "the cell's own nodes go to that cell's instance" {[regexp -line {^Cwta\d+ xcell_b.mirror vdda 9e-15$} $text] && [regexp -line {^Cwta\d+ xcell_a.compare xcell_a.mirror 2.5e-15$} $text]}
check "another net of the row stands as ground, and the common node stays shared" {[regexp -line {^Cwta\d+ win_a 0 1.5e-15$} $text] && [regexp -line {^Cwta\d+ vc 0 1e-15$} $text]}
check "a capacitor away from the cell is left out" {![string match "*7e-15*" $text]}
check "a netlist without a row slice fails for the cells" {[fails {write_wta_tracks [file join $root tests cases scene_3m0.spice] $tracks {vref1} {a}]}]}

puts "tests: row current measures"
set row [wake_table row.txt 1e-6 5e-6 1e-6]
set times_of_row [sml_times [column $row time] [column $row v(sleep)] [column $row current] 1.8 32e-6]
set reached [expr {1.0 - exp(-31.0 / 5.0)}]
check "the row reaches 10% at 1 + 5 ln(1 / (1 - 0.1 r)) us" {abs([dict get $times_of_row t_sml10_us] - (1.0 - 5.0 * log(1.0 - 0.1 * $reached))) < 0.03}
check "the row reaches 50% at 1 + 5 ln(1 / (1 - 0.5 r)) us" {abs([dict get $times_of_row t_sml50_us] - (1.0 - 5.0 * log(1.0 - 0.5 * $reached))) < 0.03}
check "the row's final current reads 1000 nA" {abs([dict get $times_of_row sml_final_na] - 1e3 * $reached) < 0.5}
check "the wake-up is the fall of sleep at 210 us" {abs([dict get $times_of_row t_wake_us] - 210) < 0.03}
check "a run that stops awake 50 us after wake-up has a 50 us window" {abs([awake_window [column $row time] [column $row v(sleep)] 1.8] - 50e-6) < 0.03e-6}
set short [wake_table short.txt 1e-6 5e-6 1e-6 230e-6]
check "a run that ends before the end of WAKE fails" {[fails {sml_times [column $short time] [column $short v(sleep)] [column $short current] 1.8 32e-6}]}

# Build the winner-take-all record: a lead step, ramps and steps as in its deck, with cell A
# answering the lead step after answer, winning its ramp at a lead of lead_a, cell B its ramp at
# lead_b, and the large steps answered after delay_a and delay_b; c_wins sets cell C's bit through
# the lead step
proc wta_table {name lead_a lead_b delay_a delay_b {answer 1e-6} {lead 0.08} {c_wins 0}} {
    set times {}
    set win_a {}
    set win_b {}
    set win_c {}
    set current_a {}
    set current_b {}
    set row 100e-9
    for {set i 0} {$i <= 10000} {incr i} {
        set t [expr {$i * 0.1e-6}]
        set a_wins 0
        set b_wins 0
        set b $row
        if {$t < 20e-6} {
            set a $row
        } elseif {$t < 70e-6} {
            set a [expr {(1 + $lead) * $row}]
            set a_wins [expr {$t >= 20e-6 + $answer}]
        } elseif {$t < 100e-6} {
            set a [expr {0.5 * $row}]
        } elseif {$t < 450e-6} {
            set a [expr {$row * (0.95 + 0.15 * ($t - 100e-6) / 350e-6)}]
            set a_wins [expr {$a > $b * (1 + $lead_a)}]
        } elseif {$t < 800e-6} {
            set a $row
            set b [expr {$row * (0.95 + 0.15 * ($t - 450e-6) / 350e-6)}]
            set b_wins [expr {$b > $a * (1 + $lead_b)}]
            set a_wins [expr {!$b_wins}]
        } else {
            set a [expr {$t >= 900e-6 && $t < 950e-6 ? 2 * $row : 0.5 * $row}]
            set b [expr {$t >= 950e-6 ? 2 * $row : $row}]
            set a_wins [expr {$t >= 900e-6 + $delay_a && $t < 950e-6 + $delay_b}]
            set b_wins [expr {$t >= 950e-6 + $delay_b}]
        }
        lappend times $t
        lappend win_a [expr {$a_wins ? 1.8 : 0.0}]
        lappend win_b [expr {$b_wins ? 1.8 : 0.0}]
        lappend win_c [expr {$c_wins && $t >= 20e-6 && $t < 70e-6 ? 1.8 : 0.0}]
        lappend current_a $a
        lappend current_b $b
    }
    set table [read_table [write_table $name {time v(win_a) v(win_b) v(win_c) i(va) i(vb)} \
        [list $times $win_a $win_b $win_c $current_a $current_b]]]
    return [wta_figures [column $table time] [column $table v(win_a)] [column $table v(win_b)] \
        [column $table v(win_c)] [column $table i(va)] [column $table i(vb)] 1.8 \
        {{20e-6 70e-6} {100e-6 450e-6} {450e-6 800e-6} {900e-6 950e-6} {950e-6 1000e-6}}]
}

puts "tests: winner-take-all measure"
set first [wta_table wta_first.txt 0.03 0.05 1e-6 2e-6]
check "the larger lead, cell B's 5%, is the resolution" {abs([dict get $first wta_res] - 0.05) < 0.002}
check "the longer step, cell B's 2 us, is the delay" {abs([dict get $first wta_delay] - 2e-6) < 0.1e-6}
check "a lead of 8% answered after 1 us brings (8% - 5%) x 100 nA x 1 us = 3 fC" {abs([dict get $first wta_charge] / 3e-15 - 1) < 0.06}
set second [wta_table wta_second.txt 0.05 0.03 2e-6 1e-6 3e-6 0.06]
check "the larger lead, cell A's 5%, is the resolution" {abs([dict get $second wta_res] - 0.05) < 0.002}
check "the longer step, cell A's 2 us, is the delay" {abs([dict get $second wta_delay] - 2e-6) < 0.1e-6}
check "a lead of 6% answered after 3 us brings 1 nA x 3 us = 3 fC" {abs([dict get $second wta_charge] / 3e-15 - 1) < 0.06}
check "a cell that never wins fails" {[fails {wta_table wta_never.txt 0.03 0.5 1e-6 2e-6}]}
check "a lead step within the resolution fails" {[fails {wta_table wta_within.txt 0.03 0.05 1e-6 2e-6 1e-6 0.04}]}
check "a lead step that a third cell answers fails" {[fails {wta_table wta_third.txt 0.03 0.05 1e-6 2e-6 1e-6 0.08 1}]}

# Check the parameter file and the figures of a run
puts "tests: parameters and figures"
set values [dict create ut 0.0259 kappa 0.7 c_in 1e-13 amp_pole 1e5 gain 20 t_restart 2e-6 \
    slice_gm 3e-5 slice_dead 0 slice_i0 6e-9 wta_res 0.02 wta_delay 1e-7 float_rise 0.25 float_time 1e-5 \
    restart_share 0.2 restart_time 9e-6 surge_current 1.8e-7 surge_time 8e-6 surge_decay 7e-7 leak_rate -1e-3 slice_knee 1e-3 \
    t_partial 1e-6 partial_share 0.05 wta_charge 2e-15]
set parameters [file join $scratch params.txt]
write_parameters $parameters tt $values 0.0367 4.9e-3
set handle [open $parameters]
set text [read $handle]
close $handle
check "the parameter file says where it came from" {[string match "# *model bench*" [lindex [split $text "\n"] 0]]}
check "the parameter file holds c_in" {[regexp -line {^c_in\s+1e-13$} $text]}
check "the parameter file carries the ADAPT share" {[regexp -line {^# adapt_share 0.0367,} $text]}
check "the parameter file carries the ADAPT shift" {[regexp -line {^# adapt_shift 0.0049,} $text]}
check "a parameter that was not fitted fails" {[fails {write_parameters $parameters tt [dict remove $values wta_delay] 0.0367 4.9e-3}]}
check "a share of zero fails" {[fails {write_parameters $parameters tt $values 0 4.9e-3}]}
check "a garbled shift fails" {[fails {write_parameters $parameters tt $values 0.0367 4.9mV}]}
check "a garbled share fails" {[fails {write_parameters $parameters tt $values 3.6% 4.9e-3}]}
set figures [figures_of "progress: no figure\nt_valid_us = 12.5\nvalid = 1\nbroken = twelve"]
check "figures are read by name" {[dict get $figures t_valid_us] == 12.5 && [dict get $figures valid] == 1}
check "a figure that is not a number is left out" {![dict exists $figures broken]}

# Check the wake deck's assembly for the sign-off netlist
puts "tests: wake deck assembly"
set replacements [list {$ROOT/build/rtl/jesrange_seq.vvp} /run/jesrange_seq.vvp {$ROOT} $root {$PDK_ROOT} $env(PDK_ROOT)]
set lines [expand_deck [file join $root benches wake.sp] {row_slice bias_gen} $replacements]
set text [join $lines "\n"]
check "the drawn row slice comes from the netlist" {![string match "*circuits/row_slice.spice*" $text]}
check "the analog top stays included" {[string match "*.include $root/circuits/jesrange.spice*" $text]}
check "the sequencer runs from the bench folder" {[string match "*/run/jesrange_seq.vvp*" $text] && ![string match {*$ROOT*} $text]}
set lines [expand_deck [file join $root benches wake.sp] {} $replacements]
check "a netlist without the row slice keeps its file" {[string match "*circuits/row_slice.spice*" [join $lines "\n"]]}
check "a missing include fails" {[fails {expand_deck [file join $root tests cases model_missing_include.sp] {} $replacements}]}

# Check the table plot on a known table, a garbled one and bad calls
puts "tests: table plot"
proc plot_table {table png args} {
    global root
    set status [catch {exec tclsh [file join $root scripts plot_table.tcl] $table $png {*}$args 2>@1} output]
    set read_back [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^plot_table: ngspice (\w+) = (\S+)$} $line -> key value]} {
            dict set read_back $key $value
        }
    }
    return [list $status $read_back $output]
}

proc png_size {png} {
    if {![file exists $png]} {
        return {0 0}
    }
    set handle [open $png rb]
    set header [read $handle 24]
    close $handle
    if {[string range $header 1 3] ne "PNG" || ![binary scan $header @16II width height]} {
        return {0 0}
    }
    return [list $width $height]
}

check "gnuplot is installed for the table plot" {[auto_execok gnuplot] ne ""}
set labels {-title "Code against distance" -xlabel "distance (m)" -ylabel "code" -name code}
set good_png [file join $scratch table_code.png]
file delete $good_png
lassign [plot_table [file join $root tests cases table_code.txt] $good_png {*}$labels] status read_back
check "the code table plots" {$status == 0}
check "ngspice reads 8 rows" {[near $read_back points 8 0]}
check "distance runs from 1.5 to 5 m" {[near $read_back x_first 1.5 1e-9] && [near $read_back x_last 5.0 1e-9]}
check "code runs from 3 to 10" {[near $read_back y_first 3 1e-9] && [near $read_back y_last 10 1e-9]}
check "the plot is 640 by 400" {[png_size $good_png] eq {640 400}}

set bad_png [file join $scratch table_bad.png]
file delete $bad_png
lassign [plot_table [file join $root tests cases table_garbled.txt] $bad_png {*}$labels] status read_back output
check "a garbled table fails at its line" {$status != 0 && [string match "*line 6*" $output]}
check "a garbled table draws nothing" {![file exists $bad_png]}
lassign [plot_table [file join $scratch missing_table.txt] $bad_png {*}$labels] status
check "a missing table fails" {$status != 0}

set handle [open [file join $scratch table_wide.txt] w]
puts $handle "1.5 3\n2.0 4 5"
close $handle
lassign [plot_table [file join $scratch table_wide.txt] $bad_png {*}$labels] status
check "a row of three columns fails" {$status != 0}
set handle [open [file join $scratch table_empty.txt] w]
puts $handle "# distance (m)   code"
close $handle
lassign [plot_table [file join $scratch table_empty.txt] $bad_png {*}$labels] status
check "a table of comments only fails" {$status != 0}
lassign [plot_table [file join $root tests cases table_code.txt] $bad_png -title "Code" -name code] status
check "a plot without axis names fails" {$status != 0}

# Check the kit rule reader on known reports and on bad input
puts "tests: kit rule"
proc kit_rule {args} {
    global root
    set status [catch {exec tclsh [file join $root scripts kit_rule.tcl] {*}$args 2>@1} output]
    if {$status} {
        set status [lindex $::errorCode 2]
    }
    set counts [dict create]
    set places {}
    foreach line [split $output "\n"] {
        if {[regexp {^kit_rule: (\S+) (\d+)$} $line -> rule count]} {
            dict set counts $rule $count
        } elseif {[regexp {^kit_rule:   polygon: \(([-0-9.]+),([-0-9.]+);} $line -> x y]} {
            lappend places [list $x $y]
        }
    }
    return [list $status $counts $places]
}
set known [file join $root tests cases kit_rule_known.lyrdb]
lassign [kit_rule -report $known poly.7 licon.7 poly.8] status counts places
check "a report with errors exits 1" {$status == 1}
check "the known report holds 2 poly.7, 1 licon.7 and no poly.8" {$counts eq {poly.7 2 licon.7 1 poly.8 0}}
check "the poly.7 places are read in order" {[lrange $places 0 1] eq {{20.64 53.66} {50.64 53.66}}}
lassign [kit_rule -report $known poly.8] status counts
check "a rule without errors exits 0" {$status == 0 && $counts eq {poly.8 0}}
lassign [kit_rule -report [file join $root tests cases kit_rule_garbled.lyrdb] poly.8] status
check "a cut-off report fails" {$status == 2}
lassign [kit_rule -report [file join $root tests cases kit_rule_other.lyrdb] poly.7] status
check "a report without the rule fails" {$status == 2}
lassign [kit_rule -report [file join $scratch missing.lyrdb] poly.7] status
check "a missing report fails" {$status == 2}
lassign [kit_rule [file join $scratch missing.gds] poly.7] status
check "a missing layout fails" {$status == 2}
lassign [kit_rule -report $known] status
check "a report without a rule fails" {$status == 2}

# The planted short source and drain, drawn from a patched copy of the layout scripts
set planted [file join $scratch planted_poly7]
file delete -force $planted
file mkdir $planted
file copy [file join $root layout] $planted
set status [catch {
    exec patch -s -p1 -d $planted < [file join $root tests faults short_source_drain.patch]
    exec magic -dnull -noconsole -rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc] \
        [file join $planted layout row_slice.tcl] < /dev/null 2>@1
} output]
check "the planted layout draws" {$status == 0 && [file exists [file join $planted build layout row_slice.gds]]}
lassign [kit_rule [file join $planted build layout row_slice.gds] poly.7] status counts places
check "the planted short diffusion gives one poly.7 in each of 8 pixels" {$status == 1 && $counts eq {poly.7 8}}
set columns [lsort -real [lmap place $places {lindex $place 0}]]
check "the first three places lie on the vf side of S_b at y 53.66" {[llength $places] == 3 && [lsort -unique [lmap place $places {lindex $place 1}]] eq {53.66} && [lsearch -not -exact -all [lmap x $columns {expr {fmod($x - 20.64 + 1e-6, 30.0) < 2e-6}}] 1] eq {}}

puts "tests: $passed passed, $missed known misses, $failed failed"
exit [expr {$failed > 0}]
