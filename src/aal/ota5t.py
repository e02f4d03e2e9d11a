"""The ota5t stage: its topology, a sizes file, and the netlist, benches and pin list written from it."""

import json
import math
import os
import shutil
import tempfile
from pathlib import Path

import jinja2

from .layout.geometry import SD_END_UM, SD_INNER_UM
from .specfile import read_toml

CELL = "ota5t"
PORTS = ("vdd", "vss", "inp", "inn", "out", "ibias", "en")
KINDS = ("pfet_01v8", "nfet_01v8")
GRID_UM = 0.005
PAIR_GRID_UM = 0.01
PAIR = ("m1", "m2")
END_DRAINS = ("m3",)
MINIMUM = {"w": 0.42, "l": 0.15}

# name: kind, drain, gate, source, bulk, label
TOPOLOGY = {
    "m1": ("pfet_01v8", "mir", "inp", "tail", "tail", "input pair"),
    "m2": ("pfet_01v8", "out", "inn", "tail", "tail", "input pair"),
    "m3": ("nfet_01v8", "mir", "mir", "vss", "vss", "mirror load"),
    "m4": ("nfet_01v8", "out", "mir", "vss", "vss", "mirror load"),
    "m5": ("pfet_01v8", "tail", "ibias", "s5", "vdd", "tail mirror"),
    "mr": ("pfet_01v8", "ibias", "ibias", "sr", "vdd", "tail mirror"),
    "men": ("pfet_01v8", "s5", "en_b", "vdd", "vdd", "enable switches"),
    "menr": ("pfet_01v8", "sr", "en_b", "vdd", "vdd", "enable switches"),
    "mpu": ("pfet_01v8", "ibias", "en", "vdd", "vdd", "power-down"),
    "mcl": ("nfet_01v8", "out", "en_b", "vss", "vss", "power-down"),
    "minvp": ("pfet_01v8", "en_b", "en", "vdd", "vdd", "enable inverter"),
    "minvn": ("nfet_01v8", "en_b", "en", "vss", "vss", "enable inverter"),
}
STAGE_KEYS = {"cell": str, "vdd": float, "vcm": float, "iref_ua": float, "cload_pf": float}
DEVICE_KEYS = {"kind": str, "w": float, "l": float, "fingers": int}
BENCHES = ("ac", "loop", "offset", "supply", "startup", "noise", "powerdown")
PINS = (
    ("vdd", "inout", "top"), ("vss", "inout", "bottom"), ("inp", "input", "left"), ("inn", "input", "left"),
    ("ibias", "input", "left"), ("en", "input", "left"), ("out", "output", "right"),
)


class SizesError(ValueError):
    """A sizes file that can't be used; the message names the file and the key."""


def _number(where, value, kind):
    if kind is int:
        if isinstance(value, bool) or not isinstance(value, int):
            raise SizesError(f"{where}: must be a whole number, not {value!r}")
        if value < 1:
            raise SizesError(f"{where}: must be 1 or more, not {value}")
        return value
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizesError(f"{where}: must be a number, not {value!r}")
    if value <= 0:
        raise SizesError(f"{where}: must be positive, not {value}")
    return float(value)


def _keys(path, prefix, table, wanted):
    if not isinstance(table, dict):
        raise SizesError(f"{path}: {prefix.rstrip('.')}: must be a table")
    if unknown := sorted(set(table) - set(wanted)):
        raise SizesError(f"{path}: {prefix}{unknown[0]}: unknown key (known: {', '.join(wanted)})")
    if missing := [key for key in wanted if key not in table]:
        raise SizesError(f"{path}: {prefix}{missing[0]}: missing")


def read_sizes(path):
    """The stage and its devices from a sizes file, checked whole before anything is written."""
    path = Path(path)
    data = read_toml(path, SizesError)
    _keys(path, "", data, ("stage", "device"))
    stage = data["stage"]
    _keys(path, "stage.", stage, STAGE_KEYS)
    if stage["cell"] != CELL:
        raise SizesError(f"{path}: stage.cell: must be {CELL!r}, not {stage['cell']!r}")
    stage = {key: stage[key] if kind is str else _number(f"{path}: stage.{key}", stage[key], kind) for key, kind in STAGE_KEYS.items()}
    return sizes_from(path, stage, data["device"])


