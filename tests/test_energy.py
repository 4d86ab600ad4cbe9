# ---------------------------------------------------------------------------
# test_energy.py     Energy per bit from supply currents
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from aldep.energy import energy_pj_per_bit, termination_current

RATE = 12.8e9
T = np.linspace(0, 2e-9, 201)
ONE_MILLIAMP = 0.0546875


def exactly(value):
    return pytest.approx(value, rel=1e-12)


def constant(amps):
    return np.full(T.size, amps)


# known answers


def test_one_milliamp_from_0v7():
    assert energy_pj_per_bit(T, [(0.7, constant(-1e-3))], 0, 2e-9, RATE) == exactly(ONE_MILLIAMP)


def test_current_into_the_source_is_negative_energy():
    assert energy_pj_per_bit(T, [(0.7, constant(1e-3))], 0, 2e-9, RATE) == exactly(-ONE_MILLIAMP)


def test_supplies_add():
    supplies = [(0.7, constant(-1e-3)), (0.665, constant(-2e-3))]
    assert energy_pj_per_bit(T, supplies, 0, 2e-9, RATE) == exactly((0.7e-3 + 1.33e-3) / RATE * 1e12)


def test_half_the_bit_rate_doubles_the_energy():
    assert energy_pj_per_bit(T, [(0.7, constant(-1e-3))], 0, 2e-9, RATE / 2) == exactly(0.109375)


def test_ramp_on_an_uneven_grid_is_integrated():
    t = np.concatenate((np.linspace(0, 0.2e-9, 50, endpoint=False), np.linspace(0.2e-9, 1e-9, 5)))
    current = -2e-3 * t / 1e-9
    assert energy_pj_per_bit(t, [(0.7, current)], 0, 1e-9, RATE) == exactly(ONE_MILLIAMP)


def test_window_ends_between_samples():
    t = np.linspace(0, 1e-9, 7)
    current = -2e-3 * t / 1e-9
    assert energy_pj_per_bit(t, [(0.7, current)], 0.05e-9, 0.55e-9, RATE) == exactly(0.6 * ONE_MILLIAMP)


def test_only_the_window_counts():
    current = np.where(T < 1e-9, -1e-3, -3e-3)
    early = energy_pj_per_bit(T, [(0.7, current)], 0, 0.9e-9, RATE)
    late = energy_pj_per_bit(T, [(0.7, current)], 1.1e-9, 2e-9, RATE)
    assert (early, late) == (exactly(ONE_MILLIAMP), exactly(3 * ONE_MILLIAMP))


# refused input


@pytest.mark.parametrize(
    "t0, t1",
    [(1e-9, 1e-9), (1.5e-9, 1e-9), (-0.1e-9, 1e-9), (0, 2.1e-9)],
)
def test_bad_window_raises(t0, t1):
    with pytest.raises(ValueError):
        energy_pj_per_bit(T, [(0.7, constant(-1e-3))], t0, t1, RATE)


@pytest.mark.parametrize(
    "supplies",
    [
        [],
        [(0.7, constant(-1e-3)[:-1])],
        [(0.7, constant(-1e-3)), (0.7, constant(-1e-3)[:10])],
        [(np.full(10, 0.7), constant(-1e-3))],
        [(0.7, np.where(T < 1e-9, -1e-3, np.nan))],
    ],
)
def test_bad_supplies_raise(supplies):
    with pytest.raises(ValueError):
        energy_pj_per_bit(T, supplies, 0, 2e-9, RATE)


@pytest.mark.parametrize("rate", [0, -RATE])
def test_bad_bit_rate_raises(rate):
    with pytest.raises(ValueError):
        energy_pj_per_bit(T, [(0.7, constant(-1e-3))], 0, 2e-9, rate)


# termination current


def test_termination_current_into_the_bus_is_positive_energy():
    t = np.linspace(0, 1e-9, 11)
    current = termination_current(np.full(t.size, 0.5), 0.7, 40.0)          # 5 mA into the bus
    assert current == pytest.approx(np.full(t.size, -5e-3), rel=1e-12)
    assert energy_pj_per_bit(t, [(0.7, current)], 0, 1e-9, RATE) == exactly(5 * ONE_MILLIAMP)


def test_termination_current_back_into_the_supply_is_negative_energy():
    t = np.linspace(0, 1e-9, 11)
    current = termination_current(np.full(t.size, 0.78), 0.7, 40.0)         # the bus above the supply
    assert energy_pj_per_bit(t, [(0.7, current)], 0, 1e-9, RATE) == exactly(-2 * ONE_MILLIAMP)


@pytest.mark.parametrize("node, ohms", [(np.array([0.5, np.nan]), 40.0), (np.array([0.5, 0.5]), 0.0),
                                        (np.array([0.5, 0.5]), -40.0)])
def test_bad_termination_inputs_raise(node, ohms):
    with pytest.raises(ValueError):
        termination_current(node, 0.7, ohms)
