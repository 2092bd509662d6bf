# Reading a cell's LEF, and the width that a cell of the Ibrel template may have.

namespace eval ::ibrel::lef {
    # unithd site width, and the widest cell the tap pattern places in every
    # row (the plan's Cell template section)
    variable site 0.46
    variable max_sites 29
}

# One MACRO of a LEF: {cell {width height} site pins}, pins a dict of
# DIRECTION and USE. A missing file, section or a garbled line is an error.
proc ::ibrel::lef::read {path} {
    if {![file isfile $path]} {
        error "$path is missing"
    }
    set stream [open $path]
    set lines [split [::read $stream] \n]
    close $stream

    set cell ""
    set pin ""
    set pins [dict create]
    set size {}
    set site ""
    set number {[0-9]+(?:\.[0-9]+)?}
    foreach line $lines {
        set line [string trim $line]
        if {[regexp {^MACRO\s+(\S+)$} $line - name]} {
            if {$cell ne ""} {
                error "$path holds more than one MACRO"
            }
            set cell $name
        } elseif {[regexp {^SIZE\s} $line]} {
            if {![regexp "^SIZE\\s+($number)\\s+BY\\s+($number)\\s*;\$" $line - width height]} {
                error "$path: garbled line '$line'"
            }
            set size [list $width $height]
        } elseif {$pin eq "" && [regexp {^SITE\s} $line]} {
            if {![regexp {^SITE\s+(\S+)\s*;$} $line - site]} {
                error "$path: garbled line '$line'"
            }
        } elseif {[regexp {^PIN\s+(\S+)$} $line - name]} {
            set pin $name
            dict set pins $pin {}
        } elseif {$pin ne "" && [regexp {^(DIRECTION|USE)\s} $line]} {
            if {![regexp {^(DIRECTION|USE)\s+(\S+)\s*;$} $line - key value]} {
                error "$path: garbled line '$line'"
            }
            dict set pins $pin $key $value
        } elseif {$pin ne "" && [regexp "^END\\s+$pin\$" $line]} {
            set pin ""
        }
    }
    if {$cell eq ""} {
        error "$path has no MACRO"
    }
    if {$size eq ""} {
        error "$path: $cell has no SIZE"
    }
    if {[dict size $pins] == 0} {
        error "$path: $cell has no PIN"
    }
    dict for {name values} $pins {
        foreach key {DIRECTION USE} {
            if {![dict exists $values $key]} {
                error "$path: pin $name of $cell has no $key"
            }
        }
    }
    list $cell $size $site $pins
}

# Width of a cell in sites. A cell off the site grid, on another site or wider
# than the template allows is an error.
proc ::ibrel::lef::sites {path} {
    variable site
    variable max_sites
    lassign [read $path] cell size cell_site
    if {$cell_site ne "unithd"} {
        error "$cell is on site '$cell_site', not unithd"
    }
    set width [lindex $size 0]
    set sites [expr {round($width / $site)}]
    if {abs($sites * $site - $width) > 0.0005} {
        error "$cell is $width um wide, not a whole number of $site um sites"
    }
    if {$sites > $max_sites} {
        error "$cell is $sites sites wide, more than $max_sites"
    }
    return $sites
}
