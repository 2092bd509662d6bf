# ibrel_edfrtp_1: rising-edge flop with data enable and asynchronous reset.
# Left to right: DE and D inverters with the enable mux, the clock buffers,
# the master latch, the slave latch and the output inverter. Split gates
# carry the n half's contact at the low level and the p half's at the high.

namespace eval ::ibrel::draw {
    set cols {
        a1  c den  den
        a2  g DE   DE   0.42 0.42 0.34
        a3  c VGND VPWR 0.34
        a4  g D    D    0.42 0.42
        a5  c dn   dn   0.34
        b1  g DE   den  0.36 0.42 0.34
        b2  c m0   m0   0.34
        b3  g den  DE   0.36 0.42 0.34
        b4  c sb   sb   0.37
        d1  c ckb  ckb
        d2  g CLK  CLK  0.42 0.64 0.34
        d3  c VGND VPWR
        d4  g ckb  ckb  0.42 0.64
        d5  c ckp  ckp  0.34
        c1  c m0   m0
        c2  g ckb  ckp  0.36 0.42 0.34
        c3  c ma   ma   0.34
        c4  g ckp  ckb  0.42 0.42 0.34
        c5  c -    mf   0.42
        c6  g RESET_B RESET_B 0.42 0.42 0.48
        c7  c -    VPWR 0.24
        c8  g mb   mb   0.42 0.42 0.24
        c9  c VGND mf
        c10 c =    VPWR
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
        e11 c sb   VPWR 0.36
        e12 c VGND =
        e13 g sb   sb   0.65 1.0
        e14 c Q    Q
    }

    set right [place $cols]
    set sites [expr {int(ceil($right / $site - 1e-6))}]
    frame ibrel_edfrtp_1 $sites
    draw

    # contact levels and metal1 tracks
    set lo 0.93
    set hi 1.43
    set y0 0.525
    set y1 $lo
    set y2 $hi
    set y3 1.80
    set y4 2.195
    set jog 1.85
    set jogd 1.88

    # DE and D inverters, enable mux
    li $x(a1) 0.5 $x(a1) 2.2
    mcon $x(a1) $y0
    pcon $x(a2) $lo
    li $x(a2) $lo $x(a2) $y4
    mcon $x(a2) $y1
    mcon $x(a2) $y4
    pcon $x(a4) $hi
    li $x(a4) 1.12 $x(a4) 1.78
    li $x(a5) 0.5 $x(a5) 2.2
    gate_to b1 n 0.87
    pcon $x(b1) 0.87
    mcon $x(b1) 0.87
    m1 $x(a2) $y1 $x(b1) $y1 $x(b1) 0.87
    poly $x(b3) 0.595 $x(b3) 1.305 $x(b1) 1.305 $x(b1) 2.065
    pcon $x(b3) 0.87
    li $x(b3) 0.87 $x(b3) $y0
    mcon $x(b3) $y0
    m1 $x(a1) $y0 $x(b3) $y0
    gate_to b3 p 1.745
    pcon $x(b3) 1.745
    li $x(b3) 1.745 $x(b3) $y4
    mcon $x(b3) $y4 v
    m1 $x(a2) $y4 $x(b3) $y4
    li $x(b2) 0.5 $x(b2) 2.2
    mcon $x(b2) $y3
    li $x(b4) 0.5 $x(b4) 2.2
    mcon $x(b4) $y4 v

    # clock buffers
    li $x(d1) 0.5 $x(d1) 2.2
    mcon $x(d1) $y1
    pcon $x(d2) $hi v v
    li $x(d2) 1.1 $x(d2) 1.7
    pcon $x(d4) $lo v v
    mcon $x(d4) $y1
    li $x(d5) 0.5 $x(d5) 2.2
    mcon $x(d5) $y2

