* Stand-in for ibrel_dfbbp_lc_1 whose Q never follows the function: Q is
* held at VGND and Q_N at VPWR whatever the inputs do.
.subckt ibrel_dfbbp_lc_1 CLK D RESET_B SET_B VGND VNB VPB VPWR Q Q_N
rq Q VGND 1k
rqn Q_N VPWR 1k
cclk CLK VGND 1f
cd D VGND 1f
creset RESET_B VGND 1f
cset SET_B VGND 1f
.ends
