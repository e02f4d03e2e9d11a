import json
import re
import shutil
from pathlib import Path

import pytest

from aal import ngspice, slope_comparator
from aal.cli import main

ROOT = Path(__file__).resolve().parents[1]


def project(folder, old=None, new=None):
    """The two specifications, the wiring and both limits files in a folder, the stage's lengths cut to the first cut's."""
    (folder / "specs").mkdir(parents=True, exist_ok=True)
    (folder / "signoff").mkdir(exist_ok=True)
    for name in ("ota5t.limits.toml", "slope_comparator.limits.toml"):
        shutil.copy(ROOT / "signoff" / name, folder / "signoff" / name)
    shutil.copy(ROOT / "specs" / "ota5t_wiring.toml", folder / "specs" / "ota5t_wiring.toml")
    stage = (ROOT / "specs" / "slope_preamp.toml").read_text()
    stage = stage.replace("lengths = [0.5, 1.0, 2.0, 4.0]\n\n# mirror", "lengths = [1.0]\n\n# mirror")
    stage = stage.replace("lengths = [0.5, 1.0, 2.0, 4.0]", "lengths = [4.0]")
    (folder / "specs" / "slope_preamp.toml").write_text(stage)
    text = (ROOT / "specs" / "slope_comparator.toml").read_text()
    if old is not None:
        assert old in text, old
        text = text.replace(old, new, 1)
    path = folder / "specs" / "slope_comparator.toml"
    path.write_text(text)
    return path


def size(spec, tables, out):
    return main(["size", "slope-comparator", "--spec", str(spec), "--tables", str(tables), "--out", str(out)])


@pytest.mark.parametrize("old, new, words", [
    ("span_counts = 330.0", "span = 330.0", "converter.span: unknown key"),
    ("pedestal_mv = 20.0\n", "", "converter.pedestal_mv: missing"),
    ("mirror_ratio = 8", 'mirror_ratio = "eight"', "ramp.mirror_ratio: must be a whole number"),
    ("resistor_w = 0.35", "resistor_w = 0.69", "ramp.resistor_w: the kit's res_xhigh_po subcircuit used here is 0.35 um wide"),
    ('limits = "../signoff/slope_comparator.limits.toml"', 'limits = "../signoff/nokit.limits.toml"', "limits: no such file"),
])
def test_a_bad_specification_names_the_file_and_key(tmp_path, capsys, old, new, words):
    spec = project(tmp_path, old, new)
    assert size(spec, tmp_path, tmp_path / "out") == 2
    error = capsys.readouterr().err
    assert f"{spec}: " in error and words in error
    assert not (tmp_path / "out").exists()


def test_options_of_another_sizing_are_refused(capsys):
    assert main(["size", "slope-comparator", "--model", "textbook"]) == 2
    assert "--model does not go with slope-comparator" in capsys.readouterr().err


@pytest.fixture(scope="module")
def sized(built, tmp_path_factory):
    folder = tmp_path_factory.mktemp("slope")
    assert size(project(folder), built, folder / "slope_comparator") == 0
    return folder / "slope_comparator"


def test_every_view_is_written(sized):
    names = sorted(path.relative_to(sized).as_posix() for path in sized.rglob("*") if path.is_file())
    assert names == sorted([f"benches/{name}.sp" for name in slope_comparator.BENCHES]
                           + ["slope_comparator.pins", "slope_comparator.spice", "sizing.json"])
    pins = [line.split()[0] for line in (sized / "slope_comparator.pins").read_text().splitlines() if not line.startswith("#")]
    assert sorted(pins) == sorted(slope_comparator.PORTS)


def test_the_netlist_holds_the_sized_stage_and_no_multiplier(sized, built, tmp_path):
    netlist = (sized / "slope_comparator.spice").read_text()
    assert not re.search(r"(?i)\bm\s*=", netlist)
    for name in ("ota5t", "rampbuf", "regota", "slope_comparator"):
        assert len(re.findall(rf"(?m)^\.subckt {name} ", netlist)) == 1
    assert ".subckt slope_comparator vdd vss vin vref ibias en rst trip" in netlist
    # the stage is the subcircuit that aal size ota5t writes from the same specification
    spec = project(tmp_path / "p")
    assert main(["size", "ota5t", "--spec", str(spec.parent / "slope_preamp.toml"), "--tables", str(built),
                 "--out", str(tmp_path / "ota5t")]) == 0
    stage = (tmp_path / "ota5t" / "ota5t.spice").read_text()
    body = stage[stage.index(".subckt ota5t"):stage.index(".ends ota5t")]
    assert body in netlist
    instances = [line.split()[0] for line in netlist.splitlines() if line.startswith("x")]
    assert sum(name.startswith("xm1_") for name in instances) == 200 + 10 + 4
    assert "sky130_fd_pr__res_xhigh_po_0p35" in netlist and "sky130_fd_pr__cap_mim_m3_1" in netlist


def test_the_conversion_bench_prints_the_trip_of_every_code(sized):
    deck = (sized / "benches" / "conversion.sp").read_text()
    for code in (1, 3, 128, 253):
        assert re.search(rf"(?m)^print t_code{code}$", deck)
    assert "vrst rst 0 pulse({vdd} 0 2.3u " in deck
    record = json.loads((sized / "sizing.json").read_text())
    assert record["ramp"]["resistor_l_um"] > 0 and len(record["corners"]) == 7


def deck_at_tt(sized, body):
    return (f"* check at tt\n.lib {ngspice.kit_library()} tt\n.temp 27\n.include {sized / 'slope_comparator.spice'}\n"
            + body.replace("{vdd}", "1.8"))


def test_supply_against_the_supply_bench_at_tt(sized, tmp_path):
    record = json.loads((sized / "sizing.json").read_text())
    bench = (sized / "benches" / "supply.sp").read_text().split("\n", 1)[1]
    output = ngspice.run(deck_at_tt(sized, bench), tmp_path / "supply", "supply.sp")
    simulated = float(re.search(r"^idd_ua\s*=\s*(\S+)", output, re.M).group(1))
    assert record["corners"]["tt"]["supply_ua"] == pytest.approx(simulated, rel=0.03)


def test_ramp_slope_against_a_transient_at_tt(sized, tmp_path):
    record = json.loads((sized / "sizing.json").read_text())
    body = """xdut vdd 0 vin vref ibias vdd rst trip slope_comparator
vdd vdd 0 1.8
vref vref 0 0.55
iref ibias 0 1u
vrst rst 0 pulse(1.8 0 1u 1n 1n 1 2)
vin vin 0 0.3
.control
tran 10n 6u 0 10n
meas tran v_early find v(xdut.ramp) at=3u
meas tran v_late find v(xdut.ramp) at=5u
let slope_v_per_ms = (v_late - v_early)/2e-6/1e3
print slope_v_per_ms
.endc
.end
"""
    output = ngspice.run(deck_at_tt(sized, body), tmp_path / "slope", "slope.sp")
    simulated = float(re.search(r"^slope_v_per_ms\s*=\s*(\S+)", output, re.M).group(1))
    assert record["corners"]["tt"]["slope_v_per_ms"] == pytest.approx(simulated, rel=0.05)
