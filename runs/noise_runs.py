#!/usr/bin/env python3
# Noise breakdown and circuit attempts

import argparse
import math
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))

import figures

BOLTZMANN = 1.380649e-23
BLOCKS = ("rfpair", "ifbuf", "doubler", "bias")

BREAKDOWN_CONTROL = """.control
noise v(ifl_p, ifl_n) vrf lin 1 2e9 2e9 1
print all > breakdown_if.txt
destroy all
noise v(xdut.c_p, xdut.c_n) vrf lin 1 60e9 60e9 1
print all > breakdown_rf_collectors.txt
destroy all
noise v(ifl_p, ifl_n) vrf lin 1 60e9 60e9 1
print all > breakdown_rf_load.txt
destroy all
noise v(rf_p, rf_n) vrf lin 1 60e9 60e9 1
print all > breakdown_rf_pins.txt
destroy all
ac lin 1 60e9 60e9
print vm(xdut.c_p, xdut.c_n) vm(ifl_p, ifl_n) > breakdown_gain.txt
.endc
"""


# netlist edits of the extracted core

def edit_lines(text, match, change, count, what):
    lines, found = [], 0
    for line in text.splitlines():
        fields = line.split()
        if fields and match(fields):
            line = change(line)
            found += 1
        lines.append(line)
    if found != count:
        raise SystemExit(f"error: {found} {what} found, {count} expected")
    return "\n".join(lines) + "\n"


def stopper_800(text):
    """IF-buffer base stoppers from 1.2 kohm to 800 ohm."""
    def match(fields):
        return "rppd" in fields and fields[1:3] in (["c_p", "xifbuf_b_p"], ["c_n", "xifbuf_b_n"])
    return edit_lines(text, match, lambda line: line.replace("l=4.35u", "l=2.81u"), 2, "base stoppers")


def tail_3ma(text):
    """Tail sink from 40 to 30 fingers: ten gates go to gnd, so their drains stay in the layout."""
    switched = []

    def match(fields):
        tail = ("sg13_lv_nmos" in fields and fields[2] == "nbias" and "xdoubler_e" in (fields[1], fields[3]))
        if tail:
            switched.append(fields[0])
        return tail and len(switched) <= 10

    text = edit_lines(text, match, lambda line: re.sub(r"^(\S+ \S+) nbias ", r"\1 gnd ", line), 10,
                      "switched tail fingers")
    if len(switched) != 40:
        raise SystemExit(f"error: {len(switched)} tail fingers found, 40 expected")
    return text


def rfpair_nx8(text):
    """RF pair from Nx=6 to Nx=8, on the wiring drawn for Nx=6."""
    def match(fields):
        return fields[0] in ("Xrfpair_XQ1", "Xrfpair_XQ2")
    return edit_lines(text, match, lambda line: line.replace("nx=6", "nx=8"), 2, "RF-pair devices")


CHANGES = {"stopper_800": stopper_800, "tail_3ma": tail_3ma, "rfpair_nx8": rfpair_nx8}


# run folders

def copy_run(bench, corner, label, build):
    source = os.path.join(build or f"build/signoff/zinshm.sim.{bench}", "spec", bench, corner)
    if not os.path.isfile(os.path.join(source, "run.sp")):
        raise SystemExit(f"error: no run folder {source}: run signoff sim {bench} --corner {corner} first")
    target = os.path.join("build", "noise_runs", label, bench, corner)
    shutil.rmtree(target, ignore_errors=True)
    shutil.copytree(source, target)
    init = os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(source))), "spice")
    return source, target, init


