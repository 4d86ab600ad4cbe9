#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# emphasis.py         Emphasis eye gain, leg current and tap margins
# -----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from aldep.eye import measure_eye  # noqa: E402
from aldep.prbs import prbs7  # noqa: E402
from aldep.stimulus import pwl_bits  # noqa: E402
from aldep.waveform import crossings, read_wrdata  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
from driver import BenchError, calibrated_code, code_pins, header, print_figures, simulate  # noqa: E402

# -----------------------------------------------------------------------------
# bench constants
# -----------------------------------------------------------------------------
UI         = 78.125e-12
EDGE_2080  = 15e-12
SOURCE_OHM = 100
T_FIRST    = 100e-12          # start of bit 0
BITS       = 176
SKIP       = 16               # start-up bits left out of every figure
RUN        = 4                # equal bits that count as a settled level
STEP       = 0.5e-12
TAP_RATIO  = 0.643            # dev_ref calibration tap, fraction of vddq
PAD_LOAD   = 200e-15          # an idle aggressor's driving position
SLICER_IN  = 1e-15            # each slicer input until the slicer's is measured
HOLD       = 1e-9             # leg bench time at each steady state


# -----------------------------------------------------------------------------
# ngspice output
# -----------------------------------------------------------------------------
def read_waves(path, names):
    """Named columns of a wrdata file, each of which must be present."""
    try:
        time, columns = read_wrdata(path)
    except ValueError as error:
        raise BenchError(str(error)) from error
    missing = [name for name in names if name not in columns]
    if missing:
        raise BenchError(f"{path} lacks {', '.join(missing)}")
    if time.size < 100:
        raise BenchError(f"{path} holds only {time.size} points")
    return time, {name: columns[name] for name in names}


# -----------------------------------------------------------------------------
# eye and levels
# -----------------------------------------------------------------------------
def settled_edges(bits, run, skip):
    """Indices k of bits that change after at least run equal bits."""
    bits = np.asarray(bits, dtype=int)
    return [k for k in range(max(run, skip), bits.size)
            if bits[k] != bits[k - 1] and np.all(bits[k - run:k] == bits[k - 1])]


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


def pad_edges(time, pad, mark, bits, ui, t_first, run, skip):
    """Time at which the pad crosses mark after each settled edge.

    A falling bit crosses the up tap and a rising bit the down tap, each
    halfway up the first step. Returns (k, falling, time) for every edge.
    """
    edges = []
    for k in settled_edges(bits, run, skip):
        falling = bits[k] == 0
        level = mark["up"] if falling else mark["dn"]
        found = crossings(time, pad - level, 0.0, "fall" if falling else "rise")
        begin = t_first + k * ui
        found = found[(found > begin) & (found < begin + ui)]
        if found.size == 0:
            raise BenchError(f"no pad edge within a UI of bit {k}")
        edges.append((k, falling, float(found[0])))
    return edges


def window_extreme(time, wave, start, stop, lowest):
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise BenchError(f"no samples between {start:g} and {stop:g} s")
    return float(wave[inside].min() if lowest else wave[inside].max())


def tap_margins(time, pad, tap_dn, tap_up, bits, ui, t_first, run=RUN, skip=SKIP):
    """Smallest distance of each tap from its plateau and its final level.

    The plateau is the middle half of the UI that follows a pad edge after
    run equal bits. The final level is the middle half of the last bit of a
    run of run or more equal bits, delayed by the mean pad latency. Returns
    (dn, up) in volts, negative where a level lies on the wrong side of its
    tap.
    """
    time = np.asarray(time, dtype=float)
    pad = np.asarray(pad, dtype=float)
    edges = pad_edges(time, pad, {"dn": tap_dn, "up": tap_up}, bits, ui, t_first, run, skip)
    if not any(f for _, f, _ in edges) or all(f for _, f, _ in edges):
        raise BenchError("tap margins need settled edges of both directions")
    latency = float(np.mean([t - (t_first + k * ui) for k, _, t in edges]))

    # plateaus
    dn = []
    up = []
    for _, falling, t in edges:
        start, stop = t + 0.25 * ui, t + 0.75 * ui
        if falling:
            dn.append(window_extreme(time, pad - tap_dn, start, stop, True))
        else:
            up.append(window_extreme(time, tap_up - pad, start, stop, True))

    # final levels
    finals = {0: 0, 1: 0}
    for j, level in settled_ends(bits, run, skip):
        start = t_first + (j + 0.25) * ui + latency
        stop = start + 0.5 * ui
        if stop > time[-1]:
            continue
        finals[level] += 1
        if level == 0:
            dn.append(window_extreme(time, tap_dn - pad, start, stop, True))
        else:
            up.append(window_extreme(time, pad - tap_up, start, stop, True))
    if not all(finals.values()):
        raise BenchError("tap margins need a settled run of each level inside the waveform")
    return min(dn), min(up)


