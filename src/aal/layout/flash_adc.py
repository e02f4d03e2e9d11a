"""Layout of the flash converter: one comparator cell placed fifteen times in a row, the shared reference devices
and the ladder switch in a cell at the row's left end, and the res_high_po ladder under the row."""

import pathlib
import re
from collections import Counter
from dataclasses import dataclass, field

import gdstk

from .. import flash_adc as block
from .primitives import Canvas, PAD, nanometres, res_high_po, stack, vbar
from .rows import Part, Row, RowError, build
from .stage_cell import CHANNEL_GAP, CHANNEL_PITCH, STUB, LayoutError, Placed, channel_tracks, device

PORTS = list(block.PORTS)
CELL_PORTS = ["vdd", "vss", "inp", "inn", "ibias", "en_b", "d"]
SHARED_CELL = "flash_shared"
CELL_GAP = 3000
LADDER_PITCH = 2000
LABEL_RISE = 2000           # last channel track to the labels of the outputs
LADDER_CLEARANCE = 1200     # a tap's stub to another net's stub from a cell
LADDER_TRIES = 400
TOP_CHANNEL = ["en_b", "ibias", "vin", "en", "vss", "vdd"]

FINGER = re.compile(r"(m\d+)_(\d+)")



@dataclass
class Drawn:
    canvas: object
    cells: dict
    placed: list = field(default_factory=list)
    tracks: dict = field(default_factory=dict)
    ladder: dict = field(default_factory=dict)


# the devices as the sizer writes them

def subckt_lines(netlist, name):
    found = re.search(rf"^\.subckt {name} ([^\n]*)\n(.*?)^\.ends", netlist, re.M | re.S)
    if found is None:
        raise LayoutError(f"the netlist holds no subckt {name}; size the block again with aal size flash-adc")
    lines = [line.strip() for line in found[2].splitlines()]
    return found[1].split(), [line for line in lines if line and not line.startswith("*")]


def comparator_devices(netlist):
    ports, lines = subckt_lines(netlist, block.COMPARATOR)
    if ports != CELL_PORTS:
        raise LayoutError(f"the comparator's ports {' '.join(ports)} are not {' '.join(CELL_PORTS)}")
    return [device(line, block.FET) for line in lines]


def top_devices(netlist):
    """The shared transistors, the ladder's segments as (name, a, b, bulk, length) and the comparators' lines."""
    ports, lines = subckt_lines(netlist, block.CELL)
    if ports != PORTS:
        raise LayoutError(f"the block's ports {' '.join(ports)} are not {' '.join(PORTS)}")
    devices, segments, comparators = [], [], []
    for line in lines:
        words = line.split()
        if words[-1] == block.COMPARATOR:
            comparators.append(words[1:-1])
        elif len(words) > 4 and words[4] == block.RESISTOR:
            if len(words) != 6 or not words[5].startswith("l="):
                raise LayoutError(f"the layout draws no segment of the line {line!r}")
            try:
                segments.append((words[0], words[1], words[2], words[3], nanometres(float(words[5][2:]))))
            except ValueError as error:
                raise LayoutError(f"segment {words[0]}: {error}") from None
        else:
            devices.append(device(line, block.FET))
    return devices, segments, comparators


# the comparator

def _groups(devices):
    groups = {}
    for device in devices:
        finger = FINGER.fullmatch(device.name)
        groups.setdefault(finger[1] if finger else device.name, []).append(device)
    return groups


def _alike(name, members):
    shapes = {(device.kind, device.w, device.l, device.source, device.bulk) for device in members}
    if len(shapes) != 1:
        raise LayoutError(f"the fingers of {name} differ in kind, size, source or bulk, so they can't share one island")
    return members[0]


