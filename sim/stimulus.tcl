# Sources, ramps and charge meters of the decks.

namespace eval ::sim {}

proc sim::ramp {slew} {
    expr {$slew / 0.6}
}

proc sim::pwl {first events vdd slew} {
    set half [expr {[ramp $slew] / 2}]
    set points [list 0 [expr {$first * $vdd}]]
    set level $first
    foreach {time value} $events {
        lappend points [format %.6e [expr {$time - $half}]] [expr {$level * $vdd}]
        lappend points [format %.6e [expr {$time + $half}]] [expr {$value * $vdd}]
        set level $value
    }
    return "pwl([join $points { }])"
}

proc sim::node {port} {
    string tolower $port
}

proc sim::number {value} {
    format %.6e $value
}

# Charge meter on a source: 1 V across the 1 pF is 1 pC taken from the circuit.
# ngspice takes a backward Euler step after each ramp corner, so .meas integ
# of the current misses a few percent. The meter integrates as the circuit does.
proc sim::meter {source} {
    list "f$source 0 meter_$source $source 1" "c$source meter_$source 0 1p" \
        "r$source meter_$source 0 1e15" ".ic v(meter_$source)=0"
}

# charge delivered into the circuit between two meter readings
proc sim::metered {values name} {
    expr {-([dict get $values ${name}_end] - [dict get $values ${name}_start]) * 1e-12}
}
