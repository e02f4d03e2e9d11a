import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from aal import counter, ngspice, ota5t, slope_comparator
from aal.cli import main

ROOT = Path(__file__).resolve().parents[1]


def project(folder, old=None, new=None):
    """The two specifications, the wiring and both limits files in a folder, the stage's lengths cut to the first cut's."""
    (folder / "specs").mkdir(parents=True, exist_ok=True)
    (folder / "signoff").mkdir(exist_ok=True)
    for name in ("ota5t.limits.toml", "slope_comparator.limits.toml", "slope_comparator.toml"):
        shutil.copy(ROOT / "signoff" / name, folder / "signoff" / name)
    shutil.copy(ROOT / "specs" / "ota5t_wiring.toml", folder / "specs" / "ota5t_wiring.toml")
    shutil.copy(ROOT / "specs" / "slope_wiring.toml", folder / "specs" / "slope_wiring.toml")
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
    ('configuration = "../signoff/slope_comparator.toml"', 'configuration = "../signoff/nokit.toml"',
     "configuration: no such file"),
    ("stop_ratio = 2.0\n", "", "converter.stop_ratio: missing"),
    ("stop_ratio = 2.0", 'stop_ratio = "1.5x"', "converter.stop_ratio: must be a positive number"),
    ("stop_ratio = 2.0", "stop_ratio = 1.0", "converter.stop_ratio: must be more than 1"),
    ("reset_us = 4.0", "reset_us = 1.99", "converter.reset_us: the converter holds reset at least 2 us after en rises"),
    ("reset_us = 4.0", 'reset_us = "long"', "converter.reset_us: must be a positive number"),
])
def test_a_bad_specification_names_the_file_and_key(tmp_path, capsys, old, new, words):
    spec = project(tmp_path, old, new)
    assert size(spec, tmp_path, tmp_path / "out") == 2
    error = capsys.readouterr().err
    assert f"{spec}: " in error and words in error
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("old, new", [("reset_us = 4.0", "reset_us = 2.0"), ("stop_ratio = 2.0", "stop_ratio = 1.01")])
def test_reset_and_stop_ratio_just_inside_their_limits_are_read(tmp_path, old, new):
    spec = slope_comparator.read_spec(project(tmp_path, old, new))
    assert spec["converter"]["reset_us"] >= 2.0 and spec["converter"]["stop_ratio"] > 1


def test_the_configuration_adds_its_corners_to_the_locked_ones(tmp_path):
    spec = slope_comparator.read_spec(project(tmp_path))
    names = [corner["name"] for corner in spec["corners"]]
    assert names[:7] == ["tt", "ss_hot", "ff_cold", "ss_hot_rc_low", "ff_cold_rc_high", "ff_cold_rc_low", "ss_hot_rc_high"]
    cold = {corner["name"]: corner for corner in spec["corners"][7:]}
    assert cold == {"ss_cold_rc_high": {"name": "ss_cold_rc_high", "process": "ss", "vdd": 1.8, "temp": -40.0, "res": "high",
                                        "cap": "high"},
                    "tt_cold": {"name": "tt_cold", "process": "tt", "vdd": 1.8, "temp": -40.0}}


@pytest.mark.parametrize("corner, words", [
    ('name = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27', "corner[2].name: tt is already a corner"),
    ('name = "cold"\nprocess = "ss"\nvdd = 1.8', "corner[2].temp: missing or of the wrong type"),
    ('name = "cold"\nprocess = "ss"\nvdd = "low"\ntemp = -40', "corner[2].vdd: missing or of the wrong type"),
])
def test_a_bad_corner_of_the_configuration_names_the_file(tmp_path, capsys, corner, words):
    spec = project(tmp_path)
    configuration = tmp_path / "signoff" / "slope_comparator.toml"
    configuration.write_text(configuration.read_text() + f"\n[[corner]]\n{corner}\n")
    assert size(spec, tmp_path, tmp_path / "out") == 2
    error = capsys.readouterr().err
    assert f"{configuration}: {words}" in error
    assert not (tmp_path / "out").exists()


