# ibrel_dfbbp_lc_1
# The m1 and m2 nets and the long pin nets cross on five met1 tracks set
# lower than the enable cells' so that a poly contact fits beside each
# 0.36 um nfet below the clock tracks.

namespace eval ::ibrel::draw {
    variable tracks {0.50 0.87 1.43 1.80 2.195}

    set cols {
        k0  c ckb  ckb
        k1  g CLK  CLK  0.36 0.42
        k2  c VGND VPWR
        f0  c D    D
        f1  g ckb  CLK  0.36 0.42 0.34
        f2  c m1   m1   0.34
        f3  g CLK  ckb  0.36 0.42 0.34
        f4  c -    -
        f5  g m2   m2   0.36 0.42 0.24
        f6  c VGND VPWR
        z0  c VGND ap
        z1  g m1   m1   0.42 0.42
        z2  c -    m2
        z3  g RESET_B RESET_B 0.42 0.42 0.34
        z4  c m2   ap
        z5  g setn setn 0.36 0.42
        z6  c VGND VPWR
        s1  g SET_B SET_B 0.36 0.42 0.36
        s2  c setn setn
        e0  c m2   m2
        e1  g CLK  ckb  0.36 0.42 0.34
        e2  c s1   s1   0.34
        e3  g ckb  CLK  0.36 0.42 0.34
        e4  c -    -
        e5  g s2   s2   0.36 0.42 0.66
        e6  c VGND VPWR
        g1  g SET_B SET_B 0.42 0.42
        g2  c v    s2
        g3  g s1   s1   0.42 0.42
        g4  c s2   -    0.34
        g5  g resn resn 0.42 0.42
        g6  c v    VPWR
        r0  c resn resn
        r1  g RESET_B RESET_B 0.36 0.42 0.34
        r2  c VGND VPWR
        o1  g s2   s2   0.65 1.0  0.435
        o2  c Q_N  Q_N
        o3  c qi   qi
        o4  g s2   s2   0.36 0.42 0.34
        o5  c VGND VPWR
        o6  g qi   qi   0.65 1.0  0.435
        o7  c Q    Q
    }

    set right [columns $cols]
    set sites [expr {int(ceil($right / $site - 1e-6))}]
    frame ibrel_dfbbp_lc_1 $sites
    draw
    join_columns

    # A gate between two li1 spines takes its contact off its axis, toward
    # the side without one.
    set side_step 0.13
    # highest poly contact over a 0.42 um pfet, held by licon.9
    set top_pad 1.745

    # clock inverter
    spine k0
    mcon $x(k0) [track 2]
    set clk_pad [expr {$x(k1) + $side_step}]
    pcon $clk_pad 0.93 v v
    mcon $clk_pad [track 1]

    # master input gate, its p half joined to the CLK gate on poly
    spine f0
    gate_pad f1 n [track 2]
    mcon $x(f1) [track 2]
    poly $x(f1) [inner_edge f1_p] $x(f1) 1.85 $x(k1) 1.85
    spine f2

    # master clocked feedback
    gate_pad f3 n [track 1] v
    mcon $x(f3) [track 1]
    gate_pad f3 p [track 2] v
    mcon $x(f3) [track 2]
    set m2_pad [expr {$x(f5) + 0.06}]
    pcon $m2_pad 0.93 v
    m1 $x(k0) [track 2] $x(f3) [track 2]
    m1 $clk_pad [track 1] $x(f3) [track 1]

    # m1 to its gate in the m2 stage, above the clock contacts
    set m1_pad [expr {$x(z1) - $side_step}]
    li $x(f2) 1.85 $x(f6) 1.85 $x(f6) 1.80 $m1_pad 1.80
    pcon $m1_pad $top_pad v v

    # m2 stage
    # m2 leaves on the lowest track, under the SET_B inverter, for the slave.
    li $m2_pad 0.93 $x(z2) 0.93
    li $x(z2) [track 0] $x(z2) 2.2
    mcon $x(z2) [track 0]
    mcon $x(z4) [track 0]
    m1 $x(z2) [track 0] $x(e0) [track 0]
    gate_pad z3 "" $top_pad v
    mcon $x(z3) [track 3]
    mcon $x(z0_p) [track 4]
    mcon $x(z4_p) [track 4]
    m1 $x(z0_p) [track 4] $x(z4_p) [track 4]
    gate_pad z5 "" 1.25 v
    li $x(z5) 1.25 $x(s2) 1.25

