#!/usr/bin/env python3
"""Coarse band map, overlap and range of the DCO at one corner, in Class-C and Class-B."""

import json
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

import runner  # noqa: E402
from analysis import bands, waves  # noqa: E402

# bias codes: 102.4 x 1.5625 uA x (13 + 12) = 4.0 mA of top current, offset code 4 (one above the
# logic's reset value of 3) and the reset target
CURRENT_CODE = 12
OFFSET_CODE = 4
TARGET_CODE = 5

STEP = 4e-12
CHANNEL_HZ = 4.80e9

# The two end bands of each mode run from a kick, and their state at the end presets every run of the
# map, which then needs only a few nanoseconds.
KICK = 0.5e-3
SETTLE_STOP = 24e-9
SETTLE_READ = 18e-9
STOP = 4e-9
SETTLED = 1e-9
PARALLEL = 2

# preset nodes
ISLAND = ["tank_p", "tank_n", "xcore.gate_p", "xcore.gate_n", "xfine.varactor_p", "xfine.varactor_n",
          *(f"xcore.xbit{bit}_0.switch_{side}" for bit in range(6) for side in "pn")]
HELD = ["ct", "xcore.vb", "xcore.gate_bias", "top_bias", "shift_bias", "xfine.gate_bias"]

# The fine bank's bias and rails, the top mirror's gate and the coupled nodes still drift at the end of a
# kick run (the top of the range still rose 13 MHz from 14 to 29 ns at fast), so each is moved to its DC
# level: the gates to the core's gate bias, the coarse units to vss, the rest to their operating point
# before the kick.
AT_START = ["top_bias", "shift_bias", "xfine.gate_bias"]
ANCHORS = {"xcore.gate_p": "xcore.gate_bias", "xcore.gate_n": "xcore.gate_bias",
           **{f"xcore.xbit{bit}_0.switch_{side}": 0.0 for bit in range(6) for side in "pn"}}
COIL = {"coil_p": "v(xcoil.coil_p)", "coil_n": "v(xcoil.coil_n)", "lp": "@l.xcoil.lp[i]", "ln": "@l.xcoil.ln[i]"}

# Direct runs at the bottoms of bands 31 and 15 check the two carries into bits that were
# themselves measured (31 to 32 and 15 to 16).
CHECKS = [(31, 63), (15, 63)]
MODES = {"classc": 0, "classb": 1}

TANK_LOADS = [
    "ctank_p tank_p 0 10f", "ctank_n tank_n 0 10f",
    "xpre_p tank_p 0 cap_cmim w=3.6u l=3.6u", "xpre_n tank_n 0 cap_cmim w=3.6u l=3.6u",
    "xlo_p tank_p 0 cap_cmim w=4.4u l=4.4u", "xlo_n tank_n 0 cap_cmim w=4.4u l=4.4u",
    "xpeak_p tank_p 0 cap_cmim w=2.5u l=2.5u", "xpeak_n tank_n 0 cap_cmim w=2.5u l=2.5u",
]


class Corner(runner.Corner):
    def __init__(self):
        super().__init__("dco_bands")
        self.seconds = 0.0
        self.lock = threading.Lock()

    def add(self, seconds):
        with self.lock:
            self.seconds += seconds


def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width - 1, -1, -1)]


def levels(corner, name, value, width):
    return [f"v{name}{width - 1 - index} {name}{width - 1 - index} 0 {corner.vdd * level:g}"
            for index, level in enumerate(bits(value, width))]


