"""Device sweeps of the kit's transistors into gm/ID tables, one archive per device and corner."""

import json
import math
import os
import re
import shutil
import sys
import tempfile
import threading
from pathlib import Path

import numpy as np

from . import ngspice
from .layout.geometry import SD_END_UM, SD_INNER_UM

DEVICES = {"pfet_01v8": -1, "nfet_01v8": 1}
FINGER_UM = 5.0
SPAN_V = 1.8
VGS_STEP_V = 0.01
VDS_STEP_V = 0.025
GRID = {"finger_um": FINGER_UM, "span_v": SPAN_V, "vgs_step_v": VGS_STEP_V, "vds_step_v": VDS_STEP_V}
SAVED = ("id", "gm", "gds", "cgg", "cgd", "cdd", "cdg", "vth", "cgso", "cgdo")
TABLES = ("id_w", "gm_id", "gm_gds", "ft", "cgg_w", "cgd_w", "cdg_w", "cdd_w")
GRID_TOLERANCE_V = 1e-6
JUNCTIONS = "junctions.json"
JUNCTION_STEP_V = 0.1
JUNCTION_LENGTH_UM = 1.0
JUNCTION_FIGURES = ("area_f_per_um2", "perimeter_f_per_um", "gate_edge_f_per_um")
JUNCTION_TOLERANCE = 1e-4


class CharacterizeError(ValueError):
    """A request or a run that can't give tables; nothing was written."""


def subcircuit(device):
    return f"sky130_fd_pr__{device}"


def probe(index, device, quantity):
    if quantity == "id":
        return f"i({ammeter(index)})"
    return f"@m.{instance(index)}.m{subcircuit(device)}[{quantity}]"


def axis(step):
    return np.round(np.arange(round(SPAN_V / step) + 1) * step, 9)


def parse_list(text, option):
    """Comma-separated numbers of one option, in order, with no repeats."""
    values = []
    for word in str(text).split(","):
        try:
            value = float(word)
        except ValueError:
            raise CharacterizeError(f"{option} {text!r}: {word.strip()!r} is not a number") from None
        if not math.isfinite(value):
            raise CharacterizeError(f"{option} {text!r}: {word.strip()!r} is not a finite number")
        if value in values:
            raise CharacterizeError(f"{option} {text!r}: {value:g} is given twice")
        values.append(value)
    return values


def parse_lengths(text):
    lengths = parse_list(text, "--L")
    if bad := [value for value in lengths if value <= 0]:
        raise CharacterizeError(f"--L {text!r}: a length must be positive, not {bad[0]:g}")
    return lengths


def parse_temperatures(text):
    temperatures = parse_list(text, "--temps")
    if bad := [value for value in temperatures if value <= -273.15]:
        raise CharacterizeError(f"--temps {text!r}: {bad[0]:g} C lies below absolute zero")
    return temperatures


def parse_corners(text, library):
    corners = [word.strip() for word in str(text).split(",")]
    known = [name for name in ngspice.library_sections(library) if not name.endswith("_mm") and name != "mc"]
    for corner in corners:
        if corner not in known:
            raise CharacterizeError(f"--corners: unknown corner {corner!r} (the kit's corners: {', '.join(known)})")
    if len(set(corners)) != len(corners):
        raise CharacterizeError(f"--corners {text!r}: a corner is given twice")
    return corners


def check_devices(devices):
    if not devices:
        raise CharacterizeError("give at least one --device")
    for device in devices:
        if device not in DEVICES:
            raise CharacterizeError(f"--device: unknown device {device!r} (known: {', '.join(DEVICES)})")
    if len(set(devices)) != len(devices):
        raise CharacterizeError("a --device is given twice")
    return list(devices)


def instance(index):
    return f"x{index + 1}"


def ammeter(index):
    return f"vm{index + 1}"


def junction_instance(index):
    return f"xj{index + 1}"


def junction_probe(index, device):
    return f"@m.{junction_instance(index)}.m{subcircuit(device)}[capbd]"


def saves(vectors):
    return ["save " + " ".join(vectors[start:start + 8]) for start in range(0, len(vectors), 8)]


def junction_instances(device, length):
    """The drain-junction fingers on their own drain node dj, with gate, source and bulk at ground."""
    lines = []
    for index, sizes in enumerate(junction_geometries().values()):
        drawn = "" if sizes is None else " ad={0:g} as={0:g} pd={1:g} ps={1:g}".format(*sizes)
        lines.append(f"{junction_instance(index)} dj 0 0 0 {subcircuit(device)} w={FINGER_UM:g} l={length:g}{drawn}")
    return lines


