#!/usr/bin/env python3
"""Real-number model bench: block runs, fitted parameters, model runs and one transistor transition."""

import math
import os
import re
import subprocess
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_fit  # noqa: E402
from model_fit import FitError  # noqa: E402
from trim import SPICEINIT  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STDCELLS = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"),
                        "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")

STACKS = ["txs", "txh", "rxs", "rxh", "ts"]
PORT = 50.0
PROBE = 0.01
CLOCK = 250e-9
VNEG_LINES = -1.52

# gate-line runs: one stack moves at each edge, 800 ns apart, with the DC probe on the port the
# edge's path reaches (ANT for the term stack, TX and RX for their arms)
# The run starts in TERM, so the term stack leaves it a second time to reach ISO for the arms;
# each stack and direction is fitted on its first edge.
SLOT = 800e-9
EDGES = [
    ("ts", 0, "ant"), ("ts", 1, "ant"), ("ts", 0, "ant"),
    ("txh", 0, "tx"), ("txs", 1, "tx"), ("txs", 0, "tx"), ("txh", 1, "tx"),
    ("rxh", 0, "rx"), ("rxs", 1, "rx"), ("rxs", 0, "rx"), ("rxh", 1, "rx"),
]
GATE_NODES = {"txs": "xcore.xtx.g2_s", "txh": "xcore.xtx.g2_h", "rxs": "xcore.xrx.g2_s",
              "rxh": "xcore.xrx.g2_h", "ts": "xcore.xterm.g2_s"}
# parts of each line's swing that the fit follows: where a stack turning on reaches a few times
# its on resistance, and where a stack turning off stops conducting
ON_FRACTIONS = (0.5, 0.9)
OFF_FRACTIONS = (0.1, 0.5)
TERM = {"txs": 0, "txh": 1, "rxs": 0, "rxh": 1, "ts": 1}


# transistor transition, RX to TX with both MODE bits 5 ns after edge 10, TX made on edge 15
MODE_EDGE = 10
MAKE_EDGE = 15
LEAD = 100e-9
HOLD = 350e-9
CARRIER = 2.45e9


def edge_time(k):
    return 125.5e-9 + k * CLOCK


def inline(path):
    """A deck file with $ROOT resolved and its includes inlined."""
    lines = []
    with open(path) as handle:
        for line in handle:
            match = re.match(r"\s*\.include\s+(\S+)", line)
            if match:
                name = match.group(1)
                if name.startswith("$ROOT/"):
                    name = os.path.join(ROOT, name[len("$ROOT/"):])
                elif not os.path.isabs(name):
                    name = os.path.join(os.path.dirname(path), name)
                lines.append(inline(name))
            else:
                lines.append(line.rstrip("\n").replace("$ROOT", ROOT))
    return "\n".join(lines)


def pwl(points):
    return "pwl(" + " ".join("%.6e %.6g" % point for point in points) + ")"


def step_points(start, changes):
    points = [(0.0, start)]
    level = start
    for time, value in changes:
        if value != level:
            points += [(time, level), (time + 1e-9, value)]
            level = value
    return points


def line_times():
    return [200e-9 + index * SLOT for index in range(len(EDGES))]


