#!/usr/bin/env python3
"""Figures of the macro benches, read from the waveforms that each deck writes with wrdata.

    python3 benches/measure.py function|search|energy|standby|wake [--dir DIR] [--cases FILE] [--table]

DIR defaults to $SIGNOFF_DIR; the supply comes from $SIGNOFF_VDD. Figures are printed as
"name = number". Anything missing, garbled or out of the run's reach stops it with exit 1.

function  errors, checks: flags before the next rising edge and late in its high phase, ADDR and HIT.
search    per search of the case file (timed, forced, or after a forced one):
          delay_ns      last MATCH edge minus last search-line edge, between the fall and the rise, worst of
                        the timed searches and those after a forced one
          margin_mv     lowest matched ML minus highest single-miss ML at the sense (the first rise of SAE)
          kick_mv       smallest latch input, ML against its own sampled reference, 0.2 ns after the sense
          done_lead_ns  first rise of done after the sense minus the last MATCH edge, smallest of all searches
          matched_ml_mv lowest matched ML at the sense
          vbp_step_mv, vbc_step_mv  VBP and VBC in the first 0.5 ns after the sources switch on (CHGB_R falls),
                        against their mean over the last 1 ns of restore; the largest deviation, with its sign
          errors, checks  MATCH, FORCED, ADDR and HIT of timed searches; MATCH against each latch's own
                        decision (ML above its reference at the late sense) and FORCED of forced ones
energy    energy_pj: analog supply energy in the window over the number of searches
standby   idd_ua, ibias_ua: analog supply current and current into IBIAS, averaged over the window
wake      errors, flagged, wake_cycles: searches after a restart that are wrong without being flagged,
          flagged as forced, and those before the searches are settled for good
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
NS = 1e-9
# search and wake benches: times after (or before) the rising edge that ends a search
FLAGS_BEFORE_NS = 0.5     # MATCH of a timed search is read this long before the rising edge
FORCED_WITHIN_NS = 3.0    # a forced sense fires, and its flags change, within this time after the edge
FORCED_FLAGS_NS = 6.0     # MATCH of a forced search is read this long after the edge
REGISTERED_NS = 8.0       # FORCED, ADDR and HIT are read this long after the edge
KICK_NS = 0.2             # the latch input after the kick is read this long after the sense
SETTLED_NS = 1.0          # the bias is settled over this much of the end of restore
STEP_NS = 0.5             # and its step is looked for this long after the sources switch on
KINDS = ("timed", "after", "forced")
CASES = {
    "function": ROOT / "tests/cases/function_cycles.txt",
    "search": ROOT / "tests/cases/search_cycles.txt",
    "energy": ROOT / "tests/cases/energy_keys.txt",
    "standby": ROOT / "tests/cases/standby_window.txt",
    "wake": ROOT / "tests/cases/wake_cycles.txt",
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

    def segments(self, start, stop):
        """Indices k of the steps from time[k - 1] to time[k] that reach into [start, stop]."""
        first = max(1, bisect.bisect_left(self.time, start))
        last = min(len(self.time) - 1, bisect.bisect_right(self.time, stop))
        return range(first, last + 1)

    def crossings(self, name, level, start, stop):
        """Times in [start, stop] where the column crosses level, either way, linearly interpolated."""
        if stop > self.time[-1] + SLACK or start < self.time[0] - SLACK:
            raise Unusable(f"{name}: the window {start * 1e9:.3f} to {stop * 1e9:.3f} ns is outside the run")
        values, found = self.column(name), []
        for k in self.segments(start, stop):
            t0, t1 = self.time[k - 1], self.time[k]
            v0, v1 = values[k - 1] - level, values[k] - level
            if v0 == 0 or v0 * v1 < 0:
                when = t0 if v0 == 0 else t0 + (t1 - t0) * v0 / (v0 - v1)
                if start <= when <= stop:
                    found.append(when)
        return found

    def rising(self, name, level, start, stop):
        """Times in [start, stop] where the column rises through level, linearly interpolated."""
        if stop > self.time[-1] + SLACK or start < self.time[0] - SLACK:
            raise Unusable(f"{name}: the window {start * 1e9:.3f} to {stop * 1e9:.3f} ns is outside the run")
        values, found = self.column(name), []
        for k in self.segments(start, stop):
            t0, t1 = self.time[k - 1], self.time[k]
            v0, v1 = values[k - 1] - level, values[k] - level
            if v0 < 0 <= v1:
                when = t0 + (t1 - t0) * v0 / (v0 - v1)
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


def row_list(text):
    """Rows named in a case: "-" for none, else numbers with commas between them."""
    if text == "-":
        return []
    rows = [int(word) for word in text.split(",")]
    if any(not 0 <= j < 16 for j in rows) or len(set(rows)) != len(rows):
        raise ValueError(text)
    return rows


def search_cases(cases):
    found = []
    for row in case_rows(cases):
        try:
            if len(row) != 7:
                raise ValueError
            cycle, fall, rise = int(row[0]), float(row[1]) * NS, float(row[2]) * NS
            key, kind = int(row[3], 16), row[4]
            matched, missed = row_list(row[5]), row_list(row[6])
            if kind not in KINDS or not fall < rise or set(matched) & set(missed):
                raise ValueError
        except ValueError:
            raise Unusable(f"{cases}: unreadable case {' '.join(row)}") from None
        found.append((cycle, fall, rise, key, kind, matched, missed))
    return found


def cycle_delay(waves, fall, rise, vdd):
    """Last MATCH edge minus last search-line edge between the fall and the rise, and None with the reason
    when the search has no edge of either kind."""
    line_edges = [t for i in range(16) for name in (f"sl{i}", f"slb{i}") for t in waves.crossings(name, vdd / 2, fall, rise)]
    if not line_edges:
        return None, "no search-line edge"
    flag_edges = [t for j in range(16) for t in waves.crossings(f"match{j}", vdd / 2, fall, rise)]
    if not flag_edges:
        return None, "no MATCH edge"
    return max(flag_edges) - max(line_edges), ""


def search_delay(waves, cases, vdd):
    """delay_ns of the search figures alone: the worst cycle delay of the timed searches and those after a
    forced one. It needs only the search-line and MATCH columns, so the model's waveforms serve too."""
    delays = [cycle_delay(waves, fall, rise, vdd)[0] for _, fall, rise, _, kind, _, _ in search_cases(cases) if kind != "forced"]
    delays = [delay for delay in delays if delay is not None]
    if not delays:
        raise Unusable(f"{cases}: no cycle gives a delay")
    return max(delays)


