* Hand deck: dfbbp_1 set by SET_B through a CLK edge at 3 ns with D = 0,
* SET_B released @WIDTH@ after the edge (earlier where negative).
* Written apart from benches/probe.tcl, which finds the earliest release
* that still keeps Q at 1.
@HEADER@
.include @NETLIST@
vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0
vclk clk 0 pwl(0 0 2.9n 0 3.1n {vdd})
vd d 0 0
vreset reset_b 0 {vdd}
vset set_b 0 pwl(0 0 '2.9n+@WIDTH@' 0 '3.1n+@WIDTH@' {vdd})
xdut clk d reset_b set_b vgnd vgnd vpwr vpwr q qn sky130_fd_sc_hd__dfbbp_1
cload q 0 5f
.tran 1p 6.6n 0 10p
.meas tran q_end find v(q) at=6.5n
.end
