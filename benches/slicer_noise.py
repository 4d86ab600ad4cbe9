#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# slicer_noise.py    Slicer input-referred noise from a seeded noise transient
# ---------------------------------------------------------------------------
# The figure estimates the input-referred rms of the thermal (white) channel
# noise of the StrongARM's devices, as the comparator's own time-varying
# response samples it. Each device gets a seeded noise current between drain
# and source whose density follows its gate-source voltage through a table
# taken by .noise from a lone one-fin device of its model at the corner
# (10 GHz, drain at vdd/2). Flicker noise, the output stage, the bench's
# source resistances and the vref network are left out.
#
# A StrongARM has no steady operating point while it decides, so one .noise
# point cannot give the figure. The noise is switched on around each decision
# only, from before the end of the reset phase until the decision has
# regenerated. The slicer decides a seeded sequence of input offsets, and a
# Gaussian fitted by maximum likelihood to the decisions against the offsets
# gives the noise as its sigma and the offset as its mean. Memory from one
# decision to the next widens the fit, so it counts toward the figure.
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import minimize
from scipy.special import log_ndtr, ndtr

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
from aldep import spice  # noqa: E402

# ---------------------------------------------------------------------------
# Conditions
# ---------------------------------------------------------------------------
PERIOD      = 156.25e-12
FIRST_EDGE  = 50e-12      # bench clock's first rising ramp
CENTRE_CODE = 46
SEED        = 7
WARM_UP     = 2           # cycles decided before the counted ones
COARSE      = 64          # cycles of the first run, offsets over +-COARSE_SPAN
COARSE_SPAN = 12e-3
FINE        = 200         # cycles of the second run, offsets at FINE_LEVELS sigmas
FINE_LEVELS = (-1.5, -0.75, 0.0, 0.75, 1.5)
NOISE_STEP  = 0.5e-12     # s between noise samples
NOISE_LEAD  = 30e-12      # noise on this long before the slicer clock's crossing
NOISE_TAIL  = 20e-12      # and off this long after it
TABLE_FREQ  = 10e9
TABLE_STEP  = 0.05        # V of |vgs| between table points

# The lane model's short run: one seeded run of SHORT decisions at inputs
# SHORT_LEVELS times SHORT_PRIOR about zero, without the coarse run. Levels
# no further out than 1.5 times the prior keep both outcomes at every level,
# since a short run whose decisions nearly separate fits a sigma far too small.
SHORT        = 48
SHORT_PRIOR  = 3.0e-3
SHORT_LEVELS = (-1.5, -1.0, -0.5, 0.5, 1.0, 1.5)

# vref_dac seen from a slicer at code 46, as on the slicer bench
DAC_RES     = 10e3
DAC_CAP     = "240f"

PINS = ("pad", "ref", "clk", "q", "qb", "vdd", "0")


# ---------------------------------------------------------------------------
# Cell devices
# ---------------------------------------------------------------------------
def slicer_devices(netlist_text):
    """Ports and (name, drain, gate, source, model, nfin) of every transistor of the slicer cell."""
    body = []
    ports = None
    inside = False
    for raw in netlist_text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "slicer"
            if inside:
                ports = [word.lower() for word in words[2:] if "=" not in word]
            continue
        if keyword == ".ends":
            if inside:
                break
            continue
        if inside:
            body.append(words)
    if ports is None:
        raise ValueError("the netlist holds no slicer subcircuit")

    devices = []
    for words in body:
        if not words[0].lower().startswith("n"):
            continue
        if len(words) < 6:
            raise ValueError(f"unreadable device line: {' '.join(words)}")
        name, drain, gate, source, _, model = (word.lower() for word in words[:6])
        fins = [word for word in words[6:] if word.lower().startswith("nfin=")]
        if len(fins) != 1:
            raise ValueError(f"no fin count on {name}")
        devices.append((name, drain, gate, source, model, int(float(fins[0].split("=", 1)[1]))))
    if not devices:
        raise ValueError("the slicer subcircuit holds no transistor")
    return ports, devices


