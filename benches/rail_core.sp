* semita-switch rail benches: semita_core with its five shifters and arms, DC ports, no carrier,
* 0.2 uA added on VNEG, the reservoir started near the target, one TERM to TX step
* The including deck sets break_edge, the clock edge of the break.

* reservoir start above the regulated band, so that a pump burst comes first
* Starts near the regulated rail, because the skip cycles and the step are read once settled.
.param vneg_start = -1.47

* clock edge number k, at the midpoint of the source's rising edge
.func edge(k) {125.5n + k*250n}

* supplies
vdd VDD 0 {vdd}

* 4 MHz clock through 50 ohm, 1 ns edges
vclk clk_source 0 pulse(0 {vdd} 125n 1n 1n 124n 250n)
rclk clk_source CLK 50

* enables: TERM, then break to ISO at edge break_edge (set by the deck) and make TX three clocks
* later. Each edge comes 5 ns after a clock edge, as from the decoder's flops.
vtxs txs_source 0 pwl(0 0 {edge(break_edge+3)+5n} 0 {edge(break_edge+3)+6n} {vdd})
vtxh txh_source 0 pwl(0 {vdd} {edge(break_edge+3)+5n} {vdd} {edge(break_edge+3)+6n} 0)
vrxs EN_RXS 0 0
vrxh EN_RXH 0 {vdd}
vts ts_source 0 pwl(0 {vdd} {edge(break_edge)+5n} {vdd} {edge(break_edge)+6n} 0)
rtxs txs_source EN_TXS 50
rtxh txh_source EN_TXH 50
rts ts_source EN_TS 50

* mid trim code
vt3 TRIM3 0 0
vt2 TRIM2 0 {vdd}
vt1 TRIM1 0 {vdd}
vt0 TRIM0 0 {vdd}

xcore ANT TX RX EN_TXS EN_TXH EN_RXS EN_RXH EN_TS TRIM3 TRIM2 TRIM1 TRIM0 CLK VNEG RAIL_OK CLK_OK VDD 0 semita_core

* DC ports and the added rail load
rtx TX 0 50
rant ANT 0 50
rrx RX 0 50
iload 0 VNEG 0.2u

.include $ROOT/benches/rail_hold.sp

* steer the shifter latches to TERM and the regulator to its ready state
.include $ROOT/benches/core_start.sp

.option klu
