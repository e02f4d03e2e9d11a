"""Runs the crossing study of ota5t or slope_comparator through `signoff sim` on the extracted netlist of copied views.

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

With --block slope_comparator the conversion and supply benches run at the block's locked corners in one call and
at the crossings of SLOPE_CROSSINGS in another, under build/slope_crossings/runs/, and the section "Crossings" of
doc/slope_comparator.md is written in place:

    .venv/bin/python tools/crossings.py --block slope_comparator [--copy-block] [--views build]

--copy-block first copies slope_comparator/, gds/slope_comparator.gds and gds/ota5t.gds of the views folder into
build/slope_crossings/block/; a commit.txt in the views folder names their commit, or else the tree's HEAD does.
"""
import argparse
import csv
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

SLOPE_LIMITS = "signoff/slope_comparator.limits.toml"
SLOPE_WORK = Path("build/slope_crossings")
SLOPE_BLOCK = SLOPE_WORK / "block"
SLOPE_CONFIG = SLOPE_WORK / "slope_comparator_crossings.toml"
SLOPE_RUNS = SLOPE_WORK / "runs"
SLOPE_DOC = "doc/slope_comparator.md"
SLOPE_VIEWS = ("slope_comparator", "gds/slope_comparator.gds", "gds/ota5t.gds")
SLOPE_BENCHES = ("conversion", "supply")
SLOPE_PORTS = "vdd vss vin vref ibias en rst trip"
SLOPE_ROW_ORDER = ("inl", "dnl_zero", "overflow", "span", "supply")
SLOPE_SECTION = "Crossings"
SLOPE_SECTION_BEFORE = "Run time"
SECTIONS = (None, "low", "high")

SUMMARY_LINE = re.compile(r"^(?P<bench>\w+) (?P<point>\w+(?: \w+=\S+)*)(?P<mismatch> mismatch)?: (?P<values>.+)$")
ROW_LINE = re.compile(r"^row (?P<name>[\w.+-]+), (?P<status>[\w ]+): (?P<text>.+)$")
CLOSING_LINE = re.compile(r"^Not a sign-off\. ")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"^(?P<name>\w+)=(?:(?P<single>{NUMBER})"
                   rf"|(?P<low>{NUMBER})\.\.(?P<high>{NUMBER})\(sigma (?P<sigma>{NUMBER})\))$")
SPREAD = re.compile(rf"; 2 values from (?P<low>{NUMBER}) to (?P<high>{NUMBER})(?:, \d+ outside)?$")
FAILED_RUN = re.compile(r"^(?:\d+ of \d+ runs failed: )?(?P<why>.+); see (?P<log>\S+)$"
                        r"|^(?P<silent>no line 'name = number' was printed)$")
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
    sections: str = None
    failed: dict = dataclasses.field(default_factory=dict)


@dataclasses.dataclass(frozen=True)
class Corner:
    """A corner of a configuration; sections sets the kit's res and cap sections together, None for typical."""
    name: str
    process: str
    temp: float
    vdd: float
    sections: str = None

    def lines(self):
        if self.sections not in SECTIONS:
            raise CrossingError(f"corner {self.name}: sections {self.sections!r} is none of low, high or None")
        if not re.fullmatch(r"\w+", self.name) or self.process not in ("tt", "ss", "ff", "sf", "fs"):
            raise CrossingError(f"corner {self.name!r}: not a name and process of the kit ({self.process!r})")
        lines = ["[[corner]]", f'name = "{self.name}"', f'process = "{self.process}"', f"vdd = {self.vdd:g}",
                 f"temp = {self.temp:g}"]
        if self.sections:
            lines += [f'res = "{self.sections}"', f'cap = "{self.sections}"']
        return lines


