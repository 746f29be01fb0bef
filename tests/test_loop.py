import numpy as np
import pytest

from analysis.edges import crossings
from analysis.loop import count_errors, cycle_counts, digitise, peak_to_peak, phase_errors, thermometer_codes

REFERENCE = 1 / 150e6
PS = 1e-12


def reference_edges(count=8):
    return np.arange(1, count + 1) * REFERENCE


# phase errors

def test_late_divider_is_positive():
    reference = reference_edges()
    np.testing.assert_allclose(phase_errors(reference, reference + 30 * PS, REFERENCE),
                               30 * PS, rtol=0, atol=1e-6 * PS)
    np.testing.assert_allclose(phase_errors(reference, reference - 30 * PS, REFERENCE),
                               -30 * PS, rtol=0, atol=1e-6 * PS)


def test_nearest_divider_edge():
    reference = reference_edges(3)
    divider = np.sort(np.concatenate([reference + [30 * PS, -20 * PS, 5 * PS],
                                      [reference[0] - 0.4 * REFERENCE]]))
    np.testing.assert_allclose(phase_errors(reference, divider, REFERENCE),
                               [30 * PS, -20 * PS, 5 * PS], rtol=0, atol=1e-6 * PS)


def test_divider_edge_missing():
    reference = reference_edges(3)
    divider = reference + [10 * PS, 0.6 * REFERENCE, 10 * PS]
    with pytest.raises(ValueError, match="no divider edge within half a period"):
        phase_errors(reference, divider, REFERENCE)
    with pytest.raises(ValueError, match="divider edges: need at least 1"):
        phase_errors(reference, [], REFERENCE)
    with pytest.raises(ValueError, match="period"):
        phase_errors(reference, reference, 0.0)


# cycle counts

def test_counts_from_sine():
    period = 1 / 4.8e9
    t = np.arange(0, 6 * REFERENCE, period / 50)
    dco = crossings(t, 0.6 + 0.5 * np.sin(2 * np.pi * t / period + 0.3), 0.6)
    divider = dco[5::32][:5] + 80 * PS
    np.testing.assert_array_equal(cycle_counts(divider, dco), [32, 32, 32, 32])
    divider[2] = dco[5 + 2 * 32 - 1] + 80 * PS
    np.testing.assert_array_equal(cycle_counts(divider, dco), [32, 31, 33, 32])


def test_count_interval_is_closed_open():
    dco = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    np.testing.assert_array_equal(cycle_counts([0.5, 2.0, 4.5], dco), [1, 3])


def test_count_inputs():
    with pytest.raises(ValueError, match="divider edges: need at least 2"):
        cycle_counts([1.0], [0.0, 0.5, 1.5])
    with pytest.raises(ValueError, match="DCO edges: need at least 1"):
        cycle_counts([1.0, 2.0], [])
    with pytest.raises(ValueError, match="after the first divider edge"):
        cycle_counts([1.0, 2.0], [1.5, 1.7])
    with pytest.raises(ValueError, match="do not increase"):
        cycle_counts([1.0, 2.0], [0.5, 0.4, 1.5])


def test_count_errors():
    counts = [32, 32, 31, 33, 32]
    assert count_errors(counts, 32) == 2
    assert count_errors(counts, 31) == 4
    with pytest.raises(ValueError, match="non-empty"):
        count_errors([], 32)
    with pytest.raises(ValueError, match="whole numbers"):
        count_errors([32, 31.5], 32)


# peak to peak

def test_peak_to_peak():
    assert peak_to_peak([3.0, -2.0, 5.0]) == 7.0
    assert peak_to_peak([5.0, -2.0, 3.0]) == 7.0
    assert peak_to_peak([-2.0, 3.0]) == 5.0
    assert peak_to_peak([3.0, -2.0]) == 5.0
    with pytest.raises(ValueError, match="no values"):
        peak_to_peak([])
    with pytest.raises(ValueError, match="non-finite"):
        peak_to_peak([1.0, np.nan])


# thermometer lines

def test_thermometer_codes():
    levels = [[1, 1, 0, 0], [0, 0, 0, 0], [1, 1, 1, 1], [1, 0, 0, 0]]
    np.testing.assert_array_equal(thermometer_codes(levels), [2, 0, 4, 1])


@pytest.mark.parametrize("levels, message", [
    ([[1, 1, 0, 0], [1, 0, 1, 0]], r"sample 1 is not a thermometer code \(lines from 0 up: 1010\)"),
    ([[0, 1, 1, 1]], "sample 0 is not a thermometer code"),
    ([[1, 2, 0, 0]], "0 or 1"),
    ([1, 1, 0, 0], "samples x lines"),
    (np.zeros((0, 4)), "samples x lines"),
])
def test_bad_thermometer(levels, message):
    with pytest.raises(ValueError, match=message):
        thermometer_codes(levels)


def test_digitise():
    np.testing.assert_array_equal(digitise([0.0, 0.36, 0.84, 1.2], 1.2), [0, 0, 1, 1])
    lines = np.array([[1.19, 1.18, 0.02, 0.01], [1.2, 0.03, 0.0, 0.0]])
    np.testing.assert_array_equal(thermometer_codes(digitise(lines, 1.2)), [2, 1])


@pytest.mark.parametrize("voltage", [0.37, 0.6, 0.83])
def test_digitise_between_levels(voltage):
    with pytest.raises(ValueError, match="between 0.3 and 0.7 of vdd"):
        digitise([[0.0, voltage]], 1.2)
