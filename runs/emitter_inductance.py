#!/usr/bin/env python3
# Emitter inductance run

import argparse
import os
import re
import shutil
import subprocess
import sys

RF_PAIR = {"Xrfpair_XQ1": "xrfpair_ep", "Xrfpair_XQ2": "xrfpair_en"}


def add_inductance(netlist, henry):
    """Put an inductor between each RF-pair emitter and the rest of its net."""
    lines, found = [], set()
    for line in netlist.splitlines():
        fields = line.split()
        if fields and fields[0] in RF_PAIR:
            net = RF_PAIR[fields[0]]
            if fields[3] != net:
                raise SystemExit(f"error: {fields[0]} has emitter {fields[3]}, not {net}")
            fields[3] = f"{net}_device"
            lines.append(" ".join(fields))
            lines.append(f"Lemitter_{net} {net}_device {net} {henry:g}")
            found.add(fields[0])
            continue
        lines.append(line)
    if found != set(RF_PAIR):
        raise SystemExit(f"error: RF-pair devices not found: {sorted(set(RF_PAIR) - found)}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(prog="emitter_inductance.py")
    parser.add_argument("bench", help="a bench whose run folder signoff has written, such as gain")
    parser.add_argument("corner")
    parser.add_argument("picohenry", type=float)
    parser.add_argument("--build", default="build/signoff/zinshm")
    options = parser.parse_args()

    # copy the run folder that signoff wrote
    source = os.path.join(options.build, "spec", options.bench, options.corner)
    target = os.path.join("build", "emitter_inductance", f"{options.bench}_{options.picohenry:g}pH", options.corner)
    if not os.path.isfile(os.path.join(source, "run.sp")):
        raise SystemExit(f"error: no run folder {source}: run signoff first")
    shutil.rmtree(target, ignore_errors=True)
    shutil.copytree(source, target)
    for name in os.listdir(target):
        if name.endswith(".raw") or name == "records.txt":
            os.remove(os.path.join(target, name))

    # add the inductance to the extracted core in the run's cells
    cells = os.path.join(target, "cells.spice")
    with open(cells) as handle:
        text = handle.read()
    if "extracted by Magic" not in text:
        raise SystemExit("error: the run's cells are not the extracted core")
    with open(cells, "w") as handle:
        handle.write(add_inductance(text, options.picohenry * 1e-12))
    print(f"emitter_inductance: {options.picohenry:g} pH in each RF emitter, {options.bench} at {options.corner}")

    # rerun the deck and its extractor
    init = os.path.join(options.build, "spice")
    environment = dict(os.environ, SPICE_USERINIT_DIR=os.path.abspath(init), PDK="ihp-sg13g2")
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=target, env=environment,
                         capture_output=True, text=True)
    with open(os.path.join(target, "run.log"), "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"^\s*Error", run.stdout, re.M):
        raise SystemExit(f"error: ngspice failed, see {target}/run.log")
    post = subprocess.run([sys.executable, "measure/figures.py", options.bench, target],
                          capture_output=True, text=True)
    print(post.stdout, end="")
    sys.exit(post.returncode)


if __name__ == "__main__":
    main()
