"""Hand model of the resistor strings"""

import dataclasses
import math
import re

from .. import kit

STEP_DEG = 9.0
SEGMENTS = 10
DEVICE = "sky130_fd_pr__res_high_po"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ModelError(ValueError):
    pass


# Phase equation

def tap_fractions(segments=SEGMENTS, step=STEP_DEG):
    """Fraction a_k = 1 / (1 + cot(k step)) of a string's resistance below tap k, for k = 0 to segments."""
    fractions = [0.0]
    for k in range(1, segments):
        angle = math.radians(k * step)
        fractions.append(1.0 / (1.0 + math.cos(angle) / math.sin(angle)))
    return fractions + [1.0]


def ratios(segments=SEGMENTS, step=STEP_DEG):
    """Segment resistances over that of the middle segment, from the phase equation."""
    fractions = tap_fractions(segments, step)
    shares = [high - low for low, high in zip(fractions, fractions[1:])]
    middle = shares[segments // 2 - 1]
    return [share / middle for share in shares]


def first_share(segments=SEGMENTS, step=STEP_DEG):
    return tap_fractions(segments, step)[1]


def tap_phases(resistances, string="S"):
    """Phase in degrees of each inner tap of a string of these segment resistances, from its first node."""
    total = sum(resistances)
    if len(resistances) < 2 or total <= 0 or any(not math.isfinite(value) or value <= 0 for value in resistances):
        raise ModelError("a string needs two or more positive, finite segment resistances")
    phases, below = [], 0.0
    for value in resistances[:-1]:
        below += value
        fraction = below / total
        # String S weighs (sin, cos) as (1 - a, a), string C as (-a, 1 - a)
        if string == "S":
            phases.append(math.degrees(math.atan2(fraction, 1 - fraction)))
        elif string == "C":
            phases.append(math.degrees(math.atan2(1 - fraction, -fraction)))
        else:
            raise ModelError(f"string is S or C, not {string!r}")
    return phases


def phase_errors(resistances, string="S", step=STEP_DEG):
    """Tap phase minus its ideal, 9 k degrees for string S and 90 + 9 k for string C."""
    offset = 0.0 if string == "S" else 90.0
    return [phase - (offset + step * k) for k, phase in enumerate(tap_phases(resistances, string), start=1)]


def worst(errors):
    """(index, error) of the error of greatest magnitude; the first one where two are equal."""
    if not errors:
        raise ModelError("there is no error to pick the worst of")
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in errors):
        raise ModelError("an error that is not a finite number has no worst")
    index = max(range(len(errors)), key=lambda k: (abs(errors[k]), -k))
    return index, errors[index]


# Resistor law of the kit

def _subcircuit(text, name):
    found = re.search(rf"(?ms)^\.subckt\s+{name}\b(.*?)^\.ends", text)
    if not found:
        raise ModelError(f"the kit's resistor models have no subcircuit {name}")
    return found[1]


def _number(text, name, where):
    """A parameter's value, as {value + corner_factor * step}; every section of the kit's library sets corner_factor to 1."""
    found = re.search(rf"\b{re.escape(name)}\s*=\s*\{{?\s*({NUMBER})(?:\s*\+\s*corner_factor\s*\*\s*({NUMBER}))?", text)
    if not found:
        raise ModelError(f"{where} gives no value of {name}")
    return float(found[1]) + float(found[2] or 0.0)


def _coefficient(text, pattern, where):
    found = re.search(pattern, text)
    if not found:
        raise ModelError(f"{where} does not have the form that this model reads: {pattern}")
    return float(found[1])


