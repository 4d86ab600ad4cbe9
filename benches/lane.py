#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# lane.py             Transistor lane at one corner: bits, eye, energy
# -----------------------------------------------------------------------------
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

from aldep import align, codes, energy, eye, prbs, stimulus, waveform  # noqa: E402

# -----------------------------------------------------------------------------
# timing
# -----------------------------------------------------------------------------
UI         = 78.125e-12
WORD       = 8 * UI
T0         = 200e-12          # first rising edge of every bench clock at its source
WORDS      = 22               # 176 bits of PRBS7
EYE_WORDS  = 8                # bits of the eye search before the codes are known
EDGE       = 15e-12           # 20-80% edge of bench sources
SOURCE_OHM = 100
STEP       = 1e-12

I_LINE     = 6.25e-3          # aggressor and strobe bench current
C_TX_BENCH = 200e-15          # bench pad capacitance at the aggressors' and strobe's tx

# When each serialiser input takes word m, in 1.6 GHz periods after the
# word's first clock edge T0 + m * WORD (inside the input's allowed window).
DATA_START = {"standin": [-0.25] * 4 + [0.25] * 4, "cells": [0.05] * 8}

# clock load of the byte's seven other lanes on each strobe phase
OTHER_LANES_CLOCK_FF = 7 * 3.0 + 30.0

TERMINATION_NODE = "xbus.dq_t"   # victim side of the bus's 40 ohm termination
TERMINATION_OHM  = 40.0

LOAD_AT    = T0             # the bench toggles the delay line's load pin once
RTL_INPUT_FF = 1.0            # deserialiser outputs into the controller's flip-flops

STROBE_SETTLE = LOAD_AT + 1.2e-9  # the load pin's handshake has taken the code by then
STROBE_WINDOW = 8 * UI
SEARCH_CODES  = (0, 8, 127)

SKIP_BITS  = 16               # start-up bits left out of the eye
DROP_WORDS = 5                # received words before the first bit sent reaches q0..q7
VREF_START = 46               # vref code of the reference levels before the eye is known
MAX_SLIP   = 8 * 8


def parse():
    parser = argparse.ArgumentParser(description="lane bench")
    parser.add_argument("--standin", default="",
                        help="comma-separated blocks replaced by behavioural bring-up stand-ins "
                             "(ser8, drv, vref_dac, slicer, strobe_rx, strobe_dly, clk_dist, des); never signed off")
    return parser.parse_args()


# -----------------------------------------------------------------------------
# corner and files
# -----------------------------------------------------------------------------
class Corner:
    def __init__(self):
        need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VDDQ"]
        missing = [name for name in need if not os.environ.get(name)]
        if missing:
            raise SystemExit(f"lane: missing environment {', '.join(missing)} (run under signoff)")
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.vddq = float(os.environ["SIGNOFF_VDDQ"])
        self.name = os.environ.get("SIGNOFF_CORNER", "?")


def subcircuits(text):
    """{name: text} of every subcircuit in a netlist."""
    return {match[1].lower(): match[0] for match in
            re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", text)}


def circuit_text(netlist, standin):
    """Leaves from the netlist, parents from cells/, and the named stand-ins in their place."""
    leaves = subcircuits(netlist.read_text())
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
            raise SystemExit(f"lane: no stand-in for {', '.join(sorted(unknown))}")
        parts += [found[name] for name in sorted(standin)]
    return "\n\n".join(parts) + "\n"


def run_ngspice(jobs, folder):
    """Run decks side by side, one ngspice thread each in a folder of its own.

    jobs is a list of (name, deck text, result file); returns the result
    paths. Any error, a non-zero exit or a missing result fails the bench.
    """
    running = []
    for name, text, result in jobs:
        place = folder / name
        place.mkdir(exist_ok=True)
        (place / result).unlink(missing_ok=True)
        (place / f"{name}.sp").write_text(text)
        log = open(place / f"{name}.log", "w")
        running.append((name, place, result, log,
                        subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=place, stdout=log, stderr=subprocess.STDOUT)))
    paths = []
    for name, place, result, log, process in running:
        code = process.wait()
        log.close()
        text = (place / f"{name}.log").read_text(errors="replace")
        bad = [line for line in text.splitlines()
               if re.search(r"^\s*(Error|ERROR|Fatal)\b|error:|simulation\(s\) aborted|Timestep too small|"
                            r"no such command|Unable to open", line)]
        if code != 0 or bad:
            raise SystemExit(f"lane: ngspice failed in {name} ({code}): {bad[:3]}; see {place / name}.log")
        if not (place / result).is_file() or (place / result).stat().st_size == 0:
            raise SystemExit(f"lane: {name} wrote no {result}; see {place / name}.log")
        paths.append(place / result)
    return paths


