package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set temp [makeDirectory study]
set tt tt_025C_1v80

source [file join $root tests helpers.tcl]
source [file join $root benches study.tcl]
source [file join $root xschem draw.tcl]

# summary figures of one circuit at one corner
proc figures {total toggling {transistors 36} {disabled ""}} {
    set figures [dict create total $total activity [expr {0.9 * $total + 0.1 * $toggling}] \
        toggling $toggling tcq 400 window 200 transistors $transistors sites [study::sites $transistors]]
    if {$disabled ne ""} {
        dict set figures disabled $disabled
        dict set figures disabled_toggling $toggling
    }
    return $figures
}

# Results in which every candidate works, spends half its twin's clock
# energy and has no ratioed node. A test changes what it looks at.
proc synthetic {} {
    set data [dict create]
    foreach circuit [study::listing circuits] {
        set kind [study::kind $circuit]
        set enable [expr {$kind eq "enable" || $circuit eq "sky130_fd_sc_hd__edfxtp_1"}]
        set total [expr {$kind eq "twin" ? 20.0 : 10.0}]
        foreach corner $study::energy_corners {
            dict set data energy $circuit $corner \
                [figures $total [expr {$total * 2}] 36 [expr {$enable ? $total : ""}]]
        }
        foreach condition [study::conditions] {
            dict set data function $circuit $condition {pass {}}
        }
        foreach condition [study::conditions ff] {
            dict set data slow $circuit $condition {hold_rise 100 hold_fall 100 race pass race_miss {}}
        }
    }
    return $data
}

# margin statistics

test study-1.1 {mean less 4.5 sigma of two samples, by hand} -body {
    format %.4f [dict get [study::statistic {1.0 3.0}] margin]
} -result [format %.4f [expr {2.0 - 4.5 * sqrt(2.0)}]]

test study-1.2 {one sample is not a margin} -body {
    study::statistic {1.0}
} -returnCodes error -result {a margin needs at least two samples}

test study-1.3 {a margin just below zero rejects and one just above keeps} -body {
    list [study::margins_hold -1e-9] [study::margins_hold 1e-9] [study::margins_hold ""]
} -result {0 1 1}

test study-1.4 {the verdict names a margin just below zero} -body {
    set slow [dict create ff_n40C_1v95 {hold_rise 100 hold_fall 100 race pass race_miss {}}]
    list [study::verdict {tt_025C_1v80 {pass {}}} $slow $slow -1e-9] \
        [study::verdict {tt_025C_1v80 {pass {}}} $slow $slow 1e-9]
} -result {{0 {{least margin -1e-09}}} {1 {}}}

test study-1.5 {the least value and its key, unequal values in both orders} -body {
    list [study::least {a 0.3 b 0.1 c 0.2}] [study::least {b 0.1 a 0.3}] [study::least {a 0.3 b 0.1}]
} -result {{b 0.1} {b 0.1} {b 0.1}}

test study-1.6 {nothing to pick the least of} -body {
    study::least {}
} -returnCodes error -result {no values to pick the least of}

test study-1.7 {the least margin of a candidate over nodes and conditions, in both orders} -body {
    set low [study::statistic {0.1 0.3}]
    set high [study::statistic {1.0 1.1}]
    set first [dict create margin [dict create lc_downsized [dict create \
        m1_write1 [dict create ss_n40C_1v60 $high ff_100C_1v95 $low] s1_write0 [dict create ss_n40C_1v60 $high]]]]
    set second [dict create margin [dict create lc_downsized [dict create \
        s1_write0 [dict create ss_n40C_1v60 $high] m1_write1 [dict create ff_100C_1v95 $low ss_n40C_1v60 $high]]]]
    list [lrange [study::least_margin $first lc_downsized] 0 1] [lrange [study::least_margin $second lc_downsized] 0 1] \
        [study::least_margin $first lc_split]
} -result {{m1_write1 ff_100C_1v95} {m1_write1 ff_100C_1v95} {}}

# sample logs

test study-2.1 {a sample log of thirty samples reads back} -body {
    set samples [study::read_samples [file join $cases study_samples_good.txt]]
    list [dict get $samples node] [dict get $samples condition] [llength [dict get $samples values]] \
        [lindex [dict get $samples values] end]
} -result {m1_write1 ss_n40C_1v60 30 0.8}