SLOPE_CROSSINGS = (
    Corner("ss_cold_rc_low", "ss", -40, 1.8, "low"), Corner("ss_cold", "ss", -40, 1.8),
    Corner("ss_cold_rc_high", "ss", -40, 1.8, "high"),
    Corner("ff_hot_rc_low_1v71", "ff", 125, 1.71, "low"), Corner("ff_hot_rc_high_1v71", "ff", 125, 1.71, "high"),
    Corner("sf_cold_rc_low", "sf", -40, 1.8, "low"), Corner("sf_cold_rc_high", "sf", -40, 1.8, "high"),
    Corner("sf_room_rc_low", "sf", 27, 1.8, "low"), Corner("sf_room_rc_high", "sf", 27, 1.8, "high"),
    Corner("sf_hot_rc_low", "sf", 125, 1.8, "low"), Corner("sf_hot_rc_high", "sf", 125, 1.8, "high"),
    Corner("fs_cold_rc_low", "fs", -40, 1.8, "low"), Corner("fs_cold_rc_high", "fs", -40, 1.8, "high"),
    Corner("fs_room_rc_low", "fs", 27, 1.8, "low"), Corner("fs_room_rc_high", "fs", 27, 1.8, "high"),
    Corner("fs_hot_rc_low", "fs", 125, 1.8, "low"), Corner("fs_hot_rc_high", "fs", 125, 1.8, "high"),
    Corner("tt_cold", "tt", -40, 1.8), Corner("tt_hot", "tt", 125, 1.8),
    Corner("ss_cold_1v71", "ss", -40, 1.71),
)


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


def case_misses(rows, case):
    """(row, margin) for each row that a case misses, with None for a row whose bench failed to run."""
    lost = [(row, None) for row in rows if row.bench in case.failed]
    return lost + misses([row for row in rows if row.bench not in case.failed], case.figures)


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


def parse_output(text, failed=None):
    """The figures of one `signoff sim` call.

    Returns (runs, rows): runs maps (bench, corner, conditions, mismatch) to {figure: value}, and rows maps a row
    name to its line's text. Every line must be a summary line, a row line or the closing line, and the closing
    line must be there. Given a dict as failed, the summary line of a run that failed goes there under its key with
    the reason, in place of failing the whole output.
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
            if key in runs or failed is not None and key in failed:
                raise CrossingError(f"two summary lines for {key}: {line!r}")
            broken = FAILED_RUN.match(found["values"]) if failed is not None else None
            if broken and not VALUE.match(found["values"].split(", ")[0]):
                failed[key] = broken["silent"] or f"{broken['why']} (log {broken['log']})"
                continue
            try:
                runs[key] = parse_values(found["values"])
            except CrossingError as error:
                raise CrossingError(f"{error} in {line!r}") from None
        else:
            raise CrossingError(f"can't read the line {line!r}")
    if not closed:
        raise CrossingError("no closing line 'Not a sign-off.': the call did not finish")
    return runs, rows


def read_values(path):
    """{(row, corner): value} from spec/values.csv of a `signoff sim` call, every value from an extracted netlist."""
    try:
        with open(path, newline="") as file:
            table = list(csv.reader(file))
    except (OSError, csv.Error) as error:
        raise CrossingError(f"{path}: no values can be read ({type(error).__name__}: {error})") from None
    if not table or table[0] != ["row", "where", "value", "unit", "netlist"]:
        raise CrossingError(f"{path}: not a table of values, it begins {table[:1]}")
    values = {}
    for entry in table[1:]:
        if len(entry) != 5:
            raise CrossingError(f"{path}: can't read the line {','.join(entry)!r}")
        row, where, text, _, netlist = entry
        if netlist != "layout":
            raise CrossingError(f"{path}: {row} at {where} comes from the {netlist} netlist, not the extracted one")
        try:
            value = float(text)
        except ValueError:
            raise CrossingError(f"{path}: {row} at {where} is {text!r}, not a number") from None
        if not math.isfinite(value) or (row, where) in values:
            raise CrossingError(f"{path}: {row} at {where} is {text} or is given twice")
        values[(row, where)] = value
    return values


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

def tree_commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    dirty = subprocess.run(["git", "--no-optional-locks", "status", "--porcelain"], capture_output=True,
                           text=True).stdout.strip()
    if head.returncode != 0:
        return None
    return head.stdout.strip() + " (with uncommitted changes)" * bool(dirty)


def copy_views(root, names, target, required=()):
    """Copy the files and folders names of root into target, with commit.txt naming the views' commit.

    A commit.txt in root names it; otherwise the tree's HEAD does, as root is then taken to be this tree's build.
    """
    root, target = Path(root), Path(target)
    for name in (*names, *required):
        if not (root / name).exists():
            raise CrossingError(f"{root / name} is missing: {root} lacks the signed views, so there is nothing to copy")
    if target.exists():
        shutil.rmtree(target)
    target.mkdir(parents=True)
    for name in names:
        (target / name).parent.mkdir(parents=True, exist_ok=True)
        if (root / name).is_dir():
            shutil.copytree(root / name, target / name)
        else:
            shutil.copy2(root / name, target / name)
    recorded = root / "commit.txt"
    commit = recorded.read_text().strip() if recorded.is_file() else tree_commit()
    if commit:
        (target / "commit.txt").write_text(commit + "\n")


def copy_stage():
    copy_views("build", ("ota5t", "gds/ota5t.gds"), STAGE, required=("ota5t/ota5t.spice", "ota5t/sizing.json"))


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


def configuration(note, include, name, cells, corners, benches):
    """The text of a study's configuration: cells and benches as dicts of their keys, corners as Corner."""
    lines = [f"# {note}", f'include = "{include}"', f'name = "{name}"']
    for kind, entries in (("cell", cells), ("bench", benches)):
        for entry in entries:
            lines += ["", f"[[{kind}]]", *(f'{key} = "{value}"' for key, value in entry.items())]
        if kind == "cell":
            for corner in corners:
                lines += ["", *corner.lines()]
    return "\n".join(lines) + "\n"


