#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# ser.py              Serialiser bit order, duty cycle and clock skew windows
# -----------------------------------------------------------------------------
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from aldep import spice, stimulus  # noqa: E402
from aldep.prbs import prbs7  # noqa: E402
from aldep.waveform import crossings, read_wrdata  # noqa: E402

# -----------------------------------------------------------------------------
# bench constants
# -----------------------------------------------------------------------------
UI         = 78.125e-12
WORD       = 8 * UI
T0         = 120e-12          # first rising ck1g6 edge and first word at their sources
EDGE       = 15e-12           # 20-80% edge of every bench source
SOURCE_OHM = 100
STEP       = 1e-12            # output step
STEP_MAX   = 2e-12            # largest time step; against 1 ps, tcq moves 0.4 ps and dcd 0.001 ps (tt)
LATENCY_UI = 7                # ck1g6 edge to the opening of bit 0 of its word, less tcq
FILL       = 1                # words that fill the tree and are not checked
DCD_MAX    = 2e-12
R_BUS      = 40.0             # bus termination at the pad; off-chip, so no rfac
SWING_CODE = 112              # applied code in half steps, near the typical calibration

# Every input toggles at every word, so each latch captures a change at each
# clock and a capture one word early or late turns every bit it carries.
WORD_A = prbs7(24)[16:]       # 0 0 1 0 1 0 0 0: single bits and a run of three
WORDS  = [WORD_A, 1 - WORD_A, WORD_A]

# Skew of a clock against its slower neighbour, positive late: ck6g4 against
# ck3g2 (stage C) and ck3g2, with ck6g4 beside it, against ck1g6 (stage B).
# Each stage retimes its inputs on its own clock, so one run skews both stages
# at once, and a failing run is repeated for each stage alone. The windows are
# run at a quarter of the faster clock's period and no further, to keep the
# bench within two CPU minutes.
SKEW_POINTS = {"c": (39e-12,), "b": (78e-12,)}
CLOCKS      = {"c": "ck6g4", "b": "ck3g2"}


class BenchError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# measurement
# -----------------------------------------------------------------------------
@dataclass
class Serial:
    tcq: float
    dcd: float
    errors: int
    bits: int
    edges_missing: int
    ui_min: float
    rise: float = float("nan")    # 20-80% edges of q
    fall: float = float("nan")

    def passes(self):
        return self.errors == 0 and self.edges_missing == 0 and self.dcd <= DCD_MAX


def serial_bits(words):
    """Serial order of the tree: d0 of each word first."""
    words = [np.asarray(word, dtype=int) for word in words]
    if not words or any(word.shape != (8,) for word in words):
        raise BenchError("every word must hold eight bits")
    return np.concatenate(words)


def measure_serial(time, q, vdd, bits, opening, first, ui=UI):
    """Edges and bits of q against the expected serial stream.

    Bit n of bits opens at opening + n * ui plus the tree's clock to q, which
    must lie within one UI. Bits from first on are checked. Returns a Serial;
    dcd is twice the gap between the mean delays of edges that open even and
    odd bits, so the difference of even and odd UI widths.
    """
    time = np.asarray(time, dtype=float)
    q = np.asarray(q, dtype=float)
    bits = np.asarray(bits, dtype=int)
    if not first >= 1 or first >= bits.size:
        raise BenchError(f"first checked bit {first} lies outside 1 to {bits.size - 1}")
    opens = [n for n in range(first, bits.size) if bits[n] != bits[n - 1]]
    if not any(n % 2 == 0 for n in opens) or not any(n % 2 for n in opens):
        raise BenchError("the stream needs edges that open both even and odd bits")
    if time.size < 2 or time[-1] < opening + (bits.size + 1) * ui:
        raise BenchError("the waveform ends before the last bit")
    level = 0.5 * vdd
    rises = crossings(time, q, level, "rise")
    falls = crossings(time, q, level, "fall")

    # edges
    delays = {0: [], 1: []}
    missing = 0
    found = []
    for n in range(first, bits.size):
        if bits[n] == bits[n - 1]:
            continue
        start = opening + n * ui
        candidates = rises if bits[n] else falls
        inside = candidates[(candidates >= start) & (candidates < start + ui)]
        if inside.size == 0:
            missing += 1
            continue
        found.append(inside[0])
        delays[n % 2].append(inside[0] - start)
    all_edges = np.sort(np.concatenate([rises, falls]))
    window = (all_edges >= opening + first * ui) & (all_edges < opening + bits.size * ui)
    extra = int(np.count_nonzero(window)) - len(found)

    # A tree that lost every edge of one parity has no duty cycle to speak of.
    if delays[0] and delays[1]:
        tcq = float(np.mean(delays[0] + delays[1]))
        dcd = 2 * abs(float(np.mean(delays[0])) - float(np.mean(delays[1])))
    else:
        tcq = float(np.mean(delays[0] + delays[1])) if found else 0.5 * ui
        dcd = float("inf")

    # bits at the UI centres
    centres = opening + (np.arange(first, bits.size) + 0.5) * ui + tcq
    seen = (np.interp(centres, time, q) > level).astype(int)
    errors = int(np.count_nonzero(seen != bits[first:]))
    gaps = np.diff(np.sort(found)) if len(found) > 1 else np.array([ui])
    return Serial(tcq, dcd, errors, bits.size - first, missing + max(extra, 0), float(gaps.min()))


