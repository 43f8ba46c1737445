#!/usr/bin/env tclsh
# Table plot through ngspice

set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "plot_table: $message"
    exit 1
}

proc usage {} {
    fail "usage: plot_table.tcl TABLE OUT.png -title TEXT -xlabel TEXT -ylabel TEXT \[-name VECTOR\]"
}

# Read the arguments
if {[llength $argv] < 2 || [llength $argv] % 2} {
    usage
}
lassign $argv table_file png_file
set options [dict create -title "" -xlabel "" -ylabel "" -name y]
foreach {key value} [lrange $argv 2 end] {
    if {![dict exists $options $key]} {
        usage
    }
    dict set options $key $value
}
foreach key {-title -xlabel -ylabel} {
    if {[dict get $options $key] eq ""} {
        fail "$key is missing"
    }
    # ngspice ends a quoted plot label at the next single quote
    if {[string first ' [dict get $options $key]] >= 0} {
        fail "$key must not hold a single quote"
    }
}
set vector [dict get $options -name]
if {![regexp {^[a-z][a-z0-9_]*$} $vector] || $vector eq "x_value"} {
    fail "-name must be a lower-case vector name other than x_value"
}
if {[file extension $png_file] ne ".png"} {
    fail "the output must end in .png: $png_file"
}

# Check for gnuplot, which ngspice calls to draw
if {[auto_execok gnuplot] eq ""} {
    fail "gnuplot is missing; install gnuplot-nox"
}

# Read the table, refusing any line that is not two finite numbers
if {[catch {open $table_file} handle]} {
    fail "cannot read $table_file"
}
set lines [split [read $handle] "\n"]
close $handle
set x_values {}
set y_values {}
set number 0
foreach line $lines {
    incr number
    set text [string trim $line]
    if {$text eq "" || [string index $text 0] eq "#"} {
        continue
    }
    set fields [regexp -all -inline {\S+} $text]
    if {[llength $fields] != 2} {
        fail "$table_file line $number: expected two columns, found [llength $fields]"
    }
    set pair {}
    foreach field $fields {
        if {![string is double -strict $field] || [string match -nocase *0x* $field]
            || $field != $field || abs($field) > 1e300} {
            fail "$table_file line $number: not a finite number: $field"
        }
        lappend pair [format %.10g $field]
    }
    lappend x_values [lindex $pair 0]
    lappend y_values [lindex $pair 1]
}
set count [llength $x_values]
if {$count < 2} {
    fail "$table_file holds $count rows, at least 2 are needed"
}
puts "plot_table: read $count rows from $table_file"

# Write the control script, ten values a line
proc compose_lines {name values} {
    set lines {}
    for {set first 0} {$first < [llength $values]} {incr first 10} {
        set chunk [lrange $values $first [expr {$first + 9}]]
        if {$first == 0} {
            lappend lines "compose $name values [join $chunk]"
        } else {
            lappend lines "+ [join $chunk]"
        }
    }
    return [join $lines "\n"]
}

set folder [file dirname [file normalize $png_file]]
set name [file rootname [file tail $png_file]]
file mkdir $folder
set deck [file join $folder $name.sp]
set script "Table plot of [file tail $table_file]
.control
set num_threads=1
[compose_lines x_value $x_values]
[compose_lines $vector $y_values]

* Report what ngspice read
let points = length(x_value)
let x_first = x_value\[0\]
let x_last = x_value\[points - 1\]
let y_first = ${vector}\[0\]
let y_last = ${vector}\[points - 1\]
echo \"points = \$&points\"
echo \"x_first = \$&x_first\"
echo \"x_last = \$&x_last\"
echo \"y_first = \$&y_first\"
echo \"y_last = \$&y_last\"

* Draw the table
set gnuplot_terminal=png/quit
gnuplot $name $vector vs x_value title '[dict get $options -title]' xlabel '[dict get $options -xlabel]' ylabel '[dict get $options -ylabel]'

* Quit here, because batch mode reports a deck without a circuit as an error
quit
.endc
.end
"
set handle [open $deck w]
puts -nonewline $handle $script
close $handle
puts "plot_table: wrote $deck"

# Run ngspice in the output folder, with the datasheet's plot size
file delete $png_file
set env(XDG_CONFIG_HOME) [file join $root sim datasheet]
set here [pwd]
cd $folder
set status [catch {exec ngspice -b $name.sp 2>@1} output]
cd $here
set handle [open [file join $folder $name.log] w]
puts -nonewline $handle $output
close $handle

# Check that ngspice read every row and drew the plot
set read_back [dict create]
foreach line [split $output "\n"] {
    if {[regexp {^(\w+) = ([-+0-9.eE]+)$} [string trim $line] -> key value]} {
        dict set read_back $key $value
        puts "plot_table: ngspice $key = $value"
    }
}
if {$status || [regexp -line {^\s*Error} $output]} {
    fail "ngspice failed, see [file join $folder $name.log]"
}
if {![dict exists $read_back points] || [dict get $read_back points] != $count} {
    fail "ngspice did not read all $count rows"
}
if {![file exists $png_file] || [file size $png_file] == 0} {
    fail "ngspice drew no plot into $png_file"
}
puts "plot_table: drew $png_file"
