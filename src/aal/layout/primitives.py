"""Device primitives drawn with gdstk on SKY130 layers, in integer nanometres."""

import math
from collections import defaultdict
from dataclasses import dataclass, field

import gdstk

from . import layers as L


def snap(value):
    return int(value) // L.GRID * L.GRID


def nanometres(microns):
    value = round(microns * 1000)
    if abs(value - microns * 1000) > 1e-6 or value % L.GRID:
        raise ValueError(f"{microns} um is not on the {L.GRID} nm grid")
    return value


@dataclass(frozen=True)
class Box:
    x0: int
    y0: int
    x1: int
    y1: int

    def contains(self, x, y):
        return self.x0 <= x <= self.x1 and self.y0 <= y <= self.y1

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0


class Canvas:
    """Rectangles and labels of one flat cell, kept by layer so that tests can read them back."""

    def __init__(self, name):
        self.name = name
        self.shapes = defaultdict(list)
        self.texts = []

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        if any(value % L.GRID for value in (x0, y0, x1, y1)):
            raise ValueError(f"off-grid rectangle on {layer}: {(x0, y0, x1, y1)}")
        if x0 == x1 or y0 == y1:
            raise ValueError(f"empty rectangle on {layer}: {(x0, y0, x1, y1)}")
        box = Box(x0, y0, x1, y1)
        self.shapes[layer].append(box)
        return box

    def centred(self, layer, x, y, half_x, half_y):
        return self.rect(layer, x - half_x, y - half_y, x + half_x, y + half_y)

    def label(self, metal, text, x, y):
        """A net label on a metal: text on its label purpose and a small pin shape inside the metal."""
        if not any(box.x0 + 70 <= x <= box.x1 - 70 and box.y0 + 70 <= y <= box.y1 - 70 for box in self.shapes[L.METALS[metal]]):
            raise ValueError(f"label {text} at ({x}, {y}) lies on no {metal} shape")
        self.texts.append((L.TEXT[metal], text, x, y))
        self.centred(L.PIN[metal], x, y, 70, 70)

    def bbox(self):
        boxes = [box for layer, found in self.shapes.items() if layer[1] not in (5, 16) for box in found]
        return Box(min(b.x0 for b in boxes), min(b.y0 for b in boxes), max(b.x1 for b in boxes), max(b.y1 for b in boxes))

    def cell(self):
        cell = gdstk.Cell(self.name)
        for (layer, datatype), boxes in self.shapes.items():
            polygons = [gdstk.rectangle((b.x0 / 1000, b.y0 / 1000), (b.x1 / 1000, b.y1 / 1000), layer=layer, datatype=datatype)
                        for b in boxes]
            merged = gdstk.boolean(polygons, [], "or", precision=1e-4, layer=layer, datatype=datatype)
            cell.add(*merged)
        for (layer, datatype), text, x, y in self.texts:
            cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=layer, texttype=datatype))
        return cell


# cut stacks

PAD = {
    # (half width across, half length along) of each pad, for a stack whose long axis is 'along'
    "li": (85, 170),
    "met1": (140, 160),
    "met2": (130, 160),
    "met2_via2": (140, 185),
    "met3": (250, 250),
    "met4": (250, 250),
}


def _pad(canvas, layer, x, y, half, along):
    across, length = half
    if along == "y":
        return canvas.centred(layer, x, y, across, length)
    return canvas.centred(layer, x, y, length, across)


