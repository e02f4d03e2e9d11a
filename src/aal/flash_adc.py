"""The 4-bit flash converter: a ladder of res_high_po segments between vrefp and vrefn, and fifteen comparators, each
the ota5t stage sized for the flash and followed by an inverter, on one shared bias reference."""

import json
import math
import re
import tempfile
from pathlib import Path

import jinja2
import numpy as np
from scipy.integrate import solve_ivp
from scipy.stats import norm

from . import ngspice, ota5t, sizing
from .specfile import read_toml

CELL = "flash_adc"
COMPARATOR = "flash_cmp"
BITS = 4
SEGMENTS = 2 ** BITS
TAPS = SEGMENTS - 1
OUTPUTS = tuple(f"d{k}" for k in range(1, TAPS + 1))
PORTS = ("vdd", "vss", "vin", "vrefp", "vrefn", "ibias", "en") + OUTPUTS
PINS = (("vdd", "inout", "top"), ("vss", "inout", "bottom"), ("vin", "input", "left"), ("vrefp", "input", "left"),
        ("vrefn", "input", "left"), ("ibias", "input", "left"), ("en", "input", "left")) + tuple(
    (name, "output", "right") for name in OUTPUTS)
BENCHES = ("thresholds", "decision", "supply", "powerdown")
ROWS = ("dnl", "inl", "supply", "reference", "decision")
FET = {"p": "sky130_fd_pr__pfet_01v8", "n": "sky130_fd_pr__nfet_01v8"}
RESISTOR = "sky130_fd_pr__res_high_po_0p35"
RESISTOR_GRID_UM = 0.01
# two segment lengths that give the segment's resistance as a line in l at each corner
PROBE_LENGTHS_UM = (2.0, 10.0)
PROBE_UA = 1.0
# the stage is sized at the lowest and the highest tap
END_TAPS = (1, TAPS)
DECISION_TAPS = (1, 8, 15)
# the thresholds bench ramps the input at 10 uV per us in place of a DC sweep, a point each 0.2 mV
RAMP = {"start": 0.29, "stop": 0.56, "ms": 27.0, "step_us": 20.0}
# the decision bench's step starts 20 ns into the run and rises in 0.1 ns, and the run lasts 1 us after it
STEP = {"delay_ns": 20.0, "edge_ns": 0.1, "after_ns": 1000.0, "max_ns": 1.0}
SUPPLY_INPUTS = (0.30, 0.425, 0.55)
LIMITS = "flash_preamp.limits.toml"
SOLVE_STEPS = 32
DECISION_WINDOW_S = 4e-6

SCHEMA = {
    "limits": str,
    "stage": str,
    "vrefp": float,
    "vrefn": float,
    "budget": {"run_failure": float, "dnl_systematic_lsb": float, "inl_systematic_lsb": float},
    "ladder": {"current_share": float, "switch_w": float, "switch_l": float, "mismatch_segments": int, "mismatch_seed": int},
    "inverter": {"pullup_w": float, "pullup_lengths": sizing.LENGTHS, "pulldown_w": float, "pulldown_l": float},
}


class FlashError(ValueError):
    """A specification or a run that can't size the flash; the message names the file and the key."""


def read_spec(path):
    path = Path(path)
    spec = sizing.check_table(path, "", read_toml(path, FlashError), SCHEMA)
    if spec["vrefp"] <= spec["vrefn"]:
        raise FlashError(f"{path}: vrefp: {spec['vrefp']:g} V must lie above vrefn, {spec['vrefn']:g} V")
    if spec["budget"]["run_failure"] >= 1:
        raise FlashError(f"{path}: budget.run_failure: a chance below 1, not {spec['budget']['run_failure']:g}")
    if spec["ladder"]["current_share"] >= 1:
        raise FlashError(f"{path}: ladder.current_share: a share below 1 of the reference row, not "
                         f"{spec['ladder']['current_share']:g}")
    if spec["ladder"]["mismatch_segments"] < 30:
        raise FlashError(f"{path}: ladder.mismatch_segments: at least 30 for a sigma, not {spec['ladder']['mismatch_segments']}")
    inverter = spec["inverter"]
    for key, value in [("pullup_w", inverter["pullup_w"]), ("pulldown_w", inverter["pulldown_w"]),
                       ("pulldown_l", inverter["pulldown_l"]), ("switch_w", spec["ladder"]["switch_w"]),
                       ("switch_l", spec["ladder"]["switch_l"])] + [
            (f"pullup_lengths[{index}]", value) for index, value in enumerate(inverter["pullup_lengths"])]:
        least = ota5t.MINIMUM["w" if key.endswith("_w") else "l"]
        where = f"ladder.{key}" if key.startswith("switch") else f"inverter.{key}"
        if value < least - 1e-9:
            raise FlashError(f"{path}: {where}: {value:g} um is below the kit's least {least:g} um")
        if abs(value / ota5t.GRID_UM - round(value / ota5t.GRID_UM)) > 1e-6:
            raise FlashError(f"{path}: {where}: {value:g} um is off the kit's {ota5t.GRID_UM * 1000:g} nm grid")
    spec["source"] = str(path)
    spec["limits_path"] = (path.parent / spec["limits"]).resolve()
    spec["stage_path"] = path.parent / spec["stage"]
    spec["corners"], rows = sizing.read_limits(spec["limits_path"], path)
    spec["rows"] = {}
    for name in ROWS:
        row = next((row for row in rows if row["name"] == name), None)
        if row is None:
            raise FlashError(f"{spec['limits_path']}: no row {name}, which the flash is sized for")
        spec["rows"][name] = row
    for name in ("dnl", "inl"):
        if not isinstance(spec["rows"][name].get("samples"), int) or spec["rows"][name]["samples"] < 1:
            raise FlashError(f"{spec['limits_path']}: row {name}: needs a whole number of samples")
    spec["lsb"] = (spec["vrefp"] - spec["vrefn"]) / SEGMENTS
    spec["taps"] = [spec["vrefn"] + k * spec["lsb"] for k in range(1, TAPS + 1)]
    return spec


