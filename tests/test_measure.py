# Extractor tests

import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))

import rawfile
import tones

FIGURES = os.path.join(ROOT, "measure", "figures.py")
SINES_DECK = os.path.join(ROOT, "tests", "cases", "measure_sines.sp")


def uneven_time(stop, seed=1):
    """Time axis with random steps up to 0.25 ps and a few breakpoint-sized ones."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.02e-12, 0.25e-12, int(stop / 0.1e-12))
    steps[::997] = 1e-17
    time = np.concatenate(([0.0], np.cumsum(steps)))
    assert time[-1] > stop
    return np.append(time[time < stop - 1e-14], stop)


def tone(time, amplitude, frequency, phase=0.0):
    return amplitude * np.cos(2 * np.pi * frequency * time + phase)


def if_amplitude(gain_db, prf):
    """Peak differential IF voltage across 100 ohm for a conversion gain."""
    return math.sqrt(2 * 100 * 1e-3 * 10 ** ((prf + gain_db) / 10))


def mixer_vectors(time, frf, flo, amplitude, phase=0.3, common=None, ramp=0.0):
    f_if = frf - 2 * flo
    envelope = amplitude * (1 + ramp * (time - time[-1]))
    wanted = envelope * np.cos(2 * np.pi * f_if * time + phase)

    # spoil everything before 1.8 ns, which no window may read
    wanted = np.where(time < 1.8e-9, 2.5 * wanted + 0.05, wanted)

    differential = (wanted + tone(time, 0.05, flo, 1.1) + tone(time, 0.02, frf, 0.4)
                    + tone(time, 0.002, 2 * f_if, 2.0) + 0.004)
    common_mode = tone(time, 0.1, 2 * flo, 0.2)
    if common is not None:
        common_mode = common_mode + common(time)
    return {"time": time,
            "v(ifl_p)": common_mode + 0.6 * differential,
            "v(ifl_n)": common_mode - 0.4 * differential}


def write_raw(path, vectors, ascii=False):
    names = list(vectors)
    data = np.column_stack([vectors[name] for name in names])
    lines = ["Title: synthetic record", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(data)}", "Variables:"]
    for index, name in enumerate(names):
        kind = name if index == 0 else "current" if "#" in name or name.startswith("i(") else "voltage"
        lines.append(f"\t{index}\t{name}\t{kind}")

    with open(path, "wb") as handle:
        if ascii:
            lines.append("Values:")
            for point, row in enumerate(data):
                lines.append(f" {point}\t{row[0]:.15e}")
                lines.extend(f"\t{value:.15e}" for value in row[1:])
                lines.append("")
            handle.write(("\n".join(lines) + "\n").encode())
        else:
            lines.append("Binary:")
            handle.write(("\n".join(lines) + "\n").encode())
            handle.write(data.astype("<f8").tobytes())


def write_records(folder, lines):
    with open(os.path.join(folder, "records.txt"), "w") as handle:
        handle.write("".join(line + "\n" for line in lines))


def run_figures(bench, folder, *options):
    result = subprocess.run([sys.executable, FIGURES, bench, folder, *options],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and not line.startswith("error:"):
            figures[name] = float(value)
    return result, figures


class MeasureCase(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="measure_")
        self.reported = False

    def tearDown(self):
        shutil.rmtree(self.folder)
        if self.reported:
            sys.stderr.write("\n")

    def report(self, message):
        sys.stderr.write(f"\n    {message}")
        sys.stderr.flush()
        self.reported = True

    def figures(self, bench, *options):
        result, figures = run_figures(bench, self.folder, *options)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertTrue(figures, "no figures printed")
        self.assertEqual(len(figures), len(result.stdout.splitlines()), result.stdout)
        return figures

    def fails(self, bench, *words, options=()):
        result, figures = run_figures(bench, self.folder, *options)
        lines = result.stdout.splitlines()
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(len(lines), 1, result.stdout)
        self.assertTrue(lines[0].startswith("error:"), lines[0])
        self.assertFalse(figures)
        for word in words:
            self.assertIn(word, lines[0])
        self.report(lines[0])
        return lines[0]

    def mixer_case(self, name, frf, flo, prf, gain_db, stop=4e-9, **shape):
        time = uneven_time(stop, seed=int(frf / 1e9 + prf * 7) % 1000)
        vectors = mixer_vectors(time, frf, flo, if_amplitude(gain_db, prf), **shape)
        write_raw(os.path.join(self.folder, name), vectors)
        return f"{name} frf={frf:g} flo={flo:g} prf={prf:g} plo=5"


class RawFileTest(MeasureCase):
    def test_binary_and_ascii_agree(self):
        """binary and ASCII raw files read alike, under either vector name"""
        time = uneven_time(0.5e-9)
        vectors = {"time": time, "v(ifl_p)": tone(time, 0.1, 2e9), "ifl_n": tone(time, 0.2, 29e9),
                   "i(vrfp)": tone(time, 1e-3, 58e9), "vrfn#branch": -tone(time, 1e-3, 58e9)}
        write_raw(os.path.join(self.folder, "b.raw"), vectors)
        write_raw(os.path.join(self.folder, "a.raw"), vectors, ascii=True)
        binary = rawfile.read(os.path.join(self.folder, "b.raw"))
        text = rawfile.read(os.path.join(self.folder, "a.raw"))

        self.report(f"{len(time)} points, largest difference {np.abs(binary.data - text.data).max():.1e}")
        np.testing.assert_allclose(text.data, binary.data, rtol=1e-14, atol=1e-30)
        for raw in (binary, text):
            check = np.testing.assert_array_equal if raw is binary else np.testing.assert_allclose
            check(raw.time, time)
            check(raw.voltage("ifl_p"), vectors["v(ifl_p)"])
            check(raw.voltage("IFL_N"), vectors["ifl_n"])
            check(raw.current("vrfp"), vectors["i(vrfp)"])
            check(raw.current("vrfn"), vectors["vrfn#branch"])

    def broken(self, change, *words, ascii=False):
        time = uneven_time(0.2e-9)
        vectors = {"time": time, "v(ifl_p)": tone(time, 0.1, 2e9), "v(ifl_n)": tone(time, 0.1, 2e9)}
        path = os.path.join(self.folder, "broken.raw")
        write_raw(path, vectors, ascii=ascii)
        with open(path, "rb") as handle:
            content = handle.read()
        with open(path, "wb") as handle:
            handle.write(change(content, vectors))

        with self.assertRaises(rawfile.RawError) as caught:
            rawfile.read(path)
        message = str(caught.exception)
        self.report(message.replace(self.folder + "/", ""))
        self.assertIn(path, message)
        for word in words:
            self.assertIn(word, message)

    def test_truncated(self):
        """a file cut in the data block is refused, binary or ASCII"""
        self.broken(lambda content, vectors: content[:len(content) - 1000], "truncated")
        self.broken(lambda content, vectors: content[:len(content) - 1000], "truncated", ascii=True)

    def test_garbled_header(self):
        """damaged counts, variable lists and flags are refused"""
        points = lambda vectors: f"No. Points: {len(vectors['time'])}".encode()
        self.broken(lambda content, vectors: content.replace(points(vectors), b"No. Points: 1e"), "No. Points")
        self.broken(lambda content, vectors: content.replace(points(vectors), b""), "no No. Points line")
        self.broken(lambda content, vectors: content.replace(b"No. Variables: 3", b"No. Variables: 4"),
                    "3 variables listed for No. Variables 4")
        self.broken(lambda content, vectors: content.replace(b"\t1\tv(ifl_p)", b"\t7\tv(ifl_p)"), "variable entry")
        self.broken(lambda content, vectors: content.replace(b"Flags: real", b"Flags: complex"), "complex")
        self.broken(lambda content, vectors: content.replace(b"Binary:", b"Binary"), "Binary:")

    def test_extra_data(self):
        """data beyond the declared points is refused"""
        self.broken(lambda content, vectors: content + bytes(24), "beyond")

    def test_bad_values(self):
        """non-finite values and a time axis that does not increase are refused"""
        def poison(content, vectors):
            data = np.column_stack(list(vectors.values()))
            data[100, 2] = np.nan
            return content[:len(content) - data.nbytes] + data.astype("<f8").tobytes()

        def stall(content, vectors):
            data = np.column_stack(list(vectors.values()))
            data[200, 0] = data[199, 0]
            return content[:len(content) - data.nbytes] + data.astype("<f8").tobytes()

        self.broken(poison, "non-finite", "v(ifl_n)", "point 100")
        self.broken(stall, "time does not increase", "point 200")

    def test_missing_vector(self):
        """a missing vector is named"""
        time = uneven_time(0.2e-9)
        path = os.path.join(self.folder, "one.raw")
        write_raw(path, {"time": time, "v(ifl_p)": tone(time, 0.1, 2e9)})
        with self.assertRaises(rawfile.RawError) as caught:
            rawfile.read(path).voltage("ifl_n")
        self.report(str(caught.exception).replace(self.folder + "/", ""))
        self.assertIn("no vector v(ifl_n)", str(caught.exception))


class ToneTest(MeasureCase):
    def test_phasor_on_uneven_steps(self):
        """a tone on an uneven time step reads within 0.01 dB and 0.1 degree"""
        time = uneven_time(4e-9, seed=5)
        for frequency in (1e9, 2e9, 7e9, 29e9, 58e9, 66e9):
            values = tone(time, 0.02, frequency, 0.7) + tone(time, 0.3, 27.5e9, 0.1) + 1.2
            value = tones.phasor(time, values, frequency, 2e-9, 4e-9)
            error_db = 20 * math.log10(abs(value) / 0.02)
            self.report(f"{frequency / 1e9:g} GHz: {error_db:+.5f} dB, {math.degrees(np.angle(value)):.4f} deg")
            self.assertLess(abs(error_db), 0.01)
            self.assertLess(abs(math.degrees(np.angle(value) - 0.7)), 0.1)

        # a plain average over the samples is biased by the uneven step
        values = tone(time, 0.02, 2e9, 0.7)
        inside = time >= 2e-9
        plain = 2 * np.mean(values[inside] * np.exp(-2j * np.pi * 2e9 * time[inside]))
        self.report(f"plain sample average: {20 * math.log10(abs(plain) / 0.02):+.4f} dB")
        self.assertGreater(abs(20 * math.log10(abs(plain) / 0.02)), 0.01)

    def test_phasor_window_edges(self):
        """the phasor reads only inside its window"""
        time = uneven_time(4e-9, seed=6)
        values = np.where(time < 2e-9, tone(time, 0.5, 2e9), tone(time, 0.1, 2e9))
        late = abs(tones.phasor(time, values, 2e9, 2e-9, 4e-9))
        early = abs(tones.phasor(time, values, 2e9, 0, 2e-9))
        self.report(f"early {early:.5f} V, late {late:.5f} V")
        self.assertAlmostEqual(late, 0.1, delta=1e-4)
        self.assertAlmostEqual(early, 0.5, delta=5e-4)
        with self.assertRaises(tones.ToneError):
            tones.phasor(time, values, 2e9, 3e-9, 5e-9)

    def test_whole_window(self):
        """the window holds whole periods of every tone on the 0.5 GHz grid"""
        cases = [((60e9, 29e9, 58e9, 2e9), 1e-9), ((57e9, 27.5e9, 55e9, 2e9), 2e-9),
                 ((63e9, 30.5e9, 61e9, 2e9), 2e-9), ((66e9, 32e9, 64e9, 2e9), 0.5e-9),
                 ((29e9, 58e9), 1 / 29e9)]
        for frequencies, expected in cases:
            window = tones.whole_window([("tone", frequency) for frequency in frequencies])
            self.report(f"{' '.join(f'{f / 1e9:g}' for f in frequencies)} GHz: {window * 1e9:.4f} ns")
            self.assertAlmostEqual(window / expected, 1, places=12)
        with self.assertRaises(tones.ToneError):
            tones.whole_window([("LO", 29.1e9)])


class MixTest(MeasureCase):
    def test_known_gain(self):
        """a synthetic IF record of known gain reads within 0.01 dB through figures.py mix"""
        for gain_db in (4.0, -7.0):
            write_records(self.folder, [self.mixer_case("rf60.raw", 60e9, 29e9, -30, gain_db)])
            figures = self.figures("mix")
            self.report(f"cg_db {figures['cg_db']:.4f} against {gain_db:.4f} dB")
            self.assertEqual(set(figures), {"cg_db"})
            self.assertAlmostEqual(figures["cg_db"], gain_db, delta=0.01)

    def test_common_mode_step(self):
        """an equal common-mode step and decay on both IF pins leaves the gain alone"""
        def step(time):
            return np.where(time > 0.5e-9, 0.3 * np.exp(-(time - 0.5e-9) / 1e-9), 0.0)

        write_records(self.folder, [self.mixer_case("clean.raw", 60e9, 29e9, -40, 3.0)])
        clean = self.figures("mix")["cg_db"]
        write_records(self.folder, [self.mixer_case("step.raw", 60e9, 29e9, -40, 3.0, common=step)])
        stepped = self.figures("mix")["cg_db"]
        self.report(f"cg_db {clean:.5f} clean, {stepped:.5f} with the step")
        self.assertAlmostEqual(stepped, clean, delta=0.001)
        self.assertAlmostEqual(stepped, 3.0, delta=0.01)

        # one pin alone would not pass the settle check
        raw = rawfile.read(os.path.join(self.folder, "step.raw"))
        halves = [abs(tones.phasor(raw.time, raw.voltage("ifl_p"), 2e9, start, start + 1e-9))
                  for start in (2e-9, 3e-9)]
        change = 20 * math.log10(halves[1] / halves[0])
        self.report(f"ifl_p alone changes by {change:+.3f} dB between windows")
        self.assertGreater(abs(change), 0.05)

    def test_bad_inputs(self):
        """missing or garbled inputs end with one error line"""
        record = self.mixer_case("rf60.raw", 60e9, 29e9, -30, 4.0)
        path = os.path.join(self.folder, "rf60.raw")
        with open(path, "rb") as handle:
            content = handle.read()

        self.fails("mix", "records.txt")

        write_records(self.folder, [record])
        with open(path, "wb") as handle:
            handle.write(content[:len(content) * 2 // 3])
        self.fails("mix", "rf60.raw", "truncated")

        with open(path, "wb") as handle:
            handle.write(content.replace(b"No. Variables: 3", b"No. Variables: three"))
        self.fails("mix", "rf60.raw", "No. Variables")

        time = uneven_time(4e-9)
        write_raw(path, {"time": time, "v(ifl_p)": tone(time, 0.1, 2e9)})
        self.fails("mix", "rf60.raw", "ifl_n")

        os.remove(path)
        self.fails("mix", "rf60.raw")

    def test_bad_records(self):
        """records.txt lines that are off the grid, incomplete or garbled are refused"""
        line = self.mixer_case("rf60.raw", 60e9, 29e9, -30, 4.0)
        cases = [(line.replace("flo=2.9e+10", "flo=29.1e9"), "grid"),
                 (line.replace(" prf=-30", ""), "frf and prf"),
                 (line.replace("plo=5", "plo=five"), "plo=five"),
                 (line + " gain=4", "gain=4"),
                 (line.replace("frf=6e+10", "frf=58e9"), "IF 0 GHz")]
        for text, word in cases:
            write_records(self.folder, [text])
            self.fails("mix", word)
        write_records(self.folder, [line, line])
        self.fails("mix", "one record")
        write_records(self.folder, [])
        self.fails("mix", "no records")
        write_records(self.folder, [line])
        self.fails("leakage", "LO only")
        self.fails("mix", options=["--settle", "nan"])
        self.fails("noise", "noise")


class SettleTest(MeasureCase):
    def test_whole_period_windows(self):
        """LO 27.5 GHz and RF 57 GHz: settled passes, drifting fails, 1 ns halves would mislead"""
        write_records(self.folder, [self.mixer_case("rf57.raw", 57e9, 27.5e9, -30, 2.0, stop=6e-9)])
        figures = self.figures("mix")
        self.report(f"settled record: cg_db {figures['cg_db']:.4f}")
        self.assertAlmostEqual(figures["cg_db"], 2.0, delta=0.01)

        # 1 ns halves hold 27.5 LO periods, so the LO leaks into the IF reading
        raw = rawfile.read(os.path.join(self.folder, "rf57.raw"))
        difference = raw.voltage("ifl_p") - raw.voltage("ifl_n")
        halves = [abs(tones.phasor(raw.time, difference, 2e9, start, start + 1e-9)) for start in (4e-9, 5e-9)]
        change = 20 * math.log10(halves[1] / halves[0])
        self.report(f"1 ns halves of the same record differ by {change:+.3f} dB")
        self.assertGreater(abs(change), 0.05)

        # drift of 0.03 dB passes and 0.07 dB fails between the 2 ns windows
        for drift_db, passes in ((0.03, True), (0.07, False), (-0.07, False)):
            ramp = (10 ** (drift_db / 20) - 1) / 2e-9
            write_records(self.folder, [self.mixer_case("rf57.raw", 57e9, 27.5e9, -30, 2.0, stop=6e-9, ramp=ramp)])
            if passes:
                gain = self.figures("mix")["cg_db"]
                expected = 2.0 + 20 * math.log10(1 - ramp * 1e-9)
                self.report(f"drift {drift_db:+.2f} dB passes, cg_db {gain:.4f} against {expected:.4f}")
                self.assertAlmostEqual(gain, expected, delta=0.003)
            else:
                self.fails("mix", "not settled", "rf57.raw")

    def test_record_length(self):
        """a record that ends before settle plus two windows is refused"""
        write_records(self.folder, [self.mixer_case("rf57.raw", 57e9, 27.5e9, -30, 2.0, stop=5.9e-9)])
        self.fails("mix", "6 ns is needed")
        figures = self.figures("mix", "--settle", "1.9e-9")
        self.report(f"with --settle 1.9e-9: cg_db {figures['cg_db']:.4f}")
        self.assertAlmostEqual(figures["cg_db"], 2.0, delta=0.01)

        write_records(self.folder, [self.mixer_case("rf60.raw", 60e9, 29e9, -30, 2.0, stop=3.9e-9)])
        self.fails("mix", "4 ns is needed")


def compression_law(prf, p1db, small_gain):
    """Third-order law with its 1 dB point at p1db, relative to zero drive."""
    k = (1 - 10 ** (-1 / 20)) / 10 ** (p1db / 10)
    return small_gain + 20 * np.log10(1 - k * 10 ** (np.asarray(prf) / 10))


class WorstTest(MeasureCase):
    def both_orders(self, lines):
        for order in ("ascending", "descending"):
            write_records(self.folder, lines if order == "ascending" else lines[::-1])
            yield order

    def test_compression(self):
        """two unequal compression curves, each in both orders of prf"""
        sweep = [-40, -30, -20, -18, -16, -14, -12, -10, -8, -6]
        for p1db, small_gain in ((-15.0, 4.0), (-11.0, 2.5)):
            gains = compression_law(sweep, p1db, small_gain)
            lines = [self.mixer_case(f"c{index}.raw", 60e9, 29e9, prf, gain)
                     for index, (prf, gain) in enumerate(zip(sweep, gains))]

            # expect the straight line in dB between the bracketing records
            drop = gains[0] - gains
            high = int(np.argmax(drop >= 1))
            expected = sweep[high - 1] + ((1 - drop[high - 1]) * (sweep[high] - sweep[high - 1])
                                          / (drop[high] - drop[high - 1]))

            for order in self.both_orders(lines):
                figures = self.figures("compression")
                self.report(f"law {p1db:g} dBm, {order}: ip1db_dbm {figures['ip1db_dbm']:.3f} against "
                            f"{expected:.3f}, cg_ref_db {figures['cg_ref_db']:.3f}")
                self.assertAlmostEqual(figures["ip1db_dbm"], expected, delta=0.01)
                self.assertAlmostEqual(figures["ip1db_dbm"], p1db, delta=0.2)
                self.assertAlmostEqual(figures["cg_ref_db"], gains[0], delta=0.01)

        # no -40 dBm record, then no crossing
        write_records(self.folder, lines[1:])
        self.fails("compression", "-40")
        write_records(self.folder, lines[:6])
        self.fails("compression", "within 1 dB")

    def test_lowest_gain(self):
        """the lowest gain over RF frequency, in both orders"""
        plan = [(57e9, 27.5e9, 3.1), (60e9, 29e9, 4.0), (63e9, 30.5e9, 2.2), (66e9, 32e9, 3.5)]
        lines = [self.mixer_case(f"rf{frf / 1e9:g}.raw", frf, flo, -30, gain, stop=6e-9)
                 for frf, flo, gain in plan]
        for order in self.both_orders(lines):
            figures = self.figures("gain")
            self.report(f"{order}: " + ", ".join(f"{name} {value:.3f}" for name, value in figures.items()))
            self.assertAlmostEqual(figures["cg_min_db"], 2.2, delta=0.01)
            for frf, flo, gain in plan:
                self.assertAlmostEqual(figures[f"cg_{frf / 1e9:g}_db"], gain, delta=0.01)

    def test_if_response(self):
        """droop, peaking and lowest gain against IF 2 GHz, in both orders"""
        plan = {1: 4.3, 2: 4.0, 3: 3.9, 4: 4.6, 5: 4.2, 6: 2.9, 7: 3.4}
        lines = [self.mixer_case(f"if{f_if}.raw", 58e9 + f_if * 1e9, 29e9, -30, gain)
                 for f_if, gain in plan.items()]
        for order in self.both_orders(lines):
            figures = self.figures("ifresp")
            self.report(f"{order}: droop_db {figures['droop_db']:.3f}, peaking_db {figures['peaking_db']:.3f}, "
                        f"cg_min_db {figures['cg_min_db']:.3f}")
            self.assertAlmostEqual(figures["droop_db"], 1.1, delta=0.01)
            self.assertAlmostEqual(figures["peaking_db"], 0.6, delta=0.01)
            self.assertAlmostEqual(figures["cg_min_db"], 2.9, delta=0.01)
            for f_if, gain in plan.items():
                self.assertAlmostEqual(figures[f"cg_if{f_if}_db"], gain, delta=0.01)

        # take the lowest gain at the low edge, below zero, in both orders
        low_edge = {1: -0.8, 2: 1.2, 3: 0.9, 4: 1.0, 5: 0.6, 6: 0.1, 7: -0.3}
        lines_low = [self.mixer_case(f"if{f_if}.raw", 58e9 + f_if * 1e9, 29e9, -30, gain)
                     for f_if, gain in low_edge.items()]
        for order in self.both_orders(lines_low):
            figures = self.figures("ifresp")
            self.report(f"low edge, {order}: cg_min_db {figures['cg_min_db']:.3f}")
            self.assertAlmostEqual(figures["cg_min_db"], -0.8, delta=0.01)
            self.assertAlmostEqual(figures["droop_db"], 2.0, delta=0.01)

        write_records(self.folder, [line for line in lines if not line.startswith("if2.raw")])
        self.fails("ifresp", "IF 2 GHz")


class LeakageTest(MeasureCase):
    def leakage_case(self, sign=1.0, name="lo29.raw"):
        """Differential 1 uW at 2LO flows out of the pins into 80+45j ohm, beside a larger common mode."""
        flo, power = 29e9, 1e-6
        load = 80 + 45j
        voltage = math.sqrt(2 * power * abs(load) ** 2 / load.real) * np.exp(0.4j)
        current = -voltage / load
        common_voltage, common_current = 0.2, -0.2 / 30

        time = uneven_time(4e-9, seed=3)
        spin = np.exp(2j * np.pi * 2 * flo * time)
        lo = tone(time, 0.03, flo, 0.5)
        vectors = {"time": time,
                   "rf_p": 2.2 + ((common_voltage + voltage / 2) * spin).real + lo,
                   "rf_n": 2.2 + ((common_voltage - voltage / 2) * spin).real - lo,
                   "vrfp#branch": sign * (((common_current + current) * spin).real + lo / 100),
                   "vrfn#branch": sign * (((common_current - current) * spin).real - lo / 100)}
        write_raw(os.path.join(self.folder, name), vectors)
        write_records(self.folder, [f"{name} flo=29e9 plo=5"])

    def test_known_power(self):
        """a known differential 2LO power out of the pins reads within 0.01 dB"""
        self.leakage_case()
        figures = self.figures("leakage")
        self.report(f"lo2_dbm {figures['lo2_dbm']:.4f} against -30, "
                    f"lo2_rel_db {figures['lo2_rel_db']:.4f} against -35")
        self.assertAlmostEqual(figures["lo2_dbm"], -30, delta=0.01)
        self.assertAlmostEqual(figures["lo2_rel_db"], -35, delta=0.01)

    def test_reversed_current(self):
        """the same record with the current sign reversed fails"""
        self.leakage_case(sign=-1.0)
        self.fails("leakage", "not positive", "lo29.raw")


class RecordsTest(MeasureCase):
    leakage_case = LeakageTest.leakage_case

    def test_each_record(self):
        """gain and 2LO records in one folder read each under its own name, in either order"""
        self.leakage_case(name="lo2.raw")
        lines = [self.mixer_case("fit58.raw", 58e9, 28e9, -30, 4.0), "lo2.raw flo=29e9 plo=5",
                 self.mixer_case("comp62.raw", 62e9, 30e9, -14, 2.5)]
        for order in (lines, lines[::-1]):
            write_records(self.folder, order)
            figures = self.figures("records")
            self.report(", ".join(f"{name} {value:.4f}" for name, value in sorted(figures.items())))
            self.assertEqual(set(figures), {"fit58.cg_db", "comp62.cg_db", "lo2.lo2_rel_db"})
            self.assertAlmostEqual(figures["fit58.cg_db"], 4.0, delta=0.01)
            self.assertAlmostEqual(figures["comp62.cg_db"], 2.5, delta=0.01)
            self.assertAlmostEqual(figures["lo2.lo2_rel_db"], -35, delta=0.01)

    def test_shared_name(self):
        """two records under one name fail"""
        self.leakage_case(name="lo2.raw")
        write_records(self.folder, [self.mixer_case("lo2.raw", 58e9, 28e9, -30, 4.0), "lo2.raw flo=29e9 plo=5"])
        self.fails("records", "unique")


class NoiseTest(MeasureCase):
    BOLTZMANN = 1.380649e-23

    def noise_case(self, f_if=2e9, f_rf=60e9, collectors=4.0, load=30.0):
        """Gain 3 dB and direct IF noise 5 kT G at 300 K. With the RF noise factor 4 at the collectors
        F = 5 + 2 x 4 = 13, and the factor 30 at the IF load must not enter it."""
        record = self.mixer_case("mix.raw", 60e9, 29e9, -30, 3.0)
        write_records(self.folder, [record])
        thermal = self.BOLTZMANN * 300.0
        gain = 10 ** 0.3
        write_raw(os.path.join(self.folder, "noise_if.raw"),
                  {"frequency": np.array([f_if]), "onoise_spectrum": np.array([math.sqrt(100 * 5 * gain * thermal)])})
        for name, factor in (("noise_rf_collectors.raw", collectors), ("noise_rf_load.raw", load)):
            write_raw(os.path.join(self.folder, name),
                      {"frequency": np.array([f_rf]), "inoise_spectrum": np.array([math.sqrt(4 * factor * thermal * 50)])})

    def test_known_noise(self):
        """known densities and gain give the SSB noise figure within 0.05 dB"""
        self.noise_case()
        figures = self.figures("noise", "--temp", "26.85")
        expected = 10 * math.log10(13)
        self.report(f"nf_ssb_db {figures['nf_ssb_db']:.4f} against {expected:.4f}, nf_rf_db {figures['nf_rf_db']:.4f} "
                    f"against 6.0206, nf_rf_load_db {figures['nf_rf_load_db']:.4f} against 14.7712")
        self.assertAlmostEqual(figures["nf_ssb_db"], expected, delta=0.05)
        self.assertAlmostEqual(figures["nf_rf_db"], 10 * math.log10(4), delta=0.01)
        self.assertAlmostEqual(figures["nf_rf_load_db"], 10 * math.log10(30), delta=0.01)

    def test_rf_band_from_collectors(self):
        """only the collector-referred RF noise enters, whatever the IF load's, and swapped files fail"""
        for load in (4.0, 30.0, 300.0):
            self.noise_case(load=load)
            figures = self.figures("noise", "--temp", "26.85")
            self.report(f"IF load factor {load:g}: nf_ssb_db {figures['nf_ssb_db']:.4f}")
            self.assertAlmostEqual(figures["nf_ssb_db"], 10 * math.log10(13), delta=0.05)
        self.noise_case(collectors=30.0, load=4.0)
        self.fails("noise", "swapped", options=("--temp", "26.85"))

    def test_bad_noise_inputs(self):
        """noise at the wrong frequency, a missing file or no temperature fails"""
        self.noise_case(f_rf=58e9)
        self.fails("noise", "not at the record", options=("--temp", "26.85"))
        for name in ("noise_if.raw", "noise_rf_collectors.raw", "noise_rf_load.raw"):
            self.noise_case()
            os.remove(os.path.join(self.folder, name))
            self.fails("noise", name, options=("--temp", "26.85"))
        self.noise_case()
        environment = os.environ.pop("SIGNOFF_TEMP", None)
        try:
            self.fails("noise", "temperature")
        finally:
            if environment is not None:
                os.environ["SIGNOFF_TEMP"] = environment


