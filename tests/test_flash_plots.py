import importlib.util
from pathlib import Path

import pytest

from test_flash_adc import LSB, shifted, sweep

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("flash_plots", ROOT / "tools" / "flash_plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def run_folder(tmp_path, samples):
    for name, thresholds in samples.items():
        folder = tmp_path / "spec" / "thresholds" / name
        folder.mkdir(parents=True)
        (folder / "thresholds.txt").write_text(sweep(thresholds))
    return tmp_path


def test_every_sample_gives_its_dnl_and_inl_in_order(tmp_path):
    run = run_folder(tmp_path, {"tt_sample_2": shifted({4: 0.2}), "tt_sample_10": shifted({}),
                                "ss_hot_sample_1": shifted({1: 0.4})})
    found = plots.samples(run)
    assert len(found) == 2
    dnl, inl = found[0]
    assert dnl[3] == pytest.approx(-0.2, abs=1e-3) and dnl[2] == pytest.approx(0.2, abs=1e-3)
    assert inl[3] == pytest.approx(0.2, abs=1e-3)
    assert max(abs(value) for value in found[1][0] + found[1][1]) < 1e-3


def test_the_transfer_curve_counts_the_outputs_above_half_the_supply(tmp_path):
    run = run_folder(tmp_path, {"tt": shifted({})})
    inputs, codes = plots.transfer(run)
    assert codes[0] == 0 and codes[-1] == 15
    middle = min(range(len(inputs)), key=lambda index: abs(inputs[index] - (0.30 + 8.5 * LSB)))
    assert codes[middle] == 8


def test_a_missing_run_sample_or_column_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no thresholds runs"):
        plots.samples(tmp_path)
    run = run_folder(tmp_path, {"ss_hot_sample_1": shifted({})})
    with pytest.raises(plots.PlotError, match="no samples at tt"):
        plots.samples(run)
    with pytest.raises(plots.PlotError, match="no such file"):
        plots.transfer(run)
    folder = tmp_path / "spec" / "thresholds" / "tt_sample_1"
    folder.mkdir()
    (folder / "thresholds.txt").write_text(sweep(shifted({}), drop="v(d7)"))
    with pytest.raises(plots.flash_figures.FigureError, match="no column v\\(d7\\)"):
        plots.samples(run)


def record(sigma_mv=1.0, sigma_r=0.0):
    return {"corners": {"tt": {"sigma_mv": sigma_mv}}, "design": {"ladder": {"sigma_r": sigma_r}}}


@pytest.mark.parametrize("shift_mv, passes", [(1.0, True), (1.29, True), (1.31, False), (0.69, False)])
def test_the_sigma_ratio_against_its_limits(tmp_path, shift_mv, passes):
    shift = shift_mv * 1e-3 / LSB
    run = run_folder(tmp_path, {"tt": shifted({}), "tt_sample_1": shifted({k: shift for k in range(1, 16)}),
                                "tt_sample_2": shifted({k: -shift for k in range(1, 16)})})
    (tmp_path / "sizing.json").write_text(__import__("json").dumps(record()))
    ratio, count = plots.sigma_ratio(run, record())
    assert count == 2 and ratio == pytest.approx(shift_mv, abs=2e-3)
    status = plots.main(["--run", str(run), "--out", str(tmp_path), "--sizing", str(tmp_path / "sizing.json")])
    assert status == (0 if passes else 1)


def test_the_sigma_ratio_needs_the_sizings_figures(tmp_path):
    run = run_folder(tmp_path, {"tt": shifted({}), "tt_sample_1": shifted({})})
    with pytest.raises(plots.PlotError, match="no threshold sigma"):
        plots.sigma_ratio(run, {"corners": {}})
