"""Resistor string primitive"""

import math

import pytest

import klayout.db as db

from concord_taps import kit, magic
from concord_taps.model import strings
from concord_taps.primitives import resistor_string
from concord_taps.primitives.resistor_string import GENERATOR, ResistorString, StringError

from conftest import need


@pytest.mark.parametrize("ratios", [[1.0], [], [1.0, 0.0], [1.0, -2.0], [1.0, math.nan], [1.0, math.inf], [1.0, "2"], [True, 1.0]])
def test_bad_ratios_stop(ratios):
    with pytest.raises(StringError):
        ResistorString(ratios, 8000.0)


def test_length_below_the_minimum_stops():
    resistor = strings.PolyResistor.from_kit()
    with pytest.raises(StringError, match="minimum"):
        ResistorString([1.0, 1.0], 2 * resistor.resistance(kit.RES_LENGTH_MIN - kit.RES_LENGTH_STEP))
    made = ResistorString([1.0, 1.0], 2 * resistor.resistance(kit.RES_LENGTH_MIN))
    assert made.lengths == [kit.RES_LENGTH_MIN] * 2


def test_length_past_the_maximum_stops():
    resistor = strings.PolyResistor.from_kit()
    with pytest.raises(StringError, match="above the greatest length that Magic draws"):
        ResistorString([1.0, 1.0], 2 * resistor.resistance(kit.RES_LENGTH_MAX + kit.RES_LENGTH_STEP))
    made = ResistorString([1.0, 1.0], 2 * resistor.resistance(kit.RES_LENGTH_MAX))
    assert made.lengths == [kit.RES_LENGTH_MAX] * 2


def test_magic_draws_the_longest_device(tmp_path):
    need("magic")
    drawn = magic.generate([(GENERATOR, {"l": kit.RES_LENGTH_MAX})], tmp_path / "run")
    (device,) = drawn.values()
    print(f"{device.name}: terminals {device.terminals}")
    assert device.terminals[0][1] == pytest.approx(-(kit.RES_LENGTH_MAX / 2 + resistor_string.HEAD_REACH), abs=kit.GRID / 2)


@pytest.mark.parametrize("resistance", [0.0, -8000.0, math.nan, "8000"])
def test_bad_unit_resistance_stops(resistance):
    with pytest.raises(StringError):
        ResistorString([1.0, 1.0], resistance)


def test_other_widths_and_starts_stop():
    with pytest.raises(StringError, match="wide"):
        ResistorString([1.0, 1.0], 8000.0, width=1.41)
    with pytest.raises(StringError, match="start"):
        ResistorString([1.0, 1.0], 8000.0, start="middle")


def test_halves_are_mirrored():
    made = ResistorString(strings.ratios(), 8000.0)
    placed = [device for device in made.placement() if device.segment]
    for segment in range(1, made.segments + 1):
        pair = [device for device in placed if device.segment == segment]
        assert len(pair) == 2 and pair[0].x == -pair[1].x and pair[0].length == pair[1].length
    dummies = [device for device in made.placement() if not device.segment]
    assert len(dummies) == 2 and {abs(device.x) for device in dummies} == {max(abs(device.x) for device in made.placement())}


def test_netlist_follows_the_sizes():
    made = ResistorString(strings.ratios(), 8000.0)
    cards = made.spice("RS", "SIN", "COS", [f"TS{k}" for k in range(1, 10)], "VSUB")
    assert len(cards) == 2 * 10 + 2
    assert all(card.split()[4] == GENERATOR for card in cards)
    assert cards[0].split()[1] == "SIN" and cards[19].split()[2] == "COS"
    assert [card.split()[5] for card in cards[:2]] == [f"l={made.lengths[0]:.3f}"] * 2
    with pytest.raises(StringError, match="inner taps"):
        made.spice("RS", "SIN", "COS", ["TS1"], "VSUB")


def test_string_on_its_own(tmp_path):
    need("magic")
    made = ResistorString([1.0, 2.0, 1.0], 8000.0)
    layout = made.layout(tmp_path / "run", "three")
    top = layout.cell("three")
    label = layout.find_layer(*kit.LAYERS["met1.label"])
    texts = sorted(shape.text_string for shape in top.shapes(label).each() if shape.is_text())
    assert texts == sorted(made.ports()) == ["FIRST", "LAST", "T1", "T2", "VSUB"]

    # Check the netlist's ports and that each segment has its two devices and the row its dummies
    netlist = made.netlist("three")
    assert netlist.split("\n")[0] == ".subckt three FIRST LAST VSUB T1 T2"
    assert sum(line.startswith("X") for line in netlist.split("\n")) == 3 * 2 + 2


def test_pitch_against_rpm_spacing(tmp_path, monkeypatch):
    need("magic")
    made = ResistorString([1.0, 1.0], 8000.0)
    drawn = magic.generate(made.devices(), tmp_path / "run")
    width = max(device.box[2] - device.box[0] for device in drawn.values())

    # Check one grid step under rpm.2 stops, and rpm.2 itself draws
    monkeypatch.setattr(resistor_string, "PITCH", kit.snap(width + kit.RPM_SPACE - kit.GRID))
    with pytest.raises(StringError, match="rpm.2"):
        made.draw(db.Layout(), drawn)
    monkeypatch.setattr(resistor_string, "PITCH", kit.snap(width + kit.RPM_SPACE))
    cell, nodes = made.draw(db.Layout(), drawn)
    assert sorted(nodes) == ["first", "last", "tap1", "vsub_left", "vsub_right"]


def test_row_bottom_without_magic(tmp_path, monkeypatch):
    need("magic")
    made = ResistorString([1.0, 2.0, 1.0], 8000.0)
    drawn = magic.generate(made.devices(), tmp_path / "run")
    layout = db.Layout()
    cell, nodes = made.draw(layout, drawn)
    print(f"row bottom {cell.dbbox().bottom:.3f} um, worked out {made.bottom():.3f} um")
    assert cell.dbbox().bottom == pytest.approx(made.bottom(), abs=kit.GRID / 2)

    # Check that a head reach one grid step off stops the drawing
    reach = resistor_string.HEAD_REACH
    for step in (kit.GRID, -kit.GRID):
        monkeypatch.setattr(resistor_string, "HEAD_REACH", kit.snap(reach + step))
        with pytest.raises(StringError, match="reaches down"):
            made.draw(db.Layout(), drawn)
