# semita-switch

semita-switch is a single-pole, three-way antenna switch macro for the 2.45 GHz radio of a wearable
health patch, on SKY130. It connects the antenna pad ANT to the transmit port TX, to the receive port
RX, or to a trimmed 50 ohm termination while the radio sleeps. Every arm is a stack of three
nfet_01v8 devices, each in its own p-well inside a deep n-well. An on stack has its gates at VDD and
its bodies at VSS, and an off stack has both at the negative rail VNEG. A cross-coupled charge pump
makes VNEG from the 4 MHz radio clock, five latch-type level shifters in g5v0d10v5 devices drive the
gate and body lines, and a small decoder changes modes break-before-make.

```
   CLK ──► clkbuf ──┬──────────────────────────────► charge_pump ──► VNEG (reservoir, clamp)
   RST_N ───────────┤                                                       │
   MODE[1:0] ───────┴─► decoder ──► 5 enables ──► level_shifter x5 ◄────────┘
                        (sky130_fd_sc_hd)            │ gate and body lines
                                                     ▼
      TX ──[tx series]──┬──────────── ANT ────────────┬──[rx series]── RX
                        │                │            │
                  [tx shunt]       [term series]   [rx shunt]
                        │                │            │
                       VSS      TN ─[trim bank]─ VSS  VSS        TRIM[3:0] ─► trim bank
```

## Results

Every figure below is the worst over the five corners of the sign-off (tt, ss_cold, ss_hot,
ff_cold, ff_hot), from `signoff run signoff/semita_switch.toml`. All of them are simulated on the
schematic, because no block is drawn yet. The transmit rows of the specification ask for the
extracted transmit arm, which is still to come.

| row | limit | worst | corner | status |
|---|---|---|---|---|
| TX insertion loss, 2.45 GHz | at most 1.5 dB | 0.74 dB | ss_hot | met |
| TX to RX isolation, TX on | at least 25 dB | 45.4 dB | ss_hot | met |
| second harmonic, +10 dBm | at most -45 dBc | -71.3 dBc | ff_cold | met |
| third harmonic, +10 dBm (stretch) | at most -55 dBc | -76.1 dBc | ss_hot | met |
| termination after trim, nine supply and temperature points | 46 to 54 ohm | 46.92 to 52.94 ohm | ff_cold | met |
| the same, 20 mismatch samples at tt | 46 to 54 ohm | 46.78 to 52.77 ohm | tt | met |
| termination before trim (stretch, reported) | 46 to 54 ohm | 42.1 to 55.8 ohm | ff_cold | missed |
| return loss after trim (stretch) | at least 25 dB | 13.1 dB | ff_cold | missed |
| switching time, MODE edge to 90% envelope | at most 2 us | 1.10 us | ss_hot | met |
| VNEG with 0.2 uA added load | at most -1.35 V | -1.50 V | ss_hot | met |
| VNEG start-up to -1.35 V | at most 100 us | 30.1 us | ss_cold | met |
| supply current, TX mode, tt | at most 10 uA | 4.30 uA | tt | met |
| modes right, TERM, TX, RX, ISO | 4 | 4 | every corner | met |
| VNEG no deeper than the clamp limit (own row) | at least -1.75 V | -1.73 V | ff_cold | met |
| VNEG of ss and ff parts at every supply and temperature extreme (own row) | -1.75 to -1.35 V | -1.81 V | ss, 1.98 V, -20 C | missed |
| off-device gate-drain voltage, VNEG -1.75 V, 3:1 (own row) | at most 1.95 V | 2.06 V | ff_hot | missed |
| off-device body-drain voltage, VNEG -1.75 V, 3:1 (own row) | at most 1.95 V | 2.17 V | ff_cold | missed |

The real-number model, the decoder's logic bench, reset test and flow, the transmit arm's layout,
the planted faults and the datasheet are not built yet. Every row that is missed or not yet
measured is listed with its reason in `signoff/pending`.

## Commands

```
make          # netlist the leaves, build the decoder, run every bench at tt
make check    # run the tests, then signoff run on each configuration in signoff/
```

