import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from aal import ngspice, trim_figures, trimmed_comparator
from aal.cli import main

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "trimmed_comparator.toml"
CARRIED = sorted({code for pair in trim_figures.CARRIES for code in pair})


# logs for the post script

def calibration_log(untrimmed=0.5, final=0.12, decisions=(1, 0, 0, 1, 1, 1), steps=None, zero=None):
    steps = steps or {pair: 0.2 for pair in trim_figures.CARRIES}
    thresholds = {0: untrimmed if zero is None else zero}
    for low, high in sorted((pair for pair in trim_figures.CARRIES if pair[0] >= 0), key=lambda pair: pair[0]):
        thresholds.setdefault(low, thresholds[0] + 0.2 * low)
        thresholds[high] = thresholds[low] + steps[low, high]
    for low, high in sorted((pair for pair in trim_figures.CARRIES if pair[1] <= 0), key=lambda pair: -pair[1]):
        thresholds.setdefault(high, thresholds[0] + 0.2 * high)
        thresholds[low] = thresholds[high] - steps[low, high]
    lines = [f"untrimmed_mv = {untrimmed:.6e}", f"decision_s = {decisions[0]:.6e}"]
    lines += [f"decision_{bit} = {value:.6e}" for bit, value in zip(trim_figures.BITS, decisions[1:])]
    lines.append(f"final_mv = {final:.6e}")
    lines += [f"th_{trim_figures.code_name(code)}_mv = {thresholds[code]:.6e}" for code in CARRIED]
    return "\n".join(lines) + "\n"


def codes_log(thresholds):
    return "".join(f"th_{trim_figures.code_name(code)}_mv = {value:.6e}\n"
                   for code, value in zip(range(-31, 32), thresholds))


def test_a_residual_just_past_the_limit_is_reported_as_it_is():
    figures = trim_figures.calibration(calibration_log(final=0.3001))
    assert figures["residual_mv"] == pytest.approx(0.3001)
    assert trim_figures.calibration(calibration_log(final=-0.3001))["residual_mv"] == pytest.approx(-0.3001)


def test_the_code_comes_from_the_decisions_alone():
    # the first decision high asks for a lower threshold, and bits 4 and 3 changed the decision
    assert trim_figures.calibration(calibration_log(decisions=(1, 0, 0, 1, 1, 1)))["code"] == -7
    assert trim_figures.calibration(calibration_log(decisions=(0, 1, 0, 1, 1, 0)))["code"] == 9
    with pytest.raises(trim_figures.FigureError, match="no decision of 0 or 1"):
        trim_figures.calibration(calibration_log(decisions=(0.5, 1, 0, 1, 1, 0)))


def test_unequal_steps_in_both_orders_give_the_same_maximum_and_minimum():
    first, last = trim_figures.CARRIES[0], trim_figures.CARRIES[-1]
    one = {pair: 0.2 for pair in trim_figures.CARRIES} | {first: 0.29, last: 0.11}
    other = {pair: 0.2 for pair in trim_figures.CARRIES} | {first: 0.11, last: 0.29}
    for steps in (one, other):
        figures = trim_figures.calibration(calibration_log(steps=steps))
        assert figures["step_max_mv"] == pytest.approx(0.29)
        assert figures["step_min_mv"] == pytest.approx(0.11)


def test_each_carry_is_printed_in_the_direction_of_the_code_in_both_orders():
    for up, down in ((0.31, 0.24), (0.24, 0.31)):
        steps = {pair: 0.2 for pair in trim_figures.CARRIES} | {(15, 16): up, (-16, -15): down, (7, 8): 0.17}
        figures = trim_figures.calibration(calibration_log(steps=steps))
        assert figures["carry_p16_mv"] == pytest.approx(up)
        assert figures["carry_m16_mv"] == pytest.approx(down)
        assert figures["carry_p8_mv"] == pytest.approx(0.17)
        assert figures["step_max_mv"] == pytest.approx(0.31)
    assert sorted(name for name in figures if name.startswith("carry_")) == sorted(
        f"carry_{sign}{code}_mv" for sign in "mp" for code in (1, 2, 4, 8, 16))


