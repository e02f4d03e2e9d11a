import json
import math

import numpy as np
import pytest

from aal import characterize, ngspice
from aal.tables import Table, TableError, load

VGS = np.round(np.arange(0, 181) * 0.01, 9)
VDS = np.round(np.arange(0, 73) * 0.025, 9)
MODELS = {"file": "sky130A/libs.tech/combined/sky130.lib.spice", "sha256": "a" * 64, "section_sha256": "b" * 64}
THERMAL_V = 0.02585
SLOPE = 1.3
LEAKAGE_A = 1e-12


def channel(vgs, threshold=0.75):
    """EKV drain current of one finger and its gm, with a constant leakage on top."""
    scale = 2 * SLOPE * THERMAL_V
    argument = (vgs - threshold) / scale
    soft = np.logaddexp(0, argument)
    specific = 2e-7
    current = specific * soft ** 2
    gm = specific * 2 * soft / (1 + np.exp(-argument)) / scale
    return current + LEAKAGE_A, gm


def synthetic(leakage=True, lengths=(1.0,), temperatures=(27.0,)):
    shape = (len(temperatures), len(lengths), len(VGS), len(VDS))
    current, gm = channel(VGS)
    if not leakage:
        current = current - LEAKAGE_A
    drain = np.minimum(VDS / 0.1, 1.0)
    raw = {
        "id": np.broadcast_to(current[:, None] * drain[None, :], shape).copy(),
        "gm": np.broadcast_to(gm[:, None] * drain[None, :], shape).copy(),
        "gds": np.broadcast_to(gm[:, None] * 0.05 + 1e-13, shape).copy(),
        "vth": np.full(shape, 0.75),
        "cgg": np.full(shape, 20e-15), "cgd": np.full(shape, -1e-17), "cdd": np.full(shape, 2e-17), "cdg": np.full(shape, -7e-15),
        "cgso": np.full(shape, 1e-15), "cgdo": np.full(shape, 1e-15),
    }
    arrays = {**raw, **characterize.derived(raw), "vgs": VGS, "vds": VDS, "lengths": np.array(lengths),
              "temperatures": np.array(temperatures)}
    sidecar = {"device": "nfet_01v8", "corner": "tt", "grid": characterize.GRID, "models": MODELS}
    return sidecar, arrays


@pytest.fixture
def table():
    sidecar, arrays = synthetic()
    return Table(sidecar, arrays)


def write(folder, sidecar, arrays):
    archive = folder / "nfet_01v8_tt.npz"
    np.savez_compressed(archive, **arrays)
    sidecar = {**sidecar, "archive_sha256": ngspice.sha256([archive])}
    (folder / "nfet_01v8_tt.json").write_text(json.dumps(sidecar))
    return folder


@pytest.mark.parametrize("quantity", characterize.SAVED + characterize.TABLES)
@pytest.mark.parametrize("row, column", [(0, 4), (75, 36), (180, 72), (120, 1)])
def test_grid_point_returns_the_stored_value(table, quantity, row, column):
    stored = table.arrays[quantity][0, 0, row, column]
    found = table.value(quantity, 1.0, 27.0, VGS[row], VDS[column])
    assert found == pytest.approx(stored, rel=1e-12, abs=0)


def test_between_grid_points_is_linear_and_logarithmic_for_current(table):
    gates = table.arrays["gm"][0, 0, 80:82, 36]
    assert table.value("gm", 1.0, 27.0, 0.805, 0.9) == pytest.approx(gates.mean(), rel=1e-12)
    currents = table.arrays["id_w"][0, 0, 80:82, 36]
    assert table.value("id_w", 1.0, 27.0, 0.805, 0.9) == pytest.approx(math.sqrt(currents[0] * currents[1]), rel=1e-12)


@pytest.mark.parametrize("vgs, vds, text", [
    (1.81, 0.9, "VGS 1.81 V lies outside the sweep"),
    (-0.01, 0.9, "VGS -0.01 V lies outside the sweep"),
    (0.9, 1.8001, "VDS 1.8001 V lies outside the sweep"),
    (0.9, -0.001, "VDS -0.001 V lies outside the sweep"),
])
def test_point_outside_the_sweep_fails(table, vgs, vds, text):
    with pytest.raises(TableError, match=text):
        table.value("id_w", 1.0, 27.0, vgs, vds)


def test_edges_of_the_sweep_are_inside(table):
    assert table.value("gm", 1.0, 27.0, 1.8, 1.8) == table.arrays["gm"][0, 0, -1, -1]
    assert table.value("gm", 1.0, 27.0, 0.0, 0.0) == table.arrays["gm"][0, 0, 0, 0]


def test_length_or_temperature_off_the_table_fails(table):
    with pytest.raises(TableError, match=r"L 1.5 um is not characterised \(1\)"):
        table.value("gm", 1.5, 27.0, 0.9, 0.9)
    with pytest.raises(TableError, match=r"temperature 25 C is not characterised \(27\)"):
        table.value("gm", 1.0, 25.0, 0.9, 0.9)
    with pytest.raises(TableError, match="unknown quantity 'gain'"):
        table.value("gain", 1.0, 27.0, 0.9, 0.9)


def test_zero_drain_current_has_no_gm_id(table):
    with pytest.raises(TableError, match="gm_id has no value at VGS 0.9 V, VDS 0 V"):
        table.value("gm_id", 1.0, 27.0, 0.9, 0.0)