`make test` runs the tests of the trim reading and of the benches' measurement code on their own.
`make trim` runs the production trim over the five corners and 20 mismatch samples at each and
records every result in `doc/trim_record.csv`.

## Tools

The build needs ngspice 45, xschem, Yosys with read_slang, OpenROAD, Icarus Verilog, Python 3 and
the sky130A PDK under `$PDK_ROOT`, and the sign-off tool `signoff`. Continuous integration runs
`.ci/run`, which installs its Debian packages, calls `make check` and prints `signoff/pending`.
The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list.

## Ports

| port | direction | description |
|---|---|---|
| ANT | RF | antenna pad, DC at 0 V through the arms |
| TX | RF in | from the power amplifier, 50 ohm |
| RX | RF out | to the low-noise amplifier, 50 ohm |
| VDD, VSS | supply | 1.62 to 1.98 V, -20 to 85 C |
| CLK | in | 4 MHz radio clock for the decoder and the pump |
| RST_N | in | asynchronous reset, active low, forces TERM |
| MODE[1:0] | in | 00 TERM, 01 TX, 10 RX, 11 ISO, asynchronous to CLK |
| TRIM[3:0] | in | termination code, static, set by the production trim |
| VNEG | out | negative rail, brought out for test only |

CLK must keep running in every mode, TERM included, because the decoder makes each mode on clock
edges and the pump holds VNEG. A MODE change takes effect on the fourth rising CLK edge after it (the
fifth when the two bits are caught on different edges). After power-up, or if the clock was stopped,
you must wait for VNEG to settle before TX carries power: start-up to -1.35 V takes about 30 us on the
schematic at ss_cold (limit 100 us).

| mode | tx series | tx shunt | rx series | rx shunt | term series |
|---|---|---|---|---|---|
| TERM (reset) | off | on | off | on | on |
| TX | on | off | off | on | off |
| RX | off | on | on | off | off |
| ISO | off | on | off | on | off |

## Testbenches and CPU

Each bench is a plain ngspice deck in `benches/`, except the trim, which is a command
(`scripts/trim.py`) that writes its own decks. The CPU time is that of one run at tt on the first
cut, measured with `/usr/bin/time` around `signoff sim ... BENCH --corner tt --samples 0 -j 1`. The pump
figure is the duration of its tt run alone, because the same call also runs the points of the
rail_extremes row.

| bench | instance | prints | CPU at tt |
|---|---|---|---|
| rf_small | semita_core, enables static, VNEG -1.35 V | il_tx_db, iso_tx_rx_db | 1.4 s |
| harmonics | semita_core, +10 dBm, VNEG -1.35 V | h2_dbc, h3_dbc | 17 s |
| stress | semita_core, +10 dBm into 3:1, VNEG -1.75 V | vgd_max_v, vbd_max_v | 14 s |
| trim | semita_core, TERM, DC reading with no port on ANT | r_trimmed_ohm (nine points), r_untrimmed_ohm, return_loss_db, code_step_ohm | 10 s |
| switching | semita_switch, decoder RTL through d_cosim | t_switch_us, six transitions | 286 s |
| pump | semita_switch, TX, from 0 V | vneg_v, startup_us, istart_ua | 182 s |
| idd | semita_switch, TX, settled VNEG | idd_ua | 67 s |
| function | semita_switch, decoder gates, 245 MHz probes | modes_ok | 196 s |

The switching bench gates its carrier on from 100 ns before each make edge until the envelope has
settled, and runs the decoder RTL through d_cosim, so that the carrier's 25 ps steps meet only a few
hundred devices. The function and switching benches start the reservoir at the settled rail of the
pump bench for their supply, because a latch that flips at a weaker rail could stick at the real
one. In CI on eight cores, the spec check of `signoff run` takes about 13 minutes, and the whole of
`.ci/run` about 18 minutes.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf cells: tx_arm, rx_arm, term_arm, level_shifter, charge_pump |
| `spice/` | semita_core and semita_switch, the decoder's d_cosim wrapper |
| `rtl/` | decoder |
| `benches/` | testbenches and their shared measurement code |
| `scripts/` | decoder build, trim procedure and sweep |
| `tests/` | tests of the measurement code, with their inputs in `tests/cases/` |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design notes, trim record |