test study-2.2 {a missing sample log fails} -body {
    study::read_samples [file join $cases study_samples_none.txt]
} -returnCodes error -match glob -result {*study_samples_none.txt is missing}

test study-2.3 {a garbled sample fails} -body {
    study::read_samples [file join $cases study_samples_garbled.txt]
} -returnCodes error -match glob -result {*unparsed line 'sample 7 0.5O7'}

test study-2.4 {twenty-nine samples fail} -body {
    study::read_samples [file join $cases study_samples_short.txt]
} -returnCodes error -match glob -result {*holds 29 samples, not 30}

test study-2.5 {a log without its header fails} -body {
    study::read_samples [file join $cases study_samples_headless.txt]
} -returnCodes error -match glob -result {*no margin header line}

test study-2.6 {function and slow-clock results, good and garbled} -body {
    list [study::read_function [file join $cases study_function_pass.txt]] \
        [catch {study::read_function [file join $cases study_function_nomiss.txt]} message] $message \
        [catch {study::read_function [file join $cases study_function_garbled.txt]}] \
        [catch {study::read_slow [file join $cases study_slow_norace.txt]} message] $message \
        [catch {study::read_slow [file join $cases study_slow_garbled.txt]} message] $message
} -match glob -result {{pass {}} 1 {*names no miss} 1 1 {*no race line} 1 {*hold_fall is neither a number nor a failure with its miss}}

# sample margins from measures

test study-3.1 {ratio margins, and a keeper current of zero fails} -body {
    list [study::sample_margins {drive_1 -45e-6 isolate_1 45e-6} {drive_1 isolate_1} ratio "" 1.8] \
        [catch {study::sample_margins {drive_1 -45e-6 isolate_1 0} {drive_1 isolate_1} ratio "" 1.8}]
} -result {1.0 1}

test study-3.2 {trip margins on both sides, a flipped sample, and a missing trip} -body {
    list [study::sample_margins {glitch_1 0.6 out_1 1.8 trip_1 1.0} {glitch_1 out_1 trip_1} trip peak 1.8] \
        [study::sample_margins {glitch_1 1.5 out_1 0.0 trip_1 1.0} {glitch_1 out_1 trip_1} trip valley 1.8] \
        [study::sample_margins {glitch_1 0.6 out_1 0.1} {glitch_1 out_1 trip_1} trip peak 1.8] \
        [catch {study::sample_margins {glitch_1 0.6 out_1 1.8} {glitch_1 out_1 trip_1} trip peak 1.8} message] \
        $message
} -result {0.4 0.5 -0.9 1 {trip_1 is missing, so the forced ramp never flipped the latch}}

# The two margin decks run on toys whose margins follow by hand.
set study::nodes [dict merge $study::nodes {
    study_ratio_toy {write {kind ratio open {m1 m2} force m1 hold {m2 1} drive {CLK 0 D 1} isolate {CLK 1}}}
    study_trip_toy {share {kind trip open x glitch peak out mb out_sense fall
        stimulus {CLK {0 {1e-9 1}} D {0 {3e-9 1}}}}}
}]

test study-3.3 {the write current ratio deck gives a ratio of 2 on the toy} -body {
    set margins [study::margin study_ratio_toy write $tt [file join $temp ratio] \
        [file join $cases study_ratio_toy.spice]]
    list [llength $margins] [lsort -unique [lmap value $margins {format %.4f $value}]]
} -result {30 1.0000}

test study-3.4 {the trip deck gives 1.0 V less a 0.6 V glitch on the toy} -body {
    set margins [study::margin study_trip_toy share $tt [file join $temp trip] \
        [file join $cases study_trip_toy.spice]]
    list [llength $margins] [lsort -unique [lmap value $margins {format %.2f $value}]]
} -result {30 0.40}

test study-3.5 {a node the candidate lacks fails} -body {
    study::opened study_ratio_toy [file join $cases study_ratio_toy.spice] {m1 m9}
} -returnCodes error -result {study_ratio_toy has no node m9}

test study-3.6 {mismatch is switched on and the seed fixed} -body {
    set header [study::mismatch_header $tt]
    list [regexp {MC_MM_SWITCH=1} $header] [regexp {MC_MM_SWITCH=0} $header] \
        [regexp -line {^\.option seed=1$} $header]
} -result {1 0 1}

