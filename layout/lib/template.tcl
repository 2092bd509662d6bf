# Tapless row-cell template on the unithd site, with the kit's rails and
# implant bands

namespace eval ::ibrel::draw {
    variable height 2.72
    variable site 0.46
    variable rail_width 0.48
    variable width 0
    # magscale 1 2: the internal unit is 0.005 um
    variable unit 0.005
}

# a length in um as a whole number of grid steps
proc ::ibrel::draw::steps {v} {
    variable unit
    return [expr {round($v / $unit)}]
}

# a length in um on the grid, as Magic reads it
proc ::ibrel::draw::length {v} {
    variable unit
    return [format %.3fum [expr {[steps $v] * $unit}]]
}

proc ::ibrel::draw::rect {layer x1 y1 x2 y2} {
    if {$x2 < $x1} {lassign [list $x2 $x1] x1 x2}
    if {$y2 < $y1} {lassign [list $y2 $y1] y1 y2}
    box values [length $x1] [length $y1] [length $x2] [length $y2]
    paint $layer
}

# Cell frame: rails, wells, implant bands, boundary and LEF properties.
proc ::ibrel::draw::frame {cell sites} {
    variable height
    variable site
    variable rail_width
    variable width

    tech unlock scnmos
    tech unlock scpmoshvt
    drc off
    snap internal
    load $cell -force
    set width [expr {$sites * $site}]
    set h $height
    set r [expr {$rail_width / 2.0}]

    # met1 rails with li1 under them
    rect metal1 0 [expr {-$r}] $width $r
    rect metal1 0 [expr {$h - $r}] $width [expr {$h + $r}]
    set li [expr {[::ibrel::rules::value li.1] / 2.0}]
    rect locali 0 [expr {-$li}] $width $li
    rect locali 0 [expr {$h - $li}] $width [expr {$h + $li}]
    set c [expr {[::ibrel::rules::value mcon.1] / 2.0}]
    for {set i 0} {$i < $sites} {incr i} {
        set x [expr {($i + 0.5) * $site}]
        rect viali [expr {$x - $c}] [expr {-$c}] [expr {$x + $c}] $c
        rect viali [expr {$x - $c}] [expr {$h - $c}] [expr {$x + $c}] [expr {$h + $c}]
    }

    # wells
    lassign [::ibrel::rules::template_band nwell] nb nt nl nr
    rect nwell [expr {-$nl}] $nb [expr {$width + $nr}] $nt
    # pwell has no mask and only names the nfets' body for extraction.
    rect pwell 0 0.105 $width 0.985

    # implant bands as mask hints, in internal units
    foreach {layer prop} {nsdm MASKHINTS_NSDM psdm MASKHINTS_PSDM hvtp MASKHINTS_HVTP} {
        lassign [::ibrel::rules::template_band $layer] yb yt xl xr
        property $prop "[steps [expr {-$xl}]] [steps $yb] [steps [expr {$width + $xr}]] [steps $yt]"
    }
    # Magic writes prBoundary and areaid.standardc at the fixed box
    lassign [::ibrel::rules::template_band areaid.standardc] ab at al ar
    if {$ab != 0 || $at != $h || $al != 0 || $ar != 0} {
        error "the kit's areaid.standardc band $ab $at does not fit a $h um row"
    }
    property FIXED_BBOX "0 [steps $ab] [steps $width] [steps $at]"
    property LEFclass CORE
    property LEFsite unithd
    property LEFsymmetry "X Y"
    return $width
}

# A port: label on a layer, made a port in the top cell.
proc ::ibrel::draw::pin {name layer x1 y1 x2 y2 index class use} {
    box values [length $x1] [length $y1] [length $x2] [length $y2]
    label $name FreeSans 0.1um 0 0 0 c $layer
    port make $index
    port class $class
    port use $use
}

# A signal port on li1 of the least width, centred on x.
proc ::ibrel::draw::li_pin {name x y1 y2 index class use} {
    set half [expr {[::ibrel::rules::value li.1] / 2.0}]
    pin $name locali [expr {$x - $half}] $y1 [expr {$x + $half}] $y2 $index $class $use
}

# Supply ports in the kit's form.
proc ::ibrel::draw::supply_ports {first} {
    variable height
    variable width
    set r [expr {$::ibrel::draw::rail_width / 2.0}]
    set h $height
    set x [expr {$::ibrel::draw::site / 2.0}]
    set half [expr {[::ibrel::rules::value li.1] / 2.0}]
    pin VGND metal1 0 [expr {-$r}] $width $r $first inout ground
    pin VNB pwell [expr {$x - $half}] 0.2 [expr {$x + $half}] 0.3 [expr {$first + 1}] inout ground
    pin VPB nwell [expr {$x - $half}] [expr {$h - 0.3}] [expr {$x + $half}] [expr {$h - 0.2}] [expr {$first + 2}] inout power
    pin VPWR metal1 0 [expr {$h - $r}] $width [expr {$h + $r}] [expr {$first + 3}] inout power
}
