# Run every tests/*.test, each in its own tclsh, and hold failures against
# the tests: rows of signoff/pending. A failure listed there is a known miss
# and keeps the exit status at 0. Anything else wrong exits 1.

# child: run one test file and write one line per test to a result file
if {[lindex $argv 0] eq "-child"} {
    lassign $argv - test_file result_file temp_folder
    set argv {}
    package require tcltest 2.5
    tcltest::configure -tmpdir $temp_folder
    namespace eval ::ibrel::driver [list variable channel [open $result_file w]]

    # A skipped test counts as failed, since a check that cannot run must fail.
    rename ::tcltest::test ::tcltest::DriverTest
    proc ::tcltest::test {name args} {
        variable numTests
        set channel $::ibrel::driver::channel
        set before [list $numTests(Passed) $numTests(Failed) $numTests(Skipped)]
        uplevel 1 [list ::tcltest::DriverTest $name {*}$args]
        lassign $before passed failed skipped
        if {$numTests(Failed) > $failed} {
            puts $channel [list failed $name]
        } elseif {$numTests(Skipped) > $skipped} {
            puts $channel [list skipped $name]
        } elseif {$numTests(Passed) > $passed} {
            puts $channel [list passed $name]
        }
        flush $channel
    }

    if {[catch {uplevel #0 [list source $test_file]} message]} {
        puts $::ibrel::driver::channel [list error [string map {\n " "} $message]]
    }
    puts $::ibrel::driver::channel done
    close $::ibrel::driver::channel
    exit 0
}

set self [file normalize [info script]]
set here [file dirname $self]
set options [dict create -tests $here -pending [file join [file dirname $here] signoff pending]]
if {[llength $argv] % 2 != 0} {
    puts stderr "usage: tclsh tests/run.tcl ?-tests FOLDER? ?-pending FILE?"
    exit 1
}
foreach {option value} $argv {
    if {![dict exists $options $option]} {
        puts stderr "unknown option $option"
        exit 1
    }
    dict set options $option [file normalize $value]
}
set test_folder [dict get $options -tests]
set pending_file [dict get $options -pending]
set problems 0

proc problem {text} {
    puts $text
    incr ::problems
}

# read pending rows
set listed [dict create]
if {[file exists $pending_file]} {
    set stream [open $pending_file]
    foreach line [split [read $stream] \n] {
        if {![regexp {^tests:(\S+)(.*)$} $line - name reason]} {
            continue
        }
        set reason [string trim $reason]
        if {$reason eq ""} {
            problem "pending row without a reason: $line"
        } elseif {[dict exists $listed $name]} {
            problem "pending row twice: tests:$name"
        } else {
            dict set listed $name $reason
        }
    }
    close $stream
}

# run each file
set files [lsort [glob -nocomplain -directory $test_folder *.test]]
if {[llength $files] == 0} {
    problem "no .test files in $test_folder"
}
set base [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set temp_root [file join $base ibrel-tests-[pid]-[clock clicks]]
set results [dict create]
set file_errors 0
foreach test_file $files {
    set name [file tail $test_file]
    set temp_folder [file join $temp_root [file rootname $name]]
    file mkdir $temp_folder
    set result_file [file join $temp_root $name.result]
    puts "---- $name"
    flush stdout
    catch {
        exec [info nameofexecutable] $self -child $test_file $result_file $temp_folder \
            >@ stdout 2>@ stderr
    }
    set lines {}
    if {[file exists $result_file]} {
        set stream [open $result_file]
        set lines [split [string trim [read $stream]] \n]
        close $stream
    }
    if {[lindex $lines end] eq "done"} {
        set lines [lrange $lines 0 end-1]
    } else {
        problem "ERROR    $name stopped before its end"
        incr file_errors
    }
    foreach line $lines {
        lassign $line state test
        if {$state eq "error"} {
            problem "ERROR    $name failed while sourced: $test"
            incr file_errors
        } elseif {[dict exists $results $test]} {
            problem "ERROR    test $test is run twice"
        } else {
            dict set results $test $state
        }
    }
}
file delete -force $temp_root

# compare with pending
set passed 0
set failed $file_errors
dict for {test state} $results {
    if {$state eq "passed"} {
        incr passed
        if {[dict exists $listed $test]} {
            problem "PASSED   $test is listed in pending, remove its row"
        }
    } else {
        incr failed
        if {[dict exists $listed $test]} {
            puts "MISS     $test $state, listed: [dict get $listed $test]"
        } else {
            problem [format "%-8s %s" [string toupper $state] $test]
        }
    }
}
dict for {test reason} $listed {
    if {![dict exists $results $test]} {
        problem "MISSING  tests:$test is in pending but no such test ran"
    }
}

puts "$passed passed, $failed failed"
exit [expr {$problems > 0}]
