envelope test, no carrier at either port
rant ANT 0 50
rrx RX 0 50

.control
set num_threads=1
save v(ANT) v(RX)

* transitions, MODE edge 1 us before each make edge
set transitions = ( TERM-TX TERM-RX )
compose mode_time values 100n 1.6u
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
