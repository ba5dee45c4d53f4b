"""Known-answer tests of benches/measure.py on waveforms written here."""
import bisect
import contextlib
import io
import os
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

VDD = 1.8
NS = 1e-9


def write_waves(folder, name, times, columns):
    names = ["time", *columns]
    lines = [" ".join(names)]
    for k, t in enumerate(times):
        lines.append(" ".join(f"{value:.9e}" for value in [t, *(columns[c][k] for c in columns)]))
    (Path(folder) / f"{name}.dat").write_text("\n".join(lines) + "\n")


def run(bench, folder, cases=None, vdd=VDD):
    """Figures printed by measure.py, or the exit code when it refuses."""
    os.environ["SIGNOFF_VDD"] = str(vdd)
    out = io.StringIO()
    argv = [bench, "--dir", str(folder)] + (["--cases", str(cases)] if cases else [])
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(io.StringIO()):
        code = measure.main(argv)
    if code:
        return code
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.getvalue().splitlines() if " = " in line}


def square(times, edges, start_level):
    """0/VDD levels that toggle at each edge time, with 0.1 ns ramps."""
    values = []
    for t in times:
        level = start_level
        for edge in edges:
            if t >= edge + 0.1 * NS:
                level = 1 - level
            elif t > edge:
                ramp = (t - edge) / (0.1 * NS)
                level = (1 - level) * ramp + level * (1 - ramp)
                break
            else:
                break
        values.append(level * VDD)
    return values


class FunctionCheck(unittest.TestCase):
    """Two searches: row 2 matches the first, nothing the second."""

    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.cases = Path(self.folder) / "cases.txt"
        self.cases.write_text("# cycle fall next key mask addr hit note\n"
                              "0 10 20 0x1234 0x0004 2 1 row 2\n"
                              "1 30 40 0x4321 0x0000 0 0 all miss\n")
        self.times = [k * 0.05 * NS for k in range(1001)]

    def waves(self, match2_edges=(14 * NS, 34 * NS), addr1_edges=(20.2 * NS, 40.2 * NS), hit_edges=(20.2 * NS, 40.2 * NS), extra=None):
        columns = {f"match{j}": [0.0] * len(self.times) for j in range(16)}
        columns["match2"] = square(self.times, match2_edges, 0)
        for i in range(4):
            columns[f"addr{i}"] = [0.0] * len(self.times)
        columns["addr1"] = square(self.times, addr1_edges, 0)
        columns["hit"] = square(self.times, hit_edges, 0)
        columns.update(extra or {})
        write_waves(self.folder, "function", self.times, columns)

    def test_clean_run_has_no_error(self):
        self.waves()
        figures = run("function", self.folder, self.cases)
        self.assertEqual(figures["errors"], 0)
        self.assertEqual(figures["checks"], 2 * 37)

    def test_table_reads_the_flags(self):
        self.waves()
        os.environ["SIGNOFF_VDD"] = str(VDD)
        out = io.StringIO()
        with contextlib.redirect_stdout(out):
            measure.main(["function", "--dir", self.folder, "--cases", str(self.cases), "--table"])
        self.assertIn("key 0x1234  MATCH 0x0004  ADDR  2  HIT 1", out.getvalue())
        self.assertIn("key 0x4321  MATCH 0x0000  ADDR  0  HIT 0", out.getvalue())

    def test_each_wrong_bit_counts_once(self):
        # row 5 flags the first search through both checks (2), HIT stays high in the second search (1)
        self.waves(hit_edges=(20.2 * NS,), extra={"match5": square(self.times, (14 * NS, 34 * NS), 0)})
        self.assertEqual(run("function", self.folder, self.cases)["errors"], 3)

    def test_flag_lost_in_the_high_phase_counts(self):
        # the flag rises in the search but drops at the next rising edge
        self.waves(match2_edges=(14 * NS, 20.5 * NS))
        self.assertEqual(run("function", self.folder, self.cases)["errors"], 1)

    def test_late_flag_counts(self):
        # the flag comes only after the next rising edge: wrong at the end of the search
        self.waves(match2_edges=(20.5 * NS, 34 * NS))
        self.assertEqual(run("function", self.folder, self.cases)["errors"], 1)

    def test_half_level_is_an_error(self):
        half = [VDD / 2] * len(self.times)
        self.waves(extra={"match9": half})
        self.assertEqual(run("function", self.folder, self.cases)["errors"], 4)

    def test_missing_file_fails(self):
        self.assertEqual(run("function", self.folder, self.cases), 1)

    def test_garbled_file_fails(self):
        (Path(self.folder) / "function.dat").write_text("time match0\n0 0\n1e-9 x\n2e-9 0\n")
        self.assertEqual(run("function", self.folder, self.cases), 1)

    def test_short_run_fails(self):
        self.times = self.times[:700]
        self.waves()
        self.assertEqual(run("function", self.folder, self.cases), 1)

    def test_missing_column_fails(self):
        self.waves()
        path = Path(self.folder) / "function.dat"
        lines = path.read_text().splitlines()
        path.write_text("\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")
        self.assertEqual(run("function", self.folder, self.cases), 1)

    def test_missing_supply_fails(self):
        self.waves()
        os.environ["SIGNOFF_VDD"] = ""
        with contextlib.redirect_stderr(io.StringIO()):
            self.assertEqual(measure.main(["function", "--dir", self.folder, "--cases", str(self.cases)]), 1)


