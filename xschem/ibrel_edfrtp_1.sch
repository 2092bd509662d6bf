v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pins} 20 -480 0 0 0.4 0.4 {}
T {clock buffers} 320 -480 0 0 0.4 0.4 {}
T {D and DE inverters} 960 -480 0 0 0.4 0.4 {}
T {enable mux} 1600 -480 0 0 0.4 0.4 {}
T {master latch} 320 40 0 0 0.4 0.4 {}
T {slave latch} 1480 40 0 0 0.4 0.4 {}
T {output} 2640 40 0 0 0.4 0.4 {}
C {ipin.sym} 120 -420 0 0 {name=p1 lab=CLK}
C {ipin.sym} 120 -380 0 0 {name=p2 lab=D}
C {ipin.sym} 120 -340 0 0 {name=p3 lab=DE}
C {ipin.sym} 120 -300 0 0 {name=p4 lab=RESET_B}
C {iopin.sym} 120 -260 0 0 {name=p5 lab=VGND}
C {iopin.sym} 120 -220 0 0 {name=p6 lab=VNB}
C {iopin.sym} 120 -180 0 0 {name=p7 lab=VPB}
C {iopin.sym} 120 -140 0 0 {name=p8 lab=VPWR}
C {opin.sym} 120 -100 0 0 {name=p9 lab=Q}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 420 -360 0 0 {name=MP1
L=0.15
W=0.64
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 400 -360 0 0 {name=l1 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 440 -390 0 1 {name=l2 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 440 -360 0 1 {name=l3 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 440 -330 0 1 {name=l4 sig_type=std_logic lab=ckb}
C {sky130_fd_pr/nfet_01v8.sym} 420 -180 0 0 {name=MN1
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 400 -180 0 0 {name=l5 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 440 -210 0 1 {name=l6 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 440 -180 0 1 {name=l7 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 440 -150 0 1 {name=l8 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 680 -360 0 0 {name=MP2
L=0.15
W=0.64
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 660 -360 0 0 {name=l9 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 700 -390 0 1 {name=l10 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 700 -360 0 1 {name=l11 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 700 -330 0 1 {name=l12 sig_type=std_logic lab=ckp}
C {sky130_fd_pr/nfet_01v8.sym} 680 -180 0 0 {name=MN2
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 660 -180 0 0 {name=l13 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 700 -210 0 1 {name=l14 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 700 -180 0 1 {name=l15 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 700 -150 0 1 {name=l16 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1060 -360 0 0 {name=MP3
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 1040 -360 0 0 {name=l17 sig_type=std_logic lab=DE}
C {lab_pin.sym} 1080 -390 0 1 {name=l18 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 1080 -360 0 1 {name=l19 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 1080 -330 0 1 {name=l20 sig_type=std_logic lab=den}
C {sky130_fd_pr/nfet_01v8.sym} 1060 -180 0 0 {name=MN3
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1040 -180 0 0 {name=l21 sig_type=std_logic lab=DE}
C {lab_pin.sym} 1080 -210 0 1 {name=l22 sig_type=std_logic lab=den}
C {lab_pin.sym} 1080 -180 0 1 {name=l23 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 1080 -150 0 1 {name=l24 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1320 -360 0 0 {name=MP4
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 1300 -360 0 0 {name=l25 sig_type=std_logic lab=D}
C {lab_pin.sym} 1340 -390 0 1 {name=l26 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 1340 -360 0 1 {name=l27 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 1340 -330 0 1 {name=l28 sig_type=std_logic lab=dn}
C {sky130_fd_pr/nfet_01v8.sym} 1320 -180 0 0 {name=MN4
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1300 -180 0 0 {name=l29 sig_type=std_logic lab=D}
C {lab_pin.sym} 1340 -210 0 1 {name=l30 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1340 -180 0 1 {name=l31 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 1340 -150 0 1 {name=l32 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1700 -360 0 0 {name=MP5
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 1680 -360 0 0 {name=l33 sig_type=std_logic lab=den}
C {lab_pin.sym} 1720 -390 0 1 {name=l34 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1720 -360 0 1 {name=l35 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 1720 -330 0 1 {name=l36 sig_type=std_logic lab=m0}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -180 0 0 {name=MN5
L=0.15
W=0.36
nf=1
mult=1
model=special_nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1680 -180 0 0 {name=l37 sig_type=std_logic lab=DE}
C {lab_pin.sym} 1720 -210 0 1 {name=l38 sig_type=std_logic lab=m0}
C {lab_pin.sym} 1720 -180 0 1 {name=l39 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 1720 -150 0 1 {name=l40 sig_type=std_logic lab=dn}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1960 -360 0 0 {name=MP6
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 1940 -360 0 0 {name=l41 sig_type=std_logic lab=DE}
C {lab_pin.sym} 1980 -390 0 1 {name=l42 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1980 -360 0 1 {name=l43 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 1980 -330 0 1 {name=l44 sig_type=std_logic lab=m0}
C {sky130_fd_pr/nfet_01v8.sym} 1960 -180 0 0 {name=MN6
L=0.15
W=0.36
nf=1
mult=1
model=special_nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1940 -180 0 0 {name=l45 sig_type=std_logic lab=den}
C {lab_pin.sym} 1980 -210 0 1 {name=l46 sig_type=std_logic lab=m0}
C {lab_pin.sym} 1980 -180 0 1 {name=l47 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 1980 -150 0 1 {name=l48 sig_type=std_logic lab=sb}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 420 360 0 0 {name=MP7
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 400 360 0 0 {name=l49 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 440 330 0 1 {name=l50 sig_type=std_logic lab=m0}
C {lab_pin.sym} 440 360 0 1 {name=l51 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 440 390 0 1 {name=l52 sig_type=std_logic lab=ma}
C {sky130_fd_pr/nfet_01v8.sym} 420 540 0 0 {name=MN7
L=0.15
W=0.36
nf=1
mult=1
model=special_nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 400 540 0 0 {name=l53 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 440 510 0 1 {name=l54 sig_type=std_logic lab=ma}
C {lab_pin.sym} 440 540 0 1 {name=l55 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 440 570 0 1 {name=l56 sig_type=std_logic lab=m0}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 680 360 0 0 {name=MP8
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 660 360 0 0 {name=l57 sig_type=std_logic lab=ma}
C {lab_pin.sym} 700 330 0 1 {name=l58 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 700 360 0 1 {name=l59 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 700 390 0 1 {name=l60 sig_type=std_logic lab=mb}
C {sky130_fd_pr/nfet_01v8.sym} 680 540 0 0 {name=MN8
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 660 540 0 0 {name=l61 sig_type=std_logic lab=ma}
C {lab_pin.sym} 700 510 0 1 {name=l62 sig_type=std_logic lab=mb}
C {lab_pin.sym} 700 540 0 1 {name=l63 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 700 570 0 1 {name=l64 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 940 200 0 0 {name=MP9
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 920 200 0 0 {name=l65 sig_type=std_logic lab=mb}
C {lab_pin.sym} 960 170 0 1 {name=l66 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 960 200 0 1 {name=l67 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 960 230 0 1 {name=l68 sig_type=std_logic lab=mf}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 940 360 0 0 {name=MP11
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 920 360 0 0 {name=l69 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 960 330 0 1 {name=l70 sig_type=std_logic lab=mf}
C {lab_pin.sym} 960 360 0 1 {name=l71 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 960 390 0 1 {name=l72 sig_type=std_logic lab=ma}
C {sky130_fd_pr/nfet_01v8.sym} 940 540 0 0 {name=MN9
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 540 0 0 {name=l73 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 960 510 0 1 {name=l74 sig_type=std_logic lab=ma}
C {lab_pin.sym} 960 540 0 1 {name=l75 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 960 570 0 1 {name=l76 sig_type=std_logic lab=mn1}
C {sky130_fd_pr/nfet_01v8.sym} 940 700 0 0 {name=MN10
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 700 0 0 {name=l77 sig_type=std_logic lab=RESET_B}
C {lab_pin.sym} 960 670 0 1 {name=l78 sig_type=std_logic lab=mn1}
C {lab_pin.sym} 960 700 0 1 {name=l79 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 960 730 0 1 {name=l80 sig_type=std_logic lab=mn2}
C {sky130_fd_pr/nfet_01v8.sym} 940 860 0 0 {name=MN11
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 860 0 0 {name=l81 sig_type=std_logic lab=mb}
C {lab_pin.sym} 960 830 0 1 {name=l82 sig_type=std_logic lab=mn2}
C {lab_pin.sym} 960 860 0 1 {name=l83 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 960 890 0 1 {name=l84 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 200 0 0 {name=MP10
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 1180 200 0 0 {name=l85 sig_type=std_logic lab=RESET_B}
C {lab_pin.sym} 1220 170 0 1 {name=l86 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 1220 200 0 1 {name=l87 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 1220 230 0 1 {name=l88 sig_type=std_logic lab=mf}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1580 360 0 0 {name=MP12
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 1560 360 0 0 {name=l89 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1600 330 0 1 {name=l90 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1600 360 0 1 {name=l91 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 1600 390 0 1 {name=l92 sig_type=std_logic lab=sa}
C {sky130_fd_pr/nfet_01v8.sym} 1580 540 0 0 {name=MN12
L=0.15
W=0.36
nf=1
mult=1
model=special_nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1560 540 0 0 {name=l93 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 1600 510 0 1 {name=l94 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1600 540 0 1 {name=l95 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 1600 570 0 1 {name=l96 sig_type=std_logic lab=mb}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1840 360 0 0 {name=MP13
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 1820 360 0 0 {name=l97 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1860 330 0 1 {name=l98 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 1860 360 0 1 {name=l99 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 1860 390 0 1 {name=l100 sig_type=std_logic lab=sb}
C {sky130_fd_pr/nfet_01v8.sym} 1840 540 0 0 {name=MN13
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 540 0 0 {name=l101 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1860 510 0 1 {name=l102 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1860 540 0 1 {name=l103 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 1860 570 0 1 {name=l104 sig_type=std_logic lab=sn1}
C {sky130_fd_pr/nfet_01v8.sym} 1840 700 0 0 {name=MN14
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 700 0 0 {name=l105 sig_type=std_logic lab=RESET_B}
C {lab_pin.sym} 1860 670 0 1 {name=l106 sig_type=std_logic lab=sn1}
C {lab_pin.sym} 1860 700 0 1 {name=l107 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 1860 730 0 1 {name=l108 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2100 360 0 0 {name=MP14
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 2080 360 0 0 {name=l109 sig_type=std_logic lab=RESET_B}
C {lab_pin.sym} 2120 330 0 1 {name=l110 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 2120 360 0 1 {name=l111 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 2120 390 0 1 {name=l112 sig_type=std_logic lab=sb}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2360 200 0 0 {name=MP15
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 2340 200 0 0 {name=l113 sig_type=std_logic lab=sb}
C {lab_pin.sym} 2380 170 0 1 {name=l114 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 2380 200 0 1 {name=l115 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 2380 230 0 1 {name=l116 sig_type=std_logic lab=sf}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2360 360 0 0 {name=MP16
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 2340 360 0 0 {name=l117 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 2380 330 0 1 {name=l118 sig_type=std_logic lab=sf}
C {lab_pin.sym} 2380 360 0 1 {name=l119 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 2380 390 0 1 {name=l120 sig_type=std_logic lab=sa}
C {sky130_fd_pr/nfet_01v8.sym} 2360 540 0 0 {name=MN15
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2340 540 0 0 {name=l121 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 2380 510 0 1 {name=l122 sig_type=std_logic lab=sa}
C {lab_pin.sym} 2380 540 0 1 {name=l123 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 2380 570 0 1 {name=l124 sig_type=std_logic lab=sn2}
C {sky130_fd_pr/nfet_01v8.sym} 2360 700 0 0 {name=MN16
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2340 700 0 0 {name=l125 sig_type=std_logic lab=sb}
C {lab_pin.sym} 2380 670 0 1 {name=l126 sig_type=std_logic lab=sn2}
C {lab_pin.sym} 2380 700 0 1 {name=l127 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 2380 730 0 1 {name=l128 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2740 360 0 0 {name=MP17
L=0.15
W=1.0
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 2720 360 0 0 {name=l129 sig_type=std_logic lab=sb}
C {lab_pin.sym} 2760 330 0 1 {name=l130 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 2760 360 0 1 {name=l131 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 2760 390 0 1 {name=l132 sig_type=std_logic lab=Q}
C {sky130_fd_pr/nfet_01v8.sym} 2740 540 0 0 {name=MN17
L=0.15
W=0.65
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2720 540 0 0 {name=l133 sig_type=std_logic lab=sb}
C {lab_pin.sym} 2760 510 0 1 {name=l134 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2760 540 0 1 {name=l135 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 2760 570 0 1 {name=l136 sig_type=std_logic lab=VGND}
