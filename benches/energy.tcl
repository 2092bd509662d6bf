# Energy and timing bench. Every cell and the kit cells it replaces run on
# one footing, so that their clock energy, clock to Q and setup compare.

source [file join [file dirname [file dirname [file normalize [info script]]]] sim sim.tcl]

namespace eval energy {
    namespace path ::sim
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable template [file join $root benches energy_deck.sp]

    # timing of the stimulus, in seconds
    variable period 10e-9
    variable cycles 20
    variable window {4 20}
    variable clock_rise 2e-9
    variable clock_fall 7e-9
    variable data_change 4.5e-9
    variable sample 1e-9

    # the kit Liberty's middle transition index, 20% to 80%
    variable slew 0.1224745e-9
    variable load 5e-15

    variable inputs {CLK D DE RESET_B SET_B}
    variable supplies {VGND VNB VPB VPWR}
    variable outputs {Q Q_N}
    variable modes {d_low d_high d_toggling de_low}
    variable settle 0

    # setup search
    variable setup_reference 1.5e-9
    variable setup_early -0.3e-9
    variable setup_resolution 1e-12
    variable hold_early 0.2e-9
    variable pushout 0.1

    # Ibrel cells and the circuits a designer would use instead
    variable twins {
        ibrel_edfrtp_1 {sky130_fd_sc_hd__edfxtp_1 sky130_fd_sc_hd__dfrtp_1 kitonly_edfrtp}
        ibrel_edfbbp_1 {sky130_fd_sc_hd__edfxtp_1 sky130_fd_sc_hd__dfbbp_1 kitonly_edfbbp}
        ibrel_dfbbp_lc_1 {sky130_fd_sc_hd__dfbbp_1}
    }
    # kit cells that yosys puts in the kit-only registers
    variable kitonly_parts {sky130_fd_sc_hd__mux2_1 sky130_fd_sc_hd__nand2b_1}
}






# ports of a subcircuit, which the bench must be able to drive
proc energy::ports {cell netlists} {
    set ports [subckt_ports $cell $netlists]
    foreach port $ports {
        if {$port ni [concat $energy::inputs $energy::supplies $energy::outputs]} {
            error "$cell has port $port, which the bench cannot drive"
        }
    }
    foreach port {CLK D Q VPWR VGND} {
        if {$port ni $ports} {
            error "$cell has no $port port"
        }
    }
    return $ports
}

# levels captured at edge k
proc energy::data_level {mode k} {
    switch -- $mode {
        d_low - de_low_static {return 0}
        d_high {return 1}
        d_toggling - de_low {return [expr {$k % 2}]}
    }
    error "unknown mode $mode"
}

proc energy::enable_level {mode k} {
    expr {$mode in {de_low de_low_static} && $k >= 2 ? 0 : 1}
}

# Q after each edge, by the enable flop's function
proc energy::expected {mode} {
    variable cycles
    set q {}
    set state x
    for {set k 0} {$k < $cycles} {incr k} {
        if {[enable_level $mode $k]} {
            set state [data_level $mode $k]
        }
        if {$state eq "x"} {
            error "mode $mode leaves Q unknown after edge $k"
        }
        lappend q $state
    }
    return $q
}

# events {time level ...} at the 50% point of each ramp, with the first level
proc energy::waveform {pin mode} {
    variable period
    variable cycles
    switch -- $pin {
        CLK {
            set events {}
            for {set k 0} {$k < $cycles} {incr k} {
                lappend events [expr {$k * $period + $energy::clock_rise}] 1
                lappend events [expr {$k * $period + $energy::clock_fall}] 0
            }
            return [list 0 $events]
        }
        D - DE {
            set level [expr {$pin eq "D" ? "data_level" : "enable_level"}]
            set first [$level $mode 0]
            set previous $first
            set events {}
            # the level for edge k is set in the cycle before, and once more after the last edge
            for {set k 1} {$k <= $cycles} {incr k} {
                set value [$level $mode $k]
                if {$value != $previous} {
                    lappend events [expr {($k - 1) * $period + $energy::data_change}] $value
                    set previous $value
                }
            }
            return [list $first $events]
        }
        RESET_B {
            # With settle set, a reset pulse before the first edge gives
            # every circuit a known state, which a conditionally clocked
            # flop needs. Capture trials release it a quarter of the way to
            # edge A.
            return [expr {$energy::settle ? {0 {1e-9 1}} : {1 {}}}]
        }
        SET_B {
            return {1 {}}
        }
    }
    error "no waveform for pin $pin"
}



# spans in which the pin's driver is rising or high, clipped to a window
proc energy::high_spans {first events slew from to} {
    set half [expr {[ramp $slew] / 2}]
    set spans {}
    set start [expr {$first ? 0.0 : ""}]
    foreach {time value} $events {
        if {$value && $start eq ""} {
            set start [expr {$time - $half}]
        } elseif {!$value && $start ne ""} {
            lappend spans $start [expr {$time - $half}]
            set start ""
        }
    }
    if {$start ne ""} {
        lappend spans $start inf
    }
    set clipped {}
    foreach {start stop} $spans {
        set start [expr {max($start, $from)}]
        set stop [expr {min($stop, $to)}]
        if {$stop > $start} {
            lappend clipped $start $stop
        }
    }
    return $clipped
}





