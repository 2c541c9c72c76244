"""Bias of the comparator bank"""

import argparse
import hashlib
import sys
from pathlib import Path

import klayout.db as db

from .. import kit, magic, routing, views
from ..model import strings
from ..primitives.fingers import FingerPrimitive, PrimitiveError, Rows, card, check_nets, check_sizes
from ..primitives.mirror import Mirror
from ..primitives.resistor_string import ResistorString, StringError
from ..routing import Risers, extent, moved, ring_side
from ..views import DesignError

NAME = "bias"
PORTS = ["VDD", "VSS", "VBN", "RTOP"]
NFET = "nfet_01v8"
PFET = "pfet_01v8"
RESISTOR_WIDTH = 0.69

# Each group of the sizes file: the device it must use, and its keys
GROUPS = {
    "core": (NFET, {"device": str, "width": float, "length": float, "diode": int, "ratio": int}),
    "resistor": (None, {"width": float, "resistance": float}),
    "mirror": (PFET, {"device": str, "width": float, "length": float, "reference": int}),
    "reference": (NFET, {"device": str, "width": float, "length": float, "units": int}),
    "startup": (PFET, {"device": str, "width": float, "length": float, "devices": int}),
}


def read_sizes(path):
    """The sizes of the bias from its TOML file, checked."""
    sizes = views.read_groups(path, views.read_toml(path), GROUPS, NAME)

    # Hold the counts to what the loop needs
    if sizes["core"]["ratio"] < 2:
        raise DesignError(f"{path}: core.ratio must be 2 or more, or the loop has no gain to settle on")
    if sizes["reference"]["units"] < 2:
        raise DesignError(f"{path}: reference.units must be 2 or more, its diode and the units beside it")
    if sizes["resistor"]["width"] != RESISTOR_WIDTH:
        raise DesignError(f"{path}: resistor.width must be {RESISTOR_WIDTH}, the width of res_high_po_0p69")
    build(sizes, path)
    return sizes


class Fingers(FingerPrimitive):
    """One row of one-finger devices of one size, each finger with gate, drain and source nets of its own.

    members is a list of (role, gate, drain, source). A gate net has a metal 2 track above the row, named
    NET.gate, and each diffusion net a track below it. link joins one gate's track to its drain's track.
    The tap ring is the port BODY.
    """

    def __init__(self, device, width, length, members, link=None, kit_name="sky130"):
        self.generator = check_sizes(device, width, length, kit_name)
        if not members:
            raise PrimitiveError("a row of fingers needs at least one member")
        self.device = device
        self.width = kit.snap(width)
        self.length = kit.snap(length)
        self.members = tuple(tuple(member) for member in members)
        self.link = link
        self.kit_name = kit_name
        self.name = "concord_fingers_" + hashlib.sha1(
            repr((device, self.width, self.length, self.members, link)).encode()).hexdigest()[:10]
        self.rows()

    def gate_nets(self):
        return list(dict.fromkeys(gate for _, gate, _, _ in self.members))

    def diffusion_nets(self):
        return list(dict.fromkeys(net for _, _, drain, source in self.members for net in (source, drain)))

    def ports(self):
        return list(dict.fromkeys([*self.diffusion_nets(), *self.gate_nets(), "BODY"]))

    def rows(self):
        counts, members = {}, []
        for role, gate, drain, source in self.members:
            counts[role] = counts.get(role, 0) + 1
            members.append((role, f"{role}{counts[role]}", f"{gate}.gate", drain, source))
        link = (f"{self.link}.gate", self.link) if self.link else None
        return Rows(self.generator, self.width, self.length, [members], [f"{gate}.gate" for gate in self.gate_nets()],
                    self.diffusion_nets(), link_after=link)

    def draw(self, layout, drawn):
        """Draw the row into a new cell of layout; return the cell and {net or NET.gate: (metal, box in um)}."""
        return self.rows().draw(layout, drawn, self.name, "BODY")

    def spice(self, prefix, nets):
        """One card a finger, written from the sizes alone; the dummy stripes are no devices and have no card."""
        check_nets(self.ports(), nets)
        body = nets["BODY"]
        by_name = {name: (gate, drain, source) for _, name, gate, drain, source in self.rows().rows[0]}
        lines = []
        for finger in self.card_order():
            gate, drain, source = by_name[finger.name]
            lines.append(card(prefix + finger.name, nets[drain], nets[gate.removesuffix(".gate")], nets[source], body,
                              self.generator, self.width, self.length))
        return lines


