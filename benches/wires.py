#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# wires.py            Doubled wire loads on the slicers and emphasis legs
# -----------------------------------------------------------------------------
# decks   writes build/wires/des.sp and build/wires/slicer_tcq.sp, copies of
#         the deck benches with wire=2 on every slicer instance, for the
#         doubled-wire benches of studies/aldep_wires.toml.
# table   writes doc/wires.rst, the datasheet's doubled-wire table, from the
#         bench logs of a sign-off run of the design (1x) and of a
#         `signoff sim studies/aldep_wires.toml` run of the doubled benches (2x).
import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from aldep import spice  # noqa: E402

DECKS = {"des": "benches/des.sp", "slicer_tcq": "benches/slicer_tcq.sp"}
OUT = Path("build/wires")
SLICERS_PER_DECK = 2
WIRE = 2


class WireError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# decks
# -----------------------------------------------------------------------------
def doubled_deck(text, wire=WIRE):
    """The deck with wire=<wire> on each slicer instance; exactly
    SLICERS_PER_DECK instances, none of which sets wire already."""
    lines, found = [], 0
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if words and words[0][0] in "Xx" and [word for word in words if "=" not in word][-1] == "slicer":
            if any(word.startswith("wire=") for word in words):
                raise WireError(f"a slicer instance already sets its wire: {line}")
            code, mark, remark = line.partition("$")
            line = f"{code.rstrip()} wire={wire:g}" + (f"  {mark}{remark}" if mark else "")
            found += 1
        lines.append(line)
    if found != SLICERS_PER_DECK:
        raise WireError(f"{found} slicer instances in the deck, not {SLICERS_PER_DECK}")
    return "\n".join(lines) + "\n"


def write_decks(root=ROOT):
    (root / OUT).mkdir(parents=True, exist_ok=True)
    for name, source in DECKS.items():
        text = doubled_deck((root / source).read_text())
        (root / OUT / f"{name}.sp").write_text(text)
        print(f"wrote {OUT / name}.sp from {source}")


# -----------------------------------------------------------------------------
# figures
# -----------------------------------------------------------------------------
# label, bench, figure, unit, corners, pick: "each" lists every value printed
# (the even slicer first), "max" and "min" give the worst for a row with a
# max or a min, "absmax" the largest magnitude.
FIGURES = [
    ("lane bit errors", "lane", "bit_errors", "", ("ss",), "max"),
    ("lane eye height", "lane", "eye_height_mv", "mV", ("ss",), "min"),
    ("lane eye width", "lane", "eye_width_ui", "UI", ("ss",), "min"),
    ("sample margin, even / odd slicer", "lane", "sample_margin_mv", "mV", ("tt", "ss", "ff"), "each"),
    ("sample offset, even / odd slicer", "lane", "sample_offset_ps", "ps", ("tt", "ss", "ff"), "each"),
    ("model agreement, eye height error", "lane", "eye_height_error_pct", "%", ("tt", "ss", "ff"), "max"),
    ("training locked", "lane", "training_locked", "", ("tt", "ss", "ff"), "min"),
    ("emphasis gain", "emphasis", "gain_pct", "%", ("tt",), "min"),
    ("leg trip level, falling leg", "leg", "trip_dn_mv", "mV", ("tt", "ss", "ff"), "absmax"),
    ("leg trip level, rising leg", "leg", "trip_up_mv", "mV", ("tt", "ss", "ff"), "absmax"),
    ("leg switch-off, falling leg", "emphasis", "leg_off_dn_ps", "ps", ("tt", "ss", "ff"), "max"),
    ("leg switch-off, rising leg", "emphasis", "leg_off_up_ps", "ps", ("tt", "ss", "ff"), "max"),
    ("leg tap margin, falling leg", "emphasis", "tap_margin_dn_mv", "mV", ("tt", "ss", "ff"), "min"),
    ("leg tap margin, rising leg", "emphasis", "tap_margin_up_mv", "mV", ("tt", "ss", "ff"), "min"),
    ("leg partial trips", "emphasis", "partial_trips", "", ("tt", "ss", "ff"), "max"),
    ("leg static current", "emphasis", "leg_static_ua", "uA", ("tt", "ss", "ff"), "max"),
    ("slicer clock to output", "slicer_tcq", "tcq_ps", "ps", ("tt", "ss", "ff"), "max"),
    ("slicer kickback at the pad", "slicer_tcq", "kick_in_mv", "mV", ("tt", "ss", "ff"), "max"),
    ("slicer kickback at vref", "slicer_tcq", "kick_ref_mv", "mV", ("tt", "ss", "ff"), "max"),
    ("deserialiser stage margin", "des", "margin_min_ps", "ps", ("tt", "ss", "ff"), "min"),
    ("deserialiser bit errors", "des", "bit_errors_des", "", ("tt", "ss", "ff"), "max"),
    ("slicer residual offset", "slicer", "residual_offset_mv", "mV", ("tt", "ss", "ff"), "absmax"),
]


