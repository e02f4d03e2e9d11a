import ast
import io
import json
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from aal import characterize, mismatch, ngspice
from aal.cli import joined, main, parser
from aal.ota5t import junctions as strip
from aal.tables import TableError, load, load_junctions

CASES = Path(__file__).parent / "cases" / "characterize"
REDUCED = ["characterize", "--device", "pfet_01v8", "--L", "1", "--corners", "tt", "--temps", "27", "--jobs", "2"]
OP_BIASES = ((1.2, 0.9), (0.6, 1.5))
OP_LINE = re.compile(r"^(\S+) = (\S+)$", re.M)
TOLERANCE = 1e-3


@pytest.fixture(scope="module")
def reduced(tmp_path_factory):
    out = tmp_path_factory.mktemp("tables")
    assert main(REDUCED + ["--out", str(out)]) == 0
    return out


def files(folder):
    return sorted(path.name for path in Path(folder).iterdir() if path.is_file())


def leftovers(folder):
    return sorted(path.name for path in Path(folder).iterdir() if path.name != "runs")


def test_reduced_sweep_writes_one_archive_and_its_sidecar(reduced):
    assert files(reduced) == ["junctions.json", "pfet_01v8_tt.json", "pfet_01v8_tt.npz"]
    sidecar = json.loads((reduced / "pfet_01v8_tt.json").read_text())
    library = ngspice.kit_library()
    assert sidecar["models"]["sha256"] == ngspice.sha256([library])
    assert sidecar["models"]["section_sha256"] == ngspice.sha256(ngspice.section_files(library, "tt"))
    assert sidecar["ngspice"].startswith("45")
    assert sidecar["command"] == "aal characterize --device pfet_01v8 --L 1 --corners tt --temps 27"
    assert sidecar["grid"] == characterize.GRID
    assert sidecar["shape"] == [1, 1, 181, 73]
    with np.load(reduced / "pfet_01v8_tt.npz") as data:
        assert data["vgs"][-1] == pytest.approx(1.8) and data["vds"][-1] == pytest.approx(1.8)
        for quantity in characterize.SAVED:
            assert data[quantity].shape == (1, 1, 181, 73)
            assert np.all(np.isfinite(data[quantity]))


def separate_op(folder):
    title, body = (CASES / "pfet_op.sp").read_text().split("\n", 1)
    deck = f"{title}\n.lib {ngspice.kit_library()} tt\n{body}"
    output = ngspice.run(deck, folder, "pfet_op.sp")
    points = output.split("Doing analysis at TEMP")[1:]
    assert len(points) == len(OP_BIASES), output[-2000:]
    found = []
    for point in points:
        values = {name: float(value) for name, value in OP_LINE.findall(point)}
        named = {re.sub(r".*\[(\w+)\]$", r"\1", name): value for name, value in values.items()}
        named["id"] = named.pop("vm#branch")
        found.append(named)
    return found


def test_table_point_matches_a_separate_operating_point(reduced, tmp_path):
    table = load(reduced, "pfet_01v8", "tt")
    for (vsg, vsd), simulated in zip(OP_BIASES, separate_op(tmp_path / "op")):
        assert sorted(simulated) == sorted(characterize.SAVED)
        for quantity in characterize.SAVED:
            stored = table.value(quantity, 1.0, 27.0, vsg, vsd)
            assert stored == pytest.approx(simulated[quantity], rel=TOLERANCE), (quantity, vsg, vsd)
        gate = simulated["cgg"] + simulated["cgso"] + simulated["cgdo"]
        assert table.value("id_w", 1.0, 27.0, vsg, vsd) == pytest.approx(abs(simulated["id"]) / 5, rel=TOLERANCE)
        assert table.value("ft", 1.0, 27.0, vsg, vsd) == pytest.approx(
            simulated["gm"] / (2 * np.pi * gate), rel=TOLERANCE)


def test_reduced_run_writes_the_junction_table(reduced):
    record = json.loads((reduced / "junctions.json").read_text())
    library = ngspice.kit_library()
    assert record["models"]["tt"]["sha256"] == ngspice.sha256([library])
    assert record["models"]["tt"]["section_sha256"] == ngspice.sha256(ngspice.section_files(library, "tt"))
    assert record["command"] == "aal characterize --device pfet_01v8 --L 1 --corners tt --temps 27"
    assert record["finger"]["l_um"] == 1.0 and record["quantity"] == "capbd"
    assert record["reverse_v"] == pytest.approx(np.arange(19) * 0.1) and record["temperatures_c"] == [27.0]
    for name in characterize.JUNCTION_FIGURES:
        assert np.array(record["junctions"]["pfet_01v8"]["tt"][name]).shape == (1, 19)
    assert load_junctions(reduced, "pfet_01v8", "tt").capacitance(27, 0.9, 0.725, 5.29, 5) > 0


