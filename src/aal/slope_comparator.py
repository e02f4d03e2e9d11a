"""The slope comparator: the ota5t stage, a ramp buffer, a regulated ramp reference, the ramp capacitor and an inverter."""

import json
import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import jinja2

from . import ngspice, ota5t, sizing, tables

CELL = "slope_comparator"
PORTS = ("vdd", "vss", "vin", "vref", "ibias", "en", "rst", "trip")
PINS = (
    ("vdd", "inout", "top"), ("vss", "inout", "bottom"), ("vin", "input", "left"), ("vref", "input", "left"),
    ("ibias", "input", "left"), ("en", "input", "left"), ("rst", "input", "left"), ("trip", "output", "right"),
)
BENCHES = ("conversion", "supply", "powerdown")
CODES = (1, 3, 128, 253)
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
PASS = {"w": 4.0, "l": 1.0}


class SlopeError(ValueError):
    """A specification or a run that can't size the converter; the message names the file and the key."""


SCHEMA = {
    "limits": str,
    "stage": str,
    "converter": {"clock_mhz": float, "codes": int, "full_scale_mv": float, "vref": float, "span_counts": float,
                  "pedestal_mv": float, "reset_us": float},
    "ramp": {"cap_side_um": float, "cap_units": int, "mirror_ratio": int, "resistor_w": float},
}


def read_spec(path):
    path = Path(path)
    spec = sizing.check_table(path, "", ota5t.read_toml(path, SlopeError), SCHEMA)
    if spec["ramp"]["resistor_w"] != 0.35:
        raise SlopeError(f"{path}: ramp.resistor_w: the kit's res_xhigh_po subcircuit used here is 0.35 um wide, not {spec['ramp']['resistor_w']:g}")
    spec["limits_path"] = (path.parent / spec["limits"]).resolve()
    spec["stage_path"] = path.parent / spec["stage"]
    spec["source"] = str(path)
    if not spec["limits_path"].is_file():
        raise SlopeError(f"{path}: limits: no such file {spec['limits_path']}")
    spec["corners"], spec["rows"] = sizing.read_limits(spec["limits_path"], path)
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
    r_square, c_unit = passives(tt, ramp["cap_side_um"], folder)
    ramp_cap = ramp["cap_units"] * c_unit
    pedestal = converter["pedestal_mv"] * 1e-3
    kick = pedestal * ramp_cap / (VDD - pedestal)
    kick_side = max(2.0, math.floor(math.sqrt(kick / c_unit) * ramp["cap_side_um"] / MIM_UM + 0.5) * MIM_UM)
    period = 1e-6 / converter["clock_mhz"]
    slope = 250 * lsb / (converter["span_counts"] * period)
    current = (ramp_cap + kick) * slope
    p = kit.tables["pfet_01v8", "tt"]
    middle = converter["vref"] - 125 * lsb
    reference = current * ramp["mirror_ratio"]
    for _ in range(20):
        reference *= current / mirror_current(p, tt["temp"], reference, ramp["mirror_ratio"], middle)
    resistance = converter["vref"] / reference
    length = round(math.floor(resistance / r_square * 0.35 / MIM_UM + 0.5) * MIM_UM, 2)
    design = {"ramp_cap_f": ramp_cap, "cap_unit_f": c_unit, "kick_side_um": kick_side, "slope_v_per_s": slope,
              "ramp_a": current, "reference_a": reference, "resistor_l_um": length, "r_square_ohm": r_square}

    with ThreadPoolExecutor(max(1, len(os.sched_getaffinity(0)))) as pool:
        measured = list(pool.map(lambda corner: passives(corner, ramp["cap_side_um"], folder), spec["corners"]))
    corners = {}
    for corner, (r_square, c_unit) in zip(spec["corners"], measured):
        table = kit.tables["pfet_01v8", corner["process"]]
        resistance = r_square * length / 0.35
        reference_here = converter["vref"] / resistance
        ramp_here = mirror_current(table, corner["temp"], reference_here, ramp["mirror_ratio"], middle)
        cap_here = ramp["cap_units"] * c_unit + c_unit * (kick_side / ramp["cap_side_um"]) ** 2
        slope_here = ramp_here / cap_here
        span = 250 * lsb / slope_here / period
        corners[corner["name"]] = {"slope_v_per_ms": slope_here * 1e-3, "span_counts": span,
                                   "count_full": (pedestal + 253 * lsb) / slope_here / period,
                                   "reference_ua": reference_here * 1e6, "ramp_na": ramp_here * 1e9}
    return design, corners


