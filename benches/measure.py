#!/usr/bin/env python3
"""Figures of the macro benches, read from the waveforms that each deck writes with wrdata.

    python3 benches/measure.py function|search|energy|standby [--dir DIR] [--cases FILE] [--table]

DIR defaults to $SIGNOFF_DIR; the supply comes from $SIGNOFF_VDD. Figures are printed as
"name = number". Anything missing, garbled or out of the run's reach stops it with exit 1.
"""
import argparse
import bisect
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
HIGH_NS = 10.0
SLACK = 1e-15    # s, rounding of the time column
CASES = {
    "function": ROOT / "tests/cases/function_cycles.txt",
    "search": ROOT / "tests/cases/search_cycles.txt",
    "energy": ROOT / "tests/cases/energy_keys.txt",
    "standby": ROOT / "tests/cases/standby_window.txt",
}


class Unusable(Exception):
    pass


class Waves:
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""

    def __init__(self, path):
        if not path.is_file():
            raise Unusable(f"no waveform file {path}")
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
        if len(lines) < 3:
            raise Unusable(f"{path} holds no waveform")
        self.names = [name.lower() for name in lines[0]]
        if self.names[0] != "time":
            raise Unusable(f"{path} does not start with a time column")
        try:
            rows = [[float(word) for word in line] for line in lines[1:]]
        except ValueError as error:
            raise Unusable(f"{path}: {error}") from None
        if any(len(row) != len(self.names) for row in rows):
            raise Unusable(f"{path} has rows of unequal length")
        self.columns = {name: [row[k] for row in rows] for k, name in enumerate(self.names)}
        self.time = self.columns["time"]
        if any(b < a for a, b in zip(self.time, self.time[1:])):
            raise Unusable(f"{path}: time runs backwards")
        if any(math.isnan(value) for row in rows for value in row):
            raise Unusable(f"{path} holds nan")

    def column(self, name):
        name = name.lower()
        if name not in self.columns:
            raise Unusable(f"the waveform file has no column {name}")
        return self.columns[name]

    def at(self, name, seconds):
        if not self.time[0] - SLACK <= seconds <= self.time[-1] + SLACK:
            raise Unusable(f"{name} is wanted at {seconds * 1e9:.3f} ns, outside the run")
        values = self.column(name)
        k = bisect.bisect_right(self.time, seconds)
        if k >= len(self.time):
            return values[-1]
        if k == 0:
            return values[0]
        t0, t1 = self.time[k - 1], self.time[k]
        if t1 == t0:
            return values[k]
        return values[k - 1] + (values[k] - values[k - 1]) * (seconds - t0) / (t1 - t0)

    def crossings(self, name, level, start, stop):
        """Times in [start, stop] where the column crosses level, either way, linearly interpolated."""
        if stop > self.time[-1] + SLACK or start < self.time[0] - SLACK:
            raise Unusable(f"{name}: the window {start * 1e9:.3f} to {stop * 1e9:.3f} ns is outside the run")
        values, found = self.column(name), []
        for k in range(1, len(self.time)):
            t0, t1 = self.time[k - 1], self.time[k]
            if t1 < start or t0 > stop:
                continue
            v0, v1 = values[k - 1] - level, values[k] - level
            if v0 == 0 or v0 * v1 < 0:
                when = t0 if v0 == 0 else t0 + (t1 - t0) * v0 / (v0 - v1)
                if start <= when <= stop:
                    found.append(when)
        return found

    def integral(self, name, start, stop):
        if stop > self.time[-1] + SLACK or start < self.time[0] - SLACK or stop <= start:
            raise Unusable(f"{name}: the window {start * 1e9:.3f} to {stop * 1e9:.3f} ns is outside the run")
        points = [start] + [t for t in self.time if start < t < stop] + [stop]
        values = [self.at(name, t) for t in points]
        return sum((b - a) * (u + v) / 2 for a, b, u, v in zip(points, points[1:], values, values[1:]))


def supply():
    text = os.environ.get("SIGNOFF_VDD", "")
    try:
        vdd = float(text)
    except ValueError:
        raise Unusable(f"SIGNOFF_VDD is {text!r}, not a supply voltage") from None
    if not 1.0 < vdd < 2.5:
        raise Unusable(f"SIGNOFF_VDD = {vdd} is no supply of this macro")
    return vdd


def case_rows(path):
    if not path.is_file():
        raise Unusable(f"no case file {path}")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not rows:
        raise Unusable(f"{path} holds no case")
    return rows


def level(volts, vdd):
    """1, 0, or None for a level that no gate reads safely."""
    if volts > 0.8 * vdd:
        return 1
    if volts < 0.2 * vdd:
        return 0
    return None


def read_word(waves, names, when, vdd):
    """The bits of names at a time, as an integer, or None where any bit is at no safe level."""
    word = 0
    for k, name in enumerate(names):
        bit = level(waves.at(name, when), vdd)
        if bit is None:
            return None
        word |= bit << k
    return word


