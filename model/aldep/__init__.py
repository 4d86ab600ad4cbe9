# ---------------------------------------------------------------------------
# __init__.py        ALDEP model and measurement package
# ---------------------------------------------------------------------------

from . import align, energy, eye, prbs, stimulus, waveform

__all__ = ["align", "energy", "eye", "prbs", "stimulus", "waveform"]