def bound(row):
    """The smaller magnitude of a row's limits, for a row that holds a figure within plus and minus a bound."""
    return min(abs(row[key]) for key in ("min", "max") if key in row)


# runs on the kit's models

def header(corner, title, section=None):
    return [f"* {title} at {corner['name']}", f".lib {ngspice.kit_library()} {section or corner['process']}",
            f".temp {corner['temp']:g}"]


def probe_deck(spec, corner):
    """A segment at two lengths and the ladder's switch, each fed a current, and every candidate inverter swept from 0
    to vdd."""
    vdd, inverter, ladder = corner["vdd"], spec["inverter"], spec["ladder"]
    lines = header(corner, "flash segments, switch and inverters")
    for index, length in enumerate(PROBE_LENGTHS_UM):
        lines += [f"ir{index} 0 r{index} {PROBE_UA:g}u", f"xr{index} r{index} 0 0 {RESISTOR} l={length:g}"]
    lines += [f"vn vrefn 0 {spec['vrefn']:g}", f"ven en 0 {vdd:g}", f"isw 0 bot {PROBE_UA:g}u",
              fet_line("mlad", "n", "bot", "en", "vrefn", "0", ladder["switch_w"], ladder["switch_l"]), "vin in 0 0"]
    for index, length in enumerate(inverter["pullup_lengths"]):
        lines += [f"vd{index} vd{index} 0 {vdd:g}",
                  fet_line(f"ip{index}", "p", f"o{index}", "in", f"vd{index}", f"vd{index}", inverter["pullup_w"], length),
                  fet_line(f"in{index}", "n", f"o{index}", "in", "0", "0", inverter["pulldown_w"], inverter["pulldown_l"])]
    lines += [".control", "op", "let switch_mv = (v(bot) - v(vrefn))*1e3", "print switch_mv"]
    lines += [f"print v(r{index})" for index in range(len(PROBE_LENGTHS_UM))]
    lines.append(f"dc vin 0 {vdd:g} 2m")
    for index in range(len(inverter["pullup_lengths"])):
        lines += [f"meas dc trip{index} find v(in) when v(o{index})={vdd / 2:g}", f"let crowbar{index} = vecmax(-i(vd{index}))",
                  f"print crowbar{index}"]
    return "\n".join(lines + [".endc", ".end", ""])


def mismatch_deck(spec):
    """Segments at both probe lengths, each its own instance with its own mismatch draw, each fed a current."""
    ladder = spec["ladder"]
    corner = {"name": "tt_mm", "temp": 27.0}
    lines = [header(corner, "flash segment mismatch", "tt_mm")[0], f".option seed={ladder['mismatch_seed']}"]
    lines += header(corner, "", "tt_mm")[1:]
    for length in PROBE_LENGTHS_UM:
        for index in range(ladder["mismatch_segments"]):
            node = f"s{length:g}_{index}".replace(".", "p")
            lines += [f"i{node} 0 {node} {PROBE_UA:g}u", f"x{node} {node} 0 0 {RESISTOR} l={length:g}"]
    lines += [".control", "op"] + [f"print v(s{length:g}_{index})".replace(".", "p") for length in PROBE_LENGTHS_UM
                                   for index in range(ladder["mismatch_segments"])]
    return "\n".join(lines + [".endc", ".end", ""])


