"""Magic device generators in batch"""

import dataclasses
import re
import subprocess
from pathlib import Path

import klayout.db as db

from . import kit

# Draw transistors as one finger with its gate contact on top only: under about 0.3 um the generator moves
# every other finger's contact of an nf 2 device to the bottom, whatever botc says.
ONE_FINGER = {"guard": 0, "nf": 1, "topc": 1, "botc": 0}

# Draw resistors without a guard ring of their own: the string ties the substrate once for its row.
GENERATORS = {
    "sky130_fd_pr__res_high_po_0p69": {"guard": 0},
    "sky130_fd_pr__res_high_po_1p41": {"guard": 0},
    "sky130_fd_pr__nfet_01v8": ONE_FINGER,
    "sky130_fd_pr__pfet_01v8": ONE_FINGER,
}
TRANSISTORS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")


class MagicError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Device:
    """A generated device: its cell name, GDS file, and terminal boxes in um."""

    name: str
    generator: str
    parameters: tuple
    gds: Path
    terminals: tuple
    box: tuple
    diffusion: tuple = ()


def cell_name(generator, parameters):
    """Name a generated cell after its parameters, so that equal names mean equal cells."""
    words = [generator.removeprefix("sky130_fd_pr__")]
    for key, value in sorted(parameters.items()):
        text = f"{value:.3f}" if isinstance(value, float) else str(value)
        words.append(key + text.replace(".", "p").replace("-", "m"))
    return "concord_" + "_".join(words)


def tcl(generator, parameters, name):
    """Write the Tcl that draws one device and saves it as GDS under its own name."""
    settings = GENERATORS[generator] | parameters
    lines = [
        f"set params [sky130::{generator}_defaults]",
        *(f"dict set params {key} {value}" for key, value in sorted(settings.items())),
        f"load {name}_holder -silent",
        "box 0 0 0 0",
        f"magic::gencell sky130::{generator} device {{*}}$params",
        f"set drawn [lindex [cellname list children {name}_holder] 0]",
        f"cellname rename $drawn {name}",
        f"load {name}",
        f"gds write {name}.gds",
    ]
    return "\n".join(lines) + "\n"


def generate(devices, folder, kit_name="sky130"):
    """Draw each (generator, parameters) in one Magic run in its own folder; return a Device for each."""
    kit.check_kit(kit_name)
    folder = Path(folder)
    wanted = {}
    for generator, parameters in devices:
        if generator not in GENERATORS:
            raise MagicError(f"no device generator {generator!r}; there are {', '.join(GENERATORS)}")
        for key, value in parameters.items():
            if not re.fullmatch(r"[a-z]\w*", key) or isinstance(value, bool) or not isinstance(value, (int, float)) or value != value:
                raise MagicError(f"{generator}: parameter {key} = {value!r} is not a number that Magic can take")
        wanted[cell_name(generator, parameters)] = (generator, parameters)

    # Clear what an earlier run in this folder left, and nothing else
    folder.mkdir(parents=True, exist_ok=True)
    for name in [*(f"{cell}.gds" for cell in wanted), "draw.tcl", "magic.log"]:
        (folder / name).unlink(missing_ok=True)

    # Write and run the script
    script = "".join(tcl(generator, parameters, name) for name, (generator, parameters) in wanted.items()) + "quit -noprompt\n"
    (folder / "draw.tcl").write_text(script)
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magic_rc()), "draw.tcl"]
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=600)
    except FileNotFoundError:
        raise MagicError("magic is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise MagicError(f"magic did not finish within 600 s; see {folder}") from None
    (folder / "magic.log").write_text(done.stdout + done.stderr)
    # Count the generators' parameter checks as errors: they only warn, and then draw a device of other sizes
    errors = [line for line in (done.stdout + done.stderr).split("\n") if re.match(r"\s*(Error|error:)|.* (must|can't) be ", line)]
    if done.returncode or errors:
        raise MagicError(f"magic failed in {folder}: {(errors or ['exit code ' + str(done.returncode)])[0]}")

    # Read back each device
    return {name: _read(folder / f"{name}.gds", name, generator, parameters) for name, (generator, parameters) in wanted.items()}


def _read(path, name, generator, parameters):
    if not path.is_file():
        raise MagicError(f"magic wrote no {path.name}; see {path.parent / 'magic.log'}")
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    if cell is None:
        raise MagicError(f"{path} holds no cell {name}")
    if generator in TRANSISTORS:
        return _read_transistor(layout, cell, path, name, generator, parameters)
    met1 = layout.find_layer(*kit.LAYERS["met1"])
    boxes = sorted((shape.dbox for shape in cell.shapes(met1).each()), key=lambda box: box.bottom) if met1 is not None else []
    if len(boxes) != 2:
        raise MagicError(f"{name} has {len(boxes)} metal 1 terminals, and a resistor has two")
    body = layout.find_layer(*kit.LAYERS["poly.res"])
    drawn = cell.dbbox_per_layer(body).height() if body is not None else 0.0
    if abs(drawn - parameters["l"]) > kit.GRID / 2:
        raise MagicError(f"{name} has a body {drawn:.3f} um long, not the {parameters['l']} um asked for")
    box = cell.dbbox()
    return Device(name, generator, tuple(sorted(parameters.items())), path,
                  tuple((b.left, b.bottom, b.right, b.top) for b in boxes), (box.left, box.bottom, box.right, box.top))


def _read_transistor(layout, cell, path, name, generator, parameters):
    """Terminals of a one-finger transistor: the two diffusion strips left to right, then the gate contact."""
    diffusion = layout.find_layer(*kit.LAYERS["diff"])
    met1 = layout.find_layer(*kit.LAYERS["met1"])
    if diffusion is None or met1 is None or cell.shapes(diffusion).size() != 1:
        raise MagicError(f"{name} has no single diffusion box")
    area = next(cell.shapes(diffusion).each()).dbox
    if abs(area.height() - parameters["w"]) > kit.GRID / 2:
        raise MagicError(f"{name} has a channel {area.height():.3f} um wide, not the {parameters['w']} um asked for")
    boxes = [shape.dbox for shape in cell.shapes(met1).each()]
    strips = sorted((box for box in boxes if box.bottom <= area.bottom + kit.GRID and box.top <= area.top + kit.GRID),
                    key=lambda box: box.left)
    gates = [box for box in boxes if box.bottom > area.top]
    if len(strips) != 2 or len(gates) != 1 or len(boxes) != 3:
        raise MagicError(f"{name} has {len(strips)} diffusion strips and {len(gates)} gate contacts on metal 1, "
                         "and a finger has two and one")
    box = cell.dbbox()
    return Device(name, generator, tuple(sorted(parameters.items())), path,
                  tuple((b.left, b.bottom, b.right, b.top) for b in (*strips, gates[0])),
                  (box.left, box.bottom, box.right, box.top), (area.left, area.bottom, area.right, area.top))
