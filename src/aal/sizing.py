"""Table sizing of the ota5t stage: the length search, the operating point at every corner and the predictions."""

import json
import math
import re
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import ngspice, ota5t, tables
from .smallsignal import Network, crossing, phase_at
from .specfile import read_toml

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
GRID_UM = 0.01
PAIR_STEP = 4
PAIR_LEAST = 8
SOLVE_STEPS = 60
SOLVE_TOLERANCE = 1e-7
STARTUP_STEP_S = 1e-9
STARTUP_STEPS = 10000
SETTLE_BAND = 0.01
THERMAL_GAMMA = 0.6
REFERENCE = {"process": "tt", "temp": 27.0}

LENGTHS = "lengths"
DEVICE = {"kind": str, "w": float, "l": float}
SCHEMA = {
    "limits": str,
    "stage": {"vcm": float, "cload_pf": float, "itail_ua": float, "iref_ua": float},
    "pair": {"kind": str, "gm_id": float, "finger_w": float, "lengths": LENGTHS},
    "load": {"kind": str, "gm_id": float, "fingers": int, "lengths": LENGTHS},
    "unit": {"tail": DEVICE, "switch": DEVICE},
    "device": {name: DEVICE | {"fingers": int} for name in ("mpu", "mcl", "minvp", "minvn")},
    "wiring": str,
}
WIRING = {"wiring": {"out_ff_per_finger": float, "mir_ff_per_finger": float, "run": str}}

# limits-file figure: prediction key, and how the figure meets the row
FIGURES = {
    "ac.gain_db": "gain_db",
    "ac.ugf_mhz": "ugf_mhz",
    "offset.vos_mv": "offset_mv",
    "offset.sigma_mv": "offset_sigma_mv",
    "loop.pm_deg": "pm_deg",
    "supply.idd_ua": "idd_ua",
    "startup.settle_us": "settle_us",
    "noise.vn_nv": "vn_nv",
}


class SpecError(ValueError):
    """A sizing specification that can't be used; the message names the file and the key."""


class SizingError(RuntimeError):
    """A tool error: a missing or stale table, or an operating point that can't be solved."""


class TargetError(SizingError):
    """A gm/ID that the tables can't give at some length, which ends the whole search."""


# specification

def check_table(path, where, value, wanted):
    if isinstance(wanted, dict):
        if not isinstance(value, dict):
            raise SpecError(f"{path}: {where or 'the file'}: must be a table")
        prefix = f"{where}." if where else ""
        if unknown := sorted(set(value) - set(wanted)):
            raise SpecError(f"{path}: {prefix}{unknown[0]}: unknown key (known: {', '.join(wanted)})")
        if missing := [key for key in wanted if key not in value]:
            raise SpecError(f"{path}: {prefix}{missing[0]}: missing")
        return {key: check_table(path, f"{prefix}{key}", value[key], kind) for key, kind in wanted.items()}
    if wanted is str:
        if not isinstance(value, str) or not value.strip():
            raise SpecError(f"{path}: {where}: must be a non-empty string, not {value!r}")
        return value
    if wanted is int:
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise SpecError(f"{path}: {where}: must be a whole number of 1 or more, not {value!r}")
        return value
    if wanted is LENGTHS:
        if not isinstance(value, list) or not value:
            raise SpecError(f"{path}: {where}: must be a list of lengths in um, not {value!r}")
        found = [check_table(path, f"{where}[{index}]", item, float) for index, item in enumerate(value)]
        if len(set(found)) != len(found):
            raise SpecError(f"{path}: {where}: a length is given twice")
        return found
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SpecError(f"{path}: {where}: must be a positive number, not {value!r}")
    return float(value)


def read_spec(path, limits=None):
    """The design choices of a sizing specification, checked whole, with the limits file that it names or the one
    given in its place."""
    path = Path(path)
    spec = check_table(path, "", read_toml(path, SpecError), SCHEMA)

    units = spec["stage"]["itail_ua"] / spec["stage"]["iref_ua"]
    if abs(units - round(units)) > 1e-9:
        raise SpecError(f"{path}: stage.itail_ua: {spec['stage']['itail_ua']:g} uA is not a whole number of "
                        f"{spec['stage']['iref_ua']:g} uA reference units")
    for name, entry in [("unit.tail", spec["unit"]["tail"]), ("unit.switch", spec["unit"]["switch"])] + \
            [(f"device.{name}", entry) for name, entry in spec["device"].items()]:
        for key in ("w", "l"):
            if abs(entry[key] / ota5t.GRID_UM - round(entry[key] / ota5t.GRID_UM)) > 1e-6:
                raise SpecError(f"{path}: {name}.{key}: {entry[key]:g} um is off the kit's {ota5t.GRID_UM * 1000:g} nm grid")
            if entry[key] < ota5t.MINIMUM[key] - 1e-9:
                raise SpecError(f"{path}: {name}.{key}: {entry[key]:g} um is below the kit's least {ota5t.MINIMUM[key]:g} um")
    finger = spec["pair"]["finger_w"]
    if abs(finger / ota5t.PAIR_GRID_UM - round(finger / ota5t.PAIR_GRID_UM)) > 1e-6:
        raise SpecError(f"{path}: pair.finger_w: {finger:g} um is off the {ota5t.PAIR_GRID_UM * 1000:g} nm grid on which aal layout centres the pair")
    wanted = {"pair": "m1", "load": "m3", "unit.tail": "m5", "unit.switch": "men"} | {f"device.{name}": name for name in spec["device"]}
    for where, device in wanted.items():
        section, _, name = where.partition(".")
        kind = (spec[section][name] if name else spec[section])["kind"]
        if kind not in ota5t.KINDS:
            raise SpecError(f"{path}: {where}.kind: unknown device {kind!r} (known: {', '.join(ota5t.KINDS)})")
        if kind != ota5t.TOPOLOGY[device][0]:
            raise SpecError(f"{path}: {where}.kind: the stage needs a {ota5t.TOPOLOGY[device][0]} here, not {kind}")

    wiring_path = path.parent / spec["wiring"]
    if not wiring_path.is_file():
        raise SpecError(f"{path}: wiring: no such file {wiring_path}")
    spec["wiring"] = check_table(wiring_path, "", read_toml(wiring_path, SpecError), WIRING)["wiring"]
    limits_path = (path.parent / spec["limits"]).resolve() if limits is None else Path(limits)
    spec["limits_path"] = limits_path
    spec["limits_name"] = spec["limits"] if limits is None else str(limits)
    spec["source"] = str(path)
    spec["corners"], spec["rows"] = read_limits(limits_path, path)
    spec["units"] = round(units)
    return spec


