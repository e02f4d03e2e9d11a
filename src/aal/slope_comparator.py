"""The slope comparator: the ota5t stage, a ramp buffer, a regulated ramp reference, the ramp capacitor and an inverter."""

import json
import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import jinja2

from . import ngspice, ota5t, sizing, tables
from .specfile import read_toml

CELL = "slope_comparator"
PORTS = ("vdd", "vss", "vin", "vref", "ibias", "en", "rst", "trip")
PINS = (
    ("vdd", "inout", "top"), ("vss", "inout", "bottom"), ("vin", "input", "left"), ("vref", "input", "left"),
    ("ibias", "input", "left"), ("en", "input", "left"), ("rst", "input", "left"), ("trip", "output", "right"),
)
BENCHES = ("conversion", "supply", "powerdown", "tripped", "offset")
CODES = (1, 3, 128, 253)
# after the trip at code 1, the supply is averaged over this window, in us from the fall of trip
TRIPPED_WINDOW_US = (0.25, 1.25)
OFFSET_CODE = 128
VDD = 1.8
MIM_UM = 0.01
SQUARE_UM = 100.0

# the small five-transistor amplifiers: the ramp buffer in unity feedback and the reference regulator
AMPLIFIERS = {
    "rampbuf": {"pair_fingers": 10, "pair_w": 5.0, "pair_l": 1.0, "load_w": 1.0, "load_l": 2.0, "tail_units": 2},
    "regota": {"pair_fingers": 4, "pair_w": 5.0, "pair_l": 1.0, "load_w": 1.0, "load_l": 2.0, "tail_units": 1},
}
TAIL_UNIT = {"w": 2.0, "l": 2.0}
SWITCH_UNIT = {"w": 1.0, "l": 0.15}
SMALL = {"w": 0.42, "l": 0.15}
# the stage's high output stops near its tail voltage (about 1.2 V at ss 125 C), so a weak long pull-up keeps the
# inverter's trip point below it and the inverter off after the trip
INVERTER_PULLUP = {"w": 0.42, "l": 1.0}
PASS = {"w": 4.0, "l": 1.0}
RESISTOR_SEGMENTS = 6
# the regulator's output drives the pass device's gate and its source follows into a megohm, so the two poles lie
# within a decade near 30 MHz and the loop rang at about 40 MHz; a MIM on rgate makes that pole dominant
COMPENSATION_SIDE_UM = 16.0
RAMP_CHECK_A = 1e-9


class SlopeError(ValueError):
    """A specification or a run that can't size the converter; the message names the file and the key."""


SCHEMA = {
    "limits": str,
    "configuration": str,
    "stage": str,
    "wiring": str,
    "converter": {"clock_mhz": float, "codes": int, "full_scale_mv": float, "vref": float, "span_counts": float,
                  "pedestal_mv": float, "reset_us": float, "stop_ratio": float},
    "ramp": {"cap_side_um": float, "cap_units": int, "mirror_ratio": int, "resistor_w": float},
}
LEAST_RESET_US = 2.0
WIRING = {"wiring": {"ramp_ff": float, "run": str}}


