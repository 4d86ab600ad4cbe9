#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# emphasis.py         Emphasis eye gain, leg timing, tap margins and current
# -----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

from aldep import codes, spice, stimulus  # noqa: E402
from aldep.eye import measure_eye  # noqa: E402
from aldep.prbs import prbs7  # noqa: E402
from aldep.waveform import crossings  # noqa: E402

import driver  # noqa: E402
import leg  # noqa: E402

# -----------------------------------------------------------------------------
# bench constants
# -----------------------------------------------------------------------------
UI         = 78.125e-12
PERIOD     = 2 * UI           # strobe
EDGE_2080  = 15e-12
SOURCE_OHM = 100
T_FIRST    = 100e-12          # start of bit 0 at d
BITS       = 143              # the start-up bits, then one PRBS7 period
SKIP       = 16               # start-up bits left out of every figure
RUN        = 4                # equal bits that count as a settled level
STEP       = 1e-12            # output step, and the leg decks' (their ceiling is 4 steps)
LANE_STEP  = 2e-12            # largest step of the lane decks (design notes 6.16)
TAP_RATIO  = 0.643            # dev_ref calibration tap, fraction of vddq
PAD_LOAD   = 200e-15          # an idle aggressor's driving position
VREF_CODE  = 46               # both slicers' vref_dac code, the trained eye centre's starting code
HOLD       = 1e-9             # leg bench time at each steady state

# The serialiser's q and qb edges into this driver, from the ser bench: mean
# 20-80% time of q and the lag of qb behind q. Its duty-cycle distortion
# (0.02 ps at tt) is left out.
SER_EDGE = {"tt": (6.8e-12, -0.06e-12), "ss": (9.3e-12, -0.11e-12), "ff": (5.6e-12, -0.06e-12)}

# Bit opening at d to the eye centre at dq_rx, where the slicers are clocked.
SAMPLE_AT = {"tt": 117e-12, "ss": 120e-12, "ff": 112e-12}

# The gain row is held at tt alone, so the legs-off lane deck runs there only.
GAIN_CORNERS = {"tt"}

PARTIAL_LOW   = 0.2           # leg gate band, fraction of vddq, that a partial trip stays inside
PARTIAL_HIGH  = 0.8
PARTIAL_LIMIT = 10e-12        # longest stay inside the band that is a plain edge

DRIVER_ERRORS = tuple({getattr(driver, "BenchError", spice.BenchFailure), spice.BenchFailure})


class BenchError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# ngspice output
# -----------------------------------------------------------------------------
def read_waves(path, names):
    """Named columns of a wrdata file, each of which must be present."""
    time, columns = leg.read_columns(path, names, BenchError)
    if time.size < 100:
        raise BenchError(f"{path} holds only {time.size} points")
    return time, columns


# -----------------------------------------------------------------------------
# runs and edges
# -----------------------------------------------------------------------------
def settled_edges(bits, run, skip):
    """Indices k of bits that change after at least run equal bits."""
    bits = np.asarray(bits, dtype=int)
    return [k for k in range(max(run, skip), bits.size)
            if bits[k] != bits[k - 1] and np.all(bits[k - run:k] == bits[k - 1])]


def all_edges(bits, skip):
    """(k, length of the run that k ends) for every change from bit skip on."""
    bits = np.asarray(bits, dtype=int)
    edges = []
    for k in range(max(skip, 1), bits.size):
        if bits[k] == bits[k - 1]:
            continue
        length = 1
        while k - length - 1 >= 0 and bits[k - length - 1] == bits[k - 1]:
            length += 1
        edges.append((k, length))
    return edges


def settled_ends(bits, run, skip):
    """Indices j that end a run of at least run equal bits, with its level."""
    bits = np.asarray(bits, dtype=int)
    ends = []
    start = 0
    for j in range(1, bits.size + 1):
        if j == bits.size or bits[j] != bits[start]:
            if j - start >= run and j - 1 >= skip:
                ends.append((j - 1, int(bits[start])))
            start = j
    return ends


