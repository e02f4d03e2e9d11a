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


def figures(residual=0.1, code=-3, untrimmed=0.7, step_max=0.2, step_min=0.15):
    return (f"residual_mv = {residual}\ncode = {code}\nuntrimmed_mv = {untrimmed}\nstep_max_mv = {step_max}\n"
            f"step_min_mv = {step_min}\n")


def test_the_samples_are_read_by_corner(tmp_path):
    sample(tmp_path, "tt", 1, figures())
    sample(tmp_path, "ss_hot", 2, figures(residual=-0.31, untrimmed=-1.2, code=5))
    found = study.calibration_samples(tmp_path)
    assert found["tt"] == [{"untrimmed_mv": 0.7, "residual_mv": 0.1, "code": -3, "step_max_mv": 0.2, "step_min_mv": 0.15}]
    assert [row["residual_mv"] for row in found["ss_hot"]] == [-0.31]


@pytest.mark.parametrize("text, words", [
    ("residual_mv = 0.1\ncode = 1\nstep_max_mv = 0.2\nstep_min_mv = 0.1\n", "no untrimmed_mv"),
    (figures().replace("untrimmed_mv = ", "untrimmed_mv "), "unparsed line"),
    (figures(residual="x"), "is not a number"),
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


def crossing_samples(**changed):
    rows = {name: [{"untrimmed_mv": 0.5, "residual_mv": 0.1, "code": 2, "step_max_mv": 0.25, "step_min_mv": 0.15}
                   for _ in range(study.CROSSING_SAMPLES)] for name in study.CROSSINGS}
    for name, (index, key, value) in changed.items():
        rows[name][index][key] = value
    return rows


def test_the_crossing_table_picks_the_extremes_in_both_orders():
    for first, last in ((0.31, -0.2), (-0.2, 0.31)):
        rows = crossing_samples(ss_cold=(0, "residual_mv", first), sf_hot=(0, "step_min_mv", 0.09))
        rows["ss_cold"][-1]["residual_mv"] = last
        rows["ss_cold"][-1]["step_max_mv"] = 0.33
        table = study.crossing_table(rows)
        assert "| ss_cold | ss, -40 C, 1.8 V | -0.200 to +0.310 | 0.330 | 0.150 | +2 to +2 |" in table
        assert "| sf_hot | sf, 125 C, 1.8 V | +0.100 to +0.100 | 0.250 | 0.090 |" in table
    assert "| ff_hot_1v71 | ff, 125 C, 1.71 V |" in table
