# Enable flop whose internal clock stops while DE is low. A latch that is
# open while CLK is low holds DE through the high phase, a NAND of CLK and the
# latch gives the internal clock, and the flop behind it has no enable mux.
# RESET_B acts through NAND gates in both loops whatever the internal clock
# does.
pins {CLK in D in DE in RESET_B in VGND io VNB io VPB io VPWR io Q out}

stage "clock inverter" {
    gate clb {p CLK 0.42} {n CLK 0.36}
}

stage "enable latch, open while CLK is low" {
    tgate DE la {n clb 0.36} {p CLK 0.42}
    gate lab {p la 0.42} {n la 0.36}
    gate la {s {p lab 0.42} {p clb 0.42}} {s {n CLK 0.36} {n lab 0.36}}
}

stage "internal clock" {
    gate ckn {par {p CLK 0.42} {p la 0.42}} {s {n CLK 0.42} {n la 0.42}}
    gate ckp {p ckn 0.42} {n ckn 0.36}
}

stage "master latch" {
    tgate D m1 {n ckn 0.36} {p ckp 0.42}
    gate m2 {par {p m1 0.42} {p RESET_B 0.42}} {s {n m1 0.42} {n RESET_B 0.42}}
    gate m1 {s {p m2 0.42} {p ckn 0.42}} {s {n ckp 0.36} {n m2 0.36}}
}

stage "slave latch" {
    tgate m2 s1 {n ckp 0.36} {p ckn 0.42}
    gate s2 {p s1 0.42} {n s1 0.36}
    gate s1 {s {p ckp 0.42} {par {p s2 0.42} {p RESET_B 0.42}}} \
        {s {n ckn 0.42} {n s2 0.42} {n RESET_B 0.42}}
}

stage "output" {
    gate Q {p s1 1.0} {n s1 0.65}
}
