* semita-switch macro

.include semita_core.spice

.subckt semita_switch ANT TX RX CLK RST_N MODE1 MODE0 TRIM3 TRIM2 TRIM1 TRIM0 VNEG VDD VSS

* clock buffer for the decoder and the pump
xclkbuf CLK VSS VSS VDD VDD clk_buf sky130_fd_sc_hd__clkbuf_2

* break-before-make decoder, gate netlist or d_cosim form as included by the testbench
xdec clk_buf RST_N RST_N rail_ok MODE1 MODE0 en_txs en_txh en_rxs en_rxh en_ts VDD VSS decoder

xcore ANT TX RX en_txs en_txh en_rxs en_rxh en_ts TRIM3 TRIM2 TRIM1 TRIM0 clk_buf VNEG rail_ok VDD VSS semita_core

* estimated wire loads
cw_clk clk_buf VSS 30f
cw_txs en_txs VSS 10f
cw_txh en_txh VSS 10f
cw_rxs en_rxs VSS 10f
cw_rxh en_rxh VSS 10f
cw_ts en_ts VSS 10f
.ends semita_switch
