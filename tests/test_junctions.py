import json

import numpy as np
import pytest

from aal import characterize
from aal.characterize import FINGER_UM, JUNCTION_TOLERANCE, CharacterizeError, junction_figures, junction_geometries
from aal.tables import TableError, load_junctions

MODELS = {"file": "sky130A/libs.tech/combined/sky130.lib.spice", "sha256": "a" * 64, "section_sha256": "b" * 64}
REVERSE = np.round(np.arange(19) * 0.1, 9)
TEMPERATURES = (-40.0, 27.0)
# figures at 0 V and their slopes per volt, loosely those of the kit's pfet
START = {"area_f_per_um2": 7.4e-16, "perimeter_f_per_um": 9.9e-17, "gate_edge_f_per_um": 2.4e-16}
SLOPE = {"area_f_per_um2": -1.5e-16, "perimeter_f_per_um": -1.6e-17, "gate_edge_f_per_um": -7e-17}


def figures(temperature_step=1e-17):
    return {name: np.array([[START[name] + SLOPE[name] * volts + temperature_step * index for volts in REVERSE]
                            for index in range(len(TEMPERATURES))]) for name in START}


def record(**changes):
    table = {name: array.tolist() for name, array in figures().items()}
    data = {
        "ngspice": "45",
        "command": "aal characterize --device pfet_01v8 --L 1 --corners tt --temps -40,27",
        "models": {"tt": MODELS},
        "finger": {"w_um": 5.0, "l_um": 1.0},
        "quantity": "capbd",
        "reverse_v": REVERSE.tolist(),
        "temperatures_c": list(TEMPERATURES),
        "figures": list(START),
        "junctions": {"pfet_01v8": {"tt": table}},
    }
    data.update(changes)
    return data


def write(folder, data):
    (folder / "junctions.json").write_text(json.dumps(data))
    return folder


def expected(temperature_index, volts, area, perimeter, width):
    value = {name: START[name] + SLOPE[name] * volts + 1e-17 * temperature_index for name in START}
    return (value["area_f_per_um2"] * area + value["perimeter_f_per_um"] * (perimeter - width)
            + value["gate_edge_f_per_um"] * width)


def test_whole_junction_of_a_shared_and_an_end_strip(tmp_path):
    junctions = load_junctions(write(tmp_path, record()), "pfet_01v8", "tt", models=MODELS)
    assert junctions.capacitance(27, 0.5, 0.725, 5.29, 5) == pytest.approx(expected(1, 0.5, 0.725, 5.29, 5), rel=1e-12)
    assert junctions.capacitance(-40, 1.2, 1.45, 10.58, 5) == pytest.approx(expected(0, 1.2, 1.45, 10.58, 5), rel=1e-12)
    assert junctions.capacitance(27, 0.5, 1.218, 8.69, 8.4) == pytest.approx(expected(1, 0.5, 1.218, 8.69, 8.4), rel=1e-12)


def test_between_grid_points_is_linear(tmp_path):
    junctions = load_junctions(write(tmp_path, record()), "pfet_01v8", "tt", models=MODELS)
    low, high = junctions.capacitance(27, 0.5, 1, 6, 5), junctions.capacitance(27, 0.6, 1, 6, 5)
    assert junctions.capacitance(27, 0.55, 1, 6, 5) == pytest.approx((low + high) / 2, rel=1e-12)
    assert junctions.figure("area_f_per_um2", 27, 0.55) == pytest.approx(START["area_f_per_um2"]
                                                                          + SLOPE["area_f_per_um2"] * 0.55 + 1e-17)


@pytest.mark.parametrize("volts", [1.8001, -0.001])
def test_voltage_just_outside_the_sweep_fails(tmp_path, volts):
    junctions = load_junctions(write(tmp_path, record()), "pfet_01v8", "tt", models=MODELS)
    with pytest.raises(TableError, match=f"reverse voltage {volts:g} V lies outside the sweep, 0 to 1.8 V"):
        junctions.capacitance(27, volts, 0.725, 5.29, 5)
    assert junctions.capacitance(27, 1.8, 0.725, 5.29, 5) == pytest.approx(expected(1, 1.8, 0.725, 5.29, 5))
    assert junctions.capacitance(27, 0.0, 0.725, 5.29, 5) == pytest.approx(expected(1, 0.0, 0.725, 5.29, 5))


def test_temperature_off_the_table_fails(tmp_path):
    junctions = load_junctions(write(tmp_path, record()), "pfet_01v8", "tt", models=MODELS)
    with pytest.raises(TableError, match=r"temperature 125 C is not characterised \(-40, 27\)"):
        junctions.capacitance(125, 0.5, 0.725, 5.29, 5)


