* Write current ratio toy for tests/study.test. The transmission gate is a
* 10 kohm conductance from D to m1 while CLK is low, and the keeper a 20 kohm
* conductance from m1 to ground while m2 is high, so at m1 = VDD/2 with D at
* VDD the gate delivers twice the keeper's current: a ratio of 2.
.subckt study_ratio_toy CLK D RESET_B SET_B VGND VNB VPB VPWR Q Q_N
bgate d m1 i = (1 - v(clk) / 1.8) * (v(d) - v(m1)) / 10k
bkeeper m1 0 i = v(m2) / 1.8 * v(m1) / 20k
rm2 m2 0 1e9
rq q 0 1e9
rqn q_n 0 1e9
.ends
