"""Layout of the trimmed comparator: the signed ota5t cell as an instance, the trim's units in a common-centroid
array, and a cell of the steering devices, the bit inverters and the output inverter."""

import re
from collections import Counter
from dataclasses import dataclass, field

from .. import ota5t as stage
from .. import trimmed_comparator as block
from . import ota5t as stage_layout
from . import stage_cell
from .primitives import Canvas, nanometres, vbar
from .rows import Part, Row, RowError, build
from .stage_cell import STUB, LayoutError, Placed, channel_tracks, check_stage, device, open_channel, stage_drops

PORTS = list(block.PORTS)
INNER_NETS = ["out", "mir", "tsum"]
STAGE_PORTS = list(stage.PORTS) + ["mir"]
STAGE_TRUNKS = ("inp", "inn", "out", "mir")
COLUMNS = 3
CELL_GAP = 3000
CLEARANCE = 1200        # a cell's stub to a drop from the stage
UNITS_CELL = "trimmed_units"
LOGIC_CELL = "trimmed_logic"

SWITCH = re.compile(r"msw(\d+)_(\d+)")
STACK = re.compile(r"mu(\d+)_(\d+)_(\d+)")



@dataclass
class Unit:
    """One trim unit as drawn: the switch and its stack in series, from the supply's strip to the output's."""

    bit: int
    index: int
    kind: str
    bulk: str
    supply: str
    output: str
    gates: list
    w: int
    lengths: list


@dataclass
class Drawn(stage_cell.Drawn):
    slots: list = field(default_factory=list)
    units: dict = field(default_factory=dict)


# the units' order

def unit_order(bits):
    """The bit of each place of the units' sequence. Place p (from 1) takes bit bits - 1 - t, where 2**t is the
    largest power of two that divides p, so that every bit's places are symmetric about the middle place. For five
    bits: 4 3 4 2 4 3 4 1 4 3 4 2 4 3 4 0 4 3 4 2 4 3 4 1 4 3 4 2 4 3 4."""
    return [bits - 1 - ((place & -place).bit_length() - 1) for place in range(1, 2 ** bits)]


