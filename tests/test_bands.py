import json
import sys
from pathlib import Path

import numpy as np
import pytest

from analysis.bands import band_map, blend, least_overlap, overlaps, tank_frequency, tank_state

CASES = Path(__file__).parent / "cases"
INDUCTANCE = 0.5e-9


def lc(capacitance):
    return 1 / (2 * np.pi * np.sqrt(INDUCTANCE * capacitance))


def linear_bands(step, width, count=64, start=5.0e9):
    top = start - step * np.arange(count)
    return top, top - width


# overlap definition

def test_equal_bands():
    top, bottom = linear_bands(12e6, 18e6)
    np.testing.assert_allclose(overlaps(top, bottom), np.full(63, 100 * 6 / 18))
    value, pair = least_overlap(top, bottom)
    assert value == pytest.approx(33.333, abs=0.001)


def test_gap_is_negative():
    top, bottom = linear_bands(12e6, 9e6)
    assert least_overlap(top, bottom)[0] == pytest.approx(-33.333, abs=0.001)


@pytest.mark.parametrize("first, second, worst, pair", [
    (14e6, 16e6, 100 * 2 / 18, 40),
    (16e6, 14e6, 100 * 2 / 18, 31),
])
def test_worst_pair_in_both_orders(first, second, worst, pair):
    steps = np.full(63, 12e6)
    steps[31] = first
    steps[40] = second
    top = 5.0e9 - np.concatenate([[0.0], np.cumsum(steps)])
    bottom = top - 18e6
    value, found = least_overlap(top, bottom)
    assert found == pair
    assert value == pytest.approx(worst, abs=1e-6)


def test_share_of_the_narrower_band():
    top = np.array([5.000e9, 4.988e9])
    bottom = top - np.array([18e6, 24e6])
    assert overlaps(top, bottom)[0] == pytest.approx(100 * 6 / 18)
    bottom = top - np.array([24e6, 18e6])
    assert overlaps(top, bottom)[0] == pytest.approx(100 * 12 / 18)


def test_band_above_its_neighbour():
    # band 1 reaches above the bottom of band 0 at both ends: all of it counts
    top = np.array([5.000e9, 5.002e9])
    bottom = np.array([4.980e9, 4.990e9])
    assert overlaps(top, bottom)[0] == pytest.approx(100 * 12 / 12)


# band map by superposition

def synthetic(c_fixed=2.0e-12, lsb=11.5e-15, unit=0.29e-15, unit_slope=0.0):
    """Exact band edges of an LC tank whose fine unit may grow with the coarse code."""
    def capacitance(coarse, fine):
        return c_fixed + coarse * lsb + fine * unit * (1 + unit_slope * coarse * lsb / (63 * lsb))
    top = np.array([lc(capacitance(code, 0)) for code in range(64)])
    bottom = np.array([lc(capacitance(code, 63)) for code in range(64)])
    runs = {"zero": lc(capacitance(0, 0)), "bits": [lc(capacitance(1 << bit, 0)) for bit in range(6)],
            "fine_zero": lc(capacitance(0, 63)), "fine_full": (lc(capacitance(63, 0)), lc(capacitance(63, 63)))}
    return top, bottom, runs


@pytest.mark.parametrize("slope", [0.0, 0.2])
def test_superposition_is_exact_for_lc(slope):
    top, bottom, runs = synthetic(unit_slope=slope)
    got_top, got_bottom, errors = band_map(**runs)
    np.testing.assert_allclose(got_top, top, rtol=1e-8)
    np.testing.assert_allclose(got_bottom, bottom, rtol=1e-8)
    assert list(errors) == [(63, 0)] and abs(errors[(63, 0)]) < 10
    expected = 100 * (63 * 0.29 - 11.5) / (63 * 0.29)
    assert least_overlap(got_top, got_bottom)[0] == pytest.approx(expected, abs=0.5)


def test_direct_run_replaces_and_reports():
    top, bottom, runs = synthetic()
    got_top, got_bottom, errors = band_map(**runs, direct={(31, 63): bottom[31] + 2e6, (32, 0): top[32]})
    assert errors[(31, 63)] == pytest.approx(2e6, abs=50)
    assert errors[(32, 0)] == pytest.approx(0, abs=50)
    assert got_bottom[31] == pytest.approx(bottom[31] + 2e6)


