"""Known-answer tests of the model bench's fits, its reading of the model's edges and its deck handling."""
import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import model_bench  # noqa: E402
import model_fit  # noqa: E402
from measure import Unusable  # noqa: E402

VDD = 1.8
NS = 1e-9
CASES = ROOT / "tests/cases"


def value_at(points, t):
    """A piecewise-linear column given by (time in ns, value) points, held flat outside them."""
    if t <= points[0][0]:
        return points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    return points[-1][1]


def edge(level_before, mid, rise_ns=0.1):
    """Points of a full-swing edge through mid-swing at mid (ns)."""
    return [(mid - rise_ns / 2, level_before * VDD), (mid + rise_ns / 2, (1 - level_before) * VDD)]


def write_columns(folder, name, columns, stop):
    """A wrdata file of piecewise-linear columns, sampled at every corner of every column."""
    times = sorted({0.0, stop, *(t for points in columns.values() for t, _ in points)})
    lines = [" ".join(["time", *columns])]
    lines += [" ".join(f"{v:.12e}" for v in [t * NS, *(value_at(points, t) for points in columns.values())]) for t in times]
    path = Path(folder) / f"{name}.dat"
    path.write_text("\n".join(lines) + "\n")
    return measure.Waves(path)


def race_columns():
    """One timed search (fall at 10 ns, rise at 20 ns) and a forced one (30 to 32 ns), with known answers:
    replica 100 V/us from 1.0 ns after the fall, sense 1.5 ns after its trip, row 0 matched at 200 V/us and
    rising 0.7 ns after the sense, row 1 at 80 mV on 16 uA and falling 0.9 ns after it, status cleared
    0.8 ns after the fall and latched 0.2 ns after the last flag, row 0 half discharged 0.3 ns after the
    rise, and the forced sense 0.8 ns after its rising edge."""
    return {
        "clk_src": [(0, VDD), *edge(1, 10.05), *edge(0, 20.05), *edge(1, 30.05), *edge(0, 32.05)],
        "rml": [(11.05, 0), (14.05, 0.3), (20.05, 0.3), (20.5, 0), (31.05, 0), (32.0, 0.095), (32.5, 0)],
        "sae": [(0, 0), *edge(0, 14.55), *edge(1, 20.5), *edge(0, 32.85)],
        "ml0": [(11.25, 0), (14.75, 0.7), (20.05, 0.7), (20.65, 0)],
        "ml1": [(11.0, 0), (11.5, 0.08), (20.05, 0.08), (20.5, 0)],
        "i_ml0": [(0, 0)],
        "i_ml1": [(11.0, 0), (11.5, 16e-6), (20.05, 16e-6), (20.5, 0)],
        "ref0": [(0, 0.2)],
        "ref1": [(0, 0.2)],
        "match0": [(0, 0), *edge(0, 15.25)],
        "match1": [(0, VDD), *edge(1, 15.45)],
        "done": [(0, VDD), *edge(1, 10.85), *edge(0, 15.65)],
    }


RACE_CYCLES = CASES / "model_fit_cycles.txt"


