* sky130_fd_sc_hd__edfxtp_1 with 2 fF more on D, which the D source charges
.subckt energy_dcap CLK D DE VGND VNB VPB VPWR Q
x1 CLK D DE VGND VNB VPB VPWR Q sky130_fd_sc_hd__edfxtp_1
c1 D VGND 2f
.ends
