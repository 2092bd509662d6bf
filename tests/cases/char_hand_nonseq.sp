* Hand deck: dfbbp_1 with SET_B and RESET_B low from the start, SET_B
* released at 6 ns and RESET_B @SETTING@ before it (after it where
* negative), both with 10 ps transitions. Written apart from char/char.tcl,
* whose non_seq setup of RESET_B it checks at one grid point.
@HEADER@
.include @NETLIST@
vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0
vclk clk 0 0
vd d 0 0
vset set_b 0 pwl(0 0 '6n-10p/1.2' 0 '6n+10p/1.2' {vdd})
vreset reset_b 0 pwl(0 0 '6n-@SETTING@-10p/1.2' 0 '6n-@SETTING@+10p/1.2' {vdd})
xdut clk d reset_b set_b vgnd vgnd vpwr vpwr q qn sky130_fd_sc_hd__dfbbp_1
cload q 0 0.5f
.tran 1p 10n 0 5p
.meas tran q_end find v(q) at=9.9n
.end
