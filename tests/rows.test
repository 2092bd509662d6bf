# Width of device rows alone, as layout/study/rows_width.tcl gives it.

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout study rows_width.tcl]

set inverter {{c a VGND} {g b X .42} {c d Y}}
set inverter_p {{c A VPWR} {g B X .42} {c D Y}}
set pair {{c a VGND} {g b X .42} {c d Y} {g e X .42} {c f VGND}}
set pair_p {{c A VPWR} {g B X .42} {c D Y} {g E X .42} {c F VPWR}}

# half a diffusion space, contact to diffusion end, and contact to gate twice
proc width {n p} {
    format %.3f [lindex [::ibrel::draw::rows_width $n $p] 0]
}

test rows-1.1 {one inverter is 0.94 um, as the rule values add up} {
    width $inverter $inverter_p
} 0.940

test rows-1.2 {the wider row sets the width, p wider} {
    width $inverter $pair_p
} 1.360

test rows-1.3 {the wider row sets the width, n wider} {
    width $pair $inverter_p
} 1.360

test rows-1.4 {the committed studies place} {
    lmap name {ibrel_edfrtp_1 ibrel_edfbbp_1 ibrel_dfbbp_lc_1} {
        source [file join $root layout study ${name}_rows.tcl]
        width $nrow $prow
    }
} {9.900 11.935 10.725}

test rows-2.1 {an item of no known kind fails} -body {
    ::ibrel::draw::rows_width {{c a VGND} {q b X .42} {c d Y}} $inverter_p
} -returnCodes error -result {item b: kind q is none of c, j, g}

test rows-2.2 {a row that ends on a gate fails} -body {
    ::ibrel::draw::rows_width {{c a VGND} {g b X .42}} $inverter_p
} -returnCodes error -result {the n row ends without a contact}

cleanupTests
