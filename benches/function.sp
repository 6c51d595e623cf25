semita-switch function, every mode through the gate-level decoder
.include $ROOT/spice/semita_switch.spice
.include $ROOT/build/decoder/decoder_gates.spice

* reservoir start at the regulated rail
* The rail bench settles between -1.48 and -1.50 V at every corner and supply, and the most
* negative value is the hardest on the shifter latches.
.param vneg_start = -1.50

* tighter truncation error for the gate-level flops
* With the default trtol, coarse steps across the clock edges upset the flops at ff, 85 C:
* the TX request was lost and the break into RX came a clock early.
.option trtol=1

* probe level and timing
* Each burst holds exactly 10 probe periods, and the projections below run over it alone.
.param probe_emf = 0.2
.param probe_freq = 245e6
.param burst = {10/probe_freq}
.param ramp = 20n
.param cycle = 1.75u
.param settle = 1.54u

* TX probe of mode k (TERM, TX, RX, ISO), then its ANT probe
.func tx_burst(k) {0.85u + k*cycle}
.func ant_burst(k) {tx_burst(k) + burst + 2*ramp}

* supplies
vdd VDD 0 {vdd}

* 4 MHz clock through 50 ohm, 1 ns edges
vclk clk_source 0 pulse(0 {vdd} 125n 1n 1n 124n 250n)
rclk clk_source CLK 50

* reset released between clock edges
vrst rst_source 0 pwl(0 0 600n 0 601n {vdd})
rrst rst_source RST_N 50

* modes TERM, TX, RX, ISO, seven clocks each
* MODE edges fall 65 ns ahead of clock edges 4, 11 and 18, well clear of the flops' setup
* window, so each mode is made on edge 8, 15 or 22 and settles for 475 ns before its probes.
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

.include $ROOT/benches/switch_start.sp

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
save v(ANT) v(TX) v(RX) v(tx_source) v(ant_source) v(VNEG) v(VDD) v(xsw.rail_ok)

* list the modes, each with its TX probe burst and then its ANT probe burst
set modes = ( TERM TX RX ISO )
let probe = 245e6
let burst = 10/probe
let cycle = 1.75u
let tx_probe = 0.85u + cycle*vector(4)
let ant_probe = tx_probe + burst + 40n
compose want_tx values 0 1 0 0
compose want_rx values 0 0 1 0
compose want_term values 1 0 0 0
let first_mode = tx_probe[1] - 1.54u

* let the step grow to 10 ns between clock edges and probes
let stop = tx_probe[3] + 2*burst + 100n
* a failed operating point falls back to a 500 us transient one, in which the divider settles
optran 1 1 1 1u 500u 0
tran 0.1n $&stop 0 10n
let vneg_end = v(VNEG)[length(time) - 1]
echo "vneg_end_v = $&vneg_end"

* check that the rail stays reported ready from the first MODE edge on
* The decoder holds TERM while RAIL_OK is low, so the other modes would never be made.
let rail_low = 1
let rail_low = vecmax((time ge first_mode) & (v(xsw.rail_ok) lt 0.5*v(VDD)))
if rail_low ne 0
  echo "error: RAIL_OK low after the first MODE edge, no modes_ok"
else
.include $ROOT/benches/probe.ctl
end
.endc
.end
