semita-switch function from power-up, every mode through the gate-level decoder
.include $ROOT/spice/semita_switch.spice
.include $ROOT/build/decoder/decoder_gates.spice

* tighter truncation error for the gate-level flops, and KLU
* With the default trtol, coarse steps across the clock edges upset the flops at ff, 85 C (the TX
* request was lost and the break into RX came a clock early), and the ready latch fell at ff_hot.
.option trtol=1 klu

* probe level and timing
* Each burst holds exactly 10 probe periods, and the projections below run over it alone.
.param probe_emf = 0.2
.param probe_freq = 245e6
.param burst = {10/probe_freq}
.param ramp = 20n
.param cycle = 1.75u
.param settle = 1.54u

* first probe after the rail is reported ready
* Parts at 1.62 V are ready last, about 42 us into the run at ss_cold against 30 us at tt.
.param walk = {vdd < 1.7 ? 45u : 36u}
.csparam walk = {walk}

* TX probe of mode k (TERM, TX, RX, ISO), then its ANT probe
.func tx_burst(k) {walk + k*cycle}
.func ant_burst(k) {tx_burst(k) + burst + 2*ramp}

* ramp the supply from zero
vdd VDD 0 pwl(0 0 1u {vdd})

* start the 4 MHz clock after the ramp, through 50 ohm with 1 ns edges
vclk clk_source 0 pulse(0 {vdd} 2.125u 1n 1n 124n 250n)
rclk clk_source CLK 50

* release reset between clock edges
vrst rst_source 0 pwl(0 0 1.5u 0 1.501u {vdd})
rrst rst_source RST_N 50

* modes TERM, TX, RX, ISO, seven clocks each
* MODE edges fall 65 ns ahead of a clock edge, well clear of the flops' setup window, so each
* mode is made on the fourth edge after and settles for 475 ns before its probes.
vmode0 mode0_source 0 pwl(0 0
+ {tx_burst(1)-settle} 0 {tx_burst(1)-settle+1n} {vdd}
+ {tx_burst(2)-settle} {vdd} {tx_burst(2)-settle+1n} 0
+ {tx_burst(3)-settle} 0 {tx_burst(3)-settle+1n} {vdd})
vmode1 mode1_source 0 pwl(0 0
+ {tx_burst(2)-settle} 0 {tx_burst(2)-settle+1n} {vdd})
rmode0 mode0_source MODE0 50
rmode1 mode1_source MODE1 50

* mid trim code
vtrim3 TRIM3 0 0
vtrim2 TRIM2 0 {vdd}
vtrim1 TRIM1 0 {vdd}
vtrim0 TRIM0 0 {vdd}

xsw ANT TX RX CLK RST_N MODE1 MODE0 TRIM3 TRIM2 TRIM1 TRIM0 VNEG VDD 0 semita_switch

* add the rail load
iload 0 VNEG 0.2u

* gated 245 MHz probes after each mode has settled, TX first and ANT second
vgate_tx gate_tx 0 pwl(0 0
+ {tx_burst(0)-ramp} 0 {tx_burst(0)} 1 {tx_burst(0)+burst} 1 {tx_burst(0)+burst+ramp} 0
+ {tx_burst(1)-ramp} 0 {tx_burst(1)} 1 {tx_burst(1)+burst} 1 {tx_burst(1)+burst+ramp} 0
+ {tx_burst(2)-ramp} 0 {tx_burst(2)} 1 {tx_burst(2)+burst} 1 {tx_burst(2)+burst+ramp} 0
+ {tx_burst(3)-ramp} 0 {tx_burst(3)} 1 {tx_burst(3)+burst} 1 {tx_burst(3)+burst+ramp} 0)
vgate_ant gate_ant 0 pwl(0 0
+ {ant_burst(0)-ramp} 0 {ant_burst(0)} 1 {ant_burst(0)+burst} 1 {ant_burst(0)+burst+ramp} 0
+ {ant_burst(1)-ramp} 0 {ant_burst(1)} 1 {ant_burst(1)+burst} 1 {ant_burst(1)+burst+ramp} 0
+ {ant_burst(2)-ramp} 0 {ant_burst(2)} 1 {ant_burst(2)+burst} 1 {ant_burst(2)+burst+ramp} 0
+ {ant_burst(3)-ramp} 0 {ant_burst(3)} 1 {ant_burst(3)+burst} 1 {ant_burst(3)+burst+ramp} 0)
btx_probe tx_source 0 v = {probe_emf} * v(gate_tx) * sin(2*pi*{probe_freq}*time)
bant_probe ant_source 0 v = {probe_emf} * v(gate_ant) * sin(2*pi*{probe_freq}*time)

* 50 ohm ports
rtx tx_source TX 50
rant ant_source ANT 50
rrx RX 0 50

.control
set num_threads=1
save v(ANT) v(TX) v(RX) v(tx_source) v(ant_source) v(VNEG) v(VDD) v(CLK) v(xsw.rail_ok) v(xsw.en_txs) v(xsw.en_rxs)

* list the modes, each with its TX probe burst and then its ANT probe burst
set modes = ( TERM TX RX ISO )
let probe = 245e6
let burst = 10/probe
let cycle = 1.75u
let tx_probe = walk + cycle*vector(4)
let ant_probe = tx_probe + burst + 40n
compose want_tx values 0 1 0 0
compose want_rx values 0 0 1 0
compose want_term values 1 0 0 0

* start every node at 0 V and let the step grow to 10 ns between clock edges and probes
let stop = tx_probe[3] + 2*burst + 100n
tran 0.1n $&stop 0 10n uic
let last = length(time) - 1
let half = v(VDD)[last]/2
let vneg_end = v(VNEG)[last]
echo "vneg_end_v = $&vneg_end"

* time the rail and the ready flag from the first clock edge
let t_clock = 0
let t_ready = 0
meas tran t_clock when v(CLK)=$&half rise=1
meas tran t_ready when v(xsw.rail_ok)=$&half rise=1
meas tran vneg_min_v min v(VNEG)
let ready_us = (t_ready - t_clock)/1u
echo "ready_us = $&ready_us"

* read the rail at the TX and RX make edges
let t_make_tx = 0
let t_make_rx = 0
meas tran t_make_tx when v(xsw.en_txs)=$&half rise=1
meas tran t_make_rx when v(xsw.en_rxs)=$&half rise=1
if (t_make_tx gt t_ready) & (t_make_rx gt t_make_tx)
  meas tran vneg_make_v find v(VNEG) at=$&t_make_tx
  meas tran vneg_make_v find v(VNEG) at=$&t_make_rx
else
  echo "error: TX and RX not made after the rail was ready"
end

* check that the rail is reported ready from the TERM probe on
* The decoder holds TERM while RAIL_OK is low, so the other modes would never be made.
let rail_low = 1
let rail_low = vecmax((time ge tx_probe[0]) & (v(xsw.rail_ok) lt half))
if rail_low ne 0
  echo "error: RAIL_OK low after the TERM probe, no modes_ok"
else
.include $ROOT/benches/probe.ctl
end
.endc
.end
