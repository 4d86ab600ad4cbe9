# ---------------------------------------------------------------------------
# test_prbs_count.py  Received bits counted by prbs_check in Icarus
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import prbs_count  # noqa: E402
from aldep import pattern  # noqa: E402


def test_bytes_put_q0_in_bit_0():
    bits = np.zeros(16, dtype=np.uint8)
    bits[0] = bits[9] = bits[15] = 1
    assert prbs_count.byte_lines(bits) == "01\n82\n"


@pytest.mark.parametrize("prbs15", [False, True])
def test_rtl_counts_known_answers_in_both_orders(prbs15, tmp_path):
    bits = pattern.device_pattern(512, 0, prbs15)
    assert prbs_count.rtl_counts(bits, prbs15, 4, tmp_path) == (0, 0, 240)
    even, odd = bits.copy(), bits.copy()
    even[300] ^= 1
    odd[301] ^= 1
    assert prbs_count.rtl_counts(even, prbs15, 4, tmp_path) == (3, 0, 240)
    assert prbs_count.rtl_counts(odd, prbs15, 4, tmp_path) == (0, 3, 240)


@pytest.mark.parametrize("prbs15", [False, True])
def test_rtl_counts_equal_the_rule_on_noise(prbs15, tmp_path):
    bits = np.random.default_rng(5).integers(0, 2, 800).astype(np.uint8)
    bits[1::2] = 0
    assert prbs_count.rtl_counts(bits, prbs15, 5, tmp_path) == pattern.slicer_counts(bits, prbs15, 5)


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(prbs_count.shutil, "which", lambda name: None)
    with pytest.raises(prbs_count.CountFailure):
        prbs_count.rtl_counts(pattern.device_pattern(64, 0, False), False, 4, tmp_path)


def test_bad_input_fails(tmp_path):
    bits = pattern.device_pattern(64, 0, False)
    with pytest.raises(prbs_count.CountFailure):
        prbs_count.rtl_counts(bits[:60], False, 4, tmp_path)
    with pytest.raises(prbs_count.CountFailure):
        prbs_count.rtl_counts(bits, False, 8, tmp_path)
    with pytest.raises(ValueError):
        prbs_count.rtl_counts(np.full(64, 3), False, 4, tmp_path)


def test_garbled_bench_output_fails():
    good = "bytes_read = 8\nbytes_counted = 4\ncount_even = 0\ncount_odd = 1\n"
    assert prbs_count.read_figures(good)["count_odd"] == 1
    for text in (good.replace("count_odd = 1", "count_odd = x"), good + "count_even = 2\n", ""):
        with pytest.raises(prbs_count.CountFailure):
            prbs_count.read_figures(text)