def capacitance_of(frequency):
    return 1 / (2 * np.pi * frequency) ** 2 / INDUCTANCE


def test_factor_two_in_a_bit_fails():
    runs = synthetic()[2]
    c0 = capacitance_of(runs["zero"])
    runs["bits"][5] = lc(c0 + 2 * (capacitance_of(runs["bits"][5]) - c0))
    with pytest.raises(ValueError, match="do not add up"):
        band_map(**runs)


def test_wrong_bit_shows_at_the_carry():
    top, bottom, runs = synthetic()
    c0 = capacitance_of(runs["zero"])
    runs["bits"][5] = lc(c0 + 1.05 * (capacitance_of(runs["bits"][5]) - c0))
    _, _, errors = band_map(**runs, direct={(31, 63): bottom[31]})
    assert abs(errors[(31, 63)]) > 4e6
    assert abs(errors[(63, 0)]) > 4e6


def test_bend_follows_a_tank_that_softens():
    # each unit adds less capacitance as the code grows, as when the amplitude falls
    def capacitance(coarse, fine):
        x = coarse * 11.5e-15
        return 2.0e-12 + x - 2.0 * x ** 2 / 1e-12 * 0.01 + fine * 0.29e-15
    runs = {"zero": lc(capacitance(0, 0)), "bits": [lc(capacitance(1 << bit, 0)) for bit in range(6)],
            "fine_zero": lc(capacitance(0, 63)), "fine_full": (lc(capacitance(63, 0)), lc(capacitance(63, 63)))}
    top = np.array([lc(capacitance(code, 0)) for code in range(64)])
    got_top, _, errors = band_map(**runs)
    assert abs(errors[(63, 0)]) > 5e6
    np.testing.assert_allclose(got_top, top, rtol=0, atol=0.2e6)


def state_tank(bend=0.1, lsb=11.5e-15):
    """A tank whose extra capacitance follows its own state, y = x + k y^2, with k y = bend at coarse 63."""
    k = bend / (63 * lsb) * (1 - bend)

    def capacitance(coarse, fine):
        x = coarse * lsb + fine * 0.29e-15
        return 2.0e-12 + 2 * x / (1 + np.sqrt(1 - 4 * k * x))
    top = np.array([lc(capacitance(code, 0)) for code in range(64)])
    bottom = np.array([lc(capacitance(code, 63)) for code in range(64)])
    runs = {"zero": lc(capacitance(0, 0)), "bits": [lc(capacitance(1 << bit, 0)) for bit in range(6)],
            "fine_zero": lc(capacitance(0, 63)), "fine_full": (lc(capacitance(63, 0)), lc(capacitance(63, 63)))}
    return top, bottom, runs


def test_bend_follows_the_tank_state():
    top, _, runs = state_tank()
    got_top, _, errors = band_map(**runs)
    np.testing.assert_allclose(got_top, top, rtol=1e-8)
    assert errors[(63, 0)] < -30e6


@pytest.mark.parametrize("bit", range(6))
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_factor_two_in_any_bit_fails_the_check(bit, factor):
    _, bottom, runs = state_tank()
    c0 = capacitance_of(runs["zero"])
    runs["bits"][bit] = lc(c0 + factor * (capacitance_of(runs["bits"][bit]) - c0))
    try:
        _, _, errors = band_map(**runs, direct={(31, 63): bottom[31], (15, 63): bottom[15]})
    except ValueError:
        return
    assert max(abs(errors[(31, 63)]), abs(errors[(15, 63)])) > 3e6


def test_settled_runs_meet_the_direct_tops():
    # transistor runs held until settled: the band tops at the two carries are the map's own error
    case = json.loads((CASES / "bands_settled_classb_slow.json").read_text())
    direct = {tuple(map(int, key.split(","))): value for key, value in case["direct"].items()}
    _, _, errors = band_map(case["zero"], case["bits"], case["fine_zero"], case["fine_full"], direct)
    assert errors[(63, 0)] == pytest.approx(-43.6e6, abs=0.1e6)
    assert abs(errors[(31, 0)]) < 2e6 and abs(errors[(15, 0)]) < 1e6
    assert abs(errors[(31, 63)]) < 1.5e6 and abs(errors[(15, 63)]) < 1.5e6


