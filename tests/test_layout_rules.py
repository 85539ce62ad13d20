import math
import os
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

ROOT = os.path.join(os.path.dirname(__file__), "..")
SCRIPT = os.path.join(ROOT, "scripts", "layout_rules.py")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import layout_rules  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LAYERS = layout_rules.kit_layers(PDK_ROOT, "ihp-sg13g2")


class Drawing:
    def __init__(self, top="sample"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(top)

    def box(self, key, left, bottom, right, top):
        index = self.layout.layer(*LAYERS[key])
        self.top.shapes(index).insert(db.DBox(left, bottom, right, top))

    def nplus(self, left, bottom, right, top):
        self.box("activ", left, bottom, right, top)

    def tie(self, left, bottom, right, top):
        self.box("activ", left, bottom, right, top)
        self.box("psd", left - 0.1, bottom - 0.1, right + 0.1, top + 0.1)

    def lines(self, key, width, length, spaces):
        # Vertical lines of one width, left to right, with the given spaces
        left = 0.0
        for space in [None] + list(spaces):
            if space is not None:
                left += width + space
            self.box(key, left, 0.0, left + width, length)

    def write(self, folder, name="sample.gds"):
        path = os.path.join(folder, name)
        self.layout.write(path)
        return path


def run(path, top="sample", *extra):
    result = subprocess.run([sys.executable, SCRIPT, path, top, *extra],
                            capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = value
    return result, figures


class Case(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def measure(self, drawing, expect_code):
        result, figures = run(drawing.write(self.folder.name))
        self.assertEqual(result.returncode, expect_code, result.stdout + result.stderr)
        return figures


class KitLayerTest(unittest.TestCase):

    def test_known_numbers(self):
        self.assertEqual(LAYERS["activ"], (1, 0))
        self.assertEqual(LAYERS["psd"], (14, 0))
        self.assertEqual(LAYERS["nsd_block"], (7, 21))
        self.assertEqual(LAYERS["nwell"], (31, 0))
        self.assertEqual(LAYERS["metal1"], (8, 0))
        self.assertEqual(LAYERS["metal5"], (67, 0))
        self.assertEqual(LAYERS["topmetal2"], (134, 0))


class LatchupTest(Case):

    def test_clean_known_distance(self):
        drawing = Drawing()
        drawing.tie(-10.0, 0.0, -9.0, 1.0)
        drawing.nplus(0.0, 0.0, 2.0, 1.0)
        drawing.lines("metal1", 0.5, 3.0, [0.3])
        figures = self.measure(drawing, 0)
        self.assertAlmostEqual(float(figures["lub_worst_um"]), 11.0, delta=0.002)
        self.assertEqual(figures["lub_violations"], "0")
        self.assertAlmostEqual(float(figures["wide_space_metal1_min_um"]), 0.3, delta=0.0005)
        self.assertEqual(figures["wide_space_violations"], "0")

    def test_diagonal_distance(self):
        drawing = Drawing()
        drawing.tie(-10.0, -10.0, -9.0, -9.0)
        drawing.nplus(0.0, 0.0, 1.0, 1.0)
        figures = self.measure(drawing, 0)
        self.assertAlmostEqual(float(figures["lub_worst_um"]), 10.0 * math.sqrt(2), delta=0.003)

    def test_too_far(self):
        drawing = Drawing()
        drawing.tie(-1.0, 0.0, 0.0, 1.0)
        drawing.nplus(20.0, 0.0, 21.0, 1.0)
        drawing.nplus(5.0, 0.0, 6.0, 1.0)
        figures = self.measure(drawing, 1)
        self.assertAlmostEqual(float(figures["lub_worst_um"]), 21.0, delta=0.002)
        self.assertEqual(figures["lub_violations"], "1")

    def test_exactly_at_limit(self):
        drawing = Drawing()
        drawing.tie(-1.0, 0.0, 0.0, 1.0)
        drawing.nplus(19.0, 0.0, 20.0, 1.0)
        figures = self.measure(drawing, 0)
        self.assertAlmostEqual(float(figures["lub_worst_um"]), 20.0, delta=0.002)

    def test_worst_in_both_orders(self):
        for near, far in ((5.0, 12.0), (12.0, 5.0)):
            drawing = Drawing()
            drawing.tie(-0.5, 0.0, 0.5, 1.0)
            drawing.nplus(near - 1.0, 0.0, near, 1.0)
            drawing.nplus(-far, 0.0, -far + 1.0, 1.0)
            figures = self.measure(drawing, 0)
            self.assertAlmostEqual(float(figures["lub_worst_um"]), 11.5, delta=0.002)

    def test_tie_in_nwell_does_not_count(self):
        drawing = Drawing()
        drawing.tie(-2.0, 0.0, -1.0, 1.0)
        drawing.box("nwell", -3.0, -1.0, 0.0, 2.0)
        drawing.tie(-8.0, 0.0, -7.0, 1.0)
        drawing.nplus(2.0, 0.0, 3.0, 1.0)
        figures = self.measure(drawing, 0)
        self.assertAlmostEqual(float(figures["lub_worst_um"]), 10.0, delta=0.002)

    def test_nwell_and_blocked_active_are_not_nplus(self):
        drawing = Drawing()
        drawing.tie(0.0, 0.0, 1.0, 1.0)
        drawing.nplus(3.0, 0.0, 4.0, 1.0)
        drawing.nplus(40.0, 0.0, 41.0, 1.0)
        drawing.box("nwell", 39.0, -1.0, 42.0, 2.0)
        drawing.nplus(-41.0, 0.0, -40.0, 1.0)
        drawing.box("nsd_block", -41.5, -0.5, -39.5, 1.5)
        figures = self.measure(drawing, 0)
        self.assertAlmostEqual(float(figures["lub_worst_um"]), 3.0, delta=0.002)

    def test_no_tie(self):
        drawing = Drawing()
        drawing.nplus(0.0, 0.0, 1.0, 1.0)
        figures = self.measure(drawing, 1)
        self.assertEqual(figures["lub_worst_um"], "inf")
        self.assertEqual(figures["lub_violations"], "1")

    def test_tie_ring(self):
        drawing = Drawing()
        drawing.tie(-6.0, -6.0, 6.0, -5.0)
        drawing.tie(-6.0, 5.0, 6.0, 6.0)
        drawing.tie(-6.0, -5.0, -5.0, 5.0)
        drawing.tie(5.0, -5.0, 6.0, 5.0)
        drawing.nplus(-1.0, -1.0, 1.0, 1.0)
        figures = self.measure(drawing, 0)
        self.assertAlmostEqual(float(figures["lub_worst_um"]), 5.0, delta=0.002)


class WideSpaceTest(Case):

    def test_metal1_too_close(self):
        drawing = Drawing()
        drawing.lines("metal1", 0.5, 2.0, [0.2])
        figures = self.measure(drawing, 1)
        self.assertAlmostEqual(float(figures["wide_space_metal1_min_um"]), 0.2, delta=0.0005)
        self.assertEqual(figures["wide_space_metal1_violations"], "1")
        self.assertEqual(figures["wide_space_violations"], "1")

    def test_metal1_narrow_lines(self):
        drawing = Drawing()
        drawing.lines("metal1", 0.3, 2.0, [0.2])
        figures = self.measure(drawing, 0)
        self.assertEqual(figures["wide_space_metal1_min_um"], "none")

    def test_one_wide_line_is_enough(self):
        drawing = Drawing()
        drawing.box("metal1", 0.0, 0.0, 0.5, 2.0)
        drawing.box("metal1", 0.7, 0.0, 0.9, 2.0)
        figures = self.measure(drawing, 1)
        self.assertAlmostEqual(float(figures["wide_space_metal1_min_um"]), 0.2, delta=0.0005)

    def test_short_run(self):
        drawing = Drawing()
        drawing.box("metal1", 0.0, 0.0, 0.5, 3.0)
        drawing.box("metal1", 0.7, 2.1, 1.2, 5.0)
        figures = self.measure(drawing, 0)
        self.assertEqual(figures["wide_space_metal1_min_um"], "none")

        drawing = Drawing()
        drawing.box("metal1", 0.0, 0.0, 0.5, 3.0)
        drawing.box("metal1", 0.7, 1.9, 1.2, 5.0)
        figures = self.measure(drawing, 1)
        self.assertAlmostEqual(float(figures["wide_space_metal1_min_um"]), 0.2, delta=0.0005)

    def test_upper_metals_too_close(self):
        for layer in ("metal2", "metal3", "metal4", "metal5"):
            with self.subTest(layer=layer):
                drawing = Drawing()
                drawing.lines(layer, 0.4, 2.0, [0.23])
                figures = self.measure(drawing, 1)
                self.assertAlmostEqual(float(figures[f"wide_space_{layer}_min_um"]), 0.23, delta=0.0005)
                self.assertEqual(figures[f"wide_space_{layer}_violations"], "1")

    def test_upper_metal_rule_is_not_metal1_rule(self):
        drawing = Drawing()
        drawing.lines("metal2", 0.4, 2.0, [0.23])
        drawing.lines("metal1", 0.4, 2.0, [0.23])
        figures = self.measure(drawing, 1)
        self.assertEqual(figures["wide_space_metal1_violations"], "0")
        self.assertEqual(figures["wide_space_metal2_violations"], "1")

    def test_very_wide_too_close(self):
        drawing = Drawing()
        drawing.lines("metal3", 10.5, 11.0, [0.5])
        figures = self.measure(drawing, 1)
        self.assertAlmostEqual(float(figures["wide10_space_metal3_min_um"]), 0.5, delta=0.0005)
        self.assertEqual(figures["wide10_space_metal3_violations"], "1")
        self.assertEqual(figures["wide_space_metal3_violations"], "0")

    def test_very_wide_short_run(self):
        drawing = Drawing()
        drawing.box("metal1", 0.0, 0.0, 10.5, 30.0)
        drawing.box("metal1", 11.0, 20.5, 21.5, 50.0)
        figures = self.measure(drawing, 0)
        self.assertEqual(figures["wide10_space_metal1_min_um"], "none")
        self.assertAlmostEqual(float(figures["wide_space_metal1_min_um"]), 0.5, delta=0.0005)

    def test_topmetal2_too_close(self):
        drawing = Drawing()
        drawing.lines("topmetal2", 6.0, 60.0, [4.0])
        figures = self.measure(drawing, 1)
        self.assertAlmostEqual(float(figures["wide_space_topmetal2_min_um"]), 4.0, delta=0.0005)
        self.assertEqual(figures["wide_space_topmetal2_violations"], "1")

    def test_topmetal2_inductor_is_exempt(self):
        drawing = Drawing()
        drawing.lines("topmetal2", 6.0, 60.0, [4.0])
        drawing.box("inductor", -1.0, -1.0, 17.0, 61.0)
        figures = self.measure(drawing, 0)
        self.assertEqual(figures["wide_space_topmetal2_min_um"], "none")

    def test_smallest_in_both_orders(self):
        for spaces in ((0.25, 0.4), (0.4, 0.25)):
            drawing = Drawing()
            drawing.lines("metal1", 0.5, 2.0, spaces)
            figures = self.measure(drawing, 0)
            self.assertAlmostEqual(float(figures["wide_space_metal1_min_um"]), 0.25, delta=0.0005)

    def test_violations_counted_once_each(self):
        drawing = Drawing()
        drawing.lines("metal1", 0.5, 2.0, [0.2, 0.3, 0.19])
        figures = self.measure(drawing, 1)
        self.assertEqual(figures["wide_space_metal1_violations"], "2")
        self.assertAlmostEqual(float(figures["wide_space_metal1_min_um"]), 0.19, delta=0.0005)


class InputTest(Case):

    def assert_input_error(self, result):
        self.assertEqual(result.returncode, layout_rules.INPUT_ERROR)
        self.assertIn("layout_rules:", result.stderr)
        self.assertNotIn("lub_worst_um", result.stdout)

    def sample(self):
        drawing = Drawing()
        drawing.tie(0.0, 0.0, 1.0, 1.0)
        drawing.nplus(3.0, 0.0, 4.0, 1.0)
        return drawing.write(self.folder.name)

    def test_missing_gds(self):
        result, _ = run(os.path.join(self.folder.name, "absent.gds"))
        self.assert_input_error(result)

    def test_garbled_gds(self):
        path = os.path.join(self.folder.name, "garbled.gds")
        with open(path, "wb") as handle:
            handle.write(b"\x00\x06\x00\x02\x02\x58" + bytes(range(7, 256)) * 8)
        result, _ = run(path)
        self.assert_input_error(result)

    def test_truncated_gds(self):
        path = self.sample()
        with open(path, "rb") as handle:
            data = handle.read()
        with open(path, "wb") as handle:
            handle.write(data[:len(data) // 2])
        result, _ = run(path)
        self.assert_input_error(result)

    def test_text_file(self):
        path = os.path.join(self.folder.name, "sample.gds")
        with open(path, "w") as handle:
            handle.write("sample\n")
        result, _ = run(path)
        self.assert_input_error(result)

    def test_oasis_is_not_gds(self):
        drawing = Drawing()
        drawing.tie(0.0, 0.0, 1.0, 1.0)
        path = drawing.write(self.folder.name, "sample.oas")
        result, _ = run(path)
        self.assert_input_error(result)

    def test_absent_top_cell(self):
        result, _ = run(self.sample(), "gilbert_core")
        self.assert_input_error(result)

    def test_unknown_kit(self):
        result, _ = run(self.sample(), "sample", "--pdk", "nokit")
        self.assert_input_error(result)

    def test_good_sample_passes(self):
        result, figures = run(self.sample())
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(float(figures["lub_worst_um"]), 3.0, delta=0.002)


if __name__ == "__main__":
    unittest.main()
