semita-switch sleep on a stopped clock, decoder RTL through d_cosim, no carrier
.include $ROOT/spice/semita_switch.spice
.include $ROOT/spice/decoder_cosim.spice

* The decoder runs as RTL, as in the pump and switching benches: with its gate netlist the
* 160 us of wake windows would take over half an hour a run. The function bench starts the gate
* netlist from 0 V with CLK_OK low.

* start from the regulated rail in TERM, because the start from 0 V is the function bench's
.param vneg_start = -1.50

* clock edge k at the midpoint of its rising edge, and the middle of its high and low halves
.param period = 250n
.func edge(k) {125.5n + k*period}
.func mid_high(k) {edge(k) + 62.5n}
.func mid_low(k) {edge(k) + 187.5n}

* stops: TX for 1 us (high), TX until the rail decays (low), RX two edges after MODE goes to TERM
* for 100 us (high), ISO for 5 us (low); each restart is followed by a wake window
* Each stop begins and ends in the middle of a clock half, so the clock holds its level.
.param wake = 40u
.param stop1 = {mid_high(16)}
.param length1 = 1u
.param stop2 = {stop1 + length1 + wake + 125n}
.param length2 = 300u
.param stop3 = {stop2 + length2 + wake + 125n}
.param length3 = 100u
.param stop4 = {stop3 + length3 + wake + 125n}
.param length4 = 5u
.param finish = {stop4 + length4 + wake}
.csparam stop1 = {stop1}
.csparam stop2 = {stop2}
.csparam stop3 = {stop3}
.csparam stop4 = {stop4}
.csparam length1 = {length1}
.csparam length2 = {length2}
.csparam length3 = {length3}
.csparam length4 = {length4}
.csparam wake = {wake}
.csparam finish = {finish}

* supplies
vdd VDD 0 {vdd}

* 4 MHz clock through 50 ohm, 1 ns edges, held at its level in each stop
vpulse clk_pulse 0 pulse(0 {vdd} 125n 1n 1n 124n 250n)
vrun clk_run 0 pwl(0 1
+ {stop1} 1 {stop1+1n} 0 {stop1+length1} 0 {stop1+length1+1n} 1
+ {stop2} 1 {stop2+1n} 0 {stop2+length2} 0 {stop2+length2+1n} 1
+ {stop3} 1 {stop3+1n} 0 {stop3+length3} 0 {stop3+length3+1n} 1
+ {stop4} 1 {stop4+1n} 0 {stop4+length4} 0 {stop4+length4+1n} 1)
vhigh clk_high 0 pwl(0 1 {stop2-10n} 1 {stop2} 0 {stop3-10n} 0 {stop3} 1 {stop4-10n} 1 {stop4} 0)
bclk clk_source 0 v = v(clk_pulse)*v(clk_run) + {vdd}*v(clk_high)*(1 - v(clk_run))
rclk clk_source CLK 50

* reset released between clock edges
vrst rst_source 0 pwl(0 0 600n 0 601n {vdd})
rrst rst_source RST_N 50

* MODE: TX, RX during the long stop, TERM 65 ns before the edge two ahead of the third stop,
* ISO during that stop, TX during the last
vmode0 mode0_source 0 pwl(0 {vdd}
+ {stop2+10u} {vdd} {stop2+10u+1n} 0
+ {stop3+10u} 0 {stop3+10u+1n} {vdd})
vmode1 mode1_source 0 pwl(0 0
+ {stop2+10u} 0 {stop2+10u+1n} {vdd}
+ {stop3-62.5n-period-65n} {vdd} {stop3-62.5n-period-64n} 0
+ {stop3+10u} 0 {stop3+10u+1n} {vdd}
+ {stop4+1u} {vdd} {stop4+1u+1n} 0)
rmode0 mode0_source MODE0 50
rmode1 mode1_source MODE1 50

* mid trim code
vtrim3 TRIM3 0 0
vtrim2 TRIM2 0 {vdd}
vtrim1 TRIM1 0 {vdd}
vtrim0 TRIM0 0 {vdd}

xsw ANT TX RX CLK RST_N MODE1 MODE0 TRIM3 TRIM2 TRIM1 TRIM0 VNEG VDD 0 semita_switch

.include $ROOT/benches/switch_start.sp

* 50 ohm ports, and 50 uA of DC into ANT to read the termination
.param probe_v = 0.1
.param probe_ohm = 2k
.csparam probe_v = {probe_v}
.csparam probe_ohm = {probe_ohm}
vprobe ant_source 0 {probe_v}
rprobe ant_source ANT {probe_ohm}
rtx TX 0 50
rrx RX 0 50

* the specification's 0.2 uA rail load, as a resistor so that a decayed rail is never driven
* above ground
rload VNEG 0 7.5meg