def test_fine_range_halved_is_caught():
    top, bottom, runs = synthetic()
    good = least_overlap(*band_map(**runs)[:2])[0]
    runs["fine_zero"] = lc(0.5 * (1 / (2 * np.pi * runs["fine_zero"]) ** 2 / INDUCTANCE
                                 + 1 / (2 * np.pi * runs["zero"]) ** 2 / INDUCTANCE))
    runs["fine_full"] = (runs["fine_full"][0], lc(0.5 * (1 / (2 * np.pi * runs["fine_full"][1]) ** 2 / INDUCTANCE
                                                        + 1 / (2 * np.pi * runs["fine_full"][0]) ** 2 / INDUCTANCE)))
    assert least_overlap(*band_map(**runs)[:2])[0] < good - 30


@pytest.mark.parametrize("change, message", [
    (lambda runs: runs.update(bits=runs["bits"][:5]), "5 bit frequencies"),
    (lambda runs: runs["bits"].__setitem__(2, float("nan")), "positive frequency"),
    (lambda runs: runs["bits"].__setitem__(2, "4.7e9x"), "not a number"),
    (lambda runs: runs.update(zero=None), "not a number"),
    (lambda runs: runs["bits"].__setitem__(0, runs["zero"] * 1.001), "does not lower"),
    (lambda runs: runs.update(fine_zero=runs["zero"] * 1.001), "fine bank does not lower"),
    (lambda runs: runs.update(fine_full=(4.4e9,)), "fine_full"),
    (lambda runs: runs.update(fine_full=(5.3e9, 5.29e9)), "does not lie below"),
])
def test_bad_runs_fail(change, message):
    runs = synthetic()[2]
    change(runs)
    with pytest.raises(ValueError, match=message):
        band_map(**runs)


def test_direct_run_off_an_edge_fails():
    runs = synthetic()[2]
    with pytest.raises(ValueError, match="not a band edge"):
        band_map(**runs, direct={(31, 32): 4.7e9})
    with pytest.raises(ValueError, match="not a band edge"):
        band_map(**runs, direct={(64, 0): 4.7e9})
    with pytest.raises(ValueError, match="not a check"):
        band_map(**runs, direct={(63, 63): 4.4e9})


@pytest.mark.parametrize("top, bottom, message", [
    ([5.0e9, 4.99e9], [4.98e9], "same length"),
    ([5.0e9], [4.98e9], "at least two"),
    ([5.0e9, float("nan")], [4.98e9, 4.97e9], "not finite"),
    ([5.0e9, 4.99e9], [4.98e9, 4.99e9], "band 1 has no width"),
])
def test_garbled_bands_fail(top, bottom, message):
    with pytest.raises(ValueError, match=message):
        overlaps(top, bottom)


def test_recorded_band_map():
    case = json.loads((CASES / "bands_map.json").read_text())
    top, bottom, errors = band_map(case["zero"], case["bits"], case["fine_zero"], case["fine_full"],
                                   {tuple(map(int, key.split(","))): value for key, value in case["direct"].items()})
    value, pair = least_overlap(top, bottom)
    assert pair == case["pair"]
    assert value == pytest.approx(case["overlap_pct"], abs=0.01)


# tank frequency

def tank(frequency=4.8e9, periods=40, points=50, amplitude=0.3, start_periods=0):
    t = np.arange(periods * points + 1) / (frequency * points)
    envelope = np.where(t < start_periods / frequency, 0.0, amplitude)
    s = envelope * np.sin(2 * np.pi * frequency * t + 0.4)
    return t, 0.6 + s / 2, 0.6 - s / 2


def test_frequency_of_a_sine():
    t, a, b = tank()
    assert tank_frequency(t, a, b, 0.0) == pytest.approx(4.8e9, rel=1e-6)
    # swapped sides give the same frequency, not twice it
    assert tank_frequency(t, b, a, 0.0) == pytest.approx(4.8e9, rel=1e-6)


