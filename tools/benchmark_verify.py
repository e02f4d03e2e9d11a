"""Times the user's 'aal verify' command and the nfet_load_pfet_table fault's command on a given number of cores.

Run from the project's root after 'make views': .venv/bin/python tools/benchmark_verify.py --cores 8
Each command runs once, pinned to the first N usable cores, into scratch copies of build/ota5t.
"""

import argparse
import os
import resource
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

AAL = [sys.executable, "-m", "aal.cli"]
USER = ["verify", "ota5t", "--corners", "tt,ss_hot,ff_cold", "--mc", "40", "--seed", "11"]
FAULT = ["verify", "ota5t", "--corners", "tt", "--mc", "20", "--seed", "11"]


def timed(command, cores):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.perf_counter()
    done = subprocess.run(command, capture_output=True, text=True, preexec_fn=lambda: os.sched_setaffinity(0, cores))
    wall = time.perf_counter() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return done, wall, cpu


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--cores", type=int, required=True)
    parser.add_argument("--folder", default="build/ota5t")
    arguments = parser.parse_args()
    usable = sorted(os.sched_getaffinity(0))
    if not 1 <= arguments.cores <= len(usable):
        parser.error(f"--cores must lie between 1 and {len(usable)}")
    cores = set(usable[:arguments.cores])
    source = Path(arguments.folder)
    if not (source / "prediction.json").is_file():
        sys.exit(f"{source}/prediction.json: no such file; run 'make views' first")
    with tempfile.TemporaryDirectory() as scratch:
        for name, words in (("user's command", USER), ("fault's comparison", FAULT)):
            folder = Path(scratch) / name.split("'")[0]
            shutil.copytree(source, folder, ignore=shutil.ignore_patterns("verify"))
            done, wall, cpu = timed(AAL + words + ["--folder", str(folder)], cores)
            verdict = done.stdout.strip().splitlines()[-1] if done.stdout.strip() else done.stderr.strip()[-300:]
            print(f"{name} on {arguments.cores} cores: {wall:.1f} s wall, {cpu:.1f} s CPU, exit {done.returncode}: {verdict}")


if __name__ == "__main__":
    main()
