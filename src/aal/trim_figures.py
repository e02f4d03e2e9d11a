"""Figures of the trimmed comparator's benches from their run.log: python -m aal.trim_figures BENCH [LOG]."""

import math
import re
import sys

from . import postscript

BITS = (4, 3, 2, 1, 0)
CARRIES = ((0, 1), (1, 2), (3, 4), (7, 8), (15, 16), (-1, 0), (-2, -1), (-4, -3), (-8, -7), (-16, -15))
FULL = 31
DRIFT_TEMPS = (-40, 125)
# the codes at which the cost bench measures the stage: none, mid code and full code of both signs
COST_CODES = (0, 16, -16, 31, -31)
# the untrimmed threshold and the one at code 0 after every reset come from the same draw and the same point
SAME_DRAW_MV = 0.001
LINE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.M)


class FigureError(ValueError):
    """A log that can't give the figures: a line missing, garbled or printed twice, or a search that does not add up."""


def code_name(code):
    return f"m{-code}" if code < 0 else f"p{code}" if code > 0 else "0"


def read_values(text, names, where="run.log"):
    """{name: value} of the wanted names, each printed exactly once as 'name = number'."""
    found = {}
    for name, value in LINE.findall(text):
        if name not in names:
            continue
        if name in found:
            raise FigureError(f"{where}: {name} is printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise FigureError(f"{where}: {name} = {value!r} is not a number") from None
        if not math.isfinite(found[name]):
            raise FigureError(f"{where}: {name} is {found[name]}")
    for line in text.splitlines():
        head = line.split("=")[0].strip()
        if head in names and not LINE.match(line):
            raise FigureError(f"{where}: garbled line {line.strip()!r}")
    if missing := [name for name in names if name not in found]:
        raise FigureError(f"{where}: no {missing[0]}; the run did not finish")
    return found


def decision(values, name):
    value = values[name]
    if value not in (0.0, 1.0):
        raise FigureError(f"{name} = {value:g} is no decision of 0 or 1")
    return int(value)


def searched_code(values):
    """The signed code that the decisions give: the sign from code 0, then each bit kept unless the decision changed."""
    first = decision(values, "decision_s")
    magnitude = sum(1 << bit for bit in BITS if decision(values, f"decision_{bit}") == first)
    return -magnitude if first else magnitude


def carry_steps(thresholds):
    """Steps in mV across the carries, each in the direction of the code."""
    return [thresholds[high] - thresholds[low] for low, high in CARRIES]


def carry_name(pair):
    """A carry by the code on its far side from zero: p16 for 15 to 16, m16 for -15 to -16."""
    low, high = pair
    return code_name(high if high > 0 else low)


def calibration(text, where="run.log"):
    names = (["untrimmed_mv", "final_mv", "decision_s"] + [f"decision_{bit}" for bit in BITS]
             + [f"th_{code_name(code)}_mv" for code in sorted({code for pair in CARRIES for code in pair})])
    values = read_values(text, names, where)
    thresholds = {code: values[f"th_{code_name(code)}_mv"] for pair in CARRIES for code in pair}
    if abs(thresholds[0] - values["untrimmed_mv"]) > SAME_DRAW_MV:
        raise FigureError(f"{where}: the threshold at code 0 after the resets is {thresholds[0]:.6f} mV against "
                          f"{values['untrimmed_mv']:.6f} mV before them; the mismatch draw did not survive reset")
    steps = carry_steps(thresholds)
    return {"residual_mv": values["final_mv"], "code": searched_code(values), "untrimmed_mv": values["untrimmed_mv"],
            "step_max_mv": max(steps), "step_min_mv": min(steps)} | {
            f"carry_{carry_name(pair)}_mv": step for pair, step in zip(CARRIES, steps)}


def codes(text, where="run.log"):
    names = [f"th_{code_name(code)}_mv" for code in range(-FULL, FULL + 1)]
    values = read_values(text, names, where)
    thresholds = [values[name] for name in names]
    steps = [high - low for low, high in zip(thresholds, thresholds[1:])]
    middle = thresholds[FULL]
    return {"range_mv": min(middle - thresholds[0], thresholds[-1] - middle), "step_min_mv": min(steps),
            "step_max_mv": max(steps), "step_mean_mv": (thresholds[-1] - thresholds[0]) / (2 * FULL), "offset_mv": middle}


def drift(text, where="run.log"):
    names = ["final_mv", "decision_s"] + [f"decision_{bit}" for bit in BITS] + [
        f"held_{'m' if temp < 0 else 'p'}{abs(temp)}_mv" for temp in DRIFT_TEMPS]
    values = read_values(text, names, where)
    held = [values[name] for name in names[-len(DRIFT_TEMPS):]]
    return {"drift_mv": max(held, key=abs), "code": searched_code(values), "residual_mv": values["final_mv"]}


def phase_margin(phase_deg):
    """180 degrees plus the phase of out over inp at the unity-gain frequency, with a wrapped phase unwrapped."""
    margin = (phase_deg + 180.0) % 360.0
    return margin - 360.0 if margin > 180.0 else margin


def cost(text, where="run.log"):
    """The stage's gain and unity-gain frequency from inp, the phase margin of the loop through inn and the supply at
    each code of COST_CODES, and at full code the least gain, ugf and phase margin of the two signs and the larger
    supply."""
    names = [f"{kind}_{code_name(code)}_{unit}" for code in COST_CODES
             for kind, unit in (("idd", "ua"), ("gain", "db"), ("ugf", "hz"), ("loop", "hz"), ("phase", "deg"))]
    values = read_values(text, names, where)
    figures = {}
    for code in COST_CODES:
        name = code_name(code)
        for kind in ("ugf", "loop"):
            if values[f"{kind}_{name}_hz"] <= 0:
                raise FigureError(f"{where}: {kind}_{name}_hz is {values[f'{kind}_{name}_hz']:g}, no unity-gain frequency")
        figures |= {f"gain_{name}_db": values[f"gain_{name}_db"], f"ugf_{name}_mhz": values[f"ugf_{name}_hz"] * 1e-6,
                    f"pm_{name}_deg": phase_margin(values[f"phase_{name}_deg"]), f"idd_{name}_ua": values[f"idd_{name}_ua"]}
    full = [code_name(FULL), code_name(-FULL)]
    figures |= {"gain_full_db": min(figures[f"gain_{name}_db"] for name in full),
                "ugf_full_mhz": min(figures[f"ugf_{name}_mhz"] for name in full),
                "pm_full_deg": min(figures[f"pm_{name}_deg"] for name in full),
                "idd_full_ua": max(figures[f"idd_{name}_ua"] for name in full)}
    return figures


BENCHES = {"calibration": calibration, "codes": codes, "drift": drift, "cost": cost}


def main(argv=None):
    return postscript.main(argv, "trim_figures", BENCHES, "run.log", FigureError, whole=("code",))


if __name__ == "__main__":
    sys.exit(main())
