package require tcltest 2.5
namespace import ::tcltest::*

set driver [file join [file dirname [file normalize [info script]]] run.tcl]
set temp [makeDirectory driver]

# one suite of one .test file, with a pending file unless it is empty
proc suite {name tests {pending ""}} {
    set folder [file join $::temp $name]
    file mkdir $folder
    set text "package require tcltest 2.5\nnamespace import ::tcltest::*\n$tests\ncleanupTests\n"
    makeFile $text one.test $folder
    if {$pending ne ""} {
        makeFile $pending pending $folder
    }
    return $folder
}

# exit code and last line of the driver on a suite
proc drive {folder} {
    set log [file join $folder run.log]
    set code 0
    if {[catch {exec [info nameofexecutable] $::driver -tests $folder \
            -pending [file join $folder pending] > $log 2>@1}]} {
        set code [expr {[lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : -1}]
    }
    set stream [open $log]
    set last [lindex [split [string trim [read $stream]] \n] end]
    close $stream
    list $code $last
}

set pass {test one-1 {} {expr 1} 1}
set fail {test one-2 {} {expr 1} 2}

test driver-1.1 {passing suite without pending file} -body {
    drive [suite passing $pass]
} -result {0 {1 passed, 0 failed}}

test driver-1.2 {unlisted failure fails} -body {
    drive [suite unlisted "$pass\n$fail"]
} -result {1 {1 passed, 1 failed}}

test driver-1.3 {listed failure is a miss} -body {
    drive [suite listed "$pass\n$fail" "tests:one-2    known miss"]
} -result {0 {1 passed, 1 failed}}

test driver-1.4 {listed test that passes fails} -body {
    drive [suite stale $pass "tests:one-1    fixed since"]
} -result {1 {1 passed, 0 failed}}

test driver-1.5 {listed test that does not exist fails} -body {
    drive [suite missing $pass "tests:one-9    no such test"]
} -result {1 {1 passed, 0 failed}}

test driver-1.6 {error while sourcing fails} -body {
    drive [suite broken "$pass\nerror {broken suite}"]
} -result {1 {1 passed, 1 failed}}

test driver-1.7 {skipped test fails} -body {
    drive [suite skipped "test one-3 {} -constraints nokit -body {expr 1} -result 1"]
} -result {1 {0 passed, 1 failed}}

cleanupTests
