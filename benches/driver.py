#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# driver.py           Pull-down swing calibration and driver block figures
# -----------------------------------------------------------------------------
import math
import shutil
import subprocess
import sys
import warnings
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT / "model") not in sys.path:
    sys.path.insert(0, str(ROOT / "model"))

from aldep import spice  # noqa: E402

# -----------------------------------------------------------------------------
# bench constants
# -----------------------------------------------------------------------------
CODES      = 256              # replica and applied codes in half steps (ch, c0..c6)
BITS_CODE  = 8
APPLIED    = 255              # applied codes 0 to 254, the sum of two 7-bit codes
TAP_RATIO  = 0.643            # dev_ref calibration tap, fraction of vddq
R_BUS      = 40.0             # bus termination; off-chip, so no rfac
R_CAL      = 80.0             # calibration resistor, scaled by rcalfac
UI         = 78.125e-12
EDGE       = 25e-12           # 0-100% ramp of a 15 ps 20-80% source edge
SOURCE_OHM = 100
STEP       = 0.25e-12         # output step
STEP_MAX   = 0.5e-12          # a 0.25 ps ceiling stalls ngspice at a late data edge
ROUT_STEP  = 0.02             # pad step either side of the low level
AC_FREQ    = 1e9
BITS       = [1, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1,
              1, 0, 0, 0, 0, 1, 0, 1, 0, 0, 0, 1]   # first 32 bits of PRBS7

# comparator offset search
SEEDS      = range(1, 11)     # seed 1 is the lane's and the emphasis bench's
SIGMA_VT   = 3e-3             # V, each cal_cmp input device (16 times the slicer's area)
SPAN       = 5e-3             # V, window either side of the threshold the seed predicts
WIDE       = 30e-3            # V, window either side of zero where the first one holds no change
HALVINGS   = 6                # bisection steps, to SPAN / 32
STROBE_AT  = 50e-12           # strobe edge start, after the operating point
READ_AT    = 300e-12          # q read well after the latch has resolved
CMP_STEP   = 1e-12            # larger ceilings abort at a strobe edge
Q_LOAD     = 1.15e-15         # one logic input and its wire

# files and the loop
TIMEOUT     = 0xFFFF
TABLE_FILE  = "code_table.txt"
OFFSET_FILE = "decisions.txt"
LOOP_FILES  = [ROOT / "rtl" / "swing_cal.sv", ROOT / "benches" / "swing_loop.sv"]


class BenchError(spice.BenchFailure):
    pass


