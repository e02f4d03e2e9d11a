"""Monte Carlo pairs on the kit's mismatch section and the Pelgrom fit of AVT and Abeta."""

import math
import re
from pathlib import Path

import numpy as np

from . import ngspice
from .characterize import DEVICES, FINGER_UM, CharacterizeError, subcircuit

SECTION = "tt_mm"
BIAS_V = 1.8
BOUND_ERRORS = 3

# an instance of the kit's fet costs ngspice about 0.8 MB, so big sample counts are split over several decks
PAIRS_PER_DECK = 250
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^{}]*\}|'[^']*'|[^\s{}']+)")


def coefficient_name(device):
    return f"sw_mm_vth0_{subcircuit(device)}"


def decks(devices, lengths, samples, seed):
    """Decks of at most PAIRS_PER_DECK pairs per device and gate length, each with its own seed."""
    found = []
    for device in devices:
        for length in lengths:
            for start in range(0, samples, PAIRS_PER_DECK):
                found.append({"device": device, "w": FINGER_UM, "l": length,
                              "samples": min(PAIRS_PER_DECK, samples - start), "seed": seed + len(found)})
    return found


def deck_name(deck):
    return f"mismatch_{deck['device']}_l{deck['l']:g}_seed{deck['seed']}"


def probe(name, device, quantity):
    return f"@m.{name}.m{subcircuit(device)}[{quantity}]"


def deck_text(deck, library):
    device, polarity = deck["device"], DEVICES[deck["device"]]
    names = [f"x{side}{index}" for index in range(deck["samples"]) for side in "ab"]
    lines = [f"* {device} pairs w={deck['w']:g} l={deck['l']:g}: {deck['samples']} pairs, one draw per instance",
             f".option seed={deck['seed']}",
             f".lib {library} {SECTION}"]
    lines += [f"{name} d g 0 0 {subcircuit(device)} w={deck['w']:g} l={deck['l']:g}" for name in names]
    lines += [f"vg g 0 {polarity * BIAS_V:g}", f"vd d 0 {polarity * BIAS_V:g}", "", ".control", "set filetype=binary"]
    vectors = [probe(name, device, quantity) for name in names for quantity in ("vth", "id", "gm")]
    for start in range(0, len(vectors), 8):
        lines.append("save " + " ".join(vectors[start:start + 8]))
    lines += ["op", "write pairs.raw", ".endc", ".end", ""]
    return "\n".join(lines)


def run_deck(deck, library, runs):
    """Threshold, current and gm of every instance of one deck, as arrays (pair, side)."""
    folder = Path(runs) / deck_name(deck)
    try:
        ngspice.run(deck_text(deck, library), folder, f"{deck_name(deck)}.sp")
        plots = ngspice.read_raw(folder / "pairs.raw")
    except ngspice.NgspiceError as error:
        raise CharacterizeError(str(error)) from None
    names, values = plots[0]
    column = {re.sub(r"^[iv]\((@.*)\)$", r"\1", name.lower()): index for index, name in enumerate(names)}
    result = dict(deck)
    for quantity in ("vth", "id", "gm"):
        keys = [probe(f"x{side}{index}", deck["device"], quantity) for index in range(deck["samples"])
                for side in "ab"]
        if missing := [key for key in keys if key not in column]:
            raise CharacterizeError(f"{folder}: no vector {missing[0]}")
        array = values[0, [column[key] for key in keys]].reshape(deck["samples"], 2)
        if not np.all(np.isfinite(array)):
            raise CharacterizeError(f"{folder}: {quantity} holds values that are not finite")
        result[quantity] = array
    return result


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


class Names(dict):
    """Parameters by lower-case name; a parameter the kit sets elsewhere reads as zero."""

    def __missing__(self, key):
        return 0.0