def edge_2080(time, q, vdd, rising):
    """Mean 20-80% time of every complete edge of q in one direction."""
    time = np.asarray(time, dtype=float)
    q = np.asarray(q, dtype=float)
    direction = "rise" if rising else "fall"
    start = crossings(time, q, (0.2 if rising else 0.8) * vdd, direction)
    end = crossings(time, q, (0.8 if rising else 0.2) * vdd, direction)
    widths = []
    for t in start:
        later = end[end > t]
        if later.size:
            widths.append(later[0] - t)
    if not widths:
        raise BenchError(f"q makes no complete {direction} edge")
    return float(np.mean(widths))


def search_windows(points, passes):
    """Furthest point reached by each window before its first failure.

    points maps a window to its ascending skews. passes(skews) simulates the
    skews given (a window left out stays at its nominal alignment) and says
    whether every bit came out in order. Windows still open are run together,
    and a failing run is repeated for each window alone. Returns the furthest
    passing skew of each window, or 0 where the first point fails.
    """
    reached = {window: 0.0 for window in points}
    alive = sorted(points)
    steps = max(len(skews) for skews in points.values())
    for step in range(steps):
        alive = [window for window in alive if step < len(points[window])]
        if not alive:
            break
        trial = {window: points[window][step] for window in alive}
        if passes(trial):
            reached.update(trial)
            continue
        if len(alive) == 1:
            alive = []
            continue
        survivors = []
        for window in alive:
            if passes({window: trial[window]}):
                reached[window] = trial[window]
                survivors.append(window)
        alive = survivors
    return reached


# -----------------------------------------------------------------------------
# decks
# -----------------------------------------------------------------------------
def drive_pins(code):
    """drv pins ch c0 .. c6 for an applied code in half steps."""
    return " ".join("vdd" if code >> bit & 1 else "0" for bit in range(8))


def source(name, node, values):
    return f"V{name}  {node}_src  0  pwl({values})\nR{name}  {node}_src  {node}  {SOURCE_OHM}"


def ser_deck(corner, words, skew_b, skew_c, wave_file):
    """Bench clocks and words into ser8, loaded by the driver into 40 ohm."""
    bits = serial_bits(words)
    stop = T0 + (len(words) * 8 + LATENCY_UI + 1) * UI + max(skew_b + skew_c, 0.0) + 20e-12
    shifts = {"ck1g6": 0.0, "ck3g2": skew_b, "ck6g4": skew_b + skew_c}
    lines = [f"ser serialiser, ck3g2 {skew_b * 1e12:+.1f} ps, ck6g4 {skew_c * 1e12:+.1f} ps against ck3g2",
             f".include {corner.header}", f".include {corner.netlist}",
             f".include {ROOT / 'cells' / 'ser8.sp'}", f".include {ROOT / 'cells' / 'drv.sp'}", "",
             "Vdd   vdd   0  {vdd}", "Vddq  vddq  0  {vddq}", ""]

    # Clocks. A clock whose first edge would straddle t = 0 starts a period
    # later from its low rail: at ss and -20 C the operating point with stage
    # C's clock at mid-rail has no solution.
    for name, freq in (("ck1g6", 1.6e9), ("ck3g2", 3.2e9), ("ck6g4", 6.4e9)):
        first = T0 + shifts[name]
        while first < EDGE / 0.6 / 2:
            first += 1 / freq
        lines.append(source(name, name, stimulus.pwl_clock(freq, first, stop, 0, "vdd", EDGE)))

    # words, d<i> carrying bit i
    for i in range(8):
        lines.append(source(f"d{i}", f"d{i}", stimulus.pwl_bits(bits[i::8], WORD, T0, 0, "vdd", EDGE)))

    # input wires
    for node in [f"d{i}" for i in range(8)] + ["ck1g6", "ck3g2", "ck6g4"]:
        lines.append(f"Cw_{node}  {node}  0  {{0.15f*cfac}}")

    lines += ["",
              "Xser  d0 d1 d2 d3 d4 d5 d6 d7  ck1g6 ck3g2 ck6g4  q qb  vdd 0  ser8",
              f"Xdrv  q qb vdd {drive_pins(SWING_CODE)} pad vdd vddq 0  drv {spice.wire_param('wire_leg')}",
              f"Rbus  vddq  pad  {R_BUS:g}", "",
              "* KLU gives the same edges within 0.001 ps and takes 10 to 20% less CPU",
              ".options klu",
              ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=8",
              f"tran {STEP:g} {stop:g} 0 {STEP_MAX:g}",
              f"wrdata {wave_file} v(q) v(qb) v(vdd)", ".endc", ".end", ""]
    return "\n".join(lines)


