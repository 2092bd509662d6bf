# Wires and contacts, placed by centre line in um.

namespace eval ::ibrel::draw {}

# Manhattan path of rectangles, each segment grown by half the width at its ends.
proc ::ibrel::draw::strip {layer width points} {
    set h [expr {$width / 2.0}]
    if {[llength $points] < 4 || [llength $points] % 2} {
        error "path on $layer needs x y pairs: $points"
    }
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} break
        if {$x1 != $x2 && $y1 != $y2} {error "path on $layer is not manhattan at $x1 $y1 $x2 $y2"}
        rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
            [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
    }
}

proc ::ibrel::draw::li {args} {
    strip locali [::ibrel::rules::value li.1] $args
}

proc ::ibrel::draw::m1 {args} {
    strip metal1 [::ibrel::rules::value met1.1] $args
}

proc ::ibrel::draw::poly {args} {
    strip poly [::ibrel::rules::value poly.1a] $args
}

# li1 to met1 contact, its met1 pad longer along dir (h or v)
proc ::ibrel::draw::mcon {x y {dir h}} {
    set c [expr {[::ibrel::rules::value mcon.1] / 2.0}]
    set a [expr {$c + [::ibrel::rules::value met1.4]}]
    set b [expr {$c + [::ibrel::rules::value met1.5]}]
    if {$dir eq "v"} {lassign [list $b $a] a b}
    rect viali [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
    rect locali [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
    rect metal1 [expr {$x - $b}] [expr {$y - $a}] [expr {$x + $b}] [expr {$y + $a}]
}

# Poly contact with its poly and li1 pads, each longer along its own dir.
proc ::ibrel::draw::pcon {x y {polydir h} {lidir v}} {
    set c [expr {[::ibrel::rules::value licon.1] / 2.0}]
    set a [expr {$c + [::ibrel::rules::value licon.8]}]
    set b [expr {$c + [::ibrel::rules::value licon.8a]}]
    set l [expr {$c + [::ibrel::rules::value li.5]}]
    if {$polydir eq "v"} {
        rect poly [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
    } else {
        rect poly [expr {$x - $b}] [expr {$y - $a}] [expr {$x + $b}] [expr {$y + $a}]
    }
    if {$lidir eq "v"} {
        rect locali [expr {$x - $c}] [expr {$y - $l}] [expr {$x + $c}] [expr {$y + $l}]
    } else {
        rect locali [expr {$x - $l}] [expr {$y - $c}] [expr {$x + $l}] [expr {$y + $c}]
    }
    rect polycont [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
}

# Poly from the diffusion edge of a gate's n or p half to height y.
proc ::ibrel::draw::gate_to {column side y} {
    variable x
    poly $x($column) [inner_edge [half $column $side]] $x($column) $y
}

# item of a column's n or p half
proc ::ibrel::draw::half {column side} {
    expr {$side eq "n" ? $column : "${column}_p"}
}

# Contact levels of split gates and the met1 tracks between the rails.
namespace eval ::ibrel::draw {
    variable lo 0.93
    variable hi 1.43
    variable tracks [list 0.525 $lo $hi 1.80 2.195]
}

# height of met1 track n
proc ::ibrel::draw::track {n} {
    variable tracks
    return [lindex $tracks $n]
}

# li1 from a column's n contact to its p contact.
proc ::ibrel::draw::spine {col} {
    variable x
    li $x($col) 0.5 $x($col) 2.2
}

# A gate half (or a whole gate, side "") with its contact at height y.
proc ::ibrel::draw::gate_pad {col side y {dir h}} {
    variable x
    if {$side ne ""} {gate_to $col $side $y}
    pcon $x($col) $y $dir v
}

# Split clock gate: the n half lands on the low track, the p half on the high.
proc ::ibrel::draw::split_gate {col} {
    variable x
    variable lo
    variable hi
    gate_pad $col n $lo
    mcon $x($col) $lo
    gate_pad $col p $hi
    mcon $x($col) $hi
}

# Crossed clock gate: the n half lands on the high track, and the p half is
# carried on a poly jog at height jog to the low track at x + dx.
proc ::ibrel::draw::crossed_gate {col dx jog {dir h}} {
    variable x
    variable lo
    variable hi
    gate_pad $col n $hi $dir
    mcon $x($col) $hi
    set xj [expr {$x($col) + $dx}]
    poly $x($col) [inner_edge [half $col p]] $x($col) $jog $xj $jog $xj $lo
    pcon $xj $lo $dir v
    mcon $xj $lo
}
