import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

from aal import ota5t
from aal.cli import main

ROOT = Path(__file__).resolve().parents[1]
FIRST_CUT = ROOT / "specs" / "ota5t_first_cut.toml"


@pytest.fixture
def written(tmp_path):
    folder = tmp_path / "ota5t"
    assert main(["size", "ota5t", "--sizes", str(FIRST_CUT), "--out", str(folder)]) == 0
    return folder


def edited(tmp_path, old, new, count=1):
    text = FIRST_CUT.read_text()
    assert text.count(old) >= count
    path = tmp_path / "sizes.toml"
    path.write_text(text.replace(old, new, count))
    return path


def test_every_view_is_written(written):
    names = sorted(path.relative_to(written).as_posix() for path in written.rglob("*") if path.is_file())
    benches = [f"benches/{name}.sp" for name in ota5t.BENCHES]
    assert names == sorted(benches + ["ota5t.pins", "ota5t.spice", "sizing.json"])


def test_one_instance_per_finger_and_no_multiplier(written):
    netlist = (written / "ota5t.spice").read_text()
    assert not re.search(r"(?i)\bm\s*=", netlist)
    instances = [line.split()[0] for line in netlist.splitlines() if line.startswith("x")]
    assert len(instances) == len(set(instances))
    assert sum(name.startswith("xm1_") for name in instances) == 204
    assert sum(name.startswith("xm2_") for name in instances) == 204
    assert sum(name.startswith("xm5_") for name in instances) == 20
    assert sum(name.startswith("xmen_") for name in instances) == 20
    assert "xmenr " in netlist and "xm3 " in netlist


def test_subcircuit_ports_and_terminals(written):
    netlist = (written / "ota5t.spice").read_text()
    assert ".subckt ota5t vdd vss inp inn out ibias en" in netlist
    assert "xm1_0 mir inp tail tail sky130_fd_pr__pfet_01v8 w=5 l=1 " in netlist
    assert "xm2_203 out inn tail tail sky130_fd_pr__pfet_01v8 w=5 l=1 " in netlist
    assert "xm4 out mir vss vss sky130_fd_pr__nfet_01v8 w=8.4 l=4 " in netlist
    assert "xmr ibias ibias sr vdd " in netlist
    assert "xmenr sr en_b vdd vdd " in netlist


def test_two_load_fingers_are_two_instances_a_device(tmp_path):
    sizes = edited(tmp_path, "w = 8.4\nl = 4.0\nfingers = 1", "w = 4.2\nl = 4.0\nfingers = 2", 2)
    folder = tmp_path / "out"
    assert main(["size", "ota5t", "--sizes", str(sizes), "--out", str(folder)]) == 0
    netlist = (folder / "ota5t.spice").read_text()
    assert [line.split()[0] for line in netlist.splitlines() if line.startswith(("xm3", "xm4"))] == ["xm3_0", "xm3_1", "xm4_0", "xm4_1"]
    assert "xm3_1 mir mir vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=4 " in netlist
    assert "xm4_0 out mir vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=4 " in netlist


def test_junctions_follow_the_finger_geometry():
    from aal.layout.geometry import SD_END_UM, SD_INNER_UM

    shared = ota5t.junctions({"w": 5.0, "fingers": 204})
    assert shared["ad"] == pytest.approx(5.0 * SD_INNER_UM / 2)
    assert shared["pd"] == pytest.approx(5.0 + SD_INNER_UM)
    alone = ota5t.junctions({"w": 8.4, "fingers": 1})
    assert alone["as"] == pytest.approx(8.4 * SD_END_UM)
    assert alone["ps"] == pytest.approx(2 * (8.4 + SD_END_UM))


def test_benches_print_the_locked_figures(written):
    wanted = {"ac": ["gain_db", "ugf_mhz"], "loop": ["pm_deg"], "offset": ["vos_mv"], "supply": ["idd_ua"],
              "startup": ["settle_us"], "noise": ["vn_total_nv"], "powerdown": ["ipd_na"]}
    for bench, figures in wanted.items():
        deck = (written / "benches" / f"{bench}.sp").read_text()
        assert deck.startswith("* ota5t ")
        assert re.search(r"(?m)^vdd vdd 0 \{vdd\}$", deck)
        assert "ota5t" in deck.split("\n", 2)[1]
        assert "seed" not in deck and ".lib" not in deck and ".include" not in deck
        for figure in figures:
            assert re.search(rf"(?m)^(print|meas \w+) {figure}\b", deck), (bench, figure)


def test_noise_bench_leaves_its_generators_for_the_thermal_sum(written):
    deck = (written / "benches" / "noise.sp").read_text()
    assert re.search(r"(?m)^noise v\(out\) vinp lin 1 100k 100k 1$", deck)
    assert re.search(r"(?m)^write noise\.raw all$", deck)
    config = (ROOT / "signoff" / "ota5t.toml").read_text()
    assert 'deck = "build/ota5t/benches/noise.sp"\npost = ".venv/bin/python -m aal.noise"' in config


def test_benches_hold_the_input_at_the_common_mode(written):
    for bench in ota5t.BENCHES:
        deck = (written / "benches" / f"{bench}.sp").read_text()
        assert re.search(r"(?m)^vinp inp 0 (dc )?0\.55\b", deck), bench


