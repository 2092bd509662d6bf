# Tests of the short-pulse, removal and slow-clock hold bench.

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root benches probe.tcl]
set temp [makeDirectory probe]
set ss ss_100C_1v60

# a trial of a circuit that works from a threshold on
proc with_threshold {threshold script} {
    rename probe::trial probe::real_trial
    proc probe::trial {search setting sense} [format {
        list [expr {$setting >= %s ? 1.0 : 0.0}] 1
    } $threshold]
    set code [catch {uplevel 1 $script} result options]
    rename probe::trial {}
    rename probe::real_trial probe::trial
    return -options $options $result
}

proc fake_search {low high} {
    dict create name clk_low definition [dict create kind clock_low bracket [list $low $high]]
}

# bisection

test probe-1.1 {bisection closes on the threshold within the resolution} -body {
    set found [with_threshold 300e-12 {probe::bisect [fake_search 50e-12 2e-9] rise}]
    expr {$found >= 300e-12 && $found - 300e-12 <= $probe::resolution}
} -result 1

test probe-1.2 {a bracket whose failing end works fails} -body {
    with_threshold 40e-12 {probe::bisect [fake_search 50e-12 2e-9] rise}
} -returnCodes error -result {clk_low rise works already at 50 ps}

test probe-1.3 {a bracket whose working end fails fails} -body {
    with_threshold 2.1e-9 {probe::bisect [fake_search 50e-12 2e-9] rise}
} -returnCodes error -result {clk_low rise fails still at 2000 ps (Q at 0.00 of the supply)}

test probe-1.4 {a search that does not close in its count of trials fails} -setup {
    set saved $probe::most_trials
    set probe::most_trials 3
} -body {
    with_threshold 300e-12 {probe::bisect [fake_search 50e-12 2e-9] rise}
} -cleanup {
    set probe::most_trials $saved
} -returnCodes error -result {clk_low rise does not close to 10 ps in 3 trials}

test probe-1.5 {a level just inside each limit works, just outside fails} {
    list [probe::works 0.901 1] [probe::works 0.899 1] [probe::works 0.099 0] [probe::works 0.101 0]
} {1 0 1 0}

# results and comparison

proc results {ours theirs} {
    set results [dict create]
    dict for {cell conditions} $probe::cases {
        dict for {condition names} $conditions {
            foreach name $names {
                dict set results [list $cell $condition $name] $ours
                foreach twin [dict get $probe::twins $cell $name] {
                    dict set results [list $twin $condition $name] $theirs
                }
            }
        }
    }
    return $results
}

test probe-2.1 {a figure longer than the twin's is a miss} -body {
    lassign [probe::compare [results 500 400]] rows misses
    expr {[llength $misses] == [llength $rows] && [llength $rows] > 0}
} -result 1

test probe-2.2 {a figure shorter than the twin's is no miss} -body {
    lassign [probe::compare [results 400 500]] rows misses
    llength $misses
} -result 0

test probe-2.3 {a missing result fails} -body {
    set results [results 400 500]
    dict unset results [list sky130_fd_sc_hd__dfbbp_1 $ss removal]
    probe::compare $results
} -returnCodes error -result "no result for sky130_fd_sc_hd__dfbbp_1 removal at $ss"

test probe-2.4 {every job is listed once, and every figure of a cell has a definition} -body {
    set jobs [probe::jobs]
    foreach job $jobs {
        probe::definition [lindex $job 2]
    }
    expr {[llength $jobs] == [llength [lsort -unique $jobs]]}
} -result 1

test probe-3.1 {a result file with a garbled line fails} -body {
    set path [file join $temp clk_low.txt]
    sim::spit $path "clk_low = 59O.8\n"
    probe::read_result $path clk_low
} -returnCodes error -match glob -result {*no 'clk_low = value' line, but 'clk_low = 59O.8'}

test probe-3.2 {a missing result file fails} -body {
    probe::read_result [file join $temp none.txt] clk_low
} -returnCodes error -match glob -result {*none.txt is missing*}

