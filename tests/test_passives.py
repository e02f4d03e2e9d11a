import pytest

from aal.layout import layers as L
from aal.layout.primitives import Canvas, mim_cap, res_xhigh_po, stack, xhigh_po_segment_um


def enclosure(outer, inner):
    return min(inner.x0 - outer.x0, inner.y0 - outer.y0, outer.x1 - inner.x1, outer.y1 - inner.y1)


def inside(outer, inner):
    return enclosure(outer, inner) >= 0


def ramp_resistor(segments=3, length=50690, pitch=None):
    canvas = Canvas("resistor")
    return canvas, res_xhigh_po(canvas, 0, 0, segments, length, pitch)


def joins(canvas, bodies):
    """(i, end) for each met1 shape that bridges body i and body i + 1 at the 'top' or 'bottom' end."""
    found = set()
    for box in canvas.shapes[L.MET1]:
        for index, (left, right) in enumerate(zip(bodies, bodies[1:])):
            if box.x0 <= left.x0 and box.x1 >= right.x1:
                found.add((index, "top" if box.y0 >= left.y1 - 100 else "bottom"))
    return found


# segment length

def test_ramp_resistor_splits_into_three_bodies_of_50_69_um():
    assert xhigh_po_segment_um(152.07, 3) == 50.69
    assert xhigh_po_segment_um(152.07, 2) == 76.035


@pytest.mark.parametrize("total, segments", [(152.07, 4), (152.075, 3), (0.5101, 1)])
def test_segment_off_the_grid_fails(total, segments):
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        xhigh_po_segment_um(total, segments)


def test_segment_length_limit():
    assert xhigh_po_segment_um(1.53, 3) == 0.51
    with pytest.raises(ValueError, match="under the kit's minimum of 0.51 um"):
        xhigh_po_segment_um(1.515, 3)


@pytest.mark.parametrize("total, segments, message", [
    (152.07, 0, "segments must be a positive whole number"),
    (152.07, -3, "segments must be a positive whole number"),
    (152.07, 3.0, "segments must be a positive whole number"),
    (152.07, True, "segments must be a positive whole number"),
    ("152.07", 3, "positive number of um"),
    (-152.07, 3, "positive number of um"),
    (0, 3, "positive number of um"),
    (float("nan"), 3, "positive number of um"),
    (float("inf"), 3, "positive number of um"),
])
def test_garbled_segment_input_fails(total, segments, message):
    with pytest.raises(ValueError, match=message):
        xhigh_po_segment_um(total, segments)


# drawn resistor

def test_bodies_are_as_long_as_the_netlist_assumes():
    canvas, drawn = ramp_resistor()
    bodies = canvas.shapes[L.POLYRES]
    assert drawn["bodies"] == bodies
    assert [(body.width, body.height) for body in bodies] == [(L.RES_WIDTH, 50690)] * 3
    assert sum(body.height for body in bodies) == round(152.07 * 1000)


def test_every_head_holds_one_slot_that_starts_at_the_body():
    canvas, drawn = ramp_resistor()
    cuts = canvas.shapes[L.LICON]
    assert len(cuts) == 6
    for body in drawn["bodies"]:
        poly = next(box for box in canvas.shapes[L.POLY] if inside(box, body))
        assert (poly.y0, poly.y1) == (body.y0 - L.RES_HEAD, body.y1 + L.RES_HEAD)
        for end in (body.y0, body.y1):
            cut = next(box for box in cuts if box.x0 > body.x0 and box.x1 < body.x1 and end in (box.y0, box.y1))
            assert (cut.width, cut.height) == (L.RES_CUT_WIDTH, L.RES_CUT_LENGTH)
            assert enclosure(poly, cut) == L.CUT_POLY_ENCLOSURE_ONE
            # magic's contact region is the head plus 80 nm of the body, and must reach 2.16 um
            assert body.y0 - poly.y0 + L.CUT_POLY_ENCLOSURE_ONE >= L.RES_CONTACT_REACH
            for layer in (L.LI, L.MET1):
                assert any(enclosure(box, cut) >= L.LI_ENCLOSURE_ONE for box in canvas.shapes[layer])