def test_a_step_against_the_code_is_negative():
    steps = {pair: 0.2 for pair in trim_figures.CARRIES} | {(7, 8): -0.05}
    assert trim_figures.calibration(calibration_log(steps=steps))["step_min_mv"] == pytest.approx(-0.05)


def test_codes_out_of_order_give_a_negative_smallest_step():
    thresholds = [0.2 * code for code in range(-31, 32)]
    thresholds[40], thresholds[41] = thresholds[41], thresholds[40]
    figures = trim_figures.codes(codes_log(thresholds))
    assert figures["step_min_mv"] == pytest.approx(-0.2)
    assert figures["range_mv"] == pytest.approx(6.2)


def test_the_range_is_the_smaller_side_in_both_orders():
    down = [0.2 * code if code < 0 else 0.15 * code for code in range(-31, 32)]
    up = [0.15 * code if code < 0 else 0.2 * code for code in range(-31, 32)]
    for thresholds in (down, up):
        assert trim_figures.codes(codes_log(thresholds))["range_mv"] == pytest.approx(4.65)


def test_drift_keeps_the_larger_magnitude_in_both_orders():
    for cold, hot in ((-0.3, 0.2), (0.2, -0.3)):
        text = ("final_mv = 0.01\ndecision_s = 0\n" + "".join(f"decision_{bit} = 1\n" for bit in trim_figures.BITS)
                + f"held_m40_mv = {cold}\nheld_p125_mv = {hot}\n")
        assert trim_figures.drift(text)["drift_mv"] == pytest.approx(-0.3)


def test_the_draw_must_survive_the_resets():
    with pytest.raises(trim_figures.FigureError, match="did not survive reset"):
        trim_figures.calibration(calibration_log(untrimmed=0.5, zero=0.52))


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace("final_mv", "finale_mv"), "no final_mv"),
    (lambda text: text.replace("th_p16_mv = ", "th_p16_mv = 1.2.3"), "is not a number"),
    (lambda text: text.replace("th_m8_mv = ", "th_m8_mv = ") + "th_m8_mv = 1.0\n", "printed twice"),
    (lambda text: text.replace("decision_3 = 0.000000e+00", "decision_3 ="), "garbled line"),
    (lambda text: "", "no untrimmed_mv"),
])
def test_a_missing_or_garbled_line_fails(tmp_path, capsys, change, words):
    log = tmp_path / "run.log"
    log.write_text(change(calibration_log()))
    assert trim_figures.main(["calibration", str(log)]) == 1
    assert words in capsys.readouterr().err


def test_the_post_script_fails_without_a_log(tmp_path, capsys):
    assert trim_figures.main(["codes", str(tmp_path / "run.log")]) == 1
    assert "no such file" in capsys.readouterr().err
    assert trim_figures.main(["nokit"]) == 2


