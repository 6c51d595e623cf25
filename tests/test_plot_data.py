"""Datasheet plot data tests."""

import math
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import plot_data as data  # noqa: E402

CARRIER = 2.45e9


def case(name):
    return os.path.join(CASES, name)


def run_deck(name, folder):
    """Run a test deck with ngspice in folder, where it writes its data files."""
    path = case(name)
    with open(path) as handle:
        if "set num_threads=1" not in handle.read():
            raise AssertionError(f"{name} does not set num_threads=1")
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, env=dict(os.environ, ROOT=ROOT),
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise AssertionError(f"{name} failed\n{result.stdout}\n{result.stderr}")


def crossing(times, values, level):
    """First time at which a rising curve reaches level, interpolated."""
    for index in range(1, len(values)):
        if values[index - 1] < level <= values[index]:
            share = (level - values[index - 1]) / (values[index] - values[index - 1])
            return times[index - 1] + share * (times[index] - times[index - 1])
    raise AssertionError(f"the curve never reaches {level}")


class EnvelopeData(unittest.TestCase):
    """The switching benches' envelope and marks, from the known rise of envelope_rise.sp."""

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        print("plot data: envelope_rise.sp, rise 20 ns after make with 40 ns time constant")
        run_deck("envelope_rise.sp", cls.folder.name)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def read(self, transition):
        base = os.path.join(self.folder.name, f"envelope_{transition}")
        marks = data.read_marks(base + "_marks.dat", ["t_mode", "t_make", "t90", "final"])
        wave = data.read_columns(base + ".dat", ["time", "value"])
        return marks, wave

    def test_marks(self):
        expected_t90 = 1.1e-6 + 20e-9 + 40e-9 * math.log(10)
        print(f"plot data: TERM-TX marks, MODE 100 ns, make 1.1 us, 90% at {expected_t90 / 1e-6:.5f} us")
        marks, _ = self.read("term-tx")
        self.assertAlmostEqual(marks["t_mode"], 100e-9, delta=1e-12)
        self.assertAlmostEqual(marks["t_make"], 1.1e-6, delta=1e-12)
        self.assertAlmostEqual(marks["t90"], expected_t90, delta=1e-9)
        self.assertAlmostEqual(marks["final"], 0.3, delta=0.3 * 0.03)

    def test_curve(self):
        print("plot data: TERM-TX envelope, one point a carrier period, 63% one time constant after the rise")
        marks, wave = self.read("term-tx")
        spacing = (wave["time"][-1] - wave["time"][0]) / (len(wave["time"]) - 1)
        self.assertAlmostEqual(spacing, 1 / CARRIER, delta=1e-3 / CARRIER)
        self.assertLessEqual(wave["time"][0], marks["t_make"] - 99e-9)
        self.assertGreaterEqual(wave["time"][-1], marks["t_make"] + 599e-9)

        # the normalised curve from the MODE edge, against the known rise
        times = data.shift(wave["time"], marks["t_mode"])
        share = data.normalise(wave["value"], marks["final"])
        start = (1.1e-6 + 20e-9 - 100e-9) / 1e-6
        self.assertAlmostEqual(crossing(times, share, 1 - math.exp(-1)), start + 0.040, delta=0.002)
        self.assertAlmostEqual(crossing(times, share, 0.9), (marks["t90"] - marks["t_mode"]) / 1e-6,
                               delta=0.002)
        self.assertLess(max(value for time, value in zip(times, share) if time < start - 0.002), 0.05)

    def test_rx_port(self):
        print("plot data: TERM-RX envelope read at RX, 90% at the same delay after its make edge")
        marks, wave = self.read("term-rx")
        self.assertAlmostEqual(marks["t_make"], 2.6e-6, delta=1e-12)
        self.assertAlmostEqual(marks["t90"] - marks["t_make"], 20e-9 + 40e-9 * math.log(10), delta=1e-9)
        self.assertAlmostEqual(max(wave["value"]), marks["final"], delta=0.02 * marks["final"])


