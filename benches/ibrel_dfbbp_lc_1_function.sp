* ibrel_dfbbp_lc_1 function on the schematic netlist, tt 1.8 V 25 C
* The netlist comes from $NETLIST. The model files of the kit's tt section are
* included one by one, because .lib sky130.lib.spice tt takes 5 to 11 s to load.

* tt models
.param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include $KIT/libs.tech/combined/continuous/parameters_fet_tt.spice
.include $KIT/libs.tech/combined/continuous/parameters_res_nom.spice
.include $KIT/libs.tech/combined/continuous/parameters_cap_nom.spice
.include $KIT/libs.tech/combined/continuous/models_global.spice
.include $KIT/libs.tech/combined/continuous/models_fet.spice
.include $KIT/libs.tech/combined/continuous/models_bjt.spice
.include $KIT/libs.tech/combined/continuous/models_diodes.spice
.include $KIT/libs.tech/combined/continuous/models_resistors.spice
.include $KIT/libs.tech/combined/continuous/models_capacitors.spice

* special devices of corners/tt.spice
.include $KIT/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_01v8__tt.pm3.spice
.include $KIT/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_01v8__mismatch.corner.spice
.include $KIT/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_pfet_01v8_hvt__tt.pm3.spice
.include $KIT/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_pfet_01v8_hvt__mismatch.corner.spice

.include $NETLIST

.temp 25
.param vdd=1.8
x1 CLK D RESET_B SET_B 0 0 VPWR VPWR Q Q_N ibrel_dfbbp_lc_1
vvpwr VPWR 0 {vdd}
cq Q 0 5f
cqn Q_N 0 5f

* Rising edges start at 5, 15, ... 255 ns. D changes 4 ns before an edge.
*  edge     1  2  3  4  5  6  7  8  9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26
*  D        1  0  1  1  0  1  1  0  1  1  0  0  1  0  0  0  0  0  0  1  0  1  1  1  0  1
* RESET_B alone is low from 0 to 2 ns, from 57 to 59 ns (CLK high) and from 92 to 94 ns (CLK low),
* each after an edge that loaded 1.
* SET_B alone is low from 107 to 109 ns (CLK high) and from 142 to 144 ns (CLK low), each after
* an edge that loaded 0.
* Both are low from 158 to 167 ns, then SET_B alone until 177 ns (RESET_B released first); the
* edges at 165 and 175 ns, with D = 0, leave Q at 1.
* Both are low from 207 to 221 ns, then RESET_B alone until 231 ns (SET_B released first); the
* edge at 225 ns, with D = 1, leaves Q at 0.
vclk CLK 0 pulse(0 {vdd} 5n 0.1n 0.1n 4.9n 10n)
vd D 0 pwl(0 0 1n 0 1.1n {vdd} 11n {vdd} 11.1n 0 21n 0 21.1n {vdd} 41n {vdd} 41.1n 0
+ 51n 0 51.1n {vdd} 71n {vdd} 71.1n 0 81n 0 81.1n {vdd} 101n {vdd} 101.1n 0
+ 121n 0 121.1n {vdd} 131n {vdd} 131.1n 0 191n 0 191.1n {vdd} 201n {vdd} 201.1n 0
+ 211n 0 211.1n {vdd} 241n {vdd} 241.1n 0 251n 0 251.1n {vdd})
vreset RESET_B 0 pwl(0 0 2n 0 2.1n {vdd} 57n {vdd} 57.1n 0 59n 0 59.1n {vdd}
+ 92n {vdd} 92.1n 0 94n 0 94.1n {vdd} 157n {vdd} 157.1n 0 167n 0 167.1n {vdd}
+ 207n {vdd} 207.1n 0 231n 0 231.1n {vdd})
vset SET_B 0 pwl(0 {vdd} 107n {vdd} 107.1n 0 109n 0 109.1n {vdd} 142n {vdd} 142.1n 0 144n 0 144.1n {vdd}
+ 158n {vdd} 158.1n 0 177n 0 177.1n {vdd} 207n {vdd} 207.1n 0 221n 0 221.1n {vdd})

* Q before each rising edge
* expect 0 1 0 1 1 0 0 1 0 0 1 1 0 1 1 0 1 1 1 0 1 1 0 0 1 0 1
.meas tran q00 find v(Q) at=4.9n
.meas tran q01 find v(Q) at=14.9n
.meas tran q02 find v(Q) at=24.9n
.meas tran q03 find v(Q) at=34.9n
.meas tran q04 find v(Q) at=44.9n
.meas tran q05 find v(Q) at=54.9n
.meas tran q06 find v(Q) at=64.9n
.meas tran q07 find v(Q) at=74.9n
.meas tran q08 find v(Q) at=84.9n
.meas tran q09 find v(Q) at=94.9n
.meas tran q10 find v(Q) at=104.9n
.meas tran q11 find v(Q) at=114.9n
.meas tran q12 find v(Q) at=124.9n
.meas tran q13 find v(Q) at=134.9n
.meas tran q14 find v(Q) at=144.9n
.meas tran q15 find v(Q) at=154.9n
.meas tran q16 find v(Q) at=164.9n
.meas tran q17 find v(Q) at=174.9n
.meas tran q18 find v(Q) at=184.9n
.meas tran q19 find v(Q) at=194.9n
.meas tran q20 find v(Q) at=204.9n
.meas tran q21 find v(Q) at=214.9n
.meas tran q22 find v(Q) at=224.9n
.meas tran q23 find v(Q) at=234.9n
.meas tran q24 find v(Q) at=244.9n
.meas tran q25 find v(Q) at=254.9n
.meas tran q26 find v(Q) at=264.9n

.tran 0.1n 265n
.control
set num_threads=1
.endc
.end