class RaceFit(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)

    def fit(self, **changes):
        columns = race_columns()
        columns.update(changes)
        waves = write_columns(self.folder, "race", columns, 40.0)
        return model_fit.race_fit(waves, model_fit.race_cycles(RACE_CYCLES), VDD)

    def test_known_answers(self):
        found = self.fit()
        wanted = {"replica_rate": 1e8, "row_rate": 2e8, "d_start": 1.0 * NS, "d_det": 1.5 * NS, "i_row": 16e-6,
                  "r_stack": 5000.0, "d_status": 0.2 * NS, "d_clear": 0.8 * NS, "d_reset": 0.3 * NS, "d_forced": 0.8 * NS}
        for name, value in wanted.items():
            self.assertEqual(len(found[name]), 1, name)
            self.assertAlmostEqual(found[name][0] / value, 1.0, places=6, msg=name)
        (x0, d0, up0), (x1, d1, up1) = found["latch"]
        self.assertAlmostEqual(x0, 0.46, places=9)
        self.assertAlmostEqual(d0 / NS, 0.7, places=6)
        self.assertTrue(up0)
        self.assertAlmostEqual(x1, -0.12, places=9)
        self.assertAlmostEqual(d1 / NS, 0.9, places=6)
        self.assertFalse(up1)

    def test_late_sense_is_read_as_such(self):
        found = self.fit(sae=[(0, 0), *edge(0, 15.05), *edge(1, 20.5), *edge(0, 32.85)])
        self.assertAlmostEqual(found["d_det"][0] / NS, 2.0, places=6)
        self.assertAlmostEqual(found["latch"][0][1] / NS, 0.2, places=6)

    def test_replica_that_never_trips_fails(self):
        with self.assertRaises(Unusable):
            self.fit(rml=[(11.05, 0), (14.05, 0.15), (20.5, 0)])

    def test_missing_column_fails(self):
        columns = race_columns()
        del columns["sae"]
        waves = write_columns(self.folder, "race", columns, 40.0)
        with self.assertRaises(Unusable):
            model_fit.race_fit(waves, model_fit.race_cycles(RACE_CYCLES), VDD)

    def test_missing_row_without_current_fails(self):
        with self.assertRaises(Unusable):
            self.fit(i_ml1=[(0, 0)])

    def test_clock_edge_missing_or_doubled_fails(self):
        with self.assertRaises(Unusable):
            self.fit(clk_src=[(0, VDD), *edge(1, 10.05), *edge(0, 20.05), *edge(1, 30.05)])
        with self.assertRaises(Unusable):
            self.fit(clk_src=[(0, VDD), *edge(1, 10.05), *edge(0, 10.3), *edge(1, 10.4), *edge(0, 20.05),
                              *edge(1, 30.05), *edge(0, 32.05)])

    def test_no_forced_sense_fails(self):
        with self.assertRaises(Unusable):
            self.fit(sae=[(0, 0), *edge(0, 14.55), *edge(1, 20.5)])

    def test_latch_delay_takes_the_last_flag_crossing(self):
        # row 0's flag glitches up at 15.05 and back at 15.15 before it rises for good at 15.25
        found = self.fit(match0=[(0, 0), *edge(0, 15.05, 0.02), *edge(1, 15.15, 0.02), *edge(0, 15.25)])
        self.assertAlmostEqual(found["latch"][0][1] / NS, 0.7, places=6)
        self.assertAlmostEqual(found["d_status"][0] / NS, 0.2, places=6)


class RaceCycles(unittest.TestCase):

    def test_generated_table(self):
        cycles = model_fit.race_cycles(ROOT / "tests/cases/model_race_cycles.txt")
        self.assertEqual([c.kind for c in cycles], ["warm", "timed", "timed", "timed", "forced"])
        self.assertEqual(cycles[1].misses, (0, 1))
        self.assertEqual(cycles[3].misses, (16, 15))
        self.assertAlmostEqual(cycles[4].rise - cycles[4].fall, 2 * NS)

    def test_garbled_and_missing_tables_fail(self):
        folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, folder)
        for text in ("1 50 60 0xA5C3 timed 0\n", "1 50 60 0xA5C3 sometimes 0 1\n", "1 60 50 0xA5C3 timed 0 1\n",
                     "1 50 60 0xA5C3 timed 0 17\n"):
            (folder / "cycles.txt").write_text(text)
            with self.assertRaises(Unusable, msg=text):
                model_fit.race_cycles(folder / "cycles.txt")
        with self.assertRaises(Unusable):
            model_fit.race_cycles(folder / "none.txt")