def sizes_from(path, stage, table):
    """The stage's devices from a table of kind, w, l and fingers by name, checked against the topology."""
    _keys(path, "device.", table, TOPOLOGY)
    devices = {}
    for name, (kind, drain, gate, source_net, bulk, label) in TOPOLOGY.items():
        where = f"{path}: device.{name}"
        entry = table[name]
        _keys(path, f"device.{name}.", entry, DEVICE_KEYS)
        if entry["kind"] not in KINDS:
            raise SizesError(f"{where}.kind: unknown device {entry['kind']!r} (known: {', '.join(KINDS)})")
        if entry["kind"] != kind:
            raise SizesError(f"{where}.kind: the stage needs a {kind} here, not {entry['kind']}")
        device = {"kind": kind}
        for key in ("w", "l"):
            value = _number(f"{where}.{key}", entry[key], float)
            grid = PAIR_GRID_UM if name in PAIR else GRID_UM
            if abs(value / grid - round(value / grid)) > 1e-6:
                raise SizesError(f"{where}.{key}: {value} um is off the {grid * 1000:g} nm grid"
                                 + (" on which aal layout centres the pair" if name in PAIR else ""))
            if value < MINIMUM[key] - 1e-9:
                raise SizesError(f"{where}.{key}: {value} um is below the kit's least {MINIMUM[key]} um")
            device[key] = round(value, 3)
        device["fingers"] = _number(f"{where}.fingers", entry["fingers"], int)
        devices[name] = device | {"drain": drain, "gate": gate, "source": source_net, "bulk": bulk, "label": label}
    return {"source": str(path), "stage": stage, "devices": devices}


def junctions(device, name=""):
    """ad, as, pd and ps of one finger, as Magic extracts them: a shared strip is split between its two fingers.

    The load's diode M3 keeps a drain strip of its own at each end of its fingers in the interleaved load row.
    """
    w = device["w"]
    if device["fingers"] > 1 and name not in END_DRAINS:
        area, perimeter = w * SD_INNER_UM / 2, w + SD_INNER_UM
    else:
        area, perimeter = w * SD_END_UM, 2 * (w + SD_END_UM)
    return {"ad": area, "as": area, "pd": perimeter, "ps": perimeter}


def instance_lines(name, device):
    terminals = " ".join(device[key] for key in ("drain", "gate", "source", "bulk"))
    sizes = {"w": device["w"], "l": device["l"]} | junctions(device, name)
    values = " ".join(f"{key}={value:.6g}" for key, value in sizes.items())
    model = f"sky130_fd_pr__{device['kind']}"
    if device["fingers"] == 1:
        return [f"x{name} {terminals} {model} {values}"]
    return [f"x{name}_{index} {terminals} {model} {values}" for index in range(device["fingers"])]


def netlist(sizes, environment):
    groups = {}
    for name, device in sizes["devices"].items():
        groups.setdefault(device["label"], []).extend(instance_lines(name, device))
    chosen = [{"label": label, "lines": lines} for label, lines in groups.items()]
    return environment.get_template("ota5t.spice.j2").render(source=Path(sizes["source"]).name, groups=chosen)


def sizing_record(sizes):
    devices = {name: {key: value for key, value in device.items() if key != "label"} for name, device in sizes["devices"].items()}
    return {"cell": CELL, "ports": list(PORTS), "stage": sizes["stage"], "devices": devices, "source": sizes["source"]}


def pin_list():
    return "# name direction side\n" + "".join(f"{name} {direction} {side}\n" for name, direction, side in PINS)


def write_views(sizes, folder, extra=None):
    """Render every view, and any extra files by name, and swap them into the folder whole."""
    environment = jinja2.Environment(
        loader=jinja2.PackageLoader("aal", "templates"), undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    files = {f"{CELL}.spice": netlist(sizes, environment), f"{CELL}.pins": pin_list(),
             "sizing.json": json.dumps(sizing_record(sizes), indent=1) + "\n"}
    files |= {f"benches/{bench}.sp": environment.get_template(f"{bench}.sp.j2").render(**sizes["stage"]) for bench in BENCHES}
    return write_files(files | (extra or {}), folder)


def write_files(files, folder):
    """Write files by relative name into a fresh folder beside the target, then swap it in whole."""
    folder = Path(folder)
    folder.parent.mkdir(parents=True, exist_ok=True)
    staging = Path(tempfile.mkdtemp(prefix=f".{folder.name}-", dir=folder.parent))
    try:
        for name, text in files.items():
            (staging / name).parent.mkdir(parents=True, exist_ok=True)
            (staging / name).write_text(text)
        if folder.exists():
            old = Path(tempfile.mkdtemp(prefix=f".{folder.name}-old-", dir=folder.parent))
            os.replace(folder, old / folder.name)
            os.replace(staging, folder)
            shutil.rmtree(old)
        else:
            os.replace(staging, folder)
    except BaseException:
        shutil.rmtree(staging, ignore_errors=True)
        raise
    return folder
