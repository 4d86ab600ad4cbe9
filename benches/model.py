#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# model.py            Lane model characterisation, training and eye
# -----------------------------------------------------------------------------
import argparse
import json
import math
import resource
import subprocess
import sys
import threading
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

from aldep import lanemodel, prbs, spice, stateye, stimulus, waveform  # noqa: E402

# -----------------------------------------------------------------------------
# timing and bench
# -----------------------------------------------------------------------------
UI         = lanemodel.UI
WORD       = 8 * UI
T0         = 200e-12          # first rising edge of every bench clock at its source
EDGE       = 15e-12           # 20-80% edge of bench sources
SOURCE_OHM = 100

# The step responses run trap at a 2 ps ceiling: on the tt step pattern it
# moved dq_rx by at most 1.45 mV at fixed times against gear at 1 ps, and
# took 71 CPU s against 120 in runs of that deck side by side with one other
# bench. A run that stops on its step goes again at 1 ps gear.
SOLVER     = {"step": 2e-12, "options": "method=trap klu"}
REFERENCE  = {"step": 1e-12, "options": "method=gear klu"}
GRID       = 1e-12            # response sample spacing
DATA_START = 0.05             # serialiser inputs take word m 0.05 WORD after its first clock edge

I_LINE     = 6.25e-3          # aggressor bench current
C_TX_BENCH = 200e-15          # bench pad capacitance at the aggressors' tx
STROBE_RISE_BIT = 1           # the lane's strobe rises at the start of odd bits

# Each response is taken over WINDOW UI after its arrival, with no other
# unknown edge inside, then carried on along its own exponential tail to
# MEMORY UI and held. The aggressors step first, while the victim's first
# edge is still in the serialiser.
SETTLE     = 10               # victim bits of ones ahead of its first edge
WINDOW     = 8
MEMORY     = 16               # UI of each data response after its start
FIT        = 3                # UI at the end of the window that set the tail
EARLY      = 10e-12           # response kept from this long before the first arrival
LATENCY    = 9                # UI allowed from a launch to the end of the step's early part
XT_FIRST   = 1                # bit at which the first aggressor steps up
XT_WINDOW  = 8

R_CAL      = 80.0             # swing calibration bench resistor, times rcalfac
REPLICA    = 0.5              # replica current over drv_main's at the same code
STROBE_CODES = tuple(range(0, 128, 16)) + (127,)   # measured; the codes between are interpolated
VREF_START = 46

# stated values where no bench figure is read
SLICER_NOISE_STANDIN = 1.5e-3 # the slicer's input noise budget
CAL_OFFSET_STANDIN   = 0.0

TRAIN_WORDS   = 64            # 800 MHz words per training point of the stand-in search
EYE_NOISE_MV  = stateye.NOISE_MV
EYE_JITTER_PS = stateye.JITTER_PS
LANE_CPU_S_PER_BIT = 6.5      # the first landed transistor lane at a 1 ps step
LANE_BITS     = 176           # the lane's PRBS7 run, for the same-bits eye


def log(text):
    print(text, file=sys.stderr, flush=True)