# -----------------------------------------------------------------------------
# deck
# -----------------------------------------------------------------------------
def source(name, node, values, volts=True):
    """A bench PWL source; a voltage source sits behind SOURCE_OHM."""
    if volts:
        return f"V{name} {node}_src 0 PWL({values})\nR{name} {node}_src {node} {SOURCE_OHM}\n"
    return f"I{name} {node} 0 PWL({values})\n"


def tie(code, width, prefix):
    """Static code pins tied to the rails, least significant bit first."""
    return [f"{'vdd' if bit else '0'}" for bit in codes.code_bits(code, width)]


def deck_head(corner, standin, title):
    circuit = corner.folder / "circuit.sp"
    if not circuit.exists():
        circuit.write_text(circuit_text(corner.netlist, standin))
    return [f"* {title} at {corner.name}", f".include {corner.header}", f".include {corner.folder / 'circuit.sp'}",
            f".include {ROOT / 'benches' / 'channel.sp'}", "",
            "Vdd vdd 0 {vdd}", "Vddq vddq 0 {vddq}", "Vterm vterm 0 {vddq}", ""]


def device_lines(bits, swing, t_stop, standin, t_launch):
    """Bench clocks and words, the device's serialiser and driver, the bus and aggressors."""
    lines = []
    for name, freq in (("ck1g6", 1.6e9), ("ck3g2", 3.2e9), ("ck6g4", 6.4e9)):
        lines.append(source(name, name, stimulus.pwl_clock(freq, T0, t_stop, 0, "vdd", EDGE)))

    # d_k carries bit 8m + k of word m
    start = DATA_START["standin" if "ser8" in standin else "cells"]
    for k in range(8):
        t0 = T0 + start[k] * WORD
        lines.append(source(f"d{k}", f"d{k}", stimulus.pwl_bits(bits[k::8], WORD, t0, 0, "vdd", EDGE)))

    swing_pins = " ".join(tie(swing, 7, "c"))
    lines += ["", "xser d0 d1 d2 d3 d4 d5 d6 d7 ck1g6 ck3g2 ck6g4 ser_q ser_qb vdd 0 ser8",
              f"xdrv ser_q ser_qb vdd {swing_pins} dq_tx vdd vddq 0 drv", "",
              "xbus dq_tx dq_rx ag1_tx ag1_rx ag2_tx ag2_rx vterm 0 bus"]
    for name, shift in (("ag1", 40), ("ag2", 80)):
        aggressor = np.roll(bits, -shift)
        lines.append(source(name, f"{name}_tx", stimulus.pwl_current_bits(aggressor, UI, t_launch, I_LINE, EDGE), volts=False))
        lines.append(f"C{name} {name}_tx 0 {C_TX_BENCH:g}")
    return lines + [""]


def strobe_lines(n_bits, delay, t_launch, standin):
    """Strobe pair from bench current sources, the strobe bus, receiver, delay line and spine."""
    strobe = np.arange(n_bits + 8) % 2
    delay_pins = " ".join(tie(delay, 7, "c"))
    dly_params = f" td={20e-12 + delay * 1e-12:g}" if "strobe_dly" in standin else ""
    return ["xstb dqs_tx dqs_rx dqsb_tx dqsb_rx vterm 0 strobe_bus",
            source("dqs", "dqs_tx", stimulus.pwl_current_bits(strobe, UI, t_launch, I_LINE, EDGE), volts=False),
            source("dqsb", "dqsb_tx", stimulus.pwl_current_bits(1 - strobe, UI, t_launch, I_LINE, EDGE), volts=False),
            f"Cdqs dqs_tx 0 {C_TX_BENCH:g}", f"Cdqsb dqsb_tx 0 {C_TX_BENCH:g}",
            "xsrx dqs_rx dqsb_rx sclk sclkb vdd 0 strobe_rx",
            f"xdly sclk sclkb {delay_pins} ld ie io vdd 0 strobe_dly{dly_params}",
            source("ld", "ld", f"0 0 {LOAD_AT:g} 0 {LOAD_AT + 2 * EDGE:g} {{vdd}}"),
            "xdist ie io clk_e clk_o vdd 0 clk_dist",
            f"Cbyte_e clk_e 0 {OTHER_LANES_CLOCK_FF * 1e-15:g}",
            f"Cbyte_o clk_o 0 {OTHER_LANES_CLOCK_FF * 1e-15:g}", ""]


