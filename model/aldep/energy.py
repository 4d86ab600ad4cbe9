# ---------------------------------------------------------------------------
# energy.py          Energy per bit from supply currents
# ---------------------------------------------------------------------------

import numpy as np

from .waveform import _trace


def energy_pj_per_bit(t, supplies, t0, t1, bit_rate):
    """Mean power delivered by the supplies over [t0, t1], divided by the
    bit rate, in pJ.

    supplies holds (volts, current) pairs, the current being ngspice's
    branch current of the voltage source, so a source that delivers power
    shows a negative current.
    """
    t = np.asarray(t, dtype=float)
    t0, t1, bit_rate = float(t0), float(t1), float(bit_rate)
    if not t0 < t1:
        raise ValueError(f"window start {t0:g} s is not before its end {t1:g} s")
    if not (np.isfinite(bit_rate) and bit_rate > 0):
        raise ValueError(f"bit_rate must be positive, got {bit_rate}")
    if len(supplies) == 0:
        raise ValueError("no supplies given")

    # delivered power in the window
    window = None
    power = 0.0
    for volts, current in supplies:
        t, current = _trace(t, current)
        try:
            volts = np.broadcast_to(np.asarray(volts, dtype=float), t.shape)
        except ValueError as error:
            raise ValueError(f"supply voltage does not match the time axis ({error})") from error
        if window is None:
            if t0 < t[0] or t1 > t[-1]:
                raise ValueError(
                    f"window {t0:g} to {t1:g} s lies outside the data, {t[0]:g} to {t[-1]:g} s"
                )
            window = np.concatenate(([t0], t[(t > t0) & (t < t1)], [t1]))
        power = power - np.interp(window, t, volts * current)

    # trapezoidal mean
    energy = np.sum((power[1:] + power[:-1]) / 2 * np.diff(window))
    return float(energy / (t1 - t0) / bit_rate * 1e12)


def termination_current(v_node, v_supply, ohms):
    """Branch current of a termination's supply, from the voltage at the
    resistor's bus end: negative while the supply delivers current into the
    bus, as energy_pj_per_bit expects."""
    v_node = np.asarray(v_node, dtype=float)
    ohms = float(ohms)
    if not (np.isfinite(ohms) and ohms > 0):
        raise ValueError(f"termination resistance must be positive, got {ohms}")
    if not np.isfinite(v_node).all():
        raise ValueError("termination voltage holds a non-finite number")
    return -(np.asarray(v_supply, dtype=float) - v_node) / ohms
