import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import divider_crossing as bench  # noqa: E402
from analysis import waves  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.14
DCO_PERIOD = 1 / 4.73e9
DELAY = 40e-12
WINDOW = (0.5e-9, 1e-6)


def synthetic(counts, high=3e-9, first=10):
    """DCO rising edges and a sampled div_p whose rising edges lie the given DCO cycles apart."""
    rises = [first + sum(counts[:index]) for index in range(len(counts) + 1)]
    dco = np.arange(rises[-1] + 20) * DCO_PERIOD
    t = np.arange(0, dco[-1], DCO_PERIOD / 16)
    div_p = np.zeros_like(t)
    for edge in rises:
        start = dco[edge] + DELAY
        div_p[(t >= start) & (t < start + high)] = VDD
    return t, div_p, dco


@pytest.mark.parametrize("n", [31, 32])
def test_a_right_count_gives_n(n):
    t, div_p, dco = synthetic([n - 1, n, n, n])
    figure, counts, reason = bench.worst_count(t, div_p, dco, VDD, WINDOW, n)
    assert figure == n and reason is None
    assert counts == [n - 1, n, n, n]


def test_a_period_of_twice_n_is_the_figure():
    t, div_p, dco = synthetic([31, 62, 62])
    assert bench.worst_count(t, div_p, dco, VDD, WINDOW, 31)[0] == 62


@pytest.mark.parametrize("read", [[30, 33], [33, 30]])
def test_the_worst_is_the_count_furthest_from_n_in_either_order(read):
    t, div_p, dco = synthetic([31, *read])
    assert bench.worst_count(t, div_p, dco, VDD, WINDOW, 31)[0] == 33
    t, div_p, dco = synthetic([32, *read])
    assert bench.worst_count(t, div_p, dco, VDD, WINDOW, 32)[0] == 30


def test_the_first_period_after_restart_is_not_judged():
    t, div_p, dco = synthetic([51, 31, 31])
    assert bench.worst_count(t, div_p, dco, VDD, WINDOW, 31)[0] == 31


def test_periods_past_those_read_are_not_judged():
    t, div_p, dco = synthetic([31, 31, 31, 40])
    assert bench.worst_count(t, div_p, dco, VDD, WINDOW, 31)[0] == 31


def test_a_runt_after_restart_is_no_edge():
    t, div_p, dco = synthetic([31, 31, 31])
    runt = (t > 1e-9) & (t < 1.3e-9)
    div_p[runt] = VDD
    figure, counts, _ = bench.worst_count(t, div_p, dco, VDD, WINDOW, 31)
    assert figure == 31 and counts == [31, 31, 31]


def test_edges_outside_the_window_are_not_read():
    t, div_p, dco = synthetic([31, 31, 31, 31])
    stop = dco[10 + 31 * 3] - 1e-12
    figure, _, reason = bench.worst_count(t, div_p, dco, VDD, (WINDOW[0], stop), 31)
    assert figure == 0 and "needed" in reason


def test_a_div_p_that_never_toggles_gives_0():
    t, _, dco = synthetic([31, 31, 31])
    for level in (0.0, VDD):
        figure, counts, reason = bench.worst_count(t, np.full_like(t, level), dco, VDD, WINDOW, 31)
        assert figure == 0 and counts == [] and "no rising edge" in reason


def test_too_few_periods_give_0_and_keep_the_counts():
    t, div_p, dco = synthetic([51, 38])
    figure, counts, reason = bench.worst_count(t, div_p, dco, VDD, WINDOW, 31)
    assert figure == 0 and counts == [51, 38] and reason


def test_dco_edges_that_start_late_give_0():
    t, div_p, dco = synthetic([31, 31, 31])
    figure, _, reason = bench.worst_count(t, div_p, dco[20:], VDD, WINDOW, 31)
    assert figure == 0 and "counted" in reason


@pytest.mark.parametrize("damage", ["nan", "backwards", "short", "empty"])
def test_garbled_waves_give_0(damage):
    t, div_p, dco = synthetic([31, 31, 31])
    if damage == "nan":
        div_p[100] = np.nan
    elif damage == "backwards":
        t[50], t[51] = t[51], t[50]
    elif damage == "short":
        div_p = div_p[:-5]
    else:
        t, div_p = np.array([]), np.array([])
    figure, counts, reason = bench.worst_count(t, div_p, dco, VDD, WINDOW, 31)
    assert figure == 0 and counts == [] and reason


def wave_table(counts, t_shift=0.0):
    t, div_p, dco = synthetic(counts)
    phase = 2 * np.pi * (t - t_shift) / DCO_PERIOD
    return {"time": t, "v(xtop.div_p)": div_p, "v(xtop.tank_p)": 0.6 + 0.375 * np.sin(phase),
            "v(xtop.tank_n)": 0.6 - 0.375 * np.sin(phase)}


def test_mode_figures_from_a_table():
    table = wave_table([31, 31, 31, 31, 31, 31, 31, 31])
    windows = {31: (0.5e-9, 25e-9), 32: (25e-9, 60e-9)}
    figures = bench.mode_figures(table, VDD, windows, "classc")
    assert figures["n31_classc"] == 31
    assert figures["n32_classc"] == 31
    assert figures["amplitude_classc_v"] == pytest.approx(0.75, abs=0.015)
    assert figures["amplitude_least_classc_v"] <= figures["amplitude_classc_v"]
    assert figures["frequency_classc_ghz"] == pytest.approx(4.73, rel=1e-6)


def test_mode_figures_without_oscillation_give_0():
    table = wave_table([31, 31, 31, 31])
    table["v(xtop.tank_p)"] = np.full_like(table["time"], 0.6)
    table["v(xtop.tank_n)"] = np.full_like(table["time"], 0.6)
    figures = bench.mode_figures(table, VDD, {31: (0.5e-9, 1e-6)}, "classb")
    assert figures == {"n31_classb": 0, "amplitude_classb_v": 0.0, "amplitude_least_classb_v": 0.0,
                       "frequency_classb_ghz": 0.0}


def test_mode_figures_refuse_a_table_without_div_p():
    table = wave_table([31, 31, 31])
    del table["v(xtop.div_p)"]
    with pytest.raises(ValueError):
        bench.mode_figures(table, VDD, {31: WINDOW}, "classc")


def test_a_garbled_wrdata_file_is_refused():
    with pytest.raises(ValueError):
        waves.read_wrdata(CASES / "divider_crossing_garbled.txt")


def test_the_schedule_leaves_room_for_the_periods_read():
    windows = bench.schedule()
    for n, (release, end) in windows.items():
        assert end - release > (bench.SKIPPED + bench.PERIODS + 1) * n / bench.FREQUENCY
    assert windows[32][0] > windows[31][1]


def test_the_loads_switch_after_the_first_window():
    class Corner:
        vdd = VDD

    windows = bench.schedule()
    lines = bench.control_sources(Corner, windows)
    names = [line.split()[1] for line in lines]
    assert sorted(names) == sorted(["restart", "p4", "p3", "p2", "p1", "p0", "s2", "s1", "s0"])
    p4 = next(line for line in lines if line.split()[1] == "p4")
    p0 = next(line for line in lines if line.split()[1] == "p0")
    assert p4.split("pwl(")[1].startswith("0 0 ") and p4.endswith(f" {VDD:g})")
    assert p0.split("pwl(")[1].startswith(f"0 {VDD:g}") and p0.endswith(" 0)")
