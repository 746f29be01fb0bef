"""Reference spur of the DCO from a measured capacitance disturbance and the DCO gain."""

import numpy as np


def _finite(name, values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds a non-finite value")
    return values


def cycle_capacitance(t, v, i, frequency, start, cycles, points=64):
    """Capacitance that a node shows at the carrier, one value for each carrier cycle.

    v is the node voltage and i the current into the node's load. Over each cycle
    from start, the current is projected on dv/dt, so a conductance (in phase with v)
    and a slow current drop out to first order. Returns farads, one per cycle.
    """
    t = _finite("time", t)
    v = _finite("voltage", v)
    i = _finite("current", i)
    if not (t.size == v.size == i.size) or t.size < 2:
        raise ValueError("time, voltage and current must be equal lists of two samples or more")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time does not increase")
    if not (np.isfinite(frequency) and frequency > 0):
        raise ValueError(f"carrier frequency {frequency!r} must be positive")
    if int(cycles) != cycles or cycles < 1:
        raise ValueError(f"cycles must be a positive whole number, got {cycles!r}")
    cycles = int(cycles)
    period = 1 / frequency
    stop = start + cycles * period
    if start < t[0] or stop > t[-1] * (1 + 1e-12):
        raise ValueError(f"the {cycles} cycles from {start:g} s run past the samples ({t[0]:g} to {t[-1]:g} s)")

    # uniform grid, points a cycle
    grid = start + np.arange(cycles * points + 1) * period / points
    grid[-1] = min(grid[-1], t[-1])
    voltage = np.interp(grid, t, v)
    current = np.interp(grid, t, i)
    slope = np.gradient(voltage, grid)
    product = (current * slope)[:-1].reshape(cycles, points)
    square = (slope * slope)[:-1].reshape(cycles, points)
    if np.any(square.sum(axis=1) <= 0):
        raise ValueError("the node does not swing in some cycle")

    # A central difference reads the carrier's slope low by sin(x)/x, with x the phase of one grid step.
    step = 2 * np.pi / points
    return product.sum(axis=1) / square.sum(axis=1) * np.sin(step) / step


def deviation(capacitance, unit_capacitance, gain_hz):
    """Frequency deviation from a capacitance record: gain_hz for each unit_capacitance added.

    The DCO gain is the size of a fine unit in Hz (positive), and a unit adds
    unit_capacitance, which lowers the frequency. The mean of the record is the
    carrier and is taken off.
    """
    capacitance = _finite("capacitance", capacitance)
    if not (np.isfinite(unit_capacitance) and unit_capacitance > 0):
        raise ValueError(f"unit capacitance {unit_capacitance!r} must be positive")
    if not (np.isfinite(gain_hz) and gain_hz > 0):
        raise ValueError(f"DCO gain {gain_hz!r} must be positive")
    return -(capacitance - capacitance.mean()) / unit_capacitance * gain_hz


def fm_spurs(frequency_deviation, sample_hz, reference_hz):
    """Spur levels in dBc of a periodic frequency deviation, at each multiple of the reference.

    frequency_deviation holds one sample every 1/sample_hz over a whole number of
    reference periods. A tone of peak deviation a at m times the reference gives a
    modulation index beta = a / (m f_ref) and, for small beta, two sidebands of
    20 log10(beta / 2) dBc. Returns {m: dBc} for m = 1 up to the last multiple below
    half the sample rate, and the level of the tone at half the reference
    (the one-unit dither of a bang-bang loop) under the key 0.5.
    """
    deviation = _finite("frequency deviation", frequency_deviation)
    if not (np.isfinite(sample_hz) and sample_hz > 0 and np.isfinite(reference_hz) and reference_hz > 0):
        raise ValueError("sample and reference frequencies must be positive")
    per_period = sample_hz / reference_hz
    if abs(per_period - round(per_period)) > 1e-6 or round(per_period) < 4:
        raise ValueError(f"{per_period:g} samples a reference period: a whole number of four or more is needed")
    per_period = round(per_period)
    periods = deviation.size / per_period
    if deviation.size % per_period or periods < 2 or int(periods) % 2:
        raise ValueError(f"{deviation.size} samples are not an even number of reference periods of {per_period}")
    periods = int(periods)

    spectrum = np.fft.rfft(deviation - deviation.mean()) / deviation.size
    floor = 1e-30
    levels = {}
    for multiple in range(1, (per_period - 1) // 2 + 1):
        peak = 2 * abs(spectrum[multiple * periods])
        beta = peak / (multiple * reference_hz)
        levels[multiple] = 20 * np.log10(max(beta / 2, floor))
    peak = 2 * abs(spectrum[periods // 2])
    levels[0.5] = 20 * np.log10(max(peak / (0.5 * reference_hz) / 2, floor))
    return levels
