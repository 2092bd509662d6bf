# The simulation layer that the benches and the characteriser share.

source [file join [file dirname [file dirname [file normalize [info script]]]] library.tcl]
namespace eval ::sim {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
foreach part {files corners stimulus ngspice report} {
    source [file join [file dirname [file normalize [info script]]] $part.tcl]
}
