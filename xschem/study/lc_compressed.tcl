# Topologically compressed single-phase flop with no local clock inverter.
# Master and slave are set/reset latches fed by front gates, and one clocked
# device serves both fronts of a latch: a pfet on CLK for the master's, an
# nfet on CLK for the slave's. A front that is off floats at a level its
# latch already holds, and while SET_B or RESET_B is low every front is off,
# so that no front writes a stale level after the release. SET_B wins over
# RESET_B, as in the kit's dfbbp_1.
pins {CLK in D in RESET_B in SET_B in VGND io VNB io VPB io VPWR io Q out Q_N out}

stage "pin inverters" {
    gate db {p D 0.42} {n D 0.36}
    gate setn {p SET_B 0.42} {n SET_B 0.36}
    gate resn {p RESET_B 0.42} {n RESET_B 0.36}
    gate async {par {p SET_B 0.42} {p RESET_B 0.42}} {s {n SET_B 0.42} {n RESET_B 0.42}}
    gate quiet {p async 0.42} {n async 0.36}
}

stage "master fronts, open while CLK is low" {
    gate x1 {s {p CLK 0.42} {tap pm} {p async 0.42} {p D 0.42}} {par {n D 0.36} {n async 0.36}}
    gate x2 {s {p async 0.42} {p db 0.42}} {par {n db 0.36} {n async 0.36}} -top pm
}

stage "master latch" {
    gate m {par {p SET_B 0.42} {s {p resn 0.42} {p x1 0.42} {p mb 0.42}}} \
        {s {n SET_B 0.42} {par {n resn 0.42} {n x1 0.42} {n mb 0.42}}}
    gate mb {s {p setn 0.42} {par {p RESET_B 0.42} {s {p x2 0.42} {p m 0.42}}}} \
        {par {n setn 0.36} {s {n RESET_B 0.42} {par {n x2 0.42} {n m 0.42}}}}
}

stage "slave fronts, open while CLK is high" {
    gate z1 {par {p m 0.42} {p quiet 0.42}} {s {n quiet 0.42} {n m 0.42} {tap sn} {n CLK 0.42}}
    gate z2 {par {p mb 0.42} {p quiet 0.42}} {s {n quiet 0.42} {n mb 0.42}} -bottom sn
}

stage "slave latch" {
    gate sq {par {p SET_B 0.42} {s {p resn 0.42} {par {p z1 0.42} {p sqb 0.42}}}} \
        {s {n SET_B 0.42} {par {n resn 0.42} {s {n z1 0.42} {n sqb 0.42}}}}
    gate sqb {s {p setn 0.42} {par {p RESET_B 0.42} {p z2 0.42} {p sq 0.42}}} \
        {par {n setn 0.36} {s {n RESET_B 0.42} {n z2 0.42} {n sq 0.42}}}
}

stage "outputs" {
    gate Q {p sqb 1.0} {n sqb 0.65}
    gate Q_N {p sq 1.0} {n sq 0.65}
}
