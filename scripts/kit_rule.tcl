#!/usr/bin/env tclsh
# Front-end rules of the kit's KLayout deck that the sign-off deck does not carry
#
#   tclsh scripts/kit_rule.tcl GDS RULE...            run the kit's sky130A.lydrc on GDS
#   tclsh scripts/kit_rule.tcl -report LYRDB RULE...  read a report that the deck wrote
#
# The kit's sky130A.lydrc holds poly.7, the least source and drain length (0.25 um), which the
# kit's sky130A_mr.drc that the sign-off runs does not. That deck runs its front-end rules only
# with FEOL set, so a copy with FEOL set is made in a temporary folder outside the project.
# Only the rules named are judged; the deck's other rules are not read.
# Prints one line "kit_rule: RULE COUNT" for each rule, with the first places of each error.
# Exit 0 when every rule named has no error, 1 when one has, 2 when the check can't run.

proc fail {message} {
    return -code error $message
}

# Read the items of each rule from a report; a rule that the deck did not define fails
proc read_report {path rules} {
    if {![file readable $path]} {
        fail "no report $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp {<report-database>.*</report-database>\s*$} $text]} {
        fail "the report $path is not a whole report database"
    }
    if {![regexp {<categories>(.*?)</categories>\s*<cells>} $text -> defined]} {
        fail "the report $path has no list of categories"
    }
    if {![regexp {<items>(.*)</items>} $text -> items]} {
        fail "the report $path has no list of items"
    }
    set result [dict create]
    foreach rule $rules {
        if {![regexp "<name>[string map {. \\.} $rule]</name>" $defined]} {
            fail "the deck has no rule $rule"
        }
        dict set result $rule {}
    }
    foreach item [regexp -all -inline {<item>.*?</item>} $items] {
        if {![regexp {<category>'?([^<']+)'?</category>} $item -> category]} {
            fail "an item of $path has no category"
        }
        if {![dict exists $result $category]} { continue }
        if {![regexp {<value>([^<]*)</value>} $item -> value]} {
            fail "an item of $category in $path has no place"
        }
        dict lappend result $category $value
    }
    return $result
}

# Run the kit's deck with its front-end rules on a GDS and return the report's path
proc run_deck {gds folder} {
    global env
    if {![file readable $gds]} {
        fail "no layout $gds"
    }
    if {![info exists env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    if {[auto_execok klayout] eq ""} {
        fail "klayout is missing"
    }
    set deck [file join $env(PDK_ROOT) sky130A libs.tech klayout drc sky130A.lydrc]
    if {![file readable $deck]} {
        fail "no kit deck $deck"
    }
    set handle [open $deck]
    set text [read $handle]
    close $handle
    set switch "\nFEOL    = false"
    if {[string first $switch $text] < 0} {
        fail "the kit deck has no FEOL switch where it is expected"
    }
    set copy [file join $folder feol.lydrc]
    set handle [open $copy w]
    puts -nonewline $handle [string map [list $switch "\nFEOL    = true"] $text]
    close $handle
    set report [file join $folder report.lyrdb]
    if {[catch {exec klayout -b -r $copy -rd input=[file normalize $gds] -rd report=$report 2>@1} output]} {
        fail "klayout failed: [string range $output end-400 end]"
    }
    return $report
}

if {[llength $argv] < 2} {
    puts stderr "usage: kit_rule.tcl GDS RULE... | -report LYRDB RULE..."
    exit 2
}
set folder ""
if {[lindex $argv 0] eq "-report"} {
    set rules [lrange $argv 2 end]
    set status [catch {
        if {[llength $rules] == 0} {
            fail "-report needs a report and a rule"
        }
        read_report [lindex $argv 1] $rules
    } found]
} else {
    set rules [lrange $argv 1 end]
    set base [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
    set folder [file join $base "jesrange_kit_rule_[pid]"]
    file delete -force $folder
    file mkdir $folder
    set status [catch {read_report [run_deck [lindex $argv 0] $folder] $rules} found]
    file delete -force $folder
}
if {$status} {
    puts stderr "kit_rule: $found"
    exit 2
}

set status 0
foreach rule $rules {
    set places [dict get $found $rule]
    puts "kit_rule: $rule [llength $places]"
    foreach place [lrange $places 0 2] {
        puts "kit_rule:   $place"
    }
    if {[llength $places] > 0} {
        set status 1
    }
}
exit $status
