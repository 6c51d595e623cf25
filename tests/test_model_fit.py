"""Tests of the real-number model's fits."""

import math
import os
import sys
import unittest

import numpy

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import model_fit  # noqa: E402
from model_fit import FitError  # noqa: E402


def case(name):
    return os.path.join(HERE, "cases", name)


def first_order(time, edge, delay, tau, start, end):
    moved = numpy.clip(time - edge - delay, 0, None)
    return end + (start - end) * numpy.exp(-moved / tau)


class ReadTable(unittest.TestCase):
    def test_known(self):
        print("model fit: read a known wrdata table")
        table = model_fit.read_table(case("model_table_known.txt"), ["time", "b"])
        self.assertEqual(list(table["b"]), [2, 4, 6])
        self.assertAlmostEqual(table["time"][2], 2e-9)

    def test_missing_column(self):
        print("model fit: a table without a wanted column must fail")
        with self.assertRaisesRegex(FitError, "lacks b"):
            model_fit.read_table(case("model_table_missing_column.txt"), ["time", "b"])

    def test_garbled(self):
        print("model fit: a garbled table must fail")
        with self.assertRaisesRegex(FitError, "not numbers"):
            model_fit.read_table(case("model_table_garbled.txt"), ["time", "a"])

    def test_missing_file(self):
        print("model fit: a missing table must fail")
        with self.assertRaisesRegex(FitError, "cannot read"):
            model_fit.read_table(case("model_table_absent.txt"), ["time"])


class Edges(unittest.TestCase):
    time = numpy.arange(0, 2e-6, 1e-9)

    def test_rising(self):
        print("model fit: rising line, delay 30 ns and tau 80 ns")
        values = first_order(self.time, 200e-9, 30e-9, 80e-9, -1.5, 1.8)
        delay, tau = model_fit.fit_edge(self.time, values, 200e-9, -1.5, 1.8)
        self.assertAlmostEqual(delay, 30e-9, delta=1e-9)
        self.assertAlmostEqual(tau, 80e-9, delta=1e-9)

    def test_falling(self):
        print("model fit: falling line, delay 50 ns and tau 150 ns")
        values = first_order(self.time, 200e-9, 50e-9, 150e-9, 1.8, -1.5)
        delay, tau = model_fit.fit_edge(self.time, values, 200e-9, 1.8, -1.5)
        self.assertAlmostEqual(delay, 50e-9, delta=1e-9)
        self.assertAlmostEqual(tau, 150e-9, delta=1.5e-9)

    def test_upper_fractions(self):
        print("model fit: rising line fitted between 50% and 90% of its swing")
        values = first_order(self.time, 200e-9, 20e-9, 60e-9, -1.5, 1.8)
        delay, tau = model_fit.fit_edge(self.time, values, 200e-9, -1.5, 1.8, 0.5, 0.9)
        self.assertAlmostEqual(delay, 20e-9, delta=1e-9)
        self.assertAlmostEqual(tau, 60e-9, delta=1e-9)

    def test_no_swing(self):
        print("model fit: a line that never moves must fail")
        values = numpy.full_like(self.time, 1.8)
        with self.assertRaises(FitError):
            model_fit.fit_edge(self.time, values, 200e-9, 1.8, -1.5)

    def test_crossing_direction(self):
        print("model fit: a falling crossing is not taken for a rising one")
        values = 1.0 - self.time / 1e-6
        self.assertAlmostEqual(model_fit.crossing(self.time, values, 0.5, 0, False), 0.5e-6, delta=1e-12)
        with self.assertRaises(FitError):
            model_fit.crossing(self.time, values, 0.5, 0, True)


    def test_successive_crossings(self):
        print("model fit: successive rising crossings of a 4 MHz clock are 250 ns apart")
        time = numpy.arange(0, 1.2e-6, 1e-9)
        clock = (numpy.mod(time - 100.5e-9, 250e-9) < 125e-9).astype(float) * (time > 100e-9)
        first = model_fit.crossing(time, clock, 0.5, 0, True)
        second = model_fit.crossing(time, clock, 0.5, first, True)
        self.assertAlmostEqual(second - first, 250e-9, delta=1e-12)


