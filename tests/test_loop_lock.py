from pathlib import Path

import numpy as np
import pytest

from analysis.lock import (channel_code, count_errors_between, divider_fit, divider_pulses, divider_rising,
                           entry_frequency_error, entry_response, fine_unit, first_crossing, hold_window, reference_shift,
                           run_lengths, settling_figures, sign_errors, supply_power_mw, worst_channel)

CASES = Path(__file__).parent / "cases"
REFERENCE = 1 / 150e6
DCO = 1 / 4.8e9
PS = 1e-12


def square(t, period, duty, delay, high=1.2, edge=20 * PS):
    """A trapezoidal clock rising at delay + k period, high for duty of the period."""
    phase = (t - delay) % period
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - duty * period) / edge, 0, 1)
    return high * (rise - fall)


# fine unit and channel code

def test_fine_unit():
    assert fine_unit(4.8096e9, 4.7992e9) == pytest.approx(0.325e6)
    assert channel_code(4.8e9, 4.8096e9, 0.325e6) == pytest.approx(16 + 9.6e6 / 0.325e6)
    with pytest.raises(ValueError, match="not slower"):
        fine_unit(4.7992e9, 4.8096e9)
    with pytest.raises(ValueError, match="non-finite"):
        fine_unit(np.nan, 4.8e9)


# reference delay for the entry

def test_reference_shift_gives_the_lead():
    # edges at 1 ns + k period, divider at 3 ns: a 25 ps late divider needs the edges 1.975 ns later,
    # that is an advance of one period less 1.975 ns
    assert reference_shift(1e-9, 3e-9, 25 * PS, REFERENCE) == pytest.approx(REFERENCE - 1.975e-9, abs=1e-15)
    assert reference_shift(1e-9, 3e-9, -25 * PS, REFERENCE) == pytest.approx(REFERENCE - 2.025e-9, abs=1e-15)
    assert reference_shift(5e-9, 3e-9, 80 * PS, REFERENCE) == pytest.approx(2.08e-9, abs=1e-15)


def test_reference_shift_inputs():
    with pytest.raises(ValueError, match="half a period"):
        reference_shift(0.0, 1e-9, 0.6 * REFERENCE, REFERENCE)
    with pytest.raises(ValueError, match="period"):
        reference_shift(0.0, 1e-9, 25 * PS, 0.0)
    with pytest.raises(ValueError, match="non-finite"):
        reference_shift(np.nan, 1e-9, 25 * PS, REFERENCE)


# divider edges and fit

def test_divider_rising_takes_the_rising_edge_of_a_57_percent_duty():
    t = np.arange(0, 4 * REFERENCE, 2 * PS)
    div_p = square(t, REFERENCE, 0.57, 1e-9)
    rising = divider_rising(t, div_p, 1.2)
    np.testing.assert_allclose(rising, 1e-9 + 10 * PS + np.arange(4) * REFERENCE, atol=0.5 * PS)


@pytest.mark.parametrize("runt", [250 * PS, 1.2e-9])
def test_divider_pulses_drop_the_restart_runt(runt):
    # a runt at 0.9 ns, then full pulses at 2.8 ns and one period later, the last still high at the end
    # The 1.2 ns runt lies between half and all of the shortest pulse kept (1.67 ns).
    t = np.arange(0, 3 * REFERENCE - 2e-9, 2 * PS)
    div_p = square(t, 1.0, runt / 1.0, 0.9e-9) + square(t, REFERENCE, 0.57, 2.8e-9) * (t > 2.5e-9)
    assert divider_rising(t, div_p, 1.2).size == 4
    pulses = divider_pulses(t, div_p, 1.2, REFERENCE / 4)
    np.testing.assert_allclose(pulses, 2.8e-9 + 10 * PS + np.arange(3) * REFERENCE, atol=0.5 * PS)
    assert divider_pulses(t, div_p, 1.2, 100 * PS).size == 4
    with pytest.raises(ValueError):
        divider_pulses(t, div_p, 1.2, -1e-9)
    with pytest.raises(ValueError):
        divider_pulses(t, div_p, 0.0, REFERENCE / 4)


