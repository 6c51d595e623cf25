semita-switch rail regulator with the charge pump, start-up, clock stops, limit cycle and supply step

* events, in seconds
* Two skip cycles are read after 35 us, and the supply step follows them. The clock stops high
* once the reference has recovered from the step, and low once it has started again after the
* wake, because the detector's drain is a copy of the reference's bias. Each stop comes 10 ns
* after a clock edge, and the restart comes where the running clock is high, as it stopped.
.param t_skip = 35u
.param t_step = 95u
.param t_stop_high = 124.0101u
.param t_restart = 129.0101u
.param t_stop_low = 151.1351u
.param t_end = 153.5u
.csparam t_skip = {t_skip}
.csparam t_step = {t_step}
.csparam t_stop_high = {t_stop_high}
.csparam t_restart = {t_restart}
.csparam t_stop_low = {t_stop_low}
.csparam t_end = {t_end}

* ramp both supplies from zero, the regulator on its own source, then step them from 1.98 to
* 1.62 V and back with 1 us edges
.param step_high = 1.98
.param step_low = 1.62
vdd VDD 0 pwl(0 0 200n {vdd} {t_step} {vdd} {t_step+1u} {step_high} {t_step+5u} {step_high}
+ {t_step+6u} {step_low} {t_step+11u} {step_low} {t_step+12u} {step_high} {t_step+18u} {step_high}
+ {t_step+19u} {vdd})
vreg VREG 0 pwl(0 0 200n {vdd} {t_step} {vdd} {t_step+1u} {step_high} {t_step+5u} {step_high}
+ {t_step+6u} {step_low} {t_step+11u} {step_low} {t_step+12u} {step_high} {t_step+18u} {step_high}
+ {t_step+19u} {vdd})

* drive the 4 MHz clock through 50 ohm with 1 ns edges, at the supply's level
* The clock stops high just after a rising edge and low just after a falling edge, and
* restarts where the running clock has the level that it stopped at, so no edge is cut short.
vclk clk_unit 0 pulse(0 1 500n 1n 1n 124n 250n)
vrun run 0 pwl(0 1 {t_stop_high} 1 {t_stop_high+1n} 0 {t_restart} 0 {t_restart+1n} 1
+ {t_stop_low} 1 {t_stop_low+1n} 0)
vlevel level 0 pwl(0 1 {t_stop_low} 1 {t_stop_low+1n} 0)
bclk clk_source 0 v=v(VDD)*(v(run)*v(clk_unit) + (1 - v(run))*v(level))
rclk clk_source CLK 50

xreg CLK VNEG PUMP_ON RAIL_OK CLK_OK VREG 0 rail_regulator
xpump CLK PUMP_ON VNEG VDD 0 charge_pump

* add the rail load
iload 0 VNEG 0.2u

* load RAIL_OK and CLK_OK with one kit gate input each
xok RAIL_OK 0 0 VREG VREG ok_out sky130_fd_sc_hd__inv_1
xclkok CLK_OK 0 0 VREG VREG clk_ok_out sky130_fd_sc_hd__inv_1

* use KLU and gear integration with a 2 ns step
* At a 5 ns step the latches sometimes resolved against their inputs (a static latch flipped at a
* clock edge, RAIL_OK rose 0.2 V early at ss and 1.98 V), which a 2 ns or 1 ns step does not.
.option klu method=gear

.control
set num_threads=1
save v(VNEG) v(CLK) v(PUMP_ON) v(RAIL_OK) v(CLK_OK) v(xreg.vref) v(VREG) i(vreg)
tran 2n $&t_end uic

* check the nodes
let count = length(time)
let ready = 0
let ready = (length(v(VNEG)) eq count) & (length(v(PUMP_ON)) eq count) & (length(v(xreg.vref)) eq count) & (length(v(CLK_OK)) eq count) & (length(i(vreg)) eq count)
if ready eq 0
  echo "error: a node the bench needs is missing"
  quit 1
end
let last = count - 1
let vdd_v = v(VREG)[last]
let half = vdd_v/2

