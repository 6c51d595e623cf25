v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p0 lab=ANT}
C {lab_pin.sym} -600 -400 0 0 {name=l1 sig_type=std_logic lab=ANT}
C {iopin.sym} -600 -360 0 0 {name=p1 lab=RX}
C {lab_pin.sym} -600 -360 0 0 {name=l3 sig_type=std_logic lab=RX}
C {ipin.sym} -600 -320 0 0 {name=p2 lab=GS}
C {lab_pin.sym} -600 -320 0 0 {name=l5 sig_type=std_logic lab=GS}
C {ipin.sym} -600 -280 0 0 {name=p3 lab=BS}
C {lab_pin.sym} -600 -280 0 0 {name=l7 sig_type=std_logic lab=BS}
C {ipin.sym} -600 -240 0 0 {name=p4 lab=GH}
C {lab_pin.sym} -600 -240 0 0 {name=l9 sig_type=std_logic lab=GH}
C {ipin.sym} -600 -200 0 0 {name=p5 lab=BH}
C {lab_pin.sym} -600 -200 0 0 {name=l11 sig_type=std_logic lab=BH}
C {iopin.sym} -600 -160 0 0 {name=p6 lab=VDD}
C {lab_pin.sym} -600 -160 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {iopin.sym} -600 -120 0 0 {name=p7 lab=VSS}
C {lab_pin.sym} -600 -120 0 0 {name=l15 sig_type=std_logic lab=VSS}
T {series stack} -100 -120 0 0 0.4 0.4 {}
T {W=320, stack off capacitance near 27 fF} -100 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M1_s
L=0.15
W=320
nf=32
mult=1
ad=52.800
pd=330.560
as=55.700
ps=351.140
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 0 {name=l19 sig_type=std_logic lab=ANT}
C {lab_pin.sym} -20 60 0 0 {name=l20 sig_type=std_logic lab=g1_s}
C {lab_pin.sym} 20 90 0 0 {name=l21 sig_type=std_logic lab=n1_s}
C {lab_pin.sym} 20 60 0 0 {name=l22 sig_type=std_logic lab=b1_s}
T {W/nf from the Ron and off-capacitance budget} 40 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -160 60 0 0 {name=RG1_s
W=0.35
L=50.39
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -160 30 0 0 {name=l25 sig_type=std_logic lab=gn_s}
C {lab_pin.sym} -160 90 0 0 {name=l26 sig_type=std_logic lab=g1_s}
C {lab_pin.sym} -180 60 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {RG 50k, above 100/(2 pi f Cg)} -145 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 160 60 0 0 {name=RB1_s
W=0.35
L=50.39
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 160 30 0 0 {name=l30 sig_type=std_logic lab=BS}
C {lab_pin.sym} 160 90 0 0 {name=l31 sig_type=std_logic lab=b1_s}
C {lab_pin.sym} 140 60 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {RB 50k, above 100/(2 pi f Cbody)} 175 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 60 0 0 {name=RDS1_s
W=0.35
L=19.56
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 320 30 0 0 {name=l35 sig_type=std_logic lab=ANT}
C {lab_pin.sym} 320 90 0 0 {name=l36 sig_type=std_logic lab=n1_s}
C {lab_pin.sym} 300 60 0 0 {name=l37 sig_type=std_logic lab=VSS}
T {RDS 20k, holds the inner nodes at DC} 335 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 60 0 0 {name=CC1_s
model=cap_mim_m3_1
W=8.49
L=8.49
MF=1
spiceprefix=X}
C {lab_pin.sym} 640 30 0 0 {name=l40 sig_type=std_logic lab=ANT}
C {lab_pin.sym} 640 90 0 0 {name=l41 sig_type=std_logic lab=n1_s}
T {evens the off voltage along the stack with the bootstrap caps} 655 95 0 0 0.2 0.2 {}
C {capa.sym} 480 60 0 0 {name=CPW1_s
m=1
value=42f}
C {lab_pin.sym} 480 30 0 0 {name=l44 sig_type=std_logic lab=b1_s}
C {lab_pin.sym} 480 90 0 0 {name=l45 sig_type=std_logic lab=dnw_s}
T {estimate, p-well to deep n-well, 347 um2 island} 495 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=M2_s
L=0.15
W=320
nf=32
mult=1
ad=52.800
pd=330.560
as=55.700
ps=351.140
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 290 0 0 {name=l48 sig_type=std_logic lab=n1_s}
C {lab_pin.sym} -20 320 0 0 {name=l49 sig_type=std_logic lab=g2_s}
C {lab_pin.sym} 20 350 0 0 {name=l50 sig_type=std_logic lab=n2_s}
C {lab_pin.sym} 20 320 0 0 {name=l51 sig_type=std_logic lab=b2_s}
T {same as the top device} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -160 320 0 0 {name=RG2_s
W=0.35
L=50.39
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -160 290 0 0 {name=l54 sig_type=std_logic lab=gn_s}
C {lab_pin.sym} -160 350 0 0 {name=l55 sig_type=std_logic lab=g2_s}
C {lab_pin.sym} -180 320 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {RG 50k, above 100/(2 pi f Cg)} -145 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 160 320 0 0 {name=RB2_s
W=0.35
L=50.39
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 160 290 0 0 {name=l59 sig_type=std_logic lab=BS}
C {lab_pin.sym} 160 350 0 0 {name=l60 sig_type=std_logic lab=b2_s}
C {lab_pin.sym} 140 320 0 0 {name=l61 sig_type=std_logic lab=VSS}
T {RB 50k, above 100/(2 pi f Cbody)} 175 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 320 0 0 {name=RDS2_s
W=0.35
L=19.56
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 320 290 0 0 {name=l64 sig_type=std_logic lab=n1_s}
C {lab_pin.sym} 320 350 0 0 {name=l65 sig_type=std_logic lab=n2_s}
C {lab_pin.sym} 300 320 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {RDS 20k, holds the inner nodes at DC} 335 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 320 0 0 {name=CC2_s
model=cap_mim_m3_1
W=4.38
L=4.38
MF=1
spiceprefix=X}
C {lab_pin.sym} 640 290 0 0 {name=l69 sig_type=std_logic lab=n1_s}
C {lab_pin.sym} 640 350 0 0 {name=l70 sig_type=std_logic lab=n2_s}
T {evens the off voltage along the stack with the bootstrap caps} 655 355 0 0 0.2 0.2 {}
C {capa.sym} 480 320 0 0 {name=CPW2_s
m=1
value=42f}
C {lab_pin.sym} 480 290 0 0 {name=l73 sig_type=std_logic lab=b2_s}
C {lab_pin.sym} 480 350 0 0 {name=l74 sig_type=std_logic lab=dnw_s}
T {estimate, p-well to deep n-well, 347 um2 island} 495 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 580 0 0 {name=M3_s
L=0.15
W=320
nf=32
mult=1
ad=52.800
pd=330.560
as=55.700
ps=351.140
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 550 0 0 {name=l77 sig_type=std_logic lab=n2_s}
C {lab_pin.sym} -20 580 0 0 {name=l78 sig_type=std_logic lab=g3_s}
C {lab_pin.sym} 20 610 0 0 {name=l79 sig_type=std_logic lab=RX}
C {lab_pin.sym} 20 580 0 0 {name=l80 sig_type=std_logic lab=b3_s}
T {same as the top device} 40 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -160 580 0 0 {name=RG3_s
W=0.35
L=50.39
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -160 550 0 0 {name=l83 sig_type=std_logic lab=gn_s}
C {lab_pin.sym} -160 610 0 0 {name=l84 sig_type=std_logic lab=g3_s}
C {lab_pin.sym} -180 580 0 0 {name=l85 sig_type=std_logic lab=VSS}
T {RG 50k, above 100/(2 pi f Cg)} -145 615 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 160 580 0 0 {name=RB3_s
W=0.35
L=50.39
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 160 550 0 0 {name=l88 sig_type=std_logic lab=BS}
C {lab_pin.sym} 160 610 0 0 {name=l89 sig_type=std_logic lab=b3_s}
C {lab_pin.sym} 140 580 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {RB 50k, above 100/(2 pi f Cbody)} 175 615 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 580 0 0 {name=RDS3_s
W=0.35
L=19.56
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 320 550 0 0 {name=l93 sig_type=std_logic lab=n2_s}
C {lab_pin.sym} 320 610 0 0 {name=l94 sig_type=std_logic lab=RX}
C {lab_pin.sym} 300 580 0 0 {name=l95 sig_type=std_logic lab=VSS}
T {RDS 20k, holds the inner nodes at DC} 335 615 0 0 0.2 0.2 {}
C {capa.sym} 480 580 0 0 {name=CPW3_s
m=1
value=42f}
C {lab_pin.sym} 480 550 0 0 {name=l98 sig_type=std_logic lab=b3_s}
C {lab_pin.sym} 480 610 0 0 {name=l99 sig_type=std_logic lab=dnw_s}
T {estimate, p-well to deep n-well, 347 um2 island} 495 615 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -320 60 0 0 {name=RGCM_s
W=0.35
L=19.56
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -320 30 0 0 {name=l102 sig_type=std_logic lab=GS}
C {lab_pin.sym} -320 90 0 0 {name=l103 sig_type=std_logic lab=gn_s}
C {lab_pin.sym} -340 60 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {RGCM 20k, sets the gate RC with RG} -305 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -320 320 0 0 {name=RDNW_s
W=0.35
L=101.76
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -320 290 0 0 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -320 350 0 0 {name=l108 sig_type=std_logic lab=dnw_s}
C {lab_pin.sym} -340 320 0 0 {name=l109 sig_type=std_logic lab=VSS}
T {deep n-well tie 100k, floats the well at RF} -305 355 0 0 0.2 0.2 {}
C {capa.sym} -320 580 0 0 {name=CDNW_s
m=1
value=200f}
C {lab_pin.sym} -320 550 0 0 {name=l112 sig_type=std_logic lab=dnw_s}
C {lab_pin.sym} -320 610 0 0 {name=l113 sig_type=std_logic lab=VSS}
T {estimate, deep n-well to substrate, 1667 um2} -305 615 0 0 0.2 0.2 {}
T {shunt stack} 1100 -120 0 0 0.4 0.4 {}
T {W=200, about 10 ohm a stack when on, for isolation} 1100 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 60 0 0 {name=M1_h
L=0.15
W=200
nf=20
mult=1
ad=33.000
pd=206.600
as=35.900
ps=227.180
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 30 0 0 {name=l118 sig_type=std_logic lab=RX}
C {lab_pin.sym} 1180 60 0 0 {name=l119 sig_type=std_logic lab=g1_h}
C {lab_pin.sym} 1220 90 0 0 {name=l120 sig_type=std_logic lab=n1_h}
C {lab_pin.sym} 1220 60 0 0 {name=l121 sig_type=std_logic lab=b1_h}
T {W/nf from the Ron and off-capacitance budget} 1240 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 60 0 0 {name=RG1_h
W=0.35
L=50.39
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1040 30 0 0 {name=l124 sig_type=std_logic lab=gn_h}
C {lab_pin.sym} 1040 90 0 0 {name=l125 sig_type=std_logic lab=g1_h}
C {lab_pin.sym} 1020 60 0 0 {name=l126 sig_type=std_logic lab=VSS}
T {RG 50k, above 100/(2 pi f Cg)} 1055 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1360 60 0 0 {name=RB1_h
W=0.35
L=50.39
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1360 30 0 0 {name=l129 sig_type=std_logic lab=BH}
C {lab_pin.sym} 1360 90 0 0 {name=l130 sig_type=std_logic lab=b1_h}
C {lab_pin.sym} 1340 60 0 0 {name=l131 sig_type=std_logic lab=VSS}
T {RB 50k, above 100/(2 pi f Cbody)} 1375 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1520 60 0 0 {name=RDS1_h
W=0.35
L=19.56
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1520 30 0 0 {name=l134 sig_type=std_logic lab=RX}
C {lab_pin.sym} 1520 90 0 0 {name=l135 sig_type=std_logic lab=n1_h}
C {lab_pin.sym} 1500 60 0 0 {name=l136 sig_type=std_logic lab=VSS}
T {RDS 20k, holds the inner nodes at DC} 1535 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1840 60 0 0 {name=CC1_h
model=cap_mim_m3_1
W=6.71
L=6.71
MF=1
spiceprefix=X}
C {lab_pin.sym} 1840 30 0 0 {name=l139 sig_type=std_logic lab=RX}
C {lab_pin.sym} 1840 90 0 0 {name=l140 sig_type=std_logic lab=n1_h}
T {evens the off voltage along the stack with the bootstrap caps} 1855 95 0 0 0.2 0.2 {}
C {capa.sym} 1680 60 0 0 {name=CPW1_h
m=1
value=29f}
C {lab_pin.sym} 1680 30 0 0 {name=l143 sig_type=std_logic lab=b1_h}
C {lab_pin.sym} 1680 90 0 0 {name=l144 sig_type=std_logic lab=dnw_h}
T {estimate, p-well to deep n-well, 238 um2 island} 1695 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 320 0 0 {name=M2_h
L=0.15
W=200
nf=20
mult=1
ad=33.000
pd=206.600
as=35.900
ps=227.180
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 290 0 0 {name=l147 sig_type=std_logic lab=n1_h}
C {lab_pin.sym} 1180 320 0 0 {name=l148 sig_type=std_logic lab=g2_h}
C {lab_pin.sym} 1220 350 0 0 {name=l149 sig_type=std_logic lab=n2_h}
C {lab_pin.sym} 1220 320 0 0 {name=l150 sig_type=std_logic lab=b2_h}
T {same as the top device} 1240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 320 0 0 {name=RG2_h
W=0.35
L=50.39
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1040 290 0 0 {name=l153 sig_type=std_logic lab=gn_h}
C {lab_pin.sym} 1040 350 0 0 {name=l154 sig_type=std_logic lab=g2_h}
C {lab_pin.sym} 1020 320 0 0 {name=l155 sig_type=std_logic lab=VSS}
T {RG 50k, above 100/(2 pi f Cg)} 1055 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1360 320 0 0 {name=RB2_h
W=0.35
L=50.39
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1360 290 0 0 {name=l158 sig_type=std_logic lab=BH}
C {lab_pin.sym} 1360 350 0 0 {name=l159 sig_type=std_logic lab=b2_h}
C {lab_pin.sym} 1340 320 0 0 {name=l160 sig_type=std_logic lab=VSS}
T {RB 50k, above 100/(2 pi f Cbody)} 1375 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1520 320 0 0 {name=RDS2_h
W=0.35
L=19.56
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1520 290 0 0 {name=l163 sig_type=std_logic lab=n1_h}
C {lab_pin.sym} 1520 350 0 0 {name=l164 sig_type=std_logic lab=n2_h}
C {lab_pin.sym} 1500 320 0 0 {name=l165 sig_type=std_logic lab=VSS}
T {RDS 20k, holds the inner nodes at DC} 1535 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1840 320 0 0 {name=CC2_h
model=cap_mim_m3_1
W=3.46
L=3.46
MF=1
spiceprefix=X}
C {lab_pin.sym} 1840 290 0 0 {name=l168 sig_type=std_logic lab=n1_h}
C {lab_pin.sym} 1840 350 0 0 {name=l169 sig_type=std_logic lab=n2_h}
T {evens the off voltage along the stack with the bootstrap caps} 1855 355 0 0 0.2 0.2 {}
C {capa.sym} 1680 320 0 0 {name=CPW2_h
m=1
value=29f}
C {lab_pin.sym} 1680 290 0 0 {name=l172 sig_type=std_logic lab=b2_h}
C {lab_pin.sym} 1680 350 0 0 {name=l173 sig_type=std_logic lab=dnw_h}
T {estimate, p-well to deep n-well, 238 um2 island} 1695 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 580 0 0 {name=M3_h
L=0.15
W=200
nf=20
mult=1
ad=33.000
pd=206.600
as=35.900
ps=227.180
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 550 0 0 {name=l176 sig_type=std_logic lab=n2_h}
C {lab_pin.sym} 1180 580 0 0 {name=l177 sig_type=std_logic lab=g3_h}
C {lab_pin.sym} 1220 610 0 0 {name=l178 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 580 0 0 {name=l179 sig_type=std_logic lab=b3_h}
T {same as the top device} 1240 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 580 0 0 {name=RG3_h
W=0.35
L=50.39
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1040 550 0 0 {name=l182 sig_type=std_logic lab=gn_h}
C {lab_pin.sym} 1040 610 0 0 {name=l183 sig_type=std_logic lab=g3_h}
C {lab_pin.sym} 1020 580 0 0 {name=l184 sig_type=std_logic lab=VSS}
T {RG 50k, above 100/(2 pi f Cg)} 1055 615 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1360 580 0 0 {name=RB3_h
W=0.35
L=50.39
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1360 550 0 0 {name=l187 sig_type=std_logic lab=BH}
C {lab_pin.sym} 1360 610 0 0 {name=l188 sig_type=std_logic lab=b3_h}
C {lab_pin.sym} 1340 580 0 0 {name=l189 sig_type=std_logic lab=VSS}
T {RB 50k, above 100/(2 pi f Cbody)} 1375 615 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1520 580 0 0 {name=RDS3_h
W=0.35
L=19.56
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1520 550 0 0 {name=l192 sig_type=std_logic lab=n2_h}
C {lab_pin.sym} 1520 610 0 0 {name=l193 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1500 580 0 0 {name=l194 sig_type=std_logic lab=VSS}
T {RDS 20k, holds the inner nodes at DC} 1535 615 0 0 0.2 0.2 {}
C {capa.sym} 1680 580 0 0 {name=CPW3_h
m=1
value=29f}
C {lab_pin.sym} 1680 550 0 0 {name=l197 sig_type=std_logic lab=b3_h}
C {lab_pin.sym} 1680 610 0 0 {name=l198 sig_type=std_logic lab=dnw_h}
T {estimate, p-well to deep n-well, 238 um2 island} 1695 615 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 880 60 0 0 {name=RGCM_h
W=0.35
L=19.56
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 880 30 0 0 {name=l201 sig_type=std_logic lab=GH}
C {lab_pin.sym} 880 90 0 0 {name=l202 sig_type=std_logic lab=gn_h}
C {lab_pin.sym} 860 60 0 0 {name=l203 sig_type=std_logic lab=VSS}
T {RGCM 20k, sets the gate RC with RG} 895 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 880 320 0 0 {name=RDNW_h
W=0.35
L=101.76
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 880 290 0 0 {name=l206 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 350 0 0 {name=l207 sig_type=std_logic lab=dnw_h}
C {lab_pin.sym} 860 320 0 0 {name=l208 sig_type=std_logic lab=VSS}
T {deep n-well tie 100k, floats the well at RF} 895 355 0 0 0.2 0.2 {}
C {capa.sym} 880 580 0 0 {name=CDNW_h
m=1
value=137f}
C {lab_pin.sym} 880 550 0 0 {name=l211 sig_type=std_logic lab=dnw_h}
C {lab_pin.sym} 880 610 0 0 {name=l212 sig_type=std_logic lab=VSS}
T {estimate, deep n-well to substrate, 1142 um2} 895 615 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 60 0 0 {name=CBD1_s
model=cap_mim_m3_1
W=11.31
L=11.31
MF=1
spiceprefix=X}
C {lab_pin.sym} 800 30 0 0 {name=l214 sig_type=std_logic lab=b1_s}
C {lab_pin.sym} 800 90 0 0 {name=l215 sig_type=std_logic lab=ANT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 60 0 0 {name=CBS1_s
model=cap_mim_m3_1
W=11.31
L=11.31
MF=1
spiceprefix=X}
C {lab_pin.sym} 960 30 0 0 {name=l216 sig_type=std_logic lab=b1_s}
C {lab_pin.sym} 960 90 0 0 {name=l217 sig_type=std_logic lab=n1_s}
T {body bootstrap, 256 fF a side, the body follows the RF like the gate} 815 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 320 0 0 {name=CBD2_s
model=cap_mim_m3_1
W=11.31
L=11.31
MF=1
spiceprefix=X}
C {lab_pin.sym} 800 290 0 0 {name=l218 sig_type=std_logic lab=b2_s}
C {lab_pin.sym} 800 350 0 0 {name=l219 sig_type=std_logic lab=n1_s}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 320 0 0 {name=CBS2_s
model=cap_mim_m3_1
W=11.31
L=11.31
MF=1
spiceprefix=X}
C {lab_pin.sym} 960 290 0 0 {name=l220 sig_type=std_logic lab=b2_s}
C {lab_pin.sym} 960 350 0 0 {name=l221 sig_type=std_logic lab=n2_s}
T {body bootstrap, 256 fF a side, the body follows the RF like the gate} 815 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 580 0 0 {name=CBD3_s
model=cap_mim_m3_1
W=11.31
L=11.31
MF=1
spiceprefix=X}
C {lab_pin.sym} 800 550 0 0 {name=l222 sig_type=std_logic lab=b3_s}
C {lab_pin.sym} 800 610 0 0 {name=l223 sig_type=std_logic lab=n2_s}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 580 0 0 {name=CBS3_s
model=cap_mim_m3_1
W=11.31
L=11.31
MF=1
spiceprefix=X}
C {lab_pin.sym} 960 550 0 0 {name=l224 sig_type=std_logic lab=b3_s}
C {lab_pin.sym} 960 610 0 0 {name=l225 sig_type=std_logic lab=RX}
T {body bootstrap, 256 fF a side, the body follows the RF like the gate} 815 615 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 60 0 0 {name=CBD1_h
model=cap_mim_m3_1
W=8.94
L=8.94
MF=1
spiceprefix=X}
C {lab_pin.sym} 2000 30 0 0 {name=l226 sig_type=std_logic lab=b1_h}
C {lab_pin.sym} 2000 90 0 0 {name=l227 sig_type=std_logic lab=RX}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 60 0 0 {name=CBS1_h
model=cap_mim_m3_1
W=8.94
L=8.94
MF=1
spiceprefix=X}
C {lab_pin.sym} 2160 30 0 0 {name=l228 sig_type=std_logic lab=b1_h}
C {lab_pin.sym} 2160 90 0 0 {name=l229 sig_type=std_logic lab=n1_h}
T {body bootstrap, 160 fF a side, the body follows the RF like the gate} 2015 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 320 0 0 {name=CBD2_h
model=cap_mim_m3_1
W=8.94
L=8.94
MF=1
spiceprefix=X}
C {lab_pin.sym} 2000 290 0 0 {name=l230 sig_type=std_logic lab=b2_h}
C {lab_pin.sym} 2000 350 0 0 {name=l231 sig_type=std_logic lab=n1_h}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 320 0 0 {name=CBS2_h
model=cap_mim_m3_1
W=8.94
L=8.94
MF=1
spiceprefix=X}
C {lab_pin.sym} 2160 290 0 0 {name=l232 sig_type=std_logic lab=b2_h}
C {lab_pin.sym} 2160 350 0 0 {name=l233 sig_type=std_logic lab=n2_h}
T {body bootstrap, 160 fF a side, the body follows the RF like the gate} 2015 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 580 0 0 {name=CBD3_h
model=cap_mim_m3_1
W=8.94
L=8.94
MF=1
spiceprefix=X}
C {lab_pin.sym} 2000 550 0 0 {name=l234 sig_type=std_logic lab=b3_h}
C {lab_pin.sym} 2000 610 0 0 {name=l235 sig_type=std_logic lab=n2_h}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 580 0 0 {name=CBS3_h
model=cap_mim_m3_1
W=8.94
L=8.94
MF=1
spiceprefix=X}
C {lab_pin.sym} 2160 550 0 0 {name=l236 sig_type=std_logic lab=b3_h}
C {lab_pin.sym} 2160 610 0 0 {name=l237 sig_type=std_logic lab=VSS}
T {body bootstrap, 160 fF a side, the body follows the RF like the gate} 2015 615 0 0 0.2 0.2 {}
T {estimated wire loads of the series stack, scaled per um from the drawn transmit arm} -100 920 0 0 0.3 0.3 {}
C {capa.sym} -100 1000 0 0 {name=CEDS1_s
m=1
value=70f}
C {lab_pin.sym} -100 970 0 0 {name=l1000 sig_type=std_logic lab=ANT}
C {lab_pin.sym} -100 1030 0 0 {name=l1001 sig_type=std_logic lab=n1_s}
T {estimate, drain-source bars, 0.22 fF/um} -85 1035 0 0 0.2 0.2 {}
C {capa.sym} 100 1000 0 0 {name=CEDS2_s
m=1
value=70f}
C {lab_pin.sym} 100 970 0 0 {name=l1002 sig_type=std_logic lab=n1_s}
C {lab_pin.sym} 100 1030 0 0 {name=l1003 sig_type=std_logic lab=n2_s}
T {estimate, drain-source bars, 0.22 fF/um} 115 1035 0 0 0.2 0.2 {}
C {capa.sym} 300 1000 0 0 {name=CEDS3_s
m=1
value=70f}
C {lab_pin.sym} 300 970 0 0 {name=l1004 sig_type=std_logic lab=n2_s}
C {lab_pin.sym} 300 1030 0 0 {name=l1005 sig_type=std_logic lab=RX}
T {estimate, drain-source bars, 0.22 fF/um} 315 1035 0 0 0.2 0.2 {}
C {capa.sym} 500 1000 0 0 {name=CEGD1_s
m=1
value=10f}
C {lab_pin.sym} 500 970 0 0 {name=l1006 sig_type=std_logic lab=g1_s}
C {lab_pin.sym} 500 1030 0 0 {name=l1007 sig_type=std_logic lab=ANT}
T {estimate, gate to drain, 0.03 fF/um} 515 1035 0 0 0.2 0.2 {}
C {capa.sym} 700 1000 0 0 {name=CEGS1_s
m=1
value=10f}
C {lab_pin.sym} 700 970 0 0 {name=l1008 sig_type=std_logic lab=g1_s}
C {lab_pin.sym} 700 1030 0 0 {name=l1009 sig_type=std_logic lab=n1_s}
T {estimate, gate to source, 0.03 fF/um} 715 1035 0 0 0.2 0.2 {}
C {capa.sym} 900 1000 0 0 {name=CEGD2_s
m=1
value=10f}
C {lab_pin.sym} 900 970 0 0 {name=l1010 sig_type=std_logic lab=g2_s}
C {lab_pin.sym} 900 1030 0 0 {name=l1011 sig_type=std_logic lab=n1_s}
T {estimate, gate to drain, 0.03 fF/um} 915 1035 0 0 0.2 0.2 {}
C {capa.sym} 1100 1000 0 0 {name=CEGS2_s
m=1
value=10f}
C {lab_pin.sym} 1100 970 0 0 {name=l1012 sig_type=std_logic lab=g2_s}
C {lab_pin.sym} 1100 1030 0 0 {name=l1013 sig_type=std_logic lab=n2_s}
T {estimate, gate to source, 0.03 fF/um} 1115 1035 0 0 0.2 0.2 {}
C {capa.sym} 1300 1000 0 0 {name=CEGD3_s
m=1
value=10f}
C {lab_pin.sym} 1300 970 0 0 {name=l1014 sig_type=std_logic lab=g3_s}
C {lab_pin.sym} 1300 1030 0 0 {name=l1015 sig_type=std_logic lab=n2_s}
T {estimate, gate to drain, 0.03 fF/um} 1315 1035 0 0 0.2 0.2 {}
C {capa.sym} 1500 1000 0 0 {name=CEGS3_s
m=1
value=10f}
C {lab_pin.sym} 1500 970 0 0 {name=l1016 sig_type=std_logic lab=g3_s}
C {lab_pin.sym} 1500 1030 0 0 {name=l1017 sig_type=std_logic lab=RX}
T {estimate, gate to source, 0.03 fF/um} 1515 1035 0 0 0.2 0.2 {}
C {capa.sym} -100 1200 0 0 {name=CEBD1_s
m=1
value=18f}
C {lab_pin.sym} -100 1170 0 0 {name=l1018 sig_type=std_logic lab=b1_s}
C {lab_pin.sym} -100 1230 0 0 {name=l1019 sig_type=std_logic lab=ANT}
T {estimate, body to drain, 0.055 fF/um as on the drawn series stack} -85 1235 0 0 0.2 0.2 {}
C {capa.sym} 100 1200 0 0 {name=CEBS1_s
m=1
value=18f}
C {lab_pin.sym} 100 1170 0 0 {name=l1020 sig_type=std_logic lab=b1_s}
C {lab_pin.sym} 100 1230 0 0 {name=l1021 sig_type=std_logic lab=n1_s}
T {estimate, body to source, 0.055 fF/um as on the drawn series stack} 115 1235 0 0 0.2 0.2 {}
C {capa.sym} 300 1200 0 0 {name=CEBD2_s
m=1
value=18f}
C {lab_pin.sym} 300 1170 0 0 {name=l1022 sig_type=std_logic lab=b2_s}
C {lab_pin.sym} 300 1230 0 0 {name=l1023 sig_type=std_logic lab=n1_s}
T {estimate, body to drain, 0.055 fF/um as on the drawn series stack} 315 1235 0 0 0.2 0.2 {}
C {capa.sym} 500 1200 0 0 {name=CEBS2_s
m=1
value=18f}
C {lab_pin.sym} 500 1170 0 0 {name=l1024 sig_type=std_logic lab=b2_s}
C {lab_pin.sym} 500 1230 0 0 {name=l1025 sig_type=std_logic lab=n2_s}
T {estimate, body to source, 0.055 fF/um as on the drawn series stack} 515 1235 0 0 0.2 0.2 {}
C {capa.sym} 700 1200 0 0 {name=CEBD3_s
m=1
value=18f}
C {lab_pin.sym} 700 1170 0 0 {name=l1026 sig_type=std_logic lab=b3_s}
C {lab_pin.sym} 700 1230 0 0 {name=l1027 sig_type=std_logic lab=n2_s}
T {estimate, body to drain, 0.055 fF/um as on the drawn series stack} 715 1235 0 0 0.2 0.2 {}
C {capa.sym} 900 1200 0 0 {name=CEBS3_s
m=1
value=18f}
C {lab_pin.sym} 900 1170 0 0 {name=l1028 sig_type=std_logic lab=b3_s}
C {lab_pin.sym} 900 1230 0 0 {name=l1029 sig_type=std_logic lab=RX}
T {estimate, body to source, 0.055 fF/um as on the drawn series stack} 915 1235 0 0 0.2 0.2 {}
C {capa.sym} 1100 1200 0 0 {name=CEV_ANT
m=1
value=14f}
C {lab_pin.sym} 1100 1170 0 0 {name=l1030 sig_type=std_logic lab=ANT}
C {lab_pin.sym} 1100 1230 0 0 {name=l1031 sig_type=std_logic lab=VSS}
T {estimate, RF node to VSS, 14 fF as on the drawn series stack} 1115 1235 0 0 0.2 0.2 {}
C {capa.sym} 1300 1200 0 0 {name=CEV_n1_s
m=1
value=14f}
C {lab_pin.sym} 1300 1170 0 0 {name=l1032 sig_type=std_logic lab=n1_s}
C {lab_pin.sym} 1300 1230 0 0 {name=l1033 sig_type=std_logic lab=VSS}
T {estimate, RF node to VSS, 14 fF as on the drawn series stack} 1315 1235 0 0 0.2 0.2 {}
C {capa.sym} 1500 1200 0 0 {name=CEV_n2_s
m=1
value=14f}
C {lab_pin.sym} 1500 1170 0 0 {name=l1034 sig_type=std_logic lab=n2_s}
C {lab_pin.sym} 1500 1230 0 0 {name=l1035 sig_type=std_logic lab=VSS}
T {estimate, RF node to VSS, 14 fF as on the drawn series stack} 1515 1235 0 0 0.2 0.2 {}
C {capa.sym} -100 1400 0 0 {name=CEV_RX
m=1
value=14f}
C {lab_pin.sym} -100 1370 0 0 {name=l1036 sig_type=std_logic lab=RX}
C {lab_pin.sym} -100 1430 0 0 {name=l1037 sig_type=std_logic lab=VSS}
T {estimate, RF node to VSS, 14 fF as on the drawn series stack} -85 1435 0 0 0.2 0.2 {}
T {estimated wire loads of the shunt stack, scaled per um from the drawn transmit arm} -100 1520 0 0 0.3 0.3 {}
C {capa.sym} -100 1600 0 0 {name=CEDS1_h
m=1
value=44f}
C {lab_pin.sym} -100 1570 0 0 {name=l1038 sig_type=std_logic lab=RX}
C {lab_pin.sym} -100 1630 0 0 {name=l1039 sig_type=std_logic lab=n1_h}
T {estimate, drain-source bars, 0.22 fF/um} -85 1635 0 0 0.2 0.2 {}
C {capa.sym} 100 1600 0 0 {name=CEDS2_h
m=1
value=44f}
C {lab_pin.sym} 100 1570 0 0 {name=l1040 sig_type=std_logic lab=n1_h}
C {lab_pin.sym} 100 1630 0 0 {name=l1041 sig_type=std_logic lab=n2_h}
T {estimate, drain-source bars, 0.22 fF/um} 115 1635 0 0 0.2 0.2 {}
C {capa.sym} 300 1600 0 0 {name=CEDS3_h
m=1
value=44f}
C {lab_pin.sym} 300 1570 0 0 {name=l1042 sig_type=std_logic lab=n2_h}
C {lab_pin.sym} 300 1630 0 0 {name=l1043 sig_type=std_logic lab=VSS}
T {estimate, drain-source bars, 0.22 fF/um} 315 1635 0 0 0.2 0.2 {}
C {capa.sym} 500 1600 0 0 {name=CEGD1_h
m=1
value=6f}
C {lab_pin.sym} 500 1570 0 0 {name=l1044 sig_type=std_logic lab=g1_h}
C {lab_pin.sym} 500 1630 0 0 {name=l1045 sig_type=std_logic lab=RX}
T {estimate, gate to drain, 0.03 fF/um} 515 1635 0 0 0.2 0.2 {}
C {capa.sym} 700 1600 0 0 {name=CEGS1_h
m=1
value=6f}
C {lab_pin.sym} 700 1570 0 0 {name=l1046 sig_type=std_logic lab=g1_h}
C {lab_pin.sym} 700 1630 0 0 {name=l1047 sig_type=std_logic lab=n1_h}
T {estimate, gate to source, 0.03 fF/um} 715 1635 0 0 0.2 0.2 {}
C {capa.sym} 900 1600 0 0 {name=CEGD2_h
m=1
value=6f}
C {lab_pin.sym} 900 1570 0 0 {name=l1048 sig_type=std_logic lab=g2_h}
C {lab_pin.sym} 900 1630 0 0 {name=l1049 sig_type=std_logic lab=n1_h}
T {estimate, gate to drain, 0.03 fF/um} 915 1635 0 0 0.2 0.2 {}
C {capa.sym} 1100 1600 0 0 {name=CEGS2_h
m=1
value=6f}
C {lab_pin.sym} 1100 1570 0 0 {name=l1050 sig_type=std_logic lab=g2_h}
C {lab_pin.sym} 1100 1630 0 0 {name=l1051 sig_type=std_logic lab=n2_h}
T {estimate, gate to source, 0.03 fF/um} 1115 1635 0 0 0.2 0.2 {}
C {capa.sym} 1300 1600 0 0 {name=CEGD3_h
m=1
value=6f}
C {lab_pin.sym} 1300 1570 0 0 {name=l1052 sig_type=std_logic lab=g3_h}
C {lab_pin.sym} 1300 1630 0 0 {name=l1053 sig_type=std_logic lab=n2_h}
T {estimate, gate to drain, 0.03 fF/um} 1315 1635 0 0 0.2 0.2 {}
C {capa.sym} 1500 1600 0 0 {name=CEGS3_h
m=1
value=6f}
C {lab_pin.sym} 1500 1570 0 0 {name=l1054 sig_type=std_logic lab=g3_h}
C {lab_pin.sym} 1500 1630 0 0 {name=l1055 sig_type=std_logic lab=VSS}
T {estimate, gate to source, 0.03 fF/um} 1515 1635 0 0 0.2 0.2 {}
C {capa.sym} -100 1800 0 0 {name=CEBD1_h
m=1
value=13f}
C {lab_pin.sym} -100 1770 0 0 {name=l1056 sig_type=std_logic lab=b1_h}
C {lab_pin.sym} -100 1830 0 0 {name=l1057 sig_type=std_logic lab=RX}
T {estimate, body to drain, 0.065 fF/um as on the drawn shunt stack} -85 1835 0 0 0.2 0.2 {}
C {capa.sym} 100 1800 0 0 {name=CEBS1_h
m=1
value=13f}
C {lab_pin.sym} 100 1770 0 0 {name=l1058 sig_type=std_logic lab=b1_h}
C {lab_pin.sym} 100 1830 0 0 {name=l1059 sig_type=std_logic lab=n1_h}
T {estimate, body to source, 0.065 fF/um as on the drawn shunt stack} 115 1835 0 0 0.2 0.2 {}
C {capa.sym} 300 1800 0 0 {name=CEBD2_h
m=1
value=13f}
C {lab_pin.sym} 300 1770 0 0 {name=l1060 sig_type=std_logic lab=b2_h}
C {lab_pin.sym} 300 1830 0 0 {name=l1061 sig_type=std_logic lab=n1_h}
T {estimate, body to drain, 0.065 fF/um as on the drawn shunt stack} 315 1835 0 0 0.2 0.2 {}
C {capa.sym} 500 1800 0 0 {name=CEBS2_h
m=1
value=13f}
C {lab_pin.sym} 500 1770 0 0 {name=l1062 sig_type=std_logic lab=b2_h}
C {lab_pin.sym} 500 1830 0 0 {name=l1063 sig_type=std_logic lab=n2_h}
T {estimate, body to source, 0.065 fF/um as on the drawn shunt stack} 515 1835 0 0 0.2 0.2 {}
C {capa.sym} 700 1800 0 0 {name=CEBD3_h
m=1
value=13f}
C {lab_pin.sym} 700 1770 0 0 {name=l1064 sig_type=std_logic lab=b3_h}
C {lab_pin.sym} 700 1830 0 0 {name=l1065 sig_type=std_logic lab=n2_h}
T {estimate, body to drain, 0.065 fF/um as on the drawn shunt stack} 715 1835 0 0 0.2 0.2 {}
C {capa.sym} 900 1800 0 0 {name=CEBS3_h
m=1
value=13f}
C {lab_pin.sym} 900 1770 0 0 {name=l1066 sig_type=std_logic lab=b3_h}
C {lab_pin.sym} 900 1830 0 0 {name=l1067 sig_type=std_logic lab=VSS}
T {estimate, body to source, 0.065 fF/um as on the drawn shunt stack} 915 1835 0 0 0.2 0.2 {}
C {capa.sym} 1100 1800 0 0 {name=CEV_n1_h
m=1
value=11f}
C {lab_pin.sym} 1100 1770 0 0 {name=l1068 sig_type=std_logic lab=n1_h}
C {lab_pin.sym} 1100 1830 0 0 {name=l1069 sig_type=std_logic lab=VSS}
T {estimate, RF node to VSS, 11 fF as on the drawn shunt stack} 1115 1835 0 0 0.2 0.2 {}
C {capa.sym} 1300 1800 0 0 {name=CEV_n2_h
m=1
value=11f}
C {lab_pin.sym} 1300 1770 0 0 {name=l1070 sig_type=std_logic lab=n2_h}
C {lab_pin.sym} 1300 1830 0 0 {name=l1071 sig_type=std_logic lab=VSS}
T {estimate, RF node to VSS, 11 fF as on the drawn shunt stack} 1315 1835 0 0 0.2 0.2 {}
