semita-switch rail extremes over one TERM to TX step, for the mismatch samples
.include $ROOT/spice/semita_core.spice

* The rail bench holds TERM for 62 us so that whole skip cycles come before its step, which the
* settled rail needs. The window's ends need only the instantaneous extremes, so this deck breaks
* at edge 40 (10 us in), after the first burst, and stops 3 us after the make: a fifth of the
* rail bench's time, for the 40 mismatch samples.
.param break_edge = 40
.include $ROOT/benches/rail_core.sp

.control
set num_threads=1
save v(VNEG) v(VDD) v(xcore.g_ts) v(xcore.g_txs)
let t_break = 125.5n + 40*250n
let t_stop = 125.5n + 56*250n
* a failed operating point falls back to a 500 us transient one, in which the divider settles
optran 1 1 1 1u 500u 0
tran 5n $&t_stop

* check the nodes and that the step happened
let count = length(time)
let ready = 0
let ready = (length(v(VNEG)) eq count) & (length(v(xcore.g_ts)) eq count)
if ready eq 0
  echo "error: a node the bench needs is missing"
  quit 1
end
let last = count - 1
let vdd_now = v(VDD)[last]
if (v(xcore.g_ts)[last] gt -1.2) | (v(xcore.g_txs)[last] lt vdd_now - 0.1)
  echo "error: the term and tx series gate lines did not reach TX"
  quit 1
end

* rail after leaving TERM, over the break, the make and the recovery
meas tran vneg_exit_v max v(VNEG) from=$&t_break to=$&t_stop

* instantaneous extremes from 2 us (the reservoir and the pump's flying nodes share charge in the
* first clocks), over the first bursts and the step
meas tran vneg_min_v min v(VNEG) from=2u to=$&t_stop
meas tran vneg_max_v max v(VNEG) from=2u to=$&t_stop
.endc
.end
