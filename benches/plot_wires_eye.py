#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# plot_wires_eye.py   Eye at dq_rx of the ss lane, wire loads at 1x and 2x
# -----------------------------------------------------------------------------
# Generates doc/figures/eye_wires_ss.png from the waveforms that two lane
# runs leave in their folders (lane/lane.dat): the design's lane bench and
# the doubled-wire lane bench, both at ss. Usage:
#   plot_wires_eye.py ONE_X_FOLDER TWO_X_FOLDER [OUT]
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

from aldep import eye, prbs, waveform  # noqa: E402
import lane  # noqa: E402
import plot_eye  # noqa: E402

OUT = ROOT / "doc/figures/eye_wires_ss.png"


def folded(path):
    """Two-UI traces of v(dq_rx) about the eye's middle, and the lane bench's eye."""
    t, columns = waveform.read_wrdata(path)
    if "v(dq_rx)" not in columns:
        raise lane.LaneFailure(f"{path} holds no v(dq_rx)")
    v = columns["v(dq_rx)"]
    # the lane bench drives PRBS7 from bit 0 at T0, a few bits past its stop
    bits = prbs.prbs7(int(math.ceil((t[-1] - lane.T0) / lane.UI)) + 8)
    found = eye.measure_eye(t, v, bits, lane.UI, lane.T0, skip=lane.SKIP_BITS, max_latency_ui=40)
    middle = lane.eye_middle(t, v, bits, lane.UI, lane.T0, found, lane.SKIP_BITS)
    offsets = np.linspace(-lane.UI, lane.UI, 161)
    centres = middle + np.arange(lane.SKIP_BITS, bits.size) * lane.UI
    centres = centres[(centres + offsets[0] >= t[0]) & (centres + offsets[-1] <= t[-1])]
    if centres.size < 20:
        raise lane.LaneFailure(f"{path} holds only {centres.size} whole bits after start-up")
    traces = np.interp(centres[:, None] + offsets, t, v)
    return offsets / lane.UI, traces, found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (2, 3):
        print("usage: plot_wires_eye.py ONE_X_FOLDER TWO_X_FOLDER [OUT]", file=sys.stderr)
        return 2
    out = Path(argv[2]) if len(argv) == 3 else OUT
    panels = [(title, *folded(Path(folder) / "lane" / "lane.dat"))
              for folder, title in zip(argv[:2], ("wire loads 1x", "slicer and leg wire loads 2x"))]
    plot_eye.draw(panels, "Eye at dq_rx, ss lane on trained codes, schematic (lane benches)", out,
                  xlabel="time from eye middle (UI)", centre_line=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
