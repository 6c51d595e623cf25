Design review
=============

The plan was reviewed before any design work by readers who had only the
specification and the plan. Each finding below was worked through a concrete
case. The table gives the fix and the test or run that now covers it. A
second reading of the plan added findings C1 to C4. C1 to C3 were checked by
the shortest simulation that shows each one, and C4 by reading the ports and
the decoder. The review of the first cut added R7 to R15, and X1 is the
crossed-corner run that the specification's ranges call for. The review of
the whole built design added R16 to R24, the review of the plan for sleep and
the low-band throw R25 to R29, and a reading of the supply-current figure
R30.

Figures named "full run" come from ``signoff run signoff/semita_switch.toml``
on the last design change (ready latch without holding capacitors, switching
benches on gear integration), with the transmit arm extracted from its layout
and every other block on its schematic; the runs are deterministic and CI
repeats them.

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
     - CPU table in the README, from a whole CI run. The model bench runs
       the decoder RTL through d_cosim with one carrier burst (149 s a run on
       average). The spec check of the whole signoff run took 20 minutes in
       CI on eight cores, and the whole .ci/run 28 minutes. Closed.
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
       edge: 1.058 us at tt, 1.10 us worst. Logic bench (``logic``, Icarus and
       Verilator): TX to RX and back with the bits 1 ns either side of an edge
       and one clock apart, both orders, with the make checked on its exact
       edge and no pattern but ISO before it, 0 failures. Closed.
   * - R5
     - An unregulated rail at ff reaches -1.95 V and puts 2.12 V across off
       devices.
     - medium
     - A diode clamp holds VNEG at -1.73 V worst over the five corners. The
       stress bench prints the off-device voltages with VNEG at -1.75 V into
       3:1.
     - Superseded by R7 and R11: the clamp is gone, and the rows
       stress_gate_drain and stress_body_drain are met at -1.65 V. Closed.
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
     - Row rail_extremes, now on the regulated rail (R7): met, see R7.
       Closed.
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
     - Superseded by R11: the stress bench runs at -1.65 V, the deepest
       instantaneous rail that the rail rows allow, and both rows are met.
       Closed.
   * - C4
     - The plan did not say whether CLK may stop in TERM. If it stops three
       edges after a MODE change, the antenna stays unterminated and VNEG
       decays.
     - low
     - The port table now states that CLK runs in every mode, when a MODE
       change takes effect, and that TX waits for VNEG after power-up or a
       stopped clock.
     - README, Ports. No bench stops the clock. Closed by the stated rule.
   * - R7
     - The diode clamp follows MOS thresholds: an ss part at 1.98 V and
       -20 C settled at -1.81 V, and the off devices saw 2.06 V gate-drain and
       2.17 V body-drain.
     - high
     - Rail regulator (xschem/rail_regulator.sch): a 1.25 V reference from a
       pnp VBE and a 1:24 PTAT difference, a res_high_po divider compensated
       by MIM capacitors across both legs, a clocked comparator that gates the
       pump's drive. The arm change that opened the window was the body
       bootstrap (a MIM capacitor from each body to its drain and source);
       three devices a stack stayed enough (design notes, Bodies lagging the
       RF).
     - Rows rail_settled at the five corners and rail_extremes and
       rail_extremes_ff at ss with 1.98 V and ff with 1.62 V, both
       temperature ends (rail bench): -1.475 to -1.485 V in the full run.
       Stress rows met (R11). Closed.
   * - R8
     - With the MODE bits 260 ns apart, TERM to ISO made TX for 250 ns.
     - medium
     - The decoder makes a mode only after the synchronised mode has held on
       three clocks in a row; the port table allows 400 ns of skew.
     - Switching benches with the three-sample decoder, full run: 1.62 us
       worst into TX (bits caught on adjacent edges) and 1.33 us into RX,
       against 2 us. Logic bench: TERM to ISO and TX to RX with the bits one
       and 1.6 clocks apart in both orders, and MODE0 5 ns before one edge with
       MODE1 5 ns after the next, 0 failures in Icarus and Verilator; the
       planted two-sample decoder (tests/faults/decoder_two_samples.patch)
       gives 93 failures in each. Closed.
   * - R9
     - In CI on a second eight-core machine the switching runs hit their
       20-minute limit and .ci/run took 48 minutes.
     - high
     - Switching split into switching (into TX) and switching_rx, each with
       the carrier held only until the envelope settles; pump bench on the
       decoder RTL; rail mismatch on a short step bench (rail_step); supply
       current from one burst and its skip (benches/supply.ctl).
     - README, CPU tables, measured in a whole .ci/run in a fresh clone of
       commit f641b8f: 28 min 13 s on eight cores here, the longest run
       290 s (model at ff_cold), so about 52 minutes and 9 minutes a run at
       1.85 times slower. The runs stay under a third of their limits there,
       but the whole run does not fit 30 minutes on that machine. Closed for
       this machine only; the second machine was not available to rerun on.
   * - R10
     - A mode change's droop did not fit the rail window.
     - high
     - The settled rail and the droop are judged apart. The regulation
       comparator has a preamplifier with 16 um long input devices, sized
       for about 0.7 mV sigma at the divider tap, 1.3 mV referred to VNEG;
       that share was not separated in a run. The whole rail's spread on 20
       mismatch samples (reference, divider, comparators and pump together)
       is 18.5 mV sigma in the deepest rail at ff_cold and 12.4 mV at ff,
       1.62 V, 85 C (rail_step bench).
     - Rows rail_after_term (-1.345 V worst at ff_cold, against -1.25 V) and
       rail_after_term_mismatch (-1.320 V worst on 20 samples at ff, 1.62 V,
       85 C), full run. rf_small and
       harmonics run once at -1.25 V (outside CI, on copies of the decks):
       1.06 dB loss and 37.8 dB isolation worst (ss_hot), H2 -76.8 dBc and H3
       -75.9 dBc worst (ss_hot). Closed.
   * - R11
     - The deep end of the window overstressed the off devices.
     - medium
     - Body bootstrap (R7); the stress bench runs at -1.65 V, the deepest
       instantaneous rail that the rail rows allow, stated once in the deck.
     - Rows stress_gate_drain 1.911 V and stress_body_drain 1.918 V worst,
       against 1.95 V, on the extracted transmit arm (full run). Rows
       rail_deepest, rail_deepest_mismatch and rail_deepest_startup hold the
       rail at or above -1.65 V. Closed.
   * - R12
     - An uncompensated divider rang after a droop.
     - medium
     - MIM capacitors across both legs of the divider, each at least five
       times the leg's poly capacitance.
     - Rail bench vneg_min_v and vneg_max_v over the skip cycles and the
       step; regulator bench ripple over three skip cycles. Closed.
   * - R13
     - The revised plan's CPU reached about 26 minutes on eight cores.
     - medium
     - Mismatch only at the window's two ends, on the short rail_step bench;
       faults aimed at the shifter bench (1.2 s a run); the carrier benches
       timed with the extracted arm, whose fingers are merged. The model's
       wake-up has its own short bench (model_rail), at which the flying
       capacitor fault is aimed, so that the fault reruns 68 s runs instead
       of the 149 s model bench.
     - As R9. Closed with R9 for this machine.
   * - R14
     - A pump and regulator loaded only by 0.2 uA showed no droop.
     - medium
     - Rail bench on semita_core with its five shifters and three arms, one
       TERM to TX step.
     - Rail bench at every corner and extreme. Closed.
   * - R15
     - At ss_cold the first cut made TX at 2.25 us with VNEG at -0.1 V.
     - high
     - The regulator reports the rail ready (set at -1.40 V, cleared at
       -1.10 V, read on the clock and passed on while the clock is low), and
       the decoder holds TERM until then.
     - Row rail_at_make in the pump bench: VNEG at the TX make edge -1.367 V
       worst (ss_hot) against -1.30 V. Logic bench: the ready flag withheld
       after power-up and for 11 clocks in mid-run, with TX, RX and ISO asked
       for, holds TERM with no other pattern, 0 failures. Closed.
   * - X1
     - The locked corners never pair slow transistors with high supply or
       fast ones with low supply, nor either with the other passive corner.
     - medium
     - Each block's shortest bench run once at four crossings (Crossed
       corners document). The function bench's start failed at ff with res
       and cap high and was mended; no block missed a row once its bench
       started from a settled state.
     - Crossed corners document: every row met at all four crossings.
       signoff/semita_switch_crossed.toml keeps the passive crossings as
       rows in CI on the short benches. Closed.

   * - R16
     - CLK stopped from 60 to 220 us at tt: VNEG decayed from -1.514 to
       -1.198 V with RAIL_OK still high, and a TX asked for in the stop was
       made near -1.23 V.
     - high
     - A clock-loss detector in the regulator clears RAIL_OK, stops the pump
       and powers the reference and comparators down; the flag needs a
       fresh crossing.
     - Regulator bench rows clock_loss_timeout and regulator_sleep_state;
       sleep bench rows wake_rail and wake_rail_after. The detector and the
       forced TERM work; the make after a wake comes at -0.98 to -1.39 V
       (schematic) because RAIL_OK is set while VREF overshoots. Open, in
       signoff/pending.
   * - R17
     - The schematic rx and term arms carried no wire loads, and the trim
       bank's poly, the ANT star and the pad were not estimated.
     - high
     - Loads per um from the drawn transmit arm in both schematics, the
       bank's poly at 0.1 fF/um2, the star and a 60 um pad in semita_core;
       the term stack narrowed to 800 um, with bootstrap on its two devices
       at the ANT end.
     - rf_small and trim at five corners with the loads. Closed.
   * - R18
     - The isolation figure was labelled with the extracted transmit arm,
       though the schematic rx arm sets it.
     - medium
     - Each figure names the view of the block that sets it.
     - README and datasheet tables. Closed.
   * - R19
     - The stress bench looked at one load phase.
     - medium
     - Eight phases of the 3:1 load in one deck.
     - Rows stress_gate_drain and stress_body_drain over eight phases.
       Closed.
   * - R20
     - Gate-line time constants four times too large passed the model
       agreement row (15.4% error).
     - high
     - Own row model_make_agreement on the make-edge-to-90% part alone.
     - Row model_make_agreement; the recorded run with the time constants
       four times too large gives 286% there against 18.5% on
       switch_error_pct (design notes). Closed.
   * - R21
     - No bench started the whole macro from 0 V and reached every mode.
     - medium
     - The function bench starts from a supply ramp with no held state and
       walks TERM, TX, RX and ISO with the routed decoder; the power-up rail
       on 20 samples at ff_cold is a make target.
     - Rows function and function_typical; ``make powerup-samples`` into
       doc/powerup_record.csv. Closed, with four failed samples recorded
       there.
   * - R22
     - A supply dip drove the regulator the wrong way, and a step inside the
       range was never run.
     - medium
     - The pump waits for the reference's ready flag at power-up and on
       every wake; a window on the reference through a supply step is not
       built yet.
     - Rows regulator_supply_step and regulator_supply_step_ready. Open, in
       signoff/pending.
   * - R23
     - A 25 dB termination return loss needs at most 0.146 pF on ANT, and an
       RC network cannot cancel a capacitance.
     - medium
     - None within the kit's models.
     - Stretch row termination_return_loss, printed as missed with its best
       figure; analysis in the README. Closed as out of reach.
   * - R24
     - The README contradicted the design notes on the idd bench.
     - low
     - README from the CI run's idd log.
     - Row supply_current. Closed.
   * - R25
     - A stopped clock left the macro in its last mode, unterminated.
     - high
     - A low CLK_OK forces TERM asynchronously, as RST_N does, with a
       synchronised release.
     - Sleep bench row sleep_falls_to_term (three stops, every corner);
       logic bench cases with CLK held in each mode. Closed.
   * - R26
     - The lb arm costs twice the loss booked for it.
     - medium
     - At least 0.1 dB recovered before the lb arm lands (0.175 dB at
       ss_hot, design notes).
     - rf_small at ss_hot with every estimated load; closed with the
       low-band throw, which is not built yet.
   * - R27
     - A clock-loss detector timed by leakage cannot hold its timeout.
     - medium
     - A designed drain current from the reference's bias.
     - Row clock_loss_timeout, CLK stopped high and low at every corner;
       planted fault detector_drained_by_leakage. Closed.
   * - R28
     - The function row would pass with two modes wrong.
     - medium
     - modes_ok counts the four steps that the row names.
     - function bench; the low band's own row comes with the low-band
       throw, which is not built yet.
   * - R29
     - CI no longer fits in 30 minutes.
     - medium
     - One switching deck for both ports, the sleep bench without a
       carrier, and the trim bench's other points read on the chosen code
       alone.
     - README CPU table from a whole CI run. Open: the run-seconds grew
       with the function bench from power-up and the sleep bench.
   * - R30
     - The supply current's decoder cells, from CDL, lack junction areas.
     - medium
     - README and datasheet say so beside the figure.
     - Row supply_current, met. Open: no idd run with the kit's extracted
       views of the decoder's cells.