* solve with KLU and gear integration, as the switching benches do for the ready latch
.option klu method=gear

.control
set num_threads=1
set xtrtol=7
save v(ANT) v(TX) v(RX) v(VNEG) v(VDD) v(CLK) i(vdd) v(xsw.rail_ok) v(xsw.clk_ok) v(xsw.en_txs) v(xsw.en_txh) v(xsw.en_rxs) v(xsw.en_rxh) v(xsw.en_ts)

* a failed operating point falls back to a 500 us transient one, in which the divider settles
optran 1 1 1 1u 500u 0
tran 5n $&finish 0 100n

* check the nodes
let count = length(time)
let ready = 0
let ready = (length(v(ANT)) eq count) & (length(v(xsw.clk_ok)) eq count) & (length(v(xsw.en_ts)) eq count)
if ready eq 0
  echo "error: a node the bench needs is missing"
  quit 1
end
let last = count - 1
let half = v(VDD)[last]/2

* enable pattern in the order txs, txh, rxs, rxh, ts
let pattern = 16*(v(xsw.en_txs) gt half) + 8*(v(xsw.en_txh) gt half) + 4*(v(xsw.en_rxs) gt half) + 2*(v(xsw.en_rxh) gt half) + (v(xsw.en_ts) gt half)

* read the termination on ANT 3 us into each stop of 3 us or more
* The probe current less the current out of both ports flows into the termination and the off
* stacks, so it reads near 50 ohm only while the termination is on.
compose stop_start values $&stop2 $&stop3 $&stop4
let term_stops = 0
let checked = 0
let k = 0
while k lt length(stop_start)
  let at = stop_start[k] + 3u
  let til = at + 100n
  meas tran ant_v avg v(ANT) from=$&at to=$&til
  meas tran tx_v avg v(TX) from=$&at to=$&til
  meas tran rx_v avg v(RX) from=$&at to=$&til
  let into_term = 0
  let into_term = (probe_v - ant_v)/probe_ohm - tx_v/50 - rx_v/50
  if into_term gt 0
    let stop_term_ohm = ant_v/into_term
  else
    let stop_term_ohm = 1e9
  end
  echo "stop_term_ohm = $&stop_term_ohm"
  let term_stops = term_stops + (stop_term_ohm lt 200)
  let checked = checked + 1
  let k = k + 1
end
if checked ne 3
  echo "error: $&checked of 3 stops read"
  quit 1
end
echo "term_stops = $&term_stops"

* average the VDD current over the last 10 us of the long stop, the rail decayed
let sleep_from = stop2 + length2 - 12u
let sleep_to = stop2 + length2 - 2u
meas tran sleep_i avg i(vdd) from=$&sleep_from to=$&sleep_to
meas tran vneg_sleep_v find v(VNEG) at=$&sleep_to
let sleep_ua = -sleep_i/1u
echo "sleep_ua = $&sleep_ua"

* time each wake from the first restart edge to the edge that makes the requested mode
* The second stop wakes into RX and the fourth into TX; each must find the rail at or below its
* ready level at the make edge and keep it there.
compose wake_start values $&stop2 $&stop4
compose wake_length values $&length2 $&length4
compose wake_port values 4 16
let k = 0
let woken = 0
while k lt length(wake_start)
  let restart = wake_start[k] + wake_length[k]
  let window_end = restart + wake
  let bit = wake_port[k]
  let made = floor(pattern/bit) - 2*floor(pattern/(2*bit))
  let t_make = 0
  meas tran t_make when made=0.5 rise=1 td=$&restart
  if t_make gt restart
    meas tran vneg_make find v(VNEG) at=$&t_make
    meas tran vneg_after max v(VNEG) from=$&t_make to=$&window_end
    let wake_us = (t_make - restart)/1u
    echo "wake_us = $&wake_us"
    echo "vneg_wake_v = $&vneg_make"
    echo "vneg_after_wake_v = $&vneg_after"
    let woken = woken + 1
  else
    echo "error: no make edge after the restart at $&restart"
  end
  let k = k + 1
end
if woken ne 2
  quit 1
end

* check the patterns at the end of the wake windows: TX after the 1 us stop, ISO after the
* third stop, TX at the end
let end_first = stop1 + length1 + wake - 100n
let end_third = stop3 + length3 + wake - 100n
let end_last = finish - 100n
compose end_time values $&end_first $&end_third $&end_last
compose end_want values 18 10 18
let k = 0
let right = 0
while k lt length(end_time)
  let at = end_time[k]
  meas tran seen find pattern at=$&at
  let right = right + (seen eq end_want[k])
  let k = k + 1
end
echo "wake_modes_ok = $&right"
.endc
.end
