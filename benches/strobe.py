#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# strobe.py           Strobe receiver, delay line and byte clock at one corner
# -----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from aldep import prbs, spice, stimulus, waveform  # noqa: E402

# -----------------------------------------------------------------------------
# timing
# -----------------------------------------------------------------------------
PERIOD      = 156.25e-12     # strobe period, 6.4 GHz
UI          = PERIOD / 2
EDGE        = 15e-12         # 20-80% edge of every bench source
SOURCE_OHM  = 100
STEP        = 2e-12          # largest time step
# The sweep of every code runs at 3 ps: against 2 ps (strobe bench under
# signoff sim, schematic) its largest step moved by +0.10, +0.01 and
# +0.18 ps at tt, ss and ff, its smallest by +0.01, -0.03 and -0.03 ps, its
# range by -0.23, -0.22 and -0.30 ps and its insertion by about +0.6 ps,
# with 16% fewer time points.
SWEEP_STEP  = 3e-12
T_LAUNCH    = 100e-12        # first bit boundary of the strobe at its source

REST_BITS    = 14            # strobe at rest while the bus and latches power up
REST_CYCLES  = 8             # strobe running before the first load, so the bus has settled
FIRST_CYCLES = 4             # strobe cycles at the first code, loaded over an unknown one
UP_CYCLES    = 2             # strobe cycles per code on the way up, each code measured
DOWN_CYCLES  = 1             # strobe cycles per code on the way down
DOWN_TO      = 95            # lowest code on the way down
FLUSH_CYCLES = 5             # strobe stopped at the end until every edge is out

# A table of chosen codes moves between them in jumps of at most JUMP codes,
# one load a cycle, and holds each chosen code for HOLD_CYCLES. A jump
# changes every stage, so the held code needs an edge that crosses the
# whole line between two loads. 16 codes move a half period by 20 ps or
# less at ss, which no stage swallows.
JUMP        = 16
HOLD_CYCLES = 4

# Sampling edge of the code's synchroniser, after the strobe's source edge
# (flight, receiver and clock tap): 70 to 110 ps over the corners. ld and the
# code pins are placed against its middle.
SAMPLE_AFTER = 90e-12
GUARD        = 55e-12        # an edge this close to a switching load is not measured

CODES   = 128
STAGES  = 16
ROWS    = 7
COLUMNS = 15

# -----------------------------------------------------------------------------
# strobe and loads
# -----------------------------------------------------------------------------
I_STROBE = 6.25e-3           # strobe source current, as the data driver's
C_TX     = 200e-15           # pad capacitance at the strobe's source

# One lane's load on each strobe phase: its slicer's clock input, its
# deserialiser's divider and the lane's clock net, as charge per edge over
# vdd. The lane_load deck of this bench gave 1.30, 1.18 and 1.48 fF at tt,
# ss and ff (lane_clock_ff, the larger of clk_e and clk_o, rising and
# falling; schematic), and the largest stands for every corner.
LANE_CLOCK_FF = 1.48

# Each phase drives a spine from the byte's centre, two branches of 75 um
# with four lanes each. Wire at 0.2 fF/um, and 1 ohm/um for a widened
# upper-metal track. The farthest lane of branch a also carries the
# divide-by-two that counts clk_e's edges.
SPINE_UM         = 150.0
SPINE_FF_PER_UM  = 0.2
SPINE_OHM_PER_UM = 1.0
LANES            = 8

# Receiver input range: (name, differential peak-to-peak, common mode).
# The received strobe swings down from vddq, so the largest swing sits
# lowest.
INPUT_CASES = [("small_top",    0.1, "min(0.7,vddq-0.025)"),
               ("small_bottom", 0.1, "0.5"),
               ("large",        0.5, "vddq-0.125")]
INPUT_EDGE   = 35e-12        # 20-80% edge of the received strobe
INPUT_OHM    = 25            # loaded bus seen from the controller pad
C_PAD        = 200e-15
INPUT_CYCLES = 10

# Lane clock load: bench clocks on one lane's clock pins
LOAD_CYCLES  = 8
LOAD_SKIP    = 3             # cycles while the divider and slicers start
LOAD_BITS    = 2 * LOAD_CYCLES
RTL_INPUT_FF = 1.0           # deserialiser outputs into the controller's flip-flops

# Full-load tail: code 127 with a steady strobe, then one long high and one
# long low phase. The bus narrows the first pulse after each.
TAIL_STEADY = 10
TAIL_FROM   = 5              # first steady cycle at every node, the code loaded
TAIL_LONG   = 4              # half periods in each long phase
TAIL_AFTER  = 3


# -----------------------------------------------------------------------------
# code schedule
# -----------------------------------------------------------------------------
def schedule(first=0, last=CODES - 1, bottom=DOWN_TO):
    """Codes in the order they are loaded, each with the strobe cycle whose
    rising edge samples its ld toggle: up from first to last at UP_CYCLES
    each, then down to bottom at DOWN_CYCLES each. The first code and the
    last are held longer, so that they too can be measured."""
    loads = [(REST_CYCLES, first)]
    for code in range(first + 1, last + 1):
        loads.append((loads[-1][0] + (FIRST_CYCLES if code == first + 1 else UP_CYCLES), code))
    for code in range(last - 1, bottom - 1, -1):
        loads.append((loads[-1][0] + (UP_CYCLES if code == last - 1 else DOWN_CYCLES), code))
    return loads


