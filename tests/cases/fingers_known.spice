* two devices drawn as fingers, some mirrored
.subckt pair A B G K VSS
X0 A G B K sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33 as=1.65 ps=10.33 w=10 l=0.15
X1 B G A K sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33 as=1.65 ps=10.33 w=10 l=0.15
X2 A G B K sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33 as=3.1 ps=20.62 w=10 l=0.15
X3 B G A K sky130_fd_pr__nfet_01v8 ad=3.1 pd=20.62 as=1.65 ps=10.33 w=10 l=0.15
X4 B K VSS K sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33 as=1.65 ps=10.33 w=5 l=0.15
X5 A B sky130_fd_pr__cap_mim_m3_1 l=9.8 w=9.8
Cw0 A VSS 1.1e-14
.ends
