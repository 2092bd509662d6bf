# Short pulses, set and reset removal and hold under a slow clock, for the
# cells beside their kit twins on the energy bench's netlists and stimulus.
# Each figure is a limit that a bisection brackets between a setting at which
# the circuit fails and one at which it works.

source [file join [file dirname [file normalize [info script]]] energy.tcl]

namespace eval probe {
    variable resolution 10e-12
    variable most_trials 12
    variable first_edge 1.5e-9
    variable settle 3e-9

    # figure: kind, bracket (failing, working) in seconds, condition, and the
    # pin a pulse or a removal acts on
    variable figures {
        clk_low               {kind clock_low bracket {50e-12 2e-9}}
        clk_high              {kind clock_high bracket {50e-12 2e-9}}
        reset_clk_low_de_low  {kind pulse pin RESET_B bracket {50e-12 2e-9} clock 0 enable 0}
        reset_clk_low_de_high {kind pulse pin RESET_B bracket {50e-12 2e-9} clock 0 enable 1}
        reset_clk_high        {kind pulse pin RESET_B bracket {50e-12 2e-9} clock 1 enable 1}
        reset_clk_low         {kind pulse pin RESET_B bracket {50e-12 2e-9} clock 0 enable 1}
        set_clk_low           {kind pulse pin SET_B bracket {50e-12 2e-9} clock 0 enable 1}
        set_clk_high          {kind pulse pin SET_B bracket {50e-12 2e-9} clock 1 enable 1}
        removal               {kind removal pin RESET_B bracket {-0.5e-9 1.5e-9}}
        set_removal           {kind removal pin SET_B bracket {-0.5e-9 1.5e-9}}
        hold_fall_clock_1500  {kind hold clock_slew 1.5e-9}
        hold_fall_clock_3000  {kind hold clock_slew 3e-9}
    }

    # circuit, condition and figure of every job, each Ibrel figure against
    # the same figure of its twins
    variable cases {
        ibrel_edfrtp_1 {
            ss_100C_1v60 {clk_low reset_clk_low_de_low}
            fs_n40C_1v95 {hold_fall_clock_1500 hold_fall_clock_3000}
        }
        ibrel_edfbbp_1 {
            ss_100C_1v60 {clk_low clk_high reset_clk_high reset_clk_low_de_high reset_clk_low_de_low removal}
            fs_n40C_1v95 {clk_low clk_high}
        }
        ibrel_dfbbp_lc_1 {
            ss_100C_1v60 {clk_low clk_high reset_clk_high reset_clk_low set_clk_high set_clk_low removal set_removal}
        }
    }
    variable twins {
        ibrel_edfrtp_1 {
            clk_low {sky130_fd_sc_hd__edfxtp_1 sky130_fd_sc_hd__dfrtp_1}
            reset_clk_low_de_low {sky130_fd_sc_hd__dfrtp_1}
            hold_fall_clock_1500 {sky130_fd_sc_hd__edfxtp_1}
            hold_fall_clock_3000 {sky130_fd_sc_hd__edfxtp_1}
        }
        ibrel_edfbbp_1 {
            clk_low {sky130_fd_sc_hd__dfbbp_1}
            clk_high {sky130_fd_sc_hd__dfbbp_1}
            reset_clk_high {sky130_fd_sc_hd__dfbbp_1}
            reset_clk_low_de_high {sky130_fd_sc_hd__dfbbp_1}
            reset_clk_low_de_low {sky130_fd_sc_hd__dfbbp_1}
            removal {sky130_fd_sc_hd__dfbbp_1}
        }
        ibrel_dfbbp_lc_1 {
            clk_low {sky130_fd_sc_hd__dfbbp_1}
            clk_high {sky130_fd_sc_hd__dfbbp_1}
            reset_clk_high {sky130_fd_sc_hd__dfbbp_1}
            reset_clk_low {sky130_fd_sc_hd__dfbbp_1}
            set_clk_high {sky130_fd_sc_hd__dfbbp_1}
            set_clk_low {sky130_fd_sc_hd__dfbbp_1}
            removal {sky130_fd_sc_hd__dfbbp_1}
            set_removal {sky130_fd_sc_hd__dfbbp_1}
        }
    }
}

# every job as {circuit condition figure}
proc probe::jobs {} {
    variable cases
    variable twins
    set jobs {}
    dict for {cell conditions} $cases {
        dict for {condition names} $conditions {
            foreach name $names {
                foreach circuit [concat $cell [dict get $twins $cell $name]] {
                    set job [list $circuit $condition $name]
                    if {$job ni $jobs} {
                        lappend jobs $job
                    }
                }
            }
        }
    }
    return $jobs
}

proc probe::definition {name} {
    variable figures
    if {![dict exists $figures $name]} {
        error "no figure $name; the figures are [dict keys $figures]"
    }
    dict get $figures $name
}

# the asynchronous pin of a pulse or removal figure
proc probe::pin {definition} {
    set pin [dict get $definition pin]
    if {$pin ni {SET_B RESET_B}} {
        error "figure pin $pin is neither SET_B nor RESET_B"
    }
    return $pin
}

