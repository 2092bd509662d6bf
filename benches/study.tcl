# Topology study bench. It judges the candidate circuits of the next cells
# beside their kit twins on schematic netlists, and picks one for each study.

source [file join [file dirname [file normalize [info script]]] energy.tcl]

namespace eval study {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # candidates in the order of the report, with their study
    variable candidates {
        lc_downsized lc
        lc_one_inverter lc
        lc_compressed lc
        lc_split lc
        lc_single_phase lc
        lc_conditional lc
        ibrel_edfrtp_1 enable
        en_latch_gated enable
        en_front_gated enable
    }
    variable twins {lc sky130_fd_sc_hd__dfbbp_1 enable sky130_fd_sc_hd__edfxtp_1}
    # the enable circuit that stays unless a clock-stopping one is kept
    variable present ibrel_edfrtp_1

    variable energy_corners {tt_025C_1v80 ss_100C_1v60}
    variable processes {tt ss ff sf fs}
    variable margin_processes {ss ff sf fs}
    variable supplies {1v60 1v95}
    variable temperatures {n40 100}

    # the kit's dfbbp_1 holds 40 transistors in 26 sites
    variable sites_per_transistor [expr {26.0 / 40}]

    variable activity 0.1
    variable slow_clock 1.5e-9
    variable samples 30
    variable seed 1
    variable sigmas 4.5

    # Every ratioed or charge-shared node. A ratio node is written through
    # a transmission gate against a keeper: OPEN lists the nodes brought out,
    # HOLD forces the keeper's input to the old state, and the write current
    # ratio compares the current into the forced node with the gate open
    # (DRIVE) and closed (ISOLATE). A trip node floats while its front is cut
    # off and takes charge from a shared node when D changes: the glitch
    # (PEAK or VALLEY) is compared with the level at which a ramp forced on
    # the node flips the latch output OUT.
    variable nodes {
        lc_downsized {
            m1_write1 {kind ratio open {m1 m2} force m1 hold {m2 1} drive {CLK 0 D 1} isolate {CLK 1}}
            m1_write0 {kind ratio open {m1 m2} force m1 hold {m2 0} drive {CLK 0 D 0} isolate {CLK 1}}
            s1_write1 {kind ratio open {s1 s2 m1} force s1 hold {s2 1 m1 0} drive {CLK 1} isolate {CLK 0}}
            s1_write0 {kind ratio open {s1 s2 m1} force s1 hold {s2 0 m1 1} drive {CLK 1} isolate {CLK 0}}
        }
        lc_compressed {
            x2 {kind trip open x2 glitch peak out mb out_sense fall
                stimulus {CLK {0 {1e-9 1}} D {0 {3e-9 1}}}}
            x1 {kind trip open x1 glitch peak out m out_sense fall
                stimulus {CLK {0 {1e-9 1}} D {1 {3e-9 0}}}}
            z2 {kind trip open z2 glitch valley out sqb out_sense rise
                stimulus {CLK {0 {0.5e-9 1 2e-9 0}} D {1 {3.5e-9 0}}}}
            z1 {kind trip open z1 glitch valley out sq out_sense rise
                stimulus {CLK {0 {0.5e-9 1 2e-9 0}} D {0 {3.5e-9 1}}}}
        }
    }
    # trip decks: glitch window, switch closing, forced ramp, in seconds
    variable trip_timing {window {2.9e-9 6.4e-9} close 6.5e-9 ramp {7e-9 12e-9} stop 12.5e-9}
}

proc study::kind {circuit} {
    variable candidates
    if {[dict exists $candidates $circuit]} {
        return [dict get $candidates $circuit]
    }
    foreach {kind twin} $study::twins {
        if {$twin eq $circuit} {
            return twin
        }
    }
    error "$circuit is neither a candidate nor a kit twin of the study"
}

proc study::twin {circuit} {
    dict get $study::twins [kind $circuit]
}

# every process, supply and temperature extreme, named as the kit's corners
proc study::conditions {{processes ""}} {
    if {$processes eq ""} {
        set processes $study::processes
    }
    set names {}
    foreach process $processes {
        foreach temp $study::temperatures {
            foreach supply $study::supplies {
                lappend names ${process}_${temp}C_$supply
            }
        }
    }
    return $names
}

proc study::transistors {netlist} {
    llength [regexp -all -inline -line -nocase {^x\S*\s.*sky130_fd_pr__\w*fet\w*} [sim::slurp $netlist]]
}

proc study::sites {transistors} {
    expr {int(ceil($transistors * $study::sites_per_transistor))}
}

# Energy and timing at one corner. A circuit that misses its function at
# the corner gives {miss TEXT} in place of figures.
proc study::measure {circuit corner folder netlists} {
    set result [function $circuit $corner [file join $folder function] $netlists]
    if {[lindex $result 0] ne "pass"} {
        return [list miss [lindex $result 1]]
    }
    set ports [energy::ports $circuit $netlists]
    set modes {d_low d_high d_toggling}
    if {"DE" in $ports} {
        lappend modes de_low de_low_static
    }
    try {
        set figures [energy::measure $circuit $netlists $corner $folder -modes $modes -setup 1 -hold 1 -settle 1]
    } trap {ENERGY CAPTURE} message {
        return [list miss $message]
    }
    dict set figures transistors [transistors [lindex $netlists 0]]
    return $figures
}

