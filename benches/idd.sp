semita-switch supply current, TX mode, pump and clock running
.include $ROOT/spice/semita_switch.spice
.include $ROOT/build/decoder/decoder_gates.spice

vdd VDD 0 {vdd}

* drive the 4 MHz clock with 1 ns edges through 50 ohm
vclk clk_src 0 pulse(0 {vdd} 500n 1n 1n 124n 250n)
rclk clk_src CLK 50

* hold reset for four clocks, then select TX
vrst rst_src 0 pwl(0 0 1.5u 0 1.501u {vdd})
rrst rst_src RST_N 50
vmode1 MODE1 0 0
vmode0 mode0_src 0 {vdd}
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

* start the reservoir near its settled value at tt
* The run starts from uic, because an operating point with the reservoir held
* by .ic can land in a false state that drives mA into VNEG.
.ic v(VNEG)={-0.909*vdd}

* use KLU, about twice as fast as the default solver on this netlist
.option klu

.control
set num_threads=1
save v(VNEG) i(vdd) v(xdut.en_txs) v(xdut.en_txh) v(xdut.en_rxs) v(xdut.en_rxh) v(xdut.en_ts)
tran 5n 30u uic

* average the supply current over the last 40 clock periods
meas tran i_vdd avg i(vdd) from=20u to=30u
let idd_ua = -i_vdd*1e6
print idd_ua

* check that the decoder holds TX at the end (pattern 10010)
let last = length(time) - 1
let pattern = 16*(v(xdut.en_txs)[last] gt 0.9) + 8*(v(xdut.en_txh)[last] gt 0.9) + 4*(v(xdut.en_rxs)[last] gt 0.9) + 2*(v(xdut.en_rxh)[last] gt 0.9) + (v(xdut.en_ts)[last] gt 0.9)
if pattern ne 18
  echo "error: the enables end at pattern $&pattern, not TX"
end
.endc
.end
