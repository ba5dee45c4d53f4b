#!/usr/bin/env python3
"""True input-referred offset sigma of the sense latch, as a sensitivity sum over every device.

Each device of spice/sense_latch.spice gets a voltage source in series with its gate. The offset bench
(benches/offset.sp, no mismatch) bisects the flip point once with every source at zero and once more
with each source in turn at a small step, all in one ngspice run a corner. A device's sensitivity is
the shift of the flip point over the step, and its share of the offset is that sensitivity times the
sigma of its threshold. The kit gives that as a matching constant over the square root of the
device's area, which its nfet model then scales by geometry factors inside delvto; the sigma is taken
from the model's own delvto expression. The shares add as variances.
"""
import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LATCH = ROOT / "spice" / "sense_latch.spice"
BENCH = ROOT / "benches" / "offset.sp"
KIT_GLOBALS = Path("sky130A/libs.tech/combined/continuous/models_global.spice")
KIT_MODELS = Path("sky130A/libs.tech/combined/continuous/models_fet.spice")
CORNERS = ["tt", "ss_cold", "ff_hot"]

# gate step and the window around the nominal flip point that each device's bisection searches
STEP_MV = 5.0
WINDOW_MV = 20.0
STEPS = 12
NOMINAL_RANGE_MV = 100.0
NOMINAL_STEPS = 15
# the decision is checked for monotonicity this far either side of the nominal flip point, 1 mV a step
MONOTONIC_MV = 5
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class OffsetSigmaError(Exception):
    pass


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    w: float
    l: float
    line: str

    @property
    def kind(self):
        for kind in ("nfet", "pfet"):
            if self.model == f"sky130_fd_pr__{kind}_01v8":
                return kind
        raise OffsetSigmaError(f"{self.name}: no matching constant for model {self.model}")


def subckt_lines(text, name):
    """Card lines of one subcircuit, continuation lines joined."""
    cards = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:].strip()
        else:
            cards.append(line)
    inside = None
    for card in cards:
        words = card.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside = [card]
        elif inside is not None and words[0].lower() == ".ends":
            inside.append(card)
            return inside
        elif inside is not None:
            inside.append(card)
    raise OffsetSigmaError(f"no complete subcircuit {name}")


def parse_devices(lines):
    """MOS devices of a subcircuit, and its other cards as they are."""
    devices, others = [], []
    for card in lines[1:-1]:
        words = card.split()
        if not words[0].upper().startswith("X") or "fet_01v8" not in card:
            others.append(card)
            continue
        if len(words) < 6:
            raise OffsetSigmaError(f"unreadable device card: {card}")
        params = dict(re.findall(r"(\w+)=(\S+)", card))
        try:
            w, l = float(params["w"]), float(params["l"])
        except (KeyError, ValueError):
            raise OffsetSigmaError(f"{words[0]}: no readable w and l") from None
        if w <= 0 or l <= 0:
            raise OffsetSigmaError(f"{words[0]}: w and l must be positive")
        devices.append(Device(words[0], words[1], words[2], words[3], words[4], words[5], w, l, card))
    if not devices:
        raise OffsetSigmaError("no MOS devices in the subcircuit")
    return devices, others


def matching_constants(text):
    """The kit's threshold matching constants in V um, by device kind."""
    constants = {}
    for kind in ("nfet", "pfet"):
        found = re.findall(rf"^\+\s*sw_mm_vth0_sky130_fd_pr__{kind}_01v8\s*=\s*({NUMBER})\s*(?:;.*)?$", text, re.M)
        if len(found) != 1:
            raise OffsetSigmaError(f"expected one matching constant for {kind}_01v8, found {len(found)}")
        constants[kind] = float(found[0])
        if constants[kind] <= 0:
            raise OffsetSigmaError(f"matching constant for {kind}_01v8 is not positive")
    return constants


class Unknown(dict):
    """Names of the kit's expressions that are not given read as zero."""

    def __missing__(self, key):
        if key == "sqrt":
            raise KeyError(key)
        return 0.0


