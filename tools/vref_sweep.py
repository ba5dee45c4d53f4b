#!/usr/bin/env python3
"""Search bench at a list of VREF levels, outside CI: errors, delay and margin at each level.

Usage: tools/vref_sweep.py [--corner tt] [--levels 0.1,0.2] [-j 2]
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


def variant(level):
    """The search deck with the reference source moved, saving the replica line and the clock too."""
    with open(os.path.join(ROOT, "benches/search.sp")) as deck:
        lines = deck.read().splitlines()
    out, altered, written = [], False, False
    for line in lines:
        if line.strip() == "run" and not altered:
            out.append(f"alter vvref dc={level}")
            out.append("save v(xdut.rml) v(clk) v(vref)")
            altered = True
        if line.startswith("wrdata search.dat") and not written:
            out.append("let rml = v(xdut.rml)")
            out.append("let clk = v(clk)")
            out.append("let vref = v(vref)")
            out.append("wrdata race.dat rml clk vref ml0 ml1 ml2 ml3 ml4 ml5 ref0 sae match0 match1 match2")
            written = True
        out.append(line)
    if not (altered and written):
        raise SystemExit("vref_sweep: benches/search.sp has no run or wrdata line to follow")
    name = f"search_vref_{round(level * 1000):03d}"
    folder = os.path.join(ROOT, "build/vref_sweep")
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as deck:
        deck.write("\n".join(out) + "\n")
    return name, path


def run(level, corner):
    name, path = variant(level)
    simulation = subprocess.run([os.path.join(ROOT, "tools/spice_run"), path, corner],
                                cwd=ROOT, capture_output=True, text=True)
    folder = os.path.join(ROOT, "build/run", f"{name}-{corner}")
    if simulation.returncode != 0:
        return level, None, f"ngspice failed: {simulation.stderr.strip().splitlines()[-1:]}"
    environment = dict(os.environ, SIGNOFF_VDD=str(CORNER_VDD[corner]))
    measure = subprocess.run([sys.executable, os.path.join(ROOT, "benches/measure.py"), "search", "--dir", folder],
                             cwd=ROOT, capture_output=True, text=True, env=environment)
    figures = {}
    for line in measure.stdout.splitlines():
        found = re.match(r"^(\w+) = (\S+)$", line.strip())
        if found and found.group(1) in FIGURES:
            figures[found.group(1)] = float(found.group(2))
    note = "" if measure.returncode == 0 else (measure.stderr.strip().splitlines() or ["measure failed"])[-1]
    return level, figures, note


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=sorted(CORNER_VDD))
    parser.add_argument("--levels", default="0.05,0.1,0.15,0.2,0.25,0.3,0.35,0.4")
    parser.add_argument("-j", type=int, default=2)
    args = parser.parse_args()
    levels = [float(text) for text in args.levels.split(",")]

    with concurrent.futures.ThreadPoolExecutor(args.j) as pool:
        results = sorted(pool.map(lambda level: run(level, args.corner), levels))

    print(f"Search bench at {args.corner} with VREF moved, run {datetime.date.today()} "
          f"by tools/vref_sweep.py --corner {args.corner} --levels {args.levels}")
    print()
    print("| VREF (V) | Wrong bits | Delay (ns) | Margin (mV) | Note |")
    print("|---|---|---|---|---|")
    failed = False
    for level, figures, note in results:
        if figures is None or any(name not in figures for name in FIGURES):
            failed = failed or figures is None
            print(f"| {level:.3f} | none | none | none | {note or 'a figure is missing'} |")
            continue
        print(f"| {level:.3f} | {figures['errors']:.0f} | {figures['delay_ns']:.2f} | {figures['margin_mv']:.0f} | {note} |")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
