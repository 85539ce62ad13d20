import cmath
import math
import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import noise_estimate  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "noise_estimate.py")
PERIOD = 1.0 / 440e6
SOURCE = 4.0 * 1.380649e-23 * 290.0 * 100.0


def even_times(count):
    return [(index + 0.5) * PERIOD / count for index in range(count)]


def crowded_times(count):
    # Ten times denser at the crossings (0 and T/2) than at the flats.
    phases = [index / count for index in range(count)]
    return [PERIOD * (phase - 0.9 / (4 * math.pi) * math.sin(4 * math.pi * phase)) for phase in phases]


def square(time, level):
    return level if (time / PERIOD) % 1.0 < 0.5 else -level


def rows_for(times, density, gain, tail=lambda time: 3e-3):
    return [[time, density(time), gain(time).real, gain(time).imag, tail(time)] for time in times]


def write_rows(folder, rows, name="noise.dat"):
    with open(os.path.join(folder, name), "w") as handle:
        handle.write("# time_s density_v2_per_hz gain_re gain_im tail_a\n")
        for row in rows:
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")


def run(folder):
    return subprocess.run([sys.executable, SCRIPT, "--data", "noise.dat"], capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=folder))


def figures(output):
    return {name: float(value) for name, value in (line.split(" = ") for line in output.splitlines())}


class WeightTest(unittest.TestCase):

    def test_uneven_weights_wrap_round(self):
        times = [0.0, 0.1 * PERIOD, 0.5 * PERIOD, 0.6 * PERIOD]
        shares = noise_estimate.weights(times, PERIOD)
        self.assertAlmostEqual(shares[0], 0.25, places=12)    # from 0.6 T - T to 0.1 T
        self.assertAlmostEqual(shares[1], 0.25, places=12)
        self.assertAlmostEqual(shares[2], 0.25, places=12)
        self.assertAlmostEqual(shares[3], 0.25, places=12)
        shares = noise_estimate.weights([0.0, 0.1 * PERIOD, 0.2 * PERIOD, 0.6 * PERIOD], PERIOD)
        self.assertEqual([round(share, 12) for share in shares], [0.25, 0.1, 0.25, 0.4])

    def test_instants_must_increase(self):
        with self.assertRaisesRegex(noise_estimate.EstimateError, "not increasing"):
            noise_estimate.weights([0.0, 0.2 * PERIOD, 0.1 * PERIOD], PERIOD)

    def test_instants_must_lie_in_one_period(self):
        with self.assertRaisesRegex(noise_estimate.EstimateError, "more than the period"):
            noise_estimate.weights([0.0, 0.5 * PERIOD, 1.2 * PERIOD], PERIOD)