def test_frequency_after_start_only():
    t, a, b = tank()
    chirp = np.where(t < 2e-9, 0.6 + 0.15 * np.sin(2 * np.pi * 9e9 * t), a)
    assert tank_frequency(t, chirp, b, 3e-9) == pytest.approx(4.8e9, rel=1e-6)


def test_stopped_tank_fails():
    t, a, b = tank(amplitude=0.02)
    with pytest.raises(ValueError, match="does not oscillate"):
        tank_frequency(t, a, b, 0.0)
    t, a, b = tank(periods=6)
    with pytest.raises(ValueError, match="rising crossings"):
        tank_frequency(t, a, b, 0.0)
    with pytest.raises(ValueError, match="no samples"):
        tank_frequency(t, a, b, 1.0)


# tank state at the coil current's peaks

ARM_L = 0.5e-9
ARM_R = 1.5


def coil_run(frequency=5e9, current=0.03, common=-0.004, ripple=0.003, periods=20, points=50):
    """A tank whose coil arms obey v = L di/dt + R i exactly, with a 2f common-mode current."""
    w = 2 * np.pi * frequency
    t = np.arange(periods * points + 1) / (frequency * points)
    phase = w * t + 0.9
    cm = common + ripple * np.cos(2 * phase + 0.5)
    cm_slope = -2 * w * ripple * np.sin(2 * phase + 0.5)
    differential = current * np.cos(phase)
    slope = -w * current * np.sin(phase)
    ct = 0.6 + 0.002 * np.cos(2 * phase)
    lp, ln = cm + differential, cm - differential
    coil_p, coil_n = ct + ARM_R * lp, ct + ARM_R * ln
    tank_p, tank_n = coil_p + ARM_L * (cm_slope + slope), coil_n + ARM_L * (cm_slope - slope)
    voltages = {"tank_p": tank_p, "tank_n": tank_n, "ct": ct, "gate_p": tank_n - 0.35 + 0.1 * np.cos(phase),
                "vb": ct - 0.34}
    coil = {"coil_p": coil_p, "coil_n": coil_n, "lp": lp, "ln": ln}
    # values at the positive peaks of the differential current, where the phase is a whole turn
    at_peak = {"ct": 0.602, "cm": common + ripple * np.cos(0.5), "cm_slope": -2 * w * ripple * np.sin(0.5)}
    return t, voltages, coil, at_peak


def test_state_restarts_the_coil_current():
    t, voltages, coil, at = coil_run()
    state, current, resistance = tank_state(t, voltages, coil, 1e-9, {"tank_p", "tank_n", "gate_p"})
    assert current == pytest.approx(0.03, rel=3e-3)
    assert resistance == pytest.approx(ARM_R, rel=1e-3)
    # the held tank drives the settled coil currents through the arms' resistance
    assert state["tank_p"] == pytest.approx(at["ct"] + ARM_R * (at["cm"] + 0.03), abs=2e-4)
    assert state["tank_n"] == pytest.approx(at["ct"] + ARM_R * (at["cm"] - 0.03), abs=2e-4)
    # ct and the nodes tied to it keep their own values, the island moves by -L di_cm/dt
    shift = -ARM_L * at["cm_slope"]
    assert state["ct"] == pytest.approx(at["ct"], abs=2e-4)
    assert state["vb"] == pytest.approx(at["ct"] - 0.34, abs=2e-4)
    tank_n_at_peak = at["ct"] + ARM_R * (at["cm"] - 0.03) + ARM_L * at["cm_slope"]
    assert state["gate_p"] == pytest.approx(tank_n_at_peak - 0.35 + 0.1 + shift, abs=2e-4)


def test_state_scales_with_the_current():
    t, voltages, coil, _ = coil_run(current=0.06)
    assert tank_state(t, voltages, coil, 1e-9, set())[1] == pytest.approx(0.06, rel=3e-3)