def child_cpu():
    """CPU seconds of every finished child process (ngspice, Icarus) so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# -----------------------------------------------------------------------------
# patterns
# -----------------------------------------------------------------------------
def step_pattern():
    """Victim bits whose edges each have WINDOW bits free of unknown edges:
    a fall and a rise after long runs, then a rise after one zero and a fall
    after one one. Returns the bits, the edges as (bit, response row) and the
    stop time of the transient."""
    bits = [1] * SETTLE + [0] * WINDOW + [1] * WINDOW
    bits += [0] + [1] * WINDOW
    bits += [0] * WINDOW + [1] + [0] * WINDOW
    bits += [1] * (-len(bits) % 8)
    bits = np.array(bits, dtype=np.uint8)
    rows = lanemodel.edge_classes(bits)
    edges = [(int(n), int(rows[n])) for n in np.flatnonzero(rows)]
    first_of_row = {}
    for n, row in edges:
        first_of_row.setdefault(row, n)
    last = max(first_of_row.values())
    t_stop = T0 + (last + LATENCY + WINDOW) * UI
    return bits, edges, t_stop


def aggressor_patterns(count):
    """Each aggressor steps up once, the second XT_WINDOW bits after the first."""
    first = [0] * XT_FIRST + [1] * (count - XT_FIRST)
    second = [0] * (XT_FIRST + XT_WINDOW) + [1] * (count - XT_FIRST - XT_WINDOW)
    return first, second


MEASURED = (1, lanemodel.RUN_CLASSES, lanemodel.RUN_CLASSES + 1, 2 * lanemodel.RUN_CLASSES)


def row_name(row):
    edge = "rise" if row <= lanemodel.RUN_CLASSES else "fall"
    run = row if row <= lanemodel.RUN_CLASSES else row - lanemodel.RUN_CLASSES
    return edge, run


# -----------------------------------------------------------------------------
# decks
# -----------------------------------------------------------------------------
def head(corner, title):
    return [f"* {title} at {corner.name}", f".include {corner.header}", f".include {corner.netlist}",
            f".include {ROOT / 'cells' / 'drv.sp'}", f".include {ROOT / 'cells' / 'ser8.sp'}",
            f".include {ROOT / 'benches' / 'channel.sp'}", "",
            "Vdd vdd 0 {vdd}", "Vddq vddq 0 {vddq}", "Vterm vterm 0 {vddq}", ""]


def source(name, node, values, volts=True):
    if volts:
        return [f"V{name} {node}_src 0 PWL({values})", f"R{name} {node}_src {node} {SOURCE_OHM}"]
    return [f"I{name} {node} 0 PWL({values})"]


def tran(t_stop, vectors, name, settings=SOLVER):
    # The run starts from its operating point, not uic: the bus's dielectric
    # branches would otherwise charge over several ns and move dq_rx through
    # the whole characterisation.
    step = settings["step"]
    return ["", f".options {settings['options']}", f".tran {step:g} {t_stop:g} 0 {step:g}", ".control",
            "set wr_singlescale", "set wr_vecnames", "option numdgt=10", "run",
            f"wrdata {name} {' '.join(vectors)}", ".endc", ".end", ""]


def receiver_load():
    """The lane's two slicers at dq_rx, clocks low, as the pad's load."""
    return ["Vref_probe vref_probe 0 {0.82*vddq}",
            "xse dq_rx vref_probe 0 se seb vdd 0 slicer",
            "xso dq_rx vref_probe 0 so sob vdd 0 slicer", ""]


def reference_deck(corner):
    """Operating point of dev_ref and the vref ladder."""
    taps = " ".join(f"t{k}" for k in range(64))
    lines = head(corner, "ALDEP reference levels")
    lines += ["xref vddq 0 t_cal t_dn t_up dev_ref", f"xlad vddq 0 {taps} vref_ladder",
              ".op", ".control", "run", "set wr_singlescale", "set wr_vecnames",
              "wrdata references.dat v(t_cal) v(t_dn) v(t_up) " + " ".join(f"v(t{k})" for k in range(64)),
              ".endc", ".end", ""]
    return "\n".join(lines)


def read_point(path):
    """Names and values of a one-row wrdata file of an operating point."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) != 2 or len(lines[0]) != len(lines[1]):
        raise spice.BenchFailure(f"{path} does not hold one row of named values")
    try:
        values = [float(word) for word in lines[1]]
    except ValueError as error:
        raise spice.BenchFailure(f"{path} holds a value that is not a number") from error
    if not all(math.isfinite(value) for value in values):
        raise spice.BenchFailure(f"{path} holds a non-finite value")
    return None, dict(zip(lines[0], values))


def data_deck(corner, bits, swing_pins, t_stop, settings=SOLVER):
    """Serialiser, driver with legs, bus and receiver load; each aggressor
    steps up once ahead of the victim's first arrival."""
    lines = head(corner, "ALDEP lane model step responses")
    for name, freq in (("ck1g6", 1.6e9), ("ck3g2", 3.2e9), ("ck6g4", 6.4e9)):
        lines += source(name, name, stimulus.pwl_clock(freq, T0, t_stop, 0, "vdd", EDGE))
    for k in range(8):
        lines += source(f"d{k}", f"d{k}", stimulus.pwl_bits(bits[k::8], WORD, T0 + DATA_START * WORD, 0, "vdd", EDGE))
    lines += ["", "xser d0 d1 d2 d3 d4 d5 d6 d7 ck1g6 ck3g2 ck6g4 ser_q ser_qb vdd 0 ser8",
              f"xdrv ser_q ser_qb vdd {swing_pins} dq_tx vdd vddq 0 drv",
              "xbus dq_tx dq_rx ag1_tx ag1_rx ag2_tx ag2_rx vterm 0 bus"]
    for name, pattern in zip(("ag1", "ag2"), aggressor_patterns(len(bits))):
        lines += source(name, f"{name}_tx", stimulus.pwl_current_bits(pattern, UI, T0, I_LINE, EDGE), volts=False)
        lines.append(f"C{name} {name}_tx 0 {C_TX_BENCH:g}")
    lines += [""] + receiver_load()
    return "\n".join(lines + tran(t_stop, ["v(dq_rx)", "v(dq_tx)"], "data.dat", settings))