class WaveData(unittest.TestCase):
    """The rail benches' decimated waveform and marks, from the known ramp of plot_wave_known.sp."""

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        print("plot data: plot_wave_known.sp, VNEG ramp from 0 V at 1 us to -1.5 V at 11 us")
        run_deck("plot_wave_known.sp", cls.folder.name)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_ramp(self):
        print("plot data: every tenth point of a 5 ns grid, 400 points, on the ramp")
        wave = data.read_columns(os.path.join(self.folder.name, "rail_vneg.dat"), ["time", "value"])
        self.assertEqual(len(wave["time"]), 400)
        for time, value in zip(wave["time"], wave["value"]):
            expected = -1.5 * min(max(time - 1e-6, 0), 10e-6) / 10e-6
            self.assertAlmostEqual(value, expected, delta=1e-3)
        self.assertAlmostEqual(wave["time"][1] - wave["time"][0], 50e-9, delta=1e-12)
        self.assertAlmostEqual(wave["value"][120], -1.5 * 5e-6 / 10e-6, delta=1e-3)

    def test_marks(self):
        print("plot data: marks 2 us and 3.25 us, from 2 us that is 1.25 us")
        marks = data.read_marks(os.path.join(self.folder.name, "rail_marks.dat"),
                                ["t_break_enable", "t_make_enable"])
        self.assertAlmostEqual(marks["t_break_enable"], 2e-6, delta=1e-15)
        self.assertAlmostEqual(marks["t_make_enable"], 3.25e-6, delta=1e-15)
        self.assertAlmostEqual(data.shift([marks["t_make_enable"]], marks["t_break_enable"])[0], 1.25, delta=1e-9)


class BadWaveData(unittest.TestCase):
    def test_missing(self):
        print("plot data: a missing data file must fail")
        with self.assertRaisesRegex(data.PlotDataError, "missing"):
            data.read_columns(case("plot_none.dat"), ["time", "value"])

    def test_garbled(self):
        print("plot data: a garbled number must fail")
        with self.assertRaisesRegex(data.PlotDataError, "is not a number"):
            data.read_columns(case("plot_garbled.dat"), ["time", "value"])

    def test_short_row(self):
        print("plot data: a row with a missing field must fail")
        with self.assertRaisesRegex(data.PlotDataError, "1 fields, 2 expected"):
            data.read_columns(case("plot_short_row.dat"), ["time", "value"])

    def test_wrong_columns(self):
        print("plot data: a file without the named column must fail")
        with self.assertRaisesRegex(data.PlotDataError, "no column value"):
            data.read_columns(case("plot_wrong_columns.dat"), ["time", "value"])

    def test_marks_two_rows(self):
        print("plot data: marks with two rows must fail")
        with self.assertRaisesRegex(data.PlotDataError, "exactly 1 expected"):
            data.read_marks(case("plot_marks_two_rows.dat"), ["t_break_enable", "t_make_enable"])

    def test_zero_final(self):
        print("plot data: an envelope with no final value must fail")
        with self.assertRaisesRegex(data.PlotDataError, "not positive"):
            data.normalise([0.1, 0.2], 0.0)


