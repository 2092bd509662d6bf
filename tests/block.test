package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set figures [file join $root block figures.tcl]
set metrics [file join $cases block_metrics.json]
set netlist [file join $cases block_final.v]
set temp [makeDirectory block]

source [file join $root tests helpers.tcl]

# a copy of a case with one pattern replaced
proc edited {path from to} {
    set text [slurp $path]
    if {[regsub -line -- $from $text $to text] != 1} {
        error "no match for $from in $path"
    }
    makeFile $text [file tail $path] $::temp
}

test figures-1.1 {figures of a run} -body {
    run_tcl $figures $metrics $netlist
} -result {0 {block  131 cells with 39 taps, and 222 fill cells; 1 ibrel_edfbbp_1, 2 ibrel_edfrtp_1; core 2780.2 um2, utilisation 53.9%}}

test figures-1.2 {utilisation of 1 passes} -body {
    lindex [run_tcl $figures [edited $metrics {"finish__design__instance__utilization": 0.538704,} {"finish__design__instance__utilization": 1.0,}] $netlist] 0
} -result 0

test figures-1.3 {utilisation just over 1 fails} -body {
    run_tcl $figures [edited $metrics {"finish__design__instance__utilization": 0.538704,} {"finish__design__instance__utilization": 1.001,}] $netlist
} -match glob -result {1 {*utilisation 1.001 is over 1}}

test figures-2.1 {missing metric fails} -body {
    run_tcl $figures [edited $metrics {^.*"finish__design__core__area".*$} {}] $netlist
} -match glob -result {1 {*has no finish__design__core__area}}

test figures-2.2 {garbled metric fails} -body {
    run_tcl $figures [edited $metrics {2780.17,} {"2780.17 um2",}] $netlist
} -match glob -result {1 {*finish__design__core__area is '2780.17 um2'}}

test figures-2.3 {a count that is not whole fails} -body {
    run_tcl $figures [edited $metrics {"finish__design__instance__count": 131,} {"finish__design__instance__count": 131.5,}] $netlist
} -match glob -result {1 {*cells count 131.5 is not whole}}

test figures-2.4 {file that is not JSON fails} -body {
    run_tcl $figures $netlist $netlist
} -match glob -result {1 {*is not JSON*}}

test figures-2.5 {netlist without an Ibrel cell fails} -body {
    run_tcl $figures $metrics [makeFile "module ibrel_block;\nendmodule\n" empty.v $temp]
} -match glob -result {1 {*has no Ibrel instance}}

test figures-2.6 {missing netlist fails} -body {
    run_tcl $figures $metrics [file join $temp none.v]
} -match glob -result {1 {*none.v is missing}}

cleanupTests
