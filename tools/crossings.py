"""Runs the crossing study of ota5t through `signoff sim` on the extracted netlist of a copy of the signed stage.

signed: ac, loop, supply and startup at tt, ss_hot and ff_cold at 1.8 V, in one call. process: the same benches at
ss_cold (ss -40 C), ff_hot (ff 125 C), sf and fs at -40, 27 and 125 C, tt_cold (-40 C) and tt_hot (125 C), all at
1.8 V, in one call. low_supply: the same benches at ff_hot and ss_cold at 1.71 V, in one call. offset: 20 mismatch
samples of the offset bench at each of those fifteen cases, one call each. common_mode: ac, loop, supply, startup
and offset without mismatch at tt, ss_hot and ff_cold with the input common mode from 0.40 to 0.70 V in 50 mV
steps, in one call, on copies of the five decks that take the common mode as {vcm}. edge: three direct ngspice
operating points of the extracted netlist at each of the two swept steps beside the common-mode edge that sets the
range (a unity-gain buffer, then the inverting input held at its output and the other input 10 uV either side),
which give the open-loop gain a second time.
Every signoff call uses -j 2 and its own --out under build/crossings/runs/, and the calls run one after another:

    .venv/bin/python tools/crossings.py [--copy-stage] [--doc doc/crossings.md]

--copy-stage first copies build/ota5t and build/gds/ota5t.gds into build/crossings/stage/, so that a rebuild of
build/ during the study does not change its inputs; without it the copy already there is studied.
"""
import argparse
import dataclasses
import hashlib
import json
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

from aal import ngspice

ROOT = Path(__file__).resolve().parents[1]
LIMITS = "signoff/ota5t.limits.toml"
WORK = Path("build/crossings")
STAGE = WORK / "stage"
CONFIG = WORK / "ota5t_crossings.toml"
DECKS = WORK / "decks"
RUNS = WORK / "runs"
CORES = 2
SAMPLES = 20
LOW_SUPPLY = 1.71
SWEEP = (0.40, 0.45, 0.50, 0.55, 0.60, 0.65, 0.70)
SIGNED = ("tt", "ss_hot", "ff_cold")
BENCHES = ("ac", "loop", "supply", "startup")
DECK_BENCHES = ("ac", "loop", "offset", "supply", "startup", "noise", "powerdown")
CROSSINGS = {
    "ss_cold": ("ss", -40), "ff_hot": ("ff", 125),
    "sf_cold": ("sf", -40), "sf_room": ("sf", 27), "sf_hot": ("sf", 125),
    "fs_cold": ("fs", -40), "fs_room": ("fs", 27), "fs_hot": ("fs", 125),
    "tt_cold": ("tt", -40), "tt_hot": ("tt", 125),
}
LOW_SUPPLY_CORNERS = ("ff_hot", "ss_cold")
ROW_ORDER = ("gain", "ugf", "offset", "phase_margin", "supply", "startup")
EDGE_STEP = 20e-6
EDGE_AGREEMENT = 0.1

SUMMARY_LINE = re.compile(r"^(?P<bench>\w+) (?P<point>\w+(?: \w+=\S+)*)(?P<mismatch> mismatch)?: (?P<values>.+)$")
ROW_LINE = re.compile(r"^row (?P<name>[\w.+-]+), (?P<status>[\w ]+): (?P<text>.+)$")
CLOSING_LINE = re.compile(r"^Not a sign-off\. ")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"^(?P<name>\w+)=(?:(?P<single>{NUMBER})"
                   rf"|(?P<low>{NUMBER})\.\.(?P<high>{NUMBER})\(sigma (?P<sigma>{NUMBER})\))$")
SPREAD = re.compile(rf"; 2 values from (?P<low>{NUMBER}) to (?P<high>{NUMBER})(?:, \d+ outside)?$")
PRINTED = re.compile(rf"^(\w+)\s*=\s*({NUMBER})\s*$", re.M)


class CrossingError(RuntimeError):
    """A study that can't give a figure: a failed call, a line that can't be read or a missing figure."""


@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    unit: str
    minimum: float = None
    maximum: float = None

    @property
    def limit(self):
        if self.minimum is not None and self.maximum is not None:
            return f"within {self.minimum:g} to {self.maximum:g}"
        return f">= {self.minimum:g}" if self.minimum is not None else f"<= {self.maximum:g}"


@dataclasses.dataclass
class Case:
    group: str
    name: str
    corner: str
    process: str
    temp: float
    vdd: float
    vcm: float
    figures: dict = dataclasses.field(default_factory=dict)


# limits

