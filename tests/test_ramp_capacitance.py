import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from aal import ramp_capacitance as ramp
from aal.ramp_capacitance import RampError, main

CASES = Path(__file__).parent / "cases" / "ramp_capacitance"
SIZING = CASES / "sizing.json"


def check(capsys, netlist, sizing=SIZING):
    code = main(["--netlist", str(CASES / netlist), "--sizing", str(sizing)])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def failures(out):
    return [line for line in out.splitlines() if line.startswith("FAIL ")]


def resized(tmp_path, factor):
    data = json.loads(SIZING.read_text())
    data["ramp"]["ramp_cap_f"] *= factor
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(data))
    return path


# hand calculation

def test_kit_constants_at_tt():
    mim = ramp.kit_constants()
    assert mim.source == "parameters_cap_nom.spice"
    assert mim.area_f_per_um2 == pytest.approx(2e-15, rel=1e-12)
    assert mim.edge_um == pytest.approx(0.15, rel=1e-12)


def test_one_32_um_unit_by_hand():
    assert ramp.kit_constants().capacitance(32, 32) == pytest.approx(2e-15 * 32.15 ** 2, rel=1e-12)


# device check

def test_good_ramp_passes(capsys):
    code, out, _ = check(capsys, "good.spice")
    assert code == 0
    assert "RAMP CAPACITANCE PASS" in out
    assert "  hand  total                  4183.495 fF" in out
    assert "ratio extracted/hand 1.0490" in out


def test_parasitics_listed_largest_first(capsys):
    _, out, _ = check(capsys, "good.spice")
    listed = [line.split()[1] for line in out.splitlines() if line.startswith("    to ")]
    assert listed == ["vss", "xbuf_t", "bout", "rst"]


@pytest.mark.parametrize("netlist, found", [("missing_unit.spice", 1), ("doubled_unit.spice", 3)])
def test_missing_or_doubled_unit_fails(capsys, netlist, found):
    code, out, _ = check(capsys, netlist)
    assert code == 1
    assert failures(out)[0] == f"FAIL MIM units from ramp to vss: {found} extracted, 2 in the sizing"
    assert failures(out)[1].startswith("FAIL extracted/hand ratio")


def test_swapped_plate_fails(capsys):
    code, out, _ = check(capsys, "swapped_plate.spice")
    assert code == 1
    assert failures(out) == ["FAIL X88: top plate vss and bottom plate ramp, the ramp must be on the top plate only"]


def test_wrong_w_fails(capsys):
    code, out, _ = check(capsys, "wrong_w.spice")
    assert code == 1
    assert failures(out) == ["FAIL X88: w=30 l=32 um, the sizing has 32 um a side"]


# ratio band

@pytest.mark.parametrize("netlist, ratio", [("ratio_high.spice", "1.1505"), ("ratio_low.spice", "0.9495")])
def test_ratio_just_past_the_band_fails(capsys, netlist, ratio):
    code, out, _ = check(capsys, netlist)
    assert code == 1
    assert failures(out) == [f"FAIL extracted/hand ratio {ratio} is outside 0.95 to 1.15"]


@pytest.mark.parametrize("hand, extracted, passes", [(1.0, 1.1505, False), (1.1505, 1.0, False),
                                                     (1.0, 0.9495, False), (0.9495, 1.0, True),
                                                     (1.0, 1.1495, True), (1.0, 0.9505, True)])
def test_ratio_band_in_both_orders(hand, extracted, passes):
    assert (ramp.ratio_problem(hand, extracted) is None) == passes


@pytest.mark.parametrize("factor, passes", [(1 + 1.05e-4, False), (1 - 1.05e-4, False),
                                            (1 + 0.95e-4, True), (1 - 0.95e-4, True)])
def test_sizer_ramp_cap_against_hand(capsys, tmp_path, factor, passes):
    code, out, _ = check(capsys, "good.spice", resized(tmp_path, factor))
    assert (code == 0) == passes
    assert ("FAIL the sizer's ramp_cap_f" in out) != passes


# unreadable inputs

@pytest.mark.parametrize("netlist, message", [("absent.spice", "No such file"), ("no_ramp.spice", "no node ramp"),
                                              ("garbled_number.spice", "'1.92x21e-13' is not a number")])
def test_unreadable_netlist_exits_2(capsys, netlist, message):
    code, out, err = check(capsys, netlist)
    assert code == 2
    assert message in err
    assert "PASS" not in out


def test_unreadable_sizing_exits_2(capsys, tmp_path):
    garbled = tmp_path / "sizing.json"
    garbled.write_text(SIZING.read_text().replace('"cap_units": 2', '"cap_units": "two"'))
    assert check(capsys, "good.spice", tmp_path / "absent.json")[0] == 2
    code, _, err = check(capsys, "good.spice", garbled)
    assert code == 2
    assert "cap_units = 'two' is not a positive number" in err


@pytest.mark.parametrize("parameters, message", [("parameters_garbled.spice", "garbled sw_cap_mim_ca"),
                                                 ("parameters_missing.spice", "0 lines set sw_cap_mim_dw")])
def test_kit_reader_refuses_a_garbled_parameter_file(parameters, message):
    with pytest.raises(RampError, match=message):
        ramp.read_constants(CASES / parameters)


def test_kit_reader_refuses_another_mim_model(tmp_path):
    models = tmp_path / "models_capacitors.spice"
    models.write_text(".subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 mult=1\n+ w=1 l=1\n.param carea = {2e-15*w*l}\n"
                      "c1 c0 c1 c = {carea}\n.ends sky130_fd_pr__cap_mim_m3_1\n")
    with pytest.raises(RampError, match="does not hold wc="):
        ramp.check_model(models)


def test_missing_kit_exits_2(capsys, monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    code, out, err = check(capsys, "good.spice")
    assert code == 2
    assert "no model library" in err
    assert "PASS" not in out


@pytest.mark.parametrize("text, value", [("2.63025e-15", 2.63025e-15), ("2.41572k", 2415.72), ("4.8f", 4.8e-15),
                                         ("1MEG", 1e6)])
def test_spice_numbers(text, value):
    assert ramp.spice_number(text, "case") == pytest.approx(value, rel=1e-12)


def test_runs_as_a_module():
    result = subprocess.run([sys.executable, "-m", "aal.ramp_capacitance", "--netlist", str(CASES / "good.spice"),
                             "--sizing", str(SIZING)], capture_output=True, text=True, env=os.environ)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1] == "RAMP CAPACITANCE PASS"
