semita-switch datasheet
=======================

semita-switch is a single-pole, three-way antenna switch macro for a 2.45 GHz
radio on SKY130. It connects the antenna pad ANT to the transmit port TX, to
the receive port RX, or to a trimmed 50 ohm termination while your radio
sleeps. It makes its own negative rail from your 4 MHz radio clock and draws
about 2 uA in transmit mode.

Every figure here comes from simulation. Each one names the run that made
it and whether it comes from the schematic, the extracted layout of the
transmit arm or the real-number model.

Description
-----------

Each switch stack is three nfet_01v8 devices in series, each in its own p-well
inside a deep n-well. MIM capacitors bootstrap each body to its drain and
source, so that the bodies follow the RF as the gates do. An on stack has its
gates at VDD and its bodies at VSS, and an off stack has both at the negative
rail VNEG, near -1.5 V. A cross-coupled charge pump clocked by CLK makes VNEG.
A rail regulator (a VBE-based reference, a compensated divider and clocked
comparators) stops the pump while VNEG is deeper than its target and tells
the decoder when the rail is ready. Five latch-type level shifters in
g5v0d10v5 devices drive the gate and body lines, and a small decoder changes
modes break-before-make.

::

   CLK ──► clkbuf ──┬─────────────────► rail_regulator ──pump_on──► charge_pump ──► VNEG
   RST_N ───────────┤                        │ RAIL_OK                                 │
   MODE[1:0] ───────┴─► decoder ◄────────────┘                                         │
                        │ 5 enables                                                    │
                        ▼                                                              │
                   level_shifter x5 ◄──────────────────────────────────────────────────┘
                        │ gate and body lines
                        ▼
      TX ──[tx series]──┬──────────── ANT ────────────┬──[rx series]── RX
                        │                │            │
                  [tx shunt]       [term series]   [rx shunt]
                        │                │            │
                       VSS      TN ─[trim bank]─ VSS  VSS        TRIM[3:0] ─► trim bank

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Port
     - Direction
     - Description
   * - ANT
     - RF
     - Antenna pad, DC at 0 V through the arms.
   * - TX
     - RF in
     - From the power amplifier, 50 ohm.
   * - RX
     - RF out
     - To the low-noise amplifier, 50 ohm.
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V, -20 to 85 C.
   * - CLK
     - in
     - 4 MHz radio clock for the decoder, the pump and the regulator.
   * - RST_N
     - in
     - Asynchronous reset, active low. Forces TERM.
   * - MODE[1:0]
     - in
     - Mode select (00 TERM, 01 TX, 10 RX, 11 ISO), asynchronous to CLK. The
       two bits must change within 400 ns of each other.
   * - TRIM[3:0]
     - in
     - Termination code, static, set by the production trim.
   * - VNEG
     - out
     - Regulated negative rail, about -1.5 V, brought out for test only. The
       rail figures below include 0.2 uA of added load on it.

Modes
-----

You select a mode with MODE[1:0]. The table gives the stacks that conduct
(on) in each mode.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Mode
     - TX series
     - TX shunt
     - RX series
     - RX shunt
     - Term series
   * - TERM (reset)
     - off
     - on
     - off
     - on
     - on
   * - TX
     - on
     - off
     - off
     - on
     - off
   * - RX
     - off
     - on
     - on
     - off
     - off
   * - ISO
     - off
     - on
     - off
     - on
     - off

In TX the RX shunt stack holds the low-noise amplifier's input at ground,
and in RX the TX shunt stack does the same for the power amplifier's output.
ISO leaves ANT open and both ports shunted.

Timing
------

MODE is asynchronous to CLK. The decoder samples it with two flip-flops on
the rising CLK edge, breaks to ISO on the third rising edge after a MODE
edge, and makes the new mode only after the synchronised mode has held on
three edges in a row. No mode other than ISO is made on the way, even when
the two bits pass through another code.

