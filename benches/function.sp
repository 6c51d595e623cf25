semita-switch function, every mode through the gate-level decoder
.include $ROOT/spice/semita_switch.spice
.include $ROOT/build/decoder/decoder_gates.spice

* reservoir start at the settled pump rail of this supply
* Values wait for the pump bench figures and are placeholders until then.
.param vneg_start = {vdd < 1.7 ? -1.55 : -1.65}

* probe level and timing
.param probe_emf = 0.2
.param probe_freq = 245e6
.param burst = 200n
.param ramp = 20n
.param cycle = 3u
.param first_mode = 1u
.param probe_start = 2u

* supplies
vdd VDD 0 {vdd}

* 4 MHz clock through 50 ohm, 1 ns edges
vclk clk_source 0 pulse(0 {vdd} 125n 1n 1n 124n 250n)
rclk clk_source CLK 50

* reset released between clock edges
vrst rst_source 0 pwl(0 0 600n 0 601n {vdd})
rrst rst_source RST_N 50

* modes TERM, TX, RX, ISO, one cycle each
* Edges fall 65 ns ahead of a rising clock edge, well clear of the flops' setup window.
vmode0 mode0_source 0 pwl(0 0
+ {first_mode+cycle+60n} 0 {first_mode+cycle+61n} {vdd}
+ {first_mode+2*cycle+60n} {vdd} {first_mode+2*cycle+61n} 0
+ {first_mode+3*cycle+60n} 0 {first_mode+3*cycle+61n} {vdd})
vmode1 mode1_source 0 pwl(0 0
+ {first_mode+2*cycle+60n} 0 {first_mode+2*cycle+61n} {vdd})
rmode0 mode0_source MODE0 50
rmode1 mode1_source MODE1 50

* mid trim code
vtrim3 TRIM3 0 0
vtrim2 TRIM2 0 {vdd}
vtrim1 TRIM1 0 {vdd}
vtrim0 TRIM0 0 {vdd}

xsw ANT TX RX CLK RST_N MODE1 MODE0 TRIM3 TRIM2 TRIM1 TRIM0 VNEG VDD 0 semita_switch

* start the reservoir and steer the shifter latches to TERM
.ic v(VNEG)={vneg_start}
.nodeset v(xsw.xcore.g_txs)={vneg_start} v(xsw.xcore.b_txs)={vneg_start}
.nodeset v(xsw.xcore.g_txh)={vdd} v(xsw.xcore.b_txh)=0
.nodeset v(xsw.xcore.g_rxs)={vneg_start} v(xsw.xcore.b_rxs)={vneg_start}
.nodeset v(xsw.xcore.g_rxh)={vdd} v(xsw.xcore.b_rxh)=0
.nodeset v(xsw.xcore.g_ts)={vdd} v(xsw.xcore.b_ts)=0

* gated 245 MHz probes after each mode has settled
* The TX probe runs first and the ANT probe second. A burst holds exactly 49 carrier periods
* and the projections below run over it alone.
vgate_tx gate_tx 0 pwl(0 0
+ {first_mode+probe_start-ramp} 0 {first_mode+probe_start} 1 {first_mode+probe_start+burst} 1 {first_mode+probe_start+burst+ramp} 0
+ {first_mode+cycle+probe_start-ramp} 0 {first_mode+cycle+probe_start} 1 {first_mode+cycle+probe_start+burst} 1 {first_mode+cycle+probe_start+burst+ramp} 0
+ {first_mode+2*cycle+probe_start-ramp} 0 {first_mode+2*cycle+probe_start} 1 {first_mode+2*cycle+probe_start+burst} 1 {first_mode+2*cycle+probe_start+burst+ramp} 0
+ {first_mode+3*cycle+probe_start-ramp} 0 {first_mode+3*cycle+probe_start} 1 {first_mode+3*cycle+probe_start+burst} 1 {first_mode+3*cycle+probe_start+burst+ramp} 0)
vgate_ant gate_ant 0 pwl(0 0
+ {first_mode+probe_start+burst+ramp} 0 {first_mode+probe_start+burst+2*ramp} 1 {first_mode+probe_start+2*burst+2*ramp} 1 {first_mode+probe_start+2*burst+3*ramp} 0
+ {first_mode+cycle+probe_start+burst+ramp} 0 {first_mode+cycle+probe_start+burst+2*ramp} 1 {first_mode+cycle+probe_start+2*burst+2*ramp} 1 {first_mode+cycle+probe_start+2*burst+3*ramp} 0
+ {first_mode+2*cycle+probe_start+burst+ramp} 0 {first_mode+2*cycle+probe_start+burst+2*ramp} 1 {first_mode+2*cycle+probe_start+2*burst+2*ramp} 1 {first_mode+2*cycle+probe_start+2*burst+3*ramp} 0
+ {first_mode+3*cycle+probe_start+burst+ramp} 0 {first_mode+3*cycle+probe_start+burst+2*ramp} 1 {first_mode+3*cycle+probe_start+2*burst+2*ramp} 1 {first_mode+3*cycle+probe_start+2*burst+3*ramp} 0)
btx_probe tx_source 0 v = {probe_emf} * v(gate_tx) * sin(2*pi*{probe_freq}*time)
bant_probe ant_source 0 v = {probe_emf} * v(gate_ant) * sin(2*pi*{probe_freq}*time)

