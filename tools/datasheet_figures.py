"""Draws the datasheet's Bode plot and offset histogram from the decks and logs of a sign-off run of ota5t.

Run from the project's root after 'signoff run signoff/ota5t.toml':
    .venv/bin/python tools/datasheet_figures.py [--run build/signoff/ota5t] [--out doc/figures]
It reruns the sign-off's own ac deck of each corner (on the extracted netlist that the run used) once more in ngspice,
with one line added that writes gain and phase, and reads the offset of every mismatch sample from the run's logs.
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

from aal import ngspice  # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_cold")
SAMPLE = re.compile(r"^vos_mv\s*=\s*(\S+)\s*$", re.M)
WRITE = "wrdata bode.txt gain_db_curve phase_curve\n"


def bode(run, corner, scratch):
    """Frequency, gain in dB and phase in degrees of one corner's ac deck."""
    folder = Path(run) / "spec" / "ac" / corner
    deck = (folder / "run.sp").read_text()
    if "\n.endc" not in deck:
        raise SystemExit(f"{folder / 'run.sp'}: no .control block to add to")
    lines = "let gain_db_curve = db(v(out)/(v(inp)-v(inn)))\nlet phase_curve = 180/pi*cph(v(out)/(v(inp)-v(inn)))\n" + WRITE
    deck = deck.replace("\n.endc", "\n" + lines + ".endc", 1)
    target = Path(scratch) / corner
    target.mkdir(parents=True, exist_ok=True)
    (target / "cells.spice").write_text((folder / "cells.spice").read_text())
    (target / ".spiceinit").write_text(ngspice.SPICEINIT)
    (target / "run.sp").write_text(deck)
    done = subprocess.run([ngspice.executable(), "-b", "run.sp"], cwd=target, capture_output=True, text=True)
    if done.returncode or ngspice.error_lines(done.stdout + done.stderr):
        raise SystemExit(f"{target}: ngspice failed: {(done.stdout + done.stderr)[-400:]}")
    data = np.loadtxt(target / "bode.txt")
    return data[:, 0], data[:, 1], data[:, 3]


def offsets(run):
    values = []
    for log in sorted((Path(run) / "spec" / "offset").glob("*_sample_*/run.log")):
        found = SAMPLE.findall(log.read_text())
        if len(found) != 1:
            raise SystemExit(f"{log}: {len(found)} vos_mv lines, and a sample prints one")
        values.append(float(found[0]))
    if len(values) < 3:
        raise SystemExit(f"{run}: {len(values)} offset samples, too few for a histogram")
    return np.array(values)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", default="build/signoff/ota5t")
    parser.add_argument("--out", default="doc/figures")
    arguments = parser.parse_args()
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    scratch = Path(arguments.run).parent / "datasheet_figures"

    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.6))
    for corner in CORNERS:
        frequency, gain, phase = bode(arguments.run, corner, scratch)
        gain_axis.semilogx(frequency, gain, label=corner)
        phase_axis.semilogx(frequency, phase, label=corner)
    gain_axis.axhline(0, color="grey", linewidth=0.5)
    gain_axis.set_ylabel("gain (dB)")
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    gain_axis.legend()
    gain_axis.set_title("ota5t open loop into 2 pF, extracted netlist")
    for axis in (gain_axis, phase_axis):
        axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out / "ota5t_bode.png", dpi=90)
    print(f"wrote {out / 'ota5t_bode.png'}")

    values = offsets(arguments.run)
    mean, sigma = values.mean(), values.std(ddof=1)
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    axis.hist(values, bins=15, color="tab:blue", edgecolor="white")
    for x in (mean - 3 * sigma, mean + 3 * sigma):
        axis.axvline(x, color="tab:red", linewidth=1)
    axis.set_xlabel("input offset (mV)")
    axis.set_ylabel("samples")
    axis.set_title(f"{len(values)} mismatch samples at tt: mean {mean:.3f} mV, sigma {sigma:.3f} mV")
    figure.tight_layout()
    figure.savefig(out / "ota5t_offset.png", dpi=90)
    print(f"wrote {out / 'ota5t_offset.png'}: {len(values)} samples, mean {mean:.4f} mV, sigma {sigma:.4f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