def read_limits(path, spec_path):
    """Corners and rows of the locked limits file."""
    if not Path(path).is_file():
        raise SpecError(f"{spec_path}: limits: no such file {path}")
    data = read_toml(path, SpecError)
    corners, rows = data.get("corner"), data.get("spec")
    if not isinstance(corners, list) or not corners or not isinstance(rows, list) or not rows:
        raise SpecError(f"{path}: needs [[corner]] and [[spec]] entries")
    found = []
    for index, corner in enumerate(corners):
        for key, kind in (("name", str), ("process", str), ("vdd", (int, float)), ("temp", (int, float))):
            if not isinstance(corner.get(key), kind) or isinstance(corner.get(key), bool):
                raise SpecError(f"{path}: corner[{index}].{key}: missing or of the wrong type")
        for key in ("vcm", "vout"):
            if key in corner and (isinstance(corner[key], bool) or not isinstance(corner[key], (int, float))):
                raise SpecError(f"{path}: corner[{index}].{key}: must be a number in V")
        found.append({"name": corner["name"], "process": corner["process"], "vdd": float(corner["vdd"]), "temp": float(corner["temp"])}
                     | {key: corner[key] for key in ("res", "cap") if key in corner}
                     | {key: float(corner[key]) for key in ("vcm", "vout") if key in corner})
    for index, row in enumerate(rows):
        if not isinstance(row.get("name"), str) or not isinstance(row.get("figure"), str):
            raise SpecError(f"{path}: spec[{index}]: needs a name and a figure")
        if "min" not in row and "max" not in row:
            raise SpecError(f"{path}: spec[{index}] ({row['name']}): has neither min nor max")
    return found, rows


# tables

def table_folder(given):
    """The folder that holds the archives: the one given, or its tables/ folder."""
    given = Path(given)
    for folder in (given / "tables", given):
        if any(folder.glob("*.npz")):
            return folder
    return None


def characterize_command(spec):
    lengths = sorted(set(spec["pair"]["lengths"]) | set(spec["load"]["lengths"]) | {spec["unit"]["tail"]["l"]})
    processes = list(dict.fromkeys(corner["process"] for corner in spec["corners"]))
    temperatures = sorted({corner["temp"] for corner in spec["corners"]} | {REFERENCE["temp"]})
    devices = " ".join(f"--device {kind}" for kind in dict.fromkeys([spec["pair"]["kind"], spec["load"]["kind"]]))
    return (f"aal characterize {devices} --L {','.join(f'{value:g}' for value in lengths)} "
            f"--corners {','.join(processes)} --temps {','.join(f'{value:g}' for value in temperatures)} --mismatch 1000 --seed 1")


@dataclass
class Kit:
    """The tables, junctions and mismatch fit that the sizer reads, by device kind and process."""

    folder: Path
    tables: dict = field(default_factory=dict)
    junctions: dict = field(default_factory=dict)
    mismatch: dict = field(default_factory=dict)
    fingers: dict = field(default_factory=dict)


def load_kit(spec, given):
    command = characterize_command(spec)
    folder = table_folder(given)
    if folder is None:
        raise SizingError(f"no tables in {given} or {Path(given) / 'tables'}; run: {command}")
    held = sorted({path.stem.rsplit("_", 1)[0] for path in folder.glob("*.npz")})
    kinds = {spec["pair"]["kind"]: "pair.kind", spec["load"]["kind"]: "load.kind"}
    for kind, where in kinds.items():
        if kind not in held:
            raise SpecError(f"{spec['source']}: {where}: the tables in {folder} hold no {kind} (they hold {', '.join(held)})")
    processes = list(dict.fromkeys([REFERENCE["process"]] + [corner["process"] for corner in spec["corners"]]))
    kit = Kit(folder)
    for kind in kinds:
        for process in processes:
            try:
                kit.tables[kind, process] = tables.load(folder, kind, process)
                kit.junctions[kind, process] = tables.load_junctions(folder, kind, process)
            except tables.TableError as error:
                raise SizingError(str(error) if "aal characterize" in str(error) else f"{error}; run: {command}") from None
    for corner in spec["corners"] + [REFERENCE | {"name": "reference"}]:
        for kind in kinds:
            table = kit.tables[kind, corner["process"]]
            if not any(abs(value - corner["temp"]) < 1e-9 for value in table.temperatures):
                raise SizingError(f"{table.path}: {corner['temp']:g} C is not characterised (corner {corner['name']}); run: {command}")
    for kind, where in ((spec["pair"]["kind"], "pair"), (spec["load"]["kind"], "load"), (spec["unit"]["tail"]["kind"], "unit.tail")):
        table = kit.tables[kind, REFERENCE["process"]]
        lengths = spec[where]["lengths"] if where in ("pair", "load") else [spec["unit"]["tail"]["l"]]
        for length in lengths:
            if not any(abs(value - length) < 1e-9 for value in table.lengths):
                known = ", ".join(f"{value:g}" for value in table.lengths)
                key = f"{where}.lengths" if where in ("pair", "load") else "unit.tail.l"
                raise SpecError(f"{spec['source']}: {key}: L {length:g} um is not characterised in {folder} ({known})")
    kit.mismatch = load_mismatch(folder, kinds, command)
    characterised = float(kit.tables[spec["pair"]["kind"], REFERENCE["process"]].sidecar["grid"]["finger_um"])
    if abs(spec["pair"]["finger_w"] - characterised) > 1e-9:
        scale_fingers(spec, kit, characterised)
    return kit


