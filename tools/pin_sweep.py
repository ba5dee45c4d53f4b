#!/usr/bin/env python3
"""A search deck with the VREF or IBIAS source moved, outside CI: errors, delay and margin at each level,
with mismatch seeds where asked.

Usage: tools/pin_sweep.py vref|ibias [--deck search|search_mc] [--corner tt] [--levels 0.1,0.2]
                          [--seeds 0] [-j 2]

The corner is a sign-off corner or a point written out as tools/spice_run takes it (ss/85/1.62/1.14/high).

Levels are in V for vref and in uA for ibias. With --seeds N each level runs the kit's mismatch
models with seeds 1 to N, and the table gives the worst of them.
"""
import argparse
import concurrent.futures
import datetime
import os
import re
import subprocess
import sys

from corners import CORNER_VDD

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIGURES = ("errors", "delay_ns", "margin_mv")
SOURCES = {"vref": ("vvref", "V", 1.0), "ibias": ("ibiasref", "uA", 1e-6)}
DEFAULT_LEVELS = {"vref": "0.05,0.1,0.15,0.2,0.25,0.3,0.35,0.4", "ibias": "5,7.5,10,12.5,15,20"}
CASES = {"search": "tests/cases/search_cycles.txt", "search_mc": "tests/cases/search_mc_cycles.txt"}


def variant(pin, deck, level):
    """The deck with the pin's source moved; the search deck also writes the race for the plots."""
    source, unit, scale = SOURCES[pin]
    with open(os.path.join(ROOT, f"benches/{deck}.sp")) as text:
        lines = text.read().splitlines()
    out, altered, written = [], False, deck != "search"
    for line in lines:
        if line.strip() == "run" and not altered:
            out.append(f"alter {source} dc={level * scale:g}")
            if deck == "search":
                out.append("save v(xdut.rml) v(clk) v(vref)")
            altered = True
        if line.startswith(f"wrdata {deck}.dat") and not written:
            out += ["let rml = v(xdut.rml)", "let clk = v(clk)", "let vref = v(vref)",
                    "wrdata race.dat rml clk vref ml0 ml1 ml2 ml3 ml4 ml5 ref0 sae match0 match1 match2"]
            written = True
        out.append(line)
    if not (altered and written):
        raise SystemExit(f"pin_sweep: benches/{deck}.sp has no run or wrdata line to follow")
    name = f"{deck}_{pin}_{level:g}".replace(".", "p")
    folder = os.path.join(ROOT, "build/pin_sweep")
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as text:
        text.write("\n".join(out) + "\n")
    return name, path


def run(name, path, corner, seed, deck):
    """Figures of one run, or None with the reason."""
    command = [os.path.join(ROOT, "tools/spice_run"), path, corner] + ([str(seed)] if seed else [])
    simulation = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    folder = os.path.join(ROOT, "build/run", f"{name}-{corner.replace('/', '_')}" + (f"-{seed}" if seed else ""))
    if simulation.returncode != 0:
        return None, f"ngspice failed: {' '.join(simulation.stderr.strip().splitlines()[-1:])}"
    environment = dict(os.environ, SIGNOFF_VDD=str(supply(corner)))
    measure = subprocess.run([sys.executable, os.path.join(ROOT, "benches/measure.py"), "search", "--dir", folder,
                              "--cases", os.path.join(ROOT, CASES[deck])],
                             cwd=ROOT, capture_output=True, text=True, env=environment)
    if measure.returncode != 0:
        return None, (measure.stderr.strip().splitlines() or ["measure failed"])[-1]
    figures = {}
    for line in measure.stdout.splitlines():
        found = re.match(r"^(\w+) = (\S+)$", line.strip())
        if found:
            figures[found.group(1)] = float(found.group(2))
    missing = [name for name in FIGURES if name not in figures]
    return (None, f"no {', '.join(missing)}") if missing else (figures, "")


def supply(corner):
    """Supply of a sign-off corner, or the third field of a point written out."""
    if corner in CORNER_VDD:
        return CORNER_VDD[corner]
    fields = corner.split("/")
    if len(fields) != 5:
        raise argparse.ArgumentTypeError(f"unknown corner {corner}")
    try:
        return float(fields[2])
    except ValueError:
        raise argparse.ArgumentTypeError(f"no supply in {corner}") from None


def corner_name(text):
    supply(text)
    return text


def worst(results):
    """Worst figures over the seeds of one level: most errors, longest delay, smallest margin."""
    failed = [note for figures, note in results if figures is None]
    if failed:
        return None, failed[0]
    values = [figures for figures, _ in results]
    return {"errors": sum(v["errors"] for v in values), "delay_ns": max(v["delay_ns"] for v in values),
            "margin_mv": min(v["margin_mv"] for v in values)}, ""


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("pin", choices=sorted(SOURCES))
    parser.add_argument("--deck", default="search", choices=sorted(CASES))
    parser.add_argument("--corner", default="tt", type=corner_name)
    parser.add_argument("--levels")
    parser.add_argument("--seeds", type=int, default=0)
    parser.add_argument("-j", type=int, default=2)
    args = parser.parse_args()
    levels = [float(text) for text in (args.levels or DEFAULT_LEVELS[args.pin]).split(",")]
    seeds = list(range(1, args.seeds + 1)) or [0]
    jobs = [(level, seed) for level in levels for seed in seeds]

    decks = {level: variant(args.pin, args.deck, level) for level in levels}
    with concurrent.futures.ThreadPoolExecutor(args.j) as pool:
        found = list(pool.map(lambda job: run(*decks[job[0]], args.corner, job[1], args.deck), jobs))
    by_level = {level: [result for (at, _), result in zip(jobs, found) if at == level] for level in levels}

    unit = SOURCES[args.pin][1]
    sampled = f", worst of mismatch seeds 1 to {args.seeds}" if args.seeds else ""
    print(f"benches/{args.deck}.sp at {args.corner} with {args.pin.upper()} moved{sampled}, run {datetime.date.today()} by "
          f"tools/pin_sweep.py {args.pin} --deck {args.deck} --corner {args.corner} --levels {','.join(f'{x:g}' for x in levels)}"
          + (f" --seeds {args.seeds}" if args.seeds else ""))
    print()
    print(f"| {args.pin.upper()} ({unit}) | Wrong bits | Delay (ns) | Margin (mV) | Note |")
    print("|---|---|---|---|---|")
    failed = False
    for level in levels:
        figures, note = worst(by_level[level])
        if figures is None:
            failed = True
            print(f"| {level:g} | none | none | none | {note} |")
            continue
        print(f"| {level:g} | {figures['errors']:.0f} | {figures['delay_ns']:.2f} | {figures['margin_mv']:.0f} | {note} |")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