def test_the_post_script_prints_the_figures(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(calibration_log(final=0.3001))
    assert trim_figures.main(["calibration", str(log)]) == 0
    printed = capsys.readouterr().out
    assert "residual_mv = 0.3001" in printed and "code = -7" in printed


def cost_log(**changed):
    lines = []
    for code in trim_figures.COST_CODES:
        name = trim_figures.code_name(code)
        values = {"idd": 21.5 + 0.04 * abs(code), "gain": 47.0, "ugf": 1.15e7, "loop": 1.2e7, "phase": -122.0}
        for kind, unit in (("idd", "ua"), ("gain", "db"), ("ugf", "hz"), ("loop", "hz"), ("phase", "deg")):
            lines.append(f"{kind}_{name}_{unit} = {changed.get(f'{kind}_{name}', values[kind]):.6e}")
    return "\n".join(lines) + "\n"


def test_the_cost_keeps_the_worse_sign_of_full_code_in_both_orders():
    for plus, minus in ((46.0, 46.5), (46.5, 46.0)):
        figures = trim_figures.cost(cost_log(gain_p31=plus, gain_m31=minus, ugf_p31=plus * 1e5, ugf_m31=minus * 1e5,
                                             phase_p31=plus - 180, phase_m31=minus - 180, idd_p31=plus, idd_m31=minus))
        assert figures["gain_full_db"] == pytest.approx(46.0)
        assert figures["ugf_full_mhz"] == pytest.approx(4.6)
        assert figures["pm_full_deg"] == pytest.approx(46.0)
        assert figures["idd_full_ua"] == pytest.approx(46.5)


@pytest.mark.parametrize("phase, margin", [(-122.0, 58.0), (-181.0, -1.0), (179.0, -1.0), (-59.0, 121.0)])
def test_the_phase_margin_unwraps_the_phase(phase, margin):
    assert trim_figures.phase_margin(phase) == pytest.approx(margin)


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace("loop_m16_hz", "loop_m61_hz"), "no loop_m16_hz"),
    (lambda text: text.replace("gain_0_db = ", "gain_0_db = x"), "is not a number"),
    (lambda text: text.replace("ugf_p16_hz = 1.150000e+07", "ugf_p16_hz = -1.0"), "no unity-gain frequency"),
    (lambda text: "", "no idd_0_ua"),
])
def test_a_missing_or_garbled_cost_line_fails(tmp_path, capsys, change, words):
    log = tmp_path / "run.log"
    log.write_text(change(cost_log()))
    assert trim_figures.main(["cost", str(log)]) == 1
    assert words in capsys.readouterr().err


# the step check

@pytest.mark.parametrize("simulated, passes", [(0.2, True), (0.2199, True), (0.2201, False), (0.1801, True),
                                               (0.1799, False), (-0.2, False)])
def test_the_step_check_fails_just_past_ten_percent(simulated, passes):
    if passes:
        trimmed_comparator.check_step(0.2, simulated)
    else:
        with pytest.raises(trimmed_comparator.TrimError, match="simulated mean step"):
            trimmed_comparator.check_step(0.2, simulated)


@pytest.mark.parametrize("predicted, simulated", [(float("nan"), 0.2), (0.2, None), (0.0, 0.2)])
def test_the_step_check_fails_without_numbers(predicted, simulated):
    with pytest.raises(trimmed_comparator.TrimError):
        trimmed_comparator.check_step(predicted, simulated)


# the unit's width

class Lengths:
    def __init__(self, lengths):
        self.lengths = lengths


@pytest.mark.parametrize("unit_l, lengths, expected", [
    (8.0, [0.5, 1.0, 2.0, 4.0], (4.0, 8)), (4.0, [1.0, 2.0, 4.0], (4.0, 4)), (3.0, [1.0, 2.0, 4.0], (1.0, 12))])
def test_the_tables_see_the_stack_at_a_characterised_length(unit_l, lengths, expected):
    spec = {"source": "specs/trimmed_comparator.toml", "trim": {"unit_l": unit_l, "unit_stack": 4}}
    assert trimmed_comparator.table_stack(Lengths(lengths), spec) == expected


def test_a_unit_length_of_no_characterised_multiple_is_refused():
    spec = {"source": "specs/trimmed_comparator.toml", "trim": {"unit_l": 2.5, "unit_stack": 4}}
    with pytest.raises(trimmed_comparator.TrimError, match="trimmed_comparator.toml: trim.unit_l: 2.5 um is no whole multiple"):
        trimmed_comparator.table_stack(Lengths([1.0, 2.0, 4.0]), spec)


def width_spec():
    return {"source": "specs/trimmed_comparator.toml", "trim": {"unit_stack": 4, "unit_l": 8.0}}


