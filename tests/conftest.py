# ---------------------------------------------------------------------------
# conftest.py        Model package on the test import path
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

MODEL = Path(__file__).resolve().parent.parent / "model"
if str(MODEL) not in sys.path:
    sys.path.insert(0, str(MODEL))
