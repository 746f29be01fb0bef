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
# The current codes are those that the trim reaches in bench dco_core at each corner (schematic).
CORE = {
    "codes": {"current_code": {"tt": 11, "slow": 17, "fast": 4}, "offset_code": 3, "target": 5},
    "settled_nodes": ["xcore.gate_p", "xcore.gate_n", "xcore.gate_bias", "xcore.vb", "ct", "top_bias", "shift_bias"],
    "cold_presets": {"ct": 0.63, "xcore.vb": 0.30, "xcore.gate_bias": 0.30, "xcore.gate_p": 0.30, "xcore.gate_n": 0.30},
    "kick": 0.035,
}

# reference buffer: its slow node, preset from a run of the buffer alone so that the
# closed-loop runs start with the buffer in its periodic steady state
REFERENCE_NODES = ["xref.gate"]
REFERENCE_SETTLE = 30

# gears written in the preload: (kp in units, ki in sixteenths of a unit)
GAINS = {"acquire": (8, 1), "track": (2, 1)}

CHANNELS = {32: 4.80e9, 31: 4.65e9}
# Channel 31's band where the search ended at each corner; a wrong guess only costs runs.
COARSE_GUESS = {"tt": 20, "slow": 27, "fast": 12}
COARSE_GUESS_OTHER = 18
BAND_STEP_GUESS = 11e6
LOCK_WINDOW = (4, 59)
LOOP_STATES = (5, 6)
POINTS_PER_PERIOD = 50
HOLD_CYCLES = 32
SETTLING_CYCLES = 400
TRANSISTOR_CYCLES = 16
TURN_CYCLES = 8
SETTLE_TIME = 60e-9
START_ERROR = 80e-12
TRANSISTOR_LEAD = 25e-12
ENTRY_TOLERANCE = 5e-12
SIGN_THRESHOLD = 5e-12
RESTART_RELEASE = 0.6e-9
RESTART_LATENCY = 4e-9
BRIDGE_EDGE = 100e-12

# step control of the transistor runs, checked against a tighter run in doc/notes/loop-step-control.md
TRANSISTOR_OPTIONS = ""


class Refused(Exception):
    """A run that simulated but did not show what its figures need; its figures are left unprinted."""


def step(frequency):
    return 1 / frequency / POINTS_PER_PERIOD


def top_node(node):
    return f"xtop.{node}"


def core_codes(corner):
    codes = dict(CORE["codes"])
    codes["current_code"] = CORE["codes"]["current_code"][corner.name]
    return codes


def tank_kick(presets):
    """A small differential kick about the centre tap, which is the tank's common mode."""
    common = presets[top_node("ct")]
    return {"xtop.tank_p": common + CORE["kick"], "xtop.tank_n": common - CORE["kick"]}


def dco_edges(table):
    t = waves.column(table, "time")
    return edges.differential_crossings(t, waves.column(table, "v(xtop.tank_p)"), waves.column(table, "v(xtop.tank_n)"),
                                        "rise", hysteresis=0.05)


def dco_frequency(table, start):
    rising = dco_edges(table)
    rising = rising[rising > start]
    if len(rising) < 10:
        raise SystemExit("loop: the DCO did not oscillate in characterisation")
    t = waves.column(table, "time")
    difference = waves.column(table, "v(xtop.tank_p)") - waves.column(table, "v(xtop.tank_n)")
    return (len(rising) - 1) / (rising[-1] - rising[0]), float(difference[t > start].max())


# tank characterisation

def characterise(corner, channel_n, guess, runs, pool):
    """Band, fine code, fine unit and band step of one channel, from the tank with its real loads and codes held."""
    target = CHANNELS[channel_n]
    presets = {top_node(node): value for node, value in CORE["cold_presets"].items()}
    kick = tank_kick(presets)
    settled_names = [top_node(node) for node in CORE["settled_nodes"]]
    top = tank_top(corner)
    saves = ["v(xtop.tank_p)", "v(xtop.tank_n)", *(f"v({node})" for node in settled_names)]

    def measure(coarse, fine, stop=8e-9):
        lines = circuit(corner, 0.0, presets | kick, top) + static_codes(corner, coarse, fine, core_codes(corner))
        table, usage, seconds = ngspice(corner, f"tank_{coarse}_{fine}", lines, stop, saves, step(target))
        frequency, amplitude = dco_frequency(table, stop - 4e-9)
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

    # the band above at the channel's code gives the band step and the settled core
    above, amplitude, table, run = measure(coarse + 1, round(fine), stop=10e-9)
    runs.append(run)
    t = waves.column(table, "time")
    settled = {node: float(waves.column(table, f"v({node})")[t > 8e-9].mean()) for node in settled_names}
    band_step = above - (frequency_16 - unit * (round(fine) - 16))
    return {"coarse": coarse, "fine": fine, "frequency_16": frequency_16, "unit": unit, "band_step": band_step,
            "amplitude": amplitude, "presets": settled, "target": target}


