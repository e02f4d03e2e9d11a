"""Batch ngspice runs in their own folders, with the kit's model library."""

import hashlib
import os
import re
import shutil
import signal
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor, as_completed
from contextlib import contextmanager
from pathlib import Path

import numpy as np

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
LIBRARY = Path("sky130A") / "libs.tech" / "combined" / "sky130.lib.spice"
ERROR_LINE = re.compile(r"^\s*(error\b|fatal\b)|could not find a valid modelname|simulation interrupted|"
                        r"aborted|singular matrix|timestep too small|no convergence|dc sweep failed", re.I)
ERRORS_SHOWN = 3
TEMPERATURE_LINE = re.compile(r"^Doing analysis at TEMP = (\S+)", re.M)


class NgspiceError(RuntimeError):
    """A run that can't be used; the message names the run folder and the cause."""


class Interrupted(KeyboardInterrupt):
    """A run that was refused or ended because the command was interrupted."""


class Children:
    """The ngspice processes running now. Once stopped, every one of them is killed and no new one is started."""

    def __init__(self):
        # the interrupt handler runs in the main thread, possibly while that thread holds the lock
        self.lock = threading.RLock()
        self.running = set()
        self.stopped = False
        self.handled = False

    def start(self, command, folder):
        with self.lock:
            if self.stopped:
                raise Interrupted(f"{folder}: not started, the command was interrupted")

            # within interruptible() the child starts with SIGINT blocked, so that a Ctrl-C at the terminal reaches
            # only this process, whose handler then kills the children that it started
            mask = signal.pthread_sigmask(signal.SIG_BLOCK, {signal.SIGINT} if self.handled else set())
            try:
                child = subprocess.Popen(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                         stderr=subprocess.PIPE, text=True)
                self.running.add(child)
            finally:
                signal.pthread_sigmask(signal.SIG_SETMASK, mask)
        return child

    def finish(self, child, folder):
        """Forget an ended child; raises Interrupted once stopped."""
        with self.lock:
            self.running.discard(child)
        if child.poll() is None:
            child.kill()
            child.wait()
        if self.stopped:
            raise Interrupted(f"{folder}: ended by an interrupt")

    def stop(self):
        """Kill the running children and refuse new ones; False if it was stopped already."""
        with self.lock:
            if self.stopped:
                return False
            self.stopped = True
            for child in list(self.running):
                child.kill()
            return True

    def reset(self):
        with self.lock:
            self.stopped = False


CHILDREN = Children()


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NgspiceError("PDK_ROOT is not set, so the kit's model library can't be found")
    return Path(root)


def kit_library():
    library = kit_root() / LIBRARY
    if not library.is_file():
        raise NgspiceError(f"no model library at $PDK_ROOT/{LIBRARY.as_posix()}")
    return library


def library_sections(library):
    return re.findall(r"^\.lib\s+(\S+)\s*$", Path(library).read_text(), re.M | re.I)


def section_files(library, section):
    """The library followed by every file that its section includes, in order."""
    library = Path(library)
    text = library.read_text()
    found = re.search(rf"^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl", text, re.M | re.S | re.I)
    if not found:
        raise NgspiceError(f"{library.name}: no section {section}")
    names = re.findall(r"^\.include\s+(\S+)", found.group(1), re.M | re.I)
    return [library] + [library.parent / name.strip("'\"") for name in names]


def sha256(paths):
    digest = hashlib.sha256()
    for path in paths:
        digest.update(Path(path).read_bytes())
    return digest.hexdigest()


def executable():
    found = shutil.which("ngspice")
    if not found:
        raise NgspiceError("ngspice is not on the PATH")
    return found