# -----------------------------------------------------------------------------
# ngspice output
# -----------------------------------------------------------------------------
def read_rows(text, tag, width):
    """Return every line 'tag v1 .. vwidth' of ngspice output as float tuples."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != width + 1:
            raise BenchError(f"garbled '{tag}' line: {line!r}")
        try:
            values = tuple(float(word) for word in words[1:])
        except ValueError as error:
            raise BenchError(f"garbled '{tag}' line: {line!r}") from error
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"non-finite '{tag}' line: {line!r}")
        rows.append(values)
    if not rows:
        raise BenchError(f"no '{tag}' lines in the ngspice output")
    return rows


def read_one(text, tag, width=1):
    rows = read_rows(text, tag, width)
    if len(rows) != 1:
        raise BenchError(f"{len(rows)} '{tag}' lines, expected one")
    return rows[0] if width > 1 else rows[0][0]


def read_code_table(text):
    """Pad level, sunk current, zq and tap for every code, in code order."""
    rows = read_rows(text, "code_row", 5)
    codes = [int(row[0]) for row in rows]
    if codes != list(range(CODES)):
        raise BenchError(f"code table holds codes {codes[:3]}..., not 0 to {CODES - 1}")
    table = np.array([row[1:] for row in rows])
    return {"pad": table[:, 0], "current": table[:, 1], "zq": table[:, 2], "tap": table[:, 3]}


def read_measures(text, names):
    """Values of '.meas' lines 'name = number', in the order asked."""
    return spice.read_measures(text, names, BenchError)


def read_waves(path, names):
    """Columns of an ngspice wrdata file (one time scale, names on top)."""
    try:
        with open(path) as handle:
            columns = handle.readline().split()
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"unreadable waveform file {path}: {error}") from error
    wanted = ["time"] + [f"v({name})" for name in names]
    if [column.lower() for column in columns] != wanted:
        raise BenchError(f"waveform file {path} holds {columns}, expected {wanted}")
    if data.shape[0] < 10 or data.shape[1] != len(wanted):
        raise BenchError(f"waveform file {path} has shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"non-finite values in {path}")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise BenchError(f"time is not increasing in {path}")
    return time, {name: data[:, k + 1] for k, name in enumerate(names)}


# -----------------------------------------------------------------------------
# block figures
# -----------------------------------------------------------------------------
def code_steps(current, reference):
    """Smallest and largest step between neighbouring codes, % of reference."""
    current = np.asarray(current, dtype=float)
    if current.ndim != 1 or current.size < 2 or not np.all(np.isfinite(current)) or not reference > 0:
        raise BenchError("code steps need finite currents of two codes or more and a positive reference")
    steps = 100.0 * np.diff(current) / reference
    return float(steps.min()), float(steps.max())


def output_resistance(pad_low, current_low, pad_high, current_high):
    """Slope resistance from two DC points of pad voltage and sunk current."""
    if not pad_high > pad_low:
        raise BenchError("output resistance needs two distinct pad levels, low first")
    slope = (current_high - current_low) / (pad_high - pad_low)
    if not slope > 0:
        raise BenchError(f"sunk current does not rise with the pad ({slope} S)")
    return 1.0 / slope


def capacitance_from_ac(current_imag, frequency, amplitude=1.0):
    """Capacitance seen by a unit ac voltage source from its current's imaginary part.

    The source current flows into its positive node, so a capacitor gives a
    negative imaginary part.
    """
    capacitance = -current_imag / (2 * math.pi * frequency * amplitude)
    if not capacitance > 0:
        raise BenchError(f"pad shows no capacitance ({capacitance} F)")
    return capacitance


def swing_extremes(swings):
    """Lowest and highest swing over the seeds."""
    swings = np.asarray(swings, dtype=float)
    if swings.ndim != 1 or swings.size == 0 or not np.all(np.isfinite(swings)):
        raise BenchError("swing extremes need at least one finite swing")
    return float(swings.min()), float(swings.max())


# -----------------------------------------------------------------------------
# comparator offset
# -----------------------------------------------------------------------------
def threshold_shifts(seed):
    """Threshold shifts of cal_cmp's a and b input devices for one seed."""
    rng = np.random.default_rng(seed)
    return rng.normal(0.0, SIGMA_VT, 2)


def predicted_thresholds(shifts):
    """zq minus the tap at which each swap state keeps the trial, from the
    input devices' threshold shifts alone (swap 0, swap 1).

    A positive shift lowers a device's threshold, so side a wins when
    v(a) - v(b) > shift_b - shift_a. With swap 0 side a is zq; with swap 1
    it is the tap, and q low keeps the trial.
    """
    shift_a, shift_b = shifts
    return shift_b - shift_a, shift_a - shift_b


def decisions(levels, vdd):
    """Output levels to bits. A level in the middle half of the supply
    means the comparator did not resolve, which is an error."""
    levels = np.asarray(levels, dtype=float)
    if levels.size == 0 or not np.all(np.isfinite(levels)) or not vdd > 0:
        raise BenchError("no usable comparator output levels")
    unresolved = np.abs(levels - vdd / 2) < vdd / 4
    if np.any(unresolved):
        raise BenchError(f"comparator unresolved at decisions {np.flatnonzero(unresolved).tolist()}")
    return (levels > vdd / 2).astype(int)


def flip_sense(q_low, q_high):
    """q above the threshold, from decisions at the two ends of a window."""
    if q_low is None or q_high is None:
        raise BenchError("the comparator did not resolve at an end of its search window")
    if q_low == q_high:
        raise BenchError("the decision does not change inside the search window")
    return int(q_high)