# deck and figure facts for one mode
proc energy::energy_deck {cell ports netlists header vdd corner mode slew load} {
    variable period
    variable cycles
    lassign $energy::window first_cycle last_cycle
    set from [expr {$first_cycle * $period}]
    set to [expr {$last_cycle * $period}]
    set stop [expr {($cycles + 1) * $period}]
    set sources {}
    set measures {}
    set spans {}
    foreach port $ports {
        if {$port ni $energy::inputs} {
            continue
        }
        lassign [waveform $port $mode] first events
        set name [node $port]
        lappend sources "v$name $name 0 [pwl $first $events $vdd $slew]"
        if {$port in {CLK D DE}} {
            lappend sources {*}[meter v$name]
            set index 0
            foreach {start end} [high_spans $first $events $slew $from $to] {
                lappend measures ".meas tran meter_${name}_${index}_start find v(meter_v$name) at=[number $start]"
                lappend measures ".meas tran meter_${name}_${index}_end find v(meter_v$name) at=[number $end]"
                incr index
            }
            dict set spans $port $index
        }
    }
    foreach supply {vpwr vpb} {
        lappend sources {*}[meter v$supply]
        lappend measures ".meas tran meter_${supply}_start find v(meter_v$supply) at=[number $from]"
        lappend measures ".meas tran meter_${supply}_end find v(meter_v$supply) at=[number $to]"
        lappend measures ".meas tran leak_$supply avg i(v$supply) from=[number [expr {$cycles * $period + 3e-9}]] to=[number $stop]"
    }
    for {set k 1} {$k <= $cycles} {incr k} {
        set at [number [expr {$k * $period + $energy::sample}]]
        lappend measures ".meas tran q_$k find v(q) at=$at"
        if {"Q_N" in $ports} {
            lappend measures ".meas tran qn_$k find v(q_n) at=$at"
        }
    }
    # clock to Q on the last rise and fall of Q in the window
    set expected [expected $mode]
    set edges {}
    for {set k [expr {$last_cycle - 1}]} {$k >= $first_cycle} {incr k -1} {
        set change [expr {[lindex $expected $k] - [lindex $expected $k-1]}]
        set sense [expr {$change > 0 ? "rise" : $change < 0 ? "fall" : ""}]
        if {$sense ne "" && ![dict exists $edges $sense]} {
            set edge [expr {$k * $period + $energy::clock_rise}]
            dict set edges $sense $edge
            lappend measures ".meas tran tcq_$sense trig at=[number $edge] targ v(q) val='vdd/2' $sense=1 td=[number $edge]"
        }
    }
    set deck [deck $cell $ports $netlists $header $corner $mode $slew $load $sources $stop 1e-10 $measures]
    set facts [dict create mode $mode vdd $vdd spans $spans edges $edges expected $expected \
        outputs [lsearch -all -inline -regexp $ports {^Q(_N)?$}] cycles [expr {$last_cycle - $first_cycle}] \
        seconds [expr {$to - $from}] load $load]
    list $deck $facts
}

# the deck template filled for one run of a cell
proc energy::deck {cell ports netlists header corner title slew load sources stop maxstep measures} {
    set nodes [lmap port $ports {expr {$port in {VGND VNB} ? 0 : [node $port]}}]
    string map [list \
        @CELL@ $cell @MODE@ $title @CORNER@ $corner @HEADER@ $header \
        @NETLISTS@ [join [lmap netlist $netlists {format ".include %s" [file normalize $netlist]}] \n] \
        @SLEW@ [number $slew] @LOAD@ [number $load] \
        @SOURCES@ [join $sources \n] @NODES@ $nodes \
        @STEP@ 1e-12 @STOP@ [number $stop] @MAXSTEP@ $maxstep \
        @MEASURES@ [join $measures \n]] [slurp $energy::template]
}




# Q and Q_N samples against the function
proc energy::check_function {values facts} {
    set vdd [dict get $facts vdd]
    set expected [dict get $facts expected]
    set k 0
    foreach state $expected {
        incr k
        foreach output [dict get $facts outputs] {
            set name [expr {$output eq "Q" ? "q_$k" : "qn_$k"}]
            set want [expr {$output eq "Q" ? $state : 1 - $state}]
            set value [dict get $values $name]
            if {$want ? $value < 0.9 * $vdd : $value > 0.1 * $vdd} {
                error "$output does not follow the function in mode [dict get $facts mode]:\
                    [format %.3f $value] V after edge [expr {$k - 1}] where $want is expected"
            }
        }
    }
}