def receiver_lines(vref_e, vref_o):
    vref_pins = " ".join(tie(vref_e, 6, "e") + tie(vref_o, 6, "o"))
    lines = [f"xvref {vref_pins} vref_e vref_o vddq vdd 0 vref_dac",
             "xse dq_rx vref_e clk_e se seb vdd 0 slicer",
             "xso dq_rx vref_o clk_o so sob vdd 0 slicer",
             "xdes se so clk_e clk_o q0 q1 q2 q3 q4 q5 q6 q7 rck vdd 0 des"]
    return lines + [f"Cq{k} q{k} 0 {RTL_INPUT_FF * 1e-15:g}" for k in range(8)] + [f"Crck rck 0 {2 * RTL_INPUT_FF * 1e-15:g}", ""]


def reference_job(corner, vref_e, vref_o, standin):
    """Operating point of the reference networks alone, to start the lane settled."""
    vref_pins = " ".join(tie(vref_e, 6, "e") + tie(vref_o, 6, "o"))
    lines = deck_head(corner, standin, "ALDEP reference levels")
    lines += ["xref vddq 0 t_cal t_dn t_up dev_ref",
              f"xvref {vref_pins} vref_e vref_o vddq vdd 0 vref_dac",
              ".op", ".control", "run", "set wr_singlescale", "set wr_vecnames",
              "wrdata references.dat v(t_cal) v(t_dn) v(t_up) v(vref_e) v(vref_o)", ".endc", ".end", ""]
    return ("references", "\n".join(lines), "references.dat")


def reference_levels(path):
    """Node name in the lane: DC level, from the reference networks' operating point."""
    with open(path) as handle:
        names = handle.readline().split()
        values = [float(word) for word in handle.readline().split()]
    if len(values) != len(names) or not all(np.isfinite(values)):
        raise SystemExit(f"lane: the reference operating point in {path} is garbled")
    levels = dict(zip(names, values))
    return {"xdrv.t_cal": levels["v(t_cal)"], "xdrv.t_dn": levels["v(t_dn)"], "xdrv.t_up": levels["v(t_up)"],
            "vref_e": levels["v(vref_e)"], "vref_o": levels["v(vref_o)"]}


def initial_lines(levels, nodes):
    """Slow reference nodes start at their DC levels: the lane starts from uic, and the
    taps' decoupling behind their ladders would take several ns to charge."""
    return [f".ic v({node})={levels[node]:.6f}" for node in nodes]


def tail_lines(t_stop, vectors, name):
    return ["", ".options method=gear", f".tran {STEP:g} {t_stop:g} 0 {STEP:g} uic", ".control", "set wr_singlescale", "set wr_vecnames",
            "option numdgt=10", "run", f"wrdata {name} {' '.join(vectors)}", ".endc", ".end", ""]


def lane_deck(corner, bits, swing, vref_e, vref_o, delay, t_stop, standin, t_launch, levels):
    lines = deck_head(corner, standin, "ALDEP lane")
    lines += device_lines(bits, swing, t_stop, standin, t_launch)
    lines += strobe_lines(len(bits), delay, t_launch, standin)
    lines += receiver_lines(vref_e, vref_o)
    if "drv" not in standin and "vref_dac" not in standin:
        lines += initial_lines(levels, ["xdrv.t_cal", "xdrv.t_dn", "xdrv.t_up", "vref_e", "vref_o"])
    vectors = ["v(dq_tx)", "v(dq_rx)", "v(clk_e)", "v(clk_o)", "v(rck)"] + [f"v(q{k})" for k in range(8)]
    vectors += ["i(vdd)", "i(vddq)", f"v({TERMINATION_NODE})"]
    return "\n".join(lines + tail_lines(t_stop, vectors, "lane.dat"))


def eye_deck(corner, bits, swing, t_stop, standin, t_launch, levels):
    """Device, bus and the two slicers' inputs, for the eye at dq_rx before the codes are known."""
    lines = deck_head(corner, standin, "ALDEP lane eye search")
    lines += device_lines(bits, swing, t_stop, standin, t_launch)
    lines += ["Vref_probe vref_probe 0 {0.82*vddq}",
              "xse dq_rx vref_probe 0 se seb vdd 0 slicer",
              "xso dq_rx vref_probe 0 so sob vdd 0 slicer"]
    if "drv" not in standin:
        lines += initial_lines(levels, ["xdrv.t_cal", "xdrv.t_dn", "xdrv.t_up"])
    return "\n".join(lines + tail_lines(t_stop, ["v(dq_rx)"], "eye.dat"))