@pytest.mark.parametrize("level", [0.74, "bias"])
def test_anchored_node_reaches_its_dc_level(level):
    t, voltages, coil, _ = coil_run()
    phase = 2 * np.pi * 5e9 * t + 0.9
    voltages["rail"] = 0.72 + 0.1 * np.cos(phase)
    voltages["bias"] = 0.74 + 0.003 * np.cos(2 * phase)
    state = tank_state(t, voltages, coil, 1e-9, set(), {"rail": level})[0]
    assert state["rail"] == pytest.approx(0.84, abs=5e-4)
    assert state["bias"] == pytest.approx(0.743, abs=5e-4)


@pytest.mark.parametrize("anchors, message", [
    ({"rail": 0.74}, "preset node rail"),
    ({"vb": "rail"}, "anchored to rail"),
    ({"vb": float("nan")}, "anchored to nan"),
])
def test_bad_anchor_fails(anchors, message):
    t, voltages, coil, _ = coil_run()
    with pytest.raises(ValueError, match=message):
        tank_state(t, voltages, coil, 1e-9, set(), anchors)


def test_reversed_coil_fails():
    t, voltages, coil, _ = coil_run()
    coil["lp"], coil["ln"] = coil["ln"], coil["lp"]
    with pytest.raises(ValueError, match="not positive"):
        tank_state(t, voltages, coil, 1e-9, set())


@pytest.mark.parametrize("change, message", [
    (lambda voltages, coil: voltages.pop("ct"), "node ct"),
    (lambda voltages, coil: coil.pop("lp"), "coil wave lp"),
    (lambda voltages, coil: voltages.pop("gate_p"), "preset node gate_p"),
    (lambda voltages, coil: voltages.update(vb=voltages["vb"][:-3]), "wave vb has"),
    (lambda voltages, coil: coil["ln"].__setitem__(40, np.nan), "non-finite"),
    (lambda voltages, coil: [coil.update({key: np.full_like(coil[key], 0.0)}) for key in ("lp", "ln")]
     + [coil.update(coil_p=voltages["tank_p"], coil_n=voltages["tank_n"])], "does not oscillate"),
])
def test_garbled_state_fails(change, message):
    t, voltages, coil, _ = coil_run()
    change(voltages, coil)
    with pytest.raises(ValueError, match=message):
        tank_state(t, voltages, coil, 1e-9, {"gate_p"})


def test_state_needs_enough_cycles():
    t, voltages, coil, _ = coil_run()
    with pytest.raises(ValueError, match="coil current peaks"):
        tank_state(t, voltages, coil, t[-1] - 1e-9, set())


def test_blend():
    first, second = {"ct": 0.60, "tank_p": 0.70}, {"ct": 0.72, "tank_p": 0.50}
    assert blend(first, second, 0.25) == pytest.approx({"ct": 0.63, "tank_p": 0.65})
    assert blend(second, first, 0.25) == pytest.approx({"ct": 0.69, "tank_p": 0.55})
    with pytest.raises(ValueError, match="different nodes"):
        blend(first, {"ct": 0.7}, 0.5)
    with pytest.raises(ValueError, match="outside"):
        blend(first, second, 1.5)


# preset lines of the bench

def test_each_coarse_unit_takes_its_own_bit_state():
    sys.path.insert(0, str(Path(__file__).parents[1] / "bench"))
    import dco_bands

    def units_at(level):
        return {f"xcore.xbit{bit}_0.switch_{side}": level + (0.001 if side == "n" else 0.0)
                for bit in range(6) for side in "pn"}
    state = {"ct": 0.61, "tank_p": 0.64, **units_at(-1.0)}
    lines = dco_bands.preset_lines(0b100101, state, {1: units_at(0.3), 0: units_at(0.2)})
    values = dict(line.removeprefix(".ic v(").split(")=") for line in lines)
    assert float(values["ct"]) == 0.61 and float(values["tank_p"]) == 0.64
    assert float(values["xcore.xbit0_0.switch_p"]) == pytest.approx(0.3)
    assert float(values["xcore.xbit1_1.switch_n"]) == pytest.approx(0.201)
    assert float(values["xcore.xbit5_31.switch_p"]) == pytest.approx(0.3)
    assert float(values["xcore.xbit4_15.switch_p"]) == pytest.approx(0.2)
    assert len([name for name in values if ".xbit" in name]) == 2 * 63