def test_unknown_figure_fails(tmp_path):
    junctions = load_junctions(write(tmp_path, record()), "pfet_01v8", "tt", models=MODELS)
    with pytest.raises(TableError, match="unknown junction figure 'cjsw'"):
        junctions.figure("cjsw", 27, 0.5)


def test_geometry_the_netlist_never_writes_fails(tmp_path):
    junctions = load_junctions(write(tmp_path, record()), "pfet_01v8", "tt", models=MODELS)
    with pytest.raises(TableError, match="pd 4.99 um is less than w 5 um"):
        junctions.capacitance(27, 0.5, 0.725, 4.99, 5)
    assert junctions.capacitance(27, 0.5, 0.725, 5, 5) == pytest.approx(expected(1, 0.5, 0.725, 5, 5))
    with pytest.raises(TableError, match="the area must not be negative"):
        junctions.capacitance(27, 0.5, -0.001, 5.29, 5)
    with pytest.raises(TableError, match="the width must be positive"):
        junctions.capacitance(27, 0.5, 0.725, 5.29, 0)


def test_missing_junction_table_fails_and_gives_the_command(tmp_path):
    with pytest.raises(TableError, match=rf"{tmp_path}/junctions.json: no junction table; run 'aal characterize "
                                         rf"--device pfet_01v8 --device nfet_01v8 .* --out {tmp_path}'"):
        load_junctions(tmp_path, "pfet_01v8", "tt", models=MODELS)


@pytest.mark.parametrize("key", ["sha256", "section_sha256"])
def test_junction_table_of_other_models_fails(tmp_path, key):
    folder = write(tmp_path, record())
    with pytest.raises(TableError, match=rf"junctions.json: built from other models \(tt {key} .*\); run 'aal "
                                         rf"characterize --device pfet_01v8 --L 1 --corners tt --temps -40,27 --out"):
        load_junctions(folder, "pfet_01v8", "tt", models={**MODELS, key: "c" * 64})


@pytest.mark.parametrize("garble, cause", [
    (lambda path: path.write_text("{not json"), "not a junction table"),
    (lambda path: path.write_bytes(b"\xff\xfe\x00"), "not a junction table"),
    (lambda path: write(path.parent, record(junctions={})), "not a junction table with pfet_01v8 tt"),
    (lambda path: write(path.parent, record(models={"ss": MODELS})), "not a junction table with pfet_01v8 tt"),
    (lambda path: write(path.parent, record(models={"tt": "stale"})), "not a junction table with pfet_01v8 tt"),
    (lambda path: write(path.parent, record(reverse_v=REVERSE[::-1].tolist())), "does not rise from 0 to 1.8 V"),
    (lambda path: write(path.parent, record(reverse_v=REVERSE[:-1].tolist())), "does not rise from 0 to 1.8 V"),
    (lambda path: write(path.parent, record(temperatures_c=[27.0])), r"has shape \(2, 19\), and the axes give \(1, 19\)"),
    (lambda path: write(path.parent, record(temperatures_c="hot")), "not a junction table"),
])
def test_garbled_junction_table_fails(tmp_path, garble, cause):
    garble(tmp_path / "junctions.json")
    with pytest.raises(TableError, match=f"junctions.json: .*{cause}.*aal characterize"):
        load_junctions(tmp_path, "pfet_01v8", "tt", models=MODELS)


@pytest.mark.parametrize("value", [float("nan"), 0.0, -1e-16])
def test_junction_table_with_a_figure_that_is_not_a_capacitance_fails(tmp_path, value):
    data = record()
    data["junctions"]["pfet_01v8"]["tt"]["perimeter_f_per_um"][1][3] = value
    text = json.dumps(data)
    (tmp_path / "junctions.json").write_text(text)
    with pytest.raises(TableError, match="perimeter_f_per_um of pfet_01v8 tt holds values that are not positive"):
        load_junctions(tmp_path, "pfet_01v8", "tt", models=MODELS)


def capacitances(none_error=None):
    """capbd of the four fingers from the synthetic figures, the finger without geometry off by none_error."""
    found = {}
    values = figures()
    for name, sizes in junction_geometries().items():
        area, perimeter = sizes if sizes else (0.0, FINGER_UM)
        found[name] = (values["area_f_per_um2"] * area + values["perimeter_f_per_um"] * (perimeter - FINGER_UM)
                       + values["gate_edge_f_per_um"] * FINGER_UM)
    for (temperature, volts), error in (none_error or {}).items():
        found["none"][temperature, volts] *= 1 + error
    return found


