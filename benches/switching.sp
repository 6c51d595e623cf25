semita-switch switching time, decoder RTL through d_cosim
.include $ROOT/spice/semita_switch.spice
.include $ROOT/spice/decoder_cosim.spice

* reservoir start at the settled pump rail of this supply
* The pump bench settles at -1.57 (ss_cold), -1.50 (ss_hot), -1.63 (tt), -1.73 (ff_cold) and
* -1.57 V (ff_hot) with its 0.2 uA load. A deck sees the supply but not the temperature, so
* each supply takes its most negative value less 10 mV, the rail that is hardest on the
* shifter latches.
.param vneg_start = {vdd < 1.7 ? -1.58 : (vdd < 1.9 ? -1.64 : -1.74)}

* carrier at 0 dBm available, gated around each make edge
.param carrier_emf = 0.632
.param carrier_freq = 2.45e9
.param ramp = 10n
.param lead = 100n
.param hold = 600n

* clock edge number k, at the midpoint of the source's rising edge
.func edge(k) {125.5n + k*250n}

* supplies
vdd VDD 0 {vdd}

* 4 MHz clock through 50 ohm, 1 ns edges
vclk clk_source 0 pulse(0 {vdd} 125n 1n 1n 124n 250n)
rclk clk_source CLK 50

* reset released between clock edges
vrst rst_source 0 pwl(0 0 600n 0 601n {vdd})
rrst rst_source RST_N 50

* modes TERM TX RX TX ISO TX TERM RX ISO RX, ten clocks apart
* Each MODE edge lands 5 ns after a clock edge, the longest path through the synchroniser.
* At TX to RX (edge 16) MODE0 falls 1 ns before the clock edge and MODE1 rises 1 ns after it,
* so the two bits are caught on different edges.
vmode0 mode0_source 0 pwl(0 0
+ {edge(6)+4.5n} 0 {edge(6)+5.5n} {vdd}
+ {edge(16)-1.5n} {vdd} {edge(16)-0.5n} 0
+ {edge(26)+4.5n} 0 {edge(26)+5.5n} {vdd}
+ {edge(56)+4.5n} {vdd} {edge(56)+5.5n} 0
+ {edge(76)+4.5n} 0 {edge(76)+5.5n} {vdd}
+ {edge(86)+4.5n} {vdd} {edge(86)+5.5n} 0)
vmode1 mode1_source 0 pwl(0 0
+ {edge(16)+0.5n} 0 {edge(16)+1.5n} {vdd}
+ {edge(26)+4.5n} {vdd} {edge(26)+5.5n} 0
+ {edge(36)+4.5n} 0 {edge(36)+5.5n} {vdd}
+ {edge(46)+4.5n} {vdd} {edge(46)+5.5n} 0
+ {edge(66)+4.5n} 0 {edge(66)+5.5n} {vdd})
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

* carrier gates, from 100 ns before each make edge (four clocks after the MODE edge)
* TX is driven for the transitions into TX (make edges 10, 30, 50) and ANT for those into RX
* (make edges 20, 70, 90).
vgate_tx gate_tx 0 pwl(0 0
+ {edge(10)-lead-ramp} 0 {edge(10)-lead} 1 {edge(10)+hold} 1 {edge(10)+hold+ramp} 0
+ {edge(30)-lead-ramp} 0 {edge(30)-lead} 1 {edge(30)+hold} 1 {edge(30)+hold+ramp} 0
+ {edge(50)-lead-ramp} 0 {edge(50)-lead} 1 {edge(50)+hold} 1 {edge(50)+hold+ramp} 0)
vgate_ant gate_ant 0 pwl(0 0
+ {edge(20)-lead-ramp} 0 {edge(20)-lead} 1 {edge(20)+hold} 1 {edge(20)+hold+ramp} 0
+ {edge(70)-lead-ramp} 0 {edge(70)-lead} 1 {edge(70)+hold} 1 {edge(70)+hold+ramp} 0
+ {edge(90)-lead-ramp} 0 {edge(90)-lead} 1 {edge(90)+hold} 1 {edge(90)+hold+ramp} 0)
btx_carrier tx_source 0 v = {carrier_emf} * v(gate_tx) * sin(2*pi*{carrier_freq}*time)
bant_carrier ant_source 0 v = {carrier_emf} * v(gate_ant) * sin(2*pi*{carrier_freq}*time)

* hold the time step near 25 ps while the carrier runs
* The breakpoints of these idle pulse trains do it, and the step grows again between bursts.
.param quarter = {1/(4*carrier_freq)}
.param pulses = {floor((lead+hold+2*ramp)/(4*quarter))+1}
vstep10 step10 0 pulse(0 1 {edge(10)-lead-ramp} {quarter} {quarter} {quarter} {4*quarter} {pulses})
vstep20 step20 0 pulse(0 1 {edge(20)-lead-ramp} {quarter} {quarter} {quarter} {4*quarter} {pulses})
vstep30 step30 0 pulse(0 1 {edge(30)-lead-ramp} {quarter} {quarter} {quarter} {4*quarter} {pulses})
vstep50 step50 0 pulse(0 1 {edge(50)-lead-ramp} {quarter} {quarter} {quarter} {4*quarter} {pulses})
vstep70 step70 0 pulse(0 1 {edge(70)-lead-ramp} {quarter} {quarter} {quarter} {4*quarter} {pulses})
vstep90 step90 0 pulse(0 1 {edge(90)-lead-ramp} {quarter} {quarter} {quarter} {4*quarter} {pulses})

* solve with KLU
.option klu

* 50 ohm ports
rtx tx_source TX 50
rant ant_source ANT 50
rrx RX 0 50

.control
set num_threads=1
save v(ANT) v(RX) v(VNEG)

* list the transitions into TX or RX, each with its MODE edge, make edge and measured port
* MODE edges come 5 ns after their clock edge, except at TX to RX (edge 16), which is timed
* from its first bit, 1 ns before the clock edge.
set transitions = ( TERM-TX TX-RX RX-TX ISO-TX TERM-RX ISO-RX )
compose mode_edge values 6 16 26 46 66 86
let mode_offset = 0*vector(6) + 5n
let mode_offset[1] = -1n
let mode_time = 125.5n + mode_edge*250n + mode_offset
let make_time = 125.5n + (mode_edge + 4)*250n
compose into_rx values 0 1 0 0 1 1
let lead = 100n
let hold = 600n

* carrier period in sixteen output steps
let carrier = 2.45e9
let step = 1/(16*carrier)
let stop = 125.5n + 90*250n + 600n + 50n
tran $&step $&stop 0 2n
let vneg_end = v(VNEG)[length(time) - 1]
echo "vneg_end_v = $&vneg_end"

.include $ROOT/benches/envelope.ctl
.endc
.end