.. list-table::
   :header-rows: 1
   :widths: 52 16 32

   * - Event after a MODE edge
     - CLK edge
     - Time at 4 MHz
   * - Break to ISO
     - third
     - 0.50 to 0.75 us
   * - Make, both bits caught on the same edge
     - fifth
     - 1.00 to 1.25 us
   * - Make, bits caught on adjacent edges
     - sixth
     - 1.25 to 1.50 us
   * - Make, bits up to 400 ns apart
     - seventh at the latest
     - up to 1.75 us

The RF envelope at the new port then reaches 90% of its final value within
about 120 ns of the make edge. The switching benches measure 1.29 to 1.37 us
from the MODE edge with both bits caught together and 1.56 to 1.62 us with the
bits caught apart (see Electrical characteristics). The seventh-edge case is
not simulated on the transistors. The logic bench checks every make on its
exact edge, the seventh included, and by the edge count that case ends below
1.9 us.

RST_N forces TERM at once. Its release, and the rise of CLK_OK after a wake,
pass through a two-flop synchroniser, so the decoder makes the mode that MODE
asks for two edges later than above, on the seventh rising CLK edge after the
rising edge of RST_N.

Power-up
   Keep CLK running from power-up. VNEG starts at 0 V, and the decoder holds
   TERM, whatever MODE asks, until the regulator reports the rail ready
   (RAIL_OK, internal, set below about -1.40 V and cleared above about
   -1.10 V). In the pump bench, with TX asked for from the start and 0.2 uA
   added on VNEG, TX is made 23.0 us after the first CLK edge at tt, 17.0 us
   at ff_hot and 36.8 us at ss_cold (the runs behind the start-up curve under
   Curves). VNEG is then at -1.367 V or deeper at every corner. Allow 40 us
   from the first CLK edge before you transmit.

Sleep
-----

To put the macro to sleep, stop CLK, high or low, in any mode. A clock-loss
detector in the regulator (a MIM node topped up on every CLK edge and drained
by a current taken from the reference's bias) lowers CLK_OK once CLK has been
still for more than two clock periods and at most 2 us. CLK_OK forces the
decoder to TERM at once, as RST_N does, clears RAIL_OK, stops the pump and
powers the reference and comparators down. The termination is then on ANT,
whatever MODE asks and whatever the decoder was doing when the clock stopped,
and VNEG decays slowly towards 0 V. The shifter latches hold their states as
the rail decays.

To wake the macro, start CLK again. CLK_OK rises within a few nanoseconds of
the first edge, the reference starts, the pump runs once the reference reports
that it has started, and the decoder holds TERM until the regulator sets
RAIL_OK again on a fresh crossing of about -1.40 V. The mode that MODE asks
for is then made on the seventh edge after RAIL_OK. You may change MODE while
the clock is stopped.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Parameter
     - Min
     - Typ
     - Max
     - Bench, view
   * - Clock-loss timeout, CLK stopped high or low (us)
     - 0.92
     - 0.92, 1.10
     - 1.49
     - regulator, schematic
   * - Sleep current, CLK stopped, rail decayed (uA)
     - 0.000
     - 0.0014
     - 0.32
     - sleep, schematic and extracted TX arm
   * - Wake, first CLK edge to the make (us)
     - 5.1
     - 7.1
     - 16.8
     - sleep, schematic and extracted TX arm
   * - Termination on ANT 3 us into a stop, mid code (ohm)
     - 46.2
     - 49.8
     - 61.4
     - sleep, schematic term arm

The figures come from the whole CI run of commit 5437c47 (regulator bench at
the five corners, sleep bench at tt, ss_cold and ss_hot) and from
``signoff sim`` of the sleep bench at ff_hot on the same circuits. The
termination is read at the mid code (8), untrimmed. The sleep current is the VDD current averaged over
10 us near the end of a 300 us stop, with the rail at about -1.0 V and 0.2 uA
added on VNEG as a resistor. Its limit of 0.1 uA holds at tt. At ff_hot the
leakage of the whole macro reaches 0.32 uA.

Note that a wake does not yet meet the rail that the plan asks for at the
make edge. The reference overshoots for about 10 us after it starts, and the
ready comparator reads its tap against it, so RAIL_OK can be set before the
rail has reached -1.40 V. The sleep bench measures VNEG at the make after a
wake at -0.98 to -1.39 V (rows wake_rail and wake_rail_after, open in
signoff/pending). Allow 40 us after you restart CLK before you transmit.

Production trim
---------------

The termination is a stack in series with a 4-bit binary-weighted
res_generic_po bank that TRIM[3:0] sets. You trim each part once, in
production, and hold its code on the TRIM pins.

1. Put the macro in TERM, with the TX and RX ports terminated and nothing on
   ANT.
2. Read the ANT voltage, then force 200 uA into ANT and read it again. The
   difference over the current is the termination resistance.
3. Read every code at 1.8 V and 27 C, and keep the code that comes nearest to
   49.5 ohm.

The trim procedure (scripts/trim.py) does this in simulation for each corner
and mismatch sample, then holds the code and reads the resistance at the nine
combinations of 1.62, 1.8 and 1.98 V with -20, 27 and 85 C. It also reports
the resistance at the mid code (8) as the untrimmed value, and the return loss
at 2.45 GHz with the chosen code. In simulation VNEG is held at -1.35 V by a
source and CLK is still. On a part, CLK must run so that the pump holds VNEG.
``make trim`` runs the procedure at the five corners, each nominal and with 20
fixed-seed mismatch samples, and writes doc/trim_record.csv with the commit
and the transmit arm's view in its header. The procedure sets its own supply
and temperature, so ss_cold and ss_hot give the same record, as do ff_cold and
ff_hot. In the record the chosen code is 14 at ss, 7 at tt and 1 at ff, in
every sample, and one code step is at most 1.30 ohm (ff). The three bands of
each corner in the termination curve are the three temperatures, because the
bank's res_generic_po rises with temperature and the supply moves it little.

Electrical characteristics
--------------------------

Minimum and maximum are over the five corners of the sign-off, and typical is
tt. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C), ss_hot (1.62 V,
85 C), ff_cold (1.98 V, -20 C) and ff_hot (1.98 V, 85 C), with resistors and
capacitors high at ss and low at ff. Unless a row says otherwise, every figure
comes from the CI run of ``signoff run signoff/semita_switch.toml`` at commit
f641b8f, from the bench in the last column. "Extracted" means that the
transmit arm is simulated from its extracted layout (capacitance only) and
every other block from its schematic. "Schematic" means that the bench holds
no transmit arm. A limit marked (own) is the project's, and one marked
(stretch) is reported and gates nothing.

