import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import dac_span  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "dac_span.py")


def run(folder, starts="800e-9,1000e-9,1200e-9"):
    return subprocess.run([sys.executable, SCRIPT, "--data", "dac.dat", starts], capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=folder))


def write_steps(folder, zero, positive, negative):
    time = np.linspace(0, 1300e-9, 13001)
    value = np.select([time < 900e-9, time < 1100e-9], [zero, positive], negative)
    # A coherent 440 MHz ripple must average out.
    value = value + 5e-3 * np.sin(2 * np.pi * 440e6 * time)
    with open(os.path.join(folder, "dac.dat"), "w") as handle:
        for instant, level in zip(time, value):
            handle.write(f"{instant:.12e} {level:.12e}\n")


def figures(output):
    return {name: float(value) for name, value in (line.split(" = ") for line in output.splitlines())}


class SpanTest(unittest.TestCase):

    def test_smaller_positive_side(self):
        with tempfile.TemporaryDirectory() as folder:
            write_steps(folder, zero=0.004, positive=-0.048, negative=0.060)
            result = run(folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        values = figures(result.stdout)
        self.assertAlmostEqual(values["span_pos_mv"], 52.0, delta=0.1)
        self.assertAlmostEqual(values["span_neg_mv"], 56.0, delta=0.1)
        self.assertAlmostEqual(values["span_mv"], 52.0, delta=0.1)

    def test_smaller_negative_side(self):
        with tempfile.TemporaryDirectory() as folder:
            write_steps(folder, zero=0.004, positive=-0.056, negative=0.056)
            result = run(folder)
        values = figures(result.stdout)
        self.assertAlmostEqual(values["span_mv"], 52.0, delta=0.1)
        self.assertAlmostEqual(values["span_pos_mv"], 60.0, delta=0.1)

    def test_swapped_sign_reads_negative(self):
        levels = {"zero": 0.0, "pos": 0.055, "neg": -0.055}
        self.assertAlmostEqual(dac_span.spans(levels)["span_mv"], -55.0, delta=1e-9)

    def test_missing_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            result = run(folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no such file", result.stderr)
        self.assertEqual(result.stdout, "")

    def test_short_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "dac.dat"), "w") as handle:
                handle.write("0 0.0\n1e-7 0.0\n")
            result = run(folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("outside the record", result.stderr)

    def test_windows_follow_the_starts(self):
        with tempfile.TemporaryDirectory() as folder:
            write_steps(folder, zero=0.004, positive=-0.048, negative=0.060)
            result = run(folder, "1000e-9,1200e-9,800e-9")
        values = figures(result.stdout)
        self.assertAlmostEqual(values["span_pos_mv"], -108.0, delta=0.1)
        self.assertAlmostEqual(values["span_neg_mv"], 52.0, delta=0.1)

    def test_garbled_starts_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            write_steps(folder, zero=0.0, positive=-0.05, negative=0.05)
            for starts in ("800e-9,1000e-9", "800e-9,x,1200e-9"):
                result = run(folder, starts)
                self.assertNotEqual(result.returncode, 0, starts)
                self.assertEqual(result.stdout, "")

    def test_garbled_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_steps(folder, zero=0.0, positive=-0.05, negative=0.05)
            with open(os.path.join(folder, "dac.dat"), "a") as handle:
                handle.write("1.91e-06 ***\n")
            result = run(folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("not a number", result.stderr)


if __name__ == "__main__":
    unittest.main()
