* Hand deck: dfrtp_1 cleared until 2 ns, D = 1, and one CLK edge at 10 ns
* whose 20-80% transition is @SLEW@; Q carries @LOAD@. Written apart from
* char/char.tcl, whose CLK to Q table it checks at one point.
@HEADER@
.include @NETLIST@
vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0
vclk clk 0 pwl(0 0 '10n-@SLEW@/1.2' 0 '10n+@SLEW@/1.2' {vdd})
vd d 0 {vdd}
vreset reset_b 0 pwl(0 0 '2n-0.1224745n/1.2' 0 '2n+0.1224745n/1.2' {vdd})
xdut clk d reset_b vgnd vgnd vpwr vpwr q sky130_fd_sc_hd__dfrtp_1
cload q 0 @LOAD@
.tran 1p 14n 0 1p
.meas tran q_cross when v(q)='vdd/2' rise=1 td=9n
.end
