# make help against the targets that the README names.

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# targets named as `make TARGET` in a text, a bare `make` being the default goal
proc named_targets {text} {
    set targets {}
    foreach {- target} [regexp -all -inline {`make(?: ([a-z][a-z-]*))?`} $text] {
        lappend targets [expr {$target eq "" ? "all" : $target}]
    }
    lsort -unique $targets
}

proc help_targets {text} {
    set targets {}
    foreach line [split [string trim $text] \n] {
        if {![regexp {^([a-z][a-z-]*)\s+\S} $line - target]} {
            error "make help printed a line that is not a target and a note: $line"
        }
        lappend targets $target
    }
    return $targets
}

proc missing {named offered} {
    lmap target $named {expr {$target in $offered ? [continue] : $target}}
}

set f [open [file join $root README.md]]
set readme [read $f]
close $f
set help [exec make -s --no-print-directory -C $root help]

test help-1.1 {the README names some targets} {
    expr {[llength [named_targets $readme]] > 3}
} 1

test help-1.2 {make help offers every target that the README names} {
    missing [named_targets $readme] [help_targets $help]
} {}

test help-1.3 {make help offers no target without a rule} {
    lmap target [help_targets $help] {
        expr {[catch {exec make -n --no-print-directory -C $root $target} output] && [string match "*No rule to make target*" $output] ? $target : [continue]}
    }
} {}

test help-2.1 {a target that the help does not offer is found} {
    missing [named_targets "run `make` and `make liberty`"] {all test}
} liberty

test help-2.2 {a bare make names the default goal} {
    named_targets "run `make` then `make test`"
} {all test}

test help-2.3 {a help line without a note fails} -body {
    help_targets "all      everything\nliberty"
} -returnCodes error -result {make help printed a line that is not a target and a note: liberty}

cleanupTests
