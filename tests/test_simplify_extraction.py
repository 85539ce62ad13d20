import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import simplify_extraction  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "simplify_extraction.py")

TAIL = [
    ".subckt tail E VBN VSS",
    "X0 E VBN VSS VSS sg13_hv_nmos ad=1.9p pd=10.38u as=2.4p ps=12.5u w=10u l=2u pre_layout=0",
    "X1 VSS VBN E VSS sg13_hv_nmos ad=3.0p pd=15u as=1.9p ps=10.38u w=10u l=2u pre_layout=0",
    "X2 E VBN VSS VSS sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=2u pre_layout=0",
    "C0 E VSS 1.5e-15",
    ".ends tail",
]


SCHEMATIC = [
    ".subckt cell VCC VSS",
    "XQ1A pren inp tail VSS npn13G2 Nx=1 selft=0 ; off-state stalls",
    "XQ1B pren inp tail VSS npn13G2 Nx=1 selft=0",
    "XQ2 out inp tail VSS npn13G2 Nx=1",
    ".ends cell",
    ".subckt other A",
    "XQ9 x y z VSS npn13G2 Nx=2 selft=1",
    ".ends other",
]

EXTRACTED = [
    "* cell, extracted",
    ".subckt cell VCC VSS",
    "X4 pren inp tail VSS npn13g2 nx=1",
    "X5 out inp tail VSS npn13g2 nx=1",
    "X6 VSS VSS VSS VSS npn13g2 nx=1",
    ".ends cell",
]


def write(folder, name, lines):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def run(extracted, schematic, folder):
    return subprocess.run([sys.executable, SCRIPT, extracted, schematic, os.path.join(folder, "out.spice")],
                          capture_output=True, text=True)


def fields(line):
    words = line.split()
    return words[:6], {key: float(simplify_extraction.value(text, "test")) if key != "l" and key != "pre_layout"
                       else text for key, text in (word.split("=") for word in words[6:])}