def write_validated(path, text):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(text)
    done = subprocess.run(["signoff", "validate", str(path)], capture_output=True, text=True)
    if done.returncode != 0:
        raise CrossingError(f"signoff validate {path} failed: {(done.stdout + done.stderr).strip()}")


def write_config(stage, paths):
    DECKS.mkdir(parents=True, exist_ok=True)
    benches = [{"name": bench, "deck": paths[bench]} for bench in DECK_BENCHES]
    for bench in benches:
        if bench["name"] == "noise":
            bench["post"] = ".venv/bin/python -m aal.noise"
    for bench in (*BENCHES, "offset"):
        deck = DECKS / f"{bench}_cm.sp"
        deck.write_text(common_mode_deck(paths[bench].read_text(), stage["vcm"]))
        benches.append({"name": f"{bench}_cm", "deck": deck})
    cell = {"name": "ota5t", "layout": paths["layout"], "schematic": paths["schematic"],
            "ports": "vdd vss inp inn out ibias en"}
    corners = [Corner(name, process, temp, stage["vdd"]) for name, (process, temp) in CROSSINGS.items()]
    write_validated(CONFIG, configuration(
        f"written by tools/crossings.py: the signed ota5t stage copied to {STAGE}, with the crossing corners",
        LIMITS, "ota5t_crossings", [cell], corners, benches))


# runs

def signoff_sim(benches, corners, label, at=(), samples=None, config=CONFIG, runs=RUNS, failed=None):
    command = ["signoff", "sim", str(config), *benches, "--corner", ",".join(corners)]
    command += [word for name, values in at for word in ("--at", f"{name}={','.join(f'{value:g}' for value in values)}")]
    if samples is not None:
        command += ["--samples", str(samples)]
    command += ["-j", str(CORES), "--out", str(runs / label)]
    line = shlex.join(command)
    print(f"$ {line}", flush=True)
    done = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    print(done.stdout, end="", flush=True)

    # exit 1 is a missed row, which the study judges itself; a failed run shows as an unreadable summary line
    if done.returncode not in (0, 1):
        raise CrossingError(f"{line} exited {done.returncode}: {(done.stderr or done.stdout).strip()[-2000:]}")
    try:
        found, rows = parse_output(done.stdout, failed)
    except CrossingError as error:
        raise CrossingError(f"{line}: {error}") from None
    return line, found, rows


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


