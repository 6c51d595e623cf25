semita-switch transmit arm insertion loss, TX mode
* supplies
vdd VDD 0 {vdd}

* series stack on, shunt stack off at the rail the RF benches use
vgs GS 0 {vdd}
vbs BS 0 0
vgh GH 0 -1.35
vbh BH 0 -1.35

xarm ANT TX GS BS GH BH VDD 0 tx_arm

* 50 ohm ports, source at TX
vsrc src 0 dc 0 ac 1
rtx src TX 50
rant ANT 0 50

.control
set num_threads=1

* check that the stacks are biased as meant
op
let on_gate = real(v(xarm.g2_s))
let off_gate = real(v(xarm.g2_h))
let vdd_now = real(v(VDD))
if on_gate lt vdd_now - 0.05 | off_gate gt -1.3
  echo "arm bias wrong: series gate $&on_gate V, shunt gate $&off_gate V"
  quit 1
end

ac lin 1 2.45e9 2.45e9

* loss against the 0.5 V available into 50 ohm
let il = -db(v(ANT)/0.5)
echo "il_tx_db = $&il"
.endc
.end
