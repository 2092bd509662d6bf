package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set temp [makeDirectory stated_runs]

source [file join $root tests helpers.tcl]
source [file join $root benches stated.tcl]

set liberty [slurp [file join $cases stated_cell.lib]]

proc point {text cell trial} {
    lmap value [stated::stated_value $text $cell $trial] {format %.4g $value}
}

# Liberty reader and interpolation

test stated-1.1 {the value and both slews at grid points, by CLK and then pin transition} -body {
    list [point $liberty ibrel_edfrtp_1 {a enable_setup DE rise 0.01 0.6}] \
        [point $liberty ibrel_edfrtp_1 {a enable_setup DE fall 0.5 0.02}] \
        [point $liberty ibrel_edfrtp_1 {a recovery_clocked RESET_B rise 0.5 0.6}] \
        [point $liberty ibrel_edfrtp_1 {a hold_old DE rise 0.01 0.02}]
} -result {{3.1e-10 1e-11 6e-10} {9e-11 5e-10 2e-11} {-1.65e-11 5e-10 6e-10} {-9e-11 1e-11 2e-11}}

test stated-1.2 {the last grid point is read, and a point just past either end fails} -body {
    list [point $liberty ibrel_edfrtp_1 {a enable_setup DE rise 1.5 1.6}] \
        [catch {point $liberty ibrel_edfrtp_1 {a enable_setup DE rise 1.5 1.6001}} message] $message \
        [catch {point $liberty ibrel_edfrtp_1 {a enable_setup DE rise 0.0099 0.02}} message] $message
} -result {{2.4e-10 1.5e-09 1.6e-09} 1 {ibrel_edfrtp_1 a: pin transition 1.6001 ns lies outside the table's index 0.0200000, 0.6000000, 1.6000000} 1 {ibrel_edfrtp_1 a: related transition 0.0099 ns lies outside the table's index 0.0100000, 0.5000000, 1.5000000}}

test stated-1.11 {between grid points the value is interpolated as STA does, in each segment} -body {
    list [point $liberty ibrel_edfrtp_1 {a enable_setup DE rise 0.255 0.31}] \
        [point $liberty ibrel_edfrtp_1 {a enable_setup DE rise 0.01 0.165}] \
        [point $liberty ibrel_edfrtp_1 {a enable_setup DE rise 1.25 0.02}]
} -result {{1.75e-10 2.55e-10 3.1e-10} {1.9e-10 1e-11 1.65e-10} {4.25e-11 1.25e-09 2e-11}}

test stated-1.3 {a cell missing from the Liberty fails} -body {
    point $liberty ibrel_dfbbp_lc_1 {a recovery_clocked RESET_B rise 0.01 0.02}
} -returnCodes error -result {no cell ibrel_dfbbp_lc_1 in the Liberty}

test stated-1.4 {a pin missing from the cell fails} -body {
    point $liberty ibrel_edfrtp_1 {a recovery_clocked SET_B rise 0.01 0.02}
} -returnCodes error -result {ibrel_edfrtp_1 has no pin SET_B in the Liberty}

test stated-1.5 {a timing group missing from the pin fails, even where another cell has it} -body {
    point $liberty ibrel_edfbbp_1 {a enable_setup DE rise 0.01 0.02}
} -returnCodes error -result {ibrel_edfbbp_1 pin DE has 0 setup_rising groups from CLK where one is expected}

test stated-1.6 {a table missing from its group fails, rather than taking the next group's} -body {
    point $liberty ibrel_edfrtp_1 {a recovery_clocked RESET_B fall 0.01 0.02}
} -returnCodes error -result {ibrel_edfrtp_1 pin RESET_B recovery_rising has no fall_constraint table}

test stated-1.7 {a second group of the same type fails} -body {
    set text [string map {hold_rising setup_rising} $liberty]
    point $text ibrel_edfrtp_1 {a enable_setup DE rise 0.01 0.02}
} -returnCodes error -result {ibrel_edfrtp_1 pin DE has 2 setup_rising groups from CLK where one is expected}

