#!/usr/bin/env python3
"""Energy per search (or standby current) of the analog supply, split by block, outside CI.

Usage: tools/energy_split.py energy [--corner tt]  |  tools/energy_split.py standby [--corner ff_hot]
"""
import argparse
import datetime
import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
from corners import CORNER_VDD  # noqa: E402


# instance name prefix, meter, block group
GROUPS = [
    ("XRSLD", "sldrv", "search-line drivers"),
    ("XSLD", "sldrv", "search-line drivers"),
    ("XBLD", "bldrv", "bit-line drivers"),
    ("XWLD", "wldrv", "word-line drivers"),
    ("XARRAY", "array", "cell array and replica rows"),
    ("XREP", "array", "cell array and replica rows"),
    ("XCORE", "core", "drawn core: bias, detector, replica source, rows 0 and 1"),
    ("XSAED", "ctl", "control-line drivers"),
    ("XCHGD", "ctl", "control-line drivers"),
    ("XRSTD", "ctl", "control-line drivers"),
    ("XARMD", "ctl", "control-line drivers"),
    ("XSRC", "source", "sources of rows 2 to 15"),
    ("XSA", "latch", "sense latches of rows 2 to 15"),
    ("XSTAT", "status", "status dummy latch"),
]


def group_of(instance):
    for prefix, meter, name in GROUPS:
        if instance.upper().startswith(prefix):
            return meter, name
    raise SystemExit(f"energy_split: no block group for instance {instance}")


def metered(netlist):
    """cam_analog with each block's supply pin behind a zero-volt meter of its group."""
    out, meters, inside = [], {}, False
    for line in netlist.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "cam_analog"]:
            line = line.replace(".subckt cam_analog", ".subckt cam_analog_metered", 1)
            inside = True
        elif words[:1] == [".ends"] and inside:
            out += [f"VMETER_{meter} VDDA VDDA_{meter} 0" for meter in meters]
            line = ".ends cam_analog_metered"
            inside = False
        elif inside and words and words[0].upper().startswith("X") and len(words) > 3 \
                and words[-3] == "VDDA" and words[-2] == "VSS":
            meter, name = group_of(words[0])
            meters[meter] = name
            words[-3] = f"VDDA_{meter}"
            line = " ".join(words)
        elif inside and "VDDA" in words[1:]:
            raise SystemExit(f"energy_split: VDDA in a place this script does not read: {line}")
        out.append(line)
    if not meters:
        raise SystemExit("energy_split: no block supply found in cam_analog")
    return "\n".join(out) + "\n", meters


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["energy", "standby"])
    parser.add_argument("--corner", choices=sorted(CORNER_VDD))
    args = parser.parse_args()
    corner = args.corner or {"energy": "tt", "standby": "ff_hot"}[args.bench]

    folder = ROOT / "build/energy_split"
    folder.mkdir(parents=True, exist_ok=True)
    netlist, meters = metered((ROOT / "spice/cam_analog.spice").read_text())
    (folder / "cam_analog_metered.spice").write_text(netlist)

    harness = (ROOT / "benches/harness.inc").read_text()
    if harness.count(" cam_analog\n") != 1:
        raise SystemExit("energy_split: benches/harness.inc has no single cam_analog instance")
    harness = harness.replace(" cam_analog\n", " cam_analog_metered\n")

    deck = (ROOT / f"benches/{args.bench}.sp").read_text()
    currents = " ".join(f"v.xdut.vmeter_{meter}#branch" for meter in meters) + " vibias#branch"
    lets = "\n".join(f"let i_{meter} = v.xdut.vmeter_{meter}#branch" for meter in meters)
    lets += "\nlet i_bias_pin = vibias#branch"
    names = " ".join(f"i_{meter}" for meter in meters) + " i_bias_pin"
    deck = deck.replace(".include benches/harness.inc\n",
                        f".include $ROOT/build/energy_split/cam_analog_metered.spice\n{harness}", 1)
    deck = deck.replace("\nrun\n", f"\nsave {currents}\nrun\n{lets}\nwrdata split.dat {names}\n", 1)
    if "cam_analog_metered.spice" not in deck or "split.dat" not in deck:
        raise SystemExit(f"energy_split: benches/{args.bench}.sp has no harness include or run line")
    name = f"{args.bench}_split"
    (folder / f"{name}.sp").write_text(deck)

    run = subprocess.run([str(ROOT / "tools/spice_run"), str(folder / f"{name}.sp"), corner],
                         cwd=ROOT, capture_output=True, text=True)
    if run.returncode != 0:
        raise SystemExit(f"energy_split: ngspice failed\n{run.stderr}")
    rundir = ROOT / "build/run" / f"{name}-{corner}"

    vdd = CORNER_VDD[corner]
    cases = ROOT / "tests/cases" / {"energy": "energy_keys.txt", "standby": "standby_window.txt"}[args.bench]
    start, stop, words = measure.window(cases)
    total_waves = measure.Waves(rundir / f"{args.bench}.dat")
    split_waves = measure.Waves(rundir / "split.dat")
    # the supply delivers a negative current, while each meter passes a positive one into its block
    total = -total_waves.integral("ivdda", start, stop)
    parts = {meter: split_waves.integral(f"i_{meter}", start, stop) for meter in meters}

    if args.bench == "energy":
        searches = int(words[1])
        scale, unit = vdd / searches * 1e12, "pJ a search"
    else:
        scale, unit = 1e6 / (stop - start), "uA"
    print(f"{args.bench.capitalize()} of VDDA by block at {corner}, run {datetime.date.today()} by "
          f"tools/energy_split.py {args.bench} --corner {corner} (extracted core in the schematic array)")
    print()
    print(f"| Block | {unit} | Share |")
    print("|---|---|---|")
    for meter, amount in sorted(parts.items(), key=lambda item: -item[1]):
        print(f"| {meters[meter]} | {amount * scale:.3f} | {100 * amount / total:.0f}% |")
    print(f"| total | {total * scale:.3f} | |")
    print()
    bias = split_waves.integral("i_bias_pin", start, stop) / (stop - start)
    print(f"The IBIAS pin draws {bias * 1e6:.2f} uA on average over the same window.")

    # The meters must account for the whole supply, or a block was left out.
    if abs(sum(parts.values()) - total) > 0.01 * abs(total):
        raise SystemExit(f"energy_split: the blocks sum to {sum(parts.values()) * scale:.3f}, "
                         f"the supply to {total * scale:.3f} {unit}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