class LatchLaw(unittest.TestCase):

    @staticmethod
    def points(d_rise, d_fall, tau, inputs):
        return [(x, ((d_rise if x > 0 else d_fall) + tau * math.log(0.1 / abs(x))) * NS, x > 0) for x in inputs]

    def test_known_law(self):
        d_rise, d_fall, tau = model_fit.latch_law(self.points(0.7, 0.9, 0.12, [0.41, 0.48, -0.115, -0.19]))
        self.assertAlmostEqual(d_rise / NS, 0.7, places=9)
        self.assertAlmostEqual(d_fall / NS, 0.9, places=9)
        self.assertAlmostEqual(tau / NS, 0.12, places=9)

    def test_order_of_points_does_not_matter(self):
        points = self.points(0.7, 0.9, 0.12, [0.41, 0.48, -0.115, -0.19])
        self.assertEqual(model_fit.latch_law(points), model_fit.latch_law(points[::-1]))

    def test_flag_against_its_input_fails(self):
        points = self.points(0.7, 0.9, 0.12, [0.41, -0.115, -0.19])
        points[1] = (points[1][0], points[1][1], True)
        with self.assertRaises(Unusable):
            model_fit.latch_law(points)

    def test_faster_on_smaller_inputs_fails(self):
        with self.assertRaises(Unusable):
            model_fit.latch_law(self.points(0.7, 0.9, -0.05, [0.41, 0.48, -0.115, -0.19]))

    def test_one_edge_or_no_spread_fails(self):
        with self.assertRaises(Unusable):
            model_fit.latch_law(self.points(0.7, 0.9, 0.1, [-0.115, -0.19]))
        with self.assertRaises(Unusable):
            model_fit.latch_law(self.points(0.7, 0.9, 0.1, [0.4, -0.115]))


class SearchLines(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)

    def waves(self, key_edges, sl_delays, slb_delays):
        """Key edges at the given mid times, rising first; SL follows each after its delay, SLB inverted."""
        key, sl, slb = [(0, 0)], [(0, 0)], [(0, VDD)]
        for n, (t, d_sl, d_slb) in enumerate(zip(key_edges, sl_delays, slb_delays)):
            level = n % 2
            key += edge(level, t)
            sl += edge(level, t + d_sl)
            slb += edge(1 - level, t + d_slb)
        return write_columns(self.folder, "column", {"key_src": key, "sl": sl, "slb": slb}, 20.0)

    def test_rising_and_falling_delays(self):
        rise, fall = model_fit.search_line_delays(self.waves([2, 7], [0.15, 0.2], [0.3, 0.25]), VDD)
        self.assertAlmostEqual(rise / NS, 0.3, places=6)
        self.assertAlmostEqual(fall / NS, 0.25, places=6)

    def test_slowest_edge_of_a_kind_in_either_order(self):
        for late in (0, 1):
            slb = [0.2, 0.2, 0.2, 0.2]
            slb[2 * late] = 0.35
            rise, fall = model_fit.search_line_delays(self.waves([2, 6, 10, 14], [0.1] * 4, slb), VDD)
            self.assertAlmostEqual(rise / NS, 0.35, places=6)
            self.assertAlmostEqual(fall / NS, 0.2, places=6)

    def test_line_that_does_not_switch_fails(self):
        waves = write_columns(self.folder, "column", {"key_src": [(0, 0), *edge(0, 2), *edge(1, 7)],
                                                       "sl": [(0, 0), *edge(0, 2.2), *edge(1, 7.2)], "slb": [(0, VDD)]}, 20.0)
        with self.assertRaises(Unusable):
            model_fit.search_line_delays(waves, VDD)

    def test_one_kind_of_edge_fails(self):
        with self.assertRaises(Unusable):
            model_fit.search_line_delays(self.waves([2], [0.1], [0.2]), VDD)