def settle(corner, channel, runs):
    """The tank at the channel's codes run until its bias has settled: presets and fine code for the transistor run.

    The core's bias keeps moving the frequency for tens of nanoseconds after the short runs above,
    about 9 MHz at tt, more than the loop's proportional step.
    """
    kick = tank_kick(channel["presets"])
    names = [top_node(node) for node in CORE["settled_nodes"]]
    code = round(channel["fine"])
    lines = circuit(corner, 0.0, channel["presets"] | kick, tank_top(corner)) + static_codes(corner, channel["coarse"], code,
                                                                                          core_codes(corner))
    saves = ["v(xtop.tank_p)", "v(xtop.tank_n)", *(f"v({node})" for node in names)]
    table, usage, seconds = ngspice(corner, "settle", lines, SETTLE_TIME, saves, step(channel["target"]))
    runs.append(("settle", seconds, usage, SETTLE_TIME, channel["target"]))
    t = waves.column(table, "time")
    presets = {node: float(waves.column(table, f"v({node})")[t > SETTLE_TIME - 4e-9].mean()) for node in names}
    frequency = dco_frequency(table, SETTLE_TIME - 4e-9)[0]
    return channel | {"presets": presets, "fine": code + (frequency - channel["target"]) / channel["unit"],
                      "settled_frequency": frequency}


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

def phase_record(corner, table, harness):
    """Phase error at each logged reference edge, with the logic's record of that cycle."""
    t = waves.column(table, "time")
    reference = edges.crossings(t, waves.column(table, "v(ref_clk)"), corner.vdd / 2, "rise", hysteresis=0.2 * corner.vdd)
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


def check_states(harness):
    for record in harness[1:]:
        if record["state"] not in LOOP_STATES or record["mode_b"]:
            raise SystemExit(f"loop: the logic left the loop at cycle {record['cycle']} "
                             f"(state {record['state']}, mode_b {record['mode_b']}, amp_alive {record['amp_alive']})")


def closed_loop(corner, name, top, behavioural, presets, writes, lead, cycles, frequency, reference, options="",
                done_cycles=0, turn_cycles=0, saves=()):
    """A pre-run to the divider's second edge after the restart sets the reference for an entry with lead, then the run."""
    saves = ["v(ref_clk)", "v(xtop.div_p)", "v(xtop.div_n)", "v(xtop.tank_p)", "v(xtop.tank_n)", "v(done)", *saves]
    lines = logic_lines(corner, BRIDGE_EDGE)
    runs = []

    compile_logic(corner.folder, writes, RESTART_RELEASE, 1e-3)
    stop = RESTART_RELEASE + (0.5e-9 + 66 / frequency if behavioural else RESTART_LATENCY + 33 / frequency)

    # On transistors the detector's kickback moves the divider edge by about 5 ps once the reference
    # edge comes close to it, so a second pre-run with the reference at the first estimate refines it.
    entry = 0.0
    for pre_run in [f"{name}_entry"] + ([] if behavioural else [f"{name}_entry_refined"]):
        phase, reference_presets = reference_at(reference, entry)
        table, usage, seconds = ngspice(corner, pre_run, circuit(corner, phase, presets | reference_presets, top,
                                                                 behavioural) + lines, stop, saves, step(frequency), options)
        runs.append((pre_run, seconds, usage, stop, frequency))
        t = waves.column(table, "time")
        try:
            divider = lock.divider_pulses(t, waves.column(table, "v(xtop.div_p)"), corner.vdd, REFERENCE_PERIOD / 4)
        except ValueError as error:
            raise SystemExit(f"loop: the divider gave no edge in the pre-run {pre_run}: {error}")
        divider = divider[divider > RESTART_RELEASE + 0.3e-9]

        # The counter's first period after a restart is one DCO cycle off, so the entry is its second edge.
        if divider.size < 2:
            raise SystemExit(f"loop: the pre-run {pre_run} gave fewer than two divider edges after the restart")
        entry = divider[1] - lead
    restart_interval = int(loop.cycle_counts(divider[:2], dco_edges(table))[0])
    if entry - REFERENCE_PERIOD / 2 < RESTART_RELEASE:
        raise SystemExit(f"loop: the pre-run {name}_entry puts the entry at {entry * 1e9:.3f} ns, "
                         "before the logic could take the reference")

    compile_logic(corner.folder, writes, RESTART_RELEASE, entry - REFERENCE_PERIOD / 2, done_cycles, turn_cycles)
    stop = entry + (cycles + 0.5) * REFERENCE_PERIOD
    phase, reference_presets = reference_at(reference, entry)
    table, usage, seconds = ngspice(corner, name, circuit(corner, phase, presets | reference_presets, top, behavioural) + lines,
                                    stop, saves, step(frequency), options, stop_when=f"v(done) > {corner.vdd / 2:g}")
    runs.append((name, seconds, usage, float(waves.column(table, "time")[-1]), frequency))
    harness = read_harness(corner.folder / "harness.log")
    (corner.folder / "harness.log").rename(corner.folder / f"{name}_harness.log")
    if abs(harness[0]["time_ps"] * 1e-12 - entry) > 0.2e-9:
        raise SystemExit(f"loop: {name} logged its first cycle at {harness[0]['time_ps']} ps, not at the entry")
    return table, harness, runs, restart_interval