def strobe_deck(corner, delay, t_stop, standin, t_launch):
    """Strobe path alone with the lane's own slicer and deserialiser clock loads."""
    lines = deck_head(corner, standin, "ALDEP strobe timing search")
    lines += strobe_lines(int(t_stop / UI) + 8, delay, t_launch, standin)
    lines += ["Vprobe probe 0 {0.8*vddq}",
              "xse probe probe clk_e se seb vdd 0 slicer",
              "xso probe probe clk_o so sob vdd 0 slicer",
              "xdes 0 0 clk_e clk_o q0 q1 q2 q3 q4 q5 q6 q7 rck vdd 0 des"]
    return "\n".join(lines + tail_lines(t_stop, ["v(clk_e)", "v(clk_o)"], f"strobe_{delay}.dat"))


# -----------------------------------------------------------------------------
# measurement
# -----------------------------------------------------------------------------
def received_bits(t, columns, vdd):
    """Deserialiser words sampled at rck's rising edges, as a serial stream."""
    edges = waveform.crossings(t, columns["v(rck)"], vdd / 2, "rise")
    edges = edges[DROP_WORDS:]
    if edges.size < 4:
        raise SystemExit("lane: rck has too few edges; the deserialiser clock did not run")
    words = np.stack([waveform.sample(t, columns[f"v(q{k})"], edges) > vdd / 2 for k in range(8)], axis=1)
    return align.words_to_serial(words.astype(np.uint8), list(range(8)))


def sampling_edges(t, columns, vdd, t_from):
    rising = [waveform.crossings(t, columns[name], vdd / 2, "rise") for name in ("v(clk_e)", "v(clk_o)")]
    edges = np.sort(np.concatenate(rising))
    return edges[edges > t_from]


def terminal_energy(t, columns, vdd, vddq, t0, t1):
    supplies = [(vdd, columns["i(vdd)"]), (vddq, columns["i(vddq)"])]
    return energy.energy_pj_per_bit(t, supplies, t0, t1, 1 / UI)


def termination_energy(t, columns, vddq, t0, t1):
    """The victim's termination only: the bus source also feeds the aggressors and strobe."""
    current = -(vddq - columns[f"v({TERMINATION_NODE})"]) / TERMINATION_OHM
    return energy.energy_pj_per_bit(t, [(vddq, current)], t0, t1, 1 / UI)


def swing_code(corner):
    """The code the swing calibration would apply, from the driver bench's search."""
    import driver as driver_bench
    paths = {"header": corner.header, "netlist": corner.netlist}
    return driver_bench.calibrated_code(paths, corner.folder, "swing_table")[0]


# -----------------------------------------------------------------------------
# main
# -----------------------------------------------------------------------------
def eye_job(corner, bits, swing, standin, t_launch, levels):
    t_stop = T0 + (EYE_WORDS + 1) * WORD
    return ("eye", eye_deck(corner, bits[:8 * EYE_WORDS], swing, t_stop, standin, t_launch, levels), "eye.dat")


def eye_result(corner, path, bits):
    """Eye at dq_rx from the device and bus alone, and the time of its centre."""
    t, columns = waveform.read_wrdata(path)
    found = eye.measure_eye(t, columns["v(dq_rx)"], bits[:8 * EYE_WORDS], UI, T0, skip=SKIP_BITS, max_latency_ui=40)
    if found.height <= 0:
        raise SystemExit(f"lane: the eye at dq_rx is closed ({found.height * 1e3:.1f} mV) before the receiver")
    return found, T0 + found.latency_ui * UI + found.phase


def strobe_job(corner, delay, standin, t_launch):
    return (f"strobe_{delay}", strobe_deck(corner, delay, STROBE_SETTLE + STROBE_WINDOW, standin, t_launch),
            f"strobe_{delay}.dat")


def strobe_shift(corner, path, centre):
    """Extra delay, within half a UI, that would put the slicers' clock edges on the eye centre."""
    t, columns = waveform.read_wrdata(path)
    edges = sampling_edges(t, columns, corner.vdd, STROBE_SETTLE)
    if edges.size < 8:
        raise SystemExit(f"lane: the strobe path gave {edges.size} clock edges in {path}")
    return codes.sampling_shift(edges, UI, centre)


def wrap(value):
    return (value + UI / 2) % UI - UI / 2