# figures of one mode from its measures, in joules and seconds
proc energy::mode_figures {values facts} {
    check_function $values $facts
    set vdd [dict get $facts vdd]
    set cycles [dict get $facts cycles]
    set charge [dict create]
    dict for {port count} [dict get $facts spans] {
        set sum 0.0
        for {set index 0} {$index < $count} {incr index} {
            set sum [expr {$sum + [metered $values meter_[node $port]_$index]}]
        }
        dict set charge $port $sum
    }
    # Q rises in the window
    lassign $energy::window first_cycle last_cycle
    set expected [dict get $facts expected]
    set rises 0
    for {set k $first_cycle} {$k < $last_cycle} {incr k} {
        if {[lindex $expected $k] && ![lindex $expected $k-1]} {
            incr rises
        }
    }
    set supply [expr {$vdd * ([metered $values meter_vpwr] + [metered $values meter_vpb])}]
    set leakage [expr {-$vdd * ([dict get $values leak_vpwr] + [dict get $values leak_vpb])}]
    set load_energy [expr {$rises * [dict get $facts load] * $vdd * $vdd}]
    set internal [expr {($supply - $leakage * [dict get $facts seconds] - $load_energy) / $cycles}]
    set inputs 0.0
    foreach port {D DE} {
        if {[dict exists $charge $port]} {
            set inputs [expr {$inputs + $vdd * [dict get $charge $port] / $cycles}]
        }
    }
    set figures [dict create \
        raw [expr {$supply / $cycles}] \
        leakage $leakage \
        clock_pin [expr {$vdd * [dict get $charge CLK] / $cycles}] \
        inputs $inputs \
        internal [expr {$internal + ([dict get $facts mode] in {d_toggling de_low} ? $inputs : 0)}]]
    dict for {sense edge} [dict get $facts edges] {
        dict set figures tcq_$sense [dict get $values tcq_$sense]
    }
    return $figures
}

proc energy::run_mode {cell ports netlists header vdd corner mode slew load folder} {
    lassign [energy_deck $cell $ports $netlists $header $vdd $corner $mode $slew $load] deck facts
    set output [ngspice $folder $mode $deck]
    mode_figures [measures $output [asked $deck]] $facts
}

# Edge times of a capture trial. A setup trial keeps the 4 ns clock it has
# always had. A hold trial stretches its phases to the clock ramp, so that
# the slowest ramp still leaves the high phase to settle in.
proc energy::capture_timing {kind clock_slew} {
    # a settled run leaves 1 ns more for the reset pulse to recover
    set start [expr {$energy::settle ? 2e-9 : 1e-9}]
    if {$kind eq "setup"} {
        set timing {}
        foreach {name time} {edge_a 0 fall_a 2e-9 edge_b 4e-9 fall_b 6e-9 stop 7e-9} {
            lappend timing $name [expr {$start + $time}]
        }
        return [dict replace $timing load 0]
    }
    set ramp [ramp $clock_slew]
    set phase [expr {max(2e-9, 1e-9 + 2 * $ramp)}]
    set edge_a [expr {$start + $ramp}]
    set edge_b [expr {$edge_a + 2 * $phase}]
    dict create edge_a $edge_a fall_a [expr {$edge_a + $phase}] edge_b $edge_b \
        fall_b [expr {$edge_b + $phase}] stop [expr {$edge_b + $phase - $ramp / 2 - 0.1e-9}] \
        load [expr {$edge_a + 1.5 * $phase}]
}

# Deck for one capture trial: edge A stores the old level and edge B the
# captured one. In a setup trial D takes the captured level OFFSET before
# edge B. In a hold trial D holds it from the low phase and leaves it OFFSET
# after edge B. The sense is that of D's change around edge B. The run goes
# on 0.1 ns past the last sample, because ngspice may stop just short of its
# stop time and then has no value there.
proc energy::capture_deck {cell ports netlists header vdd corner kind sense offset slew {clock_slew ""}} {
    if {$kind ni {setup hold}} {
        error "capture kind $kind is not setup or hold"
    }
    if {$clock_slew eq ""} {
        set clock_slew $slew
    }
    set captured [expr {($kind eq "setup") == ($sense eq "rise") ? 1 : 0}]
    set old [expr {1 - $captured}]
    set timing [capture_timing $kind $clock_slew]
    dict with timing {}
    set sources {}
    foreach port $ports {
        if {$port ni $energy::inputs} {
            continue
        }
        set first 1
        set events {}
        set port_slew $slew
        if {$port eq "RESET_B" && $energy::settle} {
            set events [list [expr {$edge_a / 4}] 1]
            set first 0
        }
        switch -- $port {
            CLK {
                set first 0
                set events [list $edge_a 1 $fall_a 0 $edge_b 1 $fall_b 0]
                set port_slew $clock_slew
            }
            D {
                set first $old
                if {$kind eq "setup"} {
                    set events [list [expr {$edge_b - $offset}] $captured]
                } else {
                    set events [list $load $captured [expr {$edge_b + $offset}] $old]
                }
            }
        }
        lappend sources "v[node $port] [node $port] 0 [pwl $first $events $vdd $port_slew]"
    }
    set change [expr {$captured ? "rise" : "fall"}]
    set measures [list \
        ".meas tran q_before find v(q) at=[number $edge_b]" \
        ".meas tran q_after find v(q) at=[number $stop]" \
        ".meas tran q_time trig at=[number $edge_b] targ v(q) val='vdd/2' $change=1 td=[number $edge_b]"]
    deck $cell $ports $netlists $header $corner "$kind $sense [number $offset]" $slew $energy::load \
        $sources [expr {$stop + 0.1e-9}] 1e-11 $measures
}