@dataclasses.dataclass(frozen=True)
class PolyResistor:
    """The kit's res_high_po law, R = rho (L + dl) / weff (1 + tc1 dT + tc2 dT^2) + rhead_ps k / (weff + dw_head)."""

    width: float
    sheet: float
    head_sheet: float
    head_factor: float
    body_dl: float
    weff: float
    head_dw: float
    tc1: float
    tc2: float
    tnom: float
    match_body: float
    match_head: float
    process: str = "tt"
    res: str = "nom"

    @classmethod
    def from_kit(cls, width, process="tt", res="nom", kit_name="sky130"):
        """Read the law of one drawn width from the model files under PDK_ROOT, for one process and passive corner."""
        kit.check_kit(kit_name)
        if res not in ("nom", "low", "high"):
            raise ModelError(f"res is nom, low or high, not {res!r}")
        if process not in ("tt", "ss", "ff", "sf", "fs"):
            raise ModelError(f"process is tt, ss, ff, sf or fs, not {process!r}")
        folder = kit.model_folder()
        try:
            models = (folder / "models_resistors.spice").read_text()
            passives = (folder / f"parameters_res_{res}.spice").read_text()
            process_text = (folder / f"parameters_fet_{process}.spice").read_text()
            matching = (folder / "models_global.spice").read_text()
        except OSError as error:
            raise ModelError(f"can't read the kit's model files: {error}") from None
        body = _subcircuit(models, DEVICE)
        where = f"{DEVICE} in models_resistors.spice"
        polycd = _number(process_text, "sw_polycd", f"parameters_fet_{process}.spice")
        body_dw = _coefficient(body, rf"rbody_dw\s*=\s*\{{({NUMBER})\s*\+\s*sw_polycd\*2e6", where) + polycd * 2e6
        narrow = _coefficient(body, r"weff\s*=\s*\{w\+rbody_dw-([0-9.eE]+)\*max", where)
        weff = width + body_dw - narrow * max(0.69 - width, 0.0) + 2 * polycd
        tc1 = _number(models, "tc1sky130_fd_pr__res_generic_pobody", "models_resistors.spice")
        tc2 = _number(models, "tc2sky130_fd_pr__res_generic_pobody", "models_resistors.spice")
        tnom = _coefficient(body, rf"(?s)\.model rbody_model r\b.*?\btnom\s*=\s*({NUMBER})", where)

        # Stop if the heads gain a temperature coefficient, which this law leaves out
        found = re.search(r"(?s)\.model rhead_model r\b(.*?)(?=\.model|$)", body)
        if not found or re.search(r"\btc[12]?\s*=", found[1]):
            raise ModelError(f"{where}: this model reads heads without a temperature coefficient, and the kit's rhead_model differs")
        return cls(
            width=width,
            sheet=_number(passives, "sw_sky130_fd_pr__res_high_po_rs", f"parameters_res_{res}.spice"),
            head_sheet=_number(body, "rhead_ps", where),
            head_factor=_number(passives, "sw_poly_head_res", f"parameters_res_{res}.spice"),
            body_dl=_coefficient(body, r"leff\s*=\s*\{l\+([0-9.eE]+)\}", where),
            weff=weff,
            head_dw=_coefficient(body, r"rhead r0 rb rhead_model w = \{weff\+([0-9.eE]+)\}", where),
            tc1=tc1, tc2=tc2, tnom=tnom,
            match_body=_number(matching, "sw_mm_sky130_fd_pr__res_high_po", "models_global.spice"),
            match_head=_number(matching, "sw_mm_sky130_fd_pr__res_generic_po_head", "models_global.spice"),
            process=process, res=res,
        )

    @property
    def head(self):
        """Both heads of one device, in ohm."""
        return self.head_sheet * self.head_factor / (self.weff + self.head_dw)

    def body(self, length, temp=27.0):
        delta = temp - self.tnom
        return self.sheet * (length + self.body_dl) / self.weff * (1 + self.tc1 * delta + self.tc2 * delta ** 2)

    def resistance(self, length, temp=27.0):
        return self.body(length, temp) + self.head

    def length(self, resistance, temp=27.0):
        """Drawn length, unrounded, of one device of this resistance, heads included."""
        delta = temp - self.tnom
        scale = self.sheet / self.weff * (1 + self.tc1 * delta + self.tc2 * delta ** 2)
        return (resistance - self.head) / scale - self.body_dl

    def sigma(self, length):
        """Mismatch sigma in ohm of one device: body over sqrt(w l), both heads over sqrt(w)."""
        body = self.body(length) * self.match_body / math.sqrt(self.width * length)
        head = self.head * self.match_head / math.sqrt(self.width)
        return math.hypot(body, head)


def drawn_lengths(string_ratios, unit_resistance, width, devices=1, resistor=None):
    """Drawn length of each of the devices of each segment, heads included, rounded to what the generator draws."""
    resistor = resistor or PolyResistor.from_kit(width)
    if abs(resistor.width - width) > 1e-9:
        raise ModelError(f"the resistor law is read for {resistor.width} um, not for the {width} um asked for")
    check_ratios(string_ratios)
    if not (isinstance(devices, int) and devices >= 1):
        raise ModelError(f"a segment needs a whole number of devices, one or more, not {devices!r}")
    if not (isinstance(unit_resistance, (int, float)) and math.isfinite(unit_resistance) and unit_resistance > 0):
        raise ModelError(f"the unit resistance must be a positive finite number, not {unit_resistance!r}")
    lengths = []
    for index, ratio in enumerate(string_ratios, start=1):
        length = resistor.length(ratio * unit_resistance / devices)

        # Round only a length near the range, since rounding an endless one overflows
        if abs(length) < 2 * kit.RES_LENGTH_MAX:
            length = kit.snap(length, kit.RES_LENGTH_STEP)
        if length < kit.RES_LENGTH_MIN:
            raise ModelError(f"segment {index} would be drawn {length:.3f} um long, below the kit's minimum of {kit.RES_LENGTH_MIN} um")
        if not length <= kit.RES_LENGTH_MAX:
            raise ModelError(f"segment {index} would be drawn {length:.10g} um long, above the greatest length that Magic draws, {kit.RES_LENGTH_MAX:g} um")
        lengths.append(length)
    return lengths


