import copy
import importlib.util
from pathlib import Path

import gdstk
import pytest

from aal import ota5t as stage
from aal.layout import layers as L
from aal.layout import ota5t
from aal.layout.geometry import SD_END_UM, SD_INNER_UM
from aal.layout.primitives import CONTACT_REACH

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def first_cut():
    return stage.sizing_record(stage.read_sizes(ROOT / "specs" / "ota5t_first_cut.toml"))


def changed(sizing, **devices):
    sizing = copy.deepcopy(sizing)
    for name, values in devices.items():
        sizing["devices"][name].update(values)
    return sizing


def pair_sums(drawn):
    sums = {}
    for finger in drawn.fingers:
        count, x, y2 = sums.get(finger.tag, (0, 0, 0))
        sums[finger.tag] = (count + 1, x + finger.x, y2 + finger.y2)
    return sums


# common centroid

@pytest.mark.parametrize("interleave", ["rows", "fingers"])
@pytest.mark.parametrize("fingers", [204, 51, 52, 50, 49, 8])
def test_pair_centroids_coincide_on_the_grid(first_cut, fingers, interleave):
    sizing = changed(first_cut, m1={"fingers": fingers}, m2={"fingers": fingers})
    sums = pair_sums(ota5t.draw(sizing, interleave))
    assert sums["A"] == sums["B"]
    assert sums["A"][0] == fingers


def test_first_cut_pair_is_four_rows_of_each_device_in_abba_order(first_cut):
    drawn = ota5t.draw(first_cut)
    order = "".join(({tag for island in row.islands for tag in island.tags} - {"D"}).pop() for row in drawn.rows)
    assert order == "ABBAABBA"


def test_pair_too_few_fingers_fails(first_cut):
    ota5t.draw(changed(first_cut, m1={"fingers": 8}, m2={"fingers": 8}))
    with pytest.raises(ota5t.SizingError, match="too few for its common-centroid array"):
        ota5t.draw(changed(first_cut, m1={"fingers": 7}, m2={"fingers": 7}))


@pytest.mark.parametrize("first, second", [(204, 203), (203, 204)])
def test_unequal_pair_fails(first_cut, first, second):
    with pytest.raises(ota5t.SizingError, match="same w, l and fingers"):
        ota5t.draw(changed(first_cut, m1={"fingers": first}, m2={"fingers": second}))


def test_pair_length_limit(first_cut):
    ota5t.draw(changed(first_cut, m1={"l": 0.27}, m2={"l": 0.27}))
    with pytest.raises(ota5t.SizingError, match="too short for a cut on every finger"):
        ota5t.draw(changed(first_cut, m1={"l": 0.26}, m2={"l": 0.26}))


def test_pair_width_limit(first_cut):
    ota5t.draw(changed(first_cut, m1={"w": 1.5}, m2={"w": 1.5}))
    with pytest.raises(ota5t.SizingError, match="too narrow for three buses"):
        ota5t.draw(changed(first_cut, m1={"w": 1.49}, m2={"w": 1.49}))


def test_pair_off_the_ten_nanometre_grid_fails(first_cut):
    ota5t.draw(changed(first_cut, mpu={"w": 0.425}))
    with pytest.raises(ota5t.SizingError, match="multiples of 10 nm"):
        ota5t.draw(changed(first_cut, m1={"w": 4.995}, m2={"w": 4.995}))


# dummies

@pytest.mark.parametrize("fingers", [204, 51, 50])
def test_dummies_stand_at_both_ends_of_every_row(first_cut, fingers):
    drawn = ota5t.draw(changed(first_cut, m1={"fingers": fingers}, m2={"fingers": fingers}))
    for row in drawn.rows:
        first, last = row.islands[0], row.islands[-1]
        assert row.dummies >= 1
        assert first.tags[:row.dummies] == ["D"] * row.dummies
        assert last.tags[-row.dummies:] == ["D"] * row.dummies
        assert first.tags[row.dummies] != "D" and last.tags[-row.dummies - 1] != "D"
        for island in row.islands:
            for index, tag in enumerate(island.tags):
                if tag == "D":
                    assert island.gates[index] == "tail"
                    assert island.strips[index] == island.strips[index + 1] == "tail"


# mirror load

def load_sizing(first_cut, fingers):
    width = round(8.6 / fingers, 2)
    return changed(first_cut, m3={"w": width, "fingers": fingers}, m4={"w": width, "fingers": fingers})


@pytest.mark.parametrize("fingers", [1, 2, 3, 4])
def test_load_dummies_stand_at_both_ends_beside_vss(first_cut, fingers):
    drawn = ota5t.draw(load_sizing(first_cut, fingers))
    tags = [tag for island in drawn.load for tag in island.tags]
    assert tags[0] == tags[-1] == "D" and tags.count("D") == 2
    assert tags.count("A") == tags.count("B") == fingers
    for island in drawn.load:
        for index, tag in enumerate(island.tags):
            if tag == "D":
                assert island.gates[index] == "vss"
                assert island.strips[index] == island.strips[index + 1] == "vss"
            else:
                assert island.gates[index] == "mir"
                assert sorted(island.strips[index:index + 2]) == sorted(["vss", ota5t.DRAIN[tag]])


def test_load_dummy_gates_stay_off_the_mirror_bar(first_cut):
    drawn = ota5t.draw(load_sizing(first_cut, 2))
    for island in drawn.load:
        for index in (index for index, tag in enumerate(island.tags) if tag == "D"):
            x0, x1 = island.gate_span(index)
            bar = (island.top, island.top + CONTACT_REACH)
            above = [box for box in drawn.canvas.shapes[L.POLY] if box.x0 < x1 and x0 < box.x1 and bar[0] < box.y1 and box.y0 < bar[1]]
            assert max(box.y1 for box in above) == island.top + L.POLY_ENDCAP


