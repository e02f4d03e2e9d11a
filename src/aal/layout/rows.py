"""Cells built as rows of MOS islands, each row in its own guard ring, with met2 tracks above it and met3 trunks."""

from dataclasses import dataclass, field

from . import layers as L
from .geometry import SD_END_UM, SD_INNER_UM
from .primitives import (CONTACT_OFFSET, CONTACT_REACH, NPC_HALF, PAD, Box, Canvas, Island, draw_island, gate_bar,
                         gate_contact, hbar, nanometres, snap, stack, strip_cut, tap_ring, vbar)

INNER = nanometres(SD_INNER_UM)
END = nanometres(SD_END_UM)

ISLAND_GAP = 1400       # between islands of a row: room for the gate riser of the island on the left
GATE_RISER = 560        # a barred island's gate riser beyond its diffusion
RING_MARGIN = 1000      # islands to the inner edge of their ring
TOP_MARGIN = 1000       # diffusion top to the inner edge of the ring, over the gate cuts
TRACK_START = 600       # ring to the first track
TRACK_PITCH = 700
TRACK = 260
ROW_GAP = 1500          # last track of a row to the next ring
TRUNK = 500
TRUNK_PITCH = 1000
TRUNK_START = 1200      # widest ring to the first trunk
RING_TIE = 700          # a railless ring's tie to its bulk track, from the ring's left edge


class RowError(ValueError):
    pass


@dataclass
class Part:
    """One diffusion island: strips[i] is the net of the i-th source or drain strip, gates[j] the net of the finger
    between strips j and j+1. A barred part has one gate net, cut on a poly bar; otherwise every finger is cut on
    its own poly. Tags name the devices of a finger for messages, "D" marks a dummy."""

    name: str
    w: int
    l: int
    strips: list
    gates: list
    tags: list = field(default_factory=list)
    lengths: list = field(default_factory=list)

    @property
    def barred(self):
        return len(set(self.gates)) == 1


@dataclass
class Row:
    kind: str                # "p" in an n-well, "n" in the substrate
    bulk: str                # the net of the ring and of the well
    parts: list
    rail: bool = True        # a met1 rail on the ring's bottom side, with the bulk strips strapped down to it
    gap: int = ISLAND_GAP


@dataclass
class DrawnRow:
    ring: Box
    islands: list
    tracks: dict             # net: y
    points: dict             # net: [(x, y)] on met1, each to be lifted to its track
    rail_y: int | None
    top: int                 # above the last track
    bulk: str = ""


def alternating(count, first, second):
    return [first if index % 2 == 0 else second for index in range(count + 1)]


def _riser(canvas, x, y0, y1):
    vbar(canvas, "met1", x, y0, y1, 2 * PAD["met1"][0])


