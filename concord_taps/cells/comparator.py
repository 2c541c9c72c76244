"""Comparator with hysteresis"""

import argparse
import sys
from pathlib import Path

from .. import kit, magic, views
from ..primitives.cc_pair import CommonCentroidPair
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


def layout(sizes, run_folder):
    """The layout of the comparator: Magic draws the devices, klayout.db places and wires them."""
    raise DesignError("the comparator's layout is not drawn yet")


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
        if args.gds:
            print(f"comparator: drawing devices with Magic in {args.run}")
            drawn = layout(sizes, args.run)
        if args.spice:
            print(f"comparator: writing {args.spice}")
            views.write(args.spice, lambda name: Path(name).write_text(text))
        if args.gds:
            print(f"comparator: writing {args.gds}")
            views.write(args.gds, lambda name: drawn.write(name, views.gds_options()))
    except (DesignError, magic.MagicError, kit.KitError) as error:
        print(f"comparator: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
