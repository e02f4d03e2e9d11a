import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("crossings", ROOT / "tools" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)
CrossingError = crossings.CrossingError

GAIN = crossings.Row("gain", "ac", "gain_db", "dB", minimum=45)
UGF = crossings.Row("ugf", "ac", "ugf_mhz", "MHz", minimum=10)
OFFSET = crossings.Row("offset", "offset", "vos_mv", "mV", minimum=-4, maximum=4)
PHASE = crossings.Row("phase_margin", "loop", "pm_deg", "deg", minimum=60)
SUPPLY = crossings.Row("supply", "supply", "idd_ua", "uA", maximum=22)
STARTUP = crossings.Row("startup", "startup", "settle_us", "us", maximum=2)
ROWS = [GAIN, UGF, OFFSET, PHASE, SUPPLY, STARTUP]
GOOD = {"gain": 46.7, "ugf": 11.4, "offset": (-0.5, 2.1), "phase_margin": 73.9, "supply": 20.7, "startup": 0.72}

OUTPUT = """\
ac tt: gain_db=46.729, ugf=1.1679e+07, ugf_mhz=11.679
ac ss_cold vdd=1.71: gain_db=47.409, ugf=1.246e+07, ugf_mhz=12.46
offset ss_cold mismatch: vos_mv=0.36727..1.8569(sigma 0.433)
row gain, met: 46.72862 dB (at least 45) at tt; 2 values from 46.729 to 47.409
row offset, met: 2.175768 mV (at least -4, at most 4) at ss_cold, 3sigma of 20 samples; 2 values from -0.42237 to 2.1758
Not a sign-off. Extracted netlists; runs in build/crossings/runs/probe/spec
"""


def case(name, **figures):
    return crossings.Case("process", name, name, "tt", 27, 1.8, 0.55, GOOD | figures)


# limits

def test_binding_rows_of_the_locked_limits():
    rows = crossings.binding_rows(ROOT / "signoff" / "ota5t.limits.toml")
    assert {row.name: (row.bench, row.figure, row.minimum, row.maximum) for row in rows} == {
        "gain": ("ac", "gain_db", 45, None), "ugf": ("ac", "ugf_mhz", 10, None),
        "offset": ("offset", "vos_mv", -4, 4), "phase_margin": ("loop", "pm_deg", 60, None),
        "supply": ("supply", "idd_ua", None, 22), "startup": ("startup", "settle_us", None, 2)}


def test_binding_rows_of_a_garbled_file_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[spec]\nname = 'gain'\n")
    with pytest.raises(CrossingError, match="no \\[\\[spec\\]\\] rows"):
        crossings.binding_rows(path)


@pytest.mark.parametrize("name, inside, outside", [
    ("gain", 45.0, 44.999), ("ugf", 10.0, 9.999), ("phase_margin", 60.0, 59.99),
    ("supply", 22.0, 22.001), ("startup", 2.0, 2.001),
    ("offset", (-4.0, 4.0), (-4.001, 1.0)), ("offset", (-1.0, 3.999), (-1.0, 4.001)),
])
def test_a_figure_just_past_each_limit_misses(name, inside, outside):
    assert crossings.misses(ROWS, GOOD | {name: inside}) == []
    lost = crossings.misses(ROWS, GOOD | {name: outside})
    assert [row.name for row, _ in lost] == [name]
    assert lost[0][1] < 0


def test_a_missing_figure_fails():
    figures = dict(GOOD)
    del figures["startup"]
    with pytest.raises(CrossingError, match="no figure for row startup"):
        crossings.misses(ROWS, figures)


def test_a_figure_that_is_not_a_number_fails():
    with pytest.raises(CrossingError, match="not a number"):
        crossings.misses(ROWS, GOOD | {"gain": math.nan})


@pytest.mark.parametrize("row, low, high", [(GAIN, 45.6, 46.8), (SUPPLY, 20.85, 20.3), (OFFSET, (-0.3, 2.3), (-0.6, 1.9))])
def test_worst_case_in_both_orders(row, low, high):
    poor, rich = case("poor", **{row.name: low}), case("rich", **{row.name: high})
    assert crossings.worst_case(row, [poor, rich])[0] is poor
    assert crossings.worst_case(row, [rich, poor])[0] is poor


def test_worst_case_without_a_figure_fails():
    broken = case("broken")
    del broken.figures["ugf"]
    with pytest.raises(CrossingError, match="broken: no figure for row ugf"):
        crossings.worst_case(UGF, [case("fine"), broken])


# common-mode range

def test_range_with_both_edges_inside_the_sweep():
    passes = {0.40: False, 0.45: True, 0.50: True, 0.55: True, 0.60: True, 0.65: False, 0.70: True}
    assert crossings.common_mode_range(passes, 0.55) == (0.45, 0.60, 0.40, 0.65)


def test_range_reaching_the_sweep_ends():
    passes = {step: True for step in (0.40, 0.55, 0.70)}
    assert crossings.common_mode_range(passes, 0.55) == (0.40, 0.70, None, None)


def test_range_fails_at_the_nominal_step():
    assert crossings.common_mode_range({0.50: True, 0.55: False, 0.60: True}, 0.55) is None


def test_range_without_the_nominal_step_fails():
    with pytest.raises(CrossingError, match="nominal common mode 0.55"):
        crossings.common_mode_range({0.50: True, 0.60: True}, 0.55)


def test_overall_range_in_both_orders():
    narrow, wide = (0.50, 0.65, 0.45, 0.70), (0.45, 0.70, 0.40, None)
    assert crossings.overall_range({"ss_hot": narrow, "tt": wide}) == (0.50, 0.65, "ss_hot", "ss_hot")
    assert crossings.overall_range({"tt": wide, "ss_hot": narrow}) == (0.50, 0.65, "ss_hot", "ss_hot")
    assert crossings.overall_range({"tt": wide, "ss_hot": None}) is None


