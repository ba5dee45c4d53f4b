#!/usr/bin/env python3
"""Each block's shortest bench at the crossings of the supply and temperature ranges, judged and tabled."""
import argparse
import concurrent.futures
import datetime
import json
import math
import os
import re
import signal
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BEGIN = "<!-- results of make crossings: everything down to the end mark is rewritten by it -->"
END = "<!-- end of the results of make crossings -->"
VREF = 0.2

CROSSINGS = ["tt", "ss_cold", "ss_cold_hv", "ff_hot_lv", "ss_cold_hv_rclow", "ff_cold_hv_rchigh"]

# the other temperatures and supplies of each passive pairing, run on the whole macro to show the choice
CHOICES = {
    "ss_cold_hv_rclow": ["ss/-20/1.62/0.87/low", "ss/85/1.62/0.87/low", "ss/85/1.98/0.87/low"],
    "ff_cold_hv_rchigh": ["ff/85/1.98/1.14/high", "ff/85/1.62/1.14/high", "ff/-20/1.62/1.14/high"],
}
CHOICE_BENCH = "search_mc"


@dataclass
class Check:
    figure: str
    kind: str            # "min" or "max"
    limit: object        # volts or a unit of the figure, or a function of the supply
    source: str
    scale: float = None  # size of the headroom: the limit unless given; 0 for a gate that never binds

    def bound(self, vdd):
        return self.limit(vdd) if callable(self.limit) else self.limit

    def headroom(self, value, vdd):
        bound = self.bound(vdd)
        excess = value - bound if self.kind == "min" else bound - value
        scale = self.scale if self.scale is not None else abs(bound)
        if excess < 0 and not scale:
            return -math.inf
        return excess / scale if scale else None

    def text(self, vdd):
        return f"{self.figure} {'>=' if self.kind == 'min' else '<='} {self.bound(vdd):g}"

    def rule(self):
        limit = f"{self.limit(1.0):g} x VDD" if callable(self.limit) else f"{self.limit:g}"
        return f"{self.figure} {'>=' if self.kind == 'min' else '<='} {limit} ({self.source})"


@dataclass
class Bench:
    name: str
    deck: str
    blocks: str
    figures: list
    shown: list
    checks: list
    measure: list = None
    needs: str = None
    minutes: float = 5

    def commands(self):
        stem = Path(self.deck).stem
        lines = [f"tools/spice_run {self.deck} CROSSING"]
        if self.measure:
            lines.append(f"SIGNOFF_VDD=<supply of the crossing> python3 benches/measure.py {' '.join(self.measure)}"
                         f" --dir build/run/{stem}-CROSSING")
        return lines


def rail_checks(names, high):
    """A flag sampled at a rail: within a tenth of the supply of the rail it should be at."""
    source = "bench: latch resolved"
    if high:
        return [Check(name, "min", lambda vdd: 0.9 * vdd, source, scale=0) for name in names]
    return [Check(name, "max", lambda vdd: 0.1 * vdd, source, scale=0) for name in names]