def read_spec(path):
    path = Path(path)
    spec = sizing.check_table(path, "", read_toml(path, SlopeError), SCHEMA)
    if spec["ramp"]["resistor_w"] != 0.35:
        raise SlopeError(f"{path}: ramp.resistor_w: the kit's res_xhigh_po subcircuit used here is 0.35 um wide, not {spec['ramp']['resistor_w']:g}")
    converter = spec["converter"]
    if converter["reset_us"] < LEAST_RESET_US:
        raise SlopeError(f"{path}: converter.reset_us: the converter holds reset at least {LEAST_RESET_US:g} us after en rises, "
                         f"not {converter['reset_us']:g}")
    if converter["stop_ratio"] <= 1:
        raise SlopeError(f"{path}: converter.stop_ratio: must be more than 1, or the bench ends a run before its predicted trip, "
                         f"not {converter['stop_ratio']:g}")
    spec["limits_path"] = (path.parent / spec["limits"]).resolve()
    spec["configuration_path"] = (path.parent / spec["configuration"]).resolve()
    spec["stage_path"] = path.parent / spec["stage"]
    spec["source"] = str(path)
    wiring_path = path.parent / spec["wiring"]
    if not wiring_path.is_file():
        raise SlopeError(f"{path}: wiring: no such file {wiring_path}")
    spec["wiring"] = sizing.check_table(wiring_path, "", read_toml(wiring_path, SlopeError), WIRING)["wiring"]
    for key in ("limits", "configuration"):
        if not spec[f"{key}_path"].is_file():
            raise SlopeError(f"{path}: {key}: no such file {spec[f'{key}_path']}")
    spec["corners"], spec["rows"] = sizing.read_limits(spec["limits_path"], path)

    # corners that the sign-off configuration adds to the locked ones
    where = spec["configuration_path"]
    added = read_toml(where, SlopeError).get("corner", [])
    if not isinstance(added, list):
        raise SlopeError(f"{where}: corner: must be a list of [[corner]] tables")
    names = {corner["name"] for corner in spec["corners"]}
    for index, corner in enumerate(added):
        if not isinstance(corner, dict):
            raise SlopeError(f"{where}: corner[{index}]: must be a table")
        for key, kind in (("name", str), ("process", str), ("vdd", (int, float)), ("temp", (int, float))):
            if not isinstance(corner.get(key), kind) or isinstance(corner.get(key), bool):
                raise SlopeError(f"{where}: corner[{index}].{key}: missing or of the wrong type")
        if corner["name"] in names:
            raise SlopeError(f"{where}: corner[{index}].name: {corner['name']} is already a corner")
        names.add(corner["name"])
        spec["corners"].append({"name": corner["name"], "process": corner["process"], "vdd": float(corner["vdd"]),
                                "temp": float(corner["temp"])} | {key: corner[key] for key in ("res", "cap") if key in corner})
    return spec


# the kit's passives at each corner

def rc_section(corner):
    res, cap = corner.get("res", "typical"), corner.get("cap", "typical")
    if (res, cap) == ("typical", "typical"):
        return "tt"
    if res != cap or res not in ("low", "high"):
        raise SlopeError(f"corner {corner['name']}: res {res} and cap {cap} are not a section of the kit's library")
    return {"low": "ll", "high": "hh"}[res]


def passives(corner, cap_side, folder):
    """Ohms per square of res_xhigh_po (0.35 um wide) and farads of one MIM unit, from one ngspice run at the corner."""
    deck = "\n".join([
        f"* passives at {corner['name']}",
        f".lib {ngspice.kit_library()} {rc_section(corner)}",
        f".temp {corner['temp']:g}",
        f"xr a 0 0 sky130_fd_pr__res_xhigh_po_0p35 l={SQUARE_UM * 0.35:g}",
        "va a 0 dc 1",
        f"xc c 0 sky130_fd_pr__cap_mim_m3_1 w={cap_side:g} l={cap_side:g}",
        "vc c 0 dc 0 ac 1",
        ".control", "op", "let r_square = -1/i(va)/" + f"{SQUARE_UM:g}", "print r_square",
        "ac lin 1 1e6 1e6", "let c_unit = imag(-i(vc))/(2*pi*1e6)", "print c_unit", ".endc", ".end", ""])
    output = ngspice.run(deck, Path(folder) / f"passives_{corner['name']}", "passives.sp")
    found = dict(re.findall(r"^(r_square|c_unit)\s*=\s*(\S+)", output, re.M))
    try:
        return float(found["r_square"]), float(found["c_unit"])
    except (KeyError, ValueError):
        raise SlopeError(f"passives at {corner['name']}: the run printed no r_square or c_unit") from None