test stated-1.8 {a garbled value fails} -body {
    set text [string map {0.3100000 0.31.0000} $liberty]
    point $text ibrel_edfrtp_1 {a enable_setup DE rise 0.01 0.02}
} -returnCodes error -result {ibrel_edfrtp_1 DE setup_rising values holds '0.31.0000', which is not a number}

test stated-1.9 {a row short of its index fails} -body {
    set text [string map {{"0.0400000, 0.1700000, 0.2400000"} {"0.0400000, 0.1700000"}} $liberty]
    point $text ibrel_edfrtp_1 {a enable_setup DE rise 0.01 0.02}
} -returnCodes error -result {ibrel_edfrtp_1 pin DE setup_rising rise_constraint is not 3 by 3}

test stated-1.10 {a missing Liberty fails} -body {
    stated::run ibrel_edfrtp_1 header.spice [file join $cases char_stuck.spice] [file join $temp none.lib] $temp
} -returnCodes error -match glob -result {no .subckt ibrel_edfrtp_1 in *}

test stated-1.12 {a table of one index from its own pin is read and interpolated along it} -body {
    set table [stated::constraint_table $liberty ibrel_edfrtp_1 RESET_B min_pulse_width fall_constraint RESET_B]
    list [lrange $table 1 2] [format %.3f [stated::interpolate $table 1.0]] \
        [catch {stated::constraint_table $liberty ibrel_edfrtp_1 RESET_B min_pulse_width fall_constraint CLK} message] $message
} -result {{{} {{0.2000000 0.3000000 0.5000000}}} 0.400 1 {ibrel_edfrtp_1 pin RESET_B has 0 min_pulse_width groups from CLK where one is expected}}

# decks

test stated-2.1 {an enable trial stores 1 with DE high, then DE rises the stated setup before the edge} -body {
    lassign [stated::deck ibrel_edfrtp_1 {CLK D DE RESET_B VGND VNB VPB VPWR Q} h.spice n.spice \
        {a enable_setup DE rise} 150e-12 10e-12 10e-12 1.8] deck stored expected
    list $stored $expected [regexp -inline -line {^vde .*$} $deck] [regexp -inline -line {^vclk .*$} $deck]
} -result {1 0 {{vde de 0 pwl(0 1.8 1.099167e-08 1.8 1.100833e-08 0.0 1.584167e-08 0.0 1.585833e-08 1.8)}} {{vclk clk 0 pwl(0 0.0 3.991667e-09 0.0 4.008333e-09 1.8 7.991667e-09 1.8 8.008333e-09 0.0 1.599167e-08 0.0 1.600833e-08 1.8)}}}

test stated-2.2 {a recovery trial holds its pin through the first edge and releases it the stated value before the second} -body {
    lassign [stated::deck ibrel_dfbbp_lc_1 {CLK D RESET_B SET_B VGND VNB VPB VPWR Q Q_N} h.spice n.spice \
        {a recovery_clocked SET_B rise} -20e-12 10e-12 10e-12 1.8] deck stored expected
    list $stored $expected [regexp -inline -line {^vset_b .*$} $deck] [regexp -inline -line {^vd .*$} $deck]
} -result {1 0 {{vset_b set_b 0 pwl(0 0.0 1.601167e-08 0.0 1.602833e-08 1.8)}} {{vd d 0 pwl(0 0.0)}}}

test stated-2.6 {a hold trial stores 1, turns D to 0 well before the edge and back to 1 the stated hold after it} -body {
    lassign [stated::deck ibrel_edfrtp_1 {CLK D DE RESET_B VGND VNB VPB VPWR Q} h.spice n.spice \
        {a hold_old D rise} -30e-12 10e-12 10e-12 1.8] deck stored expected
    list $stored $expected [regexp -inline -line {^vd .*$} $deck]
} -result {1 0 {{vd d 0 pwl(0 1.8 9.991667e-09 1.8 1.000833e-08 0.0 1.596167e-08 0.0 1.597833e-08 1.8)}}}