def halve(bracket, q, q_low):
    """One bisection step on (low, high) from the decision q at its middle,
    given q at its low end. q is None for a comparator that did not
    resolve, which puts the threshold at the middle."""
    low, high = bracket
    middle = 0.5 * (low + high)
    if q is None:
        return middle, middle
    return (low, middle) if q != q_low else (middle, high)


def bracket_threshold(bracket, window):
    """Threshold from a finished bisection inside its window."""
    (low, high), (first_low, first_high) = bracket, window
    if not (first_low <= low <= high <= first_high):
        raise BenchError(f"bracket {bracket} lies outside its window {window}")
    return 0.5 * (low + high)


# -----------------------------------------------------------------------------
# calibration loop
# -----------------------------------------------------------------------------
def loop_table(above_tap, thresholds, senses=None):
    """Table file of the loop bench. Each seed's line holds, for swap 0 and
    swap 1, zq minus the tap at which q changes and the level of q above
    it; 256 lines of zq minus the tap for every replica code follow. By
    default q is high above the threshold with swap 0 and low with swap 1,
    as cal_cmp's input swap makes it."""
    above_tap = np.asarray(above_tap, dtype=float)
    thresholds = np.asarray(thresholds, dtype=float)
    if above_tap.shape != (CODES,) or not np.all(np.isfinite(above_tap)):
        raise BenchError(f"the loop needs {CODES} finite zq levels")
    if thresholds.ndim != 2 or thresholds.shape[1] != 2 or thresholds.shape[0] < 1 \
            or not np.all(np.isfinite(thresholds)):
        raise BenchError("the loop needs a finite pair of thresholds for each seed")
    senses = np.tile([1, 0], (len(thresholds), 1)) if senses is None else np.asarray(senses)
    if senses.shape != thresholds.shape or not np.all((senses == 0) | (senses == 1)):
        raise BenchError("the loop needs a q level of 0 or 1 above each threshold")
    lines = [f"seeds {thresholds.shape[0]}"]
    lines += [f"{first:.9e} {int(sense_0)} {second:.9e} {int(sense_1)}"
              for (first, second), (sense_0, sense_1) in zip(thresholds, senses)]
    lines += [f"{level:.9e}" for level in above_tap]
    return "\n".join(lines) + "\n"


def read_loop(text, seeds):
    """One result a seed from the loop bench's loop_row lines."""
    if "loop_error" in text:
        raise BenchError("the loop bench rejected its table")
    rows = read_rows(text, "loop_row", 8)
    if [int(row[0]) for row in rows] != list(range(seeds)):
        raise BenchError(f"the loop reported {len(rows)} seeds, expected {seeds}")
    results = []
    for row in rows:
        first, second, code, low, high, timed_out, cycles = (int(value) for value in row[1:])
        if not (0 <= first < 128 and 0 <= second < 128 and code == first + second):
            raise BenchError(f"the loop's codes {first} + {second} = {code} are inconsistent")
        results.append({"first": first, "second": second, "code": code, "flag_low": bool(low),
                        "flag_high": bool(high), "timed_out": bool(timed_out), "cycles": cycles})
    return results