def ramp_devices_deck(corner, vramp, drive="ac"):
    """The transistors that load the ramp (the buffer in unity feedback, the ramp unit's drain and the reset switch's),
    with the ramp held at vramp and driven either by a small ac voltage or, for the check, by a current step."""
    ramp = (f"vr r 0 dc {vramp:g} ac 1" if drive == "ac"
            else f"ir 0 r dc 0 pwl(0 0 1n {RAMP_CHECK_A:g})\n.ic v(r)={vramp:g}")
    return "\n".join([
        f"* devices on the ramp at {corner['name']}",
        f".lib {ngspice.kit_library()} {rc_section(corner)}",
        f".temp {corner['temp']:g}",
        ".subckt rampbuf vdd vss inp inn out ibias en_b", *amplifier_lines("rampbuf"), ".ends rampbuf",
        f"vdd vdd 0 {VDD:g}",
        f"xmr ib ib vdd vdd {FET['p']} w={TAIL_UNIT['w']:g} l={TAIL_UNIT['l']:g}",
        "iib ib 0 1u",
        "xbuf vdd 0 r bo bo ib 0 rampbuf",
        f"xmro r vdd vdd vdd {FET['p']} w={TAIL_UNIT['w']:g} l={TAIL_UNIT['l']:g}",
        f"xmsw r 0 vi 0 {FET['n']} w=1 l=0.15",
        f"vi vi 0 {vramp:g}",
        ramp, ""])


def ramp_devices(corner, vramp, folder):
    """Farads that the transistors add to the ramp at vramp, from the imaginary part of an ac run at 100 kHz."""
    deck = ramp_devices_deck(corner, vramp) + "\n".join([
        ".control", "ac lin 1 1e5 1e5", "let c_devices = imag(-i(vr))/(2*pi*1e5)", "print c_devices", ".endc", ".end", ""])
    output = ngspice.run(deck, Path(folder) / f"ramp_devices_{corner['name']}", "ramp_devices.sp")
    found = re.search(r"^c_devices\s*=\s*(\S+)", output, re.M)
    try:
        value = float(found.group(1))
    except (AttributeError, ValueError):
        raise SlopeError(f"devices on the ramp at {corner['name']}: the run printed no c_devices") from None
    if not 0 < value < 1e-12:
        raise SlopeError(f"devices on the ramp at {corner['name']}: {value:g} F is no capacitance of a few transistors")
    return value


# the ramp

def mirror_current(table, temperature, reference, ratio, vramp, vdd=VDD):
    """The ramp unit's current when the reference flows through ratio diode units, at the ramp unit's own VSD."""
    unit = sizing.Device("pfet_01v8", TAIL_UNIT["w"], TAIL_UNIT["l"], 1)
    vsg = sizing.vgs_for(table, unit, temperature, reference / ratio, what="the ramp mirror's diode")
    return sizing.current(table, unit, temperature, vsg, vdd - vramp)


