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
WORDS      = 26               # 208 bits of PRBS7
EDGE       = 15e-12           # 20-80% edge of bench sources
SOURCE_OHM = 100
STEP       = 0.5e-12

I_LINE     = 6.25e-3          # aggressor and strobe bench current
C_TX_BENCH = 200e-15          # bench pad capacitance at the aggressors' and strobe's tx

# When each serialiser input takes word m, in 1.6 GHz periods after the
# word's first clock edge T0 + m * WORD (inside the input's allowed window).
DATA_START = {"standin": [-0.25] * 4 + [0.25] * 4}

# clock load of the byte's seven other lanes on each strobe phase
OTHER_LANES_CLOCK_FF = 7 * 3.0 + 30.0

TERMINATION_NODE = "xbus.dq_t"   # victim side of the bus's 40 ohm termination
TERMINATION_OHM  = 40.0

SKIP_BITS  = 16               # start-up bits left out of the eye
DROP_WORDS = 3                # received words before the pipeline is full
MAX_SLIP   = 8 * 8


def parse():
    parser = argparse.ArgumentParser(description="lane bench")
    parser.add_argument("--standin", action="store_true",
                        help="behavioural bring-up stand-ins in place of the cells (never signed off)")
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


def cell_files(netlist):
    """Parent cell files: every cells/*.sp whose subcircuit the netlist lacks."""
    leaves = set(re.findall(r"(?im)^\.subckt\s+(\S+)", netlist.read_text()))
    parents = []
    for path in sorted((ROOT / "cells").glob("*.sp")):
        name = re.search(r"(?im)^\.subckt\s+(\S+)", path.read_text())
        if name and name[1] not in leaves:
            parents.append(path)
    return parents