def sweep_deck(device, corner, lengths, temperatures, library):
    polarity = DEVICES[device]
    junction = junction_length(lengths)
    lines = [f"* {device} {corner}: gate and drain sweeps of one {FINGER_UM:g} um finger per length, and the drain "
             f"junction at L {junction:g} um with and without ad, as, pd and ps", f".lib {library} {corner}"]
    # the drain current is read through a 0 V source, so it holds the junction leakage that the model's id leaves out
    for index, length in enumerate(lengths):
        lines.append(f"{ammeter(index)} d d{index + 1} 0")
        lines.append(f"{instance(index)} d{index + 1} g 0 0 {subcircuit(device)} w={FINGER_UM:g} l={length:g}")
    lines += junction_instances(device, junction)
    lines += ["vg g 0 0", "vd d 0 0", "vj dj 0 0", "", ".control", "set filetype=binary"]

    # gate and drain sweeps
    lines += saves(["v(g)", "v(d)"] + [probe(index, device, quantity)
                                       for index in range(len(lengths)) for quantity in SAVED])
    gate_stop, drain_stop = polarity * SPAN_V, polarity * SPAN_V
    for index, temperature in enumerate(temperatures):
        lines += [f"option temp={temperature:g}",
                  f"dc vg 0 {gate_stop:g} {polarity * VGS_STEP_V:g} vd 0 {drain_stop:g} {polarity * VDS_STEP_V:g}",
                  f"write sweep{index}.raw", "destroy all"]

    # delete all drops the save list of the sweeps, so the junction raw files hold the junction vectors alone
    lines += ["delete all"]
    lines += saves(["v(dj)"] + [junction_probe(index, device) for index in range(len(junction_geometries()))])
    for index, temperature in enumerate(temperatures):
        lines += [f"option temp={temperature:g}",
                  f"dc vj 0 {drain_stop:g} {polarity * JUNCTION_STEP_V:g}",
                  f"write junction{index}.raw", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def derived(raw):
    """The tables from the saved quantities of one finger; NaN where the drain current is zero."""
    current = np.abs(raw["id"])
    with np.errstate(divide="ignore", invalid="ignore"):
        gate = raw["cgg"] + raw["cgso"] + raw["cgdo"]
        tables = {
            "id_w": current / FINGER_UM,
            "gm_id": np.where(current > 0, raw["gm"] / current, np.nan),
            "gm_gds": np.where(raw["gds"] != 0, raw["gm"] / raw["gds"], np.nan),
            "ft": raw["gm"] / (2 * math.pi * gate),
            "cgg_w": gate / FINGER_UM,
            "cgd_w": (raw["cgdo"] - raw["cgd"]) / FINGER_UM,
            "cdg_w": (raw["cgdo"] - raw["cdg"]) / FINGER_UM,
            "cdd_w": (raw["cdd"] + raw["cgdo"]) / FINGER_UM,
        }
    return tables


def read_sweep(path, device, lengths):
    """The saved quantities of one temperature as arrays (length, VGS, VDS), checked against the grid."""
    plots = ngspice.read_raw(path)
    if len(plots) != 1:
        raise CharacterizeError(f"{path}: {len(plots)} plots, and one sweep writes one")
    names, values = plots[0]
    column = {re.sub(r"^[iv]\((@.*)\)$", r"\1", name.lower()): index for index, name in enumerate(names)}
    gates, drains = axis(VGS_STEP_V), axis(VDS_STEP_V)
    if values.shape[0] != len(gates) * len(drains):
        raise CharacterizeError(f"{path}: {values.shape[0]} points, and the grid has {len(gates) * len(drains)}")

    def vector(name):
        if name.lower() not in column:
            raise CharacterizeError(f"{path}: no vector {name}")
        return values[:, column[name.lower()]].reshape(len(drains), len(gates)).T

    polarity = DEVICES[device]
    gate_error = np.max(np.abs(polarity * vector("v(g)") - gates[:, None]))
    drain_error = np.max(np.abs(polarity * vector("v(d)") - drains[None, :]))
    if max(gate_error, drain_error) > GRID_TOLERANCE_V:
        raise CharacterizeError(f"{path}: the sweep points are off the grid by {max(gate_error, drain_error):.3g} V")

    raw = {quantity: np.stack([vector(probe(index, device, quantity)) for index in range(len(lengths))])
           for quantity in SAVED}
    if bad := [quantity for quantity, array in raw.items() if not np.all(np.isfinite(array))]:
        raise CharacterizeError(f"{path}: {bad[0]} holds values that are not finite")
    return raw


def run_at(deck, folder, name, temperatures):
    """Run a deck that steps the temperatures in order for the sweeps and again for the junction, and check that
    ngspice ran each of them."""
    try:
        output = ngspice.run(deck, folder, name)
    except ngspice.NgspiceError as error:
        raise CharacterizeError(str(error)) from None
    ran, wanted = ngspice.temperatures(output), list(temperatures) * 2
    if len(ran) != len(wanted) or any(abs(a - b) > 1e-9 for a, b in zip(ran, wanted)):
        raise CharacterizeError(f"{folder}: the sweeps and the junction ran at {ran} C, not at {wanted} C")
    return output


def sweep(device, corner, lengths, temperatures, library, folder):
    """One ngspice process for a device and corner: the saved quantities as arrays (temperature, length, VGS, VDS)
    and the junction figures as arrays (temperature, voltage)."""
    folder, name = Path(folder), f"{device}_{corner}.sp"
    run_at(sweep_deck(device, corner, lengths, temperatures, library), folder, name, temperatures)

    sweeps = [read_sweep(folder / f"sweep{index}.raw", device, lengths) for index in range(len(temperatures))]
    junctions = [read_junction(folder / f"junction{index}.raw", device) for index in range(len(temperatures))]
    for index in range(len(temperatures)):
        (folder / f"sweep{index}.raw").unlink()
        (folder / f"junction{index}.raw").unlink()
    raw = {quantity: np.stack([one[quantity] for one in sweeps]) for quantity in SAVED}
    capacitances = {finger: np.stack([one[finger] for one in junctions]) for finger in junction_geometries()}
    return raw, junction_figures(capacitances, folder / name)


def junction_length(lengths):
    return JUNCTION_LENGTH_UM if JUNCTION_LENGTH_UM in lengths else lengths[0]


def junction_geometries():
    """ad and pd of the drain strips as the netlist writes them, and an end strip of twice the area."""
    shared = (FINGER_UM * SD_INNER_UM / 2, FINGER_UM + SD_INNER_UM)
    end = (FINGER_UM * SD_END_UM, 2 * (FINGER_UM + SD_END_UM))
    geometries = {"none": None, "shared": shared, "end": end, "end_double_area": (2 * end[0], end[1])}
    return {name: None if sizes is None else tuple(round(value, 6) for value in sizes)
            for name, sizes in geometries.items()}


def read_junction(path, device):
    """capbd of every finger of one temperature along the reverse voltage, checked against the grid."""
    plots = ngspice.read_raw(path)
    if len(plots) != 1:
        raise CharacterizeError(f"{path}: {len(plots)} plots, and one junction sweep writes one")
    names, values = plots[0]
    column = {re.sub(r"^[iv]\((@.*)\)$", r"\1", name.lower()): index for index, name in enumerate(names)}
    reverse = axis(JUNCTION_STEP_V)
    if values.shape[0] != len(reverse):
        raise CharacterizeError(f"{path}: {values.shape[0]} points, and the junction sweep has {len(reverse)}")
    wanted = ["v(dj)"] + [junction_probe(index, device) for index in range(len(junction_geometries()))]
    if missing := [name for name in wanted if name.lower() not in column]:
        raise CharacterizeError(f"{path}: no vector {missing[0]}")
    error = np.max(np.abs(DEVICES[device] * values[:, column["v(dj)"]] - reverse))
    if error > GRID_TOLERANCE_V:
        raise CharacterizeError(f"{path}: the junction sweep is off the grid by {error:.3g} V")
    return {name: values[:, column[junction_probe(index, device).lower()]]
            for index, name in enumerate(junction_geometries())}


def junction_figures(capacitances, where):
    """Per area, per um of pd beyond the gate edge and per um of gate edge, as arrays (temperature, voltage)."""
    # the kit's model runs BSIM4 perimeter mode 1: pd counts the gate edge, and the width is taken out of it again
    width, geometries = FINGER_UM, junction_geometries()
    if bad := [name for name, array in capacitances.items() if not np.all(np.isfinite(array))]:
        raise CharacterizeError(f"{where}: capbd of the {bad[0]} finger holds values that are not finite")
    (shared_area, shared_pd), (end_area, end_pd) = geometries["shared"], geometries["end"]
    shared_side, end_side = shared_pd - width, end_pd - width
    area = (capacitances["end_double_area"] - capacitances["end"]) / end_area
    perimeter = (capacitances["end"] - capacitances["shared"] - area * (end_area - shared_area)) / (end_side - shared_side)
    edge = (capacitances["shared"] - area * shared_area - perimeter * shared_side) / width
    for name, figure in zip(JUNCTION_FIGURES, (area, perimeter, edge)):
        if np.any(figure <= 0):
            raise CharacterizeError(f"{where}: {name} is not positive ({np.min(figure):.4g})")

    # the finger without ad, as, pd and ps must hold the gate edge alone; at zero bias the model adds a
    # negative sidewall for pd below the width, so only reverse bias is compared
    reverse = axis(JUNCTION_STEP_V)
    biased = reverse > 0
    deviation = np.abs(capacitances["none"] - edge * width) / (edge * width)
    worst = np.unravel_index(np.argmax(np.where(biased, deviation, 0.0)), deviation.shape)
    if deviation[worst] > JUNCTION_TOLERANCE:
        raise CharacterizeError(
            f"{where}: the finger without ad, as, pd and ps holds {capacitances['none'][worst]:.5g} F at "
            f"{reverse[worst[-1]]:g} V reverse, and the gate edge of the drawn fingers gives "
            f"{(edge * width)[worst]:.5g} F ({deviation[worst]:.2g} apart)")
    return dict(zip(JUNCTION_FIGURES, (area, perimeter, edge)))


def junction_record(figures, corners, temperatures, length, facts, library):
    """The contents of junctions.json from the figures by (device, corner)."""
    geometries = {name: None if sizes is None else {"ad_um2": sizes[0], "pd_um": sizes[1]}
                  for name, sizes in junction_geometries().items()}
    table = {}
    for (device, corner), arrays in figures.items():
        table.setdefault(device, {})[corner] = {name: arrays[name].tolist() for name in JUNCTION_FIGURES}
    return {
        "ngspice": facts["ngspice"],
        "command": facts["command"],
        "models": {corner: {**facts["models"], "section_sha256": ngspice.sha256(ngspice.section_files(library, corner))}
                   for corner in corners},
        "finger": {"w_um": FINGER_UM, "l_um": length, "geometries": geometries},
        "quantity": "capbd",
        "reverse_v": axis(JUNCTION_STEP_V).tolist(),
        "temperatures_c": list(temperatures),
        "figures": list(JUNCTION_FIGURES),
        "junctions": table,
    }


def archive_name(device, corner):
    return f"{device}_{corner}"


def write_table(raw, device, corner, lengths, temperatures, folder, facts, library):
    """Archive and sidecar into folder under their final names; the caller moves them into place."""
    name = archive_name(device, corner)
    arrays = {**raw, **derived(raw)}
    arrays.update(vgs=axis(VGS_STEP_V), vds=axis(VDS_STEP_V), lengths=np.array(lengths),
                  temperatures=np.array(temperatures))
    archive = Path(folder) / f"{name}.npz"
    np.savez_compressed(archive, **arrays)
    sidecar = {
        "device": device,
        "corner": corner,
        "polarity": DEVICES[device],
        "grid": GRID,
        "lengths_um": lengths,
        "temperatures_c": temperatures,
        "vgs_v": [0.0, SPAN_V, VGS_STEP_V],
        "vds_v": [0.0, SPAN_V, VDS_STEP_V],
        "saved": list(SAVED),
        "tables": list(TABLES),
        "shape": list(raw["id"].shape),
        "archive_sha256": ngspice.sha256([archive]),
        **facts,
        "models": {**facts["models"], "section_sha256": ngspice.sha256(ngspice.section_files(library, corner))},
    }
    (Path(folder) / f"{name}.json").write_text(json.dumps(sidecar, indent=2) + "\n")
    return name


def kit_facts(library, command):
    return {
        "ngspice": ngspice.version(),
        "models": {"file": ngspice.LIBRARY.as_posix(), "sha256": ngspice.sha256([library])},
        "command": command,
    }


class Progress:
    """Runs done and left, on one line of stderr."""

    def __init__(self, total, stream=None):
        self.total, self.done, self.stream = total, 0, stream or sys.stderr
        self.lock = threading.Lock()
        self.show()

    def show(self):
        width = 30
        filled = width * self.done // max(self.total, 1)
        bar = "#" * filled + "." * (width - filled)
        # a log file gets one line a step, a terminal one line redrawn
        tty = getattr(self.stream, "isatty", lambda: False)()
        start, end = ("\r", "\n" if self.done == self.total else "") if tty else ("", "\n")
        self.stream.write(f"{start}characterize [{bar}] {self.done}/{self.total} runs done, {self.total - self.done} left{end}")
        self.stream.flush()

    def step(self):
        with self.lock:
            self.done += 1
            self.show()

    def close(self):
        """End a bar that a terminal redraws, so that what follows starts on its own line."""
        with self.lock:
            if getattr(self.stream, "isatty", lambda: False)() and self.done != self.total:
                self.stream.write("\n")
                self.stream.flush()


def workers(jobs, count):
    wanted = jobs if jobs else (len(os.sched_getaffinity(0)) or 1)
    if wanted < 1:
        raise CharacterizeError(f"--jobs must be 1 or more, not {wanted}")
    return max(1, min(wanted, count))


def run_pool(tasks, jobs, progress):
    """Results of the callables in order; at the first failure the waiting tasks are dropped and it is raised."""
    def counted(task):
        result = task()
        progress.step()
        return result

    try:
        return ngspice.pool([lambda task=task: counted(task) for task in tasks], workers(jobs, len(tasks)))
    except KeyboardInterrupt:
        progress.close()
        raise


def publish(staging, out, names):
    """Move finished files into out, each sidecar after its archive."""
    out.mkdir(parents=True, exist_ok=True)
    for name in names:
        for suffix in (".npz", ".json"):
            os.replace(staging / f"{name}{suffix}", out / f"{name}{suffix}")


def characterize(devices, lengths, corners, temperatures, out, jobs=None, command="", pairs=None, stream=None):
    """Sweep every device and corner and, when pairs is given (a mismatch.Pairs), run and fit its Monte Carlo decks
    in the same pool; returns the written names."""
    library = ngspice.kit_library()
    devices = check_devices(devices)
    facts = kit_facts(library, command)
    out = Path(out)
    shutil.rmtree(out / "runs", ignore_errors=True)
    with ngspice.discarded(out, out / "runs"):
        out.mkdir(parents=True, exist_ok=True)
        staging = Path(tempfile.mkdtemp(prefix=".staging-", dir=out))
        try:
            sweeps = [(device, corner) for device in devices for corner in corners]
            decks = pairs.decks if pairs is not None else []
            progress = Progress(len(sweeps) + len(decks), stream)

            def one_sweep(device, corner):
                folder = out / "runs" / archive_name(device, corner)
                raw, figures = sweep(device, corner, lengths, temperatures, library, folder)
                return write_table(raw, device, corner, lengths, temperatures, staging, facts, library), figures

            tasks = [lambda device=device, corner=corner: one_sweep(device, corner) for device, corner in sweeps]
            tasks += [lambda deck=deck: pairs.run(deck, library, out / "runs") for deck in decks]
            results = run_pool(tasks, jobs, progress)
            names = [name for name, _ in results[:len(sweeps)]]
            figures = {where: junction for where, (_, junction) in zip(sweeps, results[:len(sweeps)])}

            written = [out / f"{name}.npz" for name in names]
            junction = junction_record(figures, corners, temperatures, junction_length(lengths), facts, library)
            (staging / f"{JUNCTIONS}.part").write_text(json.dumps(junction, indent=1) + "\n")
            if decks:
                record = pairs.fit(results[len(sweeps):], library, facts)
                (staging / "mismatch.json.part").write_text(json.dumps(record, indent=2) + "\n")
            with ngspice.held():
                publish(staging, out, names)
                os.replace(staging / f"{JUNCTIONS}.part", out / JUNCTIONS)
                written.append(out / JUNCTIONS)
                if decks:
                    os.replace(staging / "mismatch.json.part", out / "mismatch.json")
                    written.append(out / "mismatch.json")
            return written
        finally:
            shutil.rmtree(staging, ignore_errors=True)