def array_slots(bits, columns=COLUMNS):
    """The units' sequence folded row by row into rows of columns places, with dummy places (None) in equal numbers
    at both ends. Place k of the sequence and place k from its end mirror each other through the array's centre,
    so every bit keeps its centroid there in both directions. Each place holds (bit, unit) for unit t<bit> number
    unit."""
    if columns < 1 or columns % 2 == 0:
        raise LayoutError(f"the unit array needs an odd number of columns to have a centre place, not {columns}")
    order = unit_order(bits)
    rows = -(-len(order) // columns)
    rows += 1 - rows % 2
    lead = (rows * columns - len(order)) // 2
    counts = Counter()
    sequence = [None] * lead
    for bit in order:
        sequence.append((bit, counts[bit]))
        counts[bit] += 1
    sequence += [None] * lead
    return [sequence[row * columns:(row + 1) * columns] for row in range(rows)]


def flipped(slots, row, column):
    """Whether the place holds its unit mirrored, with its vdd end on the right. Places alternate along a row, so
    that neighbours share their end strips, and the upper rows mirror the lower ones through the centre."""
    rows, columns = len(slots), len(slots[0])
    if row > rows // 2:
        return not flipped(slots, rows - 1 - row, columns - 1 - column)
    lead = next(index for index, place in enumerate(slots[0]) if place is not None)
    return (column - lead) % 2 == 1


# the devices as the sizer writes them

def block_devices(record):
    """The stage's nets and the block's own devices, from the lines that aal size trimmed-comparator writes."""
    if not isinstance(record, dict) or record.get("cell") != block.CELL:
        raise LayoutError(f"the sizing is not of cell {block.CELL}")
    if list(record.get("ports", PORTS)) != PORTS:
        raise LayoutError(f"the sizing's ports {record['ports']} are not {' '.join(PORTS)}")
    for key in ("stage", "trim", "inverter"):
        if not isinstance(record.get(key), dict):
            raise LayoutError(f"the sizing lacks '{key}'; size the block again with aal size trimmed-comparator")
    bits = sum(1 for port in PORTS if re.fullmatch(r"t\d", port))
    spec = {"trim": record["trim"] | {"bits": bits}, "inverter": record["inverter"]}
    try:
        groups = block.trim_groups(spec, record["trim"])
    except KeyError as error:
        raise LayoutError(f"the sizing lacks {error} in its trim or inverter; size the block again with "
                          "aal size trimmed-comparator") from None
    except (TypeError, ValueError) as error:
        raise LayoutError(f"the sizing's trim can't be drawn: {error}") from None
    stages, devices = [], []
    for line in (line for lines in groups.values() for line in lines):
        words = line.split()
        if words[-1] == block.STAGE_CELL:
            stages.append(words[1:-1])
        else:
            devices.append(device(line, block.FET))
    if stages != [STAGE_PORTS]:
        raise LayoutError(f"the layout places one stage with its ports {' '.join(STAGE_PORTS)} on the nets of the same "
                          f"names, not {stages}")
    return bits, devices


def trim_units(bits, devices):
    """The units, keyed by (bit, unit), and the devices that are no part of a unit."""
    parts, others = {}, []
    for device in devices:
        switch, stacked = SWITCH.fullmatch(device.name), STACK.fullmatch(device.name)
        if switch:
            parts.setdefault((int(switch[1]), int(switch[2])), {})["switch"] = device
        elif stacked:
            parts.setdefault((int(stacked[1]), int(stacked[2])), {})[int(stacked[3])] = device
        else:
            others.append(device)
    for bit in range(bits):
        found = sum(1 for key in parts if key[0] == bit)
        if found != 2 ** bit:
            raise LayoutError(f"bit {bit} of the trim has {found} units; the array draws {2 ** bit}")
    strangers = sorted(key for key in parts if key[0] >= bits)
    if strangers:
        raise LayoutError(f"the trim has units of bits beyond t{bits - 1}: {strangers}")

    uses = Counter()
    for device in devices:
        uses.update((device.drain, device.source, device.gate, device.bulk))
    uses.update(STAGE_PORTS)
    return {key: _unit(key, found, uses) for key, found in sorted(parts.items())}, others


def _unit(key, found, uses):
    name = "{}_{}".format(*key)
    switch = found.get("switch")
    stack = [found.get(index) for index in range(len(found) - 1)]
    if switch is None or not stack or None in stack:
        raise LayoutError(f"unit {name}: the layout draws a switch msw{name} in series with a stack mu{name}_0, "
                          f"mu{name}_1 and so on, not {sorted(str(part) for part in found)}")
    # the switch may sit at either end of its stack
    free = {stack[-1].drain, stack[-1].source} - ({stack[-2].drain, stack[-2].source} if len(stack) > 1 else set())
    chain = stack + [switch] if len(stack) > 1 and {switch.drain, switch.source} & free else [switch] + stack
    shorted = [device.name for device in chain if device.drain == device.source]
    if shorted:
        raise LayoutError(f"unit {name}: {', '.join(shorted)} has drain and source on one net")
    if len({(device.kind, device.bulk, device.w) for device in chain}) != 1:
        raise LayoutError(f"unit {name}: its switch and stack differ in kind, bulk or width, so they can't share one "
                          "diffusion")
    inner = []
    for first, second in zip(chain, chain[1:]):
        shared = {first.drain, first.source} & {second.drain, second.source}
        if len(shared) != 1:
            raise LayoutError(f"unit {name}: {first.name} and {second.name} are not in series on one node")
        node = shared.pop()
        if uses[node] != 2 or node in PORTS:
            raise LayoutError(f"unit {name}: node {node} between {first.name} and {second.name} reaches other devices, "
                              "and the layout leaves it inside the diffusion")
        inner.append(node)
    supply = ({chain[0].drain, chain[0].source} - set(inner[:1])).pop()
    output = ({chain[-1].drain, chain[-1].source} - set(inner[-1:])).pop()
    return Unit(key[0], key[1], switch.kind, switch.bulk, supply, output, [device.gate for device in chain], switch.w,
                [device.l for device in chain])


# the cells

def _nets(parts):
    return {net for part in parts for net in part.strips + part.gates if net is not None}


def units_cell(units, slots, channel):
    """The unit array: one row a line of places, in its own ring, with a dummy finger at each end of the row and a
    dummy unit in every empty place."""
    shapes = {(unit.kind, unit.bulk, unit.w, tuple(unit.lengths)) for unit in units.values()}
    if len(shapes) != 1:
        raise LayoutError("the trim's units differ in kind, bulk, width or lengths, so they can't share one array")
    kind, bulk, w, lengths = shapes.pop()
    lengths = list(lengths)
    rows = []
    for row, places in enumerate(slots):
        pieces = []
        for column, place in enumerate(places):
            if place is None:
                strips, gates, tags = [bulk] * (len(lengths) + 1), [bulk] * len(lengths), ["D"] * len(lengths)
            else:
                unit = units[place]
                strips = [unit.supply] + [None] * (len(lengths) - 1) + [unit.output]
                gates, tags = list(unit.gates), ["{}_{}".format(*place)] * len(lengths)
            steps = list(lengths)
            if flipped(slots, row, column):
                strips, gates, tags, steps = strips[::-1], gates[::-1], tags[::-1], steps[::-1]
            if pieces and pieces[-1].strips[-1] == strips[0]:
                last = pieces[-1]
                last.strips += strips[1:]
                last.gates += gates
                last.tags += tags
                last.lengths += steps
            else:
                pieces.append(Part(f"units {row}.{column}", w, min(steps), strips, gates, tags, steps))
        dummy = max(lengths)
        ends = [Part("dummy", w, dummy, [bulk, bulk], [bulk], ["D"]) for _ in range(2)]
        rows.append(Row("p" if kind == "p" else "n", bulk, [ends[0], *pieces, ends[1]]))
    nets = _nets(part for row in rows for part in row.parts)
    trunks = [bulk] + sorted(nets - {bulk})
    exits = {net: "top" for net in trunks if net in channel}
    return build(Canvas(UNITS_CELL), rows, trunks, exits, even=True)


def logic_parts(devices):
    """One single-finger island a device, in a row of each kind; the devices on the stage's nets come last, next
    to the trunks."""
    rows = {}
    ordered = sorted(devices, key=lambda device: any(net in STAGE_TRUNKS for net in (device.drain, device.source,
                                                                                     device.gate)))
    for device in ordered:
        rows.setdefault(device.kind, []).append(device)
    result = []
    for kind in ("n", "p"):
        members = rows.get(kind, [])
        if not members:
            continue
        bulks = {device.bulk for device in members}
        if len(bulks) != 1:
            raise LayoutError(f"the block's {kind}fet devices sit on the bulks {sorted(bulks)}; the layout draws one "
                              "ring a kind")
        parts = [Part(device.name, device.w, device.l, [device.source, device.drain], [device.gate])
                 for device in members]
        result.append(Row(kind, bulks.pop(), parts))
    return result


def logic_cell(rows, channel):
    nets = _nets(part for row in rows for part in row.parts)
    bulks = [row.bulk for row in rows]
    trunks = bulks + sorted(nets - set(bulks) - set(STAGE_TRUNKS)) + [net for net in STAGE_TRUNKS if net in nets]
    exits = {net: "top" for net in trunks if net in channel}
    return build(Canvas(LOGIC_CELL), rows, trunks, exits)


# the block

def draw(record, stage_cell=None):
    """The block from a parsed sizing.json of aal size trimmed-comparator."""
    bits, devices = block_devices(record)
    units, others = trim_units(bits, devices)
    slots = array_slots(bits)
    try:
        stage = stage_layout.draw(record["stage"])
    except stage_layout.SizingError as error:
        raise LayoutError(f"the stage: {error}") from None
    if stage_cell is not None:
        check_stage(stage_cell, stage)
    canvas = Canvas(block.CELL)

    # nets in the channel: those of more than one part, the ports and the probed inner nets
    drops = stage_drops(stage, {net: net for net in STAGE_TRUNKS})
    logic_rows = logic_parts(others)
    unit_nets = {net for unit in units.values() for net in [unit.supply, unit.output, unit.bulk] + unit.gates}
    logic_nets = _nets(part for row in logic_rows for part in row.parts) | {row.bulk for row in logic_rows}
    users = Counter(list(drops) + list(unit_nets) + list(logic_nets))
    missing = [net for net in PORTS + INNER_NETS if net not in users]
    if missing:
        raise LayoutError(f"the block's devices leave {', '.join(missing)} unconnected, so the layout can't label them")
    channel = [net for net in users if users[net] > 1 or net in PORTS or net in INNER_NETS]

    # top first: nets of the stage alone, then those that it shares, then those of the cells alone
    def level(net):
        if net not in drops:
            return 2
        return 1 if net in unit_nets or net in logic_nets else 0

    channel.sort(key=lambda net: (level(net), net))
    try:
        cells = {LOGIC_CELL: logic_cell(logic_rows, channel), UNITS_CELL: units_cell(units, slots, channel)}
    except RowError as error:
        raise LayoutError(str(error)) from None
    drawn = Drawn(canvas, cells, [], stage, slots=slots, units=units)

    tracks, row_top, stubs = open_channel(canvas, stage, drops, channel)
    drawn.tracks = tracks

    # the logic just left of the drops of out and mir, the units right of them
    taken = [x for x, _, _ in drops.values()]
    near = [drops[net][0] for net in ("out", "mir")]

    def place(name, x, step):
        cell = cells[name]
        while True:
            dx, dy = x - cell.box.x0, row_top - cell.box.y1
            exits = {net: (ex + dx, ey + dy) for net, (ex, ey) in cell.exits.items()}
            if not any(abs(ex - other) < CLEARANCE for ex, _ in exits.values() for other in taken):
                break
            x += step
        drawn.placed.append(Placed(name, cell, (dx, dy), exits))
        for net, (ex, ey) in exits.items():
            vbar(canvas, "met3", ex, ey, tracks[net] + STUB // 2, STUB)
            stubs[net].append(ex)
            taken.append(ex)
        return cell.box.x0 + dx, cell.box.x1 + dx

    logic = cells[LOGIC_CELL]
    _, right = place(LOGIC_CELL, min(near) - CLEARANCE - logic.box.width, -500)
    place(UNITS_CELL, max(right + CELL_GAP, max(near) + CLEARANCE), 500)

    channel_tracks(canvas, stubs, tracks)
    for net in PORTS + INNER_NETS:
        canvas.label("met4", net, min(stubs[net]) - 600, tracks[net])
    drawn.points.update(drops=drops, row_top=row_top)
    return drawn


def write(record, stage_gds, path):
    """Draw the block from a parsed sizing.json, with the stage read from the GDS that aal layout ota5t wrote."""
    return stage_cell.write(draw, record, stage_gds, path)
