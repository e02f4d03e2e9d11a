import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_every_patch_is_a_listed_fault_or_applied_by_a_test():
    listed = {fault["patch"] for path in sorted((ROOT / "signoff").glob("*.toml"))
              for fault in tomllib.loads(path.read_text()).get("fault", []) if "patch" in fault}
    tests = "".join(path.read_text() for path in sorted((ROOT / "tests").glob("test_*.py")) if path.name != "test_faults.py")
    listed |= {f"tests/faults/{name}" for name in re.findall(r"\b(\w+\.patch)\b", tests)}
    listed = sorted(listed)
    assert listed == [path.relative_to(ROOT).as_posix() for path in PATCHES]


@pytest.mark.parametrize("path", PATCHES, ids=lambda path: path.stem)
def test_patch_says_it_is_a_test_bug_and_applies_cleanly(path):
    assert path.read_text().startswith("# deliberate test bug:")
    assert shutil.which("patch"), "patch is not installed"
    done = subprocess.run(["patch", "-p1", "--dry-run", "-F0", "-i", str(path)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0 and "offset" not in done.stdout, done.stdout + done.stderr