def interleaved(name, first, second, count):
    """ABBA groups of the two sides on one island, the drains of a group on its middle strip and its ends."""
    if count % 2 or count < 2:
        raise LayoutError(f"{name}: the ABBA groups need an even number of fingers a side, not {count}")
    strips = [first.drain] + [first.source, second.drain, first.source, first.drain] * (count // 2)
    gates = [first.gate, second.gate, second.gate, first.gate] * (count // 2)
    tags = [first.name, second.name, second.name, first.name] * (count // 2)
    return Part(name, first.w, first.l, strips, gates, tags)


def _pair_of(groups, a, b):
    sides = [groups.pop(key, None) for key in (a, b)]
    if None in sides:
        raise LayoutError(f"the comparator lacks {a} or {b}; the layout draws them as one interleaved island")
    if len(sides[0]) != len(sides[1]):
        raise LayoutError(f"{a} has {len(sides[0])} fingers and {b} {len(sides[1])}; the layout interleaves equal sides")
    first, second = _alike(a, sides[0]), _alike(b, sides[1])
    if (first.kind, first.w, first.l, first.source, first.bulk) != (second.kind, second.w, second.l, second.source,
                                                                    second.bulk):
        raise LayoutError(f"{a} and {b} differ in kind, size, source or bulk")
    return first, second, len(sides[0])


def _single(device, bulk):
    strips = [device.source, device.drain] if device.drain != bulk else [device.drain, device.source]
    return Part(device.name, device.w, device.l, strips, [device.gate])


def _dummy(device, net):
    return Part("dummy", device.w, device.l, [net, net], [net], ["D"])


def comparator_rows(devices):
    """The load row in the substrate, the pair's row in its own well on the tail, and the supply row."""
    groups = _groups(devices)
    pair = _pair_of(groups, "m1", "m2")
    load = _pair_of(groups, "m3", "m4")
    if pair[0].kind != "p" or load[0].kind != "n":
        raise LayoutError("the layout draws a pfet pair over an nfet load")
    fingered = sorted(name for name, members in groups.items() if len(members) > 1)
    if fingered:
        raise LayoutError(f"{', '.join(fingered)}: the layout draws the comparator's devices other than the pair and "
                          "the load as single instances")
    rest = [members[0] for members in groups.values()]
    bulks = {kind: {device.bulk for device in rest if device.kind == kind} for kind in ("n", "p")}
    if bulks["n"] - {load[0].bulk} or len(bulks["p"]) != 1:
        raise LayoutError(f"the comparator's own devices sit on the bulks {bulks}; the layout draws one ring a kind")
    ground, supply = load[0].bulk, bulks["p"].pop()
    if pair[0].bulk == supply:
        raise LayoutError("the pair's bulk is the supply; the layout puts the pair in a well of its own on its source")

    pair_part = interleaved("m1 m2", *pair)
    load_part = interleaved("m3 m4", *load)
    substrate = [_dummy(load[0], ground), load_part, _dummy(load[0], ground)]
    substrate += [_single(device, ground) for device in rest if device.kind == "n"]
    well = [_dummy(pair[0], pair[0].bulk), pair_part, _dummy(pair[0], pair[0].bulk)]
    top = [_single(device, supply) for device in rest if device.kind == "p"]
    return [Row("n", ground, substrate), Row("p", pair[0].bulk, well, rail=False, gap=pair[0].l), Row("p", supply, top)]


def _trunks(rows, ports):
    rows_of = Counter()
    for row in rows:
        nets = {net for part in row.parts for net in part.strips + part.gates} | {row.bulk}
        rows_of.update(nets)
    shared = sorted(net for net in rows_of if rows_of[net] > 1 and net not in ports)
    return [net for net in ports if net in rows_of] + shared


def comparator_cell(devices):
    rows = comparator_rows(devices)
    order = ["vss", "inp"] + [net for net in _trunks(rows, CELL_PORTS) if net not in ("vss", "inp", "vdd")] + ["vdd"]
    exits = {net: "top" for net in CELL_PORTS} | {"inp": "bottom"}
    cell = build(Canvas(block.COMPARATOR), rows, order, exits)
    for net in CELL_PORTS:
        x, y = cell.exits[net]
        cell.canvas.label("met3", net, x, y + 400 if y == cell.box.y0 else y - 400)
    return cell


# the shared devices and the ladder

def shared_cell(devices, bottom):
    """The shared devices in a row of each kind; the ladder's bottom node leaves at the bottom edge, the other nets
    at the top."""
    kinds = {kind: [device for device in devices if device.kind == kind] for kind in ("n", "p")}
    rows = []
    for kind in ("n", "p"):
        bulks = {device.bulk for device in kinds[kind]}
        if len(bulks) != 1:
            raise LayoutError(f"the shared {kind}fet devices sit on the bulks {sorted(bulks)}; the layout draws one "
                              "ring a kind")
        bulk = bulks.pop()
        rows.append(Row(kind, bulk, [_single(device, bulk) for device in kinds[kind]]))
    trunks = _trunks(rows, ["vss", bottom, "vrefn", "en", "en_b", "ibias", "vdd"])
    if bottom not in trunks or "vrefn" not in trunks:
        raise LayoutError(f"no shared device joins the ladder's end {bottom} or vrefn")
    exits = {net: "top" for net in trunks if net in TOP_CHANNEL or net == "vrefn"} | {bottom: "bottom"}
    return build(Canvas(SHARED_CELL), rows, trunks, exits)


def ladder_nodes(segments, comparators):
    """The nodes of the ladder from its vrefn end, checked as one chain of equal segments, its segments' length, and
    the tap on each comparator's inp, in the comparators' order; the layout routes each tap where the netlist puts it."""
    count = block.SEGMENTS
    if len(segments) != count:
        raise LayoutError(f"the ladder has {len(segments)} segments; the layout draws {count}")
    lengths = {segment[4] for segment in segments}
    if len(lengths) != 1:
        raise LayoutError("the ladder's segments differ in length; the layout draws matched segments")
    nodes = [segments[0][2]]
    for name, a, b, _, _ in segments:
        if b != nodes[-1]:
            raise LayoutError(f"segment {name} does not continue the ladder from {nodes[-1]}")
        nodes.append(a)
    if nodes[-1] != "vrefp":
        raise LayoutError(f"the ladder ends on {nodes[-1]}, not vrefp")
    if len(comparators) != block.TAPS:
        raise LayoutError(f"the block places {len(comparators)} comparators; the layout draws {block.TAPS}")
    inputs = [ports[2] for ports in comparators]
    if sorted(inputs) != sorted(nodes[1:-1]):
        raise LayoutError(f"the comparators' inp nets {' '.join(inputs)} are not the ladder's taps, each once")
    for k, ports in enumerate(comparators, start=1):
        expected = ["vdd", "vss", inputs[k - 1], "vin", "ibias", "en_b", f"d{k}"]
        if ports != expected:
            raise LayoutError(f"comparator {k} sits on {' '.join(ports)}, not {' '.join(expected)}")
    return nodes, lengths.pop(), inputs


# the block

def draw(netlist):
    """The block from the netlist that aal size flash-adc writes."""
    comparator = comparator_cell(comparator_devices(netlist))
    devices, segments, comparators = top_devices(netlist)
    nodes, length, inputs = ladder_nodes(segments, comparators)
    shared = shared_cell(devices, nodes[0])
    canvas = Canvas(block.CELL)
    drawn = Drawn(canvas, {block.COMPARATOR: comparator, SHARED_CELL: shared})

    # the row: the shared cell, then comparators 1 to 15, tops aligned at y = 0, with exits named by block net
    row_top, x = 0, 0
    for k, name in enumerate([SHARED_CELL] + [block.COMPARATOR] * block.TAPS):
        cell = drawn.cells[name]
        dx, dy = x - cell.box.x0, row_top - cell.box.y1
        nets = {"inp": inputs[k - 1], "inn": "vin", "d": f"d{k}"} if k else {}
        exits = {nets.get(port, port): (ex + dx, ey + dy) for port, (ex, ey) in cell.exits.items()}
        drawn.placed.append(Placed(name, cell, (dx, dy), exits))
        x = cell.box.x1 + dx + CELL_GAP
    row_bottom = min(item.cell.box.y0 + item.offset[1] for item in drawn.placed)
    rising = [(net, ex, ey) for item in drawn.placed for net, (ex, ey) in item.exits.items() if ey == row_top]
    falling = [(net, ex, ey) for item in drawn.placed for net, (ex, ey) in item.exits.items() if ey != row_top]

    # the upper channel, with the outputs and vrefn carried over it to their labels
    tracks = {net: row_top + CHANNEL_GAP + index * CHANNEL_PITCH for index, net in enumerate(TOP_CHANNEL)}
    label_y = max(tracks.values()) + LABEL_RISE
    stubs = {net: [] for net in TOP_CHANNEL}
    for net, ex, ey in rising:
        if net in tracks:
            vbar(canvas, "met3", ex, ey, tracks[net] + STUB // 2, STUB)
            stubs[net].append(ex)
        else:
            vbar(canvas, "met3", ex, ey, label_y + STUB, STUB)
            canvas.label("met3", net, ex, label_y)
    channel_tracks(canvas, stubs, tracks)
    for net in ("vdd", "vss", "vin", "ibias", "en"):
        canvas.label("met4", net, min(stubs[net]) - 600, tracks[net])

    # the lower channel: a track for the switch's drain and for each tap
    taps = nodes[:-1]
    low = {net: row_bottom - CHANNEL_GAP - index * CHANNEL_PITCH for index, net in enumerate(taps)}
    low_stubs = {net: [] for net in taps}
    for net, ex, ey in falling:
        vbar(canvas, "met3", ex, low[net] - STUB // 2, ey, STUB)
        low_stubs[net].append(ex)

    # the ladder under the lower channel, centred under the middle comparator and clear of the cells' stubs
    trial = res_high_po(Canvas("trial"), 0, 0, len(segments), length, LADDER_PITCH)
    ends = [trial["a"][0]] + [x for x, _ in trial["joins"]]
    middle = taps[block.SEGMENTS // 2]
    x0 = low_stubs[middle][0] - ends[block.SEGMENTS // 2]
    for _ in range(LADDER_TRIES):
        places = dict(zip(taps, (x + x0 for x in ends)))
        if not any(abs(place - other) < LADDER_CLEARANCE for net, place in places.items()
                   for other_net, others in low_stubs.items() if low[other_net] < low[net] for other in others):
            break
        x0 += 500
    else:
        raise LayoutError("no place under the comparators where the ladder's taps clear the cells' stubs")
    ladder = res_high_po(canvas, x0, min(low.values()) - CHANNEL_GAP - trial["box"].y1, len(segments), length,
                         LADDER_PITCH)
    drawn.ladder = ladder
    for net, (ex, ey) in zip(taps, [ladder["a"]] + ladder["joins"]):
        stack(canvas, ex, ey, "met1", "met3")
        vbar(canvas, "met3", ex, ey - PAD["met3"][1], low[net] + STUB // 2, STUB)
        low_stubs[net].append(ex)
    channel_tracks(canvas, low_stubs, low)

    # vrefp below the ladder
    ex, ey = ladder["b"]
    stack(canvas, ex, ey, "met1", "met3")
    bottom = ladder["box"].y0 - LABEL_RISE
    vbar(canvas, "met3", ex, bottom - STUB, ey + PAD["met3"][1], STUB)
    canvas.label("met3", "vrefp", ex, bottom)
    drawn.tracks = tracks | low
    return drawn


def library(drawn):
    cells = {name: cell.canvas.cell() for name, cell in drawn.cells.items()}
    top = drawn.canvas.cell()
    for item in drawn.placed:
        dx, dy = item.offset
        top.add(gdstk.Reference(cells[item.name], (dx / 1000, dy / 1000)))
    result = gdstk.Library(unit=1e-6, precision=1e-9)
    result.add(*cells.values(), top)
    return result


def read_netlist(record, folder):
    """The netlist beside a parsed sizing.json of aal size flash-adc."""
    if not isinstance(record, dict) or record.get("cell") != block.CELL:
        raise LayoutError(f"the sizing is not of cell {block.CELL}")
    path = pathlib.Path(folder) / f"{block.CELL}.spice"
    try:
        return path.read_text()
    except FileNotFoundError:
        raise LayoutError(f"{path}: no such file; size the block again with aal size flash-adc") from None


def write(record, folder, path):
    try:
        drawn = draw(read_netlist(record, folder))
    except RowError as error:
        raise LayoutError(str(error)) from None
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    library(drawn).write_gds(str(path))
    return drawn