def test_a_garbled_configuration_is_refused(tmp_path, capsys):
    spec = project(tmp_path)
    (tmp_path / "signoff" / "slope_comparator.toml").write_text("[[corner]\nname = \n")
    assert size(spec, tmp_path, tmp_path / "out") == 2
    assert "slope_comparator.toml: not a TOML file" in capsys.readouterr().err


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
    assert deck.startswith("* slope_comparator trip times at codes 1, 3, 128, 253 after a 4 us reset\n")
    assert "vrst rst 0 pulse({vdd} 0 4.1u " in deck
    record = json.loads((sized / "sizing.json").read_text())
    assert record["ramp"]["resistor_l_um"] > 0 and len(record["corners"]) == 9
    assert all(20 < corner["supply_ua"] < 26 for corner in record["corners"].values())


def test_each_run_stops_at_its_trip_or_at_its_own_bound(sized):
    deck = (sized / "benches" / "conversion.sp").read_text()
    record = json.loads((sized / "sizing.json").read_text())
    converter = slope_comparator.read_spec(ROOT / "specs" / "slope_comparator.toml")["converter"]
    release, ratio, pedestal = converter["reset_us"] + 0.1, converter["stop_ratio"], converter["pedestal_mv"] * 1e-3
    slowest = min(corner["slope_v_per_ms"] for corner in record["corners"].values()) * 1e3
    runs = re.findall(r"(?m)^alter vvin dc=\S+\nsave v\(rst\) v\(trip\)\nstop when v\(trip\) < 0\.9\ntran 4n (\S+)u 0 4n\n"
                      r"(?:.*\n){4}delete all$", deck)
    assert len(runs) == 4
    bounds = [float(value) for value in runs]
    assert bounds == sorted(bounds)
    for code, bound in zip((1, 3, 128, 253), bounds):
        assert bound == pytest.approx(release + ratio * (pedestal + code * 250e-3 / 256) / slowest * 1e6, abs=0.006)


@pytest.mark.parametrize("order", [1, -1])
def test_the_bounds_follow_the_slowest_corner_in_either_order(sized, tmp_path, order):
    record = json.loads((sized / "sizing.json").read_text())
    spec = slope_comparator.read_spec(project(tmp_path / "p"))
    stage = record["stage"]
    devices = {name: {key: device[key] for key in ("kind", "w", "l", "fingers")} for name, device in stage["devices"].items()}
    stage_sizes = ota5t.sizes_from(stage["source"], stage["stage"], devices)
    corners = dict(list({"fast": {"slope_v_per_ms": 20.0}, "slow": {"slope_v_per_ms": 10.0}}.items())[::order])
    slope_comparator.write_views(spec, stage_sizes, record["ramp"], corners, {}, tmp_path / "views")
    deck = (tmp_path / "views" / "benches" / "conversion.sp").read_text()
    bounds = [float(value) for value in re.findall(r"(?m)^tran 4n (\S+)u 0 4n$", deck)]
    converter = spec["converter"]
    release, ratio, pedestal = converter["reset_us"] + 0.1, converter["stop_ratio"], converter["pedestal_mv"] * 1e-3
    assert bounds == [pytest.approx(release + ratio * (pedestal + code * 250e-3 / 256) / 10.0 * 1e3, abs=0.006)
                      for code in (1, 3, 128, 253)]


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


# the stand-in ties ibias down because a floating node under KLU gave a wrong operating point and no error
STAND_IN = """.subckt slope_comparator vdd vss vin vref ibias en rst trip
.model reset sw vt=0.9 vh=0.05 ron=100 roff=1e12
sreset ramp vin rst vss reset
iramp vss ramp {current}
cramp ramp vss 1p
rbias ibias vss 1meg
btrip trip vss v = v(vdd) / 2 * (1 - tanh(2000 * (v(ramp) - v(vref))))
.ends slope_comparator
"""


def stand_in_run(sized, folder, current, stop=True):
    """The conversion bench around a stand-in comparator whose ramp rises at current / 1 pF from the input."""
    bench = (sized / "benches" / "conversion.sp").read_text()
    if not stop:
        bench = bench.replace("stop when v(trip) < 0.9\n", "")
    title, body = bench.split("\n", 1)
    folder.mkdir()
    (folder / ".spiceinit").write_text(ngspice.SPICEINIT)
    (folder / "conversion.sp").write_text(f"{title}\n.param vdd=1.8\n{STAND_IN.replace('{current}', current)}{body}")
    done = subprocess.run([ngspice.executable(), "-b", "conversion.sp"], cwd=folder, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, timeout=300)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    return done.stdout + done.stderr