def version():
    done = subprocess.run([executable(), "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    found = re.search(r"ngspice-(\S+)", done.stdout)
    if not found:
        raise NgspiceError(f"ngspice -v printed no version: {done.stdout.strip()[:200]!r}")
    return found.group(1)


def error_lines(text):
    return [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]


def temperatures(text):
    return [float(value) for value in TEMPERATURE_LINE.findall(text)]


def run(deck, folder, name="deck.sp"):
    """Run one deck in batch mode in a fresh folder and return its printed output."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / name).write_text(deck)

    child = CHILDREN.start([executable(), "-b", name], folder)
    try:
        stdout, stderr = child.communicate()
    finally:
        CHILDREN.finish(child, folder / name)
    output = stdout + stderr
    (folder / "ngspice.log").write_text(output)
    if errors := error_lines(output):
        raise NgspiceError(f"{folder / name}: ngspice error: {' / '.join(errors[:ERRORS_SHOWN])}")
    if child.returncode != 0:
        raise NgspiceError(f"{folder / name}: ngspice exited with status {child.returncode}")
    return output


def pool(tasks, workers):
    """Results of the callables in order, run on at most workers threads. At the first failure the tasks not yet
    begun are dropped and it is raised once the running ones end; an interrupt also kills the running ngspice
    processes."""
    failures = []

    def guarded(task):
        if failures:
            return None
        try:
            return task()
        except BaseException as error:
            failures.append(error)
            raise

    executor = ThreadPoolExecutor(max(1, min(workers, len(tasks))))
    stopped_here = False
    try:
        futures = [executor.submit(guarded, task) for task in tasks]
        for _ in as_completed(futures):
            if failures:
                raise failures[0]
        return [future.result() for future in futures]
    except KeyboardInterrupt:
        stopped_here = CHILDREN.stop()
        raise
    finally:
        executor.shutdown(wait=True, cancel_futures=True)
        if stopped_here:
            CHILDREN.reset()


def interrupt(signum, frame):
    # a second Ctrl-C is ignored, so it can't break off the clean-up of the first
    if CHILDREN.stop():
        raise KeyboardInterrupt


@contextmanager
def interruptible():
    """Within the block a Ctrl-C kills the running ngspice processes, refuses new ones and raises KeyboardInterrupt
    in the main thread, so that every pool, this module's or a plain ThreadPoolExecutor, drains at once."""
    if threading.current_thread() is not threading.main_thread():
        yield
        return
    CHILDREN.reset()
    previous = signal.signal(signal.SIGINT, interrupt)
    CHILDREN.handled = True
    try:
        yield
    finally:
        CHILDREN.handled = False
        signal.signal(signal.SIGINT, previous)
        CHILDREN.reset()


@contextmanager
def held():
    """Ignore a Ctrl-C within the block, which moves finished files into place and must not stop half way."""
    if threading.current_thread() is not threading.main_thread():
        yield
        return
    previous = signal.signal(signal.SIGINT, signal.SIG_IGN)
    try:
        yield
    finally:
        signal.signal(signal.SIGINT, previous)


@contextmanager
def discarded(*folders):
    """Remove those of the folders that did not exist before the block when the block is interrupted."""
    fresh = [Path(folder) for folder in folders if not Path(folder).exists()]
    try:
        yield
    except KeyboardInterrupt:
        for folder in fresh:
            shutil.rmtree(folder, ignore_errors=True)
        raise


def read_raw(path):
    """Every plot of a binary ngspice raw file with real values, as (names, rows by points)."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise NgspiceError(f"{path}: no such raw file") from None
    plots = []
    position = 0
    while position < len(data):
        header, names = {}, []
        while True:
            end = data.find(b"\n", position)
            if end < 0:
                raise NgspiceError(f"{path}: the raw file ends inside a header")
            key, _, value = data[position:end].decode("ascii", "replace").partition(":")
            position = end + 1
            if key == "Binary":
                break
            if key == "Values":
                raise NgspiceError(f"{path}: an ASCII raw file; the runs write binary ones")
            if key == "Variables":
                try:
                    count = int(header["No. Variables"])
                except (KeyError, ValueError):
                    raise NgspiceError(f"{path}: no variable count before the variables") from None
                for _ in range(count):
                    end = data.find(b"\n", position)
                    words = data[position:end].decode("ascii", "replace").split()
                    if end < 0 or len(words) < 2:
                        raise NgspiceError(f"{path}: a garbled variable line")
                    names.append(words[1])
                    position = end + 1
                continue
            header[key.strip()] = value.strip()
        if header.get("Flags", "").lower() != "real":
            raise NgspiceError(f"{path}: flags {header.get('Flags')!r}; only real plots are read here")
        try:
            points = int(header["No. Points"])
        except (KeyError, ValueError):
            raise NgspiceError(f"{path}: no point count in the header") from None
        size = len(names) * points * 8
        if position + size > len(data):
            raise NgspiceError(f"{path}: the raw file holds fewer values than its header states")
        values = np.frombuffer(data, dtype="<f8", count=len(names) * points, offset=position)
        plots.append((names, values.reshape(points, len(names)).copy()))
        position += size
    if not plots:
        raise NgspiceError(f"{path}: the raw file holds no plot")
    return plots