# Clock to Q of one trial, or "" where Q did not take the captured level. A
# Q that is not at the old level when CLK reaches 50% is an ENERGY CAPTURE
# error, like a search that cannot be bracketed.
proc energy::capture_trial {values captured vdd} {
    set old [expr {1 - $captured}]
    set before [dict get $values q_before]
    if {$old ? $before < 0.9 * $vdd : $before > 0.1 * $vdd} {
        return -code error -errorcode {ENERGY CAPTURE} \
            "Q is [format %.3f $before] V when CLK reaches 50% at the test edge, where $old is expected"
    }
    set after [dict get $values q_after]
    if {$old ? $after > 0.1 * $vdd : $after < 0.9 * $vdd} {
        return ""
    }
    if {![dict exists $values q_time]} {
        return -code error -errorcode {ENERGY CAPTURE} "Q took the new level but crossed no 50% point after the edge"
    }
    dict get $values q_time
}

# one trial in a search, its files named by the count
proc energy::capture_try {search offset} {
    dict with search {
        set deck [capture_deck $cell $ports $netlists $header $vdd $corner $kind $sense $offset $slew $clock_slew]
        set output [ngspice $folder ${kind}_${sense}_[incr ::energy::trials] $deck]
    }
    set captured [expr {($kind eq "setup") == ($sense eq "rise") ? 1 : 0}]
    capture_trial [measures $output [asked $deck] q_time] $captured [dict get $search vdd]
}

# Bisect a setup or hold time to the resolution on a 10% clock-to-Q
# push-out, between an offset at which the flop takes the wrong level and a
# generous one at which it captures. Where the first wrong offset still
# captures, the bracket widens, four times at most. A flop that cannot be
# bracketed raises an error with the code ENERGY CAPTURE, which a study may
# record as a miss.
proc energy::capture_search {kind cell ports netlists header vdd corner sense slew folder {clock_slew ""}} {
    set ::energy::trials 0
    if {$clock_slew eq ""} {
        set clock_slew $slew
    }
    set search [dict create kind $kind cell $cell ports $ports netlists $netlists header $header vdd $vdd \
        corner $corner sense $sense slew $slew clock_slew $clock_slew folder $folder]
    if {$kind eq "setup"} {
        set generous $energy::setup_reference
        set wrong $energy::setup_early
    } else {
        set timing [capture_timing hold $clock_slew]
        set generous [expr {([dict get $timing fall_b] - [dict get $timing edge_b]) / 2}]
        set wrong [expr {-[ramp $clock_slew] / 2 - $energy::hold_early}]
    }
    set reference [capture_try $search $generous]
    if {$reference eq ""} {
        return -code error -errorcode {ENERGY CAPTURE} "$kind $sense: Q misses the edge with D\
            [format %.0f [expr {$generous * 1e12}]] ps [expr {$kind eq "setup" ? "before" : "after"}] it"
    }
    set limit [expr {(1 + $energy::pushout) * $reference}]
    set widenings 0
    while 1 {
        set late [capture_try $search $wrong]
        if {$late eq "" || $late > $limit} {
            break
        }
        if {[incr widenings] > 4} {
            return -code error -errorcode {ENERGY CAPTURE} \
                "$kind $sense: Q takes the captured level with D [format %.0f [expr {$wrong * 1e12}]] ps from the edge"
        }
        set wrong [expr {2 * $wrong}]
    }
    set low $wrong
    set high $generous
    while {$high - $low > $energy::setup_resolution} {
        set middle [expr {($low + $high) / 2}]
        set delay [capture_try $search $middle]
        if {$delay ne "" && $delay <= $limit} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return $high
}

proc energy::setup_search {cell ports netlists header vdd corner sense slew folder} {
    capture_search setup $cell $ports $netlists $header $vdd $corner $sense $slew $folder
}

proc energy::hold_search {cell ports netlists header vdd corner sense slew folder {clock_slew ""}} {
    capture_search hold $cell $ports $netlists $header $vdd $corner $sense $slew $folder $clock_slew
}


# every figure of one circuit at one corner, in fJ, fF and ps
proc energy::measure {cell netlists corner folder args} {
    set options [dict merge [dict create -header "" -slew $energy::slew -load $energy::load \
        -modes "" -setup 1 -hold 0 -settle 0] $args]
    set energy::settle [dict get $options -settle]
    set header [dict get $options -header]
    if {$header eq ""} {
        set header [header $corner]
    }
    set vdd [supply $header]
    set ports [ports $cell $netlists]
    set modes [dict get $options -modes]
    if {$modes eq ""} {
        set modes [expr {"DE" in $ports ? $energy::modes : [lrange $energy::modes 0 2]}]
    }
    set slew [dict get $options -slew]
    set load [dict get $options -load]
    set result [dict create]
    foreach mode $modes {
        set figures [run_mode $cell $ports $netlists $header $vdd $corner $mode $slew $load $folder]
        dict set result internal_$mode [expr {[dict get $figures internal] * 1e15}]
        dict set result clock_pin_$mode [expr {[dict get $figures clock_pin] * 1e15}]
        dict set result raw_$mode [expr {[dict get $figures raw] * 1e15}]
        dict set result inputs_$mode [expr {[dict get $figures inputs] * 1e15}]
        dict set result leakage_$mode [expr {[dict get $figures leakage] * 1e9}]
        foreach sense {rise fall} {
            if {[dict exists $figures tcq_$sense]} {
                dict set result tcq_$sense [expr {[dict get $figures tcq_$sense] * 1e12}]
            }
        }
    }
    if {"d_low" in $modes} {
        dict set result clock_pin [dict get $result clock_pin_d_low]
        dict set result clk_cap [expr {[dict get $result clock_pin_d_low] / ($vdd * $vdd)}]
    }
    if {"d_low" in $modes && "d_high" in $modes} {
        dict set result total_clock [expr {max( \
            [dict get $result clock_pin_d_low] + [dict get $result internal_d_low], \
            [dict get $result clock_pin_d_high] + [dict get $result internal_d_high])}]
    }
    if {"d_toggling" in $modes} {
        dict set result total_clock_d_toggling [expr {[dict get $result clock_pin_d_toggling] \
            + [dict get $result internal_d_toggling]}]
    }
    if {"de_low_static" in $modes} {
        dict set result total_clock_de_low [expr {[dict get $result clock_pin_de_low_static] \
            + [dict get $result internal_de_low_static]}]
    }
    foreach kind {setup hold} {
        if {[dict get $options -$kind]} {
            foreach sense {rise fall} {
                set time [capture_search $kind $cell $ports $netlists $header $vdd $corner $sense $slew $folder]
                dict set result ${kind}_$sense [expr {$time * 1e12}]
            }
        }
    }
    return $result
}

proc energy::figure_lines {figures} {
    set lines {}
    dict for {name value} $figures {
        lappend lines [format "%s = %.4f" $name $value]
    }
    join $lines \n
}

# "name = value" lines back into a dict
proc energy::read_figures {path} {
    set figures [dict create]
    foreach line [split [string trim [slurp $path]] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line - name value] || ![string is double -strict $value]} {
            error "$path: unparsed line '$line'"
        }
        dict set figures $name $value
    }
    if {[dict size $figures] == 0} {
        error "$path holds no figures"
    }
    return $figures
}

