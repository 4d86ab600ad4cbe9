#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# plot_scan.py        Worst slicer's scan at each corner, with openings
# -----------------------------------------------------------------------------
# Generates doc/figures/scan_<corner>.png from the scan.json that make scan
# leaves in build/scan/<corner>, and prints every slicer's opening.
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from aldep import scaneye  # noqa: E402


def draw(scan, found, path):
    """Error counts of one slicer over the scan, its trained point marked."""
    counts = np.asarray(scan["counts"])[found.slicer]
    delay_ps = np.asarray(scan["delay_ps"])[scan["delays"]]
    vref_mv = np.asarray(scan["vref_mv"])[scan["vrefs"]]
    words = np.asarray(scan["words"])
    rate = counts / (8.0 * words)

    figure, axes = plt.subplots(figsize=(4.2, 3.0), dpi=100)
    shown = np.log10(np.maximum(rate, 1e-4))
    image = axes.pcolormesh(delay_ps, vref_mv, shown, shading="nearest", cmap="magma_r", vmin=-4, vmax=0)
    axes.contour(delay_ps, vref_mv, (counts == 0).astype(float), levels=[0.5], colors="tab:cyan", linewidths=0.8)
    axes.plot(scan["delay_ps"][found.delay], scan["vref_mv"][found.vref], "x", color="tab:green", markersize=8,
              markeredgewidth=2)
    axes.set_xlabel("strobe delay (ps from code 0)")
    axes.set_ylabel("vref (mV)")
    axes.set_title(f"{scan['corner']}, slicer {found.slicer}: {found.height_mv:.1f} mV, {found.width_ps:.1f} ps",
                   fontsize=9)
    bar = figure.colorbar(image, ax=axes)
    bar.set_label("log10 errors a bit", fontsize=8)
    axes.tick_params(labelsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def report(scan, found):
    lines = [f"corner {scan['corner']}, {scan['window']} ctl cycles a point, "
             f"{len(scan['delays'])} delay codes by {len(scan['vrefs'])} vref codes"]
    for item in found:
        lines.append(f"slicer {item.slicer:2d}: trained vref {item.vref:2d}, delay {item.delay:3d}; "
                     f"vref {item.vref_lo}..{item.vref_hi} ({item.height_codes} codes, {item.height_mv:.1f} mV"
                     f"{', clipped' if item.vref_clipped else ''}; {item.below_mv:.1f} below, "
                     f"{item.above_mv:.1f} above), delay {item.delay_lo}..{item.delay_hi} ({item.width_codes} codes, "
                     f"{item.width_ps:.1f} ps{', clipped' if item.delay_clipped else ''})")
    least = scaneye.worst(found)
    lines.append(f"worst slicer {least.slicer}: {least.height_codes} codes, {least.height_mv:.1f} mV "
                 f"({least.below_mv:.1f} below and {least.above_mv:.1f} above the trained code"
                 f"{', clipped by the ladder' if least.vref_clipped else ''}); "
                 f"{least.width_codes} codes, {least.width_ps:.1f} ps")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="plot the worst slicer of each corner's scan")
    parser.add_argument("runs", nargs="+", type=Path, help="folders holding scan.json")
    parser.add_argument("--figures", type=Path, default=ROOT / "doc/figures")
    args = parser.parse_args()
    for run in args.runs:
        scan = scaneye.load(run / "scan.json")
        found = scaneye.openings(scan)
        text = report(scan, found)
        print(text)
        (run / "openings.txt").write_text(text + "\n")
        args.figures.mkdir(parents=True, exist_ok=True)
        draw(scan, scaneye.worst(found), args.figures / f"scan_{scan['corner']}.png")


if __name__ == "__main__":
    try:
        main()
    except scaneye.ScanError as error:
        print(f"scan plot cannot run: {error}", file=sys.stderr)
        sys.exit(1)