def mean(waves, name, start, stop):
    return waves.integral(name, start, stop) / (stop - start)


def bias_step(waves, name, fall, rise, vdd):
    """The largest deviation of a bias line from its settled value as the sources switch on, with its sign."""
    on = [t for t in waves.crossings("chgb", vdd / 2, fall, rise) if waves.at("chgb", t + 0.05 * NS) < vdd / 2]
    if not on:
        raise Unusable(f"no fall of CHGB between {fall * 1e9:.3f} and {rise * 1e9:.3f} ns: the sources never switched on")
    settled = mean(waves, name, fall - SETTLED_NS * NS, fall)
    start, stop = on[0], on[0] + STEP_NS * NS
    points = [start, stop] + [waves.time[k] for k in waves.segments(start, stop) if start <= waves.time[k] <= stop]
    return max((waves.at(name, t) - settled for t in points), key=abs)


def search(waves, cases, vdd):
    """Delay, margin and kick of the timed searches and the searches after a forced one; flags, FORCED,
    ADDR and HIT of every search; and how long after the last flag edge the done status rises."""
    delays, margins, kicks, leads, lines = [], [], [], [], []
    highs, steps = [], {"vbp": [], "vbc": []}
    errors = checks = 0

    def check(cycle, name, when, wanted):
        nonlocal errors, checks
        seen = level(waves.at(name, when), vdd)
        checks += 1
        if seen != wanted:
            errors += 1
            lines.append(f"wrong: cycle {cycle} {name} at {when * 1e9:.2f} ns reads {seen}, wanted {wanted}")

    for cycle, fall, rise, key, kind, matched, missed in search_cases(cases):
        forced = kind == "forced"
        # the sense instant: the first rise of SAE, in the search for a timed sense, after the edge for a forced one
        sense = waves.rising("sae", vdd / 2, rise, rise + FORCED_WITHIN_NS * NS) if forced else \
            waves.rising("sae", vdd / 2, fall, rise)
        if not sense:
            raise Unusable(f"cycle {cycle}: no rise of the sense enable " +
                           ("within 3 ns after the rising edge" if forced else "before the rising edge"))
        instant = sense[0]
        flag_stop = rise + FORCED_WITHIN_NS * NS if forced else rise
        flag_edges = [t for j in range(16) for t in waves.crossings(f"match{j}", vdd / 2, fall, flag_stop)]
        notes = [f"cycle {cycle} ({kind}, key 0x{key:04X}): sense " +
                 (f"{(instant - rise) * 1e9:.3f} ns after the rising edge" if forced else f"{(instant - fall) * 1e9:.3f} ns after the fall")]

        if forced:
            # each latch decides on its own ML against its own sampled reference at the late sense
            for j in range(16):
                check(cycle, f"match{j}", rise + FORCED_FLAGS_NS * NS,
                      int(waves.at(f"ml{j}", instant) > waves.at(f"ref{j}", instant)))
            check(cycle, "forced", rise + REGISTERED_NS * NS, 1)
        else:
            mask = sum(1 << j for j in matched)
            for j in range(16):
                check(cycle, f"match{j}", rise - FLAGS_BEFORE_NS * NS, mask >> j & 1)
            held = rise + REGISTERED_NS * NS
            check(cycle, "forced", held, 0)
            address = min(matched) if matched else 0
            for i in range(4):
                check(cycle, f"addr{i}", held, address >> i & 1)
            check(cycle, "hit", held, int(bool(matched)))

            delay, missing = cycle_delay(waves, fall, rise, vdd)
            if delay is None:
                notes.append(f"no delay ({missing})")
            else:
                delays.append(delay)
                notes.append(f"delay {delay * 1e9:.3f} ns")
            if matched and missed:
                high = min(waves.at(f"ml{j}", instant) for j in matched)
                low = max(waves.at(f"ml{j}", instant) for j in missed)
                margins.append(high - low)
                highs.append(high)
                notes.append(f"matched ML {high:.3f} V, missed ML {low:.3f} V")
            if matched or missed:
                after = instant + KICK_NS * NS
                kick = min([waves.at(f"ml{j}", after) - waves.at(f"ref{j}", after) for j in matched] +
                           [waves.at(f"ref{j}", after) - waves.at(f"ml{j}", after) for j in missed])
                kicks.append(kick)
                notes.append(f"input after the kick {kick * 1e3:.1f} mV")
            for line in steps:
                step = bias_step(waves, line, fall, rise, vdd)
                steps[line].append(step)
                notes.append(f"{line.upper()} step {step * 1e3:+.1f} mV")

        if flag_edges:
            done = waves.rising("done", vdd / 2, instant, rise + REGISTERED_NS * NS)
            if not done:
                raise Unusable(f"cycle {cycle}: MATCH changed but done did not rise after the sense")
            lead = done[0] - max(flag_edges)
            leads.append(lead)
            notes.append(f"done {lead * 1e9:.3f} ns after the last MATCH edge")
        lines.append(", ".join(notes))

    for figure, values in (("delay", delays), ("margin", margins), ("kick", kicks), ("done lead", leads),
                           ("bias step", steps["vbp"])):
        if not values:
            raise Unusable(f"{cases}: no cycle gives a {figure}")
    return [*lines, f"delay_ns = {max(delays) * 1e9:.4f}", f"margin_mv = {min(margins) * 1e3:.2f}",
            f"kick_mv = {min(kicks) * 1e3:.2f}", f"done_lead_ns = {min(leads) * 1e9:.4f}",
            f"matched_ml_mv = {min(highs) * 1e3:.2f}", f"vbp_step_mv = {max(steps['vbp'], key=abs) * 1e3:.2f}",
            f"vbc_step_mv = {max(steps['vbc'], key=abs) * 1e3:.2f}",
            f"errors = {errors}", f"checks = {checks}"]


