# The rule table against the drc section of the installed Magic technology
# file, and the reader's own cases.

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root rules deck.tcl]
source [file join $root rules sky130.tcl]

set f [open [file join $root tests cases rules_skeleton.tech]]
set skeleton [read $f]
close $f

# a technology file from the skeleton, with rule lines and a tap reach chain
proc tech {name rules {reach " grow 14915"}} {
    set path [file join [temporaryDirectory] $name.tech]
    lappend ::made $path
    set f [open $path w]
    puts -nonewline $f [string map [list @RULES@ $rules @REACH@ $reach] $::skeleton]
    close $f
    return $path
}

proc fixture {side} {
    set f [open [file join $::root tests fixtures tech_drc_$side.txt]]
    set text [read $f]
    close $f
    return $text
}

# misses of a one-entry table
proc misses {entry path} {
    lindex [::ibrel::deck::compare $entry $path] 1
}

set poly2 { spacing allpoly allpoly 210 touching_ok "poly.spacing < %d (poly.2)"}
set poly2_wide { spacing allpoly allpoly 220 touching_ok "poly.spacing < %d (poly.2)"}
set made {}
set li6 { area allli,*obsli 56100 170 "Local interconnect minimum area < %a (li.6)"}

# the installed deck
test rules-1.1 {the rule table matches the installed deck} {
    lindex [::ibrel::deck::compare $::ibrel::rules::rule [::ibrel::deck::tech_file]] 1
} {}

test rules-1.2 {every table value has its deck lines} {
    lmap row [lindex [::ibrel::deck::compare $::ibrel::rules::rule [::ibrel::deck::tech_file]] 0] {
        expr {[lindex $row 5] eq "" ? [lindex $row 0] : [continue]}
    }
} {}

test rules-1.3 {the tap reach of the installed deck is 14.915 um} {
    set text [::sim::slurp [::ibrel::deck::tech_file]]
    list [format %.3f [::ibrel::deck::reach $text ptap_reach]] [format %.3f [::ibrel::deck::reach $text ntap_reach]]
} {14.915 14.915}

test rules-1.4 {the installed deck lists its keywords without a message} {
    lsort -unique [lmap entry [dict get [::ibrel::deck::drc [::ibrel::deck::tech_file]] quiet] {lindex $entry 1}]
} exact_overlap

# values just past the table's
test rules-2.1 {poly.2 at 0.2101 against the deck's 0.21 fails} {
    misses {poly.2 {kind spacing layer allpoly value 0.2101}} [tech p2 $poly2]
} {{poly.2: the table has 0.2101 where the deck has 0.21}}

test rules-2.2 {poly.2 at 0.2099 against the deck's 0.21 fails} {
    misses {poly.2 {kind spacing layer allpoly value 0.2099}} [tech p2 $poly2]
} {{poly.2: the table has 0.2099 where the deck has 0.21}}

test rules-2.3 {poly.2 at 0.21 passes} {
    misses {poly.2 {kind spacing layer allpoly value 0.21}} [tech p2 $poly2]
} {}

test rules-2.4 {an area just past li.6 fails, in um2} {
    misses {li.6 {kind area layer allli value 0.05611}} [tech li6 $li6]
} {{li.6: the table has 0.05611 where the deck has 0.0561}}

test rules-2.5 {a tap reach just past 15 um fails} {
    misses {LU.2 {kind tapreach layer ptap_missing value 15}} \
        [tech reach { cifmaxwidth ptap_missing 0 bend_illegal "N-diff distance to P-tap must be < 15.0um (LU.2)"} " grow 15001"]
} {{LU.2: the tap reach is 15.001 um, more than 15}}

test rules-2.6 {a tap reach of 15 um passes} {
    misses {LU.2 {kind tapreach layer ptap_missing value 15}} \
        [tech reach15 { cifmaxwidth ptap_missing 0 bend_illegal "N-diff distance to P-tap must be < 15.0um (LU.2)"} " grow 14000\n grow 1000"]
} {}

test rules-2.7 {the standard-cell value is held apart} {
    misses {licon.11 {kind spacing layer nfet value 0.055 stdcell_layer scnfet stdcell 0.045}} [tech licon [join {
        { spacing ndc,pdc nfet 55 touching_illegal "Diffusion contact to gate < %d (licon.11)"}
        { spacing ndc,pdc scnfet 50 touching_illegal "Diffusion contact to standard cell gate < %d (licon.11)"}
    } \n]]
} {{licon.11 standard cell: the table has 0.045 where the deck has 0.05}}

# one value just past the deck's for every other kind of line
foreach {id kind layer value line deck} {
    li.1 width *li 0.1701 { width *li 170 "Local interconnect width < %d (li.1)"} 0.17
    licon.5a surround ndc/a 0.0401 { surround ndc/a *ndiff 40 absence_illegal "N-diffusion overlap of N-diffusion contact < %d (licon.5a)"} 0.04
    diff/tap.2 edge4way allfetsstd 0.4201 { edge4way *poly allfetsstd 420 allfets 0 0 "Transistor width < %d (diff/tap.2)"} 0.42
    poly.8 overhang allfetsstd 0.1301 { overhang *poly allfetsstd,allfetsspecial 130 "poly overhang of transistor < %d (poly.8)"} 0.13
} {
    test rules-2.$kind "$id just past the deck's value fails" {
        misses [list $id [list kind $kind layer $layer value $value]] [tech $kind $line]
    } [list "$id: the table has $value where the deck has $deck"]
}

