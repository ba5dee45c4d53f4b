#!/usr/bin/env python3
"""Model bench at one corner: fits the model from block decks and times it against the search bench."""
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import model_fit  # noqa: E402
from measure import Unusable  # noqa: E402

RACE_DECK = ROOT / "benches/model_race.sp"
COLUMN_DECK = ROOT / "benches/model_column.sp"
SEARCH_DECK = ROOT / "benches/search.sp"
RACE_CASES = ROOT / "tests/cases/model_race_cycles.txt"
SEARCH_CASES = ROOT / "tests/cases/search_cycles.txt"
SEARCH_STIM = ROOT / "benches/search_model_stim.txt"
MODEL = [ROOT / "model/cam_macro.sv", ROOT / "model/search_tb.sv"]
CONTROLLER = ROOT / "rtl/cam_ctrl.sv"
VVP_PATH = "$ROOT/build/rtl/cam_ctrl.vvp"
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa", "set norefvalue", "set numdgt=10"]


def setting(name):
    value = os.environ.get(name, "")
    if not value:
        raise Unusable(f"${name} is not set")
    return value


def defined_subckts(path):
    """Lower-case names of the subcircuits that a netlist file defines."""
    if not path.is_file():
        raise Unusable(f"no netlist {path}")
    return {match.lower() for match in re.findall(r"^\s*\.subckt\s+(\S+)", path.read_text(), re.I | re.M)}


def expanded(lines, defined, root=ROOT):
    """Deck lines with the includes of project files resolved: a file whose subcircuits the corner's netlist
    defines is left out, as signoff drops a deck's own copies of the cells; a file of includes is expanded;
    any other file is included by its full path."""
    out = []
    for line in lines:
        words = line.split()
        if not words or words[0].lower() != ".include":
            out.append(line)
            continue
        path = root / words[1].strip("\"'")
        if not path.is_file():
            raise Unusable(f"{line.strip()}: no such file in the project")
        text = path.read_text()
        names = {match.lower() for match in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.I | re.M)}
        if names and names <= defined:
            out.append(f"* {words[1]} left out, the netlist has {', '.join(sorted(names))}")
        elif re.search(r"^\s*\.include", text, re.I | re.M):
            out += expanded(text.splitlines(), defined, root)
        else:
            out.append(f".include {path}")
    return out


def run_deck(deck, header, netlist, defined, folder):
    """Text of a deck as run at the corner: its title, the corner's header and netlist, then its body."""
    lines = deck.read_text().splitlines()
    if not lines:
        raise Unusable(f"{deck} is empty")
    body = [line.replace(VVP_PATH, "./cam_ctrl.vvp") for line in lines[1:]]
    text = "\n".join([lines[0], f".include {header}", f".include {netlist}", *expanded(body, defined), ""])
    path = folder / deck.name
    path.write_text(text)
    return path


def start_ngspice(deck, folder):
    log = open(folder / f"{deck.stem}.log", "w")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    return subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=env)


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def finish_ngspice(process, deck, folder):
    """Waits for a run and refuses one that failed or printed an error; returns its CPU seconds, since the
    children's usage grows by exactly the child reaped here."""
    before = children_cpu()
    code = process.wait()
    cpu = children_cpu() - before
    log = (folder / f"{deck.stem}.log").read_text(errors="replace")
    errors = [line for line in log.splitlines() if re.match(r"\s*error", line, re.I)]
    if code or errors:
        tail = "\n".join((errors or log.splitlines())[-10:])
        raise Unusable(f"ngspice failed on {deck.name} (exit {code}), see {folder / deck.stem}.log:\n{tail}")
    return cpu


def prepare(folder):
    (folder / ".spiceinit").write_text("\n".join([*SPICEINIT, f"setcs sourcepath = ( $sourcepath '{ROOT}' )", ""]))
    # ngspice lowers the case of d_cosim's sim_args, so the search deck loads its own copy by a relative path
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "cam_ctrl.vvp"), str(CONTROLLER)],
                              capture_output=True, text=True)
    if compiled.returncode:
        raise Unusable(f"the controller does not compile:\n{compiled.stderr}")


def run_model(parameters, folder, vdd):
    """The model on the search bench's stimulus, with the fitted parameters as plusargs; its waveforms."""
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "model.vvp"), *map(str, MODEL)],
                              capture_output=True, text=True)
    if compiled.returncode:
        raise Unusable(f"the model does not compile:\n{compiled.stderr}")
    events = folder / "model_events.txt"
    plusargs = [f"+{name}={value:.6g}" for name, value in parameters.items()]
    ran = subprocess.run(["vvp", "-n", str(folder / "model.vvp"), f"+stim={SEARCH_STIM}", f"+events={events}", *plusargs],
                         capture_output=True, text=True)
    (folder / "model.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode:
        raise Unusable(f"the model's run failed, see {folder / 'model.log'}")
    model_fit.write_event_waves(events, folder / "model.dat", vdd)
    return measure.Waves(folder / "model.dat")


def main():
    try:
        folder = Path(setting("SIGNOFF_DIR"))
        header, netlist = Path(setting("SIGNOFF_HEADER")), Path(setting("SIGNOFF_NETLIST"))
        vdd = measure.supply()
        defined = defined_subckts(netlist)
        prepare(folder)
        decks = [run_deck(deck, header, netlist, defined, folder) for deck in (SEARCH_DECK, RACE_DECK, COLUMN_DECK)]

        # the search bench is the long run; the block decks share the second slot
        search = start_ngspice(decks[0], folder)
        try:
            blocks_cpu = sum(finish_ngspice(start_ngspice(deck, folder), deck, folder) for deck in decks[1:])
            race = measure.Waves(folder / "race.dat")
            column = measure.Waves(folder / "column.dat")
            parameters = model_fit.parameters(race, model_fit.race_cycles(RACE_CASES), column, vdd)
            model_fit.write_parameters(parameters, folder / "model_parameters.txt")
            model_delay = measure.search_delay(run_model(parameters, folder, vdd), SEARCH_CASES, vdd)
        except BaseException:
            search.kill()
            search.wait()
            raise
        search_cpu = finish_ngspice(search, decks[0], folder)
        figures = measure.search(measure.Waves(folder / "search.dat"), SEARCH_CASES, vdd)
        transistor_delay = next(float(line.split(" = ")[1]) for line in figures if line.startswith("delay_ns = ")) * 1e-9
    except Unusable as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    print(f"delay_error_pct = {100 * (model_delay - transistor_delay) / transistor_delay:.3f}")
    print(f"model_delay_ns = {model_delay * 1e9:.4f}")
    print(f"transistor_delay_ns = {transistor_delay * 1e9:.4f}")
    print("\n".join(model_fit.printed(parameters)))
    print(f"search_cpu_s = {search_cpu:.1f}")
    print(f"blocks_cpu_s = {blocks_cpu:.1f}")
    print(f"cpu_s = {children_cpu():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