def tank_lines(corner, coarse, fine, mode_b):
    """Core, coil, fine bank, bias block and the tank's AC-coupled loads, with the codes held."""
    coarse_ports = " ".join(f"coarse{bit}" for bit in range(5, -1, -1))
    fine_ports = " ".join(f"fine{line}" for line in range(63, -1, -1))
    lines = [
        f"vdd_dco vdd_dco 0 {corner.vdd:g}", f"vdd_aux vdd_aux 0 {corner.vdd:g}",
        "xcoil tank_p tank_n ct coil",
        f"xcore tank_p tank_n ct top_bias shift_bias mode_b {coarse_ports} vdd_dco 0 dco_core",
        f"xfine tank_p tank_n {fine_ports} vdd_dco 0 fine_bank",
        *TANK_LOADS,
        "xbias current_code4 current_code3 current_code2 current_code1 current_code0 offset_code2 offset_code1 offset_code0 "
        "target2 target1 target0 top_bias shift_bias cml_bias buf_bias pk_high pk_alive vdd_aux 0 bias",
        "ctop_bias top_bias 0 5f", "cshift_bias shift_bias 0 5f", "ccml_bias cml_bias 0 5f", "cbuf_bias buf_bias 0 5f",
        *levels(corner, "current_code", CURRENT_CODE, 5), *levels(corner, "offset_code", OFFSET_CODE, 3),
        *levels(corner, "target", TARGET_CODE, 3),
        f"vmode mode_b 0 {corner.vdd * mode_b:g}",
    ]
    lines += levels(corner, "coarse", coarse, 6)
    lines += [f"vfine{line} fine{line} 0 {corner.vdd if line < fine else 0:g}" for line in range(64)]
    return lines


def kick_lines():
    # A differential charge kick starts the tank without forcing its common mode at the operating point.
    return [f"ikick tank_n tank_p pulse(0 {KICK:g} 10p 10p 10p 100p)"]


def preset_lines(coarse, state, units):
    """Initial conditions for every preset node, each coarse unit taking the values of its own bit state."""
    lines = [f".ic v({name})={value:.6g}" for name, value in state.items() if ".xbit" not in name]
    for bit in range(6):
        for unit in range(1 << bit):
            for side in "pn":
                value = units[(coarse >> bit) & 1][f"xcore.xbit{bit}_0.switch_{side}"]
                lines.append(f".ic v(xcore.xbit{bit}_{unit}.switch_{side})={value:.6g}")
    return lines


def simulate(corner, name, lines, stop, saves, step=STEP):
    """One ngspice transient in the corner's folder; returns its saved vectors."""
    models = [f'.include "{corner.header}"', f'.include "{corner.netlist}"']
    table, _, seconds = runner.ngspice(corner, name, models + lines, stop, saves, step)
    corner.add(seconds)
    return table


def side_by_side(jobs):
    """Independent runs, PARALLEL at a time; the first failure stops the rest."""
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        futures = [pool.submit(job) for job in jobs]
        try:
            return [future.result() for future in futures]
        except BaseException:
            runner.stop_children()
            raise


def measure(corner, name, table, start):
    t = waves.column(table, "time")
    p = waves.column(table, "v(tank_p)")
    n = waves.column(table, "v(tank_n)")
    try:
        frequency = bands.tank_frequency(t, p, n, start)
    except ValueError as error:
        raise SystemExit(f"{name}: {error}")
    after = t >= start
    amplitude = float((p - n)[after].max() - (p - n)[after].min()) / 2
    common = float(((p + n) / 2)[after].mean())
    print(f"{name}: {frequency / 1e9:.5f} GHz, {amplitude:.3f} V, common mode {common:.3f} V", file=sys.stderr)
    return frequency, amplitude, common


def settle_run(corner, coarse, fine, mode_b, stop=SETTLE_STOP, read=SETTLE_READ):
    """Frequency, amplitude and common mode of a run from a kick, and the tank state at its end."""
    name = f"settle_{'b' if mode_b else 'c'}_{coarse}_{fine}"
    nodes = HELD + ISLAND
    saves = [f"v({node})" for node in nodes] + list(COIL.values())
    table = simulate(corner, name, tank_lines(corner, coarse, fine, mode_b) + kick_lines(), stop, saves)
    figures = measure(corner, name, table, read)
    try:
        voltages = {node: waves.column(table, f"v({node})") for node in nodes}
        start = {node: float(voltages[node][0]) for node in AT_START}
        rails = {"xfine.varactor_p": start["xfine.gate_bias"], "xfine.varactor_n": start["xfine.gate_bias"]}
        state, current, resistance = bands.tank_state(
            waves.column(table, "time"), voltages, {key: waves.column(table, vector) for key, vector in COIL.items()},
            read, ISLAND, ANCHORS | start | rails)
    except ValueError as error:
        raise SystemExit(f"{name}: {error}")
    print(f"{name}: coil current {current * 1e3:.2f} mA at its peaks, arm {resistance:.3f} ohm", file=sys.stderr)
    return figures, state


