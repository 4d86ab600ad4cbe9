# -----------------------------------------------------------------------------
# test_emphasis_bench.py  Measurements of the emphasis bench
# -----------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "emphasis.py"
spec = importlib.util.spec_from_file_location("emphasis_bench", BENCH)
emphasis = importlib.util.module_from_spec(spec)
spec.loader.exec_module(emphasis)

BenchError = emphasis.BenchError
UI = 78.125e-12
T_FIRST = 100e-12
VDDQ = 0.7


# -----------------------------------------------------------------------------
# runs
# -----------------------------------------------------------------------------
def test_settled_edges_and_ends():
    bits = [1, 1, 1, 1, 0, 0, 1, 1, 0, 0, 0, 0, 1, 0]
    assert emphasis.settled_edges(bits, 4, 0) == [4, 12]
    assert emphasis.settled_ends(bits, 4, 0) == [(3, 1), (11, 0)]
    assert emphasis.settled_edges(bits, 4, 5) == [12]


# -----------------------------------------------------------------------------
# tap margins on a pad with known levels
# -----------------------------------------------------------------------------
def synthetic_pad(bits, plateau_dn, low, plateau_up, latency=20e-12, step=0.25e-12):
    """Pad that holds its plateau for one UI after each edge, then settles."""
    time = np.arange(0, T_FIRST + (len(bits) + 2) * UI, step)
    pad = np.full(time.size, VDDQ if bits[0] else low)
    for k in range(1, len(bits)):
        if bits[k] == bits[k - 1]:
            continue
        edge = T_FIRST + k * UI + latency
        first, final = (plateau_dn, low) if bits[k] == 0 else (plateau_up, VDDQ)
        after = time >= edge - 5e-12
        pad[after] = first
        pad[time >= edge + UI] = final
        ramp = (time >= edge - 5e-12) & (time < edge + 5e-12)
        before = low if bits[k] else VDDQ
        pad[ramp] = before + (first - before) * (time[ramp] - edge + 5e-12) / 10e-12
    return time, pad


BITS = [1] * 6 + [0] * 5 + [1] * 5 + [0] * 6 + [1] * 6 + [0, 1] * 3 + [1] * 4


def margins(plateau_dn, low, plateau_up, tap_dn, tap_up):
    time, pad = synthetic_pad(BITS, plateau_dn, low, plateau_up)
    return emphasis.tap_margins(time, pad, np.full(time.size, tap_dn),
                                np.full(time.size, tap_up), BITS, UI, T_FIRST, run=4, skip=0)


def test_margins_limited_by_plateaus():
    dn, up = margins(0.575, 0.450, 0.575, 0.540, 0.660)
    assert dn == pytest.approx(0.035, abs=1e-4)
    assert up == pytest.approx(0.040, abs=1e-4)


def test_margins_limited_by_final_levels():
    dn, up = margins(0.575, 0.450, 0.575, 0.480, 0.640)
    assert dn == pytest.approx(0.030, abs=1e-4)
    assert up == pytest.approx(0.060, abs=1e-4)
    dn, up = margins(0.575, 0.450, 0.575, 0.500, 0.675)
    assert dn == pytest.approx(0.050, abs=1e-4)
    assert up == pytest.approx(0.025, abs=1e-4)


def test_margin_is_negative_past_the_tap():
    dn, _ = margins(0.575, 0.450, 0.600, 0.585, 0.640)
    assert dn == pytest.approx(-0.010, abs=1e-4)


def test_margins_need_both_edges():
    bits = [1] * 6 + [0] * 10
    time, pad = synthetic_pad(bits, 0.575, 0.45, 0.575)
    with pytest.raises(BenchError):
        emphasis.tap_margins(time, pad, np.full(time.size, 0.51), np.full(time.size, 0.64),
                             bits, UI, T_FIRST, run=4, skip=0)


def test_margins_fail_without_pad_edge():
    time = np.arange(0, T_FIRST + 40 * UI, 0.25e-12)
    pad = np.full(time.size, VDDQ)
    with pytest.raises(BenchError):
        emphasis.tap_margins(time, pad, np.full(time.size, 0.51), np.full(time.size, 0.64),
                             BITS, UI, T_FIRST, run=4, skip=0)


