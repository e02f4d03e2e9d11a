import io
import json
import os
import shutil
import signal
import subprocess
import sys
import threading
import time
from pathlib import Path

import pytest

from aal import characterize, ngspice, verify
from aal.cli import main

ROOT = Path(__file__).resolve().parents[1]
AAL = Path(sys.executable).parent / "aal"
FIRST_CUT = ROOT / "specs" / "ota5t_first_cut.toml"
LINE = "aal: interrupted; nothing written"
STARTED = 2
DEADLINE_S = 300
QUICK_DECK = "* quick\nv1 a 0 dc 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n"
SLOW_DECK = "* slow\nv1 a 0 dc 1\nr1 a 0 1k\n.control\ntran 1p 10u\necho done\n.endc\n.end\n"
CHARACTERIZE = ["characterize", "--device", "pfet_01v8", "--L", "1", "--temps", "27", "--jobs", "2"]


@pytest.fixture
def children(monkeypatch):
    """A registry of this test's own, so that a stop here leaves the module's untouched."""
    registry = ngspice.Children()
    monkeypatch.setattr(ngspice, "CHILDREN", registry)
    return registry


@pytest.fixture
def logged(tmp_path, monkeypatch):
    """An ngspice first on the PATH that logs its process id and arguments, then becomes the real one."""
    real = shutil.which("ngspice")
    assert real, "ngspice is not on the PATH"
    folder = tmp_path / "bin"
    folder.mkdir()
    log = tmp_path / "ngspice.started"
    (folder / "ngspice").write_text(f'#!/bin/sh\necho "$$ $*" >> "{log}"\nexec "{real}" "$@"\n')
    (folder / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return log


def runs(log):
    """Process ids of the batch runs in the log, in order of start."""
    if not log.exists():
        return []
    return [int(line.split()[0]) for line in log.read_text().splitlines() if " -b " in f"{line} "]


def alive(pid):
    try:
        state = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0]
        command = Path(f"/proc/{pid}/cmdline").read_bytes()
    except FileNotFoundError:
        return False
    return state != "Z" and b"ngspice" in command


def contents(folder):
    folder = Path(folder)
    if not folder.exists():
        return None
    return {path.relative_to(folder).as_posix(): path.read_bytes() if path.is_file() else None
            for path in folder.rglob("*")}


def interrupted(command, log):
    """Start a command in its own process group, send SIGINT to the group once it has started STARTED ngspice
    runs, as a terminal does, and return its exit status, printed output and the runs that it started."""
    process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                               stdin=subprocess.DEVNULL, process_group=0)
    try:
        deadline = time.monotonic() + DEADLINE_S
        while len(runs(log)) < STARTED:
            assert process.poll() is None, f"ended before {STARTED} runs started: {process.communicate()}"
            assert time.monotonic() < deadline, f"{STARTED} runs did not start in {DEADLINE_S} s"
            time.sleep(0.02)
        os.killpg(process.pid, signal.SIGINT)
        stdout, stderr = process.communicate(timeout=DEADLINE_S)
    finally:
        if process.poll() is None:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
    return process.returncode, stdout, stderr, runs(log)


def check_interrupted(status, stdout, stderr, started, queued):
    assert status == 130, stderr
    assert stderr.count(LINE) == 1 and "Traceback" not in stderr, stderr
    assert stderr.rstrip("\n").endswith(LINE), stderr
    assert STARTED <= len(started) < queued, started
    assert not [pid for pid in started if alive(pid)]
    assert "wrote" not in stdout and "report written" not in stdout


# the shared mechanism

def test_a_failure_drops_the_queued_tasks_and_is_raised():
    ran = []

    def task(index):
        ran.append(index)
        if index == 1:
            raise ValueError("garbled deck")
        return index

    with pytest.raises(ValueError, match="garbled deck"):
        ngspice.pool([lambda index=index: task(index) for index in range(6)], 1)
    assert ran == [0, 1]
    assert ngspice.pool([lambda index=index: index for index in range(4)], 2) == [0, 1, 2, 3]


def test_an_interrupt_in_a_task_drops_the_queue_and_leaves_the_registry_open(children):
    ran = []

    def task(index):
        ran.append(index)
        if index == 2:
            raise ngspice.Interrupted("deck.sp: ended by an interrupt")

    with pytest.raises(KeyboardInterrupt):
        ngspice.pool([lambda index=index: task(index) for index in range(8)], 1)
    assert ran == [0, 1, 2]
    assert not children.stopped


