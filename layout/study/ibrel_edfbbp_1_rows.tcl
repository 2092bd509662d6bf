# ibrel_edfbbp_1's devices in rows with the fewest diffusion breaks, n and p apart
set nrow {
 {c a0 den} {g a1 DE .42} {c a2 VGND} {g a3 D .42} {c a4 dn} {g a5 DE .36} {c a6 m0} {g a7 den .36} {c a8 sb}
 {c k0 ckb} {g k1 CLK .42} {c k2 VGND} {g k3 ckb .42} {c k4 ckp}
 {c m0 m0} {g m1 ckb .36} {c m2 ma} {g m3 ckp .42} {j m4} {g m5 RESET_B .42} {j m6} {g m7 mb .42} {c m8 VGND} {g m9 SET_B .42} {j m10} {g m11 ma .42} {c m12 mb}
 {g s1 ckp .36} {c s2 sa} {g s3 ckb .42} {j s4} {g s5 sb .42} {j s6} {g s7 SET_B .42} {c s8 VGND} {g s9 sa .42} {j s10} {g s11 RESET_B .42} {c s12 sb}
 {c o0 Q} {g o1 sb .65} {c o2 VGND} {g o3 sb .42} {c o4 sq} {c o5 VGND} {g o6 sq .65} {c o7 Q_N}
}
set prow {
 {c A0 den} {g A1 DE .42} {c A2 VPWR} {g A3 D .42} {c A4 dn} {g A5 den .42} {c A6 m0} {g A7 DE .42} {c A8 sb}
 {c K0 ckb} {g K1 CLK .64} {c K2 VPWR} {g K3 ckb .64} {c K4 ckp}
 {c M0 m0} {g M1 ckp .42} {c M2 ma} {g M3 ckb .42} {c M4 mf} {g M5 RESET_B .42} {c M6 VPWR} {g M7 mb .42} {c M8 mf}
 {c M9 mb} {g M10 SET_B .42} {c M11 VPWR} {g M12 ma .42} {c M13 mb} {g S1 ckb .42} {c S2 sa} {g S3 ckp .42} {j S4} {g S5 sb .42} {c S6 VPWR} {g S7 sa .42} {c S8 sb} {g S9 RESET_B .42} {c S10 VPWR} {g S11 SET_B .42} {c S12 sa}
 {c O0 Q} {g O1 sb 1.0} {c O2 VPWR} {g O3 sb .42} {c O4 sq} {c O5 VPWR} {g O6 sq 1.0} {c O7 Q_N}
}
