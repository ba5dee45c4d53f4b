"""Known-answer tests of tools/flow_bench on excerpts of the stock flow's final reports (tests/cases/flow_bench):
the figures, the worst corner in either order, negative slack, and reports that must stop the bench."""
import contextlib
import importlib.machinery
import importlib.util
import io
import json
import shutil
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
loader = importlib.machinery.SourceFileLoader("flow_bench", str(ROOT / "tools/flow_bench"))
spec = importlib.util.spec_from_loader("flow_bench", loader)
flow_bench = importlib.util.module_from_spec(spec)
loader.exec_module(flow_bench)

CASE = ROOT / "tests/cases/flow_bench"
# what the bench printed on the run that the excerpts come from
KNOWN = """setup_slack_ns = 0.1648
hold_slack_ns = 0.1465
violations = 0
setup_slack_slow_ns = 0.1648
setup_slack_fast_ns = 0.7109
hold_slack_slow_ns = 0.1465
hold_slack_fast_ns = 0.2514
drc_violations = 0
unrouted_nets = 0
antenna_nets = 0
wl_clk_to_out_ns = 0.8352
bld_clk_to_out_ns = 1.6569
addr_clk_to_out_ns = 1.6120
hit_clk_to_out_ns = 1.5939
forced_clk_to_out_ns = 1.5789
cells = 141
clock_gates = 16
flops = 22
cell_area_um2 = 1516.45
area_um2 = 2955.55
leakage_uw = 1.980000
leakage_slow_uw = 0.000129
leakage_fast_uw = 1.980000""".splitlines()


def values(lines):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


class FlowBench(unittest.TestCase):
    """Each test works on its own copy of the case, changed where the test says."""

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        shutil.copytree(CASE, self.folder, dirs_exist_ok=True)
        self.reports, self.logs = self.folder / "reports", self.folder / "logs"

    def tearDown(self):
        shutil.rmtree(self.folder)

    def figures(self):
        return flow_bench.figures(self.reports, self.logs)

    def edit(self, name, old, new):
        path = self.reports / name if (self.reports / name).exists() else self.logs / name
        text = path.read_text()
        self.assertIn(old, text)
        path.write_text(text.replace(old, new))

    def set_metric(self, name, key, value):
        path = self.logs / name
        metrics = json.loads(path.read_text())
        if value is None:
            del metrics[key]
        else:
            metrics[key] = value
        path.write_text(json.dumps(metrics))

    def test_known_answer(self):
        self.assertEqual(self.figures(), KNOWN)

    def test_worst_setup_and_hold_in_either_order(self):
        # the case has the slow corner worse for both; make the fast corner the worse one
        self.edit("6_cam_figures.rpt", "setup_slack fast 0.7109", "setup_slack fast 0.0420")
        self.edit("6_cam_figures.rpt", "hold_slack fast 0.2514", "hold_slack fast 0.0310")
        got = values(self.figures())
        self.assertEqual((got["setup_slack_ns"], got["hold_slack_ns"]), (0.0420, 0.0310))
        got = values(flow_bench.figures(CASE / "reports", CASE / "logs"))
        self.assertEqual((got["setup_slack_ns"], got["hold_slack_ns"]), (0.1648, 0.1465))

    def test_negative_slack_stays_negative(self):
        self.edit("6_cam_figures.rpt", "setup_slack slow 0.1648", "setup_slack slow -0.4512")
        self.edit("6_cam_figures.rpt", "hold_slack fast 0.2514", "hold_slack fast -0.0030")
        got = values(self.figures())
        self.assertEqual((got["setup_slack_ns"], got["hold_slack_ns"]), (-0.4512, -0.0030))

    def test_violations_add_up(self):
        self.set_metric("5_2_route.json", "detailedroute__route__drc_errors", 3)
        self.set_metric("5_2_route.json", "detailedroute__antenna__violating__nets", 2)
        self.edit("6_cam_figures.rpt", "unrouted_nets 0", "unrouted_nets 1")
        got = values(self.figures())
        self.assertEqual((got["violations"], got["drc_violations"], got["unrouted_nets"], got["antenna_nets"]),
                         (6, 3, 1, 2))

    def test_latest_word_line(self):
        self.edit("6_cam_figures.rpt", "clk_to_out slow WL[7] 0.8180", "clk_to_out slow WL[7] 1.2500")
        self.assertEqual(values(self.figures())["wl_clk_to_out_ns"], 1.25)

    def refused(self):
        with self.assertRaises(flow_bench.Unusable):
            self.figures()

    def test_missing_reports(self):
        for path in (self.reports / "6_cam_figures.rpt", self.reports / "6_finish.rpt",
                     self.logs / "5_2_route.json", self.logs / "6_report.json"):
            with self.subTest(path=path.name):
                text = path.read_text()
                path.unlink()
                self.refused()
                path.write_text(text)

    def test_garbled_figures(self):
        cases = [("setup_slack slow 0.1648", "setup_slack slow 0.16.48"),
                 ("hold_slack slow 0.1465", "hold_slack slow nan"),
                 ("hold_slack fast 0.2514\n", ""),
                 ("clk_to_out slow WL[3] 0.8252\n", ""),
                 ("clk_to_out slow HIT 1.5939", "clk_to_out slow HIT"),
                 ("unrouted_nets 0", "unrouted_nets none"),
                 ("unrouted_nets 0", "unrouted nets: 0")]
        for old, new in cases:
            with self.subTest(line=old.strip()):
                self.edit("6_cam_figures.rpt", old, new)
                self.refused()
                shutil.copy(CASE / "reports/6_cam_figures.rpt", self.reports)

    def test_empty_figures(self):
        (self.reports / "6_cam_figures.rpt").write_text("")
        self.refused()

    def test_garbled_power(self):
        for old, new in [("Corner: fast", "Corner fast"),
                         ("Total                  1.33e-04   3.75e-05   1.98e-06", "Total                  1.33e-04   3.75e-05   x"),
                         ("Power (Watts)\n----------------------------------------------------------------\n"
                          "Sequential             5.46e-05", "Power\n---\nSequential             5.46e-05")]:
            with self.subTest(line=old.splitlines()[0]):
                self.edit("6_finish.rpt", old, new)
                self.refused()
                shutil.copy(CASE / "reports/6_finish.rpt", self.reports)

    def test_garbled_metrics(self):
        for name, key, value in [("5_2_route.json", "detailedroute__route__drc_errors", None),
                                 ("5_2_route.json", "detailedroute__antenna__violating__nets", "0"),
                                 ("5_2_route.json", "detailedroute__route__drc_errors", -1),
                                 ("6_report.json", "finish__design__die__area", None),
                                 ("6_report.json", "finish__design__instance__count__class:clock_gate_cell", None)]:
            with self.subTest(name=name, key=key, value=value):
                self.set_metric(name, key, value)
                self.refused()
                shutil.copy(CASE / "logs" / name, self.logs)
        (self.logs / "6_report.json").write_text('{"finish__design__die__area": 2955.55')
        self.refused()

    def test_bench_exits_non_zero_without_reports(self):
        work = flow_bench.WORK
        flow_bench.WORK = self.folder / "nothing"
        try:
            with contextlib.redirect_stdout(io.StringIO()) as out, contextlib.redirect_stderr(io.StringIO()):
                code = flow_bench.main(["--read"])
        finally:
            flow_bench.WORK = work
        self.assertEqual(code, 1)
        self.assertEqual(out.getvalue(), "")


if __name__ == "__main__":
    unittest.main()
