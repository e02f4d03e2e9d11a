#!/usr/bin/env python3
"""Wall time, CPU time, bias points per second and peak memory of the full characterisation command."""

import argparse
import collections
import json
import math
import resource
import shutil
import subprocess
import sys
import tempfile
import time
import zipfile
from pathlib import Path

import numpy as np

DEVICES = ("pfet_01v8", "nfet_01v8")
LENGTHS = "0.5,1,2,4"
CORNERS = "tt,ss,ff"
TEMPERATURES = "-40,27,125"
GATE_POINTS = 181
DRAIN_POINTS = 73
TABLE_SUFFIXES = (".npz", ".json")


class CompareError(ValueError):
    """Two table folders that can't be compared file by file."""


Difference = collections.namedtuple("Difference", "relative where texts")


def command(out, jobs, mismatch):
    words = [sys.executable, "-m", "aal.cli", "characterize"]
    for device in DEVICES:
        words += ["--device", device]
    words += ["--L", LENGTHS, "--corners", CORNERS, "--temps", TEMPERATURES, "--out", str(out), "--jobs", str(jobs)]
    if mismatch:
        words += ["--mismatch", str(mismatch), "--seed", "1"]
    return words


def cpu_seconds():
    # RUSAGE_CHILDREN holds every waited-for descendant, so the ngspice processes of aal are counted too
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def timed(words):
    """Wall and CPU seconds (user and system) of one command."""
    start, cpu = time.perf_counter(), cpu_seconds()
    done = subprocess.run(words, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    elapsed, cpu = time.perf_counter() - start, cpu_seconds() - cpu
    if done.returncode != 0:
        sys.exit(f"benchmark: {' '.join(words[2:])} failed:\n{done.stderr[-2000:]}")
    return elapsed, cpu


def relative(found, wanted):
    """Largest relative difference of two arrays of one shape; NaN in both places counts as equal."""
    found, wanted = np.asarray(found, dtype=float), np.asarray(wanted, dtype=float)
    if found.shape != wanted.shape:
        raise CompareError(f"shape {found.shape} against {wanted.shape}")
    if np.any(np.isnan(found) != np.isnan(wanted)):
        return math.inf
    scale = np.maximum(np.abs(found), np.abs(wanted))
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = np.where(np.isnan(found) | (found == wanted), 0.0, np.abs(found - wanted) / scale)
    return float(np.max(ratio, initial=0.0))


def largest(differences):
    """The greatest value of a mapping and its key, or zero and no key when every value is zero."""
    key = max(differences, key=differences.get, default="")
    return (differences[key], key) if differences.get(key) else (0.0, "")


def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def leaves(data, where=""):
    """Every value of a JSON document by its path, with empty lists and objects as values."""
    if isinstance(data, dict) and data:
        items = [(f"{where}.{key}".lstrip("."), item) for key, item in data.items()]
    elif isinstance(data, list) and data:
        items = [(f"{where}[{index}]", item) for index, item in enumerate(data)]
    else:
        return {where: data}
    return {path: value for key, item in items for path, value in leaves(item, key).items()}


def compare_file(found, wanted):
    """One table file against its reference: the largest relative difference, where it lies, and the text that
    differs."""
    if not found.is_file():
        raise CompareError(f"{found}: no such file")
    try:
        if wanted.suffix == ".npz":
            with np.load(found) as one, np.load(wanted) as other:
                if sorted(one.files) != sorted(other.files):
                    raise CompareError("the arrays differ in name")
                differences = {key: relative(one[key], other[key]) for key in other.files}
            texts = []
        else:
            one, other = leaves(json.loads(found.read_text())), leaves(json.loads(wanted.read_text()))
            if sorted(one) != sorted(other):
                raise CompareError("the keys differ")
            if bad := [key for key in other if number(one[key]) != number(other[key])]:
                raise CompareError(f"{bad[0]}: {one[bad[0]]!r} against {other[bad[0]]!r}")
            differences = {key: relative(one[key], other[key]) for key in other if number(other[key])}
            texts = [key for key in other if not number(other[key]) and one[key] != other[key]]
    except CompareError as error:
        raise CompareError(f"{found.name}: {error}") from None
    except (OSError, ValueError, zipfile.BadZipFile) as error:
        raise CompareError(f"{found.name}: not a table file ({error})") from None
    return Difference(*largest(differences), texts)


def compare(out, reference):
    """Every table file of the reference folder against the one of the same name in out, by name."""
    def tables(folder):
        if not Path(folder).is_dir():
            raise CompareError(f"{folder}: no such folder")
        return {path.name: path for path in Path(folder).iterdir() if path.is_file() and path.suffix in TABLE_SUFFIXES}

    wanted, found = tables(reference), tables(out)
    if not wanted:
        raise CompareError(f"{reference}: no table files to compare")
    if extra := sorted(set(found) - set(wanted)):
        raise CompareError(f"{out}: {extra[0]} has no reference")
    return {name: compare_file(Path(out) / name, wanted[name]) for name in sorted(wanted)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, help="ngspice processes at once (default 2)")
    parser.add_argument("--mismatch", type=int, default=1000, help="Monte Carlo pairs per gate area (default 1000)")
    parser.add_argument("--out", help="table folder (default a temporary folder, removed afterwards)")
    parser.add_argument("--reference", help="a table folder of the same command to compare the written tables with")
    arguments = parser.parse_args(argv)

    out = Path(arguments.out) if arguments.out else Path(tempfile.mkdtemp(prefix="aal-benchmark-"))
    try:
        sweeps, sweeps_cpu = timed(command(out, arguments.jobs, 0))
        whole, whole_cpu = timed(command(out, arguments.jobs, arguments.mismatch))
        differences = compare(out, arguments.reference) if arguments.reference else {}
    except CompareError as error:
        sys.exit(f"benchmark: {error}")
    finally:
        if not arguments.out:
            shutil.rmtree(out, ignore_errors=True)

    # ru_maxrss of the children is the largest single process, in kB on Linux
    peak_mb = resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss / 1024
    points = len(DEVICES) * len(CORNERS.split(",")) * len(TEMPERATURES.split(",")) * len(LENGTHS.split(","))
    points *= GATE_POINTS * DRAIN_POINTS
    print(f"command      aal characterize --device {' --device '.join(DEVICES)} --L {LENGTHS} "
          f"--corners {CORNERS} --temps {TEMPERATURES} --mismatch {arguments.mismatch} --seed 1 --jobs {arguments.jobs}")
    print(f"sweeps       {sweeps:8.1f} s wall, {sweeps_cpu:8.1f} s CPU, {points} bias points, {points / sweeps:,.0f} points/s")
    print(f"mismatch     {whole - sweeps:8.1f} s wall, {whole_cpu - sweeps_cpu:8.1f} s CPU "
          f"(the whole command less the sweeps alone)")
    print(f"whole        {whole:8.1f} s wall, {whole_cpu:8.1f} s CPU")
    print(f"peak memory  {peak_mb:8.0f} MB resident in the largest single process")
    for name, found in differences.items():
        line = f"compare      {name:20} largest relative difference {found.relative:.3g}"
        if found.where:
            line += f" in {found.where}"
        if found.texts:
            line += f", text differs in {', '.join(found.texts)}"
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