@pytest.mark.parametrize("least, most, words", [
    (31.4e-9, 40e-9, None), (31.6e-9, 40e-9, "more than the 30.0 nA wanted; use a longer stack"),
    (20e-9, 28.6e-9, None), (20e-9, 28.4e-9, "less than the 30.0 nA wanted; use a shorter stack")])
def test_a_unit_current_just_past_five_percent_is_refused(least, most, words):
    widths = [0.42, 0.5, 0.6]
    currents = [least, (least + most) / 2, most]
    if words:
        with pytest.raises(trimmed_comparator.TrimError, match=words):
            trimmed_comparator.pick_width(width_spec(), widths, currents, 30e-9)
    else:
        assert trimmed_comparator.pick_width(width_spec(), widths, currents, 30e-9) in widths


def test_the_width_closest_to_the_wanted_current_is_kept_whichever_side_it_lies():
    for currents, expected in (([25e-9, 29.5e-9, 31e-9], 0.5), ([25e-9, 28.5e-9, 30.2e-9], 0.6)):
        assert trimmed_comparator.pick_width(width_spec(), [0.42, 0.5, 0.6], currents, 30e-9) == expected


# the specification

@pytest.mark.parametrize("old, new, words", [
    ("bits = 5", "bits = 6", "trim.bits: the block has the pins t0 to t4"),
    ("step_mv = 0.19", 'step_mv = "small"', "trim.step_mv"),
    ("switch_l = 1.0", "switch_l = 0.1", "trim.switch_l: 0.1 um is below the kit's least 0.15 um"),
    ('limits = "../signoff/trimmed_comparator.limits.toml"', 'limits = "../signoff/nokit.limits.toml"', "limits: no such file"),
])
def test_a_bad_specification_names_the_file_and_key(tmp_path, capsys, old, new, words):
    (tmp_path / "specs").mkdir()
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "trimmed_comparator.limits.toml", tmp_path / "signoff")
    text = SPEC.read_text()
    assert old in text
    spec = tmp_path / "specs" / "trimmed_comparator.toml"
    spec.write_text(text.replace(old, new, 1))
    assert main(["size", "trimmed-comparator", "--spec", str(spec), "--tables", str(tmp_path),
                 "--out", str(tmp_path / "out")]) == 2
    error = capsys.readouterr().err
    assert str(spec) in error and words in error
    assert not (tmp_path / "out").exists()


# the views, sized once

def project(folder):
    """The specifications and limits files in a folder, the stage's lengths cut to those of the reduced tables."""
    (folder / "specs").mkdir(parents=True, exist_ok=True)
    (folder / "signoff").mkdir(exist_ok=True)
    for name in ("ota5t.limits.toml", "trimmed_comparator.limits.toml"):
        shutil.copy(ROOT / "signoff" / name, folder / "signoff" / name)
    shutil.copy(ROOT / "specs" / "ota5t_wiring.toml", folder / "specs" / "ota5t_wiring.toml")
    stage = (ROOT / "specs" / "slope_preamp.toml").read_text()
    stage = stage.replace("lengths = [0.5, 1.0, 2.0, 4.0]\n\n# mirror", "lengths = [1.0]\n\n# mirror")
    stage = stage.replace("lengths = [0.5, 1.0, 2.0, 4.0]", "lengths = [4.0]")
    (folder / "specs" / "slope_preamp.toml").write_text(stage)
    shutil.copy(SPEC, folder / "specs" / "trimmed_comparator.toml")
    return folder / "specs" / "trimmed_comparator.toml"


@pytest.fixture(scope="module")
def reduced(built, tmp_path_factory):
    """A project folder of the block's specifications and the session's reduced tables."""
    return project(tmp_path_factory.mktemp("trimmed_project")), built


