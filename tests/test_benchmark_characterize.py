import importlib.util
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def benchmark():
    spec = importlib.util.spec_from_file_location("benchmark_characterize", ROOT / "tools" / "benchmark_characterize.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def tables(folder, id_scale=1.0, gm_scale=1.0, area=7.4e-16):
    folder.mkdir()
    np.savez_compressed(folder / "pfet_01v8_tt.npz", id=np.array([1e-6, -2e-4]) * id_scale,
                        gm=np.array([3e-5, np.nan]) * gm_scale)
    record = {"command": "aal characterize", "archive_sha256": "a" * 64, "polarity": -1, "figures": [],
              "junctions": {"pfet_01v8": {"tt": {"area_f_per_um2": [[area, 6.1e-16]]}}}}
    (folder / "pfet_01v8_tt.json").write_text(json.dumps(record))
    return folder


def test_equal_tables_differ_by_nothing(benchmark, tmp_path):
    found = benchmark.compare(tables(tmp_path / "out"), tables(tmp_path / "reference"))
    assert found == {"pfet_01v8_tt.json": (0.0, "", []), "pfet_01v8_tt.npz": (0.0, "", [])}


def test_largest_difference_is_named_in_either_order(benchmark, tmp_path):
    reference = tables(tmp_path / "reference")
    first = benchmark.compare(tables(tmp_path / "first", id_scale=1 + 1e-9, gm_scale=1 + 1e-6), reference)
    second = benchmark.compare(tables(tmp_path / "second", id_scale=1 + 1e-6, gm_scale=1 + 1e-9), reference)
    assert first["pfet_01v8_tt.npz"][:2] == (pytest.approx(1e-6, rel=1e-3), "gm")
    assert second["pfet_01v8_tt.npz"][:2] == (pytest.approx(1e-6, rel=1e-3), "id")


def test_json_numbers_and_text_are_compared(benchmark, tmp_path):
    out = tables(tmp_path / "out", area=7.4e-16 * (1 + 2e-7))
    record = json.loads((out / "pfet_01v8_tt.json").read_text())
    (out / "pfet_01v8_tt.json").write_text(json.dumps({**record, "archive_sha256": "b" * 64}))
    found = benchmark.compare(out, tables(tmp_path / "reference"))["pfet_01v8_tt.json"]
    assert found.relative == pytest.approx(2e-7, rel=1e-6)
    assert found.where == "junctions.pfet_01v8.tt.area_f_per_um2[0][0]" and found.texts == ["archive_sha256"]


def test_nan_on_one_side_only_is_an_infinite_difference(benchmark):
    assert benchmark.relative([1.0, math.nan], [1.0, 2.0]) == math.inf
    assert benchmark.relative([0.0, math.nan], [0.0, math.nan]) == 0.0


@pytest.mark.parametrize("garble, cause", [
    (lambda out: (out / "pfet_01v8_tt.npz").unlink(), "pfet_01v8_tt.npz: no such file"),
    (lambda out: (out / "pfet_01v8_tt.npz").write_bytes(b"PK\x03\x04garbled"), "pfet_01v8_tt.npz: not a table file"),
    (lambda out: (out / "pfet_01v8_tt.json").write_text("{not json"), "pfet_01v8_tt.json: not a table file"),
    (lambda out: (out / "pfet_01v8_tt.json").write_text("{}"), "pfet_01v8_tt.json: the keys differ"),
    (lambda out: (out / "pfet_01v8_tt.json").write_text(
        (out / "pfet_01v8_tt.json").read_text().replace('"polarity": -1', '"polarity": "-1"')), "polarity: '-1' against -1"),
    (lambda out: np.savez_compressed(out / "pfet_01v8_tt.npz", id=np.zeros(2)), "the arrays differ in name"),
    (lambda out: np.savez_compressed(out / "pfet_01v8_tt.npz", id=np.zeros(3), gm=np.zeros(2)),
     r"shape \(3,\) against \(2,\)"),
    (lambda out: (out / "nfet_01v8_tt.json").write_text("{}"), "nfet_01v8_tt.json has no reference"),
])
def test_missing_or_garbled_table_fails(benchmark, tmp_path, garble, cause):
    out = tables(tmp_path / "out")
    garble(out)
    with pytest.raises(benchmark.CompareError, match=cause):
        benchmark.compare(out, tables(tmp_path / "reference"))


def test_empty_or_missing_reference_fails(benchmark, tmp_path):
    with pytest.raises(benchmark.CompareError, match="reference: no such folder"):
        benchmark.compare(tables(tmp_path / "out"), tmp_path / "reference")
    (tmp_path / "reference").mkdir()
    with pytest.raises(benchmark.CompareError, match="no table files to compare"):
        benchmark.compare(tmp_path / "out", tmp_path / "reference")


def test_cpu_time_counts_the_command_and_a_failed_command_exits(benchmark):
    wall, cpu = benchmark.timed([sys.executable, "-c", "sum(range(3 * 10 ** 7))"])
    assert cpu > 0.1 and wall > 0
    with pytest.raises(SystemExit, match="failed"):
        benchmark.timed([sys.executable, "-c", "raise SystemExit(3)"])
