"""Rows of one-finger transistors"""

import dataclasses
import numbers
from pathlib import Path

import klayout.db as db

from .. import geometry, kit, magic

DEVICES = {
    "nfet_01v8": "sky130_fd_pr__nfet_01v8",
    "pfet_01v8": "sky130_fd_pr__pfet_01v8",
}

CONTACT_REACH = 0.29    # diffusion beyond the gate on each side of a one-finger device, as the generator draws it
SIZE_STEP = 2 * kit.GRID
WIRE = 0.23
TRACK = kit.VIA_SIZE + 2 * kit.VIA_MET2_ENCLOSURE
TRACK_PITCH = 0.6
FIRST_TRACK = 0.6       # from the diffusion edge, or from the gate contact's outer edge, to the first track's centre
DENSE_PITCH = 0.5       # the tracks of a dense primitive, 0.18 um apart for m2.2
DENSE_FIRST = 0.5
LINK_GAP = 1.0          # diffusion gap that leaves room for a metal 1 link between two fingers
TAP_GAP = 0.5
TAP_WIDTH = 0.41
TAP_REACH = 0.3
LINK_CLEARANCE = 0.5
GATE_REACH = 0.5        # at least the generator's gate contact beyond the diffusion


# A dummy stripe keeps these layers of the generated finger: its poly, and the gate contact's head
STRIPE_LAYERS = ("poly", "npc")
HEAD_LAYERS = ("licon", "li", "mcon", "met1")


class PrimitiveError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Finger:
    """One finger: its role, its card's name, its row and its gate's centre in um."""

    role: str
    name: str
    row: int
    x: float
    y: float


def check_sizes(device, width, length, kit_name):
    """Stop on a kit, device or size that the primitives can't draw; return the generator's name."""
    kit.check_kit(kit_name)
    if device not in DEVICES:
        raise PrimitiveError(f"unknown device {device!r}: the primitives draw {', '.join(DEVICES)}")
    for what, value, least in (("width", width, kit.MOS_WIDTH_MIN), ("length", length, kit.MOS_LENGTH_MIN)):
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or value != value:
            raise PrimitiveError(f"{device} {what} {value!r} is not a number of um")
        if value < least - kit.GRID / 2:
            raise PrimitiveError(f"{device} {what} {value} um is below the kit's least {least} um")
        if abs(kit.snap(value, SIZE_STEP) - value) > 1e-9:
            raise PrimitiveError(f"{device} {what} {value} um is no multiple of {SIZE_STEP:.3f} um, "
                                 "so the finger's centre would leave the x.1b grid")
    return DEVICES[device]


def check_count(what, value, even=False):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < 1:
        raise PrimitiveError(f"{what} {value!r} is not a positive whole number")
    if even and value % 2:
        raise PrimitiveError(f"{what} {value} is odd, and each device needs an even number of fingers")
    return int(value)


def card(name, drain, gate, source, body, generator, width, length):
    return f"X{name} {drain} {gate} {source} {body} {generator} w={width:.3f} l={length:.3f}"


def check_nets(ports, nets):
    missing = [port for port in ports if port not in nets]
    extra = [port for port in nets if port not in ports]
    if missing or extra:
        raise PrimitiveError(f"nets must name the ports {', '.join(ports)}; "
                             f"missing {', '.join(missing) or 'none'}, unknown {', '.join(extra) or 'none'}")