def draw_row(canvas, row, x0, y0, order=None):
    """The row's ring with its lower-left outer corner at (x0, y0), its islands, and the met1 risers of every
    terminal that is not strapped to the rail; tracks are placed above the ring but drawn by draw_tracks."""
    if not row.parts:
        raise RowError("a row needs at least one island")
    tall = max(part.w for part in row.parts)
    top = y0 + L.TAP_WIDTH + RING_MARGIN + tall
    x = x0 + L.TAP_WIDTH + RING_MARGIN
    islands = []
    for part in row.parts:
        if len(part.strips) != len(part.gates) + 1:
            raise RowError(f"{part.name}: {len(part.strips)} strips for {len(part.gates)} fingers")
        island = _island(part, x, top - part.w, row.kind)
        islands.append((part, island))
        x = island.x1 + row.gap
    right = islands[-1][1].x1 + (GATE_RISER + 600 if islands[-1][0].barred else 0) + RING_MARGIN + L.TAP_WIDTH
    ring = Box(x0, y0, right, top + TOP_MARGIN + L.TAP_WIDTH)
    tap_ring(canvas, ring, "n" if row.kind == "p" else "p", ("bottom",) if row.rail else ())
    if row.kind == "p":
        grow = L.NWELL_ENCLOSURE
        canvas.rect(L.NWELL, ring.x0 - grow, ring.y0 - grow, ring.x1 + grow, ring.y1 + grow)
    rail_y = ring.y0 + L.TAP_WIDTH // 2 if row.rail else None

    points = {}
    bar_y = top + CONTACT_OFFSET
    for part, island in islands:
        draw_island(canvas, island, L.POLY_ENDCAP, CONTACT_REACH)
        if part.barred:
            bar = gate_bar(canvas, island, "top")
            x_gate = island.x1 + GATE_RISER
            canvas.rect(L.LI, bar.x1 - 10, bar.y0, x_gate + L.LI_MIN // 2 + L.LI_ENCLOSURE_ONE, bar.y1)
            stack(canvas, x_gate, bar_y, "li", "met1")
            points.setdefault(part.gates[0], []).append((x_gate, bar_y))
        else:
            xs = []
            for index, net in enumerate(part.gates):
                x_cut, y_cut = gate_contact(canvas, island, index, "top", "met1", npc=False)
                xs.append(x_cut)
                points.setdefault(net, []).append((x_cut, y_cut))
            canvas.rect(L.NPC, min(xs) - NPC_HALF, bar_y - NPC_HALF, max(xs) + NPC_HALF, bar_y + NPC_HALF)
        reach = min(island.w // 2, 300)
        for index, net in enumerate(island.strips):
            if net is None:
                continue
            if row.rail and net == row.bulk:
                x, y = strip_cut(canvas, island, index, island.y + reach, "met1")
                _riser(canvas, x, rail_y, y)
            else:
                x, y = strip_cut(canvas, island, index, island.top - reach, "met1")
                points.setdefault(net, []).append((x, y))
    if not row.rail:
        x_tie, y_tie = ring.x0 + RING_TIE, ring.y1 - L.TAP_WIDTH // 2
        stack(canvas, x_tie, y_tie, "li", "met1")
        points.setdefault(row.bulk, []).append((x_tie, y_tie))

    nets = order or sorted(points)
    missing = [net for net in points if net not in nets]
    if missing:
        raise RowError(f"the track order lacks {', '.join(missing)}")
    tracks = {net: ring.y1 + TRACK_START + k * TRACK_PITCH for k, net in enumerate(net for net in nets if net in points)}
    last = max(tracks.values()) if tracks else ring.y1
    return DrawnRow(ring, [island for _, island in islands], tracks, points, rail_y, last + TRACK // 2, row.bulk)


@dataclass
class Cell:
    """A built row cell: its canvas, rows, and one met3 trunk per net that leaves a row, with its exit."""

    canvas: object
    rows: list
    trunks: dict = field(default_factory=dict)       # net: x
    exits: dict = field(default_factory=dict)        # net: (x, y) of the trunk's end on the cell's edge
    box: Box | None = None


def build(canvas, rows, trunk_nets, exits, orders=None, gap=ROW_GAP, even=False):
    """Rows stacked upwards from y = 0, their tracks, and trunks right of the widest ring.

    trunk_nets are the nets that get a met3 trunk; exits maps some of them to 'top' or 'bottom', where the trunk
    is carried to the cell's edge for the level above. With even, every row takes the height of the tallest, so
    that the rows stand at one pitch."""
    pitch = None
    if even:
        trial = Canvas(canvas.name)
        pitch = max(draw_row(trial, row, 0, 0, (orders or {}).get(index)).top for index, row in enumerate(rows)) + gap
    drawn, y = [], 0
    for index, row in enumerate(rows):
        here = draw_row(canvas, row, 0, y, (orders or {}).get(index))
        drawn.append(here)
        y = here.top + gap if pitch is None else y + pitch
    right = max(row.ring.x1 for row in drawn)
    trunks = {net: right + TRUNK_START + k * TRUNK_PITCH for k, net in enumerate(trunk_nets)}

    reach = {net: [] for net in trunks}
    for row in drawn:
        for net, y in row.tracks.items():
            xs = [x for x, _ in row.points[net]]
            for x, y_point in row.points[net]:
                _riser(canvas, x, y_point, y)
                stack(canvas, x, y, "met1", "met2")
            end = trunks.get(net)
            ends = xs + ([end] if end is not None else [])
            if len(ends) < 2 and end is None:
                raise RowError(f"net {net} has one terminal in its row and no trunk")
            hbar(canvas, "met2", min(ends) - PAD["met2"][1], max(ends) + PAD["met2"][1], y, TRACK)
            if end is not None:
                stack(canvas, end, y, "met2", "met3", along="x")
                reach[net].append(y)
        if row.rail_y is not None:
            net = row.bulk
            if net not in trunks:
                raise RowError(f"the rail of a row on {net} has no trunk")
            hbar(canvas, "met1", row.ring.x1 - L.TAP_WIDTH, trunks[net] + PAD["met1"][1], row.rail_y, L.TAP_WIDTH)
            stack(canvas, trunks[net], row.rail_y, "met1", "met3", along="x")
            reach[net].append(row.rail_y)

    bottom = min(row.ring.y0 for row in drawn)
    top = drawn[-1].top
    cell_exits = {}
    for net, x in trunks.items():
        ys = reach[net]
        if not ys:
            raise RowError(f"trunk {net} reaches no track")
        low, high = min(ys) - TRUNK // 2, max(ys) + TRUNK // 2
        side = exits.get(net)
        if side not in (None, "top", "bottom", "both"):
            raise RowError(f"exit of {net} is 'top', 'bottom' or 'both', not {side!r}")
        if side in ("top", "both"):
            high = top
            cell_exits[net] = (x, top)
        if side in ("bottom", "both"):
            low = bottom
            cell_exits[net + "@bottom" if side == "both" else net] = (x, bottom)
        vbar(canvas, "met3", x, low, high, TRUNK)
    box = Box(min(row.ring.x0 for row in drawn), bottom, max(trunks.values(), default=right) + TRUNK // 2, top)
    return Cell(canvas, drawn, trunks, cell_exits, box)


# islands with fingers of their own lengths

@dataclass
class SeriesIsland(Island):
    """An island whose fingers have lengths of their own; l is the shortest."""

    lengths: list = field(default_factory=list)

    def strip_span(self, index):
        if index == 0:
            return self.x, self.x + self.end
        start = self.x + self.end + sum(self.lengths[:index]) + (index - 1) * self.inner
        return start, start + (self.end if index == len(self.gates) else self.inner)

    def gate_span(self, index):
        start = self.strip_span(index)[1]
        return start, start + self.lengths[index]


def _island(part, x, y, kind):
    """The island of a part. A strip whose net is None joins two fingers in series and gets no contact, and a part
    with lengths gives each finger its own length."""
    if part.strips[0] is None or part.strips[-1] is None:
        raise RowError(f"{part.name}: the strips at the ends of an island need a net")
    tags = part.tags or list(part.gates)
    if not part.lengths:
        return Island(x, y, kind, part.w, part.l, part.strips, part.gates, INNER, END, tags)
    if len(part.lengths) != len(part.gates):
        raise RowError(f"{part.name}: {len(part.lengths)} lengths for {len(part.gates)} fingers")
    return SeriesIsland(x, y, kind, part.w, min(part.lengths), part.strips, part.gates, INNER, END, tags,
                        list(part.lengths))