# function model

test study-4.1 {SET_B wins when both pins are low, and RESET_B clears} -body {
    set ports {CLK D RESET_B SET_B Q Q_N}
    set firsts {CLK 0 D 1 RESET_B 1 SET_B 1}
    set events {1e-9 CLK 1 2e-9 RESET_B 0 3e-9 SET_B 0 4e-9 SET_B 1 5e-9 RESET_B 1}
    study::model $ports $firsts $events {1.5e-9 2.5e-9 3.5e-9 4.5e-9 5.5e-9}
} -result {1.5e-9 1 2.5e-9 0 3.5e-9 1 4.5e-9 0 5.5e-9 0}

test study-4.2 {DE low keeps the state, and no edge during reset captures} -body {
    set ports {CLK D DE RESET_B Q}
    set firsts {CLK 0 D 1 DE 1 RESET_B 0}
    set events {1e-9 RESET_B 1 2e-9 CLK 1 3e-9 CLK 0 3.5e-9 DE 0 3.6e-9 D 0 4e-9 CLK 1
        5e-9 CLK 0 5.5e-9 RESET_B 0 5.6e-9 DE 1 6e-9 CLK 1 6.5e-9 RESET_B 1}
    study::model $ports $firsts $events {1.5e-9 2.5e-9 4.5e-9 6.2e-9 6.8e-9}
} -result {1.5e-9 0 2.5e-9 1 4.5e-9 1 6.2e-9 0 6.8e-9 0}

test study-4.3 {a sample before the state is known fails} -body {
    study::model {CLK D Q} {CLK 0 D 1} {2e-9 CLK 1} {1e-9}
} -returnCodes error -result {the sequence leaves the state unknown at 1.0 ns}

test study-4.4 {the first sample that misses is named, with Q_N} -body {
    set expected {1e-9 1 2e-9 0}
    list [study::sequence_miss {q_1 1.8 qn_1 0 q_2 0 qn_2 1.8} $expected {Q Q_N} 1.8] \
        [study::sequence_miss {q_1 1.8 qn_1 0 q_2 0 qn_2 1.5} $expected {Q Q_N} 1.8]
} -result {{} {Q_N is 1.500 V at 2.0 ns where 1 is expected}}

# The kit's dfbbp_1 passes the async sequence. With SET_B and RESET_B
# swapped on its ports, the deliberate test bug below, it must fail.
proc kit_dfbbp {swapped} {
    set text [slurp [file join [::ibrel::library::kit] libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]]
    set start [string first ".subckt sky130_fd_sc_hd__dfbbp_1 " $text]
    set end [string first ".ends" $text $start]
    set subckt [string range $text $start [expr {$end + 4}]]
    if {$swapped} {
        # deliberate test bug: SET_B and RESET_B change places inside the cell
        set header [string range $subckt 0 [string first \n $subckt]]
        set body [string range $subckt [string length $header] end]
        set subckt $header[string map {RESET_B SET_B SET_B RESET_B} $body]
    }
    set path [file join $::temp dfbbp_[expr {$swapped ? "swapped" : "kit"}].spice]
    set stream [open $path w]
    puts $stream $subckt
    close $stream
    return $path
}

test study-4.5 {the async sequence passes the kit's dfbbp_1 and fails it with the pins swapped} -body {
    set cell sky130_fd_sc_hd__dfbbp_1
    set results {}
    foreach swapped {0 1} {
        set netlist [kit_dfbbp $swapped]
        set ports [energy::ports $cell [list $netlist]]
        lappend results [expr {[study::run_sequence $cell $ports [list $netlist] [sim::header $tt] 1.8 $tt \
            async [study::async_sequence $ports] [file join $temp async$swapped]] eq ""}]
    }
    set results
} -result {1 0}

# selection

test study-5.1 {the kept candidate with the least ratio is chosen, in both orders} -body {
    list [study::choose {a 0.5 b 0.3 c 0.4} {a b}] [study::choose {b 0.3 a 0.5} {a b}] \
        [study::choose {a 0.5 b 0.3} {a}] [study::choose {a 0.5} {}]
} -result {b b a {}}

