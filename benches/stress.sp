semita-switch off-device stress, TX mode into 3:1
.include $ROOT/spice/semita_core.spice

* deepest instantaneous rail that the rail rows allow
.param vneg=-1.65

* supplies and rail
vdd VDD 0 {vdd}
vneg VNEG 0 {vneg}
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
.nodeset v(xcore.g_txs)={vdd} v(xcore.b_txs)=0 v(xcore.g_txh)={vneg} v(xcore.b_txh)={vneg}
.nodeset v(xcore.g_rxs)={vneg} v(xcore.b_rxs)={vneg} v(xcore.g_rxh)={vdd} v(xcore.b_rxh)=0
.nodeset v(xcore.g_ts)={vneg} v(xcore.b_ts)={vneg}

* +10 dBm available (2 V peak EMF behind 50 ohm), 3:1 load at ANT
* The load is a series R, L and C, set for each of eight phases of the reflection in the loop
* below. The unused reactance is held near zero by a 1 fH inductor or a 1 uF capacitor.
vsrc src 0 dc 0 sin(0 2 2.45e9)
rtx src TX 50
rant ANT load_l 150
lant load_l load_c 1e-15
cant load_c 0 1e-6
rrx RX 0 50

.control
set num_threads=1
save v(xcore.xtx.g1_h) v(xcore.xtx.b1_h) v(TX) v(xcore.xtx.n1_h) v(xcore.xtx.g2_h) v(xcore.xtx.b2_h) v(xcore.xtx.n2_h) v(xcore.xtx.g3_h) v(xcore.xtx.b3_h) v(xcore.xrx.g1_s) v(xcore.xrx.b1_s) v(ANT) v(xcore.xrx.n1_s) v(xcore.xrx.g2_s) v(xcore.xrx.b2_s) v(xcore.xrx.n2_s) v(xcore.xrx.g3_s) v(xcore.xrx.b3_s) v(RX) v(xcore.xterm.g1_s) v(xcore.xterm.b1_s) v(xcore.xterm.n1_s) v(xcore.xterm.g2_s) v(xcore.xterm.b2_s) v(xcore.xterm.n2_s) v(xcore.xterm.g3_s) v(xcore.xterm.b3_s) v(xcore.xterm.tn) v(xcore.g_txs)

* carrier period, step and the window of each phase
* Each phase runs 8 periods from its operating point and is read over the last 3. Its worst swing
* falls by 2 to 6 mV over the next 140 periods as the bodies settle, so the short run reads high.
let period = 1/2.45e9
let omega = 2*pi*2.45e9
let step = period/100
let stop = 8*period
let keep = 5*period
set gate_all = 0
set body_all = 0
set phases = 0

