# Device rows. A cell is a list of columns from left to right; each column is
#   NAME c NNET PNET          a diffusion contact in each row
#   NAME g NGATE PGATE WN WP  a gate with its device widths
# and either may end with a least distance from the previous column.
# In a contact column a net is contacted, "-" is a node between two gates
# with no contact, "=" is diffusion passing on to the next gate, and "x" is
# no diffusion (a break). In a gate column "x" is no device in that row.
# place works out the x of every column from the rules, and draw paints
# diffusion, gates, contacts and the li1 pads.

namespace eval ::ibrel::draw {
    variable ybase_n 0.235
    variable ytop_p 2.485
    variable x
    variable columns {}
}

proc ::ibrel::draw::gap {a b} {
    set pw [::ibrel::rules::value poly.1a]
    set c [::ibrel::rules::value licon.1]
    set cg [expr {$pw / 2.0 + [::ibrel::rules::value licon.11] + $c / 2.0}]
    set gg [expr {($pw + [::ibrel::rules::value poly.2]) / 2.0}]
    set end [expr {$c / 2.0 + [::ibrel::rules::value licon.5c]}]
    switch -- "$a$b" {
        cg - gc {return $cg}
        g- - -g {return $gg}
        cc {return [expr {2 * $end + [::ibrel::rules::value diff/tap.3]}]}
        default {error "no rule for $a next to $b"}
    }
}

# Least gate pitch across a contact where the device width steps.
proc ::ibrel::draw::step {} {
    set pw [::ibrel::rules::value poly.1a]
    return [expr {$pw + [::ibrel::rules::value poly.7] + [::ibrel::rules::value poly.4]}]
}

proc ::ibrel::draw::kind {type token} {
    if {$token eq "x"} {return x}
    if {$token eq "="} {return =}
    if {$type eq "g"} {return g}
    if {$token eq "-"} {return -}
    return c
}

# Work out the x of each column; the first contact sits a half diffusion
# space from the cell edge so that any neighbour abuts.
proc ::ibrel::draw::place {spec} {
    variable x
    variable columns
    array unset x
    set cols {}
    foreach line [split $spec \n] {
        if {[string trim $line] ne ""} {lappend cols [string trim $line]}
    }
    set columns $cols
    set half_space [expr {[::ibrel::rules::value diff/tap.3] / 2.0}]
    set end [expr {[::ibrel::rules::value licon.1] / 2.0 + [::ibrel::rules::value licon.5c]}]
    set start [expr {$half_space + $end}]
    set last [dict create n {} p {}]
    set broken [dict create n 0 p 0]
    set rowgate [dict create n {} p {}]
    set lastgate {}
    set pitch [expr {[::ibrel::rules::value poly.1a] + [::ibrel::rules::value poly.2]}]
    foreach col $cols {
        lassign $col name type tn tp
        set least [expr {$type eq "g" ? [lindex $col 6] : [lindex $col 4]}]
        if {$type ni {c g}} {error "column $name: type $type is neither c nor g"}
        set at $start
        if {$least ne "" && [info exists prevx]} {set at [expr {$prevx + $least}]}
        foreach side {n p} token [list $tn $tp] {
            set k [kind $type $token]
            if {$k eq "x"} {
                dict set broken $side 1
                continue
            }
            if {$k eq "="} continue
            set prev [dict get $last $side]
            if {$prev eq {}} {
                if {$k ne "c"} {error "column $name: the $side row starts without a contact"}
                continue
            }
            lassign $prev pk px
            if {[dict get $broken $side] || ($pk eq "c" && $k eq "c")} {
                if {$pk ne "c" || $k ne "c"} {error "column $name: a $side break must lie between contacts"}
            } elseif {$pk eq $k} {
                error "column $name: two $k items touch in the $side row"
            }
            set at [expr {max($at, $px + [gap $pk $k])}]

            # a width step needs poly.7 past the wider gate and poly.4 to the other
            set w [lindex $col [expr {$side eq "n" ? 4 : 5}]]
            lassign [dict get $rowgate $side] gx gw
            if {$k eq "g" && $gx ne {} && ![dict get $broken $side] && $w != $gw} {
                if {$pk eq "-"} {error "column $name: series devices in the $side row differ in width"}
                set at [expr {max($at, $gx + [step])}]
            }
        }
        if {$type eq "g" && $lastgate ne {}} {
            set at [expr {max($at, $lastgate + $pitch)}]
        }
        set at [expr {[iu $at] * 0.005}]
        set x($name) $at
        set prevx $at
        if {$type eq "g"} {set lastgate $at}
        foreach side {n p} token [list $tn $tp] {
            set k [kind $type $token]
            if {$k eq "x"} {dict set rowgate $side {}}
            if {$k in {x =}} continue
            dict set last $side [list $k $at]
            dict set broken $side 0
            if {$k eq "g"} {
                dict set rowgate $side [list $at [lindex $col [expr {$side eq "n" ? 4 : 5}]]]
            }
        }
    }
    foreach side {n p} {
        set prev [dict get $last $side]
        if {$prev ne {} && [lindex $prev 0] ne "c"} {error "the $side row ends without a contact"}
    }
    return [expr {$at + $end + $half_space}]
}

