"""The trimmed comparator: the ota5t stage, a sign-magnitude current trim of its offset and an inverter."""

import json
import math
import os
import re
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import jinja2

from . import ngspice, ota5t, sizing, tables, trim_figures

CELL = "trimmed_comparator"
STAGE_CELL = "ota5tm"
PORTS = ("vdd", "vss", "inp", "inn", "ibias", "en", "t0", "t1", "t2", "t3", "t4", "ts", "trip")
PINS = (
    ("vdd", "inout", "top"), ("vss", "inout", "bottom"), ("inp", "input", "left"), ("inn", "input", "left"),
    ("ibias", "input", "left"), ("en", "input", "left"), ("t0", "input", "left"), ("t1", "input", "left"),
    ("t2", "input", "left"), ("t3", "input", "left"), ("t4", "input", "left"), ("ts", "input", "left"),
    ("trip", "output", "right"),
)
BENCHES = ("calibration", "codes", "drift", "supply", "powerdown")
# benches that no row judges, run by tools/trimmed_study.py and not by the sign-off
STUDIES = ("cost",)
# codes on both sides of each carry that the step rows judge
CARRIES = trim_figures.CARRIES
SUPPLY_OFFSET_MV = 10.0
DRIFT_TEMPS = trim_figures.DRIFT_TEMPS
BIT_INVERTER = {"p": (0.84, 0.15), "n": (0.42, 0.15)}
FET = {"p": "sky130_fd_pr__pfet_01v8", "n": "sky130_fd_pr__nfet_01v8"}
UNIT_KIND = "pfet_01v8"
GRID_UM = 0.01
UNIT_TOLERANCE = 0.05
STEP_TOLERANCE = 0.10

SCHEMA = {
    "limits": str,
    "stage": str,
    "vinn": float,
    "trim": {"bits": int, "step_mv": float, "unit_l": float, "unit_stack": int, "switch_l": float,
             "steer_w": float, "steer_l": float, "tsum_v": float},
    "inverter": {"pullup_w": float, "pullup_l": float, "pulldown_w": float, "pulldown_l": float},
}


class TrimError(ValueError):
    """A specification that can't size the trim; the message names the file and the key."""


def read_spec(path):
    path = Path(path)
    spec = sizing.check_table(path, "", sizing.read_toml(path, TrimError), SCHEMA)
    trim = spec["trim"]
    if trim["bits"] != 5:
        raise TrimError(f"{path}: trim.bits: the block has the pins t0 to t4, so 5 bits, not {trim['bits']}")
    for key in ("unit_l", "switch_l", "steer_w", "steer_l"):
        least = ota5t.MINIMUM["l" if key.endswith("_l") else "w"]
        if trim[key] < least - 1e-9:
            raise TrimError(f"{path}: trim.{key}: {trim[key]:g} um is below the kit's least {least:g} um")
    spec["limits_path"] = (path.parent / spec["limits"]).resolve()
    spec["stage_path"] = path.parent / spec["stage"]
    spec["source"] = str(path)
    spec["corners"], spec["rows"] = sizing.read_limits(spec["limits_path"], path)
    if "tt" not in [corner["name"] for corner in spec["corners"]]:
        raise TrimError(f"{spec['limits_path']}: the unit is sized at tt, which is no corner here")
    return spec


# the trim's unit current from the tables

def stack_current(table, unit, stack, temperature, vsg, vsd):
    """Current of a stack of equal pmos devices in series with one gate, every bulk on vdd (body effect left out)."""
    top = float(table.vds[-1])

    def drop(wanted):
        total = 0.0
        for _ in range(stack):
            here = vsg - total
            if here <= 0 or sizing.current(table, unit, temperature, here, top) < wanted:
                return math.inf
            low, high = float(table.vds[1]), top
            if sizing.current(table, unit, temperature, here, low) >= wanted:
                total += low
                continue
            for _ in range(60):
                middle = (low + high) / 2
                if sizing.current(table, unit, temperature, here, middle) > wanted:
                    high = middle
                else:
                    low = middle
            total += (low + high) / 2
        return total

    low, high = 1e-13, sizing.current(table, unit, temperature, vsg, vsd)
    for _ in range(80):
        middle = math.sqrt(low * high)
        if drop(middle) > vsd:
            high = middle
        else:
            low = middle
    return math.sqrt(low * high)