def binding_rows(path):
    """The binding rows of a limits file, each with its bench, figure and bounds."""
    try:
        spec = tomllib.loads(Path(path).read_text())["spec"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise CrossingError(f"{path}: no [[spec]] rows can be read ({type(error).__name__}: {error})") from None
    rows = []
    for entry in spec:
        if entry.get("stretch"):
            continue
        bench, _, figure = entry["figure"].partition(".")
        if "min" not in entry and "max" not in entry:
            raise CrossingError(f"{path}: binding row {entry['name']} has no min or max")
        rows.append(Row(entry["name"], bench, figure, entry.get("unit", ""), entry.get("min"), entry.get("max")))
    return rows


def margin(row, value):
    """Distance of one figure inside the row's bounds, negative outside."""
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CrossingError(f"{row.name}: {value!r} is not a number")
    sides = []
    if row.minimum is not None:
        sides.append(value - row.minimum)
    if row.maximum is not None:
        sides.append(row.maximum - value)
    return min(sides)


def row_margin(row, figure):
    """Least margin of a row's figure; the offset row's figure is its pair of mean -/+ 3 sigma."""
    values = figure if isinstance(figure, tuple) else (figure,)
    if not values:
        raise CrossingError(f"{row.name}: no value")
    return min(margin(row, value) for value in values)


def misses(rows, figures):
    """(row, margin) for each row that the figures miss; a row without a figure fails the study."""
    found = []
    for row in rows:
        if row.name not in figures:
            raise CrossingError(f"no figure for row {row.name}")
        least = row_margin(row, figures[row.name])
        if least < 0:
            found.append((row, least))
    return found


def worst_case(row, cases):
    """The case with the least margin on a row, as (case, margin); the first of equals is kept."""
    if not cases:
        raise CrossingError(f"{row.name}: no case to pick a worst from")
    picked = None
    for case in cases:
        if row.name not in case.figures:
            raise CrossingError(f"{case.name}: no figure for row {row.name}")
        least = row_margin(row, case.figures[row.name])
        if picked is None or least < picked[1]:
            picked = (case, least)
    return picked


def offset_bounds(mean, sigma):
    return (mean - 3 * sigma, mean + 3 * sigma)


def common_mode_range(passes, nominal):
    """The steps around the nominal common mode over which every row holds.

    passes maps each swept common mode to True where every row holds. The result is (low, high, low_failed,
    high_failed): the last passing step on each side and the first failing step beyond it (None at the sweep end),
    or None when the nominal step itself fails.
    """
    steps = sorted(passes)
    if nominal not in passes:
        raise CrossingError(f"the sweep {steps} does not hold the nominal common mode {nominal}")
    if not passes[nominal]:
        return None
    index = steps.index(nominal)
    low = high = index
    while low > 0 and passes[steps[low - 1]]:
        low -= 1
    while high < len(steps) - 1 and passes[steps[high + 1]]:
        high += 1
    return (steps[low], steps[high], steps[low - 1] if low > 0 else None,
            steps[high + 1] if high < len(steps) - 1 else None)


def gain_from_steps(below, above, step):
    """Gain in dB from the outputs at two inputs step apart; an output that does not rise with the input fails."""
    for value in (below, above, step):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CrossingError(f"{value!r} is not a number")
    if step <= 0 or above <= below:
        raise CrossingError(f"outputs {below!r} and {above!r} over a step of {step!r} give no gain")
    return 20 * math.log10((above - below) / step)


def overall_range(ranges):
    """The common-mode range over which every corner holds, as (low, high, corner of low, corner of high), or None."""
    if not ranges or any(found is None for found in ranges.values()):
        return None
    low_corner = max(ranges, key=lambda corner: ranges[corner][0])
    high_corner = min(ranges, key=lambda corner: ranges[corner][1])
    return (ranges[low_corner][0], ranges[high_corner][1], low_corner, high_corner)


def edge_between(inside, inside_margin, outside, outside_margin):
    """Where a row's margin, held at inside and lost at outside, crosses zero on a straight line."""
    if not inside_margin >= 0 > outside_margin:
        raise CrossingError(f"no edge between {inside} ({inside_margin:+.4g}) and {outside} ({outside_margin:+.4g})")
    return inside + (outside - inside) * inside_margin / (inside_margin - outside_margin)


def differing(first, second, tolerance=1e-4):
    """Names whose figures differ by more than tolerance, relative, between two runs; a missing name differs."""
    names = sorted(set(first) | set(second))
    return [name for name in names if name not in first or name not in second
            or abs(first[name] - second[name]) > tolerance * max(abs(first[name]), abs(second[name]))]


# signoff output

def parse_values(text):
    values = {}
    for word in text.split(", "):
        found = VALUE.match(word)
        if not found:
            raise CrossingError(f"can't read the figure {word!r}")
        if found["single"] is not None:
            values[found["name"]] = float(found["single"])
        else:
            values[found["name"]] = (float(found["low"]), float(found["high"]), float(found["sigma"]))
    return values


def parse_point(text):
    corner, *changes = text.split(" ")
    conditions = {}
    for change in changes:
        name, _, value = change.partition("=")
        try:
            conditions[name] = float(value)
        except ValueError:
            raise CrossingError(f"can't read the condition {change!r}") from None
    return corner, tuple(sorted(conditions.items()))


def parse_output(text):
    """The figures of one `signoff sim` call.

    Returns (runs, rows): runs maps (bench, corner, conditions, mismatch) to {figure: value}, and rows maps a row
    name to its line's text. Every line must be a summary line, a row line or the closing line, and the closing
    line must be there.
    """
    runs, rows, closed = {}, {}, False
    for line in text.splitlines():
        if not line.strip():
            continue
        if closed:
            raise CrossingError(f"a line after the closing line: {line!r}")
        if CLOSING_LINE.match(line):
            closed = True
        elif found := ROW_LINE.match(line):
            rows[found["name"]] = found["text"]
        elif found := SUMMARY_LINE.match(line):
            corner, conditions = parse_point(found["point"])
            key = (found["bench"], corner, conditions, bool(found["mismatch"]))
            if key in runs:
                raise CrossingError(f"two summary lines for {key}: {line!r}")
            try:
                runs[key] = parse_values(found["values"])
            except CrossingError as error:
                raise CrossingError(f"{error} in {line!r}") from None
        else:
            raise CrossingError(f"can't read the line {line!r}")
    if not closed:
        raise CrossingError("no closing line 'Not a sign-off.': the call did not finish")
    return runs, rows


def figure(runs, bench, corner, conditions=(), name="", mismatch=False):
    key = (bench, corner, tuple(sorted(conditions)), mismatch)
    if key not in runs:
        raise CrossingError(f"no summary line for bench {bench} at {corner} {dict(conditions) or ''}".rstrip())
    values = runs[key]
    if name not in values:
        raise CrossingError(f"bench {bench} at {corner} printed no {name} (it printed {', '.join(values) or 'nothing'})")
    return values[name]


def spread(rows, name):
    """Mean -/+ 3 sigma from a 3sigma row's line, for example '... 3sigma of 20 samples; 2 values from -0.4 to 2.1'."""
    if name not in rows:
        raise CrossingError(f"no line for row {name}")
    found = SPREAD.search(rows[name])
    if not found or "3sigma of" not in rows[name]:
        raise CrossingError(f"row {name}: can't read mean -/+ 3 sigma from {rows[name]!r}")
    return (float(found["low"]), float(found["high"]))


# inputs

def copy_stage():
    sources = [Path("build/ota5t/ota5t.spice"), Path("build/ota5t/sizing.json"), Path("build/gds/ota5t.gds")]
    for source in sources:
        if not source.is_file():
            raise CrossingError(f"{source} is missing: build/ lacks the signed stage, so there is nothing to copy")
    if STAGE.exists():
        shutil.rmtree(STAGE)
    shutil.copytree("build/ota5t", STAGE / "ota5t")
    (STAGE / "gds").mkdir(parents=True)
    shutil.copy2("build/gds/ota5t.gds", STAGE / "gds" / "ota5t.gds")
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    dirty = subprocess.run(["git", "--no-optional-locks", "status", "--porcelain"], capture_output=True,
                           text=True).stdout.strip()
    if head.returncode == 0:
        (STAGE / "commit.txt").write_text(head.stdout.strip() + " (with uncommitted changes)" * bool(dirty) + "\n")


def read_stage():
    paths = {"layout": STAGE / "gds" / "ota5t.gds", "schematic": STAGE / "ota5t" / "ota5t.spice",
             "sizing": STAGE / "ota5t" / "sizing.json"}
    paths |= {bench: STAGE / "ota5t" / "benches" / f"{bench}.sp" for bench in DECK_BENCHES}
    for path in paths.values():
        if not path.is_file():
            raise CrossingError(f"{path} is missing; run with --copy-stage to copy build/ota5t and build/gds/ota5t.gds")
    try:
        sizing = json.loads(paths["sizing"].read_text())
        devices, stage = sizing["devices"], sizing["stage"]
        pair, load = devices["m1"], devices["m3"]
        described = {"pair_fingers": pair["fingers"], "pair_w": pair["w"], "pair_l": pair["l"],
                     "load_fingers": load["fingers"], "load_w": load["w"], "load_l": load["l"],
                     "vcm": float(stage["vcm"]), "vdd": float(stage["vdd"])}
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise CrossingError(f"{paths['sizing']}: not a sizing of ota5t ({type(error).__name__}: {error})") from None
    commit = STAGE / "commit.txt"
    described["commit"] = commit.read_text().strip() if commit.is_file() else "an unrecorded commit"
    described["layout_sha"] = hashlib.sha256(paths["layout"].read_bytes()).hexdigest()[:12]
    described["schematic_sha"] = hashlib.sha256(paths["schematic"].read_bytes()).hexdigest()[:12]
    return described, paths


def common_mode_deck(text, vcm):
    """A bench with the literal common mode of its input source replaced by {vcm}."""
    literal = f"{vcm:g}"
    lines = text.splitlines()
    hits = [index for index, line in enumerate(lines) if re.match(r"^vinp\s+inp\s+0\s", line, re.I)]
    if len(hits) != 1:
        raise CrossingError(f"a bench must hold exactly one source 'vinp inp 0', and this one holds {len(hits)}")
    line = lines[hits[0]]
    changed, count = re.subn(rf"(?<=\s){re.escape(literal)}(?=\s|$)", "{vcm}", line)
    if count != 1:
        raise CrossingError(f"the input source {line!r} does not hold the common mode {literal} exactly once")
    lines[hits[0]] = changed
    lines.insert(1, f"* written by tools/crossings.py from the stage's bench, input common mode {literal} V made {{vcm}}")
    return "\n".join(lines) + "\n"


def write_config(stage, paths):
    DECKS.mkdir(parents=True, exist_ok=True)
    lines = [f"# written by tools/crossings.py: the signed ota5t stage copied to {STAGE}, with the crossing corners",
             f'include = "{LIMITS}"', 'name = "ota5t_crossings"', "",
             "[[cell]]", 'name = "ota5t"', f'layout = "{paths["layout"]}"', f'schematic = "{paths["schematic"]}"',
             'ports = "vdd vss inp inn out ibias en"']
    for name, (process, temp) in CROSSINGS.items():
        lines += ["", "[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {stage['vdd']:g}", f"temp = {temp}"]
    for bench in DECK_BENCHES:
        lines += ["", "[[bench]]", f'name = "{bench}"', f'deck = "{paths[bench]}"']
        if bench == "noise":
            lines.append('post = ".venv/bin/python -m aal.noise"')
    for bench in (*BENCHES, "offset"):
        deck = DECKS / f"{bench}_cm.sp"
        deck.write_text(common_mode_deck(paths[bench].read_text(), stage["vcm"]))
        lines += ["", "[[bench]]", f'name = "{bench}_cm"', f'deck = "{deck}"']
    CONFIG.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["signoff", "validate", str(CONFIG)], capture_output=True, text=True)
    if done.returncode != 0:
        raise CrossingError(f"signoff validate {CONFIG} failed: {(done.stdout + done.stderr).strip()}")


