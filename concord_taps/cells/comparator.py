"""Comparator with hysteresis"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from .. import geometry, kit, magic, views
from ..primitives.cc_pair import CommonCentroidPair
from ..primitives.fingers import TAP_WIDTH
from ..primitives.mirror import Mirror
from ..views import DesignError

NAME = "comparator"
PORTS = ["INP", "INN", "VBN", "VDD", "VSS", "OUT", "VSUB"]
NFET = "nfet_01v8"
PFET = "pfet_01v8"

# Each group of the sizes file: its kind, the device it must use, and its keys
GROUPS = {
    "input_pair": ("pair", NFET),
    "tail": ("outputs", NFET),
    "load_diode": ("pair", PFET),
    "load_cross": ("pair", PFET),
    "second_pair": ("pair", PFET),
    "second_mirror": ("mirror", NFET),
    "inverter": ("inverter", None),
}
KEYS = {
    "pair": {"device": str, "width": float, "length": float, "fingers": int, "pattern": str},
    "outputs": {"device": str, "width": float, "length": float, "units": int},
    "mirror": {"device": str, "width": float, "length": float, "ratio": int},
    "inverter": {"nfet_width": float, "nfet_length": float, "pfet_width": float, "pfet_length": float},
}


def read_sizes(path):
    """The sizes of the comparator from its TOML file, checked."""
    table = views.read_toml(path)
    if unknown := sorted(set(table) - {"kit", *GROUPS}):
        raise DesignError(f"{path}: unknown keys {', '.join(unknown)}")
    sizes = {"kit": views.check_kit(path, table)}
    for group, (kind, device) in GROUPS.items():
        found = table.get(group)
        if not isinstance(found, dict):
            raise DesignError(f"{path}: a [{group}] table is needed")
        if unknown := sorted(set(found) - set(KEYS[kind])):
            raise DesignError(f"{path}: {group} has unknown keys {', '.join(unknown)}")
        checked = {}
        for key, kind_of in KEYS[kind].items():
            value = found.get(key)
            if kind_of is str:
                if not isinstance(value, str):
                    raise DesignError(f"{path}: {group}.{key} must be a string, not {value!r}")
                checked[key] = value
            else:
                checked[key] = views.number(path, f"{group}.{key}", value, whole=kind_of is int)
        if device and checked["device"] != device:
            raise DesignError(f"{path}: {group}.device must be {device!r} in this comparator, not {checked['device']!r}")
        sizes[group] = checked

    # Hold the loads to one length, so that alpha is their ratio of widths
    if sizes["load_cross"]["length"] != sizes["load_diode"]["length"]:
        raise DesignError(f"{path}: load_cross.length must equal load_diode.length, so that alpha is a ratio of widths")
    build(sizes, path)
    return sizes


def alpha(sizes):
    """W_cross / W_diode of the load, each over all its fingers."""
    cross, diode = sizes["load_cross"], sizes["load_diode"]
    return cross["width"] * cross["fingers"] / (diode["width"] * diode["fingers"])


def build(sizes, path="the sizes"):
    """The primitives of the comparator, each made from its group of the sizes."""
    made = {}
    try:
        for group, (kind, _) in GROUPS.items():
            found = sizes[group]
            if kind == "pair":
                made[group] = CommonCentroidPair(found["device"], float(found["width"]), float(found["length"]),
                                                 found["fingers"], found["pattern"], sizes["kit"])
            elif kind == "outputs":
                made[group] = Mirror(found["device"], float(found["width"]), float(found["length"]),
                                     [found["units"]], reference=False, kit_name=sizes["kit"])
            elif kind == "mirror":
                made[group] = Mirror(found["device"], float(found["width"]), float(found["length"]),
                                     [found["ratio"]], reference=True, kit_name=sizes["kit"])
    except (ValueError, kit.KitError) as error:
        raise DesignError(f"{path}: {group}: {error}") from None
    for key in ("nfet", "pfet"):
        width, length = sizes["inverter"][f"{key}_width"], sizes["inverter"][f"{key}_length"]
        if width < kit.MOS_WIDTH_MIN or length < kit.MOS_LENGTH_MIN:
            raise DesignError(f"{path}: inverter.{key} of {width} um by {length} um is below the kit's minimum "
                              f"of {kit.MOS_WIDTH_MIN} um by {kit.MOS_LENGTH_MIN} um")
    return made


# Nets of each primitive's ports
NETS = {
    "input_pair": {"DA": "D1", "GA": "INP", "DB": "D2", "GB": "INN", "S": "TAIL", "BODY": "VSUB"},
    "tail": {"G": "VBN", "D1": "TAIL", "S": "VSS", "BODY": "VSUB"},
    "load_diode": {"DA": "D1", "GA": "D1", "DB": "D2", "GB": "D2", "S": "VDD", "BODY": "VDD"},
    "load_cross": {"DA": "D1", "GA": "D2", "DB": "D2", "GB": "D1", "S": "VDD", "BODY": "VDD"},
    "second_pair": {"DA": "X", "GA": "D1", "DB": "Y", "GB": "D2", "S": "VDD", "BODY": "VDD"},
    "second_mirror": {"REF": "Y", "D1": "X", "S": "VSS", "BODY": "VSUB"},
}
PREFIXES = {"input_pair": "IN", "tail": "TL", "load_diode": "LD", "load_cross": "LX", "second_pair": "SP", "second_mirror": "SM"}

# Inverters: name, input, output
INVERTERS = (("I1", "X", "OB"), ("I2", "OB", "OUT"))


def inverter_cards(sizes):
    found = sizes["inverter"]
    cards = []
    for name, source, drain in INVERTERS:
        cards.append(f"X{name}N {drain} {source} VSS VSUB sky130_fd_pr__{NFET} w={found['nfet_width']:.3f} l={found['nfet_length']:.3f}")
        cards.append(f"X{name}P {drain} {source} VDD VDD sky130_fd_pr__{PFET} w={found['pfet_width']:.3f} l={found['pfet_length']:.3f}")
    return cards


def spice(sizes):
    """The schematic netlist of the comparator, from the sizes alone."""
    made = build(sizes)
    lines = [
        f"* {NAME}: continuous-time comparator with hysteresis from a cross-coupled load",
        "* Generated by concord_taps.cells.comparator from design/comparator.toml. Do not edit.",
        f".subckt {NAME} {' '.join(PORTS)}",
    ]
    for group, nets in NETS.items():
        lines.append(f"* {group.replace('_', ' ')}")
        lines.extend(made[group].spice(PREFIXES[group], nets))
    lines.append("* inverters")
    lines.extend(inverter_cards(sizes))
    lines.append(f".ends {NAME}")
    return "\n".join(lines) + "\n"


# Floorplan and routing, in um
WELL_GAP = 0.6          # between an nfet cell and a pfet cell
SAME_GAP = 0.4          # between two cells of one kind, so that their tap implants keep nsd.2 and psd.2
CHANNEL_MARGIN = 0.3    # from a row to the metal 2 wires of the channel below it
CHANNEL_PITCH = 0.6
WIRE = 0.32
RISER = 0.34            # metal 3 wires, all vertical
RISER_PITCH = 0.7
RISER_STEP = 0.05
RISERS_BESIDE = 3       # VDD, VSS and VSUB pass the inverters, beside I1's input
TRACK_CLEARANCE = 0.3   # from a tap ring's inner edge to where a track may be lengthened
STUB = 0.4             # metal 4 port stubs, all vertical
STUB_PITCH = 0.8
STUB_LENGTH_MIN = 0.8   # keeps a stub's metal 4 above m4.4a's least area
PORT_PAD = (kit.VIA3_SIZE + 2 * kit.VIA3_MET3_ENCLOSURE, 0.7)   # metal 3 under a port's via3, sized for m3.6
LANDING = kit.VIA2_SIZE / 2 + kit.VIA2_MET2_ENCLOSURE
PAD = kit.VIA_SIZE / 2 + kit.VIA_MET1_ENCLOSURE

# Inverters, in um
STUB_REACH = 0.3        # from a finger's left strip to the via of the inverter's input
BRACKET_GAP = 0.3       # from the right strips to the bar that joins the drains
BRACKET_WIDTH = 0.23
DEVICE_GAP = 0.3        # between the nfet's and the mirrored pfet's poly, npc, li and metal 1


def _device_cell(layout, device):
    if layout.has_cell(device.name):
        return layout.cell(device.name)
    copied = db.Layout()
    copied.read(str(device.gds))
    cell = layout.create_cell(device.name)
    cell.copy_tree(copied.cell(device.name))
    return cell


def _extent(cell, names):
    """The box around the shapes of these layers in a cell, in um."""
    found = db.DBox()
    for name in names:
        index = cell.layout().find_layer(*kit.LAYERS[name])
        if index is not None:
            found += cell.dbbox_per_layer(index)
    return found


def _mirrored(box, shift):
    return db.DBox(box.left, shift - box.top, box.right, shift - box.bottom)


class Inverters:
    """Inverters I1 (X to OB) and I2 (OB to OUT), each an nfet with a pfet mirrored above it, gates joined in metal 1.

    The nfets' sources sit on a VSS rail above a p+ tap, the pfets' sources on an n+ tap in one n-well. I1's input
    is a via at the left of its gate stub, and I2's stub runs left to I1's drain bar.
    """

    def __init__(self, layout, drawn, sizes):
        found = sizes["inverter"]
        wanted = {key: magic.cell_name(f"sky130_fd_pr__{key}_01v8",
                                       {"w": float(found[f"{key}_width"]), "l": float(found[f"{key}_length"])})
                  for key in ("nfet", "pfet")}
        self.devices = {key: drawn[name] for key, name in wanted.items()}
        self.cells = {key: _device_cell(layout, device) for key, device in self.devices.items()}
        nfet, pfet = self.devices["nfet"], self.devices["pfet"]
        self.nfet_strips = [db.DBox(*box) for box in nfet.terminals]
        pfet_strips = [db.DBox(*box) for box in pfet.terminals]
        near = ("poly", "npc", "li", "licon", "met1", "diff")

        # Raise the mirrored pfet until its poly, contacts and well clear the nfet
        upper = _extent(self.cells["nfet"], near)
        lower = _extent(self.cells["pfet"], near)
        well = _extent(self.cells["pfet"], ["nwell"])
        strips_top = max(box.top for box in self.nfet_strips[:2])
        shift = max(upper.top + DEVICE_GAP + lower.top,
                    db.DBox(*nfet.diffusion).top + kit.DIFF_NWELL_SPACE + well.top,
                    strips_top + 2 * kit.MET1_SPACE + WIRE + max(box.top for box in pfet_strips[:2]))
        self.shift = kit.snap(shift)
        self.pfet_strips = [_mirrored(box, self.shift) for box in pfet_strips]
        self.stub_y = kit.snap((strips_top + min(box.bottom for box in self.pfet_strips[:2])) / 2)

        # Join the drains beyond the right strips, and step the second inverter past the bar
        right = max(self.nfet_strips[1].right, self.pfet_strips[1].right)
        self.bracket = (kit.snap(right + BRACKET_GAP), kit.snap(right + BRACKET_GAP + BRACKET_WIDTH))
        left = min(self.nfet_strips[0].left, self.pfet_strips[0].left)
        implants = max(_extent(self.cells["nfet"], ["nsdm"]).width(), _extent(self.cells["pfet"], ["psdm"]).width())
        self.pitch = kit.snap(max(self.bracket[1] + kit.MET1_SPACE + 0.1 - left, implants + kit.IMPLANT_SPACE))
        self.via_x = kit.snap(left - STUB_REACH)

        # Place the rail and the taps
        rail_top = kit.snap(min(box.bottom for box in self.nfet_strips[:2]) - kit.MET1_SPACE - 0.01)
        self.rail = (rail_top - WIRE, rail_top)
        low = _extent(self.cells["nfet"], ["diff", "poly"]).bottom
        implant = _extent(self.cells["nfet"], ["nsdm"]).bottom
        top = kit.snap(min(self.rail[0] - kit.MET1_SPACE, low - kit.DIFF_SPACE, implant - kit.PSDM_TAP_ENCLOSURE))
        self.ptap = (kit.snap(top - TAP_WIDTH), top)
        high = _mirrored(_extent(self.cells["pfet"], ["diff", "poly"]), self.shift).top
        implant = _mirrored(_extent(self.cells["pfet"], ["psdm"]), self.shift).top
        bottom = kit.snap(max(max(box.top for box in self.pfet_strips[:2]) + kit.MET1_SPACE, high + kit.DIFF_SPACE,
                              implant + kit.NSDM_TAP_ENCLOSURE))
        self.ntap = (bottom, kit.snap(bottom + TAP_WIDTH))
        self.well_bottom = kit.snap(self.shift - well.top)
        self.bottom = kit.snap(self.ptap[0] - kit.PSDM_TAP_ENCLOSURE)
        self.top = kit.snap(self.ntap[1] + kit.NWELL_TAP_ENCLOSURE)
        self.core = (kit.snap(self.via_x - PAD - kit.NWELL_TAP_ENCLOSURE), kit.snap(self.pitch + self.bracket[1]))

    def draw(self, top, x, y, left, right):
        """Draw both inverters into top with I1's gate at (x, y), the rail and taps from left to right; return the nodes."""
        nfet, pfet = self.devices["nfet"], self.devices["pfet"]
        gate_n, gate_p = db.DBox(*nfet.terminals[2]), _mirrored(db.DBox(*pfet.terminals[2]), self.shift)
        bar = (max(gate_n.left, gate_p.left), min(gate_n.right, gate_p.right))
        rail, ptap, ntap = ((y + low, y + high) for low, high in (self.rail, self.ptap, self.ntap))
        for column in (0, 1):
            at = kit.snap(x + column * self.pitch)
            top.insert(db.DCellInstArray(self.cells["nfet"].cell_index(), db.DTrans(at, y)))
            flipped = db.DTrans(db.DTrans.M0, db.DVector(at, kit.snap(y + self.shift)))
            top.insert(db.DCellInstArray(self.cells["pfet"].cell_index(), flipped))

            # Join the gates, and run the sources to the rail and the n+ tap
            geometry.box(top, "met1", at + bar[0], y + gate_n.bottom, at + bar[1], y + gate_p.top)
            source_n, source_p = self.nfet_strips[0], self.pfet_strips[0]
            geometry.box(top, "met1", at + source_n.left, rail[0], at + source_n.right, y + source_n.top)
            geometry.box(top, "met1", at + source_p.left, y + source_p.bottom, at + source_p.right, ntap[1])

            # Join the drains with a bar to their right
            drain_n, drain_p = self.nfet_strips[1], self.pfet_strips[1]
            geometry.box(top, "met1", at + drain_n.left, y + drain_n.bottom, at + self.bracket[1], y + drain_n.top)
            geometry.box(top, "met1", at + drain_p.left, y + drain_p.bottom, at + self.bracket[1], y + drain_p.top)
            geometry.box(top, "met1", at + self.bracket[0], y + drain_n.bottom, at + self.bracket[1], y + drain_p.top)

        # Bring I1's gate to its input via, and I2's gate to I1's drain bar
        stub = y + self.stub_y
        geometry.box(top, "met1", x + self.via_x, stub - WIRE / 2, x + bar[1], stub + WIRE / 2)
        geometry.via(top, x + self.via_x, stub)
        geometry.box(top, "met1", x + self.bracket[0], stub - WIRE / 2, x + self.pitch + bar[1], stub + WIRE / 2)

        # Draw the rail, the taps and the well
        geometry.box(top, "met1", left, rail[0], right, rail[1])
        geometry.tap_strip(top, left, ptap[0], right, ptap[1], implant="psdm")
        geometry.tap_strip(top, left, ntap[0], right, ntap[1], implant="nsdm")
        grow = kit.NWELL_TAP_ENCLOSURE
        geometry.box(top, "nwell", left - grow, y + self.well_bottom, right + grow, ntap[1] + grow)
        out = (x + self.pitch + self.bracket[0], y + self.nfet_strips[1].bottom,
               x + self.pitch + self.bracket[1], y + self.pfet_strips[1].top)
        drain = self.nfet_strips[1]
        out_strip = (x + self.pitch + drain.left, y + drain.bottom, x + self.pitch + self.bracket[1], y + drain.top)
        return {"X": (kit.snap(x + self.via_x), stub), "VSS": (left, rail[0], right, rail[1]), "VSUB": (left, ptap[0], right, ptap[1]),
                "VDD": (left, ntap[0], right, ntap[1]), "OUT": tuple(kit.snap(value) for value in out),
                "OUT_STRIP": tuple(kit.snap(value) for value in out_strip)}