# area in um2: the LEF of our cells, the kit Liberty of kit cells, and the sum
# of the kit cells in a kit-only register
proc energy::area {circuit} {
    variable root
    if {[string match ibrel_* $circuit]} {
        set lef [file join $root lef $circuit.lef]
        if {![regexp -line {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} [slurp $lef] - width height]} {
            error "$lef has no SIZE line"
        }
        return [expr {$width * $height}]
    }
    if {[string match kitonly_* $circuit]} {
        set netlist [file join $root build kitonly $circuit.spice]
        set sum 0.0
        set count 0
        foreach {- type} [regexp -all -inline -line {^[xX]\S*\s.*\s(sky130_fd_sc_hd__\w+)\s*$} [slurp $netlist]] {
            set sum [expr {$sum + [area $type]}]
            incr count
        }
        if {$count == 0} {
            error "$netlist has no kit cell"
        }
        return $sum
    }
    variable liberty_text
    if {![info exists liberty_text]} {
        set liberty_text [slurp [file join [::ibrel::library::kit] libs.ref sky130_fd_sc_hd lib \
            sky130_fd_sc_hd__tt_025C_1v80.lib]]
    }
    set start [string first "cell (\"$circuit\")" $liberty_text]
    if {$start < 0 || ![regexp -start $start {area : ([0-9.]+)} $liberty_text - value]} {
        error "no area for $circuit in the kit Liberty"
    }
    return $value
}

# the greatest value of a corner-to-value dict, and its corner
proc energy::worst {values} {
    set worst ""
    dict for {corner value} $values {
        if {$worst eq "" || $value > [lindex $worst 1]} {
            set worst [list $corner $value]
        }
    }
    if {$worst eq ""} {
        error "no values to pick the worst of"
    }
    return $worst
}

# An lc cell shares its twin's function and drive, so it must stay within
# the plan's bound: at most 0.8 of the twin's total clock energy with D static
# and below 1.0 with D toggling. Any other cell misses at 1.0 or above with D
# static.
proc energy::lc {cell} {
    string match *_lc_* $cell
}

