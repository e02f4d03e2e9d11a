"""Lookup in the characterisation tables: interpolation in VGS and VDS and the inversion of gm/ID."""

import json
import math
from pathlib import Path

import numpy as np

from . import ngspice
from .characterize import GRID, SAVED, TABLES, archive_name
from .characterize import JUNCTION_FIGURES, JUNCTIONS, SPAN_V

QUANTITIES = SAVED + TABLES
LOGARITHMIC = ("id_w",)
AXIS_TOLERANCE = 1e-9


class TableError(ValueError):
    """A table that can't answer; the message names the table and the cause."""


def kit_models(corner):
    """The digests of the kit's model library and of the files its corner section includes."""
    library = ngspice.kit_library()
    return {"sha256": ngspice.sha256([library]),
            "section_sha256": ngspice.sha256(ngspice.section_files(library, corner))}


def load(folder, device, corner, models=None, grid=None):
    """The table of one device and corner, refused when it was built from other models or on another grid."""
    name = archive_name(device, corner)
    archive, sidecar_path = Path(folder) / f"{name}.npz", Path(folder) / f"{name}.json"
    for path in (archive, sidecar_path):
        if not path.is_file():
            raise TableError(f"{path}: no such table; run 'aal characterize' first")
    try:
        sidecar = json.loads(sidecar_path.read_text())
    except json.JSONDecodeError as error:
        raise TableError(f"{sidecar_path}: not a table sidecar ({error})") from None
    if sidecar.get("archive_sha256") != ngspice.sha256([archive]):
        raise TableError(f"{archive}: does not match the digest in its sidecar; the table is incomplete or stale")
    if (sidecar.get("device"), sidecar.get("corner")) != (device, corner):
        raise TableError(f"{sidecar_path}: holds {sidecar.get('device')} {sidecar.get('corner')}, not {device} {corner}")

    try:
        wanted = kit_models(corner) if models is None else models
    except ngspice.NgspiceError as error:
        raise TableError(f"{sidecar_path}: can't compare with the kit's models ({error})") from None
    held = sidecar.get("models", {})
    for key in ("sha256", "section_sha256"):
        if held.get(key) != wanted.get(key):
            raise TableError(f"{sidecar_path}: built from other models ({key} {str(held.get(key))[:12]}, "
                             f"and the kit's is {str(wanted.get(key))[:12]}); characterise again")
    wanted_grid = GRID if grid is None else grid
    if sidecar.get("grid") != wanted_grid:
        raise TableError(f"{sidecar_path}: built on another grid ({sidecar.get('grid')}, wanted {wanted_grid})")
    with np.load(archive) as data:
        arrays = {key: data[key] for key in data.files}
    return Table(sidecar, arrays, archive)