def cycle_table(path, errors, harness):
    path.write_text("cycle error_ps fine integrator state lock\n" + "".join(
        f"{record['cycle']} {error * 1e12:.3f} {record['fine']} {record['integrator']} {record['state']} {record['lock']}\n"
        for error, record in zip(errors, harness)))


def transistor_run(corner, channel, reference, runs, gains):
    """Every analog block on transistors at N = 31, entered in lock with TRANSISTOR_LEAD of error."""
    kick = tank_kick(channel["presets"])
    writes = preload(31, channel["coarse"], channel["fine"], core_codes(corner)["current_code"], gains)
    table, harness, own, restart_interval = closed_loop(
        corner, "transistors", ROOT / "ip" / "livlo.spice", False, channel["presets"] | kick, writes, TRANSISTOR_LEAD,
        TRANSISTOR_CYCLES, channel["target"], reference, TRANSISTOR_OPTIONS, turn_cycles=TURN_CYCLES,
        saves=["v(xtop.pre_clk)", *(f"i(v{supply})" for supply in SUPPLIES)])
    runs += own

    # The divider fit serves the settling runs even when this run is refused.
    t = waves.column(table, "time")
    dco = dco_edges(table)
    entry = harness[0]["time_ps"] * 1e-12
    result = {"divider": lock.divider_fit(t, waves.column(table, "v(xtop.div_p)"), waves.column(table, "v(xtop.div_n)"),
                                          dco, corner.vdd, entry - 0.5e-9), "restart_interval": restart_interval}
    try:
        times, errors, divider = phase_record(corner, table, harness)
        cycle_table(corner.results / "transistors_cycles.txt", errors, harness)
        check_states(harness)
        if abs(errors[0] - TRANSISTOR_LEAD) > ENTRY_TOLERANCE:
            raise SystemExit(f"loop: the transistor run entered at {errors[0] * 1e12:.1f} ps, "
                             f"not {TRANSISTOR_LEAD * 1e12:.0f} ps")
        try:
            crossing, turn, overshoot = lock.entry_response(errors)
        except ValueError as error:
            raise SystemExit(f"loop: the transistor run is refused: {error}")
    except SystemExit as refusal:
        return result | {"refused": str(refusal)}

    count_errors, counts = lock.count_errors_between(divider, dco, times[0] - 0.5e-9, times[-1] - REFERENCE_PERIOD / 2, 31)
    supply_mw = {supply: lock.supply_power_mw(t, waves.column(table, f"i(v{supply})"), corner.vdd, times[0], times[-1])
                 for supply in SUPPLIES}
    integrators = [record["integrator"] for record in harness]
    return result | {"refused": None, "errors": errors, "crossing": crossing, "turn": turn, "overshoot": overshoot,
                     "count_errors": count_errors, "counts": counts, "supply_mw": supply_mw,
                     "sign_errors": lock.sign_errors(errors, integrators, SIGN_THRESHOLD), "cycles": len(errors)}