def divider_record(skew, complementary=True, dco_gap=None):
    """Three reference periods of a divider rising 168 ps after a DCO edge, div_n falling skew after div_p rises."""
    t = np.arange(0, 3 * REFERENCE, 1 * PS)
    delay = 1e-9 + 40 * DCO + 70 * PS
    div_p = square(t, REFERENCE, 0.57, delay, high=1.14, edge=30 * PS)
    div_n = square(t, REFERENCE, 0.57, delay + skew, high=1.14, edge=30 * PS)
    if complementary:
        div_n = 1.14 - div_n
    dco = np.arange(0.5e-9, 3 * REFERENCE, DCO)
    if dco_gap is not None:
        dco = dco[(dco < dco_gap[0]) | (dco > dco_gap[1])]
    return t, div_p, div_n, dco


@pytest.mark.parametrize("skew", [12 * PS, -1.9 * PS])
def test_divider_fit(skew):
    t, div_p, div_n, dco = divider_record(skew)
    fit = divider_fit(t, div_p, div_n, dco, 1.14, 0.0)
    assert fit["duty"] == pytest.approx(0.57, abs=0.002)
    assert fit["delay"] == pytest.approx(0.5e-9 + 85 * PS - 2 * DCO, abs=0.5 * PS)
    assert fit["skew"] == pytest.approx(skew, abs=0.2 * PS)
    assert fit["edge"] == pytest.approx(0.6 * 30 * PS, abs=0.5 * PS)
    assert fit["high"] == pytest.approx(1.14, abs=1e-3)
    assert fit["period"] == pytest.approx(REFERENCE, rel=1e-6)


@pytest.mark.parametrize("record, message", [
    ({"skew": 60 * PS}, "beyond a quarter DCO period"),
    ({"skew": -60 * PS}, "beyond a quarter DCO period"),
    ({"skew": 0.0, "complementary": False}, "beyond a quarter DCO period"),
    ({"skew": 0.0, "dco_gap": (2.5e-9, 2.7e-9)}, "DCO interval"),
])
def test_divider_fit_refuses_a_broken_record(record, message):
    t, div_p, div_n, dco = divider_record(**record)
    with pytest.raises(ValueError, match=message):
        divider_fit(t, div_p, div_n, dco, 1.14, 0.0)


def test_divider_fit_refuses_a_flat_divider():
    t = np.arange(0, 3 * REFERENCE, 5 * PS)
    with pytest.raises(ValueError):
        divider_fit(t, np.zeros_like(t), np.full_like(t, 1.2), np.arange(0, 3 * REFERENCE, DCO), 1.2, 0.0)
    t, div_p, div_n, dco = divider_record(0.0)
    with pytest.raises(ValueError):
        divider_fit(t, div_p, np.full_like(t, 1.14), dco, 1.14, 0.0)


# counts

def test_count_errors_over_every_interval():
    dco = np.arange(0, 10 * REFERENCE, REFERENCE / 32)
    divider = dco[3::32][:8] + 10 * PS
    assert count_errors_between(divider, dco, 0, 6.5 * REFERENCE, 32)[0] == 0
    divider[6] += 2 * REFERENCE / 32
    errors, counts = count_errors_between(divider, dco, 0, 6.5 * REFERENCE, 32)
    assert errors == 2
    np.testing.assert_array_equal(counts, [32, 32, 32, 32, 32, 34, 30])
    assert count_errors_between(divider, dco, 0, 6.5 * REFERENCE, 31)[0] == 7


def test_count_errors_needs_an_edge_after_the_window():
    dco = np.arange(0, 3 * REFERENCE, REFERENCE / 32)
    with pytest.raises(ValueError, match="one after them"):
        count_errors_between([REFERENCE, 2 * REFERENCE], dco, 1.5 * REFERENCE, 3 * REFERENCE, 32)


