import math
import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import records  # noqa: E402


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)


class Feedthrough(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "conversion.dat")

    def tearDown(self):
        self.folder.cleanup()

    def record(self, tone_v, carrier_v):
        time = np.arange(100e-9, 500e-9, 20e-12)
        vif = tone_v * np.sin(2 * math.pi * 10e6 * time) + carrier_v * np.sin(2 * math.pi * 440e6 * time)
        vrf = 0.01 * np.sin(2 * math.pi * 450e6 * time)
        write(self.path, "".join(f"{t:.6e} {a:.9e} {t:.6e} {b:.9e}\n" for t, a, b in zip(time, vif, vrf)))

    def test_known_ratio_both_ways(self):
        self.record(10e-3, 1e-3)
        self.assertAlmostEqual(records.feedthrough_dbc(self.path), -20.0, delta=0.05)
        self.record(1e-3, 10e-3)
        self.assertAlmostEqual(records.feedthrough_dbc(self.path), 20.0, delta=0.05)

    def test_missing_or_garbled_fails(self):
        with self.assertRaises(records.SpectrumError):
            records.feedthrough_dbc(self.path)
        write(self.path, "1e-7 0 1e-7\n")
        with self.assertRaises(records.SpectrumError):
            records.feedthrough_dbc(self.path)


class Calibration(unittest.TestCase):
    def test_result_line(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "draw.result")
            write(path, "before_mv 12.303597 after_mv 0.417435 code -7 done_us 0.849000\n")
            self.assertEqual(records.read_calibration(path), (12.303597, 0.417435, -7.0, 0.849))
            write(path, "before_mv 12.3 after_mv nan code nan done_us nan\n")
            self.assertTrue(math.isnan(records.read_calibration(path)[1]))
            write(path, "before_mv 12.3 after_mv\n")
            with self.assertRaises(records.RecordError):
                records.read_calibration(path)
            with self.assertRaises(records.RecordError):
                records.read_calibration(os.path.join(folder, "absent.result"))

    def test_limits(self):
        self.assertTrue(records.within_limits(-3.99, 0.85))
        self.assertTrue(records.within_limits(3.99, 0.85))
        self.assertFalse(records.within_limits(4.01, 0.85))
        self.assertFalse(records.within_limits(-4.01, 0.85))
        self.assertFalse(records.within_limits(1.0, 1.05))
        self.assertFalse(records.within_limits(float("nan"), 0.85))

    def test_worst_keeps_sign_in_either_order(self):
        self.assertEqual(records.worst_offset([1.0, -3.0, 2.0]), (-3.0, 0))
        self.assertEqual(records.worst_offset([-2.0, 3.0, -1.0]), (3.0, 0))
        self.assertEqual(records.worst_offset([float("nan"), 0.5]), (0.5, 1))
        with self.assertRaises(records.RecordError):
            records.worst_offset([float("nan")])


class Draws(unittest.TestCase):
    NOMINAL = {"if_offset_v": 0.0, "pair_offset_v": 0.0, "cmp_offset_v": 0.0, "dac_half_a": 2e-6,
               **{f"{name}_a": 4e-6 for name in records.DAC_NAMES}}

    def sigmas(self, bit0_pct):
        table = {"if_offset_sigma_mv": 0.0, "pair_offset_sigma_mv": 0.0,
                 "comparator_mean_mv": 0.0, "comparator_sigma_mv": 0.0}
        table.update({f"{name}_sigma_pct": (bit0_pct if name.endswith("0") else 0.0)
                      for name in records.DAC_NAMES})
        return table

    def test_half_sink_drawn_with_the_unit_sigma(self):
        generator = np.random.default_rng(3)
        draws = [records.draw_parameters(self.NOMINAL, self.sigmas(10.0), generator) for _ in range(4000)]
        half = np.array([draw["dac_half_a"] for draw in draws]) / 2e-6
        unit = np.array([draw["dac_ifp0_a"] for draw in draws]) / 4e-6
        self.assertAlmostEqual(np.mean(half), 1.0, delta=0.01)
        self.assertAlmostEqual(np.std(half), 0.1, delta=0.005)
        self.assertLess(abs(np.corrcoef(half, unit)[0, 1]), 0.05)

    def test_no_sigma_keeps_the_fit(self):
        draw = records.draw_parameters(self.NOMINAL, self.sigmas(0.0), np.random.default_rng(3))
        self.assertEqual(draw["dac_half_a"], 2e-6)

    def test_missing_half_sink_fails(self):
        nominal = {name: value for name, value in self.NOMINAL.items() if name != "dac_half_a"}
        with self.assertRaises(KeyError):
            records.draw_parameters(nominal, self.sigmas(1.0), np.random.default_rng(3))


