# Model testbench tests

import os
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

# A parameter set near the fitted typical one, with a low pole so that the IF points bite.
PARAMETERS = ["+zinshm_gain_db=6.5", "+zinshm_center=62e9", "+zinshm_slope_db=-0.3",
              "+zinshm_curve_db=-0.05", "+zinshm_pole=12e9", "+zinshm_compression=0.00136",
              "+zinshm_lo2_db=-47"]


def run_testbench(model_folder, parameters):
    """Compile the model and its testbench with Icarus and run it; returns (exit status, output)."""
    build = tempfile.mkdtemp(prefix="model_")
    try:
        image = os.path.join(build, "tb.vvp")
        sources = [os.path.join(model_folder, "zinshm.sv"), os.path.join(model_folder, "tb_zinshm.sv")]
        compiled = subprocess.run(["iverilog", "-g2012", "-o", image] + sources,
                                  capture_output=True, text=True, timeout=120)
        if compiled.returncode != 0:
            raise AssertionError(f"iverilog failed: {compiled.stdout}{compiled.stderr}")
        result = subprocess.run(["vvp", "-n", image] + parameters, capture_output=True, text=True, timeout=120)
        return result.returncode, result.stdout + result.stderr
    finally:
        shutil.rmtree(build)


class ModelTest(unittest.TestCase):
    def report(self, message):
        sys.stderr.write(f"\n    {message}\n")

    def patched(self, patch):
        """A copy of model/ with a deliberate bug applied."""
        copy = tempfile.mkdtemp(prefix="model_patched_")
        self.addCleanup(shutil.rmtree, copy)
        shutil.copytree(os.path.join(ROOT, "model"), os.path.join(copy, "model"))
        applied = subprocess.run(["patch", "-p1", "-s", "-i", os.path.join(CASES, patch)],
                                 cwd=copy, capture_output=True, text=True)
        self.assertEqual(applied.returncode, 0, applied.stdout + applied.stderr)
        return os.path.join(copy, "model")

    def test_clean_model(self):
        """the model passes its testbench and prints the gain at RF 60 GHz"""
        status, output = run_testbench(os.path.join(ROOT, "model"), PARAMETERS)
        self.assertEqual(status, 0, output)
        self.assertIn("tb_zinshm: all checks passed", output)
        self.assertRegex(output, r"(?m)^cg_60_db = -?\d+\.\d+$")
        self.report(next(line for line in output.splitlines() if line.startswith("cg_60_db")))

    def test_missing_parameter(self):
        """a missing parameter stops the run"""
        status, output = run_testbench(os.path.join(ROOT, "model"), PARAMETERS[:-1])
        self.assertNotEqual(status, 0, output)
        self.assertIn("no +zinshm_lo2_db", output)

    def test_planted_bugs(self):
        """each deliberate model bug fails the testbench with its own message"""
        for patch, words in (("model_no_pole.patch", "gain at RF 68 GHz"),
                             ("model_ready_unknown.patch", "ready is x")):
            status, output = run_testbench(self.patched(patch), PARAMETERS)
            failures = [line for line in output.splitlines() if line.startswith("FAIL")]
            self.report(f"{patch}: {failures[0] if failures else 'no failure line'}")
            self.assertNotEqual(status, 0, output)
            self.assertTrue(any(words in line for line in failures), output)


if __name__ == "__main__":
    unittest.main()
