import json
import math
import re
import shutil
from pathlib import Path

import pytest

from aal import ngspice, ota5t, sizing
from aal.cli import main

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "slope_preamp.toml"
LIMITS = ROOT / "signoff" / "ota5t.limits.toml"
WIRING = ROOT / "specs" / "ota5t_wiring.toml"
COMMAND = "aal characterize --device pfet_01v8 --device nfet_01v8 --L 0.5,1,2,4 --corners tt,ss,ff --temps -40,27,125"


def spec_copy(folder, old=None, new=None, lengths=True):
    """The project's specification beside a copy of the limits file, with one text replaced."""
    text = SPEC.read_text()
    if lengths:
        text = text.replace("lengths = [0.5, 1.0, 2.0, 4.0]\n\n# mirror", "lengths = [1.0]\n\n# mirror")
        text = text.replace("lengths = [0.5, 1.0, 2.0, 4.0]", "lengths = [4.0]")
    wiring = WIRING.read_text()
    if old is not None and old in text:
        text = text.replace(old, new, 1)
    elif old is not None:
        assert old in wiring, old
        wiring = wiring.replace(old, new, 1)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "specs").mkdir(exist_ok=True)
    (folder / "signoff").mkdir(exist_ok=True)
    shutil.copy(LIMITS, folder / "signoff" / LIMITS.name)
    (folder / "specs" / WIRING.name).write_text(wiring)
    path = folder / "specs" / "spec.toml"
    path.write_text(text)
    return path


def size(spec, tables, out):
    return main(["size", "ota5t", "--spec", str(spec), "--tables", str(tables), "--out", str(out)])


# the specification

@pytest.mark.parametrize("old, new, words", [
    ("vcm = 0.55\n", "", "stage.vcm: missing"),
    ("gm_id = 18.0", "gmid = 18.0", "pair.gmid: unknown key"),
    ("gm_id = 18.0", 'gm_id = "18"', "pair.gm_id: must be a positive number"),
    ("gm_id = 10.0", "gm_id = true", "load.gm_id: must be a positive number"),
    ("gm_id = 10.0\nfingers = 2", "gm_id = 10.0\nfingers = 1.5", "load.fingers: must be a whole number"),
    ('kind = "nfet_01v8"', 'kind = "nokit_01v8"', "load.kind: unknown device 'nokit_01v8'"),
    ('kind = "nfet_01v8"', 'kind = "pfet_01v8"', "load.kind: the stage needs a nfet_01v8"),
    ("finger_w = 5.0", "finger_w = 5.005", "pair.finger_w: 5.005 um is off the 10 nm grid"),
    ("lengths = [1.0]", "lengths = []", "pair.lengths: must be a list"),
    ("lengths = [1.0]", "lengths = [1.0, 1.0]", "pair.lengths: a length is given twice"),
    ("itail_ua = 20.0", "itail_ua = 20.5", "stage.itail_ua: 20.5 uA is not a whole number"),
    ("w = 0.42\nl = 0.15\nfingers = 1\n\n[device.mcl]", "w = 0.42\nl = 0.15\nfingers = 0\n\n[device.mcl]",
     "device.mpu.fingers: must be a whole number of 1 or more"),
    ("out_ff_per_finger = ", "out_ff_per_finger = -0.1\n# ", "wiring.out_ff_per_finger: must be a positive number"),
    ('run = "signoff', 'runs = "signoff', "wiring.runs: unknown key"),
    ('limits = "../signoff/ota5t.limits.toml"', 'limits = "../signoff/nokit.limits.toml"', "limits: no such file"),
    ('wiring = "ota5t_wiring.toml"', 'wiring = "nokit_wiring.toml"', "wiring: no such file"),
])
def test_a_bad_specification_names_the_file_and_key_and_writes_nothing(tmp_path, capsys, old, new, words):
    spec = spec_copy(tmp_path, old, new)
    out = tmp_path / "out"
    assert size(spec, tmp_path, out) == 2
    error = capsys.readouterr().err
    named = spec.parent / WIRING.name if words.startswith("wiring.") else spec
    assert f"{named}: " in error and words in error
    assert not out.exists()


