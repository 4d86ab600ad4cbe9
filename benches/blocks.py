#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# blocks.py           Block runs behind the lane model's parameters
# -----------------------------------------------------------------------------
import math
import os
import resource
import sys
import threading
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

from aldep import lanemodel, spice, stateye, stimulus, waveform  # noqa: E402
import lane  # noqa: E402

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
# A circuit whose operating point fails first tries again with a 10 Gohm
# shunt on every node: cold devices leave near-floating internal nodes (the
# ss drift point at 0.70 V and -20 C), and the shunt moved dq_tx by 1.6 uV
# there. One that still fails (at -20 C and 0.665 V the planted leg-tap
# fault gives NaN node voltages) runs from zero; its start then carries the
# bus's slow charging, which the repeat error shows.
SHUNTED    = {"step": 2e-12, "options": "method=trap klu rshunt=1e10"}
FROM_ZERO  = {"step": 1e-12, "options": "method=gear klu", "uic": True}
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
# The delay line is straight enough to take three codes: in the strobe
# bench's sweep of every code in the CI sign-off run of 3ca1607, a line
# through codes 0, 64 and 127 missed no code by more than 0.84 ps at tt, ss
# or ff (codes 0, 16 ... 127 missed by up to 0.80 ps, the same edge noise).
STROBE_CODES = (0, 64, 127)

# stated value where no bench figure is read
CAL_OFFSET_STANDIN   = 0.0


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
    start = " uic" if settings.get("uic") else ""
    return ["", f".options {settings['options']}", f".tran {step:g} {t_stop:g} 0 {step:g}{start}", ".control",
            "set wr_singlescale", "set wr_vecnames", "option numdgt=10", "run",
            f"wrdata {name} {' '.join(vectors)}", ".endc", ".end", ""]


def receiver_load():
    """The lane's two slicers at dq_rx, clocks low, as the pad's load."""
    return ["Vref_probe vref_probe 0 {0.82*vddq}",
            f"xse dq_rx vref_probe 0 se seb vdd 0 slicer {spice.wire_param()}",
            f"xso dq_rx vref_probe 0 so sob vdd 0 slicer {spice.wire_param()}", ""]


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
              f"xdrv ser_q ser_qb vdd {swing_pins} dq_tx vdd vddq 0 drv {spice.wire_param('wire_leg')}",
              "xbus dq_tx dq_rx ag1_tx ag1_rx ag2_tx ag2_rx vterm 0 bus"]
    for name, pattern in zip(("ag1", "ag2"), aggressor_patterns(len(bits))):
        lines += source(name, f"{name}_tx", stimulus.pwl_current_bits(pattern, UI, T0, I_LINE, EDGE), volts=False)
        lines.append(f"C{name} {name}_tx 0 {C_TX_BENCH:g}")
    lines += [""] + receiver_load()
    lines += ["* wire loads"] + lane.wire_loads(lines)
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


def slicer_noise(corner):
    """Input-referred noise sigma of a slicer at the corner, its standard
    error and where it came from, from the slicer noise bench's short run."""
    import slicer_noise as bench
    sigma, error, mean, count = bench.short_run(corner, corner.folder / "slicer_noise")
    source = (f"slicer_noise bench's short run: {count} seeded decisions, fitted mean {mean * 1e3:+.2f} mV, "
              f"standard error of the sigma {error * 1e3:.2f} mV")
    return sigma, error, source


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


def idle_cores():
    """Cores that the machine's other work leaves idle, at least one. Under
    the whole sign-off run every core is busy, and more processes than
    cores only slow each other, so a bench's own runs then go one by one."""
    return max(1, (os.cpu_count() or 1) - math.ceil(os.getloadavg()[0]))


def side_by_side(tasks, jobs=None):
    """Run the functions of tasks {name: function}, as many at once as
    jobs (the idle cores if None); returns {name: result}, or raises the
    first failure."""
    results, failures = {}, []

    def keep(name, function):
        try:
            results[name] = function()
        except BaseException as error:          # re-raised below, in the main thread
            failures.append((name, error))

    waiting = list(tasks.items())
    while waiting:
        count = max(1, jobs or idle_cores())
        batch, waiting = waiting[:count], waiting[count:]
        threads = [threading.Thread(target=keep, args=task) for task in batch]
        for thread in threads:
            thread.start()
        for thread in threads:
            thread.join()
        if failures:
            break
    if failures:
        name, error = failures[0]
        raise spice.BenchFailure(f"{name}: {error}")
    return results