def function(waves, cases, vdd, table=False):
    errors, checks, lines = 0, 0, []
    for row in case_rows(cases):
        try:
            cycle, fall, following = int(row[0]), float(row[1]) * 1e-9, float(row[2]) * 1e-9
            key, mask, addr, hit = int(row[3], 16), int(row[4], 16), int(row[5]), int(row[6])
        except (ValueError, IndexError):
            raise Unusable(f"{cases}: unreadable case {' '.join(row)}") from None
        late = following - 1e-9
        held = following + (HIGH_NS - 2.0) * 1e-9
        if not fall < late:
            raise Unusable(f"{cases}: cycle {cycle} is checked before its search")
        if table:
            flags = read_word(waves, [f"match{j}" for j in range(16)], late, vdd)
            address = read_word(waves, [f"addr{i}" for i in range(4)], held, vdd)
            found = read_word(waves, ["hit"], held, vdd)
            lines.append(f"cycle {cycle:2d}  key 0x{key:04X}  MATCH " + ("unknown" if flags is None else f"0x{flags:04X}") +
                         "  ADDR " + ("x" if address is None else f"{address:2d}") + "  HIT " + ("x" if found is None else str(found)) +
                         f"   ({' '.join(row[7:])})")
        wanted = [(f"match{j}", late, mask >> j & 1) for j in range(16)]
        wanted += [(f"match{j}", held, mask >> j & 1) for j in range(16)]
        wanted += [(f"addr{i}", held, addr >> i & 1) for i in range(4)] + [("hit", held, hit)]
        for name, when, bit in wanted:
            seen = level(waves.at(name, when), vdd)
            checks += 1
            if seen != bit:
                errors += 1
                lines.append(f"wrong: cycle {cycle} key 0x{key:04X} {name} at {when * 1e9:.1f} ns reads {seen}, wanted {bit}")
    return [*lines, f"checks = {checks}", f"errors = {errors}"]


def search(waves, cases, vdd):
    delays, margins, kicks, lines = [], [], [], []
    for row in case_rows(cases):
        try:
            cycle, fall = int(row[0]), float(row[1]) * 1e-9
            matched = [int(word) for word in row[3].split(",")]
            missed = [int(word) for word in row[4].split(",")]
        except (ValueError, IndexError):
            raise Unusable(f"{cases}: unreadable case {' '.join(row)}") from None
        stop = fall + HIGH_NS * 1e-9
        lines_edges = [t for i in range(16) for name in (f"sl{i}", f"slb{i}")
                       for t in waves.crossings(name, vdd / 2, fall, stop)]
        if not lines_edges:
            raise Unusable(f"cycle {cycle}: no search-line edge")
        flag_edges = [t for j in range(16) for t in waves.crossings(f"match{j}", vdd / 2, fall, stop)]
        if not flag_edges:
            raise Unusable(f"cycle {cycle}: no MATCH edge")
        sense = waves.crossings("sae", vdd / 2, fall, stop)
        if not sense:
            raise Unusable(f"cycle {cycle}: no sense enable edge")
        instant = sense[0]
        delay = max(flag_edges) - max(lines_edges)
        high = min(waves.at(f"ml{j}", instant) for j in matched)
        low = max(waves.at(f"ml{j}", instant) for j in missed)
        after = instant + 0.2e-9
        kick = min([waves.at(f"ml{j}", after) - waves.at(f"ref{j}", after) for j in matched] +
                   [waves.at(f"ref{j}", after) - waves.at(f"ml{j}", after) for j in missed])
        delays.append(delay)
        margins.append(high - low)
        kicks.append(kick)
        lines.append(f"cycle {cycle}: delay {delay * 1e9:.3f} ns, matched ML {high:.3f} V, missed ML {low:.3f} V, "
                     f"input after the kick {kick * 1e3:.1f} mV")
    return [*lines, f"delay_ns = {max(delays) * 1e9:.4f}", f"margin_mv = {min(margins) * 1e3:.2f}",
            f"kick_mv = {min(kicks) * 1e3:.2f}"]


def window(cases):
    for row in case_rows(cases):
        if row[0] == "window_ns":
            try:
                return float(row[1]) * 1e-9, float(row[2]) * 1e-9, (int(row[4]) if len(row) > 4 else 0)
            except (ValueError, IndexError):
                break
    raise Unusable(f"{cases} gives no readable window_ns line")


def energy(waves, cases, vdd):
    start, stop, searches = window(cases)
    if searches < 1:
        raise Unusable(f"{cases} gives no number of searches")
    # the source's current is negative while it delivers power
    joules = -vdd * waves.integral("ivdda", start, stop)
    return [f"energy_pj = {joules / searches * 1e12:.4f}"]


def standby(waves, cases, vdd):
    start, stop, _ = window(cases)
    amps = -waves.integral("ivdda", start, stop) / (stop - start)
    return [f"idd_ua = {amps * 1e6:.4f}"]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=sorted(CASES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", ""))
    parser.add_argument("--cases")
    parser.add_argument("--table", action="store_true", help="function: list every search with what it read")
    args = parser.parse_args(argv)
    try:
        if not args.dir:
            raise Unusable("no run folder: give --dir or set SIGNOFF_DIR")
        vdd = supply()
        waves = Waves(Path(args.dir) / f"{args.bench}.dat")
        cases = Path(args.cases) if args.cases else CASES[args.bench]
        if args.table and args.bench != "function":
            raise Unusable("--table lists the searches of the function bench only")
        if args.table:
            lines = function(waves, cases, vdd, table=True)
        else:
            lines = globals()[args.bench](waves, cases, vdd)
    except Unusable as error:
        print(f"measure {args.bench}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
