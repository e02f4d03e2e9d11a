"""The signed ota5t cell as the blocks place it: its check against the stage sizing, the places where its ports
leave it, the channel of met4 tracks under it, and the block's library around it."""

import pathlib
import re
from dataclasses import dataclass, field

import gdstk

from . import layers as L
from . import ota5t as stage_layout
from .primitives import Box, hbar, nanometres, stack, vbar

CHANNEL_GAP = 1500      # stage to the first channel track, and last track to the lower row
CHANNEL_PITCH = 1000
CHANNEL_TRACK = 400
STUB = 500


class LayoutError(ValueError):
    pass


@dataclass
class Placed:
    name: str
    cell: object
    offset: tuple
    exits: dict            # net: (x, y) in the block's coordinates


# a transistor line as the blocks' sizers write it: name, drain, gate, source, bulk, model, w, l and maybe more
DEVICE_LINE = re.compile(r"x(\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (?:w=(\S+) )?l=(\S+)(?: .*)?")


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: int
    l: int


def device(line, models):
    """The transistor of a netlist line; models maps each kind ("p", "n") to the kit's model name."""
    kinds = {model: kind for kind, model in models.items()}
    match = DEVICE_LINE.fullmatch(line)
    if match is None or match[7] is None:
        raise LayoutError(f"the layout draws no device of the line {line!r}")
    name, drain, gate, source, bulk, model, w, l = match.groups()
    if model not in kinds:
        raise LayoutError(f"device {name}: the layout draws no {model}")
    try:
        return Device(name, kinds[model], drain, gate, source, bulk, nanometres(float(w)), nanometres(float(l)))
    except ValueError as error:
        raise LayoutError(f"device {name}: {error}") from None


@dataclass
class Drawn:
    """A block drawn around the stage: its canvas, its own cells and where they are placed, and the channel."""

    canvas: object
    cells: dict
    placed: list
    stage: object
    tracks: dict = field(default_factory=dict)
    points: dict = field(default_factory=dict)


def via3(canvas, x, y):
    half = L.VIA3_CUT // 2
    canvas.centred(L.VIA3, x, y, half, half)
    canvas.centred(L.MET3, x, y, half + L.MET3_VIA3_ENCLOSURE_ONE, half + L.MET3_VIA3_ENCLOSURE)
    canvas.centred(L.MET4, x, y, half + L.MET4_VIA3_ENCLOSURE, half + L.MET4_VIA3_ENCLOSURE)


def _free(canvas, layers, box, clearance):
    """Whether no shape of the stage on the given layers comes within clearance of box."""
    for layer in layers:
        for shape in canvas.shapes.get(layer, []):
            if (shape.x0 < box.x1 + clearance and shape.x1 > box.x0 - clearance
                    and shape.y0 < box.y1 + clearance and shape.y1 > box.y0 - clearance):
                return False
    return True


def _rail_drop(stage, rail_y, x0, x1, avoid):
    """A place on a met1 rail of the stage where a stack up to met4 touches no met2 or met3 of the stage."""
    half = 400
    for x in range(x1 - 2000, x0 + 2000, -100):
        if any(abs(x - other) < 1500 for other in avoid):
            continue
        if _free(stage.canvas, (L.MET2, L.MET3), Box(x - half, rail_y - half, x + half, rail_y + half), 400):
            return x
    raise LayoutError(f"no free place for a supply drop on the stage's rail at y {rail_y / 1000} um")


def _bar_drop(canvas, x, y):
    """A place on the met2 bar under (x, y) where a via2 pad meets no other met2 and no met3 of the stage."""
    bar = next((shape for shape in canvas.shapes[L.MET2] if shape.contains(x, y)), None)
    if bar is None:
        raise LayoutError(f"no met2 of the stage at ({x / 1000}, {y / 1000}) um")
    def inline(shape):
        return (shape.y0 >= bar.y0 - 30 and shape.y1 <= bar.y1 + 30 and shape.x0 < bar.x1 and shape.x1 > bar.x0)

    half = 150
    for place in range(bar.x0 + half, bar.x1 - half, 50):
        pad = Box(place - half, y - half, place + half, y + half)
        touching = [shape for shape in canvas.shapes[L.MET2]
                    if shape.x0 < pad.x1 + 200 and shape.x1 > pad.x0 - 200 and shape.y0 < pad.y1 + 200 and shape.y1 > pad.y0 - 200]
        if all(inline(shape) for shape in touching) and _free(canvas, (L.MET3,), pad, 300):
            return place, y
    raise LayoutError(f"no free place for a drop on the stage's met2 bar at y {y / 1000} um")