test study-5.2 {the worst-corner ratio, tt worse and ss worse} -body {
    set data [synthetic]
    dict set data energy lc_split tt_025C_1v80 total 12.0
    set first [study::ratio $data lc_split total]
    set data [synthetic]
    dict set data energy lc_split ss_100C_1v60 total 12.0
    list $first [study::ratio $data lc_split total]
} -result {{tt_025C_1v80 0.6} {ss_100C_1v60 0.6}}

test study-5.3 {the lc bound just inside and just outside, total and toggling} -body {
    set results {}
    foreach {total toggling} {15.998 39.99 16.002 39.99 10.0 39.998 10.0 40.0} {
        set data [synthetic]
        foreach corner $study::energy_corners {
            dict set data energy lc_split $corner [figures $total $toggling]
        }
        lassign [study::decide $data] verdicts
        lappend results [lindex [dict get $verdicts lc_split] 0]
    }
    set results
} -result {1 0 1 0}

test study-5.4 {a candidate over 29 sites is rejected, at 29 it is kept} -body {
    set results {}
    foreach transistors {44 45} {
        set data [synthetic]
        foreach corner $study::energy_corners {
            dict set data energy lc_one_inverter $corner [figures 10.0 20.0 $transistors]
        }
        lassign [study::decide $data] verdicts
        lappend results [study::sites $transistors] [lindex [dict get $verdicts lc_one_inverter] 0]
    }
    set results
} -result {29 1 30 0}

test study-5.5 {a hold longer than the twin's or a race-through rejects} -body {
    set twin {ff_n40C_1v95 {hold_rise 100 hold_fall 100 race pass race_miss {}}}
    list [lindex [study::verdict {} {ff_n40C_1v95 {hold_rise 100.1 hold_fall 90 race pass race_miss {}}} $twin ""] 0] \
        [lindex [study::verdict {} {ff_n40C_1v95 {hold_rise 100 hold_fall 100 race pass race_miss {}}} $twin ""] 0] \
        [lindex [study::verdict {} {ff_n40C_1v95 {hold_rise 90 hold_fall 90 race fail race_miss {Q moved}}} $twin ""] 0]
} -result {0 1 0}

test study-5.10 {a failed hold search rejects, and a twin without a hold fails the verdict} -body {
    set twin {ff_n40C_1v95 {hold_rise 100 hold_fall 100 race pass race_miss {}}}
    set ours {ff_n40C_1v95 {hold_rise fail hold_rise_miss {Q misses the edge} hold_fall 90 race pass race_miss {}}}
    list [study::verdict {} $ours $twin ""] [catch {study::verdict {} $twin $ours ""} message] $message
} -result {{0 {{has no hold with a 1.5 ns clock in 1 of 2 searches at ff, first at ff_n40C_1v95: Q misses the edge}}} 1 {the kit twin has no hold of D at ff_n40C_1v95 to compare with}}

test study-5.11 {the worst of two longer holds is named, in both orders} -body {
    set twin {ff_n40C_1v95 {hold_rise 100 hold_fall 100 race pass race_miss {}}
        ff_100C_1v60 {hold_rise 100 hold_fall 100 race pass race_miss {}}}
    set first {ff_n40C_1v95 {hold_rise 130 hold_fall 90 race pass race_miss {}}
        ff_100C_1v60 {hold_rise 90 hold_fall 150 race pass race_miss {}}}
    set second {ff_n40C_1v95 {hold_rise 150 hold_fall 90 race pass race_miss {}}
        ff_100C_1v60 {hold_rise 90 hold_fall 130 race pass race_miss {}}}
    list [lindex [study::verdict {} $first $twin ""] 1] [lindex [study::verdict {} $second $twin ""] 1]
} -result {{{holds longer than the kit twin with a 1.5 ns clock in 2 of 4 searches at ff, worst with D falling at ff_100C_1v60, 150 ps against 100 ps}} {{holds longer than the kit twin with a 1.5 ns clock in 2 of 4 searches at ff, worst with D rising at ff_n40C_1v95, 150 ps against 100 ps}}}

test study-5.12 {function misses are counted and the first is named} -body {
    study::verdict {tt_025C_1v80 {pass {}} ss_100C_1v60 {fail {Q is wrong}} ff_100C_1v95 {fail {Q_N is wrong}}} {} {} ""
} -result {0 {{misses its function at 2 of 3 conditions, first at ss_100C_1v60: Q is wrong}}}

