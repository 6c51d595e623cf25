* semita-switch decoder, RTL through d_cosim

.subckt decoder CLK RST_N CLK_OK RAIL_OK MODE1 MODE0 EN_TXS EN_TXH EN_RXS EN_RXH EN_TS VDD VSS

* convert inputs to logic levels at one threshold
* A band between in_low and in_high reads as unknown, and Icarus takes 0 to x and x to 1 as two
* rising edges, so the clock would advance the synchroniser twice per period.
aread [CLK RST_N CLK_OK RAIL_OK MODE1 MODE0] [d_clk d_rst_n d_clk_ok d_rail_ok d_mode1 d_mode0] decoder_read
.model decoder_read adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)

* run the decoder RTL in Icarus
artl [d_clk d_rst_n d_clk_ok d_rail_ok d_mode1 d_mode0] [d_txs d_txh d_rxs d_rxh d_ts] decoder_rtl
.model decoder_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/decoder/decoder.vvp"]

* drive the enables back as voltages
adrive [d_txs d_txh d_rxs d_rxh d_ts] [a_txs a_txh a_rxs a_rxh a_ts] decoder_drive
.model decoder_drive dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=200p t_fall=200p)

* buffer through kit inverter pairs for real edges
* inv_1 matches the drive of the dfrtp_1 outputs in the gate netlist.
xtxs1 a_txs VSS VSS VDD VDD n_txs sky130_fd_sc_hd__inv_1
xtxs2 n_txs VSS VSS VDD VDD EN_TXS sky130_fd_sc_hd__inv_1
xtxh1 a_txh VSS VSS VDD VDD n_txh sky130_fd_sc_hd__inv_1
xtxh2 n_txh VSS VSS VDD VDD EN_TXH sky130_fd_sc_hd__inv_1
xrxs1 a_rxs VSS VSS VDD VDD n_rxs sky130_fd_sc_hd__inv_1
xrxs2 n_rxs VSS VSS VDD VDD EN_RXS sky130_fd_sc_hd__inv_1
xrxh1 a_rxh VSS VSS VDD VDD n_rxh sky130_fd_sc_hd__inv_1
xrxh2 n_rxh VSS VSS VDD VDD EN_RXH sky130_fd_sc_hd__inv_1
xts1 a_ts VSS VSS VDD VDD n_ts sky130_fd_sc_hd__inv_1
xts2 n_ts VSS VSS VDD VDD EN_TS sky130_fd_sc_hd__inv_1
.ends decoder
