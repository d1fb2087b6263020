#!/usr/bin/env python3
# Mixer figures from transient records

import argparse
import math
import os
import sys

import numpy as np

import rawfile
import tones

IF_LOAD = 100.0
KEYS = ("frf", "flo", "prf", "plo")
BENCHES = ("mix", "gain", "compression", "ifresp", "leakage", "noise", "records")
BOLTZMANN = 1.380649e-23
RF_SOURCE = 50.0


class MeasureError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MeasureError(message)


def watts(dbm):
    return 1e-3 * 10 ** (dbm / 10)


def ghz_label(frequency):
    return f"{frequency / 1e9:g}".replace(".", "p")


def read_records(folder):
    path = os.path.join(folder, "records.txt")
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error.strerror})") from None

    records = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        where = f"{path} line {number}"

        # parse key=value pairs
        record = {"name": fields[0], "path": os.path.join(folder, fields[0])}
        for pair in fields[1:]:
            key, equals, text = pair.partition("=")
            if not equals or key not in KEYS or key in record:
                raise MeasureError(f"{where}: unexpected field '{pair}'")
            try:
                record[key] = float(text)
            except ValueError:
                raise MeasureError(f"{where}: '{pair}' is not a number") from None
            if not math.isfinite(record[key]):
                raise MeasureError(f"{where}: '{pair}' is not finite")

        # check required keys
        for key in ("flo", "plo"):
            if key not in record:
                raise MeasureError(f"{where}: no {key}")
        if ("frf" in record) != ("prf" in record):
            raise MeasureError(f"{where}: frf and prf must be given together")
        records.append(record)

    if not records:
        raise MeasureError(f"{path}: no records")
    return records


def settled_value(record, raw, tone_list, label, measure, settle):
    """Value of measure(start, stop) over the figure window, once the settle check passes."""
    try:
        return checked_value(record, raw, tone_list, label, measure, settle)
    except tones.ToneError as error:
        raise MeasureError(f"{record['name']}: {error}") from None


def checked_value(record, raw, tone_list, label, measure, settle):
    end = raw.time[-1]
    window = tones.whole_window(tone_list)
    needed = settle + max(2 * window, tones.FIGURE_WINDOW)
    if end < needed - tones.TIME_TOLERANCE:
        raise MeasureError(f"{record['name']}: record ends at {end * 1e9:g} ns, "
                           f"{needed * 1e9:g} ns is needed after {settle * 1e9:g} ns of settling")

    # compare the last two whole-period windows
    early = measure(end - 2 * window, end - window)
    late = measure(end - window, end)
    if early <= 0 or late <= 0:
        raise MeasureError(f"{record['name']}: {label} is not positive in the settle windows")
    change = 10 * math.log10(late / early)
    if abs(change) > tones.SETTLE_LIMIT_DB:
        raise MeasureError(f"{record['name']}: {label} changes by {change:+.3f} dB between the last "
                           f"two {window * 1e9:.4g} ns windows, not settled")

    value = measure(end - tones.FIGURE_WINDOW, end)
    if value <= 0:
        raise MeasureError(f"{record['name']}: {label} is not positive")
    return value


def conversion_gain(record, settle):
    if "frf" not in record:
        raise MeasureError(f"{record['name']}: a mixing record needs frf and prf")
    frf, flo = record["frf"], record["flo"]
    f_if = frf - 2 * flo
    if f_if <= 0:
        raise MeasureError(f"{record['name']}: IF {f_if / 1e9:g} GHz is not positive")

    raw = rawfile.read(record["path"])
    time = raw.time
    difference = raw.voltage("ifl_p") - raw.voltage("ifl_n")

    def if_power(start, stop):
        return abs(tones.phasor(time, difference, f_if, start, stop)) ** 2 / (2 * IF_LOAD)

    tone_list = [("RF", frf), ("LO", flo), ("2LO", 2 * flo), ("IF", f_if)]
    power = settled_value(record, raw, tone_list, "IF power", if_power, settle)
    return 10 * math.log10(power / watts(record["prf"]))


