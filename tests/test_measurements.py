"""Bench measurement tests."""

import math
import os
import re
import subprocess
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases")

FIGURE = re.compile(r"^(\w+) = (\S*)$")
ERROR = re.compile(r"^error\b", re.IGNORECASE)
WORST = re.compile(r"^worst switching time (\S+) us$")

# switching times within 1 ns, gains within 0.01 dB
TIME_TOLERANCE_US = 1e-3
GAIN_TOLERANCE_DB = 0.01

# verdict thresholds of the probe measurement
ON_GAIN = 0.7
OFF_GAIN = 0.1
TERM_LIMIT = 200.0


class Run:
    def __init__(self, output):
        self.output = output
        self.figures = {}
        self.garbled = []
        self.errors = []
        self.worst = None
        for raw in output.splitlines():
            line = raw.strip()
            if ERROR.match(line):
                self.errors.append(line)
                continue
            worst = WORST.match(line)
            if worst:
                self.worst = float(worst.group(1))
                continue
            figure = FIGURE.match(line)
            if figure:
                try:
                    value = float(figure.group(2))
                except ValueError:
                    self.garbled.append(line)
                    continue
                self.figures.setdefault(figure.group(1), []).append(value)

    def values(self, name):
        return self.figures.get(name, [])


def run_case(name):
    path = os.path.join(CASES, name)
    with open(path) as handle:
        if "set num_threads=1" not in handle.read():
            raise AssertionError(f"{name} does not set num_threads=1")
    environment = dict(os.environ, ROOT=ROOT)
    with tempfile.TemporaryDirectory() as folder:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, env=environment,
                                capture_output=True, text=True)
    return Run(result.stdout + "\n" + result.stderr), result.returncode


def switching_us(mode, make, delay, tau):
    return (make + delay + tau * math.log(10) - mode) / 1e-6


def parallel(*resistances):
    return 1 / sum(1 / value for value in resistances)


def path_gains(series_tx, series_rx, termination):
    """TX to ANT, ANT to RX and TX to RX voltage gains against the available voltage."""
    load = parallel(50, series_rx + 50, termination)
    antenna = load / (50 + series_tx + load)
    tx_ant = 2 * antenna
    tx_rx = tx_ant * 50 / (series_rx + 50)
    load = parallel(series_tx + 50, series_rx + 50, termination)
    ant_rx = 2 * load / (50 + load) * 50 / (series_rx + 50)
    return tx_ant, ant_rx, tx_rx


def decibels(gain):
    return 20 * math.log10(gain)


class MeasurementCase(unittest.TestCase):
    def run_good(self, name):
        run, code = run_case(name)
        self.assertEqual(code, 0, run.output)
        self.assertEqual(run.errors, [], run.output)
        self.assertEqual(run.garbled, [], run.output)
        return run

    def run_bad(self, name, message):
        run, _ = run_case(name)
        self.assertTrue(run.errors, f"{name} reports no error\n{run.output}")
        self.assertTrue(any(re.search(message, line, re.IGNORECASE) for line in run.errors),
                        f"{name} lacks an error matching '{message}'\n{run.errors}")
        self.assertEqual(run.garbled, [], run.output)
        return run

    def assert_paths(self, run, paths):
        for name in ("tx_ant_db", "ant_rx_db", "tx_rx_db", "term_ohm"):
            self.assertEqual(len(run.values(name)), len(paths), run.output)
        for mode, (series_tx, series_rx, termination) in enumerate(paths):
            gains = path_gains(series_tx, series_rx, termination)
            for name, gain in zip(("tx_ant_db", "ant_rx_db", "tx_rx_db"), gains):
                self.assertAlmostEqual(run.values(name)[mode], decibels(gain), delta=GAIN_TOLERANCE_DB)
            self.assertAlmostEqual(run.values("term_ohm")[mode], termination, delta=1e-3 * termination)

    def assert_times(self, run, expected, name="t_switch_us"):
        measured = run.values(name)
        self.assertEqual(len(measured), len(expected), run.output)
        for value, target in zip(measured, expected):
            self.assertAlmostEqual(value, target, delta=TIME_TOLERANCE_US)


