"""Coarse band map of the DCO from per-bit and fine-range runs, and the overlap of adjacent bands."""

import numpy as np

from analysis import edges

BITS = 6
CODES = 1 << BITS
FINE_TOP = 63


def _frequency(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not np.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be a positive frequency, got {value!r}")
    return value


def tank_frequency(t, a, b, start, least_cycles=8):
    """Mean frequency of a - b after start, from its rising zero crossings.

    The crossings need 50 mV of hysteresis, so a run that has stopped oscillating
    or carries only noise gives too few cycles and raises.
    """
    t = np.asarray(t, dtype=float)
    a = np.asarray(a, dtype=float)
    b = np.asarray(b, dtype=float)
    if t.size != a.size or t.size != b.size:
        raise ValueError("time and tank voltages differ in length")
    after = t >= start
    if np.count_nonzero(after) < 2:
        raise ValueError(f"no samples after {start:g} s")
    try:
        rising = edges.differential_crossings(t[after], a[after], b[after], "rise", hysteresis=0.05)
    except ValueError as error:
        raise ValueError(f"tank does not oscillate after {start:g} s ({error})") from None
    if rising.size < least_cycles + 1:
        raise ValueError(f"only {rising.size} rising crossings after {start:g} s, {least_cycles + 1} wanted")
    return (rising.size - 1) / (rising[-1] - rising[0])


def band_map(zero, bits, fine_zero, fine_full, direct=None):
    """Band tops and bottoms for every coarse code, by superposition in 1/f^2.

    zero is the frequency at coarse 0 and fine 0, bits[k] the frequency at coarse
    2^k and fine 0, fine_zero the frequency at coarse 0 and fine 63, and fine_full
    the pair (frequency at coarse 63 and fine 0, at coarse 63 and fine 63). 1/f^2
    is the tank capacitance to within the coil's constant, so the coarse bits add
    in it. The tank's own capacitance grows as its amplitude falls, and the
    amplitude follows the whole tank, not any one bit. The sum is therefore bent
    by a term in the bent value itself, y = x + k y^2 for the summed bit
    capacitance x, with k fitted so that every single-bit run and the run at
    coarse 63 are met exactly. The fine range in 1/f^2 is taken to vary linearly
    between the two ends, because the varactor swing follows the tank amplitude.

    direct maps (coarse, fine) with fine 0 or 63 to a frequency of a direct run,
    which replaces the mapped value there. Returns (top, bottom, errors): top[k] is
    band k at fine 0, bottom[k] at fine 63. errors maps each direct code to the
    direct frequency less the mapped one, in Hz, and (63, 0) to the run at coarse
    63 less the plain sum of the bits, before the bend.
    """
    zero = _frequency(zero, "frequency at coarse 0")
    bits = list(bits)
    if len(bits) != BITS:
        raise ValueError(f"{len(bits)} bit frequencies given, {BITS} wanted")
    bits = [_frequency(value, f"frequency of coarse bit {index}") for index, value in enumerate(bits)]
    fine_zero = _frequency(fine_zero, "frequency at coarse 0, fine 63")
    if len(fine_full) != 2:
        raise ValueError("fine_full must hold the frequencies at coarse 63 with fine 0 and fine 63")
    top_end = _frequency(fine_full[0], "frequency at coarse 63, fine 0")
    bottom_end = _frequency(fine_full[1], "frequency at coarse 63, fine 63")
    for index, value in enumerate(bits):
        if value >= zero:
            raise ValueError(f"coarse bit {index} does not lower the frequency ({value:g} against {zero:g} Hz)")
    if fine_zero >= zero or bottom_end >= top_end:
        raise ValueError("the fine bank does not lower the frequency at one end of the coarse range")
    if top_end >= zero:
        raise ValueError("coarse 63 does not lie below coarse 0")

    # coarse bits, in 1/f^2, bent to meet the run at coarse 63
    inverse = lambda f: 1.0 / f ** 2  # noqa: E731
    base = inverse(zero)
    steps = np.array([inverse(value) - base for value in bits])
    y_end = inverse(top_end)
    errors = {(CODES - 1, 0): top_end - 1.0 / np.sqrt(base + steps.sum())}
    k = _bend(steps, y_end - base)
    codes = np.arange(CODES)
    weights = (codes[:, None] >> np.arange(BITS)[None, :]) & 1
    y_top = base + _bent(weights @ _unbend(steps, k), k)

    # fine range, interpolated between the two ends
    range_zero = inverse(fine_zero) - base
    range_end = inverse(bottom_end) - y_end
    share = (y_top - base) / (y_end - base)
    y_bottom = y_top + range_zero + share * (range_end - range_zero)

    top = 1.0 / np.sqrt(y_top)
    bottom = 1.0 / np.sqrt(y_bottom)

    # direct runs
    for (coarse, fine), value in (direct or {}).items():
        if not (isinstance(coarse, (int, np.integer)) and 0 <= coarse < CODES) or fine not in (0, FINE_TOP):
            raise ValueError(f"direct run at coarse {coarse!r}, fine {fine!r} is not a band edge")
        value = _frequency(value, f"direct frequency at coarse {coarse}, fine {fine}")
        if (coarse, fine) in ((0, 0), (0, FINE_TOP), (CODES - 1, 0), (CODES - 1, FINE_TOP)):
            raise ValueError(f"coarse {coarse}, fine {fine} is a run of the map itself, not a check")
        edge = top if fine == 0 else bottom
        errors[(coarse, fine)] = value - edge[coarse]
        edge[coarse] = value
    if np.any(bottom >= top):
        worst = int(np.argmin(top - bottom))
        raise ValueError(f"band {worst} has its fine-63 end at or above its fine-0 end")
    return top, bottom, errors


def _unbend(y, k):
    """x = y - k y^2."""
    y = np.asarray(y, dtype=float)
    return y - k * y ** 2


def _bent(x, k):
    """y with y - k y^2 = x, on the branch through zero."""
    x = np.asarray(x, dtype=float)
    return 2 * x / (1 + np.sqrt(1 - 4 * k * x))


def _bend(steps, total, iterations=200):
    """The k at which the unbent bit steps, summed and bent again, give total."""
    def miss(k):
        return _bent(_unbend(steps, k).sum(), k) - total

    # |k y| stays under 0.25 across the range: a larger bend is not a tank but a broken run
    limit = 0.25 / max(abs(total), steps.sum())
    low, high = -limit, limit
    if miss(low) * miss(high) > 0:
        raise ValueError(f"the coarse bits do not add up to the run at coarse 63 "
                         f"(sum of bits {steps.sum():.4g}, run {total:.4g} in 1/Hz^2)")
    for _ in range(iterations):
        middle = (low + high) / 2
        if miss(low) * miss(middle) <= 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def overlaps(top, bottom):
    """Overlap of bands k and k + 1 for every pair, in percent.

    Band k runs from bottom[k] up to top[k], and a higher coarse code lies lower.
    The overlap is the part of band k + 1 above the bottom of band k, as a share of
    the narrower band. A gap gives a negative value.
    """
    top = np.asarray(top, dtype=float)
    bottom = np.asarray(bottom, dtype=float)
    if top.ndim != 1 or top.shape != bottom.shape:
        raise ValueError("band tops and bottoms must be two lists of the same length")
    if top.size < 2:
        raise ValueError(f"{top.size} band given, at least two wanted")
    if not (np.all(np.isfinite(top)) and np.all(np.isfinite(bottom))):
        raise ValueError("a band edge is not finite")
    width = top - bottom
    if np.any(width <= 0):
        raise ValueError(f"band {int(np.argmin(width))} has no width")
    shared = top[1:] - np.maximum(bottom[:-1], bottom[1:])
    return 100.0 * shared / np.minimum(width[:-1], width[1:])


def least_overlap(top, bottom):
    """The least overlap over every adjacent pair, in percent, and its lower band k."""
    values = overlaps(top, bottom)
    pair = int(np.argmin(values))
    return float(values[pair]), pair
