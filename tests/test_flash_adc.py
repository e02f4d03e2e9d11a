import json
import math
import re
import shutil
from pathlib import Path

import pytest

from aal import flash_adc, flash_figures, ngspice
from aal.cli import main

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "flash_adc.toml"
STAGE = ROOT / "specs" / "flash_preamp.toml"
LSB = 0.25 / 16
TAPS = [0.30 + k * LSB for k in range(1, 16)]


# sweeps for the post script

def sweep(thresholds, step=0.5e-3, vdd=1.8, columns=None, drop=None):
    """A wrdata file of a sweep from 0.29 to 0.56 V, each output a line through vdd/2 at its threshold, 20 V per V."""
    names = columns or ["time", "v(vin)", "v(vdd)", "v(vrefp)", "v(vrefn)"] + [f"v(d{k})" for k in range(1, 16)]
    names = [name for name in names if name != drop]
    lines = [" ".join(names)]
    for index in range(int(round(0.27 / step)) + 1):
        vin = 0.29 + index * step
        outputs = {f"v(d{k})": min(vdd, max(0.0, vdd / 2 + 20 * (vin - value))) for k, value in enumerate(thresholds, 1)}
        values = {"time": index * 1e-6, "v(vin)": vin, "v(vdd)": vdd, "v(vrefp)": 0.55, "v(vrefn)": 0.30} | outputs
        lines.append(" ".join(f"{values[name]:.9e}" for name in names))
    return "\n".join(lines) + "\n"


def shifted(errors):
    """Thresholds at the ideal taps plus errors in LSB, by tap."""
    return [tap + errors.get(k, 0.0) * LSB for k, tap in enumerate(TAPS, 1)]


def test_the_thresholds_are_found_where_each_output_crosses():
    figures = flash_figures.thresholds(sweep(shifted({3: 0.1234})))
    assert figures["t3_mv"] == pytest.approx((TAPS[2] + 0.1234 * LSB) * 1e3, abs=1e-6)
    assert figures["bubbles"] == 0


def test_a_dnl_just_past_half_an_lsb_is_reported_as_it_is():
    figures = flash_figures.thresholds(sweep(shifted({8: -0.25, 9: 0.2501})))
    assert figures["dnl_lsb"] == pytest.approx(0.5001, abs=1e-6)
    assert figures["inl_lsb"] == pytest.approx(0.2501, abs=1e-6)


def test_an_inl_just_past_half_an_lsb_is_reported_as_it_is():
    figures = flash_figures.thresholds(sweep(shifted({k: -0.5001 * k / 15 for k in range(1, 16)})))
    assert figures["inl_lsb"] == pytest.approx(-0.5001, abs=1e-6)
    assert abs(figures["dnl_lsb"]) < 0.04


@pytest.mark.parametrize("errors", [{3: 0.3, 10: -0.4}, {3: -0.4, 10: 0.3}])
def test_the_largest_magnitude_keeps_its_sign_in_both_orders(errors):
    figures = flash_figures.thresholds(sweep(shifted(errors)))
    assert figures["inl_lsb"] == pytest.approx(-0.4, abs=1e-6)
    assert flash_figures.largest([0.3, -0.4]) == flash_figures.largest([-0.4, 0.3]) == -0.4


def test_thresholds_in_the_wrong_order_give_bubbles_and_a_negative_dnl():
    thresholds = shifted({})
    thresholds[4], thresholds[5] = TAPS[5], TAPS[4]
    figures = flash_figures.thresholds(sweep(thresholds))
    assert figures["bubbles"] > 0
    assert figures["dnl_lsb"] == pytest.approx(-2.0, abs=1e-6)


def test_an_output_that_falls_again_is_a_bubble():
    text = sweep(shifted({}))
    lines = text.splitlines()
    names = lines[0].split()
    row = lines[300].split()
    row[names.index("v(d3)")] = "0"
    lines[300] = " ".join(row)
    assert flash_figures.thresholds("\n".join(lines))["bubbles"] == 1


@pytest.mark.parametrize("change, words", [
    (lambda text: sweep(shifted({}), drop="v(d7)"), "no column v(d7)"),
    (lambda text: text.replace("\n3.", "\n3.x", 1), "is garbled"),
    (lambda text: text + "1.0 2.0\n", "holds 2 values for 20 columns"),
    (lambda text: sweep(shifted({15: 2.0})), "d15 never rises"),
    (lambda text: "", "empty"),
])
def test_a_missing_or_garbled_sweep_fails(tmp_path, capsys, change, words):
    path = tmp_path / "thresholds.txt"
    path.write_text(change(sweep(shifted({}))))
    assert flash_figures.main(["thresholds", str(path)]) == 1
    assert words in capsys.readouterr().err