def switch_off_times(time, pad, tap, gate, threshold, falling):
    """Delay from each tap crossing of a conducting leg to its gate crossing
    threshold. falling selects the down leg (pad falls, NMOS gate falls);
    otherwise the up leg (pad rises, PMOS gate rises)."""
    time = np.asarray(time, dtype=float)
    gate = np.asarray(gate, dtype=float)
    direction = "fall" if falling else "rise"
    passes = crossings(time, np.asarray(pad) - np.asarray(tap), 0.0, direction)
    turns = crossings(time, gate, threshold, direction)
    delays = []
    for t in passes:
        conducting = np.interp(t, time, gate)
        if (conducting > threshold) != falling:
            continue
        later = turns[turns > t]
        if later.size == 0:
            raise BenchError(f"leg still on after the tap crossing at {t:g} s")
        delays.append(later[0] - t)
    if not delays:
        raise BenchError("no tap crossing while the leg conducts")
    return np.array(delays)


def steady_current(rows):
    """Largest current at any leg terminal, over every steady state."""
    if not rows:
        raise BenchError("no steady-state currents")
    return max(max(abs(value) for value in row) for row in rows)


# -----------------------------------------------------------------------------
# decks
# -----------------------------------------------------------------------------
def lane_deck(paths, bits, code, emphasis, wave_file):
    """Driver, legs and bus at the calibrated code, PRBS7 from the bench."""
    data = pwl_bits(bits, UI, T_FIRST, 0, "vdd", EDGE_2080)
    data_b = pwl_bits(1 - np.asarray(bits), UI, T_FIRST, 0, "vdd", EDGE_2080)
    stop = T_FIRST + (len(bits) + 2) * UI
    return f"""emphasis lane, legs {'on' if emphasis else 'off'}
{header(paths)}
.include {ROOT / 'cells' / 'drv.sp'}
.include {ROOT / 'benches' / 'channel.sp'}
Vdd     vdd     0  {{vdd}}
Vddq    vddq    0  {{vddq}}
Vd      d_src   0  pwl({data})
Vdb     db_src  0  pwl({data_b})
Rd      d_src   d   {SOURCE_OHM}
Rdb     db_src  db  {SOURCE_OHM}

Xdrv    d db {'vdd' if emphasis else '0'} {code_pins(code)} pad vdd vddq 0  drv
Xbus    pad rx ag1_tx ag1_rx ag2_tx ag2_rx vddq 0  bus

* quiet aggressors: their driving positions carry a pad's load and no current
Cag1    ag1_tx  0  {PAD_LOAD:g}
Cag2    ag2_tx  0  {PAD_LOAD:g}

* two slicer inputs at 1 fF each, until the slicer's own input is measured
Crx     rx      0  {2 * SLICER_IN:g}

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
tran {STEP:g} {stop:g} 0 {STEP:g}
wrdata {wave_file} v(pad) v(rx) v(xdrv.t_dn) v(xdrv.t_up) v(xdrv.xdn.gate) v(xdrv.xup.gp) v(vddq)
.endc
.end
"""


