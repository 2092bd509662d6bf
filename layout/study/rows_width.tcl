# Width of a cell's device rows alone, placed by layout/lib/rows.tcl with no
# wiring: the least width that any drawing of those rows can have.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root rules sky130.tcl]
source [file join $root layout lib template.tcl]
source [file join $root layout lib rows.tcl]

proc ::ibrel::draw::rows_width {nrow prow} {
    set right [place $nrow $prow]
    list $right [expr {$right / $::ibrel::draw::site}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh layout/study/rows_width.tcl ROWS"
        exit 2
    }
    source [lindex $argv 0]
    lassign [::ibrel::draw::rows_width $nrow $prow] width sites
    puts [format "%s: %.3f um, %.1f sites" [file rootname [file tail [lindex $argv 0]]] $width $sites]
}