class Envelope(MeasurementCase):
    def test_rise(self):
        expected = switching_us(100e-9, 1.1e-6, 20e-9, 40e-9)
        print(f"envelope: rise 20 ns after make with 40 ns time constant, expect {expected:.5f} us twice")
        run = self.run_good("envelope_rise.sp")
        self.assert_times(run, [expected, expected])
        self.assert_times(run, [expected], "t_switch_rx_us")

    def test_single(self):
        expected = switching_us(100e-9, 1.1e-6, 20e-9, 40e-9)
        print(f"envelope: one transition with its entries given twice, expect {expected:.5f} us once")
        run = self.run_good("envelope_single.sp")
        self.assert_times(run, [expected])
        self.assert_times(run, [], "t_switch_rx_us")

    def test_single_unequal(self):
        print("envelope: one transition named for two unequal entries must fail")
        self.run_bad("envelope_single_unequal.sp", "transitions named")

    def test_delayed(self):
        expected = switching_us(100e-9, 1.1e-6, 250e-9, 30e-9)
        print(f"envelope: rise 250 ns after make with 30 ns time constant, expect {expected:.5f} us twice")
        run = self.run_good("envelope_delayed.sp")
        self.assert_times(run, [expected, expected])

    def test_fast_then_slow(self):
        fast = switching_us(105e-9, 1.1e-6, 20e-9, 30e-9)
        slow = switching_us(1.599e-6, 2.6e-6, 100e-9, 60e-9)
        print(f"envelope: fast TX then slow RX, expect {fast:.5f} and {slow:.5f} us, worst {slow:.5f}")
        run = self.run_good("envelope_order_ab.sp")
        self.assert_times(run, [fast, slow])
        self.assert_times(run, [slow], "t_switch_rx_us")
        self.assertAlmostEqual(run.worst, slow, delta=TIME_TOLERANCE_US)

    def test_slow_then_fast(self):
        slow = switching_us(99e-9, 1.1e-6, 100e-9, 60e-9)
        fast = switching_us(1.605e-6, 2.6e-6, 20e-9, 30e-9)
        print(f"envelope: slow RX then fast TX, expect {slow:.5f} and {fast:.5f} us, worst {slow:.5f}")
        run = self.run_good("envelope_order_ba.sp")
        self.assert_times(run, [slow, fast])
        self.assert_times(run, [slow], "t_switch_rx_us")
        self.assertAlmostEqual(run.worst, slow, delta=TIME_TOLERANCE_US)

    def test_hold_each(self):
        slow = switching_us(100e-9, 1.1e-6, 20e-9, 40e-9)
        fast = switching_us(1.6e-6, 2.6e-6, 20e-9, 30e-9)
        print(f"envelope: holds of 600 and 300 ns, expect {slow:.5f} and {fast:.5f} us, RX {fast:.5f} us")
        run = self.run_good("envelope_hold_each.sp")
        self.assert_times(run, [slow, fast])
        self.assert_times(run, [fast], "t_switch_rx_us")
        self.assertAlmostEqual(run.worst, slow, delta=TIME_TOLERANCE_US)


class BadEnvelope(MeasurementCase):
    def test_falling(self):
        print("envelope: falling envelopes must fail")
        run = self.run_bad("envelope_falling.sp", "already at 90%")
        self.assert_times(run, [])

    def test_no_carrier(self):
        print("envelope: no carrier at all must fail")
        run = self.run_bad("envelope_no_carrier.sp", "no carrier")
        self.assert_times(run, [])

    def test_still_moving(self):
        expected = switching_us(1.6e-6, 2.6e-6, 20e-9, 40e-9)
        print(f"envelope: TX still moving must fail, settled RX still reads {expected:.5f} us")
        run = self.run_bad("envelope_moving.sp", "term-tx envelope still moving")
        self.assert_times(run, [expected])

    def test_missing_node(self):
        print("envelope: a carrier that never reaches ANT must fail")
        run = self.run_bad("envelope_missing_node.sp", "needs v\\(ANT\\)")
        self.assert_times(run, [])

    def test_wrong_step(self):
        print("envelope: a tran step other than a sixteenth of a period must fail")
        run = self.run_bad("envelope_wrong_step.sp", "sixteenth of a carrier period")
        self.assert_times(run, [])

    def test_run_cut_short(self):
        expected = switching_us(100e-9, 1.1e-6, 20e-9, 40e-9)
        print(f"envelope: a burst past the end of the run must fail, the first still reads {expected:.5f} us")
        run = self.run_bad("envelope_late_burst.sp", "term-rx carrier burst runs outside")
        self.assert_times(run, [expected])
        self.assert_times(run, [], "t_switch_rx_us")

    def test_hold_count(self):
        print("envelope: three holds for two transitions must fail")
        run = self.run_bad("envelope_hold_count.sp", "one hold or a hold for each")
        self.assert_times(run, [])
        self.assert_times(run, [], "t_switch_rx_us")