def run_loop(above_tap, thresholds, folder, timeout=TIMEOUT, senses=None):
    """swing_cal in Icarus against the tabled replica and comparator."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "loop_table.txt").write_text(loop_table(above_tap, thresholds, senses))
    return loop_bench(folder, len(thresholds), timeout)


def loop_bench(folder, seeds, timeout=TIMEOUT):
    """Compile and run the loop bench on folder/loop_table.txt."""
    folder = Path(folder)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    steps = [["iverilog", "-g2012", "-o", "swing_loop.vvp"] + [str(path) for path in LOOP_FILES],
             ["vvp", "-n", "swing_loop.vvp", "+table=loop_table.txt", f"+timeout={timeout}"]]
    output = ""
    for command in steps:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=120)
        output += result.stdout + result.stderr
        if result.returncode != 0:
            (folder / "loop.log").write_text(output)
            raise BenchError(f"{command[0]} failed (exit {result.returncode}), see {folder / 'loop.log'}")
    (folder / "loop.log").write_text(output)
    return read_loop(output, seeds)


# -----------------------------------------------------------------------------
# waveform measurements
# -----------------------------------------------------------------------------
def crossings(time, wave, level, rising):
    """Interpolated times at which wave crosses level in one direction."""
    above = wave >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def transition_times(time, wave, low, high, rising):
    """10-90% style times of every complete edge between low and high."""
    start = crossings(time, wave, low if rising else high, rising)
    end = crossings(time, wave, high if rising else low, rising)
    times = []
    for t in start:
        later = end[end > t]
        if later.size:
            times.append(later[0] - t)
    return np.array(times)


def edge_delays(time, source, target, level, source_rising, target_rising):
    """Delay from each source crossing to the next target crossing."""
    launch = crossings(time, source, level, source_rising)
    arrive = crossings(time, target, level, target_rising)
    delays = []
    for t in launch:
        later = arrive[arrive > t]
        if later.size:
            delays.append(later[0] - t)
    return np.array(delays)


def pd_timing(time, waves, vdd, edges):
    """Edges, delays and enable skews at pd for a known number of data edges.

    pd follows the inverse of d, and with emph_en high both enables move with pd.
    """
    d, pd = waves["d"], waves["pd"]
    rise = transition_times(time, pd, 0.1 * vdd, 0.9 * vdd, True)
    fall = transition_times(time, pd, 0.1 * vdd, 0.9 * vdd, False)
    if rise.size + fall.size != edges:
        raise BenchError(f"pd made {rise.size + fall.size} edges for {edges} data edges")
    delay_up = edge_delays(time, d, pd, 0.5 * vdd, False, True)
    delay_down = edge_delays(time, d, pd, 0.5 * vdd, True, False)
    pd_up = crossings(time, pd, 0.5 * vdd, True)
    pd_down = crossings(time, pd, 0.5 * vdd, False)
    skews = []
    for enable in ("en_dn", "en_up_b"):
        up = crossings(time, waves[enable], 0.5 * vdd, True)
        down = crossings(time, waves[enable], 0.5 * vdd, False)
        if up.size != pd_up.size or down.size != pd_down.size:
            raise BenchError(f"{enable} does not follow pd edge for edge")
        skews.extend(np.abs(up - pd_up))
        skews.extend(np.abs(down - pd_down))
    return {
        "slowest": float(max(rise.max(), fall.max())),
        "fastest": float(min(rise.min(), fall.min())),
        "delay": float(np.concatenate([delay_up, delay_down]).mean()),
        "dcd": float(abs(delay_up.mean() - delay_down.mean())),
        "enable_skew": float(max(skews)),
    }


def data_edges(bits):
    return sum(1 for a, b in zip(bits, bits[1:]) if a != b)


# -----------------------------------------------------------------------------
# decks
# -----------------------------------------------------------------------------
def header(paths):
    return (f".include {paths['header']}\n"
            f".include {paths['netlist']}\n"
            ".option numdgt=8\n")


def code_pins(code):
    """drv and drv_main pins ch c0 .. c6 for an applied code in half steps."""
    if not 0 <= code < CODES:
        raise BenchError(f"applied code {code} lies outside 0 to {CODES - 1}")
    return " ".join("vdd" if code >> bit & 1 else "0" for bit in range(BITS_CODE))


def table_deck(paths):
    """DC levels for every code with pd high: drv_main's pad into 40 ohm,
    the replica's zq into Rcal, and the tap that cal_cmp compares it with."""
    names = ["ch"] + [f"c{bit}" for bit in range(7)]
    sources = "\n".join(f"V{name}  {name}  0  0" for name in names)
    alters = "\n".join(
        f"  let level = vdd_level * (floor(setting / {1 << bit}) % 2)\n"
        f"  alter V{name} dc = $&level" for bit, name in enumerate(names))
    return f"""driver code table
{header(paths)}
.csparam vdd_level = {{vdd}}
.csparam target_level = {{vddq - (1 - {TAP_RATIO}) * vddq / rcalfac}}
Vdd     vdd     0  {{vdd}}
Vddq    vddq    0  {{vddq}}
{sources}

* pull-down into the bus termination
Vbus    vddq    bus_top  0
Rbus    bus_top pad  {R_BUS}
Xmain   pad  vdd  ch c0 c1 c2 c3 c4 c5 c6  0  drv_main
Xpad    pad  vddq  0  pad_esd

* replica into the bench resistor, and the tap that cal_cmp compares it
* with. cal_cmp's gates left the tap unchanged to 1 uV, so it is left out.
Rcal    vddq  zq  {{{R_CAL:g}*rcalfac}}
Xrep    zq  vdd  ch c0 c1 c2 c3 c4 c5 c6  0  drv_replica
Xzq     zq  vddq  0  pad_esd
Xref    vddq  0  t_cal  t_dn  t_up  dev_ref

* Every operating point here fell back to gmin stepping. Starting there
* halves the table's time and gives the same levels.
.options noopiter

.control
let setting = 0
while setting < {CODES}
{alters}
  op
  echo code_row $&setting $&v(pad) $&i(Vbus) $&v(zq) $&v(t_cal) >> {TABLE_FILE}
  let setting = setting + 1
end
echo vddq_row $&v(vddq) >> {TABLE_FILE}
echo target_row $&target_level >> {TABLE_FILE}
.endc
.end
"""