@pytest.mark.parametrize("fingers", [2, 4])
def test_load_centroids_coincide(first_cut, fingers):
    drawn = ota5t.draw(load_sizing(first_cut, fingers))
    sums = {"A": 0, "B": 0}
    for island in drawn.load:
        for index, tag in enumerate(island.tags):
            if tag != "D":
                sums[tag] += sum(island.gate_span(index))
    assert sums["A"] == sums["B"]
    assert len({island.y for island in drawn.load}) == 1


def test_two_load_fingers_are_a_b_b_a(first_cut):
    drawn = ota5t.draw(load_sizing(first_cut, 2))
    assert "".join(tag for island in drawn.load for tag in island.tags) == "DABBAD"
    assert [island.strips for island in drawn.load] == [["vss", "vss", "mir"], ["vss", "out", "vss"], ["mir", "vss", "vss"]]


# drawn geometry

def test_strips_are_as_long_as_the_netlist_assumes(first_cut):
    drawn = ota5t.draw(first_cut)
    island = drawn.rows[0].islands[0]
    polys = sorted((box.x0, box.x1) for box in drawn.canvas.shapes[L.POLY]
                   if box.y0 < island.y < island.top < box.y1 and island.x <= box.x0 < island.x1)
    diff = next(box for box in drawn.canvas.shapes[L.DIFF] if box.x0 == island.x and box.y0 == island.y)
    assert len(polys) == len(island.gates)
    assert polys[0][0] - diff.x0 == diff.x1 - polys[-1][1] == round(SD_END_UM * 1000)
    assert {b[0] - a[1] for a, b in zip(polys, polys[1:])} == {round(SD_INNER_UM * 1000)}


def test_every_port_label_lies_on_metal_of_its_layer(first_cut, tmp_path):
    path = tmp_path / "ota5t.gds"
    ota5t.write(first_cut, path)
    cell = gdstk.read_gds(str(path)).top_level()[0]
    metals = {number for number, _ in L.METALS.values()}
    labelled = set()
    for label in cell.labels:
        assert label.layer in metals and label.texttype == 5, f"{label.text} is on {label.layer}/{label.texttype}"
        drawn = cell.get_polygons(layer=label.layer, datatype=20)
        assert gdstk.inside([label.origin], drawn)[0], f"{label.text} at {label.origin} lies on no metal of its layer"
        labelled.add(label.text)
    assert set(ota5t.PORTS) <= labelled


def test_write_makes_the_folder_and_one_top_cell(first_cut, tmp_path):
    path = tmp_path / "gds" / "deeper" / "ota5t.gds"
    ota5t.write(first_cut, path)
    assert [cell.name for cell in gdstk.read_gds(str(path)).top_level()] == ["ota5t"]


def guard_ring_rule():
    spec = importlib.util.spec_from_file_location("guard_ring", ROOT / "rules" / "guard_ring.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_every_gate_lies_inside_a_guard_ring(first_cut, tmp_path):
    rule = guard_ring_rule()
    path = tmp_path / "ota5t.gds"
    ota5t.write(first_cut, path)
    outside, total = rule.check(*rule.load(str(path), "ota5t"))
    assert (outside, total) == (0, 456 + 24 + 2)


def test_without_the_guard_rings_the_rule_fails(first_cut, tmp_path, monkeypatch):
    rule = guard_ring_rule()
    monkeypatch.setattr(ota5t, "draw_guard_rings", lambda canvas, rings: None)
    path = tmp_path / "ota5t.gds"
    ota5t.write(first_cut, path)
    outside, total = rule.check(*rule.load(str(path), "ota5t"))
    assert outside == total > 0


# sizing record

def test_missing_device_fails(first_cut):
    sizing = copy.deepcopy(first_cut)
    del sizing["devices"]["m3"]
    with pytest.raises(ota5t.SizingError, match="lacks the devices m3"):
        ota5t.draw(sizing)


def test_missing_devices_table_fails():
    with pytest.raises(ota5t.SizingError, match="no 'devices' table"):
        ota5t.draw({"cell": "ota5t"})


@pytest.mark.parametrize("device, values, message", [
    ("m1", {"w": "five"}, "w must be a positive number"),
    ("m1", {"w": -5.0}, "w must be a positive number"),
    ("m4", {"l": True}, "l must be a positive number"),
    ("m5", {"l": float("nan")}, "l must be a positive number"),
    ("m5", {"fingers": 2.5}, "fingers must be a positive whole number"),
    ("men", {"fingers": 0}, "fingers must be a positive whole number"),
    ("mpu", {"w": 0.41}, "under the kit's minimum"),
    ("mcl", {"l": 0.14}, "under the kit's minimum"),
    ("mr", {"w": 2.003}, "grid"),
    ("m3", {"kind": "pfet_01v8"}, "kind 'pfet_01v8', expected nfet_01v8"),
    ("m2", {"drain": "mir"}, "drain on 'mir', but the layout draws it on out"),
])
def test_garbled_value_fails(first_cut, device, values, message):
    with pytest.raises(ota5t.SizingError, match=message):
        ota5t.draw(changed(first_cut, **{device: values}))


def test_unknown_device_fails(first_cut):
    sizing = copy.deepcopy(first_cut)
    sizing["devices"]["m9"] = dict(sizing["devices"]["m1"])
    with pytest.raises(ota5t.SizingError, match="does not know: m9"):
        ota5t.draw(sizing)
