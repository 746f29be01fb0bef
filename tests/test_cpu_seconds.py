import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

from cpu_seconds import cpu_seconds  # noqa: E402

CASES = Path(__file__).parent / "cases"


def test_one_analysis():
    assert cpu_seconds((CASES / "ngspice_log_one.txt").read_text()) == pytest.approx(5.6705)


def test_analyses_add_up():
    assert cpu_seconds((CASES / "ngspice_log_two.txt").read_text()) == pytest.approx(42.5)


@pytest.mark.parametrize("name", ["ngspice_log_garbled.txt", "ngspice_log_none.txt"])
def test_bad_log_fails(name):
    with pytest.raises(ValueError):
        cpu_seconds((CASES / name).read_text())


def test_missing_log_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "bench" / "cpu_seconds.py")],
                          env=os.environ | {"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert done.returncode != 0 and "cpu_s" not in done.stdout
