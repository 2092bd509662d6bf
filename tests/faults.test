# The step that holds each layout fault to the rule it plants.

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root rules faults.tcl]

proc judge {name check item want} {
    ::ibrel::faults::judge [file join $::cases $name] $check $item $want
}

test faults-1.1 {a report whose failing item names the rule passes} {
    judge faults_report_poly2.json drc ibrel_edfrtp_1 poly.2
} {poly.2 {}}

test faults-1.2 {a report that names only another rule has none of its own} {
    judge faults_report_other.json drc ibrel_edfrtp_1 licon.11
} {{} li.5}

test faults-1.3 {the routed check's markers name the tap reach rules, and the others are given} {
    judge faults_report_routed.json routed drc/Magic {LU.2 LU.3}
} {LU.3 nwell.4}

test faults-2.1 {a missing report fails} -body {
    judge faults_report_absent.json drc ibrel_edfrtp_1 poly.2
} -returnCodes error -match glob -result {*faults_report_absent.json is missing}

test faults-2.2 {a report without the failing item fails} -body {
    judge faults_report_poly2.json drc ibrel_edfbbp_1 poly.2
} -returnCodes error -match glob -result {*has no failing item drc:ibrel_edfbbp_1}

test faults-2.3 {a report without the check fails} -body {
    judge faults_report_poly2.json lvs ibrel_edfrtp_1 poly.2
} -returnCodes error -match glob -result {*has no check lvs}

test faults-2.4 {a marker line that is not read fails} -body {
    judge faults_report_garbled.json drc ibrel_edfrtp_1 poly.2
} -returnCodes error -result {a marker that is not read: 3 shapes too close in the master latch}

test faults-3.1 {the sign-off configuration names the check that each layout fault fails} {
    set named [::ibrel::faults::named_checks [file join $root signoff ibrel.toml]]
    lmap fault [dict keys $::ibrel::faults::caught_by] {dict get $named $fault}
} {{drc ibrel_edfrtp_1} {drc ibrel_edfrtp_1} {drc ibrel_edfrtp_1} {routed drc/Magic}}

cleanupTests
