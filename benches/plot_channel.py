#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_channel.py    Generates doc/figures/channel_loss.png from the bus model
# ---------------------------------------------------------------------------
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
FIGURE = ROOT / "doc" / "figures" / "channel_loss.png"
POINTS = 401
NYQUIST = 6.4e9

DECK = """ALDEP bus loss and crosstalk for the datasheet figure
.param vddq=0.7
.include {root}/benches/channel.sp
.option noinit

Vq      vddq   0      {{vddq}}

* victim driven, 200 fF standing in for the driver's pad
Xv      v_tx v_rx v_ag1tx v_ag1rx v_ag2tx v_ag2rx vddq 0 bus
Cvtx    v_tx     0    200f
Cvag1   v_ag1tx  0    200f
Cvag2   v_ag2tx  0    200f
Iv      0      v_tx   dc 0 ac 1

* aggressor 1 driven
Xa      a_tx a_rx a_ag1tx a_ag1rx a_ag2tx a_ag2rx vddq 0 bus
Catx    a_tx     0    200f
Caag1   a_ag1tx  0    200f
Caag2   a_ag2tx  0    200f
Ia      0      a_ag1tx  dc 0 ac 1

.control
ac lin {points} 0 20g
wrdata loss.txt v(v_rx) v(a_rx) v(a_ag1rx)
.endc
.end
"""


def simulate(folder):
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
    (folder / "deck.sp").write_text(DECK.format(root=ROOT, points=POINTS))
    result = subprocess.run(
        ["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
        env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    table = folder / "loss.txt"
    if result.returncode != 0 or not table.exists():
        sys.exit("plot_channel: ngspice failed\n" + result.stdout[-2000:] + result.stderr[-2000:])
    data = np.loadtxt(table)
    if data.shape != (POINTS, 9):
        sys.exit(f"plot_channel: loss table has shape {data.shape}")
    return data


def main():
    with tempfile.TemporaryDirectory() as folder:
        data = simulate(Path(folder))

    # frequency, Re and Im for each vector in turn
    freqs = data[:, 0]
    through = np.hypot(data[:, 1], data[:, 2])
    victim = np.hypot(data[:, 4], data[:, 5])
    aggressor = np.hypot(data[:, 7], data[:, 8])
    loss_db = 20 * np.log10(through / through[0])
    above_dc = freqs > 0
    crosstalk_db = 20 * np.log10(victim[above_dc] / aggressor[above_dc])

    fig, axis = plt.subplots(figsize=(6.0, 3.4))
    axis.plot(freqs / 1e9, loss_db, label="insertion loss |Z21(f)| / Z21(0)")
    axis.plot(freqs[above_dc] / 1e9, crosstalk_db, "--", label="crosstalk from one neighbour")
    axis.axvline(NYQUIST / 1e9, color="0.5", linewidth=0.8)
    axis.plot([NYQUIST / 1e9] * 2, [-6.0, -30.0], "ko", markersize=4)
    axis.set_xlim(0, 20)
    axis.set_ylim(-45, 2)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("dB")
    axis.grid(True, linewidth=0.4)
    axis.legend(loc="lower left", fontsize=8)
    fig.tight_layout()
    FIGURE.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(FIGURE, dpi=100)
    print(f"wrote {FIGURE.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