# supply power

def test_power_is_weighted_by_time():
    # 10 mA for 1 ns sampled densely, then 20 mA for 1 ns sampled sparsely: 18 mW at 1.2 V
    t = np.concatenate([np.linspace(0, 1e-9, 101), np.linspace(1e-9 + 1e-15, 2e-9, 10)])
    current = np.r_[np.full(101, -10e-3), np.full(10, -20e-3)]
    assert supply_power_mw(t, current, 1.2, 0.0, 2e-9) == pytest.approx(18.0, rel=1e-4)
    assert supply_power_mw(t, current, 1.2, 1.2e-9, 2e-9) == pytest.approx(24.0, rel=1e-6)


def test_power_inputs():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError, match="outside the run"):
        supply_power_mw(t, np.full(11, -1e-3), 1.2, 0.0, 2e-9)
    with pytest.raises(ValueError, match="non-finite"):
        supply_power_mw(t, np.r_[np.full(10, -1e-3), np.nan], 1.2, 0.0, 1e-9)
    with pytest.raises(ValueError, match="time has"):
        supply_power_mw(t, np.full(10, -1e-3), 1.2, 0.0, 1e-9)


# sign errors

def test_sign_errors_follow_the_integrator():
    # late (positive) errors must lower the integrator one edge after the next
    errors = np.array([20, 20, -20, -20, 20, 3]) * PS
    right = [500, 500, 499, 498, 499, 500]
    assert sign_errors(errors, right, 5 * PS) == 0
    assert sign_errors(-errors, right, 5 * PS) == 4
    frozen = [500] * 6
    assert sign_errors(errors, frozen, 5 * PS) == 4
    assert sign_errors(errors, right, 5 * PS, latency=0) == 3


def test_sign_errors_inputs():
    with pytest.raises(ValueError, match="must match"):
        sign_errors([1.0, 2.0, 3.0], [1, 2], 0.0)
    with pytest.raises(ValueError, match="none to judge"):
        sign_errors([1.0, 2.0], [1, 2], 0.0)
    with pytest.raises(ValueError, match="whole numbers"):
        sign_errors([1.0, 2.0, 3.0], [1, 2.5, 3], 0.0)


# entry response

def test_entry_response():
    errors = np.array([25, 25, 20, 14, 8, 2, -3, -6, -4, 1]) * PS
    crossing, turn, overshoot = entry_response(errors)
    assert (crossing, turn) == (6, 7)
    assert overshoot == pytest.approx(6 * PS)
    crossing, turn, overshoot = entry_response(-errors)
    assert (crossing, turn) == (6, 7)


def test_entry_response_passes_a_stall():
    # a stall at 4 ps on the far side, then a plateau at 11 ps that turns back at cycle 8
    errors = np.array([30, 22, 12, 3, -4, -4, -9, -11, -11, -7, -2]) * PS
    for sign in (1, -1):
        crossing, turn, overshoot = entry_response(sign * errors)
        assert (crossing, turn) == (4, 8)
        assert overshoot == pytest.approx(11 * PS)


@pytest.mark.parametrize("errors, message", [
    ([25, 24, 23, 22, 21], "never crossed"),
    ([25, 10, -3, -6, -6], "had not turned"),
    ([25, 10, -3, -6, -9], "had not turned"),
])
def test_entry_response_refuses(errors, message):
    with pytest.raises(ValueError, match=message):
        entry_response(np.array(errors) * PS)


def test_first_crossing():
    assert first_crossing([3.0, 2.0, -1.0, 1.0]) == 2
    assert first_crossing([-3.0, -2.0, 1.0]) == 2
    assert first_crossing([3.0, 2.0]) is None
    with pytest.raises(ValueError, match="exactly zero"):
        first_crossing([0.0, 1.0])


# frequency at the entry

UNIT = 0.325e6


