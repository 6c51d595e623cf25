#!/usr/bin/env python3
"""Fits of the real-number model's parameters to block runs."""

import math
import re

import numpy


class FitError(Exception):
    pass


def read_table(path, names):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise FitError("cannot read %s: %s" % (path, error))
    missing = [name for name in names if name not in header]
    if missing:
        raise FitError("%s lacks %s" % (path, ", ".join(missing)))
    if len(rows) < 2:
        raise FitError("%s has fewer than two rows" % path)
    try:
        data = numpy.array(rows, dtype=float)
    except ValueError:
        raise FitError("%s has a row that is not numbers" % path)
    if data.ndim != 2 or data.shape[1] != len(header):
        raise FitError("%s has rows of unequal length" % path)
    if not numpy.all(numpy.isfinite(data)):
        raise FitError("%s holds a value that is not finite" % path)
    return {name: data[:, header.index(name)] for name in names}


def crossing(time, values, level, after, rising):
    """First time after `after` where values cross level in the given direction."""
    for index in range(1, len(time)):
        if time[index] <= after:
            continue
        low, high = values[index - 1], values[index]
        if (rising and low < level <= high) or (not rising and low > level >= high):
            at = time[index - 1] + (level - low) / (high - low) * (time[index] - time[index - 1])
            if at > after:
                return at
    raise FitError("no %s crossing of %.4g after %.4g s" % ("rising" if rising else "falling", level, after))


def last_crossing(time, values, level, before, rising):
    """Last time before `before` where values cross level in the given direction."""
    found = None
    for index in range(1, len(time)):
        if time[index - 1] >= before:
            break
        low, high = values[index - 1], values[index]
        if (rising and low < level <= high) or (not rising and low > level >= high):
            at = time[index - 1] + (level - low) / (high - low) * (time[index] - time[index - 1])
            if at < before:
                found = at
    if found is None:
        raise FitError("no %s crossing of %.4g before %.4g s" % ("rising" if rising else "falling", level, before))
    return found


def value_at(time, values, at):
    if at < time[0] or at > time[-1]:
        raise FitError("time %.4g s outside the run" % at)
    return float(numpy.interp(at, time, values))


def fit_edge(time, values, edge, start, end, low=0.2, high=0.8):
    """Delay and time constant of a first-order step from start to end that begins after edge.

    The low and high fractions of the swing give the time constant, and the start of the
    exponential through them gives the delay from the edge.
    """
    if abs(end - start) < 1e-3:
        raise FitError("no swing to fit")
    if not 0 < low < high < 1:
        raise FitError("fractions %.3g and %.3g out of order" % (low, high))
    rising = end > start
    t_low = crossing(time, values, start + low * (end - start), edge, rising)
    t_high = crossing(time, values, start + high * (end - start), t_low, rising)
    tau = (t_high - t_low) / math.log((1.0 - low) / (1.0 - high))
    delay = t_low - tau * math.log(1.0 / (1.0 - low)) - edge
    return delay, tau


def fit_conduction(gate, conductance):
    """Threshold of a stack whose conductance rises linearly with its gate above it.

    Fits the points between 20% and 80% of the largest conductance.
    """
    gate = numpy.asarray(gate, dtype=float)
    conductance = numpy.asarray(conductance, dtype=float)
    peak = numpy.max(conductance)
    if not peak > 0:
        raise FitError("the stack never conducts")
    chosen = (conductance > 0.2 * peak) & (conductance < 0.8 * peak)
    if numpy.count_nonzero(chosen) < 5:
        raise FitError("too few points on the conduction slope")
    slope, intercept = numpy.polyfit(gate[chosen], conductance[chosen], 1)
    if not slope > 0:
        raise FitError("conductance falls with the gate")
    return -intercept / slope


def fit_pump(rail, period, load, capacitance):
    """Open-circuit rail and time constant from the rail at successive clock edges of a pumping run.

    Each period moves the rail by (v_inf - v)(1 - exp(-T/tau)) + load T / C, a straight line in v.
    """
    rail = numpy.asarray(rail, dtype=float)
    if len(rail) < 4:
        raise FitError("too few pump periods")
    step = numpy.diff(rail)
    slope, intercept = numpy.polyfit(rail[:-1], step, 1)
    if not -1 < slope < 0:
        raise FitError("the rail does not approach a limit (slope %.4g per period)" % slope)
    tau = -period / math.log(1.0 + slope)
    drift = load * period / capacitance
    return (intercept - drift) / -slope, tau


def fit_sleep(time, clock, ready, clock_ok, restart, period):
    """Clock-loss timeout and the reference's start-up on a wake, from a regulator run whose clock
    stops high and restarts at `restart`.

    The ready flag rises on the falling edge after the rising edge that set it, and the reference
    is taken as ready half a period before that rising edge.
    """
    time = numpy.asarray(time, dtype=float)
    half = float(numpy.max(clock)) / 2
    if not half > 0:
        raise FitError("no clock in the sleep run")

    # timeout from the last edge before the stop
    last = last_crossing(time, clock, half, restart, True)
    try:
        falling = last_crossing(time, clock, half, restart, False)
    except FitError:
        falling = 0.0
    if falling > last:
        raise FitError("the clock stopped low at %.4g s, not high" % falling)
    try:
        lost = crossing(time, clock_ok, half, last, False)
    except FitError:
        lost = restart
    if lost >= restart:
        raise FitError("CLK_OK stays high over the stop")

    # wake: first edge after the restart to the edge that set the ready flag
    wake = crossing(time, clock, half, restart, False)
    risen = crossing(time, clock_ok, half, restart, True)
    if risen > wake + period:
        raise FitError("CLK_OK rose %.4g s after the wake's first edge" % (risen - wake))
    try:
        set_at = crossing(time, ready, half, wake, True)
    except FitError:
        raise FitError("RAIL_OK stays low after the wake")
    decided = last_crossing(time, clock, half, set_at, True)
    if not decided > wake:
        raise FitError("RAIL_OK set before the wake's first rising edge")
    return lost - last, decided - period / 2 - wake


