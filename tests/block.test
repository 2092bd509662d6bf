package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set stub_lib [file join $root block stub_lib.tcl]
set figures [file join $root block figures.tcl]
set lef [file join $cases block_cell.lef]
set lef_edfbbp [file join $cases block_cell_edfbbp.lef]
set metrics [file join $cases block_metrics.json]
set netlist [file join $cases block_final.v]
set temp [makeDirectory block]
set out [file join $temp stub.lib]

source [file join $root tests helpers.tcl]

# a copy of a case with one pattern replaced
proc edited {path from to} {
    set text [slurp $path]
    if {[regsub -line -- $from $text $to text] != 1} {
        error "no match for $from in $path"
    }
    makeFile $text [file tail $path] $::temp
}

proc stub {args} {
    file delete $::out
    run_tcl $::stub_lib $::out {*}$args
}

# the written Liberty on one line, without braces
proc group {} {
    regsub -all {\s+} [string map [list \{ "" \} ""] [slurp $::out]] " "
}

test stub-1.1 {area is the LEF's width times height} -body {
    stub $lef
    regexp -inline {area : [0-9.]+ ;} [group]
} -result {{area : 37.5360 ;}}

test stub-1.2 {register function and clock pin} -body {
    stub $lef
    set text [group]
    list [string match {*next_state : "(D&DE) | (IQ&!DE)" ;*clear : "!RESET_B" ;*} $text] \
        [string match {*pin ("CLK") direction : "input" ; clock : "true" ;*} $text] \
        [string match {*pin ("Q") direction : "output" ; function : "IQ" ;*} $text]
} -result {1 1 1}

test stub-1.3 {supplies take the kit's pg types} -body {
    stub $lef
    regexp -all -inline {pg_pin \("\w+"\) pg_type : "\w+"} [group]
} -result {{pg_pin ("VGND") pg_type : "primary_ground"} {pg_pin ("VNB") pg_type : "pwell"} {pg_pin ("VPB") pg_type : "nwell"} {pg_pin ("VPWR") pg_type : "primary_power"}}

