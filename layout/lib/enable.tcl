# Columns and wiring that the enable cells share, up to the master's
# clocked feedback NAND.

namespace eval ::ibrel::draw {
    variable enable_columns {
        a1  c den  den
        a2  g DE   DE   0.42 0.42 0.34
        a3  c VGND VPWR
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
    }
}

proc ::ibrel::draw::enable_front {} {
    variable x
    variable lo
    variable hi

    # DE and D inverters and the enable mux
    # den reaches the other halves of the mux on a poly Z.
    spine a1
    mcon $x(a1) [track 0]
    gate_pad a2 "" $lo v
    li $x(a2) $lo $x(a2) [track 3]
    mcon $x(a2) [track 1]
    mcon $x(a2) [track 3] v
    gate_pad a4 "" $hi v
    li $x(a4) 1.12 $x(a4) 1.78
    spine a5
    gate_pad b1 n 0.87
    mcon $x(b1) 0.87
    m1 $x(a2) [track 1] $x(b1) [track 1] $x(b1) 0.87
    poly $x(b3) 0.595 $x(b3) 1.305 $x(b1) 1.305 $x(b1) 2.065
    pcon $x(b3) 0.87
    li $x(b3) 0.87 $x(b3) [track 0]
    mcon $x(b3) [track 0]
    m1 $x(a1) [track 0] $x(b3) [track 0]
    gate_pad b3 p 1.745
    li $x(b3) 1.745 $x(b3) [track 4]
    mcon $x(b3) [track 4] v
    m1 $x(a2) [track 3] $x(a2) [track 4] $x(b3) [track 4]
    spine b2
    mcon $x(b2) [track 3]
    spine b4
    mcon $x(b4) [track 4] v

    # clock buffers
    spine d1
    mcon $x(d1) [track 1]
    gate_pad d2 "" $hi v
    li $x(d2) 1.1 $x(d2) 1.7
    gate_pad d4 "" $lo v
    mcon $x(d4) [track 1]
    spine d5
    mcon $x(d5) [track 2]

    # master input gate and clocked feedback NAND
    spine c1
    mcon $x(c1) [track 3]
    m1 $x(b2) [track 3] $x(c1) [track 3]
    split_gate c2
    spine c3
    mcon $x(c3) [track 3]
    crossed_gate c4 0.42 1.88 v
    li $x(c5) 2.2 $x(c5) 1.825 $x(c9) 1.825 $x(c9) 2.2
    gate_pad c6 "" $lo v
    li $x(c6) $lo $x(c6) [track 0]
    mcon $x(c6) [track 0]
    gate_pad c8 "" $lo v
}

# Clock tracks from the buffers to the column of the slave's clocked feedback.
proc ::ibrel::draw::clock_tracks {last} {
    variable x
    m1 $x(d1) [track 1] $x($last) [track 1]
    m1 $x(d5) [track 2] $x($last) [track 2]
}

# CLK, D, DE and RESET_B, the first four ports of each enable cell
proc ::ibrel::draw::enable_pins {} {
    variable x
    li_pin CLK $x(d2) 1.1 1.7 1 input clock
    li_pin D $x(a4) 1.12 1.78 2 input signal
    li_pin DE $x(a2) 1.1 1.8 3 input signal
    li_pin RESET_B $x(c6) 0.6 0.85 4 input signal
}
