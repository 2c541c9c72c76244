"""String fit of interp10"""

import argparse
import collections
import dataclasses
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from .. import kit, views
from ..model import strings
from ..views import DesignError

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff/taps.limits.toml"
DESIGN = ROOT / "design/interp10.toml"
SIZES = ROOT / "build/sizing/strings/sizes.toml"
CELL = "strings"
NAMES = ("S", "C")
DEVICES = 2
MODEL = "sky130_fd_pr__res_high_po"

# Commands of one round, run from the project's root
DRAW = (".venv/bin/python", "-m", "concord_taps.cells.strings", "--sizes", "{sizes}", "--gds", "build/gds/strings.gds",
        "--spice", "build/spice/strings.spice", "--run", "build/run/strings")
EXTRACT = ("signoff", "extract", "signoff/taps.toml", "strings")
EXTRACTED = ROOT / "build/extracted/strings.spice"

# Say in the sizes file what wrote the table
NOTE = "# Written by python -m concord_taps.sizing.strings, the string fit, from the strings' extraction. Run it again rather than edit."

# Rounds stop once no length moves by more than one step of the generator
MOVE = kit.RES_LENGTH_STEP
MOVE_SLACK = 1e-6

# The heads and the wiring change their share of a segment from corner to corner, so no set of lengths nulls every
# corner at once: the stand-in wiring leaves about 0.03 degree at ss_hot and ff_cold. Stop above 0.1 degree, the most
# that the plan lets the ratios drift with temperature, since a fit left that far off is no longer the strings' own.
RESIDUAL_BOUND = 0.1

# Weigh the scale residual so that 0.1 % of a string's total counts as one degree, which holds it far tighter than
# the phases can pull it
SCALE_WEIGHT = 1000.0
EVALUATIONS = 200


class FitError(ValueError):
    pass


# Extraction

@dataclasses.dataclass(frozen=True)
class Device:
    """One res_high_po device of the extraction: its two terminals, its substrate and its drawn length in um."""

    name: str
    ends: tuple
    substrate: str
    length: float
    line: int


@dataclasses.dataclass(frozen=True)
class Wire:
    name: str
    ends: tuple
    ohms: float
    line: int


@dataclasses.dataclass(frozen=True)
class Extraction:
    path: Path
    cell: str
    ports: tuple
    wires: tuple
    devices: tuple
    capacitors: int


def tap_ports(segments=strings.SEGMENTS):
    return {"S": [f"TS{k}" for k in range(1, segments)], "C": [f"TC{k}" for k in range(1, segments)]}


def needed_ports(segments=strings.SEGMENTS):
    taps = tap_ports(segments)
    return ["SIN", "COS", "SINB", *taps["S"], *taps["C"], "VSUB"]


def _cards(text, path):
    """(line number, tokens) of every card, continuation lines joined and comments dropped."""
    cards = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not cards:
                raise FitError(f"{path}:{number}: a continuation line follows no card")
            cards[-1][1].extend(stripped[1:].split())
            continue
        cards.append((number, stripped.split()))
    return cards


