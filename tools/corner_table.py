#!/usr/bin/env python3
"""Figures of a signoff run at each corner, as a Markdown table for the datasheet, outside CI.

Usage: tools/corner_table.py [build/signoff/cam/spec]

Reads the "name = number" lines that each bench printed in its run folder (BENCH/CORNER/*.log), and
fails on a bench, corner or figure that is missing.
"""
import pathlib
import re
import sys

from corners import CORNERS
FIGURES = [
    ("function", "errors", "Function: wrong flags, address and hit bits", "{:.0f}"),
    ("search", "delay_ns", "Search delay (ns)", "{:.2f}"),
    ("search", "margin_mv", "Matched minus single-miss ML at the sense (mV)", "{:.0f}"),
    ("search", "errors", "Search bench: wrong flags, FORCED, ADDR and HIT", "{:.0f}"),
    ("search", "done_lead_ns", "DONE after the last MATCH edge (ns)", "{:.2f}"),
    ("wake", "errors", "Searches after a gated IBIAS source, wrong", "{:.0f}"),
    ("wake", "wake_cycles", "Searches flagged after the IBIAS source returns", "{:.0f}"),
    ("model", "delay_error_pct", "Model delay against transistors (%)", "{:+.1f}"),
    ("model", "model_delay_ns", "Model search delay (ns)", "{:.2f}"),
    ("model", "transistor_delay_ns", "Transistor search delay in the model bench (ns)", "{:.2f}"),
]
LINE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def figures_of(folder):
    found = {}
    for log in sorted(folder.glob("*.log")):
        for line in log.read_text(errors="replace").splitlines():
            match = LINE.match(line)
            if match:
                found[match.group(1)] = float(match.group(2))
    return found


def main():
    spec = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/cam/spec")
    rows, missing = [], []
    for bench, name, label, style in FIGURES:
        cells = []
        for corner in CORNERS:
            folder = spec / bench / corner
            value = figures_of(folder).get(name) if folder.is_dir() else None
            if value is None:
                missing.append(f"{bench}/{corner}: {name}")
                cells.append("none")
            else:
                cells.append(style.format(value))
        rows.append(f"| {label} | " + " | ".join(cells) + " |")
    print("| Figure | " + " | ".join(CORNERS) + " |")
    print("|---|" + "---|" * len(CORNERS))
    print("\n".join(rows))
    if missing:
        print("missing: " + ", ".join(missing), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
