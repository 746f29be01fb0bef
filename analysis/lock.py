"""Closed-loop lock figures: the hold window, the entry, divider fits and supply power."""

import numpy as np

from analysis.edges import crossings
from analysis.loop import _edges, _integers, _whole, cycle_counts, phase_errors

TRACK = 6


def _finite(name, values, minimum=1):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < minimum:
        raise ValueError(f"{name}: need at least {minimum} values, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} hold a non-finite value")
    return values


def fine_unit(frequency_16, frequency_48):
    """Frequency step of one fine unit from the tank at codes 16 and 48 (a higher code is slower)."""
    if not (np.isfinite(frequency_16) and np.isfinite(frequency_48)):
        raise ValueError("fine unit of a non-finite frequency")
    unit = (frequency_16 - frequency_48) / 32
    if unit <= 0:
        raise ValueError(f"the tank is not slower at code 48 ({frequency_48:g} Hz) than at 16 ({frequency_16:g} Hz)")
    return unit


def channel_code(target, frequency_16, unit):
    """Fine code, fractional, that puts the tank at target."""
    if not unit > 0:
        raise ValueError(f"fine unit {unit} must be positive")
    return 16 + (frequency_16 - target) / unit


def reference_shift(reference_edge, divider_edge, lead, period):
    """Advance of a periodic reference, edges at reference_edge + k period, that puts an edge lead before divider_edge.

    A positive lead puts the divider late, that is a positive phase error. The advance lies in [0, period).
    """
    if not (np.isfinite(period) and period > 0):
        raise ValueError(f"period {period} must be positive")
    if not (np.isfinite(reference_edge) and np.isfinite(divider_edge) and np.isfinite(lead)):
        raise ValueError("reference shift of a non-finite time")
    if abs(lead) >= period / 2:
        raise ValueError(f"lead {lead:g} s lies outside half a period")
    return float((reference_edge - divider_edge + lead) % period)


def divider_rising(t, v, vdd):
    """Rising edges of a divider output at half the supply, with 20 % hysteresis."""
    if not (np.isfinite(vdd) and vdd > 0):
        raise ValueError(f"vdd {vdd} must be positive")
    return crossings(t, v, vdd / 2, "rise", hysteresis=0.2 * vdd)


def divider_pulses(t, v, vdd, shortest):
    """Rising edges of a divider output whose pulse stays high at least shortest; a pulse still high at the end counts.

    The counter's restart can leave a runt pulse of a few hundred picoseconds, which is no divider edge.
    """
    if not (np.isfinite(shortest) and shortest > 0):
        raise ValueError(f"shortest pulse {shortest} must be positive")
    rising = divider_rising(t, v, vdd)
    falling = crossings(t, v, vdd / 2, "fall", hysteresis=0.2 * vdd)
    kept = [edge for edge in rising if not np.any((falling > edge) & (falling < edge + shortest))]
    return np.array(kept, dtype=float)


def count_errors_between(divider_edges, dco_edges, start, stop, n):
    """DCO cycles miscounted over every divider interval that starts in [start, stop]."""
    divider = _edges("divider edges", divider_edges, minimum=2)
    n = _whole("n", n, 1)
    kept = np.flatnonzero((divider >= start) & (divider <= stop))
    if kept.size == 0 or kept[-1] + 1 >= divider.size:
        raise ValueError(f"need divider edges in [{start:g}, {stop:g}] s and one after them")
    window = divider[kept[0]:kept[-1] + 2]
    counts = cycle_counts(window, dco_edges)
    return int(np.count_nonzero(counts != n)), counts


def supply_power_mw(t, current, vdd, start, stop):
    """Mean power in mW drawn from a supply over [start, stop], weighted by time.

    current is the ngspice branch current of the supply's source, negative when it delivers.
    """
    t = _finite("time", t, 2)
    current = _finite("current", current, 2)
    if t.size != current.size:
        raise ValueError(f"time has {t.size} samples, current has {current.size}")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time does not increase")
    if not (np.isfinite(vdd) and vdd > 0):
        raise ValueError(f"vdd {vdd} must be positive")
    if not (t[0] <= start < stop <= t[-1]):
        raise ValueError(f"window [{start:g}, {stop:g}] s lies outside the run [{t[0]:g}, {t[-1]:g}] s")
    grid = np.concatenate([[start], t[(t > start) & (t < stop)], [stop]])
    level = np.interp(grid, t, current)
    charge = np.sum((level[1:] + level[:-1]) / 2 * np.diff(grid))
    return float(-1e3 * vdd * charge / (stop - start))


