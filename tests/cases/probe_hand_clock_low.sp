* Hand deck: edfxtp_1 capturing D = 1 at the end of a CLK low pulse of @WIDTH@.
* Written apart from benches/probe.tcl, which finds the shortest such pulse.
@HEADER@
.include @NETLIST@
vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0
* CLK rises at 1.5 ns, falls at 3.5 ns and rises again @WIDTH@ later;
* D rises at 2.5 ns while CLK is high; 0.2 ns ramps
vclk clk 0 pwl(0 0 1.4n 0 1.6n {vdd} 3.4n {vdd} 3.6n 0 '3.4n+@WIDTH@' 0 '3.6n+@WIDTH@' {vdd})
vd d 0 pwl(0 0 2.4n 0 2.6n {vdd})
vde de 0 {vdd}
xdut clk d de vgnd vgnd vpwr vpwr q sky130_fd_sc_hd__edfxtp_1
cload q 0 5f
.tran 1p '3.5n+@WIDTH@+3.1n' 0 10p
.meas tran q_end find v(q) at='3.5n+@WIDTH@+3n'
.end