def lines_deck(header, netlist):
    times = line_times()
    end_lines = times[-1] + SLOT
    lines = ["semita-switch model bench, gate lines and rail thresholds",
             ".include %s" % header, ".include %s" % netlist,
             ".include %s/spice/semita_core.spice" % ROOT,
             ".param vneg_start = %g" % VNEG_LINES, "",
             "* supplies, clock and rail",
             "vdd VDD 0 {vdd}",
             "vclk CLK 0 0"]

    lines.append("vneg VNEG 0 %g" % VNEG_LINES)
    lines += ["", "* enables from TERM, one stack an edge"]
    for stack in STACKS:
        changes = [(time, level) for (name, level, _), time in zip(EDGES, times) if name == stack]
        lines.append("ve_%s pe_%s 0 %s" % (stack, stack, pwl(step_points(TERM[stack], changes))))
        lines.append("be_%s EN_%s 0 v = v(VDD)*v(pe_%s)" % (stack, stack.upper(), stack))

    # DC probe on one port at a time, 50 ohm on every port
    lines += ["", "* DC probe through 50 ohm, on the port of each group of edges"]
    for port in ("ant", "tx", "rx"):
        group = [time for (_, _, where), time in zip(EDGES, times) if where == port]
        start, stop = group[0] - 100e-9, group[-1] + SLOT - 100e-9
        points = [(0.0, PROBE if start <= 0 else 0.0)]
        if start > 0:
            points += [(start, 0.0), (start + 1e-9, PROBE)]
        points += [(stop, PROBE), (stop + 1e-9, 0.0)]
        lines.append("vp_%s p_%s 0 %s" % (port, port, pwl(points)))
        lines.append("rp_%s p_%s %s %g" % (port, port, port.upper(), PORT))
    lines += ["", "* mid trim code",
              "vt3 TRIM3 0 0", "vt2 TRIM2 0 {vdd}", "vt1 TRIM1 0 {vdd}", "vt0 TRIM0 0 {vdd}", "",
              "xcore ANT TX RX EN_TXS EN_TXH EN_RXS EN_RXH EN_TS TRIM3 TRIM2 TRIM1 TRIM0 CLK VNEG RAIL_OK CLK_OK VDD 0 semita_core",
              "", inline(os.path.join(ROOT, "benches/core_start.sp")), "",
              "* keep the regulator awake with the clock still",
              "* Asleep after its timeout, it would pour the divider's charge into VNEG over the edge",
              "* that falls then, and that edge's charge fit would take it for the gate line's.",
              "swatch_keep xcore.xreg.watch watch_hold watch_keep_ctl 0 watch_hold_switch",
              "vwatch_keep_ctl watch_keep_ctl 0 1", "",
              ".option klu method=gear", "", ".control", "set num_threads=1",
              "save v(ANT) v(TX) v(RX) v(xcore.xterm.tn) i(vneg) v(xcore.pump_on) v(xcore.xreg.vref) v(xcore.xreg.tr) v(xcore.xreg.ts) v(xcore.xreg.tc) "
              + " ".join("v(%s)" % node for node in GATE_NODES.values()),
              "* a failed operating point falls back to a 500 us transient one, in which the divider settles",
              "optran 1 1 1 1u 500u 0",
              "tran 1n %.6e 0 1n" % end_lines,
              "linearize",
              "let ant = v(ANT)", "let tx = v(TX)", "let rx = v(RX)", "let tn = v(xcore.xterm.tn)",
              "let ineg = i(vneg)"]
    for stack, node in GATE_NODES.items():
        lines.append("let g_%s = v(%s)" % (stack, node))
    lines += ["set wr_singlescale", "set wr_vecnames",
              "wrdata lines.txt ant tx rx tn ineg " + " ".join("g_" + s for s in STACKS), "",
              "* read the divider of the regulator and the rail's load before the first edge",
              "meas tran vref find v(xcore.xreg.vref) at=150n",
              "meas tran tap_target find v(xcore.xreg.tr) at=150n",
              "meas tran tap_set find v(xcore.xreg.ts) at=150n",
              "meas tran tap_clear find v(xcore.xreg.tc) at=150n",
              "meas tran i_rail avg i(vneg) from=100n to=190n",
              "meas tran pump_drive find v(xcore.pump_on) at=150n",
              "echo \"divider $&vref $&tap_target $&tap_set $&tap_clear $&i_rail\"",
              "echo \"pump_drive $&pump_drive\"",
              ".endc", ".end", ""]
    return "\n".join(lines)