@pytest.fixture(scope="module")
def sized(reduced, tmp_path_factory):
    spec, tables = reduced
    folder = tmp_path_factory.mktemp("trimmed") / "trimmed_comparator"
    trimmed_comparator.size(spec, tables, folder)
    return folder


def test_every_unit_has_its_own_long_switch_and_no_instance_takes_m(sized):
    netlist = (sized / "trimmed_comparator.spice").read_text()
    assert not re.search(r"\sm\s*=", netlist)
    record = json.loads((sized / "sizing.json").read_text())
    trim = record["trim"]
    last = trim["unit_stack"] - 1
    switches = re.findall(rf"^xmsw(\d)_\d+ tsum t(\d)_b u\d_\d+_{last} vdd \S+ w={trim['unit_w_um']:g} l=1$", netlist, re.M)
    assert len(switches) == 31 and all(bit == gate for bit, gate in switches)
    units = re.findall(rf"^xmu\d_\d+_\d+ \S+ ibias \S+ vdd \S+ w={trim['unit_w_um']:g} l={trim['unit_l_um']:g}$",
                       netlist, re.M)
    assert len(units) == 31 * trim["unit_stack"]
    assert re.search(r"^xmtp trip out vdd vdd \S+ w=0.42 l=1$", netlist, re.M)


def test_the_stage_is_written_unchanged_with_mir_brought_out(sized):
    netlist = (sized / "trimmed_comparator.spice").read_text()
    stage = netlist[netlist.index(".subckt ota5tm"):netlist.index(".ends ota5tm")]
    record = json.loads((sized / "sizing.json").read_text())
    assert stage.splitlines()[0] == ".subckt ota5tm vdd vss inp inn out ibias en mir"
    for name, device in record["stage"]["devices"].items():
        found = re.findall(rf"^x{name}(?:_\d+)? (\S+) (\S+) (\S+) (\S+) \S+ w=(\S+) l=(\S+)", stage, re.M)
        assert len(found) == device["fingers"]
        assert {(float(w), float(l)) for *_, w, l in found} == {(device["w"], device["l"])}


def test_the_search_reads_only_the_comparators_output(sized):
    deck = (sized / "benches" / "calibration.sp").read_text()
    search = deck[deck.index("* search on the comparator's output"):deck.index("* end of search")]
    assert set(re.findall(r"\b[vi]\([^)]*\)", search)) == {"v(trip)", "v(vdd)"}
    assert search.index("alter vgain dc=0") < search.index("\nop\n")
    assert "alter vgain dc=1" not in search and "alter vlevel" not in search
    commands = search.splitlines()
    assert commands.count("reset") == 5 and sum(line.startswith("alterparam b") for line in commands) == 10


def test_the_benches_have_title_lines_and_cover_the_rows(sized):
    for name in trimmed_comparator.BENCHES:
        deck = (sized / "benches" / f"{name}.sp").read_text()
        assert deck.startswith(f"* trimmed_comparator ")
        assert deck.rstrip().endswith(".end")
    assert (sized / "trimmed_comparator.pins").read_text().split()[4:6] == ["vdd", "inout"]


# ngspice on the nominal netlist and one mismatch draw

def deck_with(sized, bench, section, control, seed=None, temp=27):
    body = (sized / "benches" / f"{bench}.sp").read_text()
    body = body[body.index(".param servo"):body.index(".control")]
    header = [f"* trimmed_comparator test at {section}"]
    if seed is not None:
        header.append(f".option seed={seed}")
    header += [f".lib {ngspice.kit_library()} {section}", f".temp {temp}", ".param vdd=1.8",
               f".include {sized / 'trimmed_comparator.spice'}"]
    return "\n".join(header) + "\n" + body + ".control\n" + control + "\n.endc\n.end\n"


def value(output, name):
    found = re.search(rf"^{name}\s*=\s*(\S+)", output, re.M)
    assert found, f"no {name} in the output"
    return float(found.group(1))


