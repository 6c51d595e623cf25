semita-switch rail regulator with the charge pump, start-up and limit cycle

* ramp both supplies from zero, the regulator on its own source
vdd VDD 0 pwl(0 0 200n {vdd})
vreg VREG 0 pwl(0 0 200n {vdd})

* drive the 4 MHz clock through 50 ohm with 1 ns edges
vclk clk_source 0 pulse(0 {vdd} 500n 1n 1n 124n 250n)
rclk clk_source CLK 50

xreg CLK VNEG PUMP_ON RAIL_OK VREG 0 rail_regulator
xpump CLK PUMP_ON VNEG VDD 0 charge_pump

* add the rail load
iload 0 VNEG 0.2u

* load RAIL_OK with one kit gate input
xok RAIL_OK 0 0 VREG VREG ok_out sky130_fd_sc_hd__inv_1

* use KLU and gear integration with a 2 ns step
* At a 5 ns step the latches sometimes resolved against their inputs (a static latch flipped at a
* clock edge, RAIL_OK rose 0.2 V early at ss and 1.98 V), which a 2 ns or 1 ns step does not.
.option klu method=gear

.control
set num_threads=1
save v(VNEG) v(CLK) v(PUMP_ON) v(RAIL_OK) v(xreg.vref) v(VREG) i(vreg)
* 130 us: the fourth burst after 35 us comes by 97 us at every corner, and by 119 us at ss with
* 1.98 V and -20 C
tran 2n 130u uic

* check the nodes
let count = length(time)
let ready = 0
let ready = (length(v(VNEG)) eq count) & (length(v(PUMP_ON)) eq count) & (length(v(xreg.vref)) eq count)
if ready eq 0
  echo "error: a node the bench needs is missing"
  quit 1
end
let last = count - 1
let vdd_v = v(VREG)[last]
let half = vdd_v/2

* take three whole skip cycles after 35 us, from one pump burst to the fourth
meas tran t_burst1 when v(PUMP_ON)=$&half rise=1 td=35u
meas tran t_burst4 when v(PUMP_ON)=$&half rise=4 td=35u
let found = 0
let found = (t_burst1 gt 35u) & (t_burst4 gt t_burst1)
if found eq 0
  echo "error: fewer than three skip cycles after 35 us"
  quit 1
end

* settle values over the three cycles
meas tran vneg_avg avg v(VNEG) from=$&t_burst1 to=$&t_burst4
meas tran vneg_low min v(VNEG) from=$&t_burst1 to=$&t_burst4
meas tran vneg_high max v(VNEG) from=$&t_burst1 to=$&t_burst4
meas tran vref_avg avg v(xreg.vref) from=$&t_burst1 to=$&t_burst4
meas tran ireg_avg avg i(vreg) from=$&t_burst1 to=$&t_burst4

* time the reference, the rail and the ready flag
* The reference is timed before the first skip burst, because each burst kicks VREF through the
* divider capacitors by up to about 1%.
let vref_error = abs(v(xreg.vref)/vref_avg - 1)*(time lt t_burst1)
meas tran t_ref when vref_error=0.01 fall=last
meas tran t_clock when v(CLK)=$&half rise=1
meas tran t_rail when v(VNEG)=-1.35 fall=1
meas tran t_ready when v(RAIL_OK)=$&half rise=1

let found = 0
let found = (vneg_low lt vneg_high) & (vref_avg gt 0) & (ireg_avg lt 0) & (t_ref gt 0) & (t_rail gt t_clock) & (t_ready gt 0)
if found eq 0
  echo "error: a measure did not run"
  quit 1
end

let ref_startup_us = t_ref/1u
let vref_v = vref_avg
let vneg_v = vneg_avg
let vneg_min_v = vneg_low
let vneg_max_v = vneg_high
let skip_period_us = (t_burst4 - t_burst1)/3/1u
let ireg_ua = -ireg_avg/1u
let startup_us = (t_rail - t_clock)/1u
let rail_ok_us = t_ready/1u
echo "ref_startup_us = $&ref_startup_us"
echo "vref_v = $&vref_v"
echo "vneg_v = $&vneg_v"
echo "vneg_min_v = $&vneg_min_v"
echo "vneg_max_v = $&vneg_max_v"
echo "skip_period_us = $&skip_period_us"
echo "ireg_ua = $&ireg_ua"
echo "startup_us = $&startup_us"
echo "rail_ok_us = $&rail_ok_us"
.endc
.end
