#!/usr/bin/env python3
"""Closed-loop bench of livlo at one corner."""

import argparse
import json
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

from analysis import edges, lock, loop, waves  # noqa: E402
from loop_deck import (REFERENCE_HZ, REFERENCE_PERIOD, SUPPLIES, Corner, child, circuit, compile_logic,  # noqa: E402
                       logic_lines, ngspice, preload, read_harness, reference_source, settling_top, static_codes,
                       stop_children, tank_top)

# DCO core: the codes it runs at, the nodes preset from the tank characterisation (names inside
# the analog top) and the start of the characterisation itself. A new core changes only this table.
# The current codes are the lowest at which bench dco_core's own measure reaches 0.75 V (schematic),
# below the codes at which the logic's trim stops on the loaded tank.
CORE = {
    "codes": {"current_code": {"tt": 10, "slow": 17, "fast": 3}, "offset_code": 3, "target": 5},
    "settled_nodes": ["xcore.gate_p", "xcore.gate_n", "xcore.gate_bias", "xcore.vb", "ct", "top_bias", "shift_bias",
                      "xfine.varactor_p", "xfine.varactor_n", "xfine.gate_bias"],
    "cold_presets": {"ct": 0.63, "xcore.vb": 0.30, "xcore.gate_bias": 0.30, "xcore.gate_p": 0.30, "xcore.gate_n": 0.30},
    "kick": 0.035,
}

# reference buffer: its slow node, preset from a run of the buffer alone so that the
# closed-loop runs start with the buffer in its periodic steady state
REFERENCE_NODES = ["xref.gate"]
REFERENCE_SETTLE = 30

CHANNELS = {32: 4.80e9, 31: 4.65e9}
# Channel 31's band where the search ended at each corner; a wrong guess only costs runs.
COARSE_GUESS = {"tt": 21, "slow": 29, "fast": 13}
COARSE_GUESS_OTHER = 18
BAND_STEP_GUESS = 11e6
LOCK_WINDOW = (4, 59)
LOOP_STATES = (5, 6)
POINTS_PER_PERIOD = 50
HOLD_CYCLES = 32
SETTLING_CYCLES = 400
TRANSISTOR_CYCLES = 24
TURN_CYCLES = 8
START_ERROR = 80e-12
TRANSISTOR_LEAD = 25e-12
ENTRY_TOLERANCE = 5e-12
ENTRY_UNITS = 2.0
SIGN_THRESHOLD = 5e-12
RESTART_RELEASE = 0.6e-9
RESTART_LATENCY = 4e-9
BRIDGE_EDGE = 100e-12
LATE_LEAD = 0.5e-9
PRESET_TIME = 20e-9

# The transistor run shifts gear after this many ACQUIRE cycles rather than the reset value's 24,
# so that a few TRACK cycles fit its budget, and stops once it has run TRACK_CYCLES of them.
TRANSISTOR_ACQUIRE = 8
TRACK_CYCLES = 3

# When the reference edge leads div_p by the transistor run's 25 ps, the detector's kickback
# delays div_p by about 5 ps, which a pre-run with its reference elsewhere cannot see.
DETECTOR_KICKBACK = 5e-12

# Class-B at start code 8, the code the logic runs it at in every state
CLASSB_CODE = 8
CLASSB_CYCLES = 12

# step control of the closed-loop runs, checked against tighter runs in doc/notes/loop-step-control.md
# At fast the transistor runs stopped with a time step too small on a fine-bank varactor as many
# units switched at once, at trtol 7 and again at trtol 5, so fast keeps trtol 3 (notes "Transistor
# run stopped at fast" and "Step control of the transistor run").
TRANSISTOR_OPTIONS = ""
TRANSISTOR_TRTOL = {"fast": 3}
TRANSISTOR_TRTOL_OTHER = 5
TRANSISTOR_POINTS = 40
SETTLING_POINTS = 40
TANK_POINTS = 40


def transistor_settings(corner):
    return (f"xtrtol={TRANSISTOR_TRTOL.get(corner.name, TRANSISTOR_TRTOL_OTHER)}",)


class Refused(Exception):
    """A run that simulated but did not show what its figures need; only the figures it still gives are printed."""

    def __init__(self, message, figures):
        super().__init__(message)
        self.figures = figures


def step(frequency, points=POINTS_PER_PERIOD):
    return 1 / frequency / points


def top_node(node):
    return f"xtop.{node}"


def core_codes(corner, mode_b=0):
    codes = dict(CORE["codes"])
    codes["current_code"] = CLASSB_CODE if mode_b else CORE["codes"]["current_code"][corner.name]
    return codes


def prescaler_state(vdd):
    """One state of the prescaler's latches, which have no balanced operating point.

    Left to the operating point, the pre-run and the run can start the divide-by-2 in opposite
    phases, and the restart then lands one pre_clk cycle apart in the two.
    """
    high, low = vdd, vdd - 0.4
    latches = {"qa_p": high, "qa_n": low, "ma_p": low, "ma_n": high, "mb_p": high, "mb_n": low, "qb_p": low, "qb_n": high}
    return {f"xtop.xprescaler.{node}": value for node, value in latches.items()}


def tank_kick(presets):
    """A small differential kick about the centre tap, which is the tank's common mode."""
    common = presets[top_node("ct")]
    return {"xtop.tank_p": common + CORE["kick"], "xtop.tank_n": common - CORE["kick"]}