def test_a_stopped_run_gives_the_trip_times_of_a_whole_run(sized, tmp_path):
    stopped = stand_in_run(sized, tmp_path / "stopped", "20n")
    assert stopped.count("condition met: stop") == 4
    trips = counter.read_trips(stopped)
    whole = counter.read_trips(stand_in_run(sized, tmp_path / "whole", "20n", stop=False))
    for code in (1, 3, 128, 253):
        assert trips[code] == pytest.approx(code * 250e-3 / 256 / 20e-3 * 1e-6, rel=2e-3, abs=4e-9)
        assert trips[code] == pytest.approx(whole[code], rel=1e-9)


def test_a_run_that_never_trips_fails(sized, tmp_path, capsys):
    output = stand_in_run(sized, tmp_path / "flat", "0")
    assert "condition met" not in output and not re.search(r"(?m)^t_code", output)
    assert len(re.findall(r"(?m)^\s*meas tran trip\d+ .* failed!$", output)) == 4
    assert counter.main([str(tmp_path / "flat" / "run.log")]) == 1
    assert "no trip time at code 1; the comparator did not trip" in capsys.readouterr().err


def test_transistors_on_the_ramp_agree_with_a_current_step_into_the_same_deck(tmp_path):
    corner = {"name": "tt", "process": "tt", "temp": 27.0, "vdd": 1.8}
    vramp = 0.55 - 125 * 0.25 / 256
    by_ac = slope_comparator.ramp_devices(corner, vramp, tmp_path)
    deck = slope_comparator.ramp_devices_deck(corner, vramp, drive="step") + "\n".join([
        ".control", "tran 1n 200n", "meas tran va find v(r) at=50n", "meas tran vb find v(r) at=150n",
        f"let c_step = {slope_comparator.RAMP_CHECK_A:g}*100e-9/(vb-va)", "print c_step", ".endc", ".end", ""])
    output = ngspice.run(deck, tmp_path / "step", "step.sp")
    by_step = float(re.search(r"^c_step\s*=\s*(\S+)", output, re.M).group(1))
    assert 2e-15 < by_ac < 20e-15
    assert by_step == pytest.approx(by_ac, rel=0.2)


@pytest.mark.parametrize("text, words", [
    ("[wiring]\nramp_ff = -1.0\nrun = \"x\"\n", "wiring.ramp_ff: must be a positive number"),
    ("[wiring]\nramp_ff = \"lots\"\nrun = \"x\"\n", "wiring.ramp_ff: must be a positive number"),
    ("[wiring]\nrun = \"x\"\n", "wiring.ramp_ff: missing"),
])
def test_a_bad_wiring_file_is_refused(tmp_path, capsys, text, words):
    spec = project(tmp_path)
    (tmp_path / "specs" / "slope_wiring.toml").write_text(text)
    assert size(spec, tmp_path, tmp_path / "out") == 2
    assert words in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


from aal import slope_offset


def test_the_tile_benches_are_written_with_their_probes(sized):
    converter = slope_comparator.read_spec(ROOT / "specs" / "slope_comparator.toml")["converter"]
    conversion = (sized / "benches" / "conversion.sp").read_text()
    bound = float(re.search(r"(?m)^tran 4n (\S+)u 0 4n$", conversion).group(1))

    tripped = (sized / "benches" / "tripped.sp").read_text()
    assert tripped.startswith("* slope_comparator supply current with out high after the trip at code 1\n")
    assert "vvin vin 0 0.5490234\n" in tripped and "vrst rst 0 pulse({vdd} 0 4.1u " in tripped
    assert "save v(rst) v(trip) v(xdut.out) i(vdd)\n" in tripped
    assert f"tran 4n {bound + slope_comparator.TRIPPED_WINDOW_US[1]:.2f}u 0 4n\n" in tripped
    assert "let held_from = t_trip + 0.25e-6\nlet held_to = t_trip + 1.25e-6\n" in tripped
    assert "meas tran idd_held avg i(vdd) from=$&held_from to=$&held_to\n" in tripped
    assert "meas tran out_held min v(xdut.out) from=$&held_from to=$&held_to\n" in tripped
    assert re.search(r"(?m)^print idd_tripped_ua\nprint out_tripped_v$", tripped)
    assert "stop when" not in tripped

    offset = (sized / "benches" / "offset.sp").read_text()
    assert offset.startswith("* slope_comparator offset at the code-128 input")
    assert f"vvin vin 0 {converter['vref'] - 128 * 0.25 / 256:.7f}\n" in offset
    assert re.search(r"(?m)^alter vvin dc=0\.55\nop\nlet buffer_dc_mv = \(v\(xdut\.bout\) - v\(xdut\.ramp\)\)\*1e3$", offset)
    assert "save v(rst) v(trip) v(xdut.ramp) v(xdut.bout)\nstop when v(trip) < 0.9\n" in offset
    for net in ("ramp", "bout"):
        assert f"find v(xdut.{net}) when v(trip)=0.9 fall=1 from=4.1u\n" in offset
    for name in ("buffer_dc_mv", "offset_mv", "buffer_mv", "stage_mv"):
        assert re.search(rf"(?m)^print {name}$", offset)


