* clock to Q of sky130_fd_sc_hd__edfxtp_1 with D toggling, written apart from the bench
* 122.5 ps from 20% to 80% is a full ramp of 204.1 ps, centred on the 50% points
@MODELS@
.include @NETLIST@
.option reltol=1e-3 chgtol=1e-17

vvpwr vpwr 0 1.8
vvpb vpb 0 1.8
vclk clk 0 pulse(0 1.8 1.897938n 204.124p 204.124p 4.795876n 10n)
vd d 0 pulse(0 1.8 4.397938n 204.124p 204.124p 9.795876n 20n)
vde de 0 1.8
xdut clk d de 0 0 vpb vpwr q sky130_fd_sc_hd__edfxtp_1
cload q 0 5f

.tran 1p 200n 0 100p
* Q rises last at the 20th rising edge of CLK and falls last at the 19th
.meas tran hand_rise trig v(clk) val=0.9 rise=20 targ v(q) val=0.9 rise=LAST
.meas tran hand_fall trig v(clk) val=0.9 rise=19 targ v(q) val=0.9 fall=LAST
.end
