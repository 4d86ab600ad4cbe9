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
    dn, up, _ = emphasis.tap_margins(time, pad, np.full(time.size, tap_dn),
                                     np.full(time.size, tap_up), BITS, UI, T_FIRST, run=4, skip=0)
    return dn, up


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
# short runs
# -----------------------------------------------------------------------------
def test_all_edges_give_the_run_each_ends():
    bits = [1, 1, 1, 0, 1, 0, 0, 1, 1, 1, 1, 1, 0]
    assert emphasis.all_edges(bits, 0) == [(3, 3), (4, 1), (5, 1), (7, 2), (12, 5)]
    assert emphasis.all_edges(bits, 6) == [(7, 2), (12, 5)]


def test_short_run_plateau_sets_the_margin():
    """A falling edge after a single one lands 20 mV short of the down tap."""
    time, pad = synthetic_pad(BITS, 0.575, 0.450, 0.575)
    single = [k for k, length in emphasis.all_edges(BITS, 0) if length == 1 and BITS[k] == 0]
    assert single
    for k in single:
        edge = T_FIRST + k * UI + 20e-12
        pad[(time >= edge + 5e-12) & (time < edge + UI)] = 0.520
    dn, up, by_run = emphasis.tap_margins(time, pad, np.full(time.size, 0.540), np.full(time.size, 0.660),
                                          BITS, UI, T_FIRST, run=4, skip=0)
    assert dn == pytest.approx(-0.020, abs=1e-4)
    assert by_run[(True, 1)] == pytest.approx(-0.020, abs=1e-4)
    assert by_run[(True, 4)] == pytest.approx(0.035, abs=1e-4)
    assert by_run[(True, 0)] == pytest.approx(0.090, abs=1e-4)
    assert by_run[(False, 0)] == pytest.approx(0.040, abs=1e-4)
    assert up == pytest.approx(0.040, abs=1e-4)


def test_margins_follow_the_trip_level_not_the_tap():
    """A down leg tripping 10 mV above its 0.530 V tap: plateau margin 35 mV, not 45."""
    time, pad = synthetic_pad(BITS, 0.575, 0.450, 0.575)
    tap = np.full(time.size, 0.530)
    dn, _, by_run = emphasis.tap_margins(time, pad, tap + 0.010, np.full(time.size, 0.660),
                                         BITS, UI, T_FIRST, run=4, skip=0)
    assert dn == pytest.approx(0.035, abs=1e-4)
    assert by_run[(True, 0)] == pytest.approx(0.090, abs=1e-4)


# -----------------------------------------------------------------------------
# switch-off
# -----------------------------------------------------------------------------
def ramp(time, start, stop, v0, v1):
    return np.interp(time, [start, stop], [v0, v1])


def enabled(time, spans=((0, 1.0),)):
    """Down leg enable, high over each (start, stop) span."""
    enable = np.zeros(time.size)
    for start, stop in spans:
        enable[(time >= start) & (time < stop)] = VDDQ
    return enable


def pulse(time, up_at, down_at, width=8e-12, low=0.0, high=VDDQ):
    """Gate that rises from low to high at up_at and falls back at down_at."""
    return (ramp(time, up_at, up_at + width, low, high) - ramp(time, down_at, down_at + width, 0, high - low))


def test_switch_off_of_down_leg():
    time = np.arange(0, 400e-12, 0.25e-12)
    pad = ramp(time, 100e-12, 140e-12, 0.58, 0.45)        # crosses 0.515 at 120 ps
    gate = pulse(time, 60e-12, 128e-12)                   # half supply at 132 ps
    delays = emphasis.switch_off_times(time, pad, np.full(time.size, 0.515), gate, enabled(time), VDDQ, True)[0]
    assert delays == pytest.approx([12e-12], abs=0.1e-12)


def test_switch_off_of_up_leg():
    time = np.arange(0, 400e-12, 0.25e-12)
    pad = ramp(time, 100e-12, 150e-12, 0.575, 0.70)       # crosses 0.6375 at 125 ps
    gate = VDDQ - pulse(time, 60e-12, 140e-12, width=10e-12)   # half supply at 145 ps
    delays = emphasis.switch_off_times(time, pad, np.full(time.size, 0.6375), gate, VDDQ - enabled(time), VDDQ, False)[0]
    assert delays == pytest.approx([20e-12], abs=0.1e-12)