Note that this table predates the estimated wire loads of the receive and
termination arms, the narrower termination stack, the eight-phase stress
bench and sleep. The README's results table gives the worst figure of every
row for the present circuits, each with the view of the block that sets it.

The RF benches hold VNEG at -1.35 V, the least negative rail that the
negative rail row allows, and drive and load every port with 50 ohm.

.. list-table::
   :header-rows: 1
   :widths: 24 22 8 8 8 6 11 13

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Bench, view
   * - TX insertion loss
     - 2.45 GHz, TX mode
     - 0.63
     - 0.83
     - 1.06
     - dB
     - at most 1.5
     - rf_small, extracted
   * - TX to RX isolation
     - 2.45 GHz, TX mode
     - 37.8
     - 41.4
     - 46.8
     - dB
     - at least 25
     - rf_small, extracted
   * - Transmit arm alone, insertion loss
     - 2.45 GHz, series on, shunt off
     - 0.34
     -
     - 0.65
     - dB
     - at most 1.5
     - tx_arm_il (signoff/tx_arm.toml), extracted
   * - Second harmonic at ANT
     - +10 dBm available at TX
     - -106.9
     - -88.9
     - -76.4
     - dBc
     - at most -45
     - harmonics, extracted
   * - Third harmonic at ANT
     - +10 dBm available at TX
     - -83.2
     - -79.5
     - -76.0
     - dBc
     - at most -55 (stretch)
     - harmonics, extracted
   * - Off-device gate-drain voltage
     - +10 dBm into 3:1 at ANT, VNEG -1.65 V
     - 1.906
     - 1.908
     - 1.911
     - V
     - at most 1.95 (own)
     - stress, extracted
   * - Off-device body-drain voltage
     - the same
     - 1.908
     - 1.913
     - 1.918
     - V
     - at most 1.95 (own)
     - stress, extracted
   * - Termination after trim
     - nine supply and temperature points
     - 46.88
     - 49.33
     - 52.88
     - ohm
     - 46 to 54
     - trim, extracted
   * - Termination after trim, mismatch
     - tt, 20 samples, nine points each
     - 46.71
     -
     - 52.89
     - ohm
     - 46 to 54
     - trim, extracted
   * - Termination after trim, mismatch at every corner
     - 20 samples a corner, nine points each
     - 46.58
     -
     - 53.22
     - ohm
     - 46 to 54
     - trim record of ``make trim``, extracted
   * - Termination before trim
     - code 8, 1.8 V, 27 C
     - 42.03
     - 48.30
     - 55.79
     - ohm
     - 46 to 54 (stretch, missed)
     - trim, extracted
   * - Return loss in TERM after trim
     - 2.45 GHz, 1.8 V, 27 C
     - 11.3
     - 12.3
     - 13.1
     - dB
     - at least 25 (stretch, missed)
     - trim, extracted
   * - Switching time into TX
     - MODE edge to 90% of the envelope at ANT, 0 dBm
     - 1.309
     - 1.334
     - 1.615
     - us
     - at most 2
     - switching, extracted
   * - Switching time into RX
     - MODE edge to 90% of the envelope at RX, 0 dBm
     - 1.288
     - 1.307
     - 1.332
     - us
     - at most 2 (own)
     - switching_rx, extracted
   * - Modes with the right RF paths
     - TERM, TX, RX, ISO in turn
     - 4
     - 4
     - 4
     -
     - at least 4
     - function, extracted
   * - Level shifter delay
     - enable edge to mid-swing
     - 0.37
     - 0.49 to 5.51
     - 7.99
     - ns
     - at most 50 (own)
     - shifter, schematic
   * - Level shifter outputs reaching both rails
     - VNEG -1.65 V, corners and 20 samples at ss_cold
     - 4
     - 4
     - 4
     -
     - at least 4 (own)
     - shifter, schematic
   * - VNEG, settled
     - TX mode, 0.2 uA added load
     - -1.515
     - -1.515
     - -1.490
     - V
     - at most -1.35
     - pump, extracted
   * - VNEG start-up
     - first CLK edge to -1.35 V, 0.2 uA added load
     - 13.8
     - 18.9
     - 30.4
     - us
     - at most 100
     - pump, extracted
   * - VNEG when TX is made after power-up
     - the same
     - -1.403
     - -1.393
     - -1.367
     - V
     - at most -1.30 (own)
     - pump, extracted
   * - Deepest VNEG after power-up
     - the same
     - -1.560
     - -1.553
     - -1.528
     - V
     - at least -1.65 (own)
     - pump, extracted
   * - VNEG, settled in TERM
     - every corner, and ss at 1.98 V and ff at 1.62 V
     - -1.488
     - -1.485
     - -1.475
     - V
     - -1.65 to -1.35 (own)
     - rail, extracted
   * - Deepest instantaneous VNEG
     - skip cycles and a TERM to TX step
     - -1.507
     - -1.504
     - -1.493
     - V
     - at least -1.65 (own)
     - rail, extracted
   * - Deepest instantaneous VNEG, mismatch
     - ff_cold, 20 samples
     - -1.534
     -
     - -1.466
     - V
     - at least -1.65 (own)
     - rail_step, extracted
   * - Highest VNEG after leaving TERM
     - break, make and recovery
     - -1.371
     - -1.360
     - -1.345
     - V
     - at most -1.25 (own)
     - rail, extracted
   * - Highest VNEG after leaving TERM, mismatch
     - ff at 1.62 V and 85 C, 20 samples
     - -1.381
     -
     - -1.320
     - V
     - at most -1.25 (own)
     - rail_step, extracted
   * - Reference start-up
     - supply ramp from 0 V to within 1% of final
     - 13.4
     - 16.1
     - 16.9
     - us
     - at most 50 (own)
     - regulator, schematic
   * - Supply current
     - TX mode, pump and 4 MHz clock running
     -
     - 1.80
     -
     - uA
     - at most 10, tt
     - idd, extracted; decoder cells from CDL (below)
   * - Regulator current
     - VDD current of the regulator alone
     -
     - 0.68
     -
     - uA
     - at most 0.8, tt (own)
     - regulator, schematic