test stated-2.7 {a transition trial stores the other level, loads every output alike and times the edge from 20% to 80%} -body {
    lassign [stated::deck ibrel_dfbbp_lc_1 {CLK D RESET_B SET_B VGND VNB VPB VPWR Q Q_N} h.spice n.spice \
        {a transition Q_N rise} 70e-12 10e-12 0.5e-15 1.8] deck stored expected
    list $stored $expected [regexp -all -inline -line {^c.*$} $deck] [regexp -inline -line {^vd .*$} $deck] \
        [regexp -inline -line {^\.meas tran transition .*$} $deck] [regexp -inline -line {^\.tran .*$} $deck]
} -result {1 0 {{cq q 0 5.000000e-16} {cq_n q_n 0 5.000000e-16}} {{vd d 0 pwl(0 1.8 9.897938e-09 1.8 1.010206e-08 0.0)}} {{.meas tran transition trig v(q_n) val=0.36000000000000004 rise=1 td=1.599167e-08 targ v(q_n) val=1.4400000000000002 rise=1 td=1.599167e-08}} {{.tran 1p 2.000000e-08 0 1p}}}

test stated-2.8 {a stand-in whose output never makes its edge fails, rather than giving a ratio} -body {
    set text [string map {ibrel_edfrtp_1 ibrel_dfbbp_lc_1} $liberty]
    set path [file join $temp lc_transition.lib]
    sim::spit $path $text
    set header [file join $temp header.spice]
    sim::spit $header [sim::header tt_025C_1v80]\n
    set trials $stated::trials
    dict set stated::trials ibrel_dfbbp_lc_1 {{q_rise_transition transition Q rise 0.01 0.0005}}
    try {
        stated::run ibrel_dfbbp_lc_1 $header [file join $cases char_stuck.spice] $path [file join $temp stuck_transition]
    } finally {
        set stated::trials $trials
    }
} -returnCodes error -match glob -result {*transition*}

test stated-1.13 {an output transition is read from its rising_edge group past the timing sense} -body {
    point $liberty ibrel_edfrtp_1 {a transition Q rise 0.255 0.0015}
} -result {1.25e-10 2.55e-10 1.5e-15}

test stated-2.3 {a port the trials do not drive fails} -body {
    stated::deck ibrel_edfrtp_1 {CLK D DE SCE VGND VNB VPB VPWR Q} h.spice n.spice \
        {a enable_setup DE rise} 150e-12 10e-12 10e-12 1.8
} -returnCodes error -result {ibrel_edfrtp_1 has a port SCE that the trials do not drive}

test stated-2.4 {an unknown kind of trial fails} -body {
    stated::deck ibrel_edfrtp_1 {CLK D DE RESET_B VGND VNB VPB VPWR Q} h.spice n.spice \
        {a removal_clocked RESET_B rise} 150e-12 10e-12 10e-12 1.8
} -returnCodes error -result {no trial of kind removal_clocked}

test stated-2.5 {a stand-in that does not store the level fails, rather than giving a figure} -body {
    set text [string map {ibrel_edfrtp_1 ibrel_dfbbp_lc_1} $liberty]
    set path [file join $temp lc.lib]
    sim::spit $path $text
    set header [file join $temp header.spice]
    sim::spit $header [sim::header tt_025C_1v80]\n
    set trials $stated::trials
    dict set stated::trials ibrel_dfbbp_lc_1 {{de_setup_rise_q1 enable_setup DE rise 0.01 0.02}}
    try {
        stated::run ibrel_dfbbp_lc_1 $header [file join $cases char_stuck.spice] $path [file join $temp stuck]
    } finally {
        set stated::trials $trials
    }
} -returnCodes error -result {de_setup_rise_q1: Q is 0.00 of the supply before the edge, where 1 is stored}

cleanupTests
