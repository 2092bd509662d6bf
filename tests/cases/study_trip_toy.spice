* Charge-sharing toy for tests/study.test. While D is low node p charges to
* VDD and x rests at 0 V; once D is high p shares its charge with x, so x peaks
* at VDD Cp / (Cp + Cx) = 0.6 V at 1.8 V. The latch output mb falls as x
* passes 1.0 V, so the trip margin is 0.4 V.
.subckt study_trip_toy CLK D RESET_B SET_B VGND VNB VPB VPWR Q Q_N
bcharge vpwr p i = u(0.1 - v(d)) * (v(vpwr) - v(p)) / 100k
bshare p x i = u(v(d) - 1.7) * (v(p) - v(x)) / 100k
cp p 0 0.5f
cx x 0 1f
rx x 0 1e12
bmb mb 0 v = 0.9 * (1 - tanh((v(x) - 1.0) / 0.01))
rq q 0 1e9
rqn q_n 0 1e9
.ends
