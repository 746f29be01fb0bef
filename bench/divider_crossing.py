#!/usr/bin/env python3
"""Division count of the whole analog top with its codes held, both modes, N = 31 then 32."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

from analysis import lock, loop as loop_figures, waves  # noqa: E402
from loop import (REFERENCE_PERIOD, cpu_seconds, dco_edges, prescaler_state, print_runs, step,  # noqa: E402
                  top_node, transistor_settings)
from loop_deck import bits, circuit, ngspice, static_codes, stop_children  # noqa: E402
from runner import Corner, pwl  # noqa: E402

# held codes, about 4.73 GHz at slow and cold
COARSE = 33
FINE = 43
FREQUENCY = 4.73e9
CODES = {"offset_code": 3, "target": 5}

# Class-C at code 26, which settles just under 0.75 V here; Class-B at the logic's start code
MODES = {"classc": {"mode_b": 0, "current_code": 26}, "classb": {"mode_b": 1, "current_code": 8}}

# Nodes of the top in each mode after 23 ns at slow and cold with these codes held (this bench's
# deck, schematic), so that the run starts near its steady state. The kick sets the coil's current
# at the operating point, and with it the tank's first swing. The loop bench's 35 mV kick
# gave 0.875 V here, because the coil's arms lose a quarter of their resistance at -40 C.
PRESETS = {
    "classc": {"ct": 0.7172, "xcore.vb": 0.3475, "xcore.gate_bias": 0.3558, "xcore.gate_p": 0.3655,
               "xcore.gate_n": 0.3655, "top_bias": 0.5787, "xfine.varactor_p": 0.722, "xfine.varactor_n": 0.716,
               "xfine.gate_bias": 0.7135},
    "classb": {"ct": 0.6835, "xcore.vb": 0.2918, "xcore.gate_bias": 0.4774, "xcore.gate_p": 0.4337,
               "xcore.gate_n": 0.4337, "top_bias": 0.6086, "xfine.varactor_p": 0.702, "xfine.varactor_n": 0.686,
               "xfine.gate_bias": 0.704},
}
KICK = {"classc": 0.0285, "classb": 0.017}

# pulse-swallow loads
LOADS = {31: {"p": 15, "s": 1}, 32: {"p": 16, "s": 0}}

# schedule
RESTART_RELEASE = 2.0e-9
RESTART_HOLD = 1.0e-9
SWITCH_DELAY = 0.3e-9
EDGE = 100e-12
LATENCY = 1.0e-9
PERIODS = 2
MARGIN = 0.8
POINTS = 40
SETTLED = 5e-9

# The counter's first period after a restart is one DCO cycle off by design and is not judged, and
# a runt of a few hundred picoseconds can follow the restart, which is no divider edge.
SKIPPED = 1
SHORTEST = REFERENCE_PERIOD / 4


def schedule(frequency=FREQUENCY):
    """Restart releases and the end of each ratio's window, with room for the skipped and read periods."""
    windows, release = {}, RESTART_RELEASE
    for n in (31, 32):
        end = release + LATENCY + (SKIPPED + PERIODS + 1 + MARGIN) * n / frequency
        windows[n] = (release, end)
        release = end + RESTART_HOLD
    return windows


def control_sources(corner, windows):
    """Restart pulsed at the start and again around the switch from N = 31 to N = 32."""
    high = corner.vdd
    first, second = windows[31], windows[32]
    pulse = [(0, high), (first[0], high), (first[0] + EDGE, 0), (first[1], 0), (first[1] + EDGE, high),
             (second[0], high), (second[0] + EDGE, 0)]
    lines = [f"vcode_restart restart 0 {pwl(pulse)}"]
    switch = first[1] + SWITCH_DELAY
    for name, width in (("p", 5), ("s", 3)):
        before, after = bits(LOADS[31][name], width), bits(LOADS[32][name], width)
        for position, (old, new) in enumerate(zip(before, after)):
            bit = width - 1 - position
            levels = [(0, old * high), (switch, old * high), (switch + EDGE, new * high)]
            lines.append(f"vcode_{name}{bit} {name}{bit} 0 {pwl(levels)}")
    return lines


def held_codes(corner, mode):
    codes = CODES | {"current_code": MODES[mode]["current_code"]}
    stepped = {"restart", *(f"p{bit}" for bit in range(5)), *(f"s{bit}" for bit in range(3))}
    return [line for line in static_codes(corner, COARSE, FINE, codes, MODES[mode]["mode_b"])
            if line.split()[1] not in stepped]


