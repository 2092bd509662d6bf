# Corners named as the kit's Liberty, and the model header that sign-off
# writes for each.

namespace eval ::sim {}

# corner name to process, temperature and supply
proc sim::corner {name} {
    if {![regexp {^(tt|ss|ff|sf|fs)_(n?)(\d+)C_(\d)v(\d+)$} $name - process minus temp volts decimals]} {
        error "corner $name is not named as the kit's Liberty corners"
    }
    set temp [expr {($minus eq "n" ? -1 : 1) * [scan $temp %d]}]
    dict create name $name process $process temp $temp vdd [expr {double("$volts.$decimals")}]
}

# model header as sign-off writes it, the model files included directly
proc sim::header {name} {
    set corner [corner $name]
    set process [dict get $corner process]
    set pdk [file join [::ibrel::library::kit] libs.tech combined]
    set lines [list "* $name"]
    foreach param {MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1} {
        lappend lines ".param $param"
    }
    foreach file [list parameters_fet_$process parameters_res_nom parameters_cap_nom models_global \
            models_fet models_bjt models_diodes models_resistors models_capacitors] {
        lappend lines ".include [file join $pdk continuous $file.spice]"
    }
    lappend lines ".include [file join $pdk corners $process.spice]"
    lappend lines ".include [file join $pdk corners $process specialized_cells.spice]"
    lappend lines ".include [file join $pdk rescap res_typical__cap_typical.spice]"
    lappend lines ".include [file join $pdk rescap res_typical__cap_typical__lin.spice]"
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include (.*)$} $line - file] && ![file isfile $file]} {
            error "model file $file is missing"
        }
    }
    lappend lines ".option seed=1" ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"
    join $lines \n
}

# the supply that a model header or deck sets
proc sim::supply {header} {
    if {![regexp -line {^\.param\s+vdd\s*=\s*(\S+)\s*$} $header - vdd] || ![string is double -strict $vdd]} {
        error "the model header has no .param vdd"
    }
    return $vdd
}
