import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_every_patch_is_a_listed_fault():
    listed = sorted(fault["patch"] for name in ("ota5t.toml", "slope_comparator.toml")
                    for fault in tomllib.loads((ROOT / "signoff" / name).read_text())["fault"] if "patch" in fault)
    assert listed == [path.relative_to(ROOT).as_posix() for path in PATCHES]


@pytest.mark.parametrize("path", PATCHES, ids=lambda path: path.stem)
def test_patch_says_it_is_a_test_bug_and_applies_cleanly(path):
    assert path.read_text().startswith("# deliberate test bug:")
    assert shutil.which("patch"), "patch is not installed"
    done = subprocess.run(["patch", "-p1", "--dry-run", "-F0", "-i", str(path)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0 and "offset" not in done.stdout, done.stdout + done.stderr
