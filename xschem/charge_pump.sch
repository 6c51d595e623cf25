v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Negative charge pump} 0 -300 0 0 0.6 0.6 {}
T {Core and body-switch NMOS sit in p-wells inside one deep n-well tied to VDD.} 0 -240 0 0 0.3 0.3 {}
T {Each p-well follows the lower of its top plate and VNEG, each n-well the higher of its top plate and VSS,} 0 -210 0 0 0.3 0.3 {}
T {so no drain junction forward-biases while VNEG is still near 0 V.} 0 -180 0 0 0.3 0.3 {}
T {The NOR latch takes its feedback before the drivers to keep the gap short, because in the gap} 0 -150 0 0 0.3 0.3 {}
T {both top plates are pulled toward VSS through the precharge switches.} 0 -120 0 0 0.3 0.3 {}
T {EN is caught while CLK is low and gates whole CLK pulses. With EN low, ph2 stays high and ph1 low,} 0 -90 0 0 0.3 0.3 {}
T {so the bottom plates hold and no charge moves. The regulator changes EN just after a rising edge, when the latch is closed.} 0 -60 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=CLK}
C {ipin.sym} -400 40 0 0 {name=p2 lab=EN}
C {iopin.sym} -400 80 0 0 {name=p3 lab=VNEG}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPCK W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 model=pfet_01v8 spiceprefix=X}
N 220 30 260 30 {lab=gclk}
C {lab_pin.sym} 260 30 0 0 {name=l0_D lab=gclk}
N 180 0 140 0 {lab=clkb}
C {lab_pin.sym} 140 0 0 1 {name=l0_G lab=clkb}
N 220 -30 260 -30 {lab=VDD}
C {lab_pin.sym} 260 -30 0 0 {name=l0_S lab=VDD}
N 220 0 260 0 {lab=VDD}
C {lab_pin.sym} 260 0 0 0 {name=l0_B lab=VDD}
T {gated clock, minimum} 140 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MNCK W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 model=nfet_01v8 spiceprefix=X}
N 520 -30 560 -30 {lab=gclk}
C {lab_pin.sym} 560 -30 0 0 {name=l1_D lab=gclk}
N 480 0 440 0 {lab=clkb}
C {lab_pin.sym} 440 0 0 1 {name=l1_G lab=clkb}
N 520 30 560 30 {lab=VSS}
C {lab_pin.sym} 560 30 0 0 {name=l1_S lab=VSS}
N 520 0 560 0 {lab=VSS}
C {lab_pin.sym} 560 0 0 0 {name=l1_B lab=VSS}
T {gated clock, minimum} 440 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPA1 W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 model=pfet_01v8 spiceprefix=X}
N 820 30 860 30 {lab=nor_1}
C {lab_pin.sym} 860 30 0 0 {name=l2_D lab=nor_1}
N 780 0 740 0 {lab=clkb}
C {lab_pin.sym} 740 0 0 1 {name=l2_G lab=clkb}
N 820 -30 860 -30 {lab=VDD}
C {lab_pin.sym} 860 -30 0 0 {name=l2_S lab=VDD}
N 820 0 860 0 {lab=VDD}
C {lab_pin.sym} 860 0 0 0 {name=l2_B lab=VDD}
T {non-overlap, minimum} 740 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=MPB1 W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 model=pfet_01v8 spiceprefix=X}
N 1120 30 1160 30 {lab=ph1}
C {lab_pin.sym} 1160 30 0 0 {name=l3_D lab=ph1}
N 1080 0 1040 0 {lab=ph2}
C {lab_pin.sym} 1040 0 0 1 {name=l3_G lab=ph2}
N 1120 -30 1160 -30 {lab=nor_1}
C {lab_pin.sym} 1160 -30 0 0 {name=l3_S lab=nor_1}
N 1120 0 1160 0 {lab=VDD}
C {lab_pin.sym} 1160 0 0 0 {name=l3_B lab=VDD}
T {non-overlap, minimum} 1040 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MNA1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 model=nfet_01v8 spiceprefix=X}
N 1420 -30 1460 -30 {lab=ph1}
C {lab_pin.sym} 1460 -30 0 0 {name=l4_D lab=ph1}
N 1380 0 1340 0 {lab=clkb}
C {lab_pin.sym} 1340 0 0 1 {name=l4_G lab=clkb}
N 1420 30 1460 30 {lab=VSS}
C {lab_pin.sym} 1460 30 0 0 {name=l4_S lab=VSS}
N 1420 0 1460 0 {lab=VSS}
C {lab_pin.sym} 1460 0 0 0 {name=l4_B lab=VSS}
T {non-overlap, minimum} 1340 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=MNB1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 model=nfet_01v8 spiceprefix=X}
N 1720 -30 1760 -30 {lab=ph1}
C {lab_pin.sym} 1760 -30 0 0 {name=l5_D lab=ph1}
N 1680 0 1640 0 {lab=ph2}
C {lab_pin.sym} 1640 0 0 1 {name=l5_G lab=ph2}
N 1720 30 1760 30 {lab=VSS}
C {lab_pin.sym} 1760 30 0 0 {name=l5_S lab=VSS}
N 1720 0 1760 0 {lab=VSS}
C {lab_pin.sym} 1760 0 0 0 {name=l5_B lab=VSS}
T {non-overlap, minimum} 1640 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MPA2 W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 model=pfet_01v8 spiceprefix=X}
N 2020 30 2060 30 {lab=nor_2}
C {lab_pin.sym} 2060 30 0 0 {name=l6_D lab=nor_2}
N 1980 0 1940 0 {lab=gclk}
C {lab_pin.sym} 1940 0 0 1 {name=l6_G lab=gclk}
N 2020 -30 2060 -30 {lab=VDD}
C {lab_pin.sym} 2060 -30 0 0 {name=l6_S lab=VDD}
N 2020 0 2060 0 {lab=VDD}
C {lab_pin.sym} 2060 0 0 0 {name=l6_B lab=VDD}
T {non-overlap, minimum} 1940 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 0 0 0 {name=MPB2 W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 model=pfet_01v8 spiceprefix=X}
N 2320 30 2360 30 {lab=ph2}
C {lab_pin.sym} 2360 30 0 0 {name=l7_D lab=ph2}
N 2280 0 2240 0 {lab=ph1}
C {lab_pin.sym} 2240 0 0 1 {name=l7_G lab=ph1}
N 2320 -30 2360 -30 {lab=nor_2}
C {lab_pin.sym} 2360 -30 0 0 {name=l7_S lab=nor_2}
N 2320 0 2360 0 {lab=VDD}
C {lab_pin.sym} 2360 0 0 0 {name=l7_B lab=VDD}
T {non-overlap, minimum} 2240 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MNA2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 model=nfet_01v8 spiceprefix=X}
N 220 270 260 270 {lab=ph2}
C {lab_pin.sym} 260 270 0 0 {name=l8_D lab=ph2}
N 180 300 140 300 {lab=gclk}
C {lab_pin.sym} 140 300 0 1 {name=l8_G lab=gclk}
N 220 330 260 330 {lab=VSS}
C {lab_pin.sym} 260 330 0 0 {name=l8_S lab=VSS}
N 220 300 260 300 {lab=VSS}
C {lab_pin.sym} 260 300 0 0 {name=l8_B lab=VSS}
T {non-overlap, minimum} 140 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=MNB2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 model=nfet_01v8 spiceprefix=X}
N 520 270 560 270 {lab=ph2}
C {lab_pin.sym} 560 270 0 0 {name=l9_D lab=ph2}
N 480 300 440 300 {lab=ph1}
C {lab_pin.sym} 440 300 0 1 {name=l9_G lab=ph1}
N 520 330 560 330 {lab=VSS}
C {lab_pin.sym} 560 330 0 0 {name=l9_S lab=VSS}
N 520 300 560 300 {lab=VSS}
C {lab_pin.sym} 560 300 0 0 {name=l9_B lab=VSS}
T {non-overlap, minimum} 440 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MPD1A W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 model=pfet_01v8 spiceprefix=X}
N 820 330 860 330 {lab=ph1b}
C {lab_pin.sym} 860 330 0 0 {name=l10_D lab=ph1b}
N 780 300 740 300 {lab=ph1}
C {lab_pin.sym} 740 300 0 1 {name=l10_G lab=ph1}
N 820 270 860 270 {lab=VDD}
C {lab_pin.sym} 860 270 0 0 {name=l10_S lab=VDD}
N 820 300 860 300 {lab=VDD}
C {lab_pin.sym} 860 300 0 0 {name=l10_B lab=VDD}
T {pre-driver, minimum} 740 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 300 0 0 {name=MND1A W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 model=nfet_01v8 spiceprefix=X}
N 1120 270 1160 270 {lab=ph1b}
C {lab_pin.sym} 1160 270 0 0 {name=l11_D lab=ph1b}
N 1080 300 1040 300 {lab=ph1}
C {lab_pin.sym} 1040 300 0 1 {name=l11_G lab=ph1}
N 1120 330 1160 330 {lab=VSS}
C {lab_pin.sym} 1160 330 0 0 {name=l11_S lab=VSS}
N 1120 300 1160 300 {lab=VSS}
C {lab_pin.sym} 1160 300 0 0 {name=l11_B lab=VSS}
T {pre-driver, minimum} 1040 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 300 0 0 {name=MPD1B W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 model=pfet_01v8 spiceprefix=X}
N 1420 330 1460 330 {lab=bot1}
C {lab_pin.sym} 1460 330 0 0 {name=l12_D lab=bot1}
N 1380 300 1340 300 {lab=ph1b}
C {lab_pin.sym} 1340 300 0 1 {name=l12_G lab=ph1b}
N 1420 270 1460 270 {lab=VDD}
C {lab_pin.sym} 1460 270 0 0 {name=l12_S lab=VDD}
N 1420 300 1460 300 {lab=VDD}
C {lab_pin.sym} 1460 300 0 0 {name=l12_B lab=VDD}
T {drives 2 pF in a few ns} 1340 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 300 0 0 {name=MND1B W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 model=nfet_01v8 spiceprefix=X}
N 1720 270 1760 270 {lab=bot1}
C {lab_pin.sym} 1760 270 0 0 {name=l13_D lab=bot1}
N 1680 300 1640 300 {lab=ph1b}
C {lab_pin.sym} 1640 300 0 1 {name=l13_G lab=ph1b}
N 1720 330 1760 330 {lab=VSS}
C {lab_pin.sym} 1760 330 0 0 {name=l13_S lab=VSS}
N 1720 300 1760 300 {lab=VSS}
C {lab_pin.sym} 1760 300 0 0 {name=l13_B lab=VSS}
T {drives 2 pF in a few ns} 1640 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=MPD2A W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 model=pfet_01v8 spiceprefix=X}
N 2020 330 2060 330 {lab=ph2b}
C {lab_pin.sym} 2060 330 0 0 {name=l14_D lab=ph2b}
N 1980 300 1940 300 {lab=ph2}
C {lab_pin.sym} 1940 300 0 1 {name=l14_G lab=ph2}
N 2020 270 2060 270 {lab=VDD}
C {lab_pin.sym} 2060 270 0 0 {name=l14_S lab=VDD}
N 2020 300 2060 300 {lab=VDD}
C {lab_pin.sym} 2060 300 0 0 {name=l14_B lab=VDD}
T {pre-driver, minimum} 1940 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 300 0 0 {name=MND2A W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 model=nfet_01v8 spiceprefix=X}
N 2320 270 2360 270 {lab=ph2b}
C {lab_pin.sym} 2360 270 0 0 {name=l15_D lab=ph2b}
N 2280 300 2240 300 {lab=ph2}
C {lab_pin.sym} 2240 300 0 1 {name=l15_G lab=ph2}
N 2320 330 2360 330 {lab=VSS}
C {lab_pin.sym} 2360 330 0 0 {name=l15_S lab=VSS}
N 2320 300 2360 300 {lab=VSS}
C {lab_pin.sym} 2360 300 0 0 {name=l15_B lab=VSS}
T {pre-driver, minimum} 2240 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=MPD2B W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 model=pfet_01v8 spiceprefix=X}
N 220 630 260 630 {lab=bot2}
C {lab_pin.sym} 260 630 0 0 {name=l16_D lab=bot2}
N 180 600 140 600 {lab=ph2b}
C {lab_pin.sym} 140 600 0 1 {name=l16_G lab=ph2b}
N 220 570 260 570 {lab=VDD}
C {lab_pin.sym} 260 570 0 0 {name=l16_S lab=VDD}
N 220 600 260 600 {lab=VDD}
C {lab_pin.sym} 260 600 0 0 {name=l16_B lab=VDD}
T {drives 2 pF in a few ns} 140 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 600 0 0 {name=MND2B W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 model=nfet_01v8 spiceprefix=X}
N 520 570 560 570 {lab=bot2}
C {lab_pin.sym} 560 570 0 0 {name=l17_D lab=bot2}
N 480 600 440 600 {lab=ph2b}
C {lab_pin.sym} 440 600 0 1 {name=l17_G lab=ph2b}
N 520 630 560 630 {lab=VSS}
C {lab_pin.sym} 560 630 0 0 {name=l17_S lab=VSS}
N 520 600 560 600 {lab=VSS}
C {lab_pin.sym} 560 600 0 0 {name=l17_B lab=VSS}
T {drives 2 pF in a few ns} 440 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 600 0 0 {name=MN1 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 model=nfet_g5v0d10v5 spiceprefix=X}
N 820 570 860 570 {lab=t1}
C {lab_pin.sym} 860 570 0 0 {name=l18_D lab=t1}
N 780 600 740 600 {lab=t2}
C {lab_pin.sym} 740 600 0 1 {name=l18_G lab=t2}
N 820 630 860 630 {lab=VNEG}
C {lab_pin.sym} 860 630 0 0 {name=l18_S lab=VNEG}
N 820 600 860 600 {lab=pw1}
C {lab_pin.sym} 860 600 0 0 {name=l18_B lab=pw1}
T {transfer, Ron Cfly well under half a period} 740 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 600 0 0 {name=MP1 W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 model=pfet_g5v0d10v5 spiceprefix=X}
N 1120 630 1160 630 {lab=t1}
C {lab_pin.sym} 1160 630 0 0 {name=l19_D lab=t1}
N 1080 600 1040 600 {lab=t2}
C {lab_pin.sym} 1040 600 0 1 {name=l19_G lab=t2}
N 1120 570 1160 570 {lab=VSS}
C {lab_pin.sym} 1160 570 0 0 {name=l19_S lab=VSS}
N 1120 600 1160 600 {lab=nw1}
C {lab_pin.sym} 1160 600 0 0 {name=l19_B lab=nw1}
T {precharge, Ron like the transfer switch} 1040 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 600 0 0 {name=MNS1A W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 model=nfet_g5v0d10v5 spiceprefix=X}
N 1420 570 1460 570 {lab=pw1}
C {lab_pin.sym} 1460 570 0 0 {name=l20_D lab=pw1}
N 1380 600 1340 600 {lab=t2}
C {lab_pin.sym} 1340 600 0 1 {name=l20_G lab=t2}
N 1420 630 1460 630 {lab=t1}
C {lab_pin.sym} 1460 630 0 0 {name=l20_S lab=t1}
N 1420 600 1460 600 {lab=pw1}
C {lab_pin.sym} 1460 600 0 0 {name=l20_B lab=pw1}
T {minimum, carries well charge only} 1340 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 600 0 0 {name=MNS1B W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 model=nfet_g5v0d10v5 spiceprefix=X}
N 1720 570 1760 570 {lab=pw1}
C {lab_pin.sym} 1760 570 0 0 {name=l21_D lab=pw1}
N 1680 600 1640 600 {lab=t1}
C {lab_pin.sym} 1640 600 0 1 {name=l21_G lab=t1}
N 1720 630 1760 630 {lab=VNEG}
C {lab_pin.sym} 1760 630 0 0 {name=l21_S lab=VNEG}
N 1720 600 1760 600 {lab=pw1}
C {lab_pin.sym} 1760 600 0 0 {name=l21_B lab=pw1}
T {minimum, carries well charge only} 1640 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 600 0 0 {name=MPS1A W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 model=pfet_g5v0d10v5 spiceprefix=X}
N 2020 630 2060 630 {lab=nw1}
C {lab_pin.sym} 2060 630 0 0 {name=l22_D lab=nw1}
N 1980 600 1940 600 {lab=t2}
C {lab_pin.sym} 1940 600 0 1 {name=l22_G lab=t2}
N 2020 570 2060 570 {lab=t1}
C {lab_pin.sym} 2060 570 0 0 {name=l22_S lab=t1}
N 2020 600 2060 600 {lab=nw1}
C {lab_pin.sym} 2060 600 0 0 {name=l22_B lab=nw1}
T {minimum, carries well charge only} 1940 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2300 600 0 0 {name=MPS1B W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 model=pfet_g5v0d10v5 spiceprefix=X}
N 2320 630 2360 630 {lab=nw1}
C {lab_pin.sym} 2360 630 0 0 {name=l23_D lab=nw1}
N 2280 600 2240 600 {lab=t1}
C {lab_pin.sym} 2240 600 0 1 {name=l23_G lab=t1}
N 2320 570 2360 570 {lab=VSS}
C {lab_pin.sym} 2360 570 0 0 {name=l23_S lab=VSS}
N 2320 600 2360 600 {lab=nw1}
C {lab_pin.sym} 2360 600 0 0 {name=l23_B lab=nw1}
T {minimum, carries well charge only} 2240 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/npn_05v5.sym} 200 900 0 0 {name=Q1 model=npn_05v5_W1p00L1p00 m=1 spiceprefix=X}
N 220 870 260 870 {lab=VDD}
C {lab_pin.sym} 260 870 0 0 {name=l24_c lab=VDD}
N 180 900 140 900 {lab=pw1}
C {lab_pin.sym} 140 900 0 1 {name=l24_b lab=pw1}
N 220 930 260 930 {lab=t1}
C {lab_pin.sym} 260 930 0 0 {name=l24_e lab=t1}
N 220 900 260 900 {lab=VSS}
C {lab_pin.sym} 260 900 0 0 {name=l24_s lab=VSS}
T {estimate, n+ drain, p-well, deep n-well} 140 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 900 0 0 {name=CF1 model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
N 500 870 500 850 {lab=t1}
C {lab_pin.sym} 500 850 0 1 {name=l25_c0 lab=t1}
N 500 930 500 950 {lab=bot1}
C {lab_pin.sym} 500 950 0 1 {name=l25_c1 lab=bot1}
T {1.95 pF, pump Rout about 60 kohm} 440 960 0 0 0.2 0.2 {}
C {capa.sym} 800 900 0 0 {name=CBP1 value=30f m=1}
N 800 870 800 850 {lab=bot1}
C {lab_pin.sym} 800 850 0 1 {name=l26_p lab=bot1}
N 800 930 800 950 {lab=VSS}
C {lab_pin.sym} 800 950 0 1 {name=l26_m lab=VSS}
T {estimate, m3 bottom plate to substrate} 740 960 0 0 0.2 0.2 {}
C {capa.sym} 1100 900 0 0 {name=CPW1 value=5f m=1}
N 1100 870 1100 850 {lab=pw1}
C {lab_pin.sym} 1100 850 0 1 {name=l27_p lab=pw1}
N 1100 930 1100 950 {lab=VDD}
C {lab_pin.sym} 1100 950 0 1 {name=l27_m lab=VDD}
T {estimate, p-well to deep n-well} 1040 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 900 0 0 {name=MN2 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 model=nfet_g5v0d10v5 spiceprefix=X}
N 1420 870 1460 870 {lab=t2}
C {lab_pin.sym} 1460 870 0 0 {name=l28_D lab=t2}
N 1380 900 1340 900 {lab=t1}
C {lab_pin.sym} 1340 900 0 1 {name=l28_G lab=t1}
N 1420 930 1460 930 {lab=VNEG}
C {lab_pin.sym} 1460 930 0 0 {name=l28_S lab=VNEG}
N 1420 900 1460 900 {lab=pw2}
C {lab_pin.sym} 1460 900 0 0 {name=l28_B lab=pw2}
T {transfer, Ron Cfly well under half a period} 1340 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1700 900 0 0 {name=MP2 W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 model=pfet_g5v0d10v5 spiceprefix=X}
N 1720 930 1760 930 {lab=t2}
C {lab_pin.sym} 1760 930 0 0 {name=l29_D lab=t2}
N 1680 900 1640 900 {lab=t1}
C {lab_pin.sym} 1640 900 0 1 {name=l29_G lab=t1}
N 1720 870 1760 870 {lab=VSS}
C {lab_pin.sym} 1760 870 0 0 {name=l29_S lab=VSS}
N 1720 900 1760 900 {lab=nw2}
C {lab_pin.sym} 1760 900 0 0 {name=l29_B lab=nw2}
T {precharge, Ron like the transfer switch} 1640 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 900 0 0 {name=MNS2A W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 model=nfet_g5v0d10v5 spiceprefix=X}
N 2020 870 2060 870 {lab=pw2}
C {lab_pin.sym} 2060 870 0 0 {name=l30_D lab=pw2}
N 1980 900 1940 900 {lab=t1}
C {lab_pin.sym} 1940 900 0 1 {name=l30_G lab=t1}
N 2020 930 2060 930 {lab=t2}
C {lab_pin.sym} 2060 930 0 0 {name=l30_S lab=t2}
N 2020 900 2060 900 {lab=pw2}
C {lab_pin.sym} 2060 900 0 0 {name=l30_B lab=pw2}
T {minimum, carries well charge only} 1940 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 900 0 0 {name=MNS2B W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 model=nfet_g5v0d10v5 spiceprefix=X}
N 2320 870 2360 870 {lab=pw2}
C {lab_pin.sym} 2360 870 0 0 {name=l31_D lab=pw2}
N 2280 900 2240 900 {lab=t2}
C {lab_pin.sym} 2240 900 0 1 {name=l31_G lab=t2}
N 2320 930 2360 930 {lab=VNEG}
C {lab_pin.sym} 2360 930 0 0 {name=l31_S lab=VNEG}
N 2320 900 2360 900 {lab=pw2}
C {lab_pin.sym} 2360 900 0 0 {name=l31_B lab=pw2}
T {minimum, carries well charge only} 2240 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 1200 0 0 {name=MPS2A W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 model=pfet_g5v0d10v5 spiceprefix=X}
N 220 1230 260 1230 {lab=nw2}
C {lab_pin.sym} 260 1230 0 0 {name=l32_D lab=nw2}
N 180 1200 140 1200 {lab=t1}
C {lab_pin.sym} 140 1200 0 1 {name=l32_G lab=t1}
N 220 1170 260 1170 {lab=t2}
C {lab_pin.sym} 260 1170 0 0 {name=l32_S lab=t2}
N 220 1200 260 1200 {lab=nw2}
C {lab_pin.sym} 260 1200 0 0 {name=l32_B lab=nw2}
T {minimum, carries well charge only} 140 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 1200 0 0 {name=MPS2B W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 model=pfet_g5v0d10v5 spiceprefix=X}
N 520 1230 560 1230 {lab=nw2}
C {lab_pin.sym} 560 1230 0 0 {name=l33_D lab=nw2}
N 480 1200 440 1200 {lab=t2}
C {lab_pin.sym} 440 1200 0 1 {name=l33_G lab=t2}
N 520 1170 560 1170 {lab=VSS}
C {lab_pin.sym} 560 1170 0 0 {name=l33_S lab=VSS}
N 520 1200 560 1200 {lab=nw2}
C {lab_pin.sym} 560 1200 0 0 {name=l33_B lab=nw2}
T {minimum, carries well charge only} 440 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/npn_05v5.sym} 800 1200 0 0 {name=Q2 model=npn_05v5_W1p00L1p00 m=1 spiceprefix=X}
N 820 1170 860 1170 {lab=VDD}
C {lab_pin.sym} 860 1170 0 0 {name=l34_c lab=VDD}
N 780 1200 740 1200 {lab=pw2}
C {lab_pin.sym} 740 1200 0 1 {name=l34_b lab=pw2}
N 820 1230 860 1230 {lab=t2}
C {lab_pin.sym} 860 1230 0 0 {name=l34_e lab=t2}
N 820 1200 860 1200 {lab=VSS}
C {lab_pin.sym} 860 1200 0 0 {name=l34_s lab=VSS}
T {estimate, n+ drain, p-well, deep n-well} 740 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 1200 0 0 {name=CF2 model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
N 1100 1170 1100 1150 {lab=t2}
C {lab_pin.sym} 1100 1150 0 1 {name=l35_c0 lab=t2}
N 1100 1230 1100 1250 {lab=bot2}
C {lab_pin.sym} 1100 1250 0 1 {name=l35_c1 lab=bot2}
T {1.95 pF, pump Rout about 60 kohm} 1040 1260 0 0 0.2 0.2 {}
C {capa.sym} 1400 1200 0 0 {name=CBP2 value=30f m=1}
N 1400 1170 1400 1150 {lab=bot2}
C {lab_pin.sym} 1400 1150 0 1 {name=l36_p lab=bot2}
N 1400 1230 1400 1250 {lab=VSS}
C {lab_pin.sym} 1400 1250 0 1 {name=l36_m lab=VSS}
T {estimate, m3 bottom plate to substrate} 1340 1260 0 0 0.2 0.2 {}
C {capa.sym} 1700 1200 0 0 {name=CPW2 value=5f m=1}
N 1700 1170 1700 1150 {lab=pw2}
C {lab_pin.sym} 1700 1150 0 1 {name=l37_p lab=pw2}
N 1700 1230 1700 1250 {lab=VDD}
C {lab_pin.sym} 1700 1250 0 1 {name=l37_m lab=VDD}
T {estimate, p-well to deep n-well} 1640 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1200 0 0 {name=CRES model=cap_mim_m3_1 W=30 L=30 MF=80 spiceprefix=X}
N 2000 1170 2000 1150 {lab=VNEG}
C {lab_pin.sym} 2000 1150 0 1 {name=l38_c0 lab=VNEG}
N 2000 1230 2000 1250 {lab=VSS}
C {lab_pin.sym} 2000 1250 0 1 {name=l38_c1 lab=VSS}
T {146 pF, droop under 0.1 V for one stack} 1940 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1500 0 0 {name=MPEC W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 model=pfet_01v8 spiceprefix=X}
N 220 1530 260 1530 {lab=ckn}
C {lab_pin.sym} 260 1530 0 0 {name=l100_D lab=ckn}
N 180 1500 140 1500 {lab=CLK}
C {lab_pin.sym} 140 1500 0 1 {name=l100_G lab=CLK}
N 220 1470 260 1470 {lab=VDD}
C {lab_pin.sym} 260 1470 0 0 {name=l100_S lab=VDD}
N 220 1500 260 1500 {lab=VDD}
C {lab_pin.sym} 260 1500 0 0 {name=l100_B lab=VDD}
T {latch clock, minimum} 140 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1500 0 0 {name=MNEC W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 model=nfet_01v8 spiceprefix=X}
N 520 1470 560 1470 {lab=ckn}
C {lab_pin.sym} 560 1470 0 0 {name=l101_D lab=ckn}
N 480 1500 440 1500 {lab=CLK}
C {lab_pin.sym} 440 1500 0 1 {name=l101_G lab=CLK}
N 520 1530 560 1530 {lab=VSS}
C {lab_pin.sym} 560 1530 0 0 {name=l101_S lab=VSS}
N 520 1500 560 1500 {lab=VSS}
C {lab_pin.sym} 560 1500 0 0 {name=l101_B lab=VSS}
T {latch clock, minimum} 440 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1500 0 0 {name=MNET W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 model=nfet_01v8 spiceprefix=X}
N 820 1470 860 1470 {lab=enl}
C {lab_pin.sym} 860 1470 0 0 {name=l102_D lab=enl}
N 780 1500 740 1500 {lab=ckn}
C {lab_pin.sym} 740 1500 0 1 {name=l102_G lab=ckn}
N 820 1530 860 1530 {lab=EN}
C {lab_pin.sym} 860 1530 0 0 {name=l102_S lab=EN}
N 820 1500 860 1500 {lab=VSS}
C {lab_pin.sym} 860 1500 0 0 {name=l102_B lab=VSS}
T {pass while CLK is low} 740 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1500 0 0 {name=MPET W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 model=pfet_01v8 spiceprefix=X}
N 1120 1530 1160 1530 {lab=enl}
C {lab_pin.sym} 1160 1530 0 0 {name=l103_D lab=enl}
N 1080 1500 1040 1500 {lab=CLK}
C {lab_pin.sym} 1040 1500 0 1 {name=l103_G lab=CLK}
N 1120 1470 1160 1470 {lab=EN}
C {lab_pin.sym} 1160 1470 0 0 {name=l103_S lab=EN}
N 1120 1500 1160 1500 {lab=VDD}
C {lab_pin.sym} 1160 1500 0 0 {name=l103_B lab=VDD}
T {pass while CLK is low} 1040 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1500 0 0 {name=MPEL W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 model=pfet_01v8 spiceprefix=X}
N 1420 1530 1460 1530 {lab=enlb}
C {lab_pin.sym} 1460 1530 0 0 {name=l104_D lab=enlb}
N 1380 1500 1340 1500 {lab=enl}
C {lab_pin.sym} 1340 1500 0 1 {name=l104_G lab=enl}
N 1420 1470 1460 1470 {lab=VDD}
C {lab_pin.sym} 1460 1470 0 0 {name=l104_S lab=VDD}
N 1420 1500 1460 1500 {lab=VDD}
C {lab_pin.sym} 1460 1500 0 0 {name=l104_B lab=VDD}
T {latch, minimum} 1340 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1500 0 0 {name=MNEL W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 model=nfet_01v8 spiceprefix=X}
N 1720 1470 1760 1470 {lab=enlb}
C {lab_pin.sym} 1760 1470 0 0 {name=l105_D lab=enlb}
N 1680 1500 1640 1500 {lab=enl}
C {lab_pin.sym} 1640 1500 0 1 {name=l105_G lab=enl}
N 1720 1530 1760 1530 {lab=VSS}
C {lab_pin.sym} 1760 1530 0 0 {name=l105_S lab=VSS}
N 1720 1500 1760 1500 {lab=VSS}
C {lab_pin.sym} 1760 1500 0 0 {name=l105_B lab=VSS}
T {latch, minimum} 1640 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1500 0 0 {name=MPEF W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 model=pfet_01v8 spiceprefix=X}
N 2020 1530 2060 1530 {lab=enf}
C {lab_pin.sym} 2060 1530 0 0 {name=l106_D lab=enf}
N 1980 1500 1940 1500 {lab=enlb}
C {lab_pin.sym} 1940 1500 0 1 {name=l106_G lab=enlb}
N 2020 1470 2060 1470 {lab=VDD}
C {lab_pin.sym} 2060 1470 0 0 {name=l106_S lab=VDD}
N 2020 1500 2060 1500 {lab=VDD}
C {lab_pin.sym} 2060 1500 0 0 {name=l106_B lab=VDD}
T {keeper, minimum} 1940 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1500 0 0 {name=MNEF W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 model=nfet_01v8 spiceprefix=X}
N 2320 1470 2360 1470 {lab=enf}
C {lab_pin.sym} 2360 1470 0 0 {name=l107_D lab=enf}
N 2280 1500 2240 1500 {lab=enlb}
C {lab_pin.sym} 2240 1500 0 1 {name=l107_G lab=enlb}
N 2320 1530 2360 1530 {lab=VSS}
C {lab_pin.sym} 2360 1530 0 0 {name=l107_S lab=VSS}
N 2320 1500 2360 1500 {lab=VSS}
C {lab_pin.sym} 2360 1500 0 0 {name=l107_B lab=VSS}
T {keeper, minimum} 2240 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1800 0 0 {name=MNEK W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 model=nfet_01v8 spiceprefix=X}
N 220 1770 260 1770 {lab=enl}
C {lab_pin.sym} 260 1770 0 0 {name=l108_D lab=enl}
N 180 1800 140 1800 {lab=CLK}
C {lab_pin.sym} 140 1800 0 1 {name=l108_G lab=CLK}
N 220 1830 260 1830 {lab=enf}
C {lab_pin.sym} 260 1830 0 0 {name=l108_S lab=enf}
N 220 1800 260 1800 {lab=VSS}
C {lab_pin.sym} 260 1800 0 0 {name=l108_B lab=VSS}
T {hold while CLK is high} 140 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1800 0 0 {name=MPEK W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 model=pfet_01v8 spiceprefix=X}
N 520 1830 560 1830 {lab=enl}
C {lab_pin.sym} 560 1830 0 0 {name=l109_D lab=enl}
N 480 1800 440 1800 {lab=ckn}
C {lab_pin.sym} 440 1800 0 1 {name=l109_G lab=ckn}
N 520 1770 560 1770 {lab=enf}
C {lab_pin.sym} 560 1770 0 0 {name=l109_S lab=enf}
N 520 1800 560 1800 {lab=VDD}
C {lab_pin.sym} 560 1800 0 0 {name=l109_B lab=VDD}
T {hold while CLK is high} 440 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1800 0 0 {name=MPGA W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 model=pfet_01v8 spiceprefix=X}
N 820 1830 860 1830 {lab=clkb}
C {lab_pin.sym} 860 1830 0 0 {name=l110_D lab=clkb}
N 780 1800 740 1800 {lab=CLK}
C {lab_pin.sym} 740 1800 0 1 {name=l110_G lab=CLK}
N 820 1770 860 1770 {lab=VDD}
C {lab_pin.sym} 860 1770 0 0 {name=l110_S lab=VDD}
N 820 1800 860 1800 {lab=VDD}
C {lab_pin.sym} 860 1800 0 0 {name=l110_B lab=VDD}
T {clock gate, minimum} 740 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1800 0 0 {name=MPGB W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 model=pfet_01v8 spiceprefix=X}
N 1120 1830 1160 1830 {lab=clkb}
C {lab_pin.sym} 1160 1830 0 0 {name=l111_D lab=clkb}
N 1080 1800 1040 1800 {lab=enl}
C {lab_pin.sym} 1040 1800 0 1 {name=l111_G lab=enl}
N 1120 1770 1160 1770 {lab=VDD}
C {lab_pin.sym} 1160 1770 0 0 {name=l111_S lab=VDD}
N 1120 1800 1160 1800 {lab=VDD}
C {lab_pin.sym} 1160 1800 0 0 {name=l111_B lab=VDD}
T {clock gate, minimum} 1040 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1800 0 0 {name=MNGA W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 model=nfet_01v8 spiceprefix=X}
N 1420 1770 1460 1770 {lab=clkb}
C {lab_pin.sym} 1460 1770 0 0 {name=l112_D lab=clkb}
N 1380 1800 1340 1800 {lab=CLK}
C {lab_pin.sym} 1340 1800 0 1 {name=l112_G lab=CLK}
N 1420 1830 1460 1830 {lab=ng}
C {lab_pin.sym} 1460 1830 0 0 {name=l112_S lab=ng}
N 1420 1800 1460 1800 {lab=VSS}
C {lab_pin.sym} 1460 1800 0 0 {name=l112_B lab=VSS}
T {clock gate, minimum} 1340 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1800 0 0 {name=MNGB W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 model=nfet_01v8 spiceprefix=X}
N 1720 1770 1760 1770 {lab=ng}
C {lab_pin.sym} 1760 1770 0 0 {name=l113_D lab=ng}
N 1680 1800 1640 1800 {lab=enl}
C {lab_pin.sym} 1640 1800 0 1 {name=l113_G lab=enl}
N 1720 1830 1760 1830 {lab=VSS}
C {lab_pin.sym} 1760 1830 0 0 {name=l113_S lab=VSS}
N 1720 1800 1760 1800 {lab=VSS}
C {lab_pin.sym} 1760 1800 0 0 {name=l113_B lab=VSS}
T {clock gate, minimum} 1640 1860 0 0 0.2 0.2 {}