# pair fingers of another width than the tables'

FINGER_VSD = 0.5
FET_MODEL = "sky130_fd_pr__{}"


class FingerTable:
    """A table read for fingers of another width: the kit bins its models by width, so a wider finger carries another
    current per um at the same bias. Its current per width is scaled by the ratio measured at each length and
    temperature; gm/ID, gm/gds and the capacitances per width are read unchanged."""

    def __init__(self, table, factors):
        self.table, self.factors = table, factors

    def __getattr__(self, name):
        return getattr(self.table, name)

    def factor(self, length, temperature):
        """The ratio at the pair's lengths; other devices of the kind keep the tables' current per width."""
        if not any(abs(l - length) < 1e-9 for l, _ in self.factors):
            return 1.0
        found = next((factor for (l, t), factor in self.factors.items()
                      if abs(l - length) < 1e-9 and abs(t - temperature) < 1e-9), None)
        if found is None:
            raise SizingError(f"no measured finger ratio at L {length:g} um and {temperature:g} C; the pair's fingers "
                              "are scaled only at the temperatures of the specification's corners")
        return found

    def value(self, quantity, length, temperature, vgs, vds):
        found = self.table.value(quantity, length, temperature, vgs, vds)
        return found * self.factor(length, temperature) if quantity == "id_w" else found

    def plane(self, quantity, length, temperature):
        found = self.table.plane(quantity, length, temperature)
        return found * self.factor(length, temperature) if quantity == "id_w" else found


def finger_deck(spec, table, corner, characterised):
    """One finger of the pair's width and one of the tables' at each candidate length, at the pair's gm/ID."""
    kind, finger = spec["pair"]["kind"], spec["pair"]["finger_w"]
    lines = [f"* pair fingers of {finger:g} and {characterised:g} um at {corner['process']}, {corner['temp']:g} C",
             f".lib {ngspice.kit_library()} {corner['process']}", f".temp {corner['temp']:g}", "vs s 0 1.8",
             f"vd d 0 {1.8 - FINGER_VSD:g}"]
    for index, length in enumerate(spec["pair"]["lengths"]):
        try:
            vsg = table.vgs_at_gm_id(spec["pair"]["gm_id"], length, corner["temp"], FINGER_VSD)
        except tables.TableError as error:
            raise TargetError(str(error)) from None
        lines += [f"vg{index} g{index} 0 {1.8 - vsg:.6f}",
                  f"vw{index} d wide{index} 0", f"vc{index} d narrow{index} 0",
                  f"xw{index} wide{index} g{index} s s {FET_MODEL.format(kind)} w={finger:g} l={length:g}",
                  f"xc{index} narrow{index} g{index} s s {FET_MODEL.format(kind)} w={characterised:g} l={length:g}"]
    lines += [".control", "op"] + [f"print i(vw{index}) i(vc{index})" for index in range(len(spec["pair"]["lengths"]))]
    return "\n".join(lines + [".endc", ".end", ""])


def scale_fingers(spec, kit, characterised):
    """Measure the current per um of one pair finger against one of the tables' at every corner's process and
    temperature, and read the pair's kind through a FingerTable from then on."""
    kind = spec["pair"]["kind"]
    wanted = {}
    for corner in [REFERENCE] + spec["corners"]:
        wanted.setdefault(corner["process"], set()).add(corner["temp"])
    jobs = [(process, temperature) for process, temps in wanted.items() for temperature in sorted(temps)]
    with tempfile.TemporaryDirectory(prefix="aal-fingers-") as runs:
        def run(job):
            process, temperature = job
            deck = finger_deck(spec, kit.tables[kind, process], {"process": process, "temp": temperature}, characterised)
            return ngspice.run(deck, Path(runs) / f"{process}_{temperature:g}", "fingers.sp")

        try:
            outputs = ngspice.pool([lambda job=job: run(job) for job in jobs], 2)
        except ngspice.NgspiceError as error:
            raise SizingError(str(error)) from None
    factors = {}
    for (process, temperature), output in zip(jobs, outputs):
        for index, length in enumerate(spec["pair"]["lengths"]):
            found = re.search(rf"^i\(vw{index}\)\s*=\s*(\S+)\s*$.*?^i\(vc{index}\)\s*=\s*(\S+)", output, re.M | re.S)
            try:
                wide, narrow = (abs(float(value)) for value in found.groups())
            except (AttributeError, ValueError):
                raise SizingError(f"pair fingers at {process} {temperature:g} C: the run printed no currents at "
                                  f"L {length:g} um") from None
            if not (wide > 0 and narrow > 0):
                raise SizingError(f"pair fingers at {process} {temperature:g} C: no current at L {length:g} um")
            factor = (wide / spec["pair"]["finger_w"]) / (narrow / characterised)
            factors.setdefault(process, {})[length, temperature] = factor
            kit.fingers[f"{process} {temperature:g} C L {length:g}"] = factor
    for process, found in factors.items():
        kit.tables[kind, process] = FingerTable(kit.tables[kind, process], found)