def tank_run(corner, coarse, fine, mode_b, state, units):
    """Frequency, amplitude and common mode of a run started at amplitude from a preset state."""
    name = f"tank_{'b' if mode_b else 'c'}_{coarse}_{fine}"
    lines = tank_lines(corner, coarse, fine, mode_b) + preset_lines(coarse, state, units)
    table = simulate(corner, name, lines, STOP, ["v(tank_p)", "v(tank_n)"])
    return measure(corner, name, table, SETTLED)


def channel_band(top, bottom):
    """The band whose middle lies nearest the channel, among those that hold it, else the nearest band."""
    holding = [code for code in range(len(top)) if bottom[code] <= CHANNEL_HZ <= top[code]]
    return min(holding or range(len(top)), key=lambda code: abs((top[code] + bottom[code]) / 2 - CHANNEL_HZ))


def mode_figures(corner, mode, mode_b):
    # Band k is the k-th band down from the top. If the coarse code raises the frequency, band k is code 63 - k.
    ends = dict(zip((0, 63), side_by_side([lambda code=code: settle_run(corner, code, 0, mode_b) for code in (0, 63)])))
    code_of = (lambda band: band) if ends[0][0][0] > ends[63][0][0] else (lambda band: 63 - band)  # noqa: E731
    print(f"dco_bands: {mode}: band k is coarse code {code_of(0)} {'+' if code_of(1) > code_of(0) else '-'} k", file=sys.stderr)
    top_state, bottom_state = ends[code_of(0)][1], ends[code_of(63)][1]
    # a coarse unit whose bit is set takes its switch nodes from the run at code 63, where every bit is set
    units = {1: ends[63][1], 0: ends[0][1]}

    def preset_run(band, fine):
        try:
            state = bands.blend(top_state, bottom_state, band / 63)
        except ValueError as error:
            raise SystemExit(f"dco_bands: {mode}: {error}")
        return tank_run(corner, code_of(band), fine, mode_b, state, units)[0]

    # The ends run again from their own state, so that every figure of the map comes from the same kind of run.
    wanted = [(0, 0)] + [(1 << bit, 0) for bit in range(6)] + [(0, 63), (63, 0), (63, 63)] + CHECKS
    runs = dict(zip(wanted, side_by_side([lambda band=band: preset_run(*band) for band in wanted])))

    zero = runs[(0, 0)]
    bit_runs = [runs[(1 << bit, 0)] for bit in range(6)]
    fine_zero = runs[(0, 63)]
    fine_full = (runs[(63, 0)], runs[(63, 63)])
    direct = {band: runs[band] for band in CHECKS}
    try:
        top, bottom, errors = bands.band_map(zero, bit_runs, fine_zero, fine_full, direct)
        overlap, pair = bands.least_overlap(top, bottom)
    except ValueError as error:
        raise SystemExit(f"dco_bands: {mode}: {error}")
    channel = channel_band(top, bottom)
    record = {"corner": corner.name, "mode": mode, "zero": zero, "bits": bit_runs, "fine_zero": fine_zero, "fine_full": list(fine_full),
              "direct": {f"{coarse},{fine}": value for (coarse, fine), value in direct.items()},
              "top": list(top), "bottom": list(bottom), "pair": pair, "overlap_pct": overlap}
    (corner.folder / f"bands_{mode}.json").write_text(json.dumps(record, indent=1) + "\n")
    return {
        f"overlap_{mode}_pct": overlap,
        f"worst_pair_{mode}": pair,
        f"f_low_{mode}_ghz": bottom[63] / 1e9,
        f"f_high_{mode}_ghz": top[0] / 1e9,
        f"channel_band_{mode}": channel,
        f"fine_unit_{mode}_mhz": (top[channel] - bottom[channel]) / 63 / 1e6,
        f"band_step_{mode}_mhz": (top[min(channel, 62)] - top[min(channel, 62) + 1]) / 1e6,
        f"carry_error_{mode}_mhz": max(abs(errors[code]) for code in CHECKS) / 1e6,
        f"sum_error_{mode}_mhz": abs(errors[(63, 0)]) / 1e6,
    }


def main():
    corner = Corner()
    figures = {}
    for mode, mode_b in MODES.items():
        figures |= mode_figures(corner, mode, mode_b)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {corner.seconds:.1f}")


if __name__ == "__main__":
    main()