def pad_latency(time, pad, mark, bits, ui, t_first, run, skip):
    """Mean delay from a bit's opening to the pad's edge, falling and rising.

    Only edges after run equal bits are timed, each at its first crossing of
    mark within 1.5 UI of the bit's opening: a falling bit crosses the up
    tap and a rising bit the down tap, each early in its first step.
    Returns {True: falling latency, False: rising latency}.
    """
    found = {True: [], False: []}
    for k in settled_edges(bits, run, skip):
        falling = bits[k] == 0
        level = mark["up"] if falling else mark["dn"]
        times = crossings(time, pad - level, 0.0, "fall" if falling else "rise")
        begin = t_first + k * ui
        times = times[(times > begin) & (times < begin + 1.5 * ui)]
        if times.size == 0:
            raise BenchError(f"no pad edge within 1.5 UI of bit {k}")
        found[falling].append(float(times[0]) - begin)
    if not found[True] or not found[False]:
        raise BenchError("tap margins need settled edges of both directions")
    return {falling: float(np.mean(delays)) for falling, delays in found.items()}


def window_extreme(time, wave, start, stop, lowest):
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise BenchError(f"no samples between {start:g} and {stop:g} s")
    return float(wave[inside].min() if lowest else wave[inside].max())


# -----------------------------------------------------------------------------
# tap margins
# -----------------------------------------------------------------------------
def tap_margins(time, pad, level_dn, level_up, bits, ui, t_first, run=RUN, skip=SKIP):
    """Smallest distance of each leg's trip level from its plateau and its
    final level.

    The plateau of every edge, whatever the run before it, is the middle
    half of the UI after the pad's edge, placed by the mean latency of the
    settled edges of its direction. Its margin is the pad's distance from
    the trip level on the side where the leg stays on. The final level is the middle
    half of the last bit of a run of run or more equal bits. Returns (dn, up)
    in volts, negative where a level lies on the wrong side of its trip level, and
    the worst margin of each direction by the run before its edge, as
    {(falling, run length): margin}, with run length 0 for the final level.
    """
    time = np.asarray(time, dtype=float)
    pad = np.asarray(pad, dtype=float)
    latency = pad_latency(time, pad, {"dn": level_dn, "up": level_up}, bits, ui, t_first, run, skip)

    # plateaus
    dn = []
    up = []
    by_run = {}
    for k, length in all_edges(bits, skip):
        falling = bits[k] == 0
        start = t_first + k * ui + latency[falling] + 0.25 * ui
        stop = start + 0.5 * ui
        if stop > time[-1]:
            continue
        if falling:
            margin = window_extreme(time, pad - level_dn, start, stop, True)
            dn.append(margin)
        else:
            margin = window_extreme(time, level_up - pad, start, stop, True)
            up.append(margin)
        key = (bool(falling), min(length, run))
        by_run[key] = min(by_run.get(key, margin), margin)

    # final levels
    finals = {0: 0, 1: 0}
    settle = 0.5 * (latency[True] + latency[False])
    for j, level in settled_ends(bits, run, skip):
        start = t_first + (j + 0.25) * ui + settle
        stop = start + 0.5 * ui
        if stop > time[-1]:
            continue
        finals[level] += 1
        if level == 0:
            margin = window_extreme(time, level_dn - pad, start, stop, True)
            dn.append(margin)
        else:
            margin = window_extreme(time, pad - level_up, start, stop, True)
            up.append(margin)
        key = (level == 0, 0)
        by_run[key] = min(by_run.get(key, margin), margin)
    if not all(finals.values()):
        raise BenchError("tap margins need a settled run of each level inside the waveform")
    return min(dn), min(up), by_run