def load_mismatch(folder, kinds, command):
    path = folder / "mismatch.json"
    try:
        record = json.loads(path.read_text())
        devices = record["devices"]
        fits = {kind: (float(devices[kind]["avt_mv_um"]), float(devices[kind]["abeta_pct_um"])) for kind in kinds}
        held = record["models"]["sha256"]
    except FileNotFoundError:
        raise SizingError(f"{path}: no such file; run: {command}") from None
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise SizingError(f"{path}: not a mismatch fit of {', '.join(kinds)} ({error!r}); run: {command}") from None
    try:
        wanted = ngspice.sha256([ngspice.kit_library()])
    except ngspice.NgspiceError as error:
        raise SizingError(f"{path}: can't compare with the kit's models ({error})") from None
    if held != wanted:
        raise SizingError(f"{path}: fitted on other models; run: {command}")
    return fits


# one device read from the tables

@dataclass
class Device:
    kind: str
    w: float
    l: float
    fingers: int = 1

    @property
    def width(self):
        return self.w * self.fingers


def look(table, device, temperature, vgs, vds):
    """Current, gm, gds and capacitances of a whole device at one bias, from the per-width tables."""
    per_w = table.value("id_w", device.l, temperature, vgs, vds)
    current = per_w * device.width
    gm = table.value("gm_id", device.l, temperature, vgs, vds) * current
    gds = gm / table.value("gm_gds", device.l, temperature, vgs, vds)
    caps = {key: table.value(f"{key}_w", device.l, temperature, vgs, vds) * device.width for key in ("cgg", "cgd", "cdg", "cdd")}
    return {"id": current, "gm": gm, "gds": gds, "vgs": vgs, "vds": vds} | caps


def current(table, device, temperature, vgs, vds):
    return table.value("id_w", device.l, temperature, vgs, vds) * device.width


def bisect(function, low, high, what):
    """The root of a rising function between low and high."""
    if function(low) > 0 or function(high) < 0:
        raise SizingError(f"operating point: {what} has no solution between {low:g} and {high:g} V")
    for _ in range(80):
        middle = (low + high) / 2
        if function(middle) > 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def vgs_for(table, device, temperature, wanted, vds=None, what="device"):
    """The gate voltage at which a device carries the wanted current, at a fixed VDS or as a diode."""
    top = float(table.vgs[-1])

    def excess(vgs):
        return math.log(current(table, device, temperature, vgs, vgs if vds is None else vds)) - math.log(wanted)

    return bisect(excess, float(table.vgs[1]), top, what)


def switch_drop(table, unit, temperature, vdd, carried):
    """The drop of an enable switch unit that is fully on, from the table at its own length or scaled from the shortest."""
    lengths = sorted(table.lengths)
    length = next((value for value in lengths if abs(value - unit.l) < 1e-9), lengths[0])
    step = float(table.vds[1])
    conductance = table.value("id_w", length, temperature, min(vdd, float(table.vgs[-1])), step) / step * unit.w * length / unit.l
    return carried / conductance


# operating point

def operating_point(spec, kit, sizes, corner):
    """Node voltages, currents and every device's bias at one corner, with the pair balanced and out at the common
    mode, or at the corner's own common mode and output where it gives them."""
    process, temperature, vdd = corner["process"], corner["temp"], corner["vdd"]
    p, n = kit.tables[sizes["m1"].kind, process], kit.tables[sizes["m3"].kind, process]
    vcm, iref = corner.get("vcm", spec["stage"]["vcm"]), spec["stage"]["iref_ua"] * 1e-6
    units = spec["units"]
    tail_unit, switch_unit = sizes["mr"], sizes["menr"]
    vout = corner.get("vout", vcm)

    drop_r = switch_drop(p, switch_unit, temperature, vdd, iref)
    vsg_r = vgs_for(p, tail_unit, temperature, iref, what="the reference diode MR")
    itail = units * iref
    vsd1, solved = 0.8, False
    for _ in range(SOLVE_STEPS):
        drop_5 = switch_drop(p, switch_unit, temperature, vdd, itail / units)
        vgs3 = vgs_for(n, sizes["m3"], temperature, itail / 2, what="the load diode M3")
        vmir = vgs3
        vsg1 = vgs_for(p, sizes["m1"], temperature, itail / 2, vds=vsd1, what="the input pair")
        vtail = vcm + vsg1
        vsd1 = vtail - vmir
        vsd5 = vdd - drop_5 - vtail
        if vsd1 <= 0 or vsd5 <= 0:
            raise SizingError(f"operating point at {corner['name']}: no headroom (VSD of the pair {vsd1:.3f} V, "
                              f"of the tail {vsd5:.3f} V)")
        vsg5 = vsg_r + drop_r - drop_5
        new = current(p, sizes["m5"], temperature, vsg5, vsd5)
        if abs(new - itail) <= SOLVE_TOLERANCE * itail:
            itail, solved = new, True
            break
        itail = new
    if not solved:
        raise SizingError(f"operating point at {corner['name']}: the tail current did not settle in {SOLVE_STEPS} steps")

    devices = {
        "m1": look(p, sizes["m1"], temperature, vsg1, vsd1),
        "m2": look(p, sizes["m2"], temperature, vsg1, vtail - vout),
        "m3": look(n, sizes["m3"], temperature, vgs3, vgs3),
        "m4": look(n, sizes["m4"], temperature, vgs3, vout),
        "m5": look(p, sizes["m5"], temperature, vsg5, vsd5),
        "mr": look(p, sizes["mr"], temperature, vsg_r, vsg_r),
    }
    junction = {}
    for name, net, reverse in (("m1", "mir", vtail - vmir), ("m2", "out", vtail - vout), ("m3", "mir", vmir),
                               ("m4", "out", vout), ("m5", "tail", vdd - drop_5 - vtail)):
        device = sizes[name]
        geometry = ota5t.junctions({"w": device.w, "fingers": device.fingers}, name)
        table = kit.junctions[device.kind, process]
        junction[name] = device.fingers * table.capacitance(temperature, min(max(reverse, 0.0), 1.8), geometry["ad"],
                                                             geometry["pd"], device.w)
        devices[name]["cj"] = junction[name]
    return {"nodes": {"tail": vtail, "mir": vmir, "out": vout, "ibias": vdd - drop_r - vsg_r, "s5": vdd - drop_5},
            "itail": itail, "iref": iref, "drops": {"men": drop_5, "menr": drop_r}, "devices": devices}