The transmit arm alone comes from the CI run of ``signoff run
signoff/tx_arm.toml`` at the same commit. The supply and regulator currents
are judged at tt only. The idd bench simulates the decoder's kit cells from
their CDL netlists, without junction areas or layout parasitics, so part of
the decoder's clock power is not in the supply current. The bench adds no
load on VNEG. At 85 C the regulator draws up to 0.99 uA (the
regulator bench at ff_hot, run with ``signoff sim`` outside CI), over the
0.8 uA of its typical row. The crossed corners (ss transistors with low
passives at 1.62 V and 85 C, and ff with high passives at 1.98 V and -20 C)
are judged in signoff/semita_switch_crossed.toml on the short benches, and
meet every row there.

Real-number model
-----------------

model/semita_model.sv models the analog part of the macro in SystemVerilog
real numbers, and ``semita_switch_model`` joins it to the decoder RTL. It runs
in Icarus and Verilator with a 1 ns step. Each of the five gate lines starts
towards VDD or VNEG one shifter delay after its enable edge and follows a
first-order step. A stack conducts above its threshold with a conductance
that rises linearly to its on resistance at VDD, and has its off capacitance
otherwise. The gains between the 50 ohm ports at 2.45 GHz come from these
admittances. The reservoir is pumped towards the pump's open-circuit rail
with the pump's time constant while the regulator's comparator, read on each
clock edge, finds VNEG above its threshold. A steady load discharges it, and
each gate line that moves takes its charge from it. RAIL_OK is set below the
set threshold and cleared above the clear threshold on each clock edge.

