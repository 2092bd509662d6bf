v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pins} 40 -90 0 0 0.4 0.4 {}
T {clock buffers} 320 -90 0 0 0.4 0.4 {}
T {D and DE inverters} 820 -90 0 0 0.4 0.4 {}
T {enable mux} 1400 -90 0 0 0.4 0.4 {}
T {master latch} 140 510 0 0 0.4 0.4 {}
T {slave latch} 1240 510 0 0 0.4 0.4 {}
T {output} 2380 510 0 0 0.4 0.4 {}
N 340 0 1220 0 {lab=VPWR}
N 340 240 1220 240 {lab=VGND}
N 420 60 510 60 {lab=VPB}
N 420 170 510 170 {lab=VNB}
N 420 0 420 30 {lab=VPWR}
N 420 90 420 115 {lab=ckb}
N 420 115 420 140 {lab=ckb}
N 420 200 420 240 {lab=VGND}
N 380 60 380 115 {lab=CLK}
N 380 115 380 170 {lab=CLK}
N 340 115 380 115 {lab=CLK}
N 620 60 710 60 {lab=VPB}
N 620 170 710 170 {lab=VNB}
N 620 0 620 30 {lab=VPWR}
N 620 90 620 115 {lab=ckp}
N 620 115 620 140 {lab=ckp}
N 620 200 620 240 {lab=VGND}
N 580 60 580 115 {lab=ckb}
N 580 115 580 170 {lab=ckb}
N 420 115 580 115 {lab=ckb}
N 620 115 700 115 {lab=ckp}
N 920 60 1010 60 {lab=VPB}
N 920 170 1010 170 {lab=VNB}
N 920 0 920 30 {lab=VPWR}
N 920 90 920 115 {lab=den}
N 920 115 920 140 {lab=den}
N 920 200 920 240 {lab=VGND}
N 880 60 880 115 {lab=DE}
N 880 115 880 170 {lab=DE}
N 830 115 880 115 {lab=DE}
N 920 115 1000 115 {lab=den}
N 1220 60 1310 60 {lab=VPB}
N 1220 170 1310 170 {lab=VNB}
N 1220 0 1220 30 {lab=VPWR}
N 1220 90 1220 115 {lab=dn}
N 1220 115 1220 140 {lab=dn}
N 1220 200 1220 240 {lab=VGND}
N 1180 60 1180 115 {lab=D}
N 1180 115 1180 170 {lab=D}
N 1130 115 1180 115 {lab=D}
N 1410 165 1500 165 {lab=VNB}
N 1700 165 1790 165 {lab=VPB}
N 1500 115 1500 135 {lab=dn}
N 1700 115 1700 135 {lab=dn}
N 1500 115 1700 115 {lab=dn}
N 1500 195 1500 215 {lab=m0}
N 1700 195 1700 215 {lab=m0}
N 1500 215 1700 215 {lab=m0}
N 1220 115 1500 115 {lab=dn}
N 1410 345 1500 345 {lab=VNB}
N 1700 345 1790 345 {lab=VPB}
N 1500 295 1500 315 {lab=sb}
N 1700 295 1700 315 {lab=sb}
N 1500 295 1700 295 {lab=sb}
N 1500 375 1500 395 {lab=m0}
N 1700 375 1700 395 {lab=m0}
N 1500 395 1700 395 {lab=m0}
N 1450 295 1500 295 {lab=sb}
N 1700 215 1880 215 {lab=m0}
N 1700 395 1880 395 {lab=m0}
N 1880 215 1880 395 {lab=m0}
N 1880 215 1930 215 {lab=m0}
N 190 665 280 665 {lab=VNB}
N 480 665 570 665 {lab=VPB}
N 280 615 280 635 {lab=m0}
N 480 615 480 635 {lab=m0}
N 280 615 480 615 {lab=m0}
N 280 695 280 715 {lab=ma}
N 480 695 480 715 {lab=ma}
N 280 715 480 715 {lab=ma}
N 240 615 280 615 {lab=m0}
N 840 660 930 660 {lab=VPB}
N 1120 660 1210 660 {lab=VPB}
N 840 770 930 770 {lab=VNB}
N 840 870 930 870 {lab=VNB}
N 780 600 1120 600 {lab=VPWR}
N 840 600 840 630 {lab=VPWR}
N 1120 600 1120 630 {lab=VPWR}
N 840 690 840 715 {lab=mb}
N 840 715 840 740 {lab=mb}
N 1120 690 1120 715 {lab=mb}
N 840 715 1120 715 {lab=mb}
N 840 800 840 840 {lab=mn3}
N 840 900 840 930 {lab=VGND}
N 780 930 840 930 {lab=VGND}
N 800 660 800 715 {lab=SET_B}
N 800 715 800 770 {lab=SET_B}
N 760 715 800 715 {lab=SET_B}
N 480 715 660 715 {lab=ma}
N 750 1060 840 1060 {lab=VPB}
N 1030 1060 1120 1060 {lab=VPB}
N 750 1160 840 1160 {lab=VPB}
N 750 1300 840 1300 {lab=VNB}
N 750 1400 840 1400 {lab=VNB}
N 750 1500 840 1500 {lab=VNB}
N 800 1000 1120 1000 {lab=VPWR}
N 840 1000 840 1030 {lab=VPWR}
N 1120 1000 1120 1030 {lab=VPWR}
N 840 1090 840 1110 {lab=mf}
N 840 1110 840 1130 {lab=mf}
N 1120 1090 1120 1110 {lab=mf}
N 840 1110 1120 1110 {lab=mf}
N 840 1190 840 1230 {lab=ma}
N 840 1230 840 1270 {lab=ma}
N 840 1330 840 1370 {lab=mn1}
N 840 1430 840 1470 {lab=mn2}
N 840 1530 840 1560 {lab=VGND}
N 800 1560 840 1560 {lab=VGND}
N 660 1230 840 1230 {lab=ma}
N 660 715 660 1230 {lab=ma}
N 1120 715 1220 715 {lab=mb}
N 1220 715 1220 1060 {lab=mb}
N 1220 1060 1220 1500 {lab=mb}
N 1160 1060 1220 1060 {lab=mb}
N 880 1500 1220 1500 {lab=mb}
N 1290 765 1380 765 {lab=VNB}
N 1580 765 1670 765 {lab=VPB}
N 1380 715 1380 735 {lab=mb}
N 1580 715 1580 735 {lab=mb}
N 1380 715 1580 715 {lab=mb}
N 1380 795 1380 815 {lab=sa}
N 1580 795 1580 815 {lab=sa}
N 1380 815 1580 815 {lab=sa}
N 1220 715 1380 715 {lab=mb}
N 1940 660 2030 660 {lab=VPB}
N 2220 660 2310 660 {lab=VPB}
N 1940 770 2030 770 {lab=VNB}
N 1940 870 2030 870 {lab=VNB}
N 1880 600 2220 600 {lab=VPWR}
N 1940 600 1940 630 {lab=VPWR}
N 2220 600 2220 630 {lab=VPWR}
N 1940 690 1940 715 {lab=sb}
N 1940 715 1940 740 {lab=sb}
N 2220 690 2220 715 {lab=sb}
N 1940 715 2220 715 {lab=sb}
N 1940 800 1940 840 {lab=sn1}
N 1940 900 1940 930 {lab=VGND}
N 1880 930 1940 930 {lab=VGND}
N 1900 660 1900 715 {lab=sa}
N 1900 715 1900 770 {lab=sa}
N 1580 815 1760 815 {lab=sa}
N 1760 715 1760 815 {lab=sa}
N 1760 715 1900 715 {lab=sa}
N 1850 1060 1940 1060 {lab=VPB}
N 2130 1060 2220 1060 {lab=VPB}
N 1850 1160 1940 1160 {lab=VPB}
N 1850 1300 1940 1300 {lab=VNB}
N 1850 1400 1940 1400 {lab=VNB}
N 1850 1500 1940 1500 {lab=VNB}
N 1900 1000 2220 1000 {lab=VPWR}
N 1940 1000 1940 1030 {lab=VPWR}
N 2220 1000 2220 1030 {lab=VPWR}
N 1940 1090 1940 1110 {lab=sf}
N 1940 1110 1940 1130 {lab=sf}
N 2220 1090 2220 1230 {lab=sa}
N 1940 1230 2220 1230 {lab=sa}
N 1940 1190 1940 1230 {lab=sa}
N 1940 1230 1940 1270 {lab=sa}
N 1940 1330 1940 1370 {lab=sn2}
N 1940 1430 1940 1470 {lab=sn3}
N 1940 1530 1940 1560 {lab=VGND}
N 1900 1560 1940 1560 {lab=VGND}
N 1760 1230 1940 1230 {lab=sa}
N 1760 815 1760 1230 {lab=sa}
N 2220 715 2320 715 {lab=sb}
N 2320 715 2320 1400 {lab=sb}
N 1980 1400 2320 1400 {lab=sb}
N 2520 660 2610 660 {lab=VPB}
N 2520 770 2610 770 {lab=VNB}
N 2520 600 2520 630 {lab=VPWR}
N 2520 690 2520 715 {lab=Q}
N 2520 715 2520 740 {lab=Q}
N 2520 800 2520 830 {lab=VGND}
N 2480 660 2480 715 {lab=sb}
N 2480 715 2480 770 {lab=sb}
N 2320 715 2480 715 {lab=sb}
N 2440 600 2520 600 {lab=VPWR}
N 2440 830 2520 830 {lab=VGND}
N 2520 715 2600 715 {lab=Q}
N 2520 1060 2610 1060 {lab=VPB}
N 2520 1170 2610 1170 {lab=VNB}
N 2520 1000 2520 1030 {lab=VPWR}
N 2520 1090 2520 1115 {lab=sq}
N 2520 1115 2520 1140 {lab=sq}
N 2520 1200 2520 1230 {lab=VGND}
N 2480 1060 2480 1115 {lab=sb}
N 2480 1115 2480 1170 {lab=sb}
N 2320 1115 2480 1115 {lab=sb}
N 2440 1000 2720 1000 {lab=VPWR}
N 2440 1230 2720 1230 {lab=VGND}
N 2720 1060 2810 1060 {lab=VPB}
N 2720 1170 2810 1170 {lab=VNB}
N 2720 1000 2720 1030 {lab=VPWR}
N 2720 1090 2720 1115 {lab=Q_N}
N 2720 1115 2720 1140 {lab=Q_N}
N 2720 1200 2720 1230 {lab=VGND}
N 2680 1060 2680 1115 {lab=sq}
N 2680 1115 2680 1170 {lab=sq}
N 2520 1115 2680 1115 {lab=sq}
N 2720 1115 2800 1115 {lab=Q_N}
C {ipin.sym} 120 0 0 0 {name=p1 lab=CLK}
C {ipin.sym} 120 40 0 0 {name=p2 lab=D}
C {ipin.sym} 120 80 0 0 {name=p3 lab=DE}
C {ipin.sym} 120 120 0 0 {name=p4 lab=RESET_B}
C {ipin.sym} 120 160 0 0 {name=p5 lab=SET_B}
C {iopin.sym} 120 200 0 0 {name=p6 lab=VGND}
C {iopin.sym} 120 240 0 0 {name=p7 lab=VNB}
C {iopin.sym} 120 280 0 0 {name=p8 lab=VPB}
C {iopin.sym} 120 320 0 0 {name=p9 lab=VPWR}
C {opin.sym} 120 360 0 0 {name=p10 lab=Q}
C {opin.sym} 120 400 0 0 {name=p11 lab=Q_N}
C {lab_pin.sym} 340 0 0 0 {name=l1 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 340 240 0 0 {name=l2 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 60 0 0 {name=MP1
L=0.15
W=0.64
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 510 60 0 1 {name=l3 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 400 170 0 0 {name=MN1
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 510 170 0 1 {name=l4 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 340 115 0 0 {name=l5 sig_type=std_logic lab=CLK}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 60 0 0 {name=MP2
L=0.15
W=0.64
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 710 60 0 1 {name=l6 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 600 170 0 0 {name=MN2
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 710 170 0 1 {name=l7 sig_type=std_logic lab=VNB}
C {lab_wire.sym} 500 115 0 1 {name=l8 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 700 115 0 1 {name=l9 sig_type=std_logic lab=ckp}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 60 0 0 {name=MP3
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 1010 60 0 1 {name=l10 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 900 170 0 0 {name=MN3
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1010 170 0 1 {name=l11 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 830 115 0 0 {name=l12 sig_type=std_logic lab=DE}
C {lab_pin.sym} 1000 115 0 1 {name=l13 sig_type=std_logic lab=den}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 60 0 0 {name=MP4
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 1310 60 0 1 {name=l14 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1200 170 0 0 {name=MN4
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1310 170 0 1 {name=l15 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 1130 115 0 0 {name=l16 sig_type=std_logic lab=D}
C {sky130_fd_pr/nfet_01v8.sym} 1520 165 2 0 {name=MN5
L=0.15
W=0.36
nf=1
mult=1
model=special_nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1410 165 0 0 {name=l17 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 1540 165 0 1 {name=l18 sig_type=std_logic lab=DE}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1680 165 0 0 {name=MP5
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 1790 165 0 1 {name=l19 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 1660 165 0 0 {name=l20 sig_type=std_logic lab=den}
C {lab_wire.sym} 1360 115 0 1 {name=l21 sig_type=std_logic lab=dn}
C {sky130_fd_pr/nfet_01v8.sym} 1520 345 2 0 {name=MN6
L=0.15
W=0.36
nf=1
mult=1
model=special_nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1410 345 0 0 {name=l22 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 1540 345 0 1 {name=l23 sig_type=std_logic lab=den}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1680 345 0 0 {name=MP6
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 1790 345 0 1 {name=l24 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 1660 345 0 0 {name=l25 sig_type=std_logic lab=DE}
C {lab_pin.sym} 1450 295 0 0 {name=l26 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1930 215 0 1 {name=l27 sig_type=std_logic lab=m0}
C {sky130_fd_pr/nfet_01v8.sym} 300 665 2 0 {name=MN7
L=0.15
W=0.36
nf=1
mult=1
model=special_nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 190 665 0 0 {name=l28 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 320 665 0 1 {name=l29 sig_type=std_logic lab=ckb}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 460 665 0 0 {name=MP7
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 570 665 0 1 {name=l30 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 440 665 0 0 {name=l31 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 240 615 0 0 {name=l32 sig_type=std_logic lab=m0}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 820 660 0 0 {name=MP18
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 930 660 0 1 {name=l33 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1100 660 0 0 {name=MP8
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 1210 660 0 1 {name=l34 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 1080 660 0 0 {name=l35 sig_type=std_logic lab=ma}
C {sky130_fd_pr/nfet_01v8.sym} 820 770 0 0 {name=MN18
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 930 770 0 1 {name=l36 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 820 870 0 0 {name=MN8
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 930 870 0 1 {name=l37 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 800 870 0 0 {name=l38 sig_type=std_logic lab=ma}
C {lab_pin.sym} 780 600 0 0 {name=l39 sig_type=std_logic lab=VPWR}
C {lab_wire.sym} 840 826 0 1 {name=l40 sig_type=std_logic lab=mn3}
C {lab_pin.sym} 780 930 0 0 {name=l41 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 760 715 0 0 {name=l42 sig_type=std_logic lab=SET_B}
C {lab_wire.sym} 570 715 0 1 {name=l43 sig_type=std_logic lab=ma}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 860 1060 0 1 {name=MP10
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 750 1060 0 0 {name=l44 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 880 1060 0 1 {name=l45 sig_type=std_logic lab=RESET_B}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1140 1060 0 1 {name=MP9
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 1030 1060 0 0 {name=l46 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 860 1160 0 1 {name=MP11
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 750 1160 0 0 {name=l47 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 880 1160 0 1 {name=l48 sig_type=std_logic lab=ckb}
C {sky130_fd_pr/nfet_01v8.sym} 860 1300 0 1 {name=MN9
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 750 1300 0 0 {name=l49 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 880 1300 0 1 {name=l50 sig_type=std_logic lab=ckp}
C {sky130_fd_pr/nfet_01v8.sym} 860 1400 0 1 {name=MN10
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 750 1400 0 0 {name=l51 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 880 1400 0 1 {name=l52 sig_type=std_logic lab=RESET_B}
C {sky130_fd_pr/nfet_01v8.sym} 860 1500 0 1 {name=MN11
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 750 1500 0 0 {name=l53 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 800 1000 0 0 {name=l54 sig_type=std_logic lab=VPWR}
C {lab_wire.sym} 980 1110 0 1 {name=l55 sig_type=std_logic lab=mf}
C {lab_wire.sym} 840 1356 0 1 {name=l56 sig_type=std_logic lab=mn1}
C {lab_wire.sym} 840 1456 0 1 {name=l57 sig_type=std_logic lab=mn2}
C {lab_pin.sym} 800 1560 0 0 {name=l58 sig_type=std_logic lab=VGND}
C {lab_wire.sym} 1170 715 0 1 {name=l59 sig_type=std_logic lab=mb}
C {sky130_fd_pr/nfet_01v8.sym} 1400 765 2 0 {name=MN12
L=0.15
W=0.36
nf=1
mult=1
model=special_nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1290 765 0 0 {name=l60 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 1420 765 0 1 {name=l61 sig_type=std_logic lab=ckp}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1560 765 0 0 {name=MP12
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 1670 765 0 1 {name=l62 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 1540 765 0 0 {name=l63 sig_type=std_logic lab=ckb}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1920 660 0 0 {name=MP13
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 2030 660 0 1 {name=l64 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2200 660 0 0 {name=MP14
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 2310 660 0 1 {name=l65 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 2180 660 0 0 {name=l66 sig_type=std_logic lab=RESET_B}
C {sky130_fd_pr/nfet_01v8.sym} 1920 770 0 0 {name=MN13
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2030 770 0 1 {name=l67 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1920 870 0 0 {name=MN14
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2030 870 0 1 {name=l68 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 1900 870 0 0 {name=l69 sig_type=std_logic lab=RESET_B}
C {lab_pin.sym} 1880 600 0 0 {name=l70 sig_type=std_logic lab=VPWR}
C {lab_wire.sym} 1940 826 0 1 {name=l71 sig_type=std_logic lab=sn1}
C {lab_pin.sym} 1880 930 0 0 {name=l72 sig_type=std_logic lab=VGND}
C {lab_wire.sym} 1830 715 0 1 {name=l73 sig_type=std_logic lab=sa}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1960 1060 0 1 {name=MP15
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 1850 1060 0 0 {name=l74 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 1980 1060 0 1 {name=l75 sig_type=std_logic lab=sb}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2240 1060 0 1 {name=MP19
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 2130 1060 0 0 {name=l76 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 2260 1060 0 1 {name=l77 sig_type=std_logic lab=SET_B}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1960 1160 0 1 {name=MP16
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 1850 1160 0 0 {name=l78 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 1980 1160 0 1 {name=l79 sig_type=std_logic lab=ckp}
C {sky130_fd_pr/nfet_01v8.sym} 1960 1300 0 1 {name=MN15
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1850 1300 0 0 {name=l80 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 1980 1300 0 1 {name=l81 sig_type=std_logic lab=ckb}
C {sky130_fd_pr/nfet_01v8.sym} 1960 1400 0 1 {name=MN16
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1850 1400 0 0 {name=l82 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1960 1500 0 1 {name=MN19
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1850 1500 0 0 {name=l83 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 1980 1500 0 1 {name=l84 sig_type=std_logic lab=SET_B}
C {lab_pin.sym} 1900 1000 0 0 {name=l85 sig_type=std_logic lab=VPWR}
C {lab_wire.sym} 1940 1110 0 1 {name=l86 sig_type=std_logic lab=sf}
C {lab_wire.sym} 1940 1356 0 1 {name=l87 sig_type=std_logic lab=sn2}
C {lab_wire.sym} 1940 1456 0 1 {name=l88 sig_type=std_logic lab=sn3}
C {lab_pin.sym} 1900 1560 0 0 {name=l89 sig_type=std_logic lab=VGND}
C {lab_wire.sym} 2270 715 0 1 {name=l90 sig_type=std_logic lab=sb}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2500 660 0 0 {name=MP17
L=0.15
W=1.0
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 2610 660 0 1 {name=l91 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 2500 770 0 0 {name=MN17
L=0.15
W=0.65
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2610 770 0 1 {name=l92 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 2440 600 0 0 {name=l93 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 2440 830 0 0 {name=l94 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 2600 715 0 1 {name=l95 sig_type=std_logic lab=Q}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2500 1060 0 0 {name=MP20
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 2610 1060 0 1 {name=l96 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1170 0 0 {name=MN20
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2610 1170 0 1 {name=l97 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 2440 1000 0 0 {name=l98 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 2440 1230 0 0 {name=l99 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2700 1060 0 0 {name=MP21
L=0.15
W=1.0
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 2810 1060 0 1 {name=l100 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1170 0 0 {name=MN21
L=0.15
W=0.65
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2810 1170 0 1 {name=l101 sig_type=std_logic lab=VNB}
C {lab_wire.sym} 2600 1115 0 1 {name=l102 sig_type=std_logic lab=sq}
C {lab_pin.sym} 2800 1115 0 1 {name=l103 sig_type=std_logic lab=Q_N}