def ac_deck(header, netlist):
    """Three copies of the core, each held in one mode, and the pump alone for its reservoir."""
    modes = {"iso": {"txs": 0, "txh": 1, "rxs": 0, "rxh": 1, "ts": 0, "source": "ANT"},
             "txm": {"txs": 1, "txh": 0, "rxs": 0, "rxh": 1, "ts": 0, "source": "TX"},
             "rxm": {"txs": 0, "txh": 1, "rxs": 1, "rxh": 0, "ts": 0, "source": "RX"}}
    lines = ["semita-switch model bench, off capacitances and reservoir",
             ".include %s" % header, ".include %s" % netlist,
             ".include %s/spice/semita_core.spice" % ROOT, "",
             "vdd VDD 0 {vdd}", "vneg VNEG 0 %g" % VNEG_LINES, "vclk CLK 0 0",
             "vt3 TRIM3 0 0", "vt2 TRIM2 0 {vdd}", "vt1 TRIM1 0 {vdd}", "vt0 TRIM0 0 {vdd}"]
    for mode, setting in modes.items():
        lines += ["", "* core held in %s, AC source at %s" % (mode, setting["source"])]
        for stack in STACKS:
            lines.append("ve_%s_%s en_%s_%s 0 %s" % (mode, stack, mode, stack, "{vdd}" if setting[stack] else "0"))
        for port in ("ANT", "TX", "RX"):
            if port == setting["source"]:
                lines.append("vs_%s s_%s 0 dc 0 ac 1" % (mode, mode))
                lines.append("rs_%s s_%s %s_%s %g" % (mode, mode, port, mode, PORT))
            else:
                lines.append("r%s_%s %s_%s 0 %g" % (port.lower(), mode, port, mode, PORT))
        lines.append("x%s ANT_%s TX_%s RX_%s %s TRIM3 TRIM2 TRIM1 TRIM0 CLK VNEG ok_%s clk_ok_%s VDD 0 semita_core"
                     % (mode, mode, mode, mode, " ".join("en_%s_%s" % (mode, s) for s in STACKS), mode, mode))
        for stack in STACKS:
            gate = "{vdd}" if setting[stack] else str(VNEG_LINES)
            body = "0" if setting[stack] else str(VNEG_LINES)
            lines.append(".nodeset v(x%s.g_%s)=%s v(x%s.b_%s)=%s" % (mode, stack, gate, mode, stack, body))
    lines += ["", "* reservoir of a pump held off, read with an AC current",
              "xcap CLK 0 neg_cap VDD 0 charge_pump",
              "vbias bias 0 %g" % VNEG_LINES, "rbias bias neg_cap 1g", "icap 0 neg_cap dc 0 ac 1", "",
              "* static rail current of a stopped pump, with its drive off and on",
              "xleak_off CLK 0 neg_off VDD 0 charge_pump", "vleak_off neg_off 0 %g" % VNEG_LINES,
              "xleak_on CLK VDD neg_on VDD 0 charge_pump", "vleak_on neg_on 0 %g" % VNEG_LINES, "",
              "* regulator asleep, with its clock still",
              "xsleep CLK neg_sleep pump_sleep ok_sleep clk_ok_sleep VDD 0 rail_regulator",
              "vsleep neg_sleep 0 %g" % VNEG_LINES, "",
              ".control", "set num_threads=1", "op",
              "let leak_off = i(vleak_off)", "let leak_on = i(vleak_on)",
              "echo \"pump_static $&leak_off $&leak_on\"",
              "let regulator_sleep = i(vsleep)", "let clk_ok_sleep = v(clk_ok_sleep)",
              "echo \"regulator_sleep $&regulator_sleep $&clk_ok_sleep\"",
              "ac lin 1 %g %g" % (CARRIER, CARRIER)]
    for mode in modes:
        for node in ("ANT_%s" % mode, "TX_%s" % mode, "RX_%s" % mode, "x%s.xterm.tn" % mode):
            name = node.replace(".", "_").lower()
            lines += ["let re_%s = real(v(%s))" % (name, node), "let im_%s = imag(v(%s))" % (name, node),
                      "echo \"ac %s $&re_%s $&im_%s\"" % (name, name, name)]
    lines += ["ac lin 1 1e6 1e6", "let zcap = abs(v(neg_cap))",
              "echo \"reservoir_impedance $&zcap\"", ".endc", ".end", ""]
    return "\n".join(lines)


def pump_deck(header, netlist):
    lines = ["semita-switch model bench, pump start-up",
             ".include %s" % header, ".include %s" % netlist, "",
             "vdd VDD 0 {vdd}",
             "vclk clk_source 0 pulse(0 {vdd} 125n 1n 1n 124n 250n)", "rclk clk_source CLK 50",
             "xpump CLK VDD VNEG VDD 0 charge_pump", "iload 0 VNEG 0.2u", "",
             ".option klu method=gear", "", ".control", "set num_threads=1",
             "save v(VNEG) v(CLK)", "tran 2n 20.1u uic", "linearize", "let vneg = v(VNEG)", "let clk = v(CLK)",
             "set wr_singlescale", "set wr_vecnames", "wrdata pump.txt vneg clk", ".endc", ".end", ""]
    return "\n".join(lines)


# regulator's clock loss and wake, alone with its rail held at the line runs' rail: the clock
# starts at 125 ns, stops high 10 ns after a rising edge, and restarts where the running clock
# is high, so that no edge is cut short and the wake's first edge is a falling one
SLEEP_STOP = 0.6355e-6
SLEEP_RESTART = 3.435e-6
SLEEP_END = 20e-6
AWAKE_READ = (20e-9, 100e-9)


