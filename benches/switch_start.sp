* start of the benches on semita_switch (instance xsw) with the reservoir near the regulated rail
* The reservoir is held at vneg_start for the operating point, the shifter latches are steered to
* TERM, and the rail regulator to its ready, regulating state: its operating point can land in
* the start-up or a latched state at ff and -20 C, so every node of the reference, the divider
* and the ready flag gets a starting value near its settled one (taps for VNEG = -1.50 V).
.include $ROOT/benches/rail_hold.sp

.nodeset v(xsw.xcore.g_txs)={vneg_start} v(xsw.xcore.b_txs)={vneg_start}
.nodeset v(xsw.xcore.g_txh)={vdd} v(xsw.xcore.b_txh)=0
.nodeset v(xsw.xcore.g_rxs)={vneg_start} v(xsw.xcore.b_rxs)={vneg_start}
.nodeset v(xsw.xcore.g_rxh)={vdd} v(xsw.xcore.b_rxh)=0
.nodeset v(xsw.xcore.g_ts)={vdd} v(xsw.xcore.b_ts)=0

.nodeset v(xsw.xcore.xreg.vref)=1.25 v(xsw.xcore.xreg.det)=1.25 v(xsw.xcore.xreg.rdy)={vdd} v(xsw.xcore.xreg.nrdy)=0
.nodeset v(xsw.xcore.xreg.ok)={vdd} v(xsw.xcore.xreg.oqb)=0 v(xsw.xcore.xreg.nok)=0
.nodeset v(xsw.xcore.xreg.qa)=0.67 v(xsw.xcore.xreg.qb)=0.67 v(xsw.xcore.xreg.qe)=0.59 v(xsw.xcore.xreg.d1)=0.75
.nodeset v(xsw.xcore.xreg.pg)=0.87 v(xsw.xcore.xreg.tl)=0.24 v(xsw.xcore.xreg.nb)=0.56 v(xsw.xcore.xreg.nbr)=0.84
.nodeset v(xsw.xcore.xreg.ps)=1.09 v(xsw.xcore.xreg.pao)=0.99 v(xsw.xcore.xreg.par)=0.58
.nodeset v(xsw.xcore.xreg.tr)=0 v(xsw.xcore.xreg.ts)=-0.05 v(xsw.xcore.xreg.tc)=-0.21
.nodeset v(xsw.xcore.xreg.watch)={vdd} v(xsw.xcore.xreg.fill1)={vdd} v(xsw.xcore.xreg.fill2)={vdd} v(xsw.xcore.xreg.sleep)=0 v(xsw.clk_ok)={vdd}
.nodeset v(xsw.xcore.xreg.kick_supply)={vdd} v(xsw.xcore.xreg.ok_supply)={vdd}

* hold the clock-loss detector's node high for the operating point, and let go after 1 ns
* With CLK still, the operating point is the detector's sleep: its node drains to VSS, and the
* reference and comparators power down. Held, the core starts with CLK_OK high. A deck whose
* clock runs from its first 250 ns keeps it high. With CLK still, the regulator sleeps about
* 1 us after the hold lets go.
vwatch_hold watch_hold 0 {vdd}
swatch_hold xsw.xcore.xreg.watch watch_hold watch_hold_ctl 0 watch_hold_switch
vwatch_hold_ctl watch_hold_ctl 0 pwl(0 1 1n 0)
.model watch_hold_switch sw(vt=0.5 vh=0 ron=1 roff=1e12)
