* a finger with a garbled width
.subckt pair A B G K VSS
X0 A G B K sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33 as=1.65 ps=10.33 w=1O l=0.15
.ends
