* fake mux
.subckt fake_mux A0 A1 S VGND VNB VPB VPWR X
.ends fake_mux