# Ideal function at sample times. EVENTS is {time pin level ...}. The state
# takes D at a rising CLK edge while DE is high and no asynchronous pin is
# low, RESET_B clears it and SET_B sets it, SET_B winning when both are low
# as in the kit's dfbbp_1.
proc study::model {ports firsts events samples} {
    set level $firsts
    set state x
    if {"RESET_B" in $ports && ![dict get $level RESET_B]} {
        set state 0
    }
    if {"SET_B" in $ports && ![dict get $level SET_B]} {
        set state 1
    }
    set order [lsort -real -index 0 [lmap {time pin value} $events {list $time $pin $value}]]
    set expected {}
    set index 0
    foreach time [lsort -real $samples] {
        while {$index < [llength $order] && [lindex $order $index 0] <= $time} {
            lassign [lindex $order $index] - pin value
            set before [dict get $level $pin]
            dict set level $pin $value
            if {$pin eq "CLK" && !$before && $value
                    && !("RESET_B" in $ports && ![dict get $level RESET_B])
                    && !("SET_B" in $ports && ![dict get $level SET_B])
                    && (!("DE" in $ports) || [dict get $level DE])} {
                set state [dict get $level D]
            }
            if {"RESET_B" in $ports && ![dict get $level RESET_B]} {
                set state 0
            }
            if {"SET_B" in $ports && ![dict get $level SET_B]} {
                set state 1
            }
            incr index
        }
        if {$state eq "x"} {
            error "the sequence leaves the state unknown at [format %.1f [expr {$time * 1e9}]] ns"
        }
        lappend expected $time $state
    }
    return $expected
}

# Async sequence: each pin asserted and released once with CLK high and once
# across a rising edge, then both together and released in both orders.
proc study::async_sequence {ports} {
    set ns 1e-9
    set events {}
    for {set k 0} {$k < 10} {incr k} {
        lappend events [expr {(10 * $k + 2) * $ns}] CLK 1 [expr {(10 * $k + 7) * $ns}] CLK 0
    }
    set data {1 1 1 1 0 0 0 0 0 1}
    set previous [lindex $data 0]
    for {set k 1} {$k < 10} {incr k} {
        if {[lindex $data $k] != $previous} {
            lappend events [expr {(10 * $k - 2) * $ns}] D [lindex $data $k]
            set previous [lindex $data $k]
        }
    }
    set firsts [dict create CLK 0 D [lindex $data 0] DE 1 RESET_B 0 SET_B 1]
    lappend events [expr {1 * $ns}] RESET_B 1
    foreach {low high} {11 13 24.5 31} {
        lappend events [expr {$low * $ns}] RESET_B 0 [expr {$high * $ns}] RESET_B 1
    }
    set samples {1.5 4.3 11.9 14 24.3 26.5 31.8 34.3 44.3}
    if {"SET_B" in $ports} {
        foreach {low high} {51 53 64.5 71} {
            lappend events [expr {$low * $ns}] SET_B 0 [expr {$high * $ns}] SET_B 1
        }
        # both low, RESET_B released first, then SET_B first
        lappend events 75e-9 RESET_B 0 75e-9 SET_B 0 78e-9 RESET_B 1 79e-9 SET_B 1
        lappend events 85e-9 RESET_B 0 85e-9 SET_B 0 88e-9 SET_B 1 89e-9 RESET_B 1
        lappend samples 51.9 54 64.3 66.5 71.8 74.3 76.5 78.5 79.8 84.3 86.5 88.7 94.3
    } else {
        lappend samples 54 64.3 74.3 84.3 94.3
    }
    set samples [lmap value $samples {expr {$value * $ns}}]
    dict create firsts $firsts events $events samples $samples stop 96e-9 clock_slew $energy::slew
}

# Race-through with a slow clock: D changes in the middle of every high
# phase, and Q must keep the captured level past the falling edge.
proc study::race_sequence {ports} {
    set ns 1e-9
    set data {1 0 1 0}
    set events {}
    set firsts [dict create CLK 0 D 1 DE 1 RESET_B 1 SET_B 1]
    set samples {}
    foreach k {0 1 2 3} {
        set edge [expr {(20 * $k + 5) * $ns}]
        lappend events $edge CLK 1 [expr {$edge + 10 * $ns}] CLK 0
        lappend events [expr {$edge + 5 * $ns}] D [expr {1 - [lindex $data $k]}]
        lappend samples [expr {$edge + 4.5 * $ns}] [expr {$edge + 18.5 * $ns}]
    }
    if {"RESET_B" in $ports} {
        dict set firsts RESET_B 0
        lappend events 1e-9 RESET_B 1
    }
    dict create firsts $firsts events $events samples $samples stop 85e-9 clock_slew $study::slow_clock
}

# deck and expected samples for a sequence
proc study::sequence_deck {circuit ports netlists header vdd corner title sequence} {
    dict with sequence {}
    set expected [model $ports $firsts $events $samples]
    set sources {}
    foreach port $ports {
        if {$port ni $energy::inputs} {
            continue
        }
        set pin_events {}
        foreach {time pin value} $events {
            if {$pin eq $port} {
                lappend pin_events $time $value
            }
        }
        set slew [expr {$port eq "CLK" ? $clock_slew : $energy::slew}]
        lappend sources "v[sim::node $port] [sim::node $port] 0 [sim::pwl [dict get $firsts $port] $pin_events $vdd $slew]"
    }
    set measures {}
    set k 0
    foreach {time state} $expected {
        incr k
        lappend measures ".meas tran q_$k find v(q) at=[sim::number $time]"
        if {"Q_N" in $ports} {
            lappend measures ".meas tran qn_$k find v(q_n) at=[sim::number $time]"
        }
    }
    set deck [energy::deck $circuit $ports $netlists $header $corner $title $energy::slew $energy::load \
        $sources $stop 1e-10 $measures]
    list $deck $expected
}

