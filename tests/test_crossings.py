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


# slope comparator

INL = crossings.Row("inl", "conversion", "inl_lsb", "LSB", minimum=-1, maximum=1)
DNL_ZERO = crossings.Row("dnl_zero", "conversion", "dnl_zero_lsb", "LSB", minimum=-0.5, maximum=0.5)
OVERFLOW = crossings.Row("overflow", "conversion", "count_full", "counts", maximum=511)
SPAN = crossings.Row("span", "conversion", "span_counts", "counts", minimum=200)
CURRENT = crossings.Row("supply", "supply", "idd_ua", "uA", maximum=26)
SLOPE_ROWS = [INL, DNL_ZERO, OVERFLOW, SPAN, CURRENT]
SLOPE_GOOD = {"inl": 0.116, "dnl_zero": 0.0019, "overflow": 393, "span": 351.2, "supply": 24.3}
BLOCK = {"resistor_um": 144.42, "ramp_pf": 4.134, "ramp_na": 65.1, "commit": "nokit00", "layout_sha": "0" * 12,
         "stage_sha": "1" * 12, "schematic_sha": "2" * 12}

SLOPE_OUTPUT = """\
conversion tt: release=4.1005e-06, trip1=6.0636e-06, t_code1=1.9631e-06, trip3=6.1973e-06, t_code3=2.0968e-06, \
trip128=1.455e-05, t_code128=1.0449e-05, trip253=2.2886e-05, t_code253=1.8786e-05, count_full=375, span_counts=333.78, \
inl_lsb=0.11696, dnl_zero_lsb=0.0018829, gain_error_pct=33.513
conversion ss_cold_1v71: no trip time at code 253; the comparator did not trip; see build/runs/ss_cold_1v71/run.log
supply tt: idd_ua=24.326
supply ss_cold_1v71: idd_ua=24.01
row inl, met: 0.11696 LSB (at least -1, at most 1) at tt
row supply, met: 24.326 uA (at most 26) at tt; 2 values from 24.01 to 24.326
Not a sign-off. Extracted netlists; runs in build/slope_crossings/runs/probe/spec
"""


VALUES = {("inl", "tt"): 0.116963, ("dnl_zero", "tt"): 0.00188291, ("overflow", "tt"): 375.0,
          ("span", "tt"): 333.784, ("supply", "tt"): 24.32612, ("supply", "ss_cold_1v71"): 24.0104}


def slope_case(name, group="crossings", **figures):
    return crossings.Case(group, name, name, "ss", -40, 1.8, None, SLOPE_GOOD | figures, "high")


def test_binding_rows_of_the_slope_limits():
    rows = crossings.ordered(crossings.binding_rows(ROOT / "signoff" / "slope_comparator.limits.toml"),
                             crossings.SLOPE_ROW_ORDER)
    assert rows == SLOPE_ROWS


def test_corners_of_the_slope_limits():
    corners = {corner.name: corner for corner in crossings.read_corners(ROOT / "signoff" / "slope_comparator.limits.toml")}
    assert len(corners) == 7
    assert corners["ss_hot_rc_high"] == crossings.Corner("ss_hot_rc_high", "ss", 125, 1.8, "high")
    assert corners["tt"].sections is None


