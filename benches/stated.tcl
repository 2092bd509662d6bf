# Stated figures of the committed Liberty, tried on the extracted cell in
# side states and at transitions that sign-off's arcs check does not take.
# Each trial is a deck written here, apart from the characteriser. A
# constraint trial prints Q over VPWR after the edge under test, and a
# transition trial the stated output transition over the one simulated.

source [file join [file dirname [file dirname [file normalize [info script]]]] sim sim.tcl]

namespace eval ::stated {
    namespace path ::sim
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # slew of the pins that no trial indexes, the kit Liberty's middle index
    variable slew 0.1224745e-9
    variable load 0.5e-15

    # Trials of each cell: name, kind, pin, sense of the table, and the CLK
    # and pin transitions in ns (for a transition trial, the CLK transition
    # and the output load in pF), at which the value is read from the table
    # as STA reads it.
    variable trials {
        ibrel_edfrtp_1 {
            {de_setup_rise_q1 enable_setup DE rise 0.01 0.01}
            {reset_recovery_clocked recovery_clocked RESET_B rise 0.5 0.5}
            {d_hold_rise_slow_clock hold_old D rise 1.5 0.01}
            {d_hold_rise_between hold_old D rise 1.0 0.1224745}
            {d_hold_rise_fast_clock hold_old D rise 0.255 0.01}
            {q_rise_transition transition Q rise 0.2236068 0.0005}
        }
        ibrel_edfbbp_1 {
            {de_setup_rise_q1 enable_setup DE rise 0.01 0.01}
            {de_setup_fall_q1 enable_setup DE fall 0.5 0.5}
            {reset_recovery_clocked recovery_clocked RESET_B rise 0.5 0.5}
            {set_recovery_clocked recovery_clocked SET_B rise 0.5 0.5}
            {d_hold_rise_slow_clock hold_old D rise 1.5 0.01}
            {d_hold_rise_between hold_old D rise 1.0 0.1224745}
            {d_hold_rise_fast_clock hold_old D rise 0.255 0.01}
            {q_rise_transition transition Q rise 0.2236068 0.0005}
        }
        ibrel_dfbbp_lc_1 {
            {reset_recovery_clocked recovery_clocked RESET_B rise 1.5 1.5}
            {set_recovery_clocked recovery_clocked SET_B rise 1.5 1.5}
            {d_hold_rise_slow_clock hold_old D rise 1.5 0.01}
            {qn_rise_transition transition Q_N rise 0.01 0.0005}
        }
    }
}

# The numbers of one Liberty attribute list such as index_1("0.01, 0.5").
proc stated::numbers {text what} {
    set values [lmap value [split $text ,] {string trim $value}]
    foreach value $values {
        if {![string is double -strict $value]} {
            error "$what holds '$value', which is not a number"
        }
    }
    return $values
}

