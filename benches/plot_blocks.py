#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_blocks.py     Generates doc/figures/block_diagram.png
# ---------------------------------------------------------------------------
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import FancyBboxPatch  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
FIGURE = ROOT / "doc" / "figures" / "block_diagram.png"

# colours by kind
LOGIC  = "#dce8f5"
ANALOG = "#f7e3c6"
BENCH  = "#e4e4e4"

# name, text, centre x, centre y, width, height, colour
BLOCKS = [
    ("dev",     "dev_top (RTL)\nprbs_gen, ser16to8\nswing_cal, mode regs", 1.6, 7.6, 2.6, 1.3, LOGIC),
    ("ser",     "ser8\nser_mux2 x6\nser_mux2_hr",                         1.6, 5.6, 2.6, 1.2, ANALOG),
    ("pre",     "predriver",                                            1.6, 4.0, 2.6, 0.6, ANALOG),
    ("drv",     "drv_main\nemph_leg_dn, emph_leg_up\ndev_ref, pad_esd",   1.6, 2.6, 2.6, 1.2, ANALOG),
    ("cal",     "drv_replica, cal_cmp\nRcal to VDDQ (bench)",             1.6, 0.8, 2.6, 0.9, ANALOG),
    ("bus",     "bus (bench)\nfour idle loads\n40 ohm to VDDQ",           5.0, 2.6, 2.4, 1.2, BENCH),
    ("slicers", "slicer even, slicer odd\nvref_dac (ladder, two muxes)",  8.6, 2.6, 2.8, 1.2, ANALOG),
    ("strobe",  "strobe_rx, strobe_dly\nclk_dist",                        8.6, 0.8, 2.8, 0.9, ANALOG),
    ("des",     "des\ndiv2 x2, des_1to2 x6",                             8.6, 4.7, 2.8, 1.0, ANALOG),
    ("ctl",     "ctl_top (RTL)\ndes8to16, prbs_check, rx_ctrl\neye_train, train_seq, regs", 8.6, 7.4, 2.8, 1.3, LOGIC),
]

# from, to, label, label offset
ARROWS = [
    ("dev", "ser", "d0..d7  1.6 Gb/s", (0.1, 0.0)),
    ("ser", "pre", "12.8 Gb/s", (0.1, 0.0)),
    ("pre", "drv", "pd, en_dn, en_up_b", (0.1, 0.0)),
    ("drv", "bus", "dq_tx", (0.0, 0.2)),
    ("bus", "slicers", "dq_rx", (0.0, 0.2)),
    ("strobe", "slicers", "clk_e, clk_o", (0.1, 0.0)),
    ("slicers", "des", "two half-rate streams", (0.1, 0.0)),
    ("des", "ctl", "q0..q7, rck", (0.1, 0.0)),
]


def centre(name):
    block = next(b for b in BLOCKS if b[0] == name)
    return block[2], block[3], block[4], block[5]


def edge_points(start, end):
    """Points on the two boxes' edges along the line between their centres."""
    x0, y0, w0, h0 = centre(start)
    x1, y1, w1, h1 = centre(end)
    if abs(x1 - x0) > abs(y1 - y0):
        sign = 1 if x1 > x0 else -1
        return (x0 + sign * w0 / 2, y0), (x1 - sign * w1 / 2, y1)
    sign = 1 if y1 > y0 else -1
    return (x0, y0 + sign * h0 / 2), (x1, y1 - sign * h1 / 2)


def draw(path=FIGURE):
    figure, axes = plt.subplots(figsize=(8.0, 5.4), dpi=100)
    axes.set_xlim(0, 10.7)
    axes.set_ylim(0, 8.6)
    axes.axis("off")

    # device and controller sides
    for x, text in ((1.6, "memory device"), (5.0, "bus"), (8.6, "controller")):
        axes.text(x, 8.45, text, ha="center", va="center", fontsize=10, weight="bold")

    for name, text, x, y, width, height, colour in BLOCKS:
        axes.add_patch(FancyBboxPatch((x - width / 2, y - height / 2), width, height,
                                      boxstyle="round,pad=0.02", facecolor=colour,
                                      edgecolor="black", linewidth=0.8))
        axes.text(x, y, text, ha="center", va="center", fontsize=7.5)

    for start, end, label, (dx, dy) in ARROWS:
        (xa, ya), (xb, yb) = edge_points(start, end)
        axes.annotate("", xy=(xb, yb), xytext=(xa, ya),
                      arrowprops=dict(arrowstyle="->", linewidth=1.0))
        axes.text((xa + xb) / 2 + dx, (ya + yb) / 2 + dy, label, fontsize=7,
                  ha="left" if dx else "center", va="center")

    # calibration replica and sideband
    (xa, ya), (xb, yb) = edge_points("cal", "drv")
    axes.annotate("", xy=(xb, yb), xytext=(xa, ya), arrowprops=dict(arrowstyle="<->", linewidth=0.8))
    axes.text(xa + 0.1, (ya + yb) / 2, "code, cmp_q", fontsize=7, va="center")
    axes.annotate("", xy=(2.9, 7.6), xytext=(7.2, 7.6),
                  arrowprops=dict(arrowstyle="<->", linewidth=0.8, linestyle="--"))
    axes.text(5.05, 7.75, "sideband (sb_req, sb_ack, 16-bit data)", fontsize=7, ha="center")
    axes.annotate("", xy=(6.95, 2.6), xytext=(6.95, 7.1),
                  arrowprops=dict(arrowstyle="->", linewidth=0.8, linestyle="--"))
    axes.plot([6.95, 7.2], [7.1, 7.1], color="black", linewidth=0.8, linestyle="--")
    axes.text(6.85, 5.4, "vref codes", fontsize=7, ha="right", rotation=90, va="center")
    axes.annotate("", xy=(10.0, 0.8), xytext=(10.25, 0.8),
                  arrowprops=dict(arrowstyle="->", linewidth=0.8))
    axes.plot([10.25, 10.25, 10.0], [0.8, 7.1, 7.1], color="black", linewidth=0.8, linestyle="--")
    axes.text(10.35, 4.0, "delay code, ld", fontsize=7, ha="left", rotation=90, va="center")
    axes.annotate("", xy=(7.2, 0.8), xytext=(5.6, 0.8),
                  arrowprops=dict(arrowstyle="->", linewidth=0.8))
    axes.text(5.5, 0.8, "dqs, dqsb\n(copy of the bus)", fontsize=7, ha="right", va="center")

    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


if __name__ == "__main__":
    draw()