# -----------------------------------------------------------------------------
# run
# -----------------------------------------------------------------------------
def simulate(corner, name, skew_b, skew_c):
    wave_file = f"{name}.txt"
    done = spice.run([spice.Job(name, ser_deck(corner, WORDS, skew_b, skew_c, wave_file), (wave_file,))],
                     corner.folder)
    _, place = done[name]
    try:
        time, columns = read_wrdata(place / wave_file)
    except ValueError as error:
        raise BenchError(str(error)) from error
    for column in ("v(q)", "v(qb)", "v(vdd)"):
        if column not in columns:
            raise BenchError(f"{name}: {wave_file} lacks {column}")
    bits = serial_bits(WORDS)
    vdd = float(np.median(columns["v(vdd)"]))
    opening = T0 + LATENCY_UI * UI + skew_b + skew_c
    serial = measure_serial(time, columns["v(q)"], vdd, bits, opening, 8 * FILL)
    complement = measure_serial(time, columns["v(qb)"], vdd, 1 - bits, opening, 8 * FILL)
    serial.rise = edge_2080(time, columns["v(q)"], vdd, True)
    serial.fall = edge_2080(time, columns["v(q)"], vdd, False)
    return serial, complement


def main():
    corner = spice.corner_from_environment()
    runs = []

    # nominal alignment
    serial, complement = simulate(corner, "nominal", 0.0, 0.0)
    runs.append(serial)

    # skew windows, early then late
    def passes(side, sign, skews):
        skew_b, skew_c = sign * skews.get("b", 0.0), sign * skews.get("c", 0.0)
        name = "skew_" + side + "".join(f"_{key}{skews[key] * 1e12:.0f}" for key in sorted(skews))
        result, _ = simulate(corner, name, skew_b, skew_c)
        runs.append(result)
        print(f"ser {name}: ck3g2 {skew_b * 1e12:+.0f} ps on ck1g6, ck6g4 {skew_c * 1e12:+.0f} ps on ck3g2, "
              f"{result.errors} bit errors, {result.edges_missing} edges missing or extra, "
              f"dcd {result.dcd * 1e12:.2f} ps, {'passes' if result.passes() else 'fails'}")
        return result.passes()

    windows = {}
    for side, sign in (("early", -1), ("late", 1)):
        reached = search_windows(SKEW_POINTS, lambda skews: passes(side, sign, skews))
        for key, skew in reached.items():
            windows[(key, side)] = skew
            furthest = SKEW_POINTS[key][-1]
            if skew == furthest:
                note = f"passed at {skew * 1e12:.0f} ps, the furthest point searched, so its edge lies beyond"
            elif skew > 0:
                note = f"passed at {skew * 1e12:.0f} ps and failed at the next point searched"
            else:
                note = f"failed at {SKEW_POINTS[key][0] * 1e12:.0f} ps"
            print(f"ser {CLOCKS[key]} {side} window: {note}")

    figures = [
        ("tcq_ps", 1e12 * serial.tcq),
        ("dcd_ps", 1e12 * serial.dcd),
        ("ui_min_ps", 1e12 * serial.ui_min),
        ("qb_lag_ps", 1e12 * (complement.tcq - serial.tcq)),
        ("q_rise_ps", 1e12 * serial.rise),
        ("q_fall_ps", 1e12 * serial.fall),
        ("bit_errors_ser", serial.errors + serial.edges_missing + complement.errors + complement.edges_missing),
        ("bits_ser", serial.bits),
        ("bits_swept", sum(run.bits for run in runs)),
        ("skew_c_early_ps", 1e12 * windows[("c", "early")]),
        ("skew_c_late_ps", 1e12 * windows[("c", "late")]),
        ("skew_b_early_ps", 1e12 * windows[("b", "early")]),
        ("skew_b_late_ps", 1e12 * windows[("b", "late")]),
    ]
    for name, value in figures:
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    sys.stdout.flush()


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spice.BenchFailure, ValueError) as error:
        print(f"ser bench: {error}", file=sys.stderr)
        sys.exit(1)