# runs

def signoff_sim(benches, corners, label, at=(), samples=None):
    command = ["signoff", "sim", str(CONFIG), *benches, "--corner", ",".join(corners)]
    command += [word for name, values in at for word in ("--at", f"{name}={','.join(f'{value:g}' for value in values)}")]
    if samples is not None:
        command += ["--samples", str(samples)]
    command += ["-j", str(CORES), "--out", str(RUNS / label)]
    line = shlex.join(command)
    print(f"$ {line}", flush=True)
    done = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    print(done.stdout, end="", flush=True)

    # exit 1 is a missed row, which the study judges itself; a failed run shows as an unreadable summary line
    if done.returncode not in (0, 1):
        raise CrossingError(f"{line} exited {done.returncode}: {(done.stderr or done.stdout).strip()[-2000:]}")
    try:
        runs, rows = parse_output(done.stdout)
    except CrossingError as error:
        raise CrossingError(f"{line}: {error}") from None
    return line, runs, rows


def case_figures(rows, runs, corner, conditions=(), suffix=""):
    """The figure of every row but offset, from the bench and name that the limits give it."""
    return {row.name: figure(runs, row.bench + suffix, corner, conditions, row.figure)
            for row in rows if row.bench != "offset"}


def edge_gain(corner, common_mode):
    """Open-loop DC gain in dB at one swept step from three operating points, in ngspice directly.

    A unity-gain buffer gives the balanced output; the inverting input is then held there and the other input is
    moved by half of EDGE_STEP either way. The header of the common-mode call's own ac run at the same step gives
    the kit, corner, supply and extracted netlist, so only the analysis differs from the ac bench.
    """
    source = (RUNS / "common_mode" / "spec" / "ac_cm" / f"{corner}_vcm_{common_mode:g}").resolve()
    deck = source / "run.sp"
    if not deck.is_file():
        raise CrossingError(f"{deck} is missing: the common-mode call left no ac run at {corner} {common_mode:g} V")
    header = []
    for line in deck.read_text().splitlines():
        if line.strip().lower() == ".include cells.spice":
            header.append(f".include {source / 'cells.spice'}")
            break
        header.append(line)
    else:
        raise CrossingError(f"{deck}: no '.include cells.spice' line")
    if f".param vcm={common_mode:g}" not in header:
        raise CrossingError(f"{deck}: not a run at vcm={common_mode:g}")

    def output(label, inverting, value):
        if inverting is None:
            circuit = ["xdut vdd 0 inp out out ibias vdd ota5t"]
        else:
            circuit = ["xdut vdd 0 inp inn out ibias vdd ota5t", f"vinn inn 0 {inverting:.12f}"]
        circuit += ["vdd vdd 0 {vdd}", "iref ibias 0 1.0u", "cload out 0 2.0p", f"vinp inp 0 {value:.12f}"]
        text = "\n".join([*header, ".option reltol=1e-7 abstol=1e-15 vntol=1e-12", *circuit,
                          ".control", "set numdgt=12", "op", "let vout = v(out)", "print vout", ".endc", ".end", ""])
        folder = RUNS / "edge" / f"{corner}_{common_mode:g}_{label}"
        try:
            printed = dict(PRINTED.findall(ngspice.run(text, folder, name="edge.sp")))
        except ngspice.NgspiceError as error:
            raise CrossingError(str(error)) from None
        if "vout" not in printed:
            raise CrossingError(f"{folder}: the run printed no vout")
        return float(printed["vout"])

    balanced = output("buffer", None, common_mode)
    below = output("below", balanced, common_mode - EDGE_STEP / 2)
    above = output("above", balanced, common_mode + EDGE_STEP / 2)
    return gain_from_steps(below, above, EDGE_STEP)


