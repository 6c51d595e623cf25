#!/usr/bin/env python3
"""Termination trim bench."""

import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import trim_reading  # noqa: E402

SUPPLIES = [1.62, 1.8, 1.98]
TEMPERATURES = [-20, 27, 85]
TRIM_VDD = 1.8
TRIM_TEMP = 27
MID_CODE = 8
CODES = range(16)
VNEG = -1.35
CURRENT = 200e-6

# Settle long enough for the term stack gate (about 165 ns at tt) to reach its rail.
SETTLE = 1.5e-6
SLOT = 20e-9
EDGE = 1e-9

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def code_waveform(bit):
    """Trim bit through the code slots, every code in turn after the settle."""
    points = [(0.0, 0.0)]
    level = 0
    for code in CODES:
        want = (code >> bit) & 1
        start = SETTLE + code * SLOT
        if want != level:
            points.append((start, level))
            points.append((start + EDGE, want))
            level = want
    return " ".join("%.4e %d" % point for point in points)


def enable_source(name, node, on):
    # Start each enable at the opposite level and give it a real edge, so the shifter latches flip.
    start, end = (0, 1) if on else (1, 0)
    return ("v%s p%s 0 dc %d pwl(0 %d 20n %d 21n %d)\n"
            "b%s %s 0 v = v(VDD)*v(p%s)\n" % (name, name, end, start, start, end, name, node, name))


