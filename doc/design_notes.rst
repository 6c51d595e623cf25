Design notes
============

Each entry is a failure met while the design was built, with its cause and the
fix that was kept. Figures are from schematic runs at the corner named, unless
an entry says that the transmit arm was extracted.

Switch arms
-----------

Uneven off voltage along the stack
   The device at the RF end took about 51% of the off swing, so its
   gate-drain voltage reached 2.20 V with VNEG at -1.75 V into 3:1. The
   estimated p-well to deep n-well capacitance loads the inner nodes of the
   stack. Tapering the widths 2 : 1.4 : 1 only reached 2.09 V. MIM
   capacitors across the two devices at the RF end of each stack (1.5 and 0.7
   times one device's off capacitance) bring it to 2.05 V, against a floor of
   2.0 V by hand for three devices.

Bodies lagging the RF
   With the stress bench at -1.65 V, the first-cut stacks reached 1.96 V
   gate-drain and 2.05 V body-drain at tt. Removing the p-well to deep n-well
   estimate in a trial run made the body follow the gate exactly, so that
   load is what holds the bodies back. Per-device deep n-well islands
   (2.13 V at -1.75 V, against 2.16 V) and a body-to-gate MIM capacitor
   (2.01 V at -1.65 V) did not cure it. A MIM capacitor from each body to its
   drain and to its source, 0.8 fF per um of device width on each side, with
   the stack compensation retuned to 0.45 and 0.12 fF per um, brought every
   corner to at most 1.93 V at -1.65 V. That change alone opened the deep end
   of the rail window, so the stacks keep three devices. A four-device stack
   was tried as well and gave no better loss for the same stress.

Transmit loss from the bootstrap capacitors
   The bootstrap capacitors add off capacitance on ANT and TX. At ss_hot the
   transmit loss rose from 0.70 dB to 0.95 dB, and trial runs showed that
   the 960 um term stack accounts for 0.20 dB of that. Its bootstrap is now
   0.5 fF per um with compensation of 0.4 and 0.1 fF per um, which costs
   about 0.09 dB less at nearly the same stress. The device at TN later
   lost its bootstrap altogether (Term stack too heavy on ANT).

Shunt compensation sized on the estimates
   Once the transmit arm was drawn, its p-well islands measured 40 fF (series)
   and 22 fF (shunt) to the deep n-well, against 59 fF and 33 fF estimated.
   The top device of the shunt stack then carried the highest gate-drain
   voltage, 1.937 V at ff_cold with the extracted arm. CC1 of the shunt stack
   grew from 7.35 um to 8.5 um a side (the shunt stack moves 0.74 um right to
   keep the MIM spacing), which brought the worst device to 1.918 V.

Termination stack too resistive
   At W = 640 um the term stack was 3.07 ohm and rose 53% at 1.62 V and
   85 C. It was made 960 um wide (2.05 ohm at tt), which kept the trimmed
   value inside 46 to 54 ohm at that point, and later narrowed to 800 um
   with the loads on ANT estimated (Term stack too heavy on ANT).

Trim bank range too narrow
   The first bank (55.5 ohm fixed branch, 2135 ohm unit cell) trimmed the ff
   corner to code 0 with 0.4 ohm of margin. The simulated res_generic_po
   corners are +15.5% and -12.9%, wider than assumed. A 56.6 ohm fixed branch
   and 2050 ohm unit cells leave one spare code at each end (code 14 at ss,
   code 1 at ff).

Stress bench printed 0 V
   ngspice read ``<`` inside a ``let`` as a redirection. The comparisons use
   ``lt`` and ``gt``.

Bias check read small-signal values
   The gate-line check of rf_small ran after the AC analysis and read its
   small-signal vectors. It now runs after ``op`` and before ``ac``.

Transmit loss with the estimated loads
   The rx and term schematics first carried their wells but none of the
   wire loads of the drawn transmit arm. They now carry estimates scaled
   per um of device width from that arm's extraction (capacitance only):
   0.22 fF/um between drain and source, 0.03 fF/um from a gate to its drain
   and to its source, 0.055 fF/um (series stacks) and 0.065 fF/um (shunt
   stack) from a body to its drain and to its source, 14 fF from each series
   RF node to VSS (scaled by width on the term stack) and 11 fF from each
   inner shunt node, and junction areas from 0.33 um drawn diffusion. The
   term arm also carries the trim bank's poly, from the kit's figures over
   field oxide (106.13 aF/um2 and 55.27 aF/um, half at each end of each
   resistor, 275 fF on TN) and a 14 fF TN bus. semita_core carries the ANT
   star and pad, 85 fF for a 60 um x 60 um pad in metal 5 and 80 um of
   10 um metal 4 from each arm. With the transmit arm extracted and the
   others from their schematics, rf_small at ss_hot then read 1.360 dB and
   35.9 dB (1.06 dB and 37.8 dB before), and the trim bench's return loss
   after trim fell from 11.3 dB to 7.7 dB (ff_cold).

Term stack too heavy on ANT
   With the loads in place, the off term stack was the largest load on ANT
   in TX. Trials were screened with rf_small at ss_hot and the stress deck's
   45 degree phase (the worst one) at ff_cold and ff_hot, 8 periods, worst
   device of each stack, with the transmit arm extracted. The bootstrap
   sides are those of each MIM capacitor.

   ==================================================  ========  ========  ==============
   term stack                                          loss, dB  iso, dB   term stack, V
   ==================================================  ========  ========  ==============
   960 um, bootstrap on all three (15.49 um)           1.360     35.95     1.887 / 1.923
   960 um, no bootstrap                                1.205     35.79     1.919 / 1.994
   960 um, bootstrap 10.9 um on all three              1.281     35.87     1.898 / 1.947
   960 um, bootstrap on the device at ANT only         1.236     35.82     1.920 / 1.963
   960 um, bootstrap on the two devices at ANT         1.283     35.87     1.923 / 1.927
   the same, CC1 and CC2 12.0 and 5.5 um               1.264     35.85     1.912 / 1.918
   800 um, bootstrap on the two devices at ANT         1.221     35.81     1.937 / 1.942
   the same, CC1 and CC2 11.0 and 5.0 um (kept)        1.196     35.78     1.920 / 1.927
   the same, CC1 and CC2 9.0 and 4.0 um                1.182     35.77     1.910 / 1.939
   720 um, bootstrap on the two devices at ANT         1.191     35.78     1.945 / 1.951
   ==================================================  ========  ========  ==============

   The stress column gives the worst gate-drain and body-drain voltage of
   the term stack at ff_cold; the "no bootstrap" row gives the worst of the
   whole stress bench at ff_cold. The kept stack is 800 um wide, bootstraps only the two
   devices at ANT, and has CC1 and CC2 of 11 and 5 um a side, with its
   wells estimated for the new width. rf_small then reads 1.185 dB at
   ss_hot (0.175 dB less than with the loads alone) and 35.8 dB isolation,
   and the stress bench's worst is 1.932 V and 1.938 V at ss_cold, on the
   device at TN, against 1.915 V and 1.928 V at ff_cold before. The trimmed
   value spans 47.10 to 53.45 ohm over the corners (46.87 to 52.87 ohm
   before) and 47.03 to 53.43 ohm on the 20 mismatch samples at tt, with a
   code step of at most 1.28 ohm. The return loss after trim is 8.1 dB at
   ff_cold.

Stress bench at one load phase
   The stress bench loaded ANT with 150 ohm alone, one phase of the 3:1
   load. It now steps through eight phases in one deck (reflection 0.5 at 0
   to 315 degrees, a series R with an L or a C) and runs each for 8
   carrier periods from its operating point, reading the last 3. The 45
   degree phase (69 ohm and 4.23 nH) is the worst at every corner. A
   150-period run of that phase at tt and ff_hot showed the worst swing
   falling by 2 to 6 mV between periods 5 to 8 and periods 147 to 150, so
   the short runs read slightly high. ``signoff sim`` of the bench at tt,
   run alone on a shared machine, took 38 s of CPU against 83 s for the
   single phase of 150 periods.

Trim bench time
   The trim bench ran nine transients of 1.82 us at a 2 ns step, each with
   an operating point and a 1.5 us settle of about 790 time points, and a
   return-loss operating point and AC run at every code, although only the
   chosen code's were used. The bench now reads every code at 1.8 V and
   27 C, chooses the code, and then reads only that code at the other eight
   points, in the same slot of the same code waveform with each run stopped
   after that slot, and its return loss. The figures at tt are the same to
   the last printed digit. ``signoff sim`` of the bench at tt, run alone on
   a shared machine with the netlists of before the loads, took 53 s of CPU
   against 76 s, and 55 s with the loads and the narrower term stack.

Trim deck with the code held from the start
   A first version of the faster trim deck held the chosen code from time
   zero. At ff its operating point at 1.8 V and -20 C failed gmin and
   source stepping and fell back to a transient operating point, and the
   readings moved by up to 0.14 ohm, because a code read 38 ns after the
   current step reads lower than one read later in the sweep. The deck now
   keeps the sweep's code waveform, so that every operating point starts at
   code 0 and every reading keeps its timing. Note that the sweep's
   readings are not fully settled either: at tt, code 7 reads 49.21 ohm
   38 ns after the current step, 49.33 ohm in its slot of the sweep
   (178 ns) and 49.37 ohm 1.2 us after it. The slot timing is kept as it
   was.

Transmit arm layout
-------------------

Resistor pads past the body
   The res_high_po generator puts each 2.1 um metal-1 pad 1 um beyond the end
   of the resistor body. A rail placed as if the pad ended at the body touched
   the pads and shorted gn to BS. The script offsets pads by half the length
   plus 1 um.

Stale cells in Magic
   Magic silently reloads any cell that already exists in its folder, so a
   second run could draw old devices. The script deletes the cells in
   build/layout before it draws.

Mixed units in Magic
   ``select bbox`` returns internal units (5 nm), while ``box values`` reads a
   bare number as lambda (10 nm), which misplaced cells. Every coordinate now
   carries a ``um`` suffix.

Wide metal and MIM spacing
   Metal 2 wider than 3 um needs 0.28 um to unrelated metal 2, metals 3 and 4
   need 0.4 um, and a MIM needs 1.34 um to unrelated metal 3 (capm.11). These
   set the gaps between drain and source bars and the 17.5 um pitch of the
   series devices.

Via on a finger strip
   A via1 on a 0.23 um finger strip needs metal 1 extended 0.03 um past the
   via at its ends (via.5a), or every strap fails DRC.

Deep n-well ring
   ``sky130::deep_nwell_draw`` puts its n-tap ring 30 nm outside the deep
   n-well box, so the contact to the ring is placed there.

Level shifter and charge pump
-----------------------------

Slow body line
   The body output took 218 ns to settle at ss_cold with VNEG at -1.35 V,
   because its PMOS pull-up (MPB) gets only abs(VNEG) of gate drive. Widening
   it from 3 um to 10 um brought the edge to 11 ns.

Charge lost in the non-overlap gap
   With the NOR feedback taken from the bottom plates, both plates sat low for
   a moment and both top plates were pulled to VSS through the precharge
   PMOS. The feedback now comes from the NOR outputs, which cut the pump
   current at tt from 1.70 uA to 1.58 uA and made VNEG 10 mV more negative.

Diode clamp cannot hold both ends
   The knee of the diode-connected g5v0d10v5 stack is about 20 mV a device
   higher at ff_cold than at tt, while the pump pushes 0.18 V harder at
   1.98 V. The clamp is sized W = 18 um, L = 2 um so that ff_cold holds
   -1.75 V with margin, and it therefore draws 2.2 uA at tt against a 0.5 uA
   budget. An ss part at 1.98 V and -20 C still settles at -1.81 V. A limit
   that follows no threshold (a reference, a divider and a comparator gating
   the pump clock) is the known way out and is not built yet.

Pump bench too slow
   The first pump bench (1 ns step, default solver, 100 us) took more than
   10 minutes of CPU. KLU, a 5 ns step and a 70 us run brought it to about
   200 s at tt.

Measures lost with the supply vector
   ``{vdd/2}`` inside ``.control`` broke once the supply vector was no longer
   saved. The deck measures v(VDD) and passes the value with ``$&``.

False operating point with .ic
   At ff_cold the operating point with VNEG held by ``.ic`` landed at
   -0.43 V with 1.8 mA from VDD. The idd bench starts with ``uic`` instead,
   and the drift of VNEG over its averaging window is worth under 0.05 uA.

Rail regulator
--------------

Latches misread at a 5 ns step
   With trapezoidal integration and a 5 ns maximum step, the regulator's
   latches sometimes resolved against their inputs: a static latch flipped at
   a clock edge, and RAIL_OK rose 0.2 V early at ss and 1.98 V. Gear
   integration with a 2 ns step does not do it, so the regulator bench uses
   that.

An unloaded latch output wins
   A clocked latch whose two outputs saw different loads decided for the
   lighter side when its inputs were close. Every latch output now drives the
   same load, and only the ready latch of the present state is clocked.

Rail made TX too early
   With the ready threshold at -1.30 V, the pump bench made TX at -1.294 V
   at ss_cold and -1.288 V at ss_hot, over the -1.30 V of the rail_at_make
   row: the rail crawls near the ready threshold at ss, and the decoder's
   synchroniser and three samples add only a few clocks. The set tap moved to
   -1.40 V (RS1 354 um, RS2 1683 um, the clear tap still -1.10 V). The make
   edge then comes at -1.370 V worst (ss_hot), 70 mV inside the row.

RAIL_OK dropped in a mode change
   With the ready threshold at -1.40 V, the TERM to TX droop (to about
   -1.36 V) crosses it. The ready latch was cleared by either comparator's
   "not ready" side, and a dip of ok re-enabled the set comparator, which
   then cleared the latch during the droop: the switching bench at ff_cold
   saw RAIL_OK fall at the make edge, against the rule that a droop never
   drops it. Now only the set comparator's "ready" side sets the latch and
   only the clear comparator's "not ready" side (above -1.10 V) clears it;
   the other two outputs keep their gate load but drive nothing. The clear
   comparator runs on every clock, so that a dip of ok can no longer reset
   it in the middle of a decision. RAIL_OK passes through a latch that is
   open only while CLK is low, so that nothing the comparators do just after
   the rising edge reaches the decoder on that edge.

Ready latch flipped between time points
   In the switching bench at tt (10 ns maximum step, xtrtol 10) the ready
   latch flipped at a clock edge with every input still at rest, and RAIL_OK
   followed while CLK was rising. With a 2 ns maximum step or xtrtol 7 it
   still did at ff_cold; with gear integration it did not at either corner,
   which marks it as the trapezoidal rule's, not the circuit's. A 50 fF MIM
   capacitor on each side of the latch also hid it, but it answered a
   simulator fault with a change to the product, so it was taken out; the
   switching benches use gear instead (switching times within 1 ns, about
   60% more time a run).

Operating point of the whole core at ff and -20 C
   With VNEG held by ``.ic`` at -1.47 V, the operating point of the core
   failed at ff_cold, with or without node sets on the latches and the pump,
   and with more gmin and source steps. ngspice then ran its transient
   operating point, which ignored ``.ic`` and stopped after 10 us, with VNEG
   at -1.07 V and VREF at 0.94 V. Holding VNEG through a switch that opens
   after 1 ns fixed VNEG but not the rest: in 60 us of transient operating
   point the compensated divider (time constant about 40 us) was left with
   its taps 50 mV off, and on one ff_cold mismatch sample the rail then
   regulated near -1.61 V for 20 us and reached -1.646 V, 4 mV inside the
   rail_deepest_mismatch row. The benches that start the reservoir near its
   settled value now run the transient operating point for 500 us in 1 us
   steps, after which the taps sit within 0.3 mV of the resistor ratio, in
   about 7 s.

Runs by hand that disagreed with the sign-off
   Decks rerun by hand from a run folder gave other figures than the same
   deck under ``signoff sim``, which runs ngspice with the kit's HSPICE
   compatibility (``ngbehavior=hsa``) from its own start-up file. Reruns now
   set SPICE_USERINIT_DIR to that file's folder.

Long skip cycles
   At ff and 1.98 V a skip cycle can last about 30 us, because the strong
   pump overshoots the trip point by up to 35 mV and the 0.2 uA load and
   leakage take the rail back slowly. The first rail bench looked for two
   burst ends in 37 us and failed there. It now holds TERM for 62 us and
   averages the rail from the end of one pump burst to the end of the last
   burst before the step, so that it always spans whole cycles.

Clock-loss keeper that outran the wake
   The first clock-loss detector held its node at VSS in sleep with a
   0.42/1 um keeper, and the first clock edge after a stop lifted the node
   by 25 mV only (regulator deck at tt, by hand). A 0.42/16 um keeper was
   weak enough, but its channel put about 28 fF on the node, and a 34 fF fill
   capacitor dumped through a 0.42/0.5 um switch lifted the node to 0.6 V,
   under the sense threshold. The fill capacitors are now 5.5 um MIM squares
   (about 60 fF) dumped through 0.84/0.15 um switches, so the first edge
   takes the node near VDD faster than the keeper drains it, and CLK_OK
   rises within 5 ns of the first edge at every corner.

Clock-loss timeout longest at ff_hot
   With one copy of the bias diode as the drain, the timeout ran 1.60 us at
   ss_cold and 1.94 us at ff_hot (schematic decks by hand, CLK stopped
   high). The bias current moves only 27% between those corners, while the
   charge to drain grows with VDD, so the high supply sets the long end. Two
   copies of the bias diode halve the timeout, to about 1 us at every
   corner, with margin to both ends of the 0.5 to 2 us window.

Sleep in the operating point of the held benches
   With CLK still, a stopped clock is what the operating point sees: the
   detector's node drains to VSS and the reference powers down, so the
   benches that start from a held rail would start asleep. Their start files
   now hold the node at VDD through a switch that opens after 1 ns, as the
   reservoir is held, and the first clock edge comes 125 ns later, well
   inside the timeout.

Half-decided latches in sleep
   With CLK stopped high, the set comparator's clocked latch stayed enabled
   with both inputs far below its range (the divider taps follow VNEG once
   VREF is pulled to VSS), and in one run it rested half-decided, with
   3.5 uA in each side and 5.4 uA more in the ready latch's NOR gate that it
   drives: 12.2 uA of sleep current at tt, 1.1 uA at ss_cold and 1.7 nA at
   ff_cold, by the state the clock stopped in. Sleep now holds all three
   comparators in reset through their clock gates (the set and clear gates
   take CLK_OK as an input, and the main comparator runs on a NAND of CLK
   and CLK_OK), so no latch is left to decide in sleep.

Supply step with the reference's output tied to VDD
   Two ways to keep VREF from overshooting a supply step were tried at
   ff_cold and ss_cold and dropped. Moving the Miller capacitor from pg to
   VDD let the reference oscillate between 0.4 and 1.97 V. A 45 um MIM
   square from pg to VDD, beside the Miller capacitor, cut the overshoot
   from 1.55 V to 1.36 V, but slowed the loop, and the power-up rail then
   overshot so far that no skip burst came before the supply step. The
   pump's drive is now held off until the reference is ready, at power-up
   and at every wake, but VREF still overshoots a step from 1.62 to 1.98 V,
   and the regulator bench's step reaches -1.667 V at ss_cold, -1.662 V at
   ss_hot and -1.679 V at tt (-1.614 V at ff_cold). The step stays open in
   signoff/pending until the pump is held off through the overshoot.

Clock-loss timeout after a supply step
   With the clock stopped 8 us after the supply step's last edge, the
   timeout ran 1.82 us at tt and 4.41 us at ss_cold: the step leaves VREF,
   and with it the bias that drains the detector, low for about 10 us. The
   regulator bench now stops the clock 10 us after the step and again after
   the wake's start-up, where the timeout is 0.92 to 1.49 us over the five
   corners. A clock that stops within about 10 us of a supply step can
   still keep RAIL_OK set for up to about 4.4 us.

RAIL_OK early at ff_cold
   At ff_cold the regulator bench sets RAIL_OK 17.4 us after power-up,
   while the rail reaches -1.35 V only at 19.3 us: the set comparator
   decides "ready" with its tap still about 0.1 V above VSS. The regulator
   before the clock-loss detector did the same (RAIL_OK at about 13.5 us
   with the rail near -1.24 V, a run by hand of the earlier bench cut at
   40 us), so it is not new. It is not yet traced, and the rail_at_make row
   of the pump bench is the check that covers it.

RAIL_OK chattering on two mismatch samples
   In `make powerup-samples` at commit 599a6d7, the regulator bench failed
   on 4 of the 20 ff_cold samples. On samples 6 and 16 the third skip burst
   came after the supply step had begun (98.8 and 95.0 us). On samples 4
   and 20 RAIL_OK was low at the supply step: on sample 20 (a run by hand of
   its deck, cut at 96 us) the ready latch sets and clears again on every
   few clock edges from 22.9 us on, with the rail at -1.52 V, the clear tap
   at -0.22 V, rdy high and CLK_OK high all the while. The latch is cleared
   through the clear comparator's side, whose tap is far from its
   threshold, and the cause is not yet traced.

Decoder and its benches
-----------------------

Clock counted twice through d_cosim
   The adc_bridge reads the band between in_low and in_high as unknown, and
   Icarus takes 0 to x and x to 1 as two rising edges. The synchroniser
   advanced twice a period, so the co-simulated decoder switched one clock
   early. The bridge now has one threshold at vdd/2.

Flops clocked on both edges at ff_hot
   With a 1 to 2 ns maximum step and the default trtol, the kit flops of the
   gate netlist were clocked on both edges at ff, 85 C. In one run RX was
   never made (modes_ok 3), and with gear integration an illegal pattern
   appeared. The function bench sets ``trtol=1``, and every corner then
   decodes correctly with a 2 ns maximum step. The pump and idd benches check
   that the enables end in TX.

Probe sine too coarse
   A 2 ns maximum step left the gated 245 MHz probe unresolved, and the gains
   were off by 1 to 2 dB. Idle pulse trains with a limited pulse count put
   breakpoints only inside the probe bursts, which matches a 0.1 ns step at a
   fraction of the CPU.

Gate decoder clocked on both edges in the pump bench
   The pump bench ran the decoder's gate netlist with a 5 ns step and the
   default trtol. At ff_hot one run made TX on a falling clock edge before
   TERM was broken, and in the run of ``signoff sim`` the enables ended in
   TERM (ff_hot) and ISO (ff_cold), never making TX; each run took about
   7 minutes of CPU. The pump bench now runs the decoder RTL through
   d_cosim, as the switching benches do, in under 2 minutes. The function
   bench keeps the gates with ``trtol=1``.

XSPICE tightens the whole circuit
   Once an XSPICE device is in the deck, ngspice drops trtol to 1 for the
   whole circuit, which doubled the time points of each carrier burst. The
   switching benches set ``xtrtol=10`` (switching times within 2 ns of those
   at 1) and the pump bench ``xtrtol=7``, the default trtol.

Switching bench over its CPU budget
   The first run with real cells took more than 7 minutes of CPU at tt.
   Coarser breakpoint trains and KLU brought it to about 5.3 minutes, with the
   switching times unchanged to 0.02 ns.

Two switching decks for one instance
   The into-TX and into-RX decks simulated the same semita_switch from the
   same held rail, at 841 and 862 run-seconds over the five corners in CI.
   They are now one deck, benches/switching.sp, which walks TERM, TX, RX, TX,
   ISO, TX, ISO, RX, TERM and RX with the MODE edges eight clocks apart. The
   TX carrier is gated around the three makes into TX and the ANT carrier
   around the three makes into RX, each with its former hold (350 and
   300 ns), so benches/envelope.ctl takes either one hold or one for each
   transition. Every time is printed under ``t_switch_us``, and the into-RX
   times again under ``t_switch_rx_us`` for the switching_time_rx row.

   The walk as far as ISO to TX is that of the former into-TX deck, and its
   three times agree to 0.11 ns at tt and ss_hot. TERM to RX now starts from
   a TERM that MODE asks for, after eight transitions rather than from reset,
   and the run ends on a shallower rail (VNEG -1.400 V at tt, against
   -1.447 V in the former into-RX deck). It is 1.2 ns faster at tt (1.3109
   against 1.3121 us) and 0.9 ns faster at ss_hot. TX to RX and ISO to RX
   moved by 0.4 ns or less.

   The merge saves little CPU, because the carrier bursts hold the step at
   about a tenth of a carrier period and take nearly nine tenths of the work.
   Only one operating point and the idle clocks of one walk are saved, since
   all six bursts remain. The counts below are ngspice's transient
   iterations, which do not depend on the load of the machine.

   ===========================================  =========  =========
   run                                          tt         ss_hot
   ===========================================  =========  =========
   former into-TX deck                          162,975    155,686
   former into-RX deck                          145,316    132,009
   merged deck                                  302,823    283,186
   merged deck, both carriers at 0 V            36,410
   merged deck, carrier lead 30 ns                         243,134
   ===========================================  =========  =========

   A carrier lead of 30 ns in place of 100 ns gave every time within 0.5 ns
   at ss_hot. It is not in the deck, because the 100 ns start is part of the
   measurement that the datasheet and its plots describe.

Control-language traps
   ``compose ... values 5n -1n`` reads the -1n as a subtraction, so such
   vectors are built with ``let``. ``>`` and ``<`` inside ``let`` are
   redirections, so comparisons use ``gt`` and ``lt``. A vector of one entry
   cannot be indexed, so the measurement code needs two or more transitions
   or modes.

Measurements that read zero outside the run
   A ``meas integ`` whose window lies outside the simulated time returns 0
   with no error, and a probe that never arrives would read as a correct off
   path. The shared measurement code (benches/envelope.ctl,
   benches/probe.ctl) now fails on a missing node, a wrong output step, a
   burst outside the run and an envelope or probe below 1 mV. Its tests are
   in tests/test_measurements.py.

Model lines fitted on the wrong part of their swing
   The first fit of each gate line took its delay and time constant from the
   20% and 80% points. A stack turning on conducts only above about 0.7 V,
   two thirds of the way from VNEG to VDD, and the line is second order (RGCM,
   then RG into each gate), so the fit missed the part that sets the
   envelope. Lines turning on are now fitted between 50% and 90% of their
   swing and lines turning off between 10% and 50%. A fitted delay below zero
   is kept, and the model starts such a line part of the way along its
   exponential, because an intra-assignment delay below zero stalled every
   line in Icarus and left the enables unseen.

Regulator thresholds read late on a ramp
   A transient ramp of VNEG at 83 mV/us read the pumping threshold at
   -1.58 V going down and -1.42 V going up, against about -1.48 V settled.
   The comparators decide once a clock and the ready taps carry capacitors
   to VSS against latch kickback, but the lag of the pumping comparator,
   whose tap is compensated, was not traced further. A DC sweep of the core instead needed gmin stepping
   at every point and ran for over ten minutes. The model bench now reads
   VREF and the three taps at one operating point and solves the linear
   divider for the rail that puts each tap at 0 V (pumping -1.479 V, set
   -1.404 V, clear -1.099 V at tt). The comparators' own offsets are not in
   these figures.

Icarus and strings
   A ``case`` on a string took its first item whatever the name, so every
   line of a parameter file set VDD and the rest kept their defaults, with
   no error. Associative arrays with string keys do not elaborate. The model
   compares names with ``if`` chains, keeps the names it has read in a fixed
   array, and refuses a file that does not set each of its 54 fitted
   parameters exactly once.

Reset without an edge
   A testbench that declares its reset as 0 gives the decoder no falling
   edge, so its enables stay unknown until the first clock. The model's run
   benches start the reset unknown and drive it low at time zero.

Reset synchroniser unseen by Verilator
   The first reset synchroniser for RST_N and CLK_OK cleared its two flops
   and shifted in ones, and its output reset the other registers
   asynchronously. Verilator starts every register at 0, so that output was
   low from the start and never fell, and the logic bench's first reset left
   the enables at 00000 in Verilator (two failures) while Icarus passed. The
   synchroniser flops are now set by the clear and shift in zeros, and the
   other registers are reset by their inverted output, which falls on every
   clear in both simulators.

Clock loss at power-up in the model
   The model's clock-loss detector first counted the clock's stillness from
   minus infinity, so CLK_OK fell on the model's first step and every bench
   began with a sleep. The detector now counts from power-up, so a clock that
   has not started within the timeout is a sleep.

Logic bench slowed by the clock stops
   The model took a 1 ns step at all times, and 200 us of the model alone
   with no line moving took 14.5 s in Icarus, about half of the logic bench.
   Each clock stop adds the reference's start-up on the wake (16.1 us by
   default), and the twelve stops added about 330 us. The model now takes
   1 ns steps while a gate line moves and 25 ns steps otherwise, and an
   enable edge, a pump decision or a wake ends a long step at once.
   The same 200 us take 0.5 s. On the tt defaults the switching time is
   unchanged (1.336 us), and the rail's start-up is 0.48 us later, because
   the model no longer pumps before the first clock edge. The logic bench
   (``scripts/logic_bench.sh``) now runs 530 us in 26 s, against 201 us in
   35 s before.

