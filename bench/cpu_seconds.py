#!/usr/bin/env python3
"""Prints the CPU seconds of a deck's ngspice run, read from its log in $SIGNOFF_DIR."""

import os
import re
import sys
from pathlib import Path


def cpu_seconds(text):
    """Sum of every 'Total analysis time' that ngspice printed, in seconds."""
    found = re.findall(r"(?m)^\s*Total analysis time \(seconds\)\s*=\s*(\S+)\s*$", text)
    if not found:
        raise ValueError("no 'Total analysis time' line in the ngspice log")
    try:
        return sum(float(value) for value in found)
    except ValueError:
        raise ValueError(f"unreadable analysis time in {found!r}") from None


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("cpu_seconds: SIGNOFF_DIR is not set")
    log = Path(folder) / "run.log"
    try:
        seconds = cpu_seconds(log.read_text(errors="replace"))
    except (OSError, ValueError) as error:
        raise SystemExit(f"cpu_seconds: {log}: {error}")
    print(f"cpu_s = {seconds:.4g}")


if __name__ == "__main__":
    sys.exit(main())