# -----------------------------------------------------------------------------
# leg gate timing
# -----------------------------------------------------------------------------
def switch_off_times(time, pad, level, gate, enable, vddq, falling):
    """Delay to each switch-off of a leg from the trip-level crossing that
    precedes it, and which switch-offs came early.

    falling selects the down leg (pad falls through its trip level, NMOS gate
    on high, enable asserted high); otherwise the up leg (pad rises, PMOS
    gate on low, enable asserted low). A switch-off is the gate crossing half
    of vddq towards off. Its pulse starts where the gate last left its off
    rail, 20% of vddq towards on. The delay runs from the last crossing
    inside the pulse, or from the pulse's start when the pad was already
    past the level then, even where the pad has come back short of the level
    by the switch-off. A leg whose pad never passed its trip level in the
    pulse and that switches off with its enable still asserted tripped
    early, and its delay runs from the pulse's start. Such a pulse with the
    enable released was ended by the data, and is not counted.
    Returns (delays, early), early marking the early trips.
    """
    time = np.asarray(time, dtype=float)
    pad = np.asarray(pad, dtype=float)
    level = np.asarray(level, dtype=float)
    gate = np.asarray(gate, dtype=float)
    enable = np.asarray(enable, dtype=float)
    if not (time.size == pad.size == level.size == gate.size == enable.size) or time.size < 2:
        raise BenchError("switch-off needs matching time, pad, level, gate and enable waveforms")
    on, off = ("rise", "fall") if falling else ("fall", "rise")
    beyond = (lambda value: value < 0) if falling else (lambda value: value > 0)
    asserted = (lambda value: value > 0.5 * vddq) if falling else (lambda value: value < 0.5 * vddq)
    difference = pad - level
    passes = crossings(time, difference, 0.0, "fall" if falling else "rise")
    rail = (0.2 if falling else 0.8) * vddq
    starts = crossings(time, gate, rail, on)
    ends = crossings(time, gate, 0.5 * vddq, off)
    delays = []
    early = []
    for t_off in ends:
        earlier = starts[starts < t_off]
        if earlier.size == 0:
            continue
        t_on = earlier[-1]
        inside = passes[(passes >= t_on) & (passes <= t_off)]
        if inside.size:
            delays.append(t_off - inside[-1])
            early.append(False)
        elif beyond(np.interp(t_on, time, difference)):
            delays.append(t_off - t_on)
            early.append(False)
        elif asserted(np.interp(t_off, time, enable)):
            delays.append(t_off - t_on)
            early.append(True)
    if not delays:
        raise BenchError("no leg switch-off after a trip-level crossing")
    return np.array(delays), np.array(early, dtype=bool)


def partial_trips(time, gate, vddq, low=PARTIAL_LOW, high=PARTIAL_HIGH, limit=PARTIAL_LIMIT):
    """Stays of a leg gate strictly inside low..high of vddq longer than limit.

    A stay still open at the end of the waveform counts when it is already
    longer than limit.
    """
    time = np.asarray(time, dtype=float)
    gate = np.asarray(gate, dtype=float)
    if time.size < 2 or time.size != gate.size:
        raise BenchError("a leg gate waveform needs matching time and values")
    inside = (gate > low * vddq) & (gate < high * vddq)
    changes = np.flatnonzero(np.diff(inside.astype(int))) + 1
    bounds = np.concatenate([[0], changes, [inside.size]])
    count = 0
    for begin, end in zip(bounds[:-1], bounds[1:]):
        if not inside[begin]:
            continue
        enter = band_crossing(time, gate, begin - 1, low * vddq, high * vddq) if begin > 0 else time[0]
        leave = band_crossing(time, gate, end - 1, low * vddq, high * vddq) if end < inside.size else time[-1]
        if leave - enter > limit:
            count += 1
    return count


def band_crossing(time, gate, index, low, high):
    """Time between samples index and index + 1 where gate crosses low or high."""
    v0, v1 = gate[index], gate[index + 1]
    for level in (low, high):
        if (v0 - level) * (v1 - level) <= 0 and v0 != v1:
            return time[index] + (level - v0) * (time[index + 1] - time[index]) / (v1 - v0)
    return time[index + 1]


