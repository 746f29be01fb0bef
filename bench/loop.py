#!/usr/bin/env python3
"""Closed-loop bench of livlo at one corner."""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from analysis import edges, loop, waves  # noqa: E402

REFERENCE_HZ = 150e6
REFERENCE_PERIOD = 1 / REFERENCE_HZ
CHANNEL_N = 32
TARGET_HZ = CHANNEL_N * REFERENCE_HZ
STEP = 1 / TARGET_HZ / 50
ACQUIRE_CYCLES = 24
RUN_CYCLES = 80
TRANSISTOR_CYCLES = 10
HOLD_CYCLES = 32
START_ERROR = 80e-12
SIGN_THRESHOLD = 5e-12

# Class-C gate bias from the DCO bench, and where its band search starts
VB_CODE = 31
COARSE_GUESS = 36
BAND_STEP_GUESS = 12.8e6
LOCK_WINDOW = (4, 59)
LOOP_STATES = (5, 6)
VB_TOP_SHARE = 0.9198 / 1.2
TAIL_CODE = 4
TARGET_CODE = 5

SUPPLIES = ["vdd_dco", "vdd_div", "vdd_lo", "vdd_aux"]

# tank kick and the bias nodes that a cold operating point gets wrong
KICK = 0.035
PRESETS = {"xtop.xcore.tail": 0.243}


def bus(name, width):
    return [f"{name}{bit}" for bit in range(width - 1, -1, -1)]


LOGIC_INPUTS = ["ref_clk", "early", "amp_high", "amp_alive", *bus("count", 12)]
LOGIC_OUTPUTS = [*bus("fine", 64), *bus("coarse", 6), *bus("vb_code", 5), *bus("tail_code", 3), *bus("target", 3),
                 "mode_b", *bus("p", 5), *bus("s", 3), "restart", "count_enable", "count_clear", "lock"]
TOP_PORTS = ["ref_in", "lo_p", "lo_n", "ref_clk", "early", "amp_high", "amp_alive", *bus("count", 12), *bus("fine", 64),
             *bus("coarse", 6), *bus("vb_code", 5), *bus("tail_code", 3), *bus("target", 3), "mode_b", *bus("p", 5),
             *bus("s", 3), "restart", "count_enable", "count_clear", *SUPPLIES, "vss"]


class Corner:
    def __init__(self):
        self.name = os.environ.get("SIGNOFF_CORNER", "tt")
        self.vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
        self.folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "loop" / self.name))
        self.header = os.environ.get("SIGNOFF_HEADER")
        self.netlist = os.environ.get("SIGNOFF_NETLIST")
        if not self.header or not self.netlist:
            raise SystemExit("loop: SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's models and cells")
        self.folder.mkdir(parents=True, exist_ok=True)


def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width - 1, -1, -1)]


def thermometer(code):
    return [1 if line < code else 0 for line in range(63, -1, -1)]


def static_codes(corner, coarse, fine, mode_b=0):
    """DC sources on the logic's outputs, for runs without the logic."""
    levels = dict(zip(bus("fine", 64), thermometer(fine)))
    levels |= dict(zip(bus("coarse", 6), bits(coarse, 6))) | dict(zip(bus("vb_code", 5), bits(VB_CODE, 5)))
    levels |= dict(zip(bus("tail_code", 3), bits(TAIL_CODE, 3))) | dict(zip(bus("target", 3), bits(TARGET_CODE, 3)))
    levels |= {"mode_b": mode_b, "restart": 0, "count_enable": 0, "count_clear": 0}
    levels |= dict(zip(bus("p", 5), bits(16, 5))) | dict(zip(bus("s", 3), bits(0, 3)))
    return [f"vcode_{name} {name} 0 {corner.vdd * level:g}" for name, level in levels.items()]


def tank_top(corner):
    """The analog top less the counters, the reference buffer and the detector, for the band map."""
    kept, skipping = [], False
    for line in (ROOT / "ip" / "livlo.spice").read_text().split("\n"):
        if line.split()[:1] in (["xswallow"], ["xband"], ["xref"], ["xbbpd"]):
            skipping = True
            continue
        if skipping and line.startswith("+"):
            continue
        skipping = False
        kept.append(line)
    path = corner.folder / "tank_top.spice"
    path.write_text("\n".join(kept))
    return path


