v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Level shifter} 0 -300 0 0 0.6 0.6 {}
T {The latch and output NMOS sit in p-wells at VNEG inside deep n-well tied to VDD.} 0 -240 0 0 0.3 0.3 {}
T {MPB has its n-well at VSS to let B reach VSS with only -VNEG of gate drive.} 0 -210 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=EN}
C {opin.sym} -400 40 0 0 {name=p2 lab=G}
C {opin.sym} -400 80 0 0 {name=p3 lab=B}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VSS}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VNEG}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 0 0 0 {name=MPI W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 model=pfet_g5v0d10v5 spiceprefix=X}
N 220 30 260 30 {lab=enb}
C {lab_pin.sym} 260 30 0 0 {name=l0_D lab=enb}
N 180 0 140 0 {lab=EN}
C {lab_pin.sym} 140 0 0 1 {name=l0_G lab=EN}
N 220 -30 260 -30 {lab=VDD}
C {lab_pin.sym} 260 -30 0 0 {name=l0_S lab=VDD}
N 220 0 260 0 {lab=VDD}
C {lab_pin.sym} 260 0 0 0 {name=l0_B lab=VDD}
T {input inverter, minimum} 140 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 0 0 0 {name=MNI W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 model=nfet_g5v0d10v5 spiceprefix=X}
N 520 -30 560 -30 {lab=enb}
C {lab_pin.sym} 560 -30 0 0 {name=l1_D lab=enb}
N 480 0 440 0 {lab=EN}
C {lab_pin.sym} 440 0 0 1 {name=l1_G lab=EN}
N 520 30 560 30 {lab=VSS}
C {lab_pin.sym} 560 30 0 0 {name=l1_S lab=VSS}
N 520 0 560 0 {lab=VSS}
C {lab_pin.sym} 560 0 0 0 {name=l1_B lab=VSS}
T {input inverter, minimum} 440 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 0 0 0 {name=MP1 W=8 L=0.5 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 model=pfet_g5v0d10v5 spiceprefix=X}
N 820 30 860 30 {lab=x}
C {lab_pin.sym} 860 30 0 0 {name=l2_D lab=x}
N 780 0 740 0 {lab=EN}
C {lab_pin.sym} 740 0 0 1 {name=l2_G lab=EN}
N 820 -30 860 -30 {lab=VDD}
C {lab_pin.sym} 860 -30 0 0 {name=l2_S lab=VDD}
N 820 0 860 0 {lab=VDD}
C {lab_pin.sym} 860 0 0 0 {name=l2_B lab=VDD}
T {only VDD of drive, wins over MN1 at ss_cold} 740 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 0 0 0 {name=MP2 W=8 L=0.5 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 model=pfet_g5v0d10v5 spiceprefix=X}
N 1120 30 1160 30 {lab=y}
C {lab_pin.sym} 1160 30 0 0 {name=l3_D lab=y}
N 1080 0 1040 0 {lab=enb}
C {lab_pin.sym} 1040 0 0 1 {name=l3_G lab=enb}
N 1120 -30 1160 -30 {lab=VDD}
C {lab_pin.sym} 1160 -30 0 0 {name=l3_S lab=VDD}
N 1120 0 1160 0 {lab=VDD}
C {lab_pin.sym} 1160 0 0 0 {name=l3_B lab=VDD}
T {only VDD of drive, wins over MN1 at ss_cold} 1040 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 0 0 0 {name=MN1 W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 model=nfet_g5v0d10v5 spiceprefix=X}
N 1420 -30 1460 -30 {lab=x}
C {lab_pin.sym} 1460 -30 0 0 {name=l4_D lab=x}
N 1380 0 1340 0 {lab=y}
C {lab_pin.sym} 1340 0 0 1 {name=l4_G lab=y}
N 1420 30 1460 30 {lab=VNEG}
C {lab_pin.sym} 1460 30 0 0 {name=l4_S lab=VNEG}
N 1420 0 1460 0 {lab=VNEG}
C {lab_pin.sym} 1460 0 0 0 {name=l4_B lab=VNEG}
T {long and narrow, weak at VDD - VNEG} 1340 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 0 0 0 {name=MN2 W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 model=nfet_g5v0d10v5 spiceprefix=X}
N 1720 -30 1760 -30 {lab=y}
C {lab_pin.sym} 1760 -30 0 0 {name=l5_D lab=y}
N 1680 0 1640 0 {lab=x}
C {lab_pin.sym} 1640 0 0 1 {name=l5_G lab=x}
N 1720 30 1760 30 {lab=VNEG}
C {lab_pin.sym} 1760 30 0 0 {name=l5_S lab=VNEG}
N 1720 0 1760 0 {lab=VNEG}
C {lab_pin.sym} 1760 0 0 0 {name=l5_B lab=VNEG}
T {long and narrow, weak at VDD - VNEG} 1640 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 0 0 0 {name=MPG W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 model=pfet_g5v0d10v5 spiceprefix=X}
N 2020 30 2060 30 {lab=G}
C {lab_pin.sym} 2060 30 0 0 {name=l6_D lab=G}
N 1980 0 1940 0 {lab=x}
C {lab_pin.sym} 1940 0 0 1 {name=l6_G lab=x}
N 2020 -30 2060 -30 {lab=VDD}
C {lab_pin.sym} 2060 -30 0 0 {name=l6_S lab=VDD}
N 2020 0 2060 0 {lab=VDD}
C {lab_pin.sym} 2060 0 0 0 {name=l6_B lab=VDD}
T {few kohm, fast against the gate RC} 1940 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 0 0 0 {name=MNG W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 model=nfet_g5v0d10v5 spiceprefix=X}
N 2320 -30 2360 -30 {lab=G}
C {lab_pin.sym} 2360 -30 0 0 {name=l7_D lab=G}
N 2280 0 2240 0 {lab=x}
C {lab_pin.sym} 2240 0 0 1 {name=l7_G lab=x}
N 2320 30 2360 30 {lab=VNEG}
C {lab_pin.sym} 2360 30 0 0 {name=l7_S lab=VNEG}
N 2320 0 2360 0 {lab=VNEG}
C {lab_pin.sym} 2360 0 0 0 {name=l7_B lab=VNEG}
T {few kohm, fast against the gate RC} 2240 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 300 0 0 {name=MPB W=10 L=0.5 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 model=pfet_g5v0d10v5 spiceprefix=X}
N 220 330 260 330 {lab=B}
C {lab_pin.sym} 260 330 0 0 {name=l8_D lab=B}
N 180 300 140 300 {lab=x}
C {lab_pin.sym} 140 300 0 1 {name=l8_G lab=x}
N 220 270 260 270 {lab=VSS}
C {lab_pin.sym} 260 270 0 0 {name=l8_S lab=VSS}
N 220 300 260 300 {lab=VSS}
C {lab_pin.sym} 260 300 0 0 {name=l8_B lab=VSS}
T {wide, only -VNEG of drive, n-well at VSS} 140 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 300 0 0 {name=MNB W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 model=nfet_g5v0d10v5 spiceprefix=X}
N 520 270 560 270 {lab=B}
C {lab_pin.sym} 560 270 0 0 {name=l9_D lab=B}
N 480 300 440 300 {lab=x}
C {lab_pin.sym} 440 300 0 1 {name=l9_G lab=x}
N 520 330 560 330 {lab=VNEG}
C {lab_pin.sym} 560 330 0 0 {name=l9_S lab=VNEG}
N 520 300 560 300 {lab=VNEG}
C {lab_pin.sym} 560 300 0 0 {name=l9_B lab=VNEG}
T {few kohm, fast against the body RC} 440 360 0 0 0.2 0.2 {}