def sleep_deck(header, netlist):
    lines = ["semita-switch model bench, clock loss and wake of the regulator",
             ".include %s" % header, ".include %s" % netlist, "",
             "vdd VDD 0 {vdd}",
             "vclk clk_unit 0 pulse(0 1 125n 1n 1n 124n 250n)",
             "vrun run 0 pwl(0 1 %.6e 1 %.6e 0 %.6e 0 %.6e 1)"
             % (SLEEP_STOP, SLEEP_STOP + 1e-9, SLEEP_RESTART, SLEEP_RESTART + 1e-9),
             "bclk clk_source 0 v = v(VDD)*(v(run)*v(clk_unit) + 1 - v(run))",
             "rclk clk_source CLK 50",
             "vneg VNEG 0 %g" % VNEG_LINES,
             "xreg CLK VNEG PUMP_ON RAIL_OK CLK_OK VDD 0 rail_regulator",
             "* one kit gate input on each flag",
             "cok RAIL_OK 0 2f", "cclk_ok CLK_OK 0 2f", "",
             "* start awake and ready, as the core's benches do"]
    with open(os.path.join(ROOT, "benches/core_start.sp")) as handle:
        for line in handle:
            if line.startswith(".nodeset") and "xcore.xreg." in line:
                lines.append(line.rstrip("\n").replace("xcore.xreg.", "xreg."))
    lines += ["vwatch_hold watch_hold 0 {vdd}",
              "swatch_hold xreg.watch watch_hold watch_hold_ctl 0 watch_hold_switch",
              "vwatch_hold_ctl watch_hold_ctl 0 pwl(0 1 1n 0)",
              ".model watch_hold_switch sw(vt=0.5 vh=0 ron=1 roff=1e12)", "",
              ".option klu method=gear", "", ".control", "set num_threads=1",
              "save v(CLK) v(RAIL_OK) v(CLK_OK) i(vneg)",
              "optran 1 1 1 1u 500u 0",
              "* a 5 ns step gives the 2 ns step's timeout and wake within 5 ns, in about half the time",
              "tran 5n %.6e 0 5n" % SLEEP_END,
              "linearize",
              "let clk = v(CLK)", "let ok = v(RAIL_OK)", "let clk_ok = v(CLK_OK)", "let ineg = i(vneg)",
              "set wr_singlescale", "set wr_vecnames", "wrdata sleep.txt clk ok clk_ok ineg",
              ".endc", ".end", ""]
    return "\n".join(lines)


def transition_deck(header, netlist):
    mode_time = edge_time(MODE_EDGE) + 5e-9
    make_time = edge_time(MAKE_EDGE)
    stop = make_time + HOLD + 50e-9
    start = make_time - LEAD
    lines = ["semita-switch model bench, RX to TX on the transistors",
             ".include %s" % header, ".include %s" % netlist, ".include %s" % STDCELLS,
             inline(os.path.join(ROOT, "spice/semita_switch.spice")),
             inline(os.path.join(ROOT, "spice/decoder_cosim.spice")),
             ".param vneg_start = -1.50", "",
             "vdd VDD 0 {vdd}",
             "vclk clk_source 0 pulse(0 {vdd} 125n 1n 1n 124n 250n)", "rclk clk_source CLK 50",
             "vrst rst_source 0 pwl(0 0 600n 0 601n {vdd})", "rrst rst_source RST_N 50",
             "* RX, then TX with both bits 5 ns after edge %d" % MODE_EDGE,
             "vmode1 mode1_source 0 pwl(0 {vdd} %.6e {vdd} %.6e 0)" % (mode_time - 0.5e-9, mode_time + 0.5e-9),
             "vmode0 mode0_source 0 pwl(0 0 %.6e 0 %.6e {vdd})" % (mode_time - 0.5e-9, mode_time + 0.5e-9),
             "rmode1 mode1_source MODE1 50", "rmode0 mode0_source MODE0 50",
             "vtrim3 TRIM3 0 0", "vtrim2 TRIM2 0 {vdd}", "vtrim1 TRIM1 0 {vdd}", "vtrim0 TRIM0 0 {vdd}",
             "xsw ANT TX RX CLK RST_N MODE1 MODE0 TRIM3 TRIM2 TRIM1 TRIM0 VNEG VDD 0 semita_switch",
             inline(os.path.join(ROOT, "benches/switch_start.sp")), "",
             "* 0 dBm carrier from 100 ns before the make edge",
             "vgate gate 0 pwl(0 0 %.6e 0 %.6e 1 %.6e 1 %.6e 0)"
             % (start - 10e-9, start, make_time + HOLD, make_time + HOLD + 10e-9),
             "bcarrier tx_source 0 v = 0.632 * v(gate) * sin(2*pi*%g*time)" % CARRIER,
             "rtx tx_source TX 50", "rant ANT 0 50", "rrx RX 0 50", "",
             ".option klu method=gear", "", ".control", "set num_threads=1", "set xtrtol=10",
             "save v(ANT) v(RX) v(VNEG) v(VDD) v(xsw.rail_ok) v(xsw.en_txs)",
             "set transitions = ( RX-TX )",
             "compose mode_time values %.6e %.6e" % (mode_time, mode_time),
             "compose make_time values %.6e %.6e" % (make_time, make_time),
             "compose into_rx values 0 0",
             "let lead = %g" % LEAD, "let hold = %g" % HOLD, "let carrier = %g" % CARRIER,
             "let step = 1/(16*carrier)", "let stop = %.6e" % stop,
             "optran 1 1 1 1u 500u 0", "tran $&step $&stop 0 10n",
             "let half = v(VDD)[0]/2",
             "meas tran t_make_seen when v(xsw.en_txs)=$&half rise=1",
             "echo \"make_edge $&t_make_seen\"",
             inline(os.path.join(ROOT, "benches/envelope.ctl")), ".endc", ".end", ""]
    return "\n".join(lines)