def test_leakage_branch_gives_two_roots_and_the_upper_one_is_returned(table):
    curve = table.curve("gm_id", 1.0, 27.0, 0.9)
    peak, peak_vgs = table.gm_id_peak(1.0, 27.0, 0.9)
    below = VGS < peak_vgs
    assert np.any(curve[below] < 18) and np.any(curve[below] > 18), "the table holds no leakage branch"

    vgs = table.vgs_at_gm_id(18, 1.0, 27.0, 0.9)
    assert vgs > peak_vgs
    assert table.value("gm_id", 1.0, 27.0, vgs, 0.9) == pytest.approx(18, rel=2e-3)
    current = table.at_gm_id("id_w", 18, 1.0, 27.0, 0.9)
    assert current > 1e3 * LEAKAGE_A / characterize.FINGER_UM


def test_without_leakage_the_same_root_is_returned():
    sidecar, arrays = synthetic(leakage=False)
    clean = Table(sidecar, arrays)
    sidecar, arrays = synthetic(leakage=True)
    leaky = Table(sidecar, arrays)
    assert leaky.vgs_at_gm_id(18, 1.0, 27.0, 0.9) == pytest.approx(clean.vgs_at_gm_id(18, 1.0, 27.0, 0.9), abs=1e-3)


def test_gm_id_above_the_peak_fails_and_names_it(table):
    peak, peak_vgs = table.gm_id_peak(1.0, 27.0, 0.9)
    with pytest.raises(TableError, match=rf"gm/ID {peak + 0.01:g} lies above the peak of the table, {peak:.3f} "
                                         rf"at VGS {peak_vgs:g} V"):
        table.vgs_at_gm_id(peak + 0.01, 1.0, 27.0, 0.9)
    assert table.vgs_at_gm_id(peak, 1.0, 27.0, 0.9) == pytest.approx(peak_vgs)
    assert table.vgs_at_gm_id(peak - 0.01, 1.0, 27.0, 0.9) > peak_vgs


def test_gm_id_below_the_sweep_fails(table):
    least = table.curve("gm_id", 1.0, 27.0, 0.9)[-1]
    with pytest.raises(TableError, match="lies below the least value of the sweep"):
        table.vgs_at_gm_id(least - 0.01, 1.0, 27.0, 0.9)
    assert table.vgs_at_gm_id(least + 0.01, 1.0, 27.0, 0.9) < 1.8


@pytest.mark.parametrize("where", [10, 170])
def test_peak_is_the_greatest_value_wherever_it_lies(where):
    sidecar, arrays = synthetic()
    ramp = np.concatenate([np.linspace(5, 20, where), np.linspace(20, 5, len(VGS) - where)])
    ramp[where] = 25.0
    arrays["gm_id"] = np.broadcast_to(ramp[:, None], arrays["gm_id"].shape).copy()
    found = Table(sidecar, arrays).gm_id_peak(1.0, 27.0, 0.9)
    assert found == (25.0, pytest.approx(VGS[where]))


def test_load_accepts_a_whole_table(tmp_path):
    folder = write(tmp_path, *synthetic())
    found = load(folder, "nfet_01v8", "tt", models=MODELS)
    assert found.value("vth", 1.0, 27.0, 0.9, 0.9) == 0.75


def test_load_refuses_other_models(tmp_path):
    folder = write(tmp_path, *synthetic())
    with pytest.raises(TableError, match="built from other models"):
        load(folder, "nfet_01v8", "tt", models={**MODELS, "sha256": "c" * 64})
    with pytest.raises(TableError, match="built from other models"):
        load(folder, "nfet_01v8", "tt", models={**MODELS, "section_sha256": "c" * 64})


def test_load_refuses_another_grid(tmp_path):
    folder = write(tmp_path, *synthetic())
    with pytest.raises(TableError, match="built on another grid"):
        load(folder, "nfet_01v8", "tt", models=MODELS, grid={**characterize.GRID, "vds_step_v": 0.05})


def test_load_refuses_a_changed_archive(tmp_path):
    folder = write(tmp_path, *synthetic())
    sidecar, arrays = synthetic()
    arrays["gm"][0, 0, 0, 0] = 1.0
    np.savez_compressed(folder / "nfet_01v8_tt.npz", **arrays)
    with pytest.raises(TableError, match="does not match the digest in its sidecar"):
        load(folder, "nfet_01v8", "tt", models=MODELS)


def test_load_refuses_missing_or_garbled_files(tmp_path):
    with pytest.raises(TableError, match="no such table"):
        load(tmp_path, "nfet_01v8", "tt", models=MODELS)
    folder = write(tmp_path, *synthetic())
    (folder / "nfet_01v8_tt.json").write_text("{not json")
    with pytest.raises(TableError, match="not a table sidecar"):
        load(folder, "nfet_01v8", "tt", models=MODELS)
    (folder / "nfet_01v8_tt.json").unlink()
    with pytest.raises(TableError, match="no such table"):
        load(folder, "nfet_01v8", "tt", models=MODELS)


def test_load_refuses_a_sidecar_of_another_device(tmp_path):
    sidecar, arrays = synthetic()
    folder = write(tmp_path, {**sidecar, "device": "pfet_01v8"}, arrays)
    with pytest.raises(TableError, match="holds pfet_01v8 tt, not nfet_01v8 tt"):
        load(folder, "nfet_01v8", "tt", models=MODELS)


def test_table_with_a_missing_or_misshapen_quantity_is_refused():
    sidecar, arrays = synthetic()
    del arrays["ft"]
    with pytest.raises(TableError, match="holds no ft"):
        Table(sidecar, arrays)
    sidecar, arrays = synthetic()
    arrays["gm"] = arrays["gm"][:, :, :-1]
    with pytest.raises(TableError, match="gm has shape"):
        Table(sidecar, arrays)