The model bench (``model``, scripts/model_bench.py) fits the 58 parameters at
each corner from short runs of the blocks through the netlist that sign-off
hands it, and then runs the model's two mode changes and one transition on
the transistors. Its short companion, ``model_rail``, makes the same fit and
runs the model's wake-up.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Parameters
     - Block run
     - Fit
   * - delay and time constant of each gate line, both directions
     - semita_core with VNEG held at -1.52 V, one stack moving at each of 11
       enable edges, 800 ns apart
     - crossings at 50% and 90% of the swing for a line turning on, 10% and
       50% for one turning off
   * - threshold and on resistance of each stack
     - the same run, with a 10 mV DC probe through 50 ohm on the port that
       the moving stack reaches
     - probe conductance against the stack's middle gate, between 20% and
       80% of its final conductance
   * - charge drawn from VNEG by each line
     - the same run
     - the VNEG source's current over each edge, less its static current
   * - pumping, set and clear thresholds, rail load
     - the same run, before the first edge
     - the rail at which each divider tap reaches 0 V, from VREF and the tap
       voltages; the static VNEG current plus the added 0.2 uA
   * - off capacitances
     - three cores held in ISO, TX and RX, AC at 2.45 GHz
     - from the port and node voltages, with the port node's own load
   * - reservoir
     - the pump held off, a 1 MHz AC current into VNEG
     - from the impedance
   * - pump open-circuit rail and time constant
     - charge_pump alone from 0 V for 20 us, 0.2 uA load
     - straight line through the rail's step per clock against the rail

