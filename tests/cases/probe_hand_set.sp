* Hand deck: dfbbp_1 holding Q = 0, then SET_B low for @WIDTH@ with CLK low.
* Written apart from benches/probe.tcl, which finds the shortest such pulse.
@HEADER@
.include @NETLIST@
vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0
* CLK rises at 1.5 ns (loads D = 0) and falls at 3.5 ns; SET_B falls at 5.5 ns
vclk clk 0 pwl(0 0 1.4n 0 1.6n {vdd} 3.4n {vdd} 3.6n 0)
vd d 0 0
vreset reset_b 0 {vdd}
vset set_b 0 pwl(0 {vdd} 5.4n {vdd} 5.6n 0 '5.4n+@WIDTH@' 0 '5.6n+@WIDTH@' {vdd})
xdut clk d reset_b set_b vgnd vgnd vpwr vpwr q qn sky130_fd_sc_hd__dfbbp_1
cload q 0 5f
.tran 1p '5.5n+@WIDTH@+3.1n' 0 10p
.meas tran q_end find v(q) at='5.5n+@WIDTH@+3n'
.end