def run_ngspice(workdir, name, text):
    deck = os.path.join(workdir, name + ".sp")
    log = os.path.join(workdir, name + ".log")
    with open(deck, "w") as handle:
        handle.write(text)
    print("model: simulating %s" % name, flush=True)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=workdir, stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        output = handle.read()
    if result.returncode != 0:
        raise FitError("ngspice exited with %d on %s, see %s" % (result.returncode, name, log))
    for line in output.splitlines():
        lowered = line.lower()
        # gmin and source stepping report their own failures before optran takes over
        stepping = "stepping failed" in lowered
        if lowered.startswith("error") or "error:" in lowered or ("failed" in lowered and not stepping):
            raise FitError("%s: %s" % (name, line.strip()))
    return output


def fit_lines(table, vdd):
    """Delays, time constants, thresholds, on resistances and charges of the five stacks."""
    time = table["time"]
    times = line_times()
    result = {}
    done = set()
    for (stack, level, port), edge in zip(EDGES, times):
        if (stack, level) in done:
            continue
        done.add((stack, level))
        gate = table["g_" + stack]
        start = model_fit.value_at(time, gate, edge - 5e-9)
        end = vdd if level else VNEG_LINES
        fractions = ON_FRACTIONS if level else OFF_FRACTIONS
        delay, tau = model_fit.fit_edge(time, gate, edge, start, end, *fractions)
        kind = "on" if level else "off"
        result["delay_%s_%s" % (kind, stack)] = delay * 1e9
        result["tau_%s_%s" % (kind, stack)] = tau * 1e9

        # charge drawn into VNEG over the edge's slot, less the rail's static current
        base = (time > edge - 100e-9) & (time < edge - 10e-9)
        window = (time >= edge) & (time < edge + SLOT - 150e-9)
        static = float(numpy.mean(table["ineg"][base]))
        charge = float(numpy.trapezoid(table["ineg"][window] - static, time[window]))
        result["q_%s_pc_%s" % (kind, stack)] = charge * 1e12

        # conductance of the stack on the probe path along the edge
        if stack == "ts":
            current = (PROBE - table["ant"][window]) / PORT
            across = table["ant"][window] - table["tn"][window]
            if level:
                tail = slice(-20, None)
                result["r_bank"] = float(numpy.mean(table["tn"][window][tail] / current[tail]))
        elif stack.endswith("s"):
            current = table["ant"][window] / PORT
            across = table[port][window] - table["ant"][window]
        else:
            current = (PROBE - table[port][window]) / PORT - table["ant"][window] / PORT
            across = table[port][window]
        conductance = numpy.clip(current / numpy.maximum(across, 1e-9), 0, None)
        if level:
            result["vth_" + stack] = model_fit.fit_conduction(gate[window], conductance)
            result["ron_" + stack] = 1.0 / float(numpy.mean(conductance[-20:]))
    for stack in STACKS:
        for key in ("delay_on_", "delay_off_", "tau_on_", "tau_off_", "vth_", "ron_", "q_on_pc_", "q_off_pc_"):
            if key + stack not in result:
                raise FitError("no %s%s from the line runs" % (key, stack))
    return result


