"""SKY130 layers and placement rules"""

import os
from pathlib import Path

KITS = ("sky130",)


class KitError(ValueError):
    pass


def check_kit(name):
    """Stop on any kit but the one this library is drawn for."""
    if name not in KITS:
        raise KitError(f"unknown kit {name!r}: concord-taps draws for {', '.join(KITS)} only")
    return name


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "sky130A").is_dir():
        raise KitError("PDK_ROOT must name the folder that holds sky130A")
    return Path(root)


def magic_rc():
    return pdk_root() / "sky130A/libs.tech/magic/sky130A.magicrc"


def model_folder():
    return pdk_root() / "sky130A/libs.tech/combined/continuous"


# GDS layer and datatype, by the names of the kit's layer table
LAYERS = {
    "dnwell": (64, 18),
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "poly": (66, 20),
    "poly.res": (66, 13),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.label": (68, 5),
    "met1.pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2.label": (69, 5),
    "met2.pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3.label": (70, 5),
    "met3.pin": (70, 16),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4.label": (71, 5),
    "met4.pin": (71, 16),
    "npc": (95, 20),
    "rpm": (86, 20),
}

# Placement rules in um, each under its name in the kit's design rules
GRID = 0.005                    # x.1b, manufacturing grid
TAP_LICON_ENCLOSURE = 0.12      # licon.7
PSDM_TAP_ENCLOSURE = 0.125      # psd.5b
NSDM_TAP_ENCLOSURE = 0.125      # nsd.5b
IMPLANT_DIFF_ENCLOSURE = 0.125  # nsd.5a and psd.5a
DIFF_SPACE = 0.27               # difftap.3
NWELL_DIFF_ENCLOSURE = 0.18     # difftap.8
NWELL_TAP_ENCLOSURE = 0.18      # difftap.10
MOS_WIDTH_MIN = 0.42            # wmin of the kit's nfet_01v8 and pfet_01v8 device generators
MOS_LENGTH_MIN = 0.15           # lmin of the same generators
LATCHUP_TAP_DISTANCE = 15.0     # LU.2 and LU.3, from any diffusion to the nearest tap
LICON_SIZE = 0.17               # licon.1
LICON_SPACE = 0.17              # licon.2
MCON_SIZE = 0.17                # ct.1
MCON_SPACE = 0.19               # ct.2
MET1_MCON_ENCLOSURE = 0.06      # m1.5, on two adjacent edges
MET1_SPACE = 0.14               # m1.2
MET2_SPACE = 0.14               # m2.2
VIA_SIZE = 0.15                 # via.1a
VIA_MET1_ENCLOSURE = 0.085      # via.5a, on two adjacent edges
VIA_MET2_ENCLOSURE = 0.085      # m2.5, on two adjacent edges
VIA2_SIZE = 0.2                 # via2.1a
VIA2_MET2_ENCLOSURE = 0.085     # via2.4a, on two adjacent edges
VIA2_MET3_ENCLOSURE = 0.065     # via2.5
MET3_SPACE = 0.3                # m3.2
MET3_WIDTH = 0.3                # m3.1
MET3_AREA = 0.24                # m3.6, in um2
VIA3_SIZE = 0.2                 # via3.1
VIA3_SPACE = 0.2                # via3.2
VIA3_MET3_ENCLOSURE = 0.09      # via3.5, on two adjacent edges
VIA3_MET4_ENCLOSURE = 0.065     # m4.3
MET4_WIDTH = 0.3                # m4.1
MET4_SPACE = 0.3                # m4.2
NWELL_WIDTH = 0.84              # nwell.1
NWELL_SPACE = 1.27              # nwell.2a
DIFF_NWELL_SPACE = 0.34         # difftap.9, n+ diffusion outside a well
TAP_NWELL_SPACE = 0.13          # difftap.11, p+ tap outside a well
LI_SPACE = 0.17                 # li.3
DNWELL_WIDTH = 3.0              # dnwell.2
DNWELL_SPACE = 6.3              # dnwell.3
NWELL_DNWELL_OVERLAP = 0.4      # nwell.5, n-well over the deep n-well's edge, outside it
DNWELL_HOLE_ENCLOSURE = 1.03    # nwell.6, the n-well's hole inside the deep n-well's edge
DNWELL_NWELL_SPACE = 4.5        # nwell.7, to an n-well of another net
IMPLANT_SPACE = 0.38            # nsd.2 and psd.2
POLY_SPACE = 0.21               # poly.2
NPC_SPACE = 0.27                # npc.2
RPM_SPACE = 0.84                # rpm.2
RES_LENGTH_MIN = 0.5            # lmin of the kit's res_high_po_0p69 and res_high_po_1p41 device generators

# The generator sets no greatest length, and Magic puts its boxes out of bounds past 223.7 mm, so stop well short of that.
RES_LENGTH_MAX = 200000.0

# Round resistor lengths to two grid steps: the generator centres the body on its origin, so each half lands on the grid.
RES_LENGTH_STEP = 2 * GRID


def snap(value, step=GRID):
    """Round a length in um to the manufacturing grid, or to a multiple of it."""
    return round(round(value / step) * step, 3)