# -----------------------------------------------------------------------------
# switch-off
# -----------------------------------------------------------------------------
def ramp(time, start, stop, v0, v1):
    return np.interp(time, [start, stop], [v0, v1])


def test_switch_off_of_down_leg():
    time = np.arange(0, 400e-12, 0.25e-12)
    pad = ramp(time, 100e-12, 140e-12, 0.58, 0.45)        # crosses 0.515 at 120 ps
    gate = ramp(time, 128e-12, 136e-12, 0.7, 0.0)         # half supply at 132 ps
    delays = emphasis.switch_off_times(time, pad, np.full(time.size, 0.515), gate, 0.35, True)
    assert delays == pytest.approx([12e-12], abs=0.1e-12)


def test_switch_off_of_up_leg():
    time = np.arange(0, 400e-12, 0.25e-12)
    pad = ramp(time, 100e-12, 150e-12, 0.575, 0.70)       # crosses 0.6375 at 125 ps
    gate = ramp(time, 140e-12, 150e-12, 0.0, 0.7)         # half supply at 145 ps
    delays = emphasis.switch_off_times(time, pad, np.full(time.size, 0.6375), gate, 0.35, False)
    assert delays == pytest.approx([20e-12], abs=0.1e-12)


def test_switch_off_ignores_a_leg_already_off():
    time = np.arange(0, 400e-12, 0.25e-12)
    pad = ramp(time, 100e-12, 140e-12, 0.58, 0.45)
    gate = np.zeros(time.size)
    with pytest.raises(BenchError):
        emphasis.switch_off_times(time, pad, np.full(time.size, 0.515), gate, 0.35, True)


def test_switch_off_fails_when_leg_stays_on():
    time = np.arange(0, 400e-12, 0.25e-12)
    pad = ramp(time, 100e-12, 140e-12, 0.58, 0.45)
    gate = np.full(time.size, 0.7)
    with pytest.raises(BenchError):
        emphasis.switch_off_times(time, pad, np.full(time.size, 0.515), gate, 0.35, True)


# -----------------------------------------------------------------------------
# steady-state current
# -----------------------------------------------------------------------------
def test_state_currents_and_largest():
    time = np.arange(0, 3e-9, 1e-12)
    state = np.floor(time / 1e-9)
    supply = np.where(state == 1, 4e-6, 1e-7)
    pad = np.where(state == 2, -6e-6, 0.0)
    rows = emphasis.state_currents(time, [supply, pad, supply + pad], 3)
    assert rows[1][0] == pytest.approx(4e-6)
    assert rows[2][1] == pytest.approx(-6e-6)
    assert emphasis.steady_current(rows) == pytest.approx(6e-6)
    assert emphasis.steady_current(list(reversed(rows))) == pytest.approx(6e-6)


def test_state_currents_need_samples():
    time = np.arange(0, 1.5e-9, 1e-12)
    with pytest.raises(BenchError):
        emphasis.state_currents(time, [time * 0], 3)
    with pytest.raises(BenchError):
        emphasis.steady_current([])


# -----------------------------------------------------------------------------
# files
# -----------------------------------------------------------------------------
def test_wave_file_must_hold_every_column(tmp_path):
    path = tmp_path / "w.txt"
    rows = "\n".join(f"{k * 1e-12:e} {0.1 * k:e}" for k in range(200))
    path.write_text("time v(pad)\n" + rows + "\n")
    time, waves = emphasis.read_waves(path, ["v(pad)"])
    assert waves["v(pad)"][10] == pytest.approx(1.0)
    with pytest.raises(BenchError):
        emphasis.read_waves(path, ["v(pad)", "v(rx)"])


def test_garbled_wave_file_fails(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("time v(pad)\n0 0.7\n1e-12 abc\n")
    with pytest.raises(BenchError):
        emphasis.read_waves(path, ["v(pad)"])
    with pytest.raises(BenchError):
        emphasis.read_waves(tmp_path / "missing.txt", ["v(pad)"])