def evaluate(expression, names, draw):
    text = expression.strip("{}'").lower()
    scope = Names(names)
    scope["sqrt"] = math.sqrt
    scope["agauss"] = lambda nominal, absolute, sigma: nominal + absolute / sigma * draw
    return float(eval(text, {"__builtins__": {}}, scope))


def assign(names, text, draw=0.0, fixed=()):
    for name, expression in ASSIGNMENT.findall(text):
        if name.lower() in fixed:
            continue
        try:
            names[name.lower()] = evaluate(expression, names, draw)
        except (SyntaxError, ZeroDivisionError, TypeError, NameError):
            continue


def kit_file(library, name):
    try:
        files = ngspice.section_files(library, SECTION)
    except ngspice.NgspiceError as error:
        raise CharacterizeError(str(error)) from None
    for path in files:
        if path.name == name:
            return path
    raise CharacterizeError(f"the kit's section {SECTION} includes no {name}")


def kit_coefficient(library, device):
    """The kit's sw_mm_vth0 of a device, in mV um."""
    path = kit_file(library, "models_global.spice")
    found = re.search(rf"^\+?\s*{coefficient_name(device)}\s*=\s*([-+0-9.eE]+)", path.read_text(), re.M | re.I)
    if not found:
        raise CharacterizeError(f"{path.name}: no {coefficient_name(device)}")
    return float(found.group(1)) * 1e3


def kit_sigma(library, device, w, l):
    """The threshold sigma of one instance that the kit's delvto expression gives at w and l, in mV."""
    names = Names({coefficient_name(device): kit_coefficient(library, device) * 1e-3})
    section = re.search(rf"^\.lib\s+{SECTION}\s*$(.*?)^\.endl", Path(library).read_text(), re.M | re.S | re.I)
    for line in logical_lines(section.group(1)):
        if line.lower().startswith(".param"):
            assign(names, line)

    models = kit_file(library, "models_fet.spice").read_text()
    found = re.search(rf"^\.subckt\s+{subcircuit(device)}\s.*?^\.ends", models, re.M | re.S | re.I)
    if not found:
        raise CharacterizeError(f"models_fet.spice: no subcircuit {subcircuit(device)}")
    lines = logical_lines(found.group(0))
    device_line = next((line for line in lines if line.lower().startswith(f"m{subcircuit(device)}")), None)
    if device_line is None or "delvto" not in device_line.lower():
        raise CharacterizeError(f"models_fet.spice: {subcircuit(device)} sets no delvto")

    shifts = []
    for draw in (0.0, 1.0, 2.0):
        scope = Names(names, l=float(l), w=float(w))
        assign(scope, lines[0].split(None, 6)[-1], draw, ("l", "w"))
        for line in lines[1:]:
            if line.lower().startswith(".param"):
                assign(scope, line[len(".param"):], draw, ("l", "w"))
        delvto = dict(ASSIGNMENT.findall(device_line.lower()))["delvto"]
        shifts.append(evaluate(delvto, scope, draw))
    slope = shifts[1] - shifts[0]
    if not math.isclose(shifts[2] - shifts[1], slope, rel_tol=1e-9) or slope == 0:
        raise CharacterizeError(f"models_fet.spice: the delvto of {subcircuit(device)} is not linear in its draw")
    return abs(slope) * 1e3


def merge(results):
    """The decks of one device and gate area joined into one sample."""
    merged = {}
    for result in results:
        key = (result["device"], result["w"], result["l"])
        if key not in merged:
            merged[key] = {**result, "seeds": [result["seed"]]}
            continue
        joined = merged[key]
        joined["samples"] += result["samples"]
        joined["seeds"].append(result["seed"])
        for quantity in ("vth", "id", "gm"):
            joined[quantity] = np.concatenate([joined[quantity], result[quantity]])
    return list(merged.values())


