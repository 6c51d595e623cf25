* rail benches: check that the TERM to TX step happened, then measure the rail's extremes
* The deck sets t_break (the break edge) and t_stop (the end of the run), and saves v(VNEG), v(VDD),
* v(xcore.g_ts) and v(xcore.g_txs).

let count = length(time)
let ready = 0
let ready = (length(v(VNEG)) eq count) & (length(v(VDD)) eq count) & (length(v(xcore.g_ts)) eq count) & (length(v(xcore.g_txs)) eq count)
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
* first clocks) to the end of the run
meas tran vneg_min_v min v(VNEG) from=2u to=$&t_stop
meas tran vneg_max_v max v(VNEG) from=2u to=$&t_stop
