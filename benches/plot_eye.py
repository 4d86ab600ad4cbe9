#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# plot_eye.py         Eye at dq_rx with emphasis legs on and off
# -----------------------------------------------------------------------------
# Generates doc/figures/eye_legs_tt.png from the waveforms that the emphasis
# bench leaves in its run folder (lane_on/lane_on.txt and lane_off/lane_off.txt).
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

from aldep.eye import measure_eye  # noqa: E402
from aldep.prbs import prbs7  # noqa: E402
from aldep.waveform import read_wrdata  # noqa: E402
import emphasis  # noqa: E402


def folded(path, bits):
    """Two-UI traces of v(rx) centred on the measured eye, and the eye."""
    t, columns = read_wrdata(path)
    v = columns["v(rx)"]
    found = measure_eye(t, v, bits, emphasis.UI, emphasis.T_FIRST, skip=emphasis.SKIP)
    ui = emphasis.UI
    offsets = np.linspace(-ui, ui, 161)
    traces = []
    for index in range(emphasis.SKIP, bits.size - found.latency_ui - 2):
        centre = emphasis.T_FIRST + (index + found.latency_ui) * ui + found.phase
        if centre + ui <= t[-1]:
            traces.append(np.interp(centre + offsets, t, v))
    return offsets / ui, np.array(traces), found


def draw(panels, suptitle, out, xlabel="time from eye centre (UI)", centre_line=False):
    """Side-by-side eyes; panels holds (title, x in UI, traces, eye) each."""
    figure, axes = plt.subplots(1, len(panels), figsize=(8, 3.2), sharey=True, dpi=100)
    for axis, (title, x, traces, found) in zip(axes, panels):
        axis.plot(x, 1e3 * traces.T, color="tab:blue", linewidth=0.4, alpha=0.35)
        if centre_line:
            axis.axhline(1e3 * found.centre, color="tab:red", linewidth=0.6)
        axis.set_title(f"{title}: {1e3 * found.height:.0f} mV, {found.width_ui:.2f} UI", fontsize=9)
        axis.set_xlabel(xlabel)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("dq_rx (mV)")
    figure.suptitle(suptitle, fontsize=10)
    figure.tight_layout()
    figure.savefig(out)
    print(f"wrote {out}")


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/aldep.sim.emphasis/spec/emphasis/tt"
    out = ROOT / "doc/figures/eye_legs_tt.png"
    bits = prbs7(emphasis.BITS)
    panels = [(title, *folded(folder / name / f"{name}.txt", bits))
              for name, title in (("lane_on", "legs on"), ("lane_off", "legs off"))]
    draw(panels, "Eye at dq_rx, tt, schematic (emphasis bench)", out)


if __name__ == "__main__":
    main()