def size_ramp(spec, kit, folder):
    """Capacitor, reference current and resistor length for the nominal span, then slope and span at every corner."""
    converter, ramp = spec["converter"], spec["ramp"]
    lsb = converter["full_scale_mv"] * 1e-3 / converter["codes"]
    tt = next(corner for corner in spec["corners"] if corner["name"] == "tt")
    middle = converter["vref"] - 125 * lsb
    r_square, c_unit = passives(tt, ramp["cap_side_um"], folder)
    ramp_cap = ramp["cap_units"] * c_unit
    wiring = spec["wiring"]["ramp_ff"] * 1e-15
    devices = ramp_devices(tt, middle, folder)
    loaded = ramp_cap + wiring + devices
    pedestal = converter["pedestal_mv"] * 1e-3
    kick = pedestal * loaded / (VDD - pedestal)
    kick_side = max(2.0, math.floor(math.sqrt(kick / c_unit) * ramp["cap_side_um"] / MIM_UM + 0.5) * MIM_UM)
    period = 1e-6 / converter["clock_mhz"]
    slope = 250 * lsb / (converter["span_counts"] * period)
    current = (loaded + kick) * slope
    p = kit.tables["pfet_01v8", "tt"]
    reference = current * ramp["mirror_ratio"]
    for _ in range(20):
        reference *= current / mirror_current(p, tt["temp"], reference, ramp["mirror_ratio"], middle)
    resistance = converter["vref"] / reference
    # whole bodies of equal length on the kit's 5 nm grid
    step = RESISTOR_SEGMENTS * 0.005
    length = round(math.floor(resistance / r_square * 0.35 / step + 0.5) * step, 3)
    design = {"ramp_cap_f": ramp_cap, "cap_unit_f": c_unit, "kick_side_um": kick_side, "slope_v_per_s": slope,
              "ramp_a": current, "reference_a": reference, "resistor_l_um": length, "r_square_ohm": r_square,
              "ramp_wiring_f": wiring, "ramp_devices_f": devices}

    def measure(corner):
        return (*passives(corner, ramp["cap_side_um"], folder), ramp_devices(corner, middle, folder))

    with ThreadPoolExecutor(max(1, len(os.sched_getaffinity(0)))) as pool:
        measured = list(pool.map(measure, spec["corners"]))
    corners = {}
    for corner, (r_square, c_unit, devices_here) in zip(spec["corners"], measured):
        table = kit.tables["pfet_01v8", corner["process"]]
        resistance = r_square * length / 0.35
        reference_here = converter["vref"] / resistance
        ramp_here = mirror_current(table, corner["temp"], reference_here, ramp["mirror_ratio"], middle)
        cap_here = (ramp["cap_units"] * c_unit + c_unit * (kick_side / ramp["cap_side_um"]) ** 2 + wiring
                    + devices_here)
        slope_here = ramp_here / cap_here
        span = 250 * lsb / slope_here / period
        corners[corner["name"]] = {"slope_v_per_ms": slope_here * 1e-3, "span_counts": span,
                                   "count_full": (pedestal + 253 * lsb) / slope_here / period,
                                   "reference_ua": reference_here * 1e6, "ramp_na": ramp_here * 1e9}
    return design, corners


def supply(stage_spec, kit, stage_devices, design, corner):
    """Enabled supply with the ramp in reset: the stage at its operating point at the corner, the buffer's and
    regulator's tails, the reference and the ramp."""
    point = sizing.operating_point(stage_spec, kit, stage_devices, corner)
    units = sum(amplifier["tail_units"] for amplifier in AMPLIFIERS.values())
    return (point["itail"] + point["iref"] + units * point["iref"] + design["reference_a"] + design["ramp_a"]) * 1e6


# views

FET = {"p": "sky130_fd_pr__pfet_01v8", "n": "sky130_fd_pr__nfet_01v8"}


def amplifier_devices(sizes):
    """The devices of a five-transistor amplifier as (name, kind, drain, gate, source, bulk, w, l), one per finger."""
    found = []
    for side, drain, gate in (("1", "m", "inp"), ("2", "out", "inn")):
        found += [(f"m{side}_{index}", "p", drain, gate, "t", "t", sizes["pair_w"], sizes["pair_l"])
                  for index in range(sizes["pair_fingers"])]
    found += [("m3", "n", "m", "m", "vss", "vss", sizes["load_w"], sizes["load_l"]),
              ("m4", "n", "out", "m", "vss", "vss", sizes["load_w"], sizes["load_l"])]
    found += [(f"m5_{index}", "p", "t", "ibias", "s", "vdd", TAIL_UNIT["w"], TAIL_UNIT["l"])
              for index in range(sizes["tail_units"])]
    found += [(f"men_{index}", "p", "s", "en_b", "vdd", "vdd", SWITCH_UNIT["w"], SWITCH_UNIT["l"])
              for index in range(sizes["tail_units"])]
    return found