# series TX, series RX and termination resistances of TERM, TX, RX and ISO
KNOWN_PATHS = [(1000, 1000, 150), (15, 1000, 250), (1000, 15, 250), (1000, 1000, 250)]
WRONG_PATHS = [(1000, 1000, 250), (30, 1000, 250), (1000, 15, 250), (1000, 600, 250)]


def expected_modes_ok(paths):
    wanted = [(False, False, True), (True, False, False), (False, True, False), (False, False, False)]
    count = 0
    for (series_tx, series_rx, termination), (want_tx, want_rx, want_term) in zip(paths, wanted):
        tx_ant, ant_rx, _ = path_gains(series_tx, series_rx, termination)
        right = (tx_ant > ON_GAIN) if want_tx else (tx_ant < OFF_GAIN)
        right &= (ant_rx > ON_GAIN) if want_rx else (ant_rx < OFF_GAIN)
        right &= (termination < TERM_LIMIT) if want_term else (termination > TERM_LIMIT)
        count += right
    return count


class Probe(MeasurementCase):
    def test_known_paths(self):
        print("probe: resistive paths on the right side of every threshold, expect modes_ok = 4")
        self.assertEqual(expected_modes_ok(KNOWN_PATHS), 4)
        run = self.run_good("probe_known.sp")
        self.assert_paths(run, KNOWN_PATHS)
        self.assertEqual(run.values("modes_ok"), [4])

    def test_wrong_paths(self):
        print("probe: TERM, TX and ISO each one path past its threshold, expect modes_ok = 1")
        self.assertEqual(expected_modes_ok(WRONG_PATHS), 1)
        run = self.run_good("probe_wrong.sp")
        self.assert_paths(run, WRONG_PATHS)
        self.assertEqual(run.values("modes_ok"), [1])


class BadProbe(MeasurementCase):
    def test_dead_probe(self):
        print("probe: a TX probe that never starts must fail")
        run = self.run_bad("probe_dead.sp", "no TX probe at tx_source")
        self.assertEqual(run.figures, {}, run.output)

    def test_missing_node(self):
        print("probe: an RX port that is not on RX must fail")
        run = self.run_bad("probe_missing_node.sp", "needs v\\(ANT\\)")
        self.assertEqual(run.figures, {}, run.output)

    def test_run_cut_short(self):
        print("probe: ISO probes past the end of the run must fail, with no modes_ok")
        run = self.run_bad("probe_short_run.sp", "mode iso probe bursts run outside")
        self.assertEqual(run.values("modes_ok"), [])
        self.assert_paths(run, KNOWN_PATHS[:3])


def skip_cycle_current(static, burst, burst_time, window, slope, drop):
    """Current over a steady skip cycle: the burst window, then the skip that brings the rail back."""
    charge = static * window + (burst - static) * burst_time
    skip = drop / slope
    return (charge + static * skip) / (window + skip)


class Supply(MeasurementCase):
    def test_known_cycle(self):
        print("supply: one 1 us burst of 12 uA on 2 uA, rail back at 1 mV/us, gives 2.476 uA")
        run = self.run_good("supply_known.sp")
        # window of seven 250 ns periods from 2.875 us; the rail falls 20 mV over the burst and
        # rises 1 mV/us elsewhere, so it drops 19.25 mV across the window
        expected = skip_cycle_current(2e-6, 12e-6, 1e-6, 1.75e-6, 1e3, 19.25e-3)
        self.assertEqual(len(run.values("idd_ua")), 1, run.output)
        self.assertAlmostEqual(run.values("idd_ua")[0], expected / 1e-6, delta=1e-3)
        self.assertAlmostEqual(run.values("cycle_us")[0], 21.0, delta=1e-3)


class BadSupply(MeasurementCase):
    def test_inverted_enable(self):
        print("supply: an enable of the wrong sense must fail")
        run = self.run_bad("supply_inverted.sp", "no whole pump burst")
        self.assertEqual(run.values("idd_ua"), [], run.output)

    def test_missing_node(self):
        print("supply: a missing rail vector must fail")
        run = self.run_bad("supply_missing_node.sp", "supply needs burst_flag")
        self.assertEqual(run.values("idd_ua"), [], run.output)

    def test_second_burst(self):
        print("supply: a burst inside the skip window must fail")
        run = self.run_bad("supply_second_burst.sp", "another pump burst")
        self.assertEqual(run.values("idd_ua"), [], run.output)

    def test_falling_rail(self):
        print("supply: a rail that falls in the skip must fail")
        run = self.run_bad("supply_falling_rail.sp", "rises in the skip")
        self.assertEqual(run.values("idd_ua"), [], run.output)


if __name__ == "__main__":
    unittest.main()
