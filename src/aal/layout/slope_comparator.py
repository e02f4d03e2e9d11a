"""Layout of the slope comparator: the signed ota5t cell as an instance, the ramp buffer, the reference regulator,
the block's own transistors, the res_xhigh_po reference and the MIM ramp."""

from dataclasses import dataclass, field

from .. import slope_comparator as block
from . import layers as L
from . import ota5t as stage_layout
from . import stage_cell
from .primitives import Box, Canvas, PAD, hbar, mim_cap, nanometres, res_xhigh_po, stack, vbar, xhigh_po_segment_um
from .rows import Part, Row, RowError, alternating, build
from .stage_cell import (CHANNEL_TRACK, STUB, LayoutError, Placed, channel_tracks, check_stage,
                         open_channel, stage_drops, via3)

PORTS = list(block.PORTS)
CELL_GAP = 3000         # between the cells of the lower row
RAMP_GAP = 5000         # lower row to the MIM row, room for the ramp bar
CAP_GAP = 3000
RESISTOR_PITCH = 1500
RESISTOR_MARGIN = 2500

# the stage's met3 trunks that leave it, and the block's nets on them
STAGE_TRUNKS = {"inp": "bout", "inn": "vref", "out": "out"}
# nets carried by the channel under the stage, top track first
CHANNEL = ["vref", "bout", "out", "ibias", "en", "en_b", "rst", "vin", "trip", "rx", "rgate", "rn", "vdd", "vss"]


# the cells of the lower row

def amplifier(name, sizes, exits):
    """A five-transistor amplifier: the mirror load, the pair as one row of ABBA groups with a dummy at each end,
    and the tail units with their enable switches."""
    fingers = sizes["pair_fingers"]
    if fingers % 2 or fingers < 2:
        raise LayoutError(f"{name}: the pair needs an even number of fingers a side for its ABBA groups, not {fingers}")
    pair_w, pair_l = nanometres(sizes["pair_w"]), nanometres(sizes["pair_l"])
    load = Part("m3 m4", nanometres(sizes["load_w"]), nanometres(sizes["load_l"]), ["m", "vss", "out"], ["m", "m"])
    dummy = Part("dummy", pair_w, pair_l, ["t", "t"], ["t"], ["D"])
    groups = fingers // 2
    pair = Part("m1 m2", pair_w, pair_l, ["m"] + ["t", "out", "t", "m"] * groups, ["inp", "inn", "inn", "inp"] * groups)
    units = sizes["tail_units"]
    unit, switch = block.TAIL_UNIT, block.SWITCH_UNIT
    tail = Part("m5", nanometres(unit["w"]), nanometres(unit["l"]), alternating(units, "t", "s"), ["ibias"] * units)
    enable = Part("men", nanometres(switch["w"]), nanometres(switch["l"]), alternating(units, "vdd", "s"), ["en_b"] * units)
    rows = [Row("n", "vss", [load]), Row("p", "t", [dummy, pair, dummy], rail=False, gap=pair_l), Row("p", "vdd", [tail, enable])]
    canvas = Canvas(name)
    cell = build(canvas, rows, ["vss", "m", "out", "t", "inp", "inn", "ibias", "en_b", "vdd"], exits)
    return cell


def _part(device, strips):
    name, kind, drain, gate, source, bulk, w, l = device
    return Part(name, nanometres(w), nanometres(l), strips, [gate] * (len(strips) - 1))


