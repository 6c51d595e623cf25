Crossed corners
===============

The five locked corners pair slow transistors with low supply and high
resistors and capacitors, and fast ones with high supply and low passives. The
specification's ranges also allow the crossings. Each block's shortest bench
was run once, outside CI, at four of them:

* ``ss198``: ss transistors, res and cap high, 1.98 V, -20 C
  (``signoff sim signoff/semita_switch.toml BENCHES --corner ss_cold --at vdd=1.98 --at temp=-20 --samples 0``)
* ``ff162``: ff transistors, res and cap low, 1.62 V, 85 C
  (``signoff sim signoff/semita_switch.toml BENCHES --corner ff_hot --at vdd=1.62 --samples 0``)
* ``ss_rclow``: ss transistors, res and cap low, 1.62 V, 85 C
* ``ff_rchigh``: ff transistors, res and cap high, 1.98 V, -20 C

The last two ran from a scratch copy of signoff/semita_switch.toml with those
two corners added; they are also the corners of
signoff/semita_switch_crossed.toml, which CI runs. BENCHES is rf_small, stress,
trim, shifter, regulator, rail and function: the arms, the trim bank, a level
shifter, the regulator alone, the pump and regulator in the core, and the
decoder's gates in the whole macro. The transmit arm is the extracted layout
in every run; every other block is its schematic.

Results
-------

Runs of the design with the mended ready latch, in build/work folders that
are not kept. They still had the two 50 fF holding capacitors in the latch,
taken out afterwards (design notes, Ready latch flipped between time points);
the passive crossings below are rerun without them in every CI run, and the
other two were not rerun: the two supply and temperature crossings from signoff/semita_switch.toml
as above, and the two passive crossings from a scratch copy with those
corners added. Limits in brackets are the specification's or, for the rail,
stress, shifter and regulator rows, the project's own.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 16

   * - figure
     - ss198
     - ff162
     - ss_rclow
     - ff_rchigh
   * - TX insertion loss, dB (at most 1.5)
     - 0.837
     - 0.880
     - 0.975
     - 0.702
   * - TX to RX isolation, dB (at least 25)
     - 41.6
     - 40.7
     - 39.4
     - 45.1
   * - off gate-drain / body-drain at -1.65 V, V (at most 1.95)
     - 1.906 / 1.909
     - 1.911 / 1.917
     - 1.912 / 1.915
     - 1.907 / 1.912
   * - trimmed termination, nine points, ohm (46 to 54)
     - 47.10 to 52.85
     - 46.88 to 52.88
     - 46.62 to 52.27
     - 46.89 to 52.96
   * - untrimmed termination, ohm (stretch, 46 to 54)
     - 55.79
     - 42.03
     - 42.79
     - 54.88
   * - level shifter flips (4) / worst delay, ns (at most 50)
     - 4 / 5.4
     - 4 / 5.8
     - 4 / 8.1
     - 4 / 3.8
   * - regulator alone: rail, V / reference start-up, us (at most 50)
     - -1.500 / 17.8
     - -1.501 / 15.0
     - -1.505 / 14.8
     - -1.498 / 21.1
   * - regulator current, uA (0.8 at tt only)
     - 0.62
     - 0.85
     - 0.87
     - 0.61
   * - core rail settled / deepest / after TERM, V
     - -1.485 / -1.512 / -1.373
     - -1.475 / -1.481 / -1.355
     - -1.479 / -1.489 / -1.350
     - -1.482 / -1.503 / -1.369
   * - function, modes right (4) / VNEG at the end, V
     - 4 / -1.467
     - 4 / -1.341
     - 4 / -1.338
     - 4 / -1.465

Every row of the specification and of the project's own configuration that
applies there is met at all four crossings, except the stretch rows that the
locked corners miss as well (termination before trim, return loss after trim,
11.3 to 13.1 dB against 25 dB).

What failed, and what was done
------------------------------

* Function bench at ff_rchigh, first run (before the regulator's start was
  mended): the operating point landed with the regulator's reference and
  ready latch in their start-up state, RAIL_OK stayed low, the decoder held
  TERM and only one mode was right. The circuit did what it is meant to do
  from that state; the bench's start was wrong. Node sets for every node of
  the reference, the divider and the ready flag (now in benches/switch_start.sp)
  mended that run.
* The same kind of start then failed the rail bench at ff_cold: with VNEG
  held by ``.ic`` the operating point failed, the transient one ignored
  ``.ic``, and in its default 10 us the divider did not settle. Every bench
  that starts the reservoir near its settled value now holds it through a
  switch for the operating point (benches/rail_hold.sp) and lets a failed
  operating point run 500 us as a transient one. All the runs in the table
  were made with that start.
* With the ready threshold at -1.40 V, the first runs after the crossings
  showed RAIL_OK falling in a TERM to TX droop (switching bench, ff_cold).
  The regulator's ready latch was mended (design notes, RAIL_OK dropped in a
  mode change), and the table above is from the mended regulator.
* The regulator draws 0.85 to 0.87 uA at 85 C (ff162, ss_rclow) against the
  0.8 uA that its row sets at tt. The row is a typical budget and is met
  there; the hot figure is recorded here and in the README.
* At ff162 and ss_rclow the function bench ends with VNEG at -1.34 V, after
  four mode changes in 6 us at 1.62 V. That is inside the -1.25 V that the
  rail_after_term row allows after a single change, and no row reads it.
* The regulator bench at ss198 found its fourth skip burst at 119 us, 1 us
  before the end of its run then; the bench now runs 130 us.

No block stopped working or missed a row once its bench started from a
settled state, so no supply and temperature crossing needed an ``at`` row
of its own. The passive crossings stay in CI as
signoff/semita_switch_crossed.toml, on the short benches (rf_small, stress,
trim, shifter and rail); the function bench is not among them, because at
about three minutes a run it would be the longest run of that
configuration.
