package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set temp [makeDirectory char_runs]
set tt tt_025C_1v80

source [file join $root tests helpers.tcl]
source [file join $root char char.tcl]

# extracted kit cells for the hand checks
proc kit_netlist {cell} {
    set netlist [file join $::temp kit $cell.spice]
    if {![file exists $netlist]} {
        exec signoff extract [file join $::root signoff ibrel.toml] $cell \
            --to [file join $::temp kit] --out [file join $::temp extract_$cell] > [file join $::temp extract.log] 2>@1
    }
    return $netlist
}

proc hand {deck cell replacements name} {
    set header [sim::header $::tt]
    set text [string map [list @HEADER@ $header @NETLIST@ [kit_netlist $cell] {*}$replacements] \
        [slurp [file join $::cases $deck]]]
    sim::ngspice [file join $::temp hand] $name $text
}

# echoed figures of a search, one of them changed
proc search_values {args} {
    dict merge {end_low 0.0 end_high 1.8 nominal 5e-10 limit_fail 1.0e-10 limit_pass 1.01e-10 limit_tol 2e-12
        push_fail 1.2e-10 push_pass 1.21e-10 push_tol 2.4e-12} $args
}

# stuck stand-in
set stuck [file join $cases char_stuck.spice]

test char-1.1 {a run whose Q does not follow the clock fails} -body {
    set facts [char::facts ibrel_dfbbp_lc_1 [list $stuck]]
    char::delay_tables $facts $tt {0.1e-9} {5e-15} [file join $temp stuck]
} -returnCodes error -match glob -result {ngspice reports: Error: measure  d_clk_q_rise_*}

test char-1.2 {a search whose working end fails fails, rather than giving its last guess} -body {
    set facts [char::facts ibrel_dfbbp_lc_1 [list $stuck]]
    dict set facts load 5e-15
    char::search $facts $tt {setup D rise} 0.1e-9 0.1e-9 [file join $temp stuck] stuck_search
} -returnCodes error -result {setup D rise fails still at 2400.0 ps}

test char-1.3 {a search whose failing end works fails} -body {
    char::search_result {setup D rise} [search_values end_low 1.8] 1 1 1.8 -2.4e-9 2.4e-9
} -returnCodes error -result {setup D rise works already at -2400.0 ps}

test char-1.4 {a bracket left open after its trials fails} -body {
    char::search_result {setup D rise} [search_values limit_pass 1.2e-10] 1 1 1.8 -2.4e-9 2.4e-9
} -returnCodes error -match glob -result {setup D rise: the bracket of its capture limit does not close in *}

test char-1.5 {a missing figure of a search fails} -body {
    char::search_result {setup D rise} [dict remove [search_values] push_pass] 1 1 1.8 -2.4e-9 2.4e-9
} -returnCodes error -result {setup D rise: the search printed no number for push_pass}

test char-1.6 {a garbled figure of a search fails} -body {
    sim::measures "end_low = 1.2.3E-9" {end_low}
} -returnCodes error -result {measure end_low is garbled: '1.2.3E-9'}

test char-1.7 {a figure the search did not print fails} -body {
    sim::measures "end_low = 0\nend_high = 1.8" {end_low end_high limit_fail}
} -returnCodes error -result {measure limit_fail is missing}

# stated values

test char-2.1 {the push-out point is stated where it works and is disturbed 30% short} -body {
    format %.4e [char::stated {100e-12 101e-12} 120e-12]
} -result 1.2000e-10

test char-2.2 {a push-out point past the greatest such value gives way to it} -body {
    format %.4e [char::stated {100e-12 101e-12} 200e-12]
} -result 1.4000e-10

test char-2.3 {a negative limit takes 30% short away from zero} -body {
    format %.4e [char::stated {-130e-12 -129e-12} ""]
} -result -1.1550e-10

test char-2.4 {no value works and is disturbed 30% short at a zero limit} -body {
    char::stated {0 1e-13} ""
} -returnCodes error -match glob -result {no value works and is disturbed 30% short:*}

test char-2.5 {a value just below the least working setting fails the check} -body {
    char::check_value setup {value 0.9999e-10 limit {0.9e-10 1e-10}}
} -returnCodes error -match glob -result {setup: 99.99 ps is below 100.00 ps, the least setting that works}