def reference_error(time, wave, nominal, start):
    """Largest distance of a slicer reference from its nominal level after start."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.size != wave.size or not np.all(np.isfinite(wave)):
        raise BenchError("a reference waveform needs finite values at every time")
    inside = time >= start
    if not np.any(inside):
        raise BenchError(f"no reference samples after {start:g} s")
    return float(np.max(np.abs(wave[inside] - nominal)))


def steady_current(rows):
    """Largest current at any leg terminal, over every steady state."""
    if not rows:
        raise BenchError("no steady-state currents")
    return max(max(abs(value) for value in row) for row in rows)


def state_currents(time, columns, count, hold=HOLD, tail=100e-12):
    """Mean of each terminal current over the last tail of every state."""
    rows = []
    for n in range(count):
        stop = (n + 1) * hold
        inside = (time >= stop - tail) & (time < stop)
        if np.count_nonzero(inside) < 2:
            raise BenchError(f"state {n} has no samples before {stop:g} s")
        rows.append(tuple(float(np.mean(wave[inside])) for wave in columns))
    return rows


# -----------------------------------------------------------------------------
# decks
# -----------------------------------------------------------------------------
def header(corner):
    return f".include {corner.header}\n.include {corner.netlist}\n"


def corner_value(table, corner):
    if corner.name not in table:
        raise BenchError(f"no {corner.name} entry in the bench's per-corner table")
    return table[corner.name]


def source(name, node, values):
    return f"V{name}  {node}_src  0  pwl({values})\nR{name}  {node}_src  {node}  {SOURCE_OHM}"


def lane_deck(corner, bits, code, emphasis, wave_file):
    """Driver, legs and bus at the calibrated code, fed with the serialiser's
    edges and loaded by the receiver's two slicers."""
    bits = np.asarray(bits, dtype=int)
    stop = T_FIRST + (len(bits) + 2) * UI
    code_pins = " ".join("vdd" if bit else "0" for bit in codes.code_bits(VREF_CODE, codes.VREF_BITS))
    sample = T_FIRST + corner_value(SAMPLE_AT, corner)
    lines = [f"emphasis lane, legs {'on' if emphasis else 'off'}", header(corner),
             f".include {ROOT / 'cells' / 'drv.sp'}", f".include {ROOT / 'cells' / 'vref_dac.sp'}",
             f".include {ROOT / 'benches' / 'channel.sp'}", "",
             "Vdd     vdd     0  {vdd}", "Vddq    vddq    0  {vddq}", ""]

    # serialiser output edges
    edge, lag = corner_value(SER_EDGE, corner)
    lines += ["* d and db with the serialiser's own edges and skew",
              source("d", "d", stimulus.pwl_bits(bits, UI, T_FIRST, 0, "vdd", edge)),
              source("db", "db", stimulus.pwl_bits(1 - bits, UI, T_FIRST + lag, 0, "vdd", edge)), ""]

    # driver and bus
    lines += [f"Xdrv    d db {'vdd' if emphasis else '0'} {driver.code_pins(code)} pad vdd vddq 0  drv {spice.wire_param('wire_leg')}",
              "Xbus    pad rx ag1_tx ag1_rx ag2_tx ag2_rx vddq 0  bus",
              "* quiet aggressors: their driving positions carry a pad's load and no current",
              f"Cag1    ag1_tx  0  {PAD_LOAD:g}", f"Cag2    ag2_tx  0  {PAD_LOAD:g}", ""]

    # receiver slicers, even on the rising half of the strobe and odd on the falling
    lines += ["* the two slicers, clocked at the eye centre, their references from vref_dac at static codes",
              f"Xdac    {code_pins} {code_pins} vref_e vref_o vddq vdd 0  vref_dac",
              source("clk_e", "clk_e", stimulus.pwl_clock(1 / PERIOD, sample, stop, 0, "vdd", EDGE_2080)),
              source("clk_o", "clk_o", stimulus.pwl_clock(1 / PERIOD, sample + UI, stop, 0, "vdd", EDGE_2080))]
    lines += [f"Cw_{node}  {node}  0  {{0.15f*cfac}}" for node in ("clk_e", "clk_o", "se", "seb", "so", "sob", "vref_e", "vref_o")]
    lines += [f"Xse     rx vref_e clk_e se seb vdd 0  slicer {spice.wire_param()}",
              f"Xso     rx vref_o clk_o so sob vdd 0  slicer {spice.wire_param()}", "",
              "* KLU gives the same waveforms within 0.01 mV and runs 2.3 to 2.8 times faster at ss and ff",
              ".options klu",
              ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=8",
              f"tran {STEP:g} {stop:g} 0 {LANE_STEP:g}",
              f"wrdata {wave_file} v(pad) v(rx) v(d) v(xdrv.t_dn) v(xdrv.t_up) v(xdrv.xdn.gate) "
              "v(xdrv.xup.gp) v(xdrv.en_dn) v(xdrv.en_up_b) v(vddq) v(vref_e) v(vref_o) v(se) v(so)",
              ".endc", ".end", ""]
    return "\n".join(lines)