def test_missing_and_garbled_specification_fail(tmp_path, capsys):
    assert size(tmp_path / "none.toml", tmp_path, tmp_path / "a") == 2
    assert "none.toml: no such file" in capsys.readouterr().err
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[stage\nvcm = ")
    assert size(garbled, tmp_path, tmp_path / "b") == 2
    assert "not a TOML file" in capsys.readouterr().err
    assert not (tmp_path / "a").exists() and not (tmp_path / "b").exists()


def test_the_rows_are_read_from_the_limits_file_and_not_retyped():
    spec = sizing.read_spec(SPEC)
    assert [corner["name"] for corner in spec["corners"]] == ["tt", "ss_hot", "ff_cold"]
    assert {row["name"] for row in sizing.binding_rows(spec)} == {"gain", "ugf", "offset", "phase_margin", "supply", "startup"}
    assert "45" not in SPEC.read_text().split("[stage]")[1].split("[pair]")[0]


# the tables

def test_the_build_folder_or_the_table_folder_is_accepted(tmp_path):
    (tmp_path / "tables").mkdir()
    (tmp_path / "tables" / "pfet_01v8_tt.npz").write_bytes(b"")
    assert sizing.table_folder(tmp_path) == tmp_path / "tables"
    assert sizing.table_folder(tmp_path / "tables") == tmp_path / "tables"
    assert sizing.table_folder(tmp_path / "nothing") is None


def test_missing_tables_fail_with_the_command_to_run(tmp_path, capsys):
    spec = spec_copy(tmp_path, lengths=False)
    assert size(spec, tmp_path / "empty", tmp_path / "out") == 2
    error = capsys.readouterr().err
    assert "no tables in" in error and COMMAND in error
    assert not (tmp_path / "out").exists()


def test_stale_tables_fail_with_the_command_to_run(tmp_path, built, capsys):
    stale = tmp_path / "build"
    shutil.copytree(built, stale)
    sidecar = stale / "tables" / "nfet_01v8_ss.json"
    record = json.loads(sidecar.read_text())
    record["models"]["sha256"] = "0" * 64
    sidecar.write_text(json.dumps(record))
    assert size(spec_copy(tmp_path), stale, tmp_path / "out") == 2
    error = capsys.readouterr().err
    assert "built from other models" in error and "aal characterize" in error and "--L 1,2,4" in error
    assert not (tmp_path / "out").exists()


def test_a_garbled_mismatch_fit_fails(tmp_path, built, capsys):
    broken = tmp_path / "build"
    shutil.copytree(built, broken)
    (broken / "tables" / "mismatch.json").write_text("{\"devices\": ")
    assert size(spec_copy(tmp_path), broken, tmp_path / "out") == 2
    assert "mismatch.json: not a mismatch fit" in capsys.readouterr().err


def test_tables_without_the_load_device_are_refused(tmp_path, built, capsys):
    partial = tmp_path / "build"
    shutil.copytree(built, partial)
    for path in (partial / "tables").glob("nfet_01v8_*"):
        path.unlink()
    assert size(spec_copy(tmp_path), partial, tmp_path / "out") == 2
    error = capsys.readouterr().err
    assert "load.kind: the tables in" in error and "hold no nfet_01v8" in error


def test_an_uncharacterised_length_names_the_key(tmp_path, built, capsys):
    spec = spec_copy(tmp_path, "lengths = [1.0]", "lengths = [0.5]")
    assert size(spec, built, tmp_path / "out") == 2
    assert "pair.lengths: L 0.5 um is not characterised" in capsys.readouterr().err


def test_a_gm_id_above_the_peak_fails_and_names_the_peak(tmp_path, built, capsys):
    spec = spec_copy(tmp_path, "gm_id = 18.0", "gm_id = 30.0")
    assert size(spec, built, tmp_path / "out") == 2
    error = capsys.readouterr().err
    assert re.search(r"gm/ID 30 lies above the peak of the table, 2\d\.\d+ at VGS", error), error
    assert not (tmp_path / "out").exists()


# the search

@pytest.fixture(scope="module")
def sized(built, tmp_path_factory):
    folder = tmp_path_factory.mktemp("sized")
    spec = spec_copy(folder)
    assert size(spec, built / "tables", folder / "ota5t") == 0
    return folder / "ota5t"


def test_the_first_cut_lengths_give_every_view_and_a_prediction(sized):
    names = sorted(path.relative_to(sized).as_posix() for path in sized.rglob("*") if path.is_file())
    assert names == sorted([f"benches/{name}.sp" for name in ota5t.BENCHES] + ["ota5t.pins", "ota5t.spice", "sizing.json", "prediction.json"])
    record = json.loads((sized / "prediction.json").read_text())
    assert record["choice"] == {"pair_l": 1.0, "fingers": 200, "finger_w": 5.0, "load_l": 4.0, "load_w": pytest.approx(4.3, abs=0.1),
                                "load_fingers": 2}
    assert sorted(record["corners"]) == ["ff_cold", "ss_hot", "tt"]
    for corner in record["corners"].values():
        assert set(sizing.FIGURES) <= set(corner["figures"])
        assert set(corner["devices"]) == {"m1", "m2", "m3", "m4", "m5", "mr"}
    netlist = (sized / "ota5t.spice").read_text()
    assert sum(line.startswith("xm1_") for line in netlist.splitlines()) == 200
    assert not re.search(r"(?i)\bm\s*=", netlist)


def test_the_chosen_finger_count_is_drawn(sized):
    from aal.layout import ota5t as drawing

    drawn = drawing.draw(json.loads((sized / "sizing.json").read_text()))
    assert sum(finger.tag == "A" for finger in drawn.fingers) == 200
    assert sum(finger.tag == "B" for finger in drawn.fingers) == 200
    assert "".join(tag for island in drawn.load for tag in island.tags) == "DABBAD"


@pytest.mark.parametrize("width, fingers", [(985.2, 200), (980.0, 196), (980.1, 200), (1000.0, 200), (1000.1, 204), (3.0, 8)])
def test_pair_fingers_are_rounded_up_to_a_multiple_of_four(width, fingers):
    assert sizing.round_fingers(width, 5.0) == fingers


@pytest.mark.parametrize("width, rounded", [(8.604, 8.6), (8.605, 8.61), (8.6049, 8.6), (0.425, 0.43)])
def test_widths_are_rounded_to_the_ten_nanometre_grid(width, rounded):
    assert sizing.on_grid(width) == rounded


@pytest.mark.parametrize("row, value, sign", [
    ({"min": 45}, 45.01, 1), ({"min": 45}, 44.99, -1), ({"max": 22}, 21.99, 1), ({"max": 22}, 22.01, -1),
    ({"min": -4, "max": 4}, 3.99, 1), ({"min": -4, "max": 4}, 4.01, -1), ({"min": -4, "max": 4}, -4.01, -1),
])
def test_a_figure_just_past_its_limit_is_a_miss(row, value, sign):
    assert math.copysign(1, sizing.margin(row, value)) == sign


def candidate(least, area=1.0, error=""):
    found = sizing.Candidate(1.0, 4.0, fingers=200, load_w=area, pair_w=5.0, error=error)
    found.margins = {"gain": least, "ugf": least + 0.5}
    return found


def test_the_largest_smallest_margin_wins_in_either_order():
    better, worse = candidate(0.03), candidate(0.02)
    assert sizing.choose([better, worse]) is better
    assert sizing.choose([worse, better]) is better


def test_a_predicted_miss_never_beats_a_candidate_that_meets_every_row():
    meets, misses = candidate(0.001, area=100.0), candidate(-0.001, area=1.0)
    assert sizing.choose([misses, meets]) is meets
    assert sizing.choose([meets, misses]) is meets


def test_ties_go_to_the_smaller_gate_area_in_either_order():
    small, large = candidate(0.02, area=1.0), candidate(0.02, area=2.0)
    assert sizing.choose([small, large]) is small
    assert sizing.choose([large, small]) is small


def test_a_candidate_that_could_not_be_sized_is_never_chosen():
    failed, sized = candidate(0.5, error="no headroom"), candidate(-0.5)
    assert sizing.choose([failed, sized]) is sized
    with pytest.raises(sizing.SizingError, match="no candidate could be sized"):
        sizing.choose([failed])


def test_no_candidate_meeting_every_row_still_writes_the_views(tmp_path, built, capsys):
    spec = spec_copy(tmp_path, "cload_pf = 2.0", "cload_pf = 20.0")
    assert size(spec, built, tmp_path / "out") == 0
    printed = capsys.readouterr().out
    assert re.search(r"(?m)^predicted miss: ugf at tt: \d\.\d+ MHz against >= 10$", printed), printed
    assert (tmp_path / "out" / "ota5t.spice").exists() and (tmp_path / "out" / "prediction.json").exists()
    record = json.loads((tmp_path / "out" / "prediction.json").read_text())
    assert {miss["row"] for miss in record["misses"]} >= {"ugf"}


# predictions against a second simulation at tt

BENCH_FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)", re.M)


