# Device rows. The n row and the p row are each a list of items from left to
# right, placed apart from each other:
#   c NAME NET      a diffusion contact on NET
#   j NAME          a node between two gates, not contacted
#   g NAME NET W    a gate on NET of a device W um wide
# Two contacts in a row make a diffusion break. An item may end with options:
#   at ITEM         the same x as ITEM (a gate of the other row, say)
#   after ITEM D    at least D right of ITEM
# place works out every x from the rules, and draw paints diffusion, gates,
# contacts and their li1 pads.

namespace eval ::ibrel::draw {
    variable ybase_n 0.235
    variable ytop_p 2.485
    variable x
    variable rows
}

proc ::ibrel::draw::rule {id} {
    return [::ibrel::rules::value $id]
}

# Contact enclosure by diffusion across the row, licon.5a, where the
# enclosure along the row is licon.5c or more.
proc ::ibrel::draw::contact_end {} {
    return [expr {[rule licon.1] / 2.0 + [rule licon.5a]}]
}

proc ::ibrel::draw::gap {a b} {
    set gate [rule poly.1a]
    set contact_to_gate [expr {$gate / 2.0 + [::ibrel::rules::value licon.11 stdcell] + [rule licon.1] / 2.0}]
    set gate_to_node [expr {($gate + [rule poly.2]) / 2.0}]
    switch -- "$a$b" {
        cg - gc {return $contact_to_gate}
        gj - jg {return $gate_to_node}
        cc {return [expr {2 * [contact_end] + [rule diff/tap.3]}]}
        default {error "no rule for $a next to $b"}
    }
}

# Least gate pitch across a contact where the device width steps.
proc ::ibrel::draw::step {} {
    return [expr {[rule poly.1a] + [rule poly.7] + [rule poly.4]}]
}

proc ::ibrel::draw::options {it} {
    set fixed [expr {[lindex $it 0] eq "g" ? 4 : ([lindex $it 0] eq "c" ? 3 : 2)}]
    set words [lrange $it $fixed end]
    set parsed {}
    while {[llength $words]} {
        set words [lassign $words key]
        switch -- $key {
            at {set words [lassign $words a]; lappend parsed [list at $a 0]}
            after {set words [lassign $words a d]; lappend parsed [list after $a $d]}
            default {error "item [lindex $it 1]: unknown option $key"}
        }
    }
    return $parsed
}

proc ::ibrel::draw::width_of {it} {
    if {[lindex $it 0] ne "g"} {error "item [lindex $it 1] is not a gate"}
    return [lindex $it 3]
}

# Check the rows and work out every x. The result is the right edge of the
# last diffusion plus half a diffusion space, where any neighbour abuts.
proc ::ibrel::draw::place {nrow prow} {
    variable x
    variable rows
    array unset x
    set rows [dict create n $nrow p $prow]
    set names {}
    foreach side {n p} {
        set prev {}
        foreach it [dict get $rows $side] {
            lassign $it kind name
            if {$kind ni {c j g}} {error "item $name: kind $kind is none of c, j, g"}
            if {$name in $names} {error "item $name appears twice"}
            lappend names $name
            if {$prev eq {} && $kind ne "c"} {error "the $side row starts without a contact"}
            if {$prev ne {}} {
                set pk [lindex $prev 0]
                if {$pk eq $kind && $kind ne "c"} {error "item $name: two $kind items touch in the $side row"}
                if {"$pk$kind" in {cj jc}} {error "item $name: a contact touches an uncontacted node"}
            }
            set prev $it
        }
        if {[lindex $prev 0] ne "c"} {error "the $side row ends without a contact"}
    }
    set start [expr {[rule diff/tap.3] / 2.0 + [contact_end]}]
    foreach name $names {set x($name) $start}

    # Each x is raised until every constraint holds. An x only grows, so this ends.
    for {set pass 0} {$pass < 100} {incr pass} {
        set moved 0
        foreach side {n p} {
            set row [dict get $rows $side]
            for {set i 0} {$i < [llength $row]} {incr i} {
                set it [lindex $row $i]
                lassign $it kind name
                set least $x($name)
                if {$i > 0} {
                    set prev [lindex $row [expr {$i - 1}]]
                    set pname [lindex $prev 1]
                    set least [expr {max($least, $x($pname) + [gap [lindex $prev 0] $kind])}]
                    # a width step across a contact needs more than the contacted pitch
                    if {$kind eq "g" && $i > 1} {
                        set before [lindex $row [expr {$i - 2}]]
                        if {[lindex $before 0] eq "g" && [width_of $before] != [width_of $it]} {
                            if {[lindex $prev 0] eq "j"} {
                                error "item $name: series devices in the $side row differ in width"
                            }
                            set least [expr {max($least, $x([lindex $before 1]) + [step])}]
                        }
                    }
                }
                foreach option [options $it] {
                    lassign $option key a b
                    switch -- $key {
                        at - after {set least [expr {max($least, $x($a) + $b)}]}
                    }
                }
                set least [expr {[steps $least] * $::ibrel::draw::unit}]
                if {$least > $x($name) + 1e-9} {
                    set x($name) $least
                    set moved 1
                }
                # the item that this one is at must follow it
                foreach option [options $it] {
                    lassign $option key a b
                    if {$key eq "at" && $x($a) < $x($name) - 1e-9} {
                        set x($a) $x($name)
                        set moved 1
                    }
                }
            }
        }
        if {!$moved} break
    }
    if {$moved} {error "the row constraints do not settle"}
    set right 0
    foreach side {n p} {
        set last [lindex [dict get $rows $side] end 1]
        set right [expr {max($right, $x($last) + [contact_end] + [rule diff/tap.3] / 2.0)}]
    }
    return $right
}