def table_schedule(codes):
    """Loads that visit the chosen codes in rising order: each chosen code is
    held for HOLD_CYCLES and the codes between are passed in jumps of at most
    JUMP, one cycle each. A last load closes the final code's window."""
    chosen = sorted(set(int(code) for code in codes))
    if not chosen or chosen[0] < 0 or chosen[-1] >= CODES:
        raise ValueError(f"codes {codes} are not a list of codes 0..{CODES - 1}")
    loads, held = [(REST_CYCLES, chosen[0])], {0}
    for code in chosen[1:]:
        current = loads[-1][1]
        while code - current > JUMP:
            current += JUMP
            loads.append((loads[-1][0] + (HOLD_CYCLES if len(loads) - 1 in held else 1), current))
        loads.append((loads[-1][0] + (HOLD_CYCLES if len(loads) - 1 in held else 1), code))
        held.add(len(loads) - 1)
    closing = chosen[-1] - 1 if chosen[-1] > 0 else 1
    loads.append((loads[-1][0] + HOLD_CYCLES, closing))
    return loads, sorted(held)


def rising_part(loads):
    """Number of loads on the way up, the first included."""
    count = 1
    while count < len(loads) and loads[count][1] > loads[count - 1][1]:
        count += 1
    return count


def strobe_cycles(loads):
    """Cycles the strobe runs: the last load, its window, and a few at rest."""
    return loads[-1][0] + 4


def source_rise(cycle):
    """Centre of the strobe's rising edge at its source, cycle counted from 0."""
    return T_LAUNCH + (REST_BITS + 2 * cycle) * UI


def pin_change(loads, k):
    """When the code pins take load k: after load k-1's window has closed,
    and before load k's window opens."""
    cycle, _ = loads[k]
    spacing = cycle - loads[k - 1][0] if k else UP_CYCLES
    lead = 0.75 * PERIOD if spacing >= 2 else 1.25 * PERIOD
    return source_rise(cycle) + SAMPLE_AFTER + lead


def ld_toggle(loads, k):
    """ld toggles half a period before the sampling edge."""
    return source_rise(loads[k][0]) + SAMPLE_AFTER - UI


def code_pwl(loads, bit):
    """PWL of code pin c<bit> through the schedule."""
    return step_pwl([(pin_change(loads, k), (code >> bit) & 1) for k, (_, code) in enumerate(loads)])


def ld_pwl(loads):
    """PWL of ld, which toggles once for every load."""
    return step_pwl([(ld_toggle(loads, k), (k + 1) % 2) for k in range(len(loads))])


def step_pwl(steps, high="vdd"):
    """PWL text of a logic level that starts low and takes each (time, bit),
    every change a linear ramp of 20-80% time EDGE centred on its time."""
    ramp = EDGE / 0.6
    points, level, last = ["0 0"], 0, -np.inf
    for t, bit in steps:
        if bit == level:
            continue
        if t - ramp / 2 <= last:
            raise ValueError(f"level changes at {t:g} s before the previous ramp ends")
        points += [f"{t - ramp / 2:.6e} {f'{{{high}}}' if level else '0'}",
                   f"{t + ramp / 2:.6e} {f'{{{high}}}' if bit else '0'}"]
        level, last = bit, t + ramp / 2
    return " ".join(points)


# -----------------------------------------------------------------------------
# thermometer
# -----------------------------------------------------------------------------
def control_pattern(code):
    """Levels (1 high, 0 low) of row0b..row6b and col0b..col14b at a code."""
    if not 0 <= code < CODES or int(code) != code:
        raise ValueError(f"code {code} outside 0..{CODES - 1}")
    rows, cols = divmod(int(code), 16)
    return [0 if rows > i else 1 for i in range(ROWS)] + [0 if cols > j else 1 for j in range(COLUMNS)]


def changed_stages(code_from, code_to):
    """Stages whose load changes when the code moves. Within a row only the
    columns between the two codes change; a move into another row trades
    column loads for row loads in every stage. From an unknown code (None)
    every stage counts."""
    if code_from is None:
        return list(range(STAGES))
    control_pattern(code_from), control_pattern(code_to)
    if code_from == code_to:
        raise ValueError(f"code {code_from} does not move")
    lower, upper = sorted((code_from, code_to))
    if lower // 16 != upper // 16:
        return list(range(STAGES))
    return list(range(lower % 16, upper % 16))


