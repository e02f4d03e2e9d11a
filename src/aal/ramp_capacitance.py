"""The slope comparator's ramp capacitance in the extracted netlist, against the sizer's and the hand calculation."""

import argparse
import json
import math
import re
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

from aal import ngspice

NETLIST = Path("build/signoff/slope_comparator/netlists/slope_comparator.spice")
SIZING = Path("build/slope_comparator/sizing.json")
CORNER = "tt"
MIM = "sky130_fd_pr__cap_mim_m3_1"
RAMP = "ramp"
UNIT_PLATE = "vss"
PEDESTAL_PLATE = "rst"
SIDE_TOLERANCE_UM = 0.001
SIZER_TOLERANCE = 1e-4
# band 0.95 to 1.15: a 32 um unit fewer or more moves the ratio by about 50 %, the wiring in signoff extract by 5.1 %
BAND = (0.95, 1.15)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SPICE_NUMBER = re.compile(rf"({NUMBER})(meg|[tgkmunpf])?", re.I)
MODEL_TERMS = ("wc={w+sw_cap_mim_dw*1e6}", "lc={l+sw_cap_mim_dw*1e6}", "carea={sw_cap_mim_ca*wc*lc*")


class RampError(RuntimeError):
    """An input that can't be read or parsed; the message names the file and the cause."""


@dataclass(frozen=True)
class Mim:
    area_f_per_um2: float
    edge_um: float
    source: str

    def capacitance(self, w, l):
        return self.area_f_per_um2 * (w + self.edge_um) * (l + self.edge_um)


@dataclass(frozen=True)
class Device:
    name: str
    top: str
    bottom: str
    w: float
    l: float
    m: int


@dataclass(frozen=True)
class Sizing:
    cap_units: int
    cap_side_um: float
    kick_side_um: float
    ramp_cap_f: float
    cap_unit_f: float


def spice_number(text, where):
    found = SPICE_NUMBER.fullmatch(text.strip())
    if not found:
        raise RampError(f"{where}: {text!r} is not a number")
    return float(found.group(1)) * SCALE.get((found.group(2) or "").lower(), 1.0)


# kit constants