def read_corners(path):
    """The corners of a limits file or configuration, as Corner."""
    try:
        entries = tomllib.loads(Path(path).read_text())["corner"]
        corners = []
        for entry in entries:
            sections = {entry.get("res"), entry.get("cap")}
            if len(sections) != 1:
                raise ValueError(f"corner {entry['name']} sets res {entry.get('res')!r} and cap {entry.get('cap')!r}")
            corners.append(Corner(entry["name"], entry["process"], float(entry["temp"]), float(entry["vdd"]),
                                  sections.pop()))
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise CrossingError(f"{path}: no corners can be read ({type(error).__name__}: {error})") from None
    for corner in corners:
        corner.lines()
    return corners


def read_locked_corners():
    return {corner.name: (corner.process, corner.vdd, corner.temp) for corner in read_corners(LIMITS)}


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


# slope comparator

def copy_block(views):
    copy_views(views, SLOPE_VIEWS, SLOPE_BLOCK, required=("slope_comparator/slope_comparator.spice",
                                                          "slope_comparator/sizing.json"))


def read_block():
    views = SLOPE_BLOCK / "slope_comparator"
    paths = {"layout": SLOPE_BLOCK / "gds" / "slope_comparator.gds", "stage": SLOPE_BLOCK / "gds" / "ota5t.gds",
             "schematic": views / "slope_comparator.spice", "sizing": views / "sizing.json"}
    paths |= {bench: views / "benches" / f"{bench}.sp" for bench in (*SLOPE_BENCHES, "powerdown")}
    for path in paths.values():
        if not path.is_file():
            raise CrossingError(f"{path} is missing; run with --copy-block to copy the block's views")
    try:
        sizing = json.loads(paths["sizing"].read_text())
        ramp, typical = sizing["ramp"], sizing["corners"]["tt"]
        described = {"resistor_um": float(ramp["resistor_l_um"]), "ramp_pf": float(ramp["ramp_cap_f"]) * 1e12,
                     "ramp_na": float(typical["ramp_na"])}
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise CrossingError(f"{paths['sizing']}: not a sizing of slope_comparator "
                            f"({type(error).__name__}: {error})") from None
    commit = SLOPE_BLOCK / "commit.txt"
    described["commit"] = commit.read_text().strip() if commit.is_file() else "an unrecorded commit"
    for name in ("layout", "stage", "schematic"):
        described[f"{name}_sha"] = hashlib.sha256(paths[name].read_bytes()).hexdigest()[:12]
    return described, paths


def write_slope_config(paths):
    cell = {"name": "slope_comparator", "layout": paths["layout"], "schematic": paths["schematic"],
            "ports": SLOPE_PORTS}
    benches = [{"name": "conversion", "deck": paths["conversion"], "post": ".venv/bin/python -m aal.counter"},
               {"name": "supply", "deck": paths["supply"]}, {"name": "powerdown", "deck": paths["powerdown"]}]
    write_validated(SLOPE_CONFIG, configuration(
        f"written by tools/crossings.py: the signed slope_comparator copied to {SLOPE_BLOCK}, with the crossings",
        SLOPE_LIMITS, "slope_comparator_crossings", [cell], SLOPE_CROSSINGS, benches))


