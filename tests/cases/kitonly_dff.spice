* fake flip-flop, ports on two lines
.subckt fake_dff CLK D RESET_B
+ VGND VNB VPB VPWR Q
.ends fake_dff