# -----------------------------------------------------------------------------
# responses from the transients
# -----------------------------------------------------------------------------
def on_grid(t, v, start, count):
    times = start + np.arange(count) * GRID
    return waveform.sample(t, v, times)


def first_arrival(t, v, launch, level, fraction=0.01, within=3 * WORD):
    """Time after launch at which v first leaves level by fraction of the swing."""
    ages = np.arange(0.0, within, GRID)
    moved = np.abs(waveform.sample(t, v, launch + ages) - level) > fraction
    if not moved.any():
        raise spice.BenchFailure(f"dq_rx did not move within {within * 1e12:.0f} ps of the launch at {launch * 1e12:.0f} ps")
    return float(ages[np.argmax(moved)])


def step_responses(t, v, vddq, bits, edges):
    """Superposition, edge by edge: each response is what remains of v over
    its window once every earlier edge's response is taken away.

    Returns (start, rows {row: response}, swing, worst difference between a
    row's repeated measurements in volts).
    """
    first_bit, first_row = edges[0]
    level_high = float(np.mean(waveform.sample(t, v, T0 + (XT_FIRST - 0.75 + np.arange(8) / 16) * UI)))
    arrival = first_arrival(t, v, T0 + first_bit * UI, level_high, 0.01 * 0.25)
    start = max(0.0, math.floor((arrival - EARLY) / GRID) * GRID)
    # the last half UI is left out: the next edge starts to move the pad before its 1% arrival
    count = int(round((WINDOW - 0.5) * UI / GRID)) + 1
    ages = start + np.arange(count) * GRID

    known = []
    rows, repeats = {}, 0.0
    following = [m for m, _ in edges[1:]] + [edges[-1][0] + WINDOW]
    for (n, row), after in zip(edges, following):
        clean = after - n >= WINDOW
        launch = T0 + n * UI
        if row in rows and (not clean or launch + ages[-1] > t[-1]):
            known.append((n, row))
            continue
        if not clean:
            raise spice.BenchFailure(f"the step pattern's first {row_name(row)} edge has no clean window")
        measured = on_grid(t, v, launch + start, count) - level_high
        for m, other in known:
            measured -= held(rows[other], ages + (n - m) * UI, start)
        if row in rows:
            repeats = max(repeats, float(np.max(np.abs(measured - rows[row]))))
        else:
            rows[row] = measured
        known.append((n, row))
    missing = [row_name(row) for row in MEASURED if row not in rows]
    if missing:
        raise spice.BenchFailure(f"the step pattern measured no response for {missing}")
    swing = 0.5 * (rows[lanemodel.RUN_CLASSES][-1] - rows[2 * lanemodel.RUN_CLASSES][-1])
    return start, rows, swing, repeats, level_high


def held(response, ages, start):
    """Response at ages after its launch: zero before start, its last value after its end."""
    position = (ages - start) / GRID
    inside = np.clip(position, 0, response.size - 1)
    value = np.interp(inside, np.arange(response.size), response)
    return np.where(position < 0, 0.0, value)


def settle_to(response, final, span):
    """Blend the last span samples toward final, so every run's response ends
    at the same level; returns the response and the largest change."""
    out = response.copy()
    weight = np.clip((np.arange(out.size) - (out.size - 1 - span)) / span, 0, 1)
    out += weight * (final - out[-1])
    return out, float(np.max(np.abs(out - response)))


def crosstalk_responses(t, v):
    """Victim's response to each aggressor's rising step, from its launch."""
    base = float(np.mean(waveform.sample(t, v, T0 + (XT_FIRST - 0.75 + np.arange(8) / 16) * UI)))
    count = int(round(XT_WINDOW * UI / GRID)) + 1
    first = on_grid(t, v, T0 + XT_FIRST * UI, count) - base
    second = on_grid(t, v, T0 + (XT_FIRST + XT_WINDOW) * UI, count) - base
    second -= np.full(count, first[-1])
    return [first, second]


