semita-switch negative rail start-up and settled value, TX mode
.include $ROOT/spice/semita_switch.spice
.include $ROOT/build/decoder/decoder_gates.spice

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
save v(VNEG) v(CLK) v(VDD) i(vdd) v(xdut.en_txs) v(xdut.en_txh) v(xdut.en_rxs) v(xdut.en_rxh) v(xdut.en_ts)
tran 5n 70u uic

* measure start-up from the first clock edge
meas tran vdd_v find v(VDD) at=1u
let half = vdd_v/2
meas tran t_clk when v(CLK)=$&half rise=1
meas tran t_rail when v(VNEG)=-1.35 fall=1
meas tran i_start avg i(vdd) from=$&t_clk to=$&t_rail
let startup_us = (t_rail - t_clk)*1e6
let istart_ua = -i_start*1e6
print startup_us istart_ua

* average the settled rail over the last 40 clock periods
meas tran vneg_v avg v(VNEG) from=60u to=70u
print vneg_v

* check that the decoder holds TX at the end (pattern 10010)
let last = length(time) - 1
let pattern = 16*(v(xdut.en_txs)[last] gt 0.9) + 8*(v(xdut.en_txh)[last] gt 0.9) + 4*(v(xdut.en_rxs)[last] gt 0.9) + 2*(v(xdut.en_rxh)[last] gt 0.9) + (v(xdut.en_ts)[last] gt 0.9)
if pattern ne 18
  echo "error: the enables end at pattern $&pattern, not TX"
end
.endc
.end