test probe-3.3 {an unknown figure fails} -body {
    probe::definition clk_middle
} -returnCodes error -match glob -result {no figure clk_middle*}

# second simulation: each kind of figure against a deck written by hand, on
# extracted kit cells

proc kit_netlist {cell} {
    set netlist [file join $::temp kit $cell.spice]
    if {![file exists $netlist]} {
        exec signoff extract [file join $::root signoff ibrel.toml] $cell \
            --to [file join $::temp kit] --out [file join $::temp extract] > [file join $::temp extract.log] 2>@1
    }
    return $netlist
}

# Q at the end of a hand deck, as a fraction of the supply
proc hand {deck cell width} {
    set header [sim::header $::ss]
    set text [string map [list @HEADER@ $header @NETLIST@ [kit_netlist $cell] @WIDTH@ [sim::number $width]] \
        [sim::slurp [file join $::cases $deck]]]
    set name [file rootname $deck]_[format %.0f [expr {$width * 1e12}]]
    set output [sim::ngspice [file join $::temp hand] $name $text]
    expr {[dict get [sim::measures $output q_end] q_end] / [sim::supply $header]}
}

proc probe_figure {cell name} {
    probe::measure $cell $::ss $name [file join $::temp $cell] [list [kit_netlist $cell]]
}

test probe-4.1 {shortest CLK low pulse agrees with a hand deck on edfxtp_1} -body {
    set cell sky130_fd_sc_hd__edfxtp_1
    set figure [expr {[probe_figure $cell clk_low] * 1e-12}]
    list [expr {[hand probe_hand_clock_low.sp $cell [expr {1.15 * $figure}]] >= 0.9}] \
        [expr {[hand probe_hand_clock_low.sp $cell [expr {0.85 * $figure}]] >= 0.9}]
} -result {1 0}

test probe-4.2 {shortest RESET_B pulse agrees with a hand deck on dfrtp_1} -body {
    set cell sky130_fd_sc_hd__dfrtp_1
    set figure [expr {[probe_figure $cell reset_clk_low_de_low] * 1e-12}]
    list [expr {[hand probe_hand_reset.sp $cell [expr {1.15 * $figure}]] <= 0.1}] \
        [expr {[hand probe_hand_reset.sp $cell [expr {0.85 * $figure}]] <= 0.1}]
} -result {1 0}

test probe-4.3 {earliest RESET_B release agrees with a hand deck on dfbbp_1} -body {
    set cell sky130_fd_sc_hd__dfbbp_1
    set figure [expr {[probe_figure $cell removal] * 1e-12}]
    list [expr {[hand probe_hand_removal.sp $cell [expr {$figure + 150e-12}]] <= 0.1}] \
        [expr {[hand probe_hand_removal.sp $cell [expr {$figure - 150e-12}]] <= 0.1}]
} -result {1 0}

test probe-4.4 {shortest SET_B pulse agrees with a hand deck on dfbbp_1} -body {
    set cell sky130_fd_sc_hd__dfbbp_1
    set figure [expr {[probe_figure $cell set_clk_low] * 1e-12}]
    list [expr {[hand probe_hand_set.sp $cell [expr {1.15 * $figure}]] >= 0.9}] \
        [expr {[hand probe_hand_set.sp $cell [expr {0.85 * $figure}]] >= 0.9}]
} -result {1 0}

test probe-4.5 {earliest SET_B release agrees with a hand deck on dfbbp_1} -body {
    set cell sky130_fd_sc_hd__dfbbp_1
    set figure [expr {[probe_figure $cell set_removal] * 1e-12}]
    list [expr {[hand probe_hand_set_removal.sp $cell [expr {$figure + 150e-12}]] >= 0.9}] \
        [expr {[hand probe_hand_set_removal.sp $cell [expr {$figure - 150e-12}]] >= 0.9}]
} -result {1 0}

test probe-4.6 {a figure on a pin other than SET_B or RESET_B fails} -body {
    probe::pin {kind pulse pin CLK}
} -returnCodes error -result {figure pin CLK is neither SET_B nor RESET_B}

cleanupTests