test stub-1.4 {the view has no timing group} -body {
    stub $lef
    regexp -all {\m(timing|internal_power|leakage_power) \(|\mcapacitance :} [group]
} -result 0

test stub-1.5 {OpenSTA reads the view} -body {
    stub $lef
    set script [makeFile "read_liberty $out\nreport_lib_cell ibrel_stub/ibrel_edfrtp_1\n" sta.tcl $temp]
    set text [exec sta -no_splash -exit $script 2>@1]
    regexp -all -line {^\s*(CLK|D|DE|RESET_B) input$} $text
} -result 4

test stub-2.1 {missing LEF fails} -body {
    stub [file join $temp none.lef]
} -match glob -result {1 {*none.lef is missing}}

test stub-2.2 {garbled SIZE fails} -body {
    stub [edited $lef {^  SIZE 13.800 BY 2.720 ;$} {  SIZE 13.800 BY 2,720 ;}]
} -match glob -result {1 {*garbled line 'SIZE 13.800 BY 2,720 ;'}}

test stub-2.3 {cell outside the function table fails} -body {
    stub [edited $lef {^MACRO ibrel_edfrtp_1$} {MACRO ibrel_nokit_1}]
} -match glob -result {1 {*ibrel_nokit_1 has no entry in the function table}}

test stub-2.4 {output without a function fails} -body {
    stub [edited $lef {^  PIN Q$} {  PIN QQ}]
} -match glob -result {1 {*output QQ has no function in the table}}

test stub-2.5 {pin without DIRECTION fails} -body {
    stub [edited $lef {^    DIRECTION INPUT ;\n    USE CLOCK ;$} {    USE CLOCK ;}]
} -match glob -result {1 {*pin CLK of ibrel_edfrtp_1 has no DIRECTION}}

test stub-2.6 {supply that is not the kit's fails} -body {
    stub [edited $lef {^  PIN VPB$} {  PIN VDDB}]
} -match glob -result {1 {*supply pin VDDB with USE POWER is not one of the kit's}}

test stub-2.7 {LEF without MACRO fails} -body {
    stub [edited $lef {^MACRO ibrel_edfrtp_1$} {}]
} -match glob -result {1 {*has no MACRO}}

test stub-2.8 {no file is written on a failure} -body {
    stub [edited $lef {^  PIN Q$} {  PIN QQ}]
    file exists $out
} -result 0

test stub-3.1 {area of ibrel_edfbbp_1} -body {
    stub $lef_edfbbp
    regexp -inline {area : [0-9.]+ ;} [group]
} -result {{area : 46.2944 ;}}

test stub-3.2 {ibrel_edfbbp_1 register is reset dominant} -body {
    stub $lef_edfbbp
    regexp -inline {ff \("IQ", "IQ_N"\) .*? pin} [group]
} -result {{ff ("IQ", "IQ_N") clocked_on : "CLK" ; next_state : "(D&DE) | (IQ&!DE)" ; clear : "!RESET_B" ; preset : "!SET_B" ; clear_preset_var1 : "L" ; clear_preset_var2 : "H" ; pin}}

test stub-3.3 {ibrel_edfbbp_1 outputs Q and Q_N} -body {
    stub $lef_edfbbp
    regexp -all -inline {pin \("\w+"\) direction : "output" ; function : "\w+"} [group]
} -result {{pin ("Q") direction : "output" ; function : "IQ"} {pin ("Q_N") direction : "output" ; function : "IQ_N"}}

test stub-3.4 {OpenSTA reads both cells in one view} -body {
    stub $lef $lef_edfbbp
    set script [makeFile "read_liberty $out\nreport_lib_cell ibrel_stub/ibrel_edfrtp_1\nreport_lib_cell ibrel_stub/ibrel_edfbbp_1\n" sta.tcl $temp]
    set text [exec sta -no_splash -exit $script 2>@1]
    set bbp [string range $text [string first "Cell ibrel_edfbbp_1" $text] end]
    list [regexp -all -line {^Cell ibrel_edfrtp_1$} $text] \
        [regexp -all -line {^\s*(CLK|D|DE|SET_B|RESET_B) input$} $bbp] \
        [regexp -all -inline -line {^\s*Q\w* output function=\S+$} $bbp]
} -result {1 5 {{ Q output function=IQ} { Q_N output function=IQ_N}}}

test stub-3.5 {yosys reads the view as a library} -body {
    stub $lef $lef_edfbbp
    set verilog [file join $temp blackboxes.v]
    exec yosys -q -p "read_liberty -lib $out; write_verilog -blackboxes $verilog" 2>@1
    set text [slurp $verilog]
    regexp {module ibrel_edfbbp_1\(.*?endmodule} $text module
    lsort [regexp -all -inline -line {^\s*(?:input|output) \w+;} $module]
} -result {{  input CLK;} {  input D;} {  input DE;} {  input RESET_B;} {  input SET_B;} {  output Q;} {  output Q_N;}}

# The flow reads the view as white boxes too, so its model must be reset dominant.
test stub-3.6 {yosys models ibrel_edfbbp_1 reset dominant} -body {
    stub $lef_edfbbp
    set results {}
    foreach {set_b reset_b q q_n} {0 0 0 1  0 1 1 0  1 0 0 1} {
        set code [catch {
            exec yosys -q -p "read_liberty -wb -ignore_miss_func $out;\
                setattr -mod -unset whitebox =ibrel_edfbbp_1; hierarchy -top ibrel_edfbbp_1;\
                async2sync; sat -seq 1 -set SET_B $set_b -set RESET_B $reset_b\
                -prove Q $q -prove Q_N $q_n -verify" 2>@1
        }]
        lappend results $code
    }
    set results
} -result {0 0 0}

test stub-4.1 {ibrel_edfbbp_1 outside the function table fails} -body {
    stub [edited $lef_edfbbp {^MACRO ibrel_edfbbp_1$} {MACRO ibrel_edfbbp_2}]
} -match glob -result {1 {*ibrel_edfbbp_2 has no entry in the function table}}

test stub-4.2 {LEF without the Q_N pin fails} -body {
    stub [edited $lef_edfbbp {^  PIN Q_N\n(?:    .*\n)*  END Q_N\n} {}]
} -match glob -result {1 {*output Q_N of the table is not an output in the LEF}}

test stub-4.3 {LEF without the SET_B pin fails} -body {
    stub [edited $lef_edfbbp {^  PIN SET_B\n(?:    .*\n)*  END SET_B\n} {}]
} -match glob -result {1 {*preset names SET_B, which is not an input in the LEF}}

test figures-1.1 {figures of a run} -body {
    run_tcl $figures $metrics $netlist
} -result {0 {block  131 cells with 39 taps, and 222 fill cells; 1 ibrel_edfbbp_1, 2 ibrel_edfrtp_1; core 2780.2 um2, utilisation 53.9%}}

test figures-1.2 {utilisation of 1 passes} -body {
    lindex [run_tcl $figures [edited $metrics {"finish__design__instance__utilization": 0.538704,} {"finish__design__instance__utilization": 1.0,}] $netlist] 0
} -result 0

test figures-1.3 {utilisation just over 1 fails} -body {
    run_tcl $figures [edited $metrics {"finish__design__instance__utilization": 0.538704,} {"finish__design__instance__utilization": 1.001,}] $netlist
} -match glob -result {1 {*utilisation 1.001 is over 1}}

test figures-2.1 {missing metric fails} -body {
    run_tcl $figures [edited $metrics {^.*"finish__design__core__area".*$} {}] $netlist
} -match glob -result {1 {*has no finish__design__core__area}}

test figures-2.2 {garbled metric fails} -body {
    run_tcl $figures [edited $metrics {2780.17,} {"2780.17 um2",}] $netlist
} -match glob -result {1 {*finish__design__core__area is '2780.17 um2'}}

test figures-2.3 {a count that is not whole fails} -body {
    run_tcl $figures [edited $metrics {"finish__design__instance__count": 131,} {"finish__design__instance__count": 131.5,}] $netlist
} -match glob -result {1 {*cells count 131.5 is not whole}}

test figures-2.4 {file that is not JSON fails} -body {
    run_tcl $figures $netlist $netlist
} -match glob -result {1 {*is not JSON*}}

test figures-2.5 {netlist without an Ibrel cell fails} -body {
    run_tcl $figures $metrics [makeFile "module ibrel_block;\nendmodule\n" empty.v $temp]
} -match glob -result {1 {*has no Ibrel instance}}

test figures-2.6 {missing netlist fails} -body {
    run_tcl $figures $metrics [file join $temp none.v]
} -match glob -result {1 {*none.v is missing}}

cleanupTests
