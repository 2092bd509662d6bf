package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set temp [makeDirectory energy]
set saved_output [file join $cases energy_d_toggling.out]
set stub [file join $cases energy_cell.spice]
set kit_cell sky130_fd_sc_hd__edfxtp_1
set tt tt_025C_1v80

source [file join $root tests helpers.tcl]
source [file join $root benches energy.tcl]

# facts of the saved d_toggling run, rebuilt from the same stimulus
proc saved_facts {} {
    set ports [energy::ports $::kit_cell [list $::stub]]
    lassign [energy::energy_deck $::kit_cell $ports [list $::stub] ".param vdd=1.8" 1.8 $::tt d_toggling \
        $energy::slew $energy::load] deck facts
    list $deck $facts
}

# figures of the saved output with one line replaced
proc saved_figures {name line} {
    lassign [saved_facts] deck facts
    set text [slurp $::saved_output]
    if {$name ne ""} {
        if {[regsub -line "^$name\\s+=.*\$" $text $line text] != 1} {
            error "no line for $name"
        }
    }
    energy::mode_figures [sim::measures $text [sim::asked $deck]] $facts
}

proc femtojoules {figures name} {
    format %.2f [expr {[dict get $figures $name] * 1e15}]
}

# edfxtp_1 with D toggling and a load on Q, run once for each load
proc toggling {load} {
    variable toggling_runs
    if {![info exists toggling_runs($load)]} {
        set toggling_runs($load) [energy::measure $::kit_cell [list [kit_netlist]] $::tt \
            [file join $::temp load$load] -modes d_toggling -setup 0 -load $load]
    }
    return $toggling_runs($load)
}

# extracted edfxtp_1 for the hand checks
proc kit_netlist {} {
    set netlist [file join $::temp kit $::kit_cell.spice]
    if {![file exists $netlist]} {
        exec signoff extract [file join $::root signoff ibrel.toml] $::kit_cell \
            --to [file join $::temp kit] --out [file join $::temp extract] > [file join $::temp extract.log] 2>@1
    }
    return $netlist
}

# saved output

test energy-1.1 {saved output gives the figures of its run} -body {
    set figures [saved_figures "" ""]
    list [femtojoules $figures internal] [femtojoules $figures clock_pin] [format %.1f [expr {[dict get $figures tcq_rise] * 1e12}]]
} -result {100.12 6.60 387.0}

test energy-1.2 {missing measure fails} -body {
    saved_figures meter_vpb_end ""
} -returnCodes error -result {measure meter_vpb_end is missing}

test energy-1.3 {garbled measure fails} -body {
    saved_figures meter_clk_3_end "meter_clk_3_end     =  -1.4e-02x"
} -returnCodes error -result {measure meter_clk_3_end is garbled: '-1.4e-02x'}

test energy-1.4 {measure printed twice fails} -body {
    saved_figures q_4 "q_4 = 1.8\nq_4 = 1.8"
} -returnCodes error -result {measure q_4 is printed twice}

test energy-1.5 {ngspice error fails} -body {
    saved_figures q_4 "q_4 = 1.8\nError: no such vector v(q)"
} -returnCodes error -result {ngspice reports: Error: no such vector v(q)}

test energy-1.6 {failed measure that the figures need fails} -body {
    saved_figures tcq_rise "Error: measure  tcq_rise  trig(TARG) : out of interval"
} -returnCodes error -result {ngspice reports: Error: measure  tcq_rise  trig(TARG) : out of interval}

# function of Q

test energy-2.1 {Q at 0.91 VDD for a 1 passes} -body {
    dict exists [saved_figures q_4 "q_4 = 1.638"] internal
} -result 1

test energy-2.2 {Q at 0.89 VDD for a 1 fails} -body {
    saved_figures q_4 "q_4 = 1.602"
} -returnCodes error -result {Q does not follow the function in mode d_toggling: 1.602 V after edge 3 where 1 is expected}

test energy-2.3 {Q at 0.09 VDD for a 0 passes} -body {
    dict exists [saved_figures q_5 "q_5 = 0.162"] internal
} -result 1

test energy-2.4 {Q at 0.11 VDD for a 0 fails} -body {
    saved_figures q_5 "q_5 = 0.198"
} -returnCodes error -result {Q does not follow the function in mode d_toggling: 0.198 V after edge 4 where 0 is expected}

test energy-2.5 {a circuit whose Q stays low with D high gives no energy} -body {
    energy::measure energy_capacitor [list [file join $::cases energy_capacitor.spice]] $::tt \
        [file join $::temp stuck] -modes d_high -setup 0
} -returnCodes error -match glob -result {Q does not follow the function in mode d_high: * V after edge 0 where 1 is expected}