def aggressor_part(t, crosstalk):
    """The aggressors' share of dq_rx over the whole run, each response held
    at its last value after its window."""
    part = np.zeros_like(t)
    for response, bit in zip(crosstalk, (XT_FIRST, XT_FIRST + XT_WINDOW)):
        part += held(response, t - (T0 + bit * UI), 0.0)
    return part


def extend_tail(response, final, length):
    """The response carried on to length samples along the exponential that
    its last FIT UI follow toward final, then blended onto final over its
    last 2 UI. A tail that does not decay steadily is blended from its end."""
    fit = int(round(FIT * UI / GRID))
    error = response[-fit:] - final
    ages = np.arange(length - response.size) + 1.0
    steady = np.all(np.sign(error) == np.sign(error[-1])) and abs(error[-1]) < abs(error[0])
    if steady and abs(error[-1]) > 1e-6:
        slope, _ = np.polyfit(np.arange(fit) * GRID, np.log(np.abs(error)), 1)
        tau = -1.0 / slope if slope < 0 else np.inf
        tail = final + error[-1] * np.exp(-ages * GRID / tau)
    else:
        tail = np.full(ages.size, response[-1])
    longer = np.concatenate([response, tail])
    return settle_to(longer, final, int(round(2 * UI / GRID)))


# -----------------------------------------------------------------------------
# other blocks
# -----------------------------------------------------------------------------
def strobe_timing(corner, codes=None):
    """Even and odd clock delay for every code, from the strobe bench's table:
    one transient that loads the codes through ld, visiting STROBE_CODES and
    passing the rest, which are interpolated between their neighbours."""
    import strobe
    codes = STROBE_CODES if codes is None else codes
    table = strobe.delay_table(corner, codes=codes, folder=corner.folder / "strobe")
    measured = sorted(table)
    if measured != sorted(set(codes)):
        raise spice.BenchFailure(f"the strobe delay table holds codes {measured[:4]}..., not the codes asked")
    every = np.arange(lanemodel.DELAY_CODES)
    even = np.interp(every, measured, [table[code][0] for code in measured])
    odd = np.interp(every, measured, [table[code][1] for code in measured])
    if np.any(np.diff(even) <= 0):
        raise spice.BenchFailure("the strobe delay does not rise with its code")
    return even, odd


def slicer_offset(corner):
    """Raw offsets (volts, signed) of the lane's two slicers, found by the
    slicer bench's own search: the even slicer carries the slicer bench's
    worst seed, the odd one the same shifts with opposite signs. The seed
    with the largest threshold difference between its input devices is
    taken, so two slicers are simulated, not twenty.

    Returns ((even offset, odd offset), seed, (dvtp, dvtn) of the even slicer)."""
    import slicer
    shifts = {seed: slicer.threshold_shifts(seed) for seed in slicer.SEEDS}
    worst = max(shifts, key=lambda seed: abs(shifts[seed][0] - shifts[seed][1]))
    pair = [tuple(shifts[worst]), tuple(-shifts[worst])]
    raw = slicer.search("raw", [(-slicer.RAW_SPAN, slicer.RAW_SPAN)] * 2, 2, [slicer.CENTRE_CODE] * 2, pair,
                        corner.vdd)
    return (float(raw[0]), float(raw[1])), worst, tuple(float(value) for value in shifts[worst])


def slicer_noise():
    """Input-referred noise sigma of a slicer, and where it came from. The
    slicer noise bench's own run would cost this bench more CPU than its
    budget leaves, so the .noise budget stands in for it."""
    return SLICER_NOISE_STANDIN, "stand-in: the 1.5 mV rms budget of the slicer's input noise"