def test_a_stop_kills_the_running_child_and_refuses_new_ones(tmp_path, children):
    failures = []

    def slow():
        try:
            ngspice.run(SLOW_DECK, tmp_path / "slow")
        except BaseException as error:
            failures.append(error)

    worker = threading.Thread(target=slow)
    worker.start()
    deadline = time.monotonic() + DEADLINE_S
    while not children.running:
        assert worker.is_alive() and time.monotonic() < deadline, failures
        time.sleep(0.01)
    (child,) = children.running
    assert children.stop() is True
    worker.join(DEADLINE_S)
    assert not worker.is_alive()
    assert child.returncode == -signal.SIGKILL and not children.running
    assert len(failures) == 1 and isinstance(failures[0], ngspice.Interrupted)
    assert "ended by an interrupt" in str(failures[0])

    with pytest.raises(ngspice.Interrupted, match="not started"):
        ngspice.run(QUICK_DECK, tmp_path / "refused")
    assert children.stop() is False
    children.reset()
    ngspice.run(QUICK_DECK, tmp_path / "after")


def blocks_sigint(child):
    blocked = next(line for line in Path(f"/proc/{child.pid}/status").read_text().splitlines()
                   if line.startswith("SigBlk:"))
    return bool(int(blocked.split()[1], 16) & (1 << (signal.SIGINT - 1)))


def test_a_child_ignores_the_terminal_ctrl_c_only_where_the_handler_kills_it(tmp_path, children):
    plain = children.start(["sleep", "30"], tmp_path)
    with ngspice.interruptible():
        handled = children.start(["sleep", "30"], tmp_path)
    try:
        assert blocks_sigint(handled) and not blocks_sigint(plain)
    finally:
        children.stop()
        for child in (plain, handled):
            with pytest.raises(ngspice.Interrupted):
                children.finish(child, tmp_path / "sleep")
            assert child.returncode == -signal.SIGKILL


def test_a_child_killed_from_outside_is_a_failure_not_an_interrupt(tmp_path, children):
    def killed_at_start(command, folder, started=children.start):
        child = started(command, folder)
        child.kill()
        return child

    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(children, "start", killed_at_start)
        with pytest.raises(ngspice.NgspiceError, match=f"exited with status -{signal.SIGKILL}"):
            ngspice.run(SLOW_DECK, tmp_path / "killed")
    assert not children.stopped and not children.running


def test_a_garbled_deck_is_a_failure_not_an_interrupt(tmp_path, children):
    with pytest.raises(ngspice.NgspiceError):
        ngspice.run("* garbled\nx1 a b nokit_subcircuit\n.control\nop\n.endc\n.end\n", tmp_path / "garbled")
    assert not children.stopped and not children.running


def test_the_handler_kills_the_children_and_ignores_a_second_ctrl_c(tmp_path, children):
    child = children.start(["sleep", "30"], tmp_path)
    with pytest.raises(KeyboardInterrupt):
        with ngspice.interruptible():
            os.kill(os.getpid(), signal.SIGINT)
            time.sleep(DEADLINE_S)
    assert child.wait(DEADLINE_S) == -signal.SIGKILL
    assert not children.stopped
    children.stop()
    assert ngspice.interrupt(signal.SIGINT, None) is None


def test_a_held_block_ignores_a_ctrl_c(children):
    try:
        with ngspice.interruptible():
            with ngspice.held():
                os.kill(os.getpid(), signal.SIGINT)
                time.sleep(0.2)
            assert not children.stopped
    except KeyboardInterrupt:
        pytest.fail("a Ctrl-C within a held block was raised")


def test_an_interrupt_removes_only_the_folders_that_the_block_made(tmp_path):
    earlier, fresh = tmp_path / "earlier", tmp_path / "fresh"
    earlier.mkdir()
    with pytest.raises(KeyboardInterrupt):
        with ngspice.discarded(earlier, fresh):
            fresh.mkdir()
            (earlier / "run").mkdir()
            raise KeyboardInterrupt
    assert earlier.is_dir() and (earlier / "run").is_dir() and not fresh.exists()
    with pytest.raises(ValueError):
        with ngspice.discarded(fresh):
            fresh.mkdir()
            raise ValueError("a failed run keeps its folder")
    assert fresh.is_dir()