def sign_errors(errors, integrators, threshold, latency=1):
    """Cycles with more than threshold of error in which the integrator did not move the right way.

    errors[n] is the phase error at reference edge n and integrators[n] the integrator in force
    just before edge n. The decision of edge n moves the integrator at edge n + latency, so its
    move is integrators[n + latency + 1] - integrators[n + latency]. A late divider (positive
    error, DCO slow) must lower the integrator, since a higher fine code lowers the frequency.
    A cycle whose move lies beyond the record is not judged.
    """
    errors = _finite("errors", errors)
    integrators = _integers("integrators", integrators)
    latency = _whole("latency", latency, 0)
    if errors.size != integrators.size:
        raise ValueError(f"errors and integrators must match, got {errors.size} and {integrators.size}")
    if not (np.isfinite(threshold) and threshold >= 0):
        raise ValueError(f"threshold {threshold} must be zero or positive")
    judged = integrators.size - latency - 1
    if judged < 1:
        raise ValueError(f"{integrators.size} cycles leave none to judge at a latency of {latency}")
    move = integrators[latency + 1:] - integrators[latency:-1]
    error = errors[:judged]
    wrong = ((error > threshold) & (move >= 0)) | ((error < -threshold) & (move <= 0))
    return int(np.count_nonzero(wrong))


def first_crossing(errors):
    """Index of the first cycle whose error has the opposite sign to the first cycle's, or None."""
    errors = _finite("errors", errors, 2)
    if errors[0] == 0:
        raise ValueError("the first error is exactly zero, so it has no sign")
    crossed = np.flatnonzero(np.sign(errors) != np.sign(errors[0]))
    return int(crossed[0]) if crossed.size else None


def entry_response(errors):
    """First zero crossing and the overshoot after it, of a run entered with a phase error.

    Returns (crossing, turn, overshoot): the index of the first cycle past zero, the index of
    the largest error on the far side before it turns back, and that error's size. Raises when
    the record ends before the error has crossed and turned.
    """
    errors = _finite("errors", errors, 3)
    crossing = first_crossing(errors)
    if crossing is None:
        raise ValueError(f"the error never crossed zero in {errors.size} cycles")
    far = -np.sign(errors[0]) * errors
    for index in range(crossing, errors.size - 1):
        if far[index + 1] < far[index]:
            return crossing, index, float(far[index])
    raise ValueError(f"the error crossed zero at cycle {crossing} and had not turned by cycle {errors.size - 1}")


def entry_frequency_error(dco_edges, start, stop, target_hz, unit_hz):
    """Mean DCO frequency less target over the edges in [start, stop], in fine units, positive when fast."""
    dco = _edges("DCO edges", dco_edges, minimum=2)
    if not (np.isfinite(start) and np.isfinite(stop) and start < stop):
        raise ValueError(f"window [{start:g}, {stop:g}] s is not a finite interval")
    if not (np.isfinite(target_hz) and target_hz > 0):
        raise ValueError(f"target {target_hz} Hz must be positive")
    if not (np.isfinite(unit_hz) and unit_hz > 0):
        raise ValueError(f"fine unit {unit_hz} Hz must be positive")
    inside = dco[(dco >= start) & (dco <= stop)]
    if inside.size < 8:
        raise ValueError(f"need 8 DCO edges in [{start:g}, {stop:g}] s, got {inside.size}")
    frequency = (inside.size - 1) / (inside[-1] - inside[0])
    return float((frequency - target_hz) / unit_hz)


def run_lengths(early_bits):
    """Lengths of the runs of equal detector decisions, in order."""
    bits = np.asarray(early_bits)
    if bits.dtype == bool:
        bits = bits.astype(np.int64)
    bits = _integers("early bits", bits)
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("early bits must be 0 or 1")
    bounds = np.concatenate([[0], np.flatnonzero(np.diff(bits)) + 1, [bits.size]])
    return [int(length) for length in np.diff(bounds)]


def hold_window(errors, states, locks, length=32):
    """Start of the first window of length cycles in TRACK with lock asserted after the first crossing."""
    errors = _finite("errors", errors, 2)
    states = _integers("states", states)
    locks = _integers("locks", locks)
    length = _whole("length", length, 1)
    if not errors.size == states.size == locks.size:
        raise ValueError(f"errors, states and locks differ in length ({errors.size}, {states.size}, {locks.size})")
    crossing = first_crossing(errors)
    if crossing is None:
        raise ValueError(f"the error never crossed zero in {errors.size} cycles")
    held = (states == TRACK) & (locks == 1)
    run = 0
    for index in range(crossing, errors.size):
        run = run + 1 if held[index] else 0
        if run == length:
            return index - length + 1
    raise ValueError(f"no {length} cycles in TRACK with lock asserted after the crossing at cycle {crossing} "
                     f"({errors.size} cycles recorded)")


