import math
import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import bench  # noqa: E402
import fit  # noqa: E402

STEP = 0.1e-9


def pwl(time, points):
    times, values = zip(*points)
    return np.interp(time, times, values)


def lowpass(signal, tau):
    share = 1.0 - math.exp(-STEP / tau)
    out = np.empty_like(signal)
    level = signal[0]
    for index, value in enumerate(signal):
        out[index] = level
        level += (value - level) * share
    return out


def write_record(path, time, columns):
    with open(path, "w") as handle:
        for index, moment in enumerate(time):
            handle.write(" ".join(f"{moment:.6e} {column[index]:.9e}" for column in columns) + "\n")


def if_network(drive_current, load, if_cap, filter_res, filter_cap, offset, substeps=20):
    """The IF node and the comparator's input low-pass, stepped finely, with the
    drive taken as a straight line between its samples."""
    step = STEP / substeps
    vif = np.empty_like(drive_current)
    vinput = np.empty_like(drive_current)
    node, low = offset, offset
    previous = drive_current[0]
    for index, current in enumerate(drive_current):
        for substep in range(substeps):
            now = previous + (current - previous) * (substep + 0.5) / substeps
            through = (node - low) / filter_res
            node += step / if_cap * (now - (node - offset) / load - through)
            low += step / filter_cap * through
        vif[index], vinput[index] = node, low
        previous = current
    return vif, vinput


def core_record(path, gain=-3.8, load=480.0, if_offset=1.5e-3, pair_offset=-0.4e-3,
                network=(6e-12, 1000.0, 4.3e-12), preamp_tau=2e-9):
    """A record of the core run's stimulus through a known core."""
    time = np.arange(0, 1740e-9 + STEP / 2, STEP)
    vrf = pwl(time, [(0, 0), (900e-9, 0), (901e-9, 10e-3), (1100e-9, 10e-3), (1101e-9, -10e-3),
                     (1200e-9, -10e-3), (1201e-9, 0), (1300e-9, 0), (1301e-9, 10e-3), (2e-6, 10e-3)])
    sweep = [0, 0.01, 0.02, 0.03, 0.045, 0.06, 0.08, 0.1, 0.13, 0.17, 0.22]
    points = [(0, 0.3), (800e-9, 0.3), (801e-9, -0.3), (1000e-9, -0.3), (1001e-9, 0.3), (1300e-9, 0.3)]
    for step, level in enumerate(sweep):
        points += [(1301e-9 + 40e-9 * step, level), (1340e-9 + 40e-9 * step, level)]
    vlo = pwl(time, points)
    sink = pwl(time, [(0, 0), (1200e-9, 0), (1201e-9, 10e-6), (1300e-9, 10e-6), (1301e-9, 0), (2e-6, 0)])
    current = gain / load * (vrf + pair_offset) * np.tanh(vlo / 0.05) / math.tanh(6.0) - sink
    vif, vinput = if_network(current, load, *network, if_offset)
    vpreamp = 16.0 * lowpass(vinput, preamp_tau)
    write_record(path, time, [vif, vinput, vpreamp, vrf, vlo])


class Windows(unittest.TestCase):
    def test_ramp_mean(self):
        time = np.linspace(0, 100e-9, 101)
        self.assertAlmostEqual(fit.window_mean(time, time * 1e9, 60e-9, 20e-9), 50.0, places=9)

    def test_window_outside_fails(self):
        time = np.linspace(0, 100e-9, 101)
        with self.assertRaises(fit.FitError):
            fit.window_mean(time, time, 110e-9)

    def test_moments_of_one_pole(self):
        time = np.arange(0, 100e-9, STEP)
        for size in (1.0, -2.0):
            response = size * (1 - np.exp(-np.maximum(time - 20e-9, 0) / 3e-9))
            delay, variance = fit.step_moments(time, response, 20e-9, 90e-9)
            self.assertAlmostEqual(delay, 3e-9, delta=0.01e-9)
            self.assertAlmostEqual(variance, 9e-18, delta=0.1e-18)

    def test_moments_add(self):
        time = np.arange(0, 200e-9, STEP)
        step = (time >= 20e-9).astype(float)
        for first, second in ((3e-9, 5e-9), (5e-9, 3e-9)):
            delay, variance = fit.step_moments(time, lowpass(lowpass(step, first), second), 20e-9, 190e-9)
            self.assertAlmostEqual(delay, 8e-9, delta=0.1e-9)
            self.assertAlmostEqual(variance, 34e-18, delta=1e-18)

    def test_no_step_fails(self):
        time = np.arange(0, 100e-9, STEP)
        with self.assertRaises(fit.FitError):
            fit.step_moments(time, np.ones_like(time), 20e-9, 90e-9)


