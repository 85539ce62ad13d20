import os
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

ROOT = os.path.join(os.path.dirname(__file__), "..")
SCRIPT = os.path.join(ROOT, "scripts", "lef_abstract.py")

METAL1 = (8, 0)
METAL2 = (10, 0)
PIN = {METAL1: (8, 2), METAL2: (10, 2)}
TEXT = {METAL1: (8, 25), METAL2: (10, 25)}


class Drawing:
    def __init__(self, top="sample"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(top)

    def box(self, spec, left, bottom, right, top, cell=None):
        cell = cell or self.top
        cell.shapes(self.layout.layer(*spec)).insert(db.DBox(left, bottom, right, top))

    def label(self, name, spec, x, y):
        self.top.shapes(self.layout.layer(*TEXT[spec])).insert(db.DText(name, db.DTrans(x, y)))

    def port(self, name, spec, left, bottom, right, top):
        self.box(spec, left, bottom, right, top)
        self.box(PIN[spec], left, bottom, right, top)
        self.label(name, spec, (left + right) / 2, (bottom + top) / 2)

    def write(self, folder, name="sample.gds"):
        path = os.path.join(folder, name)
        self.layout.write(path)
        return path


def sample():
    # A and B on Metal1 and Metal2, and a Metal1 wire in a subcell that overlaps A's metal
    drawing = Drawing()
    drawing.port("A", METAL1, -1.5, 0.5, -0.5, 1.0)
    drawing.port("B", METAL2, 2.0, 3.0, 2.4, 4.5)
    wire = drawing.layout.create_cell("wire")
    drawing.box(METAL1, 0.0, 0.0, 4.0, 0.4, cell=wire)
    drawing.top.insert(db.DCellInstArray(wire.cell_index(), db.DTrans(-1.0, 0.8)))
    return drawing


def parse_lef(text):
    """SIZE, ORIGIN, pins as {name: (direction, use, [(layer, box)])} and OBS as [(layer, box)]."""
    macro = {"pins": {}, "obs": []}
    section = None
    pin = None
    layer = None
    for line in text.splitlines():
        words = line.replace(";", " ").split()
        if not words:
            continue
        keyword = words[0]
        if keyword == "SIZE":
            macro["size"] = (float(words[1]), float(words[3]))
        elif keyword == "ORIGIN":
            macro["origin"] = (float(words[1]), float(words[2]))
        elif keyword == "PIN":
            pin = words[1]
            macro["pins"][pin] = {"shapes": []}
            section = "pin"
        elif keyword == "DIRECTION" and section == "pin":
            macro["pins"][pin]["direction"] = words[1]
        elif keyword == "USE" and section == "pin":
            macro["pins"][pin]["use"] = words[1]
        elif keyword == "OBS":
            section = "obs"
        elif keyword == "LAYER":
            layer = words[1]
        elif keyword == "RECT":
            box = db.DBox(*[float(word) for word in words[1:5]])
            target = macro["pins"][pin]["shapes"] if section == "pin" else macro["obs"]
            target.append((layer, box))
        elif keyword == "POLYGON":
            raise AssertionError("unexpected POLYGON in a Manhattan sample")
    return macro


def region(shapes, layer):
    result = db.Region()
    for name, box in shapes:
        if name == layer:
            result.insert(db.Box(round(box.left * 1000), round(box.bottom * 1000),
                                 round(box.right * 1000), round(box.top * 1000)))
    return result.merged()


def um_box(left, bottom, right, top):
    return db.Region(db.Box(round(left * 1000), round(bottom * 1000), round(right * 1000), round(top * 1000)))


class Case(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.lef = os.path.join(self.folder.name, "sample.lef")

    def run_script(self, gds, cell="sample", ports="A B", directions="A=input B=output"):
        command = [sys.executable, SCRIPT, gds, cell, self.lef]
        if ports is not None:
            command += ["--ports", ports]
        if directions is not None:
            command += ["--directions", directions]
        return subprocess.run(command, capture_output=True, text=True, timeout=60)

    def expect_failure(self, result, words):
        self.assertNotEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertIn(words, result.stderr)
        self.assertFalse(os.path.exists(self.lef))


class KnownAnswerTest(Case):

    def setUp(self):
        super().setUp()
        result = self.run_script(sample().write(self.folder.name))
        self.assertEqual(result.returncode, 0, result.stderr)
        with open(self.lef) as handle:
            self.text = handle.read()
        self.macro = parse_lef(self.text)

    def test_header(self):
        self.assertIn("VERSION 5.8 ;", self.text)
        self.assertIn("MACRO sample", self.text)
        self.assertIn("CLASS BLOCK ;", self.text)
        self.assertTrue(self.text.rstrip().endswith("END LIBRARY"))

    def test_size_and_origin(self):
        # Box from (-1.5, 0.5) to (3.0, 4.5)
        self.assertEqual(self.macro["size"], (4.5, 4.0))
        self.assertEqual(self.macro["origin"], (1.5, -0.5))

    def test_pins(self):
        pins = self.macro["pins"]
        self.assertEqual(list(pins), ["A", "B"])
        self.assertEqual(pins["A"]["direction"], "INPUT")
        self.assertEqual(pins["B"]["direction"], "OUTPUT")
        self.assertEqual(pins["A"]["shapes"], [("Metal1", db.DBox(-1.5, 0.5, -0.5, 1.0))])
        self.assertEqual(pins["B"]["shapes"], [("Metal2", db.DBox(2.0, 3.0, 2.4, 4.5))])

    def test_obstruction_covers_wire_not_pins(self):
        obs = self.macro["obs"]
        self.assertEqual({layer for layer, _ in obs}, {"Metal1"})
        expected = um_box(-1.0, 0.8, 3.0, 1.2) - um_box(-1.5, 0.5, -0.5, 1.0)
        self.assertTrue((region(obs, "Metal1") ^ expected).is_empty())


class DirectionTest(Case):

    def test_supplies(self):
        drawing = Drawing()
        drawing.port("VCC", METAL2, 0.0, 2.0, 1.0, 3.0)
        drawing.port("VSS", METAL1, 0.0, 0.0, 1.0, 1.0)
        result = self.run_script(drawing.write(self.folder.name), ports="VCC VSS", directions=None)
        self.assertEqual(result.returncode, 0, result.stderr)
        with open(self.lef) as handle:
            pins = parse_lef(handle.read())["pins"]
        self.assertEqual((pins["VCC"]["direction"], pins["VCC"]["use"]), ("INOUT", "POWER"))
        self.assertEqual((pins["VSS"]["direction"], pins["VSS"]["use"]), ("INOUT", "GROUND"))

    def test_unknown_direction(self):
        result = self.run_script(sample().write(self.folder.name), directions="A=input")
        self.expect_failure(result, "no direction for B")

    def test_garbled_direction(self):
        result = self.run_script(sample().write(self.folder.name), directions="A=input B=sideways")
        self.expect_failure(result, "B=sideways")


class FailureTest(Case):

    def test_label_without_pin_shape(self):
        drawing = sample()
        drawing.box(METAL1, 5.0, 0.0, 6.0, 1.0)
        drawing.label("C", METAL1, 5.5, 0.5)
        result = self.run_script(drawing.write(self.folder.name), ports="A B C", directions="A=input B=output C=input")
        self.expect_failure(result, "label C has no pin shape")

    def test_pin_shape_not_a_port(self):
        result = self.run_script(sample().write(self.folder.name), ports="A", directions="A=input")
        self.expect_failure(result, "label B on Metal2 sits on a pin shape but is not a port")

    def test_port_without_label(self):
        result = self.run_script(sample().write(self.folder.name), ports="A B D",
                                 directions="A=input B=output D=input")
        self.expect_failure(result, "no label D")

    def test_missing_cell(self):
        result = self.run_script(sample().write(self.folder.name), cell="nocell")
        self.expect_failure(result, "no cell nocell")

    def test_empty_cell(self):
        drawing = Drawing("blank")
        result = self.run_script(drawing.write(self.folder.name), cell="blank")
        self.expect_failure(result, "empty")

    def test_missing_gds(self):
        result = self.run_script(os.path.join(self.folder.name, "absent.gds"))
        self.expect_failure(result, "no such file")

    def test_garbled_gds(self):
        path = os.path.join(self.folder.name, "garbled.gds")
        with open(path, "wb") as handle:
            handle.write(b"MACRO sample\n" * 20)
        self.expect_failure(self.run_script(path), "not a GDS stream")

    def test_truncated_gds(self):
        with open(sample().write(self.folder.name), "rb") as handle:
            data = handle.read()
        path = os.path.join(self.folder.name, "truncated.gds")
        with open(path, "wb") as handle:
            handle.write(data[:len(data) // 2])
        self.expect_failure(self.run_script(path), "unreadable")


if __name__ == "__main__":
    unittest.main()