def calibration_table(corner):
    """Applied swing code, DC swing and replica pin level for every half code, the
    calibration tap and cal_cmp's offset, from the driver bench's functions.

    Where the driver bench simulates the replica and the comparator
    (driver.calibrate), its table, the lane's seed's thresholds and the
    loop's code are taken. Otherwise zq comes from drv_main's current into
    40 ohm, halved for the 1:2 replica, into Rcal, and the offset stays at
    its stated value.
    """
    import driver
    paths = {"header": corner.header, "netlist": corner.netlist}
    folder = corner.folder / "driver"
    folder.mkdir(exist_ok=True)
    rcal = R_CAL * corner.params.get("rcalfac", 1.0)
    if hasattr(driver, "calibrate"):
        found = driver.calibrate(paths, folder, [driver.SEEDS[0]], "swing_table", corner.vdd)
        code = int(found["results"][0]["code"])
        swings = np.asarray(found["swing"], dtype=float)
        zq = np.asarray(found["table"]["zq"], dtype=float)
        tap = float(np.median(found["table"]["tap"]))
        # q = 1 when zq - tap > keep_0 with swap low, and when zq - tap < keep_1 with it high
        keep_0, keep_1 = (float(value) for value in found["thresholds"][0])
        offset, source = 0.5 * (keep_0 - keep_1), "the driver bench's replica table and cal_cmp seed 1"
    else:
        code, vddq, swings, current, _ = driver.calibrated_code(paths, folder, "swing_table")
        swings = np.asarray(swings, dtype=float)
        zq = float(vddq) - np.abs(np.asarray(current, dtype=float)) * REPLICA * rcal
        tap, offset = None, CAL_OFFSET_STANDIN
        source = "drv_main's table current halved for the 1:2 replica; comparator offset a stated zero"
    if zq.shape != (lanemodel.HALF_CODES,) or not np.all(np.isfinite(zq)):
        raise spice.BenchFailure(f"the driver's code table gives {zq.shape} replica levels, not 256")
    return int(code), swings, zq, rcal, tap, offset, source