def test_switch_off_counts_from_the_last_crossing_before_it():
    """The pad dips through the tap, recovers, and crosses again 6 ps before the switch-off."""
    time = np.arange(0, 400e-12, 0.25e-12)
    pad = np.interp(time, [0, 100e-12, 110e-12, 120e-12, 130e-12, 200e-12],
                    [0.58, 0.58, 0.50, 0.56, 0.45, 0.45])  # crosses 0.515 at ~108 and ~123 ps
    gate = pulse(time, 60e-12, 125e-12)                   # half supply at 129 ps
    delays = emphasis.switch_off_times(time, pad, np.full(time.size, 0.515), gate, enabled(time), VDDQ, True)[0]
    second = 120e-12 + (0.56 - 0.515) / (0.56 - 0.45) * 10e-12
    assert delays == pytest.approx([129e-12 - second], abs=0.1e-12)


def test_crossing_during_turn_on_is_timed():
    """The pad crosses 1 ps after the gate leaves its rail, before the gate is half on."""
    time = np.arange(0, 400e-12, 0.25e-12)
    pad = ramp(time, 100e-12, 110e-12, 0.58, 0.45)        # crosses 0.515 at 105 ps
    gate = pulse(time, 102e-12, 120e-12, width=10e-12)    # 20% at 104 ps, half off at 125 ps
    delays = emphasis.switch_off_times(time, pad, np.full(time.size, 0.515), gate, enabled(time), VDDQ, True)[0]
    assert delays == pytest.approx([20e-12], abs=0.1e-12)


def test_leg_armed_past_its_tap_is_timed_from_its_start():
    time = np.arange(0, 400e-12, 0.25e-12)
    pad = np.full(time.size, 0.45)
    gate = pulse(time, 100e-12, 110e-12)                  # 20% at 101.6 ps, half off at 114 ps
    delays = emphasis.switch_off_times(time, pad, np.full(time.size, 0.515), gate, enabled(time), VDDQ, True)[0]
    assert delays == pytest.approx([12.4e-12], abs=0.1e-12)


@pytest.mark.parametrize("first, second", [(12e-12, 20e-12), (20e-12, 12e-12)])
def test_switch_off_worst_in_either_order(first, second):
    time = np.arange(0, 800e-12, 0.25e-12)
    pad = (ramp(time, 100e-12, 140e-12, 0.58, 0.45) + ramp(time, 250e-12, 260e-12, 0, 0.13)
           - ramp(time, 400e-12, 440e-12, 0, 0.13))      # crossings at 120 and 420 ps
    gate = pulse(time, 60e-12, 116e-12 + first) + pulse(time, 360e-12, 416e-12 + second)
    delays = emphasis.switch_off_times(time, pad, np.full(time.size, 0.515), gate, enabled(time), VDDQ, True)[0]
    assert delays == pytest.approx([first, second], abs=0.1e-12)
    assert delays.max() == pytest.approx(20e-12, abs=0.1e-12)


def test_switch_off_by_the_data_is_not_counted():
    time = np.arange(0, 400e-12, 0.25e-12)
    pad = ramp(time, 100e-12, 140e-12, 0.58, 0.45)
    gate = pulse(time, 60e-12, 128e-12) + pulse(time, 200e-12, 300e-12)
    pad = np.where(time > 180e-12, 0.60, pad)            # the second pulse ends with the pad high
    enable = enabled(time, ((0, 150e-12), (190e-12, 295e-12)))   # released before the second switch-off
    delays, early = emphasis.switch_off_times(time, pad, np.full(time.size, 0.515), gate, enable, VDDQ, True)
    assert delays == pytest.approx([12e-12], abs=0.1e-12)
    assert not early.any()


@pytest.mark.parametrize("released", [False, True])
def test_late_switch_off_after_the_pad_came_back_is_timed_from_its_crossing(released):
    """The pad passes the level at 120 ps and is back short of it at 142 ps;
    the leg goes off at 150 ps, its enable held or just released, so the
    switch-off was late, 30 ps after the crossing, not early."""
    time = np.arange(0, 400e-12, 0.25e-12)
    pad = np.interp(time, [0, 100e-12, 140e-12, 145e-12], [0.58, 0.58, 0.45, 0.60])
    gate = pulse(time, 60e-12, 146e-12)                   # half supply at 150 ps
    enable = enabled(time, ((0, 148e-12),)) if released else enabled(time)
    assert np.interp(150e-12, time, pad) > 0.515
    delays, early = emphasis.switch_off_times(time, pad, np.full(time.size, 0.515), gate, enable, VDDQ, True)
    assert delays == pytest.approx([30e-12], abs=0.1e-12)
    assert early.tolist() == [False]