def fit_thresholds(text):
    """Pumping, set and clear thresholds of the regulator, and the rail's own load.

    Each comparator compares a tap of the resistor divider from VREF to VNEG with VSS, so its
    threshold is the rail at which the tap's share of the divider puts it at 0 V. The clocked
    comparators' own offsets are not included.
    """
    found = re.findall(r"^divider (\S+) (\S+) (\S+) (\S+) (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise FitError("the line run printed no divider reading")
    try:
        vref, target, ready_set, ready_clear, rail = (float(value) for value in found[0])
    except ValueError:
        raise FitError("unreadable divider reading: %s" % " ".join(found[0]))
    thresholds = {}
    for name, tap in (("target_v", target), ("ready_set_v", ready_set), ("ready_clear_v", ready_clear)):
        thresholds[name] = model_fit.tap_threshold(vref, tap, VNEG_LINES)
    if not thresholds["ready_clear_v"] > thresholds["ready_set_v"] > thresholds["target_v"]:
        raise FitError("thresholds out of order: %s" % thresholds)
    thresholds["rail_static"] = rail
    return thresholds


def fit_ac(text, lines_fit):
    values = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "ac":
            values[words[1]] = complex(float(words[2]), float(words[3]))
        if len(words) == 2 and words[0] == "reservoir_impedance":
            values["reservoir"] = float(words[1])
    omega = 2 * math.pi * CARRIER
    port = 1.0 / PORT

    def get(name):
        if name not in values:
            raise FitError("the AC run printed no %s" % name)
        return values[name]

    # off series stacks in ISO, with their far node loaded by the port and the on shunt
    result = {}
    ant = get("ant_iso")
    for stack, node, load in (("txs", "tx_iso", port + 1 / lines_fit["ron_txh"]),
                              ("rxs", "rx_iso", port + 1 / lines_fit["ron_rxh"]),
                              ("ts", "xiso_xterm_tn", 1 / lines_fit["r_bank"])):
        far = get(node)
        result["coff_ff_" + stack] = (far * load / (ant - far)).imag / omega * 1e15

    # off shunts in TX and RX, from the source current less what the on series stack carries on
    for stack, mode, own, other in (("txh", "txm", "tx_txm", "rx"), ("rxh", "rxm", "rx_rxm", "tx")):
        node = get(own)
        antenna = get("ant_" + mode)
        series_off = 1j * omega * result["coff_ff_%ss" % other] * 1e-15
        shunt_on = 1 / lines_fit["ron_%sh" % other]
        term = 1j * omega * result["coff_ff_ts"] * 1e-15
        load = port + series_off * (port + shunt_on) / (series_off + port + shunt_on) \
            + term / lines_fit["r_bank"] / (term + 1 / lines_fit["r_bank"])
        shunt = ((1 - node) * port - antenna * load) / node
        result["coff_ff_" + stack] = shunt.imag / omega * 1e15
    result["c_res_pf"] = 1 / (2 * math.pi * 1e6 * get("reservoir")) * 1e12
    return result


def fit_load(lines_text, ac_text, rail_static, vdd):
    """Rail load of the core less its stopped pump, whose losses the pump fit already holds, and
    the stopped pump's own current, which loads the rail while the clock is still."""
    drive = re.findall(r"^pump_drive (\S+)\s*$", lines_text, re.MULTILINE)
    static = re.findall(r"^pump_static (\S+) (\S+)\s*$", ac_text, re.MULTILINE)
    if len(drive) != 1 or len(static) != 1:
        raise FitError("no pump drive in the line run or no stopped-pump current in the AC run")
    try:
        level = float(drive[0])
        pump = float(static[0][1] if level > vdd / 2 else static[0][0])
    except ValueError:
        raise FitError("unreadable pump drive or stopped-pump current")
    return {"i_load_ua": 0.2 + (rail_static - pump) * 1e6, "i_leak_ua": pump * 1e6}


def fit_pump_run(table, c_res_pf):
    time = table["time"]
    half = float(numpy.max(table["clk"])) / 2
    edges = []
    after = 0.0
    while True:
        try:
            after = model_fit.crossing(time, table["clk"], half, after, True)
        except FitError:
            break
        edges.append(after)
    if len(edges) < 8:
        raise FitError("the pump run has %d clock edges" % len(edges))
    rail = [model_fit.value_at(time, table["vneg"], at) for at in edges[1:]]
    vinf, tau = model_fit.fit_pump(rail, CLOCK, 0.2e-6, c_res_pf * 1e-12)
    return {"pump_vinf": vinf, "pump_tau_us": tau * 1e6}


def fit_sleep_run(table, ac_text, i_load_ua):
    """Clock-loss timeout, the reference's start-up on a wake, and the rail load in sleep."""
    timeout, startup = model_fit.fit_sleep(table["time"], table["clk"], table["ok"], table["clk_ok"],
                                           SLEEP_RESTART, CLOCK)
    load = model_fit.sleep_load(ac_text, table["time"], table["ineg"], *AWAKE_READ, i_load_ua)
    return {"clock_timeout_ns": timeout * 1e9, "ref_startup_us": startup * 1e6, "i_sleep_ua": load}


def run_model(workdir, parameters, names):
    """Compile the model with its run tops and run the named runs: switch_tx, switch_rx, wakeup."""
    params = os.path.join(workdir, "model_params.txt")
    with open(params, "w") as handle:
        for name in sorted(parameters):
            handle.write("%s %.6g\n" % (name, parameters[name]))
    sources = [os.path.join(ROOT, path) for path in ("model/semita_model.sv", "rtl/decoder.sv")]
    mode = "+mode_ns=%.4f" % ((edge_time(MODE_EDGE) + 5e-9) * 1e9)
    runs = (("switch_tx", "switch_run", [mode, "+into=tx", "+vneg_start=-1.50"]),
            ("switch_rx", "switch_run", [mode, "+into=rx", "+vneg_start=-1.50"]),
            ("wakeup", "wakeup_run", []))
    outputs = {}
    for name, top, extra in (run for run in runs if run[0] in names):
        print("model: running %s in Icarus" % name, flush=True)
        binary = os.path.join(workdir, top + ".vvp")
        if not os.path.exists(binary):
            result = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", binary,
                                     os.path.join(ROOT, "model", top + ".sv")] + sources,
                                    capture_output=True, text=True)
            if result.returncode != 0:
                raise FitError("iverilog failed on %s: %s" % (top, result.stderr.strip()))
        result = subprocess.run(["vvp", "-n", binary, "-none", "+model_params=" + params,
                                 "+out=" + os.path.join(workdir, name + ".txt")] + extra,
                                capture_output=True, text=True, cwd=workdir)
        text = result.stdout + result.stderr
        with open(os.path.join(workdir, name + ".log"), "w") as handle:
            handle.write(text)
        if result.returncode != 0 or "fatal" in text.lower() or "error" in text.lower():
            raise FitError("model run %s failed, see %s.log" % (name, name))
        outputs[name] = os.path.join(workdir, name + ".txt")
    return outputs


