envelope test, one transition into TX, its entries given twice
.param carrier = 2.45e9
.param delay = 20n
.param tau = 40n

* carrier gate around a make edge, and an envelope rising from delay after it
.func burst(make) {u(time - make + 110n)*u(make + 610n - time)}
.func rise(make) {1 - exp(-max(time - make - delay, 0)/tau)}

* make edges at 1.1 us (ANT measured) and 2.6 us (RX measured)
* The port not measured holds a steady level, as the driven port of the bench does.
bant ANT 0 v = 0.3*(burst(1.1u)*rise(1.1u) + burst(2.6u))*sin(2*pi*carrier*time)
brx RX 0 v = (5m*burst(1.1u) + 0.3*burst(2.6u)*rise(2.6u))*sin(2*pi*carrier*time)
rant ANT 0 50
rrx RX 0 50

.control
set num_threads=1
save v(ANT) v(RX)

* one transition, MODE edge 1 us before its make edge
set transitions = ( RX-TX )
compose mode_time values 100n 100n
compose make_time values 1.1u 1.1u
compose into_rx values 0 0
let lead = 100n
let hold = 600n

let carrier = 2.45e9
let step = 1/(16*carrier)
tran $&step 3.25u 0 $&step
.include $ROOT/benches/envelope.ctl
.endc
.end