* take two whole skip cycles, from one pump burst to the third
meas tran t_burst1 when v(PUMP_ON)=$&half rise=1 td=$&t_skip
meas tran t_burst3 when v(PUMP_ON)=$&half rise=3 td=$&t_skip
let found = 0
let found = (t_burst1 gt t_skip) & (t_burst3 gt t_burst1) & (t_burst3 lt t_step)
if found eq 0
  echo "error: fewer than two skip cycles before the supply step"
  quit 1
end

* settle values over the two cycles
meas tran vneg_avg avg v(VNEG) from=$&t_burst1 to=$&t_burst3
meas tran vneg_low min v(VNEG) from=$&t_burst1 to=$&t_burst3
meas tran vneg_high max v(VNEG) from=$&t_burst1 to=$&t_burst3
meas tran vref_avg avg v(xreg.vref) from=$&t_burst1 to=$&t_burst3
meas tran ireg_avg avg i(vreg) from=$&t_burst1 to=$&t_burst3

* time the reference, the rail and the ready flag from power-up
* The reference is timed before the first skip burst, because each burst kicks VREF through the
* divider capacitors by up to about 1%.
let vref_error = abs(v(xreg.vref)/vref_avg - 1)*(time lt t_burst1)
meas tran t_ref when vref_error=0.01 fall=last
meas tran t_clock when v(CLK)=$&half rise=1
meas tran t_rail when v(VNEG)=-1.35 fall=1
meas tran t_ready when v(RAIL_OK)=$&half rise=1
meas tran ready_step find v(RAIL_OK) at=$&t_step
meas tran vneg_powerup_min min v(VNEG) from=0 to=$&t_step

let found = 0
let found = (vneg_low lt vneg_high) & (vref_avg gt 0) & (ireg_avg lt 0) & (t_ref gt 0) & (t_rail gt t_clock) & (t_ready gt 0) & (t_ready lt t_step) & (ready_step gt half)
if found eq 0
  echo "error: a start-up measure did not run, or RAIL_OK was not set before the supply step"
  quit 1
end

* supply step: the deepest rail from its first edge to the clock stop, and RAIL_OK over it
meas tran vneg_step_min min v(VNEG) from=$&t_step to=$&t_stop_high
meas tran vneg_step_max max v(VNEG) from=$&t_step to=$&t_stop_high
let ok_ratio = v(RAIL_OK)/v(VREG)
meas tran ok_step_min min ok_ratio from=$&t_step to=$&t_stop_high
let found = 0
let found = (vneg_step_min lt 0) & (vneg_step_max lt 0) & (ok_step_min gt -1)
if found eq 0
  echo "error: a measure of the supply step did not run"
  quit 1
end

* clock stopped high: the last edge, CLK_OK falling, then RAIL_OK and PUMP_ON
* A CLK_OK that never falls during a stop gives the stop's whole length as its timeout.
meas tran t_last_high when v(CLK)=$&half rise=last from=$&t_step to=$&t_stop_high
let t_check = t_restart - 1u
let low_clock_ok = (v(CLK_OK) lt half)*(time gt t_last_high)*(time lt t_restart)
meas tran sleep_high_found max low_clock_ok
let t_sleep_high = t_restart
if sleep_high_found gt 0.5
  meas tran t_sleep_high when v(CLK_OK)=$&half fall=1 td=$&t_last_high
end
meas tran ok_sleep_high max v(RAIL_OK) from=$&t_check to=$&t_restart
meas tran pump_sleep_high max v(PUMP_ON) from=$&t_check to=$&t_restart

* regulator's VDD current in sleep, over the whole microsecond before the last one
let t_from = t_restart - 2u
meas tran isleep_avg avg i(vreg) from=$&t_from to=$&t_check

let found = 0
let found = (t_last_high gt 0) & (t_sleep_high gt t_last_high) & (ok_sleep_high gt -1) & (pump_sleep_high gt -1)
if found eq 0
  echo "error: a measure of the stop with CLK high did not run"
  quit 1
end