def separate_ac(folder):
    title, body = (CASES / "pfet_junction_ac.sp").read_text().split("\n", 1)
    deck = f"{title}\n.lib {ngspice.kit_library()} tt\n{body}"
    output = ngspice.run(deck, folder, "pfet_junction_ac.sp")
    return {re.sub(r"^@m\.(\w+)\..*\[(\w+)\]$", r"\2 \1", name): float(value) for name, value in OP_LINE.findall(output)}


def test_junction_term_matches_a_separate_ac_run(reduced, tmp_path):
    shared, end = strip({"w": 5, "fingers": 2}), strip({"w": 5, "fingers": 1})
    wide = strip({"w": 8.4, "fingers": 2})
    assert (shared["ad"], shared["pd"], end["ad"], end["pd"]) == pytest.approx((0.725, 5.29, 1.45, 10.58))
    assert (wide["ad"], wide["pd"]) == pytest.approx((1.218, 8.69))
    found = separate_ac(tmp_path / "ac")
    junctions = load_junctions(reduced, "pfet_01v8", "tt")
    intrinsic = load(reduced, "pfet_01v8", "tt").value("cdd_w", 1.0, 27.0, 0.0, 0.5) * 5

    # the whole junction on top of the table, and the part that ad, as, pd and ps add
    assert junctions.capacitance(27, 0.5, shared["ad"], shared["pd"], 5) == pytest.approx(found["c2"] - intrinsic, rel=0.02)
    assert junctions.capacitance(27, 0.5, end["ad"], end["pd"], 5) == pytest.approx(found["c6"] - intrinsic, rel=0.02)
    area, perimeter = (junctions.figure(name, 27, 0.5) for name in characterize.JUNCTION_FIGURES[:2])
    assert area * shared["ad"] + perimeter * 0.29 == pytest.approx(found["c2"] - found["c1"], rel=0.02)
    assert area * wide["ad"] + perimeter * 0.29 == pytest.approx(found["c5"] - found["c4"], rel=0.02)
    assert found["capbd x3"] == pytest.approx(found["capbd x2"], rel=1e-6), "the junction depends on L"


def test_failed_junction_run_publishes_no_table(tmp_path, capsys, monkeypatch):
    made = characterize.junction_instances

    def broken(device, length):
        return made(device, length) + ["xbad dj 0 0 0 sky130_fd_pr__nokit_01v8 w=5 l=1"]

    monkeypatch.setattr(characterize, "junction_instances", broken)
    out = tmp_path / "tables"
    assert main(REDUCED + ["--out", str(out)]) == 2
    assert "unknown subckt" in capsys.readouterr().err
    assert leftovers(out) == []
    assert (out / "runs" / "pfet_01v8_tt" / "ngspice.log").is_file()