def dco_edges(table):
    t = waves.column(table, "time")
    return edges.differential_crossings(t, waves.column(table, "v(xtop.tank_p)"), waves.column(table, "v(xtop.tank_n)"),
                                        "rise", hysteresis=0.05)


def dco_frequency(table, start, stop=np.inf):
    rising = dco_edges(table)
    rising = rising[(rising > start) & (rising < stop)]
    if len(rising) < 10:
        raise SystemExit("loop: the DCO did not oscillate in characterisation")
    t = waves.column(table, "time")
    difference = waves.column(table, "v(xtop.tank_p)") - waves.column(table, "v(xtop.tank_n)")
    return (len(rising) - 1) / (rising[-1] - rising[0]), float(difference[(t > start) & (t < stop)].max())


# tank characterisation

def characterise(corner, channel_n, guess, runs, pool, mode_b=0, presets_needed=True):
    """Band, fine code, fine unit and band step of one channel, from the tank with its real loads and codes held."""
    target = CHANNELS[channel_n]
    presets = {top_node(node): value for node, value in CORE["cold_presets"].items()}
    kick = tank_kick(presets)
    settled_names = [top_node(node) for node in CORE["settled_nodes"]]
    top = tank_top(corner)
    saves = ["v(xtop.tank_p)", "v(xtop.tank_n)", *(f"v({node})" for node in settled_names)]

    def measure(coarse, fine, stop=8e-9):
        lines = circuit(corner, 0.0, presets | kick, top) + static_codes(corner, coarse, fine, core_codes(corner, mode_b),
                                                                         mode_b)
        table, usage, seconds = ngspice(corner, f"tank_{coarse}_{fine}", lines, stop, saves, step(target, TANK_POINTS))
        frequency, amplitude = dco_frequency(table, 4e-9, 8e-9)
        print(f"characterise: coarse {coarse} fine {fine}: {frequency / 1e9:.5f} GHz, {amplitude:.3f} V, {seconds:.0f} s",
              file=sys.stderr)
        return frequency, amplitude, table, (f"tank_{coarse}_{fine}", seconds, usage, stop, target)

    def fine_code(coarse):
        low, high = pool.submit(measure, coarse, 16), pool.submit(measure, coarse, 48)
        frequency_16, *_, run_16 = low.result()
        frequency_48, *_, run_48 = high.result()
        runs.extend([run_16, run_48])
        unit = lock.fine_unit(frequency_16, frequency_48)
        return lock.channel_code(target, frequency_16, unit), frequency_16, unit

    # Accept a band whose code lies inside the lock window, and take its neighbour where that
    # centres the code better: at 20 % overlap a band step is 50 units, wider than 12 to 52.
    coarse = guess
    for attempt in range(4):
        fine, frequency_16, unit = fine_code(coarse)
        if LOCK_WINDOW[0] <= fine <= LOCK_WINDOW[1]:
            break
        coarse -= round((fine - 32) * unit / BAND_STEP_GUESS) or (1 if fine > 32 else -1)
        if not 0 <= coarse <= 63:
            raise SystemExit("loop: no band of the coarse range holds the channel")
    else:
        raise SystemExit("loop: no band puts the channel inside the lock window")
    if abs(fine - 32) > 12:
        neighbour = coarse - 1 if fine > 32 else coarse + 1
        other = fine_code(neighbour)
        if abs(other[0] - 32) < abs(fine - 32):
            coarse, (fine, frequency_16, unit) = neighbour, other

    # The band above at the channel's code gives the band step over the same window as the other
    # runs, and the core's presets at its end. The core's bias is still moving the frequency by
    # about 0.5 MHz a nanosecond at 8 ns, so this run goes on to PRESET_TIME.
    above, amplitude, table, run = measure(coarse + 1, round(fine), stop=PRESET_TIME if presets_needed else 10e-9)
    runs.append(run)
    t = waves.column(table, "time")
    settled = {node: float(waves.column(table, f"v({node})")[t > t[-1] - 2e-9].mean()) for node in settled_names}
    band_step = above - (frequency_16 - unit * (round(fine) - 16))
    return {"coarse": coarse, "fine": fine, "frequency_16": frequency_16, "unit": unit, "band_step": band_step,
            "amplitude": amplitude, "presets": settled, "target": target, "mode_b": mode_b}


# reference buffer in steady state

def reference_state(corner, runs):
    """The buffer alone with its loads, run until settled: the phase of its rising edge and its nodes over a period.

    Its input coupling settles in about 40 ns, so a run that started the reference cold would see
    its period stretched by up to 20 ps over the first cycles.
    """
    lines = [f'.include "{corner.header}"', f'.include "{corner.netlist}"', f"vdd_aux vdd_aux 0 {corner.vdd:g}",
             *reference_source(corner, 0.0), "xref ref_in ref_clk vdd_aux 0 ref_buffer", "cref_clk ref_clk 0 20f",
             "xbbpd ref_clk div_p div_n early vdd_aux 0 bbpd", "vdiv_p div_p 0 0", f"vdiv_n div_n 0 {corner.vdd:g}",
             "cearly early 0 5f", "cclock_loads ref_clk 0 5f"]
    stop = REFERENCE_SETTLE * REFERENCE_PERIOD
    saves = ["v(ref_in)", "v(ref_clk)", *(f"v({node})" for node in REFERENCE_NODES)]
    table, usage, seconds = ngspice(corner, "reference", lines, stop, saves, REFERENCE_PERIOD / 1000)
    runs.append(("reference", seconds, usage, stop, REFERENCE_HZ))
    t = waves.column(table, "time")
    rising = edges.crossings(t, waves.column(table, "v(ref_clk)"), corner.vdd / 2, "rise", hysteresis=0.2 * corner.vdd)
    drift = np.abs(np.diff(rising[-6:]) - REFERENCE_PERIOD).max()
    if drift > 0.2e-12:
        raise SystemExit(f"loop: the reference buffer had not settled after {REFERENCE_SETTLE} periods "
                         f"({drift * 1e12:.2f} ps of period error)")
    return {"table": table, "edge": float(rising[-1] % REFERENCE_PERIOD)}


