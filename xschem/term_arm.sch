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
T {W=960, about 0.7 ohm a device at tt, so the stack drifts little over supply and temperature} -100 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M1_s
L=0.15
W=960
nf=96
mult=1
ad=139.200
pd=987.840
as=142.100
ps=1008.420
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
W=13.86
L=13.86
MF=1
spiceprefix=X}
C {lab_pin.sym} 640 30 0 0 {name=l42 sig_type=std_logic lab=ANT}
C {lab_pin.sym} 640 90 0 0 {name=l43 sig_type=std_logic lab=n1_s}
T {evens the off voltage along the stack with the bootstrap caps} 655 95 0 0 0.2 0.2 {}
C {capa.sym} 480 60 0 0 {name=CPW1_s
m=1
value=112f}
C {lab_pin.sym} 480 30 0 0 {name=l46 sig_type=std_logic lab=b1_s}
C {lab_pin.sym} 480 90 0 0 {name=l47 sig_type=std_logic lab=dnw_s}
T {estimate, p-well to deep n-well, 930 um2 island} 495 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=M2_s
L=0.15
W=960
nf=96
mult=1
ad=139.200
pd=987.840
as=142.100
ps=1008.420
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
W=6.93
L=6.93
MF=1
spiceprefix=X}
C {lab_pin.sym} 640 290 0 0 {name=l71 sig_type=std_logic lab=n1_s}
C {lab_pin.sym} 640 350 0 0 {name=l72 sig_type=std_logic lab=n2_s}
T {evens the off voltage along the stack with the bootstrap caps} 655 355 0 0 0.2 0.2 {}
C {capa.sym} 480 320 0 0 {name=CPW2_s
m=1
value=112f}
C {lab_pin.sym} 480 290 0 0 {name=l75 sig_type=std_logic lab=b2_s}
C {lab_pin.sym} 480 350 0 0 {name=l76 sig_type=std_logic lab=dnw_s}
T {estimate, p-well to deep n-well, 930 um2 island} 495 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 580 0 0 {name=M3_s
L=0.15
W=960
nf=96
mult=1
ad=139.200
pd=987.840
as=142.100
ps=1008.420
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
value=112f}
C {lab_pin.sym} 480 550 0 0 {name=l100 sig_type=std_logic lab=b3_s}
C {lab_pin.sym} 480 610 0 0 {name=l101 sig_type=std_logic lab=dnw_s}
T {estimate, p-well to deep n-well, 930 um2 island} 495 615 0 0 0.2 0.2 {}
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
value=535f}
C {lab_pin.sym} -320 550 0 0 {name=l114 sig_type=std_logic lab=dnw_s}
C {lab_pin.sym} -320 610 0 0 {name=l115 sig_type=std_logic lab=VSS}
T {estimate, deep n-well to substrate, 4462 um2} -305 615 0 0 0.2 0.2 {}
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
ad=8.700
pd=61.740
as=8.700
ps=61.740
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
ad=8.700
pd=61.740
as=8.700
ps=61.740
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
ad=8.700
pd=61.740
as=8.700
ps=61.740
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
ad=8.700
pd=61.740
as=8.700
ps=61.740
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
ad=8.700
pd=61.740
as=8.700
ps=61.740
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
ad=8.700
pd=61.740
as=8.700
ps=61.740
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
ad=8.700
pd=61.740
as=8.700
ps=61.740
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
ad=8.700
pd=61.740
as=8.700
ps=61.740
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
ad=8.700
pd=61.740
as=8.700
ps=61.740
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
ad=8.700
pd=61.740
as=8.700
ps=61.740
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
ad=8.700
pd=61.740
as=8.700
ps=61.740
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
ad=8.700
pd=61.740
as=8.700
ps=61.740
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
ad=8.700
pd=61.740
as=8.700
ps=61.740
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
ad=8.700
pd=61.740
as=8.700
ps=61.740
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
ad=8.700
pd=61.740
as=8.700
ps=61.740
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
T {body bootstrap, 480 fF a side, less than the other stacks to spare the TX loss} 815 95 0 0 0.2 0.2 {}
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
T {body bootstrap, 480 fF a side, less than the other stacks to spare the TX loss} 815 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 580 0 0 {name=CBD3_s
model=cap_mim_m3_1
W=15.49
L=15.49
MF=1
spiceprefix=X}
C {lab_pin.sym} 800 550 0 0 {name=l293 sig_type=std_logic lab=b3_s}
C {lab_pin.sym} 800 610 0 0 {name=l294 sig_type=std_logic lab=n2_s}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 580 0 0 {name=CBS3_s
model=cap_mim_m3_1
W=15.49
L=15.49
MF=1
spiceprefix=X}
C {lab_pin.sym} 960 550 0 0 {name=l295 sig_type=std_logic lab=b3_s}
C {lab_pin.sym} 960 610 0 0 {name=l296 sig_type=std_logic lab=TN}
T {body bootstrap, 480 fF a side, less than the other stacks to spare the TX loss} 815 615 0 0 0.2 0.2 {}