def offset_deck(paths, levels, shifts, swap):
    """One cal_cmp a seed, each with its own tap, strobed once from its
    operating point, as after the loop's settling cycles. levels[i] is seed
    i's zq source offset from the nominal tap."""
    stop = READ_AT + 20e-12
    lines = [
        "cal_cmp offset search",
        header(paths).rstrip(),
        f".param tap_level = {{{TAP_RATIO} * vddq}}",
        "Vdd     vdd    0  {vdd}",
        "Vddq    vddq   0  {vddq}",
        f"Vck     ck_s   0  PWL(0 0 {STROBE_AT:.4e} 0 {STROBE_AT + EDGE:.4e} {{vdd}})",
        f"Vsw     sw_s   0  {'{vdd}' if swap else '0'}",
    ]
    for i, (level, (shift_a, shift_b)) in enumerate(zip(levels, shifts)):
        lines += [
            f"* seed {i}: zq through the bench resistor, the tap from its own ladder",
            f"Vzq{i}   zs{i}   0  {{tap_level{level:+.6e}}}",
            f"Rzq{i}   zs{i}   zq{i}  {{{R_CAL:g}*rcalfac}}",
            f"Xzq{i}   zq{i}   vddq  0  pad_esd",
            f"Xref{i}  vddq  0  tcal{i}  tdn{i}  tup{i}  dev_ref",
            f"Rck{i}   ck_s  ck{i}  {SOURCE_OHM}",
            f"Rsw{i}   sw_s  sw{i}  {SOURCE_OHM}",
            f"X{i}     zq{i} tcal{i} sw{i} ck{i} q{i} vdd 0 cal_cmp"
            f" dvta={shift_a:.6e} dvtb={shift_b:.6e}",
            f"Cq{i}    q{i}  0  {{{Q_LOAD:g}*cfac}}",
        ]
    lines += ["", "* as in the code table", ".options noopiter", "",
              ".control", f"tran {CMP_STEP:g} {stop:.4e} 0 {CMP_STEP:g}"]
    names = []
    for i in range(len(levels)):
        lines += [f"meas tran tap{i} find v(tcal{i}) at=1p",
                  f"meas tran zq{i} find v(zq{i}) at=1p",
                  f"meas tran q{i} find v(q{i}) at={READ_AT:.4e}"]
        names += [f"tap{i}", f"zq{i}", f"q{i}"]
    lines += [f"echo {name} = $&{name} >> {OFFSET_FILE}" for name in names]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def cal_deck(paths, code, pad_low):
    """Output resistance at the low level and pad capacitance with pd low."""
    pins = code_pins(code)
    return f"""driver output resistance and pad capacitance
{header(paths)}
Vdd     vdd     0  {{vdd}}
Vddq    vddq    0  {{vddq}}

* pd high, pad forced either side of the calibrated low level
Vforce  pad_r   0  {pad_low - ROUT_STEP:.6f}
Xrout   pad_r  vdd  {pins}  0  drv_main
Xrpad   pad_r  vddq  0  pad_esd

* pd low, pad held at its high level with a unit ac source
Vac     pad_c   0  dc {{vddq}} ac 1
Xcap    pad_c  0  {pins}  0  drv_main
Xcpad   pad_c  vddq  0  pad_esd

.control
op
echo rout_row $&v(pad_r) $&i(Vforce)
alter Vforce dc = {pad_low + ROUT_STEP:.6f}
op
echo rout_row $&v(pad_r) $&i(Vforce)
ac lin 1 {AC_FREQ:g} {AC_FREQ:g}
let current_imag = imag(i(Vac))
echo cap_row $&current_imag
.endc
.end
"""