def test_heads_carry_mcons_inside_li_and_met1():
    canvas, _ = ramp_resistor()
    assert len(canvas.shapes[L.MCON]) == 6 * 6
    for cut in canvas.shapes[L.MCON]:
        assert any(inside(box, cut) for box in canvas.shapes[L.LI])
        assert any(enclosure(box, cut) >= L.MET1_MCON_ENCLOSURE for box in canvas.shapes[L.MET1])


@pytest.mark.parametrize("segments, expected, end", [
    (1, set(), "top"),
    (2, {(0, "top")}, "bottom"),
    (3, {(0, "top"), (1, "bottom")}, "top"),
    (4, {(0, "top"), (1, "bottom"), (2, "top")}, "bottom"),
])
def test_segments_are_joined_in_series_at_alternate_heads(segments, expected, end):
    canvas, drawn = ramp_resistor(segments, 2000)
    bodies = drawn["bodies"]
    assert joins(canvas, bodies) == expected
    first, last = bodies[0], bodies[-1]
    # each pad runs from the head's far end to 80 nm over the body
    assert drawn["a"] == ((first.x0 + first.x1) // 2, first.y0 - 1000)
    y = last.y1 + 1000 if end == "top" else last.y0 - 1000
    assert drawn["b"] == ((last.x0 + last.x1) // 2, y)
    for x, y in (drawn["a"], drawn["b"]):
        assert any(box.contains(x, y) for box in canvas.shapes[L.MET1])


def test_implants_and_markers_enclose_every_head():
    canvas, drawn = ramp_resistor()
    poly = canvas.shapes[L.POLY]
    for layer, grow in ((L.URPM, L.URPM_ENCLOSURE), (L.PSDM, L.RES_PSDM_ENCLOSURE), (L.NPC, L.RES_NPC_ENCLOSURE)):
        (marker,) = canvas.shapes[layer]
        assert min(enclosure(marker, box) for box in poly) == grow
    assert drawn["box"] == canvas.bbox() == canvas.shapes[L.URPM][0]
    assert (drawn["box"].width, drawn["box"].height) == (1870, 50690 + 2 * (L.RES_HEAD + L.URPM_ENCLOSURE))


def test_a_single_body_widens_the_urpm_to_its_minimum():
    canvas, drawn = ramp_resistor(1, 510)
    assert drawn["box"].width == L.URPM_MIN
    assert enclosure(drawn["box"], canvas.shapes[L.POLY][0]) == L.URPM_ENCLOSURE


def test_pitch_limit():
    canvas, drawn = ramp_resistor(pitch=560)
    first, second = drawn["bodies"][:2]
    assert second.x0 - first.x1 == L.RES_SPACE
    assert ramp_resistor()[1]["bodies"] == drawn["bodies"]
    ramp_resistor(pitch=900)
    with pytest.raises(ValueError, match="under the least legal 560 nm"):
        ramp_resistor(pitch=555)


def test_length_limit():
    ramp_resistor(length=510)
    with pytest.raises(ValueError, match="under the kit's minimum of 510 nm"):
        ramp_resistor(length=505)
    with pytest.raises(ValueError, match="off the grid"):
        ramp_resistor(length=50692)


@pytest.mark.parametrize("segments, length, pitch, message", [
    (0, 50690, None, "segments must be a positive whole number"),
    (-3, 50690, None, "segments must be a positive whole number"),
    (1.5, 50690, None, "segments must be a positive whole number"),
    (True, 50690, None, "segments must be a positive whole number"),
    (3, 50690.0, None, "length must be a whole number of nanometres"),
    (3, "50690", None, "length must be a whole number of nanometres"),
    (3, 50690, 560.0, "pitch must be a whole number of nanometres"),
])
def test_garbled_resistor_input_fails(segments, length, pitch, message):
    with pytest.raises(ValueError, match=message):
        ramp_resistor(segments, length, pitch)


# mim capacitor

@pytest.mark.parametrize("side_x, side_y", [(32000, 32000), (4800, 4800), (1000, 1005), (6000, 3000), (3000, 6000)])
def test_mim_plates_and_contacts_keep_the_kit_rules(side_x, side_y):
    canvas = Canvas("mim")
    drawn = mim_cap(canvas, 1000, 2000, side_x, side_y)
    capm, top, bottom = drawn["capm"], drawn["top"], drawn["bottom"]
    assert canvas.shapes[L.CAPM] == [capm] and canvas.shapes[L.MET4] == [top] and canvas.shapes[L.MET3] == [bottom]
    assert (capm.x0, capm.y0, capm.width, capm.height) == (1000, 2000, side_x, side_y)
    assert enclosure(bottom, capm) == L.MET3_CAPM_ENCLOSURE
    assert inside(capm, top)

    cuts = canvas.shapes[L.VIA3]
    assert {(cut.width, cut.height) for cut in cuts} == {(L.VIA3_CUT, L.VIA3_CUT)}
    assert min(enclosure(capm, cut) for cut in cuts) >= L.CAPM_VIA3_ENCLOSURE
    assert min(enclosure(top, cut) for cut in cuts) == L.MET4_VIA3_ENCLOSURE
    for edges in ({cut.x0 for cut in cuts}, {cut.y0 for cut in cuts}):
        edges = sorted(edges)
        assert all(b - a - L.VIA3_CUT >= L.VIA3_SPACE for a, b in zip(edges, edges[1:]))
    # the array fills the plate: one more row or column would break capm.4
    for side, edges in ((side_x, {cut.x0 for cut in cuts}), (side_y, {cut.y0 for cut in cuts})):
        assert (len(edges) + 1) * (L.VIA3_CUT + L.VIA3_SPACE) - L.VIA3_SPACE > side - 2 * L.CAPM_VIA3_ENCLOSURE


def test_mim_side_limit():
    mim_cap(Canvas("mim"), 0, 0, 1000, 1000)
    for sides in ((995, 1000), (1000, 995)):
        with pytest.raises(ValueError, match="under the kit's minimum of 1000 nm"):
            mim_cap(Canvas("mim"), 0, 0, *sides)


@pytest.mark.parametrize("side_x, side_y, message", [
    (0, 32000, "under the kit's minimum"),
    (32000, -32000, "under the kit's minimum"),
    (32002, 32000, "off the grid"),
    (32000.0, 32000, "side_x must be a whole number of nanometres"),
    (32000, "32000", "side_y must be a whole number of nanometres"),
    (True, 32000, "side_x must be a whole number of nanometres"),
])
def test_garbled_mim_input_fails(side_x, side_y, message):
    with pytest.raises(ValueError, match=message):
        mim_cap(Canvas("mim"), 0, 0, side_x, side_y)


# stack to met4

def test_stack_reaches_met4_through_via3():
    canvas = Canvas("stack")
    stack(canvas, 0, 0, "met3", "met4")
    (cut,) = canvas.shapes[L.VIA3]
    (met3,), (met4,) = canvas.shapes[L.MET3], canvas.shapes[L.MET4]
    assert cut.width == L.VIA3_CUT
    assert enclosure(met3, cut) >= L.MET3_VIA3_ENCLOSURE_ONE
    assert enclosure(met4, cut) >= L.MET4_VIA3_ENCLOSURE
    assert min(met4.width, met4.height) >= L.MET4_MIN


def test_stack_to_met3_draws_no_via3():
    canvas = Canvas("stack")
    stack(canvas, 0, 0, "met1", "met3")
    assert not canvas.shapes[L.VIA3] and not canvas.shapes[L.MET4]
    with pytest.raises(ValueError, match="goes nowhere"):
        stack(canvas, 0, 0, "met4", "met3")