# -----------------------------------------------------------------------------
# measurement
# -----------------------------------------------------------------------------
def full_swings(t, v, low, high):
    """Times of the rising and falling transitions that go all the way from
    below low to above high (and back): a runt pulse is not counted."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.size != v.size or t.size < 2:
        raise ValueError("waveform is not a pair of equal one-dimensional arrays")
    if not (np.isfinite(t).all() and np.isfinite(v).all()):
        raise ValueError("waveform holds a non-finite number")
    if not low < high:
        raise ValueError(f"low threshold {low} is not below high {high}")
    state = 1 if v[0] >= high else 0 if v[0] <= low else None
    rises, falls = [], []
    for k in range(1, v.size):
        if state != 1 and v[k] >= high:
            if state == 0:
                rises.append(k)
            state = 1
        elif state != 0 and v[k] <= low:
            if state == 1:
                falls.append(k)
            state = 0
    mid = (low + high) / 2
    return (_last_crossing(t, v, rises, mid, "rise"), _last_crossing(t, v, falls, mid, "fall"))


def _last_crossing(t, v, ends, level, direction):
    """For each index that completes a transition, the last crossing of level before it."""
    times = []
    for k in ends:
        j = k
        while j > 0 and ((v[j - 1] >= level) if direction == "rise" else (v[j - 1] <= level)):
            j -= 1
        if j == 0:
            raise ValueError("transition has no crossing of its mid level")
        times.append(t[j - 1] + (level - v[j - 1]) * (t[j] - t[j - 1]) / (v[j] - v[j - 1]))
    return np.array(times)


def update_windows(t, controls, vdd, gap):
    """(start, end) of every burst of switching on the load controls: the
    crossings of vdd/2 by any control, grouped where they lie within gap."""
    times = np.sort(np.concatenate([
        np.concatenate([waveform.crossings(t, v, vdd / 2, "rise"), waveform.crossings(t, v, vdd / 2, "fall")])
        for v in controls]))
    if times.size == 0:
        return []
    splits = np.flatnonzero(np.diff(times) > gap) + 1
    return [(group[0], group[-1]) for group in np.split(times, splits)]


def delay_figures(delays):
    """step_max, step_min, range and insertion from a table of delays, lowest code first."""
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size < 2:
        raise ValueError(f"delay table has {delays.size} entries; it needs two or more")
    if not np.isfinite(delays).all():
        raise ValueError("delay table holds a code that was not measured")
    steps = np.diff(delays)
    return {"step_max": float(steps.max()), "step_min": float(steps.min()),
            "range": float(delays[-1] - delays[0]), "insertion": float(delays[0])}


def phase_skew(pin_e, pin_o, where_e, where_o):
    """clk_o's rising edge against clk_e's, less the half period between
    them, for each code: where_e and where_o index the edges measured."""
    pin_e, pin_o = np.asarray(pin_e, dtype=float), np.asarray(pin_o, dtype=float)
    where_e, where_o = np.asarray(where_e, dtype=int), np.asarray(where_o, dtype=int)
    if where_e.shape != where_o.shape:
        raise ValueError(f"{where_e.size} even edges for {where_o.size} odd edges")
    return (pin_o[where_o] - pin_e[where_e]) - (where_o - where_e + 0.5) * PERIOD


def worst_skew(skews):
    """Largest magnitude of the even and odd skew over the codes."""
    skews = np.asarray(skews, dtype=float)
    if skews.size == 0 or not np.isfinite(skews).all():
        raise ValueError("skew table is empty or incomplete")
    return float(np.abs(skews).max())


def clean_edge(line_in, line_out, updates, stages_in, stages_out, guard):
    """Index of the edge that passes every stage changed by the load into a
    code after that load, and every stage changed by the load out of it
    before that one, with the widest margin; None if no margin exceeds
    guard. Arrival at a stage is taken between the line's input and output
    in proportion to its position."""
    line_in = np.asarray(line_in, dtype=float)
    line_out = np.asarray(line_out, dtype=float)
    if line_in.size != line_out.size:
        raise ValueError(f"{line_in.size} line inputs for {line_out.size} outputs")
    if np.any(line_out <= line_in):
        raise ValueError("a line output precedes its input")
    (_, into_end), (out_start, _) = updates
    span = line_out - line_in
    first = line_in + (min(stages_in) + 1) / STAGES * span
    last = line_in + (max(stages_out) + 1) / STAGES * span
    margin = np.minimum(first - into_end, out_start - last)
    best = int(np.argmax(margin))
    return best if margin[best] > guard else None


def pulse_errors(rises, expected, period):
    """Pulses lost or added in a clock of fixed period whose delay drifts
    slowly: a rise within half a period of the last one kept is added, a
    gap of n periods has lost n - 1, and the count must come to expected."""
    rises = np.sort(np.asarray(rises, dtype=float))
    if rises.size == 0:
        return int(expected)
    lost = added = 0
    kept = rises[0]
    for rise in rises[1:]:
        slots = int(np.round((rise - kept) / period))
        if slots <= 0:
            added += 1
        else:
            lost += slots - 1
            kept = rise
    return lost + added + abs(rises.size - added + lost - int(expected))


def divider_errors(clock_rises, divider_edges, period):
    """Divided clock edges lost or added: the divider toggles exactly once
    after each rising clock edge and before the next, and never before the
    first."""
    clock_rises = np.sort(np.asarray(clock_rises, dtype=float))
    divider_edges = np.sort(np.asarray(divider_edges, dtype=float))
    if clock_rises.size == 0:
        raise ValueError("no clock edges to divide")
    bounds = np.append(clock_rises, clock_rises[-1] + period)
    counts = np.histogram(divider_edges, bins=bounds)[0]
    early = np.count_nonzero(divider_edges < clock_rises[0])
    late = np.count_nonzero(divider_edges >= bounds[-1])
    return int(np.abs(counts - 1).sum() + early + late)


def transition_times(t, v, vdd):
    """10-90% times of every full rising and falling transition."""
    rises, falls = full_swings(t, v, 0.1 * vdd, 0.9 * vdd)
    out = []
    for centres, direction in ((rises, "rise"), (falls, "fall")):
        lo = waveform.crossings(t, v, 0.1 * vdd, direction)
        hi = waveform.crossings(t, v, 0.9 * vdd, direction)
        for c in centres:
            before = (lo if direction == "rise" else hi)
            after = (hi if direction == "rise" else lo)
            b = before[before <= c]
            a = after[after >= c]
            if b.size and a.size:
                out.append(a[0] - b[-1])
    return np.array(out)


def duty_error(rises, falls, period):
    """Largest |high time - period/2| over the rising edges that have a fall after them."""
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    errors = []
    for r in rises:
        after = falls[falls > r]
        if after.size and after[0] - r < period:
            errors.append(after[0] - r - period / 2)
    if not errors:
        raise ValueError("no complete high phase to measure")
    return float(np.abs(errors).max())


def charge_per_step(t, current, edges, before, after):
    """Mean charge carried by a current over [edge - before, edge + after]."""
    values = []
    for e in edges:
        window = (t >= e - before) & (t <= e + after)
        if np.count_nonzero(window) < 3:
            raise ValueError("too few points around an edge to integrate")
        values.append(np.trapezoid(current[window], t[window]))
    if not values:
        raise ValueError("no edges to integrate over")
    return float(np.mean(values))


def clock_load(t, v, current, vdd, skip):
    """Capacitance that a clock pin presents: the charge per rising edge and
    per falling edge over vdd, the larger of the two, after skip edges."""
    rises, falls = full_swings(t, v, 0.2 * vdd, 0.8 * vdd)
    if rises.size <= skip or falls.size <= skip:
        raise ValueError(f"{rises.size} rising and {falls.size} falling edges; more than {skip} needed")
    charge_up = charge_per_step(t, current, rises[skip:], 0.45 * UI, 0.45 * UI)
    charge_down = charge_per_step(t, current, falls[skip:], 0.45 * UI, 0.45 * UI)
    return max(charge_up, -charge_down) / vdd


def tail_shortfall(t, out, vdd, t_from, t_to):
    """Worst distance from its rail that a node keeps before its next
    transition: vdd less the peak of every high phase, and the trough of
    every low phase, between the node's own mid crossings, for the phases
    that begin between t_from and t_to."""
    rises, falls = full_swings(t, out, 0.2 * vdd, 0.8 * vdd)
    high = low = None
    for starts, ends, is_high in ((rises, falls, True), (falls, rises, False)):
        for start in starts[(starts > t_from) & (starts < t_to)]:
            later = ends[ends > start]
            if not later.size:
                continue
            phase = (t >= start) & (t <= later[0])
            if is_high:
                high = max(high or 0.0, vdd - out[phase].max())
            else:
                low = max(low or 0.0, out[phase].min())
    if high is None or low is None:
        raise ValueError("no complete high and low phase in the time given")
    return high, low


# -----------------------------------------------------------------------------
# decks
# -----------------------------------------------------------------------------
def source(name, node, values):
    """A bench voltage source behind its 100 ohm source resistance."""
    return [f"V{name} {name}_src 0 pwl({values})", f"R{name} {name}_src {node} {SOURCE_OHM}"]


def head(corner, title, parents=("strobe_dly",)):
    return ([f"* {title}", f".include {corner.header}", f".include {corner.netlist}"]
            + [f".include {ROOT / 'cells' / (parent + '.sp')}" for parent in parents]
            + [f".include {ROOT / 'benches' / 'channel.sp'}", ".option klu", ""])


def tran(t_stop, step, vectors, name):
    # The run starts from power-up (uic) rather than an operating point: the
    # operating point's gmin stepping meets singular internal nodes in the
    # load devices, whose source and drain are one net, and stalls.
    # Only the vectors written are kept, which cuts the sweep's memory.
    return [f".tran {step:g} {t_stop:g} 0 {step:g} uic", ".control", "set wr_singlescale", "set wr_vecnames",
            "option numdgt=10", f"save {' '.join(vectors)}", "run", f"wrdata {name} {' '.join(vectors)}",
            ".endc", ".end", ""]


def strobe_lines(bits):
    """Strobe pair from bench current sources through a copy of the data bus."""
    dqs = stimulus.pwl_current_bits(bits, UI, T_LAUNCH, I_STROBE, EDGE)
    dqsb = stimulus.pwl_current_bits([1 - bit for bit in bits], UI, T_LAUNCH, I_STROBE, EDGE)
    return ["Vterm vterm 0 {vddq}", "xstb dqs_tx dqs_rx dqsb_tx dqsb_rx vterm 0 strobe_bus",
            f"Idqs dqs_tx 0 pwl({dqs})", f"Idqsb dqsb_tx 0 pwl({dqsb})",
            f"Cdqs dqs_tx 0 {C_TX:g}", f"Cdqsb dqsb_tx 0 {C_TX:g}", ""]


def path_lines():
    """Receiver, both delay lines and the clock drivers; the sense sources
    measure the delay line's input charge."""
    pins = " ".join(f"c{bit}" for bit in range(7))
    return ["xrx dqs_rx dqsb_rx sclk sclkb vdd 0 strobe_rx",
            "Vsense_e sclk sclk_in 0", "Vsense_o sclkb sclkb_in 0",
            f"xdly sclk_in sclkb_in {pins} ld ie io vdd 0 strobe_dly",
            "xdist ie io clk_e clk_o vdd 0 clk_dist", ""]