def print_wakeup(path):
    """Wake-up figures of the model from 0 V with TX asked for, then from a sleep in TX."""
    # An event that never comes in the run prints the run's length as its time, which the
    # start-up row then fails, and the figures after the make are left out.
    wake = model_fit.read_table(path, ["time", "vneg", "ok", "tx", "term", "clock"])
    time = wake["time"]
    events = {}
    for figure, name, level, rising, text in (
            ("startup_model_us", "vneg", -1.35, False, "the rail stays above -1.35 V"),
            ("wakeup_model_us", "ok", 0.5, True, "RAIL_OK stays low"),
            ("make_model_us", "tx", 0.5, True, "TX is not made")):
        try:
            events[figure] = model_fit.crossing(time, wake[name], level, 0.0, rising)
        except FitError:
            events[figure] = None
            print("model: %s for the whole %.0f us run" % (text, time[-1] * 1e6))
        at = time[-1] if events[figure] is None else events[figure]
        print("%s = %.5g" % (figure, at * 1e6))
    if events["make_model_us"] is None:
        return

    # figures of the first make, up to the clock's stop
    started = model_fit.crossing(time, wake["clock"], 0.5, 0.0, True)
    stop = model_fit.crossing(time, wake["clock"], 0.5, started, False)
    wake_break = model_fit.crossing(time, wake["term"], 0.5, 0.0, False)
    droop = model_fit.droop(time, wake["vneg"], wake_break, 10e-6)
    settled = (time > stop - 20e-6) & (time < stop)
    print("droop_model_mv = %.5g" % (droop * 1e3))
    print("vneg_model_v = %.5g" % float(numpy.mean(wake["vneg"][settled])))
    print("ripple_model_mv = %.5g" % (float(numpy.ptp(wake["vneg"][settled])) * 1e3))

    # sleep and wake
    restart = model_fit.crossing(time, wake["clock"], 0.5, stop, True)
    terminated = model_fit.crossing(time, wake["term"], 0.5, stop, True)
    print("model: clock stopped at %.4g us for %.4g us, TERM %.3g us after the stop"
          % (stop * 1e6, (restart - stop) * 1e6, (terminated - stop) * 1e6))
    print("sleep_vneg_model_v = %.5g" % model_fit.value_at(time, wake["vneg"], restart))
    try:
        ready = model_fit.crossing(time, wake["ok"], 0.5, restart, True)
        print("wake_rail_ok_model_us = %.5g" % ((ready - restart) * 1e6))
    except FitError:
        print("model: RAIL_OK stays low after the wake")
        print("wake_rail_ok_model_us = %.5g" % ((time[-1] - restart) * 1e6))
    try:
        made = model_fit.crossing(time, wake["tx"], 0.5, restart, True)
    except FitError:
        print("model: TX is not made after the wake")
        print("wake_model_us = %.5g" % ((time[-1] - restart) * 1e6))
        return
    print("wake_model_us = %.5g" % ((made - restart) * 1e6))
    print("wake_make_vneg_model_v = %.5g" % model_fit.value_at(time, wake["vneg"], made))


