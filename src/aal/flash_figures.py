"""Figures of the flash converter's slow sweep from its wrdata file: python -m aal.flash_figures thresholds [FILE]."""

import math
import sys

from . import postscript

TAPS = 15
SEGMENTS = TAPS + 1
FILE = "thresholds.txt"
COLUMNS = ("v(vin)", "v(vdd)", "v(vrefp)", "v(vrefn)") + tuple(f"v(d{k})" for k in range(1, TAPS + 1))


class FigureError(ValueError):
    """A sweep that can't give the figures: a column or a crossing missing, or a line garbled."""


def read_sweep(text, where=FILE):
    """{column: values} of the wanted columns of a wrdata file written with a header of vector names."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise FigureError(f"{where}: empty; the run did not finish")
    names = lines[0]
    if missing := [name for name in COLUMNS if name not in names]:
        raise FigureError(f"{where}: no column {missing[0]}")
    rows = []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(names):
            raise FigureError(f"{where}: line {number} holds {len(words)} values for {len(names)} columns")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise FigureError(f"{where}: line {number} is garbled: {' '.join(words)[:80]!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise FigureError(f"{where}: line {number} holds a value that is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise FigureError(f"{where}: {len(rows)} point of the sweep; the run did not finish")
    return {name: [row[names.index(name)] for row in rows] for name in COLUMNS}


def rising(inputs, output, levels):
    """The input at which an output first rises through its level, interpolated between the two points about it."""
    for index in range(1, len(output)):
        if output[index - 1] < levels[index - 1] and output[index] >= levels[index]:
            below, above = output[index - 1] - levels[index - 1], output[index] - levels[index]
            fraction = -below / (above - below)
            return inputs[index - 1] + fraction * (inputs[index] - inputs[index - 1])
    return None


def largest(values):
    """The value of largest magnitude, with its sign."""
    return max(values, key=abs)


def bubbles(sweep):
    """Points at which the outputs are not a thermometer code, that is, some output is high above a low one."""
    count = 0
    for index, supply in enumerate(sweep["v(vdd)"]):
        high = [sweep[f"v(d{k})"][index] > supply / 2 for k in range(1, TAPS + 1)]
        count += any(not lower and upper for lower, upper in zip(high, high[1:]))
    return count


def linearity(sweep, where=FILE):
    """The thresholds T(1) to T(15), the DNL of k = 1 to 14 and the INL of k = 1 to 15 in LSB, and the LSB."""
    levels = [value / 2 for value in sweep["v(vdd)"]]
    found = []
    for k in range(1, TAPS + 1):
        value = rising(sweep["v(vin)"], sweep[f"v(d{k})"], levels)
        if value is None:
            raise FigureError(f"{where}: d{k} never rises through vdd/2 in the sweep")
        found.append(value)
    top, bottom = sweep["v(vrefp)"][0], sweep["v(vrefn)"][0]
    lsb = (top - bottom) / SEGMENTS
    if lsb <= 0:
        raise FigureError(f"{where}: vrefp {top:g} V does not lie above vrefn {bottom:g} V")
    dnl = [(high - low) / lsb - 1 for low, high in zip(found, found[1:])]
    inl = [(value - bottom) / lsb - k for k, value in enumerate(found, 1)]
    return found, dnl, inl, lsb


def thresholds(text, where=FILE):
    sweep = read_sweep(text, where)
    found, dnl, inl, lsb = linearity(sweep, where)
    return {"dnl_lsb": largest(dnl), "inl_lsb": largest(inl), "bubbles": bubbles(sweep), "lsb_mv": lsb * 1e3} | {
        f"t{k}_mv": value * 1e3 for k, value in enumerate(found, 1)}


BENCHES = {"thresholds": thresholds}


def main(argv=None):
    return postscript.main(argv, "flash_figures", BENCHES, FILE, FigureError, whole=("bubbles",))


if __name__ == "__main__":
    sys.exit(main())