BENCHES = [
    Bench(
        "cam_cell", "benches/blocks/cam_cell_tb.sp", "cam_cell, bl_driver, sl_driver, wl_driver",
        figures=["d_after_write1", "d_after_write0", "ml_match", "ml_miss", "t_flip_ns"],
        shown=["d_after_write1", "d_after_write0", "ml_match", "ml_miss", "t_flip_ns"],
        checks=[
            Check("d_after_write1", "min", lambda vdd: 0.9 * vdd, "bench: a 1 is written", scale=0),
            Check("d_after_write0", "max", lambda vdd: 0.1 * vdd, "bench: a 0 is written", scale=0),
            Check("ml_miss", "max", VREF, "bench: one conducting stack holds ML below VREF"),
            Check("ml_match", "min", 2 * VREF, "bench: a matched ML charges past twice VREF", scale=0),
            Check("t_flip_ns", "min", 0.0, "bench: the cell flips after its word line"),
        ]),
    Bench(
        "sense_latch", "benches/blocks/sense_latch_tb.sp", "sense_latch",
        figures=["errors", "delay_ns", "regen_ns", "match_input_mv", "miss_input_mv", "kick_mv",
                 "match_kick_mv", "supply_ua", "match_a1", "match_b1", "hold_a1", "hold_b1",
                 "match_a2", "match_b2", "hold_a2", "hold_b2"],
        shown=["errors", "delay_ns", "regen_ns", "match_input_mv", "miss_input_mv", "kick_mv", "supply_ua"],
        checks=[
            Check("errors", "max", 0, "bench: flags right and held"),
            Check("match_input_mv", "min", 0.0, "bench: matched input keeps its sign at the decision", scale=80.0),
            Check("miss_input_mv", "max", 0.0, "bench: missed input keeps its sign at the decision", scale=80.0),
            *rail_checks(["match_a1", "hold_a1", "match_b2", "hold_b2"], high=True),
            *rail_checks(["match_b1", "hold_b1", "match_a2", "hold_a2"], high=False),
        ]),
    Bench(
        "frontend", "benches/blocks/frontend_tb.sp",
        "bias_gen, row_source, replica_source, trip_detector, with sense_status on the sense line",
        figures=["replica_cross_wake_ns", "replica_cross_ns", "detector_delay_wake_ns", "detector_delay_ns",
                 "trip_after_clk_ns", "chgb_after_trip_ns", "done_after_trip_ns", "done_before_rise_ns",
                 "mlrst_after_rise_ns", "ml_reset_mv", "ml_margin_at_trip_mv", "row_current_ua",
                 "row_current_at_1v1_ua", "bias_supply_on_ua", "detector_supply_on_ua", "vbp_wake_ns",
                 "vbc_wake_ns", "standby_na"],
        shown=["replica_cross_ns", "detector_delay_ns", "trip_after_clk_ns", "done_before_rise_ns",
               "ml_margin_at_trip_mv", "ml_reset_mv", "row_current_ua", "row_current_at_1v1_ua",
               "vbc_wake_ns", "standby_na"],
        checks=[
            Check("ml_margin_at_trip_mv", "min", 80.0, "spec: match-line margin at least 80 mV"),
            Check("done_before_rise_ns", "min", 0.0, "bench: status latched before the rising edge", scale=10.0),
            Check("ml_reset_mv", "max", 20.0, "bench: ML reset below a tenth of VREF", scale=0),
        ]),
    Bench(
        "cam_ctrl", "benches/blocks/cam_ctrl_tb.sp", "cam_ctrl through d_cosim",
        figures=["failures", "wl6_rise_ns", "wl5_fall_ns", "bld_rise_ns"],
        shown=["failures", "wl6_rise_ns", "wl5_fall_ns", "bld_rise_ns"],
        checks=[Check("failures", "max", 0, "bench: word lines, bit-line data, FORCED, ADDR and HIT")],
        needs="build/rtl/cam_ctrl.vvp"),
    Bench(
        "search_mc", "benches/search_mc.sp",
        "sl_driver, bl_driver, wl_driver, ctl_driver, sense_status, replica row, in the whole macro",
        figures=["delay_ns", "margin_mv", "kick_mv", "done_lead_ns", "errors", "checks"],
        shown=["delay_ns", "margin_mv", "kick_mv", "done_lead_ns", "errors", "checks"],
        checks=[
            Check("delay_ns", "max", 6.0, "spec: search delay at most 6 ns"),
            Check("margin_mv", "min", 80.0, "spec: match-line margin at least 80 mV"),
            Check("errors", "max", 0, "spec: flags, FORCED, ADDR and HIT right"),
            Check("done_lead_ns", "min", 0.0, "project row: status rises after the last flag", scale=1.0),
            Check("kick_mv", "min", 0.0, "bench: latch input keeps its sign after the kick", scale=80.0),
        ],
        measure=["search", "--cases", "tests/cases/search_mc_cycles.txt"],
        minutes=30),
    Bench(
        "vref_missing", "benches/blocks/vref_missing_tb.sp",
        "trip_detector and sense_status with the sense reference at 0 V, in the whole macro",
        figures=["sae_in_restore_v", "sae_lowest_v", "decided_lowest_v", "done_highest_v"],
        shown=["sae_in_restore_v", "done_highest_v"],
        checks=[
            Check("sae_in_restore_v", "max", lambda vdd: 0.1 * vdd, "bench: no sense pulse in restore", scale=0),
            Check("sae_lowest_v", "min", lambda vdd: 0.9 * vdd, "bench: one sense in every search", scale=0),
            Check("decided_lowest_v", "min", lambda vdd: 0.9 * vdd, "bench: the status decides in every search", scale=0),
            Check("done_highest_v", "max", lambda vdd: 0.1 * vdd, "bench: DONE stays low, so every search is flagged", scale=0),
        ],
        needs="build/rtl/cam_ctrl.vvp",
        minutes=30),
]

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)")
TROUBLE = re.compile(r"\berror\b|failed!|timestep too small|aborted|segmentation|no such vector", re.I)


