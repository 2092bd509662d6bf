* ibrel_dfbbp_lc_1 set dominance, SET_B released before RESET_B

xdut CLK D RESET_B SET_B 0 0 VPWR VPWR Q Q_N ibrel_dfbbp_lc_1
vvpwr VPWR 0 {vdd}
cq Q 0 5f
cqn Q_N 0 5f

* Rising edges at 5, 15, ... 65 ns, and CLK is high for 5 ns after each.
* Both pins are low until 37.5 ns. SET_B is released at 37.5 ns (CLK high),
* RESET_B at 62.5 ns (CLK low), and the edge at 65 ns loads D = 1.
* D is held opposite to the forced Q, 0 under set and 1 under reset.
* A release of SET_B and RESET_B at one instant is not modelled.
vclk CLK 0 pulse(0 {vdd} 5n 0.1n 0.1n 4.9n 10n)
vd D 0 pwl(0 0 41n 0 41.1n {vdd})
vset SET_B 0 pwl(0 0 37.5n 0 37.6n {vdd})
vreset RESET_B 0 pwl(0 0 62.5n 0 62.6n {vdd})

* both low
.meas tran q_both_low find par('v(Q)/vdd') at=37.4n
.meas tran qn_both_low find par('v(Q_N)/vdd') at=37.4n

* RESET_B low alone
.meas tran q_reset_low find par('v(Q)/vdd') at=62.4n
.meas tran qn_reset_low find par('v(Q_N)/vdd') at=62.4n

* both released, before the loading edge
.meas tran q_released find par('v(Q)/vdd') at=64.9n
.meas tran qn_released find par('v(Q_N)/vdd') at=64.9n

* D loaded
.meas tran q_loaded find par('v(Q)/vdd') at=74.9n
.meas tran qn_loaded find par('v(Q_N)/vdd') at=74.9n

.tran 0.05n 75n
.end
