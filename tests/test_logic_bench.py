import os
import subprocess
import tempfile
import unittest

ROOT = os.path.join(os.path.dirname(__file__), "..")
SCRIPT = os.path.join("model", "logic_bench.sh")


def run(folder, parameters):
    return subprocess.run(["sh", SCRIPT, parameters], cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=folder))


class LogicBenchTest(unittest.TestCase):

    def test_missing_parameter_file(self):
        with tempfile.TemporaryDirectory() as folder:
            result = run(folder, os.path.join(folder, "absent.params"))
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("failures = ", result.stdout)

    def test_garbled_parameter_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "garbled.params")
            with open(path, "w") as handle:
                handle.write("gm_s 0.0095\nrl_ohm four hundred\n")
            result = run(folder, path)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("failures = ", result.stdout)

    def test_parameter_file_without_half_sink(self):
        with open(os.path.join(ROOT, "tests", "cases", "model", "nominal.params")) as handle:
            lines = [line for line in handle if not line.startswith("dac_half_a ")]
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "no_half.params")
            with open(path, "w") as handle:
                handle.writelines(lines)
            result = run(folder, path)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("dac_half_a missing", result.stdout + result.stderr)
        self.assertNotIn("failures = ", result.stdout)


if __name__ == "__main__":
    unittest.main()
