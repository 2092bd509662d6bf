# The library's one cell list, kept in [library] of the sign-off
# configuration, and the kit's install.

namespace eval ::ibrel::library {
    variable root [file dirname [file normalize [info script]]]
}

proc ::ibrel::library::cells {{config ""}} {
    variable root
    if {$config eq ""} {
        set config [file join $root signoff ibrel.toml]
    }
    if {![file isfile $config]} {
        error "$config is missing"
    }
    set f [open $config]
    set text [read $f]
    close $f
    set table ""
    set lists {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^\[+([^\]]*)\]+$} $line - name]} {
            set table $name
            continue
        }
        if {$table ne "library" || ![regexp {^cells\s*=} $line]} continue
        if {![regexp {^cells\s*=\s*\[(.*)\]$} $line - body]} {
            error "$config: the cell list is not a list on one line: $line"
        }
        set cells {}
        foreach item [split $body ,] {
            set item [string trim $item]
            if {![regexp {^"([A-Za-z0-9_]+)"$} $item - cell]} {
                error "$config: the cell list holds $item, which is not a quoted cell name"
            }
            lappend cells $cell
        }
        lappend lists $cells
    }
    if {[llength $lists] != 1} {
        error "$config: [llength $lists] cell lists in \[library\] where one is expected"
    }
    set cells [lindex $lists 0]
    if {![llength $cells]} {
        error "$config: the cell list is empty"
    }
    return $cells
}

# $PDK_ROOT/$PDK, by default the kit this machine installs
proc ::ibrel::library::kit {} {
    set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set pdk [expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}]
    return [file join $pdk_root $pdk]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    switch -- [lindex $argv 0] {
        cells {puts [join [::ibrel::library::cells] " "]}
        kit {puts [::ibrel::library::kit]}
        default {
            puts stderr "usage: tclsh library.tcl cells|kit"
            exit 2
        }
    }
}