def code_alters(code):
    text = "".join(f"alter vt{bit} dc={1.8 if abs(code) >> bit & 1 else 0}\n" for bit in range(5))
    return text + f"alter vts dc={1.8 if code < 0 else 0}\n"


@pytest.mark.parametrize("code", [0, 31])
def test_the_servo_agrees_with_a_dc_sweep(sized, tmp_path, code):
    control = (code_alters(code) + "op\nlet servo_v = v(inp)\nprint servo_v\nlet low = servo_v - 3e-5\n"
               "let high = servo_v + 3e-5\nset low = \"$&low\"\nset high = \"$&high\"\nalter vgain dc=0\n"
               "dc vlevel $low $high 1e-6\nmeas dc swept_v find v(level) when v(trip)=0.9\n")
    output = ngspice.run(deck_with(sized, "codes", "tt", control), tmp_path / "sweep")
    assert abs(value(output, "servo_v") - value(output, "swept_v")) < 5e-6


# code -31 at ff -40 C is where the servo once stopped 0.18 mV short of the swept threshold; there every point of a
# DC sweep needs gmin stepping, so two operating points of the open comparator 5 uV either side bracket it instead
def test_the_servo_threshold_is_bracketed_within_5_uv_at_ff_cold(sized, tmp_path):
    control = (code_alters(-31) + "op\nlet servo_v = v(inp)\nlet low = servo_v - 5e-6\nlet high = servo_v + 5e-6\n"
               "set low = \"$&low\"\nset high = \"$&high\"\nalter vgain dc=0\nalter vlevel dc=$low\nop\n"
               "let trip_below = v(trip)\nprint trip_below\nalter vlevel dc=$high\nop\nlet trip_above = v(trip)\n"
               "print trip_above\n")
    output = ngspice.run(deck_with(sized, "codes", "ff", control, temp=-40), tmp_path / "bracket")
    assert value(output, "trip_below") > 0.9 > value(output, "trip_above")


def test_the_mismatch_draw_survives_reset(sized, tmp_path):
    control = ("op\nlet before_v = v(inp)\nprint before_v\nalterparam b4=1\nreset\nalterparam b4=0\nreset\nop\n"
               "let after_v = v(inp)\nprint after_v\n")
    drawn = ngspice.run(deck_with(sized, "calibration", "tt_mm", control, seed=3), tmp_path / "draw")
    nominal = ngspice.run(deck_with(sized, "calibration", "tt", control), tmp_path / "nominal")
    assert value(drawn, "before_v") == value(drawn, "after_v")
    assert abs(value(drawn, "before_v") - value(nominal, "before_v")) > 1e-6


def simulated_mean_step(folder, tmp_path):
    """The mean step of the codes bench, (threshold at +31 - threshold at -31) / 62, from those two codes alone."""
    control = ""
    for code in (-31, 31):
        control += code_alters(code) + f"op\nlet th_{trim_figures.code_name(code)}_mv = (v(inp) - 0.55)*1e3\n"
        control += f"print th_{trim_figures.code_name(code)}_mv\n"
    output = ngspice.run(deck_with(folder, "codes", "tt", control), tmp_path / "codes")
    return (value(output, "th_p31_mv") - value(output, "th_m31_mv")) / 62


def test_the_predicted_step_agrees_with_the_simulated_mean_at_tt(sized, tmp_path):
    predicted = json.loads((sized / "sizing.json").read_text())["corners"]["tt"]["step_mv"]
    trimmed_comparator.check_step(predicted, simulated_mean_step(sized, tmp_path))


