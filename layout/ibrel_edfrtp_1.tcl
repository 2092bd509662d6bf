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

    # DE and D inverters, enable mux; den crosses to the other halves on a poly Z
    spine a1
    mcon $x(a1) [y 0]
    gate_pad a2 "" $lo
    li $x(a2) $lo $x(a2) [y 4]
    mcon $x(a2) [y 1]
    mcon $x(a2) [y 4]
    gate_pad a4 "" $hi
    li $x(a4) 1.12 $x(a4) 1.78
    spine a5
    gate_pad b1 n 0.87
    mcon $x(b1) 0.87
    m1 $x(a2) [y 1] $x(b1) [y 1] $x(b1) 0.87
    poly $x(b3) 0.595 $x(b3) 1.305 $x(b1) 1.305 $x(b1) 2.065
    pcon $x(b3) 0.87
    li $x(b3) 0.87 $x(b3) [y 0]
    mcon $x(b3) [y 0]
    m1 $x(a1) [y 0] $x(b3) [y 0]
    gate_pad b3 p 1.745
    li $x(b3) 1.745 $x(b3) [y 4]
    mcon $x(b3) [y 4] v
    m1 $x(a2) [y 4] $x(b3) [y 4]
    spine b2
    mcon $x(b2) [y 3]
    spine b4
    mcon $x(b4) [y 4] v

    # clock buffers
    spine d1
    mcon $x(d1) [y 1]
    gate_pad d2 "" $hi v
    li $x(d2) 1.1 $x(d2) 1.7
    gate_pad d4 "" $lo v
    mcon $x(d4) [y 1]
    spine d5
    mcon $x(d5) [y 2]

    # master latch
    spine c1
    mcon $x(c1) [y 3]
    m1 $x(b2) [y 3] $x(c1) [y 3]
    split_gate c2
    spine c3
    mcon $x(c3) [y 3]
    crossed_gate c4 0.42 1.88 v
    li $x(c5) 2.2 $x(c5) 1.825 $x(c9) 1.825 $x(c9) 2.2
    gate_pad c6 "" $lo v
    li $x(c6) $lo $x(c6) [y 0]
    mcon $x(c6) [y 0]
    gate_pad c8 "" $lo v
    li $x(c8) $lo $x(c12) $lo
    gate_pad c11 "" $hi v
    li $x(c11) $hi $x(c11) [y 3]
    mcon $x(c11) [y 3]
    m1 $x(c3) [y 3] $x(c11) [y 3]
    spine c12
    set xm [expr {$x(c12) + 0.1}]
    li $x(c12) [y 3] $xm [y 3]
    mcon $xm [y 3]

    # slave latch
    spine e1
    mcon $x(e1) [y 3]
    m1 $xm [y 3] $x(e1) [y 3]
    crossed_gate e2 [expr {$x(e1) - 0.34 - $x(e2)}] 1.85
    spine e3
    mcon $x(e3) [y 3]
    split_gate e4
    gate_pad e6 "" $hi v
    li $x(e6) $hi $x(e6) [y 4]
    mcon $x(e6) [y 4]
    gate_pad e8 "" $lo v
    li $x(e8) $lo $x(e9) $lo $x(e9) [y 0]
    rect locali $x(e8) 0.765 $x(e9) $lo
    mcon $x(e9) [y 0]
    mcon $x(e9) [y 4]
    gate_pad e10 "" $hi v
    li $x(e10) $hi $x(e10) [y 3]
    mcon $x(e10) [y 3]
    m1 $x(e3) [y 3] $x(e10) [y 3]
    mcon $x(e11) [y 0] v
    m1 $x(b4) [y 4] $x(e11) [y 4] $x(e11) [y 0]

    # output inverter, contacted between the diffusions of its wide devices
    set xq [expr {$x(e13) - 0.125}]
    pcon $xq 1.165
    mcon $xq 1.165
    m1 $x(e11) 1.165 $xq 1.165
    spine e14

    # clock and reset tracks
    m1 $x(d1) [y 1] $x(e4) [y 1]
    m1 $x(d5) [y 2] $x(e4) [y 2]
    m1 $x(c6) [y 0] $x(e9) [y 0]
}

# ports in the kit's order
namespace eval ::ibrel::draw {
    set h 0.085
    pin CLK locali [expr {$x(d2) - $h}] 1.1 [expr {$x(d2) + $h}] 1.7 1 input clock
    pin D locali [expr {$x(a4) - $h}] 1.12 [expr {$x(a4) + $h}] 1.78 2 input signal
    pin DE locali [expr {$x(a2) - $h}] 1.1 [expr {$x(a2) + $h}] 1.8 3 input signal
    pin RESET_B locali [expr {$x(c6) - $h}] 0.6 [expr {$x(c6) + $h}] 0.85 4 input signal
    supply_ports 5
    pin Q locali [expr {$x(e14) - $h}] 0.5 [expr {$x(e14) + $h}] 2.2 9 output signal
}
