"""Prediction against simulation for the ota5t stage: the ac bench at each corner and the offset bench by Monte Carlo."""

import json
import math
import os
import re
import shutil
from pathlib import Path

from . import ngspice, ota5t
from .sizing import read_limits

LEAST_SAMPLES = 3
SEED_STRIDE = 1000
TOLERANCE = {"gain": 2.0, "ugf": 0.20, "sigma": 0.30}
FIGURE_LINE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$", re.M)
OP_DEVICES = ("m1", "m2", "m3", "m4", "m5")


class VerifyError(RuntimeError):
    """A comparison that can't be made: a missing or garbled input, a failed run or an unparsed figure."""


# inputs

def read_prediction(folder):
    path = Path(folder) / "prediction.json"
    try:
        record = json.loads(path.read_text())
        corners = record["corners"]
        for name, corner in corners.items():
            figures = corner["figures"]
            for key in ("ac.gain_db", "ac.ugf_mhz", "offset.sigma_mv", "offset.mean_mv"):
                if not isinstance(figures[key], (int, float)) or not math.isfinite(figures[key]):
                    raise ValueError(f"{name}: {key} is not a number")
    except FileNotFoundError:
        raise VerifyError(f"{path}: no such file; run 'aal size ota5t --spec specs/slope_preamp.toml --tables build/' first") from None
    except (json.JSONDecodeError, UnicodeDecodeError, KeyError, TypeError, ValueError, AttributeError) as error:
        raise VerifyError(f"{path}: not a prediction of aal size ({type(error).__name__}: {error})") from None
    return record


def chosen_corners(limits, names):
    corners, _ = read_limits(limits, limits)
    known = {corner["name"]: corner for corner in corners}
    wanted = [name.strip() for name in names.split(",") if name.strip()]
    if not wanted:
        raise VerifyError("--corners names no corner")
    for name in wanted:
        if name not in known:
            raise VerifyError(f"--corners: {limits} defines no corner {name!r} (it defines {', '.join(known)})")
    if len(set(wanted)) != len(wanted):
        raise VerifyError(f"--corners {names!r}: a corner is given twice")
    return [known[name] for name in wanted]


def seed(base, corner_index, sample):
    """The mismatch seed of one sample: --seed names the whole draw, each corner its own block of seeds."""
    return base + SEED_STRIDE * corner_index + sample


# decks

def header(title, corner, netlist, mismatch=None):
    section = f"{corner['process']}_mm" if mismatch is not None else corner["process"]
    lines = [f"* {title}"]
    if mismatch is not None:
        lines.append(f".option seed={mismatch}")
    lines += [f".lib {ngspice.kit_library()} {section}", f".temp {corner['temp']:g}", f".include {Path(netlist).resolve()}"]
    return "\n".join(lines) + "\n"


def bench_deck(benches, bench, corner, netlist, mismatch=None):
    """One of the project's benches with the kit, temperature, supply and netlist that signoff would supply."""
    path = Path(benches) / f"{bench}.sp"
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise VerifyError(f"{path}: no such bench; run 'aal size ota5t' first") from None
    body = text.split("\n", 1)[1] if "\n" in text else ""
    return header(f"{bench} at {corner['name']}", corner, netlist, mismatch) + body.replace("{vdd}", f"{corner['vdd']:g}")


def op_deck(corner, netlist, fingers):
    """The unity-gain buffer's operating point: the inner nodes and each device's gm, summed over its fingers."""
    lines = [header(f"operating point at {corner['name']}", corner, netlist).rstrip("\n"),
             "xdut vdd 0 inp out out ibias vdd ota5t", f"vdd vdd 0 {corner['vdd']:g}", "iref ibias 0 1u", "vinp inp 0 0.55",
             ".control", "op", "let op_tail = v(xdut.tail)", "let op_mir = v(xdut.mir)", "let op_out = v(out)",
             "print op_tail op_mir op_out"]
    for name in OP_DEVICES:
        kind = ota5t.TOPOLOGY[name][0]
        instances = [f"x{name}"] if fingers[name] == 1 else [f"x{name}_{index}" for index in range(fingers[name])]
        terms = " + ".join(f"@m.xdut.{instance}.msky130_fd_pr__{kind}[gm]" for instance in instances)
        lines.append(f"let op_{name}_gm = {terms}")
        lines.append(f"print op_{name}_gm")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def figures_of(output, wanted, where):
    found = {name: value for name, value in FIGURE_LINE.findall(output)}
    values = {}
    for name in wanted:
        if name not in found:
            raise VerifyError(f"{where}: the run printed no {name}")
        try:
            values[name] = float(found[name])
        except ValueError:
            raise VerifyError(f"{where}: {name} = {found[name]!r} is not a number") from None
        if not math.isfinite(values[name]):
            raise VerifyError(f"{where}: {name} = {found[name]} is not finite")
    return values