# Stimulus of one trial as {sources stop sample expected}: the level Q must
# hold at the sample time for the trial to work.
proc probe::stimulus {definition ports vdd setting sense} {
    variable first_edge
    variable settle
    set old [expr {$sense eq "rise" ? 0 : 1}]
    set new [expr {1 - $old}]
    set edge $first_edge
    set levels [dict create D 1 DE 1 SET_B 1 RESET_B 1]
    set events [dict create]
    switch -- [dict get $definition kind] {
        clock_low {
            # edge A loads the old level, D changes while CLK is high, and
            # edge B ends a low pulse of the given width
            set fall [expr {$edge + 2e-9}]
            set edge_b [expr {$fall + $setting}]
            dict set events CLK [list $edge 1 $fall 0 $edge_b 1]
            dict set levels D $old
            dict set events D [list [expr {$edge + 1e-9}] $new]
            set sample [expr {$edge_b + $settle}]
            set expected $new
        }
        clock_high {
            # D changes in the low phase after edge A, and edge B begins a
            # high pulse of the given width
            set edge_b [expr {$edge + 4.5e-9}]
            set fall [expr {$edge_b + $setting}]
            dict set events CLK [list $edge 1 [expr {$edge + 2e-9}] 0 $edge_b 1 $fall 0]
            dict set levels D $old
            dict set events D [list [expr {$edge + 2.5e-9}] $new]
            set sample [expr {$fall + $settle}]
            set expected $new
        }
        pulse {
            # Edge A loads the level opposite to the one the pin forces, CLK
            # and DE take their levels, and then the pin falls for the given
            # width.
            set pin [pin $definition]
            set forced [expr {$pin eq "SET_B"}]
            dict set levels D [expr {1 - $forced}]
            set clock [dict get $definition clock]
            set clock_events [list $edge 1]
            if {!$clock} {
                lappend clock_events [expr {$edge + 2e-9}] 0
            }
            dict set events CLK $clock_events
            dict set events DE [list [expr {$edge + 2.5e-9}] [dict get $definition enable]]
            set start [expr {$edge + 4e-9}]
            dict set events $pin [list $start 0 [expr {$start + $setting}] 1]
            set sample [expr {$start + $setting + $settle}]
            set expected $forced
        }
        removal {
            # The pin holds Q at its forced level through the edge, which
            # would load the other, and is released the given time after it.
            # A working trial keeps the forced level.
            set pin [pin $definition]
            set forced [expr {$pin eq "SET_B"}]
            set edge [expr {2 * $first_edge}]
            dict set levels D [expr {1 - $forced}]
            dict set levels $pin 0
            dict set events CLK [list $edge 1]
            dict set events $pin [list [expr {$edge + $setting}] 1]
            set sample [expr {$edge + 3.5e-9}]
            set expected $forced
        }
        default {
            error "figure kind [dict get $definition kind] has no stimulus"
        }
    }
    set sources {}
    foreach port $ports {
        if {$port ni $energy::inputs} {
            continue
        }
        set first [expr {$port eq "CLK" ? 0 : [dict get $levels $port]}]
        set list [expr {[dict exists $events $port] ? [dict get $events $port] : {}}]
        lappend sources "v[sim::node $port] [sim::node $port] 0 [sim::pwl $first $list $vdd $energy::slew]"
    }
    list $sources [expr {$sample + 0.1e-9}] $sample $expected
}

# Q level of one trial, as a fraction of the supply
proc probe::trial {search setting sense} {
    dict with search {
        lassign [stimulus $definition $ports $vdd $setting $sense] sources stop sample expected
        set measures [list ".meas tran q_sample find v(q) at=[sim::number $sample]"]
        set deck [energy::deck $circuit $ports $netlists $header $condition \
            "$name $sense [sim::number $setting]" $energy::slew $energy::load $sources $stop 1e-11 $measures]
        set run ${name}_${sense}_[incr ::probe::count]
        set output [sim::ngspice $folder $run $deck]
    }
    set level [expr {[dict get [sim::measures $output [sim::asked $deck]] q_sample] / $vdd}]
    list $level $expected
}

proc probe::works {level expected} {
    expr {$expected ? $level >= 0.9 : $level <= 0.1}
}

