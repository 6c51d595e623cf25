# semita-switch

semita-switch is a single-pole, three-way antenna switch macro for the 2.45 GHz radio of a wearable
health patch, on SKY130. It connects the antenna pad ANT to the transmit port TX, to the receive port
RX, or to a trimmed 50 ohm termination while the radio sleeps. Every arm is a stack of three
nfet_01v8 devices, each in its own p-well inside a deep n-well, with MIM capacitors that bootstrap
each body to its drain and source so that the bodies follow the RF as the gates do. An on stack has
its gates at VDD and its bodies at VSS, and an off stack has both at the negative rail VNEG. A
cross-coupled charge pump makes VNEG from the 4 MHz radio clock, and a rail regulator (a VBE-based
reference, a compensated divider and clocked comparators) skips its drive to hold VNEG near -1.5 V
and reports when the rail is ready. A clock-loss detector in the regulator powers it down about 1 us
after CLK stops. Five latch-type level shifters in g5v0d10v5 devices drive the
gate and body lines, and a small decoder changes modes break-before-make.

```
   CLK ──► clkbuf ──┬──────────────────────────► rail_regulator ──pump_on──► charge_pump ──► VNEG
   RST_N ───────────┤                                 │ RAIL_OK                                 │
   MODE[1:0] ───────┴─► decoder ◄─────────────────────┘                                         │
                        │ 5 enables                                                             │
                        ▼                                                                       │
                   level_shifter x5 ◄───────────────────────────────────────────────────────────┘
                        │ gate and body lines
                        ▼
      TX ──[tx series]──┬──────────── ANT ────────────┬──[rx series]── RX
                        │                │            │
                  [tx shunt]       [term series]   [rx shunt]
                        │                │            │
                       VSS      TN ─[trim bank]─ VSS  VSS        TRIM[3:0] ─► trim bank
```

## Results

Every figure is the worst over the five corners of the sign-off (tt, ss_cold, ss_hot, ff_cold,
ff_hot) unless the row names its corner. The figures come from a whole `.ci/run` in a fresh clone of
commit 5ed5fa9 (`signoff run signoff/semita_switch.toml`), which was stopped after its sleep bench,
and whose circuits are those of this commit; the sleep bench's ff corners come from `signoff sim`
of the same circuits. The runs are deterministic. The transmit arm is simulated from its extracted
layout (capacitance only) in every bench, and every other block from its schematic, so the view
column names the block that sets each figure. The function and idd benches simulate the decoder's
routed netlist from the flow, and the switching, pump and sleep benches its RTL through d_cosim.
Rows marked "own" are the project's, in signoff/semita_switch.toml, and the rest are the
specification's.