# runs

def run_jobs(jobs, workers):
    """Run (folder, deck, wanted) jobs in a pool, one ngspice process and folder each; the figures in order."""

    def one(job):
        folder, deck, wanted = job
        try:
            output = ngspice.run(deck, folder, "deck.sp")
        except ngspice.NgspiceError as error:
            raise VerifyError(str(error)) from None
        return figures_of(output, wanted, Path(folder) / "deck.sp")

    return ngspice.pool([lambda job=job: one(job) for job in jobs], workers)


def simulate(folder, corners, netlist, samples, base, workers, fingers=None):
    """Simulated gain, ugf, offset mean and sigma, and (on the schematic) the operating point, by corner."""
    benches = Path(folder) / "benches"
    runs = Path(folder) / "verify" / "runs"
    shutil.rmtree(runs, ignore_errors=True)
    jobs, index = [], []
    for position, corner in enumerate(corners):
        name = corner["name"]
        jobs.append((runs / f"{name}_ac", bench_deck(benches, "ac", corner, netlist), ("gain_db", "ugf_mhz")))
        index.append((name, "ac", None))
        if fingers is not None:
            wanted = ("op_tail", "op_mir", "op_out") + tuple(f"op_{device}_gm" for device in OP_DEVICES)
            jobs.append((runs / f"{name}_op", op_deck(corner, netlist, fingers), wanted))
            index.append((name, "op", None))
        for sample in range(samples):
            number = seed(base, position, sample)
            jobs.append((runs / f"{name}_mc{sample}", bench_deck(benches, "offset", corner, netlist, number), ("vos_mv",)))
            index.append((name, "mc", number))
    with ngspice.discarded(runs.parent, runs):
        results = run_jobs(jobs, workers)

    found = {corner["name"]: {"offsets": [], "seeds": []} for corner in corners}
    for (name, kind, number), values in zip(index, results):
        if kind == "ac":
            found[name] |= values
        elif kind == "op":
            found[name]["op"] = values
        else:
            found[name]["offsets"].append(values["vos_mv"])
            found[name]["seeds"].append(number)
    for name, values in found.items():
        offsets = values["offsets"]
        if len(offsets) != samples:
            raise VerifyError(f"{name}: {len(offsets)} of {samples} samples finished")
        mean = sum(offsets) / samples
        values["mean_mv"] = mean
        values["sigma_mv"] = math.sqrt(sum((value - mean) ** 2 for value in offsets) / (samples - 1))
        values["sigma_se"] = 1 / math.sqrt(2 * (samples - 1))
    return found


# comparison

def compare(prediction, simulated):
    """Rows of (figure, corner, predicted, simulated, error, tolerance, within) for every figure and corner."""
    rows = []
    for name, values in simulated.items():
        predicted = prediction["corners"][name]["figures"]
        gain = predicted["ac.gain_db"] - values["gain_db"]
        rows.append(("gain (dB)", name, predicted["ac.gain_db"], values["gain_db"], gain, TOLERANCE["gain"],
                     abs(gain) <= TOLERANCE["gain"]))
        ugf = predicted["ac.ugf_mhz"] / values["ugf_mhz"] - 1
        rows.append(("ugf (MHz)", name, predicted["ac.ugf_mhz"], values["ugf_mhz"], ugf, TOLERANCE["ugf"],
                     abs(ugf) <= TOLERANCE["ugf"]))
        sigma = predicted["offset.sigma_mv"] / values["sigma_mv"] - 1
        rows.append(("offset sigma (mV)", name, predicted["offset.sigma_mv"], values["sigma_mv"], sigma,
                     TOLERANCE["sigma"], abs(sigma) <= TOLERANCE["sigma"]))
    return rows


def worst(rows):
    """The row furthest outside (or least inside) its tolerance, as a fraction of the tolerance."""
    return max(rows, key=lambda row: abs(row[4]) / row[5])


def error_text(figure, error):
    return f"{error:+.2f} dB" if figure.startswith("gain") else f"{100 * error:+.1f} %"


def tolerance_text(figure, tolerance):
    return f"{tolerance:g} dB" if figure.startswith("gain") else f"{100 * tolerance:g} %"


