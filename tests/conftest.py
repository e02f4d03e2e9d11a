import shutil

import pytest

from aal.cli import main

REDUCED = ["characterize", "--device", "pfet_01v8", "--device", "nfet_01v8", "--L", "1,2,4", "--corners", "tt,ss,ff",
           "--temps", "-40,27,125", "--mismatch", "50", "--seed", "1", "--jobs", "2"]


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """A build folder with tables of the first cut's lengths and the tail's at the corners of both limits files."""
    build = tmp_path_factory.mktemp("build")
    assert main(REDUCED + ["--out", str(build / "tables")]) == 0
    shutil.rmtree(build / "tables" / "runs")
    return build