def table_stack(table, spec):
    """The unit's stack as the tables see it: at the longest characterised length that divides the unit's length,
    with as many more devices in series, since a stack of equal devices with one gate carries about what one device
    of their summed length carries."""
    trim = spec["trim"]
    for length in sorted(table.lengths, reverse=True):
        ratio = trim["unit_l"] / length
        if abs(ratio - round(ratio)) < 1e-6:
            return float(length), trim["unit_stack"] * round(ratio)
    raise TrimError(f"{spec['source']}: trim.unit_l: {trim['unit_l']:g} um is no whole multiple of a characterised length "
                    f"({', '.join(f'{length:g}' for length in sorted(table.lengths))} um)")


def unit_vsg(point, corner):
    """The units' VSG: their sources sit on vdd and their gates on the stage's ibias node."""
    return corner["vdd"] - point["nodes"]["ibias"]


def unit_deck(stage_spec, trim, corner, widths):
    """Trim units, switches on, mirrored from the stage's reference diode and its enable switch, drains on tsum_v."""
    tail, switch = stage_spec["unit"]["tail"], stage_spec["unit"]["switch"]
    lines = [f"* trim units at {corner['name']}", f".lib {ngspice.kit_library()} {corner['process']}", f".temp {corner['temp']:g}",
             f"vdd vdd 0 {corner['vdd']:g}", f"iref ibias 0 {stage_spec['stage']['iref_ua']:g}u",
             f"xmenr sr 0 vdd vdd {FET['p']} w={switch['w']:g} l={switch['l']:g}",
             f"xmr ibias ibias sr vdd {FET['p']} w={tail['w']:g} l={tail['l']:g}"]
    for position, width in enumerate(widths):
        nodes = ["vdd"] + [f"u{position}_{index}" for index in range(trim["unit_stack"])]
        lines += [f"xmu{position}_{index} {nodes[index + 1]} ibias {nodes[index]} vdd {FET['p']} w={width:g} l={trim['unit_l']:g}"
                  for index in range(trim["unit_stack"])]
        lines.append(f"xmsw{position} d{position} 0 {nodes[-1]} vdd {FET['p']} w={width:g} l={trim['switch_l']:g}")
        lines.append(f"vd{position} d{position} 0 {trim['tsum_v']:g}")
    lines += [".control", "op"] + [f"print i(vd{position})" for position in range(len(widths))] + [".endc", ".end", ""]
    return "\n".join(lines)


def measure_units(stage_spec, trim, corner, widths, folder):
    """The units' currents from one ngspice run: the tables hold 5 um fingers, and a narrow pfet carries up to three
    times their current per um, so the units are measured on the kit's models."""
    output = ngspice.run(unit_deck(stage_spec, trim, corner, widths), Path(folder) / f"units_{corner['name']}", "units.sp")
    found = dict(re.findall(r"^i\(vd(\d+)\)\s*=\s*(\S+)", output, re.M))
    currents = []
    for position in range(len(widths)):
        try:
            value = float(found[str(position)])
        except (KeyError, ValueError):
            raise TrimError(f"trim units at {corner['name']}: the run printed no current of unit {position}") from None
        if not 0 < value < 1e-5:
            raise TrimError(f"trim units at {corner['name']}: {value:g} A is no current of a trim unit")
        currents.append(value)
    return currents