def leakage_power(record, settle):
    if "frf" in record:
        raise MeasureError(f"{record['name']}: the leakage record must be LO only")
    flo = record["flo"]

    raw = rawfile.read(record["path"])
    time = raw.time
    voltage = raw.voltage("rf_p") - raw.voltage("rf_n")
    current = (raw.current("vrfp") - raw.current("vrfn")) / 2

    # the probe currents flow into the pins, so the power out carries a minus sign
    def outgoing(start, stop):
        v = tones.phasor(time, voltage, 2 * flo, start, stop)
        i = tones.phasor(time, current, 2 * flo, start, stop)
        return -0.5 * (v * np.conj(i)).real

    tone_list = [("LO", flo), ("2LO", 2 * flo)]
    return settled_value(record, raw, tone_list, "2LO power out of the RF pins", outgoing, settle)


def unique(records, key, what):
    values = [record[key] for record in records]
    if len(set(values)) != len(values):
        raise MeasureError(f"two records share {what}")


def same(records, key, what):
    if len({record[key] for record in records}) != 1:
        raise MeasureError(f"the records do not share {what}")


def compression(records, gains):
    same(records, "frf", "frf")
    same(records, "flo", "flo")
    unique(records, "prf", "prf")
    sweep = sorted(zip((record["prf"] for record in records), gains))

    # find the reference record
    reference = [index for index, (prf, _) in enumerate(sweep) if abs(prf + 40) < 1e-9]
    if not reference:
        raise MeasureError("no record at prf -40 dBm")
    start = reference[0]
    cg_ref = sweep[start][1]

    # interpolate the first 1 dB drop above the reference
    for (low_prf, low_gain), (high_prf, high_gain) in zip(sweep[start:], sweep[start + 1:]):
        low_drop, high_drop = cg_ref - low_gain, cg_ref - high_gain
        if high_drop >= 1:
            ip1db = low_prf + (1 - low_drop) * (high_prf - low_prf) / (high_drop - low_drop)
            return {"ip1db_dbm": ip1db, "cg_ref_db": cg_ref}
    raise MeasureError(f"gain stays within 1 dB of {cg_ref:.3f} dB up to prf {sweep[-1][0]:g} dBm")


def gain_sweep(records, gains):
    unique(records, "frf", "frf")
    figures = {"cg_min_db": min(gains)}
    for frf, gain in sorted(zip((record["frf"] for record in records), gains)):
        figures[f"cg_{ghz_label(frf)}_db"] = gain
    return figures


def if_response(records, gains):
    same(records, "flo", "flo")
    unique(records, "frf", "frf")
    by_if = {record["frf"] - 2 * record["flo"]: gain for record, gain in zip(records, gains)}
    reference = [gain for f_if, gain in by_if.items() if abs(f_if - 2e9) < 1]
    if not reference:
        raise MeasureError("no record at IF 2 GHz")
    g2 = reference[0]

    figures = {"droop_db": max(g2 - gain for gain in by_if.values()),
               "peaking_db": max(gain - g2 for gain in by_if.values()),
               "cg_min_db": min(by_if.values())}
    for f_if, gain in sorted(by_if.items()):
        figures[f"cg_if{ghz_label(f_if)}_db"] = gain
    return figures


def spectrum_value(folder, name, vector):
    raw = rawfile.read(os.path.join(folder, name), scale="frequency")
    values = raw.column(vector)
    if len(values) != 1:
        raise MeasureError(f"{name}: {vector} holds {len(values)} points, one is expected")
    return raw.data[0, 0], values[0]