def corner_section(library, corner):
    """The capacitor parameter and model files that the library's corner includes, and its corner_factor."""
    text = library.read_text()
    found = re.search(rf"^\.lib\s+{re.escape(corner)}\s*$(.*?)^\.endl", text, re.M | re.S | re.I)
    if not found:
        raise RampError(f"{library}: no section {corner}")
    body = found.group(1)
    settings = {name.lower(): spice_number(value, f"{library} section {corner}")
                for name, value in re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", body, re.M | re.I)}
    includes = [name.strip("'\"") for name in re.findall(r"^\.include\s+(\S+)", body, re.M | re.I)]
    files = []
    for pattern in ("parameters_cap_*.spice", "models_capacitors.spice"):
        names = [name for name in includes if Path(name).match(pattern)]
        if len(names) != 1:
            raise RampError(f"{library} section {corner}: {len(names)} includes of {pattern}, expected one")
        files.append(library.parent / names[0])
    for name in ("corner_factor", "mc_pr_switch"):
        if name not in settings:
            raise RampError(f"{library} section {corner}: no .param {name}")
    if settings["mc_pr_switch"] != 0:
        raise RampError(f"{library} section {corner}: Monte Carlo is on, so the parameters have no fixed value")
    return files[0], files[1], settings["corner_factor"]


def check_model(models):
    """Refuses a MIM subcircuit whose capacitance is not the area term times the sides widened by the edge term."""
    try:
        text = models.read_text()
    except OSError as error:
        raise RampError(f"{models}: {error.strerror or error}") from None
    found = re.search(rf"^\.subckt\s+{MIM}\s(.*?)^\.ends", text, re.M | re.S | re.I)
    if not found:
        raise RampError(f"{models}: no subcircuit {MIM}")
    body = re.sub(r"\s+", "", found.group(1))
    if missing := [term for term in MODEL_TERMS if term not in body]:
        raise RampError(f"{models}: {MIM} does not hold {', '.join(missing)}")


def read_constants(parameters, corner_factor=1.0):
    """sw_cap_mim_ca (F per um2) and sw_cap_mim_dw (m) from the kit's parameter file, with Monte Carlo off."""
    try:
        text = Path(parameters).read_text()
    except OSError as error:
        raise RampError(f"{parameters}: {error.strerror or error}") from None
    values = {}
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        lines = re.findall(rf"^\.param\s+{name}\s*=(.*)$", text, re.M | re.I)
        if len(lines) != 1:
            raise RampError(f"{parameters}: {len(lines)} lines set {name}, expected one")
        found = re.fullmatch(rf"\s*\{{\s*({NUMBER})\s*\+\s*corner_factor\s*\*\s*({NUMBER})\s*\}}\s*(.*?)\s*",
                             lines[0], re.I)
        if not found or (found.group(3) and not re.fullmatch(r"\+.*\bMC_PR_SWITCH\b.*", found.group(3), re.I)):
            raise RampError(f"{parameters}: garbled {name} ={lines[0]}")
        values[name] = float(found.group(1)) + corner_factor * float(found.group(2))
    if not values["sw_cap_mim_ca"] > 0:
        raise RampError(f"{parameters}: sw_cap_mim_ca = {values['sw_cap_mim_ca']:g} is not positive")
    return Mim(values["sw_cap_mim_ca"], values["sw_cap_mim_dw"] * 1e6, Path(parameters).name)


def kit_constants(corner=CORNER):
    try:
        library = ngspice.kit_library()
    except ngspice.NgspiceError as error:
        raise RampError(str(error)) from None
    parameters, models, corner_factor = corner_section(library, corner)
    check_model(models)
    return read_constants(parameters, corner_factor)


# sizing

def read_sizing(path):
    try:
        data = json.loads(Path(path).read_text())
        ramp = data["ramp"]
        values = {"cap_units": data["cap_units"], "cap_side_um": data["cap_side_um"],
                  "kick_side_um": ramp["kick_side_um"], "ramp_cap_f": ramp["ramp_cap_f"],
                  "cap_unit_f": ramp["cap_unit_f"]}
    except OSError as error:
        raise RampError(f"{path}: {error.strerror or error}") from None
    except json.JSONDecodeError as error:
        raise RampError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from None
    except (KeyError, TypeError) as error:
        raise RampError(f"{path}: no {error}") from None
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise RampError(f"{path}: {name} = {value!r} is not a positive number")
    if not isinstance(values["cap_units"], int):
        raise RampError(f"{path}: cap_units = {values['cap_units']!r} is not a whole number")
    return Sizing(**values)


# netlist

def logical_lines(text, where):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise RampError(f"{where}:{number}: a continuation line with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def read_netlist(path):
    """The MIM devices and the capacitors of a flat netlist, which must have the ramp on an X or C line."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RampError(f"{path}: {error.strerror or error}") from None
    devices, capacitors, nodes = [], [], set()
    for number, line in logical_lines(text, path):
        where = f"{path}:{number}"
        tokens = re.sub(r"\s*=\s*", "=", line).split()
        tokens = tokens[:1] + [token.lower() for token in tokens[1:]]
        kind = tokens[0][0].lower()
        if kind not in "xc":
            continue
        parameters = dict(token.split("=", 1) for token in tokens if "=" in token)
        positional = [token for token in tokens if "=" not in token]

        if kind == "c":
            if len(positional) == 4 and not parameters:
                value = spice_number(positional[3], where)
            elif len(positional) == 3 and set(parameters) == {"c"}:
                value = spice_number(parameters["c"], where)
            else:
                raise RampError(f"{where}: a capacitor is not 'name node node value': {line!r}")
            capacitors.append((positional[1], positional[2], value))
            nodes.update(positional[1:3])
            continue

        if len(positional) < 3:
            raise RampError(f"{where}: a subcircuit call without nodes and model: {line!r}")
        nodes.update(positional[1:-1])
        if positional[-1] != MIM:
            continue
        if len(positional) != 4:
            raise RampError(f"{where}: {MIM} needs exactly two plates: {line!r}")
        if "w" not in parameters or "l" not in parameters:
            raise RampError(f"{where}: {MIM} without w and l: {line!r}")
        multiplier = spice_number(parameters.get("m", "1"), where)
        if multiplier != int(multiplier) or multiplier < 1:
            raise RampError(f"{where}: m = {parameters['m']} is not a whole number of units")
        devices.append(Device(positional[0], positional[1], positional[2], spice_number(parameters["w"], where),
                              spice_number(parameters["l"], where), int(multiplier)))
    if RAMP not in nodes:
        raise RampError(f"{path}: no node {RAMP}")
    return devices, capacitors


# checks

def other_plate(device):
    return device.bottom if device.top == RAMP else device.top


def device_problems(devices, sizing):
    problems = []
    units = [device for device in devices if other_plate(device) == UNIT_PLATE]
    pedestals = [device for device in devices if other_plate(device) == PEDESTAL_PLATE]
    for device in devices:
        if device.top != RAMP or device.bottom == RAMP:
            problems.append(f"{device.name}: top plate {device.top} and bottom plate {device.bottom}, "
                            f"the ramp must be on the top plate only")
        elif device not in units and device not in pedestals:
            problems.append(f"{device.name}: bottom plate {device.bottom}, expected {UNIT_PLATE} or {PEDESTAL_PLATE}")

    for group, plate, count, side in ((units, UNIT_PLATE, sizing.cap_units, sizing.cap_side_um),
                                      (pedestals, PEDESTAL_PLATE, 1, sizing.kick_side_um)):
        found = sum(device.m for device in group)
        if found != count:
            problems.append(f"MIM units from {RAMP} to {plate}: {found} extracted, {count} in the sizing")
        for device in group:
            if not (math.isclose(device.w, side, abs_tol=SIDE_TOLERANCE_UM)
                    and math.isclose(device.l, side, abs_tol=SIDE_TOLERANCE_UM)):
                problems.append(f"{device.name}: w={device.w:g} l={device.l:g} um, the sizing has {side:g} um a side")
    return problems


def ratio_problem(hand, extracted):
    ratio = extracted / hand
    low, high = BAND
    if not low <= ratio <= high:
        return f"extracted/hand ratio {ratio:.4f} is outside {low:g} to {high:g}"
    return None


def sizer_problem(hand_units, ramp_cap_f):
    difference = abs(ramp_cap_f - hand_units) / hand_units
    if difference > SIZER_TOLERANCE:
        return (f"the sizer's ramp_cap_f {ramp_cap_f * 1e15:.3f} fF differs from the hand calculation's "
                f"{hand_units * 1e15:.3f} fF by {difference * 1e6:.0f} ppm")
    return None


def femto(value):
    return f"{value * 1e15:10.3f} fF"


def report(netlist, sizing_path):
    """The printout's lines and the problems found."""
    mim = kit_constants()
    sizing = read_sizing(sizing_path)
    devices, capacitors = read_netlist(netlist)
    devices = [device for device in devices if RAMP in (device.top, device.bottom)]

    # hand calculation
    unit = mim.capacitance(sizing.cap_side_um, sizing.cap_side_um)
    hand_units = sizing.cap_units * unit
    pedestal = mim.capacitance(sizing.kick_side_um, sizing.kick_side_um)
    hand = hand_units + pedestal
    sizer_pedestal = sizing.cap_unit_f * (sizing.kick_side_um / sizing.cap_side_um) ** 2
    lines = [f"ramp capacitance at {CORNER}",
             f"kit {mim.source}: sw_cap_mim_ca {mim.area_f_per_um2:g} F/um2, sw_cap_mim_dw {mim.edge_um:g} um",
             f"sizing {sizing_path}",
             f"  hand  units     {sizing.cap_units} x {sizing.cap_side_um:g} um  {femto(hand_units)}",
             f"  hand  pedestal  {sizing.kick_side_um:g} um       {femto(pedestal)}",
             f"  hand  total                {femto(hand)}",
             f"  sizer ramp_cap_f           {femto(sizing.ramp_cap_f)}  "
             f"({(sizing.ramp_cap_f / hand_units - 1) * 1e6:+.1f} ppm, limit {SIZER_TOLERANCE * 1e6:g})",
             f"  sizer pedestal             {femto(sizer_pedestal)}  (cap_unit_f scaled by area, no edge term)",
             f"  sizer total                {femto(sizing.ramp_cap_f + sizer_pedestal)}"]

    # extracted
    mim_total = sum(device.m * mim.capacitance(device.w, device.l) for device in devices)
    parasitics = defaultdict(float)
    for first, second, value in capacitors:
        if (first == RAMP) != (second == RAMP):
            parasitics[second if first == RAMP else first] += value
    wiring = sum(parasitics.values())
    extracted = mim_total + wiring
    lines.append(f"extracted {netlist}")
    for device in devices:
        size = f"{device.w:g} x {device.l:g} um" + (f" m={device.m}" if device.m != 1 else "")
        lines.append(f"  {device.name:<6} {device.top:>5} {device.bottom:<5} {size:<16} "
                     f"{femto(device.m * mim.capacitance(device.w, device.l))}")
    lines.append(f"  MIM total                  {femto(mim_total)}")
    lines.append(f"  parasitics                 {femto(wiring)}")
    for node, value in sorted(parasitics.items(), key=lambda item: (-item[1], item[0])):
        lines.append(f"    to {node:<21} {femto(value)}")
    lines.append(f"  extracted total            {femto(extracted)}")
    lines.append(f"ratio extracted/hand {extracted / hand:.4f} (band {BAND[0]:g} to {BAND[1]:g})")

    problems = device_problems(devices, sizing)
    problems += [problem for problem in (sizer_problem(hand_units, sizing.ramp_cap_f), ratio_problem(hand, extracted))
                 if problem]
    return lines, problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="aal.ramp_capacitance", description=__doc__)
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--sizing", type=Path, default=SIZING)
    arguments = parser.parse_args(argv)
    try:
        lines, problems = report(arguments.netlist, arguments.sizing)
    except RampError as error:
        print(f"ramp capacitance: ERROR {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    for problem in problems:
        print(f"FAIL {problem}")
    print("RAMP CAPACITANCE FAIL" if problems else "RAMP CAPACITANCE PASS")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