def core_members(sizes):
    """The core row left to right: the kill device, half the degenerated side, the diode, the other half, the injection."""
    diode, ratio = sizes["core"]["diode"], sizes["core"]["ratio"]
    degenerated = diode * ratio
    half = ("degenerated", "NG", "PG", "RTOP")
    return [("kill", "VBN", "SU", "VSS"), *[half] * (degenerated // 2), *[("diode", "NG", "NG", "VSS")] * diode,
            *[half] * (degenerated - degenerated // 2), ("inject", "SU", "PG", "VSS")]


def startup_members(sizes):
    """The pull-up's devices in series from VDD to SU, their gates on VBN."""
    count = sizes["startup"]["devices"]
    nodes = ["VDD", *(f"SM{index}" for index in range(1, count)), "SU"]
    return [("pullup", "VBN", nodes[index + 1], nodes[index]) for index in range(count)]


def build(sizes, path="the sizes"):
    """The primitives of the bias, each made from its group of the sizes."""
    made = {}
    group = "core"
    try:
        found = sizes["core"]
        made["core"] = Fingers(found["device"], float(found["width"]), float(found["length"]), core_members(sizes), link="NG",
                               kit_name=sizes["kit"])
        group = "mirror"
        found = sizes["mirror"]
        made["mirror"] = Mirror(found["device"], float(found["width"]), float(found["length"]), [1, found["reference"]],
                                reference=True, kit_name=sizes["kit"])
        group = "reference"
        found = sizes["reference"]
        made["reference"] = Mirror(found["device"], float(found["width"]), float(found["length"]), [found["units"] - 1],
                                   reference=True, kit_name=sizes["kit"])
        group = "startup"
        found = sizes["startup"]
        made["startup"] = Fingers(found["device"], float(found["width"]), float(found["length"]), startup_members(sizes),
                                  kit_name=sizes["kit"])
        group = "resistor"
        found = sizes["resistor"]
        made["resistor"] = ResistorString([1.0, 1.0], float(found["resistance"]) / 2, float(found["width"]), sizes["kit"])
    except (ValueError, kit.KitError) as error:
        raise DesignError(f"{path}: {group}: {error}") from None
    return made


def resistance(sizes, temp=27.0):
    """The resistor's value in ohm from the hand model's law, as drawn: four devices in series."""
    made = build(sizes)
    law = strings.PolyResistor.from_kit(sizes["resistor"]["width"], kit_name=sizes["kit"])
    return sum(strings.segment_resistances(made["resistor"].lengths, 2, law, temp))


# Nets of each primitive's ports
NETS = {
    "mirror": {"REF": "PG", "D1": "NG", "D2": "VBN", "S": "VDD", "BODY": "VDD"},
    "reference": {"REF": "VBN", "D1": "VBN", "S": "VSS", "BODY": "VSS"},
}
PREFIXES = {"core": "N", "mirror": "P", "reference": "B", "startup": "U"}


def spice(sizes):
    """The schematic netlist of the bias, from the sizes alone."""
    made = build(sizes)
    core = {net: net for net in made["core"].ports()} | {"BODY": "VSS"}
    startup = {net: net for net in made["startup"].ports()} | {"BODY": "VDD"}
    lines = [
        f"* {NAME}: beta multiplier in weak inversion with its start-up, and the reference of the bank's tails",
        "* Generated by concord_taps.cells.bias from design/bias.toml. Do not edit.",
        f".subckt {NAME} {' '.join(PORTS)}",
        "* core",
        *made["core"].spice(PREFIXES["core"], core),
        "* mirror",
        *made["mirror"].spice(PREFIXES["mirror"], NETS["mirror"]),
        "* reference",
        *made["reference"].spice(PREFIXES["reference"], NETS["reference"]),
        "* start-up pull-up",
        *made["startup"].spice(PREFIXES["startup"], startup),
        "* resistor",
        *made["resistor"].spice("R", "RTOP", "VSS", ["RM"], "VSS"),
        f".ends {NAME}",
    ]
    return "\n".join(lines) + "\n"


# Floorplan, in um
WELL_GAP = 1.4          # between an nfet primitive and a pfet one, above nwell.2a, so that a pfet's n-well keeps its distance
COLUMN_GAP = 0.6        # from the stack of transistors to the resistor's substrate ties, above difftap.11
STACK = ("core", "reference", "mirror", "startup")
BODIES = {"core": "VSS", "reference": "VSS", "mirror": "VDD", "startup": "VDD"}


def layout(sizes, run_folder):
    """The layout of the bias: Magic draws the devices, klayout.db places and wires them."""
    made = build(sizes)
    wanted = [device for group in STACK for device in made[group].devices()]
    wanted += made["resistor"].devices()
    drawn = magic.generate(wanted, Path(run_folder) / "magic", sizes["kit"])
    target = db.Layout()
    target.dbu = 0.001
    top = target.create_cell(NAME)

    # Draw each primitive
    cells, nodes = {}, {}
    for group in STACK:
        cells[group], nodes[group] = made[group].draw(target, drawn)
    resistors = {device.name: device for device in drawn.values() if device.generator == made["resistor"].generator.name}
    cells["resistor"], found = made["resistor"].draw(target, resistors)
    nodes["resistor"] = {key: ("met1", box) for key, box in found.items()}
    boxes = {group: cell.dbbox() for group, cell in cells.items()}

    # Stack the transistors from the core up to the pull-up, and stand the resistor beside them.
    # Two primitives on one body share the edge of their tap rings, so that their taps, implants and n-wells merge.
    places = {}

    def place(group, left, bottom):
        box = boxes[group]
        places[group] = db.DTrans(kit.snap(left - box.left), kit.snap(bottom - box.bottom))

    taps = {group: extent(cells[group], ["tap"]) for group in STACK}
    bottom = 0.0
    place(STACK[0], 0.0, bottom)
    for below, group in zip(STACK, STACK[1:]):
        if BODIES[below] == BODIES[group]:
            bottom += taps[below].top - boxes[below].bottom - (taps[group].bottom - boxes[group].bottom)
        else:
            bottom += boxes[below].height() + WELL_GAP
        place(group, 0.0, bottom)
    column = max(boxes[group].width() for group in STACK)
    place("resistor", column + COLUMN_GAP, 0.0)
    for group, cell in cells.items():
        top.insert(db.DCellInstArray(cell.cell_index(), places[group]))

    ports = {group: {port: moved(places[group], box) for port, (_, box) in found.items()} for group, found in nodes.items()}
    rings = {group: extent(cells[group], ["tap"]).transformed(places[group]) for group in STACK}

    def track(group, port):
        return routing.track(ports[group][port], rings[group])

    def ring(group, side):
        return ring_side(rings[group], side)

    def point(group, key):
        box = ports[group][key]
        x, y = kit.snap((box[0] + box[2]) / 2), kit.snap((box[1] + box[3]) / 2)
        return ("strip", (x, x), y, box)

    def stretched(landing, x):
        """A landing on a core track that runs on in metal 2 past the core's ring to x."""
        kind, (low, high), y, box = landing
        return (kind, (min(low, x), max(high, x)), y, box)

    # Join the nets with metal 3 risers, the resistor's ends over the resistor on the core's tracks run out to them.
    # Land on one of two rings that share an edge, since vias on both would stand closer than m2.2 allows.
    risers = Risers(top, NAME)
    first, last = point("resistor", "first"), point("resistor", "last")
    risers.add("RTOP", [stretched(track("core", "RTOP"), first[1][0]), first])
    risers.add("VSS", [stretched(track("core", "VSS"), last[1][0]), last])
    risers.add("NG", [track("core", "NG"), track("mirror", "D1")])
    risers.add("PG", [track("core", "PG"), track("mirror", "REF")])
    risers.add("VBN", [track("core", "VBN.gate"), track("reference", "REF"), track("reference", "D1"), track("mirror", "D2"),
                       track("startup", "VBN.gate")])
    risers.add("SU", [track("core", "SU"), track("core", "SU.gate"), track("startup", "SU")])
    risers.add("VSS", [track("core", "VSS"), ring("core", "top"), track("reference", "S")])
    risers.add("VDD", [track("mirror", "S"), ring("mirror", "top"), track("startup", "VDD")])

    # Bring every port to a metal 4 stub on the cell's edge, VDD up and the rest down
    landings = {"VDD": ("up", ring("startup", "top")), "VSS": ("down", ring("core", "bottom")),
                "VBN": ("down", track("core", "VBN.gate")), "RTOP": ("down", track("core", "RTOP"))}
    risers.ports(landings, top.dbbox())
    return target


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m concord_taps.cells.bias", description="Build the layout or the netlist of the bias.")
    parser.add_argument("--sizes", default="design/bias.toml")
    parser.add_argument("--gds", help="write the layout here")
    parser.add_argument("--spice", help="write the schematic netlist here")
    parser.add_argument("--run", default="build/run/bias", help="run folder of this worker")
    args = parser.parse_args(argv)
    if not args.gds and not args.spice:
        parser.error("give --gds, --spice or both")
    try:
        sizes = read_sizes(args.sizes)

        # Make both views before writing either
        text = spice(sizes) if args.spice else None
        drawn = None
        if args.gds:
            print(f"bias: drawing devices with Magic in {args.run}")
            drawn = layout(sizes, args.run)
        views.write_views("bias", args.spice, text, args.gds, drawn)
    except (DesignError, StringError, strings.ModelError, magic.MagicError, kit.KitError) as error:
        print(f"bias: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