    # SET_B inverter
    set setb_pad [expr {$x(s1) - $side_step}]
    pcon $setb_pad $top_pad v v
    mcon $setb_pad [track 3] v
    spine s2

    # RESET_B from its m2 gate up to the top track, clear of SET_B
    set reset_riser [expr {$x(z6) - 0.095}]
    m1 $x(z3) [track 3] $reset_riser [track 3] $reset_riser [track 4]

    # slave input gate
    spine e0
    mcon $x(e0) [track 0]
    gate_pad e1 n [track 1] v
    mcon $x(e1) [track 1]
    gate_pad e1 p [track 2] v
    mcon $x(e1) [track 2]
    spine e2

    # slave clocked feedback, its p half carried right to the CLK track
    gate_pad e3 n [track 2] v
    mcon $x(e3) [track 2]
    set clk_jog [expr {$x(e3) + 0.42}]
    poly $x(e3) [inner_edge e3_p] $x(e3) 1.88 $clk_jog 1.88 $clk_jog [track 1]
    pcon $clk_jog [track 1] v v
    mcon $clk_jog [track 1]
    m1 $x(f3) [track 1] $clk_jog [track 1]
    m1 $x(f3) [track 2] $x(e3) [track 2]

    # s1 to its gate in the s2 stage
    li $x(e2) 1.85 $clk_jog 1.85 $clk_jog 1.40 $x(g3) 1.40
    gate_pad g3 "" 1.40 v

    # s2 stage
    # SET_B comes down to the CLK track once CLK has ended there.
    pcon $x(e5) $top_pad v h
    li $x(e5) 1.85 $x(g4) 1.85 $x(g4) 0.5
    li $x(g2) 1.85 $x(g2) 2.2
    set setb_pad2 [expr {$x(g1) - 0.05}]
    pcon $setb_pad2 0.98 v v
    mcon $setb_pad2 0.90
    set setb_riser [expr {$clk_jog + 0.365}]
    m1 $setb_pad [track 3] $setb_riser [track 3] $setb_riser [track 1] $setb_pad2 [track 1]
    mcon $x(g2) [track 0]
    mcon $x(g6) [track 0]
    m1 $x(g2) [track 0] $x(g6) [track 0]

    # RESET_B inverter
    set reset_drop [expr {$setb_riser + 0.28}]
    m1 $reset_riser [track 4] $reset_drop [track 4] $reset_drop [track 3] $x(r1) [track 3]
    spine r0
    set resn_pad [expr {$x(g5) + $side_step}]
    pcon $resn_pad 1.0 v v
    li $resn_pad 1.0 $x(r0) 1.0
    gate_pad r1 "" $top_pad v
    mcon $x(r1) [track 3]

    # outputs, the wide inverters contacted between their diffusions
    set qn_gate [expr {$x(o1) - $side_step}]
    set q_gate [expr {$x(o6) - $side_step}]
    li $x(g4) 1.85 $x(g4) [track 4]
    mcon $x(g4) [track 4]
    pcon $qn_gate 1.165
    mcon $qn_gate 1.165
    gate_pad o4 "" $top_pad v
    mcon $x(o4) [track 3]
    m1 $x(g4) [track 4] $x(o4) [track 4] $x(o4) [track 3]
    m1 $qn_gate [track 4] $qn_gate 1.165
    spine o2
    spine o3
    pcon $q_gate 1.165
    li $x(o3) 1.165 $q_gate 1.165
    spine o7
}

# ports in the kit's order
namespace eval ::ibrel::draw {
    li_pin CLK $clk_pad 0.8 1.06 1 input clock
    li_pin D $x(f0) 0.5 2.2 2 input signal
    li_pin RESET_B $x(r1) 1.62 1.87 3 input signal
    li_pin SET_B $setb_pad 1.62 1.87 4 input signal
    supply_ports 5
    li_pin Q $x(o7) 0.5 2.2 9 output signal
    li_pin Q_N $x(o2) 0.5 2.2 10 output signal
}
