# Characteriser: Liberty figures of one cell at one corner from ngspice runs
# on the netlist that signoff extract writes. Every table takes its indices
# from the kit cell that the cell replaces, so our tables line up with the
# kit's.

source [file join [file dirname [file dirname [file normalize [info script]]]] sim sim.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] benches energy.tcl]

namespace eval ::char {
    namespace path ::sim
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # slew of an input that no table indexes, the kit Liberty's middle index
    variable slew 0.1224745e-9
    # time from one event of a sequence to the next, long enough for the
    # slowest ramp and the largest load at the slow corner
    variable spacing 10e-9
    # Output edges take small steps through the truncation error, not
    # through the largest step. The delay runs read 20% to 80% transitions
    # between time points, which trtol 0.5 leaves up to 7% long at 65 ps,
    # and trtol 0.1 within 2% of 1 ps steps; the other runs keep 0.5.
    variable step 10e-12
    variable largest_step 100e-12
    variable trtol 0.5
    variable delay_trtol 0.1

    # Constraint tables take the twin's index at the typical corner at every
    # corner. It spans the Liberty's max_transition, where the kit's
    # ss_100C_1v60 index (0.01, 2.5 and 5 ns) would leave every allowed
    # transition between two points, and constraints bend too much for that.
    variable constraint_corner tt_025C_1v80
    variable max_transition 1.5e-9

    # the pin that wins with SET_B and RESET_B both low
    variable dominant {ibrel_edfbbp_1 RESET_B ibrel_dfbbp_lc_1 SET_B sky130_fd_sc_hd__dfbbp_1 SET_B}

    # constraint search: the capture limit's resolution, the most trials
    # of one halving and the push-out that defines the constraint
    variable resolution 0.1e-12
    variable most_trials 24
    variable pushout 0.1

    # time each leakage state is held before its current is read
    variable leakage_settle 5e-6
}

# Facts of a cell from its ports: inputs, outputs, asynchronous pins and the
# kit cell whose indices its tables take.
proc char::facts {cell netlists} {
    dict merge [port_facts $cell [subckt_ports $cell $netlists]] [dict create netlists $netlists]
}

proc char::port_facts {cell ports} {
    variable dominant
    foreach port {CLK D Q VPWR VGND VPB VNB} {
        if {$port ni $ports} {
            error "$cell has no $port port"
        }
    }
    set async [lsearch -all -inline -regexp $ports {^(SET_B|RESET_B)$}]
    if {[llength $async] == 0} {
        error "$cell has neither SET_B nor RESET_B"
    }
    set winner [expr {[llength $async] == 2 ? [dict get $dominant $cell] : [lindex $async 0]}]
    # a kit cell takes its own indices
    set twin [expr {[string match sky130_fd_sc_hd__* $cell] ? $cell : ""}]
    foreach candidate [expr {$twin eq "" ? [energy::twins_of $cell] : {}}] {
        if {[string match kitonly_* $candidate]} continue
        set theirs [subckt_ports $candidate [list [kit_spice]]]
        if {[llength [lsearch -all -inline -regexp $theirs {^(SET_B|RESET_B)$}]] == [llength $async]} {
            set twin $candidate
            break
        }
    }
    if {$twin eq ""} {
        error "$cell has no kit twin with its asynchronous pins"
    }
    dict create cell $cell ports $ports \
        inputs [lsearch -all -inline -regexp $ports {^(CLK|D|DE|SET_B|RESET_B)$}] \
        outputs [lsearch -all -inline -regexp $ports {^Q(_N)?$}] \
        async $async dominant $winner enable [expr {"DE" in $ports}] twin $twin
}

proc char::kit_spice {} {
    file join [::ibrel::library::kit] libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice
}

proc char::kit_liberty {corner} {
    file join [::ibrel::library::kit] libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__$corner.lib
}

# the numbers of an index line, in seconds or farads
proc char::index_values {text unit} {
    lmap value [split $text ,] {
        set value [string trim $value]
        if {![string is double -strict $value]} {
            error "index value '$value' is not a number"
        }
        expr {$value * $unit}
    }
}

# The body of a kit cell in the kit Liberty at a corner.
proc char::twin_body {twin corner} {
    set path [kit_liberty $corner]
    set text [slurp $path]
    set start [string first "cell (\"$twin\")" $text]
    if {$start < 0} {
        error "no cell $twin in [file tail $path]"
    }
    set end [string first "cell (\"" $text [expr {$start + 10}]]
    string range $text $start [expr {$end < 0 ? "end" : $end}]
}