def core_devices(ports, devices):
    """Devices whose channels reach the input pair's channels through internal nets.

    These are the input pair, tail, latch and reset devices. The output stage
    only sees om and op at its gates, and is left out."""
    if len(ports) != len(PINS):
        raise ValueError(f"slicer has ports {ports}, the bench expects {len(PINS)}")
    supplies = {ports[5], ports[6]}
    inputs = {ports[0], ports[1]}
    nets = set()
    for _, drain, gate, source, _, _ in devices:
        if gate in inputs:
            nets |= {drain, source}
    nets -= supplies
    if not nets:
        raise ValueError("no device is gated by the slicer's inputs")
    while True:
        chosen = [device for device in devices if device[1] in nets or device[3] in nets]
        grown = nets | {node for device in chosen for node in (device[1], device[3])} - supplies
        if grown == nets:
            return chosen
        nets = grown


def net(node, ports, instance):
    """Top-level name of a cell node in the bench."""
    if node in ports:
        return PINS[ports.index(node)]
    return f"{instance}.{node}"


# ---------------------------------------------------------------------------
# Noise tables
# ---------------------------------------------------------------------------
def table_deck(corner, models):
    """Drain noise density of a lone one-fin device of each model against |vgs|."""
    lines = ["ALDEP slicer noise: device noise tables", f".include {corner.header}", ""]
    for k, model in enumerate(models):
        sign = -1 if model.startswith("p") else 1
        lines += [f"Vd{k} d{k} 0 {{{sign}*vdd/2}}",
                  f"Vg{k} g{k} 0 dc 0 ac 1",
                  f"N{k} d{k} g{k} 0 0 {model} l=20n nfin=1",
                  "* drain current to a noiseless 1 V/A output",
                  f"H{k} o{k} 0 Vd{k} 1",
                  f"Ro{k} o{k} 0 1e12"]
    points = int(round(corner.vdd / TABLE_STEP))
    lines += ["", ".control", f"let vstep = {TABLE_STEP}", "let k = 0", f"dowhile k <= {points}"]
    for k, model in enumerate(models):
        sign = -1 if model.startswith("p") else 1
        lines += [f"  let vg = {sign} * k * vstep",
                  f"  alter vg{k} dc = vg",
                  f"  noise v(o{k}) vg{k} lin 1 {TABLE_FREQ:g} {TABLE_FREQ:g}",
                  "  let s = onoise_spectrum",
                  f"  echo table {model} $&k $&s",
                  "  destroy all"]
    lines += ["  let k = k + 1", "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_tables(text, models, vdd):
    """{model: (|vgs| points, density in A/sqrt(Hz))} from the table run's log."""
    rows = {model: {} for model in models}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "table" and words[1] in rows:
            rows[words[1]][int(round(float(words[2])))] = float(words[3])
    points = int(round(vdd / TABLE_STEP)) + 1
    tables = {}
    for model, row in rows.items():
        if sorted(row) != list(range(points)):
            raise ValueError(f"noise table of {model} has {len(row)} of {points} points")
        density = np.array([row[k] for k in range(points)])
        if not np.all(np.isfinite(density)) or np.any(density <= 0):
            raise ValueError(f"noise table of {model} holds a non-positive value")
        tables[model] = (np.arange(points) * TABLE_STEP, density)
    return tables


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------
def pad_wave(inputs):
    """One offset a cycle, changing in the clock's low phase with a 25 ps ramp."""
    points = [f"0 {{v0{inputs[0]:+.6e}}}"]
    for k in range(1, len(inputs)):
        start = FIRST_EDGE + k * PERIOD - PERIOD / 2 + 5e-12
        points.append(f"{start:.6e} {{v0{inputs[k - 1]:+.6e}}}")
        points.append(f"{start + 25e-12:.6e} {{v0{inputs[k]:+.6e}}}")
    return " ".join(points)


def noise_wave(rng, crossings):
    """Seeded white noise of unit rms around each decision, zero between them."""
    points = []
    for crossing in crossings:
        times = np.arange(crossing - NOISE_LEAD, crossing + NOISE_TAIL, NOISE_STEP)
        values = rng.normal(0.0, 1.0, times.size)
        values[0] = values[-1] = 0.0
        points += [f"{t:.5e} {v:.4e}" for t, v in zip(times, values)]
    return " ".join(points)


def noise_lines(ports, devices, tables, crossings, seed):
    """A seeded noise current across each device, scaled by its gate-source voltage."""
    rng = np.random.default_rng(seed)
    lines = ["* device noise"]
    for name, drain, gate, source, model, fins in devices:
        if model not in tables:
            raise ValueError(f"no noise table for {model}")
        d, g, s = (net(node, ports, "xs") for node in (drain, gate, source))
        vgs = f"v({s})-v({g})" if model.startswith("p") else f"v({g})-v({s})"
        points, density = tables[model]

        # linearly interpolated samples of unit rms, NOISE_STEP apart, carry 2 * NOISE_STEP per Hz
        scale = np.sqrt(fins / (2 * NOISE_STEP)) * density
        table = ", ".join(f"{v:.3f},{a:.4e}" for v, a in zip(points, scale))
        lines += [f"Vw_{name}  w_{name}  0  PWL({noise_wave(rng, crossings)})",
                  f"Bn_{name}  {d}  {s}  I = v(w_{name}) * pwl({vgs}, -1,{scale[0]:.4e}, "
                  f"{table}, 2,{scale[-1]:.4e})"]
    return lines


def bench_deck(corner, inputs, title, extra=()):
    stop = FIRST_EDGE + (len(inputs) + 1) * PERIOD
    lines = [
        f"ALDEP slicer noise: {title}",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".param v0 = {{vddq * (0.6 + 0.3 * {CENTRE_CODE} / 63)}}",
        "",
        "Vdd     vdd    0  {vdd}",
        "Vddc    vdd_c  0  {vdd}",
        "",
        "* clock through 100 ohm and the two-inverter buffer of the slicer bench",
        "Vck     ck_s   0  PWL(0 0 25p {vdd} 78.125p {vdd} 103.125p 0 156.25p 0)"
        f" r=0 td={FIRST_EDGE:.6e}",
        "Rck     ck_s   ck_a  100",
        "Ncap    ck_b   ck_a  vdd_c  vdd_c  pmos_lvt l=20n nfin=1",
        "Ncan    ck_b   ck_a  0      0      nmos_lvt l=20n nfin=1",
        "Ncbp    clk    ck_b  vdd_c  vdd_c  pmos_lvt l=20n nfin=1",
        "Ncbn    clk    ck_b  0      0      nmos_lvt l=20n nfin=1",
        "",
        "* pad as the loaded bus, ref as vref_dac at code 46",
        f"Vpad    pad_s  0  PWL({pad_wave(inputs)})",
        "Rpad    pad_s  pad   25",
        "Cpad    pad    0     200f",
        "Vref    ref_s  0     {v0}",
        f"Rref    ref_s  ref   {DAC_RES:g}",
        f"Cref    ref    0     {{{DAC_CAP}*cfac}}",
        "",
        f"Xs      pad    ref   clk  q  qb  vdd  0  slicer {spice.wire_param()}",
        "* deserialiser input taken as 1 fF, plus 0.15 fF of wire",
        "Cq      q      0     {1.15f*cfac}",
        "Cqb     qb     0     {1.15f*cfac}",
        "",
        *extra,
        "",
        ".control",
        f"tran 0.1p {stop:.6e} 0 0.5p",
        "wrdata wave.txt v(clk) v(q) v(qb)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------
def read_wave(path, columns):
    """Time and the given number of signals from a wrdata table."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns or data.shape[0] < 10:
        raise ValueError(f"{path.name} has shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path.name} holds non-finite values")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]


def rising_crossings(t, v, level):
    """Times at which v rises through level, interpolated."""
    above = v >= level
    index = np.flatnonzero(~above[:-1] & above[1:])
    return t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def read_decisions(t, clk, q, qb, vdd, cycles):
    """One decision a clock cycle, 1 where q is high, read just before the next edge."""
    edges = rising_crossings(t, clk, vdd / 2)[:cycles]
    at = edges + 0.9 * PERIOD
    if edges.size != cycles or at[-1] > t[-1]:
        raise ValueError(f"{edges.size} slicer clock edges read for {cycles} cycles")
    q_at, qb_at = np.interp(at, t, q), np.interp(at, t, qb)
    if np.any(np.abs(q_at - qb_at) < vdd / 2):
        raise ValueError("q and qb are not complementary at a decision")
    return (q_at > qb_at).astype(int), edges


def fit_gaussian(inputs, decisions):
    """Mean and sigma (V) of a Gaussian threshold, by maximum likelihood.

    The probability of a 1 is Phi((input - mean) / sigma). A fit whose decisions
    fall as the input rises means a swapped input or output, and fails."""
    inputs = np.asarray(inputs, dtype=float)
    decisions = np.asarray(decisions)
    if inputs.ndim != 1 or decisions.shape != inputs.shape:
        raise ValueError("inputs and decisions do not match")
    if inputs.size < 20:
        raise ValueError("too few decisions")
    if not np.all(np.isfinite(inputs)):
        raise ValueError("inputs hold non-finite values")
    if not np.all(np.isin(decisions, (0, 1))):
        raise ValueError("decisions must be 0 or 1")
    ones, zeros = inputs[decisions == 1], inputs[decisions == 0]
    if ones.size == 0 or zeros.size == 0:
        raise ValueError("every decision is the same, so the threshold is outside the inputs")
    if ones.mean() <= zeros.mean():
        raise ValueError("decisions fall as the input rises: the input or output is swapped")
    if zeros.max() < ones.min():
        raise ValueError("the decisions never overlap, so the noise is below the input spacing")

    signs = 2.0 * decisions - 1.0
    scale = np.std(inputs)

    def cost(x):
        mean, sigma = x[0] * scale, np.exp(x[1]) * scale
        return -np.sum(log_ndtr(signs * (inputs - mean) / sigma))

    start = [np.median(inputs) / scale, np.log(0.3)]
    result = minimize(cost, start, method="Nelder-Mead",
                      options={"xatol": 1e-6, "fatol": 1e-9, "maxiter": 4000})
    if not result.success:
        raise ValueError(f"the Gaussian fit did not converge: {result.message}")
    return float(result.x[0] * scale), float(np.exp(result.x[1]) * scale)


def sigma_error(inputs, mean, sigma):
    """Standard error (V) of a fitted sigma, from the Fisher information of the
    probit likelihood at the fitted mean and sigma for the inputs decided."""
    inputs = np.asarray(inputs, dtype=float)
    if inputs.ndim != 1 or inputs.size < 2 or not np.all(np.isfinite(inputs)):
        raise ValueError("the inputs are not a row of finite values")
    if not (np.isfinite(mean) and np.isfinite(sigma) and sigma > 0):
        raise ValueError(f"no fit to take an error from (mean {mean}, sigma {sigma})")
    z = (inputs - mean) / sigma
    p = np.clip(ndtr(z), 1e-300, 1.0)
    q = np.clip(ndtr(-z), 1e-300, 1.0)
    weight = np.exp(-z ** 2) / (2 * np.pi) / (p * q)
    gradient = np.stack([np.ones_like(z), z]) / sigma
    information = (weight * gradient) @ gradient.T
    if np.linalg.cond(information) > 1e12:
        raise ValueError("the inputs do not pin the sigma down")
    return float(np.sqrt(np.linalg.inv(information)[1, 1]))


def coarse_estimate(inputs, decisions):
    """Mean and sigma to centre the fine run on. Where a short run's decisions
    do not overlap, the gap between them stands for both."""
    inputs = np.asarray(inputs, dtype=float)
    decisions = np.asarray(decisions)
    ones, zeros = inputs[decisions == 1], inputs[decisions == 0]
    if ones.size and zeros.size and zeros.max() < ones.min():
        spacing = np.ptp(inputs) / inputs.size
        return float((zeros.max() + ones.min()) / 2), float(max(ones.min() - zeros.max(), spacing))
    return fit_gaussian(inputs, decisions)


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
def decide(corner, folder, label, inputs, ports, devices, tables, phase, seed):
    crossings = FIRST_EDGE + np.arange(inputs.size) * PERIOD + phase
    lines = noise_lines(ports, devices, tables, crossings, seed)
    spice.run([spice.Job(label, bench_deck(corner, inputs, f"{label}, seeded device noise", lines),
                         ("wave.txt",))], folder)
    t, (clk, q, qb) = read_wave(Path(folder) / label / "wave.txt", 3)
    decisions, _ = read_decisions(t, clk, q, qb, corner.vdd, inputs.size)
    return decisions[WARM_UP:]


def prepare(corner, folder):
    """The slicer's core devices, their noise tables, and the clock's phase in
    the cycle from a pilot run without noise."""
    ports, devices = slicer_devices(Path(corner.netlist).read_text())
    devices = core_devices(ports, devices)
    models = sorted({device[4] for device in devices})

    # device noise tables
    done = spice.run([spice.Job("noise_tables", table_deck(corner, models))], folder)
    tables = read_tables(done["noise_tables"][0], models, corner.vdd)

    # pilot without noise for the slicer clock's phase within the cycle
    pilot = np.array([-10e-3, 10e-3, -10e-3, 10e-3])
    spice.run([spice.Job("noise_pilot", bench_deck(corner, pilot, "pilot"), ("wave.txt",))], folder)
    t, (clk, q, qb) = read_wave(Path(folder) / "noise_pilot" / "wave.txt", 3)
    decided, edges = read_decisions(t, clk, q, qb, corner.vdd, 4)
    if list(decided) != [0, 1, 0, 1]:
        raise ValueError(f"the pilot decided {list(decided)} for -10, +10, -10, +10 mV")
    phase = float(np.median(edges - FIRST_EDGE - np.arange(4) * PERIOD))
    return ports, devices, tables, phase


def short_run(corner, folder, count=SHORT, seed=SEED):
    """Input-referred noise for the lane model from one short seeded run.

    Returns (sigma, its standard error, mean, decisions), all in volts but
    the count. The bench's own figure takes a coarse and a fine run; this
    one places its inputs on a stated prior instead, which costs accuracy
    only where the prior is far off, and the error says how far."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    ports, devices, tables, phase = prepare(corner, folder)
    rng = np.random.default_rng(seed)
    inputs = SHORT_PRIOR * rng.permutation(np.resize(SHORT_LEVELS, WARM_UP + count))
    decided = decide(corner, folder, "noise_short", inputs, ports, devices, tables, phase, seed)
    mean, sigma = fit_gaussian(inputs[WARM_UP:], decided)
    return sigma, sigma_error(inputs[WARM_UP:], mean, sigma), mean, int(decided.size)


def main():
    corner = spice.corner_from_environment()
    rng = np.random.default_rng(SEED)
    ports, devices, tables, phase = prepare(corner, corner.folder)

    # coarse run over a wide span, then a fine run about its threshold
    coarse = rng.uniform(-COARSE_SPAN, COARSE_SPAN, WARM_UP + COARSE)
    decided = decide(corner, corner.folder, "noise_coarse", coarse, ports, devices, tables, phase, SEED)
    mean, sigma = coarse_estimate(coarse[WARM_UP:], decided)
    fine = mean + sigma * rng.permutation(np.resize(FINE_LEVELS, WARM_UP + FINE))
    decided_fine = decide(corner, corner.folder, "noise_fine", fine, ports, devices, tables, phase, SEED + 1)

    inputs = np.concatenate([coarse[WARM_UP:], fine[WARM_UP:]])
    decisions = np.concatenate([decided, decided_fine])
    mean, sigma = fit_gaussian(inputs, decisions)
    print(f"noise_decisions = {decisions.size}")
    print(f"noise_error_mv = {sigma_error(inputs, mean, sigma) * 1e3:.3f}")
    print(f"noise_offset_mv = {mean * 1e3:.3f}")
    print(f"noise_mv = {sigma * 1e3:.3f}")


def cli():
    try:
        main()
    except (spice.BenchFailure, ValueError, OSError) as error:
        print(f"slicer_noise.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(cli())
