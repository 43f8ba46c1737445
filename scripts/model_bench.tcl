#!/usr/bin/env tclsh
# Model bench

set root [file dirname [file dirname [file normalize [info script]]]]
set boltzmann 1.380649e-23
set charge 1.602176634e-19

# Receptor step levels and the share of each step
set step_levels {0.1e-9 1e-9 5e-9}
set step_ratio 1.1
set step_edge 10e-9
set step_time 330e-6
set step_fractions {0.1 0.5 0.9}

# The bar pattern of row_wake.sp appears in SLEEP over 1 us from 210 us; this is its middle
set pattern_time 210.5e-6

# Delays after the fall of sleep at which the amplifier pole is fitted to the sharp row's bar contrast,
# every 50 ns from 1 to 2 us. Before 1 us the transistor outputs still lose the kick of about 10 mV
# that alternates between odd and even columns as sleep rises, which the model leaves out.
set rise_delays {}
for {set k 20} {$k <= 40} {incr k} {
    lappend rise_delays [expr {50e-9 * $k}]
}

# Parameters of the model, in the order of its files
set parameter_names {ut kappa c_in amp_pole gain t_restart slice_gm slice_dead slice_i0 wta_res wta_delay
    float_rise float_time restart_share restart_time surge_current surge_time surge_decay leak_rate slice_knee
    t_partial partial_share wta_charge}

# Lines that every row shares, as the row slice names its ports
set shared_lines {sleep sb sb_n sc vbp vcas vtail vrp vrn vref1 vref2 vtp vtn vfp vfn vbn_wta vdda vssa}

# Read a table written by wrdata with vector names
proc read_table {path} {
    if {![file exists $path]} {
        error "no table $path"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] < 2 || [lindex $names 0] ne "time"} {
        error "$path has no header of vector names"
    }
    set columns [lrepeat [llength $names] {}]
    foreach line [lrange $lines 1 end] {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            error "$path has a short row: $line"
        }
        set index 0
        foreach value $values {
            if {![string is double -strict $value]} {
                error "$path has a value that is not a number: $value"
            }
            lset columns $index end+1 $value
            incr index
        }
    }
    if {[llength [lindex $columns 0]] < 2} {
        error "$path holds fewer than two points"
    }
    set table [dict create]
    foreach name $names column $columns {
        dict set table $name $column
    }
    return $table
}

proc column {table name} {
    if {![dict exists $table $name]} {
        error "no vector $name in the table"
    }
    return [dict get $table $name]
}