class Core(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "core_dc.dat")

    def tearDown(self):
        self.folder.cleanup()

    def test_known_core(self):
        core_record(self.path)
        parameters, curve = fit.fit_core(self.path)
        self.assertAlmostEqual(parameters["rl_ohm"], 480.0, delta=1.0)
        self.assertAlmostEqual(parameters["gm_s"], 3.8 / 480.0, delta=0.01 * 3.8 / 480.0)
        self.assertAlmostEqual(parameters["static_offset_v"], 1.5e-3, delta=0.02e-3)
        self.assertAlmostEqual(parameters["pair_offset_v"], -0.4e-3, delta=0.01e-3)
        self.assertAlmostEqual(parameters["if_cap_f"], 6e-12, delta=0.15e-12)
        self.assertAlmostEqual(parameters["filter_res_ohm"], 1000.0, delta=25.0)
        self.assertAlmostEqual(parameters["filter_cap_f"], 4.3e-12, delta=0.1e-12)
        self.assertAlmostEqual(parameters["cmp_tau_s"], 2e-9, delta=0.1e-9)
        volts, share = curve
        self.assertAlmostEqual(np.interp(0.03, volts, share), math.tanh(0.6) / math.tanh(6.0), delta=0.01)

    def test_signs_follow(self):
        core_record(self.path, gain=3.8, if_offset=-1.5e-3, pair_offset=0.4e-3)
        parameters, _ = fit.fit_core(self.path)
        self.assertAlmostEqual(parameters["gm_s"], 3.8 / 480.0, delta=0.01 * 3.8 / 480.0)
        self.assertAlmostEqual(parameters["static_offset_v"], -1.5e-3, delta=0.02e-3)
        self.assertAlmostEqual(parameters["pair_offset_v"], 0.4e-3, delta=0.01e-3)

    def test_other_network(self):
        core_record(self.path, network=(3e-12, 1500.0, 3e-12), preamp_tau=5e-9)
        parameters, _ = fit.fit_core(self.path)
        self.assertAlmostEqual(parameters["if_cap_f"], 3e-12, delta=0.1e-12)
        self.assertAlmostEqual(parameters["filter_res_ohm"], 1500.0, delta=40.0)
        self.assertAlmostEqual(parameters["filter_cap_f"], 3e-12, delta=0.1e-12)
        self.assertAlmostEqual(parameters["cmp_tau_s"], 5e-9, delta=0.1e-9)

    def test_missing_record_fails(self):
        with self.assertRaises(fit.FitError):
            fit.fit_core(self.path)

    def test_garbled_record_fails(self):
        core_record(self.path)
        with open(self.path, "a") as handle:
            handle.write("1.75e-06 nonsense\n")
        with self.assertRaises(fit.FitError):
            fit.fit_core(self.path)

    def test_short_record_fails(self):
        core_record(self.path)
        with open(self.path) as handle:
            lines = handle.readlines()
        with open(self.path, "w") as handle:
            handle.writelines(lines[:12500])
        with self.assertRaises(fit.FitError):
            fit.fit_core(self.path)

    def test_dead_core_fails(self):
        core_record(self.path, gain=0.0)
        with self.assertRaises(fit.FitError):
            fit.fit_core(self.path)