# Diffusion y range of a device of width w in a row.
proc ::ibrel::draw::yrange {side w} {
    variable ybase_n
    variable ytop_p
    if {$side eq "n"} {return [list $ybase_n [expr {$ybase_n + $w}]]}
    return [list [expr {$ytop_p - $w}] $ytop_p]
}

proc ::ibrel::draw::draw {} {
    variable x
    variable columns
    set pw [expr {[::ibrel::rules::value poly.1a] / 2.0}]
    set ext [::ibrel::rules::value poly.8]
    set c [expr {[::ibrel::rules::value licon.1] / 2.0}]
    set end [expr {$c + [::ibrel::rules::value licon.5c]}]
    set liext [::ibrel::rules::value li.5]
    set layers {n {ndiff scnmos ndiffc VGND} p {pdiff scpmoshvt pdiffc VPWR}}

    # device width of the gate on each side of every node
    set n [llength $columns]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $columns $i] name type tn tp wn wp
        if {$type ne "g"} continue
        foreach side {n p} token [list $tn $tp] w [list $wn $wp] {
            if {$token eq "x"} continue
            set left [lindex $columns [expr {$i - 1}] 0]
            set right [lindex $columns [expr {$i + 1}] 0]
            set wright($left,$side) $w
            set wleft($right,$side) $w
        }
    }

    # diffusion, split at each node where the widths differ
    foreach col $columns {
        lassign $col name type tn tp wn wp
        set cx $x($name)
        foreach side {n p} token [list $tn $tp] w [list $wn $wp] {
            set diff [lindex [dict get $layers $side] 0]
            set k [kind $type $token]
            if {$k eq "g"} {
                lassign [yrange $side $w] y1 y2
                rect $diff [expr {$cx - $pw}] $y1 [expr {$cx + $pw}] $y2
            } elseif {$k eq "="} {
                set w $wright($name,$side)
                lassign [yrange $side $w] y1 y2
                rect $diff $x([neighbour $name -1]) $y1 [expr {$x([neighbour $name 1]) - $pw}] $y2
            } elseif {$k ne "x"} {
                set wl [expr {[info exists wleft($name,$side)] ? $wleft($name,$side) : $wright($name,$side)}]
                set wr [expr {[info exists wright($name,$side)] ? $wright($name,$side) : $wleft($name,$side)}]
                set xl [expr {[info exists wleft($name,$side)] ? $x([neighbour $name -1]) + $pw : $cx - $end}]
                set xr [expr {[info exists wright($name,$side)] ? $x([neighbour $name 1]) - $pw : $cx + $end}]
                set jog $cx
                if {$wl > $wr} {set jog [expr {$xl + [::ibrel::rules::value poly.7]}]}
                if {$wr > $wl} {set jog [expr {$xr - [::ibrel::rules::value poly.7]}]}
                lassign [yrange $side $wl] y1 y2
                rect $diff $xl $y1 $jog $y2
                lassign [yrange $side $wr] y1 y2
                rect $diff $jog $y1 $xr $y2
                set wmin($name,$side) [expr {min($wl, $wr)}]
            }
        }
    }

    # gates
    foreach col $columns {
        lassign $col name type tn tp wn wp
        if {$type ne "g"} continue
        set cx $x($name)
        foreach side {n p} token [list $tn $tp] w [list $wn $wp] {
            if {$token eq "x"} continue
            lassign [yrange $side $w] y1 y2
            rect poly [expr {$cx - $pw}] [expr {$y1 - $ext}] [expr {$cx + $pw}] [expr {$y2 + $ext}]
        }
        if {$tn ne "x" && $tp ne "x" && $tn eq $tp} {
            rect poly [expr {$cx - $pw}] [lindex [yrange n $wn] 1] [expr {$cx + $pw}] [lindex [yrange p $wp] 0]
        }
        foreach side {n p} token [list $tn $tp] w [list $wn $wp] {
            if {$token eq "x"} continue
            lassign [yrange $side $w] y1 y2
            rect [lindex [dict get $layers $side] 1] [expr {$cx - $pw}] $y1 [expr {$cx + $pw}] $y2
        }
    }

    # contacts and their li1 pads
    set pitch [expr {2 * $c + [::ibrel::rules::value licon.2]}]
    set encl [::ibrel::rules::value licon.5a]
    set railgap [expr {[::ibrel::rules::value li.1] / 2.0 + [::ibrel::rules::value li.3] + $liext}]
    foreach col $columns {
        lassign $col name type tn tp
        if {$type ne "c"} continue
        set cx $x($name)
        foreach side {n p} token [list $tn $tp] {
            if {[kind c $token] ne "c"} continue
            lassign [dict get $layers $side] diff fet cont rail
            # keep the li1 pad a li1 space from the rail's li1
            lassign [yrange $side $wmin($name,$side)] y1 y2
            set y1 [expr {$y1 + $encl}]
            set y2 [expr {$y2 - $encl}]
            if {$side eq "n"} {
                set y1 [expr {max($y1, $railgap)}]
            } else {
                set y2 [expr {min($y2, $::ibrel::draw::height - $railgap)}]
            }

            # a rail contact takes one cut next to its rail, leaving the middle free
            if {$token eq $rail} {
                if {$side eq "n"} {
                    set y2 [expr {$y1 + 2 * $c}]
                } else {
                    set y1 [expr {$y2 - 2 * $c}]
                }
            }
            set count [expr {int(($y2 - $y1 + [::ibrel::rules::value licon.2]) / $pitch + 1e-9)}]
            if {$count < 1} {error "column $name: no room for a $side contact"}
            set first [expr {($y1 + $y2) / 2.0 - ($count - 1) * $pitch / 2.0}]
            for {set m 0} {$m < $count} {incr m} {
                set yc [expr {$first + $m * $pitch}]
                rect $cont [expr {$cx - $c}] [expr {$yc - $c}] [expr {$cx + $c}] [expr {$yc + $c}]
            }
            set lo [expr {$first - $c - $liext}]
            set hi [expr {$first + ($count - 1) * $pitch + $c + $liext}]
            if {$token eq $rail} {
                if {$side eq "n"} {set lo 0} else {set hi $::ibrel::draw::height}
            }
            rect locali [expr {$cx - $c}] $lo [expr {$cx + $c}] $hi
        }
    }
}

proc ::ibrel::draw::neighbour {name step} {
    variable columns
    set i [lsearch -index 0 $columns $name]
    return [lindex $columns [expr {$i + $step}] 0]
}

# Device width of a gate column's n or p half.
proc ::ibrel::draw::gate_width {col side} {
    variable columns
    set i [lsearch -index 0 $columns $col]
    if {$i < 0} {error "no column $col"}
    lassign [lindex $columns $i] name type tn tp wn wp
    if {$type ne "g"} {error "column $col is not a gate"}
    return [expr {$side eq "n" ? $wn : $wp}]
}
