# ---------------------------------------------------------------------------
# test_channel.py    Bus loss, impedance and pulse response
# ---------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from aldep import spice
from aldep.pulse import ifft_pulse, pulse_mismatch

ROOT = Path(__file__).resolve().parents[1]
UI = 78.125e-12
EDGE = 15e-12
EDGE_MID = 100e-12
CURRENT = 6.25e-3
SPICEINIT = f"set num_threads=1\nset ng_nomodcheck\nset sourcepath=( {ROOT} )\n"

# The trace alone is the five load-spaced segments from dq_tx to dq_rx with
# no loads, 40 ohm at both ends of every line. The impedance comes from one
# segment, open and then shorted at its far end, as sqrt(Zopen * Zshort),
# with the neighbours quiet and terminated. Frequencies run 0 to 20 GHz by
# 0.4 GHz, so 6.4, 12.8 and 20 GHz are points 16, 32 and 50.
TRACE_DECK = """ALDEP bus trace alone and victim impedance
.param vddq=0.7
.include benches/channel.sp
.option noinit

* trace alone
Xt1  ta0 ta1 t0 t1 tb0 tb1 0 bus_segment
Xt2  ta1 ta2 t1 t2 tb1 tb2 0 bus_segment
Xt3  ta2 ta3 t2 t3 tb2 tb3 0 bus_segment
Xt4  ta3 ta4 t3 t4 tb3 tb4 0 bus_segment
Xt5  ta4 ta5 t4 t5 tb4 tb5 0 bus_segment
It   0   t0   dc 0 ac 1
Rt0  t0  0    40
Rt5  t5  0    40
Rta0 ta0 0    40
Rta5 ta5 0    40
Rtb0 tb0 0    40
Rtb5 tb5 0    40

* one segment, far end open but for a DC path
Xo   oa0 oa1 o0 o1 ob0 ob1 0 bus_segment
Io   0   o0   dc 0 ac 1
Ro1  o1  0    1g
Roa0 oa0 0    40
Roa1 oa1 0    40
Rob0 ob0 0    40
Rob1 ob1 0    40

* one segment, far end shorted
Xs   sa0 sa1 s0 0 sb0 sb1 0 bus_segment
Is   0   s0   dc 0 ac 1
Rsa0 sa0 0    40
Rsa1 sa1 0    40
Rsb0 sb0 0    40
Rsb1 sb1 0    40

.control
ac lin 51 0 20g
wrdata channel_trace.txt v(t5) v(o0) v(s0)
.endc
.end
"""

FREQ_STEP = 0.4e9


def run_deck(folder, name, deck, results):
    """Run a deck through the project's runner with the repository on the source path."""
    place = folder / name
    place.mkdir(parents=True, exist_ok=True)
    (place / ".spiceinit").write_text(SPICEINIT)
    spice.run([spice.Job(name, deck, results)], folder)
    return place


def loss_db(table, freq):
    """Loss in dB (positive) of the trace alone at freq, against DC."""
    index = int(round(freq / FREQ_STEP))
    if abs(table[index, 0] - freq) > 1e3:
        raise ValueError(f"no point at {freq} Hz")
    through = np.hypot(table[:, 1], table[:, 2])
    return -20 * np.log10(through[index] / through[0])


def slope(table, low, high):
    """Log-log slope of the trace's loss between two frequencies."""
    return np.log(loss_db(table, high) / loss_db(table, low)) / np.log(high / low)


@pytest.fixture(scope="module")
def channel_run(tmp_path_factory):
    """Run benches/channel_pulse.sp at the typical supply in a folder of its own."""
    folder = tmp_path_factory.mktemp("channel")

    # the deck takes vddq from signoff's header, so it is set here after the title
    title, body = (ROOT / "benches" / "channel_pulse.sp").read_text().split("\n", 1)
    place = run_deck(folder, "pulse", f"{title}\n.param vddq=0.7\n{body}",
                     ("channel_z21.txt", "channel_pulse.txt"))

    # ngspice can abort with exit code 0, so each table must be whole
    z21 = np.loadtxt(place / "channel_z21.txt")
    pulse = np.loadtxt(place / "channel_pulse.txt")
    assert z21.shape == (1001, 3)
    assert pulse.shape[0] > 7000
    return z21, pulse


