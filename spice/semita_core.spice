* semita-switch core

.subckt semita_core ANT TX RX EN_TXS EN_TXH EN_RXS EN_RXH EN_TS TRIM3 TRIM2 TRIM1 TRIM0 CLK VNEG RAIL_OK CLK_OK VDD VSS

* arms
xtx ANT TX g_txs b_txs g_txh b_txh VDD VSS tx_arm
xrx ANT RX g_rxs b_rxs g_rxh b_rxh VDD VSS rx_arm
xterm ANT g_ts b_ts TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS term_arm

* gate and body drivers
xls_txs EN_TXS g_txs b_txs VDD VSS VNEG level_shifter
xls_txh EN_TXH g_txh b_txh VDD VSS VNEG level_shifter
xls_rxs EN_RXS g_rxs b_rxs VDD VSS VNEG level_shifter
xls_rxh EN_RXH g_rxh b_rxh VDD VSS VNEG level_shifter
xls_ts EN_TS g_ts b_ts VDD VSS VNEG level_shifter

* negative rail
xreg CLK VNEG pump_on RAIL_OK CLK_OK VDD VSS rail_regulator
xpump CLK pump_on VNEG VDD VSS charge_pump

* estimated wire loads, 200 um runs at about 0.1 fF/um
cw_g_txs g_txs VSS 20f
cw_b_txs b_txs VSS 20f
cw_g_txh g_txh VSS 20f
cw_b_txh b_txh VSS 20f
cw_g_rxs g_rxs VSS 20f
cw_b_rxs b_rxs VSS 20f
cw_g_rxh g_rxh VSS 20f
cw_b_rxh b_rxh VSS 20f
cw_g_ts g_ts VSS 20f
cw_b_ts b_ts VSS 20f
cw_vneg VNEG VSS 50f

* ANT star and pad
* The pad is assumed 60 um x 60 um in metal 5 alone, with no lower metal under it, and each arm
* reaches the star point through 80 um of 10 um metal 4, the star the pad through 60 um of 20 um
* metal 5. Values are the kit's figures to substrate (metal 5 6.32 aF/um2 and 38.85 aF/um, metal 4
* 8.42 aF/um2 and 36.68 aF/um). The wire resistance, about 0.4 ohm a branch, is left out as in the
* extraction.
cpad_ant ANT VSS 32f
cstar_tx ANT VSS 13f
cstar_rx ANT VSS 13f
cstar_term ANT VSS 13f
cstar_pad ANT VSS 14f
.ends semita_core