# Bisect between a failing and a working setting, at most most_trials
# trials after the two ends. An end that does not behave so is an error.
proc probe::bisect {search sense} {
    variable resolution
    variable most_trials
    lassign [dict get $search definition bracket] low high
    lassign [trial $search $low $sense] level expected
    if {[works $level $expected]} {
        error "[dict get $search name] $sense works already at [format %.0f [expr {$low * 1e12}]] ps"
    }
    lassign [trial $search $high $sense] level expected
    if {![works $level $expected]} {
        error "[dict get $search name] $sense fails still at [format %.0f [expr {$high * 1e12}]] ps\
            (Q at [format %.2f $level] of the supply)"
    }
    for {set step 0} {$high - $low > $resolution} {incr step} {
        if {$step == $most_trials} {
            error "[dict get $search name] $sense does not close to [format %.0f [expr {$resolution * 1e12}]] ps\
                in $most_trials trials"
        }
        set middle [expr {($low + $high) / 2}]
        lassign [trial $search $middle $sense] level expected
        if {[works $level $expected]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return $high
}

# one figure of one circuit at one condition, in ps
proc probe::measure {circuit condition name folder netlists} {
    set definition [definition $name]
    set header [sim::header $condition]
    set vdd [sim::supply $header]
    set ports [energy::ports $circuit $netlists]
    set ::probe::count 0
    file mkdir $folder
    if {[dict get $definition kind] eq "hold"} {
        set time [energy::hold_search $circuit $ports $netlists $header $vdd $condition fall \
            $energy::slew $folder [dict get $definition clock_slew]]
        return [expr {$time * 1e12}]
    }
    set search [dict create circuit $circuit condition $condition name $name definition $definition \
        header $header vdd $vdd ports $ports netlists $netlists folder $folder]
    set senses [expr {[dict get $definition kind] in {clock_low clock_high} ? {rise fall} : {fall}}]
    set worst 0
    foreach sense $senses {
        set worst [expr {max($worst, [bisect $search $sense])}]
    }
    expr {$worst * 1e12}
}

# "NAME = VALUE" result of a job
proc probe::read_result {path name} {
    set text [string trim [sim::slurp $path]]
    if {![regexp "^$name = (\\S+)\$" $text - value] || ![string is double -strict $value]} {
        error "$path: no '$name = value' line, but '[string range $text 0 79]'"
    }
    return $value
}

# Rows {cell condition figure ours twin theirs} and the misses among them, the
# circuits a cell is worse than. Every figure is better when smaller.
proc probe::compare {results} {
    variable cases
    variable twins
    set rows {}
    set misses {}
    dict for {cell conditions} $cases {
        dict for {condition names} $conditions {
            foreach name $names {
                set key [list $cell $condition $name]
                if {![dict exists $results $key]} {
                    error "no result for $cell $name at $condition"
                }
                set ours [dict get $results $key]
                foreach twin [dict get $twins $cell $name] {
                    set other [list $twin $condition $name]
                    if {![dict exists $results $other]} {
                        error "no result for $twin $name at $condition"
                    }
                    set theirs [dict get $results $other]
                    lappend rows [list $cell $condition $name $ours $twin $theirs]
                    if {$ours > $theirs} {
                        lappend misses [list $cell $condition $name $ours $twin $theirs]
                    }
                }
                if {[dict get $twins $cell $name] eq {}} {
                    lappend rows [list $cell $condition $name $ours "" ""]
                }
            }
        }
    }
    list $rows $misses
}

proc probe::report {results command commit} {
    lassign [compare $results] rows misses
    set lines [list \
        ".. Generated by benches/probe.tcl report from \"$command\" at commit $commit; do not edit." "" \
        ".. list-table::" "   :header-rows: 1" "" \
        "   * - cell" "     - condition" "     - figure" "     - ps" "     - against" "     - ps"]
    foreach row $rows {
        lassign $row cell condition name ours twin theirs
        lappend lines "   * - $cell" "     - $condition" "     - [string map {_ { }} $name]" \
            "     - [format %.0f $ours]" "     - [expr {$twin eq {} ? {} : [energy::short $twin]}]" \
            "     - [expr {$theirs eq {} ? {} : [format %.0f $theirs]}]"
    }
    list "[join $lines \n]\n" $misses
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        switch -- [lindex $argv 0] {
            jobs {
                foreach job [probe::jobs] {
                    puts [join $job /]
                }
            }
            measure {
                if {[llength $argv] < 6} {
                    error "usage: tclsh benches/probe.tcl measure CIRCUIT CONDITION FIGURE FOLDER NETLIST..."
                }
                lassign $argv - circuit condition name folder
                puts [format "%s = %.1f" $name [probe::measure $circuit $condition $name $folder [lrange $argv 5 end]]]
            }
            report {
                if {[llength $argv] < 4} {
                    error "usage: tclsh benches/probe.tcl report OUT COMMAND RESULT..."
                }
                lassign $argv - out command
                set results [dict create]
                foreach path [lrange $argv 3 end] {
                    lassign [lrange [file split [file dirname $path]] end-1 end] circuit condition
                    set name [file rootname [file tail $path]]
                    dict set results [list $circuit $condition $name] [probe::read_result $path $name]
                }
                lassign [probe::report $results $command [sim::commit]] text misses
                sim::spit $out $text
                foreach miss $misses {
                    lassign $miss cell condition name ours twin theirs
                    puts [format "miss  %s %s at %s: %.0f ps against %.0f ps for %s" \
                        $cell [string map {_ { }} $name] $condition $ours $theirs [energy::short $twin]]
                }
                puts "report   $out"
            }
            default {
                error "usage: tclsh benches/probe.tcl jobs|measure|report ..."
            }
        }
    } message]} {
        puts stderr "probe: $message"
        exit 1
    }
}