test char-2.6 {a value whose 30% short lies just above the greatest failing setting fails the check} -body {
    char::check_value setup {value 1.4e-10 limit {0.979e-10 0.98e-10}}
} -returnCodes error -match glob -result {setup: 30% short of 140.00 ps is 98.00 ps, above 97.90 ps*}

test char-2.7 {a value inside both conditions passes the check} -body {
    char::check_value setup {value 1.4e-10 limit {0.981e-10 0.982e-10}}
} -result {}

test char-2.8 {the worse of two pulse tables is kept, in both orders} -body {
    set a {{{value 2e-10 limit {1.5e-10 1.6e-10}}}}
    set b {{{value 3e-10 limit {2.2e-10 2.5e-10}}}}
    lmap order {{x y} {y x}} {format %.3f [lindex [char::constraint_rows [dict create x $a y $b] $order] 0 0]}
} -result {0.300 0.300}

# leakage states

test char-3.1 {a state that the asynchronous pins force is listed once, the dominant pin winning} -body {
    set facts [char::port_facts ibrel_dfbbp_lc_1 {CLK D RESET_B SET_B VGND VNB VPB VPWR Q Q_N}]
    list [llength [char::leakage_states $facts]] \
        [char::forced $facts {CLK 0 D 0 RESET_B 0 SET_B 0}] \
        [char::forced [dict replace $facts dominant RESET_B] {CLK 0 D 0 RESET_B 0 SET_B 0}] \
        [char::forced $facts {CLK 0 D 0 RESET_B 1 SET_B 1}]
} -result {20 1 0 {}}

# side states

proc lc_facts {} {
    char::port_facts ibrel_dfbbp_lc_1 {CLK D RESET_B SET_B VGND VNB VPB VPWR Q Q_N}
}

proc edfrtp_facts {} {
    char::port_facts ibrel_edfrtp_1 {CLK D DE RESET_B VGND VNB VPB VPWR Q}
}

# event times and levels, rounded
proc rounded {events} {
    lmap value $events {format %.4g $value}
}

test char-5.1 {a DE setup with 1 stored loads it first, then turns D to 0 and DE low before DE rises} -body {
    lassign [char::trial_events {setup DE rise 1} [edfrtp_facts] 0.2e-9 10e-12 10e-12] first events edge - expected moves
    list [dict get $first D] [dict get $first DE] [rounded [dict get $events D]] [rounded [dict get $events DE]] \
        [rounded [dict get $events CLK]] [rounded $edge] $expected $moves
} -result {1 1 {2.6e-09 0} {2.6e-09 0 5.8e-09 1} {2e-09 1 4e-09 0 6e-09 1} 6e-09 0 1}

test char-5.2 {with 1 stored, DE falling before the edge or rising after it keeps the 1} -body {
    lmap kind {{setup DE fall 1} {hold DE rise 1}} {
        lassign [char::trial_events $kind [edfrtp_facts] 0.2e-9 10e-12 10e-12] - events - - expected moves
        list [rounded [dict get $events DE]] $expected $moves
    }
} -result {{{5.8e-09 0} 1 0} {{2.6e-09 0 6.2e-09 1} 1 0}}

test char-5.3 {with 0 stored, DE high at the edge loads D = 1 and DE low keeps the 0} -body {
    lmap kind {{setup DE rise 0} {hold DE rise 0}} {
        lassign [char::trial_events $kind [edfrtp_facts] 0.2e-9 10e-12 10e-12] first events - - expected moves
        list [dict get $first DE] [rounded [dict get $events DE]] [rounded [dict get $events D]] $expected $moves
    }
} -result {{0 {5.8e-09 1} {2.6e-09 1} 1 1} {0 {6.2e-09 1} {2.6e-09 1} 0 0}}

