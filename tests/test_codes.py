# -----------------------------------------------------------------------------
# test_codes.py       Codes from measured levels and edges
# -----------------------------------------------------------------------------
import numpy as np
import pytest

from aldep import codes

UI = 78.125e-12


def test_vref_code_round_trip():
    for code in (0, 1, 31, 46, 63):
        assert codes.vref_code(codes.vref_level(code, 0.7), 0.7) == (code, False)


def test_vref_code_known_answer():
    # 0.82 * 0.7 V lies at (0.82 - 0.60) / 0.30 * 63 = 46.2
    assert codes.vref_code(0.82 * 0.7, 0.7) == (46, False)
    assert codes.vref_level(46, 0.7) == pytest.approx(0.7 * (0.6 + 0.3 * 46 / 63))


def test_vref_code_clips_and_says_so():
    assert codes.vref_code(0.95 * 0.7, 0.7) == (63, True)
    assert codes.vref_code(0.50 * 0.7, 0.7) == (0, True)


def test_vref_code_rejects_garbage():
    with pytest.raises(ValueError):
        codes.vref_code(float("nan"), 0.7)
    with pytest.raises(ValueError):
        codes.vref_code(0.5, 0.0)
    with pytest.raises(ValueError):
        codes.vref_level(64, 0.7)


def test_code_bits_lsb_first():
    assert codes.code_bits(6, 7) == [0, 1, 1, 0, 0, 0, 0]
    assert codes.code_bits(127, 7) == [1] * 7
    with pytest.raises(ValueError):
        codes.code_bits(128, 7)


def test_sampling_shift_sign_and_size():
    edges = np.arange(10) * UI + 100e-12
    assert codes.sampling_shift(edges, UI, 120e-12) == pytest.approx(20e-12)
    assert codes.sampling_shift(edges, UI, 80e-12) == pytest.approx(-20e-12)
    # both phases of the clock count alike, whatever their order
    mixed = np.concatenate([edges[::2], edges[1::2] + 2e-12])
    assert codes.sampling_shift(mixed, UI, 120e-12) == pytest.approx(19e-12, abs=0.01e-12)
    assert codes.sampling_shift(mixed[::-1], UI, 120e-12) == pytest.approx(19e-12, abs=0.01e-12)


def test_sampling_shift_rejects_garbage():
    with pytest.raises(ValueError):
        codes.sampling_shift([], UI, 0.0)
    with pytest.raises(ValueError):
        codes.sampling_shift([1e-12, float("nan")], UI, 0.0)


def test_nearest_code():
    table = 20e-12 + np.arange(128) * 1e-12
    assert codes.nearest_code(table, 50.2e-12) == 30
    assert codes.nearest_code(table[::-1], 50.2e-12) == 127 - 30
    with pytest.raises(ValueError):
        codes.nearest_code(table, 400e-12)
    with pytest.raises(ValueError):
        codes.nearest_code([1.0], 1.0)
