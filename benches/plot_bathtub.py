#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# plot_bathtub.py     Bathtub of the ss lane model at the trained codes
# -----------------------------------------------------------------------------
# Generates doc/figures/bathtub_ss.png from the committed ss lane model
# (tests/cases/lane_model_ss.json), at the codes that the logic trains on it.
import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

from aldep import lanemodel, spice, stateye  # noqa: E402
import model as model_bench  # noqa: E402

PARAMS     = ROOT / "tests" / "cases" / "lane_model_ss.json"
OUT        = ROOT / "doc" / "figures" / "bathtub_ss.png"
WORK       = ROOT / "build" / "bathtub_ss"
NOISE_MV   = 3.0
JITTER_PS  = 0.8
PHASES     = 256              # phases per UI
FLOOR      = 1e-15
CEILING    = 1e-3


def curves(model, codes, offsets):
    """Bathtub of each slicer at its own threshold through its trained instant."""
    delay = codes["delay_code"]
    found = []
    for instant, code, offset in zip(model_bench.sampling_offsets(model, delay), codes["vref_codes"], offsets):
        phase, ratio = stateye.bathtub(model, instant, model.vref(code) + offset, NOISE_MV, JITTER_PS, PHASES)
        found.append((phase, ratio))
    return found


def draw(found, codes, out):
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for (phase, ratio), label, colour in zip(found, ("even slicer", "odd slicer"), ("tab:blue", "tab:orange")):
        axis.semilogy(phase / lanemodel.UI, np.clip(ratio, 1e-30, 1), color=colour, label=label)
    axis.axvline(0.0, color="black", linewidth=0.8, linestyle="--", label="trained phase")
    axis.axhline(stateye.BER, color="grey", linewidth=0.6)
    axis.set_ylim(FLOOR, CEILING)
    axis.set_xlim(-0.6, 0.6)
    axis.set_xlabel("sampling phase from the trained point (UI)")
    axis.set_ylabel("estimated bit error ratio")
    axis.set_title(f"ss bathtub, lane model estimate with {NOISE_MV:g} mV rms noise and {JITTER_PS:g} ps rms "
                   f"jitter assumed\ncodes vref {codes['vref_codes'][0]}/{codes['vref_codes'][1]}, "
                   f"delay {codes['delay_code']} (the logic's training on the model)", fontsize=9)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    figure.savefig(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="bathtub of the ss lane model")
    parser.add_argument("--params", type=Path, default=PARAMS)
    parser.add_argument("--out", type=Path, default=OUT)
    options = parser.parse_args(argv)
    parameters = json.loads(options.params.read_text())
    model = lanemodel.LaneModel(parameters)
    offsets = tuple(parameters["slicer"]["offsets"])
    WORK.mkdir(parents=True, exist_ok=True)
    codes = model_bench.train_codes(options.params, WORK, offsets)
    if not codes["locked"]:
        raise spice.BenchFailure(f"the logic did not lock on {options.params}")
    found = curves(model, codes, offsets)
    draw(found, codes, options.out)

    print(f"vref_codes = {codes['vref_codes'][0]} {codes['vref_codes'][1]}")
    print(f"delay_code = {codes['delay_code']}")
    for (phase, ratio), name in zip(found, ("e", "o")):
        early, late = stateye.opening(phase, ratio)
        centre = ratio[int(np.argmin(np.abs(phase)))]
        print(f"width_1e12_{name}_ui = {(late - early) / lanemodel.UI:.3f}")
        print(f"early_edge_{name}_ps = {early * 1e12:.2f}")
        print(f"late_edge_{name}_ps = {late * 1e12:.2f}")
        print(f"ratio_at_trained_{name} = {centre:.3g}")
    print(f"wrote {options.out}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.BenchFailure, lanemodel.ModelError, OSError, ValueError, KeyError) as error:
        print(f"plot_bathtub: {error}", file=sys.stderr)
        sys.exit(1)
