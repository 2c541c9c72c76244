"""Risers and landings shared by the cells"""

import klayout.db as db
import pytest

from concord_taps import kit, routing
from concord_taps.cells import bias, comparator
from concord_taps.views import DesignError


LAYOUTS = []


def new_cell():
    """A top cell in a layout that lives as long as the tests, since a cell dies with its layout."""
    layout = db.Layout()
    layout.dbu = 0.001
    LAYOUTS.append(layout)
    return layout.create_cell("top")


def metal3(cell):
    return [shape.dbox for shape in cell.shapes(cell.layout().layer(*kit.LAYERS["met3"])).each()]


def test_both_cells_use_one_module():
    for module in (comparator, bias):
        print(f"{module.__name__} uses {module.Risers.__module__}.Risers")
        assert module.Risers is routing.Risers
        assert getattr(module, "RISER_PITCH", routing.RISER_PITCH) == routing.RISER_PITCH


def test_riser_joins_its_landings():
    cell = new_cell()
    risers = routing.Risers(cell, "bias")
    x = risers.add("VBN", [routing.wire(0.0, 4.0, 1.0), routing.wire(1.0, 6.0, 5.0)])
    boxes = metal3(cell)
    print(f"riser at x = {x} um, metal 3 {boxes}")
    assert 1.0 <= x <= 4.0
    riser = max(boxes, key=lambda box: box.height())
    assert riser.bottom == pytest.approx(1.0 - routing.RISER / 2)
    assert riser.top == pytest.approx(5.0 + routing.RISER / 2)
    assert riser.width() == pytest.approx(routing.RISER)


def test_second_riser_keeps_its_pitch():
    cell = new_cell()
    risers = routing.Risers(cell, "bias")
    first = risers.add("A", [routing.wire(0.0, 10.0, 1.0), routing.wire(0.0, 10.0, 5.0)], prefer=5.0)
    second = risers.add("B", [routing.wire(0.0, 10.0, 2.0), routing.wire(0.0, 10.0, 4.0)], prefer=5.0)
    print(f"risers at {first} and {second} um")
    assert abs(second - first) >= routing.RISER_PITCH - 1e-9


def test_landings_that_share_no_x_stop_naming_the_cell():
    risers = routing.Risers(new_cell(), "bias")
    with pytest.raises(DesignError, match="the bias's VSS has no x that reaches all its 2 landings"):
        risers.add("VSS", [routing.wire(0.0, 1.0, 1.0), routing.wire(2.0, 3.0, 5.0)])


def test_full_span_stops_naming_the_cell():
    risers = routing.Risers(new_cell(), "comparator")
    risers.add("A", [routing.wire(1.0, 1.0, 0.0), routing.wire(1.0, 1.0, 4.0)])
    with pytest.raises(DesignError, match="the comparator's B finds no room for its metal 3 riser"):
        risers.add("B", [routing.wire(0.8, 1.2, 1.0), routing.wire(0.8, 1.2, 3.0)])


def test_track_reaches_to_the_ring():
    ring = db.DBox(0.0, 0.0, 10.0, 6.0)
    kind, (low, high), y, _ = routing.track((4.0, 2.0, 5.0, 2.3), ring)
    inner = routing.TAP_WIDTH + routing.TRACK_CLEARANCE + routing.LANDING
    print(f"track landing from {low} to {high} um at y = {y} um")
    assert kind == "track"
    assert low == pytest.approx(inner)
    assert high == pytest.approx(10.0 - inner)
    assert y == pytest.approx(2.15)


def test_ring_sides_land_on_their_strips():
    ring = db.DBox(0.0, 0.0, 10.0, 6.0)
    top, bottom = routing.ring_side(ring, "top"), routing.ring_side(ring, "bottom")
    print(f"top side at y = {top[2]} um, bottom side at y = {bottom[2]} um")
    assert top[2] == pytest.approx(kit.snap(6.0 - routing.TAP_WIDTH / 2))
    assert bottom[2] == pytest.approx(kit.snap(routing.TAP_WIDTH / 2))


def test_close_landings_join_their_pads():
    cell = new_cell()
    risers = routing.Risers(cell, "comparator")
    gap = 0.08
    risers.add("A", [routing.wire(0.0, 4.0, 1.0), routing.wire(0.0, 4.0, 1.0 + 2 * routing.LANDING + gap)])
    pads = db.Region(cell.shapes(cell.layout().layer(*kit.LAYERS["met2"]))).merged()
    print(f"pads {gap} um apart merge into {pads.count()} metal 2 shape")
    assert pads.count() == 1