def test_the_inverter_pull_up_is_weak_and_long(sized):
    devices = {device[0]: device for group in slope_comparator.block_devices(8).values() for device in group}
    assert devices["mtp"][6:] == (0.42, 1.0) and devices["mtn"][6:] == (0.42, 0.15)
    netlist = (sized / "slope_comparator.spice").read_text()
    assert "\nxmtp trip out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1\n" in netlist


INSTANCES = {"ota5t": "xstage.", "rampbuf": "xbuf.", "regota": "xreg.", "slope_comparator": ""}


def supply_branches(netlist):
    """{subcircuit: the devices whose source is vdd, as paths under xdut}."""
    found = {}
    for name, prefix in INSTANCES.items():
        body = re.search(rf"(?ms)^\.subckt {name} .*?^\.ends {name}$", netlist).group(0)
        found[name] = [f"{prefix}{line.split()[0]}" for line in body.splitlines()
                       if line.startswith("xm") and line.split()[3] == "vdd"]
    return found


def test_the_tripped_supply_is_the_sum_of_its_branches_at_tt(sized, tmp_path):
    branches = supply_branches((sized / "slope_comparator.spice").read_text())
    assert "xmtp" in branches["slope_comparator"] and len(branches["rampbuf"]) == 2 and len(branches["regota"]) == 1
    branches["inverter"] = [branches["slope_comparator"].pop(branches["slope_comparator"].index("xmtp"))]
    current = {name: [f"@m.xdut.{device}.msky130_fd_pr__pfet_01v8[id]" for device in devices]
               for name, devices in branches.items()}
    lines = ["save " + " ".join(vector for vectors in current.values() for vector in vectors)]
    for name, vectors in current.items():
        lines += [f"let {name}_branch = " + " + ".join(vectors),
                  f"meas tran {name}_held avg {name}_branch from=$&held_from to=$&held_to", f"print {name}_held"]
    bench = (sized / "benches" / "tripped.sp").read_text().split("\n", 1)[1]
    bench = bench.replace("i(vdd)\n", "i(vdd)\n" + lines[0] + "\n", 1)
    bench = bench.replace("print out_tripped_v\n", "print out_tripped_v\n" + "\n".join(lines[1:]) + "\n")
    output = ngspice.run(deck_at_tt(sized, bench), tmp_path / "tripped", "tripped.sp")
    found = {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", output)}
    total = sum(found[f"{name}_held"] for name in current) * 1e6
    assert found["idd_tripped_ua"] == pytest.approx(total, rel=2e-3)
    assert 20 < found["idd_tripped_ua"] < 26
    assert found["ota5t_held"] > 8 * found["rampbuf_held"] > 0
    assert abs(found["inverter_held"]) < 20e-9 and found["out_tripped_v"] > 1.2


def test_a_tripped_run_that_never_trips_prints_no_supply(sized, tmp_path):
    bench = (sized / "benches" / "tripped.sp").read_text()
    title, body = bench.split("\n", 1)
    folder = tmp_path / "flat"
    folder.mkdir()
    (folder / ".spiceinit").write_text(ngspice.SPICEINIT)
    stand_in = STAND_IN.replace("{current}", "0")
    (folder / "tripped.sp").write_text(f"{title}\n.param vdd=1.8\n{stand_in}{body.replace('v(xdut.out)', 'v(trip)')}")
    done = subprocess.run([ngspice.executable(), "-b", "tripped.sp"], cwd=folder, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, timeout=300)
    assert re.search(r"(?m)^\s*meas tran t_trip .* failed!$", done.stdout + done.stderr)
    assert not re.search(r"(?m)^idd_tripped_ua\s*=", done.stdout)


def offset_run(sized, folder, shift_mv=None):
    netlist = (sized / "slope_comparator.spice").read_text()
    if shift_mv is not None:
        line = "xbuf vdd vss ramp bout bout ibias en_b rampbuf\n"
        assert line in netlist
        netlist = netlist.replace(line, f"xbuf vdd vss ramp shifted bout ibias en_b rampbuf\nvshift shifted bout {shift_mv}m\n")
    folder.mkdir()
    (folder / "slope_comparator.spice").write_text(netlist)
    (folder / ".spiceinit").write_text(ngspice.SPICEINIT)
    bench = (sized / "benches" / "offset.sp").read_text().split("\n", 1)[1]
    (folder / "offset.sp").write_text(deck_at_tt(folder, bench))
    # ngspice.run takes the bench's stop at the trip for an interrupted run, so ngspice is called here
    done = subprocess.run([ngspice.executable(), "-b", "offset.sp"], cwd=folder, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, timeout=600)
    assert "condition met: stop" in done.stdout + done.stderr
    return slope_offset.read_sample(done.stdout, str(folder))


def test_an_offset_put_into_the_buffer_is_its_share_alone(sized, tmp_path):
    plain = offset_run(sized, tmp_path / "plain")
    shifted = offset_run(sized, tmp_path / "shifted", 5)
    # the buffer lags the rising ramp, so its share at the trip lies under its offset at dc
    assert -2 < plain["buffer_mv"] - plain["buffer_dc_mv"] < -0.1
    assert shifted["buffer_dc_mv"] - plain["buffer_dc_mv"] == pytest.approx(-5, abs=0.1)
    assert shifted["buffer_mv"] - plain["buffer_mv"] == pytest.approx(-5, abs=0.2)
    assert shifted["offset_mv"] - plain["offset_mv"] == pytest.approx(-5, abs=0.3)
    assert shifted["stage_mv"] == pytest.approx(plain["stage_mv"], abs=0.3)


def sample_logs(folder, rows):
    for name, values in rows.items():
        (folder / name).mkdir(parents=True)
        (folder / name / "run.log").write_text("".join(f"{key} = {value}\n" for key, value in values.items()))
    return folder


def sample(offset, buffer, dc=None):
    return {"buffer_dc_mv": buffer + 0.5 if dc is None else dc, "offset_mv": offset, "buffer_mv": buffer,
            "stage_mv": round(offset - buffer, 6)}


def test_the_offset_summary_against_a_hand_calculation(tmp_path, capsys):
    folder = sample_logs(tmp_path, {"tt_sample_1": sample(1.0, 2.0), "tt_sample_2": sample(-3.0, -1.0),
                                    "tt_sample_10": sample(5.0, 3.0)})
    assert slope_offset.main([str(folder)]) == 0
    printed = capsys.readouterr().out
    found = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", printed)}
    assert found["offset_mean_mv"] == pytest.approx(1.0) and found["offset_sigma_mv"] == pytest.approx(4.0)
    assert found["buffer_mean_mv"] == pytest.approx(4 / 3, rel=1e-5) and found["stage_mean_mv"] == pytest.approx(-1 / 3, rel=1e-5)
    assert found["buffer_lag_mean_mv"] == pytest.approx(-0.5) and found["buffer_lag_sigma_mv"] == pytest.approx(0, abs=1e-9)
    assert found["offset_worst_mv"] == 5.0 and "worst sample: tt_sample_10" in printed
    assert [line.split()[0] for line in printed.splitlines()[1:4]] == ["tt_sample_1", "tt_sample_2", "tt_sample_10"]


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_offset_is_the_farthest_from_zero_in_either_order(order):
    samples = dict(list({"a": sample(3.0, 1.0), "b": sample(-4.0, -1.0)}.items())[::order])
    found, worst = slope_offset.summary(samples)
    assert worst == "b" and found["offset_worst_mv"] == -4.0


@pytest.mark.parametrize("gap, fails", [(0.0049, False), (0.0051, True), (-0.0051, True)])
def test_shares_that_miss_the_offset_just_past_the_tolerance_fail(gap, fails):
    text = "offset_mv = 1.0\nbuffer_mv = 0.4\nstage_mv = {}\nbuffer_dc_mv = 0.9\n".format(0.6 - gap)
    if fails:
        with pytest.raises(slope_offset.OffsetError, match="shares miss the offset"):
            slope_offset.read_sample(text, "run.log")
    else:
        assert slope_offset.read_sample(text, "run.log")["stage_mv"] == pytest.approx(0.6 - gap)


def test_one_sample_gives_no_sigma_and_two_do(tmp_path, capsys):
    assert slope_offset.main([str(sample_logs(tmp_path / "one", {"tt_sample_1": sample(1.0, 2.0)}))]) == 1
    assert "1 sample runs, a sigma needs at least 2" in capsys.readouterr().err
    two = sample_logs(tmp_path / "two", {"tt_sample_1": sample(1.0, 2.0), "tt_sample_2": sample(2.0, 2.0)})
    assert slope_offset.main([str(two)]) == 0


@pytest.mark.parametrize("text, words", [
    ("offset_mv = 1\nbuffer_mv = 0.5\nbuffer_dc_mv = 0.7\n", "no stage_mv; the run did not trip"),
    ("offset_mv = 1\nbuffer_mv = 0.5.1\nstage_mv = 0.5\nbuffer_dc_mv = 0.7\n", "buffer_mv = 0.5.1 is not a number"),
    ("offset_mv = nan\nbuffer_mv = 0.5\nstage_mv = 0.5\nbuffer_dc_mv = 0.7\n", "offset_mv is nan"),
    ("offset_mv = 1\noffset_mv = 1\nbuffer_mv = 0.5\nstage_mv = 0.5\nbuffer_dc_mv = 0.7\n", "offset_mv is printed twice"),
    ("", "no offset_mv"),
])
def test_a_missing_or_garbled_sample_fails(tmp_path, capsys, text, words):
    folder = sample_logs(tmp_path, {"tt_sample_1": sample(1.0, 2.0)})
    (folder / "tt_sample_2").mkdir()
    (folder / "tt_sample_2" / "run.log").write_text(text)
    assert slope_offset.main([str(folder)]) == 1
    assert words in capsys.readouterr().err


def test_a_missing_folder_fails(tmp_path, capsys):
    assert slope_offset.main([str(tmp_path / "nokit")]) == 1
    assert "no such folder" in capsys.readouterr().err
    assert slope_offset.main([]) == 2


def reference_ripple_mv(tmp_path, compensated):
    corner = {"name": "tt", "process": "tt", "temp": 27.0, "vdd": 1.8}
    deck = slope_comparator.reference_deck({"resistor_l_um": 144.42}, corner, compensated) + "\n".join([
        ".option klu", ".control", "save v(rgate) v(rx)", "tran 1n 3u 0 1n",
        "meas tran high max v(rgate) from=2u to=3u", "meas tran low min v(rgate) from=2u to=3u",
        "meas tran held avg v(rx) from=2u to=3u", "let ripple_mv = (high - low) * 1000", "print ripple_mv held",
        ".endc", ".end", ""])
    output = ngspice.run(deck, tmp_path / ("compensated" if compensated else "bare"), "reference.sp")
    ripple = float(re.search(r"^ripple_mv\s*=\s*(\S+)", output, re.M).group(1))
    held = float(re.search(r"^held\s*=\s*(\S+)", output, re.M).group(1))
    return ripple, held


def test_the_compensated_reference_settles_and_the_bare_one_rings(tmp_path):
    ripple, held = reference_ripple_mv(tmp_path, True)
    assert ripple < 1.0
    assert held == pytest.approx(0.545, abs=0.005)
    bare, _ = reference_ripple_mv(tmp_path, False)
    assert bare > 20.0


def test_the_netlist_carries_the_regulator_compensation():
    spec = slope_comparator.read_spec(ROOT / "specs" / "slope_comparator.toml")
    groups = slope_comparator.block_lines(spec, {"resistor_l_um": 144.42, "kick_side_um": 4.92})
    lines = [line for group in groups.values() for line in group]
    assert "xcc rgate vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16" in lines