def dco_run(before_hz, after_hz, switch=20e-9, stop=40e-9):
    """DCO edges at before_hz until switch, then at after_hz."""
    early = np.arange(0, switch, 1 / before_hz)
    late = early[-1] + np.arange(1, (stop - early[-1]) * after_hz) / after_hz
    return np.concatenate([early, late])


def test_entry_frequency_error_in_fine_units():
    # 30 units slow until 20 ns and 10 fast after it, then the other way round with 7 units slow
    edges = dco_run(4.8e9 - 30 * UNIT, 4.8e9 + 10 * UNIT)
    assert entry_frequency_error(edges, 21e-9, 39e-9, 4.8e9, UNIT) == pytest.approx(10, abs=1e-3)
    edges = dco_run(4.8e9 + 30 * UNIT, 4.8e9 - 7 * UNIT)
    assert entry_frequency_error(edges, 21e-9, 39e-9, 4.8e9, UNIT) == pytest.approx(-7, abs=1e-3)
    assert entry_frequency_error(edges, 1e-9, 19e-9, 4.8e9, UNIT) == pytest.approx(30, abs=1e-3)
    assert entry_frequency_error(edges, 1e-9, 19e-9, 4.8e9, 2 * UNIT) == pytest.approx(15, abs=1e-3)


def test_entry_frequency_error_refuses():
    edges = np.arange(0, 10e-9, 1 / 4.8e9)
    start = edges[3] - 1 * PS
    assert entry_frequency_error(edges, start, edges[10] + 1 * PS, 4.8e9, UNIT) == pytest.approx(0, abs=1e-3)
    with pytest.raises(ValueError, match="need 8 DCO edges"):
        entry_frequency_error(edges, start, edges[9] + 1 * PS, 4.8e9, UNIT)
    with pytest.raises(ValueError, match="fine unit"):
        entry_frequency_error(edges, 0, 5e-9, 4.8e9, 0.0)
    with pytest.raises(ValueError, match="fine unit"):
        entry_frequency_error(edges, 0, 5e-9, 4.8e9, -UNIT)
    with pytest.raises(ValueError, match="not a finite interval"):
        entry_frequency_error(edges, 5e-9, 1e-9, 4.8e9, UNIT)
    with pytest.raises(ValueError, match="non-finite"):
        entry_frequency_error(np.r_[edges, np.nan], 0, 5e-9, 4.8e9, UNIT)


# detector runs

def test_run_lengths():
    assert run_lengths([1, 1, 0, 1, 0, 0, 0, 1]) == [2, 1, 1, 3, 1]
    assert run_lengths([0, 0, 0, 0]) == [4]
    assert run_lengths([0]) == [1]
    assert run_lengths(np.array([True, False, False])) == [1, 2]


@pytest.mark.parametrize("bits, message", [
    ([], "non-empty"),
    ([0, 1, 2], "0 or 1"),
    ([0, -1], "0 or 1"),
    ([0, 0.5], "whole numbers"),
])
def test_run_lengths_refuses(bits, message):
    with pytest.raises(ValueError, match=message):
        run_lengths(bits)


# hold window and settling figures

def settled_case(cycles=200, lock_at=150):
    n = np.arange(cycles)
    errors = np.where(n < 20, 80 - 4.5 * n, 4 * np.where(n % 2, 1.0, -1.0) + 1.0) * PS
    states = np.where(n < 40, 5, 6)
    locks = (n >= lock_at).astype(int)
    integrators = 500 - np.minimum(n, 20)
    return errors, states, locks, integrators


def test_hold_window_after_lock_in_track():
    errors, states, locks, integrators = settled_case()
    assert hold_window(errors, states, locks) == 150
    figures = settling_figures(errors, states, locks, integrators, 5 * PS)
    assert figures["hold_pp"] == pytest.approx(8 * PS)
    assert figures["mean_error"] == pytest.approx(1 * PS)
    assert figures["start_error"] == pytest.approx(80 * PS)
    assert figures["cycles_to_lock"] == 150