def test_a_plain_thread_pool_drains_at_once(tmp_path, logged):
    """The slope comparator's sizer runs its corners through a ThreadPoolExecutor of its own."""
    script = tmp_path / "pool.py"
    script.write_text(
        "import sys\nfrom concurrent.futures import ThreadPoolExecutor\nfrom pathlib import Path\n"
        "from aal import ngspice\n"
        f"deck = {SLOW_DECK!r}\n"
        "try:\n"
        "    with ngspice.interruptible(), ThreadPoolExecutor(2) as pool:\n"
        "        list(pool.map(lambda index: ngspice.run(deck, Path(sys.argv[1]) / f'run{index}'), range(8)))\n"
        "except KeyboardInterrupt:\n"
        f"    print({LINE!r}, file=sys.stderr)\n"
        "    sys.exit(130)\n")
    check_interrupted(*interrupted([sys.executable, str(script), str(tmp_path / "runs")], logged), 8)


# the commands

@pytest.mark.parametrize("options, queued", [(["--corners", "tt,ss,ff,sf,fs"], 5),
                                             (["--corners", "tt", "--mismatch", "2000"], 9)])
def test_characterize_stops_at_a_ctrl_c_and_writes_nothing(tmp_path, logged, options, queued):
    out = tmp_path / "tables"
    command = [str(AAL)] + CHARACTERIZE + options + ["--out", str(out)]
    check_interrupted(*interrupted(command, logged), queued)
    assert not out.exists()


def test_characterize_leaves_the_earlier_tables_as_they_were(tmp_path, logged):
    out = tmp_path / "tables"
    out.mkdir()
    for name in ("pfet_01v8_tt.npz", "pfet_01v8_tt.json", "junctions.json", "mismatch.json"):
        (out / name).write_text(f"earlier {name}\n")
    earlier = contents(out)
    command = [str(AAL)] + CHARACTERIZE + ["--corners", "tt,ss,ff,sf,fs", "--out", str(out)]
    check_interrupted(*interrupted(command, logged), 5)
    assert contents(out) == earlier


@pytest.fixture
def stage(tmp_path):
    """A stage with an eight-finger pair and a prediction at tt, as tests/test_verify.py builds it."""
    sizes = tmp_path / "sizes.toml"
    sizes.write_text(FIRST_CUT.read_text().replace("fingers = 204", "fingers = 8"))
    assert main(["size", "ota5t", "--sizes", str(sizes), "--out", str(tmp_path / "ota5t")]) == 0
    figures = {"ac.gain_db": 40.0, "ac.ugf_mhz": 5.0, "offset.sigma_mv": 3.0, "offset.mean_mv": 0.0}
    point = {"nodes": {"tail": 1.4, "mir": 0.73, "out": 0.55},
             "devices": {name: {"gm": 1e-4, "vgs": 0.8, "vds": 0.8} for name in verify.OP_DEVICES}}
    (tmp_path / "ota5t" / "prediction.json").write_text(json.dumps({"corners": {"tt": {"figures": figures} | point}}))
    return tmp_path / "ota5t"


@pytest.mark.parametrize("report", [None, "# aal verify ota5t\n\nan earlier report\n"])
def test_verify_stops_at_a_ctrl_c_and_leaves_the_report_as_it_was(stage, logged, report):
    if report is not None:
        (stage / "verify").mkdir()
        (stage / "verify" / "report.md").write_text(report)
    earlier = contents(stage)
    command = [str(AAL), "verify", "ota5t", "--corners", "tt", "--mc", "6", "--seed", "11", "--folder", str(stage),
               "--jobs", "2"]
    check_interrupted(*interrupted(command, logged), 8)
    assert contents(stage) == earlier


# the progress bar

class Terminal(io.StringIO):
    def isatty(self):
        return True


def test_an_interrupted_bar_on_a_terminal_ends_its_line():
    stream = Terminal()
    progress = characterize.Progress(3, stream)
    progress.step()
    progress.close()
    assert stream.getvalue().endswith("1/3 runs done, 2 left\n")
    finished = Terminal()
    progress = characterize.Progress(1, finished)
    progress.step()
    progress.close()
    assert finished.getvalue().endswith("1/1 runs done, 0 left\n") and not finished.getvalue().endswith("\n\n")
    logged = io.StringIO()
    progress = characterize.Progress(2, logged)
    progress.close()
    assert logged.getvalue() == "characterize [..............................] 0/2 runs done, 2 left\n"
