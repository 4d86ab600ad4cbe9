#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# driver.py           Pull-down swing calibration and driver block figures
# -----------------------------------------------------------------------------
import math
import os
import subprocess
import sys
import warnings
from pathlib import Path

import numpy as np

# -----------------------------------------------------------------------------
# bench constants
# -----------------------------------------------------------------------------
CODES      = 128
TAP_RATIO  = 0.643            # dev_ref calibration tap, fraction of vddq
R_BUS      = 40.0             # bus termination; off-chip, so no rfac
UI         = 78.125e-12
EDGE       = 25e-12           # 0-100% ramp of a 15 ps 20-80% source edge
SOURCE_OHM = 100
STEP       = 0.25e-12         # output step
STEP_MAX   = 0.5e-12          # a 0.25 ps ceiling stalls ngspice at a late data edge
LEG_INPUT  = 1e-15            # each leg enable input until the leg cells exist
ROUT_STEP  = 0.02             # pad step either side of the low level
AC_FREQ    = 1e9
BITS       = [1, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1,
              1, 0, 0, 0, 0, 1, 0, 1, 0, 0, 0, 1]   # first 32 bits of PRBS7


class BenchError(RuntimeError):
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
    """Pad level and sunk current for every code, in code order."""
    rows = read_rows(text, "code_row", 3)
    codes = [int(row[0]) for row in rows]
    if codes != list(range(CODES)):
        raise BenchError(f"code table holds codes {codes[:3]}..., not 0 to {CODES - 1}")
    pad = np.array([row[1] for row in rows])
    current = np.array([row[2] for row in rows])
    return pad, current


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
# calibration stand-in
# -----------------------------------------------------------------------------
def calibration_code(swing, target):
    """Binary search from the MSB, then round to the nearer code.

    swing[code] rises with the code. A bit is kept while the swing stays
    below the target; the last step rounds up when the target lies above the
    midpoint to the next code, as the half-weight replica segment does.
    """
    swing = np.asarray(swing, dtype=float)
    if swing.shape != (CODES,) or not np.all(np.isfinite(swing)) or not math.isfinite(target):
        raise BenchError("calibration needs 128 finite swings and a finite target")
    if np.any(np.diff(swing) <= 0):
        raise BenchError("swing does not rise with the code")
    code = 0
    for bit in reversed(range(7)):
        trial = code | (1 << bit)
        if swing[trial] < target:
            code = trial
    if code < CODES - 1 and 0.5 * (swing[code] + swing[code + 1]) < target:
        code += 1
    return code


def code_steps(current, reference):
    """Smallest and largest step between neighbouring codes, % of reference."""
    current = np.asarray(current, dtype=float)
    if current.shape != (CODES,) or not reference > 0:
        raise BenchError("code steps need 128 currents and a positive reference")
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
    return " ".join("vdd" if code >> bit & 1 else "0" for bit in range(7))


def table_deck(paths):
    """DC pad level into 40 ohm to vddq with pd high, for every code."""
    sources = "\n".join(f"Vc{bit}  c{bit}  0  0" for bit in range(7))
    alters = "\n".join(
        f"  let level = vdd_level * (floor(setting / {1 << bit}) % 2)\n"
        f"  alter Vc{bit} dc = $&level" for bit in range(7))
    return f"""driver code table
{header(paths)}
.csparam vdd_level = {{vdd}}
.csparam target_level = {{vddq - (1 - {TAP_RATIO}) * vddq / rcalfac}}
Vdd     vdd     0  {{vdd}}
Vddq    vddq    0  {{vddq}}
Vbus    vddq    bus_top  0
Rbus    bus_top pad  {R_BUS}
{sources}
Xmain   pad  vdd  c0 c1 c2 c3 c4 c5 c6  0  drv_main
Xpad    pad  vddq  0  pad_esd

.control
let setting = 0
while setting < {CODES}
{alters}
  op
  echo code_row $&setting $&v(pad) $&i(Vbus)
  let setting = setting + 1
end
echo vddq_row $&v(vddq)
echo target_row $&target_level
.endc
.end
"""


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
Cen_dn  en_dn    0  {LEG_INPUT:g}
Cen_up  en_up_b  0  {LEG_INPUT:g}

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
def simulate(deck_text, name, folder):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {name} (exit {result.returncode}), see {log}")
    return result.stdout


def calibrated_code(paths, folder, name="table"):
    """The calibration stand-in's code, with the table it was found in.

    Returns (code, vddq, swing, current, target): swing and current for every
    code, target the ratiometric swing (1 - 0.643) vddq / rcalfac.
    """
    text = simulate(table_deck(paths), name, folder)
    vddq = read_one(text, "vddq_row")
    target = vddq - read_one(text, "target_row")
    pad, current = read_code_table(text)
    swing = vddq - pad
    return calibration_code(swing, target), vddq, swing, current, target


def main():
    try:
        paths = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"]}
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as error:
        raise BenchError(f"{error.args[0]} is not set") from error

    # code table and calibration
    code, vddq, swing, current, target = calibrated_code(paths, folder)
    pad = vddq - swing
    current_cal = current[code]
    step_min, step_max = code_steps(current, current_cal)

    # output resistance and pad capacitance at that code
    text = simulate(cal_deck(paths, code, pad[code]), "cal", folder)
    (pad_a, current_a), (pad_b, current_b) = read_rows(text, "rout_row", 2)
    # ngspice gives the current into the source's positive node, so the sunk current is its negative
    rout = output_resistance(pad_a, -current_a, pad_b, -current_b)
    pad_cap = capacitance_from_ac(read_one(text, "cap_row"), AC_FREQ)

    # predriver edges into the real pull-down
    wave_file = folder / "predriver.txt"
    text = simulate(transient_deck(paths, code, wave_file.name), "transient", folder)
    time, waves = read_waves(wave_file, ["d", "pd", "en_dn", "en_up_b", "vdd"])
    vdd = float(np.median(waves["vdd"]))
    timing = pd_timing(time, waves, vdd, data_edges(BITS))
    energy = read_one(text, "energy_row")

    figures = [
        ("cal_code", code),
        ("swing_mv", 1e3 * swing[code]),
        ("i_cal_ma", 1e3 * current_cal),
        ("rout_ohm", rout),
        ("i_min_ratio", current[0] / current_cal),
        ("i_max_ratio", current[-1] / current_cal),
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
    except BenchError as error:
        print(f"driver bench: {error}", file=sys.stderr)
        sys.exit(1)
