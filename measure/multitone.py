#!/usr/bin/env python3
# Multi-tone IF response

import argparse
import math
import os
import sys

import figures
import rawfile
import tones

# The lines sit 0.25 GHz apart, so every window must hold 4 ns. figures.py reads both constants
# from tones when it runs, so setting them here is enough. Run this module as its own command,
# because the change holds for everything else in the process.
tones.GRID = 0.25e9
tones.FIGURE_WINDOW = 4e-9

# A product 40 dB below a line moves that line by 0.09 dB at most.
IM_MARGIN_DB = 40.0
FREE_BIN_TOP = 12e9


def tone_records(folder):
    records = figures.read_records(folder)
    for record in records:
        if "frf" not in record:
            raise figures.MeasureError(f"{record['name']}: every tone needs frf and prf")
    for key in ("name", "flo", "plo", "prf"):
        figures.same(records, key, key)
    figures.unique(records, "frf", "frf")
    return records


def measure_lines(records, settle):
    """Gain of each line in dB, or the MeasureError that refused it, and the free-bin margin."""
    flo = records[0]["flo"]
    lines = [record["frf"] - 2 * flo for record in records]
    for f_if in lines:
        if f_if <= 0:
            raise figures.MeasureError(f"IF {f_if / 1e9:g} GHz is not positive")

    raw = rawfile.read(records[0]["path"])
    time = raw.time
    difference = raw.voltage("ifl_p") - raw.voltage("ifl_n")

    def power_at(frequency):
        def measure(start, stop):
            return abs(tones.phasor(time, difference, frequency, start, stop)) ** 2 / (2 * figures.IF_LOAD)
        return measure

    # settle and read each line
    tone_list = [("LO", flo), ("2LO", 2 * flo)]
    tone_list += [("RF", record["frf"]) for record in records]
    tone_list += [("IF", f_if) for f_if in lines]
    gains, powers = {}, {}
    for record, f_if in zip(records, lines):
        label = f"IF power at {f_if / 1e9:g} GHz"
        try:
            power = figures.settled_value(record, raw, tone_list, label, power_at(f_if), settle)
        except figures.MeasureError as error:
            gains[f_if] = error
            continue
        powers[f_if] = power
        gains[f_if] = 10 * math.log10(power / figures.watts(record["prf"]))

    # find the strongest bin that holds no line
    end = time[-1]
    start = end - tones.FIGURE_WINDOW
    strongest, where = 0.0, None
    for index in range(1, int(round(FREE_BIN_TOP / tones.GRID)) + 1):
        frequency = index * tones.GRID
        if any(abs(frequency - f_if) < 1 for f_if in lines):
            continue
        power = power_at(frequency)(start, end)
        if power > strongest:
            strongest, where = power, frequency

    margin = None
    if powers:
        weakest = min(powers.values())
        margin = 10 * math.log10(weakest / strongest) if strongest > 0 else math.inf
    return gains, margin, where


def main(arguments):
    parser = figures.Parser(prog="multitone.py")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--settle", type=float, default=2e-9)
    options = parser.parse_args(arguments)
    if options.folder is None:
        raise figures.MeasureError("no run folder given and SIGNOFF_DIR is not set")
    if not options.settle >= 0:
        raise figures.MeasureError(f"--settle {options.settle:g} is not a time")

    records = tone_records(options.folder)
    gains, margin, where = measure_lines(records, options.settle)

    # A line is withheld when the free bins come too close, because it may carry as much.
    errors = []
    crowded = margin is not None and margin < IM_MARGIN_DB
    if margin is not None:
        print(f"im_margin_db = {margin:.4f}")
    if where is not None:
        print(f"im_bin_ghz = {where / 1e9:.4f}")
    if crowded:
        errors.append(f"the strongest free bin ({where / 1e9:g} GHz) is {margin:.1f} dB below "
                      f"the weakest line, {IM_MARGIN_DB:g} dB is needed")
    for f_if, gain in sorted(gains.items()):
        if isinstance(gain, Exception):
            errors.append(f"IF {f_if / 1e9:g} GHz: {gain}")
        elif not crowded:
            print(f"cg_if{figures.ghz_label(f_if)}_db = {gain:.4f}")

    for error in errors:
        print(f"error: {error}")
    return 1 if errors else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (figures.MeasureError, rawfile.RawError, tones.ToneError) as error:
        print(f"error: {error}")
        sys.exit(1)
    except Exception as error:
        print(f"error: {type(error).__name__}: {error}")
        sys.exit(1)