Model agreement blind to the gate lines
   Both sides of the model_agreement row run the same decoder RTL, so about
   1245 ns of the 1.33 us switching time at tt is latency that they share,
   and gate lines four times too slow still passed the row. The model bench
   now also prints ``make_error_pct``: the part from the make edge of the new
   path's enable (EN_TXS at half VDD on the transistors, the decoder's edge
   in the model) to 90% of the envelope, held within 25% by the project's
   row model_make_agreement. The runs below are ``signoff sim
   signoff/semita_switch.toml model`` at the corner named. The transistor
   side is semita_switch with the extracted transmit arm, the other blocks'
   schematics, the decoder RTL through d_cosim and CLK_OK tied to RST_N.

   ========================  ===============  =========  ==============  ================
   run                       t_make_model_ns  t_make_ns  make_error_pct  switch_error_pct
   ========================  ===============  =========  ==============  ================
   tt, fitted                91               87.02      4.57            0.174
   tt, line taus times four  336              87.02      286.1           18.54
   ff_hot, fitted            78               71.71      8.77            0.360
   ========================  ===============  =========  ==============  ================

   The second run reads tests/cases/model_params_slow_lines_tt.txt (the tt
   fit with its ten ``tau_on`` and ``tau_off`` values four times larger)
   through ``MODEL_PARAMS``, which replaces the fit. The new row fails on it
   and model_agreement does not.