def test_the_post_script_fails_without_its_file(tmp_path, capsys):
    assert flash_figures.main(["thresholds", str(tmp_path / "thresholds.txt")]) == 1
    assert "no such file" in capsys.readouterr().err
    assert flash_figures.main(["nokit"]) == 2


def test_the_post_script_prints_the_figures(tmp_path, capsys, monkeypatch):
    (tmp_path / "thresholds.txt").write_text(sweep(shifted({8: -0.25, 9: 0.2501})))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert flash_figures.main(["thresholds"]) == 0
    printed = capsys.readouterr().out
    assert "dnl_lsb = 0.5001" in printed and "bubbles = 0" in printed


# the budget

def budget_spec(samples=20):
    rows = {"dnl": {"min": -0.5, "max": 0.5, "samples": samples}, "inl": {"min": -0.5, "max": 0.5, "samples": samples}}
    return {"rows": rows, "lsb": LSB, "source": "flash.toml",
            "budget": {"run_failure": 0.01, "dnl_systematic_lsb": 0.05, "inl_systematic_lsb": 0.1}}


def test_the_budget_holds_every_value_at_its_chance_of_failure():
    found = flash_adc.budget(budget_spec(), 0.017)
    for name, values in (("dnl", 280), ("inl", 300)):
        entry = found[name]
        assert entry["values"] == values
        chance = values * 2 * (1 - 0.5 * (1 + math.erf(entry["sigmas"] / math.sqrt(2))))
        assert chance == pytest.approx(0.01, rel=1e-6)
    # a DNL value holds two offsets and the ladder's 15/16 of a segment; it sets the threshold sigma here
    dnl = found["dnl"]
    assert 2 * (dnl["comparator_lsb"]) ** 2 + 15 / 16 * 0.017 ** 2 == pytest.approx(dnl["sigma_lsb"] ** 2)
    assert found["sigma_mv"] == pytest.approx(dnl["comparator_mv"])


def test_a_ladder_that_takes_the_whole_budget_fails():
    with pytest.raises(flash_adc.FlashError, match="takes the whole inl budget"):
        flash_adc.budget(budget_spec(), 0.05)


# the specification

@pytest.mark.parametrize("file, old, new, words", [
    ("flash_adc.toml", "run_failure = 0.01", "run_failure = 1.5", "budget.run_failure: a chance below 1"),
    ("flash_adc.toml", "pullup_lengths = [0.15, 0.5, 1.0, 2.0]", "pullup_lengths = []", "inverter.pullup_lengths: must be a list"),
    ("flash_adc.toml", "switch_l = 0.15", "switch_l = 0.1", "ladder.switch_l: 0.1 um is below the kit's least 0.15 um"),
    ("flash_adc.toml", "vrefn = 0.30", "vrefn = 0.60", "vrefp: 0.55 V must lie above vrefn"),
    ("flash_adc.toml", 'limits = "../signoff/flash_adc.limits.toml"', 'limits = "../signoff/nokit.limits.toml"',
     "limits: no such file"),
    ("flash_preamp.toml", "finger_w = 20.0", "finger_w = 20.005", "pair.finger_w: 20.005 um is off the 10 nm grid"),
    ("flash_preamp.toml", "gm_id = 18.0", "gmid = 18.0", "pair.gmid: unknown key"),
])
def test_a_bad_specification_names_the_file_and_key(tmp_path, capsys, file, old, new, words):
    project = tmp_path / "project"
    copy(project)
    path = project / "specs" / file
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    out = tmp_path / "out"
    assert main(["size", "flash-adc", "--spec", str(project / "specs" / "flash_adc.toml"), "--tables", str(tmp_path),
                 "--out", str(out)]) == 2
    error = capsys.readouterr().err
    assert str(path) in error and words in error
    assert not out.exists()


# the views, sized once on the session's reduced tables

def copy(folder):
    (folder / "specs").mkdir(parents=True, exist_ok=True)
    (folder / "signoff").mkdir(exist_ok=True)
    shutil.copy(ROOT / "signoff" / "flash_adc.limits.toml", folder / "signoff")
    for name in ("flash_adc.toml", "flash_preamp.toml", "ota5t_wiring.toml"):
        shutil.copy(ROOT / "specs" / name, folder / "specs" / name)
    return folder / "specs" / "flash_adc.toml"


@pytest.fixture(scope="module")
def sized(built, tmp_path_factory):
    folder = tmp_path_factory.mktemp("flash") / "flash_adc"
    flash_adc.size(copy(tmp_path_factory.mktemp("flash_project")), built, folder)
    return folder


