* ports of sky130_fd_sc_hd__edfxtp_1, for decks whose ngspice output is saved
.subckt sky130_fd_sc_hd__edfxtp_1 CLK D DE VGND VNB VPB VPWR Q
.ends
