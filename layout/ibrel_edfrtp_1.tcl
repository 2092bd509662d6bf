# ibrel_edfrtp_1
# Split gates carry the n half's contact at the low level and the p half's at
# the high.

namespace eval ::ibrel::draw {
    set cols "$enable_columns
        c11 g ma   ma   0.42 0.42
        c12 c mb   mb   0.34
        e1  c mb   mb   0.68
        e2  g ckp  ckb  0.36 0.42 0.34
        e3  c sa   sa   0.34
        e4  g ckb  ckp  0.42 0.42 0.34
        e5  c -    sf
        e6  g sb   sb   0.42 0.42 0.34
        e7  c VGND VPWR 0.34
        e8  g RESET_B RESET_B 0.42 0.42
        e9  c -    sb
        e10 g sa   sa   0.42 0.42
        e11 c sb   VPWR 0.32
        e12 c VGND =
        e13 g sb   sb   0.65 1.0
        e14 c Q    Q
    "

    set right [columns $cols]
    set sites [expr {int(ceil($right / $site - 1e-6))}]
    frame ibrel_edfrtp_1 $sites
    draw
    join_columns

    enable_front

    # master latch, forward inverter
    li $x(c8) $lo $x(c12) $lo
    gate_pad c11 "" $hi v
    li $x(c11) $hi $x(c11) [track 3]
    mcon $x(c11) [track 3]
    m1 $x(c3) [track 3] $x(c11) [track 3]
    spine c12
    set mb_hop [expr {$x(c12) + 0.1}]
    li $x(c12) [track 3] $mb_hop [track 3]
    mcon $mb_hop [track 3]

    # slave latch
    spine e1
    mcon $x(e1) [track 3]
    m1 $mb_hop [track 3] $x(e1) [track 3]
    crossed_gate e2 [expr {$x(e1) - 0.34 - $x(e2)}] 1.85
    spine e3
    mcon $x(e3) [track 3]
    split_gate e4
    gate_pad e6 "" $hi v
    li $x(e6) $hi $x(e6) [track 4]
    mcon $x(e6) [track 4]
    gate_pad e8 "" $lo v
    li $x(e8) $lo $x(e9) $lo $x(e9) [track 0]
    rect locali $x(e8) 0.765 $x(e9) $lo
    mcon $x(e9) [track 0]
    mcon $x(e9) [track 4]
    gate_pad e10 "" $hi v
    li $x(e10) $hi $x(e10) [track 3]
    mcon $x(e10) [track 3]
    m1 $x(e3) [track 3] $x(e10) [track 3]
    set sb_riser [expr {$x(e11) + 0.04}]
    mcon $sb_riser [track 0] v
    m1 $x(b4) [track 4] $sb_riser [track 4] $sb_riser [track 0]

    # output inverter, contacted between the diffusions of its wide devices
    set q_gate [expr {$x(e13) - 0.13}]
    pcon $q_gate 1.165
    mcon $q_gate 1.165
    m1 $sb_riser 1.165 $q_gate 1.165
    spine e14

    # clock and reset tracks
    clock_tracks e4
    m1 $x(c6) [track 0] $x(e9) [track 0]
}

# ports in the kit's order
namespace eval ::ibrel::draw {
    enable_pins
    supply_ports 5
    li_pin Q $x(e14) 0.5 2.2 9 output signal
}
