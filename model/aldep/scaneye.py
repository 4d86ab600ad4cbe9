# ---------------------------------------------------------------------------
# scaneye.py         Eye openings of a logic vref against delay scan
# ---------------------------------------------------------------------------
import json
from dataclasses import dataclass
from pathlib import Path

import numpy as np

SLICERS = 16
KEYS    = ("corner", "window", "trained", "delays", "vrefs", "vref_mv", "delay_ps", "counts", "words")


class ScanError(ValueError):
    pass


@dataclass
class Opening:
    """A slicer's error-free intervals through its trained point.

    Each interval runs over the scanned codes with no error that join the
    trained code; height and width are in codes and in mV and ps between
    the interval's end codes, zero where the trained point itself fails.
    An interval that reaches the end of the scanned codes is clipped there,
    so its figure is a lower bound.
    """
    slicer: int
    vref: int
    delay: int
    vref_lo: int
    vref_hi: int
    delay_lo: int
    delay_hi: int
    height_mv: float
    width_ps: float
    below_mv: float = 0.0
    above_mv: float = 0.0
    vref_clipped: bool = False
    delay_clipped: bool = False

    @property
    def height_codes(self):
        return self.vref_hi - self.vref_lo

    @property
    def width_codes(self):
        return self.delay_hi - self.delay_lo


def load(path):
    """Scan record of the logic's full-scan run, checked for shape."""
    path = Path(path)
    if not path.is_file():
        raise ScanError(f"no scan record {path}")
    try:
        scan = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ScanError(f"{path} is not a scan record ({error})") from error
    return check(scan, str(path))


def check(scan, where="the scan"):
    if not isinstance(scan, dict) or any(key not in scan for key in KEYS):
        raise ScanError(f"{where} lacks one of {', '.join(KEYS)}")
    counts = np.asarray(scan["counts"])
    words = np.asarray(scan["words"])
    delays, vrefs = scan["delays"], scan["vrefs"]
    shape = (SLICERS, len(vrefs), len(delays))
    if counts.shape != shape or words.shape != shape[1:] or counts.dtype.kind not in "iu":
        raise ScanError(f"{where}: counts {counts.shape} and words {words.shape} against {shape} points")
    if (counts < 0).any() or (words <= 0).any():
        raise ScanError(f"{where}: a negative count or a point with no word")
    if list(delays) != sorted(set(delays)) or list(vrefs) != sorted(set(vrefs)):
        raise ScanError(f"{where}: the scanned codes are not rising")
    if len(scan["vref_mv"]) != 64 or len(scan["delay_ps"]) != 128:
        raise ScanError(f"{where}: the code tables need 64 vref and 128 delay entries")
    trained = scan["trained"]
    if len(trained.get("vref", ())) != SLICERS or trained.get("delay") not in delays:
        raise ScanError(f"{where}: the trained delay is not scanned, or not every slicer has a trained vref")
    if any(code not in vrefs for code in trained["vref"]):
        raise ScanError(f"{where}: a trained vref code is not scanned")
    return scan


def clean_run(flags, at):
    """First and last index of the run of True through index at, or None."""
    if not flags[at]:
        return None
    low = at
    while low > 0 and flags[low - 1]:
        low -= 1
    high = at
    while high < len(flags) - 1 and flags[high + 1]:
        high += 1
    return low, high


def opening(scan, slicer):
    """Opening of one slicer at its trained point."""
    counts = np.asarray(scan["counts"])[slicer]
    delays, vrefs = list(scan["delays"]), list(scan["vrefs"])
    delay, vref = scan["trained"]["delay"], scan["trained"]["vref"][slicer]
    column, row = delays.index(delay), vrefs.index(vref)
    vertical = clean_run(counts[:, column] == 0, row)
    horizontal = clean_run(counts[row, :] == 0, column)
    if vertical is None:
        return Opening(slicer, vref, delay, vref, vref, delay, delay, 0.0, 0.0)
    vref_lo, vref_hi = vrefs[vertical[0]], vrefs[vertical[1]]
    delay_lo, delay_hi = delays[horizontal[0]], delays[horizontal[1]]
    mv = scan["vref_mv"]
    return Opening(slicer, vref, delay, vref_lo, vref_hi, delay_lo, delay_hi,
                   float(mv[vref_hi] - mv[vref_lo]),
                   float(scan["delay_ps"][delay_hi] - scan["delay_ps"][delay_lo]),
                   below_mv=float(mv[vref] - mv[vref_lo]), above_mv=float(mv[vref_hi] - mv[vref]),
                   vref_clipped=vref_lo == vrefs[0] or vref_hi == vrefs[-1],
                   delay_clipped=delay_lo == delays[0] or delay_hi == delays[-1])


def openings(scan):
    return [opening(scan, slicer) for slicer in range(SLICERS)]


def worst(found):
    """The opening with the least height, then the least width."""
    if not found:
        raise ScanError("no opening to choose from")
    return min(found, key=lambda item: (item.height_mv, item.width_ps, item.slicer))