def reference_at(reference, edge_time):
    """Source phase and node presets that put a reference edge at edge_time with the buffer settled."""
    shift = lock.reference_shift(reference["edge"], edge_time, 0.0, REFERENCE_PERIOD)
    table = reference["table"]
    t = waves.column(table, "time")
    sample = shift + REFERENCE_PERIOD * np.floor((t[-1] - shift) / REFERENCE_PERIOD - 1)
    presets = {"ref_in": float(np.interp(sample, t, waves.column(table, "v(ref_in)")))}
    presets |= {top_node(node): float(np.interp(sample, t, waves.column(table, f"v({node})"))) for node in REFERENCE_NODES}
    return 360.0 * shift / REFERENCE_PERIOD, presets


# closed-loop runs

def reference_edges(corner, table):
    t = waves.column(table, "time")
    return edges.crossings(t, waves.column(table, "v(ref_clk)"), corner.vdd / 2, "rise", hysteresis=0.2 * corner.vdd)


def phase_record(corner, table, harness):
    """Phase error at each logged reference edge, with the logic's record of that cycle."""
    t = waves.column(table, "time")
    reference = reference_edges(corner, table)
    divider = lock.divider_rising(t, waves.column(table, "v(xtop.div_p)"), corner.vdd)
    times = []
    for record in harness:
        nearest = reference[abs(reference - record["time_ps"] * 1e-12).argmin()]
        if abs(nearest - record["time_ps"] * 1e-12) > 0.2e-9:
            raise SystemExit(f"loop: the logic's cycle {record['cycle']} has no reference edge beside it")
        times.append(nearest)
    try:
        errors = lock.phase_errors(times, divider, REFERENCE_PERIOD)
    except ValueError as error:
        raise SystemExit(f"loop: the phase error left half a reference period: {error}")
    return times, errors, divider


def check_states(harness, mode_b=0):
    for record in harness[1:]:
        if record["state"] not in LOOP_STATES or record["mode_b"] != mode_b:
            raise SystemExit(f"loop: the logic left the loop at cycle {record['cycle']} "
                             f"(state {record['state']}, mode_b {record['mode_b']}, amp_alive {record['amp_alive']})")


def check_entry(name, errors, lead):
    if abs(errors[0] - lead) > ENTRY_TOLERANCE:
        raise SystemExit(f"loop: the run {name} entered at {errors[0] * 1e12:.1f} ps, not {lead * 1e12:.0f} ps")


def check_entry_frequency(units):
    """Refuses a transistor run that entered further off the channel than ENTRY_UNITS fine units."""
    if not abs(units) <= ENTRY_UNITS:
        raise SystemExit(f"loop: the transistor run entered {units:+.2f} fine units off the channel")


def pre_run(corner, name, top, behavioural, presets, writes, frequency, reference, entry, extra=0.0, options="",
            settings=(), saves=(), acquire_cycles=0, points=POINTS_PER_PERIOD):
    """The run's deck without the loop, with a reference edge placed at entry: the divider's second edge after the
    restart, the reference's own offset from where it was placed, and the waves."""
    saves = ["v(ref_clk)", "v(xtop.div_p)", "v(xtop.div_n)", "v(xtop.tank_p)", "v(xtop.tank_n)", *saves]
    compile_logic(corner.folder, writes, RESTART_RELEASE, 1e-3, acquire_cycles=acquire_cycles)
    stop = RESTART_RELEASE + (0.5e-9 + 66 / frequency if behavioural else RESTART_LATENCY + 33 / frequency) + extra
    phase, reference_presets = reference_at(reference, entry)
    lines = circuit(corner, phase, presets | reference_presets, top, behavioural) + logic_lines(corner, BRIDGE_EDGE)
    table, usage, seconds = ngspice(corner, name, lines, stop, saves, step(frequency, points), options, settings=settings)
    t = waves.column(table, "time")
    try:
        divider = lock.divider_pulses(t, waves.column(table, "v(xtop.div_p)"), corner.vdd, REFERENCE_PERIOD / 4)
    except ValueError as error:
        raise SystemExit(f"loop: the divider gave no edge in the pre-run {name}: {error}")
    divider = divider[divider > RESTART_RELEASE + 0.3e-9]

    # The counter's first period after a restart is one DCO cycle off, so the entry is its second edge.
    if divider.size < 2:
        raise SystemExit(f"loop: the pre-run {name} gave fewer than two divider edges after the restart")

    # The buffer's load in the top differs from its run alone, which moves its edge by a few ps.
    placed = reference_edges(corner, table)
    placed = placed[placed > 2e-9]
    if placed.size == 0:
        raise SystemExit(f"loop: the pre-run {name} gave no reference edge")
    nearest = entry + REFERENCE_PERIOD * np.round((placed - entry) / REFERENCE_PERIOD)
    return {"table": table, "divider": divider, "offset": float(np.median(placed - nearest)), "references": placed,
            "run": (name, seconds, usage, stop, frequency)}