class Combined(unittest.TestCase):

    def found(self):
        return {"replica_rate": [1.0e8, 1.2e8], "row_rate": [2e8, 2e8], "d_start": [1.0 * NS], "d_det": [1.5 * NS],
                "i_row": [15e-6, 17e-6], "r_stack": [5000.0], "d_clear": [0.8 * NS], "d_reset": [0.3 * NS],
                "d_forced": [0.8 * NS], "d_status": [0.3 * NS, 0.2 * NS],
                "latch": LatchLaw.points(0.7, 0.9, 0.12, [0.41, 0.48, -0.115, -0.19])}

    def test_known_parameters(self):
        got = model_fit.combined(self.found(), (0.2 * NS, 0.25 * NS))
        wanted = {"i_row": 16e-6, "c_ml": 80e-15, "r_stack": 5000.0, "replica_ratio": 0.55, "d_start": 1.0,
                  "d_sl": 0.2, "d_sl_fall": 0.25, "d_det": 1.5, "d_forced": 0.8, "d_latch": 0.7, "d_latch_fall": 0.9,
                  "dv_latch": 0.1, "tau_latch": 0.12, "d_status": 0.2, "d_clear": 0.8, "d_reset": 0.3}
        self.assertEqual(set(got), set(wanted))
        for name, value in wanted.items():
            self.assertAlmostEqual(got[name] / value, 1.0, places=9, msg=name)

    def test_thinnest_status_lead_in_either_order(self):
        found = self.found()
        found["d_status"].reverse()
        self.assertAlmostEqual(model_fit.combined(found, (0.2 * NS, 0.25 * NS))["d_status"], 0.2)

    def test_missing_measurement_fails(self):
        for name in ("row_rate", "i_row", "d_status", "d_forced"):
            found = self.found()
            found[name] = []
            with self.assertRaises(Unusable, msg=name):
                model_fit.combined(found, (0.2 * NS, 0.25 * NS))

    def test_printed_units(self):
        lines = model_fit.printed(model_fit.combined(self.found(), (0.2 * NS, 0.25 * NS)))
        self.assertIn("i_row_ua = 16.0000", lines)
        self.assertIn("c_ml_ff = 80.0000", lines)
        self.assertIn("r_stack_kohm = 5.0000", lines)
        self.assertIn("d_latch_fall_ns = 0.9000", lines)


class ModelEdges(unittest.TestCase):
    """tests/cases/model_events.txt: SL bit 0 rises at 10.3 ns, MATCH bit 1 falls at 14.5 ns and rises
    again at 34.0 ns, DONE rises at 14.7 ns; bit 15 of the search lines changes at 30.2 ns."""

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)

    def waves(self, events=CASES / "model_events.txt"):
        model_fit.write_event_waves(events, self.folder / "model.dat", VDD)
        return measure.Waves(self.folder / "model.dat")

    def assertTimes(self, found, wanted_ns):
        self.assertEqual(len(found), len(wanted_ns))
        for time, wanted in zip(found, wanted_ns):
            self.assertAlmostEqual(time / NS, wanted, places=9)

    def test_edges_land_on_their_bits(self):
        waves = self.waves()
        start, stop = 1 * NS, 40 * NS
        self.assertTimes(waves.rising("sl0", VDD / 2, start, stop), [10.3])
        self.assertTimes(waves.crossings("slb0", VDD / 2, start, stop), [10.3])
        self.assertTimes(waves.crossings("sl15", VDD / 2, start, stop), [30.2])
        self.assertTimes(waves.crossings("match1", VDD / 2, start, stop), [14.5, 34.0])
        self.assertTimes(waves.rising("match1", VDD / 2, start, stop), [34.0])
        self.assertTimes(waves.crossings("match14", VDD / 2, start, stop), [])
        self.assertTimes(waves.rising("done", VDD / 2, start, stop), [14.7])
        self.assertAlmostEqual(waves.time[0] / NS, 0.2)
        self.assertAlmostEqual(waves.time[-1] / NS, 40.0)

    def test_delay_of_the_model_edges(self):
        waves = self.waves()
        delay, _ = measure.cycle_delay(waves, 10.0 * NS, 20.0 * NS, VDD)
        self.assertAlmostEqual(delay / NS, 4.2, places=9)

    def rewritten(self, old, new):
        text = (CASES / "model_events.txt").read_text()
        self.assertIn(old, text)
        path = self.folder / "events.txt"
        path.write_text(text.replace(old, new))
        return path

    def test_unknown_bit_after_the_start_fails(self):
        with self.assertRaises(Unusable):
            self.waves(self.rewritten("14.5000 0000000000000001 0000000000000000 0", "14.5000 0000000000000001 000000000000000x 0"))

    def test_missing_end_or_garbled_line_fails(self):
        with self.assertRaises(Unusable):
            self.waves(self.rewritten("end 40.0000", ""))
        with self.assertRaises(Unusable):
            self.waves(self.rewritten("14.7000 0000000000000001 0000000000000000 1", "14.7000 000000000000001 0000000000000000 1"))
        with self.assertRaises(Unusable):
            self.waves(self.folder / "none.txt")


