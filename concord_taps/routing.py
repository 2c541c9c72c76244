"""Metal 3 risers and port stubs of a cell"""

import klayout.db as db

from . import geometry, kit
from .primitives.fingers import TAP_WIDTH
from .views import DesignError

# Risers, port stubs and landings, in um
RISER = 0.34            # metal 3 wires, all vertical
RISER_PITCH = 0.7
RISER_STEP = 0.05
TRACK_CLEARANCE = 0.3   # from a tap ring's inner edge to where a track may be lengthened
STUB = 0.4              # metal 4 port stubs, all vertical
STUB_PITCH = 0.8
STUB_LENGTH_MIN = 0.8   # keeps a stub's metal 4 above m4.4a's least area
PORT_PAD = (kit.VIA3_SIZE + 2 * kit.VIA3_MET3_ENCLOSURE, 0.7)   # metal 3 under a port's via3, sized for m3.6
LANDING = kit.VIA2_SIZE / 2 + kit.VIA2_MET2_ENCLOSURE


def extent(cell, names):
    """The box around the shapes of these layers in a cell, in um."""
    found = db.DBox()
    for name in names:
        index = cell.layout().find_layer(*kit.LAYERS[name])
        if index is not None:
            found += cell.dbbox_per_layer(index)
    return found


class Risers:
    """Vertical metal 3 wires, each joining the landings of one net, placed so that no two come too close."""

    def __init__(self, top, owner):
        self.top = top
        self.owner = owner
        self.placed = []

    def add(self, net, landings, prefer=None):
        """Place one riser over landings of (kind, x range, y, box) and draw it; return its x."""
        low = max(landing[1][0] for landing in landings)
        high = min(landing[1][1] for landing in landings)
        if low > high:
            raise DesignError(f"the {self.owner}'s {net} has no x that reaches all its {len(landings)} landings")
        bottom = min(landing[2] for landing in landings) - RISER / 2
        upper = max(landing[2] for landing in landings) + RISER / 2
        start = kit.snap((low + high) / 2 if prefer is None else min(max(prefer, low), high))
        for step in range(int((high - low) / RISER_STEP) + 2):
            for x in (start - step * RISER_STEP, start + step * RISER_STEP):
                x = kit.snap(x)
                if low - 1e-9 <= x <= high + 1e-9 and self._free(x, bottom, upper):
                    self._draw(net, x, bottom, upper, landings)
                    return x
        raise DesignError(f"the {self.owner}'s {net} finds no room for its metal 3 riser between x = {low:.2f} and {high:.2f} um")

    def port(self, net, landing, end, stubs, bounds):
        """Draw a via stack from one landing up to metal 4 and a metal 4 stub from it to the cell's edge at y = end; return the stub's box.

        The metal 3 pad under the via stack stays within bounds, the cell's lowest and highest y, so that the stubs keep the cell's outline.
        """
        kind, (low, high), y, box = landing
        half = PORT_PAD[1] / 2
        start = kit.snap((low + high) / 2)
        for step in range(int((high - low) / RISER_STEP) + 2):
            for x in (start - step * RISER_STEP, start + step * RISER_STEP):
                x = kit.snap(x)
                clear = all(abs(x - other) >= STUB_PITCH for other in stubs)
                if low - 1e-9 <= x <= high + 1e-9 and clear and self._free(x, y - half, y + half):
                    self.placed.append((x, y - half, y + half))
                    if kind == "track":
                        geometry.box(self.top, "met2", min(box[0], x - LANDING), box[1], max(box[2], x + LANDING), box[3])
                    elif kind == "strip":
                        geometry.via(self.top, x, y)
                    geometry.via2(self.top, x, y)
                    geometry.box(self.top, "met3", x - PORT_PAD[0] / 2, max(y - half, bounds[0]), x + PORT_PAD[0] / 2, min(y + half, bounds[1]))
                    geometry.via3(self.top, x, y)
                    inner = y - STUB_LENGTH_MIN if end > y else y + STUB_LENGTH_MIN
                    reach = (min(end, inner, y - STUB / 2), max(end, inner, y + STUB / 2))
                    stubs.append(x)
                    stub = (kit.snap(x - STUB / 2), kit.snap(reach[0]), kit.snap(x + STUB / 2), kit.snap(reach[1]))
                    geometry.box(self.top, "met4", *stub)
                    return stub
        raise DesignError(f"the {self.owner}'s {net} finds no room for its port's via stack between x = {low:.2f} and {high:.2f} um")

    def ports(self, landings, outline):
        """Bring each port of {name: ("up" or "down", landing)} to a metal 4 stub on that edge of the outline, and label it there."""
        stubs = []
        for text, (side, landing) in landings.items():
            end = outline.top if side == "up" else outline.bottom
            stub = self.port(text, landing, end, stubs, (outline.bottom, outline.top))

            # Label the port on the stub's last micrometre at the edge
            edge = (stub[1], stub[1] + 1.0) if side == "down" else (stub[3] - 1.0, stub[3])
            geometry.label(self.top, "met4", text, stub[0], edge[0], stub[2], edge[1])

    def _free(self, x, bottom, upper):
        margin = kit.MET3_SPACE
        return all(abs(x - other) >= RISER_PITCH or upper + margin <= low or bottom - margin >= high
                   for other, low, high in self.placed)

    def _draw(self, net, x, bottom, upper, landings):
        self.placed.append((x, bottom, upper))
        geometry.box(self.top, "met3", x - RISER / 2, bottom, x + RISER / 2, upper)
        for kind, _, y, box in landings:
            if kind == "track":
                geometry.box(self.top, "met2", min(box[0], x - LANDING), box[1], max(box[2], x + LANDING), box[3])
            elif kind == "strip":
                geometry.via(self.top, x, y)
            geometry.via2(self.top, x, y)

        # Join the pads of two landings that stand closer than their metal's spacing, since they are of one net
        levels = sorted((landing[2], landing[0]) for landing in landings)
        for (low, low_kind), (high, high_kind) in zip(levels, levels[1:]):
            if 0 < high - low - 2 * LANDING < kit.MET2_SPACE:
                geometry.box(self.top, "met2", x - LANDING, low, x + LANDING, high)
                if low_kind == high_kind == "strip":
                    geometry.box(self.top, "met1", x - LANDING, low, x + LANDING, high)


