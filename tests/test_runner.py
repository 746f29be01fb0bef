import os
import resource
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import runner  # noqa: E402


def known_usage(monkeypatch, seconds_by_argument):
    """wait4 reaps the real child and reports a fixed user and system time chosen by its argument."""
    real_wait4 = os.wait4
    arguments = {}
    original_popen = runner.subprocess.Popen

    def popen(command, **keywords):
        process = original_popen(command, **keywords)
        arguments[process.pid] = command[-1]
        return process

    def wait4(pid, options):
        _, status, _ = real_wait4(pid, options)
        user, system = seconds_by_argument[arguments[pid]]
        return pid, status, resource.struct_rusage((user, system) + (0,) * 14)

    monkeypatch.setattr(runner.subprocess, "Popen", popen)
    monkeypatch.setattr(runner.os, "wait4", wait4)


def test_each_child_keeps_its_own_cpu_time(tmp_path, monkeypatch):
    known_usage(monkeypatch, {"pass": (1.25, 0.5), "pass ": (3.0, 0.125)})
    start = threading.Barrier(2)

    def run(code):
        start.wait()
        return runner.child([sys.executable, "-c", code], tmp_path)

    with ThreadPoolExecutor(max_workers=2) as pool:
        short, long = pool.submit(run, "pass"), pool.submit(run, "pass ")
        assert short.result() == (0, pytest.approx(1.75))
        assert long.result() == (0, pytest.approx(3.125))


def test_child_gives_a_failing_exit_code(tmp_path):
    assert runner.child([sys.executable, "-c", "raise SystemExit(3)"], tmp_path)[0] == 3


def test_ngspice_refuses_a_failed_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "missing_header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing_cells.spice"))
    corner = runner.Corner("dco_bands")
    with pytest.raises(SystemExit, match="dco_bands: ngspice run broken failed"):
        runner.ngspice(corner, "broken", [f'.include "{corner.header}"', "r1 a 0 1k"], 1e-9, ["v(a)"], 1e-11)


def test_corner_needs_the_models_and_cells(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    with pytest.raises(SystemExit, match="SIGNOFF_HEADER"):
        runner.Corner("loop")
