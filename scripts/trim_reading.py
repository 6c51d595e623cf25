"""Termination trim readings."""

import math
import re

TARGET_OHM = 49.5

READING = re.compile(
    r"^trim_reading vdd=(?P<vdd>\S+) temp=(?P<temp>\S+) code=(?P<code>\S+) "
    r"v_on=(?P<v_on>\S+) v_off=(?P<v_off>\S+)\s*$")
CURRENT = re.compile(r"^trim_current i_force=(?P<i>\S+)\s*$")
RETURN_LOSS = re.compile(r"^trim_return_loss code=(?P<code>\S+) rl_db=(?P<rl>\S+)\s*$")


class TrimReadingError(Exception):
    pass


def _number(text, what, line):
    try:
        value = float(text)
    except ValueError:
        raise TrimReadingError("garbled %s '%s' in line: %s" % (what, text, line.strip()))
    if not math.isfinite(value):
        raise TrimReadingError("non-finite %s in line: %s" % (what, line.strip()))
    return value


def _code(text, line):
    if not re.fullmatch(r"\d+", text):
        raise TrimReadingError("garbled code '%s' in line: %s" % (text, line.strip()))
    return int(text)


def parse_log(text):
    """Return (current, {(vdd, temp, code): (v_on, v_off)}, {code: rl_db}) from simulator output."""
    current = None
    readings = {}
    return_loss = {}
    for line in text.splitlines():
        if line.startswith("trim_current"):
            match = CURRENT.match(line)
            if not match:
                raise TrimReadingError("garbled current line: %s" % line.strip())
            current = _number(match.group("i"), "current", line)
        elif line.startswith("trim_reading"):
            match = READING.match(line)
            if not match:
                raise TrimReadingError("garbled reading line: %s" % line.strip())
            key = (_number(match.group("vdd"), "supply", line),
                   _number(match.group("temp"), "temperature", line),
                   _code(match.group("code"), line))
            readings[key] = (_number(match.group("v_on"), "voltage", line),
                             _number(match.group("v_off"), "voltage", line))
        elif line.startswith("trim_return_loss"):
            match = RETURN_LOSS.match(line)
            if not match:
                raise TrimReadingError("garbled return loss line: %s" % line.strip())
            return_loss[_code(match.group("code"), line)] = _number(match.group("rl"), "return loss", line)
    if current is None:
        raise TrimReadingError("no forced current in the simulator output")
    if current <= 0:
        raise TrimReadingError("forced current must be positive, read %g A" % current)
    return current, readings, return_loss


def resistance(v_on, v_off, current):
    """ANT resistance from the forced-current reading, less the reading with no current."""
    if current <= 0:
        raise TrimReadingError("forced current must be positive, read %g A" % current)
    return (v_on - v_off) / current


def resistances(readings, current, vdd, temp, codes):
    """Resistance at each code of one supply and temperature point."""
    values = {}
    for code in codes:
        key = (vdd, temp, code)
        if key not in readings:
            raise TrimReadingError("missing reading at vdd=%g temp=%g code=%d" % key)
        values[code] = resistance(readings[key][0], readings[key][1], current)
    return values


def choose_code(values, target=TARGET_OHM):
    """Code whose resistance lies closest to the target; the lower code wins a tie."""
    if not values:
        raise TrimReadingError("no readings to choose a code from")
    return min(sorted(values), key=lambda code: abs(values[code] - target))


def step_at(values, code):
    """Larger resistance change from the chosen code to either neighbour."""
    neighbours = [c for c in (code - 1, code + 1) if c in values]
    if code not in values or not neighbours:
        raise TrimReadingError("a code step needs code %d and a neighbour" % code)
    return max(abs(values[c] - values[code]) for c in neighbours)
