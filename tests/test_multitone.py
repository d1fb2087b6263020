# Multi-tone extractor tests

import math
import os
import subprocess
import sys
import unittest

import numpy as np

from test_measure import ROOT, MeasureCase, if_amplitude, tone, uneven_time, write_raw, write_records

MULTITONE = os.path.join(ROOT, "measure", "multitone.py")
FLO = 29e9
PRF = -40
LINES = [3.75e9 + 0.25e9 * k for k in range(13)]


def run_multitone(folder):
    result = subprocess.run([sys.executable, MULTITONE, folder], cwd=ROOT,
                            capture_output=True, text=True, timeout=300)
    figures, errors = {}, []
    for line in result.stdout.splitlines():
        if line.startswith("error: "):
            errors.append(line[len("error: "):])
            continue
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return result, figures, errors


class MultitoneTest(MeasureCase):
    def multitone_case(self, gains, spur_dbc=-60.0, spur_frequency=8.25e9, drift=None):
        """Thirteen IF lines with the given gains, feedthrough, and one spur below the weakest line."""
        time = uneven_time(10e-9)
        difference = np.zeros_like(time)
        for k, (f_if, gain) in enumerate(zip(LINES, gains)):
            envelope = 1.0
            if drift == f_if:
                envelope = 1 + 2e9 * (time - time[-1]) * 0.02
            difference += envelope * tone(time, if_amplitude(gain, PRF), f_if, 0.7 * k)
            difference += tone(time, 0.01, 2 * FLO + f_if, 0.3 * k)

        # feedthrough, DC and the spur
        difference += tone(time, 0.05, FLO, 1.1) + 0.003
        weakest = if_amplitude(min(gains), PRF)
        difference += tone(time, weakest * 10 ** (spur_dbc / 20), spur_frequency, 0.4)

        common = tone(time, 0.1, 2 * FLO, 0.2)
        write_raw(os.path.join(self.folder, "multitone.raw"),
                  {"time": time, "v(ifl_p)": common + 0.5 * difference, "v(ifl_n)": common - 0.5 * difference})
        write_records(self.folder, [f"multitone.raw frf={2 * FLO + f_if:g} flo={FLO:g} prf={PRF} plo=5"
                                    for f_if in LINES])

    def test_known_lines(self):
        gains = [6.0 - 0.3 * k for k in range(13)]
        for order in (gains, gains[::-1]):
            self.multitone_case(order)
            result, figures, errors = run_multitone(self.folder)
            self.assertEqual(result.returncode, 0, result.stdout)
            self.assertEqual(errors, [])
            for f_if, gain in zip(LINES, order):
                label = f"cg_if{f_if / 1e9:g}_db".replace(".", "p")
                self.assertAlmostEqual(figures[label], gain, delta=0.01, msg=label)
            self.assertAlmostEqual(figures["im_margin_db"], 60.0, delta=0.1)
            self.assertAlmostEqual(figures["im_bin_ghz"], 8.25, delta=1e-6)
            self.report(f"13 lines read within 0.01 dB, free bin {figures['im_margin_db']:.2f} dB down")

    def test_crowded_lines(self):
        self.multitone_case([5.0] * 13, spur_dbc=-30.0, spur_frequency=1.5e9)
        result, figures, errors = run_multitone(self.folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertFalse([name for name in figures if name.startswith("cg_")], result.stdout)
        self.assertTrue(any("free bin (1.5 GHz)" in error for error in errors), result.stdout)

    def test_unsettled_line(self):
        self.multitone_case([5.0] * 13, drift=5e9)
        result, figures, errors = run_multitone(self.folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("cg_if5_db", figures)
        self.assertIn("cg_if4p75_db", figures)
        self.assertTrue(any(error.startswith("IF 5 GHz:") and "not settled" in error for error in errors),
                        result.stdout)

    def test_bad_inputs(self):
        self.multitone_case([5.0] * 13)
        path = os.path.join(self.folder, "multitone.raw")
        good = [f"multitone.raw frf={2 * FLO + f_if:g} flo={FLO:g} prf={PRF} plo=5" for f_if in LINES]
        cases = {
            "flo": good[:-1] + [good[-1].replace("flo=2.9e+10", "flo=2.8e+10")],
            "frf": good + [good[0]],
            "every tone needs frf": good[:-1] + [f"multitone.raw flo={FLO:g} plo=5"],
            "no records": [],
        }
        for words, lines in cases.items():
            write_records(self.folder, lines)
            result, figures, errors = run_multitone(self.folder)
            self.assertNotEqual(result.returncode, 0, words)
            self.assertEqual(figures, {}, words)
            self.assertTrue(errors and words in errors[0], result.stdout)

        # cut the raw file short
        write_records(self.folder, good)
        with open(path, "rb") as handle:
            content = handle.read()
        with open(path, "wb") as handle:
            handle.write(content[:len(content) - 1000])
        result, figures, errors = run_multitone(self.folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(figures, {})
        self.assertTrue(errors and "truncated" in errors[0], result.stdout)


if __name__ == "__main__":
    unittest.main()