def pick_width(spec, widths, currents, wanted):
    """The width whose measured unit current lies closest to the wanted one, refused beyond UNIT_TOLERANCE."""
    trim = spec["trim"]
    if currents[0] > wanted * (1 + UNIT_TOLERANCE):
        raise TrimError(f"{spec['source']}: trim.unit_stack: a stack of {trim['unit_stack']} devices of "
                        f"{widths[0]:g}/{trim['unit_l']:g} um carries {currents[0] * 1e9:.1f} nA, more than the "
                        f"{wanted * 1e9:.1f} nA wanted; use a longer stack")
    width, carried = min(zip(widths, currents), key=lambda pair: abs(pair[1] - wanted))
    if carried < wanted * (1 - UNIT_TOLERANCE):
        raise TrimError(f"{spec['source']}: trim.unit_stack: a stack of {trim['unit_stack']} devices of "
                        f"{widths[-1]:g}/{trim['unit_l']:g} um, the widest that the tables allow, carries "
                        f"{currents[-1] * 1e9:.1f} nA, less than the {wanted * 1e9:.1f} nA wanted; use a shorter stack")
    return width


def size_trim(spec, stage_spec, kit, stage_devices, folder):
    """Unit width for the wanted step at tt from the stage's predicted gm1, then step, range and supply at every corner."""
    trim = spec["trim"]
    points = {corner["name"]: sizing.operating_point(stage_spec, kit, stage_devices, corner) for corner in spec["corners"]}
    tt = next(corner for corner in spec["corners"] if corner["name"] == "tt")
    gm1 = points["tt"]["devices"]["m1"]["gm"]
    wanted = trim["step_mv"] * 1e-3 * gm1
    table = kit.tables[UNIT_KIND, tt["process"]]
    length, stack = table_stack(table, spec)
    per_um = stack_current(table, sizing.Device(UNIT_KIND, 1.0, length), stack, tt["temp"], unit_vsg(points["tt"], tt),
                           tt["vdd"] - trim["tsum_v"])
    from_tables = wanted / per_um

    # the tables' width bounds the search from above, because a narrower pfet carries more per um
    top = max(ota5t.MINIMUM["w"], round(math.ceil(from_tables / GRID_UM) * GRID_UM, 3))
    widths = [round(ota5t.MINIMUM["w"] + GRID_UM * step, 3)
              for step in range(int(round((top - ota5t.MINIMUM["w"]) / GRID_UM)) + 1)]
    width = pick_width(spec, widths, measure_units(stage_spec, trim, tt, widths, folder), wanted)
    full = 2 ** trim["bits"] - 1

    def at(corner):
        return measure_units(stage_spec, trim, corner, [width], folder)[0]

    with ThreadPoolExecutor(max(1, min(2, len(os.sched_getaffinity(0))))) as pool:
        currents = list(pool.map(at, spec["corners"]))
    corners = {}
    for corner, here in zip(spec["corners"], currents):
        point = points[corner["name"]]
        step = here / point["devices"]["m1"]["gm"] * 1e3
        corners[corner["name"]] = {"unit_na": here * 1e9, "gm1_us": point["devices"]["m1"]["gm"] * 1e6, "step_mv": step,
                                   "range_mv": full * step,
                                   "supply_ua": (point["itail"] + point["iref"] + full * here) * 1e6}
    design = {"unit_w_um": width, "unit_l_um": trim["unit_l"], "unit_stack": trim["unit_stack"], "switch_w": width,
              "unit_na": wanted * 1e9, "gm1_us": gm1 * 1e6, "table_w_um": round(from_tables, 4)}
    return design, corners


