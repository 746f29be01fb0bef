#!/usr/bin/env python3
"""Reference spur from the detector and the fine bank dithering at the reference rate."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

import dco_bands  # noqa: E402
from analysis import edges, spur, waves  # noqa: E402
from runner import pwl  # noqa: E402

REFERENCE_HZ = 150e6
PERIOD = 1 / REFERENCE_HZ
CARRIER_HZ = 32 * REFERENCE_HZ
STEP = 1 / CARRIER_HZ / 50

# lock-like codes: the band in the middle of the range, the fine code dithering from 32 to 33
COARSE = 32
FINE = 32
GAIN_CODES = (28, 36)
SETTLE_STOP = 16e-9
SETTLE_READ = 10e-9

# edges, in the time of the clock source
START = 1e-9
SETTLE_PERIODS = 3
MEASURE_PERIODS = 2
CLOCK_TO_LINE = 150e-12
DIVIDER_SKEW = 10e-12
EDGE = 30e-12
LINE_EDGE = 50e-12

# supply grid and pad
SUPPLY_OHMS = 2.0
RETURN_OHMS = 0.5
SOURCE_OHMS = 5.0


def clock_source(corner, periods):
    points = [(0.0, 0.0)]
    for cycle in range(periods):
        rise = START + cycle * PERIOD
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, corner.vdd),
                   (rise + PERIOD / 2 - EDGE / 2, corner.vdd), (rise + PERIOD / 2 + EDGE / 2, 0.0)]
    return pwl(points)


def divider_source(corner, periods, inverted, align):
    """Divider edges that lead and lag the clock by turns, as in a bang-bang lock."""
    low, high = (corner.vdd, 0.0) if inverted else (0.0, corner.vdd)
    points = [(0.0, low)]
    for cycle in range(periods):
        rise = START + cycle * PERIOD + align + (DIVIDER_SKEW if cycle % 2 else -DIVIDER_SKEW)
        points += [(rise - EDGE / 2, low), (rise + EDGE / 2, high),
                   (rise + PERIOD / 2 - EDGE / 2, high), (rise + PERIOD / 2 + EDGE / 2, low)]
    return pwl(points)


def line_source(corner, periods):
    """The dithered fine line: high in even reference cycles, low in odd ones."""
    points = [(0.0, corner.vdd)]
    for cycle in range(1, periods):
        edge = START + cycle * PERIOD + CLOCK_TO_LINE
        before, after = (corner.vdd, 0.0) if cycle % 2 else (0.0, corner.vdd)
        points += [(edge, before), (edge + LINE_EDGE, after)]
    return pwl(points)


def detector_lines(corner, periods, align):
    return [
        f"vdd_aux_source vdd_aux_source 0 {corner.vdd:g}", f"rdd_aux vdd_aux_source vdd_aux {SUPPLY_OHMS:g}",
        f"rreturn vss 0 {RETURN_OHMS:g}",

        # reference clock through two kit inverters, as the reference buffer's output
        f"vclock clock_source vss {clock_source(corner, periods)}",
        "xclock_n1 clock_mid clock_source vss vss sg13_lv_nmos w=3u l=0.13u",
        "xclock_p1 clock_mid clock_source vdd_aux vdd_aux sg13_lv_pmos w=6u l=0.13u",
        "xclock_n2 ref_clk clock_mid vss vss sg13_lv_nmos w=10u l=0.13u",
        "xclock_p2 ref_clk clock_mid vdd_aux vdd_aux sg13_lv_pmos w=20u l=0.13u",
        "cref_clk ref_clk vss 30f",

        # divider outputs through the counter's output stage
        f"vdivider divider_source vss {divider_source(corner, periods, False, align)}",
        f"vdivider_b divider_b_source vss {divider_source(corner, periods, True, align)}",
        "xdp_n1 dp_mid divider_source vss vss sg13_lv_nmos w=1u l=0.13u",
        "xdp_p1 dp_mid divider_source vdd_aux vdd_aux sg13_lv_pmos w=2u l=0.13u",
        "xdp_n2 div_p dp_mid vss vss sg13_lv_nmos w=1.5u l=0.13u",
        "xdp_p2 div_p dp_mid vdd_aux vdd_aux sg13_lv_pmos w=3u l=0.13u",
        "xdn_n1 dn_mid divider_b_source vss vss sg13_lv_nmos w=1u l=0.13u",
        "xdn_p1 dn_mid divider_b_source vdd_aux vdd_aux sg13_lv_pmos w=2u l=0.13u",
        "xdn_n2 div_n dn_mid vss vss sg13_lv_nmos w=1.5u l=0.13u",
        "xdn_p2 div_n dn_mid vdd_aux vdd_aux sg13_lv_pmos w=3u l=0.13u",
        "cdiv_p div_p vss 4f", "cdiv_n div_n vss 4f",
        "xbbpd ref_clk div_p div_n early vdd_aux vss bbpd",
        "cearly early vss 5f",
    ]


def leads(corner, table, after):
    """Clock edge less the nearest divider edge, for each clock edge after a time."""
    t = waves.column(table, "time")
    try:
        clock = edges.crossings(t, waves.column(table, "v(ref_clk)"), corner.vdd / 2, "rise")
        divider = edges.crossings(t, waves.column(table, "v(div_p)"), corner.vdd / 2, "rise")
    except ValueError as error:
        raise SystemExit(f"spur: {error}")
    return [edge - divider[np.abs(divider - edge).argmin()] for edge in clock[clock > after]]


def alignment(corner):
    """Source lead of the divider that centres its edges on ref_clk, from a run of the drivers and detector."""
    periods = 5
    table = dco_bands.simulate(corner, "spur_align", detector_lines(corner, periods, 0.0), periods * PERIOD + START,
                               ["v(ref_clk)", "v(div_p)"], step=STEP)
    measured = leads(corner, table, START + PERIOD / 2)
    if len(measured) != 4:
        raise SystemExit(f"spur: {len(measured)} clock edges in the alignment run, 4 wanted")
    return float(np.mean(measured))


def disturbance_lines(corner, amplitude, common, align):
    periods = SETTLE_PERIODS + MEASURE_PERIODS + 1
    fine_ports = " ".join(f"fine{line}" for line in range(63, -1, -1))
    half = amplitude / 2
    lines = [
        f"vdd_dco_source vdd_dco_source 0 {corner.vdd:g}", f"rdd_dco vdd_dco_source vdd_dco {SUPPLY_OHMS:g}",

        # tank held at the carrier with the measured swing, on the chip's ground
        f"vtank_p tank_source_p vss sin({common:.4g} {half:.4g} {CARRIER_HZ:g} 0 0 0)",
        f"vtank_n tank_source_n vss sin({common:.4g} {half:.4g} {CARRIER_HZ:g} 0 0 180)",
        f"rtank_p tank_source_p tank_p {SOURCE_OHMS:g}", f"rtank_n tank_source_n tank_n {SOURCE_OHMS:g}",
        f"xfine tank_p tank_n {fine_ports} vdd_dco vss fine_bank",
        *detector_lines(corner, periods, align),

        # fine code: lines below the dithered one high, above it low
        f"vline line_source vss {line_source(corner, periods)}",
        f"rline line_source fine{FINE} 200",
    ]
    for line in range(64):
        if line != FINE:
            lines.append(f"vfine{line} fine{line} vss {corner.vdd if line < FINE else 0:g}")
    return lines, periods


def main():
    corner = dco_bands.Corner()

    # DCO gain, transistors, at the lock-like codes
    # Both gain runs start from the same state, so its settling drops out of their difference.
    _, state = dco_bands.settle_run(corner, COARSE, FINE, 0, SETTLE_STOP, SETTLE_READ)
    units = {0: state, 1: state}
    low, high, align = dco_bands.side_by_side(
        [lambda fine=fine: dco_bands.tank_run(corner, COARSE, fine, 0, state, units) for fine in GAIN_CODES]
        + [lambda: alignment(corner)])
    gain_hz = (low[0] - high[0]) / (GAIN_CODES[1] - GAIN_CODES[0])
    amplitude = (low[1] + high[1]) / 2
    common = (low[2] + high[2]) / 2
    if not gain_hz > 0:
        raise SystemExit(f"spur: the fine code does not lower the frequency ({gain_hz:.4g} Hz a unit)")

    # disturbance
    lines, periods = disturbance_lines(corner, amplitude, common, align)
    saves = ["v(tank_p)", "v(tank_n)", "i(vtank_p)", "i(vtank_n)", "v(early)", "v(ref_clk)", "v(div_p)"]
    table = dco_bands.simulate(corner, "spur_disturbance", lines, periods * PERIOD + START, saves, step=STEP)
    t = waves.column(table, "time")
    start = START + SETTLE_PERIODS * PERIOD + CLOCK_TO_LINE / 2
    cycles = MEASURE_PERIODS * 32
    try:
        capacitance = sum(spur.cycle_capacitance(t, waves.column(table, f"v(tank_{side})"),
                                                 -waves.column(table, f"i(vtank_{side})"), CARRIER_HZ, start, cycles)
                          for side in ("p", "n"))
    except ValueError as error:
        raise SystemExit(f"spur: {error}")

    # unit from the dither itself, away from the edges
    by_period = capacitance.reshape(MEASURE_PERIODS, 32)[:, 4:28].mean(axis=1)
    # The first measured period is an odd cycle of the line source, so its line is low.
    unit_capacitance = float(by_period[1::2].mean() - by_period[0::2].mean())

    # early must follow the alternating divider edges
    measured = leads(corner, table, START + SETTLE_PERIODS * PERIOD - PERIOD / 4)
    early = waves.column(table, "v(early)")
    samples = [float(np.interp(START + cycle * PERIOD + PERIOD * 0.9, t, early)) > corner.vdd / 2
               for cycle in range(SETTLE_PERIODS, periods - 1)]
    toggles = sum(first != second for first, second in zip(samples, samples[1:]))
    if toggles != len(samples) - 1:
        raise SystemExit(f"spur: early toggled {toggles} times in {len(samples)} cycles, so the detector was not "
                         f"dithering as in lock (divider leads {min(measured) * 1e12:.1f} to {max(measured) * 1e12:.1f} ps)")

    try:
        deviation = spur.deviation(capacitance, unit_capacitance, gain_hz)
        levels = spur.fm_spurs(deviation, CARRIER_HZ, REFERENCE_HZ)
    except ValueError as error:
        raise SystemExit(f"spur: {error}")
    harmonics = {multiple: level for multiple, level in levels.items() if multiple >= 1}
    worst = max(harmonics, key=harmonics.get)

    figures = {
        "ref_spur_dbc": harmonics[worst],
        "ref_spur_harmonic": worst,
        "ref_spur_first_dbc": harmonics[1],
        "dither_tone_dbc": levels[0.5],
        "dco_gain_mhz": gain_hz / 1e6,
        "unit_capacitance_ff": unit_capacitance * 1e15,
        "dco_ghz": low[0] / 1e9,
        "tank_amplitude_v": amplitude,
        "early_toggles": toggles,
        "divider_lead_max_ps": max(measured) * 1e12,
        "divider_lead_min_ps": min(measured) * 1e12,
        "deviation_pp_mhz": float(deviation.max() - deviation.min()) / 1e6,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {corner.seconds:.1f}")


if __name__ == "__main__":
    main()