def slope_case(group, corner, rows, runs, failed, values):
    """A case from one call at a corner, each figure from its values table; a failed run leaves its rows without
    figures, as misses.

    The summary line rounds to five digits and the table does not, so the table gives the figure and the summary
    line must agree with it.
    """
    case = Case(group, corner.name, corner.name, corner.process, corner.temp, corner.vdd, None,
                sections=corner.sections)
    for bench in {row.bench for row in rows}:
        if (bench, corner.name, (), False) in failed:
            case.failed[bench] = failed[(bench, corner.name, (), False)]
    for row in rows:
        if row.bench in case.failed:
            continue
        printed = figure(runs, row.bench, corner.name, (), row.figure)
        if (row.name, corner.name) not in values:
            raise CrossingError(f"the values table holds no {row.name} at {corner.name}")
        value = values[(row.name, corner.name)]
        if differing({row.name: printed}, {row.name: value}):
            raise CrossingError(f"{row.name} at {corner.name} is {value:g} in the values table and {printed:g} "
                                "on the summary line")
        case.figures[row.name] = value
    return case


def run_slope_study(rows):
    calls, cases = {}, []
    for group, corners in (("signed", read_corners(SLOPE_LIMITS)), ("crossings", SLOPE_CROSSINGS)):
        failed = {}
        calls[group], runs, _ = signoff_sim(SLOPE_BENCHES, [corner.name for corner in corners], group,
                                            config=SLOPE_CONFIG, runs=SLOPE_RUNS, failed=failed)
        values = read_values(SLOPE_RUNS / group / "spec" / "values.csv")
        cases += [slope_case(group, corner, rows, runs, failed, values) for corner in corners]
    return calls, cases


def place_section(document, section, before=None):
    """The document with the section of the same heading replaced in place, or else put in before the heading
    named before, or else at the end."""
    body = section.strip("\n").splitlines()
    if not body or not re.fullmatch(r"## \S.*", body[0]):
        raise CrossingError(f"a section must begin with a heading '## TITLE', and this one begins {body[:1]}")
    lines = document.rstrip("\n").splitlines()
    starts = [index for index, line in enumerate(lines) if line.rstrip() == body[0]]
    if len(starts) > 1:
        raise CrossingError(f"the document holds {len(starts)} sections {body[0]!r}")
    if starts:
        start = starts[0]
        end = next((index for index in range(start + 1, len(lines)) if lines[index].startswith("## ")), len(lines))
        lines[start:end] = body + [""] * (end < len(lines))
    else:
        heading = next((index for index, line in enumerate(lines) if before and line.rstrip() == f"## {before}"), None)
        if heading is None:
            lines += ["", *body]
        else:
            lines[heading:heading] = [*body, ""]
    return "\n".join(lines) + "\n"


def sections_text(sections):
    return sections or "typical"


def slope_cell(row, case, marked):
    if row.bench in case.failed:
        return "run failed"
    text = shown(row, case.figures[row.name])
    return f"**{text}**" if marked else text


def slope_table(rows, cases, worst=None, first="Crossing"):
    """One line per case with its corner and every row's figure; the case of worst[row.name] is set in bold."""
    worst = worst or {}
    heads = [first, "Process", "Temperature (C)", "Supply (V)", "Sections (res, cap)",
             *(f"{SLOPE_HEADINGS[row.name]}, {row.limit}" for row in rows)]
    lines = ["| " + " | ".join(heads) + " |", "|" + "---|" * len(heads)]
    for case in cases:
        cells = [case.name, case.process, f"{case.temp:g}", f"{case.vdd:g}", sections_text(case.sections),
                 *(slope_cell(row, case, worst.get(row.name) is case) for row in rows)]
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def slope_worst(rows, cases):
    """{row name: (case, margin)} over the cases whose bench ran; a row that no case measured is left out."""
    found = {}
    for row in rows:
        measured = [case for case in cases if row.bench not in case.failed]
        if measured:
            found[row.name] = worst_case(row, measured)
    return found