def digital(changes, start=0):
    """Points of a 0/VDD line whose 0.1 ns ramps are centred on the (time in ns, new level) changes."""
    points, now = [(0.0, start * VDD)], start
    for t, new in sorted(changes):
        points += [((t - 0.05) * NS, now * VDD), ((t + 0.05) * NS, new * VDD)]
        now = new
    return points


def toggles(times, start=0):
    """Points of a 0/VDD line that toggles at each time in ns."""
    changes, now = [], start
    for t in sorted(times):
        now = 1 - now
        changes.append((t, now))
    return digital(changes, start)


def word_lines(prefix, width, changes):
    """Points of each bit of a word that takes the (time in ns, value) changes, from 0."""
    return {f"{prefix}{i}": digital([(t, value >> i & 1) for t, value in changes]) for i in range(width)}


def value_at(points, t):
    k = bisect.bisect_right([p[0] for p in points], t)
    if k == 0:
        return points[0][1]
    if k == len(points):
        return points[-1][1]
    (t0, v0), (t1, v1) = points[k - 1], points[k]
    return v0 if t1 == t0 else v0 + (v1 - v0) * (t - t0) / (t1 - t0)


def write_points(folder, name, signals, stop_ns):
    """A waveform file of piecewise-linear signals, on a time grid that holds every corner of them."""
    grid = {k * 0.5 * NS for k in range(int(stop_ns / 0.5) + 1)}
    grid |= {t for points in signals.values() for t, _ in points if 0 <= t <= stop_ns * NS}
    times = sorted(grid)
    write_waves(folder, name, times, {column: [value_at(points, t) for t in times] for column, points in signals.items()})


