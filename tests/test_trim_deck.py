"""Trim deck tests."""

import os
import re
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import trim  # noqa: E402


def reads(text):
    return [(int(code), float(at)) for code, at in
            re.findall(r"^meas tran v_on_(\d+) find v\(ANT\) at=(\S+)$", text, re.M)]


class SweepDeck(unittest.TestCase):
    def test_every_code_in_its_slot(self):
        print("trim deck: the sweep reads codes 0 to 15 at the end of their own slots")
        text = trim.deck("header.spice", "cells.spice", [(1.8, 27)])
        self.assertEqual([code for code, _ in reads(text)], list(range(16)))
        self.assertAlmostEqual(dict(reads(text))[7], 1.658e-6, delta=1e-12)
        self.assertIn("tran 2n 1.8200e-06", text)
        self.assertNotIn("ac lin", text)


class OneCodeDeck(unittest.TestCase):
    def test_code_read_where_the_sweep_reads_it(self):
        print("trim deck: code 6 read in its sweep slot at each point, the run stopped after it")
        points = [(1.62, -20), (1.98, 85)]
        text = trim.deck("header.spice", "cells.spice", points, 6)
        self.assertEqual(reads(text), [(6, 1.638e-6)] * 2)
        self.assertEqual(text.count("tran 2n 1.6400e-06"), 2)
        self.assertIn("trim_reading vdd=1.98 temp=85 code=6", text)

    def test_return_loss_at_the_code(self):
        print("trim deck: return loss at code 6 with bits 0, 1, 1, 0 from bit 0 up")
        text = trim.deck("header.spice", "cells.spice", [(1.62, -20)], 6)
        bits = re.findall(r"^alter vc(\d) dc=(\d)$", text, re.M)
        self.assertEqual(bits, [("0", "0"), ("1", "1"), ("2", "1"), ("3", "0")])
        self.assertEqual(text.count("ac lin 1 2.45e9 2.45e9"), 1)
        self.assertIn("trim_return_loss code=6", text)

    def test_code_outside_the_bank(self):
        print("trim deck: a code outside 0 to 15 must fail")
        with self.assertRaises(ValueError):
            trim.deck("header.spice", "cells.spice", [(1.8, 27)], 16)
        with self.assertRaises(ValueError):
            trim.deck("header.spice", "cells.spice", [(1.8, 27)], -1)


if __name__ == "__main__":
    unittest.main()
