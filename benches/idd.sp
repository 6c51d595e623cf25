semita-switch supply current, TX mode, pump and clock running
.include $ROOT/spice/semita_switch.spice
.include $ROOT/build/decoder/decoder_gates.spice

* reservoir start at the regulated rail
* Starts from the regulated rail, because the supply current is that of a settled skip cycle.
.param vneg_start = -1.50

vdd VDD 0 {vdd}

* drive the 4 MHz clock with 1 ns edges through 50 ohm
vclk clk_src 0 pulse(0 {vdd} 125n 1n 1n 124n 250n)
rclk clk_src CLK 50

* hold reset for two clocks, then select TX
vrst rst_src 0 pwl(0 0 600n 0 601n {vdd})
rrst rst_src RST_N 50
vmode1 MODE1 0 0
vmode0 mode0_src 0 {vdd}
rmode0 mode0_src MODE0 50

* set a mid trim code
vt3 TRIM3 0 0
vt2 TRIM2 0 {vdd}
vt1 TRIM1 0 {vdd}
vt0 TRIM0 0 {vdd}

xsw ANT TX RX CLK RST_N MODE1 MODE0 TRIM3 TRIM2 TRIM1 TRIM0 VNEG VDD 0 semita_switch

* terminate the ports in 50 ohm, TX source idle
rtx TX 0 50
rant ANT 0 50
rrx RX 0 50

.include $ROOT/benches/switch_start.sp

* hold the rail through the TX make, lift it just above the regulated band, and let go 25 ns
* before clock edge 12
* The make takes the rail about 90 mV up, and the burst that refills it would carry the make's
* charge into the supply reading. Let go at -1.46 V, the rail starts a burst on the next edge as
* every skip cycle does, and no burst runs into the held rail.
vmake_hold make_hold 0 pwl(0 {vneg_start} 3u {vneg_start} 3.05u -1.46)
smake_hold VNEG make_hold make_hold_ctl 0 hold_switch
vmake_hold_ctl make_hold_ctl 0 pwl(0 1 3.1u 1 3.101u 0)

* use KLU, about twice as fast as the default solver on this netlist, and gear integration
.option klu method=gear

.control
set num_threads=1
save v(VNEG) v(VDD) i(vdd) v(xsw.xcore.pump_on) v(xsw.en_txs) v(xsw.en_txh) v(xsw.en_rxs) v(xsw.en_rxh) v(xsw.en_ts)
* a failed operating point falls back to a 500 us transient one, in which the divider settles
optran 1 1 1 1u 500u 0
tran 5n 14u

* check that the decoder holds TX at the end (pattern 10010)
let last = length(time) - 1
let half = v(VDD)[last]/2
let pattern = 16*(v(xsw.en_txs)[last] gt half) + 8*(v(xsw.en_txh)[last] gt half) + 4*(v(xsw.en_rxs)[last] gt half) + 2*(v(xsw.en_rxh)[last] gt half) + (v(xsw.en_ts)[last] gt half)
if pattern ne 18
  echo "error: the enables end at pattern $&pattern, not TX"
  quit 1
end

* current over one whole skip cycle, from the first pump burst after the rail is let go and the
* skip after it
* A whole cycle in TX at tt lasts about 57 us, which the gates of the decoder make too long to run.
let burst_flag = v(xsw.xcore.pump_on)
let rail = v(VNEG)
let supply = -i(vdd)
let t_after = 3.1u
let period = 250n
let settle = 0.5u
let skip_window = 5u
.include $ROOT/benches/supply.ctl
.endc
.end