def window(cases):
    """Start and stop of the window_ns line, in seconds, and the words after them."""
    for row in case_rows(cases):
        if row[0] == "window_ns":
            try:
                start, stop = float(row[1]) * NS, float(row[2]) * NS
            except (ValueError, IndexError):
                break
            if not start < stop:
                break
            return start, stop, row[3:]
    raise Unusable(f"{cases} gives no readable window_ns line")


def energy(waves, cases, vdd):
    start, stop, words = window(cases)
    try:
        if len(words) != 2 or words[0] != "searches":
            raise ValueError
        searches = int(words[1])
    except ValueError:
        raise Unusable(f"{cases} gives no number of searches after the window") from None
    if searches < 1:
        raise Unusable(f"{cases} gives no number of searches")
    # the source's current is negative while it delivers power
    joules = -vdd * waves.integral("ivdda", start, stop)
    return [f"energy_pj = {joules / searches * 1e12:.4f}"]


def standby(waves, cases, vdd):
    start, stop, _ = window(cases)
    amps = -waves.integral("ivdda", start, stop) / (stop - start)
    # the bias pin's current is written positive into the macro
    bias = waves.integral("ibias", start, stop) / (stop - start)
    return [f"idd_ua = {amps * 1e6:.4f}", f"ibias_ua = {bias * 1e6:.4f}"]


