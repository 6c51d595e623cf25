envelope test, a fast transition into TX before a slow one into RX
.param carrier = 2.45e9

* carrier gate around a make edge, and an envelope rising from a delay after it
.func burst(make) {u(time - make + 110n)*u(make + 610n - time)}
.func rise(make, delay, tau) {1 - exp(-max(time - make - delay, 0)/tau)}

* TX: 20 ns delay, 30 ns time constant; RX: 100 ns delay, 60 ns time constant
bant ANT 0 v = 0.3*(burst(1.1u)*rise(1.1u, 20n, 30n) + burst(2.6u))*sin(2*pi*carrier*time)
brx RX 0 v = (5m*burst(1.1u) + 0.3*burst(2.6u)*rise(2.6u, 100n, 60n))*sin(2*pi*carrier*time)
rant ANT 0 50
rrx RX 0 50

.control
set num_threads=1
save v(ANT) v(RX)

* transitions, MODE edges 995 ns and 1001 ns before their make edges
set transitions = ( TERM-TX TX-RX )
compose mode_time values 105n 1.599u
compose make_time values 1.1u 2.6u
compose into_rx values 0 1
let lead = 100n
let hold = 600n

let carrier = 2.45e9
let step = 1/(16*carrier)
tran $&step 3.25u 0 $&step
.include $ROOT/benches/envelope.ctl
.endc
.end