def step_run(corner, bits, swing_pins, t_stop):
    """The step pattern's transient; one that stops on its step runs again
    at the reference step, and one whose operating point fails runs with
    every node shunted, then from zero. Returns its time and columns."""
    def attempt(settings):
        deck = data_deck(corner, bits, swing_pins, t_stop, settings)
        return spice.run([spice.Job("data", deck, ("data.dat",))], corner.folder)

    try:
        done = attempt(SOLVER)
    except spice.BenchFailure as error:
        if "Timestep too small" not in str(error):
            raise
        # the log lines name the run, not ngspice's words: a printed error line voids a bench's run
        if "operating point could not be simulated" not in str(error):
            log(f"the step transient in {corner.folder / 'data'} stopped (on its step); it runs again at 1 ps with gear")
            done = attempt(REFERENCE)
        else:
            log(f"the step transient in {corner.folder / 'data'} stopped (no operating point); "
                "it runs again with a 10 Gohm shunt on every node")
            try:
                done = attempt(SHUNTED)
            except spice.BenchFailure as shunted:
                if "Timestep too small" not in str(shunted):
                    raise
                log(f"the shunted step transient in {corner.folder / 'data'} stopped too; "
                    "it runs again at 1 ps with gear, from zero")
                done = attempt(FROM_ZERO)
    t, columns = waveform.read_wrdata(done["data"][1] / "data.dat")
    if t[-1] < 0.999 * t_stop:
        raise spice.BenchFailure(f"the step response run stopped at {t[-1]:g} s of {t_stop:g} s")
    return t, columns


# -----------------------------------------------------------------------------
# parameters
# -----------------------------------------------------------------------------
def characterise(corner, swing_code=None, strobe_codes=STROBE_CODES, offsets=True, calibration=None,
                 noise=True):
    """Every block's parameters at the corner; returns them and the CPU
    seconds of each part's runs.

    swing_code    half code whose step responses are taken; None takes the
                  code that the driver bench's calibration loop applies
    strobe_codes  delay codes measured in the strobe table; the rest are
                  interpolated
    offsets       False leaves the slicer offset search out and writes
                  zero offsets, saying so in the parameters
    noise         False leaves the slicer noise run out and writes no
                  noise, saying so; the caller must put a measured one in
    calibration   function of the corner that returns what
                  calibration_table() returns, in its place
    """
    folder = corner.folder
    cpu = {}
    import driver

    # calibration table and references
    cpu_before = child_cpu()
    code, swings, zq, rcal, cal_tap, cal_offset, zq_source = (calibration or calibration_table)(corner)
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

    # strobe table, slicer offsets and noise, and step responses, side by side
    bits, edges, t_stop = step_pattern()
    tasks = {"strobe": lambda: strobe_timing(corner, strobe_codes),
             "steps": lambda: step_run(corner, bits, swing_pins, t_stop)}
    if offsets:
        tasks["offset"] = lambda: slicer_offset(corner)
    if noise:
        tasks["noise"] = lambda: slicer_noise(corner)
    results = side_by_side(tasks)
    even, odd = results["strobe"]
    if offsets:
        pair, offset_seed, shifts = results["offset"]
        offset_source = f"slicer bench search, seed {offset_seed} on the even slicer and its negative on the odd"
    else:
        pair, offset_seed, shifts = (0.0, 0.0), 0, (0.0, 0.0)
        offset_source = "not searched at this point: zero"
    cpu["strobe table, slicer offset and noise, and step runs"] = child_cpu() - cpu_before - sum(cpu.values())

    # step responses and crosstalk from the one transient
    t, columns = results["steps"]
    crosstalk = crosstalk_responses(t, columns["v(dq_rx)"])
    victim = columns["v(dq_rx)"] - aggressor_part(t, crosstalk)
    start, rows, swing, repeats, level_high = step_responses(t, victim, corner.vddq, bits, edges)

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

    if noise:
        noise_sigma, noise_error, noise_source = results["noise"]
    else:
        noise_sigma, noise_error, noise_source = None, None, "not run at this point"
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
        "slicer": {"noise_sigma": noise_sigma, "noise_error": noise_error, "noise_source": noise_source,
                   "worst_offset": pair[0],
                   "offsets": list(pair), "offset_seed": offset_seed, "shifts": list(shifts),
                   "offset_source": offset_source},
        "strobe": {"t0": float(STROBE_RISE_BIT * UI + even[0]),
                   "tdly": [round(float(value - even[0]), 15) for value in even],
                   "odd_skew": [round(float(o - e), 15) for e, o in zip(even, odd)],
                   "jitter_sigma": stateye.JITTER_PS * 1e-12,
                   "reference": "bench clock edge that launches bit 0; the strobe rises at the start of odd bits"},
        "calibration": {"zq": [round(float(value), 7) for value in zq],
                        "tap": float(cal_tap if cal_tap is not None else levels["v(t_cal)"]),
                        "rcal": rcal, "offset": cal_offset, "source": zq_source,
                        "code": calibrated, "responses_code": code},
        "checks": {"repeat_mv": repeats * 1e3, "settle_adjust_mv": adjust * 1e3},
    }
    return parameters, cpu


