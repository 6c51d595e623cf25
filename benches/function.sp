semita-switch function, every mode through the gate-level decoder
.include $ROOT/spice/semita_switch.spice
.include $ROOT/build/decoder/decoder_gates.spice

* reservoir start at the settled pump rail of this supply
* The pump bench settles at -1.57 (ss_cold), -1.50 (ss_hot), -1.63 (tt), -1.73 (ff_cold) and
* -1.57 V (ff_hot) with its 0.2 uA load. A deck sees the supply but not the temperature, so
* each supply takes its most negative value less 10 mV, the rail that is hardest on the
* shifter latches.
.param vneg_start = {vdd < 1.7 ? -1.58 : (vdd < 1.9 ? -1.64 : -1.74)}

* tighter truncation error for the gate-level flops
* With the default trtol a clock edge that falls inside one coarse step can clock the
* synchroniser twice (seen at ff, 85 C), so every mode is reached a clock early or not at all.
.option trtol=1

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

* list the modes, each with its TX probe burst and then its ANT probe burst
set modes = ( TERM TX RX ISO )
let first = 1u
let cycle = 3u
let burst = 200n
let tx_probe = first + cycle*vector(4) + 2u
let ant_probe = tx_probe + burst + 40n
compose want_tx values 0 1 0 0
compose want_rx values 0 0 1 0
compose want_term values 1 0 0 0
let probe = 245e6

let stop = first + 4*cycle
tran 0.1n $&stop 0 2n
let vneg_end = v(VNEG)[length(time) - 1]
echo "vneg_end_v = $&vneg_end"

.include $ROOT/benches/probe.ctl
.endc
.end
