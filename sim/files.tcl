# Files the benches read and write.

namespace eval ::sim {
    namespace export slurp spit
}

proc sim::slurp {path} {
    if {![file isfile $path]} {
        error "$path is missing"
    }
    set stream [open $path]
    set text [read $stream]
    close $stream
    return $text
}

proc sim::spit {path text} {
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
}

# ports of a subcircuit in the given netlists, continuation lines joined
proc sim::subckt_ports {cell netlists} {
    foreach netlist $netlists {
        set text [regsub -all {\n\+} [slurp $netlist] " "]
        if {[regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" $text - ports]} {
            return [string toupper [string trim $ports]]
        }
    }
    error "no .subckt $cell in [join $netlists {, }]"
}
