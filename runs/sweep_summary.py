#!/usr/bin/env python3
# Sweep summary

import argparse
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))

import figures

SWEEPS = (("lo", "lo_sweep.csv"), ("if", "if_sweep.csv"), ("rf", "rf_sweep.csv"),
          ("compression", "compression_sweep.csv"))


def read_record(path):
    """The run record beside a sweep file, as (key, value) pairs in their order."""
    pairs = []
    with open(path) as handle:
        for line in handle.read().splitlines():
            key, colon, value = line.partition(": ")
            if colon:
                pairs.append((key, value))
    return pairs


def record_value(record, key):
    values = [value for name, value in record if name == key]
    return values[0] if values else "not recorded"


def read_sweep(path):
    rows, columns = [], None
    with open(path) as handle:
        for line in handle.read().splitlines():
            fields = line.split(",")
            if columns is None:
                columns = fields
                continue
            if len(fields) != len(columns):
                raise SystemExit(f"error: {path}: row '{line}' has {len(fields)} fields, not {len(columns)}")
            row = dict(zip(columns, fields))
            for key in ("frf_ghz", "flo_ghz", "prf_dbm", "plo_dbm", "if_ghz", "tones"):
                row[key] = float(row[key])
            row["cg_db"] = float(row["cg_db"]) if row["status"] == "ok" else None
            rows.append(row)
    if columns is None:
        raise SystemExit(f"error: {path}: empty")
    return rows


def good(rows, corner, **match):
    chosen = [row for row in rows if row["corner"] == corner and row["cg_db"] is not None]
    return [row for row in chosen if all(row[key] == value for key, value in match.items())]


def as_record(row):
    return {"name": row["corner"], "frf": row["frf_ghz"] * 1e9, "flo": row["flo_ghz"] * 1e9,
            "prf": row["prf_dbm"], "plo": row["plo_dbm"]}


def gain_at(rows, key, value):
    found = [row["cg_db"] for row in rows if abs(row[key] - value) < 1e-9]
    return f"{found[0]:.2f} dB" if found else "failed"


def least_lo_power(points, floor_db):
    """Lowest LO power from which every point up to the top of the sweep gives at least floor_db.

    A failed point ends the search, because nothing is known of the gain there.
    """
    points = sorted(points, key=lambda row: row["plo_dbm"])
    least = None
    for row in reversed(points):
        if row["cg_db"] is None:
            if least is None:
                return f"none, the point at {row['plo_dbm']:+g} dBm failed"
            return f"{least['plo_dbm']:+g} dBm (the point at {row['plo_dbm']:+g} dBm failed)"
        if row["cg_db"] < floor_db:
            break
        least = row
    if least is None:
        return "none in the sweep"
    if least is points[0]:
        return f"{least['plo_dbm']:+g} dBm or less"
    return f"{least['plo_dbm']:+g} dBm"


# gain floors of the least LO power: the specification's 0 dB and the margin rows' 1.5 dB
FLOORS_DB = (0, 1.5)


def lo_figures(rows, corner):
    figures = {}
    tones = sorted(set((row["frf_ghz"], row["if_ghz"]) for row in rows if row["corner"] == corner))
    for f_rf, f_if in tones:
        where = f"RF {f_rf:g} GHz, IF {f_if:g} GHz"
        every = [row for row in rows if row["corner"] == corner
                 and row["frf_ghz"] == f_rf and row["if_ghz"] == f_if]
        points = [row for row in every if row["cg_db"] is not None]
        if points:
            peak = max(points, key=lambda row: row["cg_db"])
            at = f"LO {peak['plo_dbm']:+g} dBm"
            if peak["plo_dbm"] == max(row["plo_dbm"] for row in every):
                at += ", the top of the sweep"
            peak_text = f"{peak['cg_db']:.2f} dB at {at}"
        else:
            peak_text = "failed"
        figures.update({
            f"Gain at LO -2 dBm, {where}": gain_at(points, "plo_dbm", -2),
            f"Gain at LO +3 dBm, {where}": gain_at(points, "plo_dbm", 3),
            f"Gain at LO +5 dBm, {where}": gain_at(points, "plo_dbm", 5),
            f"Gain at LO +10 dBm, {where}": gain_at(points, "plo_dbm", 10),
            f"Peak gain, {where}": peak_text})
        for floor_db in FLOORS_DB:
            figures[f"Least LO power for {floor_db:g} dB, {where}"] = least_lo_power(every, floor_db)
    return figures


