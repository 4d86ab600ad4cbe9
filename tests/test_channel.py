# ---------------------------------------------------------------------------
# test_channel.py    Bus pulse response against the ac transfer
# ---------------------------------------------------------------------------
import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from aldep.pulse import ifft_pulse, pulse_mismatch

ROOT = Path(__file__).resolve().parents[1]
UI = 78.125e-12
EDGE = 15e-12
EDGE_MID = 100e-12
CURRENT = 6.25e-3


@pytest.fixture(scope="module")
def channel_run(tmp_path_factory):
    """Run benches/channel_pulse.sp at the typical supply in a folder of its own."""
    run = tmp_path_factory.mktemp("channel")
    (run / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\n" f"set sourcepath=( {ROOT} )\n")

    # the deck takes vddq from signoff's header, so it is set here after the title
    title, body = (ROOT / "benches" / "channel_pulse.sp").read_text().split("\n", 1)
    (run / "deck.sp").write_text(f"{title}\n.param vddq=0.7\n{body}")

    result = subprocess.run(
        ["ngspice", "-b", "deck.sp"], cwd=run, capture_output=True, text=True,
        env=dict(os.environ, SPICE_USERINIT_DIR=str(run)), timeout=600)
    (run / "ngspice.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, result.stderr[-2000:]

    # ngspice can abort with exit code 0, so each table must be whole
    z21 = np.loadtxt(run / "channel_z21.txt")
    pulse = np.loadtxt(run / "channel_pulse.txt")
    assert z21.shape == (1001, 3)
    assert pulse.shape[0] > 11000
    return z21, pulse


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