# -----------------------------------------------------------------------------
# parameters
# -----------------------------------------------------------------------------
def characterise(corner, swing_code=None, strobe_codes=STROBE_CODES, offsets=True):
    """Every block's parameters at the corner; returns them and the CPU
    seconds of each part's runs.

    swing_code    half code whose step responses are taken; None takes the
                  code that the driver bench's calibration loop applies
    strobe_codes  delay codes measured in the strobe table; the rest are
                  interpolated
    offsets       False leaves the slicer offset search out and writes
                  zero offsets, saying so in the parameters
    """
    folder = corner.folder
    cpu = {}
    import driver

    # calibration table and references
    cpu_before = child_cpu()
    code, swings, zq, rcal, cal_tap, cal_offset, zq_source = calibration_table(corner)
    calibrated = code
    if swing_code is not None:
        code = int(swing_code)
    if not 0 <= code < swings.size:
        raise spice.BenchFailure(f"swing code {code} is outside the driver's table")
    dc_swing = float(swings[code])
    swing_pins = driver.code_pins(code)
    done = spice.run([spice.Job("references", reference_deck(corner), ("references.dat",))], folder)
    _, levels = read_point(done["references"][1] / "references.dat")
    taps = np.array([levels[f"v(t{k})"] for k in range(64)])
    log(f"calibrated code {code}; replica levels from {zq_source}")
    cpu["calibration and references"] = child_cpu() - cpu_before

    # strobe table and slicer offsets, side by side
    results, failures = {}, []

    def keep(name, function):
        try:
            results[name] = function(corner)
        except BaseException as error:          # re-raised below, in the main thread
            failures.append((name, error))

    threads = [threading.Thread(target=keep, args=("strobe", lambda point: strobe_timing(point, strobe_codes)))]
    if offsets:
        threads.append(threading.Thread(target=keep, args=("offset", slicer_offset)))
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if failures:
        name, error = failures[0]
        raise spice.BenchFailure(f"{name}: {error}")
    even, odd = results["strobe"]
    if offsets:
        pair, offset_seed, shifts = results["offset"]
        offset_source = f"slicer bench search, seed {offset_seed} on the even slicer and its negative on the odd"
    else:
        pair, offset_seed, shifts = (0.0, 0.0), 0, (0.0, 0.0)
        offset_source = "not searched at this point: zero"
    cpu["strobe table and slicer offset"] = child_cpu() - cpu_before - sum(cpu.values())

    # step responses and crosstalk in one transient
    bits, edges, t_stop = step_pattern()
    try:
        done = spice.run([spice.Job("data", data_deck(corner, bits, swing_pins, t_stop), ("data.dat",))], folder)
    except spice.BenchFailure as error:
        if "Timestep too small" not in str(error):
            raise
        log(f"the step responses stopped on their step ({error}); they run again at 1 ps with gear")
        deck = data_deck(corner, bits, swing_pins, t_stop, REFERENCE)
        done = spice.run([spice.Job("data", deck, ("data.dat",))], folder)
    t, columns = waveform.read_wrdata(done["data"][1] / "data.dat")
    if t[-1] < 0.999 * t_stop:
        raise spice.BenchFailure(f"the step response run stopped at {t[-1]:g} s of {t_stop:g} s")
    crosstalk = crosstalk_responses(t, columns["v(dq_rx)"])
    victim = columns["v(dq_rx)"] - aggressor_part(t, crosstalk)
    start, rows, swing, repeats, level_high = step_responses(t, victim, corner.vddq, bits, edges)
    cpu["step responses"] = child_cpu() - cpu_before - sum(cpu.values())

    # Every response runs on along its tail to MEMORY UI and ends at the DC
    # swing of the calibrated code; the aggressors end at no offset.
    length = int(round(MEMORY * UI / GRID)) + 1
    adjust = 0.0
    for row in list(rows):
        final = dc_swing if row <= lanemodel.RUN_CLASSES else -dc_swing
        rows[row], change = extend_tail(rows[row], final, length)
        adjust = max(adjust, change)
    crosstalk_rows = [settle_to(response, 0.0, int(round(2 * UI / GRID)))[0] for response in crosstalk]
    swing = dc_swing

    noise, noise_source = slicer_noise()
    # Runs of two and three take the response after four: a tt run on the
    # earlier bus model that measured all four put them within 3 mV of it.
    data = {"start": start, "step": GRID, "swing": float(swing), "high": level_high, "rise": {}, "fall": {},
            "runs": "1 and 4 measured; 2 and 3 take the run of four"}
    for edge, base in (("rise", 0), ("fall", lanemodel.RUN_CLASSES)):
        for run in range(1, lanemodel.RUN_CLASSES + 1):
            response = rows[base + (1 if run == 1 else lanemodel.RUN_CLASSES)]
            data[edge][str(run)] = [round(float(value), 7) for value in response]
    parameters = {
        "about": (f"lane model parameters at {corner.name}, generated from transistor runs of the blocks by "
                  f"benches/model.py under signoff sim signoff/aldep.toml model --corner {corner.name}"),
        "corner": corner.name,
        "ui": UI,
        "vddq": float(level_high),
        "data": data,
        "crosstalk": {"start": 0.0, "step": GRID, "shifts": [40, 80],
                      "rise": [[round(float(value), 8) for value in row] for row in crosstalk_rows]},
        "vref_taps": [round(float(value), 7) for value in taps],
        "slicer": {"noise_sigma": noise, "noise_source": noise_source, "worst_offset": pair[0],
                   "offsets": list(pair), "offset_seed": offset_seed, "shifts": list(shifts),
                   "offset_source": offset_source},
        "strobe": {"t0": float(STROBE_RISE_BIT * UI + even[0]),
                   "tdly": [round(float(value - even[0]), 15) for value in even],
                   "odd_skew": [round(float(o - e), 15) for e, o in zip(even, odd)],
                   "jitter_sigma": EYE_JITTER_PS * 1e-12,
                   "reference": "bench clock edge that launches bit 0; the strobe rises at the start of odd bits"},
        "calibration": {"zq": [round(float(value), 7) for value in zq],
                        "tap": float(cal_tap if cal_tap is not None else levels["v(t_cal)"]),
                        "rcal": rcal, "offset": cal_offset, "source": zq_source,
                        "code": calibrated, "responses_code": code},
        "checks": {"repeat_mv": repeats * 1e3, "settle_adjust_mv": adjust * 1e3},
    }
    return parameters, cpu


# -----------------------------------------------------------------------------
# codes
# -----------------------------------------------------------------------------
def stream_errors(model, bits, vref_e, vref_o, delay, rng, offsets):
    """Errors of each slicer at the best whole-bit latency, as a
    self-synchronising checker would count them."""
    decided = model.decisions(bits, vref_e, vref_o, delay, rng, *offsets)
    skip = model.memory
    best = None
    for lag in range(0, model.memory + 1):
        wrong = decided[skip:] != bits[skip - lag:bits.size - lag]
        counts = (int(np.count_nonzero(wrong[(skip % 2)::2])), int(np.count_nonzero(wrong[1 - skip % 2::2])))
        if best is None or sum(counts) < sum(best):
            best = counts
    return best


