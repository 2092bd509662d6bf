package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set checker [file join $root benches function.tcl]
set deck [file join $root benches ibrel_edfrtp_1_function.sp]
set cases [file join $root tests cases]
set temp [makeDirectory function]
set passing [file join $cases function_pass.txt]
# Given saved output the checker only needs the netlist to exist.
set stand_in $deck

source [file join $root tests helpers.tcl]

# exit code and output of the checker
proc judge {args} {
    run_tcl $::checker {*}$args
}

proc last {result} {
    lassign $result code output
    list $code [lindex [split [string trim $output] \n] end]
}

# the passing output with one sample's line replaced
proc saved {name line} {
    set text [slurp $::passing]
    if {$line ne ""} {
        append line \n
    }
    set count [regsub -line "^$name\\s+=.*\n" $text $line text]
    if {$count != 1} {
        error "no line for $name"
    }
    makeFile $text $name.txt $::temp
}

test function-1.1 {passing output passes} -body {
    last [judge $deck $stand_in $passing]
} -result {0 {function ibrel_edfrtp_1: 13 of 13 samples pass}}

test function-1.2 {0.179 V for a 0 passes} -body {
    last [judge $deck $stand_in [saved q02 "q02 = 0.179"]]
} -result {0 {function ibrel_edfrtp_1: 13 of 13 samples pass}}

test function-1.3 {0.181 V for a 0 fails} -body {
    last [judge $deck $stand_in [saved q02 "q02 = 0.181"]]
} -result {1 {function ibrel_edfrtp_1: 12 of 13 samples pass}}

test function-1.4 {1.621 V for a 1 passes} -body {
    last [judge $deck $stand_in [saved q04 "q04 = 1.621"]]
} -result {0 {function ibrel_edfrtp_1: 13 of 13 samples pass}}

test function-1.5 {1.619 V for a 1 fails} -body {
    last [judge $deck $stand_in [saved q04 "q04 = 1.619"]]
} -result {1 {function ibrel_edfrtp_1: 12 of 13 samples pass}}

test function-2.1 {missing sample fails} -body {
    judge $deck $stand_in [saved q05 ""]
} -match glob -result {1 {*q05 *missing*fail*printed 12 samples for 13*12 of 13 samples pass}}

test function-2.2 {garbled value line fails} -body {
    judge $deck $stand_in [saved q05 "q05 = 1.8o0000e+00"]
} -match glob -result {1 {*q05 *garbled '1.8o0000e+00'*fail*12 of 13 samples pass}}

test function-2.3 {missing netlist fails} -body {
    judge $deck [file join $temp none.spice] $passing
} -match glob -result {1 {function ibrel_edfrtp_1: netlist */none.spice is missing}}

test function-2.4 {modelname error fails} -body {
    judge $deck $stand_in [file join $cases function_modelname.txt]
} -match glob -result {1 {function ibrel_edfrtp_1: ngspice reports errors:*could not find a valid modelname*}}

test function-2.5 {extra sample fails} -body {
    judge $deck $stand_in [saved q12 "q12 = 0\nq13 = 0"]
} -match glob -result {1 {*q13 is printed but not sampled*printed 14 samples for 13*13 of 13 samples pass}}

test function-2.6 {deck with fewer expected values than samples fails} -body {
    set text [regsub -line {^(\* expect .*) 0$} [slurp $deck] {\1}]
    judge [makeFile $text ibrel_edfrtp_1_function.sp $temp] $stand_in $passing
} -match glob -result {1 {function ibrel_edfrtp_1: *has 13 samples of Q but 12 expected values}}

test function-2.7 {empty output fails} -body {
    last [judge $deck $stand_in [makeFile "" empty.txt $temp]]
} -result {1 {function ibrel_edfrtp_1: 0 of 13 samples pass}}

cleanupTests