# misses and the worst corner

test energy-3.1 {ratio just past 1.0 is a miss} -body {
    energy::miss 1.001
} -result 1

test energy-3.2 {ratio just under 1.0 is not a miss} -body {
    energy::miss 0.999
} -result 0

test energy-3.3 {worst corner, greater value first} -body {
    energy::worst {ss_100C_1v60 1.05 tt_025C_1v80 1.02}
} -result {ss_100C_1v60 1.05}

test energy-3.4 {worst corner, greater value last} -body {
    energy::worst {tt_025C_1v80 1.02 ss_100C_1v60 1.05}
} -result {ss_100C_1v60 1.05}

test energy-3.5 {worst corner of no values fails} -body {
    energy::worst {}
} -returnCodes error -result {no values to pick the worst of}

test energy-3.6 {a miss names its worst corner, in both orders} -body {
    list [energy::misses {{a b tt 0.98 0 0 0 0} {a b ss 1.01 0 0 0 0}}] \
        [energy::misses {{a b ss 1.01 0 0 0 0} {a b tt 0.98 0 0 0 0}}]
} -result {{{a b total ss 1.01 {tt 0.98 ss 1.01}}} {{a b total ss 1.01 {ss 1.01 tt 0.98}}}}

test energy-3.7 {no miss where every corner is under 1.0} -body {
    energy::misses {{a b tt 0.999 0 0 0 0} {a b ss 0.98 0 0 0 0}}
} -result {}

# the lc bound: at most 0.8 with D static, below 1.0 with D toggling

test energy-3.9 {lc total clock just past 0.8 is a miss, at 0.8 is not} -body {
    list [energy::miss 0.8001 ibrel_dfbbp_lc_1 total] [energy::miss 0.8 ibrel_dfbbp_lc_1 total]
} -result {1 0}

test energy-3.10 {lc D toggling at 1.0 is a miss, just under is not} -body {
    list [energy::miss 1.0 ibrel_dfbbp_lc_1 toggling] [energy::miss 0.9999 ibrel_dfbbp_lc_1 toggling]
} -result {1 0}

test energy-3.11 {other cells are not bounded with D toggling} -body {
    list [energy::miss 1.2 ibrel_edfrtp_1 toggling] [energy::miss 0.9 ibrel_edfrtp_1 total]
} -result {0 0}

test energy-3.12 {a figure without a bound fails} -body {
    energy::miss 0.5 ibrel_dfbbp_lc_1 setup
} -returnCodes error -result {no bound on setup}

test energy-3.13 {an lc miss with D toggling names its worst corner, in both orders} -body {
    list [energy::misses {{x_lc_1 b tt 0.7 0.99 0 0 0} {x_lc_1 b ss 0.75 1.02 0 0 0}}] \
        [energy::misses {{x_lc_1 b ss 0.75 1.02 0 0 0} {x_lc_1 b tt 0.7 0.99 0 0 0}}]
} -result {{{x_lc_1 b toggling ss 1.02 {tt 0.99 ss 1.02}}} {{x_lc_1 b toggling ss 1.02 {ss 1.02 tt 0.99}}}}

test energy-3.14 {an lc cell at 0.85 with D static misses where another cell would not} -body {
    list [energy::misses {{x_lc_1 b tt 0.85 0.9 0 0 0}}] [energy::misses {{x_1 b tt 0.85 0.9 0 0 0}}]
} -result {{{x_lc_1 b total tt 0.85 {tt 0.85}}} {}}

test energy-3.8 {an Ibrel cell without figures at a benched corner fails} -body {
    set twin {total_clock 50 internal_d_toggling 90 tcq_rise 400 tcq_fall 410 setup_rise 100 setup_fall 200}
    energy::ratios [dict create {sky130_fd_sc_hd__edfxtp_1 tt_025C_1v80} $twin] {}
} -returnCodes error -result {no figures for ibrel_edfrtp_1 at tt_025C_1v80}

# figures files and corners

test energy-4.1 {figures file reads back} -body {
    energy::read_figures [makeFile "total_clock = 54.3815\nclk_cap = 2.0383" figures.txt $temp]
} -result {total_clock 54.3815 clk_cap 2.0383}

test energy-4.2 {garbled figures line fails} -body {
    energy::read_figures [makeFile "total_clock = 54.38x" garbled.txt $temp]
} -returnCodes error -match glob -result {*garbled.txt: unparsed line 'total_clock = 54.38x'}

test energy-4.3 {missing figures file fails} -body {
    energy::read_figures [file join $temp none.txt]
} -returnCodes error -match glob -result {*none.txt is missing}