proc energy::outside_lc_bound {total toggling} {
    expr {$total > 0.8 || $toggling >= 1.0}
}

proc energy::miss {ratio {cell ""} {figure total}} {
    if {$figure ni {total toggling}} {
        error "no bound on $figure"
    }
    if {[lc $cell]} {
        return [expr {$figure eq "total" ? [outside_lc_bound $ratio 0] : [outside_lc_bound 0 $ratio]}]
    }
    expr {$figure eq "total" && $ratio >= 1.0}
}

# the figures a ratio compares, from one circuit's figures
proc energy::compared {figures} {
    foreach name {total_clock clock_pin_d_toggling internal_d_toggling tcq_rise tcq_fall setup_rise setup_fall} {
        if {![dict exists $figures $name]} {
            error "figure $name is missing"
        }
    }
    dict create \
        total [dict get $figures total_clock] \
        toggling [expr {[dict get $figures clock_pin_d_toggling] + [dict get $figures internal_d_toggling]}] \
        tcq [expr {max([dict get $figures tcq_rise], [dict get $figures tcq_fall])}] \
        setup [expr {max([dict get $figures setup_rise], [dict get $figures setup_fall])}]
}

proc energy::twins_of {cell} {
    variable twins
    if {![dict exists $twins $cell]} {
        error "$cell has no twins on the energy bench"
    }
    return [dict get $twins $cell]
}

# every twin of the library's cells once, the kit cells ahead of the kit-only registers
proc energy::all_twins {} {
    set kit {}
    set kitonly {}
    foreach cell [::ibrel::library::cells] {
        foreach twin [twins_of $cell] {
            set list [expr {[string match kitonly_* $twin] ? "kitonly" : "kit"}]
            if {$twin ni [set $list]} {lappend $list $twin}
        }
    }
    concat $kit $kitonly
}

# the kit cells to extract: the twins from the kit and the kit-only registers' parts
proc energy::kit_cells {} {
    variable kitonly_parts
    lsort -unique [concat [lsearch -all -inline -not [all_twins] kitonly_*] $kitonly_parts]
}

# rows {cell twin corner total toggling tcq setup area} of the ratio tables
proc energy::ratios {figures areas} {
    set rows {}
    foreach cell [::ibrel::library::cells] {
        set twins [twins_of $cell]
        foreach corner [lsort -unique [lmap key [dict keys $figures] {lindex $key 1}]] {
            if {![dict exists $figures [list $cell $corner]]} {
                error "no figures for $cell at $corner"
            }
            set ours [compared [dict get $figures [list $cell $corner]]]
            foreach twin $twins {
                if {![dict exists $figures [list $twin $corner]]} {
                    error "no figures for $twin at $corner, beside $cell"
                }
                set theirs [compared [dict get $figures [list $twin $corner]]]
                set row [list $cell $twin $corner]
                foreach name {total toggling tcq setup} {
                    lappend row [expr {[dict get $ours $name] / [dict get $theirs $name]}]
                }
                lappend row [expr {[dict get $areas $cell] / [dict get $areas $twin]}]
                lappend rows $row
            }
        }
    }
    return $rows
}

# misses {cell twin figure worst-corner ratio {corner ratio ...}}, one per
# pair and bounded figure
proc energy::misses {rows} {
    set pairs [dict create]
    foreach row $rows {
        lassign $row cell twin corner total toggling
        dict set pairs [list $cell $twin total] $corner $total
        if {[lc $cell]} {
            dict set pairs [list $cell $twin toggling] $corner $toggling
        }
    }
    set misses {}
    dict for {key values} $pairs {
        lassign $key cell twin figure
        lassign [worst $values] corner ratio
        if {[miss $ratio $cell $figure]} {
            lappend misses [list $cell $twin $figure $corner $ratio $values]
        }
    }
    return $misses
}

proc energy::short {circuit} {
    regsub {^sky130_fd_sc_hd__} $circuit ""
}


