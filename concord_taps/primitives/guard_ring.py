"""Closed tap ring"""

import math
import numbers

from .. import geometry, kit
from .fingers import PrimitiveError

# Least width of a contacted tap, from licon.1 and licon.7 in the tap and ct.1 and m1.5 in metal 1
WIDTH_MIN = kit.snap(max(kit.LICON_SIZE + 2 * kit.TAP_LICON_ENCLOSURE, kit.MCON_SIZE + 2 * kit.MET1_MCON_ENCLOSURE))
WIDTH = WIDTH_MIN

# Keep the pitches of tap_strip, which leave room for a cut's centre rounded by half a grid step
LICON_PITCH = kit.LICON_SIZE + kit.LICON_SPACE + 0.03
MCON_PITCH = kit.MCON_SIZE + kit.MCON_SPACE + 0.01

IMPLANTS = {"psdm": kit.PSDM_TAP_ENCLOSURE, "nsdm": kit.NSDM_TAP_ENCLOSURE}


class GuardRingError(PrimitiveError):
    pass


def check_box(box, what="box"):
    """Stop on anything but (left, bottom, right, top) in um with a positive width and height."""
    try:
        values = tuple(box)
    except TypeError:
        raise GuardRingError(f"{what} {box!r} is not (left, bottom, right, top) in um") from None
    if len(values) != 4 or not all(is_number(value) for value in values):
        raise GuardRingError(f"{what} {box!r} is not (left, bottom, right, top) in um")
    left, bottom, right, top = (float(value) for value in values)
    if right <= left or top <= bottom:
        raise GuardRingError(f"{what} {box!r} has a width of {right - left:g} um and a height of {top - bottom:g} um, "
                             "and both must be positive")
    return left, bottom, right, top


def check_net(net, what="net"):
    if not isinstance(net, str) or not net or any(character.isspace() for character in net):
        raise GuardRingError(f"{what} {net!r} is not a net name: it must be a word without spaces")
    return net


def is_number(value):
    return not isinstance(value, bool) and isinstance(value, numbers.Real) and math.isfinite(value)


def grow(box, distance):
    """The box grown by distance on every side, rounded outward to the grid."""
    left, bottom, right, top = box
    return (_down(left - distance), _down(bottom - distance), _up(right + distance), _up(top + distance))


def _down(value):
    return kit.snap(math.floor(value / kit.GRID + 1e-6) * kit.GRID)


def _up(value):
    return kit.snap(math.ceil(value / kit.GRID - 1e-6) * kit.GRID)


def ring_sides(outer, width):
    """The four sides of a ring inside outer, bottom, right, top and left, each reaching into the corners."""
    left, bottom, right, top = outer
    return [(left, bottom, right, bottom + width), (right - width, bottom, right, top),
            (left, top - width, right, top), (left, bottom, left + width, top)]


def draw_ring(cell, inner, width, implant):
    """Draw a closed contacted tap ring around inner; return its four met1 sides."""
    outer = grow(inner, width)
    sides = [tuple(kit.snap(value) for value in side) for side in ring_sides(outer, width)]
    enclosure = IMPLANTS[implant]

    # Draw tap, li and metal 1 over every side, overlapping at the corners
    for side in sides:
        for name in ("tap", "li", "met1"):
            geometry.box(cell, name, *side)
        geometry.box(cell, implant, *grow(side, enclosure))

    # Place cuts over the full width along the bottom and top, and between them along the sides
    left, bottom, right, top = outer
    reach = kit.TAP_LICON_ENCLOSURE
    for name, size, pitch in (("licon", kit.LICON_SIZE, LICON_PITCH), ("mcon", kit.MCON_SIZE, MCON_PITCH)):
        half = size / 2
        for index, side in enumerate(sides):
            upright = index in (1, 3)
            across = (side[0], side[2]) if upright else (side[1], side[3])
            along = (bottom + width, top - width) if upright else (left, right)
            for a in centres(across[0] + reach, across[1] - reach, size, pitch):
                for b in centres(along[0] + reach, along[1] - reach, size, pitch):
                    x, y = (a, b) if upright else (b, a)
                    geometry.box(cell, name, x - half, y - half, x + half, y + half)
    return sides


def centres(start, stop, size, pitch):
    """Centres of cuts of this size at this pitch, spread evenly between start and stop."""
    count = int((stop - start - size) // pitch + 1e-9) + 1
    if count < 1:
        return []
    used = (count - 1) * pitch + size
    first = start + (stop - start - used) / 2 + size / 2
    return [kit.snap(first + index * pitch) for index in range(count)]


class GuardRing:
    """A closed ring of contacted p+ tap around box, its inner edge clearance um outside the box on every side."""

    def __init__(self, box, clearance, net, width=WIDTH, kit_name="sky130"):
        kit.check_kit(kit_name)
        self.box = check_box(box)
        if not is_number(clearance) or clearance < 0:
            raise GuardRingError(f"clearance {clearance!r} is not a distance of 0 um or more")
        if not is_number(width) or width < WIDTH_MIN - kit.GRID / 2:
            raise GuardRingError(f"a guard ring {width!r} um wide can't hold its contacts: licon.1 and licon.7 "
                                 f"ask for {WIDTH_MIN:.2f} um of tap, ct.1 and m1.5 for "
                                 f"{kit.MCON_SIZE + 2 * kit.MET1_MCON_ENCLOSURE:.2f} um of metal 1")
        self.net = check_net(net)
        self.kit_name = kit_name
        self.clearance = float(clearance)
        self.width = kit.snap(width)
        self.inner = grow(self.box, self.clearance)
        self.outer = grow(self.inner, self.width)

        # Keep the hole wide enough for the implant's own hole
        hole = min(self.inner[2] - self.inner[0], self.inner[3] - self.inner[1])
        least = kit.snap(kit.IMPLANT_SPACE + 2 * kit.PSDM_TAP_ENCLOSURE)
        if hole < least - kit.GRID / 2:
            raise GuardRingError(f"the ring's hole is {hole:.3f} um across, and psd.2 and psd.5b ask for "
                                 f"{least:.3f} um: grow the box or the clearance")

    def draw(self, cell):
        """Draw the ring into cell; return {net: met1 box of the bottom side, "sides": the four met1 sides}."""
        sides = draw_ring(cell, self.inner, self.width, "psdm")
        return {self.net: sides[0], "sides": sides}
