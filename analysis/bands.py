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


def coil_peaks(t, drop, start, least_cycles=8):
    """Times after start at which the coil's differential current has a positive peak.

    drop is the voltage across the coil's two inductances taken differentially,
    L d(i_p - i_n)/dt, so a positive peak of the current is a falling zero crossing.
    """
    t = np.asarray(t, dtype=float)
    drop = np.asarray(drop, dtype=float)
    if t.size != drop.size:
        raise ValueError("time and coil drop differ in length")
    after = t >= start
    if np.count_nonzero(after) < 2:
        raise ValueError(f"no samples after {start:g} s")
    try:
        peaks = edges.crossings(t[after], drop[after], 0.0, "fall", hysteresis=0.05)
    except ValueError as error:
        raise ValueError(f"coil current does not oscillate after {start:g} s ({error})") from None
    if peaks.size < least_cycles:
        raise ValueError(f"only {peaks.size} coil current peaks after {start:g} s, {least_cycles} wanted")
    return peaks


def tank_state(t, voltages, coil, start, island, anchors=None):
    """Node voltages that restart the tank at amplitude, from a settled run.

    The state is read at the positive peaks of the coil's differential current.
    There the differential inductance carries no voltage, so a DC operating
    point with tank_p and tank_n held at these values drives the same
    differential current through the coil resistance. The common-mode current
    still changes there, and the held tank would put the coil's resistive drop
    instead of that inductive voltage between ct and the tank. Every node in
    island (the tank and the nodes coupled to it by capacitors) is therefore
    moved together by the difference, so that ct and the charge on every
    coupling capacitor keep their settled values.

    A run from a kick still drifts where a node reaches its DC level through a
    large resistance. anchors maps such a node to the level that its mean over
    whole cycles must reach (a node name for that node's own mean, or a
    voltage), and the node is moved by what its mean still lacks.

    voltages maps node names to their waves and must hold tank_p, tank_n and
    ct. coil maps coil_p and coil_n (the nodes between each inductance and its
    resistance) and lp and ln (the inductor currents, tank side to ct) to their
    waves. Returns (state, current, resistance): the node voltages, the
    differential coil current and the resistance of one coil arm.
    """
    for name in ("tank_p", "tank_n", "ct"):
        if name not in voltages:
            raise ValueError(f"no wave for node {name}")
    for name in ("coil_p", "coil_n", "lp", "ln"):
        if name not in coil:
            raise ValueError(f"no coil wave {name}")
    anchors = dict(anchors or {})
    missing = sorted((set(island) | set(anchors)) - set(voltages))
    if missing:
        raise ValueError(f"no wave for preset node {missing[0]}")
    for name, level in anchors.items():
        if isinstance(level, str):
            if level not in voltages:
                raise ValueError(f"node {name} is anchored to {level}, which has no wave")
        elif not np.isfinite(level):
            raise ValueError(f"node {name} is anchored to {level!r}")
    t = np.asarray(t, dtype=float)
    waves = {name: np.asarray(values, dtype=float) for name, values in {**voltages, **coil}.items()}
    for name, values in waves.items():
        if values.shape != t.shape:
            raise ValueError(f"wave {name} has {values.size} samples, time has {t.size}")
        if not np.all(np.isfinite(values)):
            raise ValueError(f"wave {name} holds a non-finite value")

    drop = (waves["tank_p"] - waves["coil_p"]) - (waves["tank_n"] - waves["coil_n"])
    peaks = coil_peaks(t, drop, start)
    at = {name: float(np.mean(np.interp(peaks, t, values))) for name, values in waves.items()}
    current = (at["lp"] - at["ln"]) / 2
    if not current > 0:
        raise ValueError(f"the coil current at its peaks is {current:g} A, not positive")
    resistance = (at["tank_p"] - at["tank_n"]) / (2 * current)
    if not resistance > 0:
        raise ValueError(f"the coil arm resistance comes out at {resistance:g} ohm")
    common_current = (at["lp"] + at["ln"]) / 2
    shift = at["ct"] + resistance * common_current - (at["tank_p"] + at["tank_n"]) / 2
    state = {name: at[name] + (shift if name in island else 0.0) for name in voltages}

    # DC levels not yet reached
    grid = np.linspace(peaks[0], peaks[-1], 64 * (peaks.size - 1) + 1)
    mean = {name: float(np.mean(np.interp(grid, t, waves[name]))) for name in set(anchors) | {
        level for level in anchors.values() if isinstance(level, str)}}
    for name, level in anchors.items():
        state[name] += (mean[level] if isinstance(level, str) else level) - mean[name]
    return state, current, resistance


def blend(first, second, share):
    """Node voltages a share of the way from one state to another."""
    if set(first) != set(second):
        raise ValueError("the two states hold different nodes")
    if not 0 <= share <= 1:
        raise ValueError(f"share {share!r} lies outside 0 to 1")
    return {name: first[name] + share * (second[name] - first[name]) for name in first}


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
