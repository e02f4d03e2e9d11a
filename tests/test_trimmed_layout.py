import copy
import json
import subprocess
import sys
from collections import Counter
from pathlib import Path

import gdstk
import pytest

from aal import ota5t as stage
from aal import trimmed_comparator
from aal.cli import main
from aal.layout import layers as L
from aal.layout import ota5t as stage_layout
from aal.layout import trimmed_comparator as layout

ROOT = Path(__file__).resolve().parents[1]
FIVE_BITS = [4, 3, 4, 2, 4, 3, 4, 1, 4, 3, 4, 2, 4, 3, 4, 0, 4, 3, 4, 2, 4, 3, 4, 1, 4, 3, 4, 2, 4, 3, 4]


@pytest.fixture(scope="module")
def record():
    spec = trimmed_comparator.read_spec(ROOT / "specs" / "trimmed_comparator.toml")
    trim = spec["trim"]
    sizes = stage.read_sizes(ROOT / "specs" / "ota5t_first_cut.toml")
    return {"cell": "trimmed_comparator", "ports": list(trimmed_comparator.PORTS), "stage": stage.sizing_record(sizes),
            "trim": {"unit_w_um": 0.72, "unit_l_um": trim["unit_l"], "unit_stack": trim["unit_stack"], "switch_w": 0.72}
            | {key: trim[key] for key in ("switch_l", "steer_w", "steer_l", "tsum_v")},
            "inverter": spec["inverter"]}


@pytest.fixture(scope="module")
def built(record, tmp_path_factory):
    folder = tmp_path_factory.mktemp("trimmed_layout")
    stage_layout.write(record["stage"], folder / "ota5t.gds")
    drawn = layout.write(record, folder / "ota5t.gds", folder / "trimmed_comparator.gds")
    library = gdstk.read_gds(str(folder / "trimmed_comparator.gds"))
    return folder, drawn, {cell.name: cell for cell in library.cells}


def unit_fingers(drawn):
    """(bit, unit, gate net, x, y) of every unit finger of the drawn array."""
    found = []
    for row in drawn.cells[layout.UNITS_CELL].rows:
        for island in row.islands:
            for index, tag in enumerate(island.tags):
                if tag != "D":
                    bit, unit = map(int, tag.split("_"))
                    found.append((bit, unit, island.gates[index], island.gate_x(index), island.y))
    return found


def test_ports_and_probed_nets_are_labelled_on_metal_in_the_top_cell(built):
    _, _, cells = built
    labels = cells["trimmed_comparator"].labels
    assert {label.text for label in labels} == set(trimmed_comparator.PORTS) | {"out", "mir", "tsum"}
    assert {(label.layer, label.texttype) for label in labels} <= set(L.TEXT.values())


def test_stage_is_one_instance_of_the_cell_that_aal_layout_ota5t_draws(built, record):
    _, _, cells = built
    references = [reference.cell.name for reference in cells["trimmed_comparator"].references]
    assert references.count("ota5t") == 1
    layout.check_stage(cells["ota5t"], stage_layout.draw(record["stage"]))


def test_a_stage_drawn_from_other_sizes_is_refused(record, tmp_path):
    other = copy.deepcopy(record)
    other["stage"]["devices"]["m5"]["w"] += 0.5
    stage_layout.write(other["stage"], tmp_path / "ota5t.gds")
    with pytest.raises(layout.LayoutError, match="not the cell that the block's stage sizing draws"):
        layout.write(record, tmp_path / "ota5t.gds", tmp_path / "trimmed_comparator.gds")
    assert not (tmp_path / "trimmed_comparator.gds").exists()


def test_unit_order_puts_each_bit_symmetric_about_the_middle():
    assert layout.unit_order(5) == FIVE_BITS
    for bits in (1, 3, 5, 6):
        order = layout.unit_order(bits)
        assert Counter(order) == {bit: 2 ** bit for bit in range(bits)}
        assert order == order[::-1]


@pytest.mark.parametrize("bits, columns", [(5, 3), (5, 5), (5, 7), (5, 1), (3, 3), (6, 5)])
def test_every_unit_appears_once_and_every_bit_is_centred(bits, columns):
    slots = layout.array_slots(bits, columns)
    places = [(row, column, place) for row, line in enumerate(slots) for column, place in enumerate(line)
              if place is not None]
    assert sorted(place for _, _, place in places) == [(bit, unit) for bit in range(bits) for unit in range(2 ** bit)]
    centre = ((len(slots) - 1) / 2, (columns - 1) / 2)
    for bit in range(bits):
        mine = [(row, column) for row, column, place in places if place[0] == bit]
        assert abs(sum(row for row, _ in mine) / len(mine) - centre[0]) < 0.5
        assert abs(sum(column for _, column in mine) / len(mine) - centre[1]) < 0.5


def test_an_even_column_count_is_refused():
    with pytest.raises(layout.LayoutError, match="odd number of columns"):
        layout.array_slots(5, 4)


