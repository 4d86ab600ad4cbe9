#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_channel.py    Generates doc/figures/channel_loss.png from the bus model
# ---------------------------------------------------------------------------
import sys
import tempfile
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
from aldep import spice  # noqa: E402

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

* trace alone, dq_tx to dq_rx without loads, every end in 40 ohm
Xt1     ta0 ta1 t0 t1 tb0 tb1 0 bus_segment
Xt2     ta1 ta2 t1 t2 tb1 tb2 0 bus_segment
Xt3     ta2 ta3 t2 t3 tb2 tb3 0 bus_segment
Xt4     ta3 ta4 t3 t4 tb3 tb4 0 bus_segment
Xt5     ta4 ta5 t4 t5 tb4 tb5 0 bus_segment
It      0      t0     dc 0 ac 1
Rt0     t0     0      40
Rt5     t5     0      40
Rta0    ta0    0      40
Rta5    ta5    0      40
Rtb0    tb0    0      40
Rtb5    tb5    0      40

.control
ac lin {points} 0 20g
wrdata loss.txt v(v_rx) v(a_rx) v(a_ag1rx) v(t5)
.endc
.end
"""


def simulate(folder):
    place = folder / "loss"
    place.mkdir(parents=True, exist_ok=True)
    (place / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
    deck = DECK.format(root=ROOT, points=POINTS)
    spice.run([spice.Job("loss", deck, ("loss.txt",))], folder)
    data = np.loadtxt(place / "loss.txt")
    if data.shape != (POINTS, 12):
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
    trace = np.hypot(data[:, 10], data[:, 11])
    loss_db = 20 * np.log10(through / through[0])
    trace_db = 20 * np.log10(trace / trace[0])
    above_dc = freqs > 0
    crosstalk_db = 20 * np.log10(victim[above_dc] / aggressor[above_dc])

    for freq in (6.4e9, 12.8e9, 20e9):
        print(f"{freq / 1e9:5.1f} GHz: loaded bus {np.interp(freq, freqs, loss_db):6.2f} dB, "
              f"trace alone {np.interp(freq, freqs, trace_db):6.2f} dB")

    fig, axis = plt.subplots(figsize=(6.0, 3.4))
    axis.plot(freqs / 1e9, loss_db, label="insertion loss |Z21(f)| / Z21(0), loads included")
    axis.plot(freqs / 1e9, trace_db, ":", label="trace alone, 40 ohm at both ends")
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
