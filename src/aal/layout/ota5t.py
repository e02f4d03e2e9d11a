"""Layout of the ota5t stage: the common-centroid pair, the mirror load, the tail and the enable devices."""

import math
import pathlib
from dataclasses import dataclass, field

import gdstk

from ..ota5t import PORTS as STAGE_PORTS, TOPOLOGY
from . import layers as L
from .geometry import SD_END_UM, SD_INNER_UM
from .primitives import (CONTACT_OFFSET, CONTACT_REACH, NPC_HALF, PAD, Box, Canvas, Island, draw_island, gate_bar,
                         gate_contact, hbar, island_length, nanometres, snap, stack, strip_cut, tap_ring, tap_strip, vbar)

PORTS = list(STAGE_PORTS)

# kind, drain, gate, source, bulk of every device of the stage
ROLES = {name: terminals[:5] for name, terminals in TOPOLOGY.items()}

INNER = nanometres(SD_INNER_UM)
END = nanometres(SD_END_UM)


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    w: int
    l: int
    fingers: int


def devices(sizing):
    """The devices of a parsed sizing.json, in nanometres, checked against the stage's topology."""
    if not isinstance(sizing, dict) or not isinstance(sizing.get("devices"), dict):
        raise SizingError("the sizing has no 'devices' table")
    if sizing.get("cell", "ota5t") != "ota5t":
        raise SizingError(f"the sizing is for cell {sizing.get('cell')!r}, not ota5t")
    if "ports" in sizing and list(sizing["ports"]) != PORTS:
        raise SizingError(f"the sizing's ports {sizing['ports']} are not {' '.join(PORTS)}")
    table = sizing["devices"]
    missing = [name for name in ROLES if name not in table]
    if missing:
        raise SizingError(f"the sizing lacks the devices {', '.join(missing)}")
    strangers = [name for name in table if name not in ROLES]
    if strangers:
        raise SizingError(f"the sizing has devices that the layout does not know: {', '.join(strangers)}")
    found = {}
    for name, (kind, drain, gate, source, bulk) in ROLES.items():
        entry = table[name]
        if not isinstance(entry, dict):
            raise SizingError(f"device {name}: expected a table, got {entry!r}")
        if entry.get("kind") != kind:
            raise SizingError(f"device {name}: kind {entry.get('kind')!r}, expected {kind}")
        for key, net in (("drain", drain), ("gate", gate), ("source", source), ("bulk", bulk)):
            if key in entry and entry[key] != net:
                raise SizingError(f"device {name}: {key} on {entry[key]!r}, but the layout draws it on {net}")
        sizes = {}
        for key in ("w", "l"):
            value = entry.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise SizingError(f"device {name}: {key} must be a positive number of um, got {value!r}")
            try:
                sizes[key] = nanometres(value)
            except ValueError as error:
                raise SizingError(f"device {name}: {error}") from None
        fingers = entry.get("fingers")
        if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
            raise SizingError(f"device {name}: fingers must be a positive whole number, got {fingers!r}")
        if sizes["w"] < L.MIN_DEVICE_WIDTH or sizes["l"] < L.POLY_MIN:
            raise SizingError(f"device {name}: w {entry['w']} um, l {entry['l']} um is under the kit's minimum of w 0.42, l 0.15")
        found[name] = Device(name, kind, sizes["w"], sizes["l"], fingers)
    return found


# common-centroid plan of the pair

DRAIN = {"A": "mir", "B": "out"}
SWAP = {"A": "B", "B": "A"}


@dataclass
class Piece:
    """Source and drain strips and finger tags of one diffusion island of the pair."""

    strips: list
    tags: list

    def then(self, other):
        if self.strips and other.strips and self.strips[-1] != other.strips[0]:
            raise ValueError("pair pieces must meet on a shared strip")
        if not self.strips:
            return Piece(list(other.strips), list(other.tags))
        return Piece(self.strips + other.strips[1:], self.tags + other.tags)

    def mirrored(self):
        return Piece(self.strips[::-1], self.tags[::-1])


def _double(tag):
    return Piece(["tail", DRAIN[tag], "tail"], [tag, tag])


def _dummy():
    return Piece(["tail", "tail"], ["D"])


def _chain(pieces):
    whole = Piece([], [])
    for piece in pieces:
        whole = whole.then(piece)
    return whole