def if_figures(rows, corner):
    points = sorted(good(rows, corner, tones=13.0), key=lambda row: row["if_ghz"])
    band = [row for row in points if 1 - 1e-9 <= row["if_ghz"] <= 7 + 1e-9]
    if not band:
        return {}
    try:
        response = figures.if_response([as_record(row) for row in band], [row["cg_db"] for row in band])
    except figures.MeasureError as error:
        return {"Droop, IF 1 to 7 GHz": f"failed ({error})"}
    reference = [row["cg_db"] for row in points if abs(row["if_ghz"] - 2) < 1e-9][0]

    # interpolate where the gain first falls 3 dB below its IF 2 GHz value, going up from 2 GHz
    corner_point = "above 10 GHz"
    above = [row for row in points if row["if_ghz"] >= 2 - 1e-9]
    for low, high in zip(above, above[1:]):
        if reference - high["cg_db"] >= 3:
            drop = np.array([reference - low["cg_db"], reference - high["cg_db"]])
            frequency = np.interp(3, drop, [low["if_ghz"], high["if_ghz"]])
            corner_point = f"{frequency:.2f} GHz"
            break
    return {"Gain at IF 2 GHz": f"{reference:.2f} dB",
            "Gain at IF 0.5 GHz": gain_at(points, "if_ghz", 0.5),
            "Upper 3 dB point": corner_point,
            "Droop, IF 1 to 7 GHz": f"{response['droop_db']:.2f} dB",
            "Peaking, IF 1 to 7 GHz": f"{response['peaking_db']:.2f} dB"}


def rf_figures(rows, corner):
    points = good(rows, corner)
    if not points:
        return {}
    low = min(points, key=lambda row: row["cg_db"])
    high = max(points, key=lambda row: row["cg_db"])
    return {"Lowest gain, RF 57 to 66 GHz": f"{low['cg_db']:.2f} dB at {low['frf_ghz']:g} GHz",
            "Highest gain, RF 57 to 66 GHz": f"{high['cg_db']:.2f} dB at {high['frf_ghz']:g} GHz"}


def compression_figures(rows, corner):
    points = good(rows, corner)
    if not points:
        return {}
    try:
        result = figures.compression([as_record(row) for row in points], [row["cg_db"] for row in points])
    except figures.MeasureError as error:
        return {"IP1dB": f"failed ({error})"}
    return {"Gain at RF -40 dBm": f"{result['cg_ref_db']:.2f} dB",
            "IP1dB": f"{result['ip1db_dbm']:.1f} dBm"}


SUMMARIES = {"lo": lo_figures, "if": if_figures, "rf": rf_figures, "compression": compression_figures}


def main():
    parser = argparse.ArgumentParser(prog="sweep_summary.py")
    parser.add_argument("--results", default=os.path.join(ROOT, "results"))
    options = parser.parse_args()

    print("# Sweep summary\n")
    print("Written by `python3 runs/sweep_summary.py` from the files named below, after each sweep.")
    print("Every figure is taken on the extracted core.\n")
    for sweep, name in SWEEPS:
        path = os.path.join(options.results, name)
        print(f"## {name}\n")
        if not os.path.exists(path):
            print("Not run yet.\n")
            continue
        record = read_record(os.path.splitext(path)[0] + ".txt")
        rows = read_sweep(path)
        print(f"`{record_value(record, 'command')}` on commit {record_value(record, 'commit')}, "
              f"{record_value(record, 'date')}, {record_value(record, 'wall time')} of wall time, "
              f"{record_value(record, 'failed')} failed.\n")

        # one column a corner
        corners = list(dict.fromkeys(row["corner"] for row in rows))
        table = {corner: SUMMARIES[sweep](rows, corner) for corner in corners}
        names = list(dict.fromkeys(name for corner in corners for name in table[corner]))
        print(f"| Figure | {' | '.join(corners)} |")
        print(f"|---{'|---' * len(corners)}|")
        for figure in names:
            print(f"| {figure} | {' | '.join(table[corner].get(figure, 'failed') for corner in corners)} |")
        print()

        notes = [value for key, value in record if key == "note"]
        if notes:
            print("".join(f"- {note}\n" for note in notes))


if __name__ == "__main__":
    main()