def model_expressions(text, kind):
    """The assignments (swx_vth, delvto and the like) of the kit's subcircuit for one device kind."""
    body = re.search(rf"^\.subckt\s+sky130_fd_pr__{kind}_01v8\s(.*?)^\.ends", text, re.S | re.M)
    if not body:
        raise OffsetSigmaError(f"no model subcircuit for {kind}_01v8")
    cards = []
    for line in body[1].splitlines():
        if line.startswith("*") or not line.strip():
            continue
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)
    expressions = {}
    for card in cards:
        for name, expression in re.findall(r"(\w+)\s*=\s*\{([^{}]*)\}", card):
            expressions[name] = expression
    if "delvto" not in expressions:
        raise OffsetSigmaError(f"no delvto in the model of {kind}_01v8")
    return expressions


def evaluate(expression, names):
    python = expression.replace("AGAUSS(0,1.0,1)", "agauss")
    if not re.fullmatch(r"[\w\s.+\-*/()]*", python):
        raise OffsetSigmaError(f"unreadable kit expression: {expression}")
    try:
        return float(eval(python, {"__builtins__": {}, "sqrt": math.sqrt}, names))
    except (ArithmeticError, SyntaxError, TypeError, ValueError) as error:
        raise OffsetSigmaError(f"kit expression {expression}: {error}") from None


def threshold_sigma(device, constants, expressions=None):
    """Sigma of a device's threshold in V, from its area in um2 and the model's delvto.

    Without the model's expressions this is the bare matching constant over the square root of the
    area. With them, delvto is evaluated at one and at zero standard deviations of the kit's draw.
    """
    bare = constants[device.kind] / math.sqrt(device.w * device.l)
    if expressions is None:
        return bare
    shifts = []
    for draw in (1.0, 0.0):
        names = Unknown(l=device.l, w=device.w, mult=1.0, mismatch_factor=1.0, MC_MM_SWITCH=1.0, agauss=draw)
        names[f"sw_mm_vth0_sky130_fd_pr__{device.kind}_01v8"] = constants[device.kind]
        # the kit's own intermediate sums (swx_vth), not the instance's geometry cards
        for name, expression in expressions[device.kind].items():
            if name.startswith("swx_"):
                names[name] = evaluate(expression, names)
        shifts.append(evaluate(expressions[device.kind]["delvto"], names))
    sigma = abs(shifts[0] - shifts[1])
    if sigma <= 0:
        raise OffsetSigmaError(f"{device.name}: the model's delvto does not follow the mismatch draw")
    return sigma


def instrumented_latch(lines, devices, others):
    """The latch with a zero-volt source in series with every gate."""
    header = lines[0]
    body = []
    for device in devices:
        node = f"gate_{device.name.lower()}"
        body.append(f"VG{device.name} {node} {device.gate} dc 0")
        words = device.line.split()
        words[2] = node
        body.append(" ".join(words))
    return "\n".join([header, *others, *body, lines[-1]])


def bisection(label, low, high, steps):
    """Control lines that bisect vstep between low and high (V) and print the flip point in mV.

    A step counts only when MATCH reached a rail; the result is refused if a step did not, or if the
    flip point sits at an end of the window.
    """
    return f"""let low = {low}
let high = {high}
let counted = 0
repeat {steps}
  let middle = (low + high) / 2
  alter vstep dc = middle
  tran 10p 6.5n
  let flag = v(match)[length(v(match)) - 1] / v(vdd)[0]
  set flag_middle = "$&flag"
  setplot const
  destroy all
  let flag_middle = $flag_middle
  let counted = counted + ((flag_middle lt 0.2) | (flag_middle gt 0.8))
  if flag_middle gt 0.5
    let high = middle
  else
    let low = middle
  end
end
let flip_mv = 1000 * (low + high) / 2
let edge = (abs(low - ({low})) lt 1e-9) | (abs(high - ({high})) lt 1e-9)
if counted lt {steps}
  echo "offset_sigma_error {label} MATCH did not reach a rail"
else
  if edge
    echo "offset_sigma_error {label} flip point at the end of the window"
  else
    echo "flip_mv {label} = $&flip_mv"
  end
end
"""