# doc/energy.rst from the figures of every circuit and corner
proc energy::report {figures areas command commit} {
    set corners [lsort -unique [lmap key [dict keys $figures] {lindex $key 1}]]
    set corners [concat [lsearch -all -inline $corners tt_*] [lsearch -all -inline -not $corners tt_*]]
    set rows [ratios $figures $areas]
    set text [list \
        ".. Generated by benches/energy.tcl report; edit the generator, not this file." "" \
        "Energy and timing against the kit" \
        "=================================" "" \
        "Each Ibrel cell is benched beside the kit cells a designer would use in its place:\
        edfxtp_1, the kit flop with its set or reset, and the kit-only register that yosys maps\
        without our cells (kitonly_edfrtp is dfrtp_1 with mux2_1, kitonly_edfbbp is dfbbp_1 with\
        mux2_1 and nand2b_1). Every circuit is the netlist that \`\`signoff extract\`\` writes from\
        its layout, and all run on one bench, benches/energy.tcl with benches/energy_deck.sp. The\
        kit-only registers join their extracted cells with ideal wires, so the wire between mux2_1\
        and the flop carries no capacitance." "" \
        [conditions] "" \
        "The charge into an input is what its source delivers from the start of each rising ramp\
        to the start of the next falling ramp, within the cycles averaged. The charge that flows back\
        while the input falls is not counted, so a capacitor C on an input counts C x VDD for each\
        rise." "" \
        ]
    lappend text [table {figure definition} {
        {{clock pin} {VDD times the charge into CLK, with D low}}
        {{internal} {energy from VPWR and VPB, less leakage and less 5 fF x VDD^2 for each rise of Q}}
        {{D toggling} {D changes every cycle, and VDD times the charge into D and DE is added}}
        {{DE low} {enable circuits only: DE low and D toggling, with the same addition}}
        {{total clock} {clock pin plus internal with D static, the greater of D low and D high}}
        {{D toggling ratio} {clock pin plus internal with D toggling, over the same of the circuit named}}
        {{CLK cap} {the clock pin figure over VDD^2}}
        {{clock to Q} {CLK 50% to Q 50% with D toggling}}
        {{setup} {bracketed to 1 ps on a 10% push-out of clock to Q, with D rising and with D falling}}
    }] ""
    lappend text "In the ratio tables, clock to Q is the greater of rise and fall and setup the greater of\
        D rising and D falling. A ratio below 1.0 favours the Ibrel cell. A ratio of total clock\
        energy at 1.0 or above is a miss. An lc cell shares its twin's function and drive, so it\
        misses where its total clock is above 0.8 of the twin's or its D toggling ratio is 1.0 or\
        above. Every miss stands in signoff/pending." ""
    lappend text "This report was made by \`\`$command\`\` on commit $commit." ""
    foreach corner $corners {
        lappend text $corner [string repeat - [string length $corner]] ""
        set table {}
        foreach key [dict keys $figures] {
            lassign $key circuit at
            if {$at ne $corner} {
                continue
            }
            set row [list [short $circuit] [format %.2f [dict get $areas $circuit]]]
            foreach name {clock_pin internal_d_low internal_d_high internal_d_toggling internal_de_low total_clock clk_cap \
                    tcq_rise tcq_fall setup_rise setup_fall} {
                if {![dict exists $figures $key $name]} {
                    lappend row -
                } elseif {$name eq "clk_cap"} {
                    lappend row [format %.2f [dict get $figures $key $name]]
                } elseif {[string match tcq_* $name] || [string match setup_* $name]} {
                    lappend row [format %.0f [dict get $figures $key $name]]
                } else {
                    lappend row [format %.1f [dict get $figures $key $name]]
                }
            }
            lappend table $row
        }
        lappend text [table {circuit {area um2} {clock pin fJ} {internal D low fJ} {internal D high fJ} \
            {internal D toggling fJ} {internal DE low fJ} {total clock fJ} {CLK fF} {clk-Q rise ps} \
            {clk-Q fall ps} {setup rise ps} {setup fall ps}} $table] ""
        set table {}
        foreach row $rows {
            lassign $row cell twin at total toggling tcq setup area
            if {$at eq $corner} {
                lappend table [list $cell [short $twin] [format %.3f $total] [format %.3f $toggling] \
                    [format %.3f $tcq] [format %.3f $setup] [format %.3f $area] \
                    [expr {[miss $total $cell total] || [miss $toggling $cell toggling] ? "miss" : "-"}]]
            }
        }
        lappend text [table {{Ibrel cell} against {total clock} {D toggling} {clock to Q} setup area miss} $table] ""
    }
    lappend text Misses ------ ""
    set misses [misses $rows]
    if {[llength $misses] == 0} {
        lappend text "No ratio is outside its bound." ""
    } else {
        lappend text "These ratios are outside their bounds, at the corner with the greatest ratio." ""
        set table {}
        foreach miss $misses {
            lassign $miss cell twin figure corner ratio
            set name [dict get {total {total clock} toggling {D toggling}} $figure]
            lappend table [list $cell [short $twin] $name $corner [format %.3f $ratio]]
        }
        lappend text [table {{Ibrel cell} against figure {worst corner} ratio} $table] ""
    }
    return "[string trimright [join $text \n]]\n"
}

# The bench's conditions in words, from the parameters that drive the decks.
proc energy::conditions {} {
    variable period
    variable slew
    variable load
    variable window
    lassign $window first last
    format "The clock runs at %g MHz with a straight ramp of %.1f ps from 20%% to 80%% (the kit\
        Liberty's middle transition index), Q carries %g fF, and every input has its own source.\
        Energies are per clock cycle, averaged over %d cycles after %d cycles of warm-up." \
        [expr {1e-6 / $period}] [expr {$slew * 1e12}] [expr {$load * 1e15}] [expr {$last - $first}] $first
}