# Interpolate a waveform at one time
proc value_at {times values t} {
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "time $t is outside the run"
    }
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time $times value $values {
        if {$time >= $t} {
            if {$time == $previous_time} {
                return $value
            }
            return [expr {$previous_value + ($value - $previous_value) * ($t - $previous_time) / ($time - $previous_time)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return [lindex $values end]
}

# Average a waveform over a window, weighted by time
proc mean_between {times values start stop} {
    set area 0.0
    set previous_time ""
    foreach time $times value $values {
        if {$previous_time ne "" && $time > $start && $previous_time < $stop} {
            set left [expr {max($previous_time, $start)}]
            set right [expr {min($time, $stop)}]
            set area [expr {$area + 0.5 * ($value + $previous_value) * ($right - $left)}]
        }
        set previous_time $time
        set previous_value $value
    }
    if {$stop <= $start || $previous_time < $stop} {
        error "the window $start to $stop is outside the run"
    }
    return [expr {$area / ($stop - $start)}]
}

# Find the first time after start at which a waveform passes a level, in the given direction
proc first_crossing {times values start level {direction rise}} {
    set previous_time ""
    foreach time $times value $values {
        if {$time < $start} {
            set previous_time $time
            set previous_value $value
            continue
        }
        set beyond [expr {$direction eq "rise" ? $value >= $level : $value <= $level}]
        if {$beyond} {
            if {$previous_time eq "" || $previous_time < $start || $value == $previous_value} {
                return $time
            }
            return [expr {$previous_time + ($level - $previous_value) * ($time - $previous_time) / ($value - $previous_value)}]
        }
        set previous_time $time
        set previous_value $value
    }
    error "the waveform never reaches $level after $start"
}

# Measure a step as the difference between a stepped and a still output
# Returns the amplitude and the times to each fraction of it, from the middle of the edge.
proc step_response {times stepped still step_time edge fractions} {
    set difference {}
    foreach a $stepped b $still {
        lappend difference [expr {$a - $b}]
    }
    set end [lindex $times end]
    if {$end < $step_time + 50e-6} {
        error "the run ends too soon after the step"
    }
    set base [value_at $times $difference [expr {$step_time - 0.1e-6}]]
    set final [mean_between $times $difference [expr {$end - 5e-6}] $end]
    set earlier [mean_between $times $difference [expr {$end - 25e-6}] [expr {$end - 20e-6}]]
    set amplitude [expr {$final - $base}]
    if {$amplitude == 0.0} {
        error "the output does not step"
    }
    if {abs($final - $earlier) > 0.02 * abs($amplitude)} {
        error "the step has not settled by the end of the run"
    }
    set result [dict create amplitude $amplitude]
    set direction [expr {$amplitude > 0 ? "rise" : "fall"}]
    foreach fraction $fractions {
        set crossing [first_crossing $times $difference $step_time [expr {$base + $fraction * $amplitude}] $direction]
        dict set result $fraction [expr {$crossing - $step_time - $edge / 2}]
    }
    return $result
}

# Normalized step response of the receptor loop, a b / (s^2 + a s + a b)
proc loop_response {a b t} {
    set omega [expr {sqrt($a * $b)}]
    set damping [expr {$a / (2.0 * $omega)}]
    if {abs($damping - 1.0) < 1e-6} {
        return [expr {1.0 - (1.0 + $omega * $t) * exp(-$omega * $t)}]
    }
    if {$damping < 1.0} {
        set decay [expr {$damping * $omega}]
        set ringing [expr {$omega * sqrt(1.0 - $damping * $damping)}]
        return [expr {1.0 - exp(-$decay * $t) * (cos($ringing * $t) + $decay / $ringing * sin($ringing * $t))}]
    }
    set root [expr {sqrt($damping * $damping - 1.0)}]
    set slow [expr {$omega * ($damping - $root)}]
    set fast [expr {$omega * ($damping + $root)}]
    return [expr {1.0 - ($fast * exp(-$slow * $t) - $slow * exp(-$fast * $t)) / ($fast - $slow)}]
}

# First time at which the loop's step response reaches a fraction of its final value
proc loop_crossing {a b fraction} {
    set omega [expr {sqrt($a * $b)}]
    set damping [expr {$a / (2.0 * $omega)}]
    set slowest [expr {$damping > 1.0 ? $omega * ($damping - sqrt($damping * $damping - 1.0)) : $omega}]
    set increment [expr {0.02 / $slowest}]
    set low 0.0
    set high $increment
    while {[loop_response $a $b $high] < $fraction} {
        set low $high
        set high [expr {$high + $increment}]
        if {$high > 1e4 * $increment} {
            error "the loop never reaches $fraction"
        }
    }
    for {set round 0} {$round < 40} {incr round} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[loop_response $a $b $middle] < $fraction} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# Rise of the receptor loop from the fall of sleep, as a share of its target
# In sleep the pd node has followed the light for a share held of the target while vo stood still,
# so at wake-up x = vo - target starts at -1 with slope b held, and x'' + a x' + a b x = 0.
proc wake_response {a b held t} {
    set omega [expr {sqrt($a * $b)}]
    set damping [expr {$a / (2.0 * $omega)}]
    set slope [expr {$b * $held}]
    if {abs($damping - 1.0) < 1e-6} {
        return [expr {1.0 + (-1.0 + ($slope - $omega) * $t) * exp(-$omega * $t)}]
    }
    if {$damping < 1.0} {
        set decay [expr {$damping * $omega}]
        set ringing [expr {$omega * sqrt(1.0 - $damping * $damping)}]
        return [expr {1.0 + exp(-$decay * $t) * (-cos($ringing * $t) + ($slope - $decay) / $ringing * sin($ringing * $t))}]
    }
    set root [expr {sqrt($damping * $damping - 1.0)}]
    set slow [expr {-$omega * ($damping - $root)}]
    set fast [expr {-$omega * ($damping + $root)}]
    set first [expr {($slope + $fast) / ($slow - $fast)}]
    return [expr {1.0 + $first * exp($slow * $t) + (-1.0 - $first) * exp($fast * $t)}]
}

# Bar contrast of a row of receptor loops after the fall of sleep
# pixels holds one list for each pixel: its weight in the contrast, its input pole a, its target
# and the share of the target that its pd node held at wake-up.
proc row_rise {pixels b t} {
    set total 0.0
    foreach pixel $pixels {
        lassign $pixel weight a target held
        set total [expr {$total + $weight * $target * [wake_response $a $b $held $t]}]
    }
    return $total
}

# Fit the amplifier pole to a row's rise of contrast after the fall of sleep
# delays and rises are the samples; the pole minimises their squared error, searched over five
# decades on a 0.02 decade grid and then by halving steps. The rms and the worst error are given
# in percent of the last measured rise.
proc fit_rise {delays rises pixels} {
    if {[llength $delays] < 4 || [llength $delays] != [llength $rises]} {
        error "a rise needs at least four samples, one for each delay"
    }
    set last [lindex $rises end]
    if {!($last > 0.0)} {
        error "the row's contrast has not risen at the last sample ([format %.3g $last] V)"
    }
    set best ""
    for {set i 0} {$i <= 250} {incr i} {
        set trial [expr {3.0 + 0.02 * $i}]
        set error [rise_error_sum $delays $rises $pixels [expr {pow(10, $trial)}]]
        if {$best eq "" || $error < $best} {
            set best $error
            set pole_log $trial
            set index $i
        }
    }
    if {$index == 0 || $index == 250} {
        error "the pole sits at the edge of its search, [format %.3g [expr {pow(10, $pole_log)}]] per second"
    }
    set size 0.01
    while {$size > 1e-5} {
        set moved 0
        foreach direction {1 -1} {
            set trial [expr {$pole_log + $direction * $size}]
            set error [rise_error_sum $delays $rises $pixels [expr {pow(10, $trial)}]]
            if {$error < $best} {
                set best $error
                set pole_log $trial
                set moved 1
            }
        }
        if {!$moved} {
            set size [expr {$size / 2}]
        }
    }
    set pole [expr {pow(10, $pole_log)}]
    set worst 0.0
    foreach delay $delays rise $rises {
        set worst [expr {max($worst, abs([row_rise $pixels $pole $delay] - $rise))}]
    }
    return [dict create amp_pole $pole rms_pct [expr {100.0 * sqrt($best / [llength $delays]) / $last}] \
        worst_pct [expr {100.0 * $worst / $last}]]
}

# Receptor loops of a row for the rise fit
# The odd columns weigh +1/4 and the even ones -1/4 in the bar contrast. Each pixel has the input pole
# I/(ut c_in) and the target gain ut ln(I/I_adapted), and its pd node has followed the target in sleep
# at kappa I/(ut c_in) for the held time.
proc row_pixels {currents adapted ut c_in kappa gain held_time} {
    if {[llength $currents] != 8} {
        error "a row has 8 pixels, not [llength $currents]"
    }
    set pixels {}
    set column 1
    foreach current $currents {
        if {!($current > 0.0) || !($adapted > 0.0)} {
            error "a photocurrent of [format %.3g $current] A or an adapted one of [format %.3g $adapted] A is not positive"
        }
        set pole [expr {$current / ($ut * $c_in)}]
        lappend pixels [list [expr {$column % 2 == 1 ? 0.25 : -0.25}] $pole \
            [expr {$gain * $ut * log($current / $adapted)}] [expr {1.0 - exp(-$kappa * $pole * $held_time)}]]
        incr column
    }
    return $pixels
}

# Sum of squared errors of the row's rise at one amplifier pole against the samples
proc rise_error_sum {delays rises pixels pole} {
    set error 0.0
    foreach delay $delays rise $rises {
        set error [expr {$error + pow([row_rise $pixels $pole $delay] - $rise, 2)}]
    }
    return $error
}

# Sum of squared log errors of the loop's times against the measured ones
# The input pole is taken at the mean current of a step, half way between the two levels.
proc loop_error {input_capacitance amplifier_pole ut steps ratio} {
    set error 0.0
    foreach {current times} $steps {
        set input_pole [expr {0.5 * (1.0 + $ratio) * $current / ($ut * $input_capacitance)}]
        dict for {fraction measured} $times {
            set modelled [loop_crossing $input_pole $amplifier_pole $fraction]
            set error [expr {$error + pow(log($modelled / $measured), 2)}]
        }
    }
    return $error
}

# Fit the input capacitance and the amplifier pole to the step times
# steps holds pairs of a current and a dictionary of fraction and time.
proc fit_loop {ut steps ratio} {
    foreach {current times} $steps {
        dict for {fraction measured} $times {
            if {$measured <= 0} {
                error "step time $measured at $current A is not positive"
            }
        }
    }

    # Search a coarse grid in log space
    set best ""
    for {set i 0} {$i <= 24} {incr i} {
        set capacitance [expr {1e-15 * pow(10, 3.0 * $i / 24)}]
        for {set j 0} {$j <= 30} {incr j} {
            set pole [expr {1e3 * pow(10, 5.0 * $j / 30)}]
            set error [loop_error $capacitance $pole $ut $steps $ratio]
            if {$best eq "" || $error < $best} {
                set best $error
                set capacitance_log [expr {log10($capacitance)}]
                set pole_log [expr {log10($pole)}]
            }
        }
    }

    # Refine by a pattern search that halves its step
    set size 0.125
    while {$size > 1e-4} {
        set moved 0
        foreach {dc dp} {1 0 -1 0 0 1 0 -1} {
            set trial_c [expr {$capacitance_log + $dc * $size}]
            set trial_p [expr {$pole_log + $dp * $size}]
            set error [loop_error [expr {pow(10, $trial_c)}] [expr {pow(10, $trial_p)}] $ut $steps $ratio]
            if {$error < $best} {
                set best $error
                set capacitance_log $trial_c
                set pole_log $trial_p
                set moved 1
            }
        }
        if {!$moved} {
            set size [expr {$size / 2}]
        }
    }

    # Report the worst time error of the fit
    set capacitance [expr {pow(10, $capacitance_log)}]
    set pole [expr {pow(10, $pole_log)}]
    return [dict create c_in $capacitance amp_pole $pole worst_pct [loop_worst $capacitance $pole $ut $steps $ratio]]
}

# Worst time error of the loop against the step times, in percent
proc loop_worst {input_capacitance amplifier_pole ut steps ratio} {
    set worst 0.0
    foreach {current times} $steps {
        set input_pole [expr {0.5 * (1.0 + $ratio) * $current / ($ut * $input_capacitance)}]
        dict for {fraction measured} $times {
            set modelled [loop_crossing $input_pole $amplifier_pole $fraction]
            set worst [expr {max($worst, abs($modelled / $measured - 1.0))}]
        }
    }
    return [expr {100.0 * $worst}]
}

# Straight line through points by least squares
proc line_fit {xs ys} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        error "a line needs at least two points"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set spread [expr {$count * $sxx - $sx * $sx}]
    if {$spread <= 0} {
        error "the points of a line need two different x values"
    }
    set slope [expr {($count * $sxy - $sx * $sy) / $spread}]
    return [list $slope [expr {($sy - $slope * $sx) / $count}]]
}

# Half-Laplacian of every slice of a row, edge slices taking their one neighbour twice
proc half_laplacians {outputs} {
    set count [llength $outputs]
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        set left [lindex $outputs [expr {$i == 0 ? 1 : $i - 1}]]
        set right [lindex $outputs [expr {$i == $count - 1 ? $count - 2 : $i + 1}]]
        lappend result [expr {0.5 * ($left + $right) - [lindex $outputs $i]}]
    }
    return $result
}

# Knee k at which k ln(1 + exp(below / k)) gives the excess, for a point below the dead zone
# The left side grows with k, so k is found by bisection between 1 uV and 50 mV.
proc knee_for {below excess} {
    if {$below >= 0.0 || $excess <= 0.0} {
        error "a knee needs a point below the dead zone that carries current"
    }
    set low 1e-6
    set high 0.05
    if {$high * log(1.0 + exp($below / $high)) < $excess} {
        error "no knee below 50 mV gives [format %.3g $excess] V"
    }
    for {set k 0} {$k < 60} {incr k} {
        set middle [expr {sqrt($low * $high)}]
        if {$middle * log(1.0 + exp($below / $middle)) < $excess} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {sqrt($low * $high)}]
}

# Fit the slice law and kappa to the contrast sweep
# Each point is the contrast, the eight outputs and the row current. The row current is
# 8 i_0 + sum of g_s max(0, |h| - d), so a line through the points above the dead zone gives
# g_s from its slope and d where it meets the zero-contrast current. A point counts as above
# the dead zone once it carries a tenth of the sweep's span over the zero-contrast current.
proc fit_slice {ut points} {
    set contrasts {}
    set heights {}
    set currents {}
    set logs {}
    set swings {}
    foreach point $points {
        if {[llength $point] != 10} {
            error "a sweep point needs a contrast, eight outputs and a current"
        }
        foreach value $point {
            if {![string is double -strict $value]} {
                error "a sweep point holds $value"
            }
        }
        set contrast [lindex $point 0]
        set outputs [lrange $point 1 8]
        set total 0.0
        foreach h [half_laplacians $outputs] {
            set total [expr {$total + abs($h)}]
        }
        lappend contrasts $contrast
        lappend heights [expr {$total / 8}]
        lappend currents [lindex $point 9]
        if {$contrast > 0} {
            set bright [expr {([lindex $outputs 0] + [lindex $outputs 2] + [lindex $outputs 4] + [lindex $outputs 6]) / 4}]
            set dark [expr {([lindex $outputs 1] + [lindex $outputs 3] + [lindex $outputs 5] + [lindex $outputs 7]) / 4}]
            lappend logs [expr {log((1.0 + $contrast) / (1.0 - $contrast))}]
            lappend swings [expr {$bright - $dark}]
        }
    }
    set zero [lsearch -exact -real $contrasts 0.0]
    if {$zero < 0} {
        error "the sweep has no point at zero contrast"
    }
    set zero_current [lindex $currents $zero]

    # Fit the line through the points above the dead zone
    set threshold [expr {$zero_current + 0.1 * ([tcl::mathfunc::max {*}$currents] - $zero_current)}]
    set xs {}
    set ys {}
    foreach h $heights i $currents {
        if {$i > $threshold} {
            lappend xs $h
            lappend ys $i
        }
    }
    lassign [line_fit $xs $ys] slope intercept
    if {$slope <= 0} {
        error "the row current does not grow with contrast"
    }
    set dead [expr {($zero_current - $intercept) / $slope}]

    # Take the knee from the point nearest below the dead zone that carries current
    # Its current over the zero-contrast current is 8 g_s k ln(1 + exp((h - d) / k)), solved for k.
    set knee 0.0
    set nearest -1.0
    foreach h $heights i $currents {
        if {$h > 0.0 && $h < $dead && $i > $zero_current && $h > $nearest} {
            set nearest $h
            set excess [expr {($i - $zero_current) / $slope}]
        }
    }
    if {$nearest > 0.0} {
        set knee [knee_for [expr {$nearest - $dead}] $excess]
    }

    # Take kappa from the output swing against the log of the photocurrent ratio
    set sum_product 0.0
    set sum_square 0.0
    foreach l $logs s $swings {
        set sum_product [expr {$sum_product + $l * $s}]
        set sum_square [expr {$sum_square + $l * $l}]
    }
    if {$sum_product <= 0} {
        error "the bright outputs do not sit above the dark ones"
    }
    return [dict create slice_gm [expr {$slope / 8}] slice_dead [expr {max(0.0, $dead)}] \
        slice_i0 [expr {$zero_current / 8}] kappa [expr {$ut * $sum_square / $sum_product}] \
        slice_knee $knee dead_fitted $dead]
}

# Find the first fall of sleep, the wake-up
proc wake_time {times sleep supply} {
    set asleep [first_crossing $times $sleep [lindex $times 0] [expr {$supply / 2}] rise]
    return [first_crossing $times $sleep $asleep [expr {$supply / 2}] fall]
}

# Mean of several waveforms on one time scale
proc mean_columns {columns} {
    set result {}
    set count [llength $columns]
    for {set k 0} {$k < [llength [lindex $columns 0]]} {incr k} {
        set total 0.0
        foreach column $columns {
            set total [expr {$total + [lindex $column $k]}]
        }
        lappend result [expr {$total / $count}]
    }
    return $result
}

# Fit the float of the outputs in sleep to a rise of float_rise (1 - exp(-t / float_time))
# level is the mean output of a row. The time constant is where the rise reaches 1 - 1/e of its
# value at wake-up, and float_rise is that value brought to a sleep of unlimited length. The float
# takes either sign. One under 0.5 mV is taken as settled within a third of the sleep, because
# its crossing is lost in the step of the sleep edge.
proc float_fit {times sleep level supply} {
    set asleep [first_crossing $times $sleep [lindex $times 0] [expr {$supply / 2}] rise]
    set wake [first_crossing $times $sleep $asleep [expr {$supply / 2}] fall]
    if {$asleep - [lindex $times 0] < 2e-6} {
        error "the run is asleep within 2 us of its start"
    }
    set rest [mean_between $times $level [expr {$asleep - 2e-6}] [expr {$asleep - 0.1e-6}]]
    set lift [expr {[value_at $times $level [expr {$wake - 0.1e-6}]] - $rest}]
    set length [expr {$wake - $asleep}]
    if {abs($lift) < 0.5e-3} {
        return [dict create float_rise $lift float_time [expr {$length / 3.0}] lift $lift]
    }
    set direction [expr {$lift > 0.0 ? "rise" : "fall"}]
    set crossing [first_crossing $times $level $asleep [expr {$rest + (1.0 - exp(-1.0)) * $lift}] $direction]
    set time [expr {$crossing - $asleep}]
    return [dict create float_rise [expr {$lift / (1.0 - exp(-$length / $time))}] float_time $time lift $lift]
}

# Row current of the slice law on eight outputs
proc row_law {outputs gm dead i0 {knee 0.0}} {
    set total 0.0
    foreach h [half_laplacians $outputs] {
        set past [expr {abs($h) - $dead}]
        if {$knee > 0.0 && $past < 30.0 * $knee} {
            set rectified [expr {$knee * log(1.0 + exp($past / $knee))}]
        } else {
            set rectified [expr {max(0.0, $past)}]
        }
        set total [expr {$total + $gm * $rectified + $i0}]
    }
    return $total
}

# Weight of a sampled share
# The lead of the row current carries an error of some nanoamps in absolute terms, a surge that
# the two rows do not carry alike, so the error of a share grows as the lead of the laws shrinks.
# A sample weighs the square of its law lead over 2% of the law lead at the end of WAKE, at most 1,
# and a sample whose law does not lead weighs nothing.
proc sample_weight {law_lead final} {
    if {$law_lead <= 0.0} {
        return 0.0
    }
    return [expr {min(1.0, pow($law_lead / (0.02 * $final), 2))}]
}

# Weighted squared error of the main restart against the sampled share from its delay on, with its
# best step
proc restart_error {samples ratios weights delay tau} {
    set product 0.0
    set square 0.0
    foreach t $samples r $ratios w $weights {
        if {$t >= $delay} {
            set left [expr {exp(-($t - $delay) / $tau)}]
            set product [expr {$product + $w * $left * ($r - 1.0 + $left)}]
            set square [expr {$square + $w * $left * $left}]
        }
    }
    set step [expr {$square > 0.0 ? min(1.0, max(0.0, $product / $square)) : 0.0}]
    set error 0.0
    foreach t $samples r $ratios w $weights {
        if {$t >= $delay} {
            set modelled [expr {1.0 - (1.0 - $step) * exp(-($t - $delay) / $tau)}]
            set error [expr {$error + $w * ($r - $modelled) * ($r - $modelled)}]
        }
    }
    return [list $error $step]
}

# Weighted squared error of the samples before a restart, with the best partial share and its start
# The row passes nothing before the start and the share from the start to the restart. Each sample
# before the restart is tried as the start, with the weighted mean ratio from it on as the share,
# held within 0 to 1. Starts between two samples fit alike, and the latest of them is taken. A
# start at the restart itself means no partial share.
proc partial_error {samples ratios weights delay} {
    set weight_sums {0.0}
    set sums {0.0}
    set squares {0.0}
    set before 0
    foreach t $samples r $ratios w $weights {
        if {$t >= $delay} {
            break
        }
        lappend weight_sums [expr {[lindex $weight_sums end] + $w}]
        lappend sums [expr {[lindex $sums end] + $w * $r}]
        lappend squares [expr {[lindex $squares end] + $w * $r * $r}]
        incr before
    }
    set best ""
    for {set j 0} {$j <= $before} {incr j} {
        set weight [expr {[lindex $weight_sums $before] - [lindex $weight_sums $j]}]
        set sum [expr {[lindex $sums $before] - [lindex $sums $j]}]
        set square [expr {[lindex $squares $before] - [lindex $squares $j]}]
        set share [expr {$weight > 0.0 ? min(1.0, max(0.0, $sum / $weight)) : 0.0}]
        set error [expr {[lindex $squares $j] + $square - 2.0 * $share * $sum + $weight * $share * $share}]
        if {$best eq "" || $error <= $best * (1.0 + 1e-9) + 1e-30} {
            set best $error
            set start [expr {$j < $before ? [lindex $samples $j] : $delay}]
            set found $share
        }
    }
    return [list $best $start $found]
}

# Share of the slice law that a row passes after wake-up
# Samples the sharp row's lead over the row without contrast against the lead of their slice laws,
# every 0.05 us through the first 4 us of WAKE and every 0.25 us after, so a surge common to both
# rows and their zero-contrast current cancel. Each sample weighs as sample_weight says, so samples
# where the laws hardly differ count little and those where they do not differ not at all. The
# share is zero before t_partial, p from t_partial to t_restart, and
# 1 - (1 - s) exp(-(t - t_restart) / restart_time) after it. t_restart and restart_time are searched
# on a grid of 0.1 us and 0.1 decade, then within 0.3 us (1.5 us past the first 4 us) and 0.1 decade
# of the best pair on 0.02 us (0.1 us) and 0.01 decade. For each pair the step s is found by linear
# least squares within 0 to 1, and t_partial and p by partial_error. Delays between two samples fit alike, and the latest of them is taken, the last
# time at which the row is seen to pass nothing. The fit must have one clear minimum: the best error
# of each restart delay on the coarse grid is a profile, and a local minimum of that profile more
# than 0.25 us from the best whose error is within 30% of the best fails the fit, unless it fits the
# samples within 2% rms, so that the two shares lie within 4% rms of each other.
proc restart_fit {times sleep sharp_current sharp flat_current flat supply gm dead i0 wake_length {knee 0.0}} {
    set wake [wake_time $times $sleep $supply]
    set offsets {}
    for {set k 0} {$k * 0.05e-6 < 4e-6 - 1e-12 && $k * 0.05e-6 <= $wake_length} {incr k} {
        lappend offsets [expr {$k * 0.05e-6}]
    }
    for {set k 16} {$k * 0.25e-6 <= $wake_length + 1e-12} {incr k} {
        lappend offsets [expr {$k * 0.25e-6}]
    }
    set leads {}
    foreach offset $offsets {
        set t [expr {$wake + $offset}]
        set sharp_levels {}
        set flat_levels {}
        foreach output $sharp {
            lappend sharp_levels [value_at $times $output $t]
        }
        foreach output $flat {
            lappend flat_levels [value_at $times $output $t]
        }
        set law_lead [expr {[row_law $sharp_levels $gm $dead $i0 $knee] - [row_law $flat_levels $gm $dead $i0 $knee]}]
        set lead [expr {[value_at $times $sharp_current $t] - [value_at $times $flat_current $t]}]
        lappend leads [list $offset $law_lead $lead]
    }
    set final [lindex $leads end 1]
    if {$final <= 0.0} {
        error "the sharp row's slice law does not lead at the end of WAKE"
    }
    set samples {}
    set ratios {}
    set weights {}
    foreach entry $leads {
        lassign $entry offset law_lead lead
        set weight [sample_weight $law_lead $final]
        if {$weight > 0.0} {
            lappend samples $offset
            lappend ratios [expr {$lead / $law_lead}]
            lappend weights $weight
        }
    }
    set total [expr [join $weights +]]
    if {[lindex $ratios end] < 0.5} {
        error "the row passes only [format %.2f [lindex $ratios end]] of its slice law at the end of WAKE"
    }
    # Search a coarse grid first, keeping the best error of each delay as the profile
    set best ""
    set profile {}
    set delays {}
    for {set i 0} {$i * 0.1e-6 <= $wake_length} {incr i} {
        set delay [expr {$i * 0.1e-6}]
        lassign [partial_error $samples $ratios $weights $delay] before start partial
        set lowest ""
        for {set j 0} {$j <= 30} {incr j} {
            set tau [expr {1e-7 * pow(10, 3.0 * $j / 30)}]
            lassign [restart_error $samples $ratios $weights $delay $tau] error step
            set error [expr {$error + $before}]
            if {$lowest eq "" || $error < $lowest} {
                set lowest $error
            }
            if {$best eq "" || $error <= $best * (1.0 + 1e-9)} {
                set best $error
                set fit [dict create t_restart $delay restart_share $step restart_time $tau \
                    t_partial $start partial_share $partial]
            }
        }
        lappend delays $delay
        lappend profile $lowest
    }

    # Judge the profile for a second minimum away from the best
    set coarse_delay [dict get $fit t_restart]
    set minima 0
    set second ""
    set count [llength $profile]
    for {set i 0} {$i < $count} {incr i} {
        set here [lindex $profile $i]
        set left [expr {$i > 0 ? [lindex $profile [expr {$i - 1}]] : inf}]
        set right [expr {$i < $count - 1 ? [lindex $profile [expr {$i + 1}]] : inf}]
        if {$here < $left && $here <= $right} {
            incr minima
            if {abs([lindex $delays $i] - $coarse_delay) > 0.25e-6 && ($second eq "" || $here < [lindex $second 1])} {
                set second [list [lindex $delays $i] $here]
            }
        }
    }
    if {$second ne "" && [lindex $second 1] < 1.3 * $best && sqrt([lindex $second 1] / $total) > 0.02} {
        error [format "two restarts fit alike, at %.2f us and %.2f us (squared errors %.3g and %.3g)" \
            [expr {1e6 * $coarse_delay}] [expr {1e6 * [lindex $second 0]}] $best [lindex $second 1]]
    }

    # Refine around the best pair
    set coarse_tau [dict get $fit restart_time]
    set spacing [expr {$coarse_delay < 4e-6 ? 0.02e-6 : 0.1e-6}]
    for {set i -15} {$i <= 15} {incr i} {
        set delay [expr {$coarse_delay + $i * $spacing}]
        if {$delay < -1e-12 || $delay > $wake_length} {
            continue
        }
        lassign [partial_error $samples $ratios $weights $delay] before start partial
        for {set j -10} {$j <= 10} {incr j} {
            set tau [expr {$coarse_tau * pow(10, 0.01 * $j)}]
            lassign [restart_error $samples $ratios $weights $delay $tau] error step
            set error [expr {$error + $before}]
            if {$error <= $best * (1.0 + 1e-9)} {
                set best $error
                set fit [dict create t_restart $delay restart_share $step restart_time $tau \
                    t_partial $start partial_share $partial]
            }
        }
    }
    dict set fit rms [expr {sqrt($best / $total)}]
    dict set fit minima $minima
    dict set fit margin [expr {$second eq "" ? 0.0 : [lindex $second 1] / $best}]
    return $fit
}

# Current that a row without contrast passes as its partial share
# The flat row's slice law on its own outputs times the partial share, from t_partial to t_restart
# after the wake, and zero elsewhere. The surge is what the flat row carries beyond this.
proc partial_current {times sleep outputs supply gm dead i0 knee t_partial t_restart share} {
    set wake [wake_time $times $sleep $supply]
    set passed {}
    set index 0
    foreach time $times {
        set since [expr {$time - $wake}]
        if {$share > 0.0 && $since >= $t_partial && $since < $t_restart} {
            set levels {}
            foreach output $outputs {
                lappend levels [lindex $output $index]
            }
            lappend passed [expr {$share * [row_law $levels $gm $dead $i0 $knee]}]
        } else {
            lappend passed 0.0
        }
        incr index
    }
    return $passed
}

# Surge of a row without contrast before its restart
# A row that restarts within 0.3 us of the wake-up leaves no window for a surge, which is then zero.
# The peak of the row current between wake-up and t_restart gives surge_current and surge_time,
# and the charge from the peak to t_restart over the peak gives surge_decay. The search starts
# 0.2 us after the fall of sleep, because the edge itself couples a spike of some tens of ns into
# the row current, which the model leaves out.
proc surge_fit {times sleep current supply restart} {
    set wake [wake_time $times $sleep $supply]
    set stop [expr {$wake + $restart}]
    if {$restart < 0.3e-6} {
        return [dict create surge_current 0.0 surge_time 0.0 surge_decay 0.0]
    }
    set peak 0.0
    foreach time $times value $current {
        if {$time >= $wake + 0.2e-6 && $time <= $stop && $value > $peak} {
            set peak $value
            set peak_time $time
        }
    }
    if {$peak <= 0.0} {
        error "the row carries no current before its restart"
    }
    set charge [expr {$stop > $peak_time ? [mean_between $times $current $peak_time $stop] * ($stop - $peak_time) : 0.0}]
    if {$charge <= 0.0} {
        error "the surge peaks at the restart itself"
    }
    return [dict create surge_current $peak surge_time [expr {$peak_time - $wake}] surge_decay [expr {$charge / $peak}]]
}

# Resolution, delay and lead charge of the winner-take-all cells
# The word is one-hot for a cell once its bit is above half the supply and the bits of the other
# two cells that the run records are below. phases holds the windows of the small lead step of A,
# the ramp of A, the ramp of B, the step to A and the step to B. The larger lead at which a ramp
# makes its cell win is wta_res, and the longer answer to the two large steps is wta_delay. The lead
# step from equal rows is answered once A's lead beyond the resolution has charged the other input
# nodes down, so that lead times the answer is wta_charge.
proc wta_figures {times win_a win_b win_c current_a current_b supply phases} {
    set half [expr {$supply / 2}]
    set a_only {}
    set b_only {}
    foreach a $win_a b $win_b c $win_c {
        lappend a_only [expr {$a > $half && $b < $half && $c < $half}]
        lappend b_only [expr {$b > $half && $a < $half && $c < $half}]
    }
    set found {}
    foreach word [list $a_only $a_only $b_only $a_only $b_only] phase $phases {
        lassign $phase start stop
        set t [first_crossing $times $word $start 0.5]
        if {$t >= $stop} {
            error "no cell won between [expr {1e6 * $start}] and [expr {1e6 * $stop}] us"
        }
        lappend found $t
    }

    # Read the lead at which each ramp makes its cell win
    set t [lindex $found 1]
    set lead_a [expr {[value_at $times $current_a $t] / [value_at $times $current_b $t] - 1.0}]
    set t [lindex $found 2]
    set lead_b [expr {[value_at $times $current_b $t] / [value_at $times $current_a $t] - 1.0}]
    set resolution [expr {max($lead_a, $lead_b)}]

    # Time each large step to the new one-hot word
    set delay_a [expr {[lindex $found 3] - [lindex $phases 3 0]}]
    set delay_b [expr {[lindex $found 4] - [lindex $phases 4 0]}]

    # Charge of the lead step beyond the resolution
    set t [lindex $found 0]
    set answer [expr {$t - [lindex $phases 0 0]}]
    set excess [expr {[value_at $times $current_a $t] - (1.0 + $resolution) * [value_at $times $current_b $t]}]
    if {$excess <= 0.0} {
        error "the lead step is within the resolution of [format %.3g $resolution]"
    }
    return [dict create wta_res $resolution wta_delay [expr {max($delay_a, $delay_b)}] \
        wta_charge [expr {$excess * $answer}] lead_a $lead_a lead_b $lead_b delay_a $delay_a delay_b $delay_b \
        lead_answer $answer]
}

# Times at which the sharp row's current reaches 10% and 50% of its value at the end of WAKE
proc sml_times {times sleep current supply wake_length} {
    set wake [wake_time $times $sleep $supply]
    set final [value_at $times $current [expr {$wake + $wake_length}]]
    if {$final <= 0} {
        error "the row carries no current at the end of WAKE"
    }
    return [dict create \
        t_sml10_us [expr {1e6 * ([first_crossing $times $current $wake [expr {0.1 * $final}]] - $wake)}] \
        t_sml50_us [expr {1e6 * ([first_crossing $times $current $wake [expr {0.5 * $final}]] - $wake)}] \
        sml_final_na [expr {1e9 * $final}] t_wake_us [expr {1e6 * $wake}]]
}

# Bar contrast of a row: the mean of its odd outputs less the mean of its even ones
proc bar_contrast {outputs} {
    if {[llength $outputs] != 8} {
        error "a row has 8 outputs, not [llength $outputs]"
    }
    set odd [mean_columns [list [lindex $outputs 0] [lindex $outputs 2] [lindex $outputs 4] [lindex $outputs 6]]]
    set even [mean_columns [list [lindex $outputs 1] [lindex $outputs 3] [lindex $outputs 5] [lindex $outputs 7]]]
    return [lmap a $odd b $even {expr {$a - $b}}]
}

# Values of a waveform at delays after the fall of sleep
proc after_wake {times sleep values supply delays} {
    set wake [wake_time $times $sleep $supply]
    return [lmap delay $delays {value_at $times $values [expr {$wake + $delay}]}]
}

# Error of a model's contrast against a measured one, in percent of the measured contrast
proc rise_error {model measured} {
    if {!($measured > 0.0)} {
        error "the measured contrast [format %.3g $measured] is not positive"
    }
    return [expr {100.0 * ($model - $measured) / $measured}]
}

# Time from the fall of sleep to the next rise, or to the end of a run that stops awake
proc awake_window {times sleep supply} {
    set wake [wake_time $times $sleep $supply]
    if {[catch {first_crossing $times $sleep $wake [expr {$supply / 2}] rise} close]} {
        set close [lindex $times end]
    }
    return [expr {$close - $wake}]
}

# Collect the figures a run printed, name = number
proc figures_of {text} {
    set figures [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# Write the parameters in the model's format
proc write_parameters {path corner values adapt_share adapt_shift} {
    global parameter_names
    set names $parameter_names
    if {![string is double -strict $adapt_share] || $adapt_share <= 0 || $adapt_share > 1} {
        error "ADAPT share '$adapt_share' is not a fraction above 0"
    }
    if {![string is double -strict $adapt_shift]} {
        error "ADAPT shift '$adapt_shift' is not a number"
    }
    set handle [open $path w]
    puts $handle "# jesrange model parameters at $corner, generated by the model bench (scripts/model_bench.tcl)"
    puts $handle [format "# adapt_share %.4g, measured at this corner by benches/model/adapt_share.sp" $adapt_share]
    puts $handle [format "# adapt_shift %.4g, the shift of a still output in each ADAPT of the same run (V)" $adapt_shift]
    foreach name $names {
        if {![dict exists $values $name]} {
            close $handle
            error "parameter $name was not fitted"
        }
        puts $handle [format "%-11s %.6g" $name [dict get $values $name]]
    }
    close $handle
}

# Expand a deck's includes for the sign-off netlist
# Bench files are read in place, a circuit file is dropped when the netlist holds all its cells,
# and every other include keeps its line with the paths filled in.
proc expand_deck {path cells replacements} {
    global root
    set handle [open $path]
    set lines [split [read $handle] "\n"]
    close $handle
    set result {}
    foreach line $lines {
        set line [string map $replacements $line]
        if {![regexp -nocase {^\s*\.include\s+(\S+)} $line -> included]} {
            lappend result $line
            continue
        }
        if {![file exists $included]} {
            error "$path includes $included, which does not exist"
        }
        set included [file normalize $included]
        if {[string match [file join $root benches]/* $included]} {
            lappend result "* from [file tail $included]"
            lappend result {*}[expand_deck $included $cells $replacements]
        } elseif {[string match [file join $root circuits]/* $included]} {
            set handle [open $included]
            set defined [regexp -all -inline -nocase -line {^\s*\.subckt\s+(\S+)} [read $handle]]
            close $handle
            set missing 0
            foreach {whole name} $defined {
                if {[lsearch -exact $cells [string tolower $name]] < 0} {
                    set missing 1
                }
            }
            if {$missing} {
                lappend result ".include $included"
            } else {
                lappend result "* [file tail $included] comes from the sign-off netlist"
            }
        } else {
            lappend result ".include $included"
        }
    }
    return $result
}

# Cells that a netlist defines
proc netlist_cells {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set cells {}
    foreach {whole name} [regexp -all -inline -nocase -line {^\s*\.subckt\s+(\S+)} $text] {
        lappend cells [string tolower $name]
    }
    return $cells
}

# Read a SPICE number with an optional scale letter
proc spice_number {text} {
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(f|p|n|u|m)?$} $text -> mantissa scale]} {
        error "$text is not a number"
    }
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 {} 1.0}
    return [expr {$mantissa * [dict get $scales [string tolower $scale]]}]
}

# Name that a net of the drawn row slice takes in one load row of the row wake-up
# Shared lines keep their names and vssa is ground. The buses and the slice nodes go to the load
# row's own, every pixel output to the common output level, and any other net has no counterpart.
proc load_net {net instance lines} {
    if {$net eq "vssa"} {
        return 0
    }
    if {[lsearch -exact $lines $net] >= 0} {
        return $net
    }
    if {$net eq "bus1" || $net eq "bus2"} {
        return $instance.$net
    }
    if {[regexp {^xslice([1-8])_(x|mirror|tail)$} $net -> column node]} {
        return $instance.xslice_$column.$node
    }
    if {[regexp {^vo[1-8]$} $net]} {
        return vo_load
    }
    return ""
}

# Ports and wiring capacitors of the drawn row slice in a netlist
# Gives the lower-case port names and one {first second farads} entry for each capacitor.
proc row_slice_wiring {netlist} {
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    if {![regexp -nocase -line {^\s*\.subckt\s+row_slice\s+([^\n]*)$} $text -> ports]} {
        error "$netlist defines no row_slice"
    }
    set start [string first ".subckt row_slice" [string tolower $text]]
    set body [string range $text $start [string first ".ends" [string tolower $text] $start]]
    set capacitors {}
    foreach {whole name first second value} [regexp -all -inline -nocase -line \
            {^\s*(c\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $body] {
        lappend capacitors [list [string tolower $first] [string tolower $second] [spice_number $value]]
    }
    return [list [string tolower [regexp -all -inline {\S+} $ports]] $capacitors]
}

# Write the wiring capacitance of the drawn row slice onto every load row of the row wake-up
# Each capacitor whose two nets both have a counterpart in a load row is repeated on every load
# row instance. A schematic row slice has no wiring, so its file holds no capacitor.
proc write_tracks {netlist path lines instances} {
    lassign [row_slice_wiring $netlist] ports capacitors
    foreach line $lines {
        if {[lsearch -exact $ports $line] < 0} {
            error "the row slice has no port $line"
        }
    }
    set count 0
    set total 0.0
    set handle [open $path w]
    puts $handle "* Wiring capacitance of the drawn row slice on each load row, from $netlist"
    foreach instance $instances {
        puts $handle "\n* $instance"
        foreach capacitor $capacitors {
            lassign $capacitor first second value
            set first [load_net $first $instance $lines]
            set second [load_net $second $instance $lines]
            if {$first eq "" || $second eq "" || $first eq $second} {
                continue
            }
            puts $handle "Ctrack[incr count] $first $second $value"
            set total [expr {$total + $value}]
        }
    }
    close $handle
    return [list $count $total]
}

# Name that a net of the drawn row slice takes at one cell of the winner-take-all bench
# The row current node sml goes to the cell's input, win and the cell's own nodes to that cell's,
# the summer's output drain to the cell's sensed source, and shared lines keep their names. Any
# other net of the row is a quiet node of the row end, which stands as ground.
proc wta_net {net cell lines} {
    if {$net eq "vssa"} {
        return 0
    }
    if {[lsearch -exact $lines $net] >= 0 || $net eq "vc"} {
        return $net
    }
    switch -regexp -matchvar match -- $net {
        {^sml$} {return in_$cell}
        {^win$} {return win_$cell}
        {^xsummer_drain$} {return ${cell}_sense}
        {^xwta_(mirror|compare|compare_n|stack)$} {return xcell_$cell.[lindex $match 1]}
    }
    return 0
}

# Write the wiring capacitance of the drawn winner-take-all cell and its input onto every cell of
# the winner-take-all bench
# Each capacitor of the row slice with an end on sml, win, vc or the cell's own nodes is repeated
# on every cell. A schematic row slice has no wiring, so its file holds no capacitor.
proc write_wta_tracks {netlist path lines cells} {
    lassign [row_slice_wiring $netlist] ports capacitors
    set count 0
    set total 0.0
    set handle [open $path w]
    puts $handle "* Wiring capacitance of the drawn winner-take-all cell and its input on each cell, from $netlist"
    foreach cell $cells {
        puts $handle "\n* cell $cell"
        foreach capacitor $capacitors {
            lassign $capacitor first second value
            if {![regexp {^(sml|win|vc|xwta_.*)$} $first] && ![regexp {^(sml|win|vc|xwta_.*)$} $second]} {
                continue
            }
            set first [wta_net $first $cell $lines]
            set second [wta_net $second $cell $lines]
            if {$first eq $second} {
                continue
            }
            puts $handle [format "Cwta%d %s %s %.6g" [incr count] $first $second $value]
            if {$first eq "in_$cell" || $second eq "in_$cell"} {
                set total [expr {$total + $value}]
            }
        }
    }
    close $handle
    return [list $count $total]
}

if {$argv0 eq "library" || [info script] ne $argv0} {
    return
}

# Stop the bench with a reason
proc fail {message} {
    puts "model: FAILED, $message"
    exit 1
}

proc progress {message} {
    puts "model: $message"
    flush stdout
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_TEMP SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set directory $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set corner $env(SIGNOFF_CORNER)
set supply $env(SIGNOFF_VDD)
set logic_supply [expr {[info exists env(SIGNOFF_VDDD)] && $env(SIGNOFF_VDDD) ne "" ? $env(SIGNOFF_VDDD) : $supply}]
set ut [expr {$boltzmann * ($env(SIGNOFF_TEMP) + 273.15) / $charge}]
foreach path [list $header $netlist] {
    if {![file exists $path]} {
        fail "$path does not exist"
    }
}
file mkdir $directory
cd $directory

# Set up ngspice as sign-off does, one thread a run
set handle [open .spiceinit w]
puts $handle "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
close $handle

# Run one deck in the bench folder, failing on any error
proc run_deck {name text} {
    global directory
    set handle [open [file join $directory $name.sp] w]
    puts -nonewline $handle $text
    close $handle
    progress "running $name"
    set status [catch {exec ngspice -b $name.sp > $name.log 2>@1} message]
    set handle [open [file join $directory $name.log]]
    set log [read $handle]
    close $handle
    if {$status} {
        fail "$name: ngspice stopped ($message), see $name.log"
    }
    foreach pattern {{(?i)^\s*error} {(?i)simulation\(s\) aborted} {(?i)timestep too small} {(?i)no such vector} {(?i)could not find}} {
        if {[regexp -line $pattern $log match]} {
            fail "$name: ngspice reported '[string trim $match]', see $name.log"
        }
    }
    return $log
}

proc fill_deck {name values} {
    global root header netlist
    set handle [open [file join $root benches model $name.sp]]
    set text [read $handle]
    close $handle
    return [string map [concat [list {$SIGNOFF_HEADER} $header {$SIGNOFF_NETLIST} $netlist {$ROOT} $root] $values] $text]
}

# Find the winner-take-all input device in the netlist
set status [catch {exec tclsh [file join $root scripts wta_input.tcl] $netlist wta_input.control} message]
if {$status} {
    fail "no winner-take-all input: $message"
}
set handle [open wta_input.control]
set text [read $handle]
close $handle
if {![regexp {@m\.xrowa\.(\S+)\[id\]} $text -> wta_input]} {
    fail "wta_input.control names no device"
}
progress "row current on $wta_input"

# Fit the receptor loop to the steps
if {[catch {
    run_deck receptor_steps [fill_deck receptor_steps {}]
    set table [read_table receptor_steps.txt]
    set times [column $table time]
    set steps {}
    set gains {}
    foreach current $step_levels pair {{1 2} {3 4} {5 6}} {
        lassign $pair still stepped
        set response [step_response $times [column $table xrow.vo$stepped] [column $table xrow.vo$still] \
            $step_time $step_edge $step_fractions]
        set amplitude [dict get $response amplitude]
        set gain [expr {$amplitude / ($ut * log($step_ratio))}]
        lappend gains $gain
        set level [format %g [expr {$current * 1e9}]]
        puts [format "step_%snA_mv = %.4g" [string map {. p} $level] [expr {1e3 * $amplitude}]]
        set times_of_step [dict remove $response amplitude]
        foreach fraction $step_fractions {
            puts [format "step_%snA_t%d_us = %.4g" [string map {. p} $level] [expr {round(100 * $fraction)}] \
                [expr {1e6 * [dict get $times_of_step $fraction]}]]
        }
        lappend steps $current $times_of_step
    }
    set fitted [fit_loop $ut $steps $step_ratio]
    dict set fitted ut $ut
    dict set fitted gain [expr {([lindex $gains 0] + [lindex $gains 1] + [lindex $gains 2]) / 3}]
    puts [format "receptor_fit_worst_pct = %.3g" [dict get $fitted worst_pct]]
} message]} {
    fail "receptor fit: $message"
}

# Fit the slice law and kappa to the contrast sweep
if {[catch {
    set log [run_deck slice_sweep [fill_deck slice_sweep [list @row_current@ "@m.xrow.$wta_input\[id\]"]]]
    set points {}
    foreach line [split $log "\n"] {
        if {[regexp {^sweep_point\s+(.*)$} [string trim $line] -> values]} {
            lappend points [regexp -all -inline {\S+} $values]
        }
    }
    if {[llength $points] != 9} {
        error "the sweep gave [llength $points] of its 9 points"
    }
    set slice [fit_slice $ut $points]
    foreach name {slice_gm slice_dead slice_i0 slice_knee kappa} {
        dict set fitted $name [dict get $slice $name]
    }
} message]} {
    fail "slice fit: $message"
}

# Fit the float in sleep and the restart of the row from a row wake-up
# The sharp row of the 3 m scene and a row without contrast sleep through the full SLEEP with the
# lumped loads of the other six rows, their slices and row ends included, and their track capacitance.
if {[catch {
    set argv0 library
    source [file join $root scripts scene.tcl]
    set loads {xload3 xload4 xload5 xload6 xload7 xload8}
    lassign [write_tracks $netlist [file join $directory row_tracks.spice] $shared_lines $loads] count total
    progress [format "wiring of the load rows: %d capacitors, %.3g pF a row" $count \
        [expr {1e12 * $total / [llength $loads]}]]
    set values [list @tracks@ [file join $directory row_tracks.spice] \
        @sharp_current@ "@m.xsharp.$wta_input\[id\]" @flat_current@ "@m.xflat.$wta_input\[id\]"]
    for {set column 1} {$column <= 8} {incr column} {
        lappend values @pattern$column@ [pixel_current 4 $column 3.0]
    }
    run_deck row_wake [fill_deck row_wake $values]
    set table [read_table row_wake.txt]
    set times [column $table time]
    set sleep [column $table v(sleep)]

    # Take the float from the flat row's mean output
    set flat {}
    for {set column 1} {$column <= 8} {incr column} {
        lappend flat [column $table xflat.vo$column]
    }
    set float [float_fit $times $sleep [mean_columns $flat] $supply]
    dict set fitted float_rise [dict get $float float_rise]
    dict set fitted float_time [dict get $float float_time]
    puts [format "float_mv = %.4g" [expr {1e3 * [dict get $float lift]}]]

    # Take the restart from the sharp row's lead over the flat row against their slice laws
    set sharp {}
    for {set column 1} {$column <= 8} {incr column} {
        lappend sharp [column $table xsharp.vo$column]
    }
    set restart [restart_fit $times $sleep [column $table sharp_current] $sharp [column $table flat_current] $flat \
        $supply [dict get $fitted slice_gm] [dict get $fitted slice_dead] [dict get $fitted slice_i0] 32e-6 \
        [dict get $fitted slice_knee]]
    dict set fitted t_restart [dict get $restart t_restart]
    dict set fitted restart_share [dict get $restart restart_share]
    dict set fitted restart_time [dict get $restart restart_time]
    dict set fitted t_partial [dict get $restart t_partial]
    dict set fitted partial_share [dict get $restart partial_share]
    puts [format "restart_fit_rms = %.3g" [dict get $restart rms]]
    puts [format "restart_fit_minima = %d" [dict get $restart minima]]
    puts [format "restart_fit_margin = %.3g" [dict get $restart margin]]

    # Take the surge from the row without contrast, beyond the partial share of its own law
    set passed [partial_current $times $sleep $flat $supply [dict get $fitted slice_gm] [dict get $fitted slice_dead]         [dict get $fitted slice_i0] [dict get $fitted slice_knee] [dict get $restart t_partial]         [dict get $restart t_restart] [dict get $restart partial_share]]
    set beyond [lmap current [column $table flat_current] share $passed {expr {$current - $share}}]
    set surge [surge_fit $times $sleep $beyond $supply [dict get $restart t_restart]]
    foreach name {surge_current surge_time surge_decay} {
        dict set fitted $name [dict get $surge $name]
    }

    # Take the amplifier pole from the sharp row's bar contrast 1 to 2 us after the fall of sleep, with
    # the input capacitance of the steps. The steps are taken awake, and they weigh the start of a
    # wake-up little, where the winner forms.
    set wake [wake_time $times $sleep $supply]
    set currents [lmap column {1 2 3 4 5 6 7 8} {pixel_current 4 $column 3.0}]
    set pixels [row_pixels $currents $background_a $ut [dict get $fitted c_in] [dict get $fitted kappa] \
        [dict get $fitted gain] [expr {$wake - $pattern_time}]]
    set rise [fit_rise $rise_delays [after_wake $times $sleep [bar_contrast $sharp] $supply $rise_delays] $pixels]
    puts [format "amp_pole_steps = %.6g" [dict get $fitted amp_pole]]
    dict set fitted amp_pole [dict get $rise amp_pole]
    puts [format "rise_fit_rms_pct = %.3g" [dict get $rise rms_pct]]
    puts [format "rise_fit_worst_pct = %.3g" [dict get $rise worst_pct]]
    puts [format "receptor_steps_worst_pct = %.3g" \
        [loop_worst [dict get $fitted c_in] [dict get $rise amp_pole] $ut $steps $step_ratio]]
} message]} {
    fail "row wake-up: $message"
}

# Fit the winner-take-all resolution, delay and lead charge
if {[catch {
    lassign [write_wta_tracks $netlist [file join $directory wta_tracks.spice] $shared_lines {a b c d e f g h}] \
        count total
    progress [format "wiring of the winner-take-all cells: %d capacitors, %.3g fF on each input" $count \
        [expr {1e15 * $total / 8}]]
    run_deck wta_step [fill_deck wta_step [list @tracks@ [file join $directory wta_tracks.spice]]]
    set table [read_table wta_step.txt]
    set wta [wta_figures [column $table time] [column $table v(win_a)] [column $table v(win_b)] \
        [column $table v(win_c)] [column $table i(va)] [column $table i(vb)] $supply \
        {{20.005e-6 70e-6} {100.005e-6 450e-6} {450.005e-6 800e-6} {900.005e-6 950e-6} {950.005e-6 1000e-6}}]
    foreach name {wta_res wta_delay wta_charge} {
        dict set fitted $name [dict get $wta $name]
    }
    puts [format "wta_lead_answer_us = %.4g" [expr {1e6 * [dict get $wta lead_answer]}]]
} message]} {
    fail "winner-take-all fit: $message"
}

# Take the leakage drift of the held receptors from a long HOLD
if {[catch {
    set figures [figures_of [run_deck vf_leak [fill_deck vf_leak {}]]]
    if {![dict exists $figures leak_rate]} {
        error "the run printed no rate"
    }
    dict set fitted leak_rate [dict get $figures leak_rate]
    puts [format "leak_rate_mv_per_ms = %.4g" [dict get $figures leak_rate]]
    puts [format "leak_spread_mv_per_ms = %.4g" [dict get $figures leak_spread]]
} message]} {
    fail "leakage drift: $message"
}

# Measure the ADAPT share of the slice at this corner from a still object's decay
if {[catch {
    set figures [figures_of [run_deck adapt_share [fill_deck adapt_share {}]]]
    if {![dict exists $figures share_pct]} {
        error "the run printed no share"
    }
    if {![dict exists $figures shift_mean_mv]} {
        error "the run printed no shift"
    }
    set adapt_share [expr {[dict get $figures share_pct] / 100.0}]
    set adapt_shift [expr {[dict get $figures shift_mean_mv] / 1000.0}]
    puts [format "adapt_share_pct = %.4g" [dict get $figures share_pct]]
    puts [format "adapt_shift_mv = %.4g" [dict get $figures shift_mean_mv]]
} message]} {
    fail "ADAPT share: $message"
}

# Write the parameters and print them
if {[catch {write_parameters [file join $directory params.txt] $corner $fitted $adapt_share $adapt_shift} message]} {
    fail $message
}
foreach name $parameter_names {
    puts [format "%s = %.6g" $name [dict get $fitted $name]]
}

# Run the transistor channel on the same wake-up
progress "building the sequencer for co-simulation"
if {[catch {exec iverilog -g2012 -o jesrange_seq.vvp [file join $root rtl jesrange_seq.sv] > sequencer_build.log 2>@1} message]} {
    fail "the sequencer does not build ($message)"
}
if {[catch {
    set replacements [list {$ROOT/build/rtl/jesrange_seq.vvp} [file join $directory jesrange_seq.vvp] \
        {$ROOT} $root {$PDK_ROOT} $env(PDK_ROOT)]
    set lines [expand_deck [file join $root benches wake.sp] [netlist_cells $netlist] $replacements]
    set deck [list [lindex $lines 0] "" ".include $header" ".include $netlist"]
    set row_current "@m.xtop.xrow4.$wta_input\[id\]"
    set row_outputs [lmap column {1 2 3 4 5 6 7 8} {string cat xtop.xrow4.vo $column}]
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\s*save\s} $line]} {
            append line " $row_current $row_outputs"
        }
        lappend deck $line
        if {[regexp {^\s*tran\s} $line]} {
            lappend deck "let row4_current = $row_current" "set wr_singlescale" "set wr_vecnames" \
                "wrdata wake_row4.txt v(sleep) row4_current $row_outputs"
        }
    }
    set log [run_deck wake [join $deck "\n"]]
} message]} {
    fail "transistor wake-up: $message"
}
set transistor [figures_of $log]
if {[catch {
    set table [read_table wake_row4.txt]
    set transistor [dict merge $transistor [sml_times [column $table time] [column $table v(sleep)] \
        [column $table row4_current] $logic_supply 32e-6]]
    set window [awake_window [column $table time] [column $table v(sleep)] $logic_supply]
    set wake_times [column $table time]
    set wake_sleep [column $table v(sleep)]
    set row_contrast [bar_contrast [lmap name $row_outputs {column $table $name}]]
} message]} {
    fail "transistor row current: $message"
}
foreach name {t_valid_us t_sml10_us t_sml50_us sml_final_na} {
    if {![dict exists $transistor $name]} {
        fail "the transistor wake-up printed no $name"
    }
    puts [format "transistor_%s = %.4g" $name [dict get $transistor $name]]
}
if {[dict exists $transistor valid]} {
    puts "transistor_valid = [dict get $transistor valid]"
}

# Build and run the model's wake-up
set model_files [lsort [glob -nocomplain [file join $root model *.sv]]]
if {[lsearch -glob $model_files */wake_tb.sv] < 0} {
    fail "model/wake_tb.sv does not exist"
}
set packages {}
set modules {}
foreach path $model_files {
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[regexp -line {^\s*package\s} $text]} {
        lappend packages $path
    } else {
        lappend modules $path
    }
}
progress "building the model"
if {[catch {exec iverilog -g2012 -s wake_tb -I [file join $root model] -o wake_tb.vvp {*}$packages {*}$modules \
        [file join $root rtl jesrange_seq.sv] > model_build.log 2>@1} message]} {
    fail "the model does not build ($message), see model_build.log"
}
progress "running the model's wake-up"
# Judge the model's word over the transistor run's awake window, with the circuit's ADAPT share,
# because the first frame adapts 34 us after wake-up, inside that window.
set options [list +params=[file join $directory params.txt] +window_us=[format %.4f [expr {1e6 * $window}]] \
    +adapt_share=$adapt_share]
if {[catch {exec vvp -n wake_tb.vvp {*}$options > model_wake.log 2>@1} message]} {
    fail "the model's wake-up stopped ($message), see model_wake.log"
}
set handle [open model_wake.log]
set model [figures_of [read $handle]]
close $handle
foreach name {t_valid_us t_sml10_us t_sml50_us sml_final_na valid contrast_1us_mv contrast_1us_at_us
        contrast_2us_mv contrast_2us_at_us} {
    if {![dict exists $model $name]} {
        fail "the model's wake-up printed no $name"
    }
}

# Compare the sharp row's bar contrast of the two wake-ups, 1 and 2 us after the fall of sleep,
# reading the transistor run at the time of the model's state
if {[catch {
    foreach us {1 2} {
        set delay [expr {1e-6 * [dict get $model contrast_${us}us_at_us]}]
        set measured [lindex [after_wake $wake_times $wake_sleep $row_contrast $logic_supply [list $delay]] 0]
        set modelled [expr {1e-3 * [dict get $model contrast_${us}us_mv]}]
        puts [format "transistor_contrast_%dus_mv = %.4g" $us [expr {1e3 * $measured}]]
        puts [format "model_contrast_%dus_mv = %.4g" $us [expr {1e3 * $modelled}]]
        puts [format "rise_error_%dus_pct = %.4g" $us [rise_error $modelled $measured]]
    }
} message]} {
    fail "contrast rise: $message"
}

# Compare the two wake-ups
foreach name {t_valid_us t_sml10_us t_sml50_us sml_final_na} {
    puts [format "model_%s = %.4g" $name [dict get $model $name]]
}
puts "model_valid = [dict get $model valid]"
set reference [dict get $transistor t_valid_us]
if {$reference <= 0} {
    fail "the transistor wake time is not positive"
}
puts [format "wake_error_pct = %.4g" [expr {100.0 * ([dict get $model t_valid_us] - $reference) / $reference}]]