@pytest.fixture(scope="module")
def trace_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("trace")
    place = run_deck(folder, "trace", TRACE_DECK, ("channel_trace.txt",))
    table = np.loadtxt(place / "channel_trace.txt")
    assert table.shape == (51, 9)
    return table


# ---------------------------------------------------------------------------
# loaded bus
# ---------------------------------------------------------------------------
def test_dc_transfer_is_termination(channel_run):
    z21, _ = channel_run
    assert z21[0, 0] == 0
    assert z21[0, 1] == pytest.approx(40.0, rel=0.01)


def test_pulse_matches_inverse_fft(channel_run):
    z21, pulse = channel_run
    freqs = z21[:, 0]
    transfer = z21[:, 1] + 1j * z21[:, 2]

    # time from the 50% point of the pulse's rising edge
    t = pulse[:, 0] - EDGE_MID
    keep = t >= 0
    t = t[keep]
    v_tran = pulse[keep, 3]
    v_ifft = CURRENT * ifft_pulse(freqs, transfer, UI, t, edge=EDGE)

    assert v_tran.max() > 0.1
    assert pulse_mismatch(t, v_tran, v_ifft) < 0.02


# ---------------------------------------------------------------------------
# trace alone
# ---------------------------------------------------------------------------
def test_trace_loss_rises(trace_run):
    losses = [loss_db(trace_run, f) for f in (6.4e9, 12.8e9, 20e9)]
    assert 0 < losses[0] < losses[1] < losses[2]


def test_trace_loss_does_not_flatten(trace_run):
    # sqrt(f) alone gives 0.5 and f alone 1.0; one pole of each gave 0.2 near 20 GHz
    for low, high in ((6.4e9, 12.8e9), (12.8e9, 20e9)):
        assert 0.5 <= slope(trace_run, low, high) <= 1.0


def test_quiet_victim_is_40_ohm(trace_run):
    zopen = trace_run[1:, 4] + 1j * trace_run[1:, 5]
    zshort = trace_run[1:, 7] + 1j * trace_run[1:, 8]
    impedance = np.abs(np.sqrt(zopen * zshort))
    assert np.all(np.abs(impedance - 40.0) < 1.0)


# ---------------------------------------------------------------------------
# the helpers themselves
# ---------------------------------------------------------------------------
def synthetic_trace(loss_at):
    """A table in wrdata's layout whose through column has the given loss (dB)."""
    freqs = np.arange(51) * FREQ_STEP
    through = 10 ** (-loss_at(freqs) / 20)
    table = np.zeros((51, 9))
    table[:, 0] = freqs
    table[:, 1] = through
    for column in (3, 6):
        table[:, column] = freqs
    return table


def test_slope_known_answers():
    root_f = synthetic_trace(lambda f: 2.0 * np.sqrt(f / 6.4e9))
    linear = synthetic_trace(lambda f: 2.0 * f / 6.4e9)
    assert slope(root_f, 12.8e9, 20e9) == pytest.approx(0.5, abs=1e-6)
    assert slope(linear, 12.8e9, 20e9) == pytest.approx(1.0, abs=1e-6)
    assert loss_db(linear, 12.8e9) == pytest.approx(4.0, rel=1e-6)

    # the same two points in the other order give the same slope, not its negative
    assert slope(linear, 20e9, 12.8e9) == pytest.approx(1.0, abs=1e-6)


def test_loss_needs_its_frequency():
    table = synthetic_trace(lambda f: f / 6.4e9)
    with pytest.raises(ValueError):
        loss_db(table, 6.5e9)
    with pytest.raises(IndexError):
        loss_db(table[:20], 12.8e9)


def test_missing_deck_fails(tmp_path):
    deck = TRACE_DECK.replace(".include benches/channel.sp", ".include benches/nochannel.sp")
    with pytest.raises(spice.BenchFailure):
        run_deck(tmp_path, "missing", deck, ("channel_trace.txt",))