def figures_of(text, where):
    """Figures printed as "name = number", and the problems met on the way."""
    found, problems = {}, []
    for line in text.splitlines():
        if TROUBLE.search(line):
            problems.append(f"{where}: {line.strip()}")
        match = FIGURE.match(line)
        if not match:
            continue
        name, word = match[1], match[2]
        try:
            value = float(word)
        except ValueError:
            problems.append(f"{where}: unparsed figure line: {line.strip()}")
            continue
        if not math.isfinite(value):
            problems.append(f"{where}: {name} is {word}")
            continue
        if name in found and found[name] != value:
            problems.append(f"{where}: {name} printed twice, {found[name]:g} and {value:g}")
        found[name] = value
    return found, problems


def run_settings(deck_text):
    """Supply, temperature, wire and kit sections of a run deck written by tools/spice_run."""
    settings = {}
    for pattern, key in ((r"^\.param vdd=(\S+)", "vdd"), (r"^\.temp (\S+)", "temp"),
                         (r"^\.param .*\bwire=(\S+)", "wire"),
                         (r"parameters_fet_(\w+)\.spice", "process"),
                         (r"rescap/res_(\w+?)__cap_\w+?\.spice", "rc")):
        match = re.search(pattern, deck_text, re.M)
        settings[key] = match[1] if match else None
    return settings


@dataclass
class Result:
    bench: str
    crossing: str
    commands: list = field(default_factory=list)
    settings: dict = field(default_factory=dict)
    figures: dict = field(default_factory=dict)
    problems: list = field(default_factory=list)
    checks: list = field(default_factory=list)
    seconds: float = 0.0

    @property
    def passed(self):
        return not self.problems and all(ok for _, _, ok, _ in self.checks)

    def binding(self):
        """The check nearest its limit, or furthest past it, as text; the first check where none ranks."""
        ranked = [(room, text, value) for text, value, ok, room in self.checks if room is not None]
        if ranked:
            _, text, value = min(ranked, key=lambda item: item[0])
        elif self.checks:
            text, value = self.checks[0][:2]
        else:
            return None
        return f"{text.split()[0]} = {value_text(None if math.isnan(value) else value)}"


