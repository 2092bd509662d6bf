* 2 fF on CLK and Q tied low: the clock pin must take 2 fF x VDD^2 a cycle
.subckt energy_capacitor CLK D VGND VNB VPB VPWR Q
c1 CLK VGND 2f
r1 Q VGND 1k
.ends