class EstimateTest(unittest.TestCase):

    def test_square_wave_fundamental(self):
        rows = rows_for(even_times(64), lambda time: 1e-16, lambda time: complex(square(time, 3.0)))
        gain = 10 ** (noise_estimate.estimate(rows)["gc_db"] / 20)
        self.assertAlmostEqual(gain / (2 * 3.0 / math.pi), 1.0, delta=1e-3)

    def test_phase_of_gain_and_time_origin_do_not_matter(self):
        rotation = cmath.exp(0.7j)
        shifted = [time + 0.123 * PERIOD for time in even_times(64)]
        plain = noise_estimate.estimate(rows_for(even_times(64), lambda time: 1e-16,
                                                 lambda time: complex(square(time, 3.0))))
        turned = noise_estimate.estimate(rows_for(shifted, lambda time: 1e-16,
                                                  lambda time: rotation * square(time - shifted[0], 3.0)))
        self.assertAlmostEqual(plain["gc_db"], turned["gc_db"], delta=1e-9)

    def test_swapped_sign_of_the_fundamental(self):
        # A gain that turns forward once a period has all of its weight at +1 and none at -1.
        rows = rows_for(even_times(128), lambda time: 1e-16,
                        lambda time: 2.0 * cmath.exp(2j * math.pi * time / PERIOD))
        self.assertAlmostEqual(noise_estimate.estimate(rows)["gc_db"], 20 * math.log10(2.0), delta=0.005)
        rows = rows_for(even_times(128), lambda time: 1e-16,
                        lambda time: 2.0 * cmath.exp(-2j * math.pi * time / PERIOD))
        self.assertLess(noise_estimate.estimate(rows)["gc_db"], -40.0)

    def test_square_wave_with_few_instants_on_the_flats(self):
        # Four instants on each flat: the phase factor turns by 1.2 rad between them.
        times = []
        for crossing in (0.0, 0.5 * PERIOD):
            times += [crossing + step * 1e-12 for step in range(0, 43, 6)]
            times += [crossing + (index + 1) * 0.2 * (0.5 * PERIOD - 84e-12) + 42e-12 for index in range(4)]
            times += [crossing + 0.5 * PERIOD - step * 1e-12 for step in range(42, 0, -6)]
        rows = rows_for(times, lambda time: 1e-16, lambda time: complex(square(time + 1e-13, 3.0)))
        gain = 10 ** (noise_estimate.estimate(rows)["gc_db"] / 20)
        self.assertAlmostEqual(gain / (2 * 3.0 / math.pi), 1.0, delta=2e-3)

    def test_uneven_instants_match_even_ones(self):
        # Sharp switching gain and a density that peaks where the quad is balanced.
        def gain(time):
            return complex(2.5 * math.tanh(10.0 * math.sin(2 * math.pi * time / PERIOD)))

        def density(time):
            return 1e-16 * (1.0 + 3.0 / math.cosh(10.0 * math.sin(2 * math.pi * time / PERIOD)) ** 2)

        def mean(rows):
            shares = noise_estimate.weights([row[0] for row in rows], PERIOD)
            return sum(share * row[1] for share, row in zip(shares, rows))

        even_rows = rows_for(even_times(4000), density, gain)
        uneven_rows = rows_for(crowded_times(48), density, gain)
        self.assertAlmostEqual(mean(uneven_rows) / mean(even_rows), 1.0, delta=0.01)
        even = noise_estimate.estimate(even_rows)
        uneven = noise_estimate.estimate(uneven_rows)
        self.assertAlmostEqual(uneven["gc_db"], even["gc_db"], delta=0.01)
        self.assertAlmostEqual(uneven["nf_dsb_db"], even["nf_dsb_db"], delta=0.05)

        # A plain mean over the crowded instants counts the balanced state about half again.
        plain = sum(row[1] for row in uneven_rows) / len(uneven_rows)
        self.assertGreater(plain / mean(even_rows), 1.3)

    def test_known_noise_figure(self):
        # An ideal switch of held gain G with a constant density S0: F = S0 / (2 (2G/pi)^2 4kT0R).
        level = 3.0
        density = 4.0 * (2 * level / math.pi) ** 2 * SOURCE
        values = noise_estimate.estimate(rows_for(even_times(64), lambda time: density,
                                                  lambda time: complex(square(time, level))))
        self.assertAlmostEqual(values["nf_dsb_db"], 10 * math.log10(2.0), delta=0.01)
        # Held: F = S0 / (G^2 4kT0R) = 16/pi^2, and pi^2/8 more gives 2 again.
        self.assertAlmostEqual(values["nf_held_dsb_db"], 10 * math.log10(2.0), delta=1e-6)
        self.assertAlmostEqual(values["gc_db"], 20 * math.log10(2 * level / math.pi), delta=0.01)

    def test_held_instant_has_the_largest_gain_in_either_order(self):
        times = even_times(64)
        densities = {times[5]: 9e-16, times[40]: 4e-16}
        gains = {times[5]: -4.0, times[40]: 3.0}

        def density(time):
            return densities.get(time, 1e-16)

        def gain(time):
            return complex(gains.get(time, square(time, 2.0)))

        forward = noise_estimate.estimate(rows_for(times, density, gain))
        self.assertAlmostEqual(forward["nf_held_dsb_db"],
                               10 * math.log10(9e-16 / (16.0 * SOURCE) * math.pi ** 2 / 8), delta=1e-6)
        densities = {times[5]: 4e-16, times[40]: 9e-16}
        gains = {times[5]: 3.0, times[40]: -4.0}
        backward = noise_estimate.estimate(rows_for(times, density, gain))
        self.assertAlmostEqual(backward["nf_held_dsb_db"], forward["nf_held_dsb_db"], delta=1e-9)

    def test_lowest_tail_in_either_order(self):
        times = even_times(64)
        for low in (times[3], times[60]):
            rows = rows_for(times, lambda time: 1e-16, lambda time: complex(square(time, 3.0)),
                            tail=lambda time: 2.5e-3 if time == low else 3.1e-3)
            self.assertAlmostEqual(noise_estimate.estimate(rows)["noise_tail_min_ma"], 2.5, delta=1e-9)


class FileTest(unittest.TestCase):

    def good_rows(self, count=40):
        return rows_for(crowded_times(count), lambda time: 1e-16, lambda time: complex(square(time, 3.0)))

    def test_run_prints_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            write_rows(folder, self.good_rows())
            result = run(folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        values = figures(result.stdout)
        self.assertEqual(values["noise_instants"], 40)
        self.assertAlmostEqual(values["noise_tail_min_ma"], 3.0, delta=1e-6)
        for name in ("nf_dsb_db", "nf_held_dsb_db", "gc_db"):
            self.assertIn(name, values)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            result = run(folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no such file", result.stderr)
        self.assertEqual(result.stdout, "")

    def test_empty_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_rows(folder, [])
            result = run(folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("0 instants", result.stderr)
        self.assertEqual(result.stdout, "")

    def test_short_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_rows(folder, self.good_rows(31))
            result = run(folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("at least 32", result.stderr)

    def test_garbled_line_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_rows(folder, self.good_rows())
            with open(os.path.join(folder, "noise.dat"), "a") as handle:
                handle.write("2.2e-09 1e-16 -3.39 0.67 ***\n")
            result = run(folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("not a number", result.stderr)

    def test_missing_column_fails(self):
        # A tail current that ngspice could not evaluate leaves its field empty.
        with tempfile.TemporaryDirectory() as folder:
            write_rows(folder, self.good_rows())
            with open(os.path.join(folder, "noise.dat"), "a") as handle:
                handle.write("2.2e-09 1e-16 -3.39 0.67\n")
            result = run(folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("4 columns", result.stderr)

    def test_nan_fails(self):
        # ngspice writes -NAN for a tail current read after a failed operating point.
        with tempfile.TemporaryDirectory() as folder:
            write_rows(folder, self.good_rows())
            with open(os.path.join(folder, "noise.dat"), "a") as handle:
                handle.write("2.2e-09 1e-16 -3.39 0.67 -NAN\n")
            result = run(folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("not finite", result.stderr)

    def test_instants_out_of_order_fail(self):
        rows = self.good_rows()
        rows[10], rows[11] = rows[11], rows[10]
        with tempfile.TemporaryDirectory() as folder:
            write_rows(folder, rows)
            result = run(folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("not increasing", result.stderr)

    def test_non_positive_density_fails(self):
        rows = self.good_rows()
        rows[7][1] = -1e-16
        with tempfile.TemporaryDirectory() as folder:
            write_rows(folder, rows)
            result = run(folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("density", result.stderr)


if __name__ == "__main__":
    unittest.main()