# One table of a cell's pin from a Liberty text, as
# {index_1 index_2 rows} in ns. A table of one index has no index_2 and one
# row.
proc stated::constraint_table {text cell pin type table {related CLK}} {
    set start [string first "cell (\"$cell\")" $text]
    if {$start < 0} {
        error "no cell $cell in the Liberty"
    }
    set end [string first "cell (\"" $text [expr {$start + 1}]]
    set body [string range $text $start [expr {$end < 0 ? "end" : $end - 1}]]
    set at [string first "pin (\"$pin\")" $body]
    if {$at < 0} {
        error "$cell has no pin $pin in the Liberty"
    }
    set next [string first "pin (\"" $body [expr {$at + 1}]]
    set body [string range $body $at [expr {$next < 0 ? "end" : $next - 1}]]
    set found {}
    foreach {group from kind} [regexp -all -inline \
            {timing \(\) \{\s*related_pin : "(\w+)";\s*(?:timing_sense : "\w+";\s*)?timing_type : "(\w+)";} $body] {
        if {$from eq $related && $kind eq $type} {
            lappend found [string first $group $body]
        }
    }
    if {[llength $found] != 1} {
        error "$cell pin $pin has [llength $found] $type groups from $related where one is expected"
    }
    set from [lindex $found 0]
    set to [string first "timing ()" $body [expr {$from + 1}]]
    set group [string range $body $from [expr {$to < 0 ? "end" : $to - 1}]]
    set pattern [string cat $table {\s*\("\w+"\) \{\s*index_1\("([^"]*)"\);\s*(?:index_2\("([^"]*)"\);\s*)?values\(([^)]*)\);}]
    if {![regexp $pattern $group - one two values]} {
        error "$cell pin $pin $type has no $table table"
    }
    set index_1 [numbers $one "$cell $pin $type index_1"]
    set index_2 [expr {$two eq "" ? "" : [numbers $two "$cell $pin $type index_2"]}]
    set rows [lmap {- row} [regexp -all -inline {"([^"]*)"} $values] {numbers $row "$cell $pin $type values"}]
    set shape [expr {$two eq "" ? [list 1 [llength $index_1]] : [list [llength $index_1] [llength $index_2]]}]
    if {[llength $rows] != [lindex $shape 0]
            || [llength [lsearch -all -not [lmap row $rows {llength $row}] [lindex $shape 1]]] > 0} {
        error "$cell pin $pin $type $table is not [join $shape { by }]"
    }
    list $index_1 $index_2 $rows
}

# Linear interpolation in one index: the segment and the weight of its
# upper end. A point outside the index fails, as no value is stated there.
proc stated::segment {index x what} {
    set first [lindex $index 0]
    set last [lindex $index end]
    if {$x < $first - 1e-9 || $x > $last + 1e-9} {
        error "$what $x ns lies outside the table's index [join $index {, }]"
    }
    # a point within rounding of an end is that end
    set x [expr {min(max($x, $first), $last)}]
    for {set k 0} {$k < [llength $index] - 2 && $x > [lindex $index $k+1]} {incr k} {}
    set low [lindex $index $k]
    set high [lindex $index $k+1]
    list $k [expr {($x - $low) / ($high - $low)}]
}

# A table's value at transitions x (index_1) and y (index_2, none for a
# table of one index), interpolated as STA does, in ns.
proc stated::interpolate {table x {y ""} {what "the table"}} {
    lassign $table index_1 index_2 rows
    lassign [segment $index_1 $x "$what: related transition"] i u
    if {$index_2 eq ""} {
        set row [lindex $rows 0]
        return [expr {(1 - $u) * [lindex $row $i] + $u * [lindex $row $i+1]}]
    }
    lassign [segment $index_2 $y "$what: pin transition"] j v
    set value 0
    foreach di {0 1} wi [list [expr {1 - $u}] $u] {
        foreach dj {0 1} wj [list [expr {1 - $v}] $v] {
            set value [expr {$value + $wi * $wj * [lindex $rows $i+$di $j+$dj]}]
        }
    }
    return $value
}

# The stated value of a trial as STA interpolates it, in seconds, and its
# CLK and pin transitions in seconds, or its CLK transition and output load
# in farads.
proc stated::stated_value {text cell trial} {
    lassign $trial name kind pin sense clock second
    if {$kind eq "transition"} {
        set table [constraint_table $text $cell $pin rising_edge ${sense}_transition]
        set value [interpolate $table $clock $second "$cell $name"]
        return [list [expr {$value * 1e-9}] [expr {$clock * 1e-9}] [expr {$second * 1e-12}]]
    }
    set type [dict get {enable_setup setup_rising recovery_clocked recovery_rising hold_old hold_rising} $kind]
    set table [constraint_table $text $cell $pin $type ${sense}_constraint]
    set value [interpolate $table $clock $second "$cell $name"]
    list [expr {$value * 1e-9}] [expr {$clock * 1e-9}] [expr {$second * 1e-9}]
}

# The deck of one trial. RESET_B is low at first, an edge at 2u loads the
# stored level, CLK falls at 4u and the edge under test comes at 8u. An
# enable trial stores Q = 1 and then turns D to 0; DE rising the stated
# setup before the edge must load the 0, and DE falling must keep the 1. A
# recovery trial holds its pin low through the first edge, which would load
# the other level, and releases it the stated recovery before the edge under
# test, which must load D. A hold trial stores one level, turns D to the
# other well before the edge under test and back the stated hold after it;
# the edge must load the old level. A transition trial stores the level
# from which the output makes its edge, and times that edge from 20% to 80%
# at 1 ps steps. The last argument is the pin's transition, or for a
# transition trial the load on every output.
proc stated::deck {cell ports header netlist trial value clock_slew second vdd} {
    variable slew
    variable load
    lassign $trial name kind pin sense
    set pin_slew [expr {$kind eq "transition" ? $slew : $second}]
    set output_load [expr {$kind eq "transition" ? $second : $load}]
    set unit [expr {max(2e-9, 2 * [ramp $clock_slew], 2 * [ramp $pin_slew])}]
    set edge [expr {8 * $unit}]
    set levels [dict create CLK 0 D 1 DE 1 SET_B 1 RESET_B 0]
    set events [dict create RESET_B [list [expr {0.5 * $unit}] 1] \
        CLK [list [expr {2 * $unit}] 1 [expr {4 * $unit}] 0 $edge 1]]
    set slews [dict create CLK $clock_slew]
    switch -- $kind {
        enable_setup {
            dict set events D [list [expr {5 * $unit}] 0]
            if {$sense eq "rise"} {
                dict set events DE [list [expr {5.5 * $unit}] 0 [expr {$edge - $value}] 1]
            } else {
                dict set events DE [list [expr {$edge - $value}] 0]
            }
            set stored 1
            set expected [expr {$sense eq "rise" ? 0 : 1}]
        }
        hold_old {
            # the old level, the other from the one stored, reaches D well
            # before the edge, and the new one the stated hold after it
            set stored [expr {$sense eq "rise"}]
            set old [expr {!$stored}]
            dict set levels D $stored
            dict set events D [list [expr {5 * $unit}] $old [expr {$edge + $value}] [expr {!$old}]]
            set expected $old
        }
        transition {
            # the level of Q after the output's edge, the other one stored
            set expected [expr {($pin eq "Q") == ($sense eq "rise")}]
            set stored [expr {!$expected}]
            dict set levels D $stored
            dict set events D [list [expr {5 * $unit}] $expected]
        }
        recovery_clocked {
            set stored [expr {$pin eq "SET_B"}]
            dict set levels D [expr {!$stored}]
            dict set levels $pin 0
            dict set events $pin [list [expr {$edge - $value}] 1]
            set expected [expr {!$stored}]
        }
        default {
            error "no trial of kind $kind"
        }
    }
    if {$kind ne "transition"} {
        dict set slews $pin $pin_slew
    }
    set lines [list "* $name of $cell at the stated value [format %.1f [expr {$value * 1e12}]] ps" \
        ".include $header" ".include $netlist" "vvpwr vpwr 0 {vdd}"]
    set nodes {}
    foreach port $ports {
        switch -- $port {
            VGND - VNB {lappend nodes 0}
            VPWR - VPB {lappend nodes vpwr}
            Q - Q_N {
                lappend nodes [node $port]
                lappend lines "c[node $port] [node $port] 0 [number $output_load]"
            }
            default {
                if {![dict exists $levels $port]} {
                    error "$cell has a port $port that the trials do not drive"
                }
                lappend nodes [node $port]
                set list [expr {[dict exists $events $port] ? [dict get $events $port] : {}}]
                set ramp [expr {[dict exists $slews $port] ? [dict get $slews $port] : $slew}]
                lappend lines "v[node $port] [node $port] 0 [pwl [dict get $levels $port] $list $vdd $ramp]"
            }
        }
    }
    set step [expr {$kind eq "transition" ? "1p" : "10p"}]
    lappend lines "xdut $nodes $cell" \
        ".tran 1p [number [expr {10 * $unit}]] 0 $step" \
        ".meas tran q_before find par('v(q)/vdd') at=[number [expr {6 * $unit}]]" \
        ".meas tran q_after find par('v(q)/vdd') at=[number [expr {9.9 * $unit}]]"
    if {$kind eq "transition"} {
        set node [node $pin]
        set from [number [expr {$edge - [ramp $clock_slew] / 2}]]
        set one [expr {($sense eq "rise" ? 0.2 : 0.8) * $vdd}]
        set two [expr {($sense eq "rise" ? 0.8 : 0.2) * $vdd}]
        lappend lines ".meas tran transition trig v($node) val=$one $sense=1 td=$from\
            targ v($node) val=$two $sense=1 td=$from"
    }
    lappend lines .end
    list [join $lines \n] $stored $expected
}

# The figure of each trial of a cell: Q over VPWR after the edge, or the
# stated transition over the one simulated. The stored level must be in
# place before the edge, and Q must reach its level after it, or the trial
# tells nothing.
proc stated::run {cell header netlist liberty folder} {
    variable trials
    if {![dict exists $trials $cell]} {
        error "no trials for $cell"
    }
    set ports [subckt_ports $cell [list $netlist]]
    set vdd [supply [slurp $header]]
    set text [slurp $liberty]
    set lines {}
    foreach trial [dict get $trials $cell] {
        lassign $trial name kind
        lassign [stated_value $text $cell $trial] value clock_slew second
        lassign [deck $cell $ports $header $netlist $trial $value $clock_slew $second $vdd] deck stored expected
        set wanted [expr {$kind eq "transition" ? {q_before q_after transition} : {q_before q_after}}]
        set values [measures [ngspice $folder $name $deck] $wanted]
        set before [dict get $values q_before]
        if {$stored ? $before < 0.9 : $before > 0.1} {
            error "$name: Q is [format %.2f $before] of the supply before the edge, where $stored is stored"
        }
        if {$kind ne "transition"} {
            lappend lines [format "%s = %.4f" $name [dict get $values q_after]]
            continue
        }
        set after [dict get $values q_after]
        if {$expected ? $after < 0.9 : $after > 0.1} {
            error "$name: Q is [format %.2f $after] of the supply after the edge, where $expected is loaded"
        }
        lappend lines [format "%s = %.4f" $name [expr {$value / [dict get $values transition]}]]
    }
    return $lines
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        switch -- [lindex $argv 0] {
            signoff {
                if {[llength $argv] != 2} {
                    error "usage: tclsh benches/stated.tcl signoff CELL"
                }
                foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
                    if {![info exists env($name)] || $env($name) eq ""} {
                        error "$name is not set; sign-off runs this step"
                    }
                }
                set liberty [file join $stated::root lib ibrel__$env(SIGNOFF_CORNER).lib]
                puts [join [stated::run [lindex $argv 1] $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) \
                    $liberty $env(SIGNOFF_DIR)] \n]
            }
            run {
                if {[llength $argv] != 6} {
                    error "usage: tclsh benches/stated.tcl run CELL CORNER LIBERTY NETLIST FOLDER"
                }
                lassign $argv - cell corner liberty netlist folder
                file mkdir $folder
                set header [file join [file normalize $folder] header.spice]
                sim::spit $header [sim::header $corner]\n
                puts [join [stated::run $cell $header [file normalize $netlist] $liberty $folder] \n]
            }
            default {
                error "usage: tclsh benches/stated.tcl signoff|run ..."
            }
        }
    } message]} {
        puts stderr "stated: $message"
        exit 1
    }
}
