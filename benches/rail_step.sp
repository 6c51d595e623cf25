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
* edge 40, as break_edge above
let t_break = 125.5n + 40*250n
let t_stop = 125.5n + 56*250n
* a failed operating point falls back to a 500 us transient one, in which the divider settles
optran 1 1 1 1u 500u 0
tran 5n $&t_stop

.include $ROOT/benches/rail_extremes.ctl
.endc
.end
