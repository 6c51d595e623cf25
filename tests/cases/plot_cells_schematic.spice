* The cells of bench rf_small
* tx_arm
.subckt tx_arm ANT TX GS BS GH BH VDD VSS
.ends
* rx_arm
.subckt rx_arm ANT RX GS BS GH BH VDD VSS
.ends