# the first sample that misses the model, or "" where all agree
proc study::sequence_miss {values expected ports vdd} {
    set k 0
    foreach {time state} $expected {
        incr k
        foreach output {Q Q_N} name [list q_$k qn_$k] {
            if {$output ni $ports} {
                continue
            }
            set want [expr {$output eq "Q" ? $state : 1 - $state}]
            if {![dict exists $values $name]} {
                error "measure $name is missing"
            }
            set value [dict get $values $name]
            if {$want ? $value < 0.9 * $vdd : $value > 0.1 * $vdd} {
                return [format "%s is %.3f V at %.1f ns where %d is expected" $output $value \
                    [expr {$time * 1e9}] $want]
            }
        }
    }
    return ""
}

proc study::run_sequence {circuit ports netlists header vdd corner title sequence folder} {
    lassign [sequence_deck $circuit $ports $netlists $header $vdd $corner $title $sequence] deck expected
    set output [sim::ngspice $folder $title $deck]
    sequence_miss [sim::measures $output [sim::asked $deck]] $expected $ports $vdd
}

# Function at one condition: the energy bench's toggling and disabled modes,
# whose every edge is checked, and the async sequence. A miss is a result,
# and a simulator failure is an error.
proc study::function {circuit condition folder netlists} {
    set header [sim::header $condition]
    set vdd [sim::supply $header]
    set ports [energy::ports $circuit $netlists]
    set energy::settle 1
    set modes [expr {"DE" in $ports ? {d_toggling de_low} : {d_toggling}}]
    foreach mode $modes {
        lassign [energy::energy_deck $circuit $ports $netlists $header $vdd $condition $mode \
            $energy::slew $energy::load] deck facts
        set output [sim::ngspice $folder $mode $deck]
        set asked [sim::asked $deck]
        set values [sim::measures $output $asked [lsearch -all -inline $asked tcq_*]]
        if {[catch {energy::check_function $values $facts} message]} {
            return [list fail $message]
        }
    }
    if {"RESET_B" ni $ports && "SET_B" ni $ports} {
        return pass
    }
    set miss [run_sequence $circuit $ports $netlists $header $vdd $condition async [async_sequence $ports] $folder]
    if {$miss ne ""} {
        return [list fail "async sequence: $miss"]
    }
    return pass
}

# hold of D with the slow clock, and the race-through sequence
proc study::slow {circuit condition folder netlists} {
    set header [sim::header $condition]
    set vdd [sim::supply $header]
    set ports [energy::ports $circuit $netlists]
    set energy::settle 1
    set result [dict create]
    foreach sense {rise fall} {
        try {
            dict set result hold_$sense [expr {1e12 * [energy::hold_search $circuit $ports $netlists $header $vdd \
                $condition $sense $energy::slew $folder $study::slow_clock]}]
        } trap {ENERGY CAPTURE} message {
            dict set result hold_$sense fail
            dict set result hold_${sense}_miss $message
        }
    }
    set miss [run_sequence $circuit $ports $netlists $header $vdd $condition race [race_sequence $ports] $folder]
    dict set result race [expr {$miss eq "" ? "pass" : "fail"}]
    dict set result race_miss $miss
    return $result
}

# the candidate's subcircuit with the listed internal nodes brought out as ports
proc study::opened {circuit netlist nodes} {
    set text [regsub -all {\n\+} [sim::slurp $netlist] " "]
    set pattern "(?n)^\\.subckt\\s+$circuit\\s+(\[^\\n\]*)\$"
    if {![regexp -nocase $pattern $text - ports]} {
        error "no .subckt $circuit in $netlist"
    }
    foreach node $nodes {
        if {![regexp -nocase "\\s$node\\s" $text]} {
            error "$circuit has no node $node"
        }
    }
    regsub -nocase $pattern $text ".subckt ${circuit}_open \\1 $nodes"
}

proc study::mismatch_header {condition} {
    set header [sim::header $condition]
    set header [string map {MC_MM_SWITCH=0 MC_MM_SWITCH=1} $header]
    regsub -line {^\.option seed=\d+$} $header ".option seed=$study::seed"
}

