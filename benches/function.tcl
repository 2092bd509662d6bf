# Function bench: each sample of Q within 10% of VDD of the rail that the
# deck's "* expect" line gives.

source [file join [file dirname [file dirname [file normalize [info script]]]] sim files.tcl]
namespace import ::sim::slurp

if {[llength $argv] ni {2 3}} {
    puts stderr "usage: tclsh benches/function.tcl DECK NETLIST ?OUTPUT?"
    exit 2
}
lassign $argv deck netlist saved
source [file join [file dirname [file dirname [file normalize [info script]]]] library.tcl]
set cell [regsub {_function$} [file rootname [file tail $deck]] ""]

proc fail {text} {
    puts "function $::cell: $text"
    exit 1
}

# deck
if {![file isfile $deck]} {
    fail "deck $deck is missing"
}
if {![file isfile $netlist]} {
    fail "netlist $netlist is missing"
}
set text [slurp $deck]
if {![regexp -line -nocase {^\.param\s+vdd\s*=\s*(\S+)\s*$} $text - vdd] || ![string is double -strict $vdd]} {
    fail "$deck has no .param vdd=VALUE"
}
if {![regexp -line {^\*\s*expect\s+(.*)$} $text - expected]} {
    fail "$deck has no * expect line"
}
set expected [string trim $expected]
foreach value $expected {
    if {$value ni {0 1}} {
        fail "$deck: expected value $value is not 0 or 1"
    }
}
set samples {}
foreach {- name time} [regexp -all -inline -line -nocase \
        {^\.meas\s+tran\s+(\w+)\s+find\s+v\(q\)\s+at\s*=\s*(\S+)} $text] {
    lappend samples [string tolower $name] $time
}
if {[dict size $samples] == 0 || [dict size $samples] != [llength $expected]} {
    fail "$deck has [dict size $samples] samples of Q but [llength $expected] expected values"
}

# ngspice
if {$saved ne ""} {
    set output [slurp $saved]
} else {
    set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] ibrel-function-[pid]]
    file mkdir $folder
    set stream [open [file join $folder .spiceinit] w]
    puts $stream "set ngbehavior=hsa\nset ng_nomodcheck"
    close $stream
    set env(KIT) [::ibrel::library::kit]
    set env(NETLIST) [file normalize $netlist]
    set env(SPICE_USERINIT_DIR) $folder
    # Without stdbuf a message on stderr can land inside a printed value.
    set code [catch {exec stdbuf -oL ngspice -b [file normalize $deck] 2>@1} output options]
    file delete -force $folder
    if {$code && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        fail "ngspice did not run: $output"
    }
}

# errors
set errors {}
set lines [split $output \n]
foreach index [lsearch -all -regexp $lines \
        {(?i)error|fatal|could not|cannot|can't|unable|not found|undefined|aborted|too small|no such|failed}] {
    lappend errors [string range [string trim [lindex $lines $index]] 0 119]
    # the device line that the error is on
    if {[string match "Error on line*" [lindex $lines $index]]} {
        lappend errors [string range [string trim [lindex $lines $index+1]] 0 119]
    }
}
if {[llength $errors] > 0} {
    fail "ngspice reports errors:\n[join [lrange $errors 0 5] \n]"
}
if {$saved eq "" && $code} {
    set lines [lrange [split [string trim $output] \n] end-5 end-1]
    fail "ngspice exited with [lindex [dict get $options -errorcode] 2]:\n[join $lines \n]"
}

# samples
set printed [dict create]
set problems {}
foreach {- name value} [regexp -all -inline -line {^\s*(q\d+)\s*=\s*(.*?)\s*$} $output] {
    if {[dict exists $printed $name]} {
        lappend problems "$name is printed twice"
    }
    dict set printed $name $value
}
set passed 0
set limit [expr {0.1 * $vdd}]
foreach {name time} $samples expect $expected {
    if {![dict exists $printed $name]} {
        set value missing
        set verdict fail
    } elseif {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} [set value [dict get $printed $name]]]} {
        set value "garbled '$value'"
        set verdict fail
    } else {
        set ok [expr {$expect ? $value > $vdd - $limit : $value < $limit}]
        set verdict [expr {$ok ? "pass" : "fail"}]
        set value [regsub {^-(0\.0+ V)$} [format "%.3f V" $value] {\1}]
    }
    puts [format "%-4s at %-7s expect %s  Q %-14s %s" $name $time $expect $value $verdict]
    if {$verdict eq "pass"} {
        incr passed
    }
}
foreach name [dict keys $printed] {
    if {![dict exists $samples $name]} {
        lappend problems "$name is printed but not sampled in the deck"
    }
}
if {[dict size $printed] != [llength $expected]} {
    lappend problems "ngspice printed [dict size $printed] samples for [llength $expected] expected values"
}
foreach problem $problems {
    puts $problem
}
puts "function $cell: $passed of [llength $expected] samples pass"
exit [expr {$passed != [llength $expected] || [llength $problems] > 0}]
