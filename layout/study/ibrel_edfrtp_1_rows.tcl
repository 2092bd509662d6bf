# ibrel_edfrtp_1's devices in rows with the fewest diffusion breaks, n and p gates aligned
set nrow {
 {c a0 den} {g a1 DE .42} {c a2 VGND} {g a3 D .42} {c a4 dn} {g a5 DE .36} {c a6 m0} {g a7 den .36} {c a8 sb}
 {c k0 ckb} {g k1 CLK .42} {c k2 VGND} {g k3 ckb .42} {c k4 ckp}
 {c m0 m0} {g m1 ckb .36} {c m2 ma} {g m3 ckp .42} {j m4} {g m5 RESET_B .42} {j m6} {g m7 mb .42} {c m8 VGND} {g m9 ma .42} {c m10 mb}
 {g s1 ckp .36} {c s2 sa} {g s3 ckb .42} {j s4} {g s5 sb .42} {c s6 VGND} {g s7 sa .42} {j s8} {g s9 RESET_B .42} {c s10 sb}
 {c q0 VGND} {g q1 sb .65} {c q2 Q}
}
set prow {
 {c A0 den} {g A1 DE .42 at a1} {c A2 VPWR} {g A3 D .42 at a3} {c A4 dn} {g A5 den .42 at a5} {c A6 m0} {g A7 DE .42 at a7} {c A8 sb}
 {c K0 ckb} {g K1 CLK .64 at k1} {c K2 VPWR} {g K3 ckb .64 at k3} {c K4 ckp}
 {c M0 m0} {g M1 ckp .42 at m1} {c M2 ma} {g M3 ckb .42 at m3} {c M4 mf} {g M5 RESET_B .42 at m5} {c M6 VPWR} {g M7 mb .42 at m7} {c M8 mf}
 {c M9 VPWR} {g M10 ma .42 at m9} {c M11 mb} {g S1 ckb .42 at s1} {c S2 sa} {g S3 ckp .42 at s3} {j S4} {g S5 sb .42 at s5} {c S6 VPWR} {g S7 sa .42 at s7} {c S8 sb} {g S9 RESET_B .42 at s9} {c S10 VPWR} {g Q1 sb 1.0 at q1} {c Q2 Q}
}
