#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# lane.py             Transistor lane at one corner: bits, eye, energy
# -----------------------------------------------------------------------------
import argparse
import math
import os
import re
import resource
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
EYE_BITS    = 48              # bits of the eye search before the codes are known
EYE_TAIL    = 11 * UI         # latency of bit 0 to its eye centre at dq_rx, 9 UI, and a margin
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
DATA_START = {"standin": [-0.25] * 4 + [0.25] * 4, "cells": [0.05] * 8}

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
# stays in this bench's own decks. The strobe search runs at 1 ps because at
# ff it stopped at 2 ps with gear and with trap (timestep too small).
REFERENCE = {"step": 1e-12, "options": "method=gear klu"}
SEARCH    = {"step": 2e-12, "options": "method=gear klu"}
STROBE    = {"step": 1e-12, "options": "method=gear klu"}
FAST      = {"tt": {"step": 2.5e-12, "options": "method=trap klu"},
             "ss": {"step": 2.5e-12, "options": "method=trap klu"},
             "ff": {"step": 2e-12,   "options": "method=trap klu"}}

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

TERMINATION_NODE = "xbus.dq_t"   # victim side of the bus's 40 ohm termination
TERMINATION_OHM  = 40.0
LANES_PER_STROBE = 8

LOAD_AT    = T0               # the lane toggles the delay line's load pin once
VREF_START = 46               # vref code of the reference levels before the eye is known

# -----------------------------------------------------------------------------
# strobe search
# -----------------------------------------------------------------------------
# One run steps the delay code through ld, in the strobe bench's own stimulus
# timing, and measures the source-to-clock delay at each code.
SEARCH_CODES  = (16, 64, 112)
SEARCH_FIRST  = 2             # strobe cycle of the first load
SEARCH_CYCLES = 4             # strobe cycles per code: receiver to clock pin is up to 2.3 periods
SEARCH_GUARD  = 10e-12        # an edge this close to a load change is not used
SEARCH_INPUT  = 0.03          # slicer input above its reference in the search, V

PROGRESS_STEPS = 10


class LaneFailure(RuntimeError):
    pass


def log(text):
    print(f"lane: {text}", flush=True)


def parse(argv=None):
    parser = argparse.ArgumentParser(description="lane bench")
    parser.add_argument("--standin", default="",
                        help="comma-separated blocks replaced by behavioural bring-up stand-ins "
                             "(ser8, drv, vref_dac, slicer, strobe_rx, clk_dist, des); never signed off")
    parser.add_argument("--reference", action="store_true",
                        help="rerun the lane of this folder's last run at the reference 1 ps step "
                             "and compare the two")
    parser.add_argument("--rerun", action="store_true",
                        help="rerun the lane of this folder's last run at the bench's own step, and compare "
                             "it with the reference run if the folder holds one")
    parser.add_argument("--swing", type=int, help="use this swing code rather than the driver's code table")
    parser.add_argument("--jobs", type=int, default=1, help="searches run side by side (1 or 2)")
    return parser.parse_args(argv)