def place_entry(corner, name, top, behavioural, presets, writes, lead, frequency, reference, refine=False, extra=0.0,
                options="", settings=(), saves=(), acquire_cycles=0, points=POINTS_PER_PERIOD):
    """Time of the reference edge that gives the entry lead, from one pre-run, or two where refine is set.

    The second pre-run places its reference at the first estimate and measures the phase error there.
    """
    first = pre_run(corner, f"{name}_entry", top, behavioural, presets, writes, frequency, reference, 0.0, extra, options,
                    settings, saves, acquire_cycles, points)
    entry = first["divider"][1] - lead
    placed = entry - first["offset"]
    pre_runs = [first]
    if refine:
        second = pre_run(corner, f"{name}_entry_refined", top, behavioural, presets, writes, frequency, reference, placed,
                         0.0, options, settings, saves, acquire_cycles, points)
        edge = second["references"][np.abs(second["references"] - entry).argmin()]
        if abs(edge - entry) > 0.2e-9:
            raise SystemExit(f"loop: the pre-run {name}_entry_refined put no reference edge near {entry * 1e9:.3f} ns")
        error = second["divider"][1] - edge
        placed += error - lead
        pre_runs.append(second)
    if entry - REFERENCE_PERIOD / 2 < RESTART_RELEASE:
        raise SystemExit(f"loop: the pre-run {name}_entry puts the entry at {entry * 1e9:.3f} ns, "
                         "before the logic could take the reference")
    restart_interval = int(loop.cycle_counts(first["divider"][:2], dco_edges(first["table"]))[0])
    return {"entry": entry, "placed": placed, "restart_interval": restart_interval, "pre_run": first,
            "runs": [pre["run"] for pre in pre_runs]}


def closed_loop(corner, name, top, behavioural, presets, writes, placement, cycles, frequency, reference, options="",
                settings=(), done_cycles=0, turn_cycles=0, track_cycles=0, acquire_cycles=0, late=(0.0, []), saves=(),
                points=POINTS_PER_PERIOD):
    """The closed loop from the placed entry, run until the harness raises done or cycles have passed."""
    saves = ["v(ref_clk)", "v(xtop.div_p)", "v(xtop.div_n)", "v(xtop.tank_p)", "v(xtop.tank_n)", "v(done)", *saves]
    entry = placement["entry"]
    compile_logic(corner.folder, writes, RESTART_RELEASE, entry - REFERENCE_PERIOD / 2, done_cycles, turn_cycles,
                  track_cycles, acquire_cycles, late)
    stop = entry + (cycles + 0.5) * REFERENCE_PERIOD
    phase, reference_presets = reference_at(reference, placement["placed"])
    lines = circuit(corner, phase, presets | reference_presets, top, behavioural) + logic_lines(corner, BRIDGE_EDGE)
    table, usage, seconds = ngspice(corner, name, lines, stop, saves, step(frequency, points), options,
                                    stop_when=f"v(done) > {corner.vdd / 2:g}", settings=settings)
    run = (name, seconds, usage, float(waves.column(table, "time")[-1]), frequency)
    harness = read_harness(corner.folder / "harness.log")
    (corner.folder / "harness.log").rename(corner.folder / f"{name}_harness.log")
    if abs(harness[0]["time_ps"] * 1e-12 - entry) > 0.2e-9:
        raise SystemExit(f"loop: {name} logged its first cycle at {harness[0]['time_ps']} ps, not at the entry")
    return table, harness, run


def cycle_table(path, errors, harness):
    path.write_text("cycle error_ps fine integrator state lock early\n" + "".join(
        f"{record['cycle']} {error * 1e12:.3f} {record['fine']} {record['integrator']} {record['state']} {record['lock']} "
        f"{record['early']}\n" for error, record in zip(errors, harness)))


def corrected_entry(corner, channel, placement, writes_at, lead):
    """Fine code that puts the whole top on the channel over the first reference cycle, from the pre-run at the first code.

    The code goes in LATE_LEAD before the entry, which moves the divider's entry edge by the frequency
    step over that time, and the detector's kickback moves it further.
    """
    pre = placement["pre_run"]
    entry = placement["entry"]
    try:
        units = lock.entry_frequency_error(dco_edges(pre["table"]), entry, entry + REFERENCE_PERIOD, channel["target"],
                                           channel["unit"])
    except ValueError as error:
        raise SystemExit(f"loop: the pre-run gave no frequency over the first reference cycle: {error}")
    fine = round(channel["fine"]) + units
    shift = (LATE_LEAD + lead) * units * channel["unit"] / channel["target"]
    late = (entry - LATE_LEAD, writes_at(fine)[-3:])
    moved = placement | {"placed": placement["placed"] + shift + DETECTOR_KICKBACK}
    return fine, units, late, moved


TRANSISTOR_SAVES = ["v(xtop.pre_clk)", *(f"i(v{supply})" for supply in SUPPLIES)]


