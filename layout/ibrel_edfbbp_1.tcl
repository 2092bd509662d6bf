# ibrel_edfbbp_1
# Split gates carry the n half's contact at the low level and the p half's at
# the high.

namespace eval ::ibrel::draw {
    set cols "$enable_columns
        c11 g ma   ma   0.42 0.42 0.34
        c12 c -    mb   0.34
        c13 g SET_B SET_B 0.42 0.42 0.34
        c14 c mb   VPWR 0.34
        c15 c =    mb   0.68
        e2  g ckp  ckb  0.36 0.42 0.34
        e3  c sa   sa   0.34
        e4  g ckb  ckp  0.42 0.42 0.34
        e5  c -    -    0.43
        e6  g sb   sb   0.42 0.42 0.34
        e7  c -    VPWR 0.34
        e8  g SET_B SET_B 0.42 0.42
        e9  c VGND sa   0.34
        e10 c =    VPWR
        e11 g RESET_B RESET_B 0.42 0.42
        e12 c -    sb
        e13 g sa   sa   0.42 0.42 0.34
        e14 c sb   VPWR 0.34
        o1  c VGND =
        o2  g sb   sb   0.65 1.0
        o3  c Q    Q
        o4  c sq   sq
        o5  g sb   sb   0.42 0.42 0.34
        o6  c VGND VPWR
        o7  g sq   sq   0.65 1.0 0.43
        o8  c Q_N  Q_N
    "

    set right [columns $cols]
    set sites [expr {int(ceil($right / $site - 1e-6))}]
    frame ibrel_edfbbp_1 $sites
    draw
    join_columns

    enable_front

    # master forward NAND of ma and SET_B
    # mb joins the feedback on li at the low level.
    gate_pad c11 "" $hi v
    li $x(c11) $hi $x(c11) [track 3]
    mcon $x(c11) [track 3]
    m1 $x(c3) [track 3] $x(c11) [track 3]
    li $x(c12) 2.2 $x(c12) $lo
    li $x(c8) $lo $x(c14) $lo
    gate_pad c13 "" $hi v
    li $x(c13) $hi $x(c13) [track 3]
    mcon $x(c13) [track 3]
    li $x(c14) 0.5 $x(c14) 1.85 $x(c15) 1.85 $x(c15) 2.2

    # slave input gate
    # Its p half reaches the ckb track left of c15.
    crossed_gate e2 [expr {$x(c15) - 0.34 - $x(e2)}] 1.88
    spine e3

    # slave clocked feedback NAND of sb and SET_B, with SET_B pulling sa up
    split_gate e4
    li $x(e3) 1.85 $x(e5) 1.85 $x(e5) $lo
    mcon $x(e5) $lo
    gate_pad e6 "" $hi v
    li $x(e6) $hi $x(e6) [track 4]
    mcon $x(e6) [track 4] v
    gate_pad e8 "" $hi v
    li $x(e8) $hi $x(e8) [track 3]
    mcon $x(e8) [track 3]
    m1 $x(c13) [track 3] $x(e8) [track 3]
    li $x(e9) 2.2 $x(e9) $lo
    mcon $x(e9) $lo

    # slave forward NAND of sa and RESET_B
    gate_pad e11 "" $lo v
    li $x(e11) $lo $x(e11) [track 0]
    mcon $x(e11) [track 0] v
    m1 $x(c6) [track 0] $x(e11) [track 0]
    gate_pad e13 "" $lo v
    mcon $x(e13) $lo
    m1 $x(e5) $lo $x(e13) $lo
    li $x(e14) 0.5 $x(e14) 1.85 $x(e12) 1.85 $x(e12) 2.2
    mcon $x(e12) [track 4] v
    m1 $x(b4) [track 4] $x(e12) [track 4]

    # output inverters, the wide ones contacted between their diffusions
    set q_gate [expr {$x(o2) - 0.13}]
    set qn_gate [expr {$x(o7) - 0.13}]
    set sb_riser [expr {$x(e14) + 0.2}]
    pcon $q_gate 1.165
    mcon $q_gate 1.165
    gate_pad o5 "" 1.165 v
    mcon $x(o5) 1.165
    m1 $x(e12) [track 4] $sb_riser [track 4] $sb_riser 1.165 $x(o5) 1.165
    spine o3
    spine o4
    pcon $qn_gate 1.165
    li $x(o4) 1.6 $qn_gate 1.6 $qn_gate 1.165
    spine o8

    # clock tracks
    clock_tracks e4
}

# ports in the kit's order
namespace eval ::ibrel::draw {
    enable_pins
    li_pin SET_B $x(c13) 1.35 1.75 5 input signal
    supply_ports 6
    li_pin Q $x(o3) 0.5 2.2 10 output signal
    li_pin Q_N $x(o8) 0.5 2.2 11 output signal
}