def slope_miss_table(rows, cases):
    lines = ["| Crossing | Row | Figure | Limit | Short by |", "|---|---|---|---|---|"]
    for case in cases:
        for row, value in case_misses(rows, case):
            if value is None:
                lines.append(f"| {case.name} | {row.name} | run failed: {case.failed[row.bench]} | {row.limit} | |")
                continue
            lines.append(f"| {case.name} | {row.name} | {shown(row, case.figures[row.name])} {row.unit} | "
                         f"{row.limit} | {amount(row, value)} |")
    return lines


def slope_section(block, rows, calls, cases, command_line):
    crossings = [case for case in cases if case.group == "crossings"]
    signed = [case for case in cases if case.group == "signed"]
    failing = [case for case in crossings if case_misses(rows, case)]
    worst = slope_worst(rows, crossings)
    known = {row.name: row for row in rows}
    out = [f"## {SLOPE_SECTION}", "",
           "The conversion and supply benches were run once, outside CI, on the extracted netlist of the signed "
           "block at the crossings of process, temperature, supply and the kit's resistor and capacitor sections "
           f"that the specification's ranges allow. The views are those of commit {block['commit']}. Their "
           f"resistor is {block['resistor_um']:g} um long, and the ramp of {block['ramp_pf']:.3f} pF is charged by "
           f"{block['ramp_na']:.1f} nA at tt. The views were copied to "
           f"`{SLOPE_BLOCK}/` (layout SHA-256 beginning {block['layout_sha']}, stage layout {block['stage_sha']}, "
           f"netlist {block['schematic_sha']}) before the runs, so that a rebuild of `build/` cannot change them. "
           f"The study's configuration `{SLOPE_CONFIG}` includes the locked limits, adds the crossings as corners "
           "of their own, and points the cell and the benches at the copy. Every binding row of the locked limits is "
           "judged at every crossing, and the stretch rows are left out. Every figure below comes from "
           f"`{command_line}` through the two calls listed at the end of this section, each with `-j {CORES}`.", ""]
    if failing:
        text = (f"{len(failing)} of the {len(crossings)} crossings miss a binding row, and "
                f"{len(crossings) - len(failing)} meet every binding row. The misses are listed below the table.")
    else:
        text = f"All {len(crossings)} crossings meet every binding row."
    if worst:
        name, (case, value) = min(worst.items(), key=lambda item: relative(known[item[0]], item[1][1]))
        row = known[name]
        text += (f" The least margin is that of {name} at {case.name}, {shown(row, case.figures[name])} {row.unit} "
                 f"against {row.limit} {row.unit}, {amount(row, value, 'or {share}')} "
                 f"{'inside' if value >= 0 else 'outside'} the limit.")
    out += [text + " The figure with the least margin of each row is set in bold.", "",
            "| Row | Limit | Crossing with the least margin | Figure | Margin |", "|---|---|---|---|---|"]
    for row in rows:
        if row.name not in worst:
            out.append(f"| {row.name} | {row.limit} {row.unit} | no crossing ran its bench | | |")
            continue
        case, value = worst[row.name]
        out.append(f"| {row.name} | {row.limit} {row.unit} | {case.name} | {shown(row, case.figures[row.name])} "
                   f"{row.unit} | {'-' * (value < 0)}{amount(row, value)} |")
    out += ["", *slope_table(rows, crossings, {name: case for name, (case, _) in worst.items()}), ""]
    if failing:
        out += ["The crossings below miss these rows:", "", *slope_miss_table(rows, failing), ""]
    text = "The same copy gave these figures at the locked corners of the specification."
    if lost := [case for case in signed if case_misses(rows, case)]:
        text += f" {len(lost)} of them miss a binding row there, listed after the table."
    out += [text, "", *slope_table(rows, signed, first="Corner"), ""]
    if lost:
        out += [*slope_miss_table(rows, lost), ""]
    out += ["| Corners | Command |", "|---|---|",
            f"| locked | `{calls['signed']}` |", f"| crossings | `{calls['crossings']}` |", ""]
    return "\n".join(out)