def settling_top(corner, channel, correction=0.0):
    """Behavioural tank and dividers fitted at this corner, with the reference buffer and detector on transistors."""
    ports = " ".join(TOP_PORTS)
    coarse = " ".join(bus("coarse", 6))
    fine = " ".join(bus("fine", 64))
    bottom = channel["frequency_low"] + channel["unit"] * 16 - channel["band_step"] * channel["coarse"] + correction
    lines = ["* settling top, written by bench/loop.py", f".subckt livlo {ports}",
             f"xdco tank_p tank_n {coarse} {fine} vdd_dco vss dco_behavioural f_bottom={bottom:.6g} "
             f"band_step={channel['band_step']:.6g} fine_unit={channel['unit']:.6g} amplitude={channel['amplitude']:.4g}",
             f"xdivider tank_p tank_n div_p div_n vdd_div vss divider_behavioural n={CHANNEL_N}",
             "xref ref_in ref_clk vdd_aux vss ref_buffer", "xbbpd ref_clk div_p div_n early vdd_aux vss bbpd",
             "cref_clk ref_clk vss 20f", "cdiv_p div_p vss 5f", "cdiv_n div_n vss 5f",
             "rhigh amp_high vdd_aux 1k", "ralive amp_alive vdd_aux 1k", "rlo_p lo_p vdd_lo 1k", "rlo_n lo_n vdd_lo 1k",
             *(f"rcount{bit} count{bit} vss 1k" for bit in range(12)), ".ends livlo"]
    path = corner.folder / "settling_top.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def circuit(corner, reference_phase, presets, top):
    lines = [f'.include "{corner.header}"', f'.include "{corner.netlist}"']
    if top.name == "settling_top.spice":
        lines += [f'.include "{ROOT}/bench/behavioural/{name}.spice"' for name in ("dco", "dividers")]
    lines.append(f'.include "{top}"')
    lines += [f"v{name} {name} 0 {corner.vdd:g}" for name in SUPPLIES]
    lines += [f"vreference reference_source 0 sin(0.6 0.4 {REFERENCE_HZ:g} 0 0 {reference_phase:.6f})",
              "rreference reference_source ref_in 50"]
    lines += ["rlo_p lo_p 0 2k", "clo_p lo_p 0 150f", "rlo_n lo_n 0 2k", "clo_n lo_n 0 150f"]
    for name in ["early", "amp_high", "amp_alive", *bus("count", 12)]:
        lines.append(f"cload_{name} {name} 0 5f")
    lines.append("xtop " + " ".join("0" if port == "vss" else port for port in TOP_PORTS) + " livlo")
    if presets:
        lines.append(".ic " + " ".join(f"v({node})={value:.6g}" for node, value in presets.items()))
    return lines


def logic_lines(corner):
    vector = lambda names, prefix="": "[" + " ".join(prefix + name for name in names) + "]"  # noqa: E731
    return [
        f"alogic_in {vector(LOGIC_INPUTS)} {vector(LOGIC_INPUTS, 'd_')} logic_input",
        f".model logic_input adc_bridge in_low={corner.vdd / 2:g} in_high={corner.vdd / 2:g} rise_delay=1p fall_delay=1p",
        f"alogic {vector(LOGIC_INPUTS, 'd_')} {vector(LOGIC_OUTPUTS, 'd_')} logic_model",
        '.model logic_model d_cosim simulation="ivlng" sim_args=["loop.vvp"] delay=50p',
        f"alogic_out {vector(LOGIC_OUTPUTS, 'd_')} {vector(LOGIC_OUTPUTS)} logic_output",
        f".model logic_output dac_bridge out_low=0 out_high={corner.vdd:g} out_undef=0 t_rise=50p t_fall=50p",
        "rlock d_lock_analog 0 1meg",
    ]


