envelope test, three holds for two transitions
.param carrier = 2.45e9

* carrier gate from 110 ns before a make edge to an end after it, and an envelope rising from a delay
.func burst(make, end) {u(time - make + 110n)*u(make + end - time)}
.func rise(make, delay, tau) {1 - exp(-max(time - make - delay, 0)/tau)}

* TX: 40 ns time constant, burst to 610 ns; RX: 30 ns time constant, burst cut at 310 ns
* With the TX hold on both, RX has no carrier at its end; with the RX hold on both, TX is still moving.
bant ANT 0 v = 0.3*(burst(1.1u, 610n)*rise(1.1u, 20n, 40n) + burst(2.6u, 310n))*sin(2*pi*carrier*time)
brx RX 0 v = (5m*burst(1.1u, 610n) + 0.3*burst(2.6u, 310n)*rise(2.6u, 20n, 30n))*sin(2*pi*carrier*time)
rant ANT 0 50
rrx RX 0 50

.control
set num_threads=1
save v(ANT) v(RX)

* transitions, MODE edge 1 us before each make edge
set transitions = ( TERM-TX TX-RX )
compose mode_time values 100n 1.6u
compose make_time values 1.1u 2.6u
compose into_rx values 0 1
compose hold values 600n 300n 300n
let lead = 100n

let carrier = 2.45e9
let step = 1/(16*carrier)
tran $&step 3.25u 0 $&step
.include $ROOT/benches/envelope.ctl
.endc
.end