def spine(phase, pin):
    """Centre-fed clock spine of one phase; returns its lines and far pin."""
    segment = SPINE_UM / LANES
    lines = []
    for branch in ("a", "b"):
        node = pin
        for k in range(LANES // 2):
            tap = f"{phase}_{branch}{k}"
            lines += [f"Rs_{tap} {node} {tap} {{{segment * SPINE_OHM_PER_UM:g}*rfac}}",
                      f"Cs_{tap} {tap} 0 {{{segment * SPINE_FF_PER_UM:g}f*cfac}}",
                      f"Cl_{tap} {tap} 0 {LANE_CLOCK_FF:g}f"]
            node = tap
    return lines, f"{phase}_a{LANES // 2 - 1}"


def byte_load():
    """Both spines with their lanes; returns the lines and far pins."""
    spine_e, far_e = spine("e", "clk_e")
    spine_o, far_o = spine("o", "clk_o")
    return spine_e + spine_o + [""], far_e, far_o


def controls():
    return [f"v(xdly.row{i}b)" for i in range(ROWS)] + [f"v(xdly.col{j}b)" for j in range(COLUMNS)]


def code_deck(corner, loads, title, load_lines, pins, name, extra=(), step=STEP):
    """Strobe path stepping through loads; returns the deck and its stop time."""
    cycles = strobe_cycles(loads)
    bits = [0] * REST_BITS + [1, 0] * cycles + [0] * (2 * FLUSH_CYCLES)
    t_stop = T_LAUNCH + len(bits) * UI
    lines = head(corner, title) + ["Vdd vdd 0 {vdd}", ""] + strobe_lines(bits)
    for bit in range(7):
        lines += source(f"c{bit}", f"c{bit}", code_pwl(loads, bit))
    lines += source("ld", "ld", ld_pwl(loads)) + [""]
    lines += path_lines() + list(load_lines)
    vectors = (["v(dqs_rx)", "v(dqsb_rx)", "v(sclk)", "v(sclkb)", "v(ie)", "v(io)"]
               + [f"v({pin})" for pin in pins] + list(extra) + controls())
    lines += tran(t_stop, step, list(dict.fromkeys(vectors)), name)
    return "\n".join(lines), t_stop


def sweep_deck(corner, loads):
    load_lines, far_e, far_o = byte_load()
    # divide-by-two of clk_e from two code latches, clk_o as the complement
    load_lines += ["Vdiv vdd_div 0 {vdd}",
                   f"xdiv_m div_qb {far_o} {far_e} div_m div_mb vdd_div 0 dly_latch",
                   f"xdiv_s div_m {far_e} {far_o} div_q div_qb vdd_div 0 dly_latch", ""]
    text, t_stop = code_deck(corner, loads, "strobe path through every code", load_lines, (far_e, far_o),
                             "sweep.dat", ("v(div_q)", "i(vdd)", "i(vsense_e)", "i(vsense_o)"), step=SWEEP_STEP)
    return text, t_stop, far_e, far_o


def receiver_deck(corner, load_ff):
    bits = [0] * REST_BITS + [1, 0] * INPUT_CYCLES
    t_stop = T_LAUNCH + len(bits) * UI
    lines = head(corner, "strobe receiver over its input range", ()) + ["Vdd vdd 0 {vdd}", ""]
    for name, swing, common in INPUT_CASES:
        quarter = swing / 4
        for side, pattern in (("p", bits), ("n", [1 - b for b in bits])):
            low, high = f"{common}-{quarter:g}", f"{common}+{quarter:g}"
            pwl = stimulus.pwl_bits(pattern, UI, T_LAUNCH, low, high, INPUT_EDGE)
            lines += [f"V{name}_{side} {name}_{side}_src 0 pwl({pwl})",
                      f"R{name}_{side} {name}_{side}_src {name}_{side} {INPUT_OHM}",
                      f"C{name}_{side} {name}_{side} 0 {C_PAD:g}",
                      f"Vi{name}_{side} {name}_{side} {name}_{side}_in 0"]
        # load: the delay line's input charge measured in the sweep
        lines += [f"x{name} {name}_p_in {name}_n_in {name}_clk {name}_clkb vdd 0 strobe_rx",
                  f"Cl{name}_e {name}_clk 0 {load_ff:.4g}f", f"Cl{name}_o {name}_clkb 0 {load_ff:.4g}f", ""]
    vectors = []
    for name, _, _ in INPUT_CASES:
        vectors += [f"v({name}_p)", f"v({name}_n)", f"v({name}_clk)", f"v({name}_clkb)", f"i(vi{name}_p)"]
    lines += tran(t_stop, STEP / 4, vectors, "receiver.dat")
    return "\n".join(lines)


def lane_load_deck(corner):
    """One lane's slicers and deserialiser on bench clocks, the slicers
    deciding PRBS7 data against a mid-eye reference."""
    t0 = 200e-12
    clock = [1, 0] * LOAD_CYCLES
    data = prbs.prbs7(LOAD_BITS)
    t_stop = t0 + (LOAD_BITS + 1) * UI
    lines = head(corner, "one lane's clock load on both strobe phases", ("des",)) + ["Vdd vdd 0 {vdd}", ""]

    # clocks, each sensed at the lane's pin
    for phase, pattern in (("e", clock), ("o", [1 - bit for bit in clock])):
        lines += source(f"ck{phase}", f"ck{phase}", stimulus.pwl_bits(pattern, UI, t0, 0, "vdd", EDGE))
        lines += [f"Vsense_{phase} ck{phase} clk_{phase} 0", f"Cw_clk_{phase} clk_{phase} 0 {{0.15f*cfac}}"]

    # data centred between the clock edges, and the reference
    lines += source("dq", "dq", stimulus.pwl_bits(data, UI, t0 - UI / 2, "vddq-0.25", "vddq", EDGE))
    lines += source("vref", "vref", "0 {0.82*vddq}")
    lines += ["", f"xse dq vref clk_e se seb vdd 0 slicer {spice.wire_param()}",
              f"xso dq vref clk_o so sob vdd 0 slicer {spice.wire_param()}",
              "xdes se so clk_e clk_o q0 q1 q2 q3 q4 q5 q6 q7 rck vdd 0 des"]
    lines += [f"Cq{k} q{k} 0 {RTL_INPUT_FF:g}f" for k in range(8)] + [f"Crck rck 0 {2 * RTL_INPUT_FF:g}f", ""]
    vectors = ["v(clk_e)", "v(clk_o)", "i(vsense_e)", "i(vsense_o)", "v(se)", "v(so)", "v(rck)"]
    lines += tran(t_stop, STEP, vectors, "lane_load.dat")
    return "\n".join(lines)


def tail_bits():
    """Strobe bits of the tail deck and the source times of the edges that
    follow its long phases."""
    long_high, long_low = [1] * TAIL_LONG, [0] * TAIL_LONG
    pattern = [1, 0] * TAIL_STEADY + long_high + long_low + [1, 0] * TAIL_AFTER
    bits = [0] * REST_BITS + pattern + [0] * 8
    start = REST_BITS + 2 * TAIL_STEADY
    after_high = T_LAUNCH + (start + TAIL_LONG) * UI
    after_low = T_LAUNCH + (start + 2 * TAIL_LONG) * UI
    return bits, after_high, after_low


def tail_deck(corner):
    """Both lines held at code 127 with the byte's load, every stage node kept."""
    bits, _, _ = tail_bits()
    t_stop = T_LAUNCH + len(bits) * UI
    lines = head(corner, "delay line at full load, steady and after long phases") + ["Vdd vdd 0 {vdd}", ""]
    lines += strobe_lines(bits)
    for bit in range(7):
        lines += source(f"c{bit}", f"c{bit}", "0 {vdd}")
    lines += source("ld", "ld", step_pwl([(T_LAUNCH + 2 * UI, 1)])) + [""]
    load_lines, _, _ = byte_load()
    lines += path_lines() + load_lines
    vectors = ["v(sclk)", "v(sclkb)", "v(ie)", "v(io)", "v(xdist.e_1)", "v(xdist.o_1)", "v(dqs_rx)", "v(dqsb_rx)"]
    vectors += [f"v(xdly.{line}{k})" for line in "eo" for k in range(1, STAGES)]
    lines += tran(t_stop, STEP, vectors + controls(), "tail.dat")
    return "\n".join(lines), t_stop


# -----------------------------------------------------------------------------
# analysis
# -----------------------------------------------------------------------------
def applied_loads(t, columns, vdd, loads):
    """Switching window of every load that changed a control, checked
    against the pattern its code should leave behind."""
    controls_now = [columns[name] for name in controls()]
    windows = update_windows(t, controls_now, vdd, UI)

    # the first load may find its code already in place
    changes = [k for k in range(1, len(loads))]
    if len(windows) == len(changes) + 1:
        changes = [0] + changes
    elif len(windows) != len(changes):
        raise spice.BenchFailure(f"strobe: {len(windows)} load windows for {len(changes)} code changes")

    applied = {}
    for index, (k, (start, end)) in enumerate(zip(changes, windows)):
        code = loads[k][1]
        following = windows[index + 1][0] if index + 1 < len(windows) else end + 2 * UI
        settled = min((end + following) / 2, t[-1])
        levels = [waveform.sample(t, v, [settled])[0] for v in controls_now]
        seen = [1 if level > 0.8 * vdd else 0 if level < 0.2 * vdd else None for level in levels]
        if seen != control_pattern(code):
            raise spice.BenchFailure(f"strobe: load {k} should apply code {code}; controls read {seen}")
        applied[k] = (start, end)
    # Power-up may have left the first code in place. Its load window would
    # have closed within three cycles of the sampling edge.
    if 0 not in applied:
        loaded = source_rise(loads[0][0]) + SAMPLE_AFTER + 3 * PERIOD
        applied[0] = (loaded, loaded)
    return applied


def path_edges(t, columns, vdd, pin_e, pin_o):
    """Rising edges at the receiver input, the line inputs and outputs and
    the pins, which must all count alike."""
    vd = columns["v(dqs_rx)"] - columns["v(dqsb_rx)"]
    in_rise, in_fall = full_swings(t, vd, -0.02, 0.02)
    lines = {}
    for phase, line_in, line_out, pin in (("e", "v(sclk)", "v(ie)", f"v({pin_e})"),
                                          ("o", "v(sclkb)", "v(io)", f"v({pin_o})")):
        lines[phase] = [full_swings(t, columns[name], 0.2 * vdd, 0.8 * vdd)[0] for name in (line_in, line_out, pin)]
    counts = {len(in_rise), len(in_fall)} | {len(r) for rises in lines.values() for r in rises}
    if len(counts) != 1:
        raise spice.BenchFailure(f"strobe: edge counts differ along the path {sorted(counts)}; "
                                 "pulses were lost or added")
    flight = in_rise - source_rise(np.arange(in_rise.size))
    if np.any(flight <= 0) or np.any(flight >= PERIOD):
        raise spice.BenchFailure("strobe: receiver edges do not follow the source's cycles one for one")
    return in_rise, in_fall, lines


def measured_codes(t, columns, vdd, loads, measure, pin_e, pin_o):
    """For each load index in measure, the index of a clean edge on each
    phase. Returns the edges along the path and the indices."""
    in_rise, in_fall, lines = path_edges(t, columns, vdd, pin_e, pin_o)
    applied = applied_loads(t, columns, vdd, loads)
    where = {"e": np.zeros(len(measure), dtype=int), "o": np.zeros(len(measure), dtype=int)}
    for i, k in enumerate(measure):
        if k + 1 >= len(loads):
            raise ValueError(f"load {k} has no load after it to close its window")
        code = loads[k][1]
        into = changed_stages(None if k == 0 else loads[k - 1][1], code)
        out = changed_stages(code, loads[k + 1][1])
        updates = (applied[k], applied[k + 1])
        for phase in ("e", "o"):
            line_in, line_out, _ = lines[phase]
            n = clean_edge(line_in, line_out, updates, into, out, GUARD)
            if n is None:
                raise spice.BenchFailure(f"strobe: code {code} has no {phase} edge clear of its load changes")
            where[phase][i] = n
    return in_rise, in_fall, lines, where


def sweep_delays(t, columns, vdd, loads, far_e, far_o):
    """Delays of clk_e and clk_o from the receiver input for every code on
    the way up, and their skew."""
    up = rising_part(loads)
    if up == len(loads):
        raise ValueError("the schedule has no load after its last rising code")
    in_rise, in_fall, lines, where = measured_codes(t, columns, vdd, loads, range(up), far_e, far_o)
    delay_e = lines["e"][2][where["e"]] - in_rise[where["e"]]
    delay_o = lines["o"][2][where["o"]] - in_fall[where["o"]]
    skew = phase_skew(lines["e"][2], lines["o"][2], where["e"], where["o"])
    return delay_e, delay_o, skew, in_rise


def powered(t, columns, t_stop):
    """The waveforms from half a period before the strobe's first edge, once
    power-up has settled; the run must have reached t_stop."""
    if t_stop is not None and t[-1] < 0.999 * t_stop:
        raise spice.BenchFailure(f"strobe: run stopped at {t[-1]:g} s of {t_stop:g} s")
    keep = t >= source_rise(0) - UI
    return t[keep], {name: v[keep] for name, v in columns.items()}


# -----------------------------------------------------------------------------
# delay table for other benches
# -----------------------------------------------------------------------------
def delay_table(corner, codes=None, load_lines=None, pins=None, folder=None, name="strobe_table"):
    """Delay of every chosen code from one transient that loads the codes
    through ld in rising order, while the strobe runs.

    corner      spice.Corner; its netlist must hold strobe_rx, dly_sync,
                dly_latch, dly_dec, dly_stage, clk_dist and every cell that
                load_lines use
    codes       codes 0..127 to measure (every code if None)
    load_lines  netlist lines that load clk_e and clk_o (the outputs of
                clk_dist) with the lane and the rest of the byte, with an
                .include of any parent cell they use (cells/des.sp); None
                gives this bench's spine of eight lanes of LANE_CLOCK_FF
    pins        (even pin, odd pin) where the lane's clocks are read; with
                load_lines None, the far lane's taps
    folder      where the run goes (corner.folder if None)

    Returns {code: (even, odd)} in seconds: the rising edge of the even pin
    after the strobe's rising edge at its source, and of the odd pin after
    its falling edge at the source. Raises spice.BenchFailure when the run
    fails or an edge is lost.
    """
    if load_lines is None:
        if pins is not None:
            raise ValueError("pins are given only with load_lines")
        load_lines, pin_e, pin_o = byte_load()
    else:
        if pins is None or len(pins) != 2:
            raise ValueError("load_lines need pins = (even pin, odd pin)")
        pin_e, pin_o = pins
        load_lines = list(load_lines)
    if codes is None:
        loads = schedule(0, CODES - 1, CODES - 2)
        measure = list(range(CODES))
    else:
        loads, measure = table_schedule(codes)
    folder = Path(folder if folder is not None else corner.folder)

    text, t_stop = code_deck(corner, loads, "strobe delay table", load_lines, (pin_e, pin_o), f"{name}.dat")
    done = spice.run([spice.Job(name, text, (f"{name}.dat",))], folder)
    t, columns = powered(*waveform.read_wrdata(done[name][1] / f"{name}.dat"), t_stop)
    in_rise, in_fall, lines, where = measured_codes(t, columns, corner.vdd, loads, measure, pin_e, pin_o)

    table = {}
    for i, k in enumerate(measure):
        n_e, n_o = where["e"][i], where["o"][i]
        even = lines["e"][2][n_e] - source_rise(n_e)
        odd = lines["o"][2][n_o] - (source_rise(n_o) + UI)
        table[loads[k][1]] = (float(even), float(odd))
    return table


# -----------------------------------------------------------------------------
# main
# -----------------------------------------------------------------------------
def tail_figures(t, columns, vdd):
    """Worst tails of any stage output at code 127 in steady state, and the
    pulses that the lines lose after the long phases."""
    if [1 if columns[name][-1] > 0.8 * vdd else 0 if columns[name][-1] < 0.2 * vdd else None
            for name in controls()] != control_pattern(CODES - 1):
        raise spice.BenchFailure("strobe: the tail deck did not load code 127")
    steady = (source_rise(TAIL_FROM), source_rise(TAIL_STEADY))
    high = low = 0.0
    lost = 0
    for line, first, last in (("e", "v(sclk)", "v(ie)"), ("o", "v(sclkb)", "v(io)")):
        nodes = [f"v(xdly.{line}{k})" for k in range(1, STAGES)] + [last, f"v(xdist.{line}_1)"]
        for node in nodes:
            tail_high, tail_low = tail_shortfall(t, columns[node], vdd, *steady)
            high, low = max(high, tail_high), max(low, tail_low)
        sent = full_swings(t, columns[first], 0.2 * vdd, 0.8 * vdd)[0].size
        lost += sent - full_swings(t, columns[last], 0.2 * vdd, 0.8 * vdd)[0].size
    return high, low, lost


def main(loads=None):
    try:
        corner = spice.corner_from_environment()
    except spice.BenchFailure as error:
        raise SystemExit(f"strobe: {error}")
    loads = loads or schedule()
    vdd = corner.vdd

    # sweep, lane load and full-load tail
    text, t_stop, far_e, far_o = sweep_deck(corner, loads)
    tail_text, tail_stop = tail_deck(corner)
    done = spice.run([spice.Job("sweep", text, ("sweep.dat",)),
                      spice.Job("lane_load", lane_load_deck(corner), ("lane_load.dat",)),
                      spice.Job("tail", tail_text, ("tail.dat",))], corner.folder)
    t, columns = powered(*waveform.read_wrdata(done["sweep"][1] / "sweep.dat"), t_stop)

    # edges lost or added at both clock pins and at the divider on clk_e
    vd = columns["v(dqs_rx)"] - columns["v(dqsb_rx)"]
    expected = full_swings(t, vd, -0.02, 0.02)[0].size
    pin_rises = {pin: full_swings(t, columns[f"v({pin})"], 0.2 * vdd, 0.8 * vdd)[0] for pin in (far_e, far_o)}
    div_rise, div_fall = full_swings(t, columns["v(div_q)"], 0.2 * vdd, 0.8 * vdd)
    glitches = (sum(pulse_errors(rises, expected, PERIOD) for rises in pin_rises.values())
                + divider_errors(pin_rises[far_e], np.concatenate([div_rise, div_fall]), PERIOD))
    print(f"glitch_count = {glitches}")

    # delay table on the way up
    delay_e, delay_o, skew, in_rise = sweep_delays(t, columns, vdd, loads, far_e, far_o)
    figures = delay_figures(delay_e)
    odd = delay_figures(delay_o)
    np.savetxt(corner.folder / "delay_table.csv",
               np.column_stack([np.arange(delay_e.size), delay_e * 1e12, delay_o * 1e12, skew * 1e12]),
               fmt=["%d", "%.3f", "%.3f", "%.3f"], delimiter=",", header="code,even_ps,odd_ps,skew_ps")
    edges = np.concatenate([transition_times(t, columns[f"v({pin})"], vdd) for pin in (far_e, far_o)])

    # strobe path current over the sweep, and the delay line's input load
    running = (t > in_rise[0]) & (t < in_rise[-1])
    idd = -np.trapezoid(columns["i(vdd)"][running], t[running]) / (t[running][-1] - t[running][0])
    line_rises, _ = full_swings(t, columns["v(sclk)"], 0.2 * vdd, 0.8 * vdd)
    load_ff = charge_per_step(t, columns["i(vsense_e)"], line_rises[4:], 40e-12, 60e-12) / vdd * 1e15

    # one lane's clock load
    tl, lane = waveform.read_wrdata(done["lane_load"][1] / "lane_load.dat")
    lane_ff = max(clock_load(tl, lane[f"v(clk_{phase})"], lane[f"i(vsense_{phase})"], vdd, LOAD_SKIP)
                  for phase in "eo") * 1e15

    # stage tails at full load
    t_tail, tail = powered(*waveform.read_wrdata(done["tail"][1] / "tail.dat"), tail_stop)
    tail_high, tail_low, idle_lost = tail_figures(t_tail, tail, vdd)

    # receiver over its input range
    done = spice.run([spice.Job("receiver", receiver_deck(corner, load_ff), ("receiver.dat",))], corner.folder)
    tr, rx = powered(*waveform.read_wrdata(done["receiver"][1] / "receiver.dat"), None)
    duty = []
    for name, _, _ in INPUT_CASES:
        for pin in (f"v({name}_clk)", f"v({name}_clkb)"):
            rises, falls = full_swings(tr, rx[pin], 0.2 * vdd, 0.8 * vdd)
            duty.append(duty_error(rises[3:], falls, PERIOD))
    sweep_rises, sweep_falls = full_swings(t, columns["v(sclk)"], 0.2 * vdd, 0.8 * vdd)
    duty.append(duty_error(sweep_rises[4:], sweep_falls, PERIOD))
    large = [case for case in INPUT_CASES if case[0] == "large"][0]
    vp = rx[f"v({large[0]}_p)"]
    swing = vp.max() - vp.min()
    p_rise, _ = full_swings(tr, vp, vp.min() + 0.1 * swing, vp.max() - 0.1 * swing)
    cin_ff = charge_per_step(tr, rx[f"i(vi{large[0]}_p)"], p_rise[2:], 60e-12, 60e-12) / swing * 1e15

    print(f"step_max_ps = {max(figures['step_max'], odd['step_max']) * 1e12:.3f}")
    print(f"step_min_ps = {min(figures['step_min'], odd['step_min']) * 1e12:.3f}")
    print(f"range_ps = {min(figures['range'], odd['range']) * 1e12:.2f}")
    print(f"skew_ps = {worst_skew(skew) * 1e12:.3f}")
    print(f"insertion_ps = {figures['insertion'] * 1e12:.2f}")
    print(f"delay_127_ps = {delay_e[-1] * 1e12:.2f}")
    print(f"edge_ps = {edges.max() * 1e12:.2f}")
    print(f"dcd_ps = {max(duty) * 1e12:.3f}")
    print(f"cin_ff = {cin_ff:.3f}")
    print(f"load_ff = {load_ff:.3f}")
    print(f"idd_ua = {idd * 1e6:.1f}")
    print(f"lane_clock_ff = {lane_ff:.3f}")
    print(f"tail_high_mv = {tail_high * 1e3:.2f}")
    print(f"tail_low_mv = {tail_low * 1e3:.2f}")
    print(f"idle_lost_pulses = {idle_lost}")


if __name__ == "__main__":
    try:
        main()
    except spice.BenchFailure as error:
        raise SystemExit(f"strobe: {error}")