# one deck with a sample per instance, and its measure names
proc study::margin_deck {circuit node condition netlist} {
    variable samples
    set definition [dict get $study::nodes $circuit $node]
    set header [mismatch_header $condition]
    set vdd [sim::supply $header]
    set ports [energy::ports $circuit [list $netlist]]
    set open [dict get $definition open]
    set lines [list "* margin of $circuit node $node at $condition, $samples samples" $header \
        [opened $circuit $netlist $open] \
        "vvpwr vpwr 0 {vdd}" "vvgnd vgnd 0 0"]
    set kind [dict get $definition kind]
    if {$kind eq "ratio"} {
        set levels [dict merge {CLK 0 D 0 DE 1 RESET_B 1 SET_B 1} [dict get $definition drive]]
        foreach port $ports {
            if {$port in $energy::inputs} {
                lappend lines "v[sim::node $port] [sim::node $port] 0 dc [expr {[dict get $levels $port] * $vdd}]"
            }
        }
    } else {
        set stimulus [dict merge {D {0 {}} DE {1 {}} RESET_B {1 {}} SET_B {1 {}}} [dict get $definition stimulus]]
        foreach port $ports {
            if {$port in $energy::inputs} {
                lassign [dict get $stimulus $port] first events
                lappend lines "v[sim::node $port] [sim::node $port] 0 [sim::pwl $first $events $vdd $energy::slew]"
            }
        }
        dict with study::trip_timing {}
        lassign $ramp ramp_start ramp_stop
        set from [expr {[dict get $definition glitch] eq "peak" ? 0 : 1}]
        lappend lines \
            "vforce force 0 pwl(0 [expr {$from * $vdd}] [sim::number $ramp_start] [expr {$from * $vdd}] [sim::number $ramp_stop] [expr {(1 - $from) * $vdd}])" \
            "vclose close 0 pwl(0 0 [sim::number $close] 0 [sim::number [expr {$close + 1e-10}]] 1)" \
            ".model forcing sw vt=0.5 vh=0.1 ron=10 roff=1e13"
    }
    set names {}
    set control {}
    for {set k 1} {$k <= $samples} {incr k} {
        # inputs are shared, outputs are each instance's own
        set pins [lmap port $ports {
            expr {$port in {VGND VNB} ? 0 : $port in {VPWR VPB} ? "vpwr"
                : $port in $energy::inputs ? [sim::node $port] : "[sim::node $port]_$k"}
        }]
        lappend lines "x$k $pins [lmap node $open {format %s_%d $node $k}] ${circuit}_open"
        foreach port {Q Q_N} {
            if {$port in $ports} {
                lappend lines "c[sim::node $port]_$k [sim::node $port]_$k 0 {$energy::load}"
            }
        }
        if {$kind eq "ratio"} {
            set force [dict get $definition force]
            lappend lines "vf_$k ${force}_$k 0 dc {vdd/2}"
            dict for {held level} [dict get $definition hold] {
                lappend lines "vh_${held}_$k ${held}_$k 0 dc [expr {$level * $vdd}]"
            }
            lappend names drive_$k isolate_$k
        } else {
            set forced [lindex $open 0]
            lappend lines "s$k ${forced}_$k force close 0 forcing"
            set glitch [dict get $definition glitch]
            set out v(x$k.[dict get $definition out])
            lappend control \
                ".meas tran glitch_$k [expr {$glitch eq "peak" ? "max" : "min"}] v(${forced}_$k) from=[sim::number [lindex $window 0]] to=[sim::number [lindex $window 1]]" \
                ".meas tran out_$k find $out at=[sim::number $ramp_start]" \
                ".meas tran trip_$k find v(${forced}_$k) when $out='vdd/2' [dict get $definition out_sense]=1 td=[sim::number $ramp_start]"
            lappend names glitch_$k out_$k trip_$k
        }
    }
    if {$kind eq "ratio"} {
        # Is is the current that the forcing source delivers into the node.
        lappend lines ".control" "op"
        for {set k 1} {$k <= $samples} {incr k} {
            lappend lines "let drive_$k = -i(vf_$k)" "echo drive_$k = \$&drive_$k"
        }
        dict for {port level} [dict get $definition isolate] {
            lappend lines "alter v[sim::node $port] = [expr {$level * $vdd}]"
        }
        lappend lines "op"
        for {set k 1} {$k <= $samples} {incr k} {
            lappend lines "let isolate_$k = -i(vf_$k)" "echo isolate_$k = \$&isolate_$k"
        }
        lappend lines ".endc"
    } else {
        dict with study::trip_timing {}
        lappend lines ".tran 1e-12 [sim::number $stop] 0 5e-11" {*}$control
    }
    lappend lines .end
    list [join $lines \n] $names
}

# Sample margins of one deck's measures. A ratio node gives its write
# current ratio less one: the current into the forced node with the gate
# closed is the keeper's, and the gate adds the rest when open. A trip node
# gives the distance of its glitch from the trip level on the side that keeps
# the state, and a sample whose latch the glitch already flipped gives minus
# half the supply.
proc study::sample_margins {values names kind glitch vdd} {
    foreach name $names {
        if {![dict exists $values $name] && ![string match trip_* $name]} {
            error "measure $name is missing"
        }
    }
    set margins {}
    if {$kind eq "ratio"} {
        foreach {drive isolate} $names {
            set keeper [dict get $values $isolate]
            if {$keeper == 0} {
                error "$isolate is zero, so the node has no keeper current to compare"
            }
            lappend margins [expr {([dict get $values $isolate] - [dict get $values $drive]) / $keeper - 1}]
        }
        return $margins
    }
    foreach {glitch_name out_name trip_name} $names {
        set level [dict get $values $glitch_name]
        set out [dict get $values $out_name]
        set flipped [expr {$glitch eq "peak" ? $out < $vdd / 2 : $out > $vdd / 2}]
        if {$flipped} {
            lappend margins [expr {-$vdd / 2}]
            continue
        }
        if {![dict exists $values $trip_name]} {
            error "$trip_name is missing, so the forced ramp never flipped the latch"
        }
        set trip [dict get $values $trip_name]
        lappend margins [expr {$glitch eq "peak" ? $trip - $level : $level - $trip}]
    }
    return $margins
}

