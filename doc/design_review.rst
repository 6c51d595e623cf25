Design review
=============

The plan was reviewed before any design work by readers who had only the
specification and the plan. Each finding below was worked through a concrete
case. The table gives the fix and the test or run that now covers it. A
second reading of the plan added findings C1 to C4. C1 to C3 were checked by
the shortest simulation that shows each one, and C4 by reading the ports and
the decoder.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - R1
     - A 2.45 GHz carrier needs a 20 ps step. With the decoder as gates, the
       switching bench would take 20 to 48 minutes a corner and CI over
       165 minutes on two cores.
     - high
     - The switching bench runs the decoder RTL through d_cosim and gates its
       carrier around each make edge. The function bench checks paths with
       245 MHz probes. Both use KLU.
     - CPU table in the README, measured at tt. The spec check of the whole
       signoff run took 13 minutes in CI on eight cores. Closed.
   * - R2
     - The first 4-bit bank stepped by up to 1.75 ohm at the res-low corner,
       and ss_hot reached 54.2 ohm after trim.
     - medium
     - Bank of a 56.6 ohm fixed branch and 15 separate 2050 ohm unit cells,
       switches at 0.6% of a cell, term stack 2.05 ohm, target 49.5 ohm.
     - Trim bench, nine points at every corner and on 20 mismatch samples:
       46.67 to 53.12 ohm. The code step is printed, 1.29 ohm worst at ff
       (1.32 ohm in some mismatch samples, over the 1.3 ohm budget but inside
       the row). Closed.
   * - R3
     - A 50 ohm port on ANT during the DC reading reads the termination in
       parallel with 50 ohm, so the search runs off the end of the code range.
     - medium
     - The DC reading forces its current with no port on ANT. Return loss is a
       separate AC run with the port.
     - tests/test_trim_reading.py with a known reading, and r_untrimmed_ohm at
       tt (48.29 ohm) against 48.25 ohm by hand. Closed.
   * - R4
     - MODE bits caught on different edges made an intermediate TERM and a
       switching time of up to 2.05 us.
     - medium
     - The decoder re-samples the mode at the make edge and stays in ISO one
       more clock if it changed.
     - Switching bench, TX to RX with the bits 1 ns either side of a clock
       edge: 1.058 us at tt, 1.10 us worst. The logic-bench case with the bits
       one clock apart waits for the logic bench (pending). Closed for the
       transistors.
   * - R5
     - An unregulated rail at ff reaches -1.95 V and puts 2.12 V across off
       devices.
     - medium
     - A diode clamp holds VNEG at -1.73 V worst over the five corners. The
       stress bench prints the off-device voltages with VNEG at -1.75 V into
       3:1.
     - Rows rail_clamp (met), stress_gate_drain (2.06 V) and
       stress_body_drain (2.17 V) against 1.95 V. Open, in the pending list.
   * - R6
     - At start-up the core n+ drains forward-bias their p-wells, and the
       parasitic npn draws current that BSIM4 does not show.
     - medium
     - Core in g5v0d10v5, p-wells and n-wells switched, npn_05v5 at each core
       NMOS drain as an estimated device.
     - Pump bench with the npn present: start-up 30.1 us at ss_cold, mean VDD
       current during start-up (istart_ua) printed. Closed.
   * - C1
     - The diode clamp follows MOS thresholds, so an ss part at 1.98 V and
       -20 C, which no corner pairs, leaves the clamp off.
     - medium
     - Row rail_extremes takes ss and ff parts to all four supply and
       temperature extremes. A limit that follows no threshold is not built.
     - Row rail_extremes: -1.81 V at ss, 1.98 V, -20 C. Open, in the pending
       list.
   * - C2
     - Benches that start the reservoir at -1.35 V switch the level shifters
       at a weaker rail than they meet in use.
     - medium
     - The function and switching benches start at the settled pump rail of
       their supply. A block run of the level shifter (not kept in CI)
       flipped in every direction at every corner with VNEG at -1.35, -1.55
       and -1.75 V, 5.2 ns worst.
     - Function and switching benches at every corner (modes_ok 4, switching
       1.10 us worst). Closed.
   * - C3
     - With VNEG at the clamp's -1.75 V, 3:1 at ANT gives 2.00 V across off
       devices by hand, against 1.95 V.
     - medium
     - The stress bench holds VNEG at -1.75 V, and the project's rows
       stress_gate_drain and stress_body_drain hold the result to 1.95 V.
       At -1.65 V the gate-drain figure is 1.95 to 1.96 V.
     - Stress bench at every corner: 2.06 V and 2.17 V. Open, in the pending
       list.
   * - C4
     - The plan did not say whether CLK may stop in TERM. If it stops three
       edges after a MODE change, the antenna stays unterminated and VNEG
       decays.
     - low
     - The port table now states that CLK runs in every mode, when a MODE
       change takes effect, and that TX waits for VNEG after power-up or a
       stopped clock.
     - README, Ports. No bench stops the clock. Closed by the stated rule.