test energy-4.4 {empty figures file fails} -body {
    energy::read_figures [makeFile "" empty.txt $temp]
} -returnCodes error -match glob -result {*empty.txt holds no figures}

test energy-4.5 {corner of another naming fails} -body {
    sim::corner nokit_typical
} -returnCodes error -result {corner nokit_typical is not named as the kit's Liberty corners}

test energy-4.6 {corner names read as the kit's} -body {
    list [sim::corner ss_100C_1v60] [sim::corner ff_n40C_1v95]
} -result {{name ss_100C_1v60 process ss temp 100 vdd 1.6} {name ff_n40C_1v95 process ff temp -40 vdd 1.95}}

test energy-4.7 {a ratio figure missing from a circuit fails} -body {
    energy::compared {total_clock 50 clock_pin_d_toggling 6 internal_d_toggling 90 tcq_rise 400 tcq_fall 410 setup_rise 100}
} -returnCodes error -result {figure setup_fall is missing}

test energy-4.8 {the D toggling ratio compares clock pin plus internal} -body {
    dict get [energy::compared {total_clock 50 clock_pin_d_toggling 6 internal_d_toggling 90 tcq_rise 400 \
        tcq_fall 410 setup_rise 100 setup_fall 120}] toggling
} -result 96

# hand checks

test energy-5.1 {2 fF on CLK takes C VDD^2 a cycle and reads 2 fF, within 2%} -body {
    set figures [energy::measure energy_capacitor [list [file join $cases energy_capacitor.spice]] $tt \
        [file join $temp capacitor] -modes d_low -setup 0]
    set expected [expr {2e-15 * 1.8 * 1.8 * 1e15}]
    puts [format "capacitor: clock pin %.3f fJ for %.3f, CLK %.3f fF" [dict get $figures clock_pin] $expected \
        [dict get $figures clk_cap]]
    list [expr {abs([dict get $figures clock_pin] / $expected - 1) < 0.02}] \
        [expr {abs([dict get $figures clk_cap] / 2.0 - 1) < 0.02}] \
        [expr {abs([dict get $figures internal_d_low]) < 0.01}]
} -result {1 1 1}

test energy-5.2 {10 fF less 5 fF on Q: raw within 3% of 5 fF VDD^2/2, internal within 1 fJ} -body {
    set small [toggling 5e-15]
    set large [toggling 10e-15]
    set expected [expr {5e-15 * 1.8 * 1.8 / 2 * 1e15}]
    set raw [expr {[dict get $large raw_d_toggling] - [dict get $small raw_d_toggling]}]
    set internal [expr {[dict get $large internal_d_toggling] - [dict get $small internal_d_toggling]}]
    puts [format "load: raw %.3f fJ for %.3f, internal %.3f fJ" $raw $expected $internal]
    list [expr {abs($raw / $expected - 1) < 0.03}] [expr {abs($internal) < 1.0}]
} -result {1 1}

test energy-5.3 {clock to Q within 2 ps of a deck written by hand} -body {
    set netlist [kit_netlist]
    set figures [toggling 5e-15]
    set deck [string map [list @MODELS@ [sim::header $tt] @NETLIST@ $netlist] \
        [slurp [file join $cases energy_tcq.sp]]]
    set hand [sim::measures [sim::ngspice [file join $temp hand] hand $deck] {hand_rise hand_fall}]
    puts [format "clock to Q: bench %.1f and %.1f ps, hand %.1f and %.1f ps" [dict get $figures tcq_rise] \
        [dict get $figures tcq_fall] [expr {[dict get $hand hand_rise] * 1e12}] [expr {[dict get $hand hand_fall] * 1e12}]]
    list [expr {abs([dict get $figures tcq_rise] - [dict get $hand hand_rise] * 1e12) < 2}] \
        [expr {abs([dict get $figures tcq_fall] - [dict get $hand hand_fall] * 1e12) < 2}]
} -result {1 1}

test energy-5.6 {2 fF more on D adds 2 fF VDD^2/2 a cycle of D toggling within 3%} -body {
    set bare [toggling 5e-15]
    set loaded [energy::measure energy_dcap [list [kit_netlist] [file join $cases energy_dcap.spice]] $tt \
        [file join $temp dcap] -modes d_toggling -setup 0]
    set expected [expr {2e-15 * 1.8 * 1.8 / 2 * 1e15}]
    puts [format "D capacitor: inputs %.3f fJ and internal %.3f fJ more, for %.3f" \
        [expr {[dict get $loaded inputs_d_toggling] - [dict get $bare inputs_d_toggling]}] \
        [expr {[dict get $loaded internal_d_toggling] - [dict get $bare internal_d_toggling]}] $expected]
    list [expr {abs(([dict get $loaded inputs_d_toggling] - [dict get $bare inputs_d_toggling]) / $expected - 1) < 0.03}] \
        [expr {abs(([dict get $loaded internal_d_toggling] - [dict get $bare internal_d_toggling]) / $expected - 1) < 0.03}]
} -result {1 1}

# setup of D in the kit Liberty at 10 ps slews, in ps
proc liberty_setup {} {
    set text [slurp [file join [::ibrel::library::kit] libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]]
    set cell [string first "cell (\"$::kit_cell\")" $text]
    set pin [string first {pin ("D")} $text $cell]
    set kind [string first {timing_type : "setup_rising"} $text $pin]
    set block [string range $text [string last "timing ()" $text $kind] $kind]
    foreach sense {rise fall} {
        set table [string first "${sense}_constraint (" $block]
        if {$table < 0 || ![regexp -start $table {values\("([-0-9.]+),} $block - value]} {
            error "no setup $sense table for D of $::kit_cell"
        }
        dict set setup $sense [expr {$value * 1e3}]
    }
    return $setup
}

test energy-5.4 {setup of D rising and falling within 35% of the kit Liberty} -body {
    set netlist [kit_netlist]
    set ports [energy::ports $kit_cell [list $netlist]]
    set liberty [liberty_setup]
    set result {}
    foreach sense {rise fall} {
        set setup [expr {1e12 * [energy::setup_search $kit_cell $ports [list $netlist] [sim::header $tt] \
            1.8 $tt $sense 0.01e-9 [file join $temp setup]]}]
        puts [format "setup %s: bench %.1f ps, Liberty %.1f ps" $sense $setup [dict get $liberty $sense]]
        lappend result [expr {abs($setup / [dict get $liberty $sense] - 1) < 0.35}]
    }
    set result
} -result {1 1}

test energy-5.5 {the Liberty reader finds the two senses apart} -body {
    dict map {sense value} [liberty_setup] {format %.1f $value}
} -result {rise 120.4 fall 243.7}

# hold of D in the kit Liberty at 10 ps slews, in ps
proc liberty_hold {} {
    set text [slurp [file join [::ibrel::library::kit] libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]]
    set cell [string first "cell (\"$::kit_cell\")" $text]
    set pin [string first {pin ("D")} $text $cell]
    set kind [string first {timing_type : "hold_rising"} $text $pin]
    set block [string range $text [string last "timing ()" $text $kind] $kind]
    foreach sense {rise fall} {
        set table [string first "${sense}_constraint (" $block]
        if {$table < 0 || ![regexp -start $table {values\("([-0-9.]+),} $block - value]} {
            error "no hold $sense table for D of $::kit_cell"
        }
        dict set hold $sense [expr {$value * 1e3}]
    }
    return $hold
}

test energy-5.9 {hold of D rising and falling within 35% of the kit Liberty} -body {
    set netlist [kit_netlist]
    set ports [energy::ports $kit_cell [list $netlist]]
    set liberty [liberty_hold]
    set result {}
    foreach sense {rise fall} {
        set hold [expr {1e12 * [energy::hold_search $kit_cell $ports [list $netlist] [sim::header $tt] \
            1.8 $tt $sense 0.01e-9 [file join $temp hold]]}]
        puts [format "hold %s: bench %.1f ps, Liberty %.1f ps" $sense $hold [dict get $liberty $sense]]
        lappend result [expr {abs($hold / [dict get $liberty $sense] - 1) < 0.35}]
    }
    set result
} -result {1 1}

test energy-5.10 {the Liberty reader finds the two hold senses apart} -body {
    dict map {sense value} [liberty_hold] {format %.1f $value}
} -result {rise -100.5 fall -166.5}

test energy-5.11 {a hold trial stretches its phases to a slow clock and keeps Q settled before the fall} -body {
    set fast [energy::capture_timing hold 0.01e-9]
    set slow [energy::capture_timing hold 1.5e-9]
    list [format %.3f [expr {[dict get $fast fall_b] - [dict get $fast edge_b]}] ] \
        [format %.3f [expr {([dict get $slow fall_b] - [dict get $slow edge_b]) * 1e9}]] \
        [expr {[dict get $slow stop] < [dict get $slow fall_b] - [sim::ramp 1.5e-9] / 2}]
} -result {0.000 6.000 1}

test energy-5.12 {the supply of a header, and a header without it or with a garbled one} -body {
    list [sim::supply ".temp 25\n.param vdd=1.6"] \
        [catch {sim::supply ".temp 25"} message] $message \
        [catch {sim::supply ".param vdd=1.6V"}]
} -result {1.6 1 {the model header has no .param vdd} 1}

cleanupTests
