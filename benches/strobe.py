#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# strobe.py           Strobe receiver, delay line and byte clock at one corner
# -----------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from aldep import stimulus, waveform  # noqa: E402

# -----------------------------------------------------------------------------
# timing
# -----------------------------------------------------------------------------
PERIOD      = 156.25e-12     # strobe period, 6.4 GHz
UI          = PERIOD / 2
EDGE        = 15e-12         # 20-80% edge of every bench source
SOURCE_OHM  = 100
STEP        = 2e-12          # largest time step
T_LAUNCH    = 100e-12        # first bit boundary of the strobe at its source

REST_BITS    = 14            # strobe at rest while the bus and latches power up
REST_CYCLES  = 8             # strobe running before the first load, so the bus has settled
FIRST_CYCLES = 4             # strobe cycles at the first code, loaded over an unknown one
UP_CYCLES    = 2             # strobe cycles per code on the way up, each code measured
DOWN_CYCLES  = 1             # strobe cycles per code on the way down
DOWN_TO      = 95            # lowest code on the way down
FLUSH_CYCLES = 5             # strobe stopped at the end until every edge is out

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

# Each phase drives a spine from the byte's centre, two branches of 75 um
# with four lanes each. Wire at 0.2 fF/um, and 1 ohm/um for a widened
# upper-metal track. Lane loads are estimates until the slicer and
# deserialiser benches report theirs. The farthest lane of branch a also
# carries the divide-by-two that counts clk_e's edges.
SPINE_UM         = 150.0
SPINE_FF_PER_UM  = 0.2
SPINE_OHM_PER_UM = 1.0
LANES            = 8
SLICER_CLOCK_FF  = 1.5       # slicer clock input
DES_CLOCK_FF     = 2.0       # deserialiser clock inputs on one phase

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
    """Stages whose load changes when the code steps by one. A step across a
    row boundary trades a column load for a row load in every stage, so all
    of them count. From an unknown code (None) every stage counts."""
    if code_from is None:
        return list(range(STAGES))
    if abs(code_to - code_from) != 1:
        raise ValueError(f"step {code_from} to {code_to} is not one code")
    upper = max(code_from, code_to)
    if upper % 16 == 0:
        return list(range(STAGES))
    return [(upper - 1) % 16]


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


# -----------------------------------------------------------------------------
# corner and files
# -----------------------------------------------------------------------------
class Corner:
    def __init__(self):
        need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
        missing = [name for name in need if not os.environ.get(name)]
        if missing:
            raise SystemExit(f"strobe: missing environment {', '.join(missing)} (run under signoff)")
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.name = os.environ.get("SIGNOFF_CORNER", "?")


