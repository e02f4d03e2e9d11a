"""Draws the flash converter's datasheet figures from a sign-off run of signoff/flash_adc.toml.

    .venv/bin/python tools/flash_plots.py --run build/signoff/flash_adc [--out doc/figures] [--sizing FILE]

flash_transfer.png: the output code (the number of outputs above vdd/2) against the input in the nominal sweep at
tt, beside the ideal code of the taps. flash_linearity.png: the DNL and INL of every threshold of every mismatch
sample at tt, from each sample's own sweep through the post script's functions. It also prints the rms of every
sample's threshold shifts from the nominal sweep over the predicted sigma of each threshold (the comparator's
threshold sigma and its tap's share of the ladder's mismatch, from sizing.json), and exits 1 when that ratio lies
outside 0.7 to 1.3. A missing run, file or column fails; nothing is left out silently.
"""

import argparse
import json
import math
import re
import sys
from pathlib import Path

from aal import flash_figures

SIGMA_RATIO = (0.7, 1.3)
SAMPLE = re.compile(r"^(?P<corner>[a-z0-9_]+)_sample_(?P<sample>\d+)$")


class PlotError(RuntimeError):
    pass


def sweep_of(path):
    if not Path(path).is_file():
        raise PlotError(f"{path}: no such file")
    return flash_figures.read_sweep(Path(path).read_text(), str(path))


def sigma_ratio(run, record, corner="tt"):
    """The rms over every sample and threshold of the shift from the nominal sweep, each over its predicted sigma."""
    try:
        sigma_c = record["corners"][corner]["sigma_mv"] * 1e-3
        sigma_r = record["design"]["ladder"]["sigma_r"]
    except (KeyError, TypeError):
        raise PlotError(f"the sizing holds no threshold sigma at {corner} or no ladder mismatch") from None
    nominal, _, _, lsb = flash_figures.linearity(sweep_of(Path(run) / "spec" / "thresholds" / corner / flash_figures.FILE))
    folder = Path(run) / "spec" / "thresholds"
    shifts = []
    for sample in folder.iterdir():
        match = SAMPLE.match(sample.name)
        if match and match.group("corner") == corner:
            found, _, _, _ = flash_figures.linearity(sweep_of(sample / flash_figures.FILE), str(sample))
            taps = flash_figures.TAPS
            shifts += [(value - base) / math.sqrt(sigma_c ** 2 + (sigma_r * lsb) ** 2 * k * (taps + 1 - k) / (taps + 1))
                       for k, (value, base) in enumerate(zip(found, nominal), 1)]
    if not shifts:
        raise PlotError(f"{folder}: no samples at {corner}")
    return math.sqrt(sum(value * value for value in shifts) / len(shifts)), len(shifts) // flash_figures.TAPS


def samples(run, corner="tt"):
    """[(dnl, inl)] of every mismatch sample of the thresholds bench at a corner, from each sample's own sweep."""
    folder = Path(run) / "spec" / "thresholds"
    if not folder.is_dir():
        raise PlotError(f"{folder}: no thresholds runs here")
    found = []
    for sample in folder.iterdir():
        match = SAMPLE.match(sample.name)
        if match and match.group("corner") == corner:
            path = sample / flash_figures.FILE
            _, dnl, inl, _ = flash_figures.linearity(sweep_of(path), str(path))
            found.append((int(match.group("sample")), (dnl, inl)))
    if not found:
        raise PlotError(f"{folder}: no samples at {corner}")
    return [pair for _, pair in sorted(found)]


def transfer(run, corner="tt"):
    """(inputs, codes) of the nominal sweep at a corner: the code counts the outputs above vdd/2."""
    sweep = sweep_of(Path(run) / "spec" / "thresholds" / corner / flash_figures.FILE)
    codes = [sum(sweep[f"v(d{k})"][index] > supply / 2 for k in range(1, flash_figures.TAPS + 1))
             for index, supply in enumerate(sweep["v(vdd)"])]
    return sweep["v(vin)"], codes


def draw(run, out):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    inputs, codes = transfer(run)
    figure, axes = plt.subplots(figsize=(7, 4))
    axes.step([value * 1e3 for value in inputs], codes, where="post", label="simulated, tt")
    lsb = (0.55 - 0.30) / flash_figures.SEGMENTS
    ideal = [min(flash_figures.TAPS, max(0, int((value - 0.30) / lsb))) for value in inputs]
    axes.step([value * 1e3 for value in inputs], ideal, where="post", linestyle="--", label="ideal taps")
    axes.set_xlabel("vin (mV)")
    axes.set_ylabel("outputs above vdd/2")
    axes.set_title("flash_adc transfer curve, nominal, tt")
    axes.legend()
    figure.tight_layout()
    figure.savefig(Path(out) / "flash_transfer.png", dpi=110)

    pairs = samples(run)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 6), sharex=True)
    for dnl, inl in pairs:
        top.plot(range(1, len(dnl) + 1), dnl, marker=".", linewidth=0.6)
        bottom.plot(range(1, len(inl) + 1), inl, marker=".", linewidth=0.6)
    for axes, name in ((top, "DNL (LSB)"), (bottom, "INL (LSB)")):
        axes.axhline(0.5, color="grey", linestyle=":")
        axes.axhline(-0.5, color="grey", linestyle=":")
        axes.set_ylabel(name)
    bottom.set_xlabel("threshold k")
    top.set_title(f"flash_adc DNL and INL of {len(pairs)} mismatch samples at tt")
    figure.tight_layout()
    figure.savefig(Path(out) / "flash_linearity.png", dpi=110)
    return len(pairs)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", type=Path, required=True)
    parser.add_argument("--out", type=Path, default=Path("doc/figures"))
    parser.add_argument("--sizing", type=Path, default=Path("build/flash_adc/sizing.json"))
    arguments = parser.parse_args(argv)
    try:
        count = draw(arguments.run, arguments.out)
        ratio, pooled = sigma_ratio(arguments.run, json.loads(arguments.sizing.read_text()))
    except (OSError, json.JSONDecodeError, PlotError, flash_figures.FigureError) as error:
        print(f"flash_plots: {error}", file=sys.stderr)
        return 1
    print(f"flash_transfer.png and flash_linearity.png ({count} samples) written to {arguments.out}")
    low, high = SIGMA_RATIO
    verdict = "within" if low <= ratio <= high else "outside"
    print(f"threshold shifts of {pooled} samples at tt over their predicted sigma: rms {ratio:.3f}, {verdict} {low} to {high}")
    return 0 if verdict == "within" else 1


if __name__ == "__main__":
    sys.exit(main())