def ngspice(corner, name, lines, stop, saves):
    deck = corner.folder / f"{name}.cir"
    data = corner.folder / f"{name}.txt"
    control = [".control", "set num_threads=1", "set numdgt=15", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(saves),
               f"tran {STEP:.6g} {stop:.6g} 0 {STEP:.6g}", "rusage totiter traniter tranpoints trantime",
               f"wrdata {data.name} " + " ".join(saves), "quit", ".endc", ".end"]
    # KLU halves the run time of these transients; it is never used for .noise. The operating
    # point of the whole top converges only with a shunt on every node: 1 Gohm adds at most 1.3 nA.
    deck.write_text(f"livlo {name}\n" + "\n".join(lines + [".option klu rshunt=1e9"] + control) + "\n")
    log = corner.folder / f"{name}.log"
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder, stdout=output, stderr=subprocess.STDOUT)
    finished = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines() if re.search(r"^\s*(Error|ERROR|Fatal)|Timestep too small|aborted", line)]
    if done.returncode or bad or not data.exists():
        raise SystemExit(f"loop: ngspice run {name} failed: {(bad or ['exit ' + str(done.returncode)])[0]} (see {log})")
    usage = {key: float(value) for key, value in re.findall(r"(?m)^(Transient timepoints|Transient iterations|Total analysis time)[^=]*=\s*(\S+)", text)}
    seconds = finished.ru_utime + finished.ru_stime - started.ru_utime - started.ru_stime
    return waves.read_wrdata(data), usage, seconds


def dco_frequency(table, start):
    t = waves.column(table, "time")
    difference = waves.column(table, "v(xtop.tank_p)") - waves.column(table, "v(xtop.tank_n)")
    rising = edges.crossings(t[t > start], difference[t > start], 0.0, "rise", hysteresis=0.05)
    if len(rising) < 10:
        raise SystemExit("loop: the DCO did not oscillate in characterisation")
    return (len(rising) - 1) / (rising[-1] - rising[0]), float(difference[t > start].max())


def starting_state(corner, behavioural=False):
    """Nodes preset at the start of a run, and the kick that starts the tank."""
    if behavioural:
        return {}, {"xtop.xdco.x": 1.0, "xtop.xdco.y": 0.0}
    return dict(PRESETS), {"xtop.tank_p": corner.vdd + KICK, "xtop.tank_n": corner.vdd - KICK}


def characterise(corner):
    """Channel band, fine code, fine unit and band step, from the tank with its real loads and codes held."""
    presets, kick = starting_state(corner)
    top = tank_top(corner)
    saves = ["v(xtop.tank_p)", "v(xtop.tank_n)", *(f"v({node})" for node in presets)]

    def measure(coarse, fine, stop=8e-9):
        lines = circuit(corner, 0.0, presets | kick, top) + static_codes(corner, coarse, fine)
        table, usage, seconds = ngspice(corner, f"tank_{coarse}_{fine}", lines, stop, saves)
        frequency, amplitude = dco_frequency(table, stop - 4e-9)
        print(f"characterise: coarse {coarse} fine {fine}: {frequency / 1e9:.5f} GHz, {amplitude:.3f} V, {seconds:.0f} s", file=sys.stderr)
        return frequency, amplitude, table

    def fine_code(coarse):
        low = measure(coarse, 16)[0]
        high = measure(coarse, 48)[0]
        unit = (low - high) / 32
        return 16 + (low - TARGET_HZ) / unit, low, unit

    # Accept a band whose code lies inside the lock window, and take its neighbour where that
    # centres the code better: at 20 % overlap a band step is 50 units, wider than 12 to 52.
    coarse = COARSE_GUESS
    for attempt in range(4):
        fine, low, unit = fine_code(coarse)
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
            coarse, (fine, low, unit) = neighbour, other
    above, amplitude, table = measure(coarse + 1, round(fine), stop=10e-9)
    t = waves.column(table, "time")
    settled = {node: float(waves.column(table, f"v({node})")[t > 8e-9].mean()) for node in presets}
    band_step = above - (low - unit * (round(fine) - 16))
    return {"coarse": coarse, "fine": fine, "frequency_low": low, "unit": unit, "band_step": band_step,
            "amplitude": amplitude, "presets": settled}


def read_harness(path):
    rows = path.read_text().split("\n")
    if not rows or not rows[0].startswith("cycle "):
        raise SystemExit(f"loop: {path} has no header")
    names = rows[0].split()
    records = []
    for row in rows[1:]:
        if row.strip():
            fields = row.split()
            if len(fields) != len(names) or not all(re.fullmatch(r"-?\d+", field) for field in fields):
                raise SystemExit(f"loop: {path} has a garbled line: {row!r}")
            records.append(dict(zip(names, map(int, fields))))
    if not records:
        raise SystemExit(f"loop: {path} has no cycles")
    return records