# small-signal model

def stage_network(point, wiring, cload, inp="inp", inn="inn", prefix=""):
    """The stage's tail, mirror and output nodes with every device's conductances and capacitances."""
    net = Network()
    d = point["devices"]
    tail, mir, out = (f"{prefix}{node}" for node in ("tail", "mir", "out"))

    def mos(device, drain, gate, source, junction=0.0):
        # the drain charge follows the gate by cdg, not by the reciprocal cgd that the capacitor below carries
        net.transconductance(drain, source, gate, source, device["gm"], device["cgd"] - device["cdg"])
        net.admittance(drain, source, device["gds"])
        net.admittance(gate, source, 0.0, device["cgg"] - device["cgd"])
        net.admittance(gate, drain, 0.0, device["cgd"])
        net.admittance(drain, source, 0.0, device["cdd"] - device["cgd"] + junction)

    mos(d["m1"], mir, inp, tail, d["m1"]["cj"])
    mos(d["m2"], out, inn, tail, d["m2"]["cj"])
    mos(d["m3"], mir, mir, "0", d["m3"]["cj"])
    mos(d["m4"], out, mir, "0", d["m4"]["cj"])
    net.admittance(tail, "0", d["m5"]["gds"], d["m5"]["cdd"] + d["m5"]["cj"])
    net.admittance(out, "0", 0.0, cload + wiring["out"])
    net.admittance(mir, "0", 0.0, wiring["mir"])
    return net, [tail, mir, out]


def open_loop(point, wiring, cload):
    """v(out) for 1 V on inp with inn held, as the ac bench drives the stage."""
    net, nodes = stage_network(point, wiring, cload)
    return lambda f: net.solve(nodes, {"inp": 1.0, "inn": 0.0}, f)["out"]


def replica_admittance(point, wiring, cload):
    """The admittance that a replica stage's inverting input puts on the net that drives it."""
    net, nodes = stage_network(point, wiring, cload)
    m2 = point["devices"]["m2"]

    def admittance(f):
        v = net.solve(nodes, {"inp": 0.0, "inn": 1.0}, f)
        s = 2j * math.pi * f
        return s * (m2["cgg"] - m2["cgd"]) * (1 - v["tail"]) + s * m2["cgd"] * (1 - v["out"])

    return admittance


def loop_gain(point, wiring, cload):
    """The unity-feedback loop gain as the loop bench measures it, with the replica's input on the output."""
    net, nodes = stage_network(point, wiring, cload)
    replica = replica_admittance(point, wiring, cload)

    def gain(f):
        extra = Network()
        extra.admittances, extra.sources = list(net.admittances), list(net.sources)
        y = replica(f)
        s = 2j * math.pi * f
        extra.admittance("out", "0", y.real, y.imag / s.imag)
        return -extra.solve(nodes, {"inp": 0.0, "inn": 1.0}, f)["out"]

    return gain


# predictions

def offset(spec, kit, sizes, point):
    """Systematic offset of the buffer and the sigma of the random offset, in mV."""
    d = point["devices"]
    avt_p, abeta_p = kit.mismatch[sizes["m1"].kind]
    avt_n, abeta_n = kit.mismatch[sizes["m3"].kind]
    area_pair = sizes["m1"].width * sizes["m1"].l
    area_load = sizes["m3"].width * sizes["m3"].l
    gm1, gm3 = d["m1"]["gm"], d["m3"]["gm"]
    half = point["itail"] / 2
    threshold = 2 * (avt_p ** 2 / area_pair + (gm3 / gm1) ** 2 * avt_n ** 2 / area_load)
    beta = 2 * (half / gm1 * 1e3) ** 2 * ((abeta_p / 100) ** 2 / area_pair + (abeta_n / 100) ** 2 / area_load)
    sigma = math.sqrt(threshold + beta)
    systematic = (d["m2"]["id"] - d["m4"]["id"]) / d["m2"]["gm"] * 1e3
    return systematic, sigma