def test_junction_figures_that_disagree_publish_no_table(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(characterize, "JUNCTION_TOLERANCE", -1.0)
    out = tmp_path / "tables"
    assert main(REDUCED + ["--out", str(out)]) == 2
    assert "pfet_01v8_tt.sp: the finger without ad, as, pd and ps holds" in capsys.readouterr().err
    assert leftovers(out) == []


def test_one_deck_holds_the_sweeps_and_the_junction_with_one_model_load():
    deck = characterize.sweep_deck("nfet_01v8", "ss", [0.5, 2.0], [-40.0, 125.0], "kit.lib").splitlines()
    assert [line for line in deck if line.startswith(".lib")] == [".lib kit.lib ss"]
    assert [line.split()[0] for line in deck if line.startswith("x")] == ["x1", "x2", "xj1", "xj2", "xj3", "xj4"]
    for line in (line for line in deck if line.startswith("xj")):
        assert line.split()[1:5] == ["dj", "0", "0", "0"] and line.split()[7] == "l=0.5", line
    analyses = [line for line in deck if line.startswith(("option temp", "dc ", "delete"))]
    assert analyses == ["option temp=-40", "dc vg 0 1.8 0.01 vd 0 1.8 0.025", "option temp=125",
                        "dc vg 0 1.8 0.01 vd 0 1.8 0.025", "delete all", "option temp=-40", "dc vj 0 1.8 0.1",
                        "option temp=125", "dc vj 0 1.8 0.1"]
    saved = deck.index("delete all")
    assert not any("xj" in line for line in deck[:saved] if line.startswith("save"))
    assert all("xj" in line for line in deck[saved:] if line.startswith("save"))


@pytest.mark.parametrize("printed, passes", [
    ([27.0, -40.0, 27.0, -40.0], True),
    ([27.0, -40.0, 27.0], False),
    ([27.0, -40.0, 27.0, -40.0, 27.0], False),
    ([27.0, -40.0, -40.0, 27.0], False),
    ([27.0, -40.0], False),
])
def test_run_needs_every_temperature_for_the_sweeps_and_again_for_the_junction(tmp_path, monkeypatch, printed, passes):
    output = "".join(f"Doing analysis at TEMP = {value:f} and TNOM = 27.000000\n" for value in printed)
    monkeypatch.setattr(ngspice, "run", lambda deck, folder, name: output)
    if passes:
        assert characterize.run_at("* deck", tmp_path, "deck.sp", [27.0, -40.0]) == output
        return
    with pytest.raises(characterize.CharacterizeError, match=r"the sweeps and the junction ran at \[.*\] C, "
                                                             r"not at \[27.0, -40.0, 27.0, -40.0\] C"):
        characterize.run_at("* deck", tmp_path, "deck.sp", [27.0, -40.0])


def imported(module):
    """Every module that a source file imports, at its top or inside a function."""
    found = set()
    for node in ast.walk(ast.parse(Path(module.__file__).read_text())):
        if isinstance(node, ast.Import):
            found |= {alias.name for alias in node.names}
        elif isinstance(node, ast.ImportFrom):
            found |= {node.module or ""} | {f"{node.module or ''}.{alias.name}" for alias in node.names}
    return found


def test_the_import_runs_from_mismatch_to_characterize_only():
    assert not any(name.split(".")[-1] == "mismatch" for name in imported(characterize))
    assert "characterize" in imported(mismatch)


def test_gm_id_30_at_tt_and_l_1_fails_and_names_the_peak(reduced):
    table = load(reduced, "pfet_01v8", "tt")
    peak, peak_vgs = table.gm_id_peak(1.0, 27.0, 0.9)
    assert peak < 30
    with pytest.raises(TableError, match=rf"gm/ID 30 lies above the peak of the table, {peak:.3f} at VGS {peak_vgs:g} V"):
        table.vgs_at_gm_id(30, 1.0, 27.0, 0.9)


def test_kit_table_holds_the_leakage_branch_and_returns_the_upper_root(reduced):
    table = load(reduced, "pfet_01v8", "tt")
    curve = table.curve("gm_id", 1.0, 27.0, 0.9)
    peak, peak_vgs = table.gm_id_peak(1.0, 27.0, 0.9)
    assert np.nanmin(curve[table.vgs < peak_vgs]) < 18, "no leakage branch below the peak"

    vsg = table.vgs_at_gm_id(18, 1.0, 27.0, 0.9)
    current = table.at_gm_id("id_w", 18, 1.0, 27.0, 0.9)
    assert 0.85 < vsg < 0.87
    assert 9e-9 < current < 1.1e-8


def test_progress_shows_runs_done_and_left():
    stream = io.StringIO()
    progress = characterize.Progress(3, stream)
    progress.step()
    progress.step()
    progress.step()
    text = stream.getvalue()
    assert "0/3 runs done, 3 left" in text and "2/3 runs done, 1 left" in text and text.endswith("3/3 runs done, 0 left\n")


@pytest.mark.parametrize("change, cause", [
    (("--device", "nokit_01v8"), "unknown device 'nokit_01v8'"),
    (("--corners", "nokit"), "unknown corner 'nokit'"),
    (("--corners", "tt_mm"), "unknown corner 'tt_mm'"),
    (("--L", "1,,2"), "'' is not a number"),
    (("--L", "1,x"), "'x' is not a number"),
    (("--L", "0"), "a length must be positive, not 0"),
    (("--L", "1,1"), "1 is given twice"),
    (("--temps", "27,hot"), "'hot' is not a number"),
    (("--temps", "-300"), "lies below absolute zero"),
    (("--temps", "nan"), "is not a finite number"),
    (("--jobs", "0"), "--jobs must be 1 or more"),
    (("--mismatch", "2"), "at least 3 samples"),
])
def test_bad_request_fails_before_any_table(tmp_path, capsys, change, cause):
    arguments = list(REDUCED)
    option, value = change
    if option in arguments:
        arguments[arguments.index(option) + 1] = value
    else:
        arguments += [option, value]
    out = tmp_path / "tables"
    assert main(arguments + ["--out", str(out)]) == 2
    assert cause in capsys.readouterr().err
    assert not out.exists() or files(out) == []


def test_missing_pdk_root_fails_before_any_table(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    out = tmp_path / "tables"
    assert main(REDUCED + ["--out", str(out)]) == 2
    assert "PDK_ROOT is not set" in capsys.readouterr().err
    assert not out.exists()


def test_negative_temperature_list_is_taken_as_typed():
    arguments = parser().parse_args(joined(
        ["characterize", "--device", "pfet_01v8", "--L", "1", "--corners", "tt", "--temps", "-40,27,125"]))
    assert characterize.parse_temperatures(arguments.temps) == [-40.0, 27.0, 125.0]


def test_ngspice_error_line_fails_the_run_and_leaves_no_table(tmp_path, capsys):
    out = tmp_path / "tables"
    arguments = list(REDUCED)
    arguments[arguments.index("--L") + 1] = "1,100"
    assert main(arguments + ["--out", str(out)]) == 2
    assert "could not find a valid modelname" in capsys.readouterr().err
    assert leftovers(out) == []
    assert (out / "runs" / "pfet_01v8_tt" / "ngspice.log").is_file()


def test_one_failed_run_publishes_none_of_the_others(tmp_path, capsys, monkeypatch):
    made = characterize.sweep_deck

    def broken_for_ss(device, corner, lengths, temperatures, library):
        deck = made(device, corner, lengths, temperatures, library)
        return deck.replace(".control", "xbad d g 0 0 sky130_fd_pr__nokit_01v8 w=5 l=1\n.control") if corner == "ss" else deck

    monkeypatch.setattr(characterize, "sweep_deck", broken_for_ss)
    out = tmp_path / "tables"
    arguments = list(REDUCED)
    arguments[arguments.index("--corners") + 1] = "tt,ss"
    assert main(arguments + ["--out", str(out)]) == 2
    assert "unknown subckt" in capsys.readouterr().err
    assert leftovers(out) == []
    assert "No. of Data Rows : 13213" in (out / "runs" / "pfet_01v8_tt" / "ngspice.log").read_text()


def test_error_lines_are_found_in_ngspice_output():
    assert ngspice.error_lines("Note: Compatibility modes selected: hs a\nDoing analysis at TEMP = 27\n") == []
    assert ngspice.error_lines("Error: unknown subckt: x1\n") == ["Error: unknown subckt: x1"]
    assert ngspice.error_lines("ERROR: fatal error in ngspice, exit(1)\n")
    assert ngspice.error_lines("m.x1.m d g 0 0\ncould not find a valid modelname\n") == ["could not find a valid modelname"]
    assert ngspice.error_lines("Warning: singular matrix:  check node d\n")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.NgspiceError, match="ngspice is not on the PATH"):
        ngspice.run("* empty\n.end\n", tmp_path / "run")


def test_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "garbled.raw"
    path.write_bytes(b"Title: x\nPlotname: DC\nFlags: real\nNo. Variables: 2\nNo. Points: 3\nVariables:\n"
                     b"\t0\tv(v-sweep)\tvoltage\n\t1\tv(d)\tvoltage\nBinary:\n" + b"\0" * 16)
    with pytest.raises(ngspice.NgspiceError, match="fewer values than its header states"):
        ngspice.read_raw(path)
    with pytest.raises(ngspice.NgspiceError, match="no such raw file"):
        ngspice.read_raw(tmp_path / "missing.raw")


def test_ngspice_is_version_45():
    assert subprocess.run(["ngspice", "-v"], capture_output=True, text=True).returncode == 0
    assert ngspice.version().startswith("45")


def test_plot_draws_the_tables_and_fails_without_them(reduced, tmp_path, capsys):
    assert main(["plot", "--tables", str(reduced), "--out", str(tmp_path / "figures")]) == 0
    assert files(tmp_path / "figures") == ["pfet_01v8_tt_27c.png"]
    assert (tmp_path / "figures" / "pfet_01v8_tt_27c.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert main(["plot", "--tables", str(tmp_path / "none"), "--out", str(tmp_path / "empty")]) == 2
    assert "no table at tt" in capsys.readouterr().err


def test_progress_in_a_log_takes_one_line_a_step():
    stream = io.StringIO()
    progress = characterize.Progress(2, stream)
    progress.step()
    progress.step()
    assert stream.getvalue().splitlines() == [
        "characterize [..............................] 0/2 runs done, 2 left",
        "characterize [###############...............] 1/2 runs done, 1 left",
        "characterize [##############################] 2/2 runs done, 0 left"]
