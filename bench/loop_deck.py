"""Decks, the logic's preload and the ngspice runs of the loop bench."""

import functools
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

import sys  # noqa: E402

sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

import runner  # noqa: E402
from runner import child, stop_children  # noqa: E402,F401

REFERENCE_HZ = 150e6
REFERENCE_PERIOD = 1 / REFERENCE_HZ
SUPPLIES = ["vdd_dco", "vdd_div", "vdd_lo", "vdd_aux"]


def bus(name, width):
    return [f"{name}{bit}" for bit in range(width - 1, -1, -1)]


LOGIC_INPUTS = ["ref_clk", "early", "amp_high", "amp_alive", *bus("count", 12)]
LOGIC_OUTPUTS = [*bus("fine", 64), *bus("coarse", 6), *bus("current_code", 5), *bus("offset_code", 3), *bus("target", 3),
                 "mode_b", *bus("p", 5), *bus("s", 3), "restart", "count_enable", "count_clear", "lock", "done"]
TOP_PORTS = ["ref_in", "lo_p", "lo_n", "ref_clk", "early", "amp_high", "amp_alive", *bus("count", 12), *bus("fine", 64),
             *bus("coarse", 6), *bus("current_code", 5), *bus("offset_code", 3), *bus("target", 3), "mode_b", *bus("p", 5),
             *bus("s", 3), "restart", "count_enable", "count_clear", *SUPPLIES, "vss"]


Corner = functools.partial(runner.Corner, "loop")


def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width - 1, -1, -1)]


def thermometer(code):
    return [1 if line < code else 0 for line in range(63, -1, -1)]


# register words

def ctrl_word(channel_n):
    if channel_n not in (31, 32):
        raise SystemExit(f"loop: no channel with N = {channel_n}")
    return (0, 0x0001 | (4 if channel_n == 31 else 0))


def test_writes(coarse, integrator, mode_b=0, current_code=31):
    """TEST words: codes, integrator in sixteenths, then entry into ACQUIRE."""
    sixteenths = round(integrator * 16)
    if not 0 <= sixteenths <= 1008 or not 0 <= coarse <= 63 or not 0 <= current_code <= 31:
        raise SystemExit(f"loop: preset out of range (coarse {coarse}, integrator {integrator}, current_code {current_code})")
    codes = (mode_b << 11) | (current_code << 6) | coarse
    return [(8, codes), (8, (1 << 14) | sixteenths), (8, (2 << 14) | 5)]


def preload(channel_n, coarse, integrator, current_code, mode_b=0):
    """Every write of a run's preload, the entry last. The gain words keep their reset values."""
    return [ctrl_word(channel_n)] + test_writes(coarse, integrator, mode_b, current_code)


def compile_logic(folder, writes, restart_release, first_edge, done_cycles=0, turn_cycles=0, track_cycles=0,
                  acquire_cycles=0, late=(0.0, [])):
    """The harness with its writes; late is a time and the writes made then, on the preload clock."""
    late_time, late_writes = late
    if late_writes and not restart_release < late_time < first_edge + REFERENCE_PERIOD / 2 - 0.1e-9:
        raise SystemExit(f"loop: late writes at {late_time:g} s fall outside the wait for the entry")
    if not 0 <= acquire_cycles < 1024:
        raise SystemExit(f"loop: {acquire_cycles} ACQUIRE cycles do not fit GEAR_CYCLES")
    task = lambda name, words: [f"task automatic {name};",  # noqa: E731
                                *(f"  write_register(4'd{address}, 16'h{data:04x});" for address, data in words),
                                "endtask"]
    lines = [f"localparam integer RestartRelease = {round(restart_release * 1e12)};",
             f"localparam integer FirstEdge = {round(first_edge * 1e12)};",
             f"localparam integer DoneCycles = {done_cycles};",
             f"localparam integer TurnCycles = {turn_cycles};",
             f"localparam integer TrackCycles = {track_cycles};",
             f"localparam integer AcquireCycles = {acquire_cycles};",
             f"localparam integer LateTime = {round(late_time * 1e12) if late_writes else 0};",
             *task("writes", writes), *task("late_writes", late_writes)]
    (folder / "loop_writes.svh").write_text("\n".join(lines) + "\n")
    sources = [str(ROOT / "bench" / "loop_harness.sv"), *sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))]
    done = subprocess.run(["iverilog", "-g2012", "-o", "loop.vvp", "-I", ".", *sources], cwd=folder,
                          capture_output=True, text=True)
    if done.returncode:
        raise SystemExit(f"loop: the logic did not compile: {done.stderr[-600:]}")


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


