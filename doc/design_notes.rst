Design notes
============

Each entry is a failure met while the first cut was designed, with its cause
and the fix that was kept. Figures are from schematic runs at the corner named.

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

Termination stack too resistive
   At W = 640 um the term stack was 3.07 ohm and rose 53% at 1.62 V and
   85 C. It is now 960 um wide (2.05 ohm at tt), which keeps the trimmed value
   inside 46 to 54 ohm at that point.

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

Switching bench over its CPU budget
   The first run with real cells took more than 7 minutes of CPU at tt.
   Coarser breakpoint trains and KLU brought it to about 5.3 minutes, with the
   switching times unchanged to 0.02 ns.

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