def run_ngspice(target, init, deck="run.sp"):
    environment = dict(os.environ, SPICE_USERINIT_DIR=os.path.abspath(init), PDK="ihp-sg13g2")
    run = subprocess.run(["ngspice", "-b", deck], cwd=target, env=environment, capture_output=True, text=True)
    with open(os.path.join(target, deck.replace(".sp", ".log")), "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"^\s*Error", run.stdout, re.M):
        raise SystemExit(f"error: ngspice failed, see {target}/{deck.replace('.sp', '.log')}")
    return run.stdout


def corner_celsius(deck):
    found = re.search(r"^\.temp\s+(\S+)", deck, re.M)
    if not found:
        raise SystemExit("error: the deck sets no temperature")
    return float(found.group(1))


# breakdown of the .noise results

def read_printout(path):
    values = {}
    with open(path) as handle:
        for line in handle:
            name, equals, number = line.rpartition("=")
            if equals:
                values[name.strip()] = float(number)
    if "onoise_spectrum" not in values and not path.endswith("gain.txt"):
        raise SystemExit(f"error: {path} holds no onoise_spectrum")
    return values


def device_totals(values):
    """Squared output noise of each device, leaving out its parts."""
    names = [name for name in values if name.startswith("onoise_") and name != "onoise_spectrum"]
    totals = {}
    for name in names:
        if not any(name != other and name.startswith((other + "_", other + " ")) for other in names):
            totals[name[len("onoise_"):]] = values[name] ** 2
    return totals


def device_parts(values, device):
    prefix = "onoise_" + device
    return {name[len(prefix):].strip("_ "): value ** 2 for name, value in values.items()
            if name.startswith(prefix) and name != prefix}


def net_blocks(cells):
    """Block of each extracted device, from the nets that it touches."""
    blocks = {}
    for line in cells.splitlines():
        fields = line.split()
        if not fields or fields[0][0] not in "Xx" or len(fields) < 3:
            continue
        nets = [field for field in fields[1:] if "=" not in field][:-1]
        joined = " ".join(nets)
        if "xifbuf" in joined or {"if_p", "if_n"} & set(nets):
            block = "ifbuf"
        elif "xrfpair" in joined or {"rf_p", "rf_n", "c_p", "c_n"} & set(nets):
            block = "rfpair"
        elif "xdoubler" in joined or {"lo_p", "lo_n", "x"} & set(nets):
            block = "doubler"
        else:
            block = "bias"
        blocks[fields[0].lower()] = block
    return blocks


def block_of(device, blocks):
    fields = re.sub(r"^[a-z]\.", "", device).split(".")
    if fields[0] != "xdut":
        return {"rrf": "RF source", "xrfnet": "RF network", "xload": "IF loads"}.get(fields[0], "bench, other")
    if fields[1] in blocks:
        return blocks[fields[1]]
    name = fields[1].split("_")[0][1:]
    return name if name in BLOCKS else "core, other"


def breakdown(options):
    source, target, init = copy_run("noise", options.corner, "breakdown", options.build)
    with open(os.path.join(target, "run.sp")) as handle:
        deck = handle.read()
    with open(os.path.join(target, "cells.spice")) as handle:
        cells = handle.read()
    netlist = "extracted" if "extracted by Magic" in cells else "schematic"
    with open(os.path.join(target, "breakdown.sp"), "w") as handle:
        handle.write(re.sub(r"\.control.*?\.endc\n", BREAKDOWN_CONTROL, deck, flags=re.S))
    print(f"noise_runs: breakdown of noise at {options.corner}, {netlist}, from {source}")
    run_ngspice(target, init, "breakdown.sp")

    # scale every density to a share of the noise factor
    record = figures.read_records(target)[0]
    gain_db = figures.conversion_gain(record, 2e-9)
    thermal = BOLTZMANN * (corner_celsius(deck) + 273.15)
    gains = read_printout(os.path.join(target, "breakdown_gain.txt"))
    to_collectors = gains["vm(xdut.c_p, xdut.c_n)"]
    to_load = gains["vm(ifl_p, ifl_n)"]
    terms = (("IF term", "breakdown_if.txt", figures.IF_LOAD * 10 ** (gain_db / 10) * thermal, 1),
             ("RF term from the collectors", "breakdown_rf_collectors.txt", to_collectors ** 2 * 4 * thermal * 50, 2),
             ("RF term from the IF load", "breakdown_rf_load.txt", to_load ** 2 * 4 * thermal * 50, 2))
    blocks = net_blocks(cells)
    print(f"conversion gain {gain_db:.3f} dB, 60 GHz gain to the collectors {to_collectors:.4f}, "
          f"to the IF load {to_load:.4f}")

    # print each term by block and its largest devices
    factors = {}
    for label, name, scale, count in terms:
        values = read_printout(os.path.join(target, name))
        totals = device_totals(values)
        factor = values["onoise_spectrum"] ** 2 / scale
        factors[label] = factor * count
        print(f"{label}: {factor:.3f} (counted {count} times)")
        by_block = {}
        for device, value in totals.items():
            by_block[block_of(device, blocks)] = by_block.get(block_of(device, blocks), 0) + value / scale
        print("    " + ", ".join(f"{block} {value:.3g}" for block, value in
                                  sorted(by_block.items(), key=lambda item: -item[1]) if value >= 0.005))
        for device, value in sorted(totals.items(), key=lambda item: -item[1])[:options.top]:
            parts = device_parts(values, device) if device.startswith("q.") else {}
            detail = " ".join(f"{part} {share / scale:.2f}" for part, share in
                              sorted(parts.items(), key=lambda item: -item[1]) if share / scale >= 0.05)
            print(f"    {device:44s} {block_of(device, blocks):8s} {value / scale:7.3f}  {detail}")
    # weigh what the buffer and the loads send back to the RF pins against the source
    # Noise at the pins converts like the signal, so this share is what the collector referral drops.
    totals = device_totals(read_printout(os.path.join(target, "breakdown_rf_pins.txt")))
    by_block = {}
    for device, value in totals.items():
        by_block[block_of(device, blocks)] = by_block.get(block_of(device, blocks), 0) + value
    source = by_block["RF source"]
    print("at the RF pins, against the RF source: " + ", ".join(
        f"{block} {by_block.get(block, 0) / source:.2g}" for block in ("ifbuf", "IF loads", "rfpair", "RF network")))

    for rf in ("RF term from the collectors", "RF term from the IF load"):
        total = factors["IF term"] + factors[rf]
        print(f"NF with the {rf}: {10 * math.log10(total):.2f} dB")


RESISTOR_DECK = """* rppd noise check
{models}
Vin in 0 dc 0 ac 1
Rfeed in a 1e12
Xnoisy a 0 0 rppd w=1u l=3.62u b=0 m=1
Vdc b 0 dc 0.1
Xdc b 0 0 rppd w=1u l=3.62u b=0 m=1
.control
op
print i(vdc)
noise v(a) vin lin 1 2e9 2e9
print onoise_spectrum
.endc
.end
"""


def resistor(options):
    """Noise of a lone rppd in .noise, against 4 k T R of its DC resistance."""
    source, target, init = copy_run("noise", options.corner, "resistor", options.build)
    with open(os.path.join(target, "run.sp")) as handle:
        deck = handle.read()
    models = "\n".join(line for line in deck.splitlines()
                       if line.startswith((".lib", ".temp", ".option")) or "models/" in line)
    with open(os.path.join(target, "resistor.sp"), "w") as handle:
        handle.write(RESISTOR_DECK.format(models=models))
    output = run_ngspice(target, init, "resistor.sp")
    current = re.search(r"i\(vdc\)\s*=\s*(\S+)", output)
    density = re.search(r"onoise_spectrum\s*=\s*(\S+)", output)
    if not current or not density:
        raise SystemExit("error: the resistor run printed no current or no noise")
    ohm = 0.1 / abs(float(current.group(1)))
    density = float(density.group(1))
    thermal = BOLTZMANN * (corner_celsius(deck) + 273.15)
    expected = math.sqrt(4 * thermal * ohm)
    print(f"rppd w=1u l=3.62u at {options.corner}: {ohm:.1f} ohm, {density * 1e9:.4f} nV/rtHz against "
          f"{expected * 1e9:.4f} nV/rtHz for 4 k T R, ratio {density / expected:.4f}")
    if abs(density / expected - 1) > 0.02:
        raise SystemExit("error: the rppd noise is not the thermal noise of its resistance")


FEEDTHROUGH_AC = """.control
ac lin 1 2e9 2e9
print vm(ifl_p, ifl_n) vm(rf_p, rf_n)
.endc
"""

FEEDTHROUGH_TRAN = """.control
save v(ifl_p) v(ifl_n) v(rf_p) v(rf_n)
tran 0.25p 4n 0 0.25p
write feedthrough.raw v(ifl_p) v(ifl_n) v(rf_p) v(rf_n)
.endc
"""

PINS_AC = """.control
ac lin 1 60e9 60e9
print vm(rf_p, rf_n)
.endc
"""


def feedthrough(options):
    """Voltage gain from the RF pins to the IF load at the IF, against the conversion from the pins."""
    source, target, init = copy_run("noise", options.corner, "feedthrough", options.build)
    with open(os.path.join(target, "run.sp")) as handle:
        deck = handle.read()
    record = figures.read_records(target)[0]
    gain_db = figures.conversion_gain(record, 2e-9)

    # put a differential source in series with the balun secondary
    if deck.count("Rsec sec_mid sec_n ") != 2:
        raise SystemExit("error: the RF and LO balun secondaries are not where they were")
    first = deck.index("Rsec sec_mid sec_n ")
    end = deck.index("\n", first)
    value = deck[first:end].split()[-1]
    probe = f"Rsec sec_mid inject {value}\nVinject inject sec_n dc 0 ac {{acinject}} sin(0 {{ainject}} 1.5e9)"
    deck = deck[:first] + probe + deck[end:]
    deck = re.sub(r"^(\.param frf=\S+ flo=\S+) prf=\S+ plo=\S+", r"\1 prf=-30 plo=5 ainject=0 acinject=0",
                  deck, count=1, flags=re.M)

    def run(name, control, **values):
        text = re.sub(r"\.control.*?\.endc\n", control, deck, flags=re.S)
        for key, number in values.items():
            text = re.sub(rf"\b{key}=\S+", f"{key}={number}", text, count=1)
        folder = os.path.join(target, name)
        os.makedirs(folder, exist_ok=True)
        shutil.copy(os.path.join(target, "cells.spice"), folder)
        with open(os.path.join(folder, "run.sp"), "w") as handle:
            handle.write(text)
        return folder, run_ngspice(folder, init)

    def printed(output, name):
        found = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", output, re.M)
        if not found:
            raise SystemExit(f"error: {name} not printed")
        return float(found.group(1))

    # small-signal gains at the operating point
    _, output = run("ac_if", FEEDTHROUGH_AC, acinject=1)
    feed = printed(output, "vm(ifl_p, ifl_n)") / printed(output, "vm(rf_p, rf_n)")
    _, output = run("ac_rf", PINS_AC)
    pins = printed(output, "vm(rf_p, rf_n)")
    conversion = math.sqrt(10 ** (gain_db / 10) / 2) / pins
    print(f"noise_runs: feedthrough at {options.corner}")
    print(f"IF 2 GHz from the RF pins to the IF load, LO off: {feed:.3f} V/V")
    print(f"RF 60 GHz at the pins per volt of source: {pins:.4f}, conversion from the pins: {conversion:.3f} V/V "
          f"(gain {gain_db:.3f} dB)")
    print(f"feedthrough over conversion: {20 * math.log10(feed / conversion):.2f} dB")

    # the same feedthrough with the LO on and off, 1 mV at 1.5 GHz and no RF
    for label, plo in (("LO on", 5), ("LO off", -200)):
        folder, _ = run(f"tran_{plo}", FEEDTHROUGH_TRAN, prf=-200, plo=plo, ainject="1m")
        raw = figures.rawfile.read(os.path.join(folder, "feedthrough.raw"))
        out = figures.tones.phasor(raw.time, raw.voltage("ifl_p") - raw.voltage("ifl_n"), 1.5e9, 2e-9, 4e-9)
        pins_tone = figures.tones.phasor(raw.time, raw.voltage("rf_p") - raw.voltage("rf_n"), 1.5e9, 2e-9, 4e-9)
        print(f"IF 1.5 GHz from the RF pins to the IF load, transient, {label}: {abs(out) / abs(pins_tone):.3f} V/V")


def rerun(options):
    label = "+".join(options.change) if options.change else "none"
    source, target, init = copy_run(options.bench, options.corner, label, options.build)
    for name in os.listdir(target):
        if name.endswith(".raw") or name in ("records.txt", "post.log"):
            os.remove(os.path.join(target, name))

    # edit the extracted core in the run's cells
    path = os.path.join(target, "cells.spice")
    with open(path) as handle:
        text = handle.read()
    if "extracted by Magic" not in text:
        raise SystemExit("error: the run's cells are not the extracted core")
    for change in options.change:
        text = CHANGES[change](text)
    with open(path, "w") as handle:
        handle.write(text)
    print(f"noise_runs: {options.bench} at {options.corner} with {label}, from {source}")

    # rerun the deck, then its extractor or its printed figures
    output = run_ngspice(target, init)
    with open(os.path.join(target, "run.sp")) as handle:
        celsius = corner_celsius(handle.read())
    if os.path.isfile(os.path.join(target, "records.txt")):
        # read the noise record's conversion gain as the mix bench would
        status = 0
        for extractor in [options.bench] + (["mix"] if options.bench == "noise" else []):
            post = subprocess.run([sys.executable, os.path.join(ROOT, "measure", "figures.py"), extractor, target,
                                   "--temp", f"{celsius:g}"], capture_output=True, text=True)
            print(post.stdout, end="")
            status = status or post.returncode
        sys.exit(status)
    for line in output.splitlines():
        found = re.match(r"^\s*(\w+_(?:db|mw|v))\s*=\s*(\S+)", line)
        if found:
            print(f"{found.group(1)} = {float(found.group(2)):.4f}")


def main():
    parser = argparse.ArgumentParser(prog="noise_runs.py")
    commands = parser.add_subparsers(dest="command", required=True)
    split = commands.add_parser("breakdown", help="the noise bench's .noise results by block and device")
    split.add_argument("corner")
    split.add_argument("--top", type=int, default=8)
    split.add_argument("--build", help="signoff's folder for the bench (default build/signoff/zinshm.sim.noise)")
    lone = commands.add_parser("resistor", help="the noise of a lone rppd against 4 k T R")
    lone.add_argument("corner")
    lone.add_argument("--build", help="signoff's folder for the noise bench (default build/signoff/zinshm.sim.noise)")
    feed = commands.add_parser("feedthrough", help="the RF pair's gain at the IF against its conversion")
    feed.add_argument("corner")
    feed.add_argument("--build", help="signoff's folder for the noise bench (default build/signoff/zinshm.sim.noise)")
    again = commands.add_parser("rerun", help="a bench's run folder again, with the extracted core edited")
    again.add_argument("bench")
    again.add_argument("corner")
    again.add_argument("change", nargs="*", help="any of " + ", ".join(sorted(CHANGES)))
    again.add_argument("--build", help="signoff's folder for the bench (default build/signoff/zinshm.sim.BENCH)")
    options = parser.parse_args()
    unknown = [change for change in getattr(options, "change", []) if change not in CHANGES]
    if unknown:
        parser.error(f"unknown change {', '.join(unknown)}, choose from {', '.join(sorted(CHANGES))}")
    if options.command == "breakdown":
        breakdown(options)
    elif options.command == "feedthrough":
        feedthrough(options)
    elif options.command == "resistor":
        resistor(options)
    else:
        rerun(options)


if __name__ == "__main__":
    main()
