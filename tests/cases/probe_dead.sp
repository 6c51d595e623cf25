probe test, a TX probe that never starts
.param probe = 245e6

* series and termination resistances of TERM, TX, RX and ISO, in that order
.param tx_0 = 1000  rx_0 = 1000  term_0 = 150
.param tx_1 = 15    rx_1 = 1000  term_1 = 250
.param tx_2 = 1000  rx_2 = 15    term_2 = 250
.param tx_3 = 1000  rx_3 = 1000  term_3 = 250

* paths as conductances stepped between modes, one mode a microsecond
vg_tx g_tx 0 pwl(0 {1/tx_0} 1u {1/tx_0} 1.01u {1/tx_1} 2u {1/tx_1} 2.01u {1/tx_2} 3u {1/tx_2} 3.01u {1/tx_3})
vg_rx g_rx 0 pwl(0 {1/rx_0} 1u {1/rx_0} 1.01u {1/rx_1} 2u {1/rx_1} 2.01u {1/rx_2} 3u {1/rx_2} 3.01u {1/rx_3})
vg_term g_term 0 pwl(0 {1/term_0} 1u {1/term_0} 1.01u {1/term_1} 2u {1/term_1} 2.01u {1/term_2} 3u {1/term_2} 3.01u {1/term_3})
bpath_tx TX ANT i = v(TX, ANT)*v(g_tx)
bpath_rx ANT RX i = v(ANT, RX)*v(g_rx)
bterm ANT 0 i = v(ANT)*v(g_term)

* TX probe from 300 ns into each mode, ANT probe 240 ns later, 200 ns bursts with 20 ns ramps
.func burst(start) {min(max((time - start + 20n)/20n, 0), 1)*min(max((start + 220n - time)/20n, 0), 1)}
.func bursts(offset) {burst(300n + offset) + burst(1.3u + offset) + burst(2.3u + offset) + burst(3.3u + offset)}
btx_probe tx_source 0 v = 0
bant_probe ant_source 0 v = 0.2*bursts(240n)*sin(2*pi*probe*time)

* 50 ohm ports
rtx tx_source TX 50
rant ant_source ANT 50
rrx RX 0 50

.control
set num_threads=1
save v(ANT) v(TX) v(RX) v(tx_source) v(ant_source)

* modes in order, each with its TX probe burst and then its ANT probe burst
set modes = ( TERM TX RX ISO )
let burst = 200n
let tx_probe = 1u*vector(4) + 300n
let ant_probe = tx_probe + burst + 40n
compose want_tx values 0 1 0 0
compose want_rx values 0 0 1 0
compose want_term values 1 0 0 0
let probe = 245e6

tran 0.1n 4u 0 0.1n
.include $ROOT/benches/probe.ctl
.endc
.end