# -----------------------------------------------------------------------------
# files
# -----------------------------------------------------------------------------
def subcircuits(text):
    """{name: text} of every subcircuit in a netlist."""
    return {match[1].lower(): match[0] for match in
            re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", text)}


def circuit_text(netlist, standin):
    """Leaves from the netlist, parents from cells/, and the named stand-ins in their place."""
    leaves = subcircuits(Path(netlist).read_text())
    parts = [text for name, text in leaves.items() if name not in standin]
    for path in sorted((ROOT / "cells").glob("*.sp")):
        for name, text in subcircuits(path.read_text()).items():
            if name not in leaves and name not in standin:
                parts.append(text)
    if standin:
        stand = (ROOT / "benches" / "standin.sp").read_text()
        parts += re.findall(r"(?m)^\.model .*$", stand)
        found = subcircuits(stand)
        unknown = standin - set(found)
        if unknown:
            raise LaneFailure(f"no stand-in for {', '.join(sorted(unknown))}")
        parts += [found[name] for name in sorted(standin)]
    return "\n\n".join(parts) + "\n"


def read_references(path):
    """Node name in the lane: DC level, from the reference networks' operating point."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise LaneFailure(f"the reference operating point cannot be read ({error})") from error
    rows = [line.split() for line in lines if line.strip()]
    if len(rows) != 2 or len(rows[0]) != len(rows[1]):
        raise LaneFailure(f"the reference operating point in {path} is garbled")
    try:
        values = [float(word) for word in rows[1]]
    except ValueError as error:
        raise LaneFailure(f"the reference operating point in {path} is garbled ({error})") from error
    levels = dict(zip(rows[0], values))
    names = {"xdrv.t_cal": "v(t_cal)", "xdrv.t_dn": "v(t_dn)", "xdrv.t_up": "v(t_up)",
             "vref_e": "v(vref_e)", "vref_o": "v(vref_o)"}
    missing = [column for column in names.values() if column not in levels]
    if missing or not all(math.isfinite(value) for value in values):
        raise LaneFailure(f"the reference operating point in {path} lacks {missing or 'finite values'}")
    return {node: levels[column] for node, column in names.items()}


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
    def __init__(self, corner, standin, title, settings):
        self.settings = settings
        self.lines = [f"* {title} at {corner.name}", f".include {corner.header}",
                      f".include {corner.folder / 'circuit.sp'}",
                      f".include {ROOT / 'benches' / 'channel.sp'}", "",
                      "Vdd vdd 0 {vdd}", "Vddq vddq 0 {vddq}", ""]

    def add(self, lines):
        self.lines += list(lines)

    def transient(self, t_stop, vectors, name, progress=False):
        """Transient from uic; with progress, it stops every tenth of t_stop so that the log shows the simulated time."""
        step = self.settings["step"]
        lines = ["", f".options {self.settings['options']}", f".tran {step:g} {t_stop:g} 0 {step:g} uic",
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


def device_lines(bits, swing, t_stop, standin, t_launch):
    """Bench clocks and words, the device's serialiser and driver, the bus and aggressors."""
    lines = bench_clocks(t_stop)

    # d_k carries bit 8m + k of word m
    start = DATA_START["standin" if "ser8" in standin else "cells"]
    for k in range(8):
        t0 = T0 + start[k] * WORD
        lines.append(source(f"d{k}", f"d{k}", stimulus.pwl_bits(bits[k::8], WORD, t0, 0, "vdd", EDGE)))

    lines += ["", "xser d0 d1 d2 d3 d4 d5 d6 d7 ck1g6 ck3g2 ck6g4 ser_q ser_qb vdd 0 ser8",
              f"xdrv ser_q ser_qb vdd {swing_pins(swing)} dq_tx vdd vddq 0 drv", "",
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


def receiver_lines(vref_e, vref_o):
    vref_pins = " ".join(tie(vref_e, 6) + tie(vref_o, 6))
    return [f"xvref {vref_pins} vref_e vref_o vddq vdd 0 vref_dac"] + slicer_lines("dq_rx", "vref_e", "vref_o")


def slicer_lines(data, ref_e, ref_o):
    """Both slicers and the deserialiser, its outputs into the controller's flip-flops."""
    lines = [f"xse {data} {ref_e} clk_e se seb vdd 0 slicer",
             f"xso {data} {ref_o} clk_o so sob vdd 0 slicer",
             "xdes se so clk_e clk_o q0 q1 q2 q3 q4 q5 q6 q7 rck vdd 0 des"]
    return lines + [f"Cq{k} q{k} 0 {RTL_INPUT_FF * 1e-15:g}" for k in range(8)] + \
        [f"Crck rck 0 {2 * RTL_INPUT_FF * 1e-15:g}", ""]


def initial_lines(levels, nodes):
    """Slow reference nodes start at their DC levels: the lane starts from uic, and the
    taps' decoupling behind their ladders would take several ns to charge."""
    return [f".ic v({node})={levels[node]:.6f}" for node in nodes]


def reference_job(corner, vref_e, vref_o, standin):
    """Operating point of the reference networks alone, to start the lane settled."""
    vref_pins = " ".join(tie(vref_e, 6) + tie(vref_o, 6))
    deck = Deck(corner, standin, "ALDEP reference levels", REFERENCE)
    deck.add(["xref vddq 0 t_cal t_dn t_up dev_ref",
              f"xvref {vref_pins} vref_e vref_o vddq vdd 0 vref_dac",
              ".op", ".control", "run", "set wr_singlescale", "set wr_vecnames",
              "wrdata references.dat v(t_cal) v(t_dn) v(t_up) v(vref_e) v(vref_o)", ".endc", ".end", ""])
    return spice.Job("references", "\n".join(deck.lines), ("references.dat",))


def lane_job(corner, bits, swing, vref, delay, t_stop, standin, t_launch, levels, settings, name="lane"):
    deck = Deck(corner, standin, "ALDEP lane", settings)
    deck.add(device_lines(bits, swing, t_stop, standin, t_launch))
    deck.add(strobe_pair(np.arange(bits.size + 8) % 2, t_launch))
    deck.add(strobe_path(" ".join(tie(delay, 7))))
    deck.add([source("ld", "ld", f"0 0 {LOAD_AT:g} 0 {LOAD_AT + EDGE / 0.6:g} {{vdd}}")])
    deck.add(receiver_lines(vref, vref))
    if levels:
        deck.add(initial_lines(levels, ["xdrv.t_cal", "xdrv.t_dn", "xdrv.t_up", "vref_e", "vref_o"]))
    vectors = ["v(dq_tx)", "v(dq_rx)", "v(clk_e)", "v(clk_o)", "v(rck)", "v(vref_e)", "v(vref_o)",
               "v(dqs_rx)", "v(dqsb_rx)", f"v({TERMINATION_NODE})"] + [f"v(q{k})" for k in range(8)]
    vectors += ["i(vdd)", "i(vddq)", "i(vdd_strobe)", "i(vterm_strobe)"]
    vectors += [f"{kind}({prefix}ck{rate}{suffix})" for rate in ("1g6", "3g2", "6g4")
                for kind, prefix, suffix in (("v", "", "_src"), ("i", "v", ""))]
    text = deck.transient(t_stop, vectors, f"{name}.dat", progress=True)
    return spice.Job(name, text, (f"{name}.dat",))


def eye_job(corner, bits, swing, standin, t_launch, levels, settings):
    """Device, bus and the two slicers' inputs, for the eye at dq_rx before the codes are known."""
    t_stop = T0 + EYE_BITS * UI + EYE_TAIL
    deck = Deck(corner, standin, "ALDEP lane eye search", settings)
    deck.add(device_lines(bits[:EYE_BITS + 16], swing, t_stop, standin, t_launch))
    deck.add(["Vref_probe vref_probe 0 {0.82*vddq}",
              "xse dq_rx vref_probe 0 se seb vdd 0 slicer",
              "xso dq_rx vref_probe 0 so sob vdd 0 slicer"])
    if levels:
        deck.add(initial_lines(levels, ["xdrv.t_cal", "xdrv.t_dn", "xdrv.t_up"]))
    return spice.Job("eye", deck.transient(t_stop, ["v(dq_rx)"], "eye.dat"), ("eye.dat",))


# -----------------------------------------------------------------------------
# strobe search
# -----------------------------------------------------------------------------
def search_loads():
    """(strobe cycle, code) of every load of the strobe search."""
    return [(SEARCH_FIRST + k * SEARCH_CYCLES, code) for k, code in enumerate(SEARCH_CODES)]


def strobe_job(corner, standin, settings):
    """Strobe path with the lane's clock loads, its code stepped through ld."""
    loads = search_loads()
    cycles = loads[-1][0] + SEARCH_CYCLES + 1
    bits = [0] * strobe_bench.REST_BITS + [1, 0] * cycles
    t_stop = strobe_bench.source_rise(cycles - 1) + 4 * UI
    deck = Deck(corner, standin, "ALDEP lane strobe search", settings)
    deck.add(strobe_pair(bits, strobe_bench.T_LAUNCH))
    for bit in range(7):
        deck.add([source(f"c{bit}", f"c{bit}", strobe_bench.code_pwl(loads, bit))])
    deck.add([source("ld", "ld", strobe_bench.ld_pwl(loads))])
    deck.add(strobe_path(" ".join(f"c{bit}" for bit in range(7))))
    # the clock pins of both slicers and of the deserialiser's first divider
    deck.add(["Vprobe probe 0 {0.82*vddq}", f"Vin probe_in 0 {{0.82*vddq+{SEARCH_INPUT:g}}}",
              "xse probe_in probe clk_e se seb vdd 0 slicer",
              "xso probe_in probe clk_o so sob vdd 0 slicer",
              "xdiv clk_e clk_o ck3_s ck3_sb ck3_m ck3_mb ck3_out vdd 0 div2", ""])
    controls = [f"v(xdly.row{i}b)" for i in range(strobe_bench.ROWS)] + \
               [f"v(xdly.col{j}b)" for j in range(strobe_bench.COLUMNS)]
    vectors = ["v(sclk)", "v(sclkb)", "v(clk_e)", "v(clk_o)"] + controls
    return spice.Job("strobe", deck.transient(t_stop, vectors, "strobe.dat"), ("strobe.dat",))


def source_edges(first_rise, count, phase):
    """Centres of the strobe's rising source edges that clk_e (phase e) or clk_o (phase o) follow."""
    return first_rise + (np.arange(count) * 2 + (1 if phase == "o" else 0)) * UI


def search_delays(t, columns, vdd, loads, first_rise, guard=SEARCH_GUARD):
    """Delay from the strobe's source edge to each clock's crossing, for every code of the search.

    The n-th rising crossing of a clock belongs to the n-th source edge of its
    phase. A code is measured on the last edge whose path through the line
    lies after its own load and before the next one.
    """
    controls = [columns[name] for name in columns if name.startswith("v(xdly.")]
    if not controls:
        raise LaneFailure("the strobe search recorded no load controls")
    # changes before the first load are the latches powering up
    windows = [window for window in strobe_bench.update_windows(t, controls, vdd, UI)
               if window[0] > strobe_bench.ld_toggle(loads, 0)]
    if len(windows) == len(loads) - 1:
        windows = [(first_rise, first_rise)] + windows    # power-up left the first code in place
    if len(windows) != len(loads):
        raise LaneFailure(f"{len(windows)} load changes for {len(loads)} loads in the strobe search")
    table = {}
    for phase, line, clock in (("e", "v(sclk)", "v(clk_e)"), ("o", "v(sclkb)", "v(clk_o)")):
        starts = waveform.crossings(t, columns[line], vdd / 2, "rise")
        ends = waveform.crossings(t, columns[clock], vdd / 2, "rise")
        starts = starts[starts > first_rise - UI]
        ends = ends[ends > starts[0]] if starts.size else ends
        count = min(starts.size, ends.size)
        if count < len(loads):
            raise LaneFailure(f"the strobe search gave {count} {phase} clock edges")
        sources = source_edges(first_rise, count, phase)
        delays = []
        for k in range(len(loads)):
            after = windows[k][1]
            before = windows[k + 1][0] if k + 1 < len(windows) else np.inf
            clean = np.flatnonzero((starts[:count] > after + guard) & (ends[:count] < before - guard))
            if clean.size == 0:
                raise LaneFailure(f"code {loads[k][1]} has no {phase} edge clear of its load changes")
            n = clean[-1]
            delays.append(ends[n] - sources[n])
        table[phase] = np.array(delays)
    return table


def choose_delay(search_codes, delays, target):
    """Code whose source-to-clock delay is target plus a whole number of UI, nearest the middle of the table.

    delays must rise with the code; the code is interpolated between the
    searched codes and rounded.
    """
    search_codes = np.asarray(search_codes, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if delays.size != search_codes.size or delays.size < 2 or not np.all(np.isfinite(delays)):
        raise LaneFailure("the strobe search table is incomplete")
    if np.any(np.diff(delays) <= 0):
        raise LaneFailure(f"the strobe delay does not rise with its code: {np.round(delays * 1e12, 1)} ps")
    if delays[-1] - delays[0] < UI:
        raise LaneFailure(f"the searched codes span {(delays[-1] - delays[0]) * 1e12:.1f} ps, less than a UI")
    middle = (delays[0] + delays[-1]) / 2
    candidate = target + UI * np.round((middle - target) / UI)
    if candidate < delays[0]:
        candidate += UI
    if candidate > delays[-1]:
        candidate -= UI
    code = int(round(float(np.interp(candidate, delays, search_codes))))
    return int(np.clip(code, 0, 127)), float(candidate)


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


def insertion_change(crossings, first_source, delay, t_from):
    """Mean change of a clock's source-to-crossing delay against the strobe search's delay, over
    the crossings after t_from; the lane's source edges fall every strobe period from first_source."""
    crossings = np.asarray(crossings, dtype=float)
    crossings = crossings[crossings > t_from]
    if crossings.size == 0:
        raise LaneFailure("no clock crossings to compare with the strobe search")
    period = 2 * UI
    lag = (crossings - first_source - delay) % period
    return float(np.mean(np.where(lag > period / 2, lag - period, lag)))


def offset_sources(t, columns, vdd, table, delay, aimed, search_centre, middle):
    """Log the parts of the sampling offset: the code's rounding, the lane's insertion delay
    against the strobe search's, and the final eye's centre against the search eye's."""
    codes_searched = np.array(SEARCH_CODES, dtype=float)
    rounding = float(np.interp(delay, codes_searched, (table["e"] + table["o"]) / 2)) - aimed
    change = {}
    for phase, clock, first in (("e", "v(clk_e)", T0 + UI), ("o", "v(clk_o)", T0 + 2 * UI)):
        crossings = waveform.crossings(t, columns[clock], vdd / 2, "rise")
        expected = float(np.interp(delay, codes_searched, table[phase]))
        change[phase] = insertion_change(crossings, first, expected, T0 + SKIP_BITS * UI)
    moved = middle - search_centre
    moved -= UI * round(moved / UI)
    log(f"sampling offset parts: code rounding {rounding * 1e12:+.1f} ps; lane against strobe search "
        f"{change['e'] * 1e12:+.1f} ps (e), {change['o'] * 1e12:+.1f} ps (o); final eye centre against "
        f"the search eye's {moved * 1e12:+.1f} ps (a later centre lowers the offset)")


def swing_code(corner):
    """The code the swing calibration would apply, from the driver bench's search."""
    import driver as driver_bench
    paths = {"header": corner.header, "netlist": corner.netlist}
    return int(driver_bench.calibrated_code(paths, corner.folder, "swing_table")[0])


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


def cpu_seconds():
    """User CPU of every finished child of this bench so far: ngspice runs and the driver's loop."""
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def main(argv=None):
    options = parse(argv)
    standin = {name.strip().lower() for name in options.standin.split(",") if name.strip()}
    if "strobe_dly" in standin:
        raise LaneFailure("the strobe search steps the code through ld, which the delay stand-in has no pins for")
    corner = spice.corner_from_environment()
    settings = REFERENCE if options.reference else FAST.get(corner.name, FAST["ff"])
    corner.folder.mkdir(parents=True, exist_ok=True)
    (corner.folder / "circuit.sp").write_text(circuit_text(corner.netlist, standin))
    t_launch = T0 + (15e-12 if "ser8" in standin else 0.0)
    log(f"corner {corner.name}, largest step {settings['step'] * 1e12:g} ps, options {settings['options']}")

    # codes
    levels = {}
    record = corner.folder / "lane_codes.txt"
    if options.reference or options.rerun:
        try:
            swing, vref, delay, centre = (float(word) for word in record.read_text().split())
        except (OSError, ValueError) as error:
            raise LaneFailure(f"the reference run needs the codes of a lane run in this folder ({error})") from error
        swing, vref, delay = int(swing), int(vref), int(delay)
        log(f"codes of the lane run in this folder: swing {swing}, vref {vref}, delay {delay}")
        table = None
    else:
        log("vref and delay codes come from this bench's own searches, not from the logic")
        log("step 1: swing code from the driver's code table")
        swing = 64 if "drv" in standin else options.swing if options.swing is not None else swing_code(corner)
        log(f"swing code {swing}")
        if "drv" not in standin and "vref_dac" not in standin:
            log("step 2: reference levels")
            done = spice.run([reference_job(corner, VREF_START, VREF_START, standin)], corner.folder)
            levels = read_references(done["references"][1] / "references.dat")
        log(f"step 3: eye search ({EYE_BITS} bits) and strobe search (codes {', '.join(map(str, SEARCH_CODES))} "
            f"through ld)")
        search_bits = prbs.prbs7(EYE_BITS + 16)
        done = spice.run([eye_job(corner, search_bits, swing, standin, t_launch, levels, SEARCH),
                          strobe_job(corner, standin, STROBE)], corner.folder, parallel=options.jobs)
        log(f"searches done, {cpu_seconds() / 60:.1f} CPU minutes so far")
        t, columns = waveform.read_wrdata(done["eye"][1] / "eye.dat")
        found = eye.measure_eye(t, columns["v(dq_rx)"], search_bits[:EYE_BITS], UI, T0, skip=SKIP_BITS,
                                max_latency_ui=40)
        if found.height <= 0:
            raise LaneFailure(f"the eye at dq_rx is closed ({found.height * 1e3:.1f} mV) before the receiver")
        centre = eye_middle(t, columns["v(dq_rx)"], search_bits[:EYE_BITS], UI, T0, found, SKIP_BITS)
        vref, clipped = codes.vref_code(found.centre, corner.vddq)
        log(f"eye search: {found.height * 1e3:.1f} mV at {found.centre * 1e3:.1f} mV, vref code {vref}"
            f"{' (clipped)' if clipped else ''}; bit 0 centre {(centre - T0) * 1e12:.1f} ps after T0, "
            f"best phase {(T0 + found.latency_ui * UI + found.phase - centre) * 1e12:+.1f} ps from it")

        t, columns = waveform.read_wrdata(done["strobe"][1] / "strobe.dat")
        loads = search_loads()
        table = search_delays(t, columns, corner.vdd, loads, strobe_bench.source_rise(0))
        mean = (table["e"] + table["o"]) / 2
        delay, aimed = choose_delay(SEARCH_CODES, mean, (centre - T0) % UI)
        log("strobe search, source to clock (ps): " + ", ".join(
            f"{code}: {e * 1e12:.1f}/{o * 1e12:.1f}" for code, e, o in zip(SEARCH_CODES, table["e"], table["o"])))
        log(f"delay code {delay} for {aimed * 1e12:.1f} ps")

    # the whole lane, its references started at the chosen codes' levels
    if "drv" not in standin and "vref_dac" not in standin:
        done = spice.run([reference_job(corner, vref, vref, standin)], corner.folder)
        levels = read_references(done["references"][1] / "references.dat")
    t_stop = centre + (SETTLE_BITS + CHECK_BITS + 8) * UI + DES_LATENCY
    bits = prbs.prbs7(int(math.ceil((t_stop - T0) / UI)) + 8)
    if not (options.reference or options.rerun):
        record.write_text(f"{swing} {vref} {delay} {float(centre)!r}\n")
    name = "lane_reference" if options.reference else "lane"
    log(f"step 4: the lane, {bits.size} bits to {t_stop * 1e9:.2f} ns")
    job = lane_job(corner, bits, swing, vref, delay, t_stop, standin, t_launch, levels, settings, name)
    try:
        done = run_with_progress(job, corner.folder, t_stop)
    except spice.BenchFailure as error:
        if settings is REFERENCE or "Timestep too small" not in str(error):
            raise
        log(f"the lane stopped at its own step ({error}); it runs again at the reference 1 ps step")
        job = lane_job(corner, bits, swing, vref, delay, t_stop, standin, t_launch, levels, REFERENCE, name)
        done = run_with_progress(job, corner.folder, t_stop)
    log(f"lane simulated, {cpu_seconds() / 60:.1f} CPU minutes so far")
    t, columns = waveform.read_wrdata(done[name][1] / f"{name}.dat")
    if t[-1] < t_stop * 0.999:
        raise LaneFailure(f"the lane stopped at {t[-1] * 1e9:.3f} ns of {t_stop * 1e9:.3f} ns")

    log("step 5: eye, bits, sampling and energy")
    found = results(t, columns, bits, corner)
    if table is not None:
        offset_sources(t, columns, corner.vdd, table, delay, aimed, centre, found["middle"])
    other = corner.folder / ("lane/lane.dat" if options.reference else "lane_reference/lane_reference.dat")
    if (options.reference or options.rerun) and other.is_file():
        fast, reference = (None, found) if options.reference else (found, None)
        compare_step(corner, bits, fast, reference, t_stop)
    report(found, swing, vref, delay)
    log(f"{cpu_seconds() / 60:.1f} CPU minutes of simulation in all")
    return 0


def results(t, columns, bits, corner):
    """Eye, bits, sampling and energy of a finished lane run."""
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

    sampling = {}
    for phase in ("e", "o"):
        sampling[phase] = slicer_sampling(t, columns["v(dq_rx)"], columns[f"v(vref_{phase})"], crossings[phase],
                                          bits, middle, UI, checked)

    # energy over whole bits after start-up
    t_from = T0 + SKIP_BITS * UI
    t_to = t_from + UI * min(127, int((t[-1] - t_from) / UI))
    parts = energy_parts(t, columns, corner.vdd, corner.vddq, t_from, t_to)
    return {"eye": final, "middle": middle, "best": T0 + final.latency_ui * UI + final.phase,
            "serial": serial, "match": match, "sampling": sampling, "parts": parts, "words": len(edges),
            "first_word": edges[0], "steady": steady, "first": first, "checked": checked,
            "decided": serial[max(0, -match.slip):max(0, -match.slip) + match.checked]}


def compare_step(corner, bits, fast, reference, t_stop):
    """Log the lane at the bench's own step against the reference run with the same codes; the
    run not given is read from this folder."""
    waves = {}
    for name in ("lane", "lane_reference"):
        waves[name] = waveform.read_wrdata(corner.folder / name / f"{name}.dat")
        if waves[name][0][-1] < 0.999 * t_stop:
            log(f"no step check: the run in {name}/ stopped at {waves[name][0][-1] * 1e9:.3f} ns")
            return
    fast = fast or results(*waves["lane"], bits, corner)
    reference = reference or results(*waves["lane_reference"], bits, corner)
    common = range(max(fast["checked"].start, reference["checked"].start),
                   min(fast["checked"].stop, reference["checked"].stop))
    same = len(common) >= CHECK_BITS and all(
        np.array_equal(run["decided"][common.start - run["checked"].start:common.stop - run["checked"].start],
                       bits[common.start:common.stop]) for run in (fast, reference))
    (t, columns), (tr, reference_columns) = waves["lane"], waves["lane_reference"]
    window = (tr > T0 + SKIP_BITS * UI) & (tr < min(t[-1], tr[-1]))
    moved = np.max(np.abs(np.interp(tr[window], t, columns["v(dq_rx)"]) - reference_columns["v(dq_rx)"][window]))
    log(f"step check against the reference: bits {'the same' if same else 'DIFFERENT'} over the "
        f"{len(common)} bits both checked (the dividers may start in either phase); eye height "
        f"{(fast['eye'].height - reference['eye'].height) * 1e3:+.2f} mV, width "
        f"{fast['eye'].width_ui - reference['eye'].width_ui:+.3f} UI, sample offsets "
        f"{(fast['sampling']['e'][0] - reference['sampling']['e'][0]) * 1e12:+.2f}/"
        f"{(fast['sampling']['o'][0] - reference['sampling']['o'][0]) * 1e12:+.2f} ps, "
        f"largest dq_rx change at a fixed time {moved * 1e3:.1f} mV")


def report(found, swing, vref, delay):
    final, match = found["eye"], found["match"]
    log(f"t0: the bench clocks' first rising edges and the strobe source's bit 0 are at T0 = {T0 * 1e12:.0f} ps, "
        f"word m enters the serialiser at T0 + (m + {DATA_START['cells'][0]}) words; bit 0's eye centre at dq_rx "
        f"is {(found['middle'] - T0) * 1e12:.1f} ps after T0, the best phase {(found['best'] - found['middle']) * 1e12:+.1f} "
        f"ps from it")
    log(f"clocks steady from {found['steady'] * 1e9:.3f} ns, so the check starts at bit {found['first']}; "
        f"{found['words']} words read from {found['first_word'] * 1e9:.3f} ns, "
        f"{max(-match.slip, 0)} received bits before the first checked bit left out")
    print(f"swing_code = {swing}")
    print(f"vref_code = {vref}")
    print(f"delay_code = {delay}")
    print(f"bit_errors = {match.errors}")
    print(f"bits_checked = {match.checked}")
    print(f"bit_slip = {match.slip}")
    print(f"eye_height_mv = {final.height * 1e3:.2f}")
    print(f"eye_width_ui = {final.width_ui:.3f}")
    print(f"eye_centre_mv = {final.centre * 1e3:.2f}")
    for phase, label in (("e", "even"), ("o", "odd")):
        offset, margin, count = found["sampling"][phase]
        log(f"{label} slicer: {count} crossings on the checked bits, sampling slot 0 at "
            f"{(found['middle'] + offset - T0) * 1e12:.1f} ps after T0; a positive offset samples late")
        print(f"sample_offset_ps = {offset * 1e12:.2f}")
        print(f"sample_margin_mv = {margin * 1e3:.2f}")
    # The strobe pair's terminations and the strobe path (receiver, delay line
    # and clock drivers) serve the byte's eight lanes, so a lane carries an eighth.
    log("energy per bit: VDD, VDDQ, the victim's termination, an eighth of the strobe path's supply and of "
        "the strobe pair's terminations, and the bench clock sources' drive")
    for key, value in found["parts"].items():
        print(f"energy_{key}_pj = {value:.4f}")
    print(f"energy_pj_per_bit = {sum(found['parts'].values()):.4f}")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LaneFailure, spice.BenchFailure, ValueError) as error:
        print(f"lane: FAILED: {error}", flush=True)
        sys.exit(1)
