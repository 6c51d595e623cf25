supply test, rail vector missing
* The deck never sets rail, so the measurement must fail.
vdd VDD 0 1.8
iload VDD 0 pwl(0 2u 3u 2u 3.001u 12u 4u 12u 4.001u 2u)
vflag flag 0 pwl(0 0 3u 0 3.001u 1.8 4u 1.8 4.001u 0)
vrail rail_node 0 pwl(0 -1.480 3u -1.477 4u -1.497 12u -1.489)

.control
set num_threads=1
tran 10n 12u 0 10n
let burst_flag = v(flag)
let supply = -i(vdd)
let half = 0.9
let t_after = 1u
let period = 250n
let settle = 0.5u
let skip_window = 5u
.include $ROOT/benches/supply.ctl
.endc
.end
