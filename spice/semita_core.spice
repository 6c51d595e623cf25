* semita-switch core

.subckt semita_core ANT TX RX EN_TXS EN_TXH EN_RXS EN_RXH EN_TS TRIM3 TRIM2 TRIM1 TRIM0 CLK VNEG RAIL_OK VDD VSS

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
xreg CLK VNEG pump_on RAIL_OK clk_ok VDD VSS rail_regulator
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
.ends semita_core