class MergeTest(unittest.TestCase):

    def test_three_fingers_become_one(self):
        merged = simplify_extraction.merge(TAIL)
        devices = [line for line in merged if line.startswith("X")]
        self.assertEqual(len(devices), 1)
        nets, parameters = fields(devices[0])
        self.assertEqual(nets, ["X0", "E", "VBN", "VSS", "VSS", "sg13_hv_nmos"])
        self.assertAlmostEqual(parameters["w"], 30e-6, delta=1e-12)
        self.assertEqual(parameters["ng"], 3)
        self.assertEqual(parameters["l"], "2u")
        self.assertEqual(parameters["pre_layout"], "0")

    def test_swapped_finger_adds_its_source_to_the_drain(self):
        nets, parameters = fields([line for line in simplify_extraction.merge(TAIL) if line.startswith("X")][0])
        # X1 is drawn source first, so its as goes to the merged ad and its ad to the merged as.
        self.assertAlmostEqual(parameters["ad"], (1.9 + 1.9 + 1.9) * 1e-12, delta=1e-18)
        self.assertAlmostEqual(parameters["as"], (2.4 + 3.0 + 1.9) * 1e-12, delta=1e-18)
        self.assertAlmostEqual(parameters["pd"], (10.38 + 10.38 + 10.38) * 1e-6, delta=1e-12)
        self.assertAlmostEqual(parameters["ps"], (12.5 + 15 + 10.38) * 1e-6, delta=1e-12)

    def test_other_lines_kept_in_order(self):
        merged = simplify_extraction.merge(TAIL)
        self.assertEqual(merged[0], TAIL[0])
        self.assertEqual(merged[-2:], TAIL[-2:])

    def test_different_gate_or_length_not_merged(self):
        lines = [
            "X0 D A S VSS sg13_lv_nmos w=1u l=0.13u",
            "X1 D B S VSS sg13_lv_nmos w=1u l=0.13u",
            "X2 D A S VSS sg13_lv_nmos w=1u l=0.5u",
            "X3 D A S VSS sg13_lv_pmos w=1u l=0.13u",
        ]
        self.assertEqual(len([line for line in simplify_extraction.merge(lines) if line.startswith("X")]), 4)

    def test_other_devices_untouched(self):
        lines = ["X0 IFN inn VSS rppd l=7.5u w=2u b=0", "X1 IFN inn VSS rppd l=7.5u w=2u b=0"]
        self.assertEqual(simplify_extraction.merge(lines), lines)

    def test_shorted_dummy_dropped(self):
        lines = ["X0 VSS VSS VSS VSS npn13g2 nx=2", "X1 C B E VSS npn13g2 nx=2", "X2 C C C C npn13g2 nx=1"]
        self.assertEqual(simplify_extraction.merge(lines), ["X1 C B E VSS npn13g2 nx=2"])

    def test_garbled_value_fails(self):
        with self.assertRaises(simplify_extraction.NetlistError):
            simplify_extraction.merge(["X0 D G S B sg13_lv_nmos w=1q l=0.13u"])

    def test_missing_net_fails(self):
        with self.assertRaises(simplify_extraction.NetlistError):
            simplify_extraction.merge(["X0 D G S sg13_lv_nmos w=1u l=0.13u"])

    def test_missing_width_fails(self):
        with self.assertRaises(simplify_extraction.NetlistError):
            simplify_extraction.merge(["X0 D G S B sg13_lv_nmos l=0.13u"])

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            schematic = write(folder, "cell.sp", SCHEMATIC)
            result = run(os.path.join(folder, "none.spice"), schematic, folder)
        self.assertEqual(result.returncode, 1)
        self.assertIn("none.spice", result.stderr)

    def test_missing_schematic_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            extracted = write(folder, "cell.spice", EXTRACTED)
            result = run(extracted, os.path.join(folder, "none.sp"), folder)
        self.assertEqual(result.returncode, 1)
        self.assertIn("none.sp", result.stderr)

    def test_file_without_subcircuit_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            extracted = write(folder, "empty.spice", ["* nothing here"])
            schematic = write(folder, "cell.sp", SCHEMATIC)
            result = run(extracted, schematic, folder)
        self.assertEqual(result.returncode, 1)
        self.assertIn("no subcircuit", result.stderr)

    def test_whole_file(self):
        with tempfile.TemporaryDirectory() as folder:
            extracted = write(folder, "cell.spice", EXTRACTED)
            schematic = write(folder, "cell.sp", SCHEMATIC)
            result = run(extracted, schematic, folder)
            with open(os.path.join(folder, "out.spice")) as handle:
                lines = handle.read().splitlines()
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("X4 pren inp tail VSS npn13g2 nx=1 selft=0", lines)
        self.assertIn("X5 out inp tail VSS npn13g2 nx=1", lines)
        self.assertNotIn("X6 VSS VSS VSS VSS npn13g2 nx=1", lines)


class SettingsTest(unittest.TestCase):

    def test_selft_found_by_nets(self):
        settings = simplify_extraction.hbt_settings(SCHEMATIC, "cell")
        self.assertEqual(settings[("pren", "inp", "tail")], ("selft=0",))
        self.assertEqual(settings[("out", "inp", "tail")], ())

    def test_other_cell_ignored(self):
        self.assertEqual(simplify_extraction.hbt_settings(SCHEMATIC, "other"), {("x", "y", "z"): ("selft=1",)})

    def test_settings_restored_by_nets(self):
        settings = simplify_extraction.hbt_settings(SCHEMATIC, "cell")
        restored = simplify_extraction.restore(EXTRACTED, settings)
        self.assertIn("X4 pren inp tail VSS npn13g2 nx=1 selft=0", restored)
        self.assertIn("X5 out inp tail VSS npn13g2 nx=1", restored)

    def test_setting_without_extracted_hbt_fails(self):
        settings = simplify_extraction.hbt_settings(SCHEMATIC, "cell")
        renamed = [line.replace("pren", "a_12_34#") for line in EXTRACTED]
        with self.assertRaisesRegex(simplify_extraction.NetlistError, "pren inp tail"):
            simplify_extraction.restore(renamed, settings)

    def test_conflicting_settings_fail(self):
        lines = [".subckt cell A", "XQ1 c b e VSS npn13G2 Nx=1 selft=0", "XQ2 c b e VSS npn13G2 Nx=1", ".ends"]
        with self.assertRaises(simplify_extraction.NetlistError):
            simplify_extraction.hbt_settings(lines, "cell")


