* ibrel_dfbbp_lc_1, SET_B and RESET_B each asserted and released around a CLK edge

xdut CLK D RESET_B SET_B 0 0 VPWR VPWR Q Q_N ibrel_dfbbp_lc_1
vvpwr VPWR 0 {vdd}
cq Q 0 5f
cqn Q_N 0 5f

* Rising edges at 5, 15, ... 55 ns, and CLK is high for 5 ns after each.
* A RESET_B pulse to 2 ns starts the cell at Q = 0, and the edge at 5 ns
* loads D = 0. SET_B is low from 12 ns to 18 ns, over the edge at 15 ns,
* while D is 0; the edge at 25 ns loads D = 0 again. D is 1 from 30 ns, and
* the edge at 35 ns loads it. RESET_B is low from 42 ns to 48 ns, over the
* edge at 45 ns, while D is 1; the edge at 55 ns loads D = 1 again.
vclk CLK 0 pulse(0 {vdd} 5n 0.1n 0.1n 4.9n 10n)
vd D 0 pwl(0 0 30n 0 30.1n {vdd})
vset SET_B 0 pwl(0 {vdd} 12n {vdd} 12.1n 0 18n 0 18.1n {vdd})
vreset RESET_B 0 pwl(0 0 2n 0 2.1n {vdd} 42n {vdd} 42.1n 0 48n 0 48.1n {vdd})

* SET_B asserted, before the edge
.meas tran q_set_before find par('v(Q)/vdd') at=14.9n
.meas tran qn_set_before find par('v(Q_N)/vdd') at=14.9n

* SET_B still asserted after the edge that would load D = 0
.meas tran q_set_after find par('v(Q)/vdd') at=17.9n
.meas tran qn_set_after find par('v(Q_N)/vdd') at=17.9n

* SET_B released, Q held until the next edge
.meas tran q_set_held find par('v(Q)/vdd') at=24.9n
.meas tran qn_set_held find par('v(Q_N)/vdd') at=24.9n

* next edge loads D = 0
.meas tran q_set_loaded find par('v(Q)/vdd') at=29.9n
.meas tran qn_set_loaded find par('v(Q_N)/vdd') at=29.9n

* edge at 35 ns loads D = 1
.meas tran q_d_loaded find par('v(Q)/vdd') at=41.9n
.meas tran qn_d_loaded find par('v(Q_N)/vdd') at=41.9n

* RESET_B asserted, before the edge
.meas tran q_reset_before find par('v(Q)/vdd') at=44.9n
.meas tran qn_reset_before find par('v(Q_N)/vdd') at=44.9n

* RESET_B still asserted after the edge that would load D = 1
.meas tran q_reset_after find par('v(Q)/vdd') at=47.9n
.meas tran qn_reset_after find par('v(Q_N)/vdd') at=47.9n

* RESET_B released, Q held until the next edge
.meas tran q_reset_held find par('v(Q)/vdd') at=54.9n
.meas tran qn_reset_held find par('v(Q_N)/vdd') at=54.9n

* next edge loads D = 1
.meas tran q_reset_loaded find par('v(Q)/vdd') at=59.9n
.meas tran qn_reset_loaded find par('v(Q_N)/vdd') at=59.9n

.tran 0.05n 60n
.end