* hold the time step near an eighth of a probe period during the bursts
* The breakpoints of these idle pulse trains do it, and the step grows again between bursts.
.param quarter = {1/(8*probe_freq)}
.param pulses = {floor((2*burst+4*ramp)*2*probe_freq)+1}
vstep_term step_term 0 pulse(0 1 {first_mode+probe_start-ramp} {quarter} {quarter} {quarter} {4*quarter} {pulses})
vstep_tx step_tx 0 pulse(0 1 {first_mode+cycle+probe_start-ramp} {quarter} {quarter} {quarter} {4*quarter} {pulses})
vstep_rx step_rx 0 pulse(0 1 {first_mode+2*cycle+probe_start-ramp} {quarter} {quarter} {quarter} {4*quarter} {pulses})
vstep_iso step_iso 0 pulse(0 1 {first_mode+3*cycle+probe_start-ramp} {quarter} {quarter} {quarter} {4*quarter} {pulses})

* 50 ohm ports
rtx tx_source TX 50
rant ant_source ANT 50
rrx RX 0 50

.control
set num_threads=1
save v(ANT) v(TX) v(RX) v(tx_source) v(ant_source) v(VNEG)

let first = 1u
let cycle = 3u
let burst = 200n
let stop = first + 4*cycle
tran 0.1n $&stop 0 2n

* project each node onto the probe phase over whole bursts
* A node's phasor is a + jb for the wave a sin(wt) + b cos(wt).
let w = 2*pi*245e6
let sin_ant = v(ANT)*sin(w*time)
let cos_ant = v(ANT)*cos(w*time)
let sin_tx = v(TX)*sin(w*time)
let cos_tx = v(TX)*cos(w*time)
let sin_rx = v(RX)*sin(w*time)
let cos_rx = v(RX)*cos(w*time)
let sin_tx_source = v(tx_source)*sin(w*time)
let cos_tx_source = v(tx_source)*cos(w*time)
let sin_ant_source = v(ant_source)*sin(w*time)
let cos_ant_source = v(ant_source)*cos(w*time)

let on_gain = 0.7
let off_gain = 0.1
let term_limit = 200
let modes_ok = 0
let mode = 0
foreach name TERM TX RX ISO
  let start = first + mode*cycle + 2u
  let middle = start + burst
  let second = middle + 40n
  let finish = second + burst

  * TX probe: TX to ANT, and TX to RX for reading
  meas tran src_a integ sin_tx_source from=$&start to=$&middle
  meas tran src_b integ cos_tx_source from=$&start to=$&middle
  meas tran ant_a integ sin_ant from=$&start to=$&middle
  meas tran ant_b integ cos_ant from=$&start to=$&middle
  meas tran rx_a integ sin_rx from=$&start to=$&middle
  meas tran rx_b integ cos_rx from=$&start to=$&middle
  let available = sqrt(src_a^2 + src_b^2)/2
  let tx_ant = sqrt(ant_a^2 + ant_b^2)/available
  let tx_rx = sqrt(rx_a^2 + rx_b^2)/available

  * ANT probe: ANT to RX, and the load on ANT besides the two ports
  meas tran src_a integ sin_ant_source from=$&second to=$&finish
  meas tran src_b integ cos_ant_source from=$&second to=$&finish
  meas tran ant_a integ sin_ant from=$&second to=$&finish
  meas tran ant_b integ cos_ant from=$&second to=$&finish
  meas tran tx_a integ sin_tx from=$&second to=$&finish
  meas tran tx_b integ cos_tx from=$&second to=$&finish
  meas tran rx_a integ sin_rx from=$&second to=$&finish
  meas tran rx_b integ cos_rx from=$&second to=$&finish
  let available = sqrt(src_a^2 + src_b^2)/2
  let ant_rx = sqrt(rx_a^2 + rx_b^2)/available

  * current into ANT less the currents out of the TX and RX ports
  * What is left flows into the termination and the off stacks, so it reads near 50 ohm
  * only while the termination is on. The common factor 2/burst of the integrals cancels.
  let rest_a = (src_a - ant_a - tx_a - rx_a)/50
  let rest_b = (src_b - ant_b - tx_b - rx_b)/50
  let term_ohm = sqrt(ant_a^2 + ant_b^2)/sqrt(rest_a^2 + rest_b^2)

  * expected paths of the mode
  let want_tx = mode eq 1
  let want_rx = mode eq 2
  let want_term = mode eq 0
  let tx_right = want_tx ? tx_ant gt on_gain : tx_ant lt off_gain
  let rx_right = want_rx ? ant_rx gt on_gain : ant_rx lt off_gain
  let term_right = want_term ? term_ohm lt term_limit : term_ohm gt term_limit
  let right = tx_right & rx_right & term_right
  let modes_ok = modes_ok + right

  let tx_ant_db = db(tx_ant)
  let ant_rx_db = db(ant_rx)
  let tx_rx_db = db(tx_rx)
  echo "mode $name, paths right: $&right"
  echo "tx_ant_db = $&tx_ant_db"
  echo "ant_rx_db = $&ant_rx_db"
  echo "tx_rx_db = $&tx_rx_db"
  echo "term_ohm = $&term_ohm"
  let mode = mode + 1
end

let vneg_end = v(VNEG)[length(time) - 1]
echo "vneg_end_v = $&vneg_end"
echo "modes_ok = $&modes_ok"
.endc
.end
