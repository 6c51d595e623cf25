"""Trim reading tests."""

import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import trim_reading  # noqa: E402


def case(name):
    with open(os.path.join(HERE, "cases", name)) as handle:
        return handle.read()


class KnownReading(unittest.TestCase):
    def test_resistance_and_code(self):
        print("trim reading: known log, 200 uA into 58 ohm less 0.6 ohm a code")
        current, readings, return_loss = trim_reading.parse_log(case("trim_known.txt"))
        values = trim_reading.resistances(readings, current, 1.8, 27, range(16))
        self.assertAlmostEqual(values[0], 58.0, places=6)
        self.assertAlmostEqual(values[14], 49.6, places=6)
        self.assertEqual(trim_reading.choose_code(values), 14)
        self.assertAlmostEqual(trim_reading.step_at(values, 14), 0.6, places=6)
        self.assertEqual(return_loss[14], 21.5)

    def test_offset_is_subtracted(self):
        print("trim reading: offset subtracted with its sign")
        self.assertAlmostEqual(trim_reading.resistance(10.03e-3, 0.03e-3, 200e-6), 50.0, places=9)
        self.assertAlmostEqual(trim_reading.resistance(9.97e-3, -0.03e-3, 200e-6), 50.0, places=9)


class ClosestCode(unittest.TestCase):
    def test_rising_values(self):
        print("trim reading: closest code with values rising by code")
        values = {0: 47.0, 1: 48.3, 2: 49.3, 3: 50.6, 4: 51.9}
        self.assertEqual(trim_reading.choose_code(values), 2)

    def test_falling_values(self):
        print("trim reading: closest code with values falling by code")
        values = {0: 51.9, 1: 50.6, 2: 49.8, 3: 48.3, 4: 47.0}
        self.assertEqual(trim_reading.choose_code(values), 2)

    def test_closest_above_and_below(self):
        print("trim reading: unequal distances either side of the target")
        self.assertEqual(trim_reading.choose_code({5: 49.0, 6: 49.9}), 6)
        self.assertEqual(trim_reading.choose_code({5: 49.9, 6: 49.0}), 5)


class BadReadings(unittest.TestCase):
    def test_missing_reading(self):
        print("trim reading: a missing code must fail")
        current, readings, _ = trim_reading.parse_log(case("trim_missing.txt"))
        with self.assertRaisesRegex(trim_reading.TrimReadingError, "missing reading .* code=5"):
            trim_reading.resistances(readings, current, 1.8, 27, range(16))

    def test_garbled_reading(self):
        print("trim reading: a garbled voltage must fail")
        with self.assertRaisesRegex(trim_reading.TrimReadingError, "garbled voltage '9.9e-0x'"):
            trim_reading.parse_log(case("trim_garbled.txt"))

    def test_no_current(self):
        print("trim reading: output without the forced current must fail")
        with self.assertRaisesRegex(trim_reading.TrimReadingError, "no forced current"):
            trim_reading.parse_log("trim_reading vdd=1.8 temp=27 code=0 v_on=1e-2 v_off=0\n")


if __name__ == "__main__":
    unittest.main()