def sleep_load(ac_text, time, current, start, stop, i_load_ua):
    """Rail load in uA with the regulator asleep: the load awake, less the regulator's own rail
    current awake between start and stop of a quiet run, plus its current asleep, which the AC
    run's operating point prints as "regulator_sleep" with its CLK_OK, the clock still."""
    found = re.findall(r"^regulator_sleep (\S+) (\S+)\s*$", ac_text, re.MULTILINE)
    if len(found) != 1:
        raise FitError("the AC run printed %d readings of the sleeping regulator" % len(found))
    try:
        asleep, clock_ok = float(found[0][0]), float(found[0][1])
    except ValueError:
        raise FitError("unreadable sleeping regulator reading: %s" % " ".join(found[0]))
    if not (math.isfinite(asleep) and math.isfinite(clock_ok)):
        raise FitError("the sleeping regulator's reading is not finite")
    if abs(clock_ok) > 0.2:
        raise FitError("the regulator of the AC run is awake, CLK_OK at %.3g V" % clock_ok)
    time = numpy.asarray(time, dtype=float)
    chosen = (time >= start) & (time <= stop)
    if numpy.count_nonzero(chosen) < 2:
        raise FitError("no rail current from %.4g to %.4g s" % (start, stop))
    awake = float(numpy.mean(numpy.asarray(current, dtype=float)[chosen]))
    return i_load_ua + (asleep - awake) * 1e6


def tap_threshold(reference, tap, rail):
    """Rail at which a tap of a linear divider from reference to rail reaches 0 V.

    The tap reads `tap` with the rail at `rail`, so it sits a fraction k of the way up.
    """
    if not reference > tap > rail:
        raise FitError("tap %.4g V not between the rail %.4g V and the reference %.4g V" % (tap, rail, reference))
    share = (tap - rail) / (reference - rail)
    return -reference * share / (1.0 - share)


def droop(time, rail, at, span):
    """Rise of a negative rail over span after a mode change at `at`, from its last value before."""
    time = numpy.asarray(time, dtype=float)
    rail = numpy.asarray(rail, dtype=float)
    if at + span > time[-1]:
        raise FitError("the run ends %.4g s after the mode change, before %.4g s" % (time[-1] - at, span))
    before = time < at
    if not numpy.any(before):
        raise FitError("no rail before the mode change at %.4g s" % at)
    after = (time >= at) & (time <= at + span)
    return float(numpy.max(rail[after])) - float(rail[before][-1])


def switch_time(time, envelope, t_mode, t_from, t_end, step):
    """MODE edge to the last point below 90% of the final envelope, as the switching bench does."""
    time = numpy.asarray(time, dtype=float)
    envelope = numpy.asarray(envelope, dtype=float)
    tail = (time >= t_end - 50e-9) & (time <= t_end)
    if not numpy.any(tail):
        raise FitError("no envelope in the last 50 ns of the window")
    final = float(numpy.mean(envelope[tail]))
    if not final > 0:
        raise FitError("no carrier at the end of the window")
    below = (time >= t_from) & (time <= t_end) & (envelope < 0.9 * final)
    if not numpy.any(below):
        raise FitError("envelope already at 90% at the start of the window")
    return float(numpy.max(time[below])) + step - t_mode


def read_parameters(path):
    """Name and value of each line of a model parameter file, each name once."""
    parameters = {}
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise FitError("cannot read %s: %s" % (path, error))
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise FitError("%s line %d is not a name and a value" % (path, number))
        try:
            value = float(words[1])
        except ValueError:
            raise FitError("%s line %d has no number" % (path, number))
        if not math.isfinite(value):
            raise FitError("%s line %d is not finite" % (path, number))
        if words[0] in parameters:
            raise FitError("%s sets %s twice" % (path, words[0]))
        parameters[words[0]] = value
    if not parameters:
        raise FitError("%s sets no parameter" % path)
    return parameters


def make_part(t_mode, t_switch, t_make):
    """Make edge to 90% of the envelope, from the MODE edge, the switching time and the make edge."""
    if not t_make > t_mode:
        raise FitError("make edge at %.4g s is not after the MODE edge at %.4g s" % (t_make, t_mode))
    part = t_mode + t_switch - t_make
    if not part > 0:
        raise FitError("envelope at 90%% %.4g s before the make edge" % -part)
    return part


def error_pct(model, transistors):
    if not transistors > 0:
        raise FitError("no transistor figure to compare with")
    return abs(model - transistors) / transistors * 100.0