class Eta(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "lo.dat")
        self.time = np.arange(0, 950e-9, 5e-12)
        self.flat = np.zeros_like(self.time)

    def tearDown(self):
        self.folder.cleanup()

    def test_hard_switching_is_one(self):
        write_record(self.path, self.time, [0.3 * np.sin(2 * math.pi * 440e6 * self.time), self.flat])
        steep = (np.array([0.0, 0.001, 0.3]), np.array([0.0, 1.0, 1.0]))
        self.assertAlmostEqual(fit.fit_eta(self.path, steep, 900e-9), 1.0, delta=0.005)

    def test_linear_region(self):
        # A linear curve that the sine never leaves gives a fundamental of
        # amplitude over the curve's full-scale voltage.
        write_record(self.path, self.time, [0.1 * np.sin(2 * math.pi * 440e6 * self.time), self.flat])
        linear = (np.array([0.0, 0.4]), np.array([0.0, 1.0]))
        self.assertAlmostEqual(fit.fit_eta(self.path, linear, 900e-9), math.pi / 4 * 0.25, delta=0.002)

    def test_dead_lo_fails(self):
        write_record(self.path, self.time, [0.01 * np.sin(2 * math.pi * 440e6 * self.time), self.flat])
        steep = (np.array([0.0, 0.001, 0.3]), np.array([0.0, 1.0, 1.0]))
        with self.assertRaises(fit.FitError):
            fit.fit_eta(self.path, steep, 900e-9)


    def test_switched_offset_averages_the_ripple(self):
        for offset in (2e-3, -3e-3):
            ripple = offset + 5e-3 * np.sin(2 * math.pi * 440e6 * self.time + 0.3)
            write_record(self.path, self.time, [0.3 * np.sin(2 * math.pi * 440e6 * self.time), ripple])
            self.assertAlmostEqual(fit.fit_switched_offset(self.path, 900e-9), offset, delta=2e-6)

    def test_one_signal_fails(self):
        write_record(self.path, self.time, [0.3 * np.sin(2 * math.pi * 440e6 * self.time)])
        with self.assertRaises(fit.FitError):
            fit.fit_switched_offset(self.path, 900e-9)


class Dac(unittest.TestCase):
    BITS = [3.5e-6 * 2 ** bit for bit in range(5)]

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "dac.dat")

    def tearDown(self):
        self.folder.cleanup()

    def record(self, ifp_weights, ifn_weights, half=(1.75e-6, 1.75e-6), leak=0.2e-6,
               half_on_sign_side=False, stop=1220e-9):
        """Slots of model/blocks/dac_weights.sp; half is the sink with the sign high
        (on IFN) and then low (on IFP)."""
        time = np.arange(0, stop + 0.25e-9, 0.5e-9)
        sink_ifp = np.full_like(time, leak)
        sink_ifn = np.full_like(time, leak)
        for bit in range(5):
            high = (time > 740e-9 + 40e-9 * bit) & (time <= 780e-9 + 40e-9 * bit)
            low = (time > 940e-9 + 40e-9 * bit) & (time <= 980e-9 + 40e-9 * bit)
            sink_ifp[high] += ifp_weights[bit]
            sink_ifn[low] += ifn_weights[bit]
        sign_high = (time > 1140e-9) & (time <= 1180e-9)
        sign_low = (time > 1180e-9) & (time <= 1220e-9)
        if half_on_sign_side:
            sink_ifp[sign_high] += half[0]
            sink_ifn[sign_low] += half[1]
        else:
            sink_ifn[sign_high] += half[0]
            sink_ifp[sign_low] += half[1]
        write_record(self.path, time, [sink_ifp, sink_ifn])

    def test_known_weights_both_sides(self):
        ifp = self.BITS
        ifn = [3.6e-6 * 2 ** bit for bit in range(5)]
        self.record(ifp, ifn)
        weights = fit.fit_dac(self.path)
        for bit in range(5):
            self.assertAlmostEqual(weights[f"dac_ifp{bit}_a"], ifp[bit], delta=0.01e-6)
            self.assertAlmostEqual(weights[f"dac_ifn{bit}_a"], ifn[bit], delta=0.01e-6)
        self.record(ifn, ifp)
        weights = fit.fit_dac(self.path)
        self.assertAlmostEqual(weights["dac_ifp4_a"], ifn[4], delta=0.01e-6)
        self.assertAlmostEqual(weights["dac_ifn4_a"], ifp[4], delta=0.01e-6)

    def test_known_half_sink(self):
        for half in ((1.6e-6, 1.9e-6), (1.9e-6, 1.6e-6)):
            self.record(self.BITS, self.BITS, half=half)
            self.assertAlmostEqual(fit.fit_dac(self.path)["dac_half_a"], 1.75e-6, delta=0.01e-6)

    def test_half_sink_of_wrong_size_fails(self):
        for size in (3.5e-6, 0.875e-6):
            self.record(self.BITS, self.BITS, half=(size, size))
            with self.assertRaises(fit.FitError, msg=size):
                fit.fit_dac(self.path)

    def test_half_sink_on_the_sign_side_fails(self):
        self.record(self.BITS, self.BITS, half_on_sign_side=True)
        with self.assertRaises(fit.FitError):
            fit.fit_dac(self.path)

    def test_swapped_bits_fail(self):
        swapped = self.BITS[:3] + [self.BITS[4], self.BITS[3]]
        self.record(swapped, self.BITS)
        with self.assertRaises(fit.FitError):
            fit.fit_dac(self.path)

    def test_sourcing_bit_fails(self):
        self.record(self.BITS, [-weight for weight in self.BITS])
        with self.assertRaises(fit.FitError):
            fit.fit_dac(self.path)

    def test_record_without_half_slots_fails(self):
        self.record(self.BITS, self.BITS, stop=1140e-9)
        with self.assertRaises(fit.FitError):
            fit.fit_dac(self.path)

    def test_missing_or_garbled_record_fails(self):
        with self.assertRaises(fit.FitError):
            fit.fit_dac(self.path)
        self.record(self.BITS, self.BITS)
        with open(self.path, "a") as handle:
            handle.write("1.2205e-06 nonsense\n")
        with self.assertRaises(fit.FitError):
            fit.fit_dac(self.path)


