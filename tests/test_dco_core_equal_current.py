import json
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
STEP = ROOT / "bench" / "dco_core_classb_step.inc"
EQUAL = ROOT / "bench" / "dco_core_equal_current.inc"

LISTS = ["code", "amplitude", "current", "share", "frequency", "ct", "gate", "trough"]
FIGURES = ["classb_code_low", "classb_code_high", "classb_code_equal", "amplitude_classb_v", "idd_classb_ma",
           "share_classb", "f_classb_ghz", "ct_classb_v", "gate_classb_v", "trough_classb_v"]


def table(**missing):
    """The Class-B figures a code, with -1 for a window that was not measured."""
    codes = json.loads((CASES / "dco_core_classb_codes.json").read_text())
    for name, code in missing.items():
        codes[name][code] = -1
    return codes


def run(folder, current_c, entry, codes, step_file=STEP, equal_file=EQUAL):
    """Class-B search from code entry against a table, then the equal-current reading, as the core bench runs them."""
    lines = ["dco_core equal-current harness", "r1 a 0 1k", "v1 a 0 1", ".control"]
    lines += [f"let {name}_list = vector(20)*0 - 1" for name in LISTS]
    for name, values in codes.items():
        lines += [f"let table_{name} = vector({len(values)})"]
        lines += [f"let table_{name}[{code}] = {value!r}" for code, value in enumerate(values)]

    # Class-C window
    lines += ["let final_step = 0", "let code_list[0] = 10", f"let current_list[0] = {current_c!r}",
              "let amplitude_list[0] = 0.76", "let share_list[0] = 0.41", "let frequency_list[0] = 4.82e9"]

    # Class-B windows
    lines += ["let step = 0", "let phase = 2", "let classb_count = 0", "let classb_last = 0", f"let code_now = {entry}",
              "while phase < 3", "let step = step + 1", "let code_list[$&step] = code_now"]
    lines += [f"let {name}_list[$&step] = table_{name}[code_now]" for name in LISTS if name != "code"]
    lines += [f".include {step_file}", "let code_now = code_next", "end"]

    lines += [f".include {equal_file}", "print step " + " ".join(FIGURES), "quit 0", ".endc", ".end"]
    deck = folder / "harness.sp"
    deck.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    return done, figures


# Class-B read at 3.02 mA, between codes 10 and 11 of the table
READING = {"classb_code_equal": 10.2, "idd_classb_ma": 3.02, "amplitude_classb_v": 0.502, "share_classb": 0.4996,
           "f_classb_ghz": 4.7204, "ct_classb_v": 0.3704, "gate_classb_v": 0.3724, "trough_classb_v": 0.0302}


@pytest.mark.parametrize("entry, bracket", [(9, (10, 11)), (12, (11, 10))])
def test_search_from_either_side_reads_between_the_bracketing_codes(tmp_path, entry, bracket):
    done, figures = run(tmp_path, 3.02e-3, entry, table())
    assert done.returncode == 0, done.stdout + done.stderr
    assert figures["step"] == 3
    assert (figures["classb_code_low"], figures["classb_code_high"]) == bracket
    for name, value in READING.items():
        assert figures[name] == pytest.approx(value, abs=1e-6), name


def test_current_at_a_code_reads_that_code(tmp_path):
    done, figures = run(tmp_path, 3.4e-3, 12, table())
    assert done.returncode == 0, done.stdout + done.stderr
    assert figures["classb_code_equal"] == pytest.approx(14, abs=1e-6)
    assert figures["amplitude_classb_v"] == pytest.approx(0.54, abs=1e-6)


@pytest.mark.parametrize("current_c, entry, missing", [
    (3.02e-3, 9, {"current": 11}),
    (3.02e-3, 12, {"amplitude": 10}),
    (3.02e-3, 9, {"share": 10}),
    (3.02e-3, 9, {"frequency": 11}),
    (3.02e-3, 15, {}),
    (5.5e-3, 29, {}),
    (1.5e-3, 1, {}),
])
def test_missing_or_unbracketed_fails(tmp_path, current_c, entry, missing):
    done, figures = run(tmp_path, current_c, entry, table(**missing))
    assert done.returncode != 0
    assert "dco_core:" in done.stdout
    assert "classb_code_equal" not in figures
