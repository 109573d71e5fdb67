from pathlib import Path

import numpy as np
import pytest

from artful import measure, waves

# Written by ngspice 45 in batch mode from an RC deck (10 k, 2 pF, 1 Meg load through the
# zero-volt probe vb, 0 to 1 V input ramp from 10 to 15 ns) with wr_singlescale and wr_vecnames.
SAMPLE = Path(__file__).parent / "cases" / "rc_wrdata.txt"


def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


GOOD = " time v(a) I(VB)\n 0.0 1.0 2.0\n 1.0e-9 1.5 2.5\n 3.0e-9 -1.0 4.0\n"


# ngspice sample

def test_sample_columns():
    data = waves.read(SAMPLE)
    assert list(data) == ["time", "v(in)", "v(out)", "i(vb)"]
    assert all(column.shape == (65,) for column in data.values())
    assert data["time"][0] == 0.0
    assert data["time"][-1] == pytest.approx(40e-9, rel=1e-9)
    assert np.diff(data["time"]).min() < 0.1 * np.diff(data["time"]).max()


def test_sample_values():
    data = waves.read(SAMPLE, ["V(IN)", "v(Out)", "i(vb)"])
    np.testing.assert_allclose(measure.rising_edges(data["time"], data["v(in)"], 0.5), [12.5e-9], atol=1e-15)
    np.testing.assert_allclose(data["i(vb)"] * 1e6, data["v(out)"], rtol=1e-7, atol=1e-12)
    assert data["v(in)"][-1] == 1.0
    assert np.all(np.diff(data["v(out)"]) >= 0)
    assert 0.7 < data["v(out)"][-1] < 0.8


# Parsing

def test_read_all(tmp_path):
    data = waves.read(write(tmp_path, GOOD))
    assert list(data) == ["time", "v(a)", "i(vb)"]
    np.testing.assert_array_equal(data["time"], [0.0, 1e-9, 3e-9])
    np.testing.assert_array_equal(data["v(a)"], [1.0, 1.5, -1.0])
    np.testing.assert_array_equal(data["i(vb)"], [2.0, 2.5, 4.0])


def test_read_selected_names(tmp_path):
    data = waves.read(write(tmp_path, GOOD), ["i(vb)", "V(A)"])
    assert list(data) == ["time", "i(vb)", "v(a)"]
    np.testing.assert_array_equal(data["i(vb)"], [2.0, 2.5, 4.0])


def test_blank_lines_ignored(tmp_path):
    data = waves.read(write(tmp_path, "\n" + GOOD + "\n\n"))
    assert data["time"].size == 3


# Faults

@pytest.mark.parametrize("text, words", [
    ("", "empty"),
    ("\n  \n", "empty"),
    (" v(a) time\n 1 0\n 2 1\n", "time"),
    (" 0.0 1.0\n 1.0 2.0\n", "time"),
    (" time v(a)\n", "no data"),
    (" time v(a) v(a)\n 0 1 1\n 1 2 2\n", "repeated"),
    (" time v(a) i(vb)\n 0 1 2\n 1e-9 1.5\n 2e-9 1 2\n", ":3:"),
    (" time v(a) i(vb)\n 0 1 2\n 1e-9 1.5 2 3\n", ":3:"),
    (" time v(a) i(vb)\n 0 1 2\n 1e-9 1.5 abc\n", "abc"),
    (" time v(a) i(vb)\n 0 1 2\n 1e-9 nan 2\n", "nan"),
    (" time v(a)\n 0 1\n 1e-9 2\n 1e-9 3\n", "increase"),
    (" time v(a)\n 0 1\n 2e-9 2\n 1e-9 3\n", "increase"),
])
def test_bad_files(tmp_path, text, words):
    with pytest.raises(ValueError, match=words):
        waves.read(write(tmp_path, text))


def test_missing_file(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        waves.read(tmp_path / "absent.txt")


def test_absent_name(tmp_path):
    with pytest.raises(ValueError, match=r"v\(b\)"):
        waves.read(write(tmp_path, GOOD), ["v(a)", "v(b)"])