def settling_figures(errors, states, locks, integrators, threshold, length=32):
    """Hold, start, mean error, cycles to lock and sign errors of a settling run; refuses an unsettled one."""
    errors = _finite("errors", errors, 2)
    start = hold_window(errors, states, locks, length)
    window = errors[start:start + length]

    # Cycles to lock run to the rise of the flag that lasts into the hold, because a flag that
    # chatters before it has not locked yet.
    released = np.flatnonzero(_integers("locks", locks)[:start] != 1)
    locked = int(released[-1] + 1) if released.size else 0
    return {"hold_pp": float(window.max() - window.min()), "mean_error": float(window.mean()),
            "start_error": float(abs(errors[0])), "cycles_to_lock": locked,
            "hold_start": start, "sign_errors": sign_errors(errors, integrators, threshold)}


def worst_channel(figures, key, largest=True, magnitude=False):
    """Channel whose figure is worst: the largest value (or magnitude), or the smallest."""
    if not figures:
        raise ValueError("no channels to pick from")
    values = {}
    for channel, run in figures.items():
        if key not in run or not np.isfinite(run[key]):
            raise ValueError(f"channel {channel} has no finite {key}")
        values[channel] = abs(run[key]) if magnitude else run[key]
    pick = max if largest else min
    return pick(values, key=values.get)


def divider_fit(t, div_p, div_n, dco_edges, vdd, start):
    """Delay past the last DCO edge, duty, levels, edge time and div_n skew of a divider after start.

    The skew is div_n's nearest falling edge less div_p's rising edge, signed. A skew beyond a quarter
    of a DCO period, or a DCO interval around the divider edge far from the median period, raises.
    """
    t = _finite("time", t, 2)
    div_p = _finite("div_p", div_p, 2)
    div_n = _finite("div_n", div_n, 2)
    dco = _edges("DCO edges", dco_edges, minimum=2)
    if not t.size == div_p.size == div_n.size:
        raise ValueError("time, div_p and div_n differ in length")
    late = t >= start
    t, div_p, div_n = t[late], div_p[late], div_n[late]

    # period and duty
    rising = divider_rising(t, div_p, vdd)
    falling = crossings(t, div_p, vdd / 2, "fall", hysteresis=0.2 * vdd)
    if rising.size < 2:
        raise ValueError(f"need two rising edges of div_p after {start:g} s, got {rising.size}")
    period = float(np.mean(np.diff(rising)))
    after = falling[falling > rising[0]]
    if after.size == 0:
        raise ValueError("div_p never falls after its first rising edge")
    duty = float((after[0] - rising[0]) / period)

    # delay past the DCO edge
    before = dco[dco < rising[0]]
    later = dco[dco >= rising[0]]
    if before.size == 0 or later.size == 0:
        raise ValueError(f"need DCO edges on both sides of the divider edge at {rising[0]:g} s")
    dco_period = float(np.median(np.diff(dco)))
    interval = later[0] - before[-1]
    if not 0.75 * dco_period < interval < 1.25 * dco_period:
        raise ValueError(f"the DCO interval around the divider edge at {rising[0]:g} s is {interval:g} s, "
                         f"against a median period of {dco_period:g} s")
    delay = float(rising[0] - before[-1])

    # levels and edge time
    high = float(np.percentile(div_p, 95))
    low = float(np.percentile(div_p, 5))
    if high - low < 0.5 * vdd:
        raise ValueError(f"div_p swings only {high - low:.3f} V")
    lower = crossings(t, div_p, low + 0.2 * (high - low), "rise")
    upper = crossings(t, div_p, low + 0.8 * (high - low), "rise")
    edge = float(np.median([upper[upper > time][0] - time for time in lower if np.any(upper > time)]))

    # div_n skew
    # Edges within a quarter DCO period of either end are skipped, since their div_n edge may lie outside the record.
    negative_fall = crossings(t, div_n, vdd / 2, "fall", hysteresis=0.2 * vdd)
    bound = dco_period / 4
    judged = rising[(rising > t[0] + bound) & (rising < t[-1] - bound)]
    if judged.size == 0:
        raise ValueError("no div_p edge away from the ends of the record to pair with div_n")
    skews = np.array([negative_fall[np.argmin(np.abs(negative_fall - time))] - time for time in judged])
    worst = int(np.argmax(np.abs(skews)))
    if abs(skews[worst]) > bound:
        raise ValueError(f"div_n falls {skews[worst]:g} s from the div_p edge at {judged[worst]:g} s, "
                         f"beyond a quarter DCO period ({bound:g} s)")
    skew = float(np.median(skews))

    return {"delay": delay, "duty": duty, "high": high, "low": low, "edge": edge, "skew": skew,
            "period": period}


__all__ = ["fine_unit", "channel_code", "reference_shift", "divider_rising", "divider_pulses", "count_errors_between",
           "supply_power_mw", "sign_errors", "first_crossing", "entry_response", "entry_frequency_error", "run_lengths",
           "hold_window", "settling_figures", "worst_channel", "divider_fit", "phase_errors"]