@pytest.mark.parametrize("text, message", [
    ('[[corner]]\nname = "odd"\nprocess = "ss"\nvdd = 1.8\ntemp = 125\nres = "low"\ncap = "high"\n', "res 'low' and cap"),
    ('[[corner]]\nname = "odd"\nprocess = "ss"\nvdd = 1.8\n', "KeyError"),
    ('[[corner]\nname = "odd"\n', "TOMLDecodeError"),
    ('[[corner]]\nname = "odd"\nprocess = "nokit"\nvdd = 1.8\ntemp = 27\n', "not a name and process"),
])
def test_a_garbled_corner_fails(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(CrossingError, match=message):
        crossings.read_corners(path)


def test_corner_lines():
    assert crossings.Corner("ff_hot_rc_low_1v71", "ff", 125, 1.71, "low").lines() == [
        "[[corner]]", 'name = "ff_hot_rc_low_1v71"', 'process = "ff"', "vdd = 1.71", "temp = 125",
        'res = "low"', 'cap = "low"']
    assert not any(line.startswith("res") for line in crossings.Corner("tt_hot", "tt", 125, 1.8).lines())
    with pytest.raises(CrossingError, match="sections 'hh'"):
        crossings.Corner("tt_hh", "tt", 27, 1.8, "hh").lines()


def test_every_crossing_has_a_corner_of_its_own():
    names = [corner.name for corner in crossings.SLOPE_CROSSINGS]
    locked = [corner.name for corner in crossings.read_corners(ROOT / "signoff" / "slope_comparator.limits.toml")]
    assert len(names) == len(set(names)) == 20
    assert not set(names) & set(locked)
    for corner in crossings.SLOPE_CROSSINGS:
        corner.lines()


@pytest.mark.parametrize("name, inside, outside", [
    ("inl", 1.0, 1.0001), ("inl", -1.0, -1.0001), ("dnl_zero", 0.5, 0.5001), ("dnl_zero", -0.5, -0.5001),
    ("overflow", 511, 512), ("span", 200.0, 199.99), ("supply", 26.0, 26.001),
])
def test_a_slope_figure_just_past_each_limit_misses(name, inside, outside):
    assert crossings.case_misses(SLOPE_ROWS, slope_case("inside", **{name: inside})) == []
    lost = crossings.case_misses(SLOPE_ROWS, slope_case("outside", **{name: outside}))
    assert [row.name for row, _ in lost] == [name]
    assert lost[0][1] < 0


@pytest.mark.parametrize("name, poor, rich", [
    ("inl", -0.21, 0.15), ("dnl_zero", 0.0064, -0.0019), ("overflow", 506, 393), ("span", 266.6, 351.2),
    ("supply", 24.52, 24.06),
])
def test_slope_worst_in_both_orders(name, poor, rich):
    low, high = slope_case("poor", **{name: poor}), slope_case("rich", **{name: rich})
    assert crossings.slope_worst(SLOPE_ROWS, [low, high])[name][0] is low
    assert crossings.slope_worst(SLOPE_ROWS, [high, low])[name][0] is low


def test_a_failed_run_is_a_miss_of_its_rows():
    failed = {}
    runs, _ = crossings.parse_output(SLOPE_OUTPUT, failed)
    assert list(failed) == [("conversion", "ss_cold_1v71", (), False)]
    corner = crossings.Corner("ss_cold_1v71", "ss", -40, 1.71)
    case = crossings.slope_case("crossings", corner, SLOPE_ROWS, runs, failed, VALUES)
    assert "did not trip" in case.failed["conversion"]
    assert case.figures == {"supply": 24.0104}
    assert [(row.name, value) for row, value in crossings.case_misses(SLOPE_ROWS, case)] == [
        ("inl", None), ("dnl_zero", None), ("overflow", None), ("span", None)]
    typical = crossings.slope_case("crossings", crossings.Corner("tt", "tt", 27, 1.8), SLOPE_ROWS, runs, failed, VALUES)
    assert typical.failed == {}
    assert typical.figures == {"inl": 0.116963, "dnl_zero": 0.00188291, "overflow": 375, "span": 333.784,
                               "supply": 24.32612}


@pytest.mark.parametrize("values, message", [
    (VALUES | {("span", "tt"): 334.2}, "span at tt is 334.2 in the values table and 333.78 on the summary line"),
    ({key: value for key, value in VALUES.items() if key != ("overflow", "tt")}, "holds no overflow at tt"),
])
def test_a_values_table_that_disagrees_or_lacks_a_figure_fails(values, message):
    runs, _ = crossings.parse_output(SLOPE_OUTPUT, {})
    with pytest.raises(CrossingError, match=message):
        crossings.slope_case("crossings", crossings.Corner("tt", "tt", 27, 1.8), SLOPE_ROWS, runs, {}, values)


def test_values_table_is_read(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ninl,ss_cold_rc_high,0.138496,LSB,layout\n"
                    "overflow,ss_cold_rc_high,480.0,counts,layout\n")
    assert crossings.read_values(path) == {("inl", "ss_cold_rc_high"): 0.138496, ("overflow", "ss_cold_rc_high"): 480}


@pytest.mark.parametrize("text, message", [
    ("row,where,value\ninl,tt,0.1\n", "not a table of values"),
    ("", "not a table of values"),
    ("row,where,value,unit,netlist\ninl,tt,0.1,LSB,schematic\n", "from the schematic netlist"),
    ("row,where,value,unit,netlist\ninl,tt,none,LSB,layout\n", "not a number"),
    ("row,where,value,unit,netlist\ninl,tt,nan,LSB,layout\n", "given twice"),
    ("row,where,value,unit,netlist\ninl,tt,0.1,LSB,layout\ninl,tt,0.2,LSB,layout\n", "given twice"),
    ("row,where,value,unit,netlist\ninl,tt,0.1,LSB\n", "can't read the line"),
])
def test_a_garbled_values_table_fails(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(CrossingError, match=message):
        crossings.read_values(path)


def test_a_missing_values_table_fails(tmp_path):
    with pytest.raises(CrossingError, match="no values can be read"):
        crossings.read_values(tmp_path / "values.csv")


def test_a_failed_run_fails_the_output_unless_collected():
    with pytest.raises(CrossingError, match="can't read the figure"):
        crossings.parse_output(SLOPE_OUTPUT)


@pytest.mark.parametrize("line", [
    "conversion ff_cold: inl_lsb=0.1x, span_counts=351.2",
    "conversion ff_cold: count_full=393, and 4 more",
    "conversion ff_cold: did not trip",
])
def test_a_garbled_line_fails_while_collecting_failed_runs(line):
    with pytest.raises(CrossingError):
        crossings.parse_output(line + "\n" + SLOPE_OUTPUT, {})


def test_a_corner_without_its_summary_line_fails():
    runs, _ = crossings.parse_output(SLOPE_OUTPUT, {})
    with pytest.raises(CrossingError, match="no summary line for bench conversion at ff_cold"):
        crossings.slope_case("crossings", crossings.Corner("ff_cold", "ff", -40, 1.8), SLOPE_ROWS, runs, {}, VALUES)


# study folder and document

def test_copy_views_records_the_commit_of_the_views(tmp_path):
    root = tmp_path / "views"
    (root / "slope_comparator" / "benches").mkdir(parents=True)
    (root / "slope_comparator" / "benches" / "conversion.sp").write_text("* conversion\n")
    (root / "gds").mkdir()
    (root / "gds" / "ota5t.gds").write_bytes(b"gds")
    (root / "commit.txt").write_text("nokit00\n")
    target = tmp_path / "block"
    crossings.copy_views(root, ("slope_comparator", "gds/ota5t.gds"), target)
    assert (target / "slope_comparator" / "benches" / "conversion.sp").read_text() == "* conversion\n"
    assert (target / "gds" / "ota5t.gds").read_bytes() == b"gds"
    assert (target / "commit.txt").read_text() == "nokit00\n"


def test_copy_views_without_a_view_fails(tmp_path):
    (tmp_path / "views").mkdir()
    with pytest.raises(CrossingError, match="lacks the signed views"):
        crossings.copy_views(tmp_path / "views", ("gds/slope_comparator.gds",), tmp_path / "block")
    assert not (tmp_path / "block").exists()


def test_read_block_without_its_views_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "SLOPE_BLOCK", tmp_path / "block")
    with pytest.raises(CrossingError, match="is missing; run with --copy-block"):
        crossings.read_block()


DOCUMENT = "# slope_comparator\n\nThe block.\n\n## Layout\n\nDrawn.\n\n## Run time\n\nFast.\n"


def test_a_section_goes_in_before_its_heading_and_is_then_replaced():
    placed = crossings.place_section(DOCUMENT, "## Crossings\n\nFirst.\n", "Run time")
    assert placed == "# slope_comparator\n\nThe block.\n\n## Layout\n\nDrawn.\n\n## Crossings\n\nFirst.\n\n## Run time\n\nFast.\n"
    again = crossings.place_section(placed, "## Crossings\n\nSecond.\n", "Run time")
    assert again == placed.replace("First.", "Second.")
    last = crossings.place_section(placed.replace("## Run time\n\nFast.\n", ""), "## Crossings\n\nLast.\n", "Run time")
    assert last.endswith("## Crossings\n\nLast.\n") and "First." not in last


def test_a_section_without_its_heading_place_goes_last():
    assert crossings.place_section(DOCUMENT, "## Crossings\n\nFirst.\n", "Results").endswith("Fast.\n\n## Crossings\n\nFirst.\n")


@pytest.mark.parametrize("document, section", [
    (DOCUMENT, "Crossings\n\nNo heading.\n"),
    (DOCUMENT, ""),
    (DOCUMENT + "\n## Crossings\n\nOne.\n\n## Crossings\n\nTwo.\n", "## Crossings\n\nThree.\n"),
])
def test_a_section_that_cannot_be_placed_fails(document, section):
    with pytest.raises(CrossingError):
        crossings.place_section(document, section, "Run time")


def test_slope_section_names_a_miss_and_marks_the_least_margin():
    cases = [slope_case("tt", group="signed"), slope_case("ss_hot", group="signed", supply=26.2),
             slope_case("ss_cold_rc_high", span=450.8, overflow=502),
             slope_case("ff_hot_rc_high_1v71", overflow=512), slope_case("sf_cold_rc_low", span=266.6)]
    cases.append(crossings.Case("crossings", "ss_cold_1v71", "ss_cold_1v71", "ss", -40, 1.71, None,
                                {"supply": 24.01}, None, {"conversion": "no trip at code 253"}))
    calls = {"signed": "signoff sim a", "crossings": "signoff sim b"}
    text = crossings.slope_section(BLOCK, SLOPE_ROWS, calls, cases, "tools/crossings.py --block slope_comparator")
    assert text.startswith("## Crossings\n")
    assert "2 of the 4 crossings miss a binding row, and 2 meet every binding row." in text
    assert "The least margin is that of overflow at ff_hot_rc_high_1v71, 512 counts against <= 511 counts, " \
           "1 counts or 0.2 % outside the limit." in text
    assert "| ff_hot_rc_high_1v71 | overflow | 512 counts | <= 511 | 1 counts (0.2 %) |" in text
    assert "| ss_cold_1v71 | inl | run failed: no trip at code 253 | within -1 to 1 | |" in text
    assert "| sf_cold_rc_low | ss | -40 | 1.8 | high | 0.116 | 0.0019 | 393 | **266.6** | 24.30 |" in text
    assert "| ss_cold_1v71 | ss | -40 | 1.71 | typical | run failed | run failed | run failed | run failed | 24.01 |" in text
    assert "| ss_cold_rc_high | ss | -40 | 1.8 | high | **0.116** | **0.0019** | 502 | 450.8 | **24.30** |" in text
    assert "| overflow | <= 511 counts | ff_hot_rc_high_1v71 | 512 counts | -1 counts (0.2 %) |" in text
    assert "| tt | ss | -40 | 1.8 | high | 0.116 |" in text
    assert "1 of them miss a binding row there" in text
    assert "| ss_hot | supply | 26.20 uA | <= 26 | 0.20 uA (0.8 %) |" in text
