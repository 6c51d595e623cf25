semita-switch regulated negative rail, skip cycles and one TERM to TX step
.include $ROOT/spice/semita_core.spice

* break at edge 250, 62 us in: whole skip cycles come before the step at every corner, and one
* lasts up to about 30 us at ff and 1.98 V
.param break_edge = 250
.include $ROOT/benches/rail_core.sp

.control
set num_threads=1
save v(VNEG) v(VDD) v(RAIL_OK) v(xcore.pump_on) v(xcore.g_ts) v(xcore.g_txs)
let t_break = 125.5n + 250*250n
let t_stop = 125.5n + 270*250n
* a failed operating point falls back to a 500 us transient one, in which the divider settles
optran 1 1 1 1u 500u 0
tran 5n $&t_stop

* check the nodes and that the step happened
let count = length(time)
let ready = 0
let ready = (length(v(VNEG)) eq count) & (length(v(xcore.pump_on)) eq count)
if ready eq 0
  echo "error: a node the bench needs is missing"
  quit 1
end
let last = count - 1
let vdd_now = v(VDD)[last]
let half = vdd_now/2
if (v(xcore.g_ts)[last] gt -1.2) | (v(xcore.g_txs)[last] lt vdd_now - 0.1)
  echo "error: the term and tx series gate lines did not reach TX"
  quit 1
end

* rail after leaving TERM, over the break, the make and the recovery
meas tran vneg_exit_v max v(VNEG) from=$&t_break to=$&t_stop

* instantaneous extremes from 2 us (the reservoir and the pump's flying nodes share charge in the
* first clocks), over the skip cycles and the step
meas tran vneg_min_v min v(VNEG) from=2u to=$&t_stop
meas tran vneg_max_v max v(VNEG) from=2u to=$&t_stop

* settled rail, averaged over the whole skip cycles before the step: from the end of the first
* pump burst after 2 us to the end of the last burst before the break
* With mismatch a skip cycle can outlast the window. The rail is then not averaged and every row
* on vneg_v fails as not measured, while the extremes above still stand.
meas tran t_burst_first when v(xcore.pump_on)=$&half fall=1 td=2u
meas tran t_burst_last when v(xcore.pump_on)=$&half fall=last from=0 to=$&t_break
let found = 0
let found = (t_burst_first gt 2u) & (t_burst_last gt t_burst_first + 1u)
if found eq 0
  echo "no whole skip cycle before the step: vneg_v not measured"
else
  meas tran vneg_v avg v(VNEG) from=$&t_burst_first to=$&t_burst_last
  let cycles_window_us = (t_burst_last - t_burst_first)/1u
  print cycles_window_us
end
.endc
.end