def check_ratios(string_ratios):
    if not isinstance(string_ratios, (list, tuple)) or len(string_ratios) < 2:
        raise ModelError("a string needs two or more segment ratios")
    for ratio in string_ratios:
        if isinstance(ratio, bool) or not isinstance(ratio, (int, float)) or not math.isfinite(ratio) or ratio <= 0:
            raise ModelError(f"segment ratio {ratio!r} is not a positive finite number")


def segment_resistances(lengths, devices, resistor, temp=27.0):
    return [devices * resistor.resistance(length, temp) for length in lengths]


# Figures of a sized string

def fault_errors(lengths, resistor, segment=3, factor=1.2, devices=2, drawn=True):
    """Tap phase errors of string S with one segment grown: its drawn length (heads unchanged) or its whole resistance."""
    if not 1 <= segment <= len(lengths):
        raise ModelError(f"there is no segment {segment} in a string of {len(lengths)}")
    resistances = segment_resistances(lengths, devices, resistor)
    if drawn:
        resistances[segment - 1] = devices * resistor.resistance(lengths[segment - 1] * factor)
    else:
        resistances[segment - 1] *= factor
    return phase_errors(resistances, "S")


@dataclasses.dataclass(frozen=True)
class Device:
    """One placed device: its string (S or C), segment from the string's first node, body centre in um, and drawn length."""

    string: str
    segment: int
    x: float
    y: float
    length: float


def gradient_errors(placed, gradient, axis, resistor):
    """Shift of each tap's phase, by string, when the body's sheet resistance rises by gradient per um along x or y.

    The heads keep their resistance, so a string whose devices all move alike still shifts a little.
    """
    if axis not in ("x", "y"):
        raise ModelError(f"axis is x or y, not {axis!r}")

    def strings_at(slope):
        found = {}
        for device in placed:
            scale = 1 + slope * getattr(device, axis)
            found.setdefault(device.string, {}).setdefault(device.segment, 0.0)
            found[device.string][device.segment] += resistor.body(device.length) * scale + resistor.head
        errors = {}
        for string, segments in found.items():
            if sorted(segments) != list(range(1, len(segments) + 1)):
                raise ModelError(f"string {string} lacks a segment among {sorted(segments)}")
            errors[string] = phase_errors([segments[index] for index in sorted(segments)], string)
        return errors

    flat, sloped = strings_at(0.0), strings_at(gradient)
    return {string: [high - low for high, low in zip(sloped[string], flat[string])] for string in flat}


def temperature_drift(lengths, resistor, devices=2, low=-40.0, high=125.0, reference=27.0):
    """Greatest change of any tap's phase in degrees between the reference temperature and either end of the range."""
    base = phase_errors(segment_resistances(lengths, devices, resistor, reference))
    drift = 0.0
    for temp in (low, high):
        moved = phase_errors(segment_resistances(lengths, devices, resistor, temp))
        drift = max(drift, max(abs(a - b) for a, b in zip(moved, base)))
    return drift


def mismatch_sigma(lengths, resistor, devices=2, string="S"):
    """Sigma in degrees of each tap's phase from the kit's mismatch law, to first order."""
    nominal = segment_resistances(lengths, devices, resistor)
    sigmas = [math.sqrt(devices) * resistor.sigma(length) for length in lengths]
    spread = [0.0] * (len(lengths) - 1)
    for index, sigma in enumerate(sigmas):
        moved = list(nominal)
        step = 1e-3 * nominal[index]
        moved[index] += step
        for tap, (high, low) in enumerate(zip(phase_errors(moved, string), phase_errors(nominal, string))):
            spread[tap] += ((high - low) / step * sigma) ** 2
    return [math.sqrt(value) for value in spread]


def placed_devices(rows):
    """Devices of {string: (ResistorString, y of its row)} at their centres, dummies left out."""
    return [Device(string, device.segment, device.x, y, device.length)
            for string, (row, y) in rows.items() for device in row.placement() if device.segment]