class HalfRatio(unittest.TestCase):
    def test_known_ratio(self):
        parameters = {"dac_half_a": 2.0e-6, "dac_ifp0_a": 3.9e-6, "dac_ifn0_a": 4.1e-6}
        self.assertAlmostEqual(bench.half_to_bit0(parameters), 0.5, places=9)
        parameters["dac_half_a"] = 4.0e-6
        self.assertAlmostEqual(bench.half_to_bit0(parameters), 1.0, places=9)

    def test_missing_weight_fails(self):
        with self.assertRaises(KeyError):
            bench.half_to_bit0({"dac_half_a": 2.0e-6, "dac_ifp0_a": 4.0e-6})


class Files(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def path(self, name, text=None):
        path = os.path.join(self.folder.name, name)
        if text is not None:
            with open(path, "w") as handle:
                handle.write(text)
        return path

    def test_figure(self):
        path = self.path("log", "note: offset = 3\noffset_mv = -0.125\n")
        self.assertEqual(fit.read_figure(path, "offset_mv"), -0.125)

    def test_figure_missing_twice_or_garbled_fails(self):
        for text in ("icc_ma = 1\n", "offset_mv = 1\noffset_mv = 2\n", "offset_mv = nan\n", "offset_mv = x\n"):
            with self.assertRaises(fit.FitError, msg=text):
                fit.read_figure(self.path("log", text), "offset_mv")
        with self.assertRaises(fit.FitError):
            fit.read_figure(self.path("absent"), "offset_mv")

    def test_operating_point(self):
        log = ("icc_held = -7.2e-03\nfirst_tail_ma = 2.95393\nfirst_icc_ma = 7.24245\n"
               "icc_drift_pct = -1.1516E-06\n")
        self.assertEqual(bench.operating_point(self.path("log", log)),
                         {"first_tail_ma": 2.95393, "first_icc_ma": 7.24245, "icc_drift_pct": -1.1516e-06})

    def test_operating_point_missing_or_garbled_fails(self):
        for text in ("first_tail_ma = 2.95\nfirst_icc_ma = 7.24\n",
                     "first_tail_ma = \nfirst_icc_ma = 7.24\nicc_drift_pct = 0.01\n",
                     "first_tail_ma = 2.95\nfirst_icc_ma = 7.24\nicc_drift_pct = nan\n"):
            with self.assertRaises(fit.FitError, msg=text):
                bench.operating_point(self.path("log", text))
        with self.assertRaises(fit.FitError):
            bench.operating_point(self.path("absent"))

    def test_parameters_round_trip(self):
        parameters = {name: 1e-6 * (index + 1) for index, name in enumerate(fit.PARAMETER_ORDER)}
        path = self.path("model.params")
        fit.write_parameters(path, parameters, "two\nlines")
        read = fit.read_parameters(path)
        self.assertEqual(sorted(read), sorted(parameters))
        for name, value in parameters.items():
            self.assertAlmostEqual(read[name], value, delta=1e-9 * value)

    def test_parameters_incomplete_fail(self):
        parameters = {name: 1.0 for name in fit.PARAMETER_ORDER[1:]}
        with self.assertRaises(fit.FitError):
            fit.write_parameters(self.path("model.params"), parameters)
        with self.assertRaises(fit.FitError):
            fit.read_parameters(self.path("bad.params", "gm_s 1\ngm_s 2\n"))


if __name__ == "__main__":
    unittest.main()
