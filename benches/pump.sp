semita-switch negative rail start-up and settled value, TX mode, decoder RTL through d_cosim
.include $ROOT/spice/semita_switch.spice
.include $ROOT/spice/decoder_cosim.spice

* The decoder runs as RTL, as in the switching benches. Its gate netlist with a 5 ns step was
* clocked on both edges at ff (TX made before TERM was broken, or never made), and even so took
* about 7 minutes of CPU a run against under 2 with the RTL. The function bench keeps the gates.

* ramp the supply from zero
vdd VDD 0 pwl(0 0 200n {vdd})

* drive the 4 MHz clock with 1 ns edges through 50 ohm
vclk clk_src 0 pulse(0 {vdd} 500n 1n 1n 124n 250n)
rclk clk_src CLK 50

* hold reset for four clocks, then select TX
vrst rst_src 0 pwl(0 0 1.5u 0 1.501u {vdd})
rrst rst_src RST_N 50
vmode1 MODE1 0 0
vmode0 mode0_src 0 pwl(0 0 200n {vdd})
rmode0 mode0_src MODE0 50

* set a mid trim code
vt3 TRIM3 0 0
vt2 TRIM2 0 {vdd}
vt1 TRIM1 0 {vdd}
vt0 TRIM0 0 {vdd}

xdut ANT TX RX CLK RST_N MODE1 MODE0 TRIM3 TRIM2 TRIM1 TRIM0 VNEG VDD 0 semita_switch

* terminate the ports in 50 ohm, TX source idle
rtx TX 0 50
rant ANT 0 50
rrx RX 0 50

* add the rail load
iload 0 VNEG 0.2u

* use KLU, about twice as fast as the default solver on this netlist
.option klu

.control
set num_threads=1
* keep the default truncation tolerance, which XSPICE would drop to 1
set xtrtol=7
save v(VNEG) v(CLK) v(VDD) i(vdd) v(xdut.xcore.pump_on) v(xdut.en_txs) v(xdut.en_txh) v(xdut.en_rxs) v(xdut.en_rxh) v(xdut.en_ts)
tran 5n 80u uic

* measure start-up from the first clock edge
meas tran vdd_v find v(VDD) at=1u
let half = vdd_v/2
meas tran t_clk when v(CLK)=$&half rise=1
meas tran t_rail when v(VNEG)=-1.35 fall=1
meas tran i_start avg i(vdd) from=$&t_clk to=$&t_rail
let startup_us = (t_rail - t_clk)*1e6
let istart_ua = -i_start*1e6
print startup_us istart_ua

* read the rail when the decoder makes TX, which it holds back until the rail is ready
meas tran t_make when v(xdut.en_txs)=$&half rise=1
meas tran vneg_make_v find v(VNEG) at=$&t_make
let make_us = (t_make - t_clk)*1e6
print make_us vneg_make_v

* average the settled rail over the whole skip cycles after start-up: from the end of the
* first pump burst after the rail is up to the end of the last burst in the run
meas tran t_burst_first when v(xdut.xcore.pump_on)=$&half fall=1 td=$&t_rail
meas tran t_burst_last when v(xdut.xcore.pump_on)=$&half fall=last
let found = 0
let found = (t_burst_first gt t_rail) & (t_burst_last gt t_burst_first + 1u)
if found eq 0
  echo "error: no whole skip cycle after start-up"
  quit 1
end
meas tran vneg_v avg v(VNEG) from=$&t_burst_first to=$&t_burst_last
let cycles_window_us = (t_burst_last - t_burst_first)*1e6
print vneg_v cycles_window_us

* deepest rail over the whole run, the end of the start-up burst included
meas tran vneg_min_v min v(VNEG)

* check that the decoder holds TX at the end (pattern 10010)
let last = length(time) - 1
let pattern = 16*(v(xdut.en_txs)[last] gt half) + 8*(v(xdut.en_txh)[last] gt half) + 4*(v(xdut.en_rxs)[last] gt half) + 2*(v(xdut.en_rxh)[last] gt half) + (v(xdut.en_ts)[last] gt half)
if pattern ne 18
  echo "error: the enables end at pattern $&pattern, not TX"
  quit 1
end

* write the rail every 50 ns for the datasheet
linearize v(VNEG)
let data_time = time
let data_value = v(VNEG)
let data_stride = 10
set data_file = pump_vneg.dat
.include $ROOT/benches/plot_wave.ctl
.endc
.end