def read_locked_corners():
    try:
        corners = tomllib.loads(Path(LIMITS).read_text())["corner"]
        return {entry["name"]: (entry["process"], float(entry["vdd"]), float(entry["temp"])) for entry in corners}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise CrossingError(f"{LIMITS}: no corners can be read ({type(error).__name__}: {error})") from None


def run_study(stage, rows):
    calls, cases = {}, []
    locked = read_locked_corners()
    missing = [corner for corner in SIGNED if corner not in locked]
    if missing:
        raise CrossingError(f"{LIMITS} defines no corner {', '.join(missing)}")

    # signed corners, process crossings and low supply
    calls["signed"], runs, _ = signoff_sim(BENCHES, SIGNED, "signed")
    for name in SIGNED:
        process, vdd, temp = locked[name]
        cases.append(Case("signed", name, name, process, temp, vdd, stage["vcm"], case_figures(rows, runs, name)))
    calls["process"], runs, _ = signoff_sim(BENCHES, list(CROSSINGS), "process")
    for name, (process, temp) in CROSSINGS.items():
        cases.append(Case("process", name, name, process, temp, stage["vdd"], stage["vcm"], case_figures(rows, runs, name)))
    at = (("vdd", (LOW_SUPPLY,)),)
    calls["low_supply"], runs, _ = signoff_sim(BENCHES, LOW_SUPPLY_CORNERS, "low_supply", at=at)
    for name in LOW_SUPPLY_CORNERS:
        process, temp = CROSSINGS[name]
        cases.append(Case("low_supply", f"{name} {LOW_SUPPLY:g} V", name, process, temp, LOW_SUPPLY, stage["vcm"],
                          case_figures(rows, runs, name, (("vdd", LOW_SUPPLY),))))

    # offset by mismatch
    calls["offset"] = []
    for case in cases:
        extra = (("vdd", (case.vdd,)),) if case.group == "low_supply" else ()
        command, case.figures["offset"], case.figures["sigma"] = run_offset(case.corner, extra)
        calls["offset"].append(command)

    # input common mode
    benches = [f"{bench}_cm" for bench in (*BENCHES, "offset")]
    calls["common_mode"], runs, _ = signoff_sim(benches, SIGNED, "common_mode", at=(("vcm", SWEEP),), samples=0)
    signed = {case.corner: case for case in cases if case.group == "signed"}
    for corner in SIGNED:
        process, vdd, temp = locked[corner]
        sigma = signed[corner].figures["sigma"]
        for vcm in SWEEP:
            conditions = (("vcm", vcm),)
            figures = case_figures(rows, runs, corner, conditions, "_cm")
            systematic = figure(runs, "offset_cm", corner, conditions, "vos_mv")
            if isinstance(systematic, tuple):
                raise CrossingError(f"{calls['common_mode']}: offset_cm printed a spread, and one run without "
                                    "mismatch was asked for")
            if math.isclose(vcm, stage["vcm"]):
                plain = {name: value for name, value in signed[corner].figures.items() if name in figures}
                if changed := differing(plain, figures):
                    raise CrossingError(f"the common-mode decks at {vcm:g} V differ from the stage's benches at "
                                        f"{corner} in {', '.join(changed)}")
            figures |= {"systematic": systematic, "sigma": sigma, "offset": offset_bounds(systematic, sigma)}
            cases.append(Case("common_mode", f"{corner} {vcm:.2f} V", corner, process, temp, vdd, vcm, figures))
    return calls, cases