class SearchDelay(unittest.TestCase):
    """delay_ns as the search figures define it, on two timed searches and a forced one."""

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)
        self.cases = self.folder / "cases.txt"
        self.cases.write_text("1 10 20 0xA5C3 timed 0 1\n2 30 40 0xA5C2 timed 1 0\n3 50 52 0xA5C3 forced 0 1\n")

    def waves(self, first, second, forced=3.0):
        columns = {f"sl{i}": [(0, 0)] for i in range(16)}
        columns.update({f"slb{i}": [(0, VDD)] for i in range(16)})
        columns.update({f"match{j}": [(0, 0)] for j in range(16)})
        columns["sl0"] = [(0, 0), *edge(0, 10.3), *edge(1, 30.3), *edge(0, 50.3)]
        columns["slb0"] = [(0, VDD), *edge(1, 10.4), *edge(0, 30.4), *edge(1, 50.4)]
        columns["match0"] = [(0, 0), *edge(0, 10.4 + first), *edge(1, 30.4 + second), *edge(0, 50.4 + forced)]
        return write_columns(self.folder, "model", columns, 60.0)

    def test_worst_timed_search_in_either_order(self):
        self.assertAlmostEqual(measure.search_delay(self.waves(4.5, 4.8), self.cases, VDD) / NS, 4.8, places=6)
        self.assertAlmostEqual(measure.search_delay(self.waves(4.8, 4.5), self.cases, VDD) / NS, 4.8, places=6)

    def test_forced_search_does_not_count(self):
        self.assertAlmostEqual(measure.search_delay(self.waves(4.5, 4.6, forced=1.0), self.cases, VDD) / NS, 4.6, places=6)

    def test_no_flag_edge_fails(self):
        waves = self.waves(4.5, 4.8)
        for name in ("match0",):
            waves.columns[name] = [0.0] * len(waves.time)
        with self.assertRaises(Unusable):
            measure.search_delay(waves, self.cases, VDD)