def worst_count(t, div_p, dco, vdd, window, n, periods=PERIODS):
    """Division period whose count lies furthest from n among those read in window, and why it is 0 when unread.

    Periods run between successive div_p rising edges. The first after the restart is skipped, then
    periods are read. Returns (figure, counts, reason); the figure is 0 with a reason when div_p
    gave too few edges or the waves could not be read.
    """
    start, end = window
    try:
        rising = lock.divider_pulses(t, div_p, vdd, SHORTEST)
    except ValueError as error:
        return 0, [], f"div_p gave no rising edge ({error})"
    rising = rising[(rising > start) & (rising < end)]
    wanted = SKIPPED + periods + 1
    if rising.size < 2:
        return 0, [], f"div_p rose {rising.size} times after the restart at {start * 1e9:.2f} ns"
    try:
        counts = loop_figures.cycle_counts(rising, dco)
    except ValueError as error:
        return 0, [], f"the DCO edges could not be counted ({error})"
    read = counts[SKIPPED:SKIPPED + periods]
    if rising.size < wanted:
        return 0, [int(count) for count in counts], (f"div_p rose {rising.size} times after the restart at "
                                                     f"{start * 1e9:.2f} ns, {wanted} are needed for {periods} periods")
    worst = int(read[np.argmax(np.abs(read - n))])
    return worst, [int(count) for count in counts], None


def dco_figures(t, difference, dco):
    """DCO frequency after the start-up, and the mean and least of its cycles' differential peaks."""
    settled = dco[dco > SETTLED]
    if settled.size < 10:
        return 0.0, 0.0, 0.0
    bounds = np.searchsorted(t, settled)
    peaks = np.maximum.reduceat(difference, bounds[:-1])
    return (settled.size - 1) / (settled[-1] - settled[0]), float(peaks.mean()), float(peaks.min())


def mode_figures(table, vdd, windows, mode):
    """The mode's worst count at each ratio, its DCO frequency and its amplitude, from the run's waves."""
    t = waves.column(table, "time")
    div_p = waves.column(table, "v(xtop.div_p)")
    difference = waves.column(table, "v(xtop.tank_p)") - waves.column(table, "v(xtop.tank_n)")
    try:
        dco = dco_edges(table)
    except ValueError as error:
        print(f"divider_crossing: {mode}: the DCO gave no edge ({error})", file=sys.stderr)
        dco = np.array([])
    figures = {}
    for n, window in windows.items():
        if dco.size:
            figure, counts, reason = worst_count(t, div_p, dco, vdd, window, n)
        else:
            figure, counts, reason = 0, [], "the DCO did not oscillate"
        print(f"divider_crossing: {mode} N = {n}: DCO cycles a division period {counts}"
              + (f"; {reason}" if reason else ""), file=sys.stderr)
        figures[f"n{n}_{mode}"] = figure
    frequency, amplitude, lowest = dco_figures(t, difference, dco) if dco.size else (0.0, 0.0, 0.0)
    return figures | {f"amplitude_{mode}_v": amplitude, f"amplitude_least_{mode}_v": lowest,
                      f"frequency_{mode}_ghz": frequency / 1e9}


def run_mode(corner, mode, windows, runs):
    stop = windows[32][1]
    presets = {top_node(node): value for node, value in PRESETS[mode].items()}
    common = PRESETS[mode]["ct"]
    presets |= {top_node("tank_p"): common + KICK[mode], top_node("tank_n"): common - KICK[mode]}
    presets |= prescaler_state(corner.vdd)
    lines = circuit(corner, 0.0, presets, ROOT / "ip" / "livlo.spice") + held_codes(corner, mode)
    lines += control_sources(corner, windows)
    saves = ["v(xtop.tank_p)", "v(xtop.tank_n)", "v(xtop.div_p)", "v(xtop.pre_clk)", "v(restart)"]
    table, usage, seconds = ngspice(corner, mode, lines, stop, saves, step(FREQUENCY, POINTS),
                                    settings=transistor_settings(corner))
    runs.append((mode, seconds, usage, stop, FREQUENCY))
    return mode_figures(table, corner.vdd, windows, mode)


def main():
    corner = Corner("divider_crossing")
    windows = schedule()
    runs = {mode: [] for mode in MODES}
    with ThreadPoolExecutor(max_workers=len(MODES)) as pool:
        jobs = {mode: pool.submit(run_mode, corner.within(mode), mode, windows, runs[mode]) for mode in MODES}
        try:
            results = {mode: job.result() for mode, job in jobs.items()}
        except BaseException:
            stop_children()
            raise
    print("runs: the analog top on transistors with its codes held, coarse "
          f"{COARSE}, fine {FINE}, N = 31 and then N = 32 after a second restart")
    print_runs([run for mode in MODES for run in runs[mode]])
    figures = {key: value for mode in MODES for key, value in results[mode].items()}
    for key in ("n31_classc", "n32_classc", "n31_classb", "n32_classb"):
        print(f"{key} = {figures.pop(key):.6g}")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    print(f"cpu_s = {cpu_seconds():.6g}")


if __name__ == "__main__":
    main()