test study-5.6 {the enable choice goes to the least DE low ratio} -body {
    set data [synthetic]
    foreach corner $study::energy_corners {
        dict set data energy en_front_gated $corner [figures 10.0 20.0 36 3.0]
        dict set data energy en_latch_gated $corner [figures 10.0 20.0 36 5.0]
    }
    lassign [study::decide $data] verdicts choices
    dict get $choices enable
} -result {en_front_gated}

test study-5.8 {with no clock-stopping candidate kept, the present enable circuit stays} -body {
    set data [synthetic]
    foreach corner $study::energy_corners {
        dict set data energy en_front_gated $corner [figures 20.0 20.0 36 3.0]
        dict set data energy en_latch_gated $corner [figures 19.998 20.0 36 5.0]
    }
    lassign [study::decide $data] verdicts choices
    list [lindex [dict get $verdicts en_front_gated] 0] [lindex [dict get $verdicts en_latch_gated] 0] \
        [dict get $choices enable]
} -result {0 1 en_latch_gated}

test study-5.9 {the present circuit is the enable choice when every other one is rejected} -body {
    set data [synthetic]
    foreach corner $study::energy_corners {
        foreach circuit {en_front_gated en_latch_gated} {
            dict set data energy $circuit $corner [figures 20.0 20.0 36 3.0]
        }
    }
    lassign [study::decide $data] verdicts choices
    dict get $choices enable
} -result {ibrel_edfrtp_1}

test study-5.7 {a missing result fails the collection} -body {
    file mkdir [file join $temp empty]
    study::collect [file join $temp empty]
} -returnCodes error -match glob -result {no energy figures for lc_downsized at tt_025C_1v80}

# figures

test study-6.1 {sites at the kit's dfbbp_1 density, and its transistor count} -body {
    set netlist [kit_dfbbp 0]
    list [study::transistors $netlist] [study::sites 40] [study::sites 41]
} -result {40 26 27}

test study-6.2 {the summary's activity mix and setup plus hold window, by hand} -body {
    set figures {total_clock 10.0 internal_d_low 6.0 internal_d_high 8.0 internal_d_toggling 48.0 tcq_rise 300.0
        tcq_fall 350.0 setup_rise 100.0 setup_fall 150.0 hold_rise -20.0 hold_fall -60.0 transistors 40}
    set summary [study::summary $figures]
    list [format %.2f [dict get $summary activity]] [dict get $summary window] [dict get $summary tcq]
} -result {12.00 130.0 350.0}

test study-6.3 {a figure missing from the summary fails} -body {
    study::summary {total_clock 10}
} -returnCodes error -result {figure internal_d_low is missing}

# schematic drawer

test study-7.1 {a device that is not p or n fails} -body {
    draw::size {q CLK 0.42}
} -returnCodes error -result {network 'q CLK 0.42' is not a device, s, par or tap}

test study-7.2 {a device without a width fails} -body {
    draw::size {p CLK}
} -returnCodes error -result {device 'p CLK' is not {p|n NET W ?L?}}

test study-7.3 {a tap at the end of a stack fails} -body {
    draw::reset
    draw::network {s {p a 0.42} {tap x}} 0 0
} -returnCodes error -result {a tap stands between two devices of a stack}

test study-7.4 {a drawn inverter netlists to its two devices} -body {
    set description [file join $temp inverter.tcl]
    set stream [open $description w]
    puts $stream {pins {A in Y out VGND io VNB io VPB io VPWR io}
stage "inverter" {
    gate Y {p A 0.42} {n A 0.36}
}}
    close $stream
    set schematic [file join $temp inverter.sch]
    set stream [open $schematic w]
    puts $stream [draw::schematic $description]
    close $stream
    file mkdir [file join $temp home .xschem]
    exec env HOME=[file join $temp home] xschem --rcfile [file join $root xschem xschemrc] -n -s -q -x \
        --tcl {set top_is_subckt 1; set lvs_netlist 1} -o $temp -N inverter.spice $schematic 2>@1
    lsort [lmap line [split [slurp [file join $temp inverter.spice]] \n] {
        if {![string match X* $line]} continue
        lrange $line 1 5
    }]
} -result {{Y A VGND VNB sky130_fd_pr__special_nfet_01v8} {Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt}}

cleanupTests