def test_a_trim_steered_the_wrong_way_is_caught(reduced, tmp_path):
    spec, tables = reduced
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "src", copy / "src")
    patch = ROOT / "tests" / "faults" / "trim_steered_wrong_way.patch"
    subprocess.run(["patch", "-s", "-p1", "-d", str(copy), "-i", str(patch)], check=True)
    out = tmp_path / "trimmed_comparator"
    subprocess.run([sys.executable, "-c", "import sys; from aal import trimmed_comparator as t; "
                    "t.size(sys.argv[1], sys.argv[2], sys.argv[3])", str(spec), str(tables), str(out)],
                   check=True, cwd=ROOT, env=os.environ | {"PYTHONPATH": str(copy / "src")},
                   stdout=subprocess.DEVNULL)
    assert "xmstm out ts tsum" in (out / "trimmed_comparator.spice").read_text()
    predicted = json.loads((out / "sizing.json").read_text())["corners"]["tt"]["step_mv"]
    with pytest.raises(trimmed_comparator.TrimError, match="simulated mean step"):
        trimmed_comparator.check_step(predicted, simulated_mean_step(out, tmp_path))


def control_of(folder, bench):
    text = (folder / "benches" / f"{bench}.sp").read_text()
    return text[text.index(".control") + len(".control\n"):text.index(".endc")]


def test_the_cost_agrees_with_operating_points_a_stage_alone_and_the_hand_calculation(sized, tmp_path):
    record = json.loads((sized / "sizing.json").read_text())
    figures = trim_figures.cost(ngspice.run(deck_with(sized, "cost", "tt", control_of(sized, "cost")), tmp_path / "cost"))

    # gain at code 0: two operating points 10 uV either side of the threshold
    control = ("op\nlet held = v(inp)\nlet low = held - 1e-5\nlet high = held + 1e-5\nset low = \"$&low\"\n"
               "set high = \"$&high\"\nalter vgain dc=0\nalter vlevel dc=$low\nop\nlet out_low = v(xdut.out)\n"
               "print out_low\nalter vlevel dc=$high\nop\nlet out_high = v(xdut.out)\nprint out_high\n")
    output = ngspice.run(deck_with(sized, "cost", "tt", control), tmp_path / "points")
    gain = 20 * math.log10((value(output, "out_high") - value(output, "out_low")) / 2e-5)
    assert figures["gain_0_db"] == pytest.approx(gain, abs=0.3)

    # ugf at code 0: gm1 over 2 pi times the load, an upper bound that leaves out the parasitics and the mirror
    hand = record["corners"]["tt"]["gm1_us"] * 1e-6 / (2 * math.pi * 2e-12) * 1e-6
    assert 0.7 < figures["ugf_0_mhz"] / hand < 1.02

    # supply: full code adds 31 units
    added = 31 * record["corners"]["tt"]["unit_na"] * 1e-3
    assert figures["idd_full_ua"] - figures["idd_0_ua"] == pytest.approx(added, rel=0.1)

    # phase margin at code 0: the stage alone in its own loop bench, the loop broken at inn through a choke
    netlist = (sized / "trimmed_comparator.spice").read_text()
    stage = netlist[netlist.index(".subckt ota5tm"):netlist.index(".ends ota5tm") + len(".ends ota5tm")]
    deck = "\n".join([
        "* the stage alone in unity feedback, loop broken at the inverting gate", f".lib {ngspice.kit_library()} tt",
        ".temp 27", ".param vdd=1.8", stage, "xdut vdd 0 inp gate out ibias vdd mir ota5tm", "vdd vdd 0 {vdd}",
        "iref ibias 0 1u", "cload out 0 2p", "vinp inp 0 0.55", "lfb out fb 1e9", "cfb fb 0 1", "vtest gate fb dc 0 ac 1",
        ".control", "ac dec 40 10 1g", "let loop = -v(out)/v(gate)", "let phase = 180/pi*cph(loop)",
        "meas ac loop_phase find phase when vdb(loop)=0", "let pm_deg = 180 + loop_phase", "print pm_deg", ".endc", ".end", ""])
    alone = value(ngspice.run(deck, tmp_path / "alone"), "pm_deg")
    assert figures["pm_0_deg"] == pytest.approx(alone, abs=1.5)