class NgspiceTest(MeasureCase):
    def test_ngspice_raw(self):
        """a raw file that ngspice writes reads as its sources say"""
        shutil.copy(SINES_DECK, self.folder)
        result = subprocess.run(["ngspice", "-b", os.path.basename(SINES_DECK)], cwd=self.folder,
                                capture_output=True, text=True, timeout=300)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)

        binary = rawfile.read(os.path.join(self.folder, "sines.raw"))
        text = rawfile.read(os.path.join(self.folder, "sines_ascii.raw"))
        steps = np.diff(binary.time)
        self.report(f"{len(binary.time)} points, steps {steps.min() * 1e12:.4f} to {steps.max() * 1e12:.4f} ps")
        self.assertEqual(binary.names, ["time", "v(ifl_p)", "v(ifl_n)", "i(vprobe)"])
        self.assertAlmostEqual(binary.time[-1], 4e-9, delta=1e-18)
        self.assertLess(steps.min(), 0.1e-12)
        np.testing.assert_allclose(text.data, binary.data, rtol=1e-12, atol=1e-15)

        # each pin carries a third of each source, and SIN starts at -90 degrees
        time = binary.time
        difference = binary.voltage("ifl_p") - binary.voltage("ifl_n")
        checks = [("ifl_p - ifl_n at 2 GHz", tones.phasor(time, difference, 2e9, 2e-9, 4e-9), 0.03, -60),
                  ("ifl_p at 29 GHz", tones.phasor(time, binary.voltage("ifl_p"), 29e9, 2e-9, 4e-9), 0.03, -90),
                  ("probe at 29 GHz", tones.phasor(time, binary.current("vprobe"), 29e9, 2e-9, 4e-9), 0.03 / 50, -90)]
        for label, value, amplitude, degrees in checks:
            error_db = 20 * math.log10(abs(value) / amplitude)
            self.report(f"{label}: {error_db:+.5f} dB, {math.degrees(np.angle(value)):.3f} deg")
            self.assertLess(abs(error_db), 0.01)
            self.assertLess(abs(math.degrees(np.angle(value)) - degrees), 0.1)

        # 30 mV across 100 ohm against -30 dBm
        write_records(self.folder, ["sines.raw frf=60e9 flo=29e9 prf=-30 plo=5"])
        expected = 10 * math.log10(0.03 ** 2 / 200 / 1e-6)
        figures = self.figures("mix")
        self.report(f"cg_db {figures['cg_db']:.4f} against {expected:.4f}")
        self.assertAlmostEqual(figures["cg_db"], expected, delta=0.01)


if __name__ == "__main__":
    unittest.main(verbose=2)
