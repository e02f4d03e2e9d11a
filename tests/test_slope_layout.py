import copy
import json
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from aal import ota5t as stage
from aal import slope_comparator
from aal.cli import main
from aal.layout import layers as L
from aal.layout import ota5t as stage_layout
from aal.layout import slope_comparator as layout

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def record():
    spec = slope_comparator.read_spec(ROOT / "specs" / "slope_comparator.toml")
    sizes = stage.read_sizes(ROOT / "specs" / "ota5t_first_cut.toml")
    return ({"cell": "slope_comparator", "stage": stage.sizing_record(sizes),
             "ramp": {"resistor_l_um": 152.07, "kick_side_um": 4.8}} | slope_comparator.layout_record(spec))


@pytest.fixture(scope="module")
def built(record, tmp_path_factory):
    folder = tmp_path_factory.mktemp("slope_layout")
    stage_layout.write(record["stage"], folder / "ota5t.gds")
    drawn = layout.write(record, folder / "ota5t.gds", folder / "slope_comparator.gds")
    library = gdstk.read_gds(str(folder / "slope_comparator.gds"))
    return folder, drawn, {cell.name: cell for cell in library.cells}


def test_every_port_is_labelled_on_metal_in_the_top_cell(built):
    _, _, cells = built
    texts = {(label.layer, label.texttype) for label in cells["slope_comparator"].labels}
    names = {label.text for label in cells["slope_comparator"].labels}
    assert names == set(layout.PORTS)
    assert texts <= set(L.TEXT.values())


def test_stage_is_one_instance_of_the_cell_that_aal_layout_ota5t_draws(built, record):
    _, _, cells = built
    references = [reference.cell.name for reference in cells["slope_comparator"].references]
    assert references.count("ota5t") == 1
    layout.check_stage(cells["ota5t"], stage_layout.draw(record["stage"]))


def test_a_stage_drawn_from_other_sizes_is_refused(record, tmp_path):
    other = copy.deepcopy(record)
    other["stage"]["devices"]["m5"]["w"] += 0.5
    stage_layout.write(other["stage"], tmp_path / "ota5t.gds")
    with pytest.raises(layout.LayoutError, match="not the cell that the block's stage sizing draws"):
        layout.write(record, tmp_path / "ota5t.gds", tmp_path / "slope_comparator.gds")
    assert not (tmp_path / "slope_comparator.gds").exists()


def test_buffer_pair_is_common_centroid_with_a_dummy_at_each_end(built):
    _, drawn, _ = built
    pair_row = drawn.cells["rampbuf"].rows[1]
    first, pair, last = pair_row.islands
    assert first.tags == ["D"] and last.tags == ["D"]
    places = {net: [pair.gate_x(index) for index, gate in enumerate(pair.gates) if gate == net] for net in ("inp", "inn")}
    assert len(places["inp"]) == len(places["inn"]) == 10
    assert sum(places["inp"]) == sum(places["inn"])


def test_resistor_bodies_add_up_to_the_sized_length(built, record):
    _, drawn, _ = built
    bodies = drawn.cells["slope_resistor"].bodies
    assert len(bodies) == record["resistor_segments"] == slope_comparator.RESISTOR_SEGMENTS
    assert {body.width for body in bodies} == {L.RES_WIDTH}
    assert sum(body.height for body in bodies) == 152070
    assert len({body.height for body in bodies}) == 1


@pytest.mark.parametrize("length, segment", [(152.07, 25.345), (0.03 * 5069, 25.345), (0.03, 0.005)])
def test_netlist_writer_splits_the_resistor_into_equal_bodies_on_the_grid(length, segment):
    assert slope_comparator.resistor_segment_um(length) == pytest.approx(segment, abs=1e-9)


@pytest.mark.parametrize("length", [152.08, 152.075, 152.0701])
def test_netlist_writer_refuses_a_resistor_that_is_no_whole_number_of_bodies(length):
    with pytest.raises(slope_comparator.SlopeError, match="no whole number of 6 bodies"):
        slope_comparator.resistor_segment_um(length)


def test_resistor_off_the_grid_is_refused(record, tmp_path):
    other = copy.deepcopy(record)
    other["ramp"]["resistor_l_um"] = 152.071
    stage_layout.write(other["stage"], tmp_path / "ota5t.gds")
    with pytest.raises(ValueError, match="grid"):
        layout.write(other, tmp_path / "ota5t.gds", tmp_path / "slope_comparator.gds")


def test_mim_units_have_the_sized_plates_and_nets(built, record):
    _, drawn, _ = built
    sides = [(net, cap["capm"].width, cap["capm"].height) for net, cap in drawn.caps]
    assert sides == [("vss", 32000, 32000), ("vss", 32000, 32000), ("rst", 4800, 4800), ("rgate", 16000, 16000)]
    for _, cap in drawn.caps:
        bottom, capm = cap["bottom"], cap["capm"]
        assert bottom.x0 <= capm.x0 - L.MET3_CAPM_ENCLOSURE and bottom.y1 >= capm.y1 + L.MET3_CAPM_ENCLOSURE


def test_ramp_bar_stays_below_the_channel(built):
    _, drawn, _ = built
    lowest_track = min(drawn.tracks.values())
    assert drawn.points["ramp_y"] < lowest_track - 10000


@pytest.mark.parametrize("key", ["stage", "ramp", "amplifiers", "resistor_segments", "compensation_side_um"])
def test_a_sizing_without_a_key_is_refused(record, key):
    other = {name: value for name, value in record.items() if name != key}
    with pytest.raises(layout.LayoutError, match=f"lacks '{key}'"):
        layout.draw(other)


def test_a_sizing_of_another_cell_is_refused(record):
    with pytest.raises(layout.LayoutError, match="not of cell slope_comparator"):
        layout.draw(record | {"cell": "ota5t"})


@pytest.mark.parametrize("fingers", [5, 0])
def test_an_amplifier_pair_without_whole_abba_groups_is_refused(record, fingers):
    other = copy.deepcopy(record)
    other["amplifiers"]["rampbuf"]["pair_fingers"] = fingers
    with pytest.raises(layout.LayoutError, match="even number of fingers"):
        layout.draw(other)


def test_guard_ring_rule_passes_on_the_block(built):
    folder, _, _ = built
    done = subprocess.run([sys.executable, str(ROOT / "rules" / "guard_ring.py"), str(folder / "slope_comparator.gds"),
                           "--cell", "slope_comparator"], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "guard_ring: PASS" in done.stdout


def test_cli_without_the_stage_gds_says_so_and_writes_nothing(tmp_path, record, capsys):
    sizing = tmp_path / "sizing.json"
    sizing.write_text(json.dumps(record))
    code = main(["layout", "slope-comparator", "--sizing", str(sizing), "--stage", str(tmp_path / "none.gds"),
                 "--out", str(tmp_path / "out.gds")])
    assert code == 2
    assert "run 'aal layout ota5t' first" in capsys.readouterr().err
    assert not (tmp_path / "out.gds").exists()


def test_cli_refuses_an_unknown_block_and_a_stray_option(tmp_path, capsys):
    assert main(["layout", "nokit-block"]) == 2
    assert "unknown block" in capsys.readouterr().err
    assert main(["layout", "ota5t", "--stage", str(tmp_path / "ota5t.gds")]) == 2
    assert "--stage goes with the blocks that place the stage" in capsys.readouterr().err
