#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# plot_training.py    Training and retrack trace of the drift case
# -----------------------------------------------------------------------------
# Generates doc/figures/training_trace.png from the drift trace that the model bench
# leaves in its tt folder (drift_trace.json).
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from aldep import drift  # noqa: E402

TRACE = ROOT / "build/signoff/aldep.sim.model/spec/model/tt/drift_trace.json"
OUT   = ROOT / "doc/figures/training_trace.png"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    trace_path = Path(argv[0]) if argv else TRACE
    out = Path(argv[1]) if len(argv) > 1 else OUT
    trace = drift.read_trace(trace_path)
    samples, points = trace["samples"], trace["checkpoints"]
    time = [sample["time"] for sample in samples]
    step = trace["step_time"]

    figure, (codes, conditions) = plt.subplots(2, 1, figsize=(8, 4.8), sharex=True, dpi=90,
                                               gridspec_kw={"height_ratios": [3, 2]})
    codes.plot(time, [s["delay_code"] for s in samples], color="tab:blue", linewidth=1, label="delay code")
    codes.plot(time, [s["vref_codes"][0] for s in samples], color="tab:orange", linewidth=1, label="vref even")
    codes.plot(time, [s["vref_codes"][1] for s in samples], color="tab:green", linewidth=1, label="vref odd")
    retracks = [p for p in points if p["kind"] == "retrack"]
    codes.plot([p["time"] for p in retracks], [p["delay_code"] for p in retracks], ".", color="black",
               markersize=4, label="retrack done")
    codes.set_ylabel("code (lane 0)")
    codes.set_ylim(-2, 140)

    conditions.plot(time, [s["temp"] for s in samples], color="tab:red", linewidth=1)
    conditions.set_ylabel("temperature (C)", color="tab:red")
    conditions.set_xlabel("model time (us)")
    supply = conditions.twinx()
    supply.plot(time, [1e3 * s["vdd"] for s in samples], color="tab:purple", linewidth=1)
    supply.set_ylabel("VDD = VDDQ (mV)", color="tab:purple")
    for axis in (codes, conditions):
        axis.axvline(step, color="grey", linestyle="--", linewidth=0.8)
        axis.grid(alpha=0.3)
    codes.text(step, 130, " supply step, then retracks", fontsize=7, color="grey")
    codes.text(time[0], 130, " training from reset", fontsize=7, color="grey")
    figure.suptitle(f"Training, supply step and temperature ramp on the {trace['corner']} lane model "
                    f"(model bench, parameters from schematic block runs)", fontsize=9)
    figure.legend(*codes.get_legend_handles_labels(), loc="upper center", ncol=4, fontsize=7, frameon=False,
                  bbox_to_anchor=(0.5, 0.95))
    figure.tight_layout(rect=(0, 0, 1, 0.92))
    figure.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
