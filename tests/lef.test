# Cell widths read from the committed LEF: a whole number of unithd sites and
# no more than the template allows.

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root rules lef.tcl]

proc sites {name} {
    ::ibrel::lef::sites [file join $::cases $name]
}

# every committed cell
set lefs [lsort [glob -nocomplain -directory [file join $root lef] *.lef]]
test lef-1.0 {the library has committed LEF} {
    expr {[llength $lefs] > 0}
} 1
foreach lef $lefs {
    set cell [file rootname [file tail $lef]]
    test lef-1.$cell "$cell is a whole number of sites, at most $::ibrel::lef::max_sites" -body {
        ::ibrel::lef::sites $lef
    } -match regexp -result {^[0-9]+$}
}

# the checker's own cases
test lef-2.1 {29 sites passes} {
    sites lef_29_sites.lef
} 29
test lef-2.2 {30 sites fails} -body {
    sites lef_30_sites.lef
} -returnCodes error -result {cell_30 is 30 sites wide, more than 29}
test lef-2.3 {a width off the site grid fails} -body {
    sites lef_off_grid.lef
} -returnCodes error -match glob -result {cell_off is 13.300 um wide, not a whole number*}
test lef-2.4 {a garbled SIZE line fails} -body {
    sites lef_garbled_size.lef
} -returnCodes error -match glob -result {*garbled line 'SIZE 13.340 X 2.720 ;'}
test lef-2.5 {another site fails} -body {
    sites lef_other_site.lef
} -returnCodes error -result {cell_hs is on site 'unithdll', not unithd}
test lef-2.6 {a missing file fails} -body {
    sites lef_none.lef
} -returnCodes error -match glob -result {*lef_none.lef is missing}

cleanupTests
