* hold the reservoir at vneg_start for the operating point, and let go after 1 ns
* With .ic the operating point of the core failed at ff and -20 C, and the transient operating
* point that ngspice then ran ignored .ic and left VNEG at -1.07 V and VREF at 0.94 V. A source
* through a switch holds VNEG in that run too. The deck runs it for 500 us in 1 us steps
* (optran): in its default 10 us neither the reference nor the compensated divider (about 40 us)
* settles, and a divider tap left 50 mV off moved the regulated rail by 140 mV.
vhold vhold 0 {vneg_start}
shold VNEG vhold hold_ctl 0 hold_switch
vhold_ctl hold_ctl 0 pwl(0 1 1n 0)
.model hold_switch sw(vt=0.5 vh=0 ron=1 roff=1e12)