* wake: CLK_OK, the reference from its power-down state and a fresh RAIL_OK
if sleep_high_found gt 0.5
  meas tran t_wake_edge when v(CLK)=$&half cross=1 td=$&t_restart
  meas tran t_wake when v(CLK_OK)=$&half rise=1 td=$&t_restart
  let vref_wake_error = abs(v(xreg.vref)/vref_avg - 1)*(time gt t_restart)*(time lt t_stop_low)
  meas tran t_ref_wake when vref_wake_error=0.01 fall=last
  meas tran t_ready_wake when v(RAIL_OK)=$&half rise=1 td=$&t_restart
  let found = 0
  let found = (t_wake_edge gt t_restart) & (t_wake gt t_restart) & (t_ref_wake gt t_restart) & (t_ready_wake gt t_restart) & (t_ready_wake lt t_stop_low)
  if found eq 0
    echo "error: a wake measure did not run, or RAIL_OK did not rise again before the second stop"
    quit 1
  end
end


* clock stopped low
meas tran t_last_low when v(CLK)=$&half fall=last from=$&t_restart to=$&t_stop_low
let t_check_low = t_end - 0.2u
let low_clock_ok_end = (v(CLK_OK) lt half)*(time gt t_last_low)
meas tran sleep_low_found max low_clock_ok_end
let t_sleep_low = t_end
if sleep_low_found gt 0.5
  meas tran t_sleep_low when v(CLK_OK)=$&half fall=1 td=$&t_last_low
end
meas tran ok_sleep_low max v(RAIL_OK) from=$&t_check_low to=$&t_end
meas tran pump_sleep_low max v(PUMP_ON) from=$&t_check_low to=$&t_end

let found = 0
let found = (t_last_low gt t_restart) & (t_sleep_low gt t_last_low) & (ok_sleep_low gt -1) & (pump_sleep_low gt -1)
if found eq 0
  echo "error: a measure of the stop with CLK low did not run"
  quit 1
end

let ref_startup_us = t_ref/1u
let vref_v = vref_avg
let vneg_v = vneg_avg
let vneg_min_v = vneg_low
let vneg_max_v = vneg_high
let skip_period_us = (t_burst3 - t_burst1)/2/1u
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
let powerup_vneg_min_v = vneg_powerup_min
echo "powerup_vneg_min_v = $&powerup_vneg_min_v"

* clock-loss timeout, stopped high then low, and the state in sleep as counts
let clock_loss_timeout_us = (t_sleep_high - t_last_high)/1u
echo "clock_loss_timeout_us = $&clock_loss_timeout_us"
let clock_loss_timeout_us = (t_sleep_low - t_last_low)/1u
echo "clock_loss_timeout_us = $&clock_loss_timeout_us"
let sleep_cleared = (ok_sleep_high lt 0.1*vdd_v) + (pump_sleep_high lt 0.1*vdd_v) + (ok_sleep_low lt 0.1*vdd_v) + (pump_sleep_low lt 0.1*vdd_v)
echo "sleep_cleared = $&sleep_cleared"
let isleep_na = -isleep_avg/1n
echo "isleep_na = $&isleep_na"

* wake: first edge to CLK_OK, the reference's start-up and RAIL_OK set again
if sleep_high_found gt 0.5
  let wake_ns = (t_wake - t_wake_edge)/1n
  let wake_ref_startup_us = (t_ref_wake - t_restart)/1u
  let wake_rail_ok_us = (t_ready_wake - t_restart)/1u
  echo "wake_ns = $&wake_ns"
  echo "wake_ref_startup_us = $&wake_ref_startup_us"
  echo "wake_rail_ok_us = $&wake_rail_ok_us"
end

* supply step: deepest rail and RAIL_OK held over it
let vneg_step_min_v = vneg_step_min
let vneg_step_max_v = vneg_step_max
let step_rail_ok = (ok_step_min gt 0.5) | (vneg_step_max gt -1.10)
echo "vneg_step_min_v = $&vneg_step_min_v"
echo "vneg_step_max_v = $&vneg_step_max_v"
echo "step_rail_ok = $&step_rail_ok"
.endc
.end