def block_devices(mirror_ratio):
    """The block's own transistors by group, as (name, kind, drain, gate, source, bulk, w, l)."""
    small, wide = (SMALL["w"], SMALL["l"]), (2 * SMALL["w"], SMALL["l"])
    pullup = (INVERTER_PULLUP["w"], INVERTER_PULLUP["l"])
    unit = (TAIL_UNIT["w"], TAIL_UNIT["l"])
    return {
        "enable inverter": [("mip", "p", "en_b", "en", "vdd", "vdd", *wide), ("min", "n", "en_b", "en", "vss", "vss", *small)],
        "ramp reference: vref across res_xhigh_po, regulated": [
            ("mpass", "n", "rg", "rgate", "rx", "vss", PASS["w"], PASS["l"]),
            ("mrs", "n", "rn", "en", "vss", "vss", 1.0, 0.5),
            ("mgd", "n", "rgate", "en_b", "vss", "vss", *small),
            ("mrp", "p", "rg", "en", "vdd", "vdd", *small)]
            + [(f"mrr_{index}", "p", "rg", "rg", "vdd", "vdd", *unit) for index in range(mirror_ratio)],
        "ramp mirror and reset": [("mro", "p", "ramp", "rg", "vdd", "vdd", *unit),
                                  ("msw", "n", "ramp", "rst", "vin", "vss", 1.0, 0.15)],
        "output held low in reset, and the inverter": [
            ("mcr", "n", "out", "rst", "vss", "vss", *small), ("mtp", "p", "trip", "out", "vdd", "vdd", *pullup),
            ("mtn", "n", "trip", "out", "vss", "vss", *small)],
    }


def layout_record(spec):
    """What aal layout slope-comparator reads beside the stage's and the ramp's sizes."""
    ramp = spec["ramp"]
    return {"amplifiers": AMPLIFIERS, "mirror_ratio": ramp["mirror_ratio"], "cap_units": ramp["cap_units"],
            "cap_side_um": ramp["cap_side_um"], "resistor_segments": RESISTOR_SEGMENTS,
            "compensation_side_um": COMPENSATION_SIDE_UM}


def reference_deck(design, corner, compensated=True):
    """The ramp reference alone (regulator, pass device, resistor, switch, diode, ramp unit into a held ramp), powered
    up at 100 ns, for a transient that shows whether the regulator's loop settles."""
    devices = {device[0]: device for group in block_devices(8).values() for device in group}
    names = ["mpass", "mrs", "mgd", "mrp", "mro"] + [f"mrr_{index}" for index in range(8)]
    segment = resistor_segment_um(design["resistor_l_um"])
    nodes = ["rx"] + [f"rr{index}" for index in range(1, RESISTOR_SEGMENTS)] + ["rn"]
    lines = [f"* ramp reference at {corner['name']}", f".lib {ngspice.kit_library()} {rc_section(corner)}",
             f".temp {corner['temp']:g}", ".subckt regota vdd vss inp inn out ibias en_b", *amplifier_lines("regota"),
             ".ends regota", f"vdd vdd 0 {VDD:g}", "vref vref 0 0.55", "vramp ramp 0 0.43",
             f"ven en 0 pulse(0 {VDD:g} 100n 1n 1n 1 2)", f"ven_b en_b 0 pulse({VDD:g} 0 100n 1n 1n 1 2)",
             f"xmr ibias ibias vdd vdd {FET['p']} w={TAIL_UNIT['w']:g} l={TAIL_UNIT['l']:g}",
             "iref ibias 0 pulse(0 1u 100n 1n 1n 1 2)", "xreg vdd 0 vref rx rgate ibias en_b regota"]
    lines += [fet_line(tuple("0" if net == "vss" else net for net in devices[name])) for name in names]
    lines += [f"xrr_{index} {nodes[index]} {nodes[index + 1]} 0 sky130_fd_pr__res_xhigh_po_0p35 l={segment:g}"
              for index in range(RESISTOR_SEGMENTS)]
    if compensated:
        lines.append(f"xcc rgate 0 sky130_fd_pr__cap_mim_m3_1 w={COMPENSATION_SIDE_UM:g} l={COMPENSATION_SIDE_UM:g}")
    return "\n".join(lines + [""])