def startup(kit, sizes, point, corner, cout):
    """Enable high to out within 1 % of its final value: the reference node charges, then the buffer slews and settles."""
    p = kit.tables[sizes["mr"].kind, corner["process"]]
    temperature = corner["temp"]
    d = point["devices"]
    cbias = d["m5"]["cgg"] + d["mr"]["cgg"] + d["mr"]["cdd"] - d["mr"]["cgd"]
    grid = np.array(p.vgs[1:], float)
    diode = np.log([current(p, sizes["mr"], temperature, v, v) for v in grid])
    tail = np.log([current(p, sizes["m5"], temperature, v, d["m5"]["vds"]) for v in grid])
    final = point["nodes"]["out"]
    gm_id = d["m1"]["gm"] / d["m1"]["id"]
    vsg, out = 0.0, 0.0
    for step in range(1, STARTUP_STEPS + 1):
        carried = math.exp(np.interp(vsg, grid, diode)) if vsg >= grid[0] else 0.0
        vsg += (point["iref"] - carried) / cbias * STARTUP_STEP_S
        supplied = math.exp(np.interp(vsg, grid, tail)) if vsg >= grid[0] else 0.0
        out += supplied * math.tanh(gm_id * (final - out) / 2) / cout * STARTUP_STEP_S
        if abs(out - final) <= SETTLE_BAND * abs(final):
            return step * STARTUP_STEP_S * 1e6
    return STARTUP_STEPS * STARTUP_STEP_S * 1e6


def thermal_noise(point, temperature):
    d = point["devices"]
    kt = BOLTZMANN * (temperature + 273.15)
    density = 2 * 4 * kt * THERMAL_GAMMA / d["m1"]["gm"] * (1 + d["m3"]["gm"] / d["m1"]["gm"])
    return math.sqrt(density) * 1e9


def predict(spec, kit, sizes, corner, wiring_ff):
    """Every figure of the limits file at one corner, and the operating point behind them."""
    point = operating_point(spec, kit, sizes, corner)
    cload = spec["stage"]["cload_pf"] * 1e-12
    wiring = {net: value * 1e-15 for net, value in wiring_ff.items()}
    forward = open_loop(point, wiring, cload)
    unresolved = {}
    try:
        ugf = crossing(forward)
    except ValueError as error:
        ugf, unresolved["ugf_mhz"] = math.nan, f"small-signal model at {corner['name']}: {error}"
    try:
        loop = loop_gain(point, wiring, cload)
        crossover = crossing(loop)
        phase_margin = 180 + phase_at(loop, crossover)
    except ValueError as error:
        crossover = phase_margin = math.nan
        unresolved["pm_deg"] = f"small-signal model at {corner['name']}: {error}"
    d = point["devices"]
    cout = cload + wiring["out"] + sum(d[name]["cdd"] + d[name]["cj"] for name in ("m2", "m4"))
    systematic, sigma = offset(spec, kit, sizes, point)
    figures = {
        "gain_db": 20 * math.log10(abs(forward(10.0))),
        "ugf_mhz": ugf / 1e6,
        "pm_deg": phase_margin,
        "crossover_mhz": crossover / 1e6,
        "offset_mv": abs(systematic) + 3 * sigma,
        "offset_mean_mv": systematic,
        "offset_sigma_mv": sigma,
        "idd_ua": (point["itail"] + point["iref"]) * 1e6,
        "settle_us": startup(kit, sizes, point, corner, cout),
        "vn_nv": thermal_noise(point, corner["temp"]),
        "unresolved": unresolved,
    }
    return figures, point


def margin(row, value):
    """How far a figure lies inside its row, as a fraction of the limit; negative is a miss."""
    found = []
    if "min" in row:
        found.append((value - row["min"]) / abs(row["min"]))
    if "max" in row:
        found.append((row["max"] - value) / abs(row["max"]))
    return min(found)


def binding_rows(spec):
    rows = [row for row in spec["rows"] if not row.get("stretch")]
    for row in rows:
        if row["figure"] not in FIGURES:
            raise SizingError(f"{spec['limits_path']}: row {row['name']}: the sizer has no prediction of {row['figure']}")
    return rows


# the search

@dataclass
class Candidate:
    pair_l: float
    load_l: float
    fingers: int = 0
    load_w: float = 0.0
    figures: dict = field(default_factory=dict)
    points: dict = field(default_factory=dict)
    margins: dict = field(default_factory=dict)
    misses: list = field(default_factory=list)
    error: str = ""

    @property
    def least(self):
        return min(self.margins.values()) if self.margins else -math.inf

    @property
    def area(self):
        return 2 * self.fingers * self.pair_w * self.pair_l + 2 * self.load_fingers * self.load_w * self.load_l

    pair_w: float = 0.0
    load_fingers: int = 1


def round_fingers(width, finger_w):
    """Whole fingers that the common-centroid array draws with every drain shared: a multiple of four."""
    count = math.ceil(width / finger_w - 1e-9)
    return max(PAIR_LEAST, PAIR_STEP * math.ceil(count / PAIR_STEP))


def on_grid(width):
    return round(math.floor(width / GRID_UM + 0.5) * GRID_UM, 3)


def device_set(spec, candidate, exact=None):
    """The stage's devices for a candidate; exact gives unrounded pair and load widths for the first pass."""
    unit, switch = spec["unit"]["tail"], spec["unit"]["switch"]
    pair_w = spec["pair"]["finger_w"]
    if exact:
        pair = Device(spec["pair"]["kind"], exact["pair"], candidate.pair_l, 1)
        load = Device(spec["load"]["kind"], exact["load"], candidate.load_l, 1)
    else:
        pair = Device(spec["pair"]["kind"], pair_w, candidate.pair_l, candidate.fingers)
        load = Device(spec["load"]["kind"], candidate.load_w, candidate.load_l, spec["load"]["fingers"])
    return {
        "m1": pair, "m2": pair, "m3": load, "m4": load,
        "m5": Device(unit["kind"], unit["w"], unit["l"], spec["units"]),
        "mr": Device(unit["kind"], unit["w"], unit["l"], 1),
        "men": Device(switch["kind"], switch["w"], switch["l"], spec["units"]),
        "menr": Device(switch["kind"], switch["w"], switch["l"], 1),
    }