def simulate(folder, bench, netlist):
    header = (f"* {bench} at tt\n.lib {ngspice.kit_library()} tt\n.temp 27\n.include {netlist}\n")
    deck = (Path(netlist).parent / "benches" / f"{bench}.sp").read_text()
    deck = header + deck.split("\n", 1)[1].replace("{vdd}", "1.8")
    output = ngspice.run(deck, folder / bench, f"{bench}.sp")
    return {name: float(value) for name, value in BENCH_FIGURE.findall(output)}


@pytest.fixture(scope="module")
def schematic_tt(sized, tmp_path_factory):
    """Predictions without wiring beside the ac, loop and supply benches of the same netlist at tt."""
    folder = tmp_path_factory.mktemp("second")
    record = json.loads((sized / "prediction.json").read_text())
    spec = sizing.read_spec(record["spec"])
    kit = sizing.load_kit(spec, record["tables"])
    chosen = sizing.Candidate(record["choice"]["pair_l"], record["choice"]["load_l"], fingers=record["choice"]["fingers"],
                              load_w=record["choice"]["load_w"], pair_w=record["choice"]["finger_w"])
    figures, _ = sizing.predict(spec, kit, sizing.device_set(spec, chosen), spec["corners"][0], {"out": 0.0, "mir": 0.0})
    simulated = {}
    for bench in ("ac", "loop", "supply"):
        simulated |= simulate(folder, bench, sized / "ota5t.spice")
    return figures, simulated