def test_edge_between_two_steps():
    assert crossings.edge_between(0.50, 0.2, 0.45, -0.8) == pytest.approx(0.49)
    with pytest.raises(CrossingError, match="no edge"):
        crossings.edge_between(0.50, -0.2, 0.45, -0.8)


def test_gain_from_two_outputs():
    assert crossings.gain_from_steps(0.5, 0.5 + 100 * 20e-6, 20e-6) == pytest.approx(40)
    with pytest.raises(CrossingError, match="give no gain"):
        crossings.gain_from_steps(0.5, 0.4999, 20e-6)
    with pytest.raises(CrossingError, match="not a number"):
        crossings.gain_from_steps(0.5, math.nan, 20e-6)


def test_differing_figures():
    assert crossings.differing({"gain": 46.729, "ugf": 11.448}, {"gain": 46.729, "ugf": 11.448}) == []
    assert crossings.differing({"gain": 46.729, "ugf": 11.448}, {"gain": 46.75, "ugf": 11.448}) == ["gain"]
    assert crossings.differing({"gain": 46.729}, {"gain": 46.729, "ugf": 11.448}) == ["ugf"]


# signoff output

def test_output_is_read():
    runs, rows = crossings.parse_output(OUTPUT)
    assert crossings.figure(runs, "ac", "tt", (), "ugf_mhz") == 11.679
    assert crossings.figure(runs, "ac", "ss_cold", (("vdd", 1.71),), "gain_db") == 47.409
    assert crossings.figure(runs, "offset", "ss_cold", (), "vos_mv", mismatch=True) == (0.36727, 1.8569, 0.433)
    assert crossings.spread(rows, "offset") == (-0.42237, 2.1758)


@pytest.mark.parametrize("line", [
    "ac tt gain_db=46.729",
    "ac tt: gain_db=46.7x29",
    "ac tt: gain_db=none, ugf_mhz=11.679",
    "ac tt: no line 'name = number' was printed",
    "ac tt: 1 of 3 runs failed: ngspice error; see run.log",
    "startup tt: settle_us=0.7, and 4 more",
    "note: something else",
])
def test_a_garbled_line_fails(line):
    with pytest.raises(CrossingError):
        crossings.parse_output(line + "\n" + OUTPUT)


def test_output_without_its_closing_line_fails():
    with pytest.raises(CrossingError, match="did not finish"):
        crossings.parse_output(OUTPUT.rsplit("Not a sign-off", 1)[0])


def test_a_figure_the_call_did_not_print_fails():
    runs, rows = crossings.parse_output(OUTPUT)
    with pytest.raises(CrossingError, match="printed no pm_deg"):
        crossings.figure(runs, "ac", "tt", (), "pm_deg")
    with pytest.raises(CrossingError, match="no summary line for bench loop"):
        crossings.figure(runs, "loop", "tt", (), "pm_deg")
    with pytest.raises(CrossingError, match="no line for row supply"):
        crossings.spread(rows, "supply")
    with pytest.raises(CrossingError, match="can't read mean"):
        crossings.spread(rows, "gain")


# decks

def test_common_mode_deck():
    text = "* title\nxdut vdd 0 inp inn out ibias vdd ota5t\nvinp inp 0 dc 0.55 ac 0.5\n.end\n"
    deck = crossings.common_mode_deck(text, 0.55)
    assert "vinp inp 0 dc {vcm} ac 0.5" in deck
    assert deck.startswith("* title\n* written by tools/crossings.py")


@pytest.mark.parametrize("text", [
    "* title\nvin inp 0 0.55\n.end\n",
    "* title\nvinp inp 0 0.5\n.end\n",
    "* title\nvinp inp 0 0.55\nvinp inp 0 0.55\n.end\n",
])
def test_common_mode_deck_without_one_input_source_fails(text):
    with pytest.raises(CrossingError):
        crossings.common_mode_deck(text, 0.55)


# document

def test_document_names_a_miss_and_the_range():
    stage = {"pair_fingers": 200, "pair_w": 5.0, "pair_l": 1.0, "load_fingers": 1, "load_w": 8.6, "load_l": 4.0,
             "vcm": 0.55, "vdd": 1.8, "commit": "nokit00", "layout_sha": "0" * 12, "schematic_sha": "1" * 12}
    cases = [case("fs_hot", gain=44.9), case("sf_hot")]
    for corner in crossings.SIGNED:
        for vcm in crossings.SWEEP:
            figures = GOOD | {"systematic": 0.8, "gain": 44.0 if vcm < 0.5 else 46.0}
            cases.append(crossings.Case("common_mode", f"{corner} {vcm:.2f} V", corner, "tt", 27, 1.8, vcm, figures))
        cases.append(crossings.Case("signed", corner, corner, "tt", 27, 1.8, 0.55, dict(GOOD)))
    ranges = crossings.judge_ranges(ROWS, cases, 0.55)
    calls = {"signed": "signoff sim a", "process": "signoff sim b", "low_supply": "signoff sim c",
             "offset": ["signoff sim d"], "common_mode": "signoff sim e"}
    text = crossings.render(stage, crossings.ordered(ROWS), calls, cases, ranges, None, "tools/crossings.py")
    assert "| fs_hot | gain | 44.90 dB | >= 45 | 0.10 dB (0.2 %) |" in text
    assert "from 0.50 to 0.70 V" in text
    assert "Of the 2 process, temperature and low-supply crossings, 1 meets every binding row" in text
