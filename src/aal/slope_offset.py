"""The converter's offset over the mismatch samples of the offset bench: python -m aal.slope_offset FOLDER."""

import math
import re
import statistics
import sys
from pathlib import Path

FIGURES = ("offset_mv", "buffer_mv", "stage_mv", "buffer_dc_mv")
LINE = re.compile(r"^\s*(offset_mv|buffer_mv|stage_mv|buffer_dc_mv)\s*=(.*)$", re.M)
# the bench prints six digits, so the shares may miss the offset by a few microvolts
SUM_TOLERANCE_MV = 0.005
LEAST_SAMPLES = 2


class OffsetError(ValueError):
    """Runs that can't give the figure: missing or garbled lines, shares that do not add up, or too few samples."""


def read_sample(text, where):
    found = {}
    for name, value in LINE.findall(text):
        if name in found:
            raise OffsetError(f"{where}: {name} is printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise OffsetError(f"{where}: {name} ={value} is not a number") from None
        if not math.isfinite(found[name]):
            raise OffsetError(f"{where}: {name} is {found[name]}")
    if missing := [name for name in FIGURES if name not in found]:
        raise OffsetError(f"{where}: no {missing[0]}; the run did not trip or did not finish")
    gap = found["offset_mv"] - found["buffer_mv"] - found["stage_mv"]
    if abs(gap) > SUM_TOLERANCE_MV:
        raise OffsetError(f"{where}: the buffer's and the stage's shares miss the offset by {gap:.4f} mV")
    return found


def read_samples(folder):
    """{sample folder name: figures} for every folder under folder that holds a run.log."""
    folder = Path(folder)
    if not folder.is_dir():
        raise OffsetError(f"{folder}: no such folder")
    logs = sorted(folder.glob("*/run.log"), key=lambda path: [int(part) if part.isdigit() else part
                                                              for part in re.split(r"(\d+)", path.parent.name)])
    if len(logs) < LEAST_SAMPLES:
        raise OffsetError(f"{folder}: {len(logs)} sample runs, a sigma needs at least {LEAST_SAMPLES}")
    return {path.parent.name: read_sample(path.read_text(), str(path)) for path in logs}


def summary(samples):
    """Mean and sample sigma of each figure, and the sample whose offset lies farthest from zero."""
    if len(samples) < LEAST_SAMPLES:
        raise OffsetError(f"{len(samples)} samples, a sigma needs at least {LEAST_SAMPLES}")
    values = {name: [sample[name] for sample in samples.values()] for name in FIGURES}
    lags = [sample["buffer_mv"] - sample["buffer_dc_mv"] for sample in samples.values()]
    worst = max(samples, key=lambda name: abs(samples[name]["offset_mv"]))
    found = {f"{name[:-3]}_mean_mv": statistics.fmean(numbers) for name, numbers in values.items()}
    found |= {f"{name[:-3]}_sigma_mv": statistics.stdev(numbers) for name, numbers in values.items()}
    found |= {"buffer_lag_mean_mv": statistics.fmean(lags), "buffer_lag_sigma_mv": statistics.stdev(lags),
              "offset_worst_mv": samples[worst]["offset_mv"]}
    return found, worst


def table(samples, found, worst):
    lines = ["sample                 offset (mV)  buffer (mV)  stage (mV)  buffer at dc (mV)"]
    for name, sample in samples.items():
        lines.append(f"{name:20}  {sample['offset_mv']:11.3f}  {sample['buffer_mv']:11.3f}  {sample['stage_mv']:10.3f}  "
                     f"{sample['buffer_dc_mv']:17.3f}")
    for kind in ("mean", "sigma"):
        lines.append(f"{kind:20}  " + "  ".join(f"{found[f'{name[:-3]}_{kind}_mv']:{width}.3f}"
                                                  for name, width in zip(FIGURES, (11, 11, 10, 17))))
    lines += [f"{name} = {value:.6g}" for name, value in found.items()]
    lines.append(f"worst sample: {worst}")
    return "\n".join(lines)


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if len(arguments) != 1:
        print("usage: python -m aal.slope_offset FOLDER (the offset bench's folder of sample runs)", file=sys.stderr)
        return 2
    try:
        samples = read_samples(arguments[0])
        found, worst = summary(samples)
    except OffsetError as error:
        print(f"slope_offset: {error}", file=sys.stderr)
        return 1
    print(table(samples, found, worst))
    return 0


if __name__ == "__main__":
    sys.exit(main())