def pwl(bits, invert):
    """Bench data source with a linear ramp at the start of each changed bit."""
    levels = [bit ^ invert for bit in bits]
    points = [(0.0, levels[0])]
    for n in range(1, len(levels)):
        if levels[n] != levels[n - 1]:
            points.append((n * UI, levels[n - 1]))
            points.append((n * UI + EDGE, levels[n]))
    return " ".join(f"{t * 1e12:.4f}p {'{vdd}' if level else '0'}" for t, level in points)


def transient_deck(paths, code, wave_file):
    """Predriver into drv_main at the calibrated code, PRBS7 data."""
    pins = code_pins(code)
    stop = (len(BITS) + 1) * UI
    wire = spice.wire_param()
    return f"""driver predriver transient
{header(paths)}
.csparam vdd_level = {{vdd}}
Vdd     vdd      0  {{vdd}}
Vpre    vdd_pre  0  {{vdd}}
Vddq    vddq     0  {{vddq}}
Vd      d_src    0  pwl({pwl(BITS, False)})
Vdb     db_src   0  pwl({pwl(BITS, True)})
Rd      d_src    d   {SOURCE_OHM}
Rdb     db_src   db  {SOURCE_OHM}

Xpre    d  db  vdd  pd  en_dn  en_up_b  vdd_pre  0  predriver

* The legs load the enables as in drv, with their pads held at VDDQ, the idle
* bus level, so they draw on VDDQ alone and leave the measured pad to drv_main.
Xref    vddq  0  t_cal  t_dn  t_up  dev_ref
Xdn     vddq  en_dn    t_dn  vddq  0  emph_leg_dn {wire}
Xup     vddq  en_up_b  t_up  vddq  0  emph_leg_up {wire}

* wire loads of drv's own nets
Cw_pd       pd       0  {{0.15f*cfac}}
Cw_en_dn    en_dn    0  {{0.15f*cfac}}
Cw_en_up_b  en_up_b  0  {{0.15f*cfac}}

* 40 ohm to vddq stands in for the bus; its larger pad swing loads pd harder
Xmain   pad  pd  {pins}  0  drv_main
Xpad    pad  vddq  0  pad_esd
Rbus    vddq  pad  {R_BUS}

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
tran {STEP:g} {stop:g} 0 {STEP_MAX:g}
wrdata {wave_file} v(d) v(pd) v(en_dn) v(en_up_b) v(vdd)
meas tran charge integ i(Vpre) from=0 to={len(BITS) * UI:g}
let energy = -charge * vdd_level
echo energy_row $&energy
.endc
.end
"""


