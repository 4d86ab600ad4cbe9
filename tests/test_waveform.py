# ---------------------------------------------------------------------------
# test_waveform.py   wrdata reading, sampling and crossings
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from aldep.waveform import crossings, read_wrdata, sample

HEADER = " time            v(dq_rx)        i(vdd)          \n"
ROWS = (
    " 0.00000000e+00  7.00000000e-01 -1.00000000e-03 \n"
    " 1.00000000e-12  6.50000000e-01 -1.50000000e-03 \n"
    " 3.00000000e-12  4.50000000e-01 -2.00000000e-03 \n"
)


def write(tmp_path, text):
    path = tmp_path / "out.txt"
    path.write_text(text)
    return path


# reading


def test_reads_columns_by_header_name(tmp_path):
    t, columns = read_wrdata(write(tmp_path, HEADER + ROWS))
    assert t.tolist() == [0.0, 1e-12, 3e-12]
    assert list(columns) == ["v(dq_rx)", "i(vdd)"]
    assert columns["v(dq_rx)"].tolist() == [0.7, 0.65, 0.45]
    assert columns["i(vdd)"].tolist() == [-1e-3, -1.5e-3, -2e-3]


@pytest.mark.parametrize(
    "text",
    [
        "",
        "\n \n",
        HEADER,
        ROWS,
        " v(dq_rx)  time\n 0.7 0\n 0.6 1e-12\n",
        " time v(a) v(a)\n 0 1 2\n 1e-12 1 2\n",
        HEADER + ROWS + " 4.00000000e-12  4.00000000e-01\n",
        HEADER + ROWS + " 4.00000000e-12  4.00000000e-01 -1e-3 0\n",
        HEADER + ROWS.replace("6.50000000e-01", "6.5000000Oe-01"),
        HEADER + ROWS.replace("6.50000000e-01", "nan"),
        HEADER + ROWS.replace("3.00000000e-12", "1.00000000e-12"),
        HEADER + ROWS.replace("3.00000000e-12", "0.50000000e-12"),
    ],
)
def test_garbled_file_raises(tmp_path, text):
    with pytest.raises(ValueError):
        read_wrdata(write(tmp_path, text))


def test_missing_file_raises(tmp_path):
    with pytest.raises(ValueError):
        read_wrdata(tmp_path / "absent.txt")


# sampling


def test_sample_interpolates():
    t = np.array([0.0, 1e-12, 3e-12])
    v = np.array([0.7, 0.65, 0.45])
    assert sample(t, v, [0.5e-12, 2e-12, 3e-12]) == pytest.approx([0.675, 0.55, 0.45], abs=1e-15)


@pytest.mark.parametrize("times", [[-1e-15], [0, 3.001e-12], [np.nan]])
def test_sample_outside_raises(times):
    with pytest.raises(ValueError):
        sample([0.0, 1e-12, 3e-12], [0.7, 0.65, 0.45], times)


def test_sample_refuses_mismatched_lengths():
    with pytest.raises(ValueError):
        sample([0.0, 1e-12, 3e-12], [0.7, 0.65], [1e-12])


# crossings


TRIANGLE_T = np.array([0.0, 10.0, 20.0, 30.0, 40.0]) * 1e-12
TRIANGLE_V = np.array([0.0, 0.4, 0.0, 0.8, 0.2])


def test_rising_crossings():
    assert crossings(TRIANGLE_T, TRIANGLE_V, 0.3, "rise") == pytest.approx([7.5e-12, 23.75e-12], abs=1e-18)


def test_falling_crossings():
    assert crossings(TRIANGLE_T, TRIANGLE_V, 0.3, "fall") == pytest.approx([12.5e-12, 115e-12 / 3], abs=1e-18)


def test_touching_the_level_counts_once_each_way():
    assert crossings(TRIANGLE_T, TRIANGLE_V, 0.4, "rise") == pytest.approx([10e-12, 25e-12], abs=1e-18)
    assert crossings(TRIANGLE_T, TRIANGLE_V, 0.4, "fall") == pytest.approx([10e-12, 110e-12 / 3], abs=1e-18)


def test_no_crossing_is_empty():
    assert crossings(TRIANGLE_T, TRIANGLE_V, 0.9, "rise").size == 0


@pytest.mark.parametrize("direction", ["up", "both", None])
def test_bad_direction_raises(direction):
    with pytest.raises(ValueError):
        crossings(TRIANGLE_T, TRIANGLE_V, 0.3, direction)


def test_crossings_refuse_unsorted_time():
    with pytest.raises(ValueError):
        crossings(TRIANGLE_T[::-1], TRIANGLE_V, 0.3, "rise")
