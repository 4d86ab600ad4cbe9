#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# lane.py             Transistor lane deck and its measurements
# -----------------------------------------------------------------------------
import math
import os
import re
import signal
import sys
import threading
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

from aldep import align, codes, energy, eye, prbs, spice, stimulus, waveform  # noqa: E402
import strobe as strobe_bench  # noqa: E402

# -----------------------------------------------------------------------------
# timing
# -----------------------------------------------------------------------------
UI         = 78.125e-12
WORD       = 8 * UI
T0         = 200e-12          # first rising edge of every bench clock at its source
EDGE       = 15e-12           # 20-80% edge of bench sources
SOURCE_OHM = 100

CHECK_BITS  = 127             # one PRBS7 period
SKIP_BITS   = 16              # start-up bits left out of the eye
MAX_SLIP    = 16
PRE_DATA_BITS = 24            # received bits that may precede bit 0 in the first words read

# The delay line takes its code about 0.9 ns after T0, while the first bits
# arrive, so the bits before the clocks run steadily are start-up. The stop
# leaves room for that, for a word's worth of alignment and for the
# deserialiser, which reads a word about 7 UI after its last bit is sampled.
SETTLE_BITS = 6
DES_LATENCY = 8 * UI
STEADY      = 3e-12           # clock period error of a steady clock

# When each serialiser input takes word m, in 1.6 GHz periods after the
# word's first clock edge T0 + m * WORD (inside the input's allowed window).
DATA_START = 0.05

# -----------------------------------------------------------------------------
# solver
# -----------------------------------------------------------------------------
# The reference is gear at a 1 ps largest step. The lane runs trap: at
# 2.5 ps it gave, with the reference's codes, the same bits and an eye
# 0.73 mV lower at tt and 0.28 mV at ss, where gear at 3 ps was 3.1 and
# 1.1 mV lower and trap at 3 ps 1.3 mV at tt. At ff trap at 2.5 ps stopped
# at the predriver (timestep too small), and trap at 2 ps gave the same bits
# over 140 and an eye 0.04 mV lower. KLU gives the same waveforms (within
# 2 nV over the lane's first 2 ns) 10% faster, but breaks .noise, so it
# stays in this bench's own decks. On the trained codes with mismatched
# slicers, trap at 2 ps stopped at ff 1.3 ns in (timestep too small in the
# bus ladder, whose sections ring near 340 GHz), and gear at 2 ps stopped
# 2.5 ns in; trap at 1.5 ps ran through, so ff takes 1.5 ps.
#
# The lane starts from its own operating point at its sources' values at
# time zero, so that every node starts settled. At ff (-20 C) the strobe
# path's operating point has no solution by itself, even with every named
# node held: the cold devices leave near-floating internal nodes. A 10 Gohm
# shunt on every node lets it converge and moves vref_e and vref_o by 0.05
# and 0.09 mV from the reference networks' own operating point; 100 Gohm
# does not converge. Any run whose operating point still fails starts from
# uic with every named node of the reference networks at its own level.
REFERENCE = {"step": 1e-12, "options": "method=gear klu", "start": "op"}
FAST      = {"tt": {"step": 2.5e-12, "options": "method=trap klu", "start": "op"},
             "ss": {"step": 2.5e-12, "options": "method=trap klu", "start": "op"},
             "ff": {"step": 1.5e-12, "options": "method=trap klu", "start": "op", "shunt": 1e10}}
NO_START  = ("Transient op failed", "operating point could not be simulated")

# -----------------------------------------------------------------------------
# loads and bus
# -----------------------------------------------------------------------------
I_LINE     = 6.25e-3          # aggressor and strobe bench current
C_TX_BENCH = 200e-15          # bench pad capacitance at the aggressors' and strobe's tx

