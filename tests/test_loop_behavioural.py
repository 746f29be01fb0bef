import subprocess
from pathlib import Path

import numpy as np
import pytest

from analysis.edges import crossings, differential_crossings
from analysis.lock import divider_rising
from analysis.waves import read_wrdata

BEHAVIOURAL = Path(__file__).resolve().parents[1] / "bench" / "behavioural"
FINE = " ".join(f"fine{line}" for line in range(63, -1, -1))
COARSE = " ".join(f"coarse{bit}" for bit in range(5, -1, -1))


def simulate(folder, coarse, fine, n=32, stop=30e-9, skew=50e-12):
    lines = ["behavioural tank and divider", f'.include "{BEHAVIOURAL / "dco.spice"}"',
             f'.include "{BEHAVIOURAL / "dividers.spice"}"', "vdd vdd 0 1.2",
             *(f"vcoarse{bit} coarse{bit} 0 {1.2 * ((coarse >> bit) & 1)}" for bit in range(6)),
             *(f"vfine{line} fine{line} 0 {1.2 if line < fine else 0}" for line in range(64)),
             f"xdco tank_p tank_n {COARSE} {FINE} vdd 0 dco_behavioural f_bottom=4.5e9 band_step=12e6 "
             "fine_unit=0.4e6 amplitude=0.7",
             f"xdivider tank_p tank_n div_p div_n vdd 0 divider_behavioural n={n} high_cycles={round(0.57 * n)} "
             f"delay=40p skew={skew:g} high=1.1 low=0.02 edge=30p",
             ".ic v(xdco.x)=1 v(xdco.y)=0",
             ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=15",
             f"tran 2p {stop:g} 0 2p", "wrdata out.txt v(tank_p) v(tank_n) v(div_p) v(div_n)", "quit", ".endc", ".end"]
    (folder / "deck.cir").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-500:]
    return read_wrdata(folder / "out.txt")


def frequency(table):
    rising = differential_crossings(table["time"], table["v(tank_p)"], table["v(tank_n)"], "rise")
    rising = rising[rising > 5e-9]
    return (rising.size - 1) / (rising[-1] - rising[0])


def test_fine_code_lowers_the_frequency(tmp_path):
    low = frequency(simulate(tmp_path, 20, 16, stop=15e-9))
    high = frequency(simulate(tmp_path, 20, 48, stop=15e-9))
    # 32 units of 0.4 MHz, within the resonator's own integration error
    assert low - high == pytest.approx(12.8e6, rel=0.05)
    assert low == pytest.approx(4.5e9 + 20 * 12e6 - 16 * 0.4e6, rel=0.005)


def test_divider_counts_and_duty(tmp_path):
    table = simulate(tmp_path, 20, 32, n=31)
    dco = differential_crossings(table["time"], table["v(tank_p)"], table["v(tank_n)"], "rise")
    divider = divider_rising(table["time"], table["v(div_p)"], 1.1)
    periods = np.diff(divider)
    np.testing.assert_allclose(periods, 31 * np.median(np.diff(dco)), rtol=2e-3)
    falling = crossings(table["time"], table["v(div_p)"], 0.55, "fall")
    falling = falling[falling > divider[0]]
    assert (falling[0] - divider[0]) / periods[0] == pytest.approx(18 / 31, abs=0.005)
    assert table["v(div_p)"].max() == pytest.approx(1.1, abs=1e-3)


@pytest.mark.parametrize("skew", [-1.9e-12, 20e-12, -20e-12])
def test_divider_skew_is_signed(tmp_path, skew):
    table = simulate(tmp_path, 20, 32, n=8, stop=8e-9, skew=skew)
    rising = divider_rising(table["time"], table["v(div_p)"], 1.1)
    falling = crossings(table["time"], table["v(div_n)"], 0.55, "fall")
    measured = [falling[np.abs(falling - edge).argmin()] - edge for edge in rising]
    assert np.median(measured) == pytest.approx(skew, abs=1e-12)