def transistor_entry(corner, channel, reference, runs, n=31, mode_b=0):
    """The transistor run's one pre-run: its entry, its corrected code and the divider fit for the settling runs.

    The fit is taken over the divider's second and third edges after the restart, which are whole periods.
    """
    kick = tank_kick(channel["presets"])
    current_code = core_codes(corner, mode_b)["current_code"]
    writes_at = lambda fine: preload(n, channel["coarse"], fine, current_code, mode_b)  # noqa: E731
    presets = channel["presets"] | kick | prescaler_state(corner.vdd)
    acquire_cycles = 0 if mode_b else TRANSISTOR_ACQUIRE
    placement = place_entry(corner, "transistors", ROOT / "ip" / "livlo.spice", False, presets, writes_at(channel["fine"]),
                            TRANSISTOR_LEAD, channel["target"], reference, extra=REFERENCE_PERIOD + 0.3e-9,
                            options=TRANSISTOR_OPTIONS, settings=transistor_settings(corner), saves=TRANSISTOR_SAVES,
                            acquire_cycles=acquire_cycles, points=TRANSISTOR_POINTS)
    runs += placement["runs"]
    pre = placement["pre_run"]
    t = waves.column(pre["table"], "time")
    try:
        divider = lock.divider_fit(t, waves.column(pre["table"], "v(xtop.div_p)"), waves.column(pre["table"], "v(xtop.div_n)"),
                                   dco_edges(pre["table"]), corner.vdd, pre["divider"][1] - 0.5e-9)
    except ValueError as error:
        raise SystemExit(f"loop: the divider fit failed: {error}")
    fine, preset_units, late, placement = corrected_entry(corner, channel, placement, writes_at, TRANSISTOR_LEAD)
    return {"placement": placement, "fine": fine, "preset_units": preset_units, "late": late, "divider": divider,
            "presets": presets, "writes": writes_at(channel["fine"]), "acquire_cycles": acquire_cycles, "n": n,
            "mode_b": mode_b}


def transistor_run(corner, channel, reference, runs, entry_state, cycles=TRANSISTOR_CYCLES):
    """Every analog block on transistors, entered in lock with TRANSISTOR_LEAD of error and run into TRACK.

    Count errors, sign errors and power are printed even when the run is refused; a refusal withholds
    the entry response only.
    """
    mode_b, n, saves = entry_state["mode_b"], entry_state["n"], TRANSISTOR_SAVES
    top, presets, placement = ROOT / "ip" / "livlo.spice", entry_state["presets"], entry_state["placement"]
    acquire_cycles, late = entry_state["acquire_cycles"], entry_state["late"]
    fine, preset_units = entry_state["fine"], entry_state["preset_units"]
    table, harness, run = closed_loop(
        corner, "transistors", top, False, presets, entry_state["writes"], placement, cycles, channel["target"],
        reference, TRANSISTOR_OPTIONS, transistor_settings(corner), turn_cycles=0 if mode_b else TURN_CYCLES,
        track_cycles=0 if mode_b else TRACK_CYCLES, acquire_cycles=acquire_cycles, late=late,
        saves=saves, points=TRANSISTOR_POINTS)
    runs.append(run)

    t = waves.column(table, "time")
    dco = dco_edges(table)
    result = {"restart_interval": placement["restart_interval"], "preset_units": preset_units, "fine": fine}
    try:
        times, errors, divider = phase_record(corner, table, harness)
    except SystemExit as refusal:
        return result | {"refused": str(refusal)}
    cycle_table(corner.results / f"{'classb' if mode_b else 'transistors'}_cycles.txt", errors, harness)
    integrators = [record["integrator"] for record in harness]
    try:
        count_errors, counts = lock.count_errors_between(divider, dco, times[0] - 0.5e-9, times[-1] - REFERENCE_PERIOD / 2,
                                                         n)
        entry_units = lock.entry_frequency_error(dco, times[0], times[1], channel["target"], channel["unit"])
        result |= {"errors": errors, "count_errors": count_errors, "counts": counts, "entry_units": entry_units,
                   "sign_errors": lock.sign_errors(errors, integrators, SIGN_THRESHOLD), "cycles": len(errors),
                   "track_cycles": sum(record["state"] == 6 for record in harness),
                   "supply_mw": {supply: lock.supply_power_mw(t, waves.column(table, f"i(v{supply})"), corner.vdd, times[0],
                                                              times[-1]) for supply in SUPPLIES}}
    except ValueError as error:
        raise SystemExit(f"loop: the transistor run could not be measured: {error}")
    try:
        check_states(harness, mode_b)
        check_entry("transistors", errors, TRANSISTOR_LEAD)
        check_entry_frequency(entry_units)
        try:
            crossing, turn, overshoot = lock.entry_response(errors)
        except ValueError as error:
            raise SystemExit(f"loop: the transistor run is refused: {error}")
    except SystemExit as refusal:
        return result | {"refused": str(refusal)}
    return result | {"refused": None, "crossing": crossing, "turn": turn, "overshoot": overshoot}


def hold_runs(harness, figures):
    """Run lengths of the detector's decisions over the hold, or over the last 64 cycles of a run without one."""
    early = [record["early"] for record in harness]
    start = figures["hold_start"] if figures else max(0, len(early) - 64)
    stop = start + HOLD_CYCLES if figures else len(early)
    lengths = lock.run_lengths(early[start:stop])
    return {"longest_run": max(lengths), "mean_run": float(np.mean(lengths)), "runs_from": start, "runs_to": stop}


