"""Draws the ramp and trip of the slope comparator at codes 3, 128 and 253 from a sign-off run's conversion deck.

Run from the project's root after 'signoff run signoff/slope_comparator.toml' (or with --run on a run's folder):
    .venv/bin/python tools/slope_waveforms.py [--run build/signoff/slope_comparator] [--corner tt] [--out doc/figures]
It copies the run's own conversion deck of the corner (on the extracted netlist that the run used), keeps only
codes 3, 128 and 253, saves the ramp, bout and trip beside rst, runs each code 2 us past its trip, writes the
waveforms with wrdata and plots them into slope_comparator_ramp.png.
"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CODES = (3, 128, 253)
BLOCK = re.compile(r"^alter vvin dc=(?P<vin>\S+)\n(?P<body>.*?)^delete all\n", re.M | re.S)
TRIP = re.compile(r"meas tran trip(?P<code>\d+) ")


class WaveformError(RuntimeError):
    pass


def code_blocks(deck):
    """The input and the control lines of each code in the conversion deck."""
    found = {}
    for match in BLOCK.finditer(deck):
        code = TRIP.search(match.group("body"))
        if code is None:
            raise WaveformError("a code's block of the conversion deck has no trip measure")
        found[int(code.group("code"))] = match.group("vin")
    missing = [code for code in CODES if code not in found]
    if missing:
        raise WaveformError(f"the conversion deck has no block for codes {missing}")
    return found


def waveform_deck(deck, inputs, stop_us):
    """The run's deck with its control section replaced by one transient per code that writes its waveforms."""
    head = deck[:deck.index(".control")]
    lines = [".control"]
    for code in CODES:
        lines += [f"alter vvin dc={inputs[code]}", "save v(rst) v(trip) v(xdut.ramp) v(xdut.bout)",
                  f"tran 4n {stop_us[code]:.2f}u 0 4n", f"wrdata code{code}.txt v(rst) v(trip) v(xdut.ramp) v(xdut.bout)",
                  "delete all"]
    return head + "\n".join(lines + [".endc", ".end", ""])


def read_columns(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 8:
        raise WaveformError(f"{path}: expected time and value pairs of four vectors")
    return data[:, 0], data[:, 3], data[:, 5], data[:, 7]


def main():
    parser = argparse.ArgumentParser(description="plot the ramp and trip of the slope comparator at three codes")
    parser.add_argument("--run", default="build/signoff/slope_comparator")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="doc/figures")
    arguments = parser.parse_args()
    folder = Path(arguments.run) / "spec" / "conversion" / arguments.corner
    try:
        deck = (folder / "run.sp").read_text()
        log = (folder / "run.log").read_text()
        inputs = code_blocks(deck)
        trips = {int(code): float(value) for code, value in re.findall(r"^t_code(\d+)\s*=\s*(\S+)", log, re.M)}
        release = float(re.search(r"^release\s*=\s*(\S+)", log, re.M).group(1))
    except (OSError, AttributeError, ValueError, WaveformError) as error:
        print(f"slope_waveforms: {folder}: {error}", file=sys.stderr)
        return 2
    if any(code not in trips for code in CODES):
        print(f"slope_waveforms: {folder}/run.log lacks the trip time of a code", file=sys.stderr)
        return 2

    scratch = folder.parent / f"{arguments.corner}_waveforms"
    scratch.mkdir(exist_ok=True)
    for name in ("cells.spice",):
        if (folder / name).exists():
            (scratch / name).write_text((folder / name).read_text())
    stop = {code: (release + trips[code]) * 1e6 + 2.0 for code in CODES}
    (scratch / "waves.sp").write_text(waveform_deck(deck, inputs, stop))
    done = subprocess.run(["ngspice", "-b", "waves.sp"], cwd=scratch, capture_output=True, text=True)
    if done.returncode != 0:
        print(f"slope_waveforms: ngspice failed in {scratch}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}", file=sys.stderr)
        return 2

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 6), sharex=True)
    for code in CODES:
        time, trip, ramp, bout = read_columns(scratch / f"code{code}.txt")
        shown = time >= release - 0.5e-6
        top.plot((time[shown] - release) * 1e6, ramp[shown], label=f"ramp, code {code}")
        bottom.plot((time[shown] - release) * 1e6, trip[shown], label=f"trip, code {code}")
    top.axhline(0.55, color="grey", linestyle=":", label="vref")
    top.set_ylabel("V")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time from the end of reset (us)")
    top.legend(fontsize=8)
    bottom.legend(fontsize=8)
    top.set_title(f"slope_comparator, extracted, {arguments.corner}")
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(out / "slope_comparator_ramp.png", dpi=90)
    print(f"wrote {out / 'slope_comparator_ramp.png'} from {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