The transistor run is semita_switch with the decoder RTL through d_cosim,
RX to TX with both MODE bits 5 ns after a clock edge, the reservoir started at
-1.50 V and the carrier applied from 100 ns before the make edge, as in the
switching bench. switch_error_pct is the model's switching time less the
transistors', over the transistors'.

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 10 10 10 10

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Unit
   * - RX to TX, transistors (extracted)
     - 1.333
     - 1.357
     - 1.365
     - 1.309
     - 1.318
     - us
   * - RX to TX, model
     - 1.336
     - 1.358
     - 1.367
     - 1.311
     - 1.323
     - us
   * - switch_error_pct (at most 25)
     - 0.20
     - 0.10
     - 0.12
     - 0.13
     - 0.36
     - %
   * - TX to RX, model
     - 1.307
     - 1.321
     - 1.329
     - 1.288
     - 1.299
     - us
   * - first CLK edge to VNEG at -1.35 V, model
     - 17.9
     - 26.6
     - 21.7
     - 14.8
     - 13.2
     - us
   * - the same, transistors (pump bench, extracted)
     - 18.9
     - 30.4
     - 24.6
     - 15.3
     - 13.8
     - us
   * - first CLK edge to TX made, model
     - 20.3
     - 29.3
     - 24.3
     - 17.0
     - 15.5
     - us
   * - the same, transistors (pump bench, extracted)
     - 23.0
     - 36.8
     - 30.3
     - 18.5
     - 17.0
     - us
   * - rise of VNEG on leaving TERM for TX, model
     - 123
     - 106
     - 108
     - 140
     - 147
     - mV
   * - settled VNEG in TX, model
     - -1.484
     - -1.484
     - -1.483
     - -1.479
     - -1.479
     - V
   * - the same, transistors (pump bench, extracted)
     - -1.515
     - -1.514
     - -1.508
     - -1.490
     - -1.498
     - V

The figures come from the CI run of ``signoff run signoff/semita_switch.toml``
at commit f641b8f (the model and model_rail benches, and the pump bench for
the transistor rows). The transistor run and the block runs hold the
extracted transmit arm and every other block's schematic.

The model's switching time is the part of a mode change that the gate lines
set, on top of the decoder's clocks, so it follows the transistors closely.
Its other figures are estimates. The pump's fitted open-circuit rail (-2.3 to
-13.6 V) and time constant are a straight line through the start-up from 0 V
to the regulated rail, and hold only over that range. The model starts up
within 13% of the pump bench (ss_cold is the widest gap), and its rise on
leaving TERM (106 to 147 mV) compares with 125 to 135 mV from the settled
rail in the rail bench. The model keeps only the imaginary part of each off
admittance, so its TX insertion loss (0.74 dB at tt) is below rf_small's
(0.83 dB). Its thresholds leave out the comparators' offsets. The model record
(``make model-record``, doc/model_record.csv) holds the fit at each corner and
the logic bench run on each fitted model.

Mode changes in quick succession
   Each gate line that turns off draws its charge from the reservoir, 12 to
   16 pC for a change between TX and RX and 22 pC for leaving TERM at tt. The model
   record ran the logic bench's sequence, with random requests 2 to 4 us
   apart, on the model fitted at each corner. Every make came on its edge,
   and VNEG ended between -1.420 V (tt) and -1.467 V (ss_cold), with RAIL_OK
   set throughout. An earlier fit, which counted the stopped pump's own
   current as rail load (5.5 uA at ff_hot), drew VNEG up to -1.07 V in the
   same sequence at ff_hot. The pump bench on the transistors starts up
   faster at ff_hot than at tt, which a 5 uA load would not allow, so the
   stopped pump's current is not a load in operation.

Decoder
-------

The decoder is rtl/decoder.sv. ``scripts/flow_decoder.sh`` runs it through
the stock OpenROAD flow on sky130hd, with slow (ss, 1.60 V, 100 C) and fast
(ff, 1.95 V, -40 C) corners, a 5% derate and a 0.1 ns hold margin. It gives
63 cells: 15 registers, 37 gates, 10 buffers and one clock buffer that drives
every register. The routed netlist, written as SPICE with the kit's CDL as
masters, is what the function and idd benches simulate. The switching, pump
and model benches run the RTL through d_cosim, with kit inverters between
the bridges and the level shifters. The figures below come from the flow and
logic benches in the CI run at commit f641b8f.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Value
     - Limit
     - Run
   * - routing and antenna violations, unrouted nets
     - 0
     - 0
     - flow bench
   * - worst setup or hold slack, slow corner
     - 0.699 ns
     - at least 0
     - flow bench
   * - worst setup or hold slack, fast corner
     - 0.183 ns
     - at least 0
     - flow bench
   * - failed checks of the logic bench, Icarus and Verilator
     - 0, 0
     - 0
     - logic bench
   * - decoder outputs unknown after reset, Icarus
     - 0
     - 0
     - logic bench