def test_pin_list_and_sizing_record(written):
    pins = [line.split() for line in (written / "ota5t.pins").read_text().splitlines() if not line.startswith("#")]
    assert [pin[0] for pin in pins] and sorted(pin[0] for pin in pins) == sorted(ota5t.PORTS)
    assert all(pin[1] in ("input", "output", "inout") and pin[2] in ("left", "right", "top", "bottom") for pin in pins)
    record = json.loads((written / "sizing.json").read_text())
    assert record["ports"] == list(ota5t.PORTS)
    assert record["devices"]["m1"] | {} == {"kind": "pfet_01v8", "w": 5.0, "l": 1.0, "fingers": 204,
                                          "drain": "mir", "gate": "inp", "source": "tail", "bulk": "tail"}


@pytest.mark.parametrize("old, new, words", [
    ("fingers = 204", "finger = 204", "device.m1.finger: unknown key"),
    ("w = 8.4\n", "", "device.m3.w: missing"),
    ("[device.mcl]", "[device.mcx]", "device.mcx: unknown key"),
    ('kind = "nfet_01v8"', 'kind = "nokit_01v8"', "device.m3.kind: unknown device 'nokit_01v8'"),
    ('kind = "nfet_01v8"', 'kind = "pfet_01v8"', "device.m3.kind: the stage needs a nfet_01v8"),
    ("w = 5.0", "w = 5.002", "device.m1.w: 5.002 um is off the 10 nm grid on which aal layout centres the pair"),
    ("w = 5.0", "w = 5.005", "device.m1.w: 5.005 um is off the 10 nm grid on which aal layout centres the pair"),
    ("w = 8.4", "w = 8.402", "device.m3.w: 8.402 um is off the 5 nm grid"),
    ("w = 5.0", "w = 0", "device.m1.w: must be positive"),
    ("w = 5.0", "w = -5.0", "device.m1.w: must be positive"),
    ("l = 0.15", "l = 0.145", "device.men.l: 0.145 um is below the kit's least 0.15 um"),
    ("fingers = 204", "fingers = 0", "device.m1.fingers: must be 1 or more"),
    ("fingers = 204", "fingers = 20.5", "device.m1.fingers: must be a whole number"),
    ("vcm = 0.55", 'vcm = "low"', "stage.vcm: must be a number"),
    ("cload_pf = 2.0\n", "", "stage.cload_pf: missing"),
])
def test_bad_sizes_name_the_file_and_key_and_write_nothing(tmp_path, capsys, old, new, words):
    sizes = edited(tmp_path, old, new)
    folder = tmp_path / "out"
    assert main(["size", "ota5t", "--sizes", str(sizes), "--out", str(folder)]) == 2
    error = capsys.readouterr().err
    assert str(sizes) in error and words in error
    assert not folder.exists()


def test_a_five_nanometre_width_is_written_and_drawn(tmp_path):
    from aal.layout import ota5t as drawing

    sizes = edited(tmp_path, "w = 8.4", "w = 8.405", 2)
    folder = tmp_path / "out"
    assert main(["size", "ota5t", "--sizes", str(sizes), "--out", str(folder)]) == 0
    assert "xm4 out mir vss vss sky130_fd_pr__nfet_01v8 w=8.405 l=4 " in (folder / "ota5t.spice").read_text()
    drawing.draw(json.loads((folder / "sizing.json").read_text()))


def test_a_just_legal_size_is_taken(tmp_path):
    sizes = edited(tmp_path, "w = 0.42\nl = 0.15\nfingers = 1\n\n[device.mcl]", "w = 0.42\nl = 0.15\nfingers = 1\n\n[device.mcl]")
    assert ota5t.read_sizes(sizes)["devices"]["mpu"]["w"] == 0.42


def test_missing_and_garbled_files_fail(tmp_path, capsys):
    assert main(["size", "ota5t", "--sizes", str(tmp_path / "none.toml"), "--out", str(tmp_path / "a")]) == 2
    assert "no such file" in capsys.readouterr().err
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[stage\ncell = ota5t")
    assert main(["size", "ota5t", "--sizes", str(garbled), "--out", str(tmp_path / "b")]) == 2
    assert "not a TOML file" in capsys.readouterr().err
    assert not (tmp_path / "a").exists() and not (tmp_path / "b").exists()


def test_a_failed_size_leaves_the_old_views(tmp_path, written):
    before = (written / "ota5t.spice").read_text()
    sizes = edited(tmp_path, "fingers = 204", "fingers = -1")
    assert main(["size", "ota5t", "--sizes", str(sizes), "--out", str(written)]) == 2
    assert (written / "ota5t.spice").read_text() == before


def test_unknown_block_fails(tmp_path, capsys):
    assert main(["size", "nokit", "--sizes", str(FIRST_CUT), "--out", str(tmp_path / "x")]) == 2
    assert "unknown block 'nokit'" in capsys.readouterr().err


def test_console_script_runs(tmp_path):
    done = subprocess.run([sys.executable, "-m", "aal.cli", "size", "ota5t", "--sizes", str(FIRST_CUT),
                           "--out", str(tmp_path / "ota5t")], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "ota5t" / "ota5t.spice").exists()


@pytest.mark.parametrize("extra, words", [
    (["--json", "x.json"], "--json does not go with --sizes"),
    (["--pair-scale", "0.25"], "--pair-scale does not go with --sizes"),
    (["--tables", "build"], "--tables does not go with --sizes"),
])
def test_options_of_another_kind_of_sizing_are_refused(tmp_path, capsys, extra, words):
    folder = tmp_path / "out"
    assert main(["size", "ota5t", "--sizes", str(FIRST_CUT), "--out", str(folder)] + extra) == 2
    assert words in capsys.readouterr().err
    assert not folder.exists()


def test_output_folder_does_not_go_with_the_textbook_model(capsys):
    assert main(["size", "ota5t", "--model", "textbook", "--out", "somewhere"]) == 2
    assert "--out does not go with --model" in capsys.readouterr().err