def resistor_segment_um(length_um, segments=RESISTOR_SEGMENTS):
    """One of the equal straight bodies whose series sum is the sized resistor, on the kit's 5 nm grid."""
    steps = length_um / 0.005
    if abs(steps - round(steps)) > 1e-6 or round(steps) % segments:
        raise SlopeError(f"res_xhigh_po of {length_um:g} um is no whole number of {segments} bodies on the 5 nm grid")
    return round(length_um / segments, 4)


def fet_line(device, prefix="x"):
    name, kind, drain, gate, source, bulk, w, l = device
    return f"{prefix}{name} {drain} {gate} {source} {bulk} {FET[kind]} w={w:g} l={l:g}"


def amplifier_lines(name):
    return [fet_line(device) for device in amplifier_devices(AMPLIFIERS[name])]


def block_lines(spec, design):
    ramp = spec["ramp"]
    side = ramp["cap_side_um"]
    groups = {label: [fet_line(device) for device in devices]
              for label, devices in block_devices(ramp["mirror_ratio"]).items()}
    groups = {"stage and buffer": ["xstage vdd vss bout vref out ibias en ota5t", "xbuf vdd vss ramp bout bout ibias en_b rampbuf",
                                   "xreg vdd vss vref rx rgate ibias en_b regota"]} | groups
    segment = resistor_segment_um(design["resistor_l_um"])
    nodes = ["rx"] + [f"rr{index}" for index in range(1, RESISTOR_SEGMENTS)] + ["rn"]
    groups["ramp reference: vref across res_xhigh_po, regulated"] += [
        f"xrr_{index} {nodes[index]} {nodes[index + 1]} vss sky130_fd_pr__res_xhigh_po_0p35 l={segment:g}"
        for index in range(RESISTOR_SEGMENTS)] + [
        f"xcc rgate vss sky130_fd_pr__cap_mim_m3_1 w={COMPENSATION_SIDE_UM:g} l={COMPENSATION_SIDE_UM:g}"]
    groups["ramp mirror and reset"] += (
        [f"xcr_{index} ramp vss sky130_fd_pr__cap_mim_m3_1 w={side:g} l={side:g}" for index in range(ramp["cap_units"])]
        + [f"xck ramp rst sky130_fd_pr__cap_mim_m3_1 w={design['kick_side_um']:g} l={design['kick_side_um']:g}"])
    return groups


