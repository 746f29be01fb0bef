#!/usr/bin/env python3
"""Lock transient of a loop bench run, as a small PNG for the docs."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from analysis.lock import hold_window  # noqa: E402

PS = 1e-12


def read_cycles(path):
    rows = [line.split() for line in path.read_text().split("\n")[1:] if line.strip()]
    if not rows:
        raise SystemExit(f"plot_lock: {path} has no cycles")
    return {"cycle": [int(row[0]) for row in rows], "error": [float(row[1]) for row in rows],
            "fine": [int(row[2]) for row in rows], "state": [int(row[4]) for row in rows],
            "lock": [int(row[5]) for row in rows]}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="the loop bench's run folder (settling_32_cycles.txt and the others)")
    parser.add_argument("output", type=Path)
    parser.add_argument("--title", default="")
    arguments = parser.parse_args()

    figure, (phase, code) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)
    plotted = 0
    for name, style, label in (("settling_32", "-", "settling run, N = 32"), ("settling_31", "-", "settling run, N = 31"),
                               ("transistors", "o", "transistor run, N = 31")):
        path = arguments.run / f"{name}_cycles.txt"
        if not path.exists():
            continue
        run = read_cycles(path)
        plotted += 1
        lines = phase.plot(run["cycle"], run["error"], style, markersize=3, label=label)
        code.plot(run["cycle"], run["fine"], style, markersize=3, color=lines[0].get_color())
        if name.startswith("settling"):
            try:
                start = hold_window([error * PS for error in run["error"]], run["state"], run["lock"])
            except ValueError:
                continue
            phase.axvspan(start, start + 31, color=lines[0].get_color(), alpha=0.12)
    if not plotted:
        raise SystemExit(f"plot_lock: no cycle record in {arguments.run}")

    phase.set_ylabel("phase error (ps)")
    code.set_ylabel("fine code")
    code.set_xlabel("reference cycles after the entry (shaded: hold window)")
    phase.legend(fontsize=8)
    phase.set_title(arguments.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.output, dpi=90)


if __name__ == "__main__":
    main()