proc study::margin {circuit node condition folder netlist} {
    set definition [dict get $study::nodes $circuit $node]
    lassign [margin_deck $circuit $node $condition $netlist] deck names
    set output [sim::ngspice $folder ${node}_$condition $deck]
    set glitch [expr {[dict exists $definition glitch] ? [dict get $definition glitch] : ""}]
    set vdd [sim::supply $deck]
    set values [sim::measures $output $names [lsearch -all -inline $names trip_*]]
    sample_margins $values $names [dict get $definition kind] $glitch $vdd
}

# sample log: a header line and one line per sample
proc study::write_samples {circuit node condition margins} {
    set lines [list "margin $circuit $node $condition"]
    set k 0
    foreach value $margins {
        lappend lines [format "sample %d %.6g" [incr k] $value]
    }
    join $lines \n
}

proc study::read_samples {path} {
    set lines [split [string trim [sim::slurp $path]] \n]
    if {![regexp {^margin (\S+) (\S+) (\S+)$} [lindex $lines 0] - circuit node condition]} {
        error "$path: no margin header line"
    }
    set values {}
    set k 0
    foreach line [lrange $lines 1 end] {
        incr k
        if {![regexp {^sample (\d+) (\S+)$} $line - index value] || $index != $k
                || ![string is double -strict $value]} {
            error "$path: unparsed line '$line'"
        }
        lappend values $value
    }
    if {[llength $values] != $study::samples} {
        error "$path holds [llength $values] samples, not $study::samples"
    }
    dict create circuit $circuit node $node condition $condition values $values
}

# mean less the study's sigmas times the sample standard deviation
proc study::statistic {values} {
    set count [llength $values]
    if {$count < 2} {
        error "a margin needs at least two samples"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / ($count - 1))}]
    dict create mean $mean sigma $sigma margin [expr {$mean - $study::sigmas * $sigma}]
}

# the least of {key value ...}, and its key
proc study::least {values} {
    set least ""
    foreach {key value} $values {
        if {$least eq "" || $value < [lindex $least 1]} {
            set least [list $key $value]
        }
    }
    if {$least eq ""} {
        error "no values to pick the least of"
    }
    return $least
}

# A candidate is kept only where every margin stays above zero.
proc study::margins_hold {least_margin} {
    expr {$least_margin eq "" || $least_margin > 0}
}

# verdict on one candidate: {kept reasons}, one reason for each kind of miss
proc study::verdict {function slow twin_slow least_margin} {
    set reasons {}
    set misses {}
    foreach {condition result} $function {
        if {[lindex $result 0] ne "pass"} {
            lappend misses "$condition: [lindex $result 1]"
        }
    }
    if {[llength $misses]} {
        lappend reasons "misses its function at [llength $misses] of [expr {[llength $function] / 2}]\
            conditions, first at [lindex $misses 0]"
    }
    set races {}
    set failures {}
    set longer {}
    foreach {condition figures} $slow {
        if {[dict get $figures race] ne "pass"} {
            lappend races "$condition: [dict get $figures race_miss]"
        }
        foreach sense {rise fall} {
            set ours [dict get $figures hold_$sense]
            set theirs [dict get $twin_slow $condition hold_$sense]
            if {$theirs eq "fail"} {
                error "the kit twin has no hold of D at $condition to compare with"
            }
            if {$ours eq "fail"} {
                lappend failures "$condition: [dict get $figures hold_${sense}_miss]"
            } elseif {$ours > $theirs} {
                lappend longer [list [expr {$ours - $theirs}] $ours $theirs $condition \
                    [expr {$sense eq "rise" ? "rising" : "falling"}]]
            }
        }
    }
    set count [expr {[llength $slow] / 2}]
    if {[llength $races]} {
        lappend reasons "races through with a 1.5 ns clock at [llength $races] of $count ff conditions,\
            first at [lindex $races 0]"
    }
    if {[llength $failures]} {
        lappend reasons "has no hold with a 1.5 ns clock in [llength $failures] of [expr {2 * $count}] searches\
            at ff, first at [lindex $failures 0]"
    }
    if {[llength $longer]} {
        lassign [lindex [lsort -real -decreasing -index 0 $longer] 0] excess ours theirs condition sense
        lappend reasons [format "holds longer than the kit twin with a 1.5 ns clock in %d of %d searches at ff,\
            worst with D %s at %s, %.0f ps against %.0f ps" [llength $longer] [expr {2 * $count}] $sense \
            $condition $ours $theirs]
    }
    if {![margins_hold $least_margin]} {
        lappend reasons [format "least margin %.3g" $least_margin]
    }
    list [expr {[llength $reasons] == 0}] $reasons
}

# the kept candidate with the least worst-corner ratio, or "" where none is kept
proc study::choose {ratios kept} {
    set scores {}
    foreach candidate $kept {
        lappend scores $candidate [dict get $ratios $candidate]
    }
    if {[llength $scores] == 0} {
        return ""
    }
    lindex [least $scores] 0
}


# "name = value" lines of a function or slow-clock result
proc study::read_result {path} {
    set result [dict create]
    foreach line [split [string trim [sim::slurp $path]] \n] {
        if {![regexp {^(\w+) = (.*)$} $line - name value]} {
            error "$path: unparsed line '$line'"
        }
        dict set result $name $value
    }
    return $result
}

