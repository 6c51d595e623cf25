semita-switch level shifter flip into the term stack lines, deepest rail

* deepest instantaneous rail that the rail rows allow
.param vneg = -1.65

* supplies and rail
vdd VDD 0 {vdd}
vneg VNEG 0 {vneg}

* enable from a kit inverter, as the decoder drives it
vin in_source 0 pulse({vdd} 0 200n 1n 1n 400n 1u 1)
rin in_source in 50
xinv in 0 0 VDD VDD EN sky130_fd_sc_hd__inv_1

xls EN G B VDD 0 VNEG level_shifter

* load: the widest stack's gate and body lines with their wire runs
* The term stack has three 960 um devices, so its lines are the slowest in the macro.
xterm ANT G B 0 0 0 0 VDD 0 term_arm
rant ANT 0 50
cw_g G 0 20f
cw_b B 0 20f

* start with the stack off
.nodeset v(G)={vneg} v(B)={vneg}

.control
set num_threads=1
save v(EN) v(G) v(B) v(VDD) v(VNEG)
tran 0.2n 1u

* read each output before the first edge and at the end of each half cycle
let vdd_now = v(VDD)[length(time) - 1]
let rail = v(VNEG)[length(time) - 1]
meas tran g_start find v(G) at=190n
meas tran b_start find v(B) at=190n
meas tran g_on find v(G) at=590n
meas tran b_on find v(B) at=590n
meas tran g_off find v(G) at=990n
meas tran b_off find v(B) at=990n
let g_low = g_start lt rail + 0.05
let b_low = b_start lt rail + 0.05
let g_high = g_on gt vdd_now - 0.05
let b_high = b_on gt -0.05
let g_up = g_low & g_high
let b_up = b_low & b_high
let g_down = g_high & (g_off lt rail + 0.05)
let b_down = b_high & (b_off lt rail + 0.05)
let flips_ok = g_up + b_up + g_down + b_down
echo "start: G $&g_start V, B $&b_start V; on: G $&g_on V, B $&b_on V; off: G $&g_off V, B $&b_off V"
echo "flips_ok = $&flips_ok"

* time each output edge that flipped from its enable edge, at mid-swing
let half = vdd_now/2
let g_mid = (vdd_now + rail)/2
let b_mid = rail/2
meas tran t_en_up when v(EN)=$&half rise=1
meas tran t_en_down when v(EN)=$&half fall=1
if g_up
  meas tran t_g_up when v(G)=$&g_mid rise=1
  let delay = (t_g_up - t_en_up)/1n
  echo "delay_ns = $&delay"
end
if b_up
  meas tran t_b_up when v(B)=$&b_mid rise=1
  let delay = (t_b_up - t_en_up)/1n
  echo "delay_ns = $&delay"
end
if g_down
  meas tran t_g_down when v(G)=$&g_mid fall=1
  let delay = (t_g_down - t_en_down)/1n
  echo "delay_ns = $&delay"
end
if b_down
  meas tran t_b_down when v(B)=$&b_mid fall=1
  let delay = (t_b_down - t_en_down)/1n
  echo "delay_ns = $&delay"
end
.endc
.end