def settling_run(corner, channel, divider, channel_n, reference, runs, name=None, lead=START_ERROR, top_source=None):
    """Behavioural tank and dividers fitted at this corner, run until a 32-cycle hold follows lock."""
    name = name or f"settling_{channel_n}"
    fine = round(channel["fine"])
    dco_period = 1 / channel["target"]
    fitted = dict(divider)
    # The behavioural counter's own delay is the transistor divider's delay less the adc's 1 ps and
    # the part of the bridge ramp below half the supply, taken modulo the DCO period above the
    # div_p buffer's own delay.
    ramp = divider["edge"] / 0.6 * (corner.vdd / 2 - divider["low"]) / (divider["high"] - divider["low"])
    buffer = max(-divider["skew"], 0.0) + 2e-12
    fitted["delay"] = (divider["delay"] - 1e-12 - ramp - buffer) % dco_period + buffer

    # The resonator's own integration error comes on top of the fitted band map, so one run at the
    # channel's codes sets its frequency offset.
    top = settling_top(corner, channel, fitted, channel_n, source=top_source)
    start = {"xtop.xdco.x": 1.0, "xtop.xdco.y": 0.0}
    lines = circuit(corner, 0.0, start, top, True) + static_codes(corner, channel["coarse"], fine, core_codes(corner))
    table, usage, seconds = ngspice(corner, f"{name}_fit", lines, 12e-9, ["v(xtop.tank_p)", "v(xtop.tank_n)"],
                                    step(channel["target"], SETTLING_POINTS))
    runs.append((f"{name}_fit", seconds, usage, 12e-9, channel["target"]))
    wanted = channel["frequency_16"] - channel["unit"] * (fine - 16)
    correction = wanted - dco_frequency(table, 4e-9)[0]
    top = settling_top(corner, channel, fitted, channel_n, correction, source=top_source)

    writes = preload(channel_n, channel["coarse"], channel["fine"], core_codes(corner)["current_code"])
    placement = place_entry(corner, name, top, True, start, writes, lead, channel["target"], reference, refine=True,
                            points=SETTLING_POINTS)
    runs += placement["runs"]
    table, harness, run = closed_loop(corner, name, top, True, start, writes, placement, SETTLING_CYCLES, channel["target"],
                                      reference, done_cycles=HOLD_CYCLES + 4, points=SETTLING_POINTS)
    runs.append(run)
    try:
        times, errors, divider_edges = phase_record(corner, table, harness)
    except SystemExit as refusal:
        raise Refused(str(refusal), {}) from None
    cycle_table(corner.results / f"{name}_cycles.txt", errors, harness)
    integrators = [record["integrator"] for record in harness]
    try:
        count_errors, _ = lock.count_errors_between(divider_edges, dco_edges(table), times[0] - 0.5e-9,
                                                    times[-1] - REFERENCE_PERIOD / 2, channel_n)
        always = {"sign_errors": lock.sign_errors(errors, integrators, SIGN_THRESHOLD), "count_errors": count_errors,
                  "cycles": len(errors), "entry_error": errors[0], "correction": correction}
    except ValueError as error:
        raise SystemExit(f"loop: the settling run {name} could not be measured: {error}")
    figures = None
    try:
        check_states(harness)
        check_entry(name, errors, lead)
        try:
            figures = lock.settling_figures(errors, [record["state"] for record in harness],
                                            [record["lock"] for record in harness], integrators, SIGN_THRESHOLD,
                                            HOLD_CYCLES)
        except ValueError as error:
            raise SystemExit(f"loop: the settling run {name} is refused: {error}")
    except SystemExit as refusal:
        raise Refused(str(refusal), always | hold_runs(harness, None)) from None
    return always | figures | hold_runs(harness, figures)


def all_transistor_run(corner, channel, reference, runs):
    """The whole loop on transistors at N = 32 from START_ERROR to a settled hold."""
    kick = tank_kick(channel["presets"])
    current_code = core_codes(corner)["current_code"]
    writes_at = lambda fine: preload(32, channel["coarse"], fine, current_code)  # noqa: E731
    top = ROOT / "ip" / "livlo.spice"
    presets = channel["presets"] | kick | prescaler_state(corner.vdd)
    placement = place_entry(corner, "all_transistors", top, False, presets, writes_at(channel["fine"]), START_ERROR,
                            channel["target"], reference, extra=REFERENCE_PERIOD + 0.3e-9, options=TRANSISTOR_OPTIONS,
                            settings=transistor_settings(corner), points=TRANSISTOR_POINTS)
    runs += placement["runs"]
    fine, preset_units, late, placement = corrected_entry(corner, channel, placement, writes_at, START_ERROR)
    table, harness, run = closed_loop(
        corner, "all_transistors", top, False, presets, writes_at(channel["fine"]), placement, SETTLING_CYCLES,
        channel["target"], reference, TRANSISTOR_OPTIONS, transistor_settings(corner), done_cycles=HOLD_CYCLES + 4, late=late,
        points=TRANSISTOR_POINTS)
    runs.append(run)
    times, errors, divider = phase_record(corner, table, harness)
    cycle_table(corner.results / "all_transistors_cycles.txt", errors, harness)
    check_states(harness)
    try:
        figures = lock.settling_figures(errors, [record["state"] for record in harness], [record["lock"] for record in harness],
                                        [record["integrator"] for record in harness], SIGN_THRESHOLD, HOLD_CYCLES)
    except ValueError as error:
        raise SystemExit(f"loop: the all-transistor run is refused: {error}")
    count_errors, counts = lock.count_errors_between(divider, dco_edges(table), times[0] - 0.5e-9,
                                                     times[-1] - REFERENCE_PERIOD / 2, 32)
    return figures | {"count_errors": count_errors, "cycles": len(errors), "preset_units": preset_units}


