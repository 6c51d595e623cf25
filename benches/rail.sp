semita-switch regulated negative rail, skip cycles and one TERM to TX step
.include $ROOT/spice/semita_core.spice

* break at edge 250, 62 us in: whole skip cycles come before the step at every corner, and one
* lasts up to about 30 us at ff and 1.98 V
.param break_edge = 250
.include $ROOT/benches/rail_core.sp

.control
set num_threads=1
save v(VNEG) v(VDD) v(RAIL_OK) v(xcore.pump_on) v(xcore.g_ts) v(xcore.g_txs)
* edge 250, as break_edge above
let t_break = 125.5n + 250*250n
let t_stop = 125.5n + 270*250n
* a failed operating point falls back to a 500 us transient one, in which the divider settles
optran 1 1 1 1u 500u 0
tran 5n $&t_stop

.include $ROOT/benches/rail_extremes.ctl

* the pump's enable, which the settled average needs
let has_enable = 0
let has_enable = (length(v(xcore.pump_on)) eq count)
if has_enable eq 0
  echo "error: a node the bench needs is missing"
  quit 1
end
let half = vdd_now/2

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

* write the rail every 20 ns and the step's edges for the datasheet
* The break and make edges come 5 ns after clock edges 250 and 253, as rail_core.sp drives them.
let t_break_enable = t_break + 5n
let t_make_enable = t_break + 3*250n + 5n
set data_marks = ( t_break_enable t_make_enable )
set data_file = rail_marks.dat
.include $ROOT/benches/plot_marks.ctl
linearize v(VNEG)
let data_time = time
let data_value = v(VNEG)
let data_stride = 4
set data_file = rail_vneg.dat
.include $ROOT/benches/plot_wave.ctl
.endc
.end