    # master latch
    li $x(c1) 0.5 $x(c1) 2.2
    mcon $x(c1) $y3
    m1 $x(b2) $y3 $x(c1) $y3
    foreach {col} {c2} {
        gate_to $col n $lo
        pcon $x($col) $lo
        mcon $x($col) $lo
        gate_to $col p $hi
        pcon $x($col) $hi
        mcon $x($col) $hi
    }
    li $x(c3) 0.5 $x(c3) 2.2
    mcon $x(c3) $y3
    gate_to c4 n $hi
    pcon $x(c4) $hi v v
    mcon $x(c4) $hi
    set xd [expr {$x(c4) + 0.42}]
    poly $x(c4) 2.065 $x(c4) $jogd $xd $jogd $xd $lo
    pcon $xd $lo v v
    mcon $xd $lo
    li $x(c5) 2.2 $x(c5) 1.825 $x(c9) 1.825 $x(c9) 2.2
    pcon $x(c6) $lo v v
    li $x(c6) $lo $x(c6) $y0
    mcon $x(c6) $y0
    pcon $x(c8) $lo v v
    li $x(c8) $lo $x(c12) $lo
    pcon $x(c11) $hi v v
    li $x(c11) $hi $x(c11) $y3
    mcon $x(c11) $y3
    m1 $x(c3) $y3 $x(c11) $y3
    li $x(c12) 0.5 $x(c12) 2.2
    set xm [expr {$x(c12) + 0.1}]
    li $x(c12) $y3 $xm $y3
    mcon $xm $y3

    # slave latch
    li $x(e1) 0.5 $x(e1) 2.2
    mcon $x(e1) $y3
    m1 $xm $y3 $x(e1) $y3
    gate_to e2 n $hi
    pcon $x(e2) $hi
    mcon $x(e2) $hi
    set xs [expr {$x(e1) - 0.34}]
    poly $x(e2) 2.065 $x(e2) $jog $xs $jog $xs $lo
    pcon $xs $lo
    mcon $xs $lo
    li $x(e3) 0.5 $x(e3) 2.2
    mcon $x(e3) $y3
    gate_to e4 n $lo
    pcon $x(e4) $lo
    mcon $x(e4) $lo
    gate_to e4 p $hi
    pcon $x(e4) $hi
    mcon $x(e4) $hi
    pcon $x(e6) $hi v v
    li $x(e6) $hi $x(e6) $y4
    mcon $x(e6) $y4
    pcon $x(e8) $lo v v
    li $x(e8) $lo $x(e9) $lo $x(e9) $y0
    rect locali $x(e8) 0.765 $x(e9) $lo
    mcon $x(e9) $y0
    mcon $x(e9) $y4
    pcon $x(e10) $hi v v
    li $x(e10) $hi $x(e10) $y3
    mcon $x(e10) $y3
    m1 $x(e3) $y3 $x(e10) $y3
    mcon $x(e11) $y0 v
    m1 $x(b4) $y4 $x(e11) $y4 $x(e11) $y0

    # output inverter
    set yq 1.165
    set xq [expr {$x(e13) - 0.125}]
    pcon $xq $yq
    mcon $xq $yq
    m1 $x(e11) $yq $xq $yq
    li $x(e14) 0.5 $x(e14) 2.2

    # clock and reset tracks
    m1 $x(d1) $y1 $x(e4) $y1
    m1 $x(d5) $y2 $x(e4) $y2
    m1 $x(c6) $y0 $x(e9) $y0
}

# ports in the kit's order
namespace eval ::ibrel::draw {
    set h 0.085
    pin CLK locali [expr {$x(d2) - $h}] 1.1 [expr {$x(d2) + $h}] 1.7 1 input clock
    pin D locali [expr {$x(a4) - $h}] 1.12 [expr {$x(a4) + $h}] 1.78 2 input signal
    pin DE locali [expr {$x(a2) - $h}] 1.1 [expr {$x(a2) + $h}] 1.8 3 input signal
    pin RESET_B metal1 $x(c6) [expr {$y0 - 0.07}] $x(e9) [expr {$y0 + 0.07}] 4 input signal
    supply_ports 5
    pin Q locali [expr {$x(e14) - $h}] 0.5 [expr {$x(e14) + $h}] 2.2 9 output signal
}
