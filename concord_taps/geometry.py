"""Shapes drawn with klayout.db"""

import klayout.db as db

from . import kit


def layer(layout, name):
    number, datatype = kit.LAYERS[name]
    return layout.layer(number, datatype)


def box(cell, name, left, bottom, right, top):
    """Draw one rectangle, corners in um, snapped to the grid."""
    left, right = sorted((kit.snap(left), kit.snap(right)))
    bottom, top = sorted((kit.snap(bottom), kit.snap(top)))
    return cell.shapes(layer(cell.layout(), name)).insert(db.DBox(left, bottom, right, top))


def wire(cell, name, start, end, width):
    """A straight horizontal or vertical wire between two points, its ends squared off half a width past them."""
    (x1, y1), (x2, y2) = start, end
    half = width / 2
    if x1 != x2 and y1 != y2:
        raise ValueError(f"a wire runs along x or y, not from {start} to {end}")
    return box(cell, name, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def label(cell, metal, text, left, bottom, right, top):
    """Label a port on metal: the text on the label layer and the box on the pin layer."""
    box(cell, f"{metal}.pin", left, bottom, right, top)
    where = db.DTrans(kit.snap((left + right) / 2), kit.snap((bottom + top) / 2))
    cell.shapes(layer(cell.layout(), f"{metal}.label")).insert(db.DText(text, where))


def via(cell, x, y):
    """A via from metal 1 to metal 2 at (x, y) with its pads."""
    _stacked(cell, x, y, "via", kit.VIA_SIZE, (("met1", kit.VIA_MET1_ENCLOSURE), ("met2", kit.VIA_MET2_ENCLOSURE)))


def via2(cell, x, y):
    """A via from metal 2 to metal 3 at (x, y) with its pads."""
    _stacked(cell, x, y, "via2", kit.VIA2_SIZE, (("met2", kit.VIA2_MET2_ENCLOSURE), ("met3", kit.VIA2_MET3_ENCLOSURE)))


def via3(cell, x, y):
    """A via from metal 3 to metal 4 at (x, y) with its pads."""
    _stacked(cell, x, y, "via3", kit.VIA3_SIZE, (("met3", kit.VIA3_MET3_ENCLOSURE), ("met4", kit.VIA3_MET4_ENCLOSURE)))


def _stacked(cell, x, y, cut, size, pads):
    half = size / 2
    box(cell, cut, x - half, y - half, x + half, y + half)
    for metal, enclosure in pads:
        pad = half + enclosure
        box(cell, metal, x - pad, y - pad, x + pad, y + pad)


def _cuts(start, stop, size, space):
    """Centres of contact cuts of this size spread evenly between start and stop."""
    count = int((stop - start - size) // (size + space)) + 1
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    first = start + (stop - start - used) / 2 + size / 2
    return [kit.snap(first + index * (size + space)) for index in range(count)]


def tap_strip(cell, left, bottom, right, top, implant="psdm"):
    """A tap along x or y with contacts up to metal 1: p+ (psdm) for the substrate, n+ (nsdm) for an n-well."""
    vertical = (top - bottom) > (right - left)
    width = min(right - left, top - bottom)
    needed = max(kit.LICON_SIZE + 2 * kit.TAP_LICON_ENCLOSURE, kit.MCON_SIZE + 2 * kit.MET1_MCON_ENCLOSURE)
    if width < needed - kit.GRID / 2:
        raise ValueError(f"a tap strip needs {needed:.3f} um of width, not {width:.3f}")
    grow = {"psdm": kit.PSDM_TAP_ENCLOSURE, "nsdm": kit.NSDM_TAP_ENCLOSURE}.get(implant)
    if grow is None:
        raise ValueError(f"a tap strip is implanted with psdm or nsdm, not {implant!r}")
    box(cell, "tap", left, bottom, right, top)
    box(cell, implant, left - grow, bottom - grow, right + grow, top + grow)
    box(cell, "li", left, bottom, right, top)
    box(cell, "met1", left, bottom, right, top)

    # Place licon and mcon cuts along the strip
    middle = ((left + right) / 2, (bottom + top) / 2)
    along = (bottom + kit.TAP_LICON_ENCLOSURE, top - kit.TAP_LICON_ENCLOSURE) if vertical else \
        (left + kit.TAP_LICON_ENCLOSURE, right - kit.TAP_LICON_ENCLOSURE)
    for name, size, space in (("licon", kit.LICON_SIZE, kit.LICON_SPACE + 0.03), ("mcon", kit.MCON_SIZE, kit.MCON_SPACE + 0.01)):
        half = size / 2
        for centre in _cuts(*along, size, space):
            x, y = (middle[0], centre) if vertical else (centre, middle[1])
            box(cell, name, x - half, y - half, x + half, y + half)