def run_offset(corner, at=()):
    label = "offset_" + corner + "".join(f"_{name}{values[0]:g}" for name, values in at)
    command, runs, rows = signoff_sim(["offset"], [corner], label, at=at, samples=SAMPLES)
    conditions = tuple((name, values[0]) for name, values in at)
    summary = figure(runs, "offset", corner, conditions, "vos_mv", mismatch=True)
    if not isinstance(summary, tuple):
        raise CrossingError(f"{command}: the offset bench printed one value, and {SAMPLES} samples were asked for")
    low, high = spread(rows, "offset")
    return command, (low, high), (high - low) / 6


def judge_ranges(rows, cases, nominal):
    ranges = {}
    for corner in SIGNED:
        passes = {case.vcm: not misses(rows, case.figures) for case in cases
                  if case.group == "common_mode" and case.corner == corner}
        ranges[corner] = common_mode_range(passes, nominal)
    return ranges


def check_edge(rows, cases, ranges):
    """The step each side of the edge that sets the common range, the row lost there, and both gains twice."""
    overall = overall_range(ranges)
    if overall is None:
        return None
    low, high, low_corner, high_corner = overall
    side, corner = ("low", low_corner) if ranges[low_corner][2] is not None else ("high", high_corner)
    inside = low if side == "low" else high
    outside = ranges[corner][2] if side == "low" else ranges[corner][3]
    if outside is None:
        return None
    found = {case.vcm: case for case in cases if case.group == "common_mode" and case.corner == corner}
    if (RUNS / "edge").exists():
        shutil.rmtree(RUNS / "edge")
    lost = misses(rows, found[outside].figures)
    row = min(lost, key=lambda item: item[1])[0]
    edge = edge_between(inside, row_margin(row, found[inside].figures[row.name]),
                        outside, row_margin(row, found[outside].figures[row.name]))
    gains = {step: (found[step].figures["gain"], edge_gain(corner, step)) for step in (inside, outside)}
    return {"side": side, "corner": corner, "inside": inside, "outside": outside, "row": row.name,
            "edge": edge, "gains": gains}


# document

DIGITS = {"gain": 2, "ugf": 2, "phase_margin": 1, "supply": 2, "startup": 2, "offset": 2}
HEADINGS = {"gain": "Gain (dB)", "ugf": "UGF (MHz)", "phase_margin": "PM (deg)", "supply": "Supply (uA)",
            "startup": "Start-up (us)", "offset": "Offset -/+ 3 sigma (mV)"}
GROUP_TITLES = {"signed": "Signed corners", "process": "Process and temperature crossings",
                "low_supply": "Low supply", "common_mode": "Input common mode"}


def listed(names):
    names = list(names)
    return ", ".join(names[:-1]) + " and " + names[-1] if len(names) > 1 else "".join(names)


def shown(row, value):
    digits = DIGITS.get(row.name, 3)
    if isinstance(value, tuple):
        return " / ".join(f"{part:.{digits}f}" for part in value)
    return f"{value:.{digits}f}"


def amount(row, value, joined="({share})"):
    """A margin with its unit and as a share of the limit it is measured from."""
    share = f"{abs(relative(row, value)) * 100:.1f} %"
    return f"{abs(value):.{DIGITS.get(row.name, 3)}f} {row.unit} " + joined.format(share=share)