def stage_drops(stage, trunks):
    """Where each of the stage's ports leaves it downwards: (x, y, layer) in the stage's own coordinates, keyed by
    the block's net. trunks maps the stage's met3 trunks that leave (inp, inn, out, mir) to the block's nets."""
    points, reach = stage.points, stage.points["reach"]
    drops = {}
    for net, block_net in trunks.items():
        drops[block_net] = (points["trunks"][net], min(y for _, y in reach[net]) - stage_layout.TRUNK // 2, "met3")
    drops["ibias"] = (*_bar_drop(stage.canvas, *points["ibias"]), "met2")
    drops["en"] = (points["en"][0], points["en"][1], "met3")
    avoid = [x for x, _, _ in drops.values()]
    supply, load = points["supply_ring"], points["load_ring"]
    x_vdd = _rail_drop(stage, points["vdd_rail"], supply.x0, supply.x1, avoid)
    drops["vdd"] = (x_vdd, points["vdd_rail"], "met1")
    x_vss = _rail_drop(stage, points["vss_rail"], load.x0, load.x1, avoid + [x_vdd])
    drops["vss"] = (x_vss, points["vss_rail"], "met1")
    return drops


def channel_drops(canvas, drops, tracks, stage_box):
    """Each drop carried down to its channel track: a met3 trunk straight down, the others over the stage on met4.
    Returns the x of each net's stub."""
    stubs = {}
    for net, (x, y, layer) in drops.items():
        track = tracks[net]
        if layer == "met3" and net != "en":
            vbar(canvas, "met3", x, track - STUB // 2, y + STUB // 2, STUB)
        else:
            # up to met4 at the stage's label, down over the stage on met4, and into the channel on met3
            if layer != "met3":
                stack(canvas, x, y, layer, "met3", along="x")
            via3(canvas, x, y)
            turn = stage_box.y0 - 400
            vbar(canvas, "met4", x, turn, y, CHANNEL_TRACK)
            via3(canvas, x, turn)
            vbar(canvas, "met3", x, track - STUB // 2, turn, STUB)
        stubs.setdefault(net, []).append(x)
    return stubs


def open_channel(canvas, stage, drops, nets):
    """The channel under the stage: a track for each net, top first, with each drop carried down to its track.
    Returns the tracks, the top of the row of cells under them, and the x of each net's stubs so far."""
    stage_box = stage.canvas.bbox()
    top = stage_box.y0 - CHANNEL_GAP
    tracks = {net: top - index * CHANNEL_PITCH for index, net in enumerate(nets)}
    stubs = {net: [] for net in nets}
    for net, xs in channel_drops(canvas, drops, tracks, stage_box).items():
        stubs[net] += xs
    return tracks, tracks[nets[-1]] - CHANNEL_GAP, stubs


def channel_tracks(canvas, stubs, tracks):
    """A met4 track for each net over all its stubs, with a via at each."""
    for net, xs in stubs.items():
        if len(xs) < 1:
            raise LayoutError(f"channel net {net} has no stub")
        hbar(canvas, "met4", min(xs) - 1000, max(xs) + 300, tracks[net], CHANNEL_TRACK)
        for x in xs:
            via3(canvas, x, tracks[net])


def check_stage(stage_cell, drawn):
    """The stage's GDS cell must be the cell that its sizing draws, shape for shape."""
    def layers(cell):
        found = {}
        for polygon in cell.polygons:
            found.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
        return found

    read, drawn_layers = layers(stage_cell), layers(drawn.canvas.cell())
    if set(read) != set(drawn_layers) or any(
            gdstk.boolean(read[key], drawn_layers[key], "xor", precision=1e-4) for key in read):
        raise LayoutError("the stage's GDS is not the cell that the block's stage sizing draws; run 'aal layout ota5t' "
                          "on the same sizing first")


def library(drawn, stage_cell):
    """The block's top cell with the stage at the origin and its own cells at their offsets."""
    cells = {name: cell.canvas.cell() for name, cell in drawn.cells.items()}
    top = drawn.canvas.cell()
    top.add(gdstk.Reference(stage_cell, (0, 0)))
    for item in drawn.placed:
        dx, dy = item.offset
        top.add(gdstk.Reference(cells[item.name], (dx / 1000, dy / 1000)))
    result = gdstk.Library(unit=1e-6, precision=1e-9)
    result.add(stage_cell, *cells.values(), top)
    return result


def write(draw, record, stage_gds, path):
    """Draw a block from a parsed sizing record, with the stage read from the GDS that aal layout ota5t wrote."""
    try:
        source = gdstk.read_gds(str(stage_gds))
    except (OSError, RuntimeError) as error:
        raise LayoutError(f"{stage_gds}: cannot read the stage's GDS ({error}); run 'aal layout ota5t' first") from None
    stage_cell = next((cell for cell in source.cells if cell.name == "ota5t"), None)
    if stage_cell is None:
        raise LayoutError(f"{stage_gds} holds no cell ota5t")
    drawn = draw(record, stage_cell)
    result = library(drawn, stage_cell)
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    result.write_gds(str(path))
    return drawn