class SearchMeasure(unittest.TestCase):
    """Four searches with known edges: two timed, a forced one with a short low phase, and one after it.

    Every time below is where a line crosses VDD/2. Known answers of the base waveforms:
    cycle 0: last search-line edge 10.35 (bit 0; bit 15 at 10.15), last MATCH edge 14.55 (row 3; row 9 at
      14.05): delay 4.20 ns. SAE rises at 13.05, 2.65 ns into ramps from 10.4 ns: matched ML 0.3975 V (row 3,
      0.15 V/ns) and 0.53 V (row 9, 0.2 V/ns), single-miss ML 0.05 V (row 4) and 0.08 V (row 12): margin
      317.5 mV. 0.2 ns later the inputs are 227.5, 370, 150 and 120 mV: kick 120 mV. done at 15.05: lead 0.50 ns.
    cycle 1: search lines 30.15 (bit 0), 30.35 (bit 15); MATCH 33.45, 33.55, 33.65 and 34.05 (row 15 last):
      delay 3.70 ns. Matched ML 0.6625 V (row 0) and 0.477 V (row 15), single-miss 0.06 V (row 1) and 0.04 V
      (row 14): margin 417 mV, kick 140 mV. done at 34.35: lead 0.30 ns, the smallest.
    cycle 2, forced: SAE rises at 55.35, after the rising edge at 55; row 2's ML (0.46 V) is the only one
      above its reference, so MATCH reads 0x0004 at 61 ns, and FORCED reads 1 at 63 ns. Its MATCH edges end
      at 56.05, done at 56.55: lead 0.50 ns. ADDR reads 5, which must not be checked.
    cycle 3, after the forced one: SAE falls at 70.25 (from the forced sense) and rises at 73.05. Search line
      at 70.25, MATCH at 73.85 and 74.25: delay 4.00 ns, margin 347.5 mV, kick 150 mV, done lead 0.40 ns.
    Checks: 22 for each timed or after search, 17 for the forced one.
    Lowest matched ML at the sense: 397.5 mV (cycles 0 and 3).
    CHGB falls 0.3 ns after each fall. VBP settles at 0.80 V and VBC at 0.45 V; the sources' switch-on
    steps them by +12 and +4 mV (cycle 0), -7 and -9 mV (cycle 1) and +5 and 0 mV (cycle 3). The forced
    search's +50 mV step is not counted, nor is a sag of 30 mV 1.7 ns into each race.
    """

    CASES = ("# cycle fall_ns rise_ns key kind matched_rows single_miss_rows\n"
             "0 10.000 20.000 0x8001 timed 3,9 4,12\n"
             "1 30.000 40.000 0x0000 timed 0,15 1,14\n"
             "2 50.000 55.000 0x0002 forced 2 6\n"
             "3 70.000 80.000 0x0006 after 7 6\n")
    CYCLES = [(10, 20), (30, 40), (50, 55), (70, 80)]
    STOP_NS = 90

    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.cases = Path(self.folder) / "cases.txt"
        self.cases.write_text(self.CASES)
        self.lines = {0: [(10.35, 1), (30.15, 0)], 15: [(10.15, 1), (30.35, 0)], 1: [(50.35, 1)], 2: [(70.25, 1)]}
        self.flags = {9: [14.05, 33.55], 3: [14.55, 33.45], 0: [33.65, 55.85], 15: [34.05, 55.95],
                      2: [56.05, 73.85], 7: [74.25]}
        self.sae = [13.05, 20.35, 33.05, 40.35, 55.35, 70.25, 73.05, 80.35]
        self.done = [15.05, 30.35, 34.35, 50.35, 56.55, 70.35, 74.65]
        # (time, FORCED, ADDR, HIT) registered at each rising edge
        self.registered = [(20.2, 0, 3, 1), (40.2, 0, 0, 1), (55.2, 1, 5, 0), (80.2, 0, 7, 1)]
        # each cycle's ML: a ramp from 0.4 ns after the fall in V/ns, or a flat level in V
        self.ml = [{3: ("ramp", 0.15), 9: ("ramp", 0.20), 4: ("flat", 0.05), 12: ("flat", 0.08)},
                   {0: ("ramp", 0.25), 15: ("ramp", 0.18), 1: ("flat", 0.06), 14: ("flat", 0.04)},
                   {2: ("ramp", 0.10), 6: ("flat", 0.05)},
                   {7: ("ramp", 0.15), 6: ("flat", 0.05)}]
        self.refs = {}
        self.chgb = [10.3, 13.1, 30.3, 33.1, 50.3, 55.4, 70.3, 73.1]
        # each cycle's bias step at switch-on (V)
        self.vbp_steps = [0.012, -0.007, 0.050, 0.005]
        self.vbc_steps = [0.004, -0.009, 0.050, 0.0]
        self.vbp_restore = {}

    def bias_points(self, settled, steps, restore=None):
        points = [(0.0, settled)]
        for k, ((fall, _), step) in enumerate(zip(self.CYCLES, steps)):
            if restore and k in restore:
                points += [((fall - 4.0) * NS, settled), ((fall - 3.9) * NS, restore[k]), ((fall - 1.5) * NS, settled)]
            points += [((fall + 0.3) * NS, settled), ((fall + 0.4) * NS, settled + step), ((fall + 0.9) * NS, settled),
                       ((fall + 1.9) * NS, settled), ((fall + 2.0) * NS, settled - 0.03), ((fall + 2.5) * NS, settled)]
        return points

    def ml_points(self, row):
        points = [(0.0, 0.0)]
        for (fall, rise), rows in zip(self.CYCLES, self.ml):
            if row not in rows:
                continue
            shape, size = rows[row]
            top = size * (rise - fall - 0.4) if shape == "ramp" else size
            # ramps to the rising edge, holds through a forced sense, then resets
            points += [((fall + 0.3) * NS, 0.0), ((fall + 0.4) * NS, 0.0 if shape == "ramp" else size),
                       (rise * NS, top), ((rise + 3.5) * NS, top), ((rise + 4) * NS, 0.0)]
        return points

    def write(self, drop=()):
        signals = {}
        for i in range(16):
            changes = self.lines.get(i, [])
            signals[f"sl{i}"] = digital(changes)
            signals[f"slb{i}"] = digital([(t, 1 - bit) for t, bit in changes], start=1)
        for j in range(16):
            signals[f"match{j}"] = toggles(self.flags.get(j, []))
        for j in range(16):
            signals[f"ml{j}"] = self.ml_points(j)
        for j in range(16):
            signals[f"ref{j}"] = self.refs.get(j, [(0.0, 0.2)])
        signals["sae"] = toggles(self.sae)
        signals["done"] = toggles(self.done)
        signals["chgb"] = toggles(self.chgb, start=1)
        signals["vbp"] = self.bias_points(0.80, self.vbp_steps, self.vbp_restore)
        signals["vbc"] = self.bias_points(0.45, self.vbc_steps)
        signals.update(word_lines("addr", 4, [(t, addr) for t, _, addr, _ in self.registered]))
        signals["hit"] = digital([(t, hit) for t, _, _, hit in self.registered])
        signals["forced"] = digital([(t, forced) for t, forced, _, _ in self.registered])
        for name in drop:
            del signals[name]
        write_points(self.folder, "search", signals, self.STOP_NS)

    def figures(self):
        self.write()
        return run("search", self.folder, self.cases)

    def assertFigures(self, figures, delay=4.20, margin=317.5, kick=120.0, lead=0.30, errors=0, checks=83,
                      matched=397.5, vbp=12.0, vbc=-9.0):
        self.assertIsInstance(figures, dict, "measure.py refused the run")
        self.assertAlmostEqual(figures["matched_ml_mv"], matched, delta=0.5)
        self.assertAlmostEqual(figures["vbp_step_mv"], vbp, delta=0.3)
        self.assertAlmostEqual(figures["vbc_step_mv"], vbc, delta=0.3)
        self.assertAlmostEqual(figures["delay_ns"], delay, delta=0.005)
        self.assertAlmostEqual(figures["margin_mv"], margin, delta=0.5)
        self.assertAlmostEqual(figures["kick_mv"], kick, delta=0.5)
        self.assertAlmostEqual(figures["done_lead_ns"], lead, delta=0.005)
        self.assertEqual(figures["errors"], errors)
        self.assertEqual(figures["checks"], checks)

    def test_known_figures(self):
        self.assertFigures(self.figures())

    def test_delay_takes_the_last_flag_edge_in_either_row_order(self):
        # cycle 0 with the rows' edges swapped: row 9 last, at the end of the list
        self.flags[9], self.flags[3] = [14.55, 33.55], [14.05, 33.45]
        self.assertFigures(self.figures())

    def test_delay_takes_the_last_search_line_edge_in_either_bit_order(self):
        # cycle 0 with bit 15 last, at the end of the list
        self.lines[0], self.lines[15] = [(10.15, 1), (30.15, 0)], [(10.35, 1), (30.35, 0)]
        self.assertFigures(self.figures())

    def test_delay_counts_flag_edges_of_any_direction(self):
        # cycle 0: row 5 was set and drops last, at 14.85
        self.flags[5] = [5.0, 14.85]
        self.assertFigures(self.figures(), delay=4.50, lead=0.20)

    def test_margin_takes_the_worst_rows_in_either_order(self):
        # cycle 0 with the matched rows' ramps and the missed rows' levels swapped
        self.ml[0] = {3: ("ramp", 0.20), 9: ("ramp", 0.15), 4: ("flat", 0.08), 12: ("flat", 0.05)}
        self.assertFigures(self.figures())

    def test_worst_cycle_last(self):
        # cycle 3 becomes the worst for delay (row 7 at 74.75: 4.50 ns), margin (missed 0.10 V: 297.5 mV)
        # and kick (100 mV); cycle 0 the worst for the done lead (14.75 - 14.55 = 0.20 ns)
        self.flags[7] = [74.75]
        self.done[-1] = 75.25
        self.done[0] = 14.75
        self.ml[3][6] = ("flat", 0.10)
        self.assertFigures(self.figures(), delay=4.50, margin=297.5, kick=100.0, lead=0.20)

    def test_sense_is_the_first_rise_of_sae(self):
        # SAE in cycle 0 falls at 16.05 and rises again at 17.05: the sense is still at 13.05
        self.sae[1:1] = [16.05, 17.05]
        self.assertFigures(self.figures())

    def test_sense_after_a_forced_one_is_the_rise(self):
        # SAE rises in cycle 3 at 72.05 instead of 73.05: matched ML 0.2475 V, margin 197.5 mV; 0.2 ns later
        # the matched input is 0.2775 - 0.2 V: kick 77.5 mV
        self.sae[6] = 72.05
        self.assertFigures(self.figures(), margin=197.5, kick=77.5, matched=247.5)

    def test_matched_ml_takes_the_lowest_row_in_either_order(self):
        # cycle 1's row 15 ramps at 0.14 V/ns: 0.371 V at its sense, 2.65 ns into the ramp
        self.ml[1][15] = ("ramp", 0.14)
        self.assertFigures(self.figures(), margin=311.0, matched=371.0)
        self.ml[1] = {0: ("ramp", 0.14), 15: ("ramp", 0.25), 1: ("flat", 0.06), 14: ("flat", 0.04)}
        self.assertFigures(self.figures(), margin=311.0, matched=371.0)

    def test_bias_step_keeps_its_sign(self):
        self.vbp_steps[0] = -0.012
        self.assertFigures(self.figures(), vbp=-12.0)

    def test_bias_step_takes_the_largest_in_either_order(self):
        # a -15 mV step in cycle 1 outweighs cycle 0's +12 mV; swapped, cycle 0's -15 mV does
        self.vbp_steps[1] = -0.015
        self.assertFigures(self.figures(), vbp=-15.0)
        self.vbp_steps[:2] = [-0.015, 0.012]
        self.assertFigures(self.figures(), vbp=-15.0)

    def test_bias_step_is_against_the_end_of_restore(self):
        # VBP climbs back from 0.70 V through cycle 1's restore and settles 1.5 ns before the fall: the
        # earlier level must not enter the settled value
        self.vbp_restore[1] = 0.70
        self.assertFigures(self.figures())

    def test_no_switch_on_fails(self):
        self.chgb = [50.3, 55.4]
        self.assertEqual(self.figures(), 1)

    def test_negative_margin_keeps_its_sign(self):
        # a single-miss row of cycle 0 above a matched one
        self.ml[0][12] = ("flat", 0.50)
        self.assertFigures(self.figures(), margin=-102.5, kick=-300.0)

    def test_done_before_the_last_flag_gives_a_negative_lead(self):
        # done pulses at 14.30 to 14.40, before row 3's flag at 14.55, then rises again at 15.05
        self.done[0:0] = [14.30, 14.40]
        self.assertFigures(self.figures(), lead=-0.25)

    def test_cycle_without_matched_row_gives_no_margin(self):
        # cycle 3 matches no row: row 7 stays low, ADDR and HIT read 0; its flag edge is row 2's at 73.85
        self.cases.write_text(self.CASES.replace("after 7 6", "after - 6"))
        self.flags[7] = []
        self.registered[-1] = (80.2, 0, 0, 0)
        self.ml[3] = {6: ("flat", 0.05)}
        self.assertFigures(self.figures())

    def test_forced_search_reads_each_latch_against_its_own_reference(self):
        # row 6's reference sits at 0.03 V through the forced search, below its ML of 0.05 V: its flag must rise
        self.refs[6] = [(0.0, 0.2), (49 * NS, 0.2), (50 * NS, 0.03), (60 * NS, 0.03), (61 * NS, 0.2)]
        self.flags[6] = [56.05, 73.85]
        self.assertFigures(self.figures())
        self.flags[6] = []
        self.assertFigures(self.figures(), errors=1)

    def test_forced_search_gives_a_done_lead(self):
        # done rises 0.10 ns after the forced search's last flag edge (56.05, after the rising edge at 55)
        self.done[4] = 56.15
        self.assertFigures(self.figures(), lead=0.10)

    def test_wrong_flag_in_a_forced_search_counts(self):
        # row 2's flag does not rise in the forced search (and so does not fall in the next); the forced
        # search's last MATCH edge is then row 15's at 55.95, 0.60 ns before done
        self.flags[2] = []
        self.assertFigures(self.figures(), errors=1)

    def test_highest_address_counts_each_wrong_bit(self):
        # cycle 1 (rows 0 and 15) reports 15: four wrong bits
        self.registered[1] = (40.2, 0, 15, 1)
        self.assertFigures(self.figures(), errors=4)

    def test_address_of_a_forced_search_is_not_checked(self):
        self.registered[2] = (55.2, 1, 10, 1)
        self.assertFigures(self.figures())

    def test_forced_flag_counts(self):
        # FORCED stays low in the forced search, and stays high in the search after it
        self.registered[2] = (55.2, 0, 5, 0)
        self.assertFigures(self.figures(), errors=1)
        self.registered[2] = (55.2, 1, 5, 0)
        self.registered[3] = (80.2, 1, 7, 1)
        self.assertFigures(self.figures(), errors=1)

    def test_late_flag_counts(self):
        # row 3 sets only after the rising edge: wrong before it, and its edge leaves the delay window
        self.flags[3] = [20.3, 33.45]
        self.assertFigures(self.figures(), delay=4.00, errors=1, lead=0.30)

    def test_missing_flag_counts(self):
        # row 3 never sets in cycle 0: its flag is wrong there, and the delay of the flags that did move
        # falls from 4.20 to 4.00 ns, so only the error count tells that the search was wrong
        self.flags[3] = []
        self.assertFigures(self.figures(), delay=4.00, errors=1)

    def test_half_level_counts(self):
        self.write()
        path = Path(self.folder) / "search.dat"
        lines = path.read_text().splitlines()
        k = lines[0].split().index("hit")
        path.write_text("\n".join([lines[0]] + [" ".join(f"{VDD / 2}" if i == k else word for i, word in enumerate(line.split()))
                                                for line in lines[1:]]) + "\n")
        self.assertFigures(run("search", self.folder, self.cases), errors=3)

    def test_no_done_rise_fails(self):
        self.done = []
        self.assertEqual(self.figures(), 1)

    def test_no_sense_fails(self):
        self.sae = [55.35, 70.25, 73.05, 80.35]
        self.assertEqual(self.figures(), 1)

    def test_forced_sense_before_the_edge_fails(self):
        self.sae[4] = 54.35
        self.assertEqual(self.figures(), 1)

    def test_no_flag_edge_fails(self):
        self.flags = {}
        self.assertEqual(self.figures(), 1)

    def test_missing_column_fails(self):
        for column in ("done", "forced", "ref7", "sae", "chgb", "vbp", "vbc"):
            with self.subTest(column=column):
                self.write(drop=(column,))
                self.assertEqual(run("search", self.folder, self.cases), 1)

    def test_short_run_fails(self):
        self.STOP_NS = 85
        self.assertEqual(self.figures(), 1)

    def test_garbled_case_fails(self):
        for old, new in (("after 7 6", "late 7 6"), ("after 7 6", "after 16 6"), ("after 7 6", "after 7"),
                         ("after 7 6", "after 7 7"), ("70.000 80.000", "80.000 70.000"), ("0x0006", "key")):
            with self.subTest(case=new):
                self.cases.write_text(self.CASES.replace(old, new))
                self.assertEqual(self.figures(), 1)

    def test_missing_file_fails(self):
        self.assertEqual(run("search", self.folder, self.cases), 1)