def verdict(rows, figures):
    lost = misses(rows, figures)
    if not lost:
        return "meets every row"
    return "misses " + ", ".join(f"{row.name} by {amount(row, least)}" for row, least in lost)


def table(rows, cases, extra=()):
    """One line per case with every row's figure and the verdict; extra adds (heading, figure name) columns."""
    heads = ["Case", *(f"{HEADINGS[row.name]} {row.limit}" for row in rows), *(head for head, _ in extra), "Result"]
    lines = ["| " + " | ".join(heads) + " |", "|" + "---|" * len(heads)]
    for case in cases:
        cells = [case.name, *(shown(row, case.figures[row.name]) for row in rows),
                 *(f"{case.figures[name]:.2f}" for _, name in extra), verdict(rows, case.figures)]
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def miss_table(rows, cases):
    lines = ["| Case | Row | Figure | Limit | Short by |", "|---|---|---|---|---|"]
    for case in cases:
        for row, value in misses(rows, case.figures):
            lines.append(f"| {case.name} | {row.name} | {shown(row, case.figures[row.name])} {row.unit} | "
                         f"{row.limit} | {amount(row, value)} |")
    return lines


def ordered(rows):
    known = {row.name: row for row in rows}
    extra = [row for row in rows if row.name not in ROW_ORDER]
    if extra:
        raise CrossingError(f"the study has no bench for the binding row {extra[0].name}")
    return [known[name] for name in ROW_ORDER if name in known]


def relative(row, value):
    """A margin as a share of the limit; for a row with both bounds, of the larger bound."""
    if row.minimum is None or row.maximum is None:
        return value / abs(row.minimum if row.maximum is None else row.maximum)
    return value / max(abs(row.minimum), abs(row.maximum))


def introduction(stage, command_line):
    load = stage["load_fingers"]
    return [
        "The ota5t stage is signed off at tt (27 C), ss_hot (ss, 125 C) and ff_cold (ff, -40 C), all at 1.8 V. "
        "This study runs the shortest bench of every binding row once more, outside CI, at the process, "
        "temperature, supply and input common-mode crossings that the specification's ranges allow, on the netlist "
        "that `signoff sim` extracts from the layout, with the benches and seeds of sign-off.", "",
        f"The stage studied is this tree's signed stage, copied from `build/` while the tree stood at commit "
        f"{stage['commit']}. Its pair has {stage['pair_fingers']} fingers of {stage['pair_w']:g}/{stage['pair_l']:g} um "
        f"a side, the load {'one' if load == 1 else load} finger{'s' * (load != 1)} of "
        f"{stage['load_w']:g}/{stage['load_l']:g} um per side, and the input common mode is {stage['vcm']:g} V. The "
        f"study simulates a copy of that stage in `{STAGE}/` (layout SHA-256 beginning {stage['layout_sha']}, netlist "
        f"{stage['schematic_sha']}), so that a rebuild of `build/` during the study cannot change its inputs. Every "
        f"figure below was made by `{command_line}`, through the `signoff sim` call named with its table (the calls "
        "are listed under Runs). The same script can be rerun on a later stage, because `--copy-stage` first copies "
        "the stage that `build/` then holds. This document is written by `tools/crossings.py`.", ""]


def results(stage, rows, groups, ranges, edge):
    crossings = groups["process"] + groups["low_supply"]
    failing = [case for case in crossings if misses(rows, case.figures)]
    out = ["## Results", ""]
    if failing:
        meeting = len(crossings) - len(failing)
        text = (f"Of the {len(crossings)} process, temperature and low-supply crossings, {meeting} "
                f"meet{'s' * (meeting == 1)} every binding row. The misses are listed below.")
    else:
        text = f"All {len(crossings)} process, temperature and low-supply crossings meet every binding row."
    least = sorted(((row, *worst_case(row, crossings)) for row in rows), key=lambda item: relative(item[0], item[2]))
    closest = [f"{row.name} at {case.name} ({shown(row, case.figures[row.name])} {row.unit}, "
               f"{amount(row, value, 'or {share}')} inside the limit)" for row, case, value in least[:2] if value >= 0]
    if closest:
        text += " The rows closest to their limits are " + " and ".join(closest) + "."
    out += [text, "", "| Row | Limit | Case with the least margin | Figure | Margin |", "|---|---|---|---|---|"]
    for row, case, value in least:
        out.append(f"| {row.name} | {row.limit} {row.unit} | {case.name} | {shown(row, case.figures[row.name])} "
                   f"{row.unit} | {'-' * (value < 0)}{amount(row, value)} |")
    out.append("")
    if failing:
        out += [*miss_table(rows, failing), ""]

    overall = overall_range(ranges)
    if overall is None:
        broken = [corner for corner, found in ranges.items() if found is None]
        out += [f"At {listed(broken)} a binding row already fails at the nominal common mode of {stage['vcm']:g} V, "
                "so the study gives no common-mode range.", ""]
    else:
        low, high, low_corner, high_corner = overall
        text = (f"At {listed(SIGNED)} every binding row holds for an input common mode from {low:.2f} to "
                f"{high:.2f} V. This is the range the datasheet quotes.")
        for side, corner, value, beyond in (("low", low_corner, low, ranges[low_corner][2]),
                                            ("high", high_corner, high, ranges[high_corner][3])):
            if beyond is None:
                ends = [case for case in groups["common_mode"] if math.isclose(case.vcm, value)]
                row, case, least = min(((row, *worst_case(row, ends)) for row in rows),
                                       key=lambda item: relative(item[0], item[2]))
                text += (f" No row fails at {value:.2f} V, the {side} end of the sweep, where the least margin is "
                         f"{row.name} at {case.corner} ({shown(row, case.figures[row.name])} {row.unit}, "
                         f"{amount(row, least, 'or {share}')} inside the limit), so the {side} edge lies beyond it.")
                continue
            case = next(case for case in groups["common_mode"] if case.corner == corner and math.isclose(case.vcm, beyond))
            lost = listed(f"{row.name} ({shown(row, case.figures[row.name])} {row.unit})"
                          for row, _ in misses(rows, case.figures))
            text += (f" The {side} edge is set at {corner}, where {lost} misses at {beyond:.2f} V, so the edge lies "
                     f"between {min(beyond, value):.2f} and {max(beyond, value):.2f} V")
            if edge and edge["corner"] == corner and edge["side"] == side:
                text += f" ({edge['edge']:.3f} V by straight-line interpolation of the {edge['row']} margin)"
            text += "."
        text += (" The benches hold the output at the input common mode (by unity feedback, or by the choke of the "
                 "ac bench), so the range applies to an output at the same voltage as the inputs.")
        out += [text, ""]
    sweep_misses = [case for case in groups["common_mode"] if misses(rows, case.figures)]
    if sweep_misses:
        out += ["The common-mode steps outside that range miss these rows:", "", *miss_table(rows, sweep_misses), ""]
    return out