def _pattern(count, start):
    order = "ABBA" if start == "A" else "BAAB"
    return (order * (count // 4 + 1))[:count]


def _mirror_row(row):
    return [piece.mirrored() for piece in reversed(row)]


def _centre_rows(doubles, split_pair, balanced, target):
    """The mixed rows that carry the single fingers, and the doubles of each device that they use."""
    rows, used = [], 0
    if split_pair:
        count = max(0, round((target - 2) / 4))
        count = min(count, (doubles - 3 * balanced) // 2)
        half = _pattern(count, "A")
        left_piece = _chain([_double(tag) for tag in half] + [Piece(["tail", DRAIN["A"]], ["A"])])
        right_piece = _chain([Piece([DRAIN["B"], "tail"], ["B"])] + [_double(SWAP[tag]) for tag in reversed(half)])
        rows += [[left_piece, right_piece], _mirror_row([left_piece, right_piece])]
        used += 2 * count
    if balanced:
        extra = max(0, round((target - 14) / 8) * 2)
        extra = min(extra, (doubles - used - 3) // 2 * 2)
        outer = _pattern(extra, "A")
        left_piece = _chain([_double(tag) for tag in outer + "ABB"] + [Piece(["tail", DRAIN["A"]], ["A"])])
        right_piece = _chain([Piece([DRAIN["B"], "tail"], ["B"])] + [_double(tag) for tag in "AAB" + outer[::-1]])
        rows.insert(len(rows) // 2, [left_piece, right_piece])
        used += 3 + extra
    return rows, used


def pair_plan(fingers, pitch_x=1290, pitch_y=6590, interleave="rows"):
    """Rows of islands for two devices of `fingers` fingers each, whose centroids coincide exactly.

    Fingers come in pairs that share a drain. With interleave "rows" the rows hold one device each and stand in
    the order A B B A from the outside in, mirrored about the middle; with "fingers" every row holds both devices
    in the order A B B A and has a mirrored partner. A finger count that is not a multiple of four leaves single
    fingers with a drain at an island end: two per device go in a mirrored pair of split rows at the middle, and
    an odd one per device in a split row whose inner doubles are placed to balance it.
    """
    if interleave not in ("rows", "fingers"):
        raise ValueError(f"interleave is 'rows' or 'fingers', not {interleave!r}")
    singles = {0: 0, 1: 3, 2: 2, 3: 1}[fingers % 4]
    doubles = (fingers - singles) // 2
    balanced, split_pair = singles % 2, singles // 2
    centre = 2 * split_pair + balanced
    step = 4 if interleave == "rows" else 2

    def rows_for(pairs):
        return 2 * pairs + centre

    def shape(pairs):
        rows = rows_for(pairs)
        width = (2 * fingers / rows + 2) * pitch_x
        return abs(math.log(width / (rows * pitch_y)))

    choices = []
    for pairs in range(0, fingers + 1, step // 2):
        if pairs == 0 and not centre:
            continue
        left = doubles - _centre_rows(doubles, split_pair, balanced, 2 * fingers / rows_for(pairs))[1]
        if left < 0 or left % 2 or (pairs and left < pairs * (2 if interleave == "fingers" else 1)) or (not pairs and left):
            continue
        choices.append(pairs)
    if fingers < 8 or not choices:
        raise SizingError(f"the pair's {fingers} fingers per device are too few for its common-centroid array")
    pairs = min(choices, key=shape)
    middle, used = _centre_rows(doubles, split_pair, balanced, 2 * fingers / rows_for(pairs))
    left = doubles - used

    if interleave == "fingers":
        counts = [left // pairs // 2 * 2] * pairs if pairs else []
        for index in range((left - sum(counts)) // 2):
            counts[index % pairs] += 2
        built = []
        for index, count in enumerate(counts):
            row = [_chain([_double(tag) for tag in _pattern(count, "A" if index % 2 == 0 else "B")])]
            built.append([row, _mirror_row(row)])
        return [row for pair in built[:pairs // 2] for row in pair] + middle + [row for pair in built[pairs // 2:] for row in pair]

    # one device per row: each device has pairs // 2 mirrored pairs of rows, left // 2 doubles in each half
    each = pairs // 2
    counts = [left // 2 // each] * each if each else []
    for index in range(left // 2 - sum(counts)):
        counts[index] += 1
    letters = _pattern(pairs, "A")
    taken = {"A": 0, "B": 0}
    outer = []
    for letter in letters:
        count = counts[taken[letter]]
        taken[letter] += 1
        outer.append([_chain([_double(letter)] * count)])
    return outer + middle + outer[::-1]


# drawn geometry

GAP_CUT = 1590          # diffusion to diffusion across a gap that holds gate cuts: the cuts, their bus and a rung
GAP_BARE = 880          # across a gap that holds only a rung
GATE_BUS = 260
BUS = 260
TRUNK = 500
RING_MARGIN = 1200      # pair diffusion to the inner edge of its ring
TRUNKS = {"mir": 1000, "tail": 2300, "out": 3600, "inp": -1000, "inn": -2300}   # from the ring's sides
RUNG_CLEAR = 300        # rung ends to the ring
# bus centres across a finger, as shares of w from the side without gate cuts (a mixed row's B side)
ONE_DEVICE_BUSES = {"drain": 0.7, "tail": 0.3}
MIXED_BUSES = {"out": 0.2, "tail": 0.5, "mir": 0.8}


@dataclass
class Finger:
    tag: str
    x: int
    y2: int   # twice the row centre, to stay whole


@dataclass
class PairRow:
    islands: list
    sides: dict     # side: net of the gates cut there
    dummies: int


@dataclass
class Drawn:
    canvas: Canvas
    fingers: list = field(default_factory=list)
    rows: list = field(default_factory=list)
    load: list = field(default_factory=list)
    rings: list = field(default_factory=list)
    points: dict = field(default_factory=dict)


def _cut_sides(plan):
    """For each row, the side on which each gate net is cut, and the net of each gap (None for a bare gap).

    One-device rows stand at both ends and share a gap with their like neighbour; mixed rows between them chain
    their sides. The assignment is mirrored about the middle, so that the gaps, and with them the rows' heights,
    are symmetric, which the centroid in y relies on.
    """
    other = {"inp": "inn", "inn": "inp"}
    flip = {"top": "bottom", "bottom": "top"}
    kinds = [{tag for piece in row for tag in piece.tags} for row in plan]
    count = len(plan)
    outer = next((index for index, here in enumerate(kinds) if len(here) > 1), count // 2)
    sides = [None] * count
    for index in range(outer):
        side = "bottom" if index % 2 == 0 else "top"
        if index == outer - 1 and (count - 2 * outer) % 2:
            side = "bottom"
        for row, where in ((index, side), (count - 1 - index, flip[side])):
            sides[row] = {where: "inp" if kinds[row] == {"A"} else "inn"}
    below = sides[outer - 1].get("top") if outer else None
    for index in range(outer, count - outer):
        bottom = below or "inn"
        sides[index] = {"bottom": bottom, "top": other[bottom]}
        below = other[bottom]
    gaps = [None] * (count + 1)
    for index, found in enumerate(sides):
        for side, net in found.items():
            gap = index if side == "bottom" else index + 1
            if gaps[gap] not in (None, net):
                raise RuntimeError(f"gap {gap} of the pair would hold both gate nets")
            gaps[gap] = net
    return sides, gaps


def _with_dummies(row, count):
    first = _chain([_dummy()] * count + [row[0]])
    if len(row) == 1:
        return [_chain([first] + [_dummy()] * count)]
    return [first, *row[1:-1], _chain([row[-1]] + [_dummy()] * count)]


def draw_pair(drawn, pair, interleave="rows"):
    """The pair's rows, rungs, buses and gate buses, centred on x = 0 with the first row at y = 0."""
    canvas = drawn.canvas
    w, l = pair.w, pair.l
    if l < 2 * (L.CUT // 2 + L.CUT_POLY_ENCLOSURE):
        raise SizingError(f"the pair's l of {l / 1000} um is under 0.27 um, too short for a cut on every finger")
    if w < 1500:
        raise SizingError(f"the pair's w of {w / 1000} um is under 1.5 um, too narrow for three buses across a finger")
    if w % (2 * L.GRID) or l % (2 * L.GRID):
        raise SizingError("the pair's w and l must be whole multiples of 10 nm, so that its rows centre on the grid")
    pitch = l + INNER
    split_gap = l + 2 * (INNER - END)
    if split_gap < L.DIFF_SPACE:
        raise SizingError("the split rows of the pair need l + 2 (SD_INNER - SD_END) of at least 0.27 um")

    def length(row):
        return sum(island_length(len(piece.tags), l, INNER, END) for piece in row) + split_gap * (len(row) - 1)

    plan = pair_plan(pair.fingers, pitch, w + GAP_CUT, interleave)
    sides, gaps = _cut_sides(plan)
    longest = max(length(_with_dummies(row, 1)) for row in plan)
    net_of = {"A": "inp", "B": "inn", "D": "tail"}
    rows, lines, y = [], [], 0
    for index, row in enumerate(plan):
        count = 1 + (longest - length(_with_dummies(row, 1))) // (2 * pitch)
        row = _with_dummies(row, count)
        total = length(row)
        if total % (2 * L.GRID):
            raise SizingError("a pair row's length is not a whole number of 10 nm")
        gap = GAP_CUT if gaps[index] else GAP_BARE
        y += gap if index else 0
        lines.append(y - gap // 2)
        x = -total // 2
        islands = []
        for piece in row:
            island = Island(x, y, "p", w, l, piece.strips, [net_of[tag] for tag in piece.tags], INNER, END, piece.tags)
            islands.append(island)
            x = island.x1 + split_gap
        rows.append(PairRow(islands, sides[index], count))
        y += w
    lines.append(y + (GAP_CUT if gaps[-1] else GAP_BARE) // 2)
    drawn.rows = rows
    left = min(row.islands[0].x for row in rows)
    right = max(row.islands[-1].x1 for row in rows)

    half_tap = L.TAP_WIDTH // 2
    ring = Box(left - RING_MARGIN - L.TAP_WIDTH, lines[0] - half_tap, right + RING_MARGIN + L.TAP_WIDTH, lines[-1] + half_tap)
    drawn.rings.append((ring, "n", ()))
    grow = L.NWELL_ENCLOSURE
    canvas.rect(L.NWELL, ring.x0 - grow, ring.y0 - grow, ring.x1 + grow, ring.y1 + grow)
    trunks = {net: (ring.x1 if offset > 0 else ring.x0) + offset for net, offset in TRUNKS.items()}
    reach = {net: [] for net in trunks}

    for index, row in enumerate(rows):
        first = row.islands[0]
        kinds = {tag for island in row.islands for tag in island.tags} - {"D"}
        if len(kinds) == 1:
            far = "top" if "bottom" in row.sides else "bottom"
            shares = {DRAIN[kinds.pop()]: ONE_DEVICE_BUSES["drain"], "tail": ONE_DEVICE_BUSES["tail"]}
        else:
            far = "bottom" if row.sides["bottom"] == "inn" else "top"
            shares = MIXED_BUSES
        bus_y = {net: first.y + snap(share * w) if far == "bottom" else first.top - snap(share * w)
                 for net, share in shares.items()}
        side_of = {net: side for side, net in row.sides.items()}
        dummy_side = side_of.get("inn", side_of.get("inp"))
        canvas.rect(L.PSDM, first.x - L.IMPLANT_ENCLOSURE, first.y - L.IMPLANT_ENCLOSURE,
                    row.islands[-1].x1 + L.IMPLANT_ENCLOSURE, first.top + L.IMPLANT_ENCLOSURE)
        contacted = {side: [] for side in row.sides}
        starts = {}
        for island in row.islands:
            count = len(island.gates)
            cut_side = [dummy_side if tag == "D" else side_of[net_of[tag]] for tag in island.tags]
            above = [CONTACT_REACH if side == "top" else L.POLY_ENDCAP for side in cut_side]
            below = [CONTACT_REACH if side == "bottom" else L.POLY_ENDCAP for side in cut_side]
            draw_island(canvas, island, below, above, implant=False)
            for finger, (tag, side) in enumerate(zip(island.tags, cut_side)):
                x, y = gate_contact(canvas, island, finger, side, "li" if tag == "D" else "met1", npc=False)
                contacted[side].append(x)
                if tag == "D":
                    continue
                drawn.fingers.append(Finger(tag, x, 2 * island.y + w))
                line = lines[index + 1] if side == "top" else lines[index]
                vbar(canvas, "met1", x, y, line, 2 * PAD["met1"][0])
                reach[net_of[tag]].append((x, line))
            for strip, net in enumerate(island.strips):
                x, _ = strip_cut(canvas, island, strip, bus_y[net], "met2", along="x")
                starts[net] = min(starts.get(net, x), x)
            # dummy fingers: their gates join the outermost strip in li
            y_cut = island.edge(dummy_side) + (CONTACT_OFFSET if dummy_side == "top" else -CONTACT_OFFSET)
            half = L.LI_MIN // 2
            for end in ("left", "right"):
                if island is not row.islands[0 if end == "left" else -1]:
                    continue
                strip = 0 if end == "left" else count
                inner = island.gate_x(row.dummies - 1 if end == "left" else count - row.dummies)
                xs = island.strip_x(strip)
                canvas.rect(L.LI, min(xs, inner) - half, y_cut - half, max(xs, inner) + half, y_cut + half)
                canvas.rect(L.LI, xs - half, min(y_cut, bus_y["tail"]), xs + half, max(y_cut, bus_y["tail"]))
        for side, xs in contacted.items():
            y = first.edge(side) + (CONTACT_OFFSET if side == "top" else -CONTACT_OFFSET)
            canvas.rect(L.NPC, min(xs) - NPC_HALF, y - NPC_HALF, max(xs) + NPC_HALF, y + NPC_HALF)
        reach_pad = PAD["met2"][1]
        for net, y in bus_y.items():
            hbar(canvas, "met2", starts[net] - reach_pad, trunks[net] + reach_pad, y, BUS)
            stack(canvas, trunks[net], y, "met2", "met3", along="x")
            reach[net].append((trunks[net], y))
        stack(canvas, ring.x1 - L.TAP_WIDTH // 2, bus_y["tail"], "li", "met2")

    # gate buses over the rungs and the ring
    for line, net in zip(lines, gaps):
        if net is None:
            continue
        xs = [x for x, y in reach[net] if y == line]
        hbar(canvas, "met1", trunks[net] - PAD["met1"][1], max(xs) + PAD["met1"][0], line, GATE_BUS)
        stack(canvas, trunks[net], line, "met1", "met3", along="x")
    for net in ("inp", "inn"):
        reach[net] = [(trunks[net], line) for line, gap_net in zip(lines, gaps) if gap_net == net]

    # rungs between rows, tied to the ring in li
    for line in lines[1:-1]:
        x0, x1 = ring.x0 + L.TAP_WIDTH + RUNG_CLEAR, ring.x1 - L.TAP_WIDTH - RUNG_CLEAR
        tap_strip(canvas, x0, x1, line, "n")
        band = L.TAP_WIDTH // 2 + L.IMPLANT_ENCLOSURE
        canvas.rect(L.NSDM, ring.x0 + L.TAP_WIDTH, line - band, x0, line + band)
        canvas.rect(L.NSDM, x1, line - band, ring.x1 - L.TAP_WIDTH, line + band)
        half = L.LI_MIN // 2
        canvas.rect(L.LI, ring.x0 + L.TAP_WIDTH // 2 - half, line - half, x0 + L.CUT_TAP_ENCLOSURE_ONE, line + half)
        canvas.rect(L.LI, x1 - L.CUT_TAP_ENCLOSURE_ONE, line - half, ring.x1 - L.TAP_WIDTH // 2 + half, line + half)

    drawn.points["pair_ring"] = ring
    drawn.points["gap_lines"] = lines
    drawn.points["trunks"] = trunks
    drawn.points["reach"] = reach
    return ring


# blocks beside the pair

ISLAND_GAP = 1200       # between the islands of a block, room for a met2 jog
BLOCK_MARGIN = 1000     # block islands to the inner edge of their ring
LOAD_DRAINS = 450       # the load's mirror bus above its output bus
LOAD_BREAK = L.DIFF_SPACE


def load_plan(fingers):
    """Islands of the mirror load: M3 (A) and M4 (B) in common-centroid order with a dummy at each end of the row.

    The fingers are chained from each end towards the middle. A finger shares a strip with its outer neighbour
    where the nets allow and starts a new island with its source outwards where they don't, so that every dummy
    stands between vss strips.
    """
    tags = _pattern(2 * fingers, "A")

    def inward(order):
        pieces = [Piece(["vss", "vss"], ["D"])]
        for tag in order:
            last = pieces[-1]
            if last.strips[-1] in ("vss", DRAIN[tag]):
                far = DRAIN[tag] if last.strips[-1] == "vss" else "vss"
                pieces[-1] = Piece(last.strips + [far], last.tags + [tag])
            else:
                pieces.append(Piece(["vss", DRAIN[tag]], [tag]))
        return pieces

    left = inward(tags[:fingers])
    right = [piece.mirrored() for piece in reversed(inward(tags[fingers:][::-1]))]
    if left[-1].strips[-1] == right[0].strips[0]:
        return left[:-1] + [left[-1].then(right[0])] + right[1:]
    return left + right


def _alternating(fingers, source, drain):
    return [source if index % 2 == 0 else drain for index in range(fingers + 1)]


def _island(x, top, device, strips, gate, tags=None):
    kind = "p" if device.kind.startswith("pfet") else "n"
    return Island(x, top - device.w, kind, device.w, device.l, strips, [gate] * (len(strips) - 1), INNER, END, tags or [])


def _draw_barred(canvas, island):
    """An island whose fingers all share one gate net, cut on a poly bar above the diffusion."""
    draw_island(canvas, island, L.POLY_ENDCAP, CONTACT_REACH)
    return gate_bar(canvas, island, "top")


def _active(island):
    return [index for index, tag in enumerate(island.tags) if tag != "D"]


def _draw_load_island(canvas, island):
    """A load island: the active fingers cut on a poly bar above the diffusion, each dummy cut below it and tied
    in li to the outer strip of its end, which is a vss source."""
    dummy = [tag == "D" for tag in island.tags]
    above = [L.POLY_ENDCAP if flag else CONTACT_REACH for flag in dummy]
    below = [CONTACT_REACH if flag else L.POLY_ENDCAP for flag in dummy]
    draw_island(canvas, island, below, above, implant=False)
    half = L.LI_MIN // 2
    y_strap = island.y + snap(min(island.w // 2, 300))
    for index in (index for index, flag in enumerate(dummy) if flag):
        strip = 0 if index < len(island.gates) // 2 else len(island.strips) - 1
        if island.strips[strip] != "vss":
            raise SizingError("a dummy of the load must stand at an end of the row beside vss")
        x_cut, y_cut = gate_contact(canvas, island, index, "bottom")
        x_strip = island.strip_x(strip)
        canvas.rect(L.LI, min(x_cut, x_strip) - half, y_cut - half, max(x_cut, x_strip) + half, y_cut + half)
        canvas.rect(L.LI, x_strip - half, y_cut, x_strip + half, y_strap)
    return gate_bar(canvas, island, "top", fingers=_active(island))


def _sources(canvas, island, net, rail_y):
    """Cuts on the strips of net, each with a met1 strap down to a rail."""
    y = island.y + snap(min(island.w // 2, 300))
    for index, strip in enumerate(island.strips):
        if strip == net:
            x, _ = strip_cut(canvas, island, index, y, "met1")
            vbar(canvas, "met1", x, rail_y, y, 2 * PAD["met1"][0])


def _drains(canvas, island, net, y, top="met2"):
    """Cuts on the strips of net up to met2, joined by a bus; returns the x of each cut."""
    xs = [strip_cut(canvas, island, index, y, top, along="x")[0] for index, strip in enumerate(island.strips) if strip == net]
    if len(xs) > 1 and top == "met2":
        hbar(canvas, "met2", xs[0] - PAD["met2"][1], xs[-1] + PAD["met2"][1], y, BUS)
    return xs


def draw_load(drawn, table, left, line):
    """M3, M4, MCL and the inverter's NMOS in the substrate ring; their mirror and output buses straddle line."""
    canvas, trunks, reach = drawn.canvas, drawn.points["trunks"], drawn.points["reach"]
    m3, m4, mcl, minvn = (table[name] for name in ("m3", "m4", "mcl", "minvn"))
    y_mir, y_out = line + LOAD_DRAINS // 2, line - LOAD_DRAINS // 2
    top = y_mir + 210
    for device in (m3, m4):
        if device.w < 210 + LOAD_DRAINS + 125 + L.CUT // 2:
            raise SizingError(f"{device.name}: w of {device.w / 1000} um is too narrow for the load's two drain buses")
    x = left + L.TAP_WIDTH + BLOCK_MARGIN
    if (m3.w, m3.l, m3.fingers) == (m4.w, m4.l, m4.fingers):
        loads = []
        for piece in load_plan(m3.fingers):
            gates = ["vss" if tag == "D" else "mir" for tag in piece.tags]
            loads.append(Island(x, top - m3.w, "n", m3.w, m3.l, piece.strips, gates, INNER, END, piece.tags))
            x = loads[-1].x1 + LOAD_BREAK
    else:
        loads = [_island(x, top, m3, _alternating(m3.fingers, "vss", "mir"), "mir")]
        loads.append(_island(loads[0].x1 + ISLAND_GAP, top, m4, _alternating(m4.fingers, "vss", "out"), "mir"))
    clamp = _island(loads[-1].x1 + ISLAND_GAP, top, mcl, _alternating(mcl.fingers, "vss", "out"), "en_b")
    inverter = _island(clamp.x1 + ISLAND_GAP, top, minvn, _alternating(minvn.fingers, "vss", "en_b"), "en")
    islands = loads + [clamp, inverter]
    drawn.load = loads
    x_enb = inverter.strip_x(len(inverter.strips) - 1 if inverter.strips[-1] == "en_b" else len(inverter.strips) - 2)
    x_en = inverter.x1 + 700
    bottom = min(island.y for island in islands) - BLOCK_MARGIN - L.TAP_WIDTH
    ring = Box(left, bottom, x_en + 1000 + L.TAP_WIDTH, top + 1100 + L.TAP_WIDTH)
    rail = ring.y0 + L.TAP_WIDTH // 2
    drawn.rings.append((ring, "p", ("bottom",)))
    canvas.rect(L.MET1, ring.x0, rail - L.TAP_WIDTH // 2, ring.x1, rail + L.TAP_WIDTH // 2)

    # one implant over the load, whose islands stand closer than twice its enclosure
    grow = L.IMPLANT_ENCLOSURE
    canvas.rect(L.NSDM, loads[0].x - grow, min(island.y for island in loads) - grow, loads[-1].x1 + grow, top + grow)
    bars = [_draw_load_island(canvas, island) for island in loads] + [_draw_barred(canvas, island) for island in (clamp, inverter)]
    for island in islands:
        _sources(canvas, island, "vss", rail)
    bar_y = top + CONTACT_OFFSET

    # mirror node: M3's drains strapped in li to the gates' bar, which goes to the trunk from its left end
    canvas.rect(L.LI, bars[0].x0, bars[0].y0, bars[len(loads) - 1].x1, bars[0].y1)
    half = L.LI_MIN // 2
    for island in loads:
        for index, strip in enumerate(island.strips):
            if strip == "mir":
                x, _ = strip_cut(canvas, island, index, y_mir)
                canvas.rect(L.LI, x - half, y_mir, x + half, bar_y)
    out_x = [x for island in loads for x in _drains(canvas, island, "out", y_out)]
    x_gate = loads[0].gate_x(_active(loads[0])[0])
    stack(canvas, x_gate, bar_y, "li", "met2")
    vbar(canvas, "met2", x_gate, bar_y, y_mir, BUS)
    hbar(canvas, "met2", trunks["mir"], x_gate, y_mir, BUS)
    stack(canvas, trunks["mir"], y_mir, "met2", "met3", along="x")
    reach["mir"].append((trunks["mir"], y_mir))

    # output: load drains, the clamp's drain and the trunk
    clamp_x = _drains(canvas, clamp, "out", clamp.y + snap(clamp.w // 2))
    vbar(canvas, "met2", clamp_x[0], clamp.y + snap(clamp.w // 2), y_out, BUS)
    hbar(canvas, "met2", trunks["out"], max(out_x + clamp_x), y_out, BUS)
    stack(canvas, trunks["out"], y_out, "met2", "met3", along="x")
    reach["out"].append((trunks["out"], y_out))

    # enable: the inverter's drain and the clamp's gate on en_b, the inverter's gate on en
    y_inv = inverter.y + snap(inverter.w // 2)
    enb_x = _drains(canvas, inverter, "en_b", y_inv, top="met3")
    if len(enb_x) > 1:
        hbar(canvas, "met3", enb_x[0], enb_x[-1], y_inv, TRUNK)
    x_clamp_gate = clamp.gate_x(0)
    stack(canvas, x_clamp_gate, bar_y, "li", "met3")
    hbar(canvas, "met3", x_clamp_gate, x_enb, bar_y, TRUNK)
    vbar(canvas, "met3", x_enb, bar_y, y_inv, TRUNK)
    inverter_bar = bars[-1]
    canvas.rect(L.LI, inverter_bar.x1 - 10, inverter_bar.y0, x_en + 85, inverter_bar.y1)
    stack(canvas, x_en, bar_y, "li", "met3")
    drawn.points.update(load_ring=ring, x_enb=x_enb, x_en=x_en, load_bar_y=bar_y, vss_rail=rail)
    return ring


def draw_supply(drawn, table, bottom):
    """M5, MR and the enable devices in the supply well, whose ring's bottom side is the vdd rail."""
    canvas, trunks, reach = drawn.canvas, drawn.points["trunks"], drawn.points["reach"]
    m5, mr, men, menr, mpu, minvp = (table[name] for name in ("m5", "mr", "men", "menr", "mpu", "minvp"))
    x_enb, x_en = drawn.points["x_enb"], drawn.points["x_en"]
    rail = bottom + L.TAP_WIDTH // 2
    top_a = bottom + L.TAP_WIDTH + BLOCK_MARGIN + max(d.w for d in (men, menr, mpu, minvp))

    # row A, placed from the right so that the inverter's drain sits over the load block's
    inverter = _island(0, top_a, minvp, _alternating(minvp.fingers, "vdd", "en_b"), "en")
    shift = x_enb - inverter.strip_x(len(inverter.strips) - 1 if inverter.strips[-1] == "en_b" else len(inverter.strips) - 2)
    inverter = _island(shift, top_a, minvp, inverter.strips, "en")
    pull = _island(0, top_a, mpu, _alternating(mpu.fingers, "vdd", "ibias"), "en")
    pull = _island(inverter.x - ISLAND_GAP - (pull.x1 - pull.x), top_a, mpu, pull.strips, "en")
    replica = _island(0, top_a, menr, _alternating(menr.fingers, "vdd", "sr"), "en_b")
    replica = _island(pull.x - ISLAND_GAP - (replica.x1 - replica.x), top_a, menr, replica.strips, "en_b")
    switch = _island(0, top_a, men, _alternating(men.fingers, "vdd", "s5"), "en_b")
    switch = _island(replica.x - ISLAND_GAP - (switch.x1 - switch.x), top_a, men, switch.strips, "en_b")
    row_a = [switch, replica, pull, inverter]
    x_sr = replica.x1 + ISLAND_GAP // 2
    x_ib = pull.x1 + ISLAND_GAP // 2

    # row B: the tail units and the reference diode above the enable switches
    rail_b = top_a + 900
    top_b = top_a + 1300 + max(m5.w, mr.w)
    diode = _island(0, top_b, mr, _alternating(mr.fingers, "sr", "ibias"), "ibias")
    diode = _island(x_ib - 600 - (diode.x1 - diode.x), top_b, mr, diode.strips, "ibias")
    tail = _island(0, top_b, m5, _alternating(m5.fingers, "s5", "tail"), "ibias")
    tail = _island(diode.x - ISLAND_GAP - (tail.x1 - tail.x), top_b, m5, tail.strips, "ibias")
    if diode.strip_x(0) > x_sr:
        raise SizingError("mr is too short to reach over menr in the supply well")
    # the switches' drains rise to the rail at one of the tail units' source straps, so the two meet whole
    sources = [tail.strip_x(index) for index, strip in enumerate(tail.strips) if strip == "s5"]
    x_s5 = min(sources, key=lambda x: abs(x - (switch.x - ISLAND_GAP // 2)))
    row_b = [tail, diode]

    if inverter.x1 + 400 > x_en:
        raise SizingError("minvp reaches past the enable trunk; it must not be longer than minvn")
    left = min([island.x for island in row_a + row_b] + [x_s5 - 500, trunks["tail"] - 500])
    ring = Box(left - BLOCK_MARGIN - L.TAP_WIDTH, bottom, x_en + 1000 + L.TAP_WIDTH, top_b + 1100 + L.TAP_WIDTH)
    drawn.rings.append((ring, "n", ("bottom",)))
    grow = L.NWELL_ENCLOSURE
    canvas.rect(L.NWELL, ring.x0 - grow, ring.y0 - grow, ring.x1 + grow, ring.y1 + grow)
    canvas.rect(L.MET1, ring.x0, rail - L.TAP_WIDTH // 2, ring.x1, rail + L.TAP_WIDTH // 2)

    bars = {id(island): _draw_barred(canvas, island) for island in row_a + row_b}
    bar_a, bar_b = top_a + CONTACT_OFFSET, top_b + CONTACT_OFFSET
    for island in row_a:
        _sources(canvas, island, "vdd", rail)
    _sources(canvas, tail, "s5", rail_b)
    _sources(canvas, diode, "sr", rail_b)

    # s5: the switches' drains up to the rail under the tail units
    y = switch.y + snap(switch.w // 2)
    xs = _drains(canvas, switch, "s5", y)
    hbar(canvas, "met2", min(xs + [x_s5]), max(xs + [x_s5]), y, BUS)
    vbar(canvas, "met2", x_s5, y, rail_b, BUS)
    hbar(canvas, "met1", min(sources) - PAD["met1"][0], max(sources) + PAD["met1"][0], rail_b, BUS)
    stack(canvas, x_s5, rail_b, "met1", "met2")

    # sr: the replica switch's drain up to the rail under the diode
    y = replica.y + snap(replica.w // 2)
    xs = _drains(canvas, replica, "sr", y)
    hbar(canvas, "met2", xs[0], x_sr, y, BUS)
    vbar(canvas, "met2", x_sr, y, rail_b, BUS)
    hbar(canvas, "met1", diode.strip_x(0) - PAD["met1"][0], x_sr + PAD["met1"][0], rail_b, BUS)
    stack(canvas, x_sr, rail_b, "met1", "met2")

    # ibias: the diode's drain and gate, the tail units' gates, the pull-up's drain
    y_b = diode.y + snap(diode.w // 2)
    xs = _drains(canvas, diode, "ibias", y_b)
    x_gate = diode.gate_x(0)
    hbar(canvas, "met2", min(xs + [x_gate]), x_ib, y_b, BUS)
    stack(canvas, x_gate, bar_b, "li", "met2")
    vbar(canvas, "met2", x_gate, bar_b, y_b, BUS)
    a, b = bars[id(tail)], bars[id(diode)]
    canvas.rect(L.LI, a.x1, a.y0, b.x0, a.y1)
    y = pull.y + snap(pull.w // 2)
    xs = _drains(canvas, pull, "ibias", y)
    hbar(canvas, "met2", xs[0], x_ib, y, BUS)
    vbar(canvas, "met2", x_ib, y, y_b, BUS)
    drawn.points["ibias"] = (diode.x1 + 300, y_b)

    # tail: the units' drains to the tail trunk
    y_t = tail.y + snap(tail.w // 2)
    xs = _drains(canvas, tail, "tail", y_t)
    hbar(canvas, "met2", min(xs + [trunks["tail"]]), max(xs + [trunks["tail"]]), y_t, BUS)
    stack(canvas, trunks["tail"], y_t, "met2", "met3", along="x")
    reach["tail"].append((trunks["tail"], y_t))

    # en_b: the switches' gates and the inverter's drain; en: the pull-up's and the inverter's gates
    a, b = bars[id(switch)], bars[id(replica)]
    canvas.rect(L.LI, a.x1, a.y0, b.x0, a.y1)
    a, b = bars[id(pull)], bars[id(inverter)]
    canvas.rect(L.LI, a.x1, a.y0, b.x0, a.y1)
    canvas.rect(L.LI, b.x1 - 10, b.y0, x_en + 85, b.y1)
    x_gate = replica.gate_x(len(replica.gates) - 1)
    stack(canvas, x_gate, bar_a, "li", "met3")
    hbar(canvas, "met3", x_gate, x_enb, bar_a, TRUNK)
    y_inv = inverter.y + snap(inverter.w // 2)
    xs = _drains(canvas, inverter, "en_b", y_inv, top="met3")
    if len(xs) > 1:
        hbar(canvas, "met3", xs[0], xs[-1], y_inv, TRUNK)
    stack(canvas, x_en, bar_a, "li", "met3")
    vbar(canvas, "met3", x_enb, drawn.points["load_bar_y"], bar_a, TRUNK)
    vbar(canvas, "met3", x_en, drawn.points["load_bar_y"], bar_a, TRUNK)
    middle = snap((drawn.points["load_bar_y"] + bar_a) // 2)
    drawn.points.update(supply_ring=ring, vdd_rail=rail, en=(x_en, middle), s5=(x_s5, rail_b), sr=(x_sr, rail_b),
                        en_b=(x_enb, middle))
    return ring


def draw_guard_rings(canvas, rings):
    """The pair well's, the supply well's and the substrate's guard rings."""
    for outer, kind, rails in rings:
        tap_ring(canvas, outer, kind, rails)


def draw(sizing, interleave="rows"):
    table = devices(sizing)
    if (table["m1"].w, table["m1"].l, table["m1"].fingers) != (table["m2"].w, table["m2"].l, table["m2"].fingers):
        raise SizingError("m1 and m2 must have the same w, l and fingers for the common-centroid pair")
    drawn = Drawn(Canvas("ota5t"))
    canvas = drawn.canvas
    pair_ring = draw_pair(drawn, table["m1"], interleave)
    trunks, reach = drawn.points["trunks"], drawn.points["reach"]

    # the load block beside the pair, its buses in the gap nearest the pair's middle
    middle = (pair_ring.y0 + pair_ring.y1) // 2
    line = min(drawn.points["gap_lines"][1:-1] or [middle], key=lambda value: abs(value - middle))
    load_ring = draw_load(drawn, table, trunks["tail"] + 1500, line)

    # the supply well above both
    grow = L.NWELL_ENCLOSURE
    bottom = max(pair_ring.y1 + grow + L.NWELL_SPACE + grow, load_ring.y1 + L.NWELL_TO_PTAP + grow)
    draw_supply(drawn, table, bottom)

    draw_guard_rings(canvas, drawn.rings)

    # trunks
    for net, points in reach.items():
        x = trunks[net]
        ys = [y for _, y in points]
        vbar(canvas, "met3", x, min(ys) - TRUNK // 2, max(ys) + TRUNK // 2, TRUNK)

    # ports, and the inner nets that a bench may probe
    for net in ("inp", "inn", "out"):
        canvas.label("met3", net, trunks[net], min(y for _, y in reach[net]))
    canvas.label("met3", "mir", trunks["mir"], min(y for _, y in reach["mir"]))
    canvas.label("met3", "tail", trunks["tail"], max(y for _, y in reach["tail"]))
    canvas.label("met1", "vdd", drawn.points["supply_ring"].x0 + 1000, drawn.points["vdd_rail"])
    canvas.label("met1", "vss", drawn.points["load_ring"].x0 + 1000, drawn.points["vss_rail"])
    canvas.label("met2", "ibias", *drawn.points["ibias"])
    canvas.label("met3", "en", *drawn.points["en"])
    canvas.label("met3", "en_b", *drawn.points["en_b"])
    canvas.label("met1", "s5", *drawn.points["s5"])
    canvas.label("met1", "sr", *drawn.points["sr"])
    return drawn


def write(sizing, path):
    """Draw ota5t from a parsed sizing.json and write it as GDS to path."""
    drawn = draw(sizing)
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(drawn.canvas.cell())
    library.write_gds(str(path))
    return drawn
