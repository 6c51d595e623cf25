"""Power-up record tests."""

import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import powerup_record  # noqa: E402


def case(name):
    with open(os.path.join(HERE, "cases", name)) as handle:
        return handle.read()


class KnownRecord(unittest.TestCase):
    def test_known_log(self):
        print("power-up record: deepest rail read from a known log")
        self.assertAlmostEqual(powerup_record.deepest_rail(case("powerup_known.txt")), -1.5612, places=6)

    def test_rows_in_sample_order(self):
        print("power-up record: one row a run, failures kept, samples in order")
        with tempfile.TemporaryDirectory() as out:
            for name, text in (("ff_cold", "powerup_vneg_min_v = -1.55\n"),
                               ("ff_cold_sample_2", "powerup_vneg_min_v = -1.58\n"),
                               ("ff_cold_sample_10", "error: a measure did not run\n")):
                os.makedirs(os.path.join(out, "spec", "regulator", name))
                with open(os.path.join(out, "spec", "regulator", name, "run.log"), "w") as handle:
                    handle.write(text)
            rows = powerup_record.collect(out, "ff_cold")
        self.assertEqual([row[0] for row in rows], ["nominal", "2", "10"])
        self.assertEqual(rows[1][1], "-1.5800")
        self.assertTrue(rows[2][2].startswith("failed"))


class BadRecord(unittest.TestCase):
    def test_missing_figure(self):
        print("power-up record: a log without the figure must fail")
        with self.assertRaisesRegex(powerup_record.RecordError, "no powerup_vneg_min_v"):
            powerup_record.deepest_rail(case("powerup_missing.txt"))

    def test_garbled_figure(self):
        print("power-up record: a garbled value must fail")
        with self.assertRaisesRegex(powerup_record.RecordError, "garbled"):
            powerup_record.deepest_rail(case("powerup_garbled.txt"))

    def test_positive_rail(self):
        print("power-up record: a rail above 0 V, a swapped sign, must fail")
        with self.assertRaisesRegex(powerup_record.RecordError, "not a negative rail"):
            powerup_record.deepest_rail("powerup_vneg_min_v = 1.56\n")

    def test_no_runs(self):
        print("power-up record: no run folder must fail")
        with tempfile.TemporaryDirectory() as out:
            with self.assertRaisesRegex(powerup_record.RecordError, "no run folder"):
                powerup_record.collect(out, "ff_cold")


if __name__ == "__main__":
    unittest.main()