def leg_deck(paths, cell, states, wave_file):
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
{header(paths)}
Vddq    vddq    0  {{vddq}}
Vq      vddq    vddq_leg  0
Vs      vss_leg 0  0
Ve      en_src  0  pwl({' '.join(enable)})
Re      en_src  en  {SOURCE_OHM}
Vp      pad     0  pwl({' '.join(pad)})
Xref    vddq 0 t_cal t_dn t_up  dev_ref
X1      pad en {tap} vddq_leg vss_leg  {cell}

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
tran {STEP:g} {len(states) * HOLD:g} 0 {4 * STEP:g}
wrdata {wave_file} i(vq) i(vp) i(vs)
.endc
.end
"""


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
# run
# -----------------------------------------------------------------------------
def leg_static(paths, folder):
    """Largest terminal current of either leg over its steady states."""
    low = f"{TAP_RATIO}*vddq"
    plans = {
        # idle high, tripped low, idle low, idle high
        "emph_leg_dn": [("0", "vddq"), ("vdd", low), ("0", low), ("0", "vddq")],
        # idle low, tripped high, idle high, idle low
        "emph_leg_up": [("vdd", low), ("0", "vddq"), ("vdd", "vddq"), ("vdd", low)],
    }
    largest = 0.0
    for cell, states in plans.items():
        wave_file = f"{cell}.txt"
        simulate(leg_deck(paths, cell, states, wave_file), cell, folder)
        names = ["i(vq)", "i(vp)", "i(vs)"]
        time, waves = read_waves(folder / wave_file, names)
        rows = state_currents(time, [waves[name] for name in names], len(states))
        largest = max(largest, steady_current(rows))
    return largest


def main():
    try:
        paths = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"]}
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as error:
        raise BenchError(f"{error.args[0]} is not set") from error

    code = calibrated_code(paths, folder)[0]
    static = leg_static(paths, folder)

    # lane with legs on, then off
    bits = prbs7(BITS)
    names = ["v(pad)", "v(rx)", "v(xdrv.t_dn)", "v(xdrv.t_up)",
             "v(xdrv.xdn.gate)", "v(xdrv.xup.gp)", "v(vddq)"]
    eyes = {}
    for emphasis in (True, False):
        name = "lane_on" if emphasis else "lane_off"
        simulate(lane_deck(paths, bits, code, emphasis, f"{name}.txt"), name, folder)
        time, waves = read_waves(folder / f"{name}.txt", names)
        try:
            eyes[emphasis] = measure_eye(time, waves["v(rx)"], bits, UI, T_FIRST, skip=SKIP)
        except ValueError as error:
            raise BenchError(f"{name}: {error}") from error
        if not emphasis:
            continue
        pad, tap_dn, tap_up = waves["v(pad)"], waves["v(xdrv.t_dn)"], waves["v(xdrv.t_up)"]
        margin_dn, margin_up = tap_margins(time, pad, tap_dn, tap_up, bits, UI, T_FIRST)
        half = 0.5 * float(np.median(waves["v(vddq)"]))
        off_dn = switch_off_times(time, pad, tap_dn, waves["v(xdrv.xdn.gate)"], half, True)
        off_up = switch_off_times(time, pad, tap_up, waves["v(xdrv.xup.gp)"], half, False)

    on, off = eyes[True], eyes[False]
    if not (on.height > 0 and off.height > 0):
        raise BenchError(f"eye closed: {on.height:g} V with legs on, {off.height:g} V off")
    figures = [
        ("cal_code", code),
        ("eye_bits", off.n_bits),
        ("eye_on_mv", 1e3 * on.height),
        ("eye_off_mv", 1e3 * off.height),
        ("width_on_ui", on.width_ui),
        ("width_off_ui", off.width_ui),
        ("gain_pct", 100 * (on.height / off.height - 1)),
        ("leg_static_ua", 1e6 * static),
        ("tap_margin_dn_mv", 1e3 * margin_dn),
        ("tap_margin_up_mv", 1e3 * margin_up),
        ("leg_off_dn_ps", 1e12 * off_dn.max()),
        ("leg_off_up_ps", 1e12 * off_up.max()),
    ]
    print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"emphasis bench: {error}", file=sys.stderr)
        sys.exit(1)
