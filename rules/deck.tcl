# Reader of the drc section of the kit's Magic technology file, and the test
# of the rule table against it. A rule's id is taken from the last
# parenthesis of its message, never from the message text, since one kit
# release renamed the messages.

source [file join [file dirname [file dirname [file normalize [info script]]]] sim sim.tcl]

namespace eval ::ibrel::deck {
    # keywords with a message, and the position of the distance among their arguments
    variable value_at {
        width 1 spacing 2 surround 2 overhang 2 extend 2 area 1 edge4way 2
        cifmaxwidth 1 cifspacing 2 cifwidth 1 widespacing 3 angles 1 rect_only -1
    }
    # keywords that carry no message
    variable silent {exact_overlap no_overlap stepsize}
    variable style full
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc ::ibrel::deck::tech_file {} {
    set kit [::ibrel::library::kit]
    file join $kit libs.tech magic [file tail $kit].tech
}

# Lines of one top-level section as {number text}, continued lines joined
# and comments and blank lines left out.
proc ::ibrel::deck::section {text name} {
    set lines [split $text \n]
    set start [lsearch -exact [lmap line $lines {string trimright $line}] $name]
    if {$start < 0} {
        error "no $name section"
    }
    set result {}
    set joined ""
    set first 0
    for {set i [expr {$start + 1}]} {$i < [llength $lines]} {incr i} {
        set line [string trimright [lindex $lines $i]]
        if {$joined eq "" && $line eq "end"} {
            if {$first} {error "line $first: a continued line runs into the end of the $name section"}
            return $result
        }
        if {$joined eq "" && [regexp {^\s*(#|$)} $line]} continue
        if {$joined eq ""} {
            set first [expr {$i + 1}]
        }
        if {[string index $line end] eq "\\"} {
            append joined [string range $line 0 end-1] " "
            continue
        }
        append joined $line
        lappend result [list $first [string trim $joined]]
        set joined ""
        set first 0
    }
    error "the $name section has no end"
}

# The id in the last parenthesis of a message, with the rule names in it and
# its shape: plain, prefixed, list, expression or empty.
proc ::ibrel::deck::rule_id {message} {
    if {![regexp {\(([^()]*)\)\s*$} $message - id]} {
        error "no rule id in parentheses at the end of \"$message\""
    }
    set id [string trim $id]
    set name {[A-Za-z][A-Za-z0-9/]*(?:\.[A-Za-z0-9]+)+}
    set names [regexp -all -inline $name $id]
    if {$id eq ""} {
        set shape empty
    } elseif {[llength $names] == 1 && $id eq [lindex $names 0]} {
        set shape plain
    } elseif {[regexp {\s[-+*]\s} $id] && [llength $names] >= 1} {
        set shape expression
    } elseif {[string first , $id] >= 0 && [llength $names] >= 1} {
        set shape list
    } elseif {[llength $names] == 1 && [string match "* [lindex $names 0]" $id]} {
        set shape prefixed
    } else {
        error "rule id ($id) is none of plain, prefixed, list, expression or empty"
    }
    list $id $names $shape
}

# Rules of the drc section in the given style: a dict with the unit in um,
# the rule lines active in the style and the keywords that carry no message.
proc ::ibrel::deck::drc {path} {
    variable value_at
    variable silent
    variable style
    set text [::sim::slurp $path]
    set entries [section $text drc]
    set unit [drc_unit $text]
    set rules {}
    set quiet {}
    set active 1
    foreach entry $entries {
        lassign $entry number line
        set words [regexp -all -inline {\S+} $line]
        set keyword [lindex $words 0]
        switch -- $keyword {
            style - scalefactor - cifstyle {continue}
            variants {
                set spec [lindex $words 1]
                set active [expr {$spec eq "*" || "($style)" in [split $spec ,]}]
                continue
            }
        }
        if {$keyword in $silent} {
            if {[string first \" $line] >= 0} {
                error "line $number: $keyword carries a message: $line"
            }
            lappend quiet [list $number $keyword $active]
            continue
        }
        if {![dict exists $value_at $keyword]} {
            error "line $number: unknown rule shape: $line"
        }
        # Magic runs a message whose closing quote is missing to the end of the line.
        set closed 1
        if {![regexp {^(\S+)\s+(.*?)\s*"(.*)"\s*$} $line - - arguments message]} {
            if {![regexp {^(\S+)\s+([^"]*?)\s*"([^"]*)$} $line - - arguments message]} {
                error "line $number: $keyword without a message: $line"
            }
            set closed 0
        }
        if {[catch {rule_id $message} parsed]} {
            error "line $number: $parsed"
        }
        lassign $parsed id names shape
        set arguments [regexp -all -inline {\S+} $arguments]
        set at [dict get $value_at $keyword]
        set value ""
        if {$at >= 0} {
            set raw [lindex $arguments $at]
            if {![string is double -strict $raw]} {
                error "line $number: $keyword has [expr {$raw eq "" ? "no value" : "the value $raw"}] where a number is expected"
            }
            set value [expr {$keyword eq "area" ? $raw * $unit * $unit : $raw * $unit}]
        }
        set layers [split [join [lrange $arguments 0 end] ,] ,]
        lappend rules [dict create line $number keyword $keyword id $id names $names shape $shape \
            value $value layers $layers active $active closed $closed text $line]
    }
    dict create unit $unit rules $rules quiet $quiet
}

# um per value of the drc section: the layout grid of the gdsii output style
# over the drc section's scalefactor
proc ::ibrel::deck::drc_unit {text} {
    set grid [style_scale $text gdsii]
    set drc {}
    foreach entry [section $text drc] {
        if {[regexp {^scalefactor\s+(\S+)\s*$} [lindex $entry 1] - drc]} break
    }
    if {![string is double -strict $drc] || $drc <= 0} {
        error "the drc section gives no scalefactor"
    }
    expr {$grid / $drc}
}

# um per unit of a cifoutput style, and the grid it writes on
proc ::ibrel::deck::style_lines {text name} {
    set lines {}
    set inside 0
    foreach entry [section $text cifoutput] {
        lassign $entry number line
        if {[regexp {^style\s+(\S+)} $line - style]} {
            set inside [expr {$style eq $name}]
            continue
        }
        if {$inside} {lappend lines $entry}
    }
    if {![llength $lines]} {
        error "no cifoutput style $name"
    }
    return $lines
}

proc ::ibrel::deck::style_scale {text name} {
    foreach entry [style_lines $text $name] {
        if {[regexp {^scalefactor\s+(\S+)(?:\s+(\S+))?\s*$} [lindex $entry 1] - factor units]} {
            if {![string is double -strict $factor] || $factor <= 0} break
            return [expr {$units eq "nanometers" ? $factor / 1000.0 : $factor / 100.0}]
        }
    }
    error "cifoutput style $name gives no scalefactor"
}

# Sum of the grow steps of a layer of the cifoutput drc style, in um. In a
# style given in nanometers the distances are nanometers, else centimicrons.
proc ::ibrel::deck::reach {text layer} {
    set lines [style_lines $text drc]
    set units ""
    foreach entry $lines {
        if {[regexp {^scalefactor\s+\S+(?:\s+(\S+))?\s*$} [lindex $entry 1] - units]} break
    }
    set per [expr {$units eq "nanometers" ? 0.001 : 0.01}]
    set sum 0.0
    set found 0
    foreach entry $lines {
        lassign $entry number line
        if {[regexp {^(templayer|layer)\s+(\S+)} $line - - name]} {
            set found [expr {$name eq $layer}]
            if {$found} {set seen 1}
            continue
        }
        if {$found && [regexp {^grow\s+(\S+)\s*$} $line - step]} {
            if {![string is double -strict $step]} {
                error "line $number: grow $step is not a number"
            }
            set sum [expr {$sum + $step * $per}]
        }
    }
    if {![info exists seen]} {
        error "no layer $layer in the cifoutput drc style"
    }
    return $sum
}

# Deck rows for one table entry: the active lines of its kind that name its
# id and its layer.
proc ::ibrel::deck::rows_for {deck id kind layer} {
    lmap rule [dict get $deck rules] {
        if {![dict get $rule active] || [dict get $rule keyword] ne $kind
                || $id ni [dict get $rule names] || $layer ni [dict get $rule layers]} continue
        set rule
    }
}

# One value from the lines of a table entry. Identical lines count once, and
# lines with different values are an error.
proc ::ibrel::deck::one_value {rows what} {
    if {![llength $rows]} {
        error "$what matches no active line"
    }
    set values [lsort -unique -real [lmap row $rows {dict get $row value}]]
    if {[llength $values] > 1} {
        error "$what has lines with different values: [join [lmap row $rows {format "line %d %g" [dict get $row line] [dict get $row value]}] {, }]"
    }
    lindex $values 0
}

# Rows {id what table deck lines} for every value of the rule table, and the
# list of misses; the tap reach rows come from the cifoutput drc style.
proc ::ibrel::deck::compare {rule_table path} {
    set deck [drc $path]
    set text [::sim::slurp $path]
    set rows {}
    set misses {}
    dict for {id entry} $rule_table {
        set kind [dict get $entry kind]
        set checks [list value [dict get $entry layer] [dict get $entry value]]
        if {[dict exists $entry stdcell]} {
            lappend checks stdcell [dict get $entry stdcell_layer] [dict get $entry stdcell]
        }
        foreach {what layer want} $checks {
            set label [expr {$what eq "value" ? $id : "$id standard cell"}]
            if {$kind eq "tapreach"} {
                set got [expr {max([reach $text ptap_reach], [reach $text ntap_reach])}]
                set lines [lmap rule [dict get $deck rules] {
                    expr {[dict get $rule active] && $id in [dict get $rule names] ? [dict get $rule line] : [continue]}
                }]
                if {![llength $lines]} {
                    lappend misses "$label has no active line in the drc section"
                }
                if {$got > $want + 1e-9} {
                    lappend misses [format "%s: the tap reach is %.3f um, more than %g" $label $got $want]
                }
            } else {
                if {[catch {one_value [rows_for $deck $id $kind $layer] "$label ($kind on $layer)"} got]} {
                    lappend misses $got
                    lappend rows [list $label $kind $layer $want - -]
                    continue
                }
                set lines [lmap row [rows_for $deck $id $kind $layer] {dict get $row line}]
                if {abs($got - $want) > 1e-9} {
                    lappend misses [format "%s: the table has %g where the deck has %g" $label $want $got]
                }
            }
            lappend rows [list $label $kind $layer $want $got $lines]
        }
    }
    list $rows $misses
}

# doc/rules.rst, and the misses
proc ::ibrel::deck::report {path out} {
    variable root
    source [file join $root rules sky130.tcl]
    lassign [compare $::ibrel::rules::rule $path] rows misses
    set text {}
    lappend text ".. Generated by rules/deck.tcl report; edit the rule table or the reader, not this file." ""
    lappend text "Rule table against the kit" "==========================" ""
    lappend text "The layouts take every spacing from the rule table in rules/sky130.tcl, and tests/rules.test holds the table to the drc section of the kit's Magic technology file, [file tail $path]. Each rule is found by the id in the last parenthesis of its message and by a layer that its line names, among the lines active in the full DRC style. The tap reach is the sum of the grow steps of ptap_reach and ntap_reach in the cifoutput drc style, the greater of the two." ""
    set table {}
    foreach row $rows {
        lassign $row label kind layer want got lines
        lappend table [list $label $kind $layer [format %g $want] \
            [expr {$got eq "-" ? "-" : [format %g $got]}] [expr {$lines eq "" ? "-" : [join $lines ", "]}]]
    }
    lappend text [::sim::table {rule kind layer table deck {deck lines}} $table] ""
    if {[llength $misses]} {
        lappend text "Misses:" "" {*}[lmap miss $misses {format "- %s" $miss}] ""
    }
    ::sim::spit $out [join $text \n]
    return $misses
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        switch -- [lindex $argv 0] {
            report {
                if {[llength $argv] != 2} {error "usage: tclsh rules/deck.tcl report OUT"}
                set misses [::ibrel::deck::report [::ibrel::deck::tech_file] [lindex $argv 1]]
                foreach miss $misses {puts "miss  $miss"}
                if {[llength $misses]} {exit 1}
            }
            default {error "usage: tclsh rules/deck.tcl report OUT"}
        }
    } message]} {
        puts stderr "deck: $message"
        exit 1
    }
}