def _value(path, number, name, text, what):
    try:
        value = float(text)
    except ValueError:
        raise FitError(f"{path}:{number}: {name} has {what} {text!r}, which is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise FitError(f"{path}:{number}: {name} has {what} {text!r}, and it must be positive and finite")
    return value


def _width(path, number, name, model, parameters):
    """Width in um of a res_high_po device, from its model's suffix (0p69) or from w=."""
    found = re.fullmatch(rf"{MODEL}(?:_(\d+)p(\d+))?", model)
    if found and found[1] is not None:
        return float(f"{found[1]}.{found[2]}")
    if "w" in parameters:
        return _value(path, number, name, parameters["w"], "width")
    raise FitError(f"{path}:{number}: {name} is a {model} of no stated width")


def _device(path, number, tokens, width):
    name = tokens[0]
    if len(tokens) < 5:
        raise FitError(f"{path}:{number}: {name} is not a card of two terminals, a substrate, a model and l=")
    model = tokens[4]
    if not model.startswith(MODEL):
        raise FitError(f"{path}:{number}: {name} is a {model}, and the strings hold only {MODEL} devices")
    parameters = {}
    for token in tokens[5:]:
        key, equals, value = token.partition("=")
        if not equals or key.lower() not in ("l", "w") or key.lower() in parameters:
            raise FitError(f"{path}:{number}: {name} has {token!r}, and this fit reads only l= and w=")
        parameters[key.lower()] = value
    if "l" not in parameters:
        raise FitError(f"{path}:{number}: {name} gives no length l=")
    found = _width(path, number, name, model, parameters)
    if abs(found - width) > 1e-9:
        raise FitError(f"{path}:{number}: {name} is {found:g} um wide, and the strings are drawn {width:g} um wide")
    length = _value(path, number, name, parameters["l"], "length")
    return Device(name, (tokens[1], tokens[2]), tokens[3], length, number)


def read_extraction(path, width, cell=CELL, segments=strings.SEGMENTS):
    """The ports, wiring resistors and res_high_po devices of one subcircuit of an extracted netlist."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise FitError(f"{path}: no such extracted netlist") from None
    except (OSError, UnicodeDecodeError) as error:
        raise FitError(f"{path}: can't be read: {error}") from None

    # Find the subcircuit
    cards = _cards(text, path)
    starts = [index for index, (_, tokens) in enumerate(cards) if tokens[0].lower() == ".subckt" and tokens[1:2] == [cell]]
    if not starts:
        raise FitError(f"{path}: there is no subcircuit {cell}")
    if len(starts) > 1:
        raise FitError(f"{path}: the subcircuit {cell} is defined {len(starts)} times")
    header = cards[starts[0]][1]
    ports = tuple(header[2:])
    if missing := [port for port in needed_ports(segments) if port not in ports]:
        raise FitError(f"{path}: the subcircuit {cell} has no port {', '.join(missing)}")
    if len(set(ports)) != len(ports):
        raise FitError(f"{path}: the subcircuit {cell} names a port twice")

    # Read its cards up to .ends
    wires, devices, capacitors, ended = [], [], 0, False
    for number, tokens in cards[starts[0] + 1:]:
        head = tokens[0]
        if head.lower() == ".ends":
            ended = True
            break
        kind = head[0].upper()
        if kind == "X":
            devices.append(_device(path, number, tokens, width))
        elif kind in ("R", "C"):
            if len(tokens) != 4:
                raise FitError(f"{path}:{number}: {head} is not a card of two nodes and a value")
            if kind == "R":
                wires.append(Wire(head, (tokens[1], tokens[2]), _value(path, number, head, tokens[3], "resistance"), number))
            else:
                _value(path, number, head, tokens[3], "capacitance")
                capacitors += 1
        else:
            raise FitError(f"{path}:{number}: this fit reads no card {head!r}")
    if not ended:
        raise FitError(f"{path}: the subcircuit {cell} has no .ends")
    names = collections.Counter(card.name for card in (*wires, *devices))
    if twice := sorted(name for name, count in names.items() if count > 1):
        raise FitError(f"{path}: the cards {', '.join(twice)} are named twice")
    return Extraction(path, cell, ports, tuple(wires), tuple(devices), capacitors)


# Chains

def node_groups(extraction):
    """{node: group}, the nodes that wiring resistors join sharing one group, named after its port where it has one."""
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for wire in extraction.wires:
        parent[root(wire.ends[0])] = root(wire.ends[1])
    for device in extraction.devices:
        for node in device.ends:
            root(node)
    for port in extraction.ports:
        root(port)
    members = {}
    for node in parent:
        members.setdefault(root(node), []).append(node)
    groups = {}
    ports = set(extraction.ports)
    for nodes in members.values():
        held = sorted((port for port in nodes if port in ports), key=extraction.ports.index)
        if len(held) > 1:
            raise FitError(f"{extraction.path}: the wiring joins the ports {' and '.join(held)}")
        name = held[0] if held else min(nodes)
        groups.update({node: name for node in nodes})
    return groups


def find_chains(extraction, segments=strings.SEGMENTS):
    """Each string's segments from its first node, as (device, device) pairs: S from SIN to COS, C from COS to SINB."""
    groups = node_groups(extraction)
    substrate = groups["VSUB"]
    where = extraction.path
    devices = [device for device in extraction.devices if {groups[node] for node in device.ends} != {substrate}]
    touching = {}
    for device in devices:
        ends = [groups[node] for node in device.ends]
        if ends[0] == ends[1]:
            raise FitError(f"{where}:{device.line}: the wiring joins both terminals of {device.name}, on {ends[0]}")
        for end in ends:
            touching.setdefault(end, []).append(device)
    for group, found in touching.items():
        if len(found) > 2:
            raise FitError(f"{where}: the strings branch at {group}, where {', '.join(device.name for device in found)} meet")

    # Check that each string's outer end joins one device, so the walk can't start on a stray one
    for port in ("SIN", "SINB"):
        if len(found := touching.get(port, [])) != 1:
            raise FitError(f"{where}: {port} joins {len(found)} string devices, and the end of a string joins one")
    ports = set(extraction.ports)
    used = set()

    def walk(name, first, taps, last):
        node, chain = first, []
        for segment, end in enumerate([*taps, last], start=1):
            pair = []
            for half in range(DEVICES):
                free = [device for device in touching.get(node, []) if device.name not in used]
                if not free:
                    raise FitError(f"{where}: string {name} breaks at {node} in segment {segment}: no further device joins it")
                device = free[0]
                used.add(device.name)
                ends = [groups[terminal] for terminal in device.ends]
                node = ends[1] if ends[0] == node else ends[0]
                pair.append(device)
                if half < DEVICES - 1 and node in ports:
                    raise FitError(f"{where}: segment {segment} of string {name} reaches the port {node} after "
                                   f"{half + 1} device, and a segment is {DEVICES} devices")
            if node != end:
                raise FitError(f"{where}: segment {segment} of string {name} ends on {node}, not on {end}")
            chain.append(tuple(pair))
        return chain

    taps = tap_ports(segments)
    chains = {"S": walk("S", "SIN", taps["S"], "COS"), "C": walk("C", "COS", taps["C"], "SINB")}
    if left := [device.name for device in devices if device.name not in used]:
        raise FitError(f"{where}: {len(devices)} string devices, and two strings of {segments} segments of {DEVICES} "
                       f"take {2 * segments * DEVICES}: {', '.join(left)} lie on neither")
    return chains


# Corners

@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    res: str
    temp: float
    resistor: strings.PolyResistor


def read_corners(width, path=LIMITS):
    """The signed-off corners of the limits file, each with the kit's resistor law at its process and passives."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise FitError(f"{path}: {error}") from None
    corners = []
    for entry in table.get("corner", []):
        if not isinstance(entry, dict):
            raise FitError(f"{path}: a [[corner]] entry is a table, not {entry!r}")
        try:
            name, process, temp = entry["name"], entry["process"], float(entry["temp"])
            res = {"typical": "nom"}.get(entry.get("res", "nom"), entry.get("res", "nom"))
            corners.append(Corner(name, process, res, temp, strings.PolyResistor.from_kit(width, process, res)))
        except (KeyError, TypeError, ValueError) as error:
            raise FitError(f"{path}: corner {entry.get('name', '?')}: {error}") from None
    if not corners:
        raise FitError(f"{path}: there is no [[corner]]")
    return corners


# Phase solve

class Network:
    """The strings' DC network: the wiring as extracted, reduced once to the device terminals and the ports."""

    def __init__(self, extraction, segments=strings.SEGMENTS, step=strings.STEP_DEG):
        self.extraction = extraction
        self.segments = segments
        self.chains = find_chains(extraction, segments)
        taps = tap_ports(segments)
        self.taps = [*taps["S"], *taps["C"]]
        self.ideal = [step * k for k in range(1, segments)] + [90.0 + step * k for k in range(1, segments)]

        # Keep only the groups that the chains touch, since the substrate floats at DC
        groups = node_groups(extraction)
        chained = {groups[node] for chain in self.chains.values() for pair in chain for device in pair for node in device.ends}
        nodes = sorted(node for node, group in groups.items() if group in chained)
        index = {node: place for place, node in enumerate(nodes)}
        wiring = np.zeros((len(nodes), len(nodes)))
        for wire in extraction.wires:
            if groups[wire.ends[0]] in chained:
                a, b = (index[node] for node in wire.ends)
                conductance = 1.0 / wire.ohms
                wiring[a, a] += conductance
                wiring[b, b] += conductance
                wiring[a, b] -= conductance
                wiring[b, a] -= conductance

        # Fold the inner wiring nodes into the kept ones
        terminals = [node for chain in self.chains.values() for pair in chain for device in pair for node in device.ends]
        kept = list(dict.fromkeys(["SIN", "COS", "SINB", *self.taps, *terminals]))
        keep = [index[node] for node in kept]
        inner = [place for place in range(len(nodes)) if place not in set(keep)]
        reduced = wiring[np.ix_(keep, keep)]
        if inner:
            across = wiring[np.ix_(keep, inner)]
            reduced = reduced - across @ np.linalg.solve(wiring[np.ix_(inner, inner)], across.T)
        self.reduced = reduced
        self.place = {node: place for place, node in enumerate(kept)}

        # Stamp the devices through their incidence, each column one device, in the order of the lengths
        self.incidence = np.zeros((len(kept), DEVICES * segments * len(NAMES)))
        self.segment_of = []
        column = 0
        for offset, name in enumerate(NAMES):
            for segment, pair in enumerate(self.chains[name]):
                for device in pair:
                    self.incidence[self.place[device.ends[0]], column] = 1.0
                    self.incidence[self.place[device.ends[1]], column] = -1.0
                    self.segment_of.append(offset * segments + segment)
                    column += 1

    def drawn(self):
        """Each segment's length as extracted, the mean of its two devices."""
        return {name: [sum(device.length for device in pair) / len(pair) for pair in chain] for name, chain in self.chains.items()}

    def matrix(self, lengths, corner):
        check_lengths(lengths, self.segments)
        values = np.array([*lengths["S"], *lengths["C"]], dtype=float)
        conductances = 1.0 / corner.resistor.resistance(values, corner.temp)[self.segment_of]
        return self.reduced + (self.incidence * conductances) @ self.incidence.T

    def _solve(self, matrix, driven):
        fixed = [self.place[node] for node in driven]
        free = [place for place in range(len(matrix)) if place not in set(fixed)]
        voltages = np.zeros(len(matrix), dtype=complex)
        voltages[fixed] = list(driven.values())
        voltages[free] = np.linalg.solve(matrix[np.ix_(free, free)], -matrix[np.ix_(free, fixed)] @ voltages[fixed])
        return voltages

    def errors(self, lengths, corner):
        """Phase error in degrees of TS1 to TS9, then TC1 to TC9, with SIN, COS and SINB driven as the phase bench drives them."""
        voltages = self._solve(self.matrix(lengths, corner), {"SIN": 1.0, "COS": 1.0j, "SINB": -1.0})
        found = []
        for tap, ideal in zip(self.taps, self.ideal):
            error = math.degrees(np.angle(voltages[self.place[tap]])) - ideal
            found.append((error + 180.0) % 360.0 - 180.0)
        return found

    def totals(self, lengths, corner):
        """End-to-end resistance of each string in ohm, wiring included, with the other string's far end left open."""
        matrix = self.matrix(lengths, corner)
        found = {}
        for name, (first, last) in (("S", ("SIN", "COS")), ("C", ("COS", "SINB"))):
            voltages = self._solve(matrix, {first: 1.0, last: 0.0})
            current = matrix[self.place[first]] @ voltages
            found[name] = 1.0 / current.real
        return found


def check_lengths(lengths, segments=strings.SEGMENTS):
    if not isinstance(lengths, dict) or sorted(lengths) != sorted(NAMES):
        raise FitError(f"lengths are given for strings S and C, not {lengths!r}")
    for name in NAMES:
        found = lengths[name]
        if not isinstance(found, (list, tuple)) or len(found) != segments:
            raise FitError(f"string {name} needs {segments} lengths, not {found!r}")
        for segment, length in enumerate(found, start=1):
            if isinstance(length, bool) or not isinstance(length, (int, float)) or not math.isfinite(length) or length <= 0:
                raise FitError(f"segment {segment} of string {name} has length {length!r}, not a positive finite number")


def worst_tap(errors, taps):
    """(tap, error) of the error of greatest magnitude."""
    try:
        index, error = strings.worst(errors)
    except strings.ModelError as error:
        raise FitError(str(error)) from None
    return taps[index], error


# Fit

@dataclasses.dataclass(frozen=True)
class Fit:
    """Rounded lengths and their predicted errors by corner, with the unrounded fit they came from."""

    lengths: dict
    errors: dict
    fitted: dict
    fitted_errors: dict
    residual: float
    status: int
    evaluations: int


def _split(values, segments):
    return {"S": [float(value) for value in values[:segments]], "C": [float(value) for value in values[segments:]]}


def fit(network, start, corners, target, bound=RESIDUAL_BOUND, scale_corner="tt"):
    """Lengths that null the tap errors at every corner together, with each string's total at scale_corner held to target ohm."""
    segments = network.segments
    check_lengths(start, segments)
    scale = [corner for corner in corners if corner.name == scale_corner]
    if not scale:
        raise FitError(f"the corners {[corner.name for corner in corners]} hold no {scale_corner}, where the scale is held")
    if not (isinstance(target, (int, float)) and math.isfinite(target) and target > 0):
        raise FitError(f"a string's total must be a positive finite resistance, not {target!r}")

    def residuals(values):
        lengths = _split(values, segments)
        found = [error for corner in corners for error in network.errors(lengths, corner)]
        totals = network.totals(lengths, scale[0])
        return np.array(found + [SCALE_WEIGHT * (totals[name] / target - 1.0) for name in NAMES])

    # Start inside the bounds, which least_squares asks for
    low, high = kit.RES_LENGTH_MIN, kit.RES_LENGTH_MAX
    first = np.clip([*start["S"], *start["C"]], low + 1e-3, high - 1e-3)

    # Take central differences: with forward ones two starts part by some 5e-6 um, near enough to a half step to round apart
    result = least_squares(residuals, first, jac="3-point", bounds=(low, high), method="trf",
                           ftol=1e-12, xtol=1e-12, gtol=1e-12, max_nfev=EVALUATIONS)

    # Stop on a length that the bounds hold back
    for place, active in enumerate(result.active_mask):
        if active:
            name, segment = NAMES[place // segments], place % segments + 1
            side = "below the kit's least length" if active < 0 else "above the greatest length that Magic draws"
            edge = low if active < 0 else high
            raise FitError(f"segment {segment} of string {name} asks for a length {side}, {edge:g} um: the fit stops at "
                           f"{result.x[place]:.4f} um with a residual of {np.max(np.abs(result.fun)):.3g}")
    if result.status <= 0:
        raise FitError(f"the fit did not converge after {result.nfev} evaluations: {result.message}")
    residual = float(np.max(np.abs(result.fun)))
    if residual > bound:
        place = int(np.argmax(np.abs(result.fun)))
        taps = len(network.taps)
        what = (f"tap {network.taps[place % taps]} at {corners[place // taps].name}" if place < taps * len(corners)
                else f"the total of string {NAMES[place - taps * len(corners)]}")
        raise FitError(f"the fit leaves a residual of {result.fun[place]:.4f} on {what}, above the bound of {bound} degree")

    # Round to the generator's step
    fitted = _split(result.x, segments)
    lengths = {name: [kit.snap(length, kit.RES_LENGTH_STEP) for length in values] for name, values in fitted.items()}
    for name in NAMES:
        for segment, length in enumerate(lengths[name], start=1):
            if not low <= length <= high:
                raise FitError(f"segment {segment} of string {name} rounds to {length} um, outside {low:g} um to {high:g} um")
    return Fit(lengths, {corner.name: network.errors(lengths, corner) for corner in corners}, fitted,
               {corner.name: network.errors(fitted, corner) for corner in corners}, residual, int(result.status),
               int(result.nfev))


# Design

@dataclasses.dataclass(frozen=True)
class Design:
    segments: int
    step: float
    unit_resistance: float
    width: float
    fitted: dict = None

    @property
    def target(self):
        """The hand model's total of one string, heads included, for the design's unit resistance."""
        return self.unit_resistance * sum(strings.ratios(self.segments, self.step))

    def start(self):
        """The fitted lengths that the sizes file holds, or else the hand model's."""
        if self.fitted:
            return {name: list(self.fitted[name]) for name in NAMES}
        try:
            hand = strings.drawn_lengths(strings.ratios(self.segments, self.step), self.unit_resistance, self.width, DEVICES)
        except strings.ModelError as error:
            raise FitError(str(error)) from None
        return {name: list(hand) for name in NAMES}


def read_design(path=DESIGN):
    """The strings' values of interp10's sizes file, read by interp10's own reader, with its fitted lengths where it has them."""
    from ..cells import interp10

    try:
        sizes = interp10.read_sizes(path)
    except DesignError as error:
        raise FitError(str(error)) from None
    return Design(sizes["segments"], float(sizes["step_deg"]), float(sizes["unit_resistance"]), float(sizes["width"]),
                  sizes.get("fitted"))


def write_lengths(path, lengths):
    """Put lengths into the sizes file at path as its [strings.fitted] table, every other line kept."""
    path = Path(path)
    check_lengths(lengths, len(lengths.get("S", [])) if isinstance(lengths, dict) else 0)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise FitError(f"{path}: no such sizes file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise FitError(f"{path}: can't be read: {error}") from None
    table = ["[strings.fitted]", NOTE, *(f"{name} = [{', '.join(repr(kit.snap(value, kit.RES_LENGTH_STEP)) for value in lengths[name])}]"
                                   for name in NAMES)]

    # Replace the old table where it stands, or add one at the end
    header = re.compile(r"^\s*\[\s*strings\s*\.\s*fitted\s*\]\s*(#.*)?$")
    starts = [place for place, line in enumerate(lines) if header.match(line)]
    if starts:
        end = next((place for place in range(starts[0] + 1, len(lines)) if lines[place].lstrip().startswith("[")), len(lines))
        while end > starts[0] + 1 and not lines[end - 1].strip():
            end -= 1
        lines[starts[0]:end] = table
    else:
        while lines and not lines[-1].strip():
            lines.pop()
        lines += ["", *table]
    text = "\n".join(lines) + "\n"

    # Check that the file reads back as these lengths before it is replaced
    try:
        written = tomllib.loads(text)["strings"]["fitted"]
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise FitError(f"{path}: the [strings.fitted] table can't be put in this file: {error}") from None
    if written != {name: [kit.snap(value, kit.RES_LENGTH_STEP) for value in lengths[name]] for name in NAMES}:
        raise FitError(f"{path}: the [strings.fitted] table does not read back as written")
    views.write(path, lambda temporary: Path(temporary).write_text(text))


# Rounds

def largest_move(before, after):
    """(string, segment, change in um) of the length that moved most, the first one where two moved alike."""
    moves = [(name, segment, abs(new - old)) for name in NAMES
             for segment, (old, new) in enumerate(zip(before[name], after[name]), start=1)]
    return max(moves, key=lambda move: move[2])


def summary(network, errors):
    return ", ".join(f"{corner} {error:+.4f} deg at {tap}" for corner, found in errors.items()
                     for tap, error in [worst_tap(found, network.taps)])


@dataclasses.dataclass(frozen=True)
class Round:
    number: int
    drawn: dict
    network: Network
    fit: Fit
    change: float


def iterate(draw, extract, start, rounds, design=None, corners=None):
    """Draw, extract and fit until no length moves by more than one generator step; return the rounds."""
    design = design or read_design()
    corners = corners or read_corners(design.width)
    check_lengths(start, design.segments)
    if not (isinstance(rounds, int) and rounds >= 1):
        raise FitError(f"the rounds must be a whole number, one or more, not {rounds!r}")
    lengths, done = {name: list(start[name]) for name in NAMES}, []
    for number in range(1, rounds + 1):
        print(f"strings: round {number}: drawing", flush=True)
        draw(lengths)
        path = extract()
        network = Network(read_extraction(path, design.width, segments=design.segments), design.segments, design.step)

        # Check that the extraction shows what was drawn, since a cell that kept its old sizes would seem to converge
        for name, chain in network.chains.items():
            for segment, (asked, pair) in enumerate(zip(lengths[name], chain), start=1):
                for device in pair:
                    if abs(kit.snap(asked, kit.RES_LENGTH_STEP) - device.length) > kit.GRID / 2:
                        raise FitError(f"{path}: segment {segment} of string {name} was drawn {asked:g} um long, "
                                       f"and the extraction shows {device.name} {device.length:g} um long")

        result = fit(network, lengths, corners, design.target)
        name, segment, change = largest_move(lengths, result.lengths)
        done.append(Round(number, lengths, network, result, change))
        print(f"strings: round {number}: largest change {change:.3f} um (segment {segment} of {name}); worst "
              f"{summary(network, result.errors)}", flush=True)
        lengths = result.lengths
        if change <= MOVE + MOVE_SLACK:
            print(f"strings: no length moved by more than {MOVE * 1000:.0f} nm, so round {number} is the last", flush=True)
            return done
    raise FitError(f"the lengths still moved by {done[-1].change:.3f} um in round {rounds}, the last allowed")


def run_step(command, what):
    """Run one command from the project's root, and stop with a clear error when it fails."""
    print(f"strings: {what}: {' '.join(command)}", flush=True)
    try:
        subprocess.run(command, cwd=ROOT, check=True)
    except FileNotFoundError:
        raise FitError(f"{what}: can't run {command[0]}: no such program") from None
    except subprocess.CalledProcessError as error:
        raise FitError(f"{what}: {' '.join(command)} failed with exit status {error.returncode}") from None


def draw_strings(lengths, design=DESIGN, sizes=SIZES):
    """Write the lengths into a copy of the sizes file and build the strings cell from it."""
    sizes = Path(sizes)
    sizes.parent.mkdir(parents=True, exist_ok=True)
    try:
        sizes.write_text(Path(design).read_text())
    except OSError as error:
        raise FitError(f"{design}: can't be copied to {sizes}: {error}") from None
    write_lengths(sizes, lengths)
    run_step([part.format(sizes=sizes) for part in DRAW], "draw")


def extract_strings():
    """Extract the strings cell with wire resistance, and return its netlist."""
    run_step(list(EXTRACT), "extract")
    return EXTRACTED


# Command line

def report(network, result, corners):
    print("strings: fitted lengths in um")
    print("| segment | S | C |")
    print("|---|---|---|")
    for segment in range(network.segments):
        print(f"| {segment + 1} | {result.lengths['S'][segment]:.2f} | {result.lengths['C'][segment]:.2f} |")
    print("strings: predicted tap errors in degrees, rounded lengths")
    print("| tap | " + " | ".join(corner.name for corner in corners) + " |")
    print("|---|" + "---|" * len(corners))
    for place, tap in enumerate(network.taps):
        print(f"| {tap} | " + " | ".join(f"{result.errors[corner.name][place]:+.4f}" for corner in corners) + " |")
    print(f"strings: worst {summary(network, result.errors)}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m concord_taps.sizing.strings",
                                     description="Fit the strings' lengths to their extracted wiring.")
    parser.add_argument("--rounds", type=int, default=5, help="most rounds of draw, extract and fit")
    parser.add_argument("--netlist", help="fit this one extraction only, without drawing")
    parser.add_argument("--design", default=str(DESIGN), help="interp10's sizes file, for the unit resistance and the start")
    parser.add_argument("--write", metavar="FILE", help="write the fitted lengths into FILE as its [strings.fitted] table")
    args = parser.parse_args(argv)
    if args.rounds < 1:
        parser.error("--rounds must be at least 1")
    try:
        design = read_design(args.design)
        corners = read_corners(design.width)
        if args.netlist:
            network = Network(read_extraction(args.netlist, design.width, segments=design.segments),
                              design.segments, design.step)
            print(f"strings: fitting {args.netlist} at {', '.join(corner.name for corner in corners)}", flush=True)
            result = fit(network, network.drawn(), corners, design.target)
            report(network, result, corners)
        else:
            done = iterate(lambda lengths: draw_strings(lengths, args.design), extract_strings, design.start(), args.rounds,
                           design, corners)
            result = done[-1].fit
            report(done[-1].network, result, corners)
        if args.write:
            write_lengths(args.write, result.lengths)
            print(f"strings: wrote the fitted lengths to {args.write}")
    except FitError as error:
        print(f"strings: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
