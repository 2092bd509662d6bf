# Conditionally clocked transmission-gate flop. The internal clock pair runs
# only in cycles where D differs from the stored state: a latch that is open
# while CLK is low holds that condition through the high phase, and a NAND of
# CLK and the latch gives the internal clock. SET_B wins over RESET_B, as in
# the kit's dfbbp_1.
pins {CLK in D in RESET_B in SET_B in VGND io VNB io VPB io VPWR io Q out Q_N out}

stage "clock and pin inverters" {
    gate clb {p CLK 0.42} {n CLK 0.36}
    gate db {p D 0.42} {n D 0.36}
    gate setn {p SET_B 0.42} {n SET_B 0.36}
    gate resn {p RESET_B 0.42} {n RESET_B 0.36}
}

stage "D differs from the state" {
    gate change {s {par {p D 0.42} {p s2 0.42}} {par {p db 0.42} {p qi 0.42}}} \
        {par {s {n D 0.36} {n s2 0.36}} {s {n db 0.36} {n qi 0.36}}}
}

stage "condition latch, open while CLK is low" {
    tgate change la {n clb 0.36} {p CLK 0.42}
    gate lab {p la 0.42} {n la 0.36}
    gate la {s {p lab 0.42} {p clb 0.42}} {s {n CLK 0.36} {n lab 0.36}}
}

stage "internal clock" {
    gate ckn {par {p CLK 0.42} {p la 0.42}} {s {n CLK 0.42} {n la 0.42}}
    gate ckp {p ckn 0.42} {n ckn 0.36}
}

stage "master latch" {
    tgate D m1 {n ckn 0.36} {p ckp 0.42}
    gate m2 {s {p setn 0.42} {par {p m1 0.42} {p RESET_B 0.42}}} \
        {par {n setn 0.36} {s {n m1 0.42} {n RESET_B 0.42}}}
    gate m1 {s {p m2 0.42} {p ckn 0.42}} {s {n ckp 0.36} {n m2 0.36}}
}

stage "slave latch" {
    tgate m2 s1 {n ckp 0.36} {p ckn 0.42}
    gate s2 {par {p SET_B 0.42} {s {p resn 0.42} {p s1 0.42}}} \
        {s {n SET_B 0.42} {par {n resn 0.42} {n s1 0.42}}}
    gate s1 {s {p s2 0.42} {p ckp 0.42}} {s {n ckn 0.36} {n s2 0.36}}
}

stage "outputs" {
    gate qi {p s2 0.42} {n s2 0.36}
    gate Q {p qi 1.0} {n qi 0.65}
    gate Q_N {p s2 1.0} {n s2 0.65}
}