# The index lists of a twin: transitions and loads of its CLK to Q table at
# the corner, and the transitions of its D setup table at the constraint
# corner.
proc char::indices {twin corner} {
    variable constraint_corner
    variable max_transition
    set body [twin_body $twin $corner]
    set q [string first "pin (\"Q\")" $body]
    if {$q < 0 || ![regexp -start $q {cell_rise \("del_1_7_7"\) \{\s*index_1\("([^"]+)"\);\s*index_2\("([^"]+)"\);} \
            $body - one two]} {
        error "$twin has no CLK to Q table in [file tail [kit_liberty $corner]]"
    }
    set body [twin_body $twin $constraint_corner]
    set d [string first "pin (\"D\")" $body]
    if {$d < 0 || ![regexp -start $d {constraint \("vio_3_3_1"\) \{\s*index_1\("([^"]+)"\);} $body - three]} {
        error "$twin has no D constraint table in [file tail [kit_liberty $constraint_corner]]"
    }
    set constraint [index_values $three 1e-9]
    if {abs([lindex $constraint end] - $max_transition) > 1e-15} {
        error "the constraint index of $twin ends at [lindex $constraint end] s, not at the max_transition"
    }
    dict create transitions [index_values $one 1e-9] loads [index_values $two 1e-12] constraint $constraint
}

# the level of a port in a state
proc char::level {state port} {
    expr {[dict exists $state $port] ? [dict get $state $port] : 1}
}

# Sources of one instance: each input from its first level through its
# events {time level}, each with its own slew.
proc char::sources {suffix facts vdd first events slews} {
    variable slew
    set lines {}
    foreach port [dict get $facts inputs] {
        set list [expr {[dict exists $events $port] ? [dict get $events $port] : {}}]
        set ramp [expr {[dict exists $slews $port] ? [dict get $slews $port] : $slew}]
        lappend lines "v[node $port]$suffix [node $port]$suffix 0 [pwl [level $first $port] $list $vdd $ramp]"
    }
    return $lines
}

# one instance of the cell, its own supply and the given loads on its outputs
proc char::instance {suffix facts load} {
    set nodes {}
    foreach port [dict get $facts ports] {
        switch -- $port {
            VGND - VNB {lappend nodes 0}
            VPWR - VPB {lappend nodes vpwr$suffix}
            default {lappend nodes [node $port]$suffix}
        }
    }
    set lines [list "vvpwr$suffix vpwr$suffix 0 {vdd}" "x$suffix $nodes [dict get $facts cell]"]
    foreach output [dict get $facts outputs] {
        lappend lines "c[node $output]$suffix [node $output]$suffix 0 [number $load]"
    }
    return $lines
}

# the first lines of a deck: title, model header and netlists
proc char::head {title facts header {trtol ""}} {
    if {$trtol eq ""} {
        set trtol $char::trtol
    }
    set lines [list "* $title" $header]
    foreach netlist [dict get $facts netlists] {
        lappend lines ".include [file normalize $netlist]"
    }
    lappend lines ".option reltol=1e-4 trtol=$trtol"
}

proc char::deck {title facts corner body stop measures} {
    variable step
    variable largest_step
    set lines [head $title $facts [header $corner]]
    lappend lines {*}$body ".tran [number $step] [number $stop] 0 [number $largest_step]" {*}$measures ".end"
    join $lines \n
}

# a deck whose analyses a .control block runs, and the names it prints
proc char::control_deck {title facts header body control {trtol ""}} {
    set deck [join [list {*}[head $title $facts $header $trtol] {*}$body .control {*}$control .endc .end] \n]
    set names [lmap {- measured echoed} [regexp -all -inline -line {^(?:meas\s+tran\s+(\w+)|echo "(\w+) =)} $deck] {
        string tolower [expr {$measured ne "" ? $measured : $echoed}]
    }]
    list $deck $names
}

# pwl of a source whose ramp is the deck's parameter ramp or the fixed slew
proc char::param_pwl {first events ramped} {
    variable slew
    set half [expr {$ramped ? "ramp/2" : [number [expr {0.5 * [ramp $slew]}]]}]
    set points [list 0 [expr {$first ? "{vdd}" : 0}]]
    set level $first
    foreach {time value} $events {
        lappend points "{[number $time]-$half}" [expr {$level ? "{vdd}" : 0}]
        lappend points "{[number $time]+$half}" [expr {$value ? "{vdd}" : 0}]
        set level $value
    }
    return "pwl([join $points { }])"
}

# the cell with one supply, its outputs loaded by the parameter cload or a value
proc char::parameter_instance {facts load} {
    set nodes [lmap port [dict get $facts ports] {
        expr {$port in {VGND VNB} ? 0 : ($port in {VPWR VPB} ? "vpwr" : [node $port])}
    }]
    set lines [list "vvpwr vpwr 0 {vdd}" "xdut $nodes [dict get $facts cell]"]
    foreach output [dict get $facts outputs] {
        lappend lines "c[node $output] [node $output] 0 $load"
    }
    return $lines
}

# Delay sequence: a reset, edges that load 1, 0 and 1, then the
# asynchronous pins in every side state of CLK, D and DE: an edge loads 1,
# the side inputs take their levels, RESET_B clears Q and SET_B then sets
# it. Each arc is {related output sense time}, the time that of the related
# pin's 50% point; an arc met in several states keeps its slowest delay.
# The side inputs change a step apart, which the longest ramp must fit, or
# the ramps of one pin would overlap.
proc char::delay_sequence {facts longest} {
    variable spacing
    set first [dict create CLK 0 D 1 DE 1 SET_B 1 RESET_B 0]
    set events [dict create RESET_B [list [expr {$spacing / 5}] 1]]
    set arcs {}
    set t $spacing
    foreach {q next} {rise 0 fall 1 rise -} {
        dict lappend events CLK $t 1 [expr {$t + $spacing}] 0
        lappend arcs [list CLK Q $q $t]
        if {$next ne "-"} {
            dict lappend events D [expr {$t + 1.2 * $spacing}] $next
        }
        set t [expr {$t + 2 * $spacing}]
    }
    set step [expr {max($spacing / 4, 1.1 * $longest)}]
    set sides [expr {[dict get $facts enable] ? {CLK D DE} : {CLK D}}]
    for {set code 0} {$code < (1 << [llength $sides])} {incr code} {
        # load 1, then the side state
        foreach {pin level} {D 1 DE 1 CLK 0 CLK 1} {
            if {$pin ni [dict get $facts inputs]} continue
            dict lappend events $pin $t $level
            set t [expr {$t + $step}]
        }
        foreach pin $sides bit [lsearch -all $sides *] {
            dict lappend events $pin $t [expr {($code >> $bit) & 1}]
            set t [expr {$t + $step}]
        }
        # Q is 1 here; RESET_B clears it, and SET_B then sets it
        foreach {pin q} {RESET_B fall SET_B rise} {
            if {$pin ni [dict get $facts async]} continue
            dict lappend events $pin $t 0 [expr {$t + $spacing}] 1
            lappend arcs [list $pin Q $q $t]
            set t [expr {$t + 2 * $spacing}]
        }
    }
    # Q_N takes the other sense of every arc
    if {"Q_N" in [dict get $facts outputs]} {
        foreach arc $arcs {
            lassign $arc related - sense time
            lappend arcs [list $related Q_N [expr {$sense eq "rise" ? "fall" : "rise"}] $time]
        }
    }
    list $first $events $arcs $t
}

# Delay and transition of every arc at each slew of the related pins and
# each load, and the supply energy of each arc's event, from one ngspice
# process that loads the models once and loops over the grid:
# {related output sense} -> {slew load} -> {delay transition energy}.
proc char::delay_tables {facts corner slews loads folder} {
    variable spacing
    variable step
    variable largest_step
    variable delay_trtol
    set header [header $corner]
    set vdd [supply $header]
    lassign [delay_sequence $facts [ramp [tcl::mathfunc::max {*}$slews]]] first events arcs stop
    set mid [expr {$vdd / 2}]
    set low [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]
    # CLK, SET_B and RESET_B ramp with the parameter slew
    set ramped [dict create CLK 1 RESET_B 1 SET_B 1]
    set body {}
    foreach port [dict get $facts inputs] {
        set list [expr {[dict exists $events $port] ? [dict get $events $port] : {}}]
        lappend body "v[node $port] [node $port] 0 [param_pwl [level $first $port] $list [dict exists $ramped $port]]"
    }
    lappend body ".param slew=[number [lindex $slews 0]] ramp={slew/0.6} cload=[number [lindex $loads 0]]" \
        {*}[parameter_instance $facts "{cload}"]
    set control {}
    set i 0
    foreach slew $slews {
        incr i
        set j 0
        foreach load $loads {
            incr j
            lappend control "alterparam slew = [number $slew]" "alterparam cload = [number $load]" reset \
                "tran [number $step] [number $stop] 0 [number $largest_step]"
            set half [expr {0.5 * [ramp $slew]}]
            lappend control "meas tran leak_${i}_$j avg i(vvpwr) from=[number [expr {0.6 * $spacing}]] to=[number [expr {0.9 * $spacing}]]"
            set number 0
            foreach arc $arcs {
                lassign $arc related output sense time
                set node [node $output]
                set key [string tolower "${related}_${output}_${sense}_[incr number]_${i}_$j"]
                set after [number [expr {$time - $half}]]
                lappend control "meas tran d_$key when v($node)=$mid $sense=1 td=$after"
                set one [expr {$sense eq "rise" ? $low : $high}]
                set two [expr {$sense eq "rise" ? $high : $low}]
                lappend control "meas tran t_$key trig v($node) val=$one $sense=1 td=$after targ v($node) val=$two $sense=1 td=$after"
                set from [number [expr {$time - $half - 0.1e-9}]]
                set to [number [expr {$time + $spacing - $half - 0.1e-9}]]
                lappend control "meas tran e_$key integ i(vvpwr) from=$from to=$to"
            }
        }
    }
    lassign [control_deck "delays of [dict get $facts cell] at $corner" $facts $header $body $control $delay_trtol] deck wanted
    set values [measures [ngspice $folder delays $deck] $wanted]
    set result [dict create]
    set i 0
    foreach slew $slews {
        incr i
        set j 0
        foreach load $loads {
            incr j
            set leak [dict get $values leak_${i}_$j]
            set number 0
            foreach arc $arcs {
                lassign $arc related output sense time
                set key [string tolower "${related}_${output}_${sense}_[incr number]_${i}_$j"]
                set delay [expr {[dict get $values d_$key] - $time}]
                set transition [dict get $values t_$key]
                if {$delay <= 0 || $transition <= 0} {
                    error "$related to $output $sense at slew $i load $j:\
                        delay [number $delay], transition [number $transition]"
                }
                # energy from the supply less leakage, less C V^2 for each output that rises
                set rising [llength [lsearch -all -index 3 -real [lsearch -all -inline -index 2 $arcs rise] $time]]
                set charge [expr {-[dict get $values e_$key] + $leak * $spacing}]
                set energy [expr {$vdd * $charge - $rising * $load * $vdd * $vdd}]
                # an arc met twice keeps its slower delay
                set arc_key [list $related $output $sense]
                if {[dict exists $result $arc_key [list $i $j]]
                        && [lindex [dict get $result $arc_key [list $i $j]] 0] >= $delay} {
                    continue
                }
                dict set result $arc_key [list $i $j] [list $delay $transition $energy]
            }
        }
    }
    return $result
}

# Pin sequence: each input toggled in a state where no output moves. Each
# measured event is {pin sense time}.
proc char::pin_sequence {facts} {
    variable spacing
    set first [dict create CLK 0 D 0 DE 1 SET_B 1 RESET_B 0]
    set events [dict create RESET_B [list [expr {$spacing / 5}] 1]]
    set measured {}
    set t $spacing
    foreach {pin level} {CLK 1 CLK 0 D 1 D 0 DE 0 DE 1 RESET_B 0 RESET_B 1} {
        if {$pin ni [dict get $facts inputs]} continue
        dict lappend events $pin $t $level
        lappend measured [list $pin [expr {$level ? "rise" : "fall"}] $t]
        set t [expr {$t + $spacing}]
    }
    if {"SET_B" in [dict get $facts inputs]} {
        # load 1 first, so that SET_B moves nothing
        dict lappend events D $t 1
        dict lappend events CLK [expr {$t + $spacing}] 1 [expr {$t + 2 * $spacing}] 0
        set t [expr {$t + 3 * $spacing}]
        foreach level {0 1} {
            dict lappend events SET_B $t $level
            lappend measured [list SET_B [expr {$level ? "rise" : "fall"}] $t]
            set t [expr {$t + $spacing}]
        }
    }
    list $first $events $measured $t
}

# Capacitance and supply energy of every input toggle at each slew, from
# one ngspice process: {pin sense} -> slew index -> {capacitance energy}.
proc char::pin_tables {facts corner slews load folder} {
    variable spacing
    variable step
    variable largest_step
    set header [header $corner]
    set vdd [supply $header]
    lassign [pin_sequence $facts] first events measured stop
    set body {}
    foreach port [dict get $facts inputs] {
        set list [expr {[dict exists $events $port] ? [dict get $events $port] : {}}]
        lappend body "v[node $port] [node $port] 0 [param_pwl [level $first $port] $list 1]"
    }
    lappend body ".param slew=[number [lindex $slews 0]] ramp={slew/0.6}" {*}[parameter_instance $facts [number $load]]
    set output [node [lindex [dict get $facts outputs] 0]]
    set control {}
    set i 0
    foreach slew $slews {
        incr i
        lappend control "alterparam slew = [number $slew]" reset \
            "tran [number $step] [number $stop] 0 [number $largest_step]"
        set half [expr {0.5 * [ramp $slew]}]
        lappend control "meas tran leak_$i avg i(vvpwr) from=[number [expr {0.6 * $spacing}]] to=[number [expr {0.9 * $spacing}]]"
        set number 0
        foreach event $measured {
            lassign $event pin sense time
            set key [string tolower "${pin}_${sense}_[incr number]_$i"]
            set from [number [expr {$time - $half - 0.1e-9}]]
            set to [number [expr {$time + $spacing - $half - 0.1e-9}]]
            lappend control "meas tran q_$key integ i(v[node $pin]) from=$from to=$to" \
                "meas tran e_$key integ i(vvpwr) from=$from to=$to" \
                "meas tran u_$key avg v($output) from=$from to=$to"
        }
    }
    lassign [control_deck "pins of [dict get $facts cell] at $corner" $facts $header $body $control] deck wanted
    set values [measures [ngspice $folder pins $deck] $wanted]
    set result [dict create]
    set i 0
    foreach slew $slews {
        incr i
        set leak [dict get $values leak_$i]
        set number 0
        foreach event $measured {
            lassign $event pin sense time
            set key [string tolower "${pin}_${sense}_[incr number]_$i"]
            # the output must sit at one rail through the window
            set level [expr {[dict get $values u_$key] / $vdd}]
            if {$level > 0.02 && $level < 0.98} {
                error "[lindex [dict get $facts outputs] 0] moves while $pin toggles $sense\
                    (mean [format %.2f $level] of the supply)"
            }
            set capacitance [expr {abs([dict get $values q_$key]) / $vdd}]
            set energy [expr {$vdd * (-[dict get $values e_$key] + $leak * $spacing)}]
            dict set result [list $pin $sense] $i [list $capacitance $energy]
        }
    }
    return $result
}

# The stored state that the asynchronous pins force, or "" where they force none.
proc char::forced {facts state} {
    set set [expr {"SET_B" in [dict get $facts async] && ![dict get $state SET_B]}]
    set reset [expr {"RESET_B" in [dict get $facts async] && ![dict get $state RESET_B]}]
    if {$set && $reset} {
        return [expr {[dict get $facts dominant] eq "SET_B" ? 1 : 0}]
    }
    if {$set} {return 1}
    if {$reset} {return 0}
    return ""
}

# Every input state with each stored state it can hold, as {state q}.
proc char::leakage_states {facts} {
    set inputs [dict get $facts inputs]
    set states {}
    for {set code 0} {$code < (1 << [llength $inputs])} {incr code} {
        set state [dict create]
        foreach pin $inputs bit [lsearch -all $inputs *] {
            dict set state $pin [expr {($code >> $bit) & 1}]
        }
        set q [forced $facts $state]
        foreach stored [expr {$q eq "" ? {0 1} : [list $q]}] {
            lappend states [list $state $stored]
        }
    }
    return $states
}

# Leakage of every state, from one run that sets each state in turn: an edge
# loads the stored level with both asynchronous pins high, and the inputs
# then take their levels, CLK and D last. Stacked nodes settle through
# leakage alone, over microseconds, so each state is held long, and the
# steps may grow while nothing moves.
proc char::leakage {facts corner folder} {
    variable spacing
    variable largest_step
    variable leakage_settle
    set header [header $corner]
    set vdd [supply $header]
    set inputs [dict get $facts inputs]
    set first [dict create CLK 0 D 0 DE 1 SET_B 1 RESET_B 1]
    set events [dict create]
    set gap [expr {$spacing / 5}]
    set t $gap
    set measures {}
    set index 0
    set states [leakage_states $facts]
    foreach entry $states {
        lassign $entry state q
        incr index
        foreach {pin level} [list CLK 0 SET_B 1 RESET_B 1 DE 1 D $q CLK 1] {
            if {$pin ni $inputs} continue
            dict lappend events $pin $t $level
            set t [expr {$t + $gap}]
        }
        foreach pin [concat [lsearch -all -inline -not -regexp $inputs {^(CLK|D)$}] CLK D] {
            dict lappend events $pin $t [dict get $state $pin]
            set t [expr {$t + $gap}]
        }
        set t [expr {$t + $leakage_settle}]
        # read before the next state's first event
        set end [expr {$t - $gap}]
        lappend measures ".meas tran leak_$index avg i(vvpwr) from=[number [expr {$end - 0.2 * $leakage_settle}]] to=[number $end]" \
            ".meas tran q_$index find v(q) at=[number $end]"
    }
    set body [sources "" $facts $vdd $first $events {}]
    lappend body {*}[instance "" $facts 0]
    set saved $largest_step
    set largest_step [expr {$leakage_settle / 20}]
    set deck [deck "leakage of [dict get $facts cell] at $corner" $facts $corner $body $t $measures]
    set largest_step $saved
    set values [measures [ngspice $folder leakage $deck] [asked $deck]]
    set result {}
    set index 0
    foreach entry $states {
        lassign $entry state q
        incr index
        set level [expr {[dict get $values q_$index] / $vdd}]
        if {($q && $level < 0.9) || (!$q && $level > 0.1)} {
            error "leakage state $index ($state) holds Q at [format %.2f $level] of the supply where $q is expected"
        }
        lappend result [list $state $q [expr {-$vdd * [dict get $values leak_$index]}]]
    }
    return $result
}

# Constraint trials. A kind gives, for a setting x, the events of the pins,
# the time of the edge that the setting is measured from, the level Q must
# reach and whether Q moves at that edge (then its delay shows push-out).
# Settings grow toward safety: a larger setup, hold, recovery, removal,
# pulse width or non_seq margin. A fourth element names the side state: the
# level stored before the edge for DE, and CLK idle or clocked while SET_B
# or RESET_B is held.
proc char::trial_events {kind facts x related_slew slew} {
    set unit [expr {max(2e-9, 2 * [ramp $related_slew], 2 * [ramp $slew])}]
    set first [dict create CLK 0 D 0 DE 1 SET_B 1 RESET_B 0]
    set events [dict create]
    dict set events RESET_B [list [expr {0.4 * $unit}] 1]
    set pre $unit
    set edge [expr {3 * $unit}]
    set stop [expr {$edge + 2 * $unit}]
    lassign $kind type pin sense
    set up [expr {$sense eq "rise"}]
    switch -- $type {
        setup - hold {
            # The pin goes from !up to up, x before the edge for a setup
            # and x after it for a hold, so the edge sees up for a setup and
            # !up for a hold.
            set seen [expr {$type eq "setup" ? $up : !$up}]
            set at [expr {$type eq "setup" ? $edge - $x : $edge + $x}]
            dict set events CLK [list $pre 1 [expr {2 * $unit}] 0 $edge 1]
            if {$pin eq "D"} {
                # Q holds the other level before the edge, which loads seen
                set expected $seen
                dict set first D [expr {!$seen}]
                dict set events D [list [expr {1.3 * $unit}] [expr {!$up}] $at $up]
                set moves 1
            } else {
                # Q holds the stored level and D the other at the edge; DE
                # high there loads D. To store 1, the first edge loads it
                # with DE high before D and DE turn.
                set stored [lindex $kind 3]
                if {$stored} {
                    dict set first D 1
                    dict set first DE 1
                    dict set events D [list [expr {1.3 * $unit}] 0]
                    dict set events DE [expr {$up ? [list [expr {1.3 * $unit}] 0 $at 1] : [list $at 0]}]
                } else {
                    dict set first DE [expr {!$up}]
                    dict set events DE [list $at $up]
                    dict set events D [list [expr {1.3 * $unit}] 1]
                }
                set expected [expr {$seen ? !$stored : $stored}]
                set moves $seen
            }
        }
        recovery - removal {
            # The pin forces its level through the edge, which would load
            # the other, and is released x before (recovery) or after it.
            set forced [expr {$pin eq "SET_B"}]
            dict set first D [expr {!$forced}]
            dict set first $pin 0
            if {$pin eq "RESET_B"} {
                dict set events RESET_B {}
            }
            # with CLK idle, or with an edge that the pin overrides
            if {[lindex $kind 3] eq "clocked"} {
                dict set events CLK [list $pre 1 [expr {2 * $unit}] 0 $edge 1]
            } else {
                dict set events CLK [list $edge 1]
            }
            dict lappend events $pin [expr {$type eq "recovery" ? $edge - $x : $edge + $x}] 1
            set expected [expr {$type eq "recovery" ? !$forced : $forced}]
            set moves [expr {$type eq "recovery"}]
        }
        pulse {
            # The pin pulses for x, from the pulse start below, and must
            # leave Q where the pulse sends it: a CLK high pulse captures
            # D, a CLK low pulse ends in an edge that captures D, and SET_B
            # or RESET_B low sets or clears Q with CLK at the level the
            # kind names. char::pulse_pwl draws the pulse itself.
            set moves 0
            if {$pin eq "CLK"} {
                # the level the pulse must leave in Q, the other one held before
                set new [lindex $kind 3]
                dict set first D $new
                if {$sense eq "high"} {
                    dict set events CLK [list $pre 1 [expr {2 * $unit}] 0]
                    dict set first D [expr {!$new}]
                    dict set events D [list [expr {1.3 * $unit}] [expr {!$new}] [expr {2.5 * $unit}] $new]
                    set pulse [list $edge 0]
                } else {
                    # edge A loads the other level and D turns while CLK is high
                    dict set first D [expr {!$new}]
                    dict set events CLK [list $pre 1]
                    dict set events D [list [expr {1.3 * $unit}] $new]
                    set pulse [list $edge -1]
                }
                set expected $new
            } else {
                # side state: CLK, DE and D after edge A, which loads the other level
                lassign [lrange $kind 3 end] clock enable data
                set forced [expr {$pin eq "SET_B"}]
                dict set first D [expr {!$forced}]
                dict set events CLK [list $pre 1 [expr {2 * $unit}] $clock]
                dict set events DE [list [expr {2.2 * $unit}] $enable]
                dict set events D [list [expr {2.4 * $unit}] $data]
                set pulse [list $edge 0]
                set expected $forced
            }
            dict set events PULSE $pulse
        }
        nonseq_setup - nonseq_hold {
            # Both pins are low from the start; the other pin rises at the
            # edge time and this one x before (setup) or after (hold) it.
            # The pin released last decides Q.
            set other [expr {$pin eq "SET_B" ? "RESET_B" : "SET_B"}]
            dict set first SET_B 0
            dict set first RESET_B 0
            dict set events RESET_B {}
            dict set events $other [list $edge 1]
            dict set events $pin [list [expr {$type eq "nonseq_setup" ? $edge - $x : $edge + $x}] 1]
            set last [expr {$type eq "nonseq_setup" ? $other : $pin}]
            set expected [expr {$last eq "SET_B" ? 1 : 0}]
            set moves 0
        }
        default {
            error "no trial of kind $kind"
        }
    }
    list $first $events $edge $stop $expected $moves
}

# the pin a constraint of a kind is measured from
proc char::related {kind} {
    lassign $kind type pin
    switch -- $type {
        pulse {return $pin}
        nonseq_setup - nonseq_hold {return [expr {$pin eq "SET_B" ? "RESET_B" : "SET_B"}]}
        default {return CLK}
    }
}

# The pwl of a source whose event times may move with the deck's parameter
# x: an event at t0 + k x for k of -1, 0 or 1.
proc char::moving_pwl {first at_zero at_one vdd slew} {
    set half [expr {0.5 * [ramp $slew]}]
    set points [list 0 [expr {$first * $vdd}]]
    set level $first
    foreach {time value} $at_zero {moved -} $at_one {
        set k [expr {round(($moved - $time) / 1e-9)}]
        set when [expr {$k == 0 ? [number $time] : ($k > 0 ? "[number $time]+x" : "[number $time]-x")}]
        lappend points "{$when-[number $half]}" [expr {$level * $vdd}] "{$when+[number $half]}" [expr {$value * $vdd}]
        set level $value
    }
    return "pwl([join $points { }])"
}

# The pwl of a pin that takes its events and then pulses to the other
# level for x, from 50% to 50%, the pulse starting at t0 + k x. A pulse
# shorter than the full ramp is a triangle that turns back before the far
# rail.
proc char::pulse_pwl {first events pulse vdd slew} {
    lassign $pulse start k
    set h [number [expr {0.5 * [ramp $slew]}]]
    set points [list 0 [expr {$first * $vdd}]]
    set level $first
    foreach {time value} $events {
        set half [expr {0.5 * [ramp $slew]}]
        lappend points [number [expr {$time - $half}]] [expr {$level * $vdd}] \
            [number [expr {$time + $half}]] [expr {$value * $vdd}]
        set level $value
    }
    set begin [expr {$k == 0 ? [number $start] : "[number $start]-x"}]
    set depth "min(2*$h,x/2+$h)"
    set flat "max(1e-13,x-2*$h)"
    set base [expr {$level * $vdd}]
    set turn "$base+([expr {(1 - 2 * $level) * $vdd}])*$depth/(2*$h)"
    lappend points "{$begin-$h}" $base "{$begin-$h+$depth}" "{$turn}" \
        "{$begin-$h+$depth+$flat}" "{$turn}" "{$begin-$h+2*$depth+$flat}" $base
    return "pwl([join $points { }])"
}

proc char::works {level expected} {
    expr {$expected ? $level >= 0.9 : $level <= 0.1}
}

# A value stated for a constraint must work and be disturbed 30% short of
# itself: at or above the least passing setting, and 30% short of it at or
# below the greatest failing one, here with 2% to spare. The push-out point
# is stated where it is such a value, and otherwise the greatest value that
# is.
proc char::stated {limit pushed} {
    lassign $limit fail pass
    set greatest [expr {$fail >= 0 ? 0.98 * $fail / 0.7 : 1.02 * $fail / 1.3}]
    if {$greatest < $pass} {
        error "no value works and is disturbed 30% short: it passes from [format %.2f [expr {$pass * 1e12}]] ps\
            and fails up to [format %.2f [expr {$fail * 1e12}]] ps"
    }
    if {$pushed ne "" && $pushed >= $pass && $pushed <= $greatest} {
        return $pushed
    }
    # without a push-out point, the middle of the values that would do
    if {$pushed eq ""} {
        return [expr {($pass + $greatest) / 2}]
    }
    return $greatest
}

# Capture limit L and push-out point P of a constraint at one pair of
# slews. One ngspice process runs the trial at both ends of the bracket
# and then halves the bracket of L, and of P where Q moves at the edge,
# until each is within 0.1 ps or 2% of its value. A trial captures where Q
# ends at the expected rail, and is on time where Q has also crossed 50% by
# the nominal delay (that of the working end) plus the push-out. The
# bracket lives in ngspice variables, which outlast the plot of each
# transient, as vectors do not; comparisons are written gt and lt, as
# ngspice would take > and < for redirections.
proc char::search {facts corner kind related_slew slew folder name} {
    variable step
    variable largest_step
    variable resolution
    variable most_trials
    variable pushout
    set header [header $corner]
    set vdd [supply $header]
    set unit [expr {max(2e-9, 2 * [ramp $related_slew], 2 * [ramp $slew])}]
    set low [expr {[lindex $kind 0] eq "pulse" ? 1e-12 : -1.2 * $unit}]
    set high [expr {1.2 * $unit}]
    lassign [trial_events $kind $facts 0 $related_slew $slew] first zero edge stop expected moves
    lassign [trial_events $kind $facts 1e-9 $related_slew $slew] - one
    set slews [dict create [related $kind] $related_slew [lindex $kind 1] $slew]
    set body [list ".param x=0"]
    foreach port [dict get $facts inputs] {
        set ramp [expr {[dict exists $slews $port] ? [dict get $slews $port] : $char::slew}]
        set a [expr {[dict exists $zero $port] ? [dict get $zero $port] : {}}]
        set b [expr {[dict exists $one $port] ? [dict get $one $port] : {}}]
        set source [moving_pwl [level $first $port] $a $b $vdd $ramp]
        if {$port eq [lindex $kind 1] && [dict exists $zero PULSE]} {
            set source [pulse_pwl [level $first $port] $a [dict get $zero PULSE] $vdd $ramp]
        }
        lappend body "v[node $port] [node $port] 0 $source"
    }
    lappend body {*}[instance "" $facts [dict get $facts load]]
    set sample [number [expr {$stop - 0.05e-9}]]
    set tran "tran [number $step] [number $stop] 0 [number $largest_step]"
    set captured [expr {$expected ? "level gt [expr {0.9 * $vdd}]" : "level lt [expr {0.1 * $vdd}]"}]
    set crossed [expr {$expected ? "later gt [expr {0.5 * $vdd}]" : "later lt [expr {0.5 * $vdd}]"}]
    set sense [expr {$expected ? "rise" : "fall"}]
    set control [list \
        "alterparam x = [number $low]" reset $tran "meas tran level find v(q) at=$sample" "set end_low = \"\$&level\"" \
        "alterparam x = [number $high]" reset $tran "meas tran level find v(q) at=$sample" "set end_high = \"\$&level\""]
    # the rest runs only where the low end fails and the high end works
    set low_fails [expr {$expected ? "\$end_low lt [expr {0.9 * $vdd}]" : "\$end_low gt [expr {0.1 * $vdd}]"}]
    set high_works [expr {$expected ? "\$end_high gt [expr {0.9 * $vdd}]" : "\$end_high lt [expr {0.1 * $vdd}]"}]
    lappend control "echo \"end_low = \$end_low\"" "echo \"end_high = \$end_high\"" "if ($low_fails) and ($high_works)"
    if {$moves} {
        lappend control "meas tran crossing when v(q)=[expr {$vdd / 2}] $sense=1 td=[number [expr {$edge - 0.5 * [ramp $related_slew]}]]" \
            "let nominal = crossing - [number $edge]" "set nominal = \"\$&nominal\"" \
            "let late = [number $edge] + [expr {1 + $pushout}] * nominal" "set late = \"\$&late\""
    }
    set tolerance [list "let tol = 0.02 * abs(\$above)" "if tol lt [number $resolution]" "let tol = [number $resolution]" end \
        "set tol = \"\$&tol\""]
    foreach figure [expr {$moves ? {limit push} : {limit}}] {
        set start [expr {$figure eq "limit" ? [number $low] : "\$limit_fail"}]
        set test [expr {$figure eq "limit" ? $captured : "($captured) and ($crossed)"}]
        lappend control "set below = \"$start\"" "set above = \"[number $high]\"" "set trials = 0" {*}$tolerance \
            "while \$above - \$below gt \$tol" \
            "if \$trials ge $most_trials" break end \
            "let middle = (\$below + \$above) / 2" "set middle = \"\$&middle\"" \
            "alterparam x = \$middle" reset $tran "meas tran level find v(q) at=$sample"
        if {$figure eq "push"} {
            lappend control "meas tran later find v(q) at=\$late"
        } else {
            lappend control "let later = level"
        }
        lappend control "if $test" "set above = \"\$middle\"" else "set below = \"\$middle\"" end \
            "let trials = \$trials + 1" "set trials = \"\$&trials\"" {*}$tolerance end \
            "set ${figure}_tol = \"\$tol\"" "set ${figure}_fail = \"\$below\"" "set ${figure}_pass = \"\$above\""
    }
    foreach echoed [expr {$moves ? {nominal limit_fail limit_pass limit_tol push_fail push_pass push_tol}
            : {limit_fail limit_pass limit_tol}}] {
        lappend control "echo \"$echoed = \$$echoed\""
    }
    lappend control end
    lassign [control_deck "$name: [dict get $facts cell] $kind" $facts $header $body $control] deck wanted
    set wanted [lsearch -all -inline -not -regexp $wanted {^(level|later|crossing)$}]
    set values [measures [ngspice $folder $name $deck] $wanted [lsearch -all -inline -not $wanted end_*]]
    return [search_result $kind $values $expected $moves $vdd $low $high]
}

# The result of a search from its printed figures. An end that does not fail
# or work, a missing figure or a bracket left open is an error.
proc char::search_result {kind values expected moves vdd low high} {
    variable most_trials
    if {[works [expr {[dict get $values end_low] / $vdd}] $expected]} {
        error "$kind works already at [format %.1f [expr {$low * 1e12}]] ps"
    }
    if {![works [expr {[dict get $values end_high] / $vdd}] $expected]} {
        error "$kind fails still at [format %.1f [expr {$high * 1e12}]] ps"
    }
    foreach name [concat limit_fail limit_pass limit_tol [expr {$moves ? {nominal push_fail push_pass push_tol} : {}}]] {
        if {![dict exists $values $name] || ![string is double -strict [dict get $values $name]]} {
            error "$kind: the search printed no number for $name"
        }
    }
    foreach figure [expr {$moves ? {limit push} : {limit}}] {
        if {[dict get $values ${figure}_pass] - [dict get $values ${figure}_fail] > [dict get $values ${figure}_tol] * 1.001} {
            error "$kind: the bracket of its [expr {$figure eq "limit" ? "capture limit" : "push-out point"}]\
                does not close in $most_trials trials"
        }
    }
    set limit [list [dict get $values limit_fail] [dict get $values limit_pass]]
    set push [expr {$moves ? [list [dict get $values push_fail] [dict get $values push_pass]] : ""}]
    dict create limit $limit push $push
}

# a search result with the value it states
proc char::with_value {found} {
    dict set found value [stated [dict get $found limit] [lindex [dict get $found push] 1]]
}

# Every constraint table of a cell, each as {name kinds grid}: a kind for
# each side state searched, and grid 2 the related slews by the constrained
# slews, grid 1 the related slews alone.
proc char::constraint_tables {facts} {
    set tables {}
    foreach type {setup hold} {
        foreach sense {rise fall} {
            lappend tables [list ${type}_D_$sense [list $type D $sense] 2]
        }
    }
    # DE with either level stored
    if {[dict get $facts enable]} {
        foreach type {setup hold} {
            foreach sense {rise fall} {
                lappend tables [list ${type}_DE_$sense [list [list $type DE $sense 0] [list $type DE $sense 1]] 2]
            }
        }
    }
    # SET_B and RESET_B with CLK idle and with an edge while the pin is held
    foreach pin [dict get $facts async] {
        foreach type {recovery removal} {
            lappend tables [list ${type}_$pin [list [list $type $pin rise idle] [list $type $pin rise clocked]] 2]
        }
        foreach clock {0 1} {
            set kinds {}
            foreach enable [expr {[dict get $facts enable] ? {0 1} : {1}}] {
                foreach data {0 1} {
                    lappend kinds [list pulse $pin low $clock $enable $data]
                }
            }
            lappend tables [list pulse_${pin}_clk$clock $kinds 1]
        }
    }
    foreach level {high low} {
        lappend tables [list pulse_CLK_$level [list [list pulse CLK $level 0] [list pulse CLK $level 1]] 1]
    }
    if {[llength [dict get $facts async]] == 2} {
        foreach pin [dict get $facts async] {
            foreach type {nonseq_setup nonseq_hold} {
                lappend tables [list ${type}_$pin [list $type $pin rise] 2]
            }
        }
    }
    return $tables
}

# the kinds of a constraint table, one for each side state
proc char::kinds {table} {
    set kinds [lindex $table 1]
    expr {[llength [lindex $kinds 0]] == 1 ? [list $kinds] : $kinds}
}

# The search result of the side state that needs the greatest value,
# since settings grow toward safety.
proc char::worst {found} {
    set worst ""
    foreach entry $found {
        if {$worst eq "" || [dict get $entry value] > [dict get $worst value]} {
            set worst $entry
        }
    }
    return $worst
}

# One constraint table over the kit's constraint index: rows over the
# related slews, each over the constrained slews (or one entry). A table of
# several kinds, one for each side state, keeps the greatest value.
proc char::constraint {facts corner table folder} {
    lassign $table name - grid
    set kinds [kinds $table]
    set slews [dict get $facts indices constraint]
    set rows {}
    set i 0
    foreach related $slews {
        incr i
        set row {}
        set j 0
        foreach slew [expr {$grid == 2 ? $slews : [list $related]}] {
            incr j
            set k 0
            lappend row [worst [lmap kind $kinds {
                with_value [search $facts $corner $kind $related $slew $folder ${name}_${i}_${j}_[incr k]]
            }]]
        }
        lappend rows $row
    }
    return $rows
}

# facts with the indices and the output load of the constraint trials, the
# smallest load of the kit's index
proc char::prepare {cell corner netlists} {
    set facts [facts $cell $netlists]
    corner $corner
    dict set facts indices [indices [dict get $facts twin] $corner]
    dict set facts load [lindex [dict get $facts indices loads] 0]
    return $facts
}

# the parts of a cell's characterisation, each a make job
proc char::parts {facts} {
    concat delays pins leakage [lmap table [constraint_tables $facts] {lindex $table 0}]
}

proc char::measure_part {facts corner part folder} {
    set indices [dict get $facts indices]
    switch -- $part {
        delays {return [delay_tables $facts $corner [dict get $indices transitions] [dict get $indices loads] $folder]}
        pins {return [pin_tables $facts $corner [dict get $indices transitions] [dict get $facts load] $folder]}
        leakage {return [leakage $facts $corner $folder]}
    }
    set table [lsearch -inline -index 0 [constraint_tables $facts] $part]
    if {$table eq ""} {
        error "[dict get $facts cell] has no part $part; its parts are [parts $facts]"
    }
    constraint $facts $corner $table $folder
}

source [file join $::char::root char liberty.tcl]
source [file join $::char::root rules lef.tcl]

# Facts of a cell from the ports of its LEF, which exists before anything is
# built.
proc char::lef_facts {cell lef} {
    lassign [::ibrel::lef::read $lef] name - - pins
    if {$name ne $cell} {
        error "$lef holds $name, not $cell"
    }
    set order [list CLK D DE RESET_B SET_B VGND VNB VPB VPWR Q Q_N]
    port_facts $cell [lmap port $order {expr {[dict exists $pins $port] ? $port : [continue]}}]
}

# the part files of a cell and corner, read back
proc char::read_parts {facts folder} {
    set parts [dict create]
    foreach part [parts $facts] {
        set path [file join $folder $part.tcl]
        if {![file isfile $path]} {
            error "part $part of [dict get $facts cell] is missing: $path"
        }
        set text [slurp $path]
        if {[catch {llength $text} count] || $count != 2 || [lindex $text 0] ne $part} {
            error "$path does not hold part $part"
        }
        dict set parts $part [lindex $text 1]
    }
    return $parts
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        lassign $argv command
        switch -- $command {
            parts {
                # from the ports of the committed LEF, which exists before anything is built
                if {[llength $argv] != 3} {
                    error "usage: tclsh char/char.tcl parts CELL LEF"
                }
                lassign $argv - cell lef
                puts [join [char::parts [char::lef_facts $cell $lef]] " "]
            }
            part {
                if {[llength $argv] != 6} {
                    error "usage: tclsh char/char.tcl part CELL CORNER PART OUT NETLIST"
                }
                lassign $argv - cell corner part out netlist
                set facts [char::prepare $cell $corner [list $netlist]]
                set result [char::measure_part $facts $corner $part [file join [file dirname $out] $part.runs]]
                sim::spit $out [list $part $result]\n
            }
            fragment {
                if {[llength $argv] != 6} {
                    error "usage: tclsh char/char.tcl fragment CELL CORNER FOLDER LEF NETLIST"
                }
                lassign $argv - cell corner folder lef netlist
                set facts [char::prepare $cell $corner [list $netlist]]
                lassign [::ibrel::lef::read $lef] - size
                lassign $size width height
                puts [char::lib_cell $facts [char::read_parts $facts $folder] [expr {$width * $height}]]
            }
            merge {
                if {[llength $argv] < 4} {
                    error "usage: tclsh char/char.tcl merge CORNER OUT FRAGMENT..."
                }
                lassign $argv - corner out
                set cells [lmap path [lrange $argv 3 end] {string trimright [sim::slurp $path] \n}]
                sim::spit $out [char::lib_library $corner $cells]
            }
            default {
                error "usage: tclsh char/char.tcl parts|part|fragment|merge ..."
            }
        }
    } message]} {
        puts stderr "char: $message"
        exit 1
    }
}
