#!/usr/bin/env tclsh
# Winner-take-all input device of the row slice

if {[llength $argv] != 2} {
    puts stderr "usage: wta_input.tcl NETLIST CONTROL"
    exit 2
}
lassign $argv netlist control
set handle [open $netlist]
set lines [split [read $handle] "\n"]
close $handle

# Find the input device of the winner-take-all cell
# The row slice comes either as the schematic's hierarchy or as its flat extraction.
set inside 0
set path ""
foreach line $lines {
    set words [string tolower [regexp -all -inline {\S+} $line]]
    if {[lindex $words 0] eq ".subckt"} {
        set inside [expr {[lindex $words 1] eq "row_slice"}]
        continue
    }
    if {!$inside || ![string match x* [lindex $words 0]]} { continue }
    if {[lrange $words 1 4] eq {sml vc vssa vssa} && [lindex $words 5] eq "sky130_fd_pr__nfet_01v8_lvt"} {
        set path "[lindex $words 0].msky130_fd_pr__nfet_01v8_lvt"
    } elseif {[lindex $words 1] eq "sml" && [lindex $words end] eq "wta_cell"} {
        set path "[lindex $words 0].xinput.msky130_fd_pr__nfet_01v8_lvt"
    }
}
if {$path eq ""} {
    puts stderr "wta_input: no winner-take-all input device in the row slice of $netlist"
    exit 1
}

# Write the two names as a control script; it loads as a circuit of its own
set handle [open $control w]
puts $handle "* row current probes"
puts $handle ".control"
puts $handle "set current_a = @m.xrowa.$path\[id\]"
puts $handle "set current_b = @m.xrowb.$path\[id\]"
puts $handle ".endc"
close $handle
puts "wta_input: row current on $path"