def test_early_trip_is_timed_from_the_pulse_start():
    """The leg switches off with its enable held and the pad 20 mV short of its trip level."""
    time = np.arange(0, 400e-12, 0.25e-12)
    pad = ramp(time, 100e-12, 140e-12, 0.58, 0.535)       # never reaches 0.515
    gate = pulse(time, 100e-12, 150e-12)                  # 20% at 101.6 ps, half off at 154 ps
    delays, early = emphasis.switch_off_times(time, pad, np.full(time.size, 0.515), gate, enabled(time), VDDQ, True)
    assert delays == pytest.approx([52.4e-12], abs=0.1e-12)
    assert early.tolist() == [True]


def test_early_trip_of_the_up_leg():
    """The up leg's enable is asserted low; its gate is on low."""
    time = np.arange(0, 400e-12, 0.25e-12)
    pad = ramp(time, 100e-12, 140e-12, 0.575, 0.62)       # never reaches 0.6375
    gate = VDDQ - pulse(time, 100e-12, 130e-12)           # 80% at 101.6 ps, half off at 134 ps
    delays, early = emphasis.switch_off_times(time, pad, np.full(time.size, 0.6375), gate, VDDQ - enabled(time),
                                              VDDQ, False)
    assert delays == pytest.approx([32.4e-12], abs=0.1e-12)
    assert early.tolist() == [True]
    _, none = emphasis.switch_off_times(time, np.full(time.size, 0.70), np.full(time.size, 0.6375), gate,
                                        VDDQ - enabled(time), VDDQ, False)
    assert none.tolist() == [False]


@pytest.mark.parametrize("early_first", [True, False])
def test_early_trip_sets_the_worst_in_either_order(early_first):
    """An early trip 40 ps into its pulse and a plain 12 ps switch-off, in either order."""
    time = np.arange(0, 800e-12, 0.25e-12)
    pad = np.full(time.size, 0.58)
    plain, early_at = (400e-12, 100e-12) if early_first else (100e-12, 400e-12)
    pad = pad + ramp(time, plain, plain + 40e-12, 0, -0.13) - ramp(time, plain + 200e-12, plain + 210e-12, 0, -0.13)
    gate = pulse(time, plain - 40e-12, plain + 28e-12) + pulse(time, early_at, early_at + 40e-12)
    delays, early = emphasis.switch_off_times(time, pad, np.full(time.size, 0.515), gate, enabled(time), VDDQ, True)
    order = [True, False] if early_first else [False, True]
    assert early.tolist() == order
    assert delays[early] == pytest.approx([42.4e-12], abs=0.1e-12)
    assert delays[~early] == pytest.approx([12e-12], abs=0.1e-12)
    assert delays.max() == pytest.approx(42.4e-12, abs=0.1e-12)


def test_switch_off_needs_matching_waveforms():
    time = np.arange(0, 400e-12, 0.25e-12)
    pad = ramp(time, 100e-12, 140e-12, 0.58, 0.45)
    gate = pulse(time, 60e-12, 128e-12)
    with pytest.raises(BenchError):
        emphasis.switch_off_times(time, pad, np.full(time.size, 0.515), gate, enabled(time)[:-1], VDDQ, True)


def test_switch_off_fails_without_a_switch_off():
    time = np.arange(0, 400e-12, 0.25e-12)
    pad = ramp(time, 100e-12, 140e-12, 0.58, 0.45)
    with pytest.raises(BenchError):
        emphasis.switch_off_times(time, pad, np.full(time.size, 0.515), np.zeros(time.size), enabled(time), VDDQ, True)
    with pytest.raises(BenchError):
        emphasis.switch_off_times(time, pad, np.full(time.size, 0.515), np.full(time.size, VDDQ), enabled(time), VDDQ, True)


# -----------------------------------------------------------------------------
# partial trips
# -----------------------------------------------------------------------------
def test_plain_edges_are_no_partial_trips():
    time = np.arange(0, 400e-12, 0.25e-12)
    gate = pulse(time, 60e-12, 200e-12, width=12e-12)     # 7.2 ps inside 20-80% each way
    assert emphasis.partial_trips(time, gate, VDDQ) == 0


@pytest.mark.parametrize("hold, expected", [(6e-12, 0), (14e-12, 1)])
def test_gate_held_half_way_is_a_partial_trip(hold, expected):
    time = np.arange(0, 400e-12, 0.25e-12)
    gate = np.interp(time, [0, 100e-12, 102e-12, 102e-12 + hold, 104e-12 + hold],
                     [0, 0, 0.35, 0.35, 0])
    assert emphasis.partial_trips(time, gate, VDDQ) == expected


def test_each_partial_trip_counts_and_an_open_one_too():
    time = np.arange(0, 400e-12, 0.25e-12)
    gate = np.interp(time, [0, 50e-12, 52e-12, 70e-12, 72e-12, 150e-12, 152e-12, 180e-12, 182e-12,
                            370e-12, 372e-12],
                     [0, 0, 0.3, 0.3, 0.7, 0.7, 0.4, 0.4, 0.0, 0.0, 0.5])
    assert emphasis.partial_trips(time, gate, VDDQ) == 3
    with pytest.raises(BenchError):
        emphasis.partial_trips(time[:1], gate[:1], VDDQ)