class Risers:
    """Vertical metal 3 wires, each joining the landings of one net, placed so that no two come too close."""

    def __init__(self, top):
        self.top = top
        self.placed = []

    def add(self, net, landings, prefer=None):
        """Place one riser over landings of (kind, x range, y, box) and draw it; return its x."""
        low = max(landing[1][0] for landing in landings)
        high = min(landing[1][1] for landing in landings)
        if low > high:
            raise DesignError(f"the comparator's {net} has no x that reaches all its {len(landings)} landings")
        bottom = min(landing[2] for landing in landings) - RISER / 2
        upper = max(landing[2] for landing in landings) + RISER / 2
        start = kit.snap((low + high) / 2 if prefer is None else min(max(prefer, low), high))
        for step in range(int((high - low) / RISER_STEP) + 2):
            for x in (start - step * RISER_STEP, start + step * RISER_STEP):
                x = kit.snap(x)
                if low - 1e-9 <= x <= high + 1e-9 and self._free(x, bottom, upper):
                    self._draw(net, x, bottom, upper, landings)
                    return x
        raise DesignError(f"the comparator's {net} finds no room for its metal 3 riser between x = {low:.2f} and {high:.2f} um")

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
        raise DesignError(f"the comparator's {net} finds no room for its port's via stack between x = {low:.2f} and {high:.2f} um")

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


