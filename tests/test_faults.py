# -----------------------------------------------------------------------------
# test_faults.py      Every planted fault's patch applies to the tree
# -----------------------------------------------------------------------------
# A patch whose context has moved fails in the sign-off's fault phase, after
# the whole main phase; applying each one to a copy of its files finds that
# in the unit tests.
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULTS = tomllib.loads((ROOT / "signoff" / "aldep.toml").read_text()).get("fault", [])


def patched_files(text):
    return [line[len("+++ b/"):].split()[0] for line in text.splitlines() if line.startswith("+++ b/")]


def test_every_fault_has_a_patch():
    assert len(FAULTS) >= 3
    for fault in FAULTS:
        path = ROOT / fault["patch"]
        assert path.is_file(), fault["name"]
        text = path.read_text()
        assert text.lower().startswith("deliberate test bug"), fault["name"]
        assert patched_files(text), fault["name"]


@pytest.mark.parametrize("fault", FAULTS, ids=[fault["name"] for fault in FAULTS])
def test_fault_patch_applies_to_the_tree(fault, tmp_path):
    assert shutil.which("patch"), "the patch tool is missing"
    text = (ROOT / fault["patch"]).read_text()
    for name in patched_files(text):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    result = subprocess.run(["patch", "-p1", "--dry-run", "--batch", "-i", str(ROOT / fault["patch"])],
                            cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_a_moved_context_is_found(tmp_path):
    fault = next(fault for fault in FAULTS if fault["name"] == "drv_leg_taps_swapped")
    text = (ROOT / fault["patch"]).read_text()
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "drv.sp").write_text((ROOT / "cells" / "drv.sp").read_text().replace("emph_leg_dn", "leg_dn"))
    result = subprocess.run(["patch", "-p1", "--dry-run", "--batch"], input=text, cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode != 0