| row | limit | worst | where | view of the block that sets it | status |
|---|---|---|---|---|---|
| TX insertion loss, 2.45 GHz | at most 1.5 dB | 1.185 dB | ss_hot | extracted TX arm, schematic rx and term arms on ANT | met |
| TX to RX isolation, TX on | at least 25 dB | 35.8 dB | ss_hot | schematic rx arm | met |
| second harmonic, +10 dBm | at most -45 dBc | -75.9 dBc | ss_hot | extracted TX arm | met |
| third harmonic, +10 dBm (stretch) | at most -55 dBc | -76.1 dBc | ss_hot | extracted TX arm | met |
| termination after trim, nine supply and temperature points | 46 to 54 ohm | 47.10 to 53.45 ohm | ff / ss | schematic term arm | met |
| the same, 20 mismatch samples at tt | 46 to 54 ohm | 47.02 to 53.43 ohm | tt | schematic term arm | met |
| termination before trim (stretch, reported) | 46 to 54 ohm | 42.4 to 56.2 ohm | ff / ss | schematic term arm | missed |
| return loss after trim (stretch) | at least 25 dB | 8.1 dB | ff_cold | schematic term arm and every load on ANT | missed |
| switching time into TX and into RX, MODE edge to 90% envelope | at most 2 us | 1.616 us | ss_hot | extracted TX arm, schematic shifters | met at four corners, ff_cold in signoff/pending |
| switching time into RX (own) | at most 2 us | 1.336 us | ss_hot | schematic rx arm | met at four corners, ff_cold in signoff/pending |
| VNEG with 0.2 uA added load, TX | at most -1.35 V | -1.451 V | ff_hot | schematic pump and regulator | met, ff_hot in signoff/pending (see below) |
| VNEG start-up to -1.35 V | at most 100 us | 35.3 us | ss_cold | schematic pump and regulator | met |
| supply current, TX mode | at most 10 uA | 2.01 uA | tt | every block, routed decoder of CDL cells (see below) | met |
| modes right from power-up, TERM, TX, RX, ISO | 4 | 4 | every corner | every block, routed decoder | met |
| off-device gate-drain voltage, VNEG -1.65 V, 3:1 at eight phases (own) | at most 1.95 V | 1.932 V | ss_cold | schematic term arm | met |
| off-device body-drain voltage, the same (own) | at most 1.95 V | 1.937 V | ss_cold | schematic term arm | met |
| settled rail in TERM, every corner and ss and ff at both supply ends (own) | -1.65 to -1.35 V | -1.461 to -1.488 V | ff 1.62 V 85 C / ss 1.98 V -20 C | schematic regulator | met |
| deepest instantaneous rail, corners / 20 samples (own) | at least -1.65 V | -1.521 / -1.532 V | ss 1.98 V 85 C / ff_cold | schematic regulator | met |
| rail after leaving TERM, corners / 20 samples (own) | at most -1.25 V | -1.347 / -1.331 V | ff 1.62 V 85 C, both | schematic regulator | met |
| rail at the TX make edge after power-up (own) | at most -1.30 V | -1.381 V | ss_hot | schematic regulator | met |
| reference start-up from 0 V (own) | at most 50 us | 20.2 us | ss_hot | schematic regulator | met |
| regulator current, tt (own) | at most 0.8 uA | 0.751 uA | tt | schematic regulator | met |
| clock-loss timeout, CLK stopped high and low (own) | 0.5 to 2 us | 0.94 to 1.49 us | ff_hot / ss_cold | schematic regulator | met |
| regulator asleep after each stop, sleep current at tt (own) | 4 stops; at most 5 nA | 4; 2.45 nA | every corner; tt | schematic regulator | met |
| deepest rail over a supply step 1.98 to 1.62 V and back (own) | at least -1.65 V | -1.667 V | ss_cold | schematic regulator | missed, in signoff/pending |
| RAIL_OK held over the supply step (own) | 1 | 0 | ff_hot | schematic regulator | missed, in signoff/pending |
| termination on ANT 3 us into each of three stops (own) | 3 | 3 | every corner | schematic term arm, RTL decoder | met |
| sleep current, CLK stopped, rail decayed, tt (own) | at most 0.1 uA | 0.0014 uA | tt | every block | met |
| the same at every corner (own, stretch) | at most 0.1 uA | 0.32 uA | ff_hot | every block | missed |
| rail at the make after a wake (own) | at most -1.30 V | -0.975 V | ff_hot | schematic regulator | missed, in signoff/pending |
| highest rail after that make (own) | at most -1.25 V | -0.946 V | ff_hot | schematic regulator | missed, in signoff/pending |
| wake time, first edge to the make (own) | at most 100 us | 16.8 us | ss_cold | schematic regulator | met |
| modes right at the end of the wake windows (own) | 3 | 2 | ss_cold | schematic regulator | missed, in signoff/pending |
| level shifter flips into the term stack, VNEG -1.65 V, corners and 20 samples (own) | 4 | 4 | every run | schematic | met |
| level shifter delay (own) | at most 50 ns | 8.0 ns | ss_hot | schematic | met |
| transmit arm alone, insertion loss (signoff/tx_arm.toml) | at most 1.5 dB | 0.65 dB | ss_hot | extracted | met |
| model against transistors, RX to TX switching time | within 25% | 0.43% | ff_hot | model and extracted TX arm | met |
| model against transistors, make edge to 90% envelope (own) | within 25% | 10.0% | ff_hot | model and extracted TX arm | met |
| model's switching time into TX / into RX (own) | at most 2 us | 1.368 / 1.335 us | ss_hot | model | met |
| decoder logic bench, failed checks (Icarus, Verilator) | 0 | 0, 0 | no corner | RTL and model | met |
| decoder outputs unknown after reset, Icarus | 0 | 0 | no corner | RTL | met |
| decoder flow, routing and antenna violations | 0 | 0 | no corner | routed netlist | met |
| decoder flow, worst slack at slow / fast corner, 5% derate | at least 0 ns | 0.319 / 0.153 ns | flow corners | routed netlist | met |