# Diffusion y range of a device of width w in a row.
proc ::ibrel::draw::yrange {side w} {
    variable ybase_n
    variable ytop_p
    if {$side eq "n"} {return [list $ybase_n [expr {$ybase_n + $w}]]}
    return [list [expr {$ytop_p - $w}] $ytop_p]
}

# Device width of a gate item.
proc ::ibrel::draw::gate_width {name} {
    variable rows
    foreach side {n p} {
        foreach it [dict get $rows $side] {
            if {[lindex $it 1] eq $name} {return [width_of $it]}
        }
    }
    error "no item $name"
}

proc ::ibrel::draw::side_of {name} {
    variable rows
    foreach side {n p} {
        if {[lsearch -index 1 [dict get $rows $side] $name] >= 0} {return $side}
    }
    error "no item $name"
}

# y of the edge of a gate's diffusion that faces the middle of the cell
proc ::ibrel::draw::inner_edge {name} {
    set side [side_of $name]
    lassign [yrange $side [gate_width $name]] y1 y2
    return [expr {$side eq "n" ? $y2 : $y1}]
}

proc ::ibrel::draw::draw {} {
    variable x
    variable rows
    set half_gate [expr {[rule poly.1a] / 2.0}]
    set ext [rule poly.8]
    set c [expr {[rule licon.1] / 2.0}]
    set end [contact_end]
    set liext [rule li.5]
    set layers {n {ndiff scnmos ndiffc VGND} p {pdiff scpmoshvt pdiffc VPWR}}

    foreach side {n p} {
        lassign [dict get $layers $side] diff fet cont rail
        set row [dict get $rows $side]
        set count [llength $row]
        for {set i 0} {$i < $count} {incr i} {
            lassign [lindex $row $i] kind name net w
            set cx $x($name)
            if {$kind eq "g"} {
                lassign [yrange $side $w] y1 y2
                rect $diff [expr {$cx - $half_gate}] $y1 [expr {$cx + $half_gate}] $y2
                rect poly [expr {$cx - $half_gate}] [expr {$y1 - $ext}] [expr {$cx + $half_gate}] [expr {$y2 + $ext}]
                rect $fet [expr {$cx - $half_gate}] $y1 [expr {$cx + $half_gate}] $y2
                continue
            }

            # the node's diffusion, stepped where its two gates differ in width
            set left [expr {$i > 0 ? [lindex $row [expr {$i - 1}]] : {}}]
            set right [expr {$i < $count - 1 ? [lindex $row [expr {$i + 1}]] : {}}]
            if {[lindex $left 0] ne "g"} {set left {}}
            if {[lindex $right 0] ne "g"} {set right {}}
            if {$left eq {} && $right eq {}} {error "contact $name has no gate beside it"}
            set wl [expr {$left ne {} ? [width_of $left] : [width_of $right]}]
            set wr [expr {$right ne {} ? [width_of $right] : $wl}]
            set xl [expr {$left ne {} ? $x([lindex $left 1]) + $half_gate : $cx - $end}]
            set xr [expr {$right ne {} ? $x([lindex $right 1]) - $half_gate : $cx + $end}]
            set jog $cx
            if {$wl > $wr} {set jog [expr {$xl + [rule poly.7]}]}
            if {$wr > $wl} {set jog [expr {$xr - [rule poly.7]}]}
            lassign [yrange $side $wl] y1 y2
            rect $diff $xl $y1 $jog $y2
            lassign [yrange $side $wr] y1 y2
            rect $diff $jog $y1 $xr $y2
            if {$kind eq "j"} continue

            # Contacts sit in the narrower part, a li1 space from the rail's li1.
            # At a row end the diffusion encloses them by licon.5a along the row
            # and so by licon.5c across it.
            lassign [yrange $side [expr {min($wl, $wr)}]] y1 y2
            set across [expr {$left eq {} || $right eq {} ? [rule licon.5c] : [rule licon.5a]}]
            set y1 [expr {$y1 + $across}]
            set y2 [expr {$y2 - $across}]
            set railgap [expr {[rule li.1] / 2.0 + [rule li.3] + $liext}]
            if {$side eq "n"} {
                set y1 [expr {max($y1, $railgap)}]
            } else {
                set y2 [expr {min($y2, $::ibrel::draw::height - $railgap)}]
            }
            # a rail contact takes one cut next to its rail
            if {$net eq $rail} {
                if {$side eq "n"} {
                    set y2 [expr {$y1 + 2 * $c}]
                } else {
                    set y1 [expr {$y2 - 2 * $c}]
                }
            }
            set pitch [expr {2 * $c + [rule licon.2]}]
            set cuts [expr {int(($y2 - $y1 + [rule licon.2]) / $pitch + 1e-9)}]
            if {$cuts < 1} {error "contact $name: no room for a cut"}
            set first [expr {($y1 + $y2) / 2.0 - ($cuts - 1) * $pitch / 2.0}]
            for {set m 0} {$m < $cuts} {incr m} {
                set yc [expr {$first + $m * $pitch}]
                rect $cont [expr {$cx - $c}] [expr {$yc - $c}] [expr {$cx + $c}] [expr {$yc + $c}]
            }
            set lo [expr {$first - $c - $liext}]
            set hi [expr {$first + ($cuts - 1) * $pitch + $c + $liext}]
            if {$net eq $rail} {
                if {$side eq "n"} {set lo 0} else {set hi $::ibrel::draw::height}
            }
            rect locali [expr {$cx - $c}] $lo [expr {$cx + $c}] $hi
        }
    }
}


