import json
import math
import os
import shutil
from pathlib import Path

import pytest

from aal import verify
from aal.cli import main

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "ota5t.limits.toml"
FIRST_CUT = ROOT / "specs" / "ota5t_first_cut.toml"


def prediction(gain=46.0, ugf=11.0, sigma=0.5, corners=("tt", "ss_hot")):
    figures = {"ac.gain_db": gain, "ac.ugf_mhz": ugf, "offset.sigma_mv": sigma, "offset.mean_mv": 0.8}
    return {"corners": {name: {"figures": dict(figures)} for name in corners}}


def simulated(gain=46.0, ugf=11.0, sigma=0.5, corners=("tt",)):
    return {name: {"gain_db": gain, "ugf_mhz": ugf, "sigma_mv": sigma} for name in corners}


def within(rows, figure):
    return next(row[6] for row in rows if row[0].startswith(figure))


@pytest.mark.parametrize("predicted, value, inside", [(48.01, 46.0, False), (47.99, 46.0, True), (43.99, 46.0, False),
                                                      (44.01, 46.0, True)])
def test_gain_just_past_and_just_inside_two_db(predicted, value, inside):
    assert within(verify.compare(prediction(gain=predicted), simulated(gain=value)), "gain") is inside


@pytest.mark.parametrize("predicted, inside", [(12.01, False), (11.99, True), (7.99, False), (8.01, True)])
def test_ugf_just_past_and_just_inside_twenty_percent(predicted, inside):
    assert within(verify.compare(prediction(ugf=predicted), simulated(ugf=10.0)), "ugf") is inside


@pytest.mark.parametrize("predicted, inside", [(1.301, False), (1.299, True), (0.699, False), (0.701, True)])
def test_sigma_just_past_and_just_inside_thirty_percent(predicted, inside):
    assert within(verify.compare(prediction(sigma=predicted), simulated(sigma=1.0)), "offset") is inside


def test_the_worst_corner_is_the_same_in_either_order():
    first = verify.compare(prediction(gain=47.5), simulated(gain=46.0, corners=("tt",)))
    second = verify.compare(prediction(gain=47.5), {"ss_hot": {"gain_db": 46.5, "ugf_mhz": 11.0, "sigma_mv": 0.5}})
    rows = first + second
    assert verify.worst(rows)[:2] == ("gain (dB)", "tt")
    assert verify.worst(list(reversed(rows)))[:2] == ("gain (dB)", "tt")


def test_an_unknown_corner_names_the_defined_ones():
    with pytest.raises(verify.VerifyError, match=r"defines no corner 'nokit_hot' \(it defines tt, ss_hot, ff_cold\)"):
        verify.chosen_corners(LIMITS, "tt,nokit_hot")


def test_too_few_samples_are_refused(tmp_path, capsys):
    assert main(["verify", "ota5t", "--corners", "tt", "--mc", "2", "--seed", "11", "--folder", str(tmp_path)]) == 2
    assert "--mc 2: at least 3 samples are needed for a sigma" in capsys.readouterr().err


def test_a_missing_or_garbled_prediction_fails(tmp_path, capsys):
    arguments = ["verify", "ota5t", "--corners", "tt", "--mc", "3", "--seed", "11", "--folder", str(tmp_path)]
    assert main(arguments) == 2
    assert "prediction.json: no such file" in capsys.readouterr().err
    (tmp_path / "prediction.json").write_text('{"corners": {"tt": {"figures": {"ac.gain_db": "high"}}}}')
    assert main(arguments) == 2
    assert "prediction.json: not a prediction of aal size" in capsys.readouterr().err


def test_an_unparsed_figure_fails():
    with pytest.raises(verify.VerifyError, match="printed no ugf_mhz"):
        verify.figures_of("gain_db = 4.6e+01\nugf = 1.1e7\n", ("gain_db", "ugf_mhz"), "deck")
    with pytest.raises(verify.VerifyError, match="is not a number"):
        verify.figures_of("gain_db = nonsense\n", ("gain_db",), "deck")
    assert verify.figures_of("gain_db = 4.6e+01\n", ("gain_db",), "deck") == {"gain_db": 46.0}


