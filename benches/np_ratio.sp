* Saturation current of a 0.42 um nfet_01v8 against a 0.42 um pfet_01v8_hvt at one corner
.lib PDKLIB CORNER
.temp 25
vd d 0 1.8
vg g 0 1.8
xn d g 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
vs s 0 1.8
vdp dp 0 0
vgp gp 0 0
xp dp gp s s sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* second measure: each device moves a 100 fF node by 0.2 V in saturation
xnt nt g 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
cnt nt 0 100f
xpt pt gp s s sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
cpt pt 0 100f
.ic v(nt)=1.8 v(pt)=0
.control
set num_threads=1
op
let in_ua = -i(vd) * 1e6
let ip_ua = i(vdp) * 1e6
let ratio = in_ua / ip_ua
echo "CORNER in_ua=$&in_ua ip_ua=$&ip_ua ratio=$&ratio"
tran 1p 1n uic
meas tran tn when v(nt)=1.6 fall=1
meas tran tp when v(pt)=0.2 rise=1
let in_tran_ua = 100e-15 * 0.2 / tn * 1e6
let ip_tran_ua = 100e-15 * 0.2 / tp * 1e6
echo "CORNER in_tran_ua=$&in_tran_ua ip_tran_ua=$&ip_tran_ua"
.endc
.end