# -----------------------------------------------------------------------------
# slicer references
# -----------------------------------------------------------------------------
def test_reference_error_after_the_start():
    time = np.arange(0, 2e-9, 1e-12)
    wave = np.where(time < 0.5e-9, 0.50, 0.5739)
    wave[1500] = 0.5719                                   # a 2 mV kick
    assert emphasis.reference_error(time, wave, 0.574, 0.6e-9) == pytest.approx(0.0021, abs=1e-6)
    assert emphasis.reference_error(time, wave, 0.574, 0.0) == pytest.approx(0.074, abs=1e-6)


def test_reference_error_needs_samples():
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(BenchError):
        emphasis.reference_error(time, np.full(time.size, 0.57), 0.574, 2e-9)
    with pytest.raises(BenchError):
        emphasis.reference_error(time, np.full(time.size - 1, 0.57), 0.574, 0.0)
    with pytest.raises(BenchError):
        emphasis.reference_error(time, np.full(time.size, np.nan), 0.574, 0.0)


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




# -----------------------------------------------------------------------------
# decks
# -----------------------------------------------------------------------------
class Corner:
    name = "tt"
    header = Path("/none/header.spice")
    netlist = Path("/none/cells.spice")
    vddq = 0.7


def test_lane_deck_loads_rx_with_two_clocked_slicers():
    bits = emphasis.prbs7(40)
    deck = emphasis.lane_deck(Corner(), bits, 112, True, "w.txt")
    slicers = [line for line in deck.splitlines() if line.endswith(" slicer wire=1")]
    assert len(slicers) == 2
    assert {line.split()[1] for line in slicers} == {"rx"}
    assert {line.split()[3] for line in slicers} == {"clk_e", "clk_o"}
    drv = next(line for line in deck.splitlines() if line.startswith("Xdrv"))
    assert drv.split()[1:4] == ["d", "db", "vdd"]
    assert len(drv.split()) == 1 + 3 + 8 + 6 and drv.split()[-1] == "wire_leg=1"
    off = emphasis.lane_deck(Corner(), bits, 112, False, "w.txt")
    assert next(line for line in off.splitlines() if line.startswith("Xdrv")).split()[3] == "0"


def test_lane_deck_takes_references_from_vref_dac():
    deck = emphasis.lane_deck(Corner(), emphasis.prbs7(40), 112, True, "w.txt")
    assert not [line for line in deck.splitlines() if line.startswith("Vref")]
    dac = [line.split() for line in deck.splitlines() if line.endswith(" vref_dac")]
    assert len(dac) == 1
    # code 46 = 101110, least significant bit first, for each slicer
    assert dac[0][1:13] == ["0", "vdd", "vdd", "vdd", "0", "vdd"] * 2
    assert dac[0][13:18] == ["vref_e", "vref_o", "vddq", "vdd", "0"]
    refs = {line.split()[3]: line.split()[2] for line in deck.splitlines() if line.endswith(" slicer wire=1")}
    assert refs == {"clk_e": "vref_e", "clk_o": "vref_o"}


def test_lane_deck_needs_a_known_corner():
    other = Corner()
    other.name = "sf"
    with pytest.raises(BenchError):
        emphasis.lane_deck(other, emphasis.prbs7(40), 112, True, "w.txt")


def test_trip_offsets_come_from_the_leg_ramp(monkeypatch):
    monkeypatch.setattr(emphasis.leg, "trip_levels", lambda corner: {"nominal": ((0.002, -0.003), (-0.06, 0.05))})
    assert emphasis.trip_offsets(Corner()) == (0.002, -0.003)
    monkeypatch.setattr(emphasis.leg, "trip_levels", lambda corner: {"nominal": ((0.002, None), (-0.06, 0.05))})
    with pytest.raises(BenchError):
        emphasis.trip_offsets(Corner())


def test_doubled_wire_reaches_both_slicers_and_the_legs(monkeypatch):
    monkeypatch.setenv("SIGNOFF_WIRE", "2")
    deck = emphasis.lane_deck(Corner(), emphasis.prbs7(40), 112, True, "w.txt")
    assert len([line for line in deck.splitlines() if line.endswith(" slicer wire=2")]) == 2
    assert next(line for line in deck.splitlines() if line.startswith("Xdrv")).endswith(" drv wire_leg=2")
    assert "wire=1" not in deck and "wire_leg=1" not in deck