def wake(waves, cases, vdd):
    """Searches after the clock and the bias return from a stop: how many come out forced or wrong."""
    restart, cycles = None, []
    for row in case_rows(cases):
        try:
            if row[0] == "restart_ns":
                if len(row) != 2 or restart is not None:
                    raise ValueError
                restart = float(row[1]) * NS
                continue
            if len(row) != 7:
                raise ValueError
            cycle, fall, rise = int(row[0]), float(row[1]) * NS, float(row[2]) * NS
            key, mask, addr, hit = int(row[3], 16), int(row[4], 16), int(row[5]), int(row[6])
            if not fall < rise or not 0 <= mask < 1 << 16 or not 0 <= addr < 16 or hit not in (0, 1):
                raise ValueError
        except (ValueError, IndexError):
            raise Unusable(f"{cases}: unreadable case {' '.join(row)}") from None
        cycles.append((fall, rise, cycle, key, mask, addr, hit))
    if restart is None:
        raise Unusable(f"{cases} gives no restart_ns line")
    cycles.sort()
    if not cycles or cycles[-1][0] < restart:
        raise Unusable(f"{cases} holds no search after the restart")

    lines, good, flagged, errors = [], [], 0, 0
    for fall, rise, cycle, key, mask, addr, hit in cycles:
        held = rise + REGISTERED_NS * NS
        forced = level(waves.at("forced", held), vdd)
        if forced == 1:
            flagged += 1
            good.append(False)
            lines.append(f"cycle {cycle} (key 0x{key:04X}): flagged forced")
            continue
        wanted = [(f"match{j}", rise - FLAGS_BEFORE_NS * NS, mask >> j & 1) for j in range(16)]
        wanted += [(f"addr{i}", held, addr >> i & 1) for i in range(4)] + [("hit", held, hit)]
        wrong = [f"{name} reads {seen}" for name, when, bit in wanted
                 if (seen := level(waves.at(name, when), vdd)) != bit]
        if forced is None:
            wrong.append("forced reads None")
        if wrong:
            errors += 1
            lines.append(f"wrong: cycle {cycle} (key 0x{key:04X}), unflagged: " + ", ".join(wrong))
        good.append(not wrong)
    if not good[-1]:
        raise Unusable("the last search is flagged or wrong: the run did not reach a settled search")
    since = [ok for (fall, *_), ok in zip(cycles, good) if fall >= restart]
    settled = len(since)
    while settled > 0 and since[settled - 1]:
        settled -= 1
    return [*lines, f"errors = {errors}", f"flagged = {flagged}", f"wake_cycles = {settled}"]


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