def monotonic_sweep():
    """Control lines that print MATCH at 1 mV steps around the nominal flip point."""
    return f"""let offset = -{MONOTONIC_MV}
repeat {2 * MONOTONIC_MV + 1}
  alter vstep dc = nominal + offset / 1000
  tran 10p 6.5n
  let flag = v(match)[length(v(match)) - 1] / v(vdd)[0]
  set flag_sweep = "$&flag"
  setplot const
  destroy all
  let flag_sweep = $flag_sweep
  echo "sweep_flag $&offset = $&flag_sweep"
  let offset = offset + 1
end
"""


def check_monotonic(text):
    """Offsets in mV from the nominal flip point where the decision goes against the trend.

    Below the flip point MATCH must be low and above it high; a missing or garbled sweep fails.
    """
    flags = {}
    for line in text.splitlines():
        if not line.startswith("sweep_flag "):
            continue
        match = re.fullmatch(rf"sweep_flag ({NUMBER}) = ({NUMBER})\s*", line)
        if not match:
            raise OffsetSigmaError(f"unreadable line: {line}")
        flags[round(float(match[1]))] = float(match[2])
    wanted = list(range(-MONOTONIC_MV, MONOTONIC_MV + 1))
    if sorted(flags) != wanted:
        raise OffsetSigmaError("the sweep around the flip point is incomplete")
    if any(0.2 <= value <= 0.8 for value in flags.values()):
        raise OffsetSigmaError("MATCH did not reach a rail in the sweep around the flip point")
    return [offset for offset in wanted if offset != 0 and (flags[offset] > 0.5) != (offset > 0)]


def write_deck(devices, latch_text, bench_text):
    """The offset bench with the instrumented latch and a bisection for every device."""
    include = ".include spice/sense_latch.spice"
    if bench_text.count(include) != 1 or bench_text.count(".control") != 1:
        raise OffsetSigmaError("the offset bench no longer holds one latch include and one control block")
    head = bench_text.split(".control")[0].replace(include, latch_text)
    control = [".control", "save v(vdd) v(match)"]
    control.append(bisection("nominal", -NOMINAL_RANGE_MV / 1000, NOMINAL_RANGE_MV / 1000, NOMINAL_STEPS))
    control.append("let nominal = flip_mv / 1000")
    control.append(monotonic_sweep())
    # The nominal flip point once more on the devices' own grid, so that a device without effect reads
    # exactly zero rather than the difference of two grids.
    control.append(bisection("window", f"nominal - {WINDOW_MV / 1000}", f"nominal + {WINDOW_MV / 1000}", STEPS))
    for device in devices:
        source = f"v.xdut.vg{device.name.lower()}"
        control.append(f"alter {source} dc = {STEP_MV / 1000}")
        control.append(bisection(device.name, f"nominal - {WINDOW_MV / 1000}", f"nominal + {WINDOW_MV / 1000}", STEPS))
        control.append(f"alter {source} dc = 0")
    control += ["quit 0", ".endc", ".end"]
    return head + "\n".join(control) + "\n"


def parse_flips(text, devices):
    """Flip points in mV from the run's log: the nominal one and one for each device."""
    errors = re.findall(r"^offset_sigma_error (.*)$", text, re.M)
    if errors:
        raise OffsetSigmaError("bench refused: " + "; ".join(errors))
    flips = {}
    for line in text.splitlines():
        if not line.startswith("flip_mv "):
            continue
        match = re.fullmatch(rf"flip_mv (\S+) = ({NUMBER})\s*", line)
        if not match:
            raise OffsetSigmaError(f"unreadable line: {line}")
        if match[1] in flips:
            raise OffsetSigmaError(f"flip point of {match[1]} given twice")
        value = float(match[2])
        if not math.isfinite(value):
            raise OffsetSigmaError(f"flip point of {match[1]} is not a number")
        flips[match[1]] = value
    wanted = ["nominal", "window"] + [device.name for device in devices]
    missing = [name for name in wanted if name not in flips]
    if missing:
        raise OffsetSigmaError("no flip point for " + ", ".join(missing))
    return flips


def shares(devices, flips, constants, step_mv=STEP_MV, expressions=None):
    """Rows of (device, sensitivity, threshold sigma mV, offset sigma mV) and the total sigma in mV."""
    rows = []
    for device in devices:
        sensitivity = (flips[device.name] - flips["window"]) / step_mv
        sigma_vth_mv = 1000 * threshold_sigma(device, constants, expressions)
        rows.append((device, sensitivity, sigma_vth_mv, abs(sensitivity) * sigma_vth_mv))
    total = math.sqrt(sum(row[3] ** 2 for row in rows))
    return rows, total