class Sleep(unittest.TestCase):
    """A regulator run: clock from 125.5 ns, stopped high after the edge at 0.6255 us and started
    again at 3.435 us, CLK_OK low 1.1 us after that edge, RAIL_OK set on the edge at 9.1255 us."""

    time = numpy.arange(0, 12e-6, 1e-9)
    stop = 0.6355e-6
    restart = 3.435e-6
    period = 250e-9

    def waves(self, timeout=1.1e-6, ready_edge=9.1255e-6, stop_high=True):
        time = self.time
        phase = numpy.mod(time - 125.5e-9, self.period)
        clock = ((phase < 125e-9) & (time > 125.5e-9)).astype(float) * 1.8
        still = (time > self.stop) & (time <= self.restart)
        clock[still] = 1.8 if stop_high else 0.0
        if not stop_high:
            clock[(time > self.stop - 135e-9) & (time <= self.restart)] = 0.0
        last = self.stop - 10e-9 if stop_high else self.stop - 135e-9
        lost = last + timeout
        wake = self.restart + 65.5e-9
        clock_ok = numpy.where((time > lost) & (time < wake + 3e-9), 0.0, 1.8)
        ready = numpy.where((time > lost) & (time < ready_edge + 125e-9), 0.0, 1.8)
        return time, clock, ready, clock_ok

    def fit(self, *waves):
        return model_fit.fit_sleep(*waves, self.restart, self.period)

    def test_known(self):
        print("model fit: sleep run, timeout 1.1 us, reference ready 5.5 us after the wake")
        timeout, startup = self.fit(*self.waves())
        self.assertAlmostEqual(timeout, 1.1e-6, delta=2e-9)
        self.assertAlmostEqual(startup, 5.5e-6, delta=2e-9)

    def test_other_values(self):
        print("model fit: sleep run, timeout 1.8 us, reference ready 2.75 us after the wake")
        timeout, startup = self.fit(*self.waves(timeout=1.8e-6, ready_edge=6.3755e-6))
        self.assertAlmostEqual(timeout, 1.8e-6, delta=2e-9)
        self.assertAlmostEqual(startup, 2.75e-6, delta=2e-9)

    def test_clock_ok_stays_high(self):
        print("model fit: a CLK_OK that never falls must fail")
        time, clock, ready, _ = self.waves()
        with self.assertRaisesRegex(FitError, "stays high"):
            self.fit(time, clock, ready, numpy.full_like(time, 1.8))

    def test_clock_ok_after_restart(self):
        print("model fit: a CLK_OK that falls only after the restart must fail")
        with self.assertRaisesRegex(FitError, "stays high"):
            self.fit(*self.waves(timeout=3.0e-6))

    def test_ready_never(self):
        print("model fit: a RAIL_OK that stays low after the wake must fail")
        time, clock, ready, clock_ok = self.waves()
        ready = numpy.where(time > 2.0e-6, 0.0, ready)
        with self.assertRaisesRegex(FitError, "stays low"):
            self.fit(time, clock, ready, clock_ok)

    def test_stopped_low(self):
        print("model fit: a clock stopped low must fail")
        with self.assertRaisesRegex(FitError, "stopped low"):
            self.fit(*self.waves(stop_high=False))


class SleepLoad(unittest.TestCase):
    time = numpy.arange(0, 200e-9, 1e-9)

    def read(self, name, awake=104e-9):
        with open(case(name)) as handle:
            text = handle.read()
        current = numpy.where(self.time < 120e-9, awake, 300e-9)
        return model_fit.sleep_load(text, self.time, current, 20e-9, 100e-9, 0.4365)

    def test_known(self):
        print("model fit: regulator at 104 nA awake and 71 nA asleep, load 0.4365 uA")
        self.assertAlmostEqual(self.read("model_ac_sleep_known.txt"), 0.4035, delta=1e-6)

    def test_more_asleep(self):
        print("model fit: a regulator that draws more asleep raises the load")
        self.assertAlmostEqual(self.read("model_ac_sleep_known.txt", awake=50e-9), 0.4575, delta=1e-6)

    def test_garbled(self):
        print("model fit: a sleeping regulator current with a unit must fail")
        with self.assertRaisesRegex(FitError, "unreadable"):
            self.read("model_ac_sleep_garbled.txt")

    def test_awake(self):
        print("model fit: a regulator left awake by the operating point must fail")
        with self.assertRaisesRegex(FitError, "awake"):
            self.read("model_ac_sleep_awake.txt")

    def test_missing(self):
        print("model fit: an AC run without the sleeping regulator must fail")
        with self.assertRaisesRegex(FitError, "0 readings"):
            self.read("model_ac_sleep_missing.txt")


