# Deliberate test bug: replaces every tap cell within 15 um of the Ibrel cell
# nearest the core's centre by a fill_1 in the finished block's database, and
# lists the replaced taps for tap_reach_gds.py. The fill keeps the wells and
# rails whole, and a row whose every tap lies within the 15 um loses its taps.

set final build/block/results/sky130hd/ibrel_block/base/6_final.odb
set listing build/block/tap_reach.txt
set reach_um 15.0

read_db $final
set block [ord::get_db_block]
set dbu [[$block getTech] getDbUnitsPerMicron]
set db [$block getDataBase]
set fill [$db findMaster sky130_fd_sc_hd__fill_1]
if {$fill eq "NULL"} {
    error "no sky130_fd_sc_hd__fill_1 master"
}

# Ibrel cell nearest the core's centre
set core [$block getCoreArea]
set cx [expr {([$core xMin] + [$core xMax]) / 2.0}]
set cy [expr {([$core yMin] + [$core yMax]) / 2.0}]
set target ""
foreach inst [$block getInsts] {
    if {![string match ibrel_* [[$inst getMaster] getName]]} {
        continue
    }
    set box [$inst getBBox]
    set distance [expr {hypot(([$box xMin] + [$box xMax]) / 2.0 - $cx, ([$box yMin] + [$box yMax]) / 2.0 - $cy)}]
    if {$target eq "" || $distance < $nearest} {
        set target $inst
        set nearest $distance
    }
}
if {$target eq ""} {
    error "no Ibrel cell in $final"
}
set cell [$target getBBox]

# gap between two boxes in um
proc gap {a b} {
    set dx [expr {max(0, max([$a xMin] - [$b xMax], [$b xMin] - [$a xMax]))}]
    set dy [expr {max(0, max([$a yMin] - [$b yMax], [$b yMin] - [$a yMax]))}]
    expr {hypot($dx, $dy) / $::dbu}
}

# taps to replace
set taps {}
foreach inst [$block getInsts] {
    if {[[$inst getMaster] getName] eq "sky130_fd_sc_hd__tapvpwrvgnd_1" && [gap $cell [$inst getBBox]] < $reach_um} {
        lappend taps $inst
    }
}
if {[llength $taps] == 0} {
    error "no tap within $reach_um um of [$target getName]"
}

set stream [open $listing w]
puts $stream "# taps replaced near [$target getName]"
foreach tap $taps {
    lassign [$tap getLocation] x y
    set orient [$tap getOrient]
    set name [$tap getName]
    set power [[$tap findITerm VPWR] getNet]
    set ground [[$tap findITerm VGND] getNet]
    puts $stream "$name $x $y $orient"
    odb::dbInst_destroy $tap
    set filler [odb::dbInst_create $block $fill FILLER_$name]
    $filler setOrient $orient
    $filler setLocation $x $y
    $filler setPlacementStatus PLACED
    foreach {pin net} [list VPWR $power VPB $power VGND $ground VNB $ground] {
        [$filler findITerm $pin] connect $net
    }
}
close $stream
puts "replaced [llength $taps] taps near [$target getName]"
write_db $final