# decks

def static_codes(corner, coarse, fine, codes, mode_b=0):
    """DC sources on the logic's outputs, for runs without the logic."""
    levels = dict(zip(bus("fine", 64), thermometer(fine)))
    levels |= dict(zip(bus("coarse", 6), bits(coarse, 6))) | dict(zip(bus("current_code", 5), bits(codes["current_code"], 5)))
    levels |= dict(zip(bus("offset_code", 3), bits(codes["offset_code"], 3))) | dict(zip(bus("target", 3), bits(codes["target"], 3)))
    levels |= {"mode_b": mode_b, "restart": 0, "count_enable": 0, "count_clear": 0}
    levels |= dict(zip(bus("p", 5), bits(16, 5))) | dict(zip(bus("s", 3), bits(0, 3)))
    return [f"vcode_{name} {name} 0 {corner.vdd * level:g}" for name, level in levels.items()]


def statements(path):
    """The netlist's statements, each with its continuation lines joined, in order."""
    joined = []
    for line in Path(path).read_text().split("\n"):
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def tank_top(corner):
    """The analog top less the counters, the reference buffer and the detector, for the band map."""
    kept = [line for line in statements(ROOT / "ip" / "livlo.spice")
            if line.split()[:1] not in (["xswallow"], ["xband"], ["xref"], ["xbbpd"])]
    path = corner.folder / "tank_top.spice"
    path.write_text("\n".join(kept))
    return path


# The behavioural tank takes the place of the tank's instances and the behavioural divider that
# of the dividers'. The band counter goes too, since the behavioural divider gives no pre_clk.
TANK_INSTANCES = ("xcoil", "xcore", "xfine")
DIVIDER_INSTANCES = ("xprescaler", "xswallow", "xband")

# The bias block, the peak detector and the LO buffer keep their instance lines, and so their
# wiring, but run as stand-ins: on transistors they made a settling run about 3.7 times slower.
STANDINS = {"bias": "bias_standin", "peak_detector": "peak_detector_standin", "lo_buffer": "lo_buffer_standin"}


