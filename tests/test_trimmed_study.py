import importlib.util
from pathlib import Path

import pytest

from aal import trim_figures

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("trimmed_study", ROOT / "tools" / "trimmed_study.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)


def sample(folder, corner, number, text):
    path = folder / "spec" / "calibration" / f"{corner}_sample_{number}"
    path.mkdir(parents=True)
    (path / "post.log").write_text(text)


def test_the_samples_are_read_by_corner(tmp_path):
    sample(tmp_path, "tt", 1, "residual_mv = 0.1\ncode = -3\nuntrimmed_mv = 0.7\nstep_max_mv = 0.2\n")
    sample(tmp_path, "ss_hot", 2, "residual_mv = -0.31\nuntrimmed_mv = -1.2\n")
    assert study.calibration_samples(tmp_path) == {"ss_hot": [(-1.2, -0.31)], "tt": [(0.7, 0.1)]}


@pytest.mark.parametrize("text, words", [
    ("residual_mv = 0.1\n", "no untrimmed_mv"),
    ("residual_mv = 0.1\nuntrimmed_mv 0.7\n", "unparsed line"),
    ("residual_mv = x\nuntrimmed_mv = 0.7\n", "is not a number"),
])
def test_a_missing_or_garbled_sample_fails(tmp_path, text, words):
    sample(tmp_path, "tt", 1, text)
    with pytest.raises(study.StudyError, match=words):
        study.calibration_samples(tmp_path)


def test_a_run_without_samples_fails(tmp_path):
    with pytest.raises(study.StudyError, match="no calibration runs"):
        study.calibration_samples(tmp_path)
    (tmp_path / "spec" / "calibration").mkdir(parents=True)
    with pytest.raises(study.StudyError, match="no sample folders"):
        study.calibration_samples(tmp_path)
    sample(tmp_path, "tt", 1, "")
    (tmp_path / "spec" / "calibration" / "tt_sample_1" / "post.log").unlink()
    with pytest.raises(study.StudyError, match="no such file"):
        study.calibration_samples(tmp_path)


def test_the_cost_table_has_every_code_and_fails_on_a_missing_figure():
    figures = {}
    for code in trim_figures.COST_CODES:
        name = trim_figures.code_name(code)
        figures |= {f"gain_{name}_db": 47.0, f"ugf_{name}_mhz": 11.5, f"pm_{name}_deg": 58.0, f"idd_{name}_ua": 21.5}
    table = study.cost_table({"tt": figures})
    assert len(table.splitlines()) == 2 + len(trim_figures.COST_CODES)
    assert "| tt | -31 | 47.00 | 11.50 | 58.00 | 21.50 |" in table
    del figures["pm_p16_deg"]
    with pytest.raises(study.StudyError, match="no pm_p16_deg"):
        study.cost_table({"tt": figures})
