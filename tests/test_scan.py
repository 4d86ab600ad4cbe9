# ---------------------------------------------------------------------------
# test_scan.py       Openings and worst slicer of a logic scan
# ---------------------------------------------------------------------------
import json

import numpy as np
import pytest

from aldep import scaneye


def box_scan(vref_box=(40, 52), delay_box=(30, 70), trained_vref=46, trained_delay=50):
    """Scan with errors everywhere except one rectangle, the same for every slicer."""
    delays = list(range(0, 128, 2))
    vrefs = list(range(64))
    counts = np.full((16, 64, 64), 7, dtype=int)
    rows = [k for k, v in enumerate(vrefs) if vref_box[0] <= v <= vref_box[1]]
    columns = [k for k, d in enumerate(delays) if delay_box[0] <= d <= delay_box[1]]
    counts[:, rows[0]:rows[-1] + 1, columns[0]:columns[-1] + 1] = 0
    return {
        "corner": "tt", "window": 100,
        "trained": {"delay": trained_delay, "vref": [trained_vref] * 16, "swing": 120},
        "delays": delays, "vrefs": vrefs,
        "vref_mv": [400.0 + 3.0 * code for code in range(64)],
        "delay_ps": [1.5 * code for code in range(128)],
        "words": np.full((64, 64), 100).tolist(),
        "counts": counts.tolist(),
    }


def test_opening_known_answer():
    found = scaneye.opening(scaneye.check(box_scan()), 3)
    assert (found.vref_lo, found.vref_hi) == (40, 52)
    assert (found.delay_lo, found.delay_hi) == (30, 70)
    assert found.height_codes == 12 and found.height_mv == pytest.approx(36.0)
    assert found.width_codes == 40 and found.width_ps == pytest.approx(60.0)
    assert found.below_mv == pytest.approx(18.0) and found.above_mv == pytest.approx(18.0)
    assert not found.vref_clipped and not found.delay_clipped


def test_margins_either_side_and_clipping():
    found = scaneye.opening(box_scan(vref_box=(40, 63), trained_vref=44, delay_box=(0, 70)), 2)
    assert found.below_mv == pytest.approx(12.0) and found.above_mv == pytest.approx(57.0)
    assert found.vref_clipped and found.delay_clipped


def test_axes_not_swapped():
    found = scaneye.opening(box_scan(vref_box=(44, 47), delay_box=(10, 90)), 0)
    assert found.height_codes == 3 and found.width_codes == 80


def test_failing_trained_point_is_closed():
    found = scaneye.opening(box_scan(trained_vref=60), 5)
    assert found.height_mv == 0.0 and found.width_ps == 0.0


def test_run_through_the_trained_point_only():
    scan = box_scan()
    counts = np.asarray(scan["counts"])
    counts[:, 10:20, :] = 0                  # a second clean band far below
    scan["counts"] = counts.tolist()
    found = scaneye.opening(scan, 0)
    assert (found.vref_lo, found.vref_hi) == (40, 52)


def test_worst_either_order():
    scan = box_scan()
    counts = np.asarray(scan["counts"])
    counts[7, 50:53, :] = 3                  # slicer 7 shut above code 49
    scan["counts"] = counts.tolist()
    found = scaneye.openings(scan)
    assert scaneye.worst(found).slicer == 7
    assert scaneye.worst(list(reversed(found))).slicer == 7
    assert scaneye.worst(found).height_codes == 9


def test_worst_breaks_ties_on_width():
    a = scaneye.Opening(1, 46, 50, 40, 52, 30, 70, 36.0, 60.0)
    b = scaneye.Opening(2, 46, 50, 40, 52, 40, 60, 36.0, 30.0)
    assert scaneye.worst([a, b]).slicer == 2
    assert scaneye.worst([b, a]).slicer == 2


def test_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(scaneye.ScanError):
        scaneye.load(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text("{ not json")
    with pytest.raises(scaneye.ScanError):
        scaneye.load(tmp_path / "bad.json")
    scan = box_scan()
    del scan["counts"]
    with pytest.raises(scaneye.ScanError):
        scaneye.check(scan)
    scan = box_scan()
    scan["counts"] = scan["counts"][:15]
    with pytest.raises(scaneye.ScanError):
        scaneye.check(scan)
    scan = box_scan(trained_delay=51)
    with pytest.raises(scaneye.ScanError):
        scaneye.check(scan)
    with pytest.raises(scaneye.ScanError):
        scaneye.worst([])


def test_record_round_trip(tmp_path):
    path = tmp_path / "scan.json"
    path.write_text(json.dumps(box_scan()))
    assert scaneye.load(path)["corner"] == "tt"