# -----------------------------------------------------------------------------
# run
# -----------------------------------------------------------------------------
def comparator_thresholds(paths, folder, name, seeds, vdd):
    """Thresholds of cal_cmp for each seed, as zq minus the DC tap at which
    q changes, and the level of q above them (swap 0, swap 1). Both ends of
    a window around the value that the seed's threshold shifts predict are
    decided first, and then a bisection runs on transistors. Each swap state
    has its own deck, and the two run side by side."""
    shifts = [threshold_shifts(seed) for seed in seeds]
    windows = [[(centre - SPAN, centre + SPAN) for centre in predicted_thresholds(shift)]
               for shift in shifts]
    brackets = [list(pair) for pair in windows]
    above = [[[], []] for _ in seeds]

    def decide(label, pick):
        """q of every seed in both swap states, at the levels pick chooses."""
        jobs = []
        for swap in (0, 1):
            levels = [pick(pair[swap]) for pair in brackets]
            jobs.append(spice.Job(f"{name}_{label}_swap{swap}", offset_deck(paths, levels, shifts, swap),
                                  (OFFSET_FILE,)))
        done = spice.run(jobs, folder, parallel=2)
        found = []
        for swap, job in enumerate(jobs):
            text = (done[job.name][1] / OFFSET_FILE).read_text()
            row = []
            for i, pair in enumerate(brackets):
                tap, zq, level = read_measures(text, [f"tap{i}", f"zq{i}", f"q{i}"])
                # the source's offset and zq minus the tap differ by the pad's leakage drop
                above[i][swap].append(zq - tap - pick(pair[swap]))
                try:
                    row.append(int(decisions([level], vdd)[0]))
                except BenchError:
                    row.append(None)
            found.append(row)
        return found

    low_q = decide("low", lambda pair: pair[0])
    high_q = decide("high", lambda pair: pair[1])

    # a threshold outside its predicted window is searched again over a wide one
    missed = [(i, swap) for i in range(len(seeds)) for swap in (0, 1)
              if low_q[swap][i] is not None and low_q[swap][i] == high_q[swap][i]]
    if missed:
        for i, swap in missed:
            brackets[i][swap] = windows[i][swap] = (-WIDE, WIDE)
        wide_low = decide("wide_low", lambda pair: pair[0])
        wide_high = decide("wide_high", lambda pair: pair[1])
        for i, swap in missed:
            low_q[swap][i], high_q[swap][i] = wide_low[swap][i], wide_high[swap][i]

    senses = []
    for i, seed in enumerate(seeds):
        pair = []
        for swap in (0, 1):
            try:
                pair.append(flip_sense(low_q[swap][i], high_q[swap][i]))
            except BenchError as error:
                raise BenchError(f"cal_cmp seed {seed}, swap {swap}: {error}") from error
        senses.append(pair)
    for step in range(HALVINGS):
        middle_q = decide(f"step{step}", lambda pair: 0.5 * sum(pair))
        for i, pair in enumerate(brackets):
            for swap in (0, 1):
                pair[swap] = halve(pair[swap], middle_q[swap][i], low_q[swap][i])

    thresholds = [[bracket_threshold(pair[swap], window[swap]) + float(np.mean(shift[swap]))
                   for swap in (0, 1)] for pair, window, shift in zip(brackets, windows, above)]
    return np.array(thresholds), np.array(senses)


def calibrate(paths, folder, seeds, name="table", vdd=None):
    """Code tables, comparator thresholds and the loop's result per seed."""
    folder = Path(folder)
    place = spice.run([spice.Job(name, table_deck(paths), (TABLE_FILE,))], folder)[name][1]
    text = (place / TABLE_FILE).read_text()
    vddq = read_one(text, "vddq_row")
    target = vddq - read_one(text, "target_row")
    table = read_code_table(text)
    if vdd is None:
        vdd = vddq
    thresholds, senses = comparator_thresholds(paths, folder, f"{name}_offset", list(seeds), vdd)
    results = run_loop(table["zq"] - table["tap"], thresholds, folder / f"{name}_loop", senses=senses)
    for seed, result in zip(seeds, results):
        if result["timed_out"]:
            raise BenchError(f"the calibration of seed {seed} timed out")
    return {"vddq": vddq, "target": target, "table": table, "thresholds": thresholds, "senses": senses,
            "results": results, "swing": vddq - table["pad"]}