Model awake at power-up
   The model powered up with CLK_OK high and pumped from its first CLK edge.
   The regulator does not: its detector's node starts at VSS, so it powers
   up asleep, and the pump waits for the reference after the first edge as
   after any wake. At tt the model started up in 18.3 us, against 23.8 us in
   the regulator bench (``startup_us``). The model now powers up asleep
   unless it starts from a held rail (``+vneg_start``, as the switching run
   does), and starts up in 24.1 us at tt.

Reference start-up on a wake taken from VREF
   The model's first default for the reference's start-up on a wake, 16.1 us,
   was the regulator bench's VREF start-up to within 1% from 0 V. The pump
   and RAIL_OK wait only for the reference's ready flag, which comes much
   sooner: at tt the regulator bench set RAIL_OK 5.87 us after its wake,
   while VREF came within 1% after 17.5 us. The model bench now runs the
   regulator alone with its rail held at -1.52 V and the clock stopped high
   for 2.8 us, and takes the start-up from the wake's first edge to half a
   period before the rising edge that sets RAIL_OK again (5.75 us at tt).
   The same run gives the clock-loss timeout, from the last rising edge to
   CLK_OK low (1.11 us at tt).

Sleep current read while the divider settled
   The regulator's rail current in sleep was first averaged over 0.5 us,
   1.2 us after CLK_OK fell, and read 22 nA less than awake at tt. Read
   0.5 us later it was 33 nA less, because the divider was still settling
   after VREF collapsed. The model bench now reads the sleeping regulator at
   the operating point of its AC run, where the still clock puts it to
   sleep: 56 nA at tt, against 101 nA awake before the sleep run's first
   edge. The model's rail load in sleep is its load awake less that
   difference.