def devices_cell(mirror_ratio):
    """The block's own transistors: a row in the substrate and a row in the supply well."""
    table = {device[0]: device for group in block.block_devices(mirror_ratio).values() for device in group}

    def simple(name, source_first=True):
        device = table[name]
        return _part(device, [device[4], device[2]] if source_first else [device[2], device[4]])

    mirror = [table[f"mrr_{index}"] for index in range(mirror_ratio)] + [table["mro"]]
    if len({(device[6], device[7]) for device in mirror}) != 1:
        raise LayoutError("the ramp mirror's units must share one size")
    if mirror_ratio % 2:
        raise LayoutError("the ramp mirror's diode needs an even number of units, two to each drain strip")
    strips = ["vdd", "rg"] * (mirror_ratio // 2) + ["vdd", "ramp"]
    mirror_part = Part("mrr mro", nanometres(mirror[0][6]), nanometres(mirror[0][7]), strips, ["rg"] * (len(strips) - 1))
    # the switch's source is vin, not the ring's vss: it rises to a track like a drain
    substrate = Row("n", "vss", [simple("min"), simple("mgd"), simple("mrs"), simple("mcr"), simple("mtn"),
                                  simple("mpass"), simple("msw")])
    supply = Row("p", "vdd", [simple("mip"), simple("mrp"), simple("mtp"), mirror_part])
    orders = {0: ["ramp", "vin", "rx", "rg", "rgate", "rn", "en_b", "en", "rst", "out", "trip"],
              1: ["ramp", "rg", "en", "en_b", "out", "trip"]}
    canvas = Canvas("slope_devices")
    trunks = ["ramp", "vss", "rg", "rx", "rgate", "rn", "vin", "rst", "en", "en_b", "out", "trip", "vdd"]
    exits = {net: "top" for net in trunks if net not in ("ramp", "rg", "rst", "vss")}
    exits |= {"ramp": "bottom", "rst": "both", "vss": "both"}
    return build(canvas, [substrate, supply], trunks, exits, orders)


@dataclass
class Resistor:
    canvas: object
    exits: dict
    box: Box
    bodies: list = field(default_factory=list)


def resistor_cell(length_um, segments):
    """The reference resistor: equal bodies joined at their heads, both ends lifted to met3 at the top edge."""
    body = nanometres(xhigh_po_segment_um(length_um, segments))
    canvas = Canvas("slope_resistor")
    drawn = res_xhigh_po(canvas, 0, 0, segments, body, RESISTOR_PITCH)
    outline = drawn["box"]
    top = outline.y1 + RESISTOR_MARGIN
    exits = {}
    for net, (x, y) in (("rx", drawn["a"]), ("rn", drawn["b"])):
        stack(canvas, x, y, "met1", "met3")
        vbar(canvas, "met3", x, y - PAD["met3"][1], top, STUB)
        exits[net] = (x, top)
    box = Box(outline.x0, outline.y0, outline.x1, top)
    return Resistor(canvas, exits, box, drawn["bodies"])


# the block

@dataclass
class Drawn(stage_cell.Drawn):
    caps: list = field(default_factory=list)


def draw(record, stage_cell=None):
    """The block from a parsed sizing.json of aal size slope-comparator."""
    if not isinstance(record, dict) or record.get("cell") != block.CELL:
        raise LayoutError(f"the sizing is not of cell {block.CELL}")
    for key in ("stage", "ramp", "amplifiers", "mirror_ratio", "cap_units", "cap_side_um", "resistor_segments",
                "compensation_side_um"):
        if key not in record:
            raise LayoutError(f"the sizing lacks '{key}'; size the block again with aal size slope-comparator")
    stage = stage_layout.draw(record["stage"])
    if stage_cell is not None:
        check_stage(stage_cell, stage)
    canvas = Canvas(block.CELL)
    drawn = Drawn(canvas, {}, [], stage)

    cells = {
        "rampbuf": amplifier("rampbuf", record["amplifiers"]["rampbuf"],
                             {"inp": "bottom", "vss": "both", "inn": "top", "out": "top", "ibias": "top", "en_b": "top",
                              "vdd": "top"}),
        "slope_devices": devices_cell(record["mirror_ratio"]),
        "regota": amplifier("regota", record["amplifiers"]["regota"],
                            {net: "top" for net in ("inp", "inn", "ibias", "en_b", "vdd")} | {"out": "both", "vss": "both"}),
        "slope_resistor": resistor_cell(record["ramp"]["resistor_l_um"], record["resistor_segments"]),
    }
    drawn.cells = cells
    # the block's net of each cell port that leaves at the top, where the two differ
    port_nets = {"rampbuf": {"inn": "bout", "out": "bout"}, "regota": {"inp": "vref", "inn": "rx", "out": "rgate"},
                 "slope_devices": {}, "slope_resistor": {}}

    # the stage and its drops into the channel
    drops = stage_drops(stage, STAGE_TRUNKS)
    stage_box = stage.canvas.bbox()
    tracks, row_top, stubs = open_channel(canvas, stage, drops, CHANNEL)
    drawn.tracks = tracks

    # the lower row, left to right, shifted where a trunk would meet a drop from the stage
    taken = [x for x, _, _ in drops.values()]
    x = stage_box.x0
    bottoms = []
    for name, cell in cells.items():
        box = cell.box
        while True:
            dx, dy = x - box.x0, row_top - box.y1
            exits = {net: (ex + dx, ey + dy) for net, (ex, ey) in cell.exits.items()}
            clash = [ex for net, (ex, ey) in exits.items() if not net.endswith("@bottom") and ey == row_top
                     and any(abs(ex - other) < 1200 for other in taken)]
            if not clash:
                break
            x += 500
        placed = Placed(name, cell, (dx, dy), exits)
        drawn.placed.append(placed)
        bottoms.append(box.y0 + dy)
        x = box.x1 + dx + CELL_GAP
        for net, (ex, ey) in exits.items():
            block_net = port_nets[name].get(net, net)
            if ey == row_top and not net.endswith("@bottom"):
                if block_net not in tracks:
                    raise LayoutError(f"{name}: {net} leaves at the top but the channel carries no {block_net}")
                vbar(canvas, "met3", ex, ey, tracks[block_net] + STUB // 2, STUB)
                stubs[block_net].append(ex)
                taken.append(ex)

    # channel tracks, with a via at every stub
    channel_tracks(canvas, stubs, tracks)

    # ports on the channel's met4, at the left end of each track
    for net in ("vdd", "vss", "vin", "vref", "ibias", "en", "rst", "trip"):
        canvas.label("met4", net, min(stubs[net]) - 600, tracks[net])

    # the MIM row under the ramp buffer and the devices, and the ramp bar over it
    row_bottom = min(bottoms)
    ramp_y = row_bottom - RAMP_GAP // 2
    caps_top = row_bottom - RAMP_GAP
    side = nanometres(record["cap_side_um"])
    kick = nanometres(record["ramp"]["kick_side_um"])
    x = stage_box.x0 + 2000
    grow = L.MET3_CAPM_ENCLOSURE
    for index in range(record["cap_units"]):
        cap = mim_cap(canvas, x, caps_top - grow - side, side, side)
        drawn.caps.append(("vss", cap))
        x += side + 2 * grow + CAP_GAP
    x_rst = next(item.exits["rst@bottom"][0] for item in drawn.placed if item.name == "slope_devices")
    x = max(x, x_rst - kick // 2)
    cap = mim_cap(canvas, x, caps_top - grow - kick, kick, kick)
    drawn.caps.append(("rst", cap))

    placed = {item.name: item for item in drawn.placed}
    ramp_exits = [placed["rampbuf"].exits["inp"], placed["slope_devices"].exits["ramp"]]
    for x_exit, y_exit in ramp_exits:
        vbar(canvas, "met3", x_exit, ramp_y - STUB // 2, y_exit, STUB)
        via3(canvas, x_exit, ramp_y)
    tops = [cap["top"] for _, cap in drawn.caps]
    plate_xs = [(box.x0 + box.x1) // 2 for box in tops]
    xs = [x for x, _ in ramp_exits] + plate_xs
    hbar(canvas, "met4", min(xs) - 300, max(xs) + 300, ramp_y, CHANNEL_TRACK)
    for x_plate, box in zip(plate_xs, tops):
        vbar(canvas, "met4", x_plate, box.y1 - 200, ramp_y, CHANNEL_TRACK)

    # bottom plates: vss from the ramp buffer, rst from the devices
    plates = [cap["bottom"] for net, cap in drawn.caps if net == "vss"]
    canvas.rect(L.MET3, plates[0].x0, plates[0].y1 - 2000, plates[-1].x1, plates[0].y1)
    kick_plate = next(cap["bottom"] for net, cap in drawn.caps if net == "rst")
    for plate, (x_exit, y_exit) in ((plates[0], placed["rampbuf"].exits["vss@bottom"]),
                                    (kick_plate, placed["slope_devices"].exits["rst@bottom"])):
        y_join = plate.y1 - 1000
        vbar(canvas, "met3", x_exit, y_join, y_exit, STUB)
        if not plate.x0 + 300 <= x_exit <= plate.x1 - 300:
            hbar(canvas, "met3", x_exit, (plate.x0 + plate.x1) // 2, y_join, STUB)

    # the regulator's compensation under its own cell: rgate on the top plate, vss on the bottom plate
    comp = nanometres(record["compensation_side_um"])
    x_out, y_out = placed["regota"].exits["out@bottom"]
    x_vss, y_vss = placed["regota"].exits["vss@bottom"]
    x_comp = x_out - comp // 2
    if x_comp < max(cap["bottom"].x1 for _, cap in drawn.caps) + CAP_GAP or x_comp - 300 < max(xs) + 300:
        raise LayoutError("the regulator's compensation would meet the ramp's capacitors or the ramp bar")
    cap = mim_cap(canvas, x_comp, caps_top - grow - comp, comp, comp)
    drawn.caps.append(("rgate", cap))
    y_turn = cap["bottom"].y1 + 2000
    vbar(canvas, "met3", x_out, y_turn - STUB // 2, y_out, STUB)
    via3(canvas, x_out, y_turn)
    vbar(canvas, "met4", x_out, cap["top"].y1 - 200, y_turn, CHANNEL_TRACK)
    if not cap["bottom"].x0 + 300 <= x_vss <= cap["bottom"].x1 - 300:
        raise LayoutError("the regulator's vss trunk does not stand over its compensation's bottom plate")
    vbar(canvas, "met3", x_vss, cap["bottom"].y1 - 1000, y_vss, STUB)
    drawn.points.update(drops=drops, ramp_y=ramp_y)
    return drawn


def write(record, stage_gds, path):
    """Draw the block from a parsed sizing.json, with the stage read from the GDS that aal layout ota5t wrote."""
    return stage_cell.write(draw, record, stage_gds, path)