def track(box, ring):
    """Landing on a primitive's metal 2 track, which may be lengthened up to the inside of the primitive's tap ring."""
    inner = (ring.left + TAP_WIDTH + TRACK_CLEARANCE, ring.right - TAP_WIDTH - TRACK_CLEARANCE)
    reach = (kit.snap(min(box[0], inner[0]) + LANDING), kit.snap(max(box[2], inner[1]) - LANDING))
    return ("track", reach, kit.snap((box[1] + box[3]) / 2), box)


def strip(left, bottom, right, top):
    """Landing of a via stack on a horizontal metal 1 strip: a tap ring's side, a tap or a rail."""
    reach = (kit.snap(left + kit.VIA2_SIZE / 2 + kit.VIA2_MET2_ENCLOSURE + 0.05), kit.snap(right - LANDING - 0.05))
    return ("strip", reach, kit.snap((bottom + top) / 2), (left, bottom, right, top))


def wire(x1, x2, y):
    """Landing on a channel wire, drawn by the caller."""
    return ("wire", (kit.snap(x1), kit.snap(x2)), y, None)


def moved(trans, box):
    moved = db.DBox(*box).transformed(trans)
    return (moved.left, moved.bottom, moved.right, moved.top)


def ring_side(ring, side):
    """Landing on the top or bottom side of a primitive's tap ring."""
    if side == "top":
        return strip(ring.left, ring.top - TAP_WIDTH, ring.right, ring.top)
    return strip(ring.left, ring.bottom, ring.right, ring.bottom + TAP_WIDTH)