def test_writes(coarse, integrator, mode_b=0, vb_code=VB_CODE):
    """TEST words: codes, integrator in sixteenths, then entry into ACQUIRE."""
    sixteenths = round(integrator * 16)
    if not 0 <= sixteenths <= 1008 or not 0 <= coarse <= 63 or not 0 <= vb_code <= 31:
        raise SystemExit(f"loop: preset out of range (coarse {coarse}, integrator {integrator}, vb_code {vb_code})")
    codes = (mode_b << 11) | (vb_code << 6) | coarse
    return [(8, codes), (8, (1 << 14) | sixteenths), (8, (2 << 14) | 5)]


def compile_logic(corner, writes):
    (corner.folder / "loop_writes.svh").write_text("".join(f"write_register(4'd{address}, 16'h{data:04x});\n" for address, data in writes))
    sources = [str(ROOT / "bench" / "loop_harness.sv"), *sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))]
    subprocess.run(["iverilog", "-g2012", "-o", "loop.vvp", "-I", ".", *sources], cwd=corner.folder, check=True)


def closed_loop(corner, name, reference_phase, presets, cycles, top):
    lines = circuit(corner, reference_phase, presets, top) + logic_lines(corner)
    saves = ["v(ref_clk)", "v(xtop.div_p)", "v(xtop.tank_p)", "v(xtop.tank_n)", *(f"i(v{supply})" for supply in SUPPLIES)]
    table, usage, seconds = ngspice(corner, name, lines, cycles * REFERENCE_PERIOD, saves)
    harness = read_harness(corner.folder / "harness.log")
    (corner.folder / "harness.log").rename(corner.folder / f"{name}_harness.log")
    return table, harness, usage, seconds


def phase_record(corner, table, harness):
    """Phase error and fine code at each reference edge from the entry on."""
    t = waves.column(table, "time")
    reference = edges.crossings(t, waves.column(table, "v(ref_clk)"), corner.vdd / 2, "rise", hysteresis=0.2 * corner.vdd)
    divider = edges.crossings(t, waves.column(table, "v(xtop.div_p)"), corner.vdd / 2, "rise", hysteresis=0.2 * corner.vdd)
    entered = [record for record in harness if record["entered"] >= 0]
    if not entered:
        raise SystemExit("loop: the logic never entered ACQUIRE through TEST")
    entry_cycle = entered[0]["entered"]
    logged = {record["cycle"]: record for record in harness}
    cycles, times = [], []
    for cycle in sorted(logged):
        if cycle >= entry_cycle:
            nearest = reference[abs(reference - logged[cycle]["time_ps"] * 1e-12).argmin()]
            if abs(nearest - logged[cycle]["time_ps"] * 1e-12) > 0.2e-9:
                raise SystemExit(f"loop: the logic's cycle {cycle} has no reference edge beside it")
            cycles.append(cycle)
            times.append(nearest)
    codes = [logged[cycle]["fine"] for cycle in cycles]
    try:
        errors = loop.phase_errors(times, divider, REFERENCE_PERIOD)
    except ValueError as error:
        # A run entered far from lock can slip past half a period, where no phase error is defined.
        print(f"loop: no phase error for this run: {error}", file=sys.stderr)
        errors = None
    return cycles, times, errors, codes, divider


