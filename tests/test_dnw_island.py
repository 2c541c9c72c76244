"""Deep n-well island"""

import klayout.db as db
import pytest

from concord_taps import kit
from concord_taps.primitives.dnw_island import BODY_CLEARANCE, WELL_CLEARANCE, DeepNwellIsland, IslandError
from concord_taps.primitives.guard_ring import GuardRingError

from test_guard_ring import box_region, nm, region

BOXES = [(0.0, 0.0, 10.0, 8.0), (-3.0, -1.0, 40.0, 2.0), (0.0, 0.0, 0.005, 0.005), (0.002, 0.0, 7.0, 7.003)]


def drawn(island):
    layout = db.Layout()
    layout.dbu = 0.001
    nodes = island.draw(layout.create_cell("island"))
    return layout, nodes


def taps(layout, implant):
    return (region(layout, "tap") & region(layout, implant)).merged()


def hole(polygon, index=0):
    return db.Region(db.Polygon(list(polygon.each_point_hole(index))))


@pytest.mark.parametrize("box", BOXES)
def test_wells_keep_the_deep_nwell_rules(box):
    island = DeepNwellIsland(box)
    layout, _ = drawn(island)
    dnwell, nwell = region(layout, "dnwell"), region(layout, "nwell")
    print(f"box {box}: dnw {island.dnw}, n-well out to {island.outer}")

    # Check one closed n-well ring and one deep n-well box
    rings = list(nwell.each())
    assert len(rings) == 1 and rings[0].holes() == 1
    assert dnwell.count() == 1 and list(dnwell.each())[0].is_box()
    assert dnwell.bbox() == box_region(island.dnw).bbox()
    assert nwell.bbox() == box_region(island.outer).bbox()

    # Check nwell.5 outside the deep n-well's edge and nwell.6 inside it
    well_hole = hole(rings[0])
    outside = [dnwell.bbox().left - nwell.bbox().left, nwell.bbox().right - dnwell.bbox().right,
               dnwell.bbox().bottom - nwell.bbox().bottom, nwell.bbox().top - dnwell.bbox().top]
    inside = [well_hole.bbox().left - dnwell.bbox().left, dnwell.bbox().right - well_hole.bbox().right,
              well_hole.bbox().bottom - dnwell.bbox().bottom, dnwell.bbox().top - well_hole.bbox().top]
    print(f"n-well outside the deep n-well by {outside} nm, hole inside it by {inside} nm")
    assert min(outside) >= nm(kit.NWELL_DNWELL_OVERLAP)
    assert min(inside) >= nm(kit.DNWELL_HOLE_ENCLOSURE)
    assert dnwell.enclosing_check(well_hole, nm(kit.DNWELL_HOLE_ENCLOSURE)).is_empty()
    assert dnwell.width_check(nm(kit.DNWELL_WIDTH)).is_empty()
    assert nwell.width_check(nm(0.84)).is_empty()


@pytest.mark.parametrize("box", BOXES)
def test_rings_keep_the_tap_rules(box):
    island = DeepNwellIsland(box, "VDD", "VSS")
    layout, nodes = drawn(island)
    dnwell, nwell = region(layout, "dnwell"), region(layout, "nwell")
    body, well = taps(layout, "psdm"), taps(layout, "nsdm")

    # Check a closed ring of each kind
    for name, ring in (("p+", body), ("n+", well)):
        polygons = list(ring.each())
        print(f"box {box}: {name} ring {ring.bbox()} with {polygons[0].holes()} hole")
        assert len(polygons) == 1 and polygons[0].holes() == 1

    # Check the p+ ring inside the p-well, away from the n-well, and the n+ ring inside the n-well
    assert (body - dnwell).is_empty()
    assert (body.sized(nm(kit.TAP_NWELL_SPACE)) & nwell).is_empty()
    assert (well.sized(nm(kit.NWELL_TAP_ENCLOSURE)) - nwell).is_empty()
    assert body.space_check(nm(kit.DIFF_SPACE)).is_empty()
    assert (region(layout, "psdm") & region(layout, "nsdm")).is_empty()
    assert (region(layout, "tap").edges() & dnwell.edges()).is_empty()
    assert nodes["VSS"] == nodes["body_sides"][0] and nodes["VDD"] == nodes["well_sides"][0]
    assert len(nodes["body_sides"]) == len(nodes["well_sides"]) == 4


