#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# slicer.py          Slicer offset before and after VREF trim
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from aldep import spice  # noqa: E402

# ---------------------------------------------------------------------------
# Conditions
# ---------------------------------------------------------------------------
SEEDS       = range(1, 21)
SIGMA_VT    = 12e-3       # V, threshold sigma of each input device
CENTRE_CODE = 46
CODES       = 64
PERIOD      = 156.25e-12
FIRST_EDGE  = 50e-12
SAMPLE_AT   = 140e-12     # after a cycle's clock edge, before the next one
GRID        = 16
RAW_SPAN    = 90e-3       # V, first search window either side of the tap
TRIM_SPAN   = 6e-3        # V, window either side of the predicted residual
MARGIN      = 1e-3        # V, added to each side of a bracket before a rescan
MAX_STEP    = 2e-12       # s, largest time step of the offset runs

# vref_dac seen from a slicer at code 46: 9.9 kohm at ss (7.1 at tt), so the
# largest value is used for every corner, with the mux's decoupling.
DAC_RES     = 10e3
DAC_CAP     = "240f"


# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------
def lsb(vddq):
    return 0.3 * vddq / 63


def threshold_shifts(seed):
    rng = np.random.default_rng(seed)
    return rng.normal(0.0, SIGMA_VT, 2)


def trim_code(offset, vddq):
    """Tap code that moves the slicer's threshold back to the code-46 tap."""
    code = CENTRE_CODE - int(np.rint(offset / lsb(vddq)))
    return min(max(code, 0), CODES - 1)


read_measures = spice.read_measures


def decisions(levels, vdd):
    """Output levels to bits. A level in the middle half of the supply
    means the slicer did not resolve, which is an error."""
    levels = np.asarray(levels, dtype=float)
    if levels.size == 0 or not np.all(np.isfinite(levels)):
        raise ValueError("no usable output levels")
    unresolved = np.abs(levels - vdd / 2) < vdd / 4
    if np.any(unresolved):
        raise ValueError(f"unresolved output at {np.flatnonzero(unresolved).tolist()}")
    return (levels > vdd / 2).astype(int)


def flip_bracket(inputs, bits):
    """Inputs either side of the point where the decision turns from 0 to 1.
    Where memory between cycles overlaps the two decisions, the overlap is
    the bracket, so long as it spans no more than two grid steps."""
    inputs = np.asarray(inputs, dtype=float)
    bits = np.asarray(bits, dtype=int)
    if inputs.size != bits.size or inputs.size < 2:
        raise ValueError("inputs and decisions do not match")
    order = np.argsort(inputs)
    inputs, bits = inputs[order], bits[order]
    if bits[0] != 0 or bits[-1] != 1:
        raise ValueError("the decision does not change inside the search window")

    low = inputs[bits == 0].max()
    high = inputs[bits == 1].min()
    step = (inputs[-1] - inputs[0]) / (inputs.size - 1)
    if low - high > 2 * step * (1 + 1e-9):
        raise ValueError("the decision is not monotonic in the input")
    return min(low, high), max(low, high)


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
def pad_wave(inputs):
    """Pad offsets from the code-46 tap, one a cycle, changing in the clock's
    low phase with a 15 ps 20-80% edge. Cycle 0 repeats the first input."""
    points = [f"0 {{v0{inputs[0]:+.6e}}}"]
    previous = inputs[0]
    for k, value in enumerate(inputs, start=1):
        start = FIRST_EDGE + (k - 1) * PERIOD + PERIOD / 2 + 5e-12
        points.append(f"{start:.6e} {{v0{previous:+.6e}}}")
        points.append(f"{start + 25e-12:.6e} {{v0{value:+.6e}}}")
        previous = value
    return " ".join(points)


