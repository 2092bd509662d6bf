# Constraints between the Liberty's grid points. At the midpoints of each
# constraint table's index, the capture limit of every side state is
# searched as the characteriser searches it, and the value that STA
# interpolates from the committed Liberty is set against the greatest of
# them. A value more than 5% or 2 ps below that limit is a miss.

source [file join [file dirname [file dirname [file normalize [info script]]]] char char.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] benches stated.tcl]

namespace eval ::between {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable corners {tt_025C_1v80 ss_100C_1v60}
    # how far STA's value may lie below the limit
    variable share 0.05
    variable least 2e-12
}

# The index with the midpoint of each segment added.
proc between::refined {index} {
    set points [list [lindex $index 0]]
    foreach low [lrange $index 0 end-1] high [lrange $index 1 end] {
        lappend points [expr {($low + $high) / 2}] $high
    }
    return $points
}

# Points of a table that are not grid points: {related pin} in seconds,
# pin "" for a table of one index.
proc between::points {index grid} {
    set fine [refined $index]
    set points {}
    if {$grid == 1} {
        foreach x [lrange $fine 1 end-1] {
            if {$x ni $index} {lappend points [list $x ""]}
        }
        return $points
    }
    foreach x $fine {
        foreach y $fine {
            if {$x in $index && $y in $index} continue
            lappend points [list $x $y]
        }
    }
    return $points
}

# Liberty tables of a cell with the parts that state them, each as
# {pin related type group parts}.
proc between::tables {facts} {
    set tables {}
    foreach pin [dict get $facts inputs] {
        foreach timing [char::input_timings $facts $pin] {
            lassign $timing type related groups
            foreach {group parts} $groups {
                lappend tables [list $pin $related $type $group $parts]
            }
        }
    }
    return $tables
}

# The greatest capture limit over the side states of a part at each point.
proc between::measure {facts corner part folder} {
    set table [lsearch -inline -index 0 [char::constraint_tables $facts] $part]
    if {$table eq ""} {
        error "[dict get $facts cell] has no part $part"
    }
    lassign $table name - grid
    set kinds [char::kinds $table]
    set lines {}
    set n 0
    foreach point [points [dict get $facts indices constraint] $grid] {
        lassign $point related slew
        set limits [lmap kind $kinds {
            set found [char::search $facts $corner $kind $related [expr {$slew eq "" ? $related : $slew}] \
                $folder ${name}_[incr n]]
            lindex [dict get $found limit] 1
        }]
        lappend lines [list $related $slew [tcl::mathfunc::max {*}$limits]]
    }
    return $lines
}

# The limits a job printed, each line {related pin limit}.
proc between::read_limits {path} {
    set lines {}
    foreach line [split [string trim [sim::slurp $path]] \n] {
        if {[catch {llength $line} count] || $count != 3
                || ![string is double -strict [lindex $line 0]] || ![string is double -strict [lindex $line 2]]
                || ([lindex $line 1] ne "" && ![string is double -strict [lindex $line 1]])} {
            error "$path: garbled line '$line'"
        }
        lappend lines $line
    }
    if {![llength $lines]} {
        error "$path holds no limits"
    }
    return $lines
}

# The margin of STA's value over the limit at each point, keeping the
# least: {margin related pin stated limit}, in seconds. The limit at a point
# is the greatest of the parts'.
proc between::least_margin {table parts_limits} {
    set limits [dict create]
    foreach lines $parts_limits {
        foreach line $lines {
            lassign $line related pin limit
            set key [list $related $pin]
            if {![dict exists $limits $key] || $limit > [dict get $limits $key]} {
                dict set limits $key $limit
            }
        }
    }
    set least ""
    dict for {key limit} $limits {
        lassign $key related pin
        set stated [expr {1e-9 * [stated::interpolate $table [expr {$related * 1e9}] \
            [expr {$pin eq "" ? "" : $pin * 1e9}]]}]
        set margin [expr {$stated - $limit}]
        if {$least eq "" || $margin < [lindex $least 0]} {
            set least [list $margin $related $pin $stated $limit]
        }
    }
    return $least
}

