"""Ratioed res_high_po string"""

import dataclasses
import hashlib
import math
from pathlib import Path

import klayout.db as db

from .. import geometry, kit, magic
from ..model import strings

WIRE = 0.3
TRACK = 0.6
CLEARANCE = 0.5
TIE_GAP = 1.5       # from the outer dummy's marker to the substrate tie
TIE_WIDTH = 0.41
TIE_MARGIN = 0.3    # from the lowest track and the hop level to the ends of the substrate tie

# Spacing of each layer of a device to the same layer of its neighbour in the row
NEIGHBOUR_SPACES = {
    "rpm": (kit.RPM_SPACE, "rpm.2"),
    "npc": (kit.NPC_SPACE, "npc.2"),
    "psdm": (kit.IMPLANT_SPACE, "psd.2"),
    "poly": (kit.POLY_SPACE, "poly.2"),
    "li": (kit.LI_SPACE, "li.3"),
    "met1": (kit.MET1_SPACE, "m1.2"),
}


class StringError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Generator:
    """Magic's generator of one of the kit's fixed widths, with two sizes measured on the devices that it draws.

    outline is the width of the device's resistor marker, its outermost layer, and head_reach the distance from
    the body's end to the outer edge of the metal 1 terminal. draw() stops if Magic draws either otherwise.
    """

    name: str
    outline: float
    head_reach: float

    @property
    def pitch(self):
        """Least device pitch of the row, with rpm.2 between the markers and each half on the grid."""
        step = 2 * kit.GRID
        return kit.snap(math.ceil(round((self.outline + kit.RPM_SPACE) / step, 6)) * step)


# Kit's fixed widths that the string draws
GENERATORS = {
    0.69: Generator("sky130_fd_pr__res_high_po_0p69", 1.27, 2.05),
    1.41: Generator("sky130_fd_pr__res_high_po_1p41", 1.81, 2.05),
}


def generator(width):
    """The generator that draws res_high_po at this width; stop on any width but the kit's fixed ones that it draws."""
    widths = " or ".join(f"{key} um" for key in GENERATORS)
    names = " or ".join(found.name for found in GENERATORS.values())
    if isinstance(width, bool) or not isinstance(width, (int, float)):
        raise StringError(f"a res_high_po string is drawn {widths} wide, not {width!r}")
    for key, found in GENERATORS.items():
        if abs(width - key) < 1e-9:
            return found
    raise StringError(f"a res_high_po string is drawn {widths} wide ({names}), not {width} um")


@dataclasses.dataclass(frozen=True)
class Placed:
    """One device of the row: its segment (0 for a dummy), side, column, and centre x in um."""

    segment: int
    side: int
    column: int
    x: float
    length: float


