"""Resistor string primitive"""

import dataclasses
import math

import pytest

import klayout.db as db

from concord_taps import kit, magic
from concord_taps.model import strings
from concord_taps.primitives import resistor_string
from concord_taps.primitives.resistor_string import GENERATORS, ResistorString, StringError

from conftest import need

WIDTHS = sorted(GENERATORS)
WIDE = 1.41


@pytest.mark.parametrize("ratios", [[1.0], [], [1.0, 0.0], [1.0, -2.0], [1.0, math.nan], [1.0, math.inf], [1.0, "2"], [True, 1.0]])
def test_bad_ratios_stop(ratios):
    with pytest.raises(StringError):
        ResistorString(ratios, 5500.0, WIDE)


@pytest.mark.parametrize("width", WIDTHS)
def test_length_below_the_minimum_stops(width):
    resistor = strings.PolyResistor.from_kit(width)
    with pytest.raises(StringError, match="minimum"):
        ResistorString([1.0, 1.0], 2 * resistor.resistance(kit.RES_LENGTH_MIN - kit.RES_LENGTH_STEP), width)
    made = ResistorString([1.0, 1.0], 2 * resistor.resistance(kit.RES_LENGTH_MIN), width)
    assert made.lengths == [kit.RES_LENGTH_MIN] * 2


@pytest.mark.parametrize("width", WIDTHS)
def test_length_past_the_maximum_stops(width):
    resistor = strings.PolyResistor.from_kit(width)
    with pytest.raises(StringError, match="above the greatest length that Magic draws"):
        ResistorString([1.0, 1.0], 2 * resistor.resistance(kit.RES_LENGTH_MAX + kit.RES_LENGTH_STEP), width)
    made = ResistorString([1.0, 1.0], 2 * resistor.resistance(kit.RES_LENGTH_MAX), width)
    assert made.lengths == [kit.RES_LENGTH_MAX] * 2


@pytest.mark.parametrize("width", WIDTHS)
def test_magic_draws_the_longest_device(tmp_path, width):
    need("magic")
    generator = GENERATORS[width]
    drawn = magic.generate([(generator.name, {"l": kit.RES_LENGTH_MAX})], tmp_path / "run")
    (device,) = drawn.values()
    print(f"{device.name}: terminals {device.terminals}, outline {device.box}")
    assert device.terminals[0][1] == pytest.approx(-(kit.RES_LENGTH_MAX / 2 + generator.head_reach), abs=kit.GRID / 2)
    assert device.box[2] - device.box[0] == pytest.approx(generator.outline, abs=kit.GRID / 2)


@pytest.mark.parametrize("resistance", [0.0, -8000.0, math.nan, "8000"])
def test_bad_unit_resistance_stops(resistance):
    with pytest.raises(StringError):
        ResistorString([1.0, 1.0], resistance, WIDE)


@pytest.mark.parametrize("width", [1.0, 0.35, 2.85, 0.7, True, "1.41"])
def test_widths_that_no_generator_draws_stop(width):
    with pytest.raises(StringError, match="drawn 0.69 um or 1.41 um wide") as stopped:
        ResistorString([1.0, 1.0], 5500.0, width)
    print(stopped.value)


def test_other_starts_and_laws_stop():
    with pytest.raises(StringError, match="start"):
        ResistorString([1.0, 1.0], 5500.0, WIDE, start="middle")

    # Check that a law read for the other width stops
    with pytest.raises(StringError, match="law is read for 0.69 um"):
        ResistorString([1.0, 1.0], 5500.0, WIDE, resistor=strings.PolyResistor.from_kit(0.69))


@pytest.mark.parametrize("width", WIDTHS)
def test_each_width_has_its_generator_and_pitch(width):
    made = ResistorString(strings.ratios(), 5500.0, width)
    generator = GENERATORS[width]
    print(f"{width} um: {generator.name}, pitch {made.pitch} um")
    assert made.generator == generator and made.resistor.width == width
    assert {name for name, _ in made.devices()} == {generator.name}
    assert kit.RPM_SPACE <= kit.snap(made.pitch - generator.outline) < kit.RPM_SPACE + 2 * kit.GRID
    assert kit.snap(made.pitch / 2, kit.GRID) == made.pitch / 2


def test_halves_are_mirrored():
    made = ResistorString(strings.ratios(), 5500.0, WIDE)
    placed = [device for device in made.placement() if device.segment]
    for segment in range(1, made.segments + 1):
        pair = [device for device in placed if device.segment == segment]
        assert len(pair) == 2 and pair[0].x == -pair[1].x and pair[0].length == pair[1].length
    dummies = [device for device in made.placement() if not device.segment]
    assert len(dummies) == 2 and {abs(device.x) for device in dummies} == {max(abs(device.x) for device in made.placement())}