class LastCrossing(unittest.TestCase):
    def test_last_before(self):
        print("model fit: the last rising crossing before 1 us of a 4 MHz clock")
        time = numpy.arange(0, 1.5e-6, 1e-9)
        clock = (numpy.mod(time - 100.5e-9, 250e-9) < 125e-9).astype(float) * (time > 100e-9)
        self.assertAlmostEqual(model_fit.last_crossing(time, clock, 0.5, 1e-6, True), 850.5e-9, delta=1e-12)
        self.assertAlmostEqual(model_fit.last_crossing(time, clock, 0.5, 1e-6, False), 975.5e-9, delta=1e-12)

    def test_none_before(self):
        print("model fit: no crossing before the first edge must fail")
        time = numpy.arange(0, 1.5e-6, 1e-9)
        clock = (time > 500e-9).astype(float)
        with self.assertRaises(FitError):
            model_fit.last_crossing(time, clock, 0.5, 400e-9, True)


class Conduction(unittest.TestCase):
    def test_threshold(self):
        print("model fit: conduction from a 0.45 V threshold")
        gate = numpy.linspace(-1.5, 1.8, 300)
        conductance = numpy.clip(gate - 0.45, 0, None) / 10.0
        self.assertAlmostEqual(model_fit.fit_conduction(gate, conductance), 0.45, delta=1e-6)

    def test_never_on(self):
        print("model fit: a stack that never conducts must fail")
        with self.assertRaises(FitError):
            model_fit.fit_conduction(numpy.linspace(-1.5, 0, 50), numpy.zeros(50))


class Pump(unittest.TestCase):
    def rail(self, vinf, tau, load, capacitance, count=24):
        period = 250e-9
        values = [0.0]
        for _ in range(count):
            last = values[-1]
            values.append(last + (vinf - last) * (1 - math.exp(-period / tau)) + load * period / capacitance)
        return values

    def test_known(self):
        print("model fit: pump to -1.70 V with 9 us and 0.2 uA on 144 pF")
        vinf, tau = model_fit.fit_pump(self.rail(-1.7, 9e-6, 0.2e-6, 144e-12), 250e-9, 0.2e-6, 144e-12)
        self.assertAlmostEqual(vinf, -1.7, delta=1e-6)
        self.assertAlmostEqual(tau, 9e-6, delta=1e-10)

    def test_load_sign(self):
        print("model fit: the load pulls the fitted open-circuit rail the right way")
        values = self.rail(-1.7, 9e-6, 2e-6, 144e-12)
        vinf, _ = model_fit.fit_pump(values, 250e-9, 2e-6, 144e-12)
        wrong, _ = model_fit.fit_pump(values, 250e-9, -2e-6, 144e-12)
        self.assertAlmostEqual(vinf, -1.7, delta=1e-6)
        self.assertGreater(abs(wrong + 1.7), 0.1)

    def test_runaway(self):
        print("model fit: a rail that runs away must fail")
        with self.assertRaises(FitError):
            model_fit.fit_pump([0, -0.1, -0.3, -0.7, -1.5], 250e-9, 0, 144e-12)


class Divider(unittest.TestCase):
    def test_known(self):
        print("model fit: a tap at -0.05 V with the rail at -1.50 V and 1.25 V reference")
        threshold = model_fit.tap_threshold(1.25, -0.05, -1.50)
        share = 1.45 / 2.75
        self.assertAlmostEqual(threshold, -1.25 * share / (1 - share), places=9)
        self.assertAlmostEqual(threshold + (1.25 - threshold) * share, 0.0, places=9)

    def test_tap_outside(self):
        print("model fit: a tap below the rail must fail")
        with self.assertRaises(FitError):
            model_fit.tap_threshold(1.25, -1.6, -1.5)


