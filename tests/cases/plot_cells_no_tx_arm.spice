* The cells of bench shifter
* level_shifter
.subckt level_shifter EN G B VDD VSS VNEG
.ends