def deck(header, netlist, pads, codes, shifts):
    cycles = len(pads[0])
    stop = FIRST_EDGE + (cycles + 1) * PERIOD
    lines = [
        "ALDEP slicer offset search",
        f".include {header}",
        f".include {netlist}",
        f".param v0 = {{vddq * (0.6 + 0.3 * {CENTRE_CODE} / 63)}}",
        "Vdd     vdd   0  {vdd}",
        "Vddc    vdd_c 0  {vdd}",
        "Vddq    vddq  0  {vddq}",
        "Vck     ck_s  0  PWL(0 0 25p {vdd} 78.125p {vdd} 103.125p 0 156.25p 0)"
        f" r=0 td={FIRST_EDGE:.6e}",
    ]
    for i, (inputs, code, (dvt_in, dvt_ref)) in enumerate(zip(pads, codes, shifts)):
        lines += [
            f"* slicer {i}: pad as the loaded bus, ref as vref_dac, own clock buffer",
            f"Vpad{i}  pad{i}_s 0  PWL({pad_wave(inputs)})",
            f"Rpad{i}  pad{i}_s pad{i}  25",
            f"Cpad{i}  pad{i}   0  200f",
            f"Vref{i}  ref{i}_s 0  {{vddq * (0.6 + 0.3 * {code} / 63)}}",
            f"Rref{i}  ref{i}_s ref{i}  {DAC_RES:g}",
            f"Cref{i}  ref{i}   0  {{{DAC_CAP}*cfac}}",
            f"Rck{i}   ck_s  ck{i}_a  100",
            f"Nca{i}p  ck{i}_b ck{i}_a vdd_c vdd_c pmos_lvt l=20n nfin=1",
            f"Nca{i}n  ck{i}_b ck{i}_a 0 0 nmos_lvt l=20n nfin=1",
            f"Ncb{i}p  clk{i} ck{i}_b vdd_c vdd_c pmos_lvt l=20n nfin=1",
            f"Ncb{i}n  clk{i} ck{i}_b 0 0 nmos_lvt l=20n nfin=1",
            f"X{i}     pad{i} ref{i} clk{i} q{i} qb{i} vdd 0 slicer"
            f" dvtp={dvt_in:.6e} dvtn={dvt_ref:.6e} {spice.wire_param()}",
            "* deserialiser input taken as 1 fF, plus 0.15 fF of wire",
            f"Cq{i}    q{i}  0  {{1.15f*cfac}}",
            f"Cqb{i}   qb{i} 0  {{1.15f*cfac}}",
        ]
    # A 2 ps largest step gave the same raw and residual offsets for all 20
    # seeds as 0.5 ps at tt, ss and ff, in a third of the CPU time: the step
    # control still takes fine steps through each decision (design notes 7.11).
    lines.append(f".tran 0.1p {stop:.6e} 0 {MAX_STEP:g}")
    for i in range(len(pads)):
        for k in range(1, cycles + 1):
            at = FIRST_EDGE + k * PERIOD + SAMPLE_AT
            lines.append(f".meas tran s{i}_{k} FIND v(q{i}) AT={at:.6e}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def simulate(run, pads, codes, shifts, vdd):
    folder = Path(os.environ["SIGNOFF_DIR"])
    name = f"offset_{run}"
    text = deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], pads, codes, shifts)
    log, _ = spice.run([(name, text)], folder)[name]
    cycles = len(pads[0])
    names = [f"s{i}_{k}" for i in range(len(pads)) for k in range(1, cycles + 1)]
    levels = np.reshape(read_measures(log, names), (len(pads), cycles))
    return [decisions(row, vdd) for row in levels]


# ---------------------------------------------------------------------------
# Search
# ---------------------------------------------------------------------------
def search(label, brackets, runs, codes, shifts, vdd):
    """Input-referred threshold of every slicer as an offset from the code-46
    tap. Each run narrows every bracket to one step of a GRID-point scan.

    Kickback raises the mean of the ref node by about 0.4 mV over its first
    2.4 ns, so a threshold near a grid point can fall on the other side of it
    in the next scan. Each bracket is widened by MARGIN before it is scanned
    again."""
    for run in range(runs):
        pads = [np.linspace(low, high, GRID) for low, high in brackets]
        bits = simulate(f"{label}{run}", pads, codes, shifts, vdd)
        brackets = []
        for seed, inputs, decided in zip(SEEDS, pads, bits):
            try:
                low, high = flip_bracket(inputs, decided)
            except ValueError as error:
                raise ValueError(f"seed {seed}, {label} scan {run}: {error}") from error
            brackets.append((low - MARGIN, high + MARGIN))
    return np.array([(low + high) / 2 for low, high in brackets])


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddq = float(os.environ["SIGNOFF_VDDQ"])
    shifts = [threshold_shifts(seed) for seed in SEEDS]
    count = len(shifts)

    # raw offset at the centre code, to 0.9 mV
    windows = [(-RAW_SPAN, RAW_SPAN)] * count
    raw = search("raw", windows, 2, [CENTRE_CODE] * count, shifts, vdd)

    # residual at the trimmed code, searched around its prediction
    codes = [trim_code(offset, vddq) for offset in raw]
    predicted = [offset + (code - CENTRE_CODE) * lsb(vddq) for offset, code in zip(raw, codes)]
    windows = [(centre - TRIM_SPAN, centre + TRIM_SPAN) for centre in predicted]
    residual = search("trim", windows, 1, codes, shifts, vdd)

    for offset in raw:
        print(f"raw_offset_mv = {1e3 * abs(offset):.3f}")
    for offset in residual:
        print(f"residual_offset_mv = {1e3 * abs(offset):.3f}")


def cli():
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError, spice.BenchFailure) as error:
        print(f"slicer.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(cli())