def write_views(spec, stage_sizes, design, corners, record, folder):
    environment = jinja2.Environment(loader=jinja2.PackageLoader("aal", "templates"), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    converter = spec["converter"]
    lsb = converter["full_scale_mv"] * 1e-3 / converter["codes"]
    stage_netlist = ota5t.netlist(stage_sizes, environment)
    netlist = environment.get_template("slope_comparator.spice.j2").render(
        source=Path(spec["source"]).name, stage=stage_netlist,
        amplifiers={name: amplifier_lines(name) for name in AMPLIFIERS}, groups=block_lines(spec, design))
    release = converter["reset_us"] + 0.1
    slowest = min(c["slope_v_per_ms"] for c in corners.values()) * 1e3
    inputs = []
    for code in CODES:
        bound = converter["stop_ratio"] * (converter["pedestal_mv"] * 1e-3 + code * lsb) / slowest * 1e6
        inputs.append({"code": code, "vin": f"{converter['vref'] - code * lsb:.7f}", "stop_us": f"{release + bound:.2f}"})
    first, at_offset = inputs[0], next(entry for entry in inputs if entry["code"] == OFFSET_CODE)
    tripped = {"from_us": f"{TRIPPED_WINDOW_US[0]:g}", "to_us": f"{TRIPPED_WINDOW_US[1]:g}",
               "stop_us": f"{float(first['stop_us']) + TRIPPED_WINDOW_US[1]:.2f}"}
    benches = {name: environment.get_template(f"slope_{name}.sp.j2").render(
        vref=converter["vref"], release_us=f"{release:g}", inputs=inputs, reset_us=f"{converter['reset_us']:g}",
        tripped=tripped, offset=at_offset)
        for name in BENCHES}
    pins = "# name direction side\n" + "".join(f"{name} {direction} {side}\n" for name, direction, side in PINS)
    files = {f"{CELL}.spice": netlist, f"{CELL}.pins": pins, "sizing.json": json.dumps(record, indent=1) + "\n"}
    files |= {f"benches/{name}.sp": text for name, text in benches.items()}
    return ota5t.write_files(files, folder)


def size(spec_path, tables_folder, out):
    spec = read_spec(spec_path)
    stage_spec = sizing.read_spec(spec["stage_path"])
    kit = sizing.load_kit(stage_spec, tables_folder)
    _, chosen = sizing.search(stage_spec, kit)
    stage_sizes = sizing.stage_sizes(stage_spec, chosen)
    stage_devices = sizing.device_set(stage_spec, chosen)
    runs = Path(out).parent / f".{Path(out).name}-runs"
    try:
        with ngspice.discarded(runs):
            design, corners = size_ramp(spec, kit, runs)
        for corner in spec["corners"]:
            corners[corner["name"]]["supply_ua"] = supply(stage_spec, kit, stage_devices, design, corner)
    except (ngspice.NgspiceError, tables.TableError) as error:
        raise sizing.SizingError(str(error)) from None
    print(report(spec, stage_spec, chosen, design, corners))
    record = {"generator": "aal size slope-comparator", "spec": spec["source"], "cell": CELL, "ports": list(PORTS),
              "stage": ota5t.sizing_record(stage_sizes), "ramp": design, "corners": corners} | layout_record(spec)
    return write_views(spec, stage_sizes, design, corners, record, out)


def report(spec, stage_spec, chosen, design, corners):
    lines = [f"slope_comparator sized from {spec['source']}",
             f"stage: {chosen.fingers} pair fingers of {chosen.pair_w:g}/{chosen.pair_l:g} um a side, load "
             f"{chosen.load_fingers} x {chosen.load_w:g}/{chosen.load_l:g} um, from {stage_spec['source']}",
             f"ramp: {spec['ramp']['cap_units']} MIM units of {spec['ramp']['cap_side_um']:g} um "
             f"({design['ramp_cap_f'] * 1e12:.3f} pF), pedestal MIM {design['kick_side_um']:g} um a side, "
             f"{design['ramp_a'] * 1e9:.1f} nA from a 1:{spec['ramp']['mirror_ratio']} mirror of "
             f"{design['reference_a'] * 1e6:.3f} uA = vref over res_xhigh_po 0.35 x {design['resistor_l_um']:g} um",
             f"ramp node: {design['ramp_wiring_f'] * 1e15:.1f} fF of wiring from {spec['wiring']['run'].split(':')[0]} "
             f"and {design['ramp_devices_f'] * 1e15:.2f} fF of transistors at tt", "",
             "predicted at each corner",
             "  corner              slope (V/ms)  span (counts)  code 253 (counts)  supply (uA)"]
    for name, values in corners.items():
        lines.append(f"  {name:18}  {values['slope_v_per_ms']:12.3f}  {values['span_counts']:13.1f}  "
                     f"{values['count_full']:17.1f}  {values['supply_ua']:11.2f}")
    return "\n".join(lines)