class Table:
    """Every quantity over (temperature, length, VGS, VDS), with voltages as magnitudes (VSG and VSD for a pfet)."""

    def __init__(self, sidecar, arrays, path="table"):
        self.sidecar, self.path = sidecar, Path(path)
        self.device, self.corner = sidecar["device"], sidecar["corner"]
        self.vgs, self.vds = arrays["vgs"], arrays["vds"]
        self.lengths, self.temperatures = list(arrays["lengths"]), list(arrays["temperatures"])
        shape = (len(self.temperatures), len(self.lengths), len(self.vgs), len(self.vds))
        self.arrays = {}
        for quantity in QUANTITIES:
            if quantity not in arrays:
                raise TableError(f"{self.path}: holds no {quantity}")
            if arrays[quantity].shape != shape:
                raise TableError(f"{self.path}: {quantity} has shape {arrays[quantity].shape}, and the axes give {shape}")
            self.arrays[quantity] = arrays[quantity]
        for name, values in (("VGS", self.vgs), ("VDS", self.vds)):
            if len(values) < 2 or np.any(np.diff(values) <= 0):
                raise TableError(f"{self.path}: the {name} axis does not rise")

    def label(self, length, temperature):
        return f"{self.device} {self.corner} L {length:g} um {temperature:g} C"

    def _index(self, values, wanted, what, unit):
        for index, value in enumerate(values):
            if abs(value - wanted) <= AXIS_TOLERANCE * max(1.0, abs(wanted)):
                return index
        known = ", ".join(f"{value:g}" for value in values)
        raise TableError(f"{self.path}: {what} {wanted:g} {unit} is not characterised ({known})")

    def _plane(self, quantity, length, temperature):
        if quantity not in self.arrays:
            raise TableError(f"unknown quantity {quantity!r} (known: {', '.join(QUANTITIES)})")
        return self.arrays[quantity][self._index(self.temperatures, temperature, "temperature", "C"),
                                     self._index(self.lengths, length, "L", "um")]

    def _bracket(self, values, wanted, name):
        if not (values[0] - AXIS_TOLERANCE <= wanted <= values[-1] + AXIS_TOLERANCE):
            raise TableError(f"{self.path}: {name} {wanted:g} V lies outside the sweep, {values[0]:g} to {values[-1]:g} V")
        upper = int(np.clip(np.searchsorted(values, wanted), 1, len(values) - 1))
        fraction = (wanted - values[upper - 1]) / (values[upper] - values[upper - 1])
        return upper - 1, float(np.clip(fraction, 0.0, 1.0))

    def value(self, quantity, length, temperature, vgs, vds):
        """One quantity at a bias inside the sweep, interpolated bilinearly (in the logarithm for ID/W)."""
        plane = self._plane(quantity, length, temperature)
        row, across = self._bracket(self.vgs, vgs, "VGS")
        column, down = self._bracket(self.vds, vds, "VDS")
        corners = plane[row:row + 2, column:column + 2]
        weights = np.array([[(1 - across) * (1 - down), (1 - across) * down], [across * (1 - down), across * down]])
        used = weights > 0
        logarithmic = quantity in LOGARITHMIC and np.all(corners[used] > 0)
        values = np.log(corners[used]) if logarithmic else corners[used]
        result = float(np.sum(weights[used] * values))
        result = math.exp(result) if logarithmic else result
        if not math.isfinite(result):
            raise TableError(f"{self.path}: {quantity} has no value at VGS {vgs:g} V, VDS {vds:g} V "
                             f"({self.label(length, temperature)})")
        return result

    def plane(self, quantity, length, temperature):
        """A quantity over the VGS and VDS axes at one characterised length and temperature."""
        return self._plane(quantity, length, temperature)

    def curve(self, quantity, length, temperature, vds):
        """A quantity against the VGS axis at one VDS, interpolated between drain columns."""
        plane = self._plane(quantity, length, temperature)
        column, down = self._bracket(self.vds, vds, "VDS")
        if down == 0:
            return plane[:, column].copy()
        if quantity in LOGARITHMIC and np.all(plane[:, column:column + 2] > 0):
            return np.exp((1 - down) * np.log(plane[:, column]) + down * np.log(plane[:, column + 1]))
        return (1 - down) * plane[:, column] + down * plane[:, column + 1]

    def gm_id_peak(self, length, temperature, vds):
        """The greatest gm/ID along VGS at one VDS, and the VGS where it lies."""
        curve = self.curve("gm_id", length, temperature, vds)
        if np.all(np.isnan(curve)):
            raise TableError(f"{self.path}: no gm/ID at VDS {vds:g} V ({self.label(length, temperature)})")
        peak = int(np.nanargmax(curve))
        return float(curve[peak]), float(self.vgs[peak])

    def vgs_at_gm_id(self, gm_id, length, temperature, vds):
        """The VGS of a wanted gm/ID on the branch above the peak, towards more current."""
        curve = self.curve("gm_id", length, temperature, vds)
        peak, peak_vgs = self.gm_id_peak(length, temperature, vds)
        where = f"{self.label(length, temperature)}, VDS {vds:g} V"
        if gm_id > peak:
            raise TableError(f"gm/ID {gm_id:g} lies above the peak of the table, {peak:.3f} at VGS {peak_vgs:g} V ({where})")
        start = int(np.nanargmax(curve))
        for index in range(start + 1, len(curve)):
            if not np.isfinite(curve[index]):
                raise TableError(f"{self.path}: gm/ID is missing at VGS {self.vgs[index]:g} V ({where})")
            if curve[index] <= gm_id:
                high, low = curve[index - 1], curve[index]
                fraction = (high - gm_id) / (high - low) if high != low else 0.0
                return float(self.vgs[index - 1] + fraction * (self.vgs[index] - self.vgs[index - 1]))
        if gm_id == peak:
            return peak_vgs
        raise TableError(f"gm/ID {gm_id:g} lies below the least value of the sweep, {curve[-1]:.3f} at VGS "
                         f"{self.vgs[-1]:g} V ({where})")

    def at_gm_id(self, quantity, gm_id, length, temperature, vds):
        """A quantity at the VGS where gm/ID takes the wanted value on the upper branch."""
        return self.value(quantity, length, temperature, self.vgs_at_gm_id(gm_id, length, temperature, vds), vds)


JUNCTION_COMMAND = ("aal characterize --device pfet_01v8 --device nfet_01v8 --L 0.5,1,2,4 --corners tt,ss,ff "
                    "--temps -40,27,125")


