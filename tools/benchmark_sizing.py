"""Times 'aal size ota5t --spec specs/slope_preamp.toml --tables build/' a given number of times into a scratch folder.

Run from the project's root after 'make tables': .venv/bin/python tools/benchmark_sizing.py [--runs 3]
"""

import argparse
import json
import resource
import subprocess
import sys
import tempfile
import time
from pathlib import Path

COMMAND = ["-m", "aal.cli", "size", "ota5t", "--spec", "specs/slope_preamp.toml", "--tables", "build/"]


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--runs", type=int, default=3)
    runs = parser.parse_args().runs
    if runs < 1:
        parser.error("--runs must be 1 or more")
    with tempfile.TemporaryDirectory() as folder:
        for index in range(runs):
            before = resource.getrusage(resource.RUSAGE_CHILDREN)
            start = time.perf_counter()
            done = subprocess.run([sys.executable, *COMMAND, "--out", str(Path(folder) / f"ota5t{index}")],
                                  capture_output=True, text=True)
            wall = time.perf_counter() - start
            after = resource.getrusage(resource.RUSAGE_CHILDREN)
            if done.returncode:
                sys.exit(f"run {index + 1} failed with status {done.returncode}: {done.stderr.strip()[-400:]}")
            cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
            record = json.loads((Path(folder) / f"ota5t{index}" / "prediction.json").read_text())
            print(f"run {index + 1}: {wall:.1f} s wall, {cpu:.1f} s CPU, {len(record['candidates'])} candidates "
                  f"at {len(record['corners'])} corners")


if __name__ == "__main__":
    main()
