# Each layout fault must be caught by the rule it plants, not only by the
# check that sign-off names. This reads each fault's own report after
# `signoff run` and holds the markers of the failing items to that rule.

package require json
source [file join [file dirname [file dirname [file normalize [info script]]]] sim sim.tcl]

namespace eval ::ibrel::faults {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # the layout faults and the rules that must catch them
    variable caught_by {
        poly_2 poly.2
        licon_11 licon.11
        li_6 li.6
        tap_reach {LU.2 LU.3}
    }
}

# the check and item that each [[fault]] of a sign-off configuration fails
proc ::ibrel::faults::named_checks {config} {
    set faults {}
    set text [::sim::slurp $config]
    foreach entry [lrange [split [string map [list "\n\[\[fault\]\]" \x01] \n$text] \x01] 1 end] {
        regexp {^(.*?)(?:\n\[|$)} $entry - entry
        set name ""
        if {[regexp -line {^name\s*=\s*"([^"]+)"} $entry - found]} {
            set name $found
        } elseif {[regexp -line {^patch\s*=\s*"([^"]+)"} $entry - patch]} {
            set name [file rootname [file tail $patch]]
        }
        if {![regexp -line {^fails\s*=\s*"([^":]+):?([^"]*)"} $entry - check item] || $name eq ""} {
            continue
        }
        dict set faults $name [list $check $item]
    }
    return $faults
}

# rule ids that a failing item names, from its name and each marker of its text
proc ::ibrel::faults::markers {item} {
    set rules {}
    if {[regexp {/([A-Za-z][A-Za-z0-9/]*(?:\.[A-Za-z0-9]+)+)$} [dict get $item name] - rule]} {
        lappend rules $rule
    }
    set text [dict get $item text]
    foreach segment [split $text ";"] {
        set segment [string trim $segment]
        if {[regexp {^(KLayout|Magic): [0-9]+ of '([^']*)'} $segment - tool message]} {
            if {$tool eq "KLayout" && [regexp {^(\S+) : } $message - rule]} {
                lappend rules $rule
            } elseif {$tool eq "Magic" && [regexp {\(([^()]+)\)\s*$} $message - rule]} {
                lappend rules $rule
            } else {
                error "a $tool marker names no rule: $segment"
            }
        } elseif {[regexp {^(\S+): [0-9]+ of '[^']*'} $segment - rule]} {
            lappend rules $rule
        } else {
            error "a marker that is not read: $segment"
        }
    }
    lsort -unique $rules
}

# The rules that caught one fault, and whether its own rule is among them.
proc ::ibrel::faults::judge {report check item want} {
    set data [::json::json2dict [::sim::slurp $report]]
    if {![dict exists $data checks $check items]} {
        error "$report has no check $check"
    }
    set failing {}
    foreach entry [dict get $data checks $check items] {
        set name [dict get $entry name]
        if {[dict get $entry status] eq "pass"} continue
        if {$item ne "" && $name ne $item && ![string match $item/* $name]} continue
        lappend failing $entry
    }
    if {![llength $failing]} {
        error "$report has no failing item [expr {$item eq "" ? "in $check" : "$check:$item"}]"
    }
    set rules {}
    foreach entry $failing {
        lappend rules {*}[markers $entry]
    }
    set rules [lsort -unique $rules]
    set own [lmap rule $want {expr {$rule in $rules ? $rule : [continue]}}]
    list $own [lmap rule $rules {expr {$rule in $want ? [continue] : $rule}}]
}

# lines to print and whether every fault was caught by its own rule
proc ::ibrel::faults::check_all {config folder} {
    variable caught_by
    set named [named_checks $config]
    set lines {}
    set ok 1
    dict for {fault want} $caught_by {
        if {![dict exists $named $fault]} {
            error "$config has no fault $fault"
        }
        lassign [dict get $named $fault] check item
        set report [file join $folder faults $fault run report.json]
        lassign [judge $report $check $item $want] own others
        set also [expr {[llength $others] ? ", and also [join $others {, }]" : ""}]
        if {[llength $own]} {
            lappend lines "caught  $fault by [join $own {, }]$also"
        } else {
            lappend lines "MISSED  $fault: $check[expr {$item eq "" ? "" : ":$item"}] fails on [join $others {, }], not on [join $want { or }]"
            set ok 0
        }
    }
    list $ok $lines
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh rules/faults.tcl CONFIG SIGNOFF_FOLDER"
        exit 2
    }
    if {[catch {::ibrel::faults::check_all {*}$argv} result]} {
        puts stderr "faults: $result"
        exit 1
    }
    lassign $result ok lines
    puts [join $lines \n]
    exit [expr {$ok ? 0 : 1}]
}