def run_ngspice(deck_text, name, folder, results):
    """Run one deck; fail on any error or on a result file that is missing."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    for result in results:
        (folder / result).unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True)
    log.write_text(done.stdout)
    bad = [line for line in done.stdout.splitlines()
           if re.search(r"^\s*(Error|ERROR|Fatal)\b|error:|simulation\(s\) aborted|Timestep too small|"
                        r"no such command|Unable to open", line)]
    if done.returncode != 0 or bad:
        raise SystemExit(f"lane: ngspice failed in {name} ({done.returncode}): {bad[:3]}; see {log}")
    for result in results:
        if not (folder / result).is_file() or (folder / result).stat().st_size == 0:
            raise SystemExit(f"lane: {name} wrote no {result}; see {log}")
    return done.stdout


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


def lane_deck(corner, bits, swing, vref_e, vref_o, delay, t_stop, standin, t_launch):
    lines = [f"* ALDEP lane at {corner.name}", f".include {corner.header}"]
    if standin:
        lines += [f".include {ROOT / 'benches' / 'standin.sp'}"]
    else:
        lines += [f".include {corner.netlist}"] + [f".include {path}" for path in cell_files(corner.netlist)]
    lines += [f".include {ROOT / 'benches' / 'channel.sp'}", ""]

    # supplies
    lines += ["Vdd vdd 0 {vdd}", "Vddq vddq 0 {vddq}", "Vterm vterm 0 {vddq}", ""]

    # bench clocks
    for name, freq in (("ck1g6", 1.6e9), ("ck3g2", 3.2e9), ("ck6g4", 6.4e9)):
        lines.append(source(name, name, stimulus.pwl_clock(freq, T0, t_stop, 0, "vdd", EDGE)))

    # serialiser inputs: d_k carries bit 8m + k of word m
    start = DATA_START["standin" if standin else "cells"]
    for k in range(8):
        lane_bits = bits[k::8]
        t0 = T0 + start[k] * WORD
        lines.append(source(f"d{k}", f"d{k}", stimulus.pwl_bits(lane_bits, WORD, t0, 0, "vdd", EDGE)))

    # device
    swing_pins = " ".join(tie(swing, 7, "c"))
    lines += ["", "xser d0 d1 d2 d3 d4 d5 d6 d7 ck1g6 ck3g2 ck6g4 ser_q ser_qb vdd 0 ser8",
              f"xdrv ser_q ser_qb vdd {swing_pins} dq_tx vdd vddq 0 drv", ""]

    # bus, aggressors and strobe
    lines += ["xbus dq_tx dq_rx ag1_tx ag1_rx ag2_tx ag2_rx vterm 0 bus",
              "xstb dqs_tx dqs_rx dqsb_tx dqsb_rx vterm 0 strobe_bus"]
    for name, shift in (("ag1", 40), ("ag2", 80)):
        aggressor = np.roll(bits, -shift)
        lines.append(source(name, f"{name}_tx", stimulus.pwl_current_bits(aggressor, UI, t_launch, I_LINE, EDGE), volts=False))
        lines.append(f"C{name} {name}_tx 0 {C_TX_BENCH:g}")
    strobe = np.arange(len(bits) + 8) % 2
    lines.append(source("dqs", "dqs_tx", stimulus.pwl_current_bits(strobe, UI, t_launch, I_LINE, EDGE), volts=False))
    lines.append(source("dqsb", "dqsb_tx", stimulus.pwl_current_bits(1 - strobe, UI, t_launch, I_LINE, EDGE), volts=False))
    lines += [f"Cdqs dqs_tx 0 {C_TX_BENCH:g}", f"Cdqsb dqsb_tx 0 {C_TX_BENCH:g}", ""]

    # controller
    delay_pins = " ".join(tie(delay, 7, "c"))
    vref_pins = " ".join(tie(vref_e, 6, "e") + tie(vref_o, 6, "o"))
    dly_params = f" td={20e-12 + delay * 1e-12:g}" if standin else ""
    lines += ["xsrx dqs_rx dqsb_rx sclk sclkb vdd 0 strobe_rx",
              f"xdly sclk sclkb {delay_pins} ld ie io vdd 0 strobe_dly{dly_params}",
              "xdist ie io clk_e clk_o vdd 0 clk_dist",
              f"Cbyte_e clk_e 0 {OTHER_LANES_CLOCK_FF * 1e-15:g}",
              f"Cbyte_o clk_o 0 {OTHER_LANES_CLOCK_FF * 1e-15:g}",
              f"xvref {vref_pins} vref_e vref_o vddq vdd 0 vref_dac",
              "xse dq_rx vref_e clk_e se seb vdd 0 slicer",
              "xso dq_rx vref_o clk_o so sob vdd 0 slicer",
              "xdes se so clk_e clk_o q0 q1 q2 q3 q4 q5 q6 q7 rck vdd 0 des"]
    lines += [f"Cq{k} q{k} 0 1f" for k in range(8)] + ["Crck rck 0 2f"]
    lines.append(source("ld", "ld", f"0 0 {T0:g} 0 {T0 + 20e-12:g} {{vdd}}"))

    vectors = ["v(dq_tx)", "v(dq_rx)", "v(clk_e)", "v(clk_o)", "v(rck)"] + [f"v(q{k})" for k in range(8)]
    vectors += ["i(vdd)", "i(vddq)", f"v({TERMINATION_NODE})"]
    lines += ["", f".tran {STEP:g} {t_stop:g} 0 {STEP:g}", ".control", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=10", "run", f"wrdata lane.dat {' '.join(vectors)}", ".endc", ".end", ""]
    return "\n".join(lines)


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


# -----------------------------------------------------------------------------
# main
# -----------------------------------------------------------------------------
def main():
    options = parse()
    corner = Corner()
    folder = corner.folder
    bits = prbs.prbs7(8 * WORDS)
    t_stop = T0 + (WORDS + 1) * WORD
    t_launch = T0 + (15e-12 if options.standin else 0.0)

    swing = 64
    delay = 64
    vref = codes.vref_code(0.82 * corner.vddq, corner.vddq)[0]

    # first pass: eye at the slicer input, then codes
    deck = lane_deck(corner, bits, swing, vref, vref, delay, t_stop, options.standin, t_launch)
    run_ngspice(deck, "lane_first", folder, ["lane.dat"])
    t, columns = waveform.read_wrdata(folder / "lane.dat")
    first = eye.measure_eye(t, columns["v(dq_rx)"], bits, UI, T0, skip=SKIP_BITS, max_latency_ui=40)
    vref, clipped = codes.vref_code(first.centre, corner.vddq)
    centre = T0 + first.latency_ui * UI + first.phase
    edges = sampling_edges(t, columns, corner.vdd, T0 + SKIP_BITS * UI)
    shift = codes.sampling_shift(edges, UI, centre)
    print(f"first pass: eye {first.height * 1e3:.1f} mV, centre {first.centre * 1e3:.1f} mV, "
          f"shift {shift * 1e12:.1f} ps, vref code {vref}{' (clipped)' if clipped else ''}")
    if options.standin:
        delay = int(np.clip(delay + round(shift / 1e-12), 0, 127))
    else:
        raise SystemExit("lane: delay search on the strobe cells is not written yet")

    # final pass
    deck = lane_deck(corner, bits, swing, vref, vref, delay, t_stop, options.standin, t_launch)
    run_ngspice(deck, "lane", folder, ["lane.dat"])
    t, columns = waveform.read_wrdata(folder / "lane.dat")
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