proc study::read_function {path} {
    set result [read_result $path]
    if {![dict exists $result function] || [dict get $result function] ni {pass fail}} {
        error "$path: no function = pass or fail line"
    }
    if {[dict get $result function] eq "fail" && ![dict exists $result miss]} {
        error "$path: a failed function run names no miss"
    }
    list [dict get $result function] [expr {[dict exists $result miss] ? [dict get $result miss] : ""}]
}

proc study::read_slow {path} {
    set result [read_result $path]
    foreach name {hold_rise hold_fall race} {
        if {![dict exists $result $name]} {
            error "$path: no $name line"
        }
    }
    foreach name {hold_rise hold_fall} {
        set value [dict get $result $name]
        if {$value eq "fail" ? ![dict exists $result ${name}_miss] : ![string is double -strict $value]} {
            error "$path: $name is neither a number nor a failure with its miss"
        }
    }
    if {[dict get $result race] ni {pass fail}} {
        error "$path: race is neither pass nor fail"
    }
    if {![dict exists $result miss]} {
        dict set result miss ""
    }
    dict set result race_miss [dict get $result miss]
    return $result
}

# figures compared between a candidate and its twin, from energy figures
proc study::summary {figures} {
    foreach name {total_clock internal_d_low internal_d_high internal_d_toggling tcq_rise tcq_fall
            setup_rise setup_fall hold_rise hold_fall transistors} {
        if {![dict exists $figures $name]} {
            error "figure $name is missing"
        }
    }
    dict with figures {}
    set static [expr {max($internal_d_low, $internal_d_high)}]
    set summary [dict create total $total_clock \
        activity [expr {(1 - $study::activity) * $static + $study::activity * $internal_d_toggling}] \
        toggling $internal_d_toggling \
        tcq [expr {max($tcq_rise, $tcq_fall)}] \
        window [expr {max($setup_rise + $hold_fall, $setup_fall + $hold_rise)}] \
        transistors $transistors sites [sites $transistors]]
    if {[dict exists $figures total_clock_de_low]} {
        dict set summary disabled [dict get $figures total_clock_de_low]
        dict set summary disabled_toggling [dict get $figures internal_de_low]
    }
    return $summary
}