def leg_deck(corner, cell, states, wave_file):
    """One leg alone, with a dev_ref tap, its enable from the bench and its
    pad forced. states lists (enable level, pad level) as parameter
    expressions, each held for HOLD."""
    ramp = EDGE_2080 / 0.6
    enable = [f"0 {{{states[0][0]}}}"]
    pad = [f"0 {{{states[0][1]}}}"]
    for n, (level_enable, level_pad) in enumerate(states):
        start = n * HOLD
        enable += [f"{start + ramp:g} {{{level_enable}}}", f"{start + HOLD:g} {{{level_enable}}}"]
        pad += [f"{start + ramp:g} {{{level_pad}}}", f"{start + HOLD:g} {{{level_pad}}}"]
    tap = "t_dn" if cell == "emph_leg_dn" else "t_up"
    return f"""emphasis {cell} steady states
{header(corner)}
Vddq    vddq    0  {{vddq}}
Vq      vddq    vddq_leg  0
Vs      vss_leg 0  0
Ve      en_src  0  pwl({' '.join(enable)})
Re      en_src  en  {SOURCE_OHM}
Vp      pad     0  pwl({' '.join(pad)})
Xref    vddq 0 t_cal t_dn t_up  dev_ref
X1      pad en {tap} vddq_leg vss_leg  {cell} {spice.wire_param()}

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
tran {STEP:g} {len(states) * HOLD:g} 0 {4 * STEP:g}
wrdata {wave_file} i(vq) i(vp) i(vs)
.endc
.end
"""


# -----------------------------------------------------------------------------
# run
# -----------------------------------------------------------------------------
def trip_offsets(corner):
    """Each leg's nominal trip level less its tap (dn, up), from the leg bench's ramp."""
    (dn, up), _ = leg.trip_levels(corner)["nominal"]
    if dn is None or up is None:
        raise BenchError("a leg never trips on the leg bench's ramp")
    return dn, up


def leg_static(corner):
    """Largest terminal current of either leg over its steady states."""
    low = f"{TAP_RATIO}*vddq"
    plans = {
        # idle high, tripped low, idle low, idle high
        "emph_leg_dn": [("0", "vddq"), ("vdd", low), ("0", low), ("0", "vddq")],
        # idle low, tripped high, idle high, idle low
        "emph_leg_up": [("vdd", low), ("0", "vddq"), ("vdd", "vddq"), ("vdd", low)],
    }
    jobs = [spice.Job(cell, leg_deck(corner, cell, states, f"{cell}.txt"), (f"{cell}.txt",))
            for cell, states in plans.items()]
    done = spice.run(jobs, corner.folder)
    largest = 0.0
    names = ["i(vq)", "i(vp)", "i(vs)"]
    for cell, states in plans.items():
        time, waves = read_waves(done[cell][1] / f"{cell}.txt", names)
        rows = state_currents(time, [waves[name] for name in names], len(states))
        largest = max(largest, steady_current(rows))
    return largest