def noise_estimate(folder, record, settle, kelvin):
    """SSB noise figure from the average-bias noise densities and the conversion gain."""
    gain = 10 ** (conversion_gain(record, settle) / 10)
    f_if, onoise = spectrum_value(folder, "noise_if.raw", "onoise_spectrum")
    f_rf, inoise = spectrum_value(folder, "noise_rf_collectors.raw", "inoise_spectrum")
    f_load, inoise_load = spectrum_value(folder, "noise_rf_load.raw", "inoise_spectrum")
    if abs(f_if - (record["frf"] - 2 * record["flo"])) > 1 or abs(f_rf - record["frf"]) > 1 \
            or abs(f_load - record["frf"]) > 1:
        raise MeasureError(f"noise taken at {f_if / 1e9:g}, {f_rf / 1e9:g} and {f_load / 1e9:g} GHz, "
                           "not at the record's IF and RF")

    # check the order of the two RF referrals
    # Every source that reaches the collectors also reaches the IF load through the buffer, which
    # adds its own noise and that of the loads, so a larger collector-referred density means that
    # the two files are swapped.
    if inoise > inoise_load * 1.01:
        raise MeasureError(f"RF noise referred from the collectors ({inoise:.4g} V/rtHz) exceeds that from "
                           f"the IF load ({inoise_load:.4g} V/rtHz), the two are swapped")

    # Noise reaching the IF load directly, plus the RF and image bands converted with the same gain.
    # The RF bands count only what reaches the RF-pair collectors, since the IF buffer's and the
    # loads' own noise at 60 GHz never converts to the IF.
    thermal = BOLTZMANN * kelvin
    direct = onoise ** 2 / IF_LOAD
    factor_rf = inoise ** 2 / (4 * thermal * RF_SOURCE)
    factor_load = inoise_load ** 2 / (4 * thermal * RF_SOURCE)
    factor = direct / (gain * thermal) + 2 * factor_rf
    return {"nf_ssb_db": 10 * math.log10(factor), "nf_rf_db": 10 * math.log10(factor_rf),
            "nf_rf_load_db": 10 * math.log10(factor_load),
            "if_noise_dbm_hz": 10 * math.log10(direct / 1e-3)}


def record_figures(records, settle):
    """Each record's own figure, named by its file: the conversion gain, or the 2LO level of an LO-only record."""
    figures = {}
    for record in records:
        stem = os.path.splitext(record["name"])[0]
        if not stem.isidentifier() or f"{stem}.cg_db" in figures or f"{stem}.lo2_rel_db" in figures:
            raise MeasureError(f"{record['name']}: the record needs a unique plain name")
        if "frf" in record:
            figures[f"{stem}.cg_db"] = conversion_gain(record, settle)
        else:
            lo2_dbm = 10 * math.log10(leakage_power(record, settle) / 1e-3)
            figures[f"{stem}.lo2_rel_db"] = lo2_dbm - record["plo"]
    return figures


def figures_for(bench, folder, settle, kelvin=None):
    records = read_records(folder)
    if bench in ("mix", "leakage", "noise") and len(records) != 1:
        raise MeasureError(f"{bench} takes one record, not {len(records)}")

    if bench == "leakage":
        power = leakage_power(records[0], settle)
        lo2_dbm = 10 * math.log10(power / 1e-3)
        return {"lo2_rel_db": lo2_dbm - records[0]["plo"], "lo2_dbm": lo2_dbm}

    if bench == "noise":
        if kelvin is None:
            raise MeasureError("noise needs the temperature: give --temp or set SIGNOFF_TEMP")
        return noise_estimate(folder, records[0], settle, kelvin)

    if bench == "records":
        return record_figures(records, settle)

    gains = [conversion_gain(record, settle) for record in records]
    if bench == "mix":
        return {"cg_db": gains[0]}
    if bench == "gain":
        return gain_sweep(records, gains)
    if bench == "compression":
        return compression(records, gains)
    return if_response(records, gains)


def main(arguments):
    parser = Parser(prog="figures.py")
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--settle", type=float, default=2e-9)
    parser.add_argument("--temp", type=float, default=os.environ.get("SIGNOFF_TEMP"), help="Celsius, for noise")
    options = parser.parse_args(arguments)
    if options.folder is None:
        raise MeasureError("no run folder given and SIGNOFF_DIR is not set")
    if not options.settle >= 0:
        raise MeasureError(f"--settle {options.settle:g} is not a time")

    kelvin = None if options.temp is None else float(options.temp) + 273.15
    for name, value in figures_for(options.bench, options.folder, options.settle, kelvin).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (MeasureError, rawfile.RawError, tones.ToneError) as error:
        print(f"error: {error}")
        sys.exit(1)
    except Exception as error:
        print(f"error: {type(error).__name__}: {error}")
        sys.exit(1)