# document

DIGITS = {"gain": 2, "ugf": 2, "phase_margin": 1, "supply": 2, "startup": 2, "offset": 2,
          "inl": 3, "dnl_zero": 4, "overflow": 0, "span": 1}
HEADINGS = {"gain": "Gain (dB)", "ugf": "UGF (MHz)", "phase_margin": "PM (deg)", "supply": "Supply (uA)",
            "startup": "Start-up (us)", "offset": "Offset -/+ 3 sigma (mV)"}
SLOPE_HEADINGS = {"inl": "Mid-scale error (LSB)", "dnl_zero": "Step near zero (LSB)",
                  "overflow": "Edges to the trip at code 253", "span": "Span (counts)", "supply": "Supply current (uA)"}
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


def ordered(rows, order=ROW_ORDER):
    known = {row.name: row for row in rows}
    extra = [row for row in rows if row.name not in order]
    if extra:
        raise CrossingError(f"the study has no bench for the binding row {extra[0].name}")
    return [known[name] for name in order if name in known]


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


def pinned(command_line):
    """The command line as run, with the cores it was pinned to when it was pinned."""
    cores = sorted(os.sched_getaffinity(0))
    if len(cores) >= (os.cpu_count() or 0):
        return command_line
    return f"taskset -c {','.join(map(str, cores))} {command_line}"


def slope_main(args, command_line):
    if args.copy_block:
        copy_block(args.views)
    block, paths = read_block()
    write_slope_config(paths)
    rows = ordered(binding_rows(SLOPE_LIMITS), SLOPE_ROW_ORDER)
    calls, cases = run_slope_study(rows)
    section = slope_section(block, rows, calls, cases, pinned(command_line))
    doc = Path(args.doc or SLOPE_DOC)
    try:
        document = doc.read_text()
    except OSError as error:
        raise CrossingError(f"{doc}: {error}") from None
    return section, doc, place_section(document, section, SLOPE_SECTION_BEFORE), {
        "block": block, "calls": calls, "cases": [dataclasses.asdict(case) for case in cases]}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--block", choices=("ota5t", "slope_comparator"), default="ota5t", help="the block studied")
    parser.add_argument("--copy-stage", action="store_true", help="copy build/ota5t and build/gds/ota5t.gds first")
    parser.add_argument("--copy-block", action="store_true", help="with slope_comparator: copy its views first")
    parser.add_argument("--views", default="build", help="with --copy-block: the folder that holds the views")
    parser.add_argument("--doc", help="where the tables and the summary go (default doc/crossings.md, or the "
                                      "section Crossings of doc/slope_comparator.md)")
    args = parser.parse_args(argv)
    os.chdir(ROOT)
    command_line = shlex.join([".venv/bin/python", "tools/crossings.py", *(sys.argv[1:] if argv is None else argv)])
    if args.block == "slope_comparator":
        if args.copy_stage:
            parser.error("--copy-stage copies the ota5t stage; the slope comparator takes --copy-block")
        try:
            section, doc, document, record = slope_main(args, command_line)
        except CrossingError as error:
            print(f"crossings: error: {error}", file=sys.stderr)
            return 2
        print()
        print(section)
        doc.write_text(document)
        (SLOPE_WORK / "results.json").write_text(json.dumps(record, indent=1))
        return 0
    if args.copy_block:
        parser.error("--copy-block copies the slope comparator; the stage takes --copy-stage")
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
    Path(args.doc or "doc/crossings.md").write_text(text)
    (WORK / "results.json").write_text(json.dumps({
        "stage": stage, "calls": calls, "ranges": ranges, "cases": [dataclasses.asdict(case) for case in cases],
        "edge": edge and {**edge, "gains": {f"{step:g}": pair for step, pair in edge["gains"].items()}}}, indent=1))
    if edge and max(abs(slope - bench) for bench, slope in edge["gains"].values()) > EDGE_AGREEMENT:
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