def one_figure(text, name, separator=" ="):
    """The one value that a run printed under name."""
    found = re.findall(r"^%s%s (\S+)\s*$" % (re.escape(name), separator), text, re.MULTILINE)
    if len(found) != 1:
        raise FitError("the transistor run printed %d values of %s" % (len(found), name))
    try:
        return float(found[0])
    except ValueError:
        raise FitError("the transistor run printed %s for %s" % (found[0], name))


def given_parameters(path):
    """Model parameters from a file in place of the fit."""
    print("model: parameters from %s, no fit" % path, flush=True)
    return model_fit.read_parameters(path)


def fitted_parameters(header, netlist, workdir, vdd):
    """Block runs at the corner and the model's parameters fitted to them."""
    # block runs and fits
    lines_text = run_ngspice(workdir, "lines", lines_deck(header, netlist))
    names = ["time", "ant", "tx", "rx", "tn", "ineg"] + ["g_" + s for s in STACKS]
    lines_table = model_fit.read_table(os.path.join(workdir, "lines.txt"), names)
    parameters = {"vdd": vdd}
    parameters.update(fit_lines(lines_table, vdd))
    parameters.update(fit_thresholds(lines_text))
    ac_text = run_ngspice(workdir, "ac", ac_deck(header, netlist))
    parameters.update(fit_ac(ac_text, parameters))
    parameters.update(fit_load(lines_text, ac_text, parameters.pop("rail_static"), vdd))
    run_ngspice(workdir, "pump", pump_deck(header, netlist))
    pump_table = model_fit.read_table(os.path.join(workdir, "pump.txt"), ["time", "vneg", "clk"])
    parameters.update(fit_pump_run(pump_table, parameters["c_res_pf"]))
    run_ngspice(workdir, "sleep", sleep_deck(header, netlist))
    sleep_table = model_fit.read_table(os.path.join(workdir, "sleep.txt"), ["time", "clk", "ok", "clk_ok", "ineg"])
    parameters.update(fit_sleep_run(sleep_table, ac_text, parameters["i_load_ua"]))
    for name in sorted(parameters):
        print("model: %s %.5g" % (name, parameters[name]))
    return parameters


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    workdir = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    part = sys.argv[1] if len(sys.argv) == 2 else ""
    if part not in ("switch", "rail"):
        print("usage: model_bench.py switch|rail", file=sys.stderr)
        return 2
    if not (header and netlist and workdir and vdd):
        print("model: SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD must be set", file=sys.stderr)
        return 2
    vdd = float(vdd)
    with open(os.path.join(workdir, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)

    try:
        if os.environ.get("MODEL_PARAMS"):
            parameters = given_parameters(os.environ["MODEL_PARAMS"])
        else:
            parameters = fitted_parameters(header, netlist, workdir, vdd)

        if part == "rail":
            outputs = run_model(workdir, parameters, ["wakeup"])
            print_wakeup(outputs["wakeup"])
            return 0

        # model runs
        outputs = run_model(workdir, parameters, ["switch_tx", "switch_rx"])
        mode_time = edge_time(MODE_EDGE) + 5e-9
        for name, figure in (("switch_tx", "t_switch_model_us"), ("switch_rx", "t_switch_rx_model_us")):
            switch = model_fit.read_table(outputs[name], ["time", "gain", "make"])
            make_time = float(numpy.max(switch["make"]))
            model_time = model_fit.switch_time(switch["time"], switch["gain"], mode_time,
                                               make_time - LEAD, make_time + HOLD, 1e-9)
            print("model: %s made at %.4g us" % (name, make_time * 1e6))
            print("%s = %.5g" % (figure, model_time * 1e6))
            if name == "switch_tx":
                model_switch = model_time
                model_make = model_fit.make_part(mode_time, model_time, make_time)

        # the same transition on the transistors
        text = run_ngspice(workdir, "transition", transition_deck(header, netlist))
        transistors = one_figure(text, "t_switch_us")
        make_edge = one_figure(text, "make_edge", "")
        transistors_make = model_fit.make_part(mode_time, transistors * 1e-6, make_edge)
        print("model: transistors made TX at %.4g us" % (make_edge * 1e6))
        print("t_switch_us = %.5g" % transistors)
        print("switch_error_pct = %.4g" % model_fit.error_pct(model_switch * 1e6, transistors))

        # make edge to 90% of the envelope alone
        print("t_make_model_ns = %.5g" % (model_make * 1e9))
        print("t_make_ns = %.5g" % (transistors_make * 1e9))
        print("make_error_pct = %.4g" % model_fit.error_pct(model_make * 1e9, transistors_make * 1e9))
    except FitError as error:
        print("model: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
