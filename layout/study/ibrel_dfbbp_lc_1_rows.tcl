# ibrel_dfbbp_lc_1's devices (lc_one_inverter) in rows with the fewest diffusion breaks, n and p gates aligned
set nrow {
 {c a0 ckb} {g a1 CLK .36} {c a2 VGND} {g a3 SET_B .36} {c a4 setn}
 {c b0 resn} {g b1 RESET_B .36} {c b2 VGND} {g b3 setn .36} {c b4 m2} {g b5 m1 .42} {j b6} {g b7 RESET_B .42} {c b8 VGND}
 {c e0 VGND} {g e1 m2 .36} {j e2} {g e3 CLK .36} {c e4 m1} {g e5 ckb .36} {c e6 D}
 {c c0 m2} {g c1 CLK .36} {c c2 s1} {g c3 ckb .36} {j c4} {g c5 s2 .36} {c c6 VGND} {g c7 SET_B .42} {c c8 v} {g c9 s1 .42} {c c10 s2} {g c11 resn .42} {c c12 v}
 {c d0 Q_N} {g d1 s2 .65} {c d2 VGND} {g d3 s2 .36} {c d4 qi} {c d5 VGND} {g d6 qi .65} {c d7 Q}
}
set prow {
 {c A0 ckb} {g A1 CLK .42 at a1} {c A2 VPWR} {g A3 SET_B .42 at a3} {c A4 setn}
 {c B0 resn} {g B1 RESET_B .42 at b1} {c B2 VPWR} {g B3 setn .42 at b3} {c B4 x} {g B5 m1 .42 at b5} {c B6 m2} {g B7 RESET_B .42 at b7} {c B8 x}
 {c E0 VPWR} {g E1 m2 .42 at e1} {j E2} {g E3 ckb .42 at e3} {c E4 m1} {g E5 CLK .42 at e5} {c E6 D}
 {c C0 m2} {g C1 ckb .42 at c1} {c C2 s1} {g C3 CLK .42 at c3} {j C4} {g C5 s2 .42 at c5} {c C6 VPWR} {g C7 SET_B .42 at c7} {c C8 s2} {g C9 s1 .42 at c9} {j C10} {g C11 resn .42 at c11} {c C12 VPWR}
 {c D0 Q_N} {g D1 s2 1.0 at d1} {c D2 VPWR} {g D3 s2 .42 at d3} {c D4 qi} {c D5 VPWR} {g D6 qi 1.0 at d6} {c D7 Q}
}
