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
set late [measure measure_wake.sp wake_late {@glitch@ 20u @glitch_edge@ 20.01u @glitch_end@ 21u @glitch_end_edge@ 21.01u @right@ 3 @valid_high@ 1.8 @end@ 64u}]
check "flicker at 20 us gives 11 us" {[near $late t_valid_us 11 0.05]}
check "valid at 42 us gives 32 us" {[near $late t_code_us 32 0.05]}
check "valid high after the latch reads 1" {[near $late valid 1 0]}
set early [measure measure_wake.sp wake_early {@glitch@ 12u @glitch_edge@ 12.01u @glitch_end@ 13u @glitch_end_edge@ 13.01u @right@ 3 @valid_high@ 1.8 @end@ 64u}]
check "flicker at 12 us gives 7 us" {[near $early t_valid_us 7 0.05]}
check "a settled word says so" {[near $early settled 1 0]}
set wrong [measure measure_wake.sp wake_wrong {@glitch@ 12u @glitch_edge@ 12.01u @glitch_end@ 13u @glitch_end_edge@ 13.01u @right@ 4 @valid_high@ 1.8 @end@ 64u}]
check "a word that never comes right is not settled" {[near $wrong settled 0 0] && [dict get $wrong t_valid_us] > 49}
set garbled [measure measure_wake.sp wake_garbled {@glitch@ 12u @glitch_edge@ 12.01u @glitch_end@ 13u @glitch_end_edge@ 13.01u @right@ three @valid_high@ 1.8 @end@ 64u}]
check "a garbled expected row gives no time" {![dict exists $garbled t_valid_us]}
set unflagged [measure measure_wake.sp wake_missed {@glitch@ 20u @glitch_edge@ 20.01u @glitch_end@ 21u @glitch_end_edge@ 21.01u @right@ 3 @valid_high@ 0 @end@ 64u}]
check "valid low after the latch reads 0" {[near $unflagged valid 0 0]}
check "a flag that never rises gives the run length" {[near $unflagged t_code_us 54 0.05]}
set open [measure measure_wake.sp wake_open {@glitch@ 20u @glitch_edge@ 20.01u @glitch_end@ 21u @glitch_end_edge@ 21.01u @right@ 3 @valid_high@ 1.8 @end@ 50u}]
check "a run that ends awake still times the word" {[near $open t_valid_us 11 0.05] && [near $open settled 1 0]}
check "a run that ends awake still reads valid" {[near $open valid 1 0]}
set cut [measure measure_wake.sp wake_cut {@glitch@ 20u @glitch_edge@ 20.01u @glitch_end@ 21u @glitch_end_edge@ 21.01u @right@ 3 @valid_high@ 1.8 @end@ 40u}]
check "a run that ends before the latch gives no valid" {![dict exists $cut valid]}

# Check the held-value measure, the worst output in both orders and with its sign
puts "tests: held-value measure"
set lower [measure measure_held.sp held_lower {@v2@ 0.905 @v7@ 0.892 @end@ 45u}]
check "held value takes the largest drop, -8 mV" {[near $lower vo_mv -8 0.01]}
check "held lines read 3 and -2 mV" {[near $lower vbp_mv 3 0.01] && [near $lower vcas_mv -2 0.01] && [near $lower vrn_mv 0 0.01]}
check "row 4 output 2 reads 5 mV" {[near $lower vo_r4_c2_mv 5 0.01]}
set higher [measure measure_held.sp held_higher {@v2@ 0.909 @v7@ 0.897 @end@ 45u}]
check "held value takes the largest rise, 9 mV" {[near $higher vo_mv 9 0.01]}
set short [measure measure_held.sp held_short {@v2@ 0.905 @v7@ 0.892 @end@ 38u}]
check "a run that ends before the latch gives no held value" {![dict exists $short vo_mv] && ![dict exists $short vbp_mv]}

# Check the supply averages and their signs
puts "tests: supply measure"
set supply [measure measure_supply.sp supply {}]
check "awake current reads 45 uA" {[near $supply active_ua 45 0.01]}
check "sleep current reads 0.1 uA" {[near $supply sleep_ua 0.1 0.001]}
check "IBIAS reads 1 uA" {[near $supply ibias_ua 1 0.001]}
check "IBIAS pin reads 0.7 V" {[near $supply ibias_pin_sleep_v 0.7 0.001] && [near $supply ibias_pin_awake_v 0.7 0.001]}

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
check "the standing spread reads 2.85% of the row" {[near $falling standing_offset_pct 2.852 0.002]}
set rising [measure measure_adapt.sp adapt_rising {@scale@ -1 @ratio@ 0.6 @end@ 50u}]
check "a rise reads +1 mV an ADAPT" {[near $rising shift_mean_mv 1.0 1e-4]}
check "a rise settles 16.2 mV high" {[near $rising standing_mean_mv 16.17 0.01]}
set cut [measure measure_adapt.sp adapt_cut {@scale@ 1 @ratio@ 0.6 @end@ 35u}]
check "a run cut short gives no shift" {![dict exists $cut shift_mean_mv]}
set growing [measure measure_adapt.sp adapt_growing {@scale@ 1 @ratio@ 1.2 @end@ 50u}]
check "a response that grows gives no standing figure" {![dict exists $growing standing_mean_mv]}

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
check "the hierarchy finds M1 of the winner-take-all cell" {$status == 0 && [string match "*@m.xrowa.xwta.xm1.msky130_fd_pr__nfet_01v8_lvt*" $text]}
lassign [wta_input wta_input_none.spice] status text
check "a row slice without the device fails" {$status != 0 && $text eq ""}
lassign [wta_input missing.spice] status text
check "a missing netlist fails" {$status != 0}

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

puts "tests: $passed passed, $missed known misses, $failed failed"
exit [expr {$failed > 0}]
