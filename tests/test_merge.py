# Extracted netlist merge tests

import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "merge_extracted.spice")
SCRIPT = os.path.join(ROOT, "layout", "merge.tcl")
SCALES = {"meg": 1e6, "t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def value(text):
    text = text.lower()
    for suffix, scale in SCALES.items():
        if text.endswith(suffix):
            try:
                return float(text[:-len(suffix)]) * scale
            except ValueError:
                pass
    return float(text)


def write(path, text):
    with open(path, "w") as handle:
        handle.write(text)


def read(path):
    """Joined lines of a netlist, without comments."""
    lines = []
    with open(path) as handle:
        text = handle.read()
    for line in text.splitlines():
        if line.startswith("+"):
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def totals(lines):
    """Width per MOS connection, junction area and perimeter per net, capacitance per net, other lines."""
    width, junction, capacitance, other = {}, {}, {}, []
    for line in lines:
        words = line.split()
        if len(words) > 5 and words[5].startswith("sg13_"):
            drain, gate, source, bulk, model = words[1:6]
            parameters = {key: value(text) for key, text in (word.split("=") for word in words[6:])}
            count = parameters.get("m", 1) * parameters.get("ng", 1)
            connection = (model, gate, bulk, tuple(sorted((drain, source))), parameters["l"])
            width[connection] = width.get(connection, 0.0) + parameters["w"] * parameters.get("m", 1)
            for key, net in (("ad", drain), ("pd", drain), ("as", source), ("ps", source)):
                kind = "area" if key[0] == "a" else "perimeter"
                junction[(kind, net)] = junction.get((kind, net), 0.0) + parameters[key] * count / parameters.get("ng", 1)
        elif words[0].lower().startswith("c"):
            for net in words[1:3]:
                if net != "gnd":
                    capacitance[net] = capacitance.get(net, 0.0) + value(words[3])
        else:
            other.append(line)
    return width, junction, capacitance, other


class MergeTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="merge_")
        self.addCleanup(shutil.rmtree, self.folder)
        self.gds = os.path.join(self.folder, "cell.gds")
        self.input = os.path.join(self.folder, "extracted.spice")
        self.output = os.path.join(self.folder, "merged.spice")
        write(self.gds, "layout stand-in\n")
        past = time.time() - 60
        os.utime(self.gds, (past, past))
        shutil.copy(CASE, self.input)

    def merge(self):
        return subprocess.run(["tclsh", SCRIPT, self.input, self.gds, self.output],
                              capture_output=True, text=True, timeout=60)

    def report(self, message):
        sys.stderr.write(f"\n    {message}\n")

    def test_conserves_width_junctions_and_capacitance(self):
        """width, junction areas, perimeters and capacitance per net are the same after the merge"""
        result = self.merge()
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.report(result.stdout.strip())
        before, after = totals(read(self.input)), totals(read(self.output))
        for name, old, new in zip(("width", "junctions", "capacitance"), before[:3], after[:3]):
            self.assertEqual(set(old), set(new), name)
            for key in old:
                self.assertAlmostEqual(new[key] / old[key], 1.0, places=5, msg=f"{name} {key}")
        self.assertEqual(before[3], after[3])

    def test_merges_only_equal_fingers(self):
        """fingers on the same nets with the same size merge, turned ones too, and no others"""
        result = self.merge()
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        mos = [line.split() for line in read(self.output) if " sg13_lv_" in line]
        counts = sorted((words[0], int(dict(word.split("=") for word in words[6:]).get("m", 1))) for words in mos)
        self.assertEqual(counts, [("X0", 3), ("X3", 1), ("X4", 1), ("X5", 1), ("X6", 1), ("X7", 2)])
        merged = next(words for words in mos if words[0] == "X0")
        parameters = {key: value(text) for key, text in (word.split("=") for word in merged[6:])}
        self.assertEqual(merged[1:6], ["out", "a", "gnd", "gnd", "sg13_lv_nmos"])
        self.assertAlmostEqual(parameters["ad"] / 1.9e-12, 1.0, places=6)
        self.assertAlmostEqual(parameters["as"] / 2.9e-12, 1.0, places=6)
        self.assertAlmostEqual(parameters["w"] / 10e-6, 1.0, places=6)
        self.assertNotIn("ng", parameters)

    def test_splits_only_small_couplings(self):
        """a coupling under 0.1 fF becomes one capacitor to gnd at each end, larger ones and grounded ones stay"""
        result = self.merge()
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        capacitors = sorted(tuple(line.split()) for line in read(self.output) if line.startswith("Cw"))
        self.assertEqual(capacitors, [("Cw0", "out", "gnd", "1.5e-15"), ("Cw1", "out", "a", "2.5e-16"),
                                      ("Cw2", "a", "gnd", "7.1e-16"), ("Cw3a", "out", "gnd", "4e-17"),
                                      ("Cw3b", "b", "gnd", "4e-17"), ("Cw4", "b", "gnd", "3e-16")])
        self.assertIn("1 coupling capacitors", result.stdout)

    def test_refuses_stale_netlist(self):
        """a netlist older than the layout is refused"""
        later = time.time() + 60
        os.utime(self.gds, (later, later))
        result = self.merge()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("older than", result.stderr)
        self.assertFalse(os.path.exists(self.output))

    def test_refuses_cut_and_garbled_netlists(self):
        """a netlist cut short, a missing size or an unreadable value fails"""
        with open(CASE) as handle:
            text = handle.read()
        broken = {
            "cut short": text[:text.index("X9 ")],
            "missing width": text.replace(" w=5u l=1u", " l=1u"),
            "garbled value": text.replace("ad=0.95p", "ad=0.95q"),
            "garbled capacitor": text.replace("Cw3 out b 4e-17", "Cw3 out b 4e-1x"),
            "no ground port": text.replace(".subckt merge_cell vdd gnd a b out", ".subckt merge_cell vdd vss a b out"),
        }
        for name, netlist in broken.items():
            write(self.input, netlist)
            result = self.merge()
            self.report(f"{name}: {result.stderr.strip()}")
            self.assertNotEqual(result.returncode, 0, name)
            self.assertIn("error:", result.stderr, name)
            self.assertFalse(os.path.exists(self.output), name)


if __name__ == "__main__":
    unittest.main()