def swing_search(model):
    """The calibration loop's two searches on the model: 7-bit binary search
    on whole codes, rounded by the half segment, the second with the inputs
    swapped; the applied code is their sum in half steps."""
    codes = []
    for swap in (0, 1):
        want = 1 - swap
        code = 0
        for bit in reversed(range(7)):
            trial = code | (1 << bit)
            if model.cal_q(2 * trial, swap, model.cal_offset) == want:
                code = trial
        if code < 127 and model.cal_q(2 * code + 1, swap, model.cal_offset) == want:
            code += 1
        codes.append(code)
    return codes[0] + codes[1]


def centre_of_run(passing, near):
    """Centre of the run of passing entries nearest to index near."""
    runs, start = [], None
    for index, ok in enumerate(list(passing) + [False]):
        if ok and start is None:
            start = index
        elif not ok and start is not None:
            runs.append((start, index - 1))
            start = None
    if not runs:
        return None, 0
    first, last = max(runs, key=lambda run: (run[1] - run[0], -abs((run[0] + run[1]) / 2 - near)))
    return (first + last) // 2, last - first + 1


def search_codes(model, offsets, seed=1):
    """Codes from a plain search on the model, standing in for the logic:
    the widest passing delay window at the start vref, then each slicer's
    vref centre at the middle of that window."""
    bits = prbs.prbs7(16 * TRAIN_WORDS + model.memory + 1)
    rng = np.random.default_rng(seed)
    delay_pass = []
    for delay in range(lanemodel.DELAY_CODES):
        errors = stream_errors(model, bits, VREF_START, VREF_START, delay, rng, offsets)
        delay_pass.append(sum(errors) == 0)
    delay, width = centre_of_run(delay_pass, lanemodel.DELAY_CODES // 2)
    if delay is None:
        raise spice.BenchFailure("no delay code passes at the start vref on the model")
    vrefs = []
    for side in (0, 1):
        passing = []
        for code in range(lanemodel.VREF_CODES):
            codes = (code, VREF_START) if side == 0 else (VREF_START, code)
            passing.append(stream_errors(model, bits, *codes, delay, rng, offsets)[side] == 0)
        centre, _ = centre_of_run(passing, VREF_START)
        if centre is None:
            raise spice.BenchFailure(f"no vref code passes for the {'even' if side == 0 else 'odd'} slicer")
        vrefs.append(centre)
    return {"swing_code": swing_search(model), "vref_codes": vrefs, "delay_code": delay,
            "status": "a plain Python search on the model", "delay_window": width, "locked": True}


def train_codes(params, folder):
    """Codes from the real logic on the model (benches/train.py, Icarus under
    cocotb), or None when that bench is not present. Its exit status 3 means
    the sequence ran but did not lock, which is kept as a result."""
    script = ROOT / "benches" / "train.py"
    if not script.exists():
        return None
    out = folder / "codes.json"
    out.unlink(missing_ok=True)
    work = folder / "train"
    work.mkdir(exist_ok=True)
    done = subprocess.run([sys.executable, str(script), "--params", str(params), "--out", str(out),
                           "--work", str(work)], cwd=ROOT, capture_output=True, text=True)
    (folder / "train.log").write_text(done.stdout + done.stderr)
    if done.returncode not in (0, 3) or not out.exists():
        raise spice.BenchFailure(f"benches/train.py failed (exit {done.returncode}); see {folder / 'train.log'}")
    try:
        found = json.loads(out.read_text())
        codes = {"swing_code": int(found["swing_code"]), "vref_codes": [int(code) for code in found["vref_codes"]],
                 "delay_code": int(found["delay_code"]), "status": f"the logic on the model, status {found['status']}",
                 "locked": bool(found["locked"])}
    except (KeyError, TypeError, ValueError, json.JSONDecodeError) as error:
        raise spice.BenchFailure(f"benches/train.py wrote unusable codes: {error}") from error
    if codes["locked"] != (done.returncode == 0):
        raise spice.BenchFailure("benches/train.py's exit status and its locked flag disagree")
    return codes


def cpu_per_bit(model, repeats=2000, seed=2):
    """CPU seconds of decisions() per new bit, called word by word as the logic bench calls it."""
    bits = prbs.prbs7(16 + model.memory)
    rng = np.random.default_rng(seed)
    started = time.process_time()
    for _ in range(repeats):
        model.decisions(bits, VREF_START, VREF_START, 64, rng)
    return (time.process_time() - started) / (repeats * 16)


# -----------------------------------------------------------------------------
# main
# -----------------------------------------------------------------------------
def parse(argv=None):
    parser = argparse.ArgumentParser(description="lane model bench")
    parser.add_argument("--synthetic", metavar="PATH",
                        help="write closed-form synthetic tt parameters to PATH and stop (no simulation)")
    return parser.parse_args(argv)


def main(argv=None):
    options = parse(argv)
    if options.synthetic:
        parameters = lanemodel.synthetic()
        parameters["about"] = ("synthetic tt lane model parameters, not simulated: closed-form shapes "
                               "written by python3 benches/model.py --synthetic")
        lanemodel.LaneModel(parameters)
        lanemodel.write_parameters(parameters, options.synthetic)
        return 0

    corner = spice.corner_from_environment()
    parameters, cpu = characterise(corner)
    path = lanemodel.write_parameters(parameters, corner.folder / "lane_model.json")
    model = lanemodel.LaneModel.load(path)

    # Codes from the logic on the model with the corner's slicer offsets on
    # every lane, in the drift case's run; where its bench is missing, a plain
    # search with the slicer bench's worst offset on each slicer, of opposite
    # signs as in the lane. The eye is read with the offsets that the training saw.
    import drift
    codes, drift_figures, _ = drift.run(corner, parameters, corner.folder)
    offsets = tuple(parameters["slicer"]["offsets"])
    if codes is None:
        log("benches/train.py is not present: the codes below come from a plain Python search on the model")
        offsets = (parameters["slicer"]["worst_offset"], -parameters["slicer"]["worst_offset"])
        codes = search_codes(model, offsets)
    vref_e, vref_o = codes["vref_codes"][:2]
    delay = codes["delay_code"]

    # statistical eye through the trained point, each slicer at its own threshold
    instant = model.sampling_instant(delay)
    eyes = [stateye.statistical_eye(model, instant + skew, model.vref(code) + offset)
            for code, offset, skew in ((vref_e, offsets[0], 0.0),
                                       (vref_o, offsets[1], parameters["strobe"]["odd_skew"][delay]))]

    # where the even clock samples against the centre of the lane's own eye measure
    inner = stateye.same_bits_eye(model, prbs.prbs7(LANE_BITS))
    centre = inner.latency_ui * UI + inner.phase
    sample_offset = (instant - centre + UI / 2) % UI - UI / 2
    per_bit = cpu_per_bit(model)

    print(f"model_training_locked = {int(codes['locked'])}")
    print(f"model_swing_code = {codes['swing_code']}")
    print(f"characterised_swing_code = {parameters['calibration']['code']}")
    print(f"model_vref_code_e = {vref_e}")
    print(f"model_vref_code_o = {vref_o}")
    print(f"model_delay_code = {delay}")
    print(f"model_eye_height_mv = {min(eye.height for eye in eyes) * 1e3:.2f}")
    print(f"model_eye_width_ui = {min(eye.width_ui for eye in eyes):.3f}")
    print(f"noise_mv_assumed = {EYE_NOISE_MV:g}")
    print(f"jitter_ps_assumed = {EYE_JITTER_PS:g}")
    print(f"model_cpu_s_per_bit = {per_bit:.3g}")
    print(f"model_inner_eye_mv = {inner.height * 1e3:.2f}")
    print(f"model_sample_offset_ps = {sample_offset * 1e12:.2f}")
    print(f"model_swing_mv = {parameters['data']['swing'] * 1e3:.2f}")
    print(f"model_repeat_error_mv = {parameters['checks']['repeat_mv']:.3f}")
    print(f"model_tail_adjust_mv = {parameters['checks']['settle_adjust_mv']:.3f}")
    print(f"slicer_worst_offset_mv = {parameters['slicer']['worst_offset'] * 1e3:.2f}")
    print(f"model_eye_offset_mv = {offsets[0] * 1e3:.2f}")
    for name, value in drift_figures.items():
        print(f"{name} = {value}")
    cpu["training"] = child_cpu() - sum(cpu.values())
    total = time.process_time() + child_cpu()
    print(f"model_bench_cpu_s = {total:.1f}")
    log(f"codes from {codes['status']}; eye at 1e-12 is a model estimate with {EYE_NOISE_MV:g} mV rms noise and "
        f"{EYE_JITTER_PS:g} ps rms jitter assumed; the transistor lane costs about {LANE_CPU_S_PER_BIT:g} CPU s a bit")
    log("CPU s: " + ", ".join(f"{name} {value:.1f}" for name, value in cpu.items())
        + f", Python {time.process_time():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.BenchFailure, lanemodel.ModelError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