class WakeMeasure(unittest.TestCase):
    """Four searches after a restart at 100 ns; each one good, flagged (FORCED high) or wrong."""

    CASES = ("# cycle fall_ns rise_ns key mask addr hit\n"
             "restart_ns 100.000\n"
             "0 110.000 120.000 0x1234 0x0004 2 1\n"
             "1 130.000 140.000 0x4321 0x0000 0 0\n"
             "2 150.000 160.000 0x1234 0x0104 2 1\n"
             "3 170.000 180.000 0x5555 0x8000 15 1\n")
    WANTED = [(110, 120, 0x0004, 2, 1), (130, 140, 0x0000, 0, 0), (150, 160, 0x0104, 2, 1), (170, 180, 0x8000, 15, 1)]

    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.cases = Path(self.folder) / "cases.txt"
        self.cases.write_text(self.CASES)

    def write(self, outcomes, extra=None):
        """outcomes: per cycle, "good", "flagged" (FORCED high, flags and address wrong), or a dict of
        wrong values among mask, addr, hit and forced."""
        flags, registered = [], []
        for (fall, rise, mask, addr, hit), outcome in zip(self.WANTED, outcomes):
            forced = 0
            if outcome == "flagged":
                mask, addr, hit, forced = mask ^ 0x00F0, addr ^ 5, 1 - hit, 1
            elif outcome != "good":
                mask, addr, hit = outcome.get("mask", mask), outcome.get("addr", addr), outcome.get("hit", hit)
                forced = outcome.get("forced", 0)
            flags.append((fall + 4, mask))
            registered.append((rise + 0.2, forced, addr, hit))
        signals = word_lines("match", 16, flags)
        signals.update(word_lines("addr", 4, [(t, addr) for t, _, addr, _ in registered]))
        signals["hit"] = digital([(t, hit) for t, _, _, hit in registered])
        signals["forced"] = digital([(t, forced) for t, forced, _, _ in registered])
        signals.update(extra or {})
        write_points(self.folder, "wake", signals, 190)
        return run("wake", self.folder, self.cases)

    def test_all_good(self):
        self.assertEqual(self.write(["good"] * 4), {"errors": 0, "flagged": 0, "wake_cycles": 0})

    def test_flagged_first(self):
        self.assertEqual(self.write(["flagged", "good", "good", "good"]), {"errors": 0, "flagged": 1, "wake_cycles": 1})

    def test_good_then_flagged(self):
        # a good search before a flagged one does not end the wake
        self.assertEqual(self.write(["good", "flagged", "good", "good"]), {"errors": 0, "flagged": 1, "wake_cycles": 2})

    def test_flagged_then_wrong(self):
        figures = self.write(["flagged", {"addr": 3}, "good", "good"])
        self.assertEqual(figures, {"errors": 1, "flagged": 1, "wake_cycles": 2})

    def test_wrong_cycle_counts_once(self):
        # five wrong bits in one search are one wrong search
        figures = self.write(["good", "good", {"mask": 0x0F04, "hit": 0}, "good"])
        self.assertEqual(figures, {"errors": 1, "flagged": 0, "wake_cycles": 3})

    def test_each_kind_of_wrong_bit_counts(self):
        for outcome in ({"mask": 0x0000}, {"addr": 0}, {"hit": 0}):
            with self.subTest(outcome=outcome):
                self.assertEqual(self.write(["good", "good", outcome, "good"]), {"errors": 1, "flagged": 0, "wake_cycles": 3})

    def test_unknown_forced_is_wrong(self):
        # FORCED at half the supply when the second search's is read, at 148 ns
        extra = {"forced": [(0.0, 0.0), (141 * NS, 0.0), (142 * NS, VDD / 2), (150 * NS, VDD / 2), (151 * NS, 0.0)]}
        self.assertEqual(self.write(["good"] * 4, extra=extra), {"errors": 1, "flagged": 0, "wake_cycles": 2})

    def test_half_level_flag_is_wrong(self):
        extra = {"match9": [(0.0, 0.0), (150 * NS, 0.0), (151 * NS, VDD / 2), (162 * NS, VDD / 2), (163 * NS, 0.0)]}
        self.assertEqual(self.write(["good"] * 4, extra=extra), {"errors": 1, "flagged": 0, "wake_cycles": 3})

    def test_search_before_the_restart_is_not_counted(self):
        self.cases.write_text(self.CASES.replace("restart_ns 100.000", "restart_ns 125.000"))
        self.assertEqual(self.write(["flagged", "flagged", "good", "good"]), {"errors": 0, "flagged": 2, "wake_cycles": 1})

    def test_last_search_flagged_fails(self):
        self.assertEqual(self.write(["good", "good", "good", "flagged"]), 1)

    def test_last_search_wrong_fails(self):
        self.assertEqual(self.write(["good", "good", "good", {"hit": 0}]), 1)

    def test_no_restart_fails(self):
        self.cases.write_text(self.CASES.replace("restart_ns 100.000\n", ""))
        self.assertEqual(self.write(["good"] * 4), 1)

    def test_garbled_case_fails(self):
        for old, new in (("15 1\n", "15\n"), ("0x8000", "mask"), ("15 1\n", "16 1\n"), ("restart_ns 100.000", "restart_ns soon")):
            with self.subTest(case=new):
                self.cases.write_text(self.CASES.replace(old, new))
                self.assertEqual(self.write(["good"] * 4), 1)

    def test_missing_column_fails(self):
        self.write(["good"] * 4)
        path = Path(self.folder) / "wake.dat"
        lines = [line.split() for line in path.read_text().splitlines()]
        k = lines[0].index("forced")
        path.write_text("\n".join(" ".join(w for i, w in enumerate(line) if i != k) for line in lines) + "\n")
        self.assertEqual(run("wake", self.folder, self.cases), 1)

    def test_short_run_fails(self):
        self.write(["good"] * 4)
        path = Path(self.folder) / "wake.dat"
        lines = path.read_text().splitlines()
        path.write_text("\n".join(line for line in lines if line.startswith("time") or float(line.split()[0]) < 185 * NS) + "\n")
        self.assertEqual(run("wake", self.folder, self.cases), 1)