# Aligned columns, the shorthand for a cell whose n and p gates mostly share
# their x. A column from left to right is
#   NAME c NNET PNET          a diffusion contact in each row
#   NAME g NGATE PGATE WN WP  a gate with its device widths
# and either may end with a least distance from the previous column. In a
# contact column "-" is a node between two gates with no contact. In any
# column "=" is diffusion passing on and "x" no diffusion at all. Each column
# gives an n item NAME and a p item NAME_p at the same x, and a gate column
# on one net in both rows is joined by poly.
namespace eval ::ibrel::draw {
    variable joined {}
}

proc ::ibrel::draw::columns {spec} {
    variable x
    variable joined
    set joined {}
    set nrow {}
    set prow {}
    set previous {}
    set previous_gate {}
    foreach line [split $spec \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        lassign $line name type tn tp
        if {$type ni {c g}} {error "column $name: type $type is neither c nor g"}
        set least [lindex $line [expr {$type eq "g" ? 6 : 4}]]
        set options {}
        if {$least ne "" && $previous ne ""} {lappend options after $previous $least}
        # neighbouring gate columns keep the poly pitch, in whichever row
        if {$type eq "g" && $previous_gate ne ""} {
            lappend options after $previous_gate [expr {[rule poly.1a] + [rule poly.2]}]
        }
        set placed {}
        foreach side {n p} token [list $tn $tp] {
            if {$token in {x =}} continue
            set item_name [expr {$side eq "n" ? $name : "${name}_p"}]
            if {$type eq "c"} {
                set item [expr {$token eq "-" ? [list j $item_name] : [list c $item_name $token]}]
            } else {
                set item [list g $item_name $token [lindex $line [expr {$side eq "n" ? 4 : 5}]]]
            }
            if {$placed eq ""} {
                lappend item {*}$options
                set placed $item_name
            } else {
                lappend item at $placed
            }
            if {$side eq "n"} {lappend nrow $item} else {lappend prow $item}
        }
        if {$placed eq ""} {error "column $name has no item in either row"}
        set previous $placed
        if {$type eq "g"} {
            set previous_gate $placed
            if {$tn eq $tp && $tn ne "x"} {lappend joined $name}
        }
    }
    set right [place $nrow $prow]
    foreach key [array names x *_p] {
        set column [string range $key 0 end-2]
        if {![info exists x($column)]} {set x($column) $x($key)}
    }
    return $right
}

# Poly through the middle of every gate column on one net in both rows.
proc ::ibrel::draw::join_columns {} {
    variable joined
    variable x
    foreach column $joined {
        poly $x($column) [inner_edge $column] $x($column) [inner_edge ${column}_p]
    }
}