test char-5.4 {a clocked recovery has an edge while the pin is held, and an idle one only the edge under test} -body {
    lmap state {idle clocked} {
        lassign [char::trial_events [list recovery RESET_B rise $state] [lc_facts] 0.1e-9 10e-12 10e-12] \
            first events - - expected moves
        list [dict get $first RESET_B] [dict get $first D] [rounded [dict get $events CLK]] [rounded [dict get $events RESET_B]] $expected $moves
    }
} -result {{0 1 {6e-09 1} {5.9e-09 1} 1 1} {0 1 {2e-09 1 4e-09 0 6e-09 1} {5.9e-09 1} 1 1}}

test char-5.5 {DE tables search both stored levels and SET_B and RESET_B tables CLK idle and clocked} -body {
    set tables [char::constraint_tables [dict replace [lc_facts] enable 1]]
    lmap name {setup_D_rise setup_DE_rise hold_DE_fall recovery_SET_B removal_RESET_B} {
        lindex [lsearch -inline -index 0 $tables $name] 1
    }
} -result {{setup D rise} {{setup DE rise 0} {setup DE rise 1}} {{hold DE fall 0} {hold DE fall 1}} {{recovery SET_B rise idle} {recovery SET_B rise clocked}} {{removal RESET_B rise idle} {removal RESET_B rise clocked}}}

test char-5.6 {the side state with the greater value is kept, in both orders} -body {
    set a {value -16.5e-12 limit {-17e-12 -16.6e-12}}
    set b {value -11.7e-12 limit {-12e-12 -11.8e-12}}
    lmap order [list [list $a $b] [list $b $a]] {format %.1f [expr {[dict get [char::worst $order] value] * 1e12}]}
} -result {-11.7 -11.7}

test char-5.7 {the delay sequence spaces each pin's events by more than the longest ramp, and by a quarter spacing at short ramps} -body {
    set facts [dict replace [lc_facts] enable 1 inputs {CLK D DE RESET_B SET_B}]
    lmap longest {8.333e-9 1e-12} {
        lassign [char::delay_sequence $facts $longest] - events
        set least 1
        dict for {pin list} $events {
            foreach {a -} [lrange $list 0 end-2] {b -} [lrange $list 2 end] {
                set least [expr {min($least, $b - $a)}]
            }
        }
        expr {$least > $longest ? [format %.3g $least] : "overlap at [format %.3g $least]"}
    }
} -result {9.17e-9 2.5e-9}

# hand checks

test char-4.1 {one CLK to Q point is within 2 ps of a deck written by hand} -body {
    set cell sky130_fd_sc_hd__dfrtp_1
    set facts [char::prepare $cell $tt [list [kit_netlist $cell]]]
    set slew [lindex [dict get $facts indices transitions] 3]
    set load [lindex [dict get $facts indices loads] 2]
    set tables [char::delay_tables $facts $tt [list $slew] [list $load] [file join $temp delays]]
    set ours [lindex [dict get $tables {CLK Q rise} {1 1}] 0]
    set output [hand char_hand_clock_to_q.sp $cell [list @SLEW@ [sim::number $slew] @LOAD@ [sim::number $load]] clock_to_q]
    set theirs [expr {[dict get [sim::measures $output q_cross] q_cross] - 10e-9}]
    puts [format "clock to Q: characteriser %.2f ps, hand deck %.2f ps" [expr {$ours * 1e12}] [expr {$theirs * 1e12}]]
    expr {abs($ours - $theirs) < 2e-12}
} -result 1

test char-4.2 {the non_seq setup of RESET_B works at its value and is disturbed 30% short, by a second deck} -body {
    set cell sky130_fd_sc_hd__dfbbp_1
    set facts [char::prepare $cell $tt [list [kit_netlist $cell]]]
    set found [char::with_value [char::search $facts $tt {nonseq_setup RESET_B rise} 10e-12 10e-12 [file join $temp nonseq] nonseq]]
    set value [dict get $found value]
    set short [expr {$value - 0.3 * abs($value)}]
    set levels {}
    foreach setting [list $value $short] name {at short} {
        set output [hand char_hand_nonseq.sp $cell [list @SETTING@ [sim::number $setting]] nonseq_$name]
        lappend levels [expr {[dict get [sim::measures $output q_end] q_end] / 1.8 > 0.5}]
    }
    puts [format "non_seq setup of RESET_B: %.1f ps" [expr {$value * 1e12}]]
    set levels
} -result {1 0}

cleanupTests