def supply(spec, stage_prediction, design, corner_name, iref_ua):
    """Enabled supply with the ramp in reset: the stage, the buffer's and regulator's tails, the reference and the ramp."""
    corner = next(c for c in spec["corners"] if c["name"] == corner_name)
    stage = next((c for c in stage_prediction["corners"].values()
                  if c["process"] == corner["process"] and c["temp"] == corner["temp"]), None)
    if stage is None:
        return None
    units = sum(amplifier["tail_units"] for amplifier in AMPLIFIERS.values())
    return stage["figures"]["supply.idd_ua"] + units * iref_ua + (design["reference_a"] + design["ramp_a"]) * 1e6


# views

def amplifier_lines(name):
    sizes = AMPLIFIERS[name]
    lines = []
    for side, drain, gate in (("1", "m", "inp"), ("2", "out", "inn")):
        lines += [f"xm{side}_{index} {drain} {gate} t t sky130_fd_pr__pfet_01v8 w={sizes['pair_w']:g} l={sizes['pair_l']:g}"
                  for index in range(sizes["pair_fingers"])]
    lines += [f"xm3 m m vss vss sky130_fd_pr__nfet_01v8 w={sizes['load_w']:g} l={sizes['load_l']:g}",
              f"xm4 out m vss vss sky130_fd_pr__nfet_01v8 w={sizes['load_w']:g} l={sizes['load_l']:g}"]
    lines += [f"xm5_{index} t ibias s vdd sky130_fd_pr__pfet_01v8 w={TAIL_UNIT['w']:g} l={TAIL_UNIT['l']:g}"
              for index in range(sizes["tail_units"])]
    lines += [f"xmen_{index} s en_b vdd vdd sky130_fd_pr__pfet_01v8 w={SWITCH_UNIT['w']:g} l={SWITCH_UNIT['l']:g}"
              for index in range(sizes["tail_units"])]
    return lines