def calibrated_code(paths, folder, name="table"):
    """The applied code that swing_cal finds with the first seed's comparator.

    Returns (code, vddq, swing, current, target): swing and current of
    drv_main for every applied code, target the ratiometric swing
    (1 - 0.643) vddq / rcalfac.
    """
    found = calibrate(paths, folder, [SEEDS[0]], name)
    return (found["results"][0]["code"], found["vddq"], found["swing"],
            found["table"]["current"], found["target"])


def main():
    corner = spice.corner_from_environment()
    paths = {"header": str(corner.header), "netlist": str(corner.netlist)}
    folder = corner.folder

    # code tables, comparator offsets and the loop
    found = calibrate(paths, folder, list(SEEDS), "table", corner.vdd)
    vddq, swing, target = found["vddq"], found["swing"], found["target"]
    current = found["table"]["current"]
    codes = [result["code"] for result in found["results"]]
    code = codes[0]
    current_cal = current[code]
    lowest, highest = swing_extremes(swing[codes])
    step_min, step_max = code_steps(current[:APPLIED], min(current[codes]))

    # output resistance, pad capacitance and predriver edges at the first seed's code
    wave_file = "predriver.txt"
    done = spice.run([spice.Job("cal", cal_deck(paths, code, vddq - swing[code])),
                      spice.Job("transient", transient_deck(paths, code, wave_file), (wave_file,))],
                     folder, parallel=2)
    text = done["cal"][0]
    (pad_a, current_a), (pad_b, current_b) = read_rows(text, "rout_row", 2)
    # ngspice gives the current into the source's positive node, so the sunk current is its negative
    rout = output_resistance(pad_a, -current_a, pad_b, -current_b)
    pad_cap = capacitance_from_ac(read_one(text, "cap_row"), AC_FREQ)
    text, place = done["transient"]
    time, waves = read_waves(place / wave_file, ["d", "pd", "en_dn", "en_up_b", "vdd"])
    vdd = float(np.median(waves["vdd"]))
    timing = pd_timing(time, waves, vdd, data_edges(BITS))
    energy = read_one(text, "energy_row")

    figures = []
    for result, (keep_0, keep_1) in zip(found["results"], found["thresholds"]):
        figures += [
            ("cal_code", result["code"]),
            ("swing_mv", 1e3 * swing[result["code"]]),
            ("cal_first", result["first"]),
            ("cal_second", result["second"]),
            ("cmp_offset_mv", 1e3 * keep_0),
            ("cmp_offset_swapped_mv", -1e3 * keep_1),
            ("cmp_residual_mv", 0.5e3 * (keep_0 + keep_1)),
        ]
    figures += [
        ("range_flags", sum(r["flag_low"] or r["flag_high"] for r in found["results"])),
        ("swing_low_mv", 1e3 * lowest),
        ("swing_high_mv", 1e3 * highest),
        ("target_mv", 1e3 * target),
        ("i_cal_ma", 1e3 * current_cal),
        ("rout_ohm", rout),
        ("i_min_ratio", current[0] / current_cal),
        ("i_max_ratio", current[APPLIED - 1] / current_cal),
        ("step_max_pct", step_max),
        ("step_min_pct", step_min),
        ("pad_cap_ff", 1e15 * pad_cap),
        ("pd_edge_ps", 1e12 * timing["slowest"]),
        ("pd_edge_ps", 1e12 * timing["fastest"]),
        ("pd_delay_ps", 1e12 * timing["delay"]),
        ("pd_dcd_ps", 1e12 * timing["dcd"]),
        ("enable_skew_ps", 1e12 * timing["enable_skew"]),
        ("predriver_fj_per_edge", 1e15 * energy / data_edges(BITS)),
    ]
    print_figures(figures)


def print_figures(figures):
    """One 'name = value' line per figure, as signoff reads them."""
    for name, value in figures:
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (spice.BenchFailure, OSError, subprocess.SubprocessError) as error:
        print(f"driver bench: {error}", file=sys.stderr)
        sys.exit(1)
