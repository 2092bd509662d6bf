# ibrel_edfrtp_1
# RESET_B clears both latches whatever CLK does.
pins {CLK in D in DE in RESET_B in VGND io VNB io VPB io VPWR io Q out}

stage "clock buffers" {
    gate ckb {p CLK 0.64} {n CLK 0.42}
    gate ckp {p ckb 0.64} {n ckb 0.42}
}

stage "D and DE inverters" {
    gate den {p DE 0.42} {n DE 0.42}
    gate dn {p D 0.42} {n D 0.42}
}

stage "enable mux" {
    tgate dn m0 {n DE 0.36} {p den 0.42}
    tgate sb m0 {n den 0.36} {p DE 0.42}
}

stage "master latch, open while CLK is low" {
    tgate m0 ma {n ckb 0.36} {p ckp 0.42}
    gate mb {p ma 0.42} {n ma 0.42}
    gate ma {s {par {p mb 0.42} {p RESET_B 0.42}} {tap mf} {p ckb 0.42}} \
        {s {n ckp 0.42} {n RESET_B 0.42} {n mb 0.42}}
}

stage "slave latch, open while CLK is high" {
    tgate mb sa {n ckp 0.36} {p ckb 0.42}
    gate sb {par {p sa 0.42} {p RESET_B 0.42}} {s {n sa 0.42} {n RESET_B 0.42}}
    gate sa {s {p sb 0.42} {p ckp 0.42}} {s {n ckb 0.42} {n sb 0.42}}
}

stage "output" {
    gate Q {p sb 1.0} {n sb 0.65}
}