class SwitchTime(unittest.TestCase):
    time = numpy.arange(3.0e-6, 3.6e-6, 1e-9)

    def test_known(self):
        print("model fit: envelope reaching 90% 120 ns after a make at 3.1 us")
        envelope = first_order(self.time, 3.1e-6, 0, 120e-9 / math.log(10), 0, 0.5)
        result = model_fit.switch_time(self.time, envelope, 2.0e-6, 3.0e-6, 3.55e-6, 1e-9)
        self.assertAlmostEqual(result, 1.22e-6, delta=3e-9)

    def test_falling(self):
        print("model fit: a falling envelope must fail")
        envelope = first_order(self.time, 3.1e-6, 0, 50e-9, 0.5, 0.0) + 1e-3
        with self.assertRaises(FitError):
            model_fit.switch_time(self.time, envelope, 2.0e-6, 3.0e-6, 3.55e-6, 1e-9)

    def test_no_carrier(self):
        print("model fit: no carrier must fail")
        with self.assertRaises(FitError):
            model_fit.switch_time(self.time, numpy.zeros_like(self.time), 2.0e-6, 3.0e-6, 3.55e-6, 1e-9)


class Droop(unittest.TestCase):
    def test_known(self):
        print("model fit: a 120 mV droop after a mode change at 20 us")
        time = numpy.arange(0, 40e-6, 10e-9)
        rail = numpy.full_like(time, -1.48)
        after = time >= 20e-6
        rail[after] += 0.12 * numpy.exp(-(time[after] - 20e-6) / 3e-6)
        self.assertAlmostEqual(model_fit.droop(time, rail, 20e-6, 10e-6), 0.12, delta=1e-3)

    def test_before_change(self):
        print("model fit: a rise before the mode change is not counted")
        time = numpy.arange(0, 40e-6, 10e-9)
        rail = numpy.where(time < 5e-6, -1.2, -1.48)
        self.assertAlmostEqual(model_fit.droop(time, rail, 20e-6, 10e-6), 0.0, delta=1e-9)

    def test_short_run(self):
        print("model fit: a run that ends before the span must fail")
        time = numpy.arange(0, 25e-6, 10e-9)
        with self.assertRaises(FitError):
            model_fit.droop(time, numpy.zeros_like(time), 20e-6, 10e-6)


class MakePart(unittest.TestCase):
    def test_known(self):
        print("model fit: make edge 1245 ns after the MODE edge, switching time 1.336 us")
        part = model_fit.make_part(2.6305e-6, 1.336e-6, 3.8755e-6)
        self.assertAlmostEqual(part, 91e-9, delta=1e-12)

    def test_make_before_mode(self):
        print("model fit: a make edge before the MODE edge must fail")
        with self.assertRaises(FitError):
            model_fit.make_part(3.8755e-6, 1.336e-6, 2.6305e-6)

    def test_envelope_before_make(self):
        print("model fit: an envelope at 90% before the make edge must fail")
        with self.assertRaises(FitError):
            model_fit.make_part(2.6305e-6, 1.2e-6, 3.8755e-6)


class Parameters(unittest.TestCase):
    def test_known(self):
        print("model fit: read a known parameter file")
        parameters = model_fit.read_parameters(case("model_params_known.txt"))
        self.assertEqual(parameters, {"tau_on_txs": 84.85, "vdd": 1.8, "delay_on_ts": -60.75})

    def test_garbled(self):
        print("model fit: a line with a unit must fail")
        with self.assertRaisesRegex(FitError, "line 2"):
            model_fit.read_parameters(case("model_params_garbled.txt"))

    def test_twice(self):
        print("model fit: a parameter set twice must fail")
        with self.assertRaisesRegex(FitError, "twice"):
            model_fit.read_parameters(case("model_params_twice.txt"))

    def test_missing_file(self):
        print("model fit: a missing parameter file must fail")
        with self.assertRaisesRegex(FitError, "cannot read"):
            model_fit.read_parameters(case("model_params_absent.txt"))


class Error(unittest.TestCase):
    def test_both_orders(self):
        print("model fit: error against the transistor figure, both orders")
        self.assertAlmostEqual(model_fit.error_pct(1.2, 1.0), 20.0)
        self.assertAlmostEqual(model_fit.error_pct(1.0, 1.2), 100 * 0.2 / 1.2)

    def test_no_transistors(self):
        print("model fit: no transistor figure must fail")
        with self.assertRaises(FitError):
            model_fit.error_pct(1.0, 0.0)


if __name__ == "__main__":
    unittest.main()