def settling_run(corner, channel, divider, channel_n, reference, runs, gains, name=None, lead=START_ERROR):
    """Behavioural tank and dividers fitted at this corner, run until a 32-cycle hold follows lock."""
    name = name or f"settling_{channel_n}"
    fine = round(channel["fine"])
    dco_period = 1 / channel["target"]
    fitted = dict(divider)
    # The behavioural counter's own delay is the transistor divider's delay less the adc's 1 ps and
    # the part of the bridge ramp below half the supply, taken modulo the DCO period.
    ramp = divider["edge"] / 0.6 * (corner.vdd / 2 - divider["low"]) / (divider["high"] - divider["low"])
    fitted["delay"] = (divider["delay"] - 1e-12 - ramp) % dco_period + 1e-12

    # The resonator's own integration error comes on top of the fitted band map, so one run at the
    # channel's codes sets its frequency offset.
    top = settling_top(corner, channel, fitted, channel_n)
    start = {"xtop.xdco.x": 1.0, "xtop.xdco.y": 0.0}
    lines = circuit(corner, 0.0, start, top, True) + static_codes(corner, channel["coarse"], fine, core_codes(corner))
    table, usage, seconds = ngspice(corner, f"{name}_fit", lines, 12e-9, ["v(xtop.tank_p)", "v(xtop.tank_n)"],
                                    step(channel["target"]))
    runs.append((f"{name}_fit", seconds, usage, 12e-9, channel["target"]))
    wanted = channel["frequency_16"] - channel["unit"] * (fine - 16)
    correction = wanted - dco_frequency(table, 4e-9)[0]
    top = settling_top(corner, channel, fitted, channel_n, correction)

    writes = preload(channel_n, channel["coarse"], channel["fine"], core_codes(corner)["current_code"], gains)
    table, harness, own, restart_interval = closed_loop(
        corner, name, top, True, start, writes, lead, SETTLING_CYCLES, channel["target"], reference,
        done_cycles=HOLD_CYCLES + 4)
    runs += own
    try:
        times, errors, divider_edges = phase_record(corner, table, harness)
        cycle_table(corner.results / f"{name}_cycles.txt", errors, harness)
        check_states(harness)
    except SystemExit as refusal:
        raise Refused(str(refusal)) from None
    try:
        figures = lock.settling_figures(errors, [record["state"] for record in harness], [record["lock"] for record in harness],
                                        [record["integrator"] for record in harness], SIGN_THRESHOLD, HOLD_CYCLES)
    except ValueError as error:
        raise Refused(f"loop: the settling run {name} is refused: {error}") from None
    return figures | {"correction": correction, "cycles": len(errors)}


def all_transistor_run(corner, channel, reference, runs, gains):
    """The whole loop on transistors at N = 32 from START_ERROR to a settled hold."""
    kick = tank_kick(channel["presets"])
    writes = preload(32, channel["coarse"], channel["fine"], core_codes(corner)["current_code"], gains)
    table, harness, own, restart_interval = closed_loop(
        corner, "all_transistors", ROOT / "ip" / "livlo.spice", False, channel["presets"] | kick, writes, START_ERROR,
        SETTLING_CYCLES, channel["target"], reference, TRANSISTOR_OPTIONS, done_cycles=HOLD_CYCLES + 4)
    runs += own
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
    return figures | {"count_errors": count_errors, "cycles": len(errors)}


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
    parser.add_argument("--all-transistors", action="store_true",
                        help="the whole loop on transistors at N = 32 from a phase error to a settled hold")
    arguments = parser.parse_args()
    corner = Corner()
    gains = GAINS
    with ThreadPoolExecutor(max_workers=8) as pool:
        try:
            if arguments.all_transistors:
                all_transistors(corner, gains, pool)
            else:
                whole_bench(corner, gains, pool)
        except BaseException:
            stop_children()
            raise


def all_transistors(corner, gains, pool):
    runs, reference_runs = [], []
    reference = pool.submit(reference_state, corner.within("reference"), reference_runs)
    channel = characterise(corner.within("characterise_32"), 32, COARSE_GUESS.get(corner.name, COARSE_GUESS_OTHER) + 13, runs, pool)
    channel = settle(corner.within("settle"), channel, runs)
    runs += reference_runs
    result = all_transistor_run(corner.within("all_transistors"), channel, reference.result(), runs, gains)
    print("run all_transistors: every analog block on transistors and the logic in d_cosim, N = 32")
    print_runs(runs)
    figures_out({"hold_pp_ps": result["hold_pp"] * 1e12, "start_error_ps": result["start_error"] * 1e12,
                 "mean_error_ps": result["mean_error"] * 1e12, "cycles_to_lock": result["cycles_to_lock"],
                 "sign_errors": result["sign_errors"], "count_errors": result["count_errors"],
                 "cycles": result["cycles"], "cpu_s": resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime})


def stop_on_failure(job):
    """A run that failed ends the others at once rather than after they finish; a refusal is not a failure."""
    error = job.exception()
    if error is not None and not isinstance(error, Refused):
        print(f"loop: stopping every run: {error}", file=sys.stderr)
        stop_children()