def worst(sigmas):
    """The corner of the largest sigma, from a dict of corner to sigma."""
    if not sigmas:
        raise OffsetSigmaError("no corners")
    corner = max(sigmas, key=lambda name: sigmas[name])
    return corner, sigmas[corner]


def table(corner, rows, total, nominal_mv):
    lines = [f"corner {corner}: flip point {nominal_mv:.2f} mV without mismatch, true sigma {total:.2f} mV",
             f"{'device':<8} {'model':<5} {'w':>5} {'l':>5} {'sens':>7} {'vth mV':>7} {'mV':>6} {'share':>6}"]
    for device, sensitivity, sigma_vth_mv, sigma_mv in sorted(rows, key=lambda row: -row[3]):
        share = 100 * sigma_mv ** 2 / total ** 2 if total > 0 else 0.0
        lines.append(f"{device.name:<8} {device.kind:<5} {device.w:>5.2f} {device.l:>5.2f} {sensitivity:>7.3f} "
                     f"{sigma_vth_mv:>7.2f} {sigma_mv:>6.2f} {share:>5.1f}%")
    return "\n".join(lines)


def run_corner(corner, deck_text, devices, constants, expressions):
    folder = ROOT / "build" / "offset_sigma"
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"offset_sigma_{corner}.sp"
    deck.write_text(deck_text)
    result = subprocess.run([str(ROOT / "tools" / "spice_run"), str(deck), corner],
                            capture_output=True, text=True, cwd=ROOT)
    log = ROOT / "build" / "run" / f"offset_sigma_{corner}-{corner}" / "run.log"
    if result.returncode != 0 or not log.exists():
        raise OffsetSigmaError(f"{corner}: ngspice failed\n{result.stderr[-2000:]}")
    text = log.read_text()
    flips = parse_flips(text, devices)
    rows, total = shares(devices, flips, constants, expressions=expressions)
    return corner, rows, total, flips["nominal"], check_monotonic(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corners", nargs="+", default=CORNERS)
    parser.add_argument("-j", "--jobs", type=int, default=1)
    args = parser.parse_args(argv)

    try:
        kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_GLOBALS
        if not kit.exists():
            raise OffsetSigmaError(f"no kit model file {kit}")
        constants = matching_constants(kit.read_text())
        models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_MODELS
        if not models.exists():
            raise OffsetSigmaError(f"no kit model file {models}")
        models_text = models.read_text()
        expressions = {kind: model_expressions(models_text, kind) for kind in ("nfet", "pfet")}
        lines = subckt_lines(LATCH.read_text(), "sense_latch")
        devices, others = parse_devices(lines)
        deck_text = write_deck(devices, instrumented_latch(lines, devices, others), BENCH.read_text())
        with ThreadPoolExecutor(max_workers=max(1, min(args.jobs, 2))) as pool:
            results = list(pool.map(lambda corner: run_corner(corner, deck_text, devices, constants, expressions),
                                    args.corners))
    except OffsetSigmaError as error:
        print(f"offset_sigma: {error}", file=sys.stderr)
        return 1

    sigmas, reversed_corners = {}, []
    for corner, rows, total, nominal_mv, reversals in results:
        print(table(corner, rows, total, nominal_mv))
        if reversals:
            print(f"decision against the trend at {', '.join(f'{x:+d}' for x in reversals)} mV from the flip point")
            reversed_corners.append(corner)
        print()
        sigmas[corner] = total
    area = sum(device.w * device.l for device in devices)
    print(f"devices = {len(devices)} MOS, gate area {area:.2f} um2")
    for corner, total in sigmas.items():
        print(f"offset_sigma_{corner}_mv = {total:.2f}")
    corner, total = worst(sigmas)
    print(f"worst corner {corner}: {total:.2f} mV")
    if reversed_corners:
        # A sensitivity sum assumes a decision that is monotonic in the input near its flip point.
        print(f"offset_sigma: decision not monotonic at {', '.join(reversed_corners)}, sigma not valid there",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
