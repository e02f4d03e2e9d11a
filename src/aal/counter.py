"""Counter model of the single-slope converter: the conversion figures from the comparator's trip times.

Run as the conversion bench's post script: it reads the trip times that the bench printed to run.log in
$SIGNOFF_DIR (or the file given) and prints count_full, span_counts, inl_lsb, dnl_zero_lsb and gain_error_pct.
"""

import math
import os
import re
import sys
from pathlib import Path

CLOCK_HZ = 20e6
COUNTS = 512
CODES = (1, 3, 128, 253)
IDEAL_SPAN = 250
TRIP_LINE = re.compile(r"^\s*(t_code\d+)\s*=\s*(\S+)\s*$", re.M)


class CounterError(ValueError):
    """Trip times that can't give the figures: missing, garbled, not after the end of reset, or out of order."""


def read_trips(text, where="run.log"):
    """{code: trip time in s after the end of reset} from the lines t_codeN = value; every code once."""
    found = {}
    for name, value in TRIP_LINE.findall(text):
        code = int(name[len("t_code"):])
        if code not in CODES:
            raise CounterError(f"{where}: {name} is not one of the converter's codes {CODES}")
        if code in found:
            raise CounterError(f"{where}: {name} is printed twice")
        try:
            found[code] = float(value)
        except ValueError:
            raise CounterError(f"{where}: {name} = {value!r} is not a number") from None
    for line in text.splitlines():
        if re.match(r"^\s*t_code", line) and not TRIP_LINE.match(line):
            raise CounterError(f"{where}: garbled trip line {line.strip()!r}")
    if missing := [code for code in CODES if code not in found]:
        raise CounterError(f"{where}: no trip time at code {missing[0]}; the comparator did not trip")
    return found


def edges(time, clock_hz=CLOCK_HZ):
    """Rising clock edges in (0, time]: the clock rises at the end of reset and every period after it, and the edge at
    the end of reset itself is not counted."""
    return math.floor(time * clock_hz + 1e-9)


def figures(trips, clock_hz=CLOCK_HZ):
    """The locked rows' figures from unrounded trip times measured from the end of reset."""
    for code in CODES:
        value = trips[code]
        if not math.isfinite(value):
            raise CounterError(f"code {code}: trip time {value} is not finite")
        if value <= 0:
            raise CounterError(f"code {code}: trips at {value:.4g} s, not after the end of reset")
    t1, t3, t128, t253 = (trips[code] for code in CODES)
    if not t1 < t3 < t128 < t253:
        raise CounterError(f"trip times do not rise with the code: t1 {t1:.6g}, t3 {t3:.6g}, t128 {t128:.6g}, t253 {t253:.6g} s")
    lsb = (t253 - t3) / IDEAL_SPAN
    span = (t253 - t3) * clock_hz
    return {
        "count_full": edges(t253, clock_hz),
        "span_counts": span,
        "inl_lsb": (t128 - t3) / lsb - 125,
        "dnl_zero_lsb": (t3 - t1) / (2 * lsb) - 1,
        "gain_error_pct": (span / IDEAL_SPAN - 1) * 100,
        "lsb_ns": lsb * 1e9,
    }


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    path = Path(arguments[0]) if arguments else Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        text = path.read_text()
    except FileNotFoundError:
        print(f"counter: {path}: no such file", file=sys.stderr)
        return 1
    try:
        values = figures(read_trips(text, str(path)))
    except CounterError as error:
        print(f"counter: {error}", file=sys.stderr)
        return 1
    if values["count_full"] >= COUNTS:
        print(f"counter: code 253 trips after {values['count_full']} edges, past the {COUNTS}-count window", file=sys.stderr)
    for name in ("count_full", "span_counts", "inl_lsb", "dnl_zero_lsb", "gain_error_pct"):
        print(f"{name} = {values[name]:.6g}" if name != "count_full" else f"{name} = {values[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
