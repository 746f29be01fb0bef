"""Closed-loop figures from edge times and fine-bank codes."""

import numpy as np


def _edges(name, edges, minimum=1):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if edges.size < minimum:
        raise ValueError(f"{name}: need at least {minimum}, got {edges.size}")
    if not np.all(np.isfinite(edges)):
        raise ValueError(f"{name} hold a non-finite time")
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name} do not increase")
    return edges


def _whole(name, value, minimum):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise ValueError(f"{name} must be an integer, got {value!r}")
    if value < minimum:
        raise ValueError(f"{name} must be at least {minimum}, got {value}")
    return int(value)


def _integers(name, values):
    values = np.asarray(values)
    if values.ndim != 1 or values.size == 0:
        raise ValueError(f"{name} must be a non-empty one-dimensional array")
    if not np.issubdtype(values.dtype, np.number) or np.issubdtype(values.dtype, np.complexfloating):
        raise ValueError(f"{name} must be numbers, got {values.dtype}")
    if not np.all(np.isfinite(values)) or np.any(values != np.round(values)):
        raise ValueError(f"{name} must be whole numbers")
    return values.astype(np.int64)


def phase_errors(reference_edges, divider_edges, period):
    """Divider edge time minus reference edge time, one per reference edge.

    Each reference rising edge is paired with the nearest divider rising
    edge. Positive means the divider is late (DCO slow). A reference edge
    with no divider edge within half a period raises.
    """
    reference = _edges("reference edges", reference_edges)
    divider = _edges("divider edges", divider_edges)
    if not (np.isfinite(period) and period > 0):
        raise ValueError(f"period {period} must be positive")

    if divider.size == 1:
        nearest = np.zeros(reference.size, dtype=int)
    else:
        after = np.clip(np.searchsorted(divider, reference), 1, divider.size - 1)
        late = divider[after] - reference
        early = divider[after - 1] - reference
        nearest = np.where(np.abs(early) <= np.abs(late), after - 1, after)
    errors = divider[nearest] - reference

    missing = np.flatnonzero(np.abs(errors) > period / 2)
    if missing.size:
        edge = reference[missing[0]]
        raise ValueError(f"no divider edge within half a period ({period / 2:g} s) "
                         f"of the reference edge at {edge:g} s")
    return errors


def cycle_counts(divider_edges, dco_edges):
    """DCO rising edges in each interval [t_k, t_k+1) of divider rising edges.

    The DCO edges must start no later than the first divider edge. DCO edges
    missing after that show up as short counts, never as a pass.
    """
    divider = _edges("divider edges", divider_edges, minimum=2)
    dco = _edges("DCO edges", dco_edges)
    if dco[0] > divider[0]:
        raise ValueError(f"DCO edges start at {dco[0]:g} s, after the first "
                         f"divider edge at {divider[0]:g} s")
    starts = np.searchsorted(dco, divider[:-1], side="left")
    ends = np.searchsorted(dco, divider[1:], side="left")
    return ends - starts


def count_errors(counts, n):
    """How many cycle counts differ from the division ratio n."""
    counts = _integers("counts", counts)
    n = _whole("n", n, 1)
    return int(np.count_nonzero(counts != n))


def peak_to_peak(values):
    """Largest value minus smallest."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ValueError("peak to peak of no values")
    if not np.all(np.isfinite(values)):
        raise ValueError("peak to peak of a non-finite value")
    return float(values.max() - values.min())


def thermometer_codes(levels):
    """Code of each sample of thermometer lines (samples x lines, line 0 first).

    The code is the number of high lines. A sample with a high line above a
    low one raises.
    """
    levels = np.asarray(levels)
    if levels.ndim != 2 or levels.shape[0] == 0 or levels.shape[1] == 0:
        raise ValueError(f"levels must be samples x lines, got shape {levels.shape}")
    if not np.all((levels == 0) | (levels == 1)):
        raise ValueError("levels must be 0 or 1")
    levels = levels.astype(np.int64)

    broken = np.flatnonzero(np.any(np.diff(levels, axis=1) > 0, axis=1))
    if broken.size:
        sample = broken[0]
        pattern = "".join(str(level) for level in levels[sample])
        raise ValueError(f"sample {sample} is not a thermometer code "
                         f"(lines from 0 up: {pattern})")
    return levels.sum(axis=1)


def digitise(voltages, vdd):
    """Logic levels of line voltages, 1 at or above 0.7 vdd and 0 at or below 0.3 vdd.

    A voltage between the two raises, because a line caught mid-transition
    has no defined code.
    """
    if not (np.isfinite(vdd) and vdd > 0):
        raise ValueError(f"vdd {vdd} must be positive")
    voltages = np.asarray(voltages, dtype=float)
    if voltages.size == 0:
        raise ValueError("no voltages to digitise")
    if not np.all(np.isfinite(voltages)):
        raise ValueError("voltages hold a non-finite value")

    high = voltages >= 0.7 * vdd
    low = voltages <= 0.3 * vdd
    undefined = np.argwhere(~(high | low))
    if undefined.size:
        where = tuple(int(index) for index in undefined[0])
        raise ValueError(f"voltage {voltages[where]:.3f} V at {where} lies between "
                         f"0.3 and 0.7 of vdd ({vdd:g} V)")
    return high.astype(np.int64)