def loop_figures(corner, table, harness, errors, codes, times, divider, cycles, hold_cycles):
    if len(times) < cycles:
        raise SystemExit(f"loop: only {len(times)} cycles after the entry, {cycles} wanted")
    entry = [record for record in harness if record["entered"] >= 0][0]["entered"]
    for record in harness:
        if entry < record["cycle"] <= entry + cycles and (record["state"] not in LOOP_STATES or record["mode_b"]):
            raise SystemExit(f"loop: the logic left the loop at cycle {record['cycle'] - entry} after the entry "
                             f"(state {record['state']}, mode_b {record['mode_b']}, amp_alive {record['amp_alive']})")
    codes, times = codes[:cycles], times[:cycles]
    t = waves.column(table, "time")
    dco = edges.differential_crossings(t, waves.column(table, "v(xtop.tank_p)"), waves.column(table, "v(xtop.tank_n)"), "rise")
    window = [edge for edge in divider if times[0] - REFERENCE_PERIOD / 2 <= edge <= times[-1] + REFERENCE_PERIOD / 2]
    counts = loop.cycle_counts(window, dco)
    start, stop = times[cycles - hold_cycles], times[-1]
    inside = (t >= start) & (t <= stop)
    supply_mw = {supply: -1e3 * corner.vdd * float(waves.column(table, f"i(v{supply})")[inside].mean()) for supply in SUPPLIES}
    result = {"errors": errors, "codes": codes, "count_errors": loop.count_errors(counts, CHANNEL_N), "supply_mw": supply_mw}
    if errors is not None:
        errors = errors[:cycles]
        result |= {"errors": errors, "hold_pp": loop.peak_to_peak(loop.hold_window(errors, hold_cycles, cycles)),
                   "start_error": abs(errors[0]), "sign_errors": loop.sign_errors(errors, codes, SIGN_THRESHOLD)}
    return result


def settling_run(corner, channel):
    """The settling run: behavioural tank and dividers, from START_ERROR, 80 cycles."""
    presets, kick = starting_state(corner, behavioural=True)

    # The resonator's own integration error (about 0.13 % at 50 steps a period) comes on top of
    # the fitted band map, so one run at the channel's codes sets its frequency offset.
    top = settling_top(corner, channel)
    fine = round(channel["fine"])
    lines = circuit(corner, 0.0, presets | kick, top) + static_codes(corner, channel["coarse"], fine)
    table = ngspice(corner, "settling_fit", lines, 12e-9, ["v(xtop.tank_p)", "v(xtop.tank_n)"])[0]
    wanted = channel["frequency_low"] - channel["unit"] * (fine - 16)
    correction = wanted - dco_frequency(table, 4e-9)[0]
    top = settling_top(corner, channel, correction)
    channel["settling_correction"] = correction
    writes = test_writes(channel["coarse"], channel["fine"])
    compile_logic(corner, writes)

    # Short run up to the entry. Until the entry the DCO runs at the logic's reset codes, so
    # delaying the reference moves the entry along that run's divider edges, which we extend.
    table, harness, usage, seconds = closed_loop(corner, "settling_entry", 0.0, presets | kick, len(writes) + 6, top)
    cycles, times, errors, codes, divider = phase_record(corner, table, harness)
    entry = times[0]
    before = [edge for edge in divider if edge < entry - 50e-12]
    if len(before) < 2:
        raise SystemExit("loop: the divider gave fewer than two edges before the entry")
    period = before[-1] - before[-2]
    lead = START_ERROR * TARGET_HZ * period / CHANNEL_N
    edge = before[-1]
    while edge - lead < entry:
        edge += period
    delay = edge - lead - entry
    phase = -360.0 * delay / REFERENCE_PERIOD % 360.0

    table, harness, usage, seconds = closed_loop(corner, "settling", phase, presets | kick, cycles[0] + RUN_CYCLES + 2, top)
    cycles, times, errors, codes, divider = phase_record(corner, table, harness)
    if errors is None:
        raise SystemExit("loop: the settling run slipped past half a reference period")
    result = loop_figures(corner, table, harness, errors, codes, times, divider, RUN_CYCLES, HOLD_CYCLES)
    return result | {"seconds": seconds, "usage": usage}


def transistor_run(corner, channel):
    """Ten reference cycles with every analog block on transistors, entered at the channel's codes."""
    top = ROOT / "ip" / "livlo.spice"
    presets, kick = starting_state(corner)
    writes = test_writes(channel["coarse"], channel["fine"])
    compile_logic(corner, writes)

    # The logic's outputs are undefined at the operating point and the bridges drive them low, which
    # would start the core in Class-C at vb code 0 with its gates 54 ns from their bias. So the gates
    # and vb start where the logic's reset puts them: Class-B, gates at vdd, vb at its top code.
    reset_state = {"xtop.xcore.gate_p": corner.vdd, "xtop.xcore.gate_n": corner.vdd,
                   "xtop.xcore.gate_bias": corner.vdd, "xtop.vb": VB_TOP_SHARE * corner.vdd}
    table, harness, usage, seconds = closed_loop(corner, "transistors", 0.0, channel["presets"] | reset_state | kick,
                                                 len(writes) + 2 + TRANSISTOR_CYCLES + 1, top)
    cycles, times, errors, codes, divider = phase_record(corner, table, harness)
    result = loop_figures(corner, table, harness, errors, codes, times, divider, TRANSISTOR_CYCLES, TRANSISTOR_CYCLES)
    return result | {"seconds": seconds, "usage": usage}