def run_ngspice(text, name, folder, results):
    """Run one deck; fail on any error or on a result file that is missing."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    for result in results:
        (folder / result).unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True)
    log.write_text(done.stdout)
    bad = [line for line in done.stdout.splitlines()
           if re.search(r"^\s*(Error|ERROR|Fatal)\b|error:|simulation\(s\) aborted|Timestep too small|"
                        r"no such command|Unable to open", line)]
    if done.returncode != 0 or bad:
        raise SystemExit(f"strobe: ngspice failed in {name} ({done.returncode}): {bad[:3]}; see {log}")
    for result in results:
        if not (folder / result).is_file() or (folder / result).stat().st_size == 0:
            raise SystemExit(f"strobe: {name} wrote no {result}; see {log}")


def source(name, node, values):
    """A bench voltage source behind its 100 ohm source resistance."""
    return [f"V{name} {name}_src 0 pwl({values})", f"R{name} {name}_src {node} {SOURCE_OHM}"]


def head(corner, title):
    return [f"* {title}", f".include {corner.header}", f".include {corner.netlist}",
            f".include {ROOT / 'cells' / 'strobe_dly.sp'}", f".include {ROOT / 'benches' / 'channel.sp'}",
            ".option klu", ""]


def tran(t_stop, step, vectors, name):
    # The run starts from power-up (uic) rather than an operating point: the
    # operating point's gmin stepping meets singular internal nodes in the
    # load devices, whose source and drain are one net, and stalls.
    return [f".tran {step:g} {t_stop:g} 0 {step:g} uic", ".control", "set wr_singlescale", "set wr_vecnames",
            "option numdgt=10", "run", f"wrdata {name} {' '.join(vectors)}", ".endc", ".end", ""]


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
                      f"Cl_{tap} {tap} 0 {SLICER_CLOCK_FF + DES_CLOCK_FF:g}f"]
            node = tap
    return lines, f"{phase}_a{LANES // 2 - 1}"


def sweep_deck(corner, loads):
    cycles = strobe_cycles(loads)
    bits = [0] * REST_BITS + [1, 0] * cycles + [0] * (2 * FLUSH_CYCLES)
    t_stop = T_LAUNCH + len(bits) * UI
    lines = head(corner, "strobe path through every code")
    lines += ["Vdd vdd 0 {vdd}", "Vdiv vdd_div 0 {vdd}", "Vterm vterm 0 {vddq}", ""]

    # strobe: current sources on a copy of the data bus, dqs low at rest
    dqs = stimulus.pwl_current_bits(bits, UI, T_LAUNCH, I_STROBE, EDGE)
    dqsb = stimulus.pwl_current_bits([1 - bit for bit in bits], UI, T_LAUNCH, I_STROBE, EDGE)
    lines += ["xstb dqs_tx dqs_rx dqsb_tx dqsb_rx vterm 0 strobe_bus",
              f"Idqs dqs_tx 0 pwl({dqs})", f"Idqsb dqsb_tx 0 pwl({dqsb})",
              f"Cdqs dqs_tx 0 {C_TX:g}", f"Cdqsb dqsb_tx 0 {C_TX:g}", ""]

    # code pins and ld from the logic
    for bit in range(7):
        lines += source(f"c{bit}", f"c{bit}", code_pwl(loads, bit))
    lines += source("ld", "ld", ld_pwl(loads)) + [""]

    # strobe path; the sense sources measure the delay line's input charge
    pins = " ".join(f"c{bit}" for bit in range(7))
    lines += ["xrx dqs_rx dqsb_rx sclk sclkb vdd 0 strobe_rx",
              "Vsense_e sclk sclk_in 0", "Vsense_o sclkb sclkb_in 0",
              f"xdly sclk_in sclkb_in {pins} ld ie io vdd 0 strobe_dly",
              "xdist ie io clk_e clk_o vdd 0 clk_dist", ""]
    spine_e, far_e = spine("e", "clk_e")
    spine_o, far_o = spine("o", "clk_o")
    lines += spine_e + spine_o
    # divide-by-two of clk_e from two code latches, clk_o as the complement
    lines += [f"xdiv_m div_qb {far_o} {far_e} div_m div_mb vdd_div 0 dly_latch",
              f"xdiv_s div_m {far_e} {far_o} div_q div_qb vdd_div 0 dly_latch", ""]

    controls = [f"v(xdly.row{i}b)" for i in range(ROWS)] + [f"v(xdly.col{j}b)" for j in range(COLUMNS)]
    vectors = ["v(dqs_rx)", "v(dqsb_rx)", "v(sclk)", "v(sclkb)", "v(ie)", "v(io)",
               f"v({far_e})", f"v({far_o})", "v(div_q)", "i(vdd)", "i(vsense_e)", "i(vsense_o)"] + controls
    lines += tran(t_stop, STEP, vectors, "sweep.dat")
    return "\n".join(lines), t_stop, far_e, far_o


def receiver_deck(corner, load_ff):
    bits = [0] * REST_BITS + [1, 0] * INPUT_CYCLES
    t_stop = T_LAUNCH + len(bits) * UI
    lines = head(corner, "strobe receiver over its input range") + ["Vdd vdd 0 {vdd}", ""]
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


# -----------------------------------------------------------------------------
# sweep analysis
# -----------------------------------------------------------------------------
def applied_loads(t, columns, vdd, loads):
    """Switching window of every load that changed a control, checked
    against the pattern its code should leave behind."""
    names = [f"v(xdly.row{i}b)" for i in range(ROWS)] + [f"v(xdly.col{j}b)" for j in range(COLUMNS)]
    controls = [columns[name] for name in names]
    windows = update_windows(t, controls, vdd, UI)

    # the first load may find code 0 already in place
    changes = [k for k in range(1, len(loads))]
    if len(windows) == len(changes) + 1:
        changes = [0] + changes
    elif len(windows) != len(changes):
        raise SystemExit(f"strobe: {len(windows)} load windows for {len(changes)} code changes")

    applied = {}
    for index, (k, (start, end)) in enumerate(zip(changes, windows)):
        code = loads[k][1]
        following = windows[index + 1][0] if index + 1 < len(windows) else end + 2 * UI
        settled = min((end + following) / 2, t[-1])
        levels = [waveform.sample(t, v, [settled])[0] for v in controls]
        seen = [1 if level > 0.8 * vdd else 0 if level < 0.2 * vdd else None for level in levels]
        if seen != control_pattern(code):
            raise SystemExit(f"strobe: load {k} should apply code {code}; controls read {seen}")
        applied[k] = (start, end)
    # Power-up may have left the first code in place. Its load window would
    # have closed within three cycles of the sampling edge.
    if 0 not in applied:
        loaded = source_rise(loads[0][0]) + SAMPLE_AFTER + 3 * PERIOD
        applied[0] = (loaded, loaded)
    return applied


def delay_table(t, columns, vdd, loads, far_e, far_o):
    """Delays of clk_e and clk_o for every code on the way up, and their skew."""
    vd = columns["v(dqs_rx)"] - columns["v(dqsb_rx)"]
    in_rise, in_fall = full_swings(t, vd, -0.02, 0.02)
    lines = {}
    for phase, line_in, line_out, pin in (("e", "v(sclk)", "v(ie)", f"v({far_e})"),
                                          ("o", "v(sclkb)", "v(io)", f"v({far_o})")):
        rises = [full_swings(t, columns[name], 0.2 * vdd, 0.8 * vdd)[0] for name in (line_in, line_out, pin)]
        lines[phase] = rises
    counts = {len(in_rise), len(in_fall)} | {len(r) for rises in lines.values() for r in rises}
    if len(counts) != 1:
        raise SystemExit(f"strobe: edge counts differ along the path {sorted(counts)}; pulses were lost or added")

    applied = applied_loads(t, columns, vdd, loads)
    up = rising_part(loads)
    if up == len(loads):
        raise ValueError("the schedule has no load after its last rising code")
    delay = {"e": np.full(up, np.nan), "o": np.full(up, np.nan)}
    where = {"e": np.zeros(up, dtype=int), "o": np.zeros(up, dtype=int)}
    for k in range(up):
        code = loads[k][1]
        into = changed_stages(None if k == 0 else loads[k - 1][1], code)
        out = changed_stages(code, loads[k + 1][1])
        updates = (applied[k], applied[k + 1])
        for phase, source_edges in (("e", in_rise), ("o", in_fall)):
            line_in, line_out, pin = lines[phase]
            n = clean_edge(line_in, line_out, updates, into, out, GUARD)
            if n is None:
                raise SystemExit(f"strobe: code {code} has no {phase} edge clear of its load changes")
            delay[phase][k] = pin[n] - source_edges[n]
            where[phase][k] = n
    skew = (lines["o"][2][where["o"]] - lines["e"][2][where["e"]]) - (where["o"] - where["e"] + 0.5) * PERIOD
    return delay["e"], delay["o"], skew, in_rise


def pulse_errors(t, columns, vdd, far_e, far_o, expected):
    """Edges lost or added at both clock pins and at the divider on clk_e."""
    errors = 0
    for name in (f"v({far_e})", f"v({far_o})"):
        rises, _ = full_swings(t, columns[name], 0.2 * vdd, 0.8 * vdd)
        errors += abs(len(rises) - expected)
    rises, falls = full_swings(t, columns["v(div_q)"], 0.2 * vdd, 0.8 * vdd)
    errors += abs(len(rises) + len(falls) - expected)
    return errors


def powered(t, columns, t_stop):
    """The waveforms from half a period before the strobe's first edge, once
    power-up has settled; the run must have reached t_stop."""
    if t_stop is not None and t[-1] < 0.999 * t_stop:
        raise SystemExit(f"strobe: run stopped at {t[-1]:g} s of {t_stop:g} s")
    keep = t >= source_rise(0) - UI
    return t[keep], {name: v[keep] for name, v in columns.items()}


# -----------------------------------------------------------------------------
# main
# -----------------------------------------------------------------------------
def main(loads=None):
    corner = Corner()
    loads = loads or schedule()

    text, t_stop, far_e, far_o = sweep_deck(corner, loads)
    run_ngspice(text, "sweep", corner.folder, ["sweep.dat"])
    t, columns = powered(*waveform.read_wrdata(corner.folder / "sweep.dat"), t_stop)
    vdd = corner.vdd

    # delay table on the way up
    delay_e, delay_o, skew, in_rise = delay_table(t, columns, vdd, loads, far_e, far_o)
    figures = delay_figures(delay_e)
    odd = delay_figures(delay_o)

    # edges through both sweeps, and the clock pins' transitions
    glitches = pulse_errors(t, columns, vdd, far_e, far_o, len(in_rise))
    edges = np.concatenate([transition_times(t, columns[f"v({pin})"], vdd) for pin in (far_e, far_o)])

    # strobe path current over the sweep, and the delay line's input load
    running = (t > in_rise[0]) & (t < in_rise[-1])
    idd = -np.trapezoid(columns["i(vdd)"][running], t[running]) / (t[running][-1] - t[running][0])
    line_rises, _ = full_swings(t, columns["v(sclk)"], 0.2 * vdd, 0.8 * vdd)
    load_ff = charge_per_step(t, columns["i(vsense_e)"], line_rises[4:], 40e-12, 60e-12) / vdd * 1e15

    # receiver over its input range
    run_ngspice(receiver_deck(corner, load_ff), "receiver", corner.folder, ["receiver.dat"])
    tr, rx = powered(*waveform.read_wrdata(corner.folder / "receiver.dat"), None)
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
    print(f"glitch_count = {glitches}")
    print(f"insertion_ps = {figures['insertion'] * 1e12:.2f}")
    print(f"delay_127_ps = {delay_e[-1] * 1e12:.2f}")
    print(f"edge_ps = {edges.max() * 1e12:.2f}")
    print(f"dcd_ps = {max(duty) * 1e12:.3f}")
    print(f"cin_ff = {cin_ff:.3f}")
    print(f"load_ff = {load_ff:.3f}")
    print(f"idd_ua = {idd * 1e6:.1f}")


if __name__ == "__main__":
    main()
