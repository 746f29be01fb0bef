#!/usr/bin/env python3
"""Lock transient of a loop bench run, as a small PNG for the docs."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_cycles(path):
    rows = [line.split() for line in path.read_text().split("\n")[1:] if line.strip()]
    if not rows:
        raise SystemExit(f"plot_lock: {path} has no cycles")
    return [int(row[0]) for row in rows], [float(row[1]) for row in rows], [int(row[2]) for row in rows]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="the loop bench's run folder (settling_cycles.txt, transistors_cycles.txt)")
    parser.add_argument("output", type=Path)
    parser.add_argument("--title", default="")
    arguments = parser.parse_args()

    figure, (phase, code) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)
    for name, style in (("settling", "-"), ("transistors", "o")):
        path = arguments.run / f"{name}_cycles.txt"
        if path.exists():
            cycles, errors, codes = read_cycles(path)
            label = "settling run" if name == "settling" else "transistor run"
            phase.plot(cycles, errors, style, markersize=3, label=label)
            code.plot(cycles, codes, style, markersize=3, label=label)

    # hold window
    phase.axvspan(48, 79, color="0.9")
    phase.set_ylabel("phase error (ps)")
    code.set_ylabel("fine code")
    code.set_xlabel("reference cycles after the entry")
    phase.legend(fontsize=8)
    phase.set_title(arguments.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.output, dpi=90)


if __name__ == "__main__":
    main()