def load_junctions(folder, device, corner, models=None):
    """The drain-junction figures of one device and corner, refused when they were built from other models."""
    path = Path(folder) / JUNCTIONS
    again = f"run '{JUNCTION_COMMAND} --out {folder}'"
    if not path.is_file():
        raise TableError(f"{path}: no junction table; {again}")
    try:
        record = json.loads(path.read_text())
        held = record["models"][corner]
        table = record["junctions"][device][corner]
        if not isinstance(held, dict) or not isinstance(table, dict):
            raise TypeError(f"the entries of {device} {corner} are not objects")
    except (json.JSONDecodeError, UnicodeDecodeError, KeyError, TypeError) as error:
        raise TableError(f"{path}: not a junction table with {device} {corner} ({type(error).__name__}: {error}); "
                         f"{again}") from None

    try:
        wanted = kit_models(corner) if models is None else models
    except ngspice.NgspiceError as error:
        raise TableError(f"{path}: can't compare with the kit's models ({error})") from None
    for key in ("sha256", "section_sha256"):
        if held.get(key) != wanted.get(key):
            command = record.get("command") if isinstance(record.get("command"), str) else JUNCTION_COMMAND
            raise TableError(f"{path}: built from other models ({corner} {key} {str(held.get(key))[:12]}, and the "
                             f"kit's is {str(wanted.get(key))[:12]}); run '{command} --out {folder}' again")
    return Junctions(record, table, device, corner, path, again)


class Junctions:
    """Drain-junction capacitance of one finger over temperature and reverse voltage, from ad, pd and w."""

    def __init__(self, record, table, device, corner, path="junctions.json", again=""):
        self.device, self.corner, self.path = device, corner, Path(path)
        try:
            self.reverse = np.array(record["reverse_v"], dtype=float)
            self.temperatures = [float(value) for value in record["temperatures_c"]]
            self.figures = {name: np.array(table[name], dtype=float) for name in JUNCTION_FIGURES}
        except (KeyError, TypeError, ValueError) as error:
            raise TableError(f"{self.path}: not a junction table ({type(error).__name__}: {error}); {again}") from None
        if len(self.reverse) < 2 or np.any(np.diff(self.reverse) <= 0) or abs(self.reverse[0]) > AXIS_TOLERANCE \
                or abs(self.reverse[-1] - SPAN_V) > AXIS_TOLERANCE:
            raise TableError(f"{self.path}: the reverse voltage does not rise from 0 to {SPAN_V:g} V; {again}")
        shape = (len(self.temperatures), len(self.reverse))
        for name, array in self.figures.items():
            if array.shape != shape:
                raise TableError(f"{self.path}: {name} of {device} {corner} has shape {array.shape}, and the axes "
                                 f"give {shape}; {again}")
            if not np.all(np.isfinite(array)) or np.any(array <= 0):
                raise TableError(f"{self.path}: {name} of {device} {corner} holds values that are not positive "
                                 f"numbers; {again}")

    def figure(self, name, temperature, reverse_v):
        """One figure at a characterised temperature, interpolated linearly in the reverse voltage."""
        if name not in self.figures:
            raise TableError(f"unknown junction figure {name!r} (known: {', '.join(JUNCTION_FIGURES)})")
        where = [index for index, value in enumerate(self.temperatures)
                 if abs(value - temperature) <= AXIS_TOLERANCE * max(1.0, abs(temperature))]
        if not where:
            known = ", ".join(f"{value:g}" for value in self.temperatures)
            raise TableError(f"{self.path}: temperature {temperature:g} C is not characterised ({known})")
        if not (-AXIS_TOLERANCE <= reverse_v <= SPAN_V + AXIS_TOLERANCE):
            raise TableError(f"{self.path}: reverse voltage {reverse_v:g} V lies outside the sweep, 0 to {SPAN_V:g} V")
        return float(np.interp(reverse_v, self.reverse, self.figures[name][where[0]]))

    def capacitance(self, temperature, reverse_v, area_um2, perimeter_um, width_um):
        """The whole drain junction of one finger in F, from ad and pd as the netlist writes them and the width.

        pd counts the gate edge, as in BSIM4 perimeter mode 1, so the sidewall beyond it is pd - w and the gate
        edge of length w has its own figure. The tables hold neither.
        """
        if width_um <= 0:
            raise TableError(f"junction of {self.device}: the width must be positive, not {width_um:g} um")
        if area_um2 < 0:
            raise TableError(f"junction of {self.device}: the area must not be negative, not {area_um2:g} um2")
        if perimeter_um < width_um - AXIS_TOLERANCE:
            raise TableError(f"junction of {self.device}: pd {perimeter_um:g} um is less than w {width_um:g} um, "
                             f"and the kit's model counts the gate edge in pd")
        area, perimeter, edge = (self.figure(name, temperature, reverse_v) for name in JUNCTION_FIGURES)
        return area * area_um2 + perimeter * max(perimeter_um - width_um, 0.0) + edge * width_um
