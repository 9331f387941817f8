from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.table import read_table

CASES = Path(__file__).parent / "cases"


def write(tmp_path, text):
    path = tmp_path / "data.txt"
    path.write_text(text)
    return path


def test_reads_ac_columns():
    table = read_table(CASES / "ac_lowpass.txt", names=["frequency", "hr", "hi"])
    assert list(table) == ["frequency", "hr", "hi"]
    assert len(table["frequency"]) == 7
    assert table["frequency"][0] == 1e5
    assert table["hi"][4] == -3.0


def test_missing_column():
    with pytest.raises(MeasureError, match="missing"):
        read_table(CASES / "ac_lowpass.txt", names=["frequency", "v(out)"])


def test_repeated_time_point():
    path = CASES / "tran_repeat.txt"
    with pytest.raises(MeasureError, match="increasing"):
        read_table(path)
    table = read_table(path, allow_repeats=True)
    assert np.array_equal(table["time"], [0, 1e-9, 2e-9, 3e-9])
    assert np.array_equal(table["v(outp)"], [0.0, 0.5, 0.8, 0.9])


@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    "time v(out)\n",
    "time v(out)\n0 1\n",
    "time v(out)\n0 1\n1e-9\n",
    "time v(out)\n0 1\n1e-9 2 3\n",
    "time v(out)\n0 1\n1e-9 abc\n",
    "time v(out)\n0 1\n1e-9 nan\n",
    "time v(out)\n0 1\n1e-9 inf\n",
    "time v(out)\n0 1\n2e-9 1\n1e-9 1\n",
    "0 1\n1 2\n2 3\n",
    "time v(out) v(out)\n0 1 1\n1 2 2\n",
])
def test_garbled_file(tmp_path, text):
    with pytest.raises(MeasureError):
        read_table(write(tmp_path, text), allow_repeats=True)


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "absent.txt")