def area_fit(result):
    """Sigmas and per-device coefficients of one gate area."""
    w, l, samples = result["w"], result["l"], result["samples"]
    root_area = math.sqrt(w * l)
    threshold = (result["vth"][:, 0] - result["vth"][:, 1]) * 1e3
    current = np.abs(result["id"])
    relative = (current[:, 0] - current[:, 1]) / current.mean(axis=1)

    # the current's own part is what the threshold difference does not explain, sample by sample
    slope, offset = np.polyfit(threshold * 1e-3, relative, 1)
    remainder = relative - (slope * threshold * 1e-3 + offset)
    sigma_threshold = float(np.std(threshold, ddof=1))
    sigma_current = float(np.std(relative, ddof=1))
    sigma_remainder = float(np.sqrt(np.sum(remainder ** 2) / (samples - 2)))
    return {
        "w_um": w, "l_um": l, "samples": samples, "seeds": result.get("seeds", [result["seed"]]),
        "sigma_dvth_mv": sigma_threshold,
        "avt_mv_um": sigma_threshold / math.sqrt(2) * root_area,
        "sigma_current_pct": sigma_current * 100,
        "current_slope_per_v": float(slope),
        "gm_id_per_v": float(np.mean(np.abs(result["gm"]) / current)),
        "abeta_pct_um": sigma_remainder * 100 / math.sqrt(2) * root_area,
    }


def fit(results, library, facts, seed):
    """The fitted coefficients per device beside the kit's, refused when they disagree beyond the sampling bound."""
    record = {
        "section": SECTION,
        "bias_v": {"vgs": BIAS_V, "vds": BIAS_V},
        "convention": "per device: sigma(dVth) = sqrt(2) AVT / sqrt(W L), sigma(dbeta/beta) = sqrt(2) Abeta / sqrt(W L)",
        "seed": seed,
        "ngspice": facts["ngspice"],
        "models": {**facts["models"], "section_sha256": ngspice.sha256(ngspice.section_files(library, SECTION))},
        "command": facts["command"],
        "devices": {},
    }
    results = merge(results)
    for device in dict.fromkeys(result["device"] for result in results):
        areas = [area_fit(result) for result in results if result["device"] == device]
        for area in areas:
            area["kit_avt_mv_um"] = kit_sigma(library, device, area["w_um"], area["l_um"]) * math.sqrt(
                area["w_um"] * area["l_um"])
        pairs = sum(area["samples"] - 1 for area in areas)
        fitted = float(np.mean([area["avt_mv_um"] for area in areas]))
        expected = float(np.mean([area["kit_avt_mv_um"] for area in areas]))
        standard_error = 1 / math.sqrt(2 * pairs)
        deviation = fitted / expected - 1
        entry = {
            "avt_mv_um": fitted,
            "abeta_pct_um": float(np.mean([area["abeta_pct_um"] for area in areas])),
            "kit_sw_mm_vth0_mv_um": kit_coefficient(library, device),
            "kit_avt_mv_um": expected,
            "deviation": deviation,
            "bound": BOUND_ERRORS * standard_error,
            "areas": areas,
        }
        if abs(deviation) > entry["bound"]:
            raise CharacterizeError(
                f"{device}: fitted AVT {fitted:.3f} mV um lies {deviation:+.1%} from the kit's {expected:.3f} mV um, "
                f"beyond the sampling bound of {entry['bound']:.1%} for {len(areas)} areas of {areas[0]['samples']} pairs")
        record["devices"][device] = entry
    return record


class Pairs:
    """The Monte Carlo step of aal characterize: its decks, the run of one deck and the fit of them all."""

    def __init__(self, devices, lengths, samples, seed):
        if samples < 3:
            raise CharacterizeError(f"--mismatch {samples}: at least 3 samples are needed for a sigma")
        self.seed = seed
        self.decks = decks(devices, lengths, samples, seed)

    def run(self, deck, library, runs):
        return run_deck(deck, library, runs)

    def fit(self, results, library, facts):
        return fit(results, library, facts, self.seed)