Sleep run over its time
   The first sleep run (regulator alone, 26 us with a 2 ns step) took 33 s
   at tt, a third of the whole model_rail bench. With a 5 ns step the
   timeout moved by 5 ns and the start-up not at all, in 18 s, and the run
   now ends at 20 us, 16.5 us after the wake. In the model record it took
   10 to 15 s a run at every corner.

Clock-loss timeout after the supply step
   The regulator bench stops its clock high 10 us after the supply step, and
   that stop reads 0.92 us at tt and 1.49 us at ss_cold, while its stop low
   reads 1.10 and 1.07 us. On a settled regulator the stop high reads
   1.11 us at tt (the model bench's sleep run), and a stop low run by hand
   on a copy of that deck reads 1.11 us too. The difference was not traced
   further. The model takes the settled stop high.

Gate-line charge taken from the regulator's sleep
   The model bench's line run holds CLK still, and since the clock-loss
   detector was added the core's regulator fell asleep in it about 1 us
   after the start, inside the window of the term stack's turn-on edge. The
   collapse of VREF poured the divider's charge into VNEG, and the fit took
   it for the line's: ``q_on_pc_ts`` read -1.97 pC at tt and 11.9 pC at
   ff_hot, against about 0.2 pC for the other stacks. With 11.9 pC on every
   entry into TERM, the logic bench's resets drew the ff_hot model's rail
   above -1.10 V, RAIL_OK cleared, and the bench counted 9 failures (in
   Icarus and in Verilator, with the previous model as with this one). The
   line run now keeps the detector's node at VDD through the whole run, and
   ``q_on_pc_ts`` reads 0.13 pC at tt and 0.23 pC at ff_hot. No other
   fit moved by more than 1.1%.

Model's sleep against the regulator bench
   The sleep fits were checked with ``signoff sim signoff/semita_switch.toml
   regulator`` at tt and ss_cold (schematic, regulator and pump alone)
   against the model_rail bench of ``make model-record`` at commit d6ebdf9
   (model, fitted at each corner). The regulator bench's wake follows a 5 us
   stop, and the model's figure for it comes from the model_rail run
   repeated by hand with ``+sleep_us=5``. The model carries the whole core's
   rail load through the stop, and the regulator bench only 0.2 uA, so the
   model's rail sits higher at the wake (-1.38 V at tt) and needs a few
   pump cycles before RAIL_OK.

   ====================================  =========  =========  ===========  ===========
   figure                                tt, bench  tt, model  ss_cold,     ss_cold,
                                                               bench        model
   ====================================  =========  =========  ===========  ===========
   first CLK edge to VNEG at -1.35 V     23.76 us   24.13 us   33.76 us     36.37 us
   clock-loss timeout, CLK stopped high  0.92 us    1.11 us    1.49 us      1.16 us
   clock-loss timeout, CLK stopped low   1.10 us               1.07 us
   wake to RAIL_OK set, 5 us stop        5.87 us    7.00 us    9.62 us      10.00 us
   ====================================  =========  =========  ===========  ===========

Decoder in the OpenROAD flow
----------------------------

Delay cells at the ports
   The first run of the stock flow buffered every port with
   ``clkdlybuf4s15_1``, a delay buffer with slow edges into the level
   shifters. The flow now names ``buf_1`` for the port buffers.

Hold buffers from the setup margin
   A clock uncertainty of 0.25 ns applied to hold as well, and with the
   0.1 ns hold margin the flow put nine ``dlygate4sd3_1`` cells between
   registers. The uncertainty is now 0.25 ns for setup and 0.05 ns for
   hold, no hold buffer is inserted, and the worst hold slack is 0.18 ns
   at the fast corner.

Function bench slowed by the flow's netlist
   With the flow's first netlist (58 cells after the two fixes above) the
   function bench took 165 s at tt against 113 s for the 36-cell Yosys
   netlist, and the idd bench read 2.53 uA against 1.92 uA. The speed
   mapping and the adder map gave ``_4`` gates and half adders, and the
   clock tree was three ``clkbuf_8`` cells and a dummy load. Area mapping
   without the adder map, and no drive above 2, left a clock tree of three
   ``clkbuf_2`` cells, which still cost 54% on the decoder alone (a 30-period
   ngspice run of the decoder, 59 s against 38 s). Hand-edited copies of
   that netlist placed the cost. With the tree bypassed, the run took 38 s.
   With the root buffer alone it took 38 s, and with every register on one
   leaf it took 62 s. The second buffer stage costs the time, and the two
   groups of leaves do not. The clock-tree synthesis builds a root and two
   leaves whatever its clustering options, so flow/post_cts.tcl bypasses
   the leaves and the root drives all 15 registers (0.05 ns of skew). In the
   whole function deck, run by hand beside the old netlist, this takes 7%
   more Newton iterations and 11% more time (128 s against 115 s). A tree of
   three ``clkbuf_1`` took 11% more iterations. Wall times of ``signoff sim``
   varied by half with the load of the machine, so the iterations are the
   figure to compare.

Constraint check read inverted
   OpenSTA's ``check_setup`` returns 1 when it finds nothing, and the flow
   bench first stopped on a clean design. The bench now stops on 0, which an
   SDC without RAIL_OK's input delay gives.

Idd bench stuck in ISO with the flow's netlist
   With the flow's netlist the idd bench at tt ended in ISO (pattern 10)
   instead of TX. The break was made, and on the next edge ``samples[0]``
   fell in one 0.32 ns step while its clock was still at 0.06 V, so
   ``samples[1]`` missed its count. The decoder now loads ``clk_buf`` with
   one buffer instead of 15 register clock pins, and under the trapezoidal
   rule at the bench's 5 ns step a register flipped with its clock low.
   The same netlist decoded every mode in the function bench (``trtol=1``).
   With ``trtol=1`` or 3 the bench made TX, but its supply measurement found
   no whole pump burst after 8 us. The idd bench now integrates with gear, as
   the switching benches do: TX is made and the supply reads 1.80 uA at tt
   (1.92 uA with the synthesised netlist and the trapezoidal rule), in
   165 s.

Rail load read with the pump stopped
   The model's rail load first came from the VNEG current of the whole core
   with the clock stopped: 0.89 uA at tt and 5.5 uA at ff_hot. Most of it
   was the stopped pump itself (0.45 uA at tt, 5.0 uA at ff_hot), whose
   losses in operation the pump fit already holds. The model then started
   up at ff_hot in 24.4 us against 13.8 us on the transistors, and the
   logic bench's fast random requests on the ff_hot fit drew VNEG up until
   RAIL_OK cleared. The model bench now reads the current of a stopped pump
   on its own and takes it out of the load (0.44 uA at tt and ff_hot), and
   the model's start-up at ff_hot reads 13.2 us.

Function bench slowed by the flow's netlist, again
   With the flow's netlist and ``trtol=1`` the function bench took up to
   324 s a run in a whole CI run, the longest run of the configuration. Gear
   integration at the default trtol decoded every mode at tt, ss_cold,
   ss_hot and ff_hot in about 118 s a run, but at ff_cold RX was not made by
   its probe window (RX gain -38.7 dB), so the bench keeps the trapezoidal
   rule with ``trtol=1``.

Function bench from power-up over its time
   Started from a supply ramp with every node at 0 V, the function bench
   waits about 28 us at tt and 40 us at ss_cold for RAIL_OK before its first
   probe, and the gate netlist costs about 12 s of CPU for each simulated
   microsecond (7,064 time points and 153 s for the first 12 us at tt,
   against 17 s with the decoder RTL through d_cosim on the same deck). The
   decoder's 718 devices are about four fifths of the circuit's MOSFETs. KLU
   saved about 10%, a larger maximum step nothing, because the clock and pump
   edges set the step. The default trtol halved the time points, but at
   ff_hot the regulator's ready latch fell between two probes with the rail
   at -1.5 V (RAIL_OK low at the TERM probe), so the bench keeps ``trtol=1``
   with KLU, and its runs are allowed 75 minutes. The first probe comes 36 us into the run, 45 us for parts at 1.62 V.

Sleep bench on the gate netlist
   The sleep bench stops CLK four times and waits 40 us after each
   restart, about 165 us of clocked simulation. At the gate netlist's 12 s
   of CPU a microsecond that is over half an hour a run, so it runs the
   decoder RTL through d_cosim, as the pump and switching benches do (11 to
   12 minutes a run in the last whole CI run, on a loaded machine). The gate netlist's forced TERM on a low CLK_OK is shown by the
   function bench, which starts with the clock still, so CLK_OK holds the
   decoder in reset until the first edges.

Idd bench burst carried the make
   With the reset synchroniser the decoder makes TX on the seventh edge after
   reset, 2.1 us into the idd bench, and the burst that refilled the make's
   90 mV droop ended at 5.1 us. The next burst came 35 us later, after the
   end of the run, so the supply measurement found no burst after 8 us. Taking
   the refill burst instead would count the make's charge in the skip cycle.
   The bench now holds the rail through the make, lifts it to -1.46 V, just
   above the regulated band, and lets it go 25 ns before a clock edge: the
   first burst is a regulation burst, and the run is 14 us instead of 17 us.
   The supply reads 2.01 uA at tt.

Make after a wake above the ready level
   In the sleep bench at tt, after a 300 us stop that let the rail decay to
   -1.04 V, VREF rose to 1.505 V 2 us after the pump was let go, fell to
   1.165 V and settled at 1.25 V about 10 us later. RAIL_OK was set with the
   rail at -1.29 V and VREF at 1.36 V, because the ready comparator reads its
   tap against VREF. The decoder made RX 7 edges later with VNEG at -1.24 V,
   and the rail rose to -1.22 V after the make (rows wake_rail and
   wake_rail_after, -1.30 and -1.25 V). At ff_hot, after a 1 us stop that
   the detector counted as a clock loss, TX was not made again within 25 us.

RAIL_OK cleared for one clock at ff_cold
   In the switching bench at ff_cold the regulator's ready latch cleared
   RAIL_OK at the rising CLK edge of 11.88 us and set it again one clock
   later, with VNEG at -1.47 V and VREF at 1.26 V, far from the -1.10 V
   clear level. The bench then stops, because its check wants RAIL_OK high
   from the first MODE edge on. The run with a 2 ns maximum step cleared it
   twice (8.63 and 10.13 us), and the run with xtrtol 7 instead of 10 not at
   all, so the decision is marginal, not an artefact of a coarse step. The
   gate lines move on the same rising edges on which the clear comparator
   decides, through the compensated divider's coupling to its tap. The
   comparators now take their clock through a gate with CLK_OK, which the
   regulator without the detector did not have. Not traced further; both
   switching rows stand in signoff/pending for ff_cold.
