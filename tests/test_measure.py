"""Known-answer tests of benches/measure.py on waveforms written here."""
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


class SearchMeasure(unittest.TestCase):
    """Two searches; search lines switch at fall + 0.3 ns, flags at known times, ML levels known at SAE."""

    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.cases = Path(self.folder) / "cases.txt"
        self.cases.write_text("0 10 0x0001 0 1\n1 30 0x0002 2 3\n")
        self.times = [k * 0.01 * NS for k in range(4501)]

    def ramp(self, start, stop, rate):
        return [0.0 if t < start else min(rate * (t - start), 0.6) if t < stop else min(rate * (stop - start), 0.6) for t in self.times]

    def waves(self, flag_edges, sense, matched_rate=0.15e9, missed_level=0.05):
        columns = {}
        for i in range(16):
            columns[f"sl{i}"] = square(self.times, (10.3 * NS, 30.3 * NS), 0)
            columns[f"slb{i}"] = square(self.times, (10.25 * NS, 30.25 * NS), 1)
        for j in range(16):
            columns[f"match{j}"] = [0.0] * len(self.times)
            columns[f"ml{j}"] = [0.0] * len(self.times)
            columns[f"ref{j}"] = [0.2] * len(self.times)
        columns["match0"] = square(self.times, (flag_edges[0], flag_edges[1]), 0)
        columns["match2"] = square(self.times, (flag_edges[1],), 0)
        columns["sae"] = square(self.times, (sense[0], 20 * NS, sense[1], 40 * NS), 0)
        columns["ml0"] = self.ramp(10.4 * NS, 20 * NS, matched_rate)
        columns["ml2"] = [v if t > 30 * NS else 0.0 for t, v in zip(self.times, self.ramp(30.4 * NS, 40 * NS, matched_rate))]
        columns["ml1"] = [missed_level] * len(self.times)
        columns["ml3"] = [missed_level] * len(self.times)
        write_waves(self.folder, "search", self.times, columns)

    def test_known_delay_and_margin(self):
        # flags at fall + 4.25 ns, search lines at fall + 0.35 ns; SAE crosses at fall + 3.05 ns,
        # where the matched ML has ramped 2.65 ns at 0.15 V/ns to 0.3975 V and the missed one sits at 0.05 V
        self.waves(flag_edges=(14.2 * NS, 34.2 * NS), sense=(13 * NS, 33 * NS))
        figures = run("search", self.folder, self.cases)
        self.assertAlmostEqual(figures["delay_ns"], 3.9, delta=0.02)
        self.assertAlmostEqual(figures["margin_mv"], 347.5, delta=2)
        self.assertAlmostEqual(figures["kick_mv"], 150, delta=2)

    def test_worst_delay_in_either_order(self):
        self.waves(flag_edges=(14.2 * NS, 35.2 * NS), sense=(13 * NS, 33 * NS))
        first = run("search", self.folder, self.cases)["delay_ns"]
        self.waves(flag_edges=(15.2 * NS, 34.2 * NS), sense=(13 * NS, 33 * NS))
        second = run("search", self.folder, self.cases)["delay_ns"]
        self.assertAlmostEqual(first, 4.9, delta=0.02)
        self.assertAlmostEqual(second, 4.9, delta=0.02)

    def test_smallest_margin_in_either_order(self):
        self.waves(flag_edges=(14.2 * NS, 34.2 * NS), sense=(13 * NS, 32 * NS))
        first = run("search", self.folder, self.cases)["margin_mv"]
        self.waves(flag_edges=(14.2 * NS, 34.2 * NS), sense=(12 * NS, 33 * NS))
        second = run("search", self.folder, self.cases)["margin_mv"]
        self.assertAlmostEqual(first, 197.5, delta=2)
        self.assertAlmostEqual(second, 197.5, delta=2)

    def test_margin_keeps_its_sign(self):
        # a missed ML above the matched one gives a negative margin, never its size
        self.waves(flag_edges=(14.2 * NS, 34.2 * NS), sense=(13 * NS, 33 * NS), missed_level=0.5)
        self.assertLess(run("search", self.folder, self.cases)["margin_mv"], 0)

    def test_no_flag_edge_fails(self):
        self.waves(flag_edges=(14.2 * NS, 34.2 * NS), sense=(13 * NS, 33 * NS))
        path = Path(self.folder) / "search.dat"
        lines = path.read_text().splitlines()
        names = lines[0].split()
        keep = [k for k, name in enumerate(names) if not name.startswith("match")]
        zero = " ".join(["0"] * 16)
        path.write_text("\n".join([" ".join(names[k] for k in keep) + " " + " ".join(f"match{j}" for j in range(16))] +
                                  [" ".join(line.split()[k] for k in keep) + " " + zero for line in lines[1:]]) + "\n")
        self.assertEqual(run("search", self.folder, self.cases), 1)

    def test_missing_file_fails(self):
        self.assertEqual(run("search", self.folder, self.cases), 1)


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

    def test_energy_counts_only_the_window(self):
        self.cases.write_text("window_ns 20 180 searches 8\n")
        current = [-1e-3 if 20 * NS <= t <= 100 * NS else 0.0 for t in self.times]
        write_waves(self.folder, "energy", self.times, {"ivdda": current})
        self.assertAlmostEqual(run("energy", self.folder, self.cases)["energy_pj"], 18.0, delta=0.2)

    def test_energy_without_window_fails(self):
        self.cases.write_text("# nothing\n0 0x1234\n")
        write_waves(self.folder, "energy", self.times, {"ivdda": [-1e-3] * len(self.times)})
        self.assertEqual(run("energy", self.folder, self.cases), 1)

    def test_standby_of_a_known_current(self):
        self.cases.write_text("window_ns 100 200\n")
        current = [-5e-6 if t > 90 * NS else -1e-3 for t in self.times]
        write_waves(self.folder, "standby", self.times, {"ivdda": current})
        self.assertAlmostEqual(run("standby", self.folder, self.cases)["idd_ua"], 5.0, delta=0.05)

    def test_standby_window_beyond_the_run_fails(self):
        self.cases.write_text("window_ns 100 400\n")
        write_waves(self.folder, "standby", self.times, {"ivdda": [-5e-6] * len(self.times)})
        self.assertEqual(run("standby", self.folder, self.cases), 1)


if __name__ == "__main__":
    unittest.main()