# Total clock energy of a cell and its twins at sign-off's corner, on the
# netlist sign-off extracted and kit cells extracted by signoff alike.
proc energy::signoff {cell corner folder header netlist} {
    variable root
    set kit [file join $folder kit]
    set kit_netlists [lmap name [kit_cells] {file join $kit $name.spice}]
    exec signoff extract [file join $root signoff ibrel.toml] {*}[kit_cells] \
        --to $kit --out [file join $folder extract] > [file join $folder extract.log] 2>@1
    set modes [expr {[lc $cell] ? {d_low d_high d_toggling} : {d_low d_high}}]
    set options [list -header $header -modes $modes -setup 0]
    set figures [measure $cell [list $netlist] $corner [file join $folder $cell] {*}$options]
    set ours [dict get $figures total_clock]
    set lines [list [format "total_clock = %.4f" $ours]]
    if {[lc $cell]} {
        lappend lines [format "total_clock_toggling = %.4f" [dict get $figures total_clock_d_toggling]]
    }
    foreach twin [twins_of $cell] {
        if {[string match kitonly_* $twin]} {
            set wrapper [file join $kit $twin.spice]
            exec tclsh [file join $root benches kitonly.tcl] [file join $root build kitonly $twin.json] \
                $wrapper {*}$kit_netlists 2>@1
            set netlists [list $wrapper {*}$kit_netlists]
        } else {
            set netlists [list [file join $kit $twin.spice]]
        }
        set twin_figures [measure $twin $netlists $corner [file join $folder $twin] {*}$options]
        set theirs [dict get $twin_figures total_clock]
        lappend lines [format "total_clock_%s = %.4f" [short $twin] $theirs]
        lappend lines [format "ratio_%s = %.4f" [short $twin] [expr {$ours / $theirs}]]
        if {[lc $cell]} {
            set toggling [dict get $twin_figures total_clock_d_toggling]
            lappend lines [format "total_clock_toggling_%s = %.4f" [short $twin] $toggling]
            lappend lines [format "ratio_toggling_%s = %.4f" [short $twin] \
                [expr {[dict get $figures total_clock_d_toggling] / $toggling}]]
        }
    }
    return $lines
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set command [lindex $argv 0]
    if {[catch {
        switch -- $command {
            measure {
                if {[llength $argv] < 5} {
                    error "usage: tclsh benches/energy.tcl measure CELL CORNER FOLDER NETLIST... ?-option value?"
                }
                lassign $argv - cell corner folder
                set rest [lrange $argv 4 end]
                set first_option [lsearch -glob $rest -*]
                set netlists [expr {$first_option < 0 ? $rest : [lrange $rest 0 $first_option-1]}]
                set options [expr {$first_option < 0 ? {} : [lrange $rest $first_option end]}]
                file mkdir $folder
                puts [energy::figure_lines [energy::measure $cell $netlists $corner $folder {*}$options]]
            }
            report {
                if {[llength $argv] < 4} {
                    error "usage: tclsh benches/energy.tcl report OUT COMMAND FIGURES..."
                }
                lassign $argv - out command
                set figures [dict create]
                set areas [dict create]
                foreach path [lrange $argv 3 end] {
                    set corner [file tail [file dirname $path]]
                    set circuit [file tail [file dirname [file dirname $path]]]
                    sim::corner $corner
                    dict set figures [list $circuit $corner] [energy::read_figures $path]
                    dict set areas $circuit [energy::area $circuit]
                }
                sim::spit $out [energy::report $figures $areas $command [sim::commit]]
                foreach miss [energy::misses [energy::ratios $figures $areas]] {
                    lassign $miss cell twin figure corner ratio
                    set name [dict get {total "total clock energy" toggling "total clock energy with D toggling"} $figure]
                    puts [format "miss  %s %s %.3f of %s's at %s" $cell $name $ratio [energy::short $twin] $corner]
                }
                puts "report   $out"
            }
            signoff {
                if {[llength $argv] != 2 || [lindex $argv 1] ni [::ibrel::library::cells]} {
                    error "usage: tclsh benches/energy.tcl signoff CELL, with CELL one of [::ibrel::library::cells]"
                }
                set cell [lindex $argv 1]
                foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
                    if {![info exists env($name)] || $env($name) eq ""} {
                        error "$name is not set; sign-off runs this step"
                    }
                }
                puts [join [energy::signoff $cell $env(SIGNOFF_CORNER) $env(SIGNOFF_DIR) \
                    [sim::slurp $env(SIGNOFF_HEADER)] $env(SIGNOFF_NETLIST)] \n]
            }
            list {
                switch -- [lindex $argv 1] {
                    twins {puts [join [energy::all_twins] " "]}
                    kitonly {puts [join [lsearch -all -inline [energy::all_twins] kitonly_*] " "]}
                    kit-cells {puts [join [energy::kit_cells] " "]}
                    default {error "usage: tclsh benches/energy.tcl list twins|kitonly|kit-cells"}
                }
            }
            default {
                error "usage: tclsh benches/energy.tcl measure|report|signoff|list ..."
            }
        }
    } message]} {
        puts stderr "energy: $message"
        exit 1
    }
}