class Sigmas(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.runs = self.folder.name

    def tearDown(self):
        self.folder.cleanup()

    def samples(self, corner, if_offsets, comparator):
        for index, value in enumerate(if_offsets, 1):
            lines = [f"if_offset_mv = {value}", f"pair_offset_mv = {2 * value}"]
            lines += [f"{name}_ua = {3.5 * (1 + 0.01 * value)}" for name in records.DAC_NAMES]
            write(os.path.join(self.runs, corner, "spec", "model_draw", f"{corner}_sample_{index}",
                               "command.log"), "\n".join(lines) + "\n")
        for index, value in enumerate(comparator, 1):
            write(os.path.join(self.runs, f"comparator_{corner}", "spec", "comparator",
                               f"{corner}_sample_{index}", "run.log"), f"offset_mv = {value}\n")

    def test_known_sigmas(self):
        for corner in records.CORNERS:
            self.samples(corner, [-1.0, 1.0, -1.0, 1.0], [0.1, 0.3, 0.1, 0.3])
        target = os.path.join(self.runs, "sigmas.csv")
        records.measure_sigmas(self.runs, target)
        table = records.read_sigmas(target)
        expected = math.sqrt(4 / 3)
        for corner in records.CORNERS:
            self.assertAlmostEqual(table[corner]["if_offset_sigma_mv"], expected, places=4)
            self.assertAlmostEqual(table[corner]["pair_offset_sigma_mv"], 2 * expected, places=4)
            self.assertAlmostEqual(table[corner]["comparator_mean_mv"], 0.2, places=4)
            self.assertAlmostEqual(table[corner]["dac_ifp4_sigma_pct"], expected, places=3)

    def test_too_few_or_garbled_samples_fail(self):
        for corner in records.CORNERS:
            self.samples(corner, [-1.0, 1.0, -1.0], [0.1, 0.3, 0.1, 0.3])
        with self.assertRaises(records.RecordError):
            records.measure_sigmas(self.runs, os.path.join(self.runs, "sigmas.csv"))
        for corner in records.CORNERS:
            self.samples(corner, [-1.0, 1.0, -1.0, 1.0], [0.1, 0.3, 0.1, 0.3])
        write(os.path.join(self.runs, "tt", "spec", "model_draw", "tt_sample_2", "command.log"),
              "if_offset_mv = ?\n")
        with self.assertRaises(records.fit.FitError):
            records.measure_sigmas(self.runs, os.path.join(self.runs, "sigmas.csv"))

    def test_stopped_run_is_a_failed_draw(self):
        for corner in records.CORNERS:
            self.samples(corner, [-1.0, 1.0, -1.0, 1.0, 5.0], [0.1, 0.3, 0.1, 0.3])
        write(os.path.join(self.runs, "tt", "spec", "model_draw", "tt_sample_5", "command.log"),
              "model: core_dc: ngspice exited with 1\n")
        target = os.path.join(self.runs, "sigmas.csv")
        records.measure_sigmas(self.runs, target)
        self.assertAlmostEqual(records.read_sigmas(target)["tt"]["if_offset_sigma_mv"], math.sqrt(4 / 3), places=4)
        with open(target) as handle:
            self.assertIn("tt_sample_5", handle.read())

    def test_missing_corner_fails(self):
        path = os.path.join(self.runs, "sigmas.csv")
        write(path, "corner,draws\ntt,8\n")
        with self.assertRaises(records.RecordError):
            records.read_sigmas(path)


if __name__ == "__main__":
    unittest.main()