def main():
    corner = spice.corner_from_environment()
    paths = {"header": str(corner.header), "netlist": str(corner.netlist)}
    try:
        code = driver.calibrated_code(paths, corner.folder, "table")[0]
    except DRIVER_ERRORS as error:
        raise BenchError(f"swing calibration: {error}") from error
    static = leg_static(corner)
    trip_dn, trip_up = trip_offsets(corner)

    # lane with legs on, then off
    bits = prbs7(BITS)
    names = ["v(pad)", "v(rx)", "v(d)", "v(xdrv.t_dn)", "v(xdrv.t_up)", "v(xdrv.xdn.gate)",
             "v(xdrv.xup.gp)", "v(xdrv.en_dn)", "v(xdrv.en_up_b)", "v(vddq)", "v(vref_e)", "v(vref_o)"]
    decks = (("lane_on", True), ("lane_off", False)) if corner.name in GAIN_CORNERS else (("lane_on", True),)
    jobs = [spice.Job(name, lane_deck(corner, bits, code, emphasis, f"{name}.txt"), (f"{name}.txt",))
            for name, emphasis in decks]
    done = spice.run(jobs, corner.folder)
    eyes = {}
    for name, _ in decks:
        time, waves = read_waves(done[name][1] / f"{name}.txt", names)
        try:
            eyes[name] = measure_eye(time, waves["v(rx)"], bits, UI, T_FIRST, skip=SKIP)
        except ValueError as error:
            raise BenchError(f"{name}: {error}") from error
        if name != "lane_on":
            continue
        vddq = float(np.median(waves["v(vddq)"]))
        vref = {side: float(np.median(waves[f"v(vref_{side})"])) for side in ("e", "o")}
        nominal = codes.vref_level(VREF_CODE, vddq)
        for side in ("e", "o"):
            error = reference_error(time, waves[f"v(vref_{side})"], nominal, T_FIRST + SKIP * UI)
            if error > 0.5 * codes.VREF_SPAN * vddq / 63:
                raise BenchError(f"vref_{side} strays {1e3 * error:.2f} mV from code {VREF_CODE}'s level")
        pad = waves["v(pad)"]
        level_dn, level_up = waves["v(xdrv.t_dn)"] + trip_dn, waves["v(xdrv.t_up)"] + trip_up
        margin_dn, margin_up, by_run = tap_margins(time, pad, level_dn, level_up, bits, UI, T_FIRST)
        gate_dn, gate_up = waves["v(xdrv.xdn.gate)"], waves["v(xdrv.xup.gp)"]
        off_dn, early_dn = switch_off_times(time, pad, level_dn, gate_dn, waves["v(xdrv.en_dn)"], vddq, True)
        off_up, early_up = switch_off_times(time, pad, level_up, gate_up, waves["v(xdrv.en_up_b)"], vddq, False)
        partial = {"dn": partial_trips(time, gate_dn, vddq), "up": partial_trips(time, gate_up, vddq)}
        sample_offset = eyes[name].latency_ui * UI + eyes[name].phase - corner_value(SAMPLE_AT, corner)

    on, off = eyes["lane_on"], eyes.get("lane_off")
    if not on.height > 0:
        raise BenchError(f"eye closed: {on.height:g} V with legs on")
    if off is not None and not off.height > 0:
        raise BenchError(f"eye closed: {off.height:g} V with legs off")
    print(f"vref_e {1e3 * vref['e']:.1f} mV, vref_o {1e3 * vref['o']:.1f} mV at code {VREF_CODE}")
    for (falling, length), margin in sorted(by_run.items()):
        where = f"plateau after a run of {length}{'+' if length == RUN else ''}" if length else "final level"
        print(f"emphasis {'falling' if falling else 'rising'} {where}: {1e3 * margin:.1f} mV from its trip level")
    figures = [
        ("cal_code", code),
        ("eye_bits", on.n_bits),
        ("eye_on_mv", 1e3 * on.height),
        ("width_on_ui", on.width_ui),
    ]
    if off is not None:
        figures += [
            ("eye_off_mv", 1e3 * off.height),
            ("width_off_ui", off.width_ui),
            ("gain_pct", 100 * (on.height / off.height - 1)),
        ]
    figures += [
        ("sample_offset_ps", 1e12 * sample_offset),
        ("leg_static_ua", 1e6 * static),
        ("trip_dn_mv", 1e3 * trip_dn),
        ("trip_up_mv", 1e3 * trip_up),
        ("tap_margin_dn_mv", 1e3 * margin_dn),
        ("tap_margin_up_mv", 1e3 * margin_up),
        ("leg_off_dn_ps", 1e12 * off_dn.max()),
        ("leg_off_up_ps", 1e12 * off_up.max()),
        ("leg_off_count", off_dn.size + off_up.size),
        ("leg_early_dn", int(early_dn.sum())),
        ("leg_early_up", int(early_up.sum())),
        ("partial_trips", partial["dn"] + partial["up"]),
        ("partial_trips_dn", partial["dn"]),
        ("partial_trips_up", partial["up"]),
    ]
    for name, value in figures:
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    sys.stdout.flush()


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spice.BenchFailure) + DRIVER_ERRORS as error:
        print(f"emphasis bench: {error}", file=sys.stderr)
        sys.exit(1)
