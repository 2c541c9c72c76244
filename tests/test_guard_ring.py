"""Closed p+ guard ring"""

import klayout.db as db
import pytest

from concord_taps import kit
from concord_taps.primitives.fingers import PrimitiveError
from concord_taps.primitives.guard_ring import WIDTH_MIN, GuardRing, GuardRingError

NM = 1000


def drawn(ring):
    layout = db.Layout()
    layout.dbu = 0.001
    nodes = ring.draw(layout.create_cell("ring"))
    return layout, nodes


def region(layout, name):
    index = layout.find_layer(*kit.LAYERS[name])
    return db.Region(layout.top_cell().begin_shapes_rec(index)).merged() if index is not None else db.Region()


def nm(value):
    return round(value * NM)


def box_region(box, grow=0.0):
    left, bottom, right, top = box
    return db.Region(db.Box(nm(left - grow), nm(bottom - grow), nm(right + grow), nm(top + grow)))


@pytest.mark.parametrize("box, clearance, width", [
    ((0.0, 0.0, 10.0, 6.0), 2.0, WIDTH_MIN),
    ((0.0, 0.0, 10.0, 6.0), 1.99, WIDTH_MIN),
    ((-3.2, -4.4, 6.2, 3.3), 0.0, 0.6),
    ((0.001, 0.0, 5.003, 4.0), 0.5, 1.2),
    ((0.0, 0.0, 0.01, 0.01), 0.31, WIDTH_MIN),
])
def test_ring_is_closed_and_keeps_its_clearance(box, clearance, width):
    ring = GuardRing(box, clearance, "VSUB", width)
    layout, nodes = drawn(ring)
    print(f"box {box} clearance {clearance} width {width}: inner {ring.inner}, outer {ring.outer}")

    # Check one closed polygon with one hole on tap, li and metal 1
    for name in ("tap", "li", "met1"):
        polygons = list(region(layout, name).each())
        assert len(polygons) == 1 and polygons[0].holes() == 1, name
        assert polygons[0].bbox() == box_region(ring.outer).bbox()
        hole = db.Region(db.Polygon(list(polygons[0].each_point_hole(0))))
        assert hole.bbox() == box_region(ring.inner).bbox()

    # Check the clearance on every side, and that nothing lies in it
    left, bottom, right, top = box
    gaps = (left - ring.inner[0], bottom - ring.inner[1], ring.inner[2] - right, ring.inner[3] - top)
    print(f"gaps {gaps}")
    assert all(gap >= clearance - 1e-9 for gap in gaps)
    assert all(gap < clearance + kit.GRID for gap in gaps)
    assert all(value >= width - 1e-9 for value in (ring.inner[0] - ring.outer[0], ring.outer[2] - ring.inner[2]))
    assert (region(layout, "tap") & box_region(box, clearance)).is_empty()
    assert nodes["VSUB"] == nodes["sides"][0]
    assert len(nodes["sides"]) == 4


@pytest.mark.parametrize("width", [WIDTH_MIN, 0.6, 1.5])
def test_cuts_keep_the_kit_rules(width):
    layout, nodes = drawn(GuardRing((0.0, 0.0, 8.0, 5.0), 1.0, "VSUB", width))
    tap, psdm, li, met1 = (region(layout, name) for name in ("tap", "psdm", "li", "met1"))
    licon, mcon = region(layout, "licon"), region(layout, "mcon")
    print(f"width {width}: {licon.count()} licon and {mcon.count()} mcon cuts")
    assert all(polygon.bbox().width() == polygon.bbox().height() == nm(kit.LICON_SIZE) and polygon.is_box()
               for polygon in licon.each())
    assert all(polygon.bbox().width() == polygon.bbox().height() == nm(kit.MCON_SIZE) and polygon.is_box()
               for polygon in mcon.each())
    assert licon.space_check(nm(kit.LICON_SPACE)).is_empty()
    assert mcon.space_check(nm(kit.MCON_SPACE)).is_empty()
    assert (licon.sized(nm(kit.TAP_LICON_ENCLOSURE)) - tap).is_empty()
    assert (mcon.sized(nm(kit.MET1_MCON_ENCLOSURE)) - met1).is_empty()
    assert (mcon - li).is_empty()
    assert (tap.sized(nm(kit.PSDM_TAP_ENCLOSURE)) - psdm).is_empty()
    assert region(layout, "nsdm").is_empty()

    # Check that every point of the ring has cuts of both kinds within 1 um
    assert (tap - licon.sized(nm(1.0))).is_empty()
    assert (tap - mcon.sized(nm(1.0))).is_empty()


