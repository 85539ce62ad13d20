import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import spectrum  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")


def uneven_time(stop, count=20000, seed=7):
    # Simulator steps are uneven; the reader must not assume a fixed step.
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, count)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time * stop / time[-1]


def write_record(path, time, *signals):
    with open(path, "w") as handle:
        for index, instant in enumerate(time):
            handle.write(" ".join(f"{instant:.12e} {signal[index]:.12e}" for signal in signals) + "\n")


class ToneTest(unittest.TestCase):

    def test_known_amplitude(self):
        time = uneven_time(400e-9)
        value = 0.0314 * np.sin(2 * math.pi * 10e6 * time) + 0.002
        amplitude, phase = spectrum.tone(time, value, 10e6, 100e-9, 200e-9)
        self.assertAlmostEqual(amplitude / 0.0314, 1.0, delta=0.01)
        self.assertAlmostEqual(phase, 0.0, delta=1.0)

    def test_factor_of_two(self):
        time = uneven_time(400e-9)
        one, _ = spectrum.tone(time, 1.0 * np.sin(2 * math.pi * 450e6 * time), 450e6, 100e-9, 200e-9)
        two, _ = spectrum.tone(time, 2.0 * np.sin(2 * math.pi * 450e6 * time), 450e6, 100e-9, 200e-9)
        self.assertAlmostEqual(two / one, 2.0, delta=0.02)

    def test_swapped_sign(self):
        time = uneven_time(400e-9)
        _, plus = spectrum.tone(time, np.sin(2 * math.pi * 10e6 * time), 10e6, 100e-9, 200e-9)
        _, minus = spectrum.tone(time, -np.sin(2 * math.pi * 10e6 * time), 10e6, 100e-9, 200e-9)
        self.assertAlmostEqual(abs(plus - minus), 180.0, delta=1.0)

    def test_neighbour_bin_rejected(self):
        time = uneven_time(400e-9)
        value = np.sin(2 * math.pi * 20e6 * time)
        amplitude, _ = spectrum.tone(time, value, 10e6, 100e-9, 200e-9)
        self.assertLess(amplitude, 1e-3)

    def test_incoherent_window_fails(self):
        time = uneven_time(400e-9)
        with self.assertRaisesRegex(spectrum.SpectrumError, "whole number"):
            spectrum.tone(time, np.zeros_like(time), 10e6, 100e-9, 150e-9)

    def test_window_outside_record_fails(self):
        time = uneven_time(250e-9)
        with self.assertRaisesRegex(spectrum.SpectrumError, "outside"):
            spectrum.tone(time, np.zeros_like(time), 10e6, 100e-9, 200e-9)


class ConversionTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "record.dat")

    def tearDown(self):
        self.folder.cleanup()

    def record(self, if_small, if_large, rf_small=0.01414, rf_large=0.1414, feedthrough=0.0):
        time = uneven_time(700e-9, count=60000)
        late = time >= 400e-9
        radio = np.where(late, rf_large, rf_small) * np.sin(2 * math.pi * 450e6 * time)
        intermediate = (np.where(late, if_large, if_small) * np.sin(2 * math.pi * 10e6 * time)
                        + feedthrough * np.sin(2 * math.pi * 440e6 * time))
        write_record(self.path, time, intermediate, radio)

    def test_known_gain_and_drop(self):
        self.record(if_small=0.02828, if_large=0.2, feedthrough=0.0002828)
        figures = spectrum.conversion_figures(self.path, 100e-9, 500e-9, 200e-9)
        self.assertAlmostEqual(figures["gain_db"], 6.02, delta=0.05)
        self.assertAlmostEqual(figures["gain_large_db"], 3.01, delta=0.05)
        self.assertAlmostEqual(figures["gain_drop_db"], 3.01, delta=0.05)
        self.assertAlmostEqual(figures["lo_feedthrough_dbc"], -40.0, delta=0.1)
        self.assertAlmostEqual(figures["rf_level_dbm"], -30.0, delta=0.05)

    def test_known_small_signal_figures(self):
        self.record(if_small=0.02828, if_large=0.2, feedthrough=0.0002828)
        figures = spectrum.small_signal_figures(self.path, 100e-9, 200e-9)
        self.assertEqual(sorted(figures), ["gain_db", "if_level_mv", "lo_feedthrough_dbc", "rf_level_dbm"])
        self.assertAlmostEqual(figures["gain_db"], 6.02, delta=0.05)
        self.assertAlmostEqual(figures["lo_feedthrough_dbc"], -40.0, delta=0.1)
        self.assertAlmostEqual(figures["if_level_mv"], 28.28, delta=0.05)

    def test_small_window_past_record_fails(self):
        self.record(if_small=0.02828, if_large=0.2)
        with self.assertRaisesRegex(spectrum.SpectrumError, "outside the record"):
            spectrum.small_signal_figures(self.path, 600e-9, 200e-9)

    def test_swapped_columns_fail(self):
        self.record(if_small=0.02828, if_large=0.2)
        time, (intermediate, radio) = spectrum.read_wrdata(self.path)
        write_record(self.path, time, radio, intermediate)
        with self.assertRaisesRegex(spectrum.SpectrumError, "not a 4.5e\\+08 Hz tone"):
            spectrum.conversion_figures(self.path, 100e-9, 500e-9, 200e-9)

    def test_missing_file_fails(self):
        with self.assertRaisesRegex(spectrum.SpectrumError, "no such file"):
            spectrum.conversion_figures(self.path, 100e-9, 500e-9, 200e-9)

    def append_and_expect(self, line, message):
        self.record(if_small=0.02828, if_large=0.2)
        with open(self.path, "a") as handle:
            handle.write(line)
        with self.assertRaisesRegex(spectrum.SpectrumError, message):
            spectrum.conversion_figures(self.path, 100e-9, 500e-9, 200e-9)

    def test_garbled_line_fails(self):
        self.append_and_expect("7.0e-07 nan? 7.0e-07 0.0\n", "not a number")

    def test_short_row_fails(self):
        self.append_and_expect("7.0e-07 0.0 7.0e-07\n", "columns")

    def test_command_fails_on_missing_record(self):
        result = subprocess.run(
            [sys.executable, os.path.join(ROOT, "benches", "spectrum.py"), "--data", "absent.dat", "100e-9,500e-9"],
            capture_output=True, text=True, env=dict(os.environ, SIGNOFF_DIR=self.folder.name))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no such file", result.stderr)
        self.assertNotIn("gain_db", result.stdout)


class CommandTest(unittest.TestCase):

    def run_command(self, folder, *arguments):
        return subprocess.run(
            [sys.executable, os.path.join(ROOT, "benches", "spectrum.py"), *arguments],
            capture_output=True, text=True, env=dict(os.environ, SIGNOFF_DIR=folder))

    def test_two_cases_with_prefixes(self):
        with tempfile.TemporaryDirectory() as folder:
            time = uneven_time(1400e-9, count=100000)
            late = time >= 700e-9
            radio = 0.01414 * np.sin(2 * math.pi * 450e6 * time)
            intermediate = np.where(late, 0.01414, 0.02828) * np.sin(2 * math.pi * 10e6 * time)
            write_record(os.path.join(folder, "record.dat"), time, intermediate, radio)
            result = self.run_command(folder, "--data", "record.dat", "one:100e-9,400e-9",
                                      "two:800e-9,1100e-9")
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = dict(line.split(" = ") for line in result.stdout.splitlines())
        self.assertAlmostEqual(float(figures["one_gain_db"]), 6.02, delta=0.05)
        self.assertAlmostEqual(float(figures["two_gain_db"]), 0.0, delta=0.05)

    def test_small_window_alone(self):
        with tempfile.TemporaryDirectory() as folder:
            time = uneven_time(400e-9, count=40000)
            radio = 0.01414 * np.sin(2 * math.pi * 450e6 * time)
            intermediate = 0.02828 * np.sin(2 * math.pi * 10e6 * time)
            write_record(os.path.join(folder, "record.dat"), time, intermediate, radio)
            result = self.run_command(folder, "--data", "record.dat", "--span", "100e-9", "--small", "200e-9")
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = dict(line.split(" = ") for line in result.stdout.splitlines())
        self.assertAlmostEqual(float(figures["gain_db"]), 6.02, delta=0.05)
        self.assertNotIn("gain_drop_db", figures)

    def test_small_window_with_cases_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            result = self.run_command(folder, "--data", "record.dat", "--small", "200e-9", "100e-9,400e-9")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("either --small or", result.stderr)

    def test_no_window_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            result = self.run_command(folder, "--data", "record.dat")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("either --small or", result.stderr)

    def test_garbled_case_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            result = self.run_command(folder, "--data", "record.dat", "one:100e-9")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("not [PREFIX:]SMALL,LARGE", result.stderr)


if __name__ == "__main__":
    unittest.main()