def delay_code(shift, corner, centre, standin, t_launch):
    """Delay code that samples at the eye centre, from runs of the strobe path alone.

    shift holds the shifts measured at codes 0, 8 and 127. A step of eight
    codes stays under half a UI, so its shift unwraps; that slope unwraps the
    full range, and the chosen code is checked and refined once with it.
    """
    slope = -wrap(shift[8] - shift[0]) / 8
    if not slope > 0:
        raise SystemExit(f"lane: the strobe delay does not rise with its code ({slope * 1e12:.2f} ps a code)")
    span = 127 * slope
    span += wrap(shift[0] - shift[127] - span)
    slope = span / 127

    # the code-0 delay plus the shift, plus any whole number of UI
    inside = [shift[0] + k * UI for k in range(-3, 4) if 0 <= shift[0] + k * UI <= span]
    if not inside:
        raise SystemExit(f"lane: no delay code reaches the eye centre (range {span * 1e12:.1f} ps)")
    target = min(inside, key=lambda value: abs(value - span / 2))
    code = int(np.clip(round(target / slope), 0, 127))
    path, = run_ngspice([strobe_job(corner, code, standin, t_launch)], corner.folder)
    code = int(np.clip(code + round(strobe_shift(corner, path, centre) / slope), 0, 127))
    print(f"strobe search: {slope * 1e12:.2f} ps a code, range {span * 1e12:.1f} ps, code {code}")
    return code


def main():
    options = parse()
    standin = {name.strip().lower() for name in options.standin.split(",") if name.strip()}
    corner = Corner()
    bits = prbs.prbs7(8 * WORDS)
    t_stop = T0 + (WORDS + 1) * WORD
    t_launch = T0 + (15e-12 if "ser8" in standin else 0.0)

    # codes: swing from the driver's table, vref and delay from the eye and the strobe path
    swing = 64 if "drv" in standin else swing_code(corner)
    levels = {}
    if "drv" not in standin and "vref_dac" not in standin:
        path, = run_ngspice([reference_job(corner, VREF_START, VREF_START, standin)], corner.folder)
        levels = reference_levels(path)
    searches = [eye_job(corner, bits, swing, standin, t_launch, levels)]
    if "strobe_dly" not in standin:
        searches += [strobe_job(corner, code, standin, t_launch) for code in SEARCH_CODES]
    paths = run_ngspice(searches, corner.folder)
    found, centre = eye_result(corner, paths[0], bits)
    vref, clipped = codes.vref_code(found.centre, corner.vddq)
    if "strobe_dly" in standin:
        path, = run_ngspice([strobe_job(corner, 64, standin, t_launch)], corner.folder)
        delay = int(np.clip(64 + round(strobe_shift(corner, path, centre) / 1e-12), 0, 127))
    else:
        shift = {code: strobe_shift(corner, path, centre) for code, path in zip(SEARCH_CODES, paths[1:])}
        delay = delay_code(shift, corner, centre, standin, t_launch)
    print(f"eye search: {found.height * 1e3:.1f} mV at {found.centre * 1e3:.1f} mV, "
          f"vref code {vref}{' (clipped)' if clipped else ''}, delay code {delay}")

    # the whole lane, its references started at the chosen codes' levels
    if levels:
        levels = reference_levels(run_ngspice([reference_job(corner, vref, vref, standin)], corner.folder)[0])
    path, = run_ngspice([("lane", lane_deck(corner, bits, swing, vref, vref, delay, t_stop, standin, t_launch, levels),
                          "lane.dat")], corner.folder)
    t, columns = waveform.read_wrdata(path)
    final = eye.measure_eye(t, columns["v(dq_rx)"], bits, UI, T0, skip=SKIP_BITS, max_latency_ui=40)
    serial = received_bits(t, columns, corner.vdd)
    match = align.align_bits(bits, serial, MAX_SLIP)
    edges = sampling_edges(t, columns, corner.vdd, T0 + SKIP_BITS * UI)
    offset = codes.sampling_shift(edges, UI, T0 + final.latency_ui * UI + final.phase)
    t0, t1 = T0 + 4 * WORD, T0 + WORDS * WORD
    per_bit = terminal_energy(t, columns, corner.vdd, corner.vddq, t0, t1)
    per_bit += termination_energy(t, columns, corner.vddq, t0, t1)

    print(f"swing_code = {swing}")
    print(f"vref_code = {vref}")
    print(f"delay_code = {delay}")
    print(f"bit_errors = {match.errors}")
    print(f"bits_checked = {match.checked}")
    print(f"bit_slip = {match.slip}")
    print(f"eye_height_mv = {final.height * 1e3:.2f}")
    print(f"eye_width_ui = {final.width_ui:.3f}")
    print(f"eye_centre_mv = {final.centre * 1e3:.2f}")
    print(f"sample_offset_ps = {offset * 1e12:.2f}")
    print(f"energy_pj_per_bit = {per_bit:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