class ResistorString:
    """A string of segments in one row, each segment two devices mirrored about the row's centre.

    Segment i sits in column p(i) on both sides, so a linear gradient of sheet resistance along the row
    changes every segment alike, and all devices share one centre line, so a gradient across the row does too.
    With start = "centre" the first node is at the innermost column; with "outside" at the outermost.
    """

    def __init__(self, ratios, unit_resistance, width, kit_name="sky130", start="centre", resistor=None, lengths=None):
        kit.check_kit(kit_name)
        self.generator = generator(width)
        if start not in ("centre", "outside"):
            raise StringError(f"start is 'centre' or 'outside', not {start!r}")
        if resistor is not None and abs(resistor.width - width) > 1e-9:
            raise StringError(f"the resistor law is read for {resistor.width} um, and the string is drawn {width} um wide")
        try:
            strings.check_ratios(ratios)
            self.resistor = resistor or strings.PolyResistor.from_kit(width, kit_name=kit_name)
            self.lengths = strings.drawn_lengths(list(ratios), unit_resistance, width, devices=2, resistor=self.resistor)
        except strings.ModelError as error:
            raise StringError(str(error)) from None

        # Take fitted lengths in place of the hand model's
        if lengths is not None:
            self.lengths = check_lengths(lengths, len(ratios))
        self.kit_name = kit_name
        self.ratios = tuple(ratios)
        self.unit_resistance = unit_resistance
        self.width = width
        self.pitch = self.generator.pitch
        self.start = start
        count = len(self.ratios)
        self.columns = [index + 1 for index in range(count)] if start == "centre" else [count - index for index in range(count)]
        self.name = "concord_string_" + hashlib.sha1(repr((self.generator.name, self.lengths, start)).encode()).hexdigest()[:10]

    @property
    def segments(self):
        return len(self.ratios)

    def length_at(self, column):
        return self.lengths[self.columns.index(column)]

    def placement(self):
        """Every device with its segment, side and column; dummies are segment 0 in the outermost column plus one."""
        placed = []
        for index, column in enumerate(self.columns, start=1):
            for side in (-1, 1):
                placed.append(Placed(index, side, column, side * (column - 0.5) * self.pitch, self.lengths[index - 1]))
        outer = self.segments + 1
        for side in (-1, 1):
            placed.append(Placed(0, side, outer, side * (outer - 0.5) * self.pitch, self.length_at(self.segments)))
        return placed

    def bottom(self):
        """Lowest y of the drawn row, the implant of its substrate ties, worked out without Magic; draw() holds Magic to it."""
        lowest = -(max(self.lengths) / 2 + self.generator.head_reach)
        return kit.snap(self._tie_bottom(lowest) - kit.PSDM_TAP_ENCLOSURE)

    def _tie_bottom(self, lowest):
        return lowest - CLEARANCE - self.segments * TRACK - TIE_MARGIN

    def devices(self):
        """The (generator, parameters) that Magic must draw."""
        return [(self.generator.name, {"l": length}) for length in sorted(set(self.lengths))]

    def chain(self):
        """The path through the string: for segment i, the side it enters on, then leaves on."""
        sides, side = [], -1
        for _ in self.ratios:
            sides.append((side, -side))
            side = -side
        return sides

    # Layout

    def draw(self, layout, drawn):
        """Draw the row into a new cell of layout from Magic's devices; return the cell and the node boxes in um."""
        drawn = {name: device for name, device in drawn.items() if device.generator == self.generator.name}
        by_length = {dict(device.parameters)["l"]: device for device in drawn.values()}
        if missing := [length for length in self.lengths if length not in by_length]:
            raise StringError(f"Magic drew no {self.generator.name} {missing[0]} um long")
        cells = {}
        for name, device in drawn.items():
            if layout.has_cell(name):
                cells[name] = layout.cell(name)
                continue
            source = db.Layout()
            source.read(str(device.gds))
            target = layout.create_cell(name)
            target.copy_tree(source.cell(name))
            cells[name] = target

        # Check the generator's outline, which sets the pitch, and every spacing between neighbours
        widest = max(device.box[2] - device.box[0] for device in drawn.values())
        if abs(widest - self.generator.outline) > kit.GRID / 2:
            raise StringError(f"Magic drew {self.generator.name} {widest:.3f} um wide, and the row's pitch takes {self.generator.outline} um")
        for layer, (space, rule) in NEIGHBOUR_SPACES.items():
            index = layout.find_layer(*kit.LAYERS[layer])
            boxes = [cells[name].dbbox_per_layer(index) for name in drawn] if index is not None else []
            width = max((box.width() for box in boxes if not box.empty()), default=0.0)
            if width and kit.snap(self.pitch - width) < space:
                raise StringError(f"a pitch of {self.pitch} um leaves less than {rule} asks between {layer} {width:.3f} um wide")
        if kit.snap(TRACK - WIRE) < kit.MET1_SPACE or CLEARANCE < kit.MET1_SPACE:
            raise StringError(f"tracks {TRACK} um apart with wires {WIRE} um wide, {CLEARANCE} um from the heads, leave less than m1.2 asks")
        if layout.has_cell(self.name):
            raise StringError(f"the layout already holds a cell {self.name}")
        top = layout.create_cell(self.name)
        terminals = {}
        for placed in self.placement():
            device = by_length[self.length_at(placed.column) if placed.segment else placed.length]
            top.insert(db.DCellInstArray(cells[device.name].cell_index(), db.DTrans(placed.x, 0.0)))
            low, high = device.terminals
            terminals[placed.segment, placed.side] = tuple((box[0] + placed.x, box[1], box[2] + placed.x, box[3]) for box in (low, high))
        highest = max(pair[1][3] for pair in terminals.values())
        lowest = min(pair[0][1] for pair in terminals.values())
        hop_y = highest + CLEARANCE + WIRE / 2
        nodes = {}

        def column_x(segment, side):
            return side * (self.columns[segment - 1] - 0.5) * self.pitch

        # Cross each segment under the row, innermost column on the highest track
        for segment, (enter, leave) in enumerate(self.chain(), start=1):
            column = self.columns[segment - 1]
            track = lowest - CLEARANCE - WIRE / 2 - (column - 1) * TRACK
            for side in (enter, leave):
                x, bottom = column_x(segment, side), terminals[segment, side][0]
                geometry.wire(top, "met1", (x, (bottom[1] + bottom[3]) / 2), (x, track), WIRE)
            geometry.wire(top, "met1", (column_x(segment, enter), track), (column_x(segment, leave), track), WIRE)

        # Raise every upper head to the level above the row
        for segment, sides in enumerate(self.chain(), start=1):
            for side in sides:
                x, head = column_x(segment, side), terminals[segment, side][1]
                geometry.wire(top, "met1", (x, (head[1] + head[3]) / 2), (x, hop_y), WIRE)

        # Join each segment's leaving head to the next one's entering head
        for segment, (enter, leave) in enumerate(self.chain(), start=1):
            x = column_x(segment, leave)
            if segment < self.segments:
                after = column_x(segment + 1, leave)
                geometry.wire(top, "met1", (x, hop_y), (after, hop_y), WIRE)
                nodes[f"tap{segment}"] = _span(x, after, hop_y)
            else:
                nodes["last"] = _span(x, x, hop_y)
        x = column_x(1, self.chain()[0][0])
        nodes["first"] = _span(x, x, hop_y)

        # Tie the dummies to a substrate tap beyond each end of the row
        dummy_x = (self.segments + 0.5) * self.pitch
        half = max(device.box[2] for device in drawn.values())
        tie_inner = dummy_x + half + TIE_GAP
        bottom, height = self._tie_bottom(lowest), hop_y + WIRE + TIE_MARGIN
        for side in (-1, 1):
            inner, outer = side * tie_inner, side * (tie_inner + TIE_WIDTH)
            geometry.tap_strip(top, min(inner, outer), bottom, max(inner, outer), height)
            for terminal in terminals[0, side]:
                y = (terminal[1] + terminal[3]) / 2
                geometry.wire(top, "met1", (side * dummy_x, y), (inner, y), WIRE)
            nodes[f"vsub{'_left' if side < 0 else '_right'}"] = (min(inner, outer), bottom, max(inner, outer), height)

        # Check that the row reaches as low as bottom() says, since cells place rows by it
        reach = top.dbbox().bottom
        if abs(reach - self.bottom()) > kit.GRID / 2:
            raise StringError(f"the row reaches down to {reach:.3f} um, not to the {self.bottom():.3f} um that "
                              f"a head reach of {self.generator.head_reach} um gives")
        return top, nodes

    def ports(self):
        """Port names of the string on its own: its two ends, its inner taps and the substrate."""
        return ["FIRST", "LAST", "VSUB", *(f"T{k}" for k in range(1, self.segments))]

    def layout(self, run_folder, name="resistor_string"):
        """The string on its own: Magic draws the devices in run_folder, and every node is labelled on metal 1 in the top cell."""
        drawn = magic.generate(self.devices(), Path(run_folder) / "magic", self.kit_name)
        target = db.Layout()
        target.dbu = 0.001
        top = target.create_cell(name)
        row, nodes = self.draw(target, drawn)
        top.insert(db.DCellInstArray(row.cell_index(), db.DTrans()))
        names = {"FIRST": "first", "LAST": "last", "VSUB": "vsub_left"} | {f"T{k}": f"tap{k}" for k in range(1, self.segments)}
        for text, key in names.items():
            geometry.label(top, "met1", text, *nodes[key])
        return target

    # Netlist

    def netlist(self, name="resistor_string"):
        """The schematic of the string on its own, with the ports of ports()."""
        taps = [f"T{k}" for k in range(1, self.segments)]
        cards = self.spice("R", "FIRST", "LAST", taps, "VSUB")
        return "\n".join([f".subckt {name} {' '.join(self.ports())}", *cards, f".ends {name}"]) + "\n"

    def node_names(self, first, last, taps):
        if len(taps) != self.segments - 1:
            raise StringError(f"a string of {self.segments} segments has {self.segments - 1} inner taps, not {len(taps)}")
        return [first, *taps, last]

    def spice(self, prefix, first, last, taps, substrate):
        """Device cards of the string, written from the sizes alone, never from the layout."""
        nodes = self.node_names(first, last, taps)
        lines = []
        for segment, length in enumerate(self.lengths, start=1):
            middle = f"{prefix}_s{segment}"
            for half, (a, b) in zip("ab", ((nodes[segment - 1], middle), (middle, nodes[segment]))):
                lines.append(f"X{prefix}{segment}{half} {a} {b} {substrate} {self.generator.name} l={length:.3f}")
        dummy = self.length_at(self.segments)
        for side in "lr":
            lines.append(f"X{prefix}dummy{side} {substrate} {substrate} {substrate} {self.generator.name} l={dummy:.3f}")
        return lines


