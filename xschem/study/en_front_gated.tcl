# Enable flop on the split-clock single-phase flop, with DE in the master's
# front gates. While DE is low neither front can write the master, so no
# internal node switches with the clock and no mux recirculates the state.
# RESET_B acts in both latches whatever CLK does, and turns every front off so
# that none writes a stale level after the release.
pins {CLK in D in DE in RESET_B in VGND io VNB io VPB io VPWR io Q out}

stage "pin inverters" {
    gate db {p D 0.42} {n D 0.36}
    gate deb {p DE 0.42} {n DE 0.36}
    gate resn {p RESET_B 0.42} {n RESET_B 0.36}
}

stage "master fronts, open while CLK is low and DE is high" {
    gate x1 {s {p resn 0.42} {p deb 0.42} {p D 0.42} {p CLK 0.42}} {par {n D 0.36} {n deb 0.36} {n resn 0.36}}
    gate x2 {s {p resn 0.42} {p deb 0.42} {p db 0.42} {p CLK 0.42}} {par {n db 0.36} {n deb 0.36} {n resn 0.36}}
}

stage "master latch" {
    gate m {s {p resn 0.42} {p x1 0.42} {p mb 0.42}} {par {n resn 0.36} {n x1 0.36} {n mb 0.36}}
    gate mb {par {p RESET_B 0.42} {s {p x2 0.42} {p m 0.42}}} {s {n RESET_B 0.42} {par {n x2 0.42} {n m 0.42}}}
}

stage "slave fronts, open while CLK is high" {
    gate z1 {par {p m 0.42} {p RESET_B 0.42}} {s {n CLK 0.42} {n m 0.42} {n RESET_B 0.42}}
    gate z2 {par {p mb 0.42} {p RESET_B 0.42}} {s {n CLK 0.42} {n mb 0.42} {n RESET_B 0.42}}
}

stage "slave latch" {
    gate sq {s {p resn 0.42} {par {p z1 0.42} {p sqb 0.42}}} {par {n resn 0.36} {s {n z1 0.42} {n sqb 0.42}}}
    gate sqb {par {p RESET_B 0.42} {p z2 0.42} {p sq 0.42}} {s {n RESET_B 0.42} {n z2 0.42} {n sq 0.42}}
}

stage "output" {
    gate Q {p sqb 1.0} {n sqb 0.65}
}
