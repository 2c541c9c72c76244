"""Reading sizes and writing views"""

import math
import os
import tempfile
import tomllib
from pathlib import Path

import klayout.db as db

from . import kit


class DesignError(ValueError):
    pass


def read_toml(path):
    """The table of a sizes file, or a DesignError that names the file."""
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise DesignError(f"{path}: no such sizes file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DesignError(f"{path}: can't be read: {error}") from None
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: not valid TOML: {error}") from None


def check_kit(path, sizes):
    """The kit that a sizes file names, which must be one this library draws for."""
    name = sizes.get("kit")
    if not isinstance(name, str):
        raise DesignError(f"{path}: kit must name the process kit, as kit = \"sky130\"")
    try:
        return kit.check_kit(name)
    except kit.KitError as error:
        raise DesignError(f"{path}: {error}") from None


def number(path, where, value, whole=False):
    """A positive finite number from a sizes file, or a DesignError that says where it stands."""
    if isinstance(value, bool) or not isinstance(value, int if whole else (int, float)):
        raise DesignError(f"{path}: {where} must be a {'whole ' * whole}number, not {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise DesignError(f"{path}: {where} must be positive and finite, not {value!r}")
    return value


def read_groups(path, table, groups, cell):
    """The checked groups of a sizes file, from {group: (device or None, {key: str, int or float})}."""
    if unknown := sorted(set(table) - {"kit", *groups}):
        raise DesignError(f"{path}: unknown keys {', '.join(unknown)}")
    sizes = {"kit": check_kit(path, table)}
    for group, (device, keys) in groups.items():
        found = table.get(group)
        if not isinstance(found, dict):
            raise DesignError(f"{path}: a [{group}] table is needed")
        if unknown := sorted(set(found) - set(keys)):
            raise DesignError(f"{path}: {group} has unknown keys {', '.join(unknown)}")
        checked = {}
        for key, kind in keys.items():
            value = found.get(key)
            if kind is str:
                if not isinstance(value, str):
                    raise DesignError(f"{path}: {group}.{key} must be a string, not {value!r}")
                checked[key] = value
            else:
                checked[key] = number(path, f"{group}.{key}", value, whole=kind is int)
        if device and checked["device"] != device:
            raise DesignError(f"{path}: {group}.device must be {device!r} in this {cell}, not {checked['device']!r}")
        sizes[group] = checked
    return sizes


def gds_options():
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    return options


def write(path, writer):
    """Write through a temporary file beside the target, so a failed run leaves nothing half written."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.stem}.", suffix=path.suffix)
    os.close(handle)
    try:
        writer(temporary)

        # Give the view the usual permissions, which mkstemp withholds
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    finally:
        if os.path.exists(temporary):
            os.remove(temporary)


def write_views(cell, spice_path, text, gds_path, drawn):
    """Write the netlist and the layout that were made, whichever were asked for."""
    if spice_path:
        print(f"{cell}: writing {spice_path}")
        write(spice_path, lambda name: Path(name).write_text(text))
    if gds_path:
        print(f"{cell}: writing {gds_path}")
        write(gds_path, lambda name: drawn.write(name, gds_options()))
