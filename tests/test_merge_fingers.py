"""Tests of the finger merge for the extracted transmit arm."""

import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import merge_fingers  # noqa: E402

CASES = os.path.join(HERE, "cases")
SCRIPT = os.path.join(HERE, "..", "scripts", "merge_fingers.py")


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("X") and "fet" in line:
            fields = line.split()
            values = dict(item.split("=") for item in fields[6:])
            found[fields[0]] = (fields[1:5], values)
    return found


class KnownNetlist(unittest.TestCase):

    def setUp(self):
        print("merging tests/cases/fingers_known.spice", flush=True)
        self.text, self.fingers, self.count = merge_fingers.merge(read("fingers_known.spice"))
        self.found = devices(self.text)

    def test_counts(self):
        self.assertEqual(self.fingers, 5)
        self.assertEqual(self.count, 3)

    def test_mirrored_fingers_group(self):
        terminals, values = self.found["X0"]
        self.assertEqual(terminals, ["A", "G", "B", "K"])
        self.assertEqual(values["m"], "2")
        self.assertEqual(values["w"], "10")

    def test_edge_fingers_keep_their_areas(self):
        terminals, values = self.found["X2"]
        self.assertEqual(values["m"], "2")
        self.assertEqual((values["ad"], values["as"]), ("1.65", "3.1"))
        self.assertEqual((values["pd"], values["ps"]), ("10.33", "20.62"))

    def test_other_device_kept_apart(self):
        terminals, values = self.found["X4"]
        self.assertEqual(terminals, ["B", "K", "VSS", "K"])
        self.assertEqual((values["w"], values["m"]), ("5", "1"))

    def test_capacitors_kept(self):
        self.assertIn("X5 A B sky130_fd_pr__cap_mim_m3_1 l=9.8 w=9.8", self.text)
        self.assertIn("Cw0 A VSS 1.1e-14", self.text)


class BadInputs(unittest.TestCase):

    def test_garbled_width_fails(self):
        print("merging a garbled finger", flush=True)
        with self.assertRaises(merge_fingers.MergeError):
            merge_fingers.merge(read("fingers_garbled.spice"))

    def test_no_subckt_fails(self):
        with self.assertRaises(merge_fingers.MergeError):
            merge_fingers.merge(read("fingers_no_subckt.spice"))

    def test_no_fingers_fails(self):
        with self.assertRaises(merge_fingers.MergeError):
            merge_fingers.merge(".subckt empty A\nR1 A 0 1k\n.ends\n")

    def test_missing_file_fails(self):
        print("merging a missing file", flush=True)
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run([sys.executable, SCRIPT, os.path.join(folder, "absent.spice"),
                                     os.path.join(folder, "out.spice")], capture_output=True, text=True)
        self.assertEqual(result.returncode, 1)
        self.assertIn("merge_fingers:", result.stderr)


if __name__ == "__main__":
    unittest.main()