HIERARCHY = [
    ".subckt top VCC VSS IN",
    "XB VCC VSS IN TAP block",
    "XC VCC VSS TAP other",
    ".ends top",
    ".subckt block VCC VSS A B",
    "XQ1 base base VSS VSS npn13G2 Nx=1 selft=0",
    "XQ2 VCC A B VSS npn13G2 Nx=1 selft=0",
    "XI VCC inner VSS leaf",
    ".ends block",
    ".subckt leaf P M N",
    "XQ3 P M N VSS npn13G2 Nx=2 selft=0",
    "XQ5 P own N VSS npn13G2 Nx=1 selft=0",
    ".ends leaf",
    ".subckt other VCC VSS T",
    "XQ4 VCC T VSS VSS npn13G2 Nx=2",
    ".ends other",
]


class HierarchyTest(unittest.TestCase):

    def test_inner_nets_take_instance_prefixes(self):
        settings = simplify_extraction.hbt_settings(HIERARCHY, "top")
        self.assertEqual(settings[("xb_base", "xb_base", "vss")], ("selft=0",))
        self.assertEqual(settings[("vcc", "in", "tap")], ("selft=0",))
        self.assertEqual(settings[("vcc", "xb_inner", "vss")], ("selft=0",))
        self.assertEqual(settings[("vcc", "xb_xi_own", "vss")], ("selft=0",))
        self.assertEqual(settings[("vcc", "tap", "vss")], ())
        self.assertEqual(len(settings), 5)

    def test_restored_on_flat_names_in_any_case(self):
        settings = simplify_extraction.hbt_settings(HIERARCHY, "top")
        flat = [".subckt top VCC VSS IN",
                "X1 xb_base xb_base VSS VSS npn13g2 nx=1",
                "X2 VCC IN tap VSS npn13g2 nx=1",
                "X3 VCC xb_inner VSS VSS npn13g2 nx=2",
                "X5 VCC xb_xi_own VSS VSS npn13g2 nx=1",
                "X4 VCC tap VSS VSS npn13g2 nx=2",
                ".ends top"]
        restored = simplify_extraction.restore(flat, settings)
        self.assertEqual(sum(line.endswith("selft=0") for line in restored), 4)
        self.assertIn("X4 VCC tap VSS VSS npn13g2 nx=2", restored)

    def test_wrong_net_count_fails(self):
        lines = [line.replace("XC VCC VSS TAP other", "XC VCC TAP other") for line in HIERARCHY]
        with self.assertRaisesRegex(simplify_extraction.NetlistError, "gives 2 nets to other"):
            simplify_extraction.hbt_settings(lines, "top")

    def test_repeated_subcircuit_fails(self):
        lines = HIERARCHY + [".subckt LEAF P M N", "XQ3 P M N VSS npn13G2 Nx=2", ".ends leaf"]
        with self.assertRaisesRegex(simplify_extraction.NetlistError, "subcircuit leaf is defined twice"):
            simplify_extraction.hbt_settings(lines, "top")

    def test_continuation_line_read(self):
        lines = [".subckt top VCC", "+ VSS", "XQ1 a b VSS VSS npn13G2", "+ Nx=1 selft=0", ".ends top"]
        self.assertEqual(simplify_extraction.hbt_settings(lines, "top"), {("a", "b", "vss"): ("selft=0",)})


if __name__ == "__main__":
    unittest.main()