def widths_at_reference(spec, kit, candidate, vsd_pair, vds_load):
    """Pair and load widths at the wanted gm/ID on the upper branch, at tt and 27 C and the given drain voltages."""
    temperature = REFERENCE["temp"]
    p = kit.tables[spec["pair"]["kind"], REFERENCE["process"]]
    n = kit.tables[spec["load"]["kind"], REFERENCE["process"]]
    half = spec["stage"]["itail_ua"] * 1e-6 / 2
    try:
        vsg = p.vgs_at_gm_id(spec["pair"]["gm_id"], candidate.pair_l, temperature, vsd_pair)
        pair = half / p.value("id_w", candidate.pair_l, temperature, vsg, vsd_pair)
        vgs = vds_load
        for _ in range(SOLVE_STEPS):
            vgs, before = n.vgs_at_gm_id(spec["load"]["gm_id"], candidate.load_l, temperature, vgs), vgs
            if abs(vgs - before) < 1e-6:
                break
        load = half / n.value("id_w", candidate.load_l, temperature, vgs, vgs)
    except tables.TableError as error:
        raise TargetError(str(error)) from None
    return pair, load


def size_candidate(spec, kit, candidate):
    """Widths for one pair of lengths, then the predictions at every corner at the rounded sizes."""
    reference = REFERENCE | {"name": "tt 27 C", "vdd": spec["corners"][0]["vdd"]}
    pair, load = widths_at_reference(spec, kit, candidate, 0.85, 0.75)
    point = operating_point(spec, kit, device_set(spec, candidate, {"pair": pair, "load": load}), reference)
    pair, load = widths_at_reference(spec, kit, candidate, point["devices"]["m1"]["vds"], point["devices"]["m3"]["vds"])
    candidate.pair_w = spec["pair"]["finger_w"]
    candidate.fingers = round_fingers(pair, candidate.pair_w)
    candidate.load_fingers = spec["load"]["fingers"]
    candidate.load_w = max(ota5t.MINIMUM["w"], on_grid(load / candidate.load_fingers))
    sizes = device_set(spec, candidate)
    wiring = {"out": spec["wiring"]["out_ff_per_finger"] * candidate.fingers,
              "mir": spec["wiring"]["mir_ff_per_finger"] * candidate.fingers}
    rows = binding_rows(spec)
    for corner in spec["corners"]:
        figures, point = predict(spec, kit, sizes, corner, wiring)
        candidate.figures[corner["name"]] = figures
        candidate.points[corner["name"]] = point
        for row in rows:
            # a comparator's stage may have no unity-gain crossing, which only a row that judges it needs
            if FIGURES[row["figure"]] in figures["unresolved"]:
                raise SizingError(figures["unresolved"][FIGURES[row["figure"]]])
            value = figures[FIGURES[row["figure"]]]
            here = margin(row, value)
            candidate.margins[row["name"]] = min(candidate.margins.get(row["name"], math.inf), here)
            if here < 0:
                candidate.misses.append((row["name"], corner["name"], value))
    return candidate


def choose(candidates):
    """The candidate with the largest smallest margin, ties going to the smaller gate area."""
    sized = [candidate for candidate in candidates if not candidate.error]
    if not sized:
        raise SizingError("no candidate could be sized: " + "; ".join(f"pair L {c.pair_l:g}, load L {c.load_l:g}: {c.error}"
                                                                        for c in candidates))
    return max(sized, key=lambda candidate: (round(candidate.least, 9), -candidate.area))


def search(spec, kit):
    candidates = []
    for pair_l in spec["pair"]["lengths"]:
        for load_l in spec["load"]["lengths"]:
            candidate = Candidate(pair_l, load_l)
            try:
                size_candidate(spec, kit, candidate)
            except TargetError:
                raise
            except SizingError as error:
                candidate.error = str(error)
            candidates.append(candidate)
    return candidates, choose(candidates)


# output

def stage_sizes(spec, chosen):
    """The sizes record that the views are written from."""
    devices = {name: {"kind": device.kind, "w": device.w, "l": device.l, "fingers": device.fingers}
               for name, device in device_set(spec, chosen).items()}
    devices |= {name: dict(entry) for name, entry in spec["device"].items()}

    stage = {"cell": ota5t.CELL, "vdd": spec["corners"][0]["vdd"], "vcm": spec["stage"]["vcm"],
             "iref_ua": spec["stage"]["iref_ua"], "cload_pf": spec["stage"]["cload_pf"]}
    return ota5t.sizes_from(spec["source"], stage, devices)


