import numpy as np
import pytest

from analysis.edges import crossings, differential_crossings

FREQUENCY = 4.8e9
PERIOD = 1 / FREQUENCY
PHASE = 0.3


def sine(periods=10, points=50):
    t = np.arange(periods * points + 1) * PERIOD / points
    return t, np.sin(2 * np.pi * FREQUENCY * t + PHASE)


def test_sine_rise_and_fall():
    t, s = sine()
    rise = crossings(t, 0.6 + 0.5 * s, 0.6, "rise")
    fall = crossings(t, 0.6 + 0.5 * s, 0.6, "fall")
    np.testing.assert_allclose(np.diff(rise), 208.333e-12, atol=0.1e-12)
    expected_rise = (np.arange(1, 11) - PHASE / (2 * np.pi)) * PERIOD
    expected_fall = (np.arange(0, 10) + 0.5 - PHASE / (2 * np.pi)) * PERIOD
    np.testing.assert_allclose(rise, expected_rise, rtol=0, atol=0.1e-12)
    np.testing.assert_allclose(fall, expected_fall, rtol=0, atol=0.1e-12)


def test_interpolation_and_start():
    t = [0.0, 1.0, 2.0, 3.0]
    v = [1.0, 0.0, 1.0, 0.0]
    np.testing.assert_allclose(crossings(t, v, 0.25, "rise"), [1.25])
    np.testing.assert_allclose(crossings(t, v, 0.25, "fall"), [0.75, 2.75])


def test_sample_on_level_counts_once():
    t = [0.0, 1.0, 2.0, 3.0]
    np.testing.assert_array_equal(crossings(t, [0.0, 0.5, 1.0, 1.0], 0.5), [1.0])
    np.testing.assert_array_equal(crossings(t, [1.0, 0.5, 0.0, 0.0], 0.5, "fall"), [1.0])


def test_hysteresis():
    t = np.arange(6.0)
    glitch = np.array([0.0, 1.0, 0.45, 1.0, 0.0, 1.0])
    np.testing.assert_allclose(crossings(t, glitch, 0.5), [0.5, 2.0 + 0.05 / 0.55, 4.5])
    np.testing.assert_allclose(crossings(t, glitch, 0.5, hysteresis=0.2), [0.5, 4.5])
    np.testing.assert_allclose(crossings(t, 1 - glitch, 0.5, "fall", hysteresis=0.2), [0.5, 4.5])
    np.testing.assert_allclose(crossings(t, glitch, 0.5, hysteresis=0.08), [0.5, 2.0 + 0.05 / 0.55, 4.5])


def test_differential():
    t, s = sine()
    a = 1.2 + 0.25 * s
    b = 1.2 - 0.25 * s
    rise = differential_crossings(t, a, b, "rise")
    fall = differential_crossings(t, a, b, "fall")
    np.testing.assert_allclose(rise, (np.arange(1, 11) - PHASE / (2 * np.pi)) * PERIOD, rtol=0, atol=0.1e-12)
    np.testing.assert_allclose(rise - fall, np.full(10, PERIOD / 2), rtol=0, atol=0.1e-12)
    np.testing.assert_array_equal(differential_crossings(t, b, a, "fall"), rise)


@pytest.mark.parametrize("t, v, options, message", [
    ([0, 1, 2], [0, 1], {}, "3 samples, signal has 2"),
    ([0, 1], [0, 1, 2], {}, "2 samples, signal has 3"),
    ([0], [0], {}, "at least two samples"),
    ([0, 1, 1], [0, 1, 0], {}, "time does not increase"),
    ([0, 1, 2], [0, np.nan, 1], {}, "non-finite"),
    ([0, 1, 2], [0, 1, 0], {"direction": "up"}, "direction"),
    ([0, 1, 2], [0, 1, 0], {"hysteresis": -0.1}, "hysteresis"),
    ([0, 1, 2], [0, 0.4, 0.2], {}, "no rise crossing"),
    ([0, 1, 2], [1, 1, 1], {"direction": "fall"}, "no fall crossing"),
])
def test_bad_input(t, v, options, message):
    with pytest.raises(ValueError, match=message):
        crossings(t, v, 0.5, **options)


def test_differential_shapes():
    with pytest.raises(ValueError, match="differ in shape"):
        differential_crossings([0, 1, 2], [0, 1, 0], [0, 1])