* run each phase of the 3:1 load, reflection 0.5 at 0 to 315 degrees
foreach phase 0 45 90 135 180 225 270 315
  let load_angle = $phase*pi/180
  let reflection = 0.5*cos(load_angle) + j(0.5*sin(load_angle))
  let zload = 50*(1 + reflection)/(1 - reflection)
  let rload = real(zload)
  let xload = imag(zload)
  let lload = 1e-15
  let cload = 1e-6
  if xload gt 1e-3
    let lload = xload/omega
  end
  if xload lt -1e-3
    let cload = -1/(omega*xload)
  end
  alter rant = $&rload
  alter lant = $&lload
  alter cant = $&cload
  tran $&step $&stop $&keep $&step

  * check that the run ended and the tx series gate is on
  let last_time = time[length(time) - 1]
  let on_now = v(xcore.g_txs)[length(time) - 1]
  if last_time lt stop*0.999
    echo "stress: phase $phase stopped at $&last_time s"
    quit 1
  end
  if on_now lt 1.5
    echo "gate lines wrong: tx series gate $&on_now V"
    quit 1
  end

  * worst terminal swing of each off device in this phase
  let gate_worst = 0
  let body_worst = 0
  * tx shunt stack
  let swing = maximum(abs(v(xcore.xtx.g1_h) - v(TX)))
  let gate_worst = gate_worst lt swing ? swing : gate_worst
  let swing = maximum(abs(v(xcore.xtx.g1_h) - v(xcore.xtx.n1_h)))
  let gate_worst = gate_worst lt swing ? swing : gate_worst
  let swing = maximum(abs(v(xcore.xtx.b1_h) - v(TX)))
  let body_worst = body_worst lt swing ? swing : body_worst
  let swing = maximum(abs(v(xcore.xtx.b1_h) - v(xcore.xtx.n1_h)))
  let body_worst = body_worst lt swing ? swing : body_worst
  let swing = maximum(abs(v(xcore.xtx.g2_h) - v(xcore.xtx.n1_h)))
  let gate_worst = gate_worst lt swing ? swing : gate_worst
  let swing = maximum(abs(v(xcore.xtx.g2_h) - v(xcore.xtx.n2_h)))
  let gate_worst = gate_worst lt swing ? swing : gate_worst
  let swing = maximum(abs(v(xcore.xtx.b2_h) - v(xcore.xtx.n1_h)))
  let body_worst = body_worst lt swing ? swing : body_worst
  let swing = maximum(abs(v(xcore.xtx.b2_h) - v(xcore.xtx.n2_h)))
  let body_worst = body_worst lt swing ? swing : body_worst
  let swing = maximum(abs(v(xcore.xtx.g3_h) - v(xcore.xtx.n2_h)))
  let gate_worst = gate_worst lt swing ? swing : gate_worst
  let swing = maximum(abs(v(xcore.xtx.g3_h) - 0))
  let gate_worst = gate_worst lt swing ? swing : gate_worst
  let swing = maximum(abs(v(xcore.xtx.b3_h) - v(xcore.xtx.n2_h)))
  let body_worst = body_worst lt swing ? swing : body_worst
  let swing = maximum(abs(v(xcore.xtx.b3_h) - 0))
  let body_worst = body_worst lt swing ? swing : body_worst

  * rx series stack
  let swing = maximum(abs(v(xcore.xrx.g1_s) - v(ANT)))
  let gate_worst = gate_worst lt swing ? swing : gate_worst
  let swing = maximum(abs(v(xcore.xrx.g1_s) - v(xcore.xrx.n1_s)))
  let gate_worst = gate_worst lt swing ? swing : gate_worst
  let swing = maximum(abs(v(xcore.xrx.b1_s) - v(ANT)))
  let body_worst = body_worst lt swing ? swing : body_worst
  let swing = maximum(abs(v(xcore.xrx.b1_s) - v(xcore.xrx.n1_s)))
  let body_worst = body_worst lt swing ? swing : body_worst
  let swing = maximum(abs(v(xcore.xrx.g2_s) - v(xcore.xrx.n1_s)))
  let gate_worst = gate_worst lt swing ? swing : gate_worst
  let swing = maximum(abs(v(xcore.xrx.g2_s) - v(xcore.xrx.n2_s)))
  let gate_worst = gate_worst lt swing ? swing : gate_worst
  let swing = maximum(abs(v(xcore.xrx.b2_s) - v(xcore.xrx.n1_s)))
  let body_worst = body_worst lt swing ? swing : body_worst
  let swing = maximum(abs(v(xcore.xrx.b2_s) - v(xcore.xrx.n2_s)))
  let body_worst = body_worst lt swing ? swing : body_worst
  let swing = maximum(abs(v(xcore.xrx.g3_s) - v(xcore.xrx.n2_s)))
  let gate_worst = gate_worst lt swing ? swing : gate_worst
  let swing = maximum(abs(v(xcore.xrx.g3_s) - v(RX)))
  let gate_worst = gate_worst lt swing ? swing : gate_worst
  let swing = maximum(abs(v(xcore.xrx.b3_s) - v(xcore.xrx.n2_s)))
  let body_worst = body_worst lt swing ? swing : body_worst
  let swing = maximum(abs(v(xcore.xrx.b3_s) - v(RX)))
  let body_worst = body_worst lt swing ? swing : body_worst

  * term series stack
  let swing = maximum(abs(v(xcore.xterm.g1_s) - v(ANT)))
  let gate_worst = gate_worst lt swing ? swing : gate_worst
  let swing = maximum(abs(v(xcore.xterm.g1_s) - v(xcore.xterm.n1_s)))
  let gate_worst = gate_worst lt swing ? swing : gate_worst
  let swing = maximum(abs(v(xcore.xterm.b1_s) - v(ANT)))
  let body_worst = body_worst lt swing ? swing : body_worst
  let swing = maximum(abs(v(xcore.xterm.b1_s) - v(xcore.xterm.n1_s)))
  let body_worst = body_worst lt swing ? swing : body_worst
  let swing = maximum(abs(v(xcore.xterm.g2_s) - v(xcore.xterm.n1_s)))
  let gate_worst = gate_worst lt swing ? swing : gate_worst
  let swing = maximum(abs(v(xcore.xterm.g2_s) - v(xcore.xterm.n2_s)))
  let gate_worst = gate_worst lt swing ? swing : gate_worst
  let swing = maximum(abs(v(xcore.xterm.b2_s) - v(xcore.xterm.n1_s)))
  let body_worst = body_worst lt swing ? swing : body_worst
  let swing = maximum(abs(v(xcore.xterm.b2_s) - v(xcore.xterm.n2_s)))
  let body_worst = body_worst lt swing ? swing : body_worst
  let swing = maximum(abs(v(xcore.xterm.g3_s) - v(xcore.xterm.n2_s)))
  let gate_worst = gate_worst lt swing ? swing : gate_worst
  let swing = maximum(abs(v(xcore.xterm.g3_s) - v(xcore.xterm.tn)))
  let gate_worst = gate_worst lt swing ? swing : gate_worst
  let swing = maximum(abs(v(xcore.xterm.b3_s) - v(xcore.xterm.n2_s)))
  let body_worst = body_worst lt swing ? swing : body_worst
  let swing = maximum(abs(v(xcore.xterm.b3_s) - v(xcore.xterm.tn)))
  let body_worst = body_worst lt swing ? swing : body_worst

  * keep the worst phase
  echo "stress: phase $phase, load $&rload ohm and $&xload ohm, gate $&gate_worst V, body $&body_worst V"
  let gate_worst = gate_worst lt $gate_all ? $gate_all : gate_worst
  let body_worst = body_worst lt $body_all ? $body_all : body_worst
  set gate_all = "$&gate_worst"
  set body_all = "$&body_worst"
  let count = $phases + 1
  set phases = "$&count"
  destroy all
end

* check that every phase was read
if $phases ne 8
  echo "stress: $phases phases read, not 8"
  quit 1
end
echo "vgd_max_v = $gate_all"
echo "vbd_max_v = $body_all"
.endc
.end
