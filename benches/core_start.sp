* start of the benches on semita_core (instance xcore) in TERM with the regulator ready
* The shifter latches are steered to TERM and the regulator to its ready, regulating state, as
* benches/switch_start.sp does for the core inside semita_switch. The including deck sets vneg_start.
.nodeset v(xcore.g_txs)={vneg_start} v(xcore.b_txs)={vneg_start}
.nodeset v(xcore.g_txh)={vdd} v(xcore.b_txh)=0
.nodeset v(xcore.g_rxs)={vneg_start} v(xcore.b_rxs)={vneg_start}
.nodeset v(xcore.g_rxh)={vdd} v(xcore.b_rxh)=0
.nodeset v(xcore.g_ts)={vdd} v(xcore.b_ts)=0

.nodeset v(xcore.xreg.vref)=1.25 v(xcore.xreg.det)=1.25 v(xcore.xreg.rdy)={vdd} v(xcore.xreg.nrdy)=0
.nodeset v(xcore.xreg.ok)={vdd} v(xcore.xreg.oqb)=0 v(xcore.xreg.nok)=0
.nodeset v(xcore.xreg.qa)=0.67 v(xcore.xreg.qb)=0.67 v(xcore.xreg.qe)=0.59 v(xcore.xreg.d1)=0.75
.nodeset v(xcore.xreg.pg)=0.87 v(xcore.xreg.tl)=0.24 v(xcore.xreg.nb)=0.56 v(xcore.xreg.nbr)=0.84
.nodeset v(xcore.xreg.ps)=1.09 v(xcore.xreg.pao)=0.99 v(xcore.xreg.par)=0.58
.nodeset v(xcore.xreg.tr)=0 v(xcore.xreg.ts)=-0.05 v(xcore.xreg.tc)=-0.21
.nodeset v(xcore.xreg.watch)={vdd} v(xcore.xreg.fill1)={vdd} v(xcore.xreg.fill2)={vdd} v(xcore.xreg.sleep)=0 v(CLK_OK)={vdd}
.nodeset v(xcore.xreg.kick_supply)={vdd} v(xcore.xreg.ok_supply)={vdd}

* hold the clock-loss detector's node high for the operating point, and let go after 1 ns
* With CLK still, the operating point is the detector's sleep: its node drains to VSS, and the
* reference and comparators power down. Held, the core starts with CLK_OK high. A deck whose
* clock runs from its first 250 ns keeps it high. With CLK still, the regulator sleeps about
* 1 us after the hold lets go.
vwatch_hold watch_hold 0 {vdd}
swatch_hold xcore.xreg.watch watch_hold watch_hold_ctl 0 watch_hold_switch
vwatch_hold_ctl watch_hold_ctl 0 pwl(0 1 1n 0)
.model watch_hold_switch sw(vt=0.5 vh=0 ron=1 roff=1e12)
