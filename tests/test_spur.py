from pathlib import Path

import numpy as np
import pytest

from analysis.spur import cycle_capacitance, deviation, fm_spurs

CASES = Path(__file__).parent / "cases"

REFERENCE = 150e6
CARRIER = 32 * REFERENCE


def samples(periods=8, tone=None, peak=0.0, dither=0.0):
    """One deviation sample each carrier cycle over whole reference periods."""
    t = np.arange(32 * periods) / CARRIER
    record = np.zeros_like(t)
    if tone:
        record += peak * np.cos(2 * np.pi * tone * t + 0.7)
    if dither:
        record += dither * np.where((np.floor(t * REFERENCE + 1e-9) % 2) == 0, 0.5, -0.5)
    return record


# sinusoidal FM against 20 log10(beta / 2)

def test_known_fm_at_the_reference():
    levels = fm_spurs(samples(tone=REFERENCE, peak=1.5e6), CARRIER, REFERENCE)
    assert levels[1] == pytest.approx(20 * np.log10(0.01 / 2), abs=0.01)
    assert levels[1] == pytest.approx(-46.02, abs=0.01)
    assert max(level for multiple, level in levels.items() if multiple != 1) < -200


def test_known_fm_at_a_harmonic():
    levels = fm_spurs(samples(tone=3 * REFERENCE, peak=1.5e6), CARRIER, REFERENCE)
    assert levels[3] == pytest.approx(20 * np.log10(1.5e6 / (3 * REFERENCE) / 2), abs=0.01)
    assert levels[1] < -200


def test_dither_lands_at_half_the_reference():
    unit = 0.4e6
    levels = fm_spurs(samples(dither=unit), CARRIER, REFERENCE)
    fundamental = 4 / np.pi * unit / 2
    assert levels[0.5] == pytest.approx(20 * np.log10(fundamental / (REFERENCE / 2) / 2), abs=0.05)
    assert max(levels[multiple] for multiple in range(1, 16)) < -200


def test_larger_spur_reads_larger():
    small = fm_spurs(samples(tone=REFERENCE, peak=1e5), CARRIER, REFERENCE)[1]
    large = fm_spurs(samples(tone=REFERENCE, peak=2e5), CARRIER, REFERENCE)[1]
    assert large - small == pytest.approx(6.02, abs=0.01)


@pytest.mark.parametrize("record, sample, message", [
    (samples(periods=3), CARRIER, "even number"),
    (samples()[:-1], CARRIER, "even number"),
    (samples(), CARRIER * 1.01, "whole number"),
    (np.append(samples()[:-1], np.nan), CARRIER, "non-finite"),
    (samples(), -CARRIER, "positive"),
])
def test_bad_records_fail(record, sample, message):
    with pytest.raises(ValueError, match=message):
        fm_spurs(record, sample, REFERENCE)


# capacitance at the carrier

def node(capacitance, cycles=6, points=200, conductance=0.0, slow_current=0.0):
    t = np.arange(cycles * points + 1) / (CARRIER * points)
    v = 0.6 + 0.35 * np.sin(2 * np.pi * CARRIER * t)
    dv = 0.35 * 2 * np.pi * CARRIER * np.cos(2 * np.pi * CARRIER * t)
    i = capacitance * dv + conductance * (v - 0.6) + slow_current * np.sin(2 * np.pi * REFERENCE * t)
    return t, v, i


def test_capacitance_of_a_capacitor():
    t, v, i = node(50e-15, conductance=1e-3, slow_current=20e-6)
    got = cycle_capacitance(t, v, i, CARRIER, 0.0, 6)
    np.testing.assert_allclose(got, 50e-15, rtol=2e-3)


def test_capacitance_step_between_cycles():
    t, v, i = node(50e-15)
    step = t >= 3 / CARRIER
    dv = 0.35 * 2 * np.pi * CARRIER * np.cos(2 * np.pi * CARRIER * t)
    i = i + np.where(step, 1e-15 * dv, 0.0)
    got = cycle_capacitance(t, v, i, CARRIER, 0.0, 6)
    np.testing.assert_allclose(got[:3], 50e-15, rtol=1e-3)
    np.testing.assert_allclose(got[3:], 51e-15, rtol=1e-3)


def test_capacitance_failures():
    t, v, i = node(50e-15)
    with pytest.raises(ValueError, match="run past"):
        cycle_capacitance(t, v, i, CARRIER, 0.0, 7)
    with pytest.raises(ValueError, match="whole number"):
        cycle_capacitance(t, v, i, CARRIER, 0.0, 2.5)
    with pytest.raises(ValueError, match="equal lists"):
        cycle_capacitance(t, v[:-1], i, CARRIER, 0.0, 2)
    with pytest.raises(ValueError, match="does not swing"):
        cycle_capacitance(t, np.full_like(v, 0.6), i, CARRIER, 0.0, 2)
    with pytest.raises(ValueError, match="non-finite"):
        cycle_capacitance(t, v, np.where(t > 1e-10, np.nan, i), CARRIER, 0.0, 2)


# deviation

def test_deviation_sign_and_scale():
    record = np.array([50.0, 51.0, 50.0, 51.0]) * 1e-15
    got = deviation(record, 1e-15, 0.4e6)
    np.testing.assert_allclose(got, [0.2e6, -0.2e6, 0.2e6, -0.2e6])


@pytest.mark.parametrize("unit, gain", [(0.0, 0.4e6), (1e-15, -0.4e6), (float("nan"), 0.4e6)])
def test_deviation_bad_scale_fails(unit, gain):
    with pytest.raises(ValueError):
        deviation(np.ones(4) * 50e-15, unit, gain)


# recorded run

def test_recorded_disturbance():
    record = np.loadtxt(CASES / "spur_record.txt") * 1e-15
    by_period = record.reshape(2, 32)[:, 4:28].mean(axis=1)
    unit = by_period[1] - by_period[0]
    assert unit * 1e15 == pytest.approx(0.836, abs=0.002)
    levels = fm_spurs(deviation(record, unit, 0.553e6), CARRIER, REFERENCE)
    assert levels[0.5] == pytest.approx(-52.6, abs=0.1)
    assert max(levels[multiple] for multiple in range(1, 16)) == pytest.approx(-102.7, abs=1.0)
