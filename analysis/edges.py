"""Threshold crossings of sampled waveforms."""

import numpy as np


def _samples(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise ValueError("time and signal must be one-dimensional")
    if t.size != v.size:
        raise ValueError(f"time has {t.size} samples, signal has {v.size}")
    if t.size < 2:
        raise ValueError(f"need at least two samples, got {t.size}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("time or signal holds a non-finite value")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time does not increase")
    return t, v


def crossings(t, v, level, direction="rise", hysteresis=0.0):
    """Times at which v crosses level, interpolated linearly between samples.

    A rising crossing counts only once the signal has been below
    level - hysteresis/2 since the previous one, and a falling crossing
    only once it has been above level + hysteresis/2. A signal that starts
    on the far side of the level gives no crossing at its first sample.
    Raises if there is no crossing at all.
    """
    t, v = _samples(t, v)
    if not np.isfinite(level):
        raise ValueError(f"level {level} is not finite")
    if not (np.isfinite(hysteresis) and hysteresis >= 0):
        raise ValueError(f"hysteresis {hysteresis} must be zero or positive")
    if direction not in ("rise", "fall"):
        raise ValueError(f"direction {direction!r} must be 'rise' or 'fall'")

    # a falling crossing of v is a rising crossing of -v
    sign = 1.0 if direction == "rise" else -1.0
    x = sign * v
    threshold = sign * level

    armed_at = np.flatnonzero(x < threshold - hysteresis / 2)
    candidates = np.flatnonzero((x[:-1] < threshold) & (x[1:] >= threshold)) + 1

    times = []
    last = -1
    for index in candidates:
        arm = np.searchsorted(armed_at, last)
        if arm < armed_at.size and armed_at[arm] < index:
            before, after = index - 1, index
            fraction = (threshold - x[before]) / (x[after] - x[before])
            times.append(t[before] + fraction * (t[after] - t[before]))
            last = index
    if not times:
        raise ValueError(f"no {direction} crossing of {level:g}")
    return np.array(times)


def differential_crossings(t, a, b, direction="rise", hysteresis=0.0):
    """Times at which a - b crosses zero."""
    a = np.asarray(a, dtype=float)
    b = np.asarray(b, dtype=float)
    if a.shape != b.shape:
        raise ValueError(f"signals differ in shape, {a.shape} and {b.shape}")
    return crossings(t, a - b, 0.0, direction, hysteresis)