def test_widest_ring_gets_rows_of_cuts():
    narrow, _ = drawn(GuardRing((0.0, 0.0, 8.0, 5.0), 1.0, "VSUB"))
    wide, _ = drawn(GuardRing((0.0, 0.0, 8.0, 5.0), 1.0, "VSUB", 1.5))
    counts = [region(layout, "licon").count() for layout in (narrow, wide)]
    print(f"licon cuts {counts}")
    assert counts[1] > 2 * counts[0]


def test_least_width_and_hole_are_taken():
    assert WIDTH_MIN == pytest.approx(0.41)
    GuardRing((0.0, 0.0, 1.0, 1.0), 0.0, "VSUB", 0.41)
    GuardRing((0.0, 0.0, 0.01, 0.01), 0.31, "VSUB")


@pytest.mark.parametrize("arguments, keywords, error, message", [
    (((0.0, 0.0, 0.0, 5.0), 2.0, "VSUB"), {}, GuardRingError, "width of 0 um"),
    (((0.0, 0.0, 5.0, -1.0), 2.0, "VSUB"), {}, GuardRingError, "height of -1 um"),
    (((5.0, 0.0, 0.0, 5.0), 2.0, "VSUB"), {}, GuardRingError, "both must be positive"),
    (((0.0, 0.0, 5.0), 2.0, "VSUB"), {}, GuardRingError, "not \\(left, bottom, right, top\\)"),
    (("abcd", 2.0, "VSUB"), {}, GuardRingError, "not \\(left, bottom, right, top\\)"),
    (((0.0, 0.0, float("nan"), 5.0), 2.0, "VSUB"), {}, GuardRingError, "not \\(left, bottom, right, top\\)"),
    (((0.0, 0.0, 5.0, 5.0), -0.005, "VSUB"), {}, GuardRingError, "clearance -0.005"),
    (((0.0, 0.0, 5.0, 5.0), "2", "VSUB"), {}, GuardRingError, "clearance '2'"),
    (((0.0, 0.0, 5.0, 5.0), 2.0, "VSUB"), {"width": 0.405}, GuardRingError, "licon.1 and licon.7"),
    (((0.0, 0.0, 5.0, 5.0), 2.0, "VSUB"), {"width": 0.0}, GuardRingError, "can't hold its contacts"),
    (((0.0, 0.0, 5.0, 5.0), 2.0, ""), {}, GuardRingError, "not a net name"),
    (((0.0, 0.0, 5.0, 5.0), 2.0, "V SUB"), {}, GuardRingError, "not a net name"),
    (((0.0, 0.0, 5.0, 5.0), 2.0, None), {}, GuardRingError, "not a net name"),
    (((0.0, 0.0, 0.01, 0.01), 0.305, "VSUB"), {}, GuardRingError, "psd.2 and psd.5b"),
    (((0.0, 0.0, 5.0, 5.0), 2.0, "VSUB"), {"kit_name": "nokit"}, kit.KitError, "nokit"),
])
def test_bad_input_stops(arguments, keywords, error, message):
    with pytest.raises(error, match=message):
        GuardRing(*arguments, **keywords)
    print(f"{arguments} {keywords} stopped")


def test_errors_are_value_errors():
    assert issubclass(GuardRingError, PrimitiveError) and issubclass(GuardRingError, ValueError)