def test_figures_are_recovered_from_the_fingers():
    found = junction_figures(capacitances(), "deck.sp")
    for name, array in figures().items():
        assert found[name] == pytest.approx(array, rel=1e-9)


def test_finger_without_geometry_just_inside_the_tolerance_passes():
    junction_figures(capacitances({(1, 5): JUNCTION_TOLERANCE * 0.9}), "deck.sp")


def test_finger_without_geometry_just_past_the_tolerance_fails():
    with pytest.raises(CharacterizeError, match=r"deck.sp: the finger without ad, as, pd and ps holds .* at 0.5 V"):
        junction_figures(capacitances({(1, 5): JUNCTION_TOLERANCE * 1.1}), "deck.sp")


def test_finger_without_geometry_at_zero_bias_is_not_compared():
    junction_figures(capacitances({(0, 0): -0.4}), "deck.sp")


@pytest.mark.parametrize("errors, named", [
    ({(0, 3): 2e-3, (1, 12): 5e-3}, "1.2 V"),
    ({(0, 3): 5e-3, (1, 12): 2e-3}, "0.3 V"),
])
def test_worst_deviation_is_named_in_either_order(errors, named):
    with pytest.raises(CharacterizeError, match=f"at {named} reverse"):
        junction_figures(capacitances(errors), "deck.sp")


def test_fingers_that_give_no_capacitance_fail():
    found = capacitances()
    found["end"][0, 4] = np.nan
    with pytest.raises(CharacterizeError, match="capbd of the end finger holds values that are not finite"):
        junction_figures(found, "deck.sp")
    found = capacitances()
    found["end_double_area"] = found["end"].copy()
    with pytest.raises(CharacterizeError, match="area_f_per_um2 is not positive"):
        junction_figures(found, "deck.sp")


@pytest.mark.parametrize("lengths, chosen", [([0.5, 1.0, 2.0, 4.0], 1.0), ([2.0, 0.5], 2.0), ([0.5, 2.0], 0.5)])
def test_junction_length_is_1_um_when_swept_and_else_the_first(lengths, chosen):
    assert characterize.junction_length(lengths) == chosen


def raw_file(path, device="pfet_01v8", points=19, offset=0.0, names=None):
    """A binary raw file of one junction sweep with made-up capacitances."""
    names = names or ["v(dj)"] + [characterize.junction_probe(index, device) for index in range(4)]
    reverse = np.round(np.arange(points) * 0.1, 9) + offset
    columns = [characterize.DEVICES[device] * reverse] + [np.full(points, 1e-15 * (index + 1))
                                                          for index in range(len(names) - 1)]
    header = (f"Title: junction\nPlotname: DC transfer characteristic\nFlags: real\nNo. Variables: {len(names)}\n"
              f"No. Points: {points}\nVariables:\n")
    header += "".join(f"\t{index}\t{name}\tvoltage\n" for index, name in enumerate(names)) + "Binary:\n"
    path.write_bytes(header.encode() + np.stack(columns, axis=1).astype("<f8").tobytes())
    return path


def test_junction_raw_file_is_read_by_finger(tmp_path):
    found = characterize.read_junction(raw_file(tmp_path / "junction0.raw"), "pfet_01v8")
    assert list(found) == ["none", "shared", "end", "end_double_area"]
    assert found["end"] == pytest.approx(np.full(19, 3e-15))
    characterize.read_junction(raw_file(tmp_path / "junction1.raw", offset=9e-7), "pfet_01v8")


@pytest.mark.parametrize("change, cause", [
    ({"points": 18}, "18 points, and the junction sweep has 19"),
    ({"offset": 2e-6}, "the junction sweep is off the grid by 2e-06 V"),
    ({"names": ["v(dj)", "@m.xj1.msky130_fd_pr__pfet_01v8[capbd]"]}, r"no vector @m.xj2.msky130_fd_pr__pfet_01v8\[capbd\]"),
    ({"names": ["v(dj)", "@m.x1.msky130_fd_pr__pfet_01v8[capbd]"]}, r"no vector @m.xj1.msky130_fd_pr__pfet_01v8\[capbd\]"),
    ({"names": ["v(d)"] + [f"@m.xj{index}.msky130_fd_pr__pfet_01v8[capbd]" for index in range(1, 5)]}, r"no vector v\(dj\)"),
])
def test_junction_raw_file_off_the_sweep_fails(tmp_path, change, cause):
    with pytest.raises(CharacterizeError, match=cause):
        characterize.read_junction(raw_file(tmp_path / "junction0.raw", **change), "pfet_01v8")
