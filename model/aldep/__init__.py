# ---------------------------------------------------------------------------
# __init__.py        ALDEP model and measurement package
# ---------------------------------------------------------------------------

from . import align, energy, eye, lanemodel, prbs, stateye, stimulus, waveform

__all__ = ["align", "energy", "eye", "lanemodel", "prbs", "stateye", "stimulus", "waveform"]
