"""Current mirror of unit fingers"""

import hashlib
import numbers

from .. import kit
from .fingers import FingerPrimitive, PrimitiveError, Rows, card, check_count, check_nets, check_sizes


class Mirror(FingerPrimitive):
    """A diode-connected reference unit and outputs of whole ratios, interdigitated in one row of equal fingers.

    Output j is ratio j unit fingers, each a card of its own. With reference=False the row holds the outputs
    only, and their common gate is the port G. With dense=True the metal 2 tracks stand at 0.5 um pitch.
    """

    def __init__(self, device, width, length, outputs, reference=True, kit_name="sky130", dense=False):
        self.generator = check_sizes(device, width, length, kit_name)
        if isinstance(outputs, (str, bytes)) or not hasattr(outputs, "__iter__"):
            raise PrimitiveError(f"outputs is a list of whole ratios, not {outputs!r}")
        outputs = list(outputs)
        if not outputs:
            raise PrimitiveError("a mirror needs at least one output")
        for index, ratio in enumerate(outputs, start=1):
            if isinstance(ratio, numbers.Real) and not isinstance(ratio, (bool, numbers.Integral)) and float(ratio).is_integer():
                ratio = int(ratio)
            outputs[index - 1] = check_count(f"output {index} ratio", ratio)
        if not isinstance(reference, bool):
            raise PrimitiveError(f"reference is True or False, not {reference!r}")
        self.device = device
        self.width = kit.snap(width)
        self.length = kit.snap(length)
        self.outputs = tuple(outputs)
        self.reference = reference
        self.kit_name = kit_name
        self.dense = bool(dense)
        drawn = (device, self.width, self.length, self.outputs, reference) + (("dense",) if self.dense else ())
        self.name = "concord_mirror_" + hashlib.sha1(repr(drawn).encode()).hexdigest()[:10]
        self.rows()

    def ports(self):
        first = "REF" if self.reference else "G"
        return [first, *(f"D{index}" for index in range(1, len(self.outputs) + 1)), "S", "BODY"]

    def units(self, output):
        """Unit fingers of output 1, 2 ..."""
        if isinstance(output, bool) or not isinstance(output, numbers.Integral) or not 1 <= output <= len(self.outputs):
            raise PrimitiveError(f"the mirror has outputs 1 to {len(self.outputs)}, not {output!r}")
        return self.outputs[output - 1]

    def roles(self):
        """The row left to right: half of each device's units on each side, dealt in turn, odd units in the middle."""
        counts = ({"REF": 1} if self.reference else {}) | {f"D{index}": ratio for index, ratio in enumerate(self.outputs, start=1)}
        halves = {role: count // 2 for role, count in counts.items()}
        side = []
        while any(halves.values()):
            for role in counts:
                if halves[role]:
                    side.append(role)
                    halves[role] -= 1
        middle = [role for role, count in counts.items() if count % 2]
        return side[::-1] + middle + side

    def rows(self):
        gate = "REF" if self.reference else "G"
        numbers_used = {}
        members = []
        for role in self.roles():
            numbers_used[role] = numbers_used.get(role, 0) + 1
            name = "ref" if role == "REF" else f"out{role[1:]}_{numbers_used[role]}"
            members.append((role, name, gate + ".gate", role, "S"))
        links = (gate + ".gate", "REF") if self.reference else None
        return Rows(self.generator, self.width, self.length, [members], [gate + ".gate"],
                    ["S", *(["REF"] if self.reference else []), *(f"D{index}" for index in range(1, len(self.outputs) + 1))],
                    link_after=links, dense=self.dense)

    # Layout

    def draw(self, layout, drawn):
        """Draw the mirror into a new cell of layout; return the cell and {port: (metal, box in um)}."""
        cell, nodes = self.rows().draw(layout, drawn, self.name, "BODY")
        if not self.reference:
            nodes["G"] = nodes.pop("G.gate")
        else:
            nodes.pop("REF.gate")
        return cell, {port: nodes[port] for port in self.ports()}

    def layout(self, run_folder, name="mirror"):
        return super().layout(run_folder, name)

    # Netlist

    def spice(self, prefix, nets):
        """One card a unit finger, written from the sizes alone; the dummy stripes are no devices and have no card."""
        check_nets(self.ports(), nets)
        gate = nets["REF" if self.reference else "G"]
        body = nets["BODY"]
        lines = []
        for finger in self.card_order():
            lines.append(card(prefix + finger.name, nets[finger.role], gate, nets["S"], body,
                              self.generator, self.width, self.length))
        return lines

    def netlist(self, name="mirror"):
        return super().netlist(name)
