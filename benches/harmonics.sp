semita-switch harmonics at +10 dBm, TX mode
.include $ROOT/spice/semita_core.spice

* supplies and rail
vdd VDD 0 {vdd}
vneg VNEG 0 -1.35
vclk CLK 0 0

* TX mode enables
vtxs EN_TXS 0 {vdd}
vtxh EN_TXH 0 0
vrxs EN_RXS 0 0
vrxh EN_RXH 0 {vdd}
vts EN_TS 0 0

* mid trim code
vt3 TRIM3 0 0
vt2 TRIM2 0 {vdd}
vt1 TRIM1 0 {vdd}
vt0 TRIM0 0 {vdd}

xcore ANT TX RX EN_TXS EN_TXH EN_RXS EN_RXH EN_TS TRIM3 TRIM2 TRIM1 TRIM0 CLK VNEG RAIL_OK CLK_OK VDD 0 semita_core

* steer the shifter latches to the TX state
.nodeset v(xcore.g_txs)={vdd} v(xcore.b_txs)=0 v(xcore.g_txh)=-1.35 v(xcore.b_txh)=-1.35
.nodeset v(xcore.g_rxs)=-1.35 v(xcore.b_rxs)=-1.35 v(xcore.g_rxh)={vdd} v(xcore.b_rxh)=0
.nodeset v(xcore.g_ts)=-1.35 v(xcore.b_ts)=-1.35

* +10 dBm available: 2 V peak EMF behind 50 ohm
* The datasheet's curves set pin_dbm with signoff sim --at. At 10 the EMF is exactly 2 V.
.param pin_dbm = 10
vsrc src 0 dc 0 sin(0 {2*pwr(10, (pin_dbm - 10)/20)} 2.45e9)
rtx src TX 50
rant ANT 0 50
rrx RX 0 50

.control
set num_threads=1
save v(ANT) v(xcore.g_txs) v(xcore.g_txh)

* run 200 carrier periods at 100 points a period and keep the last 20
let period = 1/2.45e9
let step = period/100
let stop = 200*period
let keep = 180*period
tran $&step $&stop $&keep $&step

* check the gate lines at the end of the run
let vdd_now = v(xcore.g_txs)[length(time) - 1]
let off_now = v(xcore.g_txh)[length(time) - 1]
if vdd_now lt 1.5 | off_now gt -1.25
  echo "gate lines wrong: tx series gate $&vdd_now V, tx shunt gate $&off_now V"
  quit 1
end

* resample to a uniform grid over exactly 20 periods
linearize v(ANT)
let points = 2000
let last = length(time) - 1
if last lt points
  echo "too few points for the transform: $&last"
  quit 1
end
let first = last - points
let wave = v(ANT)[first, last - 1]
let t = time[first, last - 1]

* transform at the first three harmonics
let w1 = 2*pi*2.45e9
let h1 = sqrt((2*mean(wave*cos(w1*t)))^2 + (2*mean(wave*sin(w1*t)))^2)
let h2 = sqrt((2*mean(wave*cos(2*w1*t)))^2 + (2*mean(wave*sin(2*w1*t)))^2)
let h3 = sqrt((2*mean(wave*cos(3*w1*t)))^2 + (2*mean(wave*sin(3*w1*t)))^2)
let h2_dbc = db(h2/h1)
let h3_dbc = db(h3/h1)
echo "fundamental at ANT $&h1 V peak"
echo "h2_dbc = $&h2_dbc"
echo "h3_dbc = $&h3_dbc"
.endc
.end
