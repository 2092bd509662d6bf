package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
source [file join $root library.tcl]
set kit_gds [file join [::ibrel::library::kit] libs.ref sky130_fd_sc_hd gds sky130_fd_sc_hd.gds]
set tap sky130_fd_sc_hd__tapvpwrvgnd_1
set flop sky130_fd_sc_hd__dfbbp_1
set temp [makeDirectory edges]
source [file join $root rules sky130.tcl]

# GDS from a text description
set gds_from_text {
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
for line in open(sys.argv[1]):
    words = line.split("#")[0].split()
    if not words:
        continue
    if words[0] == "cell":
        cell = layout.create_cell(words[1])
        continue
    box = db.DBox(*[float(word) for word in words[2:6]])
    cell.shapes(layout.layer(int(words[0]), int(words[1]))).insert(box)
layout.write(sys.argv[2])
}

# exit code and output of a command
proc run {args} {
    set log [file join $::temp run.log]
    set code 0
    if {[catch {exec {*}$args > $log 2>@1}]} {
        set code [expr {[lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : -1}]
    }
    set stream [open $log]
    set output [string trim [read $stream]]
    close $stream
    list $code $output
}

proc kit_edges {gds args} {
    run $::python [file join $::root rules kit_edges.py] $gds {*}$args
}

proc rows {table} {
    set rows {}
    dict for {cell layers} $table {
        dict for {layer edges} $layers {
            dict for {key value} $edges {
                lappend rows "$cell $layer $key $value"
            }
        }
    }
    join $rows \n
}

proc with_edges {table script} {
    set saved $::ibrel::rules::edge
    set ::ibrel::rules::edge $table
    set code [catch {uplevel 1 $script} result]
    set ::ibrel::rules::edge $saved
    return -code $code $result
}

test edges-1.1 {kit measurement equals the edges in rules/sky130.tcl} -body {
    lassign [kit_edges $kit_gds $tap $flop] code output
    list $code [rows $output]
} -result [list 0 [rows $::ibrel::rules::edge]]

test edges-2.1 {missing kit file fails} -body {
    kit_edges [file join $temp nokit.gds] $tap
} -match glob -result {2 {kit_edges: no GDS file *nokit.gds}}

test edges-2.2 {cell not in the kit fails} -body {
    kit_edges $kit_gds sky130_fd_sc_hd__nokit_1
} -result {2 {kit_edges: no cell sky130_fd_sc_hd__nokit_1 in the GDS}}

test edges-2.3 {layout without hvtp fails} -body {
    set gds [file join $temp no_hvtp.gds]
    exec $python -c $gds_from_text [file join $root tests cases edges_no_hvtp.txt] $gds
    kit_edges $gds nokit_inv_1
} -result {2 {kit_edges: nokit_inv_1 has no shape on hvtp 78/44}}

test edges-2.4 {garbled GDS fails} -body {
    kit_edges [makeFile "not a stream" garbled.gds $temp] $tap
} -match glob -result {2 {kit_edges: *garbled.gds is not a GDSII stream}}

set hvtp {nwell {ybottom 1.305 ytop 2.91 xleft 0.19 xright 0.19} hvtp {ybottom 1.25 ytop 2.72 xleft 0 xright 0}}
set hvtp_higher $hvtp
dict set hvtp_higher hvtp ytop 2.725

test edges-3.1 {unequal bands fail, tap first} -body {
    with_edges [list $tap $hvtp $flop $hvtp_higher] {::ibrel::rules::band hvtp}
} -returnCodes error -match glob -result "$tap and $flop disagree on hvtp:*"

test edges-3.2 {unequal bands fail, dfbbp_1 first} -body {
    with_edges [list $flop $hvtp_higher $tap $hvtp] {::ibrel::rules::band hvtp}
} -returnCodes error -match glob -result "$flop and $tap disagree on hvtp:*"

test edges-3.3 {equal bands pass, template takes implants from dfbbp_1} -body {
    list [with_edges [list $tap $hvtp $flop $hvtp] {::ibrel::rules::band hvtp}] \
        [::ibrel::rules::template_band nsdm] [::ibrel::rules::template_band psdm] \
        [catch {::ibrel::rules::band nsdm}]
} -result {{1.25 2.72 0 0} {-0.19 1.015 0 0} {1.355 2.91 0 0} 1}

test edges-3.4 {band keeps its order when the table gives the keys in another} -body {
    set shuffled {hvtp {xright 0 ytop 2.72 xleft 0 ybottom 1.25}}
    with_edges [list $tap $shuffled $flop $shuffled] {::ibrel::rules::band hvtp}
} -result {1.25 2.72 0 0}

cleanupTests