def stack(canvas, x, y, bottom, top, along="y"):
    """Cuts and landing pads centred on (x, y), from bottom ('diff', 'tap', 'poly', 'li', 'met1', 'met2', 'met3') up to top."""
    order = ["base", "li", "met1", "met2", "met3", "met4"]
    start = 0 if bottom in ("diff", "tap", "poly") else order.index(bottom)
    stop = order.index(top)
    if stop <= start and start:
        raise ValueError(f"a stack from {bottom} to {top} goes nowhere")
    if start == 0:
        canvas.centred(L.LICON, x, y, L.CUT // 2, L.CUT // 2)
    if start <= 1 <= stop:
        _pad(canvas, L.LI, x, y, PAD["li"], along)
    if start <= 1 and stop >= 2:
        canvas.centred(L.MCON, x, y, L.MCON_CUT // 2, L.MCON_CUT // 2)
    if start <= 2 <= stop:
        _pad(canvas, L.MET1, x, y, PAD["met1"], along)
    if start <= 2 and stop >= 3:
        canvas.centred(L.VIA, x, y, L.VIA_CUT // 2, L.VIA_CUT // 2)
    if start <= 3 <= stop:
        _pad(canvas, L.MET2, x, y, PAD["met2_via2" if stop >= 4 else "met2"], along)
    if start <= 3 and stop >= 4:
        canvas.centred(L.VIA2, x, y, L.VIA2_CUT // 2, L.VIA2_CUT // 2)
    if start <= 4 <= stop:
        _pad(canvas, L.MET3, x, y, PAD["met3"], along)
    if start <= 4 and stop >= 5:
        canvas.centred(L.VIA3, x, y, L.VIA3_CUT // 2, L.VIA3_CUT // 2)
    if stop >= 5:
        _pad(canvas, L.MET4, x, y, PAD["met4"], along)


# finger arrays

@dataclass
class Island:
    """One diffusion strip with poly fingers across it: strips[i] is the net of the i-th source or drain strip,
    gates[j] the net of the finger between strips j and j+1."""

    x: int
    y: int
    kind: str
    w: int
    l: int
    strips: list
    gates: list
    inner: int
    end: int
    tags: list = field(default_factory=list)

    def __post_init__(self):
        if len(self.strips) != len(self.gates) + 1:
            raise ValueError("an island needs one strip more than it has gates")
        if not self.tags:
            self.tags = list(self.gates)

    def strip_span(self, index):
        if index == 0:
            return self.x, self.x + self.end
        start = self.x + self.end + index * self.l + (index - 1) * self.inner
        return start, start + (self.end if index == len(self.gates) else self.inner)

    def strip_x(self, index):
        x0, x1 = self.strip_span(index)
        return snap((x0 + x1) // 2)

    def gate_span(self, index):
        start = self.strip_span(index)[1]
        return start, start + self.l

    def gate_x(self, index):
        x0, x1 = self.gate_span(index)
        return snap((x0 + x1) // 2)

    @property
    def x1(self):
        return self.strip_span(len(self.gates))[1]

    @property
    def top(self):
        return self.y + self.w

    def edge(self, side):
        return self.top if side == "top" else self.y


def island_length(fingers, l, inner, end):
    return 2 * end + fingers * l + max(fingers - 1, 0) * inner


def draw_island(canvas, island, below, above, implant=True):
    """Diffusion, implant and poly fingers. below and above give each finger's poly extension (or one for all)."""
    canvas.rect(L.DIFF, island.x, island.y, island.x1, island.top)
    if implant:
        grow = L.IMPLANT_ENCLOSURE
        canvas.rect(L.PSDM if island.kind == "p" else L.NSDM, island.x - grow, island.y - grow, island.x1 + grow, island.top + grow)
    count = len(island.gates)
    below = below if isinstance(below, list) else [below] * count
    above = above if isinstance(above, list) else [above] * count
    for index in range(count):
        x0, x1 = island.gate_span(index)
        canvas.rect(L.POLY, x0, island.y - below[index], x1, island.top + above[index])


CONTACT_OFFSET = 335   # centre of a gate cut from the diffusion edge
CONTACT_REACH = 500    # poly of a contacted gate ends this far from the diffusion edge
BAR_START = 200        # a poly bar joining the fingers starts this far from the diffusion edge
NPC_HALF = L.CUT // 2 + L.NPC_ENCLOSURE


def _outward(island, side, distance):
    return island.edge(side) + distance if side == "top" else island.edge(side) - distance


def gate_contact(canvas, island, index, side, top="li", npc=True):
    """A cut on one finger's own poly beyond the diffusion; narrow fingers get a poly pad."""
    x, y = island.gate_x(index), _outward(island, side, CONTACT_OFFSET)
    half = L.CUT // 2 + L.CUT_POLY_ENCLOSURE
    if island.l < 2 * half:
        canvas.rect(L.POLY, x - half, _outward(island, side, BAR_START), x + half, _outward(island, side, CONTACT_REACH))
    if npc:
        canvas.centred(L.NPC, x, y, NPC_HALF, NPC_HALF)
    stack(canvas, x, y, "poly", top)
    return x, y


def gate_bar(canvas, island, side, cuts=None, fingers=None):
    """A poly bar joining every finger (or the consecutive fingers listed) beyond the diffusion, with cuts and a
    li strip over them. Returns the li strip's box; the fingers must reach CONTACT_REACH on that side."""
    near, far = _outward(island, side, BAR_START), _outward(island, side, CONTACT_REACH)
    fingers = list(range(len(island.gates)) if fingers is None else fingers)
    centres = cuts if cuts is not None else [island.gate_x(index) for index in fingers]
    centres = _spread(centres, L.CUT + L.CUT_SPACE)
    half = L.CUT // 2
    left = min(island.gate_span(fingers[0])[0], centres[0] - half - L.CUT_POLY_ENCLOSURE_ONE)
    right = max(island.gate_span(fingers[-1])[1], centres[-1] + half + L.CUT_POLY_ENCLOSURE_ONE)
    canvas.rect(L.POLY, left, near, right, far)
    y = _outward(island, side, CONTACT_OFFSET)
    for x in centres:
        canvas.centred(L.LICON, x, y, half, half)
    canvas.rect(L.NPC, centres[0] - NPC_HALF, y - NPC_HALF, centres[-1] + NPC_HALF, y + NPC_HALF)
    reach = half + L.LI_ENCLOSURE_ONE
    return canvas.rect(L.LI, centres[0] - reach, y - half, centres[-1] + reach, y + half)


def _spread(centres, pitch):
    """Keep the centres that are at least pitch apart, in order."""
    kept = []
    for x in sorted(centres):
        if not kept or x - kept[-1] >= pitch:
            kept.append(x)
    return kept


def strip_cut(canvas, island, index, y, top="li", along="y"):
    """One cut on a source or drain strip, with its stack up to top."""
    x = island.strip_x(index)
    low, high = island.y + L.CUT_DIFF_ENCLOSURE + L.CUT // 2, island.top - L.CUT_DIFF_ENCLOSURE - L.CUT // 2
    if not low <= y <= high:
        raise ValueError(f"a strip cut at y={y} lies outside the diffusion of {island.y}..{island.top}")
    stack(canvas, x, y, "diff", top, along)
    return x, y


# taps and rings

def tap_cuts(canvas, x0, y0, x1, y1, along):
    """Cuts along the centre line of a tap rectangle, kept clear of its ends."""
    pitch, half = 510, L.CUT // 2
    if along == "x":
        y, start, stop = snap((y0 + y1) // 2), x0 + L.CUT_TAP_ENCLOSURE_ONE + half, x1 - L.CUT_TAP_ENCLOSURE_ONE - half
    else:
        y, start, stop = snap((x0 + x1) // 2), y0 + L.CUT_TAP_ENCLOSURE_ONE + half, y1 - L.CUT_TAP_ENCLOSURE_ONE - half
    count = max((stop - start) // pitch + 1, 1)
    offset = snap((stop - start - (count - 1) * pitch) // 2)
    places = [start + offset + k * pitch for k in range(count)]
    for place in places:
        if along == "x":
            canvas.centred(L.LICON, place, y, half, half)
        else:
            canvas.centred(L.LICON, y, place, half, half)
    return places


def tap_strip(canvas, x0, x1, y, kind, cuts=True, along="x"):
    """A straight tap of TAP_WIDTH centred on y (or on x when along='y'), with implant, cuts and li."""
    half, grow = L.TAP_WIDTH // 2, L.IMPLANT_ENCLOSURE
    implant = L.NSDM if kind == "n" else L.PSDM
    if along == "x":
        canvas.rect(L.TAP, x0, y - half, x1, y + half)
        canvas.rect(implant, x0 - grow, y - half - grow, x1 + grow, y + half + grow)
        if cuts:
            tap_cuts(canvas, x0, y - half, x1, y + half, "x")
        canvas.rect(L.LI, x0 + L.CUT_TAP_ENCLOSURE_ONE - L.LI_ENCLOSURE_ONE, y - L.LI_MIN // 2,
                    x1 - L.CUT_TAP_ENCLOSURE_ONE + L.LI_ENCLOSURE_ONE, y + L.LI_MIN // 2)
    else:
        canvas.rect(L.TAP, y - half, x0, y + half, x1)
        canvas.rect(implant, y - half - grow, x0 - grow, y + half + grow, x1 + grow)
        if cuts:
            tap_cuts(canvas, y - half, x0, y + half, x1, "y")
        canvas.rect(L.LI, y - L.LI_MIN // 2, x0 + L.CUT_TAP_ENCLOSURE_ONE - L.LI_ENCLOSURE_ONE,
                    y + L.LI_MIN // 2, x1 - L.CUT_TAP_ENCLOSURE_ONE + L.LI_ENCLOSURE_ONE)


@dataclass(frozen=True)
class Ring:
    outer: Box
    kind: str

    @property
    def inner(self):
        w = L.TAP_WIDTH
        return Box(self.outer.x0 + w, self.outer.y0 + w, self.outer.x1 - w, self.outer.y1 - w)

    def centre_line(self, side):
        half = L.TAP_WIDTH // 2
        return {"bottom": self.outer.y0 + half, "top": self.outer.y1 - half,
                "left": self.outer.x0 + half, "right": self.outer.x1 - half}[side]


def tap_ring(canvas, outer, kind, rails=()):
    """A closed ring of tap with its implant, cuts and a li loop; rails names the sides that also get met1 over mcons."""
    ring = Ring(outer, kind)
    w, half = L.TAP_WIDTH, L.TAP_WIDTH // 2
    o = outer
    sides = {"bottom": (o.x0, o.y0, o.x1, o.y0 + w), "top": (o.x0, o.y1 - w, o.x1, o.y1),
             "left": (o.x0, o.y0, o.x0 + w, o.y1), "right": (o.x1 - w, o.y0, o.x1, o.y1)}
    for side, (x0, y0, x1, y1) in sides.items():
        canvas.rect(L.TAP, x0, y0, x1, y1)
    grow = L.IMPLANT_ENCLOSURE
    implant = L.NSDM if kind == "n" else L.PSDM
    for side, (x0, y0, x1, y1) in sides.items():
        canvas.rect(implant, x0 - grow, y0 - grow, x1 + grow, y1 + grow)
    # cuts on each side, clear of the corners
    for side in ("bottom", "top"):
        x0, y0, x1, y1 = sides[side]
        places = tap_cuts(canvas, x0 + w, y0, x1 - w, y1, "x")
        if side in rails:
            y = ring.centre_line(side)
            for x in places:
                canvas.centred(L.MCON, x, y, L.MCON_CUT // 2, L.MCON_CUT // 2)
            canvas.rect(L.MET1, x0, y - half, x1, y + half)
    for side in ("left", "right"):
        x0, y0, x1, y1 = sides[side]
        places = tap_cuts(canvas, x0, y0 + w, x1, y1 - w, "y")
        if side in rails:
            x = ring.centre_line(side)
            for y in places:
                canvas.centred(L.MCON, x, y, L.MCON_CUT // 2, L.MCON_CUT // 2)
            canvas.rect(L.MET1, x - half, y0, x + half, y1)
    li = L.LI_MIN // 2
    canvas.rect(L.LI, o.x0 + half - li, o.y0 + half - li, o.x1 - half + li, o.y0 + half + li)
    canvas.rect(L.LI, o.x0 + half - li, o.y1 - half - li, o.x1 - half + li, o.y1 - half + li)
    canvas.rect(L.LI, o.x0 + half - li, o.y0 + half - li, o.x0 + half + li, o.y1 - half + li)
    canvas.rect(L.LI, o.x1 - half - li, o.y0 + half - li, o.x1 - half + li, o.y1 - half + li)
    return ring


def hbar(canvas, metal, x0, x1, y, width):
    """A horizontal bar of metal from x0 to x1, centred on y."""
    x0, x1 = sorted((x0, x1))
    return canvas.rect(L.METALS[metal], x0, y - width // 2, x1, y + width // 2)


def vbar(canvas, metal, x, y0, y1, width):
    """A vertical bar of metal from y0 to y1, centred on x."""
    y0, y1 = sorted((y0, y1))
    return canvas.rect(L.METALS[metal], x - width // 2, y0, x + width // 2, y1)


# passives

RES_PITCH = L.RES_WIDTH + L.RES_SPACE

# res_high_po_0p35 takes rpm where res_xhigh_po_0p35 takes urpm, to the same rules
RPM = (86, 20)
RPM_ENCLOSURE = L.URPM_ENCLOSURE
RPM_MIN = L.URPM_MIN


def _whole(value, name):
    if isinstance(value, bool) or not isinstance(value, int):
        raise ValueError(f"{name} must be a whole number of nanometres, not {value!r}")
    return value


def xhigh_po_segment_um(total_um, segments):
    """The body length in um of each of segments equal bodies of res_xhigh_po_0p35 that add up to total_um."""
    if isinstance(segments, bool) or not isinstance(segments, int) or segments < 1:
        raise ValueError(f"segments must be a positive whole number, not {segments!r}")
    if isinstance(total_um, bool) or not isinstance(total_um, (int, float)) or not math.isfinite(total_um) or total_um <= 0:
        raise ValueError(f"the resistor length must be a positive number of um, not {total_um!r}")
    total = round(total_um * 1000)
    if abs(total - total_um * 1000) > 1e-6 or total % (segments * L.GRID):
        raise ValueError(f"{total_um} um in {segments} segments puts the bodies off the {L.GRID} nm grid; "
                         f"the total must be a multiple of {segments * L.GRID / 1000:g} um")
    length = total // segments
    if length < L.RES_MIN_LENGTH:
        raise ValueError(f"{total_um} um in {segments} segments gives bodies of {length / 1000:g} um, "
                         f"under the kit's minimum of {L.RES_MIN_LENGTH / 1000:g} um")
    return length / 1000


def res_xhigh_po(canvas, x, y, segments, length, pitch=None):
    """segments straight bodies of res_xhigh_po_0p35 in series, side by side in +x, joined on met1 at alternate heads.

    Each body is length nm of poly_rs between two heads. A head is 2.08 um of poly holding one 0.19 x 2 um licon
    that starts at the body's end, under li and met1 pads with a row of mcons."""
    return _poly_resistor(canvas, x, y, segments, length, pitch, L.URPM, L.URPM_ENCLOSURE, L.URPM_MIN, False)


def res_high_po(canvas, x, y, segments, length, pitch=None, dummies=True):
    """segments bodies of res_high_po_0p35, drawn as res_xhigh_po is but under rpm, with a dummy stripe at each end.

    A dummy is the poly of a segment without poly_rs or cuts, so it extracts as no device. The result adds the
    centre of each join pad in order from the first body, where the taps of a ladder are taken."""
    return _poly_resistor(canvas, x, y, segments, length, pitch, RPM, RPM_ENCLOSURE, RPM_MIN, dummies)


def _poly_resistor(canvas, x, y, segments, length, pitch, marker, enclosure, minimum, dummies):
    if isinstance(segments, bool) or not isinstance(segments, int) or segments < 1:
        raise ValueError(f"segments must be a positive whole number, not {segments!r}")
    _whole(length, "length")
    if length < L.RES_MIN_LENGTH or length % L.GRID:
        raise ValueError(f"a body of {length} nm is under the kit's minimum of {L.RES_MIN_LENGTH} nm or off the grid")
    pitch = RES_PITCH if pitch is None else _whole(pitch, "pitch")
    if pitch < RES_PITCH or pitch % L.GRID:
        raise ValueError(f"a pitch of {pitch} nm is under the least legal {RES_PITCH} nm or off the grid")

    width, head = L.RES_WIDTH, L.RES_HEAD
    top = y + length
    bodies, pads = [], []
    for index in range(segments):
        x0 = x + index * pitch
        x1 = x0 + width
        canvas.rect(L.POLY, x0, y - head, x1, top + head)
        bodies.append(canvas.rect(L.POLYRES, x0, y, x1, top))
        inset = (width - L.RES_CUT_WIDTH) // 2
        canvas.rect(L.LICON, x0 + inset, y - L.RES_CUT_LENGTH, x1 - inset, y)
        canvas.rect(L.LICON, x0 + inset, top, x1 - inset, top + L.RES_CUT_LENGTH)
        # li and met1 cover the head's contact region, which reaches 80 nm over the body
        lower = (x0, y - head, x1, y + L.RES_CONTACT_REACH - head)
        upper = (x0, top - L.RES_CONTACT_REACH + head, x1, top + head)
        for pad in (lower, upper):
            canvas.rect(L.LI, *pad)
            canvas.rect(L.MET1, *pad)
            _mcon_row(canvas, (pad[0] + pad[2]) // 2, pad[1], pad[3])
        pads.append((lower, upper))

    # series joins
    for index in range(segments - 1):
        side = 1 if index % 2 == 0 else 0
        left, right = pads[index][side], pads[index + 1][side]
        canvas.rect(L.MET1, left[0], left[1], right[2], right[3])

    # dummy stripes
    x1 = x + (segments - 1) * pitch + width
    left = x
    if dummies:
        left, x1 = x - pitch, x1 + pitch
        canvas.rect(L.POLY, left, y - head, left + width, top + head)
        canvas.rect(L.POLY, x1 - width, y - head, x1, top + head)

    # implants and markers
    grow = L.RES_NPC_ENCLOSURE
    canvas.rect(L.NPC, left - grow, y - head - grow, x1 + grow, top + head + grow)
    grow = L.RES_PSDM_ENCLOSURE
    canvas.rect(L.PSDM, left - grow, y - head - grow, x1 + grow, top + head + grow)
    grow = enclosure
    extra = max(minimum - (x1 - left + 2 * grow), 0)
    widen = -(-extra // (2 * L.GRID)) * L.GRID
    outline = canvas.rect(marker, left - grow - widen, y - head - grow, x1 + grow + widen, top + head + grow)

    def centre(pad):
        return (pad[0] + pad[2]) // 2, (pad[1] + pad[3]) // 2

    end = pads[-1][1 if segments % 2 else 0]
    joins = [((pads[k][0][0] + pads[k + 1][0][2]) // 2, centre(pads[k][1 if k % 2 == 0 else 0])[1])
             for k in range(segments - 1)]
    return {"a": centre(pads[0][0]), "b": centre(end), "box": outline, "bodies": bodies, "joins": joins}


def _mcon_row(canvas, x, y0, y1):
    pitch, half = L.MCON_CUT + L.MCON_SPACE, L.MCON_CUT // 2
    count = (y1 - y0 - 2 * L.MET1_MCON_ENCLOSURE_ONE + L.MCON_SPACE) // pitch
    start = snap((y0 + y1 - (count - 1) * pitch) // 2)
    for k in range(count):
        canvas.centred(L.MCON, x, start + k * pitch, half, half)


def mim_cap(canvas, x, y, side_x, side_y):
    """A cap_mim_m3_1 whose capm is side_x by side_y nm from (x, y): the met3 bottom plate around it, and an array
    of via3 that fills it up to a met4 top plate."""
    for value, name in ((side_x, "side_x"), (side_y, "side_y")):
        _whole(value, name)
        if value < L.CAPM_MIN or value % L.GRID:
            raise ValueError(f"a capm side of {value} nm is under the kit's minimum of {L.CAPM_MIN} nm or off the grid")

    capm = canvas.rect(L.CAPM, x, y, x + side_x, y + side_y)
    grow = L.MET3_CAPM_ENCLOSURE
    bottom = canvas.rect(L.MET3, x - grow, y - grow, x + side_x + grow, y + side_y + grow)

    pitch, cut = L.VIA3_CUT + L.VIA3_SPACE, L.VIA3_CUT
    places = []
    for start, side in ((x, side_x), (y, side_y)):
        count = (side - 2 * L.CAPM_VIA3_ENCLOSURE + L.VIA3_SPACE) // pitch
        first = start + snap((side - count * pitch + L.VIA3_SPACE) // 2)
        places.append([first + k * pitch for k in range(count)])
    xs, ys = places
    for cut_x in xs:
        for cut_y in ys:
            canvas.rect(L.VIA3, cut_x, cut_y, cut_x + cut, cut_y + cut)
    grow = L.MET4_VIA3_ENCLOSURE
    top = canvas.rect(L.MET4, xs[0] - grow, ys[0] - grow, xs[-1] + cut + grow, ys[-1] + cut + grow)
    return {"capm": capm, "top": top, "bottom": bottom}