def settling_top(corner, channel, divider, channel_n, correction=0.0, source=None):
    """The analog top with the tank and dividers swapped for behavioural ones fitted at this corner."""
    source = Path(source or ROOT / "ip" / "livlo.spice")
    coarse = " ".join(bus("coarse", 6))
    fine = " ".join(bus("fine", 64))
    bottom = channel["frequency_16"] + channel["unit"] * 16 - channel["band_step"] * channel["coarse"] + correction
    high_cycles = min(channel_n - 1, max(1, round(divider["duty"] * channel_n)))
    dco = (f"xdco tank_p tank_n {coarse} {fine} vdd_dco vss dco_behavioural f_bottom={bottom:.9g} "
           f"band_step={channel['band_step']:.6g} fine_unit={channel['unit']:.6g} amplitude={channel['amplitude']:.4g}")
    counter = (f"xdivider tank_p tank_n div_p div_n vdd_div vss divider_behavioural n={channel_n} "
               f"high_cycles={high_cycles} delay={divider['delay']:.4g} skew={divider['skew']:.4g} "
               f"high={divider['high']:.4g} low={divider['low']:.4g} edge={divider['edge'] / 0.6:.4g}")
    lines, found = [], set()
    for line in statements(source):
        name = line.split()[0].lower() if line.split() else ""
        if name in TANK_INSTANCES + DIVIDER_INSTANCES:
            found.add(name)
            if name == TANK_INSTANCES[0]:
                lines.append(dco)
            elif name == DIVIDER_INSTANCES[0]:
                lines.append(counter)
            continue
        fields = line.split("$")[0].split()
        if name.startswith("x") and fields[-1].lower() in STANDINS:
            found.add(fields[-1].lower())
            line = " ".join(fields[:-1] + [STANDINS[fields[-1].lower()]])
        lines.append(line)
    missing = set(TANK_INSTANCES + DIVIDER_INSTANCES + tuple(STANDINS)) - found
    if missing:
        raise SystemExit(f"loop: {source} has no instance {', '.join(sorted(missing))} to swap")
    path = corner.folder / f"settling_top_{channel_n}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def reference_source(corner, phase):
    return [f"vreference reference_source 0 sin(0.6 0.4 {REFERENCE_HZ:g} 0 0 {phase:.6f})",
            "rreference reference_source ref_in 50"]


def circuit(corner, reference_phase, presets, top, behavioural=False):
    lines = [f'.include "{corner.header}"', f'.include "{corner.netlist}"']
    if behavioural:
        lines += [f'.include "{ROOT}/bench/behavioural/{name}.spice"' for name in ("dco", "dividers", "standins")]
    lines.append(f'.include "{top}"')
    lines += [f"v{name} {name} 0 {corner.vdd:g}" for name in SUPPLIES]
    lines += reference_source(corner, reference_phase)
    lines += ["rlo_p lo_p 0 2k", "clo_p lo_p 0 150f", "rlo_n lo_n 0 2k", "clo_n lo_n 0 150f"]
    for name in ["early", "amp_high", "amp_alive", *bus("count", 12)]:
        lines.append(f"cload_{name} {name} 0 5f")
    lines.append("xtop " + " ".join("0" if port == "vss" else port for port in TOP_PORTS) + " livlo")
    if presets:
        lines.append(".ic " + " ".join(f"v({node})={value:.6g}" for node, value in presets.items()))
    return lines


def logic_lines(corner, bridge_edge):
    vector = lambda names, prefix="": "[" + " ".join(prefix + name for name in names) + "]"  # noqa: E731
    return [
        f"alogic_in {vector(LOGIC_INPUTS)} {vector(LOGIC_INPUTS, 'd_')} logic_input",
        f".model logic_input adc_bridge in_low={corner.vdd / 2:g} in_high={corner.vdd / 2:g} rise_delay=1p fall_delay=1p",
        f"alogic {vector(LOGIC_INPUTS, 'd_')} {vector(LOGIC_OUTPUTS, 'd_')} logic_model",
        '.model logic_model d_cosim simulation="ivlng" sim_args=["loop.vvp"] delay=50p',
        f"alogic_out {vector(LOGIC_OUTPUTS, 'd_')} {vector(LOGIC_OUTPUTS)} logic_output",
        f".model logic_output dac_bridge out_low=0 out_high={corner.vdd:g} out_undef=0 "
        f"t_rise={bridge_edge:.3g} t_fall={bridge_edge:.3g}",
        "rlock lock 0 1meg", "rdone done 0 1meg",
    ]


def ngspice(corner, name, lines, stop, saves, step, options="", stop_when=None, settings=()):
    """One transient of the loop bench."""
    # KLU halves the run time of these transients; it is never used for .noise. The operating
    # point of the whole top converges only with a shunt on every node: 1 Gohm adds at most 1.3 nA.
    return runner.ngspice(corner, name, lines, stop, saves, step, f"klu rshunt=1e9 {options}".rstrip(), stop_when,
                          settings)