def check_lengths(lengths, count):
    """Stop unless lengths are count numbers that the generator draws: within its range and on its 10 nm step."""
    if not isinstance(lengths, (list, tuple)) or len(lengths) != count:
        raise StringError(f"a string of {count} segments needs {count} lengths, not {lengths!r}")
    checked = []
    for index, length in enumerate(lengths, start=1):
        if isinstance(length, bool) or not isinstance(length, (int, float)) or not math.isfinite(length):
            raise StringError(f"the length of segment {index}, {length!r}, is not a number of um")
        if not kit.RES_LENGTH_MIN <= length <= kit.RES_LENGTH_MAX:
            raise StringError(f"segment {index} is {length} um long, outside the {kit.RES_LENGTH_MIN} um to {kit.RES_LENGTH_MAX:g} um that the generator draws")
        if abs(kit.snap(length, kit.RES_LENGTH_STEP) - length) > 1e-9:
            raise StringError(f"segment {index} is {length} um long, off the generator's {kit.RES_LENGTH_STEP * 1000:.0f} nm step")
        checked.append(kit.snap(float(length), kit.RES_LENGTH_STEP))
    return checked


def _span(x1, x2, y):
    half = WIRE / 2
    return (min(x1, x2) - half, y - half, max(x1, x2) + half, y + half)