def block_lines(spec, design):
    ramp = spec["ramp"]
    side = ramp["cap_side_um"]
    reference_units = [f"xmrr_{index} rg rg vdd vdd sky130_fd_pr__pfet_01v8 w={TAIL_UNIT['w']:g} l={TAIL_UNIT['l']:g}"
                       for index in range(ramp["mirror_ratio"])]
    return {
        "stage and buffer": ["xstage vdd vss bout vref out ibias en ota5t", "xbuf vdd vss ramp bout bout ibias en_b rampbuf"],
        "enable inverter": [f"xmip en_b en vdd vdd sky130_fd_pr__pfet_01v8 w={2 * SMALL['w']:g} l={SMALL['l']:g}",
                            f"xmin en_b en vss vss sky130_fd_pr__nfet_01v8 w={SMALL['w']:g} l={SMALL['l']:g}"],
        "ramp reference: vref across res_xhigh_po, regulated": [
            "xreg vdd vss vref rx rgate ibias en_b regota",
            f"xmpass rg rgate rx vss sky130_fd_pr__nfet_01v8 w={PASS['w']:g} l={PASS['l']:g}",
            f"xrr rx rn vss sky130_fd_pr__res_xhigh_po_0p35 l={design['resistor_l_um']:g}",
            f"xmrs rn en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5",
            f"xmgd rgate en_b vss vss sky130_fd_pr__nfet_01v8 w={SMALL['w']:g} l={SMALL['l']:g}",
            f"xmrp rg en vdd vdd sky130_fd_pr__pfet_01v8 w={SMALL['w']:g} l={SMALL['l']:g}"] + reference_units,
        "ramp mirror, capacitor, pedestal and reset": [
            f"xmro ramp rg vdd vdd sky130_fd_pr__pfet_01v8 w={TAIL_UNIT['w']:g} l={TAIL_UNIT['l']:g}"]
            + [f"xcr_{index} ramp vss sky130_fd_pr__cap_mim_m3_1 w={side:g} l={side:g}" for index in range(ramp["cap_units"])]
            + [f"xck ramp rst sky130_fd_pr__cap_mim_m3_1 w={design['kick_side_um']:g} l={design['kick_side_um']:g}",
               f"xmsw ramp rst vin vss sky130_fd_pr__nfet_01v8 w=1 l=0.15"],
        "output held low in reset, and the inverter": [
            f"xmcr out rst vss vss sky130_fd_pr__nfet_01v8 w={SMALL['w']:g} l={SMALL['l']:g}",
            f"xmtp trip out vdd vdd sky130_fd_pr__pfet_01v8 w={2 * SMALL['w']:g} l={SMALL['l']:g}",
            f"xmtn trip out vss vss sky130_fd_pr__nfet_01v8 w={SMALL['w']:g} l={SMALL['l']:g}"],
    }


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
    settle = (converter["pedestal_mv"] * 1e-3 + 253 * lsb) / min(c["slope_v_per_ms"] for c in corners.values()) * 1e3
    stop = release + max(20.0, 1.25 * settle)
    inputs = [{"code": code, "vin": f"{converter['vref'] - code * lsb:.7f}"} for code in CODES]
    benches = {name: environment.get_template(f"slope_{name}.sp.j2").render(
        vref=converter["vref"], release_us=f"{release:g}", stop_us=f"{stop:.0f}", inputs=inputs,
        reset_us=converter["reset_us"]) for name in BENCHES}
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
    stage_prediction = sizing.prediction_record(stage_spec, kit, candidates, chosen)
    runs = Path(out).parent / f".{Path(out).name}-runs"
    try:
        design, corners = size_ramp(spec, kit, runs)
    except (ngspice.NgspiceError, tables.TableError) as error:
        raise sizing.SizingError(str(error)) from None
    for name in corners:
        corners[name]["supply_ua"] = supply(spec, stage_prediction, design, name, stage_spec["stage"]["iref_ua"])
    print(report(spec, stage_spec, chosen, design, corners))
    record = {"generator": "aal size slope-comparator", "spec": spec["source"], "cell": CELL, "ports": list(PORTS),
              "stage": ota5t.sizing_record(stage_sizes), "ramp": design, "corners": corners}
    return write_views(spec, stage_sizes, design, corners, record, out)


def report(spec, stage_spec, chosen, design, corners):
    lines = [f"slope_comparator sized from {spec['source']}",
             f"stage: {chosen.fingers} pair fingers of {chosen.pair_w:g}/{chosen.pair_l:g} um a side, load "
             f"{chosen.load_fingers} x {chosen.load_w:g}/{chosen.load_l:g} um, from {stage_spec['source']}",
             f"ramp: {spec['ramp']['cap_units']} MIM units of {spec['ramp']['cap_side_um']:g} um "
             f"({design['ramp_cap_f'] * 1e12:.3f} pF), pedestal MIM {design['kick_side_um']:g} um a side, "
             f"{design['ramp_a'] * 1e9:.1f} nA from a 1:{spec['ramp']['mirror_ratio']} mirror of "
             f"{design['reference_a'] * 1e6:.3f} uA = vref over res_xhigh_po 0.35 x {design['resistor_l_um']:g} um", "",
             "predicted at each corner",
             "  corner              slope (V/ms)  span (counts)  code 253 (counts)  supply (uA)"]
    for name, values in corners.items():
        supply_text = f"{values['supply_ua']:.2f}" if values["supply_ua"] is not None else "no stage prediction"
        lines.append(f"  {name:18}  {values['slope_v_per_ms']:12.3f}  {values['span_counts']:13.1f}  "
                     f"{values['count_full']:17.1f}  {supply_text:>11}")
    return "\n".join(lines)