def device_count(corner):
    """Kit devices of the analog top once every subcircuit is expanded."""
    text = "\n".join(Path(path).read_text() for path in (corner.netlist, ROOT / "ip" / "livlo.spice"))
    text = re.sub(r"\n\+", " ", re.sub(r"(?m)^\*.*$|\$.*$", "", text))
    children, current = {}, None
    for line in text.split("\n"):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            children[current] = []
        elif words[0].lower() == ".ends":
            current = None
        elif current and words[0][0].lower() == "x":
            model = [word for word in words[1:] if "=" not in word][-1].lower()
            children[current].append(model)

    def count(cell):
        total = {}
        for model in children.get(cell, []):
            for kind, number in (count(model) if model in children else {model: 1}).items():
                total[kind] = total.get(kind, 0) + number
        return total

    return count("livlo")


def logic_power(corner):
    done = subprocess.run(["bash", str(ROOT / "scripts" / "logic_power.sh"), corner.name, str(corner.folder / "logic_power")],
                          cwd=ROOT, capture_output=True, text=True)
    found = re.search(r"(?m)^logic_power_mw\s*=\s*(\S+)", done.stdout)
    if done.returncode or not found:
        raise SystemExit(f"loop: the logic's power estimate failed: {(done.stderr or done.stdout)[-400:]}")
    return float(found[1])


def main():
    argparse.ArgumentParser(description=__doc__).parse_args()
    corner = Corner()
    channel = characterise(corner)
    transistors = transistor_run(corner, channel)
    settling = settling_run(corner, channel)
    logic_mw = logic_power(corner)
    analog_mw = sum(transistors["supply_mw"].values())

    print("run settling: behavioural tank and dividers fitted at this corner, reference buffer and detector on transistors")
    print("run transistors: every analog block on transistors, ten cycles from the entry")
    print("the logic runs in d_cosim in both; hold_pp_ps and start_error_ps come from the settling run, the rest from the transistor run")
    figures = {
        "hold_pp_ps": settling["hold_pp"] * 1e12,
        "start_error_ps": settling["start_error"] * 1e12,
        "count_errors": transistors["count_errors"],
        "power_mw": analog_mw + logic_mw,
        "power_analog_mw": analog_mw,
        "power_logic_estimate_mw": logic_mw,
        **{f"power_{supply}_mw": value for supply, value in transistors["supply_mw"].items()},
        "settling_count_errors": settling["count_errors"],
        "settling_sign_errors": settling["sign_errors"],

        "channel_coarse": channel["coarse"],
        "channel_fine": channel["fine"],
        "fine_unit_mhz": channel["unit"] / 1e6,
        "band_step_mhz": channel["band_step"] / 1e6,
        "amplitude_v": channel["amplitude"],
        "vb_code": VB_CODE,
        "settling_cpu_s": settling["seconds"],
        "transistor_cpu_s": transistors["seconds"],
        "transistor_timepoints": transistors["usage"].get("Transient timepoints", 0),
        **{f"devices_{kind}": number for kind, number in sorted(device_count(corner).items())},
    }
    if "sign_errors" in transistors:
        figures |= {"sign_errors": transistors["sign_errors"], "transistor_start_error_ps": transistors["start_error"] * 1e12}
    else:
        print("run transistors: the phase error left the detector's range, so no sign figure is printed")
    for name, run in (("settling", settling), ("transistors", transistors)):
        if run["errors"] is not None:
            (corner.folder / f"{name}_cycles.txt").write_text("cycle_after_entry error_ps fine\n" + "".join(
                f"{index} {error * 1e12:.3f} {code}\n" for index, (error, code) in enumerate(zip(run["errors"], run["codes"]))))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