def cases_and_rows(stage, rows):
    crossings = ", ".join(f"{name} ({process} {temp} C)" for name, (process, temp) in CROSSINGS.items())
    steps = f"{SWEEP[0]:.2f} to {SWEEP[-1]:.2f} in {(SWEEP[1] - SWEEP[0]) * 1000:.0f} mV steps"
    out = ["## Cases and rows", "",
           "| Group | Cases | Supply (V) | Input common mode (V) | Offset |", "|---|---|---|---|---|",
           f"| Signed corners | {', '.join(SIGNED)} | {stage['vdd']:g} | {stage['vcm']:g} | {SAMPLES} mismatch samples |",
           f"| Process and temperature | {crossings} | {stage['vdd']:g} | {stage['vcm']:g} | {SAMPLES} mismatch samples |",
           f"| Low supply | {', '.join(LOW_SUPPLY_CORNERS)} | {LOW_SUPPLY:g} | {stage['vcm']:g} | {SAMPLES} mismatch samples |",
           f"| Input common mode | {', '.join(SIGNED)} | {stage['vdd']:g} | {steps} | one run without mismatch |", "",
           "The binding rows and their limits are read from the locked limits of the stage, and the study's own "
           f"configuration (`{CONFIG}`, written by the script) includes them, adds the crossing corners, and points "
           "the cell and the benches at the copied stage. Each row is judged on one figure of its bench:", "",
           "| Row | Bench and figure | Limit |", "|---|---|---|"]
    out += [f"| {row.name} | `{row.bench}.{row.figure}` | {row.limit} {row.unit} |" for row in rows]
    out += ["",
            f"The offset row is judged on the mean minus and plus 3 sigma of {SAMPLES} mismatch samples at each case, "
            f"with the sign-off's fixed seeds. {SAMPLES} samples estimate a sigma to about "
            f"{100 / math.sqrt(2 * (SAMPLES - 1)):.0f} % (one standard error). In the common-mode sweep the offset "
            "bench runs once without mismatch at each step and gives the systematic offset. The offset row is then "
            f"judged on that systematic offset plus and minus 3 times the sigma of the {SAMPLES} samples of the same "
            f"corner at {stage['vcm']:g} V. This takes the mismatch sigma as independent of the common mode, which "
            "holds as long as the tail current, and so the pair's and the load's gm/ID, stays put.", "",
            "The benches hold the input at a fixed common mode, so the script writes copies of the ac, loop, supply, "
            f"startup and offset benches into `{DECKS}/`, in which the input source takes the parameter `vcm`, and "
            f"sweeps it with `--at vcm=...`. The templates are unchanged. At {stage['vcm']:g} V these copies must give "
            "the signed corners' figures of the stage's own benches within 1e-4, and they did (the script stops "
            "otherwise).", ""]
    return out


def case_tables(rows, calls, groups):
    out = []
    for group, title in GROUP_TITLES.items():
        out += [f"## {title}", ""]
        if group == "common_mode":
            out += [f"From `{calls[group]}`. The offset column is the systematic offset -/+ 3 sigma as described above, "
                    "and the column after the start-up the systematic offset alone.", "",
                    *table(rows, groups[group], (("Systematic offset (mV)", "systematic"),)), ""]
            continue
        offset_calls = (f"one `signoff sim ... offset --corner CASE --samples {SAMPLES}` call for each case"
                        + f" with `--at vdd={LOW_SUPPLY:g}`" * (group == "low_supply"))
        out += [f"From `{calls[group]}`, and the offset column from {offset_calls} (listed under Runs).", "",
                *table(rows, groups[group]), ""]
    return out


