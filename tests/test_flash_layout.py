import json
from collections import Counter

import gdstk
import pytest

from aal import flash_adc as block
from aal.cli import main
from aal.layout import flash_adc as layout
from aal.layout import layers as L
from aal.layout.primitives import RPM

PAIR_FINGERS = 20


def comparator_lines(pair_fingers=PAIR_FINGERS, pair_w=20, load_w=1.07):
    lines = [block.fet_line(f"m1_{k}", "p", "mir", "inp", "tail", "tail", pair_w, 1) for k in range(pair_fingers)]
    lines += [block.fet_line(f"m2_{k}", "p", "out", "inn", "tail", "tail", pair_w, 1) for k in range(pair_fingers)]
    lines += [block.fet_line(f"m3_{k}", "n", "mir", "mir", "vss", "vss", load_w, 4) for k in range(2)]
    lines += [block.fet_line(f"m4_{k}", "n", "out", "mir", "vss", "vss", load_w, 4) for k in range(2)]
    lines += [block.fet_line("m5", "p", "tail", "ibias", "s5", "vdd", 10, 2),
              block.fet_line("men", "p", "s5", "en_b", "vdd", "vdd", 4, 0.15),
              block.fet_line("mcl", "n", "out", "en_b", "vss", "vss", 0.42, 0.15),
              block.fet_line("mip", "p", "d", "out", "vdd", "vdd", 0.42, 0.5),
              block.fet_line("min", "n", "d", "out", "vss", "vss", 0.84, 0.15)]
    return lines


def netlist(comparator=None, segments=block.SEGMENTS):
    shared = [block.fet_line("mr", "p", "ibias", "ibias", "sr", "vdd", 10, 2),
              block.fet_line("menr", "p", "sr", "en_b", "vdd", "vdd", 4, 0.15),
              block.fet_line("mpu", "p", "ibias", "en", "vdd", "vdd", 0.42, 0.15),
              block.fet_line("minvp", "p", "en_b", "en", "vdd", "vdd", 0.84, 0.15),
              block.fet_line("minvn", "n", "en_b", "en", "vss", "vss", 0.42, 0.15)]
    ladder = block.ladder_lines(5.32, {"switch_w": 4, "switch_l": 0.15}, "vss")
    ladder = ladder[:1] + ladder[1:segments] + ([ladder[-1]] if segments == block.SEGMENTS else [])
    comparators = [f"xc{k} vdd vss tap{k} vin ibias en_b d{k} {block.COMPARATOR}" for k in range(1, block.TAPS + 1)]
    return "\n".join([f".subckt {block.COMPARATOR} vdd vss inp inn ibias en_b d",
                      *(comparator or comparator_lines()), f".ends {block.COMPARATOR}", "",
                      f".subckt {block.CELL} {' '.join(block.PORTS)}", *shared, *ladder, *comparators,
                      f".ends {block.CELL}", ""])


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("flash_layout")
    (folder / "flash_adc.spice").write_text(netlist())
    (folder / "sizing.json").write_text(json.dumps({"cell": block.CELL}))
    assert main(["layout", "flash-adc", "--sizing", str(folder / "sizing.json"), "--out",
                 str(folder / "flash_adc.gds")]) == 0
    library = gdstk.read_gds(str(folder / "flash_adc.gds"))
    return {cell.name: cell for cell in library.cells}


def test_every_port_is_labelled_on_metal_in_the_top_cell(built):
    labels = built[block.CELL].labels
    assert sorted(label.text for label in labels) == sorted(block.PORTS)
    assert {(label.layer, label.texttype) for label in labels} <= set(L.TEXT.values())


def test_the_fifteen_comparators_are_instances_of_one_cell_in_a_row(built):
    references = built[block.CELL].references
    names = Counter(reference.cell.name for reference in references)
    assert names == {block.COMPARATOR: block.TAPS, layout.SHARED_CELL: 1}
    places = [reference.origin for reference in references if reference.cell.name == block.COMPARATOR]
    assert len({y for _, y in places}) == 1 and len({x for x, _ in places}) == block.TAPS


def test_the_pair_is_interleaved_with_a_dummy_at_each_end():
    rows = layout.comparator_rows(layout.comparator_devices(netlist()))
    dummy, pair, other = rows[1].parts
    assert dummy.tags == other.tags == ["D"]
    assert pair.gates[:4] == ["inp", "inn", "inn", "inp"]
    assert Counter(pair.gates) == {"inp": PAIR_FINGERS, "inn": PAIR_FINGERS}


def test_the_ladder_has_sixteen_bodies_and_a_dummy_stripe_at_each_end(built):
    polygons = built[block.CELL].polygons
    bodies = [polygon for polygon in polygons if (polygon.layer, polygon.datatype) == L.POLYRES]
    assert len(bodies) == block.SEGMENTS
    heights = {round(polygon.bounding_box()[1][1] - polygon.bounding_box()[0][1], 3) for polygon in bodies}
    assert heights == {5.32}
    (x0, _), (x1, _) = next(polygon for polygon in polygons if (polygon.layer, polygon.datatype) == RPM).bounding_box()
    stripes = [polygon for polygon in polygons if (polygon.layer, polygon.datatype) == L.POLY
               and x0 < polygon.bounding_box()[0][0] < x1]
    assert len(stripes) == block.SEGMENTS + 2
    body_xs = {round(polygon.bounding_box()[0][0], 3) for polygon in bodies}
    ends = sorted(round(polygon.bounding_box()[0][0], 3) for polygon in stripes)
    assert ends[0] not in body_xs and ends[-1] not in body_xs


@pytest.mark.parametrize("comparator, segments, words", [
    (comparator_lines(pair_fingers=3), block.SEGMENTS, "even number of fingers"),
    (comparator_lines(load_w=1.071), block.SEGMENTS, "grid"),
    (None, block.SEGMENTS - 1, "segments"),
])
def test_a_sizing_it_cannot_draw_fails_with_a_clear_error(tmp_path, capsys, comparator, segments, words):
    (tmp_path / "flash_adc.spice").write_text(netlist(comparator, segments))
    (tmp_path / "sizing.json").write_text(json.dumps({"cell": block.CELL}))
    assert main(["layout", "flash-adc", "--sizing", str(tmp_path / "sizing.json"), "--out",
                 str(tmp_path / "flash_adc.gds")]) != 0
    assert words in capsys.readouterr().err
    assert not (tmp_path / "flash_adc.gds").exists()


def swapped(text, first, second):
    """The netlist with comparators first and second on each other's tap."""
    lines = []
    for line in text.splitlines():
        for k, other in ((first, second), (second, first)):
            if line.startswith(f"xc{k} vdd vss tap{k} "):
                line = line.replace(f" tap{k} ", f" tap{other} ", 1)
                break
        lines.append(line)
    return "\n".join(lines) + "\n"


def test_the_taps_are_routed_where_the_netlist_puts_them_and_a_doubled_tap_is_refused():
    drawn = layout.draw(swapped(netlist(), 7, 8))
    comparators = [item for item in drawn.placed if item.name == block.COMPARATOR]
    assert "tap8" in comparators[6].exits and "tap7" in comparators[7].exits
    doubled = netlist().replace("xc8 vdd vss tap8 ", "xc8 vdd vss tap7 ")
    with pytest.raises(layout.LayoutError, match="not the ladder's taps, each once"):
        layout.draw(doubled)