class SupplyMeasures(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.cases = Path(self.folder) / "cases.txt"
        self.times = [k * 0.5 * NS for k in range(401)]

    def test_energy_of_a_known_current(self):
        # 1 mA for 160 ns at 1.8 V over 8 searches: 36 pJ each
        self.cases.write_text("window_ns 20 180 searches 8\n")
        write_waves(self.folder, "energy", self.times, {"ivdda": [-1e-3] * len(self.times)})
        self.assertAlmostEqual(run("energy", self.folder, self.cases)["energy_pj"], 36.0, places=3)

    def test_energy_follows_the_supply(self):
        # the same 1 mA at 1.62 V: 32.4 pJ a search, not the 36 pJ of a fixed 1.8 V
        self.cases.write_text("window_ns 20 180 searches 8\n")
        write_waves(self.folder, "energy", self.times, {"ivdda": [-1e-3] * len(self.times)})
        self.assertAlmostEqual(run("energy", self.folder, self.cases, vdd=1.62)["energy_pj"], 32.4, places=3)

    def test_energy_counts_only_the_window(self):
        self.cases.write_text("window_ns 20 180 searches 8\n")
        current = [-1e-3 if 20 * NS <= t <= 100 * NS else 0.0 for t in self.times]
        write_waves(self.folder, "energy", self.times, {"ivdda": current})
        self.assertAlmostEqual(run("energy", self.folder, self.cases)["energy_pj"], 18.0, delta=0.2)

    def test_energy_without_window_fails(self):
        self.cases.write_text("# nothing\n0 0x1234\n")
        write_waves(self.folder, "energy", self.times, {"ivdda": [-1e-3] * len(self.times)})
        self.assertEqual(run("energy", self.folder, self.cases), 1)

    def test_energy_without_a_number_of_searches_fails(self):
        write_waves(self.folder, "energy", self.times, {"ivdda": [-1e-3] * len(self.times)})
        for line in ("window_ns 20 180", "window_ns 20 180 searches", "window_ns 20 180 searches 0",
                     "window_ns 20 180 searches eight", "window_ns 20 180 8"):
            with self.subTest(line=line):
                self.cases.write_text(line + "\n")
                self.assertEqual(run("energy", self.folder, self.cases), 1)

    def test_standby_of_a_known_current(self):
        # 5 uA from the supply and 10 uA into the bias pin in the window, other currents before it
        self.cases.write_text("window_ns 100 200\n")
        current = [-5e-6 if t > 90 * NS else -1e-3 for t in self.times]
        bias = [10e-6 if t > 90 * NS else 40e-6 for t in self.times]
        write_waves(self.folder, "standby", self.times, {"ivdda": current, "ibias": bias})
        figures = run("standby", self.folder, self.cases)
        self.assertAlmostEqual(figures["idd_ua"], 5.0, delta=0.005)
        self.assertAlmostEqual(figures["ibias_ua"], 10.0, delta=0.005)

    def test_standby_bias_current_keeps_its_sign_and_window(self):
        # the bias pin sources 2 uA for the first half of the window and sinks 6 uA for the second: 2 uA in
        self.cases.write_text("window_ns 100 200\n")
        bias = [-2e-6 if t <= 150 * NS else 6e-6 for t in self.times]
        write_waves(self.folder, "standby", self.times, {"ivdda": [-5e-6] * len(self.times), "ibias": bias})
        self.assertAlmostEqual(run("standby", self.folder, self.cases)["ibias_ua"], 2.0, delta=0.05)

    def test_standby_supply_current_keeps_its_sign(self):
        # a supply that takes 5 uA back reads -5 uA, never +5 uA
        self.cases.write_text("window_ns 100 200\n")
        write_waves(self.folder, "standby", self.times, {"ivdda": [5e-6] * len(self.times), "ibias": [1e-5] * len(self.times)})
        self.assertAlmostEqual(run("standby", self.folder, self.cases)["idd_ua"], -5.0, delta=0.005)

    def test_standby_averages_over_the_whole_window(self):
        # 160 ns: 5 uA for its first 40 ns and 1 uA after, 2 uA on average (a fixed 100 ns gives 2.6 or 3.2 uA)
        self.cases.write_text("window_ns 20 180\n")
        current = [-5e-6 if t <= 60 * NS else -1e-6 for t in self.times]
        write_waves(self.folder, "standby", self.times, {"ivdda": current, "ibias": [1e-5] * len(self.times)})
        self.assertAlmostEqual(run("standby", self.folder, self.cases)["idd_ua"], 2.0, delta=0.02)

    def test_standby_without_bias_column_fails(self):
        self.cases.write_text("window_ns 100 200\n")
        write_waves(self.folder, "standby", self.times, {"ivdda": [-5e-6] * len(self.times)})
        self.assertEqual(run("standby", self.folder, self.cases), 1)

    def test_standby_window_beyond_the_run_fails(self):
        self.cases.write_text("window_ns 100 400\n")
        write_waves(self.folder, "standby", self.times, {"ivdda": [-5e-6] * len(self.times), "ibias": [1e-5] * len(self.times)})
        self.assertEqual(run("standby", self.folder, self.cases), 1)


if __name__ == "__main__":
    unittest.main()