# The byte's seven other lanes and the spine's wire hang on each strobe phase,
# lumped: the spine's 75 ohm branches add about 1 ps.
OTHER_LANES_CLOCK_FF = 7 * strobe_bench.LANE_CLOCK_FF
SPINE_FF             = strobe_bench.SPINE_UM * strobe_bench.SPINE_FF_PER_UM
RTL_INPUT_FF         = 1.0    # deserialiser outputs into the controller's flip-flops

WIRE_FF          = 0.15       # wire load of every net between the lane's blocks, times cfac
BENCH_MODELS     = ("bus", "strobe_bus")
SUPPLIES         = ("0", "vdd", "vddq", "vdd_strobe", "vterm", "vterm_strobe")

TERMINATION_NODE = "xbus.dq_t"   # victim side of the bus's 40 ohm termination
TERMINATION_OHM  = 40.0
LANES_PER_STROBE = 8

LOAD_AT    = T0               # the lane toggles the delay line's load pin once

PROGRESS_STEPS = 10


class LaneFailure(RuntimeError):
    pass


def log(text):
    print(f"lane: {text}", flush=True)


# -----------------------------------------------------------------------------
# files
# -----------------------------------------------------------------------------
def subcircuits(text):
    """{name: text} of every subcircuit in a netlist."""
    return {match[1].lower(): match[0] for match in
            re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", text)}


def circuit_text(netlist):
    """Leaves from the netlist and their parents from cells/."""
    leaves = subcircuits(Path(netlist).read_text())
    parts = list(leaves.values())
    for path in sorted((ROOT / "cells").glob("*.sp")):
        for name, text in subcircuits(path.read_text()).items():
            if name not in leaves:
                parts.append(text)
    return "\n\n".join(parts) + "\n"


# -----------------------------------------------------------------------------
# deck
# -----------------------------------------------------------------------------
def source(name, node, values, volts=True):
    """A bench PWL source; a voltage source sits behind SOURCE_OHM."""
    if volts:
        return f"V{name} {node}_src 0 PWL({values})\nR{name} {node}_src {node} {SOURCE_OHM}\n"
    return f"I{name} {node} 0 PWL({values})\n"


def tie(code, width):
    """Static code pins tied to the rails, least significant bit first."""
    return ["vdd" if bit else "0" for bit in codes.code_bits(code, width)]


def swing_pins(swing):
    """drv's swing pins for the applied code."""
    import driver as driver_bench
    pins = getattr(driver_bench, "code_pins", None)
    if pins is None:
        raise LaneFailure("benches/driver.py gives no code_pins for drv's swing pins")
    return pins(swing)


class Deck:
    def __init__(self, corner, title, settings):
        self.settings = settings
        self.lines = [f"* {title} at {corner.name}", f".include {corner.header}",
                      f".include {corner.folder / 'circuit.sp'}",
                      f".include {ROOT / 'benches' / 'channel.sp'}", "",
                      "Vdd vdd 0 {vdd}", "Vddq vddq 0 {vddq}", ""]

    def add(self, lines):
        self.lines += list(lines)

    def transient(self, t_stop, vectors, name, progress=False):
        """Transient from the deck's operating point, or from uic where the settings say so;
        with progress, it stops every tenth of t_stop so that the log shows the simulated time."""
        step = self.settings["step"]
        start = " uic" if self.settings.get("start") == "uic" else ""
        options = self.settings["options"]
        if self.settings.get("shunt"):
            options += f" rshunt={self.settings['shunt']:g}"
        lines = ["", f".options {options}", f".tran {step:g} {t_stop:g} 0 {step:g}{start}",
                 ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
                 # only the vectors written are kept: a third of the memory,
                 # and 4% less CPU in a 2.5 ns ff lane
                 f"save {' '.join(vectors)}"]
        if progress:
            marks = [t_stop * k / PROGRESS_STEPS for k in range(1, PROGRESS_STEPS)]
            lines += [f"stop when time > {marks[0]:.6g}", "run"]
            for mark in marks[1:]:
                lines += ["delete all", f"stop when time > {mark:.6g}", "resume"]
            lines += ["delete all", "resume"]
        else:
            lines += ["run"]
        lines += [f"wrdata {name} {' '.join(vectors)}", ".endc", ".end", ""]
        return "\n".join(self.lines + lines)


def bench_clocks(t_stop):
    return [source(name, name, stimulus.pwl_clock(freq, T0, t_stop, 0, "vdd", EDGE))
            for name, freq in (("ck1g6", 1.6e9), ("ck3g2", 3.2e9), ("ck6g4", 6.4e9))]


def device_lines(bits, swing, t_stop, t_launch):
    """Bench clocks and words, the device's serialiser and driver, the bus and aggressors."""
    lines = bench_clocks(t_stop)

    # d_k carries bit 8m + k of word m
    for k in range(8):
        t0 = T0 + DATA_START * WORD
        lines.append(source(f"d{k}", f"d{k}", stimulus.pwl_bits(bits[k::8], WORD, t0, 0, "vdd", EDGE)))

    lines += ["", "xser d0 d1 d2 d3 d4 d5 d6 d7 ck1g6 ck3g2 ck6g4 ser_q ser_qb vdd 0 ser8",
              f"xdrv ser_q ser_qb vdd {swing_pins(swing)} dq_tx vdd vddq 0 drv {spice.wire_param('wire_leg')}", "",
              "Vterm vterm 0 {vddq}",
              "xbus dq_tx dq_rx ag1_tx ag1_rx ag2_tx ag2_rx vterm 0 bus"]
    for name, shift in (("ag1", 40), ("ag2", 80)):
        aggressor = np.roll(bits, -shift)
        lines.append(source(name, f"{name}_tx", stimulus.pwl_current_bits(aggressor, UI, t_launch, I_LINE, EDGE),
                            volts=False))
        lines.append(f"C{name} {name}_tx 0 {C_TX_BENCH:g}")
    return lines + [""]


def strobe_pair(bits, t_launch):
    """Strobe pair from bench current sources on the strobe bus, its own termination supply."""
    bits = np.asarray(bits)
    return ["Vterm_strobe vterm_strobe 0 {vddq}",
            "xstb dqs_tx dqs_rx dqsb_tx dqsb_rx vterm_strobe 0 strobe_bus",
            source("dqs", "dqs_tx", stimulus.pwl_current_bits(bits, UI, t_launch, I_LINE, EDGE), volts=False),
            source("dqsb", "dqsb_tx", stimulus.pwl_current_bits(1 - bits, UI, t_launch, I_LINE, EDGE), volts=False),
            f"Cdqs dqs_tx 0 {C_TX_BENCH:g}", f"Cdqsb dqsb_tx 0 {C_TX_BENCH:g}"]


def strobe_path(delay_pins, byte_load=True):
    """Receiver, delay line and clock drivers on the strobe path's own supply."""
    lines = ["Vdd_strobe vdd_strobe 0 {vdd}",
             "xsrx dqs_rx dqsb_rx sclk sclkb vdd_strobe 0 strobe_rx",
             f"xdly sclk sclkb {delay_pins} ld ie io vdd_strobe 0 strobe_dly",
             "xdist ie io clk_e clk_o vdd_strobe 0 clk_dist"]
    if byte_load:
        byte = f"{{{OTHER_LANES_CLOCK_FF:g}f+{SPINE_FF:g}f*cfac}}"
        lines += [f"Cbyte_e clk_e 0 {byte}", f"Cbyte_o clk_o 0 {byte}"]
    return lines + [""]


def receiver_lines(vref_e, vref_o, shifts=(0.0, 0.0)):
    vref_pins = " ".join(tie(vref_e, 6) + tie(vref_o, 6))
    return [f"xvref {vref_pins} vref_e vref_o vddq vdd 0 vref_dac"] + \
        slicer_lines("dq_rx", "vref_e", "vref_o", shifts)


def slicer_lines(data, ref_e, ref_o, shifts=(0.0, 0.0)):
    """Both slicers and the deserialiser, its outputs into the controller's flip-flops.

    shifts are the threshold shifts (dvtp, dvtn) of the even slicer's input
    devices; the odd slicer carries them with opposite signs."""
    dvtp, dvtn = (float(value) for value in shifts)
    lines = [f"xse {data} {ref_e} clk_e se seb vdd 0 slicer dvtp={dvtp:.6e} dvtn={dvtn:.6e} {spice.wire_param()}",
             f"xso {data} {ref_o} clk_o so sob vdd 0 slicer dvtp={-dvtp:.6e} dvtn={-dvtn:.6e} {spice.wire_param()}",
             "xdes se so clk_e clk_o q0 q1 q2 q3 q4 q5 q6 q7 rck vdd 0 des"]
    return lines + [f"Cq{k} q{k} 0 {RTL_INPUT_FF * 1e-15:g}" for k in range(8)] + \
        [f"Crck rck 0 {2 * RTL_INPUT_FF * 1e-15:g}", ""]


def wire_loads(lines):
    """0.15 fF x cfac on every top-level net that reaches one of the lane's blocks; the
    supplies, the bench's channels and its source nodes carry none."""
    nets = []
    for line in lines:
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        pins = [word for word in words[1:] if "=" not in word]
        if len(pins) < 2:
            raise LaneFailure(f"an instance line without pins: {line}")
        if pins[-1].lower() in BENCH_MODELS:
            continue
        for net in pins[:-1]:
            if net.lower() not in SUPPLIES and net not in nets:
                nets.append(net)
    return [f"Cw_{net} {net} 0 {{{WIRE_FF:g}f*cfac}}" for net in nets]


# From uic, every named node of the reference networks (vref_dac's ladder,
# mux trees and code complements included) starts at its level in their own
# operating point; the networks meet the rest of the lane only at gates. The
# devices' internal nodes cannot be set, so the vrefs still fall by tens of
# mV over the first ns and recover slowly; the vref_start figure shows it.
REFERENCE_TAPS = {"t_cal": "xdrv.t_cal", "t_dn": "xdrv.t_dn", "t_up": "xdrv.t_up"}
REFERENCE_NODES = ("xdrv.t_cal", "xdrv.t_dn", "xdrv.t_up", "vref_e", "vref_o")


def reference_job(corner, vref_e, vref_o):
    """Operating point of the reference networks alone, named as in the lane,
    with every node written to an ASCII raw file."""
    vref_pins = " ".join(tie(vref_e, 6) + tie(vref_o, 6))
    deck = Deck(corner, "ALDEP reference levels", REFERENCE)
    deck.add([".subckt drv_references vddq vss t_cal t_dn t_up", "Xref vddq vss t_cal t_dn t_up dev_ref",
              ".ends drv_references", "xdrv vddq 0 t_cal t_dn t_up drv_references",
              f"xvref {vref_pins} vref_e vref_o vddq vdd 0 vref_dac",
              ".control", "set filetype=ascii", "op", "write references.raw all", ".endc", ".end", ""])
    return spice.Job("references", "\n".join(deck.lines), ("references.raw",))


def read_references(path):
    """{lane node: DC level} of every node of the reference networks' operating
    point (an ASCII raw file), device-internal nodes and the supplies left out."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise LaneFailure(f"the reference operating point cannot be read ({error})") from error
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        names_at, values_at = lines.index("Variables:") + 1, lines.index("Values:") + 1
        names = [line.split()[1] for line in lines[names_at:names_at + count]]
        words = " ".join(lines[values_at:]).split()
        values = [float(word) for word in words[1:]]
    except (StopIteration, ValueError, IndexError) as error:
        raise LaneFailure(f"the reference operating point in {path} is garbled ({error})") from error
    if len(values) != count or len(names) != count or words[0] != "0":
        raise LaneFailure(f"the reference operating point in {path} holds {len(values)} values for {count} names")
    if not all(math.isfinite(value) for value in values):
        raise LaneFailure(f"the reference operating point in {path} holds a non-finite value")
    levels = {}
    for name, value in zip(names, values):
        match = re.fullmatch(r"v\(([^()#]+)\)", name)
        if match and match[1] not in ("vdd", "vddq"):
            levels[REFERENCE_TAPS.get(match[1], match[1])] = value
    missing = [node for node in REFERENCE_NODES if node not in levels]
    if missing or not any(node.startswith("xvref.") for node in levels):
        raise LaneFailure(f"the reference operating point in {path} lacks {missing or 'vref_dac inner nodes'}")
    return levels


def initial_lines(levels):
    return [f".ic v({node})={value:.9f}" for node, value in levels.items()]


def lane_job(corner, bits, swing, vrefs, delay, t_stop, levels, settings, shifts=(0.0, 0.0), name="lane"):
    """The whole lane: vrefs holds the even and odd slicers' codes, shifts the
    even slicer's input threshold shifts (the odd one takes their negatives)."""
    t_launch = T0
    deck = Deck(corner, "ALDEP lane", settings)
    deck.add(device_lines(bits, swing, t_stop, t_launch))
    deck.add(strobe_pair(np.arange(bits.size + 8) % 2, t_launch))
    deck.add(strobe_path(" ".join(tie(delay, 7))))
    deck.add([source("ld", "ld", f"0 0 {LOAD_AT:g} 0 {LOAD_AT + EDGE / 0.6:g} {{vdd}}")])
    deck.add(receiver_lines(*vrefs, shifts))
    deck.add(["", "* wire loads"] + wire_loads(deck.lines) + [""])
    if settings.get("start") == "uic":
        deck.add(initial_lines(levels))
    vectors = ["v(dq_tx)", "v(dq_rx)", "v(clk_e)", "v(clk_o)", "v(rck)", "v(vref_e)", "v(vref_o)",
               "v(dqs_rx)", "v(dqsb_rx)", f"v({TERMINATION_NODE})"] + [f"v(q{k})" for k in range(8)]
    vectors += ["i(vdd)", "i(vddq)", "i(vdd_strobe)", "i(vterm_strobe)"]
    vectors += [f"{kind}({prefix}ck{rate}{suffix})" for rate in ("1g6", "3g2", "6g4")
                for kind, prefix, suffix in (("v", "", "_src"), ("i", "v", ""))]
    text = deck.transient(t_stop, vectors, f"{name}.dat", progress=True)
    return spice.Job(name, text, (f"{name}.dat",))


# -----------------------------------------------------------------------------
# measurement
# -----------------------------------------------------------------------------
def steady_from(crossings, period, tolerance=STEADY):
    """Time of the first crossing from which every interval lies within tolerance of period."""
    crossings = np.asarray(crossings, dtype=float)
    if crossings.size < 4:
        raise LaneFailure(f"a clock has {crossings.size} crossings; it never ran steadily")
    uneven = np.flatnonzero(np.abs(np.diff(crossings) - period) > tolerance)
    first = 0 if uneven.size == 0 else uneven[-1] + 1
    if first >= crossings.size - 3:
        raise LaneFailure(f"the clock is still uneven at {crossings[first] * 1e9:.3f} ns")
    return float(crossings[first])


def received_words(t, columns, vdd, t_first):
    """Deserialiser words at rck's rising edges after t_first, q0 first in each word."""
    edges = waveform.crossings(t, columns["v(rck)"], vdd / 2, "rise")
    edges = edges[(edges > t_first) & (edges < t[-1])]
    if edges.size < 2:
        raise LaneFailure(f"rck has {edges.size} edges after {t_first * 1e9:.2f} ns; the deserialiser clock did not run")
    words = np.stack([waveform.sample(t, columns[f"v(q{k})"], edges) for k in range(8)], axis=1)
    bad = (words > 0.2 * vdd) & (words < 0.8 * vdd)
    if bad.any():
        where = edges[np.flatnonzero(bad.any(axis=1))[0]]
        raise LaneFailure(f"a deserialiser output is between levels at rck's edge at {where * 1e9:.3f} ns")
    return edges, (words > vdd / 2).astype(np.uint8)


def serial_bits(words):
    return align.words_to_serial(np.asarray(words, dtype=np.uint8), list(range(8)))


def eye_middle(t, v, bits, ui, t_first, found, skip, steps=256):
    """Time of the middle of the eye's opening at its centre level, for bit 0.

    The opening is the run of instants, contiguous with the eye's best phase,
    where every one lies above the centre level and every zero below it. Its
    middle, not the best phase, is the eye centre: the top of a wide eye is
    flat to within millivolts, so the best phase wanders over it.
    """
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    bits = prbs.bit_array(bits)
    best = t_first + found.latency_ui * ui + found.phase
    offsets = np.arange(-steps, steps + 1) * ui / steps
    index = np.arange(bits.size)
    instants = best + index * ui
    usable = (index >= skip) & (instants + offsets[0] >= t[0]) & (instants + offsets[-1] <= t[-1])
    ones, zeros = usable & (bits == 1), usable & (bits == 0)
    if ones.sum() < eye.MIN_LEVELS or zeros.sum() < eye.MIN_LEVELS:
        raise LaneFailure("too few bits to find the eye's middle")
    low = np.interp(instants[ones, None] + offsets, t, v).min(axis=0)
    high = np.interp(instants[zeros, None] + offsets, t, v).max(axis=0)
    is_open = (low > found.centre) & (high < found.centre)
    if not is_open[steps]:
        raise LaneFailure("the eye is closed at its own best phase")
    first = last = steps
    while first > 0 and is_open[first - 1]:
        first -= 1
    while last < offsets.size - 1 and is_open[last + 1]:
        last += 1
    return best + (offsets[first] + offsets[last]) / 2


def slicer_sampling(t, data, threshold, crossings, bits, centre, ui, checked):
    """Signed offset of a slicer's clock crossings from the eye centre, and its smallest margin.

    centre is the eye centre of bit 0; the crossing nearest centre + i * ui
    samples bit i. Only crossings of the checked bits (a range of bit
    indices) count. The offset is the mean of crossing minus centre, so a
    positive offset samples late; the margin is the smallest distance of the
    data from the threshold on the side of the bit sent, negative when a
    bit is on the wrong side.
    """
    crossings = np.asarray(crossings, dtype=float)
    bits = prbs.bit_array(bits)
    if crossings.size == 0:
        raise LaneFailure("the slicer's clock has no crossings")
    index = np.rint((crossings - centre) / ui).astype(int)
    keep = (index >= checked.start) & (index < checked.stop) & (index < bits.size) & (index >= 0)
    if keep.sum() < 8:
        raise LaneFailure(f"only {keep.sum()} clock crossings fall on the checked bits")
    crossings, index = crossings[keep], index[keep]
    offset = float(np.mean(crossings - (centre + index * ui)))
    level = waveform.sample(t, data, crossings) - waveform.sample(t, threshold, crossings)
    margin = float(np.min(np.where(bits[index] == 1, level, -level)))
    return offset, margin, int(keep.sum())


def period_mean(t, v, t_from, period):
    """Mean of v over one period from t_from, by the trapezoid rule on the run's own time points."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise LaneFailure("a waveform's time and values do not match")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or np.any(np.diff(t) <= 0):
        raise LaneFailure("a waveform holds non-finite values or time that does not rise")
    t_to = t_from + period
    if not period > 0 or t_from < t[0] or t_to > t[-1]:
        raise LaneFailure(f"the span {t_from * 1e9:.3f} to {t_to * 1e9:.3f} ns is outside the run "
                          f"({t[0] * 1e9:.3f} to {t[-1] * 1e9:.3f} ns)")
    inside = (t > t_from) & (t < t_to)
    times = np.concatenate([[t_from], t[inside], [t_to]])
    values = np.interp(times, t, v)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / (2 * period))


def vref_start(t, v, t_first, period):
    """A vref's level at the first checked bit less its level at the end of the run, each
    averaged over one clock period so that the slicer's kickback does not count: the
    first period is centred on the first checked bit, the last one ends with the run."""
    t = np.asarray(t, dtype=float)
    if t.size < 2:
        raise LaneFailure("a vref waveform has fewer than two points")
    return period_mean(t, v, t_first - period / 2, period) - period_mean(t, v, t[-1] - period, period)


def energy_parts(t, columns, vdd, vddq, t0, t1):
    """Energy per bit of each part, in pJ: the lane's supplies, the victim's termination,
    an eighth of the strobe path's supply and of the strobe pair's terminations, and the bench clocks."""
    rate = 1 / UI
    share = 1 / LANES_PER_STROBE

    def part(pairs):
        return energy.energy_pj_per_bit(t, pairs, t0, t1, rate)

    clocks = [(columns[f"v(ck{name}_src)"], columns[f"i(vck{name})"]) for name in ("1g6", "3g2", "6g4")]
    return {
        "vdd": part([(vdd, columns["i(vdd)"])]),
        "vddq": part([(vddq, columns["i(vddq)"])]),
        "termination": part([(vddq, energy.termination_current(columns[f"v({TERMINATION_NODE})"], vddq, TERMINATION_OHM))]),
        "strobe_supply": share * part([(vdd, columns["i(vdd_strobe)"])]),
        "strobe_termination": share * part([(vddq, columns["i(vterm_strobe)"])]),
        "clock_sources": part(clocks),
    }


# -----------------------------------------------------------------------------
# runs
# -----------------------------------------------------------------------------
def run_with_progress(job, folder, t_stop):
    """Run one deck, writing the simulated time to the log as ngspice passes each tenth."""
    result, failure = {}, []

    def target():
        try:
            result.update(spice.run([job], folder))
        except Exception as error:  # noqa: BLE001 - reported on the main thread
            failure.append(error)

    worker = threading.Thread(target=target)
    started = time.monotonic()
    worker.start()
    path = Path(folder) / job.name / f"{job.name}.log"
    shown = 0
    while worker.is_alive():
        worker.join(10)
        try:
            text = path.read_text(errors="replace")
        except OSError:
            continue
        passed = re.findall(r"condition met: stop\s+when time > (\S+)", text)
        for mark in passed[shown:]:
            log(f"{job.name} simulated {float(mark) * 1e9:.2f} of {t_stop * 1e9:.2f} ns "
                f"({time.monotonic() - started:.0f} s)")
        shown = max(shown, len(passed))
        # ngspice retries an aborted transient at every later resume, so it is stopped at once
        if "Timestep too small" in text:
            stop_children("ngspice")
    if failure:
        raise failure[0]
    return result


def stop_children(command):
    """Terminate this process's own children that run command."""
    for task in Path(f"/proc/{os.getpid()}/task").iterdir():
        try:
            children = (task / "children").read_text().split()
        except OSError:
            continue
        for pid in children:
            try:
                if Path(f"/proc/{pid}/comm").read_text().strip() == command:
                    os.kill(int(pid), signal.SIGTERM)
            except (OSError, ValueError):
                pass


def simulate(corner, bits, swing, vrefs, delay, t_stop, levels, shifts):
    """The lane at the corner's own step; a run that stops on its step goes
    again at the reference step. Returns the time and the written columns."""
    settings = dict(FAST.get(corner.name, FAST["ff"]))
    done = None
    for _ in range(3):
        log(f"the lane, {bits.size} bits to {t_stop * 1e9:.2f} ns, largest step {settings['step'] * 1e12:g} ps, "
            f"options {settings['options']}{', shunt %g ohm' % settings['shunt'] if settings.get('shunt') else ''}, "
            f"from {'uic' if settings['start'] == 'uic' else 'its operating point'}")
        job = lane_job(corner, bits, swing, vrefs, delay, t_stop, levels, settings, shifts)
        try:
            done = run_with_progress(job, corner.folder, t_stop)
            break
        except spice.BenchFailure as error:
            # the log lines name the run, not ngspice's words: a printed error line voids a bench's run
            if settings["start"] != "uic" and any(text in str(error) for text in NO_START):
                log(f"the lane's operating point was not found (see {corner.folder / 'lane' / 'lane.log'}); "
                    "it runs again from uic with the reference networks' levels")
                settings["start"] = "uic"
            elif "Timestep too small" in str(error) and settings["step"] != REFERENCE["step"]:
                log(f"the lane stopped on its own step (see {corner.folder / 'lane' / 'lane.log'}); "
                    "it runs again at the reference 1 ps step")
                settings = dict(REFERENCE, start=settings["start"], shunt=settings.get("shunt"))
            else:
                raise
    if done is None:
        raise LaneFailure("the lane did not run through in three attempts")
    t, columns = waveform.read_wrdata(done["lane"][1] / "lane.dat")
    if t[-1] < t_stop * 0.999:
        raise LaneFailure(f"the lane stopped at {t[-1] * 1e9:.3f} ns of {t_stop * 1e9:.3f} ns")
    return t, columns


def results(t, columns, bits, corner, offsets=(0.0, 0.0)):
    """Eye, bits, sampling and energy of a finished lane run. offsets are the
    even and odd slicers' input offsets, added to their vref nodes to give
    each slicer's threshold."""
    final = eye.measure_eye(t, columns["v(dq_rx)"], bits, UI, T0, skip=SKIP_BITS, max_latency_ui=40)
    middle = eye_middle(t, columns["v(dq_rx)"], bits, UI, T0, final, SKIP_BITS)

    # bits sampled before both clocks run steadily are start-up
    crossings = {phase: waveform.crossings(t, columns[f"v(clk_{phase})"], corner.vdd / 2, "rise")
                 for phase in ("e", "o")}
    steady = max(steady_from(crossings[phase], 2 * UI) for phase in ("e", "o"))
    first = max(0, int(math.ceil((steady - middle) / UI)))

    # words read after bit 0's eye centre; the first may still hold bits from before the first checked bit
    edges, words = received_words(t, columns, corner.vdd, middle)
    serial = serial_bits(words)
    match = align.align_bits(bits[first:], serial, MAX_SLIP, min_slip=-PRE_DATA_BITS - first)
    checked = range(first + max(match.slip, 0), first + max(match.slip, 0) + match.checked)

    sampling, start = {}, {}
    for phase, offset in zip(("e", "o"), offsets):
        threshold = columns[f"v(vref_{phase})"] + float(offset)
        sampling[phase] = slicer_sampling(t, columns["v(dq_rx)"], threshold, crossings[phase],
                                          bits, middle, UI, checked)
        start[phase] = vref_start(t, columns[f"v(vref_{phase})"], middle + checked.start * UI, 2 * UI)

    # energy over whole bits after start-up
    t_from = T0 + SKIP_BITS * UI
    t_to = t_from + UI * min(127, int((t[-1] - t_from) / UI))
    parts = energy_parts(t, columns, corner.vdd, corner.vddq, t_from, t_to)
    return {"eye": final, "middle": middle, "best": T0 + final.latency_ui * UI + final.phase,
            "serial": serial, "match": match, "sampling": sampling, "vref_start": start, "parts": parts,
            "words": len(edges),
            "first_word": edges[0], "steady": steady, "first": first, "checked": checked,
            "decided": serial[max(0, -match.slip):max(0, -match.slip) + match.checked]}