def execute(command, minutes, env=None):
    """Exit code, standard output and error of a command in its own process group, or None on a time-out."""
    process = subprocess.Popen(command, cwd=ROOT, env=env, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                               text=True, start_new_session=True)
    try:
        out, err = process.communicate(timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.communicate()
        return None, "", ""
    return process.returncode, out, err


def judge(bench, result):
    vdd = result.settings.get("vdd")
    try:
        vdd = float(vdd)
    except (TypeError, ValueError):
        result.problems.append(f"no supply in the run deck (read {vdd!r})")
        return
    for name in bench.figures:
        if name not in result.figures:
            result.problems.append(f"{name} was not printed")
    for check in bench.checks:
        if check.figure not in result.figures:
            result.checks.append((check.text(vdd), math.nan, False, -math.inf))
            continue
        value = result.figures[check.figure]
        room = check.headroom(value, vdd)
        ok = value >= check.bound(vdd) if check.kind == "min" else value <= check.bound(vdd)
        result.checks.append((check.text(vdd), value, ok, room))


def run_one(bench, crossing, executor=execute, runs=ROOT / "build/run"):
    result = Result(bench.name, crossing)
    started = datetime.datetime.now(datetime.timezone.utc)
    folder = runs / f"{Path(bench.deck).stem}-{crossing.replace('/', '_')}"
    command = ["tools/spice_run", bench.deck, crossing]
    result.commands.append(" ".join(command))
    if not (ROOT / bench.deck).is_file():
        result.problems.append(f"no deck {bench.deck}")
        return result
    if bench.needs and not (ROOT / bench.needs).is_file():
        result.problems.append(f"no {bench.needs} (make rtl)")
        return result

    code, out, err = executor(command, bench.minutes)
    if code is None:
        result.problems.append(f"spice_run timed out after {bench.minutes} minutes")
    elif code != 0:
        result.problems.append(f"spice_run exit {code}: " + " / ".join(err.strip().splitlines()[-3:]))
    log = folder / "run.log"
    deck = folder / "run.sp"
    if code is not None and log.is_file() and deck.is_file():
        result.settings = run_settings(deck.read_text())
        figures, problems = figures_of(log.read_text(errors="replace"), "run.log")
        result.figures.update(figures)
        result.problems += problems
    elif code is not None:
        result.problems.append(f"no run.log or run.sp in {folder}")

    if bench.measure and code == 0 and result.settings.get("vdd"):
        command = [sys.executable, "benches/measure.py", *bench.measure, "--dir", str(folder)]
        result.commands.append(f"SIGNOFF_VDD={result.settings['vdd']} " + " ".join(["python3", *command[1:]]))
        env = dict(os.environ, SIGNOFF_VDD=result.settings["vdd"])
        code, out, err = executor(command, 5, env)
        if code is None:
            result.problems.append("measure timed out")
        elif code != 0:
            result.problems.append(f"measure exit {code}: {err.strip()}")
        else:
            figures, problems = figures_of(out, "measure")
            clash = sorted(set(figures) & set(result.figures))
            if clash:
                result.problems.append("measure and run.log both print " + ", ".join(clash))
            result.figures.update(figures)
            result.problems += problems
            (folder / "measure.txt").write_text(out)

    judge(bench, result)
    result.seconds = (datetime.datetime.now(datetime.timezone.utc) - started).total_seconds()
    return result


def value_text(value):
    return "missing" if value is None else f"{value:.4g}"


def choice_table(results, bench):
    """search_mc at every temperature and supply of each passive pairing, the chosen crossing first."""
    by_key = {(r.bench, r.crossing): r for r in results}
    lines = ["### Temperature and supply of the passive pairings", "",
             f"Bench {bench.name} at each temperature and supply of the pairing; the first row of each is the crossing.",
             "", "| Pairing | Run | VDD | Temp | " + " | ".join(bench.shown) + " | Verdict |",
             "|---|---|---|---|" + "---|" * (len(bench.shown) + 1)]
    for chosen, others in CHOICES.items():
        for crossing in [chosen, *others]:
            result = by_key.get((bench.name, crossing))
            if result is None:
                continue
            settings = result.settings
            figures = [value_text(result.figures.get(name)) for name in bench.shown]
            lines.append(f"| {chosen} | {crossing} | {settings.get('vdd') or '?'} | {settings.get('temp') or '?'} | " +
                         " | ".join(figures) + f" | {'pass' if result.passed else 'FAIL'} |")
    return lines + [""]


def source_state(doc):
    """The commit, and the files that differ from it other than the document itself."""
    def git(*words):
        run = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
        return run.stdout if run.returncode == 0 else None
    commit = (git("rev-parse", "--short", "HEAD") or "unknown").strip()
    # porcelain lines are two status letters, a space and the path; a leading space is a status letter
    changed = [line[3:] for line in (git("status", "--porcelain", "--untracked-files=no") or "").splitlines()
               if line[3:] != doc]
    return f"commit {commit}" + (f", with uncommitted changes to {', '.join(changed)}" if changed else "")


def tables(results, benches, crossings, command, started, finished, source="commit unknown"):
    by_key = {(r.bench, r.crossing): r for r in results}
    lines = [BEGIN, "", f"Made by `{command}` on {source}, run from {started} to {finished} UTC.", ""]

    lines += ["| Bench | " + " | ".join(crossings) + " |", "|---|" + "---|" * len(crossings)]
    for bench in benches:
        row = []
        for crossing in crossings:
            result = by_key[(bench.name, crossing)]
            binding = result.binding()
            verdict = "pass" if result.passed else "FAIL"
            row.append(verdict + (f", {binding}" if binding else ""))
        lines.append(f"| {bench.name} | " + " | ".join(row) + " |")
    lines.append("")

    for bench in benches:
        lines += [f"### {bench.name}", "", f"Blocks: {bench.blocks}. Deck {bench.deck}.", ""]
        lines += ["Commands, with CROSSING for the crossing's name:", "", "```", *bench.commands(), "```", ""]
        lines += ["Checks:", "", *[f"- {check.rule()}" for check in bench.checks], ""]
        lines += ["| Crossing | VDD | Temp | " + " | ".join(bench.shown) + " | Verdict |",
                  "|---|---|---|" + "---|" * (len(bench.shown) + 1)]
        notes = []
        for crossing in crossings:
            result = by_key[(bench.name, crossing)]
            figures = [value_text(result.figures.get(name)) for name in bench.shown]
            settings = result.settings
            verdict = "pass" if result.passed else "FAIL"
            lines.append(f"| {crossing} | {settings.get('vdd') or '?'} | {settings.get('temp') or '?'} | " +
                         " | ".join(figures) + f" | {verdict} |")
            for text, value, ok, _ in result.checks:
                if not ok:
                    notes.append(f"- {crossing}: {text} not met, {value_text(None if math.isnan(value) else value)}")
            notes += [f"- {crossing}: {problem}" for problem in result.problems]
        lines.append("")
        if notes:
            lines += ["Failures and problems:", "", *notes, ""]
    choice = [bench for bench in benches if bench.name == CHOICE_BENCH]
    if choice and any(r.crossing in others for r in results for others in CHOICES.values()):
        lines += choice_table(results, choice[0])
        for result in results:
            if result.bench == CHOICE_BENCH and any(result.crossing in others for others in CHOICES.values()):
                if not result.passed:
                    lines.append(f"- {result.crossing} failed: " + "; ".join(
                        result.problems + [text for text, _, ok, _ in result.checks if not ok]))
        lines.append("")
    lines.append(END)
    return "\n".join(lines)


def rewrite(doc, text):
    body = doc.read_text()
    if body.count(BEGIN) != 1 or body.count(END) != 1 or body.index(BEGIN) > body.index(END):
        raise SystemExit(f"crossings: {doc} has no single pair of result marks")
    head, rest = body.split(BEGIN)
    _, tail = rest.split(END)
    doc.write_text(head + text + tail)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--corners", default=",".join(CROSSINGS))
    parser.add_argument("--benches", default=",".join(bench.name for bench in BENCHES))
    parser.add_argument("--doc", default="doc/crossings.md")
    parser.add_argument("--no-choice", action="store_true",
                        help="leave out the other temperatures and supplies of the passive pairings")
    args = parser.parse_args(argv)
    if args.jobs not in (1, 2):
        parser.error("runs one or two simulations at a time")
    crossings = [name for name in args.corners.split(",") if name]
    names = [name for name in args.benches.split(",") if name]
    benches = [bench for bench in BENCHES if bench.name in names]
    if len(benches) != len(names) or not crossings:
        parser.error("unknown bench, or no crossing")

    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M:%S")
    source = source_state(args.doc)
    jobs = [(bench, crossing) for bench in sorted(benches, key=lambda b: -b.minutes) for crossing in crossings]
    if not args.no_choice:
        jobs += [(bench, other) for bench in benches if bench.name == CHOICE_BENCH
                 for chosen, others in CHOICES.items() if chosen in crossings for other in others]
    results = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(run_one, bench, crossing): (bench, crossing) for bench, crossing in jobs}
        for future in concurrent.futures.as_completed(futures):
            bench, crossing = futures[future]
            try:
                result = future.result()
            except Exception as error:
                result = Result(bench.name, crossing, problems=[f"crossings script crashed: {error!r}"])
            results.append(result)
            print(f"{'pass' if result.passed else 'FAIL'}  {bench.name:12s} {crossing:14s} "
                  f"{result.seconds:6.1f} s  {result.binding() or ''}", flush=True)
            for problem in result.problems:
                print(f"      {problem}", flush=True)
    finished = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M:%S")

    command = "python3 tools/crossings.py " + " ".join(argv if argv is not None else sys.argv[1:])
    out = ROOT / "build/crossings"
    out.mkdir(parents=True, exist_ok=True)
    (out / "results.json").write_text(json.dumps(
        {"command": command.strip(), "source": source, "started": started, "finished": finished,
         "results": [vars(result) for result in results]}, indent=1, default=str))
    text = tables(results, [b for b in BENCHES if b in benches], crossings, command.strip(), started, finished, source)
    (out / "results.md").write_text(text + "\n")
    rewrite(ROOT / args.doc, text)
    failed = sum(not result.passed for result in results)
    print(f"crossings: {len(results) - failed} passed, {failed} failed; {args.doc} rewritten")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
