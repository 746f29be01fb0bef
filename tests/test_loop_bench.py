import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import loop_deck as bench  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_test_writes_match_the_register_map_example():
    # doc/registers.md: coarse 41, current_code 17, integrator 42.5 in Class-C
    assert bench.test_writes(41, 42.5, current_code=17) == [(8, 0x0469), (8, 0x42A8), (8, 0x8005)]


def test_test_writes_carry_class_b_and_round_the_integrator():
    words = bench.test_writes(3, 10.03, mode_b=1, current_code=31)
    assert words[0] == (8, (1 << 11) | (31 << 6) | 3)
    assert words[1] == (8, (1 << 14) | 160)


@pytest.mark.parametrize("coarse, integrator", [(64, 32.0), (10, 63.5), (10, -0.5)])
def test_test_writes_refuse_codes_out_of_range(coarse, integrator):
    with pytest.raises(SystemExit):
        bench.test_writes(coarse, integrator)


def test_thermometer_and_bits_are_most_significant_first():
    assert bench.thermometer(3)[-3:] == [1, 1, 1]
    assert bench.thermometer(3)[:-3] == [0] * 61
    assert bench.bits(6, 4) == [0, 1, 1, 0]


def test_read_harness_gives_each_cycle():
    records = bench.read_harness(CASES / "harness_good.log")
    assert [record["cycle"] for record in records] == [1, 2, 3]
    assert records[2]["fine"] == 38 and records[2]["entered"] == 2
    assert records[0]["early"] == 1 and records[1]["early"] == 0


@pytest.mark.parametrize("name", ["harness_garbled.log", "harness_truncated.log"])
def test_read_harness_refuses_a_garbled_log(name):
    with pytest.raises(SystemExit):
        bench.read_harness(CASES / name)


def test_read_harness_refuses_a_missing_log(tmp_path):
    with pytest.raises(FileNotFoundError):
        bench.read_harness(tmp_path / "harness.log")


def test_preload_enters_last_with_the_channel_first_and_no_gain_word():
    words = bench.preload(31, 23, 46.7, 31)
    assert words[0] == (0, 0x0005)
    assert [address for address, _ in words] == [0, 8, 8, 8]
    assert words[-1] == (8, 0x8005)
    assert bench.preload(32, 23, 46.7, 31)[0] == (0, 0x0001)
    assert bench.preload(31, 23, 46.7, 8, mode_b=1)[1] == (8, (1 << 11) | (8 << 6) | 23)
    with pytest.raises(SystemExit):
        bench.preload(30, 23, 46.7, 31)


def test_late_writes_must_fall_before_the_entry(tmp_path):
    writes = bench.preload(31, 23, 46.7, 31)
    with pytest.raises(SystemExit):
        bench.compile_logic(tmp_path, writes, 0.6e-9, 8e-9, late=(12e-9, writes[-3:]))
    with pytest.raises(SystemExit):
        bench.compile_logic(tmp_path, writes, 0.6e-9, 8e-9, late=(0.5e-9, writes[-3:]))


def test_within_keeps_the_runs_apart(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    corner = bench.Corner()
    settling = corner.within("settling_32")
    assert settling.folder == tmp_path / "settling_32" and settling.folder.is_dir()
    assert settling.results == corner.folder == tmp_path
    assert corner.within("settling_31").folder != settling.folder
