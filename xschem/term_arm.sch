v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p0 lab=ANT}
C {lab_pin.sym} -600 -400 0 0 {name=l1 sig_type=std_logic lab=ANT}
C {ipin.sym} -600 -360 0 0 {name=p1 lab=GS}
C {lab_pin.sym} -600 -360 0 0 {name=l3 sig_type=std_logic lab=GS}
C {ipin.sym} -600 -320 0 0 {name=p2 lab=BS}
C {lab_pin.sym} -600 -320 0 0 {name=l5 sig_type=std_logic lab=BS}
C {ipin.sym} -600 -280 0 0 {name=p3 lab=TRIM3}
C {lab_pin.sym} -600 -280 0 0 {name=l7 sig_type=std_logic lab=TRIM3}
C {ipin.sym} -600 -240 0 0 {name=p4 lab=TRIM2}
C {lab_pin.sym} -600 -240 0 0 {name=l9 sig_type=std_logic lab=TRIM2}
C {ipin.sym} -600 -200 0 0 {name=p5 lab=TRIM1}
C {lab_pin.sym} -600 -200 0 0 {name=l11 sig_type=std_logic lab=TRIM1}
C {ipin.sym} -600 -160 0 0 {name=p6 lab=TRIM0}
C {lab_pin.sym} -600 -160 0 0 {name=l13 sig_type=std_logic lab=TRIM0}
C {iopin.sym} -600 -120 0 0 {name=p7 lab=VDD}
C {lab_pin.sym} -600 -120 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {iopin.sym} -600 -80 0 0 {name=p8 lab=VSS}
C {lab_pin.sym} -600 -80 0 0 {name=l17 sig_type=std_logic lab=VSS}
T {series stack} -100 -120 0 0 0.4 0.4 {}
T {W=800, about 0.8 ohm a device at tt, keeps the trimmed value inside 46 to 54 ohm at 1.62 V and 85 C} -100 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M1_s
L=0.15
W=800
nf=80
mult=1
ad=132.000
pd=826.400
as=134.900
ps=846.980
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 0 {name=l21 sig_type=std_logic lab=ANT}
C {lab_pin.sym} -20 60 0 0 {name=l22 sig_type=std_logic lab=g1_s}
C {lab_pin.sym} 20 90 0 0 {name=l23 sig_type=std_logic lab=n1_s}
C {lab_pin.sym} 20 60 0 0 {name=l24 sig_type=std_logic lab=b1_s}
T {W/nf from the Ron and off-capacitance budget} 40 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -160 60 0 0 {name=RG1_s
W=0.35
L=50.39
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -160 30 0 0 {name=l27 sig_type=std_logic lab=gn_s}
C {lab_pin.sym} -160 90 0 0 {name=l28 sig_type=std_logic lab=g1_s}
C {lab_pin.sym} -180 60 0 0 {name=l29 sig_type=std_logic lab=VSS}
T {RG 50k, above 100/(2 pi f Cg)} -145 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 160 60 0 0 {name=RB1_s
W=0.35
L=50.39
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 160 30 0 0 {name=l32 sig_type=std_logic lab=BS}
C {lab_pin.sym} 160 90 0 0 {name=l33 sig_type=std_logic lab=b1_s}
C {lab_pin.sym} 140 60 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {RB 50k, above 100/(2 pi f Cbody)} 175 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 60 0 0 {name=RDS1_s
W=0.35
L=19.56
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 320 30 0 0 {name=l37 sig_type=std_logic lab=ANT}
C {lab_pin.sym} 320 90 0 0 {name=l38 sig_type=std_logic lab=n1_s}
C {lab_pin.sym} 300 60 0 0 {name=l39 sig_type=std_logic lab=VSS}
T {RDS 20k, holds the inner nodes at DC} 335 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 60 0 0 {name=CC1_s
model=cap_mim_m3_1
W=11.00
L=11.00
MF=1
spiceprefix=X}
C {lab_pin.sym} 640 30 0 0 {name=l42 sig_type=std_logic lab=ANT}
C {lab_pin.sym} 640 90 0 0 {name=l43 sig_type=std_logic lab=n1_s}
T {evens the off voltage along the stack with the bootstrap caps} 655 95 0 0 0.2 0.2 {}
C {capa.sym} 480 60 0 0 {name=CPW1_s
m=1
value=93f}
C {lab_pin.sym} 480 30 0 0 {name=l46 sig_type=std_logic lab=b1_s}
C {lab_pin.sym} 480 90 0 0 {name=l47 sig_type=std_logic lab=dnw_s}
T {estimate, p-well to deep n-well, 775 um2 island} 495 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=M2_s
L=0.15
W=800
nf=80
mult=1
ad=132.000
pd=826.400
as=134.900
ps=846.980
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 290 0 0 {name=l50 sig_type=std_logic lab=n1_s}
C {lab_pin.sym} -20 320 0 0 {name=l51 sig_type=std_logic lab=g2_s}
C {lab_pin.sym} 20 350 0 0 {name=l52 sig_type=std_logic lab=n2_s}
C {lab_pin.sym} 20 320 0 0 {name=l53 sig_type=std_logic lab=b2_s}
T {same as the top device} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -160 320 0 0 {name=RG2_s
W=0.35
L=50.39
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -160 290 0 0 {name=l56 sig_type=std_logic lab=gn_s}
C {lab_pin.sym} -160 350 0 0 {name=l57 sig_type=std_logic lab=g2_s}
C {lab_pin.sym} -180 320 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {RG 50k, above 100/(2 pi f Cg)} -145 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 160 320 0 0 {name=RB2_s
W=0.35
L=50.39
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 160 290 0 0 {name=l61 sig_type=std_logic lab=BS}
C {lab_pin.sym} 160 350 0 0 {name=l62 sig_type=std_logic lab=b2_s}
C {lab_pin.sym} 140 320 0 0 {name=l63 sig_type=std_logic lab=VSS}
T {RB 50k, above 100/(2 pi f Cbody)} 175 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 320 0 0 {name=RDS2_s
W=0.35
L=19.56
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 320 290 0 0 {name=l66 sig_type=std_logic lab=n1_s}
C {lab_pin.sym} 320 350 0 0 {name=l67 sig_type=std_logic lab=n2_s}
C {lab_pin.sym} 300 320 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {RDS 20k, holds the inner nodes at DC} 335 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 320 0 0 {name=CC2_s
model=cap_mim_m3_1
W=5.00
L=5.00
MF=1
spiceprefix=X}
C {lab_pin.sym} 640 290 0 0 {name=l71 sig_type=std_logic lab=n1_s}
C {lab_pin.sym} 640 350 0 0 {name=l72 sig_type=std_logic lab=n2_s}
T {evens the off voltage along the stack with the bootstrap caps} 655 355 0 0 0.2 0.2 {}
C {capa.sym} 480 320 0 0 {name=CPW2_s
m=1
value=93f}
C {lab_pin.sym} 480 290 0 0 {name=l75 sig_type=std_logic lab=b2_s}
C {lab_pin.sym} 480 350 0 0 {name=l76 sig_type=std_logic lab=dnw_s}
T {estimate, p-well to deep n-well, 775 um2 island} 495 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 580 0 0 {name=M3_s
L=0.15
W=800
nf=80
mult=1
ad=132.000
pd=826.400
as=134.900
ps=846.980
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 550 0 0 {name=l79 sig_type=std_logic lab=n2_s}
C {lab_pin.sym} -20 580 0 0 {name=l80 sig_type=std_logic lab=g3_s}
C {lab_pin.sym} 20 610 0 0 {name=l81 sig_type=std_logic lab=TN}
C {lab_pin.sym} 20 580 0 0 {name=l82 sig_type=std_logic lab=b3_s}
T {same as the top device} 40 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -160 580 0 0 {name=RG3_s
W=0.35
L=50.39
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -160 550 0 0 {name=l85 sig_type=std_logic lab=gn_s}
C {lab_pin.sym} -160 610 0 0 {name=l86 sig_type=std_logic lab=g3_s}
C {lab_pin.sym} -180 580 0 0 {name=l87 sig_type=std_logic lab=VSS}
T {RG 50k, above 100/(2 pi f Cg)} -145 615 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 160 580 0 0 {name=RB3_s
W=0.35
L=50.39
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 160 550 0 0 {name=l90 sig_type=std_logic lab=BS}
C {lab_pin.sym} 160 610 0 0 {name=l91 sig_type=std_logic lab=b3_s}
C {lab_pin.sym} 140 580 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {RB 50k, above 100/(2 pi f Cbody)} 175 615 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 580 0 0 {name=RDS3_s
W=0.35
L=19.56
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 320 550 0 0 {name=l95 sig_type=std_logic lab=n2_s}
C {lab_pin.sym} 320 610 0 0 {name=l96 sig_type=std_logic lab=TN}
C {lab_pin.sym} 300 580 0 0 {name=l97 sig_type=std_logic lab=VSS}
T {RDS 20k, holds the inner nodes at DC} 335 615 0 0 0.2 0.2 {}
C {capa.sym} 480 580 0 0 {name=CPW3_s
m=1
value=93f}
C {lab_pin.sym} 480 550 0 0 {name=l100 sig_type=std_logic lab=b3_s}
C {lab_pin.sym} 480 610 0 0 {name=l101 sig_type=std_logic lab=dnw_s}
T {estimate, p-well to deep n-well, 775 um2 island} 495 615 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -320 60 0 0 {name=RGCM_s
W=0.35
L=19.56
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -320 30 0 0 {name=l104 sig_type=std_logic lab=GS}
C {lab_pin.sym} -320 90 0 0 {name=l105 sig_type=std_logic lab=gn_s}
C {lab_pin.sym} -340 60 0 0 {name=l106 sig_type=std_logic lab=VSS}
T {RGCM 20k, sets the gate RC with RG} -305 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -320 320 0 0 {name=RDNW_s
W=0.35
L=101.76
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -320 290 0 0 {name=l109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -320 350 0 0 {name=l110 sig_type=std_logic lab=dnw_s}
C {lab_pin.sym} -340 320 0 0 {name=l111 sig_type=std_logic lab=VSS}
T {deep n-well tie 100k, floats the well at RF} -305 355 0 0 0.2 0.2 {}
C {capa.sym} -320 580 0 0 {name=CDNW_s
m=1
value=446f}
C {lab_pin.sym} -320 550 0 0 {name=l114 sig_type=std_logic lab=dnw_s}
C {lab_pin.sym} -320 610 0 0 {name=l115 sig_type=std_logic lab=VSS}
T {estimate, deep n-well to substrate, 3718 um2} -305 615 0 0 0.2 0.2 {}
T {trim bank} 1100 -120 0 0 0.4 0.4 {}
T {one fixed branch and 15 unit cells, each its own instance so that each draws its own mismatch} 1100 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_generic_po.sym} 1100 60 0 0 {name=RF0
W=8
L=37.31
model=res_generic_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1100 30 0 0 {name=l120 sig_type=std_logic lab=TN}
C {lab_pin.sym} 1100 90 0 0 {name=l121 sig_type=std_logic lab=VSS}
T {fixed branch, 4 in parallel give 56.6 ohm} 1115 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 1260 60 0 0 {name=RF1
W=8
L=37.31
model=res_generic_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1260 30 0 0 {name=l124 sig_type=std_logic lab=TN}
C {lab_pin.sym} 1260 90 0 0 {name=l125 sig_type=std_logic lab=VSS}
T {fixed branch, 4 in parallel give 56.6 ohm} 1275 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 1420 60 0 0 {name=RF2
W=8
L=37.31
model=res_generic_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1420 30 0 0 {name=l128 sig_type=std_logic lab=TN}
C {lab_pin.sym} 1420 90 0 0 {name=l129 sig_type=std_logic lab=VSS}
T {fixed branch, 4 in parallel give 56.6 ohm} 1435 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 1580 60 0 0 {name=RF3
W=8
L=37.31
model=res_generic_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1580 30 0 0 {name=l132 sig_type=std_logic lab=TN}
C {lab_pin.sym} 1580 90 0 0 {name=l133 sig_type=std_logic lab=VSS}
T {fixed branch, 4 in parallel give 56.6 ohm} 1595 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 1100 400 0 0 {name=RU0_0
W=2
L=82.68
model=res_generic_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1100 370 0 0 {name=l136 sig_type=std_logic lab=TN}
C {lab_pin.sym} 1100 430 0 0 {name=l137 sig_type=std_logic lab=u0_0}
T {unit cell 2050 ohm, bit k has 2^k of them} 1115 435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 530 0 0 {name=MU0_0
L=0.15
W=50
nf=5
mult=1
ad=9.700
pd=61.940
as=9.700
ps=61.940
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1100 500 0 0 {name=l140 sig_type=std_logic lab=u0_0}
C {lab_pin.sym} 1060 530 0 0 {name=l141 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 1100 560 0 0 {name=l142 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 530 0 0 {name=l143 sig_type=std_logic lab=VSS}
T {about 0.6% of the unit cell} 1120 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 1320 400 0 0 {name=RU1_0
W=2
L=82.68
model=res_generic_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1320 370 0 0 {name=l146 sig_type=std_logic lab=TN}
C {lab_pin.sym} 1320 430 0 0 {name=l147 sig_type=std_logic lab=u1_0}
T {unit cell 2050 ohm, bit k has 2^k of them} 1335 435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 530 0 0 {name=MU1_0
L=0.15
W=50
nf=5
mult=1
ad=9.700
pd=61.940
as=9.700
ps=61.940
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1320 500 0 0 {name=l150 sig_type=std_logic lab=u1_0}
C {lab_pin.sym} 1280 530 0 0 {name=l151 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 1320 560 0 0 {name=l152 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 530 0 0 {name=l153 sig_type=std_logic lab=VSS}
T {about 0.6% of the unit cell} 1340 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 1540 400 0 0 {name=RU1_1
W=2
L=82.68
model=res_generic_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1540 370 0 0 {name=l156 sig_type=std_logic lab=TN}
C {lab_pin.sym} 1540 430 0 0 {name=l157 sig_type=std_logic lab=u1_1}
T {unit cell 2050 ohm, bit k has 2^k of them} 1555 435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 530 0 0 {name=MU1_1
L=0.15
W=50
nf=5
mult=1
ad=9.700
pd=61.940
as=9.700
ps=61.940
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1540 500 0 0 {name=l160 sig_type=std_logic lab=u1_1}
C {lab_pin.sym} 1500 530 0 0 {name=l161 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 1540 560 0 0 {name=l162 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 530 0 0 {name=l163 sig_type=std_logic lab=VSS}
T {about 0.6% of the unit cell} 1560 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 1760 400 0 0 {name=RU2_0
W=2
L=82.68
model=res_generic_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1760 370 0 0 {name=l166 sig_type=std_logic lab=TN}
C {lab_pin.sym} 1760 430 0 0 {name=l167 sig_type=std_logic lab=u2_0}
T {unit cell 2050 ohm, bit k has 2^k of them} 1775 435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1740 530 0 0 {name=MU2_0
L=0.15
W=50
nf=5
mult=1
ad=9.700
pd=61.940
as=9.700
ps=61.940
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1760 500 0 0 {name=l170 sig_type=std_logic lab=u2_0}
C {lab_pin.sym} 1720 530 0 0 {name=l171 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 1760 560 0 0 {name=l172 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1760 530 0 0 {name=l173 sig_type=std_logic lab=VSS}
T {about 0.6% of the unit cell} 1780 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 1980 400 0 0 {name=RU2_1
W=2
L=82.68
model=res_generic_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1980 370 0 0 {name=l176 sig_type=std_logic lab=TN}
C {lab_pin.sym} 1980 430 0 0 {name=l177 sig_type=std_logic lab=u2_1}
T {unit cell 2050 ohm, bit k has 2^k of them} 1995 435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1960 530 0 0 {name=MU2_1
L=0.15
W=50
nf=5
mult=1
ad=9.700
pd=61.940
as=9.700
ps=61.940
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1980 500 0 0 {name=l180 sig_type=std_logic lab=u2_1}
C {lab_pin.sym} 1940 530 0 0 {name=l181 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 1980 560 0 0 {name=l182 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1980 530 0 0 {name=l183 sig_type=std_logic lab=VSS}
T {about 0.6% of the unit cell} 2000 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 2200 400 0 0 {name=RU2_2
W=2
L=82.68
model=res_generic_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2200 370 0 0 {name=l186 sig_type=std_logic lab=TN}
C {lab_pin.sym} 2200 430 0 0 {name=l187 sig_type=std_logic lab=u2_2}
T {unit cell 2050 ohm, bit k has 2^k of them} 2215 435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2180 530 0 0 {name=MU2_2
L=0.15
W=50
nf=5
mult=1
ad=9.700
pd=61.940
as=9.700
ps=61.940
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2200 500 0 0 {name=l190 sig_type=std_logic lab=u2_2}
C {lab_pin.sym} 2160 530 0 0 {name=l191 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 2200 560 0 0 {name=l192 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2200 530 0 0 {name=l193 sig_type=std_logic lab=VSS}
T {about 0.6% of the unit cell} 2220 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 2420 400 0 0 {name=RU2_3
W=2
L=82.68
model=res_generic_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2420 370 0 0 {name=l196 sig_type=std_logic lab=TN}
C {lab_pin.sym} 2420 430 0 0 {name=l197 sig_type=std_logic lab=u2_3}
T {unit cell 2050 ohm, bit k has 2^k of them} 2435 435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 530 0 0 {name=MU2_3
L=0.15
W=50
nf=5
mult=1
ad=9.700
pd=61.940
as=9.700
ps=61.940
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2420 500 0 0 {name=l200 sig_type=std_logic lab=u2_3}
C {lab_pin.sym} 2380 530 0 0 {name=l201 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 2420 560 0 0 {name=l202 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 530 0 0 {name=l203 sig_type=std_logic lab=VSS}
T {about 0.6% of the unit cell} 2440 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 2640 400 0 0 {name=RU3_0
W=2
L=82.68
model=res_generic_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2640 370 0 0 {name=l206 sig_type=std_logic lab=TN}
C {lab_pin.sym} 2640 430 0 0 {name=l207 sig_type=std_logic lab=u3_0}
T {unit cell 2050 ohm, bit k has 2^k of them} 2655 435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2620 530 0 0 {name=MU3_0
L=0.15
W=50
nf=5
mult=1
ad=9.700
pd=61.940
as=9.700
ps=61.940
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2640 500 0 0 {name=l210 sig_type=std_logic lab=u3_0}
C {lab_pin.sym} 2600 530 0 0 {name=l211 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 2640 560 0 0 {name=l212 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2640 530 0 0 {name=l213 sig_type=std_logic lab=VSS}
T {about 0.6% of the unit cell} 2660 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 2860 400 0 0 {name=RU3_1
W=2
L=82.68
model=res_generic_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2860 370 0 0 {name=l216 sig_type=std_logic lab=TN}
C {lab_pin.sym} 2860 430 0 0 {name=l217 sig_type=std_logic lab=u3_1}
T {unit cell 2050 ohm, bit k has 2^k of them} 2875 435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2840 530 0 0 {name=MU3_1
L=0.15
W=50
nf=5
mult=1
ad=9.700
pd=61.940
as=9.700
ps=61.940
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2860 500 0 0 {name=l220 sig_type=std_logic lab=u3_1}
C {lab_pin.sym} 2820 530 0 0 {name=l221 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 2860 560 0 0 {name=l222 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2860 530 0 0 {name=l223 sig_type=std_logic lab=VSS}
T {about 0.6% of the unit cell} 2880 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 3080 400 0 0 {name=RU3_2
W=2
L=82.68
model=res_generic_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3080 370 0 0 {name=l226 sig_type=std_logic lab=TN}
C {lab_pin.sym} 3080 430 0 0 {name=l227 sig_type=std_logic lab=u3_2}
T {unit cell 2050 ohm, bit k has 2^k of them} 3095 435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3060 530 0 0 {name=MU3_2
L=0.15
W=50
nf=5
mult=1
ad=9.700
pd=61.940
as=9.700
ps=61.940
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3080 500 0 0 {name=l230 sig_type=std_logic lab=u3_2}
C {lab_pin.sym} 3040 530 0 0 {name=l231 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 3080 560 0 0 {name=l232 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3080 530 0 0 {name=l233 sig_type=std_logic lab=VSS}
T {about 0.6% of the unit cell} 3100 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 3300 400 0 0 {name=RU3_3
W=2
L=82.68
model=res_generic_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3300 370 0 0 {name=l236 sig_type=std_logic lab=TN}
C {lab_pin.sym} 3300 430 0 0 {name=l237 sig_type=std_logic lab=u3_3}
T {unit cell 2050 ohm, bit k has 2^k of them} 3315 435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3280 530 0 0 {name=MU3_3
L=0.15
W=50
nf=5
mult=1
ad=9.700
pd=61.940
as=9.700
ps=61.940
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3300 500 0 0 {name=l240 sig_type=std_logic lab=u3_3}
C {lab_pin.sym} 3260 530 0 0 {name=l241 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 3300 560 0 0 {name=l242 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3300 530 0 0 {name=l243 sig_type=std_logic lab=VSS}
T {about 0.6% of the unit cell} 3320 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 3520 400 0 0 {name=RU3_4
W=2
L=82.68
model=res_generic_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3520 370 0 0 {name=l246 sig_type=std_logic lab=TN}
C {lab_pin.sym} 3520 430 0 0 {name=l247 sig_type=std_logic lab=u3_4}
T {unit cell 2050 ohm, bit k has 2^k of them} 3535 435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 530 0 0 {name=MU3_4
L=0.15
W=50
nf=5
mult=1
ad=9.700
pd=61.940
as=9.700
ps=61.940
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3520 500 0 0 {name=l250 sig_type=std_logic lab=u3_4}
C {lab_pin.sym} 3480 530 0 0 {name=l251 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 3520 560 0 0 {name=l252 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3520 530 0 0 {name=l253 sig_type=std_logic lab=VSS}
T {about 0.6% of the unit cell} 3540 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 3740 400 0 0 {name=RU3_5
W=2
L=82.68
model=res_generic_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3740 370 0 0 {name=l256 sig_type=std_logic lab=TN}
C {lab_pin.sym} 3740 430 0 0 {name=l257 sig_type=std_logic lab=u3_5}
T {unit cell 2050 ohm, bit k has 2^k of them} 3755 435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3720 530 0 0 {name=MU3_5
L=0.15
W=50
nf=5
mult=1
ad=9.700
pd=61.940
as=9.700
ps=61.940
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3740 500 0 0 {name=l260 sig_type=std_logic lab=u3_5}
C {lab_pin.sym} 3700 530 0 0 {name=l261 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 3740 560 0 0 {name=l262 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3740 530 0 0 {name=l263 sig_type=std_logic lab=VSS}
T {about 0.6% of the unit cell} 3760 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 3960 400 0 0 {name=RU3_6
W=2
L=82.68
model=res_generic_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3960 370 0 0 {name=l266 sig_type=std_logic lab=TN}
C {lab_pin.sym} 3960 430 0 0 {name=l267 sig_type=std_logic lab=u3_6}
T {unit cell 2050 ohm, bit k has 2^k of them} 3975 435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3940 530 0 0 {name=MU3_6
L=0.15
W=50
nf=5
mult=1
ad=9.700
pd=61.940
as=9.700
ps=61.940
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3960 500 0 0 {name=l270 sig_type=std_logic lab=u3_6}
C {lab_pin.sym} 3920 530 0 0 {name=l271 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 3960 560 0 0 {name=l272 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3960 530 0 0 {name=l273 sig_type=std_logic lab=VSS}
T {about 0.6% of the unit cell} 3980 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 4180 400 0 0 {name=RU3_7
W=2
L=82.68
model=res_generic_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 4180 370 0 0 {name=l276 sig_type=std_logic lab=TN}
C {lab_pin.sym} 4180 430 0 0 {name=l277 sig_type=std_logic lab=u3_7}
T {unit cell 2050 ohm, bit k has 2^k of them} 4195 435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4160 530 0 0 {name=MU3_7
L=0.15
W=50
nf=5
mult=1
ad=9.700
pd=61.940
as=9.700
ps=61.940
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4180 500 0 0 {name=l280 sig_type=std_logic lab=u3_7}
C {lab_pin.sym} 4140 530 0 0 {name=l281 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 4180 560 0 0 {name=l282 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4180 530 0 0 {name=l283 sig_type=std_logic lab=VSS}
T {about 0.6% of the unit cell} 4200 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 60 0 0 {name=CBD1_s
model=cap_mim_m3_1
W=15.49
L=15.49
MF=1
spiceprefix=X}
C {lab_pin.sym} 800 30 0 0 {name=l285 sig_type=std_logic lab=b1_s}
C {lab_pin.sym} 800 90 0 0 {name=l286 sig_type=std_logic lab=ANT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 60 0 0 {name=CBS1_s
model=cap_mim_m3_1
W=15.49
L=15.49
MF=1
spiceprefix=X}
C {lab_pin.sym} 960 30 0 0 {name=l287 sig_type=std_logic lab=b1_s}
C {lab_pin.sym} 960 90 0 0 {name=l288 sig_type=std_logic lab=n1_s}
T {body bootstrap, 480 fF a side, the body follows the RF like the gate} 815 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 320 0 0 {name=CBD2_s
model=cap_mim_m3_1
W=15.49
L=15.49
MF=1
spiceprefix=X}
C {lab_pin.sym} 800 290 0 0 {name=l289 sig_type=std_logic lab=b2_s}
C {lab_pin.sym} 800 350 0 0 {name=l290 sig_type=std_logic lab=n1_s}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 320 0 0 {name=CBS2_s
model=cap_mim_m3_1
W=15.49
L=15.49
MF=1
spiceprefix=X}
C {lab_pin.sym} 960 290 0 0 {name=l291 sig_type=std_logic lab=b2_s}
C {lab_pin.sym} 960 350 0 0 {name=l292 sig_type=std_logic lab=n2_s}
T {body bootstrap, 480 fF a side, the body follows the RF like the gate} 815 355 0 0 0.2 0.2 {}
T {no bootstrap on the device at TN, whose share of the swing CC1 and CC2 keep low} 815 615 0 0 0.2 0.2 {}
T {estimated wire loads of the series stack, scaled per um from the drawn transmit arm} -100 920 0 0 0.3 0.3 {}
C {capa.sym} -100 1000 0 0 {name=CEDS1_s
m=1
value=176f}
C {lab_pin.sym} -100 970 0 0 {name=l1000 sig_type=std_logic lab=ANT}
C {lab_pin.sym} -100 1030 0 0 {name=l1001 sig_type=std_logic lab=n1_s}
T {estimate, drain-source bars, 0.22 fF/um} -85 1035 0 0 0.2 0.2 {}
C {capa.sym} 100 1000 0 0 {name=CEDS2_s
m=1
value=176f}
C {lab_pin.sym} 100 970 0 0 {name=l1002 sig_type=std_logic lab=n1_s}
C {lab_pin.sym} 100 1030 0 0 {name=l1003 sig_type=std_logic lab=n2_s}
T {estimate, drain-source bars, 0.22 fF/um} 115 1035 0 0 0.2 0.2 {}
C {capa.sym} 300 1000 0 0 {name=CEDS3_s
m=1
value=176f}
C {lab_pin.sym} 300 970 0 0 {name=l1004 sig_type=std_logic lab=n2_s}
C {lab_pin.sym} 300 1030 0 0 {name=l1005 sig_type=std_logic lab=TN}
T {estimate, drain-source bars, 0.22 fF/um} 315 1035 0 0 0.2 0.2 {}
C {capa.sym} 500 1000 0 0 {name=CEGD1_s
m=1
value=24f}
C {lab_pin.sym} 500 970 0 0 {name=l1006 sig_type=std_logic lab=g1_s}
C {lab_pin.sym} 500 1030 0 0 {name=l1007 sig_type=std_logic lab=ANT}
T {estimate, gate to drain, 0.03 fF/um} 515 1035 0 0 0.2 0.2 {}
C {capa.sym} 700 1000 0 0 {name=CEGS1_s
m=1
value=24f}
C {lab_pin.sym} 700 970 0 0 {name=l1008 sig_type=std_logic lab=g1_s}
C {lab_pin.sym} 700 1030 0 0 {name=l1009 sig_type=std_logic lab=n1_s}
T {estimate, gate to source, 0.03 fF/um} 715 1035 0 0 0.2 0.2 {}
C {capa.sym} 900 1000 0 0 {name=CEGD2_s
m=1
value=24f}
C {lab_pin.sym} 900 970 0 0 {name=l1010 sig_type=std_logic lab=g2_s}
C {lab_pin.sym} 900 1030 0 0 {name=l1011 sig_type=std_logic lab=n1_s}
T {estimate, gate to drain, 0.03 fF/um} 915 1035 0 0 0.2 0.2 {}
C {capa.sym} 1100 1000 0 0 {name=CEGS2_s
m=1
value=24f}
C {lab_pin.sym} 1100 970 0 0 {name=l1012 sig_type=std_logic lab=g2_s}
C {lab_pin.sym} 1100 1030 0 0 {name=l1013 sig_type=std_logic lab=n2_s}
T {estimate, gate to source, 0.03 fF/um} 1115 1035 0 0 0.2 0.2 {}
C {capa.sym} 1300 1000 0 0 {name=CEGD3_s
m=1
value=24f}
C {lab_pin.sym} 1300 970 0 0 {name=l1014 sig_type=std_logic lab=g3_s}
C {lab_pin.sym} 1300 1030 0 0 {name=l1015 sig_type=std_logic lab=n2_s}
T {estimate, gate to drain, 0.03 fF/um} 1315 1035 0 0 0.2 0.2 {}
C {capa.sym} 1500 1000 0 0 {name=CEGS3_s
m=1
value=24f}
C {lab_pin.sym} 1500 970 0 0 {name=l1016 sig_type=std_logic lab=g3_s}
C {lab_pin.sym} 1500 1030 0 0 {name=l1017 sig_type=std_logic lab=TN}
T {estimate, gate to source, 0.03 fF/um} 1515 1035 0 0 0.2 0.2 {}
C {capa.sym} -100 1200 0 0 {name=CEBD1_s
m=1
value=44f}
C {lab_pin.sym} -100 1170 0 0 {name=l1018 sig_type=std_logic lab=b1_s}
C {lab_pin.sym} -100 1230 0 0 {name=l1019 sig_type=std_logic lab=ANT}
T {estimate, body to drain, 0.055 fF/um as on the drawn series stack} -85 1235 0 0 0.2 0.2 {}
C {capa.sym} 100 1200 0 0 {name=CEBS1_s
m=1
value=44f}
C {lab_pin.sym} 100 1170 0 0 {name=l1020 sig_type=std_logic lab=b1_s}
C {lab_pin.sym} 100 1230 0 0 {name=l1021 sig_type=std_logic lab=n1_s}
T {estimate, body to source, 0.055 fF/um as on the drawn series stack} 115 1235 0 0 0.2 0.2 {}
C {capa.sym} 300 1200 0 0 {name=CEBD2_s
m=1
value=44f}
C {lab_pin.sym} 300 1170 0 0 {name=l1022 sig_type=std_logic lab=b2_s}
C {lab_pin.sym} 300 1230 0 0 {name=l1023 sig_type=std_logic lab=n1_s}
T {estimate, body to drain, 0.055 fF/um as on the drawn series stack} 315 1235 0 0 0.2 0.2 {}
C {capa.sym} 500 1200 0 0 {name=CEBS2_s
m=1
value=44f}
C {lab_pin.sym} 500 1170 0 0 {name=l1024 sig_type=std_logic lab=b2_s}
C {lab_pin.sym} 500 1230 0 0 {name=l1025 sig_type=std_logic lab=n2_s}
T {estimate, body to source, 0.055 fF/um as on the drawn series stack} 515 1235 0 0 0.2 0.2 {}
C {capa.sym} 700 1200 0 0 {name=CEBD3_s
m=1
value=44f}
C {lab_pin.sym} 700 1170 0 0 {name=l1026 sig_type=std_logic lab=b3_s}
C {lab_pin.sym} 700 1230 0 0 {name=l1027 sig_type=std_logic lab=n2_s}
T {estimate, body to drain, 0.055 fF/um as on the drawn series stack} 715 1235 0 0 0.2 0.2 {}
C {capa.sym} 900 1200 0 0 {name=CEBS3_s
m=1
value=44f}
C {lab_pin.sym} 900 1170 0 0 {name=l1028 sig_type=std_logic lab=b3_s}
C {lab_pin.sym} 900 1230 0 0 {name=l1029 sig_type=std_logic lab=TN}
T {estimate, body to source, 0.055 fF/um as on the drawn series stack} 915 1235 0 0 0.2 0.2 {}
C {capa.sym} 1100 1200 0 0 {name=CEV_ANT
m=1
value=23f}
C {lab_pin.sym} 1100 1170 0 0 {name=l1030 sig_type=std_logic lab=ANT}
C {lab_pin.sym} 1100 1230 0 0 {name=l1031 sig_type=std_logic lab=VSS}
T {estimate, RF node to VSS, 14 fF at 480 um on the drawn series stack, scaled by width} 1115 1235 0 0 0.2 0.2 {}
C {capa.sym} 1300 1200 0 0 {name=CEV_n1_s
m=1
value=23f}
C {lab_pin.sym} 1300 1170 0 0 {name=l1032 sig_type=std_logic lab=n1_s}
C {lab_pin.sym} 1300 1230 0 0 {name=l1033 sig_type=std_logic lab=VSS}
T {estimate, RF node to VSS, 14 fF at 480 um on the drawn series stack, scaled by width} 1315 1235 0 0 0.2 0.2 {}
C {capa.sym} 1500 1200 0 0 {name=CEV_n2_s
m=1
value=23f}
C {lab_pin.sym} 1500 1170 0 0 {name=l1034 sig_type=std_logic lab=n2_s}
C {lab_pin.sym} 1500 1230 0 0 {name=l1035 sig_type=std_logic lab=VSS}
T {estimate, RF node to VSS, 14 fF at 480 um on the drawn series stack, scaled by width} 1515 1235 0 0 0.2 0.2 {}
C {capa.sym} -100 1400 0 0 {name=CEV_TN
m=1
value=23f}
C {lab_pin.sym} -100 1370 0 0 {name=l1036 sig_type=std_logic lab=TN}
C {lab_pin.sym} -100 1430 0 0 {name=l1037 sig_type=std_logic lab=VSS}
T {estimate, RF node to VSS, 14 fF at 480 um on the drawn series stack, scaled by width} -85 1435 0 0 0.2 0.2 {}
T {trim bank poly, the kit's res_generic_po carries no capacitance} -100 1520 0 0 0.3 0.3 {}
C {capa.sym} -100 1600 0 0 {name=CEP_TN
m=1
value=275f}
C {lab_pin.sym} -100 1570 0 0 {name=l1038 sig_type=std_logic lab=TN}
C {lab_pin.sym} -100 1630 0 0 {name=l1039 sig_type=std_logic lab=VSS}
T {estimate, TN ends of the bank's poly, 18 fF a fixed and 13.5 fF a unit resistor} -85 1635 0 0 0.2 0.2 {}
C {capa.sym} 100 1600 0 0 {name=CEP_u0_0
m=1
value=13.5f}
C {lab_pin.sym} 100 1570 0 0 {name=l1040 sig_type=std_logic lab=u0_0}
C {lab_pin.sym} 100 1630 0 0 {name=l1041 sig_type=std_logic lab=VSS}
T {estimate, far end of the unit's poly} 115 1635 0 0 0.2 0.2 {}
C {capa.sym} 300 1600 0 0 {name=CEP_u1_0
m=1
value=13.5f}
C {lab_pin.sym} 300 1570 0 0 {name=l1042 sig_type=std_logic lab=u1_0}
C {lab_pin.sym} 300 1630 0 0 {name=l1043 sig_type=std_logic lab=VSS}
T {estimate, far end of the unit's poly} 315 1635 0 0 0.2 0.2 {}
C {capa.sym} 500 1600 0 0 {name=CEP_u1_1
m=1
value=13.5f}
C {lab_pin.sym} 500 1570 0 0 {name=l1044 sig_type=std_logic lab=u1_1}
C {lab_pin.sym} 500 1630 0 0 {name=l1045 sig_type=std_logic lab=VSS}
T {estimate, far end of the unit's poly} 515 1635 0 0 0.2 0.2 {}
C {capa.sym} 700 1600 0 0 {name=CEP_u2_0
m=1
value=13.5f}
C {lab_pin.sym} 700 1570 0 0 {name=l1046 sig_type=std_logic lab=u2_0}
C {lab_pin.sym} 700 1630 0 0 {name=l1047 sig_type=std_logic lab=VSS}
T {estimate, far end of the unit's poly} 715 1635 0 0 0.2 0.2 {}
C {capa.sym} 900 1600 0 0 {name=CEP_u2_1
m=1
value=13.5f}
C {lab_pin.sym} 900 1570 0 0 {name=l1048 sig_type=std_logic lab=u2_1}
C {lab_pin.sym} 900 1630 0 0 {name=l1049 sig_type=std_logic lab=VSS}
T {estimate, far end of the unit's poly} 915 1635 0 0 0.2 0.2 {}
C {capa.sym} 1100 1600 0 0 {name=CEP_u2_2
m=1
value=13.5f}
C {lab_pin.sym} 1100 1570 0 0 {name=l1050 sig_type=std_logic lab=u2_2}
C {lab_pin.sym} 1100 1630 0 0 {name=l1051 sig_type=std_logic lab=VSS}
T {estimate, far end of the unit's poly} 1115 1635 0 0 0.2 0.2 {}
C {capa.sym} 1300 1600 0 0 {name=CEP_u2_3
m=1
value=13.5f}
C {lab_pin.sym} 1300 1570 0 0 {name=l1052 sig_type=std_logic lab=u2_3}
C {lab_pin.sym} 1300 1630 0 0 {name=l1053 sig_type=std_logic lab=VSS}
T {estimate, far end of the unit's poly} 1315 1635 0 0 0.2 0.2 {}
C {capa.sym} 1500 1600 0 0 {name=CEP_u3_0
m=1
value=13.5f}
C {lab_pin.sym} 1500 1570 0 0 {name=l1054 sig_type=std_logic lab=u3_0}
C {lab_pin.sym} 1500 1630 0 0 {name=l1055 sig_type=std_logic lab=VSS}
T {estimate, far end of the unit's poly} 1515 1635 0 0 0.2 0.2 {}
C {capa.sym} -100 1800 0 0 {name=CEP_u3_1
m=1
value=13.5f}
C {lab_pin.sym} -100 1770 0 0 {name=l1056 sig_type=std_logic lab=u3_1}
C {lab_pin.sym} -100 1830 0 0 {name=l1057 sig_type=std_logic lab=VSS}
T {estimate, far end of the unit's poly} -85 1835 0 0 0.2 0.2 {}
C {capa.sym} 100 1800 0 0 {name=CEP_u3_2
m=1
value=13.5f}
C {lab_pin.sym} 100 1770 0 0 {name=l1058 sig_type=std_logic lab=u3_2}
C {lab_pin.sym} 100 1830 0 0 {name=l1059 sig_type=std_logic lab=VSS}
T {estimate, far end of the unit's poly} 115 1835 0 0 0.2 0.2 {}
C {capa.sym} 300 1800 0 0 {name=CEP_u3_3
m=1
value=13.5f}
C {lab_pin.sym} 300 1770 0 0 {name=l1060 sig_type=std_logic lab=u3_3}
C {lab_pin.sym} 300 1830 0 0 {name=l1061 sig_type=std_logic lab=VSS}
T {estimate, far end of the unit's poly} 315 1835 0 0 0.2 0.2 {}
C {capa.sym} 500 1800 0 0 {name=CEP_u3_4
m=1
value=13.5f}
C {lab_pin.sym} 500 1770 0 0 {name=l1062 sig_type=std_logic lab=u3_4}
C {lab_pin.sym} 500 1830 0 0 {name=l1063 sig_type=std_logic lab=VSS}
T {estimate, far end of the unit's poly} 515 1835 0 0 0.2 0.2 {}
C {capa.sym} 700 1800 0 0 {name=CEP_u3_5
m=1
value=13.5f}
C {lab_pin.sym} 700 1770 0 0 {name=l1064 sig_type=std_logic lab=u3_5}
C {lab_pin.sym} 700 1830 0 0 {name=l1065 sig_type=std_logic lab=VSS}
T {estimate, far end of the unit's poly} 715 1835 0 0 0.2 0.2 {}
C {capa.sym} 900 1800 0 0 {name=CEP_u3_6
m=1
value=13.5f}
C {lab_pin.sym} 900 1770 0 0 {name=l1066 sig_type=std_logic lab=u3_6}
C {lab_pin.sym} 900 1830 0 0 {name=l1067 sig_type=std_logic lab=VSS}
T {estimate, far end of the unit's poly} 915 1835 0 0 0.2 0.2 {}
C {capa.sym} 1100 1800 0 0 {name=CEP_u3_7
m=1
value=13.5f}
C {lab_pin.sym} 1100 1770 0 0 {name=l1068 sig_type=std_logic lab=u3_7}
C {lab_pin.sym} 1100 1830 0 0 {name=l1069 sig_type=std_logic lab=VSS}
T {estimate, far end of the unit's poly} 1115 1835 0 0 0.2 0.2 {}
C {capa.sym} 1300 1800 0 0 {name=CEW_TN
m=1
value=14f}
C {lab_pin.sym} 1300 1770 0 0 {name=l1070 sig_type=std_logic lab=TN}
C {lab_pin.sym} 1300 1830 0 0 {name=l1071 sig_type=std_logic lab=VSS}
T {estimate, TN bus, 150 um of 1 um metal 2} 1315 1835 0 0 0.2 0.2 {}