def prediction_record(spec, kit, candidates, chosen):
    def rounded(value):
        if isinstance(value, float):
            return float(f"{value:.6g}") if math.isfinite(value) else None
        return value

    corners = {}
    for corner in spec["corners"]:
        point = chosen.points[corner["name"]]
        devices = {name: {key: rounded(value) for key, value in device.items()} for name, device in point["devices"].items()}
        corners[corner["name"]] = {
            "process": corner["process"], "temp": corner["temp"], "vdd": corner["vdd"]}
        corners[corner["name"]] |= {key: corner[key] for key in ("vcm", "vout") if key in corner} | {
            "figures": {figure: rounded(chosen.figures[corner["name"]][key]) for figure, key in FIGURES.items()}
            | {"offset.mean_mv": rounded(chosen.figures[corner["name"]]["offset_mean_mv"]),
               "offset.sigma_mv": rounded(chosen.figures[corner["name"]]["offset_sigma_mv"]),
               "loop.crossover_mhz": rounded(chosen.figures[corner["name"]]["crossover_mhz"])},
            "nodes": {key: rounded(value) for key, value in point["nodes"].items()},
            "itail_ua": rounded(point["itail"] * 1e6),
            "devices": devices,
        }
    return {
        "generator": "aal size ota5t --spec",
        "spec": spec["source"],
        "limits": spec["limits_name"],
        "tables": str(kit.folder),
        "finger_current_ratio": {name: rounded(value) for name, value in kit.fingers.items()},
        "choice": {"pair_l": chosen.pair_l, "fingers": chosen.fingers, "finger_w": chosen.pair_w,
                   "load_l": chosen.load_l, "load_w": chosen.load_w, "load_fingers": chosen.load_fingers},
        "margins": {name: rounded(value) for name, value in chosen.margins.items()},
        "misses": [{"row": row, "corner": corner, "value": rounded(value)} for row, corner, value in chosen.misses],
        "corners": corners,
        "candidates": [{"pair_l": c.pair_l, "load_l": c.load_l, "fingers": c.fingers, "load_w": c.load_w,
                        "margins": {name: rounded(value) for name, value in c.margins.items()}, "error": c.error}
                       for c in candidates],
    }


def report(spec, kit, candidates, chosen):
    rows = binding_rows(spec)
    names = [row["name"] for row in rows]
    corners = ", ".join(f"{c['name']} ({c['process']}, {c['temp']:g} C)" for c in spec["corners"])
    lines = [f"ota5t sized from {spec['source']} with the tables in {kit.folder}",
             f"rows and corners from {spec['limits_name']}: {corners}",
             f"wiring per pair finger: {spec['wiring']['out_ff_per_finger']:g} fF on out, "
             f"{spec['wiring']['mir_ff_per_finger']:g} fF on mir ({spec['wiring']['run']})"]
    if kit.fingers:
        lines.append(f"pair fingers of {spec['pair']['finger_w']:g} um: current per um against the tables' fingers "
                     f"scaled by " + ", ".join(f"{value:.3f} ({name})" for name, value in kit.fingers.items()))
    lines += ["",
             "candidates: worst-corner margin of each binding row, in percent of its limit",
             "  pair L  fingers  load L  load W  " + "  ".join(f"{name:>12}" for name in names) + "       least"]
    for c in candidates:
        mark = "*" if c is chosen else " "
        if c.error:
            fingers, width = (f"{c.fingers:7d}", f"{c.load_w:6g}") if c.fingers else ("", "")
            lines.append(f"{mark} {c.pair_l:5g}  {fingers:7}  {c.load_l:6g}  {width:6}  not sized: {c.error}")
            continue
        lines.append(f"{mark} {c.pair_l:5g}  {c.fingers:7d}  {c.load_l:6g}  {c.load_w:6g}  "
                     + "  ".join(f"{100 * c.margins[name]:12.1f}" for name in names) + f"  {100 * c.least:10.1f}")
    lines += ["", f"chosen: pair L {chosen.pair_l:g} um, {chosen.fingers} fingers of {chosen.pair_w:g} um a side; "
                  f"load L {chosen.load_l:g} um, {chosen.load_fingers} finger{'s' if chosen.load_fingers != 1 else ''} "
                  f"of {chosen.load_w:g} um a side", "",
              "predicted at each corner",
              "  figure                      " + "  ".join(f"{c['name']:>9}" for c in spec["corners"])]
    shown = [("DC gain (dB)", "gain_db", 2), ("unity-gain frequency (MHz)", "ugf_mhz", 2), ("phase margin (deg)", "pm_deg", 1),
             ("offset |mean| + 3 sigma (mV)", "offset_mv", 2), ("offset mean (mV)", "offset_mean_mv", 2),
             ("offset sigma (mV)", "offset_sigma_mv", 3), ("supply current (uA)", "idd_ua", 2), ("start-up (us)", "settle_us", 2),
             ("thermal noise (nV/rtHz)", "vn_nv", 1)]
    for label, key, digits in shown:
        lines.append(f"  {label:28}" + "  ".join(f"{chosen.figures[c['name']][key]:9.{digits}f}" for c in spec["corners"]))
    for label, key in (("tail (V)", "tail"), ("mir (V)", "mir")):
        lines.append(f"  {label:28}" + "  ".join(f"{chosen.points[c['name']]['nodes'][key]:9.3f}" for c in spec["corners"]))
    lines.append("")
    if chosen.misses:
        for row, corner, value in chosen.misses:
            limit = next(r for r in rows if r["name"] == row)
            bound = " and ".join(f"{'>=' if key == 'min' else '<='} {limit[key]:g}" for key in ("min", "max") if key in limit)
            lines.append(f"predicted miss: {row} at {corner}: {value:.4g} {limit.get('unit', '')} against {bound}")
    else:
        lines.append("predicted misses: none")
    return "\n".join(lines)


def size(spec_path, tables_folder, out):
    """Size the stage, print the report, and write the views and prediction.json; returns the folder."""
    spec = read_spec(spec_path)
    kit = load_kit(spec, tables_folder)
    candidates, chosen = search(spec, kit)
    print(report(spec, kit, candidates, chosen))
    folder = ota5t.write_views(stage_sizes(spec, chosen), out,
                               extra={"prediction.json": json.dumps(prediction_record(spec, kit, candidates, chosen), indent=1) + "\n"})
    return folder