def check_step(predicted, simulated, tolerance=STEP_TOLERANCE):
    """The simulated mean step against the predicted one, as a fraction; a trim steered the wrong way steps backwards."""
    for name, value in (("predicted", predicted), ("simulated", simulated)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TrimError(f"{name} step {value!r} is not a number")
    if predicted <= 0:
        raise TrimError(f"predicted step {predicted:g} mV is not positive")
    error = simulated / predicted - 1
    if abs(error) > tolerance:
        raise TrimError(f"simulated mean step {simulated:.4f} mV against {predicted:.4f} mV predicted, "
                        f"{100 * error:+.1f} % (at most {100 * tolerance:g} %)")
    return error


# views

def fet_line(name, kind, drain, gate, source, bulk, w, l):
    return f"x{name} {drain} {gate} {source} {bulk} {FET[kind]} w={w:g} l={l:g}"


def trim_groups(spec, design):
    """The block's own transistors by group; every unit is its own instances, never an m= on a subcircuit."""
    trim, inverter = spec["trim"], spec["inverter"]
    groups = {"stage, with mir as a port": ["xstage vdd vss inp inn out ibias en mir ota5tm"]}
    bits = []
    for bit in range(trim["bits"]):
        for unit in range(2 ** bit):
            name = f"{bit}_{unit}"
            # the switch sits between the stack and tsum, so that an off unit's stack rests at vdd through its own
            # conducting devices instead of floating between two off devices; each operating point then takes half the time
            nodes = ["vdd"] + [f"u{name}_{index}" for index in range(trim["unit_stack"])]
            bits += [fet_line(f"mu{name}_{index}", "p", nodes[index + 1], "ibias", nodes[index], "vdd",
                              design["unit_w_um"], design["unit_l_um"]) for index in range(trim["unit_stack"])]
            bits.append(fet_line(f"msw{name}", "p", "tsum", f"t{bit}_b", nodes[-1], "vdd", design["switch_w"], trim["switch_l"]))
    groups["current units, a switch on the tsum side of each"] = bits
    groups["sign: low steers into mir, high into out"] = [
        fet_line("mstm", "p", "mir", "ts", "tsum", "vdd", trim["steer_w"], trim["steer_l"]),
        fet_line("msto", "p", "out", "ts_b", "tsum", "vdd", trim["steer_w"], trim["steer_l"])]
    inverters = []
    for name in [f"t{bit}" for bit in range(trim["bits"])] + ["ts"]:
        inverters += [fet_line(f"mi{name}p", "p", f"{name}_b", name, "vdd", "vdd", *BIT_INVERTER["p"]),
                      fet_line(f"mi{name}n", "n", f"{name}_b", name, "vss", "vss", *BIT_INVERTER["n"])]
    groups["bit inverters"] = inverters
    groups["output inverter, weak long pull-up"] = [
        fet_line("mtp", "p", "trip", "out", "vdd", "vdd", inverter["pullup_w"], inverter["pullup_l"]),
        fet_line("mtn", "n", "trip", "out", "vss", "vss", inverter["pulldown_w"], inverter["pulldown_l"])]
    return groups


def stage_with_mir(stage_sizes, environment):
    """The stage's netlist as aal size ota5t writes it, renamed and with mir brought out as an eighth port."""
    text = ota5t.netlist(stage_sizes, environment)
    header, end = f".subckt {ota5t.CELL} {' '.join(ota5t.PORTS)}", f".ends {ota5t.CELL}"
    if text.count(header) != 1 or text.count(end) != 1:
        raise sizing.SizingError("the stage's netlist has no single subcircuit header to bring mir out of")
    return text.replace(header, f".subckt {STAGE_CELL} {' '.join(ota5t.PORTS)} mir").replace(end, f".ends {STAGE_CELL}")


def code_params(code):
    """Sign and magnitude bits of a signed code, as the benches' parameters; positive steers into mir."""
    magnitude = abs(code)
    if magnitude > 31:
        raise TrimError(f"code {code} is outside -31 to +31")
    return {"ts": int(code < 0)} | {f"b{bit}": (magnitude >> bit) & 1 for bit in range(5)}


code_name = trim_figures.code_name


def write_views(spec, stage_sizes, design, record, folder):
    environment = jinja2.Environment(loader=jinja2.PackageLoader("aal", "templates"), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    netlist = environment.get_template("trimmed_comparator.spice.j2").render(
        source=Path(spec["source"]).name, stage=stage_with_mir(stage_sizes, environment), groups=trim_groups(spec, design),
        ports=" ".join(PORTS))
    carried = sorted({code for pair in CARRIES for code in pair})
    settings = {"vinn": f"{spec['vinn']:g}", "ports": " ".join(PORTS),
                "carries": [{"name": code_name(code), "params": code_params(code)} for code in carried],
                "codes": [{"name": code_name(code), "params": code_params(code)} for code in range(-31, 32)],
                "full": [{"name": code_name(code), "params": code_params(code)} for code in (-31, 31)],
                "cost": [{"name": code_name(code), "params": code_params(code)} for code in trim_figures.COST_CODES],
                "cload": f"{stage_sizes['stage']['cload_pf']:g}",
                "offset": f"{SUPPLY_OFFSET_MV * 1e-3:g}", "temps": DRIFT_TEMPS, "bits": list(range(4, -1, -1))}
    benches = {name: environment.get_template(f"trimmed_{name}.sp.j2").render(**settings) for name in BENCHES + STUDIES}
    pins = "# name direction side\n" + "".join(f"{name} {direction} {side}\n" for name, direction, side in PINS)
    files = {f"{CELL}.spice": netlist, f"{CELL}.pins": pins, "sizing.json": json.dumps(record, indent=1) + "\n"}
    files |= {f"benches/{name}.sp": text for name, text in benches.items()}
    return ota5t.write_files(files, folder)


def size(spec_path, tables_folder, out):
    spec = read_spec(spec_path)
    stage_spec = sizing.read_spec(spec["stage_path"])
    kit = sizing.load_kit(stage_spec, tables_folder)
    candidates, chosen = sizing.search(stage_spec, kit)
    stage_sizes = sizing.stage_sizes(stage_spec, chosen)
    stage_devices = sizing.device_set(stage_spec, chosen)
    try:
        with tempfile.TemporaryDirectory(prefix="trimmed-units-") as runs:
            design, corners = size_trim(spec, stage_spec, kit, stage_devices, runs)
    except (ngspice.NgspiceError, tables.TableError) as error:
        raise sizing.SizingError(str(error)) from None
    print(report(spec, stage_spec, chosen, design, corners))
    record = {"generator": "aal size trimmed-comparator", "spec": spec["source"], "cell": CELL, "ports": list(PORTS),
              "stage": ota5t.sizing_record(stage_sizes), "stage_prediction": sizing.prediction_record(stage_spec, kit, candidates, chosen),
              "trim": design | {key: spec["trim"][key] for key in ("switch_l", "steer_w", "steer_l", "tsum_v")},
              "inverter": spec["inverter"], "corners": corners}
    return write_views(spec, stage_sizes, design, record, out)


def report(spec, stage_spec, chosen, design, corners):
    lines = [f"trimmed_comparator sized from {spec['source']}",
             f"stage: {chosen.fingers} pair fingers of {chosen.pair_w:g}/{chosen.pair_l:g} um a side, load "
             f"{chosen.load_fingers} x {chosen.load_w:g}/{chosen.load_l:g} um, from {stage_spec['source']}",
             f"trim unit: {design['unit_stack']} pfet {design['unit_w_um']:g}/{design['unit_l_um']:g} um in series on ibias, "
             f"{design['unit_na']:.1f} nA for {spec['trim']['step_mv']:g} mV at tt with gm1 {design['gm1_us']:.1f} uS",
             f"unit width {design['table_w_um']:.3f} um from the tables, {design['unit_w_um']:g} um on the kit's models", "",
             "predicted at each corner",
             "  corner     unit (nA)  gm1 (uS)  step (mV)  range (mV)  supply at full code (uA)"]
    for name, values in corners.items():
        lines.append(f"  {name:9}  {values['unit_na']:9.1f}  {values['gm1_us']:8.1f}  {values['step_mv']:9.4f}  "
                     f"{values['range_mv']:10.3f}  {values['supply_ua']:24.2f}")
    return "\n".join(lines)
