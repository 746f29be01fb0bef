import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import loop  # noqa: E402
from analysis import lock  # noqa: E402

TARGET = 4.65e9
UNIT = 0.49e6


def entry_units(offset_units, cycles=31):
    """Fine units off the channel, measured on an edge train offset_units away from the target."""
    frequency = TARGET + offset_units * UNIT
    edges = 2e-9 + np.arange(cycles * 2 + 1) / frequency
    return lock.entry_frequency_error(edges, edges[0], edges[-1], TARGET, UNIT)


@pytest.mark.parametrize("offset", [0.0, 1.9, -1.9, 0.49, -0.21])
def test_an_entry_within_two_units_runs(offset):
    units = entry_units(offset)
    assert units == pytest.approx(offset, abs=0.02)
    loop.check_entry_frequency(units)


# the old tank-only preset entered 14.8 units off at slow and 6.6 at fast
@pytest.mark.parametrize("offset", [2.1, -2.1, 6.6, 14.8, -10.5])
def test_an_entry_off_the_channel_is_refused(offset):
    with pytest.raises(SystemExit, match="fine units off the channel"):
        loop.check_entry_frequency(entry_units(offset))


def test_an_unmeasured_entry_is_refused():
    with pytest.raises(SystemExit):
        loop.check_entry_frequency(float("nan"))


def test_the_refusal_reads_the_sign_of_a_slow_entry():
    assert entry_units(-3.0) < -2.9
    assert entry_units(3.0) > 2.9