def deck(header, netlist, points, code=None):
    """Readings at each supply and temperature point, of every code or of one.

    The bank steps through the codes in either case. With one code, each run stops after that
    code's slot, and the deck reads the return loss at that code at the trim point.
    """
    if code is not None and code not in CODES:
        raise ValueError("no trim code %r" % code)
    root = os.getcwd()
    lines = ["semita-switch termination trim",
             ".include %s" % header,
             ".include %s" % netlist,
             ".include %s/spice/semita_core.spice" % root,
             "",
             "* supplies and rail",
             "vdd VDD 0 dc %g" % TRIM_VDD,
             "vneg VNEG 0 dc %g" % VNEG,
             "vclk CLK 0 0",
             "",
             "* TERM mode enables"]
    for name, on in (("EN_TXS", 0), ("EN_TXH", 1), ("EN_RXS", 0), ("EN_RXH", 1), ("EN_TS", 1)):
        lines.append(enable_source(name.lower(), name, on).rstrip())
    lines += ["", "* trim code, one slot a code after the settle"]
    for bit in range(4):
        lines.append("vc%d c%d 0 dc 0 pwl(%s)" % (bit, bit, code_waveform(bit)))
        lines.append("bt%d TRIM%d 0 v = v(VDD)*v(c%d)" % (bit, bit, bit))
    lines += ["",
              "xcore ANT TX RX EN_TXS EN_TXH EN_RXS EN_RXH EN_TS TRIM3 TRIM2 TRIM1 TRIM0 CLK VNEG RAIL_OK CLK_OK VDD 0 semita_core",
              "",
              "* ports on TX and RX, none on ANT for the DC reading",
              "rtx TX 0 50",
              "rrx RX 0 50",
              "vport src 0 dc 0 ac 1",
              "rport src ANT 1e12",
              "iforce 0 ANT dc 0 pwl(0 0 %.4e 0 %.4e %g)" % (SETTLE - SLOT, SETTLE - SLOT + EDGE, CURRENT),
              "",
              "* TERM state for the small-signal operating point",
              ".nodeset v(xcore.g_ts)=%g v(xcore.b_ts)=0 v(xcore.g_txh)=%g v(xcore.b_txh)=0" % (TRIM_VDD, TRIM_VDD),
              ".nodeset v(xcore.g_rxh)=%g v(xcore.b_rxh)=0 v(xcore.g_txs)=%g v(xcore.b_txs)=%g" % (TRIM_VDD, VNEG, VNEG),
              ".nodeset v(xcore.g_rxs)=%g v(xcore.b_rxs)=%g" % (VNEG, VNEG),
              "",
              ".control",
              "set num_threads=1",
              "save v(ANT) v(xcore.g_ts)",
              "echo \"trim_current i_force=%g\"" % CURRENT,
              ""]
    # stop after the last code read
    codes = list(CODES) if code is None else [code]
    stop = SETTLE + (codes[-1] + 1) * SLOT
    for vdd, temp in points:
        lines += ["* read %s at %g V and %g C" % ("every code" if code is None else "code %d" % code, vdd, temp),
                  "option temp=%g" % temp,
                  "alter vdd dc=%g" % vdd,
                  "tran 2n %.4e" % stop,
                  "meas tran v_off find v(ANT) at=%.4e" % (SETTLE - SLOT - 2 * EDGE),
                  "meas tran gate find v(xcore.g_ts) at=%.4e" % (SETTLE - SLOT - 2 * EDGE),
                  "echo \"trim_gate vdd=%g temp=%g v=$&gate\"" % (vdd, temp)]
        for reading in codes:
            at = SETTLE + (reading + 1) * SLOT - 2 * EDGE
            lines += ["meas tran v_on_%d find v(ANT) at=%.4e" % (reading, at),
                      "echo \"trim_reading vdd=%g temp=%g code=%d v_on=$&v_on_%d v_off=$&v_off\""
                      % (vdd, temp, reading, reading)]
        lines += ["destroy all", ""]
    if code is not None:
        lines += ["* return loss at the code with the port on ANT",
                  "option temp=%g" % TRIM_TEMP,
                  "alter vdd dc=%g" % TRIM_VDD,
                  "alter rport = 50",
                  "alter vc0 dc=%d" % (code & 1),
                  "alter vc1 dc=%d" % ((code >> 1) & 1),
                  "alter vc2 dc=%d" % ((code >> 2) & 1),
                  "alter vc3 dc=%d" % ((code >> 3) & 1),
                  "ac lin 1 2.45e9 2.45e9",
                  "let rl = -db(2*v(ANT) - 1)",
                  "echo \"trim_return_loss code=%d rl_db=$&rl\"" % code]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(workdir, name, text):
    """Run one deck in ngspice and return its output, or None after reporting a failure."""
    deck_path = os.path.join(workdir, name + ".sp")
    log_path = os.path.join(workdir, name + ".log")
    with open(deck_path, "w") as handle:
        handle.write(text)
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path], cwd=workdir, stdout=log,
                                stderr=subprocess.STDOUT)
    with open(log_path) as handle:
        output = handle.read()
    if result.returncode != 0:
        print("trim: ngspice exited with %d, see %s" % (result.returncode, log_path), file=sys.stderr)
        return None
    for line in output.splitlines():
        if "error" in line.lower() or "failed" in line.lower():
            print("trim: simulation reported: %s" % line.strip(), file=sys.stderr)
            return None

    # check that the term stack gate reached its rail at every point
    for line in output.splitlines():
        if line.startswith("trim_gate"):
            fields = dict(item.split("=") for item in line.split()[1:])
            if float(fields["v"]) < float(fields["vdd"]) - 0.1:
                print("trim: term stack gate at %s V with VDD at %s V" % (fields["v"], fields["vdd"]),
                      file=sys.stderr)
                return None
    return output


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    workdir = os.environ.get("SIGNOFF_DIR")
    if not (header and netlist and workdir):
        print("trim: SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set", file=sys.stderr)
        return 2

    with open(os.path.join(workdir, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    points = [(vdd, temp) for temp in TEMPERATURES for vdd in SUPPLIES]
    others = [point for point in points if point != (TRIM_VDD, TRIM_TEMP)]

    # read every code at the trim point and choose one
    print("trim: simulating %d codes at %g V and %g C" % (len(CODES), TRIM_VDD, TRIM_TEMP), flush=True)
    text = simulate(workdir, "trim", deck(header, netlist, [(TRIM_VDD, TRIM_TEMP)]))
    if text is None:
        return 1
    try:
        current, readings, _ = trim_reading.parse_log(text)
        at_trim = trim_reading.resistances(readings, current, TRIM_VDD, TRIM_TEMP, CODES)
        code = trim_reading.choose_code(at_trim)
        step = trim_reading.step_at(at_trim, code)
    except trim_reading.TrimReadingError as error:
        print("trim: %s" % error, file=sys.stderr)
        return 1

    # read the chosen code at the other supply and temperature points, and its return loss
    print("trim: simulating code %d at %d more supply and temperature points" % (code, len(others)),
          flush=True)
    text = simulate(workdir, "trim_code", deck(header, netlist, others, code))
    if text is None:
        return 1
    try:
        current_code, readings_code, return_loss = trim_reading.parse_log(text)
        if current_code != current:
            raise trim_reading.TrimReadingError("forced current %g A, then %g A" % (current, current_code))
        readings.update(readings_code)
        trimmed = []
        for vdd, temp in points:
            value = trim_reading.resistances(readings, current, vdd, temp, [code])[code]
            trimmed.append((vdd, temp, value))
        if code not in return_loss:
            raise trim_reading.TrimReadingError("missing return loss at code %d" % code)
    except trim_reading.TrimReadingError as error:
        print("trim: %s" % error, file=sys.stderr)
        return 1

    print("trim: code %d gives %.3f ohm at %g V and %g C" % (code, at_trim[code], TRIM_VDD, TRIM_TEMP))
    for vdd, temp, value in trimmed:
        print("trim: %g V, %g C: %.3f ohm" % (vdd, temp, value))
        print("r_trimmed_ohm = %.4f" % value)
    print("r_untrimmed_ohm = %.4f" % at_trim[MID_CODE])
    print("return_loss_db = %.3f" % return_loss[code])
    print("code_step_ohm = %.4f" % step)
    print("trim_code = %d" % code)
    return 0


if __name__ == "__main__":
    sys.exit(main())
