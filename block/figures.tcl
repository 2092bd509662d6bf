# Print the routed block's size from the flow's final metrics and netlist.

package require json

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh block/figures.tcl 6_report.json 6_final.v"
    exit 2
}
lassign $argv metrics netlist

proc fail {text} {
    puts stderr "figures: $text"
    exit 1
}

proc slurp {path} {
    if {![file isfile $path]} {
        fail "$path is missing"
    }
    set stream [open $path]
    set text [read $stream]
    close $stream
    return $text
}

if {[catch {json::json2dict [slurp $metrics]} values]} {
    fail "$metrics is not JSON: $values"
}
set keys {
    cells finish__design__instance__count
    fill finish__design__instance__count__class:fill_cell
    taps finish__design__instance__count__class:tap_cell
    core finish__design__core__area
    utilisation finish__design__instance__utilization
}
foreach {name key} $keys {
    if {![dict exists $values $key]} {
        fail "$metrics has no $key"
    }
    set value [dict get $values $key]
    if {![string is double -strict $value] || $value < 0} {
        fail "$metrics: $key is '$value'"
    }
    set $name $value
}
foreach name {cells fill taps} {
    if {![string is entier -strict [set $name]]} {
        fail "$metrics: the $name count [set $name] is not whole"
    }
}
if {$utilisation > 1} {
    fail "$metrics: utilisation $utilisation is over 1"
}

# Ibrel instances by cell
set counts [dict create]
foreach {- cell} [regexp -all -inline -line {^\s*(ibrel_\w+)\s+\S+\s*\(} [slurp $netlist]] {
    dict incr counts $cell
}
if {[dict size $counts] == 0} {
    fail "$netlist has no Ibrel instance"
}
set ours {}
foreach cell [lsort [dict keys $counts]] {
    lappend ours "[dict get $counts $cell] $cell"
}

puts [format "block  %d cells with %d taps, and %d fill cells; %s; core %.1f um2, utilisation %.1f%%" \
    $cells $taps $fill [join $ours ", "] $core [expr {100.0 * $utilisation}]]
