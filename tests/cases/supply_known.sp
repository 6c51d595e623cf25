supply test, one burst with a known cycle current
* Static 2 uA, 12 uA while the pump runs from 3.0 to 4.0 us. The rail rises at 1 mV/us and falls
* 20 mV over the burst. Window 2.875 to 4.625 us (seven periods): charge 13.5 pC, drop 19.25 mV.
* Skip 19.25 us, so the cycle is 21 us and the current (13.5 pC + 2 uA * 19.25 us) / 21 us,
* 2.47619 uA.
vdd VDD 0 1.8
iload VDD 0 pwl(0 2u 3u 2u 3.001u 12u 4u 12u 4.001u 2u)
vflag flag 0 pwl(0 0 3u 0 3.001u 1.8 4u 1.8 4.001u 0)
vrail rail_node 0 pwl(0 -1.480 3u -1.477 4u -1.497 12u -1.489)

.control
set num_threads=1
tran 10n 12u 0 10n
let burst_flag = v(flag)
let rail = v(rail_node)
let supply = -i(vdd)
let half = 0.9
let t_after = 1u
let period = 250n
let settle = 0.5u
let skip_window = 5u
.include $ROOT/benches/supply.ctl
.endc
.end
