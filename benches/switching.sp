semita-switch switching time into TX and into RX, decoder RTL through d_cosim
.include $ROOT/spice/semita_switch.spice
.include $ROOT/spice/decoder_cosim.spice

* reservoir start at the regulated rail
* Starts from the regulated rail, because the switching time is that of a macro already running.
* The rail bench settles between -1.48 and -1.50 V at every corner and supply, and the most
* negative value is the hardest on the shifter latches.
.param vneg_start = -1.50

* carriers at 0 dBm available, gated around each make edge
* The TX envelope settles more slowly than the RX one at ss, 85 C, so it is held 50 ns longer.
.param carrier_emf = 0.632
.param carrier_freq = 2.45e9
.param ramp = 10n
.param lead = 100n
.param hold_tx = 350n
.param hold_rx = 300n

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

* modes TERM TX RX TX ISO TX ISO RX TERM RX, eight clocks apart
* Each MODE edge lands 5 ns after a clock edge, the longest path through the synchroniser.
* At RX to TX MODE1 falls 5 ns after edge 22 and MODE0 rises 1 ns after edge 23, so the
* synchroniser catches the bits apart and TX is made one clock later, on edge 28.
vmode0 mode0_source 0 pwl(0 0
+ {edge(6)+4.5n} 0 {edge(6)+5.5n} {vdd}
+ {edge(14)+4.5n} {vdd} {edge(14)+5.5n} 0
+ {edge(23)+0.5n} 0 {edge(23)+1.5n} {vdd}
+ {edge(54)+4.5n} {vdd} {edge(54)+5.5n} 0)
vmode1 mode1_source 0 pwl(0 0
+ {edge(14)+4.5n} 0 {edge(14)+5.5n} {vdd}
+ {edge(22)+4.5n} {vdd} {edge(22)+5.5n} 0
+ {edge(30)+4.5n} 0 {edge(30)+5.5n} {vdd}
+ {edge(38)+4.5n} {vdd} {edge(38)+5.5n} 0
+ {edge(46)+4.5n} 0 {edge(46)+5.5n} {vdd}
+ {edge(62)+4.5n} {vdd} {edge(62)+5.5n} 0
+ {edge(70)+4.5n} 0 {edge(70)+5.5n} {vdd})
rmode0 mode0_source MODE0 50
rmode1 mode1_source MODE1 50

* mid trim code
vtrim3 TRIM3 0 0
vtrim2 TRIM2 0 {vdd}
vtrim1 TRIM1 0 {vdd}
vtrim0 TRIM0 0 {vdd}

xsw ANT TX RX CLK RST_N MODE1 MODE0 TRIM3 TRIM2 TRIM1 TRIM0 VNEG VDD 0 semita_switch

.include $ROOT/benches/switch_start.sp

* TX carrier, from 100 ns before make edges 11, 28 and 43 until the envelope has settled
vgate_tx gate_tx 0 pwl(0 0
+ {edge(11)-lead-ramp} 0 {edge(11)-lead} 1 {edge(11)+hold_tx} 1 {edge(11)+hold_tx+ramp} 0
+ {edge(28)-lead-ramp} 0 {edge(28)-lead} 1 {edge(28)+hold_tx} 1 {edge(28)+hold_tx+ramp} 0
+ {edge(43)-lead-ramp} 0 {edge(43)-lead} 1 {edge(43)+hold_tx} 1 {edge(43)+hold_tx+ramp} 0)
btx_carrier tx_source 0 v = {carrier_emf} * v(gate_tx) * sin(2*pi*{carrier_freq}*time)

* ANT carrier, the same around make edges 19, 59 and 75
vgate_ant gate_ant 0 pwl(0 0
+ {edge(19)-lead-ramp} 0 {edge(19)-lead} 1 {edge(19)+hold_rx} 1 {edge(19)+hold_rx+ramp} 0
+ {edge(59)-lead-ramp} 0 {edge(59)-lead} 1 {edge(59)+hold_rx} 1 {edge(59)+hold_rx+ramp} 0
+ {edge(75)-lead-ramp} 0 {edge(75)-lead} 1 {edge(75)+hold_rx} 1 {edge(75)+hold_rx+ramp} 0)
bant_carrier ant_source 0 v = {carrier_emf} * v(gate_ant) * sin(2*pi*{carrier_freq}*time)

* solve with KLU and gear integration
* With the trapezoidal rule the regulator's ready latch flipped at a clock edge with every input at
* rest (at tt with a 10 ns and at ff_cold with a 2 ns maximum step), and RAIL_OK fell; gear does
* not do it, moves the switching times by about 1 ns and costs about 60% more time.
.option klu method=gear

* 50 ohm ports, each source at 0 V between its bursts
rtx tx_source TX 50
rant ant_source ANT 50
rrx RX 0 50

.control
set num_threads=1

* loosen the truncation tolerance that XSPICE forces
* ngspice drops trtol to 1 for the whole circuit once an XSPICE device is present, which
* doubles the time points of each carrier burst. With 10 the switching times at tt stay
* within 2 ns of those at 1.
set xtrtol=10
save v(ANT) v(RX) v(VNEG) v(VDD) v(xsw.rail_ok)

* list the transitions, each with its MODE edge, make edge, measured port and hold
* MODE edges come 5 ns after their clock edge. RX to TX is timed from its first bit.
set transitions = ( TERM-TX TX-RX RX-TX ISO-TX ISO-RX TERM-RX )
compose mode_edge values 6 14 22 38 54 70
compose make_edge values 11 19 28 43 59 75
let mode_time = 125.5n + mode_edge*250n + 5n
let make_time = 125.5n + make_edge*250n
compose into_rx values 0 1 0 0 1 1
compose hold values 350n 300n 350n 350n 300n 300n
let lead = 100n

* carrier period in sixteen output steps
* The step between bursts may grow to 10 ns, where only the clock edges move.
let carrier = 2.45e9
let step = 1/(16*carrier)
let stop = vecmax(make_time + hold) + 50n
* a failed operating point falls back to a 500 us transient one, in which the divider settles
optran 1 1 1 1u 500u 0
tran $&step $&stop 0 10n
let vneg_end = v(VNEG)[length(time) - 1]
echo "vneg_end_v = $&vneg_end"

* check that the rail stays reported ready from the first MODE edge on
* The decoder holds TERM while RAIL_OK is low, so no transition would be made.
let rail_low = 1
let rail_low = vecmax((time ge mode_time[0]) & (v(xsw.rail_ok) lt 0.5*v(VDD)))
if rail_low ne 0
  echo "error: RAIL_OK low after the first MODE edge, no switching time measured"
else
.include $ROOT/benches/envelope.ctl
end
.endc
.end
