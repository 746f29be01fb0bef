from pathlib import Path

import numpy as np
import pytest

from analysis.waves import column, read_wrdata

CASES = Path(__file__).parent / "cases"


def test_good_file():
    waves = read_wrdata(CASES / "wrdata_good.txt")
    assert list(waves) == ["time", "v(xdut.tank_p)", "v(xdut.tank_n)", "i(vdd)"]
    np.testing.assert_array_equal(waves["time"], [0, 1e-12, 2e-12, 3.5e-12, 5e-12])
    np.testing.assert_array_equal(waves["v(xdut.tank_p)"], [1.2, 1.25, 1.3, 1.25, 1.2])
    np.testing.assert_array_equal(waves["v(xdut.tank_n)"], [1.2, 1.15, 1.1, 1.15, 1.2])
    np.testing.assert_array_equal(waves["i(vdd)"], [-4e-3, -4.1e-3, -4.2e-3, -4.3e-3, -4.4e-3])


def test_column():
    waves = read_wrdata(CASES / "wrdata_good.txt")
    assert column(waves, "v(xdut.tank_n)")[2] == 1.1
    with pytest.raises(ValueError, match=r"v\(xdut\.tank\).*there are: time, v\(xdut\.tank_p\)"):
        column(waves, "v(xdut.tank)")


@pytest.mark.parametrize("name, message", [
    ("wrdata_missing.txt", "cannot read wrdata file .No such file"),
    ("wrdata_empty.txt", "empty wrdata file"),
    ("wrdata_header_only.txt", "no data rows"),
    ("wrdata_no_header.txt", "no header line"),
    ("wrdata_no_time.txt", r"first column is 'v\(xdut\.vb\)', expected time"),
    ("wrdata_multiscale.txt", "repeated vector name"),
    ("wrdata_truncated.txt", "line 5: 2 fields, header has 4"),
    ("wrdata_narrow.txt", "line 2: 3 fields, header has 4"),
    ("wrdata_text.txt", "line 4: not a number"),
    ("wrdata_nan.txt", "line 3: non-finite value"),
    ("wrdata_time_repeat.txt", "line 4: time does not increase"),
])
def test_bad_file(name, message):
    with pytest.raises(ValueError, match=message):
        read_wrdata(CASES / name)