class ModelRun(unittest.TestCase):
    """The model itself on tests/cases/model_stim.txt: row 0 holds 0xA5C3 and row 1 0xA5C2, the first
    search matches row 1 and the second row 0, so row 1's flag falls at one missing bit. With a row's
    16 uA into 80 fF and half its rate on the replica, the race to VREF takes 2 ns."""

    PARAMETERS = {"i_row": 16e-6, "c_ml": 80e-15, "r_stack": 5000.0, "replica_ratio": 0.5, "d_start": 0.3, "d_sl": 0.2,
                  "d_sl_fall": 0.25, "d_det": 1.5, "d_latch": 0.7, "d_latch_fall": 0.9, "dv_latch": 0.12,
                  "tau_latch": 0.1, "d_status": 0.2}

    def setUp(self):
        if not shutil.which("iverilog") or not shutil.which("vvp"):
            self.fail("Icarus Verilog is not installed")
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)

    def run_model(self, parameters, stim=CASES / "model_stim.txt"):
        saved = model_bench.SEARCH_STIM
        model_bench.SEARCH_STIM = stim
        try:
            return model_bench.run_model(parameters, self.folder, VDD)
        finally:
            model_bench.SEARCH_STIM = saved

    def test_known_search_delay(self):
        waves = self.run_model(self.PARAMETERS)
        # row 1 settles at 16 uA x 5 kohm = 80 mV, 120 mV below VREF: the falling flag takes exactly
        # d_latch_fall; the search line that changes (bit 0) rises
        wanted = 0.3 + 2.0 + 1.5 + 0.9 - 0.2
        self.assertAlmostEqual(measure.cycle_delay(waves, 50 * NS, 60 * NS, VDD)[0] / NS, wanted, delta=0.011)

    def test_doubled_capacitance_doubles_the_race(self):
        waves = self.run_model(dict(self.PARAMETERS, c_ml=160e-15))
        # the missing row still settles at 80 mV, so only the race changes
        wanted = 0.3 + 4.0 + 1.5 + 0.9 - 0.2
        self.assertAlmostEqual(measure.cycle_delay(waves, 50 * NS, 60 * NS, VDD)[0] / NS, wanted, delta=0.011)

    def test_garbled_stimulus_fails(self):
        stim = self.folder / "stim.txt"
        stim.write_text((CASES / "model_stim.txt").read_text().replace("clock 50.050 0", "clock fifty 0"))
        with self.assertRaises(Unusable):
            self.run_model(self.PARAMETERS, stim)


class Decks(unittest.TestCase):

    def test_library_cells_left_out(self):
        defined = {"cam_core", "cam_cell", "sense_latch", "row_source", "sense_status", "sl_driver", "bl_driver",
                   "wl_driver", "ctl_driver"}
        lines = model_bench.expanded([".include benches/macro.inc"], defined)
        kept = [line.split()[1] for line in lines if line.startswith(".include")]
        self.assertIn(str(ROOT / "spice/cam_row.spice"), kept)
        self.assertIn(str(ROOT / "spice/cam_analog.spice"), kept)
        self.assertNotIn(str(ROOT / "spice/cam_core.spice"), kept)
        self.assertNotIn(str(ROOT / "spice/sense_latch.spice"), kept)

    def test_missing_include_fails(self):
        with self.assertRaises(Unusable):
            model_bench.expanded([".include benches/nothing.inc"], set())

    def test_run_deck_points_the_controller_at_its_copy(self):
        folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, folder)
        netlist = folder / "cells.spice"
        netlist.write_text(".subckt cam_core A\n.ends\n")
        deck = model_bench.run_deck(ROOT / "benches/search.sp", folder / "header.spice", netlist, {"cam_core"}, folder)
        text = deck.read_text()
        self.assertIn('sim_args=["./cam_ctrl.vvp"]', text)
        self.assertNotIn("$ROOT", text)
        self.assertTrue(text.startswith("CAM search bench"))

    def test_failed_or_erring_ngspice_run_fails(self):
        folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, folder)
        deck = folder / "deck.sp"

        class Done:
            def __init__(self, code):
                self.code = code

            def wait(self):
                return self.code

        (folder / "deck.log").write_text("Circuit: deck\nNo. of Data Rows : 10\n")
        model_bench.finish_ngspice(Done(0), deck, folder)
        with self.assertRaises(Unusable):
            model_bench.finish_ngspice(Done(1), deck, folder)
        (folder / "deck.log").write_text("Circuit: deck\nError: no such vector ml0\n")
        with self.assertRaises(Unusable):
            model_bench.finish_ngspice(Done(0), deck, folder)

    def test_unset_environment_fails(self):
        saved = os.environ.pop("SIGNOFF_HEADER", None)
        try:
            with self.assertRaises(Unusable):
                model_bench.setting("SIGNOFF_HEADER")
        finally:
            if saved is not None:
                os.environ["SIGNOFF_HEADER"] = saved


if __name__ == "__main__":
    unittest.main()