def printed_values(text, name):
    """Every value printed as 'name = number' in a bench log, in order."""
    values = []
    for line in text.splitlines():
        match = re.match(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", line, re.IGNORECASE)
        if match:
            if not re.fullmatch(spice.NUMBER, match.group(1)):
                raise WireError(f"{name} is printed as {match.group(1)!r}, not a number")
            value = float(match.group(1))
            if not math.isfinite(value):
                raise WireError(f"{name} is not finite")
            values.append(value)
    return values


def bench_log(spec, bench, corner):
    """The log of one bench run at one corner under a signoff spec folder."""
    folder = Path(spec) / bench / corner
    for name in ("command.log", "run.log"):
        if (folder / name).is_file():
            return (folder / name).read_text(errors="replace")
    raise WireError(f"no run log in {folder}")


def pick(values, how):
    if not values:
        raise WireError("no value printed")
    if how == "each":
        return values
    if how == "max":
        return [max(values)]
    if how == "min":
        return [min(values)]
    if how == "absmax":
        return [max(values, key=abs)]
    raise WireError(f"unknown pick {how}")


def figure(spec, bench, name, corner, how):
    values = printed_values(bench_log(spec, bench, corner), name)
    if not values:
        raise WireError(f"{bench} printed no {name} at {corner} in {spec}")
    return pick(values, how)


def compare(base, doubled, suffix="_wire2"):
    """Rows (label, corner, unit, 1x values, 2x values) of the table."""
    rows = []
    for label, bench, name, unit, corners, how in FIGURES:
        for corner in corners:
            one = figure(base, bench, name, corner, how)
            two = figure(doubled, bench + suffix, name, corner, how)
            if len(one) != len(two):
                raise WireError(f"{bench}.{name} at {corner}: {len(one)} values at 1x, {len(two)} at 2x")
            rows.append((label, corner, unit, one, two))
    return rows


def number(value):
    return f"{value:.4g}" if value != int(value) or abs(value) >= 1e4 else f"{int(value)}"


def rst_table(rows):
    head = ("figure", "corner", "unit", "1x", "2x", "change")
    cells = [head]
    for label, corner, unit, one, two in rows:
        change = " / ".join(f"{b - a:+.3g}" for a, b in zip(one, two))
        cells.append((label, corner, unit or "-", " / ".join(number(v) for v in one),
                      " / ".join(number(v) for v in two), change))
    widths = [max(len(row[k]) for row in cells) for k in range(len(head))]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(h.ljust(w) for h, w in zip(head, widths)).rstrip(), rule]
    text += ["  ".join(c.ljust(w) for c, w in zip(row, widths)).rstrip() for row in cells[1:]]
    return "\n".join(text + [rule])


def write_table(base, doubled, base_run, doubled_run, out):
    rows = compare(base, doubled)
    text = [
        ".. Generated by benches/wires.py table from the bench logs of two runs;",
        "   edit the generator, not this file.",
        "",
        "The table gives each figure of the doubled-wire study with the wire",
        "loads of the slicers and both emphasis legs at 1x (the design) and at",
        "2x, each at the corners where its row is judged. Both columns come from",
        "schematic simulations with estimated wire loads; the model agreement",
        "compares the lane model, characterised from its own block runs at the",
        "same wire loads, with the transistor lane. A pair of values separated",
        "by a slash is the even and then the odd slicer; a single value is the",
        "worst that the bench printed.",
        "",
        f"- 1x: {base_run}",
        f"- 2x: {doubled_run}",
        "",
        rst_table(rows),
        "",
    ]
    Path(out).write_text("\n".join(text))
    print(f"wrote {out}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="doubled-wire study: decks and table")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("decks")
    table = commands.add_parser("table")
    table.add_argument("--base", required=True, help="spec folder of the design's sign-off run")
    table.add_argument("--base-run", required=True, help="name of that run, for the table")
    table.add_argument("--doubled", required=True, help="spec folder of the doubled benches' run")
    table.add_argument("--doubled-run", required=True, help="name of that run, for the table")
    table.add_argument("--out", default=str(ROOT / "doc" / "wires.rst"))
    options = parser.parse_args(argv)
    try:
        if options.command == "decks":
            write_decks()
        else:
            write_table(options.base, options.doubled, options.base_run, options.doubled_run, options.out)
    except (WireError, OSError) as error:
        print(f"wires.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