class RunData(unittest.TestCase):
    def test_figures(self):
        print("plot data: figures from echo and meas lines of a run log, in order, the others left out")
        names = ["h2_dbc", "t_switch_us", "t_clk", "vneg_v", "vneg_exit_v"]
        figures = data.read_figures(case("plot_run_known.txt"), names)
        self.assertEqual(figures, {"h2_dbc": [-88.858], "t_switch_us": [1.3337, 1.5839], "t_clk": [5.005001e-07],
                                   "vneg_v": [-1.514985], "vneg_exit_v": [-1.360182]})

    def test_missing_figure(self):
        print("plot data: a figure the log lacks must fail")
        with self.assertRaisesRegex(data.PlotDataError, "no figure vneg_min_v"):
            data.read_figures(case("plot_run_known.txt"), ["h2_dbc", "vneg_min_v"])

    def test_garbled_figure(self):
        print("plot data: a figure that is not a number must fail")
        with self.assertRaisesRegex(data.PlotDataError, "not finite"):
            data.read_figures(case("plot_run_garbled.txt"), ["h2_dbc", "h3_dbc"])

    def test_missing_log(self):
        print("plot data: a missing run log must fail")
        with self.assertRaisesRegex(data.PlotDataError, "missing"):
            data.read_figures(case("plot_none.log"), ["h2_dbc"])

    def test_parameter(self):
        print("plot data: the last .param of a deck wins, pin_dbm 4 over the deck's 10")
        self.assertEqual(data.read_parameter(case("plot_run_known.sp"), "pin_dbm"), 4.0)

    def test_missing_parameter(self):
        print("plot data: a deck without the swept .param must fail")
        with self.assertRaisesRegex(data.PlotDataError, "no .param carrier_emf"):
            data.read_parameter(case("plot_run_known.sp"), "carrier_emf")

    def test_views(self):
        print("plot data: the tx_arm view from the cells signoff handed the run")
        self.assertEqual(data.run_view(case("plot_cells_extracted.spice")), "extracted")
        self.assertEqual(data.run_view(case("plot_cells_schematic.spice")), "schematic")

    def test_no_view(self):
        print("plot data: cells without tx_arm, or no cells, must fail")
        with self.assertRaisesRegex(data.PlotDataError, "no tx_arm"):
            data.run_view(case("plot_cells_no_tx_arm.spice"))
        with self.assertRaisesRegex(data.PlotDataError, "missing"):
            data.run_view(case("plot_cells_none.spice"))

    def test_shift(self):
        print("plot data: times from an origin, later times positive")
        later, earlier = data.shift([1.5e-6, 0.5e-6], 1e-6)
        self.assertAlmostEqual(later, 0.5, delta=1e-12)
        self.assertAlmostEqual(earlier, -0.5, delta=1e-12)


class TrimRecord(unittest.TestCase):
    def test_known(self):
        print("plot data: a trim record of two runs, nine trimmed points and one untrimmed each")
        commit, view, runs = data.read_trim_record(case("trim_record_known.csv"))
        self.assertEqual((commit, view), ("1a2b3c4", "extracted"))
        self.assertEqual(sorted(runs), [("ff_cold", "1"), ("tt", "nominal")])
        self.assertEqual(runs[("tt", "nominal")]["untrimmed"], [48.3])
        self.assertEqual(runs[("ff_cold", "1")]["untrimmed"], [42.0])
        self.assertEqual(runs[("tt", "nominal")]["trimmed"][0], 47.0)
        self.assertEqual(runs[("ff_cold", "1")]["trimmed"][-1], 52.9)
        self.assertEqual(len(runs[("ff_cold", "1")]["trimmed"]), 9)

    def test_garbled(self):
        print("plot data: a garbled resistance in the trim record must fail")
        with self.assertRaisesRegex(data.PlotDataError, "'49.6.1' is not a number"):
            data.read_trim_record(case("trim_record_garbled.csv"))

    def test_failed_run(self):
        print("plot data: a failed trim run in the record must fail")
        with self.assertRaisesRegex(data.PlotDataError, "ff_cold sample 1 failed"):
            data.read_trim_record(case("trim_record_failed.csv"))

    def test_short_run(self):
        print("plot data: a run with eight trimmed points must fail")
        with self.assertRaisesRegex(data.PlotDataError, "8 trimmed"):
            data.read_trim_record(case("trim_record_short.csv"))

    def test_no_commit(self):
        print("plot data: a trim record that names no commit must fail")
        with self.assertRaisesRegex(data.PlotDataError, "no commit"):
            data.read_trim_record(case("trim_record_no_commit.csv"))

    def test_missing(self):
        print("plot data: a missing trim record must fail")
        with self.assertRaisesRegex(data.PlotDataError, "missing"):
            data.read_trim_record(case("trim_record_none.csv"))


if __name__ == "__main__":
    unittest.main()