def printed(output, name, where):
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", output, re.M)
    if len(found) != 1:
        raise FlashError(f"{where}: the run printed {'no' if not found else 'more than one'} {name}")
    try:
        value = float(found[0])
    except ValueError:
        raise FlashError(f"{where}: {name} = {found[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise FlashError(f"{where}: {name} is {value}")
    return value


def measure_passives(spec, folder):
    """Segment resistance and its mismatch, the switch's resistance, and every candidate inverter's trip point and
    largest current at each corner, from one run a corner and one at tt_mm."""
    jobs = [(f"probe_{corner['name']}", probe_deck(spec, corner)) for corner in spec["corners"]]
    jobs.append(("mismatch", mismatch_deck(spec)))
    try:
        outputs = ngspice.pool([lambda name=name, deck=deck: ngspice.run(deck, Path(folder) / name, f"{name}.sp")
                                for name, deck in jobs], 2)
    except ngspice.NgspiceError as error:
        raise sizing.SizingError(str(error)) from None
    outputs = dict(zip([name for name, _ in jobs], outputs))
    probes = {}
    for corner in spec["corners"]:
        output, where = outputs[f"probe_{corner['name']}"], f"flash probe at {corner['name']}"
        short, long = (printed(output, f"v(r{index})", where) / (PROBE_UA * 1e-6) for index in range(2))
        slope = (long - short) / (PROBE_LENGTHS_UM[1] - PROBE_LENGTHS_UM[0])
        if slope <= 0:
            raise FlashError(f"{where}: the segment's resistance does not grow with its length")
        inverters = [{"pullup_l": length, "trip_v": printed(output, f"trip{index}", where),
                      "crowbar_ua": printed(output, f"crowbar{index}", where) * 1e6}
                     for index, length in enumerate(spec["inverter"]["pullup_lengths"])]
        probes[corner["name"]] = {"ohm_per_um": slope, "ohm_at_zero": short - slope * PROBE_LENGTHS_UM[0],
                                  "switch_ohm": printed(output, "switch_mv", where) * 1e-3 / (PROBE_UA * 1e-6),
                                  "inverters": inverters}

    # the kit draws a segment's body and head apart, so the variance of its resistance is a line in its length
    variances = []
    for length in PROBE_LENGTHS_UM:
        values = np.array([printed(outputs["mismatch"], f"v(s{length:g}_{index})".replace(".", "p"), "flash segment mismatch")
                           for index in range(spec["ladder"]["mismatch_segments"])]) / (PROBE_UA * 1e-6)
        variances.append(float(np.var(values, ddof=1)))
    tt = probes[next(corner["name"] for corner in spec["corners"] if corner["process"] == "tt")]

    # the ladder's current at its share of the reference row sets the least segment resistance at every corner
    wanted = (spec["vrefp"] - spec["vrefn"]) / (spec["ladder"]["current_share"] * spec["rows"]["reference"]["max"] * 1e-6)
    lengths = [(wanted / SEGMENTS - probe["ohm_at_zero"]) / probe["ohm_per_um"] for probe in probes.values()]
    length = round(max(ota5t.MINIMUM["l"], math.ceil(max(lengths) / RESISTOR_GRID_UM - 1e-9) * RESISTOR_GRID_UM), 3)
    fraction = (length - PROBE_LENGTHS_UM[0]) / (PROBE_LENGTHS_UM[1] - PROBE_LENGTHS_UM[0])
    variance = variances[0] + fraction * (variances[1] - variances[0])
    sigma = math.sqrt(max(variance, 0.0)) / (tt["ohm_at_zero"] + tt["ohm_per_um"] * length)
    if not 0 < sigma < 0.2:
        raise FlashError(f"flash segment mismatch: a relative sigma of {sigma:g} is no mismatch of the kit's segment")
    ladders = {}
    for name, probe in probes.items():
        segment = probe["ohm_at_zero"] + probe["ohm_per_um"] * length
        current = (spec["vrefp"] - spec["vrefn"]) / (SEGMENTS * segment + probe["switch_ohm"])
        ladders[name] = {"segment_ohm": segment, "iref_ua": current * 1e6,
                         "taps": [spec["vrefn"] + current * (probe["switch_ohm"] + k * segment) for k in range(1, TAPS + 1)]}
    return length, probes, ladders, sigma


# the budget

def budget(spec, sigma_r):
    """The threshold sigma that keeps every DNL and INL value of the sign-off's samples within its row.

    Each row's limit less its systematic share is left to random errors. A sample holds 14 DNL and 15 INL values, so a
    sign-off judges samples times that many; each must stay inside, and the chance that one does not is at most
    run_failure, which sets the number of sigmas. The ladder's part of a DNL value is a segment's error less the mean
    of all sixteen (variance 15/16 of a segment's), and of an INL value at tap k the sum of k segment errors less k/16
    of all sixteen (variance k (16 - k) / 16 of a segment's, 4 at the middle tap). Comparator offsets are independent,
    so a DNL value holds two and an INL value one."""
    rows, shares = spec["rows"], spec["budget"]
    values = {"dnl": rows["dnl"]["samples"] * (TAPS - 1), "inl": rows["inl"]["samples"] * TAPS}
    found = {"sigma_r": sigma_r}
    for name, ladder_variance, offsets in (("dnl", (SEGMENTS - 1) / SEGMENTS, 2), ("inl", SEGMENTS / 4, 1)):
        left = bound(rows[name]) - shares[f"{name}_systematic_lsb"]
        if left <= 0:
            raise FlashError(f"{spec['source']}: budget.{name}_systematic_lsb: leaves nothing of the {name} row for mismatch")
        sigmas = float(norm.isf(shares["run_failure"] / (2 * values[name])))
        total = left / sigmas
        ladder = math.sqrt(ladder_variance) * sigma_r
        if ladder >= total:
            raise FlashError(f"{spec['source']}: the ladder's mismatch alone ({ladder:.4f} LSB) takes the whole {name} "
                             f"budget of {total:.4f} LSB; lengthen the segments")
        comparator = math.sqrt((total ** 2 - ladder ** 2) / offsets)
        found[name] = {"values": values[name], "sigmas": sigmas, "random_lsb": left, "sigma_lsb": total,
                       "ladder_lsb": ladder, "comparator_lsb": comparator, "comparator_mv": comparator * spec["lsb"] * 1e3}
    found["sigma_mv"] = min(found["dnl"]["comparator_mv"], found["inl"]["comparator_mv"])
    return found


def supply_target(spec, stage_spec, crowbar_ua):
    """The stage's own supply for the search (its tail and one reference) that keeps the flash within the supply row:
    fifteen tails, the shared reference and one inverter at its trip point."""
    iref = stage_spec["stage"]["iref_ua"]
    return (spec["rows"]["supply"]["max"] - crowbar_ua - iref) / TAPS + iref


def stage_corners(spec, trips=None):
    """The stage's corners for the search: each locked corner at the lowest and at the highest tap, with the output
    at the inverter's trip point once it is chosen."""
    corners = []
    for corner in spec["corners"]:
        for k in END_TAPS:
            entry = dict(corner) | {"name": f"{corner['name']}_{k}", "vcm": spec["taps"][k - 1], "block": corner["name"]}
            if trips:
                entry["vout"] = trips[corner["name"]]
            corners.append(entry)
    return corners


def limits_text(spec, corners, targets):
    """The stage's generated limits file for the search."""
    lines = [f"# written by aal size flash-adc from {Path(spec['source']).name} and the rows of "
             f"{Path(spec['limits_path']).name}", "# the flash stage's targets, judged at the lowest and highest tap", ""]
    for corner in corners:
        lines += ["[[corner]]", f"name = \"{corner['name']}\"", f"process = \"{corner['process']}\"",
                  f"vdd = {corner['vdd']:g}", f"temp = {corner['temp']:g}", f"vcm = {corner['vcm']:.6g}"]
        if "vout" in corner:
            lines.append(f"vout = {corner['vout']:.6g}")
        lines.append("")
    for name, figure, key, value, unit, about in targets:
        lines += ["[[spec]]", f"name = \"{name}\"", f"about = \"{about}\"", f"figure = \"{figure}\"",
                  f"{key} = {value:.6g}", f"unit = \"{unit}\"", ""]
    return "\n".join(lines)


def search(spec, tables_folder, corners, targets, folder, out, kit=None):
    """The stage's search against the targets, through a generated limits file, as 'aal size ota5t --spec' runs it."""
    path = Path(folder) / LIMITS
    text = limits_text(spec, corners, targets)
    path.write_text(text)
    stage_spec = sizing.read_spec(spec["stage_path"], limits=path)
    stage_spec["limits_name"] = str(Path(out) / LIMITS)
    for corner in stage_spec["corners"]:
        corner["block"] = next(entry["block"] for entry in corners if entry["name"] == corner["name"])
    kit = kit or sizing.load_kit(stage_spec, tables_folder)
    candidates, chosen = sizing.search(stage_spec, kit)
    return stage_spec, kit, candidates, chosen, text


# the stage's large-signal model at one corner

class Plane:
    """The current of one device over VGS and VDS at one length and temperature, interpolated as Table.value does
    (in the logarithm where the four neighbours carry current) without its checks, for the many reads of a solve."""

    def __init__(self, table, device, temperature):
        values = np.nan_to_num(np.asarray(table.plane("id_w", device.l, temperature), float)) * device.width
        self.values, self.logs = values.tolist(), np.log(np.where(values > 0, values, 1.0)).tolist()
        self.axes = []
        for axis in (np.asarray(table.vgs, float), np.asarray(table.vds, float)):
            step = float(axis[1] - axis[0])
            if not np.allclose(np.diff(axis), step):
                raise sizing.SizingError(f"{table.path}: the large-signal model needs evenly spaced voltage axes")
            self.axes.append((float(axis[0]), step, len(axis)))

    def _at(self, value, axis):
        start, step, count = axis
        place = min(max((value - start) / step, 0.0), count - 1.0)
        index = min(int(place), count - 2)
        return index, place - index

    def __call__(self, vgs, vds):
        row, across = self._at(vgs, self.axes[0])
        column, down = self._at(vds, self.axes[1])
        corners = [(row, column, (1 - across) * (1 - down)), (row, column + 1, (1 - across) * down),
                   (row + 1, column, across * (1 - down)), (row + 1, column + 1, across * down)]
        used = [(i, j, weight) for i, j, weight in corners if weight > 0]
        if all(self.values[i][j] > 0 for i, j, _ in used):
            return math.exp(sum(weight * self.logs[i][j] for i, j, weight in used))
        return sum(weight * self.values[i][j] for i, j, weight in used)


class Stage:
    """Currents of the stage's devices from the tables at one corner, with the tap on inp and the input on inn."""

    def __init__(self, kit, devices, corner, itail):
        pfet = kit.tables[devices["m1"].kind, corner["process"]]
        nfet = kit.tables[devices["m3"].kind, corner["process"]]
        self.planes = {name: Plane(pfet if name in ("m1", "m2") else nfet, devices[name], corner["temp"])
                       for name in ("m1", "m2", "m3", "m4")}
        self.itail, self.vdd = itail, corner["vdd"]

    def pair(self, name, vsg, vsd):
        return self.planes[name](vsg, vsd)

    def load(self, name, vgs, vds):
        return self.planes[name](vgs, vds)

    def currents(self, vtail, vmir, vout, vtap, vin):
        return (self.pair("m1", vtail - vtap, vtail - vmir), self.pair("m2", vtail - vin, vtail - vout),
                self.load("m3", vmir, vmir), self.load("m4", vmir, vout))

    def operating(self, vtap, vin):
        """Tail, mir and out with the input held, from the mirror's voltage at which out carries what m2 gives."""
        def state(vmir):
            first = self.load("m3", vmir, vmir)
            vtail = root(lambda v: self.pair("m1", v - vtap, v - vmir) - first, max(vtap, vmir), self.vdd)
            second = self.itail - first
            vout = root(lambda v: second - self.pair("m2", vtail - vin, vtail - v), 0.0, vtail)
            return vtail, vout, second

        top = root(lambda v: self.load("m3", v, v) - self.itail, 0.0, self.vdd)
        def excess(vmir):
            _, vout, second = state(vmir)
            return self.load("m4", vmir, vout) - second

        vmir = root(excess, 0.0, top)
        vtail, vout, _ = state(vmir)
        return vtail, vmir, vout

    def threshold(self, vtap, trip):
        """The input at which out sits at the inverter's trip point."""
        vmir = root(lambda v: self.load("m3", v, v) + self.load("m4", v, trip) - self.itail, 0.0, self.vdd)
        first = self.load("m3", vmir, vmir)
        vtail = root(lambda v: self.pair("m1", v - vtap, v - vmir) - first, max(vtap, vmir), self.vdd)
        second = self.itail - first
        return root(lambda v: second - self.pair("m2", vtail - v, vtail - trip), vtail - self.vdd, vtail)


def root(function, low, high):
    """The root of a rising function, or the end of the range that it does not reach."""
    if function(low) >= 0:
        return low
    if function(high) <= 0:
        return high
    for _ in range(SOLVE_STEPS):
        middle = (low + high) / 2
        if function(middle) > 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def capacitances(point, stage_spec, fingers):
    """The node capacitance matrix of tail, mir, out and the tap, and the coupling of each to the input."""
    d = point["devices"]
    wiring = {"out": stage_spec["wiring"]["out_ff_per_finger"] * fingers * 1e-15,
              "mir": stage_spec["wiring"]["mir_ff_per_finger"] * fingers * 1e-15}
    gate_source = {name: d[name]["cgg"] - d[name]["cgd"] for name in ("m1", "m2")}
    grounded = np.array([
        d["m5"]["cdd"] + d["m5"]["cj"],
        d["m3"]["cgg"] + d["m3"]["cdd"] + d["m3"]["cj"] + d["m4"]["cgg"] - d["m4"]["cgd"] + d["m1"]["cdd"] - d["m1"]["cgd"]
        + d["m1"]["cj"] + wiring["mir"],
        stage_spec["stage"]["cload_pf"] * 1e-12 + wiring["out"] + d["m2"]["cdd"] - d["m2"]["cgd"] + d["m2"]["cj"]
        + d["m4"]["cdd"] - d["m4"]["cgd"] + d["m4"]["cj"],
        0.0])
    between = {(0, 3): gate_source["m1"], (1, 3): d["m1"]["cgd"], (1, 2): d["m4"]["cgd"]}
    to_input = np.array([gate_source["m2"], 0.0, d["m2"]["cgd"], 0.0])
    matrix = np.diag(grounded + to_input)
    for (i, j), value in between.items():
        matrix[i, i] += value
        matrix[j, j] += value
        matrix[i, j] -= value
        matrix[j, i] -= value
    return matrix, to_input


def decision_time(stage, matrix, to_input, vtap, resistance, start, end, trip):
    """Time from a step of the input from start to end until out crosses the trip point, or inf; the tap hangs on
    the ladder's own resistance at that tap."""
    vtail, vmir, vout = stage.operating(vtap, start)
    state = np.array([vtail, vmir, vout, vtap]) + np.linalg.solve(matrix, to_input * (end - start))
    inverse = np.linalg.inv(matrix)

    def slope(_, y):
        first, second, third, fourth = stage.currents(y[0], y[1], y[2], y[3], end)
        return inverse @ np.array([stage.itail - first - second, first - third, second - fourth, (vtap - y[3]) / resistance])

    def crossed(_, y):
        return y[2] - trip

    crossed.terminal, crossed.direction = True, -1 if end > start else 1
    if (state[2] - trip) * crossed.direction >= 0:
        return 0.0
    found = solve_ivp(slope, (0.0, DECISION_WINDOW_S), state, method="LSODA", events=crossed, rtol=1e-4, atol=1e-7,
                      max_step=2e-9)
    return float(found.t_events[0][0]) if len(found.t_events[0]) else math.inf


# the inverter and the predictions

def output_range(stage, vtap, lsb):
    """The levels of out with the input half an LSB above and below the tap."""
    return stage.operating(vtap, vtap + lsb / 2)[2], stage.operating(vtap, vtap - lsb / 2)[2]


def choose_inverter(spec, stage_spec, kit, devices, probes):
    """The candidate whose trip point lies inside the stage's output range at the lowest tap at every corner, and of
    those the one with the least threshold error at either end tap."""
    judged = []
    for index, length in enumerate(spec["inverter"]["pullup_lengths"]):
        entry = {"pullup_l": length, "inside": True, "error_mv": 0.0, "corners": {}}
        for corner in spec["corners"]:
            trip = probes[corner["name"]]["inverters"][index]["trip_v"]
            lowest = dict(corner) | {"vcm": spec["taps"][0]}
            point = sizing.operating_point(stage_spec, kit, devices, lowest)
            stage = Stage(kit, devices, corner, point["itail"])
            low, high = output_range(stage, spec["taps"][0], spec["lsb"])
            errors = [stage.threshold(spec["taps"][k - 1], trip) - spec["taps"][k - 1] for k in END_TAPS]
            entry["corners"][corner["name"]] = {"trip_v": trip, "range_v": [low, high], "error_mv": [e * 1e3 for e in errors]}
            entry["inside"] &= low < trip < high
            entry["error_mv"] = max(entry["error_mv"], max(abs(e) for e in errors) * 1e3)
        judged.append(entry)
    inside = [entry for entry in judged if entry["inside"]]
    if not inside:
        raise FlashError(f"{spec['source']}: inverter.pullup_lengths: no candidate trips inside the stage's output range "
                         f"at the lowest tap at every corner")
    return min(inside, key=lambda entry: entry["error_mv"]), judged


def predict(spec, stage_spec, kit, chosen, inverter_index, probes, ladders, sigma_r, segment_ohm):
    """Threshold sigma, DNL and INL at three sigma, decision time, supply and reference current at each corner."""
    devices = sizing.device_set(stage_spec, chosen)
    fingers = chosen.fingers
    found = {}
    for corner in spec["corners"]:
        trip = probes[corner["name"]]["inverters"][inverter_index]["trip_v"]
        crowbar = probes[corner["name"]]["inverters"][inverter_index]["crowbar_ua"]
        taps = ladders[corner["name"]]["taps"]
        sigma = max(chosen.figures[f"{corner['name']}_{k}"]["offset_sigma_mv"] for k in END_TAPS)
        middle = dict(corner) | {"vcm": spec["taps"][7], "vout": trip}
        itail = sizing.operating_point(stage_spec, kit, devices, middle)["itail"]
        stage = Stage(kit, devices, corner, itail)
        thresholds = [stage.threshold(tap, trip) for tap in taps]
        dnl = [(high - low) / spec["lsb"] - 1 for low, high in zip(thresholds, thresholds[1:])]
        inl = [(value - spec["vrefn"]) / spec["lsb"] - k for k, value in enumerate(thresholds, 1)]
        sigma_lsb = sigma * 1e-3 / spec["lsb"]
        sigma_dnl = math.sqrt(2 * sigma_lsb ** 2 + (SEGMENTS - 1) / SEGMENTS * sigma_r ** 2)
        sigma_inl = math.sqrt(sigma_lsb ** 2 + SEGMENTS / 4 * sigma_r ** 2)
        decisions = {}
        for k in DECISION_TAPS:
            point = sizing.operating_point(stage_spec, kit, devices, dict(corner) | {"vcm": spec["taps"][k - 1], "vout": trip})
            matrix, to_input = capacitances(point, stage_spec, fingers)
            resistance = segment_ohm[corner["name"]] * k * (SEGMENTS - k) / SEGMENTS
            here = Stage(kit, devices, corner, point["itail"])
            threshold = here.threshold(taps[k - 1], trip)
            decisions[f"{k} rising"] = decision_time(here, matrix, to_input, taps[k - 1], resistance, spec["vrefn"],
                                                     threshold + spec["lsb"] / 2, trip) * 1e9
            decisions[f"{k} falling"] = decision_time(here, matrix, to_input, taps[k - 1], resistance, spec["vrefp"],
                                                      threshold - spec["lsb"] / 2, trip) * 1e9
        found[corner["name"]] = {
            "sigma_mv": sigma, "systematic_mv": [(value - tap) * 1e3 for value, tap in zip(thresholds, taps)],
            "dnl_nominal_lsb": max(dnl, key=abs), "inl_nominal_lsb": max(inl, key=abs),
            "dnl_3sigma_lsb": abs(max(dnl, key=abs)) + 3 * sigma_dnl, "inl_3sigma_lsb": abs(max(inl, key=abs)) + 3 * sigma_inl,
            "decision_ns": max(decisions.values()), "decisions_ns": decisions,
            "idd_ua": TAPS * itail * 1e6 + stage_spec["stage"]["iref_ua"] + crowbar,
            "iref_ua": ladders[corner["name"]]["iref_ua"], "trip_v": trip, "itail_ua": itail * 1e6}
    return found


# views

def stage_devices(stage_sizes):
    """The stage's devices split into those of each comparator and those shared once by the flash."""
    shared = ("mr", "menr", "mpu", "minvp", "minvn")
    devices = stage_sizes["devices"]
    return ({name: device for name, device in devices.items() if name not in shared},
            {name: device for name, device in devices.items() if name in shared})


def fet_line(name, kind, drain, gate, source, bulk, w, l):
    return f"x{name} {drain} {gate} {source} {bulk} {FET[kind]} w={w:g} l={l:g}"


def ladder_lines(length, ladder, bulk):
    """The switch at the vrefn end, then sixteen segments, each its own instance."""
    lines = [fet_line("mlad", "n", "bot", "en", "vrefn", bulk, ladder["switch_w"], ladder["switch_l"])]
    nodes = ["bot"] + [f"tap{k}" for k in range(1, TAPS + 1)] + ["vrefp"]
    lines += [f"xr{k} {nodes[k]} {nodes[k - 1]} {bulk} {RESISTOR} l={length:g}" for k in range(1, SEGMENTS + 1)]
    return lines


def netlist(spec, stage_sizes, design, environment):
    own, shared = stage_devices(stage_sizes)
    comparator = {}
    for name, device in own.items():
        comparator.setdefault(device["label"], []).extend(ota5t.instance_lines(name, device))
    inverter = design["inverter"]
    comparator["inverter, trip point inside the stage's output range"] = [
        fet_line("mip", "p", "d", "out", "vdd", "vdd", spec["inverter"]["pullup_w"], inverter["pullup_l"]),
        fet_line("min", "n", "d", "out", "vss", "vss", spec["inverter"]["pulldown_w"], spec["inverter"]["pulldown_l"])]
    top = {}
    for name, device in shared.items():
        top.setdefault(f"shared {device['label']}", []).extend(ota5t.instance_lines(name, device))
    top["ladder, opened at vrefn while disabled"] = ladder_lines(design["ladder"]["segment_l"], spec["ladder"], "vss")
    top["comparators, tap k on inp"] = [f"xc{k} vdd vss tap{k} vin ibias en_b d{k} {COMPARATOR}" for k in range(1, TAPS + 1)]
    return environment.get_template("flash_adc.spice.j2").render(
        source=Path(spec["source"]).name, comparator=comparator, top=top, ports=" ".join(PORTS),
        comparator_ports="vdd vss inp inn ibias en_b d", cell=CELL, comparator_cell=COMPARATOR)


def finite(value):
    """A record with every number that is not finite (a decision never made) written as null."""
    if isinstance(value, dict):
        return {key: finite(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [finite(item) for item in value]
    return None if isinstance(value, float) and not math.isfinite(value) else value


def write_views(spec, stage_sizes, design, record, limits, folder):
    environment = jinja2.Environment(loader=jinja2.PackageLoader("aal", "templates"), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    settings = {"ports": " ".join(PORTS), "vrefp": f"{spec['vrefp']:g}", "vrefn": f"{spec['vrefn']:g}",
                "iref": f"{stage_sizes['stage']['iref_ua']:g}u", "outputs": OUTPUTS,
                "ramp": {key: f"{value:g}" for key, value in RAMP.items()},
                "step": {"delay": f"{STEP['delay_ns']:g}", "edge": f"{STEP['delay_ns'] + STEP['edge_ns']:g}",
                         "stop": f"{STEP['delay_ns'] + STEP['after_ns']:g}", "max": f"{STEP['max_ns']:g}"},
                "lsb": f"{spec['lsb']:.6g}", "decisions": DECISION_TAPS, "inputs": SUPPLY_INPUTS}
    benches = {name: environment.get_template(f"flash_{name}.sp.j2").render(**settings) for name in BENCHES}
    pins = "# name direction side\n" + "".join(f"{name} {direction} {side}\n" for name, direction, side in PINS)
    files = {f"{CELL}.spice": netlist(spec, stage_sizes, design, environment), f"{CELL}.pins": pins,
             "sizing.json": json.dumps(finite(record), indent=1) + "\n", LIMITS: limits}
    files |= {f"benches/{name}.sp": text for name, text in benches.items()}
    return ota5t.write_files(files, folder)


def size(spec_path, tables_folder, out):
    spec = read_spec(spec_path)
    # the stage's file is checked whole before any run, against the flash's own corners
    stage_check = sizing.read_spec(spec["stage_path"], limits=spec["limits_path"])
    with tempfile.TemporaryDirectory(prefix="flash-") as runs:
        length, probes, ladders, sigma_r = measure_passives(spec, runs)
        found = budget(spec, sigma_r)
        crowbar = max(inverter["crowbar_ua"] for probe in probes.values() for inverter in probe["inverters"])
        sigma_row = ("sigma", "offset.sigma_mv", "max", found["sigma_mv"], "mV",
                     f"threshold sigma that keeps the dnl and inl rows with {found['dnl']['sigmas']:.2f} and "
                     f"{found['inl']['sigmas']:.2f} sigmas of the ladder and the offsets")
        supply_row = ("supply", "supply.idd_ua", "max", supply_target(spec, stage_check, crowbar), "uA",
                      "one tail and the shared reference, so that fifteen tails, the reference and one inverter at its "
                      "trip point stay within the supply row")
        first_spec, kit, _, first, _ = search(spec, tables_folder, stage_corners(spec), [sigma_row, supply_row], runs, out)
        inverter, judged = choose_inverter(spec, first_spec, kit, sizing.device_set(first_spec, first), probes)
        index = spec["inverter"]["pullup_lengths"].index(inverter["pullup_l"])
        trips = {name: probe["inverters"][index]["trip_v"] for name, probe in probes.items()}

        # the gain at the trip point keeps the threshold error, (trip - balanced output) / gain, within the inl row's
        # systematic share
        distance = 0.0
        for corner in first_spec["corners"]:
            point = sizing.operating_point(first_spec, kit, sizing.device_set(first_spec, first), corner)
            distance = max(distance, abs(trips[corner["block"]] - point["nodes"]["mir"]))
        allowed = spec["budget"]["inl_systematic_lsb"] * spec["lsb"]
        gain_db = 20 * math.log10(distance / allowed)
        gain_row = ("gain", "ac.gain_db", "min", gain_db, "dB",
                    f"gain at the trip point that turns {distance * 1e3:.0f} mV between the trip point and the balanced "
                    f"output into at most {allowed * 1e3:.3f} mV of threshold error")
        crowbar = max(probe["inverters"][index]["crowbar_ua"] for probe in probes.values())
        supply_row = supply_row[:3] + (supply_target(spec, stage_check, crowbar),) + supply_row[4:]
        stage_spec, kit, candidates, chosen, limits = search(spec, tables_folder, stage_corners(spec, trips),
                                                             [sigma_row, gain_row, supply_row], runs, out, kit)
    segment_ohm = {name: ladder["segment_ohm"] for name, ladder in ladders.items()}
    predicted = predict(spec, stage_spec, kit, chosen, index, probes, ladders, sigma_r, segment_ohm)
    stage_sizes = sizing.stage_sizes(stage_spec, chosen)
    design = {"inverter": {"pullup_w": spec["inverter"]["pullup_w"], "pullup_l": inverter["pullup_l"],
                           "pulldown_w": spec["inverter"]["pulldown_w"], "pulldown_l": spec["inverter"]["pulldown_l"]},
              "ladder": {"segment_l": length, "segment_ohm": segment_ohm, "sigma_r": sigma_r,
                         "switch_ohm": {name: probe["switch_ohm"] for name, probe in probes.items()},
                         "switch_w": spec["ladder"]["switch_w"], "switch_l": spec["ladder"]["switch_l"]}}
    targets = {"sigma_mv": found["sigma_mv"], "gain_db": gain_db, "supply_ua": supply_row[3], "budget": found,
               "trip_distance_mv": distance * 1e3}
    print(sizing.report(stage_spec, kit, candidates, chosen))
    print()
    print(report(spec, design, targets, judged, inverter, predicted))
    record = {"generator": "aal size flash-adc", "spec": spec["source"], "cell": CELL, "ports": list(PORTS),
              "stage": ota5t.sizing_record(stage_sizes),
              "stage_prediction": sizing.prediction_record(stage_spec, kit, candidates, chosen),
              "design": design, "targets": targets, "inverters": judged, "corners": predicted}
    return write_views(spec, stage_sizes, design, record, limits, out)


def report(spec, design, targets, judged, inverter, predicted):
    found = targets["budget"]
    ladder = design["ladder"]
    lines = [f"flash_adc sized from {spec['source']}",
             f"ladder: {SEGMENTS} segments of {RESISTOR} l = {ladder['segment_l']:g} um ("
             + ", ".join(f"{value / 1e3:.2f} kohm at {name}" for name, value in ladder["segment_ohm"].items())
             + f"), switch {spec['ladder']['switch_w']:g}/{spec['ladder']['switch_l']:g} um at vrefn; "
             f"segment mismatch sigma {100 * ladder['sigma_r']:.2f} % ({spec['ladder']['mismatch_segments']} segments at tt_mm)",
             "", "threshold budget (LSB unless marked)",
             "  row   values judged  sigmas  random share  sigma allowed  ladder part  comparator part"]
    for name in ("dnl", "inl"):
        entry = found[name]
        lines.append(f"  {name:5} {entry['values']:13d}  {entry['sigmas']:6.2f}  {entry['random_lsb']:12.3f}  "
                     f"{entry['sigma_lsb']:13.4f}  {entry['ladder_lsb']:11.4f}  {entry['comparator_lsb']:8.4f} "
                     f"({entry['comparator_mv']:.3f} mV)")
    lines += [f"stage targets: threshold sigma <= {targets['sigma_mv']:.3f} mV, gain at the trip point >= "
              f"{targets['gain_db']:.1f} dB ({targets['trip_distance_mv']:.0f} mV from the balanced output), supply of one "
              f"stage with the reference <= {targets['supply_ua']:.2f} uA", "",
              "inverter candidates at the lowest tap: trip point, output range with half an LSB each way, and the "
              "largest threshold error at the end taps"]
    for entry in judged:
        mark = "*" if entry is inverter else " "
        cells = "  ".join(f"{name} {values['trip_v']:.3f} in {values['range_v'][0]:.3f} to {values['range_v'][1]:.3f} V"
                          for name, values in entry["corners"].items())
        lines.append(f"{mark} pull-up l {entry['pullup_l']:g} um: {cells}; error {entry['error_mv']:.2f} mV"
                     + ("" if entry["inside"] else " (outside)"))
    lines += ["", "predicted at each corner", "  figure                       " + "  ".join(f"{name:>9}" for name in predicted)]
    shown = [("threshold sigma (mV)", "sigma_mv", 3), ("DNL at 3 sigma (LSB)", "dnl_3sigma_lsb", 3),
             ("INL at 3 sigma (LSB)", "inl_3sigma_lsb", 3), ("nominal DNL (LSB)", "dnl_nominal_lsb", 3),
             ("nominal INL (LSB)", "inl_nominal_lsb", 3), ("decision time (ns)", "decision_ns", 1),
             ("supply current (uA)", "idd_ua", 2), ("reference current (uA)", "iref_ua", 3),
             ("inverter trip point (V)", "trip_v", 3)]
    for label, key, digits in shown:
        lines.append(f"  {label:29}" + "  ".join(f"{values[key]:9.{digits}f}" for values in predicted.values()))
    return "\n".join(lines)