def test_gain_against_the_ac_bench(schematic_tt):
    predicted, simulated = schematic_tt
    assert predicted["gain_db"] == pytest.approx(simulated["gain_db"], abs=0.5)


def test_unity_gain_frequency_against_the_ac_bench(schematic_tt):
    predicted, simulated = schematic_tt
    assert predicted["ugf_mhz"] == pytest.approx(simulated["ugf_mhz"], rel=0.08)


def test_phase_margin_against_the_loop_bench(schematic_tt):
    predicted, simulated = schematic_tt
    assert predicted["pm_deg"] == pytest.approx(simulated["pm_deg"], abs=5)


def test_supply_current_against_the_supply_bench(schematic_tt):
    predicted, simulated = schematic_tt
    assert predicted["idd_ua"] == pytest.approx(simulated["idd_ua"], rel=0.02)


def test_offset_sigma_against_a_hand_calculation(sized):
    record = json.loads((sized / "prediction.json").read_text())
    fits = json.loads((Path(record["tables"]) / "mismatch.json").read_text())["devices"]
    tt = record["corners"]["tt"]
    gm1, gm3 = tt["devices"]["m1"]["gm"], tt["devices"]["m3"]["gm"]
    pair_area = 200 * 5.0 * 1.0
    load_area = record["choice"]["load_fingers"] * record["choice"]["load_w"] * 4.0
    avt_p, avt_n = fits["pfet_01v8"]["avt_mv_um"], fits["nfet_01v8"]["avt_mv_um"]
    hand = math.sqrt(2 * avt_p ** 2 / pair_area + 2 * (gm3 / gm1) ** 2 * avt_n ** 2 / load_area)
    assert tt["figures"]["offset.sigma_mv"] == pytest.approx(hand, rel=0.02)
    assert 0.3 < hand < 1.0


def test_every_block_reads_its_spec_file_without_importing_another_block():
    import ast

    package = Path(__file__).resolve().parents[1] / "src" / "aal"
    blocks = {"ota5t", "slope_comparator", "trimmed_comparator", "flash_adc"}
    for path in package.glob("*.py"):
        tree = ast.parse(path.read_text())
        for node in ast.walk(tree):
            if isinstance(node, ast.Attribute) and node.attr == "read_toml" and isinstance(node.value, ast.Name):
                assert node.value.id not in blocks, f"{path.name} reads a file through block {node.value.id}"
