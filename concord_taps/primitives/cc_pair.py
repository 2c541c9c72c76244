"""Common-centroid transistor pair"""

import hashlib

from .. import kit
from .fingers import FingerPrimitive, PrimitiveError, Rows, card, check_count, check_nets, check_sizes

PATTERNS = ("abba", "cross")


class CommonCentroidPair(FingerPrimitive):
    """Devices A and B of equal fingers about one centre: "abba" in one row, or "cross" in two rows (A B over B A).

    With dense=True the metal 2 tracks stand at 0.5 um pitch instead of 0.6 um, and the cell is lower.
    """

    def __init__(self, device, width, length, fingers, pattern="abba", kit_name="sky130", dense=False):
        self.generator = check_sizes(device, width, length, kit_name)
        self.fingers = check_count("fingers", fingers, even=True)
        if pattern not in PATTERNS:
            raise PrimitiveError(f"pattern is {' or '.join(repr(name) for name in PATTERNS)}, not {pattern!r}")
        self.device = device
        self.width = kit.snap(width)
        self.length = kit.snap(length)
        self.pattern = pattern
        self.kit_name = kit_name
        self.dense = bool(dense)
        drawn = (device, self.width, self.length, self.fingers, pattern) + (("dense",) if self.dense else ())
        self.name = "concord_cc_" + hashlib.sha1(repr(drawn).encode()).hexdigest()[:10]
        self.rows()

    def ports(self):
        return ["DA", "GA", "DB", "GB", "S", "BODY"]

    def roles(self):
        """The roles of each row, left to right."""
        half = self.fingers // 2
        if self.pattern == "abba":
            return [list("ABBA" * half)]
        return [["A"] * half + ["B"] * half, ["B"] * half + ["A"] * half]

    def rows(self):
        counts = {"A": 0, "B": 0}
        rows = []
        for roles in self.roles():
            members = []
            for role in roles:
                counts[role] += 1
                members.append((role, f"{role}{counts[role]}", f"G{role}", f"D{role}", "S"))
            rows.append(members)
        return Rows(self.generator, self.width, self.length, rows, ["GA", "GB"], ["S", "DA", "DB"], dense=self.dense)

    # Layout

    def draw(self, layout, drawn):
        """Draw the pair into a new cell of layout; return the cell and {port: (metal, box in um)}."""
        return self.rows().draw(layout, drawn, self.name, "BODY")

    def layout(self, run_folder, name="cc_pair"):
        return super().layout(run_folder, name)

    # Netlist

    def spice(self, prefix, nets):
        """One card a finger, written from the sizes alone; the dummy stripes are no devices and have no card."""
        check_nets(self.ports(), nets)
        lines = []
        for finger in self.card_order():
            role = finger.role
            lines.append(card(prefix + finger.name, nets[f"D{role}"], nets[f"G{role}"], nets["S"], nets["BODY"],
                              self.generator, self.width, self.length))
        return lines

    def netlist(self, name="cc_pair"):
        return super().netlist(name)