# lines for one id
test rules-3.1 {two lines for one id with different values fail} {
    misses {poly.2 {kind spacing layer allpoly value 0.21}} [tech two $poly2\n$poly2_wide]
} {{poly.2 (spacing on allpoly) has lines with different values: line 26 0.21, line 27 0.22}}

test rules-3.2 {the same two lines in the other order fail} {
    misses {poly.2 {kind spacing layer allpoly value 0.21}} [tech two_swapped $poly2_wide\n$poly2]
} {{poly.2 (spacing on allpoly) has lines with different values: line 26 0.22, line 27 0.21}}

test rules-3.3 {identical lines count as one} {
    misses {poly.2 {kind spacing layer allpoly value 0.21}} [tech same $poly2\n$poly2]
} {}

test rules-3.4 {a message renamed with the id kept passes} {
    misses {poly.2 {kind spacing layer allpoly value 0.21}} \
        [tech renamed { spacing allpoly allpoly 210 touching_ok "Distance between two poly shapes < %d (poly.2)"}]
} {}

test rules-3.5 {a rule outside the full style does not count} {
    misses {poly.2 {kind spacing layer allpoly value 0.21}} [tech fast " variants (fast)\n$poly2"]
} {{poly.2 (spacing on allpoly) matches no active line}}

test rules-3.6 {a table entry that no line names fails} {
    misses {poly.2 {kind spacing layer allpoly value 0.21}} [tech none $li6]
} {{poly.2 (spacing on allpoly) matches no active line}}

# id shapes
test rules-4.1 {plain, prefixed, list, expression and empty ids} {
    lmap message {
        "poly spacing < %d (poly.2)" "MV tap (LU.2.1)" "P+ poly width < %d (P+ poly.1a)"
        "N-well overlap (nwell.5a, 7)" "Via spacing < %d (via.1a + 2 * via.4a)"
        "Diffusion contact to rndiff < %d ()"
    } {lrange [::ibrel::deck::rule_id $message] 1 2}
} {{poly.2 plain} {LU.2.1 plain} {poly.1a prefixed} {nwell.5a list} {{via.1a via.4a} expression} {{} empty}}

test rules-4.2 {an id of no known shape fails} -body {
    ::ibrel::deck::rule_id "Poly width < %d (Poly 1a)"
} -returnCodes error -result {rule id (Poly 1a) is none of plain, prefixed, list, expression or empty}

test rules-4.3 {a message with no id fails} -body {
    ::ibrel::deck::rule_id "poly width < %d"
} -returnCodes error -result {no rule id in parentheses at the end of "poly width < %d"}

# what cannot be read
test rules-5.1 {an unparseable line fails with its line number} -body {
    ::ibrel::deck::drc [tech garbled " spacing allpoly allpoly 210\n spacingg allpoly 210 \"x (poly.2)\""]
} -returnCodes error -result {line 26: spacing without a message: spacing allpoly allpoly 210}

test rules-5.2 {an unknown keyword fails with its line number} -body {
    ::ibrel::deck::drc [tech unknown " spacingg allpoly 210 \"poly (poly.2)\""]
} -returnCodes error -result {line 26: unknown rule shape: spacingg allpoly 210 "poly (poly.2)"}

test rules-5.3 {a value that is not a number fails} -body {
    ::ibrel::deck::drc [tech nonumber { width allpoly wide "poly width (poly.1a)"}]
} -returnCodes error -result {line 26: width has the value wide where a number is expected}

test rules-5.4 {a file without a drc section fails} -body {
    set path [file join [temporaryDirectory] nodrc.tech]
    set f [open $path w]
    puts $f "tech\n format 35\nend"
    close $f
    ::ibrel::deck::drc $path
} -returnCodes error -result {no drc section}

test rules-5.5 {a missing file fails} -body {
    ::ibrel::deck::drc [file join [temporaryDirectory] absent.tech]
} -returnCodes error -match glob -result {*absent.tech is missing}

test rules-5.6 {a kit that is not installed fails} -setup {
    set saved [array get env PDK]
    set env(PDK) nokit
} -body {
    ::ibrel::deck::drc [::ibrel::deck::tech_file]
} -cleanup {
    unset -nocomplain env(PDK)
    array set env $saved
} -returnCodes error -match glob -result {*/nokit/libs.tech/magic/nokit.tech is missing}

# the excerpts of the release that renamed the messages
test rules-6.1 {the renamed excerpt reads, and its poly.2, licon.11 and li.6 match the table} {
    set path [tech after [fixture after]]
    set table {}
    foreach id {poly.2 licon.11 li.6} {dict set table $id [dict get $::ibrel::rules::rule $id]}
    misses $table $path
} {}

test rules-6.2 {the excerpt from before the renaming fails on its first old id} -body {
    ::ibrel::deck::drc [tech before [fixture before]]
} -returnCodes error -match glob -result {line *: rule id (Poly 1a) is none of plain, prefixed, list, expression or empty}

file delete -force {*}$made [file join [temporaryDirectory] nodrc.tech]
cleanupTests
