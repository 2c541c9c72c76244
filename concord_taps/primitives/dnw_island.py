"""Deep n-well island"""

from .. import geometry, kit
from .guard_ring import WIDTH, GuardRingError, check_box, check_net, draw_ring, grow

# Keep a p+ implant at the box's edge psd.2 from the ring's implant, which covers the ring's tap by psd.5b
BODY_CLEARANCE = kit.snap(max(kit.DIFF_SPACE, kit.TAP_NWELL_SPACE, kit.LI_SPACE, kit.MET1_SPACE,
                              kit.IMPLANT_SPACE + kit.PSDM_TAP_ENCLOSURE))

# Keep an n-well at the box's edge nwell.2a from the n-well ring
WELL_CLEARANCE = kit.snap(max(kit.NWELL_SPACE, BODY_CLEARANCE + WIDTH + kit.TAP_NWELL_SPACE))


class IslandError(GuardRingError):
    pass


class DeepNwellIsland:
    """A deep n-well island around box: a p+ ring that taps the isolated p-well, then an n-well ring with its n+ ring.

    The deep n-well's edge lies under the n-well ring, nwell.6 inside the ring's inner edge and nwell.5 inside its
    outer edge. Whatever the caller draws inside box keeps the kit's rules against the island, n-wells on well_net
    up to the box's edge included.
    """

    def __init__(self, box, well_net="VDD", body_net="VSS", kit_name="sky130"):
        kit.check_kit(kit_name)
        self.box = check_box(box)
        self.well_net = check_net(well_net, "well net")
        self.body_net = check_net(body_net, "body net")
        if well_net == body_net:
            raise IslandError(f"the well and the body are both on {well_net}, which shorts the island's p-well to its n-well")
        self.kit_name = kit_name
        self.body_inner = grow(self.box, BODY_CLEARANCE)
        self.body_outer = grow(self.body_inner, WIDTH)
        self.well_inner = grow(self.box, WELL_CLEARANCE)
        self.dnw = grow(self.well_inner, kit.DNWELL_HOLE_ENCLOSURE)
        self.outer = grow(self.dnw, kit.NWELL_DNWELL_OVERLAP)

        # Centre the n+ ring in the n-well ring, which holds it by difftap.10 on both sides
        spare = kit.snap((self.outer[2] - self.well_inner[2]) - WIDTH)
        self.tap_inner = grow(self.well_inner, kit.snap(spare / 2))
        if spare / 2 < kit.NWELL_TAP_ENCLOSURE - kit.GRID / 2:
            raise IslandError(f"the n-well ring leaves {spare / 2:.3f} um beside its n+ ring, and difftap.10 asks for "
                              f"{kit.NWELL_TAP_ENCLOSURE} um")

    def draw(self, cell):
        """Draw the island into cell; return the met1 box of one side of each ring by net, and every side."""
        body = draw_ring(cell, self.body_inner, WIDTH, "psdm")
        well = draw_ring(cell, self.tap_inner, WIDTH, "nsdm")

        # Draw the n-well ring as four sides that overlap at the corners, over the deep n-well
        left, bottom, right, top = self.outer
        inner_left, inner_bottom, inner_right, inner_top = self.well_inner
        for side in ((left, bottom, right, inner_bottom), (inner_right, bottom, right, top),
                     (left, inner_top, right, top), (left, bottom, inner_left, top)):
            geometry.box(cell, "nwell", *side)
        geometry.box(cell, "dnwell", *self.dnw)
        return {self.well_net: well[0], self.body_net: body[0], "well_sides": well, "body_sides": body}
