# ibrel_dfbbp_lc_1, set dominant as the kit's dfbbp_1
# CLK itself is one phase and ckb the other, so only one internal clock node
# switches. Both latches keep clocked feedback, so nothing is ratioed. The
# pull-down stacks of m2 and s2 are ordered as the layout draws them.
pins {CLK in D in RESET_B in SET_B in VGND io VNB io VPB io VPWR io Q out Q_N out}

stage "clock and pin inverters" {
    gate ckb {p CLK 0.42} {n CLK 0.36}
    gate setn {p SET_B 0.42} {n SET_B 0.36}
    gate resn {p RESET_B 0.42} {n RESET_B 0.36}
}

stage "master latch, open while CLK is low" {
    tgate D m1 {n ckb 0.36} {p CLK 0.42}
    gate m2 {s {p setn 0.42} {par {p m1 0.42} {p RESET_B 0.42}}} \
        {par {n setn 0.36} {s {n RESET_B 0.42} {n m1 0.42}}}
    gate m1 {s {p m2 0.42} {p ckb 0.42}} {s {n CLK 0.36} {n m2 0.36}}
}

stage "slave latch, open while CLK is high" {
    tgate m2 s1 {n CLK 0.36} {p ckb 0.42}
    gate s2 {par {p SET_B 0.42} {s {p resn 0.42} {p s1 0.42}}} \
        {s {par {n resn 0.42} {n s1 0.42}} {n SET_B 0.42}}
    gate s1 {s {p s2 0.42} {p CLK 0.42}} {s {n ckb 0.36} {n s2 0.36}}
}

stage "outputs" {
    gate qi {p s2 0.42} {n s2 0.36}
    gate Q {p qi 1.0} {n qi 0.65}
    gate Q_N {p s2 1.0} {n s2 0.65}
}
