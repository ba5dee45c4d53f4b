#!/usr/bin/env python3
"""Datasheet plots, outside CI: the match-line race at typical and the search figures across corners.

Usage:
  tools/plots.py race RUN_FOLDER OUT.png      race.dat of a tools/pin_sweep.py vref run at 0.2 V
  tools/plots.py corners SPEC_FOLDER OUT.png   build/signoff/cam/spec of `signoff run signoff/cam.toml`
"""
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

NS = 1e-9


def race(folder, out):
    waves = measure.Waves(pathlib.Path(folder) / "race.dat")
    start, stop = 69.5 * NS, 76 * NS
    time = [t for t in waves.columns["time"]]
    window = [i for i, t in enumerate(time) if start <= t <= stop]
    x = [time[i] / NS for i in window]

    def trace(name):
        return [waves.columns[name][i] for i in window]

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5), sharex=True, height_ratios=[3, 1])
    top.plot(x, trace("ml0"), label="ML0, matched")
    top.plot(x, trace("ml1"), label="ML1, single miss at bit 0")
    top.plot(x, trace("ml3"), label="ML3, every bit missing")
    top.plot(x, trace("rml"), label="replica line", linestyle="--")
    top.plot(x, trace("vref"), label="VREF", color="black", linewidth=0.8)
    top.set_ylabel("V")
    top.set_ylim(-0.05, 0.9)
    top.legend(fontsize=8, loc="upper left")
    top.grid(alpha=0.3)
    bottom.plot(x, trace("clk"), label="CLK", color="gray")
    bottom.plot(x, trace("sae"), label="SAE at the far latch")
    bottom.plot(x, trace("match0"), label="MATCH0", linestyle=":")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (ns)")
    bottom.legend(fontsize=8, loc="center right")
    bottom.grid(alpha=0.3)
    top.set_title("Match-line race at tt, key 0xA5C3 (schematic array with the extracted core)", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def corners(spec, out):
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
    from corner_table import CORNERS, figures_of

    delay, margin = [], []
    for corner in CORNERS:
        figures = figures_of(pathlib.Path(spec) / "search" / corner)
        if "delay_ns" not in figures or "margin_mv" not in figures:
            raise SystemExit(f"plots: no search figures at {corner} under {spec}")
        delay.append(figures["delay_ns"])
        margin.append(figures["margin_mv"])
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))
    left.bar(CORNERS, delay)
    left.axhline(6, color="red", linewidth=1, label="limit 6 ns")
    left.set_ylabel("search delay (ns)")
    left.legend(fontsize=8, loc="lower right")
    right.bar(CORNERS, margin)
    right.axhline(80, color="red", linewidth=1, label="limit 80 mV")
    right.set_ylabel("match-line margin (mV)")
    right.legend(fontsize=8, loc="lower right")
    for axis in (left, right):
        axis.tick_params(axis="x", labelsize=8)
        axis.grid(alpha=0.3, axis="y")
    figure.suptitle("Search bench across corners (schematic array with the extracted core)", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] not in ("race", "corners"):
        raise SystemExit(__doc__)
    {"race": race, "corners": corners}[sys.argv[1]](sys.argv[2], sys.argv[3])
