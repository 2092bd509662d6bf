package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set temp [makeDirectory verilog_runs]

source [file join $root tests helpers.tcl]

# A testbench that holds its pins from time zero by declaration
# initialisers, which make no event under IEEE 1800, and prints Q (and Q_N)
# at t = 1 ns and after each step: an edge, the release of a pin, or DE
# taken low. The cell's ports come from its model.
proc bench {cell levels steps} {
    set model [file join $::root verilog $cell.v]
    set text [slurp $model]
    set ports [lmap {- port} [regexp -all -inline {(?:input|output)\s+wire\s+(\w+)} $text] {set port}]
    set ports [lsearch -all -inline -not -regexp $ports {^(VPWR|VGND|VPB|VNB)$}]
    set outputs [lsearch -all -inline -regexp $ports {^Q(_N)?$}]
    set lines [list {`timescale 1ns / 1ps} "module tb;"]
    foreach port $ports {
        if {$port in $outputs} {
            lappend lines "    wire $port;"
        } else {
            set level [expr {[dict exists $levels $port] ? [dict get $levels $port] : ($port eq "CLK" ? 0 : 1)}]
            lappend lines "    reg $port = 1'b$level;"
        }
    }
    lappend lines "    $cell dut ([join [lmap port $ports {string cat . $port ( $port )}] {, }]);"
    set show [expr {[llength $outputs] == 2 ? {$display("%b%b", Q, Q_N);} : {$display("%b", Q);}}]
    lappend lines "    initial begin" "        #1 $show"
    foreach step $steps {
        switch -glob -- $step {
            edge {lappend lines "        #4 CLK = 1'b1;" "        #1 $show" "        #4 CLK = 1'b0;"}
            release_* {lappend lines "        #4 [string range $step 8 end] = 1'b1;" "        #1 $show"}
            disable {lappend lines "        #1 DE = 1'b0;"}
            default {error "no step $step"}
        }
    }
    lappend lines "        \$finish;" "    end" "endmodule"
    set name [join [list $cell {*}[dict values $levels] {*}$steps] _]
    set tb [file join $::temp $name.v]
    set sim [file join $::temp $name.vvp]
    sim::spit $tb [join $lines \n]\n
    exec iverilog -g2012 -o $sim $tb $model 2>@1
    set output [exec vvp -n $sim]
    lsearch -all -inline -regexp [split [string trim $output] \n] {^[01xz]+$}
}

# RESET_B held from time zero

test verilog-1.1 {ibrel_edfrtp_1 with RESET_B held: cleared before and after an edge, and after the release with DE low} -body {
    bench ibrel_edfrtp_1 {RESET_B 0 D 1} {edge release_RESET_B disable edge}
} -result {0 0 0 0}

test verilog-1.2 {ibrel_edfbbp_1 with RESET_B held: cleared before and after an edge, and after the release with DE low} -body {
    bench ibrel_edfbbp_1 {RESET_B 0 D 1} {edge release_RESET_B disable edge}
} -result {01 01 01 01}

test verilog-1.3 {ibrel_dfbbp_lc_1 with RESET_B held: cleared before and after an edge and after the release, then loads D} -body {
    bench ibrel_dfbbp_lc_1 {RESET_B 0 D 1} {edge release_RESET_B edge}
} -result {01 01 01 10}

# SET_B held from time zero

test verilog-2.1 {ibrel_edfbbp_1 with SET_B held: set before and after an edge, and after the release with DE low} -body {
    bench ibrel_edfbbp_1 {SET_B 0 D 0} {edge release_SET_B disable edge}
} -result {10 10 10 10}

test verilog-2.2 {ibrel_dfbbp_lc_1 with SET_B held: set before and after an edge and after the release, then loads D} -body {
    bench ibrel_dfbbp_lc_1 {SET_B 0 D 0} {edge release_SET_B edge}
} -result {10 10 10 01}

# both held from time zero, released in each order

test verilog-3.1 {ibrel_edfbbp_1 with both held: reset wins, and set takes over when RESET_B is released first} -body {
    bench ibrel_edfbbp_1 {SET_B 0 RESET_B 0 D 1} {edge release_RESET_B release_SET_B disable edge}
} -result {01 01 10 10 10}

test verilog-3.2 {ibrel_edfbbp_1 with both held, SET_B released first: cleared throughout} -body {
    bench ibrel_edfbbp_1 {SET_B 0 RESET_B 0 D 1} {edge release_SET_B release_RESET_B disable edge}
} -result {01 01 01 01 01}

test verilog-3.3 {ibrel_dfbbp_lc_1 with both held: set wins, and reset takes over when SET_B is released first} -body {
    bench ibrel_dfbbp_lc_1 {SET_B 0 RESET_B 0 D 1} {edge release_SET_B release_RESET_B edge}
} -result {10 10 01 01 10}

test verilog-3.4 {ibrel_dfbbp_lc_1 with both held, RESET_B released first: set throughout, then loads D} -body {
    bench ibrel_dfbbp_lc_1 {SET_B 0 RESET_B 0 D 0} {edge release_RESET_B release_SET_B edge}
} -result {10 10 10 10 01}

# released without an edge

test verilog-4.1 {each cell keeps the level of a pin held from time zero and released before any edge} -body {
    list [bench ibrel_edfrtp_1 {RESET_B 0 D 1} {release_RESET_B disable edge}] \
        [bench ibrel_edfbbp_1 {RESET_B 0 D 1} {release_RESET_B disable edge}] \
        [bench ibrel_edfbbp_1 {SET_B 0 D 0} {release_SET_B disable edge}] \
        [bench ibrel_dfbbp_lc_1 {RESET_B 0 D 1} {release_RESET_B}] \
        [bench ibrel_dfbbp_lc_1 {SET_B 0 D 0} {release_SET_B}]
} -result {{0 0 0} {01 01 01} {10 10 10} {01 01} {10 10}}

test verilog-5.1 {a step the bench does not know fails} -body {
    bench ibrel_edfrtp_1 {RESET_B 0} {wait}
} -returnCodes error -result {no step wait}

cleanupTests