def channel_and_power(corner, guess, runs, pool):
    channel = characterise(corner.within("characterise_32"), 32, guess, runs, pool)
    return channel, logic_power(corner)


def whole_bench(corner, gains, pool):
    """Runs go at the same time where one does not need another's result, and their records join in a fixed order."""
    runs = {name: [] for name in ("characterise_31", "characterise_32", "reference", "transistors", 32, 31)}

    reference = pool.submit(reference_state, corner.within("reference"), runs["reference"])
    channels = {31: characterise(corner.within("characterise_31"), 31, COARSE_GUESS.get(corner.name, COARSE_GUESS_OTHER),
                                 runs["characterise_31"], pool)}
    step_guess = round((CHANNELS[32] - CHANNELS[31]) / channels[31]["band_step"])
    settled = settle(corner.within("settle"), channels[31], runs["transistors"])
    # Channel 32 and the logic's power wait on nothing the transistor run needs, so they go beside it.
    beside = pool.submit(channel_and_power, corner, channels[31]["coarse"] + step_guess, runs["characterise_32"], pool)
    beside.add_done_callback(stop_on_failure)
    transistors = transistor_run(corner.within("transistors"), settled, reference.result(), runs["transistors"], gains)
    channels[32], logic_mw = beside.result()
    (corner.results / "loop_fit.json").write_text(json.dumps({"channels": channels, "divider": transistors["divider"]},
                                                             indent=1))

    settling_jobs = {n: pool.submit(settling_run, corner.within(f"settling_{n}"), channels[n], transistors["divider"], n,
                                    reference.result(), runs[n], gains) for n in (32, 31)}
    for job in settling_jobs.values():
        job.add_done_callback(stop_on_failure)
    refusals = [transistors["refused"]] if transistors["refused"] else []
    settling = {}
    for n, job in settling_jobs.items():
        try:
            settling[n] = job.result()
        except Refused as refusal:
            refusals.append(str(refusal))
    runs = [run for name in ("characterise_31", "characterise_32", "reference", "transistors", 32, 31) for run in runs[name]]

    print("run transistors: every analog block on transistors, the logic in d_cosim, N = 31, entered in lock")
    print("run settling_32, settling_31: behavioural tank and dividers fitted at this corner, reference buffer and "
          "detector on transistors, the logic in d_cosim")
    print("hold_pp_ps, start_error_ps, mean_error_ps and cycles_to_lock come from the settling runs; count_errors, "
          "sign_errors and power_mw from the transistor run; power_logic_estimate_mw is the synthesised logic's estimate")
    print_runs(runs)
    divider = transistors["divider"]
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
        "channel_31_settled_fine": settled["fine"],
        "kp_acquire": gains["acquire"][0], "ki_acquire_sixteenths": gains["acquire"][1],
        "kp_track": gains["track"][0], "ki_track_sixteenths": gains["track"][1],
    }
    if not transistors["refused"]:
        analog_mw = sum(transistors["supply_mw"].values())
        figures |= {
            "count_errors": transistors["count_errors"],
            "sign_errors": transistors["sign_errors"],
            "transistor_start_error_ps": transistors["errors"][0] * 1e12,
            "transistor_crossing_cycle": transistors["crossing"],
            "transistor_overshoot_ps": transistors["overshoot"] * 1e12,
            "transistor_cycles": transistors["cycles"],
            "power_mw": analog_mw + logic_mw,
            "power_analog_mw": analog_mw,
            "power_logic_estimate_mw": logic_mw,
            **{f"power_{supply}_mw": value for supply, value in transistors["supply_mw"].items()},
        }
    for n, run in settling.items():
        figures |= {f"settling_{n}_hold_pp_ps": run["hold_pp"] * 1e12, f"settling_{n}_mean_error_ps": run["mean_error"] * 1e12,
                    f"settling_{n}_start_error_ps": run["start_error"] * 1e12, f"settling_{n}_cycles_to_lock": run["cycles_to_lock"],
                    f"settling_{n}_hold_start": run["hold_start"], f"settling_{n}_sign_errors": run["sign_errors"],
                    f"settling_{n}_cycles": run["cycles"]}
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
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures_out(figures | {"cpu_s": usage.ru_utime + usage.ru_stime})
    # A refused run simulated without error, so the bench ends normally and the rows that need its
    # figures fail as not measured.
    for refusal in refusals:
        print(f"refused: {refusal}")


if __name__ == "__main__":
    main()