Both slacks are hold on the synchroniser. The logic bench runs 3613 checks in
each simulator over 802 clock edges: no two series enables at once, no
pattern but the requested mode, ISO or TERM, each make on its exact edge, and
the model's ANT path once the lines settle. Its cases are listed in the
design review (R4, R8 and R15). The planted two-sample decoder
(tests/faults/decoder_two_samples.patch) gives 93 failures in each simulator,
six of them expected checks that did not run.

Curves
------

Each plot names its run in its title: the bench, the corners, the view of
the transmit arm and the commit. ``make plots`` makes the runs into
build/plots and redraws the plots into doc/plots, in about 20 minutes on two
cores. It needs matplotlib. The runs come from doc/plots/plots.toml, which
adds a frequency sweep deck to the sign-off configuration. CI does not run
it. The termination plot is drawn from the trim record that ``make trim``
writes.

.. figure:: plots/rf_sweep.png

   Insertion loss and TX to RX isolation from 1 to 4 GHz in TX mode, with
   VNEG held at -1.35 V (rf_sweep deck, five corners, extracted). The dashed
   lines are the limits at 2.45 GHz.

.. figure:: plots/harmonics.png

   Second and third harmonic at ANT against the power available at TX, at tt
   and ss_hot, the worst corner (harmonics bench swept with ``--at
   pin_dbm``, extracted). The limits apply at +10 dBm (dotted vertical
   line). The fundamental at ANT shows no compression up to
   +12 dBm (0.84 dB below the available power at tt, 1.07 dB at ss_hot).
   Below about +6 dBm the second harmonic stays near -85 dBc (tt) and
   -80 dBc (ss_hot) whatever the power. One run three times as long (600
   carrier periods, 0 dBm, outside ``make plots``) gave the same values, so
   this is not the bias networks settling. It is most likely the numerical
   floor of the transient.

.. figure:: plots/switching.png

   The 2.45 GHz envelope after a MODE edge at tt and ss_hot, for RX to TX
   (bits caught apart, made on the sixth edge) and TX to RX (bits together,
   made on the fifth), from the switching and switching_rx benches
   (extracted). The benches apply the carrier from 100 ns before the make
   edge, so the curve starts there. The dashed lines are the make edges and
   the dots the 90% points. Before the make edge the envelope is 2 to 6% of
   its final value. It then rises in two steps, within 20 ns to a plateau
   (about 25% at ANT and 14% at RX), and to 90% 60 to 120 ns after the
   make edge. The 2% blip 250 ns after the make edge
   at tt falls on the next clock edge.

.. figure:: plots/vneg_startup.png

   VNEG after power-up with TX asked for from the start, at tt and the two
   corners that bound the start-up, ss_cold and ff_hot (pump bench,
   extracted). The dots mark the rail at the edge that makes TX. The step
   0.5 us before each dot is the break of TERM, and the make adds about
   25 mV more, so that the rail just after the make is -1.353 V at ss_cold.
   At ff_hot each pump burst starts with a step of about 50 mV towards 0 V,
   and the settled rail swings from -1.53 to -1.42 V there, against -1.53 to
   -1.49 V at tt.

.. figure:: plots/rail_step.png

   VNEG through a step from TERM to TX after the rail has settled in TERM, at
   tt and the corners of the least and most negative rail after the step,
   ss_hot and ff_cold (rail bench, extracted). The step breaks TERM at 0 and
   makes TX three clocks later (dotted line). The dashed line is the -1.25 V
   limit.

.. figure:: plots/termination.png

   Termination before and after trim at each corner, nominal and 20 mismatch
   samples, nine supply and temperature points each (trim record made by
   ``make trim``, extracted). The dashed lines are the 46 and 54 ohm limits.
   The record was made at commit 4a26b80 with an uncommitted change to the
   plot drawing script alone, which the trim does not read, so its commit
   reads dirty.

Layout
------

.. figure:: tx_arm_layout.png

   The transmit arm as drawn in Magic, 119.5 by 140.9 um, with both stacks,
   their resistors, MIM capacitors and deep n-wells.