The loss and isolation carry the estimated loads of the rx and term arms (per um from the drawn
transmit arm), the trim bank's poly capacitance and the ANT star and a 60 um pad (85 fF). With them
the loss at ss_hot read 1.360 dB; a term stack narrowed from 960 to 800 um, with bootstrap on its
two devices at the ANT end only, brings it to 1.185 dB, 0.175 dB recovered for the low-band arm to
come (design notes). The termination's return loss is out of reach: 25 dB at 2.45 GHz needs at most
0.146 pF on ANT, the node carries about 0.7 pF (off series stacks, the on term stack and its wells,
the bank's poly, the star and the pad), and a resistor-capacitor network cannot cancel a capacitance,
so the row needs an inductor, which the kit does not model. Its best figure is 8.1 dB (ff_cold).

The idd bench makes TX with the routed decoder (its log shows the enables in TX at the end), holds
the rail through the make, lets it go at -1.46 V and takes the pump's first burst and the skip after
it: 2.01 uA at tt, over a 57 us cycle. The decoder's kit cells come from their CDL netlists,
without junction areas or layout parasitics, so part of the decoder's clock power is not in the
figure. The bench adds no load on VNEG. The supply-step rows, the wake rows and one wake pattern
at ff_hot are open, with their analysis in signoff/pending and doc/design_notes.rst: a reference that
overshoots after it starts, read by the ready comparator. At ff_cold the switching bench found
RAIL_OK low for one clock with the rail at -1.47 V (design notes), so that corner of both switching
rows is open too. In the last whole run the pump bench at ff_hot read the enables at ISO instead of
TX at its last time point, with every figure equal to an earlier run that read TX, so its four rows
at ff_hot are listed as well.

The datasheet (doc/datasheet.rst) gives the model, the decoder's verification and flow, sleep, and
the curves of `make plots`. The low-band throw is not built yet and stands in `signoff/pending`.

## Real-number model and decoder

model/semita_model.sv models the five gate lines (shifter delay and line time constant), each
stack's on resistance above its threshold and its off capacitance, the port gains at 2.45 GHz with
50 ohm ports, and the negative rail (pump into the reservoir, the regulator's clocked thresholds,
the charge that each moving gate line draws). `semita_switch_model` joins it to the decoder RTL. The
model bench (`scripts/model_bench.py`) fits its 58 parameters at each corner from short block runs,
runs the model, and runs one RX to TX transition on the transistors to compare switching times.
`make model-record` fits it at every corner and runs the logic bench's mode sequences on each fit,
into doc/model_record.csv, failures included.

The decoder (rtl/decoder.sv) has a self-checking testbench around the model in Icarus and
Verilator (benches/logic/decoder_tb.sv, fixed seed, the MODE bits one and 1.6 clocks apart in both
orders and on either side of an edge, reset in every mode, a mode asked for again while breaking,
RAIL_OK withheld, and random requests) and a reset test in Icarus that fails on any unknown output.
`scripts/flow_decoder.sh` runs it through the stock OpenROAD flow on sky130hd with slow and fast
corners and a 5% derate, and `make build` writes the routed netlist as SPICE with the kit's CDL as
masters, for the function and idd benches.

## Commands

```
make          # netlist the leaves, place and route the decoder, draw and extract the transmit arm, run every bench at tt
make check    # run the tests, then signoff run on each configuration in signoff/
make layout   # draw the transmit arm into build/layout
make trim     # the production trim over the five corners and 20 mismatch samples, into doc/trim_record.csv
make plots    # the datasheet's runs into build/plots and its plots into doc/plots (needs matplotlib)
make model-record  # the model fitted at every corner, with the logic bench's sequences, into doc/model_record.csv
make powerup-samples  # the regulator's deepest power-up rail on 20 mismatch samples at ff_cold, into doc/powerup_record.csv
```

`make test` runs the tests of the trim reading, of the benches' measurement code, of the finger
merge, of the plot data, of the model's fits and of the flow bench's report reading on their own. `make layout-png` redraws doc/tx_arm_layout.png with
KLayout. `make plots` takes about 20 minutes on two cores, and CI does not run it.

## Tools

The build needs ngspice 45, xschem, Magic, Netgen, Yosys with read_slang, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, Icarus Verilog, Verilator,
Python 3 with NumPy, KLayout for the layout picture, the sky130A PDK under `$PDK_ROOT`, and the
sign-off tool `signoff`. `make plots` also needs matplotlib, which is installed here with pip.
Continuous integration runs `.ci/run`, which installs its Debian packages, calls `make check` and
prints `signoff/pending`. The last line of `signoff run` is its verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending
list.

## Ports

| port | direction | description |
|---|---|---|
| ANT | RF | antenna pad, DC at 0 V through the arms |
| TX | RF in | from the power amplifier, 50 ohm |
| RX | RF out | to the low-noise amplifier, 50 ohm |
| VDD, VSS | supply | 1.62 to 1.98 V, -20 to 85 C |
| CLK | in | 4 MHz radio clock for the decoder, the pump and the regulator; may stop in any mode, and the macro then sleeps in TERM |
| RST_N | in | asynchronous reset, active low, forces TERM |
| MODE[1:0] | in | 00 TERM, 01 TX, 10 RX, 11 ISO, asynchronous to CLK; the two bits must change within 400 ns of each other |
| TRIM[3:0] | in | termination code, static, set by the production trim |
| VNEG | out | regulated negative rail, about -1.5 V, brought out for test only |
| (internal) RAIL_OK | regulator to decoder | VNEG ready: set below about -1.40 V, cleared above about -1.10 V, read on the clock; cleared when CLK stops |
| (internal) CLK_OK | regulator to decoder | CLK running: low after CLK has been still for more than two periods and at most 2 us; low forces TERM at once, as RST_N does |

After a MODE change the decoder breaks to ISO at once and makes the new mode only when the
synchronised mode has held on three clocks in a row: on the fifth rising CLK edge after the change
when both bits are caught on the same edge, the sixth when they are caught on adjacent edges, and no
later than the seventh with the bits 400 ns apart. No other mode appears in between. The release of
RST_N and the rise of CLK_OK pass through a two-flop synchroniser, so after either the mode is made
on the seventh edge. After power-up, and after every wake, the decoder holds TERM, whatever MODE asks,
until the regulator reports the rail ready on a fresh crossing.

When CLK stops, high or low, in any mode, the clock-loss detector in the regulator lowers CLK_OK
within 0.9 to 1.5 us (regulator bench, schematic, five corners). The decoder goes to TERM at once, the
regulator clears RAIL_OK, stops the pump and powers its reference and comparators down, and the macro
draws 1.4 nA at tt with the rail decayed (sleep bench). When CLK starts again, the reference starts,
the pump refills VNEG and the decoder makes the mode that MODE asks for once RAIL_OK is set again.

| mode | tx series | tx shunt | rx series | rx shunt | term series |
|---|---|---|---|---|---|
| TERM (reset) | off | on | off | on | on |
| TX | on | off | off | on | off |
| RX | off | on | on | off | off |
| ISO | off | on | off | on | off |

## Testbenches and CPU

Each bench is a plain ngspice deck in `benches/`, except the trim, the model, the logic and the flow
benches, which are commands (`scripts/trim.py`, `scripts/model_bench.py`, `scripts/logic_bench.sh`,
`scripts/flow_figures.py`). The seconds are wall-clock seconds of each run inside one whole
`.ci/run` (a fresh clone of commit 5437c47 with an empty HOME, eight runs at a time on an eight-core
machine), read from the times of each run's files. During the switching and function runs three more
ngspice runs shared the machine, so those two are about a third longer than in a run alone. The logic
and flow benches simulate no corner, but signoff runs them once for each corner.

| bench | instance | prints | runs | seconds a run, mean / longest | run-seconds |
|---|---|---|---|---|---|
| rf_small | semita_core, enables static, VNEG -1.35 V | il_tx_db, iso_tx_rx_db | 5 | 5 / 17 | 25 |
| harmonics | semita_core, +10 dBm, VNEG -1.35 V | h2_dbc, h3_dbc | 5 | 142 / 145 | 711 |
| stress | semita_core, +10 dBm into 3:1 at eight phases, VNEG -1.65 V | vgd_max_v, vbd_max_v | 5 | 56 / 101 | 282 |
| trim | semita_core, TERM, DC reading with no port on ANT | r_trimmed_ohm (nine points), r_untrimmed_ohm, return_loss_db, code_step_ohm | 25 | 69 / 75 | 1730 |
| shifter | one level shifter into the term stack's lines, VNEG -1.65 V | flips_ok, delay_ns | 25 | 2 / 2 | 38 |
| regulator | rail_regulator and charge_pump from 0 V, supply step, clock stops, wake | ref_startup_us, vneg_v, ireg_ua, clock_loss_timeout_us, isleep_na, vneg_step_min_v and more | 5 | 227 / 246 | 1136 |
| rail | semita_core, DC ports, TERM for 62 us, one TERM to TX step | vneg_v, vneg_min_v, vneg_max_v, vneg_exit_v | 9 | 120 / 154 | 1081 |
| rail_step | the same, step 10 us in | vneg_min_v, vneg_max_v, vneg_exit_v | 40 | 29 / 44 | 1177 |
| switching | semita_switch, decoder RTL through d_cosim, into TX and into RX | t_switch_us, t_switch_rx_us | 5 | 683 / 717 | 3413 |
| pump | semita_switch, decoder RTL, TX, from 0 V | vneg_v, startup_us, vneg_make_v, vneg_min_v | 5 | 270 / 318 | 1348 |
| idd | semita_switch, decoder's routed netlist, TX | idd_ua | 1 | 227 / 227 | 227 |
| function | semita_switch, decoder's routed netlist, from 0 V, 245 MHz probes | modes_ok, ready_us, vneg_make_v | 5 | 1029 / 1164 | 5144 |
| sleep | semita_switch, decoder RTL, no carrier, four clock stops | term_stops, sleep_ua, wake_us, vneg_wake_v, vneg_after_wake_v, wake_modes_ok | 5 | 647 / 701 | 3237 |
| model | block runs, the model, and semita_switch with the decoder RTL, RX to TX | switch_error_pct, make_error_pct, t_switch_model_us, t_switch_rx_model_us | 5 | 324 / 573 | 1618 |
| model_rail | block runs and the model's wake-up from power-up and from sleep | startup_model_us, wake_model_us and more | 5 | 89 / 156 | 447 |
| logic | decoder and model in Icarus and Verilator, reset test in Icarus | failures, reset_unknowns | 5 | 48 / 52 | 240 |
| flow | the routed decoder, one Liberty corner at a time | violations, slack_slow_ns, slack_fast_ns | 5 | 3 / 4 | 16 |

The spec runs add up to 22069 run-seconds against 8643 in the run of f641b8f, so the
configuration grew about 2.6 times, most of it in the function bench from 0 V with the gate netlist (about 12 s
of CPU for each simulated microsecond, design notes) and in the sleep bench. The run-seconds are not yet
back at the earlier table, and the spec check alone took 3038 s here, over the 30-minute aim of the whole CI run. The longest run, function
at ss_cold, is under a third of its 75 minutes.

The switching bench gates the carrier on from 100 ns before each make edge until the envelope has
settled, and runs the decoder RTL through d_cosim, so that the carrier's 25 ps steps meet only a few
hundred devices; the pump bench runs the RTL too. The function and idd benches keep the decoder's
gates. The supply current comes from one pump burst and the skip after it (benches/supply.ctl,
tested in tests/test_measurements.py): in a steady cycle the rail rises in the skip by what it fell
over the burst, so the skip's slope gives the cycle, 57 us in TX at tt in the idd run, too long to run with
the decoder's gates. Benches that start the reservoir near the regulated rail hold it through a switch for the
operating point and let a failed operating point run 500 us as a transient one, so that the
reference and the compensated divider settle. Magic lists each of the transmit arm's 216 fingers as
a device; `make extract` merges parallel fingers into 12 devices with m, which halves the time of
every bench that holds the arm and gives the same figures.

## Decoder flow

`make decoder`, and so `make build`, runs rtl/decoder.sv through the stock OpenROAD-flow-scripts
Makefile for sky130hd (scripts/flow_decoder.sh with flow/config.mk, flow/constraint.sdc and
flow/post_cts.tcl). The flow works in build/flow and leaves `$FLOW_HOME` untouched. Its final
database is then written as CDL with the kit's cells as masters and wrapped as the `decoder`
subcircuit in build/decoder/decoder_gates.spice, which the function and idd benches include. The tap
cells are left out of that netlist because the kit's CDL gives them no devices. The flow places no
decap cells.

| setting | value |
|---|---|
| clock | 4 MHz, uncertainty 0.25 ns for setup and 0.05 ns for hold |
| timing corners | ss 1.60 V 100 C (slow) and ff 1.95 V -40 C (fast), 5% derates, hold margin 0.1 ns |
| MODE, RAIL_OK, RST_N | asynchronous, bounded by one period, no hold or removal check |
| enables | 50 ns output budget, 30 fF load |
| cells | area mapping, drives of 1 and 2, buf_1 at the ports, one clkbuf_2 for the clock |
| die | 60 x 60 um |

The clock-tree synthesis always builds a root and two leaf buffers, and post_cts.tcl bypasses the
leaves: a second clock stage made the function bench about a third slower (doc/design_notes.rst).
The flow bench (scripts/flow_figures.py, tested in tests/test_flow_figures.py) reads the flow's final
database and parasitics, loads one corner's Liberty at a time in OpenROAD and prints the routing
violations and the worst of setup and hold slack at each corner. It does not rerun the flow.

| figure | limit | value |
|---|---|---|
| violations (routing DRC, antenna, unrouted nets) | at most 0 | 0 |
| slack_slow_ns | at least 0 | 0.319 ns (removal, reset synchroniser to the state register) |
| slack_fast_ns | at least 0 | 0.153 ns |

The figures come from `signoff sim signoff/semita_switch.toml flow` on the routed design of one
`make build`, and the CI run repeats them. The decoder gives 69 cells: 17 registers (the reset
synchroniser's two included), 40 gates, one tie cell, 10 buffers at the ports and on the reset net,
and one clock buffer. CLK_OK is constrained as asynchronous, as RST_N is. The idd bench makes TX
with this netlist; its figure, and what the netlist leaves out of it, are under Results.

## Layout

layout/tx_arm.tcl draws the transmit arm in Magic: both stacks with their resistors, MIM capacitors
and deep n-wells, the devices of a stack alike, side by side and in one orientation.
signoff/tx_arm.toml checks it (DRC, LVS, a capacitance-only extraction and the arm's loss alone).

![transmit arm layout](doc/tx_arm_layout.png)

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf cells: tx_arm, rx_arm, term_arm, level_shifter, charge_pump, rail_regulator |
| `spice/` | semita_core and semita_switch, the decoder's d_cosim wrapper |
| `rtl/` | decoder |
| `model/` | real-number model and its two run benches (a mode change, the rail's wake-up) |
| `flow/` | the decoder's OpenROAD flow configuration, constraints and clock-tree step |
| `layout/` | Magic script of the transmit arm |
| `benches/` | testbenches and their shared measurement code |
| `scripts/` | decoder flow and model build, flow and model benches, trim procedure and sweep, finger merge, layout picture, datasheet plots |
| `tests/` | tests of the measurement code, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `doc/` | datasheet and its plots, design review, design notes, crossed corners, trim record, layout picture |