@pytest.mark.parametrize("change, message", [
    ("no_lock", "no 32 cycles in TRACK with lock"),
    ("acquire", "no 32 cycles in TRACK with lock"),
    ("short", "no 32 cycles in TRACK with lock"),
    ("no_crossing", "never crossed zero"),
])
def test_hold_window_refuses(change, message):
    errors, states, locks, integrators = settled_case()
    if change == "no_lock":
        locks[:] = 0
    elif change == "acquire":
        states[:] = 5
    elif change == "short":
        errors, states, locks = errors[:181], states[:181], locks[:181]
    else:
        errors = np.abs(errors) + 1 * PS
    with pytest.raises(ValueError, match=message):
        hold_window(errors, states, locks)


def read_cycles(name):
    """Errors in seconds, integrators, states and locks of a cycle record in the loop bench's format."""
    rows = [line.split() for line in (CASES / name).read_text().splitlines()[1:] if line.strip()]
    errors = np.array([float(row[1]) for row in rows]) * PS
    return errors, [int(row[3]) for row in rows], [int(row[4]) for row in rows], [int(row[5]) for row in rows]


# Each record enters with a positive error falling about 5 ps a cycle, then follows a short rule modulo
# 7, 11 or 13, so the figures of a window change when it moves by a cycle.
@pytest.mark.parametrize("name, hold_start, cycles_to_lock, hold_pp, mean_error", [
    # TRACK from 5, lock from 8, first negative error at 13
    ("loop_lock_before_crossing_cycles.txt", 13, 8, 10, -2 / 32),
    # TRACK from 20, crossing at 10, lock at 30 to 45 and 47 to 50, then from 53 on
    ("loop_lock_chattering_cycles.txt", 53, 53, 12, -4 / 32),
    # crossing at 8, lock from 30, +9 ps at 29 and -9 ps at 62 just outside the hold, +6 ps at its start
    ("loop_hold_shift_cycles.txt", 30, 30, 9, 5 / 32),
])
def test_hold_window_of_recorded_cases(name, hold_start, cycles_to_lock, hold_pp, mean_error):
    errors, integrators, states, locks = read_cycles(name)
    assert hold_window(errors, states, locks) == hold_start
    figures = settling_figures(errors, states, locks, integrators, 5 * PS)
    assert figures["hold_start"] == hold_start
    assert figures["cycles_to_lock"] == cycles_to_lock
    assert figures["hold_pp"] == pytest.approx(hold_pp * PS, abs=1e-3 * PS)
    assert figures["mean_error"] == pytest.approx(mean_error * PS, abs=1e-4 * PS)
    assert figures["start_error"] == pytest.approx(abs(errors[0]))


def test_frozen_loop_record_is_refused():
    errors, integrators, states, locks = read_cycles("loop_frozen_cycles.txt")
    assert np.ptp(errors[-32:]) < 20 * PS
    with pytest.raises(ValueError):
        settling_figures(errors, states, locks, integrators, 5 * PS)
    assert sign_errors(errors, integrators, 5 * PS) > 30


def test_worst_channel_in_both_orders():
    assert worst_channel({32: {"hold": 3.0}, 31: {"hold": 5.0}}, "hold") == 31
    assert worst_channel({31: {"hold": 5.0}, 32: {"hold": 3.0}}, "hold") == 31
    assert worst_channel({32: {"start": 90.0}, 31: {"start": 70.0}}, "start", largest=False) == 31
    assert worst_channel({31: {"start": 70.0}, 32: {"start": 90.0}}, "start", largest=False) == 31
    assert worst_channel({32: {"mean": -6.0}, 31: {"mean": 4.0}}, "mean", magnitude=True) == 32
    assert worst_channel({31: {"mean": 4.0}, 32: {"mean": -6.0}}, "mean", magnitude=True) == 32
    with pytest.raises(ValueError, match="no finite"):
        worst_channel({31: {"hold": np.nan}}, "hold")
    with pytest.raises(ValueError, match="no channels"):
        worst_channel({}, "hold")