# A margin is a miss where STA's value lies below the limit by more than
# 5% of the limit or 2 ps, whichever is greater.
proc between::miss {margin limit} {
    variable share
    variable least
    expr {-$margin > max($share * abs($limit), $least)}
}

proc between::jobs {} {
    variable corners
    set jobs {}
    foreach cell [::ibrel::library::cells] {
        set facts [char::lef_facts $cell [file join $between::root lef $cell.lef]]
        foreach corner $corners {
            foreach table [char::constraint_tables $facts] {
                lappend jobs $cell/$corner/[lindex $table 0]
            }
        }
    }
    return $jobs
}

proc between::report {out command results} {
    set limits [dict create]
    foreach path $results {
        set part [file rootname [file tail $path]]
        set corner [file tail [file dirname $path]]
        set cell [file tail [file dirname [file dirname $path]]]
        dict set limits $cell $corner $part [read_limits $path]
    }
    set rows {}
    set misses {}
    dict for {cell by_corner} $limits {
        dict for {corner parts} $by_corner {
            set facts [char::facts $cell [list [file join $between::root build extracted $cell.spice]]]
            set text [sim::slurp [file join $between::root lib ibrel__$corner.lib]]
            foreach entry [tables $facts] {
                lassign $entry pin related type group names
                set names [concat {*}$names]
                if {[llength [lmap name $names {expr {[dict exists $parts $name] ? $name : [continue]}}]] != [llength $names]} {
                    error "$cell at $corner: no limits for [join $names {, }]"
                }
                set table [stated::constraint_table $text $cell $pin $type $group $related]
                lassign [least_margin $table [lmap name $names {dict get $parts $name}]] margin x y stated limit
                set where [format "%.3g ns" [expr {$x * 1e9}]]
                if {$y ne ""} {
                    append where [format ", %.3g ns" [expr {$y * 1e9}]]
                }
                set missed [miss $margin $limit]
                lappend rows [list $cell $corner "$pin $type [string map {_constraint ""} $group]" $where \
                    [format %.1f [expr {$stated * 1e12}]] [format %.1f [expr {$limit * 1e12}]] \
                    [format %.1f [expr {$margin * 1e12}]] [expr {$missed ? "miss" : "holds"}]]
                if {$missed} {
                    lappend misses "$cell $corner $pin $type $group at $where"
                }
            }
        }
    }
    set text [join [list \
        ".. Generated by benches/between.tcl report; edit the generator, not this file." "" \
        "Constraints between grid points" \
        "===============================" "" \
        "Made by $command at commit [sim::commit]. For each constraint table the row gives the midpoint of the\
        index with the least margin of the value that STA interpolates from the committed Liberty over the\
        greatest capture limit of the side states there, searched as the characteriser searches it. The\
        transitions are those of the related pin and then of the constrained pin. A value more than 5% or\
        2 ps below the limit is a miss." "" \
        [sim::table {cell corner table transitions stated_ps limit_ps margin_ps result} $rows]] \n]
    sim::spit $out $text\n
    return $misses
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        switch -- [lindex $argv 0] {
            jobs {
                puts [join [between::jobs] " "]
            }
            measure {
                if {[llength $argv] != 6} {
                    error "usage: tclsh benches/between.tcl measure CELL CORNER PART FOLDER NETLIST"
                }
                lassign $argv - cell corner part folder netlist
                set facts [char::prepare $cell $corner [list $netlist]]
                puts [join [between::measure $facts $corner $part $folder] \n]
            }
            report {
                if {[llength $argv] < 4} {
                    error "usage: tclsh benches/between.tcl report OUT COMMAND RESULT..."
                }
                lassign $argv - out command
                foreach miss [between::report $out $command [lrange $argv 3 end]] {
                    puts "miss     $miss"
                }
                puts "report   $out"
            }
            default {
                error "usage: tclsh benches/between.tcl jobs|measure|report ..."
            }
        }
    } message]} {
        puts stderr "between: $message"
        exit 1
    }
}
