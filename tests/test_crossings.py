"""Known-answer tests of tools/crossings.py: figures read from a log, checks, the binding figure, failed runs."""
import importlib.util
import math
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("crossings", ROOT / "tools/crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

BENCH = {bench.name: bench for bench in crossings.BENCHES}
DECK = """* run
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_high__cap_high.spice
.temp -20
.param vdd=1.62 vddd=1.62 wire=1.14
"""
CELL_LOG = """d_after_write1      =  1.620000e+00
ml_match            =  1.460934e+00
d_after_write0      =  1.950636e-07
ml_miss             =  5.7e-02
t_flip              =  1.211560e-10 targ=  2.341856e-09 trig=  2.220700e-09
t_flip_ns = 0.121156
"""
SEARCH_OUT = """cycle 0 (timed, key 0x25C3): sense 3.484 ns after the fall
delay_ns = 3.5880
margin_mv = 640.69
kick_mv = 143.20
done_lead_ns = 0.0584
errors = 0
checks = 22
"""


def judged(bench, figures, vdd="1.62"):
    result = crossings.Result(bench.name, "x", settings={"vdd": vdd}, figures=dict(figures))
    crossings.judge(bench, result)
    return result


def search_figures(**changes):
    figures, _ = crossings.figures_of(SEARCH_OUT, "measure")
    figures.update(changes)
    return figures


class Figures(unittest.TestCase):
    def test_known_lines(self):
        found, problems = crossings.figures_of(CELL_LOG, "log")
        self.assertEqual(problems, [])
        self.assertEqual(found["ml_miss"], 0.057)
        self.assertEqual(found["t_flip"], 1.21156e-10)
        self.assertEqual(found["t_flip_ns"], 0.121156)

    def test_garbled_and_failed_lines(self):
        text = ("delay_ns = $&delay\nmargin_mv = nan\n"
                "Error: measure  trip2  when(WHEN) : out of interval\n"
                " meas tran trip2 when v(sae)=5 rise=1 failed!\ndoAnalyses: TRAN:  Timestep too small\n")
        found, problems = crossings.figures_of(text, "log")
        self.assertEqual(found, {})
        self.assertEqual(len(problems), 5)

    def test_figure_printed_twice(self):
        _, problems = crossings.figures_of("errors = 0\nerrors = 1\n", "log")
        self.assertEqual(len(problems), 1)

    def test_settings_of_a_run_deck(self):
        self.assertEqual(crossings.run_settings(DECK),
                         {"vdd": "1.62", "temp": "-20", "wire": "1.14", "process": "ss", "rc": "high"})


class Checks(unittest.TestCase):
    def test_search_rows_at_their_limits(self):
        bench = BENCH["search_mc"]
        self.assertTrue(judged(bench, search_figures(delay_ns=6.0, margin_mv=80.0)).passed)
        self.assertFalse(judged(bench, search_figures(delay_ns=6.01)).passed)
        self.assertFalse(judged(bench, search_figures(margin_mv=79.9)).passed)
        self.assertFalse(judged(bench, search_figures(done_lead_ns=-0.01)).passed)
        self.assertFalse(judged(bench, search_figures(kick_mv=-1.0)).passed)
        self.assertFalse(judged(bench, search_figures(errors=1.0)).passed)

    def test_signs_of_the_latch_inputs(self):
        bench = BENCH["sense_latch"]
        figures = {name: 0.0 for name in bench.figures}
        figures.update(match_input_mv=300.0, miss_input_mv=-140.0, match_a1=1.62, hold_a1=1.62,
                       match_b2=1.62, hold_b2=1.62)
        self.assertTrue(judged(bench, figures).passed)
        self.assertFalse(judged(bench, dict(figures, miss_input_mv=140.0)).passed)
        self.assertFalse(judged(bench, dict(figures, match_input_mv=-300.0)).passed)

    def test_levels_follow_the_supply(self):
        bench = BENCH["cam_cell"]
        figures, _ = crossings.figures_of(CELL_LOG, "log")
        self.assertTrue(judged(bench, figures, vdd="1.62").passed)
        # a written 1 at the 1.62 V rail is half of a 3.24 V supply
        self.assertFalse(judged(bench, figures, vdd="3.24").passed)
        self.assertFalse(judged(bench, dict(figures, d_after_write0=0.81)).passed)
        self.assertFalse(judged(bench, dict(figures, ml_miss=0.4)).passed)

    def test_missing_figure_fails(self):
        figures = search_figures()
        del figures["margin_mv"]
        result = judged(BENCH["search_mc"], figures)
        self.assertFalse(result.passed)
        self.assertIn("margin_mv was not printed", result.problems)

    def test_no_supply_fails(self):
        self.assertFalse(judged(BENCH["search_mc"], search_figures(), vdd=None).passed)


class Binding(unittest.TestCase):
    def test_nearest_limit_in_both_orders(self):
        bench = BENCH["search_mc"]
        # delay 5.4 ns is 10% under 6 ns; the status margin of 0.2 ns is 20% of its 1 ns scale
        near_delay = judged(bench, search_figures(delay_ns=5.4, done_lead_ns=0.2))
        near_lead = judged(bench, search_figures(delay_ns=3.0, done_lead_ns=0.05))
        self.assertEqual(near_delay.binding(), "delay_ns = 5.4")
        self.assertEqual(near_lead.binding(), "done_lead_ns = 0.05")
        near_delay.checks.reverse()
        near_lead.checks.reverse()
        self.assertEqual(near_delay.binding(), "delay_ns = 5.4")
        self.assertEqual(near_lead.binding(), "done_lead_ns = 0.05")

    def test_failed_gate_binds(self):
        result = judged(BENCH["search_mc"], search_figures(errors=2.0, done_lead_ns=0.01))
        self.assertEqual(result.binding(), "errors = 2")

    def test_gates_alone(self):
        result = judged(BENCH["cam_ctrl"], {"failures": 0.0, "wl6_rise_ns": 0.26, "wl5_fall_ns": 0.26,
                                             "bld_rise_ns": 0.26})
        self.assertEqual(result.binding(), "failures = 0")


class Runs(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.runs = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def fake(self, code, log, measure=(0, SEARCH_OUT, "")):
        def executor(command, minutes, env=None):
            if command[0] == "tools/spice_run":
                if log is not None:
                    folder = self.runs / f"{Path(command[1]).stem}-{command[2].replace('/', '_')}"
                    folder.mkdir(parents=True, exist_ok=True)
                    (folder / "run.log").write_text(log)
                    (folder / "run.sp").write_text(DECK)
                return code, "", "ngspice failed" if code else ""
            self.assertEqual(env["SIGNOFF_VDD"], "1.62")
            return measure
        return executor

    def test_good_run(self):
        result = crossings.run_one(BENCH["cam_cell"], "ss_cold", self.fake(0, CELL_LOG), self.runs)
        self.assertTrue(result.passed, result.problems)
        self.assertEqual(result.settings["temp"], "-20")

    def test_good_run_with_measure(self):
        result = crossings.run_one(BENCH["search_mc"], "ss/85/1.62/0.87/low", self.fake(0, ""), self.runs)
        self.assertTrue(result.passed, result.problems)
        self.assertEqual(result.figures["delay_ns"], 3.588)

    def test_simulator_failure(self):
        result = crossings.run_one(BENCH["cam_cell"], "ss_cold", self.fake(1, CELL_LOG), self.runs)
        self.assertFalse(result.passed)

    def test_time_out(self):
        result = crossings.run_one(BENCH["cam_cell"], "ss_cold", self.fake(None, None), self.runs)
        self.assertFalse(result.passed)
        self.assertTrue(any("timed out" in problem for problem in result.problems))

    def test_no_log(self):
        result = crossings.run_one(BENCH["cam_cell"], "ss_cold", self.fake(0, None), self.runs)
        self.assertFalse(result.passed)

    def test_measure_refuses(self):
        executor = self.fake(0, "", measure=(1, "", "measure search: no waveform file"))
        result = crossings.run_one(BENCH["search_mc"], "ss_cold", executor, self.runs)
        self.assertFalse(result.passed)

    def test_missing_deck(self):
        bench = crossings.Bench("none", "benches/blocks/no_such_tb.sp", "", [], [], [])
        result = crossings.run_one(bench, "tt", self.fake(0, ""), self.runs)
        self.assertFalse(result.passed)


class Document(unittest.TestCase):
    def test_marks_needed(self):
        with tempfile.TemporaryDirectory() as folder:
            doc = Path(folder) / "doc.md"
            doc.write_text("# Title\n")
            with self.assertRaises(SystemExit):
                crossings.rewrite(doc, "text")
            doc.write_text(f"# Title\n{crossings.BEGIN}\nold\n{crossings.END}\nkept\n")
            crossings.rewrite(doc, f"{crossings.BEGIN}\nnew\n{crossings.END}")
            self.assertEqual(doc.read_text(), f"# Title\n{crossings.BEGIN}\nnew\n{crossings.END}\nkept\n")

    def test_failure_is_written(self):
        bench = BENCH["search_mc"]
        result = judged(bench, search_figures(margin_mv=50.0))
        result.crossing = "ss_cold"
        text = crossings.tables([result], [bench], ["ss_cold"], "command", "start", "end")
        self.assertIn("| search_mc | FAIL, margin_mv = 50 |", text)
        self.assertIn("ss_cold: margin_mv >= 80 not met, 50", text)


class Corners(unittest.TestCase):
    """Each crossing's settings as tools/spice_run writes them into the run deck."""

    WANTED = {
        "ss_cold": ("ss", "-20", "1.62", "1.14", "high"),
        "ss_cold_hv": ("ss", "-20", "1.98", "1.14", "high"),
        "ff_hot_lv": ("ff", "85", "1.62", "0.87", "low"),
        "ss_cold_hv_rclow": ("ss", "-20", "1.98", "0.87", "low"),
        "ff_cold_hv_rchigh": ("ff", "-20", "1.98", "1.14", "high"),
        "tt": ("tt", "27", "1.8", "1.0", "typical"),
        "ss/85/1.62/0.87/low": ("ss", "85", "1.62", "0.87", "low"),
    }

    def test_settings(self):
        deck = ROOT / "build/tests/crossings/resistor.sp"
        deck.parent.mkdir(parents=True, exist_ok=True)
        deck.write_text("one resistor\nV1 a 0 {vdd}\nR1 a 0 1k\n.op\n.end\n")
        for corner, wanted in self.WANTED.items():
            run = subprocess.run([str(ROOT / "tools/spice_run"), str(deck), corner], cwd=ROOT,
                                 capture_output=True, text=True)
            self.assertEqual(run.returncode, 0, run.stderr)
            written = (ROOT / "build/run" / f"resistor-{corner.replace('/', '_')}" / "run.sp").read_text()
            settings = crossings.run_settings(written)
            self.assertEqual(tuple(settings[key] for key in ("process", "temp", "vdd", "wire", "rc")), wanted, corner)

    def test_unreadable_corner(self):
        for corner in ("ss_colder", "xx/85/1.62/1.14/high", "ss/85/1.6x/1.14/high", "ss/85/1.62/1.14/medium"):
            run = subprocess.run([str(ROOT / "tools/spice_run"), "benches/blocks/cam_cell_tb.sp", corner], cwd=ROOT,
                                 capture_output=True, text=True)
            self.assertEqual(run.returncode, 2, corner)


if __name__ == "__main__":
    unittest.main()