def test_no_instance_takes_m_and_every_finger_is_its_own_instance(sized):
    netlist = (sized / "flash_adc.spice").read_text()
    record = json.loads((sized / "sizing.json").read_text())
    assert not re.search(r"\sm\s*=", netlist)
    comparator = netlist[netlist.index(".subckt flash_cmp"):netlist.index(".ends flash_cmp")]
    for name in ("m1", "m2", "m3", "m4"):
        device = record["stage"]["devices"][name]
        found = re.findall(rf"^x{name}_\d+ \S+ \S+ \S+ \S+ \S+ w=(\S+) l=(\S+) ", comparator, re.M)
        assert len(found) == device["fingers"] and {(float(w), float(l)) for w, l in found} == {(device["w"], device["l"])}
    assert re.findall(r"^xc(\d+) vdd vss tap\1 vin ibias en_b d\1 flash_cmp$", netlist, re.M) == [str(k) for k in range(1, 16)]
    assert len(re.findall(r"^xr\d+ \S+ \S+ vss sky130_fd_pr__res_high_po_0p35 l=", netlist, re.M)) == 16
    # one reference diode for the fifteen tails
    assert len(re.findall(r"^xmr ibias ibias ", netlist, re.M)) == 1
    assert re.search(r"^xmlad bot en vrefn vss sky130_fd_pr__nfet_01v8 ", netlist, re.M)


def test_the_benches_have_title_lines_and_the_stage_its_generated_limits(sized):
    for name in flash_adc.BENCHES:
        deck = (sized / "benches" / f"{name}.sp").read_text()
        assert deck.startswith("* flash_adc ") and deck.rstrip().endswith(".end")
    limits = (sized / "flash_preamp.limits.toml").read_text()
    assert limits.startswith("# written by aal size flash-adc")
    assert (sized / "flash_adc.pins").read_text().split()[4:6] == ["vdd", "inout"]


# ngspice on the sized netlist

def deck(sized, bench, section, control, seed=None):
    body = (sized / "benches" / f"{bench}.sp").read_text()
    body = body[body.index("xdut"):body.index(".control")]
    lines = [f"* flash_adc test at {section}"] + ([f".option seed={seed}"] if seed else [])
    lines += [f".lib {ngspice.kit_library()} {section}", ".temp 27", ".param vdd=1.8", f".include {sized / 'flash_adc.spice'}"]
    return "\n".join(lines) + "\n" + body + ".control\n" + control + "\n.endc\n.end\n"


def value(output, name):
    found = re.search(rf"^{name}\s*=\s*(\S+)", output, re.M)
    assert found, f"no {name} in the output"
    return float(found.group(1))


def thresholds_of(output):
    return [value(output, f"th{k}") for k in range(1, 16)]


RAMP = ("save " + " ".join(f"v(d{k})" for k in range(1, 16)) + " v(vin)\ntran 10u 27m 0 10u\n"
        + "".join(f"meas tran th{k} find v(vin) when v(d{k})=0.9 rise=1\n" for k in range(1, 16)))


def test_the_predicted_decision_time_against_the_simulated_one_at_tt(sized, tmp_path):
    predicted = json.loads((sized / "sizing.json").read_text())["corners"]["tt"]["decisions_ns"]["1 falling"]
    control = (RAMP + "let below = th1 - 0.015625/2\nset below = \"$&below\"\n"
               "alter @vin[pwl] = [ 0 0.55 20n 0.55 20.1n $below ]\nsave v(d1)\ntran 0.5n 1020n 0 1n\n"
               "meas tran crossed when v(d1)=0.9 fall=1\nlet down_ns = (crossed - 20n)*1e9\nprint down_ns\n")
    simulated = value(ngspice.run(deck(sized, "decision", "tt", control), tmp_path / "decision"), "down_ns")
    assert 0.7 < predicted / simulated < 1.4


def test_the_finger_ratio_applies_at_the_pairs_lengths_and_fails_at_an_unmeasured_temperature():
    from aal import sizing

    class Plain:
        def value(self, quantity, length, temperature, vgs, vds):
            return 2.0

    table = sizing.FingerTable(Plain(), {(1.0, 27.0): 0.77, (1.0, 125.0): 0.79})
    assert table.value("id_w", 1.0, 27.0, 0.8, 0.5) == pytest.approx(1.54)
    assert table.value("id_w", 1.0, 125.0, 0.8, 0.5) == pytest.approx(1.58)
    assert table.value("gm_id", 1.0, 27.0, 0.8, 0.5) == 2.0
    assert table.value("id_w", 2.0, 27.0, 0.8, 0.5) == 2.0
    with pytest.raises(sizing.SizingError, match="no measured finger ratio at L 1 um and -40 C"):
        table.value("id_w", 1.0, -40.0, 0.8, 0.5)