@pytest.mark.parametrize("width", WIDTHS)
def test_netlist_follows_the_sizes(width):
    made = ResistorString(strings.ratios(), 5500.0, width)
    cards = made.spice("RS", "SIN", "COS", [f"TS{k}" for k in range(1, 10)], "VSUB")
    assert len(cards) == 2 * 10 + 2
    assert all(card.split()[4] == GENERATORS[width].name for card in cards)
    assert cards[0].split()[1] == "SIN" and cards[19].split()[2] == "COS"
    assert [card.split()[5] for card in cards[:2]] == [f"l={made.lengths[0]:.3f}"] * 2
    with pytest.raises(StringError, match="inner taps"):
        made.spice("RS", "SIN", "COS", ["TS1"], "VSUB")


def test_string_on_its_own(tmp_path):
    need("magic")
    made = ResistorString([1.0, 2.0, 1.0], 5500.0, WIDE)
    layout = made.layout(tmp_path / "run", "three")
    top = layout.cell("three")
    label = layout.find_layer(*kit.LAYERS["met1.label"])
    texts = sorted(shape.text_string for shape in top.shapes(label).each() if shape.is_text())
    assert texts == sorted(made.ports()) == ["FIRST", "LAST", "T1", "T2", "VSUB"]

    # Check the netlist's ports and that each segment has its two devices and the row its dummies
    netlist = made.netlist("three")
    assert netlist.split("\n")[0] == ".subckt three FIRST LAST VSUB T1 T2"
    assert sum(line.startswith("X") for line in netlist.split("\n")) == 3 * 2 + 2


@pytest.mark.parametrize("width", WIDTHS)
def test_pitch_against_neighbour_spacing(tmp_path, width):
    need("magic")
    made = ResistorString([1.0, 1.0], 5500.0, width)
    drawn = magic.generate(made.devices(), tmp_path / "run")
    outline = max(device.box[2] - device.box[0] for device in drawn.values())

    # Check that the markers of neighbours stand rpm.2 apart as drawn
    layout = db.Layout()
    cell, nodes = made.draw(layout, drawn)
    assert sorted(nodes) == ["first", "last", "tap1", "vsub_left", "vsub_right"]
    markers = sorted(db.Region(cell.begin_shapes_rec(layout.find_layer(*kit.LAYERS["rpm"]))).merged().each(), key=lambda marker: marker.bbox().left)
    gaps = [kit.snap((right.bbox().left - left.bbox().right) * layout.dbu) for left, right in zip(markers, markers[1:])]
    print(f"{width} um: pitch {made.pitch} um, outline {outline:.3f} um, marker gaps {sorted(set(gaps))} um")
    assert len(markers) == 2 * (2 + 1) and min(gaps) >= kit.RPM_SPACE

    # Check that one grid step under rpm.2 stops
    made.pitch = kit.snap(outline + kit.RPM_SPACE - kit.GRID)
    with pytest.raises(StringError, match="rpm.2"):
        made.draw(db.Layout(), drawn)


def test_outline_other_than_the_generators_stops(tmp_path):
    need("magic")
    made = ResistorString([1.0, 1.0], 5500.0, WIDE)
    drawn = magic.generate(made.devices(), tmp_path / "run")
    made.generator = dataclasses.replace(made.generator, outline=kit.snap(made.generator.outline + kit.GRID))
    with pytest.raises(StringError, match="wide, and the row's pitch takes"):
        made.draw(db.Layout(), drawn)

    # Check that devices of the other width are not taken for this string's
    other = ResistorString([1.0, 1.0], 5500.0, 0.69)
    with pytest.raises(StringError, match="Magic drew no sky130_fd_pr__res_high_po_0p69"):
        other.draw(db.Layout(), drawn)


@pytest.mark.parametrize("width", WIDTHS)
def test_row_bottom_without_magic(tmp_path, width):
    need("magic")
    made = ResistorString([1.0, 2.0, 1.0], 5500.0, width)
    drawn = magic.generate(made.devices(), tmp_path / "run")
    layout = db.Layout()
    cell, nodes = made.draw(layout, drawn)
    print(f"{width} um: row bottom {cell.dbbox().bottom:.3f} um, worked out {made.bottom():.3f} um")
    assert cell.dbbox().bottom == pytest.approx(made.bottom(), abs=kit.GRID / 2)

    # Check that a head reach one grid step off stops the drawing
    generator = made.generator
    for step in (kit.GRID, -kit.GRID):
        made.generator = dataclasses.replace(generator, head_reach=kit.snap(generator.head_reach + step))
        with pytest.raises(StringError, match="reaches down"):
            made.draw(db.Layout(), drawn)
