import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "bench" / "swallow_counter.sp"
CASE = ROOT / "tests" / "cases" / "stress_kicked_node.sp"
FIRST = "* stress over the listed nodes"
AFTER = "* top-case figures"


def gathering_lines():
    """The swallow counter bench's own stress lines, from its label to the next step's."""
    lines = BENCH.read_text().splitlines()
    labels = [line.strip() for line in lines]
    assert labels.count(FIRST) == 1 and labels.count(AFTER) == 1
    start, end = labels.index(FIRST), labels.index(AFTER)
    assert start < end
    return lines[start:end]


def stress(folder, nodes):
    deck = CASE.read_text().splitlines()
    control_end = deck.index(".endc")
    listed = [f"set stress_nodes = ( {' '.join(nodes)} )"]
    deck[control_end:control_end] = listed + gathering_lines()
    (folder / "deck.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-500:]
    values = re.findall(r"(?m)^stress_v\s*=\s*(\S+)\s*$", done.stdout)
    assert len(values) <= 1
    places = re.search(r"stress above vss at (\S+), below vdd at (\S+)", done.stdout)
    if not values:
        assert places is None
        return None, None, None
    return float(values[0]), places.group(1), places.group(2)


def test_inner_node_is_found(tmp_path):
    # the pin alone: 1.2 V less its 0.3 V trough
    assert stress(tmp_path, ["pin"])[0] == pytest.approx(0.9, abs=1e-3)
    value, high, low = stress(tmp_path, ["pin", "x1.inner"])
    assert value == pytest.approx(1.6, abs=1e-3)
    assert high == "x1.inner"


@pytest.mark.parametrize("nodes", [["pin", "x1.inner"], ["x1.inner", "pin"]])
def test_highest_peak_in_either_order(tmp_path, nodes):
    value, high, low = stress(tmp_path, nodes)
    assert value == pytest.approx(1.6, abs=1e-3)
    assert (high, low) == ("x1.inner", "pin")


@pytest.mark.parametrize("nodes", [["x1.inner", "x1.dip"], ["x1.dip", "x1.inner"]])
def test_dip_below_vss_counts_from_vdd(tmp_path, nodes):
    value, high, low = stress(tmp_path, nodes)
    assert value == pytest.approx(1.65, abs=1e-3)
    assert (high, low) == ("x1.inner", "x1.dip")


@pytest.mark.parametrize("nodes", [[], ["x1.inner", "x1.nowhere"]])
def test_missing_nodes_give_no_figure(tmp_path, nodes):
    assert stress(tmp_path, nodes) == (None, None, None)