class Rows:
    """Rows of one-finger devices, each finger on its own diffusion, with a dummy poly stripe at each end of each row.

    A stripe is the finger's poly with its gate contact and no diffusion, so it forms no transistor. It stands at
    the dummy's place in the row and is tied to the body tap beyond it in metal 1. The taps are placed from the
    diffusion that a whole dummy would have, so the outline is the same as with one.

    Each row is a list of (role, name, gate net, drain net, source net), and the first diffusion net is
    the shared source. A one-row primitive has its gate tracks above the row and its diffusion tracks
    below, every drain on the finger's left strip. Two rows share the source track between them, the
    lower row drawn mirrored with its gate tracks below it. Each row's drains have tracks of their own
    on its side of the source track, joined beyond the taps: the lower row's drains take the right strip,
    so that no drain reaches past the source track to meet the other row's.
    """

    def __init__(self, generator, width, length, rows, gate_nets, diffusion_nets, link_after=None, dense=False):
        self.generator = generator
        self.track_pitch, self.first_track = (DENSE_PITCH, DENSE_FIRST) if dense else (TRACK_PITCH, FIRST_TRACK)
        self.width = width
        self.length = length
        self.rows = rows
        self.gate_nets = gate_nets
        self.diffusion_nets = diffusion_nets
        self.link_after = link_after
        self.pitch = kit.snap(length + 2 * CONTACT_REACH + kit.DIFF_SPACE)
        self.levels = [(net, 0) for net in diffusion_nets]
        if len(rows) == 2:
            drains = diffusion_nets[1:]
            self.levels = [(net, 0) for net in drains] + [(diffusion_nets[0], 0)] + [(net, 2) for net in drains]
        self.row_pitch = kit.snap(width + 2 * self.first_track + (len(self.levels) - 1) * self.track_pitch)
        if (reach := self.tap_reach()) >= kit.LATCHUP_TAP_DISTANCE:
            raise PrimitiveError(f"fingers {width} um wide leave diffusion up to {reach:.2f} um from the nearest tap, "
                                 f"and LU.2 and LU.3 ask for less than {kit.LATCHUP_TAP_DISTANCE} um")

    def tap_reach(self):
        """The greatest distance in um from a finger's diffusion to the taps above and below it."""
        stack = self.first_track + TRACK / 2 + TAP_REACH
        above = GATE_REACH + stack + (len(self.gate_nets) - 1) * self.track_pitch
        if len(self.rows) == 2:
            return self.width + above
        below = stack + (len(self.levels) - 1) * self.track_pitch
        return min(self.width + above, self.width + below, (self.width + above + below) / 2)

    def row_y(self, row):
        if len(self.rows) == 1:
            return 0.0
        return kit.snap(self.row_pitch / 2 if row == 0 else -self.row_pitch / 2)

    def fingers(self):
        """Every finger and dummy stripe with its gate centre; the dummies are named dummy1, dummy2 ... row by row."""
        placed, dummies = [], 0
        for row, members in enumerate(self.rows):
            y, count = self.row_y(row), len(members)
            xs = [kit.snap((index - (count - 1) / 2) * self.pitch) for index in range(count)]
            extra = LINK_GAP - kit.DIFF_SPACE if self.link_after is not None else 0.0
            for index, (role, name, *_) in enumerate(members):
                placed.append(Finger(role, name, row, xs[index], y))
            for x in (xs[0] - self.pitch, xs[-1] + self.pitch + extra):
                dummies += 1
                placed.append(Finger("dummy", f"dummy{dummies}", row, kit.snap(x), y))
        return placed

    def draw(self, layout, drawn, cell_name, body_net):
        """Draw the rows into a new cell; return the cell and {net: (metal, box)} for every routed net."""
        device = self._device(drawn)
        if layout.has_cell(device.name):
            source = layout.cell(device.name)
        else:
            copied = db.Layout()
            copied.read(str(device.gds))
            source = layout.create_cell(device.name)
            source.copy_tree(copied.cell(device.name))
        stripe = self._stripe(layout, source, device)
        reused = layout.has_cell(cell_name)
        top = layout.create_cell(cell_name + "_scratch" if reused else cell_name)
        placed = [item for row, _ in enumerate(self.rows) for item in self._draw_row(top, source, stripe, device, row)]
        nodes = self._route(top, placed, body_net)
        if reused:
            layout.delete_cell(top.cell_index())
            top = layout.cell(cell_name)
        return top, nodes

    def _device(self, drawn):
        found = [device for device in drawn.values() if device.generator == self.generator
                 and dict(device.parameters) == {"w": self.width, "l": self.length}]
        if not found:
            raise PrimitiveError(f"Magic drew no {self.generator} of w={self.width} l={self.length}")
        device = found[0]
        left, _, right, _ = device.diffusion
        if abs((right - left) - (self.length + 2 * CONTACT_REACH)) > kit.GRID / 2:
            raise PrimitiveError(f"{device.name} has diffusion {right - left:.3f} um long, and placement takes "
                                 f"{self.length + 2 * CONTACT_REACH:.3f} um")
        return device

    @staticmethod
    def _stripe(layout, source, device):
        """The dummy stripe of a finger: a copy of its cell with only the poly and the gate contact's head."""
        name = device.name + "_stripe"
        if layout.has_cell(name):
            return layout.cell(name)
        stripe = layout.create_cell(name)
        channel_top = device.diffusion[3]
        for layer_name in STRIPE_LAYERS + HEAD_LAYERS:
            index = layout.find_layer(*kit.LAYERS[layer_name])
            if index is None:
                continue
            for shape in source.shapes(index).each():
                if layer_name in STRIPE_LAYERS or shape.dbox.bottom > channel_top:
                    stripe.shapes(index).insert(shape)
        return stripe

    def _draw_row(self, top, source, stripe, device, row):
        """Place the row's fingers and stripes; return each one's nominal terminals in um, and its nets (None for a dummy).

        A stripe's diffusion, strips and cell box are those of the finger that it replaces, so that the taps and the
        implant are placed as with a whole dummy.
        """
        flipped = row == 1
        side = -1 if flipped else 1
        centre_x = (device.diffusion[0] + device.diffusion[2]) / 2
        centre_y = (device.diffusion[1] + device.diffusion[3]) / 2
        members = {name: (gate, drain, source_net) for _, name, gate, drain, source_net in self.rows[row]}
        placed = []
        for finger in (finger for finger in self.fingers() if finger.row == row):
            if flipped:
                trans = db.DTrans(db.DTrans.M0, db.DVector(kit.snap(finger.x - centre_x), kit.snap(finger.y + centre_y)))
            else:
                trans = db.DTrans(kit.snap(finger.x - centre_x), kit.snap(finger.y - centre_y))
            drawn = stripe if finger.role == "dummy" else source
            top.insert(db.DCellInstArray(drawn.cell_index(), trans))
            drain, source_strip, gate = (trans * db.DBox(*box) for box in device.terminals)
            if flipped:
                drain, source_strip = source_strip, drain
            diffusion = trans * db.DBox(*device.diffusion)
            placed.append(dict(finger=finger, side=side, drain=drain, source=source_strip, gate=gate,
                              diffusion=diffusion, nets=members.get(finger.name), row=row,
                              cell=trans * db.DBox(*device.box)))
        return placed

    def _route(self, top, placed, body_net):
        gate_reach = max(max(item["gate"].top - item["diffusion"].top, 0) for item in placed if item["side"] == 1)
        vias = {}

        # Place the track levels
        levels = {}
        upper = self.row_y(0) + self.width / 2
        for index, net in enumerate(self.gate_nets):
            levels[net, 1] = kit.snap(upper + max(gate_reach, GATE_REACH) + self.first_track + index * self.track_pitch)
            if len(self.rows) == 2:
                levels[net, -1] = kit.snap(-levels[net, 1])
        for index, key in enumerate(self.levels):
            levels[key] = kit.snap(self.row_y(0) - self.width / 2 - self.first_track - index * self.track_pitch)

        def drop(x, start, net, level, width=WIRE):
            y = levels[net, level]
            geometry.box(top, "met1", x - width / 2, start, x + width / 2, y)
            geometry.via(top, x, y)
            vias.setdefault((net, level), []).append(x)

        # Bring each gate and each diffusion strip to its track
        for item in placed:
            if item["nets"] is None:
                continue
            gate_net, drain_net, source_net = item["nets"]
            gate, side = item["gate"], item["side"]
            drop(gate.center().x, gate.center().y, gate_net, side)
            drop(item["drain"].center().x, item["drain"].center().y, drain_net, 2 * item["row"], item["drain"].width())
            drop(item["source"].center().x, item["source"].center().y, source_net, 0, item["source"].width())

        # Tie each dummy stripe's gate contact to the body tap beyond it
        bodies = [item for item in placed if item["nets"] is None]
        lowest = min(item["cell"].bottom for item in placed)
        highest = max(item["cell"].top for item in placed)
        for item in bodies:
            outward = -1 if item["finger"].x < 0 else 1
            gate, diffusion = item["gate"], item["diffusion"]
            tap_x = diffusion.left - TAP_GAP - TAP_WIDTH / 2 if outward < 0 else diffusion.right + TAP_GAP + TAP_WIDTH / 2
            geometry.box(top, "met1", gate.center().x, gate.bottom, tap_x, gate.top)
        left_tap = kit.snap(min(item["diffusion"].left for item in bodies) - TAP_GAP - TAP_WIDTH)
        right_tap = kit.snap(max(item["diffusion"].right for item in bodies) + TAP_GAP + TAP_WIDTH)

        # Close the taps above and below the tracks: no diffusion may lie 15 um or more from a tap (LU.2, LU.3)
        upper = kit.snap(max(highest, max(levels.values()) + TRACK / 2) + TAP_REACH)
        lower = kit.snap(min(lowest, min(levels.values()) - TRACK / 2) - TAP_REACH)
        bottom, upper_edge = kit.snap(lower - TAP_WIDTH), kit.snap(upper + TAP_WIDTH)
        inner_left, inner_right = kit.snap(left_tap + TAP_WIDTH), kit.snap(right_tap - TAP_WIDTH)
        taps = [(left_tap, bottom, inner_left, upper_edge), (inner_right, bottom, right_tap, upper_edge),
                (inner_left, upper, inner_right, upper_edge), (inner_left, bottom, inner_right, lower)]
        pfet = "pfet" in self.generator
        for tap in taps:
            geometry.tap_strip(top, *tap, implant="nsdm" if pfet else "psdm")

        # Cover each row with one implant, and a pfet's rows and taps with one n-well
        implant = "psdm" if pfet else "nsdm"
        grow = kit.IMPLANT_DIFF_ENCLOSURE
        for row, _ in enumerate(self.rows):
            boxes = [item["diffusion"] for item in placed if item["finger"].row == row]
            geometry.box(top, implant, min(b.left for b in boxes) - grow, min(b.bottom for b in boxes) - grow,
                         max(b.right for b in boxes) + grow, max(b.top for b in boxes) + grow)
        if pfet:
            grow = kit.NWELL_TAP_ENCLOSURE
            geometry.box(top, "nwell", left_tap - grow, bottom - grow, right_tap + grow, upper_edge + grow)

        # Link the reference's gate track to its drain track between the last finger and the dummy
        if self.link_after is not None:
            gate_net, drain_net = self.link_after
            row = [item for item in placed if item["finger"].row == 0]
            last = max(item["diffusion"].right for item in row if item["nets"] is not None)
            x = kit.snap(last + LINK_GAP / 2)
            high, low = levels[gate_net, 1], levels[drain_net, 0]
            geometry.box(top, "met1", x - WIRE / 2, low, x + WIRE / 2, high)
            for net, level in ((gate_net, 1), (drain_net, 0)):
                geometry.via(top, x, levels[net, level])
                vias.setdefault((net, level), []).append(x)

        # Link each gate's and each drain's two tracks of a two-row primitive beyond the taps, the first on the left
        if len(self.rows) == 2:
            for index, net in enumerate(self.gate_nets):
                x = kit.snap(left_tap - LINK_CLEARANCE if index == 0 else right_tap + LINK_CLEARANCE)
                geometry.box(top, "met1", x - WIRE / 2, levels[net, -1], x + WIRE / 2, levels[net, 1])
                for level in (1, -1):
                    geometry.via(top, x, levels[net, level])
                    vias[net, level].append(x)
            for index, net in enumerate(self.diffusion_nets[1:]):
                x = kit.snap(left_tap - 2 * LINK_CLEARANCE if index == 0 else right_tap + 2 * LINK_CLEARANCE)
                geometry.box(top, "met1", x - WIRE / 2, levels[net, 2], x + WIRE / 2, levels[net, 0])
                for level in (0, 2):
                    geometry.via(top, x, levels[net, level])
                    vias[net, level].append(x)

        # Draw the tracks, each at least as long as the row of fingers so that the cell can reach it from either side
        nodes = {}
        half = kit.VIA_SIZE / 2 + kit.VIA_MET2_ENCLOSURE
        span = [item["finger"].x for item in placed if item["nets"] is not None]
        for (net, level), xs in vias.items():
            y = levels[net, level]

            # Bridge pads of one track that stand closer than m1.2 allows
            xs = sorted(xs)
            for left, right in zip(xs, xs[1:]):
                if 0 < right - left < 2 * half + kit.MET1_SPACE:
                    geometry.box(top, "met1", left, y - half, right, y + half)
            box = (kit.snap(min(xs + span) - half), kit.snap(y - TRACK / 2), kit.snap(max(xs + span) + half), kit.snap(y + TRACK / 2))
            geometry.box(top, "met2", *box)
            if level in (0, 1):
                nodes[net] = ("met2", box)
        nodes[body_net] = ("met1", tuple(kit.snap(value) for value in taps[0]))
        return nodes


