semita-switch small-signal RF path, TX mode, 1 to 4 GHz for the datasheet
.include $ROOT/spice/semita_core.spice

* The circuit is that of the rf_small bench. This deck is not part of the sign-off, and runs
* only from doc/plots/plots.toml.

* supplies and rail
vdd VDD 0 {vdd}
vneg VNEG 0 -1.35
vclk CLK 0 0

* TX mode enables
vtxs EN_TXS 0 {vdd}
vtxh EN_TXH 0 0
vrxs EN_RXS 0 0
vrxh EN_RXH 0 {vdd}
vts EN_TS 0 0

* mid trim code
vt3 TRIM3 0 0
vt2 TRIM2 0 {vdd}
vt1 TRIM1 0 {vdd}
vt0 TRIM0 0 {vdd}

xcore ANT TX RX EN_TXS EN_TXH EN_RXS EN_RXH EN_TS TRIM3 TRIM2 TRIM1 TRIM0 CLK VNEG RAIL_OK CLK_OK VDD 0 semita_core

* steer the shifter latches to the TX state
.nodeset v(xcore.g_txs)={vdd} v(xcore.b_txs)=0 v(xcore.g_txh)=-1.35 v(xcore.b_txh)=-1.35
.nodeset v(xcore.g_rxs)=-1.35 v(xcore.b_rxs)=-1.35 v(xcore.g_rxh)={vdd} v(xcore.b_rxh)=0
.nodeset v(xcore.g_ts)=-1.35 v(xcore.b_ts)=-1.35

* 50 ohm ports, source at TX
vsrc src 0 dc 0 ac 1
rtx src TX 50
rant ANT 0 50
rrx RX 0 50

.control
set num_threads=1

* check the bias point
op
let on_gates = real(vector(2))
let on_gates[0] = real(v(xcore.g_txs))
let on_gates[1] = real(v(xcore.g_rxh))
let off_gates = real(vector(3))
let off_gates[0] = real(v(xcore.g_txh))
let off_gates[1] = real(v(xcore.g_rxs))
let off_gates[2] = real(v(xcore.g_ts))
let on_low = minimum(on_gates)
let off_high = maximum(off_gates)
let vdd_now = real(v(VDD))
if on_low lt vdd_now - 0.1 | off_high gt -1.25
  echo "error: gate lines wrong: lowest on gate $&on_low V, highest off gate $&off_high V"
  quit 1
end

* sweep 1 to 4 GHz in 50 MHz steps
ac lin 61 1e9 4e9

* loss and isolation against the 0.5 V available into 50 ohm
let freq_ghz = real(frequency)/1e9
let il_db = -db(v(ANT)/0.5)
let iso_db = -db(v(RX)/0.5)
set wr_vecnames
set wr_singlescale
wrdata rf_sweep.dat freq_ghz il_db iso_db

* print the 2.45 GHz point for the table
meas ac il_tx_db find il_db at=2.45e9
meas ac iso_tx_rx_db find iso_db at=2.45e9
.endc
.end