def test_a_failed_ngspice_run_fails(tmp_path):
    deck = "* broken\nx1 a b nokit_subcircuit\n.control\nop\n.endc\n.end\n"
    with pytest.raises(verify.VerifyError):
        verify.run_jobs([(tmp_path / "run", deck, ("gain_db",))], 1)


def test_seeds_differ_by_corner_and_sample():
    seeds = {verify.seed(11, corner, sample) for corner in range(3) for sample in range(40)}
    assert len(seeds) == 120 and verify.seed(11, 0, 0) == 11 and verify.seed(11, 1, 0) == 1011


@pytest.fixture(scope="module")
def small_stage(tmp_path_factory):
    """A stage with an eight-finger pair, written from a sizes file, beside a prediction of round numbers."""
    folder = tmp_path_factory.mktemp("small")
    sizes = folder / "sizes.toml"
    sizes.write_text(FIRST_CUT.read_text().replace("fingers = 204", "fingers = 8"))
    assert main(["size", "ota5t", "--sizes", str(sizes), "--out", str(folder / "ota5t")]) == 0
    figures = {"ac.gain_db": 40.0, "ac.ugf_mhz": 5.0, "offset.sigma_mv": 3.0, "offset.mean_mv": 0.0}
    point = {"nodes": {"tail": 1.4, "mir": 0.73, "out": 0.55},
             "devices": {name: {"gm": 1e-4, "vgs": 0.8, "vds": 0.8} for name in verify.OP_DEVICES}}
    record = {"corners": {"tt": {"figures": figures} | point}}
    (folder / "ota5t" / "prediction.json").write_text(json.dumps(record))
    return folder / "ota5t"


RECORDED = ROOT / "tests" / "cases" / "verify_small_stage_report.md"
RECORD_NOTE = ("<!-- recorded by tests/test_verify.py (RECORD_VERIFY=1 pytest -k forty_samples): the report of aal verify "
               "ota5t --corners tt --mc 40 --seed 11 on the eight-finger stage, its folder written as FOLDER -->\n")


def test_forty_samples_with_one_seed_give_the_recorded_report(small_stage, capsys):
    arguments = ["verify", "ota5t", "--corners", "tt", "--mc", "40", "--seed", "11", "--folder", str(small_stage)]
    main(arguments)
    report = (small_stage / "verify" / "report.md").read_text().replace(str(small_stage), "FOLDER")
    if os.environ.get("RECORD_VERIFY") == "1":
        RECORDED.write_text(RECORD_NOTE + report)
    assert RECORDED.read_text() == RECORD_NOTE + report
    assert "seed 11" in report and "| tt | 0.000 |" in report and "11 to 50 |" in report
    assert "Worst against its tolerance: " in report
    printed = capsys.readouterr().out
    assert printed.count("verify: FAIL") + printed.count("verify: PASS") == 1


def test_a_miss_prints_one_line_naming_figure_corner_and_values(small_stage, capsys):
    record = json.loads((small_stage / "prediction.json").read_text())
    record["corners"]["tt"]["figures"]["ac.gain_db"] = 90.0
    broken = small_stage.parent / "broken"
    shutil.copytree(small_stage, broken, dirs_exist_ok=True)
    (broken / "prediction.json").write_text(json.dumps(record))
    assert main(["verify", "ota5t", "--corners", "tt", "--mc", "3", "--seed", "11", "--folder", str(broken), "--jobs", "2"]) == 1
    lines = [line for line in capsys.readouterr().out.splitlines() if line.startswith("verify: miss: gain")]
    assert len(lines) == 1 and lines[0].startswith("verify: miss: gain at tt: predicted 90, simulated ")
    assert math.isfinite(float(lines[0].split("simulated ")[1].split(",")[0]))
