"""Runs the flash converter's thresholds bench once, nominal, on the extracted layout at the crossings of CROSSINGS
(ss -40 C and ff 125 C at 1.71 V, sf and fs at -40 and 125 C, and tt with the kit's resistor and capacitor sections
both low and both high), in one 'signoff sim' call on two cores, and prints a markdown table of DNL, INL, bubbles
and the thresholds at the ends of the range:

    .venv/bin/python tools/flash_crossings.py [--out build/flash_crossings]

A missing run or figure fails; nothing is left out silently.
"""

import argparse
import re
import shlex
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/flash_adc.toml"
CORES = 2
# name: process, temperature, supply, res and cap sections
CROSSINGS = {"ss_cold": ("ss", -40, 1.8, None), "ff_hot_1v71": ("ff", 125, 1.71, None),
             "sf_cold": ("sf", -40, 1.8, None), "sf_hot": ("sf", 125, 1.8, None),
             "fs_cold": ("fs", -40, 1.8, None), "fs_hot": ("fs", 125, 1.8, None),
             "tt_rc_low": ("tt", 27, 1.8, "low"), "tt_rc_high": ("tt", 27, 1.8, "high")}
FIGURES = ("dnl_lsb", "inl_lsb", "bubbles", "t1_mv", "t15_mv")
FIGURE_LINE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$")


class CrossingError(RuntimeError):
    pass


def configuration(out):
    out.mkdir(parents=True, exist_ok=True)
    lines = ["# written by tools/flash_crossings.py: the block's configuration with the crossing corners",
             f'include = "{CONFIG}"']
    for name, (process, temp, vdd, sections) in CROSSINGS.items():
        lines += ["", "[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd:g}", f"temp = {temp:g}"]
        if sections:
            lines += [f'res = "{sections}"', f'cap = "{sections}"']
    path = out / "crossings.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def read_figures(path):
    if not Path(path).is_file():
        raise CrossingError(f"{path}: no such file; the run left no figures")
    found = {}
    for line in Path(path).read_text().splitlines():
        if line.strip():
            match = FIGURE_LINE.match(line)
            if not match:
                raise CrossingError(f"{path}: unparsed line {line.strip()!r}")
            found[match.group(1)] = float(match.group(2))
    if missing := [name for name in FIGURES if name not in found]:
        raise CrossingError(f"{path}: no {missing[0]}")
    return found


def table(results):
    lines = ["| Crossing | Process, temperature, supply, res and cap | DNL (LSB) | INL (LSB) | Bubbles | T1 (mV) | T15 (mV) |",
             "|---|---|---|---|---|---|---|"]
    for name, (process, temp, vdd, sections) in CROSSINGS.items():
        values = results[name]
        lines.append(f"| {name} | {process}, {temp:g} C, {vdd:g} V, {sections or 'typical'} | {values['dnl_lsb']:+.3f} | "
                     f"{values['inl_lsb']:+.3f} | {values['bubbles']:.0f} | {values['t1_mv']:.2f} | {values['t15_mv']:.2f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=Path, default=Path("build/flash_crossings"))
    arguments = parser.parse_args(argv)
    command = ["signoff", "sim", str(configuration(arguments.out)), "thresholds", "--corner", ",".join(CROSSINGS),
               "--samples", "0", "-j", str(CORES), "--out", str(arguments.out / "run")]
    print(f"$ {shlex.join(command)}", flush=True)
    done = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL, cwd=ROOT)
    try:
        if done.returncode != 0:
            raise CrossingError(f"exited {done.returncode}: {(done.stderr or done.stdout).strip()[-2000:]}")
        results = {name: read_figures(arguments.out / "run" / "spec" / "thresholds" / name / "post.log")
                   for name in CROSSINGS}
    except CrossingError as error:
        print(f"flash_crossings: {error}", file=sys.stderr)
        return 1
    print(table(results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
