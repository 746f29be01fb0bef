import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import loop_deck as bench  # noqa: E402

CHANNEL = {"frequency_16": 4.66e9, "unit": 0.49e6, "band_step": 12.6e6, "coarse": 20, "amplitude": 0.81}
DIVIDER = {"duty": 0.55, "delay": 80e-12, "skew": -1.9e-12, "high": 1.19, "low": 0.01, "edge": 30e-12}


@pytest.fixture
def corner(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "corner"))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    return bench.Corner()


def instances(path):
    return {line.split()[0]: line for line in bench.statements(path) if line.startswith("x")}


def test_settling_top_keeps_the_top_and_swaps_tank_and_dividers(corner):
    top = instances(bench.settling_top(corner, CHANNEL, DIVIDER, 32))
    source = instances(ROOT / "ip" / "livlo.spice")
    assert not set(bench.TANK_INSTANCES + bench.DIVIDER_INSTANCES) & set(top)
    assert "dco_behavioural" in top["xdco"] and "n=32" in top["xdivider"]
    kept = set(source) - set(bench.TANK_INSTANCES + bench.DIVIDER_INSTANCES)
    assert kept and all(top[name].split()[:-1] == source[name].split()[:-1] for name in kept)
    assert top["xbbpd"] == source["xbbpd"] and top["xref"] == source["xref"]
    assert top["xpeak"].split()[-1] == "peak_detector_standin" and top["xlo"].split()[-1] == "lo_buffer_standin"


def test_settling_top_takes_the_skew_signed(corner):
    top = instances(bench.settling_top(corner, CHANNEL, DIVIDER, 31))
    assert "skew=-1.9e-12" in top["xdivider"]


def test_crossed_detector_inputs_reach_the_settling_top(corner, tmp_path):
    copy = tmp_path / "copy"
    (copy / "ip").mkdir(parents=True)
    shutil.copy(ROOT / "ip" / "livlo.spice", copy / "ip" / "livlo.spice")
    patch = ROOT / "tests" / "faults" / "bbpd_inputs_crossed.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True, capture_output=True)
    crossed = instances(copy / "ip" / "livlo.spice")["xbbpd"]
    assert crossed.split()[2:4] == ["div_n", "div_p"]
    top = instances(bench.settling_top(corner, CHANNEL, DIVIDER, 32, source=copy / "ip" / "livlo.spice"))
    assert top["xbbpd"] == crossed
    assert instances(bench.settling_top(corner, CHANNEL, DIVIDER, 32))["xbbpd"].split()[2:4] == ["div_p", "div_n"]


def test_settling_top_refuses_a_top_without_the_tank(corner, tmp_path):
    source = tmp_path / "livlo.spice"
    source.write_text("\n".join(line for line in (ROOT / "ip" / "livlo.spice").read_text().split("\n")
                                if not line.startswith("xcore")))
    with pytest.raises(SystemExit):
        bench.settling_top(corner, CHANNEL, DIVIDER, 32, source=source)