def range_table(ranges):
    out = ["## Common-mode range", "",
           "| Corner | Lowest step held (V) | First low step lost (V) | Highest step held (V) | First high step lost (V) |",
           "|---|---|---|---|---|"]
    for corner, found in ranges.items():
        if found is None:
            out.append(f"| {corner} | none | | none | |")
            continue
        low, high, below, above = found
        out.append(f"| {corner} | {low:.2f} | {'none in the sweep' if below is None else f'{below:.2f}'} | "
                   f"{high:.2f} | {'none in the sweep' if above is None else f'{above:.2f}'} |")
    return out + [""]


def second_simulation(rows, edge):
    out = ["## Second simulation", ""]
    if edge is None:
        return out + ["No common-mode edge was found inside the sweep, so no edge was simulated a second time.", ""]
    inside, outside = edge["inside"], edge["outside"]
    out += [
        f"The edge that sets the range lies at {edge['corner']} between {min(inside, outside):.2f} and "
        f"{max(inside, outside):.2f} V, where the {edge['row']} row is lost. The gain at both steps was simulated a "
        "second time by direct ngspice runs outside `signoff sim`, as three DC operating points of the same extracted "
        "netlist at each step. A unity-gain buffer gives the balanced output, the inverting input is then held at "
        f"that voltage, and the non-inverting input is set {EDGE_STEP * 1e6 / 2:g} uV below and above the step. The "
        f"output difference over the {EDGE_STEP * 1e6:g} uV is the open-loop DC gain. The inverting input is held "
        "rather than tied to the output, because a buffer's slope also carries the common-mode move of both inputs "
        "and reads the gain lower. The runs take the kit, corner and netlist from the header of the common-mode "
        "call's own ac run at the same step, so only the analysis differs from the ac bench (DC operating points "
        f"against an ac sweep read at 10 Hz). They lie in `{RUNS}/edge/`.", "",
        "| Corner | Common mode (V) | Gain, ac bench (dB) | Gain, DC operating points (dB) | Difference (dB) |",
        "|---|---|---|---|---|"]
    for step, (bench, direct) in sorted(edge["gains"].items()):
        out.append(f"| {edge['corner']} | {step:.2f} | {bench:.3f} | {direct:.3f} | {direct - bench:+.4f} |")
    worst = max(abs(direct - bench) for bench, direct in edge["gains"].values())
    text = f"The two methods agree within {worst:.4f} dB"
    if worst > EDGE_AGREEMENT:
        text += f", outside the {EDGE_AGREEMENT:g} dB that the script allows, and the script exits 1."
    else:
        text += f", inside the {EDGE_AGREEMENT:g} dB that the script allows."
        gain = next((row for row in rows if row.name == "gain"), None)
        if edge["row"] == "gain" and gain is not None:
            held = margin(gain, edge["gains"][inside][1]) >= 0 > margin(gain, edge["gains"][outside][1])
            text += (" The direct runs put the edge between the same two steps." if held else
                     " The direct runs put the edge elsewhere than the ac bench does.")
    return out + ["", text, ""]


def runs_section(calls, command_line):
    out = ["## Runs", "", f"Each call below was made by `{command_line}` from the project's root, one after another, "
           "each on 2 cores and with its own output folder, on this tree's signed stage.", "",
           "| Group | Command |", "|---|---|"]
    out += [f"| {GROUP_TITLES[group].lower()} | `{calls[group]}` |" for group in ("signed", "process", "low_supply")]
    out += [f"| offset | `{command}` |" for command in calls["offset"]]
    out += [f"| input common mode | `{calls['common_mode']}` |", "",
            "A later stage is studied by `.venv/bin/python tools/crossings.py --copy-stage` after `make views`, which "
            "replaces the copy and writes this document again.", ""]
    return out


def render(stage, rows, calls, cases, ranges, edge, command_line):
    groups = {group: [case for case in cases if case.group == group] for group in GROUP_TITLES}
    return "\n".join(["# Crossing study of ota5t", "", *introduction(stage, command_line),
                      *results(stage, rows, groups, ranges, edge), *cases_and_rows(stage, rows),
                      *case_tables(rows, calls, groups), *range_table(ranges), *second_simulation(rows, edge),
                      *runs_section(calls, command_line)])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--copy-stage", action="store_true", help="copy build/ota5t and build/gds/ota5t.gds first")
    parser.add_argument("--doc", default="doc/crossings.md", help="where the tables and the summary go")
    args = parser.parse_args(argv)
    os.chdir(ROOT)
    command_line = shlex.join([".venv/bin/python", "tools/crossings.py", *(sys.argv[1:] if argv is None else argv)])
    try:
        if args.copy_stage:
            copy_stage()
        stage, paths = read_stage()
        write_config(stage, paths)
        rows = ordered(binding_rows(LIMITS))
        calls, cases = run_study(stage, rows)
        ranges = judge_ranges(rows, cases, stage["vcm"])
        edge = check_edge(rows, cases, ranges)
        text = render(stage, rows, calls, cases, ranges, edge, command_line)
    except CrossingError as error:
        print(f"crossings: error: {error}", file=sys.stderr)
        return 2
    print()
    print(text)
    Path(args.doc).write_text(text)
    (WORK / "results.json").write_text(json.dumps({
        "stage": stage, "calls": calls, "ranges": ranges, "cases": [dataclasses.asdict(case) for case in cases],
        "edge": edge and {**edge, "gains": {f"{step:g}": pair for step, pair in edge["gains"].items()}}}, indent=1))
    if edge and max(abs(slope - bench) for bench, slope in edge["gains"].values()) > EDGE_AGREEMENT:
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