# everything the report needs, read from the run folders
proc study::collect {folder} {
    set data [dict create]
    foreach path [glob -nocomplain -directory [file join $folder energy] */*/figures.txt] {
        set corner [file tail [file dirname $path]]
        set circuit [file tail [file dirname [file dirname $path]]]
        if {[regexp {^miss = (.+)$} [string trim [sim::slurp $path]] - miss]} {
            dict set data energy $circuit $corner [dict create miss $miss]
        } else {
            dict set data energy $circuit $corner [summary [energy::read_figures $path]]
        }
    }
    foreach path [glob -nocomplain -directory [file join $folder function] */*/result.txt] {
        set condition [file tail [file dirname $path]]
        set circuit [file tail [file dirname [file dirname $path]]]
        dict set data function $circuit $condition [read_function $path]
    }
    foreach path [glob -nocomplain -directory [file join $folder slow] */*/result.txt] {
        set condition [file tail [file dirname $path]]
        set circuit [file tail [file dirname [file dirname $path]]]
        dict set data slow $circuit $condition [read_slow $path]
    }
    foreach path [glob -nocomplain -directory [file join $folder margin] */*/*/samples.txt] {
        set samples [read_samples $path]
        dict with samples {}
        dict set data margin $circuit $node $condition [statistic $values]
    }
    # every expected result must be there
    foreach {circuit kind} $study::candidates {
        set twin [twin $circuit]
        foreach name [list $circuit $twin] {
            foreach corner $study::energy_corners {
                if {![dict exists $data energy $name $corner]} {
                    error "no energy figures for $name at $corner"
                }
            }
            foreach condition [conditions] {
                if {![dict exists $data function $name $condition]} {
                    error "no function result for $name at $condition"
                }
            }
            foreach condition [conditions ff] {
                if {![dict exists $data slow $name $condition]} {
                    error "no slow-clock result for $name at $condition"
                }
            }
        }
        if {[dict exists $study::nodes $circuit]} {
            foreach node [dict keys [dict get $study::nodes $circuit]] {
                foreach condition [conditions $study::margin_processes] {
                    if {![dict exists $data margin $circuit $node $condition]} {
                        error "no margin samples for $circuit node $node at $condition"
                    }
                }
            }
        }
    }
    return $data
}

# the least margin of a candidate over its nodes and conditions:
# {node condition statistic}, or "" where it has no ratioed or shared node
proc study::least_margin {data circuit} {
    if {![dict exists $data margin $circuit]} {
        return ""
    }
    set values {}
    dict for {node conditions} [dict get $data margin $circuit] {
        dict for {condition statistic} $conditions {
            lappend values [list $node $condition] [dict get $statistic margin]
        }
    }
    lassign [least $values] key value
    list {*}$key [dict get $data margin $circuit {*}$key]
}

# worst-corner ratio of one summary figure against the twin
proc study::ratio {data circuit name} {
    set twin [twin $circuit]
    set values {}
    foreach corner $study::energy_corners {
        lappend values $corner [expr {[dict get $data energy $circuit $corner $name] \
            / [dict get $data energy $twin $corner $name]}]
    }
    energy::worst $values
}

# Verdicts and choices: {circuit {kept reasons}} and {study choice}. A
# clock-stopping enable candidate must also spend less than edfxtp_1 with DE
# high, and where none is kept the present enable circuit stays.
proc study::decide {data} {
    set verdicts [dict create]
    set ratios [dict create lc {} enable {}]
    foreach {circuit kind} $study::candidates {
        set twin [twin $circuit]
        set slow {}
        foreach condition [conditions ff] {
            lappend slow $condition [dict get $data slow $circuit $condition]
        }
        set least [least_margin $data $circuit]
        set margin [expr {$least eq "" ? "" : [dict get [lindex $least 2] margin]}]
        lassign [verdict [dict get $data function $circuit] $slow [dict get $data slow $twin] $margin] kept reasons
        set misses {}
        foreach corner $study::energy_corners {
            if {[dict exists $data energy $circuit $corner miss]} {
                lappend misses $corner
            }
        }
        if {[llength $misses]} {
            lappend reasons "no energy figures, as it misses its function on the bench at [join $misses { and }]"
            dict set verdicts $circuit [list 0 $reasons]
            continue
        }
        set sites [dict get $data energy $circuit tt_025C_1v80 sites]
        if {$sites > 29} {
            set kept 0
            lappend reasons "about $sites sites, over the 29 that the tap pattern leaves"
        }
        lassign [ratio $data $circuit total] corner total
        if {$kind eq "lc"} {
            lassign [ratio $data $circuit toggling] toggling_corner toggling
            if {[energy::outside_lc_bound $total $toggling]} {
                set kept 0
                lappend reasons [format "total clock energy %.2f and D toggling %.2f of dfbbp_1's, outside the lc bound" \
                    $total $toggling]
            }
            dict set ratios lc $circuit $total
        } elseif {$circuit ne $study::present} {
            if {$total >= 1.0} {
                set kept 0
                lappend reasons [format "total clock energy with DE high %.2f of edfxtp_1's, not below it" $total]
            }
            lassign [ratio $data $circuit disabled] - disabled
            dict set ratios enable $circuit $disabled
        }
        dict set verdicts $circuit [list $kept $reasons]
    }
    set choices [dict create]
    foreach kind {lc enable} {
        set kept {}
        dict for {circuit verdict} $verdicts {
            if {[dict get $study::candidates $circuit] eq $kind && [lindex $verdict 0]
                    && [dict exists $ratios $kind $circuit]} {
                lappend kept $circuit
            }
        }
        set choice [choose [dict get $ratios $kind] $kept]
        if {$kind eq "enable" && $choice eq ""} {
            set choice $study::present
        }
        dict set choices $kind $choice
    }
    list $verdicts $choices
}

# reStructuredText tables of the study, from the run folders
proc study::report {data command commit} {
    lassign [decide $data] verdicts choices
    set text [list \
        ".. Generated by benches/study.tcl report; edit the generator, not this file." "" \
        "This page was made by \`\`$command\`\` on commit $commit." ""]
    foreach corner $study::energy_corners {
        lappend text "Energy and timing at $corner" [string repeat - [string length "Energy and timing at $corner"]] ""
        set rows {}
        foreach circuit [concat [dict keys $study::candidates] [dict values $study::twins]] {
            set figures [dict get $data energy $circuit $corner]
            if {[dict exists $figures miss]} {
                lappend rows [list [energy::short $circuit] {*}[lrepeat 11 -]]
                continue
            }
            set twin [expr {[dict exists $study::candidates $circuit] ? [twin $circuit] : $circuit}]
            set theirs [dict get $data energy $twin $corner]
            set row [list [energy::short $circuit] [format %.0f [dict get $figures transistors]] [dict get $figures sites]]
            lappend row [format %.1f [dict get $figures total]] \
                [format %.2f [expr {[dict get $figures total] / [dict get $theirs total]}]] \
                [format %.1f [dict get $figures activity]] [format %.1f [dict get $figures toggling]] \
                [format %.2f [expr {[dict get $figures toggling] / [dict get $theirs toggling]}]]
            if {[dict exists $figures disabled]} {
                lappend row [format %.1f [dict get $figures disabled]] \
                    [format %.2f [expr {[dict get $figures disabled] / [dict get $theirs disabled]}]]
            } else {
                lappend row - -
            }
            lappend row [format %.0f [dict get $figures tcq]] [format %.0f [dict get $figures window]]
            lappend rows $row
        }
        lappend text [sim::table {circuit transistors sites {total clock fJ} {ratio} {internal 10% fJ} \
            {internal 100% fJ} {ratio} {DE low fJ} {ratio} {clock to Q ps} {setup plus hold ps}} $rows] ""
    }
    lappend text "Function" -------- ""
    set rows {}
    foreach circuit [concat [dict keys $study::candidates] [dict values $study::twins]] {
        set passed 0
        set first ""
        foreach condition [conditions] {
            lassign [dict get $data function $circuit $condition] result miss
            if {$result eq "pass"} {
                incr passed
            } elseif {$first eq ""} {
                set first "$condition: $miss"
            }
        }
        lappend rows [list [energy::short $circuit] "$passed of [llength [conditions]]" [expr {$first eq "" ? "-" : $first}]]
    }
    lappend text [sim::table {circuit passed {first miss}} $rows] ""
    lappend text "Slow clock at ff" ---------------- ""
    set rows {}
    foreach circuit [concat [dict keys $study::candidates] [dict values $study::twins]] {
        foreach condition [conditions ff] {
            set slow [dict get $data slow $circuit $condition]
            set holds [lmap sense {rise fall} {
                set hold [dict get $slow hold_$sense]
                expr {$hold eq "fail" ? "fail" : [format %.0f $hold]}
            }]
            lappend rows [list [energy::short $circuit] $condition {*}$holds [dict get $slow race]]
        }
    }
    lappend text [sim::table {circuit condition {hold D rising ps} {hold D falling ps} race-through} $rows] ""
    lappend text "Margins" ------- ""
    set rows {}
    dict for {circuit nodes} [expr {[dict exists $data margin] ? [dict get $data margin] : {}}] {
        dict for {node conditions} $nodes {
            set values {}
            dict for {condition statistic} $conditions {
                lappend values $condition [dict get $statistic margin]
            }
            lassign [least $values] condition
            set statistic [dict get $conditions $condition]
            lappend rows [list $circuit $node $condition [format %.3g [dict get $statistic mean]] \
                [format %.3g [dict get $statistic sigma]] [format %.3g [dict get $statistic margin]]]
        }
    }
    lappend text [sim::table {circuit node {least at} mean sigma {mean less 4.5 sigma}} $rows] ""
    lappend text "Verdicts" -------- ""
    set rows {}
    dict for {circuit verdict} $verdicts {
        lassign $verdict kept reasons
        set word [expr {$circuit eq $study::present ? "present circuit" : $kept ? "kept" : "rejected"}]
        lappend rows [list $circuit $word [expr {[llength $reasons] ? [join $reasons "; "] : "-"}]]
    }
    lappend text [sim::table {candidate verdict reasons} $rows] ""
    dict for {kind choice} $choices {
        lappend text "Choice for the $kind study: [expr {$choice eq "" ? "none kept" : $choice}]." ""
    }
    return "[string trimright [join $text \n]]\n"
}

proc study::listing {what} {
    switch -- $what {
        circuits {
            return [concat [dict keys $study::candidates] [lsort -unique [dict values $study::twins]]]
        }
        corners {
            return $study::energy_corners
        }
        conditions {
            return [conditions]
        }
        slow {
            return [conditions ff]
        }
        margins {
            set jobs {}
            dict for {circuit nodes} $study::nodes {
                foreach node [dict keys $nodes] {
                    foreach condition [conditions $study::margin_processes] {
                        lappend jobs $circuit/$node/$condition
                    }
                }
            }
            return $jobs
        }
    }
    error "nothing named $what to list"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set command [lindex $argv 0]
    if {[catch {
        switch -- $command {
            measure - function - slow {
                if {[llength $argv] < 5} {
                    error "usage: tclsh benches/study.tcl $command CIRCUIT CORNER FOLDER NETLIST..."
                }
                lassign $argv - circuit corner folder
                file mkdir $folder
                set netlists [lrange $argv 4 end]
                switch -- $command {
                    measure {
                        set figures [study::measure $circuit $corner $folder $netlists]
                        if {[dict exists $figures miss]} {
                            puts "miss = [dict get $figures miss]"
                        } else {
                            puts [energy::figure_lines $figures]
                        }
                    }
                    function {
                        set result [study::function $circuit $corner $folder $netlists]
                        puts "function = [lindex $result 0]"
                        if {[llength $result] > 1} {
                            puts "miss = [lindex $result 1]"
                        }
                    }
                    slow {
                        set result [study::slow $circuit $corner $folder $netlists]
                        foreach sense {rise fall} {
                            set hold [dict get $result hold_$sense]
                            puts "hold_$sense = [expr {$hold eq "fail" ? $hold : [format %.4f $hold]}]"
                            if {$hold eq "fail"} {
                                puts "hold_${sense}_miss = [dict get $result hold_${sense}_miss]"
                            }
                        }
                        puts "race = [dict get $result race]"
                        if {[dict get $result race_miss] ne ""} {
                            puts "miss = [dict get $result race_miss]"
                        }
                    }
                }
            }
            margin {
                if {[llength $argv] != 6} {
                    error "usage: tclsh benches/study.tcl margin CIRCUIT NODE CONDITION FOLDER NETLIST"
                }
                lassign $argv - circuit node condition folder netlist
                file mkdir $folder
                puts [study::write_samples $circuit $node $condition \
                    [study::margin $circuit $node $condition $folder $netlist]]
            }
            list {
                puts [study::listing [lindex $argv 1]]
            }
            report {
                if {[llength $argv] != 4} {
                    error "usage: tclsh benches/study.tcl report FOLDER OUT COMMAND"
                }
                lassign $argv - folder out command
                set commit [exec git -C $study::root rev-parse --short HEAD]
                if {[exec git -C $study::root status --porcelain --untracked-files=no] ne ""} {
                    append commit " with uncommitted changes"
                }
                set data [study::collect $folder]
                sim::spit $out [study::report $data $command $commit]
                lassign [study::decide $data] verdicts choices
                dict for {kind choice} $choices {
                    puts "choice  $kind [expr {$choice eq "" ? "none kept" : $choice}]"
                }
                puts "report   $out"
            }
            default {
                error "usage: tclsh benches/study.tcl measure|function|slow|margin|list|report ..."
            }
        }
    } message]} {
        puts stderr "study: $message"
        exit 1
    }
}