def report(prediction, simulated, rows, netlist, samples, base):
    lines = ["# aal verify ota5t", "", f"Netlist: `{netlist}`. Prediction: `{prediction['source']}`.",
             f"Monte Carlo: {samples} samples at each corner on the kit's `_mm` section of the corner, seed {base} "
             f"(sample k at the n-th named corner takes seed {base} + {SEED_STRIDE} n + k).", "",
             "| Figure | Corner | Predicted | Simulated | Error | Tolerance | Within |", "|---|---|---|---|---|---|---|"]
    for figure, corner, predicted, value, error, tolerance, within in rows:
        extra = ""
        if figure.startswith("offset"):
            extra = f" (+/- {100 * simulated[corner]['sigma_se']:.0f} % one standard error)"
        lines.append(f"| {figure} | {corner} | {predicted:.4g} | {value:.4g} | {error_text(figure, error)}{extra} | "
                     f"{tolerance_text(figure, tolerance)} | {'yes' if within else 'no'} |")
    figure, corner, _, _, error, tolerance, _ = worst(rows)
    lines += ["", f"Worst against its tolerance: {figure} at {corner}, error {error_text(figure, error)} "
                  f"against {tolerance_text(figure, tolerance)}."]
    lines += ["", "Offset mean, predicted systematic against simulated mean of the samples (information):", "",
              "| Corner | Predicted (mV) | Simulated (mV) | Seeds |", "|---|---|---|---|"]
    for corner, values in simulated.items():
        seeds = values["seeds"]
        span = f"{seeds[0]} to {seeds[-1]}" if seeds else ""
        lines.append(f"| {corner} | {prediction['corners'][corner]['figures']['offset.mean_mv']:.3f} | {values['mean_mv']:.3f} | {span} |")
    lines += ["", "Operating point, predicted against simulated (information):", ""]
    if all("op" in values for values in simulated.values()):
        lines += ["| Corner | Quantity | Predicted | Simulated |", "|---|---|---|---|"]
        for corner, values in simulated.items():
            predicted = prediction["corners"][corner]
            for node in ("tail", "mir", "out"):
                lines.append(f"| {corner} | v({node}) (V) | {predicted['nodes'][node]:.4f} | {values['op'][f'op_{node}']:.4f} |")
            for device in OP_DEVICES:
                bias = predicted["devices"][device]
                lines.append(f"| {corner} | {device} gm (uS) at VGS {abs(bias['vgs']):.3f} V, VDS {abs(bias['vds']):.3f} V | "
                             f"{bias['gm'] * 1e6:.2f} | {values['op'][f'op_{device}_gm'] * 1e6:.2f} |")
    else:
        lines.append("Not simulated: an extracted netlist renumbers the devices and names only the ports.")
    return "\n".join(lines) + "\n"


def verify(folder, limits, corners, samples, base, extracted=None, workers=None):
    """Compare and report; returns the miss lines (empty when every figure is within its tolerance)."""
    if samples < LEAST_SAMPLES:
        raise VerifyError(f"--mc {samples}: at least {LEAST_SAMPLES} samples are needed for a sigma")
    folder = Path(folder)
    prediction = read_prediction(folder)
    prediction["source"] = str(folder / "prediction.json")
    chosen = chosen_corners(limits, corners)
    for corner in chosen:
        if corner["name"] not in prediction["corners"]:
            raise VerifyError(f"{prediction['source']}: holds no prediction at {corner['name']}")
    netlist = Path(extracted) if extracted else folder / f"{ota5t.CELL}.spice"
    if not netlist.is_file():
        raise VerifyError(f"{netlist}: no such netlist")
    fingers = None
    if not extracted:
        try:
            sizing = json.loads((folder / "sizing.json").read_text())
            fingers = {name: int(sizing["devices"][name]["fingers"]) for name in OP_DEVICES}
        except (FileNotFoundError, json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
            raise VerifyError(f"{folder / 'sizing.json'}: not a sizing record ({type(error).__name__}: {error})") from None
    workers = workers or len(os.sched_getaffinity(0)) or 1
    simulated = simulate(folder, chosen, netlist, samples, base, workers, fingers)
    rows = compare(prediction, simulated)
    text = report(prediction, simulated, rows, netlist, samples, base)
    target = folder / "verify" / ("report_extracted.md" if extracted else "report.md")
    with ngspice.held():
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(text)
    print(text)
    print(f"report written to {target}")
    misses = [f"verify: miss: {figure.split(' (')[0]} at {corner}: predicted {predicted:.4g}, simulated {value:.4g}, "
              f"error {error_text(figure, error)} beyond {tolerance_text(figure, tolerance)}"
              for figure, corner, predicted, value, error, tolerance, within in rows if not within]
    return misses