@pytest.mark.parametrize("box", BOXES)
def test_box_is_left_free(box):
    island = DeepNwellIsland(box)
    layout, _ = drawn(island)
    gaps = {
        "p+ tap (difftap.3, difftap.11)": (region(layout, "tap"), max(kit.DIFF_SPACE, kit.TAP_NWELL_SPACE)),
        "psdm (psd.2)": (region(layout, "psdm"), kit.IMPLANT_SPACE),
        "li (li.3)": (region(layout, "li"), kit.LI_SPACE),
        "met1 (m1.2)": (region(layout, "met1"), kit.MET1_SPACE),
        "nwell (nwell.2a)": (region(layout, "nwell"), kit.NWELL_SPACE),
    }
    for name, (shapes, least) in gaps.items():
        print(f"box {box}: {name} at least {least} um away")
        assert (shapes & box_region(box, least)).is_empty(), name
    assert BODY_CLEARANCE == pytest.approx(kit.IMPLANT_SPACE + kit.PSDM_TAP_ENCLOSURE)
    assert WELL_CLEARANCE == pytest.approx(kit.NWELL_SPACE)


def test_nwell_in_the_box_up_to_its_edge_stays_clean():
    box = (0.0, 0.0, 6.0, 5.0)
    layout, _ = drawn(DeepNwellIsland(box))
    inner = box_region((0.0, 0.0, 6.0, 5.0))
    nwell = region(layout, "nwell") + inner
    print(f"n-wells with the box filled: {nwell.merged().count()}")
    assert nwell.space_check(nm(kit.NWELL_SPACE)).is_empty()
    assert (region(layout, "psdm") + inner).space_check(nm(kit.IMPLANT_SPACE)).is_empty()


def test_distances_are_the_least_the_rules_allow():
    island = DeepNwellIsland((0.0, 0.0, 10.0, 8.0))
    assert island.dnw[0] - island.outer[0] == pytest.approx(kit.NWELL_DNWELL_OVERLAP)
    assert island.well_inner[0] - island.dnw[0] == pytest.approx(kit.DNWELL_HOLE_ENCLOSURE)
    assert 0.0 - island.well_inner[0] == pytest.approx(kit.NWELL_SPACE)
    assert 0.0 - island.body_inner[0] == pytest.approx(kit.IMPLANT_SPACE + kit.PSDM_TAP_ENCLOSURE)
    print(f"dnw {island.dnw}, outer {island.outer}")


@pytest.mark.parametrize("arguments, keywords, error, message", [
    (((0.0, 0.0, 0.0, 5.0),), {}, GuardRingError, "width of 0 um"),
    (((0.0, 0.0, 5.0, -0.005),), {}, GuardRingError, "height of -0.005 um"),
    (((0.0, 0.0, 5.0),), {}, GuardRingError, "not \\(left, bottom, right, top\\)"),
    (((0.0, 0.0, 5.0, 5.0), "VDD", "VDD"), {}, IslandError, "both on VDD"),
    (((0.0, 0.0, 5.0, 5.0), "", "VSS"), {}, GuardRingError, "well net '' is not a net name"),
    (((0.0, 0.0, 5.0, 5.0), "VDD", ""), {}, GuardRingError, "body net '' is not a net name"),
    (((0.0, 0.0, 5.0, 5.0), "VDD", None), {}, GuardRingError, "body net None"),
    (((0.0, 0.0, 5.0, 5.0),), {"kit_name": "nokit"}, kit.KitError, "nokit"),
])
def test_bad_input_stops(arguments, keywords, error, message):
    with pytest.raises(error, match=message):
        DeepNwellIsland(*arguments, **keywords)
    print(f"{arguments} {keywords} stopped")
