package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set temp [makeDirectory between_runs]

source [file join $root tests helpers.tcl]
source [file join $root benches between.tcl]

set table [stated::constraint_table [slurp [file join $cases stated_cell.lib]] ibrel_edfrtp_1 DE setup_rising rise_constraint]

proc ns {values} {
    lmap value $values {format %.4g [expr {$value * 1e9}]}
}

test between-1.1 {the index takes the midpoint of each segment} -body {
    ns [between::refined {0.01e-9 0.5e-9 1.5e-9}]
} -result {0.01 0.255 0.5 1 1.5}

test between-1.2 {a table of two indices has 16 points off its grid, one of one index has 2} -body {
    list [llength [between::points {0.01e-9 0.5e-9 1.5e-9} 2]] [lmap point [between::points {0.01e-9 0.5e-9 1.5e-9} 1] {
        ns [lindex $point 0]
    }]
} -result {16 {0.255 1}}

test between-2.1 {the greatest limit of the parts is kept at a point, in both orders} -body {
    set a {{0.255e-9 0.31e-9 100e-12}}
    set b {{0.255e-9 0.31e-9 180e-12}}
    lmap order [list [list $a $b] [list $b $a]] {
        format %.1f [expr {[lindex [between::least_margin $table $order] 0] * 1e12}]
    }
} -result {-5.0 -5.0}

test between-2.2 {the least margin over the points is kept, in both orders} -body {
    set a {0.255e-9 0.31e-9 170e-12}
    set b {0.01e-9 0.165e-9 180e-12}
    lmap order [list [list $a $b] [list $b $a]] {
        lassign [between::least_margin $table [list $order]] margin related
        list [format %.1f [expr {$margin * 1e12}]] [ns $related]
    }
} -result {{5.0 0.255} {5.0 0.255}}

test between-2.3 {a table of one index is interpolated along it} -body {
    set one {{0.01 0.5 1.5} {} {{0.2 0.3 0.5}}}
    lassign [between::least_margin $one [list {{1.0e-9 "" 380e-12}}]] margin
    format %.1f [expr {$margin * 1e12}]
} -result 20.0

test between-3.1 {a value just past 5% below a large limit is a miss, and one just inside holds} -body {
    list [between::miss -5.01e-12 -100e-12] [between::miss -4.99e-12 100e-12]
} -result {1 0}

test between-3.2 {a value just past 2 ps below a small limit is a miss, and one just inside holds} -body {
    list [between::miss -2.01e-12 10e-12] [between::miss -1.99e-12 -10e-12]
} -result {1 0}

test between-4.1 {a garbled line of a job fails} -body {
    set path [file join $temp garbled.txt]
    sim::spit $path "1e-11 2.55e-10 -3.09375E-10\n1e-11 2.55e-10 -3.0.9E-10\n"
    between::read_limits $path
} -returnCodes error -match glob -result {*garbled.txt: garbled line '1e-11 2.55e-10 -3.0.9E-10'}

test between-4.2 {an empty job fails, and a missing one too} -body {
    set path [file join $temp empty.txt]
    sim::spit $path "\n"
    list [catch {between::read_limits $path} message] $message \
        [catch {between::read_limits [file join $temp none.txt]} message] [string match *none.txt* $message]
} -match glob -result {1 {*empty.txt holds no limits} 1 1}

cleanupTests