def logic_power(corner):
    log = corner.results / "logic_power.log"
    with open(log, "w") as output:
        code, _ = child(["bash", str(ROOT / "scripts" / "logic_power.sh"), corner.name, str(corner.results / "logic_power")],
                        ROOT, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    found = re.search(r"(?m)^logic_power_mw\s*=\s*(\S+)", text)
    if code or not found:
        raise SystemExit(f"loop: the logic's power estimate failed: {text[-400:]}")
    return float(found[1])


def print_runs(runs):
    for name, seconds, usage, stop, frequency in runs:
        points = usage.get("Transient timepoints")
        if points is None:
            raise SystemExit(f"loop: the log of {name} gives no time points")
        print(f"run {name}: {seconds:.1f} CPU s, {points:.0f} time points, "
              f"{points / (stop * frequency):.1f} points a period of {frequency / 1e9:.4g} GHz")


def figures_out(figures):
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    form = parser.add_mutually_exclusive_group()
    form.add_argument("--all-transistors", action="store_true",
                      help="the whole loop on transistors at N = 32 from a phase error to a settled hold")
    form.add_argument("--classb", action="store_true",
                      help=f"{CLASSB_CYCLES} reference cycles on transistors in Class-B at current code {CLASSB_CODE}")
    arguments = parser.parse_args()
    corner = Corner()
    with ThreadPoolExecutor(max_workers=8) as pool:
        try:
            if arguments.all_transistors:
                all_transistors(corner, pool)
            elif arguments.classb:
                classb(corner, pool)
            else:
                whole_bench(corner, pool)
        except BaseException:
            stop_children()
            raise


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def all_transistors(corner, pool):
    runs, reference_runs = [], []
    reference = pool.submit(reference_state, corner.within("reference"), reference_runs)
    channel = characterise(corner.within("characterise_32"), 32, COARSE_GUESS.get(corner.name, COARSE_GUESS_OTHER) + 13, runs,
                           pool)
    runs += reference_runs
    result = all_transistor_run(corner.within("all_transistors"), channel, reference.result(), runs)
    print("run all_transistors: every analog block on transistors and the logic in d_cosim, N = 32")
    print_runs(runs)
    figures_out({"hold_pp_ps": result["hold_pp"] * 1e12, "start_error_ps": result["start_error"] * 1e12,
                 "mean_error_ps": result["mean_error"] * 1e12, "cycles_to_lock": result["cycles_to_lock"],
                 "sign_errors": result["sign_errors"], "count_errors": result["count_errors"],
                 "preset_error_units": result["preset_units"], "cycles": result["cycles"], "cpu_s": cpu_seconds()})


def classb(corner, pool):
    """Class-B at its start code on transistors at N = 31, entered near lock, for the count and sign figures."""
    runs, reference_runs = [], []
    reference = pool.submit(reference_state, corner.within("reference"), reference_runs)
    channel = characterise(corner.within("characterise_31"), 31, COARSE_GUESS.get(corner.name, COARSE_GUESS_OTHER), runs,
                           pool, mode_b=1)
    runs += reference_runs
    folder = corner.within("classb")
    entry = transistor_entry(folder, channel, reference.result(), runs, mode_b=1)
    result = transistor_run(folder, channel, reference.result(), runs, entry, cycles=CLASSB_CYCLES)
    print(f"run classb: every analog block on transistors, Class-B at current code {CLASSB_CODE}, N = 31")
    print_runs(runs)
    figures = {"channel_31_coarse": channel["coarse"], "channel_31_fine": channel["fine"],
               "fine_unit_mhz": channel["unit"] / 1e6, "amplitude_v": channel["amplitude"],
               "preset_error_units": result["preset_units"]}
    if "count_errors" in result:
        figures |= {"count_errors": result["count_errors"], "sign_errors": result["sign_errors"],
                    "entry_error_ps": result["errors"][0] * 1e12, "entry_frequency_error_units": result["entry_units"],
                    "cycles": result["cycles"], "power_analog_mw": sum(result["supply_mw"].values())}
    figures_out(figures | {"cpu_s": cpu_seconds()})
    if result["refused"]:
        print(f"refused: {result['refused']}")


def stop_on_failure(job):
    """A run that failed ends the others at once rather than after they finish; a refusal is not a failure."""
    error = job.exception()
    if error is not None and not isinstance(error, Refused):
        print(f"loop: stopping every run: {error}", file=sys.stderr)
        stop_children()


def channel_and_power(corner, guess, runs, pool):
    channel = characterise(corner.within("characterise_32"), 32, guess, runs, pool, presets_needed=False)
    return channel, logic_power(corner)


def whole_bench(corner, pool):
    """Runs go at the same time where one does not need another's result, and their records join in a fixed order."""
    runs = {name: [] for name in ("characterise_31", "characterise_32", "reference", "transistors", 32, 31)}

    reference = pool.submit(reference_state, corner.within("reference"), runs["reference"])
    channels = {31: characterise(corner.within("characterise_31"), 31, COARSE_GUESS.get(corner.name, COARSE_GUESS_OTHER),
                                 runs["characterise_31"], pool)}
    step_guess = round((CHANNELS[32] - CHANNELS[31]) / channels[31]["band_step"])

    # Channel 32 and the logic's power wait on nothing the transistor run needs, so they go beside it.
    beside = pool.submit(channel_and_power, corner, channels[31]["coarse"] + step_guess, runs["characterise_32"], pool)
    beside.add_done_callback(stop_on_failure)
    folder = corner.within("transistors")
    entry = transistor_entry(folder, channels[31], reference.result(), runs["transistors"])
    channels[32], logic_mw = beside.result()
    (corner.results / "loop_fit.json").write_text(json.dumps({"channels": channels, "divider": entry["divider"]},
                                                             indent=1))

    # The settling runs take the divider fit from the pre-run, so they go beside the transistor run.
    settling_jobs = {n: pool.submit(settling_run, corner.within(f"settling_{n}"), channels[n], entry["divider"], n,
                                    reference.result(), runs[n]) for n in (32, 31)}
    for job in settling_jobs.values():
        job.add_done_callback(stop_on_failure)
    transistors = transistor_run(folder, channels[31], reference.result(), runs["transistors"], entry)
    refusals = [transistors["refused"]] if transistors["refused"] else []
    settling, partial = {}, {}
    for n, job in settling_jobs.items():
        try:
            settling[n] = job.result()
        except Refused as refusal:
            refusals.append(str(refusal))
            partial[n] = refusal.figures
    runs = [run for name in ("characterise_31", "characterise_32", "reference", "transistors", 32, 31) for run in runs[name]]

    print("run transistors: every analog block on transistors, the logic in d_cosim, N = 31, entered in lock, "
          f"the gear shifted after {TRANSISTOR_ACQUIRE} cycles")
    print("run settling_32, settling_31: the analog top with its tank and dividers behavioural (fitted at this corner), "
          "the logic in d_cosim at its reset gears")
    print("hold_pp_ps, start_error_ps, mean_error_ps and cycles_to_lock come from the settling runs; count_errors, "
          "sign_errors and power_mw from the transistor run; power_logic_estimate_mw is the synthesised logic's estimate; "
          "run lengths are over each settling run's hold, or its last 64 cycles when it has none")
    print_runs(runs)
    divider = entry["divider"]
    figures = {
        **{f"channel_{n}_coarse": channels[n]["coarse"] for n in channels},
        **{f"channel_{n}_fine": channels[n]["fine"] for n in channels},
        "fine_unit_mhz": channels[32]["unit"] / 1e6,
        "band_step_mhz": channels[32]["band_step"] / 1e6,
        "divider_delay_ps": divider["delay"] * 1e12,
        "divider_duty": divider["duty"],
        "divider_high_v": divider["high"],
        "divider_edge_ps": divider["edge"] * 1e12,
        "divider_skew_ps": divider["skew"] * 1e12,
        "restart_interval_count": transistors["restart_interval"],
        "transistor_preset_error_units": transistors["preset_units"],
        "channel_31_transistor_fine": transistors["fine"],
    }
    if "count_errors" in transistors:
        analog_mw = sum(transistors["supply_mw"].values())
        figures |= {
            "count_errors": transistors["count_errors"],
            "sign_errors": transistors["sign_errors"],
            "transistor_start_error_ps": transistors["errors"][0] * 1e12,
            "transistor_entry_frequency_error_units": transistors["entry_units"],
            "transistor_cycles": transistors["cycles"],
            "transistor_track_cycles": transistors["track_cycles"],
            "power_mw": analog_mw + logic_mw,
            "power_analog_mw": analog_mw,
            "power_logic_estimate_mw": logic_mw,
            **{f"power_{supply}_mw": value for supply, value in transistors["supply_mw"].items()},
        }
    if not transistors["refused"]:
        figures |= {"transistor_crossing_cycle": transistors["crossing"],
                    "transistor_overshoot_ps": transistors["overshoot"] * 1e12}
    for n, run in (partial | settling).items():
        if not run:
            continue
        figures |= {f"settling_{n}_sign_errors": run["sign_errors"], f"settling_{n}_count_errors": run["count_errors"],
                    f"settling_{n}_start_error_ps": run["entry_error"] * 1e12, f"settling_{n}_cycles": run["cycles"],
                    f"settling_{n}_longest_run": run["longest_run"], f"settling_{n}_mean_run": run["mean_run"]}
    for n, run in settling.items():
        figures |= {f"settling_{n}_hold_pp_ps": run["hold_pp"] * 1e12, f"settling_{n}_mean_error_ps": run["mean_error"] * 1e12,
                    f"settling_{n}_cycles_to_lock": run["cycles_to_lock"], f"settling_{n}_hold_start": run["hold_start"]}
    if len(settling) == 2:
        worse = lock.worst_channel(settling, "hold_pp")
        offset = lock.worst_channel(settling, "mean_error", magnitude=True)
        smaller = lock.worst_channel(settling, "start_error", largest=False)
        slower = lock.worst_channel(settling, "cycles_to_lock")
        figures |= {"hold_pp_ps": settling[worse]["hold_pp"] * 1e12,
                    "start_error_ps": settling[smaller]["start_error"] * 1e12,
                    "mean_error_ps": settling[offset]["mean_error"] * 1e12,
                    "cycles_to_lock": settling[slower]["cycles_to_lock"],
                    "settling_sign_errors": sum(run["sign_errors"] for run in settling.values())}
    figures_out(figures | {"cpu_s": cpu_seconds()})
    # A refused run simulated without error, so the bench ends normally and the rows that need its
    # figures fail as not measured.
    for refusal in refusals:
        print(f"refused: {refusal}")


if __name__ == "__main__":
    main()
