envelope test, a slow transition into RX before a fast one into TX
.param carrier = 2.45e9

* carrier gate around a make edge, and an envelope rising from a delay after it
.func burst(make) {u(time - make + 110n)*u(make + 610n - time)}
.func rise(make, delay, tau) {1 - exp(-max(time - make - delay, 0)/tau)}

* RX: 100 ns delay, 60 ns time constant; TX: 20 ns delay, 30 ns time constant
bant ANT 0 v = 0.3*(burst(1.1u) + burst(2.6u)*rise(2.6u, 20n, 30n))*sin(2*pi*carrier*time)
brx RX 0 v = (0.3*burst(1.1u)*rise(1.1u, 100n, 60n) + 5m*burst(2.6u))*sin(2*pi*carrier*time)
rant ANT 0 50
rrx RX 0 50

.control
set num_threads=1
save v(ANT) v(RX)

* transitions, MODE edges 1001 ns and 995 ns before their make edges
set transitions = ( TX-RX RX-TX )
compose mode_time values 99n 1.605u
compose make_time values 1.1u 2.6u
compose into_rx values 1 0
let lead = 100n
let hold = 600n

let carrier = 2.45e9
let step = 1/(16*carrier)
tran $&step 3.25u 0 $&step
.include $ROOT/benches/envelope.ctl
.endc
.end