def test_drawn_array_holds_31_units_each_with_its_own_switch_centred_within_half_a_unit(built, record):
    _, drawn, _ = built
    fingers = unit_fingers(drawn)
    stack = record["trim"]["unit_stack"]
    assert Counter((bit, unit) for bit, unit, *_ in fingers) == {
        (bit, unit): stack + 1 for bit in range(5) for unit in range(2 ** bit)}
    switches = Counter(bit for bit, _, gate, _, _ in fingers if gate != "ibias")
    assert switches == {bit: 2 ** bit for bit in range(5)}
    assert {gate for bit, _, gate, _, _ in fingers if gate != "ibias"} == {f"t{bit}_b" for bit in range(5)}

    sources = [(bit, x, y) for bit, _, gate, x, y in fingers if gate == "ibias"]
    xs, ys = [x for _, x, _ in sources], [y for _, _, y in sources]
    centre = ((min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2)
    island = drawn.cells[layout.UNITS_CELL].rows[0].islands[1]
    pitch = island.strip_x(stack + 1) - island.strip_x(0)
    for bit in range(5):
        mine = [(x, y) for here, x, y in sources if here == bit]
        assert abs(sum(x for x, _ in mine) / len(mine) - centre[0]) < pitch / 2
        assert abs(sum(y for _, y in mine) / len(mine) - centre[1]) < pitch / 2


def test_switch_and_stack_share_a_diffusion_with_their_own_lengths_and_no_inner_contact(built, record):
    _, drawn, _ = built
    island = next(island for row in drawn.cells[layout.UNITS_CELL].rows for island in row.islands
                  if "4_0" in island.tags)
    first = island.tags.index("4_0")
    unit = range(first, first + record["trim"]["unit_stack"] + 1)
    lengths = sorted(island.gate_span(index)[1] - island.gate_span(index)[0] for index in unit)
    assert lengths == [1000] + [round(record["trim"]["unit_l_um"] * 1000)] * record["trim"]["unit_stack"]
    inner = [island.strips[index] for index in range(first + 1, first + record["trim"]["unit_stack"] + 1)]
    assert inner == [None] * record["trim"]["unit_stack"]


def test_units_drawn_from_the_sizer_output_follow_a_changed_drain(record, monkeypatch):
    written = trimmed_comparator.trim_groups

    def msb_apart(spec, design):
        groups = written(spec, design)
        return {label: [line.replace(" tsum ", " tsum_msb ", 1) if line.startswith("xmsw4_") else line
                        for line in lines] for label, lines in groups.items()}

    monkeypatch.setattr(trimmed_comparator, "trim_groups", msb_apart)
    drawn = layout.draw(record)
    outputs = Counter()
    for row in drawn.cells[layout.UNITS_CELL].rows:
        for island in row.islands:
            for index, net in enumerate(island.strips):
                if net in ("tsum", "tsum_msb"):
                    neighbours = island.tags[max(index - 1, 0):index + 1]
                    outputs.update((net, int(tag.split("_")[0]) == 4) for tag in neighbours if tag != "D")
    assert set(outputs) == {("tsum_msb", True), ("tsum", False)}
    assert "tsum_msb" not in drawn.tracks


@pytest.mark.parametrize("change, message", [
    (lambda record: record.pop("trim"), "lacks 'trim'"),
    (lambda record: record["trim"].pop("switch_l"), "lacks 'switch_l'"),
    (lambda record: record["trim"].update(switch_w=0.84), "can't share one diffusion"),
    (lambda record: record["trim"].update(unit_w_um=0.4213), "grid"),
    (lambda record: record.update(cell="slope_comparator"), "not of cell trimmed_comparator"),
])
def test_a_sizing_that_the_layout_cannot_draw_is_refused(record, change, message):
    other = copy.deepcopy(record)
    change(other)
    with pytest.raises(layout.LayoutError, match=message):
        layout.draw(other)


def test_guard_ring_rule_passes_on_the_block(built):
    folder, _, _ = built
    gds = folder / "trimmed_comparator.gds"
    rule = ROOT / "rules" / "guard_ring.py"
    done = subprocess.run([sys.executable, str(rule), str(gds), "--cell", "trimmed_comparator"], capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "guard_ring: PASS" in done.stdout


def test_cli_draws_the_block_and_says_what_it_lacks(built, record, tmp_path, capsys):
    folder, _, _ = built
    sizing = tmp_path / "sizing.json"
    sizing.write_text(json.dumps(record))
    assert main(["layout", "trimmed-comparator", "--sizing", str(sizing), "--stage", str(folder / "ota5t.gds"),
                 "--out", str(tmp_path / "out.gds")]) == 0
    assert (tmp_path / "out.gds").is_file()
    code = main(["layout", "trimmed-comparator", "--sizing", str(sizing), "--stage", str(tmp_path / "none.gds"),
                 "--out", str(tmp_path / "other.gds")])
    assert code == 2
    assert "run 'aal layout ota5t' first" in capsys.readouterr().err
    sizing.write_text(json.dumps(record | {"trim": record["trim"] | {"switch_w": 0.84}}))
    assert main(["layout", "trimmed-comparator", "--sizing", str(sizing), "--stage", str(folder / "ota5t.gds"),
                 "--out", str(tmp_path / "other.gds")]) == 2
    assert "can't share one diffusion" in capsys.readouterr().err
    assert not (tmp_path / "other.gds").exists()