class FingerPrimitive:
    """What a primitive of one-finger devices shares: its placement, its devices, its layout and its subcircuit.

    A subclass sets generator, width, length, name and kit_name, and gives ports(), rows(), spice() and draw().
    """

    def placement(self):
        """Every finger with its role and its gate's centre in um; dummy stripes have the role "dummy"."""
        return self.rows().fingers()

    def gate_area(self, role):
        count = sum(1 for finger in self.placement() if finger.role == role)
        return round(count * self.width * self.length, 6)

    def devices(self):
        return [(self.generator, {"w": self.width, "l": self.length})]

    def card_order(self):
        """Fingers in the order of their cards, by role and number. A dummy stripe is no transistor and has no card."""
        def key(finger):
            digits = "".join(character for character in finger.name if character.isdigit())
            return (finger.name.rstrip("0123456789"), int(digits or 0), finger.name)
        return sorted((finger for finger in self.placement() if finger.role != "dummy"), key=key)

    def layout(self, run_folder, name):
        """The primitive on its own: Magic draws the device in run_folder, and every port is labelled on metal in the top cell."""
        drawn = magic.generate(self.devices(), Path(run_folder) / "magic", self.kit_name)
        target = db.Layout()
        target.dbu = 0.001
        top = target.create_cell(name)
        cell, nodes = self.draw(target, drawn)
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans()))
        for port in self.ports():
            metal, box = nodes[port]
            geometry.label(top, metal, port, *box)
        return target

    def netlist(self, name):
        ports = self.ports()
        cards = self.spice("", {port: port for port in ports})
        return "\n".join([f".subckt {name} {' '.join(ports)}", *cards, f".ends {name}"]) + "\n"