def _track(box, ring):
    """Landing on a primitive's metal 2 track, which may be lengthened up to the inside of the primitive's tap ring."""
    inner = (ring.left + TAP_WIDTH + TRACK_CLEARANCE, ring.right - TAP_WIDTH - TRACK_CLEARANCE)
    reach = (kit.snap(min(box[0], inner[0]) + LANDING), kit.snap(max(box[2], inner[1]) - LANDING))
    return ("track", reach, kit.snap((box[1] + box[3]) / 2), box)


def _strip(left, bottom, right, top):
    """Landing of a via stack on a horizontal metal 1 strip: a tap ring's side, a tap or a rail."""
    reach = (kit.snap(left + kit.VIA2_SIZE / 2 + kit.VIA2_MET2_ENCLOSURE + 0.05), kit.snap(right - LANDING - 0.05))
    return ("strip", reach, kit.snap((bottom + top) / 2), (left, bottom, right, top))


def _wire(x1, x2, y):
    """Landing on a channel wire, drawn by the caller."""
    return ("wire", (kit.snap(x1), kit.snap(x2)), y, None)


def _moved(trans, box):
    moved = db.DBox(*box).transformed(trans)
    return (moved.left, moved.bottom, moved.right, moved.top)


def layout(sizes, run_folder):
    """The layout of the comparator: Magic draws the devices, klayout.db places and wires them."""
    made = build(sizes)
    inverter = sizes["inverter"]
    wanted = [device for primitive in made.values() for device in primitive.devices()]
    for _ in INVERTERS:
        wanted.append((f"sky130_fd_pr__{NFET}", {"w": float(inverter["nfet_width"]), "l": float(inverter["nfet_length"])}))
        wanted.append((f"sky130_fd_pr__{PFET}", {"w": float(inverter["pfet_width"]), "l": float(inverter["pfet_length"])}))
    drawn = magic.generate(wanted, Path(run_folder) / "magic", sizes["kit"])
    target = db.Layout()
    target.dbu = 0.001
    top = target.create_cell(NAME)

    # Draw each primitive and the inverters
    cells, nodes = {}, {}
    for group, primitive in made.items():
        cells[group], nodes[group] = primitive.draw(target, drawn)
    inverters = Inverters(target, drawn, sizes)
    boxes = {group: cell.dbbox() for group, cell in cells.items()}
    width = {group: box.width() for group, box in boxes.items()}

    # Plan the rows: the loads at the top, the second pair beside its mirror, the input pair beside the inverters, the tail below
    inverter_width = inverters.core[1] - inverters.core[0] + 2 * kit.NWELL_TAP_ENCLOSURE + RISERS_BESIDE * RISER_PITCH
    span = kit.snap(max(width["second_pair"] + WELL_GAP + width["second_mirror"], width["load_cross"], width["load_diode"],
                        width["tail"], width["input_pair"] + WELL_GAP + inverter_width))
    places = {}

    def place(group, left, bottom):
        box = boxes[group]
        places[group] = db.DTrans(kit.snap(left - box.left), kit.snap(bottom - box.bottom))

    # Centre the left cell of a shared row as far as its neighbour on the right allows
    def centred(group, beside):
        return max(0.0, min((span - width[group]) / 2, span - width[group] - WELL_GAP - beside))

    place("tail", (span - width["tail"]) / 2, 0.0)
    ground_vsub = kit.snap(boxes["tail"].height() + CHANNEL_MARGIN + WIRE / 2)
    ground_vss = kit.snap(ground_vsub + CHANNEL_PITCH)
    row_d = kit.snap(ground_vss + WIRE / 2 + CHANNEL_MARGIN)
    place("input_pair", centred("input_pair", inverter_width), row_d)
    row_d_top = row_d + max(boxes["input_pair"].height(), inverters.top - inverters.bottom)
    channel_vdd = kit.snap(row_d_top + CHANNEL_MARGIN + WIRE / 2)
    channel_y = kit.snap(channel_vdd + CHANNEL_PITCH)
    channel_x = kit.snap(channel_y + CHANNEL_PITCH)
    row_c = kit.snap(channel_x + WIRE / 2 + CHANNEL_MARGIN)
    place("second_pair", centred("second_pair", width["second_mirror"]), row_c)
    place("second_mirror", span - width["second_mirror"], row_c)
    row_b = kit.snap(row_c + max(boxes["second_pair"].height(), boxes["second_mirror"].height()) + WELL_GAP)
    place("load_diode", (span - width["load_diode"]) / 2, row_b)
    place("load_cross", (span - width["load_cross"]) / 2, row_b + boxes["load_diode"].height() + SAME_GAP)
    for group, cell in cells.items():
        top.insert(db.DCellInstArray(cell.cell_index(), places[group]))
    placed = {group: boxes[group].transformed(places[group]) for group in cells}
    ports = {group: {port: _moved(places[group], box) for port, (_, box) in found.items()} for group, found in nodes.items()}
    rings = {group: _extent(cells[group], ["tap"]).transformed(places[group]) for group in cells}

    # Merge the n-wells of the pfet primitives above one another
    for upper, lower in (("load_cross", "load_diode"), ("load_diode", "second_pair")):
        high, low = placed[upper], placed[lower]
        if high.bottom - low.top < kit.NWELL_SPACE:
            geometry.box(top, "nwell", max(high.left, low.left), low.top, min(high.right, low.right), high.bottom)

    # Draw the inverters at the top of the slot beside the input pair, I1's input under the mirror's X track
    slot = (kit.snap(placed["input_pair"].right + WELL_GAP + kit.NWELL_TAP_ENCLOSURE), kit.snap(span - kit.NWELL_TAP_ENCLOSURE))
    aim = (ports["second_mirror"]["D1"][0] + ports["second_mirror"]["D1"][2]) / 2 - inverters.via_x
    x = kit.snap(min(max(aim, slot[0] - inverters.core[0]), slot[1] - inverters.core[1]))
    y = kit.snap(row_d_top - inverters.top)
    inverter_nodes = inverters.draw(top, x, y, *slot)

    def track(group, port):
        return _track(ports[group][port], rings[group])

    def ring(group, side):
        box = rings[group]
        if side == "top":
            return _strip(box.left, box.top - TAP_WIDTH, box.right, box.top)
        return _strip(box.left, box.bottom, box.right, box.bottom + TAP_WIDTH)

    # Draw the channel wires of X, Y and VDD below the second stage
    risers = Risers(top)
    edges = (0.0, span)
    x_via, y_stub = inverter_nodes["X"]
    x_right = risers.add("X", [track("second_mirror", "D1"), _wire(*edges, channel_x), ("point", (x_via, x_via), y_stub, None)])
    y_right = risers.add("Y", [track("second_mirror", "REF"), _wire(*edges, channel_y)])
    x_left = risers.add("X", [track("second_pair", "DA"), _wire(*edges, channel_x)])
    y_left = risers.add("Y", [track("second_pair", "DB"), _wire(*edges, channel_y)])
    vdd_left = risers.add("VDD", [track("load_cross", "S"), ring("load_cross", "bottom"), track("load_diode", "S"),
                                  ring("load_diode", "bottom"), ring("second_pair", "top"), track("second_pair", "S"),
                                  _wire(*edges, channel_vdd)])
    vdd_right = risers.add("VDD", [_wire(*edges, channel_vdd), _strip(*inverter_nodes["VDD"])], prefer=span)
    for (low, high), level in (((x_left, x_right), channel_x), ((y_left, y_right), channel_y), ((vdd_left, vdd_right), channel_vdd)):
        geometry.box(top, "met2", min(low, high) - LANDING, level - WIRE / 2, max(low, high) + LANDING, level + WIRE / 2)

    # Run the first stage's drains down the left, through the loads and the second pair to the input pair
    risers.add("D1", [track("load_cross", "DA"), track("load_cross", "GB"), track("load_diode", "DA"), track("load_diode", "GA"),
                      track("second_pair", "GA"), track("input_pair", "DA")])
    risers.add("D2", [track("load_cross", "DB"), track("load_cross", "GA"), track("load_diode", "DB"), track("load_diode", "GB"),
                      track("second_pair", "GB"), track("input_pair", "DB")])
    risers.add("TAIL", [track("input_pair", "S"), track("tail", "D1")])

    # Tie the grounds and the bodies through the channel wires of VSS and VSUB above the tail
    vss_right = risers.add("VSS", [track("second_mirror", "S"), _strip(*inverter_nodes["VSS"]), _wire(*edges, ground_vss)],
                           prefer=span)
    vss_left = risers.add("VSS", [track("tail", "S"), _wire(*edges, ground_vss)])
    vsub_right = risers.add("VSUB", [ring("second_mirror", "bottom"), _strip(*inverter_nodes["VSUB"]), _wire(*edges, ground_vsub)],
                            prefer=span)
    vsub_left = risers.add("VSUB", [ring("input_pair", "bottom"), _wire(*edges, ground_vsub), ring("tail", "top")])
    for (low, high), level in (((vss_left, vss_right), ground_vss), ((vsub_left, vsub_right), ground_vsub)):
        geometry.box(top, "met2", min(low, high) - LANDING, level - WIRE / 2, max(low, high) + LANDING, level + WIRE / 2)

    # Bring every port to a metal 4 stub on the cell's top or bottom edge, INP and VDD up and the rest down
    outline = top.dbbox()
    stubs = []
    landings = {"INP": ("up", track("input_pair", "GA")), "VDD": ("up", ring("load_cross", "top")),
                "INN": ("down", track("input_pair", "GB")), "VBN": ("down", track("tail", "G")),
                "VSS": ("down", track("tail", "S")), "VSUB": ("down", ring("tail", "bottom")),
                "OUT": ("down", _strip(*inverter_nodes["OUT_STRIP"]))}
    for text, (side, landing) in landings.items():
        end = outline.top if side == "up" else outline.bottom
        stub = risers.port(text, landing, end, stubs, (outline.bottom, outline.top))

        # Label the port on the stub's last micrometre at the edge
        edge = (stub[1], stub[1] + 1.0) if side == "down" else (stub[3] - 1.0, stub[3])
        geometry.label(top, "met4", text, stub[0], edge[0], stub[2], edge[1])
    return target


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m concord_taps.cells.comparator", description="Build the layout or the netlist of the comparator.")
    parser.add_argument("--sizes", default="design/comparator.toml")
    parser.add_argument("--gds", help="write the layout here")
    parser.add_argument("--spice", help="write the schematic netlist here")
    parser.add_argument("--run", default="build/run/comparator", help="run folder of this worker")
    args = parser.parse_args(argv)
    if not args.gds and not args.spice:
        parser.error("give --gds, --spice or both")
    try:
        sizes = read_sizes(args.sizes)

        # Make both views before writing either
        text = spice(sizes) if args.spice else None
        drawn = None
        if args.gds:
            print(f"comparator: drawing devices with Magic in {args.run}")
            drawn = layout(sizes, args.run)
        views.write_views("comparator", args.spice, text, args.gds, drawn)
    except (DesignError, magic.MagicError, kit.KitError) as error:
        print(f"comparator: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
